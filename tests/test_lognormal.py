import math

import numpy as np
import pytest

from whetleak import lognormal, tail
from whetleak.lognormal import LognormalError, Term

METHODS = list(lognormal.METHODS.items())


def draw(terms, rho, columns=1_000_000, seed=11):
    sums = tail.column_draws(terms, rho, columns, seed)
    return sums.mean(), sums.std(ddof=1)


def test_fw_and_sy_against_a_draw_at_small_sigma():
    terms = [Term("device", 128, -30.0, 0.2)]
    mean, std = draw(terms, 0.3)
    for method in (lognormal.fenton_wilkinson, lognormal.schwartz_yeh):
        result = method(terms, 0.3)
        assert result.mean == pytest.approx(mean, rel=0.01, abs=0), result.method
        assert result.std == pytest.approx(std, rel=0.01, abs=0), result.method


def test_naive_mean_by_hand():
    # One device of n times the width keeps exp(sigma^2 / 2n) of the exp(sigma^2 / 2) uplift.
    term = Term("device", 128, 0.0, 0.9)
    low = lognormal.naive([term], 0.0).mean / lognormal.moments([term], 0.0)[0]
    assert low == pytest.approx(math.exp(-0.405 * (1 - 1 / 128)), rel=1e-12, abs=0)
    assert low == pytest.approx(0.6691, abs=1e-4)


def test_exact_moments_by_hand():
    # Two devices, one of each kind, correlation 0.5: the variance has one cross term.
    terms = [Term("a", 1, -1.0, 0.3), Term("b", 1, 0.5, 0.6)]
    mean_a, mean_b = math.exp(-1 + 0.045), math.exp(0.5 + 0.18)
    variance = (mean_a ** 2 * math.expm1(0.09) + mean_b ** 2 * math.expm1(0.36)
                + 2 * mean_a * mean_b * math.expm1(0.5 * 0.3 * 0.6))
    mean, std = lognormal.moments(terms, 0.5)
    assert mean == pytest.approx(mean_a + mean_b, rel=1e-12, abs=0)
    assert std == pytest.approx(math.sqrt(variance), rel=1e-12, abs=0)


def two_term_moments(mu1, s1, mu2, s2, rho, span=10.0, points=2001):
    """Mean and variance of ln(e^Y1 + e^Y2) by a trapezoid over both normal draws."""
    u = np.linspace(-span, span, points)
    weight = np.exp(-u * u / 2)
    weight /= weight.sum()
    a, b = np.meshgrid(u, u, indexing="ij")
    y1 = mu1 + s1 * a
    y2 = mu2 + s2 * (rho * a + math.sqrt(1 - rho * rho) * b)
    z = np.logaddexp(y1, y2)
    w = np.outer(weight, weight)
    mean = float(np.sum(w * z))
    return mean, float(np.sum(w * (z - mean) ** 2))


@pytest.mark.parametrize("rho", [0.0, 0.5])
def test_sy_pair_against_numerical_integration(rho):
    # Two unequal devices: the correlation between their ln(I) is rho here.
    mean, variance = two_term_moments(-1.0, 0.9, 0.4, 1.2, rho)
    for first, second in (((-1.0, 0.81), (0.4, 1.44)), ((0.4, 1.44), (-1.0, 0.81))):
        mu_z, var_z, _ = lognormal.schwartz_yeh_pair(*first, *second, rho * 0.9 * 1.2)
        assert mu_z == pytest.approx(mean, abs=1e-6)
        assert var_z == pytest.approx(variance, rel=1e-5, abs=0)


def test_sy_with_two_devices_against_numerical_integration():
    mean, variance = two_term_moments(-1.0, 0.9, 0.4, 1.2, 0.0)
    result = lognormal.schwartz_yeh([Term("b", 1, 0.4, 1.2), Term("a", 1, -1.0, 0.9)], 0.0)
    assert result.mu == pytest.approx(mean, abs=1e-6)
    assert result.sigma ** 2 == pytest.approx(variance, rel=1e-5, abs=0)


@pytest.mark.parametrize("name, method", METHODS)
def test_fully_correlated_devices_are_n_times_one(name, method):
    term = Term("device", 16, -2.0, 0.7)
    result = method([term], 1.0)
    assert result.mean == pytest.approx(16 * math.exp(-2.0 + 0.245), rel=1e-9, abs=0), name
    assert result.std == pytest.approx(16 * math.exp(-2.0 + 0.245) * math.sqrt(math.expm1(0.49)),
                                       rel=1e-9, abs=0), name
    z = lognormal.upper_z(1e-9)
    assert result.upper(1e-9) == pytest.approx(16 * math.exp(-2.0 + 0.7 * z), rel=1e-6, abs=0), name


@pytest.mark.parametrize("name, method", METHODS)
def test_one_device_is_its_own_lognormal(name, method):
    term = Term("device", 1, -3.0, 0.8)
    result = method([term], 0.0)
    assert result.mean == pytest.approx(math.exp(-3.0 + 0.32), rel=1e-9, abs=0), name
    z = lognormal.upper_z(0.00135)
    assert result.upper(0.00135) == pytest.approx(math.exp(-3.0 + 0.8 * z), rel=1e-6, abs=0), name


@pytest.mark.parametrize("name, method", METHODS)
def test_order_of_the_terms_does_not_matter(name, method):
    access, dummy = Term("access", 128, -30.8, 0.89), Term("dummy", 260, -30.05, 1.14)
    one, other = method([access, dummy], 0.0), method([dummy, access], 0.0)
    assert (one.mean, one.std, one.upper(1e-9)) == (other.mean, other.std, other.upper(1e-9)), name


def test_naive_two_kinds_fully_correlated_by_hand():
    terms = [Term("a", 10, -1.0, 0.5), Term("b", 30, -2.0, 0.9)]
    z = lognormal.upper_z(1e-9)
    hand = 10 * math.exp(-1.0 + 0.5 * z) + 30 * math.exp(-2.0 + 0.9 * z)
    assert lognormal.naive(terms, 1.0).upper(1e-9) == pytest.approx(hand, rel=1e-6, abs=0)


def test_naive_two_kinds_against_a_draw():
    # Two independent wide devices: ln I normal with sigma / sqrt(n) each.
    terms = [Term("a", 4, -1.0, 0.6), Term("b", 9, -0.5, 0.9)]
    rng = np.random.default_rng(5)
    first = np.exp(-1.0 + math.log(4) + 0.3 * rng.standard_normal(2_000_000))
    second = np.exp(-0.5 + math.log(9) + 0.3 * rng.standard_normal(2_000_000))
    estimate = lognormal.naive(terms, 0.0).upper(1e-3)
    above = int(np.sum(first + second > estimate))
    assert abs(above - 2000) <= 3.3 * math.sqrt(2000), above


@pytest.mark.parametrize("rho", [-1e-9, 1 + 1e-9, float("nan")])
def test_correlation_outside_zero_to_one_fails(rho):
    for _, method in METHODS:
        with pytest.raises(LognormalError, match="outside"):
            method([Term("device", 4, 0.0, 0.5)], rho)


def test_correlation_at_the_limits_is_taken():
    for _, method in METHODS:
        method([Term("device", 4, 0.0, 0.5)], 0.0)
        method([Term("device", 4, 0.0, 0.5)], 1.0)


@pytest.mark.parametrize("term, says", [
    (Term("device", 4, 0.0, -1e-12), "negative"),
    (Term("device", 0, 0.0, 0.5), "count 0"),
    (Term("device", 2.5, 0.0, 0.5), "count 2.5"),
    (Term("device", 4, float("nan"), 0.5), "not finite"),
])
def test_bad_terms_fail(term, says):
    for _, method in METHODS:
        with pytest.raises(LognormalError, match=says):
            method([term], 0.0)


def test_no_terms_fail():
    with pytest.raises(LognormalError, match="at least one"):
        lognormal.fenton_wilkinson([], 0.0)


def test_fw_bound_by_hand():
    # (4 ln 10 / 10) x 1.3 x kT/q at 25 C = 0.92103 x 1.3 x 25.693 mV.
    assert lognormal.fw_bound(1.3, 25.0) == pytest.approx(30.764e-3, rel=1e-4, abs=0)
    # The reference paper's equation (4) at m = 1 gives about 24 mV, not its quoted 30 mV.
    assert lognormal.fw_bound(1.0, 25.0) == pytest.approx(23.66e-3, rel=1e-3, abs=0)


def test_fw_bound_just_past_4_dB():
    edge = 4 * math.log(10) / 10
    assert lognormal.within_fw_bound(edge * (1 - 1e-9))
    assert not lognormal.within_fw_bound(edge * (1 + 1e-9))


def test_naive_three_kinds_against_a_draw():
    # Three independent wide devices, as on a port-1 bitline with its dummy stacks.
    terms = [Term("a", 4, -1.0, 0.6), Term("b", 9, -0.5, 0.9), Term("c", 2, -0.2, 0.5)]
    rng = np.random.default_rng(6)
    total = sum(np.exp(t.mu + math.log(t.count) + t.sigma / math.sqrt(t.count)
                       * rng.standard_normal(2_000_000)) for t in terms)
    naive = lognormal.naive(terms, 0.0)
    estimate = naive.upper(1e-3)
    above = int(np.sum(total > estimate))
    assert abs(above - 2000) <= 3.3 * math.sqrt(2000), above
    assert naive.mean == pytest.approx(total.mean(), rel=2e-3, abs=0)
    assert naive.std == pytest.approx(total.std(), rel=1e-2, abs=0)


def test_naive_three_kinds_with_correlation_against_a_draw():
    # Each wide device keeps the common part sigma sqrt(rho) of its kind.
    terms = [Term("a", 4, -1.0, 0.6), Term("b", 9, -0.5, 0.9), Term("c", 2, -0.2, 0.5)]
    rho = 0.3
    rng = np.random.default_rng(7)
    common = rng.standard_normal(2_000_000)
    total = sum(np.exp(t.mu + math.log(t.count) + t.sigma * (
        math.sqrt(rho) * common + math.sqrt((1 - rho) / t.count)
        * rng.standard_normal(common.size))) for t in terms)
    naive = lognormal.naive(terms, rho)
    above = int(np.sum(total > naive.upper(1e-3)))
    assert abs(above - 2000) <= 3.3 * math.sqrt(2000), above
    assert naive.std == pytest.approx(total.std(), rel=2e-2, abs=0)


def test_naive_three_kinds_fully_correlated_by_hand():
    terms = [Term("a", 10, -1.0, 0.5), Term("b", 30, -2.0, 0.9), Term("c", 2, -1.5, 0.3)]
    z = lognormal.upper_z(1e-9)
    hand = sum(t.count * math.exp(t.mu + t.sigma * z) for t in terms)
    assert lognormal.naive(terms, 1.0).upper(1e-9) == pytest.approx(hand, rel=1e-6, abs=0)


def test_naive_four_kinds_fail():
    terms = [Term(name, 2, 0.0, 0.5) for name in "abcd"]
    with pytest.raises(LognormalError, match="at most 3 kinds"):
        lognormal.naive(terms, 0.0)
