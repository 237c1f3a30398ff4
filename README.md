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

All figures are from the schematic; no block is drawn yet. Every row comes from `.ci/run` on a
clean clone of commit 94512b5, whose sign-off ran every bench and fault at every corner. Its loop
rows are those of the loop bench of 9f57b11 (`signoff sim signoff/deskew.toml loop --corner C`,
read again under 0713f82) to the last digit, and the block, model and logic rows those of the CI
run of a91cfe2 but for the temperature ratios of the model, which moved by less than 1e-6 (model notes). The model rows come from the loop model with block
figures that the same run made at each corner, and the loop rows from the loop bench in its
two-run form (a settling run with a behavioural line, then one transistor run from each side,
forced 3 fine steps outside the window at the code the model locks to from reset).

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| range (ns) | >= 3.4 | 6.64 | 9.25 | 4.92 | line bench | met |
| fine_span (coarse steps) | >= 1.25 at ss | | 1.43 | | line bench | met |
| fine_cover (coarse steps) | >= 1.0 | 1.49 | 1.43 | 1.59 | line bench | met |
| jitter_handoff (ps pp, worse direction) | <= 50 | 4.6 | 18.2 | 7.6 | line bench | met |
| duty_corners (%) | 45 to 55 | 50.4 | 49.9 | 49.8 | duty bench | met |
| duty, 20 mismatch samples at tt (%) | 45 to 55 | 48.05 to 52.93 | | | duty bench | met |
| random_jitter (ps rms, estimate) | <= 4 at ss | | 3.75 | | noise bench | met |
| random_jitter_stretch (ps rms) | <= 2 at ss | | 3.75 | | noise bench | stretch, missed |
| tdc_error (coarse steps, every code of both snapshots) | <= 1 | 0.89 | 0.99 | 0.94 | tdc bench | met |
| lock_tt | 1 | 1 | | | loop bench | met |
| lock | 1 | 1 | 1 | 1 | loop bench | met |
| phase_error (ps) | <= 40 | 11.0 | 8.5 | 12.2 | loop bench | met |
| jitter_pp (ps pp, no noise sources) | <= 50 | 0.47 | 0.65 | 0.40 | loop bench | met |
| power (mW, VDD, logic excluded) | <= 6 at tt | 1.55 | | | loop bench | met |
| model_agreement (%) | <= 20 | 8.0 | 9.0 | 9.6 | loop bench | met |
| lock_time_300 (input cycles) | <= 200 | 100 | 52 | 88 | model | met |
| lock_time_600 (input cycles) | <= 200 | 100 | 76 | 88 | model | met |
| ramp_300, ramp_600 (losses) | 0 | 0, 0 | 0, 0 | 0, 0 | model | met |
| logic_cases | >= 6 | 14 | | | logic bench | met |
| logic_bench (failed checks) | 0 | 0 | | | logic bench | met |
| logic_reset (unknown output bits, in and after reset) | 0 | 0 | | | logic bench | met |
| route_violations, setup_slack, hold_slack | | | | | flow | not built, pending |
| fine_dnl (fine steps) | <= 0.5 | 0.056 | 0.055 | 0.048 | fine bench | met on the schematic, pending until the layout |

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
| pd_window_steps (window over the largest fine step) | >= 1.5 | 2.49 | 2.46 | 2.41 | met |
| pd_window_steps_mismatch | >= 1.5 | 1.78 | | | met |
| pd_exclusive | <= 0.25 | 2e-6 | 2e-5 | 3e-5 | met |
| div4_works at 1.5 GHz | 1 | 1 | 1 | 1 | met |
| tdc_count_sweep (wrong readings) | 0 | 0 | 0 | 0 | met |
| ramp_back_300, ramp_back_600 (losses, 125 to -40 C) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| code_margin_300, code_margin_600 (ps, codes to the nearer cki rise less setup or hold) | >= 0 | 332 | 347 | 320 | met |
| retime_margin (ps) | >= 0 | 177 | 263 | 127 | met |

Each transistor run started 3 fine steps outside the window on its side (21 to 39 ps of
forced offset), made its first decision the right way, locked after three or four corrections,
and rested in the window through the decision after lock at every corner. The receive leaf
rested 8.4 ps late and 11.0 ps early at tt, 8.5 ps late and 6.0 ps early at ss, and 4.2 ps late
and 12.2 ps early at ff. From the window, its centre and the path offset, the leaf can rest
anywhere from -13.7 to +10.4 ps at tt, -17.9 to +13.2 ps at ss and -13.1 to +7.0 ps at ff.
The loop ran at the code the model locks to from reset: coarse 19 at tt, 21 and 22 at ss, and
30 and 31 at ff. doc/loop.md has the runs, their codes and their CPU time.

All three planted faults were caught in the CI run of 94512b5: a fine load whose gate is
shorted (fine_span, line bench at ss), a tree trunk segment entered in kilohms (ramp_300, model)
and a U clamp removed from the register block (logic_bench).

The CI run of 94512b5 took 46 minutes in all on 8 cores, 45 for the sign-off, and 315.5 CPU
minutes, within the hour and over the 240 CPU minutes aimed at. Its six transistor loop runs took
19.4 to 22.5 CPU minutes each at 200 points a cycle, the tdc bench, which reads every code of both
snapshots, 94.4 over its three corners, and the loop's block and settling runs 30.2, so these alone
come to 252 (doc/notes/ci.md). The miss stands on the pending list (ci_time, bench_cpu), which CI prints with
the rows not met and the parts not built yet.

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
