from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from . import device, model
from .edge import RAMP
from .model import EDGES, ModelError, Timing

LOCATE_RAMP = 60          # first pass: steps over the ramp
LOCATE_AFTER = 60         # first pass: steps after the ramp, quadratic in time
SETTLE = 30.0             # first pass horizon after the ramp, in C Vdd / Ion
BEFORE = 60               # second pass: steps up to the window
WINDOW = 80               # second pass: steps over the window
MARGIN = 0.5              # window margin, in output transitions
NEWTON = 20               # most Newton rounds in a step
RESIDUAL = 1e-6           # charge error that ends them, in C Vdd
LEVELS = (0.8, 0.5, 0.2)  # driver's Vds at the output 20 %, 50 % and 80 % crossings
DC_STEPS = 80
FIELDS = ("n", "vth0", "eta", "alpha", "ksat", "klin", "lam", "i0")


class SolverError(ModelError):
    pass


@dataclass
class _Points:
    """Every point of every edge in the driver's frame: the input rises and the driver's Vds falls."""
    driver: SimpleNamespace   # device parameters as arrays, one entry per point, with the width
    other: SimpleNamespace
    vdd: float
    ramp: np.ndarray          # s, the whole input edge
    capacitance: np.ndarray   # F, everything at the output, coupling included
    coupling: float           # F, input to output
    start: np.ndarray         # V, driver's Vds before the ramp
    shape: tuple              # input level against time as a share of the edge

    def current(self, vin, vout):
        """Current into the output node, opposing device minus driver, and its slope in vout."""
        driver, driver_slope = device.current_slope(self.driver, self.driver.width, vin, vout)
        other, other_slope = device.current_slope(self.other, self.other.width, self.vdd - vin, self.vdd - vout)
        return other - driver, -other_slope - driver_slope


def _stack(devices, counts):
    """Parameters of several devices as arrays, each repeated over its points."""
    for params, _ in devices:
        if params.eta < 0.0 or params.lam < 0.0:
            raise SolverError(f"{params.kind}mos: the solver needs DIBL and channel-length modulation of zero or more, "
                              f"got eta {params.eta}, lambda {params.lam}")
    found = {name: np.repeat([getattr(params, name) for params, _ in devices], counts) for name in FIELDS}
    found["ut"] = np.repeat([params.ut for params, _ in devices], counts)
    found["width"] = np.repeat([width for _, width in devices], counts)
    return SimpleNamespace(**found)


def _start(stage, vdd):
    """Driver's Vds with its input off, where the two devices carry the same current."""
    low, high = 0.0, vdd
    for _ in range(DC_STEPS):
        middle = 0.5 * (low + high)
        pull = device.current(stage.driver, stage.wd, 0.0, middle)
        push = device.current(stage.other, stage.wo, vdd, vdd - middle)
        if push > pull:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# INTEGRATION

def _integrate(points, times):
    """Trapezoidal steps of the output node on the node times, shape (points, nodes); the driver's Vds at each.

    The coupling charge Cm (Vin1 - Vin0) enters each step exactly, so the ramp's end needs no node of its own.
    """
    vdd, capacitance = points.vdd, points.capacitance
    vin = vdd * np.interp(times / points.ramp[:, None], *points.shape)
    vout = np.empty_like(times)
    vout[:, 0] = points.start
    present, _ = points.current(vin[:, 0], vout[:, 0])
    for k in range(1, times.shape[1]):
        step = times[:, k] - times[:, k - 1]
        known = capacitance * vout[:, k - 1] + points.coupling * (vin[:, k] - vin[:, k - 1]) + 0.5 * step * present

        # Newton on g(v) = C v - h/2 I(v) - known. With DIBL and channel-length modulation not negative,
        # I falls as v rises, so g' >= C, and each residual bounds the root to within g/C of its guess.
        # A step that leaves those bounds, or moves more than half as far as the step before last, is replaced
        # by bisection, because plain Newton can cycle where I bends, as it did with the NMOS and PMOS fits
        # exchanged and on a measured input edge. A point that has converged is held while others go on.
        guess = vout[:, k - 1]
        if k > 1:
            carried = (vout[:, k - 1] - vout[:, k - 2]) * step / (times[:, k - 1] - times[:, k - 2])
            guess = np.clip(guess + carried, -0.5 * vdd, 1.5 * vdd)
        low = np.full_like(guess, -0.5 * vdd)
        high = np.full_like(guess, 1.5 * vdd)
        last = np.full_like(guess, np.inf)
        before = np.full_like(guess, np.inf)
        for _ in range(NEWTON):
            current, slope = points.current(vin[:, k], guess)
            residual = capacitance * guess - 0.5 * step * current - known
            done = np.abs(residual) / (capacitance * vdd) <= RESIDUAL
            if np.all(done):
                break
            above = residual > 0.0
            high = np.where(above, np.minimum(high, guess), np.minimum(high, guess - residual / capacitance))
            low = np.where(above, np.maximum(low, guess - residual / capacitance), np.maximum(low, guess))
            newton = guess - residual / (capacitance - 0.5 * step * slope)
            accepted = (newton > low) & (newton < high) & (np.abs(newton - guess) <= 0.5 * before)
            following = np.where(accepted, newton, 0.5 * (low + high))
            before, last = last, np.abs(following - guess)
            guess = np.where(done, guess, following)
        else:
            worst = np.max(np.abs(residual) / (capacitance * vdd))
            raise SolverError(f"Newton left a charge error of {worst:.2g} C Vdd in step {k} after {NEWTON} rounds")
        vout[:, k] = guess
        present = current
    return vout


def _crossings(times, vout, level):
    """First time the driver's Vds falls through `level`, linear between nodes; NaN where it never does."""
    below = vout <= level
    below[:, 0] = False
    found = below.any(axis=1)
    k = np.where(found, np.argmax(below, axis=1), 1)
    rows = np.arange(times.shape[0])
    before, after = vout[rows, k - 1], vout[rows, k]
    fraction = (before - level) / np.where(before > after, before - after, 1.0)
    crossing = times[rows, k - 1] + np.clip(fraction, 0.0, 1.0) * (times[rows, k] - times[rows, k - 1])
    return np.where(found, crossing, np.nan)


def _locate_times(ramp, settle):
    ramp_part = ramp[:, None] * np.linspace(0.0, 1.0, LOCATE_RAMP + 1)[None, :]
    after = ramp[:, None] + settle[:, None] * np.linspace(0.0, 1.0, LOCATE_AFTER + 1)[None, 1:] ** 2
    return np.concatenate([ramp_part, after], axis=1)


def _window_times(ramp, begin, end):
    """BEFORE steps up to the window, half of them to the ramp's end when it comes first, then WINDOW steps over it."""
    split = np.minimum(ramp, begin)
    halves = np.concatenate([split[:, None] * np.linspace(0.0, 1.0, BEFORE // 2 + 1)[None, :],
                             split[:, None] + (begin - split)[:, None]
                             * np.linspace(0.0, 1.0, BEFORE - BEFORE // 2 + 1)[None, 1:]], axis=1)
    whole = begin[:, None] * np.linspace(0.0, 1.0, BEFORE + 1)[None, :]
    before = np.where((ramp < begin)[:, None], halves, whole)
    window = begin[:, None] + (end - begin)[:, None] * np.linspace(0.0, 1.0, WINDOW + 1)[None, 1:]
    return np.concatenate([before, window], axis=1)


def _solve(points):
    """Tout50 and the 20 % to 80 % transition of every point."""
    vdd = points.vdd
    levels = [level * vdd for level in LEVELS]
    on_current, _ = device.current_slope(points.driver, points.driver.width, vdd, vdd)
    settle = SETTLE * points.capacitance * vdd / on_current

    # first pass finds the window of the output edge
    times = _locate_times(points.ramp, settle)
    vout = _integrate(points, times)
    first, last = _crossings(times, vout, levels[0]), _crossings(times, vout, levels[-1])
    missing = np.isnan(first) | np.isnan(last)
    if np.any(missing):
        bad = int(np.flatnonzero(missing)[0])
        raise SolverError(f"the output does not reach {1 - LEVELS[-1]:.0%} of its swing within {SETTLE:g} time "
                          f"constants after a {points.ramp[bad]:.4g} s ramp")
    rows = np.arange(times.shape[0])
    after = np.clip(np.argmax(times >= last[:, None], axis=1), 1, times.shape[1] - 1)
    spacing = times[rows, after] - times[rows, after - 1]
    margin = np.maximum(MARGIN * (last - first), 2.0 * spacing)
    begin = np.maximum(first - margin, 0.25 * first)
    end = last + margin

    # second pass, fine over the window
    times = _window_times(points.ramp, begin, end)
    vout = _integrate(points, times)
    found = [_crossings(times, vout, level) for level in levels]
    for level, crossing in zip(LEVELS, found):
        outside = np.isnan(crossing) | (crossing < begin)
        if np.any(outside):
            bad = int(np.flatnonzero(outside)[0])
            raise SolverError(f"the {1 - level:.0%} crossing after a {points.ramp[bad]:.4g} s ramp falls outside "
                              f"the window {begin[bad]:.4g} s to {end[bad]:.4g} s found by the first pass")
    early, middle, late = found
    return middle, late - early


def timings(inverter, vdd, tin, cload, edges=EDGES, waveform=RAMP):
    """Tout50, delay and output transition of each edge, by transient integration of the output node.

    tin is the whole input edge (s) and cload the external load (F), broadcast together as in
    model.evaluate. The input follows `waveform`, an edge of niscale.edge, stretched over tin. The edges
    are integrated together, because the cost of a step is mostly its overhead and not its length.
    """
    middle = waveform.middle / waveform.duration
    prepared = [model._prepare(inverter, vdd, tin, cload, edge) for edge in edges]
    vdd = prepared[0][0]
    grid = prepared[0][2].shape
    size = int(np.prod(grid))
    coupling = prepared[0][4]
    stages = [item[1] for item in prepared]
    drivers = [(stage.driver, stage.wd) for stage in stages]
    others = [(stage.other, stage.wo) for stage in stages]
    counts = [size] * len(edges)
    points = _Points(
        driver=_stack(drivers, counts), other=_stack(others, counts), vdd=vdd,
        ramp=np.concatenate([item[2].ravel() for item in prepared]),
        capacitance=np.concatenate([(item[3] + coupling).ravel() for item in prepared]),
        coupling=coupling,
        start=np.repeat([_start(stage, vdd) for stage in stages], counts),
        shape=waveform.shape())
    bad = points.start <= LEVELS[0] * vdd
    if np.any(bad):
        raise SolverError(f"the output starts at {points.start[bad][0] / vdd:.1%} of the supply, "
                          f"short of its first crossing")
    tout50, transition = _solve(points)
    found = {}
    for number, (edge, item) in enumerate(zip(edges, prepared)):
        part = slice(number * size, (number + 1) * size)
        edge_tout50 = tout50[part].reshape(grid)
        found[edge] = Timing(edge_tout50, edge_tout50 - middle * item[2], transition[part].reshape(grid))
    return found


def evaluate(inverter, vdd, tin, cload, edge, waveform=RAMP):
    """One edge of `timings`, in the form of model.evaluate."""
    if edge not in EDGES:
        raise ModelError(f"edge must be 'rise' or 'fall' (output sense), got {edge!r}")
    return timings(inverter, vdd, tin, cload, (edge,), waveform)[edge]
