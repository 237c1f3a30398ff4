# Deskew DLL datasheet

The deskew DLL aligns the clock at the receive flops of a die-to-die link with the
forwarded clock CKIN at the IP's pin. CKIN (300 to 600 MHz, 50 % duty) is buffered,
delayed by a 64-stage entry-point NAND line and a fine section of 16 switched MOS
loads, and drives the receive clock tree. A replica of that tree closes the loop, and a
bang-bang window detector compares its output (fb) with the buffered pin (ref). The
control logic, clocked at CKIN/4, seeds the coarse code from a cyclic TDC at start-up,
searches the fine code, and then tracks. The process is IHP SG13G2 with sg13_lv devices
at 1.2 V (1.14 to 1.26 V), -40 to 125 C.

## Pins

| Pin | Dir | Notes |
|---|---|---|
| CKIN | in | forwarded clock, 300 to 600 MHz, about 30 fF (refbuf) plus the input buffer |
| CKOUT | out | output buffer, drives the receive tree input and the replica input |
| VDD, VSS | supply | core, 1.2 V; 20 pF of kit MIM decoupling inside the IP |
| VDDT | supply | receive tree alone, tied to VDD |
| rst_n | in | asynchronous assertion, synchronised release |
| clk_logic | out | logic clock, CKIN/4 from the divider, the register port's clock |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 3, 8, 1 and 8 bits, synchronous to clk_logic |
| lock, lost, cal_error | out | status, synchronous to clk_logic |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.14 | 1.20 | 1.26 | V |
| VDDT | equal to VDD | equal to VDD | equal to VDD | V |
| Junction temperature | -40 | | 125 | C |
| CKIN frequency | 300 | | 600 | MHz |
| CKIN duty cycle | | 50 | | % |
| CKIN edge at the pin, 20 to 80 % | 38 | | 127 | ps |
| clk_logic frequency (CKIN/4) | 75 | | 150 | MHz |

The sign-off corners are tt (1.20 V, 25 C), ss (1.14 V, 125 C, slow passives) and ff (1.26 V, -40 C,
fast passives). The control logic is timed on the kit's Liberty corners, slow (1.08 V, 125 C),
typical (1.20 V, 25 C) and fast (1.32 V, -40 C), which lie outside the supply range at both ends.

## Supplies

| Supply | Feeds | Current at 600 MHz, tt |
|---|---|---|
| VDD | input buffers, line, fine section, output buffer, replica tree, detector, retime flops, divider, TDC, 20 pF of MIM decoupling | 1.33 mA (1.60 mW) in lock, logic excluded (loop bench, transistors with dsk_fine extracted, CI run of cab8356) |
| VDD | control logic (standard cells) at 150 MHz | 3.7 mA (4.45 mW) with every input quiet, 8.7 mA (10.5 mW) with OpenSTA's default activity, typical Liberty corner (flow bench on the routed layout, CI run of cab8356) |
| VDDT | receive tree only, tied to VDD | set by the receive tree |

VDDT must be tied to VDD. It is a pin of its own only so that the receive tree's current stays out
of the IP's figure; it is the VDD rail, not a second supply. The loop aligns the replica leaf, on VDD,
with the CKIN pin, and the receive leaf, on VDDT, follows the pin only while the two are equal: a
difference between them moves the receive leaf against the replica leaf, and the loop can't see it.
The phase-error figures under Performance hold only with VDDT tied to VDD; in the runs behind them
VDDT is a source at the corner's VDD.

## Operation

After reset the logic drains the line (every entry select low for three logic cycles,
with the hand-off tag pointers reset in the third) and sets the line to its minimum. The
TDC then measures the time from a feedback edge to the next two reference edges in line
steps, and the logic loads the reading less one as the coarse code with the fine code at
16. Up to three coarse decisions and a five-step binary search of the fine code follow,
and the loop enters tracking.

In tracking, one decision is taken every U logic cycles (U = 3 by default, and never
less). The fine code moves by one step towards the window, and nothing moves inside it.
At either end of the fine range the logic hands off into the coarse line: an up hand-off
(coarse + 1) removes K_up fine steps and a down hand-off (coarse - 1) adds K_down, 11 each
by default. K correction is on from reset: after a hand-off made in lock, the logic counts
the decisions up to the next exit from the window and moves K_up or K_down by one when the
edge missed by more than half a fine step, because the fine steps in a coarse step range from
about 10.1 at ff to 11.2 at ss. A one-bit tag, written with each edge that enters the line and
read when that edge leaves it, makes the new fine code act on exactly the first edge launched
with the new coarse code.

The logic clock is CKIN/4 from a Johnson counter stepped on the rising edge of the buffered
pin, so it rises a few tens of picoseconds before the cki edge that follows. The codes must
reach the line's select and fine latches after the logic's clock-to-output, between two cki
rises with the latches' setup and hold to spare. The routed logic's latest code reaches the line's
ports 0.53, 0.78 and 1.21 ns after clk_logic at the fast, typical and slow Liberty corners (clock
tree, flop and output buffer; flow bench on the routed layout in the CI run of cab8356), and the model and loop benches take 0.56, 0.81 and 1.26 ns at ff, tt
and ss. The flow holds every code inside the latch window at both Liberty corners.

Lock is asserted on an in-window decision or on two alternating out-of-window
decisions. A run of same-direction decisions as long as the loss count (8 by default)
raises lost, and tracking goes on. If the window is not regained within 16 more
decisions, the logic restarts from reset. cal_error is raised only at start-up, for a
missing feedback edge (both TDC snapshots read zero), a TDC reading outside the line, or a
search that ends outside the window with the coarse code at its limit. The codes are then
held.

A force, a restart and a fall of enable from any running state go through the same
drain before new codes reach the line, so no edge in flight is merged with another or
paired with the wrong tag.

## Registers

The register port is synchronous to clk_logic (CKIN/4). A write takes effect at the
next logic clock edge, and the register flops are reset by the raw rst_n, so writes in the
first two cycles after release are kept.

The port's timing is that of the logic's flow constraints, against the clock edge at the logic's
registers. That edge follows the clk_logic pin by the logic's clock tree, 0.45, 0.64 and 0.95 ns
at the fast, typical and slow Liberty corners (flow bench on the routed layout in the CI run of
cab8356). The host clocks its side of the port from clk_logic.

| Signal | Requirement or guarantee | Value |
|---|---|---|
| reg_addr, reg_wdata, reg_write, rst_n release | setup before the register clock edge | 4.67 ns at 150 MHz (the period less 2.0 ns) |
| reg_addr, reg_wdata, reg_write, rst_n release | hold after the register clock edge | 0 ns |
| reg_rdata, lock, lost, cal_error | valid after the register clock edge | at most 4.67 ns at 150 MHz |
| reg_rdata, lock, lost, cal_error | held after the next register clock edge | 0 ns |

| Addr | Name | Field | Reset | Meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable | 1 | low goes through the drain to idle, with the line at its minimum |
| 0 | CTRL | [1] restart | 0 | drain and TDC start-up, clears itself |
| 0 | CTRL | [2] hold | 0 | stops decisions, codes held |
| 0 | CTRL | [3] force | 0 | applies COARSE and FINE after a drain; when cleared the loop tracks from them without calibrating |
| 0 | CTRL | [4] page | 0 | selects K_up or K_down at 5, the reading at 6 and the half of 7 |
| 0 | CTRL | [5] K correction | 1 | adjusts K_up and K_down by up to 3 after each hand-off made in lock |
| 1 | STATUS | [0] lock, [1] lost, [2] cal_error, [3] hand-off, [6:4] state | | read only |
| 2 | COARSE | [5:0] | 0 | write sets the forced code, read gives the live code |
| 3 | FINE | [4:0] | 0 | write sets the forced code (over 16 taken as 16), read gives the live code |
| 4 | UPDATE | [3:0] U | 3 | logic cycles between decisions; a write below 3 is stored and read back as 3 |
| 4 | UPDATE | [7:4] loss count | 8 | same-direction decisions that drop lock, 0 acts as 16 |
| 5 | KRATIO, page 0 | [4:0] K_up | 11 | fine steps removed on an up hand-off |
| 5 | KRATIO, page 1 | [4:0] K_down | 11 | fine steps added on a down hand-off |
| 6 | TDC, page 0 and 1 | [7:0] | 0 | first and second reading, read only |
| 7 | TDCCFG, page 0 | [4:0] steps a turn, [7:5] offset | 0x71 (17, +3) | TDC decode |
| 7 | TDCCFG, page 1 | [5:0] minimum start code | 0x0C | a first reading below it takes the second |

Every write of CTRL sets K correction from bit 5, so a host that only enables or
releases the loop should write 0x21 rather than 0x01 to keep it. Clearing the bit also
clears what was learnt.

A U below 3 is refused because a decision would then use a detector sample taken before
the last code change reached the feedback edge, and the loop would cycle over two or three
steps.

## Performance

The fine section is drawn, and the line, duty, pd, latch, noise, model and loop benches simulate its
extracted netlist (capacitance only). Every other block is simulated from its schematic. The figures
come from the sign-off inside `.ci/run` on a clean clone of commit cab8356. "line", "duty" and the like
name the benches, "model" the loop model with block figures of the same run.

| Parameter | Condition | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| Delay range above the minimum | sel63 against sel0 | 6.64 ns | 9.25 ns | 4.92 ns | >= 3.4 ns | line |
| Fine span | sel0 | 1.48 steps | 1.44 steps | 1.57 steps | >= 1.25 steps at ss | line |
| Output move at a hand-off | 600 MHz, K_up = K_down = 11, worse direction | 4.8 ps pp | 17.0 ps pp | 7.8 ps pp | <= 50 ps | line |
| Fine DNL | codes 0 to 16, extracted layout | 0.091 | 0.221 | 0.082 | <= 0.5 | fine |
| Output duty cycle | 600 MHz, longest setting | 50.4 % | 50.0 % | 49.8 % | 45 to 55 % | duty |
| Output duty cycle, 20 mismatch samples | tt and ss | 47.47 to 53.29 % | 45.40 to 54.75 % | | 45 to 55 % | duty |
| Random jitter of line, fine section and outbuf | longest setting, estimate | | 3.64 ps rms | | <= 4 ps rms | noise |
| Output edge outside the two codes' delays | codes moved across the ckd rise, tracking step and hand-offs | 16.5 ps | 29.8 ps | 11.8 ps | <= 2 ps | latch |
| TDC error with the register values 17, +3 | every code of both snapshots | 0.89 steps | 0.99 steps | 0.94 steps | <= 1 step | tdc |
| Detector window | | 23.8 ps | 31.2 ps | 17.9 ps | 9 to 34 ps | pd |
| Detector window, narrowest of 20 mismatch samples | | 17.2 ps | | | >= 13.5 ps | pd |
| refbuf against fbbuf | 38 to 127 ps input edges | 7.7 ps | 9.7 ps | 2.1 ps | | refbuf |
| Code arrival margin at the line's latches | 600 MHz | 228 ps | 150 ps | 272 ps | >= 0 | model |
| Code arrival margin at the line's latches | 300 MHz | 592 ps | 607 ps | 580 ps | >= 0 | model |
| Retime margin after the retime flops' hold | | 147 ps | 216 ps | 107 ps | >= 0 | model |
| Lock from reset | 300 MHz, 600 MHz, input cycles | 76, 76 | 76, 52 | 64, 64 | <= 200 | model |
| Lock losses in a -40 to 125 C ramp in 1 ms | 300 and 600 MHz, both directions, fine section and detector at their own temperature ratios | 0 | 0 | 0 | 0 | model |
| Closed loop locked | each side, from 3 fine steps outside the window | 1 | 1 | 1 | 1 | loop |
| Static phase error, CKIN pin to receive leaf | larger of the two sides | 11.1 ps | 20.4 ps | 7.4 ps | <= 40 ps | loop |
| Resting error, bound | window and centre moved by the path offset | -15.4 to +8.0 ps | -20.1 to +9.9 ps | -11.2 to +5.7 ps | | loop |
| Resting error, the two runs | late and early side | +5.7, -11.1 ps | -1.0, -20.4 ps | +0.1, -7.4 ps | | loop |
| Error peak to peak in lock | no noise sources | 0.51 ps | 0.63 ps | 0.37 ps | <= 50 ps | loop |
| Model against transistors | response to a forced 3-step offset | 3.4 % | 2.7 % | 2.0 % | <= 20 % | loop |
| Supply power, VDD | 600 MHz, in lock, logic excluded | 1.60 mW | 1.44 mW | 2.03 mW | <= 6 mW at tt | loop |

The loop rests where fb first enters the detector's window, so the receive leaf can rest anywhere
between the window's two edges, moved by the path offset between the leaf and the detector's view
(refbuf against fbbuf and the receive tree against the replica, -2.6 ps at tt in the runs).
The bound above is that range at each corner; the two runs' resting points lie inside it. The
peak-to-peak error comes from transients without noise sources; the random jitter is a separate
estimate from .noise at the switching point of each gate and the edge slopes.

The power figure covers the whole IP on VDD, replica tree included, and leaves out the receive
tree (VDDT) and the control logic. The logic's power comes from its flow, below.

The TDC reads nine phase bits a snapshot, the gating stage's tap among them, so a ring turn
has 18 codes.

Refbuf against fbbuf at ss misses its limit, and so does the output edge with codes moved across the
ckd rise, on the fall of the last old-code launch in a down hand-off. Both are listed in
`signoff/pending` with their causes and attempts.

The fine section is drawn in one row of 95.7 by 7.9 um (754 um2) with 140.8 fF of wiring in its
extraction (signoff run of the fine section's configuration in the CI run of cab8356). Its ports are
labelled on metal inside the cell (doc/fine.md).

### Figures

Each plot names its run in its footer. All four come from the CI run of cab8356.

![Delay against code](plots/delay_codes.png)

Delay against coarse and fine code at tt, ss and ff, from the model bench's block runs (fine section
extracted, the line from its schematic; `make plots`). The coarse line steps by 104.8, 146.4 and
77.2 ps, and the fine section by 9.71, 12.83 and 7.55 ps (1.48, 1.40 and 1.57 coarse steps).

![Lock from reset](plots/model_lock.png)

Lock from reset in the loop model around dll_ctrl at 300 and 600 MHz, each corner with its own block
figures (model; `make plots`). Lock comes after 76 and 76 input cycles at tt, 76 and 52 at ss and 64
and 64 at ff.

![Lock transient](plots/lock_transient.png)

The loop bench at tt: the settling runs with a behavioural line, then the two transistor runs from 3
fine steps outside the window (transistors, dsk_fine extracted; `doc/plots/plot_loop.py` on the
loop bench's folder).

![Random jitter by source](plots/jitter_by_source.png)

Random jitter at ss and the longest setting by gate and noise source, an estimate from .noise at
each gate's switching point and the edge slopes (dsk_fine extracted, and its schematic hatched
beside it; `doc/plots/plot_noise.py` on the noise bench's folder).

## Control logic

dll_ctrl goes through the kit's stock OpenROAD flow (`make flow`, doc/notes/flow.md), and the flow
bench times the routed layout with its extracted parasitics at each Liberty corner alone, with a 5 %
derate. The figures below come from the flow bench in the CI run of cab8356.

| Figure | slow (1.08 V, 125 C) | typical (1.20 V, 25 C) | fast (1.32 V, -40 C) |
|---|---|---|---|
| Setup slack, ns | 0.196 | 0.614 | 0.856 |
| Hold slack, ns | 0.068 | 0.033 | 0.019 |
| Codes at the line's ports after clk_logic, earliest to latest, ns | 0.94 to 1.21 | 0.59 to 0.78 | 0.41 to 0.53 |
| Power at 150 MHz, OpenSTA's default activity, mW | 8.27 | 10.50 | 13.21 |
| Power at 150 MHz, every input quiet, mW | 3.53 | 4.45 | 5.55 |

The routed block has 3406 cells in 46256 um2 of cell area at 33 % utilisation, with no violation
after detailed routing. Three clock gates stop the clock of 150 of its 291 flops while they can't
change (the register block, the TDC readings and the decision counters). The 96 code flops and their
tree stay on the ungated clock, so that the codes' launch keeps its place in the latch window. The
quiet power is nearly all clock, in the flops' clock pins and the tree. OpenSTA takes the decision
gate's enable as high most of the time, so the quiet figure counts nearly the whole clock. The plan
budgeted 0.5 mW for the logic, and that is not met (pending list, logic_power).

## Integrating the receive tree

The loop aligns the replica leaf, through fbbuf, with the CKIN pin, through refbuf. The receive
leaf follows only as far as the receive tree matches the replica, so the receive tree must be
built as the replica (dsk_tree) is modelled:

| Stage | First inverter, n / p width (um) | Second inverter, n / p width (um) | Trunk after it |
|---|---|---|---|
| 1 | 1.0 / 2.0 | 5 / 12.5 | 400 um |
| 2 | 2 / 5 | 4 / 10 | 200 um |
| 3 | 3 / 7.5 | 6 / 15 | 100 um |
| 4 | 4 / 10 | 8 / 14 | 50 um, to the leaf |

- Every trunk is Metal3, 0.4 um wide (about 0.22 ohm/um and 0.2 fF/um).
- The last buffer's output pMOS is 14 um rather than 2.5 times its nMOS, so the leaf rises as slowly
  as the CKIN pin under refbuf's load. The receive tree must use the same cell (dsk_tbuf16).
- The leaf carries 32 flop clock pins, each the clock inverter of a kit dfrbp flop (0.74 um nMOS,
  1.12 um pMOS).
- The receive leaf also carries a dummy equal to fbbuf's input (a copy of dsk_refbuf with its output
  left open), because the replica leaf drives fbbuf. dsk_rxtree is the receive tree with this dummy.
  Without it the receive leaf sits about 4 ps early of the replica leaf at tt.
- VDDT must be tied to VDD (Supplies): the replica runs on VDD, so the receive leaf follows the CKIN
  pin only while VDDT equals VDD, and the phase-error figures under Performance hold only then.
