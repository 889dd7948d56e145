import re
import sys
import time
from dataclasses import dataclass, replace

import numpy as np
from liberty.parser import parse_liberty

from . import bitlines, cells, column, config, netlist, plots, spice, standby, sweep
from .steps import shared_folder

WHOLE_BOUNDS = (0.05, 0.02)  # parts against a second simulation: total share, bitline V
SETTLE_BOUND = 0.2  # settling time against a real column
HALF_STEP_BOUND = 0.05  # settling time at half the largest step
CHECK_TEMPS = (25, 100)
PARTS = "parts"
WHOLE = "whole"
COLUMN = "column"


class MacroError(RuntimeError):
    pass


# PLAN
@dataclass(frozen=True)
class Plan:
    states: tuple
    patterns: tuple
    temps: tuple
    half_step: tuple  # (state, temp) of the all-0 runs repeated at half the largest step
    whole: tuple  # (state, temp) of the whole macro
    column: tuple  # (state, temp) of the periphery with one data column of real cells
    cell_samples: int
    left_out: dict = None  # (state, temp) -> its row of signoff/pending

    def has(self, state, temp):
        return (state, temp) not in (self.left_out or {})


def plan_for(corner, states, ci, macro=""):
    """CI runs the deselected state with every cell storing 0 at 25 C; the full run takes
    every state and pattern at the corner's check temperatures."""
    checks = [temp for temp in CHECK_TEMPS if temp in corner.temps]
    if not checks:
        raise MacroError(f"corner {corner.name} has none of the check temperatures {CHECK_TEMPS}")
    first = standby.DESELECTED
    if ci:
        point = ((first, checks[0]),)
        return Plan((first,), (bitlines.PATTERNS[0],), (checks[0],), point, point, point,
                    config.CI_CELL_SAMPLES)
    left_out = {(state, temp): row for (name, corner_name, state, temp), row
                in config.STANDBY_LEFT_OUT.items() if (name, corner_name) == (macro, corner.name)}
    pairs = tuple((state, temp) for state in states for temp in checks
                  if (state, temp) not in left_out)
    hot = tuple(pair for pair in pairs if pair[1] != checks[0])
    return Plan(tuple(states), bitlines.PATTERNS, tuple(checks), pairs, pairs,
                ((first, checks[0]),) + hot, config.FULL_CELL_SAMPLES, left_out)


# ROLE RUNS AND TABLES
def role_curves(extraction, corner, folder):
    layout = bitlines.role_layout(extraction, corner)
    section = column.nominal_section(corner)
    text = bitlines.role_deck(layout, sweep.library_models(section),
                              (extraction.macro, corner.name, section))
    start = time.monotonic()
    figures = spice.run(text, folder)
    return layout, bitlines.collect_roles(figures, layout, folder / "deck.sp"), \
        time.monotonic() - start


@dataclass
class Array:
    """The leaf cells of a macro and the bitline nets that the periphery meets."""
    leaves: list
    roles: dict  # cell -> {state: {port: Counter}}
    states: dict  # cell -> {state: levels}
    nets: tuple
    column: tuple  # the nets of the data column that the column runs hold as real cells


def array_for(path, macro, extraction, periphery_nodes):
    subckts = netlist.parse(path)
    top = subckts[macro.lower()]
    found = netlist.leaves(subckts, top.instances, extraction.cells)
    roles = {cell: bitlines.port_roles(path, cell, subckts) for cell in extraction.cells}
    states = {cell: cells.cell_states(path, cell, subckts) for cell in extraction.cells}
    nets = sorted({net for leaf in found for net in leaf.ports.values()} & set(periphery_nodes))
    kept = netlist.first_column(subckts, top.instances, extraction.cells)
    first = next(leaf for leaf in found if leaf.path in kept
                 and set(states[leaf.cell]) == {"0", "1"})
    return Array(found, roles, states, tuple(nets), tuple(first.ports.values()))


def periphery_nodes(path):
    nodes = set()
    for _, line in netlist.logical_lines(path):
        words = line.split()
        if words[0].lower().startswith("m"):
            nodes.update(words[1:5])
    return nodes


def tables_text(array, curves, pattern, t, volts, skip=()):
    states = bitlines.pattern_states(array.leaves, array.states, pattern)
    makeup = bitlines.makeup(array.leaves, array.roles, states, array.nets)
    lines, currents = [], {}
    for k, net in enumerate(array.nets):
        current, capacitance = bitlines.column_table(makeup[net], curves, t)
        currents[net] = current
        if net not in skip:
            lines.append(bitlines.element(f"table{k}", net, volts, current, capacitance))
    return "\n".join(lines), makeup, currents, bitlines.cell_counts(array.leaves, states)


# FIGURES
@dataclass
class Leakage:
    state: str
    pattern: str
    temp: float
    run: standby.Result
    cells_mean: float  # A
    cells_error: float
    cells_nominal: float
    tables_at_vdd: float  # A, every table at VDD
    tables_settled: float  # A, every table at its settled voltage
    vdd: float

    @property
    def total(self):
        return (self.run.supply + self.cells_mean) * self.vdd

    @property
    def nominal_total(self):
        return (self.run.supply + self.cells_nominal) * self.vdd

    @property
    def precharged_total(self):
        return (self.run.precharged + self.cells_mean) * self.vdd


def cell_current(counts, figures, temp, kind):
    total, variance = 0.0, 0.0
    for (cell, state), count in counts.items():
        figure = figures.get((cell, state, temp))
        if figure is None:
            raise MacroError(f"cell_standby holds no {cell} in state {state} at {temp:g} C")
        total += count * (figure.nominal if kind == "nominal" else figure.mean)
        variance += (count * figure.error) ** 2
    return total, variance ** 0.5


def _pick(choose, leakages):
    if not leakages:
        raise MacroError("no leakage figures to pick from")
    return choose(leakages, key=lambda leakage: leakage.total)


def largest(leakages):
    return _pick(max, leakages)


def least(leakages):
    return _pick(min, leakages)


# CHECKS
def second_parts(parts, array, figures, kind=WHOLE):
    """The parts' nominal total that a second simulation is judged against: every leaf cell for
    the whole macro, only the real column's cells for the column run, whose other bitlines are
    tables."""
    if kind == WHOLE:
        return parts.nominal_total
    column_leaves = [leaf for leaf in array.leaves if set(leaf.ports.values()) & set(array.column)]
    states = bitlines.pattern_states(column_leaves, array.states, parts.pattern)
    cells_nominal, _ = cell_current(bitlines.cell_counts(column_leaves, states), figures,
                                    parts.temp, "nominal")
    return (parts.run.supply + cells_nominal) * parts.vdd


def whole_misses(whole, parts_total, parts_run, vdd, nets, bounds=WHOLE_BOUNDS):
    """A second simulation against the parts: total, every settled bitline and every sense
    amplifier's state."""
    share, volts = bounds
    misses = []
    whole_total = whole.supply * vdd
    if abs(parts_total - whole_total) > share * abs(whole_total):
        misses.append(f"total {parts_total * 1e6:.4f} uW from parts against "
                      f"{whole_total * 1e6:.4f} uW")
    worst = max(nets, key=lambda net: abs(parts_run.bitlines[net] - whole.bitlines[net]))
    if abs(parts_run.bitlines[worst] - whole.bitlines[worst]) > volts:
        misses.append(f"{worst} at {parts_run.bitlines[worst]:.4f} V from parts against "
                      f"{whole.bitlines[worst]:.4f} V")
    ours, theirs = parts_run.latch_states(), whole.latch_states()
    flipped = sorted(path for path in ours if ours[path] != theirs.get(path))
    if flipped:
        misses.append(f"{len(flipped)} sense amplifiers in another state, first {flipped[0]}")
    return misses


def settle_misses(tables, real, nets, bound=SETTLE_BOUND):
    """Settling times with tables against a real column: the supply's and each of the
    column's bitlines'."""
    misses = []
    pairs = [("supply", tables.settle, real.settle)]
    pairs += [(net, tables.bitline_settle[net], real.bitline_settle[net]) for net in nets]
    for name, ours, theirs in pairs:
        if abs(ours - theirs) > bound * theirs:
            misses.append(f"{name} settles in {ours * 1e3:.3f} ms with tables against "
                          f"{theirs * 1e3:.3f} ms with real cells")
    return misses


def half_step_misses(first, halved, bound=HALF_STEP_BOUND):
    if abs(first.settle - halved.settle) > bound * halved.settle:
        return [f"settling time {first.settle * 1e3:.4f} ms at {first.steps} steps against "
                f"{halved.settle * 1e3:.4f} ms at {halved.steps}"]
    return []


def kit_leakage(macro, corner, kit=config.KIT):
    """The kit Liberty's cell_leakage_power of a macro in W, read only for comparison."""
    folder = config.kit_dir(kit) / "libs.ref" / "sky130_sram_macros" / "lib"
    name = f"{macro}_{corner.name.upper()}_{corner.vdd:g}V_25C".replace(".", "p")
    path = folder / f"{name}.lib"
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise MacroError(f"cannot read the kit's Liberty {path}: {error.strerror}") from None
    except Exception as error:
        raise MacroError(f"cannot parse the kit's Liberty {path}: {error}") from None
    units = {"1mW": 1e-3, "1uW": 1e-6, "1nW": 1e-9, "1pW": 1e-12}
    unit = str(library["leakage_power_unit"]).strip('"')
    found = [group for group in library.get_groups("cell") if group.args[0].strip('"') == macro]
    if unit not in units or len(found) != 1:
        raise MacroError(f"{path}: unit {unit!r} and {len(found)} cells named {macro}")
    return float(found[0]["cell_leakage_power"]) * units[unit], path.name


# STEP
@dataclass
class Outcome:
    corner: config.Corner
    plan: Plan
    leakages: list
    makeups: dict  # pattern -> {net: Counter}
    capacitance: dict  # role -> F at the first temperature
    whole: dict  # (state, temp) -> Result or the text of its failure
    column: dict  # (state, temp) -> Result
    half: dict  # (state, temp) -> Result at twice the steps
    misses: list
    cell_figures: object
    kit: tuple  # W, file name
    seconds: dict


@dataclass
class Setup:
    """What every standby run of one macro at one corner shares."""
    macro: str
    corner: config.Corner
    netlists: dict  # part -> shared-model netlist
    array: Array
    circuit: standby.Circuit
    states: dict  # state -> {select input: level}
    role_layout: bitlines.RoleLayout
    curves: dict
    role_seconds: float
    models: str


def setup_for(extraction, corner, path):
    shared = shared_folder(extraction.macro, corner)
    netlists = {PARTS: shared / "periphery.sp", WHOLE: shared / "whole.sp",
                COLUMN: shared / "column.sp"}
    missing = [str(item) for item in netlists.values() if not item.exists()]
    if missing:
        raise MacroError(f"no {', '.join(missing)}: run `whetleak extract`")
    array = array_for(path, extraction.macro, extraction, periphery_nodes(netlists[PARTS]))
    circuit = standby.circuit_for(path, extraction.macro, extraction, corner.vdd, array.nets)
    states = standby.leakage_states(dict(circuit.directions))
    runs = config.BUILD / "run" / extraction.macro / corner.name
    role_layout, curves, role_seconds = role_curves(extraction, corner, runs / "bitline_roles")
    return Setup(extraction.macro, corner, netlists, array, circuit, states, role_layout, curves,
                 role_seconds, sweep.library_models(column.nominal_section(corner)))


def standby_task(setup, part, state, pattern, temp, steps=standby.STEPS):
    """The task of one standby run, with the makeup, table currents and cell counts of its
    pattern."""
    skip = setup.array.column if part == COLUMN else ()
    tables, makeup, table_currents, cell_count = tables_text(
        setup.array, setup.curves, pattern, setup.role_layout.temps.index(temp),
        setup.role_layout.volts, skip)
    name = standby.run_name(part, state, pattern, temp, steps)
    task = (setup.circuit, setup.netlists[part], setup.models, part, state, setup.states[state],
            pattern, temp, tables if part != WHOLE else "", steps,
            standby.run_folder(setup.macro, setup.corner, name),
            standby.result_path(setup.macro, setup.corner, name), "", part == PARTS,
            part != WHOLE)
    return task, makeup, table_currents, cell_count


def macro_step(extraction, corner, cell_samples, made_by, jobs=1, ci=False, path=None,
               log=sys.stdout):
    start = time.monotonic()
    path = path or config.macro_netlist(extraction.macro)
    setup = setup_for(extraction, corner, path)
    array, circuit = setup.array, setup.circuit
    plan = plan_for(corner, list(setup.states), ci, extraction.macro)
    if cell_samples is not None:
        plan = replace(plan, cell_samples=cell_samples)
    volts = setup.role_layout.volts
    cell_layout = cells.layout_for(extraction, corner, path)
    cell_tasks = cells.tasks_for(cell_layout, extraction.macro, corner, plan.cell_samples)
    tasks, makeups, counts, currents = {}, {}, {}, {}

    def task(part, state, pattern, temp, steps=standby.STEPS):
        tasks[(part, state, pattern, temp, steps)], makeup, table_currents, cell_count = \
            standby_task(setup, part, state, pattern, temp, steps)
        if part == PARTS:
            makeups[pattern] = makeup
            counts[(pattern, temp)] = cell_count
            currents[(pattern, temp)] = table_currents

    first = bitlines.PATTERNS[0]
    for state, temp in plan.whole:
        task(WHOLE, state, first, temp)
    for state in plan.states:
        for pattern in plan.patterns:
            for temp in plan.temps:
                if plan.has(state, temp):
                    task(PARTS, state, pattern, temp)
    for state, temp in plan.half_step:
        task(PARTS, state, first, temp, 2 * standby.STEPS)
    for state, temp in plan.column:
        task(COLUMN, state, first, temp)

    results, failures, cell_outcomes = run_all(tasks, cell_tasks, jobs,
                                               f"standby {extraction.macro} {corner.name}")
    found = cells.assemble(cell_layout, cell_tasks, cell_outcomes)
    wanted = [key for key in tasks if key[0] != WHOLE]
    broken = [f"{' '.join(map(str, key[:4]))}: {failures[key]}" for key in wanted
              if key in failures]
    if broken:
        raise MacroError("standby runs failed: " + " | ".join(broken))

    leakages = []
    for state in plan.states:
        for pattern in plan.patterns:
            for temp in plan.temps:
                if not plan.has(state, temp):
                    continue
                result = results[(PARTS, state, pattern, temp, standby.STEPS)]
                mean, error = cell_current(counts[(pattern, temp)], found.figures, temp, "mean")
                nominal, _ = cell_current(counts[(pattern, temp)], found.figures, temp, "nominal")
                table = currents[(pattern, temp)]
                at_vdd = sum(values[-1] for values in table.values())
                settled = sum(float(np.interp(result.bitlines[net], volts, values))
                              for net, values in table.items())
                leakages.append(Leakage(state, pattern, temp, result, mean, error, nominal,
                                        at_vdd, settled, corner.vdd))

    misses = []
    whole, columns, half = {}, {}, {}
    by_point = {(item.state, item.pattern, item.temp): item for item in leakages}
    for state, temp in plan.whole:
        parts = by_point[(state, first, temp)]
        key = (WHOLE, state, first, temp, standby.STEPS)
        if key in failures:
            # A column run stands in only above 25 C and only where ngspice itself found no
            # solution; a void or unsettled whole macro is a miss.
            whole[(state, temp)] = str(failures[key])
            if (temp <= CHECK_TEMPS[0] or (state, temp) not in plan.column
                    or not isinstance(failures[key], spice.SpiceError)):
                misses.append(f"whole macro {state} {temp:g} C did not run ({failures[key]})")
            continue
        whole[(state, temp)] = results[key]
        misses += [f"whole macro {state} {temp:g} C: {text}" for text in whole_misses(
            results[key], parts.nominal_total, parts.run, corner.vdd, array.nets)]
    for state, temp in plan.column:
        result = results[(COLUMN, state, first, temp, standby.STEPS)]
        columns[(state, temp)] = result
        parts = by_point[(state, first, temp)]
        if temp == CHECK_TEMPS[0]:
            misses += [f"settling {state} {temp:g} C: {text}"
                       for text in settle_misses(parts.run, result, array.column)]
        if not isinstance(whole.get((state, temp)), standby.Result):
            misses += [f"column {state} {temp:g} C: {text}" for text in whole_misses(
                result, second_parts(parts, array, found.figures), parts.run, corner.vdd,
                array.nets)]
    for state, temp in plan.half_step:
        halved = results[(PARTS, state, first, temp, 2 * standby.STEPS)]
        half[(state, temp)] = halved
        misses += [f"half step {state} {temp:g} C: {text}"
                   for text in half_step_misses(by_point[(state, first, temp)].run, halved)]

    capacitance = {role: float(values[0])
                   for role, values in setup.curves["capacitance"].items()}
    seconds = {"roles": setup.role_seconds, "total": time.monotonic() - start}
    outcome = Outcome(corner, plan, leakages, makeups, capacitance, whole, columns, half,
                      misses, found, kit_leakage(extraction.macro, corner), seconds)
    text = report(extraction, outcome, circuit, array, made_by)
    folder = config.BUILD / "macro" / extraction.macro / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    if not ci:
        config.publish(f"macro_leakage_{extraction.macro}_{corner.name}.txt", text,
                       {"cell_standby": plan.cell_samples})
    log.write(text)
    if misses:
        raise MacroError("the macro's leakage misses its checks: " + "; ".join(misses))
    return outcome


def run_all(tasks, cell_tasks, jobs, label, log=sys.stderr):
    """Every standby run, longest first, then the cell_standby runs in the same pool. A standby
    run that fails is kept as its exception; a cell_standby run that fails stops the step."""
    results, failures, cell_outcomes = {}, {}, {}
    order = sorted(tasks, key=lambda key: (key[0] != WHOLE, -key[4]))
    keys = {tasks[key][11]: key for key in order}
    work = [(standby.run, tasks[key]) for key in order]
    work += [(cells.run_one, task) for task in cell_tasks]
    kept = (standby.StandbyError, spice.SpiceError)
    for (function, task), outcome in sweep.pooled(sweep.call, work, jobs, label, log, kept):
        if function is cells.run_one:
            if isinstance(outcome, Exception):
                raise outcome
            cell_outcomes[task[2][2]] = outcome
        elif isinstance(outcome, Exception):
            failures[keys[task[11]]] = outcome
        else:
            results[keys[task[11]]] = outcome
    return results, failures, cell_outcomes


# REPORT
def _uw(watts):
    return f"{watts * 1e6:.4f}"


def _ms(seconds):
    return f"{seconds * 1e3:.3f}"


def report(extraction, outcome, circuit, array, made_by):
    corner, plan = outcome.corner, outcome.plan
    vdd = corner.vdd
    kit_watts, kit_file = outcome.kit
    lines = [
        f"Standby leakage of {extraction.macro} at corner {corner.name} "
        f"({column.nominal_section(corner)} nominal models, {vdd:g} V), built from its parts.",
        f"Made by: {made_by}",
        "Each state is clocked in by one rising clock edge, after which the clock stays high. "
        f"Every bitline and sense amplifier latch node is held at VDD until {standby.RELEASE:g} s "
        "and then settles in the same transient; an operating point from the transient's end "
        "gives the settled figures.",
        f"The transient runs {standby.STOP_AT_25:g} s at 25 C, ten times shorter per 40 C "
        f"hotter, with its largest step the length over {standby.STEPS}.",
        f"Parts: the periphery on shared models with each bitline a table of its own column's "
        f"current against its voltage, plus each leaf cell's instance count times its mean "
        f"supply current from cell_standby ({plan.cell_samples} samples, seeds "
        f"{config.CELL_SEED + 1} to {config.CELL_SEED + plan.cell_samples}).",
        f"The kit's Liberty ({kit_file}) gives {_uw(kit_watts)} uW in every state.",
        "",
        "LEAKAGE",
    ]
    groups = [path for path, _ in circuit.groups]
    header = ["state", "pattern", "T (C)", "settled (uW)", "precharged (uW)",
              "periphery supply (uA)", "cells (uW)", "periphery at VDD (uW)",
              "array settled (uW)", "settle (ms)"]
    header += [f"{path.split('.')[-1]} (uA)" for path in groups] + ["kit (uW)"]
    rows = []
    for item in outcome.leakages:
        run = item.run
        rows.append([item.state, item.pattern, f"{item.temp:g}", _uw(item.total),
                     _uw(item.precharged_total), f"{run.supply * 1e6:.6f}",
                     _uw(item.cells_mean * vdd),
                     _uw((run.precharged - item.tables_at_vdd) * vdd),
                     _uw((item.tables_settled + item.cells_mean) * vdd),
                     _ms(run.settle)]
                    + [f"{run.shares[path] * 1e6:.4f}" for path in groups] + [_uw(kit_watts)])
    lines += plots.table(header, rows)
    lines.append("Settled is the periphery's supply current with its tables inside plus the "
                 "cells' supply current, times VDD. Precharged is the same just before the release. Periphery at "
                 "VDD is the precharged supply current less every table's current at VDD; array "
                 "settled is every table at its settled voltage plus the cells.")
    lines.append("")
    lines.append("LARGEST PATTERN")
    for state in plan.states:
        for temp in plan.temps:
            if not plan.has(state, temp):
                lines.append(f"{state}, {temp:g} C: left out, {plan.left_out[(state, temp)]} "
                             f"in signoff/pending")
                continue
            group = [item for item in outcome.leakages
                     if item.state == state and item.temp == temp]
            top = largest(group)
            lines.append(f"{state}, {temp:g} C: {top.pattern}, {_uw(top.total)} uW "
                         f"(least {_uw(least(group).total)} uW)")
    lines.append("")
    lines += settled_section(outcome, circuit)
    lines += makeup_section(outcome, array)
    lines += checks_section(outcome, circuit, array)
    lines.append("")
    lines.append(cells.summary(outcome.cell_figures).rstrip())
    lines.append("")
    lines.append("RUN TIME (s of one core, each run with its parse, as run beside the others)")
    lines.append(f"bitline role deck: {outcome.seconds['roles']:.1f}")
    header = ["state", "T (C)", "parts, every cell storing 0", "whole macro", "column run",
              f"{2 * standby.STEPS} steps"]
    rows = []
    for item in outcome.leakages:
        if item.pattern == bitlines.PATTERNS[0]:
            point = (item.state, item.temp)
            others = [group.get(point) for group in (outcome.whole, outcome.column, outcome.half)]
            rows.append([item.state, f"{item.temp:g}", f"{item.run.seconds:.1f}"]
                        + [f"{other.seconds:.1f}" if isinstance(other, standby.Result) else "-"
                           for other in others])
    lines += plots.table(header, rows)
    lines.append(f"macro step: {outcome.seconds['total']:.1f} wall")
    return "\n".join(lines) + "\n"


def settled_section(outcome, circuit):
    lines = ["SETTLED NODES (every cell storing 0)"]
    header = ["state", "T (C)"] + [f"replica bitline port {control.port} (V)"
                              for control in circuit.controls]
    header += ["lowest bitline (V)", "highest bitline (V)", "sense amplifiers BL low",
               "BR low"]
    rows = []
    for item in outcome.leakages:
        if item.pattern != bitlines.PATTERNS[0]:
            continue
        run = item.run
        volts = list(run.bitlines.values())
        latch = list(run.latch_states().values())
        rows.append([item.state, f"{item.temp:g}"]
                    + [f"{run.readback[control.replica]:.4f}" for control in circuit.controls]
                    + [f"{min(volts):.4f}", f"{max(volts):.4f}", str(latch.count("BL low")),
                       str(latch.count("BR low"))])
    lines += plots.table(header, rows)
    lines.append("")
    lines.append("BITLINES BY KIND (every cell storing 0): each kind's nets, the lowest and "
                 "highest settled voltage and the longest settling time")
    header = ["state", "T (C)", "nets", "count", "lowest (V)", "highest (V)", "settle (ms)"]
    rows = []
    for item in outcome.leakages:
        if item.pattern != bitlines.PATTERNS[0]:
            continue
        for kind, nets in bitline_kinds(item.run.bitlines).items():
            volts = [item.run.bitlines[net] for net in nets]
            rows.append([item.state, f"{item.temp:g}", kind, str(len(nets)), f"{min(volts):.4f}",
                         f"{max(volts):.4f}",
                         _ms(max(item.run.bitline_settle[net] for net in nets))])
    lines += plots.table(header, rows)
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


def checks_section(outcome, circuit, array):
    vdd = outcome.corner.vdd
    lines = ["CHECKS AGAINST A SECOND SIMULATION",
             f"Whole macro on shared models (every cell storing 0, state set by 1 kOhm per latch "
             f"node) against the parts at nominal: total within {WHOLE_BOUNDS[0]:.0%}, every "
             f"settled bitline within {WHOLE_BOUNDS[1] * 1e3:g} mV, every sense amplifier in the "
             f"same state."]
    by_point = {(item.state, item.temp): item for item in outcome.leakages
                if item.pattern == bitlines.PATTERNS[0]}
    header = ["second simulation", "state", "T (C)", "parts (uW)", "second (uW)",
              "difference (%)", "worst bitline (mV)", "sense amplifiers differing", "verdict"]
    rows = []
    for kind, group in ((WHOLE, outcome.whole), (COLUMN, outcome.column)):
        for (state, temp), result in group.items():
            parts = by_point[(state, temp)]
            total = second_parts(parts, array, outcome.cell_figures.figures, kind)
            if not isinstance(result, standby.Result):
                rows.append([kind, state, f"{temp:g}", _uw(total), "-", "-", "-",
                             "-", f"did not run: {result[:120]}"])
                continue
            worst = max(abs(parts.run.bitlines[net] - result.bitlines[net]) for net in array.nets)
            ours, theirs = parts.run.latch_states(), result.latch_states()
            differing = sum(ours[path] != theirs.get(path) for path in ours)
            misses = whole_misses(result, total, parts.run, vdd, array.nets)
            second = result.supply * vdd
            rows.append([kind, state, f"{temp:g}", _uw(total), _uw(second),
                         f"{(total - second) / second * 100:+.3f}",
                         f"{worst * 1e3:.3f}", str(differing), "missed" if misses else "met"])
    lines += plots.table(header, rows)
    lines.append(f"The column runs hold the data column {', '.join(array.column)} as the macro's "
                 f"own cells and every other bitline as its table; their parts are the periphery "
                 f"with tables plus that column's cells.")
    lines.append("")
    lines.append(f"Settling time with tables against the column of real cells (within "
                 f"{SETTLE_BOUND:.0%}), and at half the largest step (within "
                 f"{HALF_STEP_BOUND:.0%}):")
    header = ["check", "state", "T (C)", "what", "ours (ms)", "second (ms)", "verdict"]
    rows = []
    for (state, temp), result in outcome.column.items():
        if temp != CHECK_TEMPS[0]:
            continue
        parts = by_point[(state, temp)].run
        for name, ours, theirs in ([("supply", parts.settle, result.settle)]
                                   + [(net, parts.bitline_settle[net], result.bitline_settle[net])
                                      for net in array.column]):
            verdict = "met" if abs(ours - theirs) <= SETTLE_BOUND * theirs else "missed"
            rows.append(["real column", state, f"{temp:g}", name, _ms(ours), _ms(theirs),
                         verdict])
    for (state, temp), halved in outcome.half.items():
        first = by_point[(state, temp)].run
        rows.append([f"{halved.steps} steps", state, f"{temp:g}", "supply", _ms(first.settle),
                     _ms(halved.settle), "missed" if half_step_misses(first, halved) else "met"])
    lines += plots.table(header, rows)
    if outcome.misses:
        lines.append("MISSED: " + "; ".join(outcome.misses))
    return lines

