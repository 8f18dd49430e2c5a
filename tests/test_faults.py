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


# INV4_LENGTH_DOUBLED

def test_every_fault_patch_says_first_that_it_is_a_deliberate_test_bug():
    patches = sorted((kit.ROOT / "tests" / "faults").glob("*.patch"))
    assert any(patch.stem == "inv4_length_doubled" for patch in patches)
    for patch in patches:
        assert patch.read_text().lower().startswith("deliberate test bug"), patch.name


def copy_with(tmp_path, name):
    shutil.copytree(kit.ROOT / "niscale", tmp_path / "niscale")
    shutil.copytree(kit.ROOT / "decks", tmp_path / "decks")
    shutil.copytree(kit.ROOT / "signoff", tmp_path / "signoff")
    patch = kit.ROOT / "tests" / "faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    return tmp_path


READ = """
import json
from niscale import netlist
found = {}
for name in ("sg13g2_inv_1", "sg13g2_inv_4"):
    cell = netlist.read_cell(name)
    found[name] = {device.name: device.l for device in cell.devices}
    found[name + " written"] = netlist.write_subckt(cell)
print(json.dumps(found))
"""


def test_length_fault_reaches_the_written_netlist_of_inv4_only(tmp_path):
    copy = copy_with(tmp_path, "inv4_length_doubled")
    done = subprocess.run([sys.executable, "-c", READ], cwd=copy, capture_output=True, text=True, check=True)
    found = json.loads(done.stdout)
    assert found["sg13g2_inv_4"] == {"XP0": pytest.approx(0.13e-6), "XN0": pytest.approx(0.26e-6)}
    assert found["sg13g2_inv_1"] == {"XP0": pytest.approx(0.13e-6), "XN0": pytest.approx(0.13e-6)}
    from niscale import netlist
    assert found["sg13g2_inv_1 written"] == netlist.write_subckt(netlist.read_cell("sg13g2_inv_1"))
    assert found["sg13g2_inv_4 written"] != netlist.write_subckt(netlist.read_cell("sg13g2_inv_4"))


LATTICE = """
import json, sys
from niscale import calibrate, kit, netlist
cell = netlist.read_cell("sg13g2_inv_4")
corner = kit.corner(sys.argv[1])
runs = calibrate.run_lattice(cell, corner, *json.loads(sys.argv[2]))
print(json.dumps([run.fall.tout50 for run in runs]))
"""


@pytest.mark.spice
def test_length_fault_moves_the_falling_output_of_the_lattice_runs(tmp_path):
    """The calibration simulates the misread cell, so the tables follow it while signoff simulates the kit's."""
    from niscale import netlist
    corner = "typ_1p20V_25C"
    index = flow.corner_index(corner, cell_name="sg13g2_inv_4")
    ranges = [[index.slews[0], index.slews[-1]], [index.loads[0], index.loads[-1]]]
    clean = [run.fall.tout50 for run in calibrate.run_lattice(netlist.read_cell("sg13g2_inv_4"), kit.corner(corner),
                                                              *ranges)]
    copy = copy_with(tmp_path, "inv4_length_doubled")
    (copy / "build").symlink_to(kit.ROOT / "build")
    done = subprocess.run([sys.executable, "-c", LATTICE, corner, json.dumps(ranges)], cwd=copy, capture_output=True,
                          text=True, check=True)
    planted = json.loads(done.stdout.strip().splitlines()[-1])
    # the pull-down at twice its length drives less current; Tout50 of the fastest edge into the largest load
    # moved by +13.9 % when the case was written, past the 5 % that signoff holds the tables to
    assert max(p / c for p, c in zip(planted, clean)) > 1.10
