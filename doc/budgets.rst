Build and gate cost
===================

A corner is built for one cell from nothing in four steps. The device sweeps of every transistor geometry run on two threads that wait on ngspice, while the process imports lmfit and liberty-parser, and each device is fitted as its sweeps come in. The model's FO4 delay at the corner and at the header corner sets the slew scale, and at 0.4 V and below the cell's own solver sets its axis end. The eight lattice runs then go to ngspice in one process, and meanwhile this process solves the lattice and refines the index on the solver's own tables until the runs are done. The refinement after the runs reads the corrected tables of all four arcs together, one solver batch a round, and mostly finds its points solved already. ``build.json`` and each cell record keep the wall time of these steps.

Cold build against a full characterisation
------------------------------------------

``python bench/build_cost.py --cores 2,3`` (``make bench``) builds sg13g2_inv_1 at each corner in a fresh copy with an empty build folder, so the fits, the drive and lattice runs and the solver all start from nothing, on two cores. It then runs every written cell_rise entry, both edges, in ngspice of the kit netlist at the calibration's 40-step rule, one ngspice process per worker of a pool of two, as a characteriser would. The run below was made at commit d2bbb55, with the clean-clone CI on two other cores of the machine.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - typ_0p40V_25C
     - typ_0p20V_25C
   * - cold build, wall s
     - 6.3
     - 7.6
     - 7.6
   * - cold build, CPU s
     - 9.4
     - 12.1
     - 12.1
   * - written entries
     - 168
     - 182
     - 126
   * - full characterisation, CPU s
     - 37.8
     - 42.7
     - 30.3
   * - ratio of CPU s (goal 25)
     - 4.0
     - 3.5
     - 2.5

The build's time moves with the load on the machine. Two more runs of the same bench gave 7.2, 9.7 and 8.6 s on cores 0 and 1 at commit 017efab, and 8.4, 9.4 and 9.6 s on cores 4 and 5 at commit 632f1da, both with other work on the machine, and the full characterisation's CPU rose by about the same share in the second. The 8 s budget is therefore met in one run of three, and missed by up to 1.7 s in the others. The build's CPU goes as follows:

* Sixteen device sweeps at a scaled corner (two devices at the corner and two at the header corner, four decks each), of which about 0.22 s each is ngspice starting up and loading the models, 3.5 CPU-s in all.
* The imports of lmfit and liberty-parser (which imports sympy), about 1.7 CPU-s, while the sweeps run.
* The own solver, about 3 CPU-s: four to six batches of 300 to 450 points, each at least 0.2 s.
* The eight lattice runs in ngspice, 1.5 to 2 CPU-s.

The goal of 25 is not reached. A full characterisation of one cell costs 30 to 43 CPU-s, so the build would need 1.2 to 1.7 CPU-s, less than its imports and fits alone. The fits and imports are shared by every cell at a corner, and a second cell adds its lattice and its solver, about 4 to 5 s (the step times of inv_4 in ``build.json``), which is a tenth of its full characterisation.

Own gates
---------

The gates of ``make check-CORNER`` with sg13g2_inv_1 and sg13g2_inv_4 were run one command at a time on one core each, in a copy with an empty deck cache, at commit 7033fea. The table gives user and system CPU in seconds. The budget is 40 s per cell and corner.

.. list-table::
   :header-rows: 1

   * - corner
     - unseen
     - paths
     - mapping
     - playback
     - solver
     - per cell and corner
   * - typ_1p20V_25C
     - 34.7
     - 17.9
     - 1.3
     - 31.4
     - 7.7
     - 46.5
   * - typ_0p40V_m40C
     - 30.0
     - 27.6
     - 1.2
     - 29.8
     - 7.4
     - 48.0
   * - typ_0p40V_25C
     - 30.3
     - 25.3
     - 1.3
     - 28.1
     - 8.3
     - 46.7
   * - typ_0p20V_25C
     - 16.8
     - 17.3
     - 1.2
     - 18.2
     - 6.4
     - 29.9

Each cell costs 8 to 17 s of unseen points (32 points, one run per edge, 160 steps), 9 to 16 s of playback (the same points on the fitted equations) and 3 to 4 s of the solver check, about 20 to 37 s in all. The timed chains and the mapping are run once per corner and cost 18 to 29 s. With two cells that share carries the total past 40 s at 1.2 V and 0.4 V. The per-cell part alone is 37 s at typ_1p20V_25C and 34 s at typ_0p40V_m40C, so more cells per corner bring the figure toward it but not far under 40 s; the unseen runs at 160 steps and the playback's behavioural sources are where the rest goes.

``make signoff-all`` (``make lib``, ``make -k -j8 check`` and ``signoff run signoff/sg13g2.toml``) for the six cells at all 23 corners took 3376 s (56 min) on this eight-core machine at commit ba5b649, from an empty build folder, so the device fits and every ngspice run were made afresh: 763 s of library, 2573 s of gates and 40 s of signoff. The budget is 90 minutes. The gates missed at four corners in that run, which the last changes of the step of the shipped corners mended (``design_review.rst``). The same target at commit 440ccfc, in a clone that was given the deck cache and fits of the earlier builds, took 3955 s (1521 s of library, 2382 s of gates, 52 s of signoff) while ``make fullgrid`` ran on six of the eight cores and the clean-clone CI on the other two, so its times are not a budget figure. For the six cells at the eighteen typ corners the target had taken 2015 s at commit 3c71244, with the fits stored and an empty deck cache (412 s of library, 1595 s of gates, 8 s of signoff).

The buffers carry most of that time. At the same run each buffer took 43 to 82 s of its corner's build, against 4 to 7 s for an inverter (``build/lib/CORNER/build.json``, typ_1p20V_25C, typ_0p40V_25C and typ_0p20V_25C, eight corners built side by side). A profile of buf_1 at typ_1p20V_25C puts nearly all of it in the device current of the two-node solver, and most of that in the index refinement. Each time step solves net1 in about two rounds, and each round solves the output inside it and takes the second stage's gate slope by central difference, so a step calls a stage's current about sixteen times (72,000 calls over 4,600 steps), against about three calls for an inverter's step, on 253 time nodes of the second pass against 141. In the gates the buffers' playback decks take several times an inverter's, because ngspice steps the B sources of both stages. An analytic gate slope and a joint Newton step on both nodes would cut the solver's share; we did not build them in this step.

``make fullgrid`` judged the six cells at the 23 corners (87,492 entries) on the libraries built from the tree of commit b65d534 with ``WORKERS=6`` on six cores. The corners' own wall times add up to 9955 s, while ``make signoff-all``, the clean-clone CI and for the last corners a second loop of two workers shared the machine, so the figure is not a budget figure. One entry missed, and inv_8 is left out at typ_0p60V_25C for it (``corners.rst``). Before that, ``make fullgrid`` judged the buffers (36 cells at the eighteen corners, 16,352 entries) in 48 min 12 s with ``WORKERS=8``, while ``make -k -j8 check`` ran on the same eight cores, on the libraries built from the tree of commit 14a3012. Each of the 144 tables' worst entries reads the same in the libraries that ``make signoff-all`` built at commit 3c71244. The inverters (60 cells at sixteen corners) took 654 s alone at commit c680b19 and INVERTER_FULLGRID on the libraries of commit 3c71244.

Clean-clone CI
--------------

``.ci/run`` on a clean clone of commit 34a590d with an empty HOME, pinned to two cores (``taskset -c 0,1``), ended with exit 0 in 1893 s (31 min 32 s of wall time), against the budget of 40 minutes. It builds the sample (sg13g2_inv_1, sg13g2_inv_4 and sg13g2_buf_4 at typ_1p20V_25C, typ_0p40V_m40C, typ_0p20V_125C and slow_1p08V_125C), runs the inversion of sg13g2_inv_1, gates the sample and runs ``signoff run signoff/sample.toml`` whole with its five faults. The build-cost bench ran on two other cores throughout, and ``make fullgrid`` (from the deck cache) and a cold build on demand ran on others for part of the run.

.. list-table::
   :header-rows: 1

   * - part
     - seconds
   * - virtual environment
     - 67
   * - device fits (``make fits``, all 23 corners)
     - 84
   * - sample library (``make sample-lib``)
     - 172
   * - inversion of sg13g2_inv_1 (``make inversion``), with inv_1 built at five corners
     - 181
   * - tests (``make test``, 968 passed and 27 expected failures)
     - 499
   * - own gates on the sample (``make sample-check``)
     - 819
   * - ``signoff run signoff/sample.toml``, faults 61 s of it
     - 71

The inversion builds sg13g2_inv_1 at the typical corners of 0.8, 1.0 and 1.2 V at 25 and 125 °C that the sample lacks, runs 24 pairs of ngspice transients for its own bisection, and fits the devices at the twenty supplies that the surrogate's bisection tries. Both searches gave the same supplies as on this machine's build (``inversion.rst``). The verdict was SIGNOFF PASS. Each fault was caught where its entry says: positive_unate by liberty, femto_as_pico by arcs (the pin capacitance), fit_swapped and qcm_dropped by liberty (inv_1 left out at typ_0p40V_m40C), and inv4_length_doubled by arcs (inv_4's cell_fall at typ_0p40V_m40C, 624 ns into 720 fF, -57.9 %). The kit median of the sample's three cells was 4.71 % at typ_1p20V_25C and 4.03 % at slow_1p08V_125C.

Corners on demand
-----------------

``python -m niscale lib --supply 0.35 --temp 50`` built all six cells from nothing, in a copy of the package with an empty build folder (no fits, no deck cache), pinned to two cores with ``--workers 2``, at commit 698a803. It took 354 s of wall time and 583 s of CPU, and every cell passed its unseen points. By the build's own step times, the device sweeps and fits took 5 s, the four inverters 4 to 6 s each, buf_1 and buf_4 67 and 53 s, and the unseen points 208 s, which is 59 % of the wall time. The unseen points are 32 pulse runs per cell at 160 steps per edge, on the same two cores, and at 0.35 V each run integrates microseconds of the slowest edges. The other corners on demand took 389 s (1.10 V, 125 °C), 394 s (0.45 V, 125 °C) and 499 s (0.30 V, 25 °C) on two cores at commit 1471bd8, before the solver's speed-up and with other work on the machine.

Inversion
---------

``niscale inversion`` of all six cells took 159 s for sg13g2_inv_1 alone and 659 s for the other five on three workers, at commit 1471bd8 with every grid corner built. The time goes to the surrogate's bisection, which fits each device at both temperatures of every supply it tries (ten per edge), and to the own bisection in ngspice, 48 runs of sg13g2_inv_1 for both edges (each run one supply and temperature).
