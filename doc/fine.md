# Fine section layout

The fine section (dsk_fine) is drawn in Magic by one script, `layout/dsk_fine.tcl`, which `make layout` runs from source into `build/layout/dsk_fine.gds`. The script paints the kit's layers directly (diffusion, poly, contacts, Metal1 to Metal3, their vias, well and taps) with a few procs for the pieces that repeat: a gate strip, an inverter slice, a window gate, a code bit and a load. Every transistor width sits in a named variable at the top of the script.

![Fine section layout, left end](plots/fine_layout.png)

The figure shows the left end of the drawn layout (tag inverter, both window gates, the four chain inverters, the left dummy load and code bits 0 and 1). It was drawn by `$PYTHON_EXE doc/plots/plot_fine_layout.py` from the layout built at commit b88e95a.

## Floorplan

The cell is 93.9 um by 7.7 um (721 um2). It is one row of slices between a VDD rail on Metal1 at the bottom and a VSS rail on Metal2 over the substrate taps, with the loads above the VSS rail.

- The left end holds the tag inverter, the two window gates and the four chain inverters. The window NOR's PMOS stack (3.6 um) is drawn as one finger with its gates along x, so it fits below the well edge. The window's output inverter (2.4 um PMOS and NMOS) is drawn as two fingers of 1.2 um with the supply in the middle. Its two outputs are joined on Metal1 in the band between the rows, and its input poly runs from a pad left of the pair under the left output to both gates.
- The 16 code bits follow at a pitch of 4.2 um. Each bit has its pass gates on the left and its output inverter and keeper to the right, each pair on one diffusion. The pass PMOS (0.6 um) keeps the contact spacing of the 0.15 um pass NMOS, so the gates of both rows line up.
- The output inverter (XMPS 0.9 um, XMNS 1.8 um) is one finger with sb on its outer side. Its NMOS reaches into the tap row, so each bit's tap piece stops 0.21 um short of it. Two fingers with sb in the middle would roughly halve sb's drawn diffusion but need about 0.47 um more pitch.
- The window lines run at fixed heights over the chain and every bit, and end at the last bit. ldf and ldfb are on Metal2. ldn and ldnb are on Metal4, reached through stacked Via2 and Via3 at their window gate and at every pass-gate pad, so no two window lines run side by side on one layer. The pass gates take their gates from outside the PMOS and NMOS rows, so fine, s and next run straight between the rows.
- Each load sits above its own bit. Gate A reaches up to the n1 line and gate B down to the n2 line through equal poly and equal pads, so the two halves are mirror images about the strip's centre line. The loads are 0.28/0.45 um, and a wider load up to 0.30 um fits the same strip.
- The n2 line keeps 1.27 um from the VSS rail, so n1 and n2 carry almost the same wiring (16.3 and 17.1 fF).
- sb reaches its load on Metal3, which crosses n1 and n2 alike, and keeps only short pieces on Metal1 (see Wiring).
- The end slots carry dummy loads of the same shape, with gates and diffusion on VSS, so bit 0 and bit 15 have the same neighbours as the other bits. The n1 and n2 lines run on over both dummies.
- ckd enters on Metal2 at 1.95 um and reaches only the window gates and the first chain inverter. The code inputs and the window lines never run beside n1 or n2. ldf and ldfb still cross the chain's vertical Metal1 straps on Metal2, while ldn and ldnb cross them on Metal4.

Every port is labelled on metal in the top cell: VDD on Metal1, VSS on Metal2, ckd and tag on Metal2, fine0 to fine15, next0 to next15 and out on their Metal1 straps. The ports are not brought to the cell edge, so the level above must reach them there.

## Checks

`signoff run signoff/fine.toml` at commit b88e95a passed every check: zero DRC errors in the kit's KLayout deck, LVS matched uniquely (the two dummy loads have every terminal on VSS), fine_dnl met at tt, ss and ff on the extracted netlist, and the layout fault caught. Magic's own DRC, which the script runs before writing the GDS, also reports zero.

The fault (`tests/faults/fine_layout_short_load.patch`) draws the load of code bit 9 with 0.40 um gates in place of 0.45 um, at the drawn width of 0.28 um. LVS sees both gates of xload9 short of the schematic, so the fault fails `lvs:dsk_fine`.

## Wiring

The figures below are capacitance-only extraction (parasitics = "c"). signoff gives 141.8 fF of wiring for the whole cell at commit b88e95a (dsk_fine.wiring_fF), against 133.7 fF at 1a0e3b0 with the earlier latch and window sizes. The per-net values were summed from the capacitors of the extracted netlist of that signoff run, which the line and duty bench runs below also use.

| Net | Wiring at b88e95a (fF) | Largest parts (fF) | Wiring at 1a0e3b0 (fF) | Schematic estimate (fF) |
|---|---|---|---|---|
| n1 | 16.3 | 6.5 to VSS, 3.9 to n2, 0.33 to each sb | 16.3 | 5 |
| n2 | 17.1 | 7.0 to VSS, 3.9 to n1, 0.35 to each sb | 17.1 | 5 |
| n3 | 0.9 | | 0.9 | 1 |
| ckd | 4.9 | | 3.4 | |
| ldf | 19.1 | 7.6 to VSS, 3.7 to ldn | 17.3 | 8 |
| ldn | 18.0 | 8.8 to VSS, 3.7 to ldf, 1.6 to ldnb | 16.9 | 8 |
| ldfb | 16.7 | 3.8 to VDD, 3.6 to ldnb, 2.1 to VSS | 15.4 | 8 |
| ldnb | 15.6 | 5.2 to VDD, 3.6 to ldfb, 3.2 to VSS | 14.7 | 8 |
| sb0 to sb15 | 2.6 to 2.9 | 0.60 to VDD, 0.64 to VSS, 0.33 to n1, 0.34 to n2 | 2.4 to 2.7 | |

The wider window gates moved the chain and the bits 5.6 um to the right, so the window lines and ckd grew by 1 to 1.8 fF. n1 and n2 did not change, because the pitch stayed at 4.2 um.

Moving ldn and ldnb to Metal4 cut the coupling between the two window lines of each polarity from 17.5 and 16.8 fF to 3.6 fF, and their ends now stop at the last bit's pad. n1 and n2 are set by the length of the array. Their largest parts are the fringe to the substrate and the loads below them and the coupling to each other, so the lift of the loads only removed the extra 1 fF that the VSS rail put on n2. Where the window lines cross the chain, the extraction gives at most 0.1 fF between any window net and n1, n2, n3 or out, so those crossings were left on Metal2 for ldf and ldfb.

Each sb node now has 0.92 um2 of drawn drain (0.61 um2 on XMNS, 0.31 um2 on XMPS). The extracted netlist still books the node's Metal1 as the source junction of one load device, 1.08 um2 and 13.7 um at b88e95a against 0.86 um2 and 11.0 um at 1a0e3b0, since the longer XMNS drain strap adds Metal1. The line bench simulates that junction.

## Results

Fine step and fine_dnl, schematic against extracted layout, with the latch and window at their new sizes. The schematic runs are `signoff sim signoff/fine.toml fine --corner C --schematic` at commit b88e95a. The extracted figures come from `signoff run signoff/fine.toml` at the same commit.

| Corner | fine_dnl, schematic | fine_dnl, extracted | Fine step, schematic (ps) | Fine step, extracted (ps) | Delay at code 0, schematic (ps) | Delay at code 0, extracted (ps) |
|---|---|---|---|---|---|---|
| tt | 0.111 | 0.074 | 12.13 | 10.06 | 719 | 961 |
| ss | 0.103 | 0.059 | 16.23 | 12.25 | 1027 | 1378 |
| ff | 0.116 | 0.054 | 9.53 | 8.26 | 517 | 682 |

The limit is 0.5 fine steps, so the layout meets it with a wide margin at every corner. The extracted step is 13 to 25% below the schematic one. At 1a0e3b0, with the earlier sizes, the extracted step was 10.08, 12.12 and 8.23 ps, so the redraw left it almost unchanged, while the delay at code 0 grew by 30 to 55 ps.

The line bench was run on the extracted netlist of dsk_fine with `signoff sim signoff/deskew.toml line --corner C`, at the layout of commit b88e95a. Every other block of the line is simulated from its schematic. The figures of the extraction at 1a0e3b0, with the earlier latch and window sizes, are given for comparison.

| Figure | tt | ss | ff | tt at 1a0e3b0 | ss at 1a0e3b0 | ff at 1a0e3b0 |
|---|---|---|---|---|---|---|
| fine_step (ps) | 10.62 | 14.56 | 8.31 | 10.51 | 14.08 | 8.30 |
| fine_per_coarse | 10.20 | 11.36 | 9.56 | 10.30 | 11.80 | 9.63 |
| fine_span (coarse steps) | 1.569 | 1.408 | 1.673 | 1.553 | 1.356 | 1.662 |
| coarse_step (ps) | 108.3 | 165.4 | 79.4 | 108.2 | 166.2 | 79.9 |
| handoff_up (ps) | -8.9 | 13.2 | -13.5 | -8.6 | 11.6 | -12.1 |
| handoff_down (ps) | 8.0 | -12.1 | 13.9 | 7.6 | -13.6 | 12.6 |
| jitter_handoff (ps) | 10.8 | 74.7 | 16.9 | 9.6 | 173.1 | 15.4 |
| min_delay (ns) | 1.098 | 1.578 | 0.780 | 1.057 | 1.523 | 0.752 |
| range (ns) | 6.64 | 9.25 | 4.92 | 6.64 | 9.25 | 4.92 |

fine_per_coarse lies between 9.56 and 11.36 over the three corners and fine_span at ss is 1.408, so the loads stay at 0.28/0.45 um. The margin at ff (9.56 against 9.5) is still small. The logic hands off with K = 11 fine steps a coarse step and learns a correction of -3 to +3.

jitter_handoff still misses its row at ss (at most 50 ps). It comes from the early edge at the first down hand-off launch (e19 at 6.336 ns against 6.397 to 6.410 ns for its neighbours). The new latch and window sizes cut it from 173 to 75 ps.

We probed the fine section's nodes in a copy of the ss line deck (the same extracted netlist) around that launch. The code now settles well ahead of the edge, and the chain does not.

| Event before e19 at ss | Time (ns) |
|---|---|
| ckd falls | 35.750 |
| tag rises | 35.619 |
| ldn rises (next window open) | 35.939 |
| sb0 to sb10 cross half supply | 36.142 |
| sb0 to sb10 within 2 mV of VSS | 36.30 |
| ckd rises (launch of e19) | 36.462 |
| ldn falls (window closed) | 36.686 |

The low phase of ckd before e19 is 712 ps, against 857 ps before the launches around it. The eleven loads switch on while n1 is high, and their gate charge is drawn from n1, so n1 and n2 have not recovered when ckd rises. At that rise n1 is at 0.992 V and n2 at 0.313 V, against 1.093 V and 0.246 V before e20 and e21 at the same code, and 1.114 V and 0.035 V at code 0. The edge then starts about 100 mV closer to the switching point on n1, and the delay from the ckd rise to the line's output is 947 ps against 1007 ps at e20 and e21. The early edge is therefore set by the chain's recovery in the short low phase, not by the code latch or the window.

The duty bench (sel63, fine 16) was run on the same extraction with `signoff sim signoff/deskew.toml duty --corner C`, with its 20 mismatch samples at each corner.

| Corner | duty, nominal (%) | duty, 20 mismatch samples (%) | Samples outside 45 to 55 % |
|---|---|---|---|
| tt | 49.86 | 42.78 to 53.80 | 1 |
| ss | 43.20 | 21.43 to 53.69 | 15 |
| ff | 49.48 | 45.26 to 51.96 | 0 |

The duty row misses at tt and ss, and duty_corners misses at ss. Nominal runs at ss (`--samples 0`) place the loss:

| Netlist of dsk_fine at ss | duty (%) |
|---|---|
| schematic, new latch and window sizes (`--schematic`) | 49.54 |
| extraction of 1a0e3b0, earlier sizes | 45.52 |
| extraction of b88e95a | 43.20 |

The extraction of 1a0e3b0 was built from that commit's script into the build folder for this one run, and the layout of b88e95a was rebuilt after it. Most of the loss comes with the drawn wiring and the 0.28 um loads, and the redraw adds 2.3 %. The first output pulse is the shortest (high1 of 0.673 ns against 0.747 ns for high2 at ss), so the loaded chain has not settled from one edge to the next at code 16. This points to the same slow recovery of n1 and n2 that makes e19 early.

## Not done

- n1 and n2 stay on Metal2. A trial with both lines on Metal4 (stacks 0.8 um beside each load pad, clear of the Metal3 of sb) passed DRC and LVS but gave more wiring (17.4 and 18.3 fF, with 5.7 fF between n1 and n2) and a fine step of 9.72 ps at tt in the fine bench, so it was not kept.
- The line and duty benches were run once at each corner on this layout. The pd, model and loop benches were not run on it.
- Mismatch was simulated only in the duty bench. No resistance was extracted.
- The ports end inside the cell. No LEF was written.
