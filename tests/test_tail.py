import math

import numpy as np
import pytest

from whetleak import lognormal, tail
from whetleak.lognormal import LognormalError, Term


def fitted(count, mu, sigma, size=1000, seed=21):
    return np.random.default_rng(seed).normal(mu, sigma, size)


def test_tail_against_plain_monte_carlo_at_1e_3():
    populations = [("device", 128, fitted(128, -30.8, 0.9))]
    figure, = tail.exact_tail(populations, 0.0, (1e-3,), offset=1.3e-12)
    terms = tail.population_terms(populations)
    sums = tail.column_draws(terms, 0.0, 1_000_000, seed=12) + 1.3e-12
    assert figure.low <= np.quantile(sums, 1 - 1e-3) <= figure.high
    # Tighter: the draws above tail.py's current must number 1000 within the binomial spread.
    above = int(np.sum(sums > figure.current))
    assert abs(above - 1000) <= 3.3 * math.sqrt(1000), above


def test_tail_of_two_kinds_against_plain_monte_carlo():
    terms = [Term("access", 16, -1.0, 0.9), Term("dummy", 32, -0.6, 1.1)]
    estimate = tail.ConditionalTail(terms, 0.3).upper(1e-3)
    sums = tail.column_draws(terms, 0.3, 1_000_000, seed=13)
    above = int(np.sum(sums > estimate))
    assert abs(above - 1000) <= 3.3 * math.sqrt(1000), above


def test_order_of_the_kinds_does_not_matter():
    access, dummy = Term("access", 16, -1.0, 0.9), Term("dummy", 32, -0.6, 1.1)
    one = tail.ConditionalTail([access, dummy], 0.0, draws=20_000).upper(1e-9)
    other = tail.ConditionalTail([dummy, access], 0.0, draws=20_000).upper(1e-9)
    assert one == other


def test_far_tail_of_review_case_4():
    # 128 cells at sigma_Y 0.8 and median 1: FW reads the 1 - 1e-9 quantile near 290, while one
    # cell far out carries the sum to about 390.
    terms = [Term("cell", 128, 0.0, 0.8)]
    fw = lognormal.fenton_wilkinson(terms, 0.0).upper(1e-9)
    exact = tail.ConditionalTail(terms, 0.0).upper(1e-9)
    assert fw == pytest.approx(290, rel=0.01, abs=0)
    assert exact == pytest.approx(400, rel=0.03, abs=0)
    # One big jump: P(S > x) is near n P(X > x - (n - 1) E[X]) this far out.
    rest = 127 * math.exp(0.32)
    jump = lognormal.Lognormal("one", 0.0, 0.8).upper(1e-9 / 128)
    assert exact == pytest.approx(rest + jump, rel=0.05, abs=0)


def test_fully_correlated_tail_is_n_times_one():
    terms = [Term("cell", 16, -2.0, 0.7)]
    estimate = tail.ConditionalTail(terms, 1.0).upper(1e-9)
    hand = 16 * math.exp(-2.0 + 0.7 * lognormal.upper_z(1e-9))
    assert estimate == pytest.approx(hand, rel=1e-9, abs=0)


def test_correlated_far_tail_by_hand():
    # Given the common factor z, 128 devices sum to nearly n exp(mu + sigma^2 (1 - rho) / 2 +
    # sigma sqrt(rho) z). The sum then exceeds x just where z exceeds the z at which that is x.
    count, mu, sigma, rho = 128, 0.0, 0.82, 0.3
    estimate = tail.ConditionalTail([Term("cell", count, mu, sigma)], rho).upper(1e-9)
    z = lognormal.upper_z(1e-9)
    hand = count * math.exp(mu + sigma ** 2 * (1 - rho) / 2 + sigma * math.sqrt(rho) * z)
    assert estimate == pytest.approx(hand, rel=0.05, abs=0)


def test_nearly_full_correlation_meets_the_closed_form():
    terms = [Term("cell", 16, -2.0, 0.7)]
    near = tail.ConditionalTail(terms, 0.999, draws=20_000).upper(1e-9)
    full = tail.ConditionalTail(terms, 1.0).upper(1e-9)
    assert near == pytest.approx(full, rel=0.01, abs=0)


def test_halved_factor_step_moves_less_than_the_stated_error():
    terms = [Term("cell", 128, 0.0, 0.82)]
    default = tail.ConditionalTail(terms, 0.3)
    current = default.upper(1e-9)
    halved = tail.ConditionalTail(terms, 0.3, step=default.step / 2).upper(1e-9)
    assert abs(halved / current - 1) < default.current_error(current)


def test_uncorrelated_figures_unchanged():
    # Recorded from tail.py of commit 2c1a4a9, which drew the common factor with the others.
    terms = [Term("access", 16, -1.0, 0.9), Term("dummy", 32, -0.6, 1.1)]
    estimate = tail.ConditionalTail(terms, 0.0, draws=20_000, seed=5)
    current = estimate.upper(1e-9)
    assert current == pytest.approx(769.1335310207124, rel=1e-9, abs=0)
    assert estimate.current_error(current) == pytest.approx(8.521061840689868e-05, rel=1e-9, abs=0)


def test_constant_devices_join_the_offset():
    terms = [Term("cell", 16, -2.0, 0.7), Term("fixed", 3, 0.0, 0.0)]
    with_constant = tail.ConditionalTail(terms, 0.0, draws=20_000).upper(1e-6)
    alone = tail.ConditionalTail(terms[:1], 0.0, draws=20_000, offset=3.0).upper(1e-6)
    assert with_constant == pytest.approx(alone, rel=1e-12, abs=0)


def test_bootstrap_interval_holds_the_point():
    populations = [("device", 32, fitted(32, 0.0, 0.9, size=400))]
    for figure in tail.exact_tail(populations, 0.0, (0.00135, 1e-9), replicates=40,
                                  bootstrap_draws=2000):
        assert figure.low < figure.current < figure.high
        assert figure.relative_error < 0.01


@pytest.mark.parametrize("samples", [[], [1.0], [0.0, float("nan"), 1.0]])
def test_too_few_or_garbled_instances_fail(samples):
    with pytest.raises(LognormalError, match="finite fitted instances"):
        tail.population_terms([("device", 4, samples)])


def test_correlation_outside_zero_to_one_fails():
    with pytest.raises(LognormalError, match="outside"):
        tail.ConditionalTail([Term("cell", 4, 0.0, 0.5)], 1.0001)
