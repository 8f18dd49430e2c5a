import argparse
import json
import math
import shlex
import sys
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

from .. import calibrate, kit, liberty, measure, netlist, runner, spice, tables
from ..flow import BOUND_PCT, BOUND_S, corner_index, library_path
from .unseen import QUANTITIES, Item, histogram, worst

CHECKS = kit.ROOT / "build" / "checks"
CHUNK = 16                # points per ngspice run; 12 to 20 once there are two runs or more
MATCH = 1e-9              # relative, an index value on a lattice value
PROGRAM = "python -m niscale.checks.fullgrid"


class FullgridError(Exception):
    pass


@dataclass
class TableResult:
    cell: str
    table: str
    items: list           # of unseen.Item, one per judged entry

    @property
    def worst(self):
        return worst(self.items)

    @property
    def misses(self):
        return [item for item in self.items if not item.passed]

    @property
    def histogram(self):
        return histogram([item.error for item in self.items])


# ENTRIES

def same(value, other):
    return abs(value - other) <= MATCH * abs(other)


def on_lattice(slew, load, grid):
    return any(same(slew, s) and same(load, c) for s, c in grid.points)


def as_written(grid, time_scale, capacitance_scale):
    """The lattice as the library writes it, eight digits in the library's units.

    Match the index against this form, not the lattice itself: a scaled slew such as 2.7928873576e-10 s
    is written 0.27928874 ns, 1.5e-9 off, and would be judged as an entry.
    """
    def written(values, scale):
        return [float(liberty.number(value / scale)) * scale for value in values]

    return calibrate.Lattice(written(grid.slews, time_scale), written(grid.loads, capacitance_scale))


def shared_index(cell_name, arc):
    """The arc's index, which all four tables must carry alike."""
    first = getattr(arc, QUANTITIES[0][0])
    for name, _, _ in QUANTITIES[1:]:
        table = getattr(arc, name)
        for axis in ("index_1", "index_2"):
            ours, theirs = getattr(first, axis), getattr(table, axis)
            if len(ours) != len(theirs) or not all(same(a, b) for a, b in zip(ours, theirs)):
                raise FullgridError(f"{cell_name}: {name} {axis} differs from {QUANTITIES[0][0]} {axis}")
    return first.index_1, first.index_2


def entries(slews, loads, grid):
    """Every (slew, load) of the index less the calibration lattice points, as (i, j, slew, load)."""
    found = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            if not on_lattice(slew, load, grid):
                found.append((i, j, float(slew), float(load)))
    return found


def only_arc(cell_name, model):
    if len(model.arcs) != 1:
        raise FullgridError(f"{cell_name}: the full grid covers one arc per cell, the library has {len(model.arcs)}")
    return model.arcs[0]


# RUNS

def split(points, size=CHUNK):
    """Strided chunks of point numbers, about `size` each, so that no run takes only the slowest points."""
    count = max(1, round(len(points) / size))
    return [list(range(start, len(points), count)) for start in range(count)]


def run_chunk(job):
    corner_name, cell_name, points, waveform = job
    return measure.pulse_points(netlist.read_cell(cell_name), kit.corner(corner_name), points, netlist="kit",
                                steps=measure.GATE_STEPS, waveform=waveform, charges=False)


def gather(points, chunks, outcomes):
    """The pulse results in the order of `points`, from one (result, error) outcome per chunk."""
    if len(outcomes) != len(chunks):
        raise FullgridError(f"{len(outcomes)} outcomes for {len(chunks)} chunks")
    failures = [f"chunk {number} ({len(chunk)} points): {error}"
                for number, (chunk, (_, error)) in enumerate(zip(chunks, outcomes)) if error]
    if failures:
        raise FullgridError(f"{len(failures)} of {len(chunks)} ngspice runs failed:\n" + "\n".join(failures))

    placed = [None] * len(points)
    for number, (chunk, (result, _)) in enumerate(zip(chunks, outcomes)):
        if result is None or len(result) != len(chunk):
            got = "no result" if result is None else f"{len(result)} results"
            raise FullgridError(f"chunk {number}: {got} for {len(chunk)} points")
        for position, point in zip(chunk, result):
            slew, load = points[position]
            if not (same(point.slew, slew) and same(point.load, load)):
                raise FullgridError(f"chunk {number}: result for slew {point.slew:.6g} s, load {point.load:.6g} F "
                                    f"stands where slew {slew:.6g} s, load {load:.6g} F was asked")
            placed[position] = point
    if any(point is None for point in placed):
        raise FullgridError(f"{placed.count(None)} of {len(points)} points have no result")
    return placed


def simulate(corner_name, work, waveform, workers=None):
    """Pulse results per cell for `work`, a dict of cell name to its points, all cells on one pool."""
    jobs, spans = [], {}
    for cell_name, points in work.items():
        chunks = split(points)
        spans[cell_name] = (len(jobs), chunks)
        jobs += [(corner_name, cell_name, [points[position] for position in chunk], waveform) for chunk in chunks]
    outcomes = runner.run_all(run_chunk, jobs, workers)
    results = {}
    for cell_name, (start, chunks) in spans.items():
        try:
            results[cell_name] = gather(work[cell_name], chunks, outcomes[start:start + len(chunks)])
        except FullgridError as error:
            raise FullgridError(f"{cell_name} at {corner_name}: {error}") from None
    return results


# JUDGING

def judge(cell_name, arc, found, results):
    """One TableResult per table, each entry of `found` against its pulse result."""
    if not found:
        raise FullgridError(f"{cell_name}: no table entry lies off the calibration lattice")
    if len(results) != len(found):
        raise FullgridError(f"{cell_name}: {len(results)} pulse results for {len(found)} entries")
    for (_, _, slew, load), result in zip(found, results):
        for _, edge, quantity in QUANTITIES:
            spice_value = getattr(getattr(result, edge), quantity)
            if not (math.isfinite(spice_value) and spice_value != 0):
                raise FullgridError(f"{cell_name}: ngspice gives {edge} {quantity} {spice_value!r} at slew "
                                    f"{slew:.6g} s, load {load:.6g} F, so its relative error is undecided")

    judged = []
    for table_name, edge, quantity in QUANTITIES:
        values = getattr(arc, table_name).values
        items = [Item(cell_name, table_name, slew, load, getattr(getattr(result, edge), quantity),
                      float(values[i, j]))
                 for (i, j, slew, load), result in zip(found, results)]
        judged.append(TableResult(cell_name, table_name, items))
    return judged


def check(corner_name, library_file=None, cell_names=None, workers=None):
    corner = kit.corner(corner_name)
    path = Path(library_file) if library_file else library_path(corner)
    if not path.is_file():
        raise FullgridError(f"no library at {path}")
    library = liberty.read_library(path)
    names = list(dict.fromkeys(cell_names)) if cell_names else sorted(library)
    left_out = {}
    missing = [name for name in names if name not in library]
    if missing:
        # a cell that the build left out stands on the list with its own figures and is not judged here
        build = Path(path).parent / "build.json"
        try:
            reasons = json.loads(build.read_text())["left_out"] if build.is_file() else {}
        except (ValueError, KeyError, TypeError) as error:
            raise FullgridError(f"{build}: cannot read the cells left out ({error!r})") from None
        unknown = [name for name in missing if name not in reasons]
        if unknown:
            raise FullgridError(f"{path} lacks {', '.join(unknown)}, which the build did not leave out")
        left_out = {name: reasons[name] for name in missing}
        names = [name for name in names if name in library]
    if not names:
        raise FullgridError(f"{path} holds no cell to judge")

    header = liberty.read_header(path)
    waveform = liberty.read_edge(path)
    arcs, found, dropped = {}, {}, {}
    for name in names:
        index = corner_index(corner.name, waveform, name)
        grid = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]))
        grid = as_written(grid, header.time_scale, header.capacitance_scale)
        arcs[name] = only_arc(name, library[name])
        slews, loads = shared_index(name, arcs[name])
        found[name] = entries(slews, loads, grid)
        dropped[name] = len(slews) * len(loads) - len(found[name])

    results = simulate(corner.name, {name: [(s, c) for _, _, s, c in found[name]] for name in names}, waveform,
                       workers)
    judged = []
    for name in names:
        judged += judge(name, arcs[name], found[name], results[name])
    return path, dropped, judged, left_out


# REPORT

def figures(item):
    return {"slew_s": item.slew, "load_f": item.load, "ngspice_s": item.spice, "table_s": item.model,
            "error": item.error}


def summary(corner_name, path, dropped, judged, command, workers, seconds, left_out=None):
    return {
        "corner": corner_name, "library": str(path), "cells": list(dropped), "lattice_dropped": dropped,
        "left_out": dict(left_out or {}),
        "bound": {"percent": BOUND_PCT, "seconds": BOUND_S},
        "netlist": "kit", "steps": measure.GATE_STEPS,
        "command": command, "workers": workers, "wall_s": seconds,
        "passed": all(not result.misses for result in judged),
        "tables": [{"cell": result.cell, "table": result.table, "entries": len(result.items),
                    "misses": [figures(item) for item in result.misses], "worst": figures(result.worst),
                    "histogram": [[label, count] for label, count in result.histogram],
                    "errors": [item.error for item in result.items]}
                   for result in judged],
    }


def report(data):
    lines = [f"Full grid at {data['corner']}: {data['library']}, cells {', '.join(data['cells'])}, "
             f"bound {BOUND_PCT:g} % or {BOUND_S * 1e12:g} ps, {data['command']}",
             f"ngspice of the kit netlist, {data['steps']} steps per ramp and transition, "
             f"{data['workers']} workers, {data['wall_s']:.1f} s", ""]
    for cell_name, reason in data.get("left_out", {}).items():
        lines.append(f"{cell_name:14} left out by the build, not judged: {reason}")
    for row in data["tables"]:
        item = row["worst"]
        mark = "  MISS" if item in row["misses"] else ""
        lines.append(f"{row['cell']:14} {row['table']:16} entries {row['entries']:4} "
                     f"({data['lattice_dropped'][row['cell']]} lattice points dropped)  misses {len(row['misses']):4}  "
                     f"worst {item['error']:+8.2%} at slew {item['slew_s'] * 1e12:.2f} ps, "
                     f"load {item['load_f'] * 1e15:.2f} fF (ngspice {item['ngspice_s'] * 1e12:.3f} ps, "
                     f"table {item['table_s'] * 1e12:.3f} ps){mark}")

    missed = [(row, item) for row in data["tables"] for item in row["misses"]]
    if missed:
        lines += ["", "Misses:"]
        for row, item in missed:
            lines.append(f"  {row['cell']:14} {row['table']:16} slew {item['slew_s'] * 1e12:9.2f} ps  "
                         f"load {item['load_f'] * 1e15:8.2f} fF  ngspice {item['ngspice_s'] * 1e12:10.3f} ps  "
                         f"table {item['table_s'] * 1e12:10.3f} ps  {item['error']:+8.2%}")

    for cell_name in data["cells"]:
        rows = [row for row in data["tables"] if row["cell"] == cell_name]
        lines += ["", f"Histogram of the relative error, {cell_name}:",
                  f"  {'':>12}" + "".join(f"  {row['table']:>16}" for row in rows)]
        for number, (label, _) in enumerate(rows[0]["histogram"]):
            lines.append(f"  {label:>12}" + "".join(f"  {row['histogram'][number][1]:16}" for row in rows))

    total = sum(row["entries"] for row in data["tables"])
    lines.append("")
    lines.append(f"{len(missed)} of {total} entries miss" if missed else f"all {total} entries within the bound")
    return "\n".join(lines)


def outputs(corner_name):
    return CHECKS / f"fullgrid_{corner_name}.txt", CHECKS / f"fullgrid_{corner_name}.json"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--lib")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be 1 or more")
    workers = args.workers or runner.workers()

    # A report left from an earlier run must not stand for this one if it stops.
    text_path, json_path = outputs(args.corner)
    for stale in (text_path, json_path):
        stale.unlink(missing_ok=True)

    start = time.monotonic()
    try:
        path, dropped, judged, left_out = check(args.corner, args.lib, args.cell, workers)
    except (FullgridError, kit.KitError, liberty.LibertyError, tables.TableError, measure.MeasureError,
            spice.SpiceError, netlist.NetlistError) as error:
        print(f"fullgrid: {args.corner}: {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash stops the check as any error does; exit 1 would read as a miss.
        traceback.print_exc()
        return 2
    seconds = time.monotonic() - start

    data = summary(args.corner, path, dropped, judged, " ".join([PROGRAM, shlex.join(argv)]), workers, seconds,
                   left_out)
    text = report(data)
    CHECKS.mkdir(parents=True, exist_ok=True)
    text_path.write_text(text + "\n")
    json_path.write_text(json.dumps(data, indent=1) + "\n")
    print(text)
    return 0 if data["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
