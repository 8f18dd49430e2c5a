# niscale

niscale writes NLDM Liberty for IHP SG13G2 inverters and buffers at supplies from 1.2 V down to 0.2 V and at any temperature. It fits the charge-based inverter delay model of "CMOS Inverter Analytical Delay Model Considering All Operating Regions" (Marranghello, Reis and Ribas, ISCAS 2014) to ngspice sweeps of the kit's low-voltage devices, calibrates the model per cell and corner with at most eight ngspice transients, and predicts the delay and transition tables from the calibrated model. OpenSTA and Yosys read the result.

Every table is characterised with one input edge, a measured inverter output edge (`niscale/edge.py`), and not a straight ramp. Each library holds it as its `normalized_driver_waveform`, and `signoff/sg13g2.toml` gives `signoff` the same edge. `doc/input_edge.rst` gives the study that chose it.

The flow for one cell at one corner is:

- `netlist.py` reads the cell from the kit's SPICE and CDL netlists into inverter stages: one for an inverter, two for a buffer (the first drives the internal node `net1` and the second stage's gates). Any other arrangement is refused with the cell named. These netlists carry no layout parasitics, so a cell on silicon is slower than its tables, most at the smallest loads.
- `fit.py` fits equations (2) to (4) of the paper, joined smoothly at threshold, and the gate, coupling and junction capacitances to ngspice sweeps of each device geometry the cell uses, at the corner's process, temperature and supply.
- `model.py` evaluates Section II of the paper for both output edges over input slew and load. A buffer is its two stages in series, the second driven by a ramp of the first stage's modelled transition.
- `solver.py` integrates the cell's output node in time on the same fitted equations and capacitances (trapezoidal steps, Newton-corrected, a fixed step count per point), driven by the library's edge or by a straight ramp. One table of both edges takes about 0.4 s. A buffer's two nodes are solved together in one Newton system per step, at about eleven times the cost.
- `flow.scaled_index` takes the cell's own index in the kit's Liberty of the header corner (seven slews, and seven loads that grow with the cell's drive, to 2.4 pF for sg13g2_inv_8); a cell that Liberty lacks is refused. Off the shipped corners its slews are scaled by the model's FO4 delay of sg13g2_inv_1 at the corner over that at the header corner (typ_1p20V_25C for typical corners), and the loads are kept. The typical corners at 125 °C from 0.8 V to 1.2 V take the scale of the 25 °C corner of their supply, so that their calibration lattice is the 25 °C one and the inversion's reference point is calibrated at both temperatures. The scale and the corner that set it stand in the library's header comment and in `build.json`.
- Below 0.6 V, and at any corner where the own solver's delay into the smallest load has changed sign by the last scaled slew, each cell's slew axis ends where that delay, on the library's edge, falls to 10 % of its Tout50 on either edge, before the delay's sign change (cases C1 and U4 of `doc/design_review.rst`). At typ_0p80V_125C this ends sg13g2_inv_8's axis. Larger inverters change sign at shorter transitions, so the end is found per cell (`flow.with_end`). It is the cell's table end and its input pin's `max_transition`, and the least over the cells is the library's `default_max_transition`. Each output pin's `max_capacitance` is the least load at which the cell's own rise or fall transition, read at that input transition as OpenSTA reads the table, reaches it.
- The solver and the model take each transistor's capacitances as the cell's netlist draws it (`fit.instance`): fingers share drains and gate edges, so sg13g2_inv_4 read as four single fingers of the fit's decks had 1.8 times its drain junction.
- `calibrate.py` runs eight pulse transients of the cell, driven by the library's edge, on a fixed lattice in log slew and log load over that index. Two raw checks run at the eight points before correction, and a cell that misses either is left out at that corner. The fit check holds the edge-driven solver's Tout50 to the ngspice runs, and the approximation check holds the paper's model to the solver, both on a straight ramp, in Tout50 and in the delay of fast inputs at the smallest load. Their bounds are set per input class, the class being the paper's region of the own solver's 50 % crossing, and buffers have bounds of their own (`doc/input_edge.rst`). The tables are the solver's Tout50 and transition times the ngspice/solver ratio through the 3 x 3 lattice, read quadratically in the solver's delay over Tout50 along each lattice load. Across the lattice loads Tout50's ratio is read quadratically in the point's own delay over Tout50, and the transition's in log(load + the output's own capacitance in the model, its junctions and the drain side of its coupling). Read in log slew and log load instead, the ratio missed 5 % of the delay of inv_2, inv_4 and inv_8 at slow inputs into light loads at 0.8 and 1.0 V (`doc/design_review.rst`). The input pin capacitance is written by input edge (`rise_capacitance`, `fall_capacitance`, and the larger as `capacitance`). Each is the largest load that a driver of the pin sees at the eight runs: the input charge over the input's swing until its 50 % crossing (the driver's delay) or between its 20 % and 80 % crossings (the driver's transition), whichever is larger. A stage into the pin therefore reads slow and never fast (`doc/input_edge.rst`). `signoff` compares pin capacitance as the charge over the whole swing until the output settles, so both configurations declare this definition under `[models] differs`.
- `tables.py` and `liberty.py` refine that index where linear reading would depart from the surrogate, and write the library to `build/lib/CORNER/`.
- A corner off the specification's list is built on demand (`niscale lib --supply V --temp T`, named as the kit names corners, typ_0p45V_125C). It is fitted and calibrated like any other, and then each cell is judged at its own 32 unseen points against ngspice of the kit netlist (16 drawn with seed 1 on the built index and 16 stratified written entries, with the guard point where the slew axis ends). Only the cells within 5 % or 2 ps at each of those points are written, and the command writes `build/ondemand/CORNER.toml`, a signoff configuration of that library. The rest of each table is not judged, and a written cell can still miss between its points. At 0.7 V and 0 °C sg13g2_inv_8 passes its 32 points and is written, while 2 of its 712 entries miss in rise_transition at slow inputs into 1 fF, the weakness that leaves it out at typ_0p60V_25C (worst +5.49 % at 4.95 ns, `python -m niscale.checks.fullgrid --corner typ_0p70V_0C --cell sg13g2_inv_8` at commit 70e7681, in `doc/corners.rst`).
- `inversion.py` finds, for each cell and output edge, the supply at which the 125 °C delay equals the 25 °C delay, once from the surrogate and once by bisection in ngspice, at one reference point (`doc/inversion.rst`).
- A cell that `signoff/pending` names at a corner (`sg13g2:liberty:CELL/CORNER/present`) is not built there, and `build.json` gives the row's reason. A gate's miss that the raw checks cannot see, such as a timed path, leaves its cell out this way until it passes.

`doc/model.rst` gives the equations as rebuilt from the paper, `doc/fit.rst` the device fit, `doc/solver.rst` the solver and the full-grid figures, `doc/input_edge.rst` the input edge, the pin capacitance and the raw check bounds, `doc/table_one.rst` the paper's Table I on this kit (model, solver and kit netlist side by side, on straight ramps), `doc/budgets.rst` the cost of a build and of the gates, and `doc/design_review.rst` the findings of the design review with the test or run that covers each.

The delay tables were first shaped by the model's Tout50. On the full written grid that shape missed 5 % of the delay at typ_1p20V_25C (slowest slews into 1 fF, where the delay is a small part of Tout50) and at typ_0p20V_125C, while the solver's shape met it there except at the low-supply sign change (`doc/solver.rst`). The model therefore guards the closed forms through the approximation check and scales the slew index, and its own figures are reported in `doc/table_one.rst`.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds `CELLS` (unless given, sg13g2_inv_1, _2, _4 and _8 and sg13g2_buf_1 and _4) at `CORNERS` (unless given, the eighteen typical corners of 1.2, 1.0, 0.8, 0.6, 0.4 and 0.2 V at -40, 25 and 125 °C and the kit's five other corners, typ_1p50V_25C, fast_1p32V_m40C, fast_1p65V_m40C, slow_1p08V_125C and slow_1p35V_125C) into `build/lib/`, `JOBS` corners at once; each cell's record goes to `build/lib/CORNER/cells/`, and a corner's library holds every cell built there |
| `make fits` | fits every device geometry of the six cells at all 23 corners on a process pool and writes `build/fit/report.txt` |
| `make test` | runs the unit tests (pytest) |
| `make check` | prints `signoff/pending` and runs the own gates at each of `CORNERS` whose library holds a cell (`python -m niscale written` prints them, and fails on a corner whose every cell was left out unless the list names that corner): unseen points, timed paths, Yosys mapping, the playback report and the solver against the playback; `make -j` checks corners side by side |
| `make fullgrid` | judges every written entry of the four delay and transition tables of `CELLS` at `CORNERS`, less the calibration lattice points, against ngspice of the kit netlist at 5 % or 2 ps, and writes `build/checks/fullgrid_CORNER.txt` and `.json`; `WORKERS` caps the pool |
| `make histograms` | draws the full-grid error of every written entry at `CORNERS` as one PNG per supply, `doc/figures/fullgrid_typ_1p20V.png` and so on (`python bench/histograms.py`, which needs the `bench` extra, matplotlib) |
| `make signoff` | runs `signoff run signoff/sg13g2.toml` on the built libraries |
| `make path-rows` | builds the cells of the rows of `tests/cases/paths_rows.toml` at their corners, listed cells too (`python -m niscale lib --keep-listed --out build/rows`), and times each row in OpenSTA against ngspice; a row that misses where the list leaves one of its cells out is a listed miss |
| `make sample-lib`, `make sample-check` | build and gate the CI sample: the corners of `signoff/sample.toml` that have a library, and the cells of its locked limits that `signoff/pending` does not list as not yet built (`python -m niscale.sample` prints them and refuses anything outside the lock) |
| `make samples` | builds the CI sample's cells at `SAMPLES` (typ_1p20V_25C and typ_0p20V_125C) in `build/samples/`, a folder of their own, and copies the libraries to `samples/`, which `signoff/sample.toml` holds to the CI build |
| `python -m niscale lib --supply V --temp T [--process typ]` | builds `--cell` (every cell unless given) at a corner off the specification's list, within the supplies and temperatures that its corners of that process span, judges each cell at its own unseen points and writes only the cells that pass, and `build/ondemand/CORNER.toml` for `signoff run`; it exits with 1 when no cell passes, and refuses a supply or temperature out of range or a process that the kit's corner file lacks before anything runs |
| `make inversion` | the inversion supply of `CELLS` by output edge, from the surrogate and from ngspice, into `build/inversion/`; it builds a cell at the typical corners that its search reaches where they are not built, and fails where the list and the 30 mV agreement differ; `python -m niscale inversion --rst-only --rst doc/inversion.rst` writes the document from the last results |
| `make signoff-all` | builds `CELLS` at `CORNERS`, runs the own gates and `signoff run signoff/sg13g2.toml`, and writes `build/signoff-all.txt` with the commit, the cores and the time of each part |

| `python -m niscale.checks.unseen --generate --corner C --cell X` | draws the cell's 32 unseen points at a corner from its built library: 16 at random (seed 1) and 16 written entries, one in each cell of a 4 x 4 partition of the written index, none within 1 % of a calibration point; it stores them in `tests/cases/` as positions on the normalised log axes (0 at the first index value, 1 at the last), which the gates resolve against the written index |
| `python bench/corner_reports.py --run TEXT` | writes `doc/corners.rst` from the outputs of `make lib`, `make check`, `make fullgrid`, `make histograms` and signoff's comparison with the kit's tables at every corner for which the kit ships a Liberty |
| `python bench/input_edge.py --libraries 4` | measures 72 candidate edges from inv_1 chains at the twelve typ corners, prescreens them on one stage, builds inv_1's library on the best four and the ramp at every corner and times the chains on each (`doc/input_edge.rst`) |
| `bash bench/kit_extract.sh`, `python bench/kit_cells.py`, `python bench/kit_paths.py` | extract the six cells from the kit's GDS with Magic (capacitance only) into `build/kit_paths/`, check their devices against the kit's plain netlist, and time the kit's own Liberty on the chains of `tests/cases` at typ_1p20V_25C, slow_1p35V_125C and fast_1p65V_m40C against ngspice on the extracted and on the plain cells (`doc/input_edge.rst`) |
| `python bench/raw_corners.py --cell X` | the worst error of each raw check by input class at the twelve corners (or the corners given), over the cells given (inv_1 unless given), and the bound that the rule gives; `--points` prints every judged point with its class and bound |
| `python bench/fit_locate.py` | reruns the fit check at each miss of the stored calibrations with one part of the solver from ngspice (swept currents of the drawn transistors, measured junction and coupling charges) and gives each part's share (`doc/fit.rst`) |
| `python bench/build_cost.py --cores 2,3` | times one cold build of the six cells (the four inverters, buf_1 and buf_4) at typ_1p20V_25C, typ_0p40V_25C and typ_0p20V_25C in a copy of the package, with its steps as the build records them, against the CPU time of ngspice runs of every written cell_rise entry of the same cells (kit netlist, 40 steps, one run per cell and worker of a pool of two), and prints their ratio against the goal of 25, with each cell's entries and CPU; `make bench` runs it on `BENCH_CORES` |
| `python bench/build_split.py --cores 2,3` | splits the CPU time of one cold build of the same cells at the same corners by step, in this process and in ngspice, and the own solver's by phase in each cell (at the slew axis end, beside the lattice runs, in the calibration and in the refinement after the runs); `make bench` runs it after `build_cost.py` |

`.ci/run` installs a fresh virtual environment, fits the devices, builds the CI sample, runs the inversion of sg13g2_inv_1 (building inv_1 at the typical corners of 0.8, 1.0 and 1.2 V at 25 and 125 °C, in `build/inversion/lib` where the list leaves it out of the library) and prints both supplies of each edge, runs the tests, gates the sample, times the rows of `tests/cases/paths_rows.toml` (`make path-rows`) and runs `signoff run signoff/sample.toml` whole, with every planted fault. The sample is sg13g2_inv_1, sg13g2_inv_4 and sg13g2_buf_4 at typ_1p20V_25C, typ_0p40V_m40C, typ_0p20V_125C and slow_1p08V_125C, and the list leaves inv_1 out at all of them but typ_0p20V_125C. `make fullgrid` and `make signoff-all` run too long for CI and run at review.

The step now built covers sg13g2_inv_1, _2, _4 and _8 and sg13g2_buf_1 and _4 at the eighteen typ corners of 1.2, 1.0, 0.8, 0.6, 0.4 and 0.2 V at -40, 25 and 125 °C and at the kit's five other corners. Every cell is written at every corner except those that `signoff/pending` leaves out with their figures:

- sg13g2_inv_1 at every corner but typ_0p20V_125C, where chains led by it read more than 20 % slow (`doc/input_edge.rst`),
- sg13g2_inv_8 at typ_0p60V_25C (one full-grid entry),
- sg13g2_buf_4 at fast_1p65V_m40C.

Where the list leaves sg13g2_inv_1 out, the Yosys mapping maps inversions onto the smallest inverter that the library holds, and a library with no inverter maps a design of buffers alone (`yosys/buffers.v`) onto its smallest buffer and reports the inversions as not mapped. `make check` times each chain at its own input transition and at every index transition of its first cell within that cell's `max_transition`, and the CI sample takes the first, the middle and the last. The timed paths in CI are the ones whose cells the sample builds, and the rows of `tests/cases/paths_rows.toml`. A path with another cell is reported as not timed there and is timed by `make signoff-all`. `doc/corners.rst` gives each cell's full-grid and unseen-point figures, each corner's timed paths, the full-grid histograms per supply and the kit median per cell.

## Accuracy

Every written delay and transition entry is held to ngspice of the kit netlist within 5 % or 2 ps, whichever is larger, over the whole table (`make fullgrid`) and at points that the calibration never saw (the unseen points). Whole paths timed by OpenSTA are held to ngspice within 10 %, or within 20 % where a stage drives a cell's input pin, as every chain of `tests/cases` does. The wider bound rests on the kit's own Liberty, which misses such chains too. Timed the same way at typ_1p20V_25C, slow_1p35V_125C and fast_1p65V_m40C against ngspice of the kit's cells extracted from their layouts by Magic (capacitance only), it reads -22.39 % at worst, with 879 of 1,368 edges past 10 % (`python bench/kit_paths.py`, run from the working copy that became commit 0c7884f). The written pin capacitance is the largest load that a driver sees, so a path reads slow and never fast, and a cell whose chains still read past 20 % is left out. At fast_1p65V_m40C no chain of the written cells remains, so the paths gate fails there.

## Tools

The project needs, on PATH: ngspice 45 (with the kit's OSDI models), OpenSTA (`sta`), Yosys, GNU make, Python 3.11 and `signoff`. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

`signoff` is the project's sign-off. It re-simulates every Liberty delay and slew table, reads the files in OpenSTA and Yosys, and compares them with the kit's tables at the shipped corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of what is not built or not met.
