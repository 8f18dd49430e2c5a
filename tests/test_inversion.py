import json
import math

import numpy as np
import pytest

from niscale import calibrate, flow, inversion, kit
from niscale.edge import DRIVER

PS = 1e-12
FF = 1e-15


def counted(function):
    calls = []

    def difference(supply):
        calls.append(supply)
        return function(supply)
    return difference, calls


# THE SEARCH

@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("ends", [(1.0, 1.2), (1.2, 1.0)])
def test_search_takes_its_bracket_in_either_order_and_a_difference_of_either_sign(sign, ends):
    root = 1.0731
    difference, calls = counted(lambda supply: sign * (math.exp(4.0 * (supply - root)) - 1.0))
    found = inversion.search(difference, *ends)
    assert found == pytest.approx(root, abs=0.2 / 2 ** inversion.HALVINGS)
    assert len(calls) == 2 + inversion.HALVINGS
    assert min(calls) >= 1.0 and max(calls) <= 1.2


def test_search_refuses_a_bracket_without_a_sign_change():
    with pytest.raises(inversion.InversionError, match="no sign change between 1 V"):
        inversion.search(lambda supply: supply - 1.3, 1.0, 1.2)
    with pytest.raises(inversion.InversionError, match="no sign change"):
        inversion.search(lambda supply: 1.3 - supply, 1.2, 1.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_search_refuses_a_difference_that_is_not_a_number(bad):
    with pytest.raises(inversion.InversionError, match="not a finite number"):
        inversion.search(lambda supply: bad if supply < 1.1 else 1.0, 1.0, 1.2)
    with pytest.raises(inversion.InversionError, match="not a finite number"):
        inversion.search(lambda supply: bad if 1.05 < supply < 1.15 else supply - 1.1, 1.0, 1.2)


def test_search_passes_on_a_failed_run():
    def difference(supply):
        if 1.0 < supply < 1.2:
            raise inversion.InversionError("ngspice stopped")
        return supply - 1.1
    with pytest.raises(inversion.InversionError, match="ngspice stopped"):
        inversion.search(difference, 1.0, 1.2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bracket_is_the_first_sign_change_from_the_top(sign):
    values = {1.2: 0.2, 1.0: 0.05, 0.8: -0.1, 0.6: -0.2, 0.4: 0.1, 0.2: 0.3}
    difference, calls = counted(lambda supply: sign * values[supply])
    found, seen = inversion.bracket(difference)
    assert found == (1.0, 0.8) and calls == [1.2, 1.0, 0.8]
    assert seen == {supply: sign * values[supply] for supply in (1.2, 1.0, 0.8)}


def test_bracket_without_a_sign_change_reads_every_supply():
    found, seen = inversion.bracket(lambda supply: supply - 1.5)
    assert found is None and list(seen) == list(inversion.GRID)


# THE AGREEMENT AND THE LIST

def crossing(surrogate_v, spice_v, cell="sg13g2_inv_1", edge="rise"):
    return inversion.Crossing(cell, edge, 10 * FF, slews_s={1.2: 20 * PS, 1.0: 30 * PS}, bracket=[1.2, 1.0],
                              surrogate_bracket=[1.2, 1.0], spice_v=spice_v, surrogate_v=surrogate_v)


@pytest.mark.parametrize("surrogate_v, agrees", [(1.0999, True), (1.1301, False), (1.0699, False), (1.0701, True)])
def test_agreement_just_inside_and_just_past_30_mV(surrogate_v, agrees):
    for found in (crossing(surrogate_v, 1.1), crossing(1.1, surrogate_v)):
        assert found.agrees == agrees


def listed(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}   surrogate 1100 mV, ngspice 1050 mV\n" for key in keys))
    return path


def test_list_must_hold_an_edge_that_misses_and_no_edge_that_agrees(tmp_path):
    missing = crossing(1.15, 1.1, edge="rise")
    agreeing = crossing(1.1, 1.1, edge="fall")
    assert inversion.list_problems([missing, agreeing], listed(tmp_path, "niscale:inversion:sg13g2_inv_1/rise")) == []
    problems = inversion.list_problems([missing, agreeing], listed(tmp_path, "niscale:inversion:sg13g2_inv_1/fall"))
    assert len(problems) == 2
    assert any("list it as niscale:inversion:sg13g2_inv_1/rise" in problem and "+50.0 mV" in problem
               for problem in problems)
    assert any("niscale:inversion:sg13g2_inv_1/fall stands on the list" in problem for problem in problems)


def test_an_edge_without_a_crossing_stays_listed_with_its_ratios(tmp_path):
    found = inversion.Crossing("sg13g2_inv_1", "rise", 10 * FF, spice_ratios={1.2: 0.93, 0.2: 0.4},
                               surrogate_ratios={1.2: 0.94, 0.2: 0.41})
    assert "no crossing" in found.figure() and "1.2 V: ngspice 0.9300, surrogate 0.9400" in found.figure()
    problems = inversion.list_problems([found], listed(tmp_path))
    assert len(problems) == 1 and "no crossing" in problems[0]


def test_a_garbled_list_stops_the_check(tmp_path):
    path = tmp_path / "pending"
    path.write_text("niscale:inversion:*\n")
    with pytest.raises(Exception):
        inversion.list_problems([crossing(1.1, 1.1)], path)


# THE REFERENCE POINT

def calibration(corner, slews, loads, cell="sg13g2_inv_1"):
    return calibrate.Calibration(cell, corner, list(slews), list(loads), [], {}, {}, {}, 1 * FF, 1 * FF, {"rise": 1 * FF, "fall": 1 * FF},
                                 8)


def store(monkeypatch, tmp_path, found):
    monkeypatch.setattr(calibrate, "CALIB", tmp_path)
    for item in found:
        (tmp_path / item.corner).mkdir(parents=True, exist_ok=True)
        (tmp_path / item.corner / f"{item.cell}.json").write_text(json.dumps(item.__dict__))


def test_reference_point_must_be_on_both_lattices_from_0p8_to_1p2_V(monkeypatch, tmp_path):
    loads = [1 * FF, 4 * FF, 10 * FF]
    store(monkeypatch, tmp_path, [calibration("typ_1p00V_25C", [30 * PS, 0.3e-9, 3e-9], loads),
                                  calibration("typ_1p00V_125C", [30 * PS, 0.35e-9, 3.5e-9], loads),
                                  calibration("typ_0p60V_25C", [60 * PS, 0.6e-9, 6e-9], loads),
                                  calibration("typ_0p60V_125C", [52 * PS, 0.5e-9, 5e-9], loads),
                                  calibration("typ_0p80V_25C", [40 * PS, 0.4e-9, 4e-9], loads),
                                  calibration("typ_0p80V_125C", [34 * PS, 0.4e-9, 4e-9], loads)])
    found = inversion.reference(1.0, "sg13g2_inv_1", build=False)
    assert (found.slew, found.load, found.on_hot_lattice) == (30 * PS, 4 * FF, True)
    below = inversion.reference(0.6, "sg13g2_inv_1", build=False)
    assert (below.slew, below.on_hot_lattice) == (60 * PS, False)
    with pytest.raises(inversion.InversionError, match="rebuild the 125 C corner on the 25 C scale"):
        inversion.reference(0.8, "sg13g2_inv_1", build=False)
    with pytest.raises(inversion.InversionError, match="no calibration of sg13g2_inv_1 at typ_1p20V_25C"):
        inversion.reference(1.2, "sg13g2_inv_1", build=False)


def test_a_garbled_calibration_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "CALIB", tmp_path)
    (tmp_path / "typ_1p00V_25C").mkdir()
    (tmp_path / "typ_1p00V_25C" / "sg13g2_inv_1.json").write_text("{\"cell\": ")
    with pytest.raises(inversion.InversionError, match="cannot read the calibration"):
        inversion.read_calibration(kit.corner("typ_1p00V_25C"), "sg13g2_inv_1")


def test_reference_between_supplies_runs_linear_in_log_slew():
    references = {1.0: inversion.Reference(1.0, 40 * PS, 4 * FF, True),
                  1.2: inversion.Reference(1.2, 20 * PS, 4 * FF, True)}
    slew, load = inversion.point_between(references, 1.1)
    assert slew == pytest.approx(math.sqrt(40 * 20) * PS, rel=1e-12) and load == 4 * FF
    assert inversion.point_between(references, 1.2)[0] == pytest.approx(20 * PS, rel=1e-12)
    with pytest.raises(inversion.InversionError, match="outside the bracket"):
        inversion.point_between(references, 1.25)


# A SECOND SIMULATION

@pytest.mark.spice
def test_surrogate_supply_of_inv_1_fall_meets_a_direct_two_temperature_run():
    """At the surrogate's supply, ngspice of the kit netlist at both temperatures gives delays within 1 % of each
    other. The crossing is read from the last `niscale inversion` of inv_1 (CI runs it before the tests), or
    found here where it is missing."""
    try:
        found = inversion.load("sg13g2_inv_1", "fall")
    except inversion.InversionError:
        found = inversion.crossing("sg13g2_inv_1", "fall")
    assert found.surrogate_v is not None, found.figure()
    pair = {supply: inversion.reference(supply, "sg13g2_inv_1", build=False) for supply in found.surrogate_bracket}
    slew, load = inversion.point_between(pair, found.surrogate_v)
    cell = flow.netlist.read_cell("sg13g2_inv_1")
    delays = {}
    for temp in (inversion.COLD, inversion.HOT):
        corner = kit.Corner("direct", "tt", found.surrogate_v, temp)
        result = flow.measure.pulse_points(cell, corner, [(slew, load)], netlist="kit", steps=flow.measure.GATE_STEPS,
                                           waveform=DRIVER, charges=False)[0]
        delays[temp] = result.fall.delay
    assert delays[inversion.HOT] / delays[inversion.COLD] == pytest.approx(1.0, abs=0.01)


def test_a_saved_calibration_reads_back_and_one_of_another_cell_is_refused(monkeypatch, tmp_path):
    loads = [1 * FF, 4 * FF, 10 * FF]
    store(monkeypatch, tmp_path, [calibration("typ_1p00V_25C", [30 * PS, 0.3e-9, 3e-9], loads)])
    found = calibrate.load("typ_1p00V_25C", "sg13g2_inv_1")
    assert found.slews == [30 * PS, 0.3e-9, 3e-9] and found.loads == loads
    (tmp_path / "typ_1p00V_25C" / "sg13g2_inv_2.json").write_text(
        (tmp_path / "typ_1p00V_25C" / "sg13g2_inv_1.json").read_text())
    with pytest.raises(calibrate.CalibrationError, match="holds sg13g2_inv_1 at typ_1p00V_25C"):
        calibrate.load("typ_1p00V_25C", "sg13g2_inv_2")
    with pytest.raises(calibrate.CalibrationError, match="cannot read"):
        calibrate.load("typ_1p20V_25C", "sg13g2_inv_1")


@pytest.mark.parametrize("listed", [False, True])
def test_a_listed_cell_is_calibrated_outside_the_written_library(monkeypatch, tmp_path, listed):
    monkeypatch.setattr(calibrate, "CALIB", tmp_path / "calib")
    pending = tmp_path / "pending"
    pending.write_text("sg13g2:liberty:sg13g2_inv_1/typ_1p00V_25C/present   left out: paths +23 %\n" if listed
                       else "niscale:next:nand_nor   later\n")
    monkeypatch.setattr(flow, "PENDING", pending)
    asked = []

    def build_corner(corner, cells, folder=flow.LIB, keep_listed=False):
        asked.append((folder, keep_listed))
        store(monkeypatch, tmp_path / "calib", [calibration("typ_1p00V_25C", [30 * PS, 0.3e-9, 3e-9],
                                                            [1 * FF, 4 * FF, 10 * FF])])
    monkeypatch.setattr(flow, "build_corner", build_corner)
    assert inversion.calibration(kit.corner("typ_1p00V_25C"), "sg13g2_inv_1").corner == "typ_1p00V_25C"
    assert asked == [(inversion.OUT / "lib", True) if listed else (flow.LIB, False)]
