import math
from dataclasses import dataclass

from . import netlist, spice

SLEW_SPAN = 0.6           # 20 % to 80 % of a straight ramp
SETTLE = 30.0             # output time constants allowed after the ramp
STEPS = 40                # steps per ramp and per output time constant
SELF_LOAD = 10e-15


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
    capacitance: float    # F, input charge over swing, mean of both edges


def subckt(cell, source):
    if source == "kit":
        return netlist.kit_subckt(cell.name)
    if source == "written":
        return netlist.write_subckt(cell)
    raise ValueError(f"netlist source must be 'kit' or 'written', not {source!r}")


def pins(cell):
    names = {cell.inputs[0]: "in", cell.outputs[0]: "out", "VDD": "vdd", "VSS": "vss"}
    return " ".join(names[port] for port in cell.ports) + " " + cell.name


def inverting(cell):
    return len(cell.stages) % 2 == 1


def drive_current(cell, corner, source="written"):
    """Weakest on-current of the output stage, for the time scale of a run's window."""
    pull_input = f"{corner.vdd}" if inverting(cell) else "0"
    push_input = "0" if inverting(cell) else f"{corner.vdd}"
    control = "\n".join([
        f"alter vout dc = {corner.vdd}", f"alter vin dc = {pull_input}", "op",
        "let ipull = abs(i(vout))", "print ipull",
        "alter vout dc = 0", f"alter vin dc = {push_input}", "op",
        "let ipush = abs(i(vout))", "print ipush",
    ])
    deck = spice.fill("drive.sp", title=f"drive {cell.name} {corner.name}", models=spice.models(corner.section),
                      temp=corner.temp, subckt=subckt(cell, source), vdd=corner.vdd, pins=pins(cell), control=control)
    values = spice.run(deck, expect=["ipull", "ipush"]).values
    return min(values["ipull"], values["ipush"])


def window(slew, load, vdd, current):
    ramp = slew / SLEW_SPAN
    tau = (load + SELF_LOAD) * vdd / current
    return ramp, tau


def pulse_control(cell, corner, points, current):
    vdd = corner.vdd
    first, second = ("fall", "rise") if inverting(cell) else ("rise", "fall")
    lines = []
    for index, (slew, load) in enumerate(points):
        ramp, tau = window(slew, load, vdd, current)
        settle = ramp + SETTLE * tau
        start = ramp
        back = start + settle
        stop = back + settle
        step = min(ramp, tau) / STEPS
        wave = f"0 0 {start:.6e} 0 {start + ramp:.6e} {vdd} {back:.6e} {vdd} {back + ramp:.6e} 0"
        lines += [f"alter @vin[pwl] = [ {wave} ]", f"alter cl = {load:.6e}",
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"]
        lines += edge_lines(first, start, "rise", index, vdd, settle)
        lines += edge_lines(second, back, "fall", index, vdd, settle)
    return "\n".join(lines), (first, second)


def edge_lines(edge, begin, sense, index, vdd, settle):
    """Measures of one output edge that starts with the input ramp at `begin`; `sense` is the input's."""
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    early, late = (high, low) if edge == "fall" else (low, high)
    return [
        f"meas tran o50_{edge}_{index} when v(out)={half} {edge}=1 from={begin:.6e}",
        f"meas tran o1_{edge}_{index} when v(out)={early} {edge}=1 from={begin:.6e}",
        f"meas tran o2_{edge}_{index} when v(out)={late} {edge}=1 from={begin:.6e}",
        f"let tout50_{edge}_{index} = o50_{edge}_{index} - {begin:.6e}",
        f"let slew_{edge}_{index} = o2_{edge}_{index} - o1_{edge}_{index}",
        f"print tout50_{edge}_{index} slew_{edge}_{index}",
        f"meas tran q_{sense}_{index} integ i(vin) from={begin:.6e} to={begin + settle:.6e}",
    ]


def pulse_points(cell, corner, points, netlist="written"):
    """Both edges at each (slew, load) point, all points in one ngspice process."""
    if not points:
        raise ValueError("no points to simulate")
    for slew, load in points:
        if not (slew > 0 and load >= 0 and math.isfinite(slew) and math.isfinite(load)):
            raise ValueError(f"bad point (slew {slew}, load {load})")
    current = drive_current(cell, corner, netlist)
    control, _ = pulse_control(cell, corner, points, current)
    deck = spice.fill("pulse.sp", title=f"pulse {cell.name} {corner.name} {len(points)} points",
                      models=spice.models(corner.section), temp=corner.temp, subckt=subckt(cell, netlist),
                      vdd=corner.vdd, pins=pins(cell), control=control)
    expect = []
    for index in range(len(points)):
        for edge in ("rise", "fall"):
            expect += [f"tout50_{edge}_{index}", f"slew_{edge}_{index}", f"q_{edge}_{index}"]
    values = spice.run(deck, expect=expect).values
    results = []
    for index, (slew, load) in enumerate(points):
        ramp = slew / SLEW_SPAN
        edges = {}
        for edge in ("rise", "fall"):
            tout50 = values[f"tout50_{edge}_{index}"]
            edges[edge] = Edge(tout50, tout50 - ramp / 2, values[f"slew_{edge}_{index}"])
        charge = 0.5 * (abs(values[f"q_rise_{index}"]) + abs(values[f"q_fall_{index}"]))
        results.append(Point(slew, load, edges["rise"], edges["fall"], charge / corner.vdd))
    return results
