# Fine section layout notes

Failures met while drawing dsk_fine, each with its cause and fix. The figures come from Magic's DRC in the build, from `signoff run signoff/fine.toml` and from `signoff sim signoff/fine.toml fine --corner tt`.

## Script procs hid Magic commands

- The first build stopped with a Tcl error inside `load dsk_fine`.
- Cause: the script defined its own `load` proc for the code loads, which replaced Magic's `load` command. A proc called `grid` shadowed another Magic command in the same way.
- Fix: the procs were renamed (`code_load`, `on_grid`, `gate_poly`, `window_gate`).

## A rerun painted over the previous layout

- A second build reported 4438 DRC errors, most of them transistors with bends and poly without diffusion.
- Cause: `load dsk_fine` read the `.mag` that the previous build had left in the output folder, so the new shapes were painted over the old ones.
- Fix: the script deletes `dsk_fine.mag` and `dsk_fine.gds` before it loads the cell, so every build starts from an empty cell.

## Via on a poly contact

- Pads with a via stacked on the poly contact produced Metal1 spacing errors next to the pads.
- Cause: the poly contact and Via1 both use Magic's Metal1 plane, so the later paint replaced part of the contact.
- Fix: a pad now places its via 0.2 um beside the contact along the Metal2 line. For the pass-gate pads this moved ldf and ldfb to the left and ldn and ldnb to the right, so neighbouring pads keep 0.18 um.

## Wide rail spacing and a small tap

- A 0.5 um VSS rail broke the Metal2 wide-metal space rule (M2.e, 0.24 um) to the n2 line. The rail is now 0.38 um wide.
- A 0.45 um tap piece between the n1 and n2 straps failed the KLayout pSD area rule (pSD.k, 0.25 um2). It was removed, and the other tap pieces cover that part of the substrate.

## n2 loaded by the VSS rail

- In the first extraction n2 carried 25.8 fF of wiring against 14.2 fF on n1. 17.0 fF of it was to VSS, because the n2 line ran 0.27 um from the VSS rail along the whole array.
- Fix: the loads and both lines moved up by 0.6 um. n2 now carries 16.6 fF (7.9 to VSS) and n1 14.2 fF. fine_dnl went from 0.057 to 0.062 at tt, both far inside the 0.5 limit.

## sb junction in the extraction

- The extracted netlist put 1.88 um2 and 23.1 um of junction on each sb node, against 0.64 um2 of drawn diffusion.
- Cause: Magic gives one of the two load devices of each bit, whose source and drain are both sb, the node's Metal1 area and perimeter as its source junction (1.41 um2, 17.9 um). Moving the loads up lengthened the sb strap by 0.6 um, and that device's source area grew by 0.096 um2, exactly the added Metal1.
- Fix, in part: sb now runs to its load on Metal3, with via stacks beside the keeper line, below the ldf line and on the load strip. The junction fell to 1.33 um2 and 16.2 um, and each chain node gained about 2 fF where the Metal3 crosses it. The remaining excess is the Metal1 left on sb (drain columns, keeper line, the load's bar). The line bench, which checks the sb settling in a hand-off, has not been run on this extraction.

## Open: shorter fine step on the extraction

- On the extracted netlist the fine step is 8.43 ps at tt, 10.03 ps at ss and 6.83 ps at ff, against 9.89, 13.26 and 7.78 ps on the schematic. The delay at code 0 grows by 250 ps at tt.
- Cause: not analysed yet. The wiring on n1 and n2 (16 and 18 fF against the 5 fF estimates) slows the chain, and the step shrinks with it.
- Not fixed. The coverage of a coarse step by 16 fine steps must be checked in the line bench on this extraction.
