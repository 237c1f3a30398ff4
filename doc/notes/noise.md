# Random jitter notes

## Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of the delay path is an estimate. We take every kind of gate that an edge crosses on the longest setting (entry at the far stage, fine code 16), hold it at its switching point and read its output noise with .noise. The rms noise voltage over the edge slope at the same node gives the jitter of that gate, and the path's figure is the sum in quadrature over all gates. The figure comes from the schematic, at the slow corner (ss, 1.14 V, 125 C).

The bench (benches/noise.py, bench `noise` in signoff/noise.toml) does this in three steps:

- It reads the cells and the SPICE blocks at run time, flattens dsk_inbuf, dsk_stage, dsk_fine and dsk_outbuf, and traces the gates from input to output through the transistors. No size is typed into the bench, so a resized stage or fine section is measured as it stands.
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

## Results

Run: `signoff sim signoff/deskew.toml noise --corner ss -j 1 --out build/signoff-noise` at 07:12 UTC, on the working tree at commit 6ae9705 with the open changes of every block (the resized coarse stage with chain NANDs of 1.0/0.15 um, the fine section built of its dsk_fine_* leaves), schematic. The bench took 131 CPU seconds in ngspice.

| Figure | ps rms |
|---|---|
| rj_rms_ps, the worse edge (falling ckout) | 3.75 |
| rj_rise_ps | 3.73 |
| rj_fall_ps | 3.75 |
| rj_thermal_ps | 2.76 |
| rj_flicker_ps | 2.54 |
| rj_shot_ps | 0.008 |

The row random_jitter (at most 4 ps at ss) is met in this estimate, and the stretch row (2 ps) is not. The same bench on the same tree gives 2.32 ps at tt (139 CPU seconds) and 1.54 ps at ff (118 CPU seconds), where no row applies.

| Gate kind | Gates | Switching point (V) | Thermal (mV rms) | Flicker (mV rms) | Slope for the falling ckout edge (V/ns) | Jitter (ps rms) |
|---|---|---|---|---|---|---|
| inbuf1 | 1 | 0.584 | 1.42 | 1.35 | 4.1 | 0.48 |
| inbuf2 | 1 | 0.584 | 0.79 | 0.86 | 4.8 | 0.25 |
| entry | 1 | 0.551 | 2.58 | 4.03 | 5.3 | 0.90 |
| entry_out | 1 | 0.537 | 2.76 | 2.90 | 11.4 | 0.35 |
| chain_a | 63 | 0.541 | 2.81 | 2.20 | 12.1 | 2.33 |
| chain_b | 62 | 0.541 | 2.80 | 2.20 | 13.3 | 2.10 |
| chain_last | 1 | 0.541 | 2.57 | 2.23 | 8.2 | 0.41 |
| fine1 | 1 | 0.592 | 1.76 | 2.66 | 3.2 | 1.00 |
| fine2 | 1 | 0.592 | 1.68 | 2.66 | 2.6 | 1.19 |
| fine3 | 1 | 0.592 | 3.83 | 2.84 | 9.6 | 0.50 |
| fine4 | 1 | 0.592 | 3.17 | 2.77 | 12.7 | 0.33 |
| outbuf1 | 1 | 0.589 | 1.63 | 2.14 | 12.0 | 0.23 |
| outbuf2 | 1 | 0.584 | 2.38 | 1.27 | 19.7 | 0.14 |

The noise voltages are those of one gate, and the jitter column holds all gates of the kind. The chain still sets most of the figure (3.1 ps of the 3.75 ps), followed by the two loaded fine inverters and the entry gate, whose node e carries the drain of the 2 um select pMOS. doc/plots/jitter_by_source.png shows the same split. It is made from a copy of that run folder by `build/venv/bin/python doc/plots/plot_noise.py RUN_FOLDER LABEL`. Every run folder of the bench holds jitter.csv, summary.csv and the CPU time of each deck in cpu.csv.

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
