import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KEY = re.compile(r"^[\w.*-]+:[\w.*-]+(?::\S+)?$")
LOCKED_WILDCARDS = ("sg13g2:faults:*", "sample:faults:*")
CONFIGURATIONS = ("sample.toml", "sg13g2.toml")   # under signoff/; the faults live in the sample
GATE_PARTS = {"unseen", "paths", "reference", "arcs", "median"}
GATE_WORDS = re.compile(r"\bunseen\b|\btimed paths?\b|\bkit median\b|\bmedian error\b|\breference gate\b|"
                        r"\baccuracy gate\b", re.IGNORECASE)
LEFT_OUT = re.compile(r"^(sg13g2|sample):liberty:[^:]+/present$")
PLACEHOLDER = "not yet computed"   # the locked list's reason for an inversion row before the search existed
OWN_CHECKS = {"unseen", "paths", "playback", "inversion", "mapping", "pending", "fault", "miss"}


class PendingError(Exception):
    pass


@dataclass
class Row:
    line: int
    key: str
    reason: str
    problems: list = field(default_factory=list)

    @property
    def name(self):
        return self.key.split(":")[0]

    @property
    def check(self):
        return self.key.split(":")[1]

    @property
    def item(self):
        parts = self.key.split(":", 2)
        return parts[2] if len(parts) > 2 else ""


def matches(pattern, name):
    """Only * is special in a row's key."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def reasons(path):
    """Each row's reason by key; a line that is no row stops the reader with its line number."""
    rows = read_rows(path)
    for row in rows:
        if row.problems:
            raise PendingError(f"{path} line {row.line}: {'; '.join(row.problems)}")
    return {row.key: row.reason for row in rows}


def read_rows(path):
    """Rows of KEY and reason; a line that is no row is kept as a row with its problem."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        row = Row(number, key, reason)
        if not KEY.match(key):
            row.problems.append("cannot read the key, which must be NAME:CHECK or NAME:CHECK:ITEM")
        elif not reason:
            row.problems.append("has no reason")
        rows.append(row)
    return rows


# BUILT ITEMS

def planted_faults(root):
    """Faults with a [[fault]] entry in either configuration, by name, with the file that holds each."""
    names = {}
    for configuration in CONFIGURATIONS:
        path = Path(root) / "signoff" / configuration
        if not path.is_file():
            continue
        try:
            found = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PendingError(f"cannot read {path}: {error}") from None
        for fault in found.get("fault", []):
            if "name" in fault:
                names[str(fault["name"])] = f"signoff/{configuration}"
            if "patch" in fault:
                names[Path(str(fault["patch"])).stem] = f"signoff/{configuration}"
    return names


def built(row, root, faults):
    """Why an own row names something that exists, or an empty string."""
    root = Path(root)
    if row.check == "fault" and row.item in faults:
        return f"the fault {row.item} has its [[fault]] entry in {faults[row.item]}"
    if row.key == "niscale:solver" and (root / "niscale" / "solver.py").is_file():
        return "niscale/solver.py exists"
    if row.check == "inversion" and row.item:
        saved = root / "build" / "inversion" / f"{row.item.replace('/', '_')}.json"
        if saved.is_file():
            try:
                agrees = json.loads(saved.read_text())["agrees"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise PendingError(f"cannot read {saved}: {error!r}") from None
            if agrees is True:
                return f"its last search agrees within 30 mV ({saved.relative_to(root)})"
        if PLACEHOLDER in row.reason and (root / "niscale" / "inversion.py").is_file():
            return "niscale/inversion.py exists, so the row must give the search's figure"
    return ""


# RULES

def judge(row, root, faults):
    if row.problems:
        return row.problems
    problems = []
    tool = row.name in ("sg13g2", "sample") and row.reason.startswith("tool:")
    own = row.name == "niscale"
    parts = set(re.split(r"[:/_.-]+", row.key.lower()))

    if not tool:
        if (row.check in GATE_PARTS or parts & GATE_PARTS) and not LEFT_OUT.match(row.key):
            problems.append("names an accuracy gate, which fails CI when missed and never stands on the list")
        elif GATE_WORDS.search(row.reason):
            problems.append("its reason names an accuracy gate, which never stands on the list")
        if row.key not in LOCKED_WILDCARDS and row.key != "niscale:solver":
            if row.item.strip("*/") == "" and (not own or row.check in OWN_CHECKS):
                problems.append("names a whole check instead of a part")

    if own:
        if "*" in row.key and row.key not in LOCKED_WILDCARDS:
            problems.append("an own row must name its item, without a wildcard")
        reason = built(row, root, faults)
        if reason:
            problems.append(f"names an item that is built ({reason})")
    return problems


@dataclass
class Report:
    path: Path
    rows: list

    @property
    def passed(self):
        return all(not row.problems for row in self.rows)

    def text(self):
        width = max([len(row.key) for row in self.rows] + [8])
        lines = []
        for row in self.rows:
            lines.append(f"{row.key:{width}}  {row.reason}")
            lines += [f"{'':{width}}  FAIL line {row.line}: {problem}" for problem in row.problems]
        failed = sum(1 for row in self.rows if row.problems)
        lines.append(f"{len(self.rows)} rows, {failed} failing: {'PASS' if self.passed else 'FAIL'}")
        return "\n".join(lines)


def check(pending_path, root=None):
    """Judge every row of the list; the project root defaults to the folder above signoff/."""
    pending_path = Path(pending_path)
    root = Path(root) if root is not None else pending_path.resolve().parent.parent
    rows = read_rows(pending_path)
    faults = planted_faults(root)
    for row in rows:
        row.problems = judge(row, root, faults)
    return Report(pending_path, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m niscale.checks.pending")
    parser.add_argument("list", help="the pending list, signoff/pending")
    parser.add_argument("--root", help="project root (default: the folder above the list's folder)")
    arguments = parser.parse_args(argv)
    try:
        report = check(arguments.list, arguments.root)
    except PendingError as error:
        print(f"pending list: FAIL\n{error}")
        return 1
    print(report.text())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
