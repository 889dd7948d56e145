import json
import re

import numpy as np
import pytest

from whetleak import cards, cli, column, config, findings, fit, netlist, predict, sweep
from whetleak.netlist import Extraction
from whetleak.steps import extract_path, instances_path, models_path

from conftest import MACRO, TT
from test_fit import GEOMETRY, TEMP, VDD, synthetic

INSTANCES = 4  # per synthetic sweep result
ONLY_25 = config.Corner("tt", TT.section, TT.process, VDD, (TEMP,))


# COUNTS
LIMITS = [  # command, argument, just inside, just outside, allowed range
    ("fit", "--samples", 50, 49, "50 to 200"),
    ("fit", "--samples", 200, 201, "50 to 200"),
    ("sweep", "--samples", 50, 49, "50 to 200"),
    ("sweep", "--samples", 200, 201, "50 to 200"),
    ("fit", "--holdout", 1, 0, "1 or more"),
    ("sweep", "--holdout", 1, 0, "1 or more"),
    ("slice", "--samples", 10, 9, "10 or more"),
    ("slice", "--reads", 10, 9, "10 or more"),
    ("findings", "--samples", 10, 9, "10 or more"),
    ("findings", "--reads", 10, 9, "10 or more"),
    ("macro", "--cells", 2, 1, "2 or more"),
    ("macro", "--samples", 2, 1, "2 or more"),
    ("macro", "--slices", 10, 9, "10 or more"),
    ("macro", "--reads", 10, 9, "10 or more"),
] + [(command, "--jobs", 1, 0, "1 or more")
     for command in ("sweep", "predict", "slice", "findings", "equivalence", "macro", "run")]


@pytest.mark.parametrize("command, argument, inside, outside, allowed", LIMITS)
def test_count_inside(command, argument, inside, outside, allowed):
    args = cli.build_parser().parse_args([command, argument, str(inside)])
    assert getattr(args, argument.removeprefix("--")) == inside


@pytest.mark.parametrize("command, argument, inside, outside, allowed", LIMITS)
def test_count_outside(monkeypatch, capsys, command, argument, inside, outside, allowed):
    monkeypatch.setattr(cli, "timed", lambda *args: pytest.fail("a step ran"))
    with pytest.raises(SystemExit) as stop:
        cli.main([command, argument, str(outside)])
    assert stop.value.code == 2
    assert (f"argument {argument}: {outside} is outside the allowed range, {allowed}"
            in capsys.readouterr().err)


def test_macro_slice_counts_go_together(monkeypatch, capsys):
    monkeypatch.setattr(cli, "timed", lambda *args: pytest.fail("a step ran"))
    monkeypatch.setattr(cli.netlist.Extraction, "load", lambda path: None)
    with pytest.raises(SystemExit) as stop:
        cli.main(["macro", "--slices", "50"])
    assert stop.value.code == 2
    assert "--slices and --reads go together" in capsys.readouterr().err


def test_count_not_a_number(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["fit", "--holdout", "2.5"])
    assert stop.value.code == 2
    assert "argument --holdout: '2.5' is not a whole number" in capsys.readouterr().err


def test_short_of_specification():
    assert config.short_of_specification({"cell_standby": 10}) == ""
    assert "9 cell_standby samples" in config.short_of_specification({"cell_standby": 9})
    assert config.short_of_specification({"fit": 50, "holdout": 20}) == ""
    assert config.short_of_specification({"slice": 50, "cell_read": 200}) == ""
    short = config.short_of_specification({"fit": 50, "holdout": 19})
    assert short.startswith("reports/ left alone") and "19 holdout samples" in short
    short = config.short_of_specification({"slice": 49, "cell_read": 50})
    assert "49 slice samples" in short and "cell_read" not in short


# SYNTHETIC BUILD
def small_extraction():
    ports = ("BL0", "BR0")
    return Extraction(macro=MACRO, netlist="none.spice", instances=0, devices=0,
                      array_instances=0, geometry={"access": list(GEOMETRY)}, cells={},
                      column_cells={}, bitlines={port: dict.fromkeys(netlist.ROLES, 0)
                                                 for port in ports},
                      terminals={port: {} for port in ports}, stacked=dict.fromkeys(ports, 0),
                      data_columns=1, other_columns=[])


def save_result(path, seed, drop=None):
    """A sweep result of synthetic devices that follow the law, less the array drop."""
    population, _, _ = synthetic(count=INSTANCES, seed=seed)
    arrays = {key: getattr(population, key)[None] for key in ("is_g", "id_g", "is_c", "vtcc")}
    arrays.pop(drop, None)
    layout = sweep.Layout((("access", *GEOMETRY),), INSTANCES, (TEMP,), VDD)
    sweep.save(path, {"access": arrays}, layout, f"synthetic seed {seed}")


@pytest.fixture
def build(monkeypatch, tmp_path):
    """build/ and reports/ in tmp_path, with the CI sample's count of synthetic sweep results
    at 25 C alone."""
    monkeypatch.setattr(config, "BUILD", tmp_path / "build")
    monkeypatch.setattr(config, "REPORTS", tmp_path / "reports")
    monkeypatch.setitem(config.CORNERS, "tt", ONLY_25)
    small_extraction().save(extract_path(MACRO))
    counts = {"fit": config.CI_FIT_SAMPLES, "holdout": config.CI_HOLDOUT_SAMPLES}
    for kind, count in counts.items():
        for seed, path in sweep.sample_paths(MACRO, ONLY_25, kind, count):
            save_result(path, seed)
    return tmp_path


# DAMAGED SWEEP RESULTS
def test_truncated_sweep_result(tmp_path):
    path = tmp_path / "fit_1001.npz"
    save_result(path, 1001)
    path.write_bytes(path.read_bytes()[:1000])
    with pytest.raises(fit.FitError, match=re.escape(f"sweep result {path} cannot be read")):
        fit.read_samples([(1001, path)])


@pytest.mark.parametrize("array", ["is_g", "vtcc"])
def test_sweep_result_without_array(tmp_path, array):
    path = tmp_path / "fit_1001.npz"
    save_result(path, 1001, drop=array)
    samples = fit.read_samples([(1001, path)])
    with pytest.raises(fit.FitError, match=re.escape(f"sweep result {path} lacks access|{array}")):
        fit.population(samples, "access", TEMP, GEOMETRY)


def test_fit_names_truncated_result(build, capsys):
    (_, path), = sweep.sample_paths(MACRO, ONLY_25, "fit", 1)
    path.write_bytes(path.read_bytes()[:1000])
    assert cli.main(["fit"]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and "Traceback" not in error


def test_fit_names_result_without_array(build, capsys):
    seed, path = sweep.sample_paths(MACRO, ONLY_25, "holdout", 7)[-1]
    save_result(path, seed, drop="is_g")
    assert cli.main(["fit"]) == 1
    error = capsys.readouterr().err
    assert f"{path} lacks access|is_g" in error and "Traceback" not in error


# REPORTS
def test_short_holdout_leaves_reports(build, capsys):
    assert cli.main(["fit", "--holdout", "19"]) == 0
    assert not (build / "reports").exists()
    assert (build / "build" / "fit" / MACRO / "tt" / "report.txt").is_file()
    assert "reports/ left alone, because 19 holdout samples" in capsys.readouterr().err


def test_specified_holdout_writes_reports(build, capsys):
    assert cli.main(["fit", "--holdout", "20"]) == 0
    assert (build / "reports" / f"fit_{MACRO}_tt.txt").is_file()
    assert "reports/ left alone" not in capsys.readouterr().err


# DAMAGED FIT, PREDICTION AND EXTRACTION
def test_truncated_instances(build):
    path = instances_path(MACRO, ONLY_25)
    fit.save_instances(path, {("access", TEMP): fit.Instances(np.ones(4), np.ones(4))})
    path.write_bytes(path.read_bytes()[:100])
    with pytest.raises(fit.FitError, match=re.escape(f"from {path}: ")):
        fit.load_instances(path, "access", TEMP)


def test_models_without_role(build):
    path = models_path(MACRO, ONLY_25)
    path.parent.mkdir(parents=True)
    path.write_text("[]\n")
    with pytest.raises(fit.FitError, match=re.escape(f"{path} has no model of access at 25 C")):
        predict.read_models(small_extraction(), ONLY_25)


def test_extraction_without_terminals(build, capsys):
    path = extract_path(MACRO)
    stored = json.loads(path.read_text())
    del stored["terminals"]["BR0"]
    path.write_text(json.dumps(stored))
    assert cli.main(["predict"]) == 1
    assert f"extraction {path} lacks the terminals of BR0" in capsys.readouterr().err


def test_predictions_without_figure(build):
    path = predict.predict_folder(MACRO, ONLY_25) / "predictions.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps([{"bitline": "BL0", "temp": TEMP, "terms": [], "methods": [],
                                 "tail": []}]))
    line = predict.Bitline("BL0", TEMP, 0, 0, 0, 0, 0.0, [])
    with pytest.raises(findings.FindingsError, match="BL0 at 25 C lacks a figure"):
        findings.stored_predictions(MACRO, ONLY_25, [line])


# SLICE SAMPLES
def test_no_slice_samples():
    layout = column.Slice(column.Column(MACRO, "cell", 2, (), ("q", "qb"), ""), (TEMP,), VDD)
    held = {"stored": np.zeros((1, 2)), "other": np.full((1, 2), VDD),
            "read_stored": np.zeros((1, 2, 2))}
    runs = [("nominal", "nominal", {"stored": np.zeros((1, 2, 2)),
                                    "other": np.full((1, 2, 2), VDD)}),
            ("nominal read", "nominal read", held)]
    with pytest.raises(column.SliceError, match="there are no slice samples"):
        column.outcome(layout, runs, {})


def test_findings_without_slice_samples():
    with pytest.raises(findings.FindingsError, match="no slice samples"):
        findings.stored_outcome(small_extraction(), TT, 0, config.CI_READ_SAMPLES)


@pytest.fixture
def first_slice(monkeypatch, tmp_path):
    """The first task of findings' slice results, with build/ in tmp_path."""
    extraction = Extraction.load(extract_path(MACRO))
    monkeypatch.setattr(config, "BUILD", tmp_path)
    found = column.column_for(extraction, extraction.netlist)
    kind, layout, models, title, _, output, gmin = column.tasks_for(found, TT, 1, 1)[0]
    return extraction, output, cards.keyed(column.deck_for(kind, layout, models, title, gmin)[0])


def test_slice_result_without_array(first_slice):
    extraction, output, text = first_slice
    column.save(output, {"stored": np.zeros(1), "other": np.zeros(1)}, text)
    with pytest.raises(findings.FindingsError, match=re.escape(f"{output} lacks currents, reads")):
        findings.stored_outcome(extraction, TT, 1, 1)


def test_truncated_slice_result(first_slice):
    extraction, output, text = first_slice
    column.save(output, {"currents": np.zeros(5000)}, text)
    output.write_bytes(output.read_bytes()[:1000])
    with pytest.raises(findings.FindingsError, match=re.escape(f"cannot read {output}: damaged archive")):
        findings.stored_outcome(extraction, TT, 1, 1)


@pytest.mark.parametrize("ci, order", [
    (True, ["extract", "equivalence", "sweep", "fit", "predict", "slice", "macro", "findings"]),
    (False, ["extract", "equivalence", "sweep", "fit", "predict", "slice", "macro", "findings",
             "pins", "liberty"])])
def test_run_takes_the_macro_step_before_the_findings(monkeypatch, ci, order):
    labels = []
    monkeypatch.setattr(cli, "timed", lambda label, *args: labels.append(label))
    assert cli.main(["run"] + (["--ci"] if ci else [])) == 0
    assert labels == order
