# Logic flow (dll_ctrl)

The control logic goes through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) from its SystemVerilog source to a routed layout. `flow/run.sh [FOLDER]` runs `make finish` of ORFS with `flow/config.mk` into a work folder outside the sources (build/flow by default, `make flow`). The repository holds only the design configuration, the SDC (`flow/dll_ctrl.sdc`), the track and routing-layer scripts and the hook after clock tree synthesis. Nothing of ORFS is copied.

Synthesis reads the RTL with `read_slang`, which Yosys has built in. ORFS selects it with `SYNTH_HDL_FRONTEND = slang`, so no read step of our own is needed.

The bench `flow` (`signoff/flow.toml`, `benches/flow.py`) runs the script in its own folder, then times the routed design (6_final.odb with the 6_final.spef that the flow extracts from the routing) in three openroad sessions, each with one Liberty corner loaded alone (`benches/flow_sta.tcl`): slow (1.08 V, 125 C), typical (1.20 V, 25 C) and fast (1.32 V, -40 C), from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`. Each session reads the same SDC with the corner named in DLL_CORNER, so each corner gets its own block figures. The rows take the worse of slow and fast. A missing report, an unparsed figure line, a failed tool or a missing corner fails the bench (`tests/test_flow.py`).

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through Yosys's read_slang |
| LIB_FILES | slow Liberty | synthesis maps against the corner where the longest paths are |
| ABC_CLOCK_PERIOD_IN_PS | 4500 | short of the 6.67 ns period, to leave the repair some room |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the kit's Liberty | the flow repairs both corners in one session |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | a margin against the one-corner timing of the bench |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.50 | global routing failed with congestion at 40 % and 0.60 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock nets too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the hook sets clock_tree_built, reads the SDC again, then repairs and legalises |
| CTS_ARGS | the stock arguments with `-no_insertion_delay` | no delay buffers ahead of the ungated tree (logic power, below) |
| MAKE_TRACKS | `flow/make_tracks.tcl` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |

The SDC is read again after the tree is built because the ports of the host and the TDC count from the mean clock arrival at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`), which exists only once the tree does. SDC_FILE is unset by the time the hook runs, so the configuration passes the path as DLL_SDC.

The flow's `make lvs` fails as installed. Nothing of it is used.

## Constraints

clk_logic has a period of 6.6664 ns and cki, a virtual clock, 1.6666 ns, so that the SDC that ORFS writes back with four decimals keeps their ratio of 4 exactly. Both are a little faster than 150 and 600 MHz. Both clocks count from a CKIN rise. clk_logic's source latency is the divider's delay, and its tree is propagated once built. cki's source latency is the delay from CKIN to cki at the select latches. A 5 % derate (`set_timing_derate -early 0.95 -late 1.05`) is set on cells and nets.

The block figures come from the model bench's block runs in the CI run of 8dc781e (spec/model/CORNER/blocks/blocks.json, schematic). The retime flops' clock-to-output comes from `make retime-output` on commit efbe429, which runs `benches/retime_output.sp` at tt, ss and ff on the schematic. That deck clocks dsk_retime from a kit buf_2 with the logic's clock root and 10 fF of wire on clk_logic, and loads each output with a kit buf_1 (the flow's input buffer) and 10 fF of wire.

| Figure (ps) | slow (ss) | typical (tt) | fast (ff) |
|---|---|---|---|
| CKIN to clk_logic at the divider output | 269 | 194 | 139 |
| CKIN to cki at the select latches | 353 | 246 | 178 |
| select latch setup / hold | 341 / -130 | 232 / -85 | 173 / -58 |
| fine latch setup / hold | 270 / 302 | 188 / 199 | 139 / 140 |
| retime flop clock-to-output, rise / fall | 298 / 372 | 210 / 262 | 152 / 186 |

### Codes at the latches

coarse_sel, fine_code, fine_next, handoff and tag_reset carry `set_output_delay -clock cki` with the select latch's setup as -max and its hold, negated, as -min. A code launched at a clk_logic rise must then reach its latch after the cki rise that follows clk_logic by the hold, and before the next cki rise by the setup. Counted from clk_logic at the divider output, the window is:

| Corner | Earliest | Latest |
|---|---|---|
| slow | -46 ps | 1410 ps |
| typical | -33 ps | 1487 ps |
| fast | -19 ps | 1533 ps |

This is the window of code_margins() in `model/timing.py` at 600 MHz, and the model's margin rows hold the same placement. The fine latches are clocked by ckd, whose phase follows the coarse code, so no fixed window against cki exists for them. The latch bench sweeps a fine code change across the whole ckd cycle, so the fine codes keep the select window, which is the tighter statement and keeps them with coarse_sel and handoff.

The flow holds both corners in one session, where a clock's latency can't differ by corner. It takes the slow corner's figures, and moves the fast corner's hold edge (-19 ps) onto the slow corner's latencies, which gives an output -min of 103 ps. Each edge of the window is then the tighter of the two corners.

Every line output has a load of 70 fF, an estimate for up to 350 um of Metal2 at 0.2 fF/um along the line and the latch inputs (each select bit drives two 0.15 um gates). The RC delay of that wire, about 6 ps, is not in the figures.

### Retime inputs

pd_early and pd_late come from dsk_retime, which runs on clk_logic at the divider output, ahead of the logic's clock tree. They carry `set_input_delay -clock clk_logic` with the retime flops' clock-to-output, the latest fall as -max and the earliest rise as -min (the slow and the fast corner's in the flow). Because the input delay counts from clk_logic's source latency alone and the capturing flops sit behind the propagated tree, the hold check holds these inputs against the tree's latency. The driver is a kit buf_1, close to the retime flop's 1 um and 0.4 um output stage.

### Other ports

| Ports | Constraint | Reason |
|---|---|---|
| rst_n, reg_addr, reg_wdata, reg_write | input 0 to 2.0 ns, from the mean arrival at the registers | the host's register port runs on the same clk_logic |
| tdc_count1/2, tdc_phase1/2 | input 0 to 3.333 ns, setup multicycle of 2 | the snapshots settle about one logic cycle after tdc_arm rises and stay frozen until it falls |
| tdc_arm, lock, lost, cal_error, reg_rdata | output 0 to 2.0 ns, from the mean arrival, 10 fF | flops read by the TDC and the host |

## Results

These are the figures of the logic before its clock gates (the section on the logic's power has the figures with them). The figures come from `signoff sim signoff/deskew.toml flow --corner tt --out build/sim-flow` on commit f2161fd, routed layout with its extracted parasitics, Liberty timing. The same command on c1d181f (`--out build/sim-flow-final`, a comment changed in the SDC) and the run on e431fec (`make flow` and the bench's STA by hand) gave every figure alike. The bench took 5.1 and 5.4 minutes of wall time and 8.4 and 8.9 CPU minutes on two cores in the two signoff runs (its bench_wall_minutes and bench_cpu_minutes), almost all of it in the flow. Detailed routing took 196 of the flow's 268 s of steps (its elapsed-time table).

| Figure | slow | typical | fast |
|---|---|---|---|
| Setup slack, ns | 0.155 | 0.677 | 0.978 |
| Hold slack, ns | 0.267 | 0.164 | 0.108 |
| Setup / hold slack of the line outputs, ns | 0.155 / 1.058 | 0.677 / 0.679 | 0.978 / 0.465 |
| Setup / hold slack of pd_early and pd_late, ns | 1.102 / 0.544 | 3.124 / 0.347 | 4.355 / 0.218 |
| Mean clock arrival at the registers after the CKIN rise, ns | 0.846 | 0.572 | 0.408 |
| Codes at the latches after clk_logic, earliest to latest, ns | 1.012 to 1.255 | 0.646 to 0.810 | 0.446 to 0.555 |
| Power at 150 MHz, OpenSTA's default activity, mW | 8.45 | 10.73 | 13.49 |
| Power at 150 MHz, clock alone with every input quiet, mW | 4.12 | 5.20 | 6.48 |

| Figure | Value |
|---|---|
| Violations after detailed routing | 0 |
| Cells (without fill) | 3344 |
| Area of the cells | 46675 um2 |
| Utilisation of the core | 33 % |

setup_slack and hold_slack are met at the slow and fast corners with the 5 % derate, and the routing is clean. The worst setup path ends at a line output at the slow corner, and the worst hold path is at the fast corner. At the fast corner the tree's delay to the flop at the end of the shortest path from pd_early (0.29 ns after clk_logic) exceeds the retime flops' clock-to-output (0.15 ns), which is the race of R18. The input buffer and four gates ahead of that flop make up the difference with 0.22 ns to spare, so the flow's hold repair found nothing to do. The clock tree and the clock pins of the 291 flops take most of the power. With every input quiet the power is that of the clock alone.

## Code timing

Before the flow, code_output_ns in the deskew configuration held the plan's estimate, ff=0.30, tt=0.55 and ss=1.00 ns. The flow's latest arrival is about 0.26 ns later at each corner. code_output_ns now holds the flow's latest arrival at each corner, rounded up to 10 ps (ff=0.56, tt=0.81, ss=1.26). The latest arrival is the time the model's plant takes the codes as settled, and the earliest is within 0.25 ns of it at every corner. The STA's hold check, not the model, holds the earliest arrival. The bench prints the configured value less its own latest arrival at each corner (code_output_difference_*), so a logic or flow change that moves the timing shows there.

With the new figures the model bench holds every row. The runs were `signoff sim signoff/deskew.toml model --corner C --out build/sim-flow-model-C`, tt on commit 43bbde3 and ss and ff on f2161fd (the same configuration and model), one corner at a time. signoff printed each row as met on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| code_margin_600, ps (setup side; hold side) | 228 (228; 592) | 150 (150; 607) | 272 (272; 580) |
| code_margin_300, ps | 592 | 607 | 580 |
| retime_margin, ps | 147 | 218 | 107 |
| lock_time_300 / lock_time_600, input cycles | 76 / 76 | 76 / 52 | 64 / 64 |
| lock losses in the ramps | 0 | 0 | 0 |

The setup side at 600 MHz is now the smaller one at every corner, because every corner takes the slowest configured arrival (1.26 ns). In the CI run of 8dc781e, with the plan's estimate, both margins were 332, 347 and 320 ps at tt, ss and ff, all on the hold side. retime_margin does not depend on the code timing.

## Power of the logic

The plan budgets 0.5 mW for the logic at 150 MHz. Before the clock gates the routed logic took 10.7 mW at the typical Liberty corner with OpenSTA's default activity, and 5.2 mW with every input quiet. The quiet figure is the clock alone: 2.31 mW of internal power in the clock pins of the 291 flops and 2.89 mW in the clock tree (2.09 mW internal to the clock buffers, 0.80 mW switching). In lock almost none of the flops changes from one cycle to the next, so the clock is where the power can be saved.

### Clock gates

Three clock gates (`dll_clock_gate`, a latch open while clk_logic is low and an AND) now feed 150 of the flops. The latch keeps the enable steady while the gated clock is high. Icarus and the flow both read the gate as plain RTL, and the kit's integrated gate (sg13g2_lgcp_1) is not used because the platform lists it as don't-use.

| Gate | Flops | Enable |
|---|---|---|
| write_gate (dll_regs) | 48, every host register but restart | a write, or the synchronised reset |
| tdc_gate (dll_seq) | 40, the decode register and the two readings | tdc_arm, or reset |
| decision_gate (dll_seq) | 62, the search bounds and tries, the run, direction and since counters, and the K correction state | a decision, the TDC pass, a reset entry, ST_FORCE, K correction off, out of lock, or reset |

Each enable covers every cycle in which a flop of its group can take a new value, so the logic's behaviour is unchanged. The reset terms keep the clock running while reset is held, so that a reset held from power-up (with no falling edge) still sets these flops in simulation. The code flops, the state, the timer and the status flops stay on the ungated clock, so the codes are still launched from the ungated tree, which now has 141 flops and the three gates as its sinks. restart clears itself every cycle, so it now has its own flop on the ungated clock.

TritonCTS builds one tree below each gate. With its stock arguments it then balanced the ungated tree against the gate latches and put four delay buffers (buf_16) ahead of it. The code flops' clock came about 0.1 ns later, and the latest code at the slow corner (1.35 ns) passed the configured code_output_ns of 1.26 ns. `-delay_buffer_derate 0` left the buffers in place. `-no_insertion_delay` in CTS_ARGS, an ORFS setting, turns the balancing off.

### Results

The runs were `signoff sim signoff/deskew.toml flow --corner tt --out build/sim-power-flowN` (routed layout with its extracted parasitics, Liberty timing). The column without the gates is the flow section's run on c1d181f, since the RTL and the flow settings had not changed since.

| Figure | Without gates (c1d181f) | Gates, stock CTS (ea6a844) | Gates, no delay buffers (16bb8a1) |
|---|---|---|---|
| Power, default activity, slow / typical / fast, mW | 8.45 / 10.73 / 13.49 | 8.47 / 10.75 / 13.52 | 8.27 / 10.50 / 13.21 |
| Power, every input quiet, slow / typical / fast, mW | 4.12 / 5.20 / 6.48 | 3.69 / 4.66 / 5.82 | 3.53 / 4.45 / 5.55 |
| Setup slack (slow), ns | 0.155 | 0.062 | 0.196 |
| Hold slack (fast), ns | 0.108 | 0.100 | 0.019 |
| Setup slack of the line outputs (slow), ns | 0.155 | 0.062 | 0.196 |
| Latest code after clk_logic, slow / typical / fast, ns | 1.255 / 0.810 / 0.555 | 1.348 / 0.870 / 0.603 | 1.213 / 0.781 / 0.526 |
| Earliest code after clk_logic, slow / typical / fast, ns | 1.012 / 0.646 / 0.446 | 1.136 / 0.727 / 0.503 | 0.942 / 0.595 / 0.407 |
| Setup / hold slack of pd_early and pd_late, worst corner, ns | 1.102 / 0.218 | 1.179 / 0.127 | 0.428 / 0.265 |
| Violations after detailed routing | 0 | 0 | 0 |
| Cells / area of the cells, um2 | 3344 / 46675 | 3399 / 48078 | 3406 / 46256 |

On 16bb8a1 every latest code stays 29 to 47 ps below the configured code_output_ns (ff=0.56, tt=0.81, ss=1.26) and comes 29 to 42 ps earlier than without the gates, so the model's code margins still hold. The hold slack of 0.019 ns is the status output `lost` at the fast corner. The status ports count from the mean clock arrival, which the later gated flops now pull up. pd_early and pd_late now also reach the decision gate's latch, which sets their setup slack at the slow corner.

The quiet figure shows little of the gating. OpenSTA gives a gated clock the clock's density times the duty that it propagates for the enable, and with the inputs quiet it finds the decision enable high 98 % of the time. A hand session on the routed 16bb8a1 design (`benches/flow_sta.tcl`'s reads and SDC, inputs quiet, then `set_power_activity -pins` on the output of each gate's AND) sets the lock case instead. The write and TDC clocks are still, and the decision clock pulses once every three cycles (density 1e8/s, duty 1/6). This is an estimate from an annotated activity, outside any bench.

| Lock estimate (16bb8a1, hand session) | slow | typical | fast |
|---|---|---|---|
| Power with every input quiet, mW | 2.17 | 2.74 | 3.42 |
| Flop clock pins / clock tree, mW | 1.06 / 1.11 | 1.32 / 1.42 | 1.60 / 1.82 |

The gates are kept. They take the clock's power in lock from 5.2 to about 2.7 mW at the typical corner. The plan's 0.5 mW is still missed by a factor of five. What is left is the 141 ungated flops, 96 of them the code flops on the line outputs, and the tree that feeds them. Gating the code flops would move the codes' launch, which the latch window has to hold, so it was not tried here.

The checks were `make test` (pytest with the Icarus reset test and the RTL tests, 523 passed) and `signoff sim signoff/deskew.toml logic --corner tt --out build/sim-power-logic` (14 cases, 0 failed checks, 0 unknown bits) on ea6a844, both again on 16bb8a1 (`--out build/sim-power-logic2`, the same RTL), and the flow bench above. Every one passed. The behavioural loop deck (`make loop-behavioural`, a design aid) gave the same lock cycles, last edge difference and cal_error at 600 and 300 MHz on 16bb8a1 as on d85ec7d without the gates.

## Design failures met

- The first run put the TDC inputs at half a period with no multicycle, and the path from them through the decode into the code flops gave -4.5 ns at the slow corner before placement. The snapshots are static when read, so the inputs now have a setup multicycle of 2.
- The turn register's path through the decode's multiply, the choice of reading and the code request into the code flops still missed by 1.1 ns at the slow corner after repair (ABC at the period), and by 0.5 ns with ABC aimed at 4.5 ns. The decoded readings are now registered in `dll_seq` (logic notes, design failures). Every internal path then met.
- Global routing stopped with congestion (GRT-0116) at 40 % utilisation and a density of 0.60 with the 0.3 layer adjustment. At 30 % and 0.50 it routes clean.
- With cki at 6.667 / 4 ns, the SDC that ORFS writes back rounds cki to 1.6667 ns. OpenSTA then found no common period of the two clocks (STA-1010) in the steps from placement on, and timed the outputs against an edge about 1.6 us on, where the clocks had drifted 50 ps apart. Both periods are now cut to four decimals with an exact ratio.
- With three clock gates in the logic, TritonCTS's latency balancing put four delay buffers ahead of the ungated tree, and the latest code at the slow corner moved from 1.26 to 1.35 ns, past the configured code_output_ns. `-delay_buffer_derate 0` changed nothing. CTS_ARGS now carries `-no_insertion_delay`, and the codes come 29 to 42 ps earlier than without the gates.
- A first SDC took placeholder retime delays (90 to 300 ps) before the retime deck ran. The deck gave 152 to 372 ps, which the SDC now holds.
