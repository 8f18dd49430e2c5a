import json
import sys
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from .. import calibrate, device, fit, measure, model, netlist, solver, spice
from ..edge import DRIVER, LOWER, UPPER


class PlaybackError(Exception):
    pass


@dataclass
class Result:
    slew: float               # s, input 20 % to 80 %
    load: float               # F
    playback: measure.Point
    transistor: measure.Point

    def error(self, edge, figure="delay"):
        played = getattr(getattr(self.playback, edge), figure)
        simulated = getattr(getattr(self.transistor, edge), figure)
        return played / simulated - 1.0


def coupling(params, vdd):
    """Gate-drain coupling per width over the swing, equation (11): linear above threshold, off below."""
    vth = float(device.threshold(params, vdd))
    if vth >= vdd:
        return params.cm_off
    vth = max(vth, 0.0)
    return (params.cm_lin * (vdd - vth) + params.cm_off * vth) / vdd


def _arguments(params, width):
    names = ("w", "i0", "sn", "vt0", "eta", "al", "ks", "kl", "lm")
    values = (width, params.i0, params.n, params.vth0, params.eta, params.alpha, params.ksat, params.klin, params.lam)
    return " ".join(f"{name}={value:.8g}" for name, value in zip(names, values))


# The playback deck takes the calibration's step rule: against four times as many steps it moved Tout50 by
# at most 0.008 % and the transition by 0.027 % (24 points at typ_1p20V_m40C and at typ_0p20V_25C), and
# its B sources made the finer deck take 18 to 32 CPU-s against 5 to 10. The solver is held to 5 % and 1 %.
PLAYBACK_STEPS = measure.STEPS


def control(corner, points, drive, edges, steps=PLAYBACK_STEPS, waveform=DRIVER):
    """Both edges at each point, rising input first, measured as the gates' measure.pulse_points does the cell;
    `edges` names the output edges of the rising and the falling input."""
    return measure.timing_control(points, corner.vdd, drive, edges, steps, waveform)


def transfer_levels(inverter, vdd):
    """Input levels of each output edge at its 20 % and 80 % DC crossings, on the rising input edge's scale.

    They come from the DC balance of the same equations that the deck's B sources carry, so the playback
    needs no DC run of its own. The model works in each edge's driver frame, in which a falling input is
    already the rising edge mirrored.
    """
    return {edge: tuple(model.dc_input(inverter, vdd, edge, swing) / vdd for swing in model.TRANSITION_SWINGS)
            for edge in measure.EDGES}


def stage_models(cell, params):
    """The solver's inverter of each stage, capacitances as the cell draws them."""
    for stage in cell.stages:
        for transistor in (stage.nmos, stage.pmos):
            key = netlist.geometry(transistor)
            if key not in params:
                raise PlaybackError(f"{cell.name}: no fitted parameters for {key}")
    found = calibrate.inverter(cell, params)
    return [found.first, found.second] if isinstance(found, model.Buffer) else [found]


def network(stages, vdd):
    """The stages' B-source devices and capacitances, from `in` to `out`, as the own solver holds them.

    A later stage's gates load the node before it less their coupling, which sits between the two nodes.
    The output's own side of the coupling is the drain ramp's figure, so a capacitor of the difference
    (negative where the gate side is larger) sits from each stage's output to ground.
    """
    lines, node = [], "in"
    for number, stage in enumerate(stages, 1):
        suffix = "" if len(stages) == 1 else str(number)
        output = "out" if number == len(stages) else f"net{number}"
        nmos, pmos = stage.nmos, stage.pmos
        cm = coupling(nmos, vdd) * stage.wn + coupling(pmos, vdd) * stage.wp
        gate = nmos.cg * stage.wn + pmos.cg * stage.wp
        if number > 1:
            gate -= cm
            if gate < 0.0:
                raise PlaybackError(f"stage {number}: gate capacitance less than its coupling")
        lines += [f"XN{suffix} {output} 0 {node} 0 joined {_arguments(nmos, stage.wn)}",
                  f"XP{suffix} vdd {output} vdd {node} joined {_arguments(pmos, stage.wp)}",
                  f"CG{suffix} {node} 0 {gate:.6e}",
                  f"CM{suffix} {node} {output} {cm:.6e}",
                  f"CD{suffix} {output} 0 {nmos.cm_drain * stage.wn + pmos.cm_drain * stage.wp - cm:.6e}",
                  f"CJ{suffix} {output} 0 {nmos.cj * stage.wn + pmos.cj * stage.wp:.6e}"]
        node = output
    return "\n".join(lines)


def chain_levels(stages, vdd):
    """Input levels of each output edge at its 20 % and 80 % DC crossings, through every stage in turn."""
    inputs = np.linspace(0.0, vdd, measure.TRANSFER_STEPS + 1)
    levels = inputs
    for stage in stages:
        pair = solver._chain_stage(stage)
        levels = np.array([solver._level(pair, vdd, level) for level in levels])
    at_lower, at_upper = (measure.crossing(inputs, levels, share * vdd, "playback DC transfer") / vdd
                          for share in (LOWER, UPPER))
    return measure.edge_levels(at_lower, at_upper, len(stages) % 2 == 1)


def deck(cell, corner, points, params, waveform=DRIVER):
    stages = stage_models(cell, params)
    vdd = corner.vdd
    last = stages[-1]
    nmos, pmos, width_n, width_p = last.nmos, last.pmos, last.wn, last.wp
    own = nmos.cj * width_n + pmos.cj * width_p + nmos.cm_drain * width_n + pmos.cm_drain * width_p
    first = stages[0]
    gate = first.nmos.cg * first.wn + first.pmos.cg * first.wp
    currents = {"fall": float(device.current(nmos, width_n, vdd, vdd)),
                "rise": float(device.current(pmos, width_p, vdd, vdd))}
    levels = transfer_levels(last, vdd) if len(stages) == 1 else chain_levels(stages, vdd)
    drive = measure.Drive(currents, own, gate, levels)
    if len(stages) == 2:
        first, second = stages
        net1 = (first.nmos.cj * first.wn + first.pmos.cj * first.wp + first.nmos.cm_drain * first.wn
                + first.pmos.cm_drain * first.wp + second.nmos.cg * second.wn + second.pmos.cg * second.wp)
        pulls = {"rise": float(device.current(first.nmos, first.wn, vdd, vdd)),
                 "fall": float(device.current(first.pmos, first.wp, vdd, vdd))}
        drive.lag = {edge: net1 * vdd / pulls[edge] for edge in measure.EDGES}
    return spice.fill(
        "playback.sp",
        title=f"playback {cell.name} {corner.name} {len(points)} points",
        temp=corner.temp,
        ut=f"{nmos.ut:.8g}",
        smoothing=f"{device.SMOOTHING:g}",
        knee=f"{device.KNEE:g}",
        vdd=vdd,
        network=network(stages, vdd),
        control=control(corner, points, drive, ("fall", "rise") if len(stages) == 1 else ("rise", "fall"),
                        waveform=waveform),
    )


def playback_points(cell, corner, points, params, waveform=DRIVER):
    """Both edges at each (slew, load) point, played back on the fitted equations in one ngspice process."""
    if not points:
        raise PlaybackError("no points to play back")
    text = deck(cell, corner, points, params, waveform)
    values = spice.run(text, expect=measure.expected_values(len(points), charges=False)).values
    return measure.read_points(values, points, corner.vdd, waveform, charges=False)


def playback(cell, corner, points, params=None, waveform=DRIVER):
    """Playback delay against the kit netlist's delay at the same points."""
    if params is None:
        params = fit.cell_params(cell, corner)
    played = playback_points(cell, corner, points, params, waveform)
    simulated = measure.pulse_points(cell, corner, points, netlist="kit", steps=measure.GATE_STEPS, waveform=waveform,
                                     charges=False)
    return [Result(slew, load, first, second) for (slew, load), first, second in zip(points, played, simulated)]


def figures(results):
    """Median and worst absolute error of the delay, Tout50 and transition, both edges.

    Tout50 is reported beside the delay, because near the sign change of a low-supply delay a
    small error in Tout50 is a large part of the delay.
    """
    found = {}
    for figure in ("delay", "tout50", "transition"):
        errors = np.array([abs(item.error(edge, figure)) for item in results for edge in ("rise", "fall")])
        if errors.size == 0 or not np.all(np.isfinite(errors)):
            raise PlaybackError(f"no finite {figure} errors to report")
        found[figure] = {"median": float(np.median(errors)), "worst": float(errors.max())}
    return found


def report(results):
    lines = ["slew ps     load fF   rise delay pb / tr ps   error  rise tran error  "
             "fall delay pb / tr ps   error  fall tran error"]
    for item in results:
        row = [f"{item.slew * 1e12:11.4g}", f"{item.load * 1e15:7.2f}"]
        for edge in ("rise", "fall"):
            row += [f"{getattr(item.playback, edge).delay * 1e12:11.4g} / {getattr(item.transistor, edge).delay * 1e12:<9.4g}",
                    f"{item.error(edge) * 100:+6.1f} %", f"{item.error(edge, 'transition') * 100:+9.1f} %"]
        lines.append("  ".join(row))
    for figure, values in figures(results).items():
        lines.append(f"{figure} error: median {values['median'] * 100:.1f} %, worst {values['worst'] * 100:.1f} %")
    return "\n".join(lines)


def reference_points(corner, cell_name):
    """The eight calibration lattice points and sixteen drawn by the unseen generator, on the cell's index."""
    from .. import calibrate
    from ..flow import corner_index
    from .unseen import generate

    index = corner_index(corner.name, cell_name=cell_name)
    grid = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]))
    return grid.points + generate(corner, index.slews, index.loads)


def read_points(path):
    try:
        points = [(float(slew), float(load)) for slew, load in json.loads(Path(path).read_text())["points"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlaybackError(f"{path}: cannot read the points ({error})") from None
    if not points:
        raise PlaybackError(f"{path}: no points")
    return points


def main(argv=None):
    import argparse

    from .. import kit, liberty, netlist
    from ..flow import library_path
    from .unseen import gate_points

    parser = argparse.ArgumentParser(prog="python -m niscale.checks.playback")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--reference", action="store_true",
                        help="the lattice and sixteen drawn points instead of the unseen points")
    parser.add_argument("--points", help="a JSON file of the points to play back")
    args = parser.parse_args(argv)
    corner = kit.corner(args.corner)
    out = kit.ROOT / "build" / "checks"
    out.mkdir(parents=True, exist_ok=True)
    waveform = DRIVER
    if args.points or args.reference:
        names = args.cell or ["sg13g2_inv_1"]
        points = read_points(args.points) if args.points else None
        if points is not None:
            (out / f"playback_points_{corner.name}.json").write_text(json.dumps({"points": points}) + "\n")
        where = f"points of {args.points}" if args.points else "the calibration lattice and sixteen drawn points"
    else:
        path = args.lib or library_path(corner)
        library = liberty.read_library(path)
        waveform = liberty.read_edge(path)
        names = args.cell or sorted(library)
        where = "the unseen points"
    lines = [f"Playback of the fitted device equations against the kit netlist at {corner.name}, at {where} "
             "(the device fit's error, a reported figure)"]
    summary = {}
    for name in names:
        cell = netlist.read_cell(name)
        if args.points or args.reference:
            cell_points = points if points is not None else reference_points(corner, name)
        else:
            cell_points = gate_points(corner.name, name, library[name].arcs[0].cell_rise)[0]
        results = playback(cell, corner, cell_points, waveform=waveform)
        summary[name] = figures(results)
        lines += ["", name, report(results)]
    text = "\n".join(lines)
    suffix = "_reference" if (args.points or args.reference) else ""
    (out / f"playback_{corner.name}{suffix}.txt").write_text(text + "\n")
    (out / f"playback_{corner.name}{suffix}.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
