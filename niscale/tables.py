from dataclasses import dataclass

import numpy as np


class TableError(Exception):
    pass


class RefineLimit(TableError):
    """The grid still departs from the surrogate after max_points were added on an axis.

    Holds the grid reached so far and the worst remaining check point, so that the caller can
    list the table with its figure.
    """

    def __init__(self, message, index_1, index_2, worst):
        super().__init__(message)
        self.index_1 = index_1
        self.index_2 = index_2
        self.worst = worst


@dataclass
class Table:
    index_1: np.ndarray       # input slew (20-80 %), s, increasing
    index_2: np.ndarray       # total output load, F, increasing
    values: np.ndarray        # shape (len(index_1), len(index_2)), s

    def __post_init__(self):
        self.index_1 = check_axis(self.index_1, "index_1")
        self.index_2 = check_axis(self.index_2, "index_2")
        self.values = np.array(self.values, dtype=float, ndmin=2)
        shape = (len(self.index_1), len(self.index_2))
        if self.values.shape != shape:
            raise TableError(f"table values have shape {self.values.shape}, the index gives {shape}")
        if not np.all(np.isfinite(self.values)):
            raise TableError("table values hold NaN or infinity")


def check_axis(values, name):
    axis = np.array(values, dtype=float).ravel()
    if axis.size == 0:
        raise TableError(f"{name} is empty")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"{name} holds NaN or infinity")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


# OPENSTA TABLE LOOKUP

def _bracket(axis, points):
    """Lower index of the interval that OpenSTA's TableAxis::findAxisIndex picks, and the fraction in it.

    Below the axis the first interval is used and above it the last, so the fraction leaves [0, 1]
    and the lookup extrapolates linearly from the end interval.
    """
    if axis.size == 1:
        return np.zeros(points.shape, dtype=int), np.zeros(points.shape)
    lower = np.clip(np.searchsorted(axis, points, side="right") - 1, 0, axis.size - 2)
    fraction = (points - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def lookup(index_1, index_2, values, slews, loads):
    """Table2::findValue of OpenSTA 3.1.0 over the outer grid of slews and loads, shape (len(slews), len(loads)).

    OpenSTA works in single precision, so its result can differ from this one in the seventh digit.
    """
    slews = np.atleast_1d(np.asarray(slews, dtype=float))
    loads = np.atleast_1d(np.asarray(loads, dtype=float))
    lower_1, fraction_1 = _bracket(index_1, slews)
    lower_2, fraction_2 = _bracket(index_2, loads)
    upper_1 = np.minimum(lower_1 + 1, index_1.size - 1)
    upper_2 = np.minimum(lower_2 + 1, index_2.size - 1)

    row_1 = fraction_1[:, None]
    column_2 = fraction_2[None, :]
    return ((1 - row_1) * (1 - column_2) * values[np.ix_(lower_1, lower_2)]
            + row_1 * (1 - column_2) * values[np.ix_(upper_1, lower_2)]
            + row_1 * column_2 * values[np.ix_(upper_1, upper_2)]
            + (1 - row_1) * column_2 * values[np.ix_(lower_1, upper_2)])


def interpolate(table, slew, load):
    return float(lookup(table.index_1, table.index_2, table.values, slew, load)[0, 0])


# GRID REFINEMENT

def _midpoints(axis):
    lower, upper = axis[:-1], axis[1:]
    return np.sqrt(lower * upper), 0.5 * (lower + upper)


def _evaluate(surrogate, slews, loads):
    values = np.asarray(surrogate(slews, loads), dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise TableError(f"surrogate gave shape {values.shape} for {len(slews)} slews and {len(loads)} loads")
    if not np.all(np.isfinite(values)):
        raise TableError("surrogate gave NaN or infinity")
    return values


def _meshes(index_1, index_2):
    """The (slews, loads) meshes at which one round of refinement reads the surrogate."""
    meshes = [(index_1, index_2)]
    for centres_1, centres_2 in zip(_midpoints(index_1), _midpoints(index_2)):
        meshes += [(centres_1, index_2), (index_1, centres_2), (centres_1, centres_2)]
    return meshes


def mesh_points(index_1, index_2):
    """Every (slew, load) point that the first round of `refine` reads on this index, once each."""
    points = []
    for slews, loads in _meshes(check_axis(index_1, "index_1"), check_axis(index_2, "index_2")):
        slew, load = np.meshgrid(slews, loads, indexing="ij")
        points += zip(slew.ravel().tolist(), load.ravel().tolist())
    return list(dict.fromkeys(points))


def _departures(index_1, index_2, surrogates, bound_s, bound_pct):
    """Excess of |table reading - surrogate| over a third of the bound, per interval of each axis, worst of
    the surrogates.

    Each interval is checked at its log and its linear midpoint against every point of the other
    axis, and at the cell centres built from those midpoints. A centre that misses is charged to
    the axis along which the surrogate bends more there (linear reading along that axis alone),
    and to the other axis too when that one misses on its own, so a bend in one axis adds no
    points to the other.
    """
    excess_1 = np.zeros(len(index_1) - 1)
    excess_2 = np.zeros(len(index_2) - 1)
    worst = {"ratio": -1.0}
    if excess_1.size == 0 or excess_2.size == 0:
        raise TableError("refine needs at least two points in each axis")

    def ratio_of(reading, model, slews, loads, number):
        bound = np.maximum(bound_pct / 100.0 * np.abs(model), bound_s)
        ratio = np.abs(reading - model) / (bound / 3.0)
        row, column = np.unravel_index(np.argmax(ratio), ratio.shape)
        if ratio[row, column] > worst["ratio"]:
            worst.update(slew=float(slews[row]), load=float(loads[column]), table=float(reading[row, column]),
                         surrogate=float(model[row, column]), ratio=float(ratio[row, column]), surrogate_number=number)
        return ratio

    for number, surrogate in enumerate(surrogates):
        grid = _evaluate(surrogate, index_1, index_2)
        for centres_1, centres_2 in zip(_midpoints(index_1), _midpoints(index_2)):
            fraction_1 = ((centres_1 - index_1[:-1]) / np.diff(index_1))[:, None]
            fraction_2 = ((centres_2 - index_2[:-1]) / np.diff(index_2))[None, :]

            # midpoints of each axis against every point of the other
            across_1 = _evaluate(surrogate, centres_1, index_2)
            reading = lookup(index_1, index_2, grid, centres_1, index_2)
            excess_1 = np.maximum(excess_1, ratio_of(reading, across_1, centres_1, index_2, number).max(axis=1))
            across_2 = _evaluate(surrogate, index_1, centres_2)
            reading = lookup(index_1, index_2, grid, index_1, centres_2)
            excess_2 = np.maximum(excess_2, ratio_of(reading, across_2, index_1, centres_2, number).max(axis=0))

            # cell centres
            centre = _evaluate(surrogate, centres_1, centres_2)
            reading = lookup(index_1, index_2, grid, centres_1, centres_2)
            ratio = ratio_of(reading, centre, centres_1, centres_2, number)
            bound = np.maximum(bound_pct / 100.0 * np.abs(centre), bound_s) / 3.0
            along_1 = np.abs((1 - fraction_1) * across_2[:-1, :] + fraction_1 * across_2[1:, :] - centre) / bound
            along_2 = np.abs((1 - fraction_2) * across_1[:, :-1] + fraction_2 * across_1[:, 1:] - centre) / bound
            missing = ratio > 1.0
            charge_1 = missing & ((along_1 >= along_2) | (along_1 > 1.0))
            charge_2 = missing & ((along_2 >= along_1) | (along_2 > 1.0))
            excess_1 = np.maximum(excess_1, np.where(charge_1, ratio, 0.0).max(axis=1))
            excess_2 = np.maximum(excess_2, np.where(charge_2, ratio, 0.0).max(axis=0))
    return excess_1, excess_2, worst


def refine(index_1, index_2, surrogate, bound_s, bound_pct, max_points, prefetch=None):
    """Grid on which each table, read as OpenSTA reads it, follows its surrogate within a third of the bound.

    `surrogate` is one function of (slews, loads) or a list of them, refined together on one grid. The
    given index values always stay in. Each interval that misses is split at its log midpoint, the
    worst first, and at most max_points are added per axis. When a miss remains and its axis has no
    points left to add, RefineLimit is raised with the grid reached and the worst point.

    `prefetch`, when given, is called once a round with the slews and loads of every point that the
    round reads, so that a costly surrogate can work them out in one batch.
    """
    surrogates = list(surrogate) if isinstance(surrogate, (list, tuple)) else [surrogate]
    if not surrogates:
        raise TableError("refine needs a surrogate")
    index_1 = check_axis(index_1, "index_1")
    index_2 = check_axis(index_2, "index_2")
    if index_1[0] <= 0 or index_2[0] <= 0:
        raise TableError("refine splits in log axes and needs positive index values")
    if bound_s <= 0 and bound_pct <= 0:
        raise TableError("refine needs a positive bound")
    if int(max_points) != max_points or max_points < 0:
        raise TableError(f"max_points must be a count, not {max_points!r}")
    added = [0, 0]
    axes = [index_1, index_2]

    # one round splits every missing interval that the count still allows
    while True:
        if prefetch is not None:
            meshes = [np.meshgrid(slews, loads, indexing="ij") for slews, loads in _meshes(axes[0], axes[1])]
            prefetch(np.concatenate([slew.ravel() for slew, _ in meshes]),
                     np.concatenate([load.ravel() for _, load in meshes]))
        excess_1, excess_2, worst = _departures(axes[0], axes[1], surrogates, bound_s, bound_pct)
        grew = False
        blocked = False
        for number, excess in enumerate((excess_1, excess_2)):
            missing = np.flatnonzero(excess > 1.0)
            if missing.size == 0:
                continue
            room = max_points - added[number]
            if room <= 0:
                blocked = True
                continue
            chosen = missing[np.argsort(-excess[missing], kind="stable")][:room]
            axis = axes[number]
            new_points = np.sqrt(axis[chosen] * axis[chosen + 1])
            axes[number] = np.unique(np.concatenate([axis, new_points]))
            added[number] += len(chosen)
            grew = True
        if not grew:
            break

    if blocked:
        raise RefineLimit(
            f"grid still departs after {added[0]} slew and {added[1]} load points were added "
            f"(limit {max_points} per axis); worst at slew {worst['slew']:.4g} s, load {worst['load']:.4g} F: "
            f"table {worst['table']:.4g} s, surrogate {worst['surrogate']:.4g} s, "
            f"{worst['ratio']:.2f} times a third of the bound",
            axes[0], axes[1], worst)
    return axes[0], axes[1]
