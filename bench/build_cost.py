import argparse
import concurrent.futures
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
START = "NISCALE_BENCH_START"
TAIL_LINES = 30

# the build's own calls, timed where they stand; spice.run is timed inside whichever of them calls it
PHASES = (
    ("flow", "corner_index", "corner index (FO4 delay, slew axis end)"),
    ("fit", "cell_params", "device fits"),
    ("calibrate", "run_lattice", "drive and lattice"),
    ("calibrate", "calibrate", "calibration solver and raw checks"),
    ("flow", "cell_model_for", "refinement and tables"),
    ("liberty", "write_library", "writing"),
)
IMPORTS = "imports"
NGSPICE = "ngspice"
BESIDE = "drive and lattice"   # runs in the pool worker while the main process fits the devices
WAIT = "waiting for the lattice runs"
REST = "rest (parser, pool start and end, exit)"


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
    environment[START] = repr(start)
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


# PROFILE OF THE BUILD

def usage():
    self, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return self.ru_utime + self.ru_stime + children.ru_utime + children.ru_stime


class Profile:
    """Exclusive wall and CPU of each timed call, one JSON line per call in a file per process.

    A forked pool worker starts with an empty stack, and its pool is reaped outside every timed call, so
    no CPU second is counted twice.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.pid = None
        self.stack = []

    def frames(self):
        if self.pid != os.getpid():
            self.pid, self.stack = os.getpid(), []
        return self.stack

    def record(self, phase, wall, cpu, ran=0):
        entry = {"pid": os.getpid(), "phase": phase, "wall": wall, "cpu": cpu, "ran": ran}
        with open(self.folder / f"{os.getpid()}.jsonl", "a") as handle:
            handle.write(json.dumps(entry) + "\n")

    def wrap(self, module, name, phase=None):
        original = getattr(module, name)

        @functools.wraps(original)
        def timed(*args, **kwargs):
            stack = self.frames()
            label = phase or (stack[-1]["phase"] + ", " + NGSPICE if stack else NGSPICE)
            frame = {"phase": label, "wall": 0.0, "cpu": 0.0}
            stack.append(frame)
            wall, cpu = time.monotonic(), usage()
            result = None
            try:
                result = original(*args, **kwargs)
                return result
            finally:
                stack.pop()
                wall, cpu = time.monotonic() - wall, usage() - cpu
                if stack:
                    stack[-1]["wall"] += wall
                    stack[-1]["cpu"] += cpu
                ran = int(phase is None and result is not None and not result.cached)
                self.record(label, wall - frame["wall"], cpu - frame["cpu"], ran)

        setattr(module, name, timed)


def profiled_build(folder, argv):
    """`python -m niscale` with each phase timed; the parent's start time comes in the environment."""
    from niscale import calibrate, cli, fit, spice

    profile = Profile(folder)
    profile.record(IMPORTS, time.monotonic() - float(os.environ[START]), usage())
    own_copy()
    modules = {"flow": flow, "fit": fit, "calibrate": calibrate, "liberty": liberty}
    for module, name, phase in PHASES:
        profile.wrap(modules[module], name, phase)
    profile.wrap(spice, "run")

    # The build's one future is its lattice runs; past the fits the main process only waits on it.
    profile.wrap(concurrent.futures.Future, "result", WAIT)
    return cli.main(argv)


def read_profile(folder):
    records = []
    for path in sorted(Path(folder).glob("*.jsonl")):
        records += [json.loads(line) for line in path.read_text().splitlines()]
    return records


def phase_table(records, total):
    """Wall and CPU per phase, and the rest of the total that no timed call holds.

    Phases of the pool worker run beside the fits, so they stand out of the main process's wall.
    """
    main = [record for record in records if record["phase"] == IMPORTS]
    if len(main) != 1:
        raise BenchError(f"{len(main)} records of the imports, expected one")
    main_pid = main[0]["pid"]
    if not any(record["phase"].startswith(BESIDE) for record in records):
        raise BenchError("no record of the drive and lattice runs; the pool worker was not forked from the build")
    rows = {}
    for record in records:
        row = rows.setdefault(record["phase"], {"wall": 0.0, "cpu": 0.0, "runs": 0, "beside": False})
        row["wall"] += record["wall"]
        row["cpu"] += record["cpu"]
        row["runs"] += record["ran"]
        row["beside"] |= record["pid"] != main_pid
    wall = sum(row["wall"] for row in rows.values() if not row["beside"])
    cpu = sum(row["cpu"] for row in rows.values())
    rows[REST] = {"wall": total.wall - wall, "cpu": total.cpu - cpu, "runs": 0, "beside": False}
    return rows


def phase_order():
    labels = [IMPORTS]
    for _, _, phase in PHASES:
        labels += [f"{phase}, {NGSPICE}", phase]
        if phase == BESIDE:
            labels.append(WAIT)
    return labels + [REST]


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
    profile = built / "profile"
    profile.mkdir()
    build = measured([sys.executable, script, "build", str(profile), "lib", "--corner", corner_name,
                      "--cell", cell_name], built, cores, f"cold build of {cell_name} at {corner_name}")
    library = flow.library_path(kit.corner(corner_name), built / "build" / "lib")
    try:
        points, _ = written_entries(library, cell_name)
    except BenchError as error:
        raise BenchError(f"{error}\nbuild output:\n{build.output}") from None
    figures["phases"] = phase_table(read_profile(profile), build)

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

    lines += ["", "Cold build by phase, wall s / CPU s", "", line("", corners)]
    held = {phase for corner in corners for phase in found[corner]["phases"]}
    order = phase_order()
    for phase in order + sorted(held - set(order)):
        if phase not in held:
            continue
        cells = []
        for corner in corners:
            row = found[corner]["phases"].get(phase)
            cells.append(f"{row['wall']:.2f} / {row['cpu']:.2f}" if row else "-")
        label = f"{phase}, Python" if f"{phase}, {NGSPICE}" in held else phase
        if any(found[corner]["phases"].get(phase, {}).get("beside") for corner in corners):
            label += " *"
        lines.append(line(label, cells))
    lines.append(line("total", [f"{found[corner]['build'].wall:.2f} / {found[corner]['build'].cpu:.2f}"
                                for corner in corners]))
    runs = []
    for corner in corners:
        phases = found[corner]["phases"]
        runs.append(" / ".join(str(phases.get(f"{phase}, {NGSPICE}", {}).get("runs", 0))
                               for phase in ("device fits", BESIDE)))
    lines.append(line("ngspice runs, fits / drive and lattice", runs))
    lines.append("* in the pool worker beside the fits, so out of the wall sum")
    return "\n".join(lines)


# ENTRY POINTS

def child(argv):
    """The commands that the bench runs in a copy: a profiled build, or a full characterisation."""
    command, rest = argv[0], argv[1:]
    if command == "build":
        return profiled_build(rest[0], rest[1:])
    own_copy()
    library, corner_name, cell_name, workers = rest
    points, waveform = written_entries(library, cell_name)
    chunks, _ = characterise(points, waveform, corner_name, cell_name, int(workers))
    print(json.dumps({"chunks": [len(chunk) for chunk in chunks]}))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in ("build", "characterise"):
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
