import math

import numpy as np
import pytest

from conftest import MACRO, TT
from whetleak import column, config, fit, netlist, predict, spice, sweep
from whetleak.netlist import Device, Extraction, NFET
from whetleak.steps import extract_path, instances_path

DUMMY_CELL = "sky130_fd_bd_sram__openram_dp_cell_dummy"


def device(name, drain, gate, source, width=0.21, length=0.15):
    return Device(name, drain, gate, source, "gnd", NFET, width, length, 1)


# STACKS BY CONNECTION
def test_stack_found_by_its_connection():
    cell = [device("x6", "n3", "wl0", "bl0"), device("x5", "n3", "gnd", "gnd")]
    assert netlist.stacked_access(cell) == {"x6"}


@pytest.mark.parametrize("below", [
    device("x5", "n3", "wl1", "gnd"),  # lower gate not at ground
    device("x5", "n3", "gnd", "vdd"),  # lower end not at ground
    device("x5", "n3", "gnd", "gnd", length=0.08),  # another size
])
def test_inner_node_that_is_no_stack_fails(below):
    with pytest.raises(netlist.NetlistError, match="neither a latch node nor a stack"):
        netlist.stacked_access([device("x6", "n3", "wl0", "bl0"), below], "cell")


def test_first_macro_has_two_stacks_on_every_bitline():
    extraction = Extraction.load(extract_path(MACRO))
    assert extraction.stacked == {"BL0": 2, "BR0": 2, "BL1": 2, "BR1": 2}


# HOLDOUT BOUND
def standard(count, seed):
    values = np.random.default_rng(seed).standard_normal(count)
    return (values - values.mean()) / values.std(ddof=1)


def shifted_mean(fitted, held_count, shift):
    """Holdout values of the fitted sigma whose mean lies `shift` standard errors of the
    difference away."""
    error = math.sqrt(1 / len(fitted) + 1 / held_count)
    return standard(held_count, 2) + shift * error


def widened(fitted, held_count, shift):
    error = math.sqrt(1 / (2 * (len(fitted) - 1)) + 1 / (2 * (held_count - 1)))
    return standard(held_count, 3) * (1 + shift * error)


@pytest.mark.parametrize("held_samples", [1, 20])
@pytest.mark.parametrize("shift, verdict", [(3.49, "met"), (3.51, "miss")])
def test_holdout_mean_just_inside_and_outside(held_samples, shift, verdict):
    fitted = standard(50 * config.STACKS, 1)
    held = shifted_mean(fitted, held_samples * config.STACKS, shift)
    check = fit.stack_check(25, fitted, held, np.full(fitted.size, 0.05))
    assert check.mean_shift == pytest.approx(shift, rel=1e-9)
    assert ("miss" if check.misses() else "met") == verdict


# Five holdout stacks cannot read 3.5 errors narrow, which would take a negative sigma.
@pytest.mark.parametrize("held_samples, shift, verdict", [
    (1, 3.49, "met"), (1, 3.51, "miss"),
    (20, 3.49, "met"), (20, 3.51, "miss"), (20, -3.49, "met"), (20, -3.51, "miss")])
def test_holdout_sigma_just_inside_and_outside(held_samples, shift, verdict):
    fitted = standard(50 * config.STACKS, 1)
    held = widened(fitted, held_samples * config.STACKS, shift)
    check = fit.stack_check(100, fitted, held, np.full(fitted.size, 0.05))
    assert check.mean_shift == pytest.approx(0, abs=1e-9)
    assert check.sigma_shift == pytest.approx(abs(shift), rel=1e-9)
    assert ("miss" if check.misses() else "met") == verdict


def test_holdout_bound_holds_the_holdout_error():
    # With the fit's error alone, 5 holdout stacks one standard error of their own away would
    # read about 14 fitted standard errors off.
    fitted = standard(1000, 1)
    held = standard(5, 2) + 1 / math.sqrt(5)
    assert not fit.stack_check(0, fitted, held, fitted).misses()


@pytest.mark.parametrize("held", [[], [0.1], [0.1, float("nan"), 0.2]])
def test_too_few_or_garbled_stacks_fail(held):
    with pytest.raises(fit.FitError, match="at least two finite"):
        fit.stack_check(25, standard(10, 1), held, np.zeros(10))


def test_sample_without_stacks_fails():
    sample = [(1001, {"access": {}}, [25.0], 1.8)]
    with pytest.raises(fit.FitError, match="sample 1001 has no dummy stacks"):
        fit.stack_figures(sample, 25.0)


# DECK FIGURES
def stack_layout(stacks=2, temps=(25,)):
    return sweep.Layout((), config.INSTANCES, temps, TT.vdd, stacks, netlist.ROLE_GEOMETRY["access"])


def printed(currents, inner):
    figures = {}
    for k, (current, voltage) in enumerate(zip(currents, inner)):
        figures[f"stack_bitline{k}_t25"] = np.array([current])
        figures[f"stack_bottom{k}_t25"] = np.array([current / 2])
        figures[f"stack_inner{k}_t25"] = np.array([voltage])
    return figures


def test_stack_figures_collected_in_order():
    found = sweep.collect_stacks(printed([2e-14, 3e-14], [0.01, 0.02]), stack_layout(), "deck")
    assert found["bitline"].tolist() == [[2e-14, 3e-14]]
    assert found["inner"].tolist() == [[0.01, 0.02]]


@pytest.mark.parametrize("currents, inner, message", [
    ([2e-14, -3e-14], [0.01, 0.02], "wrong sign"),
    ([2e-14, 3e-14], [0.01, 1.9], "outside"),
])
def test_garbled_stack_figures_fail(currents, inner, message):
    with pytest.raises(spice.SpiceError, match=message):
        sweep.collect_stacks(printed(currents, inner), stack_layout(), "deck")


def test_missing_stack_figure_fails():
    figures = printed([2e-14, 3e-14], [0.01, 0.02])
    del figures["stack_inner1_t25"]
    with pytest.raises(spice.SpiceError, match="stack_inner1_t25 is missing"):
        sweep.collect_stacks(figures, stack_layout(), "deck")


# SECOND SIMULATIONS
@pytest.fixture(scope="module")
def nominal_stack(tmp_path_factory):
    """One stack of the sweep deck at nominal models, at 25 and 100 C."""
    layout = stack_layout(1, (25, 100))
    text = sweep.deck(layout, sweep.library_models(column.nominal_section(TT)),
                      (MACRO, TT.name, "nominal stack"))
    figures = spice.run(text, tmp_path_factory.mktemp("stack"))
    return layout, sweep.collect_stacks(figures, layout, "nominal stack")


def test_stack_against_the_kit_dummy_cell(nominal_stack, tmp_path):
    # The macro's own dummy cell with BL0 on its own source: its current is the stack's.
    layout, stacks = nominal_stack
    path = config.macro_netlist(MACRO)
    text = "\n".join([
        "* dummy cell at standby",
        sweep.library_models(column.nominal_section(TT)),
        ".option gmin=1e-18 abstol=1e-18 reltol=1e-4",
        netlist.leaf_text(path, [DUMMY_CELL]),
        f"x1 bl0 vdd vdd vdd 0 0 vdd 0 {DUMMY_CELL}",
        f"vsupply vdd 0 {TT.vdd:g}",
        "vbl0 vdd bl0 0",
        ".control",
        "option temp=25", "op", "let tmp = i(vbl0)", "echo cell_t25 = $&tmp",
        "option temp=100", "op", "let tmp = i(vbl0)", "echo cell_t100 = $&tmp",
        ".endc", ".end", ""])
    figures = spice.run(text, tmp_path)
    for t, temp in enumerate(layout.temps):
        cell = figures[f"cell_t{temp:g}"][0]
        assert stacks["bitline"][t, 0] == pytest.approx(cell, rel=1e-3, abs=0), temp


@pytest.mark.parametrize("temp", [25, 100])
def test_lower_device_against_the_fitted_law(nominal_stack, built_models, temp):
    # The lower device has its source and body at ground, so the access role's law holds for it
    # at Vgs = 0 and Vds equal to the inner node. At 25 C the inner node lies below the grid's
    # least Vds, and D is carried on linearly from its two lowest grid points.
    layout, stacks = nominal_stack
    t = layout.temps.index(temp)
    model = fit.find_model(built_models, "access", temp)
    b = model.stats["m_mean"] * config.thermal_voltage(temp)
    inner = stacks["inner"][t, 0]
    grid, shift = model.vds_grid, np.asarray(model.dibl)
    if inner < grid[0]:
        drain_term = shift[0] + (inner - grid[0]) * (shift[1] - shift[0]) / (grid[1] - grid[0])
    else:
        drain_term = float(model.shift(inner))
    thermal = config.thermal_voltage(temp)
    law = model.width * math.exp(model.ln_i0 + math.log1p(-math.exp(-inner / thermal))
                                 + (drain_term - model.stats["vt_mean_v"]) / b)
    assert stacks["bottom"][t, 0] == pytest.approx(law, rel=0.10, abs=0), (
        f"{temp} C: lower channel {stacks['bottom'][t, 0]:.4g} A at {1e3 * inner:.2f} mV "
        f"against {law:.4g} A by the law")


# SUMS
def test_stack_term_and_floor_of_every_bitline(built_models):
    extraction = Extraction.load(extract_path(MACRO))
    path = instances_path(MACRO, TT)
    lines = predict.bitlines(extraction, TT, built_models,
                             lambda role, temp: fit.load_instances(path, role, temp),
                             lambda temp: fit.load_stacks(path, temp))
    for line in lines:
        stack, = [p for p in line.populations if p.role == predict.STACK]
        assert stack.count == 2
        model = fit.find_model(built_models, "access", line.temp)
        junction = model.junction[model.vdd_column]
        ends = sum(extraction.terminals[line.port].values())
        assert line.terminals == ends - 2
        if line.port == "BR0":
            assert line.floor == pytest.approx((ends - 2) * junction, rel=1e-12, abs=0)
