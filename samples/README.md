# Samples

`BUFx4f_ASAP7_75t_R.tt.lib` is the library that `jamlimit run --set sample` at commit c7376fd writes for BUFx4f, flavour R, at the typical corner (7nm_TT, 0.7 V, 25 C), copied here unchanged. Signoff's `rebuilt` check holds it to every fresh build of the sample within 1 % or 0.5 ps. It took the place of the INVx8_R sample when INVx8_R was left out of the library (see Timed paths below). `library/` holds the findings table and the histograms that `jamlimit report --set library` at commit 6be84c2 wrote from the library build of `jamlimit run --set library` at commit 25355b6 (every cell-flavour at TT, FF and SS, the flip-flops without their constraints), copied unchanged.

## Reading the reports

`jamlimit report` writes three kinds of file into `build/<set>/reports/`.

- `findings.md` lists each output pin's derived and shipped max_capacitance per corner, marks a finding where they differ by more than 25 %, and gives the receiver-limited load. The limits that follow a file's `default_max_transition` are listed per shipped file, and a file whose value departs from the other files of its family is named. A section on outputs loaded apart follows for multi-output cells, with the runs that miss and the worst table error taken from the job results, and the reason FAx1 stays out. The OpenSTA section lists the stages of the timed paths where OpenSTA's slew departs from ngspice's.
- `summary.md` starts with the cells left out of the library and the reason for each, read from `written.json`, and the counts of own verdicts from `verdicts.json` judged against `signoff/pending` (pass, fail under a pending row, problems). It then gives each pin's limit with its direct-run error and cost, the drive model against the kit per flavour, and the fits. The fits table gives per arc state, kind and edge the median and worst error against the kit, and the median and worst on the refinement midpoints.
- The histograms `model_kit_<kind>_<flavour>_<corner>.png` show the drive model's error against the kit, and `reference_<flavour>_<corner>.png` show our written tables against the kit as signoff's `reference` check reads them. The bins are of equal width on a logarithmic error axis, five to a decade, and each bar counts the points in its bin. The dashed line is the median and the dotted line the 25 % bar.

`jamlimit report` fails, and writes nothing, when `written.json`, `verdicts.json` or `signoff/pending` is missing or cannot be read, or when `verdicts.json` or `paths.json` was made from other inputs than the build now holds.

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
| DFFHQNx1_ASAP7_75t_R | QN | 320 | 35.50 | QN.CLK rise | -0.05 % | -0.09 % |

Every output takes its file's `default_max_transition`, since none has its own. The flip-flop's row comes from the build described in the section on flip-flops below.

INVx8_R and FAx1_R are left out of the written library. INVx8_R's input capacitance is a model miss, described under Timed paths below, and its limit above still comes from its own job. FAx1_R's SN output is gated directly by the CON net, so SN's delay depends on the load on CON. With CON at its own max_capacitance (229 fF), SN's cell_fall at 40 ps and 0.72 fF is 1972 ps against 46.2 ps in a table simulated with equal loads (+4166 %), and with CON unloaded it is 22 % short. In the library build FAx1_L misses by +4944 % with CON at 275 fF and FAx1_SL by +5725 % at 314 fF. An NLDM table of SN is indexed by SN's own load, so it cannot hold this. NLDM can carry the dependence only through timing groups related to the CON output, and OpenSTA reads such a group with a warning (Warning 1212, timing group from output port), so FAx1 stays out. It stands on `signoff/pending` as a model miss with these errors. The rows are not `tool:` rows, because signoff itself is not at fault.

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

## Flip-flops

The figures of this section come from `jamlimit run --set library --jobs 2` and `jamlimit run --set sample --jobs 2` with the bench of commit c112e0f (the code of commit 0d42d48), with `signoff run signoff/library.toml` and `signoff run signoff/sample.toml` on their output. Every flip-flop job simulated its points afresh, and the other cells came from the point cache.

| cell | flavour | max_capacitance (fF) | shipped (fF) | difference | direct run error | first estimate error | QN rise at 320 ps and 46.08 fF (kit) | CLK / D capacitance (fF) |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | R | 35.50 | 46.08 | -23.0 % | -0.05 % | -0.09 % | 413.0 ps (404.3 ps) | 0.405 / 0.498 |
| DFFLQNx1 | R | 35.49 | 46.08 | -23.0 % | -0.06 % | -0.16 % | 413.0 ps (404.3 ps) | 0.406 / 0.494 |
| DFFHQNx1 | L | 42.11 | 46.08 | -8.6 % | -0.04 % | +0.14 % | 349.5 ps (344.2 ps) | 0.423 / 0.542 |
| DFFLQNx1 | L | 42.09 | 46.08 | -8.7 % | -0.04 % | +0.07 % | 349.6 ps (344.1 ps) | 0.424 / 0.538 |
| DFFHQNx1 | SL | 47.42 | 46.08 | +2.9 % | -0.03 % | +0.31 % | 311.0 ps (307.7 ps) | 0.444 / 0.581 |
| DFFLQNx1 | SL | 47.40 | 46.08 | +2.9 % | -0.04 % | +0.21 % | 311.1 ps (307.8 ps) | 0.445 / 0.578 |

QN's limit is set by its rise edge in every flavour. The kit's QN rise transition at its own 46.08 fF is 404 ps at TT against the 320 ps `default_max_transition`, and our runs give 413 ps there, so the RVT limit falls to 35.5 fF. That is 23.0 % under the shipped value, inside the 25 % band, so QN is not a named finding. The LVT limit lies 8.6 % under and the SLVT one 2.9 % over. The receiver-limited load equals max_capacitance, because the least input max_transition is also 320 ps. No refinement round split an interval, and the SL tables run to 57.6 fF to cover their limit.

The drive model on the clock-to-QN arc has a median error against the kit of 3.36 % (R), 2.60 % (L) and 2.49 % (SL) on DFFHQNx1 and 3.34 %, 2.63 % and 2.35 % on DFFLQNx1, and the largest median of one kind and edge is 6.9 %, DFFHQNx1_R's falling delay. Signoff's `reference` rows of the six flip-flops, our written tables against the kit, have a median of 3.34 % over 1,176 points (2.14 % to 4.32 % per cell), and its figure for the whole library is 2.75 %. In `signoff run signoff/library.toml` the flip-flops pass 18 `liberty` items, 6 `logic` items and 60 `arcs` items (10 each: CLK and D capacitance, and CLK to QN delay and slew of both edges on and between grid points). `liberty` notes for each of the six that the library leaves out setup and hold of D, which `jamlimit:seq:constraints` covers until the next issue writes them.

In the sample the register path r1 runs from DFFHQNx1_R's CLK to QN through BUFx4f_R into D of a second DFFHQNx1_R (40 ps clock, 5.76 fF on the second QN). It ran through INVx8_R until INVx8_R was left out of the typical library (R27). In `jamlimit paths --set sample` with the code of commit a0c5868, its data arrival is 81.99 ps in OpenSTA against 78.70 ps in ngspice for QN's rise (+4.2 %) and 81.82 ps against 79.70 ps for QN's fall (+2.7 %). The library set adds one such path for every other written register, each through its flavour's BUFx4f into the same cell's D. The falling-edge registers are clocked from a clock that idles high, and OpenSTA's arrival is counted from the clock's falling edge. In `jamlimit paths --set library` with the same code the six register paths lie within +2.1 % to +4.2 %.

The mapping check maps each flavour's rising and falling registers onto DFFHQNx1 and DFFLQNx1 with `dfflibmap`, each part proved by induction over clock cycles. `dfflibmap` puts an inverter after QN, so the R flavour maps no register at the typical corner, where INVx8_R is left out. That item stands under `jamlimit:mapping:R/tt`. The R mapping passes at FF and SS, and L and SL pass at every corner.

The series-resistance study on DFFHQNx1_R in `jamlimit explain --set sample` holds 8 of 12 cases. At QN's max_capacitance the extrinsic term over-predicts the shift by +9.7 % and +10.1 % on the rise and +8.4 % and +8.7 % on the fall at drops 0.10 and 0.22, as it does on INVx8 and BUFx4f, and it stands under its pending row.

## Library signoff

`jamlimit run --set library --jobs 4` at commit 25355b6 built the 72 cell-flavour-corners (24 cell-flavours at TT, FF and SS), and `signoff run signoff/library.toml` at commit f8897ba judged them. It ends SIGNOFF OPEN. The only failed items are the ten `liberty` items `<cell>/<corner>/present` of the cells left out, each under its pending row: FAx1 in every flavour at every corner, and INVx8_R at TT (R27). Every other cell-flavour-corner passes `liberty`, `logic`, `arcs` and `reference`, and the five planted faults are caught. The flip-flops pass 18 `liberty`, 6 `logic` and 60 `arcs` items at each corner, and `liberty` notes at every corner that they leave out setup and hold of D, which `jamlimit:seq:constraints` covers.

| corner | `liberty` items passed | `logic` items passed | `arcs` items passed | `reference` median (plain, bar 25 %) |
|---|---|---|---|---|
| tt | 60 of 64 | 20 of 20 | 876 of 876 | 2.74 % |
| ff | 63 of 66 | 21 of 21 | 885 of 885 | 1.92 % |
| ss | 63 of 66 | 21 of 21 | 885 of 885 | 3.90 % |

The four library-wide `liberty` items (OpenSTA, Yosys, conditions and the cell list) pass as well. The figures of the section on corners below come from the earlier library build at commit cbd699c, before the output-current sense and the flip-flops, and were judged then by `signoff run signoff/library.toml` at commit ad8c9b9 with the same outcome at every corner.

## Corners

These figures come from the library build of `jamlimit run --set library` at commit cbd699c. The job records of that build hold every figure, and `jamlimit report --set library` prints them per corner.

FAx1 is left out of the library at every corner, for the reason given under the limits of the sample. In the build of that section no other cell-flavour-corner was left out. Since R27, INVx8_R is left out at TT as well. The error is SN's worst table error in the direct runs with CON at its own max_capacitance and with CON unloaded.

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

`jamlimit paths --set sample` at commit c5790b2 timed the paths of the sample in OpenSTA 3.1.0 (default delay calculator, case analysis on the side inputs, max analysis) and in ngspice on the kit netlists, with the library's driver waveform at the path input. `build/sample/reports/paths.md` lists every stage and net of the judged paths, and names each path that is not judged once, with its reason, in place of figures. INVx8_R and FAx1_R are left out of the library, so every path through them is not judged, and 13 paths were judged in both edges. The gate passed.

| path | cells | ngspice, rise / fall input (ps) | OpenSTA error |
|---|---|---|---|
| p6 | XOR2xp5_SL A (B=1) into BUFx4f_R and two more BUFx4f_R, each with 5.76 fF; 40 ps | 49.36 / 55.98 | +3.4 % / +9.1 % |
| p8 | BUFx4f_R, XOR2xp5_SL A (B=0), AOI22xp5_L A1 (A2=1, B1=B2=0), BUFx4f_R; 5.76 fF, 20 ps | 70.57 / 68.36 | +2.9 % / +6.5 % |
| p9 | p8 with 50 µm of M2 (2.31 kΩ, 9.23 fF, 20 sections, also as SPEF) after the first BUFx4f_R | 93.71 / 88.78 | +3.6 % / +7.5 % |
| p10 | BUFx4f_R, AOI22xp5_L B2, XOR2xp5_SL B (A=1), BUFx4f_R; 5.76 fF, 80 ps | 77.47 / 79.74 | +4.0 % / +4.9 % |
| fan-out family, 9 members into BUFx4f_R | see below | | worst +7.7 % |
| r1 | DFFHQNx1_R CLK to QN, BUFx4f_R, into D of DFFHQNx1_R; 40 ps clock, launching QN rise / fall (code of commit a0c5868) | 78.70 / 79.70 | +4.2 % / +2.7 % |

Paths p1 to p5, p3s, p7 and the over-limit case (AOI22xp5_L into five INVx8_R) stay in the bench and are not judged. The worst judged path is p6 with its falling input, 0.9 % inside the 10 % bound, because its XOR2 drives three rising BUFx4f_R inputs at their whole-swing capacitance.

The fixed paths time the sample's cells only, so on the library set the bench adds one chain for each flavour with a written cell that no fixed path drives or receives: INVx8, BUFx4f, AOI22xp5 A1, XOR2xp5 A and MAJIxp5 A in a row into the flavour's INVx8, each cell that is written (chain_R has no INVx8_R). In `jamlimit paths --set library` with the code of commit a0c5868 they lie at +3.0 % / +6.0 % (R), +6.8 % / +9.4 % (L) and +6.0 % / +8.0 % (SL), rise and fall input, and every written cell of the library drives and receives on a judged path.

### Fan-out family

Each written cell drives INVx8_R A and BUFx4f_R A at the largest index slew (320 ps), with 1 fF on every receiver output. The count is the least at which ngspice puts the driven net more than 5 % or 2 ps over its max_transition, found by bisection, and the family holds one fewer, that count and one more. The review case, BUFx4f_R into 35 INVx8_R, is a member too. The transitions are the driven net's in ngspice on its rising edge, the slower one. The members into INVx8_R are not judged in CI, and their figures come from the trial with INVx8_R written under the chosen rule.

| driver | receiver | counts | ngspice (ps) | OpenSTA flags | worst path error |
|---|---|---|---|---|---|
| INVx8_R A | INVx8_R A | 51 / 52 / 53 | 334.0 / 338.8 / 343.6 | yes, yes, yes | −3.3 % (not judged) |
| INVx8_R A | BUFx4f_R A | 228 / 229 / 230 | 335.4 / 336.5 / 337.5 | no, yes, yes | +6.3 % (not judged) |
| BUFx4f_R A | INVx8_R A | 31 / 32 / 33 / 35 | 327.0 / 337.4 / 347.6 / 368.3 | yes, yes, yes, yes | −4.2 % (not judged) |
| BUFx4f_R A | BUFx4f_R A | 143 / 144 / 145 | 335.6 / 337.9 / 340.2 | yes, yes, yes | +6.8 % |
| XOR2xp5_SL A (B=1) | INVx8_R A | 4 / 5 / 6 | 286.3 / 337.1 / 388.5 | no, yes, yes | −4.8 % (not judged) |
| XOR2xp5_SL A (B=1) | BUFx4f_R A | 22 / 23 / 24 | 334.5 / 345.7 / 356.9 | yes, yes, yes | +7.7 % |
| AOI22xp5_L B1 (A1=0, A2=1, B2=1) | INVx8_R A | 4 / 5 / 6 | 324.4 / 383.4 / 442.9 | no, yes, yes | +5.3 % (not judged) |
| AOI22xp5_L B1 (A1=0, A2=1, B2=1) | BUFx4f_R A | 18 / 19 / 20 | 326.8 / 339.8 / 352.7 | no, yes, yes | +7.2 % |

A net under its limit may be flagged, since OpenSTA's flag only has to cover the nets over it. Alike receivers run in ngspice as one instance of a netlist copy with `m` on every element, so a member costs about one ngspice run of three cells. From an empty cache the judged bench took 13 runs and 58 core-s (64 s on one worker), of which the 9 judged family members took 38 core-s. With INVx8_R written the family is 25 runs and 99 core-s.

### Written input capacitance

An input pin's `rise_capacitance` is its whole-swing charge, `fall_capacitance` is 0.85 of that charge, and `capacitance` is their mean. The rising input is where every limit of the sample is reached and where every over net of the bench is over, and only the whole swing there made OpenSTA flag all of them. The falling value holds the delays. R27 in `doc/design_review.rst` gives the reasoning and the pin sweeps.

The table below comes from a script outside the repository. It wrote trial libraries, which are the sample libraries of `jamlimit run --set sample` at commit 34fa060 with only the input pins' `capacitance`, `rise_capacitance` and `fall_capacitance` changed, from the charges in the job records, and timed the bench of commit c7376fd on them through `jamlimit.paths` with all four cells written. Max analysis is the gate's. Min analysis used a copy of `sta/paths.tcl` that asks for min paths and min slews. Shares are of the whole-swing charge, and 18 nets of the bench are over their limit in ngspice.

| rule | worst path error, max analysis | worst unflagged net | worst path error, min analysis |
|---|---|---|---|
| mean of the charge to 50 % and the whole swing (R19) | +8.4 % (p4) | BUFx4f_R into 35 INVx8_R, +15.1 % over; 14 nets | −8.2 % |
| charge to the 50 % crossing | −15.7 % | XOR2xp5_SL into 6 INVx8_R, +21.4 %; 17 nets | −18.1 % |
| 0.90 | +8.5 % (p4) | XOR2xp5_SL into 24 BUFx4f_R, +11.5 %; 13 nets | −6.3 % |
| 0.95 | +9.7 % (p3) | XOR2xp5_SL into 23 BUFx4f_R, +8.0 %; 9 nets | +9.5 % |
| 0.97 | +11.5 % (p3) | AOI22xp5_L into 19 BUFx4f_R, +6.2 %; 4 nets | +11.2 % |
| 0.98 | +12.3 % (p3) | INVx8_R into 230 BUFx4f_R, +5.5 %; 2 nets | +12.1 % |
| whole swing | +14.1 % (p3) | none | +13.9 % |
| whole swing, ranges (charge to 50 %, whole swing) as the kit writes them | +14.1 % (p3) | none | −18.1 % |
| whole swing, ranges (mean, whole swing) | +14.1 % (p3) | none | −8.2 % |
| rising the mean, falling the whole swing | +14.1 % (p3) | XOR2xp5_SL into 24 BUFx4f_R, +11.5 %; 4 nets | +13.9 % |
| rising 0.975, falling the mean | +9.9 % (p4) | BUFx4f_R into 144 BUFx4f_R, +5.6 %; 3 nets | −8.2 % |
| rising the whole swing, falling the mean | +11.1 % (p3), +10.3 % (p4) | none | +8.6 % |
| rising the whole swing, falling the charge to 50 % | −14.1 % | none | −18.1 % |
| rising the whole swing, falling 0.90 | +11.1 % (p3 only) | none | +8.6 % |
| rising the whole swing, falling 0.85 (chosen) | +11.1 % (p3 only) | none | −9.1 % |
| rising the whole swing, falling 0.80 | +11.1 % (p3 only) | none | −12.7 % |

OpenSTA reads a `rise_capacitance_range` as the pin capacitance of min analysis (lower value) and max analysis (upper value) and ignores `rise_capacitance` beside it, which we measured on one INVx8_R pin. So a range changes only min analysis. The min-analysis column differs from max analysis even without ranges. We did not trace why, and the largest differences lie on paths through XOR2xp5_SL, whose `when` groups OpenSTA merges for its slews (see the findings report).

No rule meets both the delay bound and the flag rule. Under the chosen rule the one miss is p3 with its falling input (+11.1 %), the rising capacitance of INVx8_R A. INVx8_R A passes the bench only between 0.97 and 0.985 of its whole swing, a value we would have to fit to the bench for that one pin, so INVx8_R is left out with its measured errors and stands on `signoff/pending`. In the library set INVx8_R is left out too, and INVx8 L and SL are written under the rule without having been timed on the bench.

## Series source resistance

`jamlimit explain --set library` at commit 5df0f90, on the job records of `jamlimit run --set library` at the same commit, judged 252 cases (cell, output pin, edge, load and resistance). 240 hold, 12 miss and none is unresolved. The prediction takes V_d from the local load slope, the delay difference between 0.5 and 1.5 times the judged load over that span, at the judged slew and without R_s, times I_sat(0). Judged against the same runs, the whole-grid V_d would miss 56 cases, which is the count of the earlier study. Each entry is holds and misses out of 12 cases, 24 for FAx1 with its two outputs. The worst miss is the predicted shift against the measured one.

| cell | R | L | SL | worst miss (R / L / SL) |
|---|---|---|---|---|
| INVx8 | 11 / 1 | 11 / 1 | 12 / 0 | +7.3 % (+4.29 ps) / +5.4 % (+2.52 ps) / none |
| BUFx4f | 10 / 2 | 11 / 1 | 12 / 0 | +6.6 % (+4.74 ps) / +5.3 % (+3.10 ps) / none |
| AOI22xp5 | 11 / 1 | 12 / 0 | 12 / 0 | −20.2 % (−2.64 ps) / none / none |
| XOR2xp5 | 12 / 0 | 12 / 0 | 12 / 0 | none |
| MAJIxp5 | 10 / 2 | 12 / 0 | 12 / 0 | −21.2 % (−2.17 ps) / none / none |
| FAx1 (CON, SN) | 22 / 2 | 24 / 0 | 22 / 2 | −19.6 % (−2.97 ps) / none / −23.5 % (−3.05 ps) |

Two kinds of miss remain. At max_capacitance the rise shift of INVx8 and BUFx4f (R and L) is over-predicted by 5.3 % to 7.3 %, all but one at drop 0.22. There the DC I_sat loses 1.005 to 1.068 times as much as the current averaged over the output's swing (INVx8_R rise: 34.7 % against 32.5 %). At the middle load (2.88 fF and 5.76 fF) the shift is under-predicted by 2.2 ps to 6.2 ps (17 % to 24 %) on AOI22xp5_R, MAJIxp5_R, FAx1_R SN and FAx1_SL CON, where the whole-grid prediction is low as well (by 1.6 ps to 6.2 ps) and the drop ratio lies between 0.87 and 1.02. The extrinsic term carries no shift of the cell's own intrinsic delay, which is a large share at these loads, but we have not run a case that separates it. Over every case the drop ratio lies between 0.77 and 1.22.

On the sample, `jamlimit explain --set sample` at commit eabeeb0, on the job records of `jamlimit run --set sample` at commit 314fa9e, gives the same figures for its five cells. 67 of 72 cases hold, and the misses are those of INVx8_R, BUFx4f_R and FAx1_R above. In the worktree with an empty cache it simulated 119 points in 30.8 core-seconds (FAx1_R 43 points and 17.9 core-seconds) and took 32 s with three workers.

A source resistance accounts for none of the 15 findings. INVx8 R and L and AOI22xp5 R already derive a limit below the shipped one, so no positive resistance can raise it. For the 12 SIMPLE outputs the resistance that would move the limit onto the shipped one is a source drop of 1.3 to 9.1 times V_DD, and the direct run there gives 4418 ps to 5053 ps against 4000 ps. Those limits follow the 4000 ps `default_max_transition`.

## Driven wire

`jamlimit wire --set library` at commit 671cabb, on the job records of `jamlimit run --set library` at the same commit, made the figures below. Sakurai's formula is taken from the far end's 90 % crossing of a 20-segment ladder driven by a step through a linear resistor, over 9 by 9 values of R/r_t and C/c_l from 0.1 to 10. The ladder itself is within 0.018 % of a 100-segment ladder at the grid's corners.

| figure | formula against the ladder |
|---|---|
| worst | −3.85 % (R/r_t 0.1, C/c_l 0.1) |
| median | −2.28 % |
| range | −3.85 % to +1.09 % |
| range with R/r_t and C/c_l both 1 or more | −0.90 % to +1.09 % |

The thesis gives 1.1 %. The formula holds that only where the line dominates, and near a lumped load it drifts towards 2.21/ln 10, about 4 % short.

The cells' prediction of the far end's 90 % crossing was compared with the transistor-level cell driving the same ladder, at the middle index slew, on 25, 100 and 400 µm of M2 to M7, both edges, in 756 runs. The cell's prediction is r_90, fitted on the cell's far-end 90 % crossings at the lumped loads of the shipped index, with its own intercept. The thesis's direct reading, the linear driver r_t/ln 2 with the drive model's intrinsic term, is given beside it. A linear resistor's 90 % load slope is 2.21/ln 2 = 3.19 times its 50 % slope, while a transistor's is much less: 2.21·r_90/r_t is 2.03 to 2.54 over the 42 output edges of the library, with a median of 2.27 (INVx8_R 2.25 rising and 2.11 falling). Here r_t is the whole-grid fit's V_d/I_sat. So r_t/ln 2 overstates the driver by about 40 %, and its far end comes late (R21 in `doc/design_review.rst`). The figures come from `jamlimit wire --set library` at commit 5315046 (report change only; the r_90 and r_t/ln 2 errors are the same as at 671cabb), on the job records of `jamlimit run --set library` at commit 34fa060.

| prediction | median error | range |
|---|---|---|
| r_90 with its own intercept (the cell's prediction) | +5.7 % | −0.9 % to +19.1 % |
| r_t/ln 2 with the drive model's intrinsic term (the thesis's reading) | +26.5 % | −4.9 % to +55.0 % |

The longest wire (µm) whose far end stays under 320 ps at the largest index slew is given below. The far end carries one input of the same cell, the pin with the largest whole-swing charge, and nothing else, so a heavier far-end load shortens every length. Each length is set by the driver, the receiver or both, and every length was checked by a direct run of every state at that length, the worst within 0.33 % of the limit. M1 is left out because its capacitance in `setRC.tcl` is a placeholder.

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

## Output current

The figures below come from `jamlimit current --set library` at commit c865765, on the job records of `jamlimit run --set library` at commit cd475df, whose arc deck and current measures are those of commit c2eedda. No rule file was given, so no pin was judged. Values are R / L / SL, in mA, and the RMS is at 1 GHz with one rise and one fall a period.

| cell | pin | greatest peak | greatest RMS | max_capacitance (fF) | peak at max_capacitance | RMS at max_capacitance | edges fit up to, at max_capacitance (GHz) |
|---|---|---|---|---|---|---|---|
| INVx8 | Y | 0.847 / 1.020 / 1.151 | 0.540 / 0.585 / 0.617 | 227.0 / 260.2 / 285.3 | 0.632 / 0.705 / 0.765 | 0.358 / 0.408 / 0.443 | 1.27 / 1.29 / 1.33 |
| BUFx4f | Y | 0.426 / 0.514 / 0.585 | 0.273 / 0.297 / 0.314 | 139.3 / 163.6 / 182.3 | 0.407 / 0.490 / 0.539 | 0.234 / 0.275 / 0.305 | 1.42 / 1.43 / 1.41 |
| AOI22xp5 | Y | 0.064 / 0.081 / 0.096 | 0.038 / 0.042 / 0.045 | 15.36 / 18.35 / 20.65 | 0.047 / 0.057 / 0.065 | 0.026 / 0.031 / 0.035 | 1.52 / 1.57 / 1.63 |
| XOR2xp5 | Y | 0.109 / 0.130 / 0.148 | 0.138 / 0.166 / 0.188 | 233.8 / 281.5 / 321.9 | 0.107 / 0.128 / 0.145 | 0.138 / 0.165 / 0.188 | 0.15 / 0.15 / 0.15 |
| MAJIxp5 | Y | 0.062 / 0.078 / 0.090 | 0.114 / 0.138 / 0.158 | 230.8 / 277.5 / 316.9 | 0.060 / 0.075 / 0.088 | 0.113 / 0.137 / 0.156 | 0.12 / 0.12 / 0.12 |
| FAx1 | CON | 0.064 / 0.079 / 0.092 | 0.050 / 0.056 / 0.060 | 229.1 / 275.0 / 313.7 | 0.060 / 0.075 / 0.088 | 0.112 / 0.136 / 0.156 | 0.12 / 0.12 / 0.12 |
| FAx1 | SN | 0.061 / 0.076 / 0.089 | 0.047 / 0.052 / 0.056 | 157.0 / 190.2 / 218.6 | 0.059 / 0.075 / 0.087 | 0.086 / 0.105 / 0.120 | 0.14 / 0.14 / 0.14 |

The greatest figures over the grid lie at the fastest index slew (5 ps, 10 ps for two peaks) and the largest load of the grid. For INVx8 and BUFx4f that load is the last shipped index value (368.6 fF and 184.3 fF), which lies beyond the derived max_capacitance, and for FAx1 it is 46.08 fF, because FAx1's final pass is skipped and its grid is the shipped index. The runs at max_capacitance are at the largest index slew (320 ps). INVx8's greatest peak is 0.994 to 0.995 of the falling I_sat that `isat.sp` measures in the same job (0.847 mA against 0.852 mA on R), which is what a fast input into a heavy load should give.

The 1 GHz RMS holds only while both edges fit into one period. Each edge is taken as a pulse of width Q²/∫i² dt, and the last column gives the rate at which the two widths fill the period. At max_capacitance the SIMPLE cells (XOR2xp5, MAJIxp5, FAx1), whose limits follow the 4000 ps default, fit only up to 0.12 to 0.15 GHz, so their 1 GHz RMS there describes no waveform and exceeds the peak. At a rate f that fits, the RMS is the 1 GHz figure times the square root of f in GHz.

Every output pin studied is 0.018 um wide on M1 in all three LEFs, and FAx1's CON also has an M2 shape of 0.018 um and two V1 cuts. At the point of each pin's greatest RMS the counted charge is 0.999 to 1.004 of C_L·V_DD. At slow input slews and the lightest loads much of the swing happens before the input's 50 % crossing and is not counted, down to 0.36 of C_L·V_DD on INVx8_SL at 320 ps and 0.36 fF, so the records there understate ∫i² dt.

The study read 7,764 grid points of 126 arc states and ran no simulation of its own.

## CharLib as a peer

`jamlimit peer --set library --jobs 3` at commit 3e87d47, on the job records of `jamlimit run --set library --jobs 3` at commit da693c6 (whose characterisation code is that of main at 34fa060), ran CharLib 1.0.0 with PySpice 1.5 on all 18 cell-flavours over their base grids. It wrote no Liberty file for any cell on any back end, so no table was compared, and `jamlimit:peer:charlib` fails with the errors below. The study took 14 minutes of wall time, most of it in our own base grids from an empty cache (6,174 points, 1,352 core-s), which are run beside CharLib for the speed.

Both subprocess attempts stopped at CharLib's first run on every cell, as on INVx8_R in CI: with `.spiceinit` alone ngspice -s reported `Unknown model type bsimcmg_va`, and with `pre_osdi` in the netlist PySpice could not read ngspice 45's output (`Expected label Circuit instead of Note`). The shared library loaded bsimcmg.osdi everywhere and stopped as follows.

| cell | needed | R started / finished | L started / finished | SL started / finished | where the shared attempt stopped |
|---|---|---|---|---|---|
| INVx8 | 99 | 99 / 99 | 99 / 99 | 99 / 99 | `IndexError: prop_in_out` while reading the measures back |
| BUFx4f | 99 | 1 / 0 | 1 / 0 | 1 / 0 | `NgSpiceCommandError: Command 'run' failed` in the first input-capacitance run |
| AOI22xp5 | 1180 | 54 / 53 | 1 / 0 | 54 / 53 | the same error, in a delay run (R, SL) or the first run (L) |
| XOR2xp5 | 394 | 1 / 0 | 1 / 0 | 1 / 0 | the same error in the first run |
| MAJIxp5 | 591 | 53 / 52 | 53 / 52 | 1 / 0 | the same error, in a delay run (R, L) or the first run (SL) |
| FAx1 | 1767 | 1 / 0 | 1 / 0 | 1 / 0 | the same error in the first run |

The `NgSpiceCommandError` is PySpice's. Its shared-library callback takes every line that ngspice writes to stderr, other than those that start with `Warning:`, for an error, and ngspice writes `Note: Starting dynamic gmin stepping` there whenever an operating point needs gmin stepping. The runs that failed this way had printed their measures, or finished their AC sweep, before PySpice raised. INVx8 never needed gmin stepping, so it ran its whole grid and then met the missing measures of PySpice 1.5.

Only INVx8 ran a whole grid, so only its speed compares. CharLib took 0.147, 0.140 and 0.149 core-s per simulated edge on R, L and SL, against 0.073, 0.071 and 0.065 for our base grid of the same cell, 2.0, 2.0 and 2.3 times ours, with the load average between 9 and 13 on 8 cores while other branches built their libraries.
