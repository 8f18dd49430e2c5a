Device fit
==========

The delay model needs each transistor of a stage as equations (2) to (4) of "CMOS Inverter Analytical Delay Model Considering All Operating Regions" (Section II), with capacitances per metre of width. We run four ngspice sweeps per device flavour, finger width, length, process, temperature and supply, and fit the current equations to them with lmfit. The capacitances are read from the charge sweeps directly. ``fit.device_params`` returns a ``DeviceParams`` and stores it as JSON under ``build/fit/``, keyed by the sweeps' cache keys and the form of the current function, and ``fit.cell_params`` does this for every geometry of a cell at a corner, with Vmax equal to the corner's supply. ``make fits`` (``python -m niscale fits``) fits every geometry of the six cells at all 23 corners on a process pool of one worker per core.

Sweeps
------

Each sweep is one ngspice process that loads the models once. The device is a single finger of the given width with source and bulk tied to ground. For a PMOS every bias is applied negative, and the tables are read as magnitudes. Its junction geometry is that of the kit's single-finger devices (ad = w × 0.34 um, pd = 2 (w + 0.34 um)).

.. list-table::
   :header-rows: 1

   * - deck
     - biases
     - gives
   * - ``id_vgs.sp``
     - Vgs 0 to Vmax in 10 mV at Vds of 50 mV, Vmax/2 and Vmax
     - I0, n, Vth0, eta (fitted with the Id(Vds) sweep)
   * - ``id_vds.sp``
     - Vds 0 to Vmax in 10 mV at five Vgs spaced evenly above the constant-current threshold at Vds = Vmax
     - alpha, Ksat, Klin, lambda
   * - ``cgate.sp``
     - gate ramp 0 to Vmax in 1 ns (400 steps), drain at 0 and at Vmax, and a DC sweep at the same biases
     - cg, cm_off, cm_lin
   * - ``cdrain.sp``
     - drain ramp 0 to Vmax in 1 ns with the gate at the source, and a DC sweep
     - cj, cm_drain

Capacitances are charge over swing. We integrate the source currents of the ramp after subtracting the DC current at the same bias, so that leakage does not count as charge.

* ``cg`` is the mean of the gate charge over swing with the drain at 0 and at Vmax. A rising input finds one device of the inverter in each of these states.
* ``cm_off`` and ``cm_lin`` come from the drain charge of the ramp with the drain at 0. The charge below the fitted Vth0 over Vth0 gives ``cm_off``, and the rest over (Vmax − Vth0) gives ``cm_lin``, so the weighting of equation (11) returns the whole charge. When Vth0 lies above Vmax both are the whole charge over Vmax.
* ``cj`` is the drain charge of the drain ramp less the charge coupled into the gate, over the swing and per width.
* ``cm_drain`` is that coupled charge over the swing and per width, the coupling as the drain's own swing sees it. It is smaller than the gate ramp's coupling (Cmeff), because a gate ramp also draws the channel's share through the drain, so the model and the solver load the output with ``cm_drain`` and inject Cmeff from the input (``model.rst``).

Current function
----------------

The paper's current is piecewise. Its slope drops from Isub/(n·Ut) to zero at Vth, and (2b) meets (2c) with a kink at Vdsat. ``device.current`` joins the regions with the same eight parameters, as ``model.rst`` writes out: a logistic factor in (Vgs − Vth)/(n·Ut) multiplies Isub and the strong-inversion current, the overdrive of (2b) and (2c) is a softplus of width 3·n·Ut, and (2b) and (2c) meet in a smooth minimum of order 2. Well below threshold the form is (2a), and well above it (2b) or (2c) away from Vdsat. The current and its slope are continuous everywhere. The model, the playback deck and later the solver use this one function.

Fit and judged region
---------------------

The eight parameters are fitted together on both I-V sweeps, on their logarithms, within fixed bounds (i0 1e-3 to 1e4 A/m, n 1 to 3, vth0 0.01 to 1.5 V, eta 1e-4 to 0.3, alpha 1 to 2, ksat and klin 1 to 1e5, lambda 1e-4 to 2). The residual is relative above the constant-current threshold (100 nA × W/L) and on log current below it, for points down to 1e-5 of the on current. A first least-squares pass starts from values read off the curves. A second pass raises each residual to the 4th power, so that the sum of squares leans on the worst point, and runs from the first pass's result and from the start again. The pass with the smaller worst error in the judged region is kept. Both passes weigh the relative error three times where Vgs is at least 0.8 Vmax and Vds at least Vmax/2 above the threshold current (``ON_GATE``, ``ON_DRAIN``, ``ON_WEIGHT``). There the driver sits while a fast input discharges a large load, and the minimax pass alone had left inv_1's NMOS at typ_1p00V_m40C 10.5 to 12.3 % low over that region, which was all of the fit check's +12.4 % there (below). Three regions, all at Vds from Vmax/2 and above the threshold current (every Vgs, Vgs from Vmax/2 and Vgs from 0.8 Vmax), were tried with weights of 2, 3 and 5 on inv_1 at six corners, in scratch copies of ``fit.py`` that are not committed. Weight 3 from 0.8 Vmax took the fit check's fast class at typ_1p00V_m40C and typ_0p80V_m40C furthest down of those that finished (+12.4 and +12.3 % to +4.6 and +6.9 %), and the two wider regions raised the worst judged current error at typ_0p60V_25C further (13.7 % against 11.7 %). With it, the worst judged error of inv_1's NMOS moves from 22.5 to 22.4 % at typ_1p00V_m40C and from 18.5 to 22.2 % at typ_0p80V_m40C, and at 0.6 V from 8.2 to 9.4 % to 11.7 to 12.7 %, in moderate inversion at Vds = 50 mV, so those three corners now stand on the list as well (table below). Every pass must converge within 4000 evaluations, with relative tolerances of 1e-6 on the cost and the parameters. A pass that does not raises ``FitError`` with the device, process, temperature and supply, and ``make fits`` then fails.

The fit is judged where Id is at least 1e-3 of the on current (Vgs = Vmax) at the same Vds, with 0 < Vds ≤ Vmax. The bound is a worst relative current error of 10 % per sweep (``WORST_ERROR``). A miss is stored with the parameters as ``source["miss"]``, naming the device, the sweep and the bias of the worst point, and every library built from that fit repeats it in its header. A fit that misses is still used, and the calibration's raw Tout50 bound of 20 % decides whether the model describes the cell. ``make fits`` writes the worst figure of every device to ``build/fit/report.txt`` and ``build/fit/summary.json``, and it fails unless ``signoff/pending`` holds a row ``niscale:fit:CORNER`` for exactly the corners that miss.

Results per corner
------------------

``bench/fit_corners.py`` fits both devices of sg13g2_inv_1 at every corner and prints the worst judged error of each. The "piecewise" column is the same script run on commit 9729e3f (``PYTHONPATH`` at a checkout of it), which fitted the paper's piecewise current with plain least squares. The "joined" column is commit dc52d89, and the "weighted" column is commit d057aa7, which weighs the on-current region (above).

.. list-table:: Worst judged current error, sg13g2_inv_1 (nmos 0.74 um, pmos 1.12 um, L 0.13 um)
   :header-rows: 1

   * - corner
     - nmos, piecewise
     - pmos, piecewise
     - nmos, joined
     - pmos, joined
     - nmos, weighted
     - pmos, weighted
   * - typ_1p20V_m40C
     - 64.6 % (miss)
     - 46.8 % (miss)
     - 24.7 % (miss)
     - 11.3 % (miss)
     - 24.3 % (miss)
     - 11.9 % (miss)
   * - typ_1p00V_m40C
     - 86.3 % (miss)
     - 47.7 % (miss)
     - 22.5 % (miss)
     - 10.4 % (miss)
     - 22.4 % (miss)
     - 10.8 % (miss)
   * - typ_0p80V_m40C
     - 47.5 % (miss)
     - 45.5 % (miss)
     - 18.5 % (miss)
     - 10.3 % (miss)
     - 22.2 % (miss)
     - 10.3 % (miss)
   * - typ_0p60V_m40C
     - 46.5 % (miss)
     - 34.9 % (miss)
     - 8.2 %
     - 4.7 %
     - 11.7 % (miss)
     - 5.5 %
   * - typ_0p40V_m40C
     - did not converge
     - 10.2 % (miss)
     - 8.4 %
     - 4.8 %
     - 8.4 %
     - 4.8 %
   * - typ_0p20V_m40C
     - 14.0 % (miss)
     - 10.8 % (miss)
     - 6.9 %
     - 6.5 %
     - 6.9 %
     - 6.6 %
   * - typ_1p20V_25C
     - 61.7 % (miss)
     - 45.9 % (miss)
     - 19.8 % (miss)
     - 9.6 %
     - 20.2 % (miss)
     - 9.9 %
   * - typ_1p00V_25C
     - 70.0 % (miss)
     - 48.0 % (miss)
     - 18.9 % (miss)
     - 9.2 %
     - 19.1 % (miss)
     - 9.4 %
   * - typ_0p80V_25C
     - 42.3 % (miss)
     - 46.0 % (miss)
     - 15.0 % (miss)
     - 8.9 %
     - 17.6 % (miss)
     - 10.3 % (miss)
   * - typ_0p60V_25C
     - 44.6 % (miss)
     - 48.8 % (miss)
     - 8.8 %
     - 6.1 %
     - 11.7 % (miss)
     - 7.5 %
   * - typ_0p40V_25C
     - 5.8 %
     - 7.7 %
     - 3.2 %
     - 4.3 %
     - 3.2 %
     - 4.3 %
   * - typ_0p20V_25C
     - 14.5 % (miss)
     - 4.3 %
     - 6.4 %
     - 3.0 %
     - 6.4 %
     - 3.0 %
   * - typ_1p20V_125C
     - 74.5 % (miss)
     - 44.8 % (miss)
     - 17.1 % (miss)
     - 7.3 %
     - 16.9 % (miss)
     - 9.1 %
   * - typ_1p00V_125C
     - 39.5 % (miss)
     - 45.7 % (miss)
     - 15.4 % (miss)
     - 7.3 %
     - 16.0 % (miss)
     - 8.7 %
   * - typ_0p80V_125C
     - 40.4 % (miss)
     - 60.8 % (miss)
     - 13.3 % (miss)
     - 9.2 %
     - 14.3 % (miss)
     - 11.0 % (miss)
   * - typ_0p60V_125C
     - 40.1 % (miss)
     - 36.0 % (miss)
     - 9.4 %
     - 7.5 %
     - 12.7 % (miss)
     - 9.8 %
   * - typ_0p40V_125C
     - 12.2 % (miss)
     - 27.2 % (miss)
     - 2.5 %
     - 3.0 %
     - 3.1 %
     - 4.4 %
   * - typ_0p20V_125C
     - 2.5 %
     - 2.6 %
     - 1.6 %
     - 2.0 %
     - 1.6 %
     - 2.0 %
   * - typ_1p50V_25C
     - 58.8 % (miss)
     - 48.3 % (miss)
     - 21.9 % (miss)
     - 10.6 % (miss)
     - 23.1 % (miss)
     - 11.5 % (miss)
   * - fast_1p32V_m40C
     - 54.3 % (miss)
     - 48.6 % (miss)
     - 23.1 % (miss)
     - 12.1 % (miss)
     - 24.0 % (miss)
     - 12.7 % (miss)
   * - fast_1p65V_m40C
     - 52.9 % (miss)
     - 50.8 % (miss)
     - 26.4 % (miss)
     - 13.6 % (miss)
     - 27.1 % (miss)
     - 13.8 % (miss)
   * - slow_1p08V_125C
     - 59.4 % (miss)
     - 43.4 % (miss)
     - 16.8 % (miss)
     - 7.1 %
     - 16.7 % (miss)
     - 8.1 %
   * - slow_1p35V_125C
     - 65.0 % (miss)
     - 45.8 % (miss)
     - 18.8 % (miss)
     - 8.6 %
     - 19.6 % (miss)
     - 10.5 % (miss)

With the joined form every corner at 0.6 V and below met the bound on both devices, and typ_0p40V_m40C converges. The weighted fit gives that up at 0.6 V (11.7 to 12.7 % on the NMOS) and keeps it at 0.4 V and below. The NMOS still misses at 0.8 V and above (13.3 to 26.4 % joined, 14.3 to 27.1 % weighted), at two biases: Vgs = Vdd with Vds of 10 mV, where the linear-region conductance grows with the gate faster than the (Vgs − Vth)^(alpha/2) of (2b) allows with alpha tied to saturation, and moderate inversion at Vds of 30 to 50 mV. The PMOS misses by 0.3 to 3.6 points at -40 °C from 0.8 V up and at the 1.5 V and fast corners. These corners stand on the list as ``niscale:fit:CORNER`` with their worst device and bias. Softplus widths of 2 to 6 n·Ut and knee orders of 1.5 to 3 moved the NMOS worst by a few points either way at 0.8 V and above in scratch runs, which are not kept, and none met the bound there. At 1.2 V the fitted i0 sits at its lower bound and n near 2.2 to 2.6, because the strong-inversion term below threshold carries the moderate-inversion current. At 0.4 V and below, where the subthreshold current sets the delay, n comes out at 1.4 to 1.8 and i0 well inside its bounds.

``python -m niscale fits --rst doc/fit_corners.rst`` writes the tables below: per process and temperature, the eight parameters, the capacitances and the worst judged error with its bias (Vgs, Vds), at the process's nominal supply (tt 1.2 V, ff 1.32 V, ss 1.08 V) and at 0.2 V. The ff and ss fits at 0.2 V are made for this report only and belong to no corner.

.. include:: fit_corners.rst

Playback
--------

``decks/playback.sp`` writes the current function as an ngspice subcircuit of behavioural sources, with the overdrive, its softplus and the softplus to the power α/2 on nodes of their own, and one instance pulls down for the NMOS and one pulls up for the PMOS. ``cg·W`` sits at the input, the coupling of equation (11) between input and output, and ``cj·W`` and the load at the output. A test holds the subcircuit's current equal to ``device.current`` within 1e-5 at five biases. ``checks.playback.playback`` drives both edges at each (slew, load) point in one ngspice process and compares with ``measure.pulse_points`` on the kit netlist. Both decks take one run per input edge from rest (``measure.timing_control``), the kit netlist at the gates' count ``measure.GATE_STEPS`` and the playback at the calibration's ``measure.STEPS``, and the playback deck takes its on currents and output capacitance from its own sources and capacitors, and its DC transfer from the same equations (``model.dc_input``).

The figures below are the fit's error as the delay sees it, a reported figure with no bound until the own solver exists. Each corner has 24 points: the eight calibration lattice points and sixteen drawn by the unseen generator (seed 1), both on the corner's scaled slew index, made by ``python -m niscale.checks.playback --corner CORNER --reference`` on this commit, which writes the points to ``build/checks/playback_points_CORNER.json``. The piecewise column is the same command with ``--points`` on those files, on a tree of this commit whose ``device.py``, ``fit.py`` and current function in ``playback.sp`` were those of commit 9729e3f. Each entry gives the median and the worst absolute error over both edges. Tout50 stands beside the delay, because at 0.2 V and at the slowest slew into 1 fF the delay is a small difference of two large times.

.. list-table:: Playback against the kit netlist, sg13g2_inv_1, median / worst
   :header-rows: 1

   * - corner
     - delay, piecewise
     - delay, joined
     - Tout50, piecewise
     - Tout50, joined
     - transition, piecewise
     - transition, joined
   * - typ_1p20V_25C
     - 1.8 / 10.5 %
     - 3.9 / 26.6 %
     - 0.9 / 3.0 %
     - 1.7 / 6.0 %
     - 3.9 / 11.3 %
     - 4.8 / 14.5 %
   * - typ_0p60V_m40C
     - 1.5 / 3.8 %
     - 0.9 / 5.6 %
     - 0.7 / 2.7 %
     - 0.6 / 5.4 %
     - 3.5 / 9.2 %
     - 2.9 / 10.7 %
   * - typ_0p40V_m40C
     - fit did not converge
     - 0.7 / 4.0 %
     - fit did not converge
     - 0.3 / 3.9 %
     - fit did not converge
     - 0.6 / 3.7 %
   * - typ_0p40V_25C
     - 0.5 / 2.0 %
     - 0.3 / 2.4 %
     - 0.3 / 0.5 %
     - 0.2 / 1.8 %
     - 0.5 / 2.2 %
     - 1.4 / 3.8 %
   * - typ_0p20V_125C
     - 0.5 / 21.9 %
     - 0.2 / 27.6 %
     - 0.2 / 0.9 %
     - 0.1 / 0.3 %
     - 0.4 / 1.0 %
     - 0.3 / 1.1 %

At 0.4 V and below the joined fit plays back within 4.0 % in Tout50 and 3.8 % in transition. At typ_0p40V_m40C the piecewise fit did not converge. At typ_1p20V_25C the joined fit plays back worse than the piecewise one, although its worst current error fell from 61.7 % to 19.8 %. The minimax-leaning pass trades the median current error (4.1 % to 7.6 % on the NMOS Id(Vds) sweep, 6.0 % to 7.8 % on Id(Vgs)) for the worst one, and the delay follows the median. Its worst delay error (26.6 %) is the slowest slew into 1 fF on the rising output, where Tout50 is off by 1.3 %. A plain least-squares pass on the joined form gave 3.1 / 16.1 % in delay and 2.6 / 11.4 % in transition at typ_1p20V_25C in a scratch run, with the NMOS current 29.2 % off at its worst. We keep the pass with the smaller worst current error, because that is the bound the fit is held to.

At a step-like input (1 ps slew) into 200 fF, the playback delay equals the charge (C·V/2 plus a full swing on the coupling) over ``device.current`` at Vgs = Vdd and Vds = 0.75 Vdd within 3 % (``tests/test_playback.py``).

Where the fit check misses
--------------------------

The fit check compares the own solver with ngspice's eight lattice runs of the cell. ``bench/fit_locate.py`` runs that check again at each miss with one part of the solver taken from ngspice, so that the part's share of the miss can be read off. The study keeps its own integrator, a copy of ``solver._integrate`` and ``solver._solve`` in which the node charge Q(Vin, Vout) and the device currents are functions passed in. With the fitted equations and constant capacitances it reproduces ``solver.timings`` to 1e-14 relative at every studied point, and a test holds it to 1e-6. The study ran on the fit and solver before the fix below (commit 9342533), and the product solver was not changed for it.

Each transistor is taken exactly as the cell's netlist draws it (w, l, ng, ad, as, pd, ps), with the corner's model section and temperature.

.. list-table:: Parts taken from ngspice
   :header-rows: 1

   * - part
     - in place of
     - from
   * - nmos, pmos, currents
     - equations (2) to (4) of the NMOS, the PMOS, or both
     - ``decks/id_grid.sp``: one nested DC sweep, Vgs 0 to Vdd in Vdd/200 and Vds from −0.5 Vdd to 1.5 Vdd in Vdd/200, read through a bicubic spline whose Vds derivative is the Newton slope
   * - junctions
     - ``cj·W`` of both drains
     - the drain ramp of ``cdrain.sp`` with the gate off, less the charge coupled to the gate, as a charge curve J(Vd)
   * - coupling_in
     - ``Cm·Vin``, the input's side of the coupling
     - the charge leaving the drain along the gate ramp of ``cgate.sp`` with the drain at 0, the curve that ``cm_off`` and ``cm_lin`` are read from
   * - coupling_out
     - ``Cm·Vout``, the output's side of the coupling
     - the gate's share G(Vd) of the ``cdrain.sp`` drain ramp with the gate off
   * - coupling
     - both sides
     - G(Vd), less the gate ramp's charge at the drain held at 0 and at Vdd, mixed linearly in Vd so that the charge stays one function of both voltages
   * - all
     - currents, junctions and coupling together
     -

The studied points are every lattice point with a fit-check error of 5 % or more, on the four inverters at the nine corners of the tables, and at typ_0p60V_25C and typ_0p60V_125C the smallest load at the middle and the slowest lattice slew of inv_4 and inv_8, both edges. The 0.6 V misses lie at the middle slew (1748 ps and 1087 ps) against the very slow bound of 2 %. The baseline is the study's integrator with everything fitted, and it equals the stored calibration's solver value at every point. Each error is the solver's Tout50 over ngspice's, minus one, on the library's input edge, and a part's share of the miss is (baseline − replaced) / baseline.

.. list-table:: Median share of the miss by corner, smallest lattice load (1 fF) and larger loads
   :header-rows: 1

   * - corner
     - load
     - points
     - currents
     - junctions
     - coupling_in
     - coupling_out
     - coupling
     - all
   * - typ_1p50V_25C
     - 1 fF
     - 8
     - 23 %
     - 2 %
     - -2 %
     - 90 %
     - 85 %
     - 108 %
   * - typ_1p50V_25C
     - larger
     - 8
     - 103 %
     - 0 %
     - 0 %
     - -2 %
     - -3 %
     - 100 %
   * - fast_1p32V_m40C
     - 1 fF
     - 8
     - 32 %
     - 1 %
     - -1 %
     - 82 %
     - 81 %
     - 109 %
   * - fast_1p32V_m40C
     - larger
     - 12
     - 96 %
     - 0 %
     - 0 %
     - 3 %
     - 4 %
     - 100 %
   * - fast_1p65V_m40C
     - 1 fF
     - 8
     - 26 %
     - 1 %
     - -5 %
     - 97 %
     - 80 %
     - 104 %
   * - fast_1p65V_m40C
     - larger
     - 8
     - 104 %
     - 0 %
     - 0 %
     - -3 %
     - -3 %
     - 100 %
   * - typ_1p00V_m40C
     - 1 fF
     - 8
     - 33 %
     - 3 %
     - 3 %
     - 84 %
     - 86 %
     - 115 %
   * - typ_1p00V_m40C
     - larger
     - 8
     - 94 %
     - 0 %
     - 1 %
     - 5 %
     - 7 %
     - 100 %
   * - typ_0p80V_m40C
     - 1 fF
     - 5
     - 40 %
     - 3 %
     - 7 %
     - 92 %
     - 93 %
     - 123 %
   * - typ_0p80V_m40C
     - larger
     - 8
     - 95 %
     - 0 %
     - 1 %
     - 4 %
     - 6 %
     - 100 %
   * - slow_1p08V_125C
     - 1 fF
     - 8
     - 24 %
     - 5 %
     - 5 %
     - 93 %
     - 97 %
     - 123 %
   * - slow_1p35V_125C
     - 1 fF
     - 7
     - 17 %
     - 3 %
     - 1 %
     - 82 %
     - 84 %
     - 107 %
   * - slow_1p35V_125C
     - larger
     - 5
     - 102 %
     - 0 %
     - 0 %
     - -2 %
     - -2 %
     - 100 %
   * - typ_0p60V_25C
     - larger
     - 4
     - 99 %
     - 0 %
     - 0 %
     - 1 %
     - 2 %
     - 100 %
   * - typ_0p60V_25C
     - 1 fF
     - 8
     - 16 %
     - 2 %
     - 13 %
     - 80 %
     - 90 %
     - 104 %
   * - typ_0p60V_125C
     - larger
     - 5
     - 98 %
     - 0 %
     - 0 %
     - 1 %
     - 2 %
     - 100 %
   * - typ_0p60V_125C
     - 1 fF
     - 8
     - -9 %
     - 1 %
     - 8 %
     - 97 %
     - 103 %
     - 97 %

We read the misses as follows.

* Fastest slew into 1 fF, both edges (typ_1p50V_25C, the fast and slow corners, and the 1 fF points at typ_1p00V_m40C and typ_0p80V_m40C). The miss lies in the output's side of the gate-drain coupling. The solver puts the whole Cmeff on the output node, but a drain that moves with its gate off sees only the gate's share of the drain ramp, which the fit keeps as ``capacitance_checks.cm_drain_ramp``. For inv_4 at typ_1p20V_25C that is 1.24 fF against a Cm of 2.04 fF on the NMOS, and 1.58 against 2.77 fF on the PMOS. Replacing the output's side alone takes these 52 points from +5.0 to +11.1 % to −0.8 to +3.4 %, a median share of 82 to 97 % by corner. The input's side and the junctions have little share (medians of −5 to +7 % and 1 to 5 %). The currents take 12 to 59 %, which overlaps the coupling's share, because both change the same charge balance.
* Fastest slew into the largest lattice load (typ_1p00V_m40C and typ_0p80V_m40C falling, +12.3 to +12.4 %, and the larger loads of the other corners). The miss is the driver's current alone. At the largest load the swept NMOS takes the falling output to +0.1 to +0.2 %, and the swept PMOS the rising one to +0.3 %, at every cell. At the loads between (31 to 107 fF) the driver's current takes most of the miss too, and the coupling the rest. The fitted NMOS of inv_1 at typ_1p00V_m40C is 10.5 to 12.3 % low at Vgs = Vdd from Vds = Vdd down to Vdd/2, where the driver works before Tout50, and not only at the 10 to 50 mV where the fit's worst error lies. Its median error over the Id(Vds) sweep is 9.7 %, because the minimax pass spreads the error over the whole sweep. At typ_1p50V_25C and slow_1p35V_125C the same bias is 7 to 15 % high on inv_1, so the larger loads there come out too fast (−5 to −10 %, inside the bound).
* 0.6 V, middle slew into 1 fF (+1.95 to +2.45 %). The output's side of the coupling again: replacing it takes every such point to +0.01 to +0.57 %. The currents' share is small and of either sign.

With every part from ngspice the solver lands within −2.6 to +0.3 % of ngspice at every studied point. The rest is largest on the falling output at 1 fF (−0.7 to −2.6 %), and the study does not locate it. For the fit this points at two changes: the output node's coupling capacitance from the drain ramp apart from the input's injection (Cmeff), and an NMOS fit that holds the saturation current at Vgs = Vdd at the low-voltage, cold corners.

Both were made. The fit weighs the on-current region (above), and ``cm_drain`` loads the output in the model, the solver and the playback deck. On the build of all six cells at the 23 corners that followed (commit d057aa7, ``build/calib``), no cell misses the fit check, whose worst figures are +6.78 % in the fast class (inv_8, typ_0p80V_m40C, largest load), +3.69 % slow (inv_4, typ_1p20V_25C) and +1.27 % very slow (inv_2, typ_0p80V_m40C). The same points read up to +12.41, +11.09 and +2.45 % before. The buffers' worst fit-check figure fell from +15.5 % to +6.7 %. The approximation check moved with the model: its fast-input delay at the smallest load rose from +9.6 % to +12.1 % at worst (inv_8, slow_1p08V_125C), within its 13 %, because a smaller load leaves a shorter delay for the same closed forms.

.. csv-table:: Fit-check Tout50 error with one part from ngspice, every studied point
   :header: corner, cell, edge, slew ps, load fF, baseline, nmos, pmos, currents, junctions, coupling_in, coupling_out, coupling, all

   typ_1p50V_25C, inv_1, rise, 18.6, 1, +6.50 %, +5.64 %, +6.31 %, +5.39 %, +6.31 %, +6.59 %, +1.17 %, +1.01 %, -0.16 %
   typ_1p50V_25C, inv_1, rise, 18.6, 300, -5.26 %, -5.26 %, +0.26 %, +0.26 %, -5.26 %, -5.27 %, -5.43 %, -5.49 %, +0.01 %
   typ_1p50V_25C, inv_1, fall, 18.6, 1, +5.01 %, +4.41 %, +4.18 %, +3.51 %, +4.89 %, +5.01 %, +0.54 %, +0.62 %, -1.24 %
   typ_1p50V_25C, inv_1, fall, 18.6, 300, -9.65 %, +0.18 %, -9.65 %, +0.18 %, -9.64 %, -9.66 %, -9.80 %, -9.83 %, -0.03 %
   typ_1p50V_25C, inv_2, rise, 18.6, 1, +8.08 %, +7.40 %, +7.44 %, +6.69 %, +7.97 %, +8.26 %, +1.06 %, +1.32 %, +0.01 %
   typ_1p50V_25C, inv_2, rise, 18.6, 600, -5.26 %, -5.26 %, +0.26 %, +0.26 %, -5.26 %, -5.27 %, -5.43 %, -5.49 %, +0.01 %
   typ_1p50V_25C, inv_2, fall, 18.6, 1, +6.70 %, +5.47 %, +5.90 %, +4.60 %, +6.61 %, +6.81 %, +0.54 %, +0.98 %, -1.15 %
   typ_1p50V_25C, inv_2, fall, 18.6, 600, -9.64 %, +0.19 %, -9.64 %, +0.19 %, -9.63 %, -9.65 %, -9.79 %, -9.82 %, -0.02 %
   typ_1p50V_25C, inv_4, rise, 18.6, 1, +8.91 %, +8.32 %, +8.06 %, +7.43 %, +8.78 %, +9.14 %, +0.95 %, +1.52 %, +0.11 %
   typ_1p50V_25C, inv_4, rise, 18.6, 1200, -5.26 %, -5.26 %, +0.26 %, +0.26 %, -5.26 %, -5.27 %, -5.43 %, -5.49 %, +0.01 %
   typ_1p50V_25C, inv_4, fall, 18.6, 1, +7.45 %, +6.00 %, +6.73 %, +5.19 %, +7.35 %, +7.62 %, +0.35 %, +1.05 %, -1.09 %
   typ_1p50V_25C, inv_4, fall, 18.6, 1200, -9.63 %, +0.19 %, -9.63 %, +0.19 %, -9.63 %, -9.64 %, -9.79 %, -9.82 %, -0.02 %
   typ_1p50V_25C, inv_8, rise, 18.6, 1, +9.42 %, +8.88 %, +8.47 %, +7.91 %, +9.27 %, +9.67 %, +0.84 %, +1.60 %, +0.17 %
   typ_1p50V_25C, inv_8, rise, 18.6, 2400, -5.26 %, -5.26 %, +0.26 %, +0.26 %, -5.26 %, -5.27 %, -5.43 %, -5.49 %, +0.01 %
   typ_1p50V_25C, inv_8, fall, 18.6, 1, +7.90 %, +6.31 %, +7.20 %, +5.55 %, +7.79 %, +8.11 %, +0.21 %, +1.11 %, -1.07 %
   typ_1p50V_25C, inv_8, fall, 18.6, 2400, -9.63 %, +0.19 %, -9.63 %, +0.19 %, -9.63 %, -9.64 %, -9.79 %, -9.82 %, -0.02 %
   fast_1p32V_m40C, inv_1, rise, 18.6, 1, +6.48 %, +5.36 %, +6.31 %, +5.13 %, +6.34 %, +6.57 %, +1.39 %, +1.11 %, -0.27 %
   fast_1p32V_m40C, inv_1, rise, 18.6, 300, -5.17 %, -5.17 %, +0.27 %, +0.26 %, -5.17 %, -5.18 %, -5.34 %, -5.40 %, +0.01 %
   fast_1p32V_m40C, inv_1, fall, 18.6, 1, +7.52 %, +4.43 %, +6.37 %, +3.29 %, +7.39 %, +7.45 %, +2.74 %, +2.72 %, -1.32 %
   fast_1p32V_m40C, inv_1, fall, 18.6, 31, +5.47 %, +1.13 %, +5.42 %, +1.09 %, +5.48 %, +5.39 %, +4.31 %, +4.12 %, -0.18 %
   fast_1p32V_m40C, inv_1, fall, 18.6, 300, +5.50 %, +0.19 %, +5.50 %, +0.19 %, +5.50 %, +5.49 %, +5.32 %, +5.28 %, -0.02 %
   fast_1p32V_m40C, inv_2, rise, 18.6, 1, +8.06 %, +7.02 %, +7.50 %, +6.40 %, +7.97 %, +8.25 %, +1.28 %, +1.31 %, -0.16 %
   fast_1p32V_m40C, inv_2, rise, 18.6, 600, -5.16 %, -5.16 %, +0.27 %, +0.27 %, -5.16 %, -5.18 %, -5.34 %, -5.40 %, +0.01 %
   fast_1p32V_m40C, inv_2, fall, 18.6, 1, +8.57 %, +5.52 %, +7.43 %, +4.36 %, +8.48 %, +8.58 %, +2.17 %, +2.42 %, -1.30 %
   fast_1p32V_m40C, inv_2, fall, 18.6, 46, +5.53 %, +1.39 %, +5.46 %, +1.33 %, +5.53 %, +5.44 %, +4.16 %, +3.92 %, -0.19 %
   fast_1p32V_m40C, inv_2, fall, 18.6, 600, +5.51 %, +0.19 %, +5.51 %, +0.19 %, +5.51 %, +5.50 %, +5.33 %, +5.29 %, -0.02 %
   fast_1p32V_m40C, inv_4, rise, 18.6, 1, +8.89 %, +7.91 %, +8.13 %, +7.14 %, +8.77 %, +9.15 %, +1.11 %, +1.40 %, -0.10 %
   fast_1p32V_m40C, inv_4, rise, 18.6, 1200, -5.16 %, -5.16 %, +0.27 %, +0.27 %, -5.16 %, -5.17 %, -5.34 %, -5.40 %, +0.01 %
   fast_1p32V_m40C, inv_4, fall, 18.6, 1, +9.08 %, +6.08 %, +7.99 %, +4.98 %, +8.97 %, +9.15 %, +1.76 %, +2.20 %, -1.28 %
   fast_1p32V_m40C, inv_4, fall, 18.6, 70, +5.57 %, +1.63 %, +5.48 %, +1.55 %, +5.57 %, +5.47 %, +3.98 %, +3.71 %, -0.20 %
   fast_1p32V_m40C, inv_4, fall, 18.6, 1200, +5.52 %, +0.20 %, +5.52 %, +0.20 %, +5.52 %, +5.50 %, +5.33 %, +5.29 %, -0.02 %
   fast_1p32V_m40C, inv_8, rise, 18.6, 1, +9.38 %, +8.47 %, +8.54 %, +7.62 %, +9.26 %, +9.68 %, +0.94 %, +1.42 %, -0.05 %
   fast_1p32V_m40C, inv_8, rise, 18.6, 2400, -5.16 %, -5.16 %, +0.27 %, +0.27 %, -5.16 %, -5.17 %, -5.34 %, -5.40 %, +0.01 %
   fast_1p32V_m40C, inv_8, fall, 18.6, 1, +9.39 %, +6.43 %, +8.34 %, +5.36 %, +9.27 %, +9.49 %, +1.45 %, +2.04 %, -1.25 %
   fast_1p32V_m40C, inv_8, fall, 18.6, 107, +5.65 %, +1.89 %, +5.53 %, +1.77 %, +5.66 %, +5.54 %, +3.84 %, +3.54 %, -0.23 %
   fast_1p32V_m40C, inv_8, fall, 18.6, 2400, +5.52 %, +0.20 %, +5.52 %, +0.20 %, +5.52 %, +5.50 %, +5.33 %, +5.29 %, -0.02 %
   fast_1p65V_m40C, inv_1, rise, 18.6, 1, +6.20 %, +5.83 %, +5.44 %, +5.05 %, +6.09 %, +6.39 %, +0.77 %, +1.22 %, +0.01 %
   fast_1p65V_m40C, inv_1, rise, 18.6, 300, -5.88 %, -5.88 %, +0.30 %, +0.30 %, -5.88 %, -5.89 %, -6.07 %, -6.14 %, +0.02 %
   fast_1p65V_m40C, inv_1, fall, 18.6, 1, +5.34 %, +3.61 %, +4.99 %, +3.23 %, +5.29 %, +5.54 %, +0.46 %, +1.16 %, -0.92 %
   fast_1p65V_m40C, inv_1, fall, 18.6, 300, -8.46 %, +0.19 %, -8.46 %, +0.19 %, -8.46 %, -8.47 %, -8.64 %, -8.66 %, -0.03 %
   fast_1p65V_m40C, inv_2, rise, 18.6, 1, +7.46 %, +7.18 %, +6.39 %, +6.10 %, +7.40 %, +7.79 %, +0.47 %, +1.49 %, +0.15 %
   fast_1p65V_m40C, inv_2, rise, 18.6, 600, -5.88 %, -5.88 %, +0.30 %, +0.30 %, -5.88 %, -5.89 %, -6.07 %, -6.14 %, +0.02 %
   fast_1p65V_m40C, inv_2, fall, 18.6, 1, +6.53 %, +4.47 %, +6.25 %, +4.17 %, +6.50 %, +6.91 %, +0.21 %, +1.43 %, -0.78 %
   fast_1p65V_m40C, inv_2, fall, 18.6, 600, -8.45 %, +0.20 %, -8.45 %, +0.20 %, -8.45 %, -8.46 %, -8.62 %, -8.65 %, -0.03 %
   fast_1p65V_m40C, inv_4, rise, 18.6, 1, +8.13 %, +7.89 %, +6.93 %, +6.69 %, +8.06 %, +8.54 %, +0.26 %, +1.60 %, +0.22 %
   fast_1p65V_m40C, inv_4, rise, 18.6, 1200, -5.88 %, -5.88 %, +0.30 %, +0.30 %, -5.88 %, -5.89 %, -6.07 %, -6.14 %, +0.01 %
   fast_1p65V_m40C, inv_4, fall, 18.6, 1, +7.09 %, +4.92 %, +6.84 %, +4.66 %, +7.07 %, +7.57 %, +0.02 %, +1.51 %, -0.70 %
   fast_1p65V_m40C, inv_4, fall, 18.6, 1200, -8.44 %, +0.21 %, -8.44 %, +0.20 %, -8.44 %, -8.45 %, -8.62 %, -8.65 %, -0.03 %
   fast_1p65V_m40C, inv_8, rise, 18.6, 1, +8.49 %, +8.27 %, +7.24 %, +7.02 %, +8.41 %, +8.95 %, +0.12 %, +1.66 %, +0.25 %
   fast_1p65V_m40C, inv_8, rise, 18.6, 2400, -5.88 %, -5.88 %, +0.30 %, +0.30 %, -5.88 %, -5.89 %, -6.07 %, -6.13 %, +0.02 %
   fast_1p65V_m40C, inv_8, fall, 18.6, 1, +7.41 %, +5.20 %, +7.18 %, +4.97 %, +7.39 %, +7.94 %, -0.11 %, +1.54 %, -0.65 %
   fast_1p65V_m40C, inv_8, fall, 18.6, 2400, -8.44 %, +0.21 %, -8.44 %, +0.21 %, -8.44 %, -8.45 %, -8.62 %, -8.65 %, -0.02 %
   typ_1p00V_m40C, inv_1, rise, 29.6, 1, +5.00 %, +3.71 %, +5.60 %, +4.16 %, +4.86 %, +4.88 %, +1.21 %, +0.76 %, -0.55 %
   typ_1p00V_m40C, inv_1, fall, 29.6, 1, +7.34 %, +4.47 %, +5.77 %, +3.00 %, +7.18 %, +7.04 %, +3.43 %, +3.03 %, -1.42 %
   typ_1p00V_m40C, inv_1, fall, 29.6, 31, +10.04 %, +1.01 %, +10.02 %, +0.99 %, +10.05 %, +9.94 %, +9.06 %, +8.81 %, -0.08 %
   typ_1p00V_m40C, inv_1, fall, 29.6, 300, +12.40 %, +0.14 %, +12.40 %, +0.14 %, +12.41 %, +12.39 %, +12.26 %, +12.22 %, -0.02 %
   typ_1p00V_m40C, inv_2, rise, 29.6, 1, +6.20 %, +4.60 %, +6.63 %, +4.87 %, +6.08 %, +6.09 %, +0.74 %, +0.82 %, -0.65 %
   typ_1p00V_m40C, inv_2, fall, 29.6, 1, +7.71 %, +5.37 %, +5.89 %, +3.67 %, +7.49 %, +7.34 %, +1.98 %, +1.72 %, -1.60 %
   typ_1p00V_m40C, inv_2, fall, 29.6, 46, +9.51 %, +1.26 %, +9.47 %, +1.23 %, +9.52 %, +9.40 %, +8.34 %, +8.06 %, -0.07 %
   typ_1p00V_m40C, inv_2, fall, 29.6, 600, +12.41 %, +0.15 %, +12.41 %, +0.15 %, +12.41 %, +12.39 %, +12.26 %, +12.22 %, -0.02 %
   typ_1p00V_m40C, inv_4, rise, 29.6, 1, +6.92 %, +5.29 %, +7.27 %, +5.47 %, +6.77 %, +6.84 %, +0.49 %, +0.76 %, -0.79 %
   typ_1p00V_m40C, inv_4, fall, 29.6, 1, +7.95 %, +5.89 %, +6.16 %, +4.22 %, +7.64 %, +7.56 %, +1.45 %, +1.21 %, -1.79 %
   typ_1p00V_m40C, inv_4, fall, 29.6, 70, +8.99 %, +1.51 %, +8.93 %, +1.46 %, +9.00 %, +8.85 %, +7.61 %, +7.27 %, -0.08 %
   typ_1p00V_m40C, inv_4, fall, 29.6, 1200, +12.41 %, +0.15 %, +12.41 %, +0.15 %, +12.41 %, +12.40 %, +12.26 %, +12.22 %, -0.01 %
   typ_1p00V_m40C, inv_8, rise, 29.6, 1, +7.40 %, +5.73 %, +7.71 %, +5.87 %, +7.22 %, +7.34 %, +0.30 %, +0.64 %, -0.86 %
   typ_1p00V_m40C, inv_8, fall, 29.6, 1, +8.14 %, +6.23 %, +6.40 %, +4.53 %, +7.78 %, +7.74 %, +1.08 %, +0.86 %, -1.90 %
   typ_1p00V_m40C, inv_8, fall, 29.6, 107, +8.46 %, +1.76 %, +8.37 %, +1.68 %, +8.47 %, +8.30 %, +6.88 %, +6.47 %, -0.09 %
   typ_1p00V_m40C, inv_8, fall, 29.6, 2400, +12.41 %, +0.15 %, +12.41 %, +0.15 %, +12.41 %, +12.40 %, +12.26 %, +12.22 %, -0.01 %
   typ_0p80V_m40C, inv_1, fall, 64.1, 1, +5.42 %, +3.69 %, +4.21 %, +2.55 %, +5.29 %, +5.08 %, +2.60 %, +2.10 %, -1.02 %
   typ_0p80V_m40C, inv_1, fall, 64.1, 31, +9.46 %, +0.85 %, +9.44 %, +0.84 %, +9.47 %, +9.36 %, +8.72 %, +8.51 %, +0.01 %
   typ_0p80V_m40C, inv_1, fall, 64.1, 300, +12.33 %, +0.12 %, +12.33 %, +0.12 %, +12.33 %, +12.31 %, +12.22 %, +12.18 %, -0.00 %
   typ_0p80V_m40C, inv_2, fall, 64.1, 1, +5.64 %, +4.62 %, +4.09 %, +3.14 %, +5.49 %, +5.24 %, +1.31 %, +1.13 %, -1.27 %
   typ_0p80V_m40C, inv_2, fall, 64.1, 46, +8.82 %, +1.06 %, +8.80 %, +1.04 %, +8.83 %, +8.71 %, +7.92 %, +7.65 %, +0.02 %
   typ_0p80V_m40C, inv_2, fall, 64.1, 600, +12.33 %, +0.13 %, +12.33 %, +0.13 %, +12.33 %, +12.32 %, +12.22 %, +12.18 %, -0.00 %
   typ_0p80V_m40C, inv_4, fall, 64.1, 1, +5.71 %, +5.00 %, +4.07 %, +3.42 %, +5.48 %, +5.30 %, +0.48 %, +0.41 %, -1.46 %
   typ_0p80V_m40C, inv_4, fall, 64.1, 70, +8.15 %, +1.26 %, +8.11 %, +1.23 %, +8.16 %, +8.01 %, +7.09 %, +6.78 %, +0.02 %
   typ_0p80V_m40C, inv_4, fall, 64.1, 1200, +12.33 %, +0.13 %, +12.33 %, +0.13 %, +12.33 %, +12.32 %, +12.22 %, +12.19 %, -0.00 %
   typ_0p80V_m40C, inv_8, rise, 64.1, 1, +5.06 %, +3.67 %, +5.58 %, +4.10 %, +4.90 %, +4.88 %, -0.32 %, +0.16 %, -0.88 %
   typ_0p80V_m40C, inv_8, fall, 64.1, 1, +5.73 %, +5.18 %, +4.06 %, +3.57 %, +5.41 %, +5.33 %, +0.02 %, -0.02 %, -1.63 %
   typ_0p80V_m40C, inv_8, fall, 64.1, 107, +7.48 %, +1.47 %, +7.42 %, +1.42 %, +7.49 %, +7.31 %, +6.26 %, +5.90 %, +0.02 %
   typ_0p80V_m40C, inv_8, fall, 64.1, 2400, +12.33 %, +0.13 %, +12.33 %, +0.13 %, +12.33 %, +12.32 %, +12.22 %, +12.19 %, -0.00 %
   slow_1p08V_125C, inv_1, rise, 18.6, 1, +9.10 %, +7.18 %, +7.90 %, +5.97 %, +8.75 %, +8.90 %, +3.27 %, +2.62 %, -0.84 %
   slow_1p08V_125C, inv_1, fall, 18.6, 1, +5.06 %, +5.55 %, +3.80 %, +4.20 %, +4.71 %, +4.69 %, -0.12 %, -0.57 %, -1.98 %
   slow_1p08V_125C, inv_2, rise, 18.6, 1, +10.11 %, +7.92 %, +8.94 %, +6.75 %, +9.81 %, +9.97 %, +2.33 %, +2.21 %, -0.90 %
   slow_1p08V_125C, inv_2, fall, 18.6, 1, +6.11 %, +6.37 %, +4.84 %, +5.02 %, +5.78 %, +5.67 %, -0.59 %, -1.00 %, -2.30 %
   slow_1p08V_125C, inv_4, rise, 18.6, 1, +10.67 %, +8.49 %, +9.52 %, +7.35 %, +10.30 %, +10.56 %, +2.09 %, +2.11 %, -1.04 %
   slow_1p08V_125C, inv_4, fall, 18.6, 1, +6.84 %, +6.99 %, +5.58 %, +5.66 %, +6.43 %, +6.36 %, -0.74 %, -1.14 %, -2.50 %
   slow_1p08V_125C, inv_8, rise, 18.6, 1, +11.09 %, +8.94 %, +9.95 %, +7.81 %, +10.67 %, +11.00 %, +1.86 %, +1.95 %, -1.09 %
   slow_1p08V_125C, inv_8, fall, 18.6, 1, +7.16 %, +7.26 %, +5.89 %, +5.92 %, +6.68 %, +6.63 %, -0.83 %, -1.22 %, -2.60 %
   slow_1p35V_125C, inv_1, rise, 18.6, 1, +6.78 %, +5.41 %, +7.09 %, +5.62 %, +6.52 %, +6.75 %, +1.60 %, +1.11 %, -0.47 %
   slow_1p35V_125C, inv_1, fall, 18.6, 31, -5.57 %, +1.28 %, -5.59 %, +1.26 %, -5.55 %, -5.65 %, -6.56 %, -6.76 %, -0.06 %
   slow_1p35V_125C, inv_1, fall, 18.6, 300, -9.10 %, +0.17 %, -9.10 %, +0.17 %, -9.09 %, -9.11 %, -9.24 %, -9.27 %, -0.02 %
   slow_1p35V_125C, inv_2, rise, 18.6, 1, +8.53 %, +7.08 %, +8.36 %, +6.82 %, +8.33 %, +8.54 %, +1.81 %, +1.52 %, -0.37 %
   slow_1p35V_125C, inv_2, fall, 18.6, 1, +5.90 %, +6.43 %, +4.78 %, +5.18 %, +5.73 %, +5.68 %, -0.40 %, -0.47 %, -1.60 %
   slow_1p35V_125C, inv_2, fall, 18.6, 600, -9.09 %, +0.18 %, -9.09 %, +0.18 %, -9.09 %, -9.10 %, -9.23 %, -9.26 %, -0.01 %
   slow_1p35V_125C, inv_4, rise, 18.6, 1, +9.57 %, +8.13 %, +9.19 %, +7.64 %, +9.34 %, +9.61 %, +1.78 %, +1.62 %, -0.32 %
   slow_1p35V_125C, inv_4, fall, 18.6, 1, +6.70 %, +6.94 %, +5.60 %, +5.70 %, +6.49 %, +6.51 %, -0.35 %, -0.33 %, -1.69 %
   slow_1p35V_125C, inv_4, fall, 18.6, 1200, -9.08 %, +0.18 %, -9.08 %, +0.18 %, -9.08 %, -9.10 %, -9.23 %, -9.26 %, -0.01 %
   slow_1p35V_125C, inv_8, rise, 18.6, 1, +10.10 %, +8.66 %, +9.59 %, +8.06 %, +9.83 %, +10.17 %, +1.79 %, +1.71 %, -0.30 %
   slow_1p35V_125C, inv_8, fall, 18.6, 1, +7.27 %, +7.36 %, +6.18 %, +6.14 %, +7.04 %, +7.09 %, -0.39 %, -0.28 %, -1.71 %
   slow_1p35V_125C, inv_8, fall, 18.6, 2400, -9.08 %, +0.18 %, -9.08 %, +0.18 %, -9.08 %, -9.10 %, -9.22 %, -9.26 %, -0.01 %
   typ_0p60V_25C, inv_1, fall, 192.4, 300, +6.11 %, +0.09 %, +6.11 %, +0.09 %, +6.11 %, +6.10 %, +6.04 %, +6.01 %, -0.00 %
   typ_0p60V_25C, inv_2, fall, 192.4, 600, +6.11 %, +0.09 %, +6.11 %, +0.09 %, +6.11 %, +6.10 %, +6.04 %, +6.01 %, -0.00 %
   typ_0p60V_25C, inv_4, rise, 1748.2, 1, +2.03 %, +1.64 %, +2.04 %, +1.62 %, +1.99 %, +1.77 %, +0.55 %, +0.33 %, -0.18 %
   typ_0p60V_25C, inv_4, rise, 25938.0, 1, +1.24 %, +1.19 %, +1.27 %, +1.23 %, +1.22 %, +1.08 %, +0.03 %, +0.03 %, +0.00 %
   typ_0p60V_25C, inv_4, fall, 192.4, 1200, +6.11 %, +0.09 %, +6.11 %, +0.09 %, +6.11 %, +6.10 %, +6.04 %, +6.01 %, -0.00 %
   typ_0p60V_25C, inv_4, fall, 1748.2, 1, +1.60 %, +1.83 %, +1.29 %, +1.45 %, +1.57 %, +1.31 %, +0.26 %, +0.05 %, -0.25 %
   typ_0p60V_25C, inv_4, fall, 25938.0, 1, +1.39 %, +1.03 %, +1.37 %, +1.00 %, +1.40 %, +1.25 %, +0.36 %, +0.37 %, +0.00 %
   typ_0p60V_25C, inv_8, rise, 1748.2, 1, +2.23 %, +1.81 %, +2.21 %, +1.76 %, +2.17 %, +1.93 %, +0.57 %, +0.35 %, -0.21 %
   typ_0p60V_25C, inv_8, rise, 25938.0, 1, +1.34 %, +1.29 %, +1.38 %, +1.34 %, +1.32 %, +1.17 %, +0.02 %, +0.02 %, +0.00 %
   typ_0p60V_25C, inv_8, fall, 192.4, 2400, +6.11 %, +0.09 %, +6.11 %, +0.09 %, +6.11 %, +6.10 %, +6.04 %, +6.01 %, -0.00 %
   typ_0p60V_25C, inv_8, fall, 1748.2, 1, +1.79 %, +1.98 %, +1.46 %, +1.58 %, +1.75 %, +1.47 %, +0.30 %, +0.08 %, -0.29 %
   typ_0p60V_25C, inv_8, fall, 25938.0, 1, +1.47 %, +1.12 %, +1.45 %, +1.09 %, +1.48 %, +1.32 %, +0.34 %, +0.36 %, +0.00 %
   typ_0p60V_125C, inv_1, fall, 119.6, 31, +5.27 %, +0.78 %, +5.25 %, +0.77 %, +5.28 %, +5.16 %, +4.66 %, +4.46 %, +0.02 %
   typ_0p60V_125C, inv_1, fall, 119.6, 300, +6.72 %, +0.11 %, +6.72 %, +0.11 %, +6.73 %, +6.71 %, +6.64 %, +6.61 %, -0.00 %
   typ_0p60V_125C, inv_2, fall, 119.6, 600, +6.73 %, +0.11 %, +6.73 %, +0.11 %, +6.73 %, +6.71 %, +6.64 %, +6.61 %, -0.00 %
   typ_0p60V_125C, inv_4, rise, 1086.5, 1, +2.22 %, +2.15 %, +2.57 %, +2.50 %, +2.17 %, +2.00 %, +0.01 %, -0.11 %, +0.09 %
   typ_0p60V_125C, inv_4, rise, 16120.0, 1, +0.78 %, +1.02 %, +0.69 %, +0.92 %, +0.77 %, +0.73 %, -0.17 %, -0.11 %, +0.03 %
   typ_0p60V_125C, inv_4, fall, 119.6, 1200, +6.73 %, +0.11 %, +6.73 %, +0.11 %, +6.73 %, +6.71 %, +6.64 %, +6.61 %, -0.00 %
   typ_0p60V_125C, inv_4, fall, 1086.5, 1, +1.95 %, +2.10 %, +1.93 %, +2.08 %, +1.95 %, +1.67 %, +0.08 %, -0.08 %, +0.00 %
   typ_0p60V_125C, inv_4, fall, 16120.0, 1, +0.88 %, +0.41 %, +1.20 %, +0.73 %, +0.88 %, +0.83 %, +0.10 %, +0.15 %, +0.02 %
   typ_0p60V_125C, inv_8, rise, 1086.5, 1, +2.45 %, +2.39 %, +2.78 %, +2.71 %, +2.40 %, +2.22 %, +0.04 %, -0.07 %, +0.10 %
   typ_0p60V_125C, inv_8, rise, 16120.0, 1, +0.82 %, +1.08 %, +0.72 %, +0.97 %, +0.80 %, +0.76 %, -0.19 %, -0.12 %, +0.03 %
   typ_0p60V_125C, inv_8, fall, 119.6, 2400, +6.73 %, +0.11 %, +6.73 %, +0.11 %, +6.73 %, +6.71 %, +6.64 %, +6.61 %, -0.00 %
   typ_0p60V_125C, inv_8, fall, 1086.5, 1, +2.15 %, +2.26 %, +2.14 %, +2.24 %, +2.15 %, +1.85 %, +0.12 %, -0.03 %, +0.01 %
   typ_0p60V_125C, inv_8, fall, 16120.0, 1, +0.91 %, +0.44 %, +1.24 %, +0.77 %, +0.91 %, +0.86 %, +0.09 %, +0.15 %, +0.02 %

The run was ``PYTHONPATH=$PWD python bench/fit_locate.py --rst FILE`` on commit 9342533, four workers, with the calibrations and fits under ``build/calib`` and ``build/fit`` of that commit. It wrote ``build/bench/fit_locate.json`` with the shares of every part at every point. It reads the stored calibrations and does not make them again. It studies only the four inverters at the nine corners above, and neither the buffers nor the output transition. The currents are swept from 0 to Vdd at the gate only, which is all the input ever reaches. The whole measured coupling rests on a linear mix in Vd of two gate ramps, which is a choice of the study and not a measurement. ``tests/test_fit_locate.py`` holds the swept currents of inv_1 at typ_1p20V_25C to ngspice's own run of a 1 ps ramp into 200 fF within 1 % (they give +0.37 % rising and +0.25 % falling, where the fitted equations give −4.0 % and +2.0 %).

Limits
------

* The sweep is a single finger. A multi-finger device shares its drains, so its junction per width is smaller than ``cj`` (inv_8's NMOS has ad/w of 0.19 um against 0.34 um). The geometry used is kept in ``source["junction"]`` so that the drain capacitance can be rescaled by ad and pd.
* Below 1e-3 of the on current, gate and junction leakage are not described, and leakage must come from ngspice operating points.
