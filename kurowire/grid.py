import csv
import math
from pathlib import Path

import numpy as np

from .liberty import bilinear

GRID_POINTS = 8
SERIES = (1.0, 2.0, 5.0)


class BoundsError(RuntimeError):
    pass


# 1-2-5 SERIES
def round_up_125(value):
    if value <= 0:
        raise ValueError(f"cannot round {value} on a 1-2-5 series")
    decade = 10.0 ** math.floor(math.log10(value))
    for step in SERIES + (10.0,):
        candidate = step * decade
        if candidate >= value * (1 - 1e-9):
            return float(f"{candidate:.6g}")
    raise AssertionError("unreachable")


def round_down_125(value):
    if value <= 0:
        raise ValueError(f"cannot round {value} on a 1-2-5 series")
    decade = 10.0 ** math.floor(math.log10(value))
    for step in (10.0,) + SERIES[::-1]:
        candidate = step * decade
        if candidate <= value * (1 + 1e-9):
            return float(f"{candidate:.6g}")
    return float(f"{decade:.6g}")


def geometric(low, high, count=GRID_POINTS):
    return [float(f"{value:.6g}") for value in np.geomspace(low, high, count)]


# INDEX BOUNDS TABLE
FIELDS = ("cell", "corner", "slew_min_ns", "slew_max_ns", "load_min_pf", "load_max_pf")
LIB = Path(__file__).resolve().parent.parent / "lib"


def bounds_path(variant):
    """The index bounds of a variant's structures: the boost window has a table of its own, so a kit cell at a
    corner of both tables keeps each variant's range."""
    return LIB / ("index_bounds_boost.csv" if variant == "boost" else "index_bounds.csv")


def read_bounds(path):
    path = Path(path)
    if not path.is_file():
        raise BoundsError(f"index bounds table {path} is missing; run kurowire bounds")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise BoundsError(f"{path}: columns {reader.fieldnames} are not {list(FIELDS)}")
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(row[name]) for name in FIELDS[2:]]
            except (TypeError, ValueError):
                raise BoundsError(f"{path}: row {number} has an unparsed number: {row}") from None
            slew_min, slew_max, load_min, load_max = values
            if not (0 < slew_min < slew_max and 0 < load_min < load_max):
                raise BoundsError(f"{path}: row {number} bounds are not positive and rising: {row}")
            table[(row["cell"], row["corner"])] = (slew_min * 1e-9, slew_max * 1e-9, load_min * 1e-12, load_max * 1e-12)
    return table


def initial_grid(bounds):
    slew_min, slew_max, load_min, load_max = bounds
    return geometric(slew_min, slew_max), geometric(load_min, load_max)


# REFINEMENT
MISS_FRACTION = 0.025   # bilinear miss at a cell midpoint that splits the cell
MISS_FLOOR = 1e-12      # misses below this many seconds are not counted
BOUND_FRACTION = 0.05   # the specification's bound on points the fit never saw
BOUND_FLOOR = 2e-12
BOTH_AXES = 0.5         # a cell splits both axes only when the lesser predicted miss is this share of the greater
MAX_PASSES = 4
MAX_AXIS_POINTS = 24
MAX_TRANSIENTS = 1200   # a table whose delay crosses zero needs about 800 (buf_8 rising at tt_025C_1v80)


def midpoint(low, high):
    return float(f"{0.5 * (low + high):.6g}")


def centre_miss(index_1, index_2, values, i, j, simulated):
    estimate = bilinear(np.asarray(index_1), np.asarray(index_2), np.asarray(values),
                        midpoint(index_1[i], index_1[i + 1]), midpoint(index_2[j], index_2[j + 1]))
    difference = abs(estimate - simulated)
    if difference <= MISS_FLOOR:
        return 0.0
    return difference / max(abs(simulated), MISS_FLOOR)


def centre_error(index_1, index_2, values, i, j, simulated):
    """Signed error of the bilinear value at a cell midpoint against its simulation, as a fraction."""
    estimate = bilinear(np.asarray(index_1), np.asarray(index_2), np.asarray(values),
                        midpoint(index_1[i], index_1[i + 1]), midpoint(index_2[j], index_2[j + 1]))
    return (estimate - simulated) / max(abs(simulated), MISS_FLOOR)


def allowed(reference):
    """The specification's bound at a point: 5% of the reference or 2 ps, whichever is larger."""
    return max(BOUND_FRACTION * abs(reference), BOUND_FLOOR)


def bound_ratio(index_1, index_2, values, i, j, simulated):
    """Bilinear miss at a cell midpoint over the specification's bound there; above 1 fails."""
    estimate = bilinear(np.asarray(index_1), np.asarray(index_2), np.asarray(values),
                        midpoint(index_1[i], index_1[i + 1]), midpoint(index_2[j], index_2[j + 1]))
    return abs(estimate - simulated) / allowed(simulated)


def _curvature_error(axis, samples, k):
    """Predicted miss of linear interpolation at the middle of interval k, from the nearest three samples,
    over the miss allowed there."""
    if len(axis) < 3:
        return 0.0
    first = k - 1 if k >= 1 else k
    if first + 2 >= len(axis):
        first = len(axis) - 3
    x0, x1, x2 = axis[first:first + 3]
    f0, f1, f2 = samples[first:first + 3]
    second = 2.0 * (f0 / ((x0 - x1) * (x0 - x2)) + f1 / ((x1 - x0) * (x1 - x2)) + f2 / ((x2 - x0) * (x2 - x1)))
    step = axis[k + 1] - axis[k]
    allowed = max(MISS_FRACTION * min(abs(f) for f in (f0, f1, f2)), MISS_FLOOR)
    return abs(second) * step * step / 8.0 / allowed


def split_axes(index_1, index_2, values, i, j):
    """Which axes a missed cell splits: the one whose predicted miss is larger, both when both exceed the
    allowed miss and lie within a factor of two of each other."""
    values = np.asarray(values)
    along_slew = max(_curvature_error(index_1, values[:, column], i) for column in (j, j + 1))
    along_load = max(_curvature_error(index_2, values[row, :], j) for row in (i, i + 1))
    if min(along_slew, along_load) > max(1.0, BOTH_AXES * max(along_slew, along_load)):
        return ("slew", "load")
    return ("slew",) if along_slew >= along_load else ("load",)


def _cost(slews, loads, known):
    grid_points = {(s, c) for s in slews for c in loads}
    centres = {(midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]))
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
    return len((grid_points | centres) - set(known))


def choose_splits(slews, loads, candidates, known, budget):
    """Adds the worst-missed intervals first while the new grid points and the next pass's centres
    fit the transients left, and each axis stays within its cap."""
    chosen_slews, chosen_loads = list(slews), list(loads)
    for (axis, k), _ in sorted(candidates.items(), key=lambda item: (-item[1], item[0])):
        trial_slews, trial_loads = list(chosen_slews), list(chosen_loads)
        if axis == "slew":
            trial_slews = sorted(set(trial_slews) | {midpoint(slews[k], slews[k + 1])})
        else:
            trial_loads = sorted(set(trial_loads) | {midpoint(loads[k], loads[k + 1])})
        if len(trial_slews) > MAX_AXIS_POINTS or len(trial_loads) > MAX_AXIS_POINTS:
            continue
        if _cost(trial_slews, trial_loads, known) > budget:
            continue
        chosen_slews, chosen_loads = trial_slews, trial_loads
    return chosen_slews, chosen_loads
