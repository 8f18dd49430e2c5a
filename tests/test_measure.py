import numpy as np
import pytest

from niscale import edge, measure, netlist, spice

SECOND = """* second simulation of inv_1, 40 ps slew, 20 fF, on {name}
.lib cornerMOSlv.lib mos_tt
.temp 25
{subckt}
VDD vdd 0 1.2
VSS vss 0 0
VIN a 0 pwl({wave})
X1 y a vdd vss sg13g2_inv_1
C1 y 0 20f
.control
set num_threads=1
tran 0.1p 9n
meas tran fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran fslew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.endc
.end
"""


@pytest.mark.spice
@pytest.mark.parametrize("waveform", [edge.RAMP, edge.DRIVER])
def test_pulse_points_against_a_second_deck(inv1, typical, waveform):
    (point,) = measure.pulse_points(inv1, typical, [(40e-12, 20e-15)], netlist="kit", waveform=waveform)
    wave = waveform.wave(1e-9, 40e-12, 0.0, 1.2) + waveform.wave(4e-9, 40e-12, 1.2, 0.0)
    second = spice.run(SECOND.format(subckt=netlist.kit_subckt("sg13g2_inv_1"), name=waveform.name,
                                     wave=measure.pwl(wave)), expect=["fall", "rise", "fslew"]).values
    assert point.fall.delay == pytest.approx(second["fall"], rel=0.01, abs=0.2e-12)
    assert point.rise.delay == pytest.approx(second["rise"], rel=0.01, abs=0.2e-12)
    assert point.fall.transition == pytest.approx(second["fslew"], rel=0.01)
    assert point.fall.tout50 == pytest.approx(point.fall.delay + 40e-12 * waveform.middle)
    assert 2e-15 < point.in_flight <= point.capacitance < 6e-15


@pytest.mark.spice
def test_written_and_kit_netlists_agree(inv1, typical):
    kit_point, = measure.pulse_points(inv1, typical, [(100e-12, 10e-15)], netlist="kit")
    written, = measure.pulse_points(inv1, typical, [(100e-12, 10e-15)], netlist="written")
    assert written.rise.delay == pytest.approx(kit_point.rise.delay, rel=1e-6)
    assert written.fall.delay == pytest.approx(kit_point.fall.delay, rel=1e-6)


def inverter_transfer(high=1.2):
    """A DC sweep of the input over 1.2 V: the output falls linearly from `high` to 0 between 0.5 and 0.7 V."""
    inputs = np.linspace(0.0, 1.2, 13)
    return np.column_stack([inputs, high * np.clip((0.7 - inputs) / 0.2, 0.0, 1.0)])


def fake_drive_run(values, transfer=None):
    def run(deck, expect=(), tables=(), cache=True):
        stage = "_stage" in deck.splitlines()[0]
        table = inverter_transfer() if transfer is None or stage else transfer
        return spice.Result({name: values.get(name, 1e-15) for name in expect},
                            {name: table for name in tables})
    return run


def test_drive_keeps_both_currents(monkeypatch, inv1, typical):
    monkeypatch.setattr(spice, "run", fake_drive_run({"ipull": 3e-4, "ipush": 2e-4, "cout_high": 2e-15,
                                                      "cout_low": 1e-15}))
    found = measure.cell_drive(inv1, typical)
    assert found.currents == {"fall": 3e-4, "rise": 2e-4}
    assert found.output == pytest.approx(1.5e-15, rel=1e-9, abs=0.0)


def buffer_transfer():
    table = inverter_transfer()
    return np.column_stack([table[:, 0], 1.2 - table[:, 1]])


def test_drive_reads_the_levels_of_both_edges_from_the_transfer(monkeypatch, inv1, typical):
    # output at 80 % (0.96 V) with the input at 0.54 V, at 20 % with it at 0.66 V
    monkeypatch.setattr(spice, "run", fake_drive_run({"ipull": 3e-4, "ipush": 2e-4}))
    found = measure.cell_drive(inv1, typical)
    assert found.levels["fall"] == pytest.approx((0.54 / 1.2, 0.66 / 1.2))
    assert found.levels["rise"] == pytest.approx((1 - 0.66 / 1.2, 1 - 0.54 / 1.2))


def test_drive_of_a_buffer_reads_the_rising_transfer(monkeypatch, typical):
    # output at 20 % with the input at 0.54 V, at 80 % with it at 0.66 V
    monkeypatch.setattr(spice, "run", fake_drive_run({"ipull": 3e-4, "ipush": 2e-4}, buffer_transfer()))
    found = measure.cell_drive(netlist.read_cell("sg13g2_buf_1"), typical)
    assert found.levels["rise"] == pytest.approx((0.54 / 1.2, 0.66 / 1.2))
    assert found.levels["fall"] == pytest.approx((1 - 0.66 / 1.2, 1 - 0.54 / 1.2))


def test_drive_of_a_buffer_lags_by_net1(monkeypatch, typical):
    # each stage reads 1 fF out and 1 fF in; net1 falls on the first stage's pull-down as the output rises
    monkeypatch.setattr(spice, "run", fake_drive_run({"ipull": 3e-4, "ipush": 2e-4}, buffer_transfer()))
    found = measure.cell_drive(netlist.read_cell("sg13g2_buf_1"), typical)
    assert found.lag == pytest.approx({"rise": 2e-15 * 1.2 / 3e-4, "fall": 2e-15 * 1.2 / 2e-4}, rel=1e-9, abs=0.0)


def test_drive_of_an_inverter_has_no_lag(monkeypatch, inv1, typical):
    monkeypatch.setattr(spice, "run", fake_drive_run({"ipull": 3e-4, "ipush": 2e-4}))
    assert measure.cell_drive(inv1, typical).lag is None


@pytest.mark.parametrize("transfer, message", [
    (inverter_transfer(high=0.9), "never crosses 0.96"),
    (buffer_transfer(), "must rise"),
    (np.array([[0.0, 1.2, 0.0], [1.2, 0.0, 0.0]]), "shape"),
])
def test_drive_with_a_transfer_that_does_not_switch_fails(monkeypatch, inv1, typical, transfer, message):
    monkeypatch.setattr(spice, "run", fake_drive_run({"ipull": 3e-4, "ipush": 2e-4}, transfer))
    with pytest.raises(measure.MeasureError, match=message):
        measure.cell_drive(inv1, typical)


@pytest.mark.parametrize("values, message", [
    ({"ipull": 0.0, "ipush": 2e-4}, "fall on current"),
    ({"ipull": 3e-4, "ipush": -1e-9}, "rise on current"),
    ({"ipull": 3e-4, "ipush": 2e-4, "cout_high": 0.0, "cout_low": 0.0}, "output capacitance"),
    ({"ipull": 3e-4, "ipush": 2e-4, "cin_high": 0.0, "cin_low": 0.0}, "input capacitance"),
])
def test_drive_with_a_non_positive_reading_fails(monkeypatch, inv1, typical, values, message):
    monkeypatch.setattr(spice, "run", fake_drive_run(values))
    with pytest.raises(measure.MeasureError, match=message):
        measure.cell_drive(inv1, typical)


def levels_at(lines, head):
    """DC levels of the sources when the control line that starts with `head` runs."""
    levels = {}
    for line in lines:
        if line.startswith(head):
            return levels
        words = line.split()
        if words[:1] == ["alter"] and words[2:4] == ["dc", "="]:
            levels[words[1]] = float(words[4])
    raise AssertionError(f"no line {head}")


def test_drive_deck_reads_each_output_level(monkeypatch, inv1, typical):
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, expect=(), tables=(), **_: decks.append(deck) or
                        spice.Result({name: 1e-4 for name in expect}, {name: inverter_transfer() for name in tables}))
    measure.cell_drive(inv1, typical)
    lines = decks[0].splitlines()
    assert levels_at(lines, "let ipull") == {"vout": 1.2, "vin": 1.2}
    assert levels_at(lines, "let ipush") == {"vout": 0.0, "vin": 0.0}
    for name in ("cout_high", "cin_high"):
        assert levels_at(lines, f"let {name}") == {"vout": 1.2, "vin": 0.0}
    for name in ("cout_low", "cin_low"):
        assert levels_at(lines, f"let {name}") == {"vout": 0.0, "vin": 1.2}


def test_bad_points_are_refused(inv1, typical):
    with pytest.raises(ValueError, match="no points"):
        measure.pulse_points(inv1, typical, [])
    with pytest.raises(ValueError, match="bad point"):
        measure.pulse_points(inv1, typical, [(-1e-12, 1e-15)])
    with pytest.raises(ValueError, match="netlist source"):
        measure.subckt(inv1, "nokit")
    with pytest.raises(measure.MeasureError, match="step count"):
        measure.pulse_points(inv1, typical, [(20e-12, 1e-15)], steps=0)


CHARGE = """* input charge of inv_1 over one rising ramp, 100 ps slew, 10 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
{subckt}
VDD vdd 0 1.2
VSS vss 0 0
VIN a 0 pwl(0 0 1n 0 {end} 1.2)
X1 y a vdd vss sg13g2_inv_1
C1 y 0 10f
.control
set num_threads=1
tran 0.2p 4n
meas tran qin integ i(vin) from=1n to=4n
.endc
.end
"""


@pytest.mark.spice
def test_input_capacitance_against_a_second_deck(inv1, typical):
    (point,) = measure.pulse_points(inv1, typical, [(100e-12, 10e-15)], netlist="kit")
    end = 1e-9 + 100e-12 / 0.6
    second = spice.run(CHARGE.format(subckt=netlist.kit_subckt("sg13g2_inv_1"), end=f"{end:.6e}"),
                       expect=["qin"]).values
    assert point.capacitance == pytest.approx(abs(second["qin"]) / 1.2, rel=0.03)


TRANSFER = """* DC transfer of inv_1 on {name}
.lib cornerMOSlv.lib mos_tt
.temp 25
{subckt}
VDD vdd 0 1.2
VSS vss 0 0
VIN a 0 0
X1 y a vdd vss sg13g2_inv_1
.control
set num_threads=1
dc vin 0 1.2 0.6m
meas dc upper when v(y)=0.96 fall=1
meas dc lower when v(y)=0.24 fall=1
.endc
.end
"""


@pytest.mark.spice
def test_drive_levels_against_a_second_deck(inv1, typical):
    found = measure.cell_drive(inv1, typical, "kit")
    second = spice.run(TRANSFER.format(name="kit", subckt=netlist.kit_subckt("sg13g2_inv_1")),
                       expect=["upper", "lower"]).values
    assert found.levels["fall"] == pytest.approx((second["upper"] / 1.2, second["lower"] / 1.2), rel=2e-3)
    assert found.levels["rise"] == pytest.approx((1 - second["lower"] / 1.2, 1 - second["upper"] / 1.2), rel=2e-3)


# SWITCHING CAPACITANCE

@pytest.mark.parametrize("sense, level, swing", [("rise", 0.9, 0.9), ("fall", 0.9, 0.3)])
def test_switching_capacitance_takes_the_swing_of_its_own_sense(sense, level, swing):
    assert measure.switching_capacitance(-3e-15, level, 1.2, sense) == pytest.approx(3e-15 / swing)


@pytest.mark.parametrize("sense, charge, level, refused", [
    ("rise", 1e-15, 0.0121, False), ("rise", 1e-15, 0.0119, True), ("fall", 1e-15, 1.1879, False),
    ("fall", 1e-15, 1.1881, True), ("rise", 1e-15, float("nan"), True), ("rise", 1e-15, -0.2, True),
    ("fall", float("nan"), 0.6, True)])
def test_switching_capacitance_needs_the_input_to_have_moved(sense, charge, level, refused):
    if refused:
        with pytest.raises(measure.MeasureError, match="no switching capacitance"):
            measure.switching_capacitance(charge, level, 1.2, sense)
    else:
        assert measure.switching_capacitance(charge, level, 1.2, sense) > 0


@pytest.mark.parametrize("switching, settled, written", [(3e-15, 6e-15, 4.35e-15), (6e-15, 3e-15, 4.65e-15),
                                                          (2.7e-15, 2.7e-15, 2.7e-15)])
def test_pin_capacitance_weighs_the_settled_charge_by_045(switching, settled, written):
    assert measure.pin_capacitance(switching, settled) == pytest.approx(written, rel=1e-12)


@pytest.mark.parametrize("switching, settled", [(float("nan"), 3e-15), (3e-15, float("inf")), (0.0, 3e-15),
                                                (3e-15, -1e-15), (None, 3e-15)])
def test_pin_capacitance_refuses_a_missing_or_garbled_charge(switching, settled):
    with pytest.raises(measure.MeasureError, match="no pin capacitance"):
        measure.pin_capacitance(switching, settled)


@pytest.mark.parametrize("ratio, share", [(0.8, 0.45), (1.0, 0.45), (1.1, 0.225), (1.19, 0.0225), (1.2, 0.0),
                                          (1.21, 0.0), (2.0, 0.0)])
def test_the_settled_share_falls_to_nothing_as_the_driven_edge_grows_slower(ratio, share):
    # 3 fF until the output's 50 % crossing, 5 fF until it settles: the rest, 2 fF, weighed by the share
    assert measure.pin_capacitance(3e-15, 5e-15, ratio) == pytest.approx(3e-15 + share * 2e-15, rel=1e-9)


@pytest.mark.parametrize("ratio, rise, fall", [(1.1, 3.45e-15, 3.9e-15), (1 / 1.1, 3.9e-15, 3.45e-15)])
def test_each_input_edge_takes_its_own_ratio(ratio, rise, fall):
    found = measure.pin_capacitances(3e-15, 5e-15, ratio)
    assert found["rise"] == pytest.approx(rise, rel=1e-9) and found["fall"] == pytest.approx(fall, rel=1e-9)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf"), None])
def test_pin_capacitance_refuses_a_garbled_ratio(ratio):
    with pytest.raises(measure.MeasureError, match="no pin capacitance"):
        measure.pin_capacitance(3e-15, 5e-15, ratio)


@pytest.mark.parametrize("rising, falling, ratio", [([2.0, 3.0, 4.0], [1.0, 3.0, 2.0], 2.0),
                                                    ([1.0, 3.0, 2.0], [2.0, 3.0, 4.0], 0.5)])
def test_edge_ratio_is_the_median_of_the_runs(rising, falling, ratio):
    assert measure.edge_ratio(rising, falling) == pytest.approx(ratio)


@pytest.mark.parametrize("rising, falling", [([1.0, 2.0], [1.0]), ([], []), ([1.0, float("nan")], [1.0, 1.0]),
                                             ([1.0, 0.0], [1.0, 1.0]), (None, [1.0])])
def test_edge_ratio_refuses_missing_or_garbled_times(rising, falling):
    with pytest.raises(measure.MeasureError, match="no edge ratio"):
        measure.edge_ratio(rising, falling)


def test_a_pulse_run_without_its_switching_charge_fails():
    values = {name: 1e-10 for name in measure.expected_values(1)}
    values.update({"vo_rise_0": 1.2, "vo_fall_0": 0.0})
    (point,) = measure.read_points(values, [(60e-12, 8e-15)], 1.2, edge.RAMP)
    assert point.switching == pytest.approx(1e-10 / 1.2)
    assert {"qo_rise_0", "vo_rise_0", "qo_fall_0", "vo_fall_0"} <= set(measure.expected_values(1))
    del values["qo_fall_0"]
    with pytest.raises(KeyError):
        measure.read_points(values, [(60e-12, 8e-15)], 1.2, edge.RAMP)
    with pytest.raises(spice.SpiceError, match="qo_fall_0"):
        spice.check_log("tout50_rise_0 = 1e-10\n", ["qo_fall_0"], "deck.log")


SWITCHING = """* input charge of inv_1 until its output's 50 % crossing, 100 ps slew, 10 fF, on {name}
.lib cornerMOSlv.lib mos_tt
.temp 25
{subckt}
VDD vdd 0 1.2
VSS vss 0 0
VIN a 0 pwl({wave})
X1 y a vdd vss sg13g2_inv_1
C1 y 0 10f
.control
set num_threads=1
tran 0.05p 4n 0 0.05p
wrdata wave.txt v(a) v(y) i(vin)
.endc
.end
"""


@pytest.mark.spice
def test_switching_capacitance_against_a_second_deck(inv1, typical):
    """The product reads the charges with ngspice's meas at the calibration's step rule; here the waveforms are
    integrated apart on a 0.05 ps step, the output's crossing is found on them, and the settled charge runs to the
    deck's end, 3 ns after the edge."""
    (point,) = measure.pulse_points(inv1, typical, [(100e-12, 10e-15)], netlist="kit")
    found, settled = [], []
    for low, high in ((0.0, 1.2), (1.2, 0.0)):
        wave = edge.DRIVER.wave(1e-9, 100e-12, low, high)
        table = spice.run(SWITCHING.format(subckt=netlist.kit_subckt("sg13g2_inv_1"), name=f"{low:g} to {high:g}",
                                           wave=measure.pwl([(0.0, low)] + wave)), tables=["wave.txt"]).tables
        time, vin, vout, current = (table["wave.txt"][:, column] for column in (0, 1, 3, 5))
        start = np.searchsorted(time, 1e-9)
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
        crossing = start + np.flatnonzero(np.abs(vout[start:] - vout[start]) >= 0.6)[0]
        found.append(abs(charge[crossing] - charge[start]) / abs(vin[crossing] - low))
        settled.append(abs(charge[-1] - charge[start]) / 1.2)
    assert point.switching == pytest.approx(0.5 * sum(found), rel=0.01)
    assert point.switching < point.in_flight
    assert point.capacitance == pytest.approx(0.5 * sum(settled), rel=0.01)
    written = 0.55 * 0.5 * sum(found) + 0.45 * 0.5 * sum(settled)
    assert measure.pin_capacitance(point.switching, point.capacitance) == pytest.approx(written, rel=0.01)
