import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import kit
from .checks.pending import PendingError, read_rows

LEFT_OUT = re.compile(r"^(?P<name>[\w-]+):liberty:(?P<cell>[^/:*]+)/\*/present$")


class SampleError(Exception):
    pass


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no {what} at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SampleError(f"cannot read the {what} {path}: {error}") from None


def read(configuration, pending=None, root=None):
    """The corners and cells that the configuration's libraries must hold, as the sample build makes them.

    The corners are the configuration's [[corner]] entries with a `lib`; the cells are those of its
    locked limits file less each cell that the pending list names as not yet characterised at every
    corner (NAME:liberty:CELL/*/present). A corner or cell outside the limits file is refused.
    """
    configuration = Path(configuration)
    root = Path(root) if root is not None else configuration.resolve().parent.parent
    found = _load(configuration, "sample configuration")
    name = configuration.stem
    include = found.get("include")
    if not isinstance(include, str):
        raise SampleError(f"{configuration}: no include of the locked limits file")
    limits = _load(root / include, "limits file")
    if limits.get("kit") != kit.KIT:
        raise SampleError(f"{root / include}: kit {limits.get('kit')!r}, the characteriser has {kit.KIT}")
    locked_corners = [entry.get("name") for entry in limits.get("corner", [])]
    locked_cells = list(limits.get("library", {}).get("cells", []))
    if not locked_corners or not locked_cells:
        raise SampleError(f"{root / include}: names no corner or no cell")

    corners = []
    for entry in found.get("corner", []):
        if not isinstance(entry, dict) or "name" not in entry:
            raise SampleError(f"{configuration}: a [[corner]] entry has no name")
        if entry["name"] not in locked_corners:
            raise SampleError(f"{configuration}: corner {entry['name']} is not one of the locked "
                              f"{', '.join(locked_corners)}")
        if entry.get("lib"):
            corners.append(entry["name"])
    if not corners:
        raise SampleError(f"{configuration}: no corner has a library")

    listed = set()
    if pending is not None:
        try:
            rows = read_rows(pending)
        except PendingError as error:
            raise SampleError(str(error)) from None
        for row in rows:
            match = LEFT_OUT.match(row.key)
            if match and match.group("name") == name:
                if match.group("cell") not in locked_cells:
                    raise SampleError(f"{pending} line {row.line}: {match.group('cell')} is not a cell of {include}")
                listed.add(match.group("cell"))
    cells = [cell for cell in locked_cells if cell not in listed]
    if not cells:
        raise SampleError(f"{configuration}: every cell of {include} stands on the list")
    return corners, cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m niscale.sample")
    parser.add_argument("configuration", help="signoff/sample.toml")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        corners, cells = read(args.configuration, args.pending)
    except SampleError as error:
        print(f"sample: {error}", file=sys.stderr)
        return 2
    print(f'CORNERS="{" ".join(corners)}" CELLS="{" ".join(cells)}"')
    return 0


if __name__ == "__main__":
    sys.exit(main())
