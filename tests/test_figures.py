import re

import numpy as np
import pytest

from whetleak import config, fit, spice, sweep
from whetleak.steps import extract_path
from whetleak.netlist import Extraction

from conftest import MACRO, TT

TEMP = 25
SEED = config.FIT_SEED + 1
DEVICES = config.pdk_root() / config.KIT / "libs.ref" / "sky130_fd_pr" / "spice"


def kit_parameter(path, name):
    match = re.search(rf"{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert match, f"{path} has no {name}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def sample():
    """Sample 1001 of the CI fit, as swept into build/."""
    (_, path), = sweep.sample_paths(MACRO, TT, "fit", 1)
    if not path.exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    return fit.read_samples([(SEED, path)])


def test_vt_sigma_against_the_kit_pelgrom_slope(built_models):
    slope = kit_parameter(DEVICES / "sky130_fd_pr__special_nfet_latch__mismatch.corner.spice",
                          "sky130_fd_pr__special_nfet_latch__vth0_slope")
    assert slope == pytest.approx(0.005289)
    model = fit.find_model(built_models, "access", TEMP)
    _, width, length = model.geometry
    pelgrom = slope / np.sqrt(width * length)  # 29.8 mV for 0.21 x 0.15
    assert model.stats["vt_sigma_v"] == pytest.approx(pelgrom, rel=0.20, abs=0)


def test_floor_is_the_bsim3_default_junction(built_models):
    # With no area or perimeter given, BSIM3 takes 1e-14 A as the junction's saturation current.
    for model in built_models:
        assert model.stats["junction_vdd_a"] == pytest.approx(1e-14, rel=0.01, abs=0)


@pytest.mark.parametrize("role", ["access", "bitline dummy"])
def test_substrate_share_against_bsim3(built_models, role):
    # Isub / Ids = alpha0 / L (Vds - Vdsat) exp(-beta0 / (Vds - Vdsat)), Vdsat near 2 vT off.
    model = fit.find_model(built_models, role, TEMP)
    card = DEVICES / "sky130_fd_pr__special_nfet_latch.pm3.spice"
    alpha0, beta0 = kit_parameter(card, "alpha0"), kit_parameter(card, "beta0")
    drop = TT.vdd - 2 * config.thermal_voltage(TEMP)
    hand = alpha0 / (model.geometry[2] * 1e-6) * drop * np.exp(-beta0 / drop)
    assert model.stats["substrate_vdd"] == pytest.approx(hand, rel=0.10, abs=0)


def test_one_cell_at_the_leakage_bias_against_a_direct_run(built_models, sample, tmp_path):
    extraction = Extraction.load(extract_path(MACRO))
    layout = sweep.layout_for(extraction, TT, temps=(TEMP,))
    points = [(TEMP, 0.0, TT.vdd)]
    figures = spice.run(sweep.point_deck(layout, sweep.kit_models(TT, SEED), (MACRO, "tt", "bias"),
                                         points), tmp_path)
    direct = sweep.collect_points(figures, layout, 1, "leakage bias")
    for role, geometry in extraction.geometry.items():
        model = fit.find_model(built_models, role, TEMP)
        population = fit.population(sample, role, TEMP, geometry)
        instances = fit.fit_instances(population, model)
        channel = model.channel(0.0, TT.vdd, instances.vt[0], instances.b[0])
        drain = channel + model.floor(TT.vdd, channel)
        assert channel == pytest.approx(direct[role]["is"][0, 0], rel=0.05, abs=0), role
        assert drain == pytest.approx(direct[role]["id"][0, 0], rel=0.05, abs=0), role


def test_constant_current_threshold_against_a_direct_run(sample, tmp_path):
    extraction = Extraction.load(extract_path(MACRO))
    layout = sweep.layout_for(extraction, TT, temps=(TEMP,))
    vtcc = sample[0][1]["access"]["vtcc"][sample[0][2].index(TEMP), 0]
    figures = spice.run(sweep.point_deck(layout, sweep.kit_models(TT, SEED), (MACRO, "tt", "vtcc"),
                                         [(TEMP, vtcc, config.VDS_REF)]), tmp_path)
    drain = sweep.collect_points(figures, layout, 1, "vtcc")["access"]["id"][0, 0]
    assert drain == pytest.approx(config.ICC_PER_SQUARE * 0.21 / 0.15, rel=0.01, abs=0)


def test_off_current_spread_and_vds_term_by_hand(built_models):
    extraction = Extraction.load(extract_path(MACRO))
    samples = fit.read_samples(sweep.sample_paths(MACRO, TT, "fit", config.CI_FIT_SAMPLES))
    thermal = config.thermal_voltage(TEMP)
    for role, geometry in extraction.geometry.items():
        model = fit.find_model(built_models, role, TEMP)
        population = fit.population(samples, role, TEMP, geometry)
        grid = list(population.vds_grid)
        top, reference = population.vdd_column, population.reference_column
        assert (grid[top], grid[reference]) == (TT.vdd, config.VDS_REF)
        off = population.is_g[:, top, 0]
        assert np.exp(model.stats["off_ln_mean"]) == pytest.approx(np.median(off), rel=0.10,
                                                                   abs=0), role
        assert model.stats["off_ln_sigma"] == pytest.approx(np.std(np.log(off), ddof=1),
                                                            rel=0.05, abs=0), role
        instances = fit.fit_instances(population, model)
        ideal = np.log((1 - np.exp(-TT.vdd / thermal)) / (1 - np.exp(-config.VDS_REF / thermal)))
        shift = instances.b * (np.log(off / population.is_g[:, reference, 0]) - ideal)
        assert model.stats["dibl_vdd_v"] == pytest.approx(np.median(shift), rel=0.10, abs=0), role
