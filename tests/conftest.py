import importlib.util
import os
import sys
from pathlib import Path

import pytest

SYNTHETIC = os.path.join(os.path.dirname(__file__), "cases", "paths_synthetic.lib")

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def load_bench(name):
    """A script of bench/ as a module, for the tests of its own code."""
    folder = Path(__file__).resolve().parent.parent / "bench"
    if str(folder) not in sys.path:
        sys.path.append(str(folder))
    spec = importlib.util.spec_from_file_location(f"bench_{name}", folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)

    # registered, so that a process pool can find the module's functions by name
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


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


def inv1_library_path():
    """inv_1's library at typ_1p20V_25C, which the list leaves out of the written library and the samples: the
    inversion's build of it (CI runs the inversion before the tests), or one made here where it is missing."""
    from niscale import flow, inversion, liberty

    path = inversion.OUT / "lib" / "typ_1p20V_25C" / "niscale_sg13g2_typ_1p20V_25C.lib"
    try:
        if "sg13g2_inv_1" in liberty.read_library(path):
            return path
    except (OSError, liberty.LibertyError):
        pass
    flow.build_corner("typ_1p20V_25C", ["sg13g2_inv_1"], folder=inversion.OUT / "lib", keep_listed=True)
    return path


@pytest.fixture(scope="session")
def inv1_library():
    return inv1_library_path()
