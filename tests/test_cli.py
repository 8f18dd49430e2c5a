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


def test_unknown_corner_names_the_specification_corners(capsys):
    assert cli.main(["lib", "--corner", "typ_0p55V_85C"]) == 2
    assert "typ_1p20V_25C" in capsys.readouterr().err


def test_missing_pdk_root_says_so(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["lib", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_a_corner_that_fails_leaves_the_others_built(capsys, monkeypatch):
    built = []

    def build_corner(name, cells, folder=None):
        kit.corner(name)
        built.append(name)
        return flow.CornerBuild(name, f"build/lib/{name}.lib", cells=list(cells))

    monkeypatch.setattr(flow, "build_corner", build_corner)
    code = cli.main(["lib", "--corner", "typ_0p55V_85C", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1"])
    captured = capsys.readouterr()
    assert code == 2 and built == ["typ_1p20V_25C"]
    assert "typ_1p20V_25C: wrote sg13g2_inv_1" in captured.out
    assert "no library written at typ_0p55V_85C" in captured.err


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
