import math
import re
from collections import Counter

import numpy as np
import pytest

from whetleak import bitlines, column, config, fit, macro, mismatch, standby
from whetleak.steps import instances_path

from conftest import MACRO, TT
from test_macro import _built_report, _cell_runs

LOW, HIGH, DUMMY, STACK = bitlines.LOW, bitlines.HIGH, bitlines.DUMMY, bitlines.STACK


# A SMALL FITTED POOL
def model(role="access", temp=25, junction=1e-14):
    grid = config.vds_grid(1.8)
    return fit.Model(role, temp, ["nfet", 0.21, 0.15], 1.8, math.log(1e-7),
                     list(0.04 * (grid - 0.1)), [junction] * len(grid), [2e-3] * len(grid))


def pool_of(sizes=(("access", 50), (DUMMY, 40), (STACK, 30)), volts=None, seed=3):
    """A pool whose every instance's current differs: each family's instances carry their
    own factor over a shape that rises with the voltage."""
    volts = bitlines.volts(1.8) if volts is None else volts
    generator = np.random.default_rng(seed)
    currents = {}
    sizes = dict(sizes)
    for family, roles in bitlines.FAMILIES:
        if family not in sizes:
            continue
        factors = np.exp(generator.normal(0, 0.8, sizes[family]))
        for role in roles:
            scale = -1 if role == HIGH else 1
            currents[(role, 0)] = scale * 1e-14 * factors[:, None] * (1 + volts)[None, :]
    return bitlines.Pool(currents, sizes, (25,))


MAKEUP = {"bl_0": Counter({LOW: 3, DUMMY: 2, STACK: 1}),
          "br_0": Counter({HIGH: 3, DUMMY: 2, STACK: 1}),
          "bl_1": Counter({LOW: 2, HIGH: 1, DUMMY: 2, STACK: 1})}


# THE COLUMN DRAW
def test_column_draw_reproduces_under_its_seed():
    sizes = pool_of().sizes
    first = bitlines.draw_columns(MAKEUP, sizes, 8801)
    again = bitlines.draw_columns(MAKEUP, sizes, 8801)
    other = bitlines.draw_columns(MAKEUP, sizes, 8802)
    for net in MAKEUP:
        for family in first[net]:
            assert np.array_equal(first[net][family], again[net][family])
    assert any(not np.array_equal(first[net]["access"], other[net]["access"]) for net in MAKEUP)


def test_two_bitlines_of_one_sample_get_different_draws():
    sizes = pool_of().sizes
    draws = bitlines.draw_columns(MAKEUP, sizes, 8801)
    assert not np.array_equal(draws["bl_0"]["access"], draws["br_0"]["access"])
    assert not np.array_equal(draws["bl_0"][DUMMY], draws["bl_1"][DUMMY])


def test_every_pattern_of_a_sample_draws_the_same_devices():
    # In another pattern the same access devices hold VDD inside; the draw does not move.
    sizes = pool_of().sizes
    other = {net: Counter({LOW: counts[HIGH], HIGH: counts[LOW], DUMMY: counts[DUMMY],
                           STACK: counts[STACK]}) for net, counts in MAKEUP.items()}
    first = bitlines.draw_columns(MAKEUP, sizes, 8801)
    second = bitlines.draw_columns(other, sizes, 8801)
    for net in MAKEUP:
        for family in first[net]:
            assert np.array_equal(first[net][family], second[net][family])


def test_drawn_table_by_hand():
    pool = pool_of()
    draws = bitlines.draw_columns(MAKEUP, pool.sizes, 8801)
    table = bitlines.drawn_table(MAKEUP["bl_1"], draws["bl_1"], pool, 0)
    access, dummy, stack = (draws["bl_1"][family] for family in ("access", DUMMY, STACK))
    by_hand = (sum(pool.currents[(LOW, 0)][k] for k in access[:2])
               + pool.currents[(HIGH, 0)][access[2]]
               + sum(pool.currents[(DUMMY, 0)][k] for k in dummy)
               + pool.currents[(STACK, 0)][stack[0]])
    assert np.allclose(table, by_hand, rtol=1e-12, atol=0)


def test_drawn_table_refuses_a_wrong_count_or_an_unknown_role():
    pool = pool_of()
    draws = bitlines.draw_columns(MAKEUP, pool.sizes, 8801)
    with pytest.raises(bitlines.TableError, match="devices"):
        bitlines.drawn_table(Counter({LOW: 4, DUMMY: 2, STACK: 1}), draws["bl_0"], pool, 0)
    with pytest.raises(bitlines.TableError, match="role"):
        bitlines.drawn_table(Counter({"pull-up": 1}), {"access": np.zeros(0, int)}, pool, 0)
    with pytest.raises(bitlines.TableError, match="no fitted instances"):
        bitlines.draw_columns({"bl_0": Counter({LOW: 1})}, {DUMMY: 3}, 8801)


# THE FITTED LAW ON THE TABLE'S VOLTAGES
def test_drain_shift_off_the_grid_in_the_last_interval_and_below():
    fitted = model()
    grid, shift = fitted.vds_grid, np.asarray(fitted.dibl)
    # D is linear in Vds here, so the monotone cubic reads it exactly between points.
    for vds in (0.3, 1.0, 1.79):
        assert float(bitlines.drain_shift(fitted, vds)) == pytest.approx(0.04 * (vds - 0.1),
                                                                           abs=1e-12)
    uneven = fit.Model("access", 25, ["nfet", 0.21, 0.15], 1.8, 0.0,
                       [-0.01, 0.0, 0.02, 0.05, 0.09, 0.11, 0.12], [0] * 7, [0] * 7)
    assert float(bitlines.drain_shift(uneven, 0.0)) == pytest.approx(-0.01 - 0.05 * 0.2,
                                                                      abs=1e-12)
    assert float(bitlines.drain_shift(uneven, 0.02)) == pytest.approx(-0.01 - 0.03 * 0.2,
                                                                       abs=1e-12)
    last = float(bitlines.drain_shift(uneven, 1.6))
    assert 0.11 < last < 0.12
    assert shift[0] == pytest.approx(float(bitlines.drain_shift(fitted, grid[0])))
    with pytest.raises(bitlines.TableError):
        bitlines.drain_shift(uneven, 1.85)


def test_junction_falls_to_zero_below_the_grid():
    fitted = model(junction=1e-14)
    thermal = config.thermal_voltage(25)
    assert float(bitlines.junction(fitted, 0.0)) == 0.0
    assert float(bitlines.junction(fitted, 0.05)) == pytest.approx(1e-14)
    by_hand = 1e-14 * (1 - math.exp(-0.02 / thermal)) / (1 - math.exp(-0.05 / thermal))
    assert float(bitlines.junction(fitted, 0.02)) == pytest.approx(by_hand, rel=1e-12)


def test_role_law_by_hand_for_each_side():
    fitted = model()
    instances = fit.Instances(np.array([0.45]), np.array([1.4 * config.thermal_voltage(25)]))
    thermal = config.thermal_voltage(25)
    volts = np.array([0.0, 0.9, 1.8])
    low = bitlines.role_currents(LOW, fitted, instances, volts, 1.8)[0]
    channel = 0.21 * 1e-7 * (1 - math.exp(-0.9 / thermal)) * math.exp(
        (0.04 * 0.8 - 0.45) / instances.b[0])
    assert low[1] == pytest.approx(channel * 1.002 + 1e-14, rel=1e-9)
    assert low[0] == 0.0
    high = bitlines.role_currents(HIGH, fitted, instances, volts, 1.8)[0]
    # With VDD inside, the bitline is the source: Vgs = -V, Vds = VDD - V.
    sourced = 0.21 * 1e-7 * (1 - math.exp(-0.9 / thermal)) * math.exp(
        (-0.9 + 0.04 * 0.8 - 0.45) / instances.b[0])
    assert high[1] == pytest.approx(1e-14 - sourced, rel=1e-9)
    assert high[2] == pytest.approx(1e-14, rel=1e-12)
    off = 0.21 * 1e-7 * (1 - math.exp(-1.8 / thermal)) * math.exp(
        (0.04 * 1.7 - 0.45) / instances.b[0])
    assert high[0] == pytest.approx(-off, rel=1e-9)


def test_pool_needs_the_same_instances_at_every_temperature():
    layout = bitlines.RoleLayout((("access, 0 V inside", "nfet", 0.21, 0.15),), (25, 100), 1.8)
    curves = {"currents": {LOW: np.ones((2, len(layout.volts)))}}
    models = [model(temp=25), model(temp=100)]
    sizes = {25: 5, 100: 4}

    def instances(role, temp):
        return fit.Instances(np.full(sizes[temp], 0.45), np.full(sizes[temp], 0.036))

    with pytest.raises(bitlines.TableError, match="same instance"):
        bitlines.pool_for(models, instances, None, curves, layout)


# SPREAD OVER SAMPLES
@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0, 10.0], [10.0, 2.0, 1.0, 3.0]])
def test_mean_median_least_and_largest_in_both_orders(values):
    found = mismatch.spread(values)
    assert (found.mean, found.median, found.least, found.largest) == (4.0, 2.5, 1.0, 10.0)


def test_standard_error_by_hand_for_three_values():
    found = mismatch.spread([1.0, 2.0, 4.0])
    # mean 7/3; squared deviations 16/9, 1/9, 25/9 sum to 42/9, over n - 1 = 2 is 7/3.
    assert found.error == pytest.approx(math.sqrt(7 / 3) / math.sqrt(3), rel=1e-12)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], [], [[1.0, 2.0]]])
def test_spread_refuses_too_few_or_garbled_values(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread(values)


# THE DRAWN-TABLE CHECK
def standard(count, seed):
    values = np.random.default_rng(seed).standard_normal(count)
    return (values - values.mean()) / values.std(ddof=1)


def shifted(shift, drawn_error=0.02, held=100):
    """A drawn side of mean 0 and sigma 1 whose mean error is drawn_error, and a slice of
    `held` draws, mean `shift` standard errors of the difference away."""
    drawn = standard(400, 1)
    error = math.hypot(drawn_error, 1 / math.sqrt(held))
    return mismatch.table_check("BL1", 25, 0.9, drawn, standard(held, 2) + shift * error,
                                drawn_error, 0.03)


@pytest.mark.parametrize("shift, verdict", [(3.49, True), (3.51, False), (-3.49, True),
                                            (-3.51, False)])
def test_drawn_tables_mean_just_inside_and_outside(shift, verdict):
    check = shifted(shift)
    assert check.mean_shift == pytest.approx(abs(shift), rel=1e-9)
    assert (not check.misses()) == verdict


@pytest.mark.parametrize("shift, verdict", [(3.49, True), (3.51, False), (-3.49, True),
                                            (-3.51, False)])
def test_drawn_tables_sigma_just_inside_and_outside(shift, verdict):
    # Both sides have sigma 1 before the slice is scaled by `shift` errors of the difference.
    drawn, held = standard(400, 1), standard(100, 2)
    sigma_error = 0.03
    error = math.hypot(sigma_error, 1 / math.sqrt(2 * 99))
    check = mismatch.table_check("BL1", 25, 0.9, drawn, held * (1 + shift * error), 0.02,
                                 sigma_error)
    assert check.sigma_shift == pytest.approx(abs(shift), rel=1e-9)
    assert (not [m for m in check.misses() if "sigma" in m]) == verdict


@pytest.mark.parametrize("drawn, held, errors", [
    ([1.0], [1.0, 2.0], (0.1, 0.1)),
    ([1.0, 2.0], [1.0, float("inf")], (0.1, 0.1)),
    ([1.0, 2.0], [1.0, 2.0], (0.0, 0.1)),
    ([1.0, 2.0], [1.0, 2.0], (0.1, float("nan"))),
])
def test_drawn_table_check_refuses_garbled_input(drawn, held, errors):
    with pytest.raises(mismatch.MismatchError):
        mismatch.table_check("BL0", 25, 1.8, drawn, held, *errors)


def test_bootstrap_error_against_the_hand_figure():
    # One device a column from a pool of 200 lognormal instances: the mean of ln(I) over 300
    # columns carries the pool's error, sigma^2 / 200, and the columns', sigma^2 / 300.
    volts = np.array([0.9, 1.8])
    generator = np.random.default_rng(5)
    logs = generator.normal(-30, 0.8, 200)
    currents = np.exp(logs)[:, None] * np.ones(2)[None, :]
    pool = bitlines.Pool({(LOW, 0): currents}, {"access": 200}, (25,))
    errors = mismatch.bootstrap_errors(Counter({LOW: 1}), pool, 0, [0, 1], 300, 7,
                                       replicates=400)
    by_hand = 0.8 * math.sqrt(1 / 200 + 1 / 300)
    assert errors[0, 0] == pytest.approx(by_hand, rel=0.15)
    # sigma of a normal from n draws: sigma / sqrt(2 (n - 1)), from both sources.
    sigma_by_hand = 0.8 * math.sqrt(1 / (2 * 199) + 1 / (2 * 299))
    assert errors[1, 0] == pytest.approx(sigma_by_hand, rel=0.25)


def test_slice_makeup_by_hand():
    found_column = column.Column(MACRO, "cell", 3, (("dummy", 2),), ("q", "qb"), "")
    roles = {"cell": {"0": {"bl0": Counter({LOW: 1}), "br0": Counter({HIGH: 1}),
                            "bl1": Counter({LOW: 1, DUMMY: 2}), "br1": Counter({HIGH: 1})},
                      "1": {}},
             "dummy": {"fixed": {"bl0": Counter({STACK: 1}), "br0": Counter({STACK: 1}),
                                 "bl1": Counter({DUMMY: 1}), "br1": Counter()}}}
    lines = mismatch.slice_makeup(found_column, roles)
    assert lines["BL0"] == Counter({LOW: 3, STACK: 2})
    assert lines["BR0"] == Counter({HIGH: 3, STACK: 2})
    assert lines["BL1"] == Counter({LOW: 3, DUMMY: 8})
    assert lines["BR1"] == Counter({HIGH: 3})
    assert mismatch.column_cells(found_column, roles) == Counter({("cell", "0"): 3,
                                                                  ("dummy", "fixed"): 2})
    with pytest.raises(mismatch.MismatchError, match="no bitline"):
        mismatch.nets_like({"n": Counter({LOW: 2})}, lines["BL0"])


# THE ARRAY'S MISMATCH FACTOR
@pytest.mark.parametrize("ratio, verdict", [(1.0999, True), (1.1001, False), (0.9001, True),
                                            (0.8999, False)])
def test_mismatch_factor_just_inside_and_outside(ratio, verdict):
    # The slice's factor is 1.5; ours is ratio times it.
    check = mismatch.factor_check(25, 1.5 * ratio * 80e-12, 80e-12, 150e-12, 100e-12)
    assert check.ours == pytest.approx(1.5 * ratio)
    assert (not check.misses()) == verdict


def test_mismatch_factor_outside_its_gate_is_not_judged():
    check = mismatch.factor_check(100, 3e-12, 1e-12, 1.5e-12, 1e-12, gated=False)
    assert check.misses() == []


@pytest.mark.parametrize("values", [(0.0, 1e-12, 1e-12, 1e-12), (1e-12, float("nan"), 1e-12,
                                                                  1e-12),
                                    (1e-12, 1e-12, -1e-12, 1e-12)])
def test_mismatch_factor_refuses_a_missing_current(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.factor_check(25, *values)


# THE SLICE'S LOWERED BITLINES
def lowered_layout():
    found_column = column.Column(MACRO, "cell", 2, (), ("q", "qb"), "")
    return column.Slice(found_column, (25,), 1.8, reads=False, columns=1, lowered=(1.35, 0.9),
                        lowered_temps=(25,))


def lowered_figures(layout, flip=False):
    figures = {}
    for c in range(layout.columns):
        for line in column.LINES:
            figures[f"i_{line.lower()}_c{c}_t25"] = np.array([1e-12])
        for r in range(layout.column.rows):
            figures[f"q_c{c}_r{r}_t25"] = np.array([0.0])
            figures[f"qb_c{c}_r{r}_t25"] = np.array([1.8])
        for volts in layout.lowered:
            at = f"t25_{layout.volt_tag(volts)}"
            for j, line in enumerate(column.BITLINES):
                figures[f"i_{line.lower()}_c{c}_{at}"] = np.array([volts * (j + 1) * 1e-12])
            for r in range(layout.column.rows):
                figures[f"q_c{c}_r{r}_{at}"] = np.array([1.8 if flip and volts < 1 else 0.0])
                figures[f"qb_c{c}_r{r}_{at}"] = np.array([1.8])
    return figures


def test_lowered_bitlines_collected_in_order_and_flips_counted():
    layout = lowered_layout()
    result = column.collect_slice(lowered_figures(layout), layout, "deck")
    assert result["lowered"].shape == (1, 2, 1, 4)
    assert result["lowered"][0, 1, 0, 2] == pytest.approx(0.9 * 3e-12)
    assert column.slice_flips(result, 1.8) == 0
    flipped = column.collect_slice(lowered_figures(layout, flip=True), layout, "deck")
    assert column.slice_flips(flipped, 1.8) == 2


def test_lowered_figure_missing_or_of_the_wrong_sign_fails():
    layout = lowered_layout()
    figures = lowered_figures(layout)
    del figures["i_br1_c0_t25_900mv"]
    with pytest.raises(column.spice.SpiceError, match="i_br1_c0_t25_900mv"):
        column.collect_slice(figures, layout, "deck")
    figures = lowered_figures(layout)
    figures["i_bl0_c0_t25_1350mv"] = np.array([-1e-12])
    with pytest.raises(column.spice.SpiceError, match="lowered"):
        column.collect_slice(figures, layout, "deck")


def test_lowered_deck_restores_every_bitline():
    layout = lowered_layout()
    text = "\n".join(column.lowered_control(layout, "t25"))
    assert text.count("dc=0.9") == 4 and text.count("dc=1.35") == 4
    assert text.splitlines()[-4:] == [f"alter v{line.lower()}_c0 dc=1.8"
                                      for line in column.BITLINES]


# PLAN
def test_ci_and_full_plans_of_the_macro_samples():
    states = ["deselected", "port 0 selected", "port 1 selected"]
    ci = macro.plan_for(TT, states, True, MACRO)
    assert ci.samples == config.CI_MACRO_SAMPLES == 2
    assert ci.mismatch == (("deselected", macro.CHECK_PATTERN, 25),)
    assert ci.patterns == (macro.CHECK_PATTERN,) and not ci.reruns
    full = macro.plan_for(TT, states, False, MACRO)
    # Port 1 selected is left out at 25 C, and its samples at 100 C.
    assert full.samples == 20 and len(full.mismatch) == 3 * 3 * 2 - 6
    assert ("port 1 selected", "all 0", 25) not in full.mismatch
    assert full.unsampled == {("port 1 selected", 100): "macro:port1_selected_mismatch"}
    assert ("port 1 selected", "all 0", 100) not in full.mismatch
    assert full.reruns and full.rerun_row == "" and full.left_patterns == {}


# SECOND SIMULATIONS FROM THE CI SAMPLE
@pytest.fixture(scope="module")
def built_setup(extraction):
    return macro.setup_for(extraction, TT, config.macro_netlist(MACRO))


def test_fitted_law_against_the_nominal_role_run(built_setup, built_models):
    # The pool's median device against the nominal role run, on the table's voltages.
    pool = macro.fitted_pool(built_setup)
    volts = built_setup.role_layout.volts
    t = built_setup.role_layout.temps.index(25)
    for role in (LOW, DUMMY, STACK):
        nominal = built_setup.curves["currents"][role][t]
        median = np.median(pool.currents[(role, t)], axis=0)
        for point in (0.9, 1.35, 1.8):
            k = int(np.argmin(np.abs(volts - point)))
            assert median[k] == pytest.approx(nominal[k], rel=0.05), (role, point)
    # With VDD inside, only the junction is left at VDD.
    high = np.median(pool.currents[(HIGH, t)], axis=0)
    assert high[-1] == pytest.approx(built_setup.curves["currents"][HIGH][t][-1], rel=0.01)


def test_sample_deck_reads_the_mismatch_section(extraction, built_setup, tmp_path):
    # On the nominal section the kit's delvto expression multiplies every draw by 0.
    pool = macro.fitted_pool(built_setup)
    netlist_path = tmp_path / "periphery.sp"
    netlist_path.write_text("* periphery\n")
    tables, currents = macro.drawn_tables(built_setup, pool, "all 0", 25, 8801)
    key = macro.Key(macro.MISMATCH, "deselected", "all 0", 25, "BL low", 8801)
    task = macro.mismatch_task(built_setup, tables, netlist_path, key,
                               macro.start_steer(built_setup.circuit, "BL low"))
    assert task[2].splitlines() == [f'.lib "{config.model_library()}" tt_mm',
                                    ".option seed=8801"]
    assert set(currents) == set(built_setup.array.nets)
    assert "seed8801bllow" in str(task[11]) and task[15][0] == "BL low"
    written = macro.mismatch_periphery(MACRO, TT, config.macro_netlist(MACRO),
                                       extraction, [8801])[8801]
    assert written.section == "tt_mm" and written.seed == 8801
    assert "mc_mm_switch" in open(written.path).read()


def test_drawn_tables_against_the_slice(extraction, built_setup, built_models):
    """The drawn-table check of the CI sample from what `whetleak run --ci` left in build/:
    the macro samples' drawn tables of every cell storing 0 against the slice at VDD and its
    lowered voltages, at 25 C."""
    plan = macro.plan_for(TT, list(built_setup.states), True, MACRO)
    pool = macro.fitted_pool(built_setup)
    seeds = [config.MACRO_SEED + k for k in range(1, plan.samples + 1)]
    cell_figures = macro.cells.assemble(*_cell_runs(extraction))
    tables, factors = macro.mismatch_checks(extraction, built_setup, plan, pool, seeds,
                                            cell_figures)
    assert len(tables) == 4 * 3
    assert [text for check in tables for text in check.misses()] == []
    assert [text for check in factors for text in check.misses()] == []


def _rows(text, title):
    section = text.split(f"\n{title}", 1)[1].split("\n\n", 1)[0].splitlines()
    start = next(k for k, line in enumerate(section) if line.startswith("state"))
    header = re.split(r"\s{2,}", section[start].strip())
    return [dict(zip(header, re.split(r"\s{2,}", line.strip()))) for line in section[start + 1:]
            if len(re.split(r"\s{2,}", line.strip())) == len(header)]


def test_mismatch_mean_by_hand_from_the_stored_samples(built_setup):
    """The report's mean and largest against the samples' own stored runs: per sample both
    starts, each bit in the held state that draws more, plus the cells."""
    text = _built_report()
    values, = _rows(text, "UNDER MISMATCH")
    assert (values["state"], values["pattern"]) == ("deselected", macro.CHECK_PATTERN)
    nominal, = [row for row in _rows(text, "LEAKAGE") if row["pattern"] == macro.CHECK_PATTERN]
    cells_uw = float(nominal["cells (uW)"])
    totals = []
    for k in range(1, config.CI_MACRO_SAMPLES + 1):
        runs = {}
        for start in standby.STARTS:
            name = standby.run_name(macro.MISMATCH, "deselected", macro.CHECK_PATTERN, 25,
                                    standby.STEPS, f"seed{config.MACRO_SEED + k} {start}")
            runs[start] = standby.Result.load(standby.result_path(MACRO, TT, name))
        bits = {path for path, _ in built_setup.circuit.bits}
        supply = max(run.supply - sum(run.shares[path] for path in bits) for run in runs.values())
        for path in bits:
            supply += max(run.shares[path] for run in runs.values())
        totals.append(supply)
    by_hand = np.array(totals) * TT.vdd * 1e6 + cells_uw
    assert float(values["mean (uW)"]) == pytest.approx(by_hand.mean(), abs=2e-4)
    assert float(values["largest (uW)"]) == pytest.approx(by_hand.max(), abs=2e-4)
    assert float(values["smallest (uW)"]) == pytest.approx(by_hand.min(), abs=2e-4)
