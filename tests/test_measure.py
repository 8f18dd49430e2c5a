import pytest

from niscale import measure, netlist, spice

SECOND = """* second simulation of inv_1, 40 ps slew, 20 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
{subckt}
VDD vdd 0 1.2
VSS vss 0 0
VIN a 0 pulse(0 1.2 1n {ramp} {ramp} 3n 8n)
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
def test_pulse_points_against_a_second_deck(inv1, typical):
    (point,) = measure.pulse_points(inv1, typical, [(40e-12, 20e-15)], netlist="kit")
    ramp = 40e-12 / 0.6
    second = spice.run(SECOND.format(subckt=netlist.kit_subckt("sg13g2_inv_1"), ramp=f"{ramp:.6e}"),
                       expect=["fall", "rise", "fslew"]).values
    assert point.fall.delay == pytest.approx(second["fall"], rel=0.01, abs=0.2e-12)
    assert point.rise.delay == pytest.approx(second["rise"], rel=0.01, abs=0.2e-12)
    assert point.fall.transition == pytest.approx(second["fslew"], rel=0.01)
    assert point.fall.tout50 == pytest.approx(point.fall.delay + ramp / 2)
    assert 2e-15 < point.capacitance < 6e-15


@pytest.mark.spice
def test_written_and_kit_netlists_agree(inv1, typical):
    kit_point, = measure.pulse_points(inv1, typical, [(100e-12, 10e-15)], netlist="kit")
    written, = measure.pulse_points(inv1, typical, [(100e-12, 10e-15)], netlist="written")
    assert written.rise.delay == pytest.approx(kit_point.rise.delay, rel=1e-6)
    assert written.fall.delay == pytest.approx(kit_point.fall.delay, rel=1e-6)


def test_bad_points_are_refused(inv1, typical):
    with pytest.raises(ValueError, match="no points"):
        measure.pulse_points(inv1, typical, [])
    with pytest.raises(ValueError, match="bad point"):
        measure.pulse_points(inv1, typical, [(-1e-12, 1e-15)])
    with pytest.raises(ValueError, match="netlist source"):
        measure.subckt(inv1, "nokit")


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
