import sys
from concurrent.futures import ProcessPoolExecutor

from niscale import fit, kit, netlist

CELL = "sg13g2_inv_1"


def corner_figures(corner):
    cell = netlist.read_cell(CELL)
    found = []
    for geometry in netlist.geometries([cell]):
        try:
            params = fit.fitted(*geometry, corner.process, corner.temp, corner.vdd)
        except fit.FitError as error:
            found.append(f"{geometry[0]}mos did not converge ({str(error)[:60]})")
            continue
        figures = params.source["residuals"]
        name = max(figures, key=lambda key: figures[key]["worst"])
        vgs, vds = figures[name]["worst_at"]
        found.append(f"{geometry[0]}mos {figures[name]['worst'] * 100:.1f} % at Vgs {vgs:.3f} V, Vds {vds:.3f} V")
    return f"{corner.name:16} " + "; ".join(found)


if __name__ == "__main__":
    with ProcessPoolExecutor() as pool:
        for line in pool.map(corner_figures, kit.corners()):
            print(line)
    sys.exit(0)
