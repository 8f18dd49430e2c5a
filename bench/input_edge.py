import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from niscale import edge, flow, kit, liberty, measure, runner, spice
from niscale.checks import paths

CORNERS = ("typ_1p20V_m40C", "typ_1p20V_25C", "typ_1p20V_125C", "typ_0p60V_m40C", "typ_0p60V_25C", "typ_0p60V_125C",
           "typ_0p40V_m40C", "typ_0p40V_25C", "typ_0p40V_125C", "typ_0p20V_m40C", "typ_0p20V_25C", "typ_0p20V_125C")
LOADS = (2e-15, 6e-15, 20e-15)
OUTPUT_EDGES = ("rise", "fall")
STAGES = 7                # stage 3 gives the candidate, stage 4 is under test, 5 to 7 load it as in the chain
SOURCE_STAGE = 3
TEST_STAGE = 4
CROSSINGS = (0.005, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.995)
STEPS = 200               # time steps per expected edge, the edge taken as its 20 % to 80 % time over 0.6
SETTLE = 40               # 20 % to 80 % times allowed for each half of a pulse to travel the chain and settle
STAGE_SETTLE = 20         # the same after each input edge of the stage alone, which has 3 stages after it
FIRST_STEPS = 50          # the run on the first estimate, which reads stage 3's 20 % to 80 % time only
FIRST_SETTLE = 100        # the first estimate was within 0.7 to 1.0 of the measured time at 1.2 and 0.2 V
PARASITIC = 5e-15         # F, inv_1 output plus the next input, for the first estimate only
WORKERS = 6
STUDY = kit.ROOT / "build" / "study"
OUT = STUDY / "prescreen.json"
LIBRARIES = STUDY / "libraries.json"
CELL = "sg13g2_inv_1"
RULES = ("settled", "in_flight")   # input pin capacitance: until the output settles, or while the edge is in flight
PIN_CAPACITANCE = re.compile(r"^(\s+)capacitance : [^;]+;", re.MULTILINE)
EDGE_CAPACITANCE = re.compile(r"^(\s+)(rise|fall)_capacitance : [^;]+;", re.MULTILINE)


class StudyError(Exception):
    pass


def femtofarads(load):
    return f"{load * 1e15:g}fF"


def header(corner, title):
    return [f"* {title}", spice.models(corner.section), f".include {kit.cell_spice()}", f".temp {corner.temp:g}",
            ".options reltol=1e-4", f"vsupply vdd 0 {corner.vdd:g}", "vground vss 0 0"]


def stages(first, last, load):
    """Inverters `first` to `last`, stage k from node n(k-1) to nk, each output with `load` to ground."""
    lines = []
    for index in range(first, last + 1):
        source = "a" if index == first else f"n{index - 1}"
        lines += [f"x{index} n{index} {source} vdd vss sg13g2_inv_1", f"c{index} n{index} 0 {load:.6e}"]
    return lines


# FIRST ESTIMATE

def first_estimate(corner, load):
    """20 % to 80 % time of an inv_1 output, as (load + PARASITIC) Vdd over the mean on current at half supply."""
    half = corner.vdd / 2
    deck = "\n".join(header(corner, f"on currents {corner.name}") + [
        f"vhigh high 0 {corner.vdd:g}", "vlow low 0 0", f"vpull pull 0 {half:g}", f"vpush push 0 {half:g}",
        "xpull pull high vdd vss sg13g2_inv_1", "xpush push low vdd vss sg13g2_inv_1",
        ".control", "set num_threads=1", "op",
        "let ipull = abs(i(vpull))", "let ipush = abs(i(vpush))", "print ipull ipush",
        ".endc", ".end"])
    values = spice.run(deck, expect=["ipull", "ipush"]).values
    current = 0.5 * (values["ipull"] + values["ipush"])
    return (load + PARASITIC) * corner.vdd / current


# CHAIN

def chain_deck(corner, load, slew, settle, steps):
    """A rising then a falling ramp of 20 % to 80 % time `slew` into the chain; stage 3's output is written."""
    ramp = slew / measure.SLEW_SPAN
    rise_start = ramp
    fall_start = rise_start + ramp + settle * slew
    stop = fall_start + ramp + settle * slew
    step = slew / measure.SLEW_SPAN / steps
    vdd = corner.vdd
    source, test = f"n{SOURCE_STAGE}", f"n{TEST_STAGE}"
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    wave = [(0.0, 0.0), (rise_start, 0.0), (rise_start + ramp, vdd), (fall_start, vdd), (fall_start + ramp, 0.0),
            (stop, 0.0)]
    lines = header(corner, f"chain {corner.name} {femtofarads(load)} slew {slew:.6e}")
    lines += [f"vin a 0 pwl({measure.pwl(wave)})"] + stages(1, STAGES, load)
    lines += [".control", "set num_threads=1", f"tran {step:.4e} {stop:.12e} 0 {step:.4e}",
              f"wrdata chain.txt v({source})"]

    # stage 3 and stage 4 crossings
    for sense, opposite, begin, end in (("fall", "rise", rise_start, fall_start), ("rise", "fall", fall_start, stop)):
        window = f"from={begin:.12e} to={end:.12e}"
        early, late = (high, low) if sense == "fall" else (low, high)
        last = sense if (STAGES - SOURCE_STAGE) % 2 == 0 else opposite
        lines += [f"meas tran in50_{sense} when v({source})={half:g} {sense}=1 {window}",
                  f"meas tran in1_{sense} when v({source})={early:g} {sense}=1 {window}",
                  f"meas tran in2_{sense} when v({source})={late:g} {sense}=1 {window}",
                  f"meas tran out50_{opposite} when v({test})={half:g} {opposite}=1 {window}",
                  f"meas tran end50_{sense} when v(n{STAGES})={half:g} {last}=1 {window}"]
    lines += [".endc", ".end"]
    timing = {"rise_start": rise_start, "fall_start": fall_start, "stop": stop}
    return "\n".join(lines), timing


def crossings(times, levels, thresholds):
    """Time of the first upward crossing of each threshold, linear between samples."""
    found = []
    for threshold in thresholds:
        above = np.nonzero(levels >= threshold)[0]
        if above.size == 0 or above[0] == 0:
            raise StudyError(f"the edge never crosses {threshold:g} from below")
        index = above[0]
        share = (threshold - levels[index - 1]) / (levels[index] - levels[index - 1])
        found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return np.array(found)


def edge_from(name, times, values):
    """A rising normalised edge from one measured output edge, settled at both ends of `values`."""

    # at 0.2 V and 125 C leakage holds the low output at 1.4 % of the supply, so 1 - v / vdd never reaches
    # 0.995; the levels run between the settled levels instead, within 0.4 % of the rails at the other corners
    levels = (values - values[0]) / (values[-1] - values[0])

    # the Miller kick first moves the output the wrong way; before it, a bump of under 1 % carried from
    # stage 1's kick through two gains would pass for the edge's start, so the edge starts where the level
    # last sits at or below zero before its 50 % crossing
    middle = np.argmax(levels >= 0.5)
    below = np.nonzero(levels[:middle] <= 0.0)[0]
    if below.size:
        levels = np.where(np.arange(levels.size) <= below[-1], 0.0, levels)
    levels = np.maximum(levels, 0.0)

    sampled = crossings(times, levels, CROSSINGS)

    # the 0.005 crossing becomes level 0 and the 0.995 crossing level 1; the levels between are kept
    shape_levels = (0.0,) + CROSSINGS[1:-1] + (1.0,)
    return edge.normalised(name, sampled, shape_levels)


def chain_run(corner, load, slew, settle, steps):
    deck, timing = chain_deck(corner, load, slew, settle, steps)
    names = [f"{quantity}_{sense}" for sense in ("rise", "fall") for quantity in ("in50", "in1", "in2", "end50")]
    names += ["out50_rise", "out50_fall"]
    result = spice.run(deck, expect=names, tables=["chain.txt"])
    return result.values, result.tables["chain.txt"], timing


def chain(job):
    """Candidates and reference of one corner and load: stage 3's two output edges as Edges, and stage 4's delay
    and input 20 % to 80 % time for each of its output edges.

    A run on the first estimate gives stage 3's 20 % to 80 % time; a second run with a ramp of that time and
    the steps scaled by it gives the figures.
    """
    corner_name, load = job
    corner = kit.corner(corner_name)
    values, _, _ = chain_run(corner, load, first_estimate(corner, load), FIRST_SETTLE, FIRST_STEPS)
    slew = 0.5 * ((values["in2_rise"] - values["in1_rise"]) + (values["in2_fall"] - values["in1_fall"]))
    values, table, timing = chain_run(corner, load, slew, SETTLE, STEPS)

    # stage 3 edges
    times, voltages = table[:, 0], table[:, 1]
    edges = {}
    for sense, begin, end in (("fall", timing["rise_start"], timing["fall_start"]),
                              ("rise", timing["fall_start"], timing["stop"])):
        inside = (times >= begin) & (times <= end)
        name = f"{corner_name}_{sense}_{femtofarads(load)}"
        found = edge_from(name, times[inside], voltages[inside])
        own = values[f"in2_{sense}"] - values[f"in1_{sense}"]
        if values[f"in50_{sense}"] + own * (found.duration - found.middle) > begin + 0.5 * (end - begin):
            raise StudyError(f"chain {name}: the edge ends in the second half of its window")
        edges[sense] = found

    # stage 4 delays
    reference = {}
    for output, source in (("rise", "fall"), ("fall", "rise")):
        reference[output] = {"delay": values[f"out50_{output}"] - values[f"in50_{source}"],
                             "slew": values[f"in2_{source}"] - values[f"in1_{source}"]}
    return {"corner": corner_name, "load": load, "slew": slew, "edges": edges, "reference": reference}


# CANDIDATES

def candidates(corner_name, loads=LOADS):
    """The six candidate edges of one corner: stage 3's rising and falling output at each load."""
    found = []
    for load in loads:
        edges = chain((corner_name, load))["edges"]
        found += [edges["rise"], edges["fall"]]
    return found


def reference(corner_name, load):
    return chain((corner_name, load))["reference"]


# PRESCREEN

def stage_control(candidate, vdd, slews, index):
    """One tran of stage 4 driven by `candidate` rising, then falling; `slews` are the input's 20 % to 80 %
    times by input edge."""
    rising, falling = slews["rise"], slews["fall"]
    longest = max(rising, falling)
    rise_start = longest
    fall_start = rise_start + rising * candidate.duration + STAGE_SETTLE * longest
    stop = fall_start + falling * candidate.duration + STAGE_SETTLE * longest
    step = min(rising, falling) / measure.SLEW_SPAN / STEPS

    # both input edges
    up = [(0.0, 0.0)] + candidate.wave(rise_start, rising, 0.0, vdd)
    down = [(0.0, 0.0)] + candidate.wave(fall_start, falling, 0.0, -vdd)
    for points in (up, down):
        if 2 * len(points) > measure.ALTER_VALUES:
            raise StudyError(f"edge {candidate.name}: {len(points)} points are more than one alter takes")
    output = f"n{TEST_STAGE}"
    lines = [f"alter @vin[pwl] = [ {measure.pwl(up)} ]", f"alter @vfall[pwl] = [ {measure.pwl(down)} ]",
             f"tran {step:.4e} {stop:.12e} 0 {step:.4e}",
             f"meas tran fall_{index} when v({output})={vdd / 2:g} fall=1 from={rise_start:.12e} to={fall_start:.12e}",
             f"meas tran rise_{index} when v({output})={vdd / 2:g} rise=1 from={fall_start:.12e} to={stop:.12e}",
             "destroy all"]
    middles = {"fall": rise_start + rising * candidate.middle, "rise": fall_start + falling * candidate.middle}
    return lines, middles


def stage_delays(job):
    """Stage 4 of the chain, with the same stages 5 to 7 after it, driven by each edge in turn: its delay
    from input 50 % to output 50 % by output edge."""
    corner_name, load, slews, edges = job
    corner = kit.corner(corner_name)
    lines = header(corner, f"stage {corner_name} {femtofarads(load)} {len(edges)} edges")
    lines += ["vin a fall pwl(0 0 1 0)", "vfall fall 0 pwl(0 0 1 0)"] + stages(TEST_STAGE, STAGES, load)
    lines += [".control", "set num_threads=1"]
    all_middles = []
    for index, candidate in enumerate(edges):
        control, middles = stage_control(candidate, corner.vdd, slews, index)
        lines += control
        all_middles.append(middles)
    lines += [".endc", ".end"]
    expect = [f"{sense}_{index}" for index in range(len(edges)) for sense in OUTPUT_EDGES]
    values = spice.run("\n".join(lines), expect=expect).values
    return [{sense: values[f"{sense}_{index}"] - middles[sense] for sense in OUTPUT_EDGES}
            for index, middles in enumerate(all_middles)]


def prescreen(edges, chains, workers=WORKERS):
    """Stage error of each edge at each chain's corner and load, by output edge: (delay - reference) / reference.

    `chains` are results of chain(); the stage takes its input 20 % to 80 % times and reference delays from them.
    """

    # a rising input makes the stage's output fall
    jobs = [(found["corner"], found["load"],
             {"rise": found["reference"]["fall"]["slew"], "fall": found["reference"]["rise"]["slew"]}, list(edges))
            for found in chains]
    outcomes = runner.run_all(stage_delays, jobs, workers)
    failed(outcomes, [f"stage {job[0]} {femtofarads(job[1])}" for job in jobs])

    # relative errors
    errors = {candidate.name: {} for candidate in edges}
    for found, (delays, _) in zip(chains, outcomes):
        for candidate, delay in zip(edges, delays):
            by_load = errors[candidate.name].setdefault(found["corner"], {})
            by_load[femtofarads(found["load"])] = {
                sense: (delay[sense] - found["reference"][sense]["delay"]) / found["reference"][sense]["delay"]
                for sense in OUTPUT_EDGES}
    return errors


def failed(outcomes, names):
    problems = [f"{name}: {error}" for name, (_, error) in zip(names, outcomes) if error is not None]
    if problems:
        raise StudyError(f"{len(problems)} of {len(names)} runs failed\n" + "\n\n".join(problems))


# SUMMARY

def signed_worst(values):
    return max(values, key=abs)


def summary(errors):
    """Per edge: the worst |error| over everything, and the signed worst of each corner over loads and edges."""
    rows = []
    for name, by_corner in errors.items():
        per_corner = {corner: signed_worst(error for by_edge in by_load.values() for error in by_edge.values())
                      for corner, by_load in by_corner.items()}
        rows.append({"name": name, "worst": max(abs(value) for value in per_corner.values()), "corners": per_corner})
    return sorted(rows, key=lambda row: row["worst"])


def own_corner(errors, chains):
    """Each candidate's errors at the corner and load it was measured at: on the stage output edge that its
    own direction drives (a falling candidate drives the stage's rise), and on the other."""
    found = {}
    for result in chains:
        for sense, candidate in result["edges"].items():
            by_edge = errors[candidate.name][result["corner"]][femtofarads(result["load"])]
            driven = "rise" if sense == "fall" else "fall"
            other = "fall" if driven == "rise" else "rise"
            found[candidate.name] = {"own": by_edge[driven], "other": by_edge[other]}
    return found


def corner_label(name):
    return name.removeprefix("typ_").replace("p", ".")


def print_candidates(edges):
    print(f"{'candidate':32} {'t50':>6} {'total':>6}   (units of own 20-80 % time)")
    for candidate in edges:
        print(f"{candidate.name:32} {candidate.middle:6.3f} {candidate.duration:6.3f}")


def print_ranking(rows, corners, best):
    labels = [corner_label(name) for name in corners]
    print(f"{'rank':>4} {'edge':30} {'worst':>6}  " + " ".join(f"{label:>10}" for label in labels))
    ramp = next(index for index, row in enumerate(rows) if row["name"] == edge.RAMP.name)
    for index, row in enumerate(rows):
        if index < best or index == ramp:
            figures = " ".join(f"{100 * row['corners'][name]:+10.2f}" for name in corners)
            print(f"{index + 1:4d} {row['name']:30} {100 * row['worst']:6.2f}  {figures}")


def save(path, found, seconds):
    payload = {
        "crossings": list(CROSSINGS),
        "candidates": [{"name": candidate.name, "times": list(candidate.times), "levels": list(candidate.levels),
                        "middle": candidate.middle, "duration": candidate.duration} for candidate in found["edges"]],
        "ramp": {"name": edge.RAMP.name, "times": list(edge.RAMP.times), "levels": list(edge.RAMP.levels)},
        "chains": [{"corner": result["corner"], "load": result["load"], "ramp_slew": result["slew"],
                    "reference": result["reference"]} for result in found["chains"]],
        "errors": found["errors"],
        "ranking": found["ranking"],
        "own_corner": found["own"],
        "seconds": seconds,
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(payload, indent=1))


# STUDY

def study(corners=CORNERS, loads=LOADS, workers=WORKERS):
    """Candidates of every corner and load, prescreened with the ramp on every corner and load."""
    jobs = [(corner, load) for corner in corners for load in loads]
    outcomes = runner.run_all(chain, jobs, workers)
    failed(outcomes, [f"chain {corner} {femtofarads(load)}" for corner, load in jobs])
    chains = [result for result, _ in outcomes]
    edges = [result["edges"][sense] for result in chains for sense in OUTPUT_EDGES]
    errors = prescreen(edges + [edge.RAMP], chains, workers)
    return {"edges": edges, "chains": chains, "errors": errors, "ranking": summary(errors),
            "own": own_corner(errors, chains)}


# WHOLE LIBRARIES

def capacitance_copy(path, capacitance, rule, header):
    """A copy of a one-cell library beside it whose input pin capacitance is `capacitance` (F), named by `rule`."""
    text = Path(path).read_text()
    value = liberty.number(capacitance / header.capacitance_scale)
    changed, count = PIN_CAPACITANCE.subn(lambda match: f"{match.group(1)}capacitance : {value};", text)
    if count != 1:
        raise StudyError(f"{path}: {count} input pin capacitances, expected one")
    # the one figure serves both input edges, as in the libraries that this study compared
    changed = EDGE_CAPACITANCE.sub(lambda match: f"{match.group(1)}{match.group(2)}_capacitance : {value};", changed)
    copy = Path(path).with_name(f"{Path(path).stem}_{rule}.lib")
    copy.write_text(changed)
    return copy


def path_errors(report):
    """Signed path errors by case and input edge, and the cases not timed with their reasons."""
    timed, untimed = {}, {}
    for path in report.paths:
        if path.timed:
            if path.problem:
                raise StudyError(f"{report.corner} {path.name}: {path.problem}")
            timed[path.name] = {item.edge: item.error for item in path.edges}
        elif path.past:
            untimed[path.name] = "; ".join(path.past)
    return timed, untimed


def library_job(job):
    """One edge at one corner: inv_1's library built on it, and the timed paths on copies with either pin
    capacitance."""
    name, times, levels, corner_name = job
    waveform = edge.Edge(name, times, levels)
    build = flow.build_corner(corner_name, [CELL], waveform=waveform, folder=STUDY / "lib" / name)
    if CELL not in build.cells:
        return {"left_out": build.left_out[CELL], "worst": build.calibrations.get(CELL, {}).get("worst")}
    path = Path(build.library)
    header = liberty.read_header(path)
    capacitances = build.calibrations[CELL]["capacitance_f"]
    found = {"worst": build.calibrations[CELL]["worst"], "capacitance_f": capacitances, "paths": {}}
    for rule in RULES:
        library = capacitance_copy(path, capacitances[rule], rule, header)
        timed, untimed = path_errors(paths.check(library, corner_name))
        found["paths"][rule] = timed
        found["untimed"] = untimed
    return found


def libraries(edges, corners, workers=WORKERS):
    """Path errors of every edge at every corner, by capacitance rule, case and input edge."""
    jobs = [(item.name, item.times, item.levels, corner) for item in edges for corner in corners]
    outcomes = runner.run_all(library_job, jobs, workers)
    failed(outcomes, [f"library {name} {corner}" for name, _, _, corner in jobs])
    found = {}
    for (name, _, _, corner), (result, _) in zip(jobs, outcomes):
        found.setdefault(name, {})[corner] = result
    return found


def print_libraries(found, corners):
    """Worst signed path error per corner, over cases and input edges, for each edge and pin capacitance."""
    labels = [corner_label(name) for name in corners]
    print(f"{'edge':30} {'capacitance':11} {'worst':>6}  " + " ".join(f"{label:>10}" for label in labels))
    for name, by_corner in found.items():
        for rule in RULES:
            figures, worst = [], 0.0
            for corner in corners:
                result = by_corner[corner]
                if "left_out" in result:
                    figures.append(f"{'out':>10}")
                    continue
                value = signed_worst(error for by_edge in result["paths"][rule].values()
                                     for error in by_edge.values())
                worst = max(worst, abs(value))
                figures.append(f"{100 * value:+10.2f}")
            print(f"{name:30} {rule:11} {100 * worst:6.2f}  " + " ".join(figures))


def choice(found):
    """(edge, rule, worst): the edge and capacitance rule whose worst |path error| over every corner is least.

    An edge left out at any corner cannot be chosen, because its library would miss that corner.
    """
    rows = []
    for name, by_corner in found.items():
        if any("left_out" in result for result in by_corner.values()):
            continue
        for rule in RULES:
            errors = [abs(error) for result in by_corner.values() for by_edge in result["paths"][rule].values()
                      for error in by_edge.values()]
            if not errors:
                raise StudyError(f"{name} {rule}: no path was timed")
            rows.append((max(errors), name, rule))
    if not rows:
        raise StudyError("every edge was left out at some corner")
    worst, name, rule = min(rows)
    return name, rule, worst


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input edges from inv_1 chains, prescreened on one inv_1 stage.")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="repeatable; all twelve if left out")
    parser.add_argument("--load", action="append", type=float, help="fF, repeatable; 2, 6 and 20 if left out")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--best", type=int, default=10, help="rows of the ranked table")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--libraries", type=int, default=0, metavar="N",
                        help="also build inv_1's library on the ramp and the best N edges at every corner, "
                             "and time the chains on each")
    options = parser.parse_args(arguments)
    corners = options.corner or list(CORNERS)
    loads = [load * 1e-15 for load in options.load] if options.load else list(LOADS)
    start = time.perf_counter()

    found = study(corners, loads, options.workers)
    seconds = time.perf_counter() - start

    print_candidates(found["edges"])
    print()
    print_ranking(found["ranking"], corners, options.best)
    print()
    own = found["own"]
    for kind, label in (("own", "the edge it drives"), ("other", "the other edge")):
        worst = max(own, key=lambda name: abs(own[name][kind]))
        print(f"candidates at their own corner and load, on {label}: worst {100 * own[worst][kind]:+.2f} % ({worst})")
    runs = len(corners) * len(loads)
    print(f"{runs} chains and {runs} stage decks of {len(found['edges']) + 1} edges in {seconds:.0f} s "
          f"on {options.workers} workers")
    save(Path(options.out), found, seconds)
    if options.libraries:
        chosen = [row["name"] for row in found["ranking"] if row["name"] != edge.RAMP.name][:options.libraries]
        named = {candidate.name: candidate for candidate in found["edges"]}
        start = time.perf_counter()
        built = libraries([edge.RAMP] + [named[name] for name in chosen], corners, options.workers)
        print()
        print_libraries(built, corners)
        name, rule, worst = choice(built)
        print(f"chosen: {name} with the {rule} pin capacitance, worst path error {100 * worst:.2f} %")
        print(f"{len(built)} edges at {len(corners)} corners in {time.perf_counter() - start:.0f} s "
              f"on {options.workers} workers")
        LIBRARIES.write_text(json.dumps({"libraries": built, "chosen": {"name": name, "rule": rule, "worst": worst}},
                                        indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
