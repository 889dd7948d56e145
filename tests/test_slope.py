import numpy as np
import pytest

from whetleak import config, fit, spice, sweep

from conftest import MACRO, TT

TEMP = 25.0
SEED = config.FIT_SEED + 1


def test_fitted_m_matches_two_point_slope(extraction, tmp_path):
    # Sample 1001 as `whetleak run --ci` swept it into build/, fitted alone here.
    (_, path), = sweep.sample_paths(MACRO, TT, "fit", 1)
    if not path.exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    population = fit.population(fit.read_samples([(SEED, path)]), "access", TEMP,
                                extraction.geometry["access"])
    _, instances = fit.fit_population(population)
    thermal = config.thermal_voltage(TEMP)
    fitted = instances.b / thermal

    # TWO DIRECT RUNS
    layout = sweep.layout_for(extraction, TT, temps=(TEMP,))
    models = sweep.kit_models(TT, SEED)
    title = (extraction.macro, TT.name, f"slope test seed {SEED}")
    points = [(TEMP, 0.05, TT.vdd), (TEMP, 0.15, TT.vdd)]
    figures = spice.run(sweep.point_deck(layout, models, title, points), tmp_path / "points")
    source = sweep.collect_points(figures, layout, len(points), "slope points")["access"]["is"]
    two_point = (0.15 - 0.05) / (thermal * np.log(source[1] / source[0]))

    error = np.abs(fitted / two_point - 1)
    assert error.max() <= 0.05, (
        f"fitted m differs from the two-point slope by {100 * error.max():.1f}% "
        f"(fitted {fitted[error.argmax()]:.3f}, two-point {two_point[error.argmax()]:.3f})")
