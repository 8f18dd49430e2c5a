import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import edge, kit, liberty, measure, netlist, spice
from . import pending

BOUND = 0.10
PIN_LOADED_BOUND = 0.20   # paths with a stage into a cell's input pin (pin_loaded)
CASES = kit.ROOT / "tests" / "cases"
ROWS = CASES / "paths_rows.toml"
PENDING = kit.ROOT / "signoff" / "pending"
TCL = kit.ROOT / "sta" / "paths.tcl"
STA = "sta"
SETTLE = 2.0              # window after each edge, in OpenSTA path delays
LEAD = 0.1                # rest before each input edge, in input transitions
STEPS = measure.GATE_STEPS
RAIL = 0.1                # settled output within this share of the supply
EDGES = ("rise", "fall")
MARK = {"rise": "^", "fall": "v"}
PICKS = ("every", "picked", "rows")   # input transitions (input_transitions)


class PathsError(Exception):
    pass


# LIBRARY

@dataclass
class Library:
    path: Path
    cells: dict           # name to niscale.liberty.CellModel
    time_unit: float      # s
    capacitance_unit: float
    voltage: float
    temperature: float
    thresholds: dict      # delay and slew thresholds, share of the supply
    waveform: edge.Edge   # the library's input edge

    def transitions(self, cell):
        """Input transition index of the cell's first delay table, s."""
        arcs = self.cells[cell].arcs
        if not arcs:
            raise PathsError(f"{self.path}: {cell} has no timing arc")
        return list(arcs[0].cell_rise.index_1)


def read_library(path):
    try:
        header = liberty.read_header(path)
        cells = liberty.read_library(path)
        waveform = liberty.read_edge(path)
    except liberty.LibertyError as error:
        raise PathsError(f"cannot read the library: {error}") from None
    if header.slew_derate != 1.0:
        raise PathsError(f"{path}: slew_derate_from_library {header.slew_derate:g} is not supported, only 1")
    thresholds = {name: value / 100.0 for name, value in header.thresholds.items()}
    for sense in EDGES:
        if (thresholds[f"slew_lower_threshold_pct_{sense}"], thresholds[f"slew_upper_threshold_pct_{sense}"]) \
                != (edge.LOWER, edge.UPPER):
            raise PathsError(f"{path}: slew thresholds of the {sense} edge are not {edge.LOWER:.0%} and "
                             f"{edge.UPPER:.0%}")
    return Library(Path(path), cells, header.time_scale, header.capacitance_scale, header.nom_voltage,
                   header.nom_temperature, thresholds, waveform)


# PATH NETLISTS

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict            # pin to net


@dataclass
class PathCase:
    name: str
    netlist: Path
    top: str
    input: str
    output: str
    instances: list
    loads: dict           # net to F
    transition_scale: float   # input transition over the first cell's smallest index transition

    @property
    def cells(self):
        return sorted({instance.cell for instance in self.instances})

    def on_path(self, outputs):
        """Names of the instances that the input reaches and that reach the output; `outputs` gives each
        instance's output pin by instance name. Side loads, and whatever they drive, are off the path."""
        driven = {instance.name: instance.pins[outputs[instance.name]] for instance in self.instances}
        reads = {instance.name: {net for pin, net in instance.pins.items() if pin != outputs[instance.name]}
                 for instance in self.instances}

        forward, nets = set(), {self.input}
        while grown := {name for name in reads if name not in forward and reads[name] & nets}:
            forward |= grown
            nets |= {driven[name] for name in grown}

        backward, nets = set(), {self.output}
        while grown := {name for name in driven if name not in backward and driven[name] in nets}:
            backward |= grown
            nets |= set().union(*(reads[name] for name in grown))
        return sorted(forward & backward)


STATEMENT_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
MODULE = re.compile(r"module\s+(\w+)\s*\(([^)]*)\)$", re.DOTALL)
DECLARATION = re.compile(r"(input|output|wire)\s+([\w\s,]+)$")
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


def read_netlist(path):
    """A flat structural Verilog module of cell instances with named connections."""
    text = STATEMENT_COMMENT.sub(" ", Path(path).read_text())
    top, ports, instances, declared = None, [], [], set()
    for statement in (part.strip() for part in text.split(";")):
        statement = re.sub(r"^endmodule\b", "", statement).strip()
        if not statement:
            continue
        if match := MODULE.match(statement):
            top, ports = match.group(1), [port.strip() for port in match.group(2).split(",")]
        elif match := DECLARATION.match(statement):
            declared.update(net.strip() for net in match.group(2).split(","))
        elif match := INSTANCE.match(statement):
            connections = dict(CONNECTION.findall(match.group(3)))
            leftover = CONNECTION.sub("", match.group(3)).replace(",", "").strip()
            if leftover or not connections:
                raise PathsError(f"{path}: cannot read the connections of {match.group(2)}")
            instances.append(Instance(match.group(1), match.group(2), connections))
        else:
            raise PathsError(f"{path}: cannot read {statement.splitlines()[0]!r}")
    if top is None or not instances:
        raise PathsError(f"{path}: no module with cell instances")
    for instance in instances:
        for net in instance.pins.values():
            if net not in declared:
                raise PathsError(f"{path}: net {net} of {instance.name} is not declared")
            if net.lower() in ("vdd", "vss", "0"):
                raise PathsError(f"{path}: net {net} clashes with a supply node of the deck")
    return top, ports, instances


def read_case(netlist_path):
    netlist_path = Path(netlist_path)
    load_path = netlist_path.with_suffix(".json")
    if not load_path.is_file():
        raise PathsError(f"{netlist_path} has no load file {load_path.name} beside it")
    top, ports, instances = read_netlist(netlist_path)
    try:
        setup = json.loads(load_path.read_text())
        case = PathCase(netlist_path.stem, netlist_path, top, setup["input"], setup["output"], instances,
                        {net: float(value) * 1e-15 for net, value in setup["loads_ff"].items()},
                        float(setup["transition_over_smallest"]))
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PathsError(f"cannot read {load_path}: {error!r}") from None
    for port in (case.input, case.output):
        if port not in ports:
            raise PathsError(f"{load_path}: {port} is not a port of {top}")
    nets = {net for instance in instances for net in instance.pins.values()}
    for net in case.loads:
        if net not in nets:
            raise PathsError(f"{load_path}: load on {net}, which no instance connects")
    return case


def cases(folder=CASES):
    found = [read_case(path) for path in sorted(Path(folder).glob("paths_*.v"))]
    if not found:
        raise PathsError(f"no path netlists paths_*.v in {folder}")
    return found


# ROWS

@dataclass
class Row:
    """A chain that read past the bound once, timed at its corner at one index transition of its first cell
    whenever the gate runs there."""
    case: str
    corner: str
    index: int            # counted from one
    found: str            # what was measured when the row was written


def read_rows(path=ROWS, known=None):
    """The rows of a TOML file of [[row]] tables; `known` names the cases that a row may name."""
    try:
        data = tomllib.loads(Path(path).read_text())
        found = [Row(str(item["case"]), str(item["corner"]), item["index"], str(item["found"]))
                 for item in data["row"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PathsError(f"cannot read the rows {path}: {error!r}") from None
    if set(data) != {"row"} or any(set(item) != {"case", "corner", "index", "found"} for item in data["row"]):
        raise PathsError(f"{path}: a row takes case, corner, index and found, and the file only [[row]] tables")
    for row in found:
        if type(row.index) is not int or row.index < 1:
            raise PathsError(f"{path}: row {row.case} {row.corner} has index {row.index!r}, not a whole number from one")
        if known is not None and row.case not in known:
            raise PathsError(f"{path}: row names {row.case}, which is not among the cases")
        kit.corner(row.corner)
    return found


# COMPARISON

def compare(sta, ngspice, bound=BOUND):
    """Relative error of the OpenSTA delay against ngspice, and whether it is within the bound."""
    if not ngspice > 0:
        raise PathsError(f"ngspice path delay {ngspice} s is not positive, so no relative error can be taken")
    error = (sta - ngspice) / ngspice
    return error, abs(error) <= bound


def missing_row(cell, corner_name):
    return f"sg13g2:liberty:{cell}/{corner_name}/present"


def pin_loaded(case, outputs, inputs):
    """Whether a stage of the path drives the input pin of a cell; `outputs` and `inputs` name each instance's
    output and input pin by instance name."""
    chain = set(case.on_path(outputs))
    driven = {instance.pins[outputs[instance.name]] for instance in case.instances if instance.name in chain}
    return any(instance.pins[inputs[instance.name]] in driven for instance in case.instances)


def path_bound(case, library):
    """The bound of the case's path: PIN_LOADED_BOUND where a stage drives a cell's input pin, else BOUND."""
    outputs = {instance.name: library.cells[instance.cell].output_pin for instance in case.instances}
    inputs = {instance.name: library.cells[instance.cell].input_pin for instance in case.instances}
    return PIN_LOADED_BOUND if pin_loaded(case, outputs, inputs) else BOUND


# OPENSTA

@dataclass
class StaPath:
    edge: str             # input edge
    output_edge: str
    delay: float          # s
    pins: list


def _tcl_word(value):
    text = str(value)
    if any(character in text for character in "{}\\") or not text:
        raise PathsError(f"cannot pass {text!r} to Tcl")
    return "{" + text + "}"


def parse_sta(log, case, outputs):
    """Net loads and the two paths from the 'niscale' lines of an OpenSTA log; `outputs` names each instance's
    output pin."""
    problems = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(Error|Warning)\b", line) or line.startswith("niscale error")]
    if problems:
        raise PathsError(f"OpenSTA on {case.name}: " + "; ".join(problems[:5]))
    nets, timed, done = {}, {}, False
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "niscale":
            continue
        try:
            if words[1] == "net" and len(words) == 6:
                nets[words[2]] = tuple(float(word) for word in words[3:6])
            elif words[1] == "path" and words[2] in EDGES and len(words) > 7:
                start, end = float(words[5]), float(words[6])
                timed[words[2]] = (words[3], words[4], end - start, words[7:])
            elif words == ["niscale", "done"]:
                done = True
            else:
                raise ValueError(line)
        except (ValueError, IndexError):
            raise PathsError(f"unparsable OpenSTA report line for {case.name}: {line!r}") from None
    if not done or set(timed) != set(EDGES):
        raise PathsError(f"unparsable OpenSTA report for {case.name}: "
                         f"{'no end line' if not done else 'paths for ' + ', '.join(sorted(timed)) + ' only'}")

    # set_load must be all the wire that OpenSTA sees, with no wire load model on top
    for net in {net for instance in case.instances for net in instance.pins.values()}:
        if net not in nets:
            raise PathsError(f"OpenSTA reported no load for net {net} of {case.name}")
        wanted = case.loads.get(net, 0.0)
        if abs(nets[net][1] - wanted) > 1e-3 * wanted + 1e-19:
            raise PathsError(f"{case.name}: OpenSTA sees {nets[net][1]:.4g} F of wire on {net}, not {wanted:.4g} F")

    paths = {}
    for edge, (start_mark, end_mark, delay, pins) in timed.items():
        if start_mark != MARK[edge] or pins[0] != case.input or pins[-1] != case.output:
            raise PathsError(f"OpenSTA timed {start_mark} {pins[0]} to {pins[-1]} for the {edge} path of {case.name}")
        on_path = [pin.split("/")[0] for pin in pins[1:-1]]
        if sorted(set(on_path)) != case.on_path(outputs):
            raise PathsError(f"OpenSTA's {edge} path of {case.name} passes {', '.join(pins)}")
        paths[edge] = StaPath(edge, "rise" if end_mark == "^" else "fall", delay, pins)
    return paths


def sta_variables(library, case, transition):
    """The Tcl lines that hand a case, its loads and its input transition to an OpenSTA script."""
    loads = " ".join(f"{{{net} {load / library.capacitance_unit:.6g}}}" for net, load in case.loads.items())
    return [
        f"set library {_tcl_word(library.path.resolve())}",
        f"set netlist {_tcl_word(case.netlist.resolve())}",
        f"set top {case.top}",
        f"set input {case.input}",
        f"set output {case.output}",
        f"set transition {transition / library.time_unit:.6g}",
        f"set loads {{{loads}}}",
    ]


def time_with_sta(library, case, transition):
    if shutil.which(STA) is None:
        raise PathsError(f"OpenSTA ({STA}) is not on PATH")
    driver = "\n".join(sta_variables(library, case, transition) + [f"source {_tcl_word(TCL)}"]) + "\n"
    with tempfile.TemporaryDirectory(prefix="niscale-paths-") as folder:
        script = Path(folder) / "driver.tcl"
        script.write_text(driver)
        process = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                 capture_output=True, text=True)
    log = process.stdout + process.stderr
    if process.returncode != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise PathsError(f"OpenSTA exited with {process.returncode} on {case.name}\n{tail}")
    outputs = {instance.name: library.cells[instance.cell].output_pin for instance in case.instances}
    return parse_sta(log, case, outputs)


# NGSPICE

@lru_cache(maxsize=None)
def kit_ports(cell):
    for line in kit.cell_spice().read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return tuple(words[2:])
    raise PathsError(f"cell {cell} is not in the kit's SPICE netlist")


def path_deck(case, corner, library, transition, span, caps, steps=STEPS):
    """One run per input edge, each the library's input edge with the transition as its 20 % to 80 % time,
    from the DC operating point with the input at rest and with the cap of its own edge (path_cap)."""
    thresholds = library.thresholds
    waveform = library.waveform
    length = waveform.duration * transition
    vdd = corner.vdd
    begin = LEAD * transition
    end = begin + length + span
    rising = measure.edge_wave(begin, transition, 0.0, vdd, steps, waveform)
    falling = measure.edge_wave(begin, transition, vdd, 0.0, steps, waveform)

    lines = [f"* paths {case.name} {corner.name}", spice.models(corner.section), f".include {kit.cell_spice()}",
             f".temp {corner.temp:g}", ".options reltol=1e-4", "",
             f"vsupply vdd 0 {vdd:g}", "vground vss 0 0",
             f"vinput {case.input} 0 pwl({measure.pwl(rising)})"]
    for instance in case.instances:
        nodes = []
        for port in kit_ports(instance.cell):
            if port in ("VDD", "VSS"):
                nodes.append(port.lower())
            elif port in instance.pins:
                nodes.append(instance.pins[port])
            else:
                raise PathsError(f"{case.name}: pin {port} of {instance.name} is not connected")
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    for net, load in case.loads.items():
        lines.append(f"cload_{net} {net} 0 {load:.6e}")

    # One threshold serves both directions, so a crossing is found without knowing its sense.
    input_level = thresholds["input_threshold_pct_rise"] * vdd
    output_level = thresholds["output_threshold_pct_rise"] * vdd
    lines += ["", ".control", "set num_threads=1"]
    for edge in EDGES:
        cap = caps[edge]
        if edge == "fall":
            lines.append(f"alter @vinput[pwl] = [ {measure.pwl(falling)} ]")
        lines += [f"tran {min(transition / steps, cap):.4e} {end + 4 * cap:.12e} 0 {cap:.4e}",
                  f"meas tran input_{edge} when v({case.input})={input_level:.6g} {edge}=1",
                  f"meas tran output_{edge} when v({case.output})={output_level:.6g} td={begin:.6e} cross=1"]
        if edge == "rise":
            lines.append(f"meas tran level_start find v({case.output}) at={begin:.6e}")
        lines.append(f"meas tran level_{edge} find v({case.output}) at={end:.6e}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_edges(case, cells, edge):
    """The edge on each net that the path's input edge drives."""
    found = {case.input: edge}
    pending = list(case.instances)
    while pending:
        ready = [instance for instance in pending if instance.pins[cells[instance.cell].inputs[0]] in found]
        if not ready:
            break
        for instance in ready:
            cell = cells[instance.cell]
            driven = found[instance.pins[cell.inputs[0]]]
            flipped = {"rise": "fall", "fall": "rise"}[driven]
            found[instance.pins[cell.outputs[0]]] = flipped if measure.inverting(cell) else driven
            pending.remove(instance)
    return found


def path_cap(case, corner, steps=STEPS):
    """tmax of each input edge's run: the shortest expected output transition of any instance on the path in that
    run over the step count, by input edge.

    The load of a net is its wire load plus the input capacitance of the cells it drives.
    """
    cells = {name: netlist.read_cell(name) for name in case.cells}
    drives = {name: measure.cell_drive(cell, corner, "kit") for name, cell in cells.items()}
    loads = dict(case.loads)
    for instance in case.instances:
        net = instance.pins[cells[instance.cell].inputs[0]]
        loads[net] = loads.get(net, 0.0) + drives[instance.cell].input
    # Side loads switch into their own junction alone, so they would set a far finer cap than the path needs.
    outputs = {instance.name: cells[instance.cell].outputs[0] for instance in case.instances}
    chain = set(case.on_path(outputs))
    caps = {}
    for edge in EDGES:
        edges = stage_edges(case, cells, edge)
        transitions = []
        for instance in case.instances:
            if instance.name not in chain:
                continue
            drive = drives[instance.cell]
            net = instance.pins[cells[instance.cell].outputs[0]]
            if net not in edges:
                raise PathsError(f"{case.name}: {instance.name} is on the path but not driven from {case.input}")
            transitions.append(measure.expected_transition(drive.output, loads.get(net, 0.0), corner.vdd,
                                                          drive.currents[edges[net]]))
            if drive.lag:
                transitions.append(drive.lag[edges[net]])
        caps[edge] = measure.step_cap(transitions, steps)
    return caps


def simulate(case, corner, library, transition, span, caps):
    """ngspice delays of both input edges by the library's thresholds, and the output edges they give."""
    thresholds = library.thresholds
    for kind in ("input", "output"):
        if thresholds[f"{kind}_threshold_pct_rise"] != thresholds[f"{kind}_threshold_pct_fall"]:
            raise PathsError(f"{library.path}: {kind} thresholds differ by edge, which the path deck does not support")
    deck = path_deck(case, corner, library, transition, span, caps)
    values = spice.run(deck, expect=["input_rise", "input_fall", "output_rise", "output_fall",
                                     "level_start", "level_rise", "level_fall"]).values

    vdd = corner.vdd
    start, risen, fallen = (values[name] for name in ("level_start", "level_rise", "level_fall"))
    high = [level > vdd / 2 for level in (start, risen, fallen)]
    settled = all(abs(level - vdd * side) <= RAIL * vdd for level, side in zip((start, risen, fallen), high))
    if not settled or high[0] == high[1] or high[0] != high[2]:
        raise PathsError(f"{case.name} at {corner.name}: the output did not settle and switch in the window "
                         f"({start:.3g} V, {risen:.3g} V, {fallen:.3g} V), which was sized from OpenSTA's delay")
    output_edges = {"rise": "rise" if high[1] else "fall", "fall": "fall" if high[1] else "rise"}
    return {edge: values[f"output_{edge}"] - values[f"input_{edge}"] for edge in EDGES}, output_edges


# CHECK

@dataclass
class EdgeResult:
    edge: str             # input edge
    sta: float            # s
    ngspice: float        # s
    error: float
    passed: bool


@dataclass
class PathResult:
    name: str
    cells: list
    timed: bool
    transition: float = 0.0
    label: str = ""       # which input transition (input_transitions)
    bound: float = BOUND  # path_bound
    edges: list = field(default_factory=list)
    missing: list = field(default_factory=list)     # pending rows that name the missing cells
    unlisted: list = field(default_factory=list)    # of those, the rows the list lacks
    problem: str = ""
    past: list = field(default_factory=list)        # the library's limits that the path would cross
    outside: list = field(default_factory=list)     # cells not among those this run was asked to check
    listed: list = field(default_factory=list)      # pending rows that leave a cell of a timed miss out here

    @property
    def passed(self):
        if not self.timed:
            return not self.unlisted
        if self.problem or len(self.edges) != len(EDGES):
            return False
        return all(edge.passed for edge in self.edges) or bool(self.listed)


def verdict(path, edge):
    if edge.passed:
        return "pass"
    return f"FAIL, listed ({', '.join(path.listed)})" if path.listed else "FAIL"


def seconds(value):
    for scale, unit in ((1e-12, "ps"), (1e-9, "ns"), (1e-6, "us")):
        if abs(value) < 1000 * scale:
            return f"{value / scale:8.2f} {unit}"
    return f"{value * 1e3:8.2f} ms"


@dataclass
class Report:
    library: Path
    corner: str
    paths: list
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and all(path.passed for path in self.paths)

    def text(self):
        lines = [f"timed paths at {self.corner}, {self.library}, bound {BOUND:.0%}, {PIN_LOADED_BOUND:.0%} where a "
                 "stage drives a cell's input pin"]
        for path in self.paths:
            if path.timed:
                for edge in path.edges:
                    lines.append(f"  {path.name:24} {path.label:6} {seconds(path.transition)}  {edge.edge:4} input  "
                                 f"OpenSTA {seconds(edge.sta)}  ngspice {seconds(edge.ngspice)}  "
                                 f"{edge.error:+7.1%} of {path.bound:.0%}  {verdict(path, edge)}")
                if path.problem:
                    lines.append(f"  {path.name:24} {path.label:6} FAIL {path.problem}")
            else:
                for row in path.missing:
                    state = "not on the list" if row in path.unlisted else "listed"
                    lines.append(f"  {path.name:24} not timed, {row} ({state})")
                for reason in path.past:
                    at = f" {path.label}" if path.label else ""
                    lines.append(f"  {path.name:24}{at} not timed, past the library's limits: {reason}")
                for cell in path.outside:
                    lines.append(f"  {path.name:24} not timed, {cell} is not among the cells checked here")
        lines += [f"  FAIL {problem}" for problem in self.problems]
        lines.append("PASS" if self.passed else "FAIL")
        return "\n".join(lines)


def input_transition(case, library):
    """The case's input transition: its multiple of the first cell's smallest index transition."""
    return case.transition_scale * library.transitions(case.instances[0].cell)[0]


def index_transitions(case, library):
    """(number, s) of each index transition of the case's first cell within that cell's max_transition, numbered
    from one along the whole index."""
    first = case.instances[0].cell
    limit = library.cells[first].max_transition
    allowed = [(number, transition) for number, transition in enumerate(library.transitions(first), 1)
               if transition <= limit * (1 + 1e-9)]
    if not allowed:
        raise PathsError(f"{library.path}: {first} has no index transition within its max_transition "
                         f"{limit:.4g} s")
    return allowed


def input_transitions(case, library, pick="every", rows=()):
    """(label, s) of each input transition at which the case is timed.

    "every": its own ("case") and every index transition of its first cell within max_transition ("i1", "i2" and
    so on, by index number). "picked": its own and the first, the middle and the last of those. "rows": only the
    index transitions that the rows of this case and corner name (Row). The rows' transitions are added to the
    others, and a transition that two labels share is timed once, under both.
    """
    if pick not in PICKS:
        raise PathsError(f"unknown choice of input transitions {pick!r}, not one of {', '.join(PICKS)}")
    allowed = index_transitions(case, library)
    index = library.transitions(case.instances[0].cell)
    wanted = []
    if pick != "rows":
        wanted.append(("case", input_transition(case, library)))
        chosen = allowed if pick == "every" else [allowed[0], allowed[len(allowed) // 2], allowed[-1]]
        wanted += [(f"i{number}", transition) for number, transition in chosen]
    numbers = [number for number, _ in allowed]
    for row in rows:
        if row.index not in numbers:
            raise PathsError(f"row {row.case} {row.corner}: index transition {row.index} is not among those of "
                             f"{case.instances[0].cell} within its max_transition, {numbers[0]} to {numbers[-1]}")
        wanted.append((f"i{row.index}", index[row.index - 1]))

    picked = {}
    for label, transition in wanted:
        same = next((known for known in picked if abs(known - transition) <= 1e-9 * transition), transition)
        if label not in picked.setdefault(same, []):
            picked[same].append(label)
    return [("/".join(labels), transition) for transition, labels in picked.items()]


def transition_past(case, library, transition):
    """Text when the input transition lies outside the first cell's index or past its max_transition, else None."""
    first = case.instances[0].cell
    transitions = library.transitions(first)
    limit = min(transitions[-1], library.cells[first].max_transition)
    if transitions[0] * (1 - 1e-9) <= transition <= limit * (1 + 1e-9):
        return None
    return f"input transition {transition:.4g} s outside {first}'s {transitions[0]:.4g} to {limit:.4g} s"


def load_past(case, library):
    """A line of text for each net whose load, its wire load plus the input capacitance of the cells it drives,
    lies past the driving cell's max_capacitance."""
    found = []
    for instance in case.instances:
        cell = library.cells[instance.cell]
        net = instance.pins[cell.output_pin]
        load = case.loads.get(net, 0.0) + sum(library.cells[other.cell].input_capacitance
                                              for other in case.instances
                                              if other.pins.get(library.cells[other.cell].input_pin) == net)
        if load > cell.max_capacitance:
            found.append(f"{instance.name} drives {load * 1e15:.4g} fF on {net}, past {instance.cell}'s "
                         f"max_capacitance {cell.max_capacitance * 1e15:.4g} fF")
    return found


def _corner(corner):
    return corner if isinstance(corner, kit.Corner) else kit.corner(corner)


def time_path(case, corner, library, transition, label=""):
    """A case that lies within the library's limits (load_past, transition_past) at this input transition, timed
    by OpenSTA and by ngspice."""
    timed = time_with_sta(library, case, transition)

    longest = max(path.delay for path in timed.values())
    if not longest > 0:
        raise PathsError(f"OpenSTA gives {case.name} a path delay of {longest} s")
    delays, output_edges = simulate(case, corner, library, transition, SETTLE * longest, path_cap(case, corner))

    result = PathResult(case.name, case.cells, True, transition, label, bound=path_bound(case, library))
    for edge in EDGES:
        if timed[edge].output_edge != output_edges[edge]:
            result.problem = (f"OpenSTA's output edge for the {edge} input is {timed[edge].output_edge}, "
                              f"ngspice's is {output_edges[edge]}")
        error, passed = compare(timed[edge].delay, delays[edge], result.bound)
        result.edges.append(EdgeResult(edge, timed[edge].delay, delays[edge], error, passed))
    return result


def check(library_path, corner, pending_path=PENDING, folder=CASES, cells=None, pick="every", rows=()):
    """Time every path of the folder whose cells the library holds against ngspice, at each of its input
    transitions (input_transitions, by `pick`, with the rows of this corner).

    A path with a cell that the library lacks needs that cell's list row, unless `cells` (the cells that
    this run builds and checks, as for the CI sample) leaves the cell out. With `pick` "rows", only the cases
    that the rows name are timed, and a row's cell outside `cells` fails."""
    corner = _corner(corner)
    library = read_library(library_path)
    if abs(library.voltage - corner.vdd) > 1e-6 or abs(library.temperature - corner.temp) > 1e-6:
        raise PathsError(f"{library_path} is written for {library.voltage:g} V and {library.temperature:g} C, "
                         f"not for {corner.name}")
    pending_path = Path(pending_path)
    if not pending_path.is_file():
        raise PathsError(f"no pending list {pending_path}")
    listed = [row.key for row in pending.read_rows(pending_path)]
    here = [row for row in rows if row.corner == corner.name]

    report = Report(Path(library_path), corner.name, [])
    for case in cases(folder):
        own_rows = [row for row in here if row.case == case.name]
        if pick == "rows" and not own_rows:
            continue
        absent = [cell for cell in case.cells if cell not in library.cells]
        outside = [cell for cell in absent if cells is not None and cell not in cells]
        if outside:
            report.paths.append(PathResult(case.name, case.cells, False, outside=outside))
            if own_rows and pick == "rows":
                report.problems.append(f"{case.name} has a row at {corner.name}, but this run does not build "
                                       f"{', '.join(outside)}")
            continue
        if absent:
            rows_missing = [missing_row(cell, corner.name) for cell in absent]
            unlisted = [row for row in rows_missing if not any(pending.matches(key, row) for key in listed)]
            report.paths.append(PathResult(case.name, case.cells, False, missing=rows_missing, unlisted=unlisted))
            continue
        loads = load_past(case, library)
        if loads:
            report.paths.append(PathResult(case.name, case.cells, False, past=loads))
            continue
        for label, transition in input_transitions(case, library, pick, own_rows):
            outside = transition_past(case, library, transition)
            if outside:
                report.paths.append(PathResult(case.name, case.cells, False, transition, label, past=[outside]))
            else:
                result = time_path(case, corner, library, transition, label)
                if not all(edge.passed for edge in result.edges):
                    # by exact key, as the flow leaves a cell out: a wildcard row names work not yet done
                    result.listed = [row for row in (missing_row(cell, corner.name) for cell in case.cells)
                                     if row in listed]
                report.paths.append(result)

    if pick == "rows":
        if not here:
            report.problems.append(f"no row at {corner.name}")
    elif not any(path.timed for path in report.paths):
        report.problems.append(f"no path at {corner.name} is built from cells that the library holds")
    return report


def row_vars(rows, folder=CASES):
    """Shell assignments of the rows' corners and the cells of their cases, for make path-rows."""
    if not rows:
        raise PathsError("no rows")
    named = {case.name: case for case in cases(folder)}
    corners = list(dict.fromkeys(row.corner for row in rows))
    cells = sorted({cell for row in rows for cell in named[row.case].cells})
    return f'ROW_CORNERS="{" ".join(corners)}" ROW_CELLS="{" ".join(cells)}"'


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m niscale.checks.paths")
    parser.add_argument("--lib", help="Liberty file of one corner")
    parser.add_argument("--corner")
    parser.add_argument("--row-vars", action="store_true", help="print the rows' corners and cells for make and stop")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--cell", action="append", help="a cell this run checks; a path with another, absent "
                        "from the library, is not timed (default: every cell, so an absent one needs its row)")
    parser.add_argument("--transitions", choices=PICKS, default="every",
                        help="every index transition of each path's first cell, the first, middle and last "
                        "(picked), or the rows' alone; the rows of the corner are timed in each case")
    parser.add_argument("--rows", default=str(ROWS))
    arguments = parser.parse_args(argv)
    if not arguments.row_vars and not (arguments.lib and arguments.corner):
        parser.error("--lib and --corner are needed unless --row-vars is given")
    try:
        rows = read_rows(arguments.rows, {case.name for case in cases(arguments.cases)})
        if arguments.row_vars:
            print(row_vars(rows, arguments.cases))
            return 0
        report = check(arguments.lib, arguments.corner, arguments.pending, arguments.cases, arguments.cell,
                       arguments.transitions, rows)
    except (PathsError, spice.SpiceError, kit.KitError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"timed paths at {arguments.corner}: FAIL\n{error}")
        return 1
    text = report.text()
    out = kit.ROOT / "build" / "checks"
    out.mkdir(parents=True, exist_ok=True)
    stem = f"paths_rows_{report.corner}" if arguments.transitions == "rows" else f"paths_{report.corner}"
    (out / f"{stem}.txt").write_text(text + "\n")
    summary = {"corner": report.corner, "library": str(report.library), "bound": BOUND,
               "pin_loaded_bound": PIN_LOADED_BOUND,
               "transitions": arguments.transitions, "passed": report.passed,
               "paths": [{"name": path.name, "timed": path.timed, "transition_s": path.transition,
                          "label": path.label, "bound": path.bound, "listed": path.listed,
                          "missing": path.missing, "past": path.past, "outside": path.outside,
                          "problem": path.problem,
                          "edges": [{"edge": edge.edge, "sta_s": edge.sta, "ngspice_s": edge.ngspice,
                                     "error": edge.error, "passed": edge.passed} for edge in path.edges]}
                         for path in report.paths]}
    (out / f"{stem}.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(text)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
