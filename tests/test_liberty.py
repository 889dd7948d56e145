import json
import math
import re

import pytest

from whetleak import config, liberty, macro, mismatch, netlist, standby
from whetleak.steps import figures_path

from conftest import MACRO, TT
from test_macro import leakage

STATES = ("deselected", "port 0 selected", "port 1 selected")
LEVELS = {"deselected": {"csb0": 1, "csb1": 1}, "port 0 selected": {"csb0": 0, "csb1": 1},
          "port 1 selected": {"csb0": 1, "csb1": 0}}


def parts(total, vdd=1.8, cells=2e-9, tables=3e-6):
    return {"supply_a": total / vdd - cells, "cells_a": cells, "cells_nominal_a": cells,
            "tables_settled_a": tables, "total_w": total, "nominal_total_w": total}


def point(state, pattern, totals, temp=25, nominal=1e-4, counts=True):
    return {"state": state, "pattern": pattern, "temp": temp, "counts": counts,
            "nominal": parts(nominal), "samples": [dict(parts(total), seed=8801 + k)
                                                   for k, total in enumerate(totals)]}


def record(points, left_out=(), unsampled=(), temps=(25,)):
    return {"macro": MACRO, "corner": "tt", "section": "tt_mm", "vdd": 1.8,
            "made_by": "whetleak macro --samples 3", "ci": False, "states": list(STATES),
            "patterns": ["all 0", "all 1"], "temps": list(temps), "sampled": [],
            "left_out": [list(row) for row in left_out],
            "unsampled": [list(row) for row in unsampled], "left_patterns": [],
            "factor_checks": [], "kit_w": 9.516e-6, "kit_file": "kit.lib", "points": points}


def full_record():
    points = []
    for k, state in enumerate(STATES[:2]):
        points.append(point(state, "all 0", [1e-4, 1.2e-4, 1.4e-4]))
        points.append(point(state, "all 1", [4e-4 + k * 1e-5, 5e-4, 6e-4]))
    return record(points, left_out=[("port 1 selected", 25, "macro:port1_selected_25C")])


# NAMES AND PORTS
def test_library_name_as_the_kit_names_its_macro_libraries():
    assert liberty.library_name(MACRO, TT, 25) == f"{MACRO}_TT_1p8V_25C"
    assert liberty.library_name(MACRO, TT, 100) == f"{MACRO}_TT_1p8V_100C"
    assert liberty.library_name(MACRO, config.CORNERS["tt_1v70"], 25) == f"{MACRO}_TT_1p7V_25C"
    assert liberty.library_name(MACRO, config.CORNERS["ss"], 25) == f"{MACRO}_SS_1p8V_25C"


def test_area_and_pins_from_the_lef_by_hand():
    area, pins = liberty.read_lef(liberty.lef_path(MACRO), MACRO)
    assert area == pytest.approx(479.78 * 397.5, rel=1e-12)
    assert pins["din0[0]"] == ("i", "SIGNAL")
    assert pins["dout1[31]"] == ("o", "SIGNAL")
    assert pins["vccd1"] == ("b", "POWER")
    assert pins["vssd1"] == ("b", "GROUND")


def test_pin_direction_and_bus_width_against_the_spice_port_list():
    text = config.macro_netlist(MACRO).read_text()
    header = re.search(rf"^\.SUBCKT {MACRO} (.*)$", text, re.MULTILINE | re.IGNORECASE)[1].split()
    din = [name for name in header if name.startswith("din0[")]
    info = re.search(r"din0\[5\]:(\w)", text)[1]
    lef = liberty.read_lef(liberty.lef_path(MACRO), MACRO)
    items = {item.name: item for item in liberty.group_buses(liberty.macro_ports(
        config.macro_netlist(MACRO), lef, MACRO))}
    assert items["din0"].width == len(din) == 32
    assert items["din0"].direction == info.lower() == "i"
    assert [bit.name for bit in items["din0"].bits] == din
    assert items["csb0"].direction == "i"
    assert items["dout0"].direction == "o"


TOY_SPICE = """.SUBCKT toy a[1] a[0] y vdd gnd
*.PININFO a[1]:I a[0]:I y:O vdd:B gnd:B
xbuf a[0] y vdd gnd buffer
.ENDS
"""


def toy_lef(y_direction="OUTPUT", extra=""):
    pins = [("a[1]", "INPUT", "SIGNAL"), ("a[0]", "INPUT", "SIGNAL"),
            ("y", y_direction, "SIGNAL"), ("vdd", "INOUT", "POWER"), ("gnd", "INOUT", "GROUND")]
    text = "MACRO toy\n  SIZE 2 BY 3 ;\n"
    for name, direction, use in pins:
        text += f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {use} ;\n  END {name}\n"
    return text + extra + "END toy\n"


def toy_ports(tmp_path, lef_text):
    (tmp_path / "toy.spice").write_text(TOY_SPICE)
    (tmp_path / "toy.lef").write_text(lef_text)
    lef = liberty.read_lef(tmp_path / "toy.lef", "toy")
    return lef, liberty.macro_ports(tmp_path / "toy.spice", lef, "toy")


def test_ports_that_agree_are_read(tmp_path):
    lef, ports = toy_ports(tmp_path, toy_lef())
    assert lef[0] == 6
    items = liberty.group_buses(ports)
    assert [(item.name, item.direction) for item in items] == [("a", "i"), ("y", "o")]


def test_ports_that_disagree_are_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="input in the SPICE|output in the SPICE"):
        toy_ports(tmp_path, toy_lef("INPUT"))
    extra = "  PIN z\n    DIRECTION INPUT ;\n  END z\n"
    with pytest.raises(liberty.LibertyError, match="only in the LEF"):
        toy_ports(tmp_path, toy_lef(extra=extra))
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        toy_ports(tmp_path, toy_lef().replace("  SIZE 2 BY 3 ;\n", ""))
    with pytest.raises(liberty.LibertyError, match="cannot read SIZE"):
        toy_ports(tmp_path, toy_lef().replace("SIZE 2 BY 3", "SIZE 2 BY x"))


def test_bus_with_a_gap_or_mixed_directions_is_refused():
    gap = [liberty.Port("a[2]", "i"), liberty.Port("a[0]", "i")]
    with pytest.raises(liberty.LibertyError, match="bits"):
        liberty.group_buses(gap)
    mixed = [liberty.Port("a[1]", "i"), liberty.Port("a[0]", "o")]
    with pytest.raises(liberty.LibertyError, match="mixes"):
        liberty.group_buses(mixed)


# PIN CAPACITANCE
def write_pins(path, names, rise="0.003", drop=None, temp="25"):
    pins = {name: {"rise_pf": rise, "fall_pf": 0.002} for name in names if name != drop}
    other = {name: {"rise_pf": 0.004, "fall_pf": 0.005} for name in names}
    path.write_text(json.dumps({"made_by": "whetleak pins", "corner": "tt", "vdd": 1.8,
                                "temps": {temp: pins, "100": other}}))
    return path


def test_pins_read_in_farads_at_their_temperature(tmp_path):
    path = write_pins(tmp_path / "pins.json", ["a", "b"])
    figures, made_by = liberty.load_pins(path, ["a", "b"], 25)
    assert figures["a"] == pytest.approx((3e-15, 2e-15), rel=1e-12)
    assert made_by == "whetleak pins"
    figures, _ = liberty.load_pins(path, ["a", "b"], 100.0)
    assert figures["b"] == pytest.approx((4e-15, 5e-15), rel=1e-12)


def test_pins_missing_garbled_or_not_positive_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no capacitance"):
        liberty.load_pins(write_pins(tmp_path / "a.json", ["a", "b"], drop="b"), ["a", "b"], 25)
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.load_pins(write_pins(tmp_path / "b.json", ["a"], rise="x"), ["a"], 25)
    with pytest.raises(liberty.LibertyError, match="positive"):
        liberty.load_pins(write_pins(tmp_path / "c.json", ["a"], rise="-0.001"), ["a"], 25)
    with pytest.raises(liberty.LibertyError, match="no pins at 0 C"):
        liberty.load_pins(write_pins(tmp_path / "e.json", ["a"]), ["a"], 0)
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.load_pins(tmp_path / "none.json", ["a"], 25)
    (tmp_path / "d.json").write_text('{"made_by": "x", "temps": {"25": {"a": {"rise_pf"')
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.load_pins(tmp_path / "d.json", ["a"], 25)


# LEAKAGE FIGURES
def test_mean_and_standard_error_by_hand():
    figures, _ = liberty.state_figures(record([point("deselected", "all 0", [1e-4, 2e-4, 3e-4])]),
                                       25)
    figure = figures["deselected"]
    assert figure.mean == pytest.approx(2e-4, rel=1e-12)
    assert figure.error == pytest.approx(1e-4 / math.sqrt(3), rel=1e-12)
    assert figure.nominal == pytest.approx(1e-4, rel=1e-12)
    assert figure.array == pytest.approx((3e-6 + 2e-9) * 1.8, rel=1e-12)
    assert figure.samples == 3


def test_largest_pattern_taken_in_both_orders():
    low = point("deselected", "all 0", [1e-4, 1e-4])
    high = point("deselected", "all 1", [5e-4, 5.2e-4])
    for points in ([low, high], [high, low]):
        figure = liberty.state_figures(record(points), 25)[0]["deselected"]
        assert figure.pattern == "all 1"
        assert figure.least_pattern == "all 0"
        assert figure.mean == pytest.approx(5.1e-4, rel=1e-12)


def test_largest_and_least_state_in_both_orders():
    figures = liberty.state_figures(full_record(), 25)[0]
    assert liberty.largest_state(figures).state == "port 0 selected"
    assert liberty.least_state(figures).state == "deselected"
    reversed_figures = dict(reversed(list(figures.items())))
    assert liberty.largest_state(reversed_figures).state == "port 0 selected"
    assert liberty.least_state(reversed_figures).state == "deselected"
    with pytest.raises(liberty.LibertyError):
        liberty.largest_state({})


def test_unsampled_pattern_and_left_out_states_carry_their_reasons():
    points = [point("deselected", "all 0", [1e-4, 2e-4]), point("deselected", "all 1", []),
              point("port 0 selected", "all 0", [1e-4, 2e-4]),
              point("port 0 selected", "random", [9e-4, 9e-4], counts=False)]
    figures, reasons = liberty.state_figures(
        record(points, unsampled=[("port 1 selected", 25, "macro:port1_selected_mismatch")]), 25)
    assert list(figures) == ["port 0 selected"]
    assert figures["port 0 selected"].pattern == "all 0"  # the left-out pattern is not taken
    assert "all 1 not sampled" in reasons["deselected"]
    assert reasons["port 1 selected"] == "macro:port1_selected_mismatch in signoff/pending"


def test_total_against_its_parts_just_inside_and_outside():
    inside = point("deselected", "all 0", [1e-4, 2e-4])
    inside["samples"][1]["total_w"] *= 1 + 0.5e-9
    liberty.state_figures(record([inside]), 25)
    outside = point("deselected", "all 0", [1e-4, 2e-4])
    outside["samples"][1]["total_w"] *= 1 + 2e-9
    with pytest.raises(liberty.LibertyError, match="sum of its parts"):
        liberty.state_figures(record([outside]), 25)


def test_figures_missing_garbled_or_with_a_missed_factor_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.load_figures(tmp_path / "none.json")
    garbled = full_record()
    garbled["points"][0]["samples"][0]["cells_a"] = "nan"
    (tmp_path / "garbled.json").write_text(json.dumps(garbled))
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.load_figures(tmp_path / "garbled.json")
    (tmp_path / "cut.json").write_text(json.dumps(full_record())[:500])
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.load_figures(tmp_path / "cut.json")
    missed = full_record()
    missed["factor_checks"] = [{"temp": 25, "gated": True, "difference": 0.11, "met": False}]
    (tmp_path / "missed.json").write_text(json.dumps(missed))
    with pytest.raises(liberty.LibertyError, match="mismatch factor"):
        liberty.load_figures(tmp_path / "missed.json")


def test_macro_step_drops_earlier_figures_when_it_starts(monkeypatch, tmp_path, extraction):
    monkeypatch.setattr(config, "BUILD", tmp_path)
    stale = figures_path(MACRO, TT)
    stale.parent.mkdir(parents=True)
    stale.write_text(json.dumps(full_record()))
    with pytest.raises(macro.MacroError, match="run `whetleak extract`"):
        macro.macro_step(extraction, TT, None, "whetleak macro")
    assert not stale.exists()


def test_macro_step_figure_carried_into_the_record():
    """The macro step's mean of its samples, as its report gives it, is the figure the Liberty
    takes."""
    nominal = leakage(1e-4)
    totals = [3e-4, 4e-4, 6e-4]
    samples = [leakage(total) for total in totals]
    plan = macro.plan_for(TT, list(STATES), ci=True)
    outcome = macro.Outcome(TT, plan, [nominal], {}, {}, [], [], [], None,
                            (9.516e-6, "kit.lib"), {},
                            samples={("deselected", "all 0", 25): samples}, factor_checks=[])
    made = macro.figures_record(outcome, MACRO, [8801, 8802, 8803], "whetleak macro --ci", True)
    assert [sample["seed"] for sample in made["points"][0]["samples"]] == [8801, 8802, 8803]
    assert made["ci"] is True
    figure = liberty.state_figures(made, 25)[0]["deselected"]
    assert figure.mean == pytest.approx(mismatch.spread(totals).mean, rel=1e-12)
    assert figure.mean == pytest.approx(sum(totals) / 3, rel=1e-12)


# TEXT AND READING BACK
def written(tmp_path=None):
    lef = liberty.read_lef(liberty.lef_path(MACRO), MACRO)
    ports = liberty.macro_ports(config.macro_netlist(MACRO), lef, MACRO)
    capacitance = {port.name: (2e-15 + k * 1e-17, 1.5e-15 + k * 1e-17)
                   for k, port in enumerate(ports) if port.direction == "i"}
    figures, reasons = liberty.state_figures(full_record(), 25)
    name = liberty.library_name(MACRO, TT, 25)
    supplies = [port for port in ports if port.use != "SIGNAL"]
    text = liberty.library_text(name, MACRO, TT, 25, lef[0], liberty.group_buses(ports),
                                supplies, capacitance, figures, reasons, LEVELS,
                                {"liberty": "whetleak liberty", "macro": "whetleak macro",
                                 "pins": "whetleak pins"})
    return text, name, lef[0], ports, capacitance, figures


def test_written_leakage_against_the_figures():
    text, name, area, ports, capacitance, figures = written()
    found = liberty.read_library(text, name)
    assert found["leakage"]["csb0 & csb1"] * 1e-3 == pytest.approx(
        figures["deselected"].mean, rel=1e-5)
    assert found["leakage"]["!csb0 & csb1"] * 1e-3 == pytest.approx(
        figures["port 0 selected"].mean, rel=1e-5)
    assert "csb0 & !csb1" not in found["leakage"]
    assert found["cell_leakage"] == found["leakage"]["csb0 & csb1"]
    assert found["area"] == pytest.approx(479.78 * 397.5, rel=1e-12)
    assert found["pins"]["din0[3]"][0] == "input"
    assert found["pins"]["dout1[0]"] == ("output", None)
    assert text.splitlines()[0] == "/* Made by: whetleak liberty */"
    assert "port 1 selected is left out: macro:port1_selected_25C" in text
    assert liberty.read_back_misses(found, name, MACRO, area, ports, capacitance, figures,
                                    LEVELS) == []


def test_read_back_catches_swapped_states_and_a_wrong_pin():
    text, name, area, ports, capacitance, figures = written()
    values = re.findall(r"      value : (\S+);", text)
    swapped = text.replace(f"value : {values[0]};", "value : FIRST;")
    swapped = swapped.replace(f"value : {values[1]};", f"value : {values[0]};")
    swapped = swapped.replace("value : FIRST;", f"value : {values[1]};")
    found = liberty.read_library(swapped, name)
    misses = liberty.read_back_misses(found, name, MACRO, area, ports, capacitance, figures,
                                      LEVELS)
    assert any("when csb0 & csb1" in miss for miss in misses)
    wrong = dict(capacitance, **{"csb1": (4e-15, 4e-15)})
    found = liberty.read_library(text, name)
    assert any("csb1" in miss for miss in liberty.read_back_misses(
        found, name, MACRO, area, ports, wrong, figures, LEVELS))


def test_liberty_of_another_kit_is_refused():
    text, name, *_ = written()
    with pytest.raises(liberty.LibertyError, match="nokit"):
        liberty.read_library(text.replace("on kit sky130A,", "on kit nokit,"), name)
    with pytest.raises(liberty.LibertyError, match="cannot parse"):
        liberty.read_library(text[: len(text) // 2], name)


def test_step_refuses_another_kit(extraction):
    with pytest.raises(liberty.LibertyError, match="nokit"):
        liberty.liberty_step(extraction, TT, "whetleak liberty --kit nokit", kit="nokit")


def test_when_of_the_select_levels():
    assert liberty.when_of({"csb1": 0, "csb0": 1}) == "csb0 & !csb1"
    assert liberty.when_of(LEVELS["deselected"]) == "csb0 & csb1"
    directions = netlist.pin_directions(config.macro_netlist(MACRO), MACRO)
    assert standby.leakage_states(directions) == LEVELS


# COMMITTED LIBERTY
def committed():
    paths = sorted(liberty.liberty_folder().glob("*.lib"))
    if not paths:
        pytest.fail("liberty/ holds no Liberty: run `whetleak liberty`")
    return paths


def mismatch_lines():
    path = config.REPORTS / f"macro_leakage_{MACRO}_tt.txt"
    if not path.exists():
        pytest.fail(f"{path} is missing")
    found = {}
    for state, temp, pattern, mean in re.findall(
            r"^Under mismatch, (.+?), (\d+) C: (.+?), mean ([\d.]+) uW", path.read_text(),
            re.MULTILINE):
        found[(state, float(temp))] = (pattern, float(mean) * 1e-6)
    if not found:
        pytest.fail(f"{path} gives no figure under mismatch")
    return found


def test_committed_liberty_against_the_macro_report():
    report = mismatch_lines()
    for path in committed():
        found = liberty.read_library(path.read_text(), path.stem)
        temp = found["temperature"]
        carried = {state: found["leakage"][liberty.when_of(levels)]
                   for state, levels in LEVELS.items()
                   if liberty.when_of(levels) in found["leakage"]}
        assert carried, path
        for state, value in carried.items():
            assert value * 1e-3 == pytest.approx(report[(state, temp)][1], rel=2e-5), (path, state)
        for state in set(LEVELS) - set(carried):
            assert (state, temp) not in report, (path, state)
            assert f"/* {state} is left out:" in path.read_text()
        assert found["cell_leakage"] == found["leakage"]["csb0 & csb1"]


def test_committed_pin_capacitance_against_the_pin_report():
    path = config.REPORTS / f"pin_capacitance_{MACRO}_tt.txt"
    if not path.exists():
        pytest.fail(f"{path} is missing")
    text = path.read_text()
    for found in (liberty.read_library(lib.read_text(), lib.stem) for lib in committed()):
        temp = found["temperature"]
        table = re.search(rf"^PINS AT {temp:g} C$(.*?)^CHECKS AT", text, re.MULTILINE | re.DOTALL)
        assert table, temp
        for pin in ("csb0", "din0[0]", "clk1"):
            row = re.search(rf"^{re.escape(pin)}\s+(.*)$", table[1], re.MULTILINE)
            assert row, pin
            values = [float(value) for value in row[1].split()]
            rise, fall = values[2], values[5]
            assert found["pins"][pin][1] == pytest.approx((rise + fall) / 2, rel=1e-4), pin
