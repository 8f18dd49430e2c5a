import json
from dataclasses import asdict, dataclass, field, fields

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


def current(params, width, vgs, vds):
    """Drain current magnitude of equations (2) to (4), joined smoothly at threshold.

    Isub and the strong-inversion current share one logistic factor in vov/(n·Ut), and the overdrive
    of (2b) and (2c) is a softplus of width SMOOTHING·n·Ut, so the current and its slope are continuous
    at Vth. Well below threshold this is (2a); well above it, (2b) or (2c), whichever is smaller, with a
    smooth minimum of order KNEE at Vdsat. The piecewise form missed the kit's devices by up to 86 % in
    moderate inversion at small Vds.
    """
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    slope = params.n * params.ut
    vov = vgs - threshold(params, vds)
    width_smoothing = SMOOTHING * slope
    drive = width_smoothing * softplus(vov / width_smoothing)
    linear = params.klin * width * np.power(drive, params.alpha / 2.0) * vds
    saturated = params.ksat * width * np.power(drive, params.alpha) * (1.0 + params.lam * vds)
    strong = linear * saturated / np.power(np.abs(linear) ** KNEE + saturated ** KNEE, 1.0 / KNEE)
    return logistic(vov / slope) * (isub(params, width, vds) + strong)


def current_slope(params, width, vgs, vds):
    """The current of `current` and its derivative in Vds, together.

    The parameters may be arrays that broadcast with the biases, which is how the solver runs
    both devices of both edges in one call.
    """
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    slope = params.n * params.ut
    vov = vgs - threshold(params, vds)

    # softplus overdrive and its logistic slope from one exponential
    width_smoothing = SMOOTHING * slope
    scaled = vov / width_smoothing
    tail = np.exp(-np.abs(scaled))
    drive = width_smoothing * (np.maximum(scaled, 0.0) + np.log1p(tail))
    drive_slope = np.where(scaled >= 0.0, 1.0, tail) / (1.0 + tail) * params.eta

    # (2b) and (2c), and their smooth minimum
    half = np.exp(0.5 * params.alpha * np.log(drive))
    half_slope = 0.5 * params.alpha * half / drive * drive_slope
    lam_factor = 1.0 + params.lam * vds
    linear = params.klin * width * half * vds
    linear_slope = params.klin * width * (half_slope * vds + half)
    saturated = params.ksat * width * half * half * lam_factor
    saturated_slope = params.ksat * width * half * (2.0 * half_slope * lam_factor + half * params.lam)
    if KNEE == 2.0:
        norm = np.sqrt(linear * linear + saturated * saturated)
        norm_slope = (linear * linear_slope + saturated * saturated_slope) / norm
    else:
        magnitude = np.abs(linear)
        norm = np.power(magnitude ** KNEE + saturated ** KNEE, 1.0 / KNEE)
        norm_slope = (np.power(magnitude, KNEE - 1.0) * np.sign(linear) * linear_slope
                      + np.power(saturated, KNEE - 1.0) * saturated_slope) * np.power(norm, 1.0 - KNEE)
    strong = linear * saturated / norm
    strong_slope = (linear_slope * saturated + linear * saturated_slope - strong * norm_slope) / norm

    # subthreshold term and the logistic join
    decay = np.exp(-vds / params.ut)
    sub = params.i0 * width * (1.0 - decay)
    sub_slope = params.i0 * width * decay / params.ut
    gate_tail = np.exp(-np.abs(vov / slope))
    gate = np.where(vov >= 0.0, 1.0, gate_tail) / (1.0 + gate_tail)
    gate_slope = gate * (1.0 - gate) * params.eta / slope
    total = sub + strong
    return gate * total, gate_slope * total + gate * (sub_slope + strong_slope)
