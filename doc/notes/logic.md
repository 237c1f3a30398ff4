# Control logic (dll_ctrl)

The control logic runs on clk_logic (CKIN/4, at most 150 MHz) and owns the line codes, the TDC start-up, the tracking loop and the host registers. It is synthesisable SystemVerilog in `rtl/`, one module a file:

| Module | Contents |
|---|---|
| `dll_ctrl` | top, wiring only |
| `dll_reset_sync` | two-flop synchroniser, asynchronous assertion, synchronised release |
| `dll_regs` | host registers and the registered read port |
| `dll_seq` | sequencer, TDC use, search, tracking, hand-off, lock and loss of lock, output flops |
| `dll_tdc_decode` | decode of one TDC snapshot into line steps |
| `dll_clock_gate` | clock gate, a latch open while the clock is low and an AND |

Every output is a flop (or a direct copy of one), so no decode glitch reaches the select latches. The sequence follows "Deskew DLL: architecture and budgets", section Loop and sequencing.

## Ports

| Port | Dir | Width | Notes |
|---|---|---|---|
| clk_logic | in | 1 | CKIN/4 |
| rst_n | in | 1 | asynchronous assertion, release synchronised inside |
| pd_early, pd_late | in | 1 each | retimed PD; early means the line must add delay, both low means inside the window |
| tdc_count1, tdc_count2 | in | 4 each | counter snapshots |
| tdc_phase1, tdc_phase2 | in | 9 each | ph_0..ph_8 as bits 0..8, ph_0 the gating NAND's tap |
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
| RESET | 0 | coarse_sel zero for 3 cycles with tag_reset in the last, then coarse 0 and fine 0, or the forced codes |
| TDC | 1 | tdc_arm for 4 cycles, both snapshots decoded into a register at every clock edge and read in the last cycle |
| COARSE | 2 | load reading - 1 with fine 16, then coarse + 1 on early, at most 3 decisions |
| FINE | 3 | binary search over fine 0..16, at most 5 decisions |
| TRACK | 4 | one decision every U cycles, hand-off at the fine ends |
| FORCE | 5 | codes from the COARSE and FINE registers, entered only through RESET |
| HALT | 6 | cal_error, codes held |
| IDLE | 7 | enable low, line at its minimum |

A decision is taken U cycles after the last code change, so the PD has seen the new code when it is sampled (the latency is about 2 logic cycles). U is at least 3, because a U of 1 decides on a PD sample taken before the last code change reached fb and the loop limit-cycles over two or three steps. An in-window decision in COARSE, FINE or TRACK asserts lock and puts the loop in TRACK.

The update counter is `dll_ctrl.seq.timer_q` (4 bits, `dut.seq.timer_q` from a testbench that names its instance `dut`). It counts logic cycles down to the next decision and is loaded with U - 1 at every decision and every code change. A decision is taken in the cycle it reads 0, unless hold is set or a hand-off is in progress. Testbenches may preset it with a hierarchical assignment or a `force` and `release`.

The TDC decode takes z zeros among the nine phase bits to a ring code, z while ph_0 is low, otherwise 18 - z (0 when z is 0), looks up the code's steps in a case table (code 0 to 9 read 0 to 9, code 10 to 17 read 9 to 16), and gives steps = P x count + phase + offset. The TDC notes give the code widths behind the table. The first reading is kept unless it is under the minimum start code, in which case the second is taken. We take the second only when it is at most 63. Otherwise the first is kept, because at 300 MHz and ff a first reading of 9 to 11 steps gives a second of 64 to 66, and halting there would turn a usable start into cal_error.

A snapshot of count 0 and code 0 (every tap high) reads zero. Only two zero snapshots mean a missing feedback edge. A zero first snapshot with a valid second means the first reference edge came less than a step after the ring start, and the second reading is then taken whatever the minimum start code, with the same limit of 63. Halting there would again turn a usable start into cal_error. With the typical figures typed in for the logic bench, the model's TDC pass at coarse 0 and fine 0 reads a zero first snapshot at 125 C from 576 to 595 MHz, and nowhere between 300 and 600 MHz at -40 C or 25 C (a 1 MHz scan of `Loop.tdc_pass` run by hand, not part of a bench).

cal_error is raised when both snapshots read zero, for a kept reading over 63, for early at coarse 63 in COARSE, and when the search ends at fine 16 still early with coarse 63 (or at fine 0 still late with coarse 0). A search that ends at fine 0 or 16 otherwise goes to TRACK, where the hand-off carries on.

FINE keeps a candidate range, starting at 0..16. The trial is the middle of the range. Early moves the low bound above the trial, late moves the high bound below it. When the range is empty the fine code is set to the low bound (16 at most).

## Tracking, hand-off and lock

In TRACK, early gives fine + 1 and late gives fine - 1. At fine 16 and still early, coarse + 1 with fine 16 - K_up, and at fine 0 and still late, coarse - 1 with fine K_down. The two ratios are separate because the up hand-off removes the upper fine bits and the down hand-off adds the lower ones, and their steps need not add up to the same coarse step. Both are read from KRATIO at each hand-off (page 0 K_up, page 1 K_down, 11 at reset).

The K correction is on at reset (CTRL bit 5 reads 1). No one K serves every corner, since the line bench gives 10.1 fine steps a coarse step at ff (16 / 1.59) and 11.2 at ss, so with the correction off every up hand-off at ff moves the edge about 0.9 fine step the wrong way and costs one more decision. Every write of CTRL sets the bit from wdata[5], so a host that enables or releases the loop writes 0x21, and a write of 0x01 switches the correction off and clears what it learnt.

Each hand-off made while locked is judged against the drift that brought the loop to it. Under a steady drift the loop leaves the window, steps back by one fine step, and leaves it again a number of decisions G later, where G is one fine step of drift. A hand-off that misses by r fine steps (positive the way the detector asked) is followed by n decisions the same way, and the decisions T from the hand-off to the next exit that is not one of those n give T / G = n + r. K is raised by one when 2T > (2n + 1) G and lowered by one when n > 0 and 2T < (2n - 1) G, so it stays put while the hand-off misses by less than half a step. A decision the other way right after the hand-off also raises K.

The counts are kept in `gap_q` (decisions since the last exit, 12 bits) and `pace_q` (that count at the hand-off). A hand-off is judged only when its own decision was the first of its direction and the exit before it went the same way, and not at all when the count saturates (a drift slower than one fine step in 4095 decisions), when the drift turns, or when three decisions the same way follow the hand-off. A hand-off met in a slew, after a phase step or during a relock, is followed by more decisions the same way whatever K is, and would teach a wrong K. Note that the hand-off's own interval is two logic cycles longer than the others, so a fast drift reads r about two thirds of a decision's drift low.

The correction is held to -3 to +3 on top of the written K, and the result to 1 to 16. It is cleared by RESET, by a force and by switching the correction off. The learnt offsets are `dll_ctrl.seq.up_adjust_q` and `dll_ctrl.seq.down_adjust_q`, and KRATIO always reads back the written value. On the Icarus testbench plant with 12 fine steps to a coarse step and both K at 11, the last hand-offs of case kcorrect use a K of 12 both ways.

A change of both codes uses the tag protocol. coarse_sel and fine_next take the new codes with handoff high in one clock, the codes are held for 2 cycles, then fine_code takes fine_next and handoff falls in one clock. No decision, force or restart is acted on during those 2 cycles. A change of one code alone is made directly, because an edge in flight then sees only one code change and no mixed pair. The COARSE load, the last COARSE step into FINE and every hand-off in TRACK use the protocol. Codes set at the end of a drain (the forced codes) are applied together with handoff low, because no edge is in the line.

Lock is asserted on an in-window decision or on two alternating out-of-window decisions in a row. Loss of lock is a run of same-direction out-of-window decisions as long as the loss count (UPDATE, default 8). It drops lock and raises lost, and tracking continues. If neither an in-window decision nor the dither pattern comes within 16 further decisions, the sequencer goes to RESET (drain, tag pointers, TDC at the line minimum). lost stays high until lock is asserted again.

We drain for 2 logic cycles rather than 1 before tag_reset. At 600 MHz one logic cycle is 6.7 ns, and the line at full code is about 11 ns at ss, so edges could still be in the line when the tag pointers are reset.

## Force

A force (CTRL bit 3) written in any state other than RESET goes through RESET, and so does a change of COARSE or FINE while force is held:

- coarse_sel goes to zero, tdc_arm falls, and lock, lost and cal_error are cleared,
- coarse_sel stays zero for 3 logic cycles, and tag_reset is high in the third,
- at the next clock coarse_sel, fine_code and fine_next take the forced codes together, with handoff low, and the state is FORCE.

STATUS reads state 0 during the drain and 5 once the codes are applied, and COARSE and FINE then read the forced codes. A hand-off in progress finishes first. A force written during the power-up RESET, as the transistor loop bench does in its first cycles, opens the line at the forced codes at the end of that drain. A force released before the codes are applied is dropped, and the RESET goes on into TDC. When force falls in FORCE, the loop enters TRACK from the forced codes without calibrating.

Edges in flight when the entry point drops by many stages can merge, because the last pulse from the old stage and the first from the new one overlap at the chain gate. At 600 MHz and tt a drop of 13 steps (1.47 ns) gives one ckd edge for two launches, and the tag read pointer then falls one edge behind the write pointer for good. The smallest drop that does this is about 8 steps at tt, 6 at ss and 11 at ff. Tracking moves the coarse code one step at a time and the COARSE load only raises it, so only a force could make such a drop.

## Registers

| Addr | Name | Field | Reset | Meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable | 1 | low goes through RESET to IDLE, with the line at its minimum |
| 0 | CTRL | [1] restart | 0 | goes through RESET and TDC, clears itself after one cycle |
| 0 | CTRL | [2] hold | 0 | stops decisions in COARSE, FINE and TRACK, codes held |
| 0 | CTRL | [3] force | 0 | applies COARSE and FINE after a RESET drain |
| 0 | CTRL | [4] page | 0 | selects K_up or K_down at 5, the reading at 6 and the half of 7 |
| 0 | CTRL | [5] K correction | 1 | adjusts K_up and K_down after each hand-off while locked |
| 1 | STATUS | [0] lock, [1] lost, [2] cal_error, [3] hand-off in progress, [6:4] state | | read only |
| 2 | COARSE | [5:0] | 0 | write sets the forced code, read gives the live code |
| 3 | FINE | [4:0] | 0 | write sets the forced code (over 16 taken as 16), read gives the live code |
| 4 | UPDATE | [3:0] U | 3 | logic cycles between decisions, a write below 3 is stored (and read back) as 3 |
| 4 | UPDATE | [7:4] loss count | 8 | same-direction decisions that drop lock, 0 acts as 16 |
| 5 | KRATIO, page 0 | [4:0] K_up | 11 | fine steps removed on an up hand-off (coarse + 1), 0 acts as 1, over 16 as 16 |
| 5 | KRATIO, page 1 | [4:0] K_down | 11 | fine steps added on a down hand-off (coarse - 1), 0 acts as 1, over 16 as 16 |
| 6 | TDC, page 0 | [7:0] | 0 | first reading, decoded and clamped to 0..255, read only |
| 6 | TDC, page 1 | [7:0] | 0 | second reading, read only |
| 7 | TDCCFG, page 0 | [4:0] P, [7:5] offset | 17, +3 (0x71) | steps a ring turn, offset in two's complement (-4 to +3) |
| 7 | TDCCFG, page 1 | [5:0] minimum start code | 12 (0x0C) | a first reading below it takes the second |

CTRL.page selects what addresses 5, 6 and 7 show and which half a write to 5 or 7 sets, because three address bits leave no room for more addresses. The defaults of K_up and K_down stand until the fine section's measured ratios set new ones.

hold stops decisions and leaves the codes where they are. restart and a fall of enable go through RESET. With enable low the line stays at its minimum in IDLE. Writing COARSE or FINE without force changes nothing until force is set. Note that the live code read back is what a host needs to force an offset from the locked codes.

The register flops are reset by the raw rst_n, not by the synchronised one. A host that writes in the first two cycles after release (as the transistor loop bench does) would otherwise lose those writes. These flops hold their value unless written, so an asynchronous release cannot upset them. reg_rdata and the sequencer use the synchronised reset, so a read in the first two cycles after release returns 0.

Three clock gates stop the clock of the flops that hold their value for many cycles in lock: the host registers (on a write), the TDC decode register and readings (while tdc_arm is high) and the search, tracking and K correction counters (on a decision and the few other cycles that move them). Each gate also runs through reset. The codes, the state, the timer and the status flops stay on the ungated clock. The logic flow notes give the enables and the power.

## Simulation wrapper for d_cosim

`benches/cosim/dll_ctrl_cosim.sv` has `timescale 1ps/1ps` and gives its outputs a 50 ps delay. The bit map:

| Vector | Bits | Signal |
|---|---|---|
| din | 0, 1, 2, 3 | clk_logic, rst_n, pd_early, pd_late |
| din | 7:4, 11:8 | tdc_count1, tdc_count2 |
| din | 20:12, 29:21 | tdc_phase1, tdc_phase2 |
| din | 32:30, 40:33, 41 | reg_addr, reg_wdata, reg_write |
| dout | 63:0 | coarse_sel |
| dout | 79:64, 95:80 | fine_code, fine_next |
| dout | 96, 97, 98 | handoff, tag_reset, tdc_arm |
| dout | 99, 100, 101 | lock, lost, cal_error |
| dout | 109:102 | reg_rdata |

We checked the node order with a small deck (two inputs, four outputs, `eprint` on the digital nodes). The first node of the instance's input list drives the top bit of the input vector, and the first node of the output list is the top bit of the output vector. An instance therefore lists din[41] first and din[0] last, and dout[109] first and dout[0] last.

The ivlng bridge of the installed ngspice keeps one 32-bit word for each port. With a single 40-bit input and 110-bit output port (before the ninth phase bit) the run hung, and a split version of the same test ran. The wrapper therefore splits the vectors into ports of at most 32 bits (din_hi, din_lo, dout_3 to dout_0) in descending order. Because d_cosim numbers the nodes across the ports in declaration order, the instance node lists are exactly those of single 42-bit and 110-bit vectors.

Two defaults of 1 ns must be overridden:
- d_cosim has its own output `delay` parameter (default 1 ns), so the model line must set `delay=1p` for the wrapper's 50 ps to be the clock-to-output delay.
- XSPICE flops and latches have `rise_delay` and `fall_delay` besides their clock and enable delays, and each defaults to 1 ns.

The wrapper is built with `iverilog -g2012 -o build/rtl/dll_ctrl_cosim.vvp -s dll_ctrl_cosim benches/cosim/dll_ctrl_cosim.sv rtl/*.sv`, and the deck names the image relative to the project root.

## Behavioural loop deck

`benches/loop_behavioural.sp` closes the loop around the d_cosim logic with XSPICE digital models: a 64-stage entry-point line with select latches on cki low, a 16-bit fine section with latches on ckd low (driven by fine_next), a fixed delay for the buffers, tree, replica and feedback buffer, a window PD of two flops with retime flops on clk_logic, a divide-by-4, and a TDC ring of 8 stages and a gating gate of half a step (17 steps a turn), with run reaching the gate three steps after fb as through the TDC's start path, with a ripple counter and snapshot flops on the gate and the 8 stages. The plant is a 100 ps step, 100/11 ps fine step, window of one fine step either side, and 1.35 ns at code zero. It is a design aid and no figure from it is signed. The deck prints the lock time in input cycles counted from the release of rst_n.

| fin | lock (input cycles from reset) | last edge difference | cal_error |
|---|---|---|---|
| 600 MHz | 52 | -8.5 ps | 0 |
| 300 MHz | 54 | -1.5 ps | 0 |

The table was first made with a TDC offset of 0. The present logic (offset +3) and deck give the same figures, now that run reaches the deck's ring three steps after fb. With run half a step after fb the deck locked at 600 MHz only after 344 input cycles and not within the run at 300 MHz (see the loop notes).

## Tests

`build/venv/bin/python -m pytest -q tests/test_logic.py` compiles `tests/logic/tb_reset.sv` and `tests/logic/tb_loop.sv` with `rtl/*.sv` (iverilog -g2012) and runs each case in vvp. A case passes only on its own PASS line with no FAIL line and no simulator error, so a compile error, a crash, a time-out or an unknown case name fails.

The reset testbench samples all 110 output bits at every falling clk_logic edge: 3 in reset, 60 after release, then through the register reads, a force, a restart, enable low and high, and right after a second asynchronous reset. Any x or z bit fails it. Its last line is `unknown_outputs = N`, where N is the number of output bits found x or z at any sample, with reset held or released, printed also when N is 0. The pytest wrapper fails when that line is missing, repeated or garbled, or when N is over 0, and so does the logic bench, which also fails on any FAIL line of the test. A copy of the RTL whose rdata is left unknown under reset gives N = 8 and fails the bench.

The loop testbench holds a behavioural plant: delay = dmin + coarse x step + fine x fstep (the fine code is fine_next while handoff is high, as the tag does), a PD with a window and an offset, a PD latency of 2 or 3 logic cycles, and a TDC snapshot made from the interval between the feedback edge at the line minimum and the next two reference edges, with a 17-step turn. A monitor runs in every case and fails on: an unknown output bit, coarse_sel not one-hot, a fine code not a thermometer, fine_next differing from fine_code outside a hand-off, any code change during a hand-off, a hand-off shorter than 2 cycles or ending on a wrong code, both codes changed without a hand-off, an edge moving by more than 2.5 fine steps in one update while locked, tag_reset without a drained line, tdc_arm with the line off its minimum, a phase error over the case's limit while locked, a coarse drop of more than one step without a drain, a line opened after fewer than 2 drained cycles or without tag_reset, and a TRACK hand-off whose fine code is not 16 - K_up (up) or K_down (down) for the K the case wrote (skipped with the K correction on).

| Case | What it checks |
|---|---|
| reset | every output known in reset, after release and through a force, a restart and enable low, register defaults on both pages, asynchronous assertion, `unknown_outputs = 0` |
| cold600 | cold start at 600 MHz locks within 200 input cycles and holds lock |
| cold300 | 300 MHz, ss-like steps (170 ps), PD latency of 3 cycles |
| cold300ff | 300 MHz, ff-like steps (60 ps), first reading 10 with a second over 63, first kept |
| drift | slow drift both ways forces at least 2 hand-offs each way without loss of lock, with 12 fine steps to a coarse step against K of 11 and the correction switched off |
| retune | 600 to 580 MHz raises lost and relocks without a restart |
| restart | a 1 ns jump from coarse 51 at 300 MHz raises lost, restarts through RESET and TDC, and relocks at a low code |
| nofb | both snapshots zero (no feedback edge) raise cal_error, codes and tdc_arm stay put, restart through CTRL relocks |
| range | a reading of 71 steps (4 turns of 17 and the offset of 3) raises cal_error with the codes held, TDC register reads 71 |
| dither | a window closed by the PD offset still asserts lock and keeps it without lost |
| fine16 | a reading 4 steps short makes the search end at fine 16 without cal_error, then the loop locks |
| force | the transistor loop bench's sequence (COARSE, FINE, CTRL force in the first cycles after reset, wait for the codes, release), then a forced 3-step offset from the live codes read back through one drain and one tag reset, a new FINE under force through a second drain, release, relock, no TDC pass |
| force_during_cal | COARSE and FINE writes during TDC leave the calibration alone, force during COARSE takes over within 7 cycles (hand-off, drain, codes), release locks |
| force_drop | locked at coarse 19, force 13 steps down at fine 0: drain, one tag reset, STATUS state 0 then 5, forced codes with handoff low, COARSE read back, then a down hand-off to coarse 5 with fine K_down after release, and a relock |
| update_clamp | U written as 1 reads 3 and tracks a drift with decisions 3 cycles apart, every U from 0 to 15 reads back max(U, 3) |
| kratio | K_up 10 and K_down 12 written on the two pages and read back, at least 2 hand-offs each way with its own K (the CTRL writes switch the correction off) |
| kcorrect | 12 fine steps to a coarse step, both K at their reset value of 11, correction on from reset: the last up hand-off goes to fine 4 and the last down to fine 12 |
| kslow | ff's 10.1 fine steps to a coarse step, both K at 11, a drift of about a thirtieth of a fine step a decision: the last up hand-off goes to fine 6 and the last down to fine 10 (the rule of one more decision the same way, of commit a7ddd95, leaves the down hand-off at fine 11) |
| firstzero | the first snapshot reads zero and the second is measured (20 steps): no cal_error, COARSE loads the second reading - 1, lock within 60 logic cycles of the load |
| firstzero_range | a zero first snapshot and a second of 71 steps raise cal_error with the codes held, TDC page 1 reads 71 |

All 25 tests of `tests/test_logic.py` pass on this branch. The lock times from reset are 104 input cycles at 600 MHz, 116 at 300 MHz with ss steps and 56 at 300 MHz with ff steps. After the 13-step forced drop the loop runs into loss of lock, restarts and relocks at coarse 19 after 360 input cycles. Run against the previous version of `rtl/`, the new cases fail where they should: force_drop on the 13-step drop with edges in flight, update_clamp on U read back as 1 and decisions 1 cycle apart, kratio on the second page and on every up hand-off. Against the version before a zero first snapshot was accepted, firstzero fails with cal_error after the TDC pass, while firstzero_range and nofb pass on both versions.

The cocotb logic bench (`benches/logic/cases.py`) holds the same start-up in `first_snapshot_zero`. It runs the loop model at 585 MHz with the typical figures scaled to 125 C, where the first snapshot reads zero and the second reads count 0 and phase 0x7F (18 steps). It checks that the snapshots are as stated, that lock comes within 200 input cycles without cal_error, and that lock holds for 100 logic cycles. With the previous `rtl/` the case ends in cal_error after 32 input cycles, and with the current one it locks after 76.

The case `k_correction_ff` runs the loop model at 600 MHz with the tt figures of `tests/cases/model/blocks_tt.json` and the fine section scaled to ff's 10.1 fine steps a coarse step. After lock the period is slewed by 0.3 ps a logic cycle (about a sixth of a fine step a decision) until three up hand-offs have been made, and then back until three down hand-offs. The case then starts again from reset at 0.08 ps a logic cycle (about a twentieth of a step a decision). The residue of a hand-off is the move of the edge at the hand-off, in fine steps and positive the way the detector asked for. The case checks that the first hand-off each way uses the reset K (fine 5 up, fine 11 down) and moves the edge 0.5 to 1.3 steps the wrong way, and that the last one uses the corrected K (fine 6, fine 10) and moves it less than 0.4 step.

| Hand-off | Fine code after, 1st to 3rd | Residue, 1st to 3rd (fine steps) |
|---|---|---|
| up | 5, 6, 6 | -0.77, +0.25, +0.30 |
| down | 11, 10, 10 | -1.10, -0.13, -0.15 |

Both slews give these figures. They come from `signoff sim signoff/deskew.toml logic --out /tmp/logic-runs/logic` on commit 025d355 (model with typed-in tt figures), which ran 14 cases with 0 failed checks, unknown_outputs = 0 and cpu_cocotb_s = 2.17. Run by hand on the same figures, slews of 0.15 ps a cycle give the same codes, and 0.6 ps a cycle (a third of a step a decision) corrects nothing, because three decisions the same way follow each hand-off. With CTRL written as 0x01 after lock the case fails, and every hand-off moves the edge -0.70 to -1.17 steps. With the earlier rule of one more decision the same way (commit a7ddd95), the up hand-offs at 0.08 ps a cycle stay at fine 5 (residues -0.77, -0.75, -0.70). The planted fault `tests/faults/logic_update_clamp.patch`, applied to a copy of commit 025d355, still gives failed_checks = 1 (case registers, UPDATE written 0x82 reads 0x82).

cpu_cocotb_s is the user and system CPU of the bench's own process and of its ended children over the cocotb run. cocotb runs inside vvp, which the runner starts and waits for, so nearly all of it is the simulator's. A test burns 0.5 s and 2 s of CPU inside the simulator and checks the difference of the two figures.

Synthesis was checked with `yosys -p "read_slang rtl/*.sv; synth -top dll_ctrl"` (TMPDIR=/tmp), which gives 2756 cells, 269 flops and no latch on commit 025d355. `iverilog -g2012 -Wall` gives no warning.

## Design failures met

- A signal named `inside` broke the Icarus parse, because it is a SystemVerilog keyword. It was renamed `in_window`.
- Icarus printed "constant selects in always_* processes are not fully supported" for part-selects inside `always_comb`. The decode and clamps were moved to continuous assignments.
- The FINE trial was computed as (low + high + 1 - 1) >> 1 in 5 bits, and at low 16 and high 17 the sum wrapped, so the search jumped from 15 to 0. The sum is now 6 bits wide.
- Register writes in the first two cycles after rst_n release were lost, because the register block was on the synchronised reset. Forcing codes right after reset did nothing. The register flops now take the raw reset.
- A `case` on a string in the testbench matched nothing in Icarus and every case printed PASS. Cases are now dispatched by index, an unknown name fails, and pytest needs the case's own PASS line and rejects any "ERROR" from vvp.
- The force check after a write came one cycle too early when the COARSE load hand-off was in progress. The bench now allows 4 cycles, which is the hand-off plus the register and sequencer cycles.
- A single 40-bit input and 110-bit output d_cosim port hung ngspice, because the ivlng bridge holds one 32-bit word for each port. The wrapper splits the ports and keeps the node order.
- A force from TRACK was applied through a hand-off, so a drop of 13 coarse steps reached a line with edges in flight, where two pulses merge and the tag pointers slip. A force now goes through RESET, and the forced codes open the drained line.
- U could be written as 1 or 2, and with U of 1 a decision uses a PD sample older than the last code change. The register block now stores a U below 3 as 3.
- One K served both hand-off directions, although the up and down hand-offs move different fine bits. KRATIO now holds K_up and K_down on the two pages.
- The saturating step of the K correction was first a function with part-selects called inside `always_comb`, which Icarus again flagged as not fully supported. The steps are now continuous assignments. Its first form also added in 3 bits, so +3 + 1 wrapped to -4. This was seen in reading the code, before simulation.
- In the behavioural deck the TDC read zero and raised cal_error, because the XSPICE flops had the default 1 ns output delay, which moved the ring start and the snapshots by 1 ns. Every XSPICE model now sets rise_delay and fall_delay. The d_cosim output delay defaults to 1 ns as well and is set to 1 ps.
- The model's frequency sweep ended 7 of 189 start-ups in cal_error (4 at tt, 3 at ss). The first reference edge came less than a step after the ring start, so the first snapshot read zero, and the sequencer took that for a missing feedback edge although the second snapshot held a valid reading. A missing edge now needs both snapshots at zero, and a zero first snapshot alone takes the second, which must still be at most 63.
- K correction was off from reset while K_up = K_down = 11, so at ff (10.1 fine steps a coarse step) every up hand-off moved the edge about 0.9 fine step the wrong way. It is now on from reset.
- With the correction on from reset, the Icarus case restart failed: after a 1 ns phase jump the loop slewed through an up hand-off while still locked, the decisions after it went on the same way, and K_up was lowered to 10 on a plant of 11 fine steps a coarse step. A hand-off is now judged only when its own decision was the first of its direction.
- Under a slow drift the rule of one more decision the same way settled on a K that leaves the edge up to a step the wrong way, because a miss of less than a step still gives exactly one more decision. At ff's ratio the model's 1 ms ramps kept K_up at 11 (the up hand-off moves the edge 0.8 step the wrong way), and by the same count (worked by hand, not run) at ss's 11.2 it would raise K to 12 for a miss of 0.2 step the right way. A hand-off is now judged by the decisions to the next exit of the window against the gap before it.
- In the stock OpenROAD flow the path from the TDC inputs and the turn register through the decode's multiply, the reading's choice and the code request into the code flops took about 7.7 ns at the slow Liberty corner (1.08 V, 125 C), against a 6.67 ns period. The snapshots settle about one logic cycle after tdc_arm rises and stay frozen until it falls, so the decoded readings are now registered at every clock edge and the last pass cycle reads the register. Every Icarus and cocotb case holds its snapshot from the third clock edge of the pass on. The flow notes give the figures.
