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
print(json.dumps({"worst": found.worst, "passed": found.passed}))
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
def test_raw_bound_catches_swapped_fit(tmp_path):
    result = planted(tmp_path, "fit_swapped")
    assert not result["passed"] and result["worst"] > calibrate.RAW_BOUND


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="niscale:miss:qcm_raw_bound the raw Tout50 bound does not catch a dropped "
                                       "Qcm at typ_1p20V_25C (worst raw error 12.1 %, bound 20 %)")
def test_raw_bound_catches_dropped_qcm(tmp_path):
    result = planted(tmp_path, "qcm_dropped")
    assert not result["passed"], f"worst raw Tout50 error {result['worst']:.1%}"
