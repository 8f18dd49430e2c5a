import pytest

from niscale import kit
from niscale.checks import mapping

SYNTHETIC = kit.ROOT / "tests" / "cases" / "paths_synthetic.lib"


def test_maps_onto_inverters_only(tmp_path, library_without):
    report = mapping.check(library_without("sg13g2_inv_2", "sg13g2_buf_1"), tmp_path / "out")
    assert report.passed, report.text()
    assert set(report.cells) == {"sg13g2_inv_1"}
    assert sum(report.cells.values()) == 10       # two inversions, four buffers as inverter pairs
    assert len(report.outputs) == 6 and all(count == 1 for count in report.outputs.values())
    assert "sg13g2_inv_1" in report.netlist.read_text()


def test_maps_buffers_onto_the_buffer_cell(tmp_path):
    report = mapping.check(SYNTHETIC, tmp_path / "out")
    assert report.passed, report.text()
    assert report.cells == {"sg13g2_inv_1": 2, "sg13g2_buf_1": 4}


def test_library_without_the_inverter_fails(tmp_path, library_without):
    report = mapping.check(library_without("sg13g2_inv_1"), tmp_path / "out")
    assert not report.passed
    assert "holds no sg13g2_inv_1" in report.problems[0]
    assert mapping.main(["--lib", str(tmp_path / "library.lib"), "--folder", str(tmp_path / "out")]) == 1


def test_inverter_with_other_pin_names_fails(tmp_path, library_without):
    path = library_without("sg13g2_buf_1")
    path.write_text(path.read_text().replace("pin (Y)", "pin (Z)"))
    report = mapping.check(path, tmp_path / "out")
    assert not report.passed
    assert "yosys" in report.problems[0]


def test_wrong_function_fails_the_equivalence(tmp_path, library_without):
    path = library_without("sg13g2_buf_1")
    text = path.read_text()
    start = text.index("cell (sg13g2_inv_1)")
    path.write_text(text[:start] + text[start:].replace('function : "!A"', 'function : "A"', 1))
    report = mapping.check(path, tmp_path / "out")
    assert not report.passed
    assert "proof did fail" in report.problems[0]


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SYNTHETIC.read_text()[:2500])
    with pytest.raises(mapping.MappingError, match="cannot parse the library"):
        mapping.check(garbled, tmp_path / "out")
    assert mapping.main(["--lib", str(garbled), "--folder", str(tmp_path / "out")]) == 1


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no library file"):
        mapping.check(tmp_path / "absent.lib", tmp_path / "out")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.check(SYNTHETIC, tmp_path / "out")


def test_unreadable_sta_report_fails(tmp_path, monkeypatch):
    script = tmp_path / "mapping.tcl"
    script.write_text('puts "niscale output y_inverted many"\nputs "niscale done"\n')
    monkeypatch.setattr(mapping, "TCL", script)
    report = mapping.check(SYNTHETIC, tmp_path / "out")
    assert not report.passed
    assert "unparsable" in report.problems[0]


def test_unmapped_gates_fail(tmp_path, monkeypatch, library_without):
    folder = tmp_path / "yosys"
    folder.mkdir()
    for name in ("design.v", "techmap.v"):
        (folder / name).write_text((mapping.SCRIPT.parent / name).read_text())
    script = mapping.SCRIPT.read_text()
    assert "yosys techmap -map $here/techmap.v\n" in script
    (folder / "map.tcl").write_text(script.replace("yosys techmap -map $here/techmap.v\n", ""))
    monkeypatch.setattr(mapping, "SCRIPT", folder / "map.tcl")
    report = mapping.check(library_without("sg13g2_buf_1"), tmp_path / "out")
    assert not report.passed
    assert "selection is not empty" in report.problems[0]
