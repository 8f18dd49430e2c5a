import re

import numpy as np
import pytest

from niscale import calibrate, measure, spice

SLEWS = (18.6e-12, 2.5074e-9)
LOADS = (1e-15, 300e-15)


def test_lattice_holds_fastest_and_slowest_slew_at_the_smallest_load():
    grid = calibrate.lattice(SLEWS, LOADS)
    points = grid.points
    assert len(points) == 8
    assert (pytest.approx(SLEWS[0]), pytest.approx(LOADS[0])) in [(s, c) for s, c in points]
    assert any(s == pytest.approx(SLEWS[1]) and c == pytest.approx(LOADS[0]) for s, c in points)
    assert len(set(points)) == 8


def test_lattice_sits_at_its_positions_on_the_log_axes():
    grid = calibrate.lattice(SLEWS, LOADS)
    for values, (low, high), positions in ((grid.slews, SLEWS, calibrate.SLEW_POSITIONS),
                                           (grid.loads, LOADS, calibrate.LOAD_POSITIONS)):
        assert np.log(values / low) / np.log(high / low) == pytest.approx(positions)
        assert values[0] == low and values[-1] == high


def test_bad_range_is_refused():
    with pytest.raises(calibrate.CalibrationError, match="bad table range"):
        calibrate.lattice((2e-9, 1e-11), LOADS)


def test_transient_runs_per_cell_and_corner(monkeypatch, inv1, typical):
    decks = []

    def fake_run(deck, expect=(), tables=(), cache=True):
        decks.append(deck)
        transfer = np.column_stack([np.linspace(0.0, 1.2, 13), np.linspace(1.2, 0.0, 13)])
        values = {name: 2e-10 if name.startswith("qi80_") else 1e-10 for name in expect}
        return spice.Result(values, {name: transfer for name in tables})

    monkeypatch.setattr(spice, "run", fake_run)
    grid = calibrate.lattice(SLEWS, LOADS)
    measure.pulse_points(inv1, typical, grid.points)
    pulse_decks = [deck for deck in decks if "tran " in deck]
    assert len(pulse_decks) == 1
    runs = len(re.findall(r"^tran ", pulse_decks[0], flags=re.MULTILINE))
    assert runs == 8 <= calibrate.MAX_RUNS


def calibration(errors_rise, errors_fall, kind="fast"):
    """A calibration whose fit check has these errors, every point of input class `kind`."""
    grid = calibrate.lattice(SLEWS, LOADS)
    points = grid.points
    spice_values = [1e-10 * (index + 1) for index in range(8)]
    def table():
        return {edge: {"tout50": list(spice_values), "transition": list(spice_values), "delay": list(spice_values)}
                for edge in calibrate.EDGES}
    errors = {"rise": list(errors_rise), "fall": list(errors_fall)}
    classes = {edge: [kind] * 8 for edge in calibrate.EDGES}
    checks = [calibrate.Check("fit", "tout50", errors, classes, calibrate.FIT_BOUNDS)]
    return calibrate.Calibration("sg13g2_inv_1", "typ_1p20V_25C", grid.slews.tolist(), grid.loads.tolist(), points,
                                 table(), table(), {"edge": table(), "ramp": table()}, 3e-15, 2.9e-15, {"rise": 2.5e-15, "fall": 2.5e-15}, 8,
                                 "test", checks)


ARC_BOUNDS = {"inverter": (calibrate.FIT_BOUNDS, calibrate.APPROXIMATION_BOUNDS, calibrate.QCM_BOUND,
                           calibrate.FASTEST_BOUND),
              "buffer": (calibrate.BUFFER_FIT_BOUNDS, calibrate.BUFFER_APPROXIMATION_BOUNDS, calibrate.BUFFER_QCM_BOUND,
                         calibrate.BUFFER_FASTEST_BOUND)}
BOUNDS = [(arc, name, quantity, kind, bound)
          for arc, (fit_bounds, approximation_bounds, qcm_bound, fastest_bound) in ARC_BOUNDS.items()
          for name, quantity, bounds in
          (("fit", "tout50", fit_bounds), ("approximation", "tout50", approximation_bounds),
           ("approximation", "delay", {"fast": qcm_bound, calibrate.FASTEST: fastest_bound}))
          for kind, bound in bounds.items()]


@pytest.mark.parametrize("arc, name, quantity, kind, bound", BOUNDS)
@pytest.mark.parametrize("sign", [1, -1])
def test_each_raw_bound_just_inside_and_just_past(arc, name, quantity, kind, bound, sign):
    classes = {edge: [kind] * 8 for edge in calibrate.EDGES}
    fit_bounds, approximation_bounds, qcm_bound, fastest_bound = ARC_BOUNDS[arc]
    bounds = {"fit": fit_bounds, "approximation": approximation_bounds}[name]
    if quantity == "delay":
        bounds = {"fast": qcm_bound, calibrate.FASTEST: fastest_bound}
    points = calibrate.lattice(SLEWS, LOADS).points
    inside = calibrate.Check(name, quantity, {"rise": [sign * 0.999 * bound] + [0.0] * 7, "fall": [0.0] * 8},
                             classes, bounds)
    past = calibrate.Check(name, quantity, {"rise": [0.0] * 8, "fall": [0.0] * 7 + [sign * 1.001 * bound]},
                           classes, bounds)
    assert not inside.misses(points)
    (row,) = past.misses(points)
    assert row.startswith(f"{name} fall {kind}") and quantity in row and f"{sign * 1.001 * bound:+.2%}" in row


def test_raw_bound_follows_the_input_class():
    points = calibrate.lattice(SLEWS, LOADS).points
    tight = min(calibrate.FIT_BOUNDS, key=calibrate.FIT_BOUNDS.get)
    loose = max(calibrate.FIT_BOUNDS, key=calibrate.FIT_BOUNDS.get)
    error = 0.5 * (calibrate.FIT_BOUNDS[tight] + calibrate.FIT_BOUNDS[loose])
    for kind, misses in ((tight, 1), (loose, 0)):
        check = calibrate.Check("fit", "tout50", {"rise": [error] + [0.0] * 7, "fall": [0.0] * 8},
                                {edge: [kind] * 8 for edge in calibrate.EDGES}, calibrate.FIT_BOUNDS)
        assert len(check.misses(points)) == misses


def test_a_point_the_check_does_not_judge_is_passed_over_and_a_check_judging_none_misses():
    points = calibrate.lattice(SLEWS, LOADS).points
    classes = {edge: ["slow"] * 8 for edge in calibrate.EDGES}
    check = calibrate.Check("approximation", "delay", {"rise": [None] * 7 + [0.5], "fall": [None] * 8}, classes,
                            {kind: calibrate.QCM_BOUND for kind in calibrate.CLASSES})
    assert len(check.misses(points)) == 1 and check.worst == 0.5
    empty = calibrate.Check("approximation", "delay", {"rise": [None] * 8, "fall": [None] * 8}, classes, {})
    assert empty.misses(points) == ["approximation delay: no point to judge"]
    assert empty.worst is None


def test_calibration_passes_only_within_every_check():
    assert calibration([0.0] * 8, [0.0] * 8).passed
    assert not calibration([0.0] * 8, [1.001 * calibrate.FIT_BOUNDS["fast"]] + [0.0] * 7).passed


@pytest.mark.parametrize("first, second", [(0.05, -0.15), (-0.15, 0.05)])
def test_worst_picks_the_largest_in_either_order(first, second):
    result = calibration([first] + [0.0] * 7, [second] + [0.0] * 7)
    assert result.worsts() == {"fit_tout50": pytest.approx(-0.15)}


def raw_delay_check(kinds):
    grid = calibrate.lattice(SLEWS, LOADS)
    ones = {edge: {"tout50": [1.0] * 8, "transition": [1.0] * 8, "delay": [1.0] * 8} for edge in calibrate.EDGES}
    model = {edge: {"tout50": [1.0] * 8, "transition": [1.0] * 8, "delay": [1.5] * 8} for edge in calibrate.EDGES}
    classes = {source: {edge: list(kinds) for edge in calibrate.EDGES} for source in ("edge", "ramp")}
    return grid, calibrate.raw_checks(None, grid.points, ones, model, {"edge": ones, "ramp": ones}, grid.loads,
                                      classes)[2]


def test_raw_checks_judge_delay_only_for_fast_inputs_at_the_smallest_load():
    kinds = ["fast", "slow", "fast", "fast", "slow", "slow", "very_slow", "slow"]
    grid, delay = raw_delay_check(kinds)
    judged = [index for index, error in enumerate(delay.errors["rise"]) if error is not None]
    assert judged == [index for index, ((slew, load), kind) in enumerate(zip(grid.points, kinds))
                      if load == grid.loads[0] and kind == "fast"]
    assert judged and delay.worst == pytest.approx(0.5)
    assert calibrate.FASTEST not in delay.classes["rise"]


def test_with_no_fast_point_at_the_smallest_load_the_delay_is_judged_at_the_fastest_there_by_its_own_bound():
    kinds = ["slow", "slow", "fast", "slow", "fast", "very_slow", "slow", "fast"]
    grid, delay = raw_delay_check(kinds)
    judged = [index for index, error in enumerate(delay.errors["fall"]) if error is not None]
    assert judged == [0] and grid.points[0] == (min(slew for slew, _ in grid.points), grid.loads[0])
    assert delay.classes["fall"][0] == calibrate.FASTEST
    assert delay.bounds[calibrate.FASTEST] == calibrate.FASTEST_BOUND
    (row, _) = delay.misses(grid.points)
    assert row.startswith(f"approximation rise {calibrate.FASTEST} slew 18.6 ps load 1.0 fF delay +50.00%")


@pytest.mark.parametrize("order", [1, -1])
def test_the_fastest_point_is_the_least_slew_of_the_smallest_load_in_either_order(order):
    points = [(2e-11, 1e-15), (5e-11, 2e-15), (3e-12, 1e-15), (4e-10, 1e-15)][::order]
    labels = calibrate.delay_labels(points, [1e-15, 2e-15], {edge: ["slow"] * 4 for edge in calibrate.EDGES})
    expected = [None] * 4
    expected[points.index((3e-12, 1e-15))] = calibrate.FASTEST
    assert labels == {edge: expected for edge in calibrate.EDGES}


def cases_inverter():
    import json
    import os

    from niscale import device, model

    with open(os.path.join(os.path.dirname(__file__), "cases", "model_params.json")) as handle:
        data = json.load(handle)
    return model.Inverter(device.DeviceParams(**data["nmos"]), device.DeviceParams(**data["pmos"]),
                          data["wn"], data["wp"])


def test_crossing_classes_by_hand_at_the_threshold_and_at_the_end_of_the_edge():
    from niscale import model

    inverter = cases_inverter()
    slew, load = 1e-10, 1e-14
    for edge in calibrate.EDGES:
        vth = float(model.terms(inverter, 1.2, slew * calibrate.DRIVER.duration, load, edge).vthneff)
        reached = slew * calibrate.DRIVER.time(vth / 1.2)
        ends = slew * calibrate.DRIVER.duration
        crossings = np.array([0.999 * reached, 1.001 * reached, 0.999 * ends, 1.001 * ends])
        found = calibrate.crossing_classes(inverter, 1.2, [slew] * 4, [load] * 4, edge, crossings, calibrate.DRIVER)
        assert found == ["very_slow", "slow", "slow", "fast"]


@pytest.mark.parametrize("crossings", [[1e-10, float("nan")], [1e-10]])
def test_crossing_classes_refuse_a_missing_or_garbled_crossing(crossings):
    with pytest.raises(calibrate.CalibrationError, match="solved crossings"):
        calibrate.crossing_classes(cases_inverter(), 1.2, [1e-10, 2e-10], [1e-14, 1e-14], "rise", crossings,
                                   calibrate.DRIVER)


def cases_buffer():
    import dataclasses

    from niscale import model

    inverter = cases_inverter()
    return model.Buffer(inverter, dataclasses.replace(inverter, wn=3 * inverter.wn, wp=3 * inverter.wp))


def test_a_buffers_classes_come_from_the_net1_crossings_solved_with_its_output(monkeypatch):
    from niscale import solver

    buffer = cases_buffer()
    points = [(2e-11, 1e-15), (4e-10, 2e-14), (3e-9, 2e-13)]
    solution = calibrate.solve(buffer, 1.2, [point[0] for point in points], [point[1] for point in points])
    alone = solver.chain_timings(buffer, 1.2, np.array([point[0] for point in points]) * calibrate.DRIVER.duration,
                                 np.array([point[1] for point in points]), waveform=calibrate.DRIVER, node="net1")
    for edge in calibrate.EDGES:
        assert solution[edge][calibrate.NET1] == alone[edge].tout50.tolist()
    classes = calibrate.solved_classes(buffer, 1.2, points, calibrate.without_net1(solution), calibrate.DRIVER)

    def no_second_integration(*args, **kwargs):
        raise AssertionError("net1 solved again")

    monkeypatch.setattr(solver, "chain_timings", no_second_integration)
    assert calibrate.solved_classes(buffer, 1.2, points, solution, calibrate.DRIVER) == classes
    kept = calibrate.lattice_solution(points, calibrate.solve_points(buffer, 1.2, points))
    assert all(kept[edge][calibrate.NET1] == solution[edge][calibrate.NET1] for edge in calibrate.EDGES)
    solution["rise"][calibrate.NET1] = solution["rise"][calibrate.NET1][:2]
    with pytest.raises(calibrate.CalibrationError, match="solved crossings"):
        calibrate.solved_classes(buffer, 1.2, points, solution, calibrate.DRIVER)


def test_the_solver_shape_solves_the_lattice_loads_of_its_slews_in_the_same_batch(monkeypatch):
    batches = []
    solve = calibrate.solve
    monkeypatch.setattr(calibrate, "solve", lambda *args, **kwargs: batches.append(len(args[2])) or
                        solve(*args, **kwargs))
    grid = calibrate.lattice(SLEWS, LOADS)
    shape = calibrate.Shape(cases_inverter(), 1.2, lattice=grid)
    slews, loads = [1e-9, 5e-9, 1e-11], [5e-15, 5e-15, 5e-15]
    shape.prefetch(slews, loads)
    held = [1e-9, SLEWS[1], SLEWS[0]]
    expected = set(zip(slews, loads)) | {(slew, load) for slew in held for load in grid.loads.tolist()}
    assert set(shape.solved) == expected and batches == [len(expected)]
    shape.prefetch(slews, loads)
    assert batches == [len(expected)]


def test_equal_errors_on_either_side_of_the_models_tinref_get_one_class_and_one_verdict():
    from niscale import model

    inverter = cases_inverter()
    load = 1e-15
    tinref = float(model.terms(inverter, 1.2, 1e-10, load, "fall").tinref)
    slews = [0.995 * tinref / calibrate.RAMP.duration, 1.005 * tinref / calibrate.RAMP.duration]
    regions = model.terms(inverter, 1.2, np.array(slews) * calibrate.RAMP.duration, load, "fall").region
    assert list(regions) == [2, 1]   # the model's classes differ
    points = [(slew, load) for slew in slews]
    solution = calibrate.solve(inverter, 1.2, slews, [load, load], calibrate.RAMP)
    classes = calibrate.solved_classes(inverter, 1.2, points, solution, calibrate.RAMP)
    assert classes["fall"] == ["slow", "slow"]   # the solved crossing comes before the ramp ends at both
    error = 0.5 * (calibrate.APPROXIMATION_BOUNDS["fast"] + calibrate.APPROXIMATION_BOUNDS["slow"])
    check = calibrate.Check("approximation", "tout50", {"rise": [0.0, 0.0], "fall": [error, error]}, classes,
                            calibrate.APPROXIMATION_BOUNDS)
    assert check.misses(points) == []


def test_ratio_grid_fills_the_dropped_node_and_rejects_bad_values():
    result = calibration([0.0] * 8, [0.0] * 8)
    result.ngspice["rise"]["tout50"] = [2.0, 2.0, 2.0, 4.0, 4.0, 6.0, 6.0, 6.0]
    result.raw["rise"]["tout50"] = [1.0] * 8
    grid = calibrate.ratio_grid(result, "rise", "tout50")
    assert grid[1, 2] == pytest.approx(2.0 + 4.0 * calibrate.SLEW_POSITIONS[1])
    result.ngspice["rise"]["tout50"][0] = float("nan")
    with pytest.raises(calibrate.CalibrationError, match="non-positive"):
        calibrate.ratio_grid(result, "rise", "tout50")


def test_biquadratic_log_off_grid_and_in_the_last_interval():
    slews = np.array([1.0, 10.0, 100.0])
    loads = np.array([1.0, 4.0, 16.0])
    grid = np.array([[1.0, 2.0, 3.5], [4.0, 5.5, 7.0], [8.0, 11.0, 13.0]])
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert calibrate.biquadratic_log(grid, slews, loads, slew, load) == pytest.approx(grid[i, j])

    # off the grid in both axes: x = 0.25, y = 0.25 on nodes 0, 0.5, 1 (log10 slew / 2, log4 load / 2)
    weights = np.array([(0.25 - 0.5) * (0.25 - 1) / 0.5, 0.25 * (0.25 - 1) / -0.25, 0.25 * (0.25 - 0.5) / 0.5])
    expected = weights @ grid @ weights
    assert calibrate.biquadratic_log(grid, slews, loads, 10 ** 0.5, 2.0) == pytest.approx(expected)

    # last interval in both axes, x = y = 0.75
    weights = np.array([(0.75 - 0.5) * (0.75 - 1) / 0.5, 0.75 * (0.75 - 1) / -0.25, 0.75 * (0.75 - 0.5) / 0.5])
    expected = weights @ grid @ weights
    assert calibrate.biquadratic_log(grid, slews, loads, 10 ** 1.5, 8.0) == pytest.approx(expected)

    # held at the edge outside the lattice
    assert calibrate.biquadratic_log(grid, slews, loads, 1000.0, 64.0) == pytest.approx(13.0)


SHARE_NODES = np.array([[0.9, 0.95, 0.99], [0.5, 0.7, 0.9], [0.1, 0.3, 0.6]])   # slew i, load j
SHARE_LOADS = np.array([1.0, 10.0, 100.0])


def plane(share, load):
    """A ratio quadratic in the delay share and in log10(load): the reading must return it anywhere."""
    y = np.log10(load)
    return 1.0 + 0.2 * share - 0.1 * share ** 2 + 0.03 * y + 0.01 * y ** 2 + 0.05 * share * y


def test_share_reading_is_exact_at_the_nodes_and_on_a_quadratic_between():
    grid = plane(SHARE_NODES, SHARE_LOADS[None, :])
    assert len(set(np.round(grid.ravel(), 12))) == 9
    for i in range(3):
        for j in range(3):
            shares = [np.array(SHARE_NODES[i, k]) for k in range(3)]
            assert calibrate.share_reading(grid, SHARE_NODES, shares, SHARE_LOADS, SHARE_LOADS[j], 0.0) == \
                pytest.approx(grid[i, j])

    # off the grid in both axes, and in the last interval of both, the point's share at each lattice load
    # taken at one part of the way along each load's nodes
    for part, load in ((0.3, 3.0), (0.8, 60.0)):
        shares = [SHARE_NODES[0, k] + part * (SHARE_NODES[2, k] - SHARE_NODES[0, k]) for k in range(3)]
        expected = sum(weight * plane(shares[k], SHARE_LOADS[k]) for k, weight in
                       enumerate(calibrate.quadratic_weights(np.log(SHARE_LOADS), np.log(load))))
        found = calibrate.share_reading(grid, SHARE_NODES, [np.array(x) for x in shares], SHARE_LOADS, load, 0.0)
        assert found == pytest.approx(expected, rel=1e-12)


def test_share_reading_holds_its_edges_and_refuses_a_share_that_does_not_fall():
    grid = plane(SHARE_NODES, SHARE_LOADS[None, :])
    outside = [np.array(-1.0)] * 3
    assert calibrate.share_reading(grid, SHARE_NODES, outside, SHARE_LOADS, 1000.0, 0.0) == pytest.approx(grid[2, 2])
    for rows in ((0, 1), (1, 0)):
        nodes = SHARE_NODES.copy()
        nodes[rows[0], 1], nodes[rows[1], 1] = 0.7, 0.7
        with pytest.raises(calibrate.CalibrationError, match="does not fall with the slew at lattice load 10"):
            calibrate.share_reading(grid, nodes, [np.array(0.5)] * 3, SHARE_LOADS, 5.0, 0.0)


ACROSS_NODES = np.array([[0.9, 0.95, 0.99], [0.5, 0.7, 0.85], [0.1, 0.3, 0.6]])   # nine shares


def across(share):
    """A ratio quadratic in the delay share alone, as Tout50's ratio is read along both axes."""
    return 1.0 + 0.3 * share + 0.1 * share ** 2


def test_share_reading_across_the_loads_in_the_points_own_share():
    grid = across(ACROSS_NODES)
    assert len(set(np.round(grid.ravel(), 12))) == 9

    # off the grid in both axes, in the first and in the last interval of each: the point's shares at the
    # lattice loads at one part of the way along each load's nodes, and its own share between two of them
    for part, between in ((0.3, 0.4), (0.8, 0.9)):
        shares = [np.array(ACROSS_NODES[2, k] + part * (ACROSS_NODES[0, k] - ACROSS_NODES[2, k])) for k in range(3)]
        low, high = (shares[1], shares[2]) if part > 0.5 else (shares[0], shares[1])
        point = low + between * (high - low)
        found = calibrate.share_reading(grid, ACROSS_NODES, shares, SHARE_LOADS, 5.0, 0.0, point)
        assert found == pytest.approx(across(point), rel=1e-12)

    # a share past the largest lattice load's is held there
    shares = [np.array(ACROSS_NODES[1, k]) for k in range(3)]
    assert calibrate.share_reading(grid, ACROSS_NODES, shares, SHARE_LOADS, 5.0, 0.0, np.array(1.5)) == \
        pytest.approx(grid[1, 2])


@pytest.mark.parametrize("order", [(0.5, 0.5, 0.9), (0.5, 0.9, 0.9), (0.9, 0.5, 0.95), (0.5, 0.95, 0.9)])
def test_share_reading_refuses_shares_that_do_not_grow_with_the_load(order):
    grid = across(ACROSS_NODES)
    shares = [np.array(value) for value in order]
    with pytest.raises(calibrate.CalibrationError, match="does not grow with the load"):
        calibrate.share_reading(grid, ACROSS_NODES, shares, SHARE_LOADS, 5.0, 0.0, np.array(0.7))


def stored_inverter():
    """The inverter of tests/cases/model_params.json."""
    import json
    import os

    from niscale import device, model

    with open(os.path.join(os.path.dirname(__file__), "cases", "model_params.json")) as handle:
        data = json.load(handle)
    return model.Inverter(device.DeviceParams(**data["nmos"]), device.DeviceParams(**data["pmos"]),
                          data["wn"], data["wp"])


def solved_lattice():
    """The stored inverter, a calibration on the library's edge whose lattice the own solver has solved, and
    that solution."""
    inverter = stored_inverter()
    result = calibration([0.0] * 8, [0.0] * 8)
    solved = calibrate.solve(inverter, 1.2, [point[0] for point in result.points],
                             [point[1] for point in result.points])
    result.waveform = calibrate.DRIVER.name
    result.solved["edge"] = solved
    return inverter, result, solved


def test_surrogate_tout50_is_exact_at_the_lattice_with_a_ratio_that_moves_with_the_share():
    inverter, result, solved = solved_lattice()
    slews = [point[0] for point in result.points]
    for edge in calibrate.EDGES:
        tout50 = np.array(solved[edge]["tout50"])
        share = (tout50 - np.array(slews) * calibrate.DRIVER.middle) / tout50
        result.ngspice[edge]["tout50"] = list(tout50 * (1.0 + 0.5 * share))
        result.ngspice[edge]["transition"] = list(solved[edge]["transition"])
    surrogate = calibrate.Surrogate(inverter, 1.2, result)
    for edge in calibrate.EDGES:
        at_lattice = [surrogate.tout50(edge, [slew], [load])[0, 0] for slew, load in result.points]
        assert at_lattice == pytest.approx(result.ngspice[edge]["tout50"], rel=1e-9)


def test_quadratic_weights_follow_a_parabola():
    nodes = np.array([0.0, 1.0, 3.0])
    weights = calibrate.quadratic_weights(nodes, 2.0)
    assert sum(weights) == pytest.approx(1.0)
    assert sum(w * n ** 2 for w, n in zip(weights, nodes)) == pytest.approx(4.0)


def test_surrogate_refuses_a_calibration_on_another_edge():
    result = calibration([0.0] * 8, [0.0] * 8)
    with pytest.raises(calibrate.CalibrationError, match="calibrated on the test edge"):
        calibrate.Surrogate(None, 1.2, result)


def test_ratio_grid_takes_a_shape_of_one_value_per_run():
    result = calibration([0.0] * 8, [0.0] * 8)
    grid = calibrate.ratio_grid(result, "rise", "transition", [value / 2.0 for value in result.ngspice["rise"]["transition"]])
    assert grid[0, 0] == pytest.approx(2.0) and grid[2, 2] == pytest.approx(2.0)
    with pytest.raises(calibrate.CalibrationError, match="7 shape values"):
        calibrate.ratio_grid(result, "rise", "transition", [1e-10] * 7)


def test_surrogate_is_ngspice_at_the_lattice_and_solver_shaped_between():
    inverter, result, solved = solved_lattice()

    # ngspice a constant 1.1 (Tout50) and 0.9 (transition) times the solver: the tables follow the solver
    factors = {"tout50": 1.1, "transition": 0.9}
    for edge in calibrate.EDGES:
        for quantity, factor in factors.items():
            result.ngspice[edge][quantity] = [factor * value for value in solved[edge][quantity]]
    surrogate = calibrate.Surrogate(inverter, 1.2, result)
    alone = calibrate.solve(inverter, 1.2, [2e-10], [2e-14])
    for edge in calibrate.EDGES:
        for quantity, factor in factors.items():
            read = getattr(surrogate, quantity)
            at_lattice = [read(edge, [slew], [load])[0, 0] for slew, load in result.points]
            assert at_lattice == pytest.approx(result.ngspice[edge][quantity], rel=1e-9)
            between = read(edge, [2e-10], [2e-14])[0, 0]
            assert between == pytest.approx(factor * alone[edge][quantity][0], rel=1e-9)
        delay = surrogate.delay(edge, [2e-10], [2e-14])[0, 0]
        assert delay == pytest.approx(1.1 * alone[edge]["tout50"][0] - 2e-10 * calibrate.DRIVER.middle, rel=1e-9)


def test_buffers_take_their_own_bounds_and_inverters_keep_theirs():
    inverter = stored_inverter()
    assert calibrate.bounds(inverter) == ARC_BOUNDS["inverter"]
    assert calibrate.bounds(calibrate.model.Buffer(inverter, inverter)) == ARC_BOUNDS["buffer"]


@pytest.mark.parametrize("arc, error, misses", [("inverter", 0.121, 1), ("buffer", 0.121, 0), ("buffer", 0.201, 1)])
def test_a_fast_fit_error_between_the_two_bounds_leaves_out_only_an_inverter(arc, error, misses):
    points = calibrate.lattice(SLEWS, LOADS).points
    check = calibrate.Check("fit", "tout50", {"rise": [error] + [0.0] * 7, "fall": [0.0] * 8},
                            {edge: ["fast"] * 8 for edge in calibrate.EDGES}, ARC_BOUNDS[arc][0])
    assert len(check.misses(points)) == misses


def test_output_capacitance_by_hand_of_an_inverter_and_of_a_buffers_second_stage():
    from niscale import model

    inverter = cases_inverter()
    by_hand = sum(width * (params.cj + params.cm_drain)
                  for params, width in ((inverter.nmos, inverter.wn), (inverter.pmos, inverter.wp)))
    assert calibrate.output_capacitance(inverter) == pytest.approx(by_hand, rel=1e-12, abs=0.0)
    wide = model.Inverter(inverter.nmos, inverter.pmos, 3.0 * inverter.wn, 3.0 * inverter.wp)
    assert calibrate.output_capacitance(model.Buffer(inverter, wide)) == pytest.approx(3.0 * by_hand, rel=1e-12,
                                                                                       abs=0.0)
    assert calibrate.output_capacitance(model.Buffer(wide, inverter)) == pytest.approx(by_hand, rel=1e-12, abs=0.0)

