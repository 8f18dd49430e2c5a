import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import calibrate, kit, liberty, measure, netlist, tables
from ..flow import BOUND_PCT, BOUND_S, END_SUPPLY, corner_index, library_path

CASES = kit.ROOT / "tests" / "cases"
SEED = 1
COUNT = 16                # random points, and as many stratified entries
PARTS = 4                 # the written index is cut into PARTS x PARTS cells, one entry picked in each
NEAR = 0.01               # no unseen point within 1 % of a lattice point in both axes
KINDS = ("random", "stratified")
QUANTITIES = (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
              ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition"))
HISTOGRAM = (-10, -5, -2, -1, 0, 1, 2, 5, 10)
AXES = "normalised log positions on the written index: 0 at its first value, 1 at its last"


class UnseenError(Exception):
    pass


def case_path(corner_name, cell_name):
    return CASES / f"unseen_{corner_name}_{cell_name}.json"


def near_lattice(slew, load, grid):
    return any(abs(np.log(slew / s)) < NEAR and abs(np.log(load / c)) < NEAR for s, c in grid.points)


def on_index(value, index):
    return any(abs(value / item - 1.0) < 1e-9 for item in index)


def table_lattice(table):
    """The calibration lattice on the ends of a written table's index, which are the corner index's ends."""
    return calibrate.lattice((table.index_1[0], table.index_1[-1]), (table.index_2[0], table.index_2[-1]))


# POSITIONS ON THE NORMALISED LOG AXES

def positions(values, axis):
    """Positions of values on an axis: 0 at its first value, 1 at its last, linear in log."""
    axis = np.asarray(axis, dtype=float)
    return np.log(np.asarray(values, dtype=float) / axis[0]) / np.log(axis[-1] / axis[0])


def checked(position, name="position"):
    """A position as a number in [0, 1]; anything else, NaN too, is refused."""
    position = float(position)
    if not 0.0 <= position <= 1.0:
        raise UnseenError(f"{name} {position!r} lies outside [0, 1] of the written index")
    return position


def at_position(position, axis, name="position"):
    """The value at a position on an axis."""
    axis = np.asarray(axis, dtype=float)
    return float(axis[0] * (axis[-1] / axis[0]) ** checked(position, name))


def nearest_entry(position, axis, name="position"):
    """The index value whose position is nearest."""
    return float(axis[int(np.argmin(np.abs(positions(axis, axis) - checked(position, name))))])


# GENERATION

def generate(corner, slews, loads, guard=None):
    """Sixteen points over the table range in log axes, drawn once with seed 1, as (slew, load) values.

    The guard point near the rise delay's sign change is drawn below END_SUPPLY, or where `guard` says so."""
    grid = calibrate.lattice((slews[0], slews[-1]), (loads[0], loads[-1]))
    rng = np.random.default_rng(SEED)
    low_s, high_s, low_c, high_c = map(np.log, (slews[0], slews[-1], loads[0], loads[-1]))
    points = []

    # last interval in both axes
    points.append((float(np.exp(rng.uniform(np.log(slews[-2]), high_s))),
                   float(np.exp(rng.uniform(np.log(loads[-2]), high_c)))))

    # near the sign change of the rise delay, midway between lattice points (case C3)
    if (corner.vdd < END_SUPPLY - 1e-9) if guard is None else guard:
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


def cut(count, parts=PARTS):
    """Index numbers 0 .. count-1 in `parts` runs of consecutive numbers, as even as can be."""
    if count < parts:
        raise UnseenError(f"an axis of {count} values cannot be cut in {parts}")
    return [list(run) for run in np.array_split(np.arange(count), parts)]


def stratified(index_1, index_2, grid):
    """One written entry (i, j) in each cell of the PARTS x PARTS partition of the index.

    Each axis is cut into PARTS runs of consecutive index values. In each cell the entry nearest the
    cell's centre on the normalised log axes is taken (the first in index order on an exact tie),
    leaving out the entries within 1 % of a calibration point.
    """
    u, v = positions(index_1, index_1), positions(index_2, index_2)
    picks = []
    for rows in cut(len(index_1)):
        for columns in cut(len(index_2)):
            centre_u = 0.5 * (u[rows[0]] + u[rows[-1]])
            centre_v = 0.5 * (v[columns[0]] + v[columns[-1]])
            candidates = sorted(((u[i] - centre_u) ** 2 + (v[j] - centre_v) ** 2, i, j)
                                for i in rows for j in columns
                                if not near_lattice(index_1[i], index_2[j], grid))
            if not candidates:
                raise UnseenError(f"every entry of the partition cell of slews {rows} and loads {columns} "
                                  "lies on a calibration point")
            picks.append(candidates[0][1:])
    return picks


def write_cases(corner_name, cell_name, library_file=None):
    """The random points of the corner's index and the stratified entries of the written table, as positions."""
    corner = kit.corner(corner_name)
    index = corner_index(corner.name, cell_name=cell_name)
    path = Path(library_file) if library_file else library_path(corner)
    table = written_table(path, cell_name)
    for axis, ends, name in ((table.index_1, index.slews, "slew"), (table.index_2, index.loads, "load")):
        if not (np.isclose(axis[0], ends[0], rtol=1e-6, atol=0) and np.isclose(axis[-1], ends[-1], rtol=1e-6, atol=0)):
            raise UnseenError(f"{path}: the written {name} index runs from {axis[0]:.6g} to {axis[-1]:.6g}, "
                              f"the corner's index from {ends[0]:.6g} to {ends[-1]:.6g}; rebuild the library")
    random = generate(corner, index.slews, index.loads, guard=bool(index.end) or corner.vdd < END_SUPPLY - 1e-9)
    entries = stratified(table.index_1, table.index_2, table_lattice(table))
    payload = {
        "generator": f"python -m niscale.checks.unseen --generate --corner {corner_name} --cell {cell_name}",
        "seed": SEED, "corner": corner_name, "cell": cell_name, "axes": AXES,
        "random": [{"slew": float(positions(s, index.slews)), "load": float(positions(c, index.loads))}
                   for s, c in random],
        "stratified": [{"slew": float(positions(table.index_1[i], table.index_1)),
                        "load": float(positions(table.index_2[j], table.index_2))} for i, j in entries],
    }
    target = case_path(corner_name, cell_name)
    target.write_text(json.dumps(payload, indent=1) + "\n")
    return target


def written_table(path, cell_name):
    if not Path(path).is_file():
        raise UnseenError(f"no library at {path}")
    library = liberty.read_library(path)
    if cell_name not in library:
        raise UnseenError(f"{path} lacks {cell_name}")
    return library[cell_name].arcs[0].cell_rise


# READING AND RESOLVING

def read_cases(corner_name, cell_name):
    """The stored positions: {"random": [(slew, load), ...], "stratified": [...]}, sixteen of each."""
    path = case_path(corner_name, cell_name)
    if not path.is_file():
        raise UnseenError(f"no unseen points for {cell_name} at {corner_name}: {path} is missing")
    try:
        payload = json.loads(path.read_text())
        found = {kind: [(float(item["slew"]), float(item["load"])) for item in payload[kind]] for kind in KINDS}
        named = (payload["corner"], payload["cell"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise UnseenError(f"{path}: cannot read the unseen points ({error!r})") from None
    if named != (corner_name, cell_name):
        raise UnseenError(f"{path}: holds the points of {named[1]} at {named[0]}")
    for kind, items in found.items():
        if len(items) != COUNT:
            raise UnseenError(f"{path}: {len(items)} {kind} points, expected {COUNT}")
        for number, (u, v) in enumerate(items):
            for value, axis in ((u, "slew"), (v, "load")):
                checked(value, f"{path}: {kind} point {number}, {axis} position")
    return found


def resolve(cases, table, grid):
    """The stored positions as (slew, load) points on the written table's index, with their kinds.

    A random point is read on the axes' log scale; a stratified one takes the written entry nearest its
    position in each axis. A point that resolves within 1 % of a calibration point is refused.
    """
    points, kinds = [], []
    for kind in KINDS:
        pick = at_position if kind == "random" else nearest_entry
        for number, (u, v) in enumerate(cases[kind]):
            point = (pick(u, table.index_1, f"{kind} point {number} slew position"),
                     pick(v, table.index_2, f"{kind} point {number} load position"))
            if near_lattice(*point, grid):
                raise UnseenError(f"{kind} point {number} resolves to slew {point[0]:.4g} s, load {point[1]:.4g} F, "
                                  f"within {NEAR * 100:g} % of a calibration point")
            points.append(point)
            kinds.append(kind)
    return points, kinds


def gate_points(corner_name, cell_name, table):
    """The unseen points of a cell on its written table, and the last interval's midpoint where none lies there."""
    grid = table_lattice(table)
    points, kinds = resolve(read_cases(corner_name, cell_name), table, grid)
    added = with_last_interval(points, table, grid)
    return added, kinds + ["added"] * (len(added) - len(points))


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
    kind: str = ""            # random, stratified or added; empty for a full-grid entry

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


def judge(cells, library, points_by_cell, results_by_cell, kinds_by_cell=None):
    items = []
    for name in cells:
        model = library[name]
        arc = model.arcs[0]
        for table_name, _, _ in QUANTITIES:
            coverage(name, points_by_cell[name], getattr(arc, table_name))
        kinds = (kinds_by_cell or {}).get(name) or [""] * len(points_by_cell[name])
        for (slew, load), result, kind in zip(points_by_cell[name], results_by_cell[name], kinds):
            for table_name, edge, quantity in QUANTITIES:
                table = getattr(arc, table_name)
                value = tables.interpolate(table, slew, load)
                spice_value = getattr(getattr(result, edge), quantity)
                items.append(Item(name, table_name, slew, load, spice_value, value, kind))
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
    try:
        library = liberty.read_library(path)
        waveform = liberty.read_edge(path)
    except liberty.LibertyError as error:
        raise UnseenError(f"cannot read the library: {error}") from None
    names = cell_names or sorted(library)
    missing = [name for name in names if name not in library]
    if missing:
        raise UnseenError(f"{path} lacks {', '.join(missing)}")
    if not names:
        raise UnseenError(f"{path} holds no cell to check")
    points, kinds, results = {}, {}, {}
    for name in names:
        points[name], kinds[name] = gate_points(corner.name, name, library[name].arcs[0].cell_rise)
        results[name] = measure.pulse_points(netlist.read_cell(name), corner, points[name], netlist="kit",
                                             steps=measure.GATE_STEPS, waveform=waveform, charges=False)
    return judge(names, library, points, results, kinds)


def report(corner_name, items):
    lines = [f"Unseen points at {corner_name}: {len(items)} figures, bound {BOUND_PCT:g} % or {BOUND_S * 1e12:g} ps",
             "", f"{'cell':14} {'kind':10} {'table':16} {'slew ps':>12} {'load fF':>8} {'ngspice ps':>14} "
             f"{'table ps':>14} {'error':>8}"]
    for item in items:
        mark = "" if item.passed else "  MISS"
        lines.append(f"{item.cell:14} {item.kind:10} {item.table:16} {item.slew * 1e12:12.6g} {item.load * 1e15:8.2f} "
                     f"{item.spice * 1e12:14.6g} {item.model * 1e12:14.6g} {item.error:+8.2%}{mark}")
    lines += ["", "Worst per kind and table:"]
    for kind in sorted({item.kind for item in items}):
        for table_name, _, _ in QUANTITIES:
            chosen = [item for item in items if item.kind == kind and item.table == table_name]
            if chosen:
                found = worst(chosen)
                lines.append(f"  {kind:10} {table_name:16} {len(chosen):3} figures, worst {found.error:+7.2%} "
                             f"at slew {found.slew * 1e12:.6g} ps, load {found.load * 1e15:.3g} fF")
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
        if not args.cell:
            parser.error("--generate needs --cell")
        for name in args.cell:
            print(write_cases(args.corner, name, args.lib))
        return 0
    try:
        items = check(args.corner, args.lib, args.cell)
    except UnseenError as error:
        print(f"unseen: {error}", file=sys.stderr)
        return 2
    text = report(args.corner, items)
    out = kit.ROOT / "build" / "checks" / f"unseen_{args.corner}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    out.with_suffix(".json").write_text(json.dumps({"corner": args.corner, "items": [
        {**item.__dict__, "error": item.error, "passed": item.passed} for item in items]}, indent=1) + "\n")
    print(text)
    return 0 if all(item.passed for item in items) else 1


if __name__ == "__main__":
    sys.exit(main())
