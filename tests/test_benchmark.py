import re

import pytest

from whetleak import benchmark, config, netlist, sweep
from whetleak.benchmark import Timing

CASE = config.ROOT / "tests/cases/shared_macro.spice"


def case_path(tmp_path):
    path = tmp_path / "shared_macro.spice"
    path.write_text(CASE.read_text().replace("small_array.spice",
                                             str(config.ROOT / "tests/cases/small_array.spice")))
    return path


def small_deck(seconds=0):
    """A deck of one resistor that loads the kit's library, with a pause of its own."""
    pause = f"shell sleep {seconds}\n" if seconds else ""
    return (f"* benchmark probe\n{sweep.library_models('tt')}\nv1 a 0 1\nr1 a 0 1k\n"
            f".control\nop\n{pause}rusage all\n.endc\n.end\n")


def test_peak_memory_against_ngspices_own_figure(tmp_path):
    stdout, _, wall, peak, finished = benchmark.run_limited(small_deck(), tmp_path, 300)
    assert finished and wall > 0
    own = float(re.search(r"Maximum ngspice program size =\s*(\S+) MB", stdout)[1])
    # Resident memory against ngspice's own program size, close enough to catch a factor of 2
    # or kilobytes read as megabytes.
    assert own / 1.5 < peak < own * 1.5


def test_a_run_past_its_limit_is_stopped_and_said_so(tmp_path):
    _, _, wall, _, finished = benchmark.run_limited(small_deck(30), tmp_path, 2)
    assert not finished
    assert 2 <= wall < 20


def timing(flip_flops=2):
    return Timing("periphery", "shared", "klu", 10, 2, True, 1.0, 100.0, 60,
                  flip_flops=flip_flops)


RUSAGE = ("Total elapsed time (seconds) = 16.45 \nTotal iterations = 149\n"
          "Total analysis time (seconds) = 10.2\n")


def test_timing_read_from_the_output():
    out = RUSAGE + "supply_current = 4.5E-07\nflip_flop_0 = 1.8\nflip_flop_1 = 0.18001\n"
    read = benchmark.read_timing(timing(), out, "", 1.8, "case")
    assert read.parse_s == pytest.approx(6.25, rel=1e-12, abs=0)
    assert (read.analysis_s, read.iterations) == (10.2, 149)
    assert read.supply_a == 4.5e-7
    assert read.between_rails == 1


@pytest.mark.parametrize("value, between", [(0.17999, 0), (0.18001, 1), (1.61999, 1),
                                            (1.62001, 0)])
def test_between_rails_either_side_of_each_limit(value, between):
    out = RUSAGE + f"supply_current = 1e-7\nflip_flop_0 = {value}\n"
    assert benchmark.read_timing(timing(1), out, "", 1.8, "case").between_rails == between


@pytest.mark.parametrize("out, says", [
    ("supply_current = 1e-7\nflip_flop_0 = 1.8\nflip_flop_1 = 0\n", "no elapsed"),
    (RUSAGE + "flip_flop_0 = 1.8\nflip_flop_1 = 0\n", "no supply current"),
    (RUSAGE + "supply_current = 1e-7\nflip_flop_0 = 1.8\n", "1 flip-flop outputs for 2"),
    (RUSAGE + "supply_current = x\nflip_flop_0 = 1.8\nflip_flop_1 = 0\n", "not a number"),
    (RUSAGE + "Error: RHS \"v(a0[0])\" invalid\nsupply_current = 1e-7\n", "ngspice reported"),
])
def test_missing_or_garbled_output_fails(out, says):
    with pytest.raises(benchmark.BenchmarkError, match=says):
        benchmark.read_timing(timing(), out, "", 1.8, "case")


def test_sources_and_held_flip_flops(tmp_path):
    path = case_path(tmp_path)
    supplies, inputs, levels = benchmark.supplies_and_inputs(path, "shared_macro", 1.8)
    assert supplies == ["vsupply_vccd1 vccd1 0 1.8", "vground_vssd1 vssd1 0 0"]
    assert "vin1 csb 0 1.8" in inputs and "vin0 din 0 0" in inputs
    assert benchmark.held([("q_int", "din")], levels, ("vssd1", "vccd1")) == [
        "rhold0 q_int vssd1 1000"]
    with pytest.raises(benchmark.BenchmarkError, match="its input xff.n1 is no tied input"):
        benchmark.held([("q_int", "xff.n1")], levels, ("vssd1", "vccd1"))
    text = path.read_text()
    path.write_text(text.replace("vccd1:B", "vpwr:B"))
    with pytest.raises(netlist.NetlistError, match="no direction for vccd1"):
        benchmark.supplies_and_inputs(path, "shared_macro", 1.8)
    path.write_text(text.replace("vccd1:B", "vccd1:X"))
    with pytest.raises(netlist.NetlistError, match="cannot read the pin 'vccd1:X'"):
        benchmark.supplies_and_inputs(path, "shared_macro", 1.8)
    path.write_text(text.replace("vccd1", "vpwr"))
    with pytest.raises(benchmark.BenchmarkError, match="vpwr is neither a supply nor a ground"):
        benchmark.supplies_and_inputs(path, "shared_macro", 1.8)


def test_small_macro_periphery_in_both_forms(tmp_path):
    path = case_path(tmp_path)
    parts = [("periphery", "shared", "klu"), ("periphery", "kit", "klu"),
             ("whole", "shared", "sparse"), ("periphery", "shared", "sparse")]
    timings = benchmark.benchmark("shared_macro", parts, 300, 300, folder=tmp_path / "runs",
                                  path=path)
    shared, kit, whole, sparse = timings
    assert all(timing.finished for timing in timings)
    # The same periphery by a second simulation on the kit's own subcircuits, and by the other
    # linear solver.
    assert shared.supply_a > 1e-12
    assert shared.supply_a == pytest.approx(kit.supply_a, rel=1e-3, abs=0)
    assert shared.supply_a == pytest.approx(sparse.supply_a, rel=1e-3, abs=0)
    assert shared.flip_flops == kit.flip_flops == 1 and shared.between_rails == 0
    assert whole.supply_a > shared.supply_a
    for timing in timings:
        assert timing.wall_s >= timing.parse_s + timing.analysis_s > 0
    text = benchmark.report("shared_macro", timings, "case")
    assert "periphery  kit     klu" in text and "Made by: case" in text
    with pytest.raises(benchmark.BenchmarkError, match="no linear solver umfpack"):
        benchmark.benchmark("shared_macro", [("periphery", "shared", "umfpack")], 300, 300,
                            folder=tmp_path / "runs", path=path)


def test_periphery_of_the_first_macro_in_both_forms(tmp_path):
    # Every size of the periphery in simulation; the kit's form takes about 5 GB.
    parts = [("periphery", "shared", "klu"), ("periphery", "kit", "klu")]
    shared, kit = benchmark.benchmark(config.MACROS[0], parts, 900, 900, folder=tmp_path)
    assert shared.finished and kit.finished
    assert shared.flip_flops == kit.flip_flops == 55
    assert shared.between_rails == kit.between_rails == 0
    assert shared.supply_a > 1e-8
    assert shared.supply_a == pytest.approx(kit.supply_a, rel=1e-3, abs=0)
    assert kit.peak_mb > 10 * shared.peak_mb


# ONE DECK OF EACH KIND
PLAIN = "* plain probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"


def test_a_deck_is_timed_by_ngspices_own_figures(tmp_path):
    timing = benchmark.time_deck("probe", small_deck().replace("rusage all\n", ""), tmp_path)
    assert timing.parse_s > 0 and timing.analysis_s >= 0 and timing.iterations > 0
    assert timing.parse_s + timing.analysis_s <= timing.wall_s
    assert 10 < timing.peak_mb < 2000


def test_runs_per_core_minute_by_hand():
    timing = benchmark.DeckTiming("sweep", 7.5, 5.0, 2.5, 100, 160.0)
    assert timing.per_core_minute == pytest.approx(8.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, says", [
    ("* no control\nv1 a 0 1\nr1 a 0 1k\n.end\n", "one control block"),
    ("* two\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", "one control block"),
])
def test_a_deck_without_one_control_block_is_refused(text, says):
    with pytest.raises(benchmark.BenchmarkError, match=says):
        benchmark.with_rusage(text)


def test_a_deck_that_fails_is_no_timing(tmp_path):
    text = PLAIN.replace("r1 a 0 1k", "x1 a 0 no_such_cell")
    with pytest.raises(benchmark.BenchmarkError, match="exited with 1"):
        benchmark.time_deck("probe", text, tmp_path / "exit")
    text = PLAIN.replace("op\n", "dc v1 0 1 0.5\nmeas dc vx when v(a)=2\n")
    with pytest.raises(benchmark.BenchmarkError, match="ngspice reported"):
        benchmark.time_deck("probe", text, tmp_path / "measure")
