import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
KITS = (KIT,)
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
PROCESSES = {"typ": "tt", "slow": "ss", "fast": "ff"}    # the process word of the kit's corner names
CORNER_FILE = "cornerMOSlv.lib"
NAME = re.compile(r"^(?P<process>[a-z]+)_(?P<volts>\d+)p(?P<decimals>\d+)V_(?P<sign>m?)(?P<degrees>\d+)(?:p(?P<fraction>\d+))?C$")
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
    """A corner of the specification by name, or one off its list named as the kit names corners
    (typ_0p55V_85C), within the range that the specification's corners of its process span."""
    for entry in corners(path):
        if entry.name == name:
            return entry
    found = NAME.match(str(name))
    if found is None:
        known = ", ".join(entry.name for entry in corners(path))
        raise KitError(f"unknown corner {name!r}: neither a corner of the specification ({known}) nor a name such "
                       "as typ_0p55V_85C")
    vdd = float(f"{found['volts']}.{found['decimals']}")
    temp = float(f"{found['degrees']}.{found['fraction'] or 0}") * (-1 if found["sign"] else 1)
    try:
        made = make_corner(vdd, temp, found["process"], path)
    except KitError as error:
        raise KitError(f"corner {name!r}: {error}") from None
    if made.name != name:
        raise KitError(f"corner {name!r} is written {made.name!r} in the kit's style")
    return made


# CORNERS OFF THE SPECIFICATION'S LIST

@lru_cache(maxsize=None)
def kit_sections():
    """The model sections of the kit's corner file."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / CORNER_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's corner file {path}: {error}") from None
    return tuple(re.findall(r"^\.lib\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))


def _number_text(value, least):
    """A number in the kit's corner style: p for the point, at least `least` decimals, trailing zeros dropped."""
    text = f"{abs(value):.6f}".rstrip("0")
    whole, _, decimals = text.partition(".")
    decimals = decimals.ljust(least, "0")
    return f"{whole}p{decimals}" if decimals else whole


def corner_name(process, vdd, temp):
    """typ_0p55V_85C: the process word, the supply with at least two decimals, the temperature with m for minus."""
    sign = "m" if temp < 0 else ""
    return f"{process}_{_number_text(vdd, 2)}V_{sign}{_number_text(temp, 0)}C"


def judged_range(section, path=LIMITS):
    """Least and greatest supply and temperature of the specification's corners of one model section."""
    chosen = [entry for entry in corners(path) if entry.process == section]
    if not chosen:
        raise KitError(f"the specification has no corner of process {section}")
    return (min(entry.vdd for entry in chosen), max(entry.vdd for entry in chosen),
            min(entry.temp for entry in chosen), max(entry.temp for entry in chosen))


def make_corner(vdd, temp, process="typ", path=LIMITS):
    """The corner at a supply and temperature of a process (typ, slow or fast, as the kit names them).

    A process whose model section the kit's corner file lacks, a value that is not a finite number, and a
    supply or temperature outside the span of the specification's corners of that process are refused.
    The specification's own corner is returned where the name is one of its list.
    """
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not one of the kit's corner names ({', '.join(PROCESSES)})")
    section = PROCESSES[process]
    if SECTIONS[section] not in kit_sections():
        raise KitError(f"process {process!r}: the kit's {CORNER_FILE} has no section {SECTIONS[section]}")
    values = {}
    for label, value in (("supply", vdd), ("temperature", temp)):
        try:
            values[label] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{label} {value!r} is not a number") from None
        if not math.isfinite(values[label]):
            raise KitError(f"{label} {value!r} is not a finite number")
    low, high, cold, hot = judged_range(section, path)
    if not low - 1e-9 <= values["supply"] <= high + 1e-9:
        raise KitError(f"supply {values['supply']:g} V lies outside {low:g} to {high:g} V, the range of the "
                       f"specification's {process} corners")
    if not cold - 1e-9 <= values["temperature"] <= hot + 1e-9:
        raise KitError(f"temperature {values['temperature']:g} C lies outside {cold:g} to {hot:g} C, the range of the "
                       f"specification's {process} corners")
    name = corner_name(process, values["supply"], values["temperature"])
    for entry in corners(path):
        if entry.name == name:
            return entry
    return Corner(name, section, values["supply"], values["temperature"])


def listed(entry, path=LIMITS):
    """Whether the corner is one of the specification's list."""
    return any(item == entry for item in corners(path))


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
