# Clock distribution, phase detector and divider

These notes cover dsk_refbuf, dsk_tree, dsk_pd, dsk_retime and dsk_div4. Every figure here comes from the schematic, run with `signoff sim signoff/deskew.toml BENCH --corner C` (add `--out` for a second corner in parallel).

## Ports

| Block | Kind | Ports | Devices |
|---|---|---|---|
| dsk_refbuf | leaf | in out VDD VSS | 4 |
| dsk_tree | SPICE | in leaf VDD VSS | 80 (16 in buffers, 64 in clock pins) |
| dsk_rxtree | SPICE | in leaf VDD VSS | 84 (dsk_tree and a copy of fbbuf on the leaf) |
| dsk_pd | SPICE | ref fb early late VDD VSS | 92 |
| dsk_pd_input | leaf | a y VDD VSS | 2 |
| dsk_pd_path | leaf | a y off VDD VSS | 3 |
| dsk_pd_arbiter | leaf | a b qa qb VDD VSS | 12 |
| dsk_pd_flop | leaf | d ck ckb q VDD VSS | 18 |
| dsk_retime | SPICE | clk early_in late_in early late VDD VSS | 40 |
| dsk_retime_flop | leaf | d ck ckb q VDD VSS | 18 |
| dsk_div4 | SPICE | in out VDD VSS | 26 |
| dsk_tspc | leaf | clk d q qb VDD VSS | 11 |
| dsk_ckpin | leaf | ck VDD VSS | 2 |
| dsk_clock_inv | leaf | a y VDD VSS | 2 |
| dsk_clock_tdcpin | leaf | ck VDD VSS | 2 |

## Reference buffer

refbuf is an inverter pair. The first stage has a 20 um nmos in ten fingers against a 3 um pmos, so its trip point sits low and a slow rising edge switches it close to its own 50% point. The second stage is small (0.5 um nmos, 1.5 um pmos), which keeps the middle node light and puts its trip point high, so the slow falling edge of the middle node is caught early. Only rising edges were matched, because the detector compares rising edges. Falling delays differ by about 45 ps between a 38 ps and a 127 ps input, which the detector never sees.

The delay difference for a slow input has two parts. The first stage follows a slow ramp while its nmos is only partly on, and the second stage then sees a slower falling mid. Besides that, the slow input is a 1200 ohm source, and the gate-drain capacitance of the 20 um nmos holds it on a plateau while mid falls. In a hand-run copy of the ss deck the two stages add 3.4 and 6.2 ps, and with a 300 ohm source at a 143 ps edge the difference falls from 9.7 to 5.3 ps, so the source impedance accounts for nearly half of it. Scaling the first stage up at the same ratio does not help, because its own drain capacitance grows with it. A lower trip point moves ff about eight times as far as ss, so the row can't be met at ss without failing it at ff. The attempts are listed under the failures below.

fbbuf is a second instance. Its load is made equal to refbuf's as follows:

- refbuf drives dsk_pd.ref, dsk_div4.in (one dsk_clock_inv) and the TDC stop pins (two flop clock inputs).
- fbbuf drives dsk_pd.fb and the TDC start pins (two flop clock inputs), plus one dummy dsk_clock_inv with its output left open, which stands for the divider input.

The refbuf input presents about 30 fF to the CKIN pin.

## Receive tree

Each tree buffer is an inverter pair, so the leaf is in phase with the input after eight inversions. The trunks are Metal3, 0.4 um wide, each modelled as three pi segments. We took 0.088 ohm/sq from the kit's typical interconnect table (0.22 ohm/um at that width) and 0.2 fF/um, a little above the kit's routed Metal3 fit of 0.183 fF/um. Every clock pin is a dsk_ckpin, the clock inverter of a kit dfrbp flop (0.74 um nmos, 1.12 um pmos), repeated 32 times.

| Buffer | First stage n/p (um) | Second stage n/p (um) | Drives |
|---|---|---|---|
| dsk_tbuf2 | 1.0 / 2.0 | 5 / 12.5 | 400 um trunk |
| dsk_tbuf4 | 2 / 5 | 4 / 10 | 200 um trunk |
| dsk_tbuf8 | 3 / 7.5 | 6 / 15 | 100 um trunk |
| dsk_tbuf16 | 4 / 10 | 8 / 14 | 50 um trunk, 32 clock pins |

The leaf edge follows the CKIN pin's edge, so that refbuf and fbbuf see the same input. The pin rises more slowly than it falls (107 against 81 ps at ss), because refbuf's 20 um nmos loads it through its gate-drain capacitance on the rising edge. The output pmos of dsk_tbuf16 is therefore 14 um rather than 2.5 times the nmos, which slows the rising leaf edge alone and leaves the falling edge with the pin's.

The replica tree and the receive tree are the same dsk_tree, but the replica leaf also drives fbbuf, about 30 fF. We therefore place the receive tree as dsk_rxtree, which adds a dsk_refbuf on the leaf with its output left open. Its input equals fbbuf's, Miller charge included, so both leaves carry the same load. The dummy belongs to the receive tree and not to dsk_tree, since the replica would otherwise carry it as well. With the dummy the tree bench puts the receive leaf 0.004 ps from the replica leaf at tt, against 4.2 ps early without it, and the receive tree's power at tt rises from 0.54 to 0.60 mW.

Wide devices are split into fingers of about 2 um. A single 25 um finger made the leaf edge 20 ps slower, because the model includes the gate resistance of the finger.

## Phase detector

dsk_pd is a SPICE block (spice/dsk_pd.sp) over four leaves of its own and dsk_clock_inv. Each input (ref, fb) drives one dsk_pd_input inverter, whose output feeds two matched path inverters (dsk_pd_path). Every path inverter carries a unit load, an nMOS gate of 1.5 um by 0.5 um on its output whose source and drain are tied together to the path's off pin. With off at VSS the channel forms as the node rises and the gate loads it. With off at VDD no channel can form and only the overlap and depletion capacitance remain. This is the same kind of load as in the fine section, so the unit tracks a fine step over the corners. Two NAND arbiters (dsk_pd_arbiter) compare the paths:

- The early arbiter sees ref unloaded against fb loaded. early is asserted when fb wins, so fb leads ref by more than one unit.
- The late arbiter sees ref loaded against fb unloaded. late is asserted when ref wins, so fb lags ref by more than one unit.

The window is then two units wide and centred on zero by symmetry, with no flop setup time in it. Both arbiter outputs carry an equal inverter load, because a flop on one output alone biased each arbiter by about 10 ps (see the failures below). Two static flops (dsk_pd_flop) capture the arbiters on a clock taken from the ref path through five more inverters, about 200 ps after ref at tt. So early and late change about 250 ps after each ref rising edge and then hold for one period. They can't both be asserted, because each needs the opposite edge order by more than one unit.

| Leaf | Devices | Contents |
|---|---|---|
| dsk_pd_input | 2 | input inverter |
| dsk_pd_path | 3 | path inverter and its unit load |
| dsk_pd_arbiter | 12 | NAND pair and two equal output inverters |
| dsk_pd_flop | 18 | transmission-gate master-slave flop |

The block has 92 devices: two inputs, four paths, two arbiters, nine dsk_clock_inv (five delay stages, the two clock inverters and a dummy on nf that matches the first delay stage on nr) and two flops.

### Sizes

Only rising edges of ref and fb carry the timing. On that edge the input nMOS pulls nr and nf down, the path pMOS pulls the path nodes up and the arbiter nMOS pull one side down, so those devices are widened. The input pMOS and the path nMOS only reset the nodes on the falling edge, which has half a period to finish.

| Devices | First cut (um) | Now (um) | Reason |
|---|---|---|---|
| input nMOS | 1 | 1.5 | carries the falling nr, nf edge, three times the pMOS; its drive spread moved the centre by 1.1 ps rms in the first cut |
| input pMOS | 2.5 | 0.5 | resets only, and leaves 2 um of gate on ref and fb against 3.5 um |
| path pMOS | 1.25 | 2.5 | carries the rising path edge into the arbiter |
| path nMOS | 0.5 | 0.5 | resets only |
| unit load | 0.5 switch into a 0.8 x 0.5 gate | 1.5 x 0.5 gate, source and drain on off | sets the window (about 24 ps at tt and 33 ps at ss, 1.14 V and -40 C), and removes the switch whose spread moved one sample's early edge by 2.5 to 3.5 ps at any width |
| arbiter NAND devices | 1 | 2 | their share of each edge's spread fell from 1.3 to 0.8 ps rms |
| output inverters, delay chain, flops | | unchanged | outside the timing of the decision |

All lengths are 0.13 um except the unit load (0.5 um). The kit's mismatch model spreads every device by a Pelgrom term (3.9 mV um for nMOS and 2.2 mV um for pMOS threshold) and by 2 nm of length and 4 nm of width that do not shrink with area. The unit load is long so that the length spread stays small on the device that sets the window.

refbuf and fbbuf now set most of the centre spread (see Mismatch). Their delay difference grows with their load, so the detector input was made lighter rather than wider: 2 um of gate on ref and fb against 3.5 um in the first cut.

### Detector bench

benches/pd.sp drives refbuf and fbbuf from two kit sg13g2_buf_8 with the loads they have in the core (the divider's input inverter, two TDC clock pins each, the dummy inverter on fb). The retime flops are left out, since they only load early and late. It then finds both window edges by bisection in a single transient at 600 MHz:

- Every cycle tries one fb offset. The control block reads early and late 0.85 periods after the ref edge, moves the fb source's delay while both clocks are low, and resumes.
- Even cycles halve the bracket of the early edge and odd cycles that of the late edge, starting from plus and minus 36 ps. Each reading narrows both brackets where it can.
- After 17 cycles each edge is known within 0.14 ps. Both edges must lie inside the starting brackets, or the bench prints no window and no centre (edges_found = 0).
- Offsets are referred to the buffer inputs (ckin and leaf). The bench drivers are not part of the IP, and their own mismatch (0.9 ps rms) would otherwise count as detector offset.
- both_high is the largest product of the early and late levels at the reading times, over the supply squared.

A dsk_fine in the same deck, clocked through a kit sg13g2_buf_2 and loaded by dsk_outbuf, with the tag low, runs a thermometer code from 0 to 16, one bit more each cycle while ckd is high. The bench prints the largest rising step (fine_step_max_ps) and the window over it (window_steps). Under mismatch both come from the same sample.

Time steps are set by trtol=1 under a 10 ps ceiling. On the first-cut detector and fine section, against a 2.5 ps ceiling, the window edges moved by at most 0.15 ps and the largest fine step by 0.01 ps, while a plain 10 ps ceiling moved the early edge by 0.8 ps. On attempt 3 a 5 ps ceiling gave a window 0.3 ps wider.

## Divider and retiming

dsk_div4 passes its input through two dsk_clock_inv and clocks two TSPC flops wired as a two-bit Johnson counter (first.d = second.qb, second.d = first.q). All four states are in the cycle, so the counter starts by itself. The counter steps on rising ref edges, and clk_logic rises about 156 ps after a ref rise at tt (divider_s), 192 ps after the CKIN pin edge (logic_clock_s). The first inverter is the only gate on ref, so fbbuf's dummy inverter still matches it.

dsk_retime is a SPICE block (spice/dsk_retime.sp) with two dsk_retime_flop leaves, static master-slave flops, and one pair of dsk_clock_inv clock inverters that both flops share. The flop is drawn like dsk_pd_flop, with smaller data gates (0.4 um against 0.8 um) and a smaller output driver (1 and 0.4 um against 1.25 and 0.5 um).

The split changed no device. netgen's LVS of the flat dsk_retime netlist of 43a9669 against the new block flattened with its leaves (kit setup file, transistors read as M cards) matched 40 devices and 21 nets with no property error. `signoff sim signoff/deskew.toml BENCH --corner tt -j 1` for refbuf, div4 and pd, on the schematic, printed the same figures on 43a9669 and on the working tree of f0d5e71, every digit alike: refbuf mismatch_ps 7.9184, div4 duty_pct 53.028, pd window_ps 24.75 and all 20 mismatch samples.

### Phase of clk_logic

The select latch of every coarse stage closes at every cki rise, and a select change inside its setup and hold window can cut or add a pulse. The logic's codes reach the latches code_output_ns after clk_logic (deskew configuration). That was the plan's 0.3 ns (ff) to 1.0 ns (ss) when the phase below was chosen, and is now the flow's 0.56 to 1.26 ns (flow notes). The phase of clk_logic was chosen so that this whole span, at every corner, lies between two cki rises with the latch's measured setup and hold to spare, at 300 and at 600 MHz.

- With the counter on falling ref edges, clk_logic rose 1.12 ns after the CKIN edge at 600 MHz and tt, and cki 0.25 ns after it. The codes then arrived 1.18 to 1.88 ns after a cki rise, across the next one at 1.67 ns. The setup-side margin was -440 ps (hand-run deck of the core's clock path at tt, with the select latch figures of the tt run below).
- On rising ref edges through two inverters, clk_logic rises 36 ps (ff) to 80 ps (ss) before cki, so at tt the codes arrive 0.25 to 0.95 ns after a cki rise. That leaves 0.3 to 0.5 ns on either side at 600 MHz at every corner, and over 2 ns on the setup side at 300 MHz (table below).
- A later rising phase, clocking the retime flops after the detector's output has changed, was not taken. The retime flops would then sample about 0.2 ns after the detector settles instead of one input period after its ref edge, and the setup side of the codes would shrink by the same amount.

With the chosen phase the retime flops take the decision of the ref edge before the one that clocks the divider, one input period and 120 to 230 ps after that edge (ff to ss), so the plan's rule of sampling at least one input period after the detector is kept. The detector's outputs change at the earliest 245 to 496 ps after a ref rise, so clk_logic must rise before that, with the retime flops' hold time to spare. The row retime_margin holds that difference less the hold time, which the model bench measures in a block run of its own at the corner (Loop model, Parameters). The model's plant refuses block figures where clk_logic comes later, because it would then take the wrong decision.

The select latch is slow to pass new data. Its output inverter is small and drives the 2 um pMOS of the entry NAND, so a select must change about 230 ps before the cki rise at tt to be clean over the whole high phase. Its hold time is negative (-85 ps at tt), because a change that late does not get through before the latch closes. The fine latch still passes a change that comes 110 ps after the ckd rise at tt (hand run of the fine latch deck, hold time 145 ps). Its window gate drives ld and the pass gates of all 16 latches through a 0.3 um nMOS, which is the likely cause, but this was not examined further. By then the rising edge should have passed the loaded nodes, so the late close would move the falling edge only; no run has checked that. The fine latches are placed against ckd, whose phase follows the coarse code, so no clk_logic phase can keep a fine code change off a ckd rise. A change there sets one edge's load between the old and the new code, which the plant takes as the new code when it has settled one fine setup time before ckd.

At the fast corner the hand-run deck also showed the falling-edge counter stepping 173 ps after the CKIN edge, on its clock's falling edge, the same phase as the new counter. The model bench's path run would now fail (no ref rise within half a period before clk_logic) if the counter stepped on the wrong edge at a corner.

The loop bench delays the logic's outputs in its transistor and settling runs by the same figure. A slice of the transistor loop deck at tt (`signoff sim signoff/deskew.toml loop --corner tt -D loop_args=--slice=20` on commit 90c259e, 248 CPU seconds) ran without a time reversal. A copy of its deck that also saved sel8, fine7 and cki, run by hand for 30 ns, put the forced codes at half the supply 558 ps after clk_logic, 515 ps after a cki rise and 1152 ps before the next one.

The whole loop bench at tt (`signoff sim signoff/deskew.toml loop --corner tt`, started on commit b16c099, whose transistor runs compiled loop_top with the parameter order of 4496365 and no other change) settled from both sides and gave locked 1, phase_error 8.1 ps, jitter_pp 0.87 ps and power 1.28 mW. model_agreement came out at 37.4 %, missed as on main (36.2 % in the CI run of c09023f) and pending. The settling runs' time reversals stayed under 12.9 ps, within one analog step.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| logic_clock_s, CKIN to clk_logic | 192 | 272 | 142 |
| pin_to_cki_s, CKIN to cki | 245 | 352 | 178 |
| select latch setup / hold | 232 / -85 | 341 / -130 | 173 / -58 |
| fine latch setup / hold | 183 / 145 | 254 / 215 | 138 / 97 |
| code setup side / hold side at 600 MHz | 487 / 333 | 406 / 350 | 529 / 323 |
| code_margin_600 | 333 | 350 | 323 |
| code_margin_300 | 333 | 350 | 323 |
| retime_margin | 178 | 265 | 123 |

The figures come from `signoff sim signoff/deskew.toml model --corner C` on commit b16c099 (schematic), one run a corner, and runs on 90c259e gave every figure of the table alike. The runs on b16c099 gave lock_time_300 of 76, 52 and 76 input cycles and lock_time_600 of 76 at tt, ss and ff, and no losses in any ramp. Each took 381 to 414 CPU seconds of ngspice, of which the select latch deck took 143 to 154. Both code margin rows take the arrival from the fastest to the slowest configured clock-to-output at every corner, and the smaller of the setup and hold sides is the row's figure.

## Results

| Bench and figure | tt | ss | ff | Row |
|---|---|---|---|---|
| tree insertion_ps (receive tree, dummy included) | 350 | 488 | 259 | 300 to 400 at tt |
| tree leaf_edge_ps / ckin_edge_ps, rising | 78 / 78 | 104 / 107 | 57 / 56 | |
| tree leaf_fall_ps / ckin_fall_ps | 56 / 56 | 77 / 81 | 45 / 43 | |
| tree edge_diff_ps (worse of rise and fall) | 0.69 | 3.46 | 2.35 | tree_edge, at most 20 |
| tree tree_power_mw at 600 MHz | 0.59 | 0.52 | 0.67 | |
| refbuf mismatch_ps (started from zero, see the failures below) | 7.72 | 9.73 | 2.10 | refbuf_match, at most 8 |
| refbuf sharp / slow input edge, ps | 38 / 126 | 50 / 132 | 29 / 123 | |
| refbuf power_mw (refbuf, fbbuf, PD, retime, div4) | 0.26 | 0.23 | 0.31 | |
| pd window_ps | 24.8 | 32.9 | 18.8 | pd_window, 9 to 34 |
| pd center_offset_ps | 0.07 | 0.07 | 0.07 | pd_center, at most 3 |
| pd both_high | 2e-6 | 2e-5 | 3e-5 | pd_exclusive, at most 0.25 |
| pd fine_step_max_ps (largest rising step of dsk_fine) | 9.99 | 13.28 | 7.53 | |
| pd window_steps | 2.48 | 2.48 | 2.50 | pd_window_steps, at least 1.5 |
| div4 div_ok at 1.5 GHz | 1 | 1 | 1 | div4_works, at least 1 |
| div4 duty_pct at 1.5 GHz | 52.9 | 53.9 | 52.2 | |

Every figure above comes from one run on the schematic of commit b77863f, `signoff sim signoff/deskew.toml refbuf tree pd div4 --corner tt,ss,ff --samples 0 -j 1 --out build/sim-clock-final`, with the stage, refbuf and tree of these notes. ngspice took 15 to 35 s of elapsed time a deck in that run. Each detector edge is found within 0.14 ps. The fine figures are those of the fine section in the tree at the time of the run. The window at ss is 1.1 ps inside its limit and grows as the ref and fb edges slow down. The window narrows less than the fine step does at ff (19 ps against two steps of 7.5 ps) because the arbiters add a few picoseconds that do not scale.

The pd rows of the table are those of the 1.6 um unit load. The 1.5 um load now in the cell gives a window of 23.8, 31.2 and 17.9 ps and window_steps of 2.38, 2.35 and 2.36 (see Window at slow and cold).

The divider counts on rising ref edges. At the four crossings the same divider kept div_ok at 1, with duty_pct 53.9 (ss_cold), 52.8 (ff_hot_low), 53.9 (ss_bcs) and 52.2 (ff_wcs), in `signoff sim benches/crossings.toml div4 --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2` on commit 90c259e. The divider, detector and refbuf benches hold no tree, so the tree change leaves them alone. refbuf's figure at ss is the same in a run on commit aedc6fe, before the change (`signoff sim signoff/deskew.toml refbuf --corner ss --out build/sim-clock-refbuf-ss`, 9.7343 ps). The tree bench carries refbuf and its loads on the CKIN pin, as the core does. With the 14 um output pmos in dsk_tbuf16 the replica leaf rises within 3 ps of the pin at every corner, and tree_edge is met (3.46 ps at ss, against 27.5 ps with the 20 um pmos). The insertion delay grew by about 5 ps at tt.

The model bench holds the tree as well. On the cells of commit b77863f (`signoff sim signoff/deskew.toml model --corner ff,tt -j 1 --out build/sim-clock-model`, and `--corner ss --out build/sim-clock-model-ss`, schematic) every model row was met:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_300, input cycles | 76 | 76 | 64 |
| lock_time_600, input cycles | 76 | 88 | 64 |
| lock losses in the ramps, both directions | 0 | 0 | 0 |
| code_margin_300 and code_margin_600, ps | 332 | 347 | 320 |
| retime_margin, ps | 177 | 263 | 127 |

At ss and 600 MHz the same command on the working tree with dsk_tbuf16 of aedc6fe gave 52 cycles (`--out build/sim-clock-model-ss-old`). With the new leaf the loop settles at fine code 14 rather than 16, with coarse 20 in both, and takes 36 more input cycles to get there. The noise bench, whose output buffer drives both trees, gave random_jitter 3.57 ps at ss as before (`signoff sim signoff/deskew.toml noise --corner ss -j 1 --out build/sim-clock-noise-ss`). The loop bench was not run.

refbuf_match is met at tt and ff and missed at ss (9.73 ps), and at the crossings it reaches 24.7 ps at ss, 1.14 V and -40 C (see the crossings notes). The sharp input edge can't be made faster than about 38 ps at tt with a kit sg13g2_buf_8 into the 30 fF refbuf input, so the bench spans 38 to 127 ps rather than 30 to 120 ps.

### Mismatch

`signoff sim signoff/deskew.toml pd --corner tt -j 1 --out build/signoff-pd-mm` runs the nominal deck and 20 mismatch samples at tt. With the 1.6 um unit load of run C below it gave (schematic):

| Figure over 20 samples | Worst | Range | Row |
|---|---|---|---|
| center_offset_ps | 3.75 | 0.21 to 3.75 | pd_center_mismatch, at most 4.5 |
| window_ps | 18.4 | 18.4 to 29.5 | pd_window_mismatch, at least 13.5 |
| fine_step_max_ps | 10.75 | 9.62 to 10.75 | |
| window_steps | 1.78 | 1.78 to 2.87 | pd_window_steps_mismatch, at least 1.5 |

All three rows are met. The worst centre and the narrowest window both come from sample 19. The run took 1027 CPU seconds for its 21 decks, and the fine section in the tree at that time gave a largest step of 9.93 ps in the nominal deck.

The sizes were chosen on hand-run decks of the same bench without the fine section, with the kit's mismatch models at tt, seeds 1 to 10 and the first refbuf (2.5 um pMOS and 0.8 um nMOS in its second stage). Their draws differ from those of signoff. Centres are taken at the buffer inputs, except for the first cut, whose deck measured them at the sources and so includes the bench drivers' 0.9 ps rms.

| Attempt | Change | Samples | Worst centre (ps) | Centre sd (ps) | Narrowest window (ps) | Window sd (ps) | Nominal window (ps) |
|---|---|---|---|---|---|---|---|
| first cut | | 8 | 2.9 | 1.8 | 16.2 | 2.3 | 21.5 |
| 1 | input nMOS 2.5 and pMOS 1, path pMOS 2.5, switch 1 and load gate 1.6 x 0.5, arbiter 2 | 8 | 3.3 | 1.4 | 13.4 | 1.7 | 17.3 |
| 2 | as 1, switch 1.2 and load gate 2.4 x 0.5 | 10 | 3.1 | 1.5 | 18.1 | 1.8 | 22.1 |
| 3 | as 1, gate load 1.3 x 0.5 with driven source and drain, no switch | 10 | 2.9 | 1.5 | 17.6 | 1.8 | 20.7 |
| 3b | as 3, input nMOS 2 and pMOS 0.8, arbiter 3 | 7 | 3.0 | 1.6 | 18.4 | 1.3 | 20.1 |

In the decks of attempt 3 the spread of each edge came from refbuf and fbbuf (0.9 ps rms between them), the input inverters (0.5 ps), each path pair (0.7 ps) and each arbiter (0.8 ps).

Attempt 3 then went through signoff's 20 samples three times, each run after one change:

| signoff run | Change | Worst centre (ps) | Narrowest window (ps) | Narrowest window over fine step |
|---|---|---|---|---|
| A | attempt 3 as it stood | 3.6 | 14.3 | 1.34 |
| B | unit load 1.6 um; refbuf's second stage changed to 1.5 and 0.5 um meanwhile | 4.69 | 17.9 | 1.67 |
| C | detector input 1.5 um nMOS and 0.5 um pMOS | 3.75 | 18.4 | 1.78 |

Run A missed pd_window_steps_mismatch and run B missed pd_center_mismatch. The causes and fixes are in the failures below. Run C held until the crossings, where the window at ss, 1.14 V and -40 C opened past 34 ps. The unit load is now 1.5 um (see Window at slow and cold).

### Window at slow and cold

The window is two unit delays plus a few picoseconds from the arbiters. A unit's delay grows as the path edges slow down, so the window is widest at ss, 1.14 V and -40 C, while its narrowest figure against the fine step comes from mismatch at tt. With the 1.6 um unit load the crossings run on 7d0dda2 gave 34.59 ps at ss_cold, 0.6 ps over pd_window, and the CI run of 8dc781e gave 18.4 ps (1.83 fine steps) in the narrowest of 20 mismatch samples at tt. Both ends move with the unit, so a smaller unit trades margin at the top for margin at the bottom.

Attempt 1 made the unit load 1.5 x 0.5 um (commit 2936eb5). Its figures come from the schematic detector with the extracted fine section, in two runs on that commit:

- `signoff sim benches/crossings.toml pd --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1 --out build/sim-pd-cross1`
- `signoff sim signoff/deskew.toml pd --corner tt,ss,ff --samples 0 -j 1 --out build/sim-pd-corners1`

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Row |
|---|---|---|---|---|---|---|---|---|
| window_ps | 23.77 | 31.22 | 17.86 | 33.19 | 21.66 | 31.22 | 17.86 | pd_window, 9 to 34 |
| window_ps with the 1.6 um load | 24.8 | 32.9 | 18.8 | 34.59 | 22.78 | 32.91 | 18.84 | |
| center_offset_ps | 0.14 | 0.21 | 0.14 | 0.21 | 0.21 | 0.21 | 0.14 | pd_center, at most 3 |
| both_high | 2.1e-6 | 4.2e-12 | 3.1e-5 | 1.7e-6 | 2.5e-5 | 4.2e-12 | 3.1e-5 | pd_exclusive, at most 0.25 |
| fine_step_max_ps | 9.99 | 13.28 | 7.58 | 12.16 | 9.89 | 13.28 | 7.58 | |
| window_steps | 2.38 | 2.35 | 2.36 | 2.73 | 2.19 | 2.35 | 2.36 | pd_window_steps, at least 1.5 |

The 1.6 um row comes from the CI run of 8dc781e at the corners and from the crossings run of 7d0dda2. The ss and ss_bcs figures agree to the last digit, as do ff and ff_wcs, because each pair shares process, supply and temperature and the deck holds no kit resistor or capacitor. Taking 0.1 um off the unit load narrowed the window by 1.0 ps at tt and by 1.4 ps at ss_cold.

Under mismatch the same commit gave, with 20 samples:

| Figure over 20 samples | tt | ss | ss_cold | ff_hot_low | Row, judged at tt |
|---|---|---|---|---|---|
| center_offset_ps, worst | 3.68 (sample 19) | **4.58** (sample 6) | **4.89** (sample 6) | **4.77** (sample 2) | pd_center_mismatch, at most 4.5 |
| window_ps, range | 17.16 to 28.27 | 23.20 to 37.83 | 25.88 to 40.36 | 14.91 to 25.59 | pd_window_mismatch, at least 13.5 |
| window_steps, narrowest | 1.71 | 1.76 | 2.15 | 1.506 | pd_window_steps_mismatch, at least 1.5 |

The runs were these, one after the other:

- `signoff sim signoff/deskew.toml pd --corner tt --samples 20 -j 1 --out build/sim-pd-mm1`
- `signoff sim signoff/deskew.toml pd --corner ss --samples 20 -j 1 --out build/sim-pd-mm1-ss`
- `signoff sim benches/crossings.toml pd --corner ff_hot_low --samples 20 -j 1 --out build/sim-pd-mm1-ffhotlow`
- `signoff sim benches/crossings.toml pd --corner ss_cold --samples 20 -j 1 --out build/sim-pd-mm1-sscold`

Every row holds at tt, where the rows with samples are judged. The narrowest window is sample 19's at every corner, and at tt it is 1.2 ps below its 18.4 ps with the 1.6 um load. At the other corners the centre misses 4.5 ps in one sample each. Scratch copies of the decks of sample 6 at ss and of sample 2 at ff_hot_low, run by hand with the unit load back at 1.6 um and nothing else changed, gave 4.58 and 4.70 ps, so the unit load does not set those centres and the misses were there before. Their cause was not looked into. At ff_hot_low sample 19 keeps 1.506 fine steps, against 1.61 in the same scratch check with 1.6 um, so the margin at the bottom of the window under mismatch is now small there. The widest window under mismatch is 40.4 ps at ss_cold, which no row limits.

The top of the window (ss_cold, nominal) and its bottom (sample 19 at ff_hot_low) leave little room between them. Their ratio is 2.23 with this cell, against 34 / (1.5 x 9.9 ps) = 2.29 allowed. Scratch copies of those two decks and of sample 19 at tt gave the figures below. They are the decks that signoff wrote for the runs above on 2936eb5 (schematic detector, extracted fine section), each run by hand with `ngspice -b` after one size was changed in its cells.spice, with the unit load at 1.5 um.

| Scratch change | ss_cold window (ps) | ff_hot_low sample 19, window (ps) and steps | tt sample 19 steps | Ratio |
|---|---|---|---|---|
| none | 33.19 | 14.91, 1.51 | 1.71 | 2.23 |
| arbiter NAND devices 3 um | 31.92 | 12.45, 1.27 | 1.52 | 2.56 |
| path pMOS 3.5 um | 26.86 | 11.32, 1.16 | 1.33 | 2.37 |
| path pMOS 2 um | 38.67 | 17.86, 1.80 | 2.09 | 2.17 |
| input nMOS 3 um, for sharper nr and nf edges | 31.92 | 13.92, 1.42 | 1.66 | 2.29 |

Only the weaker path pMOS lowers the ratio, and only by 3 %. Sharper edges into the paths did not make the window track less, so the input edge rate is not the lever. None of these went into the cell.

The change is kept. Every pd row holds at tt, ss and ff, at the four crossings, and under mismatch at tt. Attempts 2 and 3 were not needed.

The loop model takes the detector's window and centre from its own block runs. The model bench at tt on 2936eb5 (`signoff sim signoff/deskew.toml model --corner tt --out build/sim-pd-model`, extracted fine section) measured a window of 23.37 ps and a centre of -1.10 ps. Its rows at tt are those of the CI run of 8dc781e. At ss and ff the same bench (`signoff sim signoff/deskew.toml model --corner ss,ff -j 1 --out build/sim-pd-model-ssff`) measured windows of 29.89 and 16.86 ps and centres of -1.41 and -0.61 ps:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_300, input cycles | 76 | 76 | 64 |
| lock_time_600, input cycles | 76 | 52 | 64 |
| lock losses in the four ramps | 0 | 0 | 0 |
| code_margin_300 and code_margin_600, ps | 332 | 347 | 320 |
| retime_margin, ps | 147 | 216 | 107 |

Only retime_margin at ss moved against the CI run of 8dc781e, by 2 ps (218 ps there). The loop bench was not run on this change.

## Static offset by source

The tree bench instantiates both trees, refbuf on the CKIN pin and fbbuf on the replica leaf, each with its loads as in the core. Once fb meets ref, the receive leaf sits late of the CKIN pin by the difference of the two insertion delays plus the difference of the two buffer delays. The detector's own offset comes on top. A positive figure is late.

| Source | tt | ss | ff | Figure |
|---|---|---|---|---|
| receive tree against replica, without the dummy | -4.2 | | | tree_offset_ps, hand run of the tt deck with dsk_tree |
| receive tree against replica, with the dummy | 0.005 | 0.006 | 0.004 | tree_offset_ps |
| refbuf against fbbuf on the CKIN and leaf edges, 20 um leaf pmos | 2.3 | 3.2 | 1.0 | buffer_offset_ps |
| refbuf against fbbuf on the CKIN and leaf edges, 14 um leaf pmos | 0.27 | 0.64 | -0.06 | buffer_offset_ps |
| sum before the detector, 14 um leaf pmos | 0.28 | 0.64 | -0.05 | static_offset_ps |
| detector centre, its own bench | 0.07 | 0.07 | 0.07 | pd center_offset_ps (magnitude) |

The dummy removes the tree term. The buffer term came from the CKIN edge being 19 to 28 ps slower than the leaf edge, and it fell below 0.7 ps once the leaf edge was slowed to match (rows with the 14 um pmos come from the run of b77863f in Results, and the 20 um row at ss from the run of aedc6fe). These two benches and the detector's do not explain all of the window offset of about 10 ps early that the loop showed at tt, so part of it must come from conditions of the loop that no block bench has (edge shapes at lock, supply, the detector's sampling clock). The loop bench at tt with dsk_rxtree would tell.

## Failures met and their fixes

- **Codes across the cki rise (model, every corner).** With the counter on falling ref edges, the logic's codes arrived from 1.18 to 1.88 ns after a cki rise at 600 MHz and tt, across the next rise, so a select could change inside the latch's setup window. The counter now steps on rising ref edges through two inverters (see Phase of clk_logic), and rows code_margin_300, code_margin_600 and retime_margin hold the placement.
- **Single-finger wide devices (tree, tt).** The leaf edge was 63 ps with a 25 um single-finger pmos. Splitting wide devices into 2 um fingers brought it to 49 ps.
- **Two-flop detector with an internal clock inverter (pd, tt).** Each flop's clock passed two inverters before its input gate closed, so the window came out at -14 ps and early and late were asserted together. Moving the same inverters into the data paths gave a window wider than 70 ps instead.
- **Transmission-gate flop setup (pd, tt).** The master gate's nmos turns off early in the clock edge when the data node is half way, which put 35 to 45 ps of setup time into each side of the window. We replaced the sampling flops by NAND arbiters, which have no setup time, and kept the flops only to hold the result.
- **Unit load on a falling node (pd, tt).** An nmos switch into an nmos gate added about 10 ps on a rising node and almost nothing on a falling one. The unit load now sits only on nodes that rise with ref and fb.
- **Arbiter bias from its own load (pd, tt).** With a flop on one arbiter output only, the loaded side lost ties by about 10 ps and the window grew to 35 ps. An equal inverter on every arbiter output brought it to 20 ps.
- **Late capture (pd, tt).** With three delay stages the flop sampled the late arbiter before its output had settled, and late never rose up to +60 ps. Five stages fixed it.
- **Divider at 1.5 GHz (div4, ss).** With a 1.5 um pmos in refbuf's first stage, the falling delay was 250 ps at ss. The ref low pulse never went below 0.2 V, and the divider did not count. A 3 um pmos and a 0.8 um second-stage nmos fixed the divider but moved refbuf_match from 7.7 to 9.4 ps at tt.
- **Bench measures run twice (tree, tt).** A `.control` block with `run` made ngspice run the transient twice, and the second pass reported every parameter measure as failed. The benches have no `.control` block now, except the pd bench, whose control block runs the only transient and has no `.tran` card beside it.
- **Centre offset under mismatch (pd, tt, 20 samples).** One sample in seven put the window centre 6.5 ps off zero, against 4.5 ps allowed. The input, path and arbiter devices were near minimum size. They were resized as described in Sizes, and the unit load became a gate with driven source and drain (attempts and runs in Mismatch).
- **Labels of the redrawn leaves (pd, netlist).** In the first netlists of dsk_pd_arbiter and dsk_pd_flop the cross-coupled gates and the feedback devices carried labels (oa, ob, m1, m2, s1) that no driven node carried, so xschem made them separate nets. Labels on the driven nodes fixed it, and the flattened block then compared equal to the flat cell.
- **Bench CPU time (pd, tt).** The walk of fb through ref by 1 ps a cycle took 75 s for 56 cycles at a 5 ps step ceiling. Ceilings of 10 and 40 ps cut the time but moved the window from 21 to 20 and 18 ps. The bench now finds the edges by bisection and holds the steps by trtol=1 (see Detector bench).
- **Comparison in the control block (pd, tt).** The first bisection used `let early_now = v(early)[n-1] > supply/2`. ngspice made no vector from it, every trial read as asserted, and the window came out as the whole 72 ps bracket. The levels are now compared in if blocks.
- **Overlap over the whole transient (pd, tt).** both_high read 0.32, because early fell and late rose in the same cycle after a jump of the offset, and the measure caught the crossing. It is now taken at the reading times only.
- **Switched unit load under mismatch (pd, tt, attempts 1 and 2).** One sample moved the early edge by 2.5 to 3.5 ps through the fb path of the early arbiter, with the switch at 0.5, 1 and 1.2 um and its load gate widened with it. A spread that does not shrink with width points at the switch's length. The gate load with driven source and drain (attempt 3) left 0.6 ps in that sample.
- **dsk_fine moved into spice/ (pd, all corners).** The bench stopped with "unknown subckt dsk_fine" once the fine section became a SPICE block. benches/pd.sp now includes spice/dsk_fine.sp.
- **Narrowest window against the fine step (pd, tt, 20 samples, signoff run A).** With a 1.3 um unit load, sample 19 put the early edge 5 ps late and closed the window to 14.3 ps, 1.34 times its largest fine step of 10.7 ps, under the 1.5 of row pd_window_steps_mismatch. Its fb path into the early arbiter came 2.8 ps early against the ref path, and the arbiter added the rest. A longer path nMOS (0.3 um) left that sample unchanged, so it was not the cause. The unit load went to 1.6 um, which widens every window by a fifth. A rerun of that sample's deck then gave 18.0 ps.
- **Centre under mismatch after the refbuf change (pd, tt, 20 samples, signoff run B).** refbuf's second stage went from 2.5 um pMOS and 0.8 um nMOS to 1.5 and 0.5 um between runs A and B. Sample 2 then put the centre 4.69 ps off zero, and 4.2 ps of it was the delay difference of refbuf and fbbuf themselves. Their difference grows with their load, so the detector input went from 2.5 um nMOS and 1 um pMOS to 1.5 and 0.5 um (2 um of gate on ref and fb against 3.5 um). A rerun of that sample's deck then gave 3.57 ps.
- **Bench CPU time over its budget (pd, all corners).** A run takes about 48 CPU seconds at each corner and 49 under mismatch, against 30, because the dsk_fine in the deck (182 devices) needs 17 clock edges and doubles the cost of the detector part. Not fixed.
- **refbuf_match at ss (refbuf, three attempts).** The first cut (20/3 um first stage, 0.8/2.5 um second stage) gave 9.4 ps at tt and 11.1 ps at ss. We tried:
  - the first stage 1.5 times larger at the same ratio (30/4.5 um), with the bench's drivers retuned to 32 and 122 ps edges: 9.7 ps at tt (hand-run deck), no better, since the stage's own drain capacitance grows with it;
  - a lower trip point, pmos of 2 or 1.5 um: 8.3 and 7.9 ps at tt (hand-run deck), and with the small second stage 7.4 ps at tt and 9.6 ps at ss, but the divider stopped at 1.5 GHz at ss (div4 bench, rise6 not found);
  - a small second stage (0.5/1.5 um) with the 3 um pmos kept: 7.9 ps at tt, 10.0 ps at ss, 2.1 ps at ff (refbuf bench), which is the cell now.
  The row stays missed at ss. A slow input keeps the first stage's nmos only partly on, so the middle node follows the input ramp, and only a lower trip point moves that, which the divider's falling edge does not allow.
- **refbuf_match at ss, attempts 4 to 8 (refbuf).** We then tried:
  - the first-stage nmos at 35 um and the second-stage nmos at 0.8 um (commit ce5a92a, `signoff sim signoff/deskew.toml refbuf --corner ss,tt,ff -j 1 --out build/sim-clock-refbuf-a4`): 0.46 ps at ss, but 12.5 ps at tt and 28.4 ps at ff with the sign reversed, the slow input now early. The heavier input also slowed the bench's edges to 69 and 188 ps at ss.
  - the first-stage nmos at 25 um (commit 8998dcf, the same command at ss and ff with `--out build/sim-clock-refbuf-a5`): 7.79 ps at ss and 13.7 ps at ff, reversed. From 20 to 25 um ss gains 0.4 ps a micron and ff loses 3.2 ps, so no width meets both.
  - a cascode nmos (30 um, gate on VDD) between the first-stage nmos and mid, to take mid's swing off the input's gate-drain capacitance: 21.8 ps at ss, with a falling delay of 242 ps against 134 ps.
  - a lighter input, either a balanced first stage (4/10 um, 1/2.5 um after it) or a chain of four inverters (4/3, 0.6/3, 3/1.5 and 0.8/2.5 um n/p): 22.2 and 14.4 ps at ss, although the lighter load made the bench's own edges faster.
  - a neutralising capacitor, 6 or 10 fF from a small inverter on mid (0.5/1 or 1/2 um) back to the input, to return the charge that the gate-drain capacitance takes from the slow source: 10.2 and 10.9 ps at ss. The inverter rises only in the second half of mid's fall, after the plateau, and its gate slows mid.
  The last three ran as hand-run copies of the ss deck that signoff wrote for aedc6fe, with the refbuf subcircuit replaced and an ideal capacitor for the neutralising one. The cell is back at 20/3 and 0.5/1.5 um (commit b77863f), whose 9.73 ps at ss is the best figure that holds tt and ff. The row stays missed at ss. Nearly half of the difference there comes from the 1200 ohm source against the first stage's gate-drain capacitance (see Reference buffer). A trip point set by the nmos follows its threshold against the supply, so it moves ff far more than ss, and ss at 1.14 V and -40 C reaches 24.7 ps.
- **Divider at 1.5 GHz with a 2 um refbuf pmos (div4, ss).** The same failure as before: the ref low pulse was too short for the counter. The pmos is back at 3 um.
- **Receive leaf early of CKIN (tree, tt).** The replica leaf carried fbbuf and the receive leaf did not, which put the receive leaf 4.2 ps early of the replica leaf. The receive tree is now dsk_rxtree, with a copy of fbbuf on its leaf.
- **tree_edge with refbuf on the CKIN pin (tree, ss, three attempts).** Once the bench carried refbuf and its loads on the pin, as the core does, the CKIN edge slowed from 54 to 78 ps at tt and from 75 to 107 ps at ss, and edge_diff_ps rose to 18.8 ps at tt and 27.5 ps at ss (row at most 20). Only the rising edge missed. The pin fell in 81 ps at ss against a leaf edge of 79 ps, because refbuf's gate-drain capacitance slows the pin's rising edge alone. We tried:
  - a kit buf_16 in place of the bench's buf_8, which overshot the other way (CKIN edges of 44, 60 and 32 ps, edge_diff_ps 24.0, 31.8 and 20.8 ps at tt, ss and ff). The bench keeps the buf_8 and the real pin load.
  - dsk_tbuf16's second stage at 6/15 um against 8/20 um (commit 7498673): 20.8 ps at ss, since the falling leaf edge then lagged the pin's by 21 ps (`signoff sim signoff/deskew.toml tree --corner ss --out build/sim-clock-tree-ss-a2`).
  - the output pmos alone at 14 um (commit 1e728b3): 3.46 ps at ss in the same command with `--out build/sim-clock-tree-ss-a3`, and 0.69 and 2.35 ps at tt and ff in the run of b77863f. A 12 um pmos overshot to 11.2 ps at ss in a hand-run copy of the ss deck.
  The 14 um pmos is the cell now, and the row is met.
- **Operating point at slow and cold (refbuf and div4, ss at 1.14 V and -40 C).** Both decks stopped with `Transient op failed, timestep too small` after gmin and source stepping. They now start from zero (`uic`), and the refbuf bench counts edges from 0.15 ns, after the drivers have settled and before the first clock edge. At tt, ss and ff the figures moved by at most 0.15 ps (refbuf_match 7.9, 10.0 and 2.25 ps) and 0.1 % (div4 duty), in `signoff sim signoff/deskew.toml refbuf div4 --corner tt,ss,ff --samples 0 -j 3` on commit 20acfaa (schematic).
- **Window at slow and cold (pd, ss at 1.14 V and -40 C).** With the 1.6 um unit load the window opened to 34.59 ps, 0.6 ps past pd_window, because the path edges are slowest there and each unit's delay grows with them. The unit load went to 1.5 um, which gives 33.19 ps there and still 1.71 fine steps in the narrowest mismatch sample at tt (attempt 1 in Window at slow and cold).
- **refbuf bench CPU time (refbuf, all corners).** A run takes 95, 69 and 94 CPU seconds at tt, ss and ff against a budget of 60. The step ceiling is the 2 ps print step, over nine periods of two buffer pairs with their detectors and dividers. Not fixed.
