import numpy as np
import pytest

from whetleak import fit


def ratio(fitted, direct):
    return float(fit.check_ratio(fitted, direct))


def test_five_percent_above_20pA():
    direct = 100e-12
    assert ratio(direct * 1.0499, direct) < 1 < ratio(direct * 1.0501, direct)
    assert ratio(direct * 0.9501, direct) < 1 < ratio(direct * 0.9499, direct)


def test_one_pA_below_20pA():
    direct = 5e-12
    assert ratio(direct + 0.999e-12, direct) < 1 < ratio(direct + 1.001e-12, direct)
    assert ratio(direct - 0.999e-12, direct) < 1 < ratio(direct - 1.001e-12, direct)


def test_both_sides_of_20pA():
    # Just above 20 pA, 5% of the current allows more than 1 pA; just below, 1 pA holds.
    above = 20.4e-12
    assert ratio(above + 1.015e-12, above) < 1 < ratio(above + 1.025e-12, above)
    below = 19.6e-12
    assert ratio(below + 0.995e-12, below) < 1 < ratio(below + 1.005e-12, below)


def test_worst_in_both_orders():
    assert fit.worst([0.3, 0.9]) == (0.9, 1)
    assert fit.worst([0.9, 0.3]) == (0.9, 0)
    assert fit.worst(np.array([[0.1, 0.7], [0.2, 0.4]]))[0] == 0.7


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(fit.FitError):
        fit.worst([])
    with pytest.raises(fit.FitError):
        fit.worst([0.2, np.nan])


def test_own_check_takes_five_percent_down_to_2fA():
    direct = 10e-15
    own = fit.OWN_ALLOWANCE
    assert float(fit.check_ratio(direct + 1.999e-15, direct, own)) < 1
    assert float(fit.check_ratio(direct + 2.001e-15, direct, own)) > 1
    direct = 100e-15  # 5% is 5 fA here
    assert float(fit.check_ratio(direct * 1.0499, direct, own)) < 1
    assert float(fit.check_ratio(direct * 1.0501, direct, own)) > 1


def figures(ratio_value, channel, floor, own=0.0):
    return fit.Figures(ratio_value, own, 0.0, channel, floor, 1, np.zeros(1))


def test_misses_just_past_each_bound():
    bounds = {"fit_error_ratio": 1.0, "leak_bias_error_pct": 5.0} | fit.OWN_BOUNDS
    assert fit.misses(figures(0.9999, 4.999, 4.999, 0.9999), bounds) == []
    assert len(fit.misses(figures(1.0001, 1.0, 1.0), bounds)) == 1
    assert len(fit.misses(figures(0.5, 5.001, 1.0), bounds)) == 1
    assert len(fit.misses(figures(0.5, 1.0, 5.001), bounds)) == 1
    assert len(fit.misses(figures(0.5, 1.0, 1.0, 1.0001), bounds)) == 1
    assert len(fit.misses(figures(np.nan, 1.0, 1.0), bounds)) == 1


def test_bounds_come_from_the_locked_limits():
    assert fit.limits() == {"fit_error_ratio": 1.0, "leak_bias_error_pct": 5.0}


@pytest.mark.parametrize("text", ["kind = [", "kind = 'models'\n", "[[spec]]\nfigure = 'device.fit_error_ratio'\nmax = 'one'\n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(fit.FitError):
        fit.limits(tmp_path / "none.toml")
