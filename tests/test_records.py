import json
import threading

import numpy as np
import pytest

from niscale import edge, flow, kit, liberty, spice
from niscale.liberty import Arc, CellModel
from niscale.tables import Table

NS = 1e-9
PS = 1e-12
FF = 1e-15
PF = 1e-12
CORNER = "typ_0p20V_125C"
SLEWS = np.array([0.02, 0.1, 0.5, 2.0]) * NS
LOADS = np.array([1, 10, 100]) * FF


def model(name, end, seed):
    """A cell on its own slew axis, ending at `end`; every entry differs."""
    slews = np.append(SLEWS[SLEWS < end], end)
    generator = np.random.default_rng(seed)

    def table():
        return Table(slews, LOADS, 5 * PS + 0.2 * slews[:, None] + 3e3 * LOADS[None, :]
                     + generator.uniform(0, PS, (slews.size, LOADS.size)))
    return CellModel(name, liberty.cell_area(name), "A", 3 * FF, "Y", "!A", 0.2 * PF, end,
                     [Arc("A", "negative_unate", table(), table(), table(), table())])


def record(name, end, seed, waveform=edge.DRIVER):
    return flow.CellRecord(name, CORNER, waveform.name, model=liberty.model_record(model(name, end, seed)),
                           index=[4, 3], end={"slew_s": end, "scaled_kit_end_s": 2 * NS, "ratio": flow.END_RATIO,
                                              "load_f": 1 * FF, "cell": name})


@pytest.fixture
def index():
    return flow.CornerIndex(kit.corner(CORNER), "typ_1p20V_25C", SLEWS, LOADS, 5.0,
                            {CORNER: 5e-11, "typ_1p20V_25C": 1e-11}, scale_corner=CORNER)


# RECORDS

def test_record_round_trip(tmp_path):
    saved = record("sg13g2_inv_1", 1.3 * NS, 1)
    flow.save_record(saved, tmp_path)
    (read, cell), = flow.load_records(CORNER, folder=tmp_path).values()
    assert read == saved
    expected = model("sg13g2_inv_1", 1.3 * NS, 1)
    assert liberty.model_record(cell) == liberty.model_record(expected)
    assert isinstance(cell.arcs[0].cell_rise, Table)


def test_garbled_record_is_refused(tmp_path):
    flow.save_record(record("sg13g2_inv_1", 1.3 * NS, 1), tmp_path)
    path = flow.record_path(CORNER, "sg13g2_inv_1", tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(flow.CornerError, match="cannot read the cell record"):
        flow.load_records(CORNER, folder=tmp_path)
    payload = record("sg13g2_inv_1", 1.3 * NS, 1).__dict__
    del payload["model"]["arcs"][0]["cell_fall"]
    path.write_text(json.dumps(payload))
    with pytest.raises(flow.CornerError, match="cannot read the cell record"):
        flow.load_records(CORNER, folder=tmp_path)


def test_record_on_another_edge_or_of_another_cell_is_refused(tmp_path):
    flow.save_record(record("sg13g2_inv_1", 1.3 * NS, 1, edge.RAMP), tmp_path)
    with pytest.raises(flow.CornerError, match="ramp edge"):
        flow.load_records(CORNER, folder=tmp_path)
    path = flow.record_path(CORNER, "sg13g2_inv_1", tmp_path)
    path.rename(path.with_name("sg13g2_inv_4.json"))
    with pytest.raises(flow.CornerError, match="holds sg13g2_inv_1"):
        flow.load_records(CORNER, edge.RAMP, folder=tmp_path)


def test_record_needs_a_model_or_a_reason(tmp_path):
    both = record("sg13g2_inv_1", 1.3 * NS, 1)
    both.left_out = "raw checks missed"
    flow.save_record(both, tmp_path)
    with pytest.raises(flow.CornerError, match="either a model or the reason"):
        flow.load_records(CORNER, folder=tmp_path)
    flow.save_record(flow.CellRecord("sg13g2_inv_1", CORNER, edge.DRIVER.name), tmp_path)
    with pytest.raises(flow.CornerError, match="either a model or the reason"):
        flow.load_records(CORNER, folder=tmp_path)


# LIBRARY FROM THE RECORDS

@pytest.mark.parametrize("ends", [(1.3, 0.7), (0.7, 1.3)])
def test_each_cell_keeps_its_own_end_and_the_library_default_is_the_least(tmp_path, index, ends):
    for seed, (name, end) in enumerate(zip(("sg13g2_inv_1", "sg13g2_inv_4"), ends)):
        flow.save_record(record(name, end * NS, seed), tmp_path)
    build = flow.assemble(kit.corner(CORNER), index, folder=tmp_path)
    assert build.cells == ["sg13g2_inv_1", "sg13g2_inv_4"] and build.built == []
    text = flow.library_path(kit.corner(CORNER), tmp_path).read_text()
    assert f"default_max_transition : {min(ends):g};" in text
    read = liberty.read_library(flow.library_path(kit.corner(CORNER), tmp_path))
    for name, end in zip(("sg13g2_inv_1", "sg13g2_inv_4"), ends):
        assert read[name].max_transition == pytest.approx(end * NS, rel=1e-7)
        assert read[name].arcs[0].cell_rise.index_1[-1] == pytest.approx(end * NS, rel=1e-7)
        assert f"  {name}: {end * NS:.6g} s" in text
    assert set(build.ends) == {"sg13g2_inv_1", "sg13g2_inv_4"}


def test_a_left_out_cell_stands_in_the_comment_and_not_in_the_library(tmp_path, index):
    flow.save_record(record("sg13g2_inv_1", 1.3 * NS, 1), tmp_path)
    flow.save_record(flow.CellRecord("sg13g2_inv_4", CORNER, edge.DRIVER.name,
                                     left_out="raw checks missed: fit rise fast +13.0 % (bound 12 %)"), tmp_path)
    build = flow.assemble(kit.corner(CORNER), index, folder=tmp_path, built=["sg13g2_inv_4"])
    assert build.cells == ["sg13g2_inv_1"] and "sg13g2_inv_4" in build.left_out
    path = flow.library_path(kit.corner(CORNER), tmp_path)
    assert "Left out: sg13g2_inv_4: raw checks missed" in path.read_text()
    assert set(liberty.read_library(path)) == {"sg13g2_inv_1"}
    assert json.loads((path.parent / "build.json").read_text())["built"] == ["sg13g2_inv_4"]


# PER-CELL SLEW AXIS END

def test_each_cell_gets_the_end_of_its_own_solver(monkeypatch, index):
    # two cells whose delay ratios fall linearly in log slew to the limit at unequal slews
    ends = {"small": 0.3 * NS, "large": 1.1 * NS}

    def delay_ratio(corner, load, waveform, inverter):
        return lambda slews: flow.END_RATIO * (1.0 - np.log(np.asarray(slews) / ends[inverter]))

    monkeypatch.setattr(flow, "delay_ratio", delay_ratio)
    for order in (("small", "large"), ("large", "small")):
        found = {name: flow.with_end(index, name, name) for name in order}
        for name in order:
            assert found[name].slews[-1] == pytest.approx(ends[name], rel=1e-6)
            assert found[name].end["cell"] == name
            assert np.all(found[name].slews[:-1] < ends[name])


# JOB CONTROL

def test_threads_that_wait_on_ngspice_get_their_own_run_folders(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "BUILD", tmp_path)
    folders = [spice._worker_folder()]
    thread = threading.Thread(target=lambda: folders.append(spice._worker_folder()))
    thread.start()
    thread.join()
    assert len(set(folders)) == 2 and all(folder.is_dir() for folder in folders)


def test_prefit_fits_the_header_corner_only_where_the_slews_are_scaled(monkeypatch):
    fitted = []
    monkeypatch.setattr(flow.fit, "stored", lambda *job: False)
    monkeypatch.setattr(flow.fit, "sweeps", lambda *job: None)
    monkeypatch.setattr(flow.fit, "device_params", lambda *job: fitted.append(job))
    cells = [flow.netlist.read_cell("sg13g2_inv_4")]
    flow.prefit(kit.corner("typ_1p20V_25C"), cells)
    assert {job[4] for job in fitted} == {25.0} and len(fitted) == 2
    fitted.clear()
    flow.prefit(kit.corner("typ_0p40V_m40C"), cells)
    corners = {(job[3], job[4], job[5]) for job in fitted}
    assert corners == {("tt", -40.0, 0.4), ("tt", 25.0, 1.2)}
    # inv_4's fingers are inv_1's, so its two devices here and inv_1's two at the header corner
    assert len(fitted) == 4


class Calibrated(Exception):
    pass


def test_the_solver_working_ahead_of_the_lattice_stops_when_the_runs_are_done(monkeypatch):
    """Runs that are done before the refinement on the solver's own tables starts leave it the one batch of the
    lattice's nodes and the first round, which the corrected tables read too, and no round of its own."""
    from niscale import calibrate, netlist, tables

    corner = kit.corner("typ_1p20V_25C")
    cell = netlist.read_cell("sg13g2_inv_1")
    fetched = []
    original = calibrate.Shape.prefetch

    def prefetch(self, slews, loads):
        fetched.append(set(zip(np.ravel(slews).tolist(), np.ravel(loads).tolist())))
        original(self, slews, loads)

    def calibrated(*args, **kwargs):
        raise Calibrated

    monkeypatch.setattr(calibrate.Shape, "prefetch", prefetch)
    monkeypatch.setattr(calibrate, "run_lattice", lambda *args, **kwargs: [])
    monkeypatch.setattr(calibrate, "calibrate", calibrated)
    index = flow.scaled_index(corner.name)
    with pytest.raises(Calibrated):
        flow.build_cell(corner, cell, index, save_calibration=False)
    grid = calibrate.lattice((index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1]))
    nodes = {(slew, load) for slew in grid.slews.tolist() for load in grid.loads.tolist()}
    assert fetched == [nodes | set(tables.mesh_points(index.slews, index.loads))]


def test_a_failure_in_the_first_batch_is_judged_on_the_lattice_alone(monkeypatch):
    """A point of the first round that the solver cannot solve does not leave the cell out at the lattice."""
    from niscale import calibrate, netlist, solver

    corner = kit.corner("typ_1p20V_25C")
    cell = netlist.read_cell("sg13g2_inv_1")
    solve_points = calibrate.solve_points

    def lattice_only(cell_model, vdd, points, waveform=calibrate.DRIVER, known=None):
        points = list(points)
        if len(points) > calibrate.MAX_RUNS:
            raise solver.SolverError("a point of the first round")
        return solve_points(cell_model, vdd, points, waveform, known)

    def calibrated(*args, **kwargs):
        raise Calibrated

    monkeypatch.setattr(calibrate, "solve_points", lattice_only)
    monkeypatch.setattr(calibrate, "run_lattice", lambda *args, **kwargs: [])
    monkeypatch.setattr(calibrate, "calibrate", calibrated)
    with pytest.raises(Calibrated):
        flow.build_cell(corner, cell, flow.scaled_index(corner.name), save_calibration=False)
