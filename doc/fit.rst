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
     - cj

Capacitances are charge over swing. We integrate the source currents of the ramp after subtracting the DC current at the same bias, so that leakage does not count as charge.

* ``cg`` is the mean of the gate charge over swing with the drain at 0 and at Vmax. A rising input finds one device of the inverter in each of these states.
* ``cm_off`` and ``cm_lin`` come from the drain charge of the ramp with the drain at 0. The charge below the fitted Vth0 over Vth0 gives ``cm_off``, and the rest over (Vmax − Vth0) gives ``cm_lin``, so the weighting of equation (11) returns the whole charge. When Vth0 lies above Vmax both are the whole charge over Vmax.
* ``cj`` is the drain charge of the drain ramp less the charge coupled into the gate, over the swing and per width. The coupled part is kept in ``source`` as ``cm_drain_ramp``, which serves as a cross-check of ``cm_off``.

Current function
----------------

The paper's current is piecewise. Its slope drops from Isub/(n·Ut) to zero at Vth, and (2b) meets (2c) with a kink at Vdsat. ``device.current`` joins the regions with the same eight parameters, as ``model.rst`` writes out: a logistic factor in (Vgs − Vth)/(n·Ut) multiplies Isub and the strong-inversion current, the overdrive of (2b) and (2c) is a softplus of width 3·n·Ut, and (2b) and (2c) meet in a smooth minimum of order 2. Well below threshold the form is (2a), and well above it (2b) or (2c) away from Vdsat. The current and its slope are continuous everywhere. The model, the playback deck and later the solver use this one function.

Fit and judged region
---------------------

The eight parameters are fitted together on both I-V sweeps, on their logarithms, within fixed bounds (i0 1e-3 to 1e4 A/m, n 1 to 3, vth0 0.01 to 1.5 V, eta 1e-4 to 0.3, alpha 1 to 2, ksat and klin 1 to 1e5, lambda 1e-4 to 2). The residual is relative above the constant-current threshold (100 nA × W/L) and on log current below it, for points down to 1e-5 of the on current. A first least-squares pass starts from values read off the curves. A second pass raises each residual to the 4th power, so that the sum of squares leans on the worst point, and runs from the first pass's result and from the start again. The pass with the smaller worst error in the judged region is kept. Every pass must converge within 4000 evaluations, with relative tolerances of 1e-6 on the cost and the parameters. A pass that does not raises ``FitError`` with the device, process, temperature and supply, and ``make fits`` then fails.

The fit is judged where Id is at least 1e-3 of the on current (Vgs = Vmax) at the same Vds, with 0 < Vds ≤ Vmax. The bound is a worst relative current error of 10 % per sweep (``WORST_ERROR``). A miss is stored with the parameters as ``source["miss"]``, naming the device, the sweep and the bias of the worst point, and every library built from that fit repeats it in its header. A fit that misses is still used, and the calibration's raw Tout50 bound of 20 % decides whether the model describes the cell. ``make fits`` writes the worst figure of every device to ``build/fit/report.txt`` and ``build/fit/summary.json``, and it fails unless ``signoff/pending`` holds a row ``niscale:fit:CORNER`` for exactly the corners that miss.

Results per corner
------------------

``bench/fit_corners.py`` fits both devices of sg13g2_inv_1 at every corner and prints the worst judged error of each. The "piecewise" column is the same script run on commit 9729e3f (``PYTHONPATH`` at a checkout of it), which fitted the paper's piecewise current with plain least squares. The "joined" column is this commit.

.. list-table:: Worst judged current error, sg13g2_inv_1 (nmos 0.74 um, pmos 1.12 um, L 0.13 um)
   :header-rows: 1

   * - corner
     - nmos, piecewise
     - pmos, piecewise
     - nmos, joined
     - pmos, joined
   * - typ_1p20V_m40C
     - 64.6 % (miss)
     - 46.8 % (miss)
     - 24.7 % (miss)
     - 11.3 % (miss)
   * - typ_1p00V_m40C
     - 86.3 % (miss)
     - 47.7 % (miss)
     - 22.5 % (miss)
     - 10.4 % (miss)
   * - typ_0p80V_m40C
     - 47.5 % (miss)
     - 45.5 % (miss)
     - 18.5 % (miss)
     - 10.3 % (miss)
   * - typ_0p60V_m40C
     - 46.5 % (miss)
     - 34.9 % (miss)
     - 8.2 %
     - 4.7 %
   * - typ_0p40V_m40C
     - did not converge
     - 10.2 % (miss)
     - 8.4 %
     - 4.8 %
   * - typ_0p20V_m40C
     - 14.0 % (miss)
     - 10.8 % (miss)
     - 6.9 %
     - 6.5 %
   * - typ_1p20V_25C
     - 61.7 % (miss)
     - 45.9 % (miss)
     - 19.8 % (miss)
     - 9.6 %
   * - typ_1p00V_25C
     - 70.0 % (miss)
     - 48.0 % (miss)
     - 18.9 % (miss)
     - 9.2 %
   * - typ_0p80V_25C
     - 42.3 % (miss)
     - 46.0 % (miss)
     - 15.0 % (miss)
     - 8.9 %
   * - typ_0p60V_25C
     - 44.6 % (miss)
     - 48.8 % (miss)
     - 8.8 %
     - 6.1 %
   * - typ_0p40V_25C
     - 5.8 %
     - 7.7 %
     - 3.2 %
     - 4.3 %
   * - typ_0p20V_25C
     - 14.5 % (miss)
     - 4.3 %
     - 6.4 %
     - 3.0 %
   * - typ_1p20V_125C
     - 74.5 % (miss)
     - 44.8 % (miss)
     - 17.1 % (miss)
     - 7.3 %
   * - typ_1p00V_125C
     - 39.5 % (miss)
     - 45.7 % (miss)
     - 15.4 % (miss)
     - 7.3 %
   * - typ_0p80V_125C
     - 40.4 % (miss)
     - 60.8 % (miss)
     - 13.3 % (miss)
     - 9.2 %
   * - typ_0p60V_125C
     - 40.1 % (miss)
     - 36.0 % (miss)
     - 9.4 %
     - 7.5 %
   * - typ_0p40V_125C
     - 12.2 % (miss)
     - 27.2 % (miss)
     - 2.5 %
     - 3.0 %
   * - typ_0p20V_125C
     - 2.5 %
     - 2.6 %
     - 1.6 %
     - 2.0 %
   * - typ_1p50V_25C
     - 58.8 % (miss)
     - 48.3 % (miss)
     - 21.9 % (miss)
     - 10.6 % (miss)
   * - fast_1p32V_m40C
     - 54.3 % (miss)
     - 48.6 % (miss)
     - 23.1 % (miss)
     - 12.1 % (miss)
   * - fast_1p65V_m40C
     - 52.9 % (miss)
     - 50.8 % (miss)
     - 26.4 % (miss)
     - 13.6 % (miss)
   * - slow_1p08V_125C
     - 59.4 % (miss)
     - 43.4 % (miss)
     - 16.8 % (miss)
     - 7.1 %
   * - slow_1p35V_125C
     - 65.0 % (miss)
     - 45.8 % (miss)
     - 18.8 % (miss)
     - 8.6 %

With the joined form every corner at 0.6 V and below meets the bound on both devices, and typ_0p40V_m40C converges. The NMOS still misses at 0.8 V and above (13.3 to 26.4 %), at two biases: Vgs = Vdd with Vds of 10 mV, where the linear-region conductance grows with the gate faster than the (Vgs − Vth)^(alpha/2) of (2b) allows with alpha tied to saturation, and moderate inversion at Vds of 30 to 50 mV. The PMOS misses by 0.3 to 3.6 points at -40 °C from 0.8 V up and at the 1.5 V and fast corners. These corners stand on the list as ``niscale:fit:CORNER`` with their worst device and bias. Softplus widths of 2 to 6 n·Ut and knee orders of 1.5 to 3 moved the NMOS worst by a few points either way at 0.8 V and above in scratch runs, which are not kept, and none met the bound there. At 1.2 V the fitted i0 sits at its lower bound and n near 2.2 to 2.6, because the strong-inversion term below threshold carries the moderate-inversion current. At 0.4 V and below, where the subthreshold current sets the delay, n comes out at 1.4 to 1.8 and i0 well inside its bounds.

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

Limits
------

* The sweep is a single finger. A multi-finger device shares its drains, so its junction per width is smaller than ``cj`` (inv_8's NMOS has ad/w of 0.19 um against 0.34 um). The geometry used is kept in ``source["junction"]`` so that the drain capacitance can be rescaled by ad and pd.
* Below 1e-3 of the on current, gate and junction leakage are not described, and leakage must come from ngspice operating points.
