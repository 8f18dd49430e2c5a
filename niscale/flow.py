import json
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import calibrate, fit, kit, liberty, measure, model, netlist, solver, spice, tables
from .checks import pending
from .edge import DRIVER

BOUND_PCT = 5.0           # arcs: 5 % or 2 ps
BOUND_S = 2e-12
MAX_ADDED = 12            # added index points per axis
LIB = kit.ROOT / "build" / "lib"
PENDING = kit.ROOT / "signoff" / "pending"
LIBRARY = "sg13g2"         # the configuration's name in the list's rows
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
NOMINAL = "typ_1p20V_25C"
FO4_CELL = "sg13g2_inv_1"
FO4_FANOUT = 4
FO4_START = 1e-12         # s, a step-like first slew
FO4_ROUNDS = 8
END_SUPPLY = 0.6          # V; below it the slew axis ends early (cases C1 and U4)
HOT = 125.0               # C; the hot corners from 0.8 V to 1.2 V take the 25 C slew scale of their supply
ROOM = 25.0
SHARED_SCALE = (0.8, 1.2)
END_RATIO = 0.1           # least delay over Tout50, either edge, at the smallest load, on the written slew axis
END_POINTS = 41           # solver points along the normalised log slew axis to find the end
FUNCTIONS = {1: "!{pin}", 2: "{pin}"}
SENSES = {1: "negative_unate", 2: "positive_unate"}


class CornerError(Exception):
    pass


class LatticeDone(Exception):
    """The lattice runs ended while the solver worked ahead of them."""


class CellLimitError(Exception):
    """A cell's own output transition at the slowest input already reaches max_transition at the smallest load."""


@dataclass
class CornerBuild:
    corner: str
    library: str
    cells: list = field(default_factory=list)       # written
    left_out: dict = field(default_factory=dict)    # cell -> reason with figures
    calibrations: dict = field(default_factory=dict)
    indexes: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    fit_misses: dict = field(default_factory=dict)
    axes: dict = field(default_factory=dict)        # the slew scale, and FO4_CELL's scaled kit index
    kit_indexes: dict = field(default_factory=dict)  # cell -> its scaled kit index
    ends: dict = field(default_factory=dict)        # cell -> its low-supply slew axis end, where one is set
    built: list = field(default_factory=list)       # cells characterised by this run; the others were kept
    seconds: dict = field(default_factory=dict)     # wall time of this run's steps, by step


@dataclass
class CellRecord:
    """One cell characterised at one corner: its Liberty model, or the reason it was left out."""
    cell: str
    corner: str
    waveform: str
    model: dict = None        # liberty.CellModel as plain numbers; None where left out
    left_out: str = ""
    calibration: dict = field(default_factory=dict)
    fit_misses: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    index: list = field(default_factory=list)       # written slews and loads counts
    end: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)     # wall time of each step of the build
    kit_index: dict = field(default_factory=dict)   # the cell's scaled kit index, before its slew axis end
    unseen: str = ""          # off the specification's list: the verdict of its own unseen points


@dataclass
class CornerIndex:
    corner: kit.Corner
    header: str               # shipped corner whose index is read
    slews: np.ndarray         # s
    loads: np.ndarray         # F
    scale: float              # time scale of the corner over the header corner's
    fo4: dict = field(default_factory=dict)     # corner -> FO4 delay, s; empty at a shipped corner
    end: dict = field(default_factory=dict)     # the slew axis end; empty where none is set
    scale_corner: str = ""    # the corner whose FO4 delay sets the scale; empty at a shipped corner

    def report(self):
        return {"header_corner": self.header, "scale": self.scale, "scale_corner": self.scale_corner,
                "fo4_s": self.fo4, "end": self.end, "index_1_s": self.slews.tolist(),
                "index_2_f": self.loads.tolist()}


def shipped(corner):
    try:
        kit.kit_liberty(corner.name)
    except kit.KitError:
        return False
    return True


def header_name(corner):
    return corner.name if shipped(corner) else NOMINAL


def header_corner(corner):
    """The kit's shipped corner whose header the library takes: the corner itself where shipped, else typ 1.2 V 25 C."""
    return kit.kit_liberty(header_name(corner))


def scale_corner(corner):
    """The corner whose FO4 delay sets the slew scale: the corner itself, but at 125 C from 0.8 V to 1.2 V
    (typical) the 25 C corner of the same supply, so that a lattice point of one temperature is one of the
    other too and the inversion's reference point is calibrated at both (U5)."""
    low, high = SHARED_SCALE
    if corner.process == "tt" and abs(corner.temp - HOT) < 1e-9 and low - 1e-9 <= corner.vdd <= high + 1e-9:
        return kit.make_corner(corner.vdd, ROOM, "typ")
    return corner


def reference_inverter(corner):
    """The fitted inverter of FO4_CELL at the corner, which sets the slew scale and the low-supply axis end."""
    cell = netlist.read_cell(FO4_CELL)
    return calibrate.inverter(cell, fit.cell_params(cell, corner))


def fo4_delay(corner):
    """Mean rise and fall delay of the model of sg13g2_inv_1 into four times its own input capacitance.

    The input slew is the mean FO4 output transition itself, reached in FO4_ROUNDS rounds from a
    step-like slew; the change in the last round is below 1e-5 from 1.2 V down to 0.2 V.
    """
    inverter = reference_inverter(corner)
    load = FO4_FANOUT * model.input_capacitance(inverter, corner.vdd)
    slew = FO4_START
    for _ in range(FO4_ROUNDS):
        timings = [model.evaluate(inverter, corner.vdd, slew / measure.SLEW_SPAN, load, edge)
                   for edge in calibrate.EDGES]
        delay = float(np.mean([timing.delay for timing in timings]))
        slew = float(np.mean([timing.transition for timing in timings]))
    return delay


def axis_end(slews, ratio, limit=END_RATIO, count=END_POINTS):
    """The slew at which ratio(slews), an array function, first falls to `limit` along the axis.

    ratio is read at `count` points evenly spaced in log slew from the first to the last value of
    `slews`, and the end is interpolated linearly in log slew between the last point at or above the
    limit and the first below it. None when no point falls below the limit; an error when the first does.
    """
    slews = np.asarray(slews, dtype=float)
    points = slews[0] * (slews[-1] / slews[0]) ** np.linspace(0.0, 1.0, count)
    values = np.asarray(ratio(points), dtype=float)
    if values.shape != points.shape or not np.all(np.isfinite(values)):
        raise CornerError(f"the delay ratio along the slew axis is not {count} finite numbers: {values!r}")
    below = np.flatnonzero(values < limit)
    if below.size == 0:
        return None
    first = below[0]
    if first == 0:
        raise CornerError(f"the delay at the smallest load is {values[0]:.3g} of Tout50 already at the fastest slew "
                          f"{slews[0]:.4g} s, below the end ratio {limit:g}")
    x = np.log(points[first - 1:first + 1])
    y = values[first - 1:first + 1]
    return float(np.exp(x[0] + (limit - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def delay_ratio(corner, load, waveform=DRIVER, inverter=None):
    """Least delay over Tout50 of both edges of `inverter` (FO4_CELL's by default) at `load`, from the own
    solver driven by `waveform`, as a function of slew."""
    inverter = inverter or reference_inverter(corner)

    def ratio(slews):
        slews = np.asarray(slews, dtype=float)
        found = calibrate.solve(inverter, corner.vdd, slews, np.full_like(slews, load), waveform)
        tout50 = np.array([found[edge]["tout50"] for edge in calibrate.EDGES])
        delay = np.array([found[edge]["delay"] for edge in calibrate.EDGES])
        return np.min(delay / tout50, axis=0)
    return ratio


def as_corner(corner):
    """A corner value from itself or from its name."""
    return corner if isinstance(corner, kit.Corner) else kit.corner(corner)


def scaled_index(corner, cell_name=FO4_CELL):
    """The kit's own index of the cell at the header corner, its slews scaled by the FO4 delay of the scale
    corner over that of the header corner. At a shipped corner the kit's index is used as it is. The loads are
    never scaled."""
    corner = as_corner(corner)
    nominal = kit.corner(header_name(corner))
    if nominal.name == corner.name:
        return own_index(CornerIndex(corner, nominal.name, None, None, 1.0), cell_name)
    timed = scale_corner(corner)
    fo4 = {timed.name: fo4_delay(timed)}
    fo4[nominal.name] = fo4[timed.name] if nominal.name == timed.name else fo4_delay(nominal)
    return own_index(CornerIndex(corner, nominal.name, None, None, fo4[timed.name] / fo4[nominal.name], fo4,
                                 scale_corner=timed.name), cell_name)


def own_index(index, cell_name):
    """The cell's own kit index at the header corner of `index`, on its slew scale. A cell that the header
    corner's Liberty lacks, or whose tables there differ in index, is refused."""
    try:
        slews, loads = liberty.cell_index(kit.kit_liberty(index.header), cell_name)
    except liberty.LibertyError as error:
        raise CornerError(f"no kit index for {cell_name} at the header corner {index.header}: {error}") from None
    return CornerIndex(index.corner, index.header, slews * index.scale, loads, index.scale, index.fo4,
                       scale_corner=index.scale_corner)


def needs_end(corner, slews, ratio):
    """Whether the slew axis gets an end: below END_SUPPLY always, and elsewhere where the own solver's delay
    at the smallest load has changed sign by the last slew of the scaled index (U4)."""
    if corner.vdd < END_SUPPLY - 1e-9:
        return True
    return float(ratio(np.asarray(slews[-1:], dtype=float))[0]) <= 0.0


def with_end(index, cell_name, inverter, waveform=DRIVER):
    """The index of one cell, its slew axis ending where the cell's own solver delay at the smallest load falls
    to END_RATIO of its Tout50 on either edge (cases C1 and U4), wherever needs_end holds. The kit values past
    that slew are dropped and the end is added."""
    corner = index.corner
    ratio = delay_ratio(corner, index.loads[0], waveform, inverter)
    if not needs_end(corner, index.slews, ratio):
        return index
    found = axis_end(index.slews, ratio)
    if found is None:
        return index
    end = {"slew_s": found, "scaled_kit_end_s": float(index.slews[-1]), "ratio": END_RATIO,
           "load_f": float(index.loads[0]), "cell": cell_name}
    slews = np.append(index.slews[index.slews < found], found)
    return CornerIndex(index.corner, index.header, slews, index.loads, index.scale, index.fo4, end,
                       index.scale_corner)


def corner_index(corner, waveform=DRIVER, cell_name=FO4_CELL):
    """The cell's scaled kit index at the corner with its own slew axis end (scaled_index, with_end)."""
    corner = as_corner(corner)
    index = scaled_index(corner, cell_name)
    cell = netlist.read_cell(cell_name)
    inverter = calibrate.inverter(cell, fit.cell_params(cell, corner))
    return with_end(index, cell_name, inverter, waveform)


def library_path(corner, folder=LIB):
    return Path(folder) / corner.name / f"niscale_sg13g2_{corner.name}.lib"


def index_lines(index):
    if index.header == index.corner.name:
        return ["Index: each cell's own seven slews and seven loads in the kit's Liberty here, plus points where",
                "  bilinear reading departed from the surrogate by more than a third of 5 % or 2 ps, at most "
                f"{MAX_ADDED} added per axis."]
    return [
        f"Index: each cell's own seven slews and seven loads in the kit's Liberty of {index.header}, the slews times",
        f"  {index.scale:.6g}, plus points where bilinear reading departed from the surrogate by more than a",
        f"  third of 5 % or 2 ps, at most {MAX_ADDED} added per axis.",
        f"Slew scale {index.scale:.6g}: FO4 delay of the model of {FO4_CELL} "
        f"{'here' if index.scale_corner == index.corner.name else 'at ' + index.scale_corner}, "
        f"{index.fo4[index.scale_corner]:.4g} s, over that at {index.header}, {index.fo4[index.header]:.4g} s;",
        *([f"  the 25 C scale of the supply, so that the lattice points are those of {index.scale_corner};"]
          if index.scale_corner != index.corner.name else []),
        "  FO4: mean rise and fall delay into four times its input capacitance, at a slew equal to its own mean",
        "  output transition.",
    ]


def end_lines(ends):
    """Each cell's own slew axis end, by cell."""
    if not ends:
        return []
    lines = [f"Slew axis end per cell, where the own solver's delay into {min(end['load_f'] for end in ends.values()) * 1e15:g} fF "
             f"falls to {END_RATIO:g} of its Tout50 on one edge; the",
             "  delay nears its sign change beyond (case C1). Each input pin's max_transition is its cell's end, the",
             "  library's default_max_transition the least, and max_capacitance the least load at which the cell's",
             "  own output transition at that input transition reaches it."]
    for cell, end in sorted(ends.items()):
        lines.append(f"  {cell}: {end['slew_s']:.6g} s (scaled kit end {end['scaled_kit_end_s']:.6g} s)")
    return lines


def comment_lines(corner, build, index, waveform=DRIVER):
    def listed(bounds):
        return ", ".join(f"{kind} {bound:.0%}" for kind, bound in bounds.items())
    lines = [
        f"niscale_sg13g2_{corner.name}: generated by niscale (python -m niscale lib --corner {corner.name}); do not edit.",
        f"Input edge: {waveform.name}, the normalized_driver_waveform below; every ngspice run and the own solver",
        "  are driven by it, and its 20 % to 80 % time is the input transition.",
        "cell_rise, cell_fall: ngspice Tout50 at the calibration lattice (8 pulse runs per cell, both edges",
        "  each), shaped between the runs by the own solver (trapezoidal integration of the output node on",
        "  equations (2) to (4) of CMOS Inverter Analytical Delay Model Considering All Operating Regions,",
        "  fitted, and the fitted capacitances), less the time of the input's 50 % crossing. The ratio is read",
        "  quadratic in the solver's delay over Tout50 along each lattice load, then across them quadratic in the",
        "  point's own delay over Tout50.",
        "rise_transition, fall_transition: ngspice output transitions at the same 8 runs, shaped the same way,",
        f"  but read across the lattice loads quadratic in log(load plus {calibrate.LOAD_OFFSET:g} times the output's own",
        "  capacitance in the model).",
        f"Fit check: the own solver on the input edge must hold Tout50 at every run ({listed(calibrate.FIT_BOUNDS)}",
        f"  by input class; buffers {listed(calibrate.BUFFER_FIT_BOUNDS)}).",
        "Approximation check: the analytical model of Section II against the own solver, both on a straight ramp,",
        f"  must hold Tout50 ({listed(calibrate.APPROXIMATION_BOUNDS)}) and the delay of fast inputs at the smallest",
        f"  load ({calibrate.QCM_BOUND:.0%}, or {calibrate.FASTEST_BOUND:.0%} at the fastest point where none is fast);",
        f"  buffers Tout50 {listed(calibrate.BUFFER_APPROXIMATION_BOUNDS)}, delay {calibrate.BUFFER_QCM_BOUND:.0%} "
        f"({calibrate.BUFFER_FASTEST_BOUND:.0%}), with the model's two",
        "  stages in series, the second on a ramp of the first's modelled transition. A cell that misses either check",
        "  is left out. A point's input class is the paper's region of the own solver's 50 % crossing.",
        "Buffers: both nodes (net1 and the output) solved together; the input class is the first stage's.",
        "rise_capacitance, fall_capacitance: by input edge, the largest of the 8 ngspice runs' input charge over the",
        "  input's swing until its 50 % crossing and between its 20 % and 80 % crossings, so that the figure is",
        "  nowhere below the load that a driver sees in its delay or its transition.",
        "  capacitance: the larger of the two.",
        *index_lines(index),
        *end_lines(build.ends),
        f"Device parameters: lmfit of equations (2) to (4), joined at threshold, to ngspice sweeps at {corner.process} "
        f"{corner.temp:g} C and {corner.vdd:g} V.",
    ]
    if not kit.listed(corner):
        lines += [f"Off the specification's list: each cell was judged at its own unseen points ({unseen_count()} drawn "
                  "with a fixed seed on",
                  f"  the built index and stratified entries), {BOUND_PCT:g} % or {BOUND_S * 1e12:g} ps, and only "
                  "the cells that pass are written.",
                  "  The rest of each table was not judged."]
    for label, miss in build.fit_misses.items():
        lines.append(f"Fit bound missed (reported, listed as niscale:fit:{corner.name}): {miss}")
    for cell, reason in build.left_out.items():
        lines.append(f"Left out: {cell}: {reason}")
    return lines


def unseen_count():
    from .checks import unseen
    return 2 * unseen.COUNT


def shape_tables(surrogate):
    """The four tables of the arc as functions of (slews, loads)."""
    functions = []
    for edge in calibrate.EDGES:
        functions.append(lambda s, c, edge=edge: surrogate.delay(edge, s, c))
        functions.append(lambda s, c, edge=edge: surrogate.transition(edge, s, c))
    return functions


def index_for(surrogate, slews, loads):
    """Kit index refined on the four tables of the arc together, each round's solver points in one batch."""
    notes = []
    try:
        index_1, index_2 = tables.refine(slews, loads, shape_tables(surrogate), BOUND_S, BOUND_PCT, MAX_ADDED,
                                         prefetch=surrogate.prefetch)
    except tables.RefineLimit as limit:
        index_1, index_2 = limit.index_1, limit.index_2
        notes.append(f"refinement stopped at {MAX_ADDED} added points per axis, worst {limit.worst}")
    return np.asarray(index_1), np.asarray(index_2), notes


def max_capacitance(transitions, max_transition):
    """Least load at which one of the output transition tables, read as OpenSTA reads it at the input
    transition max_transition, reaches max_transition; the last load of its index where none does.

    Along one input transition OpenSTA's reading is linear in load between index values, so the load is
    found on that line. CellLimitError when a table reaches max_transition at its first load.
    """
    least = None
    for name, table in transitions.items():
        loads = table.index_2
        values = tables.lookup(table.index_1, loads, table.values, [max_transition], loads)[0]
        reached = np.flatnonzero(values >= max_transition)
        if reached.size == 0:
            found = float(loads[-1])
        elif reached[0] == 0:
            raise CellLimitError(f"{name} at input transition {max_transition:.4g} s is {values[0]:.4g} s at the "
                                 f"smallest load {loads[0]:.4g} F, past max_transition {max_transition:.4g} s")
        else:
            j = reached[0]
            found = float(loads[j - 1] + (max_transition - values[j - 1]) * (loads[j] - loads[j - 1])
                          / (values[j] - values[j - 1]))
        least = found if least is None else min(least, found)
    if least is None:
        raise CellLimitError("no output transition table to read")
    return least


def cell_model_for(cell, corner, calibration, cell_model, slews, loads, capacitances, waveform=DRIVER, solved=None):
    """The cell's Liberty model and notes; `capacitances` are its written input capacitances by input edge
    (Calibration.pin), F."""
    surrogate = calibrate.Surrogate(cell_model, corner.vdd, calibration, waveform, solved)
    index_1, index_2, notes = index_for(surrogate, slews, loads)
    def table(values):
        return tables.Table(index_1, index_2, np.asarray(values, dtype=float))
    arc = liberty.Arc(
        related_pin=cell.inputs[0],
        timing_sense=SENSES[len(cell.stages)],
        cell_rise=table(surrogate.delay("rise", index_1, index_2)),
        cell_fall=table(surrogate.delay("fall", index_1, index_2)),
        rise_transition=table(surrogate.transition("rise", index_1, index_2)),
        fall_transition=table(surrogate.transition("fall", index_1, index_2)),
    )
    limit = max_capacitance({"rise_transition": arc.rise_transition, "fall_transition": arc.fall_transition},
                            float(slews[-1]))
    return liberty.CellModel(
        name=cell.name, area=liberty.cell_area(cell.name), input_pin=cell.inputs[0],
        input_capacitance=max(capacitances.values()), output_pin=cell.outputs[0],
        function=FUNCTIONS[len(cell.stages)].format(pin=cell.inputs[0]),
        max_capacitance=limit, max_transition=float(slews[-1]), arcs=[arc],
        rise_capacitance=capacitances["rise"], fall_capacitance=capacitances["fall"]), notes


# CELL RECORDS

def record_path(corner_name, cell_name, folder=LIB):
    return Path(folder) / corner_name / "cells" / f"{cell_name}.json"


def write_json(path, payload):
    spice.write_text(path, json.dumps(payload, indent=1))


def save_record(record, folder=LIB):
    write_json(record_path(record.corner, record.cell, folder), asdict(record))


def load_records(corner_name, waveform=DRIVER, folder=LIB):
    """Every cell record of the corner, by cell; a garbled record, or one made on another edge, is refused."""
    found = {}
    for path in sorted((Path(folder) / corner_name / "cells").glob("*.json")):
        try:
            record = CellRecord(**json.loads(path.read_text()))
            model = liberty.model_from_record(record.model) if record.model is not None else None
        except (ValueError, TypeError, KeyError, liberty.LibertyError) as error:
            raise CornerError(f"{path}: cannot read the cell record ({error}); rebuild the cell") from None
        if (record.cell, record.corner) != (path.stem, corner_name):
            raise CornerError(f"{path}: holds {record.cell} at {record.corner}")
        if record.waveform != waveform.name:
            raise CornerError(f"{path}: {record.cell} was characterised on the {record.waveform} edge, "
                              f"not on {waveform.name}; rebuild it")
        if (model is None) == (not record.left_out):
            raise CornerError(f"{path}: a record must hold either a model or the reason the cell was left out")
        found[record.cell] = (record, model)
    return found


# BUILD

class Clock:
    """Wall time since the last call, added to `seconds` under the step's name."""

    def __init__(self, seconds):
        self.seconds = seconds
        self.last = time.monotonic()

    def __call__(self, step):
        now = time.monotonic()
        self.seconds[step] = self.seconds.get(step, 0.0) + now - self.last
        self.last = now


def prefit(corner, cells, workers=2):
    """Device fits of the cells at the corner, and of FO4_CELL at the header corner where the slews are
    scaled; each lands in the fit store, where the cell build reads it.

    The sweeps run on `workers` threads that wait on ngspice, while this process imports lmfit, which
    takes longer than a device's fit, and then fits each device as its sweeps come in.
    """
    jobs = {(kind, width, length, corner.process, corner.temp, corner.vdd)
            for kind, width, length in netlist.geometries(cells)}
    nominal = kit.corner(header_name(corner))
    if nominal.name != corner.name:
        for owner in (scale_corner(corner), nominal):
            jobs |= {(kind, width, length, owner.process, owner.temp, owner.vdd)
                     for kind, width, length in netlist.geometries([netlist.read_cell(FO4_CELL)])}
    jobs = sorted(job for job in jobs if not fit.stored(*job))
    if not jobs:
        return
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        sweeps = [pool.submit(fit.sweeps, *job) for job in jobs]
        import lmfit  # noqa: F401
        import liberty.parser  # noqa: F401
        for job, done in zip(jobs, sweeps):
            done.result()
            fit.device_params(*job)


def build_cell(corner, cell, index, waveform=DRIVER, save_calibration=True):
    """Characterise one cell at the corner on the corner's scaled index; a CellRecord either way."""
    record = CellRecord(cell.name, corner.name, waveform.name)
    record.kit_index = {"index_1_s": index.slews.tolist(), "index_2_f": index.loads.tolist()}
    clock = Clock(record.seconds)
    params = fit.cell_params(cell, corner)
    for item in params.values():
        if item.source.get("miss"):
            record.fit_misses[fit.device_label(item)] = item.source["miss"]
    cell_model = calibrate.inverter(cell, params)
    try:
        index = with_end(index, cell.name, cell_model, waveform)
    except (solver.SolverError, CornerError) as error:
        record.left_out = f"no slew axis end: {error}"
        return record
    clock("fits read and slew axis end")
    record.end = index.end
    slews, loads = index.slews, index.loads
    slew_range, load_range = (slews[0], slews[-1]), (loads[0], loads[-1])

    # The lattice runs in ngspice while this process solves the lattice and refines the index on the
    # solver's own tables, until the runs are done. That grid is dropped, but the points it solved are
    # mostly those that the corrected tables ask for after the runs.
    grid = calibrate.lattice_points(cell, slew_range, load_range)
    solved = {}
    with ThreadPoolExecutor(max_workers=1) as pool:
        runs = pool.submit(calibrate.run_lattice, cell, corner, slew_range, load_range, "written", waveform)
        try:
            # The lattice's nine nodes and the first round of the refinement go in one batch; the lattice
            # alone is solved again where that batch fails, so its own failure still names the lattice.
            shape = calibrate.Shape(cell_model, corner.vdd, waveform, solved, grid)
            nodes = np.meshgrid(grid.slews, grid.loads, indexing="ij")
            first = np.array(tables.mesh_points(slews, loads))
            try:
                shape.prefetch(np.concatenate([nodes[0].ravel(), first[:, 0]]),
                               np.concatenate([nodes[1].ravel(), first[:, 1]]))
            except solver.SolverError:
                pass
            calibrate.solve_points(cell_model, corner.vdd, grid.points, waveform, solved)
            ramp = calibrate.solve(cell_model, corner.vdd, [point[0] for point in grid.points],
                                   [point[1] for point in grid.points], calibrate.RAMP)

            def ahead(slews, loads):
                if runs.done():
                    raise LatticeDone
                shape.prefetch(slews, loads)

            # Only the points matter here, so a solver failure waits for the corrected tables to meet it.
            try:
                tables.refine(slews, loads, shape_tables(shape), BOUND_S, BOUND_PCT, MAX_ADDED, prefetch=ahead)
            except (LatticeDone, tables.RefineLimit, solver.SolverError):
                pass
        except solver.SolverError as error:
            runs.result()
            record.left_out = f"own solver failed at the lattice: {error}"
            return record
        clock("solver beside the lattice runs")
        results = runs.result()
    clock("waiting for the lattice runs")
    calibration = calibrate.calibrate(cell, corner, slew_range, load_range, params, results=results,
                                      waveform=waveform, solved=solved, ramp=ramp, cell_model=cell_model)
    if save_calibration:
        calibration.save()
    clock("calibration and raw checks")
    record.calibration = {"worst": calibration.worsts(), "runs": calibration.runs,
                          "capacitance_f": {"settled": calibration.capacitance, "in_flight": calibration.in_flight,
                                            "written_rise": calibration.pin["rise"],
                                            "written_fall": calibration.pin["fall"]}}
    if not calibration.passed:
        record.left_out = "raw checks missed: " + "; ".join(calibration.misses())
        return record
    try:
        model, notes = cell_model_for(cell, corner, calibration, cell_model, slews, loads, calibration.pin, waveform,
                                      solved)
    except solver.SolverError as error:
        record.left_out = f"own solver failed: {error}"
        return record
    except calibrate.CalibrationError as error:
        record.left_out = f"no correction between the lattice runs: {error}"
        return record
    except CellLimitError as error:
        record.left_out = f"no load within max_transition: {error}"
        return record
    clock("refinement and tables")
    record.notes = notes
    record.index = [len(model.arcs[0].cell_rise.index_1), len(model.arcs[0].cell_rise.index_2)]
    record.model = liberty.model_record(model)
    return record


def assemble(corner, index, waveform=DRIVER, folder=LIB, built=(), seconds=None):
    """The corner's library from every cell record in its folder, and its build.json."""
    clock = Clock({} if seconds is None else seconds)
    header = liberty.read_header(header_corner(corner))
    build = CornerBuild(corner.name, str(library_path(corner, folder)), axes=index.report(), built=list(built),
                        seconds=clock.seconds)
    models = []
    for name, (record, model) in load_records(corner.name, waveform, folder).items():
        build.fit_misses.update(record.fit_misses)
        if record.calibration:
            build.calibrations[name] = record.calibration
        if record.end:
            build.ends[name] = record.end
        if record.kit_index:
            build.kit_indexes[name] = record.kit_index
        if model is None:
            build.left_out[name] = record.left_out
            continue
        build.notes[name] = record.notes
        build.indexes[name] = record.index
        build.cells.append(name)
        models.append(model)

    # A corner where every cell is left out still gets its library, so the left-out cells show as missing.
    path = library_path(corner, folder)
    liberty.write_library(path, f"niscale_sg13g2_{corner.name}", header, corner, models,
                          comment_lines(corner, build, index, waveform), waveform)
    clock("library written")
    write_json(path.parent / "build.json", build.__dict__)
    return build


def listed_out(corner_name, cell_names, path=None):
    """Cells that the list leaves out at this corner by name (LIBRARY:liberty:CELL/CORNER/present), each with
    the row's reason. A gate's miss that the raw checks cannot see, such as a timed path, leaves its cell out
    this way until it passes; rows with a wildcard name work not yet done and are not taken."""
    keys = pending.reasons(PENDING if path is None else path)
    return {name: keys[key] for name in cell_names
            if (key := f"{LIBRARY}:liberty:{name}/{corner_name}/present") in keys}


def build_corner(corner, cell_names, waveform=DRIVER, folder=LIB, workers=2, keep_listed=False):
    """Characterise the cells at the corner (a value or its name) and write its library, which also keeps every
    cell built there before (their records in the corner's cells folder). With `keep_listed`, the cells that the
    list leaves out are built too, for the rows of the paths gate."""
    corner = as_corner(corner)
    listed = {} if keep_listed else listed_out(corner.name, cell_names)
    seconds = {}
    clock = Clock(seconds)
    cells = [netlist.read_cell(name) for name in cell_names]
    prefit(corner, cells, workers)
    clock("device sweeps and fits")
    index = scaled_index(corner)
    indexes = {cell.name: own_index(index, cell.name) for cell in cells}
    clock("slew scale")
    for cell in cells:
        if cell.name in listed:
            record = CellRecord(cell.name, corner.name, waveform.name, left_out=f"listed: {listed[cell.name].removeprefix('left out: ')}")
        else:
            record = build_cell(corner, cell, indexes[cell.name], waveform,
                                save_calibration=folder == LIB or keep_listed)
        save_record(record, folder)
        clock(f"{cell.name}")
    build = assemble(corner, index, waveform, folder, [cell.name for cell in cells], seconds)
    return build
