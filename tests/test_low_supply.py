import pytest

from niscale import kit, measure
from niscale.checks import unseen


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="niscale:miss:low_supply_rise_crossing a Tout50 right to 1 % misses 5 % of "
                                       "cell_rise near its sign change at typ_0p20V_m40C")
def test_tout50_correction_near_the_rise_crossing(inv1):
    corner = kit.corner("typ_0p20V_m40C")
    (point,) = measure.pulse_points(inv1, corner, [(0.46e-3, 1e-15)], netlist="kit")
    assert abs(point.rise.delay) < 0.05 * point.rise.tout50
    corrected = point.rise.tout50 * 1.01 - 0.46e-3 / measure.SLEW_SPAN / 2
    assert unseen.within(corrected, point.rise.delay)


@pytest.mark.spice
def test_the_crossing_lies_past_the_written_slew_axis():
    """The slew axis at typ_0p20V_m40C ends before the 0.46 ms of the case above. It ends near 0.22 ms; at
    0.23 ms the case's delay, +17.7 us, is 8.5 % of its Tout50."""
    from niscale import flow

    index = flow.corner_index("typ_0p20V_m40C")
    assert index.end and 0.1e-3 < index.slews[-1] < 0.46e-3


@pytest.mark.spice
def test_ngspice_puts_the_delay_near_a_tenth_of_tout50_at_the_axis_end(inv1):
    """Second simulation of the end: the solver's ratio there is END_RATIO; ngspice's is within a third of it."""
    from niscale import flow

    index = flow.corner_index("typ_0p20V_m40C")
    (point,) = measure.pulse_points(inv1, kit.corner("typ_0p20V_m40C"), [(index.slews[-1], index.loads[0])],
                                    netlist="kit", steps=measure.GATE_STEPS)
    ratio = min(edge.delay / edge.tout50 for edge in (point.rise, point.fall))
    assert ratio == pytest.approx(flow.END_RATIO, rel=1 / 3)


@pytest.mark.spice
@pytest.mark.parametrize("cell_name", ["sg13g2_inv_1", "sg13g2_inv_4"])
def test_written_max_capacitance_against_ngspice(cell_name):
    """At the committed typ_0p20V_125C sample's max_transition and max_capacitance, ngspice gives one output
    transition within 5 % of max_transition and the other below it."""
    from niscale import liberty, netlist

    cell = liberty.read_library(kit.ROOT / "samples" / "niscale_sg13g2_typ_0p20V_125C.lib")[cell_name]
    assert cell.max_capacitance < 0.3e-12
    (point,) = measure.pulse_points(netlist.read_cell(cell_name), kit.corner("typ_0p20V_125C"),
                                    [(cell.max_transition, cell.max_capacitance)], netlist="kit",
                                    steps=measure.GATE_STEPS)
    transitions = sorted([point.rise.transition, point.fall.transition])
    assert transitions[1] == pytest.approx(cell.max_transition, rel=0.05)
    assert transitions[0] < 0.95 * cell.max_transition
