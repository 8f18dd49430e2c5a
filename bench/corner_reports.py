"""Writes doc/corners.rst, the corner reports, from the outputs of `make lib`, `make check`, `make fullgrid`,
`make histograms` and `make signoff-all`.

    python bench/corner_reports.py --run "commit abc1234, make lib check fullgrid on 6 workers"

Every figure is read from build/ (build/lib/CORNER/build.json, the library, build/checks/*_CORNER.json and, at each
corner for which the kit ships a Liberty, signoff's reference csv and report.json under build/signoff/sg13g2) or
doc/figures; a missing or unreadable output stops the script, and so does a cell that is neither written nor left out
at a corner. --run names the runs that made the outputs, and is written into the document as it is given.

    python bench/corner_reports.py --run "..." --on-demand typ_0p45V_125C

--on-demand adds a corner built off the specification's list (python -m niscale lib --supply 0.45 --temp 125). Its
figures are read from build/lib/CORNER/build.json and unseen.json, signoff's build/signoff/CORNER/report.json and,
where the full grid was run there, build/checks/fullgrid_CORNER.json.
"""
import argparse
import csv
import hashlib
import json
import math
import statistics
import sys
import textwrap
from decimal import Decimal, InvalidOperation
from pathlib import Path

from niscale import flow, kit, liberty
from niscale.checks import pending, unseen as unseen_check
from niscale.flow import library_path

LIB = kit.ROOT / "build" / "lib"
CHECKS = kit.ROOT / "build" / "checks"
PENDING = kit.ROOT / "signoff" / "pending"
OUT = kit.ROOT / "doc" / "corners.rst"
FIGURES = kit.ROOT / "doc" / "figures"
SIGNOFF = kit.ROOT / "build" / "signoff" / "sg13g2"
ON_DEMAND = kit.ROOT / "build" / "signoff"      # signoff's report of each corner on demand, in a folder of its name
CONFIGURATIONS = kit.ROOT / "build" / "ondemand"
CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_buf_4")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RAW = ("fit_tout50", "approximation_tout50", "approximation_delay")
KINDS = ("random", "stratified", "added")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
STATUSES = {"pass": "passed", "fail": "failed", "error": "failed", "open": "open", "n/a": "not applicable"}


class ReportError(Exception):
    pass


def corner_order(corners):
    """By process as the configuration first names it, then supply from high to low, then temperature."""
    processes = list(dict.fromkeys(corner.process for corner in corners))
    return sorted(corners, key=lambda corner: (processes.index(corner.process), -corner.vdd, corner.temp))


CORNERS = tuple(corner.name for corner in corner_order(kit.corners()))


# READING

def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def read(path, reader):
    data = load(path)
    try:
        return reader(data)
    except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise ReportError(f"cannot read {path}: {error!r}") from None


def read_library(corner):
    try:
        return liberty.read_library(library_path(corner, LIB))
    except (OSError, liberty.LibertyError) as error:
        raise ReportError(f"cannot read the library of {corner.name}: {error}") from None


def entry(item):
    return {key: float(item[key]) for key in ("slew_s", "load_f", "ngspice_s", "table_s", "error")}


def fullgrid_figures(data):
    cells = {}
    for row in data["tables"]:
        cell, table = str(row["cell"]), row["table"]
        if table not in TABLES:
            raise ReportError(f"unknown full-grid table {table}")
        if table in cells.get(cell, {}):
            raise ReportError(f"the full grid repeats {cell} {table}")
        histogram = [(str(label), int(count)) for label, count in row["histogram"]]
        if sum(count for _, count in histogram) != int(row["entries"]):
            raise ReportError(f"the histogram of {cell} {table} does not hold its {row['entries']} entries")
        cells.setdefault(cell, {})[table] = {
            "entries": int(row["entries"]), "misses": [entry(item) for item in row["misses"]],
            "worst": entry(row["worst"]), "histogram": histogram}
    for cell, rows in cells.items():
        if set(rows) != set(TABLES):
            raise ReportError(f"the full grid of {cell} has {', '.join(rows)}, not {', '.join(TABLES)}")
        if len({row["entries"] for row in rows.values()}) != 1:
            raise ReportError(f"the tables of {cell} differ in their full-grid entries")
    bound = data["bound"]
    return {"command": str(data["command"]), "steps": int(data["steps"]), "workers": int(data["workers"]),
            "wall_s": float(data["wall_s"]), "bound": (float(bound["percent"]), float(bound["seconds"])),
            "cells": cells, "left_out": [str(cell) for cell in data.get("left_out", {})]}


def unseen_item(item):
    if item["table"] not in TABLES or item["kind"] not in KINDS:
        raise ReportError(f"unknown unseen figure {item['table']} of kind {item['kind']}")
    return {"table": item["table"], "kind": item["kind"], "slew_s": float(item["slew"]), "load_f": float(item["load"]),
            "error": float(item["error"]), "passed": bool(item["passed"])}


def every_table(cell, items):
    missing = [table for table in TABLES if not any(item["table"] == table for item in items)]
    if missing:
        raise ReportError(f"no unseen figures of {cell} {', '.join(missing)}")


def unseen_figures(data):
    cells = {}
    for item in data["items"]:
        cells.setdefault(str(item["cell"]), []).append(unseen_item(item))
    for cell, items in cells.items():
        every_table(cell, items)
    return cells


def on_demand_unseen(data):
    """The unseen figures of a corner on demand by cell, each with the verdict that the build gave it."""
    cells = {}
    for cell, found in data.items():
        others = sorted({str(item["cell"]) for item in found["items"]} - {cell})
        if others:
            raise ReportError(f"the unseen figures of {cell} hold figures of {', '.join(others)}")
        items = [unseen_item(item) for item in found["items"]]
        every_table(cell, items)
        if not isinstance(found["passed"], bool):
            raise ReportError(f"the verdict of {cell} is {found['passed']!r}")
        if found["passed"] != all(item["passed"] for item in items):
            raise ReportError(f"{cell} is marked {'passed' if found['passed'] else 'failed'}, which its figures "
                              "contradict")
        cells[str(cell)] = {"passed": found["passed"], "items": items}
    return cells


def signoff_verdict(data):
    verdict = data["verdict"]
    if verdict not in VERDICTS:
        raise ValueError(f"verdict {verdict!r}")
    checks = {}
    for name, check in data["checks"].items():
        if check["status"] not in STATUSES:
            raise ValueError(f"check {name} has status {check['status']!r}")
        checks[str(name)] = check["status"]
    if not checks:
        raise ValueError("no check")
    return {"name": str(data["name"]), "verdict": verdict, "checks": checks,
            "not_run": [str(name) for name in data["not_run"]],
            "inputs": {str(path): str(digest) for path, digest in data["inputs"].items()}}


def path_figures(data):
    paths = []
    for path in data["paths"]:
        edges = [{"edge": str(edge["edge"]), "sta_s": float(edge["sta_s"]), "ngspice_s": float(edge["ngspice_s"]),
                  "error": float(edge["error"])} for edge in path["edges"]]
        paths.append({"name": str(path["name"]), "timed": bool(path["timed"]), "edges": edges,
                      "label": str(path["label"]), "transition_s": float(path["transition_s"]),
                      "missing": [str(key) for key in path["missing"]], "past": [str(text) for text in path["past"]],
                      "problem": str(path["problem"])})
    # A corner whose written cells build no chain has a failing gate; the report says so instead of stopping.
    if not any(path["edges"] for path in paths) and (bool(data["passed"]) or not all(path["missing"] for path in paths)):
        raise ReportError("no timed path")
    return {"bound": float(data["bound"]), "pin_loaded_bound": float(data["pin_loaded_bound"]),
            "passed": bool(data["passed"]), "paths": paths}


def solver_figures(data):
    return {str(figure): (float(value["worst"]), float(value["bound"])) for figure, value in data.items()}


def playback_figures(data):
    return {str(cell): {str(figure): (float(value["median"]), float(value["worst"]))
                        for figure, value in figures.items()} for cell, figures in data.items()}


def build_figures(data):
    return {"library": str(data["library"]), "cells": [str(cell) for cell in data["cells"]],
            "left_out": {str(cell): str(reason) for cell, reason in data["left_out"].items()},
            "calibrations": {str(cell): {"worst": {name: float(found["worst"][name]) for name in RAW}}
                             for cell, found in data["calibrations"].items()},
            "indexes": {str(cell): [int(count) for count in size] for cell, size in data["indexes"].items()},
            "ends": {str(cell): {"slew_s": float(end["slew_s"]), "scaled_kit_end_s": float(end["scaled_kit_end_s"]),
                                 "ratio": float(end["ratio"]), "load_f": float(end["load_f"])}
                     for cell, end in data["ends"].items()},
            "header": str(data["axes"]["header_corner"]), "scale": float(data["axes"]["scale"])}


def figure_name(corner_name):
    process, supply = corner_name.split("_")[:2]
    return f"fullgrid_{process}_{supply}.png"


# KIT MEDIAN

def half_digit(text):
    """Half a unit in the last digit that the text writes."""
    return 0.5 * 10.0 ** Decimal(text.strip()).as_tuple().exponent


def error_span(own, kit_value, own_half, kit_half):
    """Least and greatest |own - kit| / kit with each time moved by up to its half digit."""
    ratios = [(own + a) / (kit_value + b) for a in (-own_half, own_half) for b in (-kit_half, kit_half)]
    low, high = min(ratios) - 1, max(ratios) - 1
    return (0.0 if low <= 0 <= high else min(abs(low), abs(high))), max(abs(low), abs(high))


def reference_rows(path, cell_names):
    """Per cell, (error, least, greatest) of every row of signoff's reference csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise ReportError(f"{path} has no column {', '.join(missing)}")
            rows = list(reader)
    except (OSError, csv.Error) as error:
        raise ReportError(f"cannot read {path}: {error}") from None

    found = {cell: [] for cell in cell_names}
    for number, row in enumerate(rows, start=1):
        cell, table = row["cell"], row["table"]
        if cell not in found:
            raise ReportError(f"{path} row {number}: {cell} is not among {names_text(cell_names)}")
        if table not in TABLES:
            raise ReportError(f"{path} row {number}: unknown table {table}")
        values = []
        for name in ("own_ps", "kit_ps"):
            text = row[name]
            try:
                value, half = float(text), half_digit(text)
            except (TypeError, ValueError, InvalidOperation, OverflowError):
                raise ReportError(f"{path} row {number}: cannot read {name} {text!r}") from None
            if not math.isfinite(value):
                raise ReportError(f"{path} row {number}: {name} is {text!r}")
            values += [value, half]
        own, own_half, kit_value, kit_half = values
        if kit_value - kit_half <= 0:
            raise ReportError(f"{path} row {number}: kit_ps {row['kit_ps']!r} is no positive time")
        found[cell].append((abs(own - kit_value) / kit_value, *error_span(own, kit_value, own_half, kit_half)))
    empty = [cell for cell, errors in found.items() if not errors]
    if empty:
        raise ReportError(f"{path} has no rows of {names_text(empty)}")
    return found


def signoff_figure(data, key):
    value = data["figures"][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} is {value!r}, not a number")
    return float(value)


def kit_figures(corner_name, cell_names):
    """At one shipped corner, the medians of |own - kit| / kit per cell and over every row, the span that the csv's
    rounding allows, and signoff's figure. A corner with no written cell has no tables to compare, and no figures."""
    if not cell_names:
        return {"corner": corner_name, "cells": {}}
    table = SIGNOFF / "models" / f"reference.{corner_name}.csv"
    report = SIGNOFF / "report.json"
    key = f"kit_median_error_{corner_name}_plain_pct"
    found = reference_rows(table, cell_names)
    every = [row for rows in found.values() for row in rows]
    signoff_pct = read(report, lambda data: signoff_figure(data, key))
    return {"corner": corner_name, "csv": table, "report": report, "key": key, "signoff_pct": signoff_pct,
            "cells": {cell: (len(rows), statistics.median(row[0] for row in rows)) for cell, rows in found.items()},
            "count": len(every), "median": statistics.median(row[0] for row in every),
            "span": tuple(statistics.median(row[side] for row in every) for side in (1, 2))}


def list_row(rows, item):
    """The row of signoff/pending whose key matches the item, or None."""
    for row in rows:
        if pending.matches(row.key, item):
            return row
    return None


def gather(corner_name, cell_names=CELLS, rows=()):
    corner = kit.corner(corner_name)
    build = read(library_path(corner, LIB).parent / "build.json", build_figures)
    listed = list_row(rows, f"sg13g2:liberty:{corner_name}/present")
    if not build["cells"]:
        return whole_corner(corner, build, listed, cell_names)
    found = {
        "corner": corner,
        "listed": listed,
        "build": build,
        "fullgrid": read(CHECKS / f"fullgrid_{corner_name}.json", fullgrid_figures),
        "unseen": read(CHECKS / f"unseen_{corner_name}.json", unseen_figures),
        "paths": read(CHECKS / f"paths_{corner_name}.json", path_figures),
        "solver": read(CHECKS / f"solver_{corner_name}.json", solver_figures),
        "playback": read(CHECKS / f"playback_{corner_name}.json", playback_figures),
    }
    library = read_library(corner)

    # WRITTEN OR LEFT OUT
    written, left_out = build["cells"], build["left_out"]
    extra = sorted((set(written) | set(left_out)) - set(cell_names))
    if extra:
        raise ReportError(f"{corner_name}: the build also holds {', '.join(extra)}; name every cell with --cell")
    for cell in cell_names:
        if cell in written and cell in left_out:
            raise ReportError(f"{corner_name}: {cell} is both written and left out")
        if cell not in written and cell not in left_out:
            raise ReportError(f"{corner_name}: {cell} is neither written nor left out")
    stale = [cell for cell in found["fullgrid"]["left_out"] if cell not in left_out]
    if stale:
        raise ReportError(f"{corner_name}: the full grid takes {', '.join(stale)} as left out, but the build wrote it")
    for source, cells in (("library", library), ("full grid", found["fullgrid"]["cells"]),
                          ("unseen points", found["unseen"]), ("playback", found["playback"])):
        missing = [cell for cell in written if cell not in cells]
        if missing:
            raise ReportError(f"{corner_name}: the {source} lacks {', '.join(missing)}, which is written")
        stray = sorted(set(cells) - set(written))
        if stray:
            raise ReportError(f"{corner_name}: the {source} holds {', '.join(stray)}, which is not written")

    found["cells"] = {}
    for cell in cell_names:
        if cell in left_out:
            row = list_row(rows, f"sg13g2:liberty:{cell}/{corner_name}/present")
            found["cells"][cell] = {"reason": left_out[cell], "listed": row.key if row else ""}
            continue
        for part in ("calibrations", "indexes"):
            if cell not in build[part]:
                raise ReportError(f"{corner_name}: build.json has no {part} of {cell}")
        found["cells"][cell] = {"model": library[cell], "index": build["indexes"][cell],
                                "worst": build["calibrations"][cell]["worst"], "end": build["ends"].get(cell),
                                "tables": found["fullgrid"]["cells"][cell], "unseen": found["unseen"][cell],
                                "playback": found["playback"][cell]}
    return found


def gather_on_demand(corner_name, cell_names=CELLS):
    """A corner off the specification's list: its build, its own unseen points, signoff's report of its library
    and, where one was run, its full grid."""
    if any(entry.name == corner_name for entry in kit.corners()):
        raise ReportError(f"{corner_name} is a corner of the specification; give it with --corner")
    corner = kit.corner(corner_name)
    library = library_path(corner, LIB)
    build = read(library.parent / "build.json", build_figures)
    judged = read(library.parent / "unseen.json", on_demand_unseen)
    written, left_out = build["cells"], build["left_out"]

    # WRITTEN OR LEFT OUT
    extra = sorted((set(written) | set(left_out)) - set(cell_names))
    if extra:
        raise ReportError(f"{corner_name}: the build also holds {', '.join(extra)}; name every cell with --cell")
    both = [cell for cell in written if cell in left_out]
    if both:
        raise ReportError(f"{corner_name}: {', '.join(both)} written and left out at once")
    for cell in written:
        if cell not in judged:
            raise ReportError(f"{corner_name}: {cell} is written, but unseen.json does not judge it")
        if not judged[cell]["passed"]:
            raise ReportError(f"{corner_name}: {cell} is written, but missed its unseen points")
    stray = sorted(set(judged) - set(written) - set(left_out))
    if stray:
        raise ReportError(f"{corner_name}: unseen.json judges {', '.join(stray)}, which the build neither wrote nor "
                          "left out")

    # FULL GRID OF ONE CELL
    grid = None
    if (CHECKS / f"fullgrid_{corner_name}.json").exists():
        grid = read(CHECKS / f"fullgrid_{corner_name}.json", fullgrid_figures)
        stale = [cell for cell in grid["left_out"] if cell not in left_out]
        stale += [cell for cell in grid["cells"] if cell not in written]
        if stale:
            raise ReportError(f"{corner_name}: the full grid does not match the build at {', '.join(stale)}")

    found = {"corner": corner, "build": build, "fullgrid": grid, "signoff": None, "cells": {}}
    for cell in cell_names:
        if cell in written or cell in left_out:
            found["cells"][cell] = {"reason": left_out.get(cell), "unseen": judged.get(cell),
                                    "end": build["ends"].get(cell),
                                    "tables": grid["cells"].get(cell) if grid else None}
    if not found["cells"]:
        raise ReportError(f"{corner_name}: the build holds none of {names_text(cell_names)}")
    if written:
        found["signoff"] = signoff_of(corner, library)
    return found


def signoff_of(corner, library):
    """Signoff's report of the corner, which must have judged the library as it stands."""
    path = ON_DEMAND / corner.name / "report.json"
    report = read(path, signoff_verdict)
    if report["name"] != corner.name:
        raise ReportError(f"{path} is signoff's report of {report['name']}, not of {corner.name}")
    try:
        digest = hashlib.sha256(library.read_bytes()).hexdigest()
    except OSError as error:
        raise ReportError(f"cannot read the library of {corner.name}: {error}") from None
    judged = [value for name, value in report["inputs"].items() if (kit.ROOT / name).resolve() == library.resolve()]
    if judged != [digest]:
        raise ReportError(f"{path} did not judge {shown(library)} as it stands; run signoff on "
                          f"{shown(CONFIGURATIONS / (corner.name + '.toml'))} again")
    return report


def whole_corner(corner, build, listed, cell_names):
    """A corner whose build left every cell out: no gate runs there, and the list must name the corner."""
    if listed is None:
        raise ReportError(f"{corner.name}: every cell was left out, and sg13g2:liberty:{corner.name}/present is not "
                          "on the list")
    missing = [cell for cell in cell_names if cell not in build["left_out"]]
    if missing:
        raise ReportError(f"{corner.name}: the build wrote no cell and did not leave out {', '.join(missing)}")
    cells = {cell: {"reason": build["left_out"][cell], "listed": listed.key} for cell in cell_names}
    return {"corner": corner, "listed": listed, "build": build, "whole": True, "cells": cells}


def gated(data):
    """The corners whose library holds a cell, so that their gates ran."""
    return {name: found for name, found in data.items() if not found.get("whole")}


def one(values, what):
    values = set(values)
    if len(values) != 1:
        raise ReportError(f"{what} differ between the corners")
    return values.pop()


# TEXT

def ps(value):
    """A time in the unit that suits it."""
    for scale, unit in ((1e-12, "ps"), (1e-9, "ns"), (1e-6, "us")):
        if abs(value) < 1000 * scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value * 1e3:.4g} ms"


def ff(value):
    return f"{value * 1e15:.4g} fF"


def worst_text(item):
    return f"{item['error']:+.2%} at {ps(item['slew_s'])}, {item['load_f'] * 1e15:.3g} fF"


def names_text(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table_rst(header, rows, caption=""):
    """A grid table; a row shorter than the header spans its last cell over the columns left."""
    count = len(header)
    widths = [len(text) for text in header]
    for row in rows:
        width_row = row if len(row) == count else row[:-1]
        for number, text in enumerate(width_row):
            widths[number] = max(widths[number], len(text))
    for row in rows:
        if len(row) < count:
            span = sum(widths[len(row) - 1:]) + 3 * (count - len(row))
            longest = max(len(word) for word in row[-1].split())
            widths[-1] += max(0, longest - span)

    def lines_of(row):
        spans = widths[:len(row) - 1] + [sum(widths[len(row) - 1:]) + 3 * (count - len(row))]
        wrapped = [textwrap.wrap(text, width, break_long_words=False) or [""] for text, width in zip(row, spans)]
        height = max(len(lines) for lines in wrapped)
        return ["| " + " | ".join((lines[number] if number < len(lines) else "").ljust(width)
                                  for lines, width in zip(wrapped, spans)) + " |" for number in range(height)]

    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule] + lines_of(header) + [rule.replace("-", "=")]
    for row in rows:
        lines += lines_of(row) + [rule]
    if caption:
        return [f".. table:: {caption}", ""] + ["   " + line for line in lines] + [""]
    return lines + [""]


def left_out_text(state):
    listed = (f"Listed as ``{state['listed']}``." if state["listed"]
              else "No row of ``signoff/pending`` lists it.")
    return f"Left out: {state['reason']}. {listed}"


def summary_rows(data):
    rows = []
    for name, found in data.items():
        corner = name + (" (listed)" if found["listed"] else "")
        for cell, state in found["cells"].items():
            if "reason" in state:
                rows.append([corner, cell, left_out_text(state)])
                continue
            grid = state["tables"]
            row = [corner, cell, str(grid[TABLES[0]]["entries"])]
            row += [f"{len(grid[table]['misses'])}, {grid[table]['worst']['error']:+.2%}" for table in TABLES]
            unseen = max(state["unseen"], key=lambda item: abs(item["error"]))
            row.append(f"{sum(not item['passed'] for item in state['unseen'])}, {unseen['error']:+.2%}")
            row.append(ps(state["end"]["slew_s"]) if state["end"] else "none")
            row.append(ff(state["model"].input_capacitance))
            row.append(", ".join(f"{state['worst'][figure]:+.1%}" for figure in RAW))
            rows.append(row)
    return rows


def path_rows(data):
    names = list(dict.fromkeys(path["name"] for found in gated(data).values() for path in found["paths"]["paths"]))
    rows = []
    for name, found in data.items():
        if found.get("whole"):
            rows.append([name] + ["corner left out"] * len(names))
            continue
        row = [name]
        for path_name in names:
            chosen = [path for path in found["paths"]["paths"] if path["name"] == path_name]
            timed = [path for path in chosen if path["timed"]]
            if not chosen:
                row.append("absent")
            elif not timed:
                row.append("not timed")
            else:
                row.append(", ".join(f"{edge} {worst_error(timed, edge):+.1%}" for edge in ("rise", "fall")))
        rows.append(row)
    return names, rows


def worst_error(paths, edge):
    """The error of greatest size, with its sign, of one input edge over a chain's timed input transitions."""
    errors = [item["error"] for path in paths for item in path["edges"] if item["edge"] == edge]
    if not errors:
        raise ReportError(f"no {edge} input timed on {paths[0]['name']}")
    return max(errors, key=abs)


def supply_histograms(data):
    """Full-grid histogram counts summed over every written cell at the corners of each supply, per table."""
    lines = []
    supplies = sorted({found["corner"].vdd for found in gated(data).values()}, reverse=True)
    for vdd in supplies:
        chosen = [found for found in gated(data).values() if found["corner"].vdd == vdd]
        labels, counts = None, {}
        for found in chosen:
            for cell, rows in found["fullgrid"]["cells"].items():
                for table, row in rows.items():
                    if labels is None:
                        labels = [label for label, _ in row["histogram"]]
                        counts = {name: [0] * len(labels) for name in TABLES}
                    if [label for label, _ in row["histogram"]] != labels:
                        raise ReportError(f"histogram bins differ at {found['corner'].name} {cell} {table}")
                    for number, (_, count) in enumerate(row["histogram"]):
                        counts[table][number] += count
        if labels is None:
            continue
        names = names_text(found["corner"].name for found in chosen)
        rows = [[label] + [str(counts[table][number]) for table in TABLES] for number, label in enumerate(labels)]
        lines += table_rst(["error"] + list(TABLES), rows,
                           f"Full grid at {vdd:g} V, entries per bin of every written cell at {names}")

        figures = {figure_name(found["corner"].name) for found in chosen}
        if len(figures) != 1:
            raise ReportError(f"the corners at {vdd:g} V would take {names_text(sorted(figures))}, not one figure")
        figure = figures.pop()
        if not (FIGURES / figure).is_file():
            raise ReportError(f"no figure {FIGURES / figure}; draw it with python bench/histograms.py")
        lines += [f".. figure:: figures/{figure}", "",
                  f"   The full-grid error of every written entry at {vdd:g} V, drawn by "
                  "``python bench/histograms.py`` from the same outputs.", ""]
    return lines


def agreement(found):
    """How the csv's median meets signoff's figure: the same, within the csv's rounding, or outside it."""
    whole, figure = found["median"] * 100, found["signoff_pct"]
    low, high = (side * 100 for side in found["span"])
    if abs(whole - figure) <= 1e-9 * abs(figure):
        return "same"
    return "within" if low <= figure <= high else "outside"


def kit_section(reference):
    title = "Kit median at the shipped corners"
    lines = [title, "-" * len(title), ""]
    if not reference:
        return lines + ["The kit ships no Liberty at any of these corners, so signoff compares none of our tables "
                        "with the kit's.", ""]
    names = [found["corner"] for found in reference]
    lines += [f"The kit ships Liberty tables at {names_text(names)}. Signoff's reference check compares our delay and "
              "slew tables at each of them with the kit's, and gates on the median of ``|own - kit| / kit``. The "
              "rows behind it, one per entry of our tables with the kit's figure beside it, are in "
              f"``{shown(SIGNOFF / 'models')}/reference.CORNER.csv``, and its figure is "
              f"``kit_median_error_CORNER_plain_pct`` in ``{shown(SIGNOFF / 'report.json')}``. We take the median "
              "of the same error per cell from the csv.", ""]
    rows = []
    for found in reference:
        if not found["cells"]:
            rows.append([found["corner"], "No cell is written here, so signoff has no tables to compare with the "
                                          "kit's."])
            continue
        rows += [[found["corner"], cell, str(count), f"{median:.2%}"]
                 for cell, (count, median) in found["cells"].items()]
        rows.append([found["corner"], "all cells", str(found["count"]), f"{found['median']:.2%}"])
    lines += table_rst(["corner", "cell", "entries", "median error"], rows)

    compared = [found for found in reference if found["cells"]]
    if not compared:
        return lines
    said = {"same": "same figure", "within": "within rounding", "outside": "outside rounding"}
    rows = [[found["corner"], str(found["count"]), f"{found['median'] * 100:.5f} %",
             f"{found['span'][0] * 100:.5f} to {found['span'][1] * 100:.5f} %", f"{found['signoff_pct']:.5f} %",
             said[agreement(found)]] for found in compared]
    lines += ["The csv's times are rounded, so we also give the span in which the median over all rows can lie "
              "when each time is moved by up to half its last written digit. Signoff's own figure is set beside "
              "both.", ""]
    lines += table_rst(["corner", "rows", "csv median", "span by rounding", "signoff", "csv against signoff"], rows)
    within = [found["corner"] for found in compared if agreement(found) == "within"]
    outside = [found["corner"] for found in compared if agreement(found) == "outside"]
    if within:
        lines += [f"At {names_text(within)} the csv agrees with signoff to within its rounding, but it does not give "
                  "signoff's figure exactly.", ""]
    if outside:
        lines += [f"At {names_text(outside)} signoff's figure lies outside the span that the rounding of the csv's "
                  "times allows, so the csv does not reproduce signoff's figure.", ""]
    return lines


def shown(path):
    try:
        return str(Path(path).relative_to(kit.ROOT))
    except ValueError:
        return str(path)


def corner_section(found):
    corner, build = found["corner"], found["build"]
    cells = found["cells"]
    written = [cell for cell, state in cells.items() if "reason" not in state]
    title = f"{corner.name}: {corner.vdd:g} V, {corner.temp:g} °C"
    lines = [title, "-" * len(title), ""]
    if found["listed"]:
        lines += [f"Listed as ``{found['listed'].key}``: {found['listed'].reason}.", ""]
    if found.get("whole"):
        lines += ["Every cell is left out here, so the library holds none and no gate runs:", ""]
        lines += [f"* {cell}: {state['reason']}." for cell, state in cells.items()]
        return lines + [""]
    grid = found["fullgrid"]

    # CELLS
    axis = ("the kit's own index" if build["header"] == corner.name
            else f"the kit index of {build['header']} times {build['scale']:.6g}")
    lines.append(f"The library ``{shown(build['library'])}`` holds {names_text(written) if written else 'no cell'}. "
                 f"Its slew axis is {axis}, cut short at the low-supply end where one is set.")
    lines.append("")
    rows = []
    for cell, state in cells.items():
        if "reason" in state:
            rows.append([cell, "Left out, see the summary."])
            continue
        model = state["model"]
        rows.append([cell, f"{state['index'][0]} by {state['index'][1]}", ps(model.max_transition),
                     ff(model.max_capacitance), ff(model.input_capacitance),
                     ps(state["end"]["slew_s"]) if state["end"] else "none"])
    lines += table_rst(["cell", "slews by loads", "max_transition", "max_capacitance", "pin capacitance",
                        "slew axis end"], rows)
    for cell, state in cells.items():
        end = state.get("end")
        if end:
            lines.append(f"The slew axis of {cell} ends at {ps(end['slew_s'])}, where the own solver's delay into "
                         f"{end['load_f'] * 1e15:g} fF falls to {end['ratio']:g} of Tout50 (the scaled kit index ends "
                         f"at {ps(end['scaled_kit_end_s'])}).")
    if any(state.get("end") for state in cells.values()):
        lines.append("")

    # FULL GRID AND UNSEEN POINTS
    lines.append(f"The full grid was run as ``{grid['command']}``, in ngspice of the kit netlist at {grid['steps']} "
                 f"steps per ramp and transition on {grid['workers']} workers in {grid['wall_s']:.0f} s. The unseen "
                 f"points were run as ``python -m niscale.checks.unseen --corner {corner.name}``.")
    lines.append("")
    counts = {cell: tuple(sum(1 for item in cells[cell]["unseen"] if item["kind"] == kind) // len(TABLES)
                          for kind in KINDS) for cell in written}
    for kinds in dict.fromkeys(counts.values()):
        owners = names_text(cell for cell in written if counts[cell] == kinds)
        lines.append(f"The unseen points of {owners} are {kinds[0]} random, {kinds[1]} stratified and "
                     f"{kinds[2]} added.")
    if written:
        lines.append("")
        rows = []
        for cell in written:
            for table in TABLES:
                chosen = [item for item in cells[cell]["unseen"] if item["table"] == table]
                unseen = max(chosen, key=lambda item: abs(item["error"]))
                rows.append([cell, table, worst_text(cells[cell]["tables"][table]["worst"]), worst_text(unseen)])
        lines += table_rst(["cell", "table", "full grid worst", "unseen worst"], rows)
    misses = [(cell, table, item) for cell in written for table in TABLES
              for item in cells[cell]["tables"][table]["misses"]]
    if misses:
        lines += ["Full-grid misses:", ""]
        for cell, table, item in misses:
            lines.append(f"- {cell} {table} at {ps(item['slew_s'])}, {item['load_f'] * 1e15:.3g} fF: ngspice "
                         f"{ps(item['ngspice_s'])}, table {ps(item['table_s'])}, {item['error']:+.2%}")
        lines.append("")

    # TIMED PATHS
    rows = [[path["name"], path["label"], ps(path["transition_s"]), edge["edge"], ps(edge["sta_s"]),
             ps(edge["ngspice_s"]), f"{edge['error']:+.1%}"]
            for path in found["paths"]["paths"] for edge in path["edges"]]
    lines += table_rst(["timed path", "transition", "input transition", "input", "OpenSTA", "ngspice", "error"], rows)
    if not any(path["edges"] for path in found["paths"]["paths"]):
        lines += ["The paths gate fails here: every chain holds a cell that ``signoff/pending`` leaves out, so no "
                  "chain of the written cells can be timed.", ""]
    for path in found["paths"]["paths"]:
        if path["timed"]:
            continue
        if path["label"]:
            path = dict(path, name=f"{path['name']} at its {path['label']} input transition")
        if path["missing"]:
            lines.append(f"{path['name']} is not timed, as it needs cells that ``signoff/pending`` lists as "
                         + names_text(f"``{key}``" for key in path["missing"]) + ".")
        if path["past"]:
            lines.append(f"{path['name']} is not timed, as it lies past the library's limits: "
                         f"{', '.join(path['past'])}.")
        if path["problem"] or not (path["missing"] or path["past"]):
            lines.append(f"{path['name']} is not timed: {path['problem'] or 'the check gives no reason'}.")
    lines.append("")

    # SOLVER AND PLAYBACK
    lines.append("The own solver against the playback (``python -m niscale.checks.solver``), over every written "
                 "cell, is worst at " + names_text(f"{figure} {worst:+.3%} (bound {bound:.0%})"
                                                   for figure, (worst, bound) in found["solver"].items()) + ".")
    lines.append("")
    if written:
        figures = list(dict.fromkeys(figure for cell in written for figure in cells[cell]["playback"]))
        rows = [[cell] + [f"{median:.1%}, {worst:.1%}" for figure in figures
                          for median, worst in [cells[cell]["playback"][figure]]] for cell in written]
        lines += table_rst(["cell"] + figures, rows,
                           "Playback of the fitted equations against the kit netlist, median and worst error")
    return lines


def on_demand_rows(found):
    rows = []
    for cell, state in found["cells"].items():
        row = [found["corner"].name, cell, "left out" if state["reason"] is not None else "written"]
        if state["unseen"] is None:
            rows.append(row + ["Left out before its unseen points, see below."])
            continue
        items = state["unseen"]["items"]
        worst = max(items, key=lambda item: abs(item["error"]))
        row += [f"{len(items)}, {sum(not item['passed'] for item in items)}", f"{worst['table']} {worst_text(worst)}",
                ps(state["end"]["slew_s"]) if state["end"] else "none"]
        grid = state["tables"]
        if grid is None:
            rows.append(row + ["Not written." if state["reason"] is not None else "No full-grid run."])
            continue
        row.append(str(grid[TABLES[0]]["entries"]))
        row += [f"{len(grid[table]['misses'])}, {grid[table]['worst']['error']:+.2%}" for table in TABLES]
        rows.append(row)
    return rows


def signoff_line(found):
    corner, report = found["corner"], found["signoff"]
    if report is None:
        return f"* {corner.name}: no cell is written, so the build made no signoff configuration."
    groups = {}
    for name, status in report["checks"].items():
        groups.setdefault(STATUSES[status], []).append(name)
    if report["not_run"]:
        groups["not run"] = report["not_run"]
    said = [f"{names_text(groups[words])} {words}" for words in ("passed", "failed", "open", "not applicable",
                                                                 "not run") if words in groups]
    configuration = shown(CONFIGURATIONS / f"{corner.name}.toml")
    return (f"* {corner.name} (``signoff run {configuration}``): ``SIGNOFF {report['verdict']}``, with "
            f"{names_text(said)}.")


def on_demand_section(chosen):
    title = "Corners on demand"
    lines = [title, "-" * len(title), ""]
    count = unseen_check.COUNT
    lines.append(
        "A corner off the specification's list is built on request with ``python -m niscale lib --supply V --temp C`` "
        "(``--process`` typ, slow or fast) and is named as the kit names its corners. Its slew axis is scaled as at "
        "the grid corners, and every cell is then judged at its own unseen points against ngspice of the kit netlist: "
        f"{count} points drawn with seed {unseen_check.SEED} over the built index, {count} stratified entries of the "
        "written table, and a point in the middle of the table's last interval where none of them lies there. Where "
        "the slew axis has an end, and at the low supplies where one is sought, one of the drawn points is the guard "
        "point midway between the last two lattice slews and the first two lattice loads, near the sign change of "
        f"the rise delay. A cell passes when every figure lies within {flow.BOUND_PCT:g} % or "
        f"{flow.BOUND_S * 1e12:g} ps, and only the cells that pass are written. The rest of each table is not "
        "judged, so a written cell can still miss between its points.")
    lines.append("")
    lines.append(
        "Such a corner is not run in CI. The build writes a signoff configuration for its library, "
        f"``{shown(CONFIGURATIONS)}/CORNER.toml``, and ``signoff run`` judges it outside CI. The full grid is run on one "
        "cell (``make fullgrid CORNERS=CORNER CELLS=CELL``).")
    lines.append("")

    counts = {}
    for found in chosen:
        for cell, state in found["cells"].items():
            if state["unseen"] is not None:
                kinds = tuple(sum(1 for item in state["unseen"]["items"] if item["kind"] == kind) // len(TABLES)
                              for kind in KINDS)
                counts.setdefault(kinds, []).append(f"{cell} at {found['corner'].name}")
    for kinds, owners in counts.items():
        lines.append(f"The unseen points of {names_text(owners) if len(counts) > 1 else 'every judged cell'} are "
                     f"{kinds[0]} random, {kinds[1]} stratified and {kinds[2]} added, and each gives four figures.")
    for found in chosen:
        grid = found["fullgrid"]
        if grid is not None:
            lines.append(f"At {found['corner'].name} the full grid was run as ``{grid['command']}``, at "
                         f"{grid['steps']} steps per ramp and transition on {grid['workers']} workers in "
                         f"{grid['wall_s']:.0f} s.")
    lines.append("")

    rows = [row for found in chosen for row in on_demand_rows(found)]
    lines += table_rst(["corner", "cell", "library", "unseen figures, misses", "unseen worst", "slew axis end",
                        "full-grid entries"] + list(TABLES), rows)
    reasons = [f"* {cell} at {found['corner'].name}: {state['reason']}." for found in chosen
               for cell, state in found["cells"].items() if state["reason"] is not None]
    if reasons:
        lines += ["Left out:", ""] + reasons + [""]
    lines += ["Signoff on each corner's library:", ""] + [signoff_line(found) for found in chosen] + [""]
    return lines


def buffer_end_lines(data):
    """What the low-supply axis-end rule gives for the buffers, whose delay the rule was not made for."""
    ends, none = [], []
    for name, found in data.items():
        for cell, state in found.get("cells", {}).items():
            if not cell.startswith("sg13g2_buf") or "reason" in state or found["corner"].vdd >= flow.END_SUPPLY - 1e-9:
                continue
            if state["end"]:
                ends.append(f"{cell} {ps(state['end']['slew_s'])} at {name} (scaled kit end "
                            f"{ps(state['end']['scaled_kit_end_s'])})")
            else:
                none.append(f"{cell} at {name}")
    if not ends and not none:
        return []
    text = ("The slew axis ends where the own solver's delay into the smallest load falls to "
            f"{flow.END_RATIO:g} of its Tout50 on either edge, a rule made for the sign change of the inverters' "
            "rise delay. Into the smallest load on the scaled kit index at 0.2 V, the own solver keeps the buffers' "
            "rise delay above a quarter of Tout50, while their fall delay (input falling) drops below a tenth at -40 "
            "°C and changes sign at 25 and 125 °C, so the rule ends the buffers' axes there as it does the inverters'. "
            "At 0.4 V both delays stay above 0.14 of Tout50 and the axis keeps the scaled kit end.")
    if ends:
        text += " It gives " + names_text(ends) + "."
    if none:
        text += " It gives no end for " + names_text(none) + "."
    return [text, ""]


def volts(vdd):
    text = f"{vdd:g}"
    return text if "." in text else text + ".0"


def corners_text(corners):
    """The corners of one process that share two or more supplies and temperatures as a grid, any other by name."""
    grids, named = [], []
    for process in dict.fromkeys(corner.name.split("_")[0] for corner in corners):
        chosen = [corner for corner in corners if corner.name.split("_")[0] == process]
        temps = {}
        for corner in chosen:
            temps.setdefault(corner.vdd, set()).add(corner.temp)
        groups = {}
        for vdd, found in temps.items():
            groups.setdefault(frozenset(found), []).append(vdd)
        for found, supplies in groups.items():
            if len(found) > 1 and len(supplies) > 1:
                grids.append(f"{process} {names_text(volts(vdd) for vdd in sorted(supplies, reverse=True))} V at "
                             f"{names_text(f'{temp:g}' for temp in sorted(found))} °C")
            else:
                named += [corner.name for corner in chosen if corner.vdd in supplies and corner.temp in found]
    text = names_text(grids) if grids else ""
    if named:
        text += (" as well as " if grids else "") + names_text(named)
    return text


def document(data, run, cell_names, reference, on_demand=()):
    corners = [found["corner"] for found in data.values()]
    count = f"{len(corners)} corners" if len(corners) > 1 else "one corner"
    title = f"Corner reports: {names_text(cell_names)} at {corners_text(corners)}"
    percent, seconds = one((found["fullgrid"]["bound"] for found in gated(data).values()), "full-grid bounds")
    path_bound = one((found["paths"]["bound"] for found in gated(data).values()), "timed-path bounds")
    pin_bound = one((found["paths"]["pin_loaded_bound"] for found in gated(data).values()), "pin-loaded path bounds")
    lines = [".. Generated by python bench/corner_reports.py; do not edit.", "", title, "=" * len(title), "",
             f"The libraries hold NLDM delay and output transition tables of {names_text(cell_names)} of the IHP "
             f"SG13G2 kit at {count}, {corners_text(corners)}. The tables come from the analytical "
             "delay model, calibrated for each cell and corner on ngspice runs, and a cell that fails its checks at "
             "a corner is left out of that library and stands on ``signoff/pending``.", "",
             f"Runs: {run.rstrip('.')}. Every figure below is read from the outputs of those runs in ``build/``: the "
             "corner builds (``build/lib/CORNER/build.json``), the libraries, ``make check`` (unseen points, timed "
             "paths, playback, solver), ``make fullgrid`` (every written entry that is not a calibration point, "
             "against ngspice of the kit netlist) and signoff's comparison with the kit's tables "
             f"(``{shown(SIGNOFF)}``). The histogram figures are drawn by ``python bench/histograms.py`` from the "
             "full-grid outputs.", "",
             "Summary", "-------", "",
             "Each row is one cell at one corner. It gives the full-grid entries per table, the misses and worst "
             "error of each table, the misses and worst error of the unseen points, the low-supply end of the slew "
             "axis where one is set, the input pin capacitance and the worst raw checks at the calibration lattice "
             f"(fit Tout50, approximation Tout50, approximation delay). The bound is {percent:g} % or "
             f"{seconds * 1e12:g} ps, so a worst error past {percent:g} % with no miss lies within the time floor. "
             "A cell left out at a corner has its reason and its list row in place of figures."]
    if any(found["listed"] for found in data.values()):
        lines[-1] += " A corner marked listed stands on ``signoff/pending``, with its reason in its own section."
    lines.append("")
    lines += table_rst(["corner", "cell", "entries"] + list(TABLES)
                       + ["unseen", "slew axis end", "pin capacitance", "raw checks"], summary_rows(data))
    lines += buffer_end_lines(data)
    names, rows = path_rows(data)
    lines += ["The timed paths are the chains of ``tests/cases/paths_*.v``, timed by OpenSTA on each corner's "
              "library at its own input transition and at every index transition of its first cell within that "
              "cell's max_transition. The table gives OpenSTA's error against ngspice of greatest size over those "
              "transitions, for the rise and the fall input (bound "
              f"{path_bound:.0%}, or {pin_bound:.0%} for a path with a stage into a cell's input pin, as every "
              "chain here has).", ""]
    lines += table_rst(["corner"] + names, rows)
    lines += ["Histograms per supply", "---------------------", ""]
    lines += supply_histograms(data)
    lines += kit_section(reference)
    for found in data.values():
        lines += corner_section(found)
    if on_demand:
        lines += on_demand_section(on_demand)
    return "\n".join(lines).rstrip() + "\n"


def reference_cells(data):
    """Per corner for which the kit ships a Liberty, the cells written there, which signoff compares with the kit."""
    return {name: [cell for cell, state in found["cells"].items() if "reason" not in state]
            for name, found in data.items() if flow.shipped(found["corner"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python bench/corner_reports.py")
    parser.add_argument("--run", required=True, help="the commit and commands that made the outputs")
    parser.add_argument("--corner", action="append", help=f"default: {names_text(CORNERS)}")
    parser.add_argument("--cell", action="append", help=f"default: {names_text(CELLS)}")
    parser.add_argument("--on-demand", action="append", default=[], metavar="CORNER",
                        help="a corner built off the specification's list, added in its own section")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    cell_names = list(dict.fromkeys(args.cell or CELLS))
    try:
        rows = pending.read_rows(PENDING)
        data = {name: gather(name, cell_names, rows) for name in (args.corner or CORNERS)}
        on_demand = [gather_on_demand(name, cell_names) for name in dict.fromkeys(args.on_demand)]
        reference = [kit_figures(name, cells) for name, cells in reference_cells(data).items()]
        text = document(data, args.run, cell_names, reference, on_demand)
    except (ReportError, kit.KitError, pending.PendingError) as error:
        print(f"corner reports: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
