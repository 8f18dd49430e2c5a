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

The charge into an input pin is not linear in the input voltage. The channel's inversion charge comes once the input passes threshold, and the Miller charge of the gate-drain coupling flows while the output moves. A driver's table is read at one capacitance for all of it, and a pin on a net plays one of two roles:

* As the path's next stage, the pin draws charge until its own output crosses 50 %. Its table, made on an ideal edge, leaves out the time that a real driver spends delivering that charge while the cell switches, so the driver must be loaded with it.
* As a side load that switches within the driver's edge, the pin draws the rest of its charge, Miller charge included, while the edge is in flight. That charge stalls the driver's edge after its 50 % crossing, and the stall makes the next stage slower than its table at the same 20 % to 80 % time.

The first is the charge until the output's 50 % crossing over the swing that the input has made by then, the second the charge until the output settles over the whole swing. Each input edge has its own figure, because a side load switches within the driver's edge on one edge of the net and after it on the other:

.. math::

   C_{50} = \frac{Q_{in}(t_{out,50})}{\Delta V_{in}(t_{out,50})}, \qquad
   C_{settled} = \frac{Q_{in}(t_{settled})}{V_{dd}}, \qquad
   C_{edge} = C_{50} + s_{edge}\,(C_{settled} - C_{50})

.. math::

   s_{edge} = 0.45\,\Bigl(1 - \min\bigl(\max\bigl(\tfrac{r_{edge} - 1}{0.2}, 0\bigr), 1\bigr)\Bigr)

Here r is the edge ratio: the 50 % time of the output edge that this input edge drives over that of the edge that the other input edge drives, the median over the eight runs of their ngspice ratios. A falling input's ratio is the inverse of a rising input's. Where the output edge that an input edge drives is the slower one, a like driver has finished that edge of the net before the side loads switch, so their Miller charge does not stall it, and the share falls to nothing at a ratio of 1.2. Each of the eight calibration runs measures both charges on both input edges (``qo``, ``vo`` and ``q`` in ``measure.charge_lines``). Each charge is the median over the runs of the mean of the two edges, and ``measure.pin_capacitance`` weighs them. The runs are the calibration's own, so no transient is added. The library gives ``rise_capacitance`` and ``fall_capacitance``, which OpenSTA applies by the pin's edge, and the larger of the two as ``capacitance``, which the paths gate also takes against ``max_capacitance``.

At 0.6 V and above the two output edges of each cell lie within 8 % of each other, so both input edges keep most of the share. Below, the NMOS is the slower device: inv_1's falling output takes 1.12 to 1.20 times as long as its rising one at 0.4 V and 1.41 to 1.70 times at 0.2 V (calibration medians). A rising input of inv_1 then takes C50 alone at 0.2 V and at most 0.18 of the rest at 0.4 V, and a falling one keeps the share of 0.45. For the inverters the written figures lie 0 to 16.2 % above C50 and 4.1 to 26.5 % below the settled charge, which is what ``signoff`` takes as pin capacitance. For the buffers they lie within 13.1 % of C50 and within 20.3 % of the settled charge. The extremes are those of typ_0p20V_m40C, except the least distance below the settled charge, inv_8's at fast_1p65V_m40C. These ratios are read from the cell records (``build/lib/CORNER/cells``) of the cells written at the 23 corners by ``make signoff-all`` at commit e114ed2. ``signoff/sample.toml``, ``signoff/sg13g2.toml`` and each configuration on demand declare the definition under ``[models] differs``, so ``signoff`` prints the capacitance as not compared.

NLDM gives a pin one figure per edge for both roles, so the share and the span are compromises, and we chose both on the chains of ``tests/cases``. The share came first, on one figure for both edges. A probe rewrote the pin capacitances of every cell in the libraries of commit 509bcbd and timed every chain in OpenSTA against stored ngspice runs of the paths gate's decks at all 23 corners, each at its own input transition, leaving out what lies past the library's limits as the gate does, 662 edges in all:

.. list-table:: Timed chains by the weight of the settled charge, one figure for both edges, each chain at its own input transition (probe on the libraries of commit 509bcbd)
   :header-rows: 1

   * - weight
     - edges past 10 %
     - worst fast
     - worst slow
   * - 0 (C50 alone)
     - 57
     - -14.32 % (``paths_inv1_fo12``, typ_0p40V_25C)
     - +7.68 % (``paths_inv1_fo1``, fast_1p65V_m40C)
   * - 1/4
     - 5
     - -11.60 % (``paths_inv1_fo12``, typ_0p40V_25C)
     - +8.79 % (``paths_inv1_fo1``, fast_1p65V_m40C)
   * - 1/3
     - 3
     - -10.70 % (``paths_inv1_fo12``, typ_0p40V_25C)
     - +9.17 % (``paths_inv1_fo1``, fast_1p65V_m40C)
   * - 0.40
     - 0
     - -9.98 % (``paths_inv1_fo12``, typ_0p40V_25C)
     - +9.46 % (``paths_inv1_fo1``, fast_1p65V_m40C)
   * - 0.45
     - 0
     - -9.45 % (``paths_inv1_fo12``, typ_0p40V_25C)
     - +9.69 % (``paths_inv1_fo1``, fast_1p65V_m40C)
   * - 0.50
     - 3
     - -8.91 % (``paths_inv1_fo12``, typ_0p40V_25C)
     - +10.33 % (``paths_inv1_inv8_heavy``, typ_0p20V_m40C)

Fanout chains read fast and single-pin nets slow, and the weight moves the two against each other. A fast error hides a slow chip, so we took the largest weight, in steps of 0.05, under which every chain holds at its own transition. At slower input transitions the single-pin chains then read slow at 0.2 and 0.4 V, and the span came second. A second probe rewrote the pin capacitances of the libraries of commit fe7f0da and timed the fifteen chains at every second index transition of their first cell and at the last within its ``max_transition``, at all 23 corners, 4,942 edges:

.. list-table:: Timed chains by rule, each chain at every second index transition of its first cell and the last (probe on the libraries of commit fe7f0da)
   :header-rows: 1

   * - rule
     - edges past 10 %
     - corners with a miss
   * - one figure, share 0.45 (the rule before)
     - 118
     - 7, worst +20.75 % (``paths_inv1_fo1``, typ_0p20V_m40C)
   * - by edge, span 0.1
     - 67
     - 6
   * - by edge, span 0.2
     - 77
     - 6, worst +15.46 % (``paths_inv1_fo1``, typ_0p20V_m40C)
   * - by edge, span 0.3
     - 80
     - 6

Every span tried clears typ_0p20V_125C and leaves the same six corners. We took the middle span, with which the worst figures at the sixteen other corners of 0.6 V and above move by at most 0.75 points from the rule before.

The paths gate times each chain at its own input transition and at the first, the middle and the last index transition of its first cell within that cell's ``max_transition``. With this capacitance the chains of inv_1 still miss 10 % at typ_0p20V_m40C, typ_0p20V_25C and the three typ corners of 0.4 V, at worst +15.46 % (``paths_inv1_fo1``, falling input at inv_1's last index transition at typ_0p20V_m40C) and -11.47 % (``paths_inv1_fo12``, falling input at the first at typ_0p40V_125C). ``paths_inv4_buf4`` (inv_4 into buf_4 into inv_4) misses at inv_4's last index transition at typ_0p20V_m40C, the three typ corners of 0.4 V, typ_0p60V_25C and typ_0p60V_125C, at worst +15.90 % (falling input at typ_0p40V_25C), and at typ_0p60V_125C ``paths_inverters_graded``, which holds inv_4, reads +10.56 %. ``signoff/pending`` leaves inv_1 and inv_4 out at those corners with their figures. Run: the paths gate on the libraries of commit 8782088 at all 23 corners.

No capacitance per edge holds these corners. A probe measured the capacitor that gives an inv_1 driver on the library's edge the same 50 % delay as real inv_1 pins: 2.0 to 2.5 fF per pin at typ_0p20V_m40C and typ_0p40V_25C, at four slews of inv_1's index and at fanouts of one, four and twelve. The capacitor that gives the same 20 % to 80 % transition is 1.8 to 2.6 fF per pin on a rising net at the first three of those slews, and 3.9 to 4.3 fF on a falling net of twelve pins (and of four at 0.2 V), where the receivers switch within the driver's edge. A single-pin chain at a slow input wants the first, and a fanout chain at a fast input wants the second on the same edge. The best rise and fall capacitance per corner, on a grid in the second probe, still leaves 10.6 to 12.1 % at the five corners where inv_1 is left out and 10.9 % at typ_0p60V_125C. At the last transitions the edge adds to the slow side: an inverter driven that slowly gives an edge steeper in its middle than the library's edge of the same 20 % to 80 % time, and the next stage's table reads slow. Stage by stage at typ_0p40V_25C, buf_4 driven by inv_4 from a 516 ns input reads 93.9 ns in OpenSTA against 73.8 ns in ngspice, with the two slews within 1.4 % (``niscale:miss:driver_edge_stage``).

With those cells left out, every timed edge lies within 10 % of ngspice at each of the 23 corners, 2,182 edges of the sixteen chains in all. The worst is -8.37 % (``paths_inv1_fo12``, falling input at inv_1's first index transition at typ_0p60V_125C), and the worst on the slow side +9.82 % (``paths_inv4_buf4``, falling input at inv_4's last index transition at typ_0p80V_25C). ``paths_inv1_inv4_direct`` reads up to +9.74 % (typ_0p20V_125C, the last transition) and ``paths_inv1_fo1`` up to +9.57 % (fast_1p65V_m40C, its own transition). At typ_0p20V_125C the fanout chains of six, eight and twelve put more than inv_1's max_capacitance of 15.9 fF on their first net, so the gate does not time them there. Run: ``make signoff-all`` at commit e114ed2, per corner in ``corners.rst``.

The split between stages is not exact. A driver into a net of several inverters reads slow in its own table, because the written figure exceeds the charge that it delivers before its own 50 % crossing. The stage after it reads fast, because the stall in the real edge is missing from its table (``niscale:miss:driver_edge_stage``), and a heavier net makes it worse. A single-pin stage at a slow input reads slow, because its driver delivers less than the written charge by its 50 % crossing. Along the chains the errors offset each other within 10 % where the gate passes, while one stage's delay need not hold. Not judged: a net of more than twelve pins, a chain whose first cell is other than inv_1, inv_4 or buf_1, an input transition between the index points that the gate takes, and a net whose side loads switch later than the path's next stage.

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
