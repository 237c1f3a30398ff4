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
- The loads later moved up another 0.4 um, which brought n2 from 18.1 to 17.1 fF against 16.3 fF on n1.

## sb junction in the extraction

- The extracted netlist put 1.88 um2 and 23.1 um of junction on each sb node, against 0.64 um2 of drawn diffusion.
- Cause: Magic gives one of the two load devices of each bit, whose source and drain are both sb, the node's Metal1 area and perimeter as its source junction (1.41 um2, 17.9 um). Moving the loads up lengthened the sb strap by 0.6 um, and that device's source area grew by 0.096 um2, exactly the added Metal1.
- Fix, in part: sb now runs to its load on Metal3, with via stacks beside the keeper line, below the ldf line and on the load strip. The junction fell to 1.33 um2 and 16.2 um, and each chain node gained about 2 fF where the Metal3 crosses it. The remaining excess is the Metal1 left on sb (drain columns, keeper line, the load's bar). The line bench, which checks the sb settling in a hand-off, now runs on this extraction.

## Fine step lost on the extraction

- On the extraction of 6919057 the line bench gave 12.5 fine steps a coarse step at tt and 14.0 at ss, against 10.75 on the schematic, and fine_span missed its row at ss (1.14 against at least 1.25). The logic expects about 11 steps a coarse step (K = 11, corrected by -3 to +3).
- Cause: the loads were sized on the schematic with 5 fF estimated on n1 and n2, and the drawn cell carries 16 to 18 fF there plus the sb junction that Magic books on one load device. With the same loads the extracted fine step was 12 to 24% below the schematic one (most at ss), while the coarse step of the line did not change.
- Fix: the loads went from 0.225/0.45 um to 0.28/0.45 um, which fits the existing strip. On the extraction the line bench now gives 10.3 steps a coarse step at tt, 11.8 at ss and 9.6 at ff, and fine_span at ss is 1.356. fine_dnl stays below 0.08 at every corner.
- The ss to ff spread of 1.23 leaves little room. With 0.28 um both margins are small (9.63 steps against 9.5 at ff, 1.356 coarse steps against 1.35 at ss). Only 0.28 um was run on the extraction.
- A long narrow load of the same area (0.2/0.63 um) was probed in the fine bench on its extraction, from a layout that was not DRC clean. It gave more step (13.6 against 12.1 ps at ss) but the same ratio between ss and ff (1.47), so the gate's aspect does not widen that window.

## Window lines side by side

- ldf and ldn ran 0.21 um apart on Metal2 along the whole array, and so did ldfb and ldnb. Each pair coupled about 17 fF, and every window net carried 26 to 34 fF against the 8 fF estimate.
- Fix: ldn and ldnb moved to Metal4, with a Via2 and Via3 stack on every pass-gate pad, and every window line now ends at its last pad. The coupling fell to 3.6 fF and the window nets to 15 to 17 fF.
- The first build failed Magic's DRC with 102 minimum-area errors (M2.d, M3.d) on the 0.29 um pads of the stacks. The Metal2 and Metal3 pads are now 0.76 um long along the line.

## n1 and n2 on Metal4

- A trial moved both chain lines to Metal4, with the via stacks 0.8 um beside each load pad so the n2 stack clears the Metal3 of sb.
- It gave more wiring, not less: n1 17.4 fF and n2 18.3 fF, with the coupling between them up from 3.9 to 5.7 fF, and the fine step at tt fell from 10.08 to 9.72 ps.
- Not kept. Both lines stay on Metal2.

## Pass gates out of line after the latch resize

- The first build at the new latch sizes gave 80 Magic DRC errors (Gat.c, Gat.f, Gat.d, Cnt.f), all on the pass gates of every bit.
- Cause: the strip proc spaces a contact 0.11 um from a gate of its own height and 0.14 um from a narrower one. The 0.6 um pass PMOS got the short spacing and the 0.15 um pass NMOS kept the long one, so the shared gate poly ran off the NMOS gates.
- Fix: the pass PMOS asks for the 0.14 um spacing explicitly, so both rows line up.

## Room for the wider latch and window

- XMNS at 1.8 um no longer fits between the NMOS row and the tap row. It is drawn as one finger that reaches into the tap row, and each bit's tap piece stops 0.21 um short of it. The bit pitch stays at 4.2 um, so n1 and n2 keep their wiring.
- sb now has 0.92 um2 of drawn drain against about 0.31 um2 before. Two fingers with sb in the middle would roughly halve that but need about 0.47 um more pitch. Not tried.
- The window's output inverter (2.4 um each side) is two fingers of 1.2 um. A single finger would cross the well edge. With the supply in the middle, the output on the right keeps the old step to its line, and the two outputs are joined on Metal1 between the rows.
- The window gates grew from 4.7 to 7.5 um each, so the chain and the bits moved 5.6 um to the right. The window lines and ckd grew by 1 to 1.8 fF.

## Down hand-off edge early at ss

- With the latch and window at their new sizes, the line bench on the extraction of b88e95a gave jitter_handoff 74.7 ps at ss (173 ps before), 10.8 ps at tt and 16.9 ps at ff. The row allows 50 ps.
- The code was no longer late. sb0 to sb10 reached VSS 160 ps before the ckd rise that launches e19.
- Cause: the low phase of ckd before e19 is 712 ps, and the eleven loads that switch on in it draw their gate charge from n1. At the rise n1 was 0.10 V below, and n2 0.07 V above, their levels before the next launches at the same code, so e19 left the fine section 60 ps early. The recovery of n1 runs through the 0.8 um PMOS of x1 against about 50 fF.
- Fix: x1 and x2 are now two dsk_fine_inv each, drawn as two-finger pairs, and the loads went from 0.28/0.45 um to 0.50/0.45 um to keep the fine step. The sizes were first tried in copies of the extracted line decks of b88e95a, with the chain devices doubled and the load widths edited. At ss, 0.56 um gave 10.30 steps a coarse step and 0.50 um gave 11.24, and three times the drive with 0.80 um loads gave 10.24. All three kept jitter_handoff between 20 and 24 ps. 0.50 um gave 10.94 at tt and 10.36 at ff.
- On the extraction of f8d42f0 (`signoff sim signoff/deskew.toml line --corner C --out build/sim-chain-line-C`) jitter_handoff is 4.6, 16.6 and 8.5 ps at tt, ss and ff, fine_per_coarse 11.02, 11.12 and 10.32, and fine_span at ss 1.439.

## Tap piece beside the pair's supply strap

- The first build with x1 and x2 as pairs gave three Magic DRC errors (M1.b) between the end of the tap piece under n1 and n2 and the VSS strap of x2's supply.
- Cause: the tap strap ended 0.085 um short of the via pad on that strap. Both are VSS, but Magic checks the space between shapes, not nets.
- Fix: the tap piece moved 0.1 um to the right, so its Metal1 joins the via pad.

## Duty cycle lost on the extraction at ss

- The duty bench (sel63, fine 16) on the extraction of b88e95a gave 43.20 % at ss against 45 to 55 %, and 15 of its 20 mismatch samples at ss and 1 of 20 at tt fell outside. With the fine section from its schematic the same run gave 49.54 % at ss, and the extraction of 1a0e3b0 gave 45.52 %.
- Cause: the first output pulse was 74 ps shorter than the second at ss, so the loaded chain did not settle from one edge to the next at code 16. It is the same slow recovery of n1 and n2.
- Fix: the stronger x1 and x2 above. On the extraction of f8d42f0 (`signoff sim signoff/deskew.toml duty --corner C -j 2 --out build/sim-chain-duty-C`) the nominal duty is 48.84 % at ss and 49.58 % at tt, and the two output pulses at ss differ by less than 8 ps.
- Open: 3 of the 20 samples at ss (6, 19 and 20) stay below 45 %, at 44.18 to 44.62 %. In sample 6 the duty at the input of dsk_fine is already 45.83 %, and the fine section takes another 1.7 %, mostly in x3. More drive on x2 alone made it worse (42.83 %), and two x3 in parallel gave only 44.40 %.
- A copy of the same deck with x1 at three inverters' width (x2 and the loads unchanged) gave 46.25 % in sample 6 and 46.50 % in sample 20. In the ss and ff line decks that variant cut the fine step to 13.6 and 13.0 steps a coarse step and fine_span to 1.18 and 1.23, so it needs wider loads again. It was not drawn.
- Row duty_mismatch_ss now runs the 20 samples at ss. A skew in outbuf's input stage meets it on f6f1d88 (45.40 to 54.75 %), but the spread that the fine section adds is unchanged (sigma 1.33 % of its own). The analysis and the attempts are in the delay path notes (Duty cycle, Mismatch at ss).
