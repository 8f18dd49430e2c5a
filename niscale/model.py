"""Section II of "CMOS Inverter Analytical Delay Model Considering All Operating Regions", both edges."""
from dataclasses import dataclass

import numpy as np

from . import device
from .device import DeviceParams

EDGES = ("rise", "fall")
DELAY_SWING = 0.5
TRANSITION_SWINGS = (0.2, 0.8)    # output swing fractions at its 80 % and 20 % levels
SHORT_CIRCUIT_SHARE = 0.25        # equation (17)
NEWTON_STEPS = 16
BISECTION_STEPS = 80
SLOWEST_RATIO = 1e9               # upper end of the Tinrefslow search, in units of Tinref
DERIVATIVE_STEP = 1e-6            # V, central difference for equation (9)
ROOT_ROUNDS = 4
ROOT_POINTS = 33
VTINV_RULES = ("dc", "paper")     # exact DC balance, or equation (9)


class ModelError(Exception):
    pass


@dataclass
class Inverter:
    nmos: DeviceParams      # per metre of width, magnitudes
    pmos: DeviceParams
    wn: float               # total NMOS width, m
    wp: float               # total PMOS width, m


@dataclass
class Buffer:
    """Two inverter stages in series; the first drives the internal node net1 and the second's gates."""
    first: Inverter
    second: Inverter


@dataclass
class Timing:
    tout50: np.ndarray      # s, from the start of the input ramp to the output crossing Vdd/2
    delay: np.ndarray       # s, tout50 - tin/2, equation (1)
    transition: np.ndarray  # s, output 20 % to 80 %


@dataclass
class Threshold:
    vtinv: float            # V, input at which the DC output is Vdd/2
    v0: float               # V, expansion point of equation (9)
    pn: float               # width ratio of the opposing device to the driver
    pnref1: float
    pnref2: float
    vov: float              # V, Vdd - |Vthp0p5| - Vthn0p5
    case: int               # 1 to 4 as in Section II.A
    paper: float            # V, equation (9), or the closed form of case (4)


@dataclass
class Terms:
    """Charge balance of one output level, arrays in the broadcast shape of tin and cload."""
    tin: np.ndarray
    cload: np.ndarray       # F, the output's own: load, junctions and the drain side of the coupling
    cmeff: float
    vdseff: np.ndarray
    vthneff: np.ndarray
    ihigh: np.ndarray
    isubn: np.ndarray
    qout: np.ndarray
    qcm: np.ndarray
    qsc: np.ndarray
    tinref: np.ndarray
    tmax: np.ndarray
    tov: np.ndarray
    vtinv: float            # V, DC input at which the output sits at this level
    ivtinv: np.ndarray
    time: np.ndarray        # s, output crossing from the start of the ramp
    region: np.ndarray      # 0 driver below threshold at the crossing, 1 slow, 2 fast


@dataclass
class _Stage:
    driver: DeviceParams
    wd: float
    other: DeviceParams
    wo: float


# CHECKS

def _supply(vdd):
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise ModelError(f"supply must be a number, got {vdd!r}") from None
    if not (np.isfinite(vdd) and vdd > 0.0):
        raise ModelError(f"supply must be positive and finite, got {vdd} V")
    return vdd


def _check_device(params, name):
    if not isinstance(params, DeviceParams):
        raise ModelError(f"{name} must be DeviceParams, got {type(params).__name__}")
    for field in ("i0", "n", "ksat", "klin"):
        value = getattr(params, field)
        if not (np.isfinite(value) and value > 0.0):
            raise ModelError(f"{name}: {field} must be positive, got {value}")
    if not 1.0 <= params.alpha <= 2.0:
        raise ModelError(f"{name}: alpha {params.alpha} lies outside 1 to 2, where the alpha = 1 and alpha = 2 "
                         f"charges of Section II.E are blended")
    for field in ("vth0", "eta", "lam", "cg", "cm_off", "cm_lin", "cj", "cm_drain", "temp"):
        if not np.isfinite(getattr(params, field)):
            raise ModelError(f"{name}: {field} is not finite")
    if min(params.cm_off, params.cm_lin, params.cj, params.cm_drain, params.cg) < 0.0:
        raise ModelError(f"{name}: capacitances must not be negative")
    if params.temp <= -273.15:
        raise ModelError(f"{name}: temperature {params.temp} C is below absolute zero")


def _check_inverter(inverter):
    if isinstance(inverter, Buffer):
        raise ModelError("a buffer has two stages; take one of them, or use the functions that chain them")
    if not isinstance(inverter, Inverter):
        raise ModelError(f"expected an Inverter, got {type(inverter).__name__}")
    _check_device(inverter.nmos, "nmos")
    _check_device(inverter.pmos, "pmos")
    for name in ("wn", "wp"):
        width = getattr(inverter, name)
        if not (np.isfinite(width) and width > 0.0):
            raise ModelError(f"{name} must be a positive width in metres, got {width}")


def _operands(tin, cload):
    try:
        tin = np.asarray(tin, dtype=float)
        cload = np.asarray(cload, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("input transition and load must be numbers or arrays of numbers") from None
    if not np.all(np.isfinite(tin)) or not np.all(tin > 0.0):
        raise ModelError(f"input transition must be positive and finite, got min {np.min(tin)} s")
    if not np.all(np.isfinite(cload)) or not np.all(cload >= 0.0):
        raise ModelError(f"load must be non-negative and finite, got min {np.min(cload)} F")
    try:
        return np.broadcast_arrays(tin, cload)
    except ValueError:
        raise ModelError(f"input transition {tin.shape} and load {cload.shape} do not broadcast") from None


def _stage(inverter, edge):
    if edge == "fall":
        return _Stage(inverter.nmos, inverter.wn, inverter.pmos, inverter.wp)
    if edge == "rise":
        return _Stage(inverter.pmos, inverter.wp, inverter.nmos, inverter.wn)
    raise ModelError(f"edge must be 'rise' or 'fall' (output sense), got {edge!r}")


# SECTION II.A, INVERTER THRESHOLD

def _paper_threshold(stage, vdd, v0):
    """Equation (9), one Newton step from V0 on the currents at the output Vdd/2."""
    half = 0.5 * vdd
    points = v0 + DERIVATIVE_STEP * np.array([-1.0, 0.0, 1.0])
    below, driver, above = device.current(stage.driver, stage.wd, points, half)
    lower, other, upper = device.current(stage.other, stage.wo, vdd - points, half)
    slope_driver = (above - below) / (2.0 * DERIVATIVE_STEP)
    slope_other = (upper - lower) / (2.0 * DERIVATIVE_STEP)
    return float(v0 + (other - driver) / (slope_driver - slope_other))


def _threshold(stage, vdd):
    half = 0.5 * vdd
    vthn = float(device.threshold(stage.driver, half))
    vthp = float(device.threshold(stage.other, half))
    vov = vdd - vthp - vthn
    pn = stage.wo / stage.wd

    # PNref1 and PNref2, equations (6) and (7)
    low, high = min(vthn, vdd - vthp), max(vthn, vdd - vthp)
    def ratio(vin):
        return float(device.current(stage.driver, 1.0, vin, half) / device.current(stage.other, 1.0, vdd - vin, half))
    pnref1, pnref2 = ratio(low), ratio(high)

    # V0, equation (8), and case (4) in closed form
    if pn < pnref1:
        case, v0 = 2, low * pn / pnref1
    elif pn > pnref2:
        case, v0 = 3, vdd - (vdd - high) * pnref2 / pn
    elif vov > 0.0:
        case, v0 = 1, low + (high - low) * (pn - pnref1) / (pnref2 - pnref1)
    else:
        driver, other = stage.driver, stage.other
        slope_n, slope_p = driver.n * driver.ut, other.n * other.ut
        logs = np.log(pn * other.i0 / driver.i0)
        case, v0 = 4, float((logs + vthn / slope_n + (vdd - vthp) / slope_p) / (1.0 / slope_n + 1.0 / slope_p))
    paper = v0 if case == 4 else _paper_threshold(stage, vdd, v0)
    return Threshold(_dc_root(stage, vdd, half), v0, pn, pnref1, pnref2, vov, case, paper)


def _dc_root(stage, vdd, vout):
    """Input at which the driver and opposing currents balance with the driver's Vds at vout.

    Equation (9) is one Newton step from V0, which lands up to 0.1 V off when PNref1 and PNref2
    lie decades apart, so the balance is solved exactly by narrowing a bracket on a fixed grid.
    """
    low, high = 0.0, vdd
    for _ in range(ROOT_ROUNDS):
        grid = np.linspace(low, high, ROOT_POINTS)
        excess = (device.current(stage.driver, stage.wd, grid, vout)
                  - device.current(stage.other, stage.wo, vdd - grid, vdd - vout))
        index = int(np.clip(np.searchsorted(excess, 0.0), 1, ROOT_POINTS - 1))
        low, high = grid[index - 1], grid[index]
        below, above = excess[index - 1], excess[index]
    if above == below:
        return float(0.5 * (low + high))
    return float(np.clip(low - below * (high - low) / (above - below), low, high))


def dc_input(inverter, vdd, edge, swing):
    """Input at which the DC output has made `swing` of the edge, in the frame of the edge's driver."""
    vdd = _supply(vdd)
    _check_inverter(inverter)
    if not 0.0 < swing < 1.0:
        raise ModelError(f"output swing fraction must lie between 0 and 1, got {swing}")
    return _dc_root(_stage(inverter, edge), vdd, vdd * (1.0 - swing))


def _paper_vtinv(stage, vdd):
    return _threshold(stage, vdd).paper


def inverter_threshold(inverter, vdd, edge="fall"):
    """Section II.A in the frame of the edge's driver (for "rise", voltages are mirrored about Vdd)."""
    vdd = _supply(vdd)
    _check_inverter(inverter)
    return _threshold(_stage(inverter, edge), vdd)


def vtinv(inverter, vdd):
    return inverter_threshold(inverter, vdd, "fall").vtinv


def input_capacitance(inverter, vdd):
    _supply(vdd)
    if isinstance(inverter, Buffer):
        inverter = inverter.first
    _check_inverter(inverter)
    return inverter.nmos.cg * inverter.wn + inverter.pmos.cg * inverter.wp


# SECTION II.B, COUPLING

def _coupling(params, width, vdd):
    """Equation (11) for one device."""
    vthmin = float(np.clip(device.threshold(params, vdd), 0.0, vdd))
    return width * (params.cm_lin * (vdd - vthmin) + params.cm_off * vthmin) / vdd


def coupling(inverter, vdd):
    """Cmeff, the effective input to output capacitance."""
    vdd = _supply(vdd)
    _check_inverter(inverter)
    return _coupling(inverter.pmos, inverter.wp, vdd) + _coupling(inverter.nmos, inverter.wn, vdd)


def _junction(inverter):
    return inverter.nmos.cj * inverter.wn + inverter.pmos.cj * inverter.wp


def drain_coupling(inverter):
    """The coupling that the output's own swing sees. A drain ramped with its gate off pushes less charge into
    the gate than a gate ramp pulls from the drain, because the channel's share goes with the gate, so the
    output node takes this figure and the input's injection keeps Cmeff: at typ_1p20V_25C inv_4's NMOS has
    1.24 fF against 2.04 fF."""
    return inverter.nmos.cm_drain * inverter.wn + inverter.pmos.cm_drain * inverter.wp


# SECTIONS II.C TO II.G, CHARGE BALANCE

def _cubic_root(linear, square, cube, target, upper):
    """Positive root of linear x + square x^2 + cube x^3 = target on [0, upper], all coefficients >= 0."""
    with np.errstate(divide="ignore", invalid="ignore"):
        start = np.minimum(upper, np.where(linear > 0.0, target / linear, np.inf))
        start = np.minimum(start, np.where(square > 0.0, np.sqrt(target / square), np.inf))
        start = np.minimum(start, np.where(cube > 0.0, np.cbrt(target / cube), np.inf))
    # Newton from the right of the root of an increasing convex cubic never overshoots it, and
    # the start lies within a factor of three of the root.
    x = np.where(np.isfinite(start), start, 0.0)
    for _ in range(NEWTON_STEPS):
        value = ((cube * x + square) * x + linear) * x - target
        slope = (3.0 * cube * x + 2.0 * square) * x + linear
        with np.errstate(divide="ignore", invalid="ignore"):
            x = np.where(slope > 0.0, x - value / slope, x)
        x = np.clip(x, 0.0, upper)
    return x


def _balance(stage, vdd, tin, cload, cmeff, swing, rule="dc"):
    driver, width = stage.driver, stage.wd
    alpha = driver.alpha
    slope_voltage = driver.n * driver.ut

    # Vdseff, Vthneff, Ihigh and Isubn, equations (10), (2) to (4). The divider of (10) is the injected
    # coupling over the output's own capacitance, which the drain side of the coupling keeps smaller than
    # Cmeff, so it is held at one: the devices clamp an overshoot of a whole supply.
    vdseff = 0.5 * vdd * (2.0 - swing + np.minimum(cmeff / cload, 1.0))
    vth = device.threshold(driver, vdseff)
    ihigh = device.current(driver, width, vdd, vdseff)

    # Isubn is the prefactor of the subthreshold exponential, anchored to the current function at
    # Vin = Vthneff, or at Vin = Vdd when the input never reaches threshold. For the piecewise
    # current of (2) this is equation (3) exactly; on the joined current it keeps the closed
    # forms of Sections II.E to II.G on the one current function.
    anchor = np.minimum(vdd, vth)
    isubn = device.current(driver, width, anchor, vdseff) * np.exp((vth - anchor) / slope_voltage)
    above = vdd > vth
    gap = np.where(above, vdd - vth, 1.0)
    strong = np.where(above, ihigh - isubn, 0.0)

    # Qload, equation (12)
    qout = cload * vdd * swing

    # Drained charge per unit Tin at Tvthn and at Tin, equations (18), (19), (21) to (23)
    ksubn = isubn * slope_voltage * np.exp(-vth / slope_voltage) / vdd
    vlimit = np.minimum(vth, vdd)
    per_tin_sub = ksubn * np.expm1(vlimit / slope_voltage)
    blend = (2.0 - alpha) / 2.0 + (alpha - 1.0) / 3.0
    per_tin_strong = np.where(above, (isubn + strong * blend) * (vdd - vth) / vdd, 0.0)

    # Tinref, equation (26), and Qcm, equation (13)
    tinref = (qout + cmeff * vdd) / (per_tin_sub + per_tin_strong)
    fast = tin <= tinref
    qcm = cmeff * vdd * np.where(fast, 1.0, tinref / tin)

    # Tmax and Tov, equations (14) to (16)
    icm = cmeff * vdd / tin
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(strong > 0.0, np.maximum(icm - isubn, 0.0) / strong, np.inf)
        tmax_strong = tin * ((vdd - vth) * share ** (1.0 / alpha) + vth) / vdd
        tmax_sub = tin * (slope_voltage * np.log(icm / isubn) + vth) / vdd
    tmax = np.where(above & (icm > isubn), tmax_strong, tmax_sub)
    tmax = np.clip(np.nan_to_num(tmax, nan=0.0, posinf=np.inf, neginf=0.0), 0.0, tin)
    tov = tmax * (1.0 + vdd * cload / (ihigh * tinref))

    # Qsc, equation (17). At the transition levels Vtinv moves to the DC input of that level and
    # Ivtinv is taken at Vdseff, so that a very slow input crosses each level at its DC input
    # plus one common offset, which then cancels in the transition.
    vout = vdd * (1.0 - swing)
    vtinv = _paper_vtinv(stage, vdd) if rule == "paper" and swing == DELAY_SWING else _dc_root(stage, vdd, vout)
    ivtinv = device.current(driver, width, vtinv, vout if swing == DELAY_SWING else vdseff)
    qsc = np.where(fast, 0.0, SHORT_CIRCUIT_SHARE * ivtinv * np.maximum(tin - tov, 0.0) * (1.0 - tinref / tin))

    # Output crossing, equations (25), (26), (28), (29)
    charge = qout + qcm + qsc
    tvthn = tin * vlimit / vdd
    at_tvthn = tin * per_tin_sub
    at_tin = tin * (per_tin_sub + per_tin_strong)

    very_slow_time = tin * slope_voltage / vdd * np.log1p(charge / (tin * ksubn))
    fast_time = tin + (charge - at_tin) / ihigh

    rise_span = tin - tvthn
    with np.errstate(divide="ignore", invalid="ignore"):
        square = np.where(above, (2.0 - alpha) * strong * vdd / (2.0 * tin * gap), 0.0)
        cube = np.where(above, (alpha - 1.0) * strong * vdd ** 2 / (3.0 * tin ** 2 * gap ** 2), 0.0)
    target = np.clip(charge - at_tvthn, 0.0, None)
    slow_time = tvthn + _cubic_root(isubn, square, cube, target, rise_span)

    region = np.where(charge <= at_tvthn, 0, np.where(charge <= at_tin, 1, 2))
    time = np.select([region == 0, region == 1], [very_slow_time, slow_time], fast_time)
    return Terms(tin, cload, cmeff, vdseff, vth, ihigh, isubn, qout, qcm, qsc, tinref, tmax, tov,
                 vtinv, ivtinv, time, region)


def _prepare(inverter, vdd, tin, cload, edge):
    vdd = _supply(vdd)
    _check_inverter(inverter)
    stage = _stage(inverter, edge)
    tin, cload = _operands(tin, cload)
    cmeff = _coupling(inverter.pmos, inverter.wp, vdd) + _coupling(inverter.nmos, inverter.wn, vdd)
    lumped = cload + _junction(inverter) + drain_coupling(inverter)
    if not np.all(lumped > 0.0):
        raise ModelError("the output has no capacitance (no load, junction or coupling)")
    return vdd, stage, tin, lumped, cmeff


def terms(inverter, vdd, tin, cload, edge, swing=DELAY_SWING):
    """The charge balance at one output swing fraction (0.5 gives Tout50). Of a buffer, that of its first
    stage at net1 for the output `edge`, which sets the class of the input."""
    if isinstance(inverter, Buffer):
        return terms(inverter.first, vdd, tin, first_load(inverter, vdd), opposite(edge), swing)
    if not 0.0 < swing < 1.0:
        raise ModelError(f"output swing fraction must lie between 0 and 1, got {swing}")
    vdd, stage, tin, lumped, cmeff = _prepare(inverter, vdd, tin, cload, edge)
    return _balance(stage, vdd, tin, lumped, cmeff, swing)


def evaluate(inverter, vdd, tin, cload, edge, rule="dc"):
    """Tout50, delay and output transition for a full input ramp tin (s) into an external load cload (F).

    rule "paper" takes Vtinv of the delay from equation (9) and the cases of Section II.A instead of
    the exact DC balance; it is kept to report what that approximation costs.
    """
    if rule not in VTINV_RULES:
        raise ModelError(f"Vtinv rule must be one of {', '.join(VTINV_RULES)}, got {rule!r}")
    if isinstance(inverter, Buffer):
        return chain(inverter, vdd, tin, cload, edge, rule)
    vdd, stage, tin, lumped, cmeff = _prepare(inverter, vdd, tin, cload, edge)
    tout50 = _balance(stage, vdd, tin, lumped, cmeff, DELAY_SWING, rule).time
    early, late = (_balance(stage, vdd, tin, lumped, cmeff, swing).time for swing in TRANSITION_SWINGS)
    return Timing(tout50, tout50 - 0.5 * tin, late - early)


# TWO STAGES IN SERIES

def opposite(edge):
    if edge not in EDGES:
        raise ModelError(f"edge must be 'rise' or 'fall' (output sense), got {edge!r}")
    return EDGES[1 - EDGES.index(edge)]


def first_load(buffer, vdd):
    """Load of a buffer's first stage: the second stage's gates. Its own junctions are the stage's."""
    return input_capacitance(buffer.second, vdd)


def chain(buffer, vdd, tin, cload, edge, rule="dc"):
    """A buffer's output `edge` as its two stages in series. The second stage is driven by a straight ramp
    of the first stage's modelled transition, centred on net1's 50 % crossing, which is all that Section
    II gives for a chain."""
    span = TRANSITION_SWINGS[1] - TRANSITION_SWINGS[0]
    first = evaluate(buffer.first, vdd, tin, first_load(buffer, vdd), opposite(edge), rule)
    ramp = first.transition / span
    second = evaluate(buffer.second, vdd, ramp, cload, edge, rule)
    tout50 = first.tout50 - 0.5 * ramp + second.tout50
    return Timing(tout50, tout50 - 0.5 * np.asarray(tin, dtype=float), second.transition)


def tinrefslow(inverter, vdd, cload, edge):
    """Input ramp above which the output crosses Vdd/2 with the driver still below threshold (inf if never)."""
    vdd, stage, _, lumped, cmeff = _prepare(inverter, vdd, 1.0, cload, edge)

    def very_slow(log_tin):
        return _balance(stage, vdd, np.exp(log_tin), lumped, cmeff, DELAY_SWING).region == 0

    lower = np.log(_balance(stage, vdd, np.ones_like(lumped), lumped, cmeff, DELAY_SWING).tinref)
    upper = lower + np.log(SLOWEST_RATIO)
    exists = very_slow(upper)
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (lower + upper)
        inside = very_slow(middle)
        upper = np.where(inside, middle, upper)
        lower = np.where(inside, lower, middle)
    return np.where(exists, np.exp(upper), np.inf)
