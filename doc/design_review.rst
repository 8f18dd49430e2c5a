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
     - ``calibrate.RAW_BOUND`` with ``tests/test_calibrate.py``, and the faults fit_swapped and qcm_dropped in ``signoff/sg13g2.toml``.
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

Cases from the second reading
-----------------------------

C1. Near the sign change of the low-supply rise delay, a 1 % error in Tout50 is larger than 5 % of the delay, and the refinement would keep adding points along the crossing. The case holds. ``tests/test_low_supply.py`` runs inv_1 at typ_0p20V_m40C into 1 fF: cell_rise is +17.7 us at 0.23 ms and -3.2 us at 0.46 ms, where Tout50 is 380 us, so 5 % of the delay needs Tout50 right to 0.04 %. The refinement is already limited by a count of added points per axis (``flow.MAX_ADDED``). For 0.4 V and below, the transition axis is to end before the delay nears zero, that end is to be written as ``max_transition``, and the cells' own output transitions are to be checked against it. This comes with step 2 and stands on the list as ``niscale:miss:low_supply_rise_crossing``.

C2. A table made on demand for a supply and temperature off the grid has no measured error. The case holds for the plan. Such a corner is to get its own sixteen unseen points in ngspice, the output is to carry the measured error, and a cell that misses 5 % or 2 ps is to be refused. The on-demand command is not built yet and stands on the list as ``niscale:miss:on_demand_unmeasured``.

C3. The unseen point that guards the sign-change region coincided with a calibration point. The generator in ``niscale/checks/unseen.py`` places it midway in log axes between the two slowest lattice slews and the two smallest lattice loads, and keeps the 1 % distance from every lattice point. It applies at 0.4 V and below, which step 2 builds.
