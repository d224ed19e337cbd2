# jamlimit

jamlimit tests one claim on the ASAP7 kit: that a standard cell's output limits follow from a small drive model, in which a delay is an intrinsic transit term plus C_L·V/I_sat (An analysis of propagation delay performance versus second-order parasitic effects for a 1.25 micron CMOS line driver, Lehigh University, 1991). We characterise each cell with our own ngspice runs on the kit's `.sp` netlists (bsimcmg.osdi, with the kit's model card of each corner), fit the model per arc state and output edge with I_sat measured by a DC run, derive each output pin's max_capacitance, check it with a direct run, and write one small Liberty file per cell, flavour and corner.

## Set-up

Two commands, each of which creates `.venv` in the clone and installs the package, and `.venv-charlib` with CharLib for the peer study:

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
| `JOBS=` | unset | worker count that `make run` and `make test` pass as `--jobs` to `run`, `explain` and `wire` |
| `--set` | `sample` | set of a `jamlimit` command (`sample`, `corners` or `library`) |
| `--jobs` | cores that the process may use (`os.sched_getaffinity`) | worker processes of `jamlimit run`, `explain` and `wire`, each running one job at a time |
| `--only` | whole set | comma-separated full cell names for `jamlimit run` while working; their libraries are written and `written.json` is left as it was |
| `--build` | `build/` of the checkout that the command runs in | folder of the set folders and the cache, for every command |
| `--scheduler` | a local process pool | address of a Dask scheduler (`tcp://host:8786`) that takes the jobs of `jamlimit run` |

A build of a set goes to `build/<set>/` of the jamlimit checkout that holds the working folder, found upward by its `pyproject.toml`, even when the package was installed from another checkout, whose decks, `sta/`, `synth/` and `signoff/pending` are the ones read. The build folder records its checkout in `build/checkout`, and every command refuses a build folder of another checkout (one copied with `cp -a`, for example) and names both. Outside a checkout `--build` must be given. The cache of measured points, `build/cache/`, is shared by every set, and each point is stored as soon as its session finishes it, so a stopped run starts again where it stopped. A garbled cache record stops its job with the record's path, and deleting that file has the point simulated again. A run holds a lock on `build/<set>/`, so a second run of the same set stops at once. The workers of `jamlimit run` and `explain` and their ngspice sessions end with the run, however it ends. SIGTERM and SIGINT stop them first, and a run that is killed or crashes takes them along through the kernel's parent-death signal. A run that ends normally empties `run.lock`. A run that was stopped or killed leaves its process number there, and the next run takes the lock over and says so. A lock that is still held after the process named in it has gone is refused, with the processes that hold it.

Before it starts, every command checks that it can write its folders and that the tools it calls are on PATH (ngspice, yosys for `map`, sta for `paths` and `wire`), and stops with one line naming what is missing or read-only. The run also checks `PDK_ROOT`, `FLOW_HOME`, the shipped Liberty files and the kit netlists of its cells. A job that fails leaves the last good record and library in place and writes `<cell>.<corner>.failed.json` beside them. The later commands refuse a library whose job failed or whose record is newer, a library list that disagrees with the libraries, and a job record that departs from the schema in `jamlimit/records.py`, which they name by file and key before any result file is rewritten. Every result file is written through a temporary file and a rename.

Beside each result of `explain`, `map`, `paths`, `wire` and `verdicts`, `<result>.inputs.json` holds the SHA-256 of what its command read (job records without their cost and run label, the library list, the libraries, and for `verdicts` the four study results). `verdicts` and `report` refuse a result whose inputs have changed and name the command to run again. A rerun from a full cache leaves every result current, because it writes the same records and libraries. A step of `map`, `paths` or `wire` that fails (Yosys could not run, or the study stopped on an error) writes `<result>.failed.json` beside the last good result, which is then refused until the command succeeds.

| path under `build/<set>/` | written by | holds |
|---|---|---|
| `jobs/<cell>.<corner>.json` | `jamlimit run` | one job's results: grids, fits, limits, model errors, cost |
| `lib/<corner>/<cell>.lib` | `jamlimit run` | the written libraries |
| `written.json` | `jamlimit run` | the libraries written and the cells left out, by cell and corner (`<cell>/<corner>`), with the reason |
| `mapping.json`, `paths.json` | `jamlimit map`, `jamlimit paths` | mapping and timed-path results |
| `resistance.json` | `jamlimit explain` | the series-resistance study per cell: resistances, currents, shifts, findings, cost |
| `verdicts.json` | `jamlimit verdicts` | own verdicts |
| `wire.json` | `jamlimit wire` | the wire study's records: formula grid, cell predictions, longest wires |
| `current.json` | `jamlimit current` | the output-current study per cell and output pin: greatest peak and squared-current integral, pin widths, judged densities |
| `peer.json`, `peer/` | `jamlimit peer` | CharLib's attempts, table differences and speed per cell; CharLib's run folders |
| `<result>.inputs.json`, `<result>.failed.json` | the command of each result | digests of what the result was made from, and the error of a failed attempt |
| `reports/` | `jamlimit report`, `jamlimit paths`, `jamlimit explain`, `jamlimit wire`, `jamlimit current`, `jamlimit peer` | `findings.md`, `summary.md`, `paths.md`, `resistance.md`, `wire.md`, `current.md`, `peer.md` and the histograms |

`make check-limits`, `make check-kit` and `make check-paths` run only the limit tests, the kit tests and the timed-path bound tests. `make check-step` (about 20 core-minutes, outside `make test`) holds the deck's time step to a tight reference on the full grids of INVx8_R Y from A and FAx1_R SN and CON from A with B=1 and CI=0, within 0.5 %. Signoff's planted faults run these targets in a copy of the project.

With `--scheduler` every job still runs one ngspice session in its own run folder, so the build folder and its cache must be on a filesystem that every Dask worker shares, at the same path, and each worker needs the project installed, ngspice, `PDK_ROOT` and `FLOW_HOME`. The address must be of the form `tcp://host:port`. A scheduler that cannot be reached, or that accepts the connection and sends no handshake, stops the run before any job starts. How to read the reports, and the figures of the committed samples, are given in `samples/README.md`.

## Time limits

Limits on a run are counts. ngspice bounds every Newton solve by its iteration limits (`itl1`, `itl2` and `itl4` at their defaults, with its gmin and source stepping) and stops a transient whose step falls below its floor of 10^-11 of the maximum step, so a session has no time-out, and a loaded machine only makes it slower. A process that no count bounds keeps a guard in seconds, which turns a hang into a failure that names the process. Each guard lies over a hundred times above the slowest run of its process that we saw on this shared machine.

| process | guard | slowest run seen |
|---|---|---|
| `ngspice -v`, the version probe | 30 s | 0.02 s in five runs by hand |
| OpenSTA, one path or wire (`sta/paths.tcl`) | 60 s | 0.22 s in 47 runs |
| Yosys, one flavour's mapping and proof | 120 s | 0.20 s in 6 runs |
| a Dask scheduler's first handshake byte | 60 s | 0.001 s in 50 probes of a local one-worker cluster |

The OpenSTA and Yosys runs are those of `jamlimit map`, `jamlimit paths` and `jamlimit wire --jobs 2` on the sample set and of `tests/test_mapping.py` and `tests/test_paths.py`, at commit 25973fe, timed by a wrapper around each tool. The Dask probes came from a script outside the project with the same socket calls as `workers.connect`.

## Flow

`jamlimit run --set sample` runs one job per cell, flavour and corner in a process pool, and each job runs one ngspice session at a time in its own folder under `build/<set>/run/`. A job characterises the shipped index grid, fits the model, solves and checks the limits, and then extends each load axis from the least shipped input pin capacitance of the cell's flavour up to the pin's max_capacitance and refines it, so that OpenSTA never extrapolates over a legal load. A multi-output cell is also run with its other outputs unloaded and at their own max_capacitance, and it is left out of the library when its tables or limits miss there. An input pin's written `rise_capacitance` is the charge it draws over the whole swing and its `fall_capacitance` 0.85 of that charge, because OpenSTA uses the one value both for a driver's delay and for its slew and max_capacitance checks, and the rising input is where the limits are reached (R27 in `doc/design_review.rst`). An input pin that cannot meet both the timed-path bound and the flag rule under that rule is a model miss, and its cell is left out of the library. INVx8_R is left out for this reason.

| stage | module | result |
|---|---|---|
| kit | `jamlimit/kit.py` | the cell and its `PM_` subcircuits cut from the kit's `.sp`, devices renamed for OSDI, flavour checked, output stage by connectivity |
| shipped | `jamlimit/shipped.py`, `shipped_text.py` | header facts, pins, arcs and index grids of the shipped Liberty, parsed from the one cell's slice of the file |
| decks | `decks/arc.sp`, `capacitance.sp`, `isat.sp`, `dff.sp` | one rendered deck per point; `arc.sp` and `dff.sp` also sense each output's current through a 0 V source |
| session | `jamlimit/spice.py` | one ngspice process per cell, flavour and corner over the points not cached |
| characterise | `jamlimit/characterise.py`, `refine.py` | base grid, input capacitance, I_sat; the refinement and the load axis extended to max_capacitance |
| flip-flops | `jamlimit/sequential.py` | the clock-to-output bench, I_sat and pin capacitance of a flip-flop, its `ff` group |
| model | `jamlimit/model.py` | t_0, k_s, V_d and u_0, u_s, V_t per arc state and edge |
| limits | `jamlimit/limits.py` | max_capacitance per output pin and its direct runs |
| liberty | `jamlimit/liberty.py` | `build/<set>/lib/<corner>/<cell>.lib` |
| mapping | `jamlimit/checks/mapping.py`, `synth/` | Yosys maps a small design with a flavour's libraries, registers by `dfflibmap`, with an equivalence proof |
| series resistance | `jamlimit/studies/resistance/` | `build/<set>/reports/resistance.md`: predicted and measured delay shifts with a resistor in the source of each output-stage transistor, and what a source resistance can say about each finding |
| timed paths | `jamlimit/checks/paths/`, `sta/paths.tcl`, `sta/register.tcl`, `decks/path.sp` | `build/<set>/reports/paths.md`: each fixed path and each member of the fan-out family in OpenSTA and in ngspice, stage by stage, with SPEF and SDF |
| wire study | `jamlimit/studies/wire/`, `decks/ladder.sp` | `build/<set>/reports/wire.md`: Sakurai's formula against a 20-segment ladder, the cells' prediction through a wire, and the longest wire under max_transition per output pin and layer |
| output current | `jamlimit/studies/current/` | `build/<set>/reports/current.md`: greatest peak and RMS output current per pin over the grid and at max_capacitance, judged against the group's current-density rule file |
| CharLib as a peer | `jamlimit/studies/peer/` | `build/<set>/reports/peer.md`: CharLib's tables against ours on the same cells, thresholds and grid, or CharLib's error |
| verdicts | `jamlimit/checks/verdicts.py` | `build/<set>/verdicts.json`, judged against `signoff/pending` |

The package is laid out as the flow runs. The characterisation stages sit at the top of `jamlimit/`, beside the command line (`cli.py`, with its worker pool, signals and run lock in `workers.py`) and the build folder's records (`project.py`, `records.py`, `files.py`, `sets.py`). The written model is `liberty.py`. Our own checks are in `jamlimit/checks/` and the studies in `jamlimit/studies/`, one package each where a stage has parts of its own.

| package | modules, in the order the stage runs |
|---|---|
| `jamlimit/checks/` | `mapping.py`, `paths/`, `verdicts.py`, and `report.py` for the findings, summary and histograms |
| `jamlimit/checks/paths/` | `definitions.py` (fixed paths, fan-out family, chains, register path), `netlist.py` (libraries, plan, Verilog, SPEF), `opensta.py` (OpenSTA run, its parser, SDF), `ngspice.py` (path deck and run), `judge.py` (gate, report, command) |
| `jamlimit/studies/resistance/` | `prediction.py` (predicted shift, judge, resistance search), `study.py` (one cell's runs), `report.py` |
| `jamlimit/studies/wire/` | `formula.py` (Sakurai's formula against the ladder, layers), `prediction.py` (the cell's prediction through a wire), `longest.py` (longest-wire search and its SPEF), `study.py` (a pin, a cell, the set), `report.py` |
| `jamlimit/studies/current/` | `rules.py` (rule file, RMS), `lef.py` (pin widths), `study.py`, `report.py` |
| `jamlimit/studies/peer/` | `attempts.py` (CharLib's configuration and runs), `comparison.py` (tables, one point, speed), `study.py`, `report.py`, and `charlib_driver.py`, which runs under `.venv-charlib` |

`jamlimit explain`, `jamlimit map`, `jamlimit paths`, `jamlimit wire`, `jamlimit current`, `jamlimit peer`, `jamlimit verdicts` and `jamlimit report` run the last stages on their own. `jamlimit report` reads the job results, `written.json` and `verdicts.json`, and fails when one is missing. It writes the findings, a summary of the library, the own verdicts, the limits and the fits, and histograms of the model's error against the kit into `build/<set>/reports/`. The sample set is INVx8_R, BUFx4f_R, XOR2xp5_SL, AOI22xp5_L, FAx1_R and DFFHQNx1_R at the typical corner, the corners set is INVx8_R and XOR2xp5_SL at FF and SS, and `jamlimit run --set library` builds all 24 cell-flavours (the six combinational cells and the two flip-flops in three flavours) at the three corners, judged by `signoff run signoff/library.toml`. The cache is keyed by the rendered deck, the hashes of every included file and the ngspice version.

`jamlimit wire` compares Sakurai's formula with a 20-segment RC ladder driven through a linear resistor, compares the cells' prediction through a wire with the transistor-level cell driving the same ladder (r_90 with its own intercept, and r_t/ln 2 beside it as the thesis's direct reading; R21 in `doc/design_review.rst`), and finds for each output pin and each layer from M2 to M7 the longest wire whose far-end transition stays under the least of the driver's and the receiver's max_transition, the receiver being one input of the same cell (its pin with the largest whole-swing charge) and the only load at the far end. It takes its inputs from the set's job records, and `jamlimit verdicts` fails when its record is missing. CI runs the whole study on the sample set, which is its cut of the library. On a clean clone at commit 671cabb, with the steps of `make test` run by hand on two workers of a shared machine, the wire step simulated 619 points in 191 core-seconds and took 121 s of the 26 minutes of the whole sequence. `jamlimit wire --set library` runs the same study on all 18 cell-flavours outside CI, about 2,040 points and 670 core-seconds from a cold cache. The wire study's cell runs take a step of their own (the smaller of a hundredth of the half window and the expected far-end 90 % time over 40). `make check-step` holds it to a reference with a tenth of that step and `reltol=1e-5` on six fixed points: INVx8_R Y and XOR2xp5_SL Y with no wire and with 100 µm of M2 at the middle index slew, and on their longest M2 wires (166 µm and 93 µm) at the largest, within 0.5 %.

## Flip-flops

DFFHQNx1 (rising edge) and DFFLQNx1 (falling edge) of the SEQ library are characterised on their clock-to-QN arc by the same flow as a combinational arc: the shipped CLK slew and QN load index, the drive model with QN's I_sat, QN's max_capacitance with its direct runs, the load axis extended and refined. Setup, hold and pulse width are not written yet, and `jamlimit:seq:constraints` stands on the pending list until they are.

The bench is `decks/dff.sp`, driven by `jamlimit/sequential.py`. The operating point of both cells puts QN at VDD whatever D is (R26 in `doc/design_review.rst`), so the bench sets the state before the first edge. An `.ic` on the gate net of QN's output stage, found by connectivity as for `isat.sp`, puts QN low. D then sits at the level that QN's rise needs, the active edge at t0 gives QN's rise, D moves to its other level while the master latch is closed, the clock returns to idle, and the active edge at t1 gives QN's fall. QN is measured at each edge before it, and a point whose QN is not at the set level fails with that reason. We chose `.ic` over a set-up clock cycle by its cost. At commit c112e0f, on DFFHQNx1_R at 5 ps and 0.72 fF and at 320 ps and 46.08 fF, the `.ic` bench took 610 and 1,493 time points against 1,015 and 2,499 with a set-up cycle, 40 % fewer, and both gave the same delays and transitions within 0.1 % (the points of `test_state_by_ic_takes_fewer_time_points_than_a_set_up_cycle` in `tests/test_sequential.py`).

| bench | clock | D | state | measured |
|---|---|---|---|---|
| clock to QN | active edges at t0 and t1, idle edge at tb | rise level, then fall level at ta, its ramp over half a ramp before tb | QN low by `.ic` | delay and transition of QN's rise and fall, QN before each edge and after it settles |
| I_sat | idle | the level of the edge | `.ic` on the stage's gate, read after 20 ps | current into QN held at the rail it leaves, and the gate level |
| capacitance of CLK | active then idle edge | held at the level that QN already holds | QN low by `.ic`, its peak checked | charge to the 50 % crossing and over the swing, per edge (R19) |
| capacitance of D | idle, master open | rises then falls | QN low by `.ic`, its peak checked | as for CLK |

A run that ngspice aborts ("timestep too small") keeps its data up to the abort, and measures on that data still succeed. Each point therefore also echoes the share of its window that the run reached, and a point short of its stop fails as aborted, never as a capture or a miss. Two rules keep ngspice from aborting on this bench (`doc/performance.md`). The maximum step is the output's, as for a combinational arc, capped at a quarter of the fastest output transition of the shipped table, and half a ramp separates the end of D's ramp from the start of the clock's, so that no two breakpoints fall a rounding apart.

The written Liberty has `clock : true` on CLK, QN's `function`, the `ff (IQN, IQNN)` group with the shipped `clocked_on` and `next_state`, and one timing group with the shipped `timing_type` (`rising_edge` or `falling_edge`) and `timing_sense`, whose template takes the index variables of the shipped template. Yosys maps a register of each edge with `dfflibmap`, which puts an inverter after QN, and the mapped netlist is proved equal to the design by induction over clock cycles after one cycle that loads both registers. The path bench times one register path, r1: CLK to QN of DFFHQNx1_R, through INVx8_R, into D of a second DFFHQNx1_R on the same clock, for both edges of the launching QN. Its delay is the data arrival at the capturing D from the clock's 50 % crossing, which OpenSTA reports as an unconstrained path until the constraints are written. The series-resistance study runs on the flip-flops as on every cell. The wire study drives a combinational input and does not cover them yet (`jamlimit:wire:DFF*` on the pending list).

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

Signoff judges the written libraries (`signoff run signoff/sample.toml`). Our own checks write verdicts, and `jamlimit verdicts` fails on an own failure that no pending row covers, on an own row that covers nothing, on a missed accuracy gate, and on a cell left out of a library without its signoff row. An own row whose key names cells (`jamlimit:resistance:MAJIxp5_ASAP7_75t_R/tt`, or a pattern such as `FAx1_ASAP7_75t_*`) is judged only on a set that holds one of them, so one pending list serves the sample and the library. On such a set it must cover a failure, and on any other set it is not read.

| check | bound |
|---|---|
| direct run at max_capacitance, limiting state and edge | within 5 % or 2 ps of max_transition |
| direct runs of the other states and edges at that load | at most 5 % or 2 ps over max_transition |
| refinement midpoints of every written table against bilinear interpolation | 2.5 % or 1 ps after at most two rounds, or the table is left out |
| drive model against the kit's tables at every grid point, per flavour and corner (the claim's figure) | median at most 25 %, worst per arc state and edge reported |
| drive model on the refinement midpoints inside the base grid, per arc state, kind and edge | median at most 25 % (own gate) |
| multi-output cells: each state with the other outputs unloaded and at their own max_capacitance | tables within 5 % or 2 ps, transition at the limit at most 5 % or 2 ps over max_transition |
| mapping | no generic cell left, equivalent to the design; register parts by induction over clock cycles |
| series resistance (`jamlimit explain`): the delay shift predicted through the extrinsic term at the local load slope against direct runs, for the limiting state of each output pin, both edges, at max_capacitance and at the middle index load, three resistances | within 5 % of the measured shift or 2 ps; a case under 2 ps at every resistance is unresolved and fails |
| timed paths (`jamlimit paths`, `sta/paths.tcl`): OpenSTA against the same path in ngspice, both input edges, with and without a SPEF wire, and a fan-out family of each written cell into INVx8_R A and BUFx4f_R A at the largest index slew, one receiver under, at and over the count where ngspice crosses 5 % over max_transition | within 10 % on every path whose cells are all written; every net over its max_transition by more than 5 % or 2 ps in ngspice flagged by OpenSTA; SDF delays equal to OpenSTA's; each family member over or under its limit in ngspice as its count expects |
| register path (`jamlimit paths`, `sta/register.tcl`): data arrival at the capturing D in OpenSTA against ngspice, both edges of the launching QN | within 10 %; every net over its max_transition flagged as above; no SDF check |
| longest wire per cell, output pin and layer M2 to M7, with one input of the same cell as the only far-end load (`jamlimit wire`) | one direct run of every state at the reported length: the searched state within 5 % or 2 ps of the least of the driver's and the receiver's max_transition, no other state over it by more; its SPEF read by OpenSTA with no warning where the cell is written |
| output current per output pin and metal layer (`jamlimit current --rules FILE`) | greatest peak and RMS at the file's toggle rate within the density limit times the pin's narrowest width; no rule file fails as not run |
| CharLib on the same cells, thresholds and grid (`jamlimit peer`) | CharLib writes a Liberty file on one of its back ends, one of its values lies within 10 % of our direct run of the same edge and outside 10 % of the other edge; its table differences are reported, not gated |

The specification bounds the worst error on points that a model never saw at 5 % or 2 ps. We meet it where a model is used, with the refinement midpoints of every written table against bilinear interpolation and with the direct run at each limit (the first three rows). No written table value comes from the drive model, which is coarse over the whole grid. Its two medians are the claim's own figure against the kit and our own gate on the midpoints, and neither is the bound on unseen points. `summary.md` gives each arc state's worst error against the kit beside its median, because that is where the small model stops holding.

The design review and what covers each finding are in `doc/design_review.rst`.

## Series source resistance

`jamlimit explain --set <set>` reads the job records of a built set and tests the drive model's extrinsic term against a resistance in the source of the output stage (An analysis of propagation delay performance versus second-order parasitic effects for a 1.25 micron CMOS line driver, sections 2.8 and 2.12). For each cell it writes copies of the prepared netlist with a resistor between the rail side of every output-stage transistor and its source net. The devices are found through the output pin's `PM_` instance as for `isat.sp`, the drain side gets no resistor, and fingers whose sources meet at one node share one resistor, so that the whole stage current passes it. The original netlist is not changed, and each copy is its own include file, so its content keys its own cache records.

For the limiting state of each output pin the resistances are set so that R_s·I_sat/V_DD is 0.02, 0.10 and 0.22 on each edge, I_sat is measured again on each copy, and the predicted shift C_L·V_d·(1/I_sat(R_s) − 1/I_sat(0)) is compared with direct runs with and without the resistors. These runs use the middle slew of the shipped index, at the pin's max_capacitance and at the middle load of the index. V_d is the extrinsic term as the model holds it at that slew and load: the load slope of the delay between 0.5 and 1.5 times the judged load, from two more runs without R_s, times I_sat(0). I_sat stays the DC current of `isat.sp`, since that is the claim. The limit stage's local refit is not used here, because it refits the transition model at the largest index slew only. Every run of one judged load, with and without R_s and at the two slope loads, shares one window (that of the upper slope load, stretched by the largest I_sat ratio) and one time step (that of the lower slope load). A prediction holds within 5 % of the measured shift or 2 ps, and a case whose shift stays under 2 ps at every resistance is unresolved. For each finding of the findings report the study also states whether a source resistance could move the derived limit onto the shipped one, checked by one direct run at that resistance, and names the limit's other cause where the job record shows one.

Two figures are reported beside each case and never judged. The whole-grid prediction takes V_d from the delay fit over the whole base grid, which has no cross term of slew and load. On INVx8_R at 40 ps and 227.0 fF that V_d is 0.429 V (rise) and 0.416 V (fall) against 0.390 V and 0.370 V from the local slope, and it put most of the earlier misses at +6 % to +18 %. The drop ratio is the DC I_sat drop over the drop of the current averaged over the output's swing, which is the charge taken by the lumped load between the output's 10 % and 90 % crossings over the time between them, from the same direct runs. A ratio above 1 means that R_s costs the DC current more than the current that charges the load.

The study writes `build/<set>/resistance.json` and `build/<set>/reports/resistance.md`. `jamlimit verdicts` reads the records, and a cell without a current record fails. Three verdicts are kept per cell. `jamlimit:resistance_run` fails when a run gave no figure or the record was made from a job record of other content (its cost and run label aside), `jamlimit:resistance` fails on any miss or unresolved case and lists each with its error, and `jamlimit:resistance_finding` fails when a finding was left undecided. Only `jamlimit:resistance` rows stand on `signoff/pending`, one per cell with its measured errors, and a row of a cell that only the library holds is read only when the library is judged.

On the sample, `jamlimit explain --set sample` at commit eabeeb0, on the job records of `jamlimit run --set sample` at commit 314fa9e, judged 72 cases. 67 hold, 5 miss and none is unresolved, where the whole-grid V_d would miss 15. The misses are INVx8_R and BUFx4f_R rising at max_capacitance and FAx1_R SN rising at the middle load. In a worktree with an empty cache it simulated 119 points in 30.8 core-seconds (FAx1_R 43 points and 17.9 core-seconds) and took 32 s with three workers, so it adds well under a minute to CI. The library's figures are in `samples/README.md`.

## Output current

A cell's output pin carries the whole charge of its load on every edge, and its metal must hold that current (Circuit Characterization and Performance Estimation, section 4.8). `decks/arc.sp` connects every output to its load through a 0 V source, so the sensed current is the cell's own and stays right when the load is a wire. For each output edge every characterisation run integrates that current and its square and takes its greatest and least value, from the input's 50 % crossing to the end of the edge's half window. A point whose current has not fallen to 1 % of its peak by the end of its half window, or whose charge runs against its edge, gets no current record, because a short window would otherwise read as a small current. The tables do not depend on these measures, and a failed current measure leaves the point's table values in place.

The job record keeps, per arc state and edge, arrays over the written grid of the signed peak (A), the charge (C) and ∫i² dt (A²·s), with the reason for every point without a record. FAx1 is kept as well, over the shipped index, because its final pass is skipped. The direct runs of every state at the pin's max_capacitance and the largest index slew keep the same figures under `limits.<pin>.verification.currents`.

`jamlimit current --set <set>` reads the job records of a built set and runs no simulation. Per output pin it reports the greatest peak |i| and the greatest RMS over every state and grid point, with the state, edge, slew and load of each, and the same over the runs at max_capacitance. The RMS at a toggle rate f, with one rise and one fall a period, is sqrt(f·(∫i² rise + ∫i² fall)) of one point. Without a rule file it is given at 1 GHz and scales with the square root of f. The formula holds while both edges fit into one period, so the report gives beside each RMS the rate at which they fill it, each edge taken as a pulse of width Q²/∫i² dt. It also gives the least share of C_L·V_DD that an edge's interval counts, because at slow input slews and light loads much of the swing happens before the input's 50 % crossing. It writes `build/<set>/current.json` and `build/<set>/reports/current.md`, and exits non-zero when the rule file or a LEF cannot be read, or when a job record, point or pin has no current record.

Each output pin's width is the narrowest side of its rectangles on each layer in the flavour's cell LEF (`$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_<flavour>_1x_*.lef`), and the layer type comes from the technology LEF in the same folder. A pin with no shape, a shape other than a rectangle, or a layer that the technology LEF does not define is an error that names the line. Every ASAP7 output pin studied here is 0.018 um wide on M1, and FAx1's CON also has an M2 shape and two V1 cuts. Cut layers are listed and not judged, because a limit per um of width does not fit a via.

`jamlimit current --set <set> --rules FILE` judges each output pin on each metal layer that it has a shape on. The judged peak and RMS are the greatest over the grid and the runs at max_capacitance, and the limits are the file's densities times the pin's width on that layer. The grid keeps the shipped index, whose last loads lie beyond the derived max_capacitance on some pins (INVx8, BUFx4f), so the judged figure can come from a load over the limit and errs on the safe side. The report also gives the highest toggle rate at which the RMS limit still holds, (J_rms·W)²/(∫i² rise + ∫i² fall). Without `--rules` the check is recorded as not run, and `jamlimit verdicts` fails it as `jamlimit:current:rule_file`, which stands on the pending list until the group supplies a file.

The rule file is ours, in TOML. Every value with a unit is a string holding a number and the unit.

```toml
toggle_rate = "1 GHz"

[source]
title = "title of the group's document"
section = "its section"

[layers.M1]
peak = "2.0 mA/um"
rms = "1.0 mA/um"
```

| key | meaning | units |
|---|---|---|
| `toggle_rate` | rate of the RMS that is judged, one rise and one fall a period | Hz, kHz, MHz, GHz |
| `source.title`, `source.section` | the group's document and section that give the limits | text |
| `layers.<layer>.peak` | limit on the peak current per um of width | mA/um (or mA/µm) |
| `layers.<layer>.rms` | limit on the RMS current per um of width | mA/um (or mA/µm) |

An unknown key, a missing key, a value without a unit or with an unknown one, a limit that is not positive, or text that is not TOML is an error that names the file and line. A metal layer that an output pin of the set uses and the file does not give is an error that names the pins and the layers the file gives. `tests/cases/current_rules.toml` is a test input with made-up limits, not a rule file.

`jamlimit verdicts` keeps three kinds of item. `jamlimit:current_run:<cell>/<corner>` fails when the study ran on an older job record or a point, state or pin has no current record, `jamlimit:current:rule_file` fails when no rule file was given, and `jamlimit:current:<cell>/<corner>/<pin>/<layer>` holds each judged layer. A missing `current.json` fails as `jamlimit:current:run`.

## CharLib as a peer

`jamlimit peer --set <set>` runs CharLib, an open-source characteriser built on PySpice and ngspice, on the cells of a built set and compares its tables with ours. CharLib 1.0.0 pins numpy below 2 and liberty-parser 0.0.16, so `make venv-charlib` installs it, PySpice 1.5 and their dependencies, each pinned in `requirements-charlib.txt`, into `.venv-charlib`. The project's own environment is not changed. CharLib starts one simulation per point and edge without KLU, so CI runs it on INVx8_R over its base grid only (R12 in `doc/design_review.rst`), and `--set library` takes every cell of the library outside CI.

CharLib's configuration is written from each job record. It gets the prepared netlist with the cell's own `.subckt` moved first, the kit's model card, `.spiceinit` with bsimcmg.osdi and one thread in its run folder, the supply, temperature and thresholds of the shipped header, and the shipped index grid. Names are given in capitals, because CharLib compares them that way. Where CharLib cannot take what we use, it keeps its own method:

- CharLib drives a linear ramp over the whole swing for its index slew, so it is given our slew divided by the share of the swing between the slew thresholds (0.8 on ASAP7), and its index is mapped back before points are matched. Our decks keep the shipped driver waveform.
- CharLib takes no side states. It runs every sensitising vector in both directions and writes, for each arc and edge, the vector with the greatest mean delay without `when`. We compare it with our timing group without `when`.
- CharLib leaves the outputs it does not measure unloaded, and its decks take its own time step and no KLU.

Each attempt runs in its own folder under `build/<set>/peer/<cell>.<corner>/`, through `jamlimit/studies/peer/charlib_driver.py` in `.venv-charlib`. The driver leaves CharLib as published. It counts the analyses that PySpice starts, stops CharLib past the number its grid needs, and keeps ngspice's lines and CharLib's exception with the frame where it stopped. The back ends are tried in this order until one writes a Liberty file:

| attempt | PySpice simulator | bsimcmg.osdi loaded by |
|---|---|---|
| `shared` | `ngspice-shared` (libngspice) | `.spiceinit` in the run folder |
| `subprocess` | `ngspice-subprocess` (`ngspice -s`) | `.spiceinit` in the run folder |
| `subprocess_control` | `ngspice-subprocess` | `pre_osdi` in a control block after the netlist, since `ngspice -s` reads no `.spiceinit` |

Where CharLib writes a Liberty file, both files are read with liberty-parser, and every table value that both hold is compared at the index points that both hold. Per cell, pin, related pin and table, `reports/peer.md` gives the median and worst difference in percent and in ps and the points that differ by more than 5 % and more than 2 ps. Tables that only one file holds and grids that differ are listed. One CharLib value is then held against a direct run of `decks/arc.sp` at the same point, taken where our two edges differ most. It must lie within 10 % of the same edge and outside 10 % of the other edge, so that a factor of 2 or a swapped edge shows. The speed is measured in the same run, with our base grid of the same cell simulated again from an empty cache after CharLib.

The command exits 0 once it has recorded an outcome, a comparison or CharLib's error, in `build/<set>/peer.json` and `reports/peer.md`, and fails when `.venv-charlib` or a job record is missing. `jamlimit verdicts` keeps two items. `jamlimit:peer_run:charlib` fails when the record is missing, is of another set or predates a job record, and no pending row covers it. `jamlimit:peer:charlib` fails with CharLib's error when no back end wrote a Liberty file, and when the comparison or the one-point check failed. The table differences are reported, not gated.

On INVx8_R, `jamlimit peer --set sample` at commit 2f8843c found that CharLib writes no Liberty file on any back end:

| attempt | simulations started / finished of 99 | outcome |
|---|---|---|
| `shared` | 99 / 99 | `IndexError: prop_in_out` in `Harness.average_propagation_delay` while reading the measures back |
| `subprocess` | 1 / 0 | `NameError` from PySpice: ngspice reported `Unknown model type bsimcmg_va` on the first run (the input capacitance) |
| `subprocess_control` | 1 / 0 | `NameError: Expected label Circuit instead of Note` from PySpice's reader of ngspice 45's output |

On the shared library ngspice loaded bsimcmg.osdi from `.spiceinit` and printed `prop_in_out` and `trans_out` for all 98 transient runs. CharLib stops because PySpice 1.5, the newest on the package registry, returns no measures in its analysis. CharLib's own install notes ask for a PySpice fork from its authors' repository, which is not a registry package, so we did not install it. The comparison therefore stands failed on `signoff/pending` as `jamlimit:peer:charlib` with this error. On the library set most cells stop earlier on the shared library, because PySpice 1.5 takes ngspice's note on gmin stepping for an error (see `samples/README.md`). The speed beside ours is in `doc/performance.md`.
