import time

import numpy as np

from niscale import calibrate, edge, fit, flow, kit, liberty, netlist, solver

cell = netlist.read_cell("sg13g2_inv_1")
for name in ("typ_1p20V_25C", "typ_0p20V_125C"):
    corner = kit.corner(name)
    inverter = calibrate.inverter(cell, fit.cell_params(cell, corner))
    index = flow.corner_index(name)
    path = flow.library_path(corner)
    if path.is_file():
        table = liberty.read_library(path)[cell.name].arcs[0].cell_rise
        slews, loads, source = table.index_1, table.index_2, "written index"
    else:
        slews, loads, source = index.slews, index.loads, "kit index, no library built"
    tin, load = np.meshgrid(slews * edge.DRIVER.duration, loads, indexing="ij")
    times = []
    for _ in range(5):
        start = time.perf_counter()
        solver.timings(inverter, corner.vdd, tin, load, waveform=edge.DRIVER)
        times.append(time.perf_counter() - start)
    print(f"solver, {name}, {len(slews)} x {len(loads)} table ({source}), both edges: "
          f"median {np.median(times):.2f} s, worst {max(times):.2f} s over 5 runs")
