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

Rise and fall steps agree within 0.3 ps at every corner. At ff the range of 63 steps is about 4.2 ns.

## Fine code and hand-off tag

The fine section is four equal inverters. Switched loads (an nMOS switch and an nMOS gate capacitor) sit on the first two nodes, even bits on n1 and odd bits on n2, so each edge direction sees one loaded fall and one loaded rise. Each code bit is held by a latch that loads either fine or next, chosen by the tag. The latch window is open only while both ckd and the fine output are low, so a code change lands after the falling edge has left the fine section and before the next rising edge arrives. Both edges of one clock cycle therefore see the same code.

The tag FIFO has eight one-bit slots and two Johnson counters of four flops:

- The write pointer advances on every rising edge of cki. Slot j is transparent while cki is low and the write pointer is at j, so it holds the handoff level sampled at the same cki rise that latches the selects for that edge.
- The read pointer advances on every falling edge of ckd. From the fall of ckd edge k-1 to the fall of ckd edge k it selects slot k, and the fine latches load next when that slot holds 1 and fine when it holds 0.
- tagreset (active high, level sensitive, asynchronous) holds both pointers at slot 0. It does not clear the slots, since each slot is written before its edge reads it.

The pairing holds only while every cki rise launches an edge. With all selects low cki still runs and the write pointer still advances, but no edge reaches ckd, so the two pointers drift apart. The logic must therefore assert tagreset after every interval with all selects low, once the line has drained, and keep it asserted until the update that sets a select again. It may be released in that same update, because the pointers leave slot 0 only at the next cki rise, which is also the first launch. The FIFO covers up to eight edges in flight, that is a line delay of up to seven input periods.

## Duty cycle

`signoff sim signoff/deskew.toml duty --corner tt --samples 0` (schematic, sel63, fine 16, 600 MHz) gives a ckout duty of 47.5% for 50.4% at the CKIN pin. The systematic error of about 3% (about 50 ps between the rising and the falling path delay) is over the 1% that the plan allows. The chain stages are symmetric by construction, so the error sits in the inverters outside the chain (inbuf, the entry gate, the fine section and outbuf) and has not been located yet.

## Failures met

- dsk_freeze, hand-run freeze deck at ss: a weak keeper (0.15/1 um) fought the two series data devices, and q took about 500 ps to follow d. The hold loops of dsk_freeze and of the select latch are now clocked inverters, after which q follows within the 300 ps checked.
- dsk_fine, line bench at tt: two transistors shared a name (the chain inverter F1 and the code switch of bit 1), and ngspice stopped with "device already exists". The code switches are now named FS and NS.
- line bench at tt: the bench supply node was named vdd, the same as the corner's .param, and inside dsk_path the supply of every cell became a separate node named {vdd}, so the whole path sat at 0 V and no output edge was found. The bench supply node is now named supply.
- line bench at tt: the first schedule jumped from sel63 straight to sel32 with edges in flight. The edges launched at sel32 overtook the last sel63 edges and merged with them at ckd, so output edges were lost and every later per-edge delay was paired with the wrong input edge (a coarse step of 246 ps and a hand-off of 206 ps pp were reported). Only min_delay_ns (0.741 ns) and range_ns (7.40 ns) of that run came before the jump. The schedule now drains the line for seven cycles after sel63, with tagreset asserted, and counts the missing launches in the edge pairing. Note that the loop never jumps the code by more than one step with edges in flight.
- duty bench at tt: the operating point of the whole path did not finish in ten minutes, because of the many bistable latches. Both benches now start the transient with uic, from all nodes at 0 V, and the first two input cycles settle the latches while tagreset is asserted.
