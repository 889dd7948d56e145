import re

import numpy as np
import pytest

from whetleak import cards, config, netlist

CASE = "tests/cases/shared_macro.spice"
INVENTED = "tests/cases/nokit_models.spice"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture
def invented_kit(tmp_path, monkeypatch):
    """A kit named nokit whose library section tt holds the invented device alone."""
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "models.spice").write_text(open(INVENTED).read())
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include models.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return combined


def written(tmp_path, text=None, part="periphery", seed=None, section="tt", kit=config.KIT,
            flipped=frozenset()):
    path = tmp_path / "case.spice"
    array = str(config.ROOT / "tests/cases/small_array.spice")
    path.write_text((text or open(CASE).read()).replace("small_array.spice", array))
    extraction = netlist.extract(path, "shared_macro")
    subckts, top, empty, store = netlist.macro_parts(path, "shared_macro", extraction)
    options = {"empty": empty} if part == "periphery" else {"store": store, "flipped": flipped}
    out = tmp_path / f"{part}.sp"
    record = netlist.write_shared(subckts, top.instances, out, section, "case", kit, seed=seed,
                                  **options)
    return record, out.read_text()


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("m")}


def test_a_card_per_size_and_m_carried(tmp_path):
    record, text = written(tmp_path)
    lines = device_lines(text)
    assert record.devices == {NFET: 8, "sky130_fd_pr__pfet_01v8": 4}
    # nfet_01v8 of 0.74, 1.0 and 2.0 with nf=2; pfet_01v8 of 1.12, 2.0 and 3.0.
    models = re.findall(r"^\.model (\S+) (\S+)$", text, re.M)
    assert len(models) == len(set(models)) == 6
    assert lines["mxchain.xn1"].split()[5] == "sh_nfet_01v8_l0p15_nf1_w0p74"
    assert lines["mxchain.xn2"].split()[5] == "sh_nfet_01v8_l0p15_nf2_w2"
    assert lines["mxff.x1"].split()[5] == lines["mxff.x3"].split()[5] == "sh_nfet_01v8_l0p15_nf1_w1"
    assert lines["mxchain.xp2"].endswith(" m=3")
    assert lines["mxchain.xn1"].endswith(" m=1")
    assert record.multiplied == 1 and record.fingered == 2


def test_every_parameter_of_the_kits_device_line_is_written(tmp_path):
    _, text = written(tmp_path)
    line = device_lines(text)["mxchain.xn1"]
    names = [word.split("=")[0] for word in line.split()[6:]]
    assert names == ["l", "w", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "nf",
                     "delvto", "m"]
    assert " ad=0.0 as=0.0 pd=0.0 ps=0.0 " in line and " sa=0.0 sb=0.0 sd=0.0 " in line


def test_nodes_named_as_ngspice_expands_them(tmp_path):
    _, text = written(tmp_path)
    line = device_lines(text)["mxchain.xn1"]
    # drain on the chain's own net, gate on the macro's net, gnd inside a subcircuit is ground
    assert line.split()[1:5] == ["xchain.mid", "q_int", "0", "0"]


def test_periphery_leaves_the_array_out_and_the_whole_sets_every_cell(tmp_path):
    periphery, _ = written(tmp_path)
    whole, text = written(tmp_path, part="whole")
    assert sum(whole.devices.values()) - sum(periphery.devices.values()) == 4 * 14 + 2 * 10
    # One resistor from each latch node of each of the four bitcells.
    assert whole.resistors == 8
    cell = "xarray.xbitcell_array.xbit_r0_c0"
    assert f"r{cell}.state0 {cell}.q 0 1000" in text
    assert f"r{cell}.state1 {cell}.q_bar vccd1 1000" in text
    assert whole.nominal_kinds == ["sky130_fd_pr__special_nfet_latch",
                                   "sky130_fd_pr__special_pfet_latch"]


def test_a_flipped_cell_stores_the_other_value(tmp_path):
    cell = "xarray.xbitcell_array.xbit_r0_c0"
    other = "xarray.xbitcell_array.xbit_r0_c1"
    _, text = written(tmp_path, part="whole", flipped=frozenset({cell}))
    assert f"r{cell}.state0 {cell}.q vccd1 1000" in text
    assert f"r{cell}.state1 {cell}.q_bar 0 1000" in text
    assert f"r{other}.state0 {other}.q 0 1000" in text


def test_an_unknown_device_is_refused_by_its_instance(tmp_path):
    text = open(CASE).read().replace("sky130_fd_pr__nfet_01v8 m=1 w=0.74",
                                     "sky130_fd_pr__nfet_nokit m=1 w=0.74")
    with pytest.raises(netlist.NetlistError, match=r"xchain\.xn1 \(sky130_fd_pr__nfet_nokit\).*"
                                                   r"defines no sky130_fd_pr__nfet_nokit"):
        written(tmp_path, text)


def test_an_element_the_writer_does_not_know_is_refused(tmp_path):
    text = open(CASE).read().replace("Xn1 mid a gnd gnd", "Rn1 mid a gnd gnd")
    with pytest.raises(netlist.NetlistError, match="neither a subcircuit nor a device"):
        written(tmp_path, text)
    text = open(CASE).read().replace("Xchain q_int dout", "Xchain q_int dout q_int")
    with pytest.raises(netlist.NetlistError, match="nodes for the 4 ports of chain"):
        written(tmp_path, text)


def test_a_size_with_no_card_is_refused(tmp_path):
    text = open(CASE).read().replace("w=0.74 l=0.15", "w=0.74 l=40")
    with pytest.raises(netlist.NetlistError, match=r"xchain\.xn1.*no card of "
                                                   r"sky130_fd_pr__nfet_01v8 holds L = 4e-05"):
        written(tmp_path, text)


def test_a_parameter_the_kit_does_not_pass_is_refused(tmp_path):
    text = open(CASE).read().replace("w=0.74 l=0.15", "w=0.74 l=0.15 wnflag=0")
    with pytest.raises(netlist.NetlistError, match=r"xchain\.xn1.*has no parameter wnflag"):
        written(tmp_path, text)


def test_sheet_resistance_by_hand(tmp_path):
    _, text = written(tmp_path)
    card = text[text.index(".model sh_nfet_01v8_l0p15_nf1_w0p74 nmos"):]
    card = card[:card.index("\n.model", 1)]
    # The kit's rsh for nfet_01v8 is 89.1 nf / w + 443.5; by hand at w = 0.74 and nf = 1:
    # 89.1 / 0.74 = 120.405405..., plus 443.5.
    rsh = float(re.search(r"^\+ rsh = (\S+)$", card, re.M)[1])
    assert rsh == pytest.approx(563.905405405, rel=1e-10, abs=0)
    card = text[text.index(".model sh_nfet_01v8_l0p15_nf2_w2 nmos"):]
    # nf = 2 and w = 2: 89.1 + 443.5
    assert float(re.search(r"^\+ rsh = (\S+)$", card, re.M)[1]) == pytest.approx(532.6, rel=1e-12,
                                                                                 abs=0)


def test_drain_resistance_and_threshold_shift_by_hand(tmp_path):
    _, text = written(tmp_path)
    line = device_lines(text)["mxchain.xn1"]
    assert float(re.search(r" nrd=(\S+)", line)[1]) == pytest.approx(0.14 / 0.74, rel=1e-12, abs=0)
    delvto = re.search(r" delvto=\{(.*)\} m=", line)[1]
    # Nominal: the random term is 0 and the kit's globals stay for ngspice.
    assert "sw_vth0_sky130_fd_pr__nfet_01v8" in delvto
    assert "*0.0/sqrt((0.15)*(0.74)*(1.0))" in delvto


def test_a_seed_draws_each_instance_and_repeats(tmp_path):
    _, first = written(tmp_path, seed=7)
    _, again = written(tmp_path, seed=7)
    _, other = written(tmp_path, seed=8)
    assert first == again and first != other
    draws = re.findall(r"mc_mm_switch\*\((-?[0-9.e-]+)\)/sqrt", first)
    # Every nfet_01v8 and pfet_01v8 line draws once, in the order of the netlist.
    assert len(draws) == 12
    assert [float(value) for value in draws] == pytest.approx(
        list(np.random.default_rng(7).standard_normal(12)), rel=1e-15, abs=0)


def test_invented_card_bins_and_edges(invented_kit):
    definition = cards.definitions([NFET], "tt", "nokit")[NFET]
    assert definition.scale == pytest.approx(1e-6, rel=1e-15, abs=0)
    for width, card in (("0.5", 0), ("1", 0), ("1.0000000001", 0), ("2", 1), ("7", 1)):
        assert cards.form(definition, {"w": width, "l": "0.15"}, "x1", True).card == card
    # On the edge the first card in the file holds it, as the kit's own subcircuit takes it.
    with pytest.raises(cards.CardError, match="x1: no card .* W/NF = 8e-06"):
        cards.form(definition, {"w": "8", "l": "0.15"}, "x1", True)
    # W over NF bins: w = 2 with nf = 2 sits on the edge at 1 um.
    assert cards.form(definition, {"w": "2", "l": "0.15", "nf": "2"}, "x1", True).card == 0


def test_invented_card_text_and_draw(invented_kit):
    definition = cards.definitions([NFET], "tt", "nokit")[NFET]
    shape = cards.form(definition, {"w": "2", "l": "0.15"}, "x1", False)
    text = cards.card_text(definition, shape, "x1")
    assert "+ rsh = 425.0" in text  # 50 / 2 + 400
    assert "+ vth0 = {0.5+sw_shift}" in text
    assert shape.draws == [(0.0, 1.0)]
    line = shape.line("mx1", ["d", "g", "s", "b"], 2, [1.5])
    assert ("delvto={(sw_shift+0.004*mc_mm_switch*(1.5)/sqrt((0.15)*(2.0)*(1.0)))*(0.1/(2.0)+1.0)}"
            in line)
    assert line.endswith(" m=2")


@pytest.mark.parametrize("old, new, says", [
    ("rsh = {sheet} vth0", "rsh = {sheet+} vth0", "cannot read the expression"),
    ("sheet = {50*nf/w+400}", "sheet = {(50*nf/w+400}", "unbalanced"),
    ("sheet = {50*nf/w+400}", "sheet = {50*nf/w+400q}", "unknown unit"),
    ("sheet = {50*nf/w+400}", "sheet = {50*nf/w+cosh(400)}", "unknown function cosh"),
    ("nrs = {nrs}", "nrs = {nrs} junk", "cannot read 'junk'"),
    (".ends sky130_fd_pr__nfet_01v8", "r1 d s 1k\n.ends", "holds r1, which a shared model"),
    (".ends sky130_fd_pr__nfet_01v8", "", "has no .ends"),
    ("lmax = 1E-6 wmin = 1E-6", "wmin = 1E-6", "gives 3 of its four bin limits"),
])
def test_garbled_card_file_fails(invented_kit, old, new, says):
    path = invented_kit / "models.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(cards.CardError, match=says):
        definition = cards.definitions([NFET], "tt", "nokit")[NFET]
        shape = cards.form(definition, {"w": "2", "l": "0.15"}, "x1", True)
        cards.card_text(definition, shape, "x1")


def test_missing_card_file_or_section_fails(invented_kit):
    library = invented_kit / "sky130.lib.spice"
    library.write_text(".lib tt\n.include absent.spice\n.endl tt\n")
    with pytest.raises(cards.CardError, match="cannot read model file .*absent.spice"):
        cards.definitions([NFET], "tt", "nokit")
    with pytest.raises(cards.CardError, match="no library section ss"):
        cards.definitions([NFET], "ss", "nokit")
    library.write_text(".lib tt\n.include models.spice\n")
    with pytest.raises(cards.CardError, match="section tt has no .endl"):
        cards.definitions([NFET], "tt", "nokit")


def test_a_device_defined_twice_fails(invented_kit):
    (invented_kit / "again.spice").write_text((invented_kit / "models.spice").read_text())
    (invented_kit / "sky130.lib.spice").write_text(
        ".lib tt\n.include models.spice\n.include again.spice\n.endl tt\n")
    with pytest.raises(cards.CardError, match="defines sky130_fd_pr__nfet_01v8 twice"):
        cards.definitions([NFET], "tt", "nokit")


@pytest.mark.parametrize("text, value", [
    ("89.1*1/0.74+443.5", 89.1 / 0.74 + 443.5),
    ("0.28u*2", 0.56e-6),
    ("2meg-1k", 1.999e6),
    ("sqrt(4)*max(1,3)^2", 18.0),
    ("-(2)*-3", 6.0),
])
def test_expressions_by_hand(text, value):
    assert cards.evaluate(text, "case") == pytest.approx(value, rel=1e-14, abs=0)


@pytest.mark.parametrize("text, says", [
    ("1/0", "has no value"), ("sqrt(-1)", "has no value"), ("2 3", "cannot read"),
    ("a+1", "a has no value"), ("", "empty"), ("1 $ 2", "cannot read the expression"),
])
def test_bad_expressions_fail(text, says):
    with pytest.raises(cards.CardError, match=says):
        cards.evaluate(text, "case")
