from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from whetleak import column, config, findings, fit, lognormal, predict, spice, sweep, tail
from whetleak.netlist import Extraction
from whetleak.steps import extract_path, instances_path

from conftest import MACRO, TT

CASES = Path(__file__).resolve().parent / "cases"
VDD = TT.vdd


@pytest.fixture(scope="module")
def built():
    """The CI sample's slice, which `whetleak run --ci` leaves in build/."""
    extraction = Extraction.load(extract_path(MACRO))
    try:
        return findings.stored_outcome(extraction, TT, config.CI_SLICE_SAMPLES,
                                       config.CI_READ_SAMPLES)
    except findings.FindingsError as error:
        pytest.fail(f"{error} (run `whetleak run --ci` before the tests)")


@pytest.fixture(scope="module")
def small(extraction):
    return column.column_for(extraction, extraction.netlist, rows=2)


def held_read(temps):
    """A cell_read result of two cells that hold their data at every temperature."""
    return {"stored": np.zeros((len(temps), 2)), "other": np.full((len(temps), 2), VDD),
            "read_stored": np.zeros((len(temps), 2, 2))}


# STORED DATA
@pytest.mark.parametrize("stored, other, lost", [
    (VDD / 2 - 1e-6, VDD, False), (VDD / 2, VDD, True), (VDD / 2 + 1e-6, VDD, True),
    (0.0, VDD / 2 + 1e-6, False), (0.0, VDD / 2, True), (0.0, VDD / 2 - 1e-6, True),
])
def test_a_cell_either_side_of_half_vdd(stored, other, lost):
    assert bool(column.flipped(stored, other, VDD)) is lost


def test_a_forced_cell_is_counted(small, tmp_path):
    layout = column.Slice(small, (25,), VDD, reads=False)
    extra = (CASES / "forced_cell.sp").read_text().format(stored=small.stored[0], vdd=VDD)
    text = column.slice_deck(layout, sweep.library_models(TT.section, config.SLICE_SEED + 1),
                             (MACRO, TT.name, "forced cell"), extra=extra)
    result = column.collect_slice(spice.run(text, tmp_path), layout, "forced cell")
    lost = column.flipped(result["stored"], result["other"], VDD)
    assert lost.sum() == 1 and lost[0, 0, 1], f"flipped cells: {np.argwhere(lost).tolist()}"

    clean = {key: value.copy() for key, value in result.items()}
    clean["stored"][...] = 0.0
    clean["other"][...] = VDD
    runs = [("slice", "forced", result), ("slice", "clean", clean), ("nominal", "nominal", clean),
            ("nominal read", "nominal read", held_read(layout.temps))]
    found = column.outcome(layout, runs, {})
    assert found.flipped == {"forced": 1, "clean": 0}
    assert len(found.usable) == 1 and found.usable[0] is clean


def _figures(layout):
    """Printed figures of a slice run with every cell holding its data."""
    figures = {}
    for temp in layout.temps:
        tag = layout.tag(temp)
        for c in range(layout.columns):
            for line in column.LINES:
                figures[f"i_{line.lower()}_c{c}_{tag}"] = np.array([1e-12])
            for r in range(layout.column.rows):
                figures[f"q_c{c}_r{r}_{tag}"] = np.array([0.0])
                figures[f"qb_c{c}_r{r}_{tag}"] = np.array([VDD])
    return figures


def test_a_missing_state_line_fails(small):
    layout = column.Slice(small, (25,), VDD, reads=False)
    figures = _figures(layout)
    column.collect_slice(figures, layout, "complete")
    del figures["qb_c1_r0_t25"]
    with pytest.raises(spice.SpiceError, match="qb_c1_r0_t25 is missing"):
        column.collect_slice(figures, layout, "missing")


def test_a_reversed_bitline_current_fails(small):
    layout = column.Slice(small, (25,), VDD, reads=False)
    figures = _figures(layout)
    figures["i_br1_c0_t25"] = -figures["i_br1_c0_t25"]
    with pytest.raises(spice.SpiceError, match="wrong sign"):
        column.collect_slice(figures, layout, "reversed")


def _read_figures(layout):
    """Printed figures of a cell_read run whose read current is 10 uA less 10 nA a degree."""
    figures = {}
    for temp in layout.temps:
        tag = layout.tag(temp)
        for k in range(layout.cells):
            figures[f"q_k{k}_off_{tag}"] = np.array([0.0])
            figures[f"qb_k{k}_off_{tag}"] = np.array([VDD])
            for port in column.PORTS:
                figures[f"i_bl{port}_k{k}_off_{tag}"] = np.array([1e-12])
                figures[f"i_bl{port}_k{k}_read_{tag}"] = np.array([1e-12 + 1e-5 - 1e-8 * temp])
                figures[f"q_k{k}_read{port}_{tag}"] = np.array([0.1])
    return figures


def test_cell_reads_keep_their_temperature(small):
    layout = column.ReadLayout(small, 2, VDD, (0, 25, 100))
    result = column.collect_read(_read_figures(layout), layout, "complete")
    assert result["stored"].shape == (3, 2) and result["read_stored"].shape == (3, 2, 2)
    expected = np.array([1e-5, 1e-5 - 25e-8, 1e-5 - 100e-8])[:, None, None]
    assert result["reads"] == pytest.approx(np.broadcast_to(expected, (3, 2, 2)), rel=1e-9,
                                            abs=0)


@pytest.mark.parametrize("name, value, says", [
    ("i_bl1_k0_read_t100", None, "i_bl1_k0_read_t100 is missing"),
    ("q_k1_read0_t0", np.nan, "q_k1_read0_t0 is not finite"),
    ("i_bl0_k1_read_t100", 1e-12, "wrong sign"),  # a read current of exactly zero
])
def test_a_bad_read_line_at_one_temperature_fails(small, name, value, says):
    layout = column.ReadLayout(small, 2, VDD, (0, 25, 100))
    figures = _read_figures(layout)
    if value is None:
        del figures[name]
    else:
        figures[name] = np.array([value])
    with pytest.raises(spice.SpiceError, match=says):
        column.collect_read(figures, layout, name)


def test_a_garbled_state_line_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse("q_c0_r1_t25 = 1.2e-3x\n", "garbled")


# READ CURRENT
def test_order_statistic_ranks_are_the_tightest_that_cover():
    n, q = 3200, column.READ_QUANTILE
    values = np.arange(1.0, n + 1)
    estimate, low, high, (low_rank, rank, high_rank) = column.order_statistic_interval(values)
    assert (estimate, low, high) == (rank, low_rank, high_rank) == (5, 1, 10)
    tail = (1 - column.CONFIDENCE) / 2
    below = stats.binom(n, q).cdf
    assert below(low_rank - 1) < tail <= below(low_rank)
    assert below(high_rank - 2) < 1 - tail <= below(high_rank - 1)


@pytest.mark.parametrize("shift, inside", [(-1e-9, True), (1e-9, False)])
def test_a_known_quantile_just_inside_and_just_outside(shift, inside):
    # The interval is [x(1), x(10)] of 3,200 draws; the quantile is 2.0.
    known = 2.0
    rng = np.random.default_rng(11)
    values = np.concatenate([[known + shift], known + 1 + rng.random(3199)])
    _, low, high, _ = column.order_statistic_interval(values)
    assert bool(low <= known <= high) is inside
    values = np.concatenate([known - 1 - rng.random(9), [known - shift], known + 1 + rng.random(3190)])
    _, low, high, _ = column.order_statistic_interval(values)
    assert bool(low <= known <= high) is inside


def test_order_statistic_covers_a_normal_quantile():
    rng = np.random.default_rng(12)
    known = stats.norm.ppf(column.READ_QUANTILE)
    covered = 0
    trials = 400
    for _ in range(trials):
        _, low, high, _ = column.order_statistic_interval(rng.standard_normal(3200))
        covered += low <= known <= high
    assert 0.93 <= covered / trials <= 0.995


def test_the_least_of_unequal_values_in_both_orders():
    values = np.array([7.0, 3.0, 9.0, 4.0] + list(range(10, 106)), dtype=float)
    for ordered in (values, values[::-1]):
        estimate, low, high, ranks = column.order_statistic_interval(ordered)
        assert estimate == 3.0 and ranks[1] == 1
        assert low is None and high == 4.0


@pytest.mark.parametrize("values", [[], [1e-5, np.nan, 2e-5]])
def test_order_statistic_refuses_bad_input(values):
    with pytest.raises(column.SliceError):
        column.order_statistic_interval(values)


@pytest.mark.parametrize("sigmas, agree", [(1.999, True), (2.001, False)])
def test_means_agree_just_either_side(sigmas, agree):
    first = np.array([-1.0, 1.0] * 50)
    second = np.array([-1.0, 1.0] * 50)
    error = np.hypot(first.std(ddof=1) / 10, second.std(ddof=1) / 10)
    for a, b in ((first + sigmas * error, second), (second, first + sigmas * error)):
        assert column.means_agree(a, b)[0] is agree


def test_slice_reads_agree_with_cell_read(built):
    for port in column.PORTS:
        agree, difference, error = column.means_agree(built.slice_reads(port),
                                                      built.cell_reads(port))
        assert agree, (f"port {port}: slice reads differ from cell_read by {difference:.4g} A, "
                       f"standard error {error:.4g} A")


def test_nominal_slice_reads_match_cell_read(built):
    # At nominal models the slice's rows and cell_read's cells are the same device draw.
    for port in column.PORTS:
        difference = column.nominal_difference(built, port)
        assert difference <= 0.01, f"port {port}: nominal reads differ by {100 * difference:.3f}%"


@pytest.mark.parametrize("temp", [column.READ_TEMP, 100])
def test_read_current_by_hand(built, extraction, tmp_path, temp):
    # The first nominal cell against its access device and its two pull-downs run alone at the
    # cell's own read node voltage.
    model, width, length = extraction.geometry["access"]
    assert extraction.geometry["pull-down"] == [model, width, length]
    models = sweep.library_models(column.nominal_section(TT))
    t = built.read_index(temp)
    for p, port in enumerate(column.PORTS):
        read = built.nominal_read["reads"][t, p, 0]
        node = built.nominal_read["read_stored"][t, p, 0]
        assert 0.05 < node < VDD / 2
        text = (CASES / "read_series.sp").read_text().format(
            corner=TT.name, models=models, vdd=VDD, node=node, model=model, width=width,
            length=length, temp=temp)
        direct = spice.require(spice.run(text, tmp_path / f"port{port}"),
                               ["i_access", "i_pull_down"], "read_series", 1)
        for name in ("i_access", "i_pull_down"):
            assert direct[name][0] == pytest.approx(read, rel=0.10, abs=0), (
                f"port {port} at {temp} C: {name} {direct[name][0]:.4g} A against the cell's "
                f"{read:.4g} A")


def test_nominal_read_falls_from_25_to_100_c(built):
    # A word line at VDD biases the access and pull-down devices well above their
    # zero-temperature-coefficient point, where mobility loss outweighs the threshold drop.
    warm, hot = (built.nominal_read["reads"][built.read_index(temp), :, 0] for temp in (25, 100))
    for p, port in enumerate(column.PORTS):
        assert hot[p] < warm[p], (f"port {port}: {hot[p]:.4g} A at 100 C against {warm[p]:.4g} A "
                                  "at 25 C")


# BITLINE CURRENTS
def test_draws_take_their_own_bitline(small):
    layout = column.Slice(small, (0, 25), VDD, reads=False)
    codes = np.arange(2 * 2 * 5, dtype=float).reshape(2, 2, 5)
    result = {"currents": codes, "stored": np.zeros((2, 2, 2)), "other": np.full((2, 2, 2), VDD)}
    runs = [("slice", "a", result), ("nominal", "n", result),
            ("nominal read", "r", held_read(layout.temps))]
    found = column.outcome(layout, runs, {})
    for t, temp in enumerate(layout.temps):
        for j, line in enumerate(column.LINES):
            assert found.draws(line, temp).tolist() == [codes[t, 0, j], codes[t, 1, j]]


def test_floor_and_stacks_of_br0(built, built_models):
    # BR0 carries only junctions, the two dummy-cell stacks and access devices at Vds near 0.
    extraction = Extraction.load(extract_path(MACRO))
    path = instances_path(MACRO, TT)
    lines = predict.bitlines(extraction, TT, built_models,
                             lambda role, temp: fit.load_instances(path, role, temp),
                             lambda temp: fit.load_stacks(path, temp))
    line, = [line for line in lines if (line.port, line.temp) == ("BR0", 25)]
    terms = tail.population_terms([(p.role, p.count, p.samples) for p in line.populations])
    model = line.floor + lognormal.moments(terms, 0.0)[0]
    slice_mean = built.draws("BR0", 25).mean()
    assert slice_mean == pytest.approx(model, rel=0.05, abs=0), (
        f"BR0 {slice_mean:.4g} A against the fitted floor and stacks {model:.4g} A")


def test_nominal_slice_by_direct_device_runs(built, extraction, tmp_path):
    # One device of each channel role at nominal models, at Vgs = 0 and Vds = VDD, summed by
    # hand over the bitline makeup.
    layout = sweep.layout_for(extraction, TT, temps=(25,), instances=1)
    models = sweep.library_models(column.nominal_section(TT))
    text = sweep.point_deck(layout, models, (MACRO, TT.name, "nominal devices"),
                            [(25, 0.0, VDD)])
    data = sweep.collect_points(spice.run(text, tmp_path), layout, 1, "nominal devices")
    drain = {role: data[role]["id"][0, 0] for role in data}
    source = {role: data[role]["is"][0, 0] for role in data}
    junction = {role: drain[role] - source[role] for role in data}
    makeup = extraction.bitlines
    off = makeup["BL0"]["access"] - extraction.stacked["BL0"]
    dummies = makeup["BR1"]["bitline dummy"]
    hand = {
        "BL0": off * drain["access"] + (makeup["BL0"]["access"] - off) * junction["access"],
        "BR1": dummies * drain["bitline dummy"] + makeup["BR1"]["access"] * junction["access"],
    }
    hand["BL1"] = hand["BR1"] + off * source["access"]
    t = built.layout.temps.index(25)
    for line, expected in hand.items():
        nominal = built.nominal["currents"][t, :, column.BITLINES.index(line)]
        assert nominal == pytest.approx(np.full(2, expected), rel=0.03, abs=0), (
            f"{line}: nominal slice {nominal} A against {expected:.4g} A by hand")


@pytest.mark.parametrize("corner, temp", [(config.CORNERS["ss"], 25), (TT, 0)])
def test_bitline_figures_hold_at_a_lower_gmin(extraction, tmp_path, corner, temp):
    whole = column.column_for(extraction, extraction.netlist)
    layout = column.Slice(whole, (temp,), corner.vdd, reads=False)
    models = sweep.library_models(corner.section, config.SLICE_SEED + 1)
    currents = []
    for gmin in (config.GMIN, 1e-19):
        title = (MACRO, corner.name, f"gmin {gmin:g}")
        text = column.slice_deck(layout, models, title, gmin)
        result = column.collect_slice(spice.run(text, tmp_path / f"gmin_{gmin:g}"), layout, title[2])
        assert not column.flipped(result["stored"], result["other"], corner.vdd).any()
        currents.append(result["currents"])
    change = np.max(np.abs(currents[1] / currents[0] - 1))
    assert change <= 0.01, f"bitline figures moved {100 * change:.2f}% between gmin 1e-18 and 1e-19"


def test_latch_decks_are_the_same_without_the_model_check(small, tmp_path):
    # The check is skipped in the decks of the bitcell's devices alone. At ff the kit's
    # nfet_01v8 and pfet_01v8 moved by up to 1.5% without it, so a deck must show it here.
    # The slice holds every latch device size of the sweep.
    corner = config.CORNERS["ff"]
    text = column.slice_deck(column.Slice(small, (25,), VDD),
                             sweep.library_models(corner.section, 8001), (MACRO, "ff", "check"))
    assert "\nset ng_nomodcheck\n" in text
    skipped = spice.run(text, tmp_path / "skipped")
    checked = spice.run(text.replace("\nset ng_nomodcheck\n", "\n"), tmp_path / "checked")
    assert set(skipped) == set(checked)
    assert all(np.array_equal(skipped[name], checked[name]) for name in skipped)
