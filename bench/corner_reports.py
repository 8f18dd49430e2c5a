"""Writes doc/corners.rst, the corner reports, from the outputs of `make lib`, `make check` and `make fullgrid`.

    python bench/corner_reports.py --run "commit abc1234, make lib check fullgrid on 6 workers"

Every figure is read from build/ (build/lib/CORNER/build.json, the library, and build/checks/*_CORNER.json); a
missing or unreadable output stops the script. --run names the runs that made the outputs, and is written into
the document as it is given.
"""
import argparse
import json
import sys
from pathlib import Path

from niscale import kit, liberty
from niscale.checks import pending
from niscale.flow import library_path

CHECKS = kit.ROOT / "build" / "checks"
PENDING = kit.ROOT / "signoff" / "pending"
OUT = kit.ROOT / "doc" / "corners.rst"
CORNERS = ("typ_1p20V_m40C", "typ_1p20V_25C", "typ_1p20V_125C", "typ_0p60V_m40C", "typ_0p60V_25C", "typ_0p60V_125C",
           "typ_0p40V_m40C", "typ_0p40V_25C", "typ_0p40V_125C", "typ_0p20V_m40C", "typ_0p20V_25C", "typ_0p20V_125C")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReportError(Exception):
    pass


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def ps(value):
    """A time in the unit that suits it."""
    for scale, unit in ((1e-12, "ps"), (1e-9, "ns"), (1e-6, "us")):
        if abs(value) < 1000 * scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value * 1e3:.4g} ms"


def table_rst(header, rows, caption=""):
    lines = [f".. list-table:: {caption}".rstrip(), "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def worst_text(item):
    return f"{item['error']:+.2%} at {ps(item['slew_s'])}, {item['load_f'] * 1e15:.3g} fF"


def listed(corner_name):
    """The reason of the list row that leaves the corner out, or empty."""
    for row in pending.read_rows(PENDING):
        if row.key == f"sg13g2:liberty:{corner_name}/present":
            return row.reason
    return ""


def gather(corner_name):
    corner = kit.corner(corner_name)
    found = {
        "corner": corner,
        "listed": listed(corner_name),
        "build": load(library_path(corner).parent / "build.json"),
        "fullgrid": load(CHECKS / f"fullgrid_{corner_name}.json"),
        "unseen": load(CHECKS / f"unseen_{corner_name}.json"),
        "paths": load(CHECKS / f"paths_{corner_name}.json"),
        "solver": load(CHECKS / f"solver_{corner_name}.json"),
        "playback": load(CHECKS / f"playback_{corner_name}.json"),
    }
    try:
        found["library"] = liberty.read_library(library_path(corner))
    except (OSError, liberty.LibertyError) as error:
        raise ReportError(f"cannot read the library of {corner_name}: {error}") from None
    for row in found["fullgrid"]["tables"]:
        if row["table"] not in TABLES:
            raise ReportError(f"{corner_name}: unknown full-grid table {row['table']}")
    return found


def unseen_worst(items, table):
    chosen = [item for item in items if item["table"] == table]
    if not chosen:
        raise ReportError(f"no unseen figures of {table}")
    return max(chosen, key=lambda item: abs(item["error"]))


def path_errors(paths):
    edges = [edge for path in paths["paths"] for edge in path["edges"]]
    if not edges:
        raise ReportError(f"{paths['corner']}: no timed path")
    return edges


def summary_rows(data):
    rows = []
    for name, found in data.items():
        grid = {row["table"]: row for row in found["fullgrid"]["tables"]}
        cells = [name + (" (listed)" if found["listed"] else ""), str(grid[TABLES[0]]["entries"])]
        for table in TABLES:
            row = grid[table]
            cells.append(f"{len(row['misses'])}, {row['worst']['error']:+.2%}")
        unseen = max(found["unseen"]["items"], key=lambda item: abs(item["error"]))
        cells.append(f"{sum(not item['passed'] for item in found['unseen']['items'])}, {unseen['error']:+.2%}")
        edges = path_errors(found["paths"])
        cells.append(", ".join(f"{edge['error']:+.1%}" for edge in edges))
        rows.append(cells)
    return rows


def supply_histograms(data):
    """Full-grid histogram counts summed over the corners of each supply, per table."""
    lines = []
    supplies = sorted({found["corner"].vdd for found in data.values()}, reverse=True)
    for vdd in supplies:
        chosen = [found for found in data.values() if found["corner"].vdd == vdd]
        labels = [label for label, _ in chosen[0]["fullgrid"]["tables"][0]["histogram"]]
        counts = {table: [0] * len(labels) for table in TABLES}
        for found in chosen:
            for row in found["fullgrid"]["tables"]:
                for number, (label, count) in enumerate(row["histogram"]):
                    if label != labels[number]:
                        raise ReportError(f"histogram bins differ at {found['corner'].name}")
                    counts[row["table"]][number] += count
        names = ", ".join(found["corner"].name for found in chosen)
        rows = [[label] + [str(counts[table][number]) for table in TABLES] for number, label in enumerate(labels)]
        lines += table_rst(["error"] + list(TABLES), rows, f"Full grid at {vdd:g} V ({names}), entries per bin")
    return lines


def corner_section(found):
    corner = found["corner"]
    build, grid = found["build"], found["fullgrid"]
    axes = build["axes"]
    title = f"{corner.name}: {corner.vdd:g} V, {corner.temp:g} °C"
    lines = [title, "-" * len(title), ""]
    if found["listed"]:
        lines += [f"Listed as ``sg13g2:liberty:{corner.name}/present``: {found['listed']}.", ""]
    lines.append(f"Library ``{Path(build['library']).relative_to(kit.ROOT)}``: cells written "
                 f"{', '.join(build['cells']) or 'none'}.")
    for cell, reason in build["left_out"].items():
        lines.append(f"Left out: {cell}: {reason}.")
    lines.append("")
    end = axes.get("end") or {}
    if end:
        lines.append(f"The slew axis ends at {ps(end['slew_s'])} (the scaled kit index ends at "
                     f"{ps(end['scaled_kit_end_s'])}), where the own solver's delay of {end['cell']} into "
                     f"{end['load_f'] * 1e15:g} fF falls to {end['ratio']:g} of Tout50 (case C1).")
    else:
        lines.append(f"The slew axis is the kit's, times {axes['scale']:.6g}, and has no low-supply end.")
    for name, cell in found["library"].items():
        size = build["indexes"].get(name, ["?", "?"])
        lines.append(f"{name}: {size[0]} slews by {size[1]} loads; max_transition {ps(cell.max_transition)}, "
                     f"max_capacitance {cell.max_capacitance * 1e15:.4g} fF, input capacitance "
                     f"{cell.input_capacitance * 1e15:.4g} fF.")
        worst = build["calibrations"][name]["worst"]
        lines.append(f"Raw checks at the lattice, worst: fit Tout50 {worst['fit_tout50']:+.1%}, approximation "
                     f"Tout50 {worst['approximation_tout50']:+.1%}, approximation delay "
                     f"{worst['approximation_delay']:+.1%}.")
    lines.append("")

    lines.append(f"Full grid: ``{grid['command']}``, ngspice of the kit netlist at {grid['steps']} steps per ramp "
                 f"and transition, {grid['workers']} workers, {grid['wall_s']:.0f} s; bound "
                 f"{grid['bound']['percent']:g} % or {grid['bound']['seconds'] * 1e12:g} ps.")
    lines.append("")
    rows = [[row["table"], str(row["entries"]), str(len(row["misses"])), worst_text(row["worst"])]
            for row in grid["tables"]]
    lines += table_rst(["table", "entries", "misses", "worst"], rows)
    labels = [label for label, _ in grid["tables"][0]["histogram"]]
    rows = [[label] + [str(row["histogram"][number][1]) for row in grid["tables"]]
            for number, label in enumerate(labels)]
    lines += table_rst(["error"] + [row["table"] for row in grid["tables"]], rows, "Histogram of the full grid")
    misses = [(row["table"], item) for row in grid["tables"] for item in row["misses"]]
    if misses:
        lines.append("Full-grid misses:")
        lines.append("")
        for table, item in misses:
            lines.append(f"- {table} at {ps(item['slew_s'])}, {item['load_f'] * 1e15:.3g} fF: ngspice "
                         f"{ps(item['ngspice_s'])}, table {ps(item['table_s'])}, {item['error']:+.2%}")
        lines.append("")

    items = found["unseen"]["items"]
    failed = sum(not item["passed"] for item in items)
    kinds = {kind: sum(1 for item in items if item["kind"] == kind) // len(TABLES)
             for kind in ("random", "stratified", "added")}
    lines.append(f"Unseen points (``python -m niscale.checks.unseen --corner {corner.name}``): "
                 f"{kinds['random']} random, {kinds['stratified']} stratified and {kinds['added']} added, "
                 f"{len(items)} figures, {failed} past the bound. Worst per table: "
                 + "; ".join(f"{table} {worst_text({'error': item['error'], 'slew_s': item['slew'], 'load_f': item['load']})}"
                             for table in TABLES for item in [unseen_worst(items, table)]) + ".")
    lines.append("")
    edges = []
    for path in found["paths"]["paths"]:
        for edge in path["edges"]:
            edges.append(f"{path['name']} {edge['edge']} input: OpenSTA {ps(edge['sta_s'])}, ngspice "
                         f"{ps(edge['ngspice_s'])}, {edge['error']:+.1%}")
        if not path["timed"]:
            edges.append(f"{path['name']} not timed: {', '.join(path['missing'] + path['past'])}")
    lines.append(f"Timed paths (``python -m niscale.checks.paths``, bound {found['paths']['bound']:.0%}): "
                 + "; ".join(edges) + ".")
    lines.append("")
    solver = found["solver"]
    lines.append("Own solver against the playback (``python -m niscale.checks.solver``): worst "
                 + ", ".join(f"{figure} {value['worst']:+.3%} (bound {value['bound']:.0%})"
                             for figure, value in solver.items()) + ".")
    for cell, figures in found["playback"].items():
        lines.append(f"Playback of the fitted equations against the kit netlist, {cell}, a reported figure: "
                     + ", ".join(f"{figure} median {value['median']:.1%}, worst {value['worst']:.1%}"
                                 for figure, value in figures.items()) + ".")
    lines.append("")
    return lines


def document(data, run):
    lines = [".. Generated by python bench/corner_reports.py; do not edit.", "",
             "Corner reports: sg13g2_inv_1 at typ 1.2, 0.6, 0.4 and 0.2 V, -40, 25 and 125 °C", "=" * 79, "",
             f"Runs: {run}. Every figure below is read from the outputs of those runs in ``build/``: the corner "
             "builds (``build/lib/CORNER/build.json``), the libraries, ``make check`` (unseen points, timed paths, "
             "playback, solver) and ``make fullgrid`` (every written entry that is not a calibration point, against "
             "ngspice of the kit netlist).", "",
             "Summary: full-grid misses and worst error per table, unseen-point misses and worst, timed-path errors "
             "(rise and fall input of each chain). A worst error past 5 % with no miss lies within the 2 ps floor. "
             "A corner marked listed is left out of CI and stands on ``signoff/pending`` with its figure.", ""]
    lines += table_rst(["corner", "entries per table"] + list(TABLES) + ["unseen", "timed path"], summary_rows(data))
    lines += ["Histograms per supply", "---------------------", ""]
    lines += supply_histograms(data)
    for found in data.values():
        lines += corner_section(found)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python bench/corner_reports.py")
    parser.add_argument("--run", required=True, help="the commit and commands that made the outputs")
    parser.add_argument("--corner", action="append", help="default: the twelve typical corners of 1.2 to 0.2 V")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        data = {name: gather(name) for name in (args.corner or CORNERS)}
        text = document(data, args.run)
    except (ReportError, kit.KitError, KeyError, pending.PendingError) as error:
        print(f"corner reports: {error!r}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
