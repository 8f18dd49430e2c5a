import argparse
import json
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator, RectBivariateSpline

from niscale import calibrate, device, fit, kit, model, netlist, solver, spice
from niscale.edge import DRIVER

INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8")
CORNERS = ("typ_1p50V_25C", "fast_1p32V_m40C", "fast_1p65V_m40C", "typ_1p00V_m40C", "typ_0p80V_m40C",
           "slow_1p08V_125C", "slow_1p35V_125C", "typ_0p60V_25C", "typ_0p60V_125C")
STUDIED = 0.05            # |fit-check error| from which a lattice point is studied
# The 0.6 V misses of inv_4 and inv_8 lie under 5 %, against the very slow bound of 2 %. Both edges into the
# smallest load at the middle lattice slew, where they miss, and at the slowest are studied.
SMALL_MISSES = {(corner, cell) for corner in ("typ_0p60V_25C", "typ_0p60V_125C")
                for cell in ("sg13g2_inv_4", "sg13g2_inv_8")}
PARTS = ("nmos", "pmos", "currents", "junctions", "coupling_in", "coupling_out", "coupling", "all")
WORKERS = 4
OUTPUT = kit.ROOT / "build" / "bench" / "fit_locate.json"

# SWEEP GRID
GATE_STEPS = 200          # over 0 to Vdd
DRAIN_STEPS = 400         # over the whole drain range
OVERSHOOT = 0.5           # drain swept this share of the supply past each rail, as far as the solver's bracket
ROUNDS = 40               # Newton rounds of a step; the measured charges bend at the rails


class LocateError(Exception):
    pass


# SWEPT CURRENT

def _drawn_fields(transistor, corner):
    number = fit._number
    return dict(fit._fields(transistor.kind, transistor.w, transistor.l, corner.process, corner.temp),
                ng=str(transistor.ng), ad=number(transistor.ad), pd=number(transistor.pd),
                source_area=number(transistor.as_), source_perimeter=number(transistor.ps))


def grid_axes(vdd):
    gates = np.linspace(0.0, vdd, GATE_STEPS + 1)
    drains = np.linspace(-OVERSHOOT * vdd, (1.0 + OVERSHOOT) * vdd, DRAIN_STEPS + 1)
    return gates, drains


def grid_deck(transistor, corner):
    sign = fit.SIGNS[transistor.kind]
    gates, drains = grid_axes(corner.vdd)
    number = fit._number
    return spice.fill("id_grid.sp", drain_start=number(sign * drains[0]), drain_stop=number(sign * drains[-1]),
                      drain_step=number(sign * (drains[1] - drains[0])), gate_stop=number(sign * gates[-1]),
                      gate_step=number(sign * (gates[1] - gates[0])), **_drawn_fields(transistor, corner))


def grid_table(result, kind, vdd, label):
    """Drain current magnitude on the (gate, drain) axes of grid_axes, from the id_grid.sp table."""
    name = "id_grid.txt"
    if name not in result.tables:
        raise LocateError(f"{label}: sweep table {name} is missing")
    rows = np.asarray(result.tables[name], dtype=float)
    gates, drains = grid_axes(vdd)
    expected = (len(gates) * len(drains), 4)
    if rows.shape != expected:
        raise LocateError(f"{label}: sweep table {name} has shape {rows.shape}, expected {expected} "
                          f"({len(gates)} gate by {len(drains)} drain points, 4 columns)")
    if not np.all(np.isfinite(rows)):
        raise LocateError(f"{label}: sweep table {name} holds NaN or infinite values")
    sign = fit.SIGNS[kind]
    gate = (sign * rows[:, 1]).reshape(len(gates), len(drains))
    drain = (sign * rows[:, 2]).reshape(len(gates), len(drains))
    tolerance = 1e-6 * vdd
    if np.max(np.abs(gate - gates[:, None])) > tolerance or np.max(np.abs(drain - drains[None, :])) > tolerance:
        raise LocateError(f"{label}: sweep table {name} does not hold the gate and drain grid of the deck")
    return -sign * rows[:, 3].reshape(len(gates), len(drains))


class SweptCurrent:
    """ngspice's drain current of one drawn transistor in magnitudes, cubic in Vgs and Vds, with its Vds slope."""

    def __init__(self, currents, vdd):
        self.gates, self.drains = grid_axes(vdd)
        self.spline = RectBivariateSpline(self.gates, self.drains, currents, kx=3, ky=3, s=0)

    def __call__(self, vgs, vds):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        gate = np.clip(vgs, self.gates[0], self.gates[-1]).ravel()
        drain = np.clip(vds, self.drains[0], self.drains[-1]).ravel()
        current = self.spline.ev(gate, drain).reshape(vgs.shape)
        slope = self.spline.ev(gate, drain, dy=1).reshape(vgs.shape)
        return current, slope


def swept_current(transistor, corner):
    label = f"{transistor.name} of {corner.name}"
    result = spice.run(grid_deck(transistor, corner), expect=["sweeps_done"], tables=["id_grid.txt"])
    return SweptCurrent(grid_table(result, transistor.kind, corner.vdd, label), corner.vdd)


def fitted_current(params, width):
    return lambda vgs, vds: device.current_slope(params, width, vgs, vds)


# DRAIN CHARGE

class Curve:
    """A measured charge against voltage, monotone cubic inside the data and straight on past its ends."""

    def __init__(self, voltage, charge):
        voltage, charge = np.asarray(voltage, dtype=float), np.asarray(charge, dtype=float)
        keep = np.concatenate([[True], np.diff(voltage) > 0.0])
        keep &= voltage >= np.maximum.accumulate(voltage)
        self.spline = PchipInterpolator(voltage[keep], charge[keep])
        self.slope = self.spline.derivative()
        self.low, self.high = voltage[keep][0], voltage[keep][-1]
        self.ends = self.slope([self.low, self.high])

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.low, self.high)
        below, above = v < self.low, v > self.high
        slope = np.where(below, self.ends[0], np.where(above, self.ends[1], self.slope(inside)))
        return self.spline(inside) + slope * (v - inside), slope


@dataclass
class MeasuredCharge:
    """Charge curves of one drawn transistor, magnitudes: drain junction J(Vd) and the gate's share G(Vd) of a
    drain ramp with the gate off, and the charge leaving the drain along a gate ramp with the drain held at 0
    and at the supply."""
    junction: Curve
    gate: Curve
    low: Curve
    high: Curve
    vmax: float


def measured_charge(transistor, corner):
    sign = fit.SIGNS[transistor.kind]
    vmax = corner.vdd
    fields = _drawn_fields(transistor, corner)
    label = f"{transistor.name} of {corner.name}"
    gate_result = spice.run(fit._cgate_deck(fields, sign, vmax), expect=["sweeps_done"], tables=fit.TABLES["cgate"])
    drain_result = spice.run(fit._cdrain_deck(fields, sign, vmax), expect=["sweeps_done"],
                             tables=fit.TABLES["cdrain"])
    gate_tran = fit.table(gate_result, "cgate_tran.txt", 5, 2, label)
    gate_dc = fit.table(gate_result, "cgate_dc.txt", 5, 2, label)
    drain_tran = fit.table(drain_result, "cdrain_tran.txt", 5, 1, label)[0]
    drain_dc = fit.table(drain_result, "cdrain_dc.txt", 5, 1, label)[0]
    drain = sign * drain_tran[:, 2]
    whole = -sign * fit._charge(drain_tran, sign, drain_dc, 4, 2)
    coupled = sign * fit._charge(drain_tran, sign, drain_dc, 3, 2)
    couplings = [Curve(sign * part[:, 1], sign * fit._charge(part, sign, dc, 4, 1))
                 for part, dc in zip(gate_tran, gate_dc)]
    return MeasuredCharge(Curve(drain, whole - coupled), Curve(drain, coupled), *couplings, vmax)


def drain_charge(params, width, vdd, measured=None, junction=False, coupling=None):
    """The drain's charge Q(Vg, Vd) of one transistor in magnitudes, and its Vd slope: the fitted junction and
    coupling as constant capacitances, or either as measured.

    The whole measured coupling ("mixed") takes the gate ramp's charge at the drain held at 0 and at the
    supply and mixes them linearly in Vd, so that it stays one function of both voltages and conserves
    charge. "input" takes only the input's side from ngspice, the gate ramp's charge at the drain held at 0
    that cm_off and cm_lin are read from, and keeps the fitted capacitance on the output's side. "output"
    does the reverse with the gate's share of the drain ramp.
    """
    junction_capacitance = params.cj * width
    coupling_capacitance = model._coupling(params, width, vdd)
    drain_capacitance = params.cm_drain * width

    def charge(vg, vd):
        vg, vd = np.asarray(vg, dtype=float), np.asarray(vd, dtype=float)
        if junction:
            value, slope = measured.junction(vd)
        else:
            value, slope = junction_capacitance * vd, np.full_like(vd, junction_capacitance)
        if coupling == "mixed":
            share = np.clip(vd / measured.vmax, 0.0, 1.0)
            inside = (vd > 0.0) & (vd < measured.vmax)
            low, _ = measured.low(vg)
            high, _ = measured.high(vg)
            pushed, pushed_slope = measured.gate(vd)
            return (value + pushed - (1.0 - share) * low - share * high,
                    slope + pushed_slope - np.where(inside, (high - low) / measured.vmax, 0.0))
        if coupling == "output":
            pushed, pushed_slope = measured.gate(vd)
            value, slope = value + pushed, slope + pushed_slope
        else:
            value, slope = value + drain_capacitance * vd, slope + drain_capacitance
        if coupling == "input":
            return value - measured.low(vg)[0], slope
        return value - coupling_capacitance * vg, slope
    return charge


# INTEGRATION

@dataclass
class Node:
    """The output node of every point of one edge, in the driver's frame as in the product solver."""
    vdd: float
    ramp: np.ndarray          # s, the whole input edge
    load: np.ndarray          # F
    shape: tuple
    driver: object            # current(vgs, vds) -> current and Vds slope, magnitudes
    other: object
    driver_charge: object     # charge(vg, vd) -> drain charge and Vd slope, magnitudes
    other_charge: object

    def current(self, vin, vout):
        driver, driver_slope = self.driver(vin, vout)
        other, other_slope = self.other(self.vdd - vin, self.vdd - vout)
        return other - driver, -other_slope - driver_slope

    def charge(self, vin, vout):
        """Charge on the output node and its slope in vout."""
        driver, driver_slope = self.driver_charge(vin, vout)
        other, other_slope = self.other_charge(self.vdd - vin, self.vdd - vout)
        return self.load * vout + driver - other, self.load + driver_slope + other_slope

    def swing_capacitance(self):
        """Charge over swing with the input high, the constant capacitance of the product solver."""
        high = np.full_like(self.load, self.vdd)
        return (self.charge(high, high)[0] - self.charge(high, np.zeros_like(self.load))[0]) / self.vdd

    def least_slope(self, count=41):
        """Least charge slope over the input swing and the solver's bracket of the node."""
        vin = np.linspace(0.0, self.vdd, count)[:, None, None]
        vout = np.linspace(-0.5 * self.vdd, 1.5 * self.vdd, 2 * count)[None, :, None]
        _, slope = self.charge(np.broadcast_to(vin, (count, 2 * count, len(self.load))),
                               np.broadcast_to(vout, (count, 2 * count, len(self.load))))
        least = np.min(slope, axis=(0, 1))
        if not np.all(least > 0.0):
            raise LocateError(f"the node's charge falls as the node rises (least slope {np.min(least):.4g} F)")
        return least

    def start(self):
        """Driver's Vds with its input off, where the two currents balance."""
        low, high = np.zeros_like(self.load), np.full_like(self.load, self.vdd)
        off = np.zeros_like(self.load)
        for _ in range(solver.DC_STEPS):
            middle = 0.5 * (low + high)
            into, _ = self.current(off, middle)
            low, high = np.where(into > 0.0, middle, low), np.where(into > 0.0, high, middle)
        return 0.5 * (low + high)


def _safeguarded(residual_of, guess, least, scale, vdd, name, tolerance=solver.RESIDUAL):
    """solver._safeguarded with the bracket's least slope apart from the charge scale of the tolerance."""
    low = np.full_like(guess, -0.5 * vdd)
    high = np.full_like(guess, 1.5 * vdd)
    last = np.full_like(guess, np.inf)
    before = np.full_like(guess, np.inf)
    for _ in range(ROUNDS):
        residual, slope = residual_of(guess)
        done = np.abs(residual) / (scale * vdd) <= tolerance
        if np.all(done):
            return guess
        above = residual > 0.0
        high = np.where(above, np.minimum(high, guess), np.minimum(high, guess - residual / least))
        low = np.where(above, np.maximum(low, guess - residual / least), np.maximum(low, guess))
        newton = guess - residual / slope
        accepted = (newton > low) & (newton < high) & (np.abs(newton - guess) <= 0.5 * before)
        following = np.where(accepted, newton, 0.5 * (low + high))
        before, last = last, np.abs(following - guess)
        guess = np.where(done, guess, following)
    worst = np.max(np.abs(residual) / (scale * vdd))
    raise LocateError(f"Newton left a charge error of {worst:.2g} C Vdd in {name} after {ROUNDS} rounds")


def integrate(node, times, start, least, scale):
    """Trapezoidal steps of the node charge Q(vin, vout) on the node times; the driver's Vds at each."""
    vdd = node.vdd
    vin = vdd * np.interp(times / node.ramp[:, None], *node.shape)
    vout = np.empty_like(times)
    vout[:, 0] = start
    present, _ = node.current(vin[:, 0], vout[:, 0])
    for k in range(1, times.shape[1]):
        step = times[:, k] - times[:, k - 1]
        known = node.charge(vin[:, k - 1], vout[:, k - 1])[0] + 0.5 * step * present
        guess = vout[:, k - 1]
        if k > 1:
            carried = (vout[:, k - 1] - vout[:, k - 2]) * step / (times[:, k - 1] - times[:, k - 2])
            guess = np.clip(guess + carried, -0.5 * vdd, 1.5 * vdd)
        held = {}

        def residual_of(value):
            current, current_slope = node.current(vin[:, k], value)
            charge, charge_slope = node.charge(vin[:, k], value)
            held["current"] = current
            return charge - 0.5 * step * current - known, charge_slope - 0.5 * step * current_slope

        vout[:, k] = _safeguarded(residual_of, guess, least, scale, vdd, f"step {k}")
        present = held["current"]
    return vout


def solve(node):
    """Tout50 and the 20 % to 80 % transition of every point, by the two passes of the product solver."""
    vdd = node.vdd
    levels = [level * vdd for level in solver.LEVELS]
    start = node.start()
    if np.any(start <= solver.LEVELS[0] * vdd):
        raise LocateError(f"the output starts at {np.min(start) / vdd:.1%} of the supply, short of its first crossing")
    scale = node.swing_capacitance()
    least = node.least_slope()
    on_current, _ = node.driver(np.full_like(node.load, vdd), np.full_like(node.load, vdd))
    settle = solver.SETTLE * scale * vdd / on_current

    # first pass finds the window of the output edge
    times = solver._locate_times(node.ramp, settle)
    window = solver._window(times, integrate(node, times, start, least, scale), levels, node.ramp, "the output")

    # second pass, fine over the window
    times = solver._window_times(node.ramp, *window)
    return solver._timing(times, integrate(node, times, start, least, scale), levels, node.ramp, window, "the output")


# ONE CELL AT ONE CORNER

@dataclass
class Parts:
    """Each transistor's fitted and measured pieces, by kind."""
    params: dict              # kind -> DeviceParams of the drawn transistor
    widths: dict              # kind -> m
    swept: dict               # kind -> SweptCurrent, or None
    measured: dict            # kind -> MeasuredCharge, or None


def cell_parts(cell, corner, inverter, sweep=True):
    stage = cell.stages[0]
    transistors = {"n": stage.nmos, "p": stage.pmos}
    return Parts({"n": inverter.nmos, "p": inverter.pmos}, {"n": inverter.wn, "p": inverter.wp},
                 {kind: swept_current(item, corner) if sweep else None for kind, item in transistors.items()},
                 {kind: measured_charge(item, corner) if sweep else None for kind, item in transistors.items()})


def replaced(part):
    """Which pieces a part takes from ngspice: (swept kinds, measured junctions, measured coupling)."""
    if part is None:
        return set(), False, None
    if part not in PARTS:
        raise LocateError(f"unknown part {part!r}; the parts are {', '.join(PARTS)}")
    kinds = {"nmos": {"n"}, "pmos": {"p"}, "currents": {"n", "p"}, "all": {"n", "p"}}.get(part, set())
    coupling = {"coupling_in": "input", "coupling_out": "output", "coupling": "mixed", "all": "mixed"}.get(part)
    return kinds, part in ("junctions", "all"), coupling


def node(parts, vdd, edge, ramp, load, shape, part=None):
    """The output node of `edge` at the points, with `part` (one of PARTS, or None) taken from ngspice."""
    kinds, junction, coupling = replaced(part)
    driver, other = ("n", "p") if edge == "fall" else ("p", "n")

    def current(kind):
        if kind in kinds:
            return parts.swept[kind]
        return fitted_current(parts.params[kind], parts.widths[kind])

    def charge(kind):
        return drain_charge(parts.params[kind], parts.widths[kind], vdd, parts.measured[kind], junction, coupling)

    ramp, load = np.broadcast_arrays(np.asarray(ramp, dtype=float), np.asarray(load, dtype=float))
    return Node(vdd, ramp.astype(float).ravel(), load.astype(float).ravel(), shape, current(driver), current(other),
                charge(driver), charge(other))


def tout50(parts, vdd, edge, slews, loads, part=None, waveform=DRIVER):
    """Tout50 of `edge` at (Liberty slew, load) points, driven by `waveform`, with `part` from ngspice."""
    ramp = np.asarray(slews, dtype=float) * waveform.duration
    return solve(node(parts, vdd, edge, ramp, loads, waveform.shape(), part))[0]


def studied_points(calibration, cell, corner):
    """Lattice points to study by edge, as lattice indexes: |fit error| of STUDIED or more, and the small misses."""
    found = {}
    for edge in calibrate.EDGES:
        errors = calibrate.raw_errors(calibration["ngspice"][edge]["tout50"],
                                      calibration["solved"]["edge"][edge]["tout50"])
        found[edge] = [index for index, error in enumerate(errors) if abs(error) >= STUDIED]
    if (corner, cell) in SMALL_MISSES:
        points = calibration["points"]
        slews = sorted({point[0] for point in points})
        smallest = min(point[1] for point in points)
        indexes = {points.index([slew, smallest]) for slew in slews[1:]}
        found = {edge: sorted(set(found[edge]) | indexes) for edge in found}
    return {edge: indexes for edge, indexes in found.items() if indexes}


def read_calibration(corner_name, cell_name):
    path = calibrate.CALIB / corner_name / f"{cell_name}.json"
    if not path.is_file():
        raise LocateError(f"no calibration {path}; build it with the corner's flow first")
    return json.loads(path.read_text())


def locate(job):
    """Every studied point of one cell at one corner: ngspice, the stored solver, and each part's Tout50."""
    corner_name, cell_name = job
    corner = kit.corner(corner_name)
    cell = netlist.read_cell(cell_name)
    calibration = read_calibration(corner_name, cell_name)
    chosen = studied_points(calibration, cell_name, corner_name)
    if not chosen:
        return []
    inverter = calibrate.inverter(cell, fit.cell_params(cell, corner))
    parts = cell_parts(cell, corner, inverter)
    rows = []
    for edge, indexes in chosen.items():
        points = [calibration["points"][index] for index in indexes]
        slews = [point[0] for point in points]
        loads = [point[1] for point in points]
        found = {part: tout50(parts, corner.vdd, edge, slews, loads, part) for part in (None,) + PARTS}
        for number, index in enumerate(indexes):
            reference = calibration["ngspice"][edge]["tout50"][index]
            errors = {part or "baseline": float(found[part][number] / reference - 1.0) for part in found}
            rows.append({"corner": corner_name, "cell": cell_name, "edge": edge, "slew": slews[number],
                         "load": loads[number], "ngspice": reference,
                         "stored": calibration["solved"]["edge"][edge]["tout50"][index],
                         "tout50": {part or "baseline": float(found[part][number]) for part in found},
                         "errors": errors,
                         "shares": {part: share(errors["baseline"], errors[part]) for part in PARTS}})
    return rows


def share(baseline, error):
    """A part's share of the miss: (baseline - replaced) / baseline."""
    return float((baseline - error) / baseline) if baseline != 0.0 else None


# REPORT

def table(rows):
    lines = [f"{'corner':16} {'cell':13} {'edge':4} {'slew ps':>8} {'load fF':>8} {'baseline':>9} "
             + " ".join(f"{part:>9}" for part in PARTS)]
    for row in rows:
        lines.append(f"{row['corner']:16} {row['cell']:13} {row['edge']:4} {row['slew'] * 1e12:8.1f} "
                     f"{row['load'] * 1e15:8.0f} {row['errors']['baseline']:+9.2%} "
                     + " ".join(f"{row['errors'][part]:+9.2%}" for part in PARTS))
    return "\n".join(lines)


def summary(rows):
    """Median share of each part by corner, with the smallest lattice load apart from the larger ones."""
    groups = {}
    for row in rows:
        key = (row["corner"], "1 fF" if row["load"] <= 1.0001e-15 else "larger")
        groups.setdefault(key, []).append(row)
    lines = [f"{'corner':16} {'load':6} {'points':>6} " + " ".join(f"{part:>12}" for part in PARTS)]
    for (corner, load), members in groups.items():
        medians = [np.median([row["shares"][part] for row in members]) for part in PARTS]
        lines.append(f"{corner:16} {load:6} {len(members):6d} " + " ".join(f"{value:12.0%}" for value in medians))
    return "\n".join(lines)


def rst(rows):
    """The table as the body of an RST csv-table."""
    lines = []
    for row in rows:
        cells = [row["corner"], row["cell"].removeprefix("sg13g2_"), row["edge"], f"{row['slew'] * 1e12:.1f}",
                 f"{row['load'] * 1e15:.0f}", f"{row['errors']['baseline']:+.2%}"]
        cells += [f"{row['errors'][part]:+.2%}" for part in PARTS]
        lines.append("   " + ", ".join(cell.replace("%", " %") for cell in cells))
    return "\n".join(lines)


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=kit.ROOT,
                           capture_output=True, text=True)
    return found.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/fit_locate.py")
    parser.add_argument("corner", nargs="*", help=f"corners (default {', '.join(CORNERS)})")
    parser.add_argument("--cell", action="append", help="cells (default the four inverters)")
    parser.add_argument("--json", default=str(OUTPUT))
    parser.add_argument("--rst", help="also write the table as the body of an RST csv-table to this file")
    args = parser.parse_args(argv)
    jobs = [(corner, cell) for corner in (args.corner or CORNERS) for cell in (args.cell or INVERTERS)]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        rows = [row for found in pool.map(locate, jobs) for row in found]
    print("fit check Tout50 error (solver over ngspice minus one) with one part of the solver from ngspice")
    print(table(rows))
    print()
    print("median share of the miss, (baseline - replaced) / baseline")
    print(summary(rows))
    if args.rst:
        spice.write_text(args.rst, rst(rows) + "\n")
    spice.write_text(args.json, json.dumps({"commit": commit(), "parts": PARTS, "studied": STUDIED,
                                            "rows": rows}, indent=1))


if __name__ == "__main__":
    main()
