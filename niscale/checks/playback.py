import json
import sys
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from .. import calibrate, device, fit, measure, model, netlist, spice
from ..edge import DRIVER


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


def stage_params(cell, params):
    if len(cell.stages) != 1:
        raise PlaybackError(f"{cell.name}: playback covers one inverter stage, this cell has {len(cell.stages)}")
    stage = cell.stages[0]
    for transistor in (stage.nmos, stage.pmos):
        key = netlist.geometry(transistor)
        if key not in params:
            raise PlaybackError(f"{cell.name}: no fitted parameters for {key}")

    # the solver's own devices, capacitances as the cell draws them
    inverter = calibrate.inverter(cell, params)
    return [(inverter.nmos, inverter.wn), (inverter.pmos, inverter.wp)]


# The playback deck takes the calibration's step rule: against four times as many steps it moved Tout50 by
# at most 0.008 % and the transition by 0.027 % (24 points at typ_1p20V_m40C and at typ_0p20V_25C), and
# its B sources made the finer deck take 18 to 32 CPU-s against 5 to 10. The solver is held to 5 % and 1 %.
PLAYBACK_STEPS = measure.STEPS


def control(corner, points, drive, steps=PLAYBACK_STEPS, waveform=DRIVER):
    """Both edges at each point, rising input first, measured as the gates' measure.pulse_points does the cell."""
    return measure.timing_control(points, corner.vdd, drive, ("fall", "rise"), steps, waveform)


def transfer_levels(inverter, vdd):
    """Input levels of each output edge at its 20 % and 80 % DC crossings, on the rising input edge's scale.

    They come from the DC balance of the same equations that the deck's B sources carry, so the playback
    needs no DC run of its own. The model works in each edge's driver frame, in which a falling input is
    already the rising edge mirrored.
    """
    return {edge: tuple(model.dc_input(inverter, vdd, edge, swing) / vdd for swing in model.TRANSITION_SWINGS)
            for edge in measure.EDGES}


def deck(cell, corner, points, params, waveform=DRIVER):
    (nmos, width_n), (pmos, width_p) = stage_params(cell, params)
    vdd = corner.vdd
    junction = nmos.cj * width_n + pmos.cj * width_p
    cm = coupling(nmos, vdd) * width_n + coupling(pmos, vdd) * width_p
    gate = nmos.cg * width_n + pmos.cg * width_p
    currents = {"fall": float(device.current(nmos, width_n, vdd, vdd)),
                "rise": float(device.current(pmos, width_p, vdd, vdd))}
    levels = transfer_levels(model.Inverter(nmos, pmos, width_n, width_p), vdd)
    return spice.fill(
        "playback.sp",
        title=f"playback {cell.name} {corner.name} {len(points)} points",
        temp=corner.temp,
        ut=f"{nmos.ut:.8g}",
        smoothing=f"{device.SMOOTHING:g}",
        knee=f"{device.KNEE:g}",
        vdd=vdd,
        nmos=_arguments(nmos, width_n),
        pmos=_arguments(pmos, width_p),
        gate=f"{gate:.6e}",
        coupling=f"{cm:.6e}",
        junction=f"{junction:.6e}",
        control=control(corner, points, measure.Drive(currents, junction + cm, gate, levels), waveform=waveform),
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
