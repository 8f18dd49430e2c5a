Own solver
==========

``niscale/solver.py`` integrates the output node of an inverter in time, on the same fitted device equations and capacitances that the delay model uses. It gives Tout50, the delay and the 20 % to 80 % output transition without the analytical approximations of Section II of "CMOS Inverter Analytical Delay Model Considering All Operating Regions". Its Tout50 and transition shape the delay and transition tables, and it separates the model's approximation error (model against solver) from the device fit's error (solver against the kit netlist).

Circuit
-------

Each edge is solved in the frame of its driving device, as in the model. The input rises from 0 to Vdd over Tin, either as a straight ramp or as the library's input edge (``input_edge.rst``) stretched over its whole length, and v is the driver's Vds, which starts where the two devices carry the same current with the input off. The node equation is

.. math::

   C \frac{dv}{dt} = C_m \frac{dv_{in}}{dt} + I_{other}(V_{dd} - v_{in}, V_{dd} - v) - I_{driver}(v_{in}, v)

with :math:`C = C_L + C_j + C_d`, where Cj is the junction charge over swing of both devices, Cd the drain side of their coupling (``cm_drain``, the charge that a drain ramp with the gate off pushes into the gate) and Cm the coupling of equation (11), which the input injects (``model.rst``, Vdseff and Cmeff). The currents are ``device.current``, the one current function of the model and the playback deck, and ``device.current_slope`` gives it with its derivative in Vds. The playback deck (``decks/playback.sp``) is the same circuit in ngspice. It holds Cm between the input and the output and a capacitor of Cd − Cm from the output to ground, which is negative for these cells and which ngspice takes as written.

Integration
-----------

Every point of a table and both edges are integrated together as numpy arrays, because the cost of a step is mostly its overhead. The step count is fixed per point. Two passes are made.

.. list-table::
   :header-rows: 1

   * - pass
     - nodes
     - purpose
   * - locate
     - 60 evenly over the ramp, then 60 over 30 C·Vdd/Ion after it, spaced quadratically
     - finds the output's 20 % and 80 % crossings roughly
   * - window
     - 60 up to the window (half of them to the ramp's end when it comes first), then 80 evenly over the window
     - the window runs from the 20 % crossing to the 80 % crossing of the first pass, widened by half that time or by two first-pass steps

Each step is trapezoidal. The coupling charge :math:`C_m (v_{in,1} - v_{in,0})` enters exactly, so the ramp's end needs no node of its own. The implicit half is solved by Newton from the last value carried on. With DIBL and channel-length modulation not negative, the node current falls as v rises, so the residual :math:`g(v) = C v - \tfrac{h}{2} I(v) - q` has :math:`g' \ge C`, and each residual bounds the root to within :math:`g/C` of its guess. A Newton step that leaves those bounds, or moves more than half as far as the step before last, is replaced by bisection, because plain Newton cycled where the current bends (it did with the NMOS and PMOS fits exchanged, and on one candidate input edge at typ_1p20V_25C, where a point cycled between two guesses near its bounds). A point whose charge error is below 1e-6 C·Vdd is held while the others go on, and the solver fails after 20 rounds. It also fails when the output does not reach its 80 % level within the locate horizon, when it starts past its 20 % level, or when a window crossing falls outside the window.

Crossings are read linearly between nodes, as the first crossing of each level. A lower level can therefore never be crossed before a higher one, which is the property that the model's balances lack (finding M1). ``tests/test_solver.py`` holds it on a case whose crossings lie within 11 % of the ramp.

Checks
------

.. list-table::
   :header-rows: 1

   * - test or check
     - what it holds
   * - hand calculation
     - a 1 fs step into 1 pF against C·Vdd/(2 I), with I the driver current at Vds = 0.75 Vdd, within 5 % (1.8 % and 2.0 % on the synthetic devices)
   * - one point per corner
     - the middle lattice point of five corners from 1.2 V to 0.2 V against the playback, 5 % in delay and 1 % in transition
   * - ``python -m niscale.checks.solver``
     - every lattice and unseen point of every cell of a built library against the playback, 5 % in Tout50 and delay and 1 % in transition; run by ``make check``

Against the playback
--------------------

``python -m niscale.checks.solver`` at each corner below, on the commit that placed the lattice at 0.3 (with an option ``--generated``, since removed, at the four corners that had no stored unseen points then, which took the sixteen points that the unseen generator drew there). Each corner has 24 or 25 points and both edges.

.. list-table::
   :header-rows: 1

   * - corner
     - worst Tout50
     - worst delay
     - worst transition
   * - typ_1p20V_25C
     - +0.076 %
     - +0.081 %
     - +0.027 %
   * - typ_0p60V_m40C
     - +0.374 %
     - +0.397 %
     - +0.090 %
   * - typ_0p40V_m40C
     - -0.139 %
     - -0.149 %
     - +0.108 %
   * - typ_0p40V_25C
     - +0.385 %
     - +0.411 %
     - +0.065 %
   * - typ_0p20V_125C
     - +0.144 %
     - +0.156 %
     - +0.029 %

Every figure holds the 5 % and 1 % bounds. The remaining error is the solver's own step count, since the playback ran at 160 steps per ramp and per output transition for these figures (40 since the twelve-corner step, below).

Tables
------

The delay and transition tables are the solver's Tout50 and transition times the ratio of ngspice to the solver at the eight lattice points, read quadratically in log slew and log load, and the delay is Tout50 less the time of the input's 50 % crossing. Both sides are driven by the library's input edge. The tables are exact at the lattice, and between the points they inherit the solver's shape. The model's own Tout50 and transition are kept as reported figures, and the model is held to the ramp-driven solver by the approximation check at the lattice (``input_edge.rst``). The solver's results are kept per point during the index refinement, which asks for the same points many times.

The lattice spans the table range with its middle slew at 0.45 and its middle load at 0.6 of the normalised log axes, less the middle slew at the largest load. A sweep of the middle over 0.2 to 0.6 on the full grids of the five corners below first placed the middle slew at 0.3. The same sweep on the twelve corners of 1.2, 0.6, 0.4 and 0.2 V moved it to 0.45 (section Twelve corners below).

Full grid
---------

``make fullgrid`` judges every written entry that is not a calibration point against ngspice of the kit netlist with the gates' step rule, at 5 % or 2 ps. Before is the model-shaped library (commit 8f1c0f0, lattice middle at 0.5 of both log axes), after is the solver-shaped one with the lattice placed as in ``calibrate.py`` (middle slew at 0.3, middle load at 0.6). The libraries off typ_1p20V_25C were built outside CI. Each cell gives misses and the worst error, whose point is in ``build/checks/fullgrid_CORNER.txt``.

.. list-table::
   :header-rows: 1

   * - corner
     - entries before / after
     - cell_rise before / after
     - cell_fall before / after
     - rise_transition before / after
     - fall_transition before / after
   * - typ_1p20V_25C
     - 217 / 176
     - 1, +5.35 % / 0, -2.66 %
     - 0, +4.86 % / 0, -2.89 %
     - 0, -11.12 % / 0, -7.87 %
     - 1, -6.15 % / 0, -6.42 %
   * - typ_0p60V_m40C
     - 414 / 236
     - 0, +2.66 % / 0, +1.72 %
     - 0, +2.10 % / 0, +3.07 %
     - 77, +11.84 % / 0, +3.60 %
     - 48, -11.37 % / 0, +3.63 %
   * - typ_0p40V_m40C
     - 395 / 320
     - 0, +3.22 % / 0, -0.67 %
     - 0, +1.95 % / 0, +1.25 %
     - 64, -11.92 % / 0, -0.93 %
     - 61, -16.51 % / 0, -2.57 %
   * - typ_0p40V_25C
     - 376 / 320
     - 0, +2.80 % / 0, +1.01 %
     - 0, +2.53 % / 0, +0.54 %
     - 17, -9.45 % / 0, +0.91 %
     - 41, -13.31 % / 0, -1.20 %
   * - typ_0p20V_125C
     - 502 / 521
     - 59, -1620 % / 5, -106.1 %
     - 17, +8.49 % / 0, +0.30 %
     - 20, +11.44 % / 0, -0.26 %
     - 33, +20.69 % / 0, +0.26 %

The entries are per table. At typ_1p20V_25C the worst transitions after (-7.87 % and -6.42 %) lie at 28 to 42 ps into 1 fF, inside the 2 ps floor. The five misses left at typ_0p20V_125C are cell_rise entries along the sign change of the delay (case C1 of ``design_review.rst``), where ngspice gives between -0.68 and +2.9 ns of a Tout50 of 0.3 to 1.4 us, so the table's Tout50 is within 0.1 %. They stand on the list under ``niscale:miss:low_supply_rise_crossing`` until the transition axis ends before that crossing. The after runs used 6 workers. At typ_0p20V_125C they took 173 s and at typ_0p60V_m40C 32 s. At the other three corners the written index was the same as in an earlier run, so every deck was read from the ngspice cache of that run (the cache is keyed by the deck text and the model files).

Cost
----

``make bench`` (``bench/solver_table.py``) under ``taskset -c 0,1``: one written table with both edges takes 0.30 s at typ_1p20V_25C (15 × 12) and 0.41 s at typ_0p20V_125C (25 × 21, worst 0.42 s of five runs). The solver is called during the index refinement, so a cold build of inv_1 at typ_1p20V_25C now takes 12.5 s on two cores, against 7.2 s with the model shape.


Twelve corners
--------------

``make lib`` and ``make check`` now cover inv_1 at typ 1.2, 0.6, 0.4 and 0.2 V at -40, 25 and 125 °C, and ``doc/corners.rst`` (generated by ``python bench/corner_reports.py``) gives each corner's full grid, unseen points, chains, playback and solver figures. Three changes came with them.

* **The lattice middle slew moved from 0.3 to 0.45.** With the middle at 0.3, the full grid missed at typ_0p60V_125C (21 entries, cell_rise up to +7.14 % at 5.8 ns into 1 fF) and at typ_1p20V_m40C (2 rise transitions, +5.5 % at 237 and 326 ps into 1 fF). Along the 1 fF column at typ_0p60V_125C the ngspice/solver Tout50 ratio climbs from 0.959 at the fastest slew to 0.988 by 0.3 of the axis and stays flat, and a quadratic through 0, 0.3 and 1 overshoots by 1.1 % at 0.72, which is 5.5 % of a delay that is a fifth of Tout50. ``python bench/lattice_sweep.py`` on the eleven corners other than typ_1p20V_25C (middle slew 0.2 to 0.6 in steps of 0.05, middle load 0.4, 0.5 and 0.6; full written grids of the libraries built with the middle at 0.3; delays under 5 % of Tout50 left out) gave the fewest misses at 0.45 and 0.5: one entry, at typ_0p60V_m40C, which misses at every middle of 0.4 and above, while typ_0p60V_125C misses at every middle but 0.45 and 0.5. A scratch variant of that sweep on all twelve corners (middle slew 0.3 to 0.6, middle load 0.5 and 0.6, every entry judged) also read the ratio by monotone cubic (PCHIP) in log slew and in both axes; no placement met all twelve corners with any reading, and none had fewer misses than 0.45 with the quadratic (one). typ_1p20V_25C missed nothing at any placement of that variant. The full grid of the libraries built at 0.45 confirmed the sweep: one miss, fall_transition +5.46 % at 636 ps into 1 fF at typ_0p60V_m40C, which the list holds.
* **The playback deck takes the calibration's 40 steps.** Against 160 steps it moved Tout50 by at most 0.010 % and the transition by 0.028 % on 24 points at typ_1p20V_m40C and typ_0p20V_25C, and the finer deck took 72 to 81 s against 17 to 22 s. ``tests/test_playback.py`` holds one point at each of those corners to 0.1 %.
* **The solver check and the playback check share the unseen points' deck.** The solver check plays back the lattice and the unseen points in two decks, and the second is the playback check's own, so the ngspice cache serves it once.



Buffers
-------

A buffer (sg13g2_buf_1, sg13g2_buf_4) is two inverter stages, and the solver integrates both nodes together (``solver.chain_timings``). The node equations are written in node voltages, with each stage's current into its node equal to the pull-up's minus the pull-down's:

.. math::

   \frac{d}{dt}\left[C_{11} V_1 - C_{m2} V_{out} - C_{m1} V_{in}\right] = I_1(V_{in}, V_1), \qquad
   \frac{d}{dt}\left[C_{22} V_{out} - C_{m2} V_1\right] = I_2(V_1, V_{out})

with :math:`C_{11} = C_{j1} + C_{d1} + C_{g2}` and :math:`C_{22} = C_L + C_{j2} + C_{d2}`. net1 (V1) holds the first stage's junctions and the drain side of its coupling, and the second stage's whole gate charge over swing, whose coupling part couples net1 and the output both ways through Cm2. The gate charge of ``fit.py`` is taken with the drain held, so its coupling part is counted once. The output's own swing takes the drain side of the second stage's coupling, as a single stage's does.

Each trapezoidal step solves the output for a given net1 by the bracketed Newton of the single stage, and net1 on the output so found. Because the second stage inverts, net1's residual rises with net1 at least as fast as :math:`C_{11} - C_{m2}^2 / C_{22}`, which is positive for both buffers at every corner, so its Newton keeps a bracket too. Past a rail the device equations no longer keep Vds and Vgs to their own signs, and buf_4 at typ_0p60V_25C fell 0.3 % short of that slope in the first pass, so half of it bounds net1. The output's solve inside each net1 round is held a thousand times tighter than the step's, because its error enters net1's residual through Cm2.

The first pass finds the window of each node's edge, and the second pass puts 30 steps over the input edge, 60 from the start to the end of the output's window, and 80 over each node's window, merged and sorted. Four times as many steps in every part moved Tout50 by at most 0.006 % and the transition by 0.06 % on buf_1 and buf_4 at typ_1p20V_25C (one probe, four points each). The kit's 7 × 7 points of buf_1 or buf_4 at typ_1p20V_25C, both edges, take 2.5 CPU-s against 0.23 CPU-s for inv_1, about eleven times, nearly all of it in the device current (``budgets.rst``).

The playback deck plays both stages with the same capacitances (``playback.network``), and its step rule carries the expected transition of net1 (``measure.Drive.lag``, from the first stage's on current). On a probe of four points at typ_1p20V_25C, typ_0p40V_m40C and typ_0p20V_125C the solver held the playback within 0.02 % in Tout50 and delay and 0.14 % in transition on both buffers. A probe of three points per buffer against ngspice of the kit netlist read Tout50 +6.7 to +11.5 % at 20 ps into 1 fF at typ_1p20V_25C, the device fit's error of both stages in series, and within 0.7 % at typ_0p20V_125C (transition within 1.5 %). ``tests/test_solver.py`` holds the two-node solver with the second stage's gates and coupling removed to the single stage alone, and a buffer against its two stages solved one after the other.
