# Delay path notes

## Design

The path is dsk_inbuf, the 64-stage coarse line (dsk_line), the fine section (dsk_fine) with its tag FIFO (dsk_handoff), and dsk_outbuf. Every stage is an entry NAND on cki and the latched select, followed by two equal chain NANDs. The first chain NAND (A) inverts chin with its second input tied high, and the second (B) takes node a on the same pin and the entry output on the other. Both carry the chain signal on the top nMOS, and node a carries a copy of the freeze latch data gate (MPX, MNX) so that A and B see the same load. A rising and a falling edge therefore cross one fall and one rise of equal gates in every stage.

The idle level of every chain node is low. While cki is low every entry output is high, so the whole line rests low whatever the select, and a select change while cki is low cannot cut or add an edge. The far end of the line is tied to VSS for the same reason. ckd rises one line delay after cki rises, in phase with cki.

The select latch is a clocked inverter with a clocked hold loop, transparent while cki is low. It puts two minimum gates on cki and two on ckib. The hold loop is clocked rather than weak because a weak keeper made a first freeze latch take about 500 ps to follow d at ss (see below).

Each line stage carries a tap load cell (dsk_path_tap) on its output in place of a full dsk_freeze with g tied low. The cell holds the freeze latch data devices only, with their drains at the rails, which is what the latch input looks like while g is low. This saves ten devices a stage, 640 in the line.

## Stage step

Measured on a chain of eight stages, each with a dsk_freeze on its output (hand-run deck, schematic):

| Corner | Step, ps |
|---|---|
| tt, 1.2 V, 25 C | 94 |
| ss, 1.14 V, 125 C | 136 |
| ff, 1.26 V, -40 C | 67 |

Rise and fall steps agree within 0.3 ps at every corner. In the full path the step is larger, because the 64 entry gates and select latches load cki and ckib and the wire estimates are in.

## Fine code and hand-off tag

The fine section is four equal inverters. The 16 code loads sit on the first two nodes, even bits on n1 and odd bits on n2, so each edge direction sees one loaded fall and one loaded rise. Every load is an nMOS gate (0.45/0.45 um) on the chain node whose source and drain are driven by the inverted code latch output (sb). With the bit on, sb is at VSS and the gate capacitance loads the node. With the bit off, sb is at VDD and no channel can form, so only the overlap and depletion capacitance remain. No node floats, so the first edge after a code change already sees the new load.

Each code bit is held by a latch that loads either fine or next, chosen by the tag. The latch window is open while ckd is low, so a code change lands before the next rising edge reaches the fine section. Note that the falling edge of the cycle in which the code changes can see part of the new code. This moves that one falling edge by at most the code change (one fine step in tracking), and the rising edges the loop aligns are not affected.

The tag FIFO has eight one-bit slots and two Johnson counters of four flops:

- The write pointer advances on every rising edge of cki. Slot j is transparent while cki is low and the write pointer is at j, so it holds the handoff level sampled at the same cki rise that latches the selects for that edge.
- The read pointer advances on every rising edge of ckd. From the rise of ckd edge k-1 to the rise of ckd edge k it selects slot k, and the fine latches load next when that slot holds 1 and fine when it holds 0. The pointer settles while ckd is high, and the tag is valid for the whole low phase in which the latches are open.
- tagreset (active high, level sensitive, asynchronous) holds both pointers at slot 0. It does not clear the slots, since each slot is written before its edge reads it.

The pairing holds only while every cki rise launches an edge. With all selects low cki still runs and the write pointer still advances, but no edge reaches ckd, so the two pointers drift apart. The logic must therefore assert tagreset after every interval with all selects low, once the line has drained, and keep it asserted until the update that sets a select again. It may be released in that same update, because the pointers leave slot 0 only at the next cki rise, which is also the first launch. The FIFO covers up to eight edges in flight, that is a line delay of up to seven input periods.

Outside a hand-off the fine code acts on every edge that reaches the fine section after the change, including edges launched before it. In tracking the loop moves the fine code by one step outside a hand-off, so this is one fine step on at most four edges in flight. The binary search at start-up makes larger jumps and is followed by a settling interval.

The load gate size (0.45/0.45 um) was set on a hand-run deck of inbuf, four stages, dsk_fine and outbuf, which gives spans of 1.43 (tt), 1.33 (ss) and 1.56 (ff) coarse steps on rising edges, with rise and fall within 2 ps at tt. The line bench figures are below.

## Line bench

`signoff sim signoff/deskew.toml line --corner C --samples 0` (schematic, 600 MHz, 41 input cycles). The bench launches at sel0 (fine 0, then 5), sel32 and sel33 at fine 0, sel32 at fine 16, a hand-off to sel33 with next 5 held for 8 cycles, fine 5, and sel63 at fine 5. The range is taken between sel0 and sel63 at the same fine code, and the hand-off jitter is the peak-to-peak delay of launches 17 to 31 (six before the hand-off, eight under the tag and seven after).

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ns | 7.13 | 10.26 | 5.07 |
| coarse_step_ps | 112.7 | 163.1 | 82.7 |
| fine_step_ps | 10.19 | 13.40 | 7.75 |
| fine_span_steps | 1.447 | 1.315 | 1.499 |
| K that fits (coarse step over fine step) | 11 | 12 | 11 |
| handoff_jitter_pp_ps (K = 11) | 9.3 | 28.6 | 2.6 |
| min_delay_ns | 0.822 | 1.176 | 0.585 |
| power_mw (sel32, fine 16) | 0.60 | 0.54 | 0.69 |

The ff run predates the move from launch 16 to launch 17 in the span and jitter measures, so its span and fine step are worked out from launch 17 of that run (launch 16 gives 1.486 coarse steps). A run takes 7.8 minutes at tt and about 10 at ss.

The hand-off jitter is almost all the difference between one coarse step and K fine steps. At ss K = 11 is one step short, and the jump of about 25 ps is the residue that the loop's K correction removes.

## Duty cycle

`signoff sim signoff/deskew.toml duty --corner C --samples 0` (schematic, sel63, fine 16, 600 MHz):

| Corner | ckout duty, % | CKIN pin duty, % |
|---|---|---|
| tt | 54.0 | 50.4 |
| ss | 61.0 | 50.5 |
| ff | 55.7 | 50.2 |

The duty row (45 to 55%) is missed at ss and ff. The fine section is now symmetric (rise and fall spans within 2 ps at tt and ss on the hand-run deck), so the error sits in the line, where falling edges come out about 60 ps (tt) to 175 ps (ss) later than rising ones at sel63. That is about 1 ps (tt) to 2.7 ps (ss) a stage. A rising edge crosses every node a falling and every chout rising, and a falling edge the reverse, so any load difference between a and chout, or a strength difference between the single pMOS and the two-high nMOS stack, adds up over the stages. The old fine section pushed the other way by about 6% at fine 16 at tt, which is why the earlier tt figure was 47.5%. The stage has not been corrected yet.

## Failures met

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
- duty bench at ss and ff (new fine section): 61.0% and 55.7%, over the 55% limit. Cause and fix are in the section Duty cycle. Not fixed yet.
