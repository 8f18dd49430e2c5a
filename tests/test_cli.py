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

    def build_corner(name, cells):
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
