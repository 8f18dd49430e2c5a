import numpy as np
import pytest

from niscale import calibrate, edge, flow, kit, measure, spice

CORNERS = ("typ_1p20V_25C", "typ_0p60V_m40C", "typ_0p40V_m40C", "typ_0p40V_25C", "typ_0p20V_125C")
TYPICAL = tuple(f"typ_{supply}_{temp}" for supply in ("1p20V", "0p60V", "0p40V", "0p20V") for temp in ("m40C", "25C", "125C"))
SMALLEST_LOAD = 1e-15
SLEW_OVER_TRANSITION = 3.0
FINER = 10
AGREEMENT = 0.002
TIMING_AGREEMENT = 0.0005   # timing runs against the calibration's runs, worst seen 0.026 %
NARROW = {"fall": (0.499, 0.501), "rise": (0.499, 0.501)}   # a near step in the DC transfer


def drive_of(fall=2e-4, rise=1e-4, output=2e-15, levels=NARROW):
    return measure.Drive({"fall": fall, "rise": rise}, output, 3e-15, levels)


def numbers(line):
    return [float(word) for word in line.split(" = [ ")[1].split(" ]")[0].split()]


def control_line(control, head):
    return next(line for line in control.splitlines() if line.startswith(head))


# RULE

def test_expected_transition_is_charge_over_on_current():
    assert measure.expected_transition(2e-15, 8e-15, 1.2, 1e-4) == pytest.approx(120e-12, rel=1e-9, abs=0.0)


def test_step_follows_the_ramp_where_the_ramp_is_shorter():
    # ramp 10 ps, fall transition (2 + 98) fF x 1.2 V / 0.2 mA = 600 ps
    fall = measure.edge_times(6e-12, 98e-15, 1.2, drive_of(), 40, edge.RAMP)["fall"]
    assert fall.ramp == pytest.approx(10e-12, rel=1e-9, abs=0.0)
    assert fall.transition == pytest.approx(600e-12, rel=1e-9, abs=0.0)
    assert fall.step == pytest.approx(10e-12 / 40)
    assert measure.step_cap([fall.transition], 40) == pytest.approx(600e-12 / 40)


def test_step_follows_the_transition_where_the_transition_is_shorter():
    # ramp 1 ns, fall transition (2 + 1) fF x 1.2 V / 0.2 mA = 18 ps
    fall = measure.edge_times(600e-12, 1e-15, 1.2, drive_of(), 40, edge.RAMP)["fall"]
    assert fall.step == pytest.approx(18e-12 / 40)
    assert measure.step_cap([fall.transition], 40) == pytest.approx(fall.step)


@pytest.mark.parametrize("scale, follows", [(0.999, "ramp"), (1.001, "transition")])
def test_step_just_either_side_of_equal_ramp_and_transition(scale, follows):
    fall = measure.edge_times(0.6 * 600e-12 * scale, 98e-15, 1.2, drive_of(), 40, edge.RAMP)["fall"]
    assert fall.step == pytest.approx(getattr(fall, follows) / 40)


@pytest.mark.parametrize("first, second", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_cap_picks_the_shorter_transition_in_either_order(first, second):
    assert measure.step_cap([first, second], 40) == pytest.approx(20e-12 / 40)


@pytest.mark.parametrize("fall, rise", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_pulse_takes_the_smaller_edge_cap_in_either_order(fall, rise):
    control = measure.pulse_control([(100e-12, 10e-15)], 1.2, drive_of(fall, rise), ("fall", "rise"), 40)
    tmax = float(control_line(control, "tran ").split()[4])
    assert tmax == pytest.approx(12e-15 * 1.2 / max(fall, rise) / 40, rel=1e-3)


def test_each_edge_settles_by_its_own_transition():
    # ramp 100 ps; fall 60 ps and rise 120 ps into (2 + 8) fF
    control = measure.pulse_control([(60e-12, 8e-15)], 1.2, drive_of(), ("fall", "rise"), 40, edge.RAMP)
    back = 100e-12 + 100e-12 + measure.SETTLE * 60e-12
    stop = back + 100e-12 + measure.SETTLE * 120e-12
    falling = numbers(control_line(control, "alter @vfall[pwl]"))
    assert falling[2] == pytest.approx(back)
    assert float(control_line(control, "tran ").split()[2]) == pytest.approx(stop)
    assert f"to={back:.12e}" in control and f"to={stop:.12e}" in control


def test_ramp_is_evenly_spaced_breakpoints():
    wave = edge.RAMP.wave(1e-9, 40e-12 * measure.SLEW_SPAN, 0.0, 1.2, 40)
    times, levels = np.array(wave).T
    assert len(wave) == 41
    assert np.allclose(np.diff(times), 1e-12, rtol=1e-9)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(1.2)


@pytest.mark.parametrize("waveform", [edge.RAMP, edge.DRIVER])
def test_edge_points_keep_their_order_deep_into_a_run(waveform):
    wave = waveform.wave(3e-6, 10e-12 * measure.SLEW_SPAN, 0.0, 0.4, 40)
    written = np.array(measure.pwl(wave).split(), dtype=float)[::2]
    assert np.all(np.diff(written) > 0.09 * 10e-12 / 40)
    assert np.diff(written) == pytest.approx(np.diff([time for time, _ in wave]), abs=1e-17)


@pytest.mark.parametrize("capacitance, current, message", [
    (0.0, 1e-4, "output capacitance"), (-1e-15, 1e-4, "output capacitance"), (None, 1e-4, "output capacitance"),
    (float("nan"), 1e-4, "output capacitance"), (2e-15, 0.0, "on current"), (2e-15, -1e-4, "on current"),
    (2e-15, None, "on current"), (2e-15, float("inf"), "on current"),
])
def test_missing_or_non_positive_drive_is_refused(capacitance, current, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.expected_transition(capacitance, 1e-15, 1.2, current)


def test_missing_edge_current_is_refused():
    with pytest.raises(measure.MeasureError, match="no on current for the rise output edge"):
        measure.edge_times(100e-12, 1e-15, 1.2, measure.Drive({"fall": 1e-4}, 2e-15, 3e-15, NARROW))
    with pytest.raises(measure.MeasureError, match="no on current"):
        measure.edge_times(100e-12, 1e-15, 1.2, measure.Drive(None, 2e-15, 3e-15, NARROW))


# QUASI-STATIC TRANSITION

def test_quasi_static_transition_on_the_ramp():
    # 0.45 to 0.55 of a straight ramp whose 20 % to 80 % time is 600 ps: 0.1 / 0.6 x 600 ps
    assert measure.quasi_static_transition(600e-12, (0.45, 0.55), edge.RAMP) == pytest.approx(100e-12, rel=1e-9, abs=0.0)
    fall = measure.edge_times(600e-12, 1e-15, 1.2, drive_of(levels={"fall": (0.45, 0.55), "rise": (0.45, 0.55)}),
                              40, edge.RAMP)["fall"]
    assert fall.transition == pytest.approx(100e-12, rel=1e-9, abs=0.0)
    assert fall.step == pytest.approx(100e-12 / 40)


# The library's edge between 0.8 and 0.9 takes 1.637784 - 1.401694 units, and between 0.1 and 0.2
# (the falling edge's 0.9 to 0.8, mirrored) 0.401694 - 0.232735 units.
UPPER_PART = 1.637784 - 1.401694
LOWER_PART = 0.401694 - 0.232735


@pytest.mark.parametrize("inverting, rise, fall", [(True, LOWER_PART, UPPER_PART), (False, UPPER_PART, LOWER_PART)])
def test_quasi_static_transition_on_the_library_edge_by_sense(inverting, rise, fall):
    # DC output at 20 % with the input at 0.9 of the swing and at 80 % with it at 0.8 for the inverter,
    # the other way round for the buffer
    at_lower, at_upper = (0.9, 0.8) if inverting else (0.8, 0.9)
    levels = measure.edge_levels(at_lower, at_upper, inverting)
    times = measure.edge_times(1e-9, 1e-15, 1.2, drive_of(fall=1.0, rise=1.0, levels=levels), 40)
    assert times["rise"].transition == pytest.approx(rise * 1e-9, rel=1e-6)
    assert times["fall"].transition == pytest.approx(fall * 1e-9, rel=1e-6)


@pytest.mark.parametrize("slew, follows", [(60e-12, "step input"), (600e-12, "quasi-static"),
                                           (108e-12 * 0.999, "step input"), (108e-12 * 1.001, "quasi-static")])
def test_expected_transition_is_the_longer_estimate_in_either_order(slew, follows):
    # step input (2 + 1) fF x 1.2 V / 0.2 mA = 18 ps; quasi-static slew / 6
    levels = {"fall": (0.45, 0.55), "rise": (0.45, 0.55)}
    fall = measure.edge_times(slew, 1e-15, 1.2, drive_of(levels=levels), 40, edge.RAMP)["fall"]
    expected = 18e-12 if follows == "step input" else slew / 6
    assert fall.transition == pytest.approx(expected)


def test_each_edge_takes_its_own_levels():
    levels = {"fall": (0.45, 0.55), "rise": (0.4, 0.6)}
    times = measure.edge_times(600e-12, 1e-15, 1.2, drive_of(levels=levels), 40, edge.RAMP)
    assert times["fall"].transition == pytest.approx(100e-12, rel=1e-9, abs=0.0)
    assert times["rise"].transition == pytest.approx(200e-12, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("levels, message", [
    (None, "no input levels for the rise"), ({"fall": (0.4, 0.6)}, "no input levels for the rise"),
    ({"fall": (0.4, 0.6), "rise": None}, "no input levels for the rise"),
    ({"fall": (0.4, 0.6), "rise": 0.5}, "no input levels for the rise"),
    ({"fall": (0.4, 0.6), "rise": (0.4, 0.5, 0.6)}, "no input levels for the rise"),
    ({"fall": (0.4, 0.6), "rise": ("low", 0.6)}, "no input levels for the rise"),
    ({"fall": (0.4, 0.6), "rise": (0.6, 0.4)}, "must rise"), ({"fall": (0.4, 0.6), "rise": (0.5, 0.5)}, "must rise"),
    ({"fall": (0.4, 0.6), "rise": (0.0, 0.6)}, "must rise"), ({"fall": (0.4, 0.6), "rise": (0.4, 1.0)}, "must rise"),
    ({"fall": (0.4, 0.6), "rise": (float("nan"), 0.6)}, "must rise"),
])
def test_missing_or_garbled_levels_are_refused(levels, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.edge_times(100e-12, 1e-15, 1.2, measure.Drive({"fall": 1e-4, "rise": 1e-4}, 2e-15, 3e-15, levels))


def test_drive_needs_its_levels():
    with pytest.raises(TypeError):
        measure.Drive({"fall": 1e-4, "rise": 1e-4}, 2e-15, 3e-15)


@pytest.mark.parametrize("outputs, level, expected", [
    ([1.2, 1.0, 0.2, 0.0], 0.6, 1.5), ([1.2, 1.0, 0.2, 0.0], 0.24, 1.95), ([0.0, 0.2, 1.0, 1.2], 1.1, 2.5),
    ([1.2, 0.6, 0.0, 0.0], 0.6, 1.0),
])
def test_crossing_is_read_between_the_sweep_points(outputs, level, expected):
    assert measure.crossing([0.0, 1.0, 2.0, 3.0], outputs, level) == pytest.approx(expected)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.0, 1.0, 2.0], [1.2, 1.1, 1.0], "never crosses"), ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], "never crosses"),
    ([0.0, 1.0], [1.2, 0.6, 0.0], "one finite output per input"),
    ([0.0, 1.0, 2.0], [1.2, float("nan"), 0.0], "one finite output per input"),
])
def test_a_sweep_without_a_crossing_is_refused(inputs, outputs, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.crossing(inputs, outputs, 0.6)


@pytest.mark.parametrize("steps", [0, -40, 2.5, True, None])
def test_bad_step_count_is_refused(steps):
    with pytest.raises(measure.MeasureError, match="step count"):
        measure.step_cap([1e-12], steps)


def test_step_count_at_the_alter_limit():
    measure.pulse_control([(100e-12, 1e-15)], 1.2, drive_of(), ("fall", "rise"), 497, edge.RAMP)
    with pytest.raises(measure.MeasureError, match="at most 998"):
        measure.pulse_control([(100e-12, 1e-15)], 1.2, drive_of(), ("fall", "rise"), 498, edge.RAMP)


def test_the_library_edge_takes_the_gates_steps_within_the_alter_limit():
    measure.pulse_control([(100e-12, 1e-15)], 1.2, drive_of(), ("fall", "rise"), measure.GATE_STEPS)
    with pytest.raises(measure.MeasureError, match="at most 998"):
        measure.pulse_control([(100e-12, 1e-15)], 1.2, drive_of(), ("fall", "rise"), 2 * measure.GATE_STEPS)


def test_the_library_edge_lasts_its_whole_length_and_settles_after_it():
    fall = measure.edge_times(60e-12, 8e-15, 1.2, drive_of(), 40)["fall"]
    assert fall.ramp == pytest.approx(60e-12 * edge.DRIVER.duration)
    assert fall.settle == pytest.approx(fall.ramp + measure.SETTLE * 60e-12)


# TIMING RUNS

@pytest.mark.parametrize("fall, rise", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_timing_runs_take_each_edge_from_rest_under_its_own_cap(fall, rise):
    # ramp 100 ps into (2 + 8) fF: 60 ps behind 0.2 mA and 120 ps behind 0.1 mA
    control = measure.timing_control([(60e-12, 8e-15)], 1.2, drive_of(fall, rise), ("fall", "rise"), 40, edge.RAMP)
    lines = control.splitlines()
    trans = [line.split() for line in lines if line.startswith("tran ")]
    waves = [numbers(line) for line in lines if line.startswith("alter @vin[pwl]")]
    assert len(trans) == 2 and len(waves) == 2 and "integ" not in control and "vfall" not in control
    for run, current, (low, high) in zip(range(2), (fall, rise), ((0.0, 1.2), (1.2, 0.0))):
        transition = 10e-15 * 1.2 / current
        begin = measure.LEAD * transition
        assert float(trans[run][4]) == pytest.approx(transition / 40, rel=1e-3)
        assert float(trans[run][2]) == pytest.approx(begin + 100e-12 + measure.WINDOW * transition)
        assert waves[run][:4] == pytest.approx([0.0, low, begin, low])
        assert waves[run][-1] == pytest.approx(high)
    measured = lines[lines.index(" ".join(trans[0])) + 1]
    assert measured.startswith("meas tran o50_fall_0 ")
    assert float(measured.split("from=")[1]) == pytest.approx(measure.LEAD * 12e-15 / fall)


def test_timing_runs_read_no_charges():
    assert measure.expected_values(2, charges=False) == [
        f"{name}_{sense}_{index}" for index in range(2) for sense in ("rise", "fall") for name in ("tout50", "slew")]
    values = {name: 1e-10 for name in measure.expected_values(1, charges=False)}
    (point,) = measure.read_points(values, [(60e-12, 8e-15)], 1.2, edge.RAMP, charges=False)
    assert point.capacitance is None and point.in_flight is None
    assert point.rise.delay == pytest.approx(1e-10 - 50e-12)
    with pytest.raises(KeyError):
        measure.read_points(values, [(60e-12, 8e-15)], 1.2, edge.RAMP)


# NGSPICE

def count_deck(cell, corner, slew, load, drive):
    """The pulse deck of one point, with the time points inside each input ramp counted."""
    times = measure.edge_times(slew, load, corner.vdd, drive)
    first, second = times["fall"], times["rise"]
    back = first.ramp + first.settle
    count = []
    for name, begin, ramp in (("rising", first.ramp, first.ramp), ("falling", back, second.ramp)):
        count += [f"let inside = (time ge {begin:.12e}) * (time le {begin + ramp:.12e})",
                  f"let {name} = mean(inside) * length(inside)", f"print {name}"]
    count += ["let points = length(time)", "print points"]
    control = measure.pulse_control([(slew, load)], corner.vdd, drive, ("fall", "rise"))
    deck = spice.fill("pulse.sp", title=f"ramp points {cell.name} {corner.name}", models=spice.models(corner.section),
                      temp=corner.temp, subckt=measure.subckt(cell, "kit"), vdd=corner.vdd, pins=measure.pins(cell),
                      control=control + "\n" + "\n".join(count))
    values = spice.run(deck, expect=measure.expected_values(1) + ["rising", "falling", "points"]).values
    return values, back + second.settle, first.ramp


@pytest.mark.spice
def test_fast_ramp_gets_its_steps_without_forcing_them_on_a_slow_output(inv1, typical, monkeypatch):
    drive = measure.cell_drive(inv1, typical, "kit")
    values, stop, ramp = count_deck(inv1, typical, 18.6e-12, 300e-15, drive)
    assert values["rising"] >= measure.STEPS and values["falling"] >= measure.STEPS
    assert values["points"] < 0.1 * stop / (ramp / measure.STEPS)

    # with its ends alone the edge falls short of its steps
    monkeypatch.setattr(edge.Edge, "wave", lambda self, start, slew, low, high, steps=40:
                        [(start, low), (start + slew * self.duration, high)])
    values, _, _ = count_deck(inv1, typical, 18.6e-12, 300e-15, drive)
    assert values["rising"] < measure.STEPS and values["falling"] < measure.STEPS


def corner_point(cell, corner):
    """The lattice point of the smallest load, its slew three expected transitions of the slower edge.

    The calibration's slew axis is not yet scaled to low supplies, so the slew is taken from the corner's
    own speed, where ramp and output are alike and either may set the step.
    """
    drive = measure.cell_drive(cell, corner, "written")
    transition = max(measure.expected_transition(drive.output, SMALLEST_LOAD, corner.vdd, drive.currents[edge])
                     for edge in measure.EDGES)
    return SLEW_OVER_TRANSITION * transition, SMALLEST_LOAD


def finer_step_misses(cell, corner, point):
    """Delay and transition of both edges at the calibration's steps against a ten times finer cap, as
    (figure, relative difference) where they part by more than AGREEMENT.

    Only the cap is made finer: the edge's own points stay at the calibration's count, which ngspice's
    alter can take.
    """
    (calibrated,) = measure.pulse_points(cell, corner, [point])
    wave = edge.Edge.wave
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(edge.Edge, "wave", lambda self, start, slew, low, high, steps=measure.STEPS:
                      wave(self, start, slew, low, high, measure.STEPS))
        (finer,) = measure.pulse_points(cell, corner, [point], steps=FINER * measure.STEPS)
    misses = []
    for sense in measure.EDGES:
        for figure in ("delay", "transition"):
            value = getattr(getattr(calibrated, sense), figure)
            reference = getattr(getattr(finer, sense), figure)
            if value != pytest.approx(reference, rel=AGREEMENT, abs=0):
                misses.append((f"{sense} {figure}", value / reference - 1.0))
    return misses


@pytest.mark.spice
@pytest.mark.parametrize("corner_name", CORNERS)
def test_simulation_ten_times_finer_step_agrees(inv1, corner_name):
    # with a slew of three transitions the finer cap sets every step
    corner = kit.corner(corner_name)
    assert finer_step_misses(inv1, corner, corner_point(inv1, corner)) == []


def slowest_lattice_point(corner):
    index = flow.corner_index(corner.name)
    grid = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]))
    return float(grid.slews[-1]), float(grid.loads[0])


@pytest.mark.spice
@pytest.mark.parametrize("corner_name", TYPICAL)
def test_slowest_lattice_point_with_a_ten_times_finer_step_agrees(inv1, corner_name):
    corner = kit.corner(corner_name)
    slew, load = slowest_lattice_point(corner)
    drive = measure.cell_drive(inv1, corner, "written")
    times = measure.edge_times(slew, load, corner.vdd, drive)
    for sense in measure.EDGES:
        step_input = measure.expected_transition(drive.output, load, corner.vdd, drive.currents[sense])
        assert times[sense].transition > step_input, f"{sense}: the step-input estimate sets the step here"
    assert finer_step_misses(inv1, corner, (slew, load)) == []


@pytest.mark.spice
@pytest.mark.parametrize("corner_name", TYPICAL)
def test_timing_runs_agree_with_the_calibration_runs_at_the_lattice(inv1, corner_name):
    corner = kit.corner(corner_name)
    index = flow.corner_index(corner.name)
    points = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1])).points
    pulses = measure.pulse_points(inv1, corner, points)
    timed = measure.pulse_points(inv1, corner, points, charges=False)
    for pulse, timing in zip(pulses, timed):
        for sense in measure.EDGES:
            for figure in ("tout50", "delay", "transition"):
                value = getattr(getattr(timing, sense), figure)
                reference = getattr(getattr(pulse, sense), figure)
                assert value == pytest.approx(reference, rel=TIMING_AGREEMENT, abs=0), \
                    f"{corner_name} {pulse.slew:.4g} s {pulse.load:.4g} F {sense} {figure}"


@pytest.mark.spice
def test_a_timing_run_that_ends_before_the_output_crosses_fails(inv1, typical, monkeypatch):
    # a fast input into 300 fF: the output crosses its last threshold about one transition after the edge
    monkeypatch.setattr(measure, "WINDOW", 0.5)
    with pytest.raises(spice.SpiceError, match="o2_"):
        measure.pulse_points(inv1, typical, [(20e-12, 300e-15)], charges=False)
    monkeypatch.setattr(measure, "WINDOW", 1.5)
    measure.pulse_points(inv1, typical, [(20e-12, 300e-15)], charges=False)


# BUFFER LAG

LAG = {"rise": 30e-12, "fall": 90e-12}   # net1 shorter than the rise transition, longer than the fall


def test_a_buffer_settles_after_its_net1_and_its_output():
    # ramp 100 ps; fall 60 ps and rise 120 ps into (2 + 8) fF
    drive = drive_of()
    drive.lag = LAG
    times = measure.edge_times(60e-12, 8e-15, 1.2, drive, 40, edge.RAMP)
    for sense, transition in (("fall", 60e-12), ("rise", 120e-12)):
        settle = 100e-12 + measure.SETTLE * (transition + LAG[sense])
        assert times[sense].lag == LAG[sense]
        assert times[sense].settle == pytest.approx(settle, rel=1e-9, abs=0.0)
        assert times[sense].transitions == pytest.approx([transition, LAG[sense]], rel=1e-9, abs=0.0)


def test_an_inverter_settles_after_its_output_alone():
    times = measure.edge_times(60e-12, 8e-15, 1.2, drive_of(), 40, edge.RAMP)
    for sense, transition in (("fall", 60e-12), ("rise", 120e-12)):
        assert times[sense].lag == 0.0
        assert times[sense].settle == pytest.approx(100e-12 + measure.SETTLE * transition, rel=1e-9, abs=0.0)
        assert times[sense].transitions == pytest.approx([transition], rel=1e-9, abs=0.0)


def test_timing_runs_of_a_buffer_wait_for_net1():
    drive = drive_of()
    drive.lag = LAG
    edges = ("rise", "fall")
    lagged = measure.timing_control([(60e-12, 8e-15)], 1.2, drive, edges, 40, edge.RAMP)
    bare = measure.timing_control([(60e-12, 8e-15)], 1.2, drive_of(), edges, 40, edge.RAMP)
    runs = [[line.split() for line in control.splitlines() if line.startswith("tran ")] for control in (lagged, bare)]
    for run, sense, transition in zip(range(2), edges, (120e-12, 60e-12)):
        stop = float(runs[1][run][2]) + measure.WINDOW * LAG[sense]
        assert float(runs[0][run][2]) == pytest.approx(stop, rel=1e-9, abs=0.0)
        assert float(runs[0][run][4]) == pytest.approx(min(transition, LAG[sense]) / 40, rel=1e-3, abs=0.0)
        assert float(runs[1][run][4]) == pytest.approx(transition / 40, rel=1e-3, abs=0.0)
