Design review
=============

The design review of the plan, held before any design work, gave findings R1 to R11. Each was made by one of three reviews that hunted one kind of failure (ordinary operation, limits and errors, budgets), and each changed the plan without easing a requirement. A second set of cases (C1 to C3) came from a reading of the plan and the specification, without simulation. The last column names the test or run of this project that covers each.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The inversion bar had no error budget. On inv_2 the 125 °C and 25 °C fall delays cross near 0.976 V, so 30 mV needs their ratio right to about 1.5 %, which 5 % per point cannot give.
     - serious
     - One reference point per cell and edge, made a calibration point at the bracketing grid supplies, the correction interpolated in supply, and an ngspice bisection of 10 halvings.
     - Step 5, with a search test taking the bracket in both orders and the difference of both signs.
   * - R2
     - A doubled length in inv_4 could not reach a table, because the calibration simulated the kit file.
     - serious
     - Sweeps follow the geometry read, and the calibration decks instantiate the subcircuit that ``netlist.py`` writes out.
     - ``tests/test_netlist.py`` holds the written subcircuit equal to the kit's. The fault inv4_length_doubled comes with inv_4 in step 2.
   * - R3
     - The calibration could absorb a model fault (Qcm dropped, NMOS and PMOS swapped).
     - serious
     - The raw model must hold Tout50 within 20 % at every lattice point before correction, or the cell is left out.
     - The single bound was split in the input-edge step (T3 and T4 below) into the fit check and the approximation check, with bounds per input class (``input_edge.rst``), ``tests/test_calibrate.py``, and the faults fit_swapped and qcm_dropped in ``signoff/sg13g2.toml``, which ``tests/test_faults.py`` plants at all twelve corners. The approximation check on the delay of fast inputs at the smallest load catches qcm_dropped, which the single bound did not (raw worst 12.1 %).
   * - R4
     - Two constant factors per stage cannot remove the model's shape error at low supply.
     - serious
     - Tout50 is corrected by the ngspice/model ratio at the lattice points, bilinear in log axes.
     - The unseen-point gate at typ_1p20V_25C now, and at every supply in step 2.
   * - R5
     - The kit's 7 x 7 grid misreads inv_1 at 1 fF by 2.3 ps between its first two slews.
     - serious
     - The kit's index is kept and points are added where linear reading departs from the surrogate by more than a third of the bound.
     - ``tables.refine`` with its tests, and the interpolation test against OpenSTA's own report.
   * - R6
     - Eight points per edge would have been sixteen runs.
     - serious
     - Each run is a pulse with both edges.
     - ``tests/test_calibrate.py`` counts the transient runs per cell and corner.
   * - R7
     - The CI budget passed 60 minutes once low supplies were counted.
     - serious
     - Time steps as a fixed count per ramp and per output time constant, one ngspice process per cell and corner, CI timed on two cores.
     - ``measure.STEPS``; CI timing under ``taskset -c 0,1`` in each closing note, with the full budget in step 2.
   * - R8
     - The first step depended on later steps.
     - serious
     - Transition shape from the model's own 20 %/80 % balance, a chain of inv_1 as the timed path, one cell and one corner.
     - Step 1 as built.
   * - R9
     - At -40 °C the leakage at Vgs = 0 is 2.6 times the exponential, so a whole-range fit bound cannot be met.
     - serious
     - The fit is judged where Id is at least 1e-3 of Ion with Vds up to the supply, and leakage comes from ngspice operating points.
     - ``fit.py`` and its report at 25 °C now, -40 °C in step 2, leakage in step 6.
   * - R10
     - The rise delay changes sign inside the 0.2 V table.
     - serious
     - The correction works on Tout50, and the lattice and one unseen point sit at the slowest slew and smallest load at 0.4 V and below.
     - Step 2, with C1 and C3 below.
   * - R11
     - A cell left out of a corner stops OpenSTA from timing any path.
     - serious
     - Paths are built per corner from the cells that the library holds, and a path not timed names the pending row of the missing cell.
     - ``tests/test_paths.py`` on a library that lacks a cell.

Review of the transition shape and the step order
-------------------------------------------------

The first full-grid run held every written entry of sg13g2_inv_1 at typ_1p20V_25C against independent ngspice runs and found the model-shaped transition tables 5 % off at every corner measured. The plan was changed to shape them with the own solver and to move the device fit ahead of it. One review then broke the change with the fitted equations played back in ngspice, and a second compared the model with the paper section by section.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A solver on the step 1 fit could not shape the transitions at -40 °C. At typ_0p60V_m40C the ratio of the kit netlist's fall transition to the played-back one went from 0.84 to 1.16 along the 1 fF column, and the fit did not converge at typ_0p40V_m40C.
     - serious
     - Fits per corner supply, Isub joined so that current and slope are continuous at Vth0, the 10 % bound at every judged bias, and convergence at every corner, all ahead of the solver.
     - ``make fits`` at all 23 corners in CI (a fit that does not converge fails it), ``tests/test_device.py`` for the join, the report in ``fit.rst``, and the playback at five corners in ``fit.rst``. The full grid at -40 °C comes with the solver.
   * - S2
     - The step cap from the weaker device and a fixed 10 fF self-load put a 0.2 V calibration point 3.8 % off in transition, and the gates used the same deck, so they could not see it.
     - serious
     - The cap per edge from the driving device and the cell's own output capacitance plus the load, 40 steps per the shorter of ramp and transition, and a finer rule for the gates.
     - ``tests/test_step_rule.py`` reruns one calibration point at each of five corners from 1.2 V to 0.2 V with a ten times finer cap and requires 0.2 % (worst seen 0.024 %).
   * - S3
     - Committed unseen points at 0.4 V and below would move off their axes once the low-supply end of the slew axis exists.
     - serious
     - Points stored as positions on the normalised log axes and resolved at run time, drawn at low supply only once the axis end exists.
     - ``tests/cases/unseen_CORNER_sg13g2_inv_1.json`` at the twelve corners hold 16 random and 16 stratified positions, and ``tests/test_unseen.py`` resolves them against a moved axis end, a refined index, and positions of 0, 1 and outside [0, 1]. The 16 random points of typ_1p20V_25C resolve to their earlier values within 1e-12.
   * - S4
     - The CI budget still counted 16 unseen points per cell and corner.
     - minor
     - The row counts 32 points, 9 to 12 minutes on two cores.
     - The step that adds every inverter, timed under ``taskset -c 0,1``.
   * - M1
     - The model's Tout50 can come before its own 20 % crossing (1.2 V, rise, 1 fF, Tin 4.18 ns), so its transition estimate cannot shape a table.
     - serious
     - The solver's transitions shape the tables, and the model's estimate stays a reported figure.
     - ``tests/test_solver.py`` holds the crossing order on a case whose crossings lie within 11 % of the ramp. The full-grid figures are in ``solver.rst``.
   * - M2
     - The very slow limit of equation (17) crosses 50 % at an input 13.6 % past the DC threshold (1.2 V, fall, 1 fF, Tin 1 ms), hidden by a 20 % test tolerance.
     - minor
     - Kept as the paper has it, tested at 1 %, and listed with its figure.
     - ``tests/test_model.py`` holds the very slow Tout50 to the time at which the ramp reaches the DC threshold at 1 %, on both edges at 1.2, 0.8, 0.6, 0.4 and 0.2 V. All ten cases miss, from +2.1 % (1.2 V, rise) to -22.7 % (0.2 V, rise), and stay in as expected failures with their offsets, listed as ``niscale:miss:very_slow_dc_threshold``. On these synthetic parameters the 1.2 V fall offset is +9.0 %; the finding's 13.6 % was read at Tin 1 ms on parameters whose DC threshold is 0.551 V, against 0.542 V here.

Cases from the second reading
-----------------------------

C1. Near the sign change of the low-supply rise delay, a 1 % error in Tout50 is larger than 5 % of the delay, and the refinement would keep adding points along the crossing. The case holds. ``tests/test_low_supply.py`` runs inv_1 at typ_0p20V_m40C into 1 fF: cell_rise is +17.7 us at 0.23 ms and -3.2 us at 0.46 ms, where Tout50 is 380 us, so 5 % of the delay needs Tout50 right to 0.04 %. The refinement is already limited by a count of added points per axis (``flow.MAX_ADDED``). For 0.4 V and below, the transition axis is to end before the delay nears zero, that end is to be written as ``max_transition``, and the cells' own output transitions are to be checked against it. This comes with step 2 and stands on the list as ``niscale:miss:low_supply_rise_crossing``.

C2. A table made on demand for a supply and temperature off the grid has no measured error. The case holds for the plan. Such a corner now gets its own 32 unseen points in ngspice (``niscale/ondemand.py``), drawn with a fixed seed on the built index, and a cell that misses 5 % or 2 ps at any of them is refused and printed with its figure (``tests/test_ondemand.py``, just past and just inside both bounds). The library's header says how it was judged, and ``build/lib/CORNER/unseen.json`` keeps every figure.

C3. The unseen point that guards the sign-change region coincided with a calibration point. The generator in ``niscale/checks/unseen.py`` places it midway in log axes between the two slowest lattice slews and the two smallest lattice loads, and keeps the 1 % distance from every lattice point. It applies at 0.4 V and below, which step 2 builds.

Found in step 2
---------------

With the joined fit and before the new step rule, the refinement of the index at typ_1p20V_25C added a slew of 2.112 ns inside the kit's last interval (the index written now has none there). The committed unseen point drawn in that interval (1.794 ns, 292.5 fF) then lay one interval short of the written table's last one, and the gate refused to run. The gate now adds the log midpoint of the written last interval in both axes when no stored point lies there, resolved against the written index at run time like the guard point of C3, and it refuses to place it within 1 % of a calibration point (``tests/test_unseen.py``). No stored point was moved or dropped. The same refinement split the last interval at typ_0p20V_125C in a scratch build.


Found in step 3
---------------

* **The model's Tout50 could not shape the delay tables.** With the transitions shaped by the solver and the delays still by the model, the full grid at typ_1p20V_25C kept one miss, cell_rise +5.35 % at 1.263 ns into 1 fF. There the delay is 92 ps of a 1.14 ns Tout50, so a 0.43 % error in Tout50 misses 5 % of the delay. Along that load the ngspice/model ratio peaks between the lattice slews and falls by 5 % to the slowest, a shape that no quadratic through three slews follows, while the ngspice/solver ratio rises smoothly from 0.94 to 0.99. At typ_0p20V_125C the model shape missed 75 entries (cell_fall up to +8.49 %, Tout50 2.4 % off) and the solver shape missed 5, all of them cell_rise at the sign change of case C1. Both tables are now shaped by the solver (figures in ``solver.rst``). The model keeps the raw 20 % bound (split into two checks in the input-edge step) and the FO4 slew scale.
* **The lattice was placed by a sweep.** With the solver shape, typ_0p60V_m40C missed fall_transition by +5.54 % at 636 ps into 1 fF. At the fast slews there the output switches after the ramp has ended, and the ngspice/solver ratio of the fall transition rises from 0.90 to 1.02 and falls back to 0.97 along the 1 fF column, which is the device fit's error at -40 °C. The middle lattice slew and load were moved over 0.2 to 0.6 of the normalised log axes and each placement was judged on the written grids of the five corners of ``solver.rst`` (kit netlist, the gates' step rule), leaving out the delay figures whose |delay| is below 5 % of Tout50 (31 to 34 at typ_0p20V_125C, the region of case C1). Placements with the middle slew at 0.3 or 0.35 missed nothing, and 0.3 with the middle load at 0.6 had the smallest worst error (-7.88 %, a rise transition at typ_1p20V_25C inside the 2 ps floor, then +3.62 % at typ_0p60V_m40C). The geometric middle, 0.5, missed one entry and 0.2 missed up to 28 per corner. The sweep (``python bench/lattice_sweep.py`` with the five corners) first ran on the grids built with the middle at 0.5, as a scratch copy of that script, and ran again on the grids built with the new placement (commit 7ae4e60) with the same ranking. It does not use the unseen points.
* **Newton cycled with the NMOS and PMOS fits exchanged.** The planted fault ``fit_swapped`` made the solver's Newton correction cycle between two values near the rail, and the calibration crashed instead of leaving the cell out. The correction now keeps the bounds that each residual gives on the root and bisects when a step leaves them, and the solver runs only for a cell that holds the raw bound.
* **The written lattice is not the lattice.** The library writes eight digits, so a scaled lattice slew such as 0.27928874 ns lies 1.5e-9 off the calibration point, and the full grid judged the lattice points as entries at the scaled corners. It now matches them as the writer rounds them.
* **Equation (9) fails in case (4) at 0.8 V.** At typ_0p80V_25C the paper's Vtinv lands 68 mV from the DC balance on the rising output, and the delay of very slow inputs moves by up to 150 points (``table_one.rst``). The model keeps the exact balance, and equation (9) is a reported column.
* **The closed forms, not the fit, carry most of the model's error.** On the paper's input classes at 18 typical corners, the model against the solver averages 6.97 % in delay and the solver against the kit netlist 2.59 % (``table_one.rst``).


Found in the twelve-corner step
-------------------------------

* **The slew axis ends before the low-supply sign change (case C1).** Without an end, the full grid at typ_0p20V_m40C (code of d11a6b4) missed seven cell_rise entries along the sign change, from +5.45 % at 352 us into 1 fF, where the delay is 2.6 % of Tout50, to -1162 % at 981 us into 4.8 fF. Their Tout50 was off by 0.04 to 0.14 %, so 5 % of the delay holds only while the delay is at least about 3 % of Tout50. At 0.4 V and below the axis now ends where the own solver's delay of inv_1 into the smallest load falls to 10 % of its Tout50 on either edge (``flow.END_RATIO``). The factor of about three over the measured need covers the solver's own error in placing the end: at the four ends below, ngspice puts the rise delay at 9.05 to 9.75 % of Tout50 (``tests/test_low_supply.py`` holds typ_0p20V_m40C to within a third of 10 %). The end falls inside the scaled kit axis at typ_0p40V_125C (46 ns of 100 ns), typ_0p20V_m40C (0.22 of 0.98 ms), typ_0p20V_25C (6.6 of 56 us) and typ_0p20V_125C (139 ns of 2.4 us); at typ_0p40V_m40C and typ_0p40V_25C the ratio stays above 0.17 to the kit's end. The full grids of all four corners with an end have no miss (``corners.rst``).
* **max_capacitance follows from the end.** Each output pin's max_capacitance is the least load at which the cell's own rise or fall transition at the slowest input reaches max_transition, read as OpenSTA reads the table. For inv_1 that is 18.2 fF at typ_0p20V_125C, 44.3 fF at typ_0p20V_25C, 91.8 fF at typ_0p20V_m40C and 243 fF at typ_0p40V_125C; elsewhere it is the last load, 300 fF. At the committed typ_0p20V_25C sample's max_transition (6.558 us) and max_capacitance, ngspice gives a fall transition of 6.549 us, 0.15 % short, and a rise transition of 3.11 us (``tests/test_low_supply.py``). The library also writes ``default_max_transition``.
* **The chain of inv_1 left the library's limits.** With 50 fF on its first net and a first transition of nine times the smallest, ``paths_inv1_chain`` crossed max_capacitance at typ_0p20V_25C and typ_0p20V_125C, and its input lay past max_transition at typ_0p20V_125C. The paths check now reports a chain past the library's limits, with the limit it crosses, without timing it, and still fails a corner where no chain is timed. ``paths_inv1_light`` (at most 12 fF per net, three times the smallest transition) lies within the limits at every corner.
* **Chains read fast at low supply, because the tables are driven by a ramp.** The chains of inv_1 read 2 to 11 % fast in OpenSTA against ngspice at 0.6 V and 0.4 V, although the full grids there miss one entry in all (at typ_0p60V_m40C), and ``paths_inv1_light`` misses the 10 % bound at typ_0p40V_m40C (-11.3 %). Driven by another inv_1's output of the same 20 to 80 % time, inv_1 into 6 fF is 8 to 33 % slower than with a straight ramp (``tests/test_driver_waveform.py`` at typ_1p20V_25C, and a scratch run of the same two stages at typ_0p60V_25C, typ_0p40V_m40C and typ_0p20V_25C). Both corners that miss stay out of CI and on the list (typ_0p40V_m40C for this chain, typ_0p60V_m40C for one full-grid entry), and the driver waveform stands as ``niscale:miss:ramp_driver_waveform``.
* **The stratified entries found what the random points did not.** With the lattice middle at 0.3, the 16 random points at typ_0p60V_125C passed, and one stratified entry (cell_rise at 11.4 ns into 1.48 fF, +5.22 %) missed, as the full grid did there.



Review of the input edge, the CI sample and the buffers
-------------------------------------------------------

inv_1 at twelve corners showed that ramp-driven tables read timed chains 2 to 11 % fast at 0.6 V and 0.4 V, and that the library of six cells at 23 corners cannot be judged whole in CI. The plan was changed to characterise with one normalised driver edge, to run a fixed sample in CI with ``make signoff-all`` at review, and to solve a buffer's two nodes together. One review worked cases through the change, six of them in ngspice. T7 was checked against a run and rejected.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The plan said that no table is written from a fit that misses its bound, yet 14 of 23 corners miss the 10 % current bound (worst 26.4 % at fast_1p65V_m40C), inv_1 is written at 1.2 V, and the sample's two kit-median corners are among them.
     - serious
     - A fit miss stands on the list by corner, and tables from it are written only where the fit check and every accuracy gate pass. The fit at high supply is a standing goal.
     - ``make fits`` against the list in CI (``tests/test_fits.py``), and the fit check below, which holds the edge-driven solver to the eight ngspice runs at every corner built.
   * - T2
     - The inversion reference, four times the input capacitance, falls at 0.38 to 0.58 of the normalised log load axis, between lattice loads, so the surrogate is interpolated there and 30 mV cannot be promised.
     - serious
     - The reference is a lattice point driven by the library's edge, at the same transition and load at both temperatures of a supply.
     - Step 7, not built. The inversion rows stay on the list.
   * - T3
     - One raw bound mixed the edge's effect with the model's error. At typ_0p40V_m40C a fixed edge gives +8.2 % against -11.2 % for the ramp, so the ramp-driven model against edge-driven ngspice carries about 22 % before any approximation.
     - serious
     - The solver takes a ramp or the edge. The fit check holds the edge-driven solver against the eight runs, and the approximation check holds the model against the ramp-driven solver. Each bound is one figure per input class with a measured reason, no wider than 20 %.
     - ``calibrate.raw_checks`` with its bounds in ``input_edge.rst``, ``tests/test_calibrate.py`` (each bound just inside and just past, the worst in both orders), and ``bench/raw_corners.py`` at the twelve corners.
   * - T4
     - A bound on Tout50 cannot catch qcm_dropped. For inv_1 at typ_1p20V_25C into 1 fF, 20 % of Tout50 at the 2.51 ns lattice point is 0.45 ns, 3.2 times the delay of 0.139 ns, and the raw worst with Qcm dropped was 12.1 %.
     - serious
     - The approximation check also judges the delay of fast inputs at the smallest lattice load, where Qcm weighs most.
     - The ``[[fault]]`` entry qcm_dropped in ``signoff/sg13g2.toml``, ``tests/test_faults.py``, and the figures of both checks with and without the fault in ``input_edge.rst``.
   * - T5
     - inv_1's axis end leaves the sign change inside larger inverters' tables. At typ_0p20V_125C into 1 fF, cell_rise crosses zero near 220 ns for inv_1, 124 ns for inv_4 and 112 ns for inv_8, so inv_4 reads -2.3 ns at inv_1's end of about 137 ns.
     - serious
     - The axis end is found per cell from its own solver delay, and the least is the library's ``default_max_transition``.
     - ``flow.with_end``, ``tests/test_records.py`` (unequal ends in both orders), and ``make fullgrid`` of inv_4 at the twelve corners. inv_4 ends at 82.4 ns at typ_0p20V_125C against 142 ns for inv_1.
   * - T6
     - Uncaught faults were keyed ``sg13g2:faults:NAME``, but every ``[[fault]]`` entry moves to ``sample.toml``, so such a row would stand where nothing fails.
     - minor
     - Uncaught faults are keyed ``sample:faults:NAME``.
     - The locked list, ``signoff lock`` and the list printer, which now reads the faults of ``signoff/sample.toml``, where every ``[[fault]]`` entry stands.
   * - T7
     - fit_swapped at typ_0p40V_25C and typ_0p40V_125C was said to be uncatchable by the solver check, because both sides would read the same exchanged parameters.
     - rejected
     - None. The patch exchanges them where the solver reads them, and the playback reads each device's own. The clean-clone CI of the twelve-corner step caught both entries.
     - The fit check now catches fit_swapped at every built corner (``input_edge.rst``), so the two solver-check entries were dropped.
   * - T8
     - ``make signoff-all`` was budgeted on eight cores only. On two cores the whole library would take about 200 min at the gate budget and 280 min at today's 110 s per cell and corner.
     - minor
     - It runs at review on an eight-core machine, and a developer runs it on the cells and corners that a change touches.
     - ``make signoff-all`` and its report ``build/signoff-all.txt``, which names the commit and the cores. For inv_1 and inv_4 at the twelve corners it took 201 s on eight cores (``budgets.rst``).


Found in the input-edge step
----------------------------

* **One edge cannot hold one stage within 10 %.** Of 72 measured inv_1 output edges, none drove a single inv_1 stage within 9.9 % of the real chain at all twelve corners, and the ramp read 26 % off (``input_edge.rst``). The rising and falling outputs differ in shape at low supply, and one edge serves both input senses. Along a chain the errors of the stages partly cancel, so the edge was chosen on whole timed paths, where it kept the study's three chains within 7.4 %. The stage figures stand as expected failures in ``tests/test_driver_waveform.py`` under ``niscale:miss:driver_edge_stage``.
* **The pin capacitance depends on its window.** With the measured edge, the charge until the output settles read 3.80 fF at typ_0p20V_m40C, where the window lasts thirty output transitions of milliseconds, and the fanout-of-4 chain read +21.9 % in OpenSTA. The charge while the input edge is in flight (2.94 fF) brought it to +0.2 %, and the two differ by less than 1 % at 1.2 V. With the ramp the in-flight charge is far too small, because the Miller charge flows after a ramp has ended.
* **Newton cycled on a measured edge.** One candidate edge at typ_1p20V_25C, 2.11 ns into 1 fF, left a charge error of 0.64 C·Vdd after 20 rounds: one point cycled between two guesses near its bounds while a converged point beside it was bisected away again. Newton now holds a converged point and bisects a step that moves more than half as far as the step before last (``tests/test_solver.py`` keeps the case).
* **A fanout of four reads the input capacitance directly.** ``paths_inv1_fo4`` drives each net with the next stage and three side inverters whose outputs float. With the ramp tables it read -14.3 % at typ_0p40V_m40C, the worst of the three chains, and with the chosen edge and the settled capacitance +21.9 % at typ_0p20V_m40C, where the other chains read at most +11.4 %.


Found in the gate-cost step
---------------------------

* **A slow input drags the output with it.** The step rule took the expected output transition as (Cout + CL) Vdd / Ion, which is the transition behind a step input. A slow input into a small load gives a far longer one, because the output then follows the input through the DC transfer, and the slowest lattice point at typ_1p20V_25C (2.5 ns into 1 fF) took 76,197 time points, and takes 8,457 now. Every deck now takes the longer of that estimate and the quasi-static one, the time the input edge takes between the inputs at which the DC output crosses 20 % and 80 %. The drive deck reads those inputs from a DC sweep of a second, unloaded instance of the cell, and the playback takes them from the DC balance of its own fitted equations (``model.dc_input``), which a DC sweep of the playback deck matches to 0.2 %. On inv_1's eight lattice runs at the twelve typ corners, Tout50 moved by at most 0.002 %, the transition by 0.017 % and the in-flight pin capacitance by 0.007 %, and the lattice took 21 CPU-s in all against 44. The charge until the output settles moved by up to 6.0 % at the slowest point of typ_0p20V_m40C, because its window grew with the expected transition, and its median over the lattice by at most 0.025 %. ``tests/test_step_rule.py`` reruns the slowest lattice point at the smallest load at each of the twelve corners with a ten times finer cap and requires 0.2 % (worst seen 0.017 %). The playback at 40 steps against 160 moved Tout50 by at most 0.006 % and the transition by 0.027 % on the 24 points of typ_1p20V_m40C and typ_0p20V_25C.
* **The timed paths keep the step-input estimate.** Their inputs are three and nine times the smallest index transition. At all twelve corners the first stage's quasi-static estimate lay below its step-input one (at most 0.37 times it, ``paths_inv1_fo4`` at typ_0p20V_125C), and that in turn lay above the cap, which a later stage sets.
* **The gates measure timing alone.** The gates' pulse decks ran both edges of a point in one run, at the cap of the faster edge, from one input edge after time zero, and let the output settle for thirty expected transitions after each edge. The settled window serves the input charge, which only the calibration reads, and the calibration keeps that deck with its eight runs per cell and corner (R6). The unseen points, the full grid and the playback now take one run per input edge (``measure.timing_control``). Each starts from the DC operating point with the input at rest, steps under the cap of its own output edge, and ends four expected transitions after the input edge. On inv_1's lattice and sixteen drawn points at the twelve typ corners the output crossed its last threshold at most 1.1 expected transitions after the input edge, and delay, Tout50 and transition agreed with the settled deck within 0.0073 % at 160 steps and 0.026 % at 40. ``tests/test_step_rule.py`` holds the lattice at 40 steps to 0.05 % at the twelve corners, and shows that a run which ends before the last crossing fails. The playback at 40 steps against 160 then moved Tout50 by at most 0.008 % and the transition by 0.027 % on the 24 points of typ_1p20V_m40C and typ_0p20V_25C.
* **The timed paths run each input edge from rest.** Each edge has a run of its own, whose cap is the shortest expected transition of the stages in that run, and the window of four OpenSTA path delays after the input edge is kept. The rest before the edge is a tenth of the input transition instead of a whole input edge. The ngspice delays of the three chains at the twelve corners moved by at most 0.002 %.
* **The power of the softplus sits on a node in the playback.** It took 15 % off the playback deck at typ_1p20V_25C, and the delays and transitions of the 32 unseen points there agreed to the seven digits that ngspice prints.
* **The timed paths set the gates' cost.** The table gives the user and system CPU of each command of ``make check-CORNER`` with inv_1 alone and an empty deck cache, in two rounds on this machine, before (commit d7346d3) and after this step. With inv_1 alone no corner meets 40 CPU-s, because the paths' windows of four path delays are stepped at the fastest stage's cap. A cap four times coarser moved the chains' delays at typ_0p40V_25C by at most 0.001 % with 26 to 32 % of the time points, but the cap is the gates' step rule and was kept.

.. list-table:: CPU of the own gates, seconds, before / after
   :header-rows: 1

   * - corner
     - unseen
     - paths
     - mapping
     - playback
     - solver
     - total
   * - typ_1p20V_25C
     - 42 to 49 / 16
     - 33 to 40 / 29 to 35
     - 1 / 1 to 2
     - 43 to 47 / 15 to 16
     - 22 to 23 / 4 to 5
     - 140 to 160 / 65 to 75
   * - typ_0p40V_25C
     - 40 to 48 / 12 to 15
     - 52 to 62 / 40 to 53
     - 1 to 2 / 1
     - 45 to 50 / 12 to 17
     - 27 to 29 / 4 to 5
     - 165 to 191 / 70 to 91
   * - typ_0p20V_25C
     - 34 to 36 / 9 to 10
     - 29 to 30 / 26 to 29
     - 1 / 1
     - 31 to 34 / 7 to 9
     - 9 to 12 / 3
     - 106 to 111 / 48 to 50


Found in the inv_4 step
-----------------------

* **Fingers share their diffusions.** The fit's capacitances are per width of one finger with its own drain and source, which is how sg13g2_inv_1 draws its transistors. sg13g2_inv_4 draws each as four fingers with shared drains (NMOS drain area 0.562 um² against 1.006 um² for four single fingers), so read as four fingers it carried 1.8 times its drain junction (2.47 fF against 1.36 fF at typ_1p20V_25C) and 1.2 times its input capacitance (10.7 fF against 9.13 fF in ngspice). The fit check left it out at all twelve corners, up to +17.9 % at fast inputs into 1 fF. The gate and drain charge decks now run once more on each transistor as the cell draws it (``fit.instance``), and a transistor drawn as the fit's finger keeps the fit's values, so inv_1 is unchanged. inv_4's input then reads 9.19 fF.
* **inv_4 at 0.6 V, 25 and 125 °C.** The fit check still leaves inv_4 out there, by the very slow input at the smallest load: +2.035 % and +2.217 % against the 2 % bound, which was set at 1.5 times inv_1's worst. Both stand on the list.
* **The doubled length is caught by two checks.** With inv4_length_doubled planted, the raw checks leave inv_4 out at typ_1p20V_25C (fit check, +15.1 %) and typ_0p20V_125C (the approximation delay check judges no point), and at typ_0p40V_m40C they pass and the tables follow the misread cell, whose pull-down at twice its length is faster there by up to 86 % in cell_fall. The ``[[fault]]`` entry builds typ_0p40V_m40C, so signoff's arcs check catches it, as the fault table says.


Found in the step of inv_2, inv_8 and the 1.0 and 0.8 V corners
----------------------------------------------------------------

* **inv_4 had been built on inv_1's loads.** The index came from the kit's delay template, whose loads end at 0.3 pF, while the kit writes each cell's own loads (0.6, 1.2 and 2.4 pF for inv_2, inv_4 and inv_8). Each cell's index is now read from its own tables in the kit's Liberty of the header corner (``liberty.cell_index``), and a cell missing there, without an arc, or with tables of unequal index is refused (``tests/test_flow.py``).
* **On their own loads, the larger cells missed between the lattice runs.** With the ratio read quadratically in log slew and log load, the unseen points of the new build missed at seven of the sixteen corners with a library, from 1 of 512 figures at typ_1p20V_25C to 33 of 524 at typ_0p80V_125C (worst +23.2 %, inv_8's cell_rise at 3.25 ns into 1.9 fF at typ_1p00V_125C), nearly all of them delays of inv_2, inv_4 and inv_8 that were too long at slow inputs into loads of a few femtofarads. Two causes were measured on inv_8 at typ_1p00V_125C and typ_0p80V_25C with ngspice runs between the lattice points (scratch scripts, not committed):

  - Below the cell's own capacitance the ratio flattens, and through lattice loads of 1 fF, 107 fF and 2.4 pF a quadratic in log load bends up there (worst delay error 10.0 % at typ_0p80V_25C). Read in log(load + the model's input capacitance), the same runs gave 4.6 % (the build adds the measured pin capacitance), and the unseen misses fell to 6 at typ_0p80V_125C and 7 at typ_1p00V_125C.
  - At slow inputs the delay of these cells into 1 fF is 1.5 to 4 % of Tout50 at 125 °C (39 ps of about 2.7 ns for inv_8 at 3.2 ns and 1.0 V), so a 0.2 % error of the ratio misses 5 % of the delay. Tout50's remaining error there is mostly the solver's switching threshold, which grows with the slew, so the ratio runs nearly straight in the solver's delay over Tout50. Read quadratically in that share along each lattice load, inv_8 at typ_1p00V_125C went from 11.2 % to 2.26 % worst over 120 delays, and no unseen point or full-grid entry misses at any corner.

* **The fit check leaves every cell out at -40 °C and 1.0 or 0.8 V.** The own solver's Tout50 of the falling output at the fastest input into the largest load is +12.4 % and +12.3 % off ngspice there, against the bound of 12 %, for all four inverters alike. It is the device fit's error at -40 °C (``niscale:fit:typ_1p00V_m40C`` and ``typ_0p80V_m40C``, 22.9 % and 18.6 % in current), so both corners stand on the list whole and have no library in ``signoff/sg13g2.toml``. The gates skip a corner only when ``python -m niscale written`` finds its row.
* **inv_8 at 0.6 V, 25 and 125 °C.** Like inv_4, it misses the very slow input into 1 fF in the fit check, by +2.23 % and +2.45 %.
* **Stored stratified entries follow the written index.** A stored position picks the written entry nearest to it, so a rebuild whose refinement adds other points can move it onto a calibration point, where the gate refuses to run. The positions of this step were first drawn on an intermediate build, and after the final rebuild one stratified entry of typ_0p20V_125C fell on a lattice point. On those first positions the unseen gate of the final tables passed at every other corner, so the new cells' positions were drawn again on the final build. Those of inv_1 and inv_4 were kept, and all of them still resolve.
* **The issue's example path crosses a limit.** inv_1 driving inv_8 (``paths_inverters``) puts 20.0 fF on inv_1's output at typ_0p20V_125C, past its max_capacitance of 16.1 fF, so the path is reported with that limit and not timed there. ``paths_inverters_graded`` (inv_1, inv_2, inv_8, inv_4) lies within every cell's limits at every corner with a library, and ``paths_inv1_inv4`` is the mixed path of the CI sample's two cells.

Found in the step of the buffers
--------------------------------

* **The two-node Newton lost its bracket past a rail.** Each step solves the output for a given net1 and net1 on the output so found, and net1's residual rises at least as fast as :math:`C_{11} - C_{m2}^2/C_{22}` while both stages' currents fall with their own node and the second stage's current falls with its gate. In the first pass of buf_4 at typ_0p60V_25C the output overshot a rail through the coupling, where the device equations no longer keep Vgs and Vds to their own signs, and the slope came out 0.3 % short of that least value. The bracket then excluded the root, and Newton stopped with a charge error of 2.4e-5 C Vdd. Half the least slope now bounds net1, and the output's solve inside each net1 round is held a thousand times tighter, because its error enters net1's residual through Cm2 (``solver.rst``).
* **The gates' timing runs ended before a buffer's output had switched.** A timing run lasts four expected output transitions after its input edge, and the expected transition was the output stage's alone, so at 20 ps into 1 fF on buf_4 at typ_1p20V_25C the run ended before the output crossed 80 %. The step rule now carries a buffer's net1 transition, from ngspice operating points of each stage written out as a cell of its own (``measure.stage_lag``), in the window, the settling time and the step cap. An inverter's decks are unchanged.
* **A corner can hold buffers and no inverter.** The fit check leaves every inverter out at typ_1p00V_m40C and typ_0p80V_m40C (fast class, +12.4 % and +12.3 % against 12 %), while the buffers pass theirs (+12.4 % and +15.5 % for buf_1 and buf_4 at typ_1p00V_m40C, against 20 %). The Yosys mapping needs sg13g2_inv_1 for the inversions, so where the list names it, it maps a design of buffers alone and reports the inversions as not mapped with that row. ``paths_buf1_buf4`` gives those corners a timed path.
* **The buffers' fit bound admits more than the inverters'.** By the same rule their fast class gets 20 %, against 12 % for the inverters, because two stages in series add their device fit's error (clean worst +14.5 %, buf_4 at typ_1p20V_m40C). The tables do not take that error, since the lattice ratio corrects it, and the accuracy gates judge them directly: at the two cold corners every unseen point and full-grid entry of both buffers is within 5 % or 2 ps (``corners.rst``).

Review of the shipped corners and the inversion
-----------------------------------------------

A review of the revised plan, on a scratch build of commit 9af566f at the kit's five other corners, found that the raw checks' input class came from the model's Tinref and that the delay check had no point to judge above 1.2 V. Findings U3 to U5 concern the inversion and the tables on demand (step 7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A fast point off the lattice would leave clean cells out. At Tin = Tinref / 4 into 1 fF the clean model is +8.7 to +20.6 % off the ramp-driven solver at fast_1p65V_m40C, against the 13 % that catches qcm_dropped.
     - serious
     - The delay figure stays on lattice points. Where an edge has no fast point at the smallest load, its fastest point there is judged by a bound of its own, measured by the same rule on every such point (``calibrate.FASTEST_BOUND``, 20 %).
     - ``tests/test_calibrate.py`` (the fastest point judged by its own bound where none is fast, the least slew picked in either order, a check that judges no point is a miss). ``bench/raw_corners.py`` at the 23 corners (``input_edge.rst``). qcm_dropped at fast_1p65V_m40C, caught on all six cells (-24.2 to -47.9 % against 20 %).
   * - U2
     - The fit check's class comes from the model's Tinref, which sits on the boundary at the shipped corners. At 18.6 ps into 1 fF inv_2 at fast_1p32V_m40C is +8.06 % and labelled slow by 0.6 % of Tinref (left out), while inv_1 at typ_1p50V_25C is +6.50 % and labelled fast (written), and inv_8 at slow_1p08V_125C passes at +11.09 %.
     - serious
     - Each point is classed by the own solver's trajectory, by the paper's regions (``calibrate.crossing_classes``), and the bounds were measured again under this rule (``input_edge.rst``, old and new side by side).
     - ``tests/test_calibrate.py`` (equal errors on either side of Tinref get one class and one verdict, the classes by hand at the threshold and at the end of the edge, a missing or garbled crossing refused). ``python bench/raw_corners.py --points`` at the five shipped corners prints every point's class.
   * - U3
     - The six-cell cold-build budget of 10 cannot be met with the measured cost split. At typ_0p20V_25C, 7.6 CPU-s shared plus 4 per cell gives 34.6 CPU-s against 181.8 for the full grid, a ratio of 5.3.
     - serious
     - The budget is 8 at typ_0p40V_25C, stated at 1.2 V and 0.2 V, goal 25, and the solver's share per cell is cut: the devices of a time step are evaluated together, a buffer's net1 is taken from the integration that solved its output, and the lattice, the first refinement round and each round's lattice loads are solved in one batch. The written tables are unchanged.
     - ``make bench`` (``bench/build_cost.py``) with all six cells on two cores (``budgets.rst``). At commit e9f9c63 the ratio was 5.0, 6.5 and 9.1 at 1.2, 0.4 and 0.2 V. After the change it is 9.6, 10.1 and 10.2, so the budget of 8 is met and the goal of 25 is not. ``bench/build_split.py`` gives the split. The libraries of all 23 corners built after the change equal those built before it, and ``tests/test_solver.py`` holds the solver's figures to those of the earlier code.
   * - U4
     - On demand between the grid supplies, the rise delay's sign change lies inside the table. At 0.45 V and 125 °C inv_8's rise delay into 1 fF crosses zero near 47 ns in ngspice, inside a scaled index that ends near 54 to 63 ns, and only 0.4 V and below searched for an axis end.
     - serious
     - The axis-end search and the guard point run below 0.6 V, on the grid and on demand, and wherever the own solver's delay at the smallest load has changed sign by the last scaled slew (``flow.needs_end``).
     - ``tests/test_flow.py`` (the rule on stand-in ratios just either side of the sign change at 0.6 V and below 0.6 V, and on the solver at typ_0p45V_125C, where inv_8's axis ends at 14.9 ns against a scaled end of 55.3 ns and the solver's delay at that end is below zero). The on-demand build at typ_0p45V_125C wrote all six cells, every unseen point within the bound, and ``make fullgrid`` on inv_8 there missed none of 752 entries. On the grid the rule ends one more axis, inv_8's at typ_0p80V_125C (1.17 ns against 7.61 ns), whose unseen points were drawn again with their guard point.
   * - U5
     - The inversion's reference point is not a lattice point at 125 °C. The lattice's first slew is 18.6 ps at typ_1p20V_25C and 19.2 ps at typ_1p20V_125C, and at 0.8 V the 125 °C slews are 14 % shorter.
     - minor
     - The 125 °C corners from 0.8 V to 1.2 V take the 25 °C slew scale of their supply (``flow.scale_corner``), and the axis-end rule of U4 covers them.
     - ``inversion.reference`` refuses a bracket whose 125 °C lattice differs from the 25 °C one in that range (``tests/test_inversion.py``). The three corners were rebuilt. At every grid supply from 0.8 V to 1.2 V the reference point is a calibration point at both temperatures for all six cells (``doc/inversion.rst``).

Found in the step of the shipped corners
----------------------------------------

* **The output's own coupling was the gate ramp's.** ``bench/fit_locate.py`` reran the fit check at every miss with one part of the solver taken from ngspice (``fit.rst``). At the fastest input into 1 fF, the misses of the shipped corners and the slow corners (+5.0 to +11.1 %) were 82 to 97 % the output's side of the gate-drain coupling. The solver loaded the output with Cmeff, the charge that a gate ramp pulls from the drain, channel share included, while a drain ramp with the gate off pushes only part of that into the gate (57 and 61 % for inv_4's PMOS and NMOS at typ_1p20V_25C, and at most 97 % for any cell at any corner). The model, the solver and the playback deck now load the output with the drain ramp's figure (``cm_drain``) and inject Cmeff from the input. The playback writes the difference as a capacitor from the output to ground, which is negative for every cell at every corner.
* **The cold misses were the NMOS on current.** At typ_1p00V_m40C and typ_0p80V_m40C the falling output's +12.4 % at the largest load went to +0.1 to +0.2 % with the swept NMOS alone. The minimax fit had spread its error over the Id(Vds) sweep, and the NMOS was 10.5 to 12.3 % low at Vgs = Vdd from Vds = Vdd down to Vdd/2. The fit now weighs that region three times. The worst judged current error rose at 0.6 V from 8.2 to 9.4 % to 11.7 to 12.7 %, so three more ``niscale:fit`` rows stand on the list.
* **The model's fast-input delay moved with the smaller load.** With the output's own coupling, the approximation check's delay at the smallest load rose to +12.1 % at worst (inv_8 at slow_1p08V_125C) against its 13 %. Equation (10)'s divider became the injected coupling over the output's own capacitance, which passes one for the larger cells into 1 fF, so it is held at one. With the paper's divider kept, the same point read +14.2 % and left inv_4 and inv_8 out there (a scratch run).
* **The raw checks leave no cell out at any corner.** The build of commit d057aa7 wrote all six cells at all 23 corners, among them the four inverters at typ_1p00V_m40C and typ_0p80V_m40C and inv_4 and inv_8 at 0.6 V, 25 and 125 °C, which had stood on the list.
* **The ratio's load axis now takes the output's own capacitance.** Read in log(load + the input pin capacitance), the first build with the drain side of the coupling missed the unseen points of inv_2, inv_4 and inv_8 at typ_0p80V_m40C in transition, +5.06 to +5.86 % at 123 to 173 ps into 2.6 to 23 fF, and of inv_8 at typ_0p80V_25C (+5.11 %) and typ_0p60V_25C (+5.05 %). With the smaller own capacitance the solver's transition into 1 fF is shorter, and the ngspice/solver ratio of inv_4 at 64 ps fell from 1.089 at 1 fF to 1.024 at 6.4 fF and 0.976 at 70 fF, a drop that the pin capacitance of 11.9 fF spread too wide. Read against the output's own capacitance in the model (``calibrate.output_capacitance``, junctions and the drain side of the coupling, of a buffer its second stage's), the same four corners passed every unseen point in a scratch build of inv_1 to inv_8 and buf_4 (worst +4.48 % at typ_0p80V_m40C), and the full grid below judges every corner. That reading now serves the transition alone (next item).
* **Tout50's ratio across the loads now takes the delay share.** ``make signoff-all`` at commit ba5b649, with the ratio of both quantities read in log(load + the output's own capacitance), missed unseen points at the two highest supplies: 3 of 768 at typ_1p50V_25C and 7 of 768 at fast_1p65V_m40C, all of them cell_fall of the inverters at 640 to 1077 ps into 6 to 24 fF, worst -7.82 % (inv_4, 737 ps into 7.3 fF at fast_1p65V_m40C). The delay there is a few percent of Tout50, and at typ_1p50V_25C inv_4's point needed a Tout50 ratio of 0.9937 where the reading gave 0.9901. The ratio at that slew falls from 0.997 at 1 fF to 0.982 at 70 fF, and in log load it moved toward the middle load's value too soon. Read across the lattice loads in the point's own delay share, as along the slews, the libraries of commit b65d534 passed every unseen point at all 23 corners (worst +4.87 %, buf_4's rise_transition at fast_1p65V_m40C). The share did not serve the transition: read that way too, inv_2, inv_4 and inv_8 at typ_0p80V_m40C missed in fall_transition at 173 ps into 5 to 6 fF (up to +6.16 %, a scratch reading of the same calibrations), where the ratio falls from 1.13 at 1 fF to 1.02 at 6.4 fF while the share has barely moved.
* **inv_8 is left out at slow_1p08V_125C.** In the same two builds, inv_1 into inv_8, then inv_2 and inv_4 (``paths_inverters``), read +10.4 % and +10.3 % slow in OpenSTA at the rising input, against the 10 % bound. Timed stage by stage (a scratch script), the first stage carries +23.4 ps of the path's +28.9 ps: OpenSTA gives 137 ps where ngspice gives 113.6 ps. inv_8's pin capacitance is the charge over the swing while the input edge is in flight, 22.9 fF, while the charge that inv_1 moves by its own 50 % crossing is 17.0 fF over half the swing, and inv_1's table reads 113.6 ps at about 18.5 fF of load. That charge would bring the stage within 2 %, but the same rule gives inv_1 2.57 fF, past signoff's factor of 1.35 from its charge over the swing (3.55 fF, a scratch run of ``signoff run --only arcs``). A cell that the list names at a corner is now left out there (``flow.listed_out``), so inv_8 stands on the list at slow_1p08V_125C with these figures, and the bias itself as ``niscale:miss:pin_capacitance_full_swing``: paths_inv1_inv4 reads +8.8 to +9.9 % at every corner of 0.6 V and above.
* **The playback of buf_4 stops at fast_1p65V_m40C, and buf_4 is left out there.** ngspice leaves the playback run of its fitted equations with an overflow in the output stage's NMOS B source (-2.7e224 times -1.5e228) after a Newton step has put its Vds near -10 V, so the own solver check has no playback to be held to and the gates of that corner failed in the builds of commits b65d534 and 440ccfc. Holding the deck's reverse exponent at 80 thermal voltages let that run finish, but buf_4's playback at typ_1p00V_125C, which had run before, then stopped in its PMOS (pwr of 3.3e221). Holding the overdrive within 10 V as well stopped both, with Vds near 1e180 in a Newton step. The deck was put back as it was, and buf_4 stands on the list at fast_1p65V_m40C until its playback runs.
* **inv_8 is left out at typ_0p60V_25C.** ``make fullgrid`` on the libraries of commit b65d534 judged 87,492 entries of the six cells at the 23 corners, and one missed: inv_8's rise_transition at 6.72 ns into 1 fF, +5.15 % (ngspice 982.6 ps, table 1033.2 ps), between the lattice's middle and slowest slews. It stands on the list with that figure, as inv_1 at typ_0p60V_m40C once did for one entry.

Found in the step of the inversion and the tables on demand
-----------------------------------------------------------

* **The hot corner at 0.8 V now ends inv_8's slew axis.** On the 25 °C scale the slews of typ_0p80V_125C reach 7.61 ns, and the own solver's rise delay of inv_8 into 1 fF has changed sign by then, so the rule of U4 ends its axis where the delay is 10 % of Tout50, at 1.17 ns. inv_8's ``max_transition`` there is that end. The corner's gates and its full grid pass with it (figures in ``corners.rst``). The other cells and the corners of 1.0 and 1.2 V keep their axes.
* **The list printer refused every inversion row once the search existed.** Its rule was written for the locked placeholder, so an edge that missed 30 mV could not have stood on the list with its figure. A row now fails where the search's last result for that edge agrees, or where the row still gives the placeholder, and the inversion command itself fails where the list and the agreement differ.
* **The surrogate's rise supply lies above ngspice's for every cell.** The rise crossings of the six cells are 4.9 to 11.0 mV higher from the surrogate, and the fall crossings -3.0 to +6.9 mV off (``inversion.rst``). All twelve agree within 30 mV, so their rows left the list.

Found in the step of the timed paths
------------------------------------

* **A driver sees less than the pin's whole charge.** On commit bda13b4's libraries, inv_1 straight into inv_4 or inv_8 read up to 13.3 % slow. Pin capacitance then became the charge until the driven cell's output crosses 50 %.
* **Fanout chains read fast.** On commit 486dd94's libraries inv_1 at a fanout of eight read -12.7 % at typ_0p40V_25C, as side loads stall the driver's edge after 50 %. Pin capacitance then weighed the settled charge by 0.45.
* **Slow inputs read slow.** At inv_1's last index transition, chains read up to +20.75 % at typ_0p20V_m40C (commit fe7f0da). Pin capacitance is now per input edge; inv_1 and inv_4 are listed where paths still miss.
* **A safe pin capacitance reads every chain slow.** As the largest load a driver sees, chains led by inv_1 read up to +29.4 %, past their 20 % bound at 22 corners (commit 0c7884f), so inv_1 is listed there (``tests/cases/paths_rows.toml``).

Found in a reading of the documents
-----------------------------------

* **The check on demand judges points, not tables.** sg13g2_inv_8 at typ_0p70V_0C passed its 32 points and was written, while 2 of its 712 full-grid entries miss in rise_transition (``corners.rst``). The README says what is judged.
