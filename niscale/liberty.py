import os
import re
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit
from .edge import DRIVER, LOWER, UPPER, EdgeError, TEMPLATE, normalised
from .tables import Table, TableError

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("negative_unate", "positive_unate")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit", "leakage_power_unit")
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT_TEXT = re.compile(r"^\s*([0-9.]+)\s*([fpnumk]?)(s|v|a|w|f|ohm)\s*$", re.IGNORECASE)
SHAPE = re.compile(r"\d+x\d+")
COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]|\bcell\s*\(', re.DOTALL)


class LibertyError(Exception):
    pass


@dataclass
class Template:
    name: str
    variables: tuple
    index_1: np.ndarray       # in the header's units
    index_2: np.ndarray


@dataclass
class Conditions:
    name: str
    process: float
    temperature: float
    voltage: float


@dataclass
class Header:
    name: str
    time_unit: str                    # "1ns"
    capacitive_load_unit: tuple       # (1.0, "pf")
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    thresholds: dict                  # attribute name to percent
    slew_derate: float
    templates: dict                   # lu_table_template name to Template
    delay_template: str
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: list = field(default_factory=list)

    @property
    def time_scale(self):
        return unit_scale(self.time_unit, "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return value * unit_scale(f"1{unit}", "f")

    @property
    def voltage_scale(self):
        return unit_scale(self.voltage_unit, "v")

    @property
    def current_scale(self):
        return unit_scale(self.current_unit, "a")

    @property
    def leakage_power_scale(self):
        return unit_scale(self.leakage_power_unit, "w")


@dataclass
class Arc:
    related_pin: str
    timing_sense: str         # negative_unate or positive_unate
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table


@dataclass
class CellModel:
    name: str
    area: float               # um2
    input_pin: str
    input_capacitance: float  # F
    output_pin: str
    function: str             # e.g. "!A"
    max_capacitance: float    # F
    max_transition: float     # s, on the input pin
    arcs: list                # of Arc
    rise_capacitance: float = None    # F, of a rising input; None where the library gives one capacitance
    fall_capacitance: float = None    # F, of a falling input

    def __post_init__(self):
        if (self.rise_capacitance is None) != (self.fall_capacitance is None):
            raise LibertyError(f"cell {self.name}: rise_capacitance and fall_capacitance come together")
        if self.rise_capacitance is None:
            self.rise_capacitance = self.fall_capacitance = self.input_capacitance


def model_record(cell):
    """A CellModel as plain numbers (SI units), for a cell record."""
    def table(item):
        return {"index_1": item.index_1.tolist(), "index_2": item.index_2.tolist(), "values": item.values.tolist()}
    arcs = [{"related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
             **{name: table(getattr(arc, name)) for name in TABLE_NAMES}} for arc in cell.arcs]
    return {"name": cell.name, "area": cell.area, "input_pin": cell.input_pin,
            "input_capacitance": cell.input_capacitance, "rise_capacitance": cell.rise_capacitance,
            "fall_capacitance": cell.fall_capacitance, "output_pin": cell.output_pin, "function": cell.function,
            "max_capacitance": cell.max_capacitance, "max_transition": cell.max_transition, "arcs": arcs}


def model_from_record(record):
    """The CellModel of model_record; a missing or garbled field raises LibertyError."""
    try:
        arcs = [Arc(arc["related_pin"], arc["timing_sense"],
                    **{name: Table(arc[name]["index_1"], arc[name]["index_2"], arc[name]["values"])
                       for name in TABLE_NAMES})
                for arc in record["arcs"]]
        cell = CellModel(record["name"], float(record["area"]), record["input_pin"],
                         float(record["input_capacitance"]), record["output_pin"], record["function"],
                         float(record["max_capacitance"]), float(record["max_transition"]), arcs,
                         float(record["rise_capacitance"]), float(record["fall_capacitance"]))
    except (KeyError, TypeError, ValueError, TableError) as error:
        raise LibertyError(f"cell record cannot be read ({error!r})") from None
    _check_cell(cell)
    return cell


def unit_scale(text, base):
    match = UNIT_TEXT.match(text)
    if not match or match.group(3).lower() != base:
        raise LibertyError(f"cannot read unit {text!r}")
    return float(match.group(1)) * PREFIX[match.group(2).lower()]


def _text(value):
    from liberty.types import EscapedString

    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _number(value, where):
    try:
        return float(_text(value))
    except ValueError:
        raise LibertyError(f"{where}: {value!r} is not a number") from None


def _axis(group, name, where):
    try:
        return np.asarray(group.get_array(name), dtype=float).ravel()
    except Exception as error:
        raise LibertyError(f"{where}: cannot read {name} ({error})") from None


def _attribute(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{where}: {len(values)} {name} attributes, expected one")
    return values[0]


# READING

def _parse_text(text, where):
    # liberty-parser imports sympy, about half a second that a build spends while its device sweeps run
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{where}: not a readable Liberty file ({error})") from None
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{where}: top group is {library.group_name}, not a named library")
    return library


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file at {path}")
    return _parse_text(path.read_text(), path)


def _line(text, position):
    return text.count("\n", 0, position) + 1


def cell_groups(text, where, first_only=False):
    """Start and end of each cell group at the library's level, in order, once the braces balance. With
    first_only the walk stops at the first cell group, whose end is then None."""
    found, depth, start = [], 0, None
    for match in TOKEN.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                if COMMENT.sub("", text[match.end():]).strip():
                    raise LibertyError(f"{where}: braces do not balance; the library group closes at line "
                                       f"{_line(text, match.start())}, before the end of the file")
                return found
            if depth < 0:
                raise LibertyError(f"{where}: braces do not balance; a group closes at line "
                                   f"{_line(text, match.start())} before any opens")
            if depth == 1 and start is not None:
                found.append((start, match.end()))
                start = None
        elif token.startswith("cell") and depth == 1:
            if first_only:
                return [(match.start(), None)]
            start = match.start()
    if depth:
        raise LibertyError(f"{where}: braces do not balance; {depth} group{'s' * (depth != 1)} still open "
                           f"at the end of the file")
    return found


def header_text(text, where):
    """The library group up to its first cell group, closed with a brace; the whole text if it has no cell group."""
    groups = cell_groups(text, where, first_only=True)
    return text[:groups[0][0]] + "}\n" if groups else text


@lru_cache(maxsize=8)
def _parse_header_cached(path, size, modified):
    return _parse_text(header_text(Path(path).read_text(), path), path)


def _header_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file at {path}")
    status = path.stat()
    return _parse_header_cached(str(path), status.st_size, status.st_mtime_ns)


def _header(library, where):
    missing = [name for name in UNITS if name not in library]
    if missing:
        raise LibertyError(f"{where}: header has no unit {', '.join(missing)}")
    missing = [name for name in THRESHOLDS if name not in library]
    if missing:
        raise LibertyError(f"{where}: header has no threshold {', '.join(missing)}")
    missing = [name for name in ("nom_process", "nom_temperature", "nom_voltage") if name not in library]
    if missing:
        raise LibertyError(f"{where}: header has no {', '.join(missing)}")

    load_unit = _attribute(library, "capacitive_load_unit", where)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"{where}: cannot read capacitive_load_unit {load_unit!r}")
    load_unit = (_number(load_unit[0], where), _text(load_unit[1]).lower())

    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _text(group.args[0])
        variables = tuple(_text(group[key]) for key in ("variable_1", "variable_2") if key in group)
        index_1 = _axis(group, "index_1", f"{where}: template {name}") if "index_1" in group else np.array([])
        index_2 = _axis(group, "index_2", f"{where}: template {name}") if "index_2" in group else np.array([])
        templates[name] = Template(name, variables, index_1, index_2)
    delay = [name for name, template in templates.items()
             if template.variables == DELAY_VARIABLES and template.index_1.size and template.index_2.size]
    if not delay:
        raise LibertyError(f"{where}: no lu_table_template indexed by {' then '.join(DELAY_VARIABLES)} "
                           f"with index values")

    conditions = []
    for group in library.get_groups("operating_conditions"):
        name = _text(group.args[0])
        values = [_number(group[key], f"{where}: operating_conditions {name}") if key in group else None
                  for key in ("process", "temperature", "voltage")]
        conditions.append(Conditions(name, *values))

    header = Header(
        name=_text(library.args[0]),
        time_unit=_text(_attribute(library, "time_unit", where)),
        capacitive_load_unit=load_unit,
        voltage_unit=_text(_attribute(library, "voltage_unit", where)),
        current_unit=_text(_attribute(library, "current_unit", where)),
        leakage_power_unit=_text(_attribute(library, "leakage_power_unit", where)),
        thresholds={name: _number(_attribute(library, name, where), where) for name in THRESHOLDS},
        slew_derate=_number(library.get("slew_derate_from_library", 1.0), where),
        templates=templates,
        delay_template=delay[0],
        nom_process=_number(_attribute(library, "nom_process", where), where),
        nom_temperature=_number(_attribute(library, "nom_temperature", where), where),
        nom_voltage=_number(_attribute(library, "nom_voltage", where), where),
        operating_conditions=conditions,
    )
    for scale in ("time_scale", "capacitance_scale", "voltage_scale", "current_scale", "leakage_power_scale"):
        try:
            getattr(header, scale)
        except LibertyError as error:
            raise LibertyError(f"{where}: {error}") from None
    return header


def read_header(liberty_path):
    """Units, thresholds, templates and nominal conditions of a Liberty file, parsed up to its first cell group.

    The delay template is the first lu_table_template indexed by input_net_transition then
    total_output_net_capacitance (the kit has exactly one).
    """
    return _header(_header_library(liberty_path), str(liberty_path))


def _table(timing, name, header, templates, where):
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise LibertyError(f"{where}: {len(groups)} {name} tables, expected one")
    group = groups[0]
    template = templates.get(_text(group.args[0])) if group.args else None
    if template is None:
        raise LibertyError(f"{where}: {name} names no known template")
    if template.variables != DELAY_VARIABLES:
        raise LibertyError(f"{where}: {name} is indexed by {', '.join(template.variables)}")
    index_1 = _axis(group, "index_1", f"{where} {name}") if "index_1" in group else template.index_1
    index_2 = _axis(group, "index_2", f"{where} {name}") if "index_2" in group else template.index_2
    if "values" not in group:
        raise LibertyError(f"{where}: {name} has no values")
    values = _axis(group, "values", f"{where} {name}")
    if values.size != index_1.size * index_2.size:
        raise LibertyError(f"{where}: {name} has {values.size} values for a {index_1.size} x {index_2.size} index")
    try:
        return Table(index_1 * header.time_scale, index_2 * header.capacitance_scale,
                     values.reshape(index_1.size, index_2.size) * header.time_scale)
    except TableError as error:
        raise LibertyError(f"{where}: {name}: {error}") from None


def read_library(path):
    library = parse(path)
    return _cells(library, _header(library, str(path)), path)


def _cells(library, header, path):
    cells = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        where = f"{path}: cell {name}"
        pins = {"input": [], "output": []}
        for pin in cell.get_groups("pin"):
            direction = _text(_attribute(pin, "direction", f"{where} pin {_text(pin.args[0])}"))
            pins.setdefault(direction, []).append(pin)
        if len(pins["input"]) != 1 or len(pins["output"]) != 1:
            raise LibertyError(f"{where}: needs one input and one output pin, has "
                               f"{len(pins['input'])} and {len(pins['output'])}")
        input_pin, output_pin = pins["input"][0], pins["output"][0]
        output_where = f"{where} pin {_text(output_pin.args[0])}"

        arcs = []
        for timing in output_pin.get_groups("timing"):
            related = _text(_attribute(timing, "related_pin", output_where))
            arc_where = f"{output_where} arc from {related}"
            tables = {table: _table(timing, table, header, header.templates, arc_where) for table in TABLE_NAMES}
            arcs.append(Arc(related, _text(_attribute(timing, "timing_sense", arc_where)), **tables))

        edges = [_edge_capacitance(input_pin, kind, where, header) for kind in ("rise", "fall")]
        cells[name] = CellModel(
            name=name,
            area=_number(_attribute(cell, "area", where), where),
            input_pin=_text(input_pin.args[0]),
            input_capacitance=_number(_attribute(input_pin, "capacitance", where), where) * header.capacitance_scale,
            rise_capacitance=edges[0],
            fall_capacitance=edges[1],
            output_pin=_text(output_pin.args[0]),
            function=_text(_attribute(output_pin, "function", output_where)),
            max_capacitance=_number(_attribute(output_pin, "max_capacitance", output_where), output_where)
            * header.capacitance_scale,
            max_transition=_number(_attribute(input_pin, "max_transition", where), where) * header.time_scale,
            arcs=arcs,
        )
    return cells


def _edge_capacitance(pin, edge, where, header):
    """F, the pin's rise_capacitance or fall_capacitance, or None where it gives neither."""
    if not pin.get_attributes(f"{edge}_capacitance"):
        return None
    return _number(_attribute(pin, f"{edge}_capacitance", where), where) * header.capacitance_scale


# ONE CELL OF A LARGE LIBRARY

CELL_NAME = re.compile(r'cell\s*\(\s*"?([^"()\s]+)"?\s*\)')


@lru_cache(maxsize=8)
def _cell_spans(path, size, modified):
    """The text of a Liberty file, where its first cell group starts, and the span of each cell group by name."""
    text = Path(path).read_text()
    spans = {}
    for start, end in cell_groups(text, path):
        found = CELL_NAME.match(text, start)
        if found is None:
            raise LibertyError(f"{path}: cannot read the cell name at line {_line(text, start)}")
        spans[found.group(1)] = (start, end)
    return text, min((start for start, _ in spans.values()), default=len(text)), spans


def read_cell(path, cell_name):
    """One cell of a Liberty file, read with the file's header only, so that a kit's library of hundreds of
    cells is not parsed whole; a CellModel."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file at {path}")
    status = path.stat()
    text, first, spans = _cell_spans(str(path), status.st_size, status.st_mtime_ns)
    if cell_name not in spans:
        raise LibertyError(f"{path} has no cell {cell_name}")
    start, end = spans[cell_name]
    library = _parse_text(text[:first] + text[start:end] + "\n}\n", path)
    return _cells(library, _header(library, str(path)), path)[cell_name]


def cell_index(path, cell_name):
    """The index of a cell's delay and transition tables in a Liberty file: input transitions in s and loads
    in F. Every table of every arc of the cell must have the same index."""
    cell = read_cell(path, cell_name)
    if not cell.arcs:
        raise LibertyError(f"{path}: {cell_name} has no timing arc, so no index of its own")
    first = cell.arcs[0].cell_rise
    for arc in cell.arcs:
        for name in TABLE_NAMES:
            table = getattr(arc, name)
            if not (np.array_equal(table.index_1, first.index_1) and np.array_equal(table.index_2, first.index_2)):
                raise LibertyError(f"{path}: {cell_name} {name} from {arc.related_pin} has another index than "
                                   f"its cell_rise from {cell.arcs[0].related_pin}")
    return first.index_1.copy(), first.index_2.copy()



def kit_index(liberty_path, template):
    """The index of a delay template of a Liberty file, in s and F."""
    header = read_header(liberty_path)
    found = header.templates.get(template)
    if found is None:
        raise LibertyError(f"{liberty_path}: no lu_table_template {template}; it has {', '.join(sorted(header.templates))}")
    if found.variables != DELAY_VARIABLES:
        raise LibertyError(f"{liberty_path}: template {template} is indexed by {', '.join(found.variables)}, "
                           f"not {', '.join(DELAY_VARIABLES)}")
    return found.index_1 * header.time_scale, found.index_2 * header.capacitance_scale


# LEF AREA

@lru_cache(maxsize=2)
def _lef_sizes(path):
    sizes = {}
    text = Path(path).read_text()
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(2), re.MULTILINE)
        if size:
            sizes[match.group(1)] = (float(size.group(1)), float(size.group(2)))
    return sizes


def cell_area(cell_name):
    path = kit.cell_lef()
    if not path.is_file():
        raise LibertyError(f"no LEF at {path}")
    sizes = _lef_sizes(str(path))
    if cell_name not in sizes:
        raise LibertyError(f"cell {cell_name} has no MACRO with a SIZE in {path}")
    width, height = sizes[cell_name]
    return width * height


# WRITING

def number(value):
    text = format(float(value), ".8g")
    return "0" if text == "-0" else text


def _index(values):
    return '("' + ", ".join(number(value) for value in values) + '")'


def _template_name(header, shape):
    label = f"{shape[0]}x{shape[1]}"
    if SHAPE.search(header.delay_template):
        return SHAPE.sub(label, header.delay_template, count=1)
    return f"{header.delay_template}_{label}"


def _check_cell(cell):
    where = f"cell {cell.name}"
    if not cell.arcs:
        raise LibertyError(f"{where} has no timing arc")
    for value, name in ((cell.area, "area"), (cell.input_capacitance, "input capacitance"),
                        (cell.rise_capacitance, "rise_capacitance"), (cell.fall_capacitance, "fall_capacitance"),
                        (cell.max_capacitance, "max_capacitance"), (cell.max_transition, "max_transition")):
        if not np.isfinite(value) or value <= 0:
            raise LibertyError(f"{where}: {name} {value!r} is not a positive number")
    for arc in cell.arcs:
        if arc.related_pin != cell.input_pin:
            raise LibertyError(f"{where}: arc from {arc.related_pin}, but its input pin is {cell.input_pin}")
        if arc.timing_sense not in SENSES:
            raise LibertyError(f"{where}: timing_sense {arc.timing_sense!r} is not one of {', '.join(SENSES)}")
        for name in TABLE_NAMES:
            table = getattr(arc, name)
            if not isinstance(table, Table):
                raise LibertyError(f"{where}: {name} is not a Table")
            try:
                Table(table.index_1, table.index_2, table.values)
            except TableError as error:
                raise LibertyError(f"{where}: arc from {arc.related_pin}, {name}: {error}") from None


def _templates(header, cells):
    shapes = {}
    for cell in cells:
        for arc in cell.arcs:
            for name in TABLE_NAMES:
                table = getattr(arc, name)
                shape = table.values.shape
                if shape not in shapes:
                    shapes[shape] = (_template_name(header, shape), table)

    # a library without cells keeps the header's delay template, so it still reads as a header
    if not shapes:
        template = header.templates[header.delay_template]
        table = Table(template.index_1 * header.time_scale, template.index_2 * header.capacitance_scale,
                      np.zeros((template.index_1.size, template.index_2.size)))
        shapes[table.values.shape] = (header.delay_template, table)
    return shapes


def _header_lines(library_name, header, corner, comment_lines, max_transition=None):
    yield "/*"
    for line in comment_lines:
        line = str(line)
        if "*/" in line or "\n" in line:
            raise LibertyError(f"comment line {line!r} cannot go in a Liberty comment")
        yield f" * {line}".rstrip()
    yield " */"
    yield f"library ({library_name}) {{"
    yield "  delay_model : table_lookup;"
    value, unit = header.capacitive_load_unit
    yield f"  capacitive_load_unit ({number(value)},{unit});"
    yield f'  current_unit : "{header.current_unit}";'
    yield f'  leakage_power_unit : "{header.leakage_power_unit}";'
    yield f'  time_unit : "{header.time_unit}";'
    yield f'  voltage_unit : "{header.voltage_unit}";'
    for name in THRESHOLDS:
        yield f"  {name} : {number(header.thresholds[name])};"
    yield f"  slew_derate_from_library : {number(header.slew_derate)};"
    if max_transition is not None:
        yield f"  default_max_transition : {number(max_transition / header.time_scale)};"
    yield f"  nom_process : {number(header.nom_process)};"
    yield f"  nom_temperature : {number(corner.temp)};"
    yield f"  nom_voltage : {number(corner.vdd / header.voltage_scale)};"
    yield f"  operating_conditions ({corner.name}) {{"
    yield f"    process : {number(header.nom_process)};"
    yield f"    temperature : {number(corner.temp)};"
    yield f"    voltage : {number(corner.vdd / header.voltage_scale)};"
    yield "  }"
    yield f"  default_operating_conditions : {corner.name};"


def _template_lines(header, shapes):
    for name, table in shapes.values():
        yield f"  lu_table_template ({name}) {{"
        yield f"    variable_1 : {DELAY_VARIABLES[0]};"
        yield f"    variable_2 : {DELAY_VARIABLES[1]};"
        yield f"    index_1 {_index(table.index_1 / header.time_scale)};"
        yield f"    index_2 {_index(table.index_2 / header.capacitance_scale)};"
        yield "  }"


def _waveform_lines(header, shapes, waveform):
    slews = np.unique(np.concatenate([table.index_1 for _, table in shapes.values()]))
    index_1, index_2, rows = waveform.liberty(slews, header.time_scale)
    yield f"  lu_table_template ({TEMPLATE}) {{"
    yield f"    variable_1 : {WAVEFORM_VARIABLES[0]};"
    yield f"    variable_2 : {WAVEFORM_VARIABLES[1]};"
    yield f'    index_1 ("{index_1}");'
    yield f'    index_2 ("{index_2}");'
    yield "  }"
    yield f"  normalized_driver_waveform ({TEMPLATE}) {{"
    yield f'    index_1 ("{index_1}");'
    yield f'    index_2 ("{index_2}");'
    yield "    values ( \\"
    for count, row in enumerate(rows):
        end = ", \\" if count < len(rows) - 1 else " \\"
        yield f'      "{row}"{end}'
    yield "    );"
    yield "  }"


def read_edge(path):
    """The library's input edge from its normalized_driver_waveform group, as a niscale.edge.Edge.

    Every input transition must give the same normalised edge, within the digits written.
    """
    library = parse(path)
    groups = library.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise LibertyError(f"{path}: {len(groups)} normalized_driver_waveform groups, expected one")
    group = groups[0]
    where = f"{path}: normalized_driver_waveform"
    for key in ("index_1", "index_2", "values"):
        if key not in group:
            raise LibertyError(f"{where} has no {key}")
    slews = _axis(group, "index_1", where)
    levels = _axis(group, "index_2", where)
    values = _axis(group, "values", where)
    if values.size != slews.size * levels.size:
        raise LibertyError(f"{where} has {values.size} values for a {slews.size} x {levels.size} index")
    units = values.reshape(slews.size, levels.size) / slews[:, None]
    if np.max(np.abs(units - units[0])) > 1e-5 * max(1.0, float(np.max(np.abs(units)))):
        raise LibertyError(f"{where}: the edge is not the same at every input transition")
    try:
        waveform = normalised(f"{Path(path).name} driver waveform", units[0], levels)
    except EdgeError as error:
        raise LibertyError(f"{where}: {error}") from None
    span = np.interp(UPPER, levels, units[0]) - np.interp(LOWER, levels, units[0])
    if abs(span - 1.0) > 1e-5:
        raise LibertyError(f"{where}: the {LOWER:.0%} to {UPPER:.0%} time is {span:.6g} of the input transition, not 1")
    return waveform


def _table_lines(kind, table, template, header, indent):
    yield f"{indent}{kind} ({template}) {{"
    yield f"{indent}  index_1 {_index(table.index_1 / header.time_scale)};"
    yield f"{indent}  index_2 {_index(table.index_2 / header.capacitance_scale)};"
    rows = [", ".join(number(value) for value in row) for row in table.values / header.time_scale]
    yield f"{indent}  values ( \\"
    for count, row in enumerate(rows):
        end = ", \\" if count < len(rows) - 1 else " \\"
        yield f'{indent}    "{row}"{end}'
    yield f"{indent}  );"
    yield f"{indent}}}"


def _cell_lines(cell, header, shapes):
    yield f"  cell ({cell.name}) {{"
    yield f"    area : {number(cell.area)};"
    yield "    pg_pin (VDD) {"
    yield "      pg_type : primary_power;"
    yield "    }"
    yield "    pg_pin (VSS) {"
    yield "      pg_type : primary_ground;"
    yield "    }"
    yield f"    pin ({cell.input_pin}) {{"
    yield "      direction : input;"
    yield f"      capacitance : {number(cell.input_capacitance / header.capacitance_scale)};"
    yield f"      rise_capacitance : {number(cell.rise_capacitance / header.capacitance_scale)};"
    yield f"      fall_capacitance : {number(cell.fall_capacitance / header.capacitance_scale)};"
    yield f"      max_transition : {number(cell.max_transition / header.time_scale)};"
    yield "    }"
    yield f"    pin ({cell.output_pin}) {{"
    yield "      direction : output;"
    yield f'      function : "{cell.function}";'
    yield f"      max_capacitance : {number(cell.max_capacitance / header.capacitance_scale)};"
    for arc in cell.arcs:
        yield "      timing () {"
        yield f'        related_pin : "{arc.related_pin}";'
        yield f"        timing_sense : {arc.timing_sense};"
        yield "        timing_type : combinational;"
        for kind in TABLE_NAMES:
            table = getattr(arc, kind)
            yield from _table_lines(kind, table, shapes[table.values.shape][0], header, " " * 8)
        yield "      }"
    yield "    }"
    yield "  }"


def write_library(path, library_name, header, corner, cells, comment_lines, waveform=DRIVER):
    path = Path(path)
    if isinstance(comment_lines, str):
        raise LibertyError("comment_lines must be a list of lines, not one string")
    cells = list(cells)
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"cell names repeat in {', '.join(names)}")
    for cell in cells:
        _check_cell(cell)
    shapes = _templates(header, cells)

    # written aside and renamed, so a crash leaves no half library at path
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            # the least of the cells' own, so a pin without one is held to the shortest slew axis
            least = min((cell.max_transition for cell in cells), default=None)
            for line in _header_lines(library_name, header, corner, comment_lines, least):
                stream.write(line + "\n")
            for line in _template_lines(header, shapes):
                stream.write(line + "\n")
            for line in _waveform_lines(header, shapes, waveform):
                stream.write(line + "\n")
            for cell in cells:
                for line in _cell_lines(cell, header, shapes):
                    stream.write(line + "\n")
            stream.write("}\n")
            stream.flush()
            os.fsync(stream.fileno())
        # mkstemp makes the file private; a library is read by others, as a plain open would let them
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
