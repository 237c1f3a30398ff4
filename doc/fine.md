# Fine section layout

The fine section (dsk_fine) is drawn in Magic by one script, `layout/dsk_fine.tcl`, which `make layout` runs from source into `build/layout/dsk_fine.gds`. The script paints the kit's layers directly (diffusion, poly, contacts, Metal1 to Metal3, their vias, well and taps) with a few procs for the pieces that repeat: a gate strip, an inverter slice, a window gate, a code bit and a load. Every transistor width sits in a named variable at the top of the script.

![Fine section layout, left end](plots/fine_layout.png)

The figure shows the left end of the drawn layout (tag inverter, both window gates, the chain, the left dummy load and code bits 0 and 1). It was drawn by `$PYTHON_EXE doc/plots/plot_fine_layout.py` from the layout built at commit f8d42f0.

## Floorplan

The cell is 95.7 um by 7.9 um (754 um2). It is one row of slices between a VDD rail on Metal1 at the bottom and a VSS rail on Metal2 over the substrate taps, with the loads above the VSS rail.

- The left end holds the tag inverter, the two window gates and the chain. x1 and x2, which drive n1 and n2, are two inverters each and are drawn as two-finger pairs with the supply in the middle and the input pad left of the pair. x3 and x4 are single fingers. The window NOR's PMOS stack (3.6 um) is drawn as one finger with its gates along x, so it fits below the well edge. The window's output inverter (2.4 um PMOS and NMOS) is drawn as two fingers of 1.2 um with the supply in the middle. Its two outputs are joined on Metal1 in the band between the rows, and its input poly runs from a pad left of the pair under the left output to both gates.
- The 16 code bits follow at a pitch of 4.2 um. Each bit has its pass gates on the left and its output inverter and keeper to the right, each pair on one diffusion. The pass PMOS (0.6 um) keeps the contact spacing of the 0.15 um pass NMOS, so the gates of both rows line up.
- The output inverter (XMPS 0.9 um, XMNS 1.8 um) is one finger with sb on its outer side. Its NMOS reaches into the tap row, so each bit's tap piece stops 0.21 um short of it. Two fingers with sb in the middle would roughly halve sb's drawn diffusion but need about 0.47 um more pitch.
- The window lines run at fixed heights over the chain and every bit, and end at the last bit. ldf and ldfb are on Metal2. ldn and ldnb are on Metal4, reached through stacked Via2 and Via3 at their window gate and at every pass-gate pad, so no two window lines run side by side on one layer. The pass gates take their gates from outside the PMOS and NMOS rows, so fine, s and next run straight between the rows.
- Each load sits above its own bit. Gate A reaches up to the n1 line and gate B down to the n2 line through equal poly and equal pads, so the two halves are mirror images about the strip's centre line. The loads are 0.50/0.45 um. The n1 line sits 0.31 um above the strip, so it moves up with the load width.
- The n2 line keeps 1.27 um from the VSS rail. n1 now carries 14.2 fF of wiring and n2 17.1 fF (see Wiring).
- sb reaches its load on Metal3, which crosses n1 and n2 alike, and keeps only short pieces on Metal1 (see Wiring).
- The end slots carry dummy loads of the same shape, with gates and diffusion on VSS, so bit 0 and bit 15 have the same neighbours as the other bits. The n1 and n2 lines run on over both dummies.
- ckd enters on Metal2 at 1.95 um and reaches only the window gates and the pair of x1. The code inputs and the window lines never run beside n1 or n2. ldf and ldfb still cross the chain's vertical Metal1 straps on Metal2, while ldn and ldnb cross them on Metal4.

Every port is labelled on metal in the top cell: VDD on Metal1, VSS on Metal2, ckd and tag on Metal2, fine0 to fine15, next0 to next15 and out on their Metal1 straps. The ports are not brought to the cell edge, so the level above must reach them there.

## Checks

`signoff run signoff/fine.toml` at commit f8d42f0 passed every check: zero DRC errors in the kit's KLayout deck, LVS matched uniquely (the two dummy loads have every terminal on VSS), fine_dnl met at tt, ss and ff on the extracted netlist, and the layout fault caught. Magic's own DRC, which the script runs before writing the GDS, also reports zero.

The fault (`tests/faults/fine_layout_short_load.patch`) draws the load of code bit 9 with 0.40 um gates in place of 0.45 um, at the drawn width of 0.50 um. LVS sees both gates of xload9 short of the schematic, so the fault fails `lvs:dsk_fine`.

## Wiring

The figures below are capacitance-only extraction (parasitics = "c"). signoff gives 140.8 fF of wiring for the whole cell at commit f8d42f0 (dsk_fine.wiring_fF), against 141.8 fF at b88e95a with the single x1 and x2 and the 0.28 um loads. The per-net values were summed from the capacitors of the extracted netlist of that signoff run, which the line and duty bench runs below also use.

| Net | Wiring at f8d42f0 (fF) | Largest parts (fF) | Wiring at b88e95a (fF) | Schematic estimate (fF) |
|---|---|---|---|---|
| n1 | 14.2 | 6.9 to VSS, 3.3 to n2, 0.6 to VDD, 0.19 to each sb | 16.3 | 5 |
| n2 | 17.1 | 7.2 to VSS, 3.3 to n1, 0.6 to VDD, 0.35 to each sb | 17.1 | 5 |
| n3 | 0.9 | | 0.9 | 1 |
| ckd | 5.2 | | 4.9 | |
| ldf | 19.3 | 7.7 to VSS, 3.7 to ldn | 19.1 | 8 |
| ldn | 18.1 | 8.8 to VSS, 3.7 to ldf, 1.6 to ldnb | 18.0 | 8 |
| ldfb | 16.8 | 3.9 to VDD, 3.6 to ldnb, 2.1 to VSS | 16.7 | 8 |
| ldnb | 15.7 | 5.2 to VDD, 3.6 to ldfb, 3.2 to VSS | 15.6 | 8 |
| sb0 to sb15 | 2.4 to 2.8 | 0.6 to VDD, 0.6 to VSS, 0.19 to n1, 0.35 to n2 | 2.6 to 2.9 | |

The wider loads raised the n1 line by 0.20 um, so n1 moved away from n2 and from the Metal3 of sb, and lost 2.1 fF. n2 did not change. The two-finger x1 and x2 moved the bits 1.8 um to the right, which lengthened the window lines by as much and added 0.1 to 0.2 fF to each.

Each sb node has 0.92 um2 of drawn drain on its output inverter (0.61 um2 on XMNS, 0.31 um2 on XMPS). The extracted netlist still books the node's Metal1 as the source junction of one load device (1.06 um2 and 13.5 um at f8d42f0), and the line bench simulates that junction.

## Results

### Fine bench

The extracted figures come from `signoff run signoff/fine.toml` at commit f8d42f0. The schematic was not rerun at the new sizes.

| Corner | fine_dnl, extracted | Fine step, extracted (ps) | Smallest and largest step (ps) | Delay at code 0, extracted (ps) | Delay at code 0 at b88e95a (ps) |
|---|---|---|---|---|---|
| tt | 0.091 | 9.66 | 9.14 to 10.54 | 820 | 961 |
| ss | 0.221 | 12.88 | 11.72 to 15.72 | 1177 | 1378 |
| ff | 0.082 | 7.53 | 7.05 to 8.14 | 584 | 682 |

The limit is 0.5 fine steps. The first step is the largest at every corner, and at ss it is 22 % above the mean, which sets fine_dnl there. At b88e95a fine_dnl was 0.074, 0.059 and 0.054.

### Line bench

The line bench was run on the extracted netlist of dsk_fine with `signoff sim signoff/deskew.toml line --corner C --out build/sim-chain-line-C`, at the layout of commit f8d42f0. Every other block of the line is simulated from its schematic.

| Figure | tt | ss | ff | tt at b88e95a | ss at b88e95a | ff at b88e95a |
|---|---|---|---|---|---|---|
| fine_step (ps) | 9.70 | 13.24 | 7.56 | 10.62 | 14.56 | 8.31 |
| fine_per_coarse | 11.02 | 11.12 | 10.32 | 10.20 | 11.36 | 9.56 |
| fine_span (coarse steps) | 1.452 | 1.439 | 1.551 | 1.569 | 1.408 | 1.673 |
| coarse_step (ps) | 106.9 | 147.2 | 78.0 | 108.3 | 165.4 | 79.4 |
| handoff_up (ps) | -3.7 | 5.0 | -5.9 | -8.9 | 13.2 | -13.5 |
| handoff_down (ps) | 2.9 | 0.3 | 5.9 | 8.0 | -12.1 | 13.9 |
| jitter_handoff (ps) | 4.6 | 16.6 | 8.5 | 10.8 | 74.7 | 16.9 |
| min_delay (ns) | 0.956 | 1.368 | 0.683 | 1.098 | 1.578 | 0.780 |
| range (ns) | 6.64 | 9.25 | 4.92 | 6.64 | 9.25 | 4.92 |

Every row of the line bench is met at every corner. fine_per_coarse now lies between 10.32 and 11.12, so the spread over the corners fell from 1.80 to 0.80 steps, and the logic's K = 11 with its correction of -3 to +3 covers it. The coarse step measured at ss fell from 165 to 147 ps, although the line itself did not change. We did not trace that change.

jitter_handoff at ss fell from 74.7 to 16.6 ps. At b88e95a the first edge after a down hand-off left early, since the eleven loads that switch on in the short low phase draw their gate charge from n1 and the single x1 had not restored n1 by the next ckd rise. x1 and x2 now have twice the drive, and the wider loads keep the fine step. The fine section layout notes give the probe of that failure (Down hand-off edge early at ss).

### Duty bench

The duty bench (sel63, fine 16) was run on the same extraction with `signoff sim signoff/deskew.toml duty --corner C -j 2 --out build/sim-chain-duty-C`, with its 20 mismatch samples at each corner.

| Corner | duty, nominal (%) | duty, 20 mismatch samples (%) | Samples outside 45 to 55 % | Samples outside at b88e95a |
|---|---|---|---|---|
| tt | 49.58 | 46.60 to 52.52 | 0 | 1 |
| ss | 48.84 | 44.18 to 53.57 | 3 | 15 |
| ff | 49.25 | 47.36 to 51.28 | 0 | 0 |

The nominal duty at ss rose from 43.20 to 48.84 %, and duty_corners is met. The duty row still misses at ss, with samples 6, 19 and 20 at 44.18, 44.62 and 44.35 %.

We probed the high time of every chain node in copies of the ss decks (nominal and sample 6), from the ckd rise after 13.3 ns.

| Node | Nominal ss, high (ps) | Sample 6 at ss, high (ps) |
|---|---|---|
| ckd (input of dsk_fine) | 824.4 | 763.9 |
| n1 | 947.2 | 1017.3 |
| n2 | 825.4 | 753.9 |
| n3 | 862.7 | 941.4 |
| fout (output of dsk_fine) | 810.6 | 735.5 |

In sample 6 the duty at the input of the fine section is already 45.83 %, so most of the loss comes from the line ahead of it (4.4 % against the input's 50.27 %). The fine section takes another 28 ps (1.7 %), most of it in x3, which switches from the slow edges of n2. Two variants of that deck were probed. Three inverters' width on x2 gave 42.83 %, because x2's own distortion partly cancels that of x1. Two x3 in parallel gave 44.40 %. Neither was kept.

## Not done

- n1 and n2 stay on Metal2. A trial with both lines on Metal4 (stacks 0.8 um beside each load pad, clear of the Metal3 of sb) passed DRC and LVS but gave more wiring (17.4 and 18.3 fF, with 5.7 fF between n1 and n2) and a fine step of 9.72 ps at tt in the fine bench, so it was not kept.
- The line and duty benches were run once at each corner on this layout. The pd, model and loop benches were not run on it, and the fine bench was not run on the schematic at the new sizes. The noise bench simulates this extraction since commit 835f566 (see the random jitter notes).
- Mismatch was simulated only in the duty bench. No resistance was extracted.
- The ports end inside the cell. No LEF was written.

## Delay against code

![Delay against fine code](plots/fine_steps.png)

doc/plots/fine_steps.png was drawn by `doc/plots/plot_fine_steps.py` from `signoff sim
signoff/fine.toml fine --schematic` on bc5172b and from the fine section's sign-off in the CI run of
bc5172b (extracted): fine steps of 10.84, 14.62 and 8.42 ps on the schematic against 9.66, 12.88 and
7.53 ps extracted (tt, ss, ff), fine_dnl 0.122, 0.109 and 0.126 against 0.091, 0.221 and 0.082.
