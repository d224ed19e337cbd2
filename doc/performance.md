# Performance

The cost of a build is the CPU time of its ngspice sessions, printed per job as core-seconds. Each characterisation point is one transient of `decks/arc.sp`, and its maximum time step sets most of that cost, because the window must hold both output edges and is mostly flat output.

## Time step

The maximum step is the faster of the two output transitions that the shipped table gives for the point, divided by 20, and never less than a thousandth of the window. Before, it was a thousandth of the window. The floor matters only where an output waits for another output's load (FAx1 SN with CON at its max_capacitance), whose window runs to several nanoseconds while its own edge stays short. Where the other outputs carry a load of their own, their edges at that load count too. Without that, three FAx1 CON runs with SN unloaded stopped part way in ngspice in the CI runs of commits 45ef957 and 03c2e37, and the other-output check listed them as failed measures.

We chose the divisor against a tight reference (a ten-thousandth of the window and `reltol=1e-5`) on the full shipped 7 by 7 grids of INVx8_R Y from A and FAx1_R SN and CON from A with B=1 and CI=0, 147 points and four values each. The rows below came from a script outside the project that replaced the step in `characterise.window` and ran the points of `jamlimit check-step`, on commit c8a2d1c, while a CI run shared the machine. The cost per point therefore compares rows with each other, not with the sample figures below.

| maximum step | worst delay change | worst transition change | INVx8_R core-s a point | FAx1_R core-s a point |
|---|---|---|---|---|
| a thousandth of the window (before) | 0.018 % | 0.289 % | 0.53 | 1.08 |
| transition / 10 | 0.251 % | 1.134 % | 0.13 | 0.37 |
| transition / 20 (chosen) | 0.054 % | 0.311 % | 0.22 | 0.55 |
| transition / 40 | 0.025 % | 0.081 % | 0.30 | 0.76 |
| tight reference | | | 4.88 | 9.36 |

The bound is 0.5 %, so a divisor of 10 misses, and 20 halves the cost with margin. The worst transition changes sit at the slowest input slews, where the output edge is short against the window. Every point of the chosen step takes either the transition over 20 or a thousandth of the window, so its change is one of the two rows above. `make check-step` repeats the comparison on the committed code. At commit 45ef957 it gave a worst change of 0.054 % in delay (FAx1_R SN from A at 5 ps and 0.72 fF) and 0.311 % in transition (INVx8_R Y at 320 ps and 5.76 fF), over 588 values, in 1,293 core-s with the tight reference. `tests/test_stepcheck.py` holds the worst point of each arc in CI. Note that the shipped transition overstates the simulated one by 1.08 to 1.36 times on these arcs, so the step is finer than a twentieth of the real edge. ngspice's own step control, left uncapped, gave errors of up to 80 % in transition, because its default charge tolerance is larger than the charge on a 1 fF load.

## Sample

Both builds ran `jamlimit run --set sample --jobs 5` from an empty cache on this 8-core machine, the first at commit c8a2d1c (a thousandth of the window) and the second with the code of commit d8f6245 (the chosen step; the committed INVx8 sample comes from that build), partly at the same time and beside other ngspice work. A point is one transient. The point counts are equal, because no refinement decision changed.

| cell | points | core-s before | core-s after | core-s a point before | core-s a point after |
|---|---|---|---|---|---|
| INVx8_R | 247 | 134.3 | 52.9 | 0.54 | 0.21 |
| BUFx4f_R | 134 | 67.8 | 30.5 | 0.51 | 0.23 |
| XOR2xp5_SL | 610 | 264.4 | 117.5 | 0.43 | 0.19 |
| AOI22xp5_L | 1303 | 382.4 | 150.4 | 0.29 | 0.12 |
| FAx1_R | 1245 | 1376.9 | 576.1 | 1.11 | 0.46 |
| sample | 3539 | 2225.8 | 927.4 | 0.63 | 0.26 |

The sample's cost fell by 58 % in this pair. The CI run of commit 03c2e37 on a clean clone, with the machine otherwise idle, took 32.5, 48.3, 92.9, 118.1 and 434.5 core-s for the five cells, 726 core-s in all, half of the 1,464 core-s below. The later fix for unloaded other outputs adds 42 points and 32 core-s to FAx1_R. Against the 1,464 core-s of the last clean CI run before this change, recorded in a quieter period, the fall is 37 %. The pair shows that the machine's load alone raised the old figure to 2,226 core-s, so only the pair compares like with like.

## Library

`jamlimit run --set library` at commit d8f6245, from an empty cache with the default eight workers, took 1,063 s of wall time beside other ngspice work. The three FAx1 sessions set that time.

| cell | R points | R core-s | L points | L core-s | SL points | SL core-s |
|---|---|---|---|---|---|---|
| INVx8 | 247 | 60.3 | 247 | 55.7 | 178 | 37.7 |
| BUFx4f | 134 | 36.4 | 134 | 38.7 | 134 | 38.9 |
| AOI22xp5 | 1645 | 199.5 | 1303 | 156.1 | 1303 | 152.1 |
| XOR2xp5 | 710 | 131.3 | 610 | 114.2 | 610 | 124.1 |
| MAJIxp5 | 1053 | 154.9 | 1015 | 145.8 | 1039 | 143.2 |
| FAx1 | 1245 | 639.5 | 1245 | 679.4 | 1245 | 673.5 |

The library is 14,097 points and 3,581 core-s, 0.25 core-s a point. FAx1 alone is 56 % of it, because its direct runs with the other output loaded apart and its long windows cost about twice a point of any other cell.

## Output-current measures

Since commit c2eedda every output reaches its load through a 0 V source, and every arc point runs ten more measures on its current (integral, integral of the square, greatest and least value, and the value at the end of each half window). To compare like with like, a script outside the project ran the same 98 FAx1_R points (SN and CON from A with B=1 and CI=0, the shipped index) with the deck before and after the change, both at once from empty caches on the shared machine, twice with the order of start swapped. They took 37.1 and 38.4 core-s, then 32.3 and 33.0 core-s, so a point costs 2 % to 3 % more. No table value of those points moved by more than 0.001 %, and on INVx8_R's written grid the largest change was 0.17 % (rise_transition at 10 ps and 0.36 fF, 0.008 ps).

`jamlimit run --set library --jobs 4` at commit cd475df, beside the other helpers' runs, simulated the thirteen cell-flavours outside the sample in 2,008 core-s (FAx1_L and FAx1_SL 506 and 505 core-s), and took the sample's five from the cache of the sample build at commit c2eedda. The FAx1 sessions cost less than at commit d8f6245 above, so the machine's load hides the added 2 % to 3 % there.

## CharLib beside us

`jamlimit peer --set sample --jobs 2` at commit 2f8843c ran CharLib 1.0.0 on INVx8_R over its 7 by 7 base grid, and then our own base grid of the same cell from an empty cache, one after the other in the same worker. CharLib keeps no cache, so each of its runs is cold. Two library builds of other branches, seven workers in all, shared the machine, and the load average was 9.2 before and 9.6 after on 8 cores.

| simulator | simulated edges | wall s | core-s | wall s per edge | core-s per edge |
|---|---|---|---|---|---|
| CharLib, shared libngspice | 98 (and one AC run) | 14.8 | 14.7 | 0.151 | 0.150 |
| ours, `decks/arc.sp` | 98 (49 points) | 7.5 | 7.3 | 0.076 | 0.074 |

CharLib took 1.98 times our wall time and 2.02 times our core-seconds per simulated edge. CharLib starts one simulation per edge, without KLU, and its stop time is 10,000 times the slew, cut short by ngspice's `autostop` once both measures are done. Our session runs both edges of a point in one transient with KLU and a window sized from the shipped tables. Our core-seconds are ngspice's alone, while CharLib's are those of its whole process, in which libngspice runs beside PySpice's deck writing and vector reading. CharLib failed after its runs, so these figures time its simulations and not a finished library. The same command at commit a36e765, at a load average of 19 beside this branch's own library build, gave 1.88 times our core-seconds per edge but 0.61 times our wall time, because our session got about a quarter of a core (34.3 s of wall time for 8.5 core-s). Under load only the core-seconds compare.

## Flip-flops

A flip-flop point is one transient of `decks/dff.sp` with two active clock edges, one for each QN edge, and the state set by `.ic` (the README's section on flip-flops). Its cost is set by two rules that the combinational arcs do not need.

- The maximum step is the output's, as in `decks/arc.sp`, capped at a quarter of the fastest output transition of the shipped table (about 4.5 ps at TT). The cap was chosen with a script outside the project that rendered the bench's points and ran each deck alone, on the 7 shipped CLK slews and 9 loads up to 184.32 fF. With the output's step alone, 17, 16, 11 and 17 of the 63 points of DFFHQNx1_R, DFFLQNx1_R, DFFHQNx1_SL and DFFLQNx1_SL aborted ("timestep too small" at the gate of the clock's input inverter, mostly during QN's slow edge), and a half step still lost 11 on DFFHQNx1_R. With the cap none of the 63 points of any of the six cell-flavours aborted. The cap about doubles the cost of a heavy-load point.
- D's ramp ends half a ramp before the clock's idle edge starts. With the two ramps joined end to start, DFFLQNx1_SL at 5 ps and 0.72 fF aborted exactly at the clock's first breakpoint in the first library build of this issue, because D's last breakpoint lay a rounding from it, and three changes of step and six of ngspice's tolerances did not cure it.

Setting the state by `.ic` instead of a set-up clock cycle saves 40 % of the time points (README, section Flip-flops). `test_clock_to_qn_against_a_hand_written_cycle` holds the bench to a deck with a fixed 0.5 ps step and a set-up cycle within 1 %, and in a check during the work the bench's delays at five points moved by at most 0.08 % with a ten times finer step and by at most 0.08 % with four times the lead of D before the second edge.

`jamlimit run --set sample --only DFFHQNx1_ASAP7_75t_R --jobs 2 --build /tmp/i22/cold` at commit 0d42d48, from an empty cache on this machine beside other work, simulated 109 points in 99.7 core-s and took 1 min 51 s. The 109 points are the 49 of the base grid, 2 I_sat runs, 6 bracketing runs and 1 direct run at the limit, 7 at the load below the grid, 42 refinement midpoints and 2 capacitance runs. The final midpoint check asked for the same 42 midpoints again, which the run counted as repeats, because no interval was split.

`jamlimit run --set library --jobs 2` with the same bench (code of commit 0d42d48) simulated the six flip-flop jobs afresh and took the other cells from the cache, in 6 min 11 s of wall time. The I_sat and capacitance points of each job (4) came from an earlier build, because their decks did not change.

| cell | R points | R core-s | L points | L core-s | SL points | SL core-s |
|---|---|---|---|---|---|---|
| DFFHQNx1 | 105 | 84.4 | 105 | 89.7 | 118 | 104.9 |
| DFFLQNx1 | 105 | 92.6 | 105 | 100.8 | 118 | 116.9 |

The SL jobs have 13 more points, because their limit lies past the shipped 46.08 fF and the load axis gains a column. A flip-flop point costs about 0.85 core-s, three times a combinational point, and one flip-flop job about 100 core-s.

`jamlimit run --set sample --jobs 2 --build /tmp/i22/coldsample` at commit 50cb143, from an empty cache beside other work on this machine, took 7 min 19 s of wall time and 772 core-s. The flip-flop's job started first beside FAx1_R's, and the second worker then ran the other four cells.

| cell | points | core-s |
|---|---|---|
| DFFHQNx1_R | 109 | 89.7 |
| XOR2xp5_SL | 610 | 100.3 |
| AOI22xp5_L | 1303 | 107.0 |
| BUFx4f_R | 134 | 22.8 |
| INVx8_R | 247 | 36.8 |
| FAx1_R | 1245 | 415.6 |

The second worker's jobs add up to 357 core-s against FAx1_R's 416, so on two workers FAx1_R still sets the wall time of the characterisation and the flip-flop adds none to it. `make test` and `.ci/run` were not run here, so the CI time of the whole sequence with the flip-flop is not measured.

## Corners

The FF and SS jobs use the same time step rule, window and refinement as TT, and no corner needed a change. In the library build below every point gave a measure, and every table met the refinement bound within its two rounds. One DC operating point needed a deck change: the I_sat point of FAx1_R at FF (0 C) with SN held high against its pull-down did not converge under KLU within the default 100 Newton iterations, and the gmin and source stepping that follow failed too, so that job crashed. `decks/isat.sp` now allows 500 iterations. A limit of 150 was already enough for this point, which then gives 67.0614 µA, the same current as the sparse solver with the default limit (`tests/test_measure.py` holds it).

`jamlimit run --set corners --jobs 2` at commit d2b98db, from a cache that held no FF or SS point, ran beside the library build of the same commit on a loaded machine and took 157 s of wall time. The later isat change adds no point to it.

| job | points | core-s | core-s a point |
|---|---|---|---|
| INVx8_R ff | 247 | 46.7 | 0.19 |
| INVx8_R ss | 278 | 46.4 | 0.17 |
| XOR2xp5_SL ff | 666 | 87.0 | 0.13 |
| XOR2xp5_SL ss | 614 | 78.1 | 0.13 |
| corner sample | 1,805 | 258.2 | 0.14 |

The point counts lie within 12 % of the same cells at TT in the sample table above (247 and 610), and the cost a point is no higher. `signoff run signoff/corners.toml` took 132 s beside the same build, 121 s of it in the five planted faults. At commit d3d754f, on a busier machine, the faults alone took 199 s.

`jamlimit run --set library --jobs 3` at commit d2b98db took 52 minutes of wall time on a machine shared with other work (load average 7 to 19 on eight cores). Its cache held the sample's TT points, part of the library's TT points and the corner sample, and FAx1_R at FF crashed at the I_sat point above after its 882 base-grid points (361 core-s). A second run at commit cbd699c, with the isat change, simulated the remaining 237 points of FAx1_R at FF in 107.5 core-s and the changed I_sat points of the other jobs, in 3 minutes. The cost of each corner from a cold cache is the sum of these runs and the corner sample.

| corner | jobs | points | core-s | FAx1 share of core-s |
|---|---|---|---|---|
| ff | 18 | 14,113 | 2,649 | 52 % |
| ss | 18 | 13,457 | 2,456 | 54 % |

Both corners cost less than the 3,581 core-s of the TT library at commit d8f6245, with point counts of the same order (14,097 at TT). FAx1_R at FF has fewer points than at the other corners (1,119 against 1,245), because its 320 ps limit makes the extended load axis short.
