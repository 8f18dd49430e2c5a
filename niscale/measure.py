import math
from dataclasses import dataclass

import numpy as np

from . import netlist, spice
from .edge import DRIVER, LOWER, UPPER

SLEW_SPAN = 0.6           # 20 % to 80 % of a straight ramp
SETTLE = 30.0             # expected output transitions allowed after the ramp
LEAD = 0.1                # timing runs: expected transitions at rest before the input edge
WINDOW = 4.0              # timing runs: expected transitions after the input edge
STEPS = 40                # calibration: steps per input ramp and per output transition
GATE_STEPS = 4 * STEPS    # own gates, fine enough to show a step error of the calibration
FREQUENCY = 1e9           # Hz, small-signal capacitance read
ALTER_VALUES = 998        # ngspice 45 refuses an alter of 1000 numbers
PIN_LEVELS = (LOWER, 0.5, UPPER)   # input crossings at which the pin's charge is read
# the pin capacitance's definition, as the signoff configurations declare it
CAPACITANCE_RULE = ("by input edge, the largest over the eight calibration runs of the input charge over the "
                    "input's swing until its 50 % crossing and between its 20 % and 80 % crossings, so that the figure "
                    "is nowhere below the load that a driver of the pin sees in its delay or its transition at those "
                    "runs, and not the charge over the whole swing until the output settles")
TRANSFER_STEPS = 1000     # DC sweep of the input over the supply
EDGES = ("rise", "fall")


class MeasureError(ValueError):
    pass


@dataclass
class Edge:
    tout50: float         # s, from the start of the input ramp
    delay: float          # s, input 50 % to output 50 %
    transition: float     # s, output 20 % to 80 %


@dataclass
class Point:
    slew: float           # s, input 20 % to 80 %
    load: float           # F
    rise: Edge            # output rising
    fall: Edge            # output falling
    capacitance: float    # F, input charge over swing until the output settles, mean of both edges; None from timing runs
    in_flight: float      # F, the same charge while the input edge is in flight only; None from timing runs
    pin: dict = None      # input edge to F, the largest load that a driver sees (pin_load); None from timing runs


def subckt(cell, source):
    if source == "kit":
        return netlist.kit_subckt(cell.name)
    if source == "written":
        return netlist.write_subckt(cell)
    raise ValueError(f"netlist source must be 'kit' or 'written', not {source!r}")


def pins(cell):
    names = {cell.inputs[0]: "in", cell.outputs[0]: "out", "VDD": "vdd", "VSS": "vss"}
    return " ".join(names[port] for port in cell.ports) + " " + cell.name


def transfer_pins(cell):
    names = {cell.inputs[0]: "tin", cell.outputs[0]: "tout", "VDD": "vdd", "VSS": "vss"}
    return " ".join(names[port] for port in cell.ports) + " " + cell.name


def inverting(cell):
    return len(cell.stages) % 2 == 1


# TIME STEP RULE

@dataclass(frozen=True)
class EdgeTime:
    ramp: float           # s, the whole input edge
    transition: float     # s, expected output transition
    steps: int
    lag: float = 0.0      # s, expected transition of a buffer's net1, which comes first

    @property
    def step(self):
        """Largest step while the edge is in flight."""
        return min(self.ramp, self.transition) / self.steps

    @property
    def settle(self):
        return self.ramp + SETTLE * (self.transition + self.lag)

    @property
    def transitions(self):
        """The expected edges that cap the step: the output's, and net1's in a buffer."""
        return [self.transition, self.lag] if self.lag > 0.0 else [self.transition]


def positive(name, value):
    if value is None or not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def step_count(steps):
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise MeasureError(f"step count must be a positive integer, got {steps!r}")
    return steps


def expected_transition(capacitance, load, vdd, current):
    """(Cout + Cload) Vdd / Ion of one output edge."""
    capacitance = positive("output capacitance", capacitance)
    current = positive("on current", current)
    vdd = positive("supply", vdd)
    if load is None or not (math.isfinite(load) and load >= 0):
        raise MeasureError(f"load must be zero or positive, got {load!r}")
    return (capacitance + load) * vdd / current


def edge_levels(at_lower, at_upper, inverting):
    """Input levels of each output edge between its 20 % and 80 % crossings, on the rising input edge's scale.

    `at_lower` and `at_upper` are the inputs, as shares of the swing, at which the DC output crosses the
    lower and the upper slew threshold. A falling input is the rising edge mirrored, so its levels are one
    minus those of the rising input, in reverse order.
    """
    if inverting:
        return {"fall": (at_upper, at_lower), "rise": (1.0 - at_lower, 1.0 - at_upper)}
    return {"rise": (at_lower, at_upper), "fall": (1.0 - at_upper, 1.0 - at_lower)}


def checked_levels(drive, edge):
    levels = (drive.levels or {}).get(edge)
    try:
        start, end = (float(level) for level in levels)
    except (TypeError, ValueError):
        raise MeasureError(f"no input levels for the {edge} output edge, got {levels!r}") from None
    if not 0.0 < start < end < 1.0:
        raise MeasureError(f"input levels of the {edge} output edge must rise within the swing, got {levels!r}")
    return start, end


def quasi_static_transition(slew, levels, waveform=DRIVER):
    """Time the input edge takes between the two input levels of an output edge."""
    start, end = levels
    return (waveform.time(end) - waveform.time(start)) * slew


def edge_times(slew, load, vdd, drive, steps=STEPS, waveform=DRIVER):
    """Input edge length, expected transition and largest step of both output edges at one point, by output edge.

    The expected transition is the longer of the step-input one and the quasi-static one. A slow input
    into a small load drags the output along with it, far slower than a step would.
    """
    steps = step_count(steps)
    slew = positive("input slew", slew)
    ramp = slew * waveform.duration
    currents = drive.currents or {}
    missing = [edge for edge in EDGES if edge not in currents]
    if missing:
        raise MeasureError(f"no on current for the {' and '.join(missing)} output edge")
    found = {}
    for edge in EDGES:
        step_input = expected_transition(drive.output, load, vdd, currents[edge])
        quasi_static = quasi_static_transition(slew, checked_levels(drive, edge), waveform)
        lag = (drive.lag or {}).get(edge, 0.0)
        found[edge] = EdgeTime(ramp, max(step_input, quasi_static), steps, lag)
    return found


def step_cap(transitions, steps=STEPS):
    """tmax of a run that carries several output edges: the shortest expected transition over the step count.

    An input edge shorter than that gets its own finer steps from the breakpoints of its PWL wave, so a
    fast input does not force its step over a slow output.
    """
    steps = step_count(steps)
    if not transitions:
        raise MeasureError("no output edge to cap the step by")
    return min(positive("expected transition", item) for item in transitions) / steps


def pwl(points):
    """Times to 13 digits: edge points a fraction of a picosecond apart sit microseconds into a run."""
    return " ".join(f"{time:.12e} {level:.9g}" for time, level in points)


# DRIVE

@dataclass
class Drive:
    currents: dict        # A, output stage on current by output edge: pull-down for fall, pull-up for rise
    output: float         # F, output capacitance, mean of the high and the low output
    input: float          # F, input capacitance with the output held, mean of both levels
    levels: dict          # input shares at the DC output's 20 % and 80 % crossings by output edge, see edge_levels
    lag: dict = None      # s, a buffer's expected net1 transition by output edge; None for an inverter


def crossing(inputs, outputs, level, name="DC sweep"):
    """First input of a sweep at which the output crosses `level`, interpolated linearly."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or not np.all(np.isfinite(outputs)):
        raise MeasureError(f"{name}: expected one finite output per input")
    changes = np.flatnonzero(np.diff(np.sign(outputs - level)) != 0)
    if changes.size == 0:
        raise MeasureError(f"{name}: the output never crosses {level:.4g} V")
    index = changes[0]
    share = (level - outputs[index]) / (outputs[index + 1] - outputs[index])
    return float(inputs[index] + share * (inputs[index + 1] - inputs[index]))


def cell_drive(cell, corner, source="written"):
    """On currents at operating points, small-signal capacitances at each output level, and the DC transfer
    of a second instance of the cell."""
    vdd = corner.vdd
    pull_input = f"{vdd}" if inverting(cell) else "0"
    push_input = "0" if inverting(cell) else f"{vdd}"
    omega = 2 * math.pi * FREQUENCY
    sweep = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    control = "\n".join([
        f"alter vout dc = {vdd}", f"alter vin dc = {pull_input}", "op",
        "let ipull = abs(i(vout))", "print ipull",
        "alter vout dc = 0", f"alter vin dc = {push_input}", "op",
        "let ipush = abs(i(vout))", "print ipush",

        # each output at the level its input drives, so no DC current flows
        "alter vout acmag = 1",
        f"alter vout dc = {vdd}", sweep, f"let cout_high = abs(imag(i(vout))) / {omega:.12g}", "print cout_high",
        "alter vout dc = 0", f"alter vin dc = {pull_input}", sweep,
        f"let cout_low = abs(imag(i(vout))) / {omega:.12g}", "print cout_low",
        "alter vout acmag = 0", "alter vin acmag = 1", sweep,
        f"let cin_low = abs(imag(i(vin))) / {omega:.12g}", "print cin_low",
        f"alter vout dc = {vdd}", f"alter vin dc = {push_input}", sweep,
        f"let cin_high = abs(imag(i(vin))) / {omega:.12g}", "print cin_high",

        # transfer of the unloaded second instance
        f"dc vtin 0 {vdd} {vdd / TRANSFER_STEPS:.6g}", "wrdata transfer.txt v(tout)",
    ])
    deck = spice.fill("drive.sp", title=f"drive {cell.name} {corner.name}", models=spice.models(corner.section),
                      temp=corner.temp, subckt=subckt(cell, source), vdd=vdd, pins=pins(cell),
                      transfer=transfer_pins(cell), control=control)
    result = spice.run(deck, expect=["ipull", "ipush", "cout_high", "cout_low", "cin_high", "cin_low"],
                       tables=["transfer.txt"])
    values = result.values
    transfer = result.tables["transfer.txt"]
    if transfer.ndim != 2 or transfer.shape[1] != 2:
        raise MeasureError(f"{cell.name} {corner.name}: the DC transfer table has shape {transfer.shape}, "
                           "expected input and output columns")
    name = f"{cell.name} {corner.name} DC transfer"
    at_lower, at_upper = (crossing(transfer[:, 0], transfer[:, 1], level * vdd, name) / vdd
                          for level in (LOWER, UPPER))
    found = Drive({"fall": values["ipull"], "rise": values["ipush"]},
                  0.5 * (values["cout_high"] + values["cout_low"]), 0.5 * (values["cin_high"] + values["cin_low"]),
                  edge_levels(at_lower, at_upper, inverting(cell)))
    for edge, current in found.currents.items():
        positive(f"{cell.name} {corner.name} {edge} on current", current)
    positive(f"{cell.name} {corner.name} output capacitance", found.output)
    positive(f"{cell.name} {corner.name} input capacitance", found.input)
    for edge in EDGES:
        checked_levels(found, edge)
    if len(cell.stages) == 2:
        found.lag = stage_lag(cell, corner)
    return found


def stage_cell(cell, number):
    """One stage of a cell as an inverter cell of its own, written from the devices read."""
    stage = cell.stages[number]
    directions = {stage.input: "input", stage.output: "output", "VDD": "inout", "VSS": "inout"}
    found = netlist.Cell(f"{cell.name}_stage{number + 1}", [stage.output, stage.input, "VDD", "VSS"], directions,
                         [stage.nmos, stage.pmos])
    found.stages = [stage]
    return found


def stage_lag(cell, corner):
    """Expected transition of a buffer's net1 by output edge: the first stage's output capacitance and the
    second stage's input capacitance over the first stage's on current. net1 falls as the output rises."""
    first = cell_drive(stage_cell(cell, 0), corner, "written")
    second = cell_drive(stage_cell(cell, 1), corner, "written")
    return {edge: expected_transition(first.output, second.input, corner.vdd, first.currents[other])
            for edge, other in zip(EDGES, EDGES[::-1])}


# PULSE DECK

def edge_wave(start, slew, low, high, steps, waveform):
    wave = [(0.0, low)] + waveform.wave(start, slew, low, high, steps)
    if 2 * len(wave) > ALTER_VALUES:
        raise MeasureError(f"{steps} steps over the {waveform.name} edge need {2 * len(wave)} numbers in one "
                           f"alter, ngspice takes at most {ALTER_VALUES}")
    return wave


def pulse_control(points, vdd, drive, edges, steps=STEPS, waveform=DRIVER):
    """One tran per point; `edges` names the output edges of the rising and the falling input.

    The rising edge is VIN's and the falling one VFALL's, in series, because ngspice takes at most
    ALTER_VALUES numbers in one alter and a pulse of both edges would need twice as many.
    """
    steps = step_count(steps)
    lines = []
    for index, (slew, load) in enumerate(points):
        times = edge_times(slew, load, vdd, drive, steps, waveform)
        first, second = times[edges[0]], times[edges[1]]
        start = first.ramp
        back = start + first.settle
        stop = back + second.settle
        rising = edge_wave(start, slew, 0.0, vdd, steps, waveform)
        falling = edge_wave(back, slew, 0.0, -vdd, steps, waveform)
        cap = step_cap(first.transitions + second.transitions, steps)
        lines += [f"alter @vin[pwl] = [ {pwl(rising)} ]", f"alter @vfall[pwl] = [ {pwl(falling)} ]",
                  f"alter cl = {load:.6e}", f"tran {min(first.step, second.step):.4e} {stop:.12e} 0 {cap:.4e}"]
        lines += timing_lines(edges[0], start, index, vdd) + charge_lines("rise", start, index, first, slew, waveform)
        lines += timing_lines(edges[1], back, index, vdd) + charge_lines("fall", back, index, second, slew, waveform)
    return "\n".join(lines)


def timing_control(points, vdd, drive, edges, steps=STEPS, waveform=DRIVER):
    """One tran per input edge of each point, from the DC operating point with the input at rest and with the
    cap of its own output edge; `edges` names the output edges of the rising and the falling input.

    The runs measure timing alone, so each ends WINDOW expected transitions after its input edge instead of
    letting the output settle. On inv_1's lattice at the twelve typ corners the output crossed its last
    threshold at most 1.1 expected transitions after the input edge had ended.
    """
    steps = step_count(steps)
    lines = []
    for index, (slew, load) in enumerate(points):
        times = edge_times(slew, load, vdd, drive, steps, waveform)
        lines.append(f"alter cl = {load:.6e}")
        for edge, (low, high) in zip(edges, ((0.0, vdd), (vdd, 0.0))):
            time = times[edge]
            begin = LEAD * time.transition
            stop = begin + time.ramp + WINDOW * (time.transition + time.lag)
            wave = edge_wave(begin, slew, low, high, steps, waveform)
            lines += [f"alter @vin[pwl] = [ {pwl(wave)} ]",
                      f"tran {time.step:.4e} {stop:.12e} 0 {step_cap(time.transitions, steps):.4e}"]
            lines += timing_lines(edge, begin, index, vdd)
    return "\n".join(lines)


def timing_lines(edge, begin, index, vdd):
    """Measures of one output edge that starts with the input edge at `begin`."""
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    early, late = (high, low) if edge == "fall" else (low, high)
    return [
        f"meas tran o50_{edge}_{index} when v(out)={half} {edge}=1 from={begin:.12e}",
        f"meas tran o1_{edge}_{index} when v(out)={early} {edge}=1 from={begin:.12e}",
        f"meas tran o2_{edge}_{index} when v(out)={late} {edge}=1 from={begin:.12e}",
        f"let tout50_{edge}_{index} = o50_{edge}_{index} - {begin:.12e}",
        f"let slew_{edge}_{index} = o2_{edge}_{index} - o1_{edge}_{index}",
        f"print tout50_{edge}_{index} slew_{edge}_{index}",
    ]


def charge_lines(sense, begin, index, time, slew, waveform):
    """Input charge of the input edge of `sense` that starts at `begin`: until the output settles, in flight, and
    until each of the input's PIN_LEVELS crossings."""
    lines = [
        f"meas tran q_{sense}_{index} integ i(vin) from={begin:.12e} to={begin + time.settle:.12e}",
        f"meas tran qf_{sense}_{index} integ i(vin) from={begin:.12e} to={begin + time.ramp:.12e}",
    ]
    for level in PIN_LEVELS:
        at = begin + slew * waveform.time(level)
        lines.append(f"meas tran qi{round(100 * level)}_{sense}_{index} integ i(vin) from={begin:.12e} to={at:.12e}")
    return lines


def pin_load(charges, vdd):
    """The largest load that a driver of the pin sees on one input edge, F: the input charge over the input's swing
    until its 50 % crossing (the driver's delay) and between its 20 % and 80 % crossings (its transition).
    `charges` are the charges until the PIN_LEVELS crossings, C.

    The charge that flows after the input edge, Miller charge into a slow output and gate leakage at low supplies,
    moves no table of the driver, so it is left out."""
    try:
        values = [float(value) for value in (*charges, vdd)]
    except (TypeError, ValueError):
        values = []
    if len(values) != len(PIN_LEVELS) + 1 or not all(math.isfinite(value) for value in values) or not vdd > 0:
        raise MeasureError(f"no pin load from charges {charges!r} C at {vdd!r} V")
    lower, middle, upper = values[:3]
    loads = (abs(middle) / (0.5 * vdd), abs(upper - lower) / ((UPPER - LOWER) * vdd))
    if not all(load > 0 for load in loads):
        raise MeasureError(f"no pin load from charges {charges!r} C at {vdd!r} V")
    return max(loads)


def pin_capacitances(points):
    """The written input capacitance by input edge, {"rise": F, "fall": F}: the largest pin load of the runs."""
    found = {}
    for sense in EDGES:
        loads = [point.pin.get(sense) if isinstance(point.pin, dict) else None for point in points]
        if not loads or not all(isinstance(load, float) and math.isfinite(load) and load > 0 for load in loads):
            raise MeasureError(f"no pin capacitance of the {sense} input from pin loads {loads!r}")
        found[sense] = max(loads)
    return found


def check_points(points):
    if not points:
        raise MeasureError("no points to simulate")
    for slew, load in points:
        if not (slew > 0 and load >= 0 and math.isfinite(slew) and math.isfinite(load)):
            raise MeasureError(f"bad point (slew {slew}, load {load})")


def read_points(values, points, vdd, waveform=DRIVER, charges=True):
    results = []
    for index, (slew, load) in enumerate(points):
        middle = slew * waveform.middle
        edges = {}
        for edge in EDGES:
            tout50 = values[f"tout50_{edge}_{index}"]
            edges[edge] = Edge(tout50, tout50 - middle, values[f"slew_{edge}_{index}"])
        capacitance = in_flight = pin = None
        if charges:
            capacitance = 0.5 * (abs(values[f"q_rise_{index}"]) + abs(values[f"q_fall_{index}"])) / vdd
            in_flight = 0.5 * (abs(values[f"qf_rise_{index}"]) + abs(values[f"qf_fall_{index}"])) / vdd
            pin = {sense: pin_load([values[f"qi{round(100 * level)}_{sense}_{index}"] for level in PIN_LEVELS], vdd)
                   for sense in EDGES}
        results.append(Point(slew, load, edges["rise"], edges["fall"], capacitance, in_flight, pin))
    return results


def expected_values(count, charges=True):
    names = ("tout50", "slew", "q", "qf", "qi20", "qi50", "qi80") if charges else ("tout50", "slew")
    return [f"{name}_{edge}_{index}" for index in range(count) for edge in EDGES for name in names]


def pulse_points(cell, corner, points, netlist="written", steps=STEPS, waveform=DRIVER, charges=True):
    """Both edges at each (slew, load) point, all points in one ngspice process, `steps` per edge and transition.

    Without charges the runs measure timing alone (timing_control), as the gates need.
    """
    check_points(points)
    steps = step_count(steps)
    found = cell_drive(cell, corner, netlist)
    edges = ("fall", "rise") if inverting(cell) else ("rise", "fall")
    if charges:
        control = pulse_control(points, corner.vdd, found, edges, steps, waveform)
        title = f"pulse {cell.name} {corner.name} {len(points)} points"
    else:
        control = timing_control(points, corner.vdd, found, edges, steps, waveform)
        title = f"timing {cell.name} {corner.name} {len(points)} points"
    deck = spice.fill("pulse.sp", title=title, models=spice.models(corner.section), temp=corner.temp,
                      subckt=subckt(cell, netlist), vdd=corner.vdd, pins=pins(cell), control=control)
    values = spice.run(deck, expect=expected_values(len(points), charges)).values
    return read_points(values, points, corner.vdd, waveform, charges)
