import dataclasses
import json
import math
import shutil

import numpy as np
import pytest

from whetleak import config, fit, netlist, predict, sweep
from whetleak.netlist import Extraction
from whetleak.steps import extract_path, instances_path, models_path

from conftest import MACRO, TT

TEMP = 25
CASE = "tests/cases/small_array.spice"


@pytest.fixture(scope="module")
def lines(built_models):
    extraction = Extraction.load(extract_path(MACRO))
    path = instances_path(MACRO, TT)
    return predict.bitlines(extraction, TT, built_models,
                            lambda role, temp: fit.load_instances(path, role, temp),
                            lambda temp: fit.load_stacks(path, temp))


@pytest.fixture(scope="module")
def predictions():
    path = predict.predict_folder(MACRO, TT) / "predictions.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    return json.loads(path.read_text())


def find(rows, port, temp):
    for row in rows:
        if (row["bitline"], row["temp"]) == (port, temp):
            return row
    raise AssertionError(f"no {port} at {temp} C")


def test_one_cell_median_against_direct_runs(lines):
    # Design review case 3.1: a mu_Y without D(VDD)/B reads the median about 8 times low.
    holdout = fit.read_samples(sweep.sample_paths(MACRO, TT, "holdout", config.CI_HOLDOUT_SAMPLES))
    extraction = Extraction.load(extract_path(MACRO))
    line, = [line for line in lines if (line.port, line.temp) == ("BL1", TEMP)]
    for population in line.populations:
        if population.role == predict.STACK:
            continue
        direct = fit.population(holdout, population.role, TEMP,
                                extraction.geometry[population.role])
        measured = math.exp(np.mean(np.log(direct.is_g[:, direct.vdd_column, 0])))
        predicted = math.exp(np.mean(population.ln_channel))
        assert predicted == pytest.approx(measured, rel=0.15, abs=0), (
            f"{population.role}: predicted median {predicted:.4g} A against {measured:.4g} A "
            f"from {len(direct)} direct runs at Vgs = 0, Vds = {TT.vdd:g} V")


@pytest.mark.parametrize("port", ["BL0", "BR0", "BL1"])
def test_bitline_mean_by_hand(built_models, predictions, port):
    row = find(predictions, port, TEMP)
    hand = 0.0
    terminals = 0
    for role, count in (("access", row["access"]), ("bitline dummy", row["dummies"])):
        stats = fit.find_model(built_models, role, TEMP).stats
        hand += count * math.exp(stats["off_ln_mean"] + stats["off_ln_sigma"] ** 2 / 2) * (
            1 + stats["substrate_vdd"])
        # On a BR bitline the cells' access devices add their junctions alone.
        ends = count if role == "bitline dummy" else 128
        terminals += ends
        hand += ends * stats["junction_vdd_a"]
    stacks = np.exp(fit.load_stacks(instances_path(MACRO, TT), TEMP))
    hand += row["stacked"] * math.exp(np.mean(np.log(stacks)) + np.var(np.log(stacks), ddof=1) / 2)
    assert terminals == {"BL0": 128, "BR0": 128, "BL1": 388}[port]
    assert row["stacked"] == 2
    assert row["exact_mean_a"] == pytest.approx(hand, rel=1e-6, abs=0)
    fenton_wilkinson = [m for m in row["methods"] if m["method"] == "Fenton-Wilkinson"][0]
    assert fenton_wilkinson["mean"] == pytest.approx(hand, rel=1e-6, abs=0)


def test_tail_quantiles_lie_in_their_intervals(predictions):
    for row in predictions:
        for figure in row["tail"]:
            if row["terms"]:
                assert figure["low"] < figure["current"] < figure["high"], row["bitline"]
            else:
                assert figure["low"] == figure["current"] == figure["high"] == row["floor_a"]


def test_report_states_each_method_error():
    path = predict.predict_folder(MACRO, TT) / "report.txt"
    text = path.read_text()
    section = text.split("METHODS AGAINST PLAIN MONTE CARLO")[1].splitlines()[2:]
    stated = {}
    for line in section:
        words = line.split()
        if len(words) >= 8 and words[2] == "0":
            stated[" ".join(words[3:-4])] = words[-4:]
    errors = predict.approximation_errors(128, 0.9, 0.0)
    assert set(stated) == set(errors)
    for method, figures in errors.items():
        keys = ("mean", "sigma", predict.BODY[0], predict.BODY[1])
        expected = [f"{figures[key]:+.2f}" if key in figures else "-" for key in keys]
        assert stated[method] == expected, method
    # FW matches the first two moments, and the naive mean drops exp(sigma^2 / 2) (1 - 1/n).
    assert abs(errors["Fenton-Wilkinson"]["mean"]) < 0.5
    assert errors["naive"]["mean"] == pytest.approx(100 * (math.exp(-0.405 * 127 / 128) - 1),
                                                    abs=0.5)


def test_junction_of_an_unfitted_size_fails(built_models):
    extraction = Extraction.load(extract_path(MACRO))
    terminals = json.loads(json.dumps(extraction.terminals))
    terminals["BL1"]["junction-only"] = 260
    changed = dataclasses.replace(extraction, terminals=terminals)
    path = instances_path(MACRO, TT)
    with pytest.raises(predict.PredictError, match="junction"):
        predict.bitlines(changed, TT, built_models,
                         lambda role, temp: fit.load_instances(path, role, temp),
                         lambda temp: fit.load_stacks(path, temp))


def test_floor_counts_both_ends_of_a_device_on_the_bitline(built_models, tmp_path):
    # A dummy of the bitline dummy's size with both ends on BR1 adds two junctions and no
    # channel, beside the three access devices and two bitline dummies of the column. One of
    # the access devices is the dummy cell's stack, whose junction is in its own current.
    text = open(CASE).read().replace("X10 GND GND BR1 GND", "X10 BR1 GND BR1 GND")
    (tmp_path / "case.spice").write_text(text)
    extraction = netlist.extract(tmp_path / "case.spice", "small_macro")
    path = instances_path(MACRO, TT)
    lines = predict.bitlines(extraction, TT, built_models,
                             lambda role, temp: fit.load_instances(path, role, temp),
                             lambda temp: fit.load_stacks(path, temp))
    line, = [line for line in lines if (line.port, line.temp) == ("BR1", TEMP)]
    junction = {role: fit.find_model(built_models, role, TEMP).stats["junction_vdd_a"]
                for role in ("access", "bitline dummy")}
    assert line.terminals == 6
    assert line.floor == pytest.approx(2 * junction["access"] + 4 * junction["bitline dummy"],
                                       rel=1e-9, abs=0)
    assert [(p.role, p.count) for p in line.populations] == [("bitline dummy", 2),
                                                              (predict.STACK, 1)]


def test_missing_fit_fails(monkeypatch, tmp_path):
    extraction = Extraction.load(extract_path(MACRO))
    models = models_path(MACRO, TT)
    monkeypatch.setattr(config, "BUILD", tmp_path)
    with pytest.raises(fit.FitError, match="fitted models"):
        predict.predict_step(extraction, TT, "test")
    models_path(MACRO, TT).parent.mkdir(parents=True)
    shutil.copy(models, models_path(MACRO, TT))
    assert not instances_path(MACRO, TT).exists()
    with pytest.raises(fit.FitError, match="fitted instances"):
        predict.predict_step(extraction, TT, "test")


def test_garbled_instances_fail(tmp_path):
    path = tmp_path / "instances.npz"
    path.write_bytes(b"not an archive")
    with pytest.raises(fit.FitError, match="fitted instances"):
        fit.load_instances(path, "access", 25)


def test_correlation_of_a_section_with_process_variation_fails():
    corner = config.Corner("mc", "mc", "tt", 1.8, (25,))
    with pytest.raises(predict.PredictError, match="not estimated"):
        predict.correlation(corner)
