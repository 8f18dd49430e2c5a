import argparse
import hashlib
import json
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

from niscale import kit, liberty, spice
from niscale.checks import paths

CORNERS = ("typ_1p20V_25C", "slow_1p35V_125C", "fast_1p65V_m40C")
CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_buf_4")
NETLISTS = ("extracted", "plain")
WORKERS = 3
OUT = kit.ROOT / "build" / "kit_paths"
EXTRACTED = OUT / "sg13g2_extracted.spice"
LIBRARIES = kit.ROOT / "build" / "lib"
TIME_UNIT = 1e-9
CAPACITANCE_UNIT = 1e-12
KIT_THRESHOLDS = {"input_threshold_pct": 50.0, "output_threshold_pct": 50.0,
                  "slew_lower_threshold_pct": 20.0, "slew_upper_threshold_pct": 80.0}
VIOLATED = re.compile(r"^\s*(\S+)\s+([-\d.e+]+)\s+([-\d.e+]+)\s+([-\d.e+]+)\s+\(VIOLATED\)")


class KitPathsError(Exception):
    pass


# LIBRARIES

def check_libraries(corners):
    for corner_name in corners:
        path = niscale_path(corner_name)
        if not path.is_file():
            raise KitPathsError(f"no {path}: make lib at that corner first")


def niscale_path(corner_name):
    return LIBRARIES / corner_name / f"niscale_sg13g2_{corner_name}.lib"


def check_kit_header(path, corner):
    header = liberty.read_header(path)
    problems = []
    for sense in ("rise", "fall"):
        for name, wanted in KIT_THRESHOLDS.items():
            if header.thresholds[f"{name}_{sense}"] != wanted:
                problems.append(f"{name}_{sense} is {header.thresholds[f'{name}_{sense}']:g}, not {wanted:g}")
    if header.slew_derate != 1.0:
        problems.append(f"slew_derate_from_library is {header.slew_derate:g}")
    if abs(header.time_scale - TIME_UNIT) > 1e-15 or abs(header.capacitance_scale - CAPACITANCE_UNIT) > 1e-18:
        problems.append(f"units are {header.time_unit} and {header.capacitive_load_unit}")
    if abs(header.nom_voltage - corner.vdd) > 1e-6 or abs(header.nom_temperature - corner.temp) > 1e-6:
        problems.append(f"written for {header.nom_voltage:g} V, {header.nom_temperature:g} C")
    if problems:
        raise KitPathsError(f"{path}: " + "; ".join(problems))
    return header


@dataclass
class CornerSetup:
    corner: kit.Corner
    library: paths.Library        # the kit's .lib for OpenSTA, niscale's cells, thresholds and edge
    limits: paths.Library         # the kit's .lib with the kit's own cells, for its limits
    niscale: paths.Library
    borrowed: list = field(default_factory=list)   # cells niscale's library lacks


def corner_setup(corner_name):
    corner = kit.corner(corner_name)
    niscale = paths.read_library(niscale_path(corner_name))
    if abs(niscale.voltage - corner.vdd) > 1e-6 or abs(niscale.temperature - corner.temp) > 1e-6:
        raise KitPathsError(f"{niscale.path} is written for {niscale.voltage:g} V, {niscale.temperature:g} C")
    if (niscale.thresholds["input_threshold_pct_rise"], niscale.thresholds["output_threshold_pct_rise"]) != (0.5, 0.5):
        raise KitPathsError(f"{niscale.path}: delay thresholds are not 50 %")

    kit_path = kit.kit_liberty(corner_name)
    header = check_kit_header(kit_path, corner)
    kit_cells = {name: liberty.read_cell(kit_path, name) for name in CELLS}

    # Only the output pin name of a borrowed cell is read, in time_with_sta.
    cells = dict(niscale.cells)
    borrowed = [name for name in CELLS if name not in cells]
    for name in borrowed:
        cells[name] = kit_cells[name]

    library = paths.Library(kit_path, cells, TIME_UNIT, CAPACITANCE_UNIT, header.nom_voltage,
                            header.nom_temperature, niscale.thresholds, niscale.waveform)
    limits = paths.Library(kit_path, kit_cells, TIME_UNIT, CAPACITANCE_UNIT, header.nom_voltage,
                           header.nom_temperature, niscale.thresholds, niscale.waveform)
    return CornerSetup(corner, library, limits, niscale, borrowed)


def transitions(case, setup):
    """(source, s) of the first cell's index transitions within its max_transition, niscale's and the kit's,
    merged where they agree."""
    first = case.instances[0].cell
    found = []
    if first in setup.niscale.cells:
        limit = setup.niscale.cells[first].max_transition
        found += [("niscale", value) for value in setup.niscale.transitions(first) if value <= limit * (1 + 1e-9)]
    limit = setup.limits.cells[first].max_transition
    found += [("kit", value) for value in setup.limits.transitions(first) if value <= limit * (1 + 1e-9)]

    merged = {}
    for source, value in found:
        same = next((known for known in merged if abs(known - value) <= 1e-9 * value), value)
        merged.setdefault(same, []).append(source)
    return [("both" if len(sources) > 1 else sources[0], value) for value, sources in sorted(merged.items())]


# OPENSTA LIMITS

LIMITS_TCL = """source {read}
set_input_transition $transition [get_ports $input]
foreach load $loads {{
  set_load [lindex $load 1] [get_nets [lindex $load 0]]
}}
puts "kit_paths checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "kit_paths done"
"""


def sta_limits(library, case, transition):
    """Pins that OpenSTA finds past the kit library's max_transition, max_capacitance or max_fanout."""
    driver = "\n".join(paths.sta_variables(library, case, transition)
                       + [LIMITS_TCL.format(read="{" + str(paths.TCL.parent / "read.tcl") + "}")])
    with tempfile.TemporaryDirectory(prefix="kit-paths-") as folder:
        script = Path(folder) / "limits.tcl"
        script.write_text(driver)
        process = subprocess.run([paths.STA, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                 capture_output=True, text=True)
    log = process.stdout + process.stderr
    if process.returncode != 0 or "kit_paths done" not in log:
        raise KitPathsError(f"OpenSTA limit check of {case.name} failed:\n" + "\n".join(log.splitlines()[-15:]))
    found, kind = {"slew": [], "capacitance": [], "fanout": []}, None
    for line in log.splitlines():
        words = line.strip().split()
        if words[:1] == ["max"] and len(words) == 2:
            kind = words[1]
        elif (match := VIOLATED.match(line)) and kind in found:
            found[kind].append(f"{match.group(1)} {kind} {match.group(3)} past {match.group(2)}")
    return found


# NGSPICE

EXPECT = ["input_rise", "input_fall", "output_rise", "output_fall", "level_start", "level_rise", "level_fall"]


def netlist_deck(deck, netlist):
    """The path deck with the kit's plain cells swapped for another netlist of the same subcircuits."""
    plain = f".include {kit.cell_spice()}"
    if deck.splitlines().count(plain) != 1:
        raise KitPathsError("the path deck does not include the kit's cell netlist exactly once")
    if netlist == "plain":
        return deck
    # spice.run caches on the deck text, so the extracted netlist's digest goes in with its name.
    text = EXTRACTED.read_bytes()
    swapped = f".include {EXTRACTED}\n* extracted cells sha256 {hashlib.sha256(text).hexdigest()}"
    return deck.replace(plain, swapped, 1)


def simulate(deck, corner):
    """paths.simulate on a given deck: delays of both input edges and the output edges they give."""
    values = spice.run(deck, expect=EXPECT).values

    vdd = corner.vdd
    start, risen, fallen = (values[name] for name in ("level_start", "level_rise", "level_fall"))
    high = [level > vdd / 2 for level in (start, risen, fallen)]
    settled = all(abs(level - vdd * side) <= paths.RAIL * vdd for level, side in zip((start, risen, fallen), high))
    if not settled or high[0] == high[1] or high[0] != high[2]:
        raise KitPathsError(f"the output did not settle and switch in the window ({start:.3g} V, {risen:.3g} V, "
                            f"{fallen:.3g} V), which was sized from OpenSTA's delay")
    output_edges = {"rise": "rise" if high[1] else "fall", "fall": "fall" if high[1] else "rise"}
    return {edge: values[f"output_{edge}"] - values[f"input_{edge}"] for edge in paths.EDGES}, output_edges


# JOBS

@dataclass
class Job:
    corner: str
    case: str
    source: str           # niscale, kit or both
    transition: float     # s


SETUPS = {}
CASES = {}


def start_worker():
    spice.BUILD = OUT


def load(corner_name):
    if corner_name not in SETUPS:
        SETUPS[corner_name] = corner_setup(corner_name)
    if not CASES:
        CASES.update((case.name, case) for case in paths.cases())
    return SETUPS[corner_name]


def run_job(job):
    setup = load(job.corner)
    case = CASES[job.case]
    row = {"corner": job.corner, "case": job.case, "source": job.source, "transition_s": job.transition,
           "edges": [], "skipped": "", "problem": "", "notes": []}
    began = time.perf_counter()
    try:
        limits = sta_limits(setup.limits, case, job.transition)
        past = limits["slew"] + limits["capacitance"]
        if past:
            row["skipped"] = "OpenSTA: " + "; ".join(past)
            return row
        row["notes"] += [f"max_fanout: {text}" for text in limits["fanout"]]

        timed = paths.time_with_sta(setup.library, case, job.transition)
        longest = max(path.delay for path in timed.values())
        if not longest > 0:
            raise KitPathsError(f"OpenSTA gives a path delay of {longest} s")
        span = paths.SETTLE * longest
        caps = paths.path_cap(case, setup.corner)
        deck = paths.path_deck(case, setup.corner, setup.library, job.transition, span, caps)

        delays = {}
        for netlist in NETLISTS:
            measured, output_edges = simulate(netlist_deck(deck, netlist), setup.corner)
            for edge in paths.EDGES:
                if timed[edge].output_edge != output_edges[edge]:
                    raise KitPathsError(f"{netlist}: OpenSTA's output edge for the {edge} input is "
                                        f"{timed[edge].output_edge}, ngspice's is {output_edges[edge]}")
            delays[netlist] = measured
        for edge in paths.EDGES:
            entry = {"edge": edge, "output_edge": timed[edge].output_edge, "sta_s": timed[edge].delay}
            for netlist in NETLISTS:
                error, _ = paths.compare(timed[edge].delay, delays[netlist][edge])
                entry[f"ngspice_{netlist}_s"] = delays[netlist][edge]
                entry[f"error_{netlist}"] = error
            row["edges"].append(entry)
    except (KitPathsError, paths.PathsError, spice.SpiceError, kit.KitError, liberty.LibertyError) as error:
        # a row that fails half-way keeps no edge, so the summary takes none of it
        row["problem"] = str(error).splitlines()[0]
        row["edges"] = []
    finally:
        row["seconds"] = time.perf_counter() - began
    return row


def plan(setups, cases):
    """Jobs in a fixed order, and what is skipped before any run, with the reason."""
    jobs, skipped = [], []
    for corner_name, setup in setups.items():
        for case in cases:
            outside = [cell for cell in case.cells if cell not in CELLS]
            if outside:
                skipped.append({"corner": corner_name, "case": case.name, "transition_s": None,
                                "reason": f"cells outside the six: {', '.join(outside)}"})
                continue
            loads = paths.load_past(case, setup.limits)
            if loads:
                skipped.append({"corner": corner_name, "case": case.name, "transition_s": None,
                                "reason": "; ".join(loads)})
                continue
            for source, transition in transitions(case, setup):
                outside = paths.transition_past(case, setup.limits, transition)
                if outside:
                    skipped.append({"corner": corner_name, "case": case.name, "transition_s": transition,
                                    "source": source, "reason": outside})
                else:
                    jobs.append(Job(corner_name, case.name, source, transition))
    return jobs, skipped


# REPORT

def worst(rows, netlist, sign):
    key = f"error_{netlist}"
    found = [(edge[key], row, edge) for row in rows for edge in row["edges"]]
    found = [item for item in found if (item[0] > 0 if sign > 0 else item[0] < 0)]
    if not found:
        return None
    error, row, edge = max(found, key=lambda item: sign * item[0])
    return {"error": error, "corner": row["corner"], "case": row["case"], "transition_s": row["transition_s"],
            "edge": edge["edge"], "sta_s": edge["sta_s"], "ngspice_s": edge[f"ngspice_{netlist}_s"]}


def summary(rows):
    found = {}
    for scope in (*CORNERS, "all"):
        chosen = [row for row in rows if scope in ("all", row["corner"])]
        edges = [edge for row in chosen for edge in row["edges"]]
        found[scope] = {"edges": len(edges)}
        for netlist in NETLISTS:
            found[scope][netlist] = {
                "worst_positive": worst(chosen, netlist, 1),
                "worst_negative": worst(chosen, netlist, -1),
                "past_bound": sum(abs(edge[f"error_{netlist}"]) > paths.BOUND for edge in edges),
            }
    return found


def ps(value):
    return f"{value * 1e12:9.2f}"


def describe(item):
    if item is None:
        return "none"
    return (f"{item['error']:+7.2%}  {item['case']} {item['corner']} {item['transition_s'] * 1e12:.2f} ps "
            f"{item['edge']} input (OpenSTA {item['sta_s'] * 1e12:.2f} ps, ngspice {item['ngspice_s'] * 1e12:.2f} ps)")


def report_text(rows, skipped, totals, notes):
    lines = ["OpenSTA on the kit's Liberty against ngspice on the kit's cells, extracted (Magic, C only) and plain",
             "error = (OpenSTA - ngspice) / ngspice; transitions are 20-80 % input times; delays in ps", ""]
    lines.append(f"{'corner':16} {'case':24} {'source':7} {'trans':>9} {'edge':4} {'OpenSTA':>9} "
                 f"{'extracted':>9} {'error':>8} {'plain':>9} {'error':>8}")
    for row in rows:
        for edge in row["edges"]:
            lines.append(f"{row['corner']:16} {row['case']:24} {row['source']:7} {ps(row['transition_s'])} "
                         f"{edge['edge']:4} {ps(edge['sta_s'])} {ps(edge['ngspice_extracted_s'])} "
                         f"{edge['error_extracted']:+8.2%} {ps(edge['ngspice_plain_s'])} {edge['error_plain']:+8.2%}")
        if row["problem"]:
            lines.append(f"{row['corner']:16} {row['case']:24} {row['source']:7} {ps(row['transition_s'])} "
                         f"FAILED {row['problem']}")

    lines += ["", "SKIPPED"]
    for item in skipped:
        at = f" at {item['transition_s'] * 1e12:.2f} ps" if item.get("transition_s") else ""
        lines.append(f"  {item['corner']} {item['case']}{at}: {item['reason']}")
    if not skipped:
        lines.append("  none")

    lines += ["", "NOTES"] + [f"  {note}" for note in notes]

    lines += ["", "SUMMARY"]
    for scope, found in totals.items():
        lines.append(f"  {scope}: {found['edges']} edges")
        for netlist in NETLISTS:
            lines.append(f"    {netlist:9} worst positive {describe(found[netlist]['worst_positive'])}")
            lines.append(f"    {netlist:9} worst negative {describe(found[netlist]['worst_negative'])}")
            lines.append(f"    {netlist:9} edges past {paths.BOUND:.0%}: {found[netlist]['past_bound']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/kit_paths.py")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: all three")
    parser.add_argument("--case", action="append", help="default: every case built from the six cells")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    if not EXTRACTED.is_file():
        raise SystemExit(f"kit_paths: no {EXTRACTED}; run bench/kit_extract.sh and bench/kit_cells.py first")
    start_worker()
    began = time.perf_counter()

    check_libraries(arguments.corner or CORNERS)
    setups = {name: load(name) for name in (arguments.corner or CORNERS)}
    cases = [case for case in paths.cases() if not arguments.case or case.name in arguments.case]
    jobs, skipped = plan(setups, cases)

    notes = [f"kit thresholds at {', '.join(setups)}: delay 50 % in and out, slew 20 % to 80 %, both edges, "
             "slew_derate 1 (checked)"]
    for name, setup in setups.items():
        if setup.borrowed:
            notes.append(f"{name}: niscale's library has no {', '.join(setup.borrowed)}; its output pin name is "
                         "taken from the kit's cell, and it sets no input transition (never a first cell)")
    print(f"{len(jobs)} runs, {len(skipped)} skipped before running, {arguments.workers} workers", flush=True)

    rows = []
    with Pool(arguments.workers, initializer=start_worker) as pool:
        for count, row in enumerate(pool.imap(run_job, jobs), 1):
            rows.append(row)
            state = row["problem"] or row["skipped"] or " ".join(
                f"{edge['edge']} {edge['error_extracted']:+.1%}/{edge['error_plain']:+.1%}" for edge in row["edges"])
            print(f"[{count}/{len(jobs)}] {row['corner']} {row['case']} {row['transition_s'] * 1e12:.2f} ps "
                  f"{row['seconds']:.1f} s  {state}", flush=True)

    for row in rows:
        if row["skipped"]:
            skipped.append({"corner": row["corner"], "case": row["case"], "transition_s": row["transition_s"],
                            "source": row["source"], "reason": row["skipped"]})
        for note in row["notes"]:
            text = f"{row['corner']} {row['case']}: {note}"
            if text not in notes:
                notes.append(text)
    timed = [row for row in rows if row["edges"]]
    failed = [row for row in rows if row["problem"]]
    totals = summary(timed)
    wall = time.perf_counter() - began
    notes.append(f"{len(timed)} runs timed, {len(failed)} failed, wall time {wall:.0f} s, "
                 f"ngspice and OpenSTA time {sum(row['seconds'] for row in rows):.0f} s over {arguments.workers} workers")

    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "report.txt").write_text(report_text(rows, skipped, totals, notes))
    (OUT / "report.json").write_text(json.dumps({
        "corners": list(setups), "bound": paths.BOUND, "extracted": str(EXTRACTED),
        "extracted_sha256": hashlib.sha256(EXTRACTED.read_bytes()).hexdigest(),
        "rows": rows, "skipped": skipped, "notes": notes, "summary": totals, "wall_s": wall}, indent=1) + "\n")
    print((OUT / "report.txt").read_text().split("\nSKIPPED")[1])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
