import functools
import math
import sys
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import hermite_e
from scipy import optimize, special

from .config import thermal_voltage

QUADRATURE_POINTS = 64
NODES, WEIGHTS = hermite_e.hermegauss(QUADRATURE_POINTS)
WEIGHTS = WEIGHTS / math.sqrt(2 * math.pi)  # expectations over a standard normal

# Grid of the common draw u for the naive method's two-device sum, in standard deviations.
NAIVE_SPAN = 12.0
NAIVE_POINTS = 24001
# Grid over the first two of three wide devices, per axis. Past 9 the normal weight is below
# 1e-18, far under the least tail probability judged.
NAIVE_GRID_SPAN = 9.0
NAIVE_GRID_POINTS = 451
NAIVE_KINDS = 3


class LognormalError(ValueError):
    pass


@dataclass(frozen=True)
class Term:
    """count devices whose ln(I) is normal with mean mu and standard deviation sigma."""
    name: str
    count: int
    mu: float
    sigma: float


def check(terms, rho):
    if not terms:
        raise LognormalError("a sum needs at least one term")
    if not (isinstance(rho, (int, float)) and 0.0 <= rho <= 1.0):
        raise LognormalError(f"correlation {rho!r} lies outside [0, 1]")
    for term in terms:
        if int(term.count) != term.count or term.count < 1:
            raise LognormalError(f"{term.name}: device count {term.count} is not a whole "
                                 f"number of at least 1")
        if not math.isfinite(term.mu):
            raise LognormalError(f"{term.name}: mu_Y {term.mu} is not finite")
        if not (math.isfinite(term.sigma) and term.sigma >= 0):
            raise LognormalError(f"{term.name}: sigma_Y {term.sigma} is negative or not finite")
    return sorted(terms, key=lambda term: (term.mu, term.sigma, term.count, term.name))


def upper_z(probability):
    """z with P(X > z) = probability for a standard normal X."""
    if not 0.0 < probability < 1.0:
        raise LognormalError(f"tail probability {probability} lies outside (0, 1)")
    return float(-special.ndtri(probability))


def bisect(passed, low, high, width):
    """The point in [low, high] where passed(x) turns from false to true."""
    while high - low > width:
        middle = (low + high) / 2
        if passed(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def search_upper(exceedance, probability, start, step):
    """The current whose falling exceedance is the given probability, searched in ln(current)
    from start."""
    low, high = start - step, start + step
    while exceedance(math.exp(low)) < probability:
        low -= step
    while exceedance(math.exp(high)) > probability:
        high += step
    return math.exp(bisect(lambda x: exceedance(math.exp(x)) <= probability, low, high, 1e-10))


def brent_upper(exceedance, probability, start, step):
    """As search_upper, by Brent's method in ln I and ln P, for estimates too costly for 35
    bisection steps."""
    @functools.cache
    def gap(log_current):
        found = exceedance(math.exp(log_current))
        return math.log(max(found, sys.float_info.min) / probability)

    low, high = start - step, start + step
    while gap(low) < 0:
        low -= step
    while gap(high) > 0:
        high += step
    return math.exp(optimize.brentq(gap, low, high, xtol=1e-10))


def common_root(devices, current):
    """The common draw z at which devices that all follow it, exp(mu + sigma z) each, sum to
    the current."""
    return bisect(lambda z: sum(math.exp(mu + sigma * z) for mu, sigma in devices) > current,
                  -60.0, 60.0, 1e-12)


# EXACT MOMENTS

def moments(terms, rho):
    """Mean and standard deviation of the sum of the terms' devices, exactly."""
    terms = check(terms, rho)
    means = np.array([math.exp(t.mu + t.sigma ** 2 / 2) for t in terms])
    counts = np.array([t.count for t in terms], dtype=float)
    sigmas = np.array([t.sigma for t in terms])
    # Two devices of one term share only the common part; a device with itself shares all.
    pair = np.expm1(rho * np.outer(sigmas, sigmas))
    variance = float(counts * means @ pair @ (counts * means))
    variance += float(np.sum(counts * means ** 2 * (np.expm1(sigmas ** 2) - pair.diagonal())))
    return float(counts @ means), math.sqrt(max(variance, 0.0))


# ONE LOGNORMAL

@dataclass(frozen=True)
class Lognormal:
    method: str
    mu: float
    sigma: float

    @property
    def mean(self):
        return math.exp(self.mu + self.sigma ** 2 / 2)

    @property
    def std(self):
        return self.mean * math.sqrt(math.expm1(self.sigma ** 2))

    def upper(self, probability):
        """The current exceeded with the given probability."""
        return math.exp(self.mu + self.sigma * upper_z(probability))


def fenton_wilkinson(terms, rho):
    """One lognormal with the sum's exact mean and variance."""
    mean, std = moments(terms, rho)
    sigma2 = math.log1p((std / mean) ** 2)
    return Lognormal("Fenton-Wilkinson", math.log(mean) - sigma2 / 2, math.sqrt(sigma2))


def g_functions(mu_w, sigma_w):
    """G1 = E[ln(1 + e^w)], G2 = E[ln^2(1 + e^w)] and G3 = E[(w - mu_w) ln(1 + e^w)] for normal w,
    by Gauss-Hermite quadrature."""
    spread = sigma_w * NODES
    soft = np.logaddexp(0.0, mu_w + spread)
    return (float(WEIGHTS @ soft), float(WEIGHTS @ soft ** 2), float(WEIGHTS @ (spread * soft)))


def schwartz_yeh_pair(mu1, var1, mu2, var2, cov12):
    """Mean and variance of z = ln(e^Y1 + e^Y2) for jointly normal Y1 and Y2 (Ho's form), and the
    factor b with Cov(z, V) = Cov(Y1, V) + b Cov(w, V) for any V jointly normal with them."""
    mu_w = mu2 - mu1
    var_w = max(var1 + var2 - 2 * cov12, 0.0)
    g1, g2, g3 = g_functions(mu_w, math.sqrt(var_w))
    if var_w > 1e-24:
        regression = g3 / var_w
    else:
        # w is a constant, and G3 / var_w tends to the slope of ln(1 + e^w) there.
        regression = float(special.expit(mu_w))
    mu_z = mu1 + g1
    var_z = var1 + g2 - g1 ** 2 + 2 * (cov12 - var1) * regression
    return mu_z, max(var_z, 0.0), regression


def schwartz_yeh(terms, rho):
    """Ho's modified Schwartz-Yeh recursion, one device at a time. Correlation enters through a
    common normal factor X: each device's Y carries sigma sqrt(rho) X, and the running sum keeps
    its covariance with X."""
    terms = check(terms, rho)
    loading = math.sqrt(rho)
    mu_z = var_z = common = None
    for term in terms:
        var_y = term.sigma ** 2
        common_y = term.sigma * loading
        for _ in range(int(term.count)):
            if mu_z is None:
                mu_z, var_z, common = term.mu, var_y, common_y
                continue
            mu_z, var_z, regression = schwartz_yeh_pair(mu_z, var_z, term.mu, var_y,
                                                        common * common_y)
            common = common + regression * (common_y - common)
    return Lognormal("Schwartz-Yeh", mu_z, math.sqrt(var_z))


# NAIVE

@dataclass(frozen=True)
class NaiveSum:
    """One device of n times the width per term, summed over the terms."""
    devices: tuple  # (mu, sigma) of each wide device
    correlation: float  # between the wide devices' ln(I), with two of them
    method: str = "naive"
    loadings: tuple = ()  # each wide device's share of the common factor, with three

    @property
    def covariance(self):
        """Covariance of the wide devices' ln(I): the common factor's part off the diagonal."""
        sigmas = np.array([sigma for _, sigma in self.devices])
        if len(self.devices) == 2:
            pair = self.correlation * sigmas[0] * sigmas[1]
            return np.array([[sigmas[0] ** 2, pair], [pair, sigmas[1] ** 2]])
        loadings = np.array(self.loadings if self.loadings else np.zeros(len(sigmas)))
        covariance = np.outer(loadings, loadings)
        np.fill_diagonal(covariance, sigmas ** 2)
        return covariance

    @property
    def mean(self):
        return self._moments[0]

    @property
    def std(self):
        return self._moments[1]

    @property
    def _moments(self):
        # Two wide devices with correlation r share r s_a s_b, as two devices of a sum would.
        devices = [Term(f"wide {k}", 1, mu, sigma) for k, (mu, sigma) in enumerate(self.devices)]
        if len(devices) <= 2:
            return moments(devices, self.correlation)
        means = np.array([math.exp(mu + sigma ** 2 / 2) for mu, sigma in self.devices])
        variance = float(means @ np.expm1(self.covariance) @ means)
        return float(means.sum()), math.sqrt(max(variance, 0.0))

    def exceedance(self, current):
        """P(sum > current)."""
        if len(self.devices) == 3:
            return self._three_exceedance(current)
        if len(self.devices) == 1:
            (mu, sigma), = self.devices
            if sigma == 0:
                return float(math.exp(mu) > current)
            return float(special.ndtr((mu - math.log(current)) / sigma))
        (mu_a, s_a), (mu_b, s_b) = self.devices
        if self.correlation >= 1.0:
            return self._common_exceedance(current)
        u = np.linspace(-NAIVE_SPAN, NAIVE_SPAN, NAIVE_POINTS)
        first = np.exp(mu_a + s_a * u)
        left = current - first
        r = self.correlation
        centre = mu_b + s_b * r * u
        spread = s_b * math.sqrt(max(1 - r * r, 0.0))
        with np.errstate(divide="ignore"):
            log_left = np.log(np.maximum(left, 1e-300))
        if spread > 0:
            beyond = special.ndtr((centre - log_left) / spread)
        else:
            beyond = (centre > log_left).astype(float)
        beyond = np.where(left <= 0, 1.0, beyond)
        values = beyond * np.exp(-u * u / 2) / math.sqrt(2 * math.pi)
        return float(np.sum(values[1:] + values[:-1]) / 2 * (u[1] - u[0]))

    def _three_exceedance(self, current):
        # ln(I) of the wide devices is mu + L z with z standard normal and L the Cholesky factor
        # of their covariance. The first two follow z1 and z2 on a grid, and the third is
        # closed form given both.
        sigmas = np.array([sigma for _, sigma in self.devices])
        if self.loadings and np.allclose(self.loadings, sigmas, rtol=1e-12, atol=0):
            return self._common_exceedance(current)
        try:
            factor = np.linalg.cholesky(self.covariance)
        except np.linalg.LinAlgError:
            raise LognormalError(f"the wide devices' covariance {self.covariance.tolist()} is "
                                 f"singular") from None
        mu = np.array([mu for mu, _ in self.devices])
        u = np.linspace(-NAIVE_GRID_SPAN, NAIVE_GRID_SPAN, NAIVE_GRID_POINTS)
        weight = np.exp(-u * u / 2) / math.sqrt(2 * math.pi) * (u[1] - u[0])
        first = np.exp(mu[0] + factor[0, 0] * u)[:, None]
        second = np.exp(mu[1] + factor[1, 0] * u[:, None] + factor[1, 1] * u[None, :])
        left = current - first - second
        centre = mu[2] + factor[2, 0] * u[:, None] + factor[2, 1] * u[None, :]
        with np.errstate(divide="ignore"):
            log_left = np.log(np.maximum(left, 1e-300))
        if factor[2, 2] > 0:
            beyond = special.ndtr((centre - log_left) / factor[2, 2])
        else:
            beyond = (centre > log_left).astype(float)
        beyond = np.where(left <= 0, 1.0, beyond)
        return float(weight @ beyond @ weight)

    def _common_exceedance(self, current):
        # Both devices follow one normal draw, and their sum rises with it.
        return float(special.ndtr(-common_root(self.devices, current)))

    def upper(self, probability):
        upper_z(probability)
        if len(self.devices) == 3:
            return brent_upper(self.exceedance, probability, math.log(self.mean), 1.0)
        return search_upper(self.exceedance, probability, math.log(self.mean), 1.0)


def naive(terms, rho):
    """Each term as one device of n times the width, mean Vt unchanged and Vt sigma divided by
    sqrt(n); with correlation the wide device keeps the common part of the sigma."""
    terms = check(terms, rho)
    if len(terms) > NAIVE_KINDS:
        raise LognormalError(f"the naive sum takes at most {NAIVE_KINDS} kinds of device, not "
                             f"{len(terms)}")
    devices = []
    for term in terms:
        share = rho + (1 - rho) / term.count
        devices.append((term.mu + math.log(term.count), term.sigma * math.sqrt(share)))
    correlation = 1.0
    if len(devices) == 2:
        s_a, s_b = devices[0][1], devices[1][1]
        shared = rho * terms[0].sigma * terms[1].sigma
        correlation = shared / (s_a * s_b) if s_a > 0 and s_b > 0 else 0.0
    if len(devices) == 3:
        return NaiveSum(tuple(devices), 0.0,
                        loadings=tuple(term.sigma * math.sqrt(rho) for term in terms))
    return NaiveSum(tuple(devices), min(correlation, 1.0))


METHODS = {"naive": naive, "Fenton-Wilkinson": fenton_wilkinson, "Schwartz-Yeh": schwartz_yeh}


# FENTON-WILKINSON BOUND

PAPER_BOUND_V = 0.030  # the reference paper's quoted Vt sigma limit of the FW method
FW_LIMIT_DB = 4.0  # sigma of ln(I) in dB below which FW is accurate


def fw_bound(m, temp_c):
    """Largest Vt sigma for which FW holds: sigma_Vt < (4 ln 10 / 10) m kT/q."""
    return FW_LIMIT_DB * math.log(10) / 10 * m * thermal_voltage(temp_c)


def within_fw_bound(sigma_y):
    """True where the spread of ln(I) lies below the bound, 4 dB."""
    return 10 / math.log(10) * sigma_y < FW_LIMIT_DB
