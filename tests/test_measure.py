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


# PIN CAPACITANCE

# charges until the input's 20, 50 and 80 % crossings, C, at 1.2 V: 2.5 fF over the swing until 50 % (delay) and
# 4 fF between 20 and 80 % (transition)
CHARGES = (-0.3e-15, -1.5e-15, -3.18e-15)


def test_pin_load_takes_the_transition_span_by_hand():
    assert measure.pin_load(CHARGES, 1.2) == pytest.approx(4e-15, rel=1e-12)


@pytest.mark.parametrize("charges, load", [
    ((-0.3e-15, -3.0e-15, -3.18e-15), 5e-15),        # delay: 3 fC over 0.6 V, transition 3.9 fF
    ((-0.3e-15, -1.5e-15, -3.9e-15), 5e-15)])        # transition: 3.6 fC over 0.72 V, delay 2.5 fF
def test_pin_load_takes_the_larger_span(charges, load):
    assert measure.pin_load(charges, 1.2) == pytest.approx(load, rel=1e-12)


@pytest.mark.parametrize("charges, vdd", [
    ((float("nan"), -1.5e-15, -3.18e-15), 1.2), ((-0.3e-15, float("inf"), -3.18e-15), 1.2), (CHARGES[:2], 1.2),
    (CHARGES, 0.0), ((0.0, 0.0, 0.0), 1.2), ((-0.3e-15, -1.5e-15, -0.3e-15), 1.2), ((None, None, None), 1.2),
    (None, 1.2)])
def test_pin_load_refuses_a_missing_or_garbled_charge(charges, vdd):
    with pytest.raises(measure.MeasureError, match="no pin load"):
        measure.pin_load(charges, vdd)


def pin_points(*pins):
    return [measure.Point(1e-10, 1e-15, None, None, 3e-15, 3e-15, pin) for pin in pins]


@pytest.mark.parametrize("first, second", [(3e-15, 4e-15), (4e-15, 3e-15)])
def test_pin_capacitance_is_the_largest_load_of_the_runs_by_edge(first, second):
    found = measure.pin_capacitances(pin_points({"rise": first, "fall": 2e-15}, {"rise": second, "fall": 2.5e-15}))
    assert found == {"rise": 4e-15, "fall": 2.5e-15}


@pytest.mark.parametrize("pin", [None, {"rise": 3e-15}, {"rise": 3e-15, "fall": float("nan")},
                                 {"rise": 3e-15, "fall": 0.0}, {"rise": 3e-15, "fall": "3e-15"}])
def test_pin_capacitance_refuses_a_run_without_its_load(pin):
    with pytest.raises(measure.MeasureError, match="no pin capacitance"):
        measure.pin_capacitances(pin_points({"rise": 3e-15, "fall": 3e-15}, pin))


def test_pin_capacitance_needs_a_run():
    with pytest.raises(measure.MeasureError, match="no pin capacitance"):
        measure.pin_capacitances([])


def test_a_pulse_run_without_its_pin_charges_fails():
    values = {name: 1e-10 for name in measure.expected_values(1)}
    for sense in measure.EDGES:
        values.update({f"qi20_{sense}_0": 0.0, f"qi50_{sense}_0": 0.6e-15, f"qi80_{sense}_0": 0.72e-15})
    (point,) = measure.read_points(values, [(60e-12, 8e-15)], 1.2, edge.RAMP)
    assert point.pin == {"rise": pytest.approx(1e-15), "fall": pytest.approx(1e-15)}
    assert {"qi20_rise_0", "qi50_fall_0", "qi80_fall_0"} <= set(measure.expected_values(1))
    del values["qi50_fall_0"]
    with pytest.raises(KeyError):
        measure.read_points(values, [(60e-12, 8e-15)], 1.2, edge.RAMP)
    with pytest.raises(spice.SpiceError, match="qi50_fall_0"):
        spice.check_log("tout50_rise_0 = 1e-10\n", ["qi50_fall_0"], "deck.log")


SWITCHING = """* input charge of inv_1 by its input's crossings, 100 ps slew, 10 fF, on {name}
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
def test_pin_load_against_a_second_deck(inv1, typical):
    """The product reads the charges with ngspice's meas at the calibration's step rule; here the waveforms are
    integrated apart on a 0.05 ps step and the input's crossings are found on them."""
    (point,) = measure.pulse_points(inv1, typical, [(100e-12, 10e-15)], netlist="kit")
    for sense, (low, high) in zip(measure.EDGES, ((0.0, 1.2), (1.2, 0.0))):
        wave = edge.DRIVER.wave(1e-9, 100e-12, low, high)
        table = spice.run(SWITCHING.format(subckt=netlist.kit_subckt("sg13g2_inv_1"), name=f"{low:g} to {high:g}",
                                           wave=measure.pwl([(0.0, low)] + wave)), tables=["wave.txt"]).tables
        time, vin, current = (table["wave.txt"][:, column] for column in (0, 1, 5))
        start = np.searchsorted(time, 1e-9)
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
        crossed = {level: start + np.flatnonzero(np.abs(vin[start:] - low) >= level * 1.2)[0]
                   for level in (0.2, 0.5, 0.8)}
        delay = abs(charge[crossed[0.5]] - charge[start]) / 0.6
        transition = abs(charge[crossed[0.8]] - charge[crossed[0.2]]) / 0.72
        assert point.pin[sense] == pytest.approx(max(delay, transition), rel=0.01)
        assert point.pin[sense] > 1.05 * min(delay, transition)
