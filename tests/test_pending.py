import json

import pytest

from niscale.checks import pending


def project(tmp_path, rows, files=None):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    path = tmp_path / "signoff" / "pending"
    path.write_text("\n".join(rows) + "\n")
    for name, text in (files or {}).items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    return path


def problems(tmp_path, row, files=None):
    report = pending.check(project(tmp_path, [row], files))
    assert len(report.rows) == 1
    return report.rows[0].problems


# LOCKED ROW FORMS

def test_locked_forms_pass(tmp_path):
    rows = ["sg13g2:liberty:typ_0p20V_m40C/present   corner not yet characterised",
            "sg13g2:liberty:sg13g2_inv_8/*/present    cell not yet characterised at these corners",
            "niscale:solver                          own transient solver not yet built",
            "niscale:inversion:sg13g2_inv_1/rise     temperature-inversion supply not yet computed",
            "niscale:fault:fit_swapped               fault not yet planted",
            "sg13g2:faults:*                         a planted fault that no check catches",
            "sample:faults:*                         a planted fault that no check catches",
            "sample:liberty:sg13g2_buf_4/*/present   cell of the sample not yet characterised",
            "sample:liberty:slow_1p08V_125C/present  corner of the sample not yet characterised",
            "",
            "# a comment line"]
    report = pending.check(project(tmp_path, rows))
    assert report.passed, report.text()
    assert len(report.rows) == 9


# WHOLE CHECKS

@pytest.mark.parametrize("row", ["sg13g2:liberty   corner not yet characterised",
                                 "sg13g2:logic:*   nothing read yet at all",
                                 "niscale:playback   solver not yet compared",
                                 "niscale:mapping   design does not map yet"])
def test_row_naming_a_check_fails(tmp_path, row):
    assert any("whole check" in problem for problem in problems(tmp_path, row))


@pytest.mark.parametrize("row", ["sg13g2:logic:sg13g2_inv_1   output level off at 0.2 V",
                                 "niscale:miss:mapping_buffers   buffers mapped as pairs, 2 cells"])
def test_row_naming_a_part_passes(tmp_path, row):
    assert problems(tmp_path, row) == []


# OWN WILDCARDS

@pytest.mark.parametrize("row", ["niscale:fault:*   faults not yet planted",
                                 "niscale:miss:*   a failing test case with its measured figure",
                                 "niscale:miss:slow_*   slow corners off by 6 %",
                                 "niscale:inversion:sg13g2_inv_1/*   supply not yet computed"])
def test_own_wildcard_fails(tmp_path, row):
    assert any("wildcard" in problem for problem in problems(tmp_path, row))


@pytest.mark.parametrize("row", ["niscale:miss:slow_edge   slow corners off by 6 %",
                                 "sg13g2:liberty:sg13g2_buf_*/typ_0p20V_25C/present   buffers left out at 0.2 V"])
def test_named_or_kit_wildcard_passes(tmp_path, row):
    assert problems(tmp_path, row) == []


# BUILT ITEMS

FAULT_PATCH = '[[fault]]\npatch = "tests/faults/fit_swapped.patch"\nfails = "liberty"\n'
FAULT_NAME = '[[fault]]\nname = "dropped_arc"\nbuild = "true"\ncommand = "true"\nsays = "arc"\n'


@pytest.mark.parametrize("configuration", ["signoff/sg13g2.toml", "signoff/sample.toml"])
def test_planted_fault_by_patch_fails(tmp_path, configuration):
    found = problems(tmp_path, "niscale:fault:fit_swapped   fault not yet planted", {configuration: FAULT_PATCH})
    assert any("built" in problem and configuration in problem for problem in found)


def test_planted_fault_by_name_fails(tmp_path):
    found = problems(tmp_path, "niscale:fault:dropped_arc   fault not yet planted",
                     {"signoff/sg13g2.toml": FAULT_NAME})
    assert any("built" in problem for problem in found)


def test_unplanted_fault_passes(tmp_path):
    assert problems(tmp_path, "niscale:fault:qcm_dropped   fault not yet planted",
                    {"signoff/sg13g2.toml": FAULT_PATCH + FAULT_NAME}) == []


@pytest.mark.parametrize("configuration", ["signoff/sg13g2.toml", "signoff/sample.toml"])
def test_garbled_configuration_fails(tmp_path, configuration):
    with pytest.raises(pending.PendingError, match=configuration.split("/")[1]):
        problems(tmp_path, "niscale:fault:qcm_dropped   fault not yet planted", {configuration: "[[fault]\npatch = "})


def test_solver_row_fails_once_built(tmp_path):
    row = "niscale:solver   own transient solver not yet built"
    assert problems(tmp_path, row) == []
    found = problems(tmp_path, row, {"niscale/solver.py": ""})
    assert any("solver.py" in problem for problem in found)


def test_inversion_row_fails_once_built(tmp_path):
    row = "niscale:inversion:sg13g2_inv_1/rise   supply not yet computed"
    assert problems(tmp_path, row) == []
    found = problems(tmp_path, row, {"niscale/inversion.py": ""})
    assert any("inversion.py" in problem for problem in found)


@pytest.mark.parametrize("agrees, fails", [(True, True), (False, False)])
def test_inversion_row_with_its_figure_stands_while_its_search_misses(tmp_path, agrees, fails):
    row = "niscale:inversion:sg13g2_inv_1/rise   surrogate 1150 mV, ngspice 1100 mV, difference +50 mV"
    saved = {"build/inversion/sg13g2_inv_1_rise.json": json.dumps({"agrees": agrees})}
    found = problems(tmp_path, row, {"niscale/inversion.py": "", **saved})
    assert any("agrees within 30 mV" in problem for problem in found) == fails
    (tmp_path / "unsearched").mkdir()
    assert problems(tmp_path / "unsearched", row, {"niscale/inversion.py": ""}) == []


def test_inversion_row_with_a_garbled_search_result_stops_the_list(tmp_path):
    row = "niscale:inversion:sg13g2_inv_1/rise   surrogate 1150 mV, ngspice 1100 mV, difference +50 mV"
    with pytest.raises(pending.PendingError, match="cannot read"):
        problems(tmp_path, row, {"build/inversion/sg13g2_inv_1_rise.json": "{\"agr"})


# ACCURACY GATES

@pytest.mark.parametrize("row", ["sg13g2:arcs:sg13g2_inv_1   cell_rise off by 7 %",
                                 "sg13g2:reference:typ_1p20V_25C   median at 27 %",
                                 "niscale:miss:paths_inv1   6 stages off by 12 %",
                                 "niscale:miss:unseen_slow   slowest point off by 6 %",
                                 "niscale:miss:slow_edge   timed paths off by 12 %",
                                 "niscale:miss:slow_edge   the kit median is 27 %",
                                 "niscale:miss:paths_inv1   tool: OpenSTA reads the chain wrongly"])
def test_accuracy_gate_rows_fail(tmp_path, row):
    assert any("accuracy gate" in problem for problem in problems(tmp_path, row))


@pytest.mark.parametrize("row", ["niscale:miss:pathsetup_parser   one line of 40 unread",
                                 "niscale:miss:slow_edge   the inversion reference point moved 40 mV",
                                 "sg13g2:liberty:sg13g2_inv_8/typ_0p20V_125C/present   arcs off by 7 %, left out",
                                 "sg13g2:reference:typ_1p20V_25C   tool: the kit's tables hold a unit the tool misreads"])
def test_rows_beside_the_gates_pass(tmp_path, row):
    assert problems(tmp_path, row) == []


# FORMAT

@pytest.mark.parametrize("row", ["sg13g2 liberty present   no colon in the key",
                                 "sg13g2:liberty:   item left empty",
                                 ":liberty:sg13g2_inv_1   no name"])
def test_garbled_row_fails(tmp_path, row):
    assert any("cannot read the key" in problem for problem in problems(tmp_path, row))


def test_row_without_reason_fails(tmp_path):
    assert any("no reason" in problem for problem in problems(tmp_path, "niscale:miss:slow_edge   "))


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.check(tmp_path / "signoff" / "pending")
    assert pending.main([str(tmp_path / "signoff" / "pending")]) == 1


def test_command_exit_status(tmp_path, capsys):
    good = project(tmp_path, ["niscale:miss:slow_edge   rise edge off by 6 % at 0.2 V"])
    assert pending.main([str(good)]) == 0
    assert "niscale:miss:slow_edge" in capsys.readouterr().out
    bad = project(tmp_path, ["niscale:fault:*   faults not yet planted"])
    assert pending.main([str(bad)]) == 1
    assert "FAIL" in capsys.readouterr().out
