import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import calibrate, kit, liberty, measure, netlist, tables
from ..flow import BOUND_PCT, BOUND_S, corner_index, library_path

CASES = kit.ROOT / "tests" / "cases"
SEED = 1
COUNT = 16
NEAR = 0.01               # no unseen point within 1 % of a lattice point in both axes
LOW_SUPPLY = 0.4
QUANTITIES = (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
              ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition"))
HISTOGRAM = (-10, -5, -2, -1, 0, 1, 2, 5, 10)


class UnseenError(Exception):
    pass


def case_path(corner_name, cell_name):
    return CASES / f"unseen_{corner_name}_{cell_name}.json"


def near_lattice(slew, load, grid):
    return any(abs(np.log(slew / s)) < NEAR and abs(np.log(load / c)) < NEAR for s, c in grid.points)


def on_index(value, index):
    return any(abs(value / item - 1.0) < 1e-9 for item in index)


def generate(corner, slews, loads):
    """Sixteen points over the table range in log axes, drawn once with seed 1."""
    grid = calibrate.lattice((slews[0], slews[-1]), (loads[0], loads[-1]))
    rng = np.random.default_rng(SEED)
    low_s, high_s, low_c, high_c = map(np.log, (slews[0], slews[-1], loads[0], loads[-1]))
    points = []

    # last interval in both axes
    points.append((float(np.exp(rng.uniform(np.log(slews[-2]), high_s))),
                   float(np.exp(rng.uniform(np.log(loads[-2]), high_c)))))

    # near the sign change of the rise delay, midway between lattice points
    if corner.vdd <= LOW_SUPPLY + 1e-9:
        points.append((float(np.sqrt(grid.slews[-1] * grid.slews[-2])), float(np.sqrt(grid.loads[0] * grid.loads[1]))))

    while len(points) < COUNT:
        slew = float(np.exp(rng.uniform(low_s, high_s)))
        load = float(np.exp(rng.uniform(low_c, high_c)))
        if near_lattice(slew, load, grid):
            continue
        points.append((slew, load))
    if not any(not on_index(s, slews) and not on_index(c, loads) for s, c in points):
        raise UnseenError("no unseen point lies off the grid in both axes")
    return points


def write_cases(corner_name, cell_name):
    corner = kit.corner(corner_name)
    index = corner_index(corner.name)
    points = generate(corner, index.slews, index.loads)
    payload = {"generator": f"python -m niscale.checks.unseen --generate --corner {corner_name} --cell {cell_name}",
               "seed": SEED, "corner": corner_name, "cell": cell_name, "scale": index.scale,
               "points": [{"slew_s": s, "load_f": c} for s, c in points]}
    path = case_path(corner_name, cell_name)
    path.write_text(json.dumps(payload, indent=1) + "\n")
    return path


def read_cases(corner_name, cell_name, index=None):
    """The stored points, their slews moved from the stored slew scale to that of the corner's index.

    A file without a scale was drawn on the kit's own index, scale 1.
    """
    path = case_path(corner_name, cell_name)
    if not path.is_file():
        raise UnseenError(f"no unseen points for {cell_name} at {corner_name}: {path} is missing")
    try:
        payload = json.loads(path.read_text())
        stored = float(payload.get("scale", 1.0))
        points = [(float(item["slew_s"]), float(item["load_f"])) for item in payload["points"]]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise UnseenError(f"{path}: cannot read the unseen points ({error})") from None
    if not (np.isfinite(stored) and stored > 0):
        raise UnseenError(f"{path}: slew scale {stored!r} is not a positive number")
    if len(points) != COUNT:
        raise UnseenError(f"{path}: {len(points)} points, expected {COUNT}")
    if index is None:
        index = corner_index(corner_name)
    if index.corner != corner_name:
        raise UnseenError(f"{path}: the points of {corner_name} cannot resolve against the index of {index.corner}")
    return [(slew * index.scale / stored, load) for slew, load in points]


def within(table_value, spice_value):
    """The arc bound: 5 % or 2 ps, whichever is larger."""
    error = abs(table_value - spice_value)
    return error <= max(BOUND_PCT / 100.0 * abs(spice_value), BOUND_S)


def relative(table_value, spice_value):
    return (table_value - spice_value) / abs(spice_value)


@dataclass
class Item:
    cell: str
    table: str
    slew: float
    load: float
    spice: float
    model: float

    @property
    def error(self):
        return relative(self.model, self.spice)

    @property
    def passed(self):
        return within(self.model, self.spice)


def worst(items):
    if not items:
        raise UnseenError("no items to judge")
    return max(items, key=lambda item: abs(item.error))


def histogram(errors):
    edges = [-np.inf] + list(HISTOGRAM) + [np.inf]
    counts, _ = np.histogram(np.asarray(errors) * 100.0, bins=edges)
    labels = [f"< {HISTOGRAM[0]} %"] + [f"{a} to {b} %" for a, b in zip(HISTOGRAM, HISTOGRAM[1:])] + [f">= {HISTOGRAM[-1]} %"]
    return list(zip(labels, counts.tolist()))


def coverage(name, points, table):
    """A point strictly inside the written table's last interval in both axes, and so off its grid too."""
    last = [(s, c) for s, c in points
            if table.index_1[-2] < s < table.index_1[-1] and table.index_2[-2] < c < table.index_2[-1]]
    if not last:
        raise UnseenError(f"{name}: no unseen point lies in the last interval of the written table in both axes")


def judge(cells, library, points_by_cell, results_by_cell):
    items = []
    for name in cells:
        model = library[name]
        arc = model.arcs[0]
        for table_name, _, _ in QUANTITIES:
            coverage(name, points_by_cell[name], getattr(arc, table_name))
        for (slew, load), result in zip(points_by_cell[name], results_by_cell[name]):
            for table_name, edge, quantity in QUANTITIES:
                table = getattr(arc, table_name)
                value = tables.interpolate(table, slew, load)
                spice_value = getattr(getattr(result, edge), quantity)
                items.append(Item(name, table_name, slew, load, spice_value, value))
    return items


def with_last_interval(points, table, grid):
    """The stored points, and the log midpoint of the written last interval when none of them lies there.

    Refinement can split the kit's last interval, so the stored point drawn in it may fall short of
    the written one. The added point is resolved against the written index at run time.
    """
    inside = [(s, c) for s, c in points
              if table.index_1[-2] < s < table.index_1[-1] and table.index_2[-2] < c < table.index_2[-1]]
    if inside:
        return list(points)
    slew = float(np.sqrt(table.index_1[-2] * table.index_1[-1]))
    load = float(np.sqrt(table.index_2[-2] * table.index_2[-1]))
    if near_lattice(slew, load, grid):
        raise UnseenError(f"the written table's last interval lies within {NEAR * 100:g} % of a calibration point "
                          f"(slew {slew:.4g} s, load {load:.4g} F)")
    return list(points) + [(slew, load)]


def check(corner_name, library_file=None, cell_names=None):
    corner = kit.corner(corner_name)
    path = Path(library_file) if library_file else library_path(corner)
    if not path.is_file():
        raise UnseenError(f"no library at {path}")
    library = liberty.read_library(path)
    names = cell_names or sorted(library)
    missing = [name for name in names if name not in library]
    if missing:
        raise UnseenError(f"{path} lacks {', '.join(missing)}")
    index = corner_index(corner.name)
    points, results = {}, {}
    grid = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]))
    for name in names:
        stored = read_cases(corner.name, name, index)
        points[name] = with_last_interval(stored, library[name].arcs[0].cell_rise, grid)
        results[name] = measure.pulse_points(netlist.read_cell(name), corner, points[name], netlist="kit",
                                             steps=measure.GATE_STEPS)
    return judge(names, library, points, results)


def report(corner_name, items):
    lines = [f"Unseen points at {corner_name}: {len(items)} figures, bound {BOUND_PCT:g} % or {BOUND_S * 1e12:g} ps",
             "", f"{'cell':14} {'table':16} {'slew ps':>9} {'load fF':>8} {'ngspice ps':>11} {'table ps':>10} {'error':>8}"]
    for item in items:
        mark = "" if item.passed else "  MISS"
        lines.append(f"{item.cell:14} {item.table:16} {item.slew * 1e12:9.2f} {item.load * 1e15:8.2f} "
                     f"{item.spice * 1e12:11.3f} {item.model * 1e12:10.3f} {item.error:+8.2%}{mark}")
    lines += ["", f"Histogram of the relative error at {kit.corner(corner_name).vdd:g} V:"]
    lines += [f"  {label:>12}  {count}" for label, count in histogram([item.error for item in items])]
    failed = [item for item in items if not item.passed]
    lines.append("")
    lines.append(f"{len(failed)} of {len(items)} figures miss" if failed else f"all {len(items)} figures within the bound")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m niscale.checks.unseen")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--lib")
    parser.add_argument("--generate", action="store_true")
    args = parser.parse_args(argv)
    if args.generate:
        for name in args.cell or []:
            print(write_cases(args.corner, name))
        return 0
    items = check(args.corner, args.lib, args.cell)
    text = report(args.corner, items)
    out = kit.ROOT / "build" / "checks" / f"unseen_{args.corner}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    print(text)
    return 0 if all(item.passed for item in items) else 1


if __name__ == "__main__":
    sys.exit(main())
