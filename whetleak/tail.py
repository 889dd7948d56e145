import math
from dataclasses import dataclass

import numpy as np
from scipy import special

from .lognormal import (LognormalError, Term, check, common_root, fenton_wilkinson,
                        search_upper, upper_z)

DRAWS = 100_000
SEED = 1
BATCH = 2_000  # draws generated at once, to bound memory
BOOTSTRAP_REPLICATES = 100
BOOTSTRAP_DRAWS = 5_000
BOOTSTRAP_SEED = 2
INTERVAL = (0.025, 0.975)


class ConditionalTail:
    """P(sum > x) for a sum of lognormal devices by conditional Monte Carlo (Asmussen and Kroese):
    the sum exceeds x with device i as its largest where that device exceeds both the largest of
    the others and x less their sum, so each draw of the others gives that probability in closed
    form. Correlation enters through a common normal factor, drawn with the others."""

    def __init__(self, terms, rho, draws=DRAWS, seed=SEED, offset=0.0):
        terms = check(terms, rho)
        self.rho = rho
        self.offset = offset + sum(t.count * math.exp(t.mu) for t in terms if t.sigma == 0)
        self.terms = [t for t in terms if t.sigma > 0]
        self.draws = draws
        if rho == 1.0 or not self.terms:
            return  # every device follows the common factor; see upper()
        rng = np.random.default_rng(seed)
        count = len(self.terms)
        self.common = np.empty(draws)
        self.others_sum = np.empty((count, draws))
        self.others_max = np.empty((count, draws))
        own = math.sqrt(1 - rho)
        for start in range(0, draws, BATCH):
            size = min(BATCH, draws - start)
            part = slice(start, start + size)
            common = rng.standard_normal(size)
            self.common[part] = common
            total = np.zeros(size)
            first, rest_max, whole_max = [], [], []
            shared = math.sqrt(rho) * common[:, None]
            for term in self.terms:
                draw = rng.standard_normal((size, term.count))
                values = np.exp(term.mu + term.sigma * (shared + own * draw))
                total += values.sum(axis=1)
                first.append(values[:, 0])
                rest_max.append(values[:, 1:].max(axis=1) if term.count > 1 else np.zeros(size))
                whole_max.append(values.max(axis=1))
            for g in range(count):
                largest = rest_max[g]
                for h in range(count):
                    if h != g:
                        largest = np.maximum(largest, whole_max[h])
                self.others_sum[g, part] = total - first[g]
                self.others_max[g, part] = largest

    def _per_draw(self, current):
        channel = current - self.offset
        result = np.zeros(self.draws)
        if channel <= 0:
            return result + 1.0
        own = math.sqrt(1 - self.rho)
        for g, term in enumerate(self.terms):
            threshold = np.maximum(self.others_max[g], channel - self.others_sum[g])
            centre = term.mu + term.sigma * math.sqrt(self.rho) * self.common
            with np.errstate(divide="ignore"):
                level = np.log(threshold)  # zero only for a lone device
            result += term.count * special.ndtr((centre - level) / (term.sigma * own))
        return result

    def exceedance(self, current):
        """P(sum > current) and its relative standard error."""
        if self.rho == 1.0 or not self.terms:
            return float(self._common_sum_above(current)), 0.0
        values = self._per_draw(current)
        mean = float(values.mean())
        error = float(values.std(ddof=1) / math.sqrt(self.draws) / mean) if mean > 0 else math.inf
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
        return search_upper(lambda current: self.exceedance(current)[0], probability, start, 0.5)

    def current_error(self, current, step=0.01):
        """Relative Monte Carlo error of the current at which the estimate is taken: the error
        of the tail probability over the local slope of ln P against ln I."""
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
    relative_error: float  # Monte Carlo error of the current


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
