import sys
from concurrent.futures import ProcessPoolExecutor

from niscale import calibrate, fit, flow, kit, netlist

CELL = "sg13g2_inv_1"
SUPPLIES = ("1p20V", "0p60V", "0p40V", "0p20V")
TEMPERATURES = ("m40C", "25C", "125C")


def corner_figures(name):
    corner = kit.corner(name)
    cell = netlist.read_cell(CELL)
    index = flow.corner_index(name)
    params = fit.cell_params(cell, corner)
    found = calibrate.calibrate(cell, corner, (index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]), params)
    transition = max(abs(model / spice - 1.0) for edge in calibrate.EDGES
                     for model, spice in zip(found.raw[edge]["transition"], found.ngspice[edge]["transition"]))
    return (f"{name:16} scale {index.scale:10.4g}  worst raw Tout50 {found.worst:6.1%}  "
            f"worst raw transition {transition:6.1%}")


if __name__ == "__main__":
    names = sys.argv[1:] or [f"typ_{supply}_{temp}" for supply in SUPPLIES for temp in TEMPERATURES]
    with ProcessPoolExecutor() as pool:
        for line in pool.map(corner_figures, names):
            print(line)
