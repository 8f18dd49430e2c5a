import subprocess

import pytest

from niscale import kit, sample

LIMITS = """kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_4"]

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
"""


def project(tmp_path, corners, rows=(), limits=LIMITS):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "sample.limits.toml").write_text(limits)
    text = 'include = "signoff/sample.limits.toml"\n'
    for name, built in corners:
        text += f'\n[[corner]]\nname = "{name}"\n'
        if built:
            text += f'lib = ["build/lib/{name}/*.lib"]\n'
    (tmp_path / "signoff" / "sample.toml").write_text(text)
    (tmp_path / "signoff" / "pending").write_text("".join(row + "\n" for row in rows))
    return tmp_path / "signoff" / "sample.toml", tmp_path / "signoff" / "pending"


def test_the_committed_sample():
    corners, cells = sample.read(kit.ROOT / "signoff" / "sample.toml", kit.ROOT / "signoff" / "pending")
    assert corners == ["typ_1p20V_25C", "typ_0p40V_m40C", "typ_0p20V_125C", "slow_1p08V_125C"]
    assert cells == ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_4"]


def test_cells_listed_as_not_built_and_corners_without_a_library_are_left_to_the_list(tmp_path):
    configuration, pending = project(tmp_path, [("typ_1p20V_25C", True), ("slow_1p08V_125C", False)],
                                     ["sample:liberty:sg13g2_buf_4/*/present   buffers come later",
                                      "sg13g2:liberty:sg13g2_inv_4/*/present   another configuration's row"])
    assert sample.read(configuration, pending) == (["typ_1p20V_25C"], ["sg13g2_inv_1", "sg13g2_inv_4"])


def test_a_corner_outside_the_lock_is_refused(tmp_path):
    configuration, pending = project(tmp_path, [("typ_1p20V_25C", True), ("typ_0p55V_85C", True)])
    with pytest.raises(sample.SampleError, match="typ_0p55V_85C is not one of the locked"):
        sample.read(configuration, pending)


def test_a_cell_outside_the_lock_is_refused(tmp_path):
    configuration, pending = project(tmp_path, [("typ_1p20V_25C", True)],
                                     ["sample:liberty:sg13g2_inv_8/*/present   not of the sample"])
    with pytest.raises(sample.SampleError, match="sg13g2_inv_8 is not a cell of"):
        sample.read(configuration, pending)


def test_a_sample_with_nothing_to_build_is_refused(tmp_path):
    configuration, pending = project(tmp_path, [("typ_1p20V_25C", False)])
    with pytest.raises(sample.SampleError, match="no corner has a library"):
        sample.read(configuration, pending)
    configuration, pending = project(tmp_path, [("typ_1p20V_25C", True)],
                                     [f"sample:liberty:{cell}/*/present   not built"
                                      for cell in ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_4")])
    with pytest.raises(sample.SampleError, match="every cell"):
        sample.read(configuration, pending)


def test_a_missing_or_garbled_configuration_or_limits_file_fails(tmp_path):
    with pytest.raises(sample.SampleError, match="no sample configuration"):
        sample.read(tmp_path / "signoff" / "nokit.toml")
    configuration, pending = project(tmp_path, [("typ_1p20V_25C", True)])
    configuration.write_text('include = "signoff/sample.limits.toml"\n[[corner]\nname = ')
    with pytest.raises(sample.SampleError, match="cannot read the sample configuration"):
        sample.read(configuration, pending)
    configuration, pending = project(tmp_path, [("typ_1p20V_25C", True)], limits=LIMITS.replace("ihp-sg13g2", "nokit"))
    with pytest.raises(sample.SampleError, match="kit 'nokit'"):
        sample.read(configuration, pending)


@pytest.mark.parametrize("text", [None, "include = 3\n[[corner]\n"])
def test_make_stops_on_a_missing_or_garbled_sample_configuration(tmp_path, text):
    path = tmp_path / "sample.toml"
    if text is not None:
        path.write_text(text)
    done = subprocess.run(["make", "-s", "sample-lib", f"SAMPLE={path}"], cwd=kit.ROOT, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "sample:" in done.stderr and str(path) in done.stderr
