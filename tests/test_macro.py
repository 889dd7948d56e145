import re
from collections import Counter
from dataclasses import replace

import numpy as np
import pytest

from whetleak import bitlines, cells, column, config, held, macro, netlist, spice, standby, sweep
from whetleak.steps import shared_folder

from conftest import MACRO, TT

NETS = ("bl_a", "bl_b")


def result(supply=1e-6, settle=1e-3, volts=(1.2, 1.5), latches=((0.3, 1.8),), steps=200,
           bitline_settle=(1e-3, 2e-3)):
    return standby.Result("parts", "deselected", "all 0", 25, steps, supply, supply, supply / 2,
                          settle, 0.03, {}, dict(zip(NETS, volts)),
                          dict(zip(NETS, bitline_settle)),
                          {f"sa{k}": list(pair) for k, pair in enumerate(latches)}, {}, 1.0)


def held_of(supply):
    """A combination with no bit, its rest the whole supply."""
    return held.Held((), (supply, supply), {}, {})


def leakage(total, state="deselected", pattern="all 0"):
    return held.Leakage(state, pattern, 25, held_of(total / 1.8), 0.0, 0.0, 0.0, 0.0, 0.0, 1.8,
                        result(supply=total / 1.8))


# LIMITS
def test_whole_check_just_inside_and_outside():
    whole = result(supply=1e-6)
    parts = result(supply=1e-6, volts=(1.2 + 0.0199, 1.5))
    assert macro.whole_misses(whole, 1.8e-6 * 1.0499, parts, 1.8, NETS) == []
    assert len(macro.whole_misses(whole, 1.8e-6 * 1.0501, parts, 1.8, NETS)) == 1
    assert len(macro.whole_misses(whole, 1.8e-6 * 0.9499, parts, 1.8, NETS)) == 1
    far = result(supply=1e-6, volts=(1.2, 1.5 - 0.0201))
    assert "bl_b" in macro.whole_misses(whole, 1.8e-6, far, 1.8, NETS)[0]


def test_whole_check_sees_a_sense_amplifier_in_the_other_state():
    whole = result(latches=((0.3, 1.8), (0.3, 1.8)))
    parts = result(latches=((0.3, 1.8), (1.8, 0.3)))
    misses = macro.whole_misses(whole, 1.8e-6, parts, 1.8, NETS)
    assert misses == ["1 sense amplifiers in another state, first sa1 (BR low from parts, "
                      "BL low)"]


def test_whole_check_needs_every_sense_amplifier_in_both_runs():
    whole = result(latches=((0.3, 1.8), (0.3, 1.8)))
    parts = result(latches=((0.3, 1.8),))
    for ours, theirs in ((parts, whole), (whole, parts)):
        misses = macro.whole_misses(theirs, 1.8e-6, ours, 1.8, NETS)
        assert misses == ["sense amplifiers read in one run only: ['sa1']"]


# THE COLUMN RUN'S OWN REFERENCE
def _column_case(columns=4, rows=128, cell=0.2e-9, periphery=1e-6):
    """Four data columns of 128 cells at 0.2 nA each beside a 1 uA periphery; the column run
    holds the first column as real cells."""
    leaves = [netlist.Leaf(f"x.c{c}r{r}", "bit", {"bl": f"bl_{c}", "br": f"br_{c}"})
              for c in range(columns) for r in range(rows)]
    nets = tuple(f"{side}_{c}" for c in range(columns) for side in ("bl", "br"))
    array = macro.Array(leaves, {}, {"bit": {"0": {}, "1": {}}}, nets, ("bl_0", "br_0"))
    figures = {("bit", "0", 25): cells.Figure(cell, 0.0, 10, cell)}
    volts = tuple(1.5 for _ in nets)
    run = standby.Result("parts", "deselected", "all 0", 25, 200, periphery, periphery,
                         periphery, 1e-3, 0.03, {}, dict(zip(nets, volts)),
                         dict.fromkeys(nets, 1e-3), {"sa0": [0.3, 1.8]}, {}, 1.0)
    total_cells = columns * rows * cell
    parts = held.Leakage("deselected", "all 0", 25, held_of(periphery), total_cells, 0.0,
                         total_cells, 0.0, 0.0, 1.8, run)
    return array, figures, parts, rows * cell


def test_column_gate_takes_the_columns_own_reference():
    array, figures, parts, own = _column_case()
    # The whole macro's reference is the periphery plus all 512 cells: 1.9843 uW.
    assert macro.second_parts(parts, array, figures) == pytest.approx(1.98432e-6, rel=1e-9,
                                                                      abs=0)
    exact = replace(parts.run, part="column", supply=parts.run.supply + own)
    assert exact.supply * 1.8 == pytest.approx(1.84608e-6, rel=1e-9, abs=0)
    assert macro.column_misses(exact, parts, array, figures, 1.8) == []
    off = replace(exact, supply=exact.supply * 1.06)
    misses = macro.column_misses(off, parts, array, figures, 1.8)
    assert len(misses) == 1 and misses[0].startswith("total 1.8461 uW from parts")


# PATTERNS LEFT OUT
def test_a_left_out_pattern_is_excused_and_only_while_it_misses():
    left = {("random", 25): "macro:random_pattern_25C"}
    found = [(("random", 25), "whole macro deselected random 25 C: total"),
             (("all 1", 25), "whole macro deselected all 1 25 C: total")]
    misses, excused = macro.split_misses(found, left)
    assert misses == ["whole macro deselected all 1 25 C: total"]
    assert excused == ["whole macro deselected random 25 C: total (left out, "
                       "macro:random_pattern_25C in signoff/pending)"]
    misses, excused = macro.split_misses(found[1:], left)
    assert misses[1] == ("random at 25 C meets every check, so macro:random_pattern_25C must "
                         "leave signoff/pending") and excused == []
    assert macro.split_misses([], {}) == ([], [])


def test_l1_rerun_misses_listed_only_while_their_row_stands():
    full = macro.plan_for(TT, ["deselected"], False, MACRO)
    changed = ["L1 rerun parts deselected all 1 100 C steered: 1 sense amplifiers changed state"]
    assert macro.split_rerun_misses(changed, full) == (changed, [])
    assert macro.split_rerun_misses([], full) == ([], [])
    listed = replace(full, rerun_row="macro:latch_truncation_rerun")
    misses, excused = macro.split_rerun_misses(changed, listed)
    assert misses == [] and excused[0].endswith("(listed, macro:latch_truncation_rerun in "
                                                "signoff/pending)")
    assert macro.split_rerun_misses([], listed)[0][0].endswith("must leave signoff/pending")
    ci = macro.plan_for(TT, ["deselected"], True, MACRO)
    assert macro.split_rerun_misses(changed, ci) == ([], [])


# STAND-IN OF THE COLUMN RUN
def test_only_non_convergence_lets_the_column_stand_in():
    stuck = spice.NonConvergence("deck d: ngspice found no solution: timestep too small")
    killed = spice.SpiceError("deck d: ngspice exited with -9: ")
    garbled = spice.SpiceError("deck d: ngspice reported: Error: unknown subckt")
    unsettled = standby.StandbyError("d: the supply current is still moving")
    assert macro.stands_in(stuck, 100, True)
    for failure in (killed, garbled, unsettled):
        assert not macro.stands_in(failure, 100, True)
    assert not macro.stands_in(stuck, 25, True)
    assert not macro.stands_in(stuck, 100, False)


# LATCHES
def test_latch_just_inside_and_outside_its_margin():
    # 10% of 1.8 V is 0.18 V.
    assert standby.latch_reading(1.2, 1.2 + 0.181, 1.8) == "BL low"
    assert standby.latch_reading(1.2 + 0.181, 1.2, 1.8) == "BR low"
    assert standby.latch_reading(1.2, 1.2 + 0.179, 1.8) is None
    assert standby.latch_reading(1.2 + 0.179, 1.2, 1.8) is None
    # Cut off from its bitlines: both nodes above 90% of VDD, 1.62 V.
    assert standby.latch_reading(1.781, 1.797, 1.8) == standby.BOTH_HIGH
    assert standby.latch_reading(1.615, 1.799, 1.8) == "BL low"
    undecided = result(latches=((0.3, 1.8), (1.0, 1.05)))
    with pytest.raises(standby.StandbyError, match="sa1 decides no state"):
        undecided.latch_states(1.8)
    # In a run made longer, whose transient settled, such a latch reads between its sides.
    settled = replace(result(latches=((0.3, 1.8), (1.614, 1.794))), length=standby.LONGER)
    assert settled.latch_states(1.8) == {"sa0": "BL low", "sa1": standby.BETWEEN}


def test_read_pairs_through_a_mux_or_directly():
    nets = {"bl_0", "br_0", "bl_1", "br_1", "bl_2", "br_2"}
    devices = [("bl_0", "sel_0", "out_bl", "0"), ("out_br", "sel_0", "br_0", "0"),
               ("bl_1", "sel_1", "out_bl", "0"), ("br_1", "sel_1", "out_br", "0"),
               ("out_bl", "en", "dint", "vdd")]
    assert netlist.reached_pairs("out_bl", "out_br", devices, nets) == {("bl_0", "br_0"),
                                                                         ("bl_1", "br_1")}
    assert netlist.reached_pairs("bl_2", "br_2", devices, nets) == {("bl_2", "br_2")}
    doubled = devices + [("bl_2", "sel_0", "out_bl", "0")]
    with pytest.raises(netlist.BitError, match="not one a side"):
        netlist.reached_pairs("out_bl", "out_br", doubled, nets)
    assert netlist.reached_pairs("a", "b", devices, nets) == set()


def test_only_an_unsettled_or_undecided_run_is_made_again_longer():
    key = macro.Key(macro.MISMATCH, "deselected", "all 1", 100, "BL low", 8801)
    moving = standby.Unsettled("run: the supply current is still moving 0.000259 s after the "
                               "release of a 0.0004 s transient")
    undecided = result(latches=((0.3, 1.8), (1.6162, 1.7951)))
    with pytest.raises(standby.Unsettled) as caught:
        undecided.latch_states(1.8)
    undecided = caught.value
    assert macro.made_again(key, moving) and macro.made_again(key, undecided)
    assert macro.made_again(replace(key, part=macro.PARTS, seed=0, start="steered"), moving)
    assert not macro.made_again(replace(key, length=standby.LONGER), moving)
    assert not macro.made_again(replace(key, part=macro.WHOLE), moving)
    assert not macro.made_again(key, standby.StandbyError("run: void, the state read back is "
                                                          "not deselected"))
    assert not macro.made_again(key, spice.SpiceError("deck: still moving"))
    assert not macro.made_again(key, standby.StandbyError("run: the supply current is still "
                                                          "moving"))
    assert "length4" in standby.run_name("parts", "deselected", "all 1", 100, length=4)
    assert "length" not in standby.run_name("parts", "deselected", "all 1", 100)


def test_half_step_just_inside_and_outside():
    halved = result(settle=1e-3, steps=400)
    assert macro.half_step_misses(result(settle=1.0499e-3), halved) == []
    assert len(macro.half_step_misses(result(settle=1.0501e-3), halved)) == 1
    assert len(macro.half_step_misses(result(settle=0.9499e-3), halved)) == 1


def test_settling_check_just_inside_and_outside():
    real = result(settle=1e-3)
    assert macro.settle_misses(result(settle=1.199e-3), real, NETS) == []
    assert len(macro.settle_misses(result(settle=1.201e-3), real, NETS)) == 1
    slow_bitline = result(settle=1e-3, bitline_settle=(1e-3, 2.41e-3))
    assert "bl_b" in macro.settle_misses(slow_bitline, real, NETS)[0]


def test_largest_and_least_in_both_orders():
    small, big = leakage(1e-6, pattern="all 0"), leakage(3e-6, pattern="random")
    for order in ([small, big], [big, small]):
        assert held.largest(order) is big
        assert held.least(order) is small
    quiet, busy = leakage(2e-6, state="deselected"), leakage(5e-6, state="port 1 selected")
    for order in ([quiet, busy], [busy, quiet]):
        assert held.largest(order) is busy
        assert held.least(order) is quiet
    with pytest.raises(held.HeldError):
        held.largest([])


def test_cell_current_sums_counts_and_needs_every_cell():
    figures = {("bit", "0", 25): cells.Figure(2e-13, 1e-15, 10, 1.5e-13),
               ("dummy", "fixed", 25): cells.Figure(0.0, 0.0, 10, 0.0)}
    mean, error = macro.cell_current({("bit", "0"): 100, ("dummy", "fixed"): 3}, figures, 25,
                                     "mean")
    assert mean == pytest.approx(2e-11, rel=1e-12, abs=0)
    assert error == pytest.approx(1e-13, rel=1e-12, abs=0)
    nominal, _ = macro.cell_current({("bit", "0"): 100}, figures, 25, "nominal")
    assert nominal == pytest.approx(1.5e-11, rel=1e-12, abs=0)
    with pytest.raises(macro.MacroError, match="state 1"):
        macro.cell_current({("bit", "1"): 1}, figures, 25, "mean")


# TRANSIENT READING
def test_settle_time_by_hand():
    times = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    values = np.array([5.0, 5.0, 2.0, 1.02, 1.0])
    # Leaves the 1% band (1.01) between 3 and 4 us: 1.02 - 0.01 over 0.02 of the way.
    assert standby.settle_time(times, values, 0.01, start=1e-6) == pytest.approx(2.5e-6, rel=1e-9,
                                                                                  abs=0)
    assert standby.settle_time(times, np.full(5, 3.0), 0.01, start=1e-6) == 0.0


def test_stop_time_follows_temperature():
    assert standby.stop_time(25) == pytest.approx(0.03, rel=1e-12, abs=0)
    assert standby.stop_time(65) == pytest.approx(0.003, rel=1e-12, abs=0)


# STATES
def test_leakage_states_and_their_read_back():
    directions = {"csb0": "i", "csb1": "i", "web0": "i", "clk0": "i", "addr0": "i", "vdd": "b"}
    states = standby.leakage_states(directions)
    assert states == {"deselected": {"csb0": 1, "csb1": 1},
                      "port 0 selected": {"csb0": 0, "csb1": 1},
                      "port 1 selected": {"csb0": 1, "csb1": 0}}
    circuit = standby.Circuit("m", 1.8, tuple(directions.items()), "vdd", "vss", (), (), (),
                              (("q0", "csb0"), ("q1", "addr0")),
                              (standby.Control(0, "csb0", "pen0", "wlen0", "rbl0"),
                               standby.Control(1, "csb1", "pen1", "wlen1", "rbl1")), ())
    wanted = standby.expected(circuit, states["port 1 selected"])
    assert wanted == {"q0": 1, "q1": 0, "pen0": 1, "wlen0": 0, "wlen1": 0}
    good = {"q0": 1.8, "q1": 0.0, "pen0": 1.8, "wlen0": 0.0, "pen1": 0.0, "wlen1": 0.0}
    assert standby.state_misses(circuit, states["port 1 selected"], good) == []
    forced = dict(good, q0=0.0)
    assert standby.state_misses(circuit, states["port 1 selected"], forced) == [
        "q0 at 0.000 V, not high"]
    assert standby.state_misses(circuit, states["deselected"], good) == [
        "pen1 at 0.000 V, not high"]


def test_refine_check_just_inside_and_outside():
    end = {"a": 1.0}
    assert standby.refine_misses(end, {"a": 1.0049}, 1e-6, 1.0099e-6) == []
    assert len(standby.refine_misses(end, {"a": 1.0051}, 1e-6, 1e-6)) == 1
    assert len(standby.refine_misses(end, {"a": 1.0}, 1e-6, 1.0101e-6)) == 1


# TABLES
def test_table_voltages():
    points = bitlines.volts(1.8)
    assert points[0] == 0 and points[1] == pytest.approx(0.005, rel=0, abs=1e-12)
    assert np.all(np.diff(points[points < 0.1]) == pytest.approx(0.005, rel=0, abs=1e-9))
    assert np.all(np.diff(points[points >= 0.1]) == pytest.approx(0.01, rel=0, abs=1e-9))
    assert points[-1] == 1.8 and len(points) == 20 + 171
    with pytest.raises(bitlines.TableError):
        bitlines.volts(1.805)


@pytest.fixture(scope="module")
def role_runs(extraction, tmp_path_factory):
    """The nominal role deck, and a direct run of the same roles at the mid-points between the
    table's steps."""
    folder = tmp_path_factory.mktemp("roles")
    layout = bitlines.role_layout(extraction, TT)
    layout = bitlines.RoleLayout(layout.geometry, (25, 100), layout.vdd)
    models = sweep.library_models("tt")
    text = bitlines.role_deck(layout, models, (MACRO, "tt", "tt"))
    curves = bitlines.collect_roles(spice.run(text, folder / "table"), layout, "table")
    points = layout.volts
    middles = np.concatenate([(points[:-1] + points[1:]) / 2])
    control = []
    for temp in layout.temps:
        control.append(f"option temp={temp:g}")
        for k, middle in enumerate(middles):
            control += [f"alter vbitline dc={middle:.6g}", "op"]
            for role, *_ in layout.geometry:
                tag = bitlines.TAGS[role]
                control += [f"let tmp = i(vm{tag})", f"echo m_{tag}_{temp:g}_{k} = $&tmp"]
    body, _, _ = text.partition(".control\n")
    direct = spice.run(body + ".control\n" + "\n".join(control) + "\n.endc\n.end\n",
                       folder / "direct")
    return layout, curves, middles, direct


def test_table_against_direct_runs_between_its_steps(role_runs):
    layout, curves, middles, direct = role_runs
    counts = {bitlines.LOW: 128, bitlines.DUMMY: 260, bitlines.STACK: 2}
    checked = 0
    for t, temp in enumerate(layout.temps):
        table, _ = bitlines.column_table(counts, curves, t)
        truth = np.array([sum(count * direct[f"m_{bitlines.TAGS[role]}_{temp:g}_{k}"][0]
                              for role, count in counts.items()) for k in range(len(middles))])
        read = np.interp(middles, layout.volts, table)
        above = middles > 0.1
        error = np.abs(read[above] / truth[above] - 1)
        assert error.max() < 0.005, (temp, middles[above][np.argmax(error)], error.max())
        # The last interval, between VDD - 10 mV and VDD.
        assert abs(read[-1] / truth[-1] - 1) < 0.005
        checked += above.sum()
    assert checked > 300


def test_table_element_read_by_ngspice(tmp_path):
    points = np.array([0.0, 0.05, 0.1, 0.15, 0.2])
    current = np.array([0.0, 1e-15, 3e-15, 7e-15, 1.5e-14])  # every corner differs
    element = bitlines.element("t", "bl", points, current, 2e-15)
    # mid-points, above 0.1 V and in the last interval among them
    deck = (f"* whetleak table element test\nvbl bl 0 0\n{element}\n.control\n"
            "dc vbl 0.025 0.175 0.05\nlet tmp = -i(vbl)\necho i = $&tmp\n"
            "let tmp = v(bl)\necho v = $&tmp\n.endc\n.end\n")
    figures = spice.run(deck, tmp_path)
    assert figures["i"] == pytest.approx(np.interp(figures["v"], points, current), rel=1e-6,
                                         abs=0)
    assert "ct bl 0 2.000000e-15" in element


def test_element_refuses_unequal_lengths():
    with pytest.raises(bitlines.TableError):
        bitlines.element("t", "bl", np.array([0, 1.0]), np.array([0.0]), 1e-15)


def test_column_table_needs_every_role():
    curves = {"currents": {bitlines.LOW: np.ones((1, 3))},
              "capacitance": {bitlines.LOW: np.ones(1)}}
    current, capacitance = bitlines.column_table({bitlines.LOW: 2}, curves, 0)
    assert current.tolist() == [2, 2, 2] and capacitance == 2
    with pytest.raises(bitlines.TableError, match="bitline dummy"):
        bitlines.column_table({bitlines.DUMMY: 1}, curves, 0)


def test_role_figures_missing_or_garbled_fail(role_runs):
    layout, _, _, _ = role_runs
    with pytest.raises(spice.SpiceError, match="missing"):
        bitlines.collect_roles({}, layout, "empty")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse("q_low_t25 = 1.0x\n", "garbled")


# MAKEUP
def test_bitline_makeup_per_pattern(extraction):
    path = config.macro_netlist(MACRO)
    subckts = netlist.parse(path)
    found = netlist.leaves(subckts, subckts[MACRO].instances, extraction.cells)
    roles = {cell: bitlines.port_roles(path, cell, subckts) for cell in extraction.cells}
    states = {cell: cells.cell_states(path, cell, subckts) for cell in extraction.cells}
    nets = ["xbank0.bl_1_0", "xbank0.br_0_0", "rbl_bl1"]
    zero = bitlines.makeup(found, roles, bitlines.pattern_states(found, states, "all 0"), nets)
    assert zero["xbank0.bl_1_0"] == {bitlines.LOW: 128, bitlines.DUMMY: 260, bitlines.STACK: 2}
    assert zero["xbank0.br_0_0"] == {bitlines.HIGH: 128, bitlines.STACK: 2}
    one = bitlines.makeup(found, roles, bitlines.pattern_states(found, states, "all 1"), nets)
    assert one["xbank0.br_0_0"] == {bitlines.LOW: 128, bitlines.STACK: 2}
    assert one["rbl_bl1"] == zero["rbl_bl1"]  # the replica cells hold their own data
    first = bitlines.pattern_states(found, states, "random")
    assert first == bitlines.pattern_states(found, states, "random")
    drawn = bitlines.makeup(found, roles, first, nets)["xbank0.br_0_0"]
    assert 0 < drawn[bitlines.LOW] < 128 and drawn[bitlines.LOW] + drawn[bitlines.HIGH] == 128
    with pytest.raises(bitlines.TableError, match="no data pattern"):
        bitlines.pattern_states(found, states, "checkerboard")


# KIT LIBERTY
def test_kit_liberty_read_for_comparison():
    watts, name = macro.kit_leakage(MACRO, TT)
    assert watts == pytest.approx(9.516e-6, rel=1e-9, abs=0)
    assert name == f"{MACRO}_TT_1p8V_25C.lib"
    with pytest.raises(config.KitError):
        macro.kit_leakage(MACRO, TT, kit="nokit")


# RUNS OF THE CI SAMPLE
def _built_report():
    path = config.BUILD / "macro" / MACRO / "tt" / "report.txt"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    return path.read_text()


def test_sum_by_hand_from_the_printed_parts():
    text = _built_report()
    section = text.split("LEAKAGE\n", 1)[1].split("\n\n", 1)[0].splitlines()
    columns = re.split(r"\s{2,}", section[0].strip())
    fields = [re.split(r"\s{2,}", row.strip()) for row in section[1:]]
    rows = [dict(zip(columns, row)) for row in fields if len(row) == len(columns)]
    values, = [row for row in rows if row["pattern"] == macro.CHECK_PATTERN
               and row["state"] == "deselected" and row["T (C)"] == "25"]
    by_hand = float(values["periphery supply (uA)"]) * 1.8 + float(values["cells (uW)"])
    assert float(values["held, more (uW)"]) == pytest.approx(by_hand, rel=0, abs=2e-4)
    # The periphery in the held states is its rest plus each port's bits.
    parts = sum(float(values[name]) for name in ("rest (uA)", "port 0 bits (uA)",
                                                  "port 1 bits (uA)"))
    assert float(values["periphery supply (uA)"]) == pytest.approx(parts, rel=0, abs=2e-4)
    assert float(values["kit (uW)"]) == pytest.approx(9.516, rel=0, abs=1e-4)


@pytest.fixture(scope="module")
def circuit(extraction):
    """The first macro's standby circuit on the periphery that `whetleak run --ci` wrote."""
    path = config.macro_netlist(MACRO)
    nodes = macro.periphery_nodes(shared_folder(MACRO, TT) / "periphery.sp")
    array = macro.array_for(path, MACRO, extraction, nodes)
    return standby.circuit_for(path, MACRO, extraction, TT.vdd, array.nets)


def test_forced_register_voids_the_run(circuit, tmp_path):
    periphery = shared_folder(MACRO, TT) / "periphery.sp"
    states = standby.leakage_states(dict(circuit.directions))
    forced = (config.ROOT / "tests" / "cases" / "forced_register.sp").read_text()
    task = (circuit, periphery, sweep.library_models("tt"), "parts", "deselected",
            states["deselected"], "all 0", 100, "", 50, tmp_path / "run", tmp_path / "out.json",
            forced, True, True, ("", ()))
    with pytest.raises(standby.StandbyError, match="void, the state read back is not "
                                                   "deselected: xcontrol1"):
        standby.run(task)


def test_column_runs_keep_their_own_cells_nodes(circuit):
    cell = "xbank0.xbitcell_array.xbitcell_array.xbit_r0_c0"
    assert {f"{cell}.q", f"{cell}.q_bar"} <= set(circuit.column_nodes)
    assert not any(".xbit_r0_c1." in node for node in circuit.column_nodes)
    assert not set(circuit.column_nodes) & set(circuit.saved)
    column_run = standby.saved_nodes(circuit, False, macro.COLUMN)
    assert f"{cell}.q" in column_run
    assert f"{cell}.q" not in standby.saved_nodes(circuit, True, macro.PARTS)


def test_sense_amplifiers_read_pairs_through_the_column_mux(circuit):
    pairs = set(circuit.pairs)
    # 32 sense amplifiers a port, each reading two columns through the mux.
    assert len(pairs) == 128
    assert ("xbank0.bl_1_8", "xbank0.br_1_8") in pairs
    assert ("xbank0.bl_0_63", "xbank0.br_0_63") in pairs
    assert not any(bl.startswith("rbl") or br.startswith("rbl") for bl, br in pairs)


def test_steered_start_holds_one_side_at_half_vdd(circuit):
    states = standby.leakage_states(dict(circuit.directions))
    path = "xbank0.xport_data1.xsense_amp_array1.xsa_d8"
    nets = standby.start_nets(circuit, {path: "BL low"})
    bl_node, _ = netlist.latch_pair(netlist.parse(config.macro_netlist(MACRO)))
    assert nets == ("xbank0.bl_1_16", "xbank0.bl_1_17", f"{path}.{bl_node}")
    assert standby.start_nets(circuit, {path: standby.BOTH_HIGH}) == ()
    text = standby.deck(circuit, "periphery.sp", "", "parts", "deselected",
                        states["deselected"], "random", 25, steer=("BL low", nets))
    holds = [line for line in text.splitlines() if line.startswith("shold")]
    assert sorted(line.split()[1] for line in holds if " steer " in line) == sorted(nets)
    assert "vsteer steer 0 0.9" in text and "random, BL low" in text.splitlines()[0]
    assert "vrest top " in text and f"vshare0 top {circuit.groups[0][1]} 0" in text
    plain = standby.deck(circuit, "periphery.sp", "", "parts", "deselected",
                         states["deselected"], "random", 25)
    assert "steer" not in plain
    with pytest.raises(standby.StandbyError, match="neither bitlines nor latch nodes"):
        standby.deck(circuit, "periphery.sp", "", "parts", "deselected", states["deselected"],
                     "random", 25, steer=("BL low", ("xbank0.nothing",)))


def test_rerun_deck_takes_a_short_first_step(circuit):
    states = standby.leakage_states(dict(circuit.directions))
    extra, first = macro.rerun_options(True)
    text = standby.deck(circuit, "periphery.sp", "", "parts", "deselected",
                        states["deselected"], "all 1", 100, extra=extra, first_step=first)
    # ngspice's first step is min(tstop / 100, tstep) / 10: 1e-8 s from a tstep of 1e-7 s.
    stop = standby.stop_time(100)
    assert f"tran 1e-07 {stop:g} 0 {stop / standby.STEPS:g}" in text
    assert ".option trtol=0.7" in text
    assert macro.rerun_options(False) == ("", None)
    longer = standby.deck(circuit, "periphery.sp", "", "parts", "deselected",
                          states["deselected"], "all 1", 100, length=4)
    assert f"tran {4 * stop / standby.STEPS:g} {4 * stop:g} 0 {4 * stop / standby.STEPS:g}" \
        in longer


CHECK = macro.CHECK_PATTERN


def _ci_result(part, start):
    path = standby.result_path(MACRO, TT, standby.run_name(part, standby.DESELECTED, CHECK, 25,
                                                           steer=start))
    if not path.exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    return path


def test_all_1_parts_against_the_whole_macro(extraction):
    """CI's second simulation of the largest pattern, both steered into the held states that
    CI's two starts chose: port 1's sense amplifiers carry most of the leakage here, so a
    fault in their share shows. The steered parts run is made again here (found in build/
    unless its deck changed)."""
    setup = macro.setup_for(extraction, TT, config.macro_netlist(MACRO))
    starts = {start: held.read_run(_ci_result(macro.PARTS, start), setup.circuit)
              for start in standby.STARTS}
    combined = held.combine(starts, setup.circuit, setup.ports, TT.vdd)
    steer = (standby.STEERED, standby.start_nets(setup.circuit, combined.sides()))
    task, _, _, counts = macro.standby_task(setup, macro.PARTS, standby.DESELECTED, CHECK, 25,
                                            steer=steer)
    parts = standby.run(task)
    whole = standby.Result.load(_ci_result(macro.WHOLE, standby.STEERED))
    figures = cells.assemble(*_cell_runs(extraction)).figures
    nominal, _ = macro.cell_current(counts, figures, 25, "nominal")
    total = (combined.supply + nominal) * TT.vdd
    assert macro.whole_misses(whole, total, parts, TT.vdd, setup.array.nets) == []
    states = list(parts.latch_states(TT.vdd).values())
    assert states.count("BR low") == 32 and states.count(standby.BOTH_HIGH) == 32


def _cell_runs(extraction):
    layout = cells.layout_for(extraction, TT, config.macro_netlist(MACRO))
    tasks = cells.tasks_for(layout, MACRO, TT, config.CI_CELL_SAMPLES)
    outcomes = {}
    for task in tasks:
        outcomes[task[2][2]] = cells.run_one(task)
    return layout, tasks, outcomes


# THE RANDOM PATTERN'S TIED COLUMNS
# Fixture runs of the race from precharge at nominal, made before the figures took each bit's
# held state: only the tied columns started one side from VDD/2, every other latch raced.
RANDOM_RUNS = config.ROOT / "tests" / "fixtures" / "standby_random"
PORT_1_ARRAY = "xbank0.xport_data1.xsense_amp_array1"


def _random_run(state, steer):
    name = standby.run_name(macro.PARTS, state, "random", 25, steer=steer)
    return standby.Result.load(RANDOM_RUNS / f"{name}.json")


def test_tied_columns_follow_their_start_in_both_states():
    """Columns 8 and 42 are tied and selected by port 1's column mux, so sense amplifiers 4 and
    21 of port 1 settle on the side that started from VDD/2."""
    for state in (standby.DESELECTED, "port 0 selected"):
        for steer in standby.STARTS:
            latches = _random_run(state, steer).latch_states(1.8)
            for index in (4, 21):
                assert latches[f"{PORT_1_ARRAY}.xsa_d{index}"] == steer


@pytest.mark.xfail(strict=True, reason="listed miss of the race from precharge, which no figure "
                   "takes since the held states: columns near balance (sense amplifier 8 of "
                   "port 1) settle by the race in one state and not in the other, so the larger "
                   "start gives 99.90 uW deselected and 102.66 uW with port 0 selected")
def test_random_pattern_gives_one_figure_in_both_states():
    """The tied columns' sense amplifiers follow their start in both states, and the larger
    start gives port 1's sense amplifiers the same share deselected and with port 0
    selected."""
    taken, flipped = {}, {}
    for state in (standby.DESELECTED, "port 0 selected"):
        runs = {steer: _random_run(state, steer) for steer in standby.STARTS}
        ours, theirs = (runs[steer].latch_states(1.8) for steer in standby.STARTS)
        flipped[state] = {path for path in ours if ours[path] != theirs[path]}
        taken[state] = max(runs.values(), key=lambda run: run.supply)
    assert flipped[standby.DESELECTED] == flipped["port 0 selected"] != set()
    assert all(".xport_data1." in path for path in flipped[standby.DESELECTED])
    first, second = (taken[state] for state in (standby.DESELECTED, "port 0 selected"))
    assert first.steer == second.steer
    assert first.shares[PORT_1_ARRAY] == pytest.approx(second.shares[PORT_1_ARRAY], rel=1e-3,
                                                       abs=0)
