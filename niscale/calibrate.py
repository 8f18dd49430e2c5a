import json
from dataclasses import asdict, dataclass, field

import numpy as np

from . import fit, kit, measure, model, netlist, solver, spice
from .edge import DRIVER, RAMP

# Raw checks at the lattice before correction, bounds on |relative error| by input class: the worst of inv_1
# over the twelve typ corners of 1.2, 0.6, 0.4 and 0.2 V times 1.5, rounded up to a whole percent, and never
# past 20 % (bench/raw_corners.py, input_edge.rst). A point's class is the paper's region of the own solver's
# 50 % crossing: very slow before the input reaches the driver's threshold, slow before the input edge ends,
# and fast after it. The fit check takes the crossing on the library's edge, the approximation checks that
# on the ramp.
CLASSES = ("very_slow", "slow", "fast")
FIT_BOUNDS = {"very_slow": 0.02, "slow": 0.12, "fast": 0.11}            # edge-driven solver against ngspice, Tout50
APPROXIMATION_BOUNDS = {"very_slow": 0.20, "slow": 0.20, "fast": 0.08}  # model against ramp-driven solver, Tout50
QCM_BOUND = 0.13          # model against ramp-driven solver, delay of fast inputs at the smallest lattice load
# Where no point of the smallest load is fast on an edge, the delay is judged at its fastest point there, by a
# bound of its own, by the same rule on every inverter's such points at the 23 corners (clean worst 14.3 %).
FASTEST = "fastest"
FASTEST_BOUND = 0.20

# Buffers are a class of arcs of their own, by the same rule on buf_1 and buf_4 at the same twelve corners. The
# approximation check takes the model's two stages in series, the second on a ramp of the first's modelled
# transition, so its bounds carry that ramp: at net1 alone it moves buf_1's delay by -11.9 % at typ_1p20V_25C
# into 1 fF. A buffer's class is that of its first stage, from net1's crossing. No buffer lacks a fast point at
# the smallest load at any of the 23 corners, so its fastest point keeps the rule's ceiling.
BUFFER_FIT_BOUNDS = {"very_slow": 0.06, "slow": 0.18, "fast": 0.20}
BUFFER_APPROXIMATION_BOUNDS = {"very_slow": 0.20, "slow": 0.18, "fast": 0.20}
BUFFER_QCM_BOUND = 0.20
BUFFER_FASTEST_BOUND = 0.20
SLEW_POSITIONS = (0.0, 0.45, 1.0)  # lattice slews on the normalised log slew axis
LOAD_POSITIONS = (0.0, 0.6, 1.0)   # and loads on the log load axis
LOAD_OFFSET = 1.0         # transition ratio read in log(load + this times the output's own capacitance)
DROPPED = (1, 2)          # middle slew at the largest load; 3 x 3 less one gives 8 runs
MAX_RUNS = 8
EDGES = ("rise", "fall")
QUANTITIES = ("tout50", "transition")
NET1 = "net1_tout50"      # a buffer's net1 crossing, kept beside its output's solution for the input classes
CALIB = kit.ROOT / "build" / "calib"


class CalibrationError(Exception):
    pass


@dataclass
class Lattice:
    slews: np.ndarray     # s
    loads: np.ndarray     # F

    @property
    def points(self):
        return [(float(self.slews[i]), float(self.loads[j]))
                for i in range(len(self.slews)) for j in range(len(self.loads)) if (i, j) != DROPPED]

    @property
    def nodes(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads)) if (i, j) != DROPPED]


def lattice(slew_range, load_range):
    (slew_min, slew_max), (load_min, load_max) = slew_range, load_range
    if not (0 < slew_min < slew_max and 0 < load_min < load_max):
        raise CalibrationError(f"bad table range: slews {slew_range}, loads {load_range}")
    # The middle slew sits below the geometric middle because the ngspice/solver ratio bends most at fast
    # slews, where the output switches after the ramp has ended. A sweep of the full written grid at the
    # twelve corners of 1.2, 0.6, 0.4 and 0.2 V placed it (bench/lattice_sweep.py, doc/solver.rst).
    slews = slew_min * (slew_max / slew_min) ** np.array(SLEW_POSITIONS)
    loads = load_min * (load_max / load_min) ** np.array(LOAD_POSITIONS)
    slews[-1], loads[-1] = slew_max, load_max
    return Lattice(slews, loads)


def stage_inverter(stage, params):
    def device(item):
        return fit.instance(item, params[netlist.geometry(item)])
    return model.Inverter(device(stage.nmos), device(stage.pmos), stage.nmos.w, stage.pmos.w)


def inverter(cell, params):
    """The cell's model: an inverter, or a buffer of two inverter stages."""
    found = [stage_inverter(stage, params) for stage in cell.stages]
    if len(found) == 1:
        return found[0]
    if len(found) == 2:
        return model.Buffer(*found)
    raise CalibrationError(f"{cell.name}: {len(found)} stages; inverters and buffers have one or two")


def evaluate(cell_model, vdd, slews, loads, edge):
    """Model Tout50, output transition and delay on slews x loads (Liberty slews, s), driven by a straight ramp."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    timing = model.evaluate(cell_model, vdd, slews / measure.SLEW_SPAN, loads, edge)
    return (np.asarray(timing.tout50, dtype=float), np.asarray(timing.transition, dtype=float),
            np.asarray(timing.delay, dtype=float))


def crossing_classes(cell_model, vdd, slews, loads, edge, crossing, waveform):
    """The input class at each (slew, load) point from a solved 50 % crossing (s, from the start of the input
    edge `waveform`), by the paper's regions against the model's driver threshold. Of a buffer, the crossing
    must be net1's, as the threshold is the first stage's."""
    slews = np.asarray(slews, dtype=float)
    ends = slews * waveform.duration
    terms = model.terms(cell_model, vdd, ends, np.asarray(loads, dtype=float), edge)
    share = np.clip(np.broadcast_to(terms.vthneff, ends.shape) / vdd, 0.0, 1.0)
    reached = slews * np.interp(share, waveform.levels, waveform.times)
    crossing = np.asarray(crossing, dtype=float)
    if crossing.shape != ends.shape or not np.all(np.isfinite(crossing)):
        raise CalibrationError(f"{edge}: {crossing.size} solved crossings for {ends.size} points, or not finite")
    region = np.where(crossing <= reached, 0, np.where(crossing <= ends, 1, 2))
    return [CLASSES[int(value)] for value in np.ravel(region)]


def solved_classes(cell_model, vdd, points, solution, waveform):
    """Each edge's input classes at the points from the own solver on `waveform`; `solution` is solve()'s form.
    A buffer's net1 is solved here."""
    slews = np.array([point[0] for point in points])
    loads = np.array([point[1] for point in points])
    crossings = {edge: solution[edge]["tout50"] for edge in EDGES}
    if isinstance(cell_model, model.Buffer) and all(NET1 in solution[edge] for edge in EDGES):
        crossings = {edge: solution[edge][NET1] for edge in EDGES}
    elif isinstance(cell_model, model.Buffer):
        found = solver.chain_timings(cell_model, vdd, slews * waveform.duration, loads, waveform=waveform, node="net1")
        crossings = {edge: found[edge].tout50 for edge in EDGES}
    return {edge: crossing_classes(cell_model, vdd, slews, loads, edge, crossings[edge], waveform) for edge in EDGES}


def solve(cell_model, vdd, slews, loads, waveform=DRIVER):
    """Own solver's Tout50, output transition and delay of both edges at the (slew, load) points (Liberty
    slews, s), driven by `waveform`, an edge of niscale.edge. Of a buffer, each edge also holds net1's
    Tout50 under NET1, from the same integration."""
    tin = np.asarray(slews, dtype=float) * waveform.duration
    loads = np.asarray(loads, dtype=float)
    net1 = {}
    if isinstance(cell_model, model.Buffer):
        nodes = solver.chain_nodes(cell_model, vdd, tin, loads, waveform=waveform)
        timings, net1 = nodes["output"], nodes["net1"]
    else:
        timings = solver.timings(cell_model, vdd, tin, loads, waveform=waveform)
    found = {edge: {"tout50": np.asarray(timing.tout50, dtype=float).tolist(),
                    "transition": np.asarray(timing.transition, dtype=float).tolist(),
                    "delay": np.asarray(timing.delay, dtype=float).tolist()}
             for edge, timing in timings.items()}
    for edge, timing in net1.items():
        found[edge][NET1] = np.asarray(timing.tout50, dtype=float).tolist()
    return found


def solve_points(cell_model, vdd, points, waveform=DRIVER, known=None):
    """The own solver's Tout50 and transition of both edges at (slew, load) points, in one batch:
    {(slew, load): {(edge, quantity): value}}. Points already in `known` are not solved again."""
    known = {} if known is None else known
    missing = list(dict.fromkeys((float(slew), float(load)) for slew, load in points
                                 if (float(slew), float(load)) not in known))
    if missing:
        found = solve(cell_model, vdd, [key[0] for key in missing], [key[1] for key in missing], waveform)
        kept = QUANTITIES + ((NET1,) if NET1 in found[EDGES[0]] else ())
        for number, key in enumerate(missing):
            known[key] = {(edge, quantity): found[edge][quantity][number] for edge in EDGES for quantity in kept}
    return known


def lattice_solution(points, solved):
    """solve()'s form at the lattice points, from a solve_points dictionary; a buffer's net1 crossings too
    where every point holds them."""
    keys = [(float(slew), float(load)) for slew, load in points]
    kept = QUANTITIES + ((NET1,) if all((EDGES[0], NET1) in solved[key] for key in keys) else ())
    return {edge: {quantity: [solved[key][(edge, quantity)] for key in keys] for quantity in kept}
            for edge in EDGES}


def without_net1(solution):
    return {edge: {quantity: values for quantity, values in found.items() if quantity != NET1}
            for edge, found in solution.items()}


@dataclass
class Check:
    """One raw check at the lattice: relative errors by output edge, each with its input class and bound."""
    name: str
    quantity: str
    errors: dict              # edge -> [relative error or None where the check does not judge the point]
    classes: dict             # edge -> [input class]
    bounds: dict              # input class -> bound

    def misses(self, points):
        """A row per point past its bound; a check that judges no point is a miss of its own."""
        if all(error is None for edge in EDGES for error in self.errors[edge]):
            return [f"{self.name} {self.quantity}: no point to judge"]
        rows = []
        for edge in EDGES:
            for (slew, load), error, kind in zip(points, self.errors[edge], self.classes[edge]):
                if error is not None and abs(error) > self.bounds[kind]:
                    rows.append(f"{self.name} {edge} {kind} slew {slew * 1e12:.1f} ps load {load * 1e15:.1f} fF "
                                f"{self.quantity} {error:+.2%} (bound {self.bounds[kind]:.0%})")
        return rows

    @property
    def worst(self):
        """The judged error of greatest size, with its sign; None where no point was judged."""
        judged = [error for edge in EDGES for error in self.errors[edge] if error is not None]
        return max(judged, key=abs) if judged else None


@dataclass
class Calibration:
    cell: str
    corner: str
    slews: list
    loads: list
    points: list              # (slew, load) of the runs
    ngspice: dict             # edge -> {"tout50": [...], "transition": [...]}, driven by the library's edge
    raw: dict                 # edge -> {"tout50": [...], "transition": [...], "delay": [...]}, the model on a ramp
    solved: dict              # "edge" and "ramp" -> edge -> {"tout50", "transition", "delay"}, the own solver
    capacitance: float        # F, median input charge over swing of the runs, until the output settles
    in_flight: float          # F, the same while the input edge is in flight
    pin: dict                 # input edge to F, the written input capacitance (measure.pin_capacitances)
    runs: int
    waveform: str = DRIVER.name
    checks: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses()

    def misses(self):
        return [row for check in self.checks for row in check.misses(self.points)]

    def worsts(self):
        return {f"{check.name}_{check.quantity}": check.worst for check in self.checks}

    def save(self):
        path = CALIB / self.corner / f"{self.cell}.json"
        spice.write_text(path, json.dumps(asdict(self), indent=1))
        return path


def load(corner_name, cell_name):
    """A saved calibration; a missing or garbled file is refused."""
    path = CALIB / corner_name / f"{cell_name}.json"
    try:
        found = Calibration(**json.loads(path.read_text()))
    except (OSError, ValueError, TypeError) as error:
        raise CalibrationError(f"cannot read the calibration of {cell_name} at {corner_name} at {path} ({error})") \
            from None
    if (found.cell, found.corner) != (cell_name, corner_name):
        raise CalibrationError(f"{path} holds {found.cell} at {found.corner}")
    return found


def output_capacitance(cell_model):
    """The output's own capacitance in the model (junctions and the drain side of the coupling), of a buffer its
    second stage's. Below it the ngspice/solver ratio flattens, and the load axis of the ratio is read against it.
    The input pin capacitance served before the output's coupling took the drain side, and then read inv_2, inv_4
    and inv_8 at typ_0p80V_m40C 5 to 6 % long in transition between 1 fF and the next lattice load."""
    stage = cell_model.second if isinstance(cell_model, model.Buffer) else cell_model
    return model._junction(stage) + model.drain_coupling(stage)


def raw_errors(reference, raw):
    return [float(m / s - 1.0) for m, s in zip(raw, reference)]


def lattice_points(cell, slew_range, load_range):
    grid = lattice(slew_range, load_range)
    if len(grid.points) > MAX_RUNS:
        raise CalibrationError(f"{cell.name}: {len(grid.points)} runs planned, at most {MAX_RUNS}")
    return grid


def run_lattice(cell, corner, slew_range, load_range, netlist_source="written", waveform=DRIVER):
    """The pulse runs of the lattice, all in one ngspice process."""
    return measure.pulse_points(cell, corner, lattice_points(cell, slew_range, load_range).points,
                                netlist=netlist_source, waveform=waveform)


def bounds(cell_model):
    """The raw checks' bounds of the cell's class of arcs: fit and approximation by input class, the delay of
    fast points, and that of the fastest point where none is fast."""
    if isinstance(cell_model, model.Buffer):
        return BUFFER_FIT_BOUNDS, BUFFER_APPROXIMATION_BOUNDS, BUFFER_QCM_BOUND, BUFFER_FASTEST_BOUND
    return FIT_BOUNDS, APPROXIMATION_BOUNDS, QCM_BOUND, FASTEST_BOUND


def delay_labels(points, loads, classes):
    """Which points the delay check judges, by edge: the fast ones of the smallest lattice load, or where there
    are none the fastest point of that load, labelled FASTEST; None elsewhere."""
    smallest = [index for index, (_, load) in enumerate(points) if load == np.min(loads)]
    labels = {}
    for edge in EDGES:
        found = [None] * len(points)
        fast = [index for index in smallest if classes[edge][index] == "fast"]
        for index in fast:
            found[index] = "fast"
        if not fast and smallest:
            found[min(smallest, key=lambda index: points[index][0])] = FASTEST
        labels[edge] = found
    return labels


def raw_checks(cell_model, points, ngspice, raw, solved, loads, classes):
    """The fit check (edge-driven solver against ngspice, Tout50) and the approximation checks (model against
    the ramp-driven solver: Tout50 everywhere, and delay of fast inputs at the smallest lattice load, where
    Qcm weighs most). `classes` holds each edge's input classes on "edge" and on "ramp"."""
    fit_errors = {edge: raw_errors(ngspice[edge]["tout50"], solved["edge"][edge]["tout50"]) for edge in EDGES}
    tout50_errors = {edge: raw_errors(solved["ramp"][edge]["tout50"], raw[edge]["tout50"]) for edge in EDGES}
    labels = delay_labels(points, loads, classes["ramp"])
    delay_errors = {}
    for edge in EDGES:
        errors = raw_errors(solved["ramp"][edge]["delay"], raw[edge]["delay"])
        delay_errors[edge] = [error if label else None for error, label in zip(errors, labels[edge])]
    delay_classes = {edge: [label or kind for label, kind in zip(labels[edge], classes["ramp"][edge])]
                     for edge in EDGES}
    fit_bounds, approximation_bounds, qcm_bound, fastest_bound = bounds(cell_model)
    return [Check("fit", "tout50", fit_errors, classes["edge"], fit_bounds),
            Check("approximation", "tout50", tout50_errors, classes["ramp"], approximation_bounds),
            Check("approximation", "delay", delay_errors, delay_classes,
                  dict({kind: qcm_bound for kind in CLASSES}, **{FASTEST: fastest_bound}))]


def calibrate(cell, corner, slew_range, load_range, params=None, netlist_source="written", results=None,
              waveform=DRIVER, solved=None, ramp=None, cell_model=None):
    """At most eight pulse runs of the cell at the corner, on the fixed lattice, and the raw checks.

    The runs may be passed in as `results` when they were made apart from the fit, the own solver's
    values on the edge as a solve_points dictionary `solved`, and those on the ramp as solve()'s `ramp`,
    when they were worked out while the runs went on, and the cell's inverter when it was built already.
    """
    grid = lattice_points(cell, slew_range, load_range)
    points = grid.points
    if params is None:
        params = fit.cell_params(cell, corner)
    if cell_model is None:
        cell_model = inverter(cell, params)
    if results is None:
        results = run_lattice(cell, corner, slew_range, load_range, netlist_source, waveform)
    if [(result.slew, result.load) for result in results] != points:
        raise CalibrationError(f"{cell.name} {corner.name}: the runs passed in are not those of the lattice")
    slews = np.array([point[0] for point in points])
    loads = np.array([point[1] for point in points])
    ngspice, raw = {}, {}
    for edge in EDGES:
        tout50, transition, delay = evaluate(cell_model, corner.vdd, slews, loads, edge)
        ngspice[edge] = {"tout50": [getattr(result, edge).tout50 for result in results],
                         "transition": [getattr(result, edge).transition for result in results]}
        raw[edge] = {"tout50": tout50.tolist(), "transition": transition.tolist(), "delay": delay.tolist()}
    on_edge = solve_points(cell_model, corner.vdd, points, waveform, solved)
    solved = {"edge": lattice_solution(points, on_edge),
              "ramp": ramp if ramp is not None else solve(cell_model, corner.vdd, slews, loads, RAMP)}
    classes = {"edge": solved_classes(cell_model, corner.vdd, points, solved["edge"], waveform),
               "ramp": solved_classes(cell_model, corner.vdd, points, solved["ramp"], RAMP)}
    solved = {kind: without_net1(solution) for kind, solution in solved.items()}
    checks = raw_checks(cell_model, points, ngspice, raw, solved, grid.loads, classes)
    capacitance = float(np.median([result.capacitance for result in results]))
    in_flight = float(np.median([result.in_flight for result in results]))
    pin = measure.pin_capacitances(results)
    return Calibration(cell.name, corner.name, grid.slews.tolist(), grid.loads.tolist(), points, ngspice, raw,
                       solved, capacitance, in_flight, pin, len(points), waveform.name, checks)


def ratio_grid(calibration, edge, quantity, shape=None):
    """ngspice over a shape at the lattice nodes: the model's raw values, or `shape`, one value per run.

    The dropped node is filled along the slew axis.
    """
    side = len(calibration.slews)
    grid = np.full((side, side), np.nan)
    lattice_nodes = Lattice(np.array(calibration.slews), np.array(calibration.loads)).nodes
    measured = calibration.ngspice[edge][quantity]
    estimated = calibration.raw[edge][quantity] if shape is None else list(shape)
    if len(estimated) != len(lattice_nodes) or len(measured) != len(lattice_nodes):
        raise CalibrationError(f"{calibration.cell} {calibration.corner} {edge} {quantity}: {len(measured)} ngspice "
                               f"and {len(estimated)} shape values for {len(lattice_nodes)} lattice nodes")
    for (i, j), spice_value, model_value in zip(lattice_nodes, measured, estimated):
        if not (spice_value > 0 and model_value > 0):
            raise CalibrationError(f"{calibration.cell} {calibration.corner} {edge} {quantity}: "
                                   f"non-positive value at node {(i, j)} (ngspice {spice_value}, shape {model_value})")
        grid[i, j] = spice_value / model_value
    i, j = DROPPED
    x = np.log(calibration.slews)
    weight = (x[i] - x[i - 1]) / (x[i + 1] - x[i - 1])
    grid[i, j] = (1 - weight) * grid[i - 1, j] + weight * grid[i + 1, j]
    return grid


def quadratic_weights(nodes, x):
    """Lagrange weights of three nodes at x, vectorised over x."""
    a, b, c = nodes
    return ((x - b) * (x - c) / ((a - b) * (a - c)),
            (x - a) * (x - c) / ((b - a) * (b - c)),
            (x - a) * (x - b) / ((c - a) * (c - b)))


def biquadratic_log(grid, slews, loads, slew, load):
    """Lagrange interpolation through the 3 x 3 lattice, quadratic in log slew and in log load.

    The ratio of ngspice to the model peaks between the lattice slews at small loads, where the delay is
    a small part of Tout50, so a bilinear reading missed 5 % of the delay there. Outside the lattice the
    value is held at its edge. The build reads the ratio by share_reading; bench/lattice_sweep.py keeps
    this reading, on which it placed the lattice.
    """
    x = np.clip(np.log(np.asarray(slew, dtype=float)), np.log(slews[0]), np.log(slews[-1]))
    y = np.clip(np.log(np.asarray(load, dtype=float)), np.log(loads[0]), np.log(loads[-1]))
    u = quadratic_weights(np.log(slews), x)
    v = quadratic_weights(np.log(loads), y)
    return sum(u[i] * v[j] * grid[i, j] for i in range(3) for j in range(3))


def share_reading(grid, nodes, shares, loads, load, offset, point_share=None):
    """The ratio read through the 3 x 3 lattice: along each lattice load quadratic in the delay share
    (delay over Tout50 of the own solver), then across the lattice loads quadratic in log(load + offset),
    or, where `point_share` (the delay share at the point itself) is given, quadratic in the delay share.

    nodes[i][j] is the delay share at lattice slew i and load j, and shares[j] that of the point's slew
    at lattice load j. Tout50's error at slow inputs is mostly the switching threshold's, which grows
    with the slew, so the ratio runs nearly straight in the delay share where a quadratic in log slew
    missed 5 % of the small delays of the larger cells into light loads at 0.8 and 1.0 V, 125 C.
    Outside the lattice the value is held at its edge.
    """
    nodes = np.asarray(nodes, dtype=float)
    for j in range(nodes.shape[1]):
        if not np.all(np.diff(nodes[:, j]) < 0):
            raise CalibrationError(f"the own solver's delay share does not fall with the slew at lattice load "
                                   f"{loads[j]:.4g} F: {nodes[:, j].tolist()}")
    rows = []
    for j in range(nodes.shape[1]):
        x = np.clip(np.asarray(shares[j], dtype=float), nodes[-1, j], nodes[0, j])
        u = quadratic_weights(nodes[:, j], x)
        rows.append(sum(u[i] * grid[i, j] for i in range(3)))
    if point_share is None:
        positions = np.log(np.asarray(loads, dtype=float) + offset)
        y = np.clip(np.log(np.asarray(load, dtype=float) + offset), positions[0], positions[-1])
    else:
        positions = [np.asarray(share, dtype=float) for share in shares]
        if not (np.all(positions[1] > positions[0]) and np.all(positions[2] > positions[1])):
            raise CalibrationError("the own solver's delay share does not grow with the load at a slew of the "
                                   "table")
        y = np.clip(np.asarray(point_share, dtype=float), positions[0], positions[-1])
    v = quadratic_weights(positions, y)
    return sum(v[j] * rows[j] for j in range(3))


class Shape:
    """The own solver's tables on the library's edge, each point solved once for both edges and kept.

    With the calibration's `lattice`, each prefetch also solves every slew, held inside the lattice, at the
    lattice loads, where the corrected tables read the delay share.
    """

    def __init__(self, cell_model, vdd, waveform=DRIVER, solved=None, lattice=None):
        self.cell_model = cell_model
        self.vdd = vdd
        self.waveform = waveform
        self.solved = {} if solved is None else solved
        self.lattice = lattice

    def _mesh(self, slews, loads):
        return np.meshgrid(np.asarray(slews, dtype=float), np.asarray(loads, dtype=float), indexing="ij")

    def prefetch(self, slews, loads):
        """Solve every point not yet solved, in one batch, because a batch costs about the same for one point
        as for hundreds."""
        slews, loads = np.ravel(slews), np.ravel(loads)
        if self.lattice is not None:
            held = np.clip(np.unique(slews), self.lattice.slews[0], self.lattice.slews[-1])
            slew, load = self._mesh(held, self.lattice.loads)
            slews, loads = np.concatenate([slews, slew.ravel()]), np.concatenate([loads, load.ravel()])
        solve_points(self.cell_model, self.vdd, zip(slews, loads), self.waveform, self.solved)

    def at_points(self, edge, quantity, points):
        keys = [(float(slew), float(load)) for slew, load in points]
        solve_points(self.cell_model, self.vdd, keys, self.waveform, self.solved)
        return np.array([self.solved[key][(edge, quantity)] for key in keys])

    def solved_values(self, edge, quantity, slews, loads):
        slew, load = self._mesh(slews, loads)
        return self.at_points(edge, quantity, zip(slew.ravel(), load.ravel())).reshape(slew.shape)

    def _corrected(self, edge, quantity, slews, loads):
        return self.solved_values(edge, quantity, slews, loads)

    def tout50(self, edge, slews, loads):
        return self._corrected(edge, "tout50", slews, loads)

    def delay(self, edge, slews, loads):
        slew, _ = self._mesh(slews, loads)
        return self.tout50(edge, slews, loads) - slew * self.waveform.middle

    def transition(self, edge, slews, loads):
        return self._corrected(edge, "transition", slews, loads)


class Surrogate(Shape):
    """Tables corrected by the ngspice ratio at the lattice, exact at the lattice points.

    Both Tout50 and the output transition are shaped by the own solver. The model's Tout50 missed
    5 % of the delay between the lattice points at slow slews into small loads, where the delay is a
    small part of Tout50, and its transition can come before its own 20 % crossing. The calibration's
    own solver runs at the lattice are taken over, and so are the points of `solved` (a solve_points
    dictionary).

    Across the lattice loads Tout50's ratio is read in the point's own delay share and the transition's in
    log(load + the output's own capacitance). In log load alone, Tout50's ratio at slow inputs into light
    loads moved toward the middle load's too soon, and the delay, a small part of Tout50 there, came out
    5 to 8 % short at 1.5 and 1.65 V. The share does not serve the transition: its ratio at 0.8 V, -40 C
    falls from 1.13 at 1 fF to 1.02 at 6.4 fF, where the share has barely moved.
    """

    def __init__(self, cell_model, vdd, calibration, waveform=DRIVER, solved=None):
        if waveform.name != calibration.waveform:
            raise CalibrationError(f"{calibration.cell} {calibration.corner}: calibrated on the {calibration.waveform} "
                                   f"edge, not on {waveform.name}")
        self.slews = np.array(calibration.slews)
        self.loads = np.array(calibration.loads)
        super().__init__(cell_model, vdd, waveform, dict(solved or {}), Lattice(self.slews, self.loads))
        self.calibration = calibration
        runs = [(float(slew), float(load)) for slew, load in calibration.points]
        lattice = calibration.solved["edge"]
        self.solved.update({run: {(edge, quantity): lattice[edge][quantity][number]
                                  for edge in EDGES for quantity in QUANTITIES}
                            for number, run in enumerate(runs)})
        self.ratios = {(edge, quantity): ratio_grid(calibration, edge, quantity, self.at_points(edge, quantity, runs))
                       for edge in EDGES for quantity in QUANTITIES}
        self.offset = LOAD_OFFSET * output_capacitance(cell_model)
        self.nodes = {edge: self.shares(edge, self.slews, self.loads) for edge in EDGES}

    def shares(self, edge, slews, loads):
        """The own solver's delay over Tout50 on slews x loads, slews held inside the lattice."""
        slews = np.clip(np.asarray(slews, dtype=float), self.slews[0], self.slews[-1])
        return self.share(self.solved_values(edge, "tout50", slews, loads), slews[:, None])

    def share(self, tout50, slews):
        """Delay over Tout50 on the library's edge."""
        return (tout50 - slews * self.waveform.middle) / tout50

    def ratio(self, edge, quantity, slew, load):
        """The ngspice over solver ratio at (slew, load) arrays of one shape, by share_reading."""
        slew, load = np.asarray(slew, dtype=float), np.asarray(load, dtype=float)
        flat = np.unique(np.clip(slew.ravel(), self.slews[0], self.slews[-1]))
        table = self.shares(edge, flat, self.loads)
        positions = np.searchsorted(flat, np.clip(slew, self.slews[0], self.slews[-1]))
        shares = [table[positions, j] for j in range(len(self.loads))]
        point_share = None
        if quantity == "tout50":
            held = np.clip(slew, self.slews[0], self.slews[-1]), np.clip(load, self.loads[0], self.loads[-1])
            tout50 = self.at_points(edge, "tout50", zip(held[0].ravel(), held[1].ravel())).reshape(slew.shape)
            point_share = self.share(tout50, held[0])
        return share_reading(self.ratios[(edge, quantity)], self.nodes[edge], shares, self.loads, load, self.offset,
                             point_share)

    def _corrected(self, edge, quantity, slews, loads):
        slew, load = self._mesh(slews, loads)
        shape = self.solved_values(edge, quantity, slews, loads)
        return shape * self.ratio(edge, quantity, slew, load)
