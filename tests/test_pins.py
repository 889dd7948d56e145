from pathlib import Path

import numpy as np
import pytest

from whetleak import config, netlist, pins, standby

from conftest import MACRO, TT

VDD = TT.vdd
REPORT = Path(__file__).resolve().parent.parent / "reports" / f"pin_capacitance_{MACRO}_tt.txt"


def pin(name="din0[0]", rise=4.8e-15, fall=4.8e-15, swing_rise=VDD, swing_fall=-VDD):
    """A pin of the given rise and fall capacitance in F over full swings."""
    return pins.Pin(name, rise * swing_rise, -fall * abs(swing_fall), swing_rise, swing_fall)


# THE COMMITTED REPORT
def printed_pins(text, temp):
    lines = text.splitlines()
    start = lines.index(f"PINS AT {temp:g} C") + 2
    rows = {}
    for line in lines[start:]:
        if not line.strip():
            break
        words = line.split()
        rows.setdefault(words[0], []).append([float(word) for word in words[1:]])
    return rows


def test_capacitance_by_hand_from_the_printed_charge_and_swing():
    rows = printed_pins(REPORT.read_text(), pins.TEMPS[0])
    (charge_rise, swing_rise, rise, charge_fall, swing_fall, fall, _), = rows["din0[0]"]
    assert rise == pytest.approx(charge_rise * 1e-15 / swing_rise * 1e12, rel=2e-4, abs=0)
    assert fall == pytest.approx(charge_fall * 1e-15 / swing_fall * 1e12, rel=2e-4, abs=0)
    assert 0.001 < rise < 0.05  # a few gates of a flip-flop's input


def test_report_has_every_input_pin_once():
    text = REPORT.read_text()
    assert text.splitlines()[1] == "Made by: whetleak pins"
    directions = netlist.pin_directions(config.macro_netlist(MACRO), MACRO)
    for temp in pins.TEMPS:
        rows = printed_pins(text, temp)
        assert sorted(rows) == sorted(pins.input_pins(directions))
        assert all(len(found) == 1 for found in rows.values())


# PLAN
def test_clocks_go_last_and_every_edge_has_its_own_window():
    order = pins.schedule(["clk0", "din0[0]", "csb0", "clk1", "web0"])
    assert order == ["din0[0]", "csb0", "web0", "clk0", "clk1"]
    timed = pins.windows(order)
    spans = sorted((start, end) for edges in timed.values() for _, start, end in edges)
    assert len(spans) == 10
    assert all(end <= following for (_, end), (following, _) in zip(spans, spans[1:]))
    assert [edge for edge, _, _ in timed["csb0"]] == ["fall", "rise"]
    assert [edge for edge, _, _ in timed["din0[0]"]] == ["rise", "fall"]


def test_a_pin_scheduled_twice_fails():
    with pytest.raises(pins.PinError, match=r"din0\[0\]"):
        pins.windows(["din0[0]", "csb0", "din0[0]"])


# CHECKS
def test_every_pin_measured_once():
    inputs = ["din0[0]", "csb0"]
    assert pins.coverage_misses(inputs, [pin("din0[0]"), pin("csb0")]) == []
    assert pins.coverage_misses(inputs, [pin("din0[0]")]) == ["pin csb0 is not measured"]
    assert pins.coverage_misses(inputs, [pin("din0[0]"), pin("csb0"), pin("din0[0]")]) == [
        "pin din0[0] is measured 2 times"]
    assert pins.coverage_misses(inputs, [pin("din0[0]"), pin("csb0"), pin("dout0[0]")]) == [
        "pin dout0[0] is not an input of the port list"]


def test_charge_sign_on_each_edge():
    assert pins.sign_misses(pin(rise=1e-21, fall=1e-21)) == []
    missed = pins.sign_misses(pins.Pin("csb0", 0.0, -1e-15, VDD, -VDD))
    assert len(missed) == 1 and "csb0" in missed[0] and "rise" in missed[0]
    missed = pins.sign_misses(pins.Pin("csb0", 1e-15, 1e-21, VDD, -VDD))
    assert len(missed) == 1 and "csb0" in missed[0] and "fall" in missed[0]


def test_swing_just_inside_and_outside():
    least = pins.SWING_SHARE * VDD
    assert pins.swing_misses(pin(swing_rise=least + 1e-6, swing_fall=-least - 1e-6), VDD) == []
    assert len(pins.swing_misses(pin(swing_rise=least - 1e-6), VDD)) == 1
    assert len(pins.swing_misses(pin(swing_fall=-least + 1e-6), VDD)) == 1


def test_rise_against_fall_just_inside_and_outside():
    bound = pins.RISE_FALL_BOUND

    def apart(share):
        # rise and fall whose difference is share of their mean
        return pin("web0", rise=(1 + share / 2) * 1e-15, fall=(1 - share / 2) * 1e-15)

    assert pins.agreement_misses(apart(bound * 0.99)) == []
    assert pins.agreement_misses(apart(-bound * 0.99)) == []
    missed = pins.agreement_misses(apart(bound * 1.01))
    assert len(missed) == 1 and "web0" in missed[0]
    assert len(pins.agreement_misses(apart(-bound * 1.01))) == 1


def test_lone_pin_just_inside_and_outside():
    alone = pin(rise=4.8e-15, fall=4.7e-15)
    inside = 1 + pins.ALONE_BOUND * 0.99
    outside = 1 + pins.ALONE_BOUND * 1.01
    assert pins.alone_misses(pin(rise=4.8e-15 * inside, fall=4.7e-15 / inside), alone) == []
    missed = pins.alone_misses(pin(rise=4.8e-15 * outside, fall=4.7e-15), alone)
    assert len(missed) == 1 and "din0[0]" in missed[0] and "rise" in missed[0]
    missed = pins.alone_misses(pin(rise=4.8e-15, fall=4.7e-15 * (2 - outside)), alone)
    assert len(missed) == 1 and "fall" in missed[0]


def test_checks_together_name_the_pin():
    inputs = ["din0[0]", "csb0", "clk0"]
    good = [pin("din0[0]"), pin("csb0"), pin("clk0", rise=1.8e-15, fall=1.78e-15)]
    assert pins.misses_of(inputs, good, pin("din0[0]"), VDD) == []
    bad = good[:2] + [pin("clk0", rise=1.8e-15, fall=1.6e-15)]
    missed = pins.misses_of(inputs, bad, pin("din0[0]"), VDD)
    assert len(missed) == 1 and "clk0" in missed[0]


# FIGURES FROM A RUN
def raw_of(order, pins_list, charges, end=None):
    """Names and values as a run saves them: each pin's source swinging through its windows and
    its integrator stepping by its charge at each edge."""
    timed = pins.windows(order)
    times = np.linspace(0, end or pins.stop_time(order), 4001)
    names, columns = ["time"], [times]
    for k, name in enumerate(pins_list):
        volts = np.full_like(times, pins.base_level(name) * VDD)
        charge = np.zeros_like(times)
        for edge, start, _ in timed.get(name, []):
            after = times >= start + pins.LEAD + pins.RAMP
            volts[after] = VDD if edge == "rise" else 0.0
            step = charges[name] if edge == "rise" else -charges[name]
            charge[after] += step / pins.CHARGE_SCALE
        names += [f"v({name})", f"v(charge{k})"]
        columns += [volts, charge]
    return names, np.column_stack(columns), timed


def test_figures_read_from_the_run():
    order = ["din0[0]", "csb0"]
    names, values, timed = raw_of(order, order, {"din0[0]": 8.6e-15, "csb0": 8.5e-15})
    measured = pins.read_pins(names, values, timed, order)
    assert [found.name for found in measured] == order
    assert measured[0].rise_pf == pytest.approx(8.6e-15 / VDD * 1e12, rel=1e-12)
    assert measured[1].fall_pf == pytest.approx(8.5e-15 / VDD * 1e12, rel=1e-12)
    assert measured[1].swing_fall_v == pytest.approx(-VDD)


def test_a_missing_figure_fails():
    order = ["din0[0]", "csb0"]
    names, values, timed = raw_of(order, order, {"din0[0]": 8.6e-15, "csb0": 8.5e-15})
    kept = [k for k, name in enumerate(names) if name != "v(charge1)"]
    with pytest.raises(pins.PinError, match="pin csb0: the run saved no v.charge1."):
        pins.read_pins([names[k] for k in kept], values[:, kept], timed, order)


def test_a_garbled_figure_fails():
    order = ["din0[0]", "csb0"]
    names, values, timed = raw_of(order, order, {"din0[0]": 8.6e-15, "csb0": 8.5e-15})
    values[100, names.index("v(din0[0])")] = np.nan
    with pytest.raises(pins.PinError, match=r"pin din0\[0\]: v\(din0\[0\]\) is not finite"):
        pins.read_pins(names, values, timed, order)


def test_a_run_that_ends_early_fails():
    order = ["din0[0]", "csb0"]
    names, values, timed = raw_of(order, order, {"din0[0]": 8.6e-15, "csb0": 8.5e-15},
                                  end=pins.stop_time(order) - pins.WINDOW)
    with pytest.raises(pins.PinError, match="pin csb0: the run ended"):
        pins.read_pins(names, values, timed, order)


def test_flip_flops_read_back_just_inside_and_outside():
    circuit = standby.Circuit("toy", VDD, (), "vccd1", "vssd1", (), (), (),
                              (("csb_q", "csb0"), ("din_q", "din0[0]")), (), ())
    high, low = (1 - standby.LEVEL_MARGIN) * VDD, standby.LEVEL_MARGIN * VDD
    names = ["time", "v(csb_q)", "v(din_q)"]

    def misses(csb_q, din_q):
        values = np.array([[0.0, csb_q, din_q], [1e-9, csb_q, din_q]])
        return pins.state_misses(names, values, circuit, 5e-10, VDD)

    assert misses(high + 1e-6, low - 1e-6) == []
    assert misses(high - 1e-6, low - 1e-6) == ["csb_q at 1.620 V, not high"]
    assert misses(high + 1e-6, low + 1e-6) == ["din_q at 0.180 V, not low"]


# DECK
def toy_bench(folder, farads):
    """Plain capacitors on the pins, in place of the periphery."""
    path = Path(folder) / "toy.sp"
    path.write_text("".join(f"c{k} {name} 0 {value:g}\n"
                            for k, (name, value) in enumerate(farads.items())))
    directions = tuple((name, "i") for name in farads) + (("vccd1", "b"), ("vssd1", "b"))
    circuit = standby.Circuit("toy", VDD, directions, "vccd1", "vssd1", (), (), (), (), (), ())
    return pins.Bench("toy", TT, path, "", circuit, "", tuple(farads), 0.0)


def test_deck_gives_each_pin_its_own_source_and_integrator(tmp_path):
    bench = toy_bench(tmp_path, {"din0[0]": 5e-15, "csb0": 3e-15, "clk0": 2e-15})
    text, timed = pins.deck(bench, ["din0[0]"], "din0[0] alone")
    assert list(timed) == ["din0[0]"]
    for k, name in enumerate(bench.pins):
        assert sum(line.startswith(f"vpin{k} {name} 0 ") for line in text.splitlines()) == 1
        assert f"fcharge{k} 0 charge{k} vpin{k} -1" in text
    assert "vpin1 csb0 0 1.8\n" in text and "vpin2 clk0 0 pwl(0 0 1e-09 0 " in text


@pytest.mark.spice
def test_capacitors_measured_through_the_deck(tmp_path):
    farads = {"din0[0]": 5e-15, "csb0": 3e-15, "clk0": 2e-15}
    bench = toy_bench(tmp_path, farads)
    measured, _ = pins.run(bench, pins.schedule(list(farads)), "capacitors", tmp_path / "run")
    assert [found.name for found in measured] == list(farads)
    for found in measured:
        assert found.rise_pf == pytest.approx(farads[found.name] * 1e12, rel=1e-3, abs=0)
        assert found.fall_pf == pytest.approx(farads[found.name] * 1e12, rel=1e-3, abs=0)
