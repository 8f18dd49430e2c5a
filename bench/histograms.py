import argparse
import json
import os
import sys
import textwrap
from pathlib import Path

import numpy as np

from niscale import kit

CHECKS = kit.ROOT / "build" / "checks"
FIGURES = kit.ROOT / "doc" / "figures"
PROGRAM = "python bench/histograms.py"
CORNERS = tuple(corner.name for corner in kit.corners())
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = np.arange(-12, 13) * 0.5          # percent, 0.5 % bins from -6 to +6 %
SIZE = (7.0, 4.5)                         # inches
CAPTION_WIDTH = 150       # characters per caption line at the figure's width
DPI = 90


class HistogramError(Exception):
    pass


# BINS

def counts(percent, edges=EDGES):
    """Entries per bin: below edges[0], then [a, b) for each pair of edges, then edges[-1] and up.

    An entry exactly on an edge belongs to the bin that starts there, so -6 % goes to [-6, -5.5) and 6 % to the
    upper overflow bin. Every finite entry lands in exactly one bin; NaN, infinities and an empty set are refused.
    """
    values = np.asarray(percent, dtype=float).ravel()
    if values.size == 0:
        raise HistogramError("no errors to bin")
    bad = np.count_nonzero(~np.isfinite(values))
    if bad:
        raise HistogramError(f"{bad} of {values.size} errors are not finite numbers")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.diff(edges) > 0):
        raise HistogramError("bin edges must be two or more rising numbers")
    return np.bincount(np.searchsorted(edges, values, side="right"), minlength=edges.size + 1)


def labels(edges=EDGES):
    inner = [f"{low:g} to {high:g} %" for low, high in zip(edges, edges[1:])]
    return [f"< {edges[0]:g} %"] + inner + [f">= {edges[-1]:g} %"]


# READING

def figure_name(corner_name):
    process, supply = corner_name.split("_")[:2]
    return f"fullgrid_{process}_{supply}.png"


def read_corner(corner_name, cell_names=None):
    """Errors in percent as {cell: {table: array}} of the named cells (all by default), those left out, the bound."""
    path = CHECKS / f"fullgrid_{corner_name}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise HistogramError(f"cannot read {path}: {error}") from None

    found = {}
    try:
        if data["corner"] != corner_name:
            raise HistogramError(f"{path} is the full grid of {data['corner']}, not {corner_name}")
        for row in data["tables"]:
            cell, table = str(row["cell"]), str(row["table"])
            if table not in TABLES:
                raise HistogramError(f"{path}: unknown table {table} of {cell}")
            if table in found.get(cell, {}):
                raise HistogramError(f"{path}: {cell} {table} stands twice")
            if "errors" not in row:
                raise HistogramError(f"{path}: {cell} {table} has no errors; run make fullgrid again")
            errors = np.array([float(value) for value in row["errors"]])
            if not np.all(np.isfinite(errors)):
                raise HistogramError(f"{path}: {cell} {table} holds an error that is not a finite number")
            if len(errors) != int(row["entries"]):
                raise HistogramError(f"{path}: {cell} {table} holds {len(errors)} errors for {row['entries']} "
                                     "entries")
            found.setdefault(cell, {})[table] = errors * 100.0
        left_out = [str(cell) for cell in data.get("left_out", {})]
        bound = (float(data["bound"]["percent"]), float(data["bound"]["seconds"]))
    except (KeyError, TypeError, ValueError) as error:
        raise HistogramError(f"cannot read {path}: {error!r}") from None

    for cell, tables in found.items():
        if set(tables) != set(TABLES):
            raise HistogramError(f"{path}: {cell} has {', '.join(tables)}, not {', '.join(TABLES)}")
    names = list(dict.fromkeys(cell_names)) if cell_names else list(found)
    absent = [cell for cell in names if cell not in found and cell not in left_out]
    if absent:
        raise HistogramError(f"{path} has no full grid of {', '.join(absent)}, and the build did not leave it out")
    return {cell: found[cell] for cell in names if cell in found}, [cell for cell in names if cell in left_out], bound


def gather(corner_names=CORNERS, cell_names=None, supplies=None):
    """One entry per figure: supply, bound, corners, cells drawn, cells left out, and bin counts per table."""
    figures = {}
    for name in dict.fromkeys(corner_names):
        corner = kit.corner(name)
        found, left_out, bound = read_corner(name, cell_names)
        figure = figures.setdefault(figure_name(name), {"vdd": corner.vdd, "bound": bound, "corners": [], "cells": [],
                                                        "left_out": [], "errors": {table: [] for table in TABLES}})
        if figure["vdd"] != corner.vdd:
            raise HistogramError(f"{name} is at {corner.vdd:g} V, but shares {figure_name(name)} with "
                                 f"{figure['corners'][0]} at {figure['vdd']:g} V")
        if figure["bound"] != bound:
            raise HistogramError(f"the full-grid bounds of {name} and {figure['corners'][0]} differ")
        figure["corners"].append(name)
        figure["left_out"] += [(cell, name) for cell in left_out]
        for cell, tables in found.items():
            if cell not in figure["cells"]:
                figure["cells"].append(cell)
            for table in TABLES:
                figure["errors"][table].append(tables[table])

    if supplies:
        for vdd in supplies:
            if not any(abs(figure["vdd"] - vdd) < 1e-9 for figure in figures.values()):
                raise HistogramError(f"no corner at {vdd:g} V among {', '.join(dict.fromkeys(corner_names))}")
        figures = {name: figure for name, figure in figures.items()
                   if any(abs(figure["vdd"] - vdd) < 1e-9 for vdd in supplies)}

    for name, figure in figures.items():
        if not figure["cells"]:
            raise HistogramError(f"{name}: every cell is left out at {', '.join(figure['corners'])}, so there is "
                                 "nothing to draw")
        figure["counts"] = {table: counts(np.concatenate(figure["errors"][table])) for table in TABLES}
    return figures


# DRAWING

def names_text(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def caption(figure):
    entries = sum(int(figure["counts"][table].sum()) for table in TABLES)
    percent, seconds = figure["bound"]
    lines = [f"Cells: {names_text(figure['cells'])}. Corners: {names_text(figure['corners'])}.",
             f"{entries} entries in all, each a written entry off the calibration lattice against ngspice of the kit "
             "netlist.",
             f"Bins of {EDGES[1] - EDGES[0]:g} %; the grey ends hold everything below {EDGES[0]:g} % and from "
             f"{EDGES[-1]:g} % up. Dashed at ±{percent:g} % (the bound is {percent:g} % or {seconds * 1e12:g} ps)."]
    if figure["left_out"]:
        lines.append("Left out by the build: " + names_text(f"{cell} at {corner}"
                                                           for cell, corner in figure["left_out"]) + ".")
    lines.append(f"Drawn by {PROGRAM} from build/checks/fullgrid_CORNER.json.")
    return lines


def draw(figure, path):
    # Agg before pyplot, so that no display is looked for
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    text = [part for line in caption(figure) for part in textwrap.wrap(line, CAPTION_WIDTH)]
    bound = figure["bound"][0]
    width = EDGES[1] - EDGES[0]
    starts = np.concatenate([[EDGES[0] - width], EDGES])
    colours = ["0.6"] + ["C0"] * (len(EDGES) - 1) + ["0.6"]
    canvas, axes = pyplot.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for panel, table in zip(axes.flat, TABLES):
        binned = figure["counts"][table]
        errors = np.concatenate(figure["errors"][table])
        past = np.count_nonzero(np.abs(errors) > bound)
        for low, high in ((starts[0], EDGES[0]), (EDGES[-1], EDGES[-1] + width)):
            panel.axvspan(low, high, color="0.92", linewidth=0)
        panel.bar(starts, binned, width=width, align="edge", color=colours, edgecolor="white", linewidth=0.4)
        for edge in (-bound, bound):
            panel.axvline(edge, color="C3", linestyle="--", linewidth=0.9)
        panel.set_title(f"{table}: {binned.sum()} entries, {past} past ±{bound:g} %", fontsize=8)
        panel.set_xlim(starts[0], EDGES[-1] + width)
        panel.tick_params(labelsize=7)
    for panel in axes[1]:
        panel.set_xlabel("(table - ngspice) / ngspice, %", fontsize=7)
    for panel in axes[:, 0]:
        panel.set_ylabel("entries", fontsize=7)
    canvas.suptitle(f"Full-grid error at {figure['vdd']:g} V", fontsize=10)
    canvas.text(0.01, 0.01, "\n".join(text), fontsize=6.5, va="bottom", ha="left")
    canvas.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.1 + 0.029 * len(text), hspace=0.35,
                           wspace=0.18)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.tmp{os.getpid()}.png")
    canvas.savefig(temporary, format="png", dpi=DPI)
    pyplot.close(canvas)
    os.replace(temporary, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--corner", action="append", help="default: every corner of the configuration")
    parser.add_argument("--cell", action="append", help="default: every cell of the full-grid outputs")
    parser.add_argument("--supply", action="append", type=float, help="volts; default: every supply of the corners")
    args = parser.parse_args(argv)
    try:
        figures = gather(args.corner or CORNERS, args.cell, args.supply)
    except (HistogramError, kit.KitError) as error:
        print(f"histograms: {error}", file=sys.stderr)
        return 2
    for name, figure in figures.items():
        print(draw(figure, FIGURES / name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
