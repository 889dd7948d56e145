import numpy as np
import pytest

from whetleak import config, spice, sweep

from conftest import TT

SEED = config.FIT_SEED + 1


@pytest.mark.parametrize("corner, temp", [(config.CORNERS["ss"], 25), (TT, 0)])
def test_drain_figures_hold_at_a_lower_gmin(extraction, tmp_path, corner, temp):
    layout = sweep.layout_for(extraction, corner, temps=(temp,))
    models = sweep.kit_models(corner, SEED)
    drains = []
    for gmin in (config.GMIN, 1e-19):
        title = (extraction.macro, corner.name, f"gmin {gmin:g}")
        figures = spice.run(sweep.deck(layout, models, title, gmin), tmp_path / f"gmin_{gmin:g}")
        data = sweep.collect(figures, layout, title[2])
        drains.append(np.concatenate(
            [np.ravel(data[role][key]) for role, *_ in layout.roles for key in ("id_g", "id_c")]
            + [np.ravel(data[sweep.STACK][key]) for key in ("bitline", "bottom")]))
    change = np.max(np.abs(drains[1] / drains[0] - 1))
    assert change <= 0.01, f"drain figures moved {100 * change:.2f}% between gmin 1e-18 and 1e-19"
