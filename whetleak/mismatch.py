import math
from collections import Counter
from dataclasses import dataclass

import numpy as np

from . import bitlines, column, config, netlist

TABLE_BOUND = 3.5  # standard errors of the difference, drawn tables against the slice
FACTOR_BOUND = 0.10  # the array's mismatch factor against the slice's, as a share
FACTOR_TEMP = 25  # the temperature at which the factor is gated
REPLICATES = 100  # bootstrap replicates of the fitted instances for the drawn side's errors


class MismatchError(RuntimeError):
    pass


# SPREAD OVER SAMPLES
@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    median: float
    least: float
    largest: float
    error: float  # standard error of the mean

    @property
    def sigma(self):
        return self.error * math.sqrt(self.count)


def spread(values):
    """Mean, median, least and largest of the samples, and the standard error of the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise MismatchError(f"a spread over samples needs two finite values, not {values}")
    return Spread(len(values), float(values.mean()), float(np.median(values)),
                  float(values.min()), float(values.max()),
                  float(values.std(ddof=1) / math.sqrt(len(values))))


# THE SLICE'S COLUMN
def slice_makeup(found_column, roles):
    """The table roles on each bitline of the slice's data column, every bitcell storing 0 on
    its BL side, as {slice bitline: Counter}."""
    cells = [(found_column.bitcell, "0", found_column.rows)]
    for cell, count in found_column.others:
        states = list(roles.get(cell, {}))
        if len(states) != 1:
            raise MismatchError(f"{cell} on the slice's column holds the states {states}, not "
                                f"one")
        cells.append((cell, states[0], count))
    counts = {line: Counter() for line in column.BITLINES}
    for cell, state, count in cells:
        if cell not in roles or state not in roles[cell]:
            raise MismatchError(f"no table roles of {cell} in state {state}")
        for port, line in zip(netlist.BITLINE_PORTS, column.BITLINES):
            for role, number in roles[cell][state][port].items():
                counts[line][role] += number * count
    return counts


def column_cells(found_column, roles):
    """Leaf cell instances of the slice's column per (cell, state)."""
    counts = Counter({(found_column.bitcell, "0"): found_column.rows})
    for cell, count in found_column.others:
        state, = roles[cell]
        counts[(cell, state)] += count
    return counts


def nets_like(makeup, counts):
    """The nets whose makeup is the slice bitline's."""
    nets = [net for net in sorted(makeup) if +makeup[net] == +counts]
    if not nets:
        raise MismatchError(f"no bitline of the macro carries the slice's makeup {dict(counts)}")
    return nets


# DRAWN TABLES AGAINST THE SLICE
@dataclass
class TableCheck:
    line: str
    temp: float
    volts: float
    drawn: np.ndarray  # ln(I) of every drawn table of the bitline's kind
    held: np.ndarray  # ln(I) of every slice draw
    mean_error: float  # of the drawn side's mean, over bootstrap replicates of the fitted pool
    sigma_error: float

    @property
    def mean(self):
        return float(np.mean(self.drawn))

    @property
    def sigma(self):
        return float(np.std(self.drawn, ddof=1))

    @property
    def slice_mean(self):
        return float(np.mean(self.held))

    @property
    def slice_sigma(self):
        return float(np.std(self.held, ddof=1))

    @property
    def mean_shift(self):
        """The slice's mean against the drawn tables', in standard errors of the difference."""
        error = math.hypot(self.mean_error, self.slice_sigma / math.sqrt(len(self.held)))
        return abs(self.slice_mean - self.mean) / error

    @property
    def sigma_shift(self):
        """The slice's sigma against the drawn tables'. The slice's error takes the drawn
        sigma, sigma / sqrt(2 (n - 1)), so that a few slice draws could still read too wide."""
        error = math.hypot(self.sigma_error, self.sigma / math.sqrt(2 * (len(self.held) - 1)))
        return abs(self.slice_sigma - self.sigma) / error

    def misses(self, bound=TABLE_BOUND):
        found = []
        for name, value in (("mean", self.mean_shift), ("sigma", self.sigma_shift)):
            if not value <= bound:
                found.append(f"drawn tables of {self.line} at {self.temp:g} C and "
                             f"{self.volts:g} V: the slice's {name} of ln(I) lies {value:.2f} "
                             f"standard errors from theirs, over {bound:g}")
        return found


def table_check(line, temp, volts, drawn, held, mean_error, sigma_error):
    drawn, held = np.asarray(drawn, dtype=float), np.asarray(held, dtype=float)
    for kind, values in (("drawn", drawn), ("slice", held)):
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise MismatchError(f"{line} at {temp:g} C and {volts:g} V: the {kind} side needs "
                                f"at least two finite values of ln(I)")
    for name, value in (("mean", mean_error), ("sigma", sigma_error)):
        if not (math.isfinite(value) and value > 0):
            raise MismatchError(f"{line} at {temp:g} C and {volts:g} V: the drawn side's "
                                f"{name} has no standard error ({value})")
    return TableCheck(line, temp, volts, drawn, held, float(mean_error), float(sigma_error))


def bootstrap_errors(counts, pool, t, points, columns, seed, replicates=REPLICATES):
    """Standard errors of the mean and sigma of ln(I) of `columns` drawn tables of one makeup at
    the voltage indices `points`. Each replicate redraws every family's fitted instances with
    replacement, then draws the columns from that replicate, so the errors carry the fitted
    pool's own sampling as well as the columns'. Shape (2, points): mean, sigma."""
    generator = np.random.default_rng(seed)
    figures = np.empty((replicates, 2, len(points)))
    for b in range(replicates):
        chosen = {family: generator.integers(0, size, size) for family, size in pool.sizes.items()}
        total = 0.0
        for family, roles in bitlines.FAMILIES:
            for role in roles:
                count = counts.get(role, 0)
                if not count:
                    continue
                currents = pool.currents[(role, t)][chosen[family]][:, points]
                picks = generator.integers(0, len(currents), (columns, count))
                total = total + currents[picks].sum(axis=1)
        logs = np.log(total)
        figures[b, 0], figures[b, 1] = logs.mean(axis=0), logs.std(axis=0, ddof=1)
    return figures.std(axis=0, ddof=1)


def drawn_logs(tables, nets, points):
    """ln(I) of the drawn tables of nets at the voltage indices points, over the samples'
    tables ({net: current} each): shape (samples x nets, points)."""
    values = np.asarray([sample[net][points] for sample in tables for net in nets])
    if np.any(values <= 0):
        raise MismatchError("a drawn table's current at a checked voltage is not positive")
    return np.log(values)


def slice_logs(found, line, temp, volts):
    """ln(I) of every usable slice draw of a bitline at a temperature and voltage."""
    layout = found.layout
    j = column.BITLINES.index(line)
    if abs(volts - layout.vdd) < 1e-9:
        values = found.draws(line, temp)
    else:
        if temp not in layout.lowered_temps or not any(abs(volts - v) < 1e-9
                                                       for v in layout.lowered):
            raise MismatchError(f"the slice read no bitline at {volts:g} V and {temp:g} C")
        t = layout.lowered_temps.index(temp)
        v = int(np.argmin([abs(volts - other) for other in layout.lowered]))
        values = np.concatenate([result["lowered"][t, v, :, j] for result in found.usable])
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise MismatchError(f"a slice current of {line} at {volts:g} V is not positive")
    return np.log(values)


def table_checks(makeup, lines, pool, table_volts, temps, tables_at, found, seed=None):
    """Every slice bitline at VDD and at the slice's lowered voltages, at each temperature:
    the drawn tables of the nets of its makeup against the slice. tables_at(temp) gives each
    macro sample's drawn tables of the pattern whose makeup is makeup."""
    seed = config.TABLE_CHECK_SEED if seed is None else seed
    layout = found.layout
    checked = (layout.vdd,) + tuple(layout.lowered)
    points = [int(np.argmin(np.abs(table_volts - volts))) for volts in checked]
    for volts, k in zip(checked, points):
        if abs(table_volts[k] - volts) > 1e-9:
            raise MismatchError(f"{volts:g} V is not on the tables' voltages")
    checks = []
    for temp in temps:
        if temp not in layout.temps:
            raise MismatchError(f"the slice ran no {temp:g} C")
        t = pool_index(pool, temp)
        tables = tables_at(temp)
        for j, (line, counts) in enumerate(lines.items()):
            nets = nets_like(makeup, counts)
            drawn = drawn_logs(tables, nets, points)
            errors = bootstrap_errors(counts, pool, t, points, len(drawn), seed + j)
            for v, volts in enumerate(checked):
                checks.append(table_check(line, temp, volts, drawn[:, v],
                                          slice_logs(found, line, temp, volts),
                                          errors[0, v], errors[1, v]))
    return checks


def pool_index(pool, temp):
    try:
        return pool.temps.index(temp)
    except ValueError:
        raise MismatchError(f"the fitted pool holds no {temp:g} C") from None


# THE ARRAY'S MISMATCH FACTOR
@dataclass
class FactorCheck:
    temp: float
    ours_mean: float  # A: one column's drawn tables at VDD and its cells' cell_standby mean
    ours_nominal: float  # A: its nominal tables at VDD and its cells' nominal
    slice_mean: float  # A: the slice's supply and bitlines, mean over its draws
    slice_nominal: float  # A: the same in the nominal slice
    gated: bool = True

    @property
    def ours(self):
        return self.ours_mean / self.ours_nominal

    @property
    def theirs(self):
        return self.slice_mean / self.slice_nominal

    @property
    def difference(self):
        return self.ours / self.theirs - 1

    def misses(self, bound=FACTOR_BOUND):
        if not self.gated or abs(self.difference) <= bound:
            return []
        return [f"the array's mismatch factor at {self.temp:g} C is {self.ours:.4f} from the "
                f"drawn tables and cell_standby against the slice's {self.theirs:.4f} "
                f"({self.difference:+.1%}, over {bound:.0%})"]


def factor_check(temp, ours_mean, ours_nominal, slice_mean, slice_nominal, gated=True):
    values = (ours_mean, ours_nominal, slice_mean, slice_nominal)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MismatchError(f"the mismatch factor at {temp:g} C needs four positive currents, "
                            f"not {values}")
    return FactorCheck(temp, *map(float, values), gated)


def slice_total(found, temp):
    """The slice's supply and bitline current summed per draw, and the nominal slice's mean
    over its columns."""
    t = found.layout.temps.index(temp)
    draws = sum(found.draws(line, temp) for line in column.LINES)
    nominal = float(np.mean(found.nominal["currents"][t].sum(axis=-1)))
    return draws, nominal
