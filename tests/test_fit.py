import numpy as np
import pytest

from whetleak import config, fit

TEMP = 25.0
VDD = 1.8
GEOMETRY = ("sky130_fd_pr__special_nfet_latch", 0.21, 0.15)
LN_I0 = np.log(1.9e-6)
KNEE = 0.3  # the synthetic devices leave weak inversion here


def dibl_of(vds):
    return 0.043 * (vds - config.VDS_REF)


def law(vgs, vds, vt, b):
    thermal = config.thermal_voltage(TEMP)
    return GEOMETRY[1] * np.exp(LN_I0 + np.log1p(-np.exp(-vds / thermal))
                                + (vgs + dibl_of(vds) - vt) / b)


def synthetic(count=40, seed=7, junction=1e-14, share=2e-3):
    """Devices that follow the law exactly up to the knee and rise half as fast above it."""
    rng = np.random.default_rng(seed)
    thermal = config.thermal_voltage(TEMP)
    vt = 0.66 + 0.034 * rng.standard_normal(count)
    b = thermal * (1.41 + 0.014 * rng.standard_normal(count))
    grid, check = config.vds_grid(VDD), config.vds_check(VDD)

    def currents(vgs, vds):
        below = law(np.minimum(vgs, KNEE)[None, None, :], vds[None, :, None],
                    vt[:, None, None], b[:, None, None])
        return below * np.exp(np.maximum(vgs - KNEE, 0)[None, None, :] / (2 * b[:, None, None]))

    is_g = currents(config.VGS_GRID, grid)
    is_c = currents(config.VGS_CHECK, check)
    substrate = share * (grid >= VDD)
    id_g = is_g + junction + substrate[None, :, None] * is_g
    pop = fit.Population("access", TEMP, GEOMETRY, VDD, is_g, id_g, is_c, vt.copy(),
                         np.full(count, 1001))
    return pop, vt, b


def test_fit_recovers_the_law():
    pop, vt, b = synthetic()
    model, instances = fit.fit_population(pop)
    assert model.ln_i0 == pytest.approx(LN_I0, abs=1e-6)
    assert model.dibl == pytest.approx(dibl_of(config.vds_grid(VDD)), abs=1e-6)
    assert instances.b == pytest.approx(b, rel=1e-6, abs=0)
    assert instances.vt == pytest.approx(vt, abs=1e-6)
    assert model.junction[-1] == pytest.approx(1e-14, rel=1e-6, abs=0)
    assert model.substrate[-1] == pytest.approx(2e-3, rel=1e-4, abs=0)
    figures = fit.evaluate(model, pop, instances)
    assert figures.fit_error_ratio < 1e-4 and figures.leak_bias_error_pct < 1e-3


def test_held_terms_give_the_same_instances():
    pop, vt, b = synthetic()
    model, _ = fit.fit_population(pop)
    other, vt_other, b_other = synthetic(seed=8)
    instances = fit.fit_instances(other, model)
    assert instances.vt == pytest.approx(vt_other, abs=1e-6)
    assert instances.b == pytest.approx(b_other, rel=1e-6, abs=0)


def test_figures_by_hand():
    pop, _, _ = synthetic()
    model, instances = fit.fit_population(pop)
    # One check point read 3% high, at a current above 20 pA: error -2.913%, ratio 0.583.
    ends = fit.window_ends(pop.is_g)
    c = len(pop.vds_check) - 1
    k = int(min(ends[5, c], ends[5, c + 1])) - 1
    assert pop.is_c[5, c, k] > 20e-12
    pop.is_c[5, c, k] *= 1.03
    # One device's floor at the leakage bias read 4% high: error 1 - 1/1.04 = 3.846%.
    top = len(pop.vds_grid) - 1
    floor = pop.id_g[9, top, 0] - pop.is_g[9, top, 0]
    pop.id_g[9, top, 0] += 0.04 * floor
    figures = fit.evaluate(model, pop, instances)
    assert figures.worst_error_pct == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-4, abs=0)
    assert figures.fit_error_ratio == pytest.approx((1 - 1 / 1.03) / 0.05, rel=1e-4, abs=0)
    assert figures.own_error_ratio == pytest.approx((1 - 1 / 1.03) / 0.05, rel=1e-4, abs=0)
    assert figures.leak_floor_pct == pytest.approx(100 * (1 - 1 / 1.04), rel=1e-4, abs=0)
    assert figures.leak_channel_pct < 1e-3


def slopes_to_current(factors):
    """Currents on the Vgs grid whose interval slopes are the given multiples of the first."""
    steps = 0.025 / (0.036 * np.asarray(factors))
    return 1e-15 * np.exp(np.concatenate([[0], np.cumsum(steps)]))[None, None, :]


@pytest.mark.parametrize("factor, end", [(1.019, 6), (1.021, 5), (0.981, 6), (0.979, 5)])
def test_window_just_inside_and_past_two_percent(factor, end):
    factors = np.ones(len(config.VGS_GRID) - 1)
    factors[5] = factor
    factors[6:] = 1.5
    assert fit.window_ends(slopes_to_current(factors))[0, 0] == end


def test_too_narrow_a_window_fails():
    factors = np.ones(len(config.VGS_GRID) - 1)
    factors[1:] = 1.5
    with pytest.raises(fit.FitError, match="fewer than"):
        fit.window_ends(slopes_to_current(factors))


def test_shared_terms_need_the_same_device():
    pop, _, _ = synthetic()
    model, _ = fit.fit_population(pop)
    pop.geometry = ("sky130_fd_pr__special_nfet_latch", 0.21, 0.08)
    with pytest.raises(fit.FitError, match="shared terms"):
        fit.fit_instances(pop, model)
