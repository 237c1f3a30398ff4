# CI runs

Each run is `.ci/run` on a clean clone beside the project (`git clone . ../ci-clone`, then
`HOME=$(mktemp -d) bash .ci/run`) on a machine with 8 cores. Every figure is from the schematic.
The CPU minutes are those of the whole sign-off, user and system, as `/usr/bin/time` reads them;
the analysis minutes are ngspice's own timer summed over every bench and fault.

| Commit | Exit | Sign-off wall time | Whole `.ci/run` | Sign-off CPU minutes | ngspice analysis minutes | Verdicts |
|---|---|---|---|---|---|---|
| de59317 | 1 | 46 min | 47 min | not read (see below) | 226 (pd, model and noise missing) | deskew FAIL (faults), fine OPEN |
| 2b7401d | 0 | 55 min | 57 min | 298.2 | 328.1 | deskew OPEN, fine OPEN, faults 3 of 3 |
| 262f4be | 0 | 62 min | 63 min | 339.7 | 369.8 | deskew OPEN, fine OPEN, faults 3 of 3 |

The two green runs gave the same value for every row, so the spread of their run times is the
machine's own. Both miss the aim of 240 CPU minutes, and the second also the hour. Of the
analysis minutes of 262f4be, the loop bench took 196, duty 51, pd 26, the fine-load fault 20,
line 20, model 16, tdc 14 and the tree-trunk fault 10. The miss stands in `signoff/pending` as
ci_time.

## Failures met

- Sign-off CPU time not read (run of de59317). When a sign-off command fails, `/usr/bin/time`
  writes "Command exited with non-zero status 1" above its figures, and `.ci/run` read that
  line as the figures. It now reads the last line and fails when that holds no numbers.
- Benches missing from the CPU report (run of de59317). The report summed ngspice's "Total
  analysis time" lines, which a deck with a control block prints only on `rusage`, so pd, model
  and noise counted 0. Every control block now ends with `rusage all`, and the report fails on an
  ngspice log without an analysis time.
- Report figures above the CPU time (run of 2b7401d). ngspice's analysis time follows the clock,
  so under load it runs above the process CPU time (328 against 298 minutes). The report now
  prints them as analysis minutes, and the CPU figure is the sign-off's own.
- The circuit fault of the model was not taken as caught in the run of de59317; cause and fix
  are in the model notes.
