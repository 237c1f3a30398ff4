# Random jitter notes

## Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of the delay path is an estimate. We take every kind of gate that an edge crosses on the longest setting (entry at the far stage, fine code 16), hold it at its switching point and read its output noise with .noise. The rms noise voltage over the edge slope at the same node gives the jitter of that gate, and the path's figure is the sum in quadrature over all gates. The row is judged at the slow corner (ss, 1.14 V, 125 C). The fine section is simulated from its extracted layout (capacitance only), as in every other deskew bench, and every other block from its schematic.

The bench (benches/noise.py, bench `noise` in signoff/noise.toml) does this in three steps:

- It reads the cells and the SPICE blocks at run time, flattens dsk_inbuf, dsk_stage, dsk_fine and dsk_outbuf, and traces the gates from input to output through the transistors. No size is typed into the bench, so a resized stage or fine section is measured as it stands. dsk_fine is in the bench's cell list, so it comes from $SIGNOFF_NETLIST, which holds its extraction, and spice/dsk_fine.sp is then left out of the decks. The bench fails when the cell netlist has no dsk_fine, or when a SPICE block defines a subcircuit of the cell netlist again.
- For each gate kind it makes a copy of the cell in which only that gate takes its switching input from a bench source (probe). A DC sweep without loads finds the level at which output equals input, which is cheap because every load is a gate or a capacitor, and an operating point at that level checks it. The noise deck then adds the real loads (the next stages with their tap and wire estimate, the 64 stage clock inputs on cki and ckib, the fine section and tag FIFO on ckd, both trees on ckout) and integrates the output noise from 10 kHz to 100 GHz. Only the sources of the gate's own transistors are summed, split into thermal (channel, induced gate and resistor noise), flicker and shot noise.
- A short transient of the same dsk_path, with the entry four stages from the line's output and both trees on ckout, gives the slope at every path node from a pulse of half the 600 MHz period. The slope is taken over 5% of VDD either side of the gate's switching point. The mean slope of the interior chain nodes stands for every stage of the longest setting, since the stages and their loads are alike.

| Gate kind | Cell | Input, output | Gates on the longest setting |
|---|---|---|---|
| inbuf1, inbuf2 | dsk_inbuf | in to ckib, ckib to cki | 1 each |
| entry | dsk_stage, far stage | cki to e | 1 |
| entry_out | dsk_stage, far stage | e to chout | 1 |
| chain_a | dsk_stage | chin to a | 63 |
| chain_b | dsk_stage | a to chout | 62 |
| chain_last | dsk_stage 0 | a to ckd | 1 |
| fine1 to fine4 | dsk_fine | ckd to out | 1 each |
| outbuf1, outbuf2 | dsk_outbuf | in to ckout | 1 each |

Both output edges are estimated, and rj_rms_ps is the worse of the two. The bench fails when a switching point is not reached within 2 mV, when a noise source of a gate transistor is missing or unknown, when the tag rises during the transient, or when ngspice reports an error. .noise runs on the Sparse solver, because KLU breaks it. The transient uses KLU.

We expect the estimate to be pessimistic. A gate held at its switching point integrates its noise over its own output bandwidth (output conductance over node capacitance, a few hundred MHz), while a real edge passes the switching point in tens of picoseconds. An impulse-sensitivity run (small charge kicks in one transient) would be the cross-check, and it has not been run.

### Fine section on the extraction

The extraction is flat and names its transistors X0 to X193, with drain and source in either order. The bench finds every transistor of a fine gate on the extraction by topology, as it does on the schematic, and then pairs each one with a transistor of the schematic's gate by model, gate net, channel nets, bulk, width, length and m. It fails, naming the device, when a schematic transistor has no partner or when the extraction drives the gate's output with a transistor that the schematic lacks, and it also fails when the two netlists give other gate kinds or counts. The pairs are printed in the run log (fine1 is X127, X16, X140 and X30 for x1a and x1b at the layout of f8d42f0). A noise deck then fails as before when a paired transistor prints no noise.

At the corners listed in `noise_compare` (ss in signoff/noise.toml) the bench also runs the schematic fine section. It writes the cell netlist without dsk_fine into the run folder, adds spice/dsk_fine.sp, reruns the gates whose decks hold dsk_fine (chain_last, whose load is the fine section, and fine1 to fine4) and the slope transient, and takes the noise of every other gate from the first pass. Each term is printed beside its schematic twin (rj_fine1_ps and rj_fine1_schematic_ps), and jitter_schematic.csv and summary_schematic.csv sit beside jitter.csv and summary.csv. The bench also prints the wiring on n1 and n2 of the netlist's dsk_fine (fine_n1_wire_ff and fine_n2_wire_ff), which is zero on the schematic.

## Results

Run: `signoff sim signoff/deskew.toml noise --corner ss -j 1 --out build/sim-noise-ss` on commit 7de0194. dsk_fine comes from its extraction (capacitance only, the layout of f8d42f0), and the bench read 14.16 fF of wiring on n1 and 17.06 fF on n2 from it. Every other block comes from its schematic. The schematic column is the second pass of the same run, with spice/dsk_fine.sp in place of the extraction. The bench took 107 CPU seconds, 69 for the extracted pass and 38 for the schematic fine section. signoff's row line reads "met on the schematic" for this run, while the run log lists dsk_fine with its 194 transistors and 695 capacitors.

| Figure | Extracted dsk_fine (ps rms) | Schematic dsk_fine (ps rms) |
|---|---|---|
| rj_rms_ps, the worse edge (falling ckout) | 3.634 | 3.572 |
| rj_rise_ps | 3.624 | 3.568 |
| rj_fall_ps | 3.634 | 3.572 |
| rj_thermal_ps | 2.712 | 2.692 |
| rj_flicker_ps | 2.419 | 2.349 |
| rj_shot_ps | 0.008 | 0.008 |

The row random_jitter (at most 4 ps at ss) is met on the extraction with 0.37 ps to spare, and the stretch row (2 ps) is not. The schematic pass reproduces the bench's figure before the change, 3.5723 ps on commit aedc6fe (`signoff sim signoff/deskew.toml noise --corner ss -j 1 --out build/sim-noise-base`), so the two passes differ in the fine section alone.

In the table below a value in parentheses is the schematic's, given where it differs in the printed digits. The noise voltages are those of one gate, and the jitter column holds all gates of the kind.

| Gate kind | Gates | Thermal (mV rms) | Flicker (mV rms) | Slope for the falling ckout edge (V/ns) | Jitter (ps rms) |
|---|---|---|---|---|---|
| inbuf1 | 1 | 1.42 | 1.35 | 4.11 | 0.477 |
| inbuf2 | 1 | 0.79 | 0.86 | 4.75 | 0.246 |
| entry | 1 | 2.58 | 4.03 | 5.29 | 0.905 |
| entry_out | 1 | 2.76 | 2.90 | 11.36 | 0.353 |
| chain_a | 63 | 2.81 | 2.20 | 12.15 | 2.331 |
| chain_b | 62 | 2.80 | 2.20 | 13.34 | 2.100 |
| chain_last | 1 | 1.96 (1.97) | 2.17 | 5.07 (5.27) | 0.576 (0.555) |
| fine1 | 1 | 1.06 (1.32) | 1.81 (1.89) | 2.87 (3.29) | 0.733 (0.703) |
| fine2 | 1 | 1.23 (1.37) | 1.89 (1.92) | 2.51 (3.21) | 0.900 (0.735) |
| fine3 | 1 | 4.24 (4.35) | 2.86 | 9.96 (12.57) | 0.513 (0.414) |
| fine4 | 1 | 3.07 (3.17) | 2.76 (2.77) | 12.00 (13.18) | 0.344 (0.319) |
| outbuf1 | 1 | 1.63 | 2.14 | 11.91 (12.00) | 0.226 (0.225) |
| outbuf2 | 1 | 2.38 | 1.27 | 19.71 (19.76) | 0.137 (0.136) |

The wiring on n1 and n2 lowers the noise voltage there, because the larger node capacitance narrows the noise bandwidth of x1 and x2, but it slows the edges more. n2 falls at 2.51 V/ns against 3.21 on the schematic, and n3, which x3 drives from that slower edge, at 9.96 against 12.57 V/ns. x2 and x3 therefore add about a fifth more than on the schematic (0.90 against 0.73 ps and 0.51 against 0.41 ps), and the path grows by 0.06 ps. The design review (finding R30) had estimated about 3.7 ps by scaling the x1 and x2 terms with node capacitance. The drawn cell also carries 5.2 fF of wiring on ckd, which slows the last chain NAND's edge and adds 0.02 ps to chain_last. n3 carries only 0.9 fF, so its slower edge comes from the edge on n2.

The same bench at tt and ff, with the schematic pass asked for at that corner, ran on commit 835f566, whose bench and netlists are those of 7de0194 (`signoff sim signoff/deskew.toml noise --corner C -j 1 -D noise_compare=C --out build/sim-noise-C`). No row applies there.

| Figure (ps rms) | tt, extracted | tt, schematic | ff, extracted | ff, schematic |
|---|---|---|---|---|
| rj_rms_ps | 2.240 | 2.208 | 1.493 | 1.478 |
| rj_chain_last_ps | 0.346 | 0.337 | 0.241 | 0.237 |
| rj_fine1_ps | 0.459 | 0.444 | 0.284 | 0.280 |
| rj_fine2_ps | 0.532 | 0.443 | 0.337 | 0.284 |
| rj_fine3_ps | 0.305 | 0.251 | 0.191 | 0.171 |
| rj_fine4_ps | 0.208 | 0.195 | 0.131 | 0.122 |
| rj_outbuf1_ps | 0.146 | 0.144 | 0.094 | 0.098 |

CI runs the bench at tt, ss and ff, and the schematic pass only at ss, where the row applies (`noise_compare` in signoff/noise.toml). The extracted pass took 57 CPU seconds at tt and at ff, and the schematic pass 36 and 38 s there. Before this change the bench took 57 s at ss on the schematic. The ss run, with both passes, stays within the 2 minutes a run that "Deskew DLL: architecture and budgets" (section Benches and run time) gives the noise bench, and the change adds about 38 CPU seconds to a CI run.

doc/plots/jitter_by_source.png shows the split of the ss run, the extracted terms solid and the schematic ones hatched below them. It was drawn by `build/venv/bin/python doc/plots/plot_noise.py build/sim-noise-ss/spec/noise/ss --corner ss --source "extracted layout" --commit 7de0194 --beside-schematic`. Every run folder of the bench holds jitter.csv, summary.csv and the CPU time of each deck in cpu.csv, and at the corners of the schematic pass also jitter_schematic.csv and summary_schematic.csv.

## Design failures

### Random jitter missed 4 ps with minimum chain NANDs

With the coarse stage of commit 6ae9705 (chain NANDs of 0.3/0.13 um), the same command gave 7.03 ps at 06:53 UTC. The 125 chain NANDs set it. Each added 0.4 to 0.6 ps rms at ss, with thermal and flicker noise in equal parts. The coarse stage's sizes belong to the coarse line, so we made no change to dsk_stage. We ran the bench on edited copies of that cell netlist instead (what-if runs in build/noise/, same corner and method):

| dsk_stage chain NANDs (A and B, all eight transistors) | rj_rms_ps | thermal | flicker |
|---|---|---|---|
| as in 6ae9705, 0.3/0.13 um | 7.03 | 4.95 | 4.99 |
| twice the length and width, 0.6/0.26 um | 8.66 | 6.63 | 5.57 |
| twice the width, 0.6/0.13 um | 4.21 | 3.11 | 2.84 |
| three times the width, 0.9/0.13 um | 3.37 | 2.47 | 2.30 |

Twice the minimum length did not help. It cut the noise voltage of a chain gate by a quarter to a third, but the four times larger gate area slowed the chain edges from about 12 to 7 V/ns, so the jitter of every gate grew. Wider chain gates at the minimum length raise the current faster than the node capacitance, which lifts the slope and lowers the noise together. The coarse stage has since been resized (chain NANDs of 1.0/0.15 um), and the bench, which reads the cells at run time, gives the 3.75 ps above.

### Slow edge on ckd

The last chain NAND (stage 0) drives ckd, which carries the fine section's first inverter, its two latch window gates (0.9 um pMOS each) and the tag FIFO's read clock. With the minimum stage its edges reached only 3 V/ns at ss, against 10 to 13 V/ns inside the line, so this one gate added 1.8 ps. In a first transient a source pulse of 0.35 ns reached ckd as a runt that the first fine inverter did not pass at ss. The resized stage drives ckd at 7 to 8 V/ns and the gate now adds 0.4 ps. The first two fine inverters carry the code loads and add 1.0 and 1.2 ps at fine code 16.

## Bench problems found on the way

- The first version searched the switching point with the real loads in the deck. With the 64 stage clock inputs on cki and ckib every DC point took about 90 ms and ngspice fell back to gmin stepping, so one deck took 80 CPU seconds. The search now runs on the gate alone. The noise deck runs .noise alone, because .noise solves its own operating point and a separate one doubled the cost of the decks with the clock load.
- ngspice's integrated noise per device does not equal the root sum square of that device's sources, and PSP names two flicker sources alike. The bench therefore sums the squares of every named source it prints and ignores the per-device totals.
- The slope transient first ran to a fixed stop time, 85 CPU seconds at ss. It now stops once ckout has risen and fallen again (`stop when`, `delete all`, `resume`), with 10 ps steps, whose slopes agree with 5 ps steps within 1.5%.

## Redrawn leaf cells

The eighteen leaves of the clock tree, the divider, the TDC, the retiming flops, the freeze latch, the tap and the decoupling cell were redrawn with wires at this stage. Transistors that drive the same nets form a column with the pMOS devices under VDD and the nMOS devices above VSS, the columns follow the signal from the inputs, and every inner net keeps its name through one label. The reason for each size stands in a text beside the device. A comparison of the netlists before and after the redraw found the same devices, sizes, connections and port order in all eighteen, with the device lines identical to the old ones.

These schematics are the source of the leaves, as every other leaf is, and are edited in xschem. The retiming flops have since become one dsk_retime_flop leaf used twice (see the notes on clock distribution, phase detector and divider), and the TDC's count select one dsk_tdc_pick_bit leaf used four times (see the notes on the start-up TDC). dsk_freeze was later redrawn by hand, and its netlist from `make cells` is line for line that of 43a9669.
