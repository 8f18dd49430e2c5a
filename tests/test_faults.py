import json
import shutil
import subprocess
import sys

import pytest

from niscale import calibrate, kit

SCRIPT = """
import json, sys
from niscale import calibrate, fit, kit, netlist
cell = netlist.read_cell("sg13g2_inv_1")
corner = kit.corner("typ_1p20V_25C")
found = calibrate.calibrate(cell, corner, (18.6e-12, 2.5074e-9), (1e-15, 300e-15))
print(json.dumps({"worsts": found.worsts(), "misses": found.misses()}))
"""


def planted(tmp_path, name):
    """Run the calibration of inv_1 at typ_1p20V_25C in a copy of the package with the fault applied."""
    shutil.copytree(kit.ROOT / "niscale", tmp_path / "niscale")
    shutil.copytree(kit.ROOT / "decks", tmp_path / "decks")
    shutil.copytree(kit.ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build").symlink_to(kit.ROOT / "build")
    patch = kit.ROOT / "tests" / "faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    done = subprocess.run([sys.executable, "-c", SCRIPT], cwd=tmp_path, capture_output=True, text=True, check=True)
    return json.loads(done.stdout.strip().splitlines()[-1])


@pytest.mark.spice
def test_fit_check_catches_swapped_fit(tmp_path):
    result = planted(tmp_path, "fit_swapped")
    assert result["misses"] and all(row.startswith("fit ") for row in result["misses"])
    assert abs(result["worsts"]["fit_tout50"]) > calibrate.FIT_BOUNDS["fast"]


@pytest.mark.spice
def test_approximation_check_catches_dropped_qcm_on_the_delay(tmp_path):
    result = planted(tmp_path, "qcm_dropped")
    assert any(row.startswith("approximation") and "delay" in row for row in result["misses"])
    assert abs(result["worsts"]["approximation_delay"]) > calibrate.QCM_BOUND
