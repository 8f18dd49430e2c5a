import argparse
import json
import sys
from dataclasses import dataclass

import numpy as np

from .. import calibrate, fit, kit, liberty, measure, netlist, solver
from ..flow import library_path
from . import playback
from .unseen import UnseenError, gate_points, table_lattice

DELAY_BOUND = 0.05        # solver against the playback, delay and Tout50
TRANSITION_BOUND = 0.01   # and transition, which the transition tables inherit point by point
FIGURES = (("tout50", DELAY_BOUND), ("delay", DELAY_BOUND), ("transition", TRANSITION_BOUND))


class SolverCheckError(Exception):
    pass


@dataclass
class Comparison:
    cell: str
    edge: str
    figure: str
    slew: float               # s
    load: float               # F
    playback: float           # s
    solver: float             # s
    bound: float
    kind: str                 # lattice or unseen

    @property
    def error(self):
        return (self.solver - self.playback) / abs(self.playback)

    @property
    def passed(self):
        return bool(np.isfinite(self.error)) and abs(self.error) <= self.bound


def compare(cell_name, points, kinds, played, solved):
    """Every figure of both edges at every point; solved is solver.timings output keyed by edge."""
    if not (len(points) == len(kinds) == len(played)):
        raise SolverCheckError(f"{cell_name}: {len(points)} points, {len(kinds)} kinds and {len(played)} playback results")
    found = []
    for edge in calibrate.EDGES:
        timing = solved[edge]
        for figure, bound in FIGURES:
            values = np.asarray(getattr(timing, figure), dtype=float).ravel()
            if values.size != len(points):
                raise SolverCheckError(f"{cell_name}: {values.size} solver values of the {edge} {figure} "
                                       f"for {len(points)} points")
            for (slew, load), kind, result, value in zip(points, kinds, played, values):
                found.append(Comparison(cell_name, edge, figure, slew, load,
                                        getattr(getattr(result, edge), figure), float(value), bound, kind))
    return found


def worst(comparisons, figure):
    chosen = [item for item in comparisons if item.figure == figure]
    if not chosen:
        raise SolverCheckError(f"no {figure} figures to judge")
    return max(chosen, key=lambda item: abs(item.error) if np.isfinite(item.error) else np.inf)


def cell_points(corner, cell_name, table):
    """The lattice points and the unseen points of the cell on its written table, kept apart so that the
    unseen points' playback deck is the one the playback check runs."""
    lattice = table_lattice(table).points
    unseen, kinds = gate_points(corner.name, cell_name, table)
    return lattice, unseen, kinds


def check(corner_name, library_file=None, cell_names=None):
    corner = kit.corner(corner_name)
    path = library_file or library_path(corner)
    try:
        library = liberty.read_library(path)
        waveform = liberty.read_edge(path)
    except (OSError, liberty.LibertyError) as error:
        raise SolverCheckError(f"cannot read the library {path}: {error}") from None
    names = cell_names or sorted(library)
    missing = [name for name in names if name not in library]
    if missing:
        raise SolverCheckError(f"{path} lacks {', '.join(missing)}")
    if not names:
        raise SolverCheckError(f"{path} holds no cell to check")
    comparisons = []
    for name in names:
        cell = netlist.read_cell(name)
        params = fit.cell_params(cell, corner)
        try:
            lattice, unseen, kinds = cell_points(corner, name, library[name].arcs[0].cell_rise)
        except UnseenError as error:
            raise SolverCheckError(str(error)) from None
        points = lattice + unseen
        played = (playback.playback_points(cell, corner, lattice, params, waveform)
                  + playback.playback_points(cell, corner, unseen, params, waveform))
        slews = np.array([point[0] for point in points])
        loads = np.array([point[1] for point in points])
        solved = solver.timings(calibrate.inverter(cell, params), corner.vdd, slews * waveform.duration, loads,
                                waveform=waveform)
        comparisons += compare(name, points, ["lattice"] * len(lattice) + kinds, played, solved)
    return comparisons


def report(corner_name, comparisons):
    kinds = sorted({item.kind for item in comparisons})
    lines = [f"Own solver against the ngspice playback of the same fitted equations at {corner_name}, "
             f"{' and '.join(kinds)} points: bound {DELAY_BOUND:.0%} in Tout50 and delay, "
             f"{TRANSITION_BOUND:.0%} in transition",
             "", f"{'cell':14} {'edge':4} {'figure':10} {'points':>8} {'kind':7} {'slew ps':>10} {'load fF':>8} "
             f"{'playback ps':>12} {'solver ps':>12} {'error':>9}"]
    for figure, _ in FIGURES:
        item = worst(comparisons, figure)
        count = sum(1 for entry in comparisons if entry.figure == figure)
        lines.append(f"{item.cell:14} {item.edge:4} {figure:10} {count:8d} {item.kind:7} {item.slew * 1e12:10.4g} "
                     f"{item.load * 1e15:8.3g} {item.playback * 1e12:12.5g} {item.solver * 1e12:12.5g} "
                     f"{item.error:+9.3%}")
    failed = [item for item in comparisons if not item.passed]
    for item in failed:
        lines.append(f"MISS {item.cell} {item.edge} {item.figure} {item.kind} slew {item.slew:.4g} s load "
                     f"{item.load:.4g} F: playback {item.playback:.5g} s, solver {item.solver:.5g} s, "
                     f"{item.error:+.2%} (bound {item.bound:.0%})")
    lines.append("")
    lines.append(f"{len(failed)} of {len(comparisons)} figures miss" if failed
                 else f"all {len(comparisons)} figures within the bound")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m niscale.checks.solver")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--lib")
    args = parser.parse_args(argv)
    try:
        comparisons = check(args.corner, args.lib, args.cell)
    except (SolverCheckError, playback.PlaybackError, solver.SolverError) as error:
        print(f"solver check: {error}", file=sys.stderr)
        return 2
    text = report(args.corner, comparisons)
    out = kit.ROOT / "build" / "checks"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"solver_{args.corner}.txt").write_text(text + "\n")
    summary = {figure: {"worst": worst(comparisons, figure).error, "bound": bound} for figure, bound in FIGURES}
    (out / f"solver_{args.corner}.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(text)
    return 0 if all(item.passed for item in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
