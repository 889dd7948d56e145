import pytest

from whetleak import cli, config, netlist
from whetleak.steps import extract_step

CASE = "tests/cases/small_array.spice"


def extract_text(tmp_path, text, macro="small_macro"):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return netlist.extract(path, macro)


def case_text():
    return open(CASE).read()


def test_small_array_by_hand():
    result = netlist.extract(CASE, "small_macro")
    # Two bitcells and one dummy cell per column; each cell has one access device per bitline,
    # and X10 (bitcell) or X9 (dummy cell) is the one bitline dummy on BL1.
    assert result.bitlines["BL0"] == {"access": 3, "pull-down": 0, "pull-up": 0,
                                      "bitline dummy": 0, "junction-only": 0}
    assert result.bitlines["BL1"]["access"] == 3
    assert result.bitlines["BL1"]["bitline dummy"] == 3
    assert result.data_columns == 2
    # The dummy cell's access devices sit in stacks with an off device, not on a stored node.
    assert result.stacked == {"BL0": 1, "BR0": 1, "BL1": 1, "BR1": 1}
    assert result.instances == 4 * 14 + 2 * 10 + 1
    assert result.devices == result.instances + 1  # the precharge device has m=2
    roles = result.cells["sky130_fd_bd_sram__openram_dp_cell"]
    assert {name for name, role in roles.items() if role == "access"} == {"x0", "x3", "x4", "x7"}
    assert {name for name, role in roles.items() if role == "pull-down"} == {"x1", "x2", "x5", "x6"}
    assert {name for name, role in roles.items() if role == "junction-only"} == {"x12", "x13"}


def test_device_with_both_ends_on_a_bitline_counts_two_terminals(tmp_path):
    # Design review case F3: the older macro ties both ends of its dummies to the bitline.
    text = case_text().replace("X10 GND GND BR1 GND", "X10 BR1 GND BR1 GND")
    result = extract_text(tmp_path, text)
    # Per column on BR1: two bitcells with X4 and X11, and the dummy cell's X4 and X10.
    assert result.bitlines["BR1"] == {"access": 3, "pull-down": 0, "pull-up": 0,
                                      "bitline dummy": 2, "junction-only": 1}
    assert result.terminals["BR1"] == {"access": 3, "bitline dummy": 4}
    assert result.terminals["BL1"] == {"access": 3, "bitline dummy": 3}


def test_kit_macro_makeup(extraction):
    assert extraction.bitlines["BL1"]["access"] == 130
    assert extraction.bitlines["BL1"]["bitline dummy"] == 260
    assert extraction.bitlines["BR0"]["bitline dummy"] == 0
    assert extraction.column_cells == {"sky130_fd_bd_sram__openram_dp_cell": 128,
                                       "sky130_fd_bd_sram__openram_dp_cell_dummy": 2}
    assert extraction.instances == 143910
    assert extraction.stacked == {"BL0": 2, "BR0": 2, "BL1": 2, "BR1": 2}
    assert extraction.terminals["BL0"] == {"access": 130}
    assert extraction.terminals["BR1"] == {"access": 130, "bitline dummy": 260}
    roles = extraction.cells["sky130_fd_bd_sram__openram_dp_cell"]
    for name in ("x10", "x11", "x14", "x15"):
        assert roles[name] == "bitline dummy"


def test_older_macro_dummies_are_junction_only():
    macro = "sram_1rw1r_32_256_8_sky130"
    result = netlist.extract(config.macro_netlist(macro), macro)
    assert result.bitlines["BL1"]["junction-only"] == 130
    assert result.terminals["BL1"]["bitline dummy"] == 260
    assert result.bitlines["BL1"]["bitline dummy"] == 0
    assert "bitline dummy" not in result.geometry


@pytest.mark.parametrize("old, new, says", [
    ("\n.ENDS\n\n.SUBCKT dummy_array", "\n\n.SUBCKT dummy_array", "inside"),
    ("W=0.21 L=0.15 m=1\nX4", "W= L=0.15 m=1\nX4", "garbled parameter"),
    ("X0 Q WL1 BL1 GND", "R0 Q WL1 BL1 GND", "neither a subcircuit nor a device"),
    ("X0 Q WL1 BL1 GND sky130", "X0 Q WL1 GND sky130", "has 3 nodes"),
    ("W=0.21 L=0.15 m=1\nX4", "W=0.21 L=0.15 m=1.5\nX4", "m=1.5"),
    ("w=0.21 l=0.08 m=1\nX11", "w=0.21 l=abc m=1\nX11", "cannot read the value"),
])
def test_garbled_netlist_fails(tmp_path, old, new, says):
    text = case_text()
    assert old in text
    with pytest.raises(netlist.NetlistError, match=says):
        extract_text(tmp_path, text.replace(old, new, 1))


def test_truncated_netlist_fails(tmp_path):
    text = case_text()
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        extract_text(tmp_path, text[: text.index(".ENDS")])


def test_device_with_no_role_fails(tmp_path):
    text = case_text().replace("X1 GND Q_bar Q GND sky130_fd_pr__special_nfet_latch W=0.21",
                               "X1 GND Q_bar Q GND sky130_fd_pr__special_nfet_latch W=0.42")
    with pytest.raises(netlist.NetlistError, match="x1 .*matches no role"):
        extract_text(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read netlist"):
        netlist.extract(tmp_path / "none.spice", "small_macro")


def test_wrong_kit_fails_clearly(capsys):
    with pytest.raises(config.KitError, match="kit nokit not found"):
        extract_step(config.MACROS[0], "nokit")
    assert cli.main(["extract", "--kit", "nokit"]) == 1
    assert "kit nokit not found" in capsys.readouterr().err


def test_device_of_another_kit_fails(tmp_path):
    text = case_text().replace("sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1\nX5",
                               "nokit_fd_pr__pfet W=0.14 L=0.15 m=1\nX5")
    with pytest.raises(netlist.NetlistError, match="nokit_fd_pr__pfet.*nor a device of kit"):
        extract_text(tmp_path, text)


def test_leaf_cells_and_stored_nodes(tmp_path):
    result = netlist.extract(CASE, "small_macro")
    bitcell = max(result.column_cells, key=result.column_cells.get)
    others = [cell for cell in result.column_cells if cell != bitcell]
    text = netlist.leaf_text(CASE, [bitcell] + others)
    assert text.lower().count(".subckt") == 1 + len(others)
    assert netlist.stored_nodes(CASE, bitcell) == ("q", "q_bar")
    with pytest.raises(netlist.NetlistError, match="no latch"):
        netlist.stored_nodes(CASE, others[0])
    with pytest.raises(netlist.NetlistError, match="no leaf cell absent_cell"):
        netlist.leaf_text(CASE, [bitcell, "absent_cell"])
    path = tmp_path / "open.spice"
    path.write_text(case_text().replace(".ENDS", "", 1).replace(".ends", "", 1))
    with pytest.raises(netlist.NetlistError):
        netlist.leaf_text(path, [bitcell])
