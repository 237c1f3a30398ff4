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

The fine section (dsk_fine) is drawn in Magic and every deskew bench that holds it (line, duty, pd,
model and loop) simulates its extracted netlist (capacitance only); every other block is simulated
from its schematic, and the noise bench reads the fine section's schematic. The figures come from
`.ci/run` on a clean clone of commit bc5172b, except the ss figures of the model and loop benches,
whose block run at ss stopped before the last falling edge of the fine section reached its output
(fixed in the next commit, see the model notes). Those come from `signoff sim signoff/deskew.toml
model --corner ss` and `... loop --corner ss` on that commit, which differs from bc5172b only in
the stop time of that block run, a fault's patch and its place. The loop rows come from the loop
bench in its two-run form (a settling run with a behavioural line, then one transistor run from
each side, forced 3 fine steps outside the window at the code the model locks to from reset).

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| range (ns) | >= 3.4 | 6.64 | 9.25 | 4.92 | line bench, extracted fine | met |
| fine_span (coarse steps) | >= 1.25 at ss | | 1.44 | | line bench, extracted fine | met |
| fine_cover (coarse steps) | >= 1.0 | 1.45 | 1.44 | 1.55 | line bench, extracted fine | met |
| jitter_handoff (ps pp, worse direction) | <= 50 | 4.6 | 16.6 | 8.5 | line bench, extracted fine | met |
| duty_corners (%) | 45 to 55 | 49.6 | 48.8 | 49.3 | duty bench, extracted fine | met |
| duty, 20 mismatch samples at tt (%) | 45 to 55 | 46.60 to 52.52 | | | duty bench, extracted fine | met |
| random_jitter (ps rms, estimate) | <= 4 at ss | | 3.57 | | noise bench, schematic | met |
| random_jitter_stretch (ps rms) | <= 2 at ss | | 3.57 | | noise bench, schematic | stretch, missed |
| tdc_error (coarse steps, every code of both snapshots) | <= 1 | 0.89 | 0.99 | 0.94 | tdc bench, schematic | met |
| lock_tt | 1 | 1 | | | loop bench, extracted fine | met |
| lock | 1 | 1 | 1 | 1 | loop bench, extracted fine | met |
| phase_error (ps) | <= 40 | 7.4 | 13.4 | 4.5 | loop bench, extracted fine | met |
| jitter_pp (ps pp, no noise sources) | <= 50 | 0.47 | 0.65 | 0.32 | loop bench, extracted fine | met |
| power (mW, VDD, logic excluded) | <= 6 at tt | 1.60 | | | loop bench, extracted fine | met |
| model_agreement (%) | <= 20 | 8.6 | 9.9 | 20.3 | loop bench, extracted fine | missed at ff, pending |
| lock_time_300 (input cycles) | <= 200 | 76 | 76 | 64 | model, extracted fine | met |
| lock_time_600 (input cycles) | <= 200 | 76 | 52 | 64 | model, extracted fine | met |
| ramp_300, ramp_600 (losses) | 0 | 0, 0 | 0, 0 | 0, 0 | model, extracted fine | met |
| logic_cases | >= 6 | 14 | | | logic bench | met |
| logic_bench (failed checks) | 0 | 0 | | | logic bench | met |
| logic_reset (unknown output bits, in and after reset) | 0 | 0 | | | logic bench | met |
| route_violations, setup_slack, hold_slack | | | | | flow | not built, pending |
| fine_dnl (fine steps) | <= 0.5 | 0.091 | 0.221 | 0.082 | fine bench, extracted | met |

The fine section's own configuration (signoff/fine.toml) ends SIGNOFF PASS in the same CI run:
zero DRC errors, LVS matched, fine_dnl met on the extraction at every corner and the layout fault
caught. On the schematic the same bench gives fine_dnl 0.122, 0.109 and 0.126 and a fine step of
10.84, 14.62 and 8.42 ps (tt, ss, ff, `signoff sim signoff/fine.toml fine --schematic` on
bc5172b), against 9.66, 12.88 and 7.53 ps extracted (doc/plots/fine_steps.png, doc/fine.md).

Rows that moved with the extraction, against the schematic figures of the CI run of 94512b5 (fine
section at its earlier sizes, before it was drawn): jitter_handoff 4.6, 18.2 and 7.6 ps; fine_cover
1.49, 1.43 and 1.59; duty 50.4, 49.9 and 49.8 %; phase_error 11.0, 8.5 and 12.2 ps; model_agreement
8.0, 9.0 and 9.6 %; lock_time 100, 52 and 88 cycles; random_jitter 3.75 ps. The fine section was
resized for its drawn wiring (doc/notes/layout.md, doc/notes/fine_latch.md), so these pairs
compare two designs as well as two netlists.

power_mw is the average current of VDD times VDD over the late side's cycles in lock: the
whole IP with the replica tree, without the receive tree (VDDT) and without the control
logic, which has no power figure until its flow exists.

Rows of our own from the same runs:

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| refbuf_match (ps) | <= 8 | 7.7 | 9.7 | 2.1 | missed at ss, pending |
| tree_edge (ps) | <= 20 | 18.8 | 27.5 | 11.6 | missed at ss, pending |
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
| retime_margin (ps) | >= 0 | 177 | 263 | 127 | met |

Each transistor run started 3 fine steps outside the window on its side and locked. On the
extracted fine section the receive leaf rested 0.4 ps and 7.4 ps early (late and early run) at tt,
and 3.2 ps late and 4.5 ps early at ff, in the CI run of bc5172b; at ss (`signoff sim`, next commit) it rested 5.7 ps late and 13.4 ps early, at coarse 20. The loop ran at the
code the model locks to from reset: coarse 18 at tt and 30 at ff. doc/loop.md has the earlier runs on
the schematic fine section, their codes and their CPU time.

The planted faults of the deskew configuration, a tree trunk segment entered in kilohms (ramp_300,
model) and a U clamp removed from the register block (logic_bench), are rerun by every sign-off; in the
CI run of bc5172b the first could not be judged, because ramp_300 at ss had no value. The fine section's
configuration catches its two faults by LVS: a load drawn with short gates, and the load cell's
schematic left at the symbol's default gate length (`signoff run signoff/fine.toml` on the commit after
bc5172b, SIGNOFF PASS).

The CI run of bc5172b took 54 minutes in all on 8 cores, 53 for the sign-off, and 326.5 CPU minutes,
within the hour and over the 240 CPU minutes aimed at (doc/notes/ci.md). The miss stands on the pending
list (ci_time, bench_cpu), which CI prints with the rows not met and the parts not built yet.

## Getting started

The project needs the tools of this machine: ngspice with the XSPICE d_cosim
model and Icarus Verilog (`ivlng`), xschem, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the sign-off command.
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

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells (transistors), the source of every leaf, with the reason for each size beside the device |
| `spice/` | SPICE blocks above the leaves: line, fine section, tag FIFO, path, tree, detector, retime flops, divider, TDC and its count select, core |
| `rtl/` | control logic `dll_ctrl` in SystemVerilog |
| `model/` | z-domain loop model in Python, with `dll_ctrl` under cocotb |
| `benches/` | ngspice benches, their measurement code and the d_cosim wrappers |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
