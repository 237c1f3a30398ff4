# Closed loop on transistors

The loop bench (`benches/loop.py`, bench `loop` in `signoff/loop.toml`) runs the whole
IP on transistors at 600 MHz: dsk_core on VDD, fed through 0.5 ohm into the IP's own
20 pF of kit MIM decoupling (dsk_decap), and the receive tree alone on VDDT. CKIN comes
from a pulse source through a kit sg13g2_buf_8 on a supply of its own, so the pin sees
real edges and the buffer's current is not counted. The logic runs in d_cosim under
Icarus with its outputs through dac_bridges of 50 ps edges. The deck is built by the
script from the corner's models and our netlists (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`).

## Runs

The bench makes four ngspice runs, two at a time, each with one thread:

| Run | What it is | Ends |
|---|---|---|
| seed | the logic from reset: RESET drains the line, the TDC measures fb to ref with the line at its minimum, and the logic loads the seed | when the seeded code is loaded |
| probe | the path, both trees, refbuf, fbbuf and the detector open-loop, with the codes (4, 0), (8, 0) and (8, 16) driven as the logic would drive them | 23 input cycles |
| preset, late side | the logic forced through its register port to the estimated lock code plus 4 fine steps (3 fine steps outside the window), released, settled, then 16 input cycles measured in lock | after the window |
| preset, early side | the same from 4 fine steps below the estimate | after the window |

The probe run gives the coarse and fine steps and the code whose feedback edge meets the
reference edge, as the detector sees them. The two preset runs start only once it has
finished. The seed run goes on beside them and is compared with the code the loop
settles at (`tdc_seed_error_steps`).

The loop enters the window once from each side, so a systematic offset inside the dead
window can't hide on the side that was not tried. The static phase error is the larger
magnitude of the two 16-cycle means of the error from the CKIN pin's 50 % rising
crossing to the leaf's, wrapped to half a period. `jitter_pp_ps` is the larger of the two
peak-to-peak values, and `power_mw` is VDD's average power over the late-side window.
`locked` is 1 only when lock is asserted and the retimed detector reports the window at
every logic cycle of both windows, and the error stays within two fine steps peak to peak.

The forced step from lock that the plan describes is made here as the second preset run,
from the other side, started in parallel rather than after the first lock. Both runs
force the codes through the register port and release them, so each settle trajectory
after the release is a response to a forced code offset. The bench prints both
trajectories. The run order halves the wall time of the bench.

At the slow and fast corners the bench fails at once, because the whole loop is run at
the typical corner only so far, and the rows lock, phase_error and jitter_pp stay on the
pending list. `signoff sim signoff/deskew.toml loop --corner ss -D loop_args=--slice=20`
runs a 20-cycle slice of the seed deck at any corner and prints its CPU time.

## Simulator settings

- trap, with the largest step at 1/200 of the input period. A run of the open-loop path
  with the largest step at 1/50 of a period put every leaf edge about 41 ps early against
  1/200, so the step is kept small.
- `set xtrtol=7`. ngspice lowers trtol to 1 for the whole circuit when XSPICE devices
  are present; the override keeps the default time-step control of the block benches.
- The Icarus shim of d_cosim prints "Error: time reversal" whenever ngspice steps back past
  a time that the logic has already reached. The bench accepts such a step back of up to the
  largest analog step (8.3 ps, against 1.1 ns from a CKIN edge to a code change) and fails on
  anything larger; it prints how many there were and the largest.
- KLU as the matrix solver (never for .noise, which it breaks).
- Node names never equal a parameter name: a bench supply node named `vdd` became a node
  literally named `{vdd}` inside the subcircuits, and the whole IP sat at 0 V.

## CPU time

All times are CPU seconds of one ngspice run with one thread, on the machine that runs CI.

| Run | Corner | CPU | Source |
|---|---|---|---|
| timing slice, 20 input cycles of the seed deck | ss | 718 s (36 s a cycle) | `signoff sim signoff/deskew.toml loop --corner ss` on commit 3a6e8d6, when the bench still ran the slice at ss |
| seed, from reset to the loaded seed (35 cycles) | tt | about 11 minutes | the loop bench at tt on commit a4b0b93 |
| probe, 23 cycles | tt | about 8 minutes | the same run |
| each preset run, up to 160 cycles | tt | about 19 s a nanosecond, so 60 to 80 minutes | hand-run copy of the two preset decks of that run, rate read from their progress |
| seed, probe, late and early preset runs | tt | 1340, 623, 4429 and 4097 s; 81 minutes of wall time on two cores | `signoff sim signoff/deskew.toml loop --corner tt` on the decks of commit 61784c7 |
| the same four runs | tt | 1288, 573, 4432 and 4050 s; the whole `.ci/run` took 101 minutes on two cores | `.ci/run` on a clean clone of commit 6f70a94 |

The whole loop at tt therefore takes over an hour of wall time even with its runs side by
side, which is over the 30 minutes a corner that the plan aims at. A cycle costs about 36 s
of CPU at ss against about 32 s at tt. The corners will need the plan's fallback: the settling run with
a behavioural line fitted to the line bench, and a short transistor run started near lock.
CI on 8 cores takes about 30 minutes for every bench but the loop, and the loop at tt
starts about 15 minutes into the sign-off run, so a whole CI run takes between 90 and
110 minutes.

## First run at tt

The preset decks of the loop bench at tt (commit a4b0b93, rerun by hand from that run's
own seed and probe results) were still running when these notes were written. Up to
145 ns both loops moved the way the detector asked, one fine step an update: from the
late side the fine code went 6, 5, 4, 3 at coarse 4, and from the early side 9, 10, 11,
12 at coarse 3, towards the lock near coarse 4 fine 2 that the probe run found. Lock itself,
the phase error, the jitter and the power were not yet reached in that run; CI's loop
bench at tt gives them.

## Locked run at tt

`signoff sim signoff/deskew.toml loop --corner tt` on the decks of commit 61784c7 (the
bench's Python then still had the older log check; its figures were read again with
`--again` under 61784c7 and came out the same, with 3 time reversals of at most 4.7 ps).
Schematic, 600 MHz, 20 pF MIM on VDD behind 0.5 ohm.

| Figure | Value |
|---|---|
| locked | 1 (both sides) |
| phase_error_ps (larger magnitude) | 17.4 |
| error from the late side, from the early side | -7.7 ps, -17.4 ps |
| jitter_pp_ps (no noise sources) | 0.27 |
| power_mw | 1.17 |
| settle cycles from release, late and early | 64, 52 |
| TDC seed | 18, 0.97 steps from the lock point one period further on |
| probe coarse step, fine step | 112.7 ps, 10.2 ps |

The error moved one fine step an update (every 3 logic cycles, 20 ns) the way the
detector asked. The steps it took were uneven: from the late side 7.4, 13.9, 7.4 and
14.9 ps, from the early side 6.8, 12.5 and 6.9 ps, so the fine section alternates short
and long steps around its 10.2 ps mean. The detector called +7.1 ps late and -7.8 ps in
window from one side, -24.2 ps early and -17.3 ps in window from the other, so its window
lies between about -24 and +7 ps, centred about 10 ps early of the CKIN pin. That offset
has not been split by source yet; the refbuf against fbbuf difference (9.4 ps at tt, an
unmet project row) is one candidate. The plot doc/plots/lock_transient.png
is made from this run folder by doc/plots/plot_loop.py.

