import pytest

from whetleak import spice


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
