import os
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
KITS = (KIT,)
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sg13g2.limits.toml"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


def check_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; this machine has {', '.join(KITS)}")
    return name


def kit_root(name=KIT):
    check_kit(name)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT={pdk_root}")
    return root


def stdcell(name=KIT):
    return kit_root(name) / "libs.ref" / "sg13g2_stdcell"


def cell_spice():
    return stdcell() / "spice" / "sg13g2_stdcell.spice"


def cell_cdl():
    return stdcell() / "cdl" / "sg13g2_stdcell.cdl"


def cell_lef():
    return stdcell() / "lef" / "sg13g2_stdcell.lef"


def kit_liberty(corner_name):
    path = stdcell() / "lib" / f"sg13g2_stdcell_{corner_name}.lib"
    if not path.is_file():
        raise KitError(f"the kit ships no Liberty for corner {corner_name}")
    return path


def spiceinit():
    return kit_root() / "libs.tech" / "ngspice" / ".spiceinit"


def model_files():
    ngspice = kit_root() / "libs.tech" / "ngspice"
    names = ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "sg13g2_moslv_stat.lib"]
    files = [ngspice / "models" / name for name in names]
    files.append(ngspice / "osdi" / "psp103.osdi")
    files.append(spiceinit())
    return [path for path in files if path.exists()]


@lru_cache(maxsize=None)
def _read_corners(path):
    with open(path, "rb") as handle:
        spec = tomllib.load(handle)
    corners = []
    for entry in spec.get("corner", []):
        if entry["process"] not in SECTIONS:
            raise KitError(f"corner {entry['name']}: process {entry['process']!r} has no model section")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    return tuple(corners), tuple(spec.get("library", {}).get("cells", []))


def corners(path=LIMITS):
    return list(_read_corners(str(path))[0])


def library_cells(path=LIMITS):
    return list(_read_corners(str(path))[1])


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    known = ", ".join(entry.name for entry in corners(path))
    raise KitError(f"unknown corner {name!r}; the specification lists {known}")


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
