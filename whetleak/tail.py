import math
from dataclasses import dataclass

import numpy as np
from scipy import special

from .lognormal import (LognormalError, Term, brent_upper, check, common_root, fenton_wilkinson,
                        search_upper, upper_z)

DRAWS = 100_000
SEED = 1
BATCH = 2_000  # draws generated at once, to bound memory
BOOTSTRAP_REPLICATES = 100
BOOTSTRAP_DRAWS = 5_000
BOOTSTRAP_SEED = 2
INTERVAL = (0.025, 0.975)

# Grid over the common factor
FACTOR_TOP = 9.0  # the factor lies above with probability Phi(-9) = 1.1e-19
FACTOR_STEP = 0.1
STEP_SHARE = 0.5  # of the width in z over which one device's conditional probability turns
LEFT_BELOW = 1e-7  # share of the integral the grid may leave below its last point


class ConditionalTail:
    """P(sum > x) for a sum of lognormal devices by conditional Monte Carlo (Asmussen and Kroese):
    the sum exceeds x with device i as its largest where that device exceeds both the largest of
    the others and x less their sum, so each draw of the others gives that probability in closed
    form. Correlation enters through a common normal factor z, integrated on a grid of step h
    with the same draws of the devices' own parts at every point."""

    def __init__(self, terms, rho, draws=DRAWS, seed=SEED, offset=0.0, step=None):
        terms = check(terms, rho)
        self.rho = rho
        self.offset = offset + sum(t.count * math.exp(t.mu) for t in terms if t.sigma == 0)
        self.terms = [t for t in terms if t.sigma > 0]
        self.draws = draws
        if rho == 1.0 or not self.terms:
            return  # every device follows the common factor; see upper()
        if step is None:
            width = math.sqrt((1 - rho) / rho) if rho > 0 else math.inf
            step = min(FACTOR_STEP, STEP_SHARE * width)
        if not step > 0:
            raise LognormalError(f"grid step {step} over the common factor is not positive")
        self.step = step
        rng = np.random.default_rng(seed)
        count = len(self.terms)
        self.first = np.empty((count, draws))
        self.rest_max = np.empty((count, draws))
        self.whole_max = np.empty((count, draws))
        self.total = np.empty((count, draws))
        own = math.sqrt(1 - rho)
        for start in range(0, draws, BATCH):
            size = min(BATCH, draws - start)
            part = slice(start, start + size)
            # Draw the common factor and drop it, so that every rho takes the same stream.
            rng.standard_normal(size)
            for g, term in enumerate(self.terms):
                draw = rng.standard_normal((size, term.count))
                values = np.exp(term.mu + term.sigma * (own * draw))
                self.first[g, part] = values[:, 0]
                self.rest_max[g, part] = values[:, 1:].max(axis=1) if term.count > 1 else 0.0
                self.whole_max[g, part] = values.max(axis=1)
                self.total[g, part] = values.sum(axis=1)
        self.buffers = np.empty((4, draws))

    def _at(self, channel, z):
        """Each draw's estimate of P(sum > channel) with the common factor at z, left in a buffer
        that the next call overwrites."""
        loading = math.sqrt(self.rho)
        own = math.sqrt(1 - self.rho)
        scales = [math.exp(term.sigma * loading * z) for term in self.terms]

        # Work in place. Fresh arrays of this size fault their pages in again on every call,
        # which doubled the time of a grid point.
        total, largest, work, result = self.buffers
        np.multiply(self.total[0], scales[0], out=total)
        for g in range(1, len(self.terms)):
            np.multiply(self.total[g], scales[g], out=work)
            total += work
        result.fill(0.0)
        for g, term in enumerate(self.terms):
            np.multiply(self.rest_max[g], scales[g], out=largest)
            for h, scale in enumerate(scales):
                if h != g:
                    np.multiply(self.whole_max[h], scale, out=work)
                    np.maximum(largest, work, out=largest)
            np.multiply(self.first[g], scales[g], out=work)
            np.subtract(total, work, out=work)
            np.subtract(channel, work, out=work)
            np.maximum(largest, work, out=work)
            with np.errstate(divide="ignore"):
                np.log(work, out=work)  # zero only for a lone device
            np.subtract(term.mu + term.sigma * loading * z, work, out=work)
            work /= term.sigma * own
            special.ndtr(work, out=work)
            work *= term.count
            result += work
        return result

    def _integrated(self, channel):
        """Each draw's estimate integrated over the common factor, on the grid of step h and on
        every other point of it."""
        fine = np.zeros(self.draws)
        coarse = np.zeros(self.draws)
        so_far = 0.0
        k = math.floor(FACTOR_TOP / self.step)
        while k * self.step >= -FACTOR_TOP:
            z = k * self.step
            weight = self.step * math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
            estimate = self._at(channel, z)
            conditional = float(estimate.mean())
            estimate *= weight
            fine += estimate
            if k % 2 == 0:
                coarse += estimate
            so_far += weight * conditional

            # P(x | z) rises with z, so P(x | z_k) Phi(z_k) bounds what lies below.
            if conditional * special.ndtr(z) <= LEFT_BELOW * so_far:
                break
            k -= 1
        return fine, 2 * coarse

    def exceedance(self, current):
        """P(sum > current) and its relative error, that of the draws plus, with correlation,
        that of the grid over the common factor."""
        if self.rho == 1.0 or not self.terms:
            return float(self._common_sum_above(current)), 0.0
        channel = current - self.offset
        if channel <= 0:
            return 1.0, 0.0
        if self.rho == 0.0:
            values = self._at(channel, 0.0)
        else:
            values, coarse = self._integrated(channel)
        mean = float(values.mean())
        if mean <= 0:
            return mean, math.inf
        error = float(values.std(ddof=1) / math.sqrt(self.draws) / mean)
        if self.rho > 0.0:
            error += abs(mean - float(coarse.mean())) / mean
        return mean, error

    def _common_sum_above(self, current):
        # With rho = 1 the sum is an increasing function of the common factor alone.
        channel = current - self.offset
        if not self.terms:
            return float(channel < 0)
        if channel <= 0:
            return 1.0
        devices = [(t.mu + math.log(t.count), t.sigma) for t in self.terms]
        return special.ndtr(-common_root(devices, channel))

    def upper(self, probability):
        """The current exceeded with the given probability."""
        z = upper_z(probability)
        if not self.terms:
            return self.offset
        if self.rho == 1.0:
            return self.offset + sum(t.count * math.exp(t.mu + t.sigma * z) for t in self.terms)
        start = math.log(fenton_wilkinson(self.terms, self.rho).upper(probability) + self.offset)
        if self.rho == 0.0:
            return search_upper(lambda current: self.exceedance(current)[0], probability, start,
                                0.5)
        return self._search(probability, start, 0.5)

    def _search(self, probability, start, step):
        # An estimate on the grid takes a pass over the draws per grid point, and Brent needs
        # about ten estimates where bisection needs 35.
        return brent_upper(lambda current: self.exceedance(current)[0], probability, start, step)

    def current_error(self, current, step=0.01):
        """Relative error of the current at which the estimate is taken: the error of the tail
        probability, of the draws and of the grid, over the local slope of ln P against ln I."""
        probability, error = self.exceedance(current)
        if error == 0.0:
            return 0.0
        above = self.exceedance(current * (1 + step))[0]
        below = self.exceedance(current * (1 - step))[0]
        slope = (math.log(below) - math.log(above)) / (math.log1p(step) - math.log1p(-step))
        return error / slope if slope > 0 else math.inf


@dataclass
class TailFigure:
    probability: float  # of exceeding the current
    current: float
    low: float  # interval from the bootstrap over the fitted instances
    high: float
    relative_error: float  # of the current, from the draws and the factor's grid


def population_terms(populations):
    """Terms from (name, count, fitted ln(I) of the instances)."""
    terms = []
    for name, count, samples in populations:
        samples = np.asarray(samples, dtype=float)
        if samples.size < 2 or not np.all(np.isfinite(samples)):
            raise LognormalError(f"{name}: needs at least two finite fitted instances")
        terms.append(Term(name, count, float(samples.mean()), float(samples.std(ddof=1))))
    return terms


def resampled_terms(populations, replicates=BOOTSTRAP_REPLICATES, seed=BOOTSTRAP_SEED):
    """Terms of each bootstrap replicate, the fitted instances of every population drawn again
    with replacement."""
    rng = np.random.default_rng(seed)
    for _ in range(replicates):
        yield population_terms([(name, count, rng.choice(np.asarray(samples), size=len(samples)))
                                for name, count, samples in populations])


def exact_tail(populations, rho, probabilities, offset=0.0, replicates=BOOTSTRAP_REPLICATES,
               bootstrap_draws=BOOTSTRAP_DRAWS):
    """Far quantiles of the sum from the fitted instances, with a bootstrap interval that carries
    the sampling error of mu_Y and sigma_Y."""
    terms = population_terms(populations)
    point = ConditionalTail(terms, rho, offset=offset)
    figures = []
    for probability in probabilities:
        current = point.upper(probability)
        figures.append(TailFigure(probability, current, math.nan, math.nan,
                                  point.current_error(current)))

    spread = np.empty((replicates, len(probabilities)))
    for r, terms in enumerate(resampled_terms(populations, replicates)):
        replica = ConditionalTail(terms, rho, draws=bootstrap_draws, offset=offset)
        spread[r] = [replica.upper(p) for p in probabilities]
    for k, figure in enumerate(figures):
        figure.low, figure.high = np.quantile(spread[:, k], INTERVAL)
    return figures


def column_draws(terms, rho, columns, seed, batch=10_000):
    """Plain Monte Carlo: the sum of every device, drawn columns times."""
    terms = check(terms, rho)
    rng = np.random.default_rng(seed)
    sums = np.empty(columns)
    for start in range(0, columns, batch):
        size = min(batch, columns - start)
        common = math.sqrt(rho) * rng.standard_normal(size)[:, None]
        total = np.zeros(size)
        for term in terms:
            own = math.sqrt(1 - rho) * rng.standard_normal((size, term.count))
            total += np.exp(term.mu + term.sigma * (common + own)).sum(axis=1)
        sums[start:start + size] = total
    return sums
