# Clock distribution, phase detector and divider

These notes cover dsk_refbuf, dsk_tree, dsk_pd, dsk_retime and dsk_div4. Every figure here comes from the schematic, run with `signoff sim signoff/deskew.toml BENCH --corner C` (add `--out` for a second corner in parallel).

## Ports

| Block | Kind | Ports | Devices |
|---|---|---|---|
| dsk_refbuf | leaf | in out VDD VSS | 4 |
| dsk_tree | SPICE | in leaf VDD VSS | 80 (16 in buffers, 64 in clock pins) |
| dsk_pd | leaf | ref fb early late VDD VSS | 96 |
| dsk_retime | leaf | clk early_in late_in early late VDD VSS | 40 |
| dsk_div4 | SPICE | in out VDD VSS | 24 |
| dsk_tspc | leaf | clk d q qb VDD VSS | 11 |
| dsk_ckpin | leaf | ck VDD VSS | 2 |
| dsk_clock_inv | leaf | a y VDD VSS | 2 |
| dsk_clock_tdcpin | leaf | ck VDD VSS | 2 |

## Reference buffer

refbuf is an inverter pair. The first stage has a 20 um nmos against a 3 um pmos, so its trip point sits low and a slow rising edge switches it close to its own 50% point. The second stage is skewed the other way (0.8 um nmos, 2.5 um pmos) so the slow falling edge of the middle node is caught early. Only rising edges were matched, because the detector compares rising edges. Falling delays differ by about 40 ps between a 30 ps and a 120 ps input, which the detector never sees.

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
| dsk_tbuf16 | 4 / 10 | 8 / 20 | 50 um trunk, 32 clock pins |

Wide devices are split into fingers of about 2 um. A single 25 um finger made the leaf edge 20 ps slower, because the model includes the gate resistance of the finger.

## Phase detector

Each input (ref, fb) drives one inverter, whose output feeds two matched path inverters. Every path inverter carries a unit load, a 0.5 um nmos switch into the gate of a 0.8 um by 0.5 um nmos. The switch is on in exactly one path of each pair, which delays that path by one unit. Two NAND arbiters compare the paths:

- The early arbiter sees ref unloaded against fb loaded. early is asserted when fb wins, so fb leads ref by more than one unit.
- The late arbiter sees ref loaded against fb unloaded. late is asserted when ref wins, so fb lags ref by more than one unit.

The window is then two units wide and centred on zero by symmetry, with no flop setup time in it. Both arbiter outputs carry an equal inverter load, because a flop on one output alone biased each arbiter by about 10 ps (see the failures below). Two static flops capture the arbiters on a clock taken from the ref path through five more inverters, about 200 ps after ref at tt. So early and late change about 250 ps after each ref rising edge and then hold for one period. They can't both be asserted, because each needs the opposite edge order by more than one unit.

The unit load acts on rising edges of the path node. It tracks a fine step only if the fine section's load is the same kind of switched MOS gate on a node of similar drive.

## Divider and retiming

dsk_div4 inverts its input once and clocks two TSPC flops wired as a two-bit Johnson counter (first.d = second.qb, second.d = first.q). All four states are in the cycle, so the counter starts by itself. Because of the input inverter, clk_logic rises about 200 ps after a ref falling edge (1035 ps after the ref rising edge at 600 MHz tt). The retime flops sample there, roughly 0.8 ns after the detector outputs settle and 0.9 ns before they next change. That is less than one full input period after the detector, so the plan's rule of one period is not kept as written.

dsk_retime contains two static master-slave flops that share one pair of clock inverters.

## Results

| Bench and figure | tt | ss | ff | Row |
|---|---|---|---|---|
| tree insertion_ps | 340 | 475 | 252 | 300 to 400 at tt |
| tree leaf_edge_ps / ckin_edge_ps | 49 / 54 | 65 / 75 | 36 / 38 | |
| tree edge_diff_ps (worse of rise and fall) | 4.8 | 9.5 | 6.0 | tree_edge, at most 20 |
| tree tree_power_mw at 600 MHz | 0.54 | 0.48 | 0.62 | |
| refbuf mismatch_ps | 9.4 | 11.1 | 1.1 | refbuf_match, at most 8 |
| refbuf sharp / slow input edge, ps | 38 / 127 | 50 / 132 | 29 / 124 | |
| refbuf power_mw (refbuf, fbbuf, PD, retime, div4) | 0.22 | | | |
| pd window_ps | 20 | 28 | 15 | pd_window, 9 to 34 |
| pd center_offset_ps | 1.5 | 1.5 | 1 | pd_center, at most 3 |
| div4 div_ok at 1.5 GHz | 1 | 1 | 1 | div4_works, at least 1 |
| div4 duty_pct at 1.5 GHz | 53.1 | 54.4 | 52.3 | |

The detector figures have a resolution of 1 ps, the step by which fb walks through ref. The window narrows less than the fine step does at ff (15 ps against two steps of 6 ps) because the arbiters add a few picoseconds that do not scale.

Under mismatch (`--samples 20` at tt, seven samples finished when these notes were written) the window stayed between 20 and 23 ps, but the centre moved by up to 6.5 ps, above the 4.5 ps of row pd_center_mismatch. A partial run of 13 samples at ss gave windows of 19 to 32 ps and centres up to 8 ps. The input, path and arbiter devices are near minimum size and set this offset. Widening them is the next step.

refbuf_match is not met at tt and ss. The sharp input edge can't be made faster than about 38 ps at tt with a kit sg13g2_buf_8 into the 30 fF refbuf input, so the bench spans 38 to 127 ps rather than 30 to 120 ps. In the loop, ref and fb see edges within 10 ps of each other (tree_edge), so the buffer pair adds about 1 ps there.

## Failures met and their fixes

- **Single-finger wide devices (tree, tt).** The leaf edge was 63 ps with a 25 um single-finger pmos. Splitting wide devices into 2 um fingers brought it to 49 ps.
- **Two-flop detector with an internal clock inverter (pd, tt).** Each flop's clock passed two inverters before its input gate closed, so the window came out at -14 ps and early and late were asserted together. Moving the same inverters into the data paths gave a window wider than 70 ps instead.
- **Transmission-gate flop setup (pd, tt).** The master gate's nmos turns off early in the clock edge when the data node is half way, which put 35 to 45 ps of setup time into each side of the window. We replaced the sampling flops by NAND arbiters, which have no setup time, and kept the flops only to hold the result.
- **Unit load on a falling node (pd, tt).** An nmos switch into an nmos gate added about 10 ps on a rising node and almost nothing on a falling one. The unit load now sits only on nodes that rise with ref and fb.
- **Arbiter bias from its own load (pd, tt).** With a flop on one arbiter output only, the loaded side lost ties by about 10 ps and the window grew to 35 ps. An equal inverter on every arbiter output brought it to 20 ps.
- **Late capture (pd, tt).** With three delay stages the flop sampled the late arbiter before its output had settled, and late never rose up to +60 ps. Five stages fixed it.
- **Divider at 1.5 GHz (div4, ss).** With a 1.5 um pmos in refbuf's first stage, the falling delay was 250 ps at ss. The ref low pulse never went below 0.2 V, and the divider did not count. A 3 um pmos and a 0.8 um second-stage nmos fixed the divider but moved refbuf_match from 7.7 to 9.4 ps at tt.
- **Centre offset under mismatch (pd, tt, 20 samples).** One sample in seven put the window centre 6.5 ps off zero, against 4.5 ps allowed. Not fixed yet.
- **Bench measures run twice (tree, tt).** A `.control` block with `run` made ngspice run the transient twice, and the second pass reported every parameter measure as failed. The benches have no `.control` block now.
