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
