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
