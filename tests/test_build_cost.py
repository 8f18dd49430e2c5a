import json
import sys
from pathlib import Path

import pytest

from conftest import load_bench

cost = load_bench("build_cost")

SAMPLE = Path(__file__).resolve().parent.parent / "samples" / "niscale_sg13g2_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_inv_1"
OTHER = "sg13g2_inv_4"
BUFFER = "sg13g2_buf_4"   # with OTHER, the cells that the committed sample holds at CORNER


# CHUNKS

def test_chunks_cover_a_small_index_once_with_unequal_sizes():
    points = [(slew, load) for slew in (1e-11, 3e-11, 9e-11) for load in (1e-15, 4e-15, 1.6e-14)]
    chunks = cost.split(len(points), 2)
    assert [len(chunk) for chunk in chunks] == [5, 4]
    covered = [points[number] for chunk in chunks for number in chunk]
    assert sorted(covered) == sorted(points)
    assert len(set(covered)) == len(points)


def test_chunks_are_strided_over_the_slews():
    assert cost.split(7, 3) == [[0, 3, 6], [1, 4], [2, 5]]


def test_more_workers_than_entries_give_one_entry_each():
    assert cost.split(2, 3) == [[0], [1]]


@pytest.mark.parametrize("count, workers", [(0, 2), (5, 0)])
def test_no_entry_or_no_worker_fails(count, workers):
    with pytest.raises(cost.BenchError):
        cost.split(count, workers)


def test_cores_are_read_as_taskset_reads_them():
    assert cost.core_list("2,3") == [2, 3]
    assert cost.core_list("2-3") == [2, 3]
    with pytest.raises(cost.BenchError, match="not a list of core numbers"):
        cost.core_list("two")


# RATIO

def test_ratio_against_hand_value():
    # 44 CPU s of full grid over a 16.4 s cold build
    assert cost.ratio(44.0, 16.4) == pytest.approx(2.682927, rel=1e-6)
    assert cost.ratio(16.4, 44.0) == pytest.approx(0.372727, rel=1e-6)


def test_ratio_over_no_build_fails():
    with pytest.raises(cost.BenchError, match="undefined"):
        cost.ratio(44.0, 0.0)


# WRITTEN INDEX

def test_written_entries_of_the_sample():
    from niscale import liberty

    found, waveform = cost.written_entries(SAMPLE, [OTHER, BUFFER])
    assert list(found) == [OTHER, BUFFER]
    for name, points in found.items():
        table = liberty.read_cell(SAMPLE, name).arcs[0].cell_rise
        assert len(points) == len(table.index_1) * len(table.index_2) > 100
        assert len(set(points)) == len(points)
    points = found[OTHER]
    assert points[0] == pytest.approx((1.86e-11, 1e-15), rel=1e-6)
    assert points[1] == pytest.approx((1.86e-11, 3.1104195e-15), rel=1e-6)
    assert waveform.duration > 1.0


def test_missing_library_fails(tmp_path):
    with pytest.raises(cost.BenchError, match="no library at"):
        cost.written_entries(tmp_path / "none.lib", [CELL])


def test_cell_missing_from_the_library_fails(library_without):
    with pytest.raises(cost.BenchError, match=f"lacks {CELL} "):
        cost.written_entries(library_without(CELL), [CELL])


def test_every_missing_cell_is_named(library_without):
    with pytest.raises(cost.BenchError, match=f"lacks {CELL}, sg13g2_inv_2 "):
        cost.written_entries(library_without(CELL, "sg13g2_inv_2"), [CELL, "sg13g2_inv_2"])


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n  cell (sg13g2_inv_1) {\n")
    with pytest.raises(cost.BenchError, match="cannot read"):
        cost.written_entries(path, [CELL])


# MEASURED RUNS

BURN = """
import subprocess, sys, time
def burn(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass
if len(sys.argv) > 1:
    subprocess.run([sys.executable, "-c", sys.argv[1]], check=True)
burn(0.4)
"""


def test_cpu_counts_the_process_and_its_children(tmp_path):
    run = cost.measured([sys.executable, "-c", BURN, BURN], tmp_path, cost.default_cores(), "burn")
    assert 0.8 <= run.cpu < 1.2
    assert run.wall >= 0.4


def test_failed_run_fails_with_its_message(tmp_path):
    command = [sys.executable, "-c", "import sys; print('ngspice stopped', file=sys.stderr); sys.exit(3)"]
    with pytest.raises(cost.BenchError, match="(?s)burn failed with exit 3.*ngspice stopped"):
        cost.measured(command, tmp_path, cost.default_cores(), "burn")


# STEPS OF THE BUILD

def steps_folder(tmp_path, corner_steps, cell_steps):
    folder = tmp_path / "typ_1p20V_25C"
    (folder / "cells").mkdir(parents=True)
    (folder / "build.json").write_text(json.dumps({"seconds": corner_steps}))
    for name, steps in cell_steps.items():
        (folder / "cells" / f"{name}.json").write_text(json.dumps({"seconds": steps}))
    return folder / "niscale_sg13g2_typ_1p20V_25C.lib"


def test_build_steps_against_hand_values(tmp_path):
    library = steps_folder(tmp_path, {"device sweeps and fits": 2.5, "slew scale": 0.25, CELL: 4.0, OTHER: 1.5,
                                      "library written": 0.125},
                           {CELL: {"fits read and slew axis end": 0.5, "waiting for the lattice runs": 3.5},
                            OTHER: {"refinement and tables": 1.5}})
    rows = cost.build_steps(library, [CELL, OTHER], cost.Run(wall=10.0, cpu=13.0, output=""))
    assert list(rows) == ["device sweeps and fits", "slew scale", f"{CELL}: fits read and slew axis end",
                          f"{CELL}: waiting for the lattice runs", f"{OTHER}: refinement and tables",
                          "library written", cost.REST]
    # 10 - 2.5 - 0.25 - 4 - 1.5 - 0.125
    assert rows[cost.REST] == pytest.approx(1.625)
    assert cost.cell_wall(rows, CELL) == pytest.approx(4.0)
    assert cost.cell_wall(rows, OTHER) == pytest.approx(1.5)


def test_build_steps_missing_or_of_another_cell_fail(tmp_path):
    library = steps_folder(tmp_path, {"sg13g2_inv_4": 4.0}, {CELL: {"refinement and tables": 1.0},
                                                             OTHER: {"refinement and tables": 4.0}})
    with pytest.raises(cost.BenchError, match=f"do not name {CELL}$"):
        cost.build_steps(library, [CELL, OTHER], cost.Run(wall=8.0, cpu=11.0, output=""))
    (library.parent / "cells" / f"{OTHER}.json").unlink()
    with pytest.raises(cost.BenchError, match="cannot read the build's step times"):
        cost.build_steps(library, [CELL, OTHER], cost.Run(wall=8.0, cpu=11.0, output=""))


def test_garbled_step_times_fail(tmp_path):
    library = steps_folder(tmp_path, {CELL: 4.0}, {CELL: {"refinement and tables": 1.0}})
    (library.parent / "build.json").write_text('{"seconds": ')
    with pytest.raises(cost.BenchError, match="cannot read the build's step times"):
        cost.build_steps(library, [CELL], cost.Run(wall=8.0, cpu=11.0, output=""))


# CHILD

def test_child_without_a_cell_fails():
    assert cost.main(["characterise", str(SAMPLE), CORNER, "2"]) == 2


# FULL CHARACTERISATION

@pytest.mark.spice
def test_chunked_runs_match_one_run_of_all_points():
    from niscale import kit, measure, netlist

    found, waveform = cost.written_entries(SAMPLE, [OTHER, BUFFER])
    work = {OTHER: [found[OTHER][0], found[OTHER][13], found[OTHER][40]], BUFFER: [found[BUFFER][5], found[BUFFER][60]]}
    characterised = cost.characterise(work, waveform, CORNER, 2)
    assert list(characterised) == [OTHER, BUFFER]
    assert characterised[OTHER][0] == [[0, 2], [1]]
    assert characterised[BUFFER][0] == [[0], [1]]
    for name, points in work.items():
        _, results, cpu = characterised[name]
        assert cpu > 0.0
        whole = measure.pulse_points(netlist.read_cell(name), kit.corner(CORNER), points, netlist="kit",
                                     steps=measure.STEPS, waveform=waveform)
        for apart, together in zip(results, whole):
            assert (apart.slew, apart.load) == (together.slew, together.load)
            for edge in ("rise", "fall"):
                assert getattr(apart, edge).delay == pytest.approx(getattr(together, edge).delay, rel=1e-3)
                assert getattr(apart, edge).transition == pytest.approx(getattr(together, edge).transition,
                                                                        rel=1e-3)
