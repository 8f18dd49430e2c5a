import json
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import calibrate, fit, kit, liberty, measure, model, netlist, solver, tables
from .edge import DRIVER

BOUND_PCT = 5.0           # arcs: 5 % or 2 ps
BOUND_S = 2e-12
MAX_ADDED = 12            # added index points per axis
LIB = kit.ROOT / "build" / "lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
NOMINAL = "typ_1p20V_25C"
FO4_CELL = "sg13g2_inv_1"
FO4_FANOUT = 4
FO4_START = 1e-12         # s, a step-like first slew
FO4_ROUNDS = 8
LOW_SUPPLY = 0.4          # V; at this supply and below the slew axis ends early (case C1)
END_RATIO = 0.1           # least delay over Tout50, either edge, at the smallest load, on the written slew axis
END_POINTS = 41           # solver points along the normalised log slew axis to find the end
FUNCTIONS = {1: "!{pin}", 2: "{pin}"}
SENSES = {1: "negative_unate", 2: "positive_unate"}


class CornerError(Exception):
    pass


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
    axes: dict = field(default_factory=dict)


@dataclass
class CornerIndex:
    corner: str
    header: str               # shipped corner whose index is read
    slews: np.ndarray         # s
    loads: np.ndarray         # F
    scale: float              # time scale of the corner over the header corner's
    fo4: dict = field(default_factory=dict)     # corner -> FO4 delay, s; empty at a shipped corner
    end: dict = field(default_factory=dict)     # the low-supply end of the slew axis; empty where none is set

    def report(self):
        return {"header_corner": self.header, "scale": self.scale, "fo4_s": self.fo4, "end": self.end,
                "index_1_s": self.slews.tolist(), "index_2_f": self.loads.tolist()}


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


def delay_ratio(corner, load, waveform=DRIVER):
    """Least delay over Tout50 of both edges of FO4_CELL at `load`, from the own solver driven by `waveform`,
    as a function of slew."""
    inverter = reference_inverter(corner)

    def ratio(slews):
        slews = np.asarray(slews, dtype=float)
        found = calibrate.solve(inverter, corner.vdd, slews, np.full_like(slews, load), waveform)
        tout50 = np.array([found[edge]["tout50"] for edge in calibrate.EDGES])
        delay = np.array([found[edge]["delay"] for edge in calibrate.EDGES])
        return np.min(delay / tout50, axis=0)
    return ratio


def corner_index(corner_name, waveform=DRIVER):
    """The header corner's kit index, its slews scaled by the FO4 delay of the corner over that of the header corner.

    At a shipped corner the kit's index is used as it is. The loads are never scaled. At LOW_SUPPLY and
    below, the slew axis ends where the delay of FO4_CELL at the smallest load falls to END_RATIO of its
    Tout50 on either edge (case C1): the kit values past that slew are dropped and the end is added.
    """
    corner = kit.corner(corner_name)
    nominal = kit.corner(header_name(corner))
    slews, loads = tables.kit_index(kit.kit_liberty(nominal.name), DELAY_TEMPLATE)
    if nominal.name == corner.name:
        return CornerIndex(corner.name, nominal.name, slews, loads, 1.0)
    fo4 = {corner.name: fo4_delay(corner), nominal.name: fo4_delay(nominal)}
    scale = fo4[corner.name] / fo4[nominal.name]
    slews = slews * scale
    end = {}
    if corner.vdd <= LOW_SUPPLY + 1e-9:
        found = axis_end(slews, delay_ratio(corner, loads[0], waveform))
        if found is not None:
            end = {"slew_s": found, "scaled_kit_end_s": float(slews[-1]), "ratio": END_RATIO, "load_f": float(loads[0]),
                   "cell": FO4_CELL}
            slews = np.append(slews[slews < found], found)
    return CornerIndex(corner.name, nominal.name, slews, loads, scale, fo4, end)


def library_path(corner, folder=LIB):
    return Path(folder) / corner.name / f"niscale_sg13g2_{corner.name}.lib"


def index_lines(index):
    if index.header == index.corner:
        return ["Index: the kit's seven values plus points where bilinear reading departed from the surrogate by more",
                f"  than a third of 5 % or 2 ps, at most {MAX_ADDED} added per axis."]
    return [
        f"Index: the kit's seven values of {index.header}, the slews times {index.scale:.6g}, plus points where",
        "  bilinear reading departed from the surrogate by more than a third of 5 % or 2 ps, at most "
        f"{MAX_ADDED} added per axis.",
        f"Slew scale {index.scale:.6g}: FO4 delay of the model of {FO4_CELL} here, {index.fo4[index.corner]:.4g} s, "
        f"over that at {index.header}, {index.fo4[index.header]:.4g} s;",
        "  FO4: mean rise and fall delay into four times its input capacitance, at a slew equal to its own mean",
        "  output transition.",
        *end_lines(index),
    ]


def end_lines(index):
    if not index.end:
        return []
    end = index.end
    return [
        f"Slew axis end {end['slew_s']:.6g} s (scaled kit end {end['scaled_kit_end_s']:.6g} s): the own solver's delay of",
        f"  {end['cell']} at {end['load_f'] * 1e15:g} fF falls to {end['ratio']:g} of its Tout50 there on one edge; the",
        "  delay nears its sign change beyond (case C1). max_transition is this end; max_capacitance is the least",
        "  load at which the cell's own output transition at this input transition reaches it.",
    ]


def comment_lines(corner, build, index, waveform=DRIVER):
    fit_bounds = ", ".join(f"{kind} {bound:.0%}" for kind, bound in calibrate.FIT_BOUNDS.items())
    approximation_bounds = ", ".join(f"{kind} {bound:.0%}" for kind, bound in calibrate.APPROXIMATION_BOUNDS.items())
    lines = [
        f"niscale_sg13g2_{corner.name}: generated by niscale (python -m niscale lib --corner {corner.name}); do not edit.",
        f"Input edge: {waveform.name}, the normalized_driver_waveform below; every ngspice run and the own solver",
        "  are driven by it, and its 20 % to 80 % time is the input transition.",
        "cell_rise, cell_fall: ngspice Tout50 at the calibration lattice (8 pulse runs per cell, both edges",
        "  each), shaped between the runs by the own solver (trapezoidal integration of the output node on",
        "  equations (2) to (4) of CMOS Inverter Analytical Delay Model Considering All Operating Regions,",
        "  fitted, and the fitted capacitances), the ratio quadratic in log slew and log load, less the time of",
        "  the input's 50 % crossing.",
        "rise_transition, fall_transition: ngspice output transitions at the same 8 runs, shaped the same way.",
        f"Fit check: the own solver on the input edge must hold Tout50 at every run ({fit_bounds} by input class).",
        "Approximation check: the analytical model of Section II against the own solver, both on a straight ramp,",
        f"  must hold Tout50 ({approximation_bounds}) and the delay of fast inputs at the smallest load",
        f"  ({calibrate.QCM_BOUND:.0%}). A cell that misses either check is left out.",
        "capacitance: ngspice input charge over swing while the input edge is in flight, median of the 8 runs.",
        *index_lines(index),
        f"Device parameters: lmfit of equations (2) to (4), joined at threshold, to ngspice sweeps at {corner.process} "
        f"{corner.temp:g} C and {corner.vdd:g} V.",
    ]
    for label, miss in build.fit_misses.items():
        lines.append(f"Fit bound missed (reported, listed as niscale:fit:{corner.name}): {miss}")
    for cell, reason in build.left_out.items():
        lines.append(f"Left out: {cell}: {reason}")
    return lines


def index_for(surrogate, slews, loads):
    """Kit index refined on every table of the arc; the union of the added points."""
    index_1, index_2 = np.array(slews), np.array(loads)
    functions = []
    for edge in calibrate.EDGES:
        functions.append(lambda s, c, edge=edge: surrogate.delay(edge, s, c))
        functions.append(lambda s, c, edge=edge: surrogate.transition(edge, s, c))
    added_1, added_2 = set(index_1.tolist()), set(index_2.tolist())
    notes = []
    for function in functions:
        try:
            refined_1, refined_2 = tables.refine(slews, loads, function, BOUND_S, BOUND_PCT, MAX_ADDED)
        except tables.RefineLimit as limit:
            refined_1, refined_2 = limit.index_1, limit.index_2
            notes.append(f"refinement stopped at {MAX_ADDED} added points per axis, worst {limit.worst}")
        added_1.update(np.asarray(refined_1).tolist())
        added_2.update(np.asarray(refined_2).tolist())
    return np.array(sorted(added_1)), np.array(sorted(added_2)), notes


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


def cell_model_for(cell, corner, calibration, cell_model, slews, loads, waveform=DRIVER):
    surrogate = calibrate.Surrogate(cell_model, corner.vdd, calibration, waveform)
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
        input_capacitance=calibration.in_flight, output_pin=cell.outputs[0],
        function=FUNCTIONS[len(cell.stages)].format(pin=cell.inputs[0]),
        max_capacitance=limit, max_transition=float(slews[-1]), arcs=[arc]), notes


def build_corner(corner_name, cell_names, waveform=DRIVER, folder=LIB):
    corner = kit.corner(corner_name)
    header = liberty.read_header(header_corner(corner))
    index = corner_index(corner.name, waveform)
    slews, loads = index.slews, index.loads
    build = CornerBuild(corner.name, str(library_path(corner, folder)), axes=index.report())
    cells = []
    slew_range, load_range = (slews[0], slews[-1]), (loads[0], loads[-1])
    for name in cell_names:
        cell = netlist.read_cell(name)

        # The lattice runs need only the netlist, so they go to a second core while the devices are fitted.
        with ProcessPoolExecutor(max_workers=1) as pool:
            runs = pool.submit(calibrate.run_lattice, cell, corner, slew_range, load_range, "written", waveform)
            params = fit.cell_params(cell, corner)
            results = runs.result()
        for item in params.values():
            if item.source.get("miss"):
                build.fit_misses[fit.device_label(item)] = item.source["miss"]
        try:
            calibration = calibrate.calibrate(cell, corner, slew_range, load_range, params, results=results,
                                              waveform=waveform)
        except solver.SolverError as error:
            build.left_out[name] = f"own solver failed at the lattice: {error}"
            continue
        if folder == LIB:
            calibration.save()
        build.calibrations[name] = {"worst": calibration.worsts(), "runs": calibration.runs,
                                    "capacitance_f": {"settled": calibration.capacitance,
                                                      "in_flight": calibration.in_flight}}
        if not calibration.passed:
            build.left_out[name] = "raw checks missed: " + "; ".join(calibration.misses())
            continue
        cell_model = calibrate.inverter(cell, params)
        try:
            model, notes = cell_model_for(cell, corner, calibration, cell_model, slews, loads, waveform)
        except solver.SolverError as error:
            build.left_out[name] = f"own solver failed: {error}"
            continue
        except CellLimitError as error:
            build.left_out[name] = f"no load within max_transition: {error}"
            continue
        build.notes[name] = notes
        build.indexes[name] = [len(model.arcs[0].cell_rise.index_1), len(model.arcs[0].cell_rise.index_2)]
        cells.append(model)
        build.cells.append(name)
    # A corner where every cell is left out still gets its library, so the left-out cells show as missing.
    path = library_path(corner, folder)
    liberty.write_library(path, f"niscale_sg13g2_{corner.name}", header, corner, cells,
                          comment_lines(corner, build, index, waveform), waveform)
    report = path.parent / "build.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    temporary = report.with_suffix(f".tmp{os.getpid()}")
    temporary.write_text(json.dumps(build.__dict__, indent=1))
    os.replace(temporary, report)
    return build
