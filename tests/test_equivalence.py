import numpy as np
import pytest

from whetleak import config, equivalence, netlist, spice, sweep
from whetleak.equivalence import Difference, Draw

CASE = config.ROOT / "tests/cases/shared_macro.spice"
DECK = config.ROOT / "tests/cases/shared_macro_deck.sp"
TOP = ("xmacro din csb clk dout bl_0_0 bl_1_0 br_0_0 br_1_0 bl_0_1 bl_1_1 br_0_1 br_1_1 "
       "wl_0_0 wl_1_0 wl_0_1 wl_1_1 vccd1 vssd1 shared_macro")


def ratio(kit, shared, kind="node voltage"):
    return Difference("n", kind, kit, shared).ratio


def test_a_tenth_of_a_percent_either_side():
    # The bound is 0.1% of the larger of the two values.
    assert ratio(1.0, 1.00099) < 1 < ratio(1.0, 1.00101)
    assert ratio(1.00099, 1.0) < 1 < ratio(1.00101, 1.0)
    current = -4.5e-10
    assert ratio(current, current * 1.00099, "source current") < 1
    assert ratio(current, current * 1.00101, "source current") > 1


def test_floors_of_the_simulator():
    assert ratio(0.0, 0.99e-6) < 1 < ratio(0.0, 1.01e-6)
    assert ratio(0.0, 0.99e-18, "source current") < 1 < ratio(0.0, 1.01e-18, "source current")
    # A volt-sized floor never applies to a current.
    assert ratio(0.0, 1e-12, "source current") > 1


def test_worst_of_unequal_differences_in_both_orders():
    small = Difference("a", "node voltage", 1.0, 1.0002)
    large = Difference("b", "node voltage", 1.0, 1.0005)
    assert equivalence.worst([small, large]) is large
    assert equivalence.worst([large, small]) is large
    with pytest.raises(equivalence.EquivalenceError, match="nothing"):
        equivalence.worst([])


def test_fingered_lines_counted_by_hand():
    # The chain of the test macro has two lines with nf=2; the macro of the kit has none.
    assert equivalence.fingered(CASE) == 2
    assert equivalence.fingered(config.macro_netlist(config.MACROS[0])) == 0


def test_largest_resolved_difference_in_both_orders():
    small = Difference("a", "node voltage", 1.0, 1.0002)
    large = Difference("b", "source current", 1e-9, 1.0005e-9)
    unresolved = Difference("c", "node voltage", 1e-9, 2e-9)
    for order in ([small, large, unresolved], [unresolved, large, small]):
        assert equivalence.largest_resolved(order) is large
    assert equivalence.largest_resolved([unresolved]) is None


def test_device_nodes_are_matched_across_the_forms():
    kit = {"m.xa.xb.msky130_fd_pr__nfet_01v8#body": 0.1, "xa.net#": 1.0, "vdd#branch": -1e-9,
           "xa.q": 1.8}
    shared = {"mxa.xb#body": 0.1, "xa.net#": 1.0, "vdd#branch": -1e-9, "xa.q": 1.8}
    names = {difference.name: difference.kind for difference in equivalence.compare(kit, shared)}
    assert names == {"xa.xb#body": "device node", "xa.net#": "node voltage",
                     "vdd#branch": "source current", "xa.q": "node voltage"}


def test_a_vector_in_one_form_alone_fails():
    with pytest.raises(equivalence.EquivalenceError, match="in one form only, first xa.q"):
        equivalence.compare({"xa.q": 1.0, "b": 0.0}, {"b": 0.0})
    with pytest.raises(equivalence.EquivalenceError, match="cannot name the device node"):
        equivalence.compare({"m.xa.weird#body": 1.0}, {"mxa#body": 1.0})


@pytest.mark.parametrize("text, says", [
    ("begin operating point\na = 1\nend operating point\n", None),
    ("begin operating point\na = 1\nb = x\nend operating point\n", "cannot read the line"),
    ("begin operating point\na = 1\na = 2\nend operating point\n", "printed twice"),
    ("begin operating point\na = 1\n", "no complete operating point"),
    ("begin operating point\nend operating point\n", "printed nothing"),
    ("a = 1\n", "no complete operating point"),
])
def test_printed_vectors(text, says):
    if says is None:
        assert equivalence.vectors(text, "case") == {"a": 1.0}
        return
    with pytest.raises(equivalence.EquivalenceError, match=says):
        equivalence.vectors(text, "case")


def test_every_vector_has_a_block():
    instances = netlist.top_instances(equivalence.BLOCKS)
    blocks = equivalence.owners(instances, (spice.DECKS / "equivalence.sp").read_text())
    assert equivalence.block_of("xdff.a_203_89#", blocks) == "xdff"
    assert equivalence.block_of("vdd_dff#branch", blocks) == "xdff"
    assert equivalence.block_of("vclk_dff#branch", blocks) == "xdff"
    assert equivalence.block_of("rbl_bl", blocks) == "xcontrol"
    with pytest.raises(equivalence.EquivalenceError, match="belongs to no block"):
        equivalence.block_of("stray", blocks)


# MISMATCH DRAW
def draw(kit, shared, given=None, delvto=None):
    return Draw("nfet", 1.0, 0.15, list(kit), list(shared), list(kit if given is None else given),
                list(np.linspace(-0.01, 0.01, len(kit)) if delvto is None else delvto))


def test_moments_by_hand():
    values = np.exp([-30.0, -29.0, -31.0])
    mean, sigma, se_mean, se_sigma = draw(values, values).moments(values)
    assert mean == pytest.approx(-30.0, rel=1e-12, abs=0)
    assert sigma == pytest.approx(1.0, rel=1e-12, abs=0)
    assert se_mean == pytest.approx(1 / np.sqrt(3), rel=1e-12, abs=0)
    assert se_sigma == pytest.approx(1 / np.sqrt(4), rel=1e-12, abs=0)


def lognormal(count=1000, seed=3):
    return np.exp(-29.5 + 0.7 * np.random.default_rng(seed).standard_normal(count))


def test_mean_shift_either_side_of_the_bound():
    kit = lognormal()
    standard = np.hypot(*(draw(kit, kit).moments(kit)[2] for _ in range(2)))
    for factor, held in ((3.49, True), (3.51, False)):
        shared = kit * np.exp(factor * standard)
        for first, second in ((kit, shared), (shared, kit)):
            result = draw(first, second)
            assert result.scores[0] == pytest.approx(factor, rel=1e-9, abs=0)
            assert (not result.misses()) is held


def widened(kit, score):
    """kit with ln(I) widened about its mean until sigma differs by score standard errors."""
    logs = np.log(kit)
    low, high = 1.0, 2.0
    for _ in range(60):
        scale = (low + high) / 2
        trial = np.exp(logs.mean() + (logs - logs.mean()) * scale)
        if draw(kit, trial).scores[1] < score:
            low = scale
        else:
            high = scale
    return trial


def test_sigma_change_either_side_of_the_bound():
    kit = lognormal()
    for score, held in ((3.49, True), (3.51, False)):
        shared = widened(kit, score)
        for first, second in ((kit, shared), (shared, kit)):
            result = draw(first, second)
            assert result.scores[0] == pytest.approx(0, abs=1e-9)
            assert result.scores[1] == pytest.approx(score, rel=1e-9, abs=0)
            assert (not result.misses()) is held


def test_same_draw_either_side_of_a_tenth_of_a_percent():
    kit = lognormal(10)
    for factor, held in ((1.00099, True), (1.00101, False)):
        given = kit.copy()
        given[4] *= factor
        assert (not draw(kit, kit, given).misses()) is held
        assert (not draw(kit, kit, kit / factor).misses()) is held


def test_a_draw_with_no_mismatch_judges_nothing():
    kit = np.full(10, 1e-13)
    result = draw(kit, kit, delvto=[0.002] * 10)
    assert "does not act" in result.misses()[0]


# SIMULATIONS
def macro_decks(tmp_path, section, seed=None):
    path = tmp_path / "shared_macro.spice"
    path.write_text(CASE.read_text().replace("small_array.spice",
                                             str(config.ROOT / "tests/cases/small_array.spice")))
    (tmp_path / "top.sp").write_text(TOP + "\n")
    written = netlist.write_shared(netlist.parse(path), netlist.top_instances(tmp_path / "top.sp"),
                                   tmp_path / "shared.sp", section, "case")
    models = sweep.library_models(section)
    template = DECK.read_text()
    kit = template.format(form="kit", models=models, circuit=f'.include "{path}"\n{TOP}')
    shared = template.format(form="shared", models=models,
                             circuit=f'.include "{tmp_path / "shared.sp"}"')
    return kit, shared, written


@pytest.mark.parametrize("section", ["ss", "ff"])
def test_small_macro_in_both_forms(tmp_path, section):
    # nfet_01v8 of W = 1 and of W = 2 with nf = 2 sit on a bin edge, where the bins differ at
    # ss and ff, and set the split nodes; the chain has an m=3 instance.
    kit, shared, written = macro_decks(tmp_path, section)
    assert written.multiplied == 1 and written.fingered == 2
    found = {}
    for form, text in (("kit", kit), ("shared", shared)):
        found[form] = equivalence.vectors(spice.output(text, tmp_path / form), form)
    differences = equivalence.compare(found["kit"], found["shared"])
    assert len(differences) > 50
    assert equivalence.worst(differences).ratio <= 1
    supply = next(d for d in differences if d.name == "vccd1#branch")
    assert supply.kit < -1e-12


def one_device_deck(form, folder):
    lines = ["x1 vdd 0 s1 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15",
             "x2 0 vdd s2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15"]
    if form == "kit":
        devices = "\n".join(lines)
    else:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "devices.sp").write_text("\n".join(lines) + "\n")
        netlist.write_shared({}, netlist.top_instances(folder / "devices.sp"),
                             folder / "shared.sp", "tt", "case")
        devices = f'.include "{folder / "shared.sp"}"'
    return f"""* one device of each kind at the leakage bias, {form}
{sweep.library_models("tt")}
.option gmin=1e-18 abstol=1e-18 reltol=1e-4
.temp 25
vdd vdd 0 1.8
vs1 s1 0 0
vs2 vdd s2 0
{devices}
.control
set numdgt=12
op
echo "begin operating point"
print all
echo "end operating point"
.endc
.end
"""


def test_one_device_of_each_kind_at_the_leakage_bias(tmp_path):
    found = {}
    for form in ("kit", "shared"):
        text = spice.output(one_device_deck(form, tmp_path / form), tmp_path / form)
        found[form] = equivalence.vectors(text, form)
    differences = {d.name: d for d in equivalence.compare(found["kit"], found["shared"])}
    # The supply carries both drains; each source ammeter carries a channel alone.
    for name in ("vdd#branch", "vs1#branch", "vs2#branch"):
        assert abs(differences[name].kit) > 1e-14
        assert differences[name].relative < equivalence.TOLERANCE, name
