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
