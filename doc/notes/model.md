# Loop model notes

Design failures met while building the block runs, the model and the logic bench, with their cause and fix.

- Hand-run block decks at tt: ngspice loaded the OSDI models from another kit's folder and stopped with "Library couldn't be loaded", because the shell's PDK variable named that kit and the kit's `.spiceinit` builds its paths from it. `model/blocks.py` now uses signoff's init folder when `SPICE_USERINIT_DIR` is set and otherwise writes its own `.spiceinit` with the paths of this kit.
- Temperature override: a `.option temp=125` card after the header left the run at 25 C (the log said "Doing analysis at TEMP = 25"), because the header's `.temp` card wins. A second `.temp` card does override it, and so does `option temp` inside `.control`. Every block run now checks the analysis temperature in its log against the one asked for.
- Largest time step: a path run with a 60 ps step stretched the line by 5 % (7.64 ns against 7.21 ns at entry 63, tt). The decks keep the line bench's 20 ps.
- Path run with `stop when v(fb) > 0.6`: the run stopped at 0.12 ns on a glitch of the uic start. The condition now also needs the time to be past the first CKIN edge.
- Code 0 of the line came out 90 ps short against the line bench's minimum delay. Entered at stage 0, the entry gate drives ckd, which carries the fine section and the tag FIFO, while the far entry of the run drives a light chain node. Code 0 now adds what that load adds to the last chain stage.
- The fine section's run took 64 CPU seconds with the whole tag FIFO in it. The FIFO only loads ckd when fine and next carry the same code, so the run keeps its read clock buffer (dsk_tag_clock) as that load and drops the rest; fine 16 moved by 1.3 ps and the run takes about 25 CPU seconds.
- TDC fit at tt: one snapshot taken as the turn counter changed read count 0 and phase 0 for an interval of 20.3 steps, a turn low, and the fit of steps a turn hit its search limit. The fit now drops the one reading whose removal leaves the least spread when the spread exceeds 3 steps.
- TDC readout at ss: a second snapshot was still settling 0.5 ns after its stop edge (0.68 V on one phase bit). The readout now waits 1 ns.
- `benches/model.py` imported itself as the package `model`, because Python puts the script's own folder first on the path. The bench puts the project root ahead of it, and `model/blocks.py` appends `benches/` rather than prepending it.
- cocotb's runner hands the calling process's `sys.path` to the simulator as its PYTHONPATH, so a PYTHONPATH given in its environment is ignored. `model/sim.py` appends the folders of the test modules to `sys.path` before the run.
- The ramps at 600 MHz take 150,000 logic cycles, and stepping them in Python cost about 130 us a cycle. While the codes stand still and the predicted decisions stay inside the window, the harness now lets Icarus run on alone (`Harness.coast`), which brought a 1 ms ramp to about 3 s.
- Detector window at ss: the fb and ref crossings, found between 20 ps time steps, scattered by up to 3 ps against the walk, so offsets of -5.9 and -7.1 ps read early and inside in the wrong order and the window was refused as not one interval. The window now uses the walk's own offsets, shifted by the median difference of the measured edges from them.
- Detector window at ss, later cells: run at 1 GHz to save time, the detector read early over the whole walk from -22 to +22 ps, while at 600 MHz the same cells gave a window of 28 ps. The deck now runs at 600 MHz, the loop's own rate.
- CPU a corner: with every run at its first settings the bench took 261 CPU seconds at tt. A coarser walk of the detector (2 ps), shorter TDC passes and an earlier first edge brought it to 228 s.
- Circuit fault not taken as caught (first CI run of commit de59317): under tests/faults/tree_trunk_kilohm.patch the model bench stopped at ff with `no rise crossing of 0.63`, and signoff counts a row that has no figure at one corner as not moved by the fault, although ramp_300 read 25322 and 13598 events at tt and ss. The path runs drove one CKIN pulse 0.45 ns wide, about half the high phase at 600 MHz, and through the slipped kilohm the replica leaf reached only 0.77 V in it, so fb never rose. The pulse is now the high phase of a 600 MHz clock (0.83 ns), the run goes on after fb rises until the receive leaf has risen as well, and the tail after that is 0.8 ns, so the fall at fout still comes inside the run. With the fault, ramp_300 then read 25893 events at ff on the schematic (`signoff sim signoff/deskew.toml model --corner ff` on a patched copy), and without it the three corners gave the same rows as before (lock in 88, 52 and 76 cycles at 300 MHz, no ramp losses).
- CPU of the block runs was missing from the CI report, because their control blocks printed no analysis time. Every control block of the model, loop, detector and noise decks now ends with `rusage all`, and the report fails on an ngspice log without an analysis time.
- Retime flop sweep at ss, first hand run (`run_retime_hold` on the detector run of a `signoff sim` folder at ss, schematic): offsets from -100 to +150 ps in 10 ps steps took 134 CPU seconds, about as much as the rest of the corner's new runs together, and `latch_window` refused it with "the rising latch sweep reads old before new". The flops switched from new to old between two samples with no unsettled sample between them, and the check counted that first old sample as coming before a new one. The check now refuses only a new sample above the first old one. The flops switched at -5 ps (falling data) and +40 to +45 ps (rising data), so the sweep now runs from -40 to +80 ps.
- Fine section temperature runs at ss, first signoff run (`signoff sim signoff/deskew.toml model --corner ss` on 9c6bcbd, extracted fine section): with fine 16 measured at the first launch after all 16 bits were set, the corner run gave 194.3 ps against 205.3 ps from the stepped fine deck, and the fine ratio at -40 C came out 0.876. A hand run of the same deck held at fine 16 gave ckd to fout delays of 741.0 ps at that first launch and 752.1 ps at every launch after it (546.7 ps at fine 0), and 708.7 then 726.1 ps at -40 C. The first edge after a change of every bit at once is fast, while one bit at a time (the stepped deck) reaches the settled figure within 0.1 ps. The temperature runs now launch fine 16 twice and measure the second launch, which gave a ratio of 0.914 on 103e744.
