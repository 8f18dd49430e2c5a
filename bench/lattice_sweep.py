import itertools
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from niscale import calibrate, edge, fit, kit, liberty, measure, netlist, solver
from niscale.checks import fullgrid
from niscale.flow import BOUND_PCT, BOUND_S, corner_index, library_path

CELL = "sg13g2_inv_1"
SLEW_MIDDLES = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
LOAD_MIDDLES = (0.4, 0.5, 0.6)
NEAR_ZERO = 0.05          # delay figures with |delay| below this share of Tout50 are left out (case C1)


def placed(index, slew_middle, load_middle):
    """The lattice with its middle slew and load at the given places on the normalised log axes."""
    def axis(low, high, middle):
        return np.array([low, low * (high / low) ** middle, high])
    return calibrate.Lattice(axis(index.slews[0], index.slews[-1], slew_middle),
                             axis(index.loads[0], index.loads[-1], load_middle))


def judged(table, spice, near):
    """Misses of 5 % or 2 ps and the worst relative error, the near-zero delays left out."""
    keep = ~near
    error = np.where(keep, (table - spice) / np.abs(spice), 0.0)
    misses = (np.abs(table - spice) > np.maximum(BOUND_PCT / 100.0 * np.abs(spice), BOUND_S)) & keep
    return int(misses.sum()), float(error[np.argmax(np.abs(error))])


def study(name):
    """Every placement judged on the full written grid of the corner's built library."""
    corner = kit.corner(name)
    path = library_path(corner)
    arc = liberty.read_library(path)[CELL].arcs[0]
    header = liberty.read_header(path)
    index = corner_index(name)
    built = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]))
    slews, loads = fullgrid.shared_index(CELL, arc)
    found = fullgrid.entries(slews, loads, fullgrid.as_written(built, header.time_scale, header.capacitance_scale))
    points = [(slew, load) for _, _, slew, load in found]
    results = fullgrid.simulate(name, {CELL: points}, edge.DRIVER, 1)[CELL]

    cell = netlist.read_cell(CELL)
    inverter = calibrate.inverter(cell, fit.cell_params(cell, corner))
    slew = np.array([point[0] for point in points])
    load = np.array([point[1] for point in points])
    shapes = calibrate.solve(inverter, corner.vdd, slew, load)
    rows = []
    for slew_middle, load_middle in itertools.product(SLEW_MIDDLES, LOAD_MIDDLES):
        grid = placed(index, slew_middle, load_middle)

        # the eight runs of this placement, on the kit netlist at the gates' step rule
        runs = measure.pulse_points(cell, corner, grid.points, netlist="kit", steps=measure.GATE_STEPS)
        calibration = calibrate.Calibration(
            CELL, name, grid.slews.tolist(), grid.loads.tolist(), grid.points,
            {edge: {quantity: [getattr(getattr(run, edge), quantity) for run in runs]
                    for quantity in calibrate.QUANTITIES} for edge in calibrate.EDGES},
            {}, 0.0, len(grid.points))
        at_runs = calibrate.solve(inverter, corner.vdd, [point[0] for point in grid.points],
                                  [point[1] for point in grid.points])
        row = {"slew_middle": slew_middle, "load_middle": load_middle, "misses": 0, "near": 0}
        for edge in calibrate.EDGES:
            tout50 = np.array([getattr(result, edge).tout50 for result in results])
            delay = np.array([getattr(result, edge).delay for result in results])
            transition = np.array([getattr(result, edge).transition for result in results])
            near = np.abs(delay) < NEAR_ZERO * tout50
            for quantity, spice, skipped in (("tout50", delay, near), ("transition", transition, np.zeros_like(near))):
                ratio = calibrate.biquadratic_log(calibrate.ratio_grid(calibration, edge, quantity, at_runs[edge][quantity]),
                                                  grid.slews, grid.loads, slew, load)
                table = np.array(shapes[edge][quantity]) * ratio
                if quantity == "tout50":
                    table = table - slew / measure.SLEW_SPAN / 2
                misses, worst = judged(table, spice, skipped)
                row["misses"] += misses
                row[f"{edge} {'delay' if quantity == 'tout50' else quantity}"] = (misses, worst)
            row["near"] += int(near.sum())
        rows.append(row)
    return name, rows


def main(names):
    if not names:
        print("usage: python bench/lattice_sweep.py CORNER ...", file=sys.stderr)
        return 2
    with ProcessPoolExecutor(len(names)) as pool:
        for name, rows in pool.map(study, names):
            for row in rows:
                figures = " ".join(f"{key} {value[0]}/{value[1]:+.2%}" for key, value in row.items()
                                   if isinstance(value, tuple))
                print(f"{name} slew {row['slew_middle']:.2f} load {row['load_middle']:.2f} misses {row['misses']} "
                      f"(left out {row['near']} near-zero delays) {figures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
