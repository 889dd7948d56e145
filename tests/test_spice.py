import os
import struct

import pytest

from whetleak import spice, standby


def test_parse_scalars_and_vectors():
    figures = spice.parse("Doing analysis at TEMP = 25.0\nv_out = 0.5\nis_a_t25_g0 = 1E-14 2.5e-14\n"
                          "vt_a  =  6.133561e-01\n", "case")
    assert set(figures) == {"v_out", "is_a_t25_g0", "vt_a"}
    assert list(figures["is_a_t25_g0"]) == [1e-14, 2.5e-14]


@pytest.mark.parametrize("text", ["is_x = 1.0e-12 abc\n", "is_x = \n", "is_x = nan\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(spice.SpiceError, match="deck case"):
        spice.parse(text, "case")


def test_figure_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse("a = 1\na = 2\n", "case")


def test_missing_figure_or_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="deck case: figure b is missing"):
        spice.require(spice.parse("a = 1\n", "case"), ["a", "b"], "case")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.require(spice.parse("", "case"), ["a"], "case")


def test_wrong_length_fails():
    with pytest.raises(spice.SpiceError, match="3 values, not 2"):
        spice.require(spice.parse("a = 1 2 3\n", "case"), ["a"], "case", 2)


def test_error_lines_are_found():
    assert spice.failures("Error: measure vt : out of interval\nfine = 1\n")
    assert spice.failures("doAnalyses: TRAN:  Timestep too small\n")
    assert not spice.failures("Warning: Pd = 0 is less than W.\nNote: Simulation executed\n")


DIVIDER = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let v = v(out)
echo v_out = $&v
{extra}
.endc
.end
"""


def test_run_returns_figures(tmp_path):
    figures = spice.run(DIVIDER.format(extra=""), tmp_path)
    assert figures["v_out"][0] == pytest.approx(0.5)


def test_run_fails_on_an_ngspice_error(tmp_path):
    text = DIVIDER.replace("r2 out 0 1k", "x2 out 0 no_such_model")
    with pytest.raises(spice.SpiceError, match=r"deck .*deck.sp"):
        spice.run(text.format(extra=""), tmp_path)


def test_run_fails_on_a_failed_measure(tmp_path):
    text = DIVIDER.format(extra="dc v1 0 1 0.1\nmeas dc vx when v(out)=2")
    with pytest.raises(spice.SpiceError, match="deck"):
        spice.run(text, tmp_path)


# RAW FILES
def _raw(path, names, rows, flags="real", points=None):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    header.append("Binary:")
    data = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


def test_raw_file_read_back(tmp_path):
    _raw(tmp_path / "a.raw", ["time", "v(x[0])", "i(vsupply)"], [[0, 1, 2], [1, 3, 4]])
    names, values = spice.read_raw(tmp_path / "a.raw")
    assert names == ["time", "v(x[0])", "i(vsupply)"]
    assert values[1].tolist() == [1, 3, 4]


def test_truncated_garbled_or_missing_raw_fails(tmp_path):
    _raw(tmp_path / "short.raw", ["time", "i(vsupply)"], [[0, 1]], points=2)
    with pytest.raises(spice.SpiceError, match="values for 2 points"):
        spice.read_raw(tmp_path / "short.raw")
    _raw(tmp_path / "complex.raw", ["time", "i(vsupply)"], [[0, 1]], flags="complex")
    with pytest.raises(spice.SpiceError, match="not real"):
        spice.read_raw(tmp_path / "complex.raw")
    _raw(tmp_path / "nan.raw", ["time", "i(vsupply)"], [[0, float("nan")]])
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_raw(tmp_path / "nan.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "text.raw")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_raw(tmp_path / "none.raw")
    _raw(tmp_path / "b.raw", ["time", "v(a)"], [[0, 1]])
    names, values = spice.read_raw(tmp_path / "b.raw")
    with pytest.raises(standby.StandbyError, match="no i\\(vsupply\\)"):
        standby._column(names, values, "i(vsupply)")


# KEPT FIGURES
KEPT = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
{control}
.endc
.end
"""


def _kept(*lines):
    return KEPT.format(control="\n".join(lines))


def test_kept_figures_by_hand(tmp_path):
    text = _kept(*spice.kept("op", "point"), spice.figure("v_out", "v(out)"),
                 spice.figure("i_in", "-i(v1)"),
                 *spice.kept("dc v1 0 1 0.5", "sweep"), spice.figure("v_swept", "v(out)"))
    figures = spice.run(text, tmp_path)
    assert figures["v_out"].tolist() == [0.75]
    assert figures["i_in"].tolist() == [0.00025]
    assert figures["v_swept"].tolist() == [0, 0.375, 0.75]
    assert not list(tmp_path.glob("*.raw"))


def test_kept_figures_rounded_as_echo_printed(tmp_path):
    # 1/3 of a volt, which echo printed as 0.333333 and the raw file keeps in full
    text = _kept("alter r2 2k", *spice.kept("op", "point"), spice.figure("v_out", "v(out)"),
                 "let tmp = v(out)", "echo v_echo = $&tmp")
    figures = spice.run(text, tmp_path)
    assert figures["v_out"].tolist() == figures["v_echo"].tolist() == [0.666667]


@pytest.mark.parametrize("lines, says", [
    ((spice.figure("v_out", "v(out)"), "op"), "follows no write"),
    ((*spice.kept("op", "point"), spice.figure("v_out", "v(nowhere)")), "holds no v\\(nowhere\\)"),
    ((*spice.kept("op", "point"), spice.figure("v_out", "v(out)"),
      spice.figure("v_out", "v(in)")), "printed twice"),
    ((*spice.kept("op", "point"), "* figure v_out = 2*v(out)"), "garbled figure line"),
    ((*spice.kept("op", "point"), spice.figure("v_out", "v(out)"), "echo v_out = 1"),
     "printed twice"),
])
def test_bad_kept_figures_fail(tmp_path, lines, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.run(_kept(*lines), tmp_path)


def test_a_missing_raw_file_fails(tmp_path):
    text = _kept("op", "write elsewhere/point.raw", spice.figure("v_out", "v(out)"))
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path)


# HOW A RUN FAILED
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a given text and ends as told."""
    def install(text, ending="exit 0"):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\n{ending}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install


def test_non_convergence_is_told_apart(tmp_path, fake_ngspice):
    fake_ngspice('doAnalyses: TRAN:  Timestep too small; time = 1e-06: trouble with node "a"\n'
                 "tran simulation(s) aborted", "exit 1")
    with pytest.raises(spice.NonConvergence, match="no solution: doAnalyses"):
        spice.output("* deck\n", tmp_path / "run")


@pytest.mark.parametrize("text, ending", [
    ("Circuit: * deck", "kill -9 $$"),
    ("Error: unknown subckt: x1 a b nothing", "exit 1"),
    ("Warning: gmin stepping failed\nError: no such vector v(x)", "exit 0"),
    ("Warning: source stepping failed", "exit 3")])
def test_other_failures_are_no_non_convergence(tmp_path, fake_ngspice, text, ending):
    fake_ngspice(text, ending)
    with pytest.raises(spice.SpiceError) as raised:
        spice.output("* deck\n", tmp_path / "run")
    assert not isinstance(raised.value, spice.NonConvergence)
