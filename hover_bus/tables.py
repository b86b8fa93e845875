import math
from dataclasses import dataclass

import numpy as np

from .errors import HoverBusError

# a miss of exactly the bound passes, because a difference such as 1.05 - 1.0 rounds to just above 0.05
RATIO_SLACK = 1e-9

AXES = ("slew", "load")


class TableError(HoverBusError, ValueError):
    pass


def _axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise TableError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"{name} contains a value that is not finite: {axis.tolist()}")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} must be strictly increasing: {axis.tolist()}")
    return axis


def _finite(value, name):
    if value is None:
        raise TableError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise TableError(f"{name} is not finite ({value!r})")
    return number


def _position(axis, value):
    # interval search as in OpenSTA findValueIndex, clamped to the edge intervals
    if axis.size == 1:
        return 0, 0.0
    if value <= axis[0]:
        index = 0
    elif value >= axis[-1]:
        index = axis.size - 2
    else:
        index = int(np.searchsorted(axis, value, side="right")) - 1
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")
        grid = np.asarray(values, dtype=float)
        if grid.ndim == 1 and self.index_2.size == 1:
            grid = grid.reshape(-1, 1)
        shape = (self.index_1.size, self.index_2.size)
        if grid.shape != shape:
            raise TableError(f"values have shape {grid.shape}, axes need {shape}")
        if not np.all(np.isfinite(grid)):
            raise TableError("values contain a number that is not finite")
        self.values = grid

    @classmethod
    def repeated(cls, index_1, index_2, values):
        """Slew-only values copied along every load, as disable tables are written."""
        column = np.asarray(values, dtype=float)
        if column.ndim != 1:
            raise TableError("repeated values must be a single row along index_1")
        loads = _axis(index_2, "index_2")
        return cls(index_1, loads, np.repeat(column[:, None], loads.size, axis=1))

    def lookup(self, slew, load):
        slew = _finite(slew, "slew")
        load = _finite(load, "load")
        i, x = _position(self.index_1, slew)
        j, y = _position(self.index_2, load)
        i_next = min(i + 1, self.index_1.size - 1)
        j_next = min(j + 1, self.index_2.size - 1)
        v = self.values
        return float(
            (1 - x) * (1 - y) * v[i, j]
            + x * (1 - y) * v[i_next, j]
            + x * y * v[i_next, j_next]
            + (1 - x) * y * v[i, j_next]
        )


# error bounds

def allowed(reference, pct, floor):
    """Allowed error at `reference`: pct of it or `floor` (in the reference's unit), whichever is larger."""
    reference = _finite(reference, "reference")
    pct = _finite(pct, "pct")
    floor = _finite(floor, "floor")
    if pct < 0 or floor < 0:
        raise TableError(f"bound must not be negative (pct={pct}, floor={floor})")
    bound = max(pct / 100 * abs(reference), floor)
    if bound == 0:
        raise TableError("bound is zero, so no error ratio can be formed")
    return bound


def error_ratio(reference, model, pct, floor):
    model = _finite(model, "model")
    return abs(model - _finite(reference, "reference")) / allowed(reference, pct, floor)


def within(reference, model, pct, floor):
    return error_ratio(reference, model, pct, floor) <= 1 + RATIO_SLACK


@dataclass(frozen=True)
class Bound:
    pct: float
    floor: float

    def __post_init__(self):
        allowed(1.0, self.pct, self.floor)
        if not self.floor > 0:
            raise TableError(f"bound floor must be positive, got {self.floor}")

    def allowed(self, reference):
        return allowed(reference, self.pct, self.floor)

    def ratio(self, reference, model):
        return error_ratio(reference, model, self.pct, self.floor)

    def within(self, reference, model):
        return within(reference, model, self.pct, self.floor)

    def half(self):
        return Bound(self.pct / 2, self.floor / 2)


def worst(rows):
    rows = list(rows)
    if not rows:
        raise TableError("no rows to compare")
    ratios = []
    for name, reference, model, pct, floor in rows:
        try:
            ratios.append(error_ratio(reference, model, pct, floor))
        except ValueError as error:
            raise TableError(f"{name}: {error}") from error
    return rows[int(np.argmax(ratios))]


def worst_by(rows, key, what, error):
    """Row of each `key(row)` with the largest ratio to its bound; a row without a finite ratio raises `error`."""
    if not rows:
        raise error(f"no {what} to judge")
    found = {}
    for row in rows:
        ratio = row.get("ratio")
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio):
            raise error(f"{what} without an error: {row}")
        name = key(row)
        if name not in found or ratio > found[name]["ratio"]:
            found[name] = row
    return found


def past_bound(worst):
    return {name: row for name, row in worst.items() if row["ratio"] > 1 + RATIO_SLACK}


def log_axis(first, last, count):
    first = _finite(first, "first")
    last = _finite(last, "last")
    if not 0 < first < last:
        raise TableError(f"log axis needs 0 < first < last, got {first} and {last}")
    if int(count) != count or count < 2:
        raise TableError(f"log axis needs at least two points, got {count}")
    return np.geomspace(first, last, int(count))


# grid refinement

@dataclass
class Miss:
    quantity: str
    point: tuple
    reference: float
    model: float
    ratio: float


@dataclass
class Refinement:
    slews: np.ndarray
    loads: np.ndarray
    values: dict
    simulated: int
    rounds: int
    converged: bool
    worst: Miss | None

    def table(self, quantity):
        return Table(self.slews, self.loads, self.values[quantity])


def refine_grid(slews, loads, measure, quantities, bound, cap=24, along=AXES):
    """Grow the slew and load axes until bilinear lookup meets `bound` at every midpoint.

    measure(points) gets a list of (slew, load) tuples and returns a dict from each
    tuple to a dict of quantity name to value.
    """
    axes = {"slew": _axis(slews, "slews").tolist(), "load": _axis(loads, "loads").tolist()}
    quantities = (quantities,) if isinstance(quantities, str) else tuple(quantities)
    along = (along,) if isinstance(along, str) else tuple(along)
    if not quantities:
        raise TableError("no quantities to refine")
    if not along or any(name not in AXES for name in along):
        raise TableError(f"along must name axes from {AXES}, got {along!r}")
    for name in along:
        if len(axes[name]) > cap:
            raise TableError(f"{name} axis starts with {len(axes[name])} points, cap is {cap}")
    if not isinstance(bound, Bound):
        raise TableError(f"refinement needs a Bound, got {bound!r}")

    cache = {}

    def simulate(points):
        fresh = [point for point in dict.fromkeys(points) if point not in cache]
        if not fresh:
            return
        results = measure(fresh)
        for point in fresh:
            row = results.get(point)
            if row is None:
                raise TableError(f"measure returned nothing for {point}")
            cache[point] = {q: _finite(row.get(q), f"{q} at {point}") for q in quantities}

    rounds = 0
    while True:
        rounds += 1
        grid = [(s, l) for s in axes["slew"] for l in axes["load"]]

        # midpoints of every interval at every grid value of the other axis
        checks = []
        for name in along:
            axis = axes[name]
            for index in range(len(axis) - 1):
                middle = (axis[index] + axis[index + 1]) / 2
                if name == "slew":
                    checks += [(name, middle, (middle, l)) for l in axes["load"]]
                else:
                    checks += [(name, middle, (s, middle)) for s in axes["slew"]]

        simulate(grid + [point for _, _, point in checks])
        values = _gather(axes, cache, quantities)
        tables = {q: Table(axes["slew"], axes["load"], values[q]) for q in quantities}

        # compare the grid against each midpoint
        splits = {name: set() for name in AXES}
        misses = []
        for name, middle, point in checks:
            for q in quantities:
                reference = cache[point][q]
                model = tables[q].lookup(*point)
                ratio = bound.ratio(reference, model)
                if ratio > 1 + RATIO_SLACK:
                    splits[name].add(middle)
                    misses.append(Miss(q, point, reference, model, ratio))

        result = Refinement(np.array(axes["slew"]), np.array(axes["load"]), values,
                            len(cache), rounds, not misses, None)
        if not misses:
            return result
        if any(len(axes[name]) + len(splits[name]) > cap for name in along):
            result.worst = max(misses, key=lambda miss: miss.ratio)
            return result
        for name in AXES:
            axes[name] = sorted(axes[name] + list(splits[name]))


def measure_grid(slews, loads, measure, quantities):
    """Measure a committed grid as it stands, without midpoints or splits."""
    axes = {"slew": _axis(slews, "slews").tolist(), "load": _axis(loads, "loads").tolist()}
    quantities = (quantities,) if isinstance(quantities, str) else tuple(quantities)
    grid = [(s, l) for s in axes["slew"] for l in axes["load"]]
    results = measure(grid)
    cache = {}
    for point in grid:
        row = results.get(point)
        if row is None:
            raise TableError(f"measure returned nothing for {point}")
        cache[point] = {q: _finite(row.get(q), f"{q} at {point}") for q in quantities}
    return Refinement(np.array(axes["slew"]), np.array(axes["load"]), _gather(axes, cache, quantities),
                      len(cache), 0, True, None)


def _gather(axes, cache, quantities):
    return {
        q: np.array([[cache[(s, l)][q] for l in axes["load"]] for s in axes["slew"]])
        for q in quantities
    }


def unseen_points(slews, loads, seed, count=6):
    slews = _axis(slews, "slews")
    loads = _axis(loads, "loads")
    if slews.size < 2:
        raise TableError("slew axis needs at least two points")
    if int(count) != count or count < 1:
        raise TableError(f"count must be a positive whole number, got {count}")
    rng = np.random.default_rng(seed)

    # a fraction in [0.2, 0.8] of an interval keeps every point clear of the grid
    def draw(axis, index=None):
        if axis.size == 1:
            return float(axis[0])
        if index is None:
            index = int(rng.integers(axis.size - 1))
        fraction = rng.uniform(0.2, 0.8)
        return float(axis[index] + fraction * (axis[index + 1] - axis[index]))

    points = [(draw(slews), draw(loads), "drawn") for _ in range(int(count))]
    points.append((draw(slews, slews.size - 2), draw(loads), "last_slew"))
    if loads.size > 1:
        points.append((draw(slews), draw(loads, loads.size - 2), "last_load"))
    return points
