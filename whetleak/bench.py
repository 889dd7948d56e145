import os
import sys
from pathlib import Path

import numpy as np

from . import column, config, fit, netlist, spice, sweep
from .steps import models_path


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise config.KitError(f"{name} is not set; signoff runs this bench")
    return value


def _corner():
    corner = config.corner_for(environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_VDD")))
    temp = float(environment("SIGNOFF_TEMP"))
    if temp not in corner.temps:
        raise config.KitError(f"corner {corner.name} is not fitted at {temp:g} C")
    return corner


def device_bench(macro, out=sys.stdout):
    """One signoff sample of the device sweep at every temperature of its corner, judged
    against the fitted shared terms."""
    folder = Path(environment("SIGNOFF_DIR"))
    corner = _corner()
    seed = environment("SIGNOFF_SEED")
    extraction = netlist.extract(environment("SIGNOFF_NETLIST"), macro)
    models = fit.load_models(models_path(macro, corner))

    # signoff judges the roles alone, so its deck leaves the dummy stacks out.
    layout = sweep.layout_for(extraction, corner, stacks=0)
    text = sweep.deck(layout, sweep.header_models(environment("SIGNOFF_HEADER")),
                      (macro, corner.name, f"signoff seed {seed}"))
    run_folder = folder / "device"
    figures = spice.run(text, run_folder)
    data = sweep.collect(figures, layout, run_folder / "deck.sp")

    sample = [(int(seed), data, list(layout.temps), corner.vdd)]
    lines, ratio, own, leak = [], 0.0, 0.0, 0.0
    for role, geometry in extraction.geometry.items():
        for step in layout.temps:
            population = fit.population(sample, role, step, geometry)
            model = fit.find_model(models, role, step)
            result = fit.evaluate(model, population, fit.fit_instances(population, model))
            ratio = max(ratio, result.fit_error_ratio)
            own = max(own, result.own_error_ratio)
            leak = max(leak, result.leak_bias_error_pct)
            lines.append(f"{role} {step:g} C: fit_error_ratio {result.fit_error_ratio:.4f}, "
                         f"leak channel {result.leak_channel_pct:.3f}%, leak floor "
                         f"{result.leak_floor_pct:.4f}%, {result.points} check points")
    (folder / "device_roles.txt").write_text("\n".join(lines) + "\n")
    out.write(f"fit_error_ratio = {ratio:.6g}\n")
    out.write(f"leak_bias_error_pct = {leak:.6g}\n")
    out.write(f"own_error_ratio = {own:.6g}\n")
    return 0


def slice_bench(macro, out=sys.stdout):
    """One signoff sample of the bitline slice at every temperature of its corner, with every
    word line low."""
    folder = Path(environment("SIGNOFF_DIR"))
    corner = _corner()
    seed = environment("SIGNOFF_SEED")
    path = environment("SIGNOFF_NETLIST")
    layout = column.Slice(column.column_for(netlist.extract(path, macro), path),
                          tuple(corner.temps), corner.vdd, reads=False)
    text = column.slice_deck(layout, sweep.header_models(environment("SIGNOFF_HEADER")),
                             (macro, corner.name, f"signoff seed {seed}"))
    run_folder = folder / "slice"
    result = column.collect_slice(spice.run(text, run_folder), layout, run_folder / "deck.sp")

    lost = column.flipped(result["stored"], result["other"], corner.vdd)
    lines = [f"{int(np.sum(lost[t]))} flipped cells at {temp:g} C"
             for t, temp in enumerate(layout.temps)]
    (folder / "slice_cells.txt").write_text("\n".join(lines) + "\n")
    out.write(f"flipped_cells = {int(np.sum(lost))}\n")
    t = layout.temps.index(column.READ_TEMP)
    for j, line in enumerate(column.BITLINES):
        for c in range(layout.columns):
            out.write(f"{line.lower()}_c{c}_pa = {1e12 * result['currents'][t, c, j]:.6g}\n")
    return 0
