import dataclasses
import json
import os

import numpy as np
import pytest

from niscale import calibrate, device, edge, fit, kit, measure, model, netlist, solver
from niscale.checks import playback

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_params.json")
VDD = 1.2


@pytest.fixture
def inverter():
    with open(CASES) as handle:
        data = json.load(handle)
    return model.Inverter(device.DeviceParams(**data["nmos"]), device.DeviceParams(**data["pmos"]),
                          data["wn"], data["wp"])


# HAND CALCULATION

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_step_into_a_large_load_takes_cv_over_2i(inverter, edge):
    load = 1e-12
    stage = model._stage(inverter, edge)
    on = float(device.current(stage.driver, stage.wd, VDD, 0.75 * VDD))
    hand = load * VDD / (2.0 * on)
    timing = solver.evaluate(inverter, VDD, 1e-15, load, edge)
    assert float(timing.tout50) == pytest.approx(hand, rel=0.05)


def test_slope_matches_a_central_difference(inverter):
    vgs, vds = np.meshgrid(np.linspace(0.0, VDD, 13), np.linspace(-0.05, VDD, 14))
    for params in (inverter.nmos, inverter.pmos):
        current, slope = device.current_slope(params, 1e-6, vgs, vds)
        step = 1e-6
        difference = (device.current(params, 1e-6, vgs, vds + step)
                      - device.current(params, 1e-6, vgs, vds - step)) / (2 * step)
        assert np.allclose(current, device.current(params, 1e-6, vgs, vds), rtol=1e-12, atol=0.0)
        assert np.allclose(slope, difference, rtol=1e-5, atol=1e-9 * np.abs(difference).max())


# CROSSINGS

def test_crossings_come_in_order_when_close(inverter):
    # a slow ramp into no load switches the output within a small part of the ramp
    strong = dataclasses.replace(inverter, wn=inverter.wn * 20, wp=inverter.wp * 20)
    ramp = 2e-9
    edges = {sense: solver.evaluate(strong, VDD, ramp, 0.0, sense) for sense in model.EDGES}
    for sense, timing in edges.items():
        transition = float(timing.transition)
        assert 0.0 < transition < 0.15 * ramp, sense
        stage = model._stage(strong, sense)
        points = solver._Points(solver._stack([(stage.driver, stage.wd)], [1]),
                                solver._stack([(stage.other, stage.wo)], [1]), VDD, np.array([ramp]),
                                np.array([model.coupling(strong, VDD) + model._junction(strong)]),
                                model.coupling(strong, VDD), np.array([solver._start(stage, VDD)]),
                                edge.RAMP.shape())
        times = solver._window_times(points.ramp, np.array([0.3 * ramp]), np.array([0.7 * ramp]))
        vout = solver._integrate(points, times)
        crossings = [float(solver._crossings(times, vout, level * VDD)[0]) for level in solver.LEVELS]
        assert crossings[0] < crossings[1] < crossings[2], sense


def test_crossing_found_between_nodes_and_missing_gives_nan():
    times = np.array([[0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0]])
    vout = np.array([[1.0, 0.9, 0.3, 0.1], [1.0, 0.9, 0.8, 0.7]])
    found = solver._crossings(times, vout, 0.5)
    assert found[0] == pytest.approx(1.0 + 0.4 / 0.6)
    assert np.isnan(found[1])


def test_an_output_held_by_an_opposing_device_that_never_turns_off_fails(inverter):
    held = dataclasses.replace(inverter, wn=inverter.wn * 1e-3, pmos=dataclasses.replace(inverter.pmos, vth0=-0.3))
    with pytest.raises(solver.SolverError, match="does not reach"):
        solver.evaluate(held, VDD, 1e-10, 1e-15, "fall")


def test_an_output_that_starts_past_its_first_crossing_fails(inverter):
    leaky = dataclasses.replace(inverter, wp=inverter.wp * 1e-3, nmos=dataclasses.replace(inverter.nmos, vth0=-0.3))
    with pytest.raises(solver.SolverError, match="starts at"):
        solver.evaluate(leaky, VDD, 1e-10, 1e-15, "fall")


def test_negative_dibl_is_refused(inverter):
    bent = dataclasses.replace(inverter, nmos=dataclasses.replace(inverter.nmos, eta=-0.01))
    with pytest.raises(solver.SolverError, match="DIBL"):
        solver.evaluate(bent, VDD, 1e-10, 1e-15, "fall")


def test_too_few_newton_rounds_fail(inverter, monkeypatch):
    monkeypatch.setattr(solver, "NEWTON", 1)
    with pytest.raises(solver.SolverError, match="Newton left"):
        solver.evaluate(inverter, VDD, 1e-9, 1e-15, "fall")


@pytest.mark.parametrize("tin, load, edge, message", [
    (-1e-10, 1e-15, "fall", "input transition"),
    (1e-10, -1e-15, "fall", "load"),
    (1e-10, 1e-15, "up", "edge"),
    (np.nan, 1e-15, "rise", "input transition"),
])
def test_bad_operands_fail(inverter, tin, load, edge, message):
    with pytest.raises(model.ModelError, match=message):
        solver.evaluate(inverter, VDD, tin, load, edge)


def test_edges_together_equal_edges_apart(inverter):
    tin = np.array([2e-11, 4e-10, 3e-9])
    load = np.array([1e-15, 2e-14, 2e-13])
    together = solver.timings(inverter, VDD, tin, load)
    for edge in model.EDGES:
        apart = solver.evaluate(inverter, VDD, tin, load, edge)
        assert np.allclose(together[edge].tout50, apart.tout50, rtol=1e-12)
        assert np.allclose(together[edge].transition, apart.transition, rtol=1e-12)


# Tout50 and transition (s) of the stored inverter and of the buffer made of it, 1.2 V, on the library's edge, at
# 2e-11, 4e-10 and 3e-9 s into 1e-15, 2e-14 and 2e-13 F, as the solver gave them at commit e9f9c63. The tables
# must not move when the solver is made faster.
KEPT = {
    ("inverter", "rise"): ([1.8780998774184572e-11, 2.266786095662987e-10, 1.7863670576894526e-09],
                           [9.968759274288713e-12, 1.0574704582179124e-10, 9.248793775495328e-10]),
    ("inverter", "fall"): ([1.559834489837645e-11, 1.9616475157023066e-10, 1.5400578189368227e-09],
                           [6.8906688613627344e-12, 8.37484445425368e-11, 7.142667561698958e-10]),
    ("buffer", "rise"): ([4.536458558266958e-11, 2.0751905139124904e-10, 1.1860599008686733e-09],
                         [1.7955347409009332e-11, 4.5087187524761113e-11, 2.976693597069104e-10]),
    ("buffer", "fall"): ([5.289778427999148e-11, 2.2469249762356733e-10, 1.2955445307285e-09],
                         [2.250172632143367e-11, 4.2280507739287086e-11, 2.165925397607859e-10]),
    ("net1", "rise"): ([2.79444711208426e-11, 1.6368834834156542e-10, 9.353553856224722e-10], None),
    ("net1", "fall"): ([4.141070929055997e-11, 1.909326136344196e-10, 1.1098679043046315e-09], None),
}


def test_solver_keeps_its_numbers(inverter):
    buffer = model.Buffer(inverter, dataclasses.replace(inverter, wn=3 * inverter.wn, wp=3 * inverter.wp))
    tin = np.array([2e-11, 4e-10, 3e-9])
    load = np.array([1e-15, 2e-14, 2e-13])
    found = {"inverter": solver.timings(inverter, VDD, tin, load, waveform=edge.DRIVER)}
    found.update(solver.chain_nodes(buffer, VDD, tin, load, waveform=edge.DRIVER))
    found["buffer"] = found.pop("output")
    for (name, sense), (tout50, transition) in KEPT.items():
        np.testing.assert_allclose(found[name][sense].tout50, tout50, rtol=1e-12, atol=0.0)
        if transition is not None:
            np.testing.assert_allclose(found[name][sense].transition, transition, rtol=1e-12, atol=0.0)
    alone = solver.chain_timings(buffer, VDD, tin, load, waveform=edge.DRIVER, node="net1")
    for sense in model.EDGES:
        np.testing.assert_array_equal(alone[sense].tout50, found["net1"][sense].tout50)


def test_a_steeper_ramp_and_a_smaller_load_are_faster(inverter):
    tin = np.array([[1e-11], [1e-10], [1e-9]])
    load = np.array([[1e-15, 1e-14, 1e-13]])
    for edge in model.EDGES:
        timing = solver.evaluate(inverter, VDD, tin, load, edge)
        assert timing.tout50.shape == (3, 3)
        assert np.all(np.diff(timing.tout50, axis=0) > 0) and np.all(np.diff(timing.tout50, axis=1) > 0)
        assert np.all(np.diff(timing.transition, axis=1) > 0)


# AGAINST THE PLAYBACK

CORNERS = [f"typ_{supply}_{temp}" for supply in ("1p20V", "0p60V", "0p40V", "0p20V") for temp in ("m40C", "25C", "125C")]


@pytest.mark.spice
@pytest.mark.parametrize("name", CORNERS)
def test_solver_against_the_playback_on_the_library_edge_at_one_point(name, inv1):
    corner = kit.corner(name)
    params = fit.cell_params(inv1, corner)
    from niscale.flow import corner_index
    index = corner_index(name)
    grid = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]))
    slew, load = float(grid.slews[1]), float(grid.loads[1])
    played = playback.playback_points(inv1, corner, [(slew, load)], params, edge.DRIVER)[0]
    solved = solver.timings(calibrate.inverter(inv1, params), corner.vdd, slew * edge.DRIVER.duration, load,
                            waveform=edge.DRIVER)
    for sense in model.EDGES:
        reference = getattr(played, sense)
        assert float(solved[sense].delay) == pytest.approx(reference.delay, rel=0.05), sense
        assert float(solved[sense].transition) == pytest.approx(reference.transition, rel=0.01), sense


def test_on_the_ramp_the_delay_is_tout50_less_half_the_ramp(inverter):
    tin = 50e-12 / measure.SLEW_SPAN
    found = solver.timings(inverter, 1.2, tin, 10e-15)
    for sense in model.EDGES:
        assert float(found[sense].delay) == pytest.approx(float(found[sense].tout50) - tin / 2, rel=1e-12)


def test_a_slow_tail_delays_the_output_of_a_fast_input(inverter):
    """An edge that reaches 80 % as a ramp does but creeps to the rail keeps the driver short of full drive."""
    tail = edge.Edge("tail", (0.0, 1 / 3, 4 / 3, 4.0), (0.0, 0.2, 0.8, 1.0))
    on_ramp = solver.timings(inverter, 1.2, 10e-12 * edge.RAMP.duration, 50e-15, waveform=edge.RAMP)
    on_tail = solver.timings(inverter, 1.2, 10e-12 * tail.duration, 50e-15, waveform=tail)
    for sense in model.EDGES:
        assert float(on_tail[sense].delay) > float(on_ramp[sense].delay)


@pytest.mark.spice
def test_newton_holds_converged_points_and_stops_a_cycle(inv1):
    """The falling output of inv_1 at typ_1p20V_m40C with 20 fF, a candidate of bench/input_edge.py, at 2.112 ns
    into 1 fF at typ_1p20V_25C: Newton cycled between two guesses near its bounds and left 0.64 C Vdd."""
    candidate = edge.normalised(
        "typ_1p20V_m40C_fall_20fF",
        (0.0, 0.083721, 0.202692, 0.346747, 0.462057, 0.562876, 0.741582, 0.905162, 1.062838, 1.219698, 1.381567,
         1.562876, 1.671789, 1.810502, 2.033094, 2.350753, 3.204221),
        (0.0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1.0))
    corner = kit.corner("typ_1p20V_25C")
    cell_model = calibrate.inverter(inv1, fit.cell_params(inv1, corner))
    together = calibrate.solve(cell_model, corner.vdd, [2.1123630095937823e-09, 2.112e-9], [1e-15, 1e-15], candidate)
    alone = calibrate.solve(cell_model, corner.vdd, [2.112e-9], [1e-15], candidate)
    for sense in model.EDGES:
        assert together[sense]["tout50"][1] == pytest.approx(alone[sense]["tout50"][0], rel=1e-6)
        assert together[sense]["tout50"][0] == pytest.approx(alone[sense]["tout50"][0], rel=1e-3)


# BUFFERS

def stripped(inverter):
    """The stage with its gates and coupling removed, so that it loads nothing before it."""
    bare = {"cg": 0.0, "cm_off": 0.0, "cm_lin": 0.0}
    return dataclasses.replace(inverter, nmos=dataclasses.replace(inverter.nmos, **bare),
                               pmos=dataclasses.replace(inverter.pmos, **bare))


@pytest.fixture
def buffer(inverter):
    return model.Buffer(inverter, dataclasses.replace(inverter, wn=3 * inverter.wn, wp=3 * inverter.wp))


@pytest.mark.parametrize("waveform", [edge.RAMP, edge.DRIVER])
def test_net1_with_nothing_after_it_is_the_first_stage_alone(buffer, waveform):
    # net1 falls as the output rises
    tin = np.array([2e-11, 2e-10, 2e-9])
    unloaded = model.Buffer(buffer.first, stripped(buffer.second))
    net1 = solver.chain_timings(unloaded, VDD, tin, 10e-15, waveform=waveform, node="net1")
    alone = solver.timings(buffer.first, VDD, tin, 0.0, waveform=waveform)
    for sense in model.EDGES:
        other = model.opposite(sense)
        np.testing.assert_allclose(net1[sense].tout50, alone[other].tout50, rtol=2e-3)
        np.testing.assert_allclose(net1[sense].transition, alone[other].transition, rtol=2e-3)
        np.testing.assert_allclose(net1[sense].delay, net1[sense].tout50 - tin * waveform.middle / waveform.duration,
                                   rtol=1e-12)


def rising_stretch(name, times, levels):
    """A node's normalised level as an edge, from its last 0 crossing to where it first reaches 1, with the
    time of that 0 crossing and the edge's length in seconds.

    The input's coupling kicks the level below 0 before it rises, and the tail of the library's edge pushes it
    past 1 after, so both ends are cut and the levels are kept where they rise strictly.
    """
    low = int(np.argmin(levels))
    times, levels = times[low:], levels[low:]
    rising = np.concatenate([[True], np.diff(np.maximum.accumulate(levels)) > 0.0])
    times, levels = times[rising], levels[rising]
    top = min(1.0, float(levels[-1]))
    inside = (levels > 0.0) & (levels < top)
    kept_times = np.concatenate([[np.interp(0.0, levels, times)], times[inside], [np.interp(top, levels, times)]])
    kept_levels = np.concatenate([[0.0], levels[inside], [1.0]])
    return kept_times[0], kept_times[-1] - kept_times[0], edge.normalised(name, kept_times, kept_levels)


def first_stage_edge(buffer, vdd, tin, sense, waveform):
    """net1 of the output edge `sense` from the first stage alone, loaded by the second stage's input capacitance
    to ground, as the second stage's input edge."""
    net1_sense = model.opposite(sense)
    gates = model.input_capacitance(buffer.second, vdd)
    _, stage, _, lumped, coupling = model._prepare(buffer.first, vdd, tin, gates, net1_sense)
    points = solver._Points(solver._stack([(stage.driver, stage.wd)], [1]),
                            solver._stack([(stage.other, stage.wo)], [1]), vdd, np.array([tin]),
                            np.array([float(lumped)]), coupling,
                            np.array([solver._start(stage, vdd)]), waveform.shape())
    alone = float(solver.timings(buffer.first, vdd, tin, gates, (net1_sense,), waveform=waveform)[net1_sense].tout50)
    times = np.linspace(0.0, tin + 4.0 * alone, 8001)
    levels = 1.0 - solver._integrate(points, times[None, :])[0] / vdd
    start, length, stretch = rising_stretch(f"net1_{sense}", times, levels)
    return alone, start + length * stretch.middle / stretch.duration, start, length, stretch


# Tout50 of buf_1 at typ_1p20V_25C, 100 ps on the library's edge into 50 fF, together and stage by stage (ps):
# rise 306.91 against 303.72, fall 285.54 against 280.85 (commit b65d534). The stages in series miss the second
# stage's coupling pulling back on net1 while the output moves, so they come out early, and by less than the
# 6.0 % and 9.3 % that would be missed with the edges swapped. At 10 fF the two edges lie 0.3 % apart, closer
# than that approximation, so a swapped edge could not be seen there.
SERIES_TOLERANCE = 0.025


@pytest.mark.spice
def test_buffer_against_its_stages_solved_one_after_the_other(typical):
    cell = netlist.read_cell("sg13g2_buf_1")
    buffer = calibrate.inverter(cell, fit.cell_params(cell, typical))
    vdd, slew, load = typical.vdd, 100e-12, 50e-15
    tin = slew * edge.DRIVER.duration
    together = solver.timings(buffer, vdd, tin, load, waveform=edge.DRIVER)
    for sense in model.EDGES:
        alone, middle, start, length, stretch = first_stage_edge(buffer, vdd, tin, sense, edge.DRIVER)
        assert middle == pytest.approx(alone, rel=1e-3, abs=0.0), sense
        second = solver.timings(buffer.second, vdd, length, load, (sense,), waveform=stretch)[sense]
        series = start + float(second.tout50)
        error = float(together[sense].tout50) / series - 1.0
        swapped = float(together[model.opposite(sense)].tout50) / series - 1.0
        assert 0.0 < error < SERIES_TOLERANCE, (sense, error)
        assert abs(swapped) > SERIES_TOLERANCE, (sense, swapped)


def test_output_is_the_second_stage_driven_by_the_solved_net1(buffer, monkeypatch):
    """The second stage alone on net1 as the two-node solver found it gives that solver's output, so the coupling
    between net1 and the output is carried both ways."""
    solved = []
    chain_solve = solver._chain_solve
    monkeypatch.setattr(solver, "_chain_solve",
                        lambda chain, rising: solved.append(chain) or chain_solve(chain, rising))
    tin, load = 100e-12 * edge.DRIVER.duration, 5e-15
    together = solver.timings(buffer, VDD, tin, load, waveform=edge.DRIVER)
    horizon = tin + 4.0 * max(float(timing.tout50) for timing in together.values())
    times = np.linspace(0.0, horizon, 1001)
    net1, _ = solver._integrate_chain(solved[0], np.tile(times, (len(model.EDGES), 1)))
    for row, sense in enumerate(model.EDGES):
        levels = 1.0 - net1[row] / VDD if sense == "rise" else net1[row] / VDD
        start, length, stretch = rising_stretch(f"net1_{sense}", times, levels)
        second = solver.timings(buffer.second, VDD, length, load, (sense,), waveform=stretch)[sense]
        expected = together[sense]
        assert start + float(second.tout50) == pytest.approx(float(expected.tout50), rel=1e-3, abs=0.0), sense
        assert float(second.transition) == pytest.approx(float(expected.transition), rel=1e-3, abs=0.0), sense
