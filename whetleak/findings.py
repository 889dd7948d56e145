import csv
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import stats

from . import cards, column, config, fit, liberty, lognormal, plots, predict, sweep, tail
from .steps import figures_path, instances_path
from .text import pa, table

# APPROXIMATION ERROR
EXACT_COLUMNS = 1_000_000
EXACT_SEED = 4
BODY = (0.5, 0.9, 0.98, 0.99865)  # quantiles judged against numpy draws of the exact sum
FAR = 1e-9  # exceedance judged against tail.py
FAR_NAME = "1 - 1e-9"
HELD_LIMIT = 0.05

# MODEL ERROR
COUNTED = (0.5, 0.9, 0.95, 0.98, 0.99)  # quantiles a count test may judge
LEAST_EXPECTED = 5  # draws expected above a judged quantile
CONFIDENCE = 0.95
REPLICATE_COLUMNS = tail.BOOTSTRAP_DRAWS
REPLICATE_SEED = 5

# PLOTS
CDF_LEVELS = np.concatenate([[0.001, 0.005], np.linspace(0.01, 0.99, 99), [0.995, 0.999]])
RATIO_BINS = column.RATIO_BINS


class FindingsError(RuntimeError):
    pass


def findings_folder(macro, corner):
    return config.BUILD / "findings" / macro / corner.name


# COUNT TEST
def judged_quantiles(draws, candidates=COUNTED, least=LEAST_EXPECTED):
    """The quantiles a count test judges from both ends, chosen before counting as those with at
    least `least` draws expected above."""
    if draws < 1:
        raise FindingsError("a count test needs at least one draw")
    return tuple(q for q in candidates if round(draws * (1 - q), 9) >= least)


def acceptance_range(draws, exceedances, confidence=CONFIDENCE):
    """The two-sided range of the count of draws above a model quantile. Each bootstrap replicate
    of the model gives the chance that a draw lies above, and the count follows the mixture of
    their binomials; one chance alone gives the plain binomial range."""
    exceedances = np.asarray(exceedances, dtype=float)
    if exceedances.size == 0 or not np.all((exceedances >= 0) & (exceedances <= 1)):
        raise FindingsError("the chance of a draw above a model quantile must lie in [0, 1]")
    counts = np.arange(draws + 1)
    cdf = np.mean(stats.binom.cdf(counts[None, :], draws, exceedances[:, None]), axis=0)
    alpha = (1 - confidence) / 2
    return int(np.searchsorted(cdf, alpha)), int(np.searchsorted(cdf, 1 - alpha))


@dataclass
class Count:
    quantile: float
    model: float  # the fitted model's quantile, A
    draws: int
    above: int
    low: int  # acceptance range of the count above
    high: int

    @property
    def verdict(self):
        if self.above > self.high:
            return "reads low"
        if self.above < self.low:
            return "reads high"
        return "held"


def count_test(draws, quantile, model, exceedances, confidence=CONFIDENCE):
    draws = np.asarray(draws, dtype=float)
    if draws.size == 0 or not np.all(np.isfinite(draws)):
        raise FindingsError("the slice draws are missing or not finite")
    low, high = acceptance_range(draws.size, exceedances, confidence)
    return Count(quantile, float(model), int(draws.size), int(np.sum(draws > model)), low, high)


class ExactSum:
    """Numpy draws of a bitline's current under the fitted per-device model, every device drawn,
    with the floor added. A bitline with no channel is its floor alone."""

    def __init__(self, terms, rho, floor, columns=EXACT_COLUMNS, seed=EXACT_SEED):
        if terms:
            self.sorted = np.sort(tail.column_draws(terms, rho, columns, seed)) + floor
        else:
            self.sorted = np.array([floor])

    def quantile(self, level):
        return float(np.quantile(self.sorted, level))

    def exceedance(self, current):
        return 1.0 - np.searchsorted(self.sorted, current, side="right") / len(self.sorted)


def median_shift(model, count):
    """Relative shifts of the slice's median, down and up, at which the count expected above
    the model's median leaves the acceptance range."""
    if count.quantile != 0.5:
        raise FindingsError("the shift is resolved by the count at the median")
    median, n = model.quantile(0.5), count.draws
    down = median / model.quantile(1 - (count.low - 1) / n) - 1 if count.low >= 1 else -math.inf
    up = median / model.quantile(1 - (count.high + 1) / n) - 1 if count.high < n else math.inf
    return down, up


# ONE BITLINE
def held(method, exact, limit=HELD_LIMIT):
    return abs(method / exact - 1) <= limit


def judge_bitline(task):
    """Approximation error of each method, and the count test of the fitted model against the
    slice, for one bitline at one temperature."""
    populations, floor, rho, draws, far_exact = task
    terms = tail.population_terms(populations) if populations else []
    exact = ExactSum(terms, rho, floor)
    quantiles = {q: exact.quantile(q) for q in BODY}
    quantiles[FAR_NAME] = far_exact

    approximation, curves = {}, {"exact": [exact.quantile(q) for q in CDF_LEVELS]}
    for name, method in lognormal.METHODS.items():
        total = method(terms, rho) if terms else None

        def current(level):
            return floor + (total.upper(1 - level) if total else 0.0)

        figures = {q: current(q) for q in BODY}
        figures[FAR_NAME] = floor + (total.upper(FAR) if total else 0.0)
        approximation[name] = {q: (figures[q], figures[q] / quantiles[q] - 1,
                                   held(figures[q], quantiles[q])) for q in figures}
        curves[name] = [current(q) for q in CDF_LEVELS]

    judged = judged_quantiles(len(draws))
    if not judged or judged[0] != 0.5:
        raise FindingsError(f"{len(draws)} slice draws cannot judge the median from both ends")
    if terms:
        replicas = np.array([
            np.quantile(tail.column_draws(replica, rho, REPLICATE_COLUMNS, REPLICATE_SEED), judged)
            for replica in tail.resampled_terms(populations)]) + floor
    else:
        replicas = np.full((1, len(judged)), floor)
    counts = [count_test(draws, q, exact.quantile(q),
                         [exact.exceedance(x) for x in replicas[:, j]])
              for j, q in enumerate(judged)]
    median = exact.quantile(0.5)
    model_bins = np.histogram(exact.sorted / median, RATIO_BINS)[0] / len(exact.sorted)
    return {"approximation": approximation, "counts": counts,
            "shift": median_shift(exact, counts[0]), "curves": curves,
            "model_bins": model_bins, "median": median,
            "spread": {q: (float(replicas[:, j].min()), float(replicas[:, j].max()))
                       for j, q in enumerate(judged)}}


# INPUTS
def stored_outcome(extraction, corner, samples, reads):
    """The slice and cell_read results that `whetleak slice` left in build/, each made by the
    deck that the same counts give now."""
    if samples < 1:
        raise FindingsError("there are no slice samples to judge the model against")
    found = column.column_for(extraction, extraction.netlist)
    tasks = column.tasks_for(found, corner, samples, reads)
    runs = []
    for kind, layout, models, title, folder, output, gmin in tasks:
        if not output.exists():
            raise FindingsError(f"{output} is missing: run `whetleak slice` with {samples} slice "
                                f"and {reads} cell_read samples first")
        try:
            result, text = column.load(output)
        except (OSError, ValueError, KeyError) as error:
            raise FindingsError(f"cannot read {output}: {error}") from None
        if text != cards.keyed(column.deck_for(kind, layout, models, title, gmin)[0]):
            raise FindingsError(f"{output} was made by another deck: rerun `whetleak slice`")
        missing = [name for name in column.saved_arrays(kind, layout) if name not in result]
        if missing:
            raise FindingsError(f"{output} lacks {', '.join(missing)}: rerun `whetleak slice`")
        runs.append((kind, title[2], result))
    return column.outcome(tasks[0][1], runs, {})


@dataclass
class LibertyLeakage:
    """liberty_kit and liberty_own of each leakage state and temperature."""
    kit: float  # W, the kit Liberty's cell_leakage_power
    kit_file: str
    made_by: str  # the macro run's command
    ci: bool  # the CI sample's macro run, of the deselected state alone
    figures: dict  # temp -> {state: liberty.StateFigure}
    reasons: dict  # temp -> {state: why it has no figure}


def liberty_leakage(macro, corner):
    """The macro step's figures, as the Liberty takes them, beside the kit Liberty's."""
    try:
        record = liberty.load_figures(figures_path(macro, corner))
        figures, reasons = {}, {}
        for temp in record["temps"]:
            figures[temp], reasons[temp] = liberty.state_figures(record, temp)
    except liberty.LibertyError as error:
        raise FindingsError(str(error)) from None
    return LibertyLeakage(record["kit_w"], record["kit_file"], record["made_by"],
                          bool(record["ci"]), figures, reasons)


def stored_predictions(macro, corner, lines):
    """predict's figures of every bitline, which must have been made from the same fit."""
    path = predict.predict_folder(macro, corner) / "predictions.json"
    try:
        rows = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FindingsError(f"cannot read {path} ({error}): run `whetleak predict` first") from None
    if not isinstance(rows, list):
        raise FindingsError(f"{path} holds no list of bitlines: rerun `whetleak predict`")
    by_line = {}
    for row in rows:
        try:
            by_line[(row["bitline"], float(row["temp"]))] = row
        except (KeyError, TypeError, ValueError):
            raise FindingsError(f"{path}: a row has no bitline or temperature") from None
    for line in lines:
        row = by_line.get((line.port, float(line.temp)))
        if row is None:
            raise FindingsError(f"{path} has no {line.port} at {line.temp:g} C")
        terms = tail.population_terms([(p.role, p.count, p.samples) for p in line.populations]) \
            if line.populations else []
        try:
            stored = [(t["name"], t["count"], t["mu"], t["sigma"]) for t in row.get("terms", [])]
            three, six = row["tail"]
            fenton_wilkinson, = [m for m in row["methods"] if m["method"] == "Fenton-Wilkinson"]
            needed = [figure[key] for figure in (three, six) for key in ("current", "low", "high")]
            needed += [fenton_wilkinson["upper"][1], row["exact_mean_a"]]
        except (AttributeError, IndexError, KeyError, TypeError, ValueError):
            needed = [None]
        if not all(isinstance(value, (int, float)) for value in needed):
            raise FindingsError(f"{path}: {line.port} at {line.temp:g} C lacks a figure that "
                                f"findings reads: rerun `whetleak predict`")
        now = [(t.name, t.count, t.mu, t.sigma) for t in terms]
        if len(stored) != len(now) or any(
                a[:2] != b[:2] or not np.allclose(a[2:], b[2:], rtol=1e-12, atol=0)
                for a, b in zip(sorted(stored), sorted(now))):
            raise FindingsError(f"{path}: {line.port} at {line.temp:g} C was predicted from "
                                f"another fit: rerun `whetleak predict`")
    return by_line


# ROWS
@dataclass
class Row:
    bitline: str
    temp: float
    access: int
    dummies: int
    leak_mean: float
    leak_3sigma: tuple  # current, low, high
    leak_6sigma: tuple
    fenton_wilkinson_far: float
    floor: float
    read_low: tuple  # read_low_3sigma of the port, with its interval (low may be None)
    judged: dict
    fw: list  # (role, bound at the fitted m in V, cells of the bound table)
    margin: tuple = (math.nan, math.nan, math.nan)
    stacks: int = 0

    @property
    def channels(self):
        return self.access + self.dummies + self.stacks

    @property
    def port(self):
        return int(self.bitline[-1])

    @property
    def junction_share(self):
        return self.floor / self.leak_mean


def margin(read_low, leak_6sigma):
    """read_low_3sigma over leak_6sigma, with the interval from the two intervals' far ends."""
    read, read_lower, read_upper = read_low
    leak, leak_lower, leak_upper = leak_6sigma
    if not (read > 0 and leak > 0):
        raise FindingsError("a margin needs a positive read current and leakage")
    low = read_lower / leak_upper if read_lower is not None else 0.0
    return read / leak, low, read_upper / leak_lower


def least_margin(rows):
    """The row of the least margin."""
    rows = [row for row in rows if np.isfinite(row.margin[0])]
    if not rows:
        raise FindingsError("no row has a margin")
    return min(rows, key=lambda row: row.margin[0])


def worst_leakage(rows, temp):
    """The row of the greatest leak_6sigma at one temperature."""
    rows = [row for row in rows if row.temp == temp]
    if not rows:
        raise FindingsError(f"no row at {temp:g} C")
    return max(rows, key=lambda row: row.leak_6sigma[0])


def attach_margins(rows):
    bitlines = {(row.bitline, row.temp): row for row in rows}
    for row in rows:
        leaking = bitlines.get((f"BL{row.port}", row.temp))
        if leaking is None:
            raise FindingsError(f"no BL{row.port} row at {row.temp:g} C for the margin")
        row.margin = margin(row.read_low, leaking.leak_6sigma)


def findings_step(extraction, corner, samples, reads, made_by, jobs=1, log=sys.stdout):
    models = predict.read_models(extraction, corner)
    path = instances_path(extraction.macro, corner)
    rho = predict.correlation(corner)
    lines = predict.bitlines(extraction, corner, models,
                             lambda role, temp: fit.load_instances(path, role, temp),
                             lambda temp: fit.load_stacks(path, temp))
    predicted = stored_predictions(extraction.macro, corner, lines)
    found = stored_outcome(extraction, corner, samples, reads)
    leakage = liberty_leakage(extraction.macro, corner)

    tasks = []
    for line in lines:
        row = predicted[(line.port, float(line.temp))]
        tasks.append(([(p.role, p.count, p.samples) for p in line.populations], line.floor, rho,
                      found.draws(line.port, line.temp), row["tail"][1]["current"]))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        judged = sweep.longest_first(pool, judge_bitline, tasks,
                                     lambda task: sum(count for _, count, _ in task[0]))

    rows = []
    for line, result in zip(lines, judged):
        row = predicted[(line.port, float(line.temp))]
        three, six = row["tail"]
        fw_figure, = [m for m in row["methods"] if m["method"] == "Fenton-Wilkinson"]
        port = int(line.port[-1])
        low, lower, upper, _ = column.order_statistic_interval(found.cell_reads(port, line.temp))
        rows.append(Row(line.port, line.temp, line.access, line.dummies, row["exact_mean_a"],
                        (three["current"], three["low"], three["high"]),
                        (six["current"], six["low"], six["high"]), fw_figure["upper"][1],
                        line.floor, (low, lower, upper), result,
                        [(p.role, lognormal.fw_bound(p.m_mean, line.temp),
                          predict.fw_cells(p, line.temp)) for p in line.populations
                         if p.role in predict.CHANNEL_ROLES], stacks=line.stacked))
    attach_margins(rows)

    folder = findings_folder(extraction.macro, corner)
    folder.mkdir(parents=True, exist_ok=True)
    text = report(extraction, corner, made_by, found, rows, leakage)
    (folder / "report.txt").write_text(text)
    write_csv(folder / "findings.csv", extraction.macro, corner, rows)
    publish(f"findings_{extraction.macro}_{corner.name}.txt", text, leakage,
            {"slice": samples, "cell_read": reads})
    cdf_png(folder / "bitline_cdf.png", found, rows,
            f"{extraction.macro} {corner.name}: bitline current, methods against the slice")
    log.write(text)
    return rows


# REPORT
def publish(name, text, leakage, counts):
    """The committed report carries every leakage state, which a CI macro run does not give, so
    a report on such a run stays in build/."""
    if leakage.ci:
        print("reports/ left alone, because the macro figures are of a run with --ci",
              file=sys.stderr)
        return
    config.publish(name, text, counts)


def _interval(figure, scale=1e12):
    value, low, high = figure
    lower = "below the least" if low is None else f"{low * scale:.4g}"
    return f"{value * scale:.4g} [{lower}, {high * scale:.4g}]"


def _level(q):
    return q if isinstance(q, str) else f"{q:g}"


def liberty_section(leakage):
    """liberty_kit against liberty_own per state and temperature, in nW."""
    text = [f"LEAKAGE LIBERTY (nW): liberty_kit is the cell_leakage_power of the kit's "
            f"{leakage.kit_file}, one figure for every state; liberty_own is the mean under "
            f"mismatch of the data pattern whose mean is largest, as our Liberty carries it, "
            f"from `{leakage.made_by}`, with the array's share (its bitline tables at their "
            f"settled voltages and its cells). own / kit is the netlist's figure over the kit's."]
    header = ["state", "T (C)", "pattern", "samples", "liberty_kit", "liberty_own",
              "standard error", "nominal", "array", "array share", "own / kit"]
    table_rows, missing = [], []
    for temp, figures in leakage.figures.items():
        for state, figure in figures.items():
            table_rows.append([state, f"{temp:g}", figure.pattern, str(figure.samples),
                               f"{leakage.kit * 1e9:.1f}", f"{figure.mean * 1e9:.1f}",
                               f"{figure.error * 1e9:.1f}", f"{figure.nominal * 1e9:.1f}",
                               f"{figure.array * 1e9:.2f}",
                               f"{figure.array / figure.mean * 100:.3g}%",
                               f"{figure.mean / leakage.kit:.2f}"])
        missing += [f"{state} at {temp:g} C has no liberty_own: {reason}"
                    for state, reason in leakage.reasons[temp].items()]
    text += table(header, table_rows) if table_rows else ["No state has a figure under mismatch."]
    return text + missing


def report(extraction, corner, made_by, found, rows, leakage):
    first = rows[0]
    samples = len(found.samples)
    text = [
        f"Findings of {extraction.macro} at corner {corner.name} ({corner.section}, "
        f"{corner.vdd:g} V).",
        f"Made by: {made_by}",
        "Model: the fitted instances of `whetleak fit` summed by `whetleak predict`, every "
        f"bitcell storing 0 on its BL side. Slice: seeds {config.SLICE_SEED + 1} to "
        f"{config.SLICE_SEED + samples}, {len(found.usable)} usable samples of "
        f"{found.layout.columns} data columns. Read current: cell_read seeds "
        f"{config.READ_SEED + 1} to {config.READ_SEED + len(found.reads)}, {column.READ_CELLS} "
        f"cells each.",
        "leak_3sigma and leak_6sigma are the 0.99865 and 1 - 1e-9 quantiles from tail.py, with "
        "the 95% interval of its bootstrap over the fitted instances. read_low_3sigma is the "
        "0.00135 quantile of every cell read on the row's port, with its order-statistic "
        "interval. margin is read_low_3sigma over leak_6sigma of the port's BL row, the "
        "complementary bitline of a read with every other cell storing the opposite value; its "
        "interval takes the far ends of both intervals. junction_share is the floor's share of "
        "leak_mean.",
        "Every row is of the kit's SPICE netlist as shipped, whose bitcell devices carry no "
        "junction areas and whose BL1 and BR1 carry two bitline dummies per cell. The kit's "
        "layout has drawn junctions and one bitline dummy per cell, and with them the rows "
        "themselves move, not only junction_share (pending: junctions:layout, "
        "layout:bitline_dummies). liberty_kit and liberty_own are given per leakage state in "
        "LEAKAGE LIBERTY below.",
        "",
        "FINDINGS (pA, uA for the read current)",
    ]
    header = ["bitline", "T (C)", "n_access", "n_dummy", "n_stack", "leak_mean", "leak_3sigma",
              "leak_6sigma", "read_low_3sigma", "margin", "junction_share"]
    table_rows = []
    for row in rows:
        table_rows.append([row.bitline, f"{row.temp:g}", str(row.access), str(row.dummies),
                           str(row.stacks), pa(row.leak_mean), _interval(row.leak_3sigma),
                           _interval(row.leak_6sigma), _interval(row.read_low, 1e6),
                           _interval(row.margin, 1.0), f"{row.junction_share:.3f}"])
    text += table(header, table_rows)
    for temp in found.layout.temps:
        worst = worst_leakage(rows, temp)
        text.append(f"Worst leak_6sigma at {temp:g} C: {worst.bitline}, "
                    f"{_interval(worst.leak_6sigma)} pA.")
    least = least_margin(rows)
    text.append(f"Least margin: port {least.port} at {least.temp:g} C, "
                f"{_interval(least.margin, 1.0)}.")

    levels = list(first.judged["approximation"]["naive"])
    text += ["", f"WHICH APPROXIMATION HELD (each method against the exact sum of the same fitted "
             f"devices, floor included: {EXACT_COLUMNS} numpy columns, seed {EXACT_SEED}, in the "
             f"body and tail.py at {FAR_NAME}; error in %, held within "
             f"{100 * HELD_LIMIT:g}%, marked *)"]
    header = ["bitline", "T (C)", "method"] + [f"q {_level(q)}" for q in levels] + ["held at"]
    table_rows = []
    for row in rows:
        approximation = row.judged["approximation"]
        if not row.channels:
            table_rows.append([row.bitline, f"{row.temp:g}", "every method"]
                              + ["-"] * len(levels) + ["no channel: the floor alone"])
            continue
        for name, figures in approximation.items():
            cells = [f"{100 * figures[q][1]:+.2f}{'*' if figures[q][2] else ''}" for q in levels]
            where = [_level(q) for q in levels if figures[q][2]]
            table_rows.append([row.bitline, f"{row.temp:g}", name] + cells
                              + [" ".join(where) if where else "none"])
    text += table(header, table_rows)
    text += ["Exact over Fenton-Wilkinson at 1 - 1e-9: " + ", ".join(
        f"{row.bitline} {row.temp:g} C {row.leak_6sigma[0] / row.fenton_wilkinson_far:.3f}"
        for row in rows if row.channels)]

    counts = first.judged["counts"]
    text += ["", f"MODEL AGAINST THE SLICE (the exact sum of the fitted model; count of slice "
             f"draws above its quantile against the two-sided {100 * CONFIDENCE:g}% acceptance "
             f"range, which carries {tail.BOOTSTRAP_REPLICATES} bootstrap replicates of the "
             f"fitted instances, {REPLICATE_COLUMNS} columns each; quantiles judged where at "
             f"least {LEAST_EXPECTED} of {counts[0].draws} draws are expected above: "
             + ", ".join(f"{c.quantile:g}" for c in counts) + ")"]
    header = ["bitline", "T (C)", "quantile", "model (pA)", "replicates (pA)", "slice (pA)",
              "above", "range", "verdict"]
    table_rows = []
    for row in rows:
        draws = found.draws(row.bitline, row.temp)
        for count in row.judged["counts"]:
            low, high = row.judged["spread"][count.quantile]
            table_rows.append([row.bitline, f"{row.temp:g}", f"{count.quantile:g}", pa(count.model),
                               f"{pa(low)} to {pa(high)}", pa(np.quantile(draws, count.quantile)),
                               str(count.above), f"{count.low} to {count.high}", count.verdict])
    text += table(header, table_rows)
    text.append("A count above the range means the model reads low, one below means it reads "
                "high. Smallest shift of the slice's median that the count at the median "
                "resolves, down and up:")
    for row in rows:
        down, up = (f"{100 * x:+.2f}%" if math.isfinite(x) else "none" for x in row.judged["shift"])
        text.append(f"  {row.bitline} {row.temp:g} C: {down} and {up}")

    text += [""] + liberty_section(leakage)

    text += ["", "FENTON-WILKINSON BOUND (compared only; FW is accurate where sigma_Y < 4 dB, "
             "sigma_Vt < (4 ln 10 / 10) m kT/q; fw_bound_mV is the bound at the fitted m)"]
    header = ["bitline", "T (C)", "role"] + predict.FW_HEADER
    table_rows = [[row.bitline, f"{row.temp:g}", role] + cells
                  for row in rows for role, _, cells in row.fw]
    text += table(header, table_rows)

    text += ["", "HISTOGRAMS OF THE SLICE AGAINST THE MODEL (draws per bin of current over the "
             "model's median; the model column is the count it expects)"]
    for temp in found.layout.temps:
        by_line = {row.bitline: row for row in rows if row.temp == temp}
        columns = {}
        for line in column.BITLINES:
            draws = found.draws(line, temp)
            result = by_line[line].judged
            columns[f"{line} slice"] = [str(c) for c in
                                        np.histogram(draws / result["median"], RATIO_BINS)[0]]
            columns[f"{line} model"] = [f"{len(draws) * f:.1f}" for f in result["model_bins"]]
        text += [f"{temp:g} C", plots.count_table(columns, RATIO_BINS, "current / model median")]
    return "\n".join(text) + "\n"


CSV_COLUMNS = ["macro", "corner", "bitline", "temp_c", "n_access", "n_dummy", "n_stack",
               "leak_mean_pa",
               "leak_3sigma_pa", "leak_3sigma_low_pa", "leak_3sigma_high_pa", "leak_6sigma_pa",
               "leak_6sigma_low_pa", "leak_6sigma_high_pa", "read_low_3sigma_ua", "margin",
               "margin_low", "margin_high", "junction_share", "exact_over_fw_far", "held",
               "model_error", "median_shift_down_pct", "median_shift_up_pct", "fw_bound_mv"]


def write_csv(path, macro, corner, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            approximation = row.judged["approximation"]
            held_at = "; ".join(
                f"{name}: " + " ".join(_level(q) for q, f in figures.items() if f[2])
                for name, figures in approximation.items())
            model_error = "; ".join(f"{c.quantile:g}: {c.above} in {c.low}-{c.high} {c.verdict}"
                                    for c in row.judged["counts"])
            down, up = row.judged["shift"]
            writer.writerow([
                macro, corner.name, row.bitline, f"{row.temp:g}", row.access, row.dummies,
                row.stacks, f"{row.leak_mean * 1e12:.6g}"]
                + [f"{value * 1e12:.6g}" for value in row.leak_3sigma + row.leak_6sigma]
                + [f"{row.read_low[0] * 1e6:.6g}"] + [f"{value:.6g}" for value in row.margin]
                + [f"{row.junction_share:.6g}",
                   f"{row.leak_6sigma[0] / row.fenton_wilkinson_far:.6g}", held_at, model_error,
                   f"{100 * down:.4g}", f"{100 * up:.4g}",
                   " ".join(f"{1e3 * bound:.4g}" for _, bound, _ in row.fw)])


def cdf_png(path, found, rows, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temps = found.layout.temps
    figure, axes = plt.subplots(len(column.BITLINES), len(temps), squeeze=False,
                                figsize=(3.4 * len(temps), 2.4 * len(column.BITLINES)))
    by_line = {(row.bitline, row.temp): row for row in rows}
    for r, line in enumerate(column.BITLINES):
        for t, temp in enumerate(temps):
            axis = axes[r][t]
            curves = by_line[(line, temp)].judged["curves"]
            for name, currents in curves.items():
                axis.plot(np.asarray(currents) * 1e12, CDF_LEVELS, label=name, linewidth=1)
            draws = np.sort(found.draws(line, temp)) * 1e12
            axis.step(draws, np.arange(1, len(draws) + 1) / len(draws), where="post",
                      color="black", linewidth=1, label=f"slice ({len(draws)})")
            axis.set_title(f"{line}, {temp:g} C", fontsize=9)
            axis.tick_params(labelsize=7)
            if r == len(column.BITLINES) - 1:
                axis.set_xlabel("bitline current (pA)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
