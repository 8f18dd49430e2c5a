import hashlib
import json
import os
import re
import shutil
import string
import subprocess
import threading
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit

DECKS = kit.ROOT / "decks"
BUILD = kit.ROOT / "build"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
ERROR = re.compile(r"^\s*(error\b|.*\bfatal\b)", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"meas\w*\s+\w+\s+(\w+).*failed", re.IGNORECASE)
TAIL_LINES = 30


class SpiceError(Exception):
    pass


@dataclass
class Result:
    values: dict
    tables: dict = field(default_factory=dict)
    cached: bool = False

    def __getitem__(self, name):
        return self.values[name]


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"no deck template {name} in {DECKS}")
    return string.Template(path.read_text())


def fill(name, **fields):
    try:
        return template(name).substitute(**fields)
    except KeyError as missing:
        raise SpiceError(f"deck {name} needs the field {missing}") from None


def models(section):
    if section not in kit.SECTIONS.values():
        raise SpiceError(f"unknown model section {section!r}")
    return f".lib cornerMOSlv.lib {section}"


@lru_cache(maxsize=1)
def _model_digest():
    digest = hashlib.sha256()
    for path in kit.model_files():
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def cache_key(deck):
    digest = hashlib.sha256(deck.encode())
    digest.update(_model_digest().encode())
    return digest.hexdigest()


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def check_log(text, expect, log_path):
    problems = []
    for line in text.splitlines():
        if FAILED_MEASURE.search(line):
            problems.append(line.strip())
        elif ERROR.match(line):
            problems.append(line.strip())
    values = parse_values(text)
    missing = [name for name in expect if name.lower() not in values]
    if missing:
        problems.append("missing measure(s): " + ", ".join(missing))
    if problems:
        tail = "\n".join(text.splitlines()[-TAIL_LINES:])
        raise SpiceError(f"ngspice run failed ({'; '.join(problems[:5])})\nlog: {log_path}\n{tail}")
    return values


def _worker_folder():
    # a thread that waits on ngspice beside the main one is a worker of its own
    name = f"worker-{os.getpid()}"
    if threading.current_thread() is not threading.main_thread():
        name += f"-{threading.get_ident()}"
    folder = BUILD / "run" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    return folder


def write_text(path, text):
    """Write through a temporary file and a rename, so a crash leaves no half file and no reader sees one.

    The temporary name carries the thread too, because ngspice runs wait on threads beside the main one.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".tmp{os.getpid()}-{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def _store(path, payload):
    write_text(path, json.dumps(payload))


def load_table(path, log_path):
    """A wrdata table of numbers; a missing file or a line that is not all numbers raises."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no table {path.name}\nlog: {log_path}")
    try:
        return np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise SpiceError(f"ngspice table {path.name} cannot be read ({error})\nlog: {log_path}") from None


def run(deck, expect=(), tables=(), cache=True):
    """Run one deck in this worker's folder and return its `name = value` lines and wrdata tables."""
    if not deck.split("\n", 1)[0].strip():
        raise SpiceError("a deck must begin with its title line")
    key = cache_key(deck)
    cache_path = BUILD / "cache" / key[:2] / f"{key}.json"
    if cache and cache_path.is_file():
        payload = json.loads(cache_path.read_text())
        return Result(payload["values"], {name: np.array(rows) for name, rows in payload["tables"].items()}, True)

    kit.kit_root()
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = _worker_folder()
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / "deck.log").write_text(log)
    if process.returncode != 0:
        tail = "\n".join(log.splitlines()[-TAIL_LINES:])
        raise SpiceError(f"ngspice exited with {process.returncode}\nlog: {folder / 'deck.log'}\n{tail}")
    values = check_log(log, expect, folder / "deck.log")
    loaded = {}
    for name in tables:
        loaded[name] = load_table(folder / name, folder / "deck.log")
    if cache:
        _store(cache_path, {"values": values, "tables": {name: rows.tolist() for name, rows in loaded.items()}})
    return Result(values, loaded, False)
