import os
import shutil
import subprocess
import sys
import time

from build_cost import cold_tree


def main():
    """Fits of every geometry at every corner from nothing (bench/build_cost.py times a cold build)."""
    cores = len(os.sched_getaffinity(0))
    folder = cold_tree()
    try:
        start = time.perf_counter()
        subprocess.run([sys.executable, "-m", "niscale", "fits"], cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)),
                       check=True, stdout=subprocess.DEVNULL)
        print(f"fits of the six cells at 23 corners, cold: {time.perf_counter() - start:.1f} s on {cores} cores")
    finally:
        shutil.rmtree(folder)


if __name__ == "__main__":
    main()
