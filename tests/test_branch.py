import io
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from hover_bus import characterise, measure
from hover_bus import kit as kitmod
from hover_bus.bus import branch
from hover_bus.bus.branch import Branch, BranchError
from hover_bus.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
FF, PS, NS, US = 1e-15, 1e-12, 1e-9, 1e-6
TT = "tt_025C_1v80"
RAMPS = characterise.ramp_times(kitmod.header("hd"))


def charges(found, ramps=RAMPS):
    return [float(value) for value in found.per_volt(ramps)]


# the formula

def test_per_volt_runs_from_ca_on_a_fast_ramp_to_the_total_on_a_slow_one():
    found = Branch(1.5 * FF, 2 * FF, 0.5 * NS)
    assert found.per_volt(1e-18) == pytest.approx(1.5 * FF, rel=1e-6)
    assert found.per_volt(1e-3) == pytest.approx(3.5 * FF, rel=1e-6)
    ramp = 0.8 * NS
    explicit = 1.5 * FF + 2 * FF * (1 - (2 * 0.5 / 0.8) * (1 - math.exp(-0.8 / (2 * 0.5))))
    assert found.per_volt(ramp) == pytest.approx(explicit, rel=1e-12)
    assert found.rb == pytest.approx(0.5 * NS / (2 * FF), rel=1e-12)


def test_the_short_ramp_series_meets_the_formula():
    x = np.array([0.99e-4, 1.01e-4])
    assert branch.lag(x) == pytest.approx(1 + 2 * np.expm1(-x / 2) / x, rel=1e-8)


# fits of made-up charges

KNOWN = [
    Branch(1.86 * FF, 1.09 * FF, 19.5 * NS),
    Branch(3.69 * FF, 2.96 * FF, 30 * PS),
    Branch(1.90 * FF, 0.48 * FF, 0.54 * NS),
    Branch(0.2 * FF, 4.0 * FF, 15 * PS),
]


@pytest.mark.parametrize("known", KNOWN, ids=[f"tau {item.tau / NS:g} ns" for item in KNOWN])
def test_charges_of_known_parameters_give_them_back(known):
    fit = branch.fit(RAMPS, charges(known), known.total, "known")
    assert fit.branch.ca == pytest.approx(known.ca, rel=1e-6)
    assert fit.branch.tau == pytest.approx(known.tau, rel=1e-6)
    assert fit.branch.cb == pytest.approx(known.cb, rel=1e-6)
    assert fit.worst < 1e-6 * FF
    assert len(fit.residuals) == len(RAMPS)


def test_a_capacitor_with_no_lag_gets_no_branch():
    fit = branch.fit(RAMPS, [2 * FF] * len(RAMPS), 2 * FF, "plain")
    assert fit.branch.ca == pytest.approx(2 * FF, rel=1e-9)
    assert abs(fit.branch.cb) < 1e-9 * FF
    assert fit.branch.tau == pytest.approx(branch.RANGES["tau"][0], rel=0.05)


# design review R23: hd einvp_2's 1.91 fF at 0.1 ns and 2.13 fF at 1 ns

def through_einvp_2(cb):
    """The branch with `cb` whose threshold charge is 1.91 fF at 0.1 ns and 2.13 fF at 1 ns."""
    tau = 10 ** brentq(lambda exponent: cb * (branch.lag(1 * NS / 10 ** exponent) - branch.lag(0.1 * NS / 10 ** exponent))
                       - 0.22 * FF, -11, -5)
    return Branch(float(1.91 * FF - cb * branch.lag(0.1 * NS / tau)), cb, tau)


def test_a_curve_that_the_ramps_cannot_pin_is_fitted_to_the_pinned_sum():
    small, large = through_einvp_2(2 * FF), through_einvp_2(854 * FF)
    assert large.tau == pytest.approx(873 * NS, rel=0.01)
    for curve in (small, large):
        for pinned in (small, large):
            fit = branch.fit(RAMPS, charges(curve), pinned.total, "einvp_2")
            assert fit.branch.total == pytest.approx(pinned.total, rel=1e-12)
            # either total meets either curve on the table's ramps
            assert fit.worst < 0.025 * FF
            if pinned is curve:
                assert fit.branch.cb == pytest.approx(curve.cb, rel=1e-6)
                assert fit.branch.tau == pytest.approx(curve.tau, rel=1e-6)
    assert branch.fit(RAMPS, charges(small), large.total).branch.cb > 400 * small.cb


# stated ranges

@pytest.mark.parametrize("known, passes", [
    (Branch(1.0 * FF, 2.0 * FF, 1.2 * US), False),
    (Branch(1.0 * FF, 2.0 * FF, 0.9 * US), True),
    (Branch(-0.1 * FF, 3.0 * FF, 50 * PS), False),
    (Branch(0.02 * FF, 2.9 * FF, 50 * PS), True),
    (Branch(3.0 * FF, -0.2 * FF, 0.5 * NS), False),
    (Branch(3.0 * FF, 0.02 * FF, 0.5 * NS), True),
], ids=["tau past 1 us", "tau inside 1 us", "Ca below 0", "Ca above 0", "Ca above the total", "Ca below the total"])
def test_a_fit_outside_its_stated_range_fails(known, passes):
    where = "hd/ebufn_1/tt_025C_1v80/Z/A=1/rise"
    if passes:
        fit = branch.fit(RAMPS, charges(known), known.total, where)
        assert fit.branch.tau == pytest.approx(known.tau, rel=1e-4)
        return
    with pytest.raises(BranchError) as caught:
        branch.fit(RAMPS, charges(known), known.total, where)
    assert str(caught.value).startswith(f"{where}: fit out of range: ")
    assert "\n" not in str(caught.value)


def test_a_time_constant_below_1_ps_is_out_of_range():
    # far below the fastest ramp only Cb tau shows in the charges, so the check is shown on the branch itself
    for tau, passes in ((0.8 * PS, False), (1.2 * PS, True)):
        found = Branch(1.0 * FF, 2.0 * FF, tau)
        fit = branch.Fit(found, tuple(0.0 for _ in RAMPS), 0.0)
        if passes:
            assert branch.check(fit, RAMPS, charges(found), "fast") is fit
        else:
            with pytest.raises(BranchError, match=r"^fast: fit out of range: .* tau must lie from 0.001 ns to 1000 ns$"):
                branch.check(fit, RAMPS, charges(found), "fast")


def test_only_cb_tau_shows_when_tau_is_far_below_the_fastest_ramp():
    known = Branch(3.0 * FF, 1.0 * FF, 2 * PS)
    fit = branch.fit(RAMPS, charges(known), known.total)
    assert fit.worst < 1e-4 * FF
    assert fit.branch.cb * fit.branch.tau == pytest.approx(known.cb * known.tau, rel=0.02)
    assert abs(fit.branch.tau / known.tau - 1) > 0.1


# residual limit

def stated_limit(charge):
    return max(0.05 * charge, 0.2 * FF)


def planted(known, at, ratio):
    """Charges of `known` moved off the fit's tangent space from ramp `at`, so that the fit stays at `known`
    and its worst residual is `ratio` times its limit; and the limits."""
    base = np.array(charges(known))
    step = 1e-6
    columns = []
    for change in (Branch(known.ca + step * FF, known.cb - step * FF, known.tau),
                   Branch(known.ca, known.cb, known.tau * (1 + step))):
        columns.append((np.array(charges(change)) - base) / step)
    jacobian = np.stack(columns, axis=1)
    unit = np.zeros(len(RAMPS))
    unit[at] = 1.0
    away = unit - jacobian @ np.linalg.lstsq(jacobian, unit, rcond=None)[0]
    # the limit moves with the charge, so the scale is found again on the moved charges
    scale = 0.0
    for _ in range(30):
        limits = np.array([stated_limit(value) for value in base + scale * away])
        scale = ratio / np.max(np.abs(away) / limits)
    return list(base + scale * away), limits


@pytest.mark.parametrize("known, at", [
    (Branch(1.9 * FF, 1.2 * FF, 0.9 * NS), 6),
    (Branch(5.0 * FF, 4.0 * FF, 60 * PS), 0),
], ids=["0.2 fF floor", "5% of the charge"])
def test_a_fit_just_past_its_residual_limit_fails_and_just_inside_passes(known, at):
    moved, limits = planted(known, at, 0.98)
    inside = branch.fit(RAMPS, moved, known.total, "inside")
    ratios = np.abs(inside.residuals) / limits
    assert ratios.max() == pytest.approx(0.98, rel=0.005)
    worst = int(np.argmax(ratios))
    if at == 0:
        assert limits[worst] > 0.2 * FF * 1.2
    else:
        assert limits[worst] == 0.2 * FF
    moved, _ = planted(known, at, 1.02)
    with pytest.raises(BranchError, match=r"^past: fit residual [-+][\d.]+ fF at [\d.]+ ns, past the limit of"):
        branch.fit(RAMPS, moved, known.total, "past")


def test_the_residual_limit_is_the_larger_of_its_two_terms():
    assert branch.residual_limit(2 * FF) == pytest.approx(0.2 * FF)
    assert branch.residual_limit(4 * FF) == pytest.approx(0.2 * FF)
    assert branch.residual_limit(6 * FF) == pytest.approx(0.3 * FF)


# missing or garbled inputs

GOOD = charges(Branch(1.5 * FF, 2 * FF, 0.5 * NS))


@pytest.mark.parametrize("ramps, values, total, message", [
    (None, GOOD, 3.5 * FF, "ramps must be a list"),
    ("30p", GOOD, 3.5 * FF, "ramps must be a list"),
    (RAMPS, GOOD[:-1], 3.5 * FF, "7 ramps but 6 charges"),
    (RAMPS[:2], GOOD[:2], 3.5 * FF, "2 ramps cannot fix Ca and tau"),
    ([], [], 3.5 * FF, "0 ramps cannot fix"),
    (list(reversed(RAMPS)), GOOD, 3.5 * FF, "ramps must increase"),
    (RAMPS[:3] + RAMPS[2:6], GOOD, 3.5 * FF, "ramps must increase"),
    (RAMPS, GOOD[:3] + [math.nan] + GOOD[4:], 3.5 * FF, "charges holds nan"),
    (RAMPS, GOOD[:3] + [None] + GOOD[4:], 3.5 * FF, "charges holds None"),
    (RAMPS, GOOD[:3] + ["2e-15"] + GOOD[4:], 3.5 * FF, "charges holds '2e-15'"),
    (RAMPS, GOOD[:3] + [-1e-15] + GOOD[4:], 3.5 * FF, "not a positive number"),
    (RAMPS[:6] + [True], GOOD, 3.5 * FF, "ramps holds True"),
    (RAMPS, GOOD, None, "quasi-static charge None"),
    (RAMPS, GOOD, math.inf, "quasi-static charge inf"),
    (RAMPS, GOOD, 0.0, "quasi-static charge 0.0"),
    (RAMPS, GOOD, "3.5e-15", "quasi-static charge '3.5e-15'"),
])
def test_a_missing_or_garbled_table_or_quasi_static_value_fails(ramps, values, total, message):
    with pytest.raises(BranchError) as caught:
        branch.fit(ramps, values, total, "hd/ebufn_1/tt_025C_1v80/Z/A=0/fall")
    assert str(caught.value).startswith("hd/ebufn_1/tt_025C_1v80/Z/A=0/fall: ")
    assert message in str(caught.value)


# a made-up pin in ngspice

MADE_UP = ROOT / "tests" / "cases" / "branch" / "made_up_pin.spice"
MADE_UP_BRANCH = Branch(1.5 * FF, 2.0 * FF, 250e3 * 2.0 * FF)
QUASI_STATIC = 10 * US


@dataclass(frozen=True)
class MadeUpCell:
    kit: str = "hd"
    short: str = "made_up_pin"
    name: str = "made_up_pin"


@pytest.mark.ngspice
def test_a_made_up_pin_gives_back_its_branch(tmp_path):
    setup = measure.Setup(MadeUpCell(), kitmod.corner("hd", TT), kitmod.header("hd"), MADE_UP)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2, progress=io.StringIO())
    ramps = [*RAMPS, QUASI_STATIC]
    jobs = [measure.charge_job(setup, "A", {}, ramp=ramp) for ramp in ramps]
    measured = {edge: [] for edge in ("rise", "fall")}
    for job, values in zip(jobs, pool.run(jobs)):
        for edge, charge in measure.read_charge(setup, values, job.label).items():
            measured[edge].append(charge.threshold)
    for edge, found in measured.items():
        *table, total = found
        assert total == pytest.approx(MADE_UP_BRANCH.total, rel=2e-3), edge
        fit = branch.fit(RAMPS, table, total, f"made_up_pin/{edge}")
        assert fit.branch.ca == pytest.approx(MADE_UP_BRANCH.ca, rel=0.01), edge
        assert fit.branch.cb == pytest.approx(MADE_UP_BRANCH.cb, rel=0.01), edge
        assert fit.branch.tau == pytest.approx(MADE_UP_BRANCH.tau, rel=0.01), edge
        assert fit.worst < 0.005 * FF, edge
