import dataclasses
import re
import shutil
import subprocess

import numpy as np
import pytest

from niscale import kit, liberty
from niscale.liberty import Arc, CellModel, LibertyError
from niscale.tables import Table

NS = 1e-9
PS = 1e-12
PF = 1e-12
FF = 1e-15
KIT_SLEWS = np.array([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]) * NS
KIT_LOADS = np.array([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]) * PF
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def header():
    return liberty.read_header(kit.kit_liberty(CORNER))


@pytest.fixture(scope="module")
def header_text():
    text = kit.kit_liberty(CORNER).read_text()
    return text[:text.index("\n  cell (")] + "\n}\n"


def synthetic(slews, loads, seed):
    # smooth, all entries distinct; one negative entry as a low-supply rise delay can be
    generator = np.random.default_rng(seed)
    values = (3 * PS + 0.3 * slews[:, None] + 2e3 * loads[None, :]
              + generator.uniform(0, 1 * PS, (slews.size, loads.size)))
    values[-1, 0] = -2.5e-5 * NS
    return Table(slews, loads, values)


def arc(related, sense, slews, loads, seed):
    return Arc(related, sense, *(synthetic(slews, loads, seed + offset) for offset in range(4)))


def cells():
    refined_slews = np.sort(np.concatenate([KIT_SLEWS, [0.0424 * NS, 0.24 * NS]]))
    refined_loads = np.sort(np.concatenate([KIT_LOADS, [0.006 * PF]]))
    inverter = CellModel("sg13g2_inv_1", liberty.cell_area("sg13g2_inv_1"), "A", 3.17 * FF, "Y", "!A", 0.3 * PF,
                         2.5074 * NS, [arc("A", "negative_unate", KIT_SLEWS, KIT_LOADS, 1)], 2.41 * FF, 3.17 * FF)
    buffer = CellModel("sg13g2_buf_1", liberty.cell_area("sg13g2_buf_1"), "A", 2.31 * FF, "X", "A", 0.3 * PF,
                       2.5074 * NS, [arc("A", "positive_unate", refined_slews, refined_loads, 11)])
    return [inverter, buffer]


def write(path, header, models=None, comment=("synthetic tables",)):
    return liberty.write_library(path, "niscale_test", header, kit.corner(CORNER),
                                 models if models is not None else cells(), list(comment))


# KIT HEADER

def test_kit_header(header):
    assert header.time_unit == "1ns" and header.time_scale == 1e-9
    assert header.capacitive_load_unit == (1.0, "pf") and header.capacitance_scale == 1e-12
    assert header.voltage_unit == "1V" and header.current_unit == "1uA" and header.leakage_power_unit == "1pW"
    assert header.thresholds["input_threshold_pct_rise"] == 50
    assert header.thresholds["output_threshold_pct_fall"] == 50
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80
    assert header.slew_derate == 1
    assert header.delay_template == "TIMING_DELAY_7x7ds1"
    template = header.templates[header.delay_template]
    assert template.variables == ("input_net_transition", "total_output_net_capacitance")
    assert template.index_1 * NS == pytest.approx(KIT_SLEWS)
    assert template.index_2 * PF == pytest.approx(KIT_LOADS)
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.2, 25, 1)
    assert [conditions.name for conditions in header.operating_conditions] == ["sg13g2_stdcell_typ_1p20V_25C"]


@pytest.mark.parametrize("removed, named", [
    ("threshold_pct", "input_threshold_pct_rise"),
    ("slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_fall"),
    ("time_unit", "time_unit"),
    ("capacitive_load_unit", "capacitive_load_unit"),
])
def test_header_without_thresholds_or_units_raises(tmp_path, header_text, removed, named):
    path = tmp_path / "header.lib"
    path.write_text("\n".join(line for line in header_text.splitlines() if removed not in line))
    with pytest.raises(LibertyError, match=named):
        liberty.read_header(path)


def test_header_with_unknown_unit_raises(tmp_path, header_text):
    path = tmp_path / "header.lib"
    path.write_text(header_text.replace('time_unit : "1ns"', 'time_unit : "1 fortnight"'))
    with pytest.raises(LibertyError, match="fortnight"):
        liberty.read_header(path)


def header_figures(header):
    figures = dataclasses.asdict(header)
    figures["templates"] = {name: (template.variables, template.index_1.tolist(), template.index_2.tolist())
                            for name, template in header.templates.items()}
    return figures


def test_header_up_to_the_first_cell_equals_the_whole_file():
    path = kit.kit_liberty("slow_1p08V_125C")
    whole = liberty._header(liberty.parse(path), str(path))
    assert "cell (" not in liberty.header_text(path.read_text(), str(path))
    assert header_figures(liberty.read_header(path)) == header_figures(whole)
    assert whole.nom_voltage == 1.08 and whole.nom_temperature == 125


def test_header_without_cells_reads(tmp_path, header, header_text):
    path = tmp_path / "header.lib"
    path.write_text(header_text)
    assert header_figures(liberty.read_header(path)) == header_figures(header)


def test_braces_in_comments_and_strings_are_not_counted(tmp_path, header):
    text = kit.kit_liberty(CORNER).read_text()
    text = text.replace('  delay_model : table_lookup;',
                        '  /* a { in a comment, and cell (x) */\n  delay_model : table_lookup;\n'
                        '  default_wire_load_selection : "} cell (y) {";')
    path = tmp_path / "braces.lib"
    path.write_text(text)
    assert header_figures(liberty.read_header(path)) == header_figures(header)


@pytest.mark.parametrize("old, new, message", [
    ("    voltage : 1.2;\n  }", "    voltage : 1.2;\n", "1 group still open at the end"),
    ("    voltage : 1.2;\n  }", "    voltage : 1.2;\n  }\n  }", "library group closes at line 61"),
    ("library (sg13g2_stdcell_typ_1p20V_25C) {", "}\nlibrary (sg13g2_stdcell_typ_1p20V_25C) {",
     "closes at line 19 before any opens"),
    ('  time_unit : "1ns";\n', "", "no unit time_unit"),
    ('  time_unit : "1ns";\n', '  time_unit : "1 fortnight";\n', "fortnight"),
])
def test_garbled_kit_header_raises(tmp_path, old, new, message):
    text = kit.kit_liberty(CORNER).read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=message):
        liberty.read_header(path)


def test_header_of_a_missing_or_empty_file_raises(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read_header(tmp_path / "missing.lib")
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(LibertyError, match="not a readable Liberty"):
        liberty.read_header(empty)


# ROUND TRIP

def test_round_trip_every_figure(tmp_path, header):
    models = cells()
    path = write(tmp_path / "lib" / "round.lib", header, models)
    back = liberty.read_library(path)
    assert list(back) == [model.name for model in models]

    for model in models:
        read = back[model.name]
        assert read.area == pytest.approx(model.area, rel=1e-12)
        assert (read.input_pin, read.output_pin, read.function) == (model.input_pin, model.output_pin, model.function)
        assert read.input_capacitance == pytest.approx(model.input_capacitance, rel=1e-7)
        assert read.rise_capacitance == pytest.approx(model.rise_capacitance, rel=1e-7)
        assert read.fall_capacitance == pytest.approx(model.fall_capacitance, rel=1e-7)
        assert read.max_capacitance == pytest.approx(model.max_capacitance, rel=1e-7)
        assert read.max_transition == pytest.approx(model.max_transition, rel=1e-7)
        assert len(read.arcs) == len(model.arcs)
        for read_arc, arc_written in zip(read.arcs, model.arcs):
            assert (read_arc.related_pin, read_arc.timing_sense) == (arc_written.related_pin, arc_written.timing_sense)
            for name in liberty.TABLE_NAMES:
                table, written = getattr(read_arc, name), getattr(arc_written, name)
                assert table.index_1 == pytest.approx(written.index_1, rel=1e-7)
                assert table.index_2 == pytest.approx(written.index_2, rel=1e-7)
                assert table.values == pytest.approx(written.values, rel=1e-7, abs=1e-21)

    text = path.read_text()
    assert "lu_table_template (TIMING_DELAY_7x7ds1)" in text
    assert "lu_table_template (TIMING_DELAY_9x8ds1)" in text
    assert text.startswith("/*\n * synthetic tables\n */\n")

    written = liberty.read_header(path)
    assert written.thresholds == header.thresholds
    assert written.time_unit == header.time_unit and written.capacitive_load_unit == header.capacitive_load_unit
    assert (written.nom_voltage, written.nom_temperature) == (1.2, 25)
    assert [(item.name, item.voltage, item.temperature) for item in written.operating_conditions] == \
        [(CORNER, 1.2, 25)]


def test_rise_and_fall_capacitance_are_written_apart(tmp_path, header):
    inverter, buffer = cells()
    assert (inverter.rise_capacitance, inverter.fall_capacitance) == (2.41 * FF, 3.17 * FF)
    assert buffer.rise_capacitance == buffer.fall_capacitance == buffer.input_capacitance
    text = write(tmp_path / "edges.lib", header).read_text()
    assert "rise_capacitance : 0.00241;" in text and "fall_capacitance : 0.00317;" in text


def test_a_pin_with_one_edge_capacitance_only_raises(tmp_path, header):
    path = write(tmp_path / "edges.lib", header)
    path.write_text(path.read_text().replace("      rise_capacitance : 0.00241;\n", "", 1))
    with pytest.raises(LibertyError, match="come together"):
        liberty.read_library(path)


def test_a_pin_without_edge_capacitances_takes_its_capacitance(tmp_path, header):
    path = write(tmp_path / "edges.lib", header)
    lines = [line for line in path.read_text().splitlines(True) if "rise_capacitance" not in line
             and "fall_capacitance" not in line]
    path.write_text("".join(lines))
    read = liberty.read_library(path)["sg13g2_inv_1"]
    assert read.rise_capacitance == read.fall_capacitance == pytest.approx(3.17 * FF, rel=1e-7)


def test_corner_values_written(tmp_path, header):
    corner = kit.corner("typ_0p40V_m40C")
    path = liberty.write_library(tmp_path / "low.lib", "low", header, corner, cells(), [])
    written = liberty.read_header(path)
    assert (written.nom_voltage, written.nom_temperature) == (0.4, -40)
    assert [(item.name, item.voltage, item.temperature) for item in written.operating_conditions] == \
        [("typ_0p40V_m40C", 0.4, -40)]


def test_one_femtofarad_in_a_picofarad_library(tmp_path, header):
    model = cells()[0]
    model.input_capacitance = 1 * FF
    path = write(tmp_path / "pf.lib", header, [model])
    assert re.search(r"^\s*capacitance : 0\.001;$", path.read_text(), re.MULTILINE)
    assert liberty.read_library(path)["sg13g2_inv_1"].input_capacitance == pytest.approx(1 * FF, rel=1e-12)

    femto = dataclasses.replace(header, capacitive_load_unit=(1.0, "ff"))
    path = write(tmp_path / "ff.lib", femto, [model])
    text = path.read_text()
    assert re.search(r"^\s*capacitance : 1;$", text, re.MULTILINE)
    assert 'index_2 ("1, 23.4, 39, 64.8, 108, 180, 300");' in text
    assert liberty.read_library(path)["sg13g2_inv_1"].input_capacitance == pytest.approx(1 * FF, rel=1e-12)


def test_picosecond_library(tmp_path, header):
    pico = dataclasses.replace(header, time_unit="1ps")
    path = write(tmp_path / "ps.lib", pico)
    assert 'index_1 ("18.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4");' in path.read_text()
    table = liberty.read_library(path)["sg13g2_inv_1"].arcs[0].cell_rise
    assert table.values == pytest.approx(cells()[0].arcs[0].cell_rise.values, rel=1e-7, abs=1e-21)


# GARBLED INPUT

def test_garbled_file_raises(tmp_path, header):
    path = write(tmp_path / "good.lib", header)
    text = path.read_text()

    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyError, match="not a readable Liberty"):
        liberty.read_library(cut)

    short = tmp_path / "short.lib"
    short.write_text(text.replace('"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"',
                                  '"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263"', 2))
    with pytest.raises(LibertyError, match="values for a 6 x 7 index"):
        liberty.read_library(short)

    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(LibertyError):
        liberty.read_library(empty)
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read_library(tmp_path / "missing.lib")


def test_writer_refuses_bad_cells(tmp_path, header):
    bad = cells()[0]
    bad.arcs[0].timing_sense = "non_unate"
    with pytest.raises(LibertyError, match="timing_sense"):
        write(tmp_path / "sense.lib", header, [bad])

    bad = cells()[0]
    bad.arcs[0].related_pin = "B"
    with pytest.raises(LibertyError, match="arc from B"):
        write(tmp_path / "pin.lib", header, [bad])

    bad = cells()[0]
    bad.arcs[0].cell_fall.values[2, 3] = np.nan
    with pytest.raises(LibertyError, match="cell_fall: table values hold NaN"):
        write(tmp_path / "nan.lib", header, [bad])

    with pytest.raises(LibertyError, match="comment"):
        write(tmp_path / "comment.lib", header, comment=["ends */ early"])
    with pytest.raises(LibertyError, match="comment_lines"):
        liberty.write_library(tmp_path / "comment.lib", "niscale_test", header, kit.corner(CORNER), cells(),
                              "one string")
    assert list(tmp_path.iterdir()) == []


# ATOMIC WRITE

def test_crash_leaves_no_file(tmp_path, header, monkeypatch):
    written = []

    def crash(cell, header, shapes):
        for count, line in enumerate(original(cell, header, shapes)):
            if count == 20:
                raise RuntimeError("crash while writing")
            written.append(line)
            yield line

    original = liberty._cell_lines
    monkeypatch.setattr(liberty, "_cell_lines", crash)
    folder = tmp_path / "lib"
    with pytest.raises(RuntimeError, match="crash while writing"):
        write(folder / "crash.lib", header)
    assert len(written) == 20
    assert list(folder.iterdir()) == []

    # a library already in place stays as it was
    monkeypatch.setattr(liberty, "_cell_lines", original)
    path = write(folder / "crash.lib", header)
    before = path.read_text()
    monkeypatch.setattr(liberty, "_cell_lines", crash)
    with pytest.raises(RuntimeError):
        write(path, header)
    assert path.read_text() == before
    assert list(folder.iterdir()) == [path]


# TOOLS READ THE FILE

def test_opensta_reads_without_warning(tmp_path, header):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    path = write(tmp_path / "sta.lib", header)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells niscale_test/*]]\"\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "cells 2" in output, output


def test_yosys_reads(tmp_path, header):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    path = write(tmp_path / "yosys.lib", header)
    process = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 2 cell types" in output, output


# LEF AREA

def test_area_from_lef():
    assert liberty.cell_area("sg13g2_inv_1") == pytest.approx(1.44 * 3.78, rel=1e-12)
    assert liberty.cell_area("sg13g2_inv_1") == pytest.approx(5.4432, rel=1e-12)
    with pytest.raises(LibertyError, match="sg13g2_nocell_1"):
        liberty.cell_area("sg13g2_nocell_1")


def test_library_without_cells_reads_back_empty(tmp_path):
    header = liberty.read_header(kit.kit_liberty("typ_1p20V_25C"))
    path = liberty.write_library(tmp_path / "empty.lib", "empty", header, kit.corner("typ_1p20V_25C"), [],
                                 ["Left out: sg13g2_inv_1: raw model misses Tout50"])
    assert liberty.read_library(path) == {}
    assert "Left out: sg13g2_inv_1" in path.read_text()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_max_transition_is_the_least_of_the_cells(tmp_path, header, order):
    models = cells()
    models[1].max_transition = 1.7 * NS
    chosen = [models[number] for number in order]
    text = liberty.write_library(tmp_path / "limits.lib", "limits", header, kit.corner(CORNER), chosen, []).read_text()
    assert "  default_max_transition : 1.7;" in text
    empty = liberty.write_library(tmp_path / "empty.lib", "empty", header, kit.corner(CORNER), [], []).read_text()
    assert "default_max_transition" not in empty


def test_library_file_is_readable_as_a_plain_file_is(tmp_path, header):
    path = write(tmp_path / "mode.lib", header)
    plain = tmp_path / "plain.txt"
    plain.write_text("x")
    assert path.stat().st_mode & 0o777 == plain.stat().st_mode & 0o777


# FUNCTION AND SENSE BY STAGE COUNT

@pytest.mark.parametrize("name, function, sense", [("sg13g2_buf_1", "A", "positive_unate"),
                                                   ("sg13g2_inv_1", "!A", "negative_unate")])
def test_function_and_sense_follow_the_stage_count(tmp_path, header, name, function, sense):
    from niscale import flow, netlist
    cell = netlist.read_cell(name)
    stages = len(cell.stages)
    written = CellModel(name, liberty.cell_area(name), cell.inputs[0], 2.31 * FF, cell.outputs[0],
                        flow.FUNCTIONS[stages].format(pin=cell.inputs[0]), 0.3 * PF, 2.5074 * NS,
                        [arc(cell.inputs[0], flow.SENSES[stages], KIT_SLEWS, KIT_LOADS, 21)])
    path = write(tmp_path / "sense.lib", header, [written])
    read = liberty.read_library(path)[name]
    assert read.function == function
    assert [item.timing_sense for item in read.arcs] == [sense]
    assert f'function : "{function}";' in path.read_text()
