import argparse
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
CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_buf_4")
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

def written_entries(path, cell_names):
    """Every (slew, load) of each cell's written cell_rise table, slew-major, by cell, and the library's input
    edge."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no library at {path}")
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    lacking = [name for name in cell_names if name not in library]
    if lacking:
        held = ", ".join(sorted(library)) or "no cell"
        raise BenchError(f"{path} lacks {', '.join(lacking)} (it holds {held})")
    found = {}
    for name in cell_names:
        arcs = library[name].arcs
        if len(arcs) != 1:
            raise BenchError(f"{path}: {name} has {len(arcs)} arcs, the bench covers one")
        table = arcs[0].cell_rise
        found[name] = [(float(slew), float(load)) for slew in table.index_1 for load in table.index_2]
    try:
        waveform = liberty.read_edge(path)
    except liberty.LibertyError as error:
        raise BenchError(f"cannot read the input edge of {path}: {error}") from None
    return found, waveform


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

def build_steps(library, cell_names, total):
    """Wall time of the build's steps as its build.json and cell records give them, and the rest of the total.

    The corner's steps come first; each cell's steps lie inside the corner's step named after the cell.
    """
    folder = Path(library).parent
    try:
        corner_steps = json.loads((folder / "build.json").read_text())["seconds"]
        cell_steps = {name: json.loads((folder / "cells" / f"{name}.json").read_text())["seconds"]
                      for name in cell_names}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{folder}: cannot read the build's step times ({error!r})") from None
    unnamed = [name for name in cell_names if name not in corner_steps or not cell_steps[name]]
    if unnamed:
        raise BenchError(f"{folder}: the build's step times do not name {', '.join(unnamed)}")
    rows = {}
    for step, seconds in corner_steps.items():
        if step in cell_steps:
            rows.update({f"{step}: {name}": value for name, value in cell_steps[step].items()})
        else:
            rows[step] = seconds
    rows[REST] = total.wall - sum(corner_steps.values())
    return rows


# FULL CHARACTERISATION

def pulse_chunk(job):
    """One chunk's pulse results and the CPU seconds of its worker and of the ngspice run it waited for."""
    corner_name, cell_name, points, waveform = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.process_time()
    results = measure.pulse_points(netlist.read_cell(cell_name), kit.corner(corner_name), points, netlist="kit",
                                   steps=measure.STEPS, waveform=waveform)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, results


def characterise(work, waveform, corner_name, workers):
    """Both edges at each point of `work` (cell -> points) in ngspice of the kit netlist, each cell's points in
    one pulse_points call per worker, every cell on one pool."""
    jobs, spans = [], {}
    for cell_name, points in work.items():
        chunks = split(len(points), workers)
        spans[cell_name] = (len(jobs), chunks)
        jobs += [(corner_name, cell_name, [points[number] for number in chunk], waveform) for chunk in chunks]
    outcomes = runner.run_all(pulse_chunk, jobs, workers)
    found = {}
    for cell_name, (start, chunks) in spans.items():
        part = outcomes[start:start + len(chunks)]
        try:
            results = fullgrid.gather(work[cell_name], chunks,
                                      [(None if result is None else result[1], error) for result, error in part])
        except fullgrid.FullgridError as error:
            raise BenchError(f"full characterisation of {cell_name} at {corner_name}: {error}") from None
        found[cell_name] = (chunks, results, sum(result[0] for result, _ in part))
    return found


# ONE CORNER

def corner_cost(corner_name, cell_names, cores, workers, keep=None):
    figures = {}
    script = str(Path(__file__).resolve())
    built = cold_tree()
    cell_args = [argument for name in cell_names for argument in ("--cell", name)]
    build = measured([sys.executable, "-m", "niscale", "lib", "--corner", corner_name, *cell_args], built,
                     cores, f"cold build at {corner_name}")
    library = flow.library_path(kit.corner(corner_name), built / "build" / "lib")
    try:
        work, _ = written_entries(library, cell_names)
    except BenchError as error:
        raise BenchError(f"{error}\nbuild output:\n{build.output}") from None
    figures["steps"] = build_steps(library, cell_names, build)

    full = cold_tree()
    result = measured([sys.executable, script, "characterise", str(library), corner_name, str(workers), *cell_names],
                      full, cores, f"full characterisation at {corner_name}")
    try:
        cells = json.loads(result.output.strip().splitlines()[-1])
        chunks = {name: cells[name]["chunks"] for name in cell_names}
        cell_cpu = {name: float(cells[name]["cpu_s"]) for name in cell_names}
    except (IndexError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{corner_name}: the full characterisation's report cannot be read ({error!r})") from None
    for name in cell_names:
        if sum(chunks[name]) != len(work[name]):
            raise BenchError(f"{corner_name}: the full characterisation ran {sum(chunks[name])} entries of {name}, "
                             f"of {len(work[name])}")
    if keep is not None:
        shutil.copytree(library.parent, Path(keep) / corner_name, dirs_exist_ok=True)
    shutil.rmtree(built)
    shutil.rmtree(full)
    figures.update(build=build, full=result, entries={name: len(points) for name, points in work.items()},
                   chunks=chunks, cell_cpu=cell_cpu)
    return figures


# REPORT

def report(found, cell_names, cores, workers):
    corners = list(found)
    width = 48

    def line(label, values, size=16):
        return f"{label:<{width}}" + "".join(f"{value:>{size}}" for value in values)

    lines = [f"Cold build of {', '.join(cell_names)} against their full characterisation, taskset -c {cores}, "
             f"pool of {workers} workers", "", line("", corners)]
    rows = [
        ("cold build, wall s", lambda item: f"{item['build'].wall:.1f}"),
        ("cold build, CPU s", lambda item: f"{item['build'].cpu:.1f}"),
        ("written cell_rise entries", lambda item: f"{sum(item['entries'].values())}"),
        ("full characterisation, wall s", lambda item: f"{item['full'].wall:.1f}"),
        ("full characterisation, CPU s", lambda item: f"{item['full'].cpu:.1f}"),
        ("full CPU s over cold build CPU s", lambda item: f"{ratio(item['full'].cpu, item['build'].cpu):.2f}"),
        ("full CPU s over cold build wall s", lambda item: f"{ratio(item['full'].cpu, item['build'].wall):.2f}"),
        ("goal", lambda item: f"{GOAL:g}"),
    ]
    lines += [line(label, [text(found[corner]) for corner in corners]) for label, text in rows]

    lines += ["", "By cell: written entries, entries per chunk, CPU s of its chunks in the full characterisation, "
              "and wall s of its build", "", line("", corners)]
    for name in cell_names:
        lines.append(line(f"{name}: entries", [f"{found[corner]['entries'][name]}" for corner in corners]))
        lines.append(line(f"{name}: chunks", [" + ".join(str(size) for size in found[corner]["chunks"][name])
                                              for corner in corners]))
        lines.append(line(f"{name}: full CPU s", [f"{found[corner]['cell_cpu'][name]:.1f}" for corner in corners]))
        lines.append(line(f"{name}: build wall s", [f"{cell_wall(found[corner]['steps'], name):.2f}"
                                                    for corner in corners]))

    lines += ["", "Cold build by step, wall s (build.json and the cell records)", "", line("", corners)]
    steps = list(dict.fromkeys(step for corner in corners for step in found[corner]["steps"]))
    for step in steps:
        lines.append(line(step, [f"{found[corner]['steps'][step]:.2f}" if step in found[corner]["steps"] else "-"
                                 for corner in corners]))
    lines.append(line("total", [f"{found[corner]['build'].wall:.2f}" for corner in corners]))
    return "\n".join(lines)


def cell_wall(steps, cell_name):
    return sum(value for step, value in steps.items() if step.startswith(f"{cell_name}: "))


# ENTRY POINTS

def child(argv):
    """The full characterisation, which the bench runs in a copy."""
    own_copy()
    if len(argv) < 5:
        raise BenchError("characterise needs a library, a corner, a worker count and at least one cell")
    library, corner_name, workers, *cell_names = argv[1:]
    work, waveform = written_entries(library, cell_names)
    found = characterise(work, waveform, corner_name, int(workers))
    print(json.dumps({name: {"chunks": [len(chunk) for chunk in chunks], "cpu_s": cpu}
                      for name, (chunks, _, cpu) in found.items()}))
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
    parser.add_argument("--cell", action="append", help=f"default {', '.join(CELLS)}")
    parser.add_argument("--cores", default=default_cores(), help="taskset list of the cores, default the first two")
    parser.add_argument("--workers", type=int, default=WORKERS, help="pool of the full characterisation")
    parser.add_argument("--keep", help="folder that keeps each corner's built library folder")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        cores = core_list(args.cores)
        if args.workers < 1:
            raise BenchError(f"--workers {args.workers}: at least one worker is needed")
        cell_names = list(dict.fromkeys(args.cell or CELLS))
        found = {corner: corner_cost(corner, cell_names, args.cores, args.workers, args.keep)
                 for corner in args.corner or CORNERS}
    except BenchError as error:
        print(f"build_cost: {error}", file=sys.stderr)
        return 2
    print(report(found, cell_names, args.cores, args.workers))
    print(f"\nbench: {time.monotonic() - start:.0f} s on {len(cores)} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
