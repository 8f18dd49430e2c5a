import sys
from dataclasses import dataclass

import numpy as np

from .. import device, fit, measure, spice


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
    values = (width, params.i0, params.n, params.vth0, params.eta, params.alpha, params.ksat, params.klin, params.lam)
    return ", ".join(f"{value:.8g}" for value in values)


def stage_params(cell, params):
    if len(cell.stages) != 1:
        raise PlaybackError(f"{cell.name}: playback covers one inverter stage, this cell has {len(cell.stages)}")
    stage = cell.stages[0]
    found = []
    for transistor in (stage.nmos, stage.pmos):
        key = (transistor.kind, round(transistor.finger_width, 12), round(transistor.l, 12))
        if key not in params:
            raise PlaybackError(f"{cell.name}: no fitted parameters for {key}")
        found.append((params[key], transistor.w))
    return found


def control(corner, points, drive, steps=measure.GATE_STEPS):
    """Pulse at each point, rising input first, measured and stepped as measure.pulse_points does the cell."""
    return measure.pulse_control(points, corner.vdd, drive, ("fall", "rise"), steps)


def deck(cell, corner, points, params):
    (nmos, width_n), (pmos, width_p) = stage_params(cell, params)
    vdd = corner.vdd
    junction = nmos.cj * width_n + pmos.cj * width_p
    cm = coupling(nmos, vdd) * width_n + coupling(pmos, vdd) * width_p
    gate = nmos.cg * width_n + pmos.cg * width_p
    currents = {"fall": float(device.current(nmos, width_n, vdd, vdd)),
                "rise": float(device.current(pmos, width_p, vdd, vdd))}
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
        control=control(corner, points, measure.Drive(currents, junction + cm, gate)),
    )


def playback_points(cell, corner, points, params):
    """Both edges at each (slew, load) point, played back on the fitted equations in one ngspice process."""
    if not points:
        raise PlaybackError("no points to play back")
    text = deck(cell, corner, points, params)
    values = spice.run(text, expect=measure.expected_values(len(points))).values
    return measure.read_points(values, points, corner.vdd)


def playback(cell, corner, points, params=None):
    """Playback delay against the kit netlist's delay at the same points."""
    if params is None:
        params = fit.cell_params(cell, corner)
    played = playback_points(cell, corner, points, params)
    simulated = measure.pulse_points(cell, corner, points, netlist="kit", steps=measure.GATE_STEPS)
    return [Result(slew, load, first, second) for (slew, load), first, second in zip(points, played, simulated)]


def report(results):
    lines = ["slew ps  load fF  rise pb ps  rise tr ps  error %  fall pb ps  fall tr ps  error %"]
    for item in results:
        row = [f"{item.slew * 1e12:7.1f}", f"{item.load * 1e15:7.2f}"]
        for edge in ("rise", "fall"):
            row += [f"{getattr(item.playback, edge).delay * 1e12:10.2f}",
                    f"{getattr(item.transistor, edge).delay * 1e12:10.2f}",
                    f"{item.error(edge) * 100:7.1f}"]
        lines.append("  ".join(row))
    errors = np.array([abs(item.error(edge)) for item in results for edge in ("rise", "fall")])
    lines.append(f"delay error: median {np.median(errors) * 100:.1f} %, worst {errors.max() * 100:.1f} %")
    return "\n".join(lines)


def main(argv=None):
    import argparse

    from .. import kit, liberty, netlist
    from ..flow import corner_index, library_path
    from .unseen import read_cases

    parser = argparse.ArgumentParser(prog="python -m niscale.checks.playback")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib")
    args = parser.parse_args(argv)
    corner = kit.corner(args.corner)
    path = args.lib or library_path(corner)
    lines = [f"Playback of the fitted device equations against the kit netlist at {corner.name}, "
             "at the unseen points (a reported figure, no bound until the own solver exists)"]
    index = corner_index(corner.name)
    for name in sorted(liberty.read_library(path)):
        cell = netlist.read_cell(name)
        results = playback(cell, corner, read_cases(corner.name, name, index))
        lines += ["", name, report(results)]
    text = "\n".join(lines)
    out = kit.ROOT / "build" / "checks" / f"playback_{corner.name}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
