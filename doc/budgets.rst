Build and gate cost
===================

A corner is built for one cell from nothing in four steps. The device sweeps of every transistor geometry run on two threads that wait on ngspice, while the process imports lmfit and liberty-parser, and each device is fitted as its sweeps come in. The model's FO4 delay at the corner and at the header corner sets the slew scale, and below 0.6 V, or where the solver's delay changes sign inside the scaled index, the cell's own solver sets its axis end. The eight lattice runs then go to ngspice in one process, and meanwhile this process solves the lattice and refines the index on the solver's own tables until the runs are done. The lattice's nine nodes and the first round of the refinement are solved in one batch, and each round's batch also holds its slews at the lattice loads, where the corrected tables read the delay share. The refinement after the runs reads the corrected tables of all four arcs together, one solver batch a round, and mostly finds its points solved already. ``build.json`` and each cell record keep the wall time of these steps.

Cold build against a full characterisation
------------------------------------------

``python bench/build_cost.py --cores 5,6`` (``make bench``) builds the six cells (sg13g2_inv_1, _2, _4 and _8, sg13g2_buf_1 and _4) at each corner with one ``python -m niscale lib`` command in a fresh copy with an empty build folder, so the fits, the drive and lattice runs and the solver all start from nothing, on two cores. It then runs every written cell_rise entry of the same cells, each cell on its own index, both edges, in ngspice of the kit netlist at the calibration's 40-step rule, one ngspice process per cell and worker of a pool of two, as a characteriser would. The goal is a ratio of 25 in CPU seconds, and at least 8 at typ_0p40V_25C. The runs below were made on cores 5 and 6 while other builds shared the rest of the machine, once with the solver as it was (commit 43138ef, the solver of e9f9c63) and once after the changes below (commit a12359f).

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - typ_0p40V_25C
     - typ_0p20V_25C
   * - cold build, wall s, 43138ef
     - 187.3
     - 205.2
     - 266.5
   * - cold build, wall s, a12359f
     - 123.4
     - 157.9
     - 163.3
   * - cold build, CPU s, 43138ef
     - 275.7
     - 287.2
     - 348.0
   * - cold build, CPU s, a12359f
     - 156.8
     - 201.7
     - 198.5
   * - written entries
     - 1030
     - 1074
     - 759
   * - full characterisation, CPU s, 43138ef
     - 1499.0
     - 1956.9
     - 2203.4
   * - full characterisation, CPU s, a12359f
     - 1499.2
     - 2028.7
     - 2020.4
   * - ratio of CPU s (goal 25), 43138ef
     - 5.4
     - 6.8
     - 6.3
   * - ratio of CPU s (goal 25), a12359f
     - 9.6
     - 10.1
     - 10.2

The two builds wrote the same tables. At the three corners the index and values of all 24 tables agree exactly, and the libraries' text outside the leading comment is identical. The buffers take most of the full characterisation, 1180 to 1880 CPU-s of it in the run of a12359f, because a buffer's entry costs 4 to 9 s in ngspice against 0.26 to 0.47 s for an inverter's.

``python bench/build_split.py --cores 5,6`` (``make bench``) repeats the cold build in one process and splits its CPU by step, in this process and in the ngspice runs it waits for, and the own solver's by phase in each cell. Its totals differ from the plain command's above by 4 to 5 % after and by up to 14 % before, as the load on the machine moved between the runs. The table gives CPU seconds before (commit 43138ef, run with the split script of 067e312) and after (commit 067e312).

.. list-table::
   :header-rows: 1

   * - CPU s, 43138ef / 067e312
     - typ_1p20V_25C
     - typ_0p40V_25C
     - typ_0p20V_25C
   * - imports and start-up (numpy, niscale, lmfit, liberty-parser)
     - 2.7 / 2.8
     - 3.2 / 4.1
     - 3.5 / 2.8
   * - device sweeps, ngspice
     - 4.4 / 2.6
     - 4.3 / 4.6
     - 5.5 / 4.6
   * - device fits
     - 1.9 / 1.4
     - 2.1 / 2.0
     - 3.3 / 2.8
   * - own solver, four inverters
     - 21.3 / 8.3
     - 20.3 / 10.1
     - 16.6 / 7.2
   * - own solver, two buffers
     - 116.4 / 27.1
     - 142.9 / 30.9
     - 115.9 / 25.5
   * - rest of the cells, own
     - 2.7 / 2.6
     - 2.7 / 3.1
     - 2.4 / 2.4
   * - ngspice drive and lattice runs, four inverters
     - 18.8 / 17.0
     - 15.7 / 17.2
     - 15.2 / 16.6
   * - ngspice drive and lattice runs, two buffers
     - 81.8 / 88.8
     - 131.2 / 119.3
     - 137.8 / 127.7
   * - slew scale, library written and rest
     - 0.5 / 0.3
     - 0.5 / 0.7
     - 0.8 / 0.5
   * - total
     - 250.6 / 150.9
     - 322.9 / 191.9
     - 300.9 / 190.0

The own solver's share fell from 132 to 163 CPU-s a corner to 33 to 41, and from about half the build to a fifth. Per cell it is now 1.4 to 2.8 s for an inverter (3.2 to 6.4 s before) and 11.5 to 16.4 s for a buffer (52 to 80 s before). Its batches fell from 74 to 77 a corner to 37 to 39 for about the same points, 6,200 to 8,800. The changes were these, none of which moves a table:

* Each Newton round evaluates its devices in one pass (``device.Bank``), with the same arithmetic per device as ``device.current_slope``: an inverter's two devices, a buffer's second stage for the output, and its first stage with the second stage's gate slope for net1. The terms of the parameters alone are worked out once a batch.
* The currents and slopes of a step's last residuals are kept for the next step. A buffer's output was solved once more at each step's net1 and both stages' currents worked out again, and each round recomputed the second stage's current and slope that its inner solve had just found.
* A buffer's net1 crossings, which set its input classes, are taken from the integration that solved its output. The calibration had solved the lattice twice more for them, 7 to 10 s a buffer.
* The lattice's nine nodes and the refinement's first round go to the solver in one batch, and each round's batch holds its slews at the lattice loads, which the corrected tables read. Before, the dropped lattice node and those lattice loads came in batches of their own, and a batch costs about as much for one point as for hundreds, because the cost of a step is mostly its overhead.

The ratio of 8 is now passed at the three corners, and the goal of 25 is not reached. The drive and lattice runs of the buffers in ngspice are now 59 to 67 % of the build, 89 to 128 CPU-s. Each of a buffer's eight runs costs about as much as an entry of its full characterisation, because the step rule caps a run's step by the shorter of the output's and net1's expected transitions over the whole of the output's settle window: at 300 fF a run of buf_1 at typ_0p40V_25C spans 16 to 19 µs at steps of at most 82 ps, about 200,000 steps, against about 3,500 for inv_1 (``measure.edge_times`` and ``measure.step_cap`` at commit 067e312, on the cells' drive runs). As a lattice run costs about what an entry does, the ratio cannot pass a cell's entries over eight, 14 to 18 for the buffers and 13 to 30 for the inverters, before the sweeps, fits and solver are counted. At typ_0p40V_25C the build less its solver comes to 151 CPU-s, so the ratio would reach about 13 with the solver at nothing. Reaching 25 would need fewer or cheaper lattice runs, for the buffers above all, which changes the calibration and so the tables. Smaller items remain: the 24 device sweep decks at a scaled corner and the four capacitance decks of each cell drawn with several fingers each start ngspice and load the models, about 0.2 s a deck (ngspice 45 on a deck that loads the models and runs one operating point), and the solver at the slew axis end costs 2 s a buffer at 0.4 V and below in a batch of its own.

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

The buffers carry most of that time. At the same run each buffer took 43 to 82 s of its corner's build, against 4 to 7 s for an inverter (``build/lib/CORNER/build.json``, typ_1p20V_25C, typ_0p40V_25C and typ_0p20V_25C, eight corners built side by side). A profile of buf_1 at typ_1p20V_25C puts nearly all of it in the device current of the two-node solver, and most of that in the index refinement. Each time step solves net1 in about two rounds, and each round solves the output inside it and takes the second stage's gate slope by central difference, so a step called a stage's current about sixteen times (72,000 calls over 4,600 steps), against about three calls for an inverter's step, on 253 time nodes of the second pass against 141. Since commit 7aed753 each round evaluates its devices in one pass and a step's last currents are kept (above), which cut a buffer's solver by a factor of four to five. In the gates the buffers' playback decks take several times an inverter's, because ngspice steps the B sources of both stages. An analytic gate slope and a joint Newton step on both nodes would cut the solver's share; we did not build them in this step.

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
