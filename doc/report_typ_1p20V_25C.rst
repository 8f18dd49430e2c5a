Step 1 report: sg13g2_inv_1 at typ_1p20V_25C
============================================

This report covers sg13g2_inv_1 built at typ_1p20V_25C (mos_tt, 1.2 V, 25 °C) through the whole method. Every figure below comes from the run named with it. The runs were made on 2026-12-19 from the commit that adds this file. Step 2 changed the current function, the device fit and the deck time step, so ``.ci/run`` no longer repeats these figures exactly, and ``fit.rst`` and ``model.rst`` give the step 2 figures. Step 3 shaped the tables by the own solver and moved the lattice's middle slew and load, and ``solver.rst`` gives its figures. The twelve-corner step moved the lattice's middle slew to 0.45 and added stratified unseen points, and ``corners.rst`` gives the figures of every corner, this one too.

Calibration
-----------

``make lib`` (``python -m niscale lib --corner typ_1p20V_25C --cell sg13g2_inv_1``) fits both devices, runs the eight pulse transients in one ngspice process and writes ``build/lib/typ_1p20V_25C/niscale_sg13g2_typ_1p20V_25C.lib``. The calibration record is ``build/calib/typ_1p20V_25C/sg13g2_inv_1.json``.

.. list-table:: Raw model against ngspice at the lattice, before correction
   :header-rows: 1

   * - slew (ps)
     - load (fF)
     - rise Tout50
     - fall Tout50
     - rise transition
     - fall transition
   * - 18.6
     - 1.0
     - +8.3 %
     - +6.4 %
     - -1.8 %
     - +3.9 %
   * - 18.6
     - 17.3
     - +1.1 %
     - +0.9 %
     - -8.6 %
     - -3.6 %
   * - 18.6
     - 300
     - -2.2 %
     - -1.8 %
     - -10.0 %
     - -5.4 %
   * - 216
     - 1.0
     - -0.9 %
     - -0.6 %
     - +7.5 %
     - +10.0 %
   * - 216
     - 17.3
     - +0.8 %
     - +0.9 %
     - +0.2 %
     - +5.7 %
   * - 2507
     - 1.0
     - +2.0 %
     - +3.2 %
     - +5.6 %
     - +4.2 %
   * - 2507
     - 17.3
     - +0.9 %
     - +1.6 %
     - +12.9 %
     - +11.2 %
   * - 2507
     - 300
     - +0.1 %
     - +0.6 %
     - -6.5 %
     - -1.8 %

The worst raw Tout50 error is 8.3 %, inside the 20 % bound, so the cell is written. The refined index has 18 slews and 14 loads, of which 7 and 7 are the kit's. The input capacitance is 3.749 fF (charge over swing, median of the eight runs).

The correction ratio is read through the 3 × 3 lattice quadratically in log slew and log load, where the plan had it bilinear. The first unseen run with the bilinear reading missed one figure (cell_rise at 737 ps and 4.95 fF, -5.5 %). We then swept 11 slews at 5 loads apart from the unseen points and found the ratio peaking between the lattice slews at small loads, where the delay is only 10 to 20 % of Tout50. The quadratic reading follows that peak. The unseen points were not changed, but they are not held out from this choice.

Own gates
---------

.. list-table::
   :header-rows: 1

   * - gate
     - run
     - result
   * - unseen points (16 points, 64 figures, bound 5 % or 2 ps)
     - ``python -m niscale.checks.unseen --corner typ_1p20V_25C``
     - all within, worst cell_rise -4.1 % at 737 ps and 4.95 fF
   * - timed path (6 × inv_1 with loads, bound 10 %)
     - ``python -m niscale.checks.paths --corner typ_1p20V_25C --lib ...``
     - -0.7 % rising input (564.0 against 568.0 ps), -0.4 % falling input (623.9 against 626.2 ps)
   * - Yosys mapping
     - ``python -m niscale.checks.mapping --lib ...``
     - 10 sg13g2_inv_1, checked, read by OpenSTA with a path to each of 6 outputs
   * - playback (reported, no bound yet)
     - ``python -m niscale.checks.playback --corner typ_1p20V_25C``
     - delay median 1.9 %, worst 9.9 % (275 ps into 1.2 fF, rising output)

Histogram of the 64 unseen-point errors at 1.2 V:

.. list-table::
   :header-rows: 1

   * - -5 to -2 %
     - -2 to -1 %
     - -1 to 0 %
     - 0 to 1 %
     - 1 to 2 %
     - 2 to 5 %
   * - 11
     - 13
     - 22
     - 4
     - 10
     - 4

The mixed path (inv_1, buf_4, inv_8, inv_2) is not timed at this corner, and the report names the list rows of the three missing cells.

Sign-off
--------

``signoff run signoff/sg13g2.toml`` ends in SIGNOFF OPEN. The arcs of sg13g2_inv_1 pass at 4 grid points and 4 points between them (worst rise delay between points 117.7 against 121.3 ps). The kit median at typ_1p20V_25C is 6.67 % over 1008 entries (bound 25 %). The sample in ``samples/`` equals the library just built. Liberty is open only on the cells and corners that stand on the list.

All four faults of this step are caught:

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - fit_swapped
     - the raw bound leaves inv_1 out (worst raw Tout50 +82.6 %), so the library holds no cell
   * - qcm_dropped
     - the unseen points (cell_rise -6.3 % and cell_fall -5.1 % at 737 ps and 4.95 fF). The raw bound does not catch it (worst 11.2 %), which stands on the list as ``niscale:miss:qcm_raw_bound``.
   * - femto_as_pico
     - signoff's pin capacitance (3749 fF written against 3.749 fF)
   * - positive_unate
     - signoff's senses against the function

Budgets
-------

* ``.ci/run`` on a clean clone with an empty HOME, under ``taskset -c 0,1``, with an empty cache: 2 min 18 s.
* One 7 × 7 model table of one edge: ``make bench`` gives a median of 3 to 6 ms over 50 runs, depending on the load of the machine.

Open
----

* The device fit misses its own 10 % current bound in moderate inversion at small Vds (then listed as ``niscale:miss:fit_bound``; since step 2 the row is ``niscale:fit:typ_1p20V_25C``, see ``fit.rst``).
* Every other cell, corner, fault and step of the plan stands on ``signoff/pending``.
