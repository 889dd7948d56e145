import math
import re

import numpy as np

from . import cells, config, mismatch, standby
from .held import STARTS, largest, least, port_shares
from .text import table

CHECK_TEMPS = config.CHECK_TEMPS


def _uw(watts):
    return f"{watts * 1e6:.4f}"


def _ua(amperes):
    return f"{amperes * 1e6:.4f}"


def _ms(seconds):
    return f"{seconds * 1e3:.3f}"


def _port_sum(held, port):
    return sum(bit.current for bit in held.bits if bit.port == port)


def report(extraction, outcome, circuit, array, made_by):
    corner, plan = outcome.corner, outcome.plan
    vdd = corner.vdd
    kit_watts, kit_file = outcome.kit
    ports = sorted({bit.port for item in outcome.leakages for bit in item.held.bits})
    lines = [
        f"Standby leakage of {extraction.macro} at corner {corner.name} "
        f"({corner.process} nominal models, {vdd:g} V), built from its parts.",
        f"Made by: {made_by}",
        "Each state is clocked in by one rising clock edge, after which the clock stays high. "
        f"Every bitline and sense amplifier latch node is held until {standby.RELEASE:g} s and "
        "then settles in the same transient; an operating point from the transient's end gives "
        "the settled figures.",
        f"The transient runs {standby.STOP_AT_25:g} s at 25 C, ten times shorter per 40 C "
        f"hotter, with its largest step the length over {standby.STEPS}.",
        "Held states: each point runs twice, every sense amplifier started BL low and then BR "
        "low (that side's bitline of both columns it reads and its own latch node held at "
        "VDD/2 until the release, the rest at VDD), and every latch is read back at the end. "
        "Each bit (its sense amplifier, the precharges of its two columns and port 0's write "
        "driver) has a supply source of its own. Per bit the figure takes the held state that "
        "draws more; a start that does not hold falls to the other state and is counted so. "
        "The rest of the periphery takes the larger of its two readings. A third run steered "
        "into every chosen state checks the combination. No race from precharge is run.",
        f"Parts: the periphery on shared models with each bitline a table of its own column's "
        f"current against its voltage, plus each leaf cell's instance count times its mean "
        f"supply current from cell_standby ({plan.cell_samples} samples, seeds "
        f"{config.CELL_SEED + 1} to {config.CELL_SEED + plan.cell_samples}).",
        f"A sense amplifier whose latch nodes lie closer than {standby.LATCH_MARGIN:.0%} of VDD "
        f"decides no state and voids its run; one whose nodes both lie above "
        f"{1 - standby.LEVEL_MARGIN:.0%} of VDD reads {standby.BOTH_HIGH}, cut off from its "
        f"bitlines.",
        f"The kit's Liberty ({kit_file}) gives {_uw(kit_watts)} uW in every state.",
        "",
        "LEAKAGE",
    ]
    groups = sorted({path for item in outcome.leakages for path in item.held.groups})
    header = ["state", "pattern", "T (C)", "held, more (uW)", "held, less (uW)",
              "periphery supply (uA)", "rest (uA)", "cells (uW)", "array settled (uW)",
              "settle (ms)"]
    header += [f"port {port} bits (uA)" for port in ports]
    header += [f"{path.split('.')[-1]} (uA)" for path in groups] + ["kit (uW)"]
    rows = []
    for item in outcome.leakages:
        label = item.pattern if plan.counts(item.pattern, item.temp) else \
            f"{item.pattern}, left out"
        rows.append([item.state, label, f"{item.temp:g}", _uw(item.total),
                     _uw(item.lesser_total), f"{item.held.supply * 1e6:.6f}",
                     _ua(item.held.rest), _uw(item.cells_mean * vdd),
                     _uw((item.tables_settled + item.cells_mean) * vdd), _ms(item.run.settle)]
                    + [_ua(_port_sum(item.held, port)) for port in ports]
                    + [_ua(item.held.groups.get(path, math.nan)) for path in groups]
                    + [_uw(kit_watts)])
    lines += table(header, rows)
    lines.append("Held, more is the periphery's supply current with every bit in its held state "
                 "that draws more, plus the cells' supply current, times VDD; held, less takes "
                 "each bit's other held state where it has one. The rest is the periphery less "
                 "its bits; the control blocks are part of it. Array settled is every table at "
                 "its settled voltage plus the cells. Settle is the steered run's. A row left "
                 "out misses its check against the whole macro and is not taken below.")
    lines.append("")
    lines.append("LARGEST PATTERN")
    for state in plan.states:
        for temp in plan.temps:
            if not plan.has(state, temp):
                lines.append(f"{state}, {temp:g} C: left out, {plan.left_out[(state, temp)]} "
                             f"in signoff/pending")
                continue
            group = [item for item in outcome.leakages if item.state == state
                     and item.temp == temp and plan.counts(item.pattern, temp)]
            top = largest(group)
            lines.append(f"{state}, {temp:g} C: {top.pattern}, {_uw(top.total)} uW "
                         f"(least {_uw(least(group).total)} uW)")
    for (pattern, temp), row in sorted((plan.left_patterns or {}).items()):
        lines.append(f"{pattern} at {temp:g} C is left out of these, {row} in signoff/pending")
    sampled = {}
    for (state, pattern, temp), group in (outcome.samples or {}).items():
        if plan.counts(pattern, temp):
            mean = mismatch.spread([item.total for item in group]).mean
            sampled.setdefault((state, temp), []).append((mean, pattern))
    for (state, temp), means in sampled.items():
        mean, pattern = max(means)
        lines.append(f"Under mismatch, {state}, {temp:g} C: {pattern}, mean {_uw(mean)} uW over "
                     f"{len(means)} sampled patterns (least mean {_uw(min(means)[0])} uW)")
    lines.append("")
    lines += held_section(outcome)
    lines += mismatch_section(outcome, circuit, plan)
    lines += steered_section(outcome)
    lines += settled_section(outcome, circuit)
    lines += makeup_section(outcome, array)
    lines += checks_section(outcome, array)
    lines.append("")
    lines.append(cells.summary(outcome.cell_figures).rstrip())
    lines.append("")
    lines += retried_section(outcome)
    lines += run_time_section(outcome)
    return "\n".join(lines) + "\n"


def retried_section(outcome):
    lines = [f"RUNS MADE AGAIN {standby.LONGER} TIMES LONGER",
             f"A periphery run whose supply current was still moving in the second half of its "
             f"transient, or that left a latch undecided, is made once more with its transient "
             f"and its largest step {standby.LONGER} times longer; its figures stand for the "
             f"first run's. A second failure fails the step."]
    if not outcome.retried:
        return lines + ["No run was made again.", ""]
    for key, failure in outcome.retried:
        lines.append(f"{key.label()}: {failure.split(': ', 1)[-1][:160]}")
    return lines + [""]


def _shares_rows(point, helds):
    rows = []
    for share in port_shares(helds):
        held = [f"{share.held[start]} of {share.bits}" for start in STARTS]
        means = "; ".join(f"{state} {mean * 1e9:.4g} nA ({count})"
                          for state, (mean, count) in share.means.items())
        rows.append(point + [str(share.port)] + held + [means])
    return rows


def held_section(outcome):
    lines = ["HELD STATES AT NOMINAL",
             "Per port, the bits whose start held (ended in its own state), and the mean bit "
             "current of each state reached with the readings it is taken over."]
    header = ["state", "pattern", "T (C)", "port"] + [f"{start} start held" for start in STARTS]
    header += ["mean bit current per state (readings)"]
    rows = []
    for item in outcome.leakages:
        rows += _shares_rows([item.state, item.pattern, f"{item.temp:g}"], [item.held])
    lines += table(header, rows)
    return lines + [""]


def mismatch_section(outcome, circuit, plan):
    if not outcome.samples:
        return ["UNDER MISMATCH", "No macro sample under mismatch was run.", ""]
    seeds = outcome.seeds
    sizes = ", ".join(f"{size} {family}" for family, size in (outcome.pool_sizes or {}).items())
    held = ", ".join(kind.removeprefix("sky130_fd_pr__") for kind in outcome.held_nominal or [])
    lines = [
        f"UNDER MISMATCH ({len(seeds)} macro samples, seeds {seeds[0]} to {seeds[-1]}, section "
        f"{outcome.corner.section})",
        "In each sample every bitline's table, the replica bitlines' included, is its own column: "
        "its devices are drawn with the sample's seed from the fitted instances of their roles "
        f"({sizes}), each evaluated by the fitted law on the tables' voltages. A dummy stack "
        "takes one fitted stack's current at VDD, carried over the voltages by the nominal "
        "stack's shape. The periphery's devices take the shared form's delvto draw with the "
        "same seed" + (f" ({held} held nominal, because the kit varies them in their cards)"
                       if held else "") + ", and cell_standby's mean under mismatch is added. "
        "Each sample runs in both starts and takes, per bit, the held state that draws more. "
        "Nominal is the nominal combination in the same way with cell_standby's nominal.",
    ]
    header = ["state", "pattern", "T (C)", "samples", "nominal (uW)", "mean (uW)",
              "standard error (uW)", "held, less mean (uW)", "median (uW)", "smallest (uW)",
              "largest (uW)", "mean / nominal", "control blocks' mean share"]
    rows = []
    for (state, pattern, temp), group in outcome.samples.items():
        figures = mismatch.spread([item.total for item in group])
        lesser = float(np.mean([item.lesser_total for item in group]))
        controls = float(np.mean([sum(item.held.groups.values()) * item.vdd / item.total
                                  for item in group]))
        nominal = next(item for item in outcome.leakages if (item.state, item.pattern,
                                                              item.temp) == (state, pattern, temp))
        label = pattern if plan.counts(pattern, temp) else f"{pattern}, left out"
        rows.append([state, label, f"{temp:g}", str(figures.count), _uw(nominal.nominal_total),
                     _uw(figures.mean), _uw(figures.error), _uw(lesser), _uw(figures.median),
                     _uw(figures.least), _uw(figures.largest),
                     f"{figures.mean / nominal.nominal_total:.4f}", f"{controls:.3f}"])
    lines += table(header, rows)
    for (state, temp), row in sorted((plan.unsampled or {}).items()):
        lines.append(f"{state} at {temp:g} C is not sampled, {row} in signoff/pending")
    lines.append("The standard error is over the samples alone; cell_standby's own error of "
                 "its mean is given with each cell below. The control blocks' share is their "
                 "supply current times VDD over each sample's total, meaned; the replica path's "
                 "delay chain draws nearly all of it.")
    lines.append("")
    lines.append("HELD STATES UNDER MISMATCH: per port, over every bit of every sample")
    header = ["state", "pattern", "T (C)", "port"] + [f"{start} start held" for start in STARTS]
    header += ["mean bit current per state (readings)"]
    rows = []
    for (state, pattern, temp), group in outcome.samples.items():
        rows += _shares_rows([state, pattern, f"{temp:g}"], [item.held for item in group])
    lines += table(header, rows)
    lines.append("")
    replicas = ", ".join(f"port {control.port} {control.replica}" for control in circuit.controls)
    lines.append(f"SETTLED VOLTAGES UNDER MISMATCH (V): each bitline kind over its nets and the "
                 f"samples, in the chosen states; the replica bitlines are {replicas}")
    header = ["state", "pattern", "T (C)", "nets", "values", "mean", "sigma", "least",
              "largest"]
    rows = []
    for (state, pattern, temp), group in outcome.samples.items():
        point = [state, pattern, f"{temp:g}"]
        for kind, nets in bitline_kinds(group[0].held.bitlines).items():
            values = mismatch.spread([item.held.bitlines[net] for item in group for net in nets])
            rows.append(point + [kind, str(values.count), f"{values.mean:.4f}",
                                 f"{values.sigma:.4f}", f"{values.least:.4f}",
                                 f"{values.largest:.4f}"])
    lines += table(header, rows)
    lines.append("")
    lines.append(f"DRAWN TABLES AGAINST THE SLICE: ln(I) of every drawn table of a slice "
                 f"bitline's makeup (every cell storing 0, the data columns of the macro, each "
                 f"sample's own draw) against the slice's draws at VDD and at its lowered "
                 f"voltages, mean and sigma within {mismatch.TABLE_BOUND:g} standard errors of "
                 f"the difference. The drawn side's errors come from "
                 f"{mismatch.REPLICATES} bootstrap replicates of the fitted instances, so they "
                 f"carry the fitted pool's own sampling; exp of the mean of ln(I) is given.")
    header = ["bitline", "T (C)", "V", "drawn", "drawn exp mean (pA)", "drawn sigma",
              "slice draws", "slice exp mean (pA)", "slice sigma", "mean shift (SE)",
              "sigma shift (SE)", "verdict"]
    rows = []
    for check in outcome.table_checks:
        rows.append([check.line, f"{check.temp:g}", f"{check.volts:g}", str(len(check.drawn)),
                     f"{math.exp(check.mean) * 1e12:.4g}", f"{check.sigma:.4f}",
                     str(len(check.held)), f"{math.exp(check.slice_mean) * 1e12:.4g}",
                     f"{check.slice_sigma:.4f}", f"{check.mean_shift:.2f}",
                     f"{check.sigma_shift:.2f}", "missed" if check.misses() else "met"])
    lines += table(header, rows)
    lines.append("")
    lines.append(f"THE ARRAY'S MISMATCH FACTOR (design review 3.5): one data column with its "
                 f"bitlines at VDD, its drawn tables' mean plus its cells' cell_standby mean over "
                 f"its nominal tables plus their nominal, against the slice's supply and bitline "
                 f"current over its nominal run; within {mismatch.FACTOR_BOUND:.0%}, gated at "
                 f"{mismatch.FACTOR_TEMP} C")
    header = ["T (C)", "ours mean (pA)", "ours nominal (pA)", "ours factor", "slice mean (pA)",
              "slice nominal (pA)", "slice factor", "difference (%)", "verdict"]
    rows = []
    for check in outcome.factor_checks:
        verdict = ("missed" if check.misses() else "met") if check.gated else "not gated"
        rows.append([f"{check.temp:g}", f"{check.ours_mean * 1e12:.4g}",
                     f"{check.ours_nominal * 1e12:.4g}", f"{check.ours:.4f}",
                     f"{check.slice_mean * 1e12:.4g}", f"{check.slice_nominal * 1e12:.4g}",
                     f"{check.theirs:.4f}", f"{check.difference * 100:+.2f}", verdict])
    lines += table(header, rows)
    return lines + [""]


def steered_section(outcome):
    share, bit_share, volts = (outcome.steered[0][2].bounds if outcome.steered
                               else (math.nan,) * 3)
    lines = ["STEERED RUNS AGAINST THE COMBINATION",
             f"Every latch started into its chosen state: total within {share:.0%} of the "
             f"combined figure, every bit's current within {bit_share:.0%}, every settled "
             f"bitline within {volts * 1e3:g} mV and every latch in its chosen state. Nominal "
             f"at every point; under mismatch the first sample of each point."]
    header = ["run", "state", "pattern", "T (C)", "total (%)", "worst bit (%)", "bit",
              "worst bitline (mV)", "bitline", "latches differing", "verdict"]
    rows = []
    for seed, (state, pattern, temp), check in outcome.steered:
        rows.append([f"seed {seed}" if seed else "nominal", state, pattern, f"{temp:g}",
                     f"{check.total * 100:+.4f}", f"{check.bit[0] * 100:+.4f}", check.bit[1],
                     f"{check.bitline[0] * 1e3:+.3f}", check.bitline[1],
                     str(len(check.latches)), "missed" if check.misses() else "met"])
    lines += table(header, rows)
    lines.append("")
    lines.append(f"L1 RERUNS: each steered run above {CHECK_TEMPS[0]} C again with a first "
                 f"time step of {standby.L1_FIRST_STEP:g} s and trtol {standby.L1_TRTOL:g} (a "
                 f"tenth of ngspice's default); no latch may change")
    if not outcome.reruns:
        lines.append("No L1 rerun was made in this run.")
        return lines + [""]
    header = ["run", "state", "pattern", "T (C)", "latches changed", "supply against the first "
              "run (%)", "verdict"]
    rows = [[f"seed {key.seed}" if key.seed else "nominal", key.state, key.pattern,
             f"{key.temp:g}", str(len(changes)), f"{off * 100:+.4f}",
             "missed" if changes else "met"] for key, changes, off in outcome.reruns]
    lines += table(header, rows)
    return lines + [""]


def settled_section(outcome, circuit):
    vdd = outcome.corner.vdd
    check_pattern = outcome.plan.check_pattern
    checked = [item for item in outcome.leakages if item.pattern == check_pattern]
    lines = [f"SETTLED NODES OF THE STEERED RUNS (pattern {check_pattern})"]
    header = ["state", "pattern", "T (C)"] + [f"replica bitline port {control.port} (V)"
                                              for control in circuit.controls]
    header += ["lowest bitline (V)", "highest bitline (V)", "sense amplifiers BL low",
               "BR low", standby.BOTH_HIGH]
    rows = []
    for item in checked:
        run = item.run
        volts = list(run.bitlines.values())
        latch = list(run.latch_states(vdd).values())
        rows.append([item.state, item.pattern, f"{item.temp:g}"]
                    + [f"{run.readback[control.replica]:.4f}" for control in circuit.controls]
                    + [f"{min(volts):.4f}", f"{max(volts):.4f}", str(latch.count("BL low")),
                       str(latch.count("BR low")), str(latch.count(standby.BOTH_HIGH))])
    lines += table(header, rows)
    lines.append("")
    lines.append(f"BITLINES BY KIND (pattern {check_pattern}, steered runs): each kind's nets, "
                 "the lowest and highest settled voltage and the longest settling time")
    header = ["state", "T (C)", "nets", "count", "lowest (V)", "highest (V)", "settle (ms)"]
    rows = []
    for item in checked:
        for kind, nets in bitline_kinds(item.run.bitlines).items():
            volts = [item.run.bitlines[net] for net in nets]
            rows.append([item.state, f"{item.temp:g}", kind, str(len(nets)), f"{min(volts):.4f}",
                         f"{max(volts):.4f}",
                         _ms(max(item.run.bitline_settle[net] for net in nets))])
    lines += table(header, rows)
    lines.append("")
    return lines


def bitline_kinds(volts):
    """Nets grouped by their name less the column index (xbank0.bl_1_* for xbank0.bl_1_7)."""
    kinds = {}
    for net in sorted(volts):
        kinds.setdefault(re.sub(r"_\d+$", "_*", net), []).append(net)
    return kinds


def makeup_section(outcome, array):
    lines = ["BITLINE TABLES",
             f"{len(array.nets)} bitline nets meet the periphery and carry a table each. "
             "Roles and counts per net, and the capacitance per device from a nominal run "
             "(charge over a swing from VDD to VDD/2):"]
    lines.append(", ".join(f"{role} {value * 1e18:.1f} aF"
                           for role, value in outcome.capacitance.items()))
    for pattern, makeup in outcome.makeups.items():
        kinds = {}
        for net, counts in makeup.items():
            text = ", ".join(f"{count} {role}" for role, count in sorted(counts.items()) if count)
            kinds.setdefault(text, []).append(net)
        lines.append(f"{pattern}:")
        for text, nets in sorted(kinds.items(), key=lambda item: item[1][0]):
            lines.append(f"  {len(nets)} nets ({nets[0]} first): {text}")
    lines.append("")
    return lines


def checks_section(outcome, array):
    share, volts = outcome.bounds["whole"]
    lines = ["CHECKS AGAINST A SECOND SIMULATION",
             f"Whole macro on shared models (each cell storing its pattern's value, set by 1 kOhm "
             f"per latch node) against the parts at nominal, both steered into the figure's "
             f"held states: total within {share:.0%} of the combined figure, every settled "
             f"bitline within {volts * 1e3:g} mV of the steered parts run, every sense "
             f"amplifier read in both and in the same state. A column run stands in for the "
             f"whole macro only above {CHECK_TEMPS[0]} C and only where ngspice found no "
             f"solution for the whole macro."]
    header = ["second simulation", "state", "pattern", "T (C)", "parts (uW)", "second (uW)",
              "difference (%)", "worst bitline (mV)", "sense amplifiers differing", "verdict"]
    rows = []
    for check in outcome.second:
        point = [check.kind, check.state, check.pattern, f"{check.temp:g}", _uw(check.parts)]
        if check.second is None:
            rows.append(point + ["-", "-", "-", "-", f"did not run: {check.failure[:120]}"])
            continue
        rows.append(point + [_uw(check.second),
                             f"{(check.parts - check.second) / check.second * 100:+.3f}",
                             f"{check.worst * 1e3:.3f}", str(check.differing),
                             "missed" if check.misses else "met"])
    lines += table(header, rows)
    lines.append(f"The column runs hold the data column {', '.join(array.column)} as the macro's "
                 f"own cells and every other bitline as its table; their parts are the periphery "
                 f"with tables plus that column's cells.")
    lines.append("")
    lines.append(f"Settling time of the steered runs with tables against the column of real "
                 f"cells (within {outcome.bounds['settle']:.0%}), and at half the largest step "
                 f"(within {outcome.bounds['half']:.0%}):")
    header = ["check", "state", "T (C)", "what", "ours (ms)", "second (ms)", "verdict"]
    rows = [[check, state, f"{temp:g}", what, _ms(ours), _ms(theirs), "met" if met else "missed"]
            for check, state, temp, what, ours, theirs, met in outcome.settling]
    lines += table(header, rows)
    if outcome.misses:
        lines.append("MISSED: " + "; ".join(outcome.misses))
    return lines


def run_time_section(outcome):
    lines = ["RUN TIME (s of one core, each run with its parse, as run beside the others)",
             f"bitline role deck: {outcome.seconds['roles']:.1f}"]
    kinds = {}
    for key, result in outcome.runs.items():
        kind = (key.part if not key.seed else "mismatch sample") + \
            (" rerun" if key.rerun else "") + (f" {key.steps} steps" if key.steps !=
                                               standby.STEPS else "")
        kinds.setdefault(kind, []).append(result.seconds)
    header = ["runs", "count", "mean", "longest", "sum"]
    rows = [[kind, str(len(values)), f"{np.mean(values):.1f}", f"{np.max(values):.1f}",
             f"{np.sum(values):.1f}"] for kind, values in sorted(kinds.items())]
    lines += table(header, rows)
    lines.append(f"macro step: {outcome.seconds['total']:.1f} wall")
    return lines
