import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ..errors import HoverBusError

# stated once in the Method manual (Disabled-driver model)
RANGES = {"ca": (0.0, "total"), "tau": (1e-12, 1e-6)}
RESIDUAL_LIMIT = {"fraction": 0.05, "floor": 0.2e-15}

LEAST_POINTS = 3
ROUNDING = 1e-9
FEMTOFARAD = 1e-15

# the scan reaches three decades past each end of the tau range, so a fit outside it is found and refused
SCAN = (-15.0, -3.0)
SCAN_POINTS = 1201


class BranchError(HoverBusError):
    pass


class FitMiss(BranchError):
    """A fit outside RANGES or past RESIDUAL_LIMIT: a model that misses, as against an input that is wrong."""


def lag(x):
    """Charge per volt that Cb has taken at half swing of a ramp, as a fraction of Cb; x = T / tau."""
    x = np.asarray(x, dtype=float)
    small = x < 1e-4
    found = np.empty_like(x)
    found[small] = x[small] / 4 - x[small] ** 2 / 24
    found[~small] = 1 + 2 * np.expm1(-x[~small] / 2) / x[~small]
    return found


@dataclass(frozen=True)
class Branch:
    """A capacitance Ca and a second capacitance Cb behind a resistance, tau = Rb Cb; in F, F and s."""
    ca: float
    cb: float
    tau: float

    @property
    def rb(self):
        return self.tau / self.cb if self.cb else math.inf

    @property
    def total(self):
        return self.ca + self.cb

    def per_volt(self, ramp):
        """Threshold charge per volt (F) under a full-swing ramp of `ramp` (s)."""
        value = self.ca + self.cb * lag(np.asarray(ramp, dtype=float) / self.tau)
        return float(value) if np.ndim(value) == 0 else value


@dataclass(frozen=True)
class Fit:
    branch: Branch
    residuals: tuple
    worst: float


def residual_limit(charge):
    return max(RESIDUAL_LIMIT["fraction"] * abs(charge), RESIDUAL_LIMIT["floor"])


def _numbers(values, name, where):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise BranchError(f"{where}: {name} must be a list of numbers, got {values!r}")
    found = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BranchError(f"{where}: {name} holds {value!r}, not a positive number")
        found.append(float(value))
    return np.array(found)


def _inputs(ramps, charges, total, where):
    ramps = _numbers(ramps, "ramps", where)
    charges = _numbers(charges, "charges", where)
    if len(ramps) != len(charges):
        raise BranchError(f"{where}: {len(ramps)} ramps but {len(charges)} charges")
    if len(ramps) < LEAST_POINTS:
        raise BranchError(f"{where}: {len(ramps)} ramps cannot fix Ca and tau; at least {LEAST_POINTS} are needed")
    if not np.all(np.diff(ramps) > 0):
        raise BranchError(f"{where}: ramps must increase, got {', '.join(f'{ramp:g}' for ramp in ramps)} s")
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise BranchError(f"{where}: quasi-static charge {total!r} is not a positive number")
    return ramps, charges, float(total)


def _scan(ramps, charges, total):
    """Start of the refinement: on a grid of tau, Ca solved by linear least squares."""
    taus = np.logspace(*SCAN, SCAN_POINTS)
    lags = lag(ramps[None, :] / taus[:, None])
    slow = 1 - lags
    target = charges[None, :] - total * lags
    ca = np.sum(slow * target, axis=1) / np.sum(slow * slow, axis=1)
    squares = np.sum((ca[:, None] * slow - target) ** 2, axis=1)

    # a curve with no lag fits every tau equally, so the shortest tau in range is taken among equals
    equal = squares <= squares.min() + (1e-3 * RESIDUAL_LIMIT["floor"]) ** 2
    inside = equal & (taus >= RANGES["tau"][0]) & (taus <= RANGES["tau"][1])
    index = int(np.argmax(inside)) if inside.any() else int(np.argmin(squares))
    return ca[index], math.log10(taus[index])


def fit(ramps, charges, total, where=""):
    """Ca and tau of the branch whose Ca + Cb is `total` (F), least squares on the threshold charges per volt
    `charges` (F) at the full-swing ramps `ramps` (s); a fit outside RANGES or past RESIDUAL_LIMIT fails."""
    ramps, charges, total = _inputs(ramps, charges, total, where)
    ca, exponent = _scan(ramps, charges, total)

    def residuals(point):
        ca_ff, exponent = point
        ca = ca_ff * FEMTOFARAD
        return (ca + (total - ca) * lag(ramps / 10 ** exponent) - charges) / FEMTOFARAD

    solution = least_squares(residuals, [ca / FEMTOFARAD, exponent], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    ca = float(solution.x[0]) * FEMTOFARAD
    branch = Branch(ca, total - ca, float(10 ** solution.x[1]))
    left = branch.per_volt(ramps) - charges
    found = Fit(branch, tuple(float(value) for value in left), float(np.max(np.abs(left))))
    check(found, ramps, charges, where)
    return found


def check(found, ramps, charges, where=""):
    """Refuse a fit whose parameters leave RANGES or whose residual passes RESIDUAL_LIMIT at any ramp."""
    branch = found.branch
    total = branch.total
    figures = (f"Ca {branch.ca / FEMTOFARAD:.4g} fF, Cb {branch.cb / FEMTOFARAD:.4g} fF, "
               f"tau {branch.tau * 1e9:.4g} ns")
    # a pin with no lag comes out at Cb = 0 within rounding, which may put Ca a few ulps past the total
    slack = ROUNDING * total
    if not RANGES["ca"][0] - slack <= branch.ca <= total + slack:
        raise FitMiss(f"{where}: fit out of range: {figures}; Ca must lie from 0 to the quasi-static "
                          f"{total / FEMTOFARAD:.4g} fF")
    low, high = RANGES["tau"]
    if not low <= branch.tau <= high:
        raise FitMiss(f"{where}: fit out of range: {figures}; tau must lie from {low * 1e9:g} ns "
                          f"to {high * 1e9:g} ns")
    for ramp, charge, residual in zip(ramps, charges, found.residuals):
        limit = residual_limit(charge)
        if not abs(residual) <= limit:
            raise FitMiss(f"{where}: fit residual {residual / FEMTOFARAD:+.4g} fF at {ramp * 1e9:.4g} ns, "
                              f"past the limit of {limit / FEMTOFARAD:.4g} fF on {charge / FEMTOFARAD:.4g} fF ({figures})")
    return found
