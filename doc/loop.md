# Closed loop on transistors

The loop bench (`benches/loop.py`, bench `loop` in `signoff/loop.toml`) shows at each corner that
the loop reaches and holds lock with the IP on transistors. A whole transistor loop from a preset
offset took about 74 CPU minutes for each side at tt, so CI's bench uses the two-run form that the
specification allows: a settling run with the line behavioural, then a short run of each side on
transistors alone. The whole transistor loop is kept as `make loop-full`.

Every run is schematic and at 600 MHz. dsk_core sits on VDD, fed through 0.5 ohm into the IP's own
20 pF of kit MIM decoupling (dsk_decap), and the receive tree alone sits on VDDT. CKIN comes from a
pulse source through a kit sg13g2_buf_8 on a supply of its own, so the pin sees real edges and the
buffer's current is not counted. The logic runs in d_cosim under Icarus with its outputs through
dac_bridges of 50 ps edges. The decks are written by the script from the corner's models and our
netlists (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, and every spice/ block that no other block
includes).

## Runs

At each corner the bench makes these runs, never more than three ngspice runs at once:

| Run | What it is | Ends |
|---|---|---|
| blocks | `measure()` of `model/blocks.py` at this corner: line delay at each coarse code, fine delay at each fine code, inbuf, outbuf, both trees, refbuf, detector window and TDC, three decks at a time; in a signoff run they are the model bench's decks at the corner, run once for both benches (model notes) | its own decks |
| ramp | outbuf with both trees, driven by a 50 ps ramp as the dac_bridge drives it | 2.4 ns |
| model_reset | the model bench's start-up from reset at 600 MHz (the scenario of lock_cycles_600mhz), with this corner's block figures | lock, then 64 logic cycles |
| settle_late, settle_early | settling runs from 4 fine steps late and 4 early of the lock point of the model's reset code, side by side | 16 input cycles after the logic asserts lock |
| start_late, start_early | transistor runs from 3 mean fine steps outside the window edge of their side, side by side | two logic cycles after the first decision in lock |
| model | `offset_response()` of `model/` from each start code, beside the transistor runs | |

### Settling runs

inbuf, outbuf, the receive tree with its copy of fbbuf on the leaf (dsk_rxtree), the replica tree,
refbuf, fbbuf with its dummy, the detector and the retime flops are transistors, and so are the divider's input gate and the TDC's four start and stop flops, as loads.
The coarse line, the fine section with its tag and the divider are Verilog
(`benches/cosim/loop_line.sv`) in the same d_cosim top as dll_ctrl (`benches/cosim/settle_top.sv`).
The line reads cki and CKIN through adc_bridges and drives fout through a dac_bridge with 50 ps
edges.

- Each cki edge is scheduled on its own (transport delay) with the delay of the codes at its
  launch: the coarse code's line delay plus the fine code's added delay, rise and fall tables apart,
  as the block runs measured them code by code. Edges in flight keep the codes they were launched
  with.
- The fine code of an edge is fine_next when handoff was high at its launch and fine_code otherwise,
  which is what the tag FIFO gives.
- The delay counts from the CKIN pin with the block runs' inbuf delay, because cki here carries only
  the 64 fF broadcast wire estimate and not the 64 line entries. The bridges' 27 ps (adc 1 ps,
  d_cosim 1 ps, half the dac edge) is taken off.
- The dac's 50 ps ramp is faster than the fine section's own output edge, and outbuf is quicker
  from it (76.3 against 88.7 ps at tt). The ramp run measures outbuf from the ramp at the corner,
  and the difference to the block runs' fout_to_ckout is added to every edge (outbuf_extra_ps).
- clk_logic is a Johnson count of rising ref edges. Its delay from the ref rise is the block
  runs' divider_s (dsk_div4 on transistors at the corner) less the bridges' 27 ps, so that the
  analog clk_logic that clocks the retime flops crosses where the transistors' does (settle_divider_ps).
- The line reads the logic's codes the corner's clock-to-output (code_output_ns in the deskew
  configuration) after clk_logic. In the transistor runs the logic's outputs are delayed by that
  figure less the bridges' 27 ps, so the codes reach the latches when the chip's would.

The loop is judged where the chip runs after reset. From reset the TDC seeds the coarse code, and
with min_start = 12 the logic takes the second snapshot, so the loop locks one period of delay
further on than the shortest lock point (coarse 19 or 20 at tt, where the shortest is coarse 3 or
4). The bench therefore runs the model's start-up from reset first, with the TDC, min_start and the
second snapshot as the logic has them, and prints its code pair (model_reset_coarse,
model_reset_fine). A start-up that does not lock fails the bench. The settling runs start from the
code pairs predicted, from the block figures, 4 fine steps late and 4 fine steps early of the
detector's centre on the same number of periods of delay as that reset code. The bench prints both
settled code pairs and a line with every code of the corner: the model's reset code, the settled,
start and end codes of each side.

### Transistor runs

Each side's run is the whole IP on transistors, the deck of the whole loop, with the logic in
d_cosim and the largest step at 1/200 of a period. It starts from a code chosen from its settling
run's settled code and the block delays. The predicted error of a code is its ref-to-fb delay less
the settled code's whole periods, and the window's edges lie at the centre plus and minus half the
window, both from the block runs. The late run starts from the code whose predicted error lies
nearest to the late edge plus 3 mean fine steps, and the early run from the mirror of it. A code
on the settled coarse code is taken when it lies within half a fine step of that target, so that
the loop returns by fine steps alone; otherwise the neighbouring coarse codes are searched too. The
forced offset of a side is the distance of its start code's predicted error outside the window edge,
about 3 fine steps, and the bench prints it with the start code and its predicted error
(start_late_offset_ps, start_late_error_ps). At time 0 the logic is in
reset. The run starts from uic with the line empty, so the logic joins RESET at its tag-reset step:
at the reset release the bench sets the synchroniser's flops, the COARSE, FINE and force registers
and RESET's step counter by hierarchy, in place of the two synchroniser cycles, the three register
writes and the first drain cycle. RESET then pulses tag_reset and applies the codes, as it does for
a force from a running state, and the force is released in that edge, 13 ns after time 0 where the
writes through the port took 33 ns. The settling runs start the same way. When the sequencer enters TRACK, the bench sets the update counter
(`controller.seq.timer_q`) to 1, so the first decision comes two logic edges later. Its retimed
sample then comes from a ref edge whose fb edge was launched with the forced codes at every corner.
With the counter at 0 the first decision at ss read the drained line's late: the codes reach the
latches 1 ns after clk_logic there and the path is about 5 ns, so the sample retimed one logic cycle
after TRACK was entered came from an fb edge launched before the codes arrived. The model's offset
response takes the same preset.

Once the logic asserts lock, the run goes on through one more decision (UPDATE logic cycles) and
two logic cycles past it, so that the code line of that decision is printed and the leaf shows a
code that it moved. A run that has no lock after seven decisions ends there. ngspice stops at the
done mark, and at 120 input cycles at the latest. The logic prints every decision of TRACK
(`DECIDE` lines, read by hierarchy), and the bench prints each detector sample after lock with its
time, code, early and late, marking the decisions among them.

## Figures

| Figure | Definition |
|---|---|
| locked | 1 when, on both sides, the first decision is the side's own and moves the code the right way, the mean error in lock lies towards the window from the error before the first decision, the logic asserts its own lock (in window, or two alternating decisions) and holds it through at least one decision after that and for at least 10 input cycles, the loop rested or dithered in lock, the error stays within two mean fine steps peak to peak, and every clk_logic period is four input cycles |
| phase_error_ps | the larger magnitude of the two sides' mean error over their cycles in lock; the error is the CKIN pin's 50 % rise to the receive leaf's 50 % rise, wrapped to half a period |
| jitter_pp_ps | the larger peak-to-peak error over every input cycle after lock, deterministic only because the run has no noise sources |
| power_mw | average power of VDD (dsk_core with the replica, without the receive tree and the logic) over the late side's cycles in lock |
| model_error_pct | for each side, the RMS difference between the model's and the transistors' error at each input cycle from the CKIN edge of the release (the edge whose ref rise clocked the logic edge that released the forced codes) to the end of the run, as a percentage of that side's forced offset; the larger of the two |

A side rested in lock when every retimed detector sample after the logic asserted lock is in the
window (early and late low on every code line after it). It dithered when a decision from the one
that asserted lock on was outside the window and every such decision after that one went against
the decision just before it. Any other pattern, such as a decision in lock that follows an
in-window one or a sample outside the window with no decision, leaves the side unsettled, and
locked is 0.

The bench also prints the model's reset code and its lock cycles, the settled and start codes with
each start code's predicted error and forced offset, each side's mean error, peak-to-peak error,
cycles and decisions in lock, rested or dithered (rested_late, dithered_late and the same for the
early side), the error before the first decision, the logic clock's count, and `cpu_<run>_s` for
each run. Text lines name the run that gave phase_error_ps, jitter_pp_ps and power_mw.

## Results

Schematic, 600 MHz. Each column is `signoff sim signoff/deskew.toml loop --corner C` on commit
9f57b11 (the code timing of the deskew configuration, the divider on the rising ref edge, and the
first decision one logic cycle after the counter preset), the three corners at once beside the
rest of the CI run of a91cfe2, read again with `--again` under 0713f82, whose parser takes a run's first
decision from its DECIDE lines. The CI run of a91cfe2 stopped its loop benches (loop notes).

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| phase_error_ps | 11.04 (early run) | 8.47 (late run) | 12.17 (early run) |
| jitter_pp_ps | 0.47 (early run) | 0.65 (late run) | 0.40 (early run) |
| power_mw | 1.55 | 1.40 | 1.98 |
| model_error_pct, late and early side | 8.0, 7.9 | 9.0, 7.2 | 9.6, 7.4 |
| resting bound (ps) | -13.7 to +10.4 | -17.9 to +13.2 | -13.1 to +7.0 |
| fine step, window, centre (ps, block runs) | 9.79, 24, -0.8 | 13.01, 31, -1.4 | 7.68, 19.5, -1.0 |
| settle_divider_ps, outbuf_extra_ps | 128, 11.5 | 190, 20.5 | 85, 4.3 |
| model's reset code, lock cycles | (19, 10), 100 | (21, 12), 76 | (31, 5), 88 |
| settled codes, late and early | (19, 11), (19, 9) | (22, 1), (21, 11) | (31, 5), (30, 14) |
| start codes, late and early | (19, 14), (19, 6) | (22, 5), (21, 8) | (31, 9), (30, 11) |
| predicted start error and forced offset (ps), late | +38.1, 26.9 | +51.1, 37.0 | +29.4, 20.7 |
| predicted start error and forced offset (ps), early | -39.1, 26.3 | -56.0, 39.1 | -32.5, 21.8 |
| late run | from +37.5 ps at the leaf, 3 corrections to (19, 11), rested at +8.4 ps | from +48.9 ps, 3 corrections to (22, 2), rested at +8.5 ps | from +27.3 ps, 3 corrections to (31, 6), rested at +4.2 ps |
| early run | from -40.6 ps at the leaf, 3 corrections to (19, 9), rested at -11.0 ps | from -58.0 ps, 4 corrections to (21, 12), rested at -6.0 ps | from -34.0 ps, 3 corrections to (30, 14), rested at -12.2 ps |
| decision in lock, each side | 108.8 ns, 108.8 ns | 108.9 ns, 128.9 ns | 108.8 ns, 108.8 ns |
| time reversals of the shim, count and largest | 8, 5.0 ps | 19, 3.3 ps | 8, 3.1 ps |
| CPU s: blocks, settling runs, start_late, start_early | 461, 255, 1481, 1512 | 484, 237, 1329, 1555 | 469, 233, 1460, 1440 |

The first decision of each run was of its own side and moved the code the right way, and every
retimed detector sample after lock was in the window on every side, the decision in lock included.
model_agreement is met at every corner. The corner runs took about 35 minutes of wall time each,
three at once.

### ff with the extracted fine section

Schematic with the extracted fine section, 600 MHz, ff. The first column is `signoff sim
signoff/deskew.toml loop --corner ff --out build/sim-agree-ff-base` on commit aedc6fe, which repeats
the CI run of that commit, and the second the same command with `--out build/sim-agree-ff-final` on
commit d8a7e7f, where the detector's window comes from each cycle's measured fb offset and the
transistors' trajectory starts at the CKIN edge of the release (loop notes). The decks of the two
runs are the same, and so are every transistor figure and code.

| Figure | aedc6fe | d8a7e7f |
|---|---|---|
| locked | 1 | 1 |
| phase_error_ps | 4.50 (early run) | 4.50 (early run) |
| jitter_pp_ps | 0.32 (late run) | 0.32 (late run) |
| power_mw | 2.05 | 2.05 |
| model_error_pct, late and early side | 7.49, 20.34 | 2.67, 3.51 |
| window, centre (ps, block runs) | 19.5, -1.02 | 18.26, -0.48 |
| resting bound (ps) | -13.0 to +7.0 | -11.8 to +6.9 |
| model's reset code, lock cycles | (30, 8), 64 | (30, 8), 64 |
| settled codes, late and early | (30, 8), (30, 7) | (30, 8), (30, 7) |
| start codes, late and early | (30, 13), (30, 4) | (30, 13), (30, 4) |
| forced offset (ps), late and early | 25.8, 22.2 | 25.9, 23.3 |
| end codes, late and early | (30, 9), (30, 8) | (30, 9), (30, 8) |
| CPU s: blocks, settling runs, start_late, start_early | 458, 209 and 128, 1790, 1811 | 536, 229 and 160, 1864, 1837 |

model_agreement is met at ff. The model now rests at (30, 8) on the early side, as the transistors
do. tt and ss were not rerun, and their figures stay those of the CI run of bc5172b (8.6 and 9.9 %)
until the next CI run.

### Earlier runs on 19491fd

Schematic, 600 MHz. Each column is `signoff sim signoff/deskew.toml loop --corner C --out
/tmp/loop-runs/...` on commit 19491fd, run beside hand runs of other benches on the same 8 cores
(tt, then ss, then ff), before the code timing of the deskew configuration. They took 32, 27 and
31 minutes of wall time.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| phase_error_ps | 11.01 (early run) | 19.07 (early run) | 11.77 (early run) |
| jitter_pp_ps | 0.48 (late run) | 0.66 (early run) | 0.31 (late run) |
| power_mw | 1.54 | 1.39 | 1.97 |
| model_error_pct, late and early side | 23.0, 2.2 | 3.2, 1.7 | 4.5, 4.9 |
| fine step, window, centre (ps, block runs) | 9.79, 23.5, -1.8 | 13.01, 31.5, -2.9 | 7.68, 18.5, -2.1 |
| settle_divider_ps, outbuf_extra_ps | 101, 11.5 | 152, 20.5 | 66, 4.3 |
| model's reset code, lock cycles | (19, 10), 100 | (21, 12), 76 | (31, 5), 88 |
| settle presets, late and early | (19, 14), (19, 6) | (22, 5), (21, 8) | (31, 9), (31, 1) |
| settled codes, late and early | (19, 11), (19, 9) | (22, 1), (21, 11) | (31, 5), (31, 4) |
| start codes, late and early | (19, 14), (19, 6) | (22, 5), (21, 8) | (31, 9), (31, 1) |
| predicted start error and forced offset (ps), late | +37.9, 27.9 | +50.8, 38.0 | +29.3, 22.2 |
| predicted start error and forced offset (ps), early | -39.3, 25.7 | -56.3, 37.6 | -33.1, 21.7 |
| late run | from +37.5 ps at the leaf, 4 corrections to (19, 10), lock at 106.4 ns, rested at -1.3 ps | from +49.3 ps, 3 corrections to (22, 2), lock at 86.5 ns, rested at +8.5 ps | from +27.3 ps, 3 corrections to (31, 6), lock at 86.3 ns, rested at +4.2 ps |
| early run | from -40.6 ps at the leaf, 3 corrections to (19, 9), lock at 86.4 ns, rested at -11.0 ps | from -57.6 ps, 3 corrections to (21, 11), lock at 86.5 ns, rested at -19.1 ps | from -34.5 ps, 3 corrections to (31, 4), lock at 86.3 ns, rested at -11.8 ps |
| cycles and decisions in lock, each side | 20, 1 | 20, 1 | 20, 1 |
| clk_logic period (input cycles, median) | 4.00 | 4.00 | 4.00 |
| time reversals of the shim, count and largest | 0 | 39, 3.8 ps | 3, 1.9 ps |

The first decision of each run was of its own side and moved the code the right way. Every retimed
detector sample after lock was in the window on every side, including the decision in lock, which
came 20 ns after the one that asserted lock.

| Corner | Side | Decision in lock | Code | early | late |
|---|---|---|---|---|---|
| tt | late | 126.382 ns | (19, 10) | 0 | 0 |
| tt | early | 106.382 ns | (19, 9) | 0 | 0 |
| ss | late | 106.490 ns | (22, 2) | 0 | 0 |
| ss | early | 106.490 ns | (21, 11) | 0 | 0 |
| ff | late | 106.298 ns | (31, 6) | 0 | 0 |
| ff | early | 106.298 ns | (31, 4) | 0 | 0 |

At tt the model's leaf error lies within 1.1 ps of the transistors' at every input cycle in which
both runs held the same code (2.0 ps in the first cycle after the release), and the block figures
give the transistors' fb error against ref to within 0.7 ps at every code the late run held.
model_agreement is met at ss and ff and missed at tt on the late side, by one decision at the window's
late edge: the transistors put (19, 11) at +9.0 to +9.4 ps from fb to ref, the block figures
predict +9.3 ps, and the detector's block run gives a late edge of +10.0 ps (window 23.5 ps about
-1.8 ps). The transistors read that code late and moved on to (19, 10), while the model rests at
(19, 11). The leaf then differs by one fine step for the rest of the run, which is 23 % of a forced
offset of 27.9 ps. The early side, which rests away from an edge, agrees to 2.2 %.

At ss the early side rests 19.1 ps early of CKIN at (21, 11), against 9.0 ps at (10, 7) in the
earlier form one period of delay lower.

CPU seconds of each run (one thread each, the bench's own accounting):

| Run | tt | ss | ff |
|---|---|---|---|
| blocks (`measure()`, two at a time) | 243 | 267 | 248 |
| ramp | 3 | 3 | 3 |
| model_reset | 1 | 1 | 1 |
| settle_late, settle_early | 103, 102 | 115, 99 | 129, 110 |
| start_late, start_early | 1655, 1403 | 1316, 1323 | 1455, 1459 |
| model | 2 | 2 | 2 |
| all | 3512 (59 minutes) | 3126 (52 minutes) | 3407 (57 minutes) |

## CPU time

A 20-input-cycle slice of the transistor deck at 200 points a cycle,
`signoff sim signoff/deskew.toml loop --corner tt -D loop_args=--slice=20` on the decks of commit
ff14583, took 337 CPU seconds for 33.3 ns, 10.1 CPU s a simulated ns. From it we estimated each
transistor run at 120 to 150 ns: the reset release and RESET's last step take
the first two logic cycles, TRACK one more, each correction three, and the run ends two logic
cycles after its decision in lock, which comes three logic cycles after the one that asserted lock.
That is 1200 to 1500 CPU s a side. The bound of 120 input cycles (200 ns, about 2000 CPU s at the
slice's rate) lets a run reach lock on its seventh decision and still take its decision in lock.

The tt run took 11.8 and 11.7 CPU s a ns at coarse 19 on a loaded machine, for 140 ns (late) and
120 ns (early), the ss run 11.0 and the ff run 12.2 CPU s a ns for 120 ns on each side. The bench
took 59, 52 and 57 CPU minutes at tt, ss and ff, against 25, 24 and 24 in the earlier form. At three
corners that is about 95 CPU minutes more than in the last CI run, which took 148 of the 240 aimed at, so CI will run
over the CPU aim unless the host is faster. The block runs at a
period over 200 also add to the model bench.

### Earlier form

The table below is the bench in its earlier form, inside the sign-off of `.ci/run` on a clean
clone of commit c09023f. Its settling runs started at the shortest delay, so the loop rested at
coarse 3 to 10 rather than one period on, each transistor run started two decisions before the
settling run's lock and ended 10.5 input cycles after lock with no decision in lock, the block runs
and transistor runs took a period over 100 as their largest step, and model_error_pct was divided
by the code offset from start to end.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| phase_error_ps | 8.10 (early run) | 9.04 (early run) | 9.89 (early run) |
| jitter_pp_ps | 0.64 (late run) | 1.04 (late run) | 2.23 (late run) |
| power_mw | 1.30 | 1.24 | 1.60 |
| model_error_pct, late and early side | 36.2, 5.5 | 1.2, 2.0 | 16.4, 9.2 |
| fine step, window, centre (ps, block runs) | 9.74, 24, -2.0 | 12.98, 30, -3.2 | 7.61, 17.5, -1.6 |
| settle_divider_ps (block runs' divider less the bridges) | 101 | 153 | 67 |
| outbuf_extra_ps | 11.6 | 20.8 | 4.9 |
| settled codes, late and early | (4, 0), (3, 10) | (10, 8), (10, 7) | (9, 8), (9, 7) |
| start codes, late and early | (4, 2), (3, 8) | (10, 10), (10, 5) | (9, 10), (9, 5) |
| late run | from +18.3 ps, 2 corrections to (4, 0), rested at -1.9 ps | from +30.0 ps, 2 corrections to (10, 8), rested at +3.9 ps | from +13.5 ps, 1 correction to (9, 9), rested at +6.0 ps |
| early run | from -26.4 ps, 2 corrections to (3, 10), rested at -8.1 ps | from -35.9 ps, 2 corrections to (10, 7), rested at -9.0 ps | from -25.3 ps, 2 corrections to (9, 7), rested at -9.9 ps |
| clk_logic period (input cycles, median) | 4.00 | 4.00 | 4.00 |
| time reversals of the shim, count and largest | 34, 9.8 ps | 233, 12.3 ps | 4, 10.6 ps |

Every run held lock for 11 input cycles to its end, and rested in lock rather than dithered. The
first decision of each run was of its own side and moved the code the right way.

The block runs agree with the transistor runs in level: at every code that a run held, the model's
error lies within about 2 ps of the transistors'. With the detector's window walked in 0.5 ps steps
the model rests at (9, 9) at ff as the transistors do, and model_agreement is met at ss and ff.
It is still missed at tt, on the late side and by one decision at the window's edge: the transistors
read (4, 1) as late at +9.3 ps and moved on to (4, 0), while the model puts (4, 1) at +8.2 ps, inside
the late edge of +10.0 ps that the detector's block run gives (window 24 ps, centre -2.0 ps). With an
offset of two fine steps, that decision is 36 % of the figure. The attempts are in the loop notes.

CPU seconds of each run in that form:

| Run | tt | ss | ff |
|---|---|---|---|
| blocks (`measure()`, two at a time) | 166 | 177 | 163 |
| ramp | 3 | 3 | 3 |
| settle_late, settle_early | 91, 76 | 94, 96 | 92, 82 |
| start_late, start_early | 575, 573 | 546, 543 | 456, 638 |
| model | 2 | 2 | 2 |
| all | 1485 (25 minutes) | 1460 (24 minutes) | 1436 (24 minutes) |

`signoff sim signoff/deskew.toml loop --corner ss -D loop_args=--slice=20` runs a 20-cycle slice of
the transistor deck at any corner and prints its CPU time.

## Simulator settings

- trap, with the largest step at 1/200 of the input period in every run of the bench, the block
  runs included, and in the whole loop. The decks take about 210 points a cycle at 1/200, so the
  step bound sets the CPU time. At 1/100 the line's path deck gives about 0.5 ps more a stage
  (10.3 ps at coarse 19 at tt), so block runs at 1/100 put the model about 11 ps late of transistor
  runs at 1/200 at the reset operating point (loop notes).
- `set xtrtol=7`. ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present;
  the override keeps the default time-step control of the block benches.
- The Icarus shim of d_cosim prints "Error: time reversal" whenever ngspice steps back past a time
  that the logic has already reached. The bench passes a step back of up to the largest analog step
  and fails on anything larger; it prints how many there were and the largest.
- A subcircuit defined twice voids a run, because ngspice keeps the first definition with only a
  warning.
- KLU as the matrix solver.
- Node names never equal a parameter name: a bench supply node named `vdd` became a node literally
  named `{vdd}` inside the subcircuits, and the whole IP sat at 0 V.

## Whole transistor loop

`make loop-full` runs the bench with `--full`: a seed run from reset through the TDC, an open-loop
probe run and two preset runs from 4 fine steps outside the window, all on transistors with the
largest step at 1/200 of a period. The last run before the two-run form, on the decks of commit 61784c7, took 10,490 CPU seconds
(2.9 hours) and 81 minutes of wall time, so the target is not in CI. The target writes
`build/loop_full.toml`, which includes `signoff/deskew.toml` with a patience of 4, because the
bench's time-out fits the two-run form.

The run on the present cells, `make loop-full` on commit c09023f (schematic, tt), locked from both
sides:

| Figure | Value |
|---|---|
| TDC seed from reset | coarse 20, 0.07 steps from the preset runs' lock code one period on, cal_error low |
| preset codes, late and early | (3, 15) and (3, 7) |
| late side | 4 corrections in 64 input cycles from +37.0 ps, rested at (3, 11) at -1.4 ps |
| early side | 3 corrections in 52 input cycles from -40.7 ps, rested at (3, 10) at -11.1 ps |
| phase_error_ps, jitter_pp_ps | 11.1 (early side), 0.92 |
| power_mw | 1.28 |
| coarse step, fine step (probe run) | 104.8 ps, 9.86 ps |
| CPU seconds of ngspice: seed, probe, preset_late, preset_early | 590, 287, 2209, 2015 |

It took 42 minutes of wall time and 77 CPU minutes, most of it beside the CI run of c09023f. The
early side rests 3 ps further out than in the two-run form at tt (8.1 ps at (3, 10)), which is
about what the whole loop's step of 1/200 of a period moves the path against the two-run form's
1/100.

Two failures came first, on the same cells:

- The seed run stopped after 10 minutes in the operating point of the whole IP ("timestep too
  small" after 4943 iterations, with 3 million fill-in entries in the matrix against 66 thousand
  in the transient). The whole-loop decks now start from uic as the two-run decks do. The
  open-loop probe still starts from its operating point, which converges.
- From uic the CKIN driver's output twitches at t = 0, and the bench's edge-rate figure for CKIN
  took it as an edge that does not finish, so the bench stopped after printing its figures. The
  edge rates are now taken over the late run's measurement window. The figures above come from
  the same runs read again (`--full --again`).
