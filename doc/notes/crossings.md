# Corner crossings

The sign-off corners move supply, temperature and passives together with the transistors: ss is slow, hot and at the low supply with slow resistors and capacitors, and ff is fast, cold and at the high supply with fast ones. The specification's ranges also allow the crossings in between, where a block can fail in ways the three corners do not show. Before the corners count as closed, we run the shortest bench of each block once at four crossings, outside CI.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## Running them

`make crossings` runs them. The configuration `benches/crossings.toml` includes `signoff/deskew.toml` and adds the four corners, and it stays outside `signoff/` because CI runs every configuration there. The benches are line, duty, pd, refbuf, tree and div4, two at a time, and then tdc on its own, because the tdc bench runs two ngspice processes itself. Rows with mismatch samples are left out (`--samples 0`), since they stay at tt. `benches/crossings.py` writes the table of every row of those benches at each crossing to `build/crossings/table.md`, with missed rows marked and a missing figure counted as a miss. Since the tdc bench reads every code, its step takes about an hour and a quarter of wall time for the four crossings.

## Results

We ran the crossings again on the drawn fine section, after the output buffer's skew and the tree's leaf change. The line, duty and pd benches at the crossings simulate the extracted dsk_fine (capacitance only), since `benches/crossings.toml` includes the deskew configuration with its layout key. Every other block is from its schematic. `make crossings` runs two signoff steps and the table script, and we ran them one at a time:

- The tdc bench at ss_cold and ff_hot_low, `signoff sim benches/crossings.toml tdc --corner ss_cold,ff_hot_low -j 1 --out build/crossings/tdc`, from 23:08 to 23:53 UTC on commit aedc6fe, with 1587 and 2314 s of ngspice CPU on a loaded machine. The TDC's cells (dsk_stage, dsk_freeze, dsk_path_tap and the dsk_tdc leaves) are the same on 7d0dda2.
- The blocks at all four crossings, `signoff sim benches/crossings.toml line duty pd refbuf tree div4 --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 3 --out build/crossings/blocks`, from 00:39 to 00:52 UTC on commit 7d0dda2.
- The table, `build/venv/bin/python benches/crossings.py benches/crossings.toml line,duty,tdc,pd,refbuf,tree,div4 build/crossings/blocks build/crossings/tdc`.

The tdc bench takes 20 to 52 CPU minutes a corner (see the TDC notes), so we left ss_bcs and ff_wcs out of its step. The TDC deck holds no kit resistor, capacitor or bipolar device, so those two crossings differ from the ss and ff sign-off corners only in models that the deck does not use. Their tdc figures below are those of the ss and ff runs of commit 22e0c6f in the TDC notes, where the table script gave no figure. A bold figure misses its row.

| Row | Limit | Unit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| range | at least 3.4 | ns | 8.536 | 6.502 | 9.249 | 4.924 |
| fine_span | at least 1.25 | coarse steps | 1.395 | 1.554 | 1.439 | 1.567 |
| fine_cover | at least 1 | coarse steps | 1.395 | 1.554 | 1.439 | 1.567 |
| duty_corners | 45 to 55 | % | 50.88 | 49.05 | 50.02 | 49.77 |
| jitter_handoff | at most 50 | ps | 9.441 | 9.351 | 17.05 | 7.751 |
| tdc_error | at most 1 | coarse steps | **1.458** (missed) | **1.026** (missed) | 0.9862 (ss run) | 0.9366 (ff run) |
| refbuf_match | at most 8 | ps | **24.73** (missed) | **13.65** (missed) | **9.734** (missed) | 2.103 |
| pd_window | 9 to 34 | ps | 33.19 | 21.66 | 31.22 | 17.86 |
| pd_center | at most 3 | ps | 0.2109 | 0.2109 | 0.2109 | 0.1406 |
| pd_exclusive | at most 0.25 |  | 1.72e-06 | 2.516e-05 | 4.249e-12 | 3.145e-05 |
| pd_window_steps | at least 1.5 |  | 2.729 | 2.189 | 2.351 | 2.355 |
| div4_works | at least 1 |  | 1 | 1 | 1 | 1 |
| tree_edge | at most 20 | ps | 10.52 | 2.115 | 3.46 | 2.351 |
| tdc_count_sweep | at most 0 | readings | 0 | 0 | 0 (ss run) | 0 (ff run) |

The pd rows come from a later run with the detector's unit load at 1.5 um, `signoff sim benches/crossings.toml pd --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1 --out build/sim-pd-cross1` on commit 2936eb5 (schematic detector, extracted fine section). With the 1.6 um load of 7d0dda2 the window at ss_cold was 34.59 ps and missed its row. It is now 33.19 ps, and every pd row holds at every crossing, with window_steps 2.19 at ff_hot_low as its lowest figure. The attempt, its figures at the sign-off corners and its mismatch runs at tt, ss, ss_cold and ff_hot_low are in the clock notes.

The line, duty, fine span and hand-off rows hold at every crossing on the extraction, and the divider counts at every crossing. Against the schematic fine section of 43a9669, fine_span at ss_cold fell from 1.406 to 1.395 and jitter_handoff there from 17.3 to 9.4 ps. tree_edge now holds at every crossing. Its worst case is the falling edge at ss_cold, where the leaf falls in 61 ps against the pin's 72 ps.

The TDC reads the same figures as in the run on 22e0c6f, since its cells did not change. It misses tdc_error at ss_cold by almost half a step. It reads 1.46 steps there, with codes 10 and 11 of count 2 in the second snapshot 1.41 steps low. A turn is 17.21 steps there in the fit, so each count reads 0.2 steps lower than the one before, and the code edges sit later against whole steps than at ss. With P and the offset fitted to the same readings (17.21 and 3.24) the error is 0.75 steps, so the turn and the offset, not the code widths, miss. At ff_hot_low it reads 1.03 steps and misses too, although a turn is 17.02 steps there. There the code edges sit early against whole steps, and codes 3 of counts 0 and 2 read up to 0.97 steps high at their start. The offset fitted there is 2.66 steps against the register's +3, and with it the error is 0.68 steps. It read no undecided or mixed reading at either crossing (row tdc_count_sweep). The mend at ss_cold is a turn that stays at 17 steps at every corner, and at ff_hot_low a start path whose delay follows the line step with supply and temperature. The gating NAND as a copy of the chain gate gave 16.99 steps at ss_cold in an estimate from the locating pass, but it cost margin at tt, as the TDC notes describe, so it is not in. That is the one attempt on the crossings' tdc_error so far, and the row stays listed with its figure.

Two more attempts on the TDC's crossings are recorded in the TDC notes. A stronger pull-up in the gating NAND evens the ring's two half turns and keeps a turn within 0.04 steps of 17 at every corner, which mended ss_cold in the estimate from the locating pass (0.92 steps) but took ff_hot_low to 1.05 there. With the ring start also taken through a line stage, a stop delay and a buffered count select (commit 1b808db), the tdc bench read 0.860 steps at ss_cold, but 1.062 at ff_hot_low, where every count reads high and a turn is 16.92 steps, and 0.952 at ff against 0.937, so the design went back. That makes three attempts, and tdc_error stays missed at both crossings with the figures above.

## Cases for the owners

The refbuf figures are within 0.4 ps of those of the run on commit 6ae9705, so the causes seen then still hold. refbuf has eight recorded attempts in the clock notes, none of which holds tt, ss and ff together. tree_edge is met at every crossing after the leaf change, and pd_window after the detector's unit load went to 1.5 um, so the tree and the detector have no case left.

| Block | Crossing | Row | Figure | Limit | Cause seen in the run of 6ae9705 |
|---|---|---|---|---|---|
| refbuf | ss_cold | refbuf_match | 24.7 ps | at most 8 ps | the slow input's 133 ps edge |
| refbuf | ff_hot_low | refbuf_match | 13.7 ps | at most 8 ps | fast transistors at the low supply and hot |
| refbuf | ss_bcs | refbuf_match | 9.7 ps | at most 8 ps | slow transistors with fast passives |
| tdc | ss_cold | tdc_error | 1.46 steps | at most 1 step | a turn of 17.21 steps against P = 17, count 2 of the second snapshot 1.41 steps low |
| tdc | ff_hot_low | tdc_error | 1.03 steps | at most 1 step | code edges early against whole steps, code 3 read 0.97 steps high, fitted offset 2.66 |
