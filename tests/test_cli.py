import json

import pytest

from niscale import cli, flow, kit


def test_unknown_cell_names_what_exists(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "LIB", tmp_path)
    assert cli.main(["lib", "--corner", "typ_1p20V_25C", "--cell", "nokit_inv_1"]) == 2
    error = capsys.readouterr().err
    assert "nokit_inv_1" in error and "sg13g2_inv_1" in error
    assert not list(tmp_path.rglob("*.lib"))


def test_unknown_kit_names_what_exists(capsys):
    assert cli.main(["lib", "--corner", "typ_1p20V_25C", "--kit", "nokit"]) == 2
    assert "ihp-sg13g2" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["typ_0p55V_85", "tt_0p55V_85C", "typ_0p5V_85C"])
def test_garbled_corner_names_the_specification_corners(capsys, tmp_path, monkeypatch, name):
    monkeypatch.setattr(flow, "LIB", tmp_path)
    assert cli.main(["lib", "--corner", name]) == 2
    error = capsys.readouterr().err
    assert name in error and ("typ_1p20V_25C" in error or "typ_0p50V_85C" in error or "typ, slow, fast" in error)
    assert not list(tmp_path.rglob("*"))


# CORNERS ON DEMAND

@pytest.mark.parametrize("arguments, message", [
    (["--supply", "0.15", "--temp", "25"], "supply 0.15 V lies outside 0.2 to 1.5 V"),
    (["--supply", "1.55", "--temp", "25"], "supply 1.55 V lies outside"),
    (["--supply", "0.45", "--temp", "126"], "temperature 126 C lies outside -40 to 125 C"),
    (["--supply", "0.45", "--temp", "hot"], "temperature 'hot' is not a number"),
    (["--supply", "0.45", "--temp", "nan"], "temperature 'nan' is not a finite number"),
    (["--supply", "0.45", "--temp", "85", "--process", "nokit"], "process 'nokit'"),
    (["--supply", "1.0", "--temp", "-40", "--process", "fast"], "supply 1 V lies outside 1.32 to 1.65 V"),
    (["--supply", "0.45"], "--supply and --temp together"),
    (["--corner", "typ_1p20V_25C", "--supply", "0.45", "--temp", "85"], "not both"),
])
def test_a_corner_on_demand_outside_the_judged_range_is_refused_and_writes_nothing(capsys, tmp_path, monkeypatch,
                                                                                   arguments, message):
    monkeypatch.setattr(flow, "LIB", tmp_path)
    monkeypatch.setattr(flow, "build_corner", lambda *args, **kwargs: pytest.fail("nothing may be built"))
    assert cli.main(["lib", *arguments, "--cell", "sg13g2_inv_1"]) == 2
    assert message in capsys.readouterr().err
    assert not list(tmp_path.rglob("*"))


def test_the_kit_corner_file_must_hold_the_process(monkeypatch):
    monkeypatch.setattr(kit, "kit_sections", lambda: ("mos_tt", "mos_ss"))
    with pytest.raises(kit.KitError, match="has no section mos_ff"):
        kit.make_corner(1.5, -40, "fast")
    assert kit.make_corner(0.55, 85).name == "typ_0p55V_85C"


def test_corner_names_in_the_kits_style():
    assert kit.corner_name("typ", 0.55, 85) == "typ_0p55V_85C"
    assert kit.corner_name("typ", 1.0996, -12.5) == "typ_1p0996V_m12p5C"
    assert kit.corner_name("slow", 1.2, 125) == "slow_1p20V_125C"
    for name in ("typ_0p55V_85C", "typ_1p0996V_m12p5C", "typ_0p20V_m40C"):
        assert kit.corner(name).name == name
    found = kit.corner("typ_0p25V_m10C")
    assert (found.process, found.vdd, found.temp) == ("tt", 0.25, -10.0)
    assert kit.make_corner(1.2, 25) is kit.corner("typ_1p20V_25C")
    assert kit.listed(kit.corner("typ_1p20V_25C")) and not kit.listed(found)


def test_missing_pdk_root_says_so(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["lib", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_a_corner_that_fails_leaves_the_others_built(capsys, monkeypatch):
    built = []

    def build_corner(name, cells, folder=None, keep_listed=False):
        if name == "typ_0p20V_25C":
            raise flow.CornerError("no slew scale")
        built.append(name)
        return flow.CornerBuild(name, f"build/lib/{name}.lib", cells=list(cells))

    monkeypatch.setattr(flow, "build_corner", build_corner)
    code = cli.main(["lib", "--corner", "typ_0p20V_25C", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1"])
    captured = capsys.readouterr()
    assert code == 2 and built == ["typ_1p20V_25C"]
    assert "typ_1p20V_25C: wrote sg13g2_inv_1" in captured.out
    assert "no library written at typ_0p20V_25C" in captured.err


def test_keep_listed_needs_a_folder_of_its_own(capsys, monkeypatch):
    monkeypatch.setattr(flow, "build_corner", lambda *args, **kwargs: pytest.fail("nothing may be built"))
    code = cli.main(["lib", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1", "--keep-listed"])
    assert code == 2 and "needs an --out folder" in capsys.readouterr().err


def test_keep_listed_builds_the_listed_cells(tmp_path, monkeypatch):
    asked = []

    def build_corner(name, cells, folder=None, keep_listed=False):
        asked.append(keep_listed)
        return flow.CornerBuild(name, f"{folder}/{name}.lib", cells=list(cells))

    monkeypatch.setattr(flow, "build_corner", build_corner)
    assert cli.main(["lib", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1", "--keep-listed",
                     "--out", str(tmp_path)]) == 0
    assert cli.main(["lib", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1", "--out", str(tmp_path)]) == 0
    assert asked == [True, False]


def test_a_corner_off_the_list_is_built_alone(capsys, monkeypatch):
    monkeypatch.setattr(flow, "build_corner", lambda *args, **kwargs: pytest.fail("nothing may be built"))
    assert cli.main(["lib", "--corner", "typ_0p55V_85C", "--corner", "typ_1p20V_25C"]) == 2
    assert "built alone" in capsys.readouterr().err


def test_workers_must_be_a_count(capsys):
    assert cli.main(["lib", "--corner", "typ_1p20V_25C", "--workers", "0"]) == 2
    assert "at least one worker" in capsys.readouterr().err


# CORNERS WITH A WRITTEN CELL

def built(tmp_path, monkeypatch, corners):
    monkeypatch.setattr(flow, "LIB", tmp_path)
    for name, (cells, left_out) in corners.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "build.json").write_text(json.dumps({"cells": cells, "left_out": left_out}))


def listed(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}   left out\n" for row in rows))
    return str(path)


def test_written_prints_corners_with_a_cell_and_passes_a_listed_empty_one(capsys, tmp_path, monkeypatch):
    built(tmp_path, monkeypatch, {"typ_1p20V_25C": (["sg13g2_inv_1"], {}),
                                  "typ_1p00V_m40C": ([], {"sg13g2_inv_1": "raw checks missed"})})
    pending = listed(tmp_path, "sg13g2:liberty:typ_1p00V_m40C/present")
    code = cli.main(["written", "--corner", "typ_1p00V_m40C", "--corner", "typ_1p20V_25C", "--pending", pending])
    captured = capsys.readouterr()
    assert code == 0 and captured.out.split() == ["typ_1p20V_25C"]
    assert "typ_1p00V_m40C: every cell left out and listed" in captured.err


def test_written_fails_on_an_empty_corner_off_the_list(capsys, tmp_path, monkeypatch):
    built(tmp_path, monkeypatch, {"typ_1p20V_25C": (["sg13g2_inv_1"], {}),
                                  "typ_1p00V_m40C": ([], {"sg13g2_inv_1": "raw checks missed"})})
    pending = listed(tmp_path, "sg13g2:liberty:typ_0p80V_m40C/present")
    code = cli.main(["written", "--corner", "typ_1p20V_25C", "--corner", "typ_1p00V_m40C", "--pending", pending])
    assert code == 1
    assert "sg13g2:liberty:typ_1p00V_m40C/present is not on" in capsys.readouterr().err


@pytest.mark.parametrize("content", [None, "{garbled", '{"cells": []}'])
def test_written_fails_on_a_missing_or_garbled_build(capsys, tmp_path, monkeypatch, content):
    built(tmp_path, monkeypatch, {"typ_1p20V_25C": (["sg13g2_inv_1"], {})})
    folder = tmp_path / "typ_0p40V_25C"
    folder.mkdir()
    if content is not None:
        (folder / "build.json").write_text(content)
    code = cli.main(["written", "--corner", "typ_1p20V_25C", "--corner", "typ_0p40V_25C",
                     "--pending", listed(tmp_path)])
    assert code == 1 and "typ_0p40V_25C: cannot read" in capsys.readouterr().err


def test_written_fails_when_no_corner_holds_a_cell(capsys, tmp_path, monkeypatch):
    built(tmp_path, monkeypatch, {"typ_1p00V_m40C": ([], {"sg13g2_inv_1": "raw checks missed"})})
    pending = listed(tmp_path, "sg13g2:liberty:typ_1p00V_m40C/present")
    assert cli.main(["written", "--corner", "typ_1p00V_m40C", "--pending", pending]) == 1
    assert "no library of typ_1p00V_m40C holds a cell" in capsys.readouterr().err
