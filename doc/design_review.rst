Design review
=============

The findings below come from the design review of the plan, which looked at ordinary operation, at limits and errors, and at budgets. We keep each finding here with what covers it in this repository. A finding whose part is not built yet waits for it, and that part stands on ``signoff/pending``.

Findings R1 to R13
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Yosys ``abc -liberty`` refuses a library of one or two cell classes and asserts on XOR, AOI22 and majority functions with this cell set.
     - high
     - Map with all libraries of a flavour and corner read together, one Yosys method per function (``extract`` on pattern modules for FAx1, AOI22xp5 and MAJIxp5, ``chtype`` of ``$_NOT_`` and ``$_XOR_``, ``insbuf`` for the buffer), then a SAT equivalence proof against the cells' Liberty functions.
     - ``jamlimit map`` in CI on the sample; ``tests/test_mapping.py``
   * - R2
     - No drain of INVx8 sits on Y, so a resistor placed by drain lands nowhere.
     - high
     - Output-stage devices are found through the output pin's ``PM_`` instance, and the source is the channel terminal traced to a rail.
     - ``tests/test_kit.py`` (INVx8 and BUFx4f output stages); ``tests/test_resistance.py``: the source resistor lowers I_sat on INVx8_R (Y) and FAx1_R (CON and SN), the copy differs from the prepared netlist only by the resistors and their nodes and each moved terminal is the rail side of an output-stage device, and INVx8_R with the same resistors placed by hand in its VSS and VDD lines gives the same I_sat within 0.1 % and the same delay shifts within 2 %, where a doubled resistor or one on the drain side moves I_sat by more than 2 %; ``jamlimit explain`` in CI on the sample
   * - R3
     - The written tables hold ngspice values, so signoff ``reference`` never judges the fitted model.
     - medium
     - The fitted model is evaluated at every grid point of the kit's table of the same arc, with a 25 % median gate per flavour and corner.
     - ``jamlimit:model_kit`` verdict and, per pin, the writer leaving out a pin whose median misses; histograms per flavour in ``build/<set>/reports/``; ``tests/test_verdicts.py``, ``tests/test_report.py`` (bound both sides, one point by hand, missing kit table and NaN fit)
   * - R4
     - SIMPLE outputs follow the 4000 ps default, so their limits lie far past the shipped load axis.
     - high
     - A final pass extends each load axis to the pin's max_capacitance, and the writer refuses a shorter table.
     - ``tests/test_liberty.py`` (short table refused), ``tests/test_window.py`` (axis extension and a window that cuts a transition); signoff ``arcs`` on XOR2xp5_SL and FAx1_R in the sample, whose load axes run to about 320 fF
   * - R5
     - A check that cannot run either stops CI before signoff or passes silently.
     - high
     - Own verdicts in ``build/<set>/verdicts.json``, own pending rows under ``jamlimit``, and ``make test`` runs every step and fails at the end.
     - ``tests/test_verdicts.py``
   * - R6
     - A lost rise edge drops out of the least load and writes a limit that the rise transition exceeds.
     - high
     - The least is taken over every state and both edges, a missing one fails the pin, and every state is run at the limit.
     - ``tests/test_limits.py`` (missing edge, both orders); fault ``greatest_load_over_arcs``
   * - R7
     - The wire study judged the far end against the driver's 4000 ps instead of the receiver's 320 ps.
     - medium
     - The far-end limit is the least of the driver's and receiver's max_transition, read per file.
     - ``tests/test_wire.py`` (``test_far_end_limit_takes_the_receiver_under_a_default_driver`` on a SIMPLE cell at TT, and ``test_far_end_limit_takes_the_least_in_both_orders``, where each file carries a smaller decoy on the pin that must not be read); ``jamlimit:wire`` verdicts per cell, output pin and layer, whose records name the limit, the pin and file it came from and which side set it. In ``jamlimit wire --set sample`` at commit 671cabb, XOR2xp5_SL and FAx1_R are limited by their receivers' 320 ps against their outputs' 4000 ps default, and XOR2xp5_SL's longest M2 wire is 93 µm with one XOR2xp5_SL input, and nothing else, at its far end.
   * - R8
     - ``setRC.tcl`` states no unit, and a wrong reading scales every wire.
     - medium
     - Units come from the Liberty header, with a hand-calculated case (100 µm of M2 is 4.62 kΩ and 18.5 fF).
     - ``tests/test_paths.py`` (``test_layer_rc_in_the_liberty_units``) and ``tests/test_wire.py``: ``test_layer_by_hand`` (4623.11 Ω and 18.4542 fF), ``test_unknown_liberty_unit_fails``, ``test_missing_setrc_fails``, ``test_setrc_without_the_layer_fails``, ``test_layer_outside_the_study_fails`` (M1 is left out, its capacitance being a placeholder), and ``test_wire_as_spef_read_by_opensta``, whose SPEF net carries the same 18.4542 fF and 4.62311 kΩ
   * - R9
     - A fixed 1 ps step makes one FAx1 session longer than CI.
     - high
     - Each window is sized from the expected delay and transition, and a point whose output has not settled in its window fails. The maximum step is the faster expected output transition of the point over 20 (a thousandth of the window before), chosen against a tight reference in ``doc/performance.md``.
     - ``tests/test_window.py``; ``tests/test_stepcheck.py`` (three points against the tight reference) and ``make check-step`` (the full grids); points and core-seconds printed per cell
   * - R10
     - The rvt-for-slvt fault trips the flavour guard, which signoff does not count as a catch.
     - high
     - The guard stays, and the fault is registered as a command on the kit test of an SL cell.
     - fault ``rvt_card_for_slvt``, caught by ``make check-kit`` (``test_sl_cell_passes_flavour_guard`` prints the guard's message) in signoff ``faults``
   * - R11
     - ``reset`` frees nothing, so a session grows by every plot it keeps.
     - medium
     - Each point saves only its measured vectors and the loop runs ``destroy all`` after its measures.
     - peak session memory printed per cell, from ngspice's own ``rusage space`` (``tests/test_spice.py`` holds it under 60 MB; twelve FAx1 points held 13 MB resident, the same as one)
   * - R12
     - CharLib starts one ngspice run per point without KLU.
     - medium
     - CharLib runs on INVx8_R over the base grid only in CI.
     - ``jamlimit peer`` in CI on INVx8_R over its base grid, with CharLib's simulation count, wall time and seconds per simulated edge beside ours in ``reports/peer.md``; ``--set library`` runs every cell outside CI
   * - R13
     - One FAx1 session sets the sample's cost.
     - medium
     - The sample is INVx8_R, BUFx4f_R, XOR2xp5_SL, AOI22xp5_L and FAx1_R. Jobs start longest first, so the FAx1 session starts at once.
     - points, core-seconds and peak session memory printed per cell; CI time in the closing note of the issue that changes it

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - failing case
     - state here
   * - 1
     - FAx1's SN is characterised with CON at the same load, so SN is never run with CON at its own limit.
     - Built. Each state of SN and CON is also run with the other output unloaded and at its own max_capacitance (``jamlimit:other_load`` verdicts). SN is gated directly by the CON net, so its delay follows the load on CON, which an equal-load NLDM table cannot hold. NLDM could carry it only through timing groups related to the CON output, and OpenSTA reads such a group with a warning (Warning 1212, timing group from output port). FAx1 is therefore left out of every library, and the findings report gives the measured errors. The rows that stand are ``jamlimit:other_load:FAx1_ASAP7_75t_*/tt``, ``jamlimit:library:FAx1_ASAP7_75t_*``, and signoff's ``sample:liberty:FAx1_ASAP7_75t_R/tt/present`` and ``library:liberty:FAx1_ASAP7_75t_R/tt/present`` with its L and SL rows.
   * - 2
     - r_t = V_d/I_sat comes from the 50 % delay, while Sakurai's formula needs a 90 % resistance.
     - Built, first with the fix of R18 in the design review's second round, which R21 below reverses. The drive model's r_t = V_d/I_sat is a 50 % slope, so the first build used the linear driver with the same 50 % slope, r_t/ln 2, and the model's intrinsic term, with r_90 (fitted on the cell's far-end 90 % crossings against the lumped loads of the shipped index, slope over 2.21, with its own intercept) reported beside it. ``test_plain_resistor_driver_is_recovered`` fits the drive model to a 1 kΩ resistor's 50 % delays and recovers 1.000 kΩ within 1 %, and the same runs give r_90 = ln 10/2.21 kΩ. Both predictions are compared with the transistor-level cell driving the ladder in ``build/<set>/reports/wire.md``, with no pass mark. In ``jamlimit wire --set library`` at commit 671cabb, over 756 runs of the cells into the ladder, r_t/ln 2 with the model's intrinsic term predicts the far end's 90 % crossing late by a median of 26.5 % (−4.9 % to +55.0 %), and r_90 with its own intercept late by 5.7 % (−0.9 % to +19.1 %). ``jamlimit:study:wire`` has left the pending list.
   * - 3
     - The accuracy gate on points the fit never saw had no bound.
     - Built. The bound on points that a model never saw is the worst error, 5 % or 2 ps, and it is met where a model is used (jamlimit architecture, Checks and who makes them). Every refinement midpoint of a written table must lie within 2.5 % or 1 ps of bilinear interpolation, or the table is left out (``jamlimit:refine``), and the limit model must lie within 5 % or 2 ps of the direct run at each limit (``jamlimit:limits``). No written table value comes from the drive model. Its median error on the refinement midpoints inside the base grid is an own gate of 25 % per arc state, kind and output edge (``jamlimit:unseen`` verdicts), and a miss fails CI. Its error against the kit over the whole grid is the claim's own figure, a median per flavour and corner, and the summary gives the worst per arc state and edge beside it. Midpoints on load axes extended past the base grid lie outside the fitted range, so their error is reported apart and gates nothing.
   * - 4
     - A related pin whose slowest state is left out gets an unconditional group that is too fast.
     - Built. The writer refuses the cell when any state of a pin has a failed, missing or missed table, so the cell is left out and listed (``tests/test_liberty.py``, slowest state missing in both positions).

Receiver capacitance for timed paths (R19)
------------------------------------------

OpenSTA with NLDM tables takes one capacitance per input pin and edge, and uses it both for the driver's delay and for the driver's slew and max_capacitance check. The whole-swing charge suits the slew and the limit, while the charge up to the input's 50 % crossing suits the delay, and a Miller-heavy input draws much of its charge after that point (INVx8_R A: 4.54 fF over the swing, 3.33 fF to 50 % at 40 ps). With whole-swing values the timed paths ran up to 14 % slow in OpenSTA.

Until R27 below we wrote each input pin's ``rise_capacitance`` and ``fall_capacitance`` as the mean of the two charges, each taken per volt of the swing that it covers, at the middle slew of the pin's index and the first load, in the same ``capacitance.sp`` run. ``capacitance`` is the mean of the two edges. The trials below used the sample libraries of one build, with only the pin capacitances changed, against the same ngspice paths (``sta/paths.tcl`` and ``jamlimit/paths.py``, default delay calculator). The worst error is over the gated paths p1 to p6 and both input edges, and the last column says whether OpenSTA flags the over-limit net (AOI22xp5_L driving five INVx8_R at the largest index slew, 370 ps in ngspice against 320 ps).

.. list-table::
   :header-rows: 1
   :widths: 40 25 15 20

   * - pin capacitance
     - worst path error
     - p3 (rise / fall input)
     - over-limit net flagged
   * - whole swing
     - +14.1 % (p3)
     - +14.1 % / +11.1 %
     - yes
   * - 0.90 of whole swing
     - +8.4 % (p4)
     - +5.3 % / +2.3 %
     - yes
   * - 0.85 of whole swing
     - +7.3 % (p4)
     - +1.0 % / −2.1 %
     - yes
   * - 0.80 of whole swing
     - −6.6 % (p3)
     - −3.4 % / −6.6 %
     - no (18.16 fF against 18.36 fF)
   * - 0.75 of whole swing
     - −11.1 % (p3)
     - −7.9 % / −11.1 %
     - no
   * - 0.70 of whole swing
     - −15.6 % (p3)
     - −12.3 % / −15.6 %
     - no
   * - mean of the two charges, at the middle index slew (chosen)
     - +8.4 % (p4)
     - +2.7 % / −0.6 %
     - yes
   * - the same at 160 ps
     - +8.7 % (p4)
     - +4.0 % / +1.1 %
     - yes
   * - the same at 320 ps
     - +8.9 % (p4)
     - +4.6 % / +1.9 %
     - yes

The mean lies between 0.86 and 1.04 of the whole-swing charge over the sample's input pins (INVx8_R A 0.87, BUFx4f_R A 0.86, XOR2xp5_SL A 0.96 and B 0.93 falling and 1.04 rising, AOI22xp5_L 0.87 to 0.96, FAx1_R 0.93 to 0.99), so signoff's capacitance comparison (within 1.35 of the whole-swing charge) still holds. The choice was made on this path set, so the path set is not held out from it. Its margin is narrow on both sides: below about 0.81 of the whole swing the over-limit net is no longer flagged, and the wired path p4 stays the worst at about +8.4 %, most of it from OpenSTA's slew merging at the XOR2xp5_SL output (see the findings report). OpenSTA's ``-violators`` form of ``report_check_types`` drops a violation of under 1 fF, so the path check reads the full report. The trials at 0.85 and 0.80 were judged on the full report.

Also tried and not taken, from the probes that opened this work (OpenSTA 3.1.0, libraries of commit 79dd0b1): the charge to the 50 % crossing alone (delays within 10 %, but the over-limit net read 16.7 fF and 245 ps and was not flagged), a charge over 10 % to 90 % of the input at 40 ps (p4 +10.7 %), and CCS output-current tables with ``receiver_capacitance`` groups (p3 +14.2 % / +11.3 % with ``ccs_ceff``, because this OpenSTA reads the receiver groups but uses the pin capacitance; ``report_dcalc`` with a SPEF crashed).

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - covered by
   * - R14
     - Charge to 50 % depends on the slew at which it is taken, and a slow driver into fan-out runs fast with it.
     - p3 and p3s (AOI22xp5_L into four INVx8_R at 40 ps and at the largest index slew) in the timed-path gate, not judged while INVx8_R is left out (R27); the fan-out family members into BUFx4f_R, all at the largest index slew
   * - R15
     - With charge to 50 % the fan-out net over its limit is not flagged.
     - the over-limit case (five INVx8_R at the largest index slew), whose check is that OpenSTA flags the net, and the fan-out family of R27; with INVx8_R left out only the family members into BUFx4f_R are judged; ``tests/test_paths.py`` (unflagged net over its limit fails, bounds just past 5 % and 2 ps)
   * - R19
     - Whole-swing pin capacitance puts the timed paths up to 14 % slow in OpenSTA.
     - the written capacitance of R27, which replaced the mean; the timed-path gate in CI, ``jamlimit:paths`` verdicts

Fan-out nets and the written input capacitance (R27)
----------------------------------------------------

The review at commit 34fa060 found a net outside the path set on which the flag rule of R15 failed. BUFx4f_R drives 35 INVx8_R inputs at the largest index slew (320 ps), and ngspice gives 368.3 ps on the rising net against a max_transition of 320 ps. The capacitances written under R19 sum to 137.9 fF against a max_capacitance of 139.33 fF, OpenSTA computes 316 ps, and nothing is flagged.

The path bench now holds a fan-out family. Each written cell of the sample drives INVx8_R A, the most Miller-heavy input of the sample, and BUFx4f_R A at the largest index slew, with 1 fF on every receiver output. The driver takes the state that limits its max_capacitance. For each pair we found by bisection the count at which ngspice first puts the driven net more than 5 % or 2 ps over its max_transition, and the family holds one receiver fewer, that count and one more, plus the review case of 35. Each member is judged by the delay bound and the flag rule of the gate. It also fails when ngspice no longer puts its net over the limit at the count or above, or puts it over below, so a change that moves the crossing is seen.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - driver
     - into INVx8_R A
     - into BUFx4f_R A
   * - INVx8_R A
     - 52
     - 229
   * - BUFx4f_R A
     - 32
     - 144
   * - XOR2xp5_SL A (B=1)
     - 5
     - 23
   * - AOI22xp5_L B1 (A1=0, A2=1, B2=1)
     - 5
     - 19

One ngspice run of BUFx4f_R into 35 separate INVx8_R took 99 s, and the family needs up to 230 receivers. Alike receivers therefore run as one instance of a copy of the netlist in which every device, resistor and capacitor carries ``m`` (ngspice's own ``m`` on a subcircuit call does not reach the OSDI devices), and the same run took 6 s. OpenSTA still sees every receiver. The current tolerance of such a deck is 10 pA times the largest count, because at 10 pA the operating point of 50 INVx8_R copies failed gmin and source stepping and the run took 248 s instead of about 7 s. Four INVx8_R receivers as separate instances and as one scaled instance agree within 0.1 % in delay and slew, and p3 and p6 kept every printed digit.

We measured OpenSTA's reading of the ranges on INVx8_R A with ``rise_capacitance : 4.0`` and ``rise_capacitance_range (3.0, 5.0)``. ``report_net`` gives 3.0 to 5.0 fF, max analysis times the driver at 5.0 fF and min analysis at 3.0 fF, in either order of the two attributes, and the plain value is not used. In max analysis a range therefore acts as its upper value.

The rules below were tried with trial libraries, which are the sample libraries of one build with only the input pins' ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` changed, from the charges in the job records. Each was timed on the whole bench (p1 to p10, the over-limit case and the family) with all four cells written, in max analysis as the gate reads it, and in min analysis beside it. Shares are of the whole-swing charge. The worst unflagged net is the one furthest over its limit in ngspice, out of the 18 nets that ngspice puts over.

.. list-table::
   :header-rows: 1
   :widths: 30 20 14 22 14

   * - rule
     - worst path error, max analysis
     - p3 (rise / fall input)
     - worst unflagged net
     - worst path error, min analysis
   * - mean of the charge to 50 % and the whole swing (R19)
     - +8.4 % (p4)
     - +2.7 % / −0.6 %
     - BUFx4f_R into 35 INVx8_R, +15.1 % over; 14 nets
     - −8.2 %
   * - charge to the 50 % crossing
     - −15.7 %
     - −8.9 % / −12.6 %
     - XOR2xp5_SL into 6 INVx8_R, +21.4 %; 17 nets
     - −18.1 %
   * - 0.90 of the whole swing
     - +8.5 % (p4)
     - +5.4 % / +2.3 %
     - XOR2xp5_SL into 24 BUFx4f_R, +11.5 %; 13 nets
     - −6.3 %
   * - 0.95
     - +9.7 % (p3)
     - +9.7 % / +6.7 %
     - XOR2xp5_SL into 23 BUFx4f_R, +8.0 %; 9 nets
     - +9.5 %
   * - 0.97
     - +11.5 % (p3)
     - +11.5 % / +8.5 %
     - AOI22xp5_L into 19 BUFx4f_R, +6.2 %; 4 nets
     - +11.2 %
   * - 0.98
     - +12.3 % (p3)
     - +12.3 % / +9.3 %
     - INVx8_R into 230 BUFx4f_R, +5.5 %; 2 nets
     - +12.1 %
   * - whole swing
     - +14.1 % (p3), 12 edges over 10 %
     - +14.1 % / +11.1 %
     - none
     - +13.9 %
   * - whole swing, ranges (charge to 50 %, whole swing) as the kit writes them
     - as the whole swing
     - as the whole swing
     - none
     - −18.1 %, 41 edges over 10 %
   * - whole swing, ranges (mean, whole swing)
     - as the whole swing
     - as the whole swing
     - none
     - −8.2 %
   * - rising the mean, falling the whole swing
     - +14.1 % (p3)
     - +14.1 % / −0.6 %
     - XOR2xp5_SL into 24 BUFx4f_R, +11.5 %; 4 nets
     - +13.9 %
   * - rising 0.975, falling the mean
     - +9.9 % (p4)
     - +2.7 % / +8.9 %
     - BUFx4f_R into 144 BUFx4f_R, +5.6 %; 3 nets
     - −8.2 %
   * - rising the whole swing, falling the mean
     - +11.1 % (p3), +10.3 % (p4)
     - +2.7 % / +11.1 %
     - none
     - +8.6 %
   * - rising the whole swing, falling the charge to 50 %
     - −14.1 %, 11 edges over 10 %
     - −8.9 % / +11.1 %
     - none
     - −18.1 %
   * - rising the whole swing, falling 0.90
     - +11.1 % (p3 only)
     - +5.4 % / +11.1 %
     - none
     - +8.6 %
   * - rising the whole swing, falling 0.85 (chosen)
     - +11.1 % (p3 only)
     - +1.0 % / +11.1 %
     - none
     - −9.1 %
   * - rising the whole swing, falling 0.80
     - +11.1 % (p3 only)
     - −3.4 % / +11.1 %
     - none
     - −12.7 %

No rule meets both. Every net that ngspice puts over its limit is over where its receiver inputs rise, which is the edge that sets every max_capacitance of the sample, and OpenSTA flags it through max_capacitance or max_slew on that edge. Only the whole-swing charge on the rising input flags all 18. Its least margin is 0.09 % (OpenSTA's 320.3 ps on INVx8_R driving 229 BUFx4f_R), and at 0.98 that net and the one of 230 are missed. The falling input serves the delay. With the whole swing rising the bench holds for falling shares from 0.80 to 0.90, p4 misses above (+10.0 % at 0.925, +10.3 % at the mean), and XOR2xp5_SL into five and six INVx8_R misses below (−10.3 % and −10.7 % at 0.78).

We also moved one pin at a time, with every other pin at the whole swing rising and the mean falling. INVx8_R A flags every net into INVx8_R from 0.97 of its whole swing (at 0.96 INVx8_R driving 52 INVx8_R, 338.9 ps, is missed), and p3 holds only up to 0.985 (+9.8 % there, +10.2 % at 0.99, +11.1 % at the whole swing). BUFx4f_R A flags every net only from 0.997 (at 0.995 INVx8_R driving 229 BUFx4f_R is missed), while p4 holds it only up to 0.975 (+10.0 % at 0.98). With one rule for every pin the two windows do not meet.

We write ``rise_capacitance`` as the whole-swing charge and ``fall_capacitance`` as 0.85 of it, the middle of the falling window, and ``capacitance`` as their mean. This flags every over net and holds every path but p3 with its falling input, +11.1 % in OpenSTA, which is INVx8_R A's rising value. A value of INVx8_R A between 0.97 and 0.985 of its whole swing would pass this bench, but it would be one pin's value chosen on the bench with under 1.5 % of its capacitance to spare on either side, so we did not take it. INVx8_R A is a model miss, and INVx8_R is left out of the written library with its measured errors (``characterise.CAPACITANCE_MISSES`` and the pending rows). Only INVx8_R was timed on the bench. INVx8 L and SL are written under the same rule without a check of this kind.

With INVx8_R left out, every path through it is not judged. Paths p8, p9 and p10 are p1, p4 and p5 with BUFx4f_R in place of INVx8_R, so that XOR2xp5_SL and AOI22xp5_L still receive on judged paths and a wired path is still judged. In ``jamlimit paths --set sample`` at commit c5790b2 the gate judged 13 paths in both edges and passed. The worst error is +9.1 % (p6, falling input), 0.9 % inside the bound, and the least flag margin is 2.45 % (BUFx4f_R driving 144 BUFx4f_R). The trials were made by a script outside the repository on the bench of commit c7376fd, which these figures share.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - covered by
   * - R27
     - A fan-out net into Miller-heavy inputs at the largest index slew is 5 % to 15 % over max_transition in ngspice, and OpenSTA flags nothing.
     - the fan-out family in the timed-path gate in CI (``jamlimit:paths`` verdicts); the written capacitance above; ``tests/test_paths.py`` (family counts and the bracket in both directions, parallel receivers against separate ones within 0.1 %, netlists that cannot be scaled refused); ``tests/test_measure.py`` (a Miller input by hand: 3.0 fF rising and 2.55 fF falling, unequal charges in both orders, a listed pin carries its miss); ``tests/test_liberty.py`` (a pin with a capacitance miss refuses its cell); INVx8_R left out under its pending rows


Series resistance at the judged point (R20)
-------------------------------------------

The series-resistance study predicts each delay shift through the extrinsic term, C_L·V_d·(1/I_sat(R_s) − 1/I_sat(0)). It took V_d from the delay fit over the whole base grid, which has no cross term of slew and load, so at the judged point it judged the fit's coarseness more than the claim. V_d is now the load slope of the delay at the judged slew and load times I_sat(0). The slope comes from two runs without R_s at 0.5 and 1.5 times the judged load, at the same slew and in the same window and time step as the runs with and without R_s. The limit stage's local refit is not used, because it refits the transition model at the largest index slew, while the study judges delays at the middle index slew. I_sat stays the DC current of ``isat.sp``. Beside each case the report gives the whole-grid prediction and the ratio of the DC I_sat drop to the drop of the current averaged over the output's swing (the lumped load's charge between the output's 10 % and 90 % crossings over the time between them).

On INVx8_R Y at 40 ps and 227.0 fF the local V_d is 0.390 V (rise) and 0.370 V (fall), against 0.429 V and 0.416 V over the whole grid. At drop 0.22 the fall shift is predicted at 47.80 ps against 46.80 ps measured (+2.1 %), where the whole-grid V_d gives 53.72 ps (+14.8 %). The rise shift is predicted at 62.87 ps against 58.58 ps (+7.3 %), with a drop ratio of 1.068 (DC I_sat down 34.7 %, swing current down 32.5 %). These figures come from ``jamlimit explain --set sample`` at commit eabeeb0.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - R20
     - The whole-grid V_d put most of the study's misses at +6 % to +18 %, so the study judged the fit and not the extrinsic term.
     - Predict with the local load slope at the judged slew and load times I_sat(0), and report the whole-grid prediction and the drop ratio beside each case.
     - ``tests/test_resistance.py``: ``test_local_slope_and_shift_by_hand`` (INVx8_R Y fall at 227.03 fF: 98.68 ps over 227.03 fF is 0.4347 ps/fF, times 0.8517 mA is 0.3702 V, and the shift at 0.5738 mA is 47.80 ps), ``test_local_slope_matches_a_deck_written_by_hand`` (the study's runs at 23.04 and 69.12 fF against a deck of our own, within 0.5 %), ``test_case_is_judged_on_the_local_slope`` and ``test_case_without_a_local_slope_fails``; ``jamlimit explain`` on the sample in CI and on the library, with its misses on ``signoff/pending``

Wire driver (R21)
-----------------

R18 took r_t/ln 2 as the cell's linear driver in Sakurai's formula, because a plain 1 kΩ resistor is recovered exactly that way. A transistor is no linear resistor. Its far end's 90 % load slope is a smaller multiple of its 50 % slope than a resistor's 2.21/ln 2 = 3.19, so r_t/ln 2 overstates the driver and puts the far end late. The cell's prediction is therefore r_90 with its own intercept, and r_t/ln 2 with the model's intrinsic term is reported beside it as the thesis's direct reading. The wire report lists r_90 first, with the slope ratio 2.21·r_90/r_t of every output edge.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - covered by
   * - R21
     - r_t/ln 2 predicts the cells' far-end 90 % crossing late by a median of 26.5 % (−4.9 % to +55.0 %) over the library's 756 wire runs, against 5.7 % (−0.9 % to +19.1 %) for r_90. In ``jamlimit wire --set library`` at commit 5315046 the slope ratio 2.21·r_90/r_t is 2.03 to 2.54 over the 42 output edges, median 2.27 (INVx8_R 2.25 rising and 2.11 falling, with r_t from the whole-grid fit).
     - ``tests/test_wire.py``: ``test_slope_ratio_of_a_resistor_and_of_a_transistor`` (a resistor gives 3.188, a slope ratio of 2.37 is read back), ``test_report_holds_every_section_and_names_its_runs`` and ``test_summary_gives_both_predictions_r90_first`` (r_90 ahead of r_t/ln 2 in the report and the printed summary); ``test_plain_resistor_driver_is_recovered`` still holds the conversion on a resistor

Flip-flops (R22 to R26)
-----------------------

The fourth review worked the flip-flop section of the plan with its own ngspice runs before any of it was built. This issue builds the clock-to-QN arcs, the pin capacitances and QN's limit. Setup, hold and pulse width follow in the next issue, and the findings about them wait for it under ``jamlimit:seq:constraints``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R22
     - One flip-flop at one corner has 224 bisected points, more than 6,000 transients with refinement, up to 2.4 hours in one session.
     - high
     - The state is set by ``.ic`` on the gate net of QN's output stage, which took 40 % fewer time points than a set-up clock cycle on the two corner points tried, and the step follows the output transition with a cap from the latch's own speed. DFFHQNx1_R joins the sample and its job starts first. The constraint searches, with their secant steps and no refinement by default, are not built yet.
     - ``tests/test_sequential.py`` (``test_state_by_ic_takes_fewer_time_points_than_a_set_up_cycle``); points and core-seconds of each flip-flop job in ``doc/performance.md``
   * - R23
     - Signoff's "disturbed 30 % short" gives more margin for a negative constraint.
     - medium
     - Waits for the constraints. Signoff notes that the written flip-flop leaves out setup and hold of D.
     - ``jamlimit:seq:constraints``
   * - R24
     - Near zero the 30 % band is smaller than the criterion's spread.
     - medium
     - Waits for the constraints.
     - ``jamlimit:seq:constraints``
   * - R25
     - At FF the SIMPLE RVT lookup finds two names for one file.
     - medium
     - Part of the corners' issue, not of this one.
     - the corners' issue
   * - R26
     - The operating point puts QN at VDD whatever D is, so a bench without a set-up step reads every D-low point as captured.
     - low
     - Every run sets QN low by ``.ic`` and checks QN before each edge, and a point whose QN is not at the set level fails with that reason. A run that ngspice aborts keeps its data up to the abort, so each point echoes the share of its window that it reached, and one short of its stop fails as aborted. The setup, hold and pulse-width benches of the next issue are to set their state the same way.
     - ``tests/test_sequential.py``: ``test_state_is_set_before_the_edge_with_d_low`` (DFFLQNx1_R with D low: QN is low before the edge with ``.ic`` and at VDD without it, and that point fails), ``test_aborted_run_fails_its_point`` (a loop with no stable state stops ngspice part way; the first edge's measures are found and the point still fails), ``test_clock_to_qn_against_a_hand_written_cycle`` (one clock cycle, then the edges, within 1 %)


Corners (R25)
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - covered by
   * - R25
     - At FF the lookup of the SIMPLE RVT file finds two names (``_211120`` is a symbolic link to ``_250407``, a later release with other template names), so XOR2xp5_R, MAJIxp5_R and FAx1_R cannot start.
     - Built. Files are matched by the file that their name reaches, the job record's ``shipped`` is that resolved path, and every template is read from the file's own header. ``tests/test_shipped.py``: a linked pair in a folder of its own gives one file, two real files of one corner fail with both names, the kit's lookup of XOR2xp5_R at FF gives the ``_250407`` file with ``delay_template_7x7``, and the three corners of R and L give the supplies, temperatures and ``default_max_transition`` of their headers (320 ps for SIMPLE RVT at FF, 4000 ps for the other SIMPLE files). The library build reads the three FF jobs of SIMPLE RVT from that file.
