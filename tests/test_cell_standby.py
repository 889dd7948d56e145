import math
import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from whetleak import cells, column, config, spice, sweep

from conftest import MACRO, TT

VDD = TT.vdd
BITCELL = "sky130_fd_bd_sram__openram_dp_cell"
REPLICA = "sky130_fd_bd_sram__openram_dp_cell_replica"
DUMMY = "sky130_fd_bd_sram__openram_dp_cell_dummy"


@pytest.fixture(scope="module")
def small(extraction):
    return cells.layout_for(extraction, TT, instances=2, temps=(0, 25))


def _printed(layout, current=1e-13):
    """What ngspice prints for a run with every latch holding its state."""
    lines = []
    for temp in layout.temps:
        tag = layout.tag(temp)
        for c, s, cell, state, nodes in layout.entries():
            for k in range(layout.instances):
                name = cells.instance_tag(c, s, k)
                drawn = 0 if cell in layout.unsupplied else current
                lines.append(f"i_{name}_{tag} = {drawn:g}")
                lines += [f"v_{name}_{node}_{tag} = {level * VDD:g}" for node, level in nodes]
    return "\n".join(lines) + "\n"


# LEAF CELLS
def test_states_of_the_three_leaf_cells(extraction):
    path = extraction.netlist
    assert cells.cell_states(path, BITCELL) == {"0": {"q": 0, "q_bar": 1},
                                                "1": {"q": 1, "q_bar": 0}}
    assert cells.cell_states(path, REPLICA) == {"fixed": {}}
    assert cells.cell_states(path, DUMMY) == {"fixed": {}}


# DECK
def test_every_kind_and_state_has_its_own_sources(extraction):
    layout = cells.layout_for(extraction, TT)
    text = cells.deck(layout, sweep.library_models(TT.section, config.CELL_SEED + 1),
                      (MACRO, TT.name, "layout"))
    # the top level, after the last leaf cell
    lines = [line.split() for line in text.lower().split(".ends")[-1].splitlines()]
    instances = [words for words in lines if words and words[0].startswith("x")]
    assert Counter(words[-1] for words in instances) == {
        BITCELL: 2 * config.CELL_INSTANCES, REPLICA: config.CELL_INSTANCES,
        DUMMY: config.CELL_INSTANCES}

    voltages = [words for words in lines if words and words[0].startswith("v")]
    sources = {words[1]: words for words in voltages}
    assert len(sources) == len(voltages)
    driven = [node for words in instances for node in words[1:5] + words[7:8]]
    assert len(set(driven)) == 5 * len(instances)
    for node in driven:
        assert sources[node][2:] == ["0", f"{VDD:g}"], node
    assert all(words[5:7] == ["wl0", "wl1"] and words[8] == "0" for words in instances)
    assert sources["wl0"][2:] == sources["wl1"][2:] == ["0", "0"]

    nodesets = Counter(re.sub(r"x\w+\.", "", " ".join(words)) for words in lines
                       if words and words[0] == ".nodeset")
    assert nodesets == {f".nodeset v(q)=0 v(q_bar)={VDD:g}": config.CELL_INSTANCES,
                        f".nodeset v(q)={VDD:g} v(q_bar)=0": config.CELL_INSTANCES}


# FIGURES
def test_complete_figures_are_collected(small):
    result = cells.collect(spice.parse(_printed(small), "complete"), small, "complete")
    assert result["currents"].shape == (2, 4, 2) and result["low"].shape == (2, 2, 2)


@pytest.mark.parametrize("name, value, says", [
    ("i_c0s1k1_t25", None, "i_c0s1k1_t25 is missing"),
    ("v_c0s0k0_q_bar_t0", "1.8x", "not a number"),
    ("i_c2s0k1_t0", "0", "replica in state fixed is not positive"),
    ("i_c1s0k0_t25", "1e-15", "dummy has no device on its supply"),
])
def test_a_bad_figure_fails(small, name, value, says):
    printed = _printed(small)
    line = re.compile(rf"^{name} = .*$", re.MULTILINE)
    assert line.search(printed)
    printed = line.sub("" if value is None else f"{name} = {value}", printed)
    with pytest.raises(spice.SpiceError, match=says):
        cells.collect(spice.parse(printed, name), small, name)


def test_a_flipped_cell_fails(small):
    figures = spice.parse(_printed(small), "flipped")
    figures["v_c0s1k1_q_t25"] = np.array([VDD / 2])
    with pytest.raises(spice.SpiceError, match=r"xc0s1k1 \(\S+dp_cell\) lost state 1 at 25 C"):
        cells.collect(figures, small, "flipped")


def test_mean_and_standard_error_by_hand(extraction):
    layout = cells.layout_for(extraction, TT, instances=1, temps=(25,))
    samples = [np.full((1, 4, 1), value) for value in (1e-13, 2e-13, 4e-13)]
    found = cells.standby(layout, samples, np.full((1, 4, 1), 3e-13))
    figure = found.figures[(BITCELL, "1", 25)]
    assert figure.count == 3 and figure.nominal == 3e-13
    assert figure.mean == pytest.approx(7e-13 / 3, rel=1e-12)
    assert figure.error == pytest.approx(math.sqrt(7) / 3 * 1e-13, rel=1e-12)
    with pytest.raises(cells.CellError, match="two finite values"):
        cells.standby(layout, samples[:1], samples[0])


# AGAINST THE SLICE
@pytest.mark.spice
def test_nominal_cells_add_up_to_a_slice_column(extraction, tmp_path):
    models = sweep.library_models(column.nominal_section(TT))
    layout = cells.layout_for(extraction, TT, instances=1, temps=(25,))
    whole = column.column_for(extraction, extraction.netlist)
    part = column.Slice(whole, (25,), VDD, reads=False, columns=1)
    title = (MACRO, TT.name, "nominal")
    with ThreadPoolExecutor(max_workers=2) as pool:
        cell_run = pool.submit(spice.run, cells.deck(layout, models, title), tmp_path / "cells")
        slice_run = pool.submit(spice.run, column.slice_deck(part, models, title),
                                tmp_path / "slice")
        found = cells.collect(cell_run.result(), layout, "nominal cells")
        result = column.collect_slice(slice_run.result(), part, "nominal slice")

    current = {(cell, state): found["currents"][0, e, 0]
               for e, (_, _, cell, state, _) in enumerate(layout.entries())}
    supply = result["currents"][0, 0, column.LINES.index("VDD")]

    hand = whole.rows * current[(whole.bitcell, "0")]
    hand += sum(count * current[(cell, "fixed")] for cell, count in whole.others)
    assert whole.rows == 128 and whole.others == ((DUMMY, 2),)
    assert supply == pytest.approx(hand, rel=0.01, abs=0), (
        f"slice column {supply:.4g} A against {hand:.4g} A from the leaf cells")
