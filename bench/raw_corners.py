import argparse
import json
import math
from concurrent.futures import ProcessPoolExecutor

from niscale import calibrate, edge, fit, flow, kit, netlist

CELL = "sg13g2_inv_1"
SUPPLIES = ("1p20V", "0p60V", "0p40V", "0p20V")
TEMPERATURES = ("m40C", "25C", "125C")


def corner_figures(job):
    """Worst error of each raw check by input class at one corner, from the lattice runs on `waveform`."""
    name, waveform, cell_name = job
    corner = kit.corner(name)
    cell = netlist.read_cell(cell_name)
    index = flow.corner_index(name, waveform, cell_name)
    params = fit.cell_params(cell, corner)
    found = calibrate.calibrate(cell, corner, (index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]),
                                params, waveform=waveform)
    figures, points = {}, []
    for check in found.checks:
        for sense in calibrate.EDGES:
            for (slew, load), error, kind in zip(found.points, check.errors[sense], check.classes[sense]):
                if error is not None:
                    points.append((check.name, check.quantity, sense, slew, load, kind, error, check.bounds[kind]))
        for kind in (*calibrate.CLASSES, calibrate.FASTEST):
            judged = [error for sense in calibrate.EDGES
                      for error, other in zip(check.errors[sense], check.classes[sense])
                      if error is not None and other == kind]
            if judged:
                figures[f"{check.name} {check.quantity} {kind}"] = max(judged, key=abs)
    return (name, cell_name), (figures, points)


def bound(worst):
    """The rule of every raw bound: the clean worst times 1.5, rounded up to a whole percent, at most 20 %."""
    return min(math.ceil(round(abs(worst) * 150.0, 6)), 20) / 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/raw_corners.py")
    parser.add_argument("corner", nargs="*")
    parser.add_argument("--ramp", action="store_true", help="drive the lattice with a straight ramp")
    parser.add_argument("--cell", action="append", help=f"cells judged together (default {CELL})")
    parser.add_argument("--json", help="write the figures to this file")
    parser.add_argument("--workers", type=int, help="processes (default: every core)")
    parser.add_argument("--points", action="store_true", help="print every judged point with its class and bound")
    args = parser.parse_args(argv)
    names = args.corner or [f"typ_{supply}_{temp}" for supply in SUPPLIES for temp in TEMPERATURES]
    cells = args.cell or [CELL]
    waveform = edge.RAMP if args.ramp else edge.DRIVER
    with ProcessPoolExecutor(args.workers) as pool:
        solved = dict(pool.map(corner_figures, [(name, waveform, cell) for name in names for cell in cells]))
    found = {key: figures for key, (figures, _) in solved.items()}
    if args.points:
        print(f"{'corner':16} {'cell':14} {'check':22} {'edge':5} {'slew':>10} {'load':>9} {'class':10} "
              f"{'error':>8} {'bound':>6}")
        for (name, cell), (_, points) in solved.items():
            for check, quantity, sense, slew, load, kind, error, limit in points:
                print(f"{name:16} {cell:14} {check + ' ' + quantity:22} {sense:5} {slew * 1e12:8.1f}ps "
                      f"{load * 1e15:7.1f}fF {kind:10} {error:+8.2%} {limit:6.0%}")
    labels = sorted({label for figures in found.values() for label in figures})
    print(f"raw checks of {', '.join(cells)} on the {waveform.name} edge, worst relative error by check and input class")
    print(f"{'corner':16} {'cell':14} " + " ".join(f"{label:>28}" for label in labels))
    for key in found:
        print(f"{key[0]:16} {key[1]:14} " + " ".join(f"{found[key][label]:+28.1%}" if label in found[key]
                                                     else f"{'-':>28}" for label in labels))
    print(f"{'worst':31} " + " ".join(f"{max((abs(figures[label]) for figures in found.values() if label in figures)):28.1%}"
                                       for label in labels))
    print(f"{'bound':31} " + " ".join(f"{bound(max(abs(figures[label]) for figures in found.values() if label in figures)):28.0%}"
                                       for label in labels))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump({"edge": waveform.name, "cells": cells,
                       "figures": {f"{name} {cell}": figures for (name, cell), figures in found.items()}},
                      handle, indent=1)


if __name__ == "__main__":
    main()
