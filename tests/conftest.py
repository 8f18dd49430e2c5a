import os

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def inv1():
    from niscale import netlist
    return netlist.read_cell("sg13g2_inv_1")


@pytest.fixture
def typical():
    from niscale import kit
    return kit.corner("typ_1p20V_25C")
