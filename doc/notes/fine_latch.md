# Fine code latch timing

Each of the 16 code bits of dsk_fine is held in dsk_fine_latch. While its window is open (ckd low), a transmission gate writes fine or next onto the storage node s, and the inverter XMPS/XMNS drives sb, which carries the channels of the bit's two gate loads. A long keeper (0.15/1 um) holds s while the window is closed. The windows come from dsk_fine_window, a NOR of ckd and the tag select with an inverter for the pMOS switches. The code must be written and sb settled before the next ckd rise, because that edge crosses n1 and n2 with whatever load sb gives it. The shortest low phase follows a step down of the coarse code, which is the down hand-off of the line bench (first edge of launches 19 to 22, sel32, next 11 written over fine 0).

## Cause

An extracted layout of dsk_fine put about 2.5 um2 and 19.8 um of junction on every sb node, and the line bench at tt then gave handoff_jitter_pp_ps of 53.6 ps (limit 50). The first edge of the down hand-off came 53 ps early, because sb settled only about 106 ps before ckd rose.

We repeated this on the schematic of commit ea1081d at tt, ss and ff, with and without 5 fF on every sb standing for those junctions. The extra capacitors were added only to scratch copies of the line deck, with the node voltages written out. Times are taken at VDD/2 on ckd and on the window (ldn), and sb counts as settled once the last changing bit stays within 10% of VDD of its new rail.

| Corner | sb load | ckd fall to window open (ps) | window open to sb settled (ps) | sb settled to ckd rise (ps) |
|---|---|---|---|---|
| tt | schematic | 96 | 262 | 368 |
| tt | + 5 fF | 96 | 302 | 328 |
| ss | schematic | 137 | 380 | 166 |
| ss | + 5 fF | 137 | 440 | 107 |
| ff | schematic | 68 | 186 | 506 |
| ff | + 5 fF | 68 | 226 | 466 |

The down hand-off writes a 1 into s. At ss with 5 fF the 440 ps split as follows:

- The pMOS switch opens only when ldnb falls, 128 ps after ldn, because the 0.6 um inverter of the window drives 16 switch gates and 8 fF of wire. Until then the 0.15 um nMOS switch alone lifts s, on a slow gate ramp and against the keeper's nMOS, and s reaches only 0.3 V.
- The 0.15 um pMOS switch then takes s to VDD/2 217 ps after the window opened and to 90% after 431 ps.
- With s still only partly up, the 0.6 um nMOS of the sb inverter needs 209 ps from s at VDD/2 to sb settled. Besides the 5 fF, sb carries the keeper gates (0.30 um2, more than the 0.20 um2 of the two gate loads) and the load channel.

The window gate (ckd fall to ldnb) and the pMOS switch therefore set most of the time, and the extra load adds about 60 ps on sb. The up hand-off writes a 0 through the nMOS switch, which opens first, and it kept 334 ps at ss with 5 fF.

## Fix

We tried sizes in scratch copies of the ss deck with 5 fF on sb. The margin is sb settled to the ckd rise in the down hand-off, and the jitter is handoff_jitter_pp_ps of that deck.

| Change from the old sizes | Margin (ps) | Jitter (ps) |
|---|---|---|
| none | 107 | 31.7 |
| switches 0.3 n, 0.45 p | 127 | 31.3 |
| the same, window inverter 1.2 n, 2.4 p | 166 | 18.9 |
| sb inverter 1.2 n, 0.6 p only | 126 | 29.6 |
| switches 0.3 n, 0.45 p, window inverter 1.2 n, 2.4 p, sb pMOS 0.6, keeper l = 0.5 um | 146 | 22.1 |
| pMOS switches 0.6, sb inverter 1.2 n, 0.6 p, NOR 2.7 p, window inverter 1.8 n, 3.6 p | 278 | 5.7 |
| the same with window inverter 2.4 n | 298 | 5.0 |
| pMOS switches 0.6, sb inverter 1.8 n, 0.9 p, NOR 3.6 p, window inverter 2.4 n, 2.4 p | 329 | 8.0 |

Wider nMOS switches load ld and slow the window, and a shorter keeper lightens sb but fights the write harder, so neither was kept. The last row is the new design, except that its window closed about 80 ps later after ckd rose at ss (314 ps from the ckd rise to ldn at VDD/2, against 233 ps before). A code change just after the ckd rise then pulled s down by 0.26 V through the nMOS switch that was still half on, so the window pull-downs were doubled as well.

| Cell | Device | Old W/L (um) | New W/L (um) | Reason |
|---|---|---|---|---|
| dsk_fine_latch | XMPF, XMPN | 0.15/0.13 | 0.6/0.13 | a rising write waits on this switch |
| dsk_fine_latch | XMNF, XMNN | 0.15/0.13 | 0.15/0.13 | kept at minimum, so that ld stays light |
| dsk_fine_latch | XMNS | 0.6/0.13 | 1.8/0.13 | pulls sb down in time and holds the load channels at VSS |
| dsk_fine_latch | XMPS | 0.3/0.13 | 0.9/0.13 | half of XMNS |
| dsk_fine_latch | XMPK, XMNK | 0.15/1 | 0.15/1 | unchanged |
| dsk_fine_window | XMP1, XMP2 | 1.8/0.13 | 3.6/0.13 | opens the window early in the short low phase |
| dsk_fine_window | XMN1, XMN2 | 0.3/0.13 | 0.6/0.13 | closes the window soon after ckd rises |
| dsk_fine_window | XMNB | 0.6/0.13 | 2.4/0.13 | opens the 16 pMOS switches soon after ld |
| dsk_fine_window | XMPB | 1.2/0.13 | 2.4/0.13 | no wider, to keep ld light |

The loads (dsk_fine_load) and the chain were not changed. The windows add 3.6 um of pMOS and 0.6 um of nMOS gate to ckd, which moves min_delay_ns from 0.875 to 0.915 ns at tt.

## Results

The figures below are from the schematic of commit 196f4e1. The line rows come from `signoff sim signoff/deskew.toml line --corner C -j 1` (without extra load), the duty rows from `signoff sim signoff/deskew.toml duty --corner C -j 3` and fine_dnl from `signoff sim signoff/fine.toml fine --corner tt --schematic -j 1`. The old line figures are the same command on commit ea1081d.

| Row | Figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|---|
| range | range_ns | 6.642 | 6.642 | 9.250 | 9.250 | 4.924 | 4.922 |
| fine_span, fine_cover | fine_span_steps | 1.488 | 1.511 | 1.427 | 1.473 | 1.593 | 1.616 |
| jitter_handoff | handoff_jitter_pp_ps | 4.58 | 8.21 | 18.20 | 4.75 | 7.63 | 12.28 |
| duty_corners | duty_pct | 50.42 | 49.56 | 49.87 | 48.97 | 49.76 | 49.22 |
| duty | duty_pct, 20 samples | 48.14 to 53.01 | 47.29 to 52.20 | not run | 45.29 to 53.13 | not run | 47.64 to 51.15 |

The old duty figures are those of the path notes (Duty cycle), from earlier commits. Every row is met, but the duty fell by 0.5 to 0.9% at every corner, and the lowest sample at ss (45.29%) is 0.29% from the limit. We have not found which of the new sizes moves it.

fine_dnl at tt is 0.087 fine steps (limit 0.5), against 0.056 before. The steps now fall steadily from 11.0 ps at the first code to 9.55 ps at the last.

The down hand-off no longer sets handoff_jitter_pp_ps. At tt and ff the figure is now the step across the hand-off itself (handoff_up_ps -7.4 and -11.2 ps, handoff_down_ps 6.7 and 9.3 ps), because the fine step grew against the coarse step (fine_per_coarse 10.59 at tt and 9.90 at ff, against K = 11). This is within the limit and is a question for the hand-off ratio, not for the latch.

The timing of the worst hand-off edge, taken as in the first table from scratch copies of the decks of the runs above:

| Corner | sb load | ckd fall to window open (ps) | window open to sb settled (ps) | sb settled to ckd rise (ps) |
|---|---|---|---|---|
| tt | schematic | 84 | 160 | 488 |
| tt | + 5 fF | 84 | 180 | 468 |
| ss | schematic | 154 | 208 | 333 |
| ss | + 5 fF | 154 | 228 | 313 |
| ff | schematic | 60 | 123 | 581 |
| ff | + 5 fF | 60 | 123 | 581 |

The window now opens later at ss (154 against 137 ps, under its heavier load), but s reaches VDD/2 132 ps after it opens (217 before) and sb settles 96 ps after that (209 before). The up hand-off keeps at least 461 ps at ss with 5 fF.

With 5 fF on every sb the scratch line deck at ss gave handoff_jitter_pp_ps of 5.48 ps (31.7 ps with the old sizes), at tt 8.23 ps (4.49 ps) and at ff 12.47 ps. While the windows were closed no latch changed state at any corner, and s stayed within 32 mV of its rail from 200 ps after each window closed.

Not run: the extracted layout with the new sizes (it must be redrawn), and the model, loop, noise and tdc benches, which all contain the fine section.

## Codes changing across the ckd rise

The logic writes fine and next at a fixed time after clk_logic, while the phase of ckd follows the coarse code. A code change can therefore land anywhere in a ckd cycle, inside the latch window too. The latch bench (benches/latch.sp, with its figures from benches/latch.py) moves the change across the ckd rise and holds every output edge of the fine section against the settled delays of the old and the new code.

### Bench

- ckd comes from the last two line stages (dsk_stage with their taps), entered from a copy of the input clock through dsk_inbuf. A hand-off moves the select between the two stages, so the first tagged edge arrives with the real coarse step and the shortened or lengthened low phase.
- The tag comes from the read side of the tag FIFO, which is dsk_tag_clock on ckd, one dsk_tag_flop as the read pointer, two dsk_tag_tap whose slots hold 0 and 1, and dsk_tag_inv. The pointer flop is loaded at the ckd rise ahead of each tagged edge, as in the FIFO.
- Every code bit that moves has its own sg13g2_buf_1. Bits 11 to 15 stay at 0.
- fout drives dsk_outbuf and two tree inputs, with the wire estimates of dsk_path on ckd, the tag and fout.
- dsk_fine is the extracted netlist (capacitance only), because the deskew configuration gives it its layout key. Every other block is simulated from its schematic.

Each case first runs twice with its codes held, once with the old and once with the new codes, for the settled delays, and then sweeps the code times.

| Case | What changes | Changes apart |
|---|---|---|
| Tracking | fine and next bit 8 together, code 8 to 9 and back, tag low, coarse 1 | 1 cycle |
| Hand-off | up hand-off (next bits 0 to 10 and the tag, code 11 to 0, coarse 0 to 1, fine two cycles later), then the mirror down hand-off (code 0 to 11, coarse 1 to 0) | 3 cycles |

The code times lie on a grid of 8 ps, 85 steps that span about 330 ps either side of the rise at the latch inputs. Each sweep runs as three transients: every grid step from step 30 to step 50 (about -100 to +60 ps at the latch inputs), where the hand-off rise moves with the code time, and every other step on either side (see Bench cost). Within a transient each change comes one step later against its ckd rise than the previous change in the same direction. The bench fails unless the changes of each direction reach past both ends of the latch window of bit 8 and of the band from -70 to +35 ps, with no gap over 10 ps inside the band and none over 20 ps elsewhere. The window is taken as in the model bench, from sb staying within 10 % of its rail while the latch holds.

The logic changes its codes at most once in four cycles and holds the tag for eight launches, so the bench packs the changes closer than the logic can. One change never reaches the edges of the next. As in the line bench, the up hand-off clears bits 0 to 10 rather than 5 to 15.

Every output edge from the fourth ckd rise on is paired with its ckd edge. An edge runs from below 20 % to above 80 % of the supply and is timed at its last crossing of half the supply. Its excursion is how far its delay lies outside the interval between the old and the new settled delay of the same direction. A runt is a visit to the band between 20 and 80 % that returns to the same side, and a missing or extra edge is a ckd edge with no output edge or with more than one before the next ckd edge of that direction.

### Results

The figures come from `signoff sim signoff/deskew.toml latch --corner C --out build/sim-latch-C` on commit 27248c3, with the extracted fine section. The rows are latch_excursion (at most 2 ps) and latch_edges (at most 0).

| Figure | tt | ss | ff |
|---|---|---|---|
| Latch setup of bit 8 (ps) | 203 | 291 | 153 |
| Latch hold of bit 8 (ps) | 184 | 264 | 134 |
| Code changes at the latch inputs, from the ckd rise (ps) | -341 to 327 | -325 to 347 | -353 to 317 |
| Tracking, settled rise at code 8 and 9 (ps) | 460.3, 470.1 | 655.2, 667.7 | 327.9, 334.8 |
| Tracking, settled fall at code 8 and 9 (ps) | 446.7, 457.2 | 639.0, 652.9 | 318.6, 326.4 |
| Tracking, rising and falling excursion (ps) | 0.27, 0.78 | 0.36, 0.77 | 1.62, 0.83 |
| Hand-off, settled rise at code 11 and 0 (ps) | 493.6, 379.7 | 699.1, 547.3 | 353.4, 266.0 |
| Hand-off, settled fall at code 11 and 0 (ps) | 480.0, 357.6 | 682.5, 522.8 | 343.6, 251.8 |
| Hand-off, rising and falling excursion (ps) | 1.73, 16.46 | 2.19, 29.82 | 2.24, 11.85 |
| excursion_ps, row latch_excursion | 16.46 | 29.82 | 11.85 |
| bad_edges, row latch_edges | 0 | 0 | 0 |
| Output edges judged | 1686 | 1686 | 1686 |
| ngspice run time (s, on a loaded machine) | 858 | 823 | 811 |

The tracking step stays within 2 ps at every corner. A change inside the window gives an edge between the two delays, as intended. At tt and ss the edges furthest outside lie far from any change (a fall 500 ps before the next change at tt), so their 0.8 ps is the resolution of the run at its largest step of 20 ps rather than the latch. At ff the worst edge (1.62 ps faster than code 8) is the rise after a change that came 320 ps after the previous rise and was written when the window opened, the effect described below for the hand-off, with one bit in place of 11.

The hand-off misses latch_excursion at every corner, on one falling edge of every down hand-off. Its rising excursion also passes 2 ps at ss (2.19 ps, the rise at which fine changes under the tag) and at ff (2.24 ps, the rises after an up hand-off, which come up to 2.2 ps faster than the settled rise at code 0, a cause we have not traced). No runt, extra or missing edge was found.

### Down hand-off fall

The edge is the fall of the last launch at the old coarse code. At that ckd fall the tag turns the latches from fine to next, and on the schematic the window opened 84 to 154 ps later (tt and ss, last table of Results above). The 11 new bits are written while n2 is still falling for this edge, and sb, which carries the load channels, pulls it along. A scratch rerun of the ss deck with two steps of the hand-off sweep and n1, n2, ldn and sb0 written out shows the overlap. Times are from the ckd fall at half the supply.

| Fall at ss | ldn opens (ps) | n2 at half supply (ps) | sb0 at half supply (ps) | fout fall delay (ps) |
|---|---|---|---|---|
| down hand-off, loads switch on | 149 | 362 | 399 | 493.0 |
| untagged fall at code 0, same run | | 375 | | 522.4 |
| up hand-off, loads switch off | 148 | 527 | 473 | 666.8 |
| untagged fall at code 11, same run | | 516 | | 682.1 |

n2 itself crosses half the supply only 13 ps early in the down hand-off, but sb drags the slow tail of n2 down, and fout falls 29 ps early. The edge leaves 16.5 ps early at tt, 29.8 ps at ss and 11.8 ps at ff against the settled fall at code 0, the faster of the two codes. It does not depend on the code timing, because next has settled ahead of that fall at every step of the sweep. The opening fall of the up hand-off, where 11 bits switch off, leaves 15.7 ps early at ss as well, but that lies inside the interval, since its old code is the slower one.

The line bench measures rising edges only, so it has not shown this. The rising edge that follows, the first tagged one, came 12.9 ps early at ss (686.2 against 699.1 ps), close to the line bench's jitter_handoff there. At ss the worst rising excursion of the hand-off is the rise at which fine changes under the tag, 10 ps ahead of it, coupled through the closed switches of 11 bits.

A first version of the bench, run at tt and ss from the working tree before d4ab2f9 with 10 ps steps, shared one sg13g2_buf_1 among up to five bits. The shared buffer slowed the write, and the first tagged rise of a down hand-off came 56 ps early at ss while the fall above came 10.7 ps early. The shared buffer belongs to the bench and not to the design, so every moving bit now has its own.

### Retiming study

The fix the design review asks for retimes the codes to ckd ahead of the latches. In a hand-off such a stage must put the tag's choice on both inputs, or the window change at the ckd fall still writes the new code. We tried what the stage would have to deliver in scratch copies of the hand-off deck of the tt and ss runs above (extracted fine section, 3 up and 3 down hand-offs a run, kept out of the tree). In them both inputs carry the tag's code and change at a fixed time after the ckd fall.

| Code at the latch inputs after the ckd fall, tt and ss (ps) | Fall excursion at tt (ps) | First tagged rise at tt (ps) | Fall excursion at ss (ps) | First tagged rise at ss (ps) |
|---|---|---|---|---|
| 88, 110 | 17.0 | 0.3 | 30.6 | -11.9 |
| 189, 211 | 12.9 | 0.2 | 30.0 | -12.8 |
| 292, 315 | 11.4 | -0.7 | 14.5 | -24.2 |
| 391, 415 | 1.4 | -5.4 | 15.6 | -72.1 |

The first tagged rise is given against the settled rise of its code. At tt a write that starts 390 ps after the fall keeps the fall within 1.4 ps, at the cost of 5.4 ps on the next rise. At ss no time does both, because the falling edge still moves n1 and n2 when a write must start to settle before the short low phase ends. A retime stage alone therefore does not meet the row at ss, and we did not build one.

A second trial at ss added a faster write to the same scratch deck. The pass pMOS (XMPF, XMPN) went from 0.6 to 1.2 um and the sb inverter (XMNS, XMPS) from 1.8 and 0.9 to 3.6 and 1.8 um, edited in the extracted netlist with its junctions and wiring unchanged.

| Code at the latch inputs after the ckd fall, ss, both directions within 11 ps (ps) | Fall excursion (ps) | First tagged rise (ps) |
|---|---|---|
| 110 | 32.4 | -11.7 |
| 369 | 14.6 | -37.8 |
| 470 | 4.2 | -99.7 |
| 570 | 4.6 | -135.6 |

The falling edge still moves by more than 2 ps for writes up to 570 ps after the ckd fall, while the rise after the shortened low phase needs the write done far sooner. At ss the 11 bits of a down hand-off therefore cannot be written between the two edges with this latch and load, whether the write is retimed, made faster or both. The row stays missed, with the figures of the design as it stands (16.5, 29.8 and 11.8 ps at tt, ss and ff).

Options not tried yet:

- a lighter sb, so that a late write settles sooner (the extraction books about 1 um2 of Metal1 on sb as junction, see the fine section notes)
- a load or latch arrangement in which sb moves while the load gates hold the channel off, which changes the drawn cell

Each corner takes about 14 minutes of ngspice on a loaded machine, most of it in the hand-off sweep, which CI adds to its sign-off at three corners.

### Cancelling the write's charge

The third trial goes at the cause instead of the timing. When sb falls, the gate-channel capacitance of its loads pulls n1 and n2 down, while the storage node s of the same latch rises. We put a capacitor from s to n2 in every one of the 16 latches, so that s puts back the charge that sb takes out of n2. A capacitor from s is the same for both codes, so it slows both settled delays alike and should leave the fine step in place.

The trials ran in scratch copies of the decks of `signoff sim signoff/deskew.toml latch --corner C --out build/sim-latch3-C` on commit d433394, with the fine section extracted by that run from its layout. The runs were stopped once the decks were written. The copies keep only the hand-off case, with 4 steps 150 ps apart instead of 84 steps of 8 ps, and add the capacitors to the extracted netlist as ideal capacitors. Without them the copies give the down hand-off fall within 0.1 ps of the Results table (16.43, 29.79 and 11.77 ps at tt, ss and ff).

The table gives the range over the 4 hand-offs of each run. The fall columns are excursions as the bench takes them, the first tagged rise is taken against the settled rise at code 11, and the next fall is the one after that rise, at which fine changes under the tag. The fine step is the settled delay at code 11 less that at code 0.

| Corner | Capacitor per latch | Settled fall at code 0 and 11 (ps) | Down hand-off fall (ps) | First tagged rise (ps) | Next fall (ps) | Fine step over 11 codes, rise and fall (ps) |
|---|---|---|---|---|---|---|
| tt | none | 358.0, 480.4 | -16.4 | +0.3 | +1.0 | 113.8, 122.4 |
| tt | 0.6 fF | 387.4, 506.9 | 0 | +0.4 | +0.5 to +1.2 | 112.0, 119.6 |
| ss | none | 523.4, 683.0 | -29.8 | -12.7 to -12.8 | +1.7 to +3.4 | 151.8, 159.6 |
| ss | 0.5 fF | 558.7, 710.9 | -4.2 to -4.3 | -17.5 to -17.7 | +2.7 to +4.4 | 147.9, 152.2 |
| ss | 0.6 fF | 565.1, 715.6 | 0 | -18.6 to -18.8 | +3.0 to +4.6 | 147.3, 150.5 |
| ss | 0.7 fF | 571.5, 720.1 | 0 | -19.8 to -20.0 | +3.7 to +4.8 | 146.6, 148.7 |
| ss | 1 fF | 589.4, 731.6 | 0 | -24.5 to -24.8 | +5.7 to +6.5 | 144.9, 142.1 |
| ff | none | 252.3, 343.9 | -11.8 | +0.4 | +1.0 | 87.4, 91.6 |
| ff | 0.6 fF | 271.9, 362.1 | -0.9 to -1.1 | +0.5 | +1.0 | 86.1, 90.3 |

At 0.6 fF the down hand-off fall comes 3.6 ps after the settled fall at code 0 at ss and exactly on it at tt, so the charge is cancelled to within a few ps at every corner. The fine step shrinks by 1 to 6 %. Every other edge of the short runs stays within 1.4 ps at tt and ff.

We also tried at ss:

- The same capacitor to n1 as well. With 0.5 fF on each node the fall still came 19.4 ps early, and with 1 fF on each the next fall came 7.6 to 9.8 ps late. n1 is already high when the bits are written, and its dip only slows n2, so n1 needs no cancel.
- An nMOS of 0.5/0.45 um with its gate on s and its channel on n2, which adds to the step instead of to both codes. The fall lay inside, but the next fall came 12.8 to 14.6 ps late and the rising step grew to 205.8 ps against 163.8 ps for the falling one.
- The capacitor driven by an inverter on sb (0.3 and 0.15 um), so that the fine inputs cannot reach n2 through s. With 0.6 fF the fall still came 6.3 ps early, and with 0.8 fF it lay inside while the next fall came 3.7 to 4.2 ps late.

At ss the row is then set by the next fall. In the first step of the run with 0.6 fF, the 11 fine bits rose about 580 ps after that ckd fall, while n2 was at 0.4 V, and fout bumped as they did. That fall came 1.7 to 3.4 ps late even without the capacitors, which the 29.8 ps edge had hidden, and 3.0 to 4.6 ps late with 0.6 fF. The driven capacitor gave much the same, so the coupling does not run mainly through s. We have not traced it further. The first tagged rise also comes 6 ps earlier than without the capacitors at ss. It stays inside the interval, so the row does not count it, but the line bench's jitter_handoff would.

At 0.6 fF the capacitors add 24 to 29 ps at tt, 33 to 42 ps at ss and 16 to 20 ps at ff to the settled delays of both codes. This adds to min_delay_ns and takes from the time the short low phase leaves for the write. Neither was run with the line bench.

We then ran the whole decks of the same runs (both cases, 84 steps of 8 ps) with 0.6 fF, and read them with benches/latch.py as the bench does. The netlist is the extracted one with the ideal capacitors added.

| Figure | tt | ss | ff |
|---|---|---|---|
| Latch setup and hold of bit 8 (ps) | 211, 176 | 298, 264 | 152, 126 |
| Tracking, rising and falling excursion (ps) | 0.63, 1.01 | 0.75, 2.00 | 1.05, 0.45 |
| Hand-off, rising and falling excursion (ps) | 1.93, 1.38 | 2.37, 5.81 | 2.52, 1.02 |
| excursion_ps, row latch_excursion | 1.93 | 5.81 | 2.52 |
| bad_edges, row latch_edges | 0 | 0 | 0 |

At tt and ff every fall stays within 1.4 ps. At ss every falling edge past 2 ps is the next fall of a hand-off (84 edges, 3.3 to 5.8 ps late), and the rises past 2 ps (2.05 to 2.37 ps) come one cycle later, in the last steps of the sweep. The tracking fall at ss reaches 2.00 ps, against 0.77 ps without the capacitors. At ff one rise at code 0 comes 2.52 ps faster than its settled rise, where the Results table has 2.24 ps for the rises after an up hand-off.

The capacitor therefore removes the down hand-off fall at all three corners and meets latch_excursion at tt, narrowly. It misses the row at ff by the early rise (2.52 ps) and at ss by the next fall (5.81 ps). The candidate fix is 0.6 fF from s to n2 in each latch, drawn as coupling between the two wires and checked by extraction, together with cures for the fine change under the tag at ss and for the early rise at ff. Until both are found, the design and the layout stay as they are, and the row stays missed with the figures of the Results table.

### Bench cost

With 85 code times in each case and the tracking changes two cycles apart, the bench took 668, 630 and 797 CPU seconds at tt, ss and ff here (27 analysis minutes over the three corners in the CI run of 8dc781e), against 240 s a corner. Nearly all of it is the two sweeps, 840 cycles of 600 MHz with the extracted fine section. We made two changes to the bench and ran each at tt, ss and ff against the full version. The figures are from the extracted fine section, by `signoff sim signoff/deskew.toml latch --corner C --out build/sim-latch-NAME-C`, with NAME full on commit 4d8ac48, a1 on the tree of commit 5abb926 and a2 on commit 8aba98b. The CPU seconds are user and system time of the whole command, on a machine shared with other runs, where the same deck varies by about 10 %.

1. Tracking changes one cycle apart (a1). A tracking change is written by the end of the low phase that follows it, so the code has settled before the next change comes a cycle later. The tracking case now takes 2 cycles a step in place of 4, 672 cycles in all.
2. Fewer code times outside a band (a2, with a1). In the full runs only the hand-off rise moves with the code time, from about -60 to +30 ps at the latch inputs (peaks of 1.7, 2.2 and 1.9 ps at tt, ss and ff). Every other excursion has no peak that follows the code time and scatters from step to step by less than 1 ps, the resolution of the runs at their 20 ps largest step. Taking every grid step across the band and every other one on either side, 53 of the 85 code times, kept every excursion of the full runs within 0.22 ps when the steps were picked from those runs, and the bench then ran that set, about 460 cycles in six transients.

| Figure | tt full | tt a1 | tt a2 | ss full | ss a1 | ss a2 | ff full | ff a1 | ff a2 |
|---|---|---|---|---|---|---|---|---|---|
| CPU seconds | 668 | 615 | 398 | 630 | 591 | 367 | 797 | 704 | 424 |
| excursion_ps, row latch_excursion | 16.47 | 16.47 | 16.47 | 29.81 | 29.81 | 29.81 | 12.01 | 12.01 | 11.79 |
| bad_edges, row latch_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Tracking, rising and falling excursion (ps) | 0.27, 0.74 | 0.28, 0.81 | 0.29, 0.58 | 0.38, 0.74 | 0.41, 1.01 | 0.39, 0.93 | 1.65, 0.71 | 1.64, 0.71 | 1.63, 0.70 |
| Hand-off, rising and falling excursion (ps) | 1.74, 16.47 | 1.74, 16.47 | 1.74, 16.47 | 2.20, 29.81 | 2.20, 29.81 | 2.20, 29.81 | 2.31, 12.01 | 2.31, 12.01 | 2.16, 11.79 |
| Latch setup and hold of bit 8 (ps) | 203, 184 | 203, 184 | 215, 184 | 291, 264 | 299, 265 | 295, 265 | 153, 134 | 153, 134 | 148, 141 |
| Output edges judged (tracking, hand-off) | 675, 1011 | 339, 1011 | 221, 645 | 675, 1011 | 339, 1011 | 221, 645 | 675, 1011 | 339, 1011 | 221, 645 |

Both changes are kept. latch_edges stays at 0 at every corner, and latch_excursion stays within 0.01 ps at tt and ss and falls by 0.22 ps at ff, where the down hand-off fall left 12.0 ps early in two of the first four steps of the full run and 11.8 ps early in every other step. Every excursion of the four kinds stays within 0.27 ps of the full version with the first change and within 0.22 ps with both. The setup and hold of bit 8 move by up to 12 ps, because outside the band they are now read on steps of 16 ps. They serve the coverage check only, which still needs both ends of the window. Together the changes take 40 to 47 % off the bench's CPU time, to 367 to 424 s a corner, which still misses 240 s.

### Not run

- The sweep at 300 MHz, with mismatch, or at the crossings.
- The retiming trials at ff.
- The line, model and loop benches, since the design did not change.
