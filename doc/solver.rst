Own solver
==========

``niscale/solver.py`` integrates the output node of an inverter in time, on the same fitted device equations and capacitances that the delay model uses. It gives Tout50, the delay and the 20 % to 80 % output transition without the analytical approximations of Section II of "CMOS Inverter Analytical Delay Model Considering All Operating Regions". Its transitions shape the transition tables, and it separates the model's approximation error (model against solver) from the device fit's error (solver against the kit netlist).

Circuit
-------

Each edge is solved in the frame of its driving device, as in the model. The input rises as a straight ramp from 0 to Vdd over Tin, and v is the driver's Vds, which starts where the two devices carry the same current with the input off. The node equation is

.. math::

   C \frac{dv}{dt} = C_m \frac{dv_{in}}{dt} + I_{other}(V_{dd} - v_{in}, V_{dd} - v) - I_{driver}(v_{in}, v)

with :math:`C = C_L + C_j + C_m`, where Cj is the junction charge over swing of both devices and Cm the coupling of equation (11). The currents are ``device.current``, the one current function of the model and the playback deck, and ``device.current_slope`` gives it with its derivative in Vds. The playback deck (``decks/playback.sp``) is the same circuit in ngspice.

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

Each step is trapezoidal. The coupling charge :math:`C_m (v_{in,1} - v_{in,0})` enters exactly, so the ramp's end needs no node of its own. The implicit half is solved by Newton from the last value carried on. With DIBL and channel-length modulation not negative, the node current falls as v rises, so the residual :math:`g(v) = C v - \tfrac{h}{2} I(v) - q` has :math:`g' \ge C`, and each residual bounds the root to within :math:`g/C` of its guess. A Newton step that leaves those bounds is replaced by bisection, because plain Newton cycled where the current bends (it did with the NMOS and PMOS fits exchanged). A step ends when the charge error is below 1e-6 C·Vdd, and the solver fails after 20 rounds. It also fails when the output does not reach its 80 % level within the locate horizon, when it starts past its 20 % level, or when a window crossing falls outside the window.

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

SOLVER_RESULTS

Transition tables
-----------------

The rise and fall transition tables are the solver's transition times the ratio of ngspice to the solver at the eight lattice points, read quadratically in log slew and log load. The table is exact at the lattice, and between the points it inherits the solver's shape. The model's own transition estimate is kept only as a reported figure. The solver's results are kept per point during the index refinement, which asks for the same points many times.

FULLGRID_RESULTS

Cost
----

BENCH_RESULTS
