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
     - ``tests/test_wire.py`` (``test_far_end_limit_takes_the_receiver_under_a_default_driver`` on a SIMPLE cell at TT, and ``test_far_end_limit_takes_the_least_in_both_orders``, where each file carries a smaller decoy on the pin that must not be read); ``jamlimit:wire`` verdicts per cell, output pin and layer, whose records name the limit, the pin and file it came from and which side set it. In ``jamlimit wire --set sample`` at commit 671cabb, XOR2xp5_SL and FAx1_R are limited by their receivers' 320 ps against their outputs' 4000 ps default, and XOR2xp5_SL's longest M2 wire is 93 µm.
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
     - waits for the peer comparison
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
     - Built, with the fix of R18 in the design review's second round. The drive model's r_t = V_d/I_sat is a 50 % slope, so the cell's prediction uses the linear driver with the same 50 % slope, r_t/ln 2, and the model's intrinsic term. r_90, fitted on the cell's far-end 90 % crossings against the lumped loads of the shipped index (slope over 2.21, with its own intercept), is reported beside it. ``test_plain_resistor_driver_is_recovered`` fits the drive model to a 1 kΩ resistor's 50 % delays and recovers 1.000 kΩ within 1 %, and the same runs give r_90 = ln 10/2.21 kΩ. Both predictions are compared with the transistor-level cell driving the ladder in ``build/<set>/reports/wire.md``, with no pass mark. In ``jamlimit wire --set library`` at commit 671cabb, over 756 runs of the cells into the ladder, r_t/ln 2 with the model's intrinsic term predicts the far end's 90 % crossing late by a median of 26.5 % (−4.9 % to +55.0 %), and r_90 with its own intercept late by 5.7 % (−0.9 % to +19.1 %). ``jamlimit:study:wire`` has left the pending list.
   * - 3
     - The accuracy gate on points the fit never saw had no bound.
     - Built. The bound on points that a model never saw is the worst error, 5 % or 2 ps, and it is met where a model is used (jamlimit architecture, Checks and who makes them). Every refinement midpoint of a written table must lie within 2.5 % or 1 ps of bilinear interpolation, or the table is left out (``jamlimit:refine``), and the limit model must lie within 5 % or 2 ps of the direct run at each limit (``jamlimit:limits``). No written table value comes from the drive model. Its median error on the refinement midpoints inside the base grid is an own gate of 25 % per arc state, kind and output edge (``jamlimit:unseen`` verdicts), and a miss fails CI. Its error against the kit over the whole grid is the claim's own figure, a median per flavour and corner, and the summary gives the worst per arc state and edge beside it. Midpoints on load axes extended past the base grid lie outside the fitted range, so their error is reported apart and gates nothing.
   * - 4
     - A related pin whose slowest state is left out gets an unconditional group that is too fast.
     - Built. The writer refuses the cell when any state of a pin has a failed, missing or missed table, so the cell is left out and listed (``tests/test_liberty.py``, slowest state missing in both positions).

Receiver capacitance for timed paths (R19)
------------------------------------------

OpenSTA with NLDM tables takes one capacitance per input pin and edge, and uses it both for the driver's delay and for the driver's slew and max_capacitance check. The whole-swing charge suits the slew and the limit, while the charge up to the input's 50 % crossing suits the delay, and a Miller-heavy input draws much of its charge after that point (INVx8_R A: 4.54 fF over the swing, 3.33 fF to 50 % at 40 ps). With whole-swing values the timed paths ran up to 14 % slow in OpenSTA.

We write each input pin's ``rise_capacitance`` and ``fall_capacitance`` as the mean of the two charges, each taken per volt of the swing that it covers, at the middle slew of the pin's index and the first load, in the same ``capacitance.sp`` run. ``capacitance`` is the mean of the two edges. The trials below used the sample libraries of one build, with only the pin capacitances changed, against the same ngspice paths (``sta/paths.tcl`` and ``jamlimit/paths.py``, default delay calculator). The worst error is over the gated paths p1 to p6 and both input edges, and the last column says whether OpenSTA flags the over-limit net (AOI22xp5_L driving five INVx8_R at the largest index slew, 370 ps in ngspice against 320 ps).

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
     - p3 and p3s (AOI22xp5_L into four INVx8_R at 40 ps and at the largest index slew) in the timed-path gate
   * - R15
     - With charge to 50 % the fan-out net over its limit is not flagged.
     - the over-limit case (five INVx8_R at the largest index slew), whose check is that OpenSTA flags the net; ``tests/test_paths.py`` (unflagged net over its limit fails, bounds just past 5 % and 2 ps)
   * - R19
     - Whole-swing pin capacitance puts the timed paths up to 14 % slow in OpenSTA.
     - the written capacitance above; ``tests/test_measure.py`` (a Miller input by hand: 2.5 fF rising and 3.5 fF falling); the timed-path gate in CI, ``jamlimit:paths`` verdicts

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
