# Delay path notes

## Design

The path is dsk_inbuf, the 64-stage coarse line (dsk_line), the fine section (dsk_fine) with its tag FIFO (dsk_handoff), and dsk_outbuf. Every stage is an entry NAND on cki and the latched select, followed by two equal chain NANDs. The first chain NAND (A) inverts chin with its second input tied high, and the second (B) takes node a on the same pin and the entry output e on the other. Both carry the chain signal on the top nMOS. A rising and a falling edge therefore cross one fall and one rise of equal gates in every stage, and the two delays agree only if node a and chout carry the same load and both second inputs hold equally still.

| Device | W/L (um) | Reason |
|---|---|---|
| MPA1, MPA2, MNA1, MNA2, MPB1, MPB2, MNB1, MNB2 | 1/0.15 | four times the area of the first cut for mismatch, with a step of 77 ps at ff |
| MPX, MNX (gates on a) | 0.45/0.13 | stand for the tap cell and the 1 fF chain wire estimate, both on chout |
| MPE2 (select pull-up of e) | 2/0.13 | holds e still while chain edges couple into it through MPB2 and MNB2 |
| MNE1, MNE2 (entry pull-down) | 0.35/0.13 | set the launch, rise against fall, for the whole path (see Duty cycle) |
| MPE1 (entry pull-up on cki) | 0.3/0.13 | small for the 64-way cki broadcast |
| select latch and hold loop | 0.15/0.13 | minimum, about 1 fF on each clock |

The balance on a is made of kit transistors rather than a second wire estimate, and it holds the rise and fall steps within 0.05 ps at tt, ss and ff (below). Note that the tap load seen from the TDC is unchanged: a ring stage carries a dsk_freeze and the 1 fF wire, a line stage a dsk_path_tap and the same wire, and both present the freeze latch data gate.

The idle level of every chain node is low. While cki is low every entry output is high, so the whole line rests low whatever the select, and a select change while cki is low cannot cut or add an edge. The far end of the line is tied to VSS for the same reason. ckd rises one line delay after cki rises, in phase with cki.

The select latch is a clocked inverter with a clocked hold loop, transparent while cki is low. It puts two minimum gates on cki and two on ckib. The hold loop is clocked rather than weak because a weak keeper made a first freeze latch take about 500 ps to follow d at ss (see below).

Each line stage carries a tap load cell (dsk_path_tap) on its output in place of a full dsk_freeze with g tied low. The cell holds the freeze latch data devices only, with their drains at the rails, which is what the latch input looks like while g is low. This saves ten devices a stage, 640 in the line.

## Stage step

Measured on a chain of twelve stages, each output with a dsk_path_tap and the 1 fF wire estimate as in dsk_line, entered at the far stage from an inverter pair on cki (hand-run deck, schematic, step from stage 9 to stage 3):

| Corner | Step, ps | Falling minus rising, ps a stage | First cut (0.3/0.13 um), step and difference |
|---|---|---|---|
| tt, 1.2 V, 25 C | 104.5 | 0.03 | 112.3, 0.65 |
| ss, 1.14 V, 125 C | 146.1 | 0.05 | 162.3, 2.11 |
| ff, 1.26 V, -40 C | 76.9 | 0.04 | 79.3, 1.13 |

Under 8 mismatch samples at tt the difference averaged over six stages moved by 1.1 ps rms (2.2 ps with the first cut), so the path's mismatch duty error is about half of what it was. In the full path the step is a little larger, because of the cki broadcast.

## Fine section

The fine section (dsk_fine in spice/dsk_fine.sp) is a chain of four inverter stages from ckd to the input of outbuf, with the 16 code loads on the first two nodes (n1, n2). The first two stages (x1, x2) are two dsk_fine_inv each, so n1 and n2 recover within the short low phase before a down hand-off. Every code bit has a latch and a load cell. The load cell puts one nMOS gate on n1 and an equal one on n2, and ties both sources and drains to the latch output sb. With the bit on, sb is at VSS and a channel forms under the gate whenever the node is above threshold. With the bit off, sb is at VDD and no channel can form, so only the overlap and junction capacitance remain. Every bit therefore adds the same load to both nodes, and every code step sees the same pair of nodes. Each edge direction crosses one loaded fall and one loaded rise.

| Cell | Contents | Size (W/L, um) | Reason |
|---|---|---|---|
| dsk_fine_inv (x6) | chain inverter, two each for x1 and x2 | 0.8/0.13 p, 0.4/0.13 n | sets the step with the loads; rise and fall match; x1 and x2 doubled so n1 and n2 settle within a half period on the extracted layout |
| dsk_fine_load (x16) | two gate loads, on n1 and n2 | 0.50/0.45 each | sets the span (below) against the doubled x1 and x2 and the drawn wiring |
| dsk_fine_latch (x16) | fine and next transmission gates, sb inverter, keeper | 0.15/0.13 n and 0.6/0.13 p switches; 0.9 p, 1.8 n inverter; 0.15/1 keeper | the code is written and sb settled 300 ps before ckd rises at ss with 5 fF of junction on sb (see Fine code latch timing) |
| dsk_fine_window (x2) | NOR of ckd and the tag select, output inverter | 3.6/0.13 p stack with ckd next to the output, 0.6/0.13 n; 2.4/2.4 inverter | opens the latches early enough in a shortened low phase at ss (below) |
| dsk_fine_taginv | tag inverter | 0.3/0.13 p, 0.15/0.13 n | one window gate |

The fine section carries no wire estimates: its wiring comes from the extraction of its layout (fine section notes). The estimates of dsk_path on ckd, the tag and fout stand for the wires outside the drawn cell.

The span in coarse steps is smallest at ss and largest at ff, because the gate loads scale less with the corner than the NAND chain of the line does. The load size sets the middle of that spread. With 0.225/0.45 um and 8 fF on n1 and n2 the fine bench gave 12.7 ps a step at ss, 1.25 coarse steps on the line of the last commit, and 0.25/0.45 um with 5 fF gave 1.68 at ff, so we settled on 5 fF and 0.235/0.45 um. When the stage of the line was resized, its step fell by 4 to 9%, the span reached 1.62 at ff, and the loads went to 0.225/0.45 um. A short wide gate (0.45/0.225 um) gave about a quarter less step for the same area and a wider spread between ss and ff. On the extracted layout the step fell by 13 to 17% and the span missed its row at ss, so the loads went to 0.28/0.45 um. With x1 and x2 doubled the loads went to 0.50/0.45 um, which puts the span between 1.44 (ss) and 1.55 (ff) on the extraction (see Fine section layout, Results).

The old section put even bits on n1 and odd bits on n2, and a load on n1 weighs more. In the fine bench below it gave steps alternating between 14.8 and 7.8 ps at tt (20.1 and 10.3 ps at ss), a DNL of 0.46 (tt) and 0.48 (ss).

### Latches and windows

Each latch loads fine or next, chosen by the tag, while ckd is low. The window gate dsk_fine_window for fine opens when ckd and the tag are low, the one for next when ckd is low and the tag is high (through dsk_fine_taginv). The code must be written between the rise of one edge at ckd and the rise of the next. At ss this is tight:

- The low phase of ckd is 0.83 ns at 600 MHz in steady state, but after a step down of the coarse code the next edge comes one stage early, and the line's falling edges come out later than its rising ones, so the low phase was 0.56 ns after a down-shift at ss.
- With the first window sizes (0.9/0.13 um p stack with ckd at the supply side, 0.15 um pull-downs, 0.6/0.3 um inverter) the window opened 200 to 260 ps after ckd fell, and sb moved 450 ps later. The first edge of a down hand-off at ss then saw about a third of its new loads and came 103 ps early.
- The window is now 1.8 um wide with ckd next to the output, so its stack node is already charged when ckd falls, and its pull-downs are 0.3 um so that it closes soon after ckd rises. On the fine bench at ss the window opens 141 ps after ckd falls and sb moves 315 ps later, 183 ps sooner than before. A 0.3 um pMOS switch in the latch gained only 17 ps more and was left out.
- With 5 fF of layout junction on every sb these sizes left sb settled only 107 ps before ckd rose at ss. The pMOS switches, the sb inverter and the window gate were widened (see the note Fine code latch timing), and the sizes in the table above are the new ones.

Note that the window opens only when ckd falls, whenever the code arrives, so a code change never takes effect sooner than that. On the fine bench at ss the first edge after a one-bit change now gets its whole step (14.3 ps against 14.2 ps for the next step), where the first window sizes gave it 95%.

### Fine bench

`signoff sim signoff/fine.toml fine --corner C -j 1` (schematic). The deck drives dsk_fine from a selected copy of the last line stage (dsk_stage with its tap and the read clock inverter of the tag FIFO on ckd) fed by dsk_inbuf, and loads it with outbuf and the two tree inputs, at 600 MHz with the tag low. The code moves up one bit every second cycle, 1.1 ns after a CKIN rise, and the second edge at each code is measured, CKIN rise to ckout rise. fine_dnl is the largest deviation of a step from the mean step over codes 0 to 16, in mean steps.

| Figure | tt | ss | ff |
|---|---|---|---|
| fine_step_ps (mean) | 9.84 | 13.11 | 7.73 |
| fine_dnl (mean steps) | 0.056 | 0.055 | 0.048 |
| up_delay_ps (fine 5 to 16) | 106.5 | 142.0 | 83.7 |
| down_delay_ps (fine 0 to 11) | 109.8 | 146.5 | 86.1 |
| CPU seconds | 68 | 69 | 61 |

Steps in ps, from code k-1 to code k:

| k | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.39 | 10.08 | 10.10 | 10.13 | 10.19 | 10.01 | 9.77 | 9.73 | 9.77 | 9.87 | 9.75 | 9.54 | 9.49 | 9.53 | 9.57 | 9.50 |
| ss | 13.83 | 13.66 | 13.53 | 13.42 | 13.39 | 13.40 | 13.20 | 13.05 | 13.06 | 13.04 | 12.90 | 12.80 | 12.77 | 12.65 | 12.56 | 12.52 |
| ff | 8.07 | 7.97 | 8.02 | 8.00 | 7.91 | 7.74 | 7.70 | 7.79 | 7.75 | 7.62 | 7.48 | 7.62 | 7.62 | 7.51 | 7.35 | 7.50 |

The CPU figures come from runs two at a time on a machine with about ten busy cores, and they miss the budget of 60 s a corner by up to 15%. Hand runs of the same deck took 32 to 47 s when fewer jobs were running.

The steps shrink by 7 to 10% from code 1 to code 16, slowly and without alternation. The bench's own timing noise was checked at tt against a run with a 2 ps step limit: every delay agreed within 0.3 ps with 10 ps, while 20 ps left 0.8 ps of noise, enough to make the steps alternate by 1.5 ps.

### Hand-off ratio

An up hand-off (coarse + 1) removes K_up fine steps from the top of the code, and a down hand-off (coarse - 1) adds K_down steps from the bottom. With K = 11 an up hand-off leaves fine 16 for fine 5 and a down hand-off leaves fine 0 for fine 11. From the fine bench (up_delay_ps, down_delay_ps) and the line bench's coarse step:

| Corner | Coarse step, ps | Up residue, ps | Down residue, ps | Fine steps a coarse step (line bench) |
|---|---|---|---|---|
| tt | 106.8 | 0.3 | -3.0 | 10.75 |
| ss | 148.1 | 6.2 | 1.6 | 11.22 |
| ff | 77.3 | -6.4 | -8.8 | 10.04 |

A residue is the coarse step less the fine delay moved, so a positive one leaves the edge late after the hand-off.

A ratio of 10 would suit ff alone (1.4 and -1.3 ps) but leaves 10 ps at tt and 20 ps at ss, and 12 is worse at every corner. The KRATIO defaults therefore stay at 11 on both pages, K_up and K_down.

## Hand-off tag

The tag FIFO has eight one-bit slots and two Johnson counters of four flops:

- The write pointer advances on every rising edge of cki. Slot j is transparent while cki is low and the write pointer is at j, so it holds the handoff level sampled at the same cki rise that latches the selects for that edge.
- The read pointer advances on every rising edge of ckd. From the rise of ckd edge k-1 to the rise of ckd edge k it selects slot k, and the fine latches load next when that slot holds 1 and fine when it holds 0. The pointer settles while ckd is high, and the tag is valid for the whole low phase in which the latches are open.
- tagreset (active high, level sensitive, asynchronous) holds both pointers at slot 0. It does not clear the slots, since each slot is written before its edge reads it.

The pairing holds only while every cki rise launches an edge. With all selects low cki still runs and the write pointer still advances, but no edge reaches ckd, so the two pointers drift apart. The logic must therefore assert tagreset after every interval with all selects low, once the line has drained, and keep it asserted until the update that sets a select again. It may be released in that same update, because the pointers leave slot 0 only at the next cki rise, which is also the first launch. The FIFO covers up to eight edges in flight, that is a line delay of up to seven input periods.

Outside a hand-off the fine code acts on every edge that reaches the fine section after the change, including edges launched before it. In tracking the loop moves the fine code by one step outside a hand-off, so this is one fine step on at most four edges in flight. The binary search at start-up makes larger jumps and is followed by a settling interval.

## Line bench

`signoff sim signoff/deskew.toml line --corner C -j 1` (schematic, 600 MHz, 25 input cycles). Every fine change that meets edges still in the line is carried by the tag, and static figures are taken only after a step up of the coarse code or after a launch left out, because a step down shortens the next low phase of ckd (see Latches and windows).

| Launch | Select | Fine code | Used for |
|---|---|---|---|
| 3 | sel0 | 0 | min_delay_ns, span |
| 5 | sel0 | 11 | range |
| 7 | sel0 | 16 | span |
| 8 to 10 | sel32 | 11 | before the up hand-off |
| 11 to 14 | sel33 | next 0 under the tag | up hand-off, K_up = 11 |
| 15 to 18 | sel33 | 0 | after the up hand-off, before the down hand-off |
| 19 to 22 | sel32 | next 11 under the tag | down hand-off, K_down = 11 |
| 23 | sel32 | 11 | after the down hand-off, coarse step |
| 24 | sel33 | 11 | coarse step |
| 25 | sel63 | 11 | range |

Launches 4 and 6 are left out with tagreset asserted, which gives each jump of the fine code at sel0 a whole window. handoff is held for four launches, the flight time at sel33 at ss, and next then stays put for four more, because edges launched under the tag read next when they reach the fine section. The up window is launches 9 to 16 and the down window 17 to 23, and handoff_jitter_pp_ps is the larger peak-to-peak delay of the two. K_up and K_down are the deck parameters k_up and k_down, which must equal the logic's KRATIO reset values (tests/test_line_deck.py compares them with rtl/dll_regs.sv), and every fine and next source takes its levels from them. With both at 11 the sources give the codes of the table above, and `signoff sim signoff/deskew.toml line --corner C` on commit 549f6a2 (schematic) gave handoff_jitter_pp_ps of 4.58, 18.20 and 7.63 ps at tt, ss and ff, the figures below. The up hand-off here removes bits 0 to 10 rather than 5 to 15 as in service, which saves a move of the fine code and the four launches it would flush. The fine bench covers the difference (see Hand-off ratio).

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ns | 6.642 | 9.250 | 4.924 |
| min_delay_ns | 0.875 | 1.251 | 0.629 |
| coarse_step_ps | 106.8 | 148.1 | 77.3 |
| fine_step_ps | 9.93 | 13.21 | 7.70 |
| fine_span_steps | 1.488 | 1.427 | 1.593 |
| fine_per_coarse | 10.75 | 11.22 | 10.04 |
| handoff_up_ps (static) | -4.0 | 0.5 | -6.0 |
| handoff_down_ps (static) | 3.1 | -1.4 | 6.9 |
| jitter_up_pp_ps | 4.6 | 1.8 | 7.6 |
| jitter_down_pp_ps | 4.2 | 18.2 | 7.6 |
| handoff_jitter_pp_ps | 4.6 | 18.2 | 7.6 |
| power_mw (sel32, fine 11) | 0.57 | 0.45 | 0.77 |
| CPU seconds | 361 | 347 | 392 |

The figures come from the tree with the resized stage of the line and the fine section above. The worst hand-off figure is the first edge of the down hand-off at ss, 18 ps early, which stays within the two fine steps the design aims at. It is what remains of the short write window after a step down (see Latches and windows).

The fine span is taken at sel0 between launches 3 and 7. The fine section sees the same ckd edge at every coarse code, since ckd always comes from stage 0, and the mean step of the fine bench agrees with fine_step_ps within 1% at every corner.

The line bench took 361, 347 and 392 CPU seconds (tt, ss, ff), run two at a time on a machine with about ten busy cores, against a budget of 180 s a corner. The deck holds about 2,200 PSP devices, and each Newton iteration costs about 21 ms, almost all of it in device evaluation. The 25 launches and the seven cycles that the last sel63 edge needs at ss come to 53 ns. We tried:

- the old 41-cycle schedule: 426 CPU seconds at tt;
- KLU in place of Sparse on the first 12 ns: 80 s against 84 s;
- a 50 ps step limit on the first 12 ns: 24% less CPU, but min_delay_ns moved by 5.7 ps, so it stays at 20 ps.

The budget is missed by about a factor of two. Closing it needs a shorter deck, with fewer launches around each hand-off.

## Duty cycle

The duty bench runs the path at sel63 and fine 16 with three launches at 600 MHz. sel63 is set after CKIN rise 0 and cleared after rise 3, as the logic would, so only three edges travel the line, and the duty is taken over the two output cycles they form. A run in which every rise launches gave the same duty within 0.03% at tt.

Hand-run decks of the same bench, schematic, on the path of the last commit with the stage below:

| Corner | ckout duty, % (first cut) | ckout duty, % (MNE 0.3 um) | ckout duty, % (MNE 0.35 um) |
|---|---|---|---|
| tt | 54.0 | 49.8 | 50.7 |
| ss | 61.0 | 49.1 | 50.5 |
| ff | 55.7 | 49.4 | 49.9 |

On the tree of these notes, `signoff sim signoff/deskew.toml duty --corner tt --samples 20 -j 1` gave 50.42% at tt and 48.14 to 53.01% over the 20 mismatch samples (sigma 1.65%), so row duty is met with 2% to spare at the top. The first cut spread over 48.1 to 58.9%. `signoff sim signoff/deskew.toml duty --corner ss,ff --samples 0 -j 2` on commit 20acfaa (schematic) gave 49.87% at ss and 49.76% at ff, with 137 and 129 CPU seconds, so row duty_corners is met at every corner (50.42% at tt from the run above).

Three things set the duty of the path:

- The chain wire estimate (1 fF on every chout, none on a) made falling edges 0.65 ps (tt) to 2.1 ps (ss) a stage later than rising ones, 40 to 135 ps over 64 stages. MPX and MNX on a now stand for it.
- With equal loads, falling edges were still 0.4 ps a stage late at ss. A falling chout couples through MPB2 into e, which pulls the gate of MNB2 down while it discharges chout, and no such node sits under A. MPE2 at 2 um holds e still enough that the rest is below 0.05 ps a stage after the balance on a is set.
- The entry NAND launches a rising edge through its nMOS stack into e and a falling one through MPE1. With MNE1 and MNE2 at 0.3 um the path came out 0.2 to 0.9% low, and the entry alone, measured on the chain deck, swings by 18 to 40 ps between 0.3 and 0.4 um. At 0.35 um the path sits within 0.7% of 50% at every corner. Note that this balances the rest of the path (inbuf, fine section, outbuf and the CKIN pin, itself at 50.4%) at the entry, not gate by gate.

Mismatch now moves the duty by about half as much as in the first cut, because the chain devices have four times the area.

A duty run takes about 140 CPU seconds at tt against a budget of 30. Nearly all of it is device evaluation: the path holds about 2,400 PSP transistors, and the matrix load takes about 22 ms a Newton iteration, 101 of 115 s in a hand run. We tried three ways to cut it, on hand-run decks at tt:

- three launches in place of one every cycle, and a shorter run: about 190 s down to 125 to 145 s, duty within 0.03%, which the bench keeps;
- a 50 ps step ceiling in place of 20 ps: 95 s, but the duty moved by 0.2%;
- reltol 3e-3: 130 s against 138 s, with the duty moved by 0.04%;
- a stop two periods and 0.3 ns after the first output rise, in place of a fixed 18.5 ns that the ss line needs: the run ends at 14.0 ns at tt, 17.1 ns at ss and 12.0 ns at ff, and the duty came out the same to the last printed digit at tt (sample 1, 52.9252%), ss (49.8692%) and ff (49.7564%). A hand run of the tt deck (schematic) took 119 s of analysis on a machine with eight busy cores, and `signoff sim signoff/deskew.toml duty --corner ss,ff --samples 0 -j 2` on the working tree after commit 26ecaf8 took 88 and 79 s (ss, ff) against 146 and 179 s in the CI run of 262f4be. The bench keeps it.

The budget is not met.

### Mismatch at ss

Row duty runs its 20 mismatch samples at tt only, and the path loses most duty at ss. Row duty_mismatch_ss (signoff/path.toml) runs the same 20 samples at ss against the same 45 to 55 %. The duty bench also prints the duty at ckd and at fout (ckd_duty_pct, fout_duty_pct) over the same two cycles, so each sample shows what the line and the fine section take.

`signoff sim signoff/deskew.toml duty --corner ss --samples 20 -j 2` (extracted fine section) on aedc6fe, with the two bench figures of f6f1d88 added, gave the row's figure from 44.18 to 53.57 % (sigma 2.75 %), with samples 6, 19 and 20 below 45 %. The nominal was 48.84 % at ss. Per sample:

| Figure at ss | Nominal | Lowest | Highest | Sigma |
|---|---|---|---|---|
| ckd_duty_pct | 49.48 | 45.10 | 52.74 | 1.98 |
| fout_duty_pct less ckd_duty_pct | -0.53 | -3.32 | 1.64 | 1.33 |
| duty_pct less fout_duty_pct (outbuf) | -0.11 | -0.45 | 0.48 | 0.22 |
| duty_pct | 48.84 | 44.18 | 53.57 | 2.75 |

The fine section spreads the duty about two thirds as much as the 64 stages in front of it. Its worst samples are 19 (-3.32 %) and 17 (-2.60 %), while sample 6 is low mostly because of the line (45.85 % at ckd). Hand-run copies of the sample decks with the duty printed at n1, n2 and n3 put the spread on the loaded nodes. In sample 19 the duty at n2 was 2.7 % below ckd, and in sample 10 it was 1.5 % above, while x3 and x4 moved it by less than 0.7 %. We read this as the drive of x1 and x2 against the code loads. At fine 16 n1 and n2 are slow, so a few percent of current mismatch in their 0.13 um devices moves an edge by several ps. outbuf spreads the duty little.

We made these attempts, each on the extracted fine section:

| Attempt | Run | duty_pct at ss, 20 samples | Sigma | Nominal at ss |
|---|---|---|---|---|
| Before (aedc6fe) | signoff sim, as above | 44.18 to 53.57 % | 2.75 % | 48.84 % |
| outbuf MP1 and MN1 at 1.08 and 0.72 um, kept (f6f1d88) | `signoff sim signoff/deskew.toml duty --corner ss --samples 20 -j 2` | 45.40 to 54.75 % | 2.75 % | 50.02 % |
| x1, x2 and x3 at twice W and twice L, not drawn | `ngspice -b` on edited copies of the 21 decks of the run on aedc6fe | 47.95 to 56.12 % | 2.33 % | 52.55 % |

- outbuf. At ss the output duty moves by about 10 % for each um of width taken from MP1 and given to MN1. On copies of the nominal ss deck 0.9/0.9 um gave 51.63 %, 0.6/1.2 um 54.86 %, 1.2/0.75 um 49.77 % and 1.08/0.72 um 50.02 %. The last keeps the 1.8 um of gate on fout, so the fine section sees the same load, and it moves every sample up by 1.06 to 1.31 % while leaving the spread as it was. The row is met, with 0.40 % to spare at the bottom (sample 6) and 0.25 % at the top (sample 1). At tt `signoff sim signoff/deskew.toml duty --corner tt --samples 20 -j 2` on f6f1d88 gave 50.37 % nominal and 47.47 to 53.29 % over the 20 samples (sigma 1.65 %), against 49.6 % and 46.60 to 52.52 % in the CI run of bc5172b.
- Bigger chain devices. More gate area in x1 and x2 lowers the fine section's spread. We copied the 21 decks of the 20-sample run on aedc6fe above, set x1, x2 and x3 of the extracted netlist to twice W and twice L (the drawn junction areas left as they were) and ran them with ngspice. The duty that the fine section takes then spread with a sigma of 0.60 % against 1.33 %, and the whole 20 samples spanned 8.17 % against 9.39 %. In sample 19 the fine section took 1.29 % less than its nominal, against 2.79 % before. The nominal moved up by 3.7 %. At start-up ckout crossed half the supply before the first launch, so these decks ran a fixed 18.5 ns and measured from 4 ns on. The change needs a new drawing of x1 to x3, a check of the fine step, fine_span and jitter_handoff on the extraction, and a new balance of the output duty. It was not drawn.
- Earlier probes on one sample are in the fine section layout notes (Duty cycle lost on the extraction at ss).
- The stage was left as it is. Every block and the TDC use it, and the line gives only part of the spread.

The skew changes no other row by much. On f6f1d88, with the extracted fine section:

| Row | tt | ss | ff | Before (CI run of bc5172b) | Run |
|---|---|---|---|---|---|
| duty_corners (%) | 50.37 | 50.02 | 49.77 | 49.6, 48.8, 49.3 | `signoff sim signoff/deskew.toml duty --corner C --samples 20 -j 2` at tt and ss, `--samples 0` at ff |
| duty, 20 samples (%) | 47.47 to 53.29 | 45.40 to 54.75 | | 46.60 to 52.52 at tt | as above |
| range (ns) | 6.64 | 9.25 | 4.92 | 6.64, 9.25, 4.92 | `signoff sim signoff/deskew.toml line --corner tt,ss,ff -j 2` |
| fine_span, fine_cover (coarse steps) | 1.477 | 1.439 | 1.567 | 1.45, 1.44, 1.55 | as above |
| jitter_handoff (ps) | 4.8 | 17.0 | 7.8 | 4.6, 16.6, 8.5 | as above |
| pd_window (ps) | 24.75 | 32.91 | 18.84 | 24.8, 32.9, 18.8 | `signoff sim signoff/deskew.toml pd --corner tt,ss,ff --samples 0 -j 1` |
| random_jitter (ps, estimate) | | 3.57 | | 3.57 | `signoff sim signoff/deskew.toml noise --corner ss -j 1` (fine section from its schematic) |

The systematic duty now sits within 0.4 % of 50 % at every corner. The TDC holds no outbuf, so its ratio is unchanged, and the tdc bench was not run. The model and loop benches were not rerun either, and they measure outbuf's delay from their own block runs.

The kept skew leaves little margin. The 20 samples at ss span 9.35 % of the 10 % window, so real margin needs a smaller spread from the fine section.

## Failures met

- duty bench, first cut of the stop after the third output rise (hand run and signoff sim at tt): the control block's `stop when v(ckout) > half` named a vector, which ngspice took for a node and refused at every time point, so the run went on to 18.5 ns. The conditions now read `$&half` and `$&until`.

- dsk_freeze, hand-run freeze deck at ss: a weak keeper (0.15/1 um) fought the two series data devices, and q took about 500 ps to follow d. The hold loops of dsk_freeze and of the select latch are now clocked inverters, after which q follows within the 300 ps checked.
- dsk_fine, line bench at tt: two transistors shared a name (the chain inverter F1 and the code switch of bit 1), and ngspice stopped with "device already exists". The code switches are now named FS and NS.
- line bench at tt: the bench supply node was named vdd, the same as the corner's .param, and inside dsk_path the supply of every cell became a separate node named {vdd}, so the whole path sat at 0 V and no output edge was found. The bench supply node is now named supply.
- line bench at tt: the first schedule jumped from sel63 straight to sel32 with edges in flight. The edges launched at sel32 overtook the last sel63 edges and merged with them at ckd, so output edges were lost and every later per-edge delay was paired with the wrong input edge (a coarse step of 246 ps and a hand-off of 206 ps pp were reported). Only min_delay_ns (0.741 ns) and range_ns (7.40 ns) of that run came before the jump. The schedule now drains the line for seven cycles after sel63, with tagreset asserted, and counts the missing launches in the edge pairing. Note that the loop never jumps the code by more than one step with edges in flight.
- duty bench at tt: the operating point of the whole path did not finish in ten minutes, because of the many bistable latches. Both benches now start the transient with uic, from all nodes at 0 V, and the first two input cycles settle the latches while tagreset is asserted.
- line bench at tt, first run of the corrected schedule (old fine section): fine_span_steps 2.43 and handoff_jitter_pp_ps 89 (missed). The old loads were an nMOS switch in series with a gate capacitor, so the far plate could only charge to about 0.65 V. A loaded falling node then stalled just below the next gate's threshold, and the delay hidden there came out in the following loaded rising node. Rising edges got 275 ps of fine span and falling edges 176 ps, so no single K fitted (6.5 on rising edges, 10.3 on falling), and the duty moved by 6% across the code. At ss the window opened so late that fine 8 gave more delay than fine 16. The loads are now gate capacitors whose channel is driven by the latch output (see above), which removes 16 switches.
- hand-run fine deck at ss: the code latches wrote after the edge had arrived. The window NOR still had its pull-down on out after its pull-up had been moved, and a three-high stack of 0.3 um pMOS needed about 300 ps to open the window. The window is now gated by ckd and the tag only, with a two-high stack of 0.9 um devices.
- line bench at tt, second schedule: coarse_step_ps came out as 276 ps. The fine code went from 0 to 16 while the sel33 edges were still in the line, and the fine code acts on edges in flight. The schedule now makes every fine change where the edges still in the line are not measured.
- line bench at ss: the first edge under the hand-off came 170 ps late (jitter 57 ps). The read pointer advanced on the falling edge of ckd, and at ss its flop and decode took about 750 ps, so the tag reached the fine latches after that low phase had ended. The read pointer now advances on the rising edge of ckd and settles while ckd is high.
- line bench at ss: the first sel32 edge at fine 16 came 29 ps early and pulled fine_span_steps down to 1.14. It follows a jump of all 16 bits and a coarse step down, which leaves the shortest window, and at ss not all bits are written in time. The bench now measures from the second such edge.
- duty bench at ss and ff (new fine section): 61.0% and 55.7%, over the 55% limit, and 7 of 20 mismatch samples at tt outside 45 to 55% (48.1 to 58.9%). The 1 fF chain wire on chout had no counterpart on a, and the 0.3 um chain devices gave a large mismatch. The chain gates are now 1/0.15 um and MPX, MNX on a are 0.45 um (section Duty cycle).
- hand-run chain deck at ss, equal loads on a and chout: falling edges still 0.4 to 0.6 ps a stage late. A falling chout coupled into e through MPB2 and weakened MNB2. MPE2 went from 0.3 to 2 um. Tying A's second input to e as well did not help: falling edges then came 0.3 to 0.7 ps a stage early, since in a falling edge the rise of a lifts e just before chout pulls it down.
- duty bench at tt, ss and ff with the new chain and the entry at 0.3 um: 49.8, 49.1 and 49.4%, all low. The heavier e (MPE2 and the wider B gates) slowed the entry's rising launch through its 0.3 um stack. MNE1 and MNE2 are now 0.35 um.
- fine bench at tt: the steps alternated by 1.5 ps and fine_dnl came out 0.18. It was the bench's own timing noise with a 20 ps step limit, about 0.8 ps on each edge. The limit is now 10 ps, checked against a 2 ps run within 0.3 ps.
- fine bench at ss: every delay came out negative (-0.42 ns). At ss the whole delay is longer than the gap between the CKIN rise and the start of the ckout search, so each delay was paired with the edge before. The ckout search now starts 0.25 ns after the CKIN rise.
- fine section at ss, first split loads (0.225/0.45 um with 8 fF on n1 and n2): 12.7 ps a step, a span of 1.25 coarse steps on the line of the last commit, at the edge of the fine_span row. The wire estimate is now 5 fF (25 um of wire), and the loads were sized again (see Fine section).
- line bench at tt, first schedule with both hand-offs: fine_span_steps 0.50 and handoff_jitter_pp_ps 227. The bench moved next again while edges launched under the tag were still in the line, and those edges read the new next. next now stays put for four launches after handoff falls.
- line bench at ss, second schedule: coarse_step_ps 276 and handoff_jitter_pp_ps 164. The edges measured right after a step down of the coarse code came 98 ps (fine 16, no tag change) and 164 ps (down hand-off to fine 16) early. After a step down the low phase of ckd was 0.56 ns, too short for the fully loaded section to settle and for the latches to write. Static figures are now taken only after a step up, and the down hand-off starts from fine 0 as in service.
- line bench at ss, down hand-off from fine 0: the first edge under the tag came 103 ps early (handoff_jitter_pp_ps 106). The window opened 200 to 260 ps after ckd fell and sb moved 450 ps later, longer than the 0.56 ns low phase. The window gate now has 1.8 um pMOS with ckd next to the output, 0.3 um pull-downs and a 1.2/0.6 um inverter, after which that edge is 18 ps early.
- fine bench, 30% duty at the input to give the latches a longer window with one code a cycle: at ss the loaded chain swallowed the short high pulses, and the delays ran away from code 6 on. The bench keeps a 50% clock and two cycles a code.

## Tag FIFO cells

dsk_handoff is a SPICE block (spice/dsk_handoff.sp) over five leaves. It has the same 374 devices, sizes and connections as the flat cell it replaces, so the function, the device count and the clock loads are unchanged.

| Leaf | Devices | Contents |
|---|---|---|
| dsk_tag_latch | 12 | clocked inverter open while ck is low, NOR with reset, clocked hold loop |
| dsk_tag_slot | 14 | write select (NOR of ck and two pointer bits), pass gate, storage inverter with a 1 um keeper |
| dsk_tag_tap | 8 | read select (NOR of two pointer bits), pass gate onto the read bus |
| dsk_tag_clock | 4 | two inverters that give the read pointer rd and rdb from ckd |
| dsk_tag_inv | 2 | output inverter from the read bus to tag |

Each pointer flop (dsk_tag_flop, defined in the block) is two dsk_tag_latch, the slave with its clocks swapped. The block holds:

- the read clock buffer (4 devices),
- the write and read pointers, four flops each (192),
- eight slots (112) and eight taps (64) decoded from the Johnson states,
- the output inverter (2).

The clock loads are those of the flat cell:

| Clock | Load |
|---|---|
| cki | 16 gates of 0.15 um in the write flops, 8 write selects (0.3 um pMOS and 0.15 um nMOS each) |
| ckib | 16 gates of 0.15 um in the write flops |
| ckd | one inverter, 0.3 um pMOS and 0.15 um nMOS |

The rebuilt block was checked against the flat cell in two ways. A comparison of the flattened netlists (device kinds, sizes and connections, with nets matched by their neighbourhoods) found the same graph of 374 devices. A hand-run deck at tt put both side by side for 32 ns at 600 MHz, with ckd 2.3 periods behind cki, tagreset for the first two cycles and again at 17.5 ns, and a handoff pattern of four pulses. tag differed by at most 1.5 pV between the two, and the pointer and slot nodes compared (wq2, rqb1, tb5) by at most 0.6 pV, while tag and rq3 swung the full supply. The deck is not part of the tree.

The line bench then ran on the rebuilt block at tt (`signoff sim signoff/deskew.toml line --corner tt --samples 0 -j 1 --out build/signoff-tagline`, schematic, with the path and fine section in the tree at the time). It gave jitter_handoff 4.6 ps (row at most 50), with the hand-off moving the edge by -4.0 ps going up and 3.1 ps going down.
