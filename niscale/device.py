import json
from dataclasses import asdict, dataclass, field, fields
from types import SimpleNamespace

import numpy as np

from .kit import thermal_voltage


@dataclass
class DeviceParams:
    """Fitted parameters of one device flavour at one process and temperature.

    Currents and capacitances are per metre of total width. Voltages are magnitudes, so a PMOS
    is described with Vsg, Vsd and a positive threshold.
    """
    kind: str                 # n or p
    process: str
    temp: float
    l: float                  # drawn length, m
    finger_width: float       # m
    i0: float                 # A/m, equations (2a) and (3)
    n: float                  # subthreshold slope factor
    vth0: float               # V, equation (4)
    eta: float                # DIBL, V/V
    alpha: float              # velocity saturation index
    ksat: float               # A/m/V^alpha
    klin: float               # A/m/V^(alpha/2)/V
    lam: float                # 1/V
    cg: float = 0.0           # gate charge over swing, F/m
    cm_off: float = 0.0       # gate-drain coupling, off, F/m
    cm_lin: float = 0.0       # gate-drain coupling, linear, F/m
    cj: float = 0.0           # drain junction charge over swing, F/m
    cm_drain: float = 0.0     # gate-drain coupling as a drain ramp sees it with the gate off, F/m
    source: dict = field(default_factory=dict)

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown device parameter(s): {', '.join(sorted(unknown))}")
        return cls(**data)


# FORM OF THE JOIN
SMOOTHING = 3.0           # overdrive softplus width, in units of n·Ut
KNEE = 2.0                # order of the smooth minimum of (2b) and (2c)
FORM = f"logistic join, softplus overdrive {SMOOTHING:g} n Ut, knee order {KNEE:g}"


def threshold(params, vds):
    """Equation (4)."""
    return params.vth0 - params.eta * np.asarray(vds, dtype=float)


def isub(params, width, vds):
    """Equation (3)."""
    return params.i0 * width * (1.0 - np.exp(-np.asarray(vds, dtype=float) / params.ut))


def softplus(x):
    return np.maximum(x, 0.0) + np.log1p(np.exp(-np.abs(x)))


def logistic(x):
    return np.exp(-softplus(-x))


def _parts(params, width, vgs, vds):
    """The terms of the joined current, shared by `current` and `current_slope`."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    slope = params.n * params.ut
    vov = vgs - threshold(params, vds)
    width_smoothing = SMOOTHING * slope
    drive = width_smoothing * softplus(vov / width_smoothing)
    half = np.power(drive, params.alpha / 2.0)
    full = np.power(drive, params.alpha)
    linear = params.klin * width * half * vds
    saturated = params.ksat * width * full * (1.0 + params.lam * vds)
    norm = np.power(np.abs(linear) ** KNEE + saturated ** KNEE, 1.0 / KNEE)
    strong = linear * saturated / norm
    return SimpleNamespace(vds=vds, vov=vov, slope=slope, width_smoothing=width_smoothing, drive=drive,
                           half=half, full=full, linear=linear, saturated=saturated, norm=norm, strong=strong,
                           sub=isub(params, width, vds), gate=logistic(vov / slope))


def current(params, width, vgs, vds):
    """Drain current magnitude of equations (2) to (4), joined smoothly at threshold.

    Isub and the strong-inversion current share one logistic factor in vov/(n·Ut), and the overdrive
    of (2b) and (2c) is a softplus of width SMOOTHING·n·Ut, so the current and its slope are continuous
    at Vth. Well below threshold this is (2a); well above it, (2b) or (2c), whichever is smaller, with a
    smooth minimum of order KNEE at Vdsat. The piecewise form missed the kit's devices by up to 86 % in
    moderate inversion at small Vds.
    """
    parts = _parts(params, width, vgs, vds)
    return parts.gate * (parts.sub + parts.strong)


def current_slope(params, width, vgs, vds):
    """The current of `current` and its derivative in Vds, together.

    The parameters may be arrays that broadcast with the biases, which is how the solver runs
    both devices of both edges in one call.
    """
    parts = _parts(params, width, vgs, vds)
    vds = parts.vds
    drive_slope = logistic(parts.vov / parts.width_smoothing) * params.eta
    lam_factor = 1.0 + params.lam * vds
    linear_slope = params.klin * width * (0.5 * params.alpha * parts.half / parts.drive * drive_slope * vds
                                          + parts.half)
    saturated_slope = params.ksat * width * (params.alpha * parts.full / parts.drive * drive_slope * lam_factor
                                             + parts.full * params.lam)
    norm_slope = (np.power(np.abs(parts.linear), KNEE - 1.0) * np.sign(parts.linear) * linear_slope
                  + np.power(parts.saturated, KNEE - 1.0) * saturated_slope) * np.power(parts.norm, 1.0 - KNEE)
    strong_slope = (linear_slope * parts.saturated + parts.linear * saturated_slope
                    - parts.strong * norm_slope) / parts.norm
    sub_slope = params.i0 * width * np.exp(-vds / params.ut) / params.ut
    gate_slope = parts.gate * (1.0 - parts.gate) * params.eta / parts.slope
    total = parts.sub + parts.strong
    return parts.gate * total, gate_slope * total + parts.gate * (sub_slope + strong_slope)


class Bank:
    """Several devices evaluated in one pass, one per leading row of the bias arrays, with the terms of their
    parameters alone worked out once.

    The arithmetic of each row is that of `current_slope`, in the same order, because the solver's tables must
    not move when it evaluates its devices together.
    """

    def __init__(self, devices):
        def stacked(values):
            return np.stack([np.atleast_1d(np.asarray(value, dtype=float)) for value in values])

        self.size = len(devices)
        self.vth0, self.eta, self.alpha, self.lam, self.ut = (
            stacked(getattr(params, name) for params, _ in devices) for name in ("vth0", "eta", "alpha", "lam", "ut"))
        n = stacked(params.n for params, _ in devices)
        self.slope = n * self.ut
        self.width_smoothing = SMOOTHING * self.slope
        self.half_alpha = self.alpha / 2.0
        self.klin_width = stacked(params.klin * width for params, width in devices)
        self.ksat_width = stacked(params.ksat * width for params, width in devices)
        self.i0_width = stacked(params.i0 * width for params, width in devices)

    def current_slope(self, vgs, vds, sloped=None):
        """Currents of every row, and their slopes in Vds for the first `sloped` rows (all by default)."""
        vov = vgs - (self.vth0 - self.eta * vds)
        scaled = vov / self.width_smoothing
        tail = np.log1p(np.exp(-np.abs(scaled)))
        drive = self.width_smoothing * (np.maximum(scaled, 0.0) + tail)
        half = np.power(drive, self.half_alpha)
        full = np.power(drive, self.alpha)
        linear = self.klin_width * half * vds
        lam_factor = 1.0 + self.lam * vds
        saturated = self.ksat_width * full * lam_factor
        norm = np.power(np.abs(linear) ** KNEE + saturated ** KNEE, 1.0 / KNEE)
        strong = linear * saturated / norm
        decay = np.exp(-vds / self.ut)
        sub = self.i0_width * (1.0 - decay)
        gate = logistic(vov / self.slope)
        total = sub + strong
        current = gate * total
        if sloped == 0:
            return current, None

        rows = slice(0, self.size if sloped is None else sloped)
        if sloped is not None and sloped < self.size:
            vds, scaled, tail, drive, half, full, linear, lam_factor, saturated, norm, strong, decay, gate, total = (
                value[rows] for value in (vds, scaled, tail, drive, half, full, linear, lam_factor, saturated, norm,
                                          strong, decay, gate, total))

        # logistic(scaled), with the softplus tail of the drive, as |-x| is |x|
        drive_slope = np.exp(-(np.maximum(-scaled, 0.0) + tail)) * self.eta[rows]
        linear_slope = self.klin_width[rows] * (self.half_alpha[rows] * half / drive * drive_slope * vds + half)
        saturated_slope = self.ksat_width[rows] * (self.alpha[rows] * full / drive * drive_slope * lam_factor
                                                   + full * self.lam[rows])
        norm_slope = (np.power(np.abs(linear), KNEE - 1.0) * np.sign(linear) * linear_slope
                      + np.power(saturated, KNEE - 1.0) * saturated_slope) * np.power(norm, 1.0 - KNEE)
        strong_slope = (linear_slope * saturated + linear * saturated_slope - strong * norm_slope) / norm
        sub_slope = self.i0_width[rows] * decay / self.ut[rows]
        gate_slope = gate * (1.0 - gate) * self.eta[rows] / self.slope[rows]
        return current, gate_slope * total + gate * (sub_slope + strong_slope)
