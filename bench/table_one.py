import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from niscale import calibrate, fit, kit, measure, model, netlist, runner, solver
from niscale.edge import RAMP

CELL = "sg13g2_inv_1"
SUPPLIES = ("1p20", "1p00", "0p80", "0p60", "0p40", "0p20")
TEMPERATURES = ("m40C", "25C", "125C")
CORNERS = [f"typ_{supply}V_{temperature}" for temperature in TEMPERATURES for supply in SUPPLIES]
WORKERS = 3
ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "table_one.rst"
RAW = ROOT / "build" / "bench" / "table_one.json"

# POINT SET
MULTIPLES = (1, 4, 16)    # loads, in units of the model's input capacitance
EDGES = model.EDGES
CLASSES = ("very slow", "slow", "fast")    # indexed by the model's region
FAST_SHARE = 0.25
SLOW_FACTOR = 4.0
NEAR_ZERO = 0.05          # |delay| below this share of Tout50

# COLUMNS
COLUMNS = (
    ("model_kit", "model", "ngspice, kit netlist"),
    ("model_solver", "model", "own solver"),
    ("solver_kit", "own solver", "ngspice, kit netlist"),
    ("paper_kit", "model with equation (9) for Vtinv", "ngspice, kit netlist"),
)
TOUT50 = "tout50_model_kit"

# PAPER'S TABLE I
PAPER_TABLE = {
    "25 C": {1.0: (1.50, 4.15), 0.8: (2.00, 5.40), 0.6: (1.40, 3.50), 0.4: (1.85, 6.15), 0.2: (3.30, 6.10)},
    "125 C": {1.0: (1.95, 5.00), 0.8: (2.65, 6.50), 0.6: (2.40, 4.55), 0.4: (2.20, 6.40), 0.2: (3.50, 6.60)},
}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Pick:
    edge: str
    multiple: int
    input_class: str
    tin: float            # s, input 0 % to 100 %
    load: float           # F
    tinref: float         # s, Section II.F
    tinrefslow: float     # s, inf where the output never crosses with the driver below threshold


# PICKS AND POINTS

def pick(inverter, vdd):
    """One input ramp per input class of Section II, for every load and edge."""
    capacitance = model.input_capacitance(inverter, vdd)
    picks = []
    for multiple in MULTIPLES:
        load = multiple * capacitance
        for edge in EDGES:
            # Tinref does not depend on the ramp, so any ramp serves here.
            tinref = float(model.terms(inverter, vdd, 1e-9, load, edge).tinref)
            slowest = float(model.tinrefslow(inverter, vdd, load, edge))
            bounds = (load, tinref, slowest)
            picks.append(Pick(edge, multiple, "fast", FAST_SHARE * tinref, *bounds))
            if math.isfinite(slowest):
                picks.append(Pick(edge, multiple, "slow", math.sqrt(tinref * slowest), *bounds))
                picks.append(Pick(edge, multiple, "very slow", SLOW_FACTOR * slowest, *bounds))
            else:
                picks.append(Pick(edge, multiple, "slow", SLOW_FACTOR * tinref, *bounds))
    return picks


def points(picks):
    """Distinct (Liberty slew, load) pairs of the picks, in pick order, with the load's multiple."""
    found = {}
    for item in picks:
        slew = float(f"{item.tin * measure.SLEW_SPAN:.9e}")
        found.setdefault((slew, item.load), item.multiple)
    return [(slew, load, multiple) for (slew, load), multiple in found.items()]


def relative(value, reference):
    return np.asarray(value, dtype=float) / np.asarray(reference, dtype=float) - 1.0


def summary(errors, names):
    """Mean of the magnitudes, and the worst error with its sign and point."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise TableError(f"errors must be finite and not empty, got {errors.tolist()}")
    worst = int(np.argmax(np.abs(errors)))
    return {"mean": float(np.mean(np.abs(errors))), "worst": float(errors[worst]), "at": names[worst]}


def duration(seconds):
    for scale, unit in ((1e-6, "us"), (1e-9, "ns")):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds / 1e-12:.3g} ps"


def point_name(edge, multiple, slew):
    return f"{edge}, {multiple} Cin, slew {duration(slew)}"


# ONE CORNER

def finite(label, values):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{label}: not every value is finite ({values.tolist()})")
    return values


def corner_figures(name):
    corner = kit.corner(name)
    cell = netlist.read_cell(CELL)
    params = fit.cell_params(cell, corner)
    inverter = calibrate.inverter(cell, params)
    vdd = corner.vdd
    picks = pick(inverter, vdd)
    found = points(picks)
    slews = np.array([slew for slew, _, _ in found])
    loads = np.array([load for _, load, _ in found])
    tins = slews / measure.SLEW_SPAN

    solved = solver.timings(inverter, vdd, tins, loads)
    # Table I is the paper's, on straight ramps, whatever the library's own input edge
    measured = measure.pulse_points(cell, corner, [(slew, load) for slew, load, _ in found], netlist="kit",
                                    steps=measure.GATE_STEPS, waveform=RAMP)

    figures = []
    for edge in EDGES:
        own = model.evaluate(inverter, vdd, tins, loads, edge)
        paper = model.evaluate(inverter, vdd, tins, loads, edge, rule="paper")
        region = model.terms(inverter, vdd, tins, loads, edge).region
        values = {
            "model": finite(f"{name} {edge} model delay", own.delay),
            "model_tout50": finite(f"{name} {edge} model Tout50", own.tout50),
            "paper": finite(f"{name} {edge} equation (9) delay", paper.delay),
            "solver": finite(f"{name} {edge} solver delay", solved[edge].delay),
            "kit": finite(f"{name} {edge} ngspice delay", [getattr(item, edge).delay for item in measured]),
            "kit_tout50": finite(f"{name} {edge} ngspice Tout50", [getattr(item, edge).tout50 for item in measured]),
        }
        for index, (slew, load, multiple) in enumerate(found):
            entry = {"edge": edge, "slew": slew, "load": load, "multiple": multiple,
                     "class": CLASSES[int(region[index])], "name": point_name(edge, multiple, slew)}
            entry.update({key: float(value[index]) for key, value in values.items()})
            figures.append(entry)

    for entry in figures:
        entry["model_kit"] = float(relative(entry["model"], entry["kit"]))
        entry["model_solver"] = float(relative(entry["model"], entry["solver"]))
        entry["solver_kit"] = float(relative(entry["solver"], entry["kit"]))
        entry["paper_kit"] = float(relative(entry["paper"], entry["kit"]))
        entry[TOUT50] = float(relative(entry["model_tout50"], entry["kit_tout50"]))
        entry["near_zero"] = bool(abs(entry["kit"]) < NEAR_ZERO * entry["kit_tout50"])

    names = [entry["name"] for entry in figures]
    summaries = {key: summary([entry[key] for entry in figures], names)
                 for key in [column for column, _, _ in COLUMNS] + [TOUT50]}
    misses = sorted({item.source["miss"] for item in params.values() if item.source.get("miss")})
    thresholds = {}
    for edge in EDGES:
        found_threshold = model.inverter_threshold(inverter, vdd, edge)
        thresholds[edge] = {"dc": found_threshold.vtinv, "paper": found_threshold.paper, "case": found_threshold.case}
    return {
        "corner": name, "vdd": vdd, "temp": corner.temp, "input_capacitance": model.input_capacitance(inverter, vdd),
        "picks": [dict(vars(item), tinrefslow=item.tinrefslow if math.isfinite(item.tinrefslow) else None)
                  for item in picks], "points": len(found), "figures": figures,
        "classes": {label: sum(entry["class"] == label for entry in figures) for label in CLASSES},
        "near_zero": sum(entry["near_zero"] for entry in figures),
        "summary": summaries, "fit_miss": misses, "vtinv": thresholds,
    }


# POOLED FIGURES

def pooled(results, key):
    figures = [entry for result in results for entry in result["figures"]]
    names = [f"{result['corner']}, {entry['name']}" for result in results for entry in result["figures"]]
    return summary([entry[key] for entry in figures], names)


# REPORT

def command_output(*arguments):
    return subprocess.run(arguments, cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()


def percent(value):
    return f"{value * 100:.2f}"


def signed(value):
    return f"{value * 100:+.2f}"


def list_table(title, header, rows, indent="   "):
    lines = [f".. list-table:: {title}", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return lines


def supply_label(vdd):
    return f"{vdd:.2f}"


def temperature_label(temp):
    return f"{temp:g} C"


def miss_phrase(results):
    missing = [result for result in results if result["fit_miss"]]
    if not missing:
        return "Every device fit of these corners meets its 10 % current bound."
    supplies = sorted({result["vdd"] for result in missing})
    lowest = min(supplies)
    above = all(result["fit_miss"] for result in results if result["vdd"] >= lowest)
    if above:
        where = f"at {lowest:g} V and above"
    else:
        where = "at " + ", ".join(result["corner"] for result in missing)
    return (f"The device fits {where} miss their 10 % current bound (rows niscale:fit:CORNER in "
            f"signoff/pending), so column 3 there includes that fit error.")


def render(results, run):
    figures = [entry for result in results for entry in result["figures"]]
    total = len(figures)
    classes = {label: sum(entry["class"] == label for entry in figures) for label in CLASSES}
    near = [(entry, result["corner"]) for result in results for entry in result["figures"] if entry["near_zero"]]
    overall = {key: pooled(results, key) for key in [column for column, _, _ in COLUMNS] + [TOUT50]}
    point_counts = sorted({result["points"] for result in results})

    lines = [
        ".. Generated by ``python bench/table_one.py``; do not edit.",
        "",
        "Table I of the delay model paper on sg13g2_inv_1",
        "=================================================",
        "",
        "We compare the charge-based inverter delay of \"CMOS Inverter Analytical Delay Model Considering All "
        "Operating Regions\" (ISCAS 2014) with ngspice runs of the kit netlist of sg13g2_inv_1, in the manner of "
        "the paper's Table I. The devices are fitted per corner by ``fit.cell_params`` and the inverter is "
        "built from them by ``calibrate.inverter``.",
        "",
        "Method",
        "------",
        "",
        "At each corner the loads are 1, 4 and 16 times the model's input capacitance. For every load and "
        "output edge three input ramps are picked, one per input class of Section II, with Tinref from "
        "Section II.F and Tinrefslow from the model:",
        "",
        "- fast, a ramp of Tinref / 4",
        "- slow, the geometric mean of Tinref and Tinrefslow, or 4 x Tinref where Tinrefslow is infinite",
        "- very slow, 4 x Tinrefslow, only where Tinrefslow is finite",
        "",
        "The ramps are full 0 % to 100 % ramps, and the Liberty slew handed to ngspice is "
        f"{measure.SLEW_SPAN:g} of the ramp. "
        "The picks of a corner are pooled into one list of distinct (slew, load) points "
        f"({' or '.join(str(count) for count in point_counts)} per corner), and each point gives both edges. "
        "Each figure is classed by the model's own region at its point. "
        f"Of the {total} figures, {classes['fast']} are fast, {classes['slow']} slow and "
        f"{classes['very slow']} very slow.",
        "",
        "The ngspice runs take the kit netlist, all points of a corner in one process, at "
        f"{measure.GATE_STEPS} steps per ramp and per output transition. "
        "The errors are relative errors of the delay (value / reference - 1). "
        "The mean is taken over the magnitudes and the worst keeps its sign.",
        "",
    ]
    lines += list_table("Columns", ["column", "value", "reference"],
                        [[str(number), value, reference] for number, (_, value, reference) in enumerate(COLUMNS, 1)])
    lines += [
        "",
        "Column 2 is the approximation error of the closed forms, column 3 the error of the device fit, and "
        "column 4 the cost of equation (9) over the exact DC balance for Vtinv. "
        + miss_phrase(results),
        "",
        "The delay is Tout50 - Tin/2, which comes near zero or changes sign for slow ramps, where its relative "
        "error means little. The Tout50 error of column 1 is therefore given beside the delay (T50). "
        f"Of the {total} figures, {len(near)} {'has' if len(near) == 1 else 'have'} a measured |delay| below "
        f"{NEAR_ZERO * 100:g} % of the measured Tout50.",
        "",
        "Results",
        "-------",
        "",
        "Errors are in %. The classes column counts the figures of a corner as very slow / slow / fast.",
        "",
    ]
    header = ["Vdd (V)", "classes"]
    for number in range(1, len(COLUMNS) + 1):
        header += [f"{number} mean", f"{number} worst"]
    header += ["T50 mean", "T50 worst"]
    for temperature in TEMPERATURES:
        rows = []
        chosen = [result for result in results if result["corner"].endswith(f"_{temperature}")]
        for result in chosen:
            counts = "/".join(str(result["classes"][label]) for label in CLASSES)
            row = [supply_label(result["vdd"]), counts]
            for key in [column for column, _, _ in COLUMNS] + [TOUT50]:
                row += [percent(result["summary"][key]["mean"]), signed(result["summary"][key]["worst"])]
            rows.append(row)
        lines += list_table(f"sg13g2_inv_1, typical, {temperature_label(chosen[0]['temp'])}", header, rows)
        lines.append("")

    lines += [
        "Over all corners the pooled figures are as follows.",
        "",
    ]
    rows = []
    for number, (key, _, _) in enumerate(COLUMNS, 1):
        rows.append([str(number), percent(overall[key]["mean"]), signed(overall[key]["worst"]), overall[key]["at"]])
    rows.append(["T50", percent(overall[TOUT50]["mean"]), signed(overall[TOUT50]["worst"]), overall[TOUT50]["at"]])
    lines += list_table(f"All {len(results)} corners", ["column", "mean (%)", "worst (%)", "worst at"], rows)
    lines.append("")

    lines += [
        "Paper's Table I",
        "---------------",
        "",
        "The paper's own figures are shown for comparison only. They were measured on the paper's own "
        "devices with 13200 configurations per supply and temperature, so they are not comparable one to one "
        "with the figures above.",
        "",
    ]
    rows = []
    for vdd in sorted(PAPER_TABLE["25 C"], reverse=True):
        row = [f"{vdd:.1f}"]
        for temperature in PAPER_TABLE:
            row += [f"{value:.2f}" for value in PAPER_TABLE[temperature][vdd]]
        rows.append(row)
    lines += list_table("Paper, Table I, delay error (%)",
                        ["Vdd (V)", "25 C average", "25 C worst", "125 C average", "125 C worst"], rows)
    lines += [
        "",
        "Over all its settings the paper gives about 2.3 % average and 6.6 % worst.",
        "",
        "What stands out",
        "---------------",
        "",
    ]
    lines += standouts(results, overall, near)
    lines += [
        "",
        "Run",
        "---",
        "",
        f"The figures come from one run of ``python bench/table_one.py`` on {run['date']} at commit "
        f"{run['commit']}{run['dirty']}, on {WORKERS} workers, in {run['minutes']:.1f} minutes of wall time "
        "(device fits already in ``build/fit`` are read, not refitted). "
        "The raw figures are written to ``build/bench/table_one.json``.",
    ]
    return "\n".join(lines) + "\n"


def standouts(results, overall, near):
    keys = [column for column, _, _ in COLUMNS]
    largest = max(range(len(keys)), key=lambda index: overall[keys[index]]["mean"])
    lines = [f"- Column {largest + 1} has the largest pooled mean, {percent(overall[keys[largest]]['mean'])} %."]
    for number, key in enumerate(keys, 1):
        worst_corner = max(results, key=lambda result: result["summary"][key]["mean"])
        lines.append(f"- Column {number} is worst at {overall[key]['at']} ({signed(overall[key]['worst'])} %). "
                     f"Its largest corner mean is {percent(worst_corner['summary'][key]['mean'])} % at "
                     f"{worst_corner['corner']}.")

    # equation (9) against the exact balance
    pairs = [(abs(entry["paper_kit"] - entry["model_kit"]), result["corner"], entry["name"])
             for result in results for entry in result["figures"]]
    spread, corner, name = max(pairs)
    lines.append(f"- Equation (9) moves the delay error by at most {percent(spread)} points over the exact DC "
                 f"balance, at {corner}, {name}.")
    offsets = [(abs(item["paper"] - item["dc"]), result["corner"], edge, item["case"])
               for result in results for edge, item in result["vtinv"].items()]
    offset, corner, edge, case = max(offsets)
    lines.append(f"- Equation (9) places Vtinv up to {offset * 1e3:.0f} mV from the DC balance, at {corner} ({edge} edge, "
                 f"case ({case}) of Section II.A).")

    # approximation against fit
    above = sum(result["summary"]["model_solver"]["mean"] > result["summary"]["solver_kit"]["mean"]
                for result in results)
    lines.append(f"- Column 2 has a larger mean than column 3 at {above} of {len(results)} corners "
                 f"(pooled {percent(overall['model_solver']['mean'])} % against "
                 f"{percent(overall['solver_kit']['mean'])} %).")

    # fit error where the fit misses its bound
    missing = [entry["solver_kit"] for result in results if result["fit_miss"] for entry in result["figures"]]
    meeting = [entry["solver_kit"] for result in results if not result["fit_miss"] for entry in result["figures"]]
    if missing and meeting:
        lines.append(f"- Column 3 averages {percent(np.mean(np.abs(missing)))} % at the corners whose fits miss "
                     f"their bound and {percent(np.mean(np.abs(meeting)))} % at the others.")

    # classes
    without = [result for result in results if result["classes"]["slow"] == 0]
    if without:
        ratios = [item["tinrefslow"] / item["tinref"] for result in without for item in result["picks"]
                  if item["tinrefslow"] is not None]
        corners = ", ".join(result["corner"] for result in without)
        lines.append(f"- No figure is classed slow at {corners}. Tinrefslow there equals Tinref to within "
                     f"{max(ratios) - 1.0:.1e} of it, so the model has no slow class and the slow pick lies "
                     "on the boundary."
                     if len(ratios) == sum(len(result["picks"]) for result in without) else
                     f"- No figure is classed slow at {corners}.")
    if len(near) == 1:
        entry, corner = near[0]
        lines.append(f"- The one figure with a near-zero delay, at {corner}, {entry['name']}, has a column 1 delay "
                     f"error of {signed(entry['model_kit'])} % against {signed(entry[TOUT50])} % on Tout50.")
    elif near:
        delay = max(abs(entry["model_kit"]) for entry, _ in near)
        tout50 = max(abs(entry[TOUT50]) for entry, _ in near)
        lines.append(f"- Over the {len(near)} figures with a near-zero delay the largest column 1 delay error is "
                     f"{percent(delay)} % against {percent(tout50)} % on Tout50.")
    return lines


# MAIN

def main():
    start = time.perf_counter()
    outcomes = runner.run_all(corner_figures, CORNERS, max_workers=WORKERS)
    failed = [f"{name}: {error}" for name, (_, error) in zip(CORNERS, outcomes) if error is not None]
    if failed:
        print("\n".join(failed), file=sys.stderr)
        sys.exit(1)
    results = [result for result, _ in outcomes]
    minutes = (time.perf_counter() - start) / 60.0

    dirty = command_output("git", "status", "--porcelain", "--", "niscale", "bench", "decks")
    run = {"date": command_output("date"), "commit": command_output("git", "rev-parse", "--short", "HEAD"),
           "dirty": " with local changes" if dirty else "", "minutes": minutes, "workers": WORKERS}
    RAW.parent.mkdir(parents=True, exist_ok=True)
    RAW.write_text(json.dumps({"run": run, "corners": results}, indent=1))
    REPORT.write_text(render(results, run))
    print(f"wrote {REPORT.relative_to(ROOT)} and {RAW.relative_to(ROOT)} in {minutes:.1f} minutes")


if __name__ == "__main__":
    main()
