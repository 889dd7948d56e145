import json
from dataclasses import asdict, replace
from types import SimpleNamespace

import pytest

from whetleak import config, held, macro, standby

from conftest import MACRO, TT

VDD = 1.8
BITS = (("sa0", (("bl_0", "br_0"), ("bl_1", "br_1"))),
        ("sa1", (("bl_2", "br_2"), ("bl_3", "br_3"))))
CIRCUIT = SimpleNamespace(bits=BITS)
PORTS = {"sa0": 1, "sa1": 1}
LOW, HIGH = (0.2, 1.8), (1.8, 0.2)  # latch nodes reading BL low and BR low
NETS = ("bl_0", "br_0", "bl_1", "br_1", "bl_2", "br_2", "bl_3", "br_3", "rbl")


def run(shares, latches, rest=1e-6, volts=1.5, steer=""):
    """A periphery run whose bits draw shares ({path: A}) with their latches as given."""
    supply = rest + sum(shares.values())
    return standby.Result("parts", "deselected", "all 1", 25, 200, supply, supply, supply, 1e-3,
                          0.03, dict(shares, control=0.5e-6), dict.fromkeys(NETS, volts),
                          dict.fromkeys(NETS, 1e-3), {path: list(pair) for path, pair
                                                      in latches.items()},
                          {}, 1.0, "", steer, rest - 0.5e-6)


def combined(first, second):
    return held.combine({"BL low": first, "BR low": second}, CIRCUIT, PORTS, VDD)


# THE LARGER HELD STATE
def test_larger_and_lesser_held_state_in_both_orders():
    for bl_current, br_current, chosen, lesser in ((2e-6, 1e-6, "BL low", "BR low"),
                                                   (1e-6, 2e-6, "BR low", "BL low")):
        first = run({"sa0": bl_current, "sa1": 3e-9}, {"sa0": LOW, "sa1": LOW})
        second = run({"sa0": br_current, "sa1": 3e-9}, {"sa0": HIGH, "sa1": HIGH})
        found = combined(first, second)
        bit = found.bits[0]
        assert (bit.chosen, bit.current) == (chosen, max(bl_current, br_current))
        assert (bit.lesser, bit.lesser_current) == (lesser, min(bl_current, br_current))
        assert found.latches["sa0"] == chosen
        assert found.supply == pytest.approx(1e-6 + 2e-6 + 3e-9, rel=1e-12, abs=0)
        assert found.lesser_supply == pytest.approx(1e-6 + 1e-6 + 3e-9, rel=1e-12, abs=0)
        assert bit.held("BL low") and bit.held("BR low")


def test_a_start_that_fell_is_counted_once():
    # The BL-low start of sa0 fell to BR low: one state, taken once, at its larger reading.
    first = run({"sa0": 1.0e-6, "sa1": 3e-9}, {"sa0": HIGH, "sa1": LOW})
    second = run({"sa0": 1.1e-6, "sa1": 3e-9}, {"sa0": HIGH, "sa1": HIGH})
    found = combined(first, second)
    bit = found.bits[0]
    assert (bit.chosen, bit.current, bit.lesser, bit.lesser_current) == ("BR low", 1.1e-6, "",
                                                                          None)
    assert not bit.held("BL low") and bit.held("BR low")
    assert found.supply == pytest.approx(1e-6 + 1.1e-6 + 3e-9, rel=1e-12, abs=0)
    assert found.lesser_supply == found.supply
    shares = {share.port: share for share in held.port_shares([found])}
    assert shares[1].held == {"BL low": 1, "BR low": 2}
    assert shares[1].means["BR low"] == (pytest.approx((1.1e-6 + 3e-9) / 2, rel=1e-12), 2)


def test_steered_start_is_the_start_that_reached_the_chosen_state():
    # sa0: the BR-low start ends both high (nodes 1.79 and 1.63 V), drawing more than the
    # BL-low start's BL low, so the steered run starts it BR low. sa1 reads both high in both
    # starts and gets no start.
    weak = (1.794, 1.633)
    first = run({"sa0": 20e-9, "sa1": 3e-9}, {"sa0": LOW, "sa1": (1.8, 1.79)})
    second = run({"sa0": 105e-9, "sa1": 3e-9}, {"sa0": weak, "sa1": (1.8, 1.79)})
    found = combined(first, second)
    assert found.latches == {"sa0": standby.BOTH_HIGH, "sa1": standby.BOTH_HIGH}
    assert found.sides() == {"sa0": "BR low", "sa1": standby.BOTH_HIGH}
    circuit = SimpleNamespace(bits=BITS, latches=(("sa0", "dint", "dint_bar"),
                                                  ("sa1", "dint", "dint_bar")))
    assert standby.start_nets(circuit, found.sides()) == ("br_0", "br_1", "sa0.dint_bar")
    held_both = combined(run({"sa0": 2e-6, "sa1": 3e-9}, {"sa0": LOW, "sa1": LOW}),
                         run({"sa0": 1e-6, "sa1": 3e-9}, {"sa0": HIGH, "sa1": LOW}))
    assert held_both.sides() == {"sa0": "BL low", "sa1": "BL low"}


def test_rest_takes_the_larger_reading_and_bitlines_follow_the_chosen_run():
    first = run({"sa0": 2e-6, "sa1": 3e-9}, {"sa0": LOW, "sa1": LOW}, rest=1.2e-6, volts=1.1)
    second = run({"sa0": 1e-6, "sa1": 4e-9}, {"sa0": HIGH, "sa1": HIGH}, rest=1.0e-6, volts=1.6)
    found = combined(first, second)
    assert found.rests == pytest.approx((1.2e-6, 1.0e-6), rel=1e-12, abs=0)
    assert found.rest == pytest.approx(1.2e-6, rel=1e-12, abs=0)
    # sa0's columns from the BL-low run, sa1's from the BR-low run, the rest from the rest's.
    assert [found.bitlines[net] for net in ("bl_0", "br_1", "bl_2", "br_3", "rbl")] == \
        [1.1, 1.1, 1.6, 1.6, 1.1]
    assert found.groups == {"control": 0.5e-6}


def test_combination_needs_both_starts():
    first = run({"sa0": 2e-6, "sa1": 3e-9}, {"sa0": LOW, "sa1": LOW})
    with pytest.raises(held.HeldError, match="BR low"):
        held.combine({"BL low": first}, CIRCUIT, PORTS, VDD)


# THE STEERED CHECK
def _steered_case(total=1.0, bit=1.0, volts=0.0, latch=HIGH):
    first = run({"sa0": 1e-6, "sa1": 3e-9}, {"sa0": LOW, "sa1": LOW})
    second = run({"sa0": 2e-6, "sa1": 2e-9}, {"sa0": HIGH, "sa1": HIGH})
    found = combined(first, second)
    shares = {"sa0": 2e-6 * bit, "sa1": 3e-9}
    rest = found.supply * total - sum(shares.values())
    steered = run(shares, {"sa0": latch, "sa1": LOW}, rest=rest, volts=1.5)
    steered.bitlines["bl_2"] += volts
    return held.steered_check(found, steered, VDD)


def test_steered_check_just_inside_and_past_its_bounds():
    assert _steered_case().misses() == []
    # Total within 1%; sa0's bit alone carries the change, so it stays within 2% here.
    assert _steered_case(total=1.0099).misses() == []
    assert _steered_case(total=0.9901).misses() == []
    assert len(_steered_case(total=1.0101).misses()) == 1
    assert len(_steered_case(total=0.9899).misses()) == 1
    assert _steered_case(volts=0.0049).misses() == []
    assert _steered_case(volts=-0.0051).misses() == ["bl_2 -5.100 mV from the combination"]
    assert _steered_case(volts=0.0051).bitline[1] == "bl_2"
    bit = _steered_case(bit=1.021).misses()
    assert any(text.startswith("bit sa0 +2.100%") for text in bit)
    assert _steered_case(bit=1.019).misses() == []
    assert _steered_case(bit=0.981).bit == (pytest.approx(-0.019, rel=1e-9), "sa0")
    assert _steered_case(latch=LOW).misses()[-1] == ("1 sense amplifiers in another state, "
                                                     "first sa0")


def test_rerun_changes_in_both_orders():
    first = run({"sa0": 1e-6, "sa1": 3e-9}, {"sa0": LOW, "sa1": HIGH})
    second = run({"sa0": 1e-6, "sa1": 3e-9}, {"sa0": LOW, "sa1": LOW})
    assert held.rerun_changes(first, first, VDD) == []
    assert held.rerun_changes(first, second, VDD) == ["sa1"]
    assert held.rerun_changes(second, first, VDD) == ["sa1"]


# READING A RUN
def _written(tmp_path, change):
    record = asdict(run({"sa0": 1e-6, "sa1": 3e-9}, {"sa0": LOW, "sa1": LOW}))
    change(record)
    path = tmp_path / "parts_run.json"
    path.write_text(json.dumps(record))
    return path


def test_a_run_read_whole_and_each_fault_named_with_its_file(tmp_path):
    good = _written(tmp_path, lambda record: None)
    assert held.read_run(good, CIRCUIT).shares["sa0"] == 1e-6
    faults = {"no supply group": lambda record: record["shares"].pop("sa1"),
              "latch nodes of sa0": lambda record: record["latches"].pop("sa0"),
              "not a number": lambda record: record["shares"].update(sa0="1e-6 A"),
              "rest is nan": lambda record: record.update(rest=float("nan")),
              "two voltages": lambda record: record["latches"].update(sa1=[0.2])}
    for message, change in faults.items():
        path = _written(tmp_path, change)
        with pytest.raises(held.HeldError, match=message) as error:
            held.read_run(path, CIRCUIT)
        assert str(path) in str(error.value)
    path = tmp_path / "parts_run.json"
    path.write_text("{garbled")
    with pytest.raises(held.HeldError, match="parts_run.json"):
        held.read_run(path, CIRCUIT)


# RUNS OF THE CI SAMPLE
def _ci_run(start, part=macro.PARTS):
    path = standby.result_path(MACRO, TT, standby.run_name(part, standby.DESELECTED,
                                                           macro.CHECK_PATTERN, 25, steer=start))
    if not path.exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    return path


@pytest.fixture(scope="module")
def setup(extraction):
    return macro.setup_for(extraction, TT, config.macro_netlist(MACRO))


def test_bits_and_rest_sum_to_the_supply(setup):
    """A second reading of one simulation: every bit group and the rest, each through its own
    source, against the supply's own source."""
    for start in held.STARTS + (standby.STEERED,):
        result = held.read_run(_ci_run(start), setup.circuit)
        assert len(result.shares) == 66
        parts = result.rest + sum(result.shares.values())
        assert parts == pytest.approx(result.supply, rel=1e-6, abs=0)


def test_steered_run_meets_the_combined_figure(setup):
    """CI's nominal combination of both starts against the run steered into its states, every
    cell storing 1 at 25 C, where port 1's sense amplifiers carry most of the leakage."""
    starts = {start: held.read_run(_ci_run(start), setup.circuit) for start in held.STARTS}
    found = held.combine(starts, setup.circuit, setup.ports, TT.vdd)
    steered = held.read_run(_ci_run(standby.STEERED), setup.circuit)
    check = held.steered_check(found, steered, TT.vdd)
    assert check.misses() == []
    states = list(found.latches.values())
    assert states.count("BR low") == 32 and states.count(standby.BOTH_HIGH) == 32
    port_1 = sum(bit.current for bit in found.bits if bit.port == 1)
    assert port_1 > 0.5 * found.supply


def test_bit_blocks_of_the_first_macro(setup):
    bits = dict(setup.circuit.bits)
    assert len(bits) == 64 and sorted(set(setup.ports.values())) == [0, 1]
    assert all(len(pairs) == 2 for pairs in bits.values())
    columns = [pair for pairs in bits.values() for pair in pairs]
    assert len(columns) == len(set(columns)) == 128
    assert bits["xbank0.xport_data1.xsense_amp_array1.xsa_d8"] == (
        ("xbank0.bl_1_16", "xbank0.br_1_16"), ("xbank0.bl_1_17", "xbank0.br_1_17"))
    assert not any(net.startswith("rbl") for pair in columns for net in pair)
