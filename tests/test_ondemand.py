import json

import numpy as np
import pytest

from niscale import cli, edge, flow, kit, liberty, measure, ondemand
from niscale.checks import unseen
from niscale.liberty import Arc, CellModel
from niscale.tables import Table

NS = 1e-9
PS = 1e-12
FF = 1e-15
PF = 1e-12
CORNER = "typ_0p45V_125C"
SLEWS = np.array([0.02, 0.1, 0.5, 2.0, 8.0]) * NS
LOADS = np.array([1, 4, 10, 40, 100]) * FF
CELLS = ("sg13g2_inv_1", "sg13g2_inv_2")


def item(spice_ps, table_ps, cell="sg13g2_inv_1"):
    return unseen.Item(cell, "cell_rise", 1 * NS, 1 * FF, spice_ps * PS, table_ps * PS, "random")


# THE GATE OF A CORNER ON DEMAND

@pytest.mark.parametrize("spice_ps, table_ps, passed", [
    (100.0, 104.99, True), (100.0, 105.01, False),     # 5 % of 100 ps is past 2 ps
    (100.0, 95.01, True), (100.0, 94.99, False),
    (10.0, 11.99, True), (10.0, 12.01, False),         # 2 ps is past 5 % of 10 ps
    (10.0, 8.01, True), (10.0, 7.99, False),
])
def test_a_cell_is_refused_just_past_5_percent_and_2_ps_and_taken_just_inside(spice_ps, table_ps, passed):
    others = [item(200.0, 200.0 * (1 + share)) for share in (0.01, -0.02, 0.03)]
    for order in (others + [item(spice_ps, table_ps)], [item(spice_ps, table_ps)] + others[::-1]):
        verdict = ondemand.Verdict("sg13g2_inv_1", order)
        assert verdict.passed == passed
        worst = unseen.worst(order)
        assert f"worst cell_rise {worst.error:+.2%}" in verdict.text()


def test_a_cell_with_no_figure_is_not_taken():
    verdict = ondemand.Verdict("sg13g2_inv_1", [])
    assert not verdict.passed and "no unseen figure" in verdict.text()


WIDE_SLEWS = np.geomspace(0.02, 8.0, 8) * NS
WIDE_LOADS = np.geomspace(1, 100, 8) * FF


def test_points_are_drawn_with_the_fixed_seed_on_the_built_index_with_a_guard_where_the_axis_ends():
    corner = kit.corner(CORNER)
    SLEWS, LOADS = WIDE_SLEWS, WIDE_LOADS
    table = Table(SLEWS, LOADS, np.ones((8, 8)))
    plain = flow.CornerIndex(corner, "typ_1p20V_25C", SLEWS, LOADS, 1.0)
    ended = flow.CornerIndex(corner, "typ_1p20V_25C", SLEWS, LOADS, 1.0, end={"slew_s": SLEWS[-1]})
    first, kinds = ondemand.points(corner, ended, table)
    again, _ = ondemand.points(corner, ended, table)
    assert first == again
    assert kinds.count("random") == unseen.COUNT and kinds.count("stratified") == unseen.COUNT
    grid = unseen.table_lattice(table)
    assert not any(unseen.near_lattice(slew, load, grid) for slew, load in first)
    # 0.45 V lies below END_SUPPLY, so the guard point is drawn either way; at 0.8 V only with an end
    assert first[:2] == ondemand.points(corner, plain, table)[0][:2]
    high = kit.corner("typ_0p85V_25C")
    with_guard = ondemand.points(high, flow.CornerIndex(high, "typ_1p20V_25C", SLEWS, LOADS, 1.0,
                                                        end={"slew_s": SLEWS[-1]}), table)[0]
    without = ondemand.points(high, flow.CornerIndex(high, "typ_1p20V_25C", SLEWS, LOADS, 1.0), table)[0]
    guard = (float(np.sqrt(grid.slews[-1] * grid.slews[-2])), float(np.sqrt(grid.loads[0] * grid.loads[1])))
    assert with_guard[1] == guard and guard not in without


# THE BUILD

def model(name, seed):
    generator = np.random.default_rng(seed)

    def table():
        return Table(SLEWS, LOADS, 5 * PS + 0.2 * SLEWS[:, None] + 3e3 * LOADS[None, :]
                     + generator.uniform(0, PS, (SLEWS.size, LOADS.size)))
    return CellModel(name, liberty.cell_area(name), "A", 3 * FF, "Y", "!A", 0.2 * PF, SLEWS[-1],
                     [Arc("A", "negative_unate", table(), table(), table(), table())])


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """The corner's build and its unseen points stubbed: both cells written, each judged as `verdicts` says."""
    corner = kit.corner(CORNER)
    index = flow.CornerIndex(corner, "typ_1p20V_25C", SLEWS, LOADS, 20.0, {CORNER: 2e-10, "typ_1p20V_25C": 1e-11},
                             scale_corner=CORNER)
    verdicts = {}

    def build_corner(corner, cells, waveform, folder, workers):
        for number, name in enumerate(cells):
            flow.save_record(flow.CellRecord(name, corner.name, waveform.name,
                                             model=liberty.model_record(model(name, number))), folder)
        return flow.assemble(corner, index, waveform, folder, list(cells))

    def judge(corner, library_file, cells, waveform, workers):
        assert sorted(liberty.read_library(library_file)) == sorted(cells)
        return {name: ondemand.Verdict(name, [item(*verdicts[name], cell=name)]) for name in cells}

    monkeypatch.setattr(flow, "LIB", tmp_path / "lib")
    monkeypatch.setattr(ondemand, "SIGNOFF", tmp_path / "ondemand")
    monkeypatch.setattr(flow, "build_corner", build_corner)
    monkeypatch.setattr(flow, "scaled_index", lambda corner: index)
    monkeypatch.setattr(ondemand, "judge", judge)
    return corner, verdicts, tmp_path


def test_only_the_cells_that_pass_are_written(stubbed):
    corner, verdicts, folder = stubbed
    verdicts.update({"sg13g2_inv_1": (100.0, 104.99), "sg13g2_inv_2": (100.0, 105.01)})
    build, found = ondemand.build(corner, list(CELLS), folder=folder / "lib")
    assert build.cells == ["sg13g2_inv_1"]
    assert build.left_out["sg13g2_inv_2"].startswith("unseen points missed: sg13g2_inv_2: 1 of 1 unseen figures miss")
    assert "+5.01%" in build.left_out["sg13g2_inv_2"]
    path = flow.library_path(corner, folder / "lib")
    assert set(liberty.read_library(path)) == {"sg13g2_inv_1"}
    assert "Off the specification's list" in path.read_text()
    assert "The rest of each table was not judged." in path.read_text()
    assert json.loads((path.parent / "unseen.json").read_text())["sg13g2_inv_2"]["passed"] is False
    assert {"unseen points", "library written"} <= set(json.loads((path.parent / "build.json").read_text())["seconds"])


def test_the_command_prints_a_refused_cell_and_fails_when_none_passes(stubbed, capsys):
    corner, verdicts, folder = stubbed
    verdicts.update({"sg13g2_inv_1": (10.0, 12.01), "sg13g2_inv_2": (100.0, 94.99)})
    code = cli.main(["lib", "--supply", "0.45", "--temp", "125", "--cell", CELLS[0], "--cell", CELLS[1]])
    captured = capsys.readouterr()
    assert code == 1
    assert "left out sg13g2_inv_1: unseen points missed" in captured.out and "+20.10%" in captured.out
    assert "no cell passed" in captured.err
    assert not liberty.read_library(flow.library_path(corner, folder / "lib"))
    assert not (folder / "ondemand").exists()


def test_the_command_writes_a_signoff_configuration_of_the_written_cells(stubbed, capsys):
    corner, verdicts, folder = stubbed
    verdicts.update({"sg13g2_inv_1": (100.0, 104.0), "sg13g2_inv_2": (100.0, 106.0)})
    assert cli.main(["lib", "--supply", "0.45", "--temp", "125", "--cell", CELLS[0], "--cell", CELLS[1]]) == 0
    text = (folder / "ondemand" / f"{CORNER}.toml").read_text()
    assert 'cells = ["sg13g2_inv_1"]' in text and "vdd = 0.45" in text and "temp = 125" in text
    assert 'process = "tt"' in text and "generated by niscale" in text.splitlines()[0]
    waveform = [[time, level] for time, level in zip(edge.DRIVER.times, edge.DRIVER.levels)]
    assert f"waveform = {json.dumps(waveform)}".replace(" ", "") in text.replace(" ", "")
    assert f'differs = {{capacitance = "{measure.CAPACITANCE_RULE}"}}' in text


def test_a_corner_of_the_specification_is_not_built_on_demand(tmp_path):
    with pytest.raises(ondemand.OnDemandError, match="build it with --corner"):
        ondemand.build(kit.corner("typ_0p40V_25C"), list(CELLS), folder=tmp_path)
