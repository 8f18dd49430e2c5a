import json
import math
from pathlib import Path

import pytest

from niscale import measure, model
from niscale.device import DeviceParams

from conftest import load_bench

CASES = Path(__file__).resolve().parent / "cases"


table_one = load_bench("table_one")


@pytest.fixture(scope="module")
def inverter():
    data = json.loads((CASES / "model_params.json").read_text())
    return model.Inverter(DeviceParams(**data["nmos"]), DeviceParams(**data["pmos"]), data["wn"], data["wp"])


def classes_by_load_and_edge(picks):
    found = {}
    for item in picks:
        found.setdefault((item.edge, item.multiple), []).append(item.input_class)
    return found


# PICKER

def test_three_classes_where_tinrefslow_is_finite(inverter):
    vdd = 0.4
    picks = table_one.pick(inverter, vdd)
    for (edge, multiple), classes in classes_by_load_and_edge(picks).items():
        assert classes == ["fast", "slow", "very slow"]
        load = multiple * model.input_capacitance(inverter, vdd)
        slowest = float(model.tinrefslow(inverter, vdd, load, edge))
        assert math.isfinite(slowest)
        tins = {item.input_class: item.tin for item in picks if (item.edge, item.multiple) == (edge, multiple)}
        tinref = 4.0 * tins["fast"]
        assert tins["slow"] == pytest.approx(math.sqrt(tinref * slowest))
        assert tins["very slow"] == pytest.approx(4.0 * slowest)


def test_two_classes_where_tinrefslow_is_infinite(inverter):
    picks = table_one.pick(inverter, 1.2)
    assert len(picks) == 2 * len(table_one.MULTIPLES) * len(table_one.EDGES)
    for classes in classes_by_load_and_edge(picks).values():
        assert classes == ["fast", "slow"]
    for item in picks:
        if item.input_class == "slow":
            fast = next(other for other in picks if (other.edge, other.multiple, other.input_class)
                        == (item.edge, item.multiple, "fast"))
            assert item.tin == pytest.approx(16.0 * fast.tin)


def test_points_are_distinct_liberty_slews(inverter):
    picks = table_one.pick(inverter, 0.4)
    repeated = picks + picks[:3]
    found = table_one.points(repeated)
    assert len(found) == len(picks)
    assert found[0][0] == pytest.approx(picks[0].tin * measure.SLEW_SPAN)
    assert found[0][2] == picks[0].multiple


# SUMMARY

@pytest.mark.parametrize("errors, worst, at", [
    ([0.01, -0.05, 0.03], -0.05, "b"),
    ([-0.01, 0.05, -0.03], 0.05, "b"),
    ([0.04, -0.02, 0.01], 0.04, "a"),
    ([0.01, -0.02, -0.04], -0.04, "c"),
])
def test_summary_keeps_sign_and_point_of_the_worst(errors, worst, at):
    found = table_one.summary(errors, ["a", "b", "c"])
    assert found["worst"] == worst
    assert found["at"] == at
    assert found["mean"] == pytest.approx(sum(abs(value) for value in errors) / 3)


def test_summary_refuses_a_missing_value():
    with pytest.raises(table_one.TableError):
        table_one.summary([0.01, float("nan")], ["a", "b"])
