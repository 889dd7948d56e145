import json
import math
import tomllib
from dataclasses import dataclass, asdict, field
from functools import cached_property
from pathlib import Path

import numpy as np

from . import config
from .sweep import STACK, load

ABSOLUTE_ALLOWANCE = 1e-12  # A, below 20 pA the check allows 1 pA
RELATIVE_ALLOWANCE = 0.05
# Our own check takes the 5% down to the off current, because 1 pA is many times the
# leakage of one device at 25 C.
OWN_ALLOWANCE = 2e-15
OWN_BOUNDS = {"own_error_ratio": 1.0}
ITERATIONS = 10000  # alternations of the shared and per-instance terms
TOLERANCE = 1e-6  # in ln(I)
MIN_WINDOW = 3  # grid points of weak inversion an instance needs at every Vds


class FitError(RuntimeError):
    pass


def ln_current(current):
    return np.log(current)


@dataclass
class Population(config.OnGrid):
    """Every instance of one role at one temperature, from several sweep samples."""
    role: str
    temp: float
    geometry: tuple  # model, W, L
    vdd: float
    is_g: np.ndarray  # (instances, grid Vds, grid Vgs)
    id_g: np.ndarray
    is_c: np.ndarray  # (instances, check Vds, check Vgs)
    vtcc: np.ndarray
    seeds: np.ndarray

    @property
    def width(self):
        return self.geometry[1]

    @cached_property
    def ends(self):
        return window_ends(self.is_g)

    def __len__(self):
        return len(self.vtcc)


class Sample(tuple):
    """One sweep result as (seed, data, temps, vdd), with the file it was read from."""

    def __new__(cls, seed, data, temps, vdd, path):
        sample = super().__new__(cls, (seed, data, temps, vdd))
        sample.path = path
        return sample

    def __getnewargs__(self):
        return (*self, self.path)


def read_samples(paths):
    """Sweep results as (seed, data, temps, vdd), one per sample."""
    samples = []
    for seed, path in paths:
        try:
            data, temps, vdd, _ = load(path)
        except (OSError, ValueError, KeyError) as error:
            raise FitError(f"sweep result {path} cannot be read: {error}") from None
        samples.append(Sample(seed, data, temps, vdd, path))
    return samples


def population(samples, role, temp, geometry):
    parts = {key: [] for key in ("is_g", "id_g", "is_c", "vtcc", "seeds")}
    vdds = set()
    for sample in samples:
        seed, data, temps, vdd = sample
        source = f"sweep result {sample.path}" if isinstance(sample, Sample) else f"sample {seed}"
        if role not in data or temp not in temps:
            raise FitError(f"{source} has no {role} at {temp:g} C")
        t = temps.index(temp)
        arrays = {}
        for key in ("is_g", "id_g", "is_c", "vtcc"):
            try:
                arrays[key] = np.asarray(data[role][key][t], dtype=float)
            except (KeyError, IndexError, TypeError, ValueError):
                raise FitError(f"{source} lacks {role}|{key} at {temp:g} C") from None
        count = arrays["vtcc"].size
        grid = (count, len(config.vds_grid(vdd)), len(config.VGS_GRID))
        check = (count, len(config.vds_check(vdd)), len(config.VGS_CHECK))
        for key, shape in (("is_g", grid), ("id_g", grid), ("is_c", check), ("vtcc", (count,))):
            if arrays[key].shape != shape:
                raise FitError(f"{source}: {role}|{key} at {temp:g} C has shape "
                               f"{arrays[key].shape}, not {shape}")
            parts[key].append(arrays[key])
        parts["seeds"].append(np.full(count, seed))
        vdds.add(vdd)
    if not parts["vtcc"]:
        raise FitError(f"no sweep results for {role} at {temp:g} C")
    if len(vdds) != 1:
        raise FitError(f"samples of {role} were swept at different VDD: {sorted(vdds)}")
    return Population(role, temp, tuple(geometry), vdds.pop(),
                      **{key: np.concatenate(value) for key, value in parts.items()})


def window_ends(is_g):
    """Index of the last grid Vgs in weak inversion, per instance and grid Vds."""
    slope = config.VGS_STEP / np.diff(np.log(is_g), axis=-1)
    inside = np.abs(slope / slope[..., :1] - 1) <= config.WINDOW_SLOPE
    ends = np.where(inside.all(axis=-1), inside.shape[-1], np.argmin(inside, axis=-1))
    if np.any(ends + 1 < MIN_WINDOW):
        raise FitError(f"weak inversion spans fewer than {MIN_WINDOW} grid points")
    return ends


@dataclass
class Model(config.OnGrid):
    """Shared terms of one role at one temperature."""
    role: str
    temp: float
    geometry: list  # model, W, L
    vdd: float
    ln_i0: float
    dibl: list  # D(Vds) in V at the grid Vds, zero at VDS_REF
    junction: list  # floor at Vgs = 0 that does not scale with the channel, A
    substrate: list  # floor per ampere of channel current
    iterations: int = 0
    stats: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.geometry[1]

    def shift(self, vds):
        return monotone_cubic(vds, self.vds_grid, self.dibl)

    def channel(self, vgs, vds, vt, b):
        thermal = config.thermal_voltage(self.temp)
        return self.width * np.exp(self.ln_i0 + np.log1p(-np.exp(-vds / thermal))
                                   + (vgs + self.shift(vds) - vt) / b)

    def floor(self, vds, channel):
        return np.interp(vds, self.vds_grid, self.junction) + np.interp(
            vds, self.vds_grid, self.substrate) * channel


def monotone_cubic(x, points, values):
    """Fritsch-Carlson monotone cubic through (points, values); linear past the ends is not
    needed, so x must lie within the points."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    x = np.asarray(x, dtype=float)
    if np.any(x < points[0] - 1e-12) or np.any(x > points[-1] + 1e-12):
        raise FitError(f"Vds {x} lies outside the grid {points[0]:g} to {points[-1]:g} V")
    h = np.diff(points)
    delta = np.diff(values) / h
    slope = np.zeros_like(values)
    for k in range(1, len(points) - 1):
        if delta[k - 1] * delta[k] > 0:
            left, right = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slope[k] = (left + right) / (left / delta[k - 1] + right / delta[k])
    slope[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    slope[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
    k = np.clip(np.searchsorted(points, x) - 1, 0, len(points) - 2)
    t = (x - points[k]) / h[k]
    return ((1 + 2 * t) * (1 - t) ** 2 * values[k] + t * (1 - t) ** 2 * h[k] * slope[k]
            + t * t * (3 - 2 * t) * values[k + 1] + t * t * (t - 1) * h[k] * slope[k + 1])


def _end_slope(near, far, delta_near, delta_far):
    slope = ((2 * near + far) * delta_near - near * delta_far) / (near + far)
    if np.sign(slope) != np.sign(delta_near):
        return 0.0
    if np.sign(delta_near) != np.sign(delta_far) and abs(slope) > abs(3 * delta_near):
        return 3 * delta_near
    return slope


@dataclass
class Instances:
    vt: np.ndarray
    b: np.ndarray


def _rows(pop):
    thermal = config.thermal_voltage(pop.temp)
    vds = pop.vds_grid
    mask = np.arange(len(config.VGS_GRID)) <= pop.ends[..., None]
    inst, row, col = np.nonzero(mask)
    x = config.VGS_GRID[col]
    y = ln_current(pop.is_g[inst, row, col] / pop.width) - np.log1p(-np.exp(-vds[row] / thermal))
    return inst, row, x, y


def _lines(inst, x, y, count):
    """Least-squares straight line y = a + s x for every instance at once."""
    n = np.bincount(inst, minlength=count)
    sx = np.bincount(inst, x, count)
    sy = np.bincount(inst, y, count)
    sxx = np.bincount(inst, x * x, count)
    sxy = np.bincount(inst, x * y, count)
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    return (sy - slope * sx) / n, slope


def fit_population(pop):
    """Shared ln(I0), Vds term and floor, with per-instance Vt and B, by least squares."""
    inst, row, x, y = _rows(pop)
    count = len(pop)
    columns = len(pop.vds_grid)
    reference = pop.reference_column
    dibl = np.zeros(columns)
    previous = None
    for iteration in range(1, ITERATIONS + 1):
        a, s = _lines(inst, x + dibl[row], y, count)
        residual = y - a[inst] - s[inst] * x
        dibl = np.bincount(row, s[inst] * residual, columns) / np.bincount(row, s[inst] ** 2, columns)
        dibl -= dibl[reference]
        prediction = a[inst] + s[inst] * (x + dibl[row])
        if previous is not None and np.max(np.abs(prediction - previous)) < TOLERANCE:
            break
        previous = prediction
    else:
        raise FitError(f"{pop.role} at {pop.temp:g} C: shared terms did not settle "
                       f"in {ITERATIONS} alternations")
    a, s = _lines(inst, x + dibl[row], y, count)
    b = 1 / s
    ln_i0 = (np.mean(pop.vtcc) + np.mean(b * a)) / np.mean(b)
    junction, substrate = fit_floor(pop)
    model = Model(pop.role, pop.temp, list(pop.geometry), pop.vdd, float(ln_i0), dibl.tolist(),
                  junction, substrate, iteration)
    instances = Instances(b * (ln_i0 - a), b)
    model.stats = statistics(model, pop, instances)
    return model, instances


def fit_instances(pop, model):
    """Per-instance Vt and B of a new population with the shared terms held."""
    if list(pop.geometry) != list(model.geometry) or abs(pop.vdd - model.vdd) > 1e-9:
        raise FitError(f"{pop.role}: the shared terms were fitted on {model.geometry} at "
                       f"{model.vdd} V, not {list(pop.geometry)} at {pop.vdd} V")
    inst, row, x, y = _rows(pop)
    a, s = _lines(inst, x + np.asarray(model.dibl)[row], y, len(pop))
    b = 1 / s
    return Instances(b * (model.ln_i0 - a), b)


def fit_floor(pop):
    """Drain minus source current at Vgs = 0: a junction term plus a share of the channel."""
    floor = pop.id_g[:, :, 0] - pop.is_g[:, :, 0]
    junction, substrate = [], []
    for j in range(floor.shape[1]):
        scale = np.mean(pop.is_g[:, j, 0])
        design = np.column_stack([np.ones(len(pop)), pop.is_g[:, j, 0] / scale])
        (constant, share), *_ = np.linalg.lstsq(design, floor[:, j], rcond=None)
        junction.append(float(constant))
        substrate.append(float(share / scale))
    return junction, substrate


def check_ratio(fitted, direct, allowance=ABSOLUTE_ALLOWANCE):
    """|fitted - direct| as a share of 5% of the direct current or the allowance, whichever
    is larger."""
    direct = np.asarray(direct, dtype=float)
    return np.abs(np.asarray(fitted) - direct) / np.maximum(RELATIVE_ALLOWANCE * np.abs(direct),
                                                            allowance)


def worst(values):
    """Largest value and its index; a NaN is an error, never a pass."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise FitError("no value to take the worst of")
    if not np.all(np.isfinite(values)):
        raise FitError("a figure is not finite")
    index = int(np.argmax(values))
    return float(values.flat[index]), index


@dataclass
class Figures:
    fit_error_ratio: float
    own_error_ratio: float  # 5% or 2 fA, at the check points and the leakage bias
    worst_error_pct: float
    leak_channel_pct: float
    leak_floor_pct: float
    points: int
    errors_pct: np.ndarray = field(repr=False)
    worst_at: str = ""  # where fit_error_ratio is worst

    @property
    def leak_bias_error_pct(self):
        return max(self.leak_channel_pct, self.leak_floor_pct)


def evaluate(model, pop, instances):
    """The fitted law against the direct runs at the check points and at the leakage bias."""
    ends = pop.ends
    ratios, own, errors, places = [], [], [], []
    for c, vds in enumerate(pop.vds_check):
        last = np.minimum(ends[:, c], ends[:, c + 1])
        inst, col = np.nonzero(np.arange(len(config.VGS_CHECK)) < last[:, None])
        fitted = model.channel(config.VGS_CHECK[col], vds, instances.vt[inst], instances.b[inst])
        direct = pop.is_c[inst, c, col]
        ratios.append(check_ratio(fitted, direct))
        own.append(check_ratio(fitted, direct, OWN_ALLOWANCE))
        errors.append(100 * (fitted / direct - 1))
        places += [(i, config.VGS_CHECK[k], vds) for i, k in zip(inst, col)]
    ratios = np.concatenate(ratios)
    errors = np.concatenate(errors)
    ratio, index = worst(ratios)
    instance, vgs, vds = places[index]
    where = (f"seed {pop.seeds[instance]:.0f} instance {instance % config.INSTANCES}, "
             f"Vgs {vgs:g} V, Vds {vds:g} V")

    top = pop.vdd_column
    channel = model.channel(0.0, pop.vdd, instances.vt, instances.b)
    direct_channel = pop.is_g[:, top, 0]
    floor = model.floor(pop.vdd, channel)
    direct_floor = pop.id_g[:, top, 0] - pop.is_g[:, top, 0]
    leak_channel = 100 * np.abs(channel / direct_channel - 1)
    leak_floor = 100 * np.abs(floor / direct_floor - 1)
    own.append(check_ratio(channel, direct_channel, OWN_ALLOWANCE))
    return Figures(ratio, worst(np.concatenate(own))[0], worst(np.abs(errors))[0],
                   worst(leak_channel)[0], worst(leak_floor)[0], len(ratios), errors, where)


def statistics(model, pop, instances):
    thermal = config.thermal_voltage(pop.temp)
    m = instances.b / thermal
    off = np.log(model.channel(0.0, pop.vdd, instances.vt, instances.b))
    top = pop.vdd_column
    return {
        "instances": len(pop),
        "i0_a_per_um": float(np.exp(model.ln_i0)),
        "m_mean": float(np.mean(m)), "m_sigma": float(np.std(m, ddof=1)),
        "vt_mean_v": float(np.mean(instances.vt)), "vt_sigma_v": float(np.std(instances.vt, ddof=1)),
        "vtcc_mean_v": float(np.mean(pop.vtcc)), "vtcc_sigma_v": float(np.std(pop.vtcc, ddof=1)),
        "dibl_vdd_v": float(model.shift(pop.vdd)),
        "off_ln_mean": float(np.mean(off)), "off_ln_sigma": float(np.std(off, ddof=1)),
        "junction_vdd_a": float(model.junction[top]), "substrate_vdd": float(model.substrate[top]),
    }


def limits(path=None):
    path = path or config.LIMITS
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"cannot read the limits {path}: {error}") from None
    rows = {row.get("figure"): row.get("max") for row in spec.get("spec", [])}
    try:
        return {"fit_error_ratio": float(rows["device.fit_error_ratio"]),
                "leak_bias_error_pct": float(rows["device.leak_bias_error_pct"])}
    except (KeyError, TypeError, ValueError):
        raise FitError(f"{path} has no bound on device.fit_error_ratio and "
                       f"device.leak_bias_error_pct") from None


def misses(figures, bounds):
    """The gates that a set of figures misses, as text."""
    found = []
    for name, bound in bounds.items():
        value = getattr(figures, name)
        if not value <= bound:
            found.append(f"{name} {value:.4g} > {bound:g}")
    return found


def save_models(path, models):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(model) for model in models], indent=1) + "\n")


def load_models(path):
    try:
        return [Model(**item) for item in json.loads(Path(path).read_text())]
    except (OSError, ValueError, TypeError) as error:
        raise FitError(f"cannot read the fitted models {path}: {error}") from None


def save_instances(path, instances, stacks=()):
    """Vt and B of every fitted instance, per role and temperature, and ln(I) of the fitted
    dummy stacks."""
    arrays = {}
    for (role, temp), fitted in instances.items():
        arrays[f"{role}|{temp:g}|vt"] = fitted.vt
        arrays[f"{role}|{temp:g}|b"] = fitted.b
    for check in stacks:
        arrays[f"{STACK}|{check.temp:g}|ln_i"] = check.fitted
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)


def load_instances(path, role, temp):
    try:
        stored = config.read_archive(path)
        return Instances(stored[f"{role}|{temp:g}|vt"], stored[f"{role}|{temp:g}|b"])
    except (OSError, ValueError, KeyError) as error:
        raise FitError(f"cannot read the fitted instances of {role} at {temp:g} C from "
                       f"{path}: {error}") from None


def find_model(models, role, temp):
    for model in models:
        if model.role == role and abs(model.temp - temp) < 1e-9:
            return model
    raise FitError(f"no fitted model of {role} at {temp:g} C")


# DUMMY STACKS
STACK_BOUND = 3.5  # standard errors of the difference, holdout against fit


@dataclass
class StackCheck:
    temp: float
    fitted: np.ndarray  # ln of each stack's bitline current
    held: np.ndarray
    inner: np.ndarray  # inner node voltages of the fitted stacks, V

    @property
    def mean(self):
        return float(np.mean(self.fitted))

    @property
    def sigma(self):
        return float(np.std(self.fitted, ddof=1))

    @property
    def mean_shift(self):
        """The holdout mean's difference in standard errors of the difference."""
        error = math.sqrt(_variance(self.fitted) / len(self.fitted)
                          + _variance(self.held) / len(self.held))
        return abs(np.mean(self.held) - self.mean) / error

    @property
    def sigma_shift(self):
        """The holdout sigma's difference, with sigma / sqrt(2 (n - 1)) the error of each
        sigma. Both errors take the fitted sigma, because with the holdout's own a few holdout
        stacks could never read too wide."""
        error = self.sigma * math.sqrt(sum(1 / (2 * (len(values) - 1))
                                           for values in (self.fitted, self.held)))
        return abs(np.std(self.held, ddof=1) - self.sigma) / error

    def misses(self, bound=STACK_BOUND):
        found = []
        for name, value in (("mean", self.mean_shift), ("sigma", self.sigma_shift)):
            if not value <= bound:
                found.append(f"dummy stack {self.temp:g} C: holdout {name} of ln(I) lies "
                             f"{value:.2f} standard errors from the fit's, over {bound:g}")
        return found


def _variance(values):
    return float(np.var(values, ddof=1))


def stack_check(temp, fitted, held, inner):
    fitted, held = np.asarray(fitted, dtype=float), np.asarray(held, dtype=float)
    for kind, values in (("fit", fitted), ("holdout", held)):
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise FitError(f"dummy stack {temp:g} C: the {kind} samples need at least two "
                           f"finite stack currents")
    return StackCheck(temp, fitted, held, np.asarray(inner, dtype=float))


def stack_figures(samples, temp):
    """ln of the bitline current and the inner node voltage of every stack at one temperature."""
    currents, inner = [], []
    for sample in samples:
        seed, data, temps, _ = sample
        where = f"sweep result {sample.path}" if hasattr(sample, "path") else f"sample {seed}"
        if STACK not in data or temp not in temps:
            raise FitError(f"{where} has no dummy stacks at {temp:g} C")
        t = temps.index(temp)
        try:
            currents.append(data[STACK]["bitline"][t])
            inner.append(data[STACK]["inner"][t])
        except (KeyError, IndexError):
            raise FitError(f"{where}: its dummy stacks lack a figure at {temp:g} C") from None
    return np.log(np.concatenate(currents)), np.concatenate(inner)


def load_stacks(path, temp):
    try:
        return config.read_archive(path)[f"{STACK}|{temp:g}|ln_i"]
    except (OSError, ValueError, KeyError) as error:
        raise FitError(f"cannot read the dummy stacks at {temp:g} C from {path}: "
                       f"{error}") from None
