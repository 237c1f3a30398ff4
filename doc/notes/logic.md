# Control logic (dll_ctrl)

The control logic runs on clk_logic (CKIN/4, at most 150 MHz) and owns the line codes, the TDC start-up, the tracking loop and the host registers. It is synthesisable SystemVerilog in `rtl/`, one module a file:

| Module | Contents |
|---|---|
| `dll_ctrl` | top, wiring only |
| `dll_reset_sync` | two-flop synchroniser, asynchronous assertion, synchronised release |
| `dll_regs` | host registers and the registered read port |
| `dll_seq` | sequencer, TDC use, search, tracking, hand-off, lock and loss of lock, output flops |
| `dll_tdc_decode` | decode of one TDC snapshot into line steps |

Every output is a flop (or a direct copy of one), so no decode glitch reaches the select latches. The sequence follows "Deskew DLL: architecture and budgets", section Loop and sequencing.

## Ports

| Port | Dir | Width | Notes |
|---|---|---|---|
| clk_logic | in | 1 | CKIN/4 |
| rst_n | in | 1 | asynchronous assertion, release synchronised inside |
| pd_early, pd_late | in | 1 each | retimed PD; early means the line must add delay, both low means inside the window |
| tdc_count1, tdc_count2 | in | 4 each | counter snapshots |
| tdc_phase1, tdc_phase2 | in | 8 each | ph_1..ph_8 as bits 0..7 |
| tdc_arm | out | 1 | high for the 4 logic cycles of a TDC pass |
| coarse_sel | out | 64 | one-hot entry point, bit 0 the shortest path, all zero while draining |
| fine_code, fine_next | out | 16 each | thermometer codes, equal outside a hand-off |
| handoff | out | 1 | tag request |
| tag_reset | out | 1 | one cycle, only after coarse_sel has been zero for 2 cycles |
| lock, lost, cal_error | out | 1 each | status |
| reg_addr, reg_wdata, reg_write | in | 3, 8, 1 | sampled at the rising clk_logic edge |
| reg_rdata | out | 8 | registered, shows the register addressed at the previous edge |

## Sequencer

| State | Code | Action |
|---|---|---|
| RESET | 0 | coarse_sel zero for 2 cycles, tag_reset for 1 cycle, then coarse 0 and fine 0 |
| TDC | 1 | tdc_arm for 4 cycles, both snapshots read in the last one |
| COARSE | 2 | load reading - 1 with fine 16, then coarse + 1 on early, at most 3 decisions |
| FINE | 3 | binary search over fine 0..16, at most 5 decisions |
| TRACK | 4 | one decision every U cycles, hand-off at the fine ends |
| FORCE | 5 | codes from the COARSE and FINE registers |
| HALT | 6 | cal_error, codes held |
| IDLE | 7 | enable low, line at its minimum |

A decision is taken U cycles after the last code change, so the PD has seen the new code when it is sampled (the latency is about 2 logic cycles). An in-window decision in COARSE, FINE or TRACK asserts lock and puts the loop in TRACK.

The TDC decode is as planned: z zeros among the phase bits, phase z while ph_1 is low, otherwise 16 - z (0 when z is 0), and steps = P x count + phase + offset. A raw reading of zero (count 0 and phase 0) means no feedback edge. The first reading is kept unless it is under the minimum start code, in which case the second is taken. We take the second only when it is at most 63. Otherwise the first is kept, because at 300 MHz and ff a first reading of 9 to 11 steps gives a second of 64 to 66, and halting there would turn a usable start into cal_error. cal_error is raised for a missing feedback edge, for a kept reading over 63, for early at coarse 63 in COARSE, and when the search ends at fine 16 still early with coarse 63 (or at fine 0 still late with coarse 0). A search that ends at fine 0 or 16 otherwise goes to TRACK, where the hand-off carries on.

FINE keeps a candidate range, starting at 0..16. The trial is the middle of the range. Early moves the low bound above the trial, late moves the high bound below it. When the range is empty the fine code is set to the low bound (16 at most).

## Tracking, hand-off and lock

In TRACK, early gives fine + 1 and late gives fine - 1. At fine 16 and still early, coarse + 1 with fine 16 - K, and at fine 0 and still late, coarse - 1 with fine K. K is taken from KRATIO at each hand-off. The correction of K from the steps needed to re-enter the window is not implemented in this version.

A change of both codes uses the tag protocol. coarse_sel and fine_next take the new codes with handoff high in one clock, the codes are held for 2 cycles, then fine_code takes fine_next and handoff falls in one clock. No decision, force or restart is acted on during those 2 cycles. A change of one code alone is made directly, because an edge in flight then sees only one code change and no mixed pair. The COARSE load and any hand-off in TRACK or FORCE use the protocol.

Lock is asserted on an in-window decision or on two alternating out-of-window decisions in a row. Loss of lock is a run of same-direction out-of-window decisions as long as the loss count (UPDATE, default 8). It drops lock and raises lost, and tracking continues. If neither an in-window decision nor the dither pattern comes within 16 further decisions, the sequencer goes to RESET (drain, tag pointers, TDC at the line minimum). lost stays high until lock is asserted again.

We drain for 2 logic cycles rather than 1. At 600 MHz one logic cycle is 6.7 ns, and the line at full code is about 11 ns at ss, so edges could still be in the line when the tag pointers are reset.

## Registers

| Addr | Name | Bits | Reset | Notes |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] restart, [2] hold, [3] force, [4] page | 0x01 | restart clears itself after one cycle |
| 1 | STATUS | [0] lock, [1] lost, [2] cal_error, [3] hand-off in progress, [6:4] state | | read only |
| 2 | COARSE | [5:0] | 0 | write sets the forced code, read gives the live code |
| 3 | FINE | [4:0] | 0 | write sets the forced code (over 16 taken as 16), read gives the live code |
| 4 | UPDATE | [3:0] U, [7:4] loss count | 0x83 | U of 0 acts as 1, loss count of 0 acts as 16 |
| 5 | KRATIO | [4:0] K | 11 | 0 acts as 1, over 16 as 16 |
| 6 | TDC | [7:0] | 0 | read only, page 0 first reading, page 1 second reading, decoded and clamped to 0..255 |
| 7 | TDCCFG | page 0: [4:0] P, [7:5] offset; page 1: [5:0] minimum start code | 0x71, 0x0C | offset is two's complement, -4 to +3 |

CTRL.page selects which half of TDCCFG and which TDC reading address 6 and 7 show, because three address bits leave no room for a second configuration address.

hold stops decisions in COARSE, FINE and TRACK and leaves the codes where they are. force takes over from any state except the RESET drain, which always completes, and a hand-off in progress, which finishes first. Under force the written codes are applied (through a hand-off when both differ), lock, lost and cal_error are cleared and tdc_arm falls. When force falls the loop enters TRACK from the forced codes without calibrating. restart and a fall of enable go through RESET. With enable low the line stays at its minimum in IDLE.

The register flops are reset by the raw rst_n, not by the synchronised one. A host that writes in the first two cycles after release (as the transistor loop bench does) would otherwise lose those writes. These flops hold their value unless written, so an asynchronous release cannot upset them. reg_rdata and the sequencer use the synchronised reset.

Writing COARSE or FINE without force changes nothing until force is set. Note that the live code read back is what a host needs to force an offset from the locked codes.

## Simulation wrapper for d_cosim

`benches/cosim/dll_ctrl_cosim.sv` has `timescale 1ps/1ps` and gives its outputs a 50 ps delay. The bit map:

| Vector | Bits | Signal |
|---|---|---|
| din | 0, 1, 2, 3 | clk_logic, rst_n, pd_early, pd_late |
| din | 7:4, 11:8 | tdc_count1, tdc_count2 |
| din | 19:12, 27:20 | tdc_phase1, tdc_phase2 |
| din | 30:28, 38:31, 39 | reg_addr, reg_wdata, reg_write |
| dout | 63:0 | coarse_sel |
| dout | 79:64, 95:80 | fine_code, fine_next |
| dout | 96, 97, 98 | handoff, tag_reset, tdc_arm |
| dout | 99, 100, 101 | lock, lost, cal_error |
| dout | 109:102 | reg_rdata |

We checked the node order with a small deck (two inputs, four outputs, `eprint` on the digital nodes). The first node of the instance's input list drives the top bit of the input vector, and the first node of the output list is the top bit of the output vector. An instance therefore lists din[39] first and din[0] last, and dout[109] first and dout[0] last.

The ivlng bridge of the installed ngspice keeps one 32-bit word for each port. With a single 40-bit input and 110-bit output port the run hung, and a split version of the same test ran. The wrapper therefore splits the vectors into ports of at most 32 bits (din_hi, din_lo, dout_3 to dout_0) in descending order. Because d_cosim numbers the nodes across the ports in declaration order, the instance node lists are exactly those of single 40-bit and 110-bit vectors.

Two defaults of 1 ns must be overridden:
- d_cosim has its own output `delay` parameter (default 1 ns), so the model line must set `delay=1p` for the wrapper's 50 ps to be the clock-to-output delay.
- XSPICE flops and latches have `rise_delay` and `fall_delay` besides their clock and enable delays, and each defaults to 1 ns.

The wrapper is built with `iverilog -g2012 -o build/rtl/dll_ctrl_cosim.vvp -s dll_ctrl_cosim benches/cosim/dll_ctrl_cosim.sv rtl/*.sv`, and the deck names the image relative to the project root.

## Behavioural loop deck

`benches/loop_behavioural.sp` closes the loop around the d_cosim logic with XSPICE digital models: a 64-stage entry-point line with select latches on cki low, a 16-bit fine section with latches on ckd low (driven by fine_next), a fixed delay for the buffers, tree, replica and feedback buffer, a window PD of two flops with retime flops on clk_logic, a divide-by-4, and a TDC ring of 8 stages and a gating gate of half a step (17 steps a turn) with a ripple counter and snapshot flops. The plant is a 100 ps step, 100/11 ps fine step, window of one fine step either side, and 1.35 ns at code zero. It is a design aid and no figure from it is signed. The deck prints the lock time in input cycles counted from the release of rst_n.

| fin | lock (input cycles from reset) | last edge difference | cal_error |
|---|---|---|---|
| 600 MHz | 52 | -8.5 ps | 0 |
| 300 MHz | 54 | -1.5 ps | 0 |

## Tests

`build/venv/bin/python -m pytest -q tests/test_logic.py` compiles `tests/logic/tb_reset.sv` and `tests/logic/tb_loop.sv` with `rtl/*.sv` (iverilog -g2012) and runs each case in vvp. A case passes only on its own PASS line with no FAIL line and no simulator error, so a compile error, a crash, a time-out or an unknown case name fails.

The loop testbench holds a behavioural plant: delay = dmin + coarse x step + fine x fstep (the fine code is fine_next while handoff is high, as the tag does), a PD with a window and an offset, a PD latency of 2 or 3 logic cycles, and a TDC snapshot made from the interval between the feedback edge at the line minimum and the next two reference edges, with a 17-step turn. A monitor runs in every case and fails on: an unknown output bit, coarse_sel not one-hot, a fine code not a thermometer, fine_next differing from fine_code outside a hand-off, any code change during a hand-off, a hand-off shorter than 2 cycles or ending on a wrong code, both codes changed without a hand-off, an edge moving by more than 2.5 fine steps in one update while locked, tag_reset without a drained line, tdc_arm with the line off its minimum, and a phase error over the case's limit while locked.

| Case | What it checks |
|---|---|
| reset | every output known while rst_n is low and for 60 cycles after, register defaults, asynchronous assertion |
| cold600 | cold start at 600 MHz locks within 200 input cycles and holds lock |
| cold300 | 300 MHz, ss-like steps (170 ps), PD latency of 3 cycles |
| cold300ff | 300 MHz, ff-like steps (60 ps), first reading 10 with a second over 63, first kept |
| drift | slow drift both ways forces at least 2 hand-offs each way without loss of lock, with a fine step that makes K off by one |
| retune | 600 to 580 MHz raises lost and relocks without a restart |
| restart | a 1 ns jump from coarse 51 at 300 MHz raises lost, restarts through RESET and TDC, and relocks at a low code |
| nofb | no feedback edge raises cal_error, codes and tdc_arm stay put, restart through CTRL relocks |
| range | a reading of 68 steps raises cal_error with the codes held, TDC register reads 68 |
| dither | a window closed by the PD offset still asserts lock and keeps it without lost |
| fine16 | a reading 4 steps short makes the search end at fine 16 without cal_error, then the loop locks |
| force | the transistor loop bench's sequence (COARSE, FINE, CTRL force in the first cycles after reset, release), then a forced 3-step offset from the live codes read back, release, relock, no TDC pass |
| force_during_cal | COARSE and FINE writes during TDC leave the calibration alone, force during COARSE takes over within 4 cycles, release locks |

All 14 tests passed (about 7 s). Some lock times from the testbench: 104 input cycles at 600 MHz, 116 at 300 MHz with ss steps, 56 at 300 MHz with ff steps.

Synthesis was checked with `yosys -p "read_slang rtl/*.sv; synth -top dll_ctrl"` (TMPDIR=/tmp), which gives about 2000 cells, 226 flops and no latch. `iverilog -g2012 -Wall` gives no warning.

## Design failures met

- A signal named `inside` broke the Icarus parse, because it is a SystemVerilog keyword. It was renamed `in_window`.
- Icarus printed "constant selects in always_* processes are not fully supported" for part-selects inside `always_comb`. The decode and clamps were moved to continuous assignments.
- The FINE trial was computed as (low + high + 1 - 1) >> 1 in 5 bits, and at low 16 and high 17 the sum wrapped, so the search jumped from 15 to 0. The sum is now 6 bits wide.
- Register writes in the first two cycles after rst_n release were lost, because the register block was on the synchronised reset. Forcing codes right after reset did nothing. The register flops now take the raw reset.
- A `case` on a string in the testbench matched nothing in Icarus and every case printed PASS. Cases are now dispatched by index, an unknown name fails, and pytest needs the case's own PASS line and rejects any "ERROR" from vvp.
- The force check after a write came one cycle too early when the COARSE load hand-off was in progress. The bench now allows 4 cycles, which is the hand-off plus the register and sequencer cycles.
- A single 40-bit input and 110-bit output d_cosim port hung ngspice, because the ivlng bridge holds one 32-bit word for each port. The wrapper splits the ports and keeps the node order.
- In the behavioural deck the TDC read zero and raised cal_error, because the XSPICE flops had the default 1 ns output delay, which moved the ring start and the snapshots by 1 ns. Every XSPICE model now sets rise_delay and fall_delay. The d_cosim output delay defaults to 1 ns as well and is set to 1 ps.
