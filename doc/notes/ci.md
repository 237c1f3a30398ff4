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
| ed62a14 | 0 | 51 min | 53 min | 293.1 | 326.7 | deskew OPEN, fine OPEN, faults 3 of 3 |
| 6c34c72 | 0 | 56 min | 57 min | 317.4 | 355.4 | deskew OPEN, fine OPEN, faults 3 of 3 |
| 26b2380 | 0 | 25 min | 30 min | 144.8 | 156.6 | deskew OPEN, fine OPEN, faults 3 of 3 |
| c09023f | 0 | 27 min | 28 min | 148.1 | 183.3 | deskew OPEN, fine OPEN, faults 3 of 3 |
| b8094dd | 0 | 26 min | 27 min | 156.3 | 175.0 | deskew OPEN, fine OPEN, faults 3 of 3 |
| 9c0aa15 | 0 | 24 min | 25 min | 140.5 | 155.7 | deskew OPEN, fine OPEN, faults 3 of 3 |
| a91cfe2 | 1 | 55 min | 57 min | 275.3 (loop runs stopped) | not read (stopped runs) | deskew FAIL (loop benches stopped), fine OPEN, faults 3 of 3 |
| 94512b5 | 0 | 45 min | 46 min | 315.5 | 433.4 (475.6 printed, see below) | deskew OPEN, fine OPEN, faults 3 of 3 |
| bc5172b | 1 | 53 min | 54 min | 326.5 | 395.9 (model and loop at ss stopped early) | deskew FAIL (model and loop block run at ss, a fault patch that no longer applied, model_agreement missed at ff), fine PASS, faults 1 of 3 and 1 of 1 |
| 8dc781e | 0 | 53 min | 55 min | 383.9 | 559.8 | deskew OPEN, fine PASS, faults 2 of 2 and 2 of 2 |
| cab8356 | 0 | 60 min | 62 min | 434.1 | 618.2 | deskew OPEN, fine PASS, faults 2 of 2 and 2 of 2 |
| 0c10dfb | 0 | 65 min | 67 min | 475.1 | 675.4 | deskew OPEN, fine PASS, faults 2 of 2 and 2 of 2 |

The runs of 2b7401d and 262f4be gave the same value for every row, so the spread of their run
times is the machine's own. Both miss the aim of 240 CPU minutes, and the second also the hour. Of
the analysis minutes of 262f4be, the loop bench took 196, duty 51, pd 26, the fine-load fault 20,
line 20, model 16, tdc 14 and the tree-trunk fault 10.

The run of ed62a14 is within the hour (51 minutes for the sign-off, 53 for the whole of `.ci/run`)
and still misses the CPU aim at 293 minutes. Its analysis minutes were loop 165, duty 40, pd 28,
model 22, line 19, the tree-trunk fault 17, tdc 14, the fine-load fault 5, div4 4, refbuf 4, fine 4,
tree 3 and noise 2. The run of 6c34c72, which changed only documents and the pending list's
reasons, gave the same value for every row in 56 minutes and 317 CPU minutes, so the machine's
spread between identical runs is again about 8 %. The miss stood in `signoff/pending` as ci_time until
the run of 26b2380.

The run of 26b2380 took 25 minutes for the sign-off, 30 for the whole of `.ci/run`, and 144.8 CPU
minutes. Its analysis minutes were loop 82, duty 19, model 12, pd 9, line 9, the tree-trunk fault 9,
tdc 7, the fine-load fault 3, refbuf 2, div4 2, fine 1, noise 1 and tree 1. Every row gave the value
of the run of ed62a14 except the loop at tt, where the settling runs' divider now comes from the
block run (phase_error 8.10 in place of 8.07 ps, jitter_pp 0.64 in place of 0.78 ps, one correction
fewer on the early side). That change saves about 4 CPU minutes. The rest of the halving is the
host: the machine of this run is about twice as fast as that of the earlier runs, for the same decks.

- The loop bench at tt alone (`signoff sim signoff/deskew.toml loop --corner tt`, commit c0b5773,
  the decks of ed62a14, nothing else running) took 1683 CPU seconds and 16 minutes on this host, with
  the same figures as in CI. The CI run of ed62a14 charged the same bench 3079 CPU seconds, and the
  block runs, settling runs and transistor runs all took 1.8 times their time here.
- Load does not explain it. A 16 ns piece of the transistor deck (the `--slice=20` deck of c0b5773 at tt, run by hand with `ngspice -b`)
  took 121 CPU seconds alone, 121 to 132 with eight copies at once on the 8 cores, 145 to 149 with
  twelve, and 126 on average with sixteen.
- The CPU time of the sign-off therefore follows the host by up to a factor of two. On the host of
  the earlier runs the same work took 293 and 317 CPU minutes, over the aim of 240, and a two-core
  machine of that speed would need about two and a half hours. On this host it takes about 145, and
  a two-core machine about 75 minutes for the sign-off.

We also tried saving only the written vectors in the transistor deck (`.save`), since ngspice keeps
every node otherwise and a 100 ns run grows to 1.2 GB. A 60 ns piece of the same deck, two runs side by side, took 412 against 416 CPU
seconds and 317 against 743 MB, so it was not kept: the time is in device evaluation, not in storing
the results.

The run of c09023f (the detector's block run in 0.5 ps steps, and the whole-loop decks from uic)
shared the machine with `make loop-full`, whose three ngspice runs went on beside the sign-off for
all but its last minute. Its analysis minutes were loop 87, duty 26, model 18, pd 12, line 12, the
tree-trunk fault 10, tdc 8, refbuf 3, the fine-load fault 3, div4 2, fine 1, noise 1 and tree 1,
higher than those of 26b2380 because the clock ran on while the processes waited. Every row gave
the value of the run of 26b2380 except model_agreement at ff (16.4 in place of 58.1 %).

The run of b8094dd (the whole-loop record, and the CKIN edge rate of `--full` over the measurement
window, a path that CI does not run) gave every row the value of the run of c09023f, alone on the
machine, in 26 minutes and 156.3 CPU minutes. Its analysis minutes were loop 88, duty 22, model 17,
pd 11, line 10, the tree-trunk fault 9, tdc 7, refbuf 3, the fine-load fault 3, div4 2, tree 1,
fine 1 and noise 1.

The run of 9c0aa15 (a test comment, a constant's comment and document labels after b8094dd), alone
on the machine, gave every row the value of the run of c09023f in 24 minutes for the sign-off, 25 for
the whole of `.ci/run`, and 140.5 CPU minutes. Its analysis minutes were loop 80, duty 18, model 15,
pd 10, the tree-trunk fault 9, line 9, tdc 6, the fine-load fault 3, refbuf 2, div4 2, fine 1, tree 1
and noise 1. The line bench took 168, 155 and 190 s of analysis at tt, ss and ff, and a duty run 42
to 67 s, so both still miss their own budgets (bench_cpu). Between 26b2380 and 9c0aa15 the same host
gave 140 to 156 CPU minutes, within the hour and the aim of 240.

The run of a91cfe2 is the first with the loop bench at the chip's own operating point, forced 3
fine steps outside the window and run through a decision in lock at 200 points a cycle, and with
the tdc bench reading every code of both snapshots. Its six transistor loop runs were stopped after
about 5 CPU minutes each, because the settling run at ss showed that the first decision after the
counter preset read a stale sample there (loop notes), so the deskew sign-off failed on the loop
rows and the CPU report on the stopped logs. Every other bench and the three faults ran whole, with
every other row as in the README. The sign-off took 55 minutes and 275.3 CPU minutes. The analysis
minutes were tdc 169, loop 62 (stopped), model 48, duty 25, pd 16, line 13, refbuf 3, tree 2, div4 2
and noise 1, with the faults' reruns inside them.

The loop benches of the fix (9f57b11), run one corner each with `signoff sim`, three at once beside
the last 30 minutes of that CI run, took 1330 to 1555 CPU seconds a transistor run, 460 to 480
a corner in block runs and about 240 in settling runs, about 55 CPU minutes a corner and 37 minutes
of wall time. With them in place of the stopped runs, the sign-off comes to about 370 CPU minutes,
and its wall time to about 70 minutes, set by the three loop benches beside the tdc bench. Both are
over the aims, and stand on the pending list as ci_time. What sets them:

- The transistor runs: 200 points a cycle (jitter needs them) against 100 before, and about 140 ns
  a run (release, four or five decisions 20 ns apart, one decision in lock and two logic cycles)
  against 64 to 104 ns. At about 11 CPU seconds a nanosecond that is 150 CPU minutes for six runs.
- The tdc bench: 111 CPU minutes, because each code edge needs a pass of its own and the ring runs
  to every stop edge of the second snapshot (TDC notes).
- The block runs of the model and loop benches at 200 points with the latch sweeps: about 8 CPU
  minutes each, nine times over with the tree-trunk fault's reruns.

The run of 94512b5 is the first whole run with the loop bench at the chip's own operating point
and the tdc bench reading every code, and the first with the block runs done once (attempt 4
below). It took 46 minutes for the whole of `.ci/run` (2757 s), 45 for the sign-off and 315.5 CPU
minutes, on 8 cores with Magic layout runs and small fine-bench runs beside it for
its first 20 minutes. Every row gave the value of the loop benches of 9f57b11 and of the CI run of
a91cfe2. The faults took 293 s in place of 727. Its analysis minutes were loop 212, tdc 142, duty 20,
the tree-trunk fault 20, pd 12, line 10, model 8, the fine-load fault 3, refbuf 3, div4 2, tree 1,
noise 1 and fine 1. The report also printed 42.2 minutes under block-runs, and a sum of 475.6, because it
counted the block runs twice (see below). The sum without the copies is 433.4.

The run of 8dc781e (clone in /tmp, HOME empty, from 01:22 to 02:17 UTC) added the latch bench at
three corners, the duty samples at ss, the model's temperature runs of the fine section and the
detector, and the noise bench on the extraction with its schematic pass at ss. Its analysis minutes
were loop 269, tdc 162, duty 48, latch 27, model 17, the tree-trunk fault 12, pd 10, line 8, noise 2,
refbuf 2, fine 2, div4 1 and tree 1. The sign-off took 53 minutes, within the hour, and 383.9 CPU
minutes, further over the aim of 240. ngspice's timer runs above the CPU time on a loaded machine,
since the sign-off ran up to 15 processes on 8 cores.

The run of cab8356 (clone in /tmp, HOME empty, from 05:58 to 07:00 UTC) added the flow bench, the
clock-gated logic, the detector's 1.5 um unit load, the flow's code timing and the shorter latch
sweep. Its analysis minutes were loop 307, tdc 187, duty 55, model 20, pd 12, line 11, the tree-trunk
fault 10, latch 8, refbuf 3, noise 2, div4 2, fine 1 and tree 1. The flow bench took 13 minutes of wall
time and 11.4 CPU minutes (it prints both), where it took 5 to 7 minutes alone on two cores. The latch
bench fell from 27 to 8 analysis minutes. The loop and tdc benches, whose decks did not change, took
38 and 25 minutes more than in the run of 8dc781e, since the sign-off again ran up to 15 processes on
8 cores and ngspice's timer follows the clock. The sign-off took 60 minutes and 434.1 CPU minutes,
both over the aim.

The run of 0c10dfb (clone in ../ci-clone, HOME empty, from 18:00 to 19:07 UTC) changed only the
datasheet after cab8356. `make results-table` on its folder printed the README's tables line for
line, so every row there gave the same figure to the digits printed. Its analysis minutes were loop 339, tdc 206, duty 59, model
19, pd 14, the tree-trunk fault 10, line 10, latch 8, refbuf 3, noise 2, div4 2, fine 1 and tree 1, of
675; the flow bench took 14.8 minutes of wall time and 12.9 CPU minutes. With the same decks, the
sign-off took 65 minutes and 475.1 CPU minutes, about 9 % over the run of cab8356, close to the 8 %
spread seen between identical runs above; both stay over the aim.

## What sets the CPU time

Nearly all of it is PSP device evaluation: the matrix load takes 90 % of every large deck's
analysis time, about 12 to 15 us a transistor and Newton iteration, at about four iterations a time
point. The loop's transistor deck holds about 3,650 transistors (994 of them in the TDC, idle with arm
low during tracking) and costs 12 to 14 CPU seconds a nanosecond at its largest step of 1/100 of a
period, which also sets most of its time points (about 70 a nanosecond). Six transistor runs of 64
to 104 ns then come to about 110 CPU minutes, the floor of the two-run form at three corners with
this deck. The rest of the loop bench and the other benches add about 180, of which the duty bench's 23 runs of the whole path
take 40.

Attempts:

1. The two-run form in place of the whole transistor loop at each corner (before these runs): the
   loop bench went from over 100 minutes a corner to 51 to 53 CPU minutes, and CI from 101 minutes
   to 55 to 62.
2. Shorter runs, in the run of ed62a14: the transistor and settling runs join RESET at its
   tag-reset step, which cuts 20 ns from each of the twelve runs; the duty bench stops two periods
   after the first output rise (tt runs end at 14.0 ns in place of 18.5 ns, duty unchanged to the last
   digit); and the fine-load fault is caught at fine_span, which the slow corner alone judges, so it
   reruns one line bench in place of three (5 analysis minutes in place of 20). Against these, the
   block runs of the model and the loop now run CKIN at 600 MHz with warm-up edges (attempt 3 of
   model_agreement), which doubled their cost (about 270 CPU seconds a corner in the loop bench,
   and 420 in the model bench, which the tree-trunk fault reruns at every corner). The sum fell from
   298 and 340 to 293 CPU minutes.
3. Cheaper time steps, tried on the early transistor run of the CI run of 262f4be at tt by hand
   (`ngspice -b` on copies of its deck, eight runs on the machine): a largest step of 20 ps in place
   of 16.67 ps took 12.6 in place of 13.9 CPU seconds a nanosecond and 33 ps took 10.2, but at 20 ps
   code (3, 9) already read inside the window where at 16.67 ps the transistors read it early and
   corrected to (3, 10), so the step moves the loop's result and was not taken. reltol=2e-3 gave the
   same CPU time a nanosecond as the default. Neither is kept.

4. Block runs done once (model notes, "The block runs at the corner are the same decks"): the loop
   bench takes the model bench's seven block runs at each corner (about 470 CPU seconds a corner at
   tt in the loop runs of 9f57b11), and the tree-trunk fault reruns only the two path decks of the
   model bench at each corner, taking the fine, latch, detector and TDC decks from the spec run
   (about 320 of its 590 CPU seconds a corner in the CI run of a91cfe2). The path deck's runs at
   -40 and 125 C went to a deck of their own for it, so a fault's two path decks run side by side.
   Together this is about 40 CPU minutes, and about 6 minutes of the fault stage's wall time, which
   the fault runs with two jobs. In the CI run of 94512b5 the loop bench ran the block decks first
   at each corner and the model bench took them: the model bench's analysis minutes fell from 48 in
   the run of a91cfe2 to 8, and the fault stage from 727 to 293 s.

5. Latch bench (fine latch notes, Bench cost): tracking changes one cycle apart, and code times 16 ps
   apart outside the band where the hand-off rise follows them, 53 of 85. By `signoff sim` on
   8aba98b the bench took 398, 367 and 424 CPU seconds at tt, ss and ff against 668, 630 and 797
   for the full version on 4d8ac48 on the same machine, with latch_excursion within 0.22 ps and
   latch_edges 0. Kept, and still over 240 s a corner.

6. TDC bench (TDC notes, Coverage and cost): every pass resumed from a ring state saved ahead of its
   first stop edge. At ss (ec83b33) error_steps fell from 0.986 to 0.847 because readings near an
   aperture moved, and the bench took 1202 ngspice CPU seconds against 1184 for the full version
   on the same machine, since each of its 120 pass decks reads the netlist and models anew. Not
   kept.

Not tried: leaving the idle TDC out of the transistor runs (about a quarter fewer devices), because
those runs would then no longer be the IP on transistors, and fewer mismatch samples for the rows of
our own, which would ease those rows.

## Why 240 CPU minutes is out of reach

Two parts of the sign-off are set by what it must show, not by how the benches are written. The
figures are the benches' own CPU counts in the CI run of 94512b5:

- The six transistor loop runs: each runs from the counter preset with its side forced 3 fine steps
  outside the window, through three or four decisions 20 ns apart (the update count's floor of 3
  logic cycles) to the decision that asserts lock, one decision in lock and two logic cycles of
  samples after it, at 200 points a cycle. At 10 to 12 CPU seconds a nanosecond of the whole IP on
  transistors that is 19.4 to 22.5 CPU minutes a run, 127.5 for six.
- The tdc bench: every code of both snapshots needs a reading near each of its two ends, and each
  reading needs a pass in which the ring runs from its start edge to the stop edge; a pass carries
  one reading of each snapshot, the second snapshot's range reaches two 300 MHz periods, and the
  refinement rounds add a fifth. That took 30.8, 17.8 and 45.8 CPU minutes at tt, ss and ff, 94.4
  in all; a single-round sweep saved about a fifth and was not kept (TDC notes).

These two come to 222 CPU minutes. The loop bench's block and settling runs, which the transistor
runs need, add 30.2, so the loop and tdc benches alone take 252 against the aim of 240 before any
other bench or fault. The aim stays on the pending list as ci_time.

## Failures met

- Block runs counted twice in the analysis minutes (run of 94512b5). The kept copy of each block
  run's log was named ngspice.log, so the report read it beside the bench's own log and printed
  42.2 minutes more under block-runs. The kept log is now named ngspice-log, and a test holds that
  the store has no .log file. The sign-off's CPU minutes come from /usr/bin/time and were right.
- tdc bench near its time-out (run of a91cfe2). Reading every code took the tdc bench 38 minutes of
  wall time at ff beside the other benches, against a time-out of 40, and a run with the loop
  benches going whole would load the machine longer. The time-out is now 90 minutes; the bench's
  cost stands on the pending list (bench_cpu, ci_time).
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

The CI run of bc5172b was the first with the drawn fine section in the deskew benches. It failed on
three counts. The fine deck of the model's block runs stopped 0.8 ns after the last ckd fall, and at
ss the extracted fine section at code 16 needs about 0.74 ns from ckd to fout plus the edge, so the
model and loop benches at ss found no last fout fall; the deck now runs a whole period past that fall.
The fault that shortens the load cell's gates no longer applied to the resized cell, and once rebased it
could not reach the line bench, which simulates the drawn load; it now stands in the fine section's
configuration, caught by LVS. model_agreement missed at ff (20.3 % on the early run, against 20) and
stands on the pending list. `.ci/run` was not run again after these changes; the model and loop
benches at ss were rerun alone with `signoff sim` (README).

