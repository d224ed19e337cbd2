# jamlimit

jamlimit tests one claim on the ASAP7 kit: that a standard cell's output limits follow from a small drive model, in which a delay is an intrinsic transit term plus C_L·V/I_sat (An analysis of propagation delay performance versus second-order parasitic effects for a 1.25 micron CMOS line driver, Lehigh University, 1991). We characterise each cell with our own ngspice runs on the kit's `.sp` netlists (bsimcmg.osdi, with the kit's model card of each corner), fit the model per arc state and output edge with I_sat measured by a DC run, derive each output pin's max_capacitance, check it with a direct run, and write one small Liberty file per cell, flavour and corner.

## Set-up

Two commands, each of which creates `.venv` in the clone and installs the package:

```
make run     # the main job on the sample set
make test    # every check: unit tests, the sample build, mapping, own verdicts, signoff, the corner sample
```

The project needs these tools on PATH: python3 (3.11), ngspice 45 with KLU and OSDI, yosys, and `signoff`, the sign-off command of this machine. Only a signoff run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on the pending list, `signoff/pending`, which `make test` prints.

| setting | default | meaning |
|---|---|---|
| `PDK_ROOT` | none, must be set | folder that holds the kit as `asap7/`, with its netlists and model cards |
| `FLOW_HOME` | none, must be set | flow folder whose `platforms/asap7/` holds the shipped NLDM Liberty and `setRC.tcl` |
| `SET=` | `sample` | set that `make run` builds, for example `make run SET=library` |
| `--set` | `sample` | set of a `jamlimit` command (`sample`, `corners` or `library`) |
| `--jobs` | number of CPUs | worker processes of `jamlimit run`, each running one job at a time |
| `--only` | whole set | comma-separated full cell names for `jamlimit run` while working; no library list is written |
| `--build` | `build/<set>` | folder of one `jamlimit run`; the other commands read `build/<set>` |
| `--scheduler` | a local process pool | address of a Dask scheduler (`tcp://host:8786`) that takes the jobs of `jamlimit run` |

A build of a set goes to `build/<set>/`. The cache of measured points, `build/cache/`, is shared by every set, and each point is stored as soon as its session finishes it, so a stopped run starts again where it stopped. A run holds a lock on `build/<set>/`, so a second run of the same set stops at once. Before any job starts, the run checks the tools, `PDK_ROOT`, `FLOW_HOME`, the shipped Liberty files and the kit netlists of its cells, and stops with the name of what is missing or cut. A job that fails leaves the last good record and library in place and writes `<cell>.<corner>.failed.json` beside them, and `map`, `paths`, `verdicts` and `report` refuse a library whose job failed or whose record is newer. Every result file is written through a temporary file and a rename.

| path under `build/<set>/` | written by | holds |
|---|---|---|
| `jobs/<cell>.<corner>.json` | `jamlimit run` | one job's results: grids, fits, limits, model errors, cost |
| `lib/<corner>/<cell>.lib` | `jamlimit run` | the written libraries |
| `written.json` | `jamlimit run` | the libraries written and the cells left out, by cell and corner (`<cell>/<corner>`), with the reason |
| `mapping.json`, `paths.json` | `jamlimit map`, `jamlimit paths` | mapping and timed-path results |
| `resistance.json` | `jamlimit explain` | the series-resistance study per cell: resistances, currents, shifts, findings, cost |
| `verdicts.json` | `jamlimit verdicts` | own verdicts |
| `wire.json` | `jamlimit wire` | the wire study's records: formula grid, cell predictions, longest wires |
| `reports/` | `jamlimit report`, `jamlimit paths`, `jamlimit explain`, `jamlimit wire` | `findings.md`, `summary.md`, `paths.md`, `resistance.md`, `wire.md` and the histograms |

`make check-limits`, `make check-kit` and `make check-paths` run only the limit tests, the kit tests and the timed-path bound tests. `make check-step` (about 20 core-minutes, outside `make test`) holds the deck's time step to a tight reference on the full grids of INVx8_R Y from A and FAx1_R SN and CON from A with B=1 and CI=0, within 0.5 %. Signoff's planted faults run these targets in a copy of the project.

With `--scheduler` every job still runs one ngspice session in its own run folder, so the build folder and its cache must be on a filesystem that every Dask worker shares, at the same path, and each worker needs the project installed, ngspice, `PDK_ROOT` and `FLOW_HOME`. A scheduler that cannot be reached stops the run before any job starts. How to read the reports, and the figures of the committed samples, are given in `samples/README.md`.

## Flow

`jamlimit run --set sample` runs one job per cell, flavour and corner in a process pool, and each job runs one ngspice session at a time in its own folder under `build/<set>/run/`. A job characterises the shipped index grid, fits the model, solves and checks the limits, and then extends each load axis from the least shipped input pin capacitance of the cell's flavour up to the pin's max_capacitance and refines it, so that OpenSTA never extrapolates over a legal load. A multi-output cell is also run with its other outputs unloaded and at their own max_capacitance, and it is left out of the library when its tables or limits miss there. An input pin's written capacitance is the mean of the charge it draws up to its 50 % crossing and the charge over the whole swing, per edge, because OpenSTA uses the one value both for a driver's delay and for its slew and max_capacitance checks (R19 in `doc/design_review.rst`).

| stage | module | result |
|---|---|---|
| kit | `jamlimit/kit.py` | the cell and its `PM_` subcircuits cut from the kit's `.sp`, devices renamed for OSDI, flavour checked, output stage by connectivity |
| shipped | `jamlimit/shipped.py` | header facts, pins, arcs and index grids of the shipped Liberty |
| decks | `decks/arc.sp`, `capacitance.sp`, `isat.sp` | one rendered deck per point |
| session | `jamlimit/spice.py` | one ngspice process per cell, flavour and corner over the points not cached |
| characterise | `jamlimit/characterise.py` | base grid, refinement, input capacitance, I_sat |
| model | `jamlimit/model.py` | t_0, k_s, V_d and u_0, u_s, V_t per arc state and edge |
| limits | `jamlimit/limits.py` | max_capacitance per output pin and its direct runs |
| liberty | `jamlimit/liberty.py` | `build/<set>/lib/<corner>/<cell>.lib` |
| mapping | `jamlimit/mapping.py`, `synth/` | Yosys maps a small design with a flavour's libraries, with an equivalence proof |
| series resistance | `jamlimit/resistance.py` | `build/<set>/reports/resistance.md`: predicted and measured delay shifts with a resistor in the source of each output-stage transistor, and what a source resistance can say about each finding |
| timed paths | `jamlimit/paths.py`, `sta/paths.tcl`, `decks/path.sp` | `build/<set>/reports/paths.md`: each fixed path in OpenSTA and in ngspice, stage by stage, with SPEF and SDF |
| wire study | `jamlimit/wire.py`, `decks/ladder.sp` | `build/<set>/reports/wire.md`: Sakurai's formula against a 20-segment ladder, the cells' prediction through a wire, and the longest wire under max_transition per output pin and layer |
| verdicts | `jamlimit/verdicts.py` | `build/<set>/verdicts.json`, judged against `signoff/pending` |

`jamlimit explain`, `jamlimit map`, `jamlimit paths`, `jamlimit wire`, `jamlimit verdicts` and `jamlimit report` run the last stages on their own. `jamlimit report` reads the job results, `written.json` and `verdicts.json`, and fails when one is missing. It writes the findings, a summary of the library, the own verdicts, the limits and the fits, and histograms of the model's error against the kit into `build/<set>/reports/`. The sets and their corners are given under Corners below. The cache is keyed by the rendered deck, the hashes of every included file and the ngspice version.

`jamlimit wire` compares Sakurai's formula with a 20-segment RC ladder driven through a linear resistor, compares the cells' prediction through a wire with the transistor-level cell driving the same ladder, and finds for each output pin and each layer from M2 to M7 the longest wire whose far-end transition stays under the least of the driver's and the receiver's max_transition. It takes its inputs from the set's job records, and `jamlimit verdicts` fails when its record is missing. CI runs the whole study on the sample set, which is its cut of the library. On a clean clone at commit 671cabb, with the steps of `make test` run by hand on two workers of a shared machine, the wire step simulated 619 points in 191 core-seconds and took 121 s of the 26 minutes of the whole sequence. `jamlimit wire --set library` runs the same study on all 18 cell-flavours outside CI, about 2,040 points and 670 core-seconds from a cold cache.

## Corners

| corner | model card | supply | temperature |
|---|---|---|---|
| tt | `7nm_TT.pm` | 0.7 V | 25 C |
| ff | `7nm_FF.pm` | 0.77 V | 0 C |
| ss | `7nm_SS.pm` | 0.63 V | 100 C |

A job is one cell, flavour and corner. The corner selects the model card and the shipped Liberty file, and the supply, temperature, thresholds, driver waveform, index grids and every limit are read from that file's header. They are not uniform. The SIMPLE RVT file at FF gives a `default_max_transition` of 320 ps where the other SIMPLE files give 4000 ps, so the outputs of XOR2xp5_R, MAJIxp5_R and FAx1_R are limited at 320 ps at FF. The findings report lists every limit that follows a `default_max_transition`, per shipped file, and names a file whose value departs from the other files of its family. The input capacitance, the time step rule and the refinement are the same at every corner.

A shipped file is matched by the file that its name reaches. At FF the SIMPLE RVT file has two names, and `_nldm_211120` is a symbolic link to `_nldm_250407`, a later release with other template names (`delay_template_7x7` where the others have `delay_template_7x7_x1`) and other operating conditions (`FF_0.77_0`). The job reads it once, through its resolved path, records that path as `shipped` in its job record, and takes every template from the file's own header (R25 in `doc/design_review.rst`). Two distinct files for one family, flavour and corner stop the run with both names.

The three model cards hold the same model names and differ only in their parameters, so the flavour guard cannot tell them apart. The corner guard reads the card's title line (`** ASAP TT models v1.0`) and refuses a card whose corner is not the job's, and a card with no such line or with more than one. It runs when a card is looked up and again when a job is made. The planted fault `tt_card_at_ss` gives the SS job the TT card, and `make check-kit` must then fail with the guard's message.

| set | cells | corners | jobs | signoff configuration |
|---|---|---|---|---|
| `sample` | INVx8_R, BUFx4f_R, XOR2xp5_SL, AOI22xp5_L, FAx1_R | tt | 5 | `signoff/sample.toml` |
| `corners` | INVx8_R, XOR2xp5_SL | ff, ss | 4 | `signoff/corners.toml` |
| `library` | the six cells in R, L and SL | tt, ff, ss | 54 | `signoff/library.toml` |

Signoff judges every cell of a configuration at every corner of that configuration. The corners are therefore given in each configuration beside the libraries built there, and not in the shared `signoff/jamlimit.limits.toml`, and the corner sample has a configuration of its own.

The corner sample is what CI builds at FF and SS. INVx8_R is the cheapest cell, with one arc and the 320 ps limit of the INVBUF files, and XOR2xp5_SL adds a SIMPLE file with `when` groups and the 4000 ps default. Both are written at both corners, so CI writes a library at FF and at SS and judges it with signoff's `liberty`, `logic`, `arcs` and `reference` checks and with the mapping per flavour and corner. The sample does not read the SIMPLE RVT FF file, whose link and 320 ps limit only the library build reaches. From a cold cache it simulates 1,805 points in 258 core-seconds, and `jamlimit run --set corners --jobs 2` at commit d2b98db took 157 s of wall time on a loaded machine. In `make test` it adds `jamlimit run`, `map`, `verdicts` and `report --set corners` and `signoff run signoff/corners.toml`. The signoff run took 132 s at commit d2b98db, 121 s of it in the five planted faults, and at commit d3d754f on a busier machine the faults alone took 199 s. They run again because the configuration includes the same limits file. The figures are in `doc/performance.md`.

The series-resistance, wire and path studies stay at the typical corner. `jamlimit explain`, `jamlimit paths` and `jamlimit wire` take only the tt jobs of a set, and refuse a set that builds none, such as `corners`. For such a set `jamlimit verdicts` gives no study verdicts and prints that it gives none.

## Checks

Signoff judges the written libraries (`signoff run signoff/sample.toml`). Our own checks write verdicts, and `jamlimit verdicts` fails on an own failure that no pending row covers, on an own row that covers nothing, on a missed accuracy gate, and on a cell left out of a library without its signoff row.

| check | bound |
|---|---|
| direct run at max_capacitance, limiting state and edge | within 5 % or 2 ps of max_transition |
| direct runs of the other states and edges at that load | at most 5 % or 2 ps over max_transition |
| refinement midpoints of every written table against bilinear interpolation | 2.5 % or 1 ps after at most two rounds, or the table is left out |
| drive model against the kit's tables at every grid point, per flavour and corner (the claim's figure) | median at most 25 %, worst per arc state and edge reported |
| drive model on the refinement midpoints inside the base grid, per arc state, kind and edge | median at most 25 % (own gate) |
| multi-output cells: each state with the other outputs unloaded and at their own max_capacitance | tables within 5 % or 2 ps, transition at the limit at most 5 % or 2 ps over max_transition |
| mapping | no generic cell left, equivalent to the design |
| series resistance (`jamlimit explain`): the delay shift predicted through the extrinsic term against direct runs, for the limiting state of each output pin, both edges, at max_capacitance and at the middle index load, three resistances | within 5 % of the measured shift or 2 ps; a case under 2 ps at every resistance is unresolved and fails |
| timed paths (`jamlimit paths`, `sta/paths.tcl`): OpenSTA against the same path in ngspice, both input edges, with and without a SPEF wire | within 10 % on every path whose cells are all written; every net over its max_transition by more than 5 % or 2 ps in ngspice flagged by OpenSTA; SDF delays equal to OpenSTA's |
| longest wire per cell, output pin and layer M2 to M7 (`jamlimit wire`) | one direct run of every state at the reported length: the searched state within 5 % or 2 ps of the least of the driver's and the receiver's max_transition, no other state over it by more; its SPEF read by OpenSTA with no warning where the cell is written |

The specification bounds the worst error on points that a model never saw at 5 % or 2 ps. We meet it where a model is used, with the refinement midpoints of every written table against bilinear interpolation and with the direct run at each limit (the first three rows). No written table value comes from the drive model, which is coarse over the whole grid. Its two medians are the claim's own figure against the kit and our own gate on the midpoints, and neither is the bound on unseen points. `summary.md` gives each arc state's worst error against the kit beside its median, because that is where the small model stops holding.

The design review and what covers each finding are in `doc/design_review.rst`.

## Series source resistance

`jamlimit explain --set <set>` reads the job records of a built set and tests the drive model's extrinsic term against a resistance in the source of the output stage (An analysis of propagation delay performance versus second-order parasitic effects for a 1.25 micron CMOS line driver, sections 2.8 and 2.12). For each cell it writes copies of the prepared netlist with a resistor between the rail side of every output-stage transistor and its source net. The devices are found through the output pin's `PM_` instance as for `isat.sp`, the drain side gets no resistor, and fingers whose sources meet at one node share one resistor, so that the whole stage current passes it. The original netlist is not changed, and each copy is its own include file, so its content keys its own cache records.

For the limiting state of each output pin the resistances are set so that R_s·I_sat/V_DD is 0.02, 0.10 and 0.22 on each edge, I_sat is measured again on each copy, and the predicted shift C_L·V_d·(1/I_sat(R_s) − 1/I_sat(0)) is compared with direct runs with and without the resistors. These runs use the middle slew of the shipped index, at the pin's max_capacitance and at the middle load of the index, and share one window and time step. A prediction holds within 5 % of the measured shift or 2 ps, and a case whose shift stays under 2 ps at every resistance is unresolved. For each finding of the findings report the study also states whether a source resistance could move the derived limit onto the shipped one, checked by one direct run at that resistance, and names the limit's other cause where the job record shows one.

The study writes `build/<set>/resistance.json` and `build/<set>/reports/resistance.md`. `jamlimit verdicts` reads the records, and a cell without a current record fails. Three verdicts are kept per cell. `jamlimit:resistance_run` fails when a run gave no figure or the record is older than the job record, `jamlimit:resistance` fails on any miss or unresolved case and lists each with its error, and `jamlimit:resistance_finding` fails when a finding was left undecided. Only `jamlimit:resistance` rows stand on `signoff/pending`, one per cell with its measured errors.

On the sample, `jamlimit explain --set sample` at commit d764d85, on the job records of `jamlimit run --set sample` at commit bb120ca, judged 72 cases. 57 hold, 15 miss and none is unresolved. Every cell has at least one miss. In a clone with an empty cache it simulated 95 points in 17.7 core-seconds (FAx1_R 35 points and 10.2 core-seconds) and took 17 s with three workers, so it adds well under a minute to CI.
