import hashlib
import itertools
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from niscale import kit, spice

CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_buf_4")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("VDD", "VSS")
OUT = kit.ROOT / "build" / "kit_paths"
EXTRACT = OUT / "extract"
EXTRACTED = OUT / "sg13g2_extracted.spice"
SUMMARY = OUT / "extracted_cells.txt"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class CellError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if match is None:
        raise CellError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# NETLISTS

def subcircuits(text):
    """Each .subckt of a flat SPICE text as (ports, body lines), with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def devices(body):
    """Transistors as (name, model, drain, gate, source, bulk, parameters) and capacitors as (net, net, F)."""
    transistors, capacitors = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {key.lower(): value(text) for key, text in
                          (word.split("=", 1) for word in words[1:] if "=" in word)}
            if len(nodes) != 5 or nodes[4] not in MODELS:
                raise CellError(f"unexpected instance {line!r}")
            transistors.append((words[0], nodes[4], *nodes[:4], parameters))
        elif kind == "C":
            capacitors.append((words[1], words[2], value(words[3])))
        else:
            raise CellError(f"unexpected element {line!r}")
    return transistors, capacitors


# COMPARISON

def totals(transistors):
    """By model: finger count, total W, and the set of L."""
    found = defaultdict(lambda: [0, 0.0, set()])
    for _, model, *_, parameters in transistors:
        fingers = round(parameters.get("ng", 1)) * round(parameters.get("m", 1))
        found[model][0] += fingers
        found[model][1] += parameters["w"] * parameters.get("m", 1)
        found[model][2].add(round(parameters["l"] * 1e9, 3))
    return dict(found)


def signature(transistors, rename):
    """Drawn width by model, gate, unordered channel nets and bulk, with internal nets renamed."""
    found = defaultdict(float)
    for _, model, drain, gate, source, bulk, parameters in transistors:
        name = lambda net: rename.get(net, net)
        key = (model, name(gate), tuple(sorted((name(drain), name(source)))), name(bulk))
        found[key] += parameters["w"] * parameters.get("m", 1)
    return {key: round(width * 1e9, 3) for key, width in found.items()}


def internal(ports, transistors):
    return sorted({net for device in transistors for net in device[2:6]} - set(ports))


def compare(cell, plain, extracted):
    """Problems of the extracted cell against the kit's plain one; empty when it drops in."""
    plain_ports, plain_body = plain
    ports, body = extracted
    plain_devices, plain_caps = devices(plain_body)
    extracted_devices, _ = devices(body)
    problems = []
    if sorted(ports) != sorted(plain_ports):
        problems.append(f"ports {' '.join(ports)} against the kit's {' '.join(plain_ports)}")
    if plain_caps:
        problems.append("the kit's plain netlist already holds capacitors")

    mine, theirs = totals(extracted_devices), totals(plain_devices)
    for model in sorted(set(mine) | set(theirs)):
        if model not in mine or model not in theirs:
            problems.append(f"{model} only in the {'extracted' if model in mine else 'plain'} netlist")
            continue
        count, width, lengths = mine[model]
        plain_count, plain_width, plain_lengths = theirs[model]
        if count != plain_count:
            problems.append(f"{model}: {count} fingers against {plain_count}")
        if abs(width - plain_width) > 1e-3 * plain_width:
            problems.append(f"{model}: total W {width * 1e6:.4g} um against {plain_width * 1e6:.4g} um")
        if lengths != plain_lengths:
            problems.append(f"{model}: L {sorted(lengths)} nm against {sorted(plain_lengths)} nm")

    # Internal nets carry Magic's names (a_40_152#), so every pairing with the kit's names is tried.
    nets, plain_nets = internal(ports, extracted_devices), internal(plain_ports, plain_devices)
    if len(nets) != len(plain_nets):
        problems.append(f"internal nets {nets} against {plain_nets}")
    else:
        wanted = signature(plain_devices, {})
        if not any(signature(extracted_devices, dict(zip(nets, order))) == wanted
                   for order in itertools.permutations(plain_nets)):
            problems.append("the transistors connect differently from the kit's")
    return problems, mine, theirs


def net_caps(ports, body):
    """Parasitic capacitance that touches each net, a coupling cap counted on both of its nets."""
    _, capacitors = devices(body)
    found = defaultdict(float)
    for first, second, farads in capacitors:
        found[first] += farads
        found[second] += farads
    return dict(found), sum(farads for *_, farads in capacitors)


# OUTPUT

def dropin(cell, plain_ports, body):
    return "\n".join([f".subckt {cell} {' '.join(plain_ports)}", *body, ".ends"])


def magic_version():
    try:
        return subprocess.run(["/usr/local/bin/magic", "--version"], capture_output=True, text=True).stdout.strip()
    except OSError:
        return "unknown"


def smoke(path):
    """A DC point of every cell with its input low, so that the kit's models are known to take the netlist."""
    lines = ["* kit_cells smoke", spice.models("mos_tt"), f".include {path}",
             f"* cells {hashlib.sha256(path.read_bytes()).hexdigest()}", ".temp 25",
             "vsupply vdd 0 1.2", "vground vss 0 0", "vlow low 0 0"]
    for cell in CELLS:
        lines.append(f"x{cell} out_{cell} low vdd vss {cell}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let level_{cell} = v(out_{cell})" for cell in CELLS]
    lines += [f"print level_{cell}" for cell in CELLS]
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"
    values = spice.run(text, expect=[f"level_{cell}" for cell in CELLS], cache=False).values
    return {cell: values[f"level_{cell}"] for cell in CELLS}


def main():
    spice.BUILD = OUT
    plain = subcircuits(kit.cell_spice().read_text())
    report, blocks, failures = [], [], []
    report.append(f"extracted with Magic {magic_version()}, style ngspice(), C only (no extresist), "
                  f"ext2spice cthresh 0, merge none")
    for cell in CELLS:
        source = EXTRACT / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"kit_cells: no {source}; run bench/kit_extract.sh first")
        found = subcircuits(source.read_text())
        if cell not in found:
            raise SystemExit(f"kit_cells: {source} holds no subcircuit {cell}")
        ports, body = found[cell]
        problems, mine, theirs = compare(cell, plain[cell], (ports, body))
        failures += [f"{cell}: {problem}" for problem in problems]

        report.append("")
        report.append(f"{cell}  ports {' '.join(plain[cell][0])} (Magic wrote {' '.join(ports)})  "
                      f"{'MISMATCH' if problems else 'devices match'}")
        for model in MODELS:
            count, width, lengths = mine.get(model, (0, 0.0, set()))
            plain_count, plain_width, _ = theirs.get(model, (0, 0.0, set()))
            report.append(f"  {model}  fingers {count} (plain {plain_count})  total W {width * 1e6:.3f} um "
                          f"(plain {plain_width * 1e6:.3f} um)  L {', '.join(f'{length:g}' for length in sorted(lengths))} nm")
        caps, total = net_caps(ports, body)
        report.append("  parasitic C by net  " + "  ".join(f"{net} {caps[net] * 1e15:.3f} fF" for net in sorted(caps))
                      + f"  total {total * 1e15:.3f} fF")
        report += [f"  {problem}" for problem in problems]
        blocks.append(dropin(cell, plain[cell][0], body))

    if failures:
        print("\n".join(report))
        raise SystemExit("kit_cells: the extracted cells do not match the kit's plain netlist:\n  "
                         + "\n  ".join(failures))

    header = [f"* {', '.join(CELLS)} extracted from {kit.stdcell() / 'gds' / 'sg13g2_stdcell.gds'}",
              f"* Magic {magic_version()}, style ngspice(), capacitance only, cthresh 0; ports in the kit's order"]
    EXTRACTED.write_text("\n".join(header) + "\n\n" + "\n\n".join(blocks) + "\n")

    levels = smoke(EXTRACTED)
    report.append("")
    report.append("DC check, input low, 1.2 V tt: " + "  ".join(f"{cell} {level:.3f} V" for cell, level in levels.items()))
    for cell, level in levels.items():
        wanted = 1.2 if cell.startswith("sg13g2_inv") else 0.0
        if abs(level - wanted) > 0.01:
            failures.append(f"{cell}: output {level:.3f} V with the input low, not {wanted:g} V")
    SUMMARY.write_text("\n".join(report) + "\n")
    print("\n".join(report))
    print(f"wrote {EXTRACTED}")
    if failures:
        raise SystemExit("kit_cells: " + "; ".join(failures))


if __name__ == "__main__":
    main()
