import time
import numpy as np
from niscale import calibrate, fit, kit, model, netlist
cell = netlist.read_cell("sg13g2_inv_1")
corner = kit.corner("typ_1p20V_25C")
inverter = calibrate.inverter(cell, fit.cell_params(cell, corner))
slews = np.array([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]) * 1e-9 / 0.6
loads = np.array([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]) * 1e-12
times = []
for _ in range(50):
    start = time.perf_counter()
    model.evaluate(inverter, 1.2, slews[:, None], loads[None, :], "fall")
    times.append(time.perf_counter() - start)
print(f"7 x 7 table, one edge: median {np.median(times) * 1e3:.2f} ms, worst {max(times) * 1e3:.2f} ms over 50 runs")
