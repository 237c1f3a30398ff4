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
| blocks | `measure()` of `model/blocks.py` at this corner: line delay at each coarse code, fine delay at each fine code, inbuf, outbuf, both trees, refbuf, detector window and TDC | its own decks |
| ramp | outbuf with both trees, driven by a 50 ps ramp as the dac_bridge drives it | 2.4 ns |
| settle_late, settle_early | settling runs from 4 fine steps late and 4 early, side by side | 16 input cycles after the logic asserts lock |
| start_late, start_early | transistor runs from two decisions before the settling runs' lock, side by side | 10.5 input cycles after the logic asserts lock |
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

The start codes of the settling runs are the code pairs predicted, from the block figures, 4 fine
steps late and 4 fine steps early of the detector's centre, on the shortest delay that leaves room
on both sides. The bench prints both settled code pairs.

### Transistor runs

Each side's run is the whole IP on transistors, the deck of the whole loop, with the logic in
d_cosim. It starts from the code pair that its settling run held two decisions of its own side
before lock, two fine steps outside the window as the settling run saw it. At time 0 the logic is in
reset. The run starts from uic with the line empty, so the logic joins RESET at its tag-reset step:
at the reset release the bench sets the synchroniser's flops, the COARSE, FINE and force registers
and RESET's step counter by hierarchy, in place of the two synchroniser cycles, the three register
writes and the first drain cycle. RESET then pulses tag_reset and applies the codes, as it does for
a force from a running state, and the force is released in that edge, 13 ns after time 0 where the
writes through the port took 33 ns. The settling runs start the same way. When the sequencer enters TRACK, the bench sets the update counter
(`controller.seq.timer_q`) to 0, so the first decision comes at the next logic edge, two logic
cycles after the codes reached the line. The run ends 10.5 input cycles after the logic asserts
lock, or four decisions after the preset if it never does.

## Figures

| Figure | Definition |
|---|---|
| locked | 1 when, on both sides, the first decision is the side's own and moves the code the right way, the mean error in lock lies towards the window from the error before the first decision, the logic asserts its own lock (in window, or two alternating decisions) and holds it for at least 10 input cycles, the error stays within two mean fine steps peak to peak, and every clk_logic period is four input cycles |
| phase_error_ps | the larger magnitude of the two sides' mean error over their cycles in lock; the error is the CKIN pin's 50 % rise to the receive leaf's 50 % rise, wrapped to half a period |
| jitter_pp_ps | the larger peak-to-peak error over the cycles in lock, deterministic only because the run has no noise sources |
| power_mw | average power of VDD (dsk_core with the replica, without the receive tree and the logic) over the late side's cycles in lock |
| model_error_pct | for each side, the RMS difference between the model's and the transistors' error at each input cycle from the release of the forced codes to the end of the run, as a percentage of the code offset (start code against end code, from the block delays); the larger of the two |

The bench also prints the settled and start codes, each side's mean error, peak-to-peak error, cycles
in lock, whether the loop rested or dithered in lock (rested_late, rested_early), the error before the
first decision, the logic clock's count, and `cpu_<run>_s` for each run. Text lines name the run that
gave phase_error_ps, jitter_pp_ps and power_mw.

## Results

Schematic, 600 MHz. Each column is the loop bench at that corner inside the sign-off of `.ci/run`
on a clean clone of commit c09023f. The model error compares the model's and the transistors'
errors from the release on, as described above.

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

CPU seconds of each run (one thread each; the bench's own accounting):

| Run | tt | ss | ff |
|---|---|---|---|
| blocks (`measure()`, two at a time) | 166 | 177 | 163 |
| ramp | 3 | 3 | 3 |
| settle_late, settle_early | 91, 76 | 94, 96 | 92, 82 |
| start_late, start_early | 575, 573 | 546, 543 | 456, 638 |
| model | 2 | 2 | 2 |
| all | 1485 (25 minutes) | 1460 (24 minutes) | 1436 (24 minutes) |

The three corners ran at once inside the sign-off, beside the other benches and `make loop-full`,
on 8 cores. The CI
run of ed62a14 charged the same runs 1.8 times these figures on a slower host (3079, 2839 and 2578
CPU seconds); the CI notes compare the two hosts.

In the same run (CI of c09023f, schematic), with the block runs made at 600 MHz on the loop deck's
supply and step and the settling runs' divider taken from them, five of the six transistor runs made
the two corrections that their settling runs predict and rested at the settling runs' codes. The
late side at ff rested at (9, 9) after one correction, where its settling run went on to (9, 8).

The aim is 35 CPU minutes and 30 minutes of wall time a corner. The bench took about 25 CPU minutes
a corner in this run and met the aim, and 43 to 51 on the slower host of the ed62a14 run. The
transistor runs take about 7 to 8 CPU seconds a nanosecond here at the largest step of 1/100 and 64
to 84 ns each: the reset release and RESET's last step take the first two logic cycles, TRACK one
more, each correction three, and the run ends 10.5 input cycles after lock. They hold four fifths of
the CPU time.

Before this run, `signoff sim signoff/deskew.toml loop --corner C -j 3` on the same decks with the
earlier block pulse gave at tt (commit de59317) phase_error 8.1 ps, jitter 0.55 ps, 1.30 mW and
model_error 20.1 and 35.9 %, and at ss (commit 20acfaa, receive tree without its dummy) 15.7 ps,
0.55 ps, 1.24 mW and 33.6 and 65.9 %. Without the dummy on the receive leaf (R16) the ss run's
early side rested 15.7 ps early, against 8.9 ps with it.

`signoff sim signoff/deskew.toml loop --corner ss -D loop_args=--slice=20` runs a 20-cycle slice of
the transistor deck at any corner and prints its CPU time.

## Simulator settings

- trap, with the largest step at 1/100 of the input period in the two-run form and 1/200 in the
  whole loop. Both decks take about 210 points a cycle at 1/200, so the step bound sets the CPU time.
  On the open-loop path 1/100 moves leaf and fb by about 5 ps against 1/200 but their difference by
  under 0.5 ps. The loop removes a path delay, so the closed-loop error moves by under 1 ps.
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
