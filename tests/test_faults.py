import json
import shutil
import subprocess
import sys

import pytest

from niscale import calibrate, flow, kit

CORNERS = [f"typ_{supply}_{temp}" for supply in ("1p20V", "0p60V", "0p40V", "0p20V") for temp in ("m40C", "25C", "125C")]

SCRIPT = """
import json, sys
from niscale import calibrate, fit, kit, netlist
cell = netlist.read_cell("sg13g2_inv_1")
found = {}
for name, slews, loads in json.loads(sys.argv[1]):
    result = calibrate.calibrate(cell, kit.corner(name), slews, loads)
    found[name] = {"worsts": result.worsts(), "misses": result.misses()}
print(json.dumps(found))
"""


def planted(tmp_path, name):
    """The calibration of inv_1 at the twelve corners in a copy of the package with the fault applied.

    The index of each corner comes from the clean package, so the lattice runs are those of the clean build.
    """
    ranges = []
    for corner in CORNERS:
        index = flow.corner_index(corner)
        ranges.append((corner, (index.slews[0], index.slews[-1]), (index.loads[0], index.loads[-1])))
    shutil.copytree(kit.ROOT / "niscale", tmp_path / "niscale")
    shutil.copytree(kit.ROOT / "decks", tmp_path / "decks")
    shutil.copytree(kit.ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build").symlink_to(kit.ROOT / "build")
    patch = kit.ROOT / "tests" / "faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    done = subprocess.run([sys.executable, "-c", SCRIPT, json.dumps(ranges)], cwd=tmp_path, capture_output=True,
                          text=True, check=True)
    return json.loads(done.stdout.strip().splitlines()[-1])


@pytest.mark.spice
def test_fit_check_catches_swapped_fit_at_every_corner(tmp_path):
    found = planted(tmp_path, "fit_swapped")
    assert sorted(found) == sorted(CORNERS)
    for corner, result in found.items():
        assert any(row.startswith("fit ") for row in result["misses"]), corner


@pytest.mark.spice
def test_approximation_check_catches_dropped_qcm_on_the_delay_at_every_corner(tmp_path):
    found = planted(tmp_path, "qcm_dropped")
    assert sorted(found) == sorted(CORNERS)
    for corner, result in found.items():
        assert any(row.startswith("approximation") and " delay " in row for row in result["misses"]), corner
        assert abs(result["worsts"]["approximation_delay"]) > calibrate.QCM_BOUND, corner
