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
    capacitance: np.ndarray   # F, the output's own, the drain side of the coupling included
    coupling: float           # F, injected from the input
    start: np.ndarray         # V, driver's Vds before the ramp
    shape: tuple              # input level against time as a share of the edge

    def __post_init__(self):
        self.bank = device.Bank([(self.driver, self.driver.width), (self.other, self.other.width)])

    def gates(self, vin):
        """Gate biases of the driver and the opposing device, for `current`."""
        return np.array([vin, self.vdd - vin])

    def current(self, vin, vout, gates=None):
        """Current into the output node, opposing device minus driver, and its slope in vout."""
        currents, slopes = self.bank.current_slope(self.gates(vin) if gates is None else gates,
                                                   np.array([vout, self.vdd - vout]))
        return currents[1] - currents[0], -slopes[1] - slopes[0]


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

def _safeguarded(residual_of, guess, capacitance, vdd, name, tolerance=RESIDUAL):
    """Newton on a residual g that rises with the node at least as fast as `capacitance`; residual_of(guess)
    gives g and its slope.

    Each residual bounds the root to within g / capacitance of its guess. A step that leaves those bounds,
    or moves more than half as far as the step before last, is replaced by bisection, because plain Newton
    can cycle where the current bends, as it did with the NMOS and PMOS fits exchanged and on a measured
    input edge. A point that has converged is held while others go on.
    """
    low = np.full_like(guess, -0.5 * vdd)
    high = np.full_like(guess, 1.5 * vdd)
    last = np.full_like(guess, np.inf)
    before = np.full_like(guess, np.inf)
    scale = capacitance * vdd
    for _ in range(NEWTON):
        residual, slope = residual_of(guess)
        done = np.abs(residual) / scale <= tolerance
        if done.all():
            return guess
        above = residual > 0.0
        bound = guess - residual / capacitance
        high = np.minimum(high, np.where(above, guess, bound))
        low = np.maximum(low, np.where(above, bound, guess))
        newton = guess - residual / slope
        accepted = (newton > low) & (newton < high) & (np.abs(newton - guess) <= 0.5 * before)
        following = np.where(accepted, newton, 0.5 * (low + high))
        before, last = last, np.abs(following - guess)
        guess = np.where(done, guess, following)
    worst = np.max(np.abs(residual) / scale)
    raise SolverError(f"Newton left a charge error of {worst:.2g} C Vdd in {name} after {NEWTON} rounds")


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
        # I falls as v rises, so g' >= C.
        guess = vout[:, k - 1]
        if k > 1:
            carried = (vout[:, k - 1] - vout[:, k - 2]) * step / (times[:, k - 1] - times[:, k - 2])
            guess = np.clip(guess + carried, -0.5 * vdd, 1.5 * vdd)
        held = {}
        gates = points.gates(vin[:, k])

        def residual_of(value):
            current, slope = points.current(None, value, gates)
            held["current"] = current
            return capacitance * value - 0.5 * step * current - known, capacitance - 0.5 * step * slope

        vout[:, k] = _safeguarded(residual_of, guess, capacitance, vdd, f"step {k}")
        present = held["current"]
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


def _window(times, falling, levels, ramp, name, settle_text="time constants"):
    """The window of one node's edge from the first pass: its first and last crossings, widened by MARGIN
    output transitions and two node spacings. falling is the node in the frame in which its edge falls."""
    first, last = _crossings(times, falling, levels[0]), _crossings(times, falling, levels[-1])
    missing = np.isnan(first) | np.isnan(last)
    if np.any(missing):
        bad = int(np.flatnonzero(missing)[0])
        raise SolverError(f"{name} does not reach {1 - LEVELS[-1]:.0%} of its swing within {SETTLE:g} {settle_text} "
                          f"after a {ramp[bad]:.4g} s ramp")
    rows = np.arange(times.shape[0])
    after = np.clip(np.argmax(times >= last[:, None], axis=1), 1, times.shape[1] - 1)
    spacing = times[rows, after] - times[rows, after - 1]
    margin = np.maximum(MARGIN * (last - first), 2.0 * spacing)
    return np.maximum(first - margin, 0.25 * first), last + margin


def _timing(times, falling, levels, ramp, window, name):
    """Tout50 and the 20 % to 80 % transition of one node from the second pass, each crossing inside its window."""
    begin, end = window
    found = [_crossings(times, falling, level) for level in levels]
    for level, crossing in zip(LEVELS, found):
        outside = np.isnan(crossing) | (crossing < begin)
        if np.any(outside):
            bad = int(np.flatnonzero(outside)[0])
            raise SolverError(f"the {1 - level:.0%} crossing of {name} after a {ramp[bad]:.4g} s ramp falls outside "
                              f"the window {begin[bad]:.4g} s to {end[bad]:.4g} s found by the first pass")
    early, middle, late = found
    return middle, late - early


def _solve(points):
    """Tout50 and the 20 % to 80 % transition of every point."""
    vdd = points.vdd
    levels = [level * vdd for level in LEVELS]
    on_current, _ = device.current_slope(points.driver, points.driver.width, vdd, vdd)
    settle = SETTLE * points.capacitance * vdd / on_current

    # first pass finds the window of the output edge
    times = _locate_times(points.ramp, settle)
    window = _window(times, _integrate(points, times), levels, points.ramp, "the output")

    # second pass, fine over the window
    times = _window_times(points.ramp, *window)
    return _timing(times, _integrate(points, times), levels, points.ramp, window, "the output")


def timings(inverter, vdd, tin, cload, edges=EDGES, waveform=RAMP):
    """Tout50, delay and output transition of each edge, by transient integration of the output node.

    tin is the whole input edge (s) and cload the external load (F), broadcast together as in
    model.evaluate. The input follows `waveform`, an edge of niscale.edge, stretched over tin. The edges
    are integrated together, because the cost of a step is mostly its overhead and not its length.
    """
    if isinstance(inverter, model.Buffer):
        return chain_timings(inverter, vdd, tin, cload, edges, waveform)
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
        capacitance=np.concatenate([item[3].ravel() for item in prepared]),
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


# TWO STAGES SOLVED TOGETHER

CHAIN_RAMP = 30           # second pass: steps over the input edge
CHAIN_SPAN = 60           # second pass: steps from the start to the end of the output's window
MINIMUM_SHARE = 1e-9      # least step, as a share of the last node time
GATE_STEP = 1e-6          # central difference in the gate, in Vdd
INNER = 1e-3 * RESIDUAL   # the output's charge error inside each net1 round, so net1's residual is not noise
BRACKET = 0.5             # share of C11 - Cm2^2 / C22 taken as net1's least slope
NODES = ("net1", "the output")


@dataclass
class _Chain:
    """A buffer's two nodes in node voltages (net1, then the output), every point of every edge together.

    Each stage's current into its node is the pull-up's minus the pull-down's. Each node's own capacitance
    holds its stage's junctions and the drain side of its coupling, and net1's the second stage's whole gate
    too. The input injects into net1 through the first stage's coupling, and net1 and the output couple
    both ways through the second stage's.
    """
    first: tuple              # (nmos, pmos) as _stack arrays, with widths
    second: tuple
    vdd: float
    ramp: np.ndarray          # s, the whole input edge
    rising: np.ndarray        # the input rises at this point
    ground: tuple             # F, net1's and the output's own capacitance, loads included
    couplings: tuple          # F, input to net1 and net1 to output
    start: tuple              # V, net1 and the output before the edge
    shape: tuple

    def __post_init__(self):
        first = [(item, item.width) for item in self.first]
        second = [(item, item.width) for item in self.second]
        self.output_bank = device.Bank(second)
        self.net1_bank = device.Bank(first + second + second)

    def vin(self, times):
        level = np.interp(times / self.ramp[:, None], *self.shape)
        return self.vdd * np.where(self.rising[:, None], level, 1.0 - level)

    def current(self, stage, vg, v):
        """Current into a stage's output node at gate vg, and its slope in the node."""
        nmos, pmos = stage
        pull_down, down_slope = device.current_slope(nmos, nmos.width, vg, v)
        pull_up, up_slope = device.current_slope(pmos, pmos.width, self.vdd - vg, self.vdd - v)
        return pull_up - pull_down, -up_slope - down_slope

    def output_current(self, vg, v):
        """`current` of the second stage."""
        currents, slopes = self.output_bank.current_slope(np.array([vg, self.vdd - vg]), np.array([v, self.vdd - v]))
        return currents[1] - currents[0], -slopes[1] - slopes[0]

    def net1_terms(self, vin, node1, out):
        """`current` of the first stage at net1, and the slope of the second stage's current in its gate (a
        central difference of GATE_STEP), in one pass over the devices."""
        step = GATE_STEP * self.vdd
        up, down = node1 + step, node1 - step
        currents, slopes = self.net1_bank.current_slope(
            np.array([vin, self.vdd - vin, up, self.vdd - up, down, self.vdd - down]),
            np.array([node1, self.vdd - node1, out, self.vdd - out, out, self.vdd - out]), 2)
        gate = ((currents[3] - currents[2]) - (currents[5] - currents[4])) / (2.0 * step)
        return currents[1] - currents[0], -slopes[1] - slopes[0], gate



def _chain_stage(inverter):
    return (_stack([(inverter.nmos, inverter.wn)], [1]), _stack([(inverter.pmos, inverter.wp)], [1]))


def _level(stage, vdd, vg):
    """Node voltage at which a stage's current balances with its gate at vg."""
    nmos, pmos = stage
    low, high = 0.0, vdd
    for _ in range(DC_STEPS):
        middle = 0.5 * (low + high)
        into = (device.current(pmos, pmos.width, vdd - vg, vdd - middle)
                - device.current(nmos, nmos.width, vg, middle))
        low, high = (middle, high) if into > 0.0 else (low, middle)
    return 0.5 * (low + high)


def _integrate_chain(chain, times):
    """Trapezoidal steps of both nodes on the node times; net1 and the output at each, in volts.

    Each step solves the output for a given net1 (its residual rises with the output), and net1 on the
    output so found. That residual rises with net1 at least as fast as C11 - Cm2^2 / C22 because the
    second stage inverts, so both solves keep the bracketed Newton of the single stage. Past a rail the
    device equations no longer hold Vds and Vgs to their own signs, and the gate slope of the second
    stage can turn (buf_4 at typ_0p60V_25C fell 0.3 % short of that least slope), so half of it bounds
    net1. The inner solve is held a thousand times tighter, because its error enters net1's residual
    through Cm2.
    """
    vdd = chain.vdd
    ground1, ground2 = chain.ground
    coupling1, coupling2 = chain.couplings
    c11, c22 = ground1, ground2
    least = BRACKET * (c11 - coupling2 ** 2 / c22)
    vin = chain.vin(times)
    net1 = np.empty_like(times)
    out = np.empty_like(times)
    net1[:, 0], out[:, 0] = chain.start
    present1, _ = chain.current(chain.first, vin[:, 0], net1[:, 0])
    present2, _ = chain.current(chain.second, net1[:, 0], out[:, 0])
    for k in range(1, times.shape[1]):
        step = times[:, k] - times[:, k - 1]
        half = 0.5 * step
        known1 = c11 * net1[:, k - 1] - coupling2 * out[:, k - 1] + coupling1 * (vin[:, k] - vin[:, k - 1]) \
            + half * present1
        known2 = c22 * out[:, k - 1] - coupling2 * net1[:, k - 1] + half * present2
        held = {"out": out[:, k - 1].copy()}

        # Each solve returns right after its residual at the value it returns, so the currents and slopes of
        # the last residuals are those at the step's solution and are kept rather than worked out again.
        def output_residual(value, node1):
            current, slope = chain.output_current(node1, value)
            held["current2"], held["slope2"] = current, slope
            return c22 * value - coupling2 * node1 - half * current - known2, c22 - half * slope

        def net1_residual(node1):
            value = _safeguarded(lambda guess: output_residual(guess, node1), held["out"], c22, vdd, f"step {k}",
                                 INNER)
            held["out"] = value
            current, slope, gate = chain.net1_terms(vin[:, k], node1, value)
            held["current1"] = current
            residual = c11 * node1 - coupling2 * value - half * current - known1
            follows = (coupling2 + half * gate) / (c22 - half * held["slope2"])
            return residual, c11 - half * slope - coupling2 * follows

        # The output at the step's net1 is the inner solve's last value, held a thousand times tighter than
        # RESIDUAL, so a solve of its own would stop at its first residual.
        net1[:, k] = _safeguarded(net1_residual, net1[:, k - 1], least, vdd, f"step {k}")
        out[:, k] = held["out"]
        present1, present2 = held["current1"], held["current2"]
    return net1, out


def _falling(values, rising, vdd):
    """Node voltages in the frame in which each edge falls: mirrored where the node rises."""
    return np.where(rising[:, None], vdd - values, values)


def _union_times(parts):
    """Every node time of the parts, sorted, with steps of at least MINIMUM_SHARE of the last."""
    times = np.sort(np.concatenate(parts, axis=1), axis=1)
    return times + MINIMUM_SHARE * times[:, -1:] * np.arange(times.shape[1])[None, :]


def _chain_solve(chain, output_rising):
    """Tout50 and the 20 % to 80 % transition of net1 and the output at every point."""
    vdd = chain.vdd
    levels = [level * vdd for level in LEVELS]
    nodes = (~output_rising, output_rising)     # net1 and the output rise where these are true
    settle = 0.0
    for stage, ground in zip((chain.first, chain.second), chain.ground):
        nmos, pmos = stage
        weaker = np.minimum(device.current(nmos, nmos.width, vdd, vdd), device.current(pmos, pmos.width, vdd, vdd))
        settle = settle + SETTLE * ground * vdd / weaker

    # first pass finds the window of each node's edge
    times = _locate_times(chain.ramp, settle)
    found = _integrate_chain(chain, times)
    windows = [_window(times, _falling(values, rising, vdd), levels, chain.ramp, name,
                       "time constants of both stages")
               for name, values, rising in zip(NODES, found, nodes)]

    # second pass, fine over the input edge and both windows
    end = windows[1][1]
    parts = [chain.ramp[:, None] * np.linspace(0.0, 1.0, CHAIN_RAMP + 1)[None, :],
             end[:, None] * np.linspace(0.0, 1.0, CHAIN_SPAN + 1)[None, 1:]]
    parts += [begin[:, None] + (finish - begin)[:, None] * np.linspace(0.0, 1.0, WINDOW + 1)[None, :]
              for begin, finish in windows]
    times = _union_times(parts)
    found = _integrate_chain(chain, times)
    return [_timing(times, _falling(values, rising, vdd), levels, chain.ramp, window, name)
            for name, values, rising, window in zip(NODES, found, nodes, windows)]


def chain_timings(buffer, vdd, tin, cload, edges=EDGES, waveform=RAMP, node="output"):
    """Tout50, delay and transition of a buffer's output (or of net1, node="net1") by output edge, both
    nodes integrated together; the arguments are those of `timings`. A buffer's output rises with its input.
    """
    if node not in ("net1", "output"):
        raise SolverError(f"node must be 'net1' or 'output', got {node!r}")
    return chain_nodes(buffer, vdd, tin, cload, edges, waveform)[node]


def chain_nodes(buffer, vdd, tin, cload, edges=EDGES, waveform=RAMP):
    """`chain_timings` of net1 and of the output from the same integration, by node ("net1", "output")."""
    if not isinstance(buffer, model.Buffer):
        raise SolverError(f"expected a Buffer, got {type(buffer).__name__}")
    for edge in edges:
        model.opposite(edge)
    middle = waveform.middle / waveform.duration
    vdd, _, tin, lumped, coupling1 = model._prepare(buffer.first, vdd, tin, 0.0, "fall")
    _, _, tin, lumped2, coupling2 = model._prepare(buffer.second, vdd, tin, cload, "fall")
    gates = model.input_capacitance(buffer.second, vdd)
    if gates < coupling2:
        raise SolverError(f"the second stage's gate capacitance {gates:.4g} F is less than its "
                          f"coupling {coupling2:.4g} F")
    grid = tin.shape
    size = int(np.prod(grid))
    first, second = _chain_stage(buffer.first), _chain_stage(buffer.second)
    rising = np.concatenate([np.full(size, edge == "rise") for edge in edges])
    low_in = np.where(rising, 0.0, vdd)
    starts = {}
    for level in (0.0, vdd):
        net1 = _level(first, vdd, level)
        starts[level] = (net1, _level(second, vdd, net1))
    chain = _Chain(
        first=first, second=second, vdd=vdd,
        ramp=np.tile(tin.ravel(), len(edges)), rising=rising,
        ground=(float(lumped.ravel()[0]) + gates, np.tile(lumped2.ravel(), len(edges))),
        couplings=(coupling1, coupling2),
        start=(np.array([starts[level][0] for level in low_in]), np.array([starts[level][1] for level in low_in])),
        shape=waveform.shape())
    for name, values, rises in zip(NODES, chain.start, (~rising, rising)):
        share = np.where(rises, values, vdd - values) / vdd
        if np.any(share >= 1.0 - LEVELS[0]):
            raise SolverError(f"{name} starts at {np.max(share):.1%} of its swing, past its first crossing")
    found = {}
    for node, (tout50, transition) in zip(("net1", "output"), _chain_solve(chain, rising)):
        found[node] = {}
        for number, edge in enumerate(edges):
            part = slice(number * size, (number + 1) * size)
            edge_tout50 = tout50[part].reshape(grid)
            found[node][edge] = Timing(edge_tout50, edge_tout50 - middle * tin, transition[part].reshape(grid))
    return found
