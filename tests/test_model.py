import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from niscale import device, model
from niscale.device import DeviceParams

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
STEPS = 1.0 + 1e-6 * np.arange(-20, 21)       # neighbours 1e-6 apart, relative
JUMP_BOUND = 1e-4                             # largest relative change between neighbours
JUMP_RATIO = 5.0                              # largest change over the median change of the sweep


@pytest.fixture(scope="module")
def inverter():
    data = json.loads((CASES / "model_params.json").read_text())
    return model.Inverter(DeviceParams(**data["nmos"]), DeviceParams(**data["pmos"]), data["wn"], data["wp"])


def driver_of(inverter, edge):
    return (inverter.nmos, inverter.wn) if edge == "fall" else (inverter.pmos, inverter.wp)


def swapped(inverter):
    return model.Inverter(inverter.pmos, inverter.nmos, inverter.wp, inverter.wn)


def coupling_by_hand(inverter, vdd):
    total = 0.0
    for params, width in ((inverter.nmos, inverter.wn), (inverter.pmos, inverter.wp)):
        vthmin = min(max(params.vth0 - params.eta * vdd, 0.0), vdd)
        total += width * (params.cm_lin * (vdd - vthmin) + params.cm_off * vthmin) / vdd
    return total


def own_by_hand(inverter):
    """The output's own capacitance less the load: junctions and the drain side of the coupling."""
    return sum(width * (params.cj + params.cm_drain)
               for params, width in ((inverter.nmos, inverter.wn), (inverter.pmos, inverter.wp)))


def thermal(params):
    return BOLTZMANN * (params.temp + 273.15) / CHARGE


def assert_continuous(values, label):
    values = np.asarray(values, dtype=float)
    changes = np.abs(np.diff(values)) / np.abs(values[1:])
    assert changes.max() <= JUMP_BOUND, f"{label}: jump {changes.max():.3g}"
    assert changes.max() <= JUMP_RATIO * max(np.median(changes), 1e-12), \
        f"{label}: jump {changes.max():.3g} against median change {np.median(changes):.3g}"


# HAND CALCULATIONS

@pytest.mark.parametrize("edge", model.EDGES)
def test_step_into_large_load_is_cv_over_2i(inverter, edge):
    vdd, load = 1.2, 1e-12
    params, width = driver_of(inverter, edge)
    current = device.current(params, width, vdd, 0.75 * vdd)
    timing = model.evaluate(inverter, vdd, 1e-15, load, edge)
    assert float(timing.tout50) == pytest.approx(load * vdd / 2 / current, rel=0.02)
    assert float(timing.delay) == pytest.approx(float(timing.tout50) - 0.5e-15)


@pytest.mark.parametrize("edge", model.EDGES)
def test_step_into_large_load_transition(inverter, edge):
    vdd, load = 1.2, 1e-12
    params, width = driver_of(inverter, edge)
    early = 0.2 * load * vdd / device.current(params, width, vdd, 0.9 * vdd)
    late = 0.8 * load * vdd / device.current(params, width, vdd, 0.6 * vdd)
    timing = model.evaluate(inverter, vdd, 1e-15, load, edge)
    assert float(timing.transition) == pytest.approx(late - early, rel=0.02)


def test_step_edges_differ(inverter):
    fall = model.evaluate(inverter, 1.2, 1e-15, 1e-12, "fall").tout50
    rise = model.evaluate(inverter, 1.2, 1e-15, 1e-12, "rise").tout50
    assert rise / fall > 1.3


@pytest.mark.parametrize("edge", model.EDGES)
def test_subthreshold_fast_input_closed_form(inverter, edge):
    vdd, tin, load = 0.2, 1e-9, 5e-15
    params, width = driver_of(inverter, edge)
    slope = params.n * thermal(params)
    cmeff = coupling_by_hand(inverter, vdd)
    lumped = load + own_by_hand(inverter)
    vdseff = vdd * (1.5 + min(cmeff / lumped, 1.0)) / 2
    vth = params.vth0 - params.eta * vdseff
    assert vdd < vth
    ihigh = float(device.current(params, width, vdd, vdseff))
    isub = ihigh * math.exp((vth - vdd) / slope)
    rising = tin * isub * slope * math.exp(-vth / slope) * (math.exp(vdd / slope) - 1) / vdd
    expected = tin + (lumped * vdd / 2 + cmeff * vdd - rising) / ihigh

    timing = model.evaluate(inverter, vdd, tin, load, edge)
    assert float(timing.tout50) == pytest.approx(expected, rel=1e-9)
    assert int(model.terms(inverter, vdd, tin, load, edge).region) == 2


@pytest.mark.parametrize("edge", model.EDGES)
def test_slow_input_superthreshold_by_hand(inverter, edge):
    vdd, load = 1.2, 2e-15
    params, width = driver_of(inverter, edge)
    ut = thermal(params)
    slope = params.n * ut
    cmeff = coupling_by_hand(inverter, vdd)
    lumped = load + own_by_hand(inverter)
    vdseff = vdd * (1.5 + min(cmeff / lumped, 1.0)) / 2
    vth = params.vth0 - params.eta * vdseff
    isub = float(device.current(params, width, vth, vdseff))
    ihigh = float(device.current(params, width, vdd, vdseff))
    strong = ihigh - isub
    alpha = params.alpha
    qout = lumped * vdd / 2
    per_tin = (isub * slope * (1 - math.exp(-vth / slope))
               + (isub + strong * ((2 - alpha) / 2 + (alpha - 1) / 3)) * (vdd - vth)) / vdd
    tinref = (qout + cmeff * vdd) / per_tin
    tin = 6 * tinref

    # Tmax, Tov and Qsc
    icm = cmeff * vdd / tin
    assert icm > isub
    tmax = min(tin * ((vdd - vth) * ((icm - isub) / strong) ** (1 / alpha) + vth) / vdd, tin)
    tov = tmax * (1 + vdd * lumped / (ihigh * tinref))
    vtinv = model.vtinv(inverter, vdd) if edge == "fall" else vdd - model.vtinv(inverter, vdd)
    ivtinv = device.current(params, width, vtinv, vdd / 2)
    qsc = 0.25 * ivtinv * (tin - tov) * (1 - tinref / tin)
    charge = qout + cmeff * vdd * tinref / tin + qsc

    # blended alpha = 1 and alpha = 2 charge after Tvthn, as a cubic in the time past Tvthn
    below = tin * isub * slope * (1 - math.exp(-vth / slope)) / vdd
    square = (2 - alpha) * strong * vdd / (2 * tin * (vdd - vth))
    cube = (alpha - 1) * strong * vdd ** 2 / (3 * tin ** 2 * (vdd - vth) ** 2)
    roots = np.roots([cube, square, isub, -(charge - below)])
    past = min(root.real for root in roots if abs(root.imag) < 1e-30 and root.real > 0)
    expected = tin * vth / vdd + past
    assert expected < tin

    terms = model.terms(inverter, vdd, tin, load, edge)
    assert int(terms.region) == 1
    assert float(terms.qsc) == pytest.approx(qsc, rel=1e-9)
    assert float(model.evaluate(inverter, vdd, tin, load, edge).tout50) == pytest.approx(expected, rel=1e-9)


# Finding M2 of the design review: the very slow limit of equation (17) crosses Vdd/2 off the DC
# threshold. Measured offsets of Tout50 from the time at which the ramp reaches the threshold, on the
# parameters of tests/cases/model_params.json; every case misses 1 %, so each is an expected failure.
SLOW_DC_OFFSETS = {(1.2, "rise"): "+1.30", (1.2, "fall"): "+8.21", (0.8, "rise"): "+11.30", (0.8, "fall"): "+13.01",
                   (0.6, "rise"): "+12.78", (0.6, "fall"): "+10.50", (0.4, "rise"): "+6.36", (0.4, "fall"): "+3.40",
                   (0.2, "rise"): "-22.79", (0.2, "fall"): "-17.60"}


def slow_dc_case(vdd, edge):
    reason = (f"niscale:miss:very_slow_dc_threshold the very slow limit crosses Vdd/2 "
              f"{SLOW_DC_OFFSETS[(vdd, edge)]} % off the DC threshold at {vdd:g} V, {edge}")
    return pytest.param(edge, vdd, marks=pytest.mark.xfail(strict=True, reason=reason), id=f"{edge}-{vdd:g}")


def slow_dc_times(inverter, vdd, edge):
    """Tout50 at an input of 1000 Tinref into 1 fF, and the time at which that ramp reaches the DC threshold."""
    tinref = float(model.terms(inverter, vdd, 1.0, 1e-15, edge).tinref)
    tin = 1000 * tinref
    vtinv = model.vtinv(inverter, vdd)
    crossing = vtinv if edge == "fall" else vdd - vtinv
    return float(model.evaluate(inverter, vdd, tin, 1e-15, edge).tout50), crossing / vdd * tin


@pytest.mark.parametrize("edge, vdd", [slow_dc_case(vdd, edge) for vdd, edge in SLOW_DC_OFFSETS])
def test_very_slow_input_follows_dc_threshold(inverter, vdd, edge):
    tout50, threshold_time = slow_dc_times(inverter, vdd, edge)
    assert tout50 == pytest.approx(threshold_time, rel=0.01)


@pytest.mark.parametrize("vdd, edge", list(SLOW_DC_OFFSETS))
def test_very_slow_offsets_as_listed(inverter, vdd, edge):
    """The offsets written in the expected failures above are the measured ones, to 0.01 %."""
    tout50, threshold_time = slow_dc_times(inverter, vdd, edge)
    assert (tout50 / threshold_time - 1.0) * 100 == pytest.approx(float(SLOW_DC_OFFSETS[(vdd, edge)]), abs=0.006)


# INVERTER THRESHOLD

@pytest.mark.parametrize("vdd", [1.2, 0.8, 0.6, 0.4, 0.2])
def test_vtinv_balances_the_currents(inverter, vdd):
    def excess(vin):
        return float(device.current(inverter.nmos, inverter.wn, vin, vdd / 2)
                     - device.current(inverter.pmos, inverter.wp, vdd - vin, vdd / 2))
    low, high = 0.0, vdd
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if excess(middle) > 0 else (middle, high)
    assert model.vtinv(inverter, vdd) == pytest.approx(low, abs=1e-6)
    assert vdd - model.vtinv(swapped(inverter), vdd) == pytest.approx(low, abs=1e-6)


@pytest.mark.parametrize("edge, swing", [("fall", 0.2), ("fall", 0.8), ("rise", 0.2), ("rise", 0.8)])
def test_dc_input_balances_the_currents_at_its_output_level(inverter, edge, swing):
    # in the rising output's frame the PMOS drives, its Vsg is the input and its Vsd the output
    vdd = 0.6
    vout = vdd * (1 - swing) if edge == "fall" else vdd * swing
    def excess(vin):
        return float(device.current(inverter.nmos, inverter.wn, vin, vout)
                     - device.current(inverter.pmos, inverter.wp, vdd - vin, vdd - vout))
    low, high = 0.0, vdd
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if excess(middle) > 0 else (middle, high)
    expected = low if edge == "fall" else vdd - low
    assert model.dc_input(inverter, vdd, edge, swing) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("swing", [0.0, 1.0, -0.2])
def test_dc_input_outside_the_swing_is_refused(inverter, swing):
    with pytest.raises(model.ModelError, match="swing"):
        model.dc_input(inverter, 0.6, "fall", swing)


def test_threshold_cases(inverter):
    high = model.inverter_threshold(inverter, 1.2)
    assert high.case == 1 and high.vov > 0 and high.pnref1 < high.pn < high.pnref2
    low = model.inverter_threshold(inverter, 0.4)
    assert low.case == 4 and low.vov < 0

    # case (4) balances the two (2a) exponentials exactly; the joined current's root lies 3.9 mV off
    nmos, pmos = inverter.nmos, inverter.pmos
    vthn, vthp = nmos.vth0 - nmos.eta * 0.2, pmos.vth0 - pmos.eta * 0.2
    def excess(vin):
        return (nmos.i0 * inverter.wn * math.exp((vin - vthn) / (nmos.n * thermal(nmos)))
                - pmos.i0 * inverter.wp * math.exp((0.4 - vin - vthp) / (pmos.n * thermal(pmos))))
    assert excess(low.paper) == pytest.approx(0.0, abs=1e-6 * nmos.i0 * inverter.wn)
    assert low.paper == pytest.approx(low.vtinv, abs=5e-3)
    weak = model.inverter_threshold(dataclasses.replace(inverter, wp=inverter.wn * high.pnref1 / 2), 1.2)
    strong = model.inverter_threshold(dataclasses.replace(inverter, wp=inverter.wn * high.pnref2 * 2), 1.2)
    assert (weak.case, strong.case) == (2, 3)
    assert weak.vtinv < high.vtinv < strong.vtinv


# BOTH EDGES

def test_swapped_roles_give_the_exchanged_edge(inverter):
    tins = np.geomspace(10e-12, 5e-9, 5)[:, None]
    loads = np.geomspace(1e-15, 300e-15, 4)[None, :]
    for vdd in (1.2, 0.4):
        rise = model.evaluate(inverter, vdd, tins, loads, "rise")
        fall = model.evaluate(inverter, vdd, tins, loads, "fall")
        exchanged = model.evaluate(swapped(inverter), vdd, tins, loads, "fall")
        np.testing.assert_allclose(exchanged.tout50, rise.tout50, rtol=1e-12)
        np.testing.assert_allclose(exchanged.transition, rise.transition, rtol=1e-12)
        assert np.max(np.abs(rise.tout50 / fall.tout50 - 1)) > 0.05


# CLASS BOUNDARIES

@pytest.mark.parametrize("edge", model.EDGES)
@pytest.mark.parametrize("vdd", [1.2, 0.4, 0.2])
@pytest.mark.parametrize("swing", [0.5, 0.2, 0.8])
def test_continuous_across_tinref(inverter, edge, vdd, swing):
    for load in (1e-15, 30e-15):
        tinref = float(model.terms(inverter, vdd, 1.0, load, edge, swing).tinref)
        terms = model.terms(inverter, vdd, tinref * STEPS, load, edge, swing)
        assert terms.region[0] == 2 and terms.region[-1] != 2
        assert_continuous(terms.time, f"Tinref {edge} {vdd} V swing {swing}")


@pytest.mark.parametrize("edge", model.EDGES)
def test_continuous_across_tinrefslow(inverter, edge):
    vdd = 0.4
    for load in (1e-15, 30e-15):
        slow = float(model.tinrefslow(inverter, vdd, load, edge))
        assert math.isfinite(slow)
        terms = model.terms(inverter, vdd, slow * STEPS, load, edge)
        assert (terms.region[0], terms.region[-1]) == (1, 0)
        assert_continuous(terms.time, f"Tinrefslow {edge}")
        assert_continuous(model.evaluate(inverter, vdd, slow * STEPS, load, edge).transition, "transition")


def test_no_very_slow_class_at_nominal_supply(inverter):
    assert np.all(np.isinf(model.tinrefslow(inverter, 1.2, [1e-15, 300e-15], "fall")))


@pytest.mark.parametrize("edge", model.EDGES)
@pytest.mark.parametrize("tin", [1e-12, 1e-8, 1e-6])
def test_continuous_across_vdd_at_vthneff(inverter, edge, tin):
    load = 5e-15
    vdd = 0.3
    for _ in range(60):
        vdd = float(model.terms(inverter, vdd, tin, load, edge).vthneff)
    supplies = vdd * STEPS
    above = [float(model.terms(inverter, supply, tin, load, edge).vthneff) < supply for supply in supplies]
    assert not above[0] and above[-1]
    timings = [model.evaluate(inverter, supply, tin, load, edge) for supply in supplies]
    assert_continuous([float(timing.tout50) for timing in timings], f"Vdd = Vthneff {edge} tout50")
    assert_continuous([float(timing.transition) for timing in timings], f"Vdd = Vthneff {edge} transition")


@pytest.mark.parametrize("vdd", [1.2, 0.4])
@pytest.mark.parametrize("which", ["pnref1", "pnref2"])
def test_continuous_across_pn_references(inverter, vdd, which):
    reference = getattr(model.inverter_threshold(inverter, vdd), which)
    cases, thresholds, times = set(), [], []
    for ratio in reference * STEPS:
        other = dataclasses.replace(inverter, wp=inverter.wn * ratio)
        threshold = model.inverter_threshold(other, vdd)
        cases.add(threshold.case)
        thresholds.append(threshold.vtinv)
        times.append(float(model.evaluate(other, vdd, 1e-9 if vdd > 1 else 1e-6, 2e-15, "fall").tout50))
    assert len(cases) == 2
    assert_continuous(thresholds, f"Vtinv at {which}")
    assert_continuous(times, f"Tout50 at {which}")


# SHAPES AND TRENDS

def test_table_broadcast(inverter):
    tins = np.geomspace(31e-12, 4.2e-9, 7)
    loads = np.geomspace(1e-15, 300e-15, 7)
    table = model.evaluate(inverter, 1.2, tins[:, None], loads[None, :], "fall")
    assert table.tout50.shape == table.delay.shape == table.transition.shape == (7, 7)
    single = model.evaluate(inverter, 1.2, tins[3], loads[5], "fall")
    assert table.tout50[3, 5] == pytest.approx(float(single.tout50), rel=1e-12)
    assert table.transition[3, 5] == pytest.approx(float(single.transition), rel=1e-12)
    assert np.all(np.diff(table.tout50, axis=0) > 0)
    assert np.all(np.diff(table.tout50, axis=1) > 0)
    assert np.all(table.transition > 0)
    np.testing.assert_allclose(table.delay, table.tout50 - tins[:, None] / 2)


def test_input_capacitance_by_hand(inverter):
    expected = inverter.nmos.cg * inverter.wn + inverter.pmos.cg * inverter.wp
    assert model.input_capacitance(inverter, 1.2) == pytest.approx(expected, rel=1e-9, abs=0.0)
    assert model.coupling(inverter, 1.2) == pytest.approx(coupling_by_hand(inverter, 1.2), rel=1e-9, abs=0.0)


# BAD INPUT

@pytest.mark.parametrize("vdd, tin, cload, edge, message", [
    (1.2, 0.0, 1e-15, "fall", "input transition must be positive"),
    (1.2, -1e-12, 1e-15, "fall", "input transition must be positive"),
    (1.2, [1e-12, np.nan], 1e-15, "fall", "input transition must be positive"),
    (1.2, 1e-12, -1e-18, "fall", "load must be non-negative"),
    (1.2, 1e-12, np.inf, "fall", "load must be non-negative"),
    (0.0, 1e-12, 1e-15, "fall", "supply must be positive"),
    (-1.2, 1e-12, 1e-15, "fall", "supply must be positive"),
    ("high", 1e-12, 1e-15, "fall", "supply must be a number"),
    (1.2, 1e-12, 1e-15, "up", "edge must be 'rise' or 'fall'"),
    (1.2, [1e-12, 2e-12], [1e-15, 2e-15, 3e-15], "fall", "do not broadcast"),
    (1.2, "fast", 1e-15, "fall", "must be numbers"),
])
def test_bad_input(inverter, vdd, tin, cload, edge, message):
    with pytest.raises(model.ModelError, match=message):
        model.evaluate(inverter, vdd, tin, cload, edge)


def test_zero_load_is_accepted(inverter):
    assert float(model.evaluate(inverter, 1.2, 20e-12, 0.0, "fall").tout50) > 0


@pytest.mark.parametrize("change, message", [
    ({"wn": 0.0}, "wn must be a positive width"),
    ({"wp": -1e-6}, "wp must be a positive width"),
])
def test_bad_widths(inverter, change, message):
    with pytest.raises(model.ModelError, match=message):
        model.evaluate(dataclasses.replace(inverter, **change), 1.2, 20e-12, 1e-15, "fall")


@pytest.mark.parametrize("alpha", [0.99, 2.01])
def test_alpha_outside_the_blend(inverter, alpha):
    bad = dataclasses.replace(inverter, pmos=dataclasses.replace(inverter.pmos, alpha=alpha))
    with pytest.raises(model.ModelError, match="pmos: alpha"):
        model.evaluate(bad, 1.2, 20e-12, 1e-15, "rise")
    with pytest.raises(model.ModelError, match="pmos: alpha"):
        model.vtinv(bad, 1.2)


def test_alpha_at_the_blend_ends(inverter):
    for alpha in (1.0, 2.0):
        edge = dataclasses.replace(inverter, nmos=dataclasses.replace(inverter.nmos, alpha=alpha))
        assert float(model.evaluate(edge, 1.2, 200e-12, 2e-15, "fall").tout50) > 0


def test_missing_device(inverter):
    with pytest.raises(model.ModelError, match="nmos must be DeviceParams"):
        model.evaluate(dataclasses.replace(inverter, nmos=None), 1.2, 20e-12, 1e-15, "fall")
    with pytest.raises(model.ModelError, match="expected an Inverter"):
        model.evaluate({"nmos": inverter.nmos}, 1.2, 20e-12, 1e-15, "fall")


def test_bad_swing(inverter):
    with pytest.raises(model.ModelError, match="swing fraction"):
        model.terms(inverter, 1.2, 20e-12, 1e-15, "fall", swing=1.0)


def test_output_without_capacitance(inverter):
    bare = {"cj": 0.0, "cm_off": 0.0, "cm_lin": 0.0, "cm_drain": 0.0}
    empty = model.Inverter(dataclasses.replace(inverter.nmos, **bare), dataclasses.replace(inverter.pmos, **bare),
                           inverter.wn, inverter.wp)
    with pytest.raises(model.ModelError, match="no capacitance"):
        model.evaluate(empty, 1.2, 20e-12, 0.0, "fall")
    assert float(model.evaluate(empty, 1.2, 20e-12, 1e-15, "fall").tout50) > 0


def test_paper_rule_moves_vtinv_of_the_delay_to_equation_9(inverter, monkeypatch):
    exact = model.evaluate(inverter, 1.2, 1e-8, 1e-15, "fall")
    paper = model.evaluate(inverter, 1.2, 1e-8, 1e-15, "fall", rule="paper")
    threshold = model.inverter_threshold(inverter, 1.2, "fall")
    assert threshold.paper != pytest.approx(threshold.vtinv, abs=1e-3)
    assert float(paper.delay) != pytest.approx(float(exact.delay), rel=1e-3)

    # the exact rule with its Vdd/2 root moved to equation (9) gives the paper rule's delay
    root = model._dc_root
    monkeypatch.setattr(model, "_dc_root",
                        lambda stage, vdd, vout: threshold.paper if vout == 0.6 else root(stage, vdd, vout))
    moved = model.evaluate(inverter, 1.2, 1e-8, 1e-15, "fall")
    assert float(moved.delay) == pytest.approx(float(paper.delay), rel=1e-12)


def test_unknown_vtinv_rule_fails(inverter):
    with pytest.raises(model.ModelError, match="Vtinv rule"):
        model.evaluate(inverter, 1.2, 1e-8, 1e-15, "fall", rule="nokit")


# BUFFERS

@pytest.fixture(scope="module")
def buffer(inverter):
    return model.Buffer(inverter, dataclasses.replace(inverter, wn=3 * inverter.wn, wp=3 * inverter.wp))


def by_hand(buffer, vdd, tin, load, edge, first_edge):
    first = model.evaluate(buffer.first, vdd, tin, model.input_capacitance(buffer.second, vdd), first_edge)
    ramp = first.transition / 0.6
    second = model.evaluate(buffer.second, vdd, ramp, load, edge)
    tout50 = first.tout50 - ramp / 2 + second.tout50
    return tout50, tout50 - tin / 2, second.transition


@pytest.mark.parametrize("edge", model.EDGES)
@pytest.mark.parametrize("vdd", [1.2, 0.4])
def test_buffer_is_its_stages_in_series(buffer, edge, vdd):
    tins = np.geomspace(10e-12, 5e-9, 4)[:, None]
    loads = np.geomspace(1e-15, 300e-15, 3)[None, :]
    timing = model.evaluate(buffer, vdd, tins, loads, edge)
    tout50, delay, transition = by_hand(buffer, vdd, tins, loads, edge, model.opposite(edge))
    np.testing.assert_allclose(timing.tout50, tout50, rtol=1e-12)
    np.testing.assert_allclose(timing.delay, delay, rtol=1e-12)
    np.testing.assert_allclose(timing.transition, transition, rtol=1e-12)

    # the first stage on the output's own edge would be caught
    tout50, _, _ = by_hand(buffer, vdd, tins, loads, edge, edge)
    assert np.max(np.abs(timing.tout50 / tout50 - 1)) > 0.01


@pytest.mark.parametrize("edge", model.EDGES)
def test_buffer_terms_are_those_of_its_first_stage(buffer, edge):
    tins = np.geomspace(10e-12, 5e-9, 4)
    found = model.terms(buffer, 1.2, tins, 50e-15, edge)
    first = model.terms(buffer.first, 1.2, tins, model.input_capacitance(buffer.second, 1.2), model.opposite(edge))
    for name in ("time", "tinref", "region", "cload", "qout"):
        np.testing.assert_array_equal(getattr(found, name), getattr(first, name), err_msg=name)


def test_buffer_input_capacitance_is_its_first_stage(buffer):
    first = buffer.first
    expected = first.nmos.cg * first.wn + first.pmos.cg * first.wp
    assert model.input_capacitance(buffer, 1.2) == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_buffer_has_no_single_coupling(buffer):
    with pytest.raises(model.ModelError, match="a buffer has two stages"):
        model.coupling(buffer, 1.2)
    with pytest.raises(model.ModelError, match="a buffer has two stages"):
        model.vtinv(buffer, 1.2)
