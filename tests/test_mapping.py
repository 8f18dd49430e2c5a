import pytest

from niscale import kit
from niscale.checks import mapping

SYNTHETIC = kit.ROOT / "tests" / "cases" / "paths_synthetic.lib"
CORNER = "typ_1p20V_25C"
ROW = "sg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present"
LEFT_OUT = "left out by the fit check"


def pending_list(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}  {LEFT_OUT}\n" for row in rows))
    return path


def test_maps_onto_inverters_only(tmp_path, library_without):
    report = mapping.check(library_without("sg13g2_inv_2", "sg13g2_buf_1"), CORNER, folder=tmp_path / "out")
    assert report.passed, report.text()
    assert set(report.cells) == {"sg13g2_inv_1"}
    assert sum(report.cells.values()) == 10       # two inversions, four buffers as inverter pairs
    assert len(report.outputs) == 6 and all(count == 1 for count in report.outputs.values())
    assert "sg13g2_inv_1" in report.netlist.read_text()


def test_maps_buffers_onto_the_buffer_cell(tmp_path):
    report = mapping.check(SYNTHETIC, CORNER, folder=tmp_path / "out")
    assert report.passed, report.text()
    assert report.cells == {"sg13g2_inv_1": 2, "sg13g2_buf_1": 4}
    assert report.design == mapping.DESIGN and not report.missing
    assert "inversions not mapped" not in report.text()


# LEFT-OUT INVERTER

def buffers_only(library_without):
    return library_without("sg13g2_inv_1", "sg13g2_inv_2")


def test_listed_inverter_maps_the_buffers_alone(tmp_path, library_without):
    report = mapping.check(buffers_only(library_without), CORNER, pending_list(tmp_path, [ROW]), tmp_path / "out")
    assert report.passed, report.text()
    assert report.design == mapping.BUFFERS
    assert report.cells == {"sg13g2_buf_1": 4}    # the pass-through and the fan-out of three
    assert len(report.outputs) == 4 and all(count == 1 for count in report.outputs.values())
    assert f"inversions not mapped, {ROW} (listed)" in report.text()
    assert "yosys/buffers.v" in report.text().splitlines()[0]
    assert "sg13g2_inv" not in report.netlist.read_text()
    assert mapping.main(["--lib", str(tmp_path / "library.lib"), "--corner", CORNER, "--pending",
                         str(tmp_path / "pending"), "--folder", str(tmp_path / "out")]) == 0


@pytest.mark.parametrize("row", ["sg13g2:liberty:sg13g2_inv_1/*/present",
                                 "sg13g2:liberty:sg13g2_inv_*/typ_1p20V_25C/present",
                                 "sg13g2:liberty:sg13g2_inv_1/typ_1p20V_*/present"])
def test_listed_by_a_wildcard_row(tmp_path, library_without, row):
    report = mapping.check(buffers_only(library_without), CORNER, pending_list(tmp_path, [row]), tmp_path / "out")
    assert report.passed, report.text()
    assert report.cells == {"sg13g2_buf_1": 4}


@pytest.mark.parametrize("rows", [[],
                                  ["sg13g2:liberty:sg13g2_inv_1/typ_1p00V_m40C/present",
                                   "sg13g2:liberty:sg13g2_inv_2/typ_1p20V_25C/present"],
                                  ["sg13g2:liberty:sg13g2_inv_1/*_m40C/present"],
                                  ["sample:liberty:sg13g2_inv_1/typ_1p20V_25C/present"]])
def test_unlisted_inverter_fails_naming_its_row(tmp_path, library_without, rows):
    report = mapping.check(buffers_only(library_without), CORNER, pending_list(tmp_path, rows), tmp_path / "out")
    assert not report.passed
    assert report.unlisted
    [problem] = report.problems
    assert "holds no sg13g2_inv_1" in problem and ROW in problem
    assert f"inversions not mapped, {ROW} (not on the list)" in report.text()
    assert not report.netlist.exists()
    assert mapping.main(["--lib", str(tmp_path / "library.lib"), "--corner", CORNER, "--pending",
                         str(tmp_path / "pending"), "--folder", str(tmp_path / "out")]) == 1


def test_library_without_inverter_or_buffer_fails(tmp_path, library_without):
    library = library_without("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1")
    report = mapping.check(library, CORNER, pending_list(tmp_path, [ROW]), tmp_path / "out")
    assert not report.passed
    assert report.problems == ["the library holds no inverter and no buffer, so nothing can be mapped"]
    assert not report.netlist.exists()


@pytest.mark.parametrize("dropped, cells", [(("sg13g2_inv_1",), {"sg13g2_inv_2": 2, "sg13g2_buf_1": 4}),
                                            (("sg13g2_inv_1", "sg13g2_buf_1"), {"sg13g2_inv_2": 10})])
def test_listed_inverter_maps_inversions_onto_the_next_inverter(tmp_path, library_without, dropped, cells):
    report = mapping.check(library_without(*dropped), CORNER, pending_list(tmp_path, [ROW]), tmp_path / "out")
    assert report.passed, report.text()
    assert report.design == mapping.DESIGN and report.cells == cells
    assert f"sg13g2_inv_1 absent, inversions mapped onto sg13g2_inv_2, {ROW} (listed)" in report.text()
    assert "sg13g2_inv_1" not in report.netlist.read_text()


def test_the_smallest_held_cells_are_taken_in_either_order(tmp_path):
    text = SYNTHETIC.read_text()
    start = text.index("  cell (sg13g2_inv_1)")
    end = text.index("  cell (sg13g2_inv_2)")
    # the same cells with inv_2 written first
    second = text[end:text.index("  cell (sg13g2_buf_1)")]
    path = tmp_path / "reordered.lib"
    path.write_text(text[:start] + second + text[start:end] + text[text.index("  cell (sg13g2_buf_1)"):])
    report = mapping.check(path, CORNER, folder=tmp_path / "out")
    assert report.passed, report.text()
    assert report.cells == {"sg13g2_inv_1": 2, "sg13g2_buf_1": 4}


def test_buffer_with_other_pin_names_fails(tmp_path, library_without):
    path = buffers_only(library_without)
    path.write_text(path.read_text().replace("pin (X)", "pin (Z)"))
    report = mapping.check(path, CORNER, pending_list(tmp_path, [ROW]), tmp_path / "out")
    assert not report.passed
    assert "yosys" in report.problems[0]


def test_missing_pending_list_fails(tmp_path, library_without):
    with pytest.raises(mapping.MappingError, match="no pending list"):
        mapping.check(buffers_only(library_without), CORNER, tmp_path / "pending", tmp_path / "out")
    assert mapping.main(["--lib", str(tmp_path / "library.lib"), "--corner", CORNER, "--pending",
                         str(tmp_path / "pending"), "--folder", str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("text, message", [(f"{ROW}\n", "line 1: has no reason"),
                                           (f"# left out\n\nsg13g2 {ROW} {LEFT_OUT}\n", "line 3: cannot read the key"),
                                           ("\xff\xfe left out\n", "cannot read the pending list")])
def test_garbled_pending_list_fails(tmp_path, library_without, text, message):
    path = tmp_path / "pending"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(mapping.MappingError, match=message):
        mapping.check(buffers_only(library_without), CORNER, path, tmp_path / "out")


@pytest.mark.parametrize("line, replacement", [("  nom_voltage : 1.2;\n", ""),
                                               ("  nom_temperature : 25;\n", "  nom_temperature : warm;\n")])
def test_library_without_its_nominal_conditions_fails(tmp_path, line, replacement):
    path = tmp_path / "library.lib"
    text = SYNTHETIC.read_text()
    assert line in text
    path.write_text(text.replace(line, replacement))
    with pytest.raises(mapping.MappingError, match="cannot read nom_"):
        mapping.check(path, CORNER, pending_list(tmp_path, []), tmp_path / "out")


def test_library_of_another_corner_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="1.2 V and 25 C, not for typ_0p20V_25C"):
        mapping.check(SYNTHETIC, "typ_0p20V_25C", pending_list(tmp_path, []), tmp_path / "out")


def test_inverter_with_other_pin_names_fails(tmp_path, library_without):
    path = library_without("sg13g2_buf_1")
    path.write_text(path.read_text().replace("pin (Y)", "pin (Z)"))
    report = mapping.check(path, CORNER, folder=tmp_path / "out")
    assert not report.passed
    assert "yosys" in report.problems[0]


def test_wrong_function_fails_the_equivalence(tmp_path, library_without):
    path = library_without("sg13g2_buf_1")
    text = path.read_text()
    start = text.index("cell (sg13g2_inv_1)")
    path.write_text(text[:start] + text[start:].replace('function : "!A"', 'function : "A"', 1))
    report = mapping.check(path, CORNER, folder=tmp_path / "out")
    assert not report.passed
    assert "proof did fail" in report.problems[0]


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SYNTHETIC.read_text()[:2500])
    with pytest.raises(mapping.MappingError, match="cannot parse the library"):
        mapping.check(garbled, CORNER, folder=tmp_path / "out")
    assert mapping.main(["--lib", str(garbled), "--corner", CORNER, "--folder", str(tmp_path / "out")]) == 1


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no library file"):
        mapping.check(tmp_path / "absent.lib", CORNER, folder=tmp_path / "out")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.check(SYNTHETIC, CORNER, folder=tmp_path / "out")


def test_unreadable_sta_report_fails(tmp_path, monkeypatch):
    script = tmp_path / "mapping.tcl"
    script.write_text('puts "niscale output y_inverted many"\nputs "niscale done"\n')
    monkeypatch.setattr(mapping, "TCL", script)
    report = mapping.check(SYNTHETIC, CORNER, folder=tmp_path / "out")
    assert not report.passed
    assert "unparsable" in report.problems[0]


def test_unmapped_gates_fail(tmp_path, monkeypatch, library_without):
    folder = tmp_path / "yosys"
    folder.mkdir()
    for name in ("design.v", "techmap.v"):
        (folder / name).write_text((mapping.SCRIPT.parent / name).read_text())
    script = mapping.SCRIPT.read_text()
    assert "yosys techmap {*}$defines -map $here/techmap.v\n" in script
    (folder / "map.tcl").write_text(script.replace("yosys techmap {*}$defines -map $here/techmap.v\n", ""))
    monkeypatch.setattr(mapping, "SCRIPT", folder / "map.tcl")
    report = mapping.check(library_without("sg13g2_buf_1"), CORNER, folder=tmp_path / "out")
    assert not report.passed
    assert "selection is not empty" in report.problems[0]
