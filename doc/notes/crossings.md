# Corner crossings

The sign-off corners move supply, temperature and passives together with the transistors: ss is slow, hot and at the low supply with slow resistors and capacitors, and ff is fast, cold and at the high supply with fast ones. The specification's ranges also allow the crossings in between, where a block can fail in ways the three corners do not show. Before the corners count as closed, we run the shortest bench of each block once at four crossings, outside CI.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## Running them

`make crossings` runs them. The configuration `benches/crossings.toml` includes `signoff/deskew.toml` and adds the four corners, and it stays outside `signoff/` because CI runs every configuration there. The benches are line, duty, pd, refbuf, tree and div4, two at a time, and then tdc on its own, because the tdc bench runs two ngspice processes itself. Rows with mismatch samples are left out (`--samples 0`), since they stay at tt. `benches/crossings.py` writes the table of every row of those benches at each crossing to `build/crossings/table.md`, with missed rows marked and a missing figure counted as a miss.

## Results

We ran `make crossings` once, from 08:00 to 08:26 UTC, on the working tree at commit 6ae9705 with the open changes of every block as they stood at 08:00 (the last cell edits were `dsk_fine_load` at 07:45 and `dsk_pd_input` at 07:44, and the coarse stage was last resized at 07:23). Figures are from the schematic. The run took 25.5 minutes on two cores and 48 CPU minutes. A bold figure misses its row.

| Row | Limit | Unit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| range | at least 3.4 | ns | 8.535 | 6.504 | 9.25 | 4.924 |
| fine_span | at least 1.25 | coarse steps | 1.406 | 1.565 | 1.427 | 1.594 |
| fine_cover | at least 1 | coarse steps | 1.406 | 1.565 | 1.427 | 1.594 |
| duty_corners | 45 to 55 | % | 50.61 | 48.48 | 49.87 | 49.76 |
| jitter_handoff | at most 50 | ps | 17.27 | 10.08 | 18.2 | 7.624 |
| tdc_error | at most 1 | coarse steps | **1.492** (missed) | **1.175** (missed) | **1.338** (missed) | **1.143** (missed) |
| refbuf_match | at most 8 | ps | **25.06** (missed, rerun) | **13.78** (missed) | **9.984** (missed) | 2.241 |
| pd_window | 9 to 34 | ps | **34.59** (missed) | 22.78 | 32.91 | 18.84 |
| pd_center | at most 3 | ps | 0.07031 | 0.2109 | 0.07031 | 0.07031 |
| pd_exclusive | at most 0.25 |  | 6.323e-06 | 2.574e-05 | 1.823e-05 | 2.992e-05 |
| pd_window_steps | at least 1.5 |  | 2.86 | 2.222 | 2.459 | 2.413 |
| div4_works | at least 1 |  | 1 (rerun) | 1 | 1 | 1 |
| tree_edge | at most 20 | ps | **27.67** (missed) | 15.1 | **27.54** (missed) | 11.64 |
| tdc_count_sweep | at most 0 | readings | 0 | 0 | 0 | 0 |

In this run refbuf_match and div4_works gave no figure at ss_cold, because the operating point of both decks failed. Both benches now start from zero (`uic`) and count edges from 0.15 ns, and `signoff sim benches/crossings.toml refbuf div4 --corner ss_cold --samples 0` on commit 20acfaa with that change gave the two figures marked rerun (schematic). The same change moved their figures at tt, ss and ff by at most 0.15 ps and 0.1 % (refbuf_match 7.9, 10.0 and 2.25 ps, div4 duty 53.0, 54.4 and 52.2 %). The other corners of those two rows come from the figures signoff printed, since it leaves a row with a failed run out of its values file.

The tdc bench gives the same figures at ss_bcs as at ss and at ff_wcs as at ff, because the TDC's wire estimates are plain capacitors and it holds no kit resistor or capacitor, so the passives swap does not reach it.

## Cases for the owners

| Block | Crossing | Row | Figure | Limit | What was seen |
|---|---|---|---|---|---|
| refbuf | ss_cold | refbuf_match | 25.1 ps | at most 8 ps | the operating point failed after gmin and source stepping (`Transient op failed, timestep too small`); started from zero, the pair differs by 25.1 ps, with the slow input's 133 ps edge |
| div4 | ss_cold | div4_works | 1 | at least 1 | the same operating point failure; started from zero, the divider counts |
| refbuf | ff_hot_low | refbuf_match | 13.8 ps | at most 8 ps | fast transistors at the low supply and hot |
| refbuf | ss_bcs | refbuf_match | 10.0 ps | at most 8 ps | slow transistors with fast passives |
| pd | ss_cold | pd_window | 34.6 ps | 9 to 34 ps | the window opens 0.6 ps past its top at slow and cold |
| tree | ss_cold | tree_edge | 27.7 ps | at most 20 ps | the replica leaf edge (70 ps) is faster than the CKIN pin's edge (98 ps) |
| tree | ss_bcs | tree_edge | 27.5 ps | at most 20 ps | the same, 79 ps against 107 ps |
| tdc | all four | tdc_error | 1.14 to 1.49 steps | at most 1 step | the decode jumps by two steps at each count change (see the TDC notes); at ss_cold the fitted offset is 3.9 steps, above the +3 that TDCCFG holds |

The tdc bench read no mixed or wrong count at any crossing (row tdc_count_sweep). Its CPU was 114, 121, 106 and 164 s of ngspice at ss_cold, ff_hot_low, ss_bcs and ff_wcs.

The tdc figures above are from the TDC with 8 phase bits. The ninth bit, its decode and the run delay came later, and the crossings have not been run on them.

The line, duty, fine span and hand-off rows hold at every crossing, as do the detector's centre, exclusivity and window against the fine step.
