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

SCRIPT = kit.ROOT / "yosys" / "map.tcl"
TCL = kit.ROOT / "sta" / "mapping.tcl"
BUILD = kit.ROOT / "build" / "mapping"
TOP = "niscale_design"
INVERTER = "sg13g2_inv_1"
BUFFER = "sg13g2_buf_1"
YOSYS = "yosys"
STA = "sta"
LOG_LINES = 20


class MappingError(Exception):
    pass


@dataclass
class Report:
    library: Path
    netlist: Path
    cells: Counter = field(default_factory=Counter)    # cell type to count in the mapped netlist
    outputs: dict = field(default_factory=dict)        # output port to paths OpenSTA finds
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and bool(self.cells) and bool(self.outputs)

    def text(self):
        lines = [f"mapping of yosys/design.v onto {self.library}"]
        if self.cells:
            lines.append("  cells   " + ", ".join(f"{count} {name}" for name, count in sorted(self.cells.items())))
        if self.outputs:
            lines.append("  outputs " + ", ".join(f"{port} ({count} path{'s' * (count != 1)})"
                                                   for port, count in self.outputs.items()))
        lines += [f"  FAIL {problem}" for problem in self.problems]
        lines.append("PASS" if self.passed else "FAIL")
        return "\n".join(lines)


def library_cells(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"no library file {path}")
    try:
        library = liberty.parse(path)
    except liberty.LibertyError as error:
        raise MappingError(f"cannot parse the library: {error}") from None
    return {str(group.args[0]).strip('"') for group in library.get_groups("cell") if group.args}


def _tail(text):
    return "\n".join(text.splitlines()[-LOG_LINES:])


def _tool(name):
    if shutil.which(name) is None:
        raise MappingError(f"{name} is not on PATH")


def map_design(library, mapped, buffer):
    """Run yosys/map.tcl; return the problems it reports."""
    environment = dict(os.environ, NISCALE_LIBERTY=str(library), NISCALE_MAPPED=str(mapped))
    environment.pop("NISCALE_BUFFER", None)
    if buffer:
        environment["NISCALE_BUFFER"] = "1"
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


def check(library_path, folder=None):
    """Map yosys/design.v onto the library's cells and read the result back in OpenSTA."""
    library = Path(library_path).resolve()
    cells = library_cells(library)
    _tool(YOSYS)
    _tool(STA)
    folder = Path(folder) if folder is not None else BUILD / library.stem
    folder.mkdir(parents=True, exist_ok=True)
    report = Report(library, folder / "mapped.v")
    report.netlist.unlink(missing_ok=True)

    if INVERTER not in cells:
        report.problems.append(f"the library holds no {INVERTER}, the cell that inversions map onto")
        return report
    report.problems += map_design(library, report.netlist, BUFFER in cells)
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
    parser.add_argument("--folder", help="folder for the mapped netlist and its logs (default build/mapping/LIB)")
    arguments = parser.parse_args(argv)
    try:
        report = check(arguments.lib, arguments.folder)
    except MappingError as error:
        print(f"mapping onto {arguments.lib}: FAIL\n{error}")
        return 1
    print(report.text())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
