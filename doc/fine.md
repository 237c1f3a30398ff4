# Fine section layout

The fine section (dsk_fine) is drawn in Magic by one script, `layout/dsk_fine.tcl`, which `make layout` runs from source into `build/layout/dsk_fine.gds`. The script paints the kit's layers directly (diffusion, poly, contacts, Metal1 to Metal3, their vias, well and taps) with a few procs for the pieces that repeat: a gate strip, an inverter slice, a window gate, a code bit and a load. Every transistor width sits in a named variable at the top of the script.

![Fine section layout, left end](plots/fine_layout.png)

The figure shows the left end of the drawn layout (tag inverter, both window gates, the four chain inverters, the left dummy load and code bits 0 and 1). It was drawn by `$PYTHON_EXE doc/plots/plot_fine_layout.py` from the layout built at commit 1878de0.

## Floorplan

The cell is 88.3 um by 7.3 um (643 um2). It is one row of slices between a VDD rail on Metal1 at the bottom and a VSS rail on Metal2 over the substrate taps, with the loads above the VSS rail.

- The left end holds the tag inverter, the two window gates and the four chain inverters. The window PMOS stack (1.8 um) is drawn as one finger with its gates along x, so it fits below the well edge.
- The 16 code bits follow at a pitch of 4.2 um. Each bit has its pass gates on the left and its output inverter and keeper to the right, each pair on one diffusion.
- The window lines (ldnb, ldfb, ldf, ldn) run on Metal2 at fixed heights over the chain and every bit. The pass gates take their gates from outside the PMOS and NMOS rows, so fine, s and next run straight between the rows.
- Each load sits above its own bit. Gate A reaches up to the n1 line and gate B down to the n2 line through equal poly and equal pads, so the two halves are mirror images about the strip's centre line.
- The loads keep 0.87 um from the VSS rail, so n1 and n2 carry almost the same wiring (16.3 and 18.1 fF).
- sb reaches its load on Metal3, which crosses n1 and n2 alike, and keeps only short pieces on Metal1 (see the sb junction below).
- The end slots carry dummy loads of the same shape, with gates and diffusion on VSS, so bit 0 and bit 15 have the same neighbours as the other bits. The n1 and n2 lines run on over both dummies.
- ckd enters on Metal2 at 1.95 um and reaches only the window gates and the first chain inverter. The code inputs and the window lines never run beside n1 or n2. The window lines do cross the chain's vertical straps.
- The output inverter (XMPS, XMNS) has room for twice its present widths (0.6 and 1.2 um) without moving anything else. A resize is an edit of `w_outp` or `w_outn`.

Every port is labelled on metal in the top cell: VDD on Metal1, VSS on Metal2, ckd and tag on Metal2, fine0 to fine15, next0 to next15 and out on their Metal1 straps. The ports are not brought to the cell edge, so the level above must reach them there.

## Checks

`signoff run signoff/fine.toml` at commit 1878de0 passed every check, and again with the same figures at fc0e5e5 (comments only): zero DRC errors in the kit's KLayout deck, LVS matched uniquely (the two dummy loads have every terminal on VSS), fine_dnl met at tt, ss and ff on the extracted netlist, and the layout fault caught. Magic's own DRC, which the script runs before writing the GDS, also reports zero.

The fault (`tests/faults/fine_layout_short_load.patch`) draws the load of code bit 9 with 0.40 um gates in place of 0.45 um. LVS reports both gates of xload9 as 0.40 um against 0.45 um, so the fault fails `lvs:dsk_fine`.

## Wiring

The figures below are capacitance-only extraction (parasitics = "c"). signoff gives 158.6 fF of wiring for the whole cell (dsk_fine.wiring_fF). The per-net values were summed from the capacitors of the extracted netlist, `build/signoff/fine/netlists/dsk_fine.spice`, of that run.

| Net | Wiring (fF) | Largest parts (fF) | Schematic estimate (fF) |
|---|---|---|---|
| n1 | 16.3 | 6.6 to VSS, 3.9 to n2, 0.33 to each sb | 5 |
| n2 | 18.1 | 8.0 to VSS, 3.9 to n1, 0.34 to each sb | 5 |
| n3 | 0.9 | | 1 |
| ckd | 3.4 | | |
| ldf, ldn | 27.6, 33.7 | 17.5 between the two lines | 8 each |
| ldfb, ldnb | 26.5, 26.3 | 16.8 between the two lines | 8 each |
| sb0 to sb15 | 2.4 to 2.6 | 0.6 to VDD, 0.5 to VSS, 0.33 to n1, 0.34 to n2 | |

The drawn diffusion on each sb node is 0.64 um2: 0.333 um2 in the three contacted regions of the load, 0.204 um2 at the XMNS drain and 0.102 um2 at the XMPS drain. The extracted netlist carries 1.33 um2 and 16.2 um of junction on sb, because Magic gives one load device, whose source and drain are both sb, the node's Metal1 area and perimeter (0.86 um2 and 11.0 um) as its source junction. With sb on Metal1 all the way up, that device carried 1.41 um2 and 17.9 um, and the figure grew by exactly the added strap area when the loads were moved up by 0.6 um. Moving the long run to Metal3 brought the sb junction from 1.88 um2 and 23.1 um down to the present figure. The line bench should be read with this in mind, since it simulates that junction.

## Results

Fine step and fine_dnl, schematic against extracted layout. The schematic runs are `signoff sim signoff/fine.toml fine --corner C --schematic` at commit 6919057 (bench and schematic are unchanged since). The extracted figures come from the runs of `signoff run signoff/fine.toml` at commit 1878de0.

| Corner | fine_dnl, schematic | fine_dnl, extracted | Fine step, schematic (ps) | Fine step, extracted (ps) | Delay at code 0, schematic (ps) | Delay at code 0, extracted (ps) |
|---|---|---|---|---|---|---|
| tt | 0.087 | 0.051 | 9.89 | 8.43 | 659 | 909 |
| ss | 0.080 | 0.063 | 13.26 | 10.03 | 944 | 1309 |
| ff | 0.087 | 0.039 | 7.78 | 6.83 | 474 | 645 |

The limit is 0.5 fine steps, so the layout meets it with a wide margin at every corner. The wiring costs more elsewhere. The delay through the section grows by 170 to 370 ps, mostly on n1 and n2 (in a copy of the tt deck with added measures, run by hand on the extraction before the loads were moved, ckd to n1 went from 88 to 146 ps and n1 to n2 from 71 to 243 ps). The fine step shrinks by 12 to 24%. Whether 16 steps still cover one coarse step has to be checked in the line bench on the extracted netlist, which was not run here.

The bench now writes the neighbours of the section (last line stage, tap, tag FIFO read inverter, output buffer) as kit devices, and the estimated wire loads on ckd and fout are gone. The schematic figures above therefore differ from the earlier ones that included those estimates (0.056 tt, 0.055 ss, 0.048 ff).

## Not done

- The line bench, the loop and the path configuration still use the schematic of dsk_fine. Its layout key in the top configuration is not set here.
- Mismatch was not simulated, and no resistance was extracted.
- The ports end inside the cell. No LEF was written.
