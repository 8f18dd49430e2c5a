import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, liberty
from . import pending

SCRIPT = kit.ROOT / "yosys" / "map.tcl"
DESIGN = kit.ROOT / "yosys" / "design.v"
BUFFERS = kit.ROOT / "yosys" / "buffers.v"     # mapped instead when the inverter is left out and listed
PENDING = kit.ROOT / "signoff" / "pending"
TCL = kit.ROOT / "sta" / "mapping.tcl"
BUILD = kit.ROOT / "build" / "mapping"
TOP = "niscale_design"
INVERTER = "sg13g2_inv_1"
INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8")   # smallest first
BUFFER_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4")                               # smallest first
YOSYS = "yosys"
STA = "sta"
LOG_LINES = 20


class MappingError(Exception):
    pass


@dataclass
class Report:
    library: Path
    corner: str
    netlist: Path
    design: Path = DESIGN
    cells: Counter = field(default_factory=Counter)    # cell type to count in the mapped netlist
    outputs: dict = field(default_factory=dict)        # output port to paths OpenSTA finds
    problems: list = field(default_factory=list)
    missing: str = ""          # pending row that names the absent inverter
    unlisted: bool = False     # the list lacks that row
    inverter: str = ""         # the cell that inversions map onto

    @property
    def passed(self):
        return not self.problems and bool(self.cells) and bool(self.outputs)

    def text(self):
        design = self.design.relative_to(kit.ROOT) if self.design.is_relative_to(kit.ROOT) else self.design
        lines = [f"mapping of {design} onto {self.library} at {self.corner}"]
        if self.missing:
            state = "not on the list" if self.unlisted else "listed"
            if self.inverter:
                lines.append(f"  {INVERTER} absent, inversions mapped onto {self.inverter}, {self.missing} ({state})")
            else:
                lines.append(f"  inversions not mapped, {self.missing} ({state})")
        if self.cells:
            lines.append("  cells   " + ", ".join(f"{count} {name}" for name, count in sorted(self.cells.items())))
        if self.outputs:
            lines.append("  outputs " + ", ".join(f"{port} ({count} path{'s' * (count != 1)})"
                                                   for port, count in self.outputs.items()))
        lines += [f"  FAIL {problem}" for problem in self.problems]
        lines.append("PASS" if self.passed else "FAIL")
        return "\n".join(lines)


def read_library(path):
    """Cell names and the nominal supply and temperature of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"no library file {path}")
    try:
        library = liberty.parse(path)
    except liberty.LibertyError as error:
        raise MappingError(f"cannot parse the library: {error}") from None
    nominal = []
    for name in ("nom_voltage", "nom_temperature"):
        values = library.get_attributes(name)
        try:
            if len(values) != 1:
                raise ValueError(name)
            nominal.append(float(str(values[0]).strip('"')))
        except ValueError:
            raise MappingError(f"{path}: cannot read {name}") from None
    cells = {str(group.args[0]).strip('"') for group in library.get_groups("cell") if group.args}
    return cells, *nominal


def read_corner(name, voltage, temperature, path):
    try:
        corner = kit.corner(name)
    except kit.KitError as error:
        raise MappingError(str(error)) from None
    if abs(voltage - corner.vdd) > 1e-6 or abs(temperature - corner.temp) > 1e-6:
        raise MappingError(f"{path} is written for {voltage:g} V and {temperature:g} C, not for {corner.name}")
    return corner


def listed_keys(path):
    path = Path(path)
    try:
        rows = pending.read_rows(path)
    except pending.PendingError as error:
        raise MappingError(str(error)) from None
    except ValueError as error:
        raise MappingError(f"cannot read the pending list {path}: {error}") from None
    for row in rows:
        if row.problems:
            raise MappingError(f"{path} line {row.line}: {row.problems[0]}")
    return [row.key for row in rows]


def missing_row(cell, corner_name):
    return f"sg13g2:liberty:{cell}/{corner_name}/present"


def _tail(text):
    return "\n".join(text.splitlines()[-LOG_LINES:])


def _tool(name):
    if shutil.which(name) is None:
        raise MappingError(f"{name} is not on PATH")


def map_design(library, mapped, inverter, buffer, design=DESIGN):
    """Run yosys/map.tcl on the design with the inverter and the buffer that it maps onto (None for neither);
    return the problems it reports."""
    environment = dict(os.environ, NISCALE_LIBERTY=str(library), NISCALE_MAPPED=str(mapped),
                       NISCALE_DESIGN=str(design))
    for name, cell in (("NISCALE_INVERTER", inverter), ("NISCALE_BUFFER", buffer)):
        environment.pop(name, None)
        if cell:
            environment[name] = cell
    process = subprocess.run([YOSYS, "-q", "-c", str(SCRIPT), "-l", str(mapped.with_suffix(".log"))],
                             cwd=mapped.parent, env=environment, capture_output=True, text=True)
    log = process.stdout + process.stderr
    errors = [line.strip() for line in log.splitlines() if line.startswith("ERROR")]
    if process.returncode != 0 or errors:
        return [f"yosys exited with {process.returncode}: " + ("; ".join(dict.fromkeys(errors)) or _tail(log))]
    if not mapped.is_file():
        return ["yosys wrote no mapped netlist"]
    return []


def read_back(library, mapped, report):
    """Link the mapped netlist in OpenSTA and find a path to every output."""
    driver = "\n".join([f"set library {{{library}}}", f"set netlist {{{mapped}}}", f"set top {TOP}",
                        f"source {{{TCL}}}"]) + "\n"
    script = mapped.with_name("read_back.tcl")
    script.write_text(driver)
    process = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(script)], cwd=mapped.parent,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    warnings = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(Error|Warning)\b", line) or line.startswith("niscale error")]
    if process.returncode != 0 or warnings:
        report.problems.append(f"OpenSTA does not read the mapped netlist back: "
                               + ("; ".join(warnings[:5]) or _tail(log)))
        return
    done = False
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "niscale":
            continue
        if words[1:2] == ["cell"] and len(words) == 4:
            report.cells[words[3]] += 1
        elif words[1:2] == ["output"] and len(words) == 4 and words[3].isdigit():
            report.outputs[words[2]] = int(words[3])
        elif words == ["niscale", "done"]:
            done = True
        else:
            report.problems.append(f"unparsable OpenSTA report line {line!r}")
    if not done:
        report.problems.append("OpenSTA's report ends early:\n" + _tail(log))
    for port, count in report.outputs.items():
        if count < 1:
            report.problems.append(f"OpenSTA finds no path to output {port}")


def check(library_path, corner, pending_path=PENDING, folder=None):
    """Map yosys/design.v onto the library's smallest inverter and buffer and read the result back in OpenSTA.

    A library without inv_1 needs that cell's list row. Inversions then map onto the next inverter it holds,
    and with no inverter yosys/buffers.v is mapped onto the buffer instead."""
    library = Path(library_path).resolve()
    cells, voltage, temperature = read_library(library)
    corner = read_corner(corner, voltage, temperature, library)
    listed = listed_keys(pending_path)
    _tool(YOSYS)
    _tool(STA)
    folder = Path(folder) if folder is not None else BUILD / library.stem
    folder.mkdir(parents=True, exist_ok=True)
    report = Report(library, corner.name, folder / "mapped.v")
    report.netlist.unlink(missing_ok=True)
    inverter = next((cell for cell in INVERTERS if cell in cells), None)
    buffer = next((cell for cell in BUFFER_CELLS if cell in cells), None)
    report.inverter = inverter or ""

    # LEFT-OUT INVERTER
    if INVERTER not in cells:
        report.missing = missing_row(INVERTER, corner.name)
        report.unlisted = not any(pending.matches(key, report.missing) for key in listed)
        if report.unlisted:
            report.problems.append(f"the library holds no {INVERTER}, the cell that inversions map onto, "
                                   f"and {pending_path} has no row {report.missing}")
    if inverter is None:
        report.design = BUFFERS
        if buffer is None:
            report.problems.append("the library holds no inverter and no buffer, so nothing can be mapped")
    if report.problems:
        return report

    report.problems += map_design(library, report.netlist, inverter, buffer, report.design)
    if report.problems:
        return report

    read_back(library, report.netlist, report)
    unknown = sorted(set(report.cells) - cells)
    if unknown:
        report.problems.append(f"the mapped netlist uses cells the library lacks: {', '.join(unknown)}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m niscale.checks.mapping")
    parser.add_argument("--lib", required=True, help="Liberty file of one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--folder", help="folder for the mapped netlist and its logs (default build/mapping/LIB)")
    arguments = parser.parse_args(argv)
    try:
        report = check(arguments.lib, arguments.corner, arguments.pending, arguments.folder)
    except MappingError as error:
        print(f"mapping onto {arguments.lib} at {arguments.corner}: FAIL\n{error}")
        return 1
    print(report.text())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
