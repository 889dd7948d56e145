import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, asdict

import numpy as np

from . import config, fit, lognormal, sweep, tail
from .steps import instances_path, models_path
from .text import pa, table

# Exceedance probabilities of the reported quantiles: 0.99865 and 1 - 1e-9.
TAILS = (0.00135, 1e-9)
TAIL_NAMES = ("0.99865", "1 - 1e-9")
CHANNEL_ROLES = ("access", "bitline dummy")
STACK = sweep.STACK

# Every bitcell stores 0 on its BL side, as in the slice, so the cells' access channels leak onto
# these bitlines only. By symmetry each is also the complementary bitline of a read of its port
# with every other cell storing the opposite value.
LEAKING = ("BL0", "BL1")

# APPROXIMATION CHECK
DRAW_COLUMNS = 1_000_000
DRAW_SEED = 3
DRAW_CASES = ((128, 0.9, 0.0), (128, 0.9, 0.4))  # devices, sigma_Y, correlation
BODY = (0.5, 0.00135)


class PredictError(RuntimeError):
    pass


def predict_folder(macro, corner):
    return config.BUILD / "predict" / macro / corner.name


def correlation(corner):
    """The Vt correlation between devices of one column. Each corner of config.CORNERS is a
    mismatch-only section (*_mm) of the kit, so devices are independent."""
    if not corner.section.endswith("_mm"):
        raise PredictError(f"corner {corner.name} uses {corner.section}, whose correlation "
                           f"is not estimated")
    return 0.0


@dataclass
class OffRole:
    role: str
    count: int
    ln_channel: np.ndarray  # ln of each fitted instance's channel current at the bitline bias
    substrate: float  # share of the channel that the drain adds, k(VDD)
    junction: float  # A per device terminal on the bitline, J(VDD)
    b_mean: float = math.nan  # a dummy stack has no law of its own
    m_mean: float = math.nan
    vt_sigma: float = math.nan

    @property
    def samples(self):
        """ln of the current each device adds to the bitline, channel and substrate share."""
        return self.ln_channel + math.log1p(self.substrate)


@dataclass
class Bitline:
    port: str
    temp: float
    access: int  # leaking access devices of latched cells
    dummies: int
    stacked: int  # dummy-cell stacks, each measured whole at its bitline end
    terminals: int  # device terminals on the bitline whose junctions make the floor
    floor: float  # A
    populations: list

    @property
    def key(self):
        return (self.temp, tuple((p.role, p.count) for p in self.populations), self.floor)


def role_population(model, instances, vdd, count):
    channel = model.channel(0.0, vdd, instances.vt, instances.b)
    if not np.all(np.isfinite(channel)) or np.any(channel <= 0):
        raise PredictError(f"{model.role} at {model.temp:g} C: a fitted off current is not "
                           f"positive")
    top = model.vdd_column
    thermal = config.thermal_voltage(model.temp)
    return OffRole(model.role, count, np.log(channel), model.substrate[top],
                      model.junction[top], float(np.mean(instances.b)),
                      float(np.mean(instances.b) / thermal), float(np.std(instances.vt, ddof=1)))


def bitlines(extraction, corner, models, instances, stacks):
    """Every bitline of a data column at every temperature, with every bitcell storing 0 on its
    BL side as in the slice. The dummy-cell stacks are a group of their own, and each stack's
    measured current carries its bitline-end junction, which the floor then leaves out."""
    for port, makeup in extraction.bitlines.items():
        for role in ("pull-down", "pull-up"):
            if makeup.get(role, 0):
                raise PredictError(f"{port} carries a {role} device, which no off-cell sum holds")

    found = []
    for port, makeup in extraction.bitlines.items():
        stacked = extraction.stacked[port]
        if makeup["access"] < stacked:
            raise PredictError(f"{port}: more access devices in stacks than on the bitline")
        access = makeup["access"] - stacked if port in LEAKING else 0
        counts = {"access": access, "bitline dummy": makeup["bitline dummy"]}
        ends = dict(extraction.terminals[port])
        if ends.get("access", 0) < stacked:
            raise PredictError(f"{port}: more dummy stacks than access terminals")
        ends["access"] = ends.get("access", 0) - stacked
        for temp in corner.temps:
            floor = 0.0
            for role, terminals in ends.items():
                try:
                    model = fit.find_model(models, role, temp)
                except fit.FitError:
                    raise PredictError(f"{port} has {terminals} device terminals of {role} "
                                       f"size, whose junction has no fitted model at "
                                       f"{temp:g} C") from None
                floor += terminals * model.junction[model.vdd_column]
            populations = [role_population(fit.find_model(models, role, temp),
                                           instances(role, temp), corner.vdd, counts[role])
                           for role in CHANNEL_ROLES if counts[role]]
            if stacked:
                populations.append(OffRole(STACK, stacked, np.asarray(stacks(temp)), 0.0, 0.0))
            found.append(Bitline(port, temp, counts["access"], counts["bitline dummy"], stacked,
                                 sum(ends.values()), floor, populations))
    return found


@dataclass
class MethodFigure:
    method: str
    mean: float
    std: float
    upper: list  # currents at TAILS


def predict_bitline(bitline, rho):
    if not bitline.populations:
        floor = bitline.floor
        return {"methods": [MethodFigure(name, floor, 0.0, [floor for _ in TAILS])
                            for name in lognormal.METHODS],
                "exact_mean": floor, "exact_std": 0.0, "terms": [],
                "tail": [tail.TailFigure(p, floor, floor, floor, 0.0) for p in TAILS]}
    populations = [(p.role, p.count, p.samples) for p in bitline.populations]
    terms = tail.population_terms(populations)
    figures = []
    for name, method in lognormal.METHODS.items():
        total = method(terms, rho)
        figures.append(MethodFigure(name, total.mean + bitline.floor, total.std,
                                    [total.upper(p) + bitline.floor for p in TAILS]))
    mean, std = lognormal.moments(terms, rho)
    exact = tail.exact_tail(populations, rho, TAILS, offset=bitline.floor)
    return {"methods": figures, "exact_mean": mean + bitline.floor, "exact_std": std,
            "tail": exact, "terms": terms}


def _predict_task(task):
    bitline, rho = task
    return predict_bitline(bitline, rho)


def approximation_errors(count, sigma, rho, columns=DRAW_COLUMNS, seed=DRAW_SEED):
    """Each method and tail.py against plain Monte Carlo of the same sum, in percent."""
    terms = [lognormal.Term("device", count, 0.0, sigma)]
    sums = tail.column_draws(terms, rho, columns, seed)
    drawn = {"mean": float(sums.mean()), "sigma": float(sums.std(ddof=1))}
    for p in BODY:
        drawn[p] = float(np.quantile(sums, 1 - p))
    rows = {}
    for name, method in lognormal.METHODS.items():
        total = method(terms, rho)
        figures = {"mean": total.mean, "sigma": total.std}
        figures.update({p: total.upper(p) for p in BODY})
        rows[name] = {key: 100 * (figures[key] / drawn[key] - 1) for key in drawn}
    exact = tail.ConditionalTail(terms, rho)
    rows["exact (tail.py)"] = {BODY[1]: 100 * (exact.upper(BODY[1]) / drawn[BODY[1]] - 1)}
    return rows


def read_models(extraction, corner):
    """The fitted models that `whetleak fit` left in build/, one for every role and
    temperature."""
    path = models_path(extraction.macro, corner)
    models = fit.load_models(path)
    for role in extraction.geometry:
        for temp in corner.temps:
            try:
                fit.find_model(models, role, temp)
            except fit.FitError:
                raise fit.FitError(f"{path} has no model of {role} at {temp:g} C: rerun "
                                   f"`whetleak fit`") from None
    return models


def predict_step(extraction, corner, made_by, jobs=1, log=sys.stdout):
    models = read_models(extraction, corner)
    path = instances_path(extraction.macro, corner)
    rho = correlation(corner)
    lines = bitlines(extraction, corner, models,
                     lambda role, temp: fit.load_instances(path, role, temp),
                     lambda temp: fit.load_stacks(path, temp))

    # Bitlines of one makeup give one prediction.
    distinct = {}
    for line in lines:
        distinct.setdefault(line.key, line)
    keys = list(distinct)
    # A bitline's tail takes time in proportion to its devices; the checks go last.
    work = [(_predict_task, (distinct[key], rho)) for key in keys]
    work += [(_check_task, case) for case in DRAW_CASES]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = sweep.longest_first(pool, sweep.call, work, _cost)
    results = dict(zip(keys, done[:len(keys)]))
    checks = done[len(keys):]

    text = report(extraction, corner, made_by, rho, lines, results, checks)
    folder = predict_folder(extraction.macro, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    (folder / "predictions.json").write_text(json.dumps(
        [summary(line, results[line.key]) for line in lines], indent=1) + "\n")
    config.publish(f"predict_{extraction.macro}_{corner.name}.txt", text)
    log.write(text)
    return lines, results


def _cost(job):
    function, task = job
    return sum(p.count for p in task[0].populations) if function is _predict_task else 0


def _check_task(case):
    return case, approximation_errors(*case)


def summary(line, result):
    return {"bitline": line.port, "temp": line.temp, "access": line.access,
            "dummies": line.dummies, "stacked": line.stacked, "terminals": line.terminals,
            "floor_a": line.floor,
            "terms": [asdict(term) for term in result["terms"]],
            "methods": [asdict(figure) for figure in result["methods"]],
            "exact_mean_a": result["exact_mean"], "exact_std_a": result["exact_std"],
            "tail": [asdict(figure) for figure in result["tail"]]}


FW_HEADER = ["m mean", "Vt sigma (mV)", "sigma_Y", "sigma_Y x B (mV)", "fw_bound_mV",
             "eq. (4), m = 1 (mV)", "paper (mV)", "inside"]


def fw_cells(population, temp):
    """The Fenton-Wilkinson bound of one role from its fitted m, beside the paper's values."""
    sigma_y = float(np.std(population.ln_channel, ddof=1))
    return [f"{population.m_mean:.4f}", f"{1e3 * population.vt_sigma:.2f}", f"{sigma_y:.3f}",
            f"{1e3 * sigma_y * population.b_mean:.2f}",
            f"{1e3 * lognormal.fw_bound(population.m_mean, temp):.2f}",
            f"{1e3 * lognormal.fw_bound(1.0, temp):.2f}", f"{1e3 * lognormal.PAPER_BOUND_V:.0f}",
            "yes" if lognormal.within_fw_bound(sigma_y) else "no"]


def report(extraction, corner, made_by, rho, lines, results, checks):
    first = lines[0].populations[0]
    text = [
        f"Off-cell leakage of the data bitlines of {extraction.macro} at corner {corner.name} "
        f"({corner.section}, {corner.vdd:g} V).",
        f"Made by: {made_by}",
        f"Devices: the fitted instances of `whetleak fit`, {len(first.ln_channel)} per role. "
        f"Correlation between devices: {rho:g}, because {corner.section} draws mismatch only.",
        "One off device at Vgs = 0, Vds = VDD: Y = ln I = ln(W I0) + ln(1 - exp(-VDD/vT)) "
        "+ (D(VDD) - Vt_i) / B_i, with mu_Y and sigma_Y over the fitted instances.",
        "Every bitcell stores 0 on its BL side, as in the slice, so the cells' access channels "
        "leak onto BL0 and BL1. BR0 carries its junctions alone, and BR1 its junctions and the "
        "port-1 dummies. "
        "A BL row is also the complementary bitline of a read of its port with every other cell "
        "storing the opposite value.",
        "Each channel adds its substrate share k(VDD) to the bitline, and every device terminal on "
        "the bitline adds the junction J(VDD) of its size; the junctions make the floor.",
        "The access device of each dummy cell sits over an off device of its size. Each such "
        "stack is a term of its own, with mu_Y and sigma_Y of ln I over the sweep's stacks, whose "
        "I is measured at the bitline end and carries that end's junction, so the floor leaves "
        "those terminals out.",
        "",
        "BITLINES",
    ]
    header = ["bitline", "T (C)", "n access", "d dummies", "stacks", "floor terminals",
              "mu_Y access", "sigma_Y access", "mu_Y dummy", "sigma_Y dummy", "mu_Y stack",
              "sigma_Y stack", "floor (pA)"]
    rows = []
    for line in lines:
        by_role = {p.role: p for p in line.populations}
        row = [line.port, f"{line.temp:g}", str(line.access), str(line.dummies), str(line.stacked),
               str(line.terminals)]
        for role in CHANNEL_ROLES + (STACK,):
            if role in by_role:
                y = by_role[role].ln_channel
                row += [f"{np.mean(y):.3f}", f"{np.std(y, ddof=1):.3f}"]
            else:
                row += ["-", "-"]
        rows.append(row + [pa(line.floor)])
    text += table(header, rows)

    text += ["", "PREDICTIONS (pA; the exact row takes mean and sigma from the exact moments and "
             "its quantiles from tail.py, with the bootstrap's 95% interval)"]
    header = ["bitline", "T (C)", "method", "mean", "sigma"] + [f"q {name}" for name in TAIL_NAMES]
    rows = []
    for line in lines:
        result = results[line.key]
        for figure in result["methods"]:
            rows.append([line.port, f"{line.temp:g}", figure.method, pa(figure.mean),
                         pa(figure.std)] + [pa(value) for value in figure.upper])
        rows.append([line.port, f"{line.temp:g}", "exact (tail.py)", pa(result["exact_mean"]),
                     pa(result["exact_std"])]
                    + [f"{pa(f.current)} [{pa(f.low)}, {pa(f.high)}]" for f in result["tail"]])
    text += table(header, rows)
    errors = [f.relative_error for result in results.values() for f in result["tail"]]
    text += [f"tail.py: {tail.DRAWS} conditional draws (seed {tail.SEED}); largest stated "
             f"error of a quantile, the draws' and with correlation the factor grid's, "
             f"{100 * max(errors):.2g}%. Interval: "
             f"{tail.BOOTSTRAP_REPLICATES} bootstrap replicates of the fitted instances, "
             f"{tail.BOOTSTRAP_DRAWS} draws each."]

    text += ["", "FENTON-WILKINSON BOUND (compared only; FW is accurate where sigma_Y < 4 dB, "
             "sigma_Vt < (4 ln 10 / 10) m kT/q)"]
    header = ["role", "T (C)"] + FW_HEADER
    rows = []
    seen = set()
    for line in lines:
        for p in line.populations:
            if p.role in CHANNEL_ROLES and (p.role, line.temp) not in seen:
                seen.add((p.role, line.temp))
                rows.append([p.role, f"{line.temp:g}"] + fw_cells(p, line.temp))
    text += table(header, rows)

    text += ["", f"METHODS AGAINST PLAIN MONTE CARLO ({DRAW_COLUMNS} columns, seed {DRAW_SEED}; "
             "error of each figure in %)"]
    header = ["n", "sigma_Y", "rho", "method", "mean", "sigma", "median", "q 0.99865"]
    rows = []
    for (count, sigma, rho_case), errors_by_method in checks:
        for name, errors in errors_by_method.items():
            rows.append([str(count), f"{sigma:g}", f"{rho_case:g}", name]
                        + [f"{errors[key]:+.2f}" if key in errors else "-"
                           for key in ("mean", "sigma", BODY[0], BODY[1])])
    text += table(header, rows)
    return "\n".join(text) + "\n"
