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

All figures come from the schematic (no block is drawn yet). "CI" is the `signoff run`
inside `.ci/run` on a clean clone of commit 3a6e8d6, whose loop bench was stopped by hand
and whose other benches all finished; "loop" is the loop bench at tt run by
`signoff sim signoff/deskew.toml loop --corner tt` on the decks of commit 61784c7.
`.ci/run` on a clean clone of commit 6f70a94 then passed (exit 0, SIGNOFF OPEN with every
miss on the pending list, 101 minutes on two cores): its worst figure of each row equals
the one below, and its loop bench printed the loop figures below to the last digit.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| range (ns) | >= 3.4 | 7.13 | 10.26 | 5.07 | CI, line | met |
| fine_span (coarse steps) | >= 1.25 at ss | 1.45 | 1.31 | 1.50 | CI, line | met |
| fine_cover (coarse steps) | >= 1.0 | 1.45 | 1.31 | 1.50 | CI, line | met |
| jitter_handoff (ps pp) | <= 50 | 9.3 | 28.6 | 2.6 | CI, line | met |
| duty_corners (%) | 45 to 55 | 54.0 | 61.0 | 55.7 | CI, duty | unmet at ss and ff |
| duty, 20 samples at tt (%) | 45 to 55 | 48.1 to 58.9 | | | CI, duty | unmet, 7 of 20 outside |
| tdc_error (coarse steps) | <= 1 | 0.86 | 0.88 | 0.92 | CI, tdc | met |
| lock_tt | 1 | 1 | | | loop | met |
| lock | 1 | 1 | not run | not run | loop | unmet: whole loop at tt only |
| phase_error (ps) | <= 40 | 17.4 | not run | not run | loop | tt only |
| jitter_pp (ps pp, no noise sources) | <= 50 | 0.27 | not run | not run | loop | tt only |
| power (mW, VDD at 600 MHz) | <= 6 | 1.17 | | | loop | met |
| random_jitter (ps rms) | <= 4 at ss | | | | | not built |
| model rows, logic bench, flow | | | | | | not built |

Project rows of our own, from the same CI run: tree_edge 4.8 / 9.5 / 6.0 ps (at most 20,
met), div4_works at 1.5 GHz (met at every corner), detector window 21 ps and centre
1 ps at tt (met), refbuf_match 9.4 ps at tt and 11.1 ps at ss (at most 8, unmet), and
under 20 mismatch samples the detector centre reaches 6.5 ps (at most 4.5, unmet) and
the narrowest window 13 ps (at least 13.5, unmet).

In the loop bench's start-up run at tt the TDC seeded coarse code 18, one period of
delay (14.8 steps) above the lock near coarse 4 fine 2 that the probe run found, so the
seed points at the next lock point, about one step off.

In the loop run both preset runs locked: from 4 fine steps late (coarse 4, fine 6) in
64 input cycles, resting 7.7 ps early of the CKIN pin, and from 4 fine steps early (coarse 3,
fine 9) in 52 cycles, resting 17.4 ps early, so the detector's window sits about 10 ps early
of zero. The transient has no noise sources, so its 0.27 ps of peak-to-peak error is only
the deterministic ripple; random jitter waits for the noise bench. The four ngspice runs took
1340, 623, 4429 and 4097 CPU seconds (seed, probe, late, early), about 80 minutes of wall time
on two cores. The plot doc/plots/lock_transient.png (made by doc/plots/plot_loop.py from that
run folder) shows the error after each release, with the 16-cycle measurement windows shaded.

Every figure names the run that made it and whether it comes from the model,
the schematic or an extracted layout. Rows that are not met yet are listed in
`signoff/pending` with their reason, and CI prints that list.

## Getting started

The project needs the tools of this machine: ngspice with the XSPICE d_cosim
model and Icarus Verilog (`ivlng`), xschem, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN`
means that every failure is on the pending list.

Run the closed loop at the typical corner in its two-run form (builds everything first;
block runs, two behavioural settling runs and two transistor runs, three ngspice runs at a
time, about 30 minutes of wall time; prints the loop's figures):

    make loop

Run the tests (builds the netlists, the logic and the Python environment,
then runs pytest):

    make test

CI runs `.ci/run`, which installs what it needs, builds everything, runs `make test` and
then `signoff run` on signoff/deskew.toml and signoff/fine.toml over every bench, corner
and fault. It prints the pending list, the wall and CPU time of the sign-off and the
ngspice CPU minutes of each bench.

Longer runs stay outside CI and are recorded in doc/: `make loop-full` (the whole loop on
transistors at tt), `make model-sweep` (the loop model over 21 frequencies at each corner)
and `make crossings` (the shortest bench of each block at four crossings of process,
supply, temperature and passives).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells (transistors), drawn by `cells/draw.py` |
| `spice/` | SPICE blocks above the leaves: line, fine section, tag FIFO, path, tree, detector, divider, TDC, core |
| `rtl/` | control logic `dll_ctrl` in SystemVerilog |
| `model/` | z-domain loop model in Python, with `dll_ctrl` under cocotb |
| `benches/` | ngspice benches, their measurement code and the d_cosim wrappers |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
