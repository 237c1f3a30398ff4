# Start-up TDC (dsk_tdc)

The TDC measures the time from a feedback edge (start, fb) to the next reference edges (stop, ref) in coarse line steps, so the logic can load it as the first coarse code. A gated ring of 8 `dsk_stage` cells, closed through a NAND (`dsk_tdc_gate`), runs from the start edge. Two 4-bit ripple counters count its turns, and two sets of `dsk_freeze` latches snapshot the counters and the 8 stage outputs at the first and at the second stop edge. The ring then stops, so every output is static when the logic reads it.

## Ports

| Port | Dir | Notes |
|---|---|---|
| arm | in | low clears the counters and the sequence flops and opens the snapshot latches |
| start | in | fb, rising edge, two flop clock inputs (about 2 fF) |
| stop | in | ref, rising edge, two flop clock inputs (about 2 fF) |
| cnt1_0..cnt1_3, cnt2_0..cnt2_3 | out | turn count at the first and second stop edge, bit 0 first |
| ph1_1..ph1_8, ph2_1..ph2_8 | out | stage 1 to 8 outputs at the first and second stop edge |
| VDD, VSS | | |

## Operation

While arm is low the ring is idle with every stage output high. After arm rises, the first start edge is sampled into `xarm` and the second one starts the ring (`xgo`, then the run AND into the gating NAND). Waiting for the second start edge gives the flop that samples the asynchronous arm a whole period to settle. The first and second stop edges after `go` rises close the first and second snapshot latches (`xfirst`, `xsecond`), and the second also drops run. A pass therefore takes at most two start periods and two stop periods after arm rises, and the outputs settle about 0.5 ns after the second stop edge. They stay frozen until arm falls.

A stop edge less than about 0.2 ns after the start edge (tt) comes before `go` and is not taken, so the reading then runs to the next stop edge, one period later. The sequence flop sampling `go` on that edge can be held metastable for a stop edge within a few picoseconds of the boundary, which delays the snapshot. We have not measured how often that happens.

The logic decodes each snapshot as follows (z is the number of zeros among ph_1..ph_8):

- phase = z if ph_1 is low, else 0 if z is 0, else 16 - z
- steps = P x count + phase + offset

One turn is 16 stage steps and the two gating NAND edges. The gating NAND has the input gate area of a chain gate, so stage 8 sees a line stage's load, but a short channel, so its two edges together take about one step and a turn stays near 17 steps.

## Counters and the snapshot hazard

A counter snapshotted while it ripples reads a wrong count, and a stop edge just after a turn ends would read phase 0 with the old count (17 steps low) or a mix of bits. We avoid it with two counters half a turn apart, both read through their own latches:

- The turn counter clocks as the gating NAND falls, half a step after stage 8 rises. It also counts the start edge, so it clears to all ones (its bits are the flops' qb).
- The half-turn counter clocks as the gating NAND rises, half a step after stage 8 falls, and clears to zero.
- `dsk_tdc_pick` passes the half-turn count when the latched ph_8 is high (phases 0 to 7) and the turn count otherwise (phases 8 to 15). Both counters give the same value at the two switch points, and each is read only from about 8 steps after its own clock edge, so neither is read while it ripples.

The select uses the latched ph_8, the same bit the decode uses, so count and phase agree once the latches settle.

## Loads and matching

Each ring node carries one `dsk_freeze` with g tied high, which is the tap load, and 1 fF of wire estimate, as on the line's chain nodes. Both snapshot latches of a stage hang on that tap latch's output, so the second snapshot adds no load to the ring. The ring taps are transparent latches where the line uses `dsk_path_tap` (the data gates alone), and the ring stage is about 1.2% slower than the line stage at tt (114.5 ps against 113.1 ps, from a hand-run deck with 20 ps steps). The fitted P takes up most of that.

## Results

The tdc bench (`benches/tdc.py`) drives start and stop through kit buffers (sg13g2_buf_8) and runs 20 passes with the first stop edge from 0.05 ns to 3.28 ns after the start edge. In 4 of them the second stop edge comes a whole 300 MHz period after the first. In the other 16 it comes 0.5 ns after, because the ring's run time sets the bench's cost. The bench measures the line step on an 8-stage chain loaded like the line (`dsk_path_tap` and 1 fF a node), takes each interval from the edges that the TDC actually used (the start edge before run rose and the stop edge before each snapshot closed), and fits P and offset to all 40 readings for the least worst error. Figures are from the schematic, by `signoff sim signoff/deskew.toml tdc --corner CORNER`.

| Corner | error_steps | steps_per_turn | offset_steps | step_ps | register_error_steps | snapshot_delay_ps |
|---|---|---|---|---|---|---|
| tt | 0.856 | 16.80 | 3.28 | 113.5 | 0.931 | 210 |
| ss | 0.885 | 16.60 | 3.35 | 164.0 | 0.933 | 301 |
| ff | 0.924 | 16.98 | 3.06 | 81.2 | 0.958 | 155 |

register_error_steps is the worst error with the whole numbers that the register block can hold, P = 17 and offset = +3, the same at every corner. These are the values TDCCFG should be loaded with. The offset sits at the top of its 3-bit signed range. The margin to the 1-step limit is small everywhere, because the decode reports the last stage that switched and the phases 0 and 8 also span the gating NAND's edges.

The register figure was added to the bench after these runs. For tt and ss it was computed from each run's readings.txt with the same decode, and for ff by rerunning the bench's measurement on that run's waveforms.

A fine sweep at tt (`benches/tdc.py --intervals ...` by hand, with the tt header and the cells netlisted by `make cells`) moved the first stop edge from 2.100 to 2.190 ns in 10 ps steps and then from 2.162 to 2.168 ns in 1 to 2 ps steps. The reading changes from count 0, phase 15 at 2.164 ns to count 1, phase 0 at 2.165 ns, with no other count in between and a snapshot delay within 0.5 ps of its usual value. The switch between the counters at phase 7 to 8 was not swept finely, and the sweep was not repeated at ss or ff.

The bench costs about 30 s of CPU a pass at tt (about 10 minutes a corner in two simulations side by side, 5 minutes of wall time on a loaded machine). Most of it is the ring's run time, at about 5.5 s of CPU for each nanosecond of ring activity with 1,000 PSP devices.

## Size and power

With arm low and start and stop at 600 MHz, the TDC draws 12.5 uW at tt (a hand-run deck, 8.3 ns average of its own supply current). The TDC holds 994 MOSFETs: 176 in the ring stages, 4 in the gating NAND, 410 in 41 freeze latches (9 taps and 32 snapshot latches), 208 in 8 toggle flops, 104 in 4 sequence flops, 84 in the two count selects and 8 in the run AND and counter clock inverter.

## Design notes

- First select scheme (hand-run deck, tt): the first cut switched from the half-turn to the turn counter at phase 5. The turn counter's first bit moved 350 ps after the gating NAND fell and the 4-bit ripple took about 800 ps, against about 5 steps (570 ps) plus the tap delay before phase 5. We moved the switch to ph_8, which leaves about 8 steps for either counter to settle.
- Ring slower than the line in the bench (tdc bench, tt): the TDC decks ran with a largest time step of 100 ps and the step chain with 5 ps. The coarse step came out about 8% long in the TDC deck, and the fitted P was 19.5 with an error of 2.3 steps. Both decks now use a largest step of 20 ps, which keeps gate delays within 0.7% of a 5 ps run.
- Gating NAND too slow (hand-run ring deck, tt): a copy of the chain gate (0.3/0.25 um) took 182 ps for its two edges, 1.6 steps, so a turn was 18.1 steps and phases 0 and 8 each spanned 1.8 steps. The gate now has 0.6/0.13 um devices, about the same gate area, and takes 114 ps (a turn of 17.2 steps).
- Bench supply (tdc bench, tt): feeding VDD through 0.5 ohm with no decoupling made the run stop with a time step too small at node vdd. The TDC's reading does not depend on supply noise, so the bench feeds VDD directly.
- Overlapping start pulses in the bench gave a non-monotonic PWL source. Pulse widths now follow the edge spacing.
