import re
import sys

import numpy as np

from . import bitlines, cells, config, equivalence, fit, netlist, plots, sweep
from .text import table


def extract_path(macro):
    return config.BUILD / "extract" / f"{macro}.json"


def fit_folder(macro, corner):
    return config.BUILD / "fit" / macro / corner.name


def models_path(macro, corner):
    return fit_folder(macro, corner) / "models.json"


def instances_path(macro, corner):
    return fit_folder(macro, corner) / "instances.npz"


def figures_path(macro, corner):
    """The figures of a macro step whose checks all met, which the Liberty and the findings
    read."""
    return config.BUILD / "macro" / macro / corner.name / "figures.json"


def pins_path(macro, corner):
    """The input pin capacitance of `whetleak pins`, which the Liberty reads."""
    return config.BUILD / "pins" / macro / corner.name / "pins.json"


def shared_folder(macro, corner):
    return config.BUILD / "extract" / macro / corner.process


def name_tag(text):
    """Text as a part of a file name: its lower-case letters and digits."""
    return re.sub(r"[^a-z0-9]+", "", text.lower())


def shared_netlist(macro, corner, part, pattern=None):
    """The shared-model netlist of a part; the parts with real bitcells have one per data
    pattern, each cell storing its value through its state resistors."""
    name = part if pattern is None else f"{part}_{name_tag(pattern)}"
    return shared_folder(macro, corner) / f"{name}.sp"


def mismatch_periphery(macro, corner, path, extraction, seeds, kit=config.KIT):
    """The periphery on shared models for each macro sample, on the corner's mismatch section,
    every instance's delvto drawn from the kit's own sigma expression with the sample's numpy
    seed, as {seed: SharedNetlist}."""
    subckts, top, empty, _ = netlist.macro_parts(path, macro, extraction)
    rewire = netlist.supply_rewire(subckts, top.instances, empty)
    written = {}
    for seed in seeds:
        out = config.BUILD / "extract" / macro / corner.section / f"periphery_seed{seed}.sp"
        written[seed] = netlist.write_shared(
            subckts, top.instances, out, corner.section,
            f"{macro} periphery on shared models, section {corner.section}, delvto drawn with "
            f"numpy seed {seed}, written by whetleak macro", kit, empty=empty, rewire=rewire,
            seed=seed)
    return written


def extract_step(macro, kit, path=None, corner=config.CORNERS["tt"]):
    source = path or config.macro_netlist(macro, kit)
    if path is None:
        config.kit_dir(kit)
    extraction = netlist.extract(source, macro, kit)
    extraction.save(extract_path(macro))
    print(netlist.describe(extraction))
    subckts, top, empty, store = netlist.macro_parts(source, macro, extraction)
    rewire = netlist.supply_rewire(subckts, top.instances, empty)
    kept = netlist.first_column(subckts, top.instances, extraction.cells)
    leaves = netlist.leaves(subckts, top.instances, extraction.cells)
    states = {cell: cells.cell_states(source, cell, subckts) for cell in extraction.cells}
    # Only the periphery's supplies are split for reading shares. A 0 V source in the supplies
    # of a deck with real bitcells made its transient crawl after the clock edge.
    parts = [("periphery", None, {"empty": empty, "rewire": rewire})]
    for pattern in bitlines.PATTERNS:
        stored = bitlines.pattern_states(leaves, states, pattern)
        flipped = frozenset(path for path, state in stored.items() if state == "1")
        parts += [("whole", pattern, {"store": store, "flipped": flipped}),
                  ("column", pattern, {"empty": empty, "store": store, "keep": kept,
                                       "flipped": flipped})]
    for part, pattern, options in parts:
        out = shared_netlist(macro, corner, part, pattern)
        label = part if pattern is None else f"{part} with data pattern {pattern}"
        written = netlist.write_shared(
            subckts, top.instances, out, corner.process,
            f"{macro} {label} on shared models, section {corner.process}, written by "
            f"whetleak extract", kit, **options)
        written.save(out.with_suffix(".json"))
        print(netlist.describe_shared(part if pattern is None else f"{part} ({pattern})",
                                      written))
    return extraction


def equivalence_step(macro, kit, made_by, jobs):
    results = equivalence.check(macro, jobs, kit=kit)
    draws = equivalence.draw_check(macro, jobs, kit=kit)
    text = equivalence.report(macro, results, draws, made_by)
    folder = config.BUILD / "equivalence" / macro
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    config.publish(f"shared_equivalence_{macro}.txt", text)
    print(text, end="")
    missed = equivalence.missed(results) + [miss for draw in draws for miss in draw.misses()]
    if missed:
        raise equivalence.EquivalenceError("the shared form misses its checks: "
                                           + "; ".join(missed))


def fit_step(extraction, corner, fit_samples, holdout_samples, made_by, log=sys.stdout):
    fitted = fit.read_samples(sweep.sample_paths(extraction.macro, corner, "fit", fit_samples))
    held = fit.read_samples(sweep.sample_paths(extraction.macro, corner, "holdout", holdout_samples))
    bounds = fit.limits() | fit.OWN_BOUNDS
    models, rows, missed, fitted_instances = [], [], [], {}
    for role, geometry in extraction.geometry.items():
        for temp in corner.temps:
            population = fit.population(fitted, role, temp, geometry)
            model, instances = fit.fit_population(population)
            models.append(model)
            fitted_instances[(role, temp)] = instances
            figures = {"fit": fit.evaluate(model, population, instances)}
            holdout = fit.population(held, role, temp, geometry)
            figures["holdout"] = fit.evaluate(model, holdout, fit.fit_instances(holdout, model))
            for kind, result in figures.items():
                rows.append((role, temp, kind, result))
                missed += [f"{role} {temp:g} C {kind}: {text}" for text in fit.misses(result, bounds)]

    stacks = []
    if any(extraction.stacked.values()):
        for temp in corner.temps:
            currents, inner = fit.stack_figures(fitted, temp)
            stacks.append(fit.stack_check(temp, currents, fit.stack_figures(held, temp)[0], inner))
            missed += stacks[-1].misses()

    folder = fit_folder(extraction.macro, corner)
    fit.save_models(models_path(extraction.macro, corner), models)
    fit.save_instances(instances_path(extraction.macro, corner), fitted_instances, stacks)
    text = report(extraction, corner, fit_samples, holdout_samples, made_by, models, rows, bounds,
                  stacks)
    (folder / "report.txt").write_text(text)
    config.publish(f"fit_{extraction.macro}_{corner.name}.txt", text,
                   {"fit": fit_samples, "holdout": holdout_samples})
    panels = {}
    for role, temp, kind, result in rows:
        panels.setdefault((role, temp), {})[kind] = result.errors_pct
    plots.histogram_png(folder / "error_histograms.png", panels,
                        f"{extraction.macro} {corner.name}: fitted channel current at check points")
    log.write(text)
    if missed:
        raise fit.FitError("the fit misses its gates: " + "; ".join(missed))
    return models


def report(extraction, corner, fit_samples, holdout_samples, made_by, models, rows, bounds,
           stacks=()):
    first_fit, first_holdout = config.FIT_SEED + 1, config.HOLDOUT_SEED + 1
    lines = [
        f"Fit of the bitcell devices of {extraction.macro} at corner {corner.name} "
        f"({corner.section}, {corner.vdd:g} V).",
        f"Made by: {made_by}",
        f"Fit samples: seeds {first_fit} to {first_fit + fit_samples - 1}; holdout samples: "
        f"seeds {first_holdout} to {first_holdout + holdout_samples - 1}; "
        f"{config.INSTANCES} instances of each role per sample.",
        "Law: ln(Is/W) = ln(I0) + ln(1 - exp(-Vds/vT)) + (Vgs + D(Vds) - Vt_i) / B_i, "
        f"B_i = m_i kT/q, D({config.VDS_REF:g} V) = 0.",
        "",
        "POPULATIONS",
    ]
    header = ["role", "T (C)", "n", "I0 (A/um)", "m mean", "m sigma", "Vt mean (V)",
              "Vt sigma (mV)", "Vtcc sigma (mV)", "D(VDD) (mV)", "ln I(0, VDD) mean", "sigma",
              "junction at VDD (fA)", "substrate share at VDD"]
    table_rows = []
    for model in models:
        s = model.stats
        table_rows.append([model.role, f"{model.temp:g}", str(s["instances"]),
                           f"{s['i0_a_per_um']:.4g}", f"{s['m_mean']:.4f}", f"{s['m_sigma']:.4f}",
                           f"{s['vt_mean_v']:.4f}",
                           f"{1e3 * s['vt_sigma_v']:.2f}", f"{1e3 * s['vtcc_sigma_v']:.2f}",
                           f"{1e3 * s['dibl_vdd_v']:.1f}", f"{s['off_ln_mean']:.3f}",
                           f"{s['off_ln_sigma']:.3f}", f"{1e15 * s['junction_vdd_a']:.3f}",
                           f"{s['substrate_vdd']:.3g}"])
    lines += table(header, table_rows)
    lines += ["", f"GATES (fit_error_ratio <= {bounds['fit_error_ratio']:g} and "
                  f"leak_bias_error_pct <= {bounds['leak_bias_error_pct']:g} from the specification; "
                  f"own_error_ratio <= {bounds['own_error_ratio']:g}, 5% or "
                  f"{fit.OWN_ALLOWANCE * 1e15:g} fA, ours)"]
    header = ["role", "T (C)", "samples", "points", "fit_error_ratio", "own_error_ratio",
              "worst error (%)", "leak channel (%)", "leak floor (%)", "verdict",
              "fit_error_ratio worst at"]
    table_rows = []
    for role, temp, kind, result in rows:
        verdict = "miss" if fit.misses(result, bounds) else "met"
        table_rows.append([role, f"{temp:g}", kind, str(result.points),
                           f"{result.fit_error_ratio:.3f}", f"{result.own_error_ratio:.3f}",
                           f"{result.worst_error_pct:.2f}", f"{result.leak_channel_pct:.2f}",
                           f"{result.leak_floor_pct:.3f}", verdict, result.worst_at])
    lines += table(header, table_rows)
    if stacks:
        lines += ["", f"DUMMY STACKS (an access device over an off device of its size, bitline end "
                      f"at {corner.vdd:g} V and gates at ground, {config.STACKS} a sample; I is the "
                      f"current at the bitline end, its junction included; the holdout's mean and "
                      f"sigma of ln(I) must lie within {fit.STACK_BOUND:g} standard errors of the "
                      f"difference from the fit's, ours)"]
        header = ["T (C)", "fit stacks", "mu_Y", "sigma_Y", "mean I (fA)", "inner node (mV)",
                  "holdout stacks", "mu_Y", "sigma_Y", "mean shift (SE)", "sigma shift (SE)",
                  "verdict"]
        table_rows = []
        for check in stacks:
            table_rows.append([f"{check.temp:g}", str(len(check.fitted)), f"{check.mean:.4f}",
                               f"{check.sigma:.4f}", f"{1e15 * np.mean(np.exp(check.fitted)):.4g}",
                               f"{1e3 * np.mean(check.inner):.2f}", str(len(check.held)),
                               f"{np.mean(check.held):.4f}", f"{np.std(check.held, ddof=1):.4f}",
                               f"{check.mean_shift:.2f}", f"{check.sigma_shift:.2f}",
                               "miss" if check.misses() else "met"])
        lines += table(header, table_rows)
    errors = {}
    for role, temp, kind, result in rows:
        errors.setdefault(kind, {})[f"{role} {temp:g}C"] = result.errors_pct
    for kind in errors:
        lines += ["", f"ERROR OF THE FITTED CHANNEL CURRENT AT CHECK POINTS, {kind.upper()} SAMPLES",
                  plots.histogram_table(errors[kind])]
    return "\n".join(lines) + "\n"
