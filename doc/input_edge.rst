Input edge
==========

Every table is characterised with one input edge, and the library states it. A cell in a timed path is driven by the previous cell's output, which starts gently, approaches the rail slowly and carries the next stage's Miller charge. Up to the twelve-corner step the tables were characterised with a straight ramp of s / 0.6 for a Liberty slew s, and chains of inv_1 read 2 to 14 % fast in OpenSTA at 0.6 V and 0.4 V. We now drive every deck with one measured inverter output edge, and the libraries carry it as their ``normalized_driver_waveform``.

The edge
--------

The edge is the falling output of the third sg13g2_inv_1 in a chain with 20 fF on every stage at typ_0p60V_m40C, turned into a rising edge (``niscale.edge.DRIVER``). It is a table of normalised voltage against time, in units of its own 20 % to 80 % time. The 0.5 % crossing of the measured output is its level 0 and the 99.5 % crossing its level 1, and the levels in between are sampled at 2, 5, 10, 15, 20 to 80 in steps of 10, 85, 90, 95 and 98 %.

.. list-table::
   :header-rows: 1

   * - level
     - 0
     - 0.2
     - 0.5
     - 0.8
     - 0.9
     - 0.98
     - 1
   * - time (20 % to 80 % times)
     - 0
     - 0.402
     - 0.867
     - 1.402
     - 1.638
     - 2.051
     - 2.813

A falling input is the same edge mirrored. The same table drives the calibration pulses, the unseen points, the full grid, the playback deck, the chains' primary input and the own solver, and ``signoff/sample.toml`` and ``signoff/sg13g2.toml`` give it as ``[models] waveform``. The gates read the edge back from the library they judge, and a library without the group, or with a group whose 20 % to 80 % time differs from its input transition, fails to read. OpenSTA 3.1.0 and Yosys read the group without a warning.

Pin capacitance
---------------

The charge into an input pin is not linear in the input voltage. The channel's inversion charge comes once the input passes threshold, and the Miller charge of the gate-drain coupling flows while the output moves. A driver's table is read at one capacitance for all of it, so we write the largest load that a driver of the pin sees. For each input edge it is the largest, over the eight calibration runs, of two charges over the swing that carries them:

.. math::

   C_{edge} = \max_{runs} \Bigl( \frac{Q_{in}(t_{50})}{0.5\,V_{dd}},\;
                                 \frac{Q_{in}(t_{80}) - Q_{in}(t_{20})}{0.6\,V_{dd}} \Bigr)

Here t20, t50 and t80 are the input's own 20, 50 and 80 % crossings, which the edge fixes. The first term is the charge that a driver delivers by its 50 % crossing and the second the charge it delivers over its 20 % to 80 % time. A capacitor of this size loads the driver's delay and transition tables at least as much as the pin does at any run, so a stage into the pin may read slow and never fast. No weight or span is chosen.

* Each run integrates the input current up to the three crossings on both input edges (``qi20``, ``qi50`` and ``qi80`` in ``measure.charge_lines``). The runs are the calibration's own, so no transient is added.
* The charge that flows after the input edge has ended is left out. That is the Miller charge into a slow output and, at low supplies, gate leakage over the long settling of the largest load. It moves no table of the driver.
* The library gives ``rise_capacitance`` and ``fall_capacitance``, which OpenSTA applies by the pin's edge, and the larger of the two as ``capacitance``. The paths gate also takes the larger one against ``max_capacitance``.
* ``signoff`` compares pin capacitance as the charge over the whole swing until the output settles. ``signoff/sample.toml``, ``signoff/sg13g2.toml`` and each configuration on demand declare our definition under ``[models] differs``, so ``signoff`` prints the capacitance as not compared.

The largest load comes where the cell's output switches within the input's 20 % to 80 % time, that is at a slow input into a light load. The Miller charge of the whole output swing then lands inside the transition window. For inv_1 at typ_0p60V_125C the eight runs give 2.3 to 4.0 fF, and the written figure is 4.02 fF on both edges. Over the six cells at the 23 corners the written figures lie 0.92 to 1.21 times the settled charge, with a median of 1.18 for the inverters and for the buffers. These figures come from the calibrations that ``make signoff-all`` rebuilt at commit aee3b4b.

Timed paths
-----------

The paths gate times the chains of ``tests/cases/paths_*.v`` in OpenSTA on each corner's library, against ngspice of the kit's plain netlists with the library's edge at the primary input. The bound depends on the path:

.. list-table:: Bounds of the paths gate on OpenSTA's path delay against ngspice
   :header-rows: 1

   * - class of path
     - bound
   * - every stage drives wire only
     - 10 %
   * - a stage drives the input pin of a cell
     - 20 %

Every chain in ``tests/cases`` is of the second class. NLDM loads a driver with one capacitance per pin edge, while a real pin draws a charge that depends on the pin's own cell and load, and the kit's own tables miss such chains by more than 10 %. ``bench/kit_paths.py`` timed the kit's Liberty in OpenSTA on the same chains, the same way, at typ_1p20V_25C, slow_1p35V_125C and fast_1p65V_m40C. The ngspice side ran the kit's cells as extracted from the kit's GDS by Magic 8.3.629, with capacitance only and ``cthresh 0`` (``bench/kit_extract.sh``). ``bench/kit_cells.py`` checked each extracted cell's devices against the plain netlist. The input transitions were every index transition of our first cell within its ``max_transition``. Of 1,368 edges, 879 lie past 10 %, and the worst is -22.39 % (``paths_inv1_fo4``, falling input at 2.507 ns, typ_1p20V_25C). Against the kit's plain netlists the same timing reads -15.54 to +16.45 %, with 144 edges past 10 %. The 20 % bound is that measured reason, held to twice the 10 % bound. Run: ``python bench/kit_paths.py`` (2,053 s on three workers), from the working copy that became commit 0c7884f, taking only the index and the edge of its libraries. Resistance was not extracted.

``make check`` times each chain at its own input transition and at every index transition of its first cell within that cell's ``max_transition``, because the chains read slowest at the index points. The CI sample (``make sample-check``) takes the first, the middle and the last of them. The rows of ``tests/cases/paths_rows.toml`` name chains that read past their bound once, each at one corner and one index transition, and the gate times a corner's rows whenever it runs there. ``make path-rows`` builds the rows' cells at their corners, listed cells too, in ``build/rows``, and times each row in CI. A row that misses where the list leaves one of its cells out is reported as a listed miss.

With this capacitance every timed edge reads slow, at least +0.22 % over all cells at the 23 corners. Chains led by inv_1 read past 20 % at 22 corners, at worst +29.44 % (``paths_inv1_fo1``, falling input at inv_1's index transition 11, 219.2 us, typ_0p20V_m40C). ``paths_inv1_inv8_heavy`` reads +22.6 to +25.8 % at each of them. inv_8's written pin is its largest load, reached with a light output load and a slow input, while behind 100 fF inv_8 switches after inv_1's edge and draws less. The customer's chain, five inv_1 into 5 fF at typ_0p60V_125C with a falling input at inv_1's twelfth index transition, reads +21.63 %. Only typ_0p20V_125C keeps inv_1, at worst +18.63 % (``paths_inv1_inv4_direct``, rising input at inv_1's first index transition). Run: the paths gate at every index transition on libraries built from the working copy that became commit 0c7884f, with every cell built. ``signoff/pending`` leaves inv_1 out at the 22 corners with these figures.

With inv_1 left out, 1,358 edges at 22 corners lie within their bound. The worst is +18.63 % (above), and ``paths_inv4_buf4`` reads up to +17.25 % (falling input at inv_4's last index transition, typ_0p40V_25C). The least is -0.50 % (``paths_buf1_buf4``, typ_0p20V_125C). At fast_1p65V_m40C the list leaves out inv_1 and buf_4, every chain holds one of them, and the gate fails there for want of a chain. Run: ``make signoff-all`` at commit aee3b4b.

Of the 17 rows, five read past 20 % and stand as listed misses of inv_1: ``paths_inv1_fo1`` at typ_0p20V_m40C (+29.4 %) and typ_0p60V_125C (+21.6 %, the customer's chain), and ``paths_inverters_graded`` at typ_0p40V_25C (+21.9 %), typ_0p40V_125C (+25.4 %) and typ_0p60V_125C (+22.2 %), each on its falling input. The row of ``paths_inv1_fo12`` at typ_0p20V_25C is not timed, because its first two nets now lie past inv_1's ``max_capacitance`` of 39 fF there. The other eleven pass. Run: ``make path-rows`` at commit 4e66d86.

Not judged: a net of more than twelve pins, a chain whose first cell is other than inv_1, inv_4 or buf_1, an input transition between the index points, and a net whose side loads switch later than the path's next stage. Where inv_1 is left out, no chain puts an inv_2 or inv_8 pin on the path, so those pins are not timed there.

The study
---------

``bench/input_edge.py`` chose the edge and the capacitance rule in two passes, all on the twelve typ corners of 1.2, 0.6, 0.4 and 0.2 V at -40, 25 and 125 °C.

Candidates and prescreen
~~~~~~~~~~~~~~~~~~~~~~~~

At each corner a chain of seven inv_1, with 2, 6 or 20 fF on every stage, gave stage 3's rising and falling output as candidates, 72 in all. The prescreen drove stage 4 (with stages 5 to 7 after it) with each candidate and with the ramp, at the 20 % to 80 % time that stage 3 gave it in the chain, and took the delay error against the real chain. Run: ``python bench/input_edge.py --workers 6``, 715 s on six workers with no cached deck.

.. list-table:: Worst stage error over 12 corners, 3 loads and 2 edges, and the signed worst per supply
   :header-rows: 1

   * - edge
     - worst
     - 1.2 V
     - 0.6 V
     - 0.4 V
     - 0.2 V
   * - typ_0p60V_m40C_rise_20fF
     - 9.91 %
     - -7.39 %
     - -5.91 %
     - -9.91 %
     - +8.91 %
   * - typ_0p60V_25C_fall_20fF
     - 10.05 %
     - -7.17 %
     - -5.59 %
     - +10.05 %
     - +9.65 %
   * - typ_0p60V_m40C_fall_20fF
     - 10.07 %
     - -7.10 %
     - -5.85 %
     - -10.07 %
     - +8.98 %
   * - typ_1p20V_m40C_fall_20fF
     - 10.96 %
     - -8.52 %
     - -6.26 %
     - +10.96 %
     - +9.73 %
   * - ramp (57th of 73)
     - 26.00 %
     - -13.96 %
     - -17.43 %
     - -26.00 %
     - -16.30 %

No single edge holds one stage within 10 %. The rising and falling outputs of an inverter differ in shape at low supply, and one edge must serve both input senses, because ``signoff`` takes one waveform per configuration. A candidate replayed at its own corner and load is within 2.8 % on the output edge that its own sense drives, and up to 19.5 % off on the other.

Whole libraries
~~~~~~~~~~~~~~~

The four best candidates and the ramp were then carried through the whole flow: inv_1's library built on each edge at every corner, and the three chains of ``tests/cases`` timed by OpenSTA on it and simulated in ngspice with the same edge at their input. Each library was timed twice, once with the pin capacitance of the twelve-corner step (the charge until the output settles, median of the runs) and once with the charge while the input edge is in flight. Run: ``python bench/input_edge.py --workers 7 --libraries 4``, 805 s on seven workers with the prescreen's decks cached. That run preceded two changes of this step, the Newton safeguard of the solver and the spacing of the edge's PWL points, which move the tables by about 1e-4. The libraries on the chosen edge were then built again with the final code and judged by every gate (``corners.rst``).

.. list-table:: Worst signed path error per corner, over the timed chains and both input edges
   :header-rows: 1

   * - corner
     - ramp, settled
     - ramp, in flight
     - chosen edge, settled
     - chosen edge, in flight
   * - typ_1p20V_m40C
     - -3.98 %
     - -15.14 %
     - +4.03 %
     - +3.92 %
   * - typ_1p20V_25C
     - -3.41 %
     - -14.37 %
     - +4.33 %
     - +4.20 %
   * - typ_1p20V_125C
     - -3.02 %
     - -13.42 %
     - +4.70 %
     - +4.57 %
   * - typ_0p60V_m40C
     - -8.68 %
     - -24.40 %
     - +4.93 %
     - +4.43 %
   * - typ_0p60V_25C
     - -7.55 %
     - -22.53 %
     - +4.82 %
     - +4.51 %
   * - typ_0p60V_125C
     - -6.64 %
     - -19.89 %
     - +4.25 %
     - +4.21 %
   * - typ_0p40V_m40C
     - -14.28 %
     - -30.31 %
     - +7.73 %
     - +7.37 %
   * - typ_0p40V_25C
     - -12.17 %
     - -27.64 %
     - +5.98 %
     - +5.68 %
   * - typ_0p40V_125C
     - -8.40 %
     - -25.61 %
     - +4.89 %
     - +4.30 %
   * - typ_0p20V_m40C
     - +9.25 %
     - -23.73 %
     - +21.85 %
     - +5.73 %
   * - typ_0p20V_25C
     - -4.88 %
     - -22.60 %
     - +7.37 %
     - +3.82 %
   * - typ_0p20V_125C
     - -4.71 %
     - -21.78 %
     - +6.45 %
     - -6.22 %
   * - worst
     - 14.28 %
     - 30.31 %
     - 21.85 %
     - 7.37 %

The other three candidates with the in-flight capacitance gave worsts of 7.73 % (typ_0p60V_m40C_rise_20fF), 8.76 % (typ_0p60V_25C_fall_20fF) and 10.10 % (typ_1p20V_m40C_fall_20fF, whose own solver also failed to converge at typ_1p20V_25C, so inv_1 was left out there). We chose typ_0p60V_m40C_fall_20fF with the in-flight capacitance, the least worst path error of the ten pairs. The edge stays, and the pin capacitance has since changed (above).

The reasons, with the figures above:

* The ramp reads every chain fast from 0.6 V down to 0.4 V, by up to 14.28 % in the fanout-of-4 chain at typ_0p40V_m40C, because a real driver reaches the rail later than a ramp of the same 20 % to 80 % time.
* With the measured edge the settled capacitance fails at typ_0p20V_m40C (+21.85 %, the fanout-of-4 chain). There the settled window lasts thirty output transitions of milliseconds, and the charge into the pin grows with it (3.80 fF against 2.94 fF in flight).
* With the ramp, the in-flight charge is far too small (2.35 to 3.23 fF), because the ramp ends before the output has moved and the Miller charge flows after it. The measured edge's slow tail covers the output's move, so the two rules differ by less than 1 % at 1.2 V.

Raw checks
----------

Two checks run at the eight lattice points before correction, and a cell that misses either is left out at that corner with its figures. The fit check holds the own solver, driven by the library's edge, against the eight ngspice runs. The approximation check holds the model against the own solver, both on a straight ramp of s / 0.6, in Tout50 and in the delay of fast inputs at the smallest lattice load, where Qcm weighs most.

The input class of a point follows the paper's regions (Section II.F and G), applied to the own solver's output. A point is fast when the input edge has ended before the solved 50 % crossing, very slow when the crossing comes before the input reaches the driver's threshold (the model's Vthneff), and slow in between (``calibrate.crossing_classes``). The fit check takes the crossing on the library's edge and the approximation check the one on the ramp. A buffer is classed by net1's crossing against its first stage's threshold. The class used to be the model's own region, which turns at Tinref, and at the shipped corners Tinref sat on the lattice's fastest point. At 18.6 ps into 1 fF, inv_2 at fast_1p32V_m40C read +8.06 % and was labelled slow by 0.6 % of Tinref, which left it out, while inv_1 at typ_1p50V_25C read +6.50 % labelled fast and was written. Two points of equal error on either side of Tinref now get one class and one verdict (``tests/test_calibrate.py``). ``python bench/raw_corners.py --points`` prints every judged point with its class and bound.

Where no lattice point of the smallest load is fast on an edge, which happens at the shipped corners above 1.2 V and for the larger cells at some low-supply corners, the delay check judges that edge at its fastest point of the smallest load instead, by a bound of its own (``calibrate.FASTEST_BOUND``). A check that still judges no point is a miss.

Each bound is the worst of inv_1 over the twelve corners times 1.5, rounded up to a whole percent, and never past 20 %. The bounds were measured again under the solver's classes, before the device fit changed (``fit.rst``), with ``python bench/raw_corners.py`` at the twelve corners on the fit and model of commit dc52d89 and the classes of commit d057aa7 (a working copy). The bound of the fastest point takes every inverter at every one of the 23 corners where such a point occurs, because inv_1 has one at three corners only (clean worst 14.3 %, inv_8 at typ_0p20V_125C). The bounds then stayed as they were through the fit's change, and the figures after it come from the calibrations of the build at commit d057aa7. The fault columns are ``python bench/raw_corners.py`` at the twelve corners in copies of commit d057aa7 with each patch applied.

.. list-table:: |error| of inv_1 over the twelve corners: clean worst and bound by the model's class (commit dc52d89) and by the solver's class (before the fit's change), clean worst after it, and least to worst of a corner with a fault planted
   :header-rows: 1

   * - check
     - class
     - model's class, clean
     - bound
     - solver's class, clean
     - bound
     - after the fit's change
     - fit_swapped
     - qcm_dropped
   * - fit, Tout50
     - fast
     - 7.7 %
     - 12 %
     - 7.1 %
     - 11 %
     - 3.8 %
     - 9.8 to 92.1 %
     - 0.2 to 3.8 %
   * - fit, Tout50
     - slow
     - 3.5 %
     - 6 %
     - 7.7 %
     - 12 %
     - 3.2 %
     - 7.0 to 25.4 %
     - 0.8 to 3.1 %
   * - fit, Tout50
     - very slow
     - 1.0 %
     - 2 %
     - 1.2 %
     - 2 %
     - 0.9 %
     - 0.9 to 38.2 %
     - 0.1 to 0.9 %
   * - approximation, Tout50
     - fast
     - 4.7 %
     - 8 %
     - 4.7 %
     - 8 %
     - 5.1 %
     - 0.9 to 7.9 %
     - 11.1 to 16.4 %
   * - approximation, Tout50
     - slow
     - 13.9 %
     - 20 %
     - 13.9 %
     - 20 %
     - 12.8 %
     - 2.9 to 13.4 %
     - 5.5 to 12.8 %
   * - approximation, Tout50
     - very slow
     - 16.0 %
     - 20 %
     - 16.0 %
     - 20 %
     - 16.1 %
     - 2.9 to 17.4 %
     - 4.0 to 17.1 %
   * - approximation, delay
     - fast, smallest load
     - 8.2 %
     - 13 %
     - 8.2 %
     - 13 %
     - 9.1 %
     - 0.8 to 12.7 %
     - 18.5 to 28.3 %
   * - approximation, delay
     - fastest of the smallest load, where none is fast
     - none
     - none
     - 14.3 % (every inverter, 23 corners)
     - 20 %
     - 16.1 % (every inverter, 23 corners)
     - 6.1 % (one corner)
     - 29.0 % (one corner)

Under the solver's classes the fast-input points at 1.2 V whose output crosses 50 % before the input edge ends moved to the slow class, so the slow bound of the fit check went from 6 to 12 % and the fast one from 12 to 11 %. Over all 23 corners and the four inverters the fit check then read at worst +12.41 % fast (typ_1p00V_m40C, largest load), +11.09 % slow (inv_8 at slow_1p08V_125C) and +2.23 % very slow (inv_8 at typ_0p60V_25C), so the cold 1.0 V and 0.8 V corners and the 0.6 V ones still missed, while the shipped corners' misses of the old classes (+6.2 to +9.4 % at 18.6 ps into 1 fF) fell inside 12 %. After the fit's change the worst over all 23 corners and four inverters is +6.78 %, +3.69 % and +1.27 %, and no cell misses the fit check.

A fault is caught at a corner when any class there lies past its bound. fit_swapped misses the fit bound at every corner: in the fast class everywhere but typ_0p40V_125C, where the fast class reads 9.8 % and the very slow class 12.7 %. qcm_dropped misses the delay bound at every corner (18.5 to 28.3 %) and the fast Tout50 bound as well (11.1 to 16.4 %). At fast_1p65V_m40C, where no inverter has a fast point at the smallest load, qcm_dropped reads -27.1 to -47.9 % at the four inverters' fastest points and -24.2 to -27.0 % on the buffers, against 20 %, so it is caught there on all six cells (a copy of commit d057aa7). Both ``[[fault]]`` entries are built with ``make lib``, so inv_1 is left out of every library and ``signoff``'s liberty check fails.

Bounds of buffers
-----------------

Buffers are a class of arcs of their own in both raw checks. The fit check holds the two-node solver (``solver.rst``) on the library's edge against the eight ngspice runs of the buffer, and the approximation check holds the model's two stages in series, the second on a ramp of the first stage's modelled transition, against the two-node solver on the same input ramp (``model.rst``). That ramp at net1 is not the model's closed forms but the chain's, and it moves buf_1's delay by -11.9 % at typ_1p20V_25C into 1 fF on its own, so the approximation bounds of the inverters cannot hold it. The input class of a point is the first stage's, from net1's solved crossing.

The bounds follow the same rule: the worst of clean buf_1 and buf_4 over the same twelve corners times 1.5, rounded up to a whole percent, and never past 20 %. They were measured again under the solver's classes, before the fit's change, with ``python bench/raw_corners.py --cell sg13g2_buf_1 --cell sg13g2_buf_4`` as for the inverters. The model's classes and their bounds are the run at commit facb6a6. No buffer lacked a fast point at the smallest load at any of the 23 corners before the fit's change, so the fastest point's bound is the rule's ceiling, measured on no point. After it, buf_1 at fast_1p65V_m40C has such a point on its rising output (+3.5 %). The fault columns are copies of commit d057aa7 with each patch applied, at the twelve corners.

.. list-table:: |error| of buf_1 and buf_4 over the twelve corners: clean worst and bound by the model's class (commit facb6a6) and by the solver's class (before the fit's change), clean worst after it, and least to worst of a corner with a fault planted
   :header-rows: 1

   * - check
     - class
     - model's class, clean
     - bound
     - solver's class, clean
     - bound
     - after the fit's change
     - fit_swapped
     - qcm_dropped
   * - fit, Tout50
     - fast
     - 14.5 %
     - 20 %
     - 14.5 %
     - 20 %
     - 4.9 %
     - 8.3 to 59.5 %
     - 0.3 to 4.8 %
   * - fit, Tout50
     - slow
     - 5.4 %
     - 9 %
     - 11.9 %
     - 18 %
     - 4.2 %
     - 18.9 to 76.3 %
     - 2.0 to 4.2 %
   * - fit, Tout50
     - very slow
     - 1.9 %
     - 3 %
     - 3.8 %
     - 6 %
     - 3.8 %
     - 4.7 to 70.8 %
     - 0.2 to 3.7 %
   * - approximation, Tout50
     - fast
     - 17.6 %
     - 20 %
     - 17.6 %
     - 20 %
     - 17.4 %
     - 6.3 to 14.9 %
     - 19.9 to 28.3 %
   * - approximation, Tout50
     - slow
     - 11.9 %
     - 18 %
     - 11.9 %
     - 18 %
     - 11.3 %
     - 2.6 to 11.7 %
     - 1.7 to 11.0 %
   * - approximation, Tout50
     - very slow
     - 19.2 %
     - 20 %
     - 19.2 %
     - 20 %
     - 19.2 %
     - 2.4 to 20.3 %
     - 3.0 to 19.6 %
   * - approximation, delay
     - fast, smallest load
     - 18.7 %
     - 20 %
     - 18.7 %
     - 20 %
     - 18.7 %
     - 1.0 to 18.3 %
     - 24.2 to 34.3 %
   * - approximation, delay
     - fastest of the smallest load, where none is fast
     - none
     - none
     - none
     - 20 %
     - 3.5 % (one corner of the 23)
     - none
     - none

Under the solver's classes the slow and very slow bounds of the fit check doubled (9 to 18 % and 3 to 6 %), because points that the model put in the fast and slow classes now fall in the slow and very slow ones, where the two stages' device error adds up as it did in the fast class. After the fit's change the fit check reads at most +6.7 % on either buffer at any of the 23 corners. The approximation check's figures of a buffer are mostly negative, as the review's -11.9 % for the ramp at net1 alone is, and did not move with the fit.

Both faults are caught on both buffers at every one of the twelve corners. fit_swapped misses the fit bound at each (up to 76.3 %), and qcm_dropped misses the delay bound at each (24.2 to 34.3 % against 20 %). As a run, each patch was applied to a copy of commit 14a3012 and buf_4 was built at typ_0p40V_m40C, a corner of the CI sample: fit_swapped left it out by the fit check (falling output, very slow, +4.45 % at 134 ns into 1 fF, bound 3 % then), and qcm_dropped by the approximation check (delay -30.48 % at 17.8 ns into 1 fF, bound 20 %). No ``[[fault]]`` entry was added for buffers.

What the edge leaves
--------------------

A stage driven by a real inv_1 still differs from the library's edge. ``tests/test_driver_waveform.py`` drives inv_1 into 6 fF with a second inv_1 at every corner and compares its delay with the delay on the library's edge of the same 20 % to 80 % time. Ten of the 24 figures miss 5 %, up to +9.3 % (rise at typ_0p40V_25C, commit b65d534), and they stand as expected failures under ``niscale:miss:driver_edge_stage``. These are the figures of that case alone, and a larger cell driven by inv_1 into its smallest loads is off by more (Pin capacitance, above).

An edge per supply would fit each corner better. At its own corner and load a candidate holds the stage within 2.8 %, but no configuration of ``signoff`` could then judge every corner's arcs with its own edge, so we did not build it.
