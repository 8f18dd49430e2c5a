import json
from pathlib import Path

from . import fit, kit, netlist, runner, spice
from .checks import pending

REPORT = spice.BUILD / "fit" / "report.txt"
SUMMARY = spice.BUILD / "fit" / "summary.json"
PENDING = kit.ROOT / "signoff" / "pending"
NOMINAL = {"tt": 1.2, "ff": 1.32, "ss": 1.08}
LOW_SUPPLY = 0.2


class FitsError(Exception):
    pass


def jobs(corners, geometries):
    found = []
    for corner in corners:
        for kind, finger_width, length in geometries:
            found.append((corner.name, kind, finger_width, length, corner.process, corner.temp, corner.vdd))
    return found


def extra_jobs(corners, geometries):
    """Report supplies that are no corner: 0.2 V and the nominal supply at every process and temperature."""
    have = {(corner.process, corner.temp, corner.vdd) for corner in corners}
    wanted = sorted({(corner.process, corner.temp) for corner in corners})
    found = []
    for process, temp in wanted:
        for vdd in (NOMINAL[process], LOW_SUPPLY):
            if (process, temp, vdd) in have:
                continue
            for kind, finger_width, length in geometries:
                found.append((None, kind, finger_width, length, process, temp, vdd))
    return found


def _one(job):
    corner, kind, finger_width, length, process, temp, vdd = job
    return fit.device_params(kind, finger_width, length, process, temp, vdd)


def run(corners, cells, max_workers=None):
    """Fit every geometry of the cells at every corner; a fit that does not converge raises, a miss is kept."""
    geometries = netlist.geometries([netlist.read_cell(name) for name in cells])
    work = jobs(corners, geometries) + extra_jobs(corners, geometries)
    outcomes = runner.run_all(_one, work, max_workers)
    failures = [f"{job[0] or 'report supply'}: {error}" for job, (_, error) in zip(work, outcomes) if error]
    if failures:
        raise FitsError(f"{len(failures)} of {len(work)} fits failed:\n" + "\n".join(failures))
    return [(job, params) for job, (params, _) in zip(work, outcomes)]


def worst(params):
    """The worst judged figure of a device over its sweeps, as (error, sweep, vgs, vds)."""
    figures = params.source["residuals"]
    name = max(figures, key=lambda key: figures[key]["worst"])
    item = figures[name]
    return item["worst"], name, item["worst_at"][0], item["worst_at"][1]


def summary(results):
    """Per corner: every device's worst figure and the misses past the bound."""
    corners = {}
    for job, params in results:
        if job[0] is None:
            continue
        error, sweep, vgs, vds = worst(params)
        entry = corners.setdefault(job[0], {"devices": [], "misses": []})
        record = {"device": fit.device_label(params), "worst": error, "sweep": sweep, "vgs": vgs, "vds": vds}
        entry["devices"].append(record)
        if not error <= fit.WORST_ERROR:
            entry["misses"].append(record)
    return corners


def miss_text(record):
    return (f"{record['device']} {record['worst'] * 100:.1f} % at Vgs {record['vgs']:.3f} V, "
            f"Vds {record['vds']:.3f} V ({record['sweep']})")


def list_problems(corners, pending_path=PENDING):
    """Rows niscale:fit:CORNER must stand for exactly the corners that miss."""
    rows = {row.item for row in pending.read_rows(pending_path) if row.name == "niscale" and row.check == "fit"}
    problems = []
    for name, entry in sorted(corners.items()):
        if entry["misses"] and name not in rows:
            problems.append(f"{name} misses the fit bound ({miss_text(entry['misses'][0])}) and has no "
                            f"row niscale:fit:{name}")
        if not entry["misses"] and name in rows:
            problems.append(f"niscale:fit:{name} stands on the list, but every fit at {name} meets the bound")
    return problems


def write_report(results, corners):
    lines = []
    for job, params in results:
        where = job[0] or f"{params.process} {params.temp:g} C {params.source['vmax']:g} V (report supply)"
        lines += [f"[{where}]", fit.report(params), ""]
    lines.append("Worst judged error per corner")
    for name, entry in sorted(corners.items()):
        worst_record = max(entry["devices"], key=lambda record: record["worst"])
        state = f"{len(entry['misses'])} device(s) past {fit.WORST_ERROR:.0%}" if entry["misses"] else "within bound"
        lines.append(f"  {name:18} {miss_text(worst_record)}  {state}")
    _write(REPORT, "\n".join(lines) + "\n")
    _write(SUMMARY, json.dumps(corners, indent=1, sort_keys=True) + "\n")


def _write(path, text):
    spice.write_text(path, text)


# DOCUMENT TABLES

ROWS = (("i0 (A/m)", "i0", 1.0, "{:.4g}"), ("n", "n", 1.0, "{:.3f}"), ("vth0 (V)", "vth0", 1.0, "{:.3f}"),
        ("eta", "eta", 1.0, "{:.4f}"), ("alpha", "alpha", 1.0, "{:.3f}"), ("ksat (A/m/V^alpha)", "ksat", 1.0, "{:.4g}"),
        ("klin (A/m/V^(1+alpha/2))", "klin", 1.0, "{:.4g}"), ("lam (1/V)", "lam", 1.0, "{:.4f}"),
        ("cg (fF/um)", "cg", 1e9, "{:.3f}"), ("cm_off (fF/um)", "cm_off", 1e9, "{:.3f}"),
        ("cm_lin (fF/um)", "cm_lin", 1e9, "{:.3f}"), ("cj (fF/um)", "cj", 1e9, "{:.3f}"))


def rst_tables(results, command):
    groups = {}
    for _, params in results:
        groups.setdefault((params.process, params.temp), []).append(params)
    lines = [f".. Generated by ``{command}``; do not edit.", ""]
    for (process, temp), devices in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1])):
        supplies = sorted({device.source["vmax"] for device in devices
                           if device.source["vmax"] in (NOMINAL[process], LOW_SUPPLY)}, reverse=True)
        columns = sorted((device for device in devices if device.source["vmax"] in supplies),
                         key=lambda device: (-device.source["vmax"], device.kind, device.finger_width))
        title = f"{process}, {temp:g} C"
        lines += [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - parameter"]
        lines += [f"     - {device.kind}mos {device.finger_width * 1e6:.2f} um, {device.source['vmax']:g} V"
                  for device in columns]
        for label, name, scale, style in ROWS:
            lines.append(f"   * - {label}")
            lines += [f"     - {style.format(getattr(device, name) * scale)}" for device in columns]
        lines.append("   * - worst judged error")
        for device in columns:
            error, sweep, vgs, vds = worst(device)
            mark = "" if error <= fit.WORST_ERROR else " (miss)"
            lines.append(f"     - {error * 100:.1f} %{mark} at {vgs:.2f} V, {vds:.2f} V")
        lines.append("")
    return "\n".join(lines)


def main(corner_names=None, cells=None, rst=None, pending_path=PENDING, max_workers=None):
    corners = [kit.corner(name) for name in corner_names] if corner_names else kit.corners()
    cells = cells or kit.library_cells()
    results = run(corners, cells, max_workers)
    table = summary(results)
    write_report(results, table)
    if rst:
        command = "python -m niscale fits --rst " + str(rst)
        _write(Path(rst), rst_tables(results, command) + "\n")
    return table, list_problems(table, pending_path)
