# Fine section layout

The fine section (dsk_fine) is drawn in Magic by one script, `layout/dsk_fine.tcl`, which `make layout` runs from source into `build/layout/dsk_fine.gds`. The script paints the kit's layers directly (diffusion, poly, contacts, Metal1 to Metal3, their vias, well and taps) with a few procs for the pieces that repeat: a gate strip, an inverter slice, a window gate, a code bit and a load. Every transistor width sits in a named variable at the top of the script.

![Fine section layout, left end](plots/fine_layout.png)

The figure shows the left end of the drawn layout (tag inverter, both window gates, the four chain inverters, the left dummy load and code bits 0 and 1). It was drawn by `$PYTHON_EXE doc/plots/plot_fine_layout.py` from the layout built at commit 1a0e3b0.

## Floorplan

The cell is 88.3 um by 7.7 um (678 um2). It is one row of slices between a VDD rail on Metal1 at the bottom and a VSS rail on Metal2 over the substrate taps, with the loads above the VSS rail.

- The left end holds the tag inverter, the two window gates and the four chain inverters. The window PMOS stack (1.8 um) is drawn as one finger with its gates along x, so it fits below the well edge.
- The 16 code bits follow at a pitch of 4.2 um. Each bit has its pass gates on the left and its output inverter and keeper to the right, each pair on one diffusion.
- The window lines run at fixed heights over the chain and every bit, and end at the last bit. ldf and ldfb are on Metal2. ldn and ldnb are on Metal4, reached through stacked Via2 and Via3 at their window gate and at every pass-gate pad, so no two window lines run side by side on one layer. The pass gates take their gates from outside the PMOS and NMOS rows, so fine, s and next run straight between the rows.
- Each load sits above its own bit. Gate A reaches up to the n1 line and gate B down to the n2 line through equal poly and equal pads, so the two halves are mirror images about the strip's centre line. The loads are 0.28/0.45 um, and a wider load up to 0.30 um fits the same strip.
- The n2 line keeps 1.27 um from the VSS rail, so n1 and n2 carry almost the same wiring (16.3 and 17.1 fF).
- sb reaches its load on Metal3, which crosses n1 and n2 alike, and keeps only short pieces on Metal1 (see Wiring).
- The end slots carry dummy loads of the same shape, with gates and diffusion on VSS, so bit 0 and bit 15 have the same neighbours as the other bits. The n1 and n2 lines run on over both dummies.
- ckd enters on Metal2 at 1.95 um and reaches only the window gates and the first chain inverter. The code inputs and the window lines never run beside n1 or n2. ldf and ldfb still cross the chain's vertical Metal1 straps on Metal2, while ldn and ldnb cross them on Metal4.
- The output inverter (XMPS, XMNS) has room for twice its present widths (0.6 and 1.2 um) without moving anything else. A resize is an edit of `w_outp` or `w_outn`.

Every port is labelled on metal in the top cell: VDD on Metal1, VSS on Metal2, ckd and tag on Metal2, fine0 to fine15, next0 to next15 and out on their Metal1 straps. The ports are not brought to the cell edge, so the level above must reach them there.

## Checks

`signoff run signoff/fine.toml` at commit 1a0e3b0 passed every check: zero DRC errors in the kit's KLayout deck, LVS matched uniquely (the two dummy loads have every terminal on VSS), fine_dnl met at tt, ss and ff on the extracted netlist, and the layout fault caught. Magic's own DRC, which the script runs before writing the GDS, also reports zero.

The fault (`tests/faults/fine_layout_short_load.patch`) draws the load of code bit 9 with 0.40 um gates in place of 0.45 um, at the drawn width of 0.28 um. LVS sees both gates of xload9 short of the schematic, so the fault fails `lvs:dsk_fine`.

## Wiring

The figures below are capacitance-only extraction (parasitics = "c"). signoff gives 133.7 fF of wiring for the whole cell at commit 1a0e3b0 (dsk_fine.wiring_fF), against 158.6 fF at 1878de0. The per-net values were summed from the capacitors of the extracted netlist of the line bench runs below, which is the same layout.

| Net | Wiring at 1a0e3b0 (fF) | Largest parts (fF) | Wiring at 1878de0 (fF) | Schematic estimate (fF) |
|---|---|---|---|---|
| n1 | 16.3 | 6.5 to VSS, 3.9 to n2, 0.33 to each sb | 16.3 | 5 |
| n2 | 17.1 | 7.0 to VSS, 3.9 to n1, 0.35 to each sb | 18.1 | 5 |
| n3 | 0.9 | | 0.9 | 1 |
| ckd | 3.4 | | 3.4 | |
| ldf | 17.3 | 7.3 to VSS, 3.6 to ldn | 27.6 | 8 |
| ldn | 16.9 | 8.7 to VSS, 3.6 to ldf, 1.4 to ldnb | 33.7 | 8 |
| ldfb | 15.4 | 3.6 to ldnb, 3.4 to VDD | 26.5 | 8 |
| ldnb | 14.7 | 5.0 to VDD, 3.6 to ldfb, 2.9 to VSS | 26.3 | 8 |
| sb0 to sb15 | 2.4 to 2.7 | 0.56 to VDD, 0.48 to VSS, 0.33 to n1, 0.34 to n2 | 2.4 to 2.6 | |

Moving ldn and ldnb to Metal4 cut the coupling between the two window lines of each polarity from 17.5 and 16.8 fF to 3.6 fF, and their ends now stop at the last bit's pad. n1 and n2 are set by the length of the array. Their largest parts are the fringe to the substrate and the loads below them and the coupling to each other, so the lift of the loads only removed the extra 1 fF that the VSS rail put on n2. Where the window lines cross the chain, the extraction gives at most 0.1 fF between any window net and n1, n2, n3 or out, so those crossings were left on Metal2 for ldf and ldfb.

The drawn diffusion on each sb node is small, but the extracted netlist still books the node's Metal1 as the source junction of one load device (0.86 um2 and 11.0 um at 1a0e3b0). The line bench simulates that junction.

## Results

Fine step and fine_dnl, schematic against extracted layout, all at commit 1a0e3b0. The schematic runs are `signoff sim signoff/fine.toml fine --corner C --schematic`. The extracted figures come from the runs of `signoff run signoff/fine.toml`.

| Corner | fine_dnl, schematic | fine_dnl, extracted | Fine step, schematic (ps) | Fine step, extracted (ps) | Delay at code 0, schematic (ps) | Delay at code 0, extracted (ps) |
|---|---|---|---|---|---|---|
| tt | 0.080 | 0.073 | 11.81 | 10.08 | 679 | 919 |
| ss | 0.077 | 0.075 | 15.89 | 12.12 | 973 | 1323 |
| ff | 0.079 | 0.044 | 9.25 | 8.23 | 489 | 652 |

The limit is 0.5 fine steps, so the layout meets it with a wide margin at every corner. The extracted step is 11 to 24% below the schematic one, the same loss as with the earlier 0.225 um loads, and the wider loads make up for it.

The line bench was run on the extracted netlist of dsk_fine with `signoff sim signoff/deskew.toml line --corner C`, at the layout of commit 1a0e3b0. Every other block of the line is simulated from its schematic. The figures of the extraction at 6919057 (0.225 um loads) are given for comparison.

| Figure | tt | ss | ff | tt at 6919057 | ss at 6919057 |
|---|---|---|---|---|---|
| fine_step (ps) | 10.51 | 14.08 | 8.30 | 8.64 | 11.6 |
| fine_per_coarse | 10.30 | 11.80 | 9.63 | 12.5 | 14.0 |
| fine_span (coarse steps) | 1.553 | 1.356 | 1.662 | 1.28 | 1.14 |
| coarse_step (ps) | 108.2 | 166.2 | 79.9 | | |
| handoff_up (ps) | -8.6 | 11.6 | -12.1 | 11.4 | 38 |
| handoff_down (ps) | 7.6 | -13.6 | 12.6 | -12.3 | -36 |
| jitter_handoff (ps) | 9.6 | 173.1 | 15.4 | 39 | 139 |
| min_delay (ns) | 1.057 | 1.523 | 0.752 | | |
| range (ns) | 6.64 | 9.25 | 4.92 | | |

fine_span now meets its row (at least 1.25 at ss) with 1.356. The logic hands off with K = 11 fine steps a coarse step and learns a correction of -3 to +3, and fine_per_coarse lies between 9.6 and 11.8 over the three corners. The spread between ss and ff (a ratio of 1.23) is set by the gate loads, which scale less with the corner than the line's stages. A load that brought ss down to 11 would put ff near 9.0, below 9.5, so the width was chosen to keep ff at 9.5 or more and ss at 1.35 coarse steps or more. Both margins are small.

jitter_handoff still misses its row at ss (at most 50 ps). It comes from the early edge at the first down hand-off launch (e19 at 6.21 ns against 6.36 ns for its neighbours), which depends on the window and latch timing rather than on the load size. With the 0.28 um loads alone it was 151 ps at ss and 46.7 ps at tt, and with the lighter window lines it became 173 ps at ss and 9.6 ps at tt.

## Not done

- n1 and n2 stay on Metal2. A trial with both lines on Metal4 (stacks 0.8 um beside each load pad, clear of the Metal3 of sb) passed DRC and LVS but gave more wiring (17.4 and 18.3 fF, with 5.7 fF between n1 and n2) and a fine step of 9.72 ps at tt in the fine bench, so it was not kept.
- The line bench was run once at each corner on this layout. The duty, pd, model and loop benches were not run on it.
- Mismatch was not simulated, and no resistance was extracted.
- The ports end inside the cell. No LEF was written.
