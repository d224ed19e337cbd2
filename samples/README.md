# Samples

`INVx8_ASAP7_75t_R.tt.lib` is the library that `jamlimit run --set sample` writes for INVx8, flavour R, at the typical corner (7nm_TT, 0.7 V, 25 C), copied here unchanged. Signoff's `rebuilt` check holds it to every fresh build of the sample within 1 % or 0.5 ps. `library/` holds the findings table and the histograms of `jamlimit report --set library` at commit ad8c9b9, made from the library build of `jamlimit run --set library` at commit cbd699c at all three corners.

## Reading the reports

`jamlimit report` writes three kinds of file into `build/<set>/reports/`.

- `findings.md` lists each output pin's derived and shipped max_capacitance per corner, marks a finding where they differ by more than 25 %, and gives the receiver-limited load. The limits that follow a file's `default_max_transition` are listed per shipped file, and a file whose value departs from the other files of its family is named. A section on outputs loaded apart follows for multi-output cells, with the runs that miss and the worst table error taken from the job results, and the reason FAx1 stays out. The OpenSTA section lists the stages of the timed paths where OpenSTA's slew departs from ngspice's.
- `summary.md` starts with the cells left out of the library and the reason for each, read from `written.json`, and the counts of own verdicts from `verdicts.json` judged against `signoff/pending` (pass, fail under a pending row, problems). It then gives each pin's limit with its direct-run error and cost, the drive model against the kit per flavour, and the fits. The fits table gives per arc state, kind and edge the median and worst error against the kit, and the median and worst on the refinement midpoints.
- The histograms `model_kit_<kind>_<flavour>_<corner>.png` show the drive model's error against the kit, and `reference_<flavour>_<corner>.png` show our written tables against the kit as signoff's `reference` check reads them. The bins are of equal width on a logarithmic error axis, five to a decade, and each bar counts the points in its bin. The dashed line is the median and the dotted line the 25 % bar.

`jamlimit report` fails, and writes nothing, when `written.json`, `verdicts.json` or `signoff/pending` is missing or cannot be read.

The figures below, up to the section on corners, are those of the typical corner. They come from `jamlimit run --set sample` and `jamlimit run --set library` at commit 2a0485e, with `signoff run signoff/sample.toml` and `signoff run signoff/library.toml` on their output. Both builds reused the point cache of earlier runs, so their own cost figures are not costs. A fresh sample build in CI at commit 10d97fc, whose tables differ from these only below each pin's first shipped load, took 1,227 points and 1,019 core-seconds for the FAx1_R session, the longest of the sample.

## Limits of the sample

The direct run is the limiting state and edge at the derived load and the largest index slew (320 ps). The first estimate is the base-grid fit solved at that slew, before the bracketing runs.

| cell | pin | max_transition (ps) | max_capacitance (fF) | limiting state and edge | direct run error | first estimate error |
|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | Y | 320 | 227.3 | Y.A rise | -0.28 % | -0.60 % |
| BUFx4f_ASAP7_75t_R | Y | 320 | 139.4 | Y.A rise | -0.02 % | -0.85 % |
| XOR2xp5_ASAP7_75t_SL | Y | 4000 | 321.9 | Y.A.B1 rise | +0.00 % | +0.50 % |
| AOI22xp5_ASAP7_75t_L | Y | 320 | 18.36 | Y.B1.A10A21B21 rise | -0.09 % | +0.53 % |
| FAx1_ASAP7_75t_R | CON | 4000 | 229.2 | CON.A.B1CI0 rise | +0.00 % | +0.52 % |
| FAx1_ASAP7_75t_R | SN | 4000 | 157.0 | SN.CI.A0B0 rise | +0.00 % | +0.04 % |

Every output takes its file's `default_max_transition`, since none has its own.

FAx1_R is left out of the written library. Its SN output is gated directly by the CON net, so SN's delay depends on the load on CON. With CON at its own max_capacitance (229 fF), SN's cell_fall at 40 ps and 0.72 fF is 1972 ps against 46.2 ps in a table simulated with equal loads (+4166 %), and with CON unloaded it is 22 % short. In the library build FAx1_L misses by +4944 % with CON at 275 fF and FAx1_SL by +5725 % at 314 fF. An NLDM table of SN is indexed by SN's own load, so it cannot hold this. NLDM can carry the dependence only through timing groups related to the CON output, and OpenSTA reads such a group with a warning (Warning 1212, timing group from output port), so FAx1 stays out. It stands on `signoff/pending` as a model miss with these errors. The rows are not `tool:` rows, because signoff itself is not at fault.

## Drive model against the kit

The fitted model is evaluated at every grid point of the kit's table of the same arc and edge. The medians below pool all cells of a flavour, FAx1 included, over the library set (the gate is 25 %).

| flavour | all points | delay | transition |
|---|---|---|---|
| R | 4.51 % | 5.5 % | 3.9 % |
| L | 3.93 % | 5.3 % | 3.1 % |
| SL | 3.97 % | 4.9 % | 3.1 % |

The worst single points lie at the lightest loads and slowest slews, where the kit's delay is near zero and the linear intrinsic term is poorest. Signoff's `reference` figure, our written ngspice tables against the kit, is a median of 2.48 % for the sample and 2.67 % for the library.

## Findings

A finding is a pin whose derived and shipped max_capacitance differ by more than 25 %. The receiver-limited load is where the output transition reaches 320 ps, the least input max_transition of every shipped file here, and each was checked by a direct run within 0.3 % of 320 ps.

| cell | derived (fF) | shipped (fF) | difference | receiver-limited load (fF) |
|---|---|---|---|---|
| INVx8_R / L / SL | 227.3 / 260.4 / 285.6 | 368.6 | -38 % / -29 % / -23 % | same as max_capacitance |
| BUFx4f_R / L / SL | 139.4 / 163.7 / 182.4 | 184.3 | -24 % / -11 % / -1 % | same as max_capacitance |
| AOI22xp5_R / L / SL | 15.37 / 18.36 / 20.67 | 23.04 | -33 % / -20 % / -10 % | same as max_capacitance |
| XOR2xp5_R / L / SL | 233.8 / 281.6 / 321.9 | 23.04 | about +900 % to +1300 % | 16.17 / 19.41 / 21.69 |
| MAJIxp5_R / L / SL | 230.9 / 277.5 / 316.9 | 23.04 | about +900 % to +1300 % | 15.16 / 18.09 / 20.39 |
| FAx1 CON, R / L / SL | 229.2 / 275.1 / 313.7 | 46.08 | about +400 % to +580 % | 14.60 / 17.41 / 19.60 |
| FAx1 SN, R / L / SL | 157.0 / 190.2 / 218.6 | 46.08 | about +240 % to +370 % | 10.12 / 12.26 / 13.91 |

The findings are INVx8 R and L, AOI22xp5 R, and every SIMPLE output, whose 4000 ps default allows ten times the shipped load range. A designer who keeps every input under its own 320 ps must use the receiver-limited loads instead, which lie below the shipped 23.04 fF and 46.08 fF.

## Library signoff

`jamlimit run --set library --jobs 3` at commit cbd699c built the 54 cell-flavour-corners, and `signoff run signoff/library.toml` at commit ad8c9b9 judged them. It ends SIGNOFF OPEN. The only failed items are the nine `liberty` items `FAx1_ASAP7_75t_<flavour>/<corner>/present`, one for each FAx1 left out, each under its pending row. The other 15 cell-flavours pass `liberty`, `logic`, `arcs` and `reference` at every corner, and the five planted faults are caught.

| corner | `liberty` items passed | `logic` items passed | `arcs` items passed | `reference` median (plain, bar 25 %) | cell furthest from the kit |
|---|---|---|---|---|---|
| tt | 49 of 52 | 15 of 15 | 825 of 825 | 2.71 % over 22,292 entries | BUFx4f_R, 3.88 % |
| ff | 49 of 52 | 15 of 15 | 825 of 825 | 1.90 % over 21,932 entries | XOR2xp5_R, 2.38 % |
| ss | 49 of 52 | 15 of 15 | 825 of 825 | 3.84 % over 21,472 entries | BUFx4f_R, 6.22 % |

## Corners

These figures come from the library build of `jamlimit run --set library` at commit cbd699c. The job records of that build hold every figure, and `jamlimit report --set library` prints them per corner.

FAx1 is left out of the library at every corner, for the reason given under the limits of the sample. No other cell-flavour-corner is left out. The error is SN's worst table error in the direct runs with CON at its own max_capacitance and with CON unloaded.

| left out | CON at its max_capacitance | CON unloaded |
|---|---|---|
| FAx1_R tt | +4164 % at 229.1 fF | -22 % |
| FAx1_L tt | +4942 % at 275.0 fF | -22 % |
| FAx1_SL tt | +5723 % at 313.7 fF | -21 % |
| FAx1_R ff | +386 % at 22.08 fF | -21 % |
| FAx1_L ff | +6404 % at 390.3 fF | -21 % |
| FAx1_SL ff | +7738 % at 429.3 fF | -21 % |
| FAx1_R ss | +2989 % at 138.2 fF | -25 % |
| FAx1_L ss | +3628 % at 173.3 fF | -24 % |
| FAx1_SL ss | +4211 % at 204.8 fF | -23 % |

The drive model's median against the kit's tables, per flavour and corner, over every cell of the flavour (the gate is 25 %):

| flavour | corner | all points | delay | transition |
|---|---|---|---|---|
| R | tt | 4.54 % | 5.5 % | 4.0 % |
| R | ff | 3.91 % | 6.3 % | 2.8 % |
| R | ss | 6.01 % | 6.1 % | 6.0 % |
| L | tt | 3.94 % | 5.4 % | 3.1 % |
| L | ff | 3.63 % | 6.1 % | 2.5 % |
| L | ss | 4.89 % | 5.3 % | 4.6 % |
| SL | tt | 3.99 % | 5.0 % | 3.2 % |
| SL | ff | 3.96 % | 5.7 % | 3.0 % |
| SL | ss | 4.58 % | 4.8 % | 4.2 % |

The derived max_capacitance at FF and SS is given below (fF, R / L / SL). The shipped value is the same at every corner. Every direct run at the limit lies within 0.33 % of max_transition.

| cell and pin | shipped | ff | ff difference | ss | ss difference |
|---|---|---|---|---|---|
| INVx8 Y | 368.6 | 325.3 / 357.9 / 378.1 | -12 % / -3 % / +3 % | 138.9 / 166.7 / 189.0 | -62 % / -55 % / -49 % |
| BUFx4f Y | 184.3 | 205.0 / 229.1 / 246.5 | +11 % / +24 % / +34 % | 84.87 / 104.6 / 120.9 | -54 % / -43 % / -34 % |
| AOI22xp5 Y | 23.04 | 23.23 / 26.51 / 28.58 | +1 % / +15 % / +24 % | 8.892 / 11.12 / 12.88 | -61 % / -52 % / -44 % |
| XOR2xp5 Y | 23.04 | 24.64 / 402.8 / 444.3 | +7 % / +1648 % / +1828 % | 140.1 / 176.2 / 208.3 | +508 % / +665 % / +804 % |
| MAJIxp5 Y | 23.04 | 22.78 / 394.7 / 434.9 | -1 % / +1613 % / +1788 % | 139.1 / 174.7 / 206.5 | +504 % / +658 % / +796 % |
| FAx1 CON | 46.08 | 22.08 / 390.3 / 429.3 | -52 % / +747 % / +832 % | 138.2 / 173.3 / 204.8 | +200 % / +276 % / +344 % |
| FAx1 SN | 46.08 | 15.48 / 273.0 / 302.5 | -66 % / +492 % / +556 % | 93.73 / 118.4 / 140.5 | +103 % / +157 % / +205 % |

The R column of XOR2xp5, MAJIxp5 and FAx1 at FF is the SIMPLE RVT FF limit, which follows the 320 ps `default_max_transition` of `asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407` where every other SIMPLE file gives 4000 ps. At 320 ps XOR2xp5_R and MAJIxp5_R land within 7 % of the shipped 23.04 fF, while XOR2xp5 and MAJIxp5 in L and SL follow 4000 ps and derive 17 to 19 times that load. At SS every INVBUF and AO output derives 34 % to 62 % less than the shipped value, and at FF only BUFx4f_SL (+34 %) is a finding among them. The receiver-limited loads of the SIMPLE outputs, where the output reaches 320 ps, lie between 17.86 fF (FAx1_L SN) and 30.08 fF (XOR2xp5_SL) for L and SL at FF, and between 5.74 fF (FAx1_R SN) and 13.42 fF (XOR2xp5_SL) at SS. Elsewhere they equal max_capacitance.

## Timed paths

`jamlimit paths --set sample` at commit b41dfce timed the fixed paths of the sample in OpenSTA 3.1.0 (default delay calculator, case analysis on the side inputs, max analysis) and in ngspice on the kit netlists, with the library's driver waveform at the path input. `build/sample/reports/paths.md` lists every stage. Each input pin carries the mean of its charge to the 50 % crossing and its whole-swing charge (R19 in `doc/design_review.rst`).

| path | cells | ngspice, rise / fall input (ps) | OpenSTA error |
|---|---|---|---|
| p1 | INVx8_R, XOR2xp5_SL A (B=0), AOI22xp5_L A1 (A2=1, B1=B2=0), BUFx4f_R; 5.76 fF, 20 ps | 53.23 / 57.51 | +6.9 % / +3.8 % |
| p2 | INVx8_R, BUFx4f_R, INVx8_R; 5.76 fF, 20 ps | 33.90 / 33.50 | +5.0 % / +4.6 % |
| p3 | AOI22xp5_L A1 (A2=1, B1=1, B2=0) into four INVx8_R, each with 5.76 fF; 40 ps | 114.21 / 144.06 | +2.7 % / −0.6 % |
| p3s | p3 at the largest index slew (320 ps) | 160.56 / 202.54 | +1.6 % / −1.1 % |
| p4 | p1 with 50 µm of M2 (2.31 kΩ, 9.23 fF, 20 sections, also as SPEF) after the INVx8 | 70.33 / 76.72 | +8.4 % / +5.0 % |
| p5 | BUFx4f_R, AOI22xp5_L B2, XOR2xp5_SL B (A=1), INVx8_R; 5.76 fF, 80 ps | 83.62 / 81.85 | +3.8 % / +7.2 % |
| p6 | XOR2xp5_SL A (B=1) into BUFx4f_R and two more BUFx4f_R, each with 5.76 fF; 40 ps | 49.36 / 55.98 | +4.0 % / +3.2 % |
| over | AOI22xp5_L A1 into five INVx8_R at 320 ps | 185.54 / 233.94 | +1.1 % / −1.6 % (not gated) |

The path through FAx1_R (p7) is not judged, because FAx1 is left out of the library. In the over-limit case the AOI22's rising output reaches 370 ps in ngspice against its 320 ps max_transition, and OpenSTA flags the net (19.7 fF of pin capacitance against 18.36 fF). The worst path is p4, whose XOR2 stage output slew is 17.8 ps in OpenSTA against 8.1 ps in ngspice. That is OpenSTA's slew merging over disabled `when` groups, described in the findings report.

## Series source resistance

`jamlimit explain --set library` at commit 3b18887, on the job records of `jamlimit run --set library` at commit 0a52e08, judged 252 cases (cell, output pin, edge, load and resistance). 196 hold, 56 miss and none is unresolved. Each entry is holds and misses out of 12 cases, 24 for FAx1 with its two outputs. The worst miss is the predicted shift against the measured one.

| cell | R | L | SL | worst miss (R / L / SL) |
|---|---|---|---|---|
| INVx8 | 8 / 4 | 8 / 4 | 10 / 2 | +18.0 % (+10.53 ps) / +17.1 % (+8.00 ps) / +11.6 % (+4.53 ps) |
| BUFx4f | 10 / 2 | 11 / 1 | 12 / 0 | +7.2 % (+5.16 ps) / +6.0 % (+3.47 ps) / none |
| AOI22xp5 | 10 / 2 | 9 / 3 | 11 / 1 | +13.2 % (+2.31 ps) / +15.8 % (+2.15 ps) / +15.2 % (+3.87 ps) |
| XOR2xp5 | 6 / 6 | 6 / 6 | 8 / 4 | +9.5 % (+57.86 ps) / +10.0 % (+48.90 ps) / +7.8 % (+32.62 ps) |
| MAJIxp5 | 6 / 6 | 6 / 6 | 6 / 6 | +12.9 % (+79.39 ps) / +15.1 % (+74.84 ps) / +12.4 % (+51.81 ps) |
| FAx1 (CON, SN) | 22 / 2 | 24 / 0 | 23 / 1 | −19.4 % (−2.94 ps) / none / −19.8 % (−2.68 ps) |

The extrinsic term over-predicts the shift at max_capacitance by about 6 % to 18 % on every cell but FAx1, whose SN shift at the middle load it under-predicts by about 19 %. A source resistance accounts for none of the 15 findings. INVx8 R and L and AOI22xp5 R already derive a limit below the shipped one, so no positive resistance can raise it. For the 12 SIMPLE outputs the resistance that would move the limit onto the shipped one is a source drop of 1.3 to 9.1 times V_DD, and the direct run there gives 4418 ps to 5053 ps against 4000 ps. Those limits follow the 4000 ps `default_max_transition`.

## Driven wire

`jamlimit wire --set library` at commit 671cabb, on the job records of `jamlimit run --set library` at the same commit, made the figures below. Sakurai's formula is taken from the far end's 90 % crossing of a 20-segment ladder driven by a step through a linear resistor, over 9 by 9 values of R/r_t and C/c_l from 0.1 to 10. The ladder itself is within 0.018 % of a 100-segment ladder at the grid's corners.

| figure | formula against the ladder |
|---|---|
| worst | −3.85 % (R/r_t 0.1, C/c_l 0.1) |
| median | −2.28 % |
| range | −3.85 % to +1.09 % |
| range with R/r_t and C/c_l both 1 or more | −0.90 % to +1.09 % |

The thesis gives 1.1 %. The formula holds that only where the line dominates, and near a lumped load it drifts towards 2.21/ln 10, about 4 % short.

The cells' prediction of the far end's 90 % crossing was compared with the transistor-level cell driving the same ladder, at the middle index slew, on 25, 100 and 400 µm of M2 to M7, both edges, in 756 runs.

| prediction | median error | range |
|---|---|---|
| r_t/ln 2 with the drive model's intrinsic term | +26.5 % | −4.9 % to +55.0 % |
| r_90 with its own intercept | +5.7 % | −0.9 % to +19.1 % |

The longest wire (µm) whose far end stays under 320 ps at the largest index slew is given below. It is set by the driver, the receiver or both, and every length was checked by a direct run of every state at that length, the worst within 0.33 % of the limit. M1 is left out because its capacitance in `setRC.tcl` is a placeholder.

| cell | pin | set by | M2 | M3 | M4 | M5 | M6 | M7 |
|---|---|---|---|---|---|---|---|---|
| INVx8_R | Y | both | 166 | 206 | 250 | 269 | 335 | 360 |
| BUFx4f_R | Y | both | 182 | 225 | 261 | 282 | 341 | 370 |
| AOI22xp5_R | Y | both | 73 | 88 | 75 | 83 | 82 | 97 |
| XOR2xp5_R | Y | receiver | 74 | 90 | 77 | 85 | 84 | 100 |
| MAJIxp5_R | Y | receiver | 69 | 83 | 71 | 78 | 78 | 92 |
| FAx1_R | CON / SN | receiver | 65 / 42 | 79 / 51 | 67 / 42 | 74 / 47 | 74 / 46 | 88 / 55 |
| INVx8_L | Y | both | 167 | 207 | 254 | 273 | 342 | 366 |
| BUFx4f_L | Y | both | 184 | 227 | 265 | 286 | 349 | 378 |
| AOI22xp5_L | Y | both | 84 | 102 | 88 | 97 | 97 | 115 |
| XOR2xp5_L | Y | receiver | 86 | 104 | 91 | 100 | 100 | 119 |
| MAJIxp5_L | Y | receiver | 80 | 97 | 84 | 93 | 93 | 110 |
| FAx1_L | CON / SN | receiver | 77 / 51 | 93 / 62 | 81 / 52 | 89 / 58 | 89 / 57 | 106 / 68 |
| INVx8_SL | Y | both | 166 | 205 | 253 | 272 | 343 | 366 |
| BUFx4f_SL | Y | both | 185 | 228 | 268 | 289 | 353 | 382 |
| AOI22xp5_SL | Y | both | 92 | 111 | 98 | 108 | 109 | 129 |
| XOR2xp5_SL | Y | receiver | 93 | 113 | 100 | 110 | 111 | 131 |
| MAJIxp5_SL | Y | receiver | 91 | 110 | 98 | 108 | 109 | 129 |
| FAx1_SL | CON / SN | receiver | 80 / 60 | 97 / 72 | 85 / 62 | 94 / 68 | 94 / 67 | 112 / 80 |

OpenSTA read the SPEF of every written cell's wires (90 files) with no warning. The 36 FAx1 files were not judged, because FAx1 is in no written library.
