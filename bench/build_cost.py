import argparse
import functools
import json
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from niscale import flow, kit, liberty, measure, netlist, runner
from niscale.checks import fullgrid

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("niscale", "decks", "signoff")
CORNERS = ("typ_1p20V_25C", "typ_0p40V_25C", "typ_0p20V_25C")
CELL = "sg13g2_inv_1"
WORKERS = 2
GOAL = 25.0               # full characterisation over cold build, CPU s
TAIL_LINES = 30

REST = "rest (imports, the command line, exit)"


class BenchError(Exception):
    pass


@dataclass
class Run:
    wall: float           # s
    cpu: float            # s, user and system of the process and every child it waited for
    output: str


# CORES AND CHUNKS

def core_list(text):
    """Core numbers of a taskset list such as 2,3 or 2-3."""
    cores = set()
    try:
        for part in text.split(","):
            first, _, last = part.partition("-")
            cores.update(range(int(first), int(last or first) + 1))
    except ValueError:
        raise BenchError(f"--cores {text!r} is not a list of core numbers such as 2,3 or 2-3") from None
    if not cores:
        raise BenchError(f"--cores {text!r} names no core")
    return sorted(cores)


def default_cores():
    return ",".join(str(core) for core in sorted(os.sched_getaffinity(0))[:2])


def split(count, workers):
    """Strided chunks of entry numbers, one per worker, so that no chunk takes only the slowest slews."""
    if count < 1:
        raise BenchError("no entry to split")
    if workers < 1:
        raise BenchError(f"{workers} workers: at least one is needed")
    parts = min(count, workers)
    return [list(range(start, count, parts)) for start in range(parts)]


def ratio(full_cpu, build):
    if not build > 0:
        raise BenchError(f"the cold build took {build!r} s, so the ratio is undefined")
    return full_cpu / build


# WRITTEN INDEX

def written_entries(path, cell_name):
    """Every (slew, load) of the cell's written cell_rise table, slew-major, and the library's input edge."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no library at {path}")
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if cell_name not in library:
        held = ", ".join(sorted(library)) or "no cell"
        raise BenchError(f"{path} lacks {cell_name} (it holds {held})")
    arcs = library[cell_name].arcs
    if len(arcs) != 1:
        raise BenchError(f"{path}: {cell_name} has {len(arcs)} arcs, the bench covers one")
    table = arcs[0].cell_rise
    try:
        waveform = liberty.read_edge(path)
    except liberty.LibertyError as error:
        raise BenchError(f"cannot read the input edge of {path}: {error}") from None
    points = [(float(slew), float(load)) for slew in table.index_1 for load in table.index_2]
    return points, waveform


# MEASURED RUNS

def measured(command, folder, cores, what):
    """Wall and CPU time of one command pinned to `cores`, run in `folder` with only that folder on PYTHONPATH."""
    if shutil.which("taskset") is None:
        raise BenchError("taskset is not on PATH")
    environment = dict(os.environ, PYTHONPATH=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    process = subprocess.run(["taskset", "-c", cores, *command], cwd=folder, env=environment,
                             capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if process.returncode != 0:
        tail = "\n".join((process.stdout + process.stderr).splitlines()[-TAIL_LINES:])
        raise BenchError(f"{what} failed with exit {process.returncode} in {folder}:\n{tail}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(wall, cpu, process.stdout)


def cold_tree():
    """A copy of the package with no build folder, so its ngspice cache and fits start empty."""
    folder = Path(tempfile.mkdtemp(prefix="niscale-build-cost-"))
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    return folder


def own_copy():
    """Stop a child that imported niscale from anywhere but its copy, whose cache it would then use."""
    if kit.ROOT.resolve() != Path.cwd().resolve():
        raise BenchError(f"niscale was imported from {kit.ROOT}, not from the copy {Path.cwd()}")


# STEPS OF THE BUILD

def build_steps(library, cell_name, total):
    """Wall time of the build's steps as its build.json and cell record give them, and the rest of the total.

    The corner's steps come first; the cell's steps lie inside the corner's step named after the cell.
    """
    folder = Path(library).parent
    try:
        corner_steps = json.loads((folder / "build.json").read_text())["seconds"]
        cell_steps = json.loads((folder / "cells" / f"{cell_name}.json").read_text())["seconds"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{folder}: cannot read the build's step times ({error!r})") from None
    if cell_name not in corner_steps or not cell_steps:
        raise BenchError(f"{folder}: the build's step times do not name {cell_name}")
    rows = {}
    for step, seconds in corner_steps.items():
        if step == cell_name:
            rows.update({f"{cell_name}: {name}": value for name, value in cell_steps.items()})
        else:
            rows[step] = seconds
    rows[REST] = total.wall - sum(corner_steps.values())
    return rows


# FULL CHARACTERISATION

def characterise(points, waveform, corner_name, cell_name, workers):
    """Both edges at each point in ngspice of the kit netlist, one pulse_points call per worker."""
    chunks = split(len(points), workers)
    function = functools.partial(measure.pulse_points, netlist.read_cell(cell_name), kit.corner(corner_name),
                                 netlist="kit", steps=measure.STEPS, waveform=waveform)
    outcomes = runner.run_all(function, [[points[number] for number in chunk] for chunk in chunks], workers)
    try:
        results = fullgrid.gather(points, chunks, outcomes)
    except fullgrid.FullgridError as error:
        raise BenchError(f"full characterisation of {cell_name} at {corner_name}: {error}") from None
    return chunks, results


# ONE CORNER

def corner_cost(corner_name, cell_name, cores, workers):
    figures = {}
    script = str(Path(__file__).resolve())
    built = cold_tree()
    build = measured([sys.executable, "-m", "niscale", "lib", "--corner", corner_name, "--cell", cell_name], built,
                     cores, f"cold build of {cell_name} at {corner_name}")
    library = flow.library_path(kit.corner(corner_name), built / "build" / "lib")
    try:
        points, _ = written_entries(library, cell_name)
    except BenchError as error:
        raise BenchError(f"{error}\nbuild output:\n{build.output}") from None
    figures["steps"] = build_steps(library, cell_name, build)

    full = cold_tree()
    result = measured([sys.executable, script, "characterise", str(library), corner_name, cell_name, str(workers)],
                      full, cores, f"full characterisation of {cell_name} at {corner_name}")
    chunks = json.loads(result.output.strip().splitlines()[-1])["chunks"]
    if sum(chunks) != len(points):
        raise BenchError(f"{corner_name}: the full characterisation ran {sum(chunks)} entries of {len(points)}")
    shutil.rmtree(built)
    shutil.rmtree(full)
    figures.update(build=build, full=result, entries=len(points), chunks=chunks)
    return figures


# REPORT

def report(found, cell_name, cores, workers):
    corners = list(found)
    width = 44

    def line(label, values, size=16):
        return f"{label:<{width}}" + "".join(f"{value:>{size}}" for value in values)

    lines = [f"Cold build of {cell_name} against its full characterisation, taskset -c {cores}, "
             f"pool of {workers} workers", "", line("", corners)]
    rows = [
        ("cold build, wall s", lambda item: f"{item['build'].wall:.1f}"),
        ("cold build, CPU s", lambda item: f"{item['build'].cpu:.1f}"),
        ("written cell_rise entries", lambda item: f"{item['entries']}"),
        ("entries per chunk", lambda item: " + ".join(str(size) for size in item["chunks"])),
        ("full characterisation, wall s", lambda item: f"{item['full'].wall:.1f}"),
        ("full characterisation, CPU s", lambda item: f"{item['full'].cpu:.1f}"),
        ("full CPU s over cold build CPU s", lambda item: f"{ratio(item['full'].cpu, item['build'].cpu):.2f}"),
        ("full CPU s over cold build wall s", lambda item: f"{ratio(item['full'].cpu, item['build'].wall):.2f}"),
        ("goal", lambda item: f"{GOAL:g}"),
    ]
    lines += [line(label, [text(found[corner]) for corner in corners]) for label, text in rows]

    lines += ["", "Cold build by step, wall s (build.json and the cell record)", "", line("", corners)]
    steps = list(dict.fromkeys(step for corner in corners for step in found[corner]["steps"]))
    for step in steps:
        lines.append(line(step, [f"{found[corner]['steps'][step]:.2f}" if step in found[corner]["steps"] else "-"
                                 for corner in corners]))
    lines.append(line("total", [f"{found[corner]['build'].wall:.2f}" for corner in corners]))
    return "\n".join(lines)


# ENTRY POINTS

def child(argv):
    """The full characterisation, which the bench runs in a copy."""
    own_copy()
    library, corner_name, cell_name, workers = argv[1:]
    points, waveform = written_entries(library, cell_name)
    chunks, _ = characterise(points, waveform, corner_name, cell_name, int(workers))
    print(json.dumps({"chunks": [len(chunk) for chunk in chunks]}))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] == "characterise":
        try:
            return child(argv)
        except BenchError as error:
            print(f"build_cost: {error}", file=sys.stderr)
            return 2
    parser = argparse.ArgumentParser(prog="bench/build_cost.py")
    parser.add_argument("--corner", action="append", help=f"default {', '.join(CORNERS)}")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--cores", default=default_cores(), help="taskset list of the cores, default the first two")
    parser.add_argument("--workers", type=int, default=WORKERS, help="pool of the full characterisation")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        cores = core_list(args.cores)
        if args.workers < 1:
            raise BenchError(f"--workers {args.workers}: at least one worker is needed")
        found = {corner: corner_cost(corner, args.cell, args.cores, args.workers) for corner in args.corner or CORNERS}
    except BenchError as error:
        print(f"build_cost: {error}", file=sys.stderr)
        return 2
    print(report(found, args.cell, args.cores, args.workers))
    print(f"\nbench: {time.monotonic() - start:.0f} s on {len(cores)} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
