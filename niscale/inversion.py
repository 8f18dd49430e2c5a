import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import calibrate, fit, flow, kit, measure, netlist
from .checks import pending
from .edge import DRIVER

GRID = (1.2, 1.0, 0.8, 0.6, 0.4, 0.2)   # V, typical supplies with corners at both temperatures, searched downward
COLD, HOT = 25.0, 125.0
REFERENCE = (0, 1)        # lattice node: the fastest slew at the middle load
HALVINGS = 10
AGREE = 0.030             # V, surrogate against ngspice
EDGES = calibrate.EDGES
OUT = kit.ROOT / "build" / "inversion"
ROW = "niscale:inversion:{cell}/{edge}"


class InversionError(Exception):
    pass


# SEARCH

def search(difference, first, second, halvings=HALVINGS):
    """The supply between `first` and `second` (either order) at which difference() changes sign, after a fixed
    count of halvings, read linearly in the last bracket. The difference may have either sign at either end; a
    bracket whose ends share a sign, or a value that is not a finite number, is refused."""
    ends = [float(first), float(second)]
    values = [float(difference(end)) for end in ends]
    for end, value in zip(ends, values):
        if not math.isfinite(value):
            raise InversionError(f"the difference at {end:.6g} V is {value!r}, not a finite number")
    for end, value in zip(ends, values):
        if value == 0.0:
            return end
    if (values[0] > 0) == (values[1] > 0):
        raise InversionError(f"no sign change between {ends[0]:.6g} V ({values[0]:+.4g}) and {ends[1]:.6g} V "
                             f"({values[1]:+.4g})")
    for _ in range(halvings):
        middle = 0.5 * (ends[0] + ends[1])
        value = float(difference(middle))
        if not math.isfinite(value):
            raise InversionError(f"the difference at {middle:.6g} V is {value!r}, not a finite number")
        if value == 0.0:
            return middle
        side = 0 if (value > 0) == (values[0] > 0) else 1
        ends[side], values[side] = middle, value
    return ends[0] + (ends[1] - ends[0]) * values[0] / (values[0] - values[1])


def bracket(difference, supplies=GRID):
    """The first pair of neighbouring supplies, in the order given, whose differences differ in sign, and
    every difference read on the way: ((high, low) or None, {supply: difference})."""
    seen = {}
    for supply in supplies:
        seen[supply] = float(difference(supply))
        if not math.isfinite(seen[supply]):
            raise InversionError(f"the difference at {supply:g} V is {seen[supply]!r}, not a finite number")
        if len(seen) > 1:
            previous = list(seen)[-2]
            if (seen[previous] > 0) != (seen[supply] > 0) or seen[supply] == 0.0:
                return (previous, supply), seen
    return None, seen


# REFERENCE POINT

def grid_corner(supply, temp):
    return kit.make_corner(supply, temp, "typ")


def calibration_path(corner, cell_name):
    return calibrate.CALIB / corner.name / f"{cell_name}.json"


def read_calibration(corner, cell_name):
    try:
        found = calibrate.load(corner.name, cell_name)
    except calibrate.CalibrationError as error:
        raise InversionError(str(error)) from None
    if found.waveform != DRIVER.name:
        raise InversionError(f"{calibration_path(corner, cell_name)} was calibrated on the {found.waveform} edge, "
                             f"not on {DRIVER.name}")
    return found


def calibration(corner, cell_name, build=True):
    """The cell's calibration at a grid corner, built there first where it is missing."""
    if not calibration_path(corner, cell_name).is_file() and build:
        # A cell that the list leaves out of the library still has its calibration, which the inversion reads;
        # it is built in a folder of its own, so the written library keeps the list's choice.
        if flow.listed_out(corner.name, [cell_name]):
            flow.build_corner(corner, [cell_name], folder=OUT / "lib", keep_listed=True)
        else:
            flow.build_corner(corner, [cell_name])
    if not calibration_path(corner, cell_name).is_file():
        raise InversionError(f"no calibration of {cell_name} at {corner.name}; build the cell there")
    return read_calibration(corner, cell_name)


@dataclass
class Reference:
    """The reference point at one grid supply: the 25 C corner's lattice point, and whether it is one of the
    125 C lattice too."""
    supply: float
    slew: float               # s
    load: float               # F
    on_hot_lattice: bool


def reference(supply, cell_name, build=True):
    cold = calibration(grid_corner(supply, COLD), cell_name, build)
    hot = calibration(grid_corner(supply, HOT), cell_name, build)
    i, j = REFERENCE
    slew, load = cold.slews[i], cold.loads[j]
    if not np.isclose(hot.loads[j], load, rtol=1e-9, atol=0):
        raise InversionError(f"{cell_name} at {supply:g} V: the lattice loads differ between {COLD:g} and {HOT:g} C "
                             f"({load:.6g} and {hot.loads[j]:.6g} F)")
    on_hot = bool(np.isclose(hot.slews[i], slew, rtol=1e-9, atol=0))
    low, high = flow.SHARED_SCALE
    if low - 1e-9 <= supply <= high + 1e-9 and not on_hot:
        raise InversionError(f"{cell_name} at {supply:g} V: the lattice's first slew is {slew:.6g} s at {COLD:g} C and "
                             f"{hot.slews[i]:.6g} s at {HOT:g} C; rebuild the {HOT:g} C corner on the {COLD:g} C scale")
    return Reference(supply, slew, load, on_hot)


def point_between(references, supply):
    """The reference point at a supply between two grid supplies: log slew linear in supply, the load shared."""
    (a, first), (b, second) = sorted(references.items())
    if not a - 1e-9 <= supply <= b + 1e-9:
        raise InversionError(f"supply {supply:.6g} V lies outside the bracket {a:g} to {b:g} V")
    if not np.isclose(first.load, second.load, rtol=1e-9, atol=0):
        raise InversionError(f"the reference load differs between {a:g} V and {b:g} V")
    share = (supply - a) / (b - a)
    return float(first.slew * (second.slew / first.slew) ** share), first.load


# DELAYS

class Spice:
    """Delays of the kit netlist in ngspice at the reference point, on the library's edge, with the calibration's
    step rule; each supply and temperature is run once for both edges."""

    def __init__(self, cell_name):
        self.cell = netlist.read_cell(cell_name)
        self.found = {}
        self.runs = 0

    def delay(self, supply, temp, slew, load, edge):
        key = (round(supply, 9), temp, slew, load)
        if key not in self.found:
            corner = kit.make_corner(supply, temp, "typ")
            result = measure.pulse_points(self.cell, corner, [(slew, load)], netlist="kit", steps=measure.STEPS,
                                          waveform=DRIVER, charges=False)[0]
            self.found[key] = {name: getattr(result, name).delay for name in EDGES}
            self.runs += 1
        return self.found[key][edge]


class Surrogate:
    """Delays of the surrogate: at a grid supply, the corrected tables of its corner (ngspice itself at a lattice
    point); between grid supplies, the own solver on the devices fitted at that supply, times the ngspice over
    solver ratio of Tout50 at the reference point, linear in supply between the bracketing grid supplies at each
    temperature. No ngspice transient runs between grid supplies."""

    def __init__(self, cell_name):
        self.cell = netlist.read_cell(cell_name)
        self.ratios = {}
        self.evaluations = 0

    def solver_tout50(self, corner, slew, load, edge):
        cell_model = calibrate.inverter(self.cell, fit.cell_params(self.cell, corner))
        found = calibrate.solve(cell_model, corner.vdd, [slew], [load], DRIVER)
        return float(found[edge]["tout50"][0])

    def ratio(self, supply, temp, slew, load, edge):
        key = (supply, temp, slew, load, edge)
        if key not in self.ratios:
            corner = grid_corner(supply, temp)
            cell_model = calibrate.inverter(self.cell, fit.cell_params(self.cell, corner))
            tables = calibrate.Surrogate(cell_model, corner.vdd, read_calibration(corner, self.cell.name), DRIVER)
            self.ratios[key] = float(tables.ratio(edge, "tout50", np.array([slew]), np.array([load]))[0])
        return self.ratios[key]

    def delay_on_grid(self, supply, temp, slew, load, edge):
        corner = grid_corner(supply, temp)
        tout50 = self.solver_tout50(corner, slew, load, edge) * self.ratio(supply, temp, slew, load, edge)
        return tout50 - slew * DRIVER.middle

    def delay_between(self, references, supply, temp, edge):
        (a, first), (b, second) = sorted(references.items())
        slew, load = point_between(references, supply)
        share = (supply - a) / (b - a)
        ratio = ((1 - share) * self.ratio(a, temp, first.slew, first.load, edge)
                 + share * self.ratio(b, temp, second.slew, second.load, edge))
        corner = kit.make_corner(supply, temp, "typ")
        self.evaluations += 1
        return self.solver_tout50(corner, slew, load, edge) * ratio - slew * DRIVER.middle


# ONE CELL AND EDGE

@dataclass
class Crossing:
    cell: str
    edge: str
    load_f: float
    slews_s: dict = field(default_factory=dict)        # grid supply -> reference slew
    on_hot_lattice: dict = field(default_factory=dict)
    bracket: list = None      # [high, low] grid supplies of the ngspice search; None where it found no sign change
    surrogate_bracket: list = None
    spice_v: float = None
    surrogate_v: float = None
    spice_ratios: dict = field(default_factory=dict)   # grid supply -> 125 C over 25 C delay, ngspice
    surrogate_ratios: dict = field(default_factory=dict)
    spice_runs: int = 0
    problem: str = ""

    @property
    def difference_v(self):
        if self.spice_v is None or self.surrogate_v is None:
            return None
        return self.surrogate_v - self.spice_v

    @property
    def agrees(self):
        return self.difference_v is not None and abs(self.difference_v) <= AGREE + 1e-12

    def figure(self):
        if self.problem:
            return self.problem
        if self.difference_v is None:
            ends = [f"{supply:g} V: ngspice {self.spice_ratios[supply]:.4f}, surrogate "
                    f"{self.surrogate_ratios.get(supply, float('nan')):.4f}"
                    for supply in (max(GRID), min(GRID)) if supply in self.spice_ratios]
            return ("no crossing between 0.2 V and 1.2 V; the 125 C over 25 C delay at " + "; ".join(ends))
        return (f"surrogate {self.surrogate_v * 1e3:.1f} mV, ngspice {self.spice_v * 1e3:.1f} mV, difference "
                f"{self.difference_v * 1e3:+.1f} mV at {self.slews_s[self.bracket[0]] * 1e12:.4g} to "
                f"{self.slews_s[self.bracket[1]] * 1e12:.4g} ps into {self.load_f * 1e15:.4g} fF")


def ratio_minus_one(hot, cold):
    if not (cold > 0 and hot > 0):
        raise InversionError(f"a delay at the reference point is not positive (25 C {cold!r} s, 125 C {hot!r} s)")
    return hot / cold - 1.0


def crossing(cell_name, edge, spice=None, surrogate=None, build=True):
    """The supply at which the 125 C delay of the cell's edge equals the 25 C delay, from ngspice and from the
    surrogate, at the reference point."""
    spice = spice or Spice(cell_name)
    surrogate = surrogate or Surrogate(cell_name)
    references = {}

    def point(supply):
        if supply not in references:
            references[supply] = reference(supply, cell_name, build)
        return references[supply]

    def spice_grid(supply):
        found = point(supply)
        return ratio_minus_one(spice.delay(supply, HOT, found.slew, found.load, edge),
                               spice.delay(supply, COLD, found.slew, found.load, edge))

    def surrogate_grid(supply):
        found = point(supply)
        return ratio_minus_one(surrogate.delay_on_grid(supply, HOT, found.slew, found.load, edge),
                               surrogate.delay_on_grid(supply, COLD, found.slew, found.load, edge))

    result = Crossing(cell_name, edge, 0.0)
    found, seen = bracket(spice_grid)
    result.spice_ratios = {supply: value + 1.0 for supply, value in seen.items()}
    chosen, seen = bracket(surrogate_grid)
    result.surrogate_ratios = {supply: value + 1.0 for supply, value in seen.items()}
    result.slews_s = {supply: item.slew for supply, item in references.items()}
    result.on_hot_lattice = {supply: item.on_hot_lattice for supply, item in references.items()}
    result.load_f = next(iter(references.values())).load
    result.bracket = list(found) if found else None
    result.surrogate_bracket = list(chosen) if chosen else None

    if found:
        pair = {supply: point(supply) for supply in found}

        def spice_between(supply):
            slew, load = point_between(pair, supply)
            return ratio_minus_one(spice.delay(supply, HOT, slew, load, edge), spice.delay(supply, COLD, slew, load, edge))
        result.spice_v = search(spice_between, *found)
    if chosen:
        pair = {supply: point(supply) for supply in chosen}

        def surrogate_between(supply):
            if any(abs(supply - end) < 1e-12 for end in chosen):
                return surrogate_grid(min(chosen, key=lambda end: abs(supply - end)))
            return ratio_minus_one(surrogate.delay_between(pair, supply, HOT, edge),
                                   surrogate.delay_between(pair, supply, COLD, edge))
        result.surrogate_v = search(surrogate_between, *chosen)
    result.spice_runs = spice.runs
    return result


# THE LIST

def list_problems(results, path=None):
    """Where the list and the crossings differ: a row for every edge that misses or finds no crossing, with its
    figure, and none for an edge whose supplies agree."""
    keys = pending.reasons(flow.PENDING if path is None else path)
    problems = []
    for item in results:
        key = ROW.format(cell=item.cell, edge=item.edge)
        if item.agrees and key in keys:
            problems.append(f"{key} stands on the list, but the supplies agree within {AGREE * 1e3:g} mV "
                            f"({item.figure()}); remove the row")
        if not item.agrees and key not in keys:
            problems.append(f"{item.cell} {item.edge}: {item.figure()}; list it as {key} with that figure")
    return problems


def save(item, folder=OUT):
    path = Path(folder) / f"{item.cell}_{item.edge}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    payload = asdict(item)
    payload.update(difference_v=item.difference_v, agrees=item.agrees, figure=item.figure())
    path.write_text(json.dumps(payload, indent=1) + "\n")
    return path


def load(cell_name, edge, folder=OUT):
    path = Path(folder) / f"{cell_name}_{edge}.json"
    try:
        data = json.loads(path.read_text())
        for name in ("difference_v", "agrees", "figure"):
            data.pop(name)
        data["slews_s"] = {float(key): value for key, value in data["slews_s"].items()}
        data["on_hot_lattice"] = {float(key): value for key, value in data["on_hot_lattice"].items()}
        data["spice_ratios"] = {float(key): value for key, value in data["spice_ratios"].items()}
        data["surrogate_ratios"] = {float(key): value for key, value in data["surrogate_ratios"].items()}
        return Crossing(**data)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise InversionError(f"cannot read {path} ({error}); run the inversion of {cell_name} first") from None


# REPORT

def table_row(item):
    if item.problem:
        return [item.cell, item.edge, "-", "-", "-", "-", item.problem]
    if item.bracket is None and item.surrogate_bracket is None:
        ends = "; ".join(f"{supply:g} V {item.spice_ratios[supply]:.3f} (surrogate {item.surrogate_ratios[supply]:.3f})"
                         for supply in (max(GRID), min(GRID)))
        return [item.cell, item.edge, f"{item.load_f * 1e15:.3g}", "-", "-", "-", f"no crossing; 125 C over 25 C: {ends}"]
    supplies = item.bracket or item.surrogate_bracket
    slews = " / ".join(f"{item.slews_s[supply] * 1e12:.4g}" for supply in supplies)
    surrogate = "-" if item.surrogate_v is None else f"{item.surrogate_v * 1e3:.1f}"
    spice = "-" if item.spice_v is None else f"{item.spice_v * 1e3:.1f}"
    difference = "-" if item.difference_v is None else f"{item.difference_v * 1e3:+.1f}"
    state = "agrees" if item.agrees else f"misses {AGREE * 1e3:g} mV, listed"
    return [item.cell, item.edge, f"{item.load_f * 1e15:.3g}", f"{slews} ({supplies[0]:g} / {supplies[1]:g} V)",
            surrogate, spice, difference + (f" ({state})" if item.difference_v is not None else "")]


def rst(results, command):
    header = ["cell", "edge", "load, fF", "slew, ps (at the bracketing supplies)", "surrogate, mV", "ngspice, mV",
              "difference, mV"]
    lines = [
        ".. generated by niscale (" + command + "); do not edit",
        "",
        "Temperature inversion",
        "=====================",
        "",
        "For each cell and output edge the inversion supply is the supply at which the 125 C delay equals the 25 C "
        "delay at one reference point, found once from the surrogate and once from ngspice.",
        "The reference point is the lattice point of the fastest slew at the middle load. From 0.8 V to 1.2 V the "
        "125 C corners take the 25 C slew scale of their supply, so the point is a calibration point at both "
        "temperatures of both bracketing grid supplies. Between them its slew runs linear in log slew against "
        "supply and its load is kept.",
        "",
        "Both searches look for the first sign change of the 125 C over 25 C delay ratio less one at the grid "
        "supplies from 1.2 V down to 0.2 V and then halve that bracket ten times. ngspice runs the kit netlist "
        "at both temperatures at every supply it tries, on the library's input edge at the calibration's 40-step "
        "rule. The surrogate runs no transient between the grid supplies. There it takes the own solver on devices "
        "fitted at that supply, times the ngspice over solver ratio of Tout50 at the reference point, linear in "
        f"supply at each temperature. The two must agree within {AGREE * 1e3:g} mV, and an edge that misses or has "
        "no crossing stands on the list as niscale:inversion:CELL/EDGE.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + [table_row(item) for item in results]:
        lines.append("   * - " + row[0])
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"
