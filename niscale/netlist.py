import re
from dataclasses import dataclass, field, replace

from . import kit

DEVICE_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # n or p
    drain: str
    gate: str
    source: str
    bulk: str
    w: float             # total width, m
    l: float
    ng: int
    ad: float
    as_: float
    pd: float
    ps: float
    m: int = 1

    @property
    def finger_width(self):
        return self.w / self.ng

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"


@dataclass(frozen=True)
class Stage:
    input: str
    output: str
    nmos: Device
    pmos: Device


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list
    stages: list = field(default_factory=list)

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions.get(port) == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions.get(port) == "output"]


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.strip() for line in lines if line.strip() and not line.strip().startswith("*")]


def _subckt_lines(text, name, source):
    body, inside = [], False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            body.append(line)
        elif inside:
            body.append(line)
            if head == ".ends":
                return body
    if inside:
        raise NetlistError(f"{source}: subcircuit {name} has no .ends")
    known = sorted({line.split()[1] for line in _logical_lines(text)
                    if line.lower().startswith(".subckt") and len(line.split()) > 1})
    hint = ", ".join(item for item in known if item.startswith("sg13g2_inv") or item.startswith("sg13g2_buf"))
    raise NetlistError(f"cell {name} is not in {source}; inverters and buffers there: {hint}")


def _device(line, cell):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"{cell}: cannot read device line {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in DEVICE_MODELS:
        raise NetlistError(f"{cell}: device {name} uses {model}, which is neither sg13_lv_nmos nor sg13_lv_pmos")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{cell}: cannot read parameter {word!r} of device {name}")
        key, text = word.split("=", 1)
        params[key.lower()] = value(text)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"{cell}: device {name} has no {key}")
    return Device(name, DEVICE_MODELS[model], drain, gate, source, bulk, params["w"], params["l"],
                  int(params.get("ng", 1)), params["ad"], params["as"], params["pd"], params["ps"],
                  int(params.get("m", 1)))


def _directions(name, cdl_text):
    _subckt_lines(cdl_text, name, "the kit's CDL")
    directions = {}
    lines = cdl_text.splitlines()
    for index, raw in enumerate(lines):
        if raw.split()[:2] == [".SUBCKT", name]:
            for follow in lines[index + 1:index + 4]:
                if follow.startswith("*.PININFO"):
                    for item in follow.split()[1:]:
                        pin, _, kind = item.partition(":")
                        directions[pin] = {"I": "input", "O": "output", "B": "inout"}.get(kind, kind)
            break
    if not directions:
        raise NetlistError(f"{name}: the kit's CDL gives no pin directions")
    return directions


def stages(cell):
    """Group the transistors into inverter stages, driven from the cell's input outwards."""
    by_gate = {}
    for device in cell.devices:
        if device.m != 1:
            raise NetlistError(f"{cell.name}: device {device.name} has m={device.m}; only m=1 is read")
        by_gate.setdefault((device.gate, device.drain), []).append(device)
    found = []
    for (gate, drain), group in by_gate.items():
        kinds = sorted(device.kind for device in group)
        if kinds != ["n", "p"]:
            raise NetlistError(f"{cell.name}: transistors on gate {gate} and drain {drain} do not form an inverter "
                               f"(only single inverter stages are read; NAND, NOR and other cells come later)")
        nmos = next(device for device in group if device.kind == "n")
        pmos = next(device for device in group if device.kind == "p")
        if (nmos.source, nmos.bulk, pmos.source, pmos.bulk) != ("VSS", "VSS", "VDD", "VDD"):
            raise NetlistError(f"{cell.name}: stage on {gate} is not tied to VDD and VSS")
        found.append(Stage(gate, drain, nmos, pmos))
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise NetlistError(f"{cell.name}: has {len(cell.inputs)} inputs and {len(cell.outputs)} outputs; "
                           f"inverters and buffers have one of each")
    chain, net = [], cell.inputs[0]
    while True:
        nxt = [stage for stage in found if stage.input == net]
        if not nxt:
            break
        if len(nxt) > 1:
            raise NetlistError(f"{cell.name}: net {net} drives more than one stage")
        chain.append(nxt[0])
        net = nxt[0].output
    if len(chain) != len(found) or not chain or chain[-1].output != cell.outputs[0]:
        raise NetlistError(f"{cell.name}: its stages do not form one chain from {cell.inputs[0]} to {cell.outputs[0]}")
    if len(chain) > 2:
        raise NetlistError(f"{cell.name}: {len(chain)} stages; inverters and buffers have one or two")
    return chain


def read_cell(name, spice_text=None, cdl_text=None):
    if spice_text is None:
        spice_text = kit.cell_spice().read_text()
    if cdl_text is None:
        cdl_text = kit.cell_cdl().read_text()
    lines = _subckt_lines(spice_text, name, "the kit's SPICE netlist")
    ports = lines[0].split()[2:]
    devices = []
    for line in lines[1:-1]:
        if line.lower().startswith(".param"):
            continue
        devices.append(_device(line, name))
    directions = _directions(name, cdl_text)
    for port in ports:
        if port not in directions:
            raise NetlistError(f"{name}: port {port} has no direction in the kit's CDL")
    cell = Cell(name, ports, directions, devices)
    cell.stages = stages(cell)
    return cell


def kit_subckt(name):
    """The cell's subcircuit exactly as the kit writes it."""
    lines, inside = [], False
    for line in kit.cell_spice().read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise NetlistError(f"cell {name} is not in the kit's SPICE netlist")


def _format(number):
    return f"{number:.6g}"


def write_subckt(cell, name=None):
    """Write the cell back out from the devices it was read into, in the kit's own form."""
    lines = [f".subckt {name or cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={_format(device.w)} l={_format(device.l)} ng={device.ng} ad={_format(device.ad)} "
                     f"as={_format(device.as_)} pd={_format(device.pd)} ps={_format(device.ps)} m={device.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def geometry(device):
    """(kind, finger width, length), the key of a device's sweeps and fitted parameters."""
    return device.kind, round(device.finger_width, 12), round(device.l, 12)


def geometries(cells):
    """Distinct geometries that the cells use, for the device sweeps."""
    return sorted({geometry(device) for cell in cells for device in cell.devices})


def with_device(cell, name, **changes):
    devices = [replace(device, **changes) if device.name == name else device for device in cell.devices]
    changed = Cell(cell.name, cell.ports, cell.directions, devices)
    changed.stages = stages(changed)
    return changed
