# Zero-delay deskew DLL, IHP SG13G2

This is a register-controlled, all-digital deskew DLL for the forwarded-clock
receiver of a die-to-die link. It takes the forwarded clock CKIN at 300 to
600 MHz and cancels the insertion delay of the receive clock tree by closing
its loop through a replica of that tree, so the clock at the receive flops
lines up with CKIN at the IP's pin. It is built with sg13_lv devices on a
1.2 V supply (1.14 to 1.26 V) for -40 to 125 C.

```
            +--------+ cki  +-------------+ ckd  +---------+      +--------+ ckout  +---------+ leaf
 CKIN pin --| inbuf  |----->| coarse line |----->| fine    |----->| outbuf |---+--->| rx tree |---> receive flops
     |      +--------+      | 64 stages   |      | 16 loads|      +--------+   |    | (VDDT)  |
     |                      +-------------+      +---------+                   |    +---------+
     |                          ^ one-hot select     ^ fine code, hand-off tag |    +---------+
     |      +--------+  ref  +----------------+                                +--->| replica |--+
     +----->| refbuf |------>| window PD      |<--- fb ---[ fbbuf ]<---------------| tree    |  |
            +--------+       +----------------+                                     +---------+  |
                |                | retime flops          +-------------------------+             |
                |                v                        | cyclic TDC: gated ring  |<-- start: fb
                +--div4--> control logic (SystemVerilog)<-| of 8 line stages,       |<-- stop: ref
                 (TSPC)    at CKIN/4                      | counter, snapshots      |
                                                          +-------------------------+
```

A cyclic TDC measures the interval from the feedback edge to the next input
edges with the line at its minimum and seeds the coarse code, so start-up
needs no linear search. The logic then searches the fine code, tracks with a
bang-bang phase detector whose dead window is two fine steps, and hands fine
overflow into the coarse line with a tag that travels with the edge, so no
edge already in the line sees a mixed code.

## Results

The fine section (dsk_fine) is drawn in Magic, and every deskew bench that holds it (line, duty, pd,
latch, noise, model and loop) simulates its extracted netlist (capacitance only). Every other block is
simulated from its schematic. All figures below come from `.ci/run` on a clean clone of commit 8dc781e
with an empty HOME (exit 0, deskew SIGNOFF OPEN with only pending rows, fine SIGNOFF PASS). The loop
rows come from the loop bench in its two-run form (a settling run with a behavioural line, then one
transistor run from each side, forced 3 fine steps outside the window at the code the model locks to
from reset). The noise figure is an estimate from .noise and edge slopes.

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| range (ns) | >= 3.4 | 6.64 | 9.25 | 4.92 | line bench, extracted fine | met |
| fine_span (coarse steps) | >= 1.25 at ss | | 1.44 | | line bench, extracted fine | met |
| fine_cover (coarse steps) | >= 1.0 | 1.48 | 1.44 | 1.57 | line bench, extracted fine | met |
| jitter_handoff (ps pp, worse direction) | <= 50 | 4.8 | 17.1 | 7.8 | line bench, extracted fine | met |
| duty_corners (%) | 45 to 55 | 50.37 | 50.02 | 49.77 | duty bench, extracted fine | met |
| duty, 20 mismatch samples at tt (%) | 45 to 55 | 47.47 to 53.29 | | | duty bench, extracted fine | met |
| random_jitter (ps rms, estimate) | <= 4 at ss | | 3.64 | | noise bench, extracted fine | met |
| random_jitter_stretch (ps rms) | <= 2 at ss | | 3.64 | | noise bench, extracted fine | stretch, missed |
| tdc_error (coarse steps, every code of both snapshots) | <= 1 | 0.89 | 0.99 | 0.94 | tdc bench, schematic | met |
| lock_tt | 1 | 1 | | | loop bench, extracted fine | met |
| lock | 1 | 1 | 1 | 1 | loop bench, extracted fine | met |
| phase_error (ps) | <= 40 | 11.1 | 20.4 | 7.4 | loop bench, extracted fine | met |
| jitter_pp (ps pp, no noise sources) | <= 50 | 0.49 | 0.63 | 0.37 | loop bench, extracted fine | met |
| power (mW, VDD, logic excluded) | <= 6 at tt | 1.60 | | | loop bench, extracted fine | met |
| model_agreement (%) | <= 20 | 3.8 | 2.7 | 2.0 | loop bench, extracted fine | met |
| lock_time_300 (input cycles) | <= 200 | 76 | 76 | 64 | model, extracted fine | met |
| lock_time_600 (input cycles) | <= 200 | 76 | 52 | 64 | model, extracted fine | met |
| ramp_300, ramp_600 (losses) | 0 | 0, 0 | 0, 0 | 0, 0 | model, extracted fine | met |
| logic_cases | >= 6 | 14 | | | logic bench | met |
| logic_bench (failed checks) | 0 | 0 | | | logic bench | met |
| logic_reset (unknown output bits, in and after reset) | 0 | 0 | | | logic bench | met |
| route_violations, setup_slack, hold_slack | | | | | flow | not built, pending |
| fine_dnl (fine steps) | <= 0.5 | 0.091 | 0.221 | 0.082 | fine bench, extracted | met |

The fine section's own configuration (signoff/fine.toml) ends SIGNOFF PASS in the same run: zero DRC
errors, LVS matched, fine_dnl met on the extraction at every corner and both faults caught. On the
schematic the same bench gives fine_dnl 0.122, 0.109 and 0.126 and a fine step of 10.84, 14.62 and
8.42 ps (tt, ss, ff, `signoff sim signoff/fine.toml fine --schematic` on bc5172b), against 9.66, 12.88
and 7.53 ps extracted (doc/plots/fine_steps.png, doc/fine.md).

The noise bench also runs the fine section's schematic at ss and prints each term beside the
extracted one: 3.57 ps rms in all on the schematic against 3.64 ps on the extraction, most of the
difference in x2 and x3, whose nodes carry the drawn wiring (doc/notes/noise.md).

power_mw is the average current of VDD times VDD over the late side's cycles in lock: the
whole IP with the replica tree, without the receive tree (VDDT) and without the control
logic, which has no power figure until its flow exists.

Rows of our own from the same run:

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| duty_mismatch_ss, 20 samples at ss (%) | 45 to 55 | | 45.40 to 54.75 | | met |
| latch_excursion (ps, an output edge outside the old and new codes' delays, codes moved across the ckd rise) | <= 2 | 16.5 | 29.8 | 12.0 | missed, pending after three attempts |
| latch_edges (runts, extra and missing output edges, same sweep) | 0 | 0 | 0 | 0 | met |
| refbuf_match (ps) | <= 8 | 7.7 | 9.7 | 2.1 | missed at ss, pending after eight attempts |
| tree_edge (ps) | <= 20 | 0.69 | 3.46 | 2.35 | met |
| pd_window (ps) | 9 to 34 | 24.8 | 32.9 | 18.8 | met |
| pd_center (ps) | <= 3 | 0.07 | 0.07 | 0.07 | met |
| pd_center_mismatch, 20 samples at tt (ps) | <= 4.5 | 3.75 | | | met |
| pd_window_mismatch, 20 samples at tt (ps) | >= 13.5 | 18.4 | | | met |
| pd_window_steps (window over the largest fine step) | >= 1.5 | 2.48 | 2.48 | 2.50 | met |
| pd_window_steps_mismatch | >= 1.5 | 1.83 | | | met |
| pd_exclusive | <= 0.25 | 2e-6 | 2e-5 | 3e-5 | met |
| div4_works at 1.5 GHz | 1 | 1 | 1 | 1 | met |
| tdc_count_sweep (wrong readings) | 0 | 0 | 0 | 0 | met |
| ramp_back_300, ramp_back_600 (losses, 125 to -40 C) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| code_margin_300, code_margin_600 (ps, codes to the nearer cki rise less setup or hold) | >= 0 | 332 | 347 | 320 | met |
| retime_margin (ps, after the retime flops' hold) | >= 0 | 147 | 218 | 107 | met |

Each transistor run started 3 fine steps outside the window on its side and locked. The receive leaf
rested 5.7 ps late and 11.1 ps early (late and early run) at tt, 1.0 ps early and 20.4 ps early at ss,
and 0.1 ps late and 7.4 ps early at ff, inside the resting bounds of -15.4 to +8.5, -20.7 to +10.4 and
-11.8 to +6.6 ps. The loop ran at the codes the model locks to from reset, coarse 18 at tt, 20 at ss
and 30 at ff. Against the CI run of bc5172b phase_error rose from 7.4, 13.4 and 4.5 ps. The loop's transistor decks
differ from those of that run in the last tree buffer (output pMOS 14 um in place of 20, for tree_edge,
doc/notes/clock.md) and in outbuf's input stage (1.08/0.72 um, for duty under mismatch at ss,
doc/notes/path.md). The detector window from measured fb offsets alone left the ff transistor runs at
4.50 ps (loop bench of d8a7e7f). We have not separated the two circuit changes. model_agreement fell
from 8.6, 9.9 and 20.3 % with that window and with the transistors' trajectory started at the
release's CKIN edge (doc/notes/loop.md).

In the latch bench a tracking step keeps every output edge within 1.6 ps of the interval between the
two codes' delays. In every down hand-off the fall of the last launch at the old coarse code leaves
early, because the tag writes the next code while n2 is still falling. Three attempts are recorded in
doc/notes/fine_latch.md. The best, 0.6 fF from each latch's storage node to n2 in scratch decks, removes
that fall at every corner but still leaves 5.8 ps at ss and 2.5 ps at ff, so the design is unchanged
and the row stays pending.

The crossings (ss, 1.14 V, -40 C; ff, 1.14 V, 125 C; and passives against transistors) were rerun with
the extracted fine section outside CI (doc/notes/crossings.md). Every line, duty and hand-off row and
tree_edge hold there. refbuf_match, pd_window at ss and cold, and tdc_error at the two supply and
temperature crossings miss and stand on the pending list.

The planted faults of the deskew configuration, a tree trunk segment entered in kilohms (ramp_300,
model) and a U clamp removed from the register block (logic_bench), were caught in the same run, and
so were the fine section's two faults (a load drawn with short gates and the load cell's schematic at
the symbol's default gate length, both by LVS).

The run took 55 minutes in all on 8 cores, 53 for the sign-off, and 383.9 CPU minutes, within the hour
and over the 240 CPU minutes aimed at (doc/notes/ci.md). The miss stands on the pending list (ci_time,
bench_cpu), which CI prints with the rows not met and the parts not built yet.

## Getting started

The project needs the tools of this machine: ngspice with the XSPICE d_cosim
model and Icarus Verilog (`ivlng`), xschem, the IHP SG13G2 kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with
OpenROAD and Yosys on the path, Python 3.11 with `venv`, and `signoff`, the sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN`
means that every failure is on the pending list.

Run the closed loop at the typical corner in its two-run form (builds everything first;
block runs, the model's start-up from reset, two behavioural settling runs and two transistor
runs, three ngspice runs at a time, 32 minutes of wall time at tt on commit 19491fd beside other
hand runs; prints the loop's figures):

    make loop

Run the tests (builds the netlists, the logic and the Python environment,
then runs pytest):

    make test

CI runs `.ci/run`, which installs what it needs, builds everything, runs `make test` and
then `signoff run` on signoff/deskew.toml and signoff/fine.toml over every bench, corner
and fault. It prints the pending list, the wall and CPU time of the sign-off and the
minutes of ngspice analysis of each bench (ngspice's own timer, which runs above the CPU time
on a loaded machine).

Longer runs stay outside CI and are recorded in doc/: `make loop-full` (the whole loop on
transistors at tt), `make model-sweep` (the loop model over 21 frequencies at each corner)
and `make crossings` (the shortest bench of each block at four crossings of process,
supply, temperature and passives).

`make flow` runs the kit's stock OpenROAD flow on the control logic into build/flow (about six
minutes on two cores); the flow bench in CI runs the same script in its own folder. `make plots
RUN=FOLDER` redraws doc/plots/delay_codes.png and doc/plots/model_lock.png from a signoff run
folder, and `make results-table RUN=FOLDER` prints the tables of the Results section from it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells (transistors), the source of every leaf, with the reason for each size beside the device |
| `spice/` | SPICE blocks above the leaves: line, fine section, tag FIFO, path, tree, detector, retime flops, divider, TDC and its count select, core |
| `rtl/` | control logic `dll_ctrl` in SystemVerilog |
| `flow/` | the stock OpenROAD flow's design configuration, SDC and run script for `dll_ctrl` |
| `model/` | z-domain loop model in Python, with `dll_ctrl` under cocotb |
| `benches/` | ngspice benches, their measurement code and the d_cosim wrappers |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
