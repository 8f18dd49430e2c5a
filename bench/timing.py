import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("niscale", "decks", "signoff")


def timed(arguments, folder):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    start = time.perf_counter()
    subprocess.run([sys.executable, "-m", "niscale", *arguments], cwd=folder, env=environment, check=True,
                   stdout=subprocess.DEVNULL)
    return time.perf_counter() - start


def cold_tree():
    """A copy of the package with no build folder, so every ngspice run and fit starts cold."""
    folder = Path(tempfile.mkdtemp(prefix="niscale-bench-"))
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    return folder


def main():
    cores = len(os.sched_getaffinity(0))
    folder = cold_tree()
    try:
        lib = timed(["lib", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_1"], folder)
        print(f"inv_1 at typ_1p20V_25C, cold: {lib:.1f} s on {cores} cores")
    finally:
        shutil.rmtree(folder)
    folder = cold_tree()
    try:
        fits = timed(["fits"], folder)
        print(f"fits of the six cells at 23 corners, cold: {fits:.1f} s on {cores} cores")
    finally:
        shutil.rmtree(folder)


if __name__ == "__main__":
    main()
