import argparse
import json
import resource
import shutil
import sys
import time
from pathlib import Path

from build_cost import CELLS, CORNERS, BenchError, cold_tree, core_list, default_cores, measured, own_copy
import numpy as np

from niscale import flow, solver

IMPORTS = "imports and start-up (numpy, niscale, lmfit, liberty-parser)"
SWEEPS = "device sweeps, ngspice"
FITS = "device fits"
SCALE = "slew scale"
WRITTEN = "library written"
REST = "rest"
BESIDE = "solver beside the lattice runs"
PHASES = (("with_end", "solver at the slew axis end"), ("calibrate", "solver in the calibration"),
          ("cell_model_for", "solver in the refinement after the runs"))
SOLVER = [PHASES[0][1], BESIDE, PHASES[1][1], PHASES[2][1]]
OTHER = "rest of the cell, own"
LATTICE = "ngspice drive and lattice runs"
BATCHES = "solver batches"
POINTS = "solver points"


# CPU OF THE STEPS

def cpu(who=resource.RUSAGE_SELF):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def phase(names):
    """The own solver's phase in a cell from the names of the functions that called it."""
    for function, name in PHASES:
        if function in names:
            return name
    return BESIDE


def caller_names():
    names, frame = [], sys._getframe(2)
    while frame is not None:
        names.append(frame.f_code.co_name)
        frame = frame.f_back
    return names


class Split:
    """CPU seconds of one build by step, its own and its ngspice runs', and of the own solver by phase in each
    cell. The solver is timed on its own thread, because the lattice runs wait on a thread beside it."""

    def __init__(self):
        self.corner = {}
        self.cells = {}
        self.current = None
        self.inside = set()

    def own(self, function, row):
        """`function` timed under `row`, once where one timed step calls another of the same row."""
        def wrapped(*args, **kwargs):
            if row in self.inside:
                return function(*args, **kwargs)
            self.inside.add(row)
            start = cpu()
            try:
                return function(*args, **kwargs)
            finally:
                self.corner[row] = self.corner.get(row, 0.0) + cpu() - start
                self.inside.discard(row)
        return wrapped

    def prefit(self, function):
        def wrapped(*args, **kwargs):
            start, children = cpu(), cpu(resource.RUSAGE_CHILDREN)
            try:
                return function(*args, **kwargs)
            finally:
                self.corner[FITS] = cpu() - start
                self.corner[SWEEPS] = cpu(resource.RUSAGE_CHILDREN) - children
        return wrapped

    def cell(self, function):
        def wrapped(corner, cell, *args, **kwargs):
            self.current = self.cells[cell.name] = {BATCHES: 0, POINTS: 0, **{name: 0.0 for name in SOLVER}}
            start, children = cpu(), cpu(resource.RUSAGE_CHILDREN)
            try:
                return function(corner, cell, *args, **kwargs)
            finally:
                self.current[OTHER] = cpu() - start - sum(self.current[name] for name in SOLVER)
                self.current[LATTICE] = cpu(resource.RUSAGE_CHILDREN) - children
                self.current = None
        return wrapped

    def solver(self, function):
        """An entry of the own solver, timed where no other entry called it."""
        def wrapped(cell_model, vdd, tin, cload, *args, **kwargs):
            if self.current is None or "solver" in self.inside:
                return function(cell_model, vdd, tin, cload, *args, **kwargs)
            self.inside.add("solver")
            start = time.thread_time()
            try:
                return function(cell_model, vdd, tin, cload, *args, **kwargs)
            finally:
                self.current[phase(caller_names())] += time.thread_time() - start
                self.current[BATCHES] += 1
                self.current[POINTS] += int(np.broadcast(tin, cload).size)
                self.inside.discard("solver")
        return wrapped


def measure_build(corner_name, cell_names):
    """One build in this process with its CPU split; the build's own imports are made first."""
    import lmfit  # noqa: F401
    import liberty.parser  # noqa: F401

    split = Split()
    split.corner[IMPORTS] = cpu()
    flow.prefit = split.prefit(flow.prefit)
    flow.scaled_index = split.own(flow.scaled_index, SCALE)
    flow.own_index = split.own(flow.own_index, SCALE)
    flow.assemble = split.own(flow.assemble, WRITTEN)
    flow.build_cell = split.cell(flow.build_cell)
    for name in ("timings", "chain_timings", "chain_nodes"):
        if hasattr(solver, name):
            setattr(solver, name, split.solver(getattr(solver, name)))
    build = flow.build_corner(corner_name, cell_names)
    missing = [name for name in cell_names if name not in build.cells]
    if missing:
        raise BenchError(f"{corner_name}: the build left out {', '.join(missing)}")
    return {"corner": split.corner, "cells": split.cells, "own": cpu(), "ngspice": cpu(resource.RUSAGE_CHILDREN)}


# REPORT

def rows(found):
    """The split of one build as (label, CPU s) rows, the rest of the total last."""
    corner, cells = found["corner"], found["cells"]
    listed = [(name, corner.get(name, 0.0)) for name in (IMPORTS, SWEEPS, FITS, SCALE)]
    for cell_name, item in cells.items():
        listed += [(f"{cell_name}: {name}", item[name]) for name in (*SOLVER, OTHER, LATTICE)]
    listed.append((WRITTEN, corner.get(WRITTEN, 0.0)))
    listed.append((REST, found["own"] + found["ngspice"] - sum(value for _, value in listed)))
    return listed


def summary(found):
    """The build's CPU by kind: the own solver, the rest of this process, and ngspice."""
    cells = found["cells"].values()
    solver = sum(item[name] for item in cells for name in SOLVER)
    return {"own solver": solver, "own, other": found["own"] - solver, "ngspice": found["ngspice"],
            "solver batches": sum(item[BATCHES] for item in cells),
            "solver points": sum(item[POINTS] for item in cells)}


def report(found, cores):
    corners = list(found)
    width = 64

    def line(label, values, size=16):
        return f"{label:<{width}}" + "".join(f"{value:>{size}}" for value in values)

    lines = [f"Cold build by step, CPU s, taskset -c {cores}", "", line("", corners)]
    labels = list(dict.fromkeys(label for corner in corners for label, _ in rows(found[corner])))
    table = {corner: dict(rows(found[corner])) for corner in corners}
    for label in labels:
        lines.append(line(label, [f"{table[corner][label]:.2f}" if label in table[corner] else "-"
                                  for corner in corners]))
    lines.append(line("total", [f"{found[corner]['own'] + found[corner]['ngspice']:.2f}" for corner in corners]))
    lines.append("")
    for name in ("own solver", "own, other", "ngspice"):
        lines.append(line(f"{name}, CPU s", [f"{summary(found[corner])[name]:.2f}" for corner in corners]))
    for name in ("solver batches", "solver points"):
        lines.append(line(name, [f"{summary(found[corner])[name]}" for corner in corners]))
    return "\n".join(lines)


# ENTRY POINTS

def child(argv):
    own_copy()
    if len(argv) < 3:
        raise BenchError("measure needs a corner and at least one cell")
    print(json.dumps(measure_build(argv[1], argv[2:])))
    return 0


def read_child(output, corner_name):
    try:
        found = json.loads(output.strip().splitlines()[-1])
        for key in ("corner", "cells", "own", "ngspice"):
            found[key]
    except (IndexError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{corner_name}: the split's report cannot be read ({error!r})") from None
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] == "measure":
        try:
            return child(argv)
        except BenchError as error:
            print(f"build_split: {error}", file=sys.stderr)
            return 2
    parser = argparse.ArgumentParser(prog="bench/build_split.py")
    parser.add_argument("--corner", action="append", help=f"default {', '.join(CORNERS)}")
    parser.add_argument("--cell", action="append", help=f"default {', '.join(CELLS)}")
    parser.add_argument("--cores", default=default_cores(), help="taskset list of the cores, default the first two")
    args = parser.parse_args(argv)
    script = str(Path(__file__).resolve())
    found = {}
    try:
        core_list(args.cores)
        cell_names = list(dict.fromkeys(args.cell or CELLS))
        for corner_name in args.corner or CORNERS:
            folder = cold_tree()
            run = measured([sys.executable, script, "measure", corner_name, *cell_names], folder, args.cores,
                           f"split build at {corner_name}")
            found[corner_name] = read_child(run.output, corner_name)
            shutil.rmtree(folder)
    except BenchError as error:
        print(f"build_split: {error}", file=sys.stderr)
        return 2
    print(report(found, args.cores))
    return 0


if __name__ == "__main__":
    sys.exit(main())
