import csv
import dataclasses
import json
import math
import re

import numpy as np
import pytest
from scipy import stats

from whetleak import config, findings, fit, liberty, lognormal, predict, tail
from whetleak.lognormal import Term
from whetleak.netlist import Extraction
from whetleak.steps import extract_path, figures_path, instances_path, models_path

from conftest import MACRO, TT


@pytest.fixture(scope="module")
def written():
    folder = findings.findings_folder(MACRO, TT)
    path = folder / "findings.csv"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    with open(path) as stream:
        rows = {(row["bitline"], float(row["temp_c"])): row for row in csv.DictReader(stream)}
    return rows, (folder / "report.txt").read_text()


def section(text, heading):
    lines = text.split(heading)[1].splitlines()[1:]
    return lines[:lines.index("")] if "" in lines else lines


def standardized(count, mu, sigma, seed):
    """Fitted instances whose mean and sigma are exactly mu and sigma."""
    values = np.random.default_rng(seed).standard_normal(count)
    return mu + sigma * (values - values.mean()) / values.std(ddof=1)


# APPROXIMATION ERROR
@pytest.mark.parametrize("value, holds", [(1.0499, True), (1.0501, False), (0.9501, True),
                                          (0.9499, False)])
def test_held_just_either_side_of_five_percent(value, holds):
    assert findings.held(value, 1.0) is holds


def test_exact_sum_holds_and_a_mean_28_percent_low_does_not():
    terms = [Term("device", 128, 0.0, 0.81)]
    exact = findings.ExactSum(terms, 0.0, 0.0, columns=200_000)
    again = findings.ExactSum(terms, 0.0, 0.0, columns=200_000, seed=findings.EXACT_SEED + 1)
    low = lognormal.naive(terms, 0.0)
    assert low.mean / exact.sorted.mean() == pytest.approx(0.72, abs=0.01)
    for q in findings.BODY:
        assert findings.held(again.quantile(q), exact.quantile(q)), q
        assert not findings.held(low.upper(1 - q), exact.quantile(q)), q


# COUNT TEST
def spread_draws(above, total, model):
    return np.array([2 * model] * above + [model / 2] * (total - above))


def test_plain_range_of_the_review_case():
    # 200 draws at the median: 86 to 114, as design review case L1 gives.
    assert findings.acceptance_range(200, [0.5]) == (86, 114)


@pytest.mark.parametrize("shift, verdict", [(0, "held"), (-1, "reads high")])
def test_count_just_inside_and_outside_the_low_end(shift, verdict):
    low, _ = findings.acceptance_range(100, [0.5])
    count = findings.count_test(spread_draws(low + shift, 100, 1.0), 0.5, 1.0, [0.5])
    assert count.verdict == verdict


@pytest.mark.parametrize("shift, verdict", [(0, "held"), (1, "reads low")])
def test_count_just_inside_and_outside_the_high_end(shift, verdict):
    _, high = findings.acceptance_range(100, [0.5])
    count = findings.count_test(spread_draws(high + shift, 100, 1.0), 0.5, 1.0, [0.5])
    assert count.verdict == verdict


def test_bootstrap_spread_changes_the_verdict():
    draws = spread_draws(63, 100, 1.0)
    assert findings.count_test(draws, 0.5, 1.0, [0.5]).verdict == "reads low"
    assert findings.count_test(draws, 0.5, 1.0, [0.42, 0.5, 0.58]).verdict == "held"


def test_model_reading_ten_percent_high_is_reported_high():
    # The model's devices sit ln(1.1) above the slice's, so every quantile reads 10% high. With
    # no spread the count at 0.9 falls below its range; through the whole judgement, with the
    # spread of 1,000 fitted instances, the median still resolves it.
    mu, sigma, count = 0.0, 0.9, 128
    truth = findings.ExactSum([Term("device", count, mu, sigma)], 0.0, 0.0, columns=200_000)
    slice_draws = tail.column_draws([Term("device", count, mu, sigma)], 0.0, 100, seed=21)
    at_ninety = findings.count_test(slice_draws, 0.9, 1.1 * truth.quantile(0.9), [0.1])
    assert at_ninety.verdict == "reads high"
    assert at_ninety.low == 5

    instances = standardized(1000, mu + math.log(1.1), sigma, seed=22)
    result = findings.judge_bitline(([("device", count, instances)], 0.0, 0.0, slice_draws,
                                     1.0))
    verdicts = [c.verdict for c in result["counts"]]
    assert verdicts[0] == "reads high" and "reads low" not in verdicts


def test_quantiles_judged_from_the_draw_count():
    assert findings.judged_quantiles(100) == (0.5, 0.9, 0.95)
    assert findings.judged_quantiles(99) == (0.5, 0.9)
    assert findings.judged_quantiles(400) == (0.5, 0.9, 0.95, 0.98)
    assert findings.judged_quantiles(50) == (0.5, 0.9)
    with pytest.raises(findings.FindingsError, match="median"):
        findings.judge_bitline(([], 1e-12, 0.0, np.full(9, 2e-12), 1e-12))


@pytest.mark.parametrize("draws, chances", [([], [0.5]), ([1.0, np.nan], [0.5]),
                                            ([1.0, 2.0], [1.5]), ([1.0, 2.0], [])])
def test_count_test_refuses_bad_input(draws, chances):
    with pytest.raises(findings.FindingsError):
        findings.count_test(draws, 0.5, 1.0, chances)


def test_median_shift_by_hand():
    # One lognormal device of sigma 0.1: with 100 draws at the median the range is 40 to 60, so
    # the expected count leaves it where the median moves to the 0.61 or 0.39 quantile.
    model = findings.ExactSum([Term("device", 1, 0.0, 0.1)], 0.0, 0.0, columns=400_000)
    count = findings.count_test(spread_draws(50, 100, 1.0), 0.5, 1.0, [0.5])
    assert (count.low, count.high) == (40, 60)
    down, up = findings.median_shift(model, count)
    z = stats.norm.ppf(0.61)
    assert down == pytest.approx(math.exp(-0.1 * z) - 1, abs=5e-4)
    assert up == pytest.approx(math.exp(0.1 * z) - 1, abs=5e-4)


def test_median_shift_of_a_floor_alone():
    model = findings.ExactSum([], 0.0, 1e-12)
    count = findings.count_test(np.full(100, 2e-12), 0.5, model.quantile(0.5), [0.0])
    assert count.verdict == "reads low"
    down, up = findings.median_shift(model, count)
    assert down == -math.inf and up == 0.0


# MARGIN
def row_with(margin):
    return findings.Row("BL0", 25, 128, 0, 1e-11, (1, 1, 1), (1, 1, 1), 1, 1e-12, (1, 1, 1), {},
                        [], (margin, margin, margin))


def test_least_margin_of_unequal_values_in_both_orders():
    for margins in ((3e6, 2e6), (2e6, 3e6)):
        rows = [row_with(m) for m in margins]
        assert findings.least_margin(rows).margin[0] == 2e6
    with pytest.raises(findings.FindingsError):
        findings.least_margin([row_with(math.nan)])


def test_worst_leakage_of_unequal_values_in_both_orders():
    first, second = row_with(1.0), row_with(1.0)
    first.leak_6sigma, second.leak_6sigma = (3e-11, 2e-11, 4e-11), (5e-11, 4e-11, 6e-11)
    for rows in ([first, second], [second, first]):
        assert findings.worst_leakage(rows, 25) is second
    with pytest.raises(findings.FindingsError):
        findings.worst_leakage([first], 100)


def test_margin_interval_takes_the_far_ends():
    value, low, high = findings.margin((60e-6, 58e-6, 62e-6), (30e-12, 20e-12, 40e-12))
    assert (value, low, high) == pytest.approx((2e6, 58e-6 / 40e-12, 62e-6 / 20e-12), rel=1e-12,
                                               abs=0)
    assert findings.margin((60e-6, None, 62e-6), (30e-12, 20e-12, 40e-12))[1] == 0.0


# MISSING INPUTS
def test_missing_or_garbled_slice_fails(monkeypatch, tmp_path):
    extraction = Extraction.load(extract_path(MACRO))
    monkeypatch.setattr(config, "BUILD", tmp_path)
    with pytest.raises(findings.FindingsError, match="missing"):
        findings.stored_outcome(extraction, TT, 1, 1)
    first = tmp_path / "slice" / MACRO / TT.name / f"slice_{config.SLICE_SEED + 1}.npz"
    first.parent.mkdir(parents=True)
    first.write_bytes(b"not an archive")
    with pytest.raises(findings.FindingsError, match="cannot read"):
        findings.stored_outcome(extraction, TT, 1, 1)


def test_missing_fit_or_prediction_fails(monkeypatch, tmp_path, built_models):
    extraction = Extraction.load(extract_path(MACRO))
    path = instances_path(MACRO, TT)
    lines = predict.bitlines(extraction, TT, built_models,
                             lambda role, temp: fit.load_instances(path, role, temp),
                             lambda temp: fit.load_stacks(path, temp))
    stored = findings.stored_predictions(MACRO, TT, lines)
    changed = [dataclasses.replace(lines[0], populations=[
        dataclasses.replace(lines[0].populations[0],
                            ln_channel=lines[0].populations[0].ln_channel + 0.01)])] + lines[1:]
    with pytest.raises(findings.FindingsError, match="another fit"):
        findings.stored_predictions(MACRO, TT, changed)
    assert len(stored) == len(lines)

    monkeypatch.setattr(config, "BUILD", tmp_path)
    with pytest.raises(findings.FindingsError, match="whetleak predict"):
        findings.stored_predictions(MACRO, TT, lines)
    with pytest.raises(fit.FitError, match="fitted models"):
        findings.findings_step(extraction, TT, 1, 1, "test")
    assert not models_path(MACRO, TT).exists()


# WRITTEN FINDINGS
def test_every_bitline_and_temperature_has_a_row(written):
    rows, text = written
    assert set(rows) == {(line, float(temp)) for line in ("BL0", "BR0", "BL1", "BR1")
                         for temp in TT.temps}
    assert set(next(iter(rows.values()))) == set(findings.CSV_COLUMNS)
    for heading in ("FINDINGS", "WHICH APPROXIMATION HELD", "MODEL AGAINST THE SLICE",
                    "FENTON-WILKINSON BOUND", "HISTOGRAMS OF THE SLICE AGAINST THE MODEL"):
        assert heading in text


def test_margin_by_hand_from_the_printed_figures(written):
    _, text = written
    for line in section(text, "FINDINGS (pA, uA for the read current)")[1:]:
        words = line.split()
        if words[:2] != ["BL0", "25"]:
            continue
        leak_6sigma, read_low, printed = float(words[9]), float(words[12]), float(words[15])
        assert printed == pytest.approx(read_low * 1e-6 / (leak_6sigma * 1e-12), rel=2e-3, abs=0)
        return
    raise AssertionError("no BL0 row at 25 C")


def test_junction_share_and_far_ratio_by_hand(written):
    rows, _ = written
    stored = json.loads((predict.predict_folder(MACRO, TT) / "predictions.json").read_text())
    row = [r for r in stored if (r["bitline"], r["temp"]) == ("BL1", 25)][0]
    written_row = rows[("BL1", 25.0)]
    assert float(written_row["junction_share"]) == pytest.approx(
        row["floor_a"] / row["exact_mean_a"], rel=1e-5, abs=0)
    assert 0.05 < float(written_row["junction_share"]) < 0.1  # 390 x 10 fA of about 56 pA
    fenton_wilkinson, = [m for m in row["methods"] if m["method"] == "Fenton-Wilkinson"]
    assert float(written_row["exact_over_fw_far"]) == pytest.approx(
        row["tail"][1]["current"] / fenton_wilkinson["upper"][1], rel=1e-5, abs=0)


def test_fw_bound_by_hand(written, built_models):
    rows, _ = written
    m = fit.find_model(built_models, "access", 25).stats["m_mean"]
    hand = 0.921 * m * 8.617333262e-5 * 298.15 * 1e3
    assert float(rows[("BL0", 25.0)]["fw_bound_mv"]) == pytest.approx(hand, rel=1e-3, abs=0)


def test_count_above_by_hand(written):
    _, text = written
    extraction = Extraction.load(extract_path(MACRO))
    found = findings.stored_outcome(extraction, TT, config.CI_SLICE_SAMPLES,
                                    config.CI_READ_SAMPLES)
    draws = found.draws("BL0", 25)
    for line in section(text, "MODEL AGAINST THE SLICE")[1:]:
        words = line.split()
        if words[:3] == ["BL0", "25", "0.5"]:
            model = float(words[3]) * 1e-12
            assert int(words[8]) == pytest.approx(np.sum(draws > model), abs=1)
            return
    raise AssertionError("no BL0 row at 25 C and the median")


# LEAKAGE LIBERTY
def state_figure(state, mean, array):
    return liberty.StateFigure(state, 25.0, "all 1", mean, mean / 20, mean / 3, array, 5,
                               "all 0", mean / 2)


def test_liberty_section_by_hand():
    leakage = findings.LibertyLeakage(
        9.516e-6, "kit.lib", "whetleak macro --samples 5", False,
        {25.0: {"deselected": state_figure("deselected", 4e-4, 8e-9),
                "port 0 selected": state_figure("port 0 selected", 3e-4, 6e-9)}},
        {25.0: {"port 1 selected": "macro:port1_selected_25C in signoff/pending"}})
    lines = findings.liberty_section(leakage)
    assert "`whetleak macro --samples 5`" in lines[0] and "kit.lib" in lines[0]
    rows = {re.split(r"\s{2,}", line)[0]: re.split(r"\s{2,}", line) for line in lines[2:4]}
    deselected = rows["deselected"]
    assert deselected[4:] == ["9516.0", "400000.0", "20000.0", "133333.3", "8.00", "0.002%",
                              "42.03"]
    assert rows["port 0 selected"][5] == "300000.0"
    assert lines[-1] == ("port 1 selected at 25 C has no liberty_own: "
                         "macro:port1_selected_25C in signoff/pending")


@pytest.mark.parametrize("ci", [True, False])
def test_report_on_a_ci_macro_run_stays_in_build(monkeypatch, tmp_path, ci):
    monkeypatch.setattr(config, "REPORTS", tmp_path)
    leakage = findings.LibertyLeakage(9.516e-6, "kit.lib", "whetleak macro", ci, {}, {})
    findings.publish("findings.txt", "text\n", leakage, {"slice": 50, "cell_read": 50})
    assert (tmp_path / "findings.txt").exists() is not ci


def test_liberty_figures_missing_or_garbled_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(config, "BUILD", tmp_path)
    with pytest.raises(findings.FindingsError, match="cannot read"):
        findings.liberty_leakage(MACRO, TT)
    path = figures_path(MACRO, TT)
    path.parent.mkdir(parents=True)
    path.write_text('{"macro": ')
    with pytest.raises(findings.FindingsError, match="garbled"):
        findings.liberty_leakage(MACRO, TT)


def test_committed_findings_against_the_committed_liberty():
    """liberty_own of the committed findings report against the leakage that the committed
    Liberty of the same temperature carries under the same when, read by liberty-parser."""
    report = config.REPORTS / f"findings_{MACRO}_{TT.name}.txt"
    rows = section(report.read_text(), "LEAKAGE LIBERTY (nW)")[1:]
    found = [row for row in (re.split(r"\s{2,}", line) for line in rows) if len(row) == 11]
    assert len(found) == 4, rows
    levels = {"deselected": {"csb0": 1, "csb1": 1}, "port 0 selected": {"csb0": 0, "csb1": 1}}
    for state, temp, *_, kit, own, _, _, _, _, ratio in found:
        name = liberty.library_name(MACRO, TT, float(temp))
        path = liberty.liberty_folder() / f"{name}.lib"
        carried = liberty.read_library(path.read_text(), path)["leakage"]
        written = carried[liberty.when_of(levels[state])] * liberty.LEAKAGE_UNIT * 1e9
        assert float(own) == pytest.approx(written, rel=2e-6, abs=0)  # %.6g in the Liberty
        assert float(kit) == pytest.approx(9516.0, rel=0, abs=0.05)
        assert float(ratio) == pytest.approx(written / 9516.0, rel=0, abs=0.006)
