import pytest

from whetleak import cli, config, sweep
from whetleak.netlist import p_channel

from conftest import MACRO, TT


@pytest.mark.parametrize("bench", ["device", "slice"])
def test_bench_outside_signoff_fails(monkeypatch, capsys, bench):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["bench", bench, "--macro", MACRO]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["device", "slice"])
def test_bench_at_an_unfitted_temperature_fails(monkeypatch, tmp_path, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert cli.main(["bench", bench, "--macro", MACRO]) == 1
    assert "not fitted at 27 C" in capsys.readouterr().err


def test_bench_without_a_fit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(config, "BUILD", tmp_path / "build")
    netlist_path = tmp_path / "cells.spice"
    netlist_path.write_text(f'.include "{config.macro_netlist(MACRO)}"\n')
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "1", "SIGNOFF_NETLIST": netlist_path,
                        "SIGNOFF_HEADER": tmp_path / "header.spice"}.items():
        monkeypatch.setenv(name, str(value))
    assert cli.main(["bench", "device", "--macro", MACRO]) == 1
    assert "cannot read the fitted models" in capsys.readouterr().err


def test_collect_refuses_a_missing_or_reversed_current(extraction):
    layout = sweep.layout_for(extraction, TT, temps=(25,), instances=1, stacks=0)
    figures = {}
    for role, name, *_ in layout.devices():
        for terminal in ("id", "is"):
            for kind, rows, points in (("g", 7, 21), ("c", 6, 20)):
                for j in range(rows):
                    figures[f"{terminal}_{name}_t25_{kind}{j}"] = sweep.np.full(points, 1e-12)
        figures[f"vtcc_{name}_t25"] = sweep.np.array([0.6])
    with pytest.raises(sweep.spice.SpiceError, match="wrong sign"):
        sweep.collect(figures, layout, "case")  # the pull-up's currents must be negative
    for role, name, model, *_ in layout.devices():
        if p_channel(model):
            for key in [key for key in figures if key.startswith(("id_" + name, "is_" + name))]:
                figures[key] = -figures[key]
    sweep.collect(figures, layout, "case")
    del figures["vtcc_access0_t25"]
    with pytest.raises(sweep.spice.SpiceError, match="vtcc_access0_t25 is missing"):
        sweep.collect(figures, layout, "case")
