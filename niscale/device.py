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


def threshold(params, vds):
    """Equation (4)."""
    return params.vth0 - params.eta * np.asarray(vds, dtype=float)


def isub(params, width, vds):
    """Equation (3)."""
    return params.i0 * width * (1.0 - np.exp(-np.asarray(vds, dtype=float) / params.ut))


def vdsat(params, vov):
    """Saturation voltage where (2b) meets (2c)."""
    root = params.ksat / params.klin * np.power(np.maximum(vov, 0.0), params.alpha / 2.0)
    return root / np.maximum(1.0 - params.lam * root, 1e-3)


def current(params, width, vgs, vds):
    """Drain current magnitude of equation (2), vectorised over vgs and vds."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    vth = threshold(params, vds)
    vov = vgs - vth
    sub = isub(params, width, vds)
    below = params.i0 * width * np.exp(np.minimum(vov, 0.0) / (params.n * params.ut)) * (1.0 - np.exp(-vds / params.ut))
    drive = np.maximum(vov, 0.0)
    saturation = vds >= vdsat(params, drive)
    linear = params.klin * width * np.power(drive, params.alpha / 2.0) * vds + sub
    saturated = params.ksat * width * np.power(drive, params.alpha) * (1.0 + params.lam * vds) + sub
    above = np.where(saturation, saturated, linear)
    return np.where(vov < 0.0, below, above)
