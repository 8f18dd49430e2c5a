import numpy as np
import pytest

from conftest import load_bench
from niscale import kit, liberty

study = load_bench("input_edge")


def result(errors, left_out=False):
    """A library result whose paths carry these errors under both capacitance rules, settled first."""
    if left_out:
        return {"left_out": "raw checks missed"}
    settled, in_flight = errors
    return {"paths": {"settled": {"chain": {"rise": settled, "fall": 0.0}},
                      "in_flight": {"chain": {"rise": in_flight, "fall": 0.0}}}}


# CHOICE

@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_choice_takes_the_least_worst_in_either_order(first, second):
    figures = {"a": [(0.04, -0.09), (-0.06, 0.02)], "b": [(0.05, 0.03), (0.07, -0.11)]}
    found = {name: {f"corner{k}": result(errors) for k, errors in enumerate(figures[name])} for name in (first, second)}
    assert study.choice(found) == ("a", "settled", pytest.approx(0.06))


def test_choice_passes_over_an_edge_left_out_at_a_corner():
    found = {"a": {"c1": result((0.01, 0.01)), "c2": result(None, left_out=True)},
             "b": {"c1": result((0.08, 0.09)), "c2": result((-0.02, 0.03))}}
    assert study.choice(found)[:2] == ("b", "settled")
    with pytest.raises(study.StudyError, match="every edge was left out"):
        study.choice({"a": found["a"]})


def test_choice_with_no_timed_path_fails():
    found = {"a": {"c1": {"paths": {"settled": {}, "in_flight": {}}}}}
    with pytest.raises(study.StudyError, match="no path was timed"):
        study.choice(found)


def test_signed_worst_keeps_the_sign_in_either_order():
    assert study.signed_worst([0.03, -0.05]) == -0.05
    assert study.signed_worst([-0.05, 0.03]) == -0.05


# MEASURED EDGES

def test_crossings_are_linear_between_samples_and_a_missing_one_fails():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    levels = np.array([0.0, 0.1, 0.5, 1.0])
    assert study.crossings(times, levels, (0.3, 0.75)) == pytest.approx([1.5, 2.5])
    with pytest.raises(study.StudyError, match="never crosses"):
        study.crossings(times, levels, (1.5,))


def test_edge_from_a_falling_output_with_a_miller_kick():
    """A falling output of 0.4 V that first kicks 5 % up, then falls as 1 - t / 4 to a floor of 2 mV."""
    times = np.linspace(0.0, 6.0, 6001)
    values = np.where(times < 0.5, 0.4 + 0.02 * np.sin(np.pi * times / 0.5),
                      np.maximum(0.4 * (1.0 - (times - 0.5) / 4.0), 0.002))
    found = study.edge_from("kick", times, values)
    assert found.time(0.8) - found.time(0.2) == pytest.approx(1.0, abs=1e-9)
    # a straight fall between its settled levels is the ramp
    assert found.duration == pytest.approx(0.99 / 0.6, rel=2e-3)


# CAPACITANCE COPY

def test_capacitance_copy_changes_only_the_input_pin(tmp_path):
    path = tmp_path / "one.lib"
    source = (kit.ROOT / "tests" / "cases" / "paths_synthetic.lib").read_text()
    start = source.index("  cell (sg13g2_inv_2)")
    path.write_text(source[:start] + "}\n")
    header = liberty.read_header(path)
    copy = study.capacitance_copy(path, 2.5e-15, "in_flight", header)
    assert copy.name == "one_in_flight.lib"
    before, after = liberty.read_library(path)["sg13g2_inv_1"], liberty.read_library(copy)["sg13g2_inv_1"]
    assert after.input_capacitance == pytest.approx(2.5e-15, rel=1e-6, abs=0.0)
    assert after.max_capacitance == before.max_capacitance
    assert path.read_text().replace("\n", "") != copy.read_text().replace("\n", "")


def test_capacitance_copy_sets_both_edge_capacitances(tmp_path):
    path = tmp_path / "one.lib"
    source = (kit.ROOT / "tests" / "cases" / "paths_synthetic.lib").read_text()
    start = source.index("  cell (sg13g2_inv_2)")
    text = source[:start] + "}\n"
    text = text.replace("      capacitance : 0.004;", "      capacitance : 0.004;\n      rise_capacitance : 0.003;\n"
                        "      fall_capacitance : 0.004;", 1)
    path.write_text(text)
    assert liberty.read_library(path)["sg13g2_inv_1"].rise_capacitance == pytest.approx(3e-15)
    copy = study.capacitance_copy(path, 2.5e-15, "in_flight", liberty.read_header(path))
    after = liberty.read_library(copy)["sg13g2_inv_1"]
    assert after.rise_capacitance == after.fall_capacitance == pytest.approx(2.5e-15, rel=1e-6)


def test_capacitance_copy_of_two_cells_fails(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text((kit.ROOT / "tests" / "cases" / "paths_synthetic.lib").read_text())
    with pytest.raises(study.StudyError, match="expected one"):
        study.capacitance_copy(path, 2.5e-15, "settled", liberty.read_header(path))
