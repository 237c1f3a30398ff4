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
| VDDT | supply | receive tree alone |
| rst_n | in | asynchronous assertion, synchronised release |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 3, 8, 1 and 8 bits, synchronous to the logic clock |
| lock, lost, cal_error | out | status |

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
by default. A one-bit tag, written with each edge that enters the line and read when that
edge leaves it, makes the new fine code act on exactly the first edge launched with the
new coarse code.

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

The register port is synchronous to the logic clock (CKIN/4). A write takes effect at the
next logic clock edge, and the register flops are reset by the raw rst_n, so writes in the
first two cycles after release are kept.

| Addr | Name | Field | Reset | Meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable | 1 | low goes through the drain to idle, with the line at its minimum |
| 0 | CTRL | [1] restart | 0 | drain and TDC start-up, clears itself |
| 0 | CTRL | [2] hold | 0 | stops decisions, codes held |
| 0 | CTRL | [3] force | 0 | applies COARSE and FINE after a drain; when cleared the loop tracks from them without calibrating |
| 0 | CTRL | [4] page | 0 | selects K_up or K_down at 5, the reading at 6 and the half of 7 |
| 0 | CTRL | [5] K correction | 0 | adjusts K_up and K_down by up to 3 after each hand-off made in lock |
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

A U below 3 is refused because a decision would then use a detector sample taken before
the last code change reached the feedback edge, and the loop would cycle over two or three
steps.

## Performance

Schematic figures (no block is drawn yet). "CI" is the `signoff run` inside `.ci/run` on
a clean clone of commit 3a6e8d6, and "loop" the loop bench at tt
(`signoff sim signoff/deskew.toml loop --corner tt`) on the decks of commit 61784c7. `.ci/run`
on a clean clone of commit 6f70a94 gave the same worst figure of each row and the same
loop figures.

| Parameter | Condition | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| Delay range above the minimum | sel63 against sel0 | 7.13 ns | 10.26 ns | 5.07 ns | >= 3.4 ns | CI, line |
| Minimum delay, CKIN pin to CKOUT | sel0, fine 0 | 0.82 ns | 1.18 ns | 0.58 ns | | CI, line |
| Coarse step | mid code | 112.7 ps | 163.1 ps | 82.7 ps | | CI, line |
| Fine span | mid code | 1.45 steps | 1.31 steps | 1.50 steps | >= 1.25 at ss | CI, line |
| Fine step | | 10.2 ps | 13.4 ps | 7.7 ps | | CI, line |
| Output move at a hand-off | 600 MHz, K = 11 | 9.3 ps pp | 28.6 ps pp | 2.6 ps pp | <= 50 ps | CI, line |
| Output duty cycle | 600 MHz, longest setting | 54.0 % | 61.0 % | 55.7 % | 45 to 55 % | CI, duty |
| Output duty cycle, 20 mismatch samples | tt | 48.1 to 58.9 % | | | 45 to 55 % | CI, duty |
| TDC error after the fit | 20 intervals over 3.33 ns | 0.86 steps | 0.88 steps | 0.92 steps | <= 1 step | CI, tdc |
| TDC steps a turn, offset | fitted | 16.8, 3.3 | 16.6, 3.4 | 17.0, 3.1 | reset 17, +3 | CI, tdc |
| Detector window | | 21 ps | 28 ps | 15 ps | | CI, pd |
| Tree leaf edge against CKIN edge | 20 to 80 % | 4.8 ps | 9.5 ps | 6.0 ps | <= 20 ps | CI, tree |
| refbuf against fbbuf | 38 to 127 ps input edges | 9.4 ps | 11.1 ps | 1.1 ps | <= 8 ps | CI, refbuf |
| Closed loop at 600 MHz: locked | preset 4 fine steps off, each side | 1 | not run | not run | 1 | loop |
| Static phase error, CKIN pin to leaf | larger of the two sides | 17.4 ps | not run | not run | <= 40 ps | loop |
| Error peak to peak over 16 cycles | no noise sources | 0.27 ps | not run | not run | <= 50 ps | loop |
| Supply power, VDD | 600 MHz, in lock | 1.17 mW | | | <= 6 mW | loop |
| Settling from the preset | late side, early side | 64, 52 cycles | | | | loop |

The closed-loop figures at tt come from the loop bench, which CI runs on every landing;
at ss and ff the whole loop is not run yet. From the late side the loop rests 7.7 ps early
of the CKIN pin, from the early side 17.4 ps early: the detector's window of two fine steps
sits about 10 ps early of zero, and the larger magnitude is the figure. The peak-to-peak
error comes from a transient without noise sources; random jitter needs the noise bench,
which is not built yet.

The duty cycle at ss and ff and under mismatch, the refbuf match and the detector under
mismatch miss their limits. These rows are listed as unmet in `signoff/pending`, with
the cause that is known so far.

## Integrating the receive tree

The loop aligns the replica leaf, through fbbuf, with the CKIN pin, through refbuf. The receive
leaf follows only as far as the receive tree matches the replica, so the receive tree must be
built as the replica (dsk_tree) is modelled:

| Stage | First inverter, n / p width (um) | Second inverter, n / p width (um) | Trunk after it |
|---|---|---|---|
| 1 | 1.0 / 2.0 | 5 / 12.5 | 400 um |
| 2 | 2 / 5 | 4 / 10 | 200 um |
| 3 | 3 / 7.5 | 6 / 15 | 100 um |
| 4 | 4 / 10 | 8 / 20 | 50 um, to the leaf |

- Every trunk is Metal3, 0.4 um wide (about 0.22 ohm/um and 0.2 fF/um).
- The leaf carries 32 flop clock pins, each the clock inverter of a kit dfrbp flop (0.74 um nMOS,
  1.12 um pMOS).
- The receive leaf also carries a dummy equal to fbbuf's input (a copy of dsk_refbuf with its output
  left open), because the replica leaf drives fbbuf. dsk_rxtree is the receive tree with this dummy.
  Without it the receive leaf sits about 4 ps early of the replica leaf at tt.
- The receive tree has its own supply, VDDT, so that its current stays out of the IP's power figure.
  The replica runs on VDD, so a difference between VDDT and VDD appears as phase error.
