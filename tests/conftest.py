import os

import pytest

SYNTHETIC = os.path.join(os.path.dirname(__file__), "cases", "paths_synthetic.lib")

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def inv1():
    from niscale import netlist
    return netlist.read_cell("sg13g2_inv_1")


@pytest.fixture
def typical():
    from niscale import kit
    return kit.corner("typ_1p20V_25C")


def drop_cell(text, name):
    start = text.index(f"  cell ({name})")
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            return text[:start] + text[position:].lstrip("\n")


@pytest.fixture
def library_without(tmp_path):
    """The synthetic library less the named cells, written to a file."""
    def write(*names):
        with open(SYNTHETIC) as handle:
            text = handle.read()
        for name in names:
            text = drop_cell(text, name)
        path = tmp_path / "library.lib"
        path.write_text(text)
        return path
    return write
