import numpy as np
import pytest

from conftest import load_bench
from niscale import calibrate, fit, measure, solver, spice
from niscale.edge import DRIVER, RAMP

locate = load_bench("fit_locate")


def grid_rows(vdd, kind="n"):
    sign = fit.SIGNS[kind]
    gates, drains = locate.grid_axes(vdd)
    gate, drain = np.meshgrid(gates, drains, indexing="ij")
    current = 1e-4 * gate * drain
    return np.column_stack([sign * drain.ravel(), sign * gate.ravel(), sign * drain.ravel(), -sign * current.ravel()])


# SWEEP TABLE

@pytest.mark.parametrize("kind", ["n", "p"])
def test_grid_table_reads_magnitudes(kind):
    rows = grid_rows(1.2, kind)
    current = locate.grid_table(spice.Result({}, {"id_grid.txt": rows}), kind, 1.2, "test")
    gates, drains = locate.grid_axes(1.2)
    assert current.shape == (len(gates), len(drains))
    assert current[-1, -1] == pytest.approx(1e-4 * 1.2 * drains[-1])


def test_grid_table_missing():
    with pytest.raises(locate.LocateError, match="id_grid.txt is missing"):
        locate.grid_table(spice.Result({}, {}), "n", 1.2, "test")


def test_grid_table_short():
    rows = grid_rows(1.2)[:-1]
    with pytest.raises(locate.LocateError, match="has shape"):
        locate.grid_table(spice.Result({}, {"id_grid.txt": rows}), "n", 1.2, "test")


def test_grid_table_not_a_number():
    rows = grid_rows(1.2)
    rows[7, 3] = np.nan
    with pytest.raises(locate.LocateError, match="NaN"):
        locate.grid_table(spice.Result({}, {"id_grid.txt": rows}), "n", 1.2, "test")


def test_grid_table_wrong_grid():
    rows = grid_rows(1.2)
    rows[:, 1] = rows[::-1, 1]
    with pytest.raises(locate.LocateError, match="grid"):
        locate.grid_table(spice.Result({}, {"id_grid.txt": rows}), "n", 1.2, "test")


# STUDIED POINTS AND SHARES

def calibration(rise, fall):
    points = [[1e-11, 1e-15], [1e-11, 1e-13], [1e-9, 1e-15]]
    return {"points": points,
            "ngspice": {"rise": {"tout50": [1.0] * 3}, "fall": {"tout50": [1.0] * 3}},
            "solved": {"edge": {"rise": {"tout50": [1.0 + error for error in rise]},
                                "fall": {"tout50": [1.0 + error for error in fall]}}}}


def test_studied_points_from_five_percent():
    found = locate.studied_points(calibration([0.0499, 0.0501, 0.0], [0.0, -0.0501, 0.0499]),
                                  "sg13g2_inv_1", "typ_1p20V_25C")
    assert found == {"rise": [1], "fall": [1]}


def test_studied_points_small_misses():
    found = locate.studied_points(calibration([0.0, 0.06, 0.02], [0.0, 0.0, 0.0]), "sg13g2_inv_4", "typ_0p60V_25C")
    assert found == {"rise": [1, 2], "fall": [2]}
    assert locate.studied_points(calibration([0.0, 0.0, 0.02], [0.0] * 3), "sg13g2_inv_1", "typ_0p60V_25C") == {}


def test_share():
    assert locate.share(0.08, 0.02) == pytest.approx(0.75)
    assert locate.share(0.08, 0.10) == pytest.approx(-0.25)
    assert locate.share(0.0, 0.01) is None


def test_unknown_part():
    with pytest.raises(locate.LocateError, match="unknown part"):
        locate.replaced("gates")


# AGAINST THE PRODUCT SOLVER AND NGSPICE

@pytest.mark.spice
def test_integrator_reproduces_solver(inv1, typical):
    inverter = calibrate.inverter(inv1, fit.cell_params(inv1, typical))
    parts = locate.cell_parts(inv1, typical, inverter, sweep=False)
    slews = np.array([1.86e-11, 1.86e-11, 1.7e-10, 2.5e-9])
    loads = np.array([1e-15, 3e-13, 2e-14, 1e-15])
    reference = solver.timings(inverter, typical.vdd, slews * DRIVER.duration, loads, waveform=DRIVER)
    for edge in calibrate.EDGES:
        found = locate.tout50(parts, typical.vdd, edge, slews, loads)
        np.testing.assert_allclose(found, reference[edge].tout50, rtol=1e-6, atol=0.0)


@pytest.mark.spice
def test_swept_currents_match_a_step_into_a_large_load(inv1, typical):
    slew, load = 0.6e-12, 200e-15           # a 1 ps ramp
    inverter = calibrate.inverter(inv1, fit.cell_params(inv1, typical))
    parts = locate.cell_parts(inv1, typical, inverter)
    ngspice = measure.pulse_points(inv1, typical, [(slew, load)], waveform=RAMP)[0]
    for edge in calibrate.EDGES:
        found = locate.tout50(parts, typical.vdd, edge, [slew], [load], "currents", RAMP)[0]
        assert found == pytest.approx(getattr(ngspice, edge).tout50, rel=0.01)
