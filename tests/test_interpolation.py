import numpy as np
import pytest

from whetleak import config, fit


def test_monotone_cubic_by_hand():
    # Table (0, 0), (1, 1), (2, 3): interior slope 4/3, end slopes 1/2 and 5/2.
    points, values = [0.0, 1.0, 2.0], [0.0, 1.0, 3.0]
    assert fit.monotone_cubic([0.0, 1.0, 2.0], points, values) == pytest.approx(values, abs=1e-12)
    assert fit.monotone_cubic(0.5, points, values) == pytest.approx(0.0625 + 0.5 - 1 / 6, abs=1e-12)
    assert fit.monotone_cubic(1.5, points, values) == pytest.approx(0.5 + 1 / 6 + 1.5 - 0.3125,
                                                                    abs=1e-12)


def test_monotone_cubic_keeps_a_straight_line_on_an_uneven_grid():
    points = np.array(config.VDS_POINTS)
    values = 0.04 * points - 0.004
    inside = np.array([0.075, 0.325, 1.575])  # first, middle and last interval
    assert fit.monotone_cubic(inside, points, values) == pytest.approx(0.04 * inside - 0.004,
                                                                       abs=1e-12)


def test_monotone_cubic_stays_monotone_between_points():
    points = np.array(config.VDS_POINTS)
    values = np.array([-5.0, 0.0, 6.6, 19.0, 38.9, 57.6, 75.5]) * 1e-3
    x = np.linspace(points[0], points[-1], 2001)
    assert np.all(np.diff(fit.monotone_cubic(x, points, values)) >= 0)


def test_monotone_cubic_refuses_points_off_the_grid():
    with pytest.raises(fit.FitError):
        fit.monotone_cubic(1.81, config.VDS_POINTS, np.arange(7.0))
    with pytest.raises(fit.FitError):
        fit.monotone_cubic(0.04, config.VDS_POINTS, np.arange(7.0))


def test_channel_law_off_the_grid_in_both_axes():
    vds = config.vds_grid(1.8)
    dibl = 0.042 * (vds - 0.1)  # straight, so the cubic is exact and the hand value is simple
    model = fit.Model("access", 25.0, ["nfet", 0.21, 0.15], 1.8, np.log(2e-6), dibl.tolist(),
                      [1e-14] * 7, [0.0] * 7)
    thermal = config.thermal_voltage(25.0)
    for vgs, drain in [(0.0125, 0.075), (0.3375, 0.675), (0.4875, 1.575)]:
        hand = 0.21 * 2e-6 * (1 - np.exp(-drain / thermal)) * np.exp(
            (vgs + 0.042 * (drain - 0.1) - 0.65) / 0.0365)
        assert model.channel(vgs, drain, 0.65, 0.0365) == pytest.approx(hand, rel=1e-12, abs=0)


def test_floor_in_the_last_interval():
    vds = config.vds_grid(1.8)
    junction = (1e-14 + 1e-16 * np.arange(7)).tolist()
    substrate = (1e-5 * np.arange(1, 8)).tolist()
    model = fit.Model("access", 25.0, ["nfet", 0.21, 0.15], 1.8, 0.0, [0.0] * 7, junction, substrate)
    # Halfway between 1.35 and 1.8 V: junction 1.055e-14, share 6.5e-5 of 1 nA.
    assert model.floor(1.575, 1e-9) == pytest.approx(1.055e-14 + 6.5e-14, rel=1e-12, abs=0)
    assert vds[-1] == 1.8
