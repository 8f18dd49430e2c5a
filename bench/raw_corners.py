import argparse
import json
from concurrent.futures import ProcessPoolExecutor

from niscale import calibrate, edge, fit, flow, kit, netlist

CELL = "sg13g2_inv_1"
SUPPLIES = ("1p20V", "0p60V", "0p40V", "0p20V")
TEMPERATURES = ("m40C", "25C", "125C")


def corner_figures(job):
    """Worst error of each raw check by input class at one corner, from the lattice runs on `waveform`."""
    name, waveform = job
    corner = kit.corner(name)
    cell = netlist.read_cell(CELL)
    index = flow.corner_index(name, waveform)
    params = fit.cell_params(cell, corner)
    found = calibrate.calibrate(cell, corner, (index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]),
                                params, waveform=waveform)
    figures = {}
    for check in found.checks:
        for kind in calibrate.CLASSES:
            judged = [error for sense in calibrate.EDGES
                      for error, other in zip(check.errors[sense], check.classes[sense])
                      if error is not None and other == kind]
            if judged:
                figures[f"{check.name} {check.quantity} {kind}"] = max(judged, key=abs)
    return name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/raw_corners.py")
    parser.add_argument("corner", nargs="*")
    parser.add_argument("--ramp", action="store_true", help="drive the lattice with a straight ramp")
    parser.add_argument("--json", help="write the figures to this file")
    args = parser.parse_args(argv)
    names = args.corner or [f"typ_{supply}_{temp}" for supply in SUPPLIES for temp in TEMPERATURES]
    waveform = edge.RAMP if args.ramp else edge.DRIVER
    with ProcessPoolExecutor() as pool:
        found = dict(pool.map(corner_figures, [(name, waveform) for name in names]))
    labels = sorted({label for figures in found.values() for label in figures})
    print(f"raw checks of {CELL} on the {waveform.name} edge, worst relative error by check and input class")
    print(f"{'corner':16} " + " ".join(f"{label:>28}" for label in labels))
    for name in names:
        print(f"{name:16} " + " ".join(f"{found[name][label]:+28.1%}" if label in found[name] else f"{'-':>28}"
                                       for label in labels))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump({"edge": waveform.name, "figures": found}, handle, indent=1)


if __name__ == "__main__":
    main()
