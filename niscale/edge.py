import math
from dataclasses import dataclass

import numpy as np

LOWER, UPPER = 0.2, 0.8   # the kit's slew thresholds, share of the swing
TOLERANCE = 1e-9          # on the 20 % to 80 % time of one unit
TEMPLATE = "niscale_driver_waveform"


class EdgeError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """A rising input edge: normalised voltage against time in units of its own 20 % to 80 % time.

    It starts at time 0 and level 0 and ends at level 1. A falling input is the same edge mirrored.
    """
    name: str
    times: tuple
    levels: tuple

    def __post_init__(self):
        times, levels = checked(self.name, self.times, self.levels)
        object.__setattr__(self, "times", tuple(times.tolist()))
        object.__setattr__(self, "levels", tuple(levels.tolist()))

    @property
    def duration(self):
        return self.times[-1]

    def time(self, level):
        """Time at which the edge reaches `level`, in units of the 20 % to 80 % time."""
        return float(np.interp(level, self.levels, self.times))

    @property
    def middle(self):
        return self.time(0.5)

    def level(self, times):
        """Normalised level at `times` (units of the 20 % to 80 % time), 0 before the edge and 1 after it."""
        return np.interp(times, self.times, self.levels, left=0.0, right=1.0)

    def wave(self, start, slew, low, high, steps=40):
        """PWL points of the edge from `low` to `high`, beginning at `start`, with a 20 % to 80 % time of `slew` (s).

        Every corner of the table is a point, and further points keep the spacing within that of `steps`
        points over a straight ramp of the same slew, so ngspice lands on each.
        """
        if not (math.isfinite(slew) and slew > 0):
            raise EdgeError(f"slew must be a positive number, got {slew!r}")
        if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
            raise EdgeError(f"step count must be a positive integer, got {steps!r}")
        count = max(1, math.ceil(self.duration * steps * (UPPER - LOWER) - 1e-9))
        knots = np.array(self.times)
        even = np.linspace(0.0, self.duration, count + 1)
        clear = np.min(np.abs(even[:, None] - knots[None, :]), axis=1) > 0.1 * self.duration / count
        units = np.union1d(knots, even[clear])
        values = low + (high - low) * self.level(units)
        return [(float(start + slew * unit), float(value)) for unit, value in zip(units, values)]

    def shape(self):
        """Times as a share of the whole edge, and levels: the solver's input on a time axis of the edge's length."""
        return np.array(self.times) / self.duration, np.array(self.levels)

    def liberty(self, slews, time_unit):
        """The normalized_driver_waveform group: for each input transition, the time of each level in time_unit."""
        slews = np.asarray(slews, dtype=float)
        rows = [", ".join(f"{slew * time / time_unit:.8g}" for time in self.times) for slew in slews]
        index_1 = ", ".join(f"{slew / time_unit:.8g}" for slew in slews)
        index_2 = ", ".join(f"{level:.6g}" for level in self.levels)
        return index_1, index_2, rows

    def signoff(self):
        """[models] waveform: [time, share of swing] pairs."""
        return [[round(time, 6), round(level, 6)] for time, level in zip(self.times, self.levels)]


def checked(name, times, levels):
    try:
        times = np.array(times, dtype=float)
        levels = np.array(levels, dtype=float)
    except (TypeError, ValueError):
        raise EdgeError(f"edge {name}: times and levels must be numbers") from None
    if times.ndim != 1 or times.shape != levels.shape or times.size < 2:
        raise EdgeError(f"edge {name}: needs two or more (time, level) pairs of equal count")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels))):
        raise EdgeError(f"edge {name}: holds NaN or infinity")
    if times[0] != 0.0 or levels[0] != 0.0 or levels[-1] != 1.0:
        raise EdgeError(f"edge {name}: must start at time 0 and level 0 and end at level 1, "
                        f"got ({times[0]:g}, {levels[0]:g}) to level {levels[-1]:g}")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(levels) <= 0):
        raise EdgeError(f"edge {name}: times and levels must both rise strictly")
    span = np.interp(UPPER, levels, times) - np.interp(LOWER, levels, times)
    if abs(span - 1.0) > TOLERANCE:
        raise EdgeError(f"edge {name}: {LOWER:.0%} to {UPPER:.0%} time is {span:.9g} units, not 1")
    return times, levels


def normalised(name, times, levels):
    """An edge from a measured rising waveform, with time 0 at its first level and in units of its
    20 % to 80 % time. `levels` must already run from 0 to 1."""
    try:
        times = np.asarray(times, dtype=float)
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        raise EdgeError(f"edge {name}: times and levels must be numbers") from None
    if times.ndim != 1 or times.shape != levels.shape or times.size < 2 or np.any(np.diff(levels) <= 0):
        raise EdgeError(f"edge {name}: needs rising levels, one per time")
    span = np.interp(UPPER, levels, times) - np.interp(LOWER, levels, times)
    if not (np.isfinite(span) and span > 0):
        raise EdgeError(f"edge {name}: no positive {LOWER:.0%} to {UPPER:.0%} time")
    return Edge(name, tuple(((times - times[0]) / span).tolist()), tuple(levels.tolist()))


RAMP = Edge("ramp", (0.0, 1.0 / (UPPER - LOWER)), (0.0, 1.0))

# The library's input edge: the falling output of the third inv_1 in a chain with 20 fF on every stage at
# typ_0p60V_m40C, as rising, chosen by bench/input_edge.py over the timed paths of twelve corners (input_edge.rst).
# The times are rounded to six places and scaled back to a 20 % to 80 % time of exactly one unit.
DRIVER = normalised(
    "typ_0p60V_m40C_fall_20fF",
    (0.000000, 0.050826, 0.129758, 0.232735, 0.320608, 0.401694, 0.556008, 0.709185, 0.866833, 1.032167,
     1.208344, 1.401694, 1.510440, 1.637784, 1.819382, 2.050742, 2.812627),
    (0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1))
