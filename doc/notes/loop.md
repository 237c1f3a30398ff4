# Closing the loop: failures met

The blocks went into the loop deck together, not one at a time as planned, because the
transistor deck takes about 20 s of CPU for every nanosecond simulated and a swap series
would have cost several hours. The behavioural loop (`make loop-behavioural`) had locked
with the same logic first. Each failure below was met in a hand-run copy of the loop
bench at tt (run folders under a scratch directory, not kept).

- The supply node of the first deck was named `vdd`, the same as the corner's `.param
  vdd`. ngspice turned it into a node named `{vdd}`, the core sat at 0 V and the logic
  printed nothing because clk_logic never toggled. The top-level supply nodes are now
  `supply`, `supply_tree` and `supply_bench`.
- The adc_bridge into the logic had thresholds at 30 % and 70 % of vdd. Between them the
  bridge gives an unknown, and Verilog counts both 0 to x and x to 1 as rising edges, so
  the logic saw two clock edges 17 ps apart every cycle and its TDC wait ended early with
  cal_error. The bridges now have one threshold at vdd/2.
- ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present. We set
  `xtrtol=7` so the loop deck keeps the time-step control of the block benches. It saved
  only about 7 % of the CPU time.
- With the largest step at 1/50 of a period, the open-loop path put the leaf edge about
  41 ps early against 1/200. The step stays at 1/200.
- The preset was released two logic cycles after the CTRL write, but force waits for the
  reset drain and then hands off both codes, so the release came before the forced codes
  reached the line. The bench now waits until the logic drives the preset codes, holds
  them two logic cycles and then releases.
- dsk_core's supply port was named VDD. On its instance line of dsk_path (103 nodes) ngspice
  replaced the node VDD by `{vdd}` and left it floating, so inbuf, line, fine section and
  output buffer were unpowered while refbuf and the detector worked. A small deck showed
  the same from about 100 nodes on an instance line. The port is now VCORE.
- The stop on v(done) made ngspice step time back at the end of the run, and the Icarus
  shim reported "time reversal" as an error, which failed the first signoff run of the
  bench after its seed run had finished. The bench now passes that one message when it
  comes right at the stop on v(done), and fails on any other error line.
- The same run showed that the shim's time-reversal message is not limited to the stop: the
  early preset run printed one at 158.14 ns, 1.4 ps back, 100 ps after a logic clock edge
  when the bench's top changed an output. The shim cannot roll the logic back when ngspice
  rejects a step, so the logic may run ahead of the analog time by less than one step, and
  it reports that as an error. The bench now passes a time reversal of more than zero and at
  most the largest analog step (a period over 200, 8.3 ps) anywhere in a run, fails on a
  larger or garbled one, and prints their count and the largest (logic_time_reversals,
  logic_time_reversal_max_ps).
- The preset runs were first given 120 input cycles. A Verilog run of the stimulus with a
  plant of the measured steps showed that four tracking updates end after about 210 ns,
  past that bound, so the bound became 160 cycles; the run ends at the logic's done mark.
- The first CI run of the bench (commit 5c0d317) ran all four decks to their end and then
  failed on its own parser: the logic printed a code line at time 0, before reset had
  reached its flops, with lock, handoff and cal_error unknown (`lock=x`). The parser
  rightly refuses an unknown, so the run gave no figure. The read-back in the bench's top
  (benches/cosim/loop_top.sv) now prints code lines only once reset is released; the
  parser still fails on any unknown. The same run's preset bound was raised from 160 to
  220 input cycles, so that the logic's own settle limit (40 logic cycles after the release
  at 71 ns) and the 16-cycle window end the run, not ngspice's stop time.
- The first TDC seed at tt read 18 steps while the loop settles at about coarse 4. The
  two differ by about one period of delay (14.8 steps at 113 ps), so the seed points at
  the lock one period further on, which is as good a lock. The bench now compares the
  seed with the nearest lock point and prints how many periods apart they are.

## Two-run form

The whole transistor loop took about 74 CPU minutes for each preset run at tt and failed at once away
from tt, so CI's loop bench now uses the two-run form (doc/loop.md). The failures below were met
while building it.

- The settling deck drives clk_logic from the Verilog divider and reads it back through an
  adc_bridge, and both bridges used the digital node `d_clk_logic`. With two drivers on one node
  the retime flops saw no clock, both detector outputs read high for the whole run and the logic
  never decided. The d_cosim outputs now have digital nodes of their own (`q_` names).
- Icarus buffers the logic's printout when ngspice writes to a file, so a run in progress showed
  no MARK or CODE line until it ended. The bench's tops now flush after each line.
- The settling deck of about 430 devices took 3.4 CPU seconds a cycle at tt with the largest step
  at 1/200 of a period (`rusage`: 2580 time points for 12 cycles, 90 % of the time in device load).
  The whole IP deck takes about 25 s a cycle. Both are bound by the largest step (about 210 points
  a cycle), not by the error control.
- We ran the open-loop probe deck at tt for 12 cycles with the largest step at 1/200 and 1/100 of a
  period. 1/100 took 174 s against 349 s, put the leaf and fb edges 5.0 to 5.4 ps later and moved
  ref by 0.4 ps at most. The path delay is inside the loop, which removes it, and leaf against fb
  moved by under 0.5 ps, so the closed-loop error moves by under 1 ps. The two-run form uses 1/100.
  The same deck with trtol=1 and 1/50 was slower than 1/100 and was stopped.
- In the first tt run (development cells, behavioural line fitted to block runs of that tree) the
  early side started at (3, 12), one fine step below the settled (3, 13). On transistors the
  detector read that code inside the window at the first decision, so no correction was shown.
  The settling runs place the window early of the transistors' (below), which moves the early
  side's start code into the window. The transistor runs now start two decisions before the
  behavioural lock (`START_STEPS = 2`), which costs one more decision (12 input cycles).
- The same run included spice/dsk_handoff.sp and spice/dsk_pd.sp beside a leaf netlist that still
  held the old xschem dsk_handoff and dsk_pd. ngspice kept the first definitions with only a
  warning, so the deck silently ran the old cells. A redefined subcircuit now voids a run, and the
  deck includes only the spice/ blocks that no other block includes and the leaf netlist does not
  define.
- The first signoff run at tt stopped in the block runs, whose TDC fit ended at its search limit
  (12 steps a turn). The loop bench does not use the TDC figures, but it takes `measure()` whole and
  fails with it. The fit has since been changed in model/, and the ss run passed it.
- The first settling run at ss with the new detector (dsk_pd of the dsk_pd_* leaves) moved from
  (10, 4) to (10, 2) on late decisions and then read early and late both high at every logic cycle
  from 74 ns on. dll_ctrl takes both high as neither side and not the window, so it neither moved
  nor locked, and the run would have gone on to its limit of 60 logic cycles. We stopped it. The
  settling run now gives up 30 logic cycles after the release, and saves pd_early and pd_late. The
  detector cells changed again before the next ss run, which did not show it.
- In the first whole run of the two-run form at tt the settling runs locked with fb 15 to 16 ps
  earlier of ref than the block figures predict for their codes, while the transistor runs came
  within 0.7 to 3.8 ps of the prediction. So the late side, started two decisions before the
  behavioural lock at (3, 7), needed three corrections on transistors and locked at (3, 4). outbuf
  driven by a 50 ps ramp gave 76.3 ps at tt, against 88.7 ps from the fine section's own edge in
  the block runs, which accounts for 12 ps. The bench now measures outbuf from the ramp at each
  corner and adds the difference to every behavioural edge.
- The same early settling run showed up to 10 ps of cycle-to-cycle error in its first 60 cycles,
  and the late one did not. We have not traced it. A candidate is the inbuf delay that the
  behavioural line takes for each edge from the adc_bridge crossings of CKIN and cki, since an
  adc_bridge can report a crossing up to one time step late (up to 16.7 ps here).
- The ss run of the two-run form (before the ramp correction) gave locked = 0. Its early start
  code (10, 7), two decisions before the behavioural lock, read inside the window at the first
  decision on transistors (-6.7 ps), so no correction was shown. Its late start code (10, 12) began
  61 ps late, where the model puts it at 48 ps, and after four corrections of 13.5 ps it was still
  late at (10, 8) when the run ended at its fourth decision. The settling runs' window therefore sat
  about 30 ps early of the transistors' at ss. The ramp correction takes off what outbuf adds
  (measured at 4.1 ps at ff), and the rest is the block figures against the transistor deck, which
  the model shows as well. The ss run has not been repeated with the correction.
- model_error_pct came out at 25.8 % (tt) and 52.4 % (ss). The model's first correction reaches the
  leaf 6 input cycles after the release, the transistors' 9 cycles after it. In the transistor runs
  the force is released in the edge that applies the codes, TRACK starts one logic cycle later, and
  the counter preset makes the first decision at the next edge, two logic cycles after the release.
  The model's update_preset appears to act one logic cycle earlier. We left the comparison as it is.
- The ff run, the first with the ramp correction (outbuf_extra 4.1 ps at ff), started each side two
  decisions before its behavioural lock, and on transistors each side made exactly two corrections
  and locked at the settling run's codes, (9, 8) and (9, 7).
- The ss run of the two-run form with the ramp correction (schematic), `signoff sim signoff/deskew.toml loop
  --corner ss -j 3` on commit 20acfaa, locked from both sides: the late side from (10, 11) in three
  corrections to (10, 8), one more than its settling run predicted, and the early side from (10, 6) in
  one correction to (10, 7), one fewer. Its settling runs placed the window about one fine step (13 ps)
  early of the transistors'.
- model_error_pct compared trajectories that did not start at the same time. The bench's transistor
  trajectory starts at the CKIN edge of the release, as the plan defines it, but the model's started at
  the logic cycle in which TRACK was entered, one logic cycle (four input cycles) later, so the model's
  corrections appeared three input cycles early. The model now counts from the release too. Until an
  edge launched with the forced codes reaches the leaf it has no error to give, and the comparison
  leaves those first cycles out. Read again from the same run folders (`--again`), model_error_pct
  moved from 33.6 and 65.9 % to 26.1 and 85.4 % (late and early side) at ss, and from 42.6 and 22.6 %
  to 41.6 and 5.8 % at ff (the ff folders came from a run of the same commit in which the bench set the
  register file by hierarchy, a change that was then dropped because it did not move the release). Each
  model correction now comes one input cycle after the transistors' one.
- What is left of the disagreement at ss is a level. At every code the transistor leaf lies 12 to 13 ps
  later than the block figures put it, so the model reaches the window one correction sooner, and on
  the early side, whose offset is a single fine step, that difference is most of the offset. An open-loop
  probe of the transistor deck at ss (schematic, codes (4, 0), (8, 0) and (8, 16), run by hand with the bench's
  `probe_deck` on the cells of that run) put fb against ref 7 to 8 ps later than the block figures with
  the largest step at 1/200 of a period, and 3 to 5 ps later again at 1/100. The first part is the block
  runs (one CKIN pulse and an ideal supply, where the loop deck runs at 600 MHz through 0.5 ohm and the
  decoupling cell), and the second the time step of the transistor runs. At ff the levels agree within
  1 ps, and the late side's 41.6 % is one decision that the transistors took as late at +2 ps, which
  the model's window edge takes as inside.
- The receive tree of the loop decks and of the model's block runs was still the plain dsk_tree, while
  the tree bench already placed dsk_rxtree with its copy of fbbuf on the leaf. All of them now place
  dsk_rxtree.
- The settling runs' behavioural divider put clk_logic a fixed 60 ps after a ref fall, an estimate
  from the divider's inverter and TSPC flop. The block runs now measure dsk_div4 itself from the ref
  fall to the clk_logic rise (divider_s), and the settling runs take that less the bridges' 27 ps:
  101, 153 and 67 ps at tt, ss and ff (settle_divider_ps). At tt the early settling run then locked at
  (3, 10) in place of (3, 9), the code at which the transistor runs had rested, so the early start
  code moved from (3, 7) to (3, 8) and the transistors needed two corrections in place of three
  (522 CPU seconds in place of 762). At ss and ff the settled codes did not move, and every figure of
  the loop bench came out as in the CI run of ed62a14. Runs: `signoff sim signoff/deskew.toml loop
  --corner C` at tt, ss and ff on the working tree after c0b5773 (schematic).

## model_agreement, attempts so far

The row asks for 20 % at every corner. Attempts 1 and 2 were judged by the loop bench and attempts 3 and 4 by reading the loop bench's runs again with new block figures, all on the schematic.

| Attempt | Change | tt (late, early) | ss (late, early) | ff (late, early) | Run |
|---|---|---|---|---|---|
| before | model counted from TRACK | 25.8 (larger side) | 33.6, 65.9 | 42.6, 22.6 | loop bench at each corner, working tree after 6ae9705 and commit 20acfaa |
| 1 | model counted from the release, as the transistor runs are | 20.1, 35.9 | 26.1, 85.4 (read again) | 41.6, 5.8 (read again) | tt: commit de59317; ss and ff: `--again` on the runs above |
| 2 | block path runs on a 600 MHz high phase (made for the circuit fault, see the model notes) | 21.3, 75.8 | 24.9, 87.1 | 4.9, 6.1 | CI of commit 2b7401d |
| 3 | block runs under the transistor runs' conditions: the bench's largest step, its supply network, a running 600 MHz CKIN, and the line moved onto a run entered at stage 4 | 8.3, 20.5 | 8.3, 18.3 | 7.6, 9.4 | `measure()` of commit 9a6f0b3 at each corner on the cells of the CI run of 262f4be, its blocks.json put into a copy of that run's loop folder, and `benches/loop.py --again` on the copy against the same transistor runs |
| 4 | the model's code timing in the comparison from the path run's logic clock, in place of the synthesized logic's 0.7 ns | 5.1, 8.8 | 0.9, 3.2 | 7.6, 9.3 | path deck of commit bdd6e32 (the run entered at stage 63 alone) at each corner on the cells of the CI run of 262f4be, its logic_clock_s added to the blocks.json of attempt 3 in a copy of that run's loop folder, and `benches/loop.py --again` of commit bdd6e32 on the copy against the same transistor runs |
| 5 | attempts 3 and 4 together in the whole bench, so the settling runs and start codes follow the new block figures | 36.2, 3.7 | 1.2, 2.0 | 58.1, 9.2 | CI of commit ed62a14 |
| 6 | the detector's block run walks fb through ref in 0.5 ps steps in place of 2 ps, so its window edges are known to 0.25 ps | 36.2, 5.5 | 1.2, 2.0 | 16.4, 9.2 | `signoff sim signoff/deskew.toml loop --corner C` at each corner on the working tree after 26b2380 (schematic); the transistor runs started from the codes of the CI run of 26b2380 and gave its figures; the same figures in the CI run of c09023f |
| 7 | the bench at the model's reset operating point, each side forced 3 fine steps outside the window and the figure divided by that offset, the transistor runs at a period over 200 and through a decision in lock, the block runs still at a period over 100 | 30.9, 27.3 | | | `signoff sim signoff/deskew.toml loop --corner tt` on commit ff14583 |
| 8 | block runs and settling runs at the transistor runs' step of a period over 200 | 23.0, 2.2 | 3.2, 1.7 | 4.5, 4.9 | `signoff sim signoff/deskew.toml loop --corner C` on commit 19491fd at each corner |

Attempt 2 moved the settled early code at tt by one fine step, so the early side started one
decision closer and made a single correction, which leaves an offset of one fine step as the
figure's denominator.

Attempt 5 is the first run of the whole bench with the new block figures. The levels agree: at every
code a run held, the model's error lies within about 2 ps of the transistors'. The two misses are one
decision each at a window edge. At tt the transistors read (4, 1) as late at +9.3 ps and went on to
(4, 0), where the model holds (4, 1) at +8.2 ps inside its late edge of +10.7 ps. At ff the model puts
(9, 9) at +7.0 ps, just past its late edge of +6.9 ps, and corrects once more, where the transistors
rested at +6.0 ps. The detector's block run resolves the window edges to 2 ps, and the late sides
started one and two fine steps out, so one decision is 35 to 60 % of the figure. A larger start offset
would make the figure less sensitive to one decision but lengthen every transistor run by three
logic cycles a step, against a CI time that is already missed. The row stays on the pending list with
five attempts recorded.

Attempt 6 resolves the window's edges more finely. With 0.5 ps steps the detector's block run (schematic, in the loop bench runs of the table) puts
the window at 24, 30 and 17.5 ps with its centre at -2.0, -3.2 and -1.6 ps (tt, ss, ff), where 2 ps
steps gave 24, 30 and 18 ps around -1.3, -2.7 and -2.1 ps. The late edge at ff moves from +6.9 to
+7.1 ps, so the model now rests at (9, 9) at +7.0 ps as the transistors do, and ff is met at 16.4 %.
The late edge at tt moves from +10.7 to +10.0 ps, still above the +8.2 ps at which the model puts
(4, 1), while the transistors read that code late at +9.3 ps. What is left at tt is the 1.1 ps by
which the model places (4, 1) early of the transistors, together with the detector's edge in the
loop deck lying below +9.3 ps where the block run puts it at +10.0 ps. The walk takes 30 CPU seconds
in place of 8 and runs beside the path run, which takes longer. A start further out than two fine
steps would make the figure less sensitive to one decision, but the transistor runs start one or
two fine steps outside the window. The row stays on the pending list at tt with six attempts.

Attempt 7 moved the bench to coarse 19 at tt, where the block runs' step of a period over 100 put
the model 11 ps late of the transistors (see the operating point from reset below). With attempt 8
the model's leaf error lies within 1.1 ps of the transistors' at every input cycle in which both held
the same code, and the early side is met at 2.2 %. The late side misses at 23.0 % by one decision at
the window's late edge, as in attempt 6 one period of delay lower: the transistors put (19, 11) at
+9.0 to +9.4 ps from fb to ref, the block figures predict +9.3 ps, and the detector's block run gives
a late edge of +10.0 ps (window 23.5 ps about -1.8 ps). The loop deck's detector read that code late
and the loop moved on to (19, 10), where the model rests at (19, 11), so the leaf differs by one fine
step for the last 30 cycles of the run. At ss and ff both sides are met. A forced offset of 3 fine steps (27.9 ps) no longer turns that
decision into 36 % but still into 23 %. The detector's late edge in the loop deck therefore lies at
least 0.6 ps below the block run's at both operating points, which we have not traced. The row stays
on the pending list at tt with eight attempts.

### Bias code by code

We took the leaf against CKIN and fb against ref of every cycle in the transistor runs of the CI run
of 262f4be (schematic), grouped by the code that launched the edge, and subtracted the delay that the
block figures of the same run give for that code (pin_to_cki, line, fine, fout_to_ckout and tree or
replica, less ref). Cycles within reach of a code change were left out. Within a code the values
spread by under 1 ps, except at ff (up to 3 ps). The last two columns use the block figures of
attempt 3 against the same cycles.

| Corner | Side | Code | Cycles | Leaf (ps) | fb against ref (ps) | Leaf, attempt 3 | fb against ref, attempt 3 |
|---|---|---|---|---|---|---|---|
| tt | late | (3, 14) | 6 | 7.2 | 9.2 | 1.0 | 3.1 |
| tt | late | (3, 13) | 9 | 7.0 | 6.9 | 1.3 | 1.3 |
| tt | late | (3, 12) | 9 | 8.7 | 7.2 | 2.4 | 1.0 |
| tt | late | (3, 11) | 15 | 6.5 | 7.0 | 0.8 | 1.4 |
| tt | early | (3, 9) | 6 | 7.4 | 6.6 | 1.7 | 0.9 |
| tt | early | (3, 10) | 15 | 6.3 | 8.8 | 0.1 | 2.7 |
| ss | late | (10, 11) | 4 | 13.9 | 8.8 | 0.6 | -2.2 |
| ss | late | (10, 10) | 6 | 13.2 | 9.9 | 0.0 | -1.0 |
| ss | late | (10, 9) | 6 | 12.6 | 11.1 | -0.4 | 0.3 |
| ss | late | (10, 8) | 10 | 13.1 | 9.8 | 0.0 | -1.1 |
| ss | early | (10, 6) | 4 | 12.5 | 9.0 | -0.6 | -1.8 |
| ss | early | (10, 7) | 10 | 13.0 | 9.2 | 0.0 | -1.5 |
| ff | late | (9, 10) | 6 | -0.7 | -2.4 | -0.9 | -1.8 |
| ff | late | (9, 9) | 9 | -0.2 | -0.3 | -0.9 | -0.2 |
| ff | late | (9, 8) | 15 | -0.5 | -0.1 | -1.0 | 0.2 |
| ff | early | (9, 5) | 6 | -0.7 | -1.5 | -1.2 | -1.1 |
| ff | early | (9, 6) | 9 | -0.2 | -0.9 | -1.1 | -0.9 |
| ff | early | (9, 7) | 15 | -1.1 | -2.3 | -1.6 | -1.9 |

A positive value is a transistor edge later than the block figures put it. The bias does not follow
the fine code, so it sits in the path, not in the fine steps.

### Bias by cause

We split it with hand runs of model/blocks.py's path deck of commit 26ecaf8, edited for each condition,
on the cells of the same CI run (schematic), one entry each at the coarse code the loop holds and fine 0.
The rows of the step, the supply, the clock and the three together give the change against the run
entered at its own stage.

| Run (leaf against CKIN, fb against ref) | tt, entry 3 | ss, entry 10 |
|---|---|---|
| block figures at that code (line entered at stage 63) | 1553.0, 1554.5 ps | 3218.0, 3220.4 ps |
| entered at its own stage, otherwise as the block runs | +6.3, +8.5 | +5.9, +5.3 |
| largest step 16.67 ps instead of 20 ps | -2.6, -3.6 | -1.2, -5.2 |
| 0.5 ohm and dsk_decap on the IP's supply | +0.4, +1.8 | +0.5, +1.3 |
| running 600 MHz CKIN, the fifth edge measured | +2.0, -1.8 | +6.1, +5.4 |
| all three together | +1.5, -1.4 | +4.7, +4.6 |
| all four against the block figures | +7.8, +7.1 | +10.6, +9.9 |
| transistor runs, over the codes held | +6.3 to +8.7, +6.6 to +9.2 | +12.5 to +13.9, +8.8 to +11.1 |

- The largest part at tt is the entry. The loop enters the line at the held code's stage, and the
  block run reaches that stage on its chain input. At tt the line entered at stages 3, 12 and 24 came
  out 4.2, 4.7 and 4.8 ps slower than the block figures for those codes.
- At ss the running clock adds as much again. A lone edge from uic is fast, and one edge before the
  measured one is enough: with all three conditions and 1, 2 and 4 edges before it, the line read
  2260.1, 2260.3 and 2260.1 ps.
- The time step moves the path 1 to 5 ps earlier between 20 and 16.67 ps. The 3 to 5 ps later at 1/100
  than at 1/200 in the earlier open-loop probe is a different comparison.
- The supply network adds under 2 ps.
- With the block runs of attempt 3 the bias is at most 3.1 ps at tt and ss. At ff it was under 2.4 ps and
  stays under 2 ps.

Attempt 3 takes all four into model/blocks.py, and the time step comes from the constant that the loop
bench uses. The path run drives 600 MHz, measures the third edge, and adds a run entered at stage 4, whose
difference from the long run moves every code from 1 on. The four conditions raise the block runs from
191 to 311 CPU seconds at tt (the old and the new code run by hand, one after the other, on the shared
development machine), almost all in the path run (87 to 209 s), and their wall time from 105 to 210 s,
because the path run is the longest of them. ss and ff took 335 and 286 CPU seconds. One edge before the
measured one instead of two saved 36 CPU seconds at tt but left the leaf 0.3 ps earlier and the figure
at 8.6 and 21.7 %, so the bench keeps two. In the model bench the path process also holds the short
runs at -40 and 125 C, and its block runs took 408 CPU seconds at tt by hand (path 327 s). Its
temperature ratios now compare runs entered at stage 4 with each other. The ratio of ref_s at -40 C
came out 1.027, where the CI run of 262f4be gave 0.976, because ref's 37 ps is read between time
steps and a ps of scatter is 3 % of it.

With the levels in agreement, what is left is timing. At tt and ss every model correction reaches
the leaf one input cycle after the transistors' one, and at ff the transistor leaf already moves by
about 2 ps in the cycle before. On the tt early side, whose offset is one fine step (9.9 ps), that one
cycle differs by the whole step and holds about four fifths of the mean square, so the figure is
20.5 % where the other 28 cycles alone would give about 9 %. model_agreement is still missed at tt
and stays pending.

The lag comes from when the codes reach the line. The model lets the outputs of logic edge k settle
0.7 ns after CKIN edge 4k (CODE_DELAY in the plant), a figure for the synthesized logic. In the tt
early transistor run clk_logic rose 1.077 ns after the CKIN rise of edge 4k - 1, so 0.59 ns before
edge 4k, and the d_cosim and dac bridges pass the codes about 27 ps later. The launch at edge 4k,
whose fine latch closes 0.69 ns after its pin at code 3, therefore takes the new code on transistors
and misses it in the model by 13 ps. As a check only, we set CODE_DELAY by hand to the loop deck's
-0.563 ns and computed the tt figures again on the copy of attempt 3, with the bench's own
model_trajectory and model_error: the model's corrections came on the transistors' cycles and the
figures were 5.1 and 8.8 %. The edit was not kept, because the model bench needs the figure of the
synthesized logic.

### Code timing of the comparison

Attempt 4 gives the model the loop deck's own code timing in the loop bench's comparison. The path
deck of the block runs already carries the transistor divider on ref, so it now saves clk_logic as
well, and its run entered at stage 63 gives logic_clock_s, the last clk_logic rise after the CKIN
rise whose ref fall clocked it. The bench hands offset_response logic_clock_s plus its bridge delay
of 27 ps, less a period, as the settle time of the codes against CKIN edge 4k. The model bench keeps
the 0.7 ns of the synthesized logic. Its path run now measures logic_clock_s as well, and with commit
bdd6e32 it met all six of its rows at tt (schematic, `signoff sim` of the model bench alone on the
cells of the working tree), with lock in 76 cycles at 300 and 600 MHz and no losses in the ramps.

| Corner | logic_clock_s, path run (ns) | clk_logic in the transistor runs (ns) | Codes at the line against CKIN edge 4k (ns) |
|---|---|---|---|
| tt | 1.066 | 1.076 | -0.574 |
| ss | 1.161 | 1.172 | -0.479 |
| ff | 1.003 | 1.010 | -0.637 |

The path runs are those of attempt 4 in the table above (schematic), 109, 153 and 130 CPU seconds at
tt, ss and ff. The transistor column is the median over the clk_logic rises after 5 ns in both start
runs of the CI run of 262f4be, which spread by under 2 ps. The path run reads 7 to 11 ps earlier than
the loop deck, and we have not traced why. With the transistor runs' 1.0755 ns in place of the path
run's figure, both tt figures came out the same to the digit.

With this timing every step of more than 4 ps in the model's trajectory comes on the same input cycle
as a step in the transistors' one, at every corner and on both sides, and model_agreement reads 5.1
and 8.8 % at tt, 0.9 and 3.2 % at ss, and 7.6 and 9.3 % at ff (late and early). ff hardly moves, because there the transistor leaf already moves by about 2 ps in the cycle
before a correction, which the code timing does not explain. The row is met at all three corners in
this re-read. The settling runs were not repeated, so the start codes and the corrections on the late
side are still those of the CI run, and the next CI run must confirm the figures.

## model_agreement at ff with the extracted fine section

The CI run of aedc6fe missed model_agreement at ff on the early side, 20.34 % against 20 (7.5 % on
the late side). We ran the same bench at ff on that commit, `signoff sim signoff/deskew.toml loop
--corner ff --out build/sim-agree-ff-base` (schematic, extracted fine section), and it gave the same
figures to the digit. The early run started at (30, 4), read early at every code up to (30, 7) and
rested at (30, 8), while the model rested at (30, 7). The leaf then differs by one fine step (7.5 ps)
for the last 32 cycles of the run, against a forced offset of 22.2 ps.

### Where the model read (30, 7)

The transistor runs' fb against ref, from the ref edge that each decision used, agrees with the
block figures at every code the runs held. A positive value is fb after ref.

| Code | Model (ps) | Transistor runs (ps) | Transistor decision |
|---|---|---|---|
| (30, 4) | -33.0 | -35.2 to -36.9 | early |
| (30, 5) | -25.2 | -25.9 to -26.0 | early |
| (30, 6) | -17.6 | -19.0 to -19.2 | early |
| (30, 7) | -9.9 | -9.8 to -9.9 | early |
| (30, 8) | -2.5 | -2.2 to -2.4 | inside |
| (30, 9) | +5.0 | +4.8 to +5.0 | inside |
| (30, 10) | +12.4 | +12.4 to +12.5 | late |
| (30, 13) | +34.6 | +32.3 to +34.6 | late |

The detector's block run put the early edge at -10.8 ps (window 19.5 ps about -1.0 ps), so the
model took (30, 7) as inside by 0.8 ps, where the loop deck's detector read it early three times.
The level was right and the edge was wrong. We checked the other candidates first, with hand runs
of model/blocks.py's decks, edited as listed, on the netlists of the same run (schematic, extracted
fine section, ff):

- Fine delays code by code. The fine deck with each code held for three launches, after four at
  code 0, gave every code within 0.15 ps of the run of one code a launch, and code 0 within 0.01 ps.
- The path at the code held. The path deck entered at stage 30 with fine 7 gave fb against ref at
  -9.85 ps with six launches before the measured one, against -9.93 ps from the block figures. With
  two launches before it the same deck gave -10.43 ps, because ref came out 1.0 ps slower. Entered
  at stages 12, 20, 30, 40 and 52 with fine 0, it moved fb against ref by -1.0 to +0.6 ps against
  the block figures. None of this moves (30, 7) past the edge.
- The detector with fb through the replica tree on the IP's supply, in place of the bench driver,
  moved the early edge by 0.1 ps and the late edge by 0.9 ps.
- The code timing only decides in which cycle a correction reaches the leaf. Every model correction
  came one cycle after the transistors' one, which is the comparison's own count (below).

The cause is the detector walk at the transistor runs' step of 8.33 ps. The block run takes each
cycle's offset from the walk (0.5 ps a cycle) and adds one median difference of the measured edges.
The measured fb edge leaves the walk by up to 1.3 ps, in a pattern that repeats every 15 cycles or
so as the fb edge slides across the step grid, and the detector decides on the simulated edge. Near
the early edge at ff the edges came 0.5 to 1.2 ps later than the walk. With a largest step of 1 ps
the departure is under 0.02 ps, and the edges lie where the measured offsets at 8.33 ps put them.

| Corner | Edge | Walk's offsets, 8.33 ps (ps) | Measured offsets, 8.33 ps (ps) | Walk at a 1 ps step (ps) |
|---|---|---|---|---|
| ff | early | -10.77 | -9.61 | -9.80 |
| ff | late | +8.73 | +8.65 | +8.70 |
| tt | early | -12.82 | -12.78 | -12.85 |
| tt | late | +11.18 | +11.15 | +11.16 |
| ss | early | -16.86 | -16.87 | -16.89 |
| ss | late | +14.14 | +14.03 | +14.63 |

The 8.33 ps columns come from the detector deck of model/blocks.py at each corner, and the 1 ps
column from the same deck walking 12 cycles across each edge with the largest step at 1 ps. All are
hand runs on the netlists of the ff run above, and the tt and ss headers were written by hand from
the corner's model sections, temperature and supply. A 1 ps edge lies halfway between the last offset on one
side and the first on the other, 0.5 ps apart. At ss the late edge at 1 ps lies 0.5 ps above both
8.33 ps figures, which is the step's effect on the circuit itself. The loop runs at 8.33 ps, so the
model keeps that step.

- Fix: detector_window takes each cycle's measured fb offset and puts each edge halfway between the
  nearest offsets on its two sides (model/blocks.py). A walk whose early, inside and late offsets
  overlap now fails. An edge moves by at most 0.11 ps at tt and ss and by 0.08 ps at the late edge
  at ff.

The same runs showed that every model correction reaches the leaf one input cycle after the
transistors' one, at cycles 12, 24, 36 and 48 from the release, on both sides. The events are the
same, and the count is not. The model's response starts at CKIN edge 4k of the logic edge that
releases the force, and the bench took the transistors' trajectory from the first CKIN edge after
the release mark. Since the divider steps on the rising ref edge, clk_logic rises 139 ps after edge
4k at ff, so that first edge after the mark is edge 4k + 1. Both trajectories show the same launch
as their first leaf edge with the forced codes, two and three cycles after their start.

- Fix: the bench starts the transistors' trajectory at the CKIN edge that lies logic_clock_s before
  the release's clk_logic rise (release_edge in benches/loop.py).

### Attempts

| Attempt | Change | ff (late, early) | Run | Source |
|---|---|---|---|---|
| before | window from the walk's offsets | 7.49, 20.34 | `signoff sim signoff/deskew.toml loop --corner ff --out build/sim-agree-ff-base` on aedc6fe | model against transistors |
| 1 | window from each cycle's measured fb offset | 7.46, 7.47 | blocks.json of that run with the window of 4d37830's detector_window from the same pd.txt (18.26 ps about -0.48 ps), in a copy of the run folder, and `benches/loop.py --again` of 4d37830 on the copy | model against the same transistor runs |
| 2 | attempt 1, and the transistors' trajectory from the CKIN edge of the release | 2.67, 3.51 | the same copy, `benches/loop.py --again` of d8a7e7f | model against the same transistor runs |
| 2, whole bench | the same | 2.67, 3.51 | `signoff sim signoff/deskew.toml loop --corner ff --out build/sim-agree-ff-final` on d8a7e7f | model against transistors |

In attempt 1 the settling presets, the settled codes and both start codes stayed as they were, so
the transistor runs are those the bench would make, and the model rests at (30, 8) on the early side
as the transistors do. The whole bench on d8a7e7f made the same runs and gave the same figures.
model_agreement is met at ff. tt and ss were not rerun.

The count alone, with the window of the walk's offsets, gives 2.68 and 19.29 %, so the early edge
is what missed the row, and the count adds 4 to 5 % on each side.

The settling runs put their fb 3.8 to 5.4 ps later than the block figures at every code they held
(early run 3.8 ps at (30, 7), late run 4.4 to 5.4 ps), with a transistor detector and the
behavioural line. We take it to be the adc bridge reading CKIN up to one step late, since the line
times every edge from that reading, but we have not checked it. It moves the settled codes, not the
comparison, since the start codes are placed from the block figures.

## Behavioural loop

`make loop-behavioural` locked at 600 MHz only after 344 input cycles (lock from reset allows 200)
and not at all at 300 MHz, where the run ended at 700 ns with fb 95.1 ps late. The cause was the
deck's TDC, not the logic.

- The TDC offset's reset value went from 0 to +3 steps with the first-cut blocks (commit df62ad3),
  fitted on the transistor TDC, whose start path holds the ring for about three line steps. In the
  deck, run reached the gating gate half a step after fb, so every reading came out about 2.5 steps
  high. The deck and logic of commit 22365f1 (offset 0) lock at 300 MHz after 54 input cycles,
  and those of df62ad3 do not lock.
- At 300 MHz fb came 1.383 ns after ref at code 0, an interval of 19.5 steps to the next ref. The
  first snapshot read count 1 and code 2, 22 steps with the offset, and the logic loaded (21, 16),
  about 300 ps late. The fine search spans only 16 fine steps and ended at (21, 0), still late, when
  TRACK was entered at 361 ns. TRACK then moved one fine step a decision, 40 ns apart at 300 MHz,
  and had reached (20, 5) when the run ended.
- With the stop time raised to 1.5 us the same deck locked at (19, 6) after 346 input cycles. On the
  way it raised lost at 708 ns, although lock had never been asserted, and locked 10 decisions after
  that, where 16 would have restarted it. From the end of the fine search TRACK therefore has 24
  decisions of one fine step, and we estimate that a reading more than about three steps high would
  restart each time on the same seed. A reading within a step of the interval stays far from that,
  so rtl/ is unchanged.
- The deck's run delay is now three steps, which puts the ring's first code edge 3.5 steps after fb,
  so a reading with the +3 offset rounds the interval as on transistors. At 600 MHz the first ref
  came 0.28 ns after fb, before run, and was not taken, as on the transistor TDC. Both runs read 19,
  loaded (18, 16) and locked at the first COARSE decision, after 54 input cycles at 300 MHz (-1.5 ps)
  and 52 at 600 MHz (-8.5 ps) in `make loop-behavioural` on commit 07ec5ad (behavioural deck), the
  deck's figures from before the offset. Hand runs of the deck at
  400 and 500 MHz locked after 76 and 78 input cycles.
- The deck's gating gate still switches in half a step both ways, so codes 0 and 9 last half a step
  each (about 1.06 and 0.44 steps on transistors) and readings on the rising wave (codes 10 to 17)
  can come out up to a step low. Both runs above read code 17.

## Operating point from reset

The loop bench now settles around the code that the model's start-up from reset locks to, forces
each side 3 fine steps outside the window and runs each transistor run through a decision in lock
(doc/loop.md). Its first run at tt, `signoff sim signoff/deskew.toml loop --corner tt` on commit
ff14583 (schematic), put the model's reset code at (19, 8). Both sides locked and rested, at
(19, 10) from (19, 13) and at (19, 9) from (19, 4), with phase_error 11.0 ps, jitter_pp 0.45 ps and
1.54 mW. model_error_pct came out at 30.9 % (late) and 27.3 % (early).

- The model's leaf error lay 10.6 to 12.5 ps late of the transistors' at every input cycle up to
  the last correction, on both sides. The late side locked one decision before the model, at
  (19, 10), and the early side one after it, because the transistors read (19, 8) early. The block runs were made with the largest step at 1/100 of
  a period, the transistor runs now at 1/200. We ran the block runs' path deck at tt again at
  1/200 (model/blocks.py `run_path` by hand in a scratch folder, on the netlists of that run). The
  line came out 0.5 ps a stage shorter: 3.5 ps at coarse 4, 10.3 ps at coarse 19 and 31.3 ps at
  coarse 63. With inbuf (+1.8 ps), refbuf (+2.2 ps), the receive tree (-2.8 ps) and the replica
  (-1.3 ps), the leaf moves by -11.4 ps at coarse 19, which is the offset seen. At coarse 3 and 4,
  where the bench used to settle, the same step moves leaf and fb by about 5 ps, as the open-loop
  probe runs above showed.
- The block runs (`POINTS_PER_CYCLE` of model/blocks.py) now take the transistor runs' step of a
  period over 200, and with them the settling runs. This roughly doubles the CPU time of the block
  runs of the loop and model benches and of the settling runs. The model's start-up from reset at
  tt then locked at (19, 10) after 100 input cycles, against (19, 8) after 76 with the block runs
  at 1/100 (model_reset of the two loop bench runs at tt), so the model bench's lock_time_600 will
  move with it.

## First decision after the counter preset

With the code timing of the deskew configuration (the logic's outputs 1.0 ns after clk_logic at ss)
and the divider stepping on the rising ref edge, the first decision after the counter preset read
a stale sample at ss. In the CI run of a91cfe2 (schematic, ss) the early settling run started at
(21, 8), 56 ps early by the block delays, and its first decision read late, moved to (21, 7), read
early, and asserted lock on the two alternating decisions. The retimed sample that the first
decision used was taken one logic cycle after TRACK was entered, from a ref edge whose fb edge was
launched about 0.7 ns before the forced codes reached the latches (the path is about 5 ns at
coarse 21), so it still carried the drained line's late. The transistor runs start the same way,
so that run's loop benches were stopped before their first decision.

- Fix: the update counter is preset to 1, not 0, so the first decision comes one logic cycle later
  (COUNTER_PRESET in benches/loop.py, passed to loop_top and settle_top, and the model's offset
  response takes the same preset). The same settling run at ss on 9f57b11 read early at its first
  decision and moved to (21, 9).
- In service the counter is never preset: U = 3 leaves three logic cycles after each code change,
  which covers the 1 ns clock-to-output and the 5 ns path at ss.
- The bench's own parser then failed the same runs at tt (loop bench of 9f57b11, tt): it took the
  first logic cycle after the counter preset as the first decision, found no code move there and
  gave right_sign 0 on both sides, so locked read 0 although both sides locked and rested. The
  first decision is now the first DECIDE line after the preset (0713f82); the runs of 9f57b11 read
  again with `--again` give locked 1 at every corner.
