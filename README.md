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
simulated from its schematic, and the control logic is timed as a routed layout on the kit's Liberty.
All figures below come from `.ci/run` on a clean clone of commit cab8356 with an empty HOME (exit 0,
deskew SIGNOFF OPEN with only pending rows, fine SIGNOFF PASS); the run of 0c10dfb, which changed
only the datasheet, printed the same tables line for line. The tables are printed by
`make results-table RUN=FOLDER` (doc/results_table.py) from that run's values.csv and report.json. The
loop rows come from the loop bench in its two-run form (a settling run with a behavioural line, then
one transistor run from each side, forced 3 fine steps outside the window at the code the model locks
to from reset). The noise figure is an estimate from .noise and edge slopes.

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| range (ns) | >= 3.4 | 6.64 | 9.25 | 4.92 | line bench, schematic, dsk_fine extracted | met |
| fine_span (coarse steps) | >= 1.25 | - | 1.44 | - | line bench, schematic, dsk_fine extracted | met |
| fine_cover (coarse steps) | >= 1 | 1.48 | 1.44 | 1.57 | line bench, schematic, dsk_fine extracted | met |
| duty (%, 20 mismatch samples) | 45 to 55 | 47.5 to 53.3 | - | - | duty bench, schematic, dsk_fine extracted | met |
| duty_corners (%) | 45 to 55 | 50.4 | 50.0 | 49.8 | duty bench, schematic, dsk_fine extracted | met |
| random_jitter (ps) | <= 4 | - | 3.64 | - | noise bench, schematic, dsk_fine extracted | met |
| random_jitter_stretch (ps) | <= 2 | - | 3.64 | - | noise bench, schematic, dsk_fine extracted | stretch, missed |
| jitter_handoff (ps) | <= 50 | 4.82 | 17.0 | 7.75 | line bench, schematic, dsk_fine extracted | met |
| tdc_error (coarse steps) | <= 1 | 0.888 | 0.986 | 0.937 | tdc bench, schematic | met |
| lock_tt | >= 1 | 1 | - | - | loop bench, schematic, dsk_fine extracted | met |
| lock | >= 1 | 1 | 1 | 1 | loop bench, schematic, dsk_fine extracted | met |
| phase_error (ps) | <= 40 | 11.1 | 20.4 | 7.43 | loop bench, schematic, dsk_fine extracted | met |
| jitter_pp (ps) | <= 50 | 0.513 | 0.629 | 0.371 | loop bench, schematic, dsk_fine extracted | met |
| power (mW) | <= 6 | 1.60 | - | - | loop bench, schematic, dsk_fine extracted | met |
| model_agreement (%) | <= 20 | 3.35 | 2.65 | 1.95 | loop bench, schematic, dsk_fine extracted | met |
| lock_time_300 (cycles) | <= 200 | 76 | 76 | 64 | model bench, model, dsk_fine extracted | met |
| lock_time_600 (cycles) | <= 200 | 76 | 52 | 64 | model bench, model, dsk_fine extracted | met |
| ramp_300 (events) | <= 0 | 0 | 0 | 0 | model bench, model, dsk_fine extracted | met |
| ramp_600 (events) | <= 0 | 0 | 0 | 0 | model bench, model, dsk_fine extracted | met |
| logic_cases (cases) | >= 6 | 14 | - | - | logic bench, model | met |
| logic_bench (checks) | <= 0 | 0 | - | - | logic bench, model | met |
| logic_reset (bits) | <= 0 | 0 | - | - | logic bench, model | met |
| route_violations (violations) | <= 0 | 0 | - | - | flow bench, routed layout, Liberty timing | met |
| setup_slack (ns) | >= 0 | 0.196 | - | - | flow bench, routed layout, Liberty timing | met |
| hold_slack (ns) | >= 0 | 0.0192 | - | - | flow bench, routed layout, Liberty timing | met |
| fine_dnl (fine steps) | <= 0.5 | 0.0907 | 0.221 | 0.0819 | fine bench, extracted | met |

Rows of our own from the same run:

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| duty_mismatch_ss (%, 20 mismatch samples) | 45 to 55 | - | 45.4 to 54.7 | - | duty bench, schematic, dsk_fine extracted | met |
| latch_excursion (ps) | <= 2 | 16.5 | 29.8 | 11.8 | latch bench, schematic, dsk_fine extracted | missed, pending |
| latch_edges (edges) | <= 0 | 0 | 0 | 0 | latch bench, schematic, dsk_fine extracted | met |
| refbuf_match (ps) | <= 8 | 7.72 | 9.73 | 2.10 | refbuf bench, schematic | missed, pending |
| pd_window (ps) | 9 to 34 | 23.8 | 31.2 | 17.9 | pd bench, schematic, dsk_fine extracted | met |
| pd_center (ps) | <= 3 | 0.141 | 0.211 | 0.141 | pd bench, schematic, dsk_fine extracted | met |
| pd_center_mismatch (ps, 20 mismatch samples) | <= 4.5 | 0.0659 to 3.68 | - | - | pd bench, schematic, dsk_fine extracted | met |
| pd_window_mismatch (ps, 20 mismatch samples) | >= 13.5 | 17.2 to 28.3 | - | - | pd bench, schematic, dsk_fine extracted | met |
| pd_exclusive | <= 0.25 | 2.1e-06 | 4.2e-12 | 3.1e-05 | pd bench, schematic, dsk_fine extracted | met |
| pd_window_steps | >= 1.5 | 2.38 | 2.35 | 2.36 | pd bench, schematic, dsk_fine extracted | met |
| pd_window_steps_mismatch (20 mismatch samples) | >= 1.5 | 1.71 to 2.91 | - | - | pd bench, schematic, dsk_fine extracted | met |
| div4_works | >= 1 | 1 | 1 | 1 | div4 bench, schematic | met |
| tree_edge (ps) | <= 20 | 0.693 | 3.46 | 2.35 | tree bench, schematic | met |
| tdc_count_sweep (readings) | <= 0 | 0 | 0 | 0 | tdc bench, schematic | met |
| code_margin_300 (ps) | >= 0 | 592 | 607 | 580 | model bench, model, dsk_fine extracted | met |
| code_margin_600 (ps) | >= 0 | 228 | 150 | 272 | model bench, model, dsk_fine extracted | met |
| retime_margin (ps) | >= 0 | 147 | 216 | 107 | model bench, model, dsk_fine extracted | met |
| ramp_back_300 (events) | <= 0 | 0 | 0 | 0 | model bench, model, dsk_fine extracted | met |
| ramp_back_600 (events) | <= 0 | 0 | 0 | 0 | model bench, model, dsk_fine extracted | met |

A dash marks a corner at which the row is not judged.

The fine section's own configuration (signoff/fine.toml) ends SIGNOFF PASS in the same run: zero DRC
errors, LVS matched, fine_dnl met on the extraction at every corner and both layout faults caught.

power is the average current of VDD times VDD over the late side's cycles in lock: the whole IP with
the replica tree, without the receive tree (VDDT) and without the control logic. The routed logic
takes 4.45 mW at 150 MHz at the typical Liberty corner with every input quiet and 10.5 mW with
OpenSTA's default activity (flow bench, same run), against the plan's 0.5 mW; that budget stands on
the pending list (logic_power) with three attempts in doc/notes/flow.md.

The flow bench runs the kit's stock OpenROAD flow on dll_ctrl and times the routed layout with its
extracted parasitics at the slow and the fast Liberty corner alone, with a 5 % derate. Its SDC holds
every code inside one cki latch window at 600 MHz and the retimed detector outputs against the
logic's clock tree (doc/notes/flow.md). The latest code reaches the line 1.21, 0.78 and 0.53 ns after
clk_logic at the slow, typical and fast corners, inside the 1.26, 0.81 and 0.56 ns that the model and
loop benches take.

Each transistor run started 3 fine steps outside the window on its side and locked. The receive leaf
rested 5.7 ps late and 11.1 ps early (late and early run) at tt, 1.0 ps early and 20.4 ps early at ss,
and 0.1 ps late and 7.4 ps early at ff, inside the resting bounds of -15.4 to +8.0, -20.1 to +9.9 and
-11.2 to +5.7 ps. The loop ran at the codes the model locks to from reset, coarse 18 at tt, 20 at ss
and 30 at ff.

In the latch bench a tracking step keeps every output edge within 1.6 ps of the interval between the
two codes' delays. In every down hand-off the fall of the last launch at the old coarse code leaves
early, because the tag writes the next code while n2 is still falling. Three attempts are recorded in
doc/notes/fine_latch.md, and the row stays pending.

The crossings (ss, 1.14 V, -40 C; ff, 1.14 V, 125 C; and passives against transistors) were run with
the extracted fine section outside CI (doc/notes/crossings.md). Every line, duty and hand-off row,
tree_edge and, since the detector's unit load went to 1.5 um, pd_window hold there. refbuf_match and
tdc_error at the two supply and temperature crossings miss and stand on the pending list, with eight
and three recorded attempts.

The planted faults of the deskew configuration, a tree trunk segment entered in kilohms (ramp_300,
model) and a U clamp removed from the register block (logic_bench), were caught in the same run, and
so were the fine section's two faults (a load drawn with short gates and the load cell's schematic at
the symbol's default gate length, both by LVS).

The run of cab8356 took 62 minutes in all on 8 cores, 60 for the sign-off, and 434.1 CPU minutes; the
run of 0c10dfb took 67 minutes, 65 for the sign-off, and 475.1 CPU minutes. Both are over the hour and
the 240 CPU minutes aimed at (doc/notes/ci.md). The miss stands on the pending list (ci_time,
bench_cpu), which CI prints with the rows not met.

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
