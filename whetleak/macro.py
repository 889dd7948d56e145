import json
import math
import re
import sys
import time
from dataclasses import dataclass, replace

import numpy as np
from liberty.parser import parse_liberty

from . import (bitlines, cells, column, config, findings, fit, mismatch, netlist, plots, spice,
               standby, sweep)
from .steps import (figures_path, instances_path, mismatch_periphery, models_path,
                    shared_netlist)

WHOLE_BOUNDS = (0.05, 0.02)  # parts against a second simulation: total share, bitline V
SETTLE_BOUND = 0.2  # settling time against a real column
HALF_STEP_BOUND = 0.05  # settling time at half the largest step
CHECK_TEMPS = config.CHECK_TEMPS
PARTS = "parts"
WHOLE = "whole"
COLUMN = "column"
MISMATCH = "mismatch"


class MacroError(RuntimeError):
    pass


# PLAN
# The pattern of CI's checks and of the settling checks: with every cell storing 1, port 1's
# sense amplifiers carry most of the macro's leakage, so a fault in their share shows (K3).
CHECK_PATTERN = "all 1"
# The pattern of CI's macro samples under mismatch: with every cell storing 0 the replica path
# of port 1 carries nearly all of the leakage, and the data columns' tables are the slice's.
MISMATCH_PATTERN = "all 0"


@dataclass(frozen=True)
class Plan:
    states: tuple
    patterns: tuple
    temps: tuple
    half_step: tuple  # (state, temp) of the check pattern's runs repeated at half the largest step
    whole: tuple  # (state, temp) of the whole macro, at every check pattern
    column: tuple  # (state, temp) of the periphery with one data column of real cells
    cell_samples: int
    left_out: dict = None  # (state, temp) -> its row of signoff/pending
    checks: tuple = (CHECK_PATTERN,)  # the patterns that the whole macro and column runs take
    left_patterns: dict = None  # (pattern, temp) -> its row, left out of the figures
    samples: int = 0  # macro samples under mismatch, seeds 8800 + k
    mismatch: tuple = ()  # (state, pattern, temp) of the macro samples
    slices: tuple = (config.CI_SLICE_SAMPLES, config.CI_READ_SAMPLES)  # the stored slice's counts
    unsampled: dict = None  # (state, temp) -> its row, whose macro samples are left out

    def has(self, state, temp):
        return (state, temp) not in (self.left_out or {})

    def counts(self, pattern, temp):
        """Whether a pattern's figure at a temperature may be taken."""
        return (pattern, temp) not in (self.left_patterns or {})


def plan_for(corner, states, ci, macro=""):
    """CI runs the deselected state with every cell storing 1 and with every cell storing 0 at
    25 C, and its macro samples under mismatch with every cell storing 0; the full run takes
    every state and pattern at the corner's check temperatures, nominal and under mismatch, and
    checks every pattern against the whole macro."""
    checks = [temp for temp in CHECK_TEMPS if temp in corner.temps]
    if not checks:
        raise MacroError(f"corner {corner.name} has none of the check temperatures {CHECK_TEMPS}")
    first = standby.DESELECTED
    if ci:
        point = ((first, checks[0]),)
        patterns = tuple(p for p in bitlines.PATTERNS if p in (CHECK_PATTERN, MISMATCH_PATTERN))
        return Plan((first,), patterns, (checks[0],), point, point, point,
                    config.CI_CELL_SAMPLES, samples=config.CI_MACRO_SAMPLES,
                    mismatch=((first, MISMATCH_PATTERN, checks[0]),))
    left_out = {(state, temp): row for (name, corner_name, state, temp), row
                in config.STANDBY_LEFT_OUT.items() if (name, corner_name) == (macro, corner.name)}
    pairs = tuple((state, temp) for state in states for temp in checks
                  if (state, temp) not in left_out)
    hot = tuple(pair for pair in pairs if pair[1] != checks[0])
    left_patterns = {(pattern, temp): row for (name, corner_name, pattern, temp), row
                     in config.PATTERN_LEFT_OUT.items()
                     if (name, corner_name) == (macro, corner.name)}
    unsampled = {(state, temp): row for (name, corner_name, state, temp), row
                 in config.MISMATCH_LEFT_OUT.items() if (name, corner_name) == (macro, corner.name)}
    samples = tuple((state, pattern, temp) for state in states for pattern in bitlines.PATTERNS
                    for temp in checks
                    if (state, temp) not in left_out and (state, temp) not in unsampled)
    return Plan(tuple(states), bitlines.PATTERNS, tuple(checks), pairs, pairs,
                ((first, checks[0]),) + hot, config.FULL_CELL_SAMPLES, left_out,
                bitlines.PATTERNS, left_patterns, config.FULL_MACRO_SAMPLES, samples,
                (config.FULL_SLICE_SAMPLES, config.FULL_READ_SAMPLES), unsampled)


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


def pattern_makeup(array, pattern):
    """The stored state of every leaf cell in a pattern, and the makeup of every bitline."""
    states = bitlines.pattern_states(array.leaves, array.states, pattern)
    return states, bitlines.makeup(array.leaves, array.roles, states, array.nets)


def tables_text(array, curves, pattern, t, volts, skip=()):
    states, makeup = pattern_makeup(array, pattern)
    lines, currents = [], {}
    for k, net in enumerate(array.nets):
        current, capacitance = bitlines.column_table(makeup[net], curves, t)
        currents[net] = current
        if net not in skip:
            lines.append(bitlines.element(f"table{k}", net, volts, current, capacitance))
    return "\n".join(lines), makeup, currents, bitlines.cell_counts(array.leaves, states)


def tied_pairs(makeup, pairs):
    """The bitline pairs that a sense amplifier can read whose two sides carry equal makeups.
    At nominal their latch race is an exact tie, which the solver would decide."""
    return tuple((bl, br) for bl, br in pairs if makeup[bl] == makeup[br])


def steers_for(tied):
    """The precharged starts of a pattern's runs: none where no column is tied, else both
    states, each starting the tied columns' one side from VDD/2."""
    if not tied:
        return (("", ()),)
    return tuple((name, tuple(pair[side] for pair in tied))
                 for side, name in enumerate(standby.STEERS))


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
    ours, theirs = parts_run.latch_states(vdd), whole.latch_states(vdd)
    if set(ours) != set(theirs):
        misses.append(f"sense amplifiers read in one run only: "
                      f"{sorted(set(ours) ^ set(theirs))[:3]}")
    flipped = sorted(path for path in ours if path in theirs and ours[path] != theirs[path])
    if flipped:
        misses.append(f"{len(flipped)} sense amplifiers in another state, first {flipped[0]} "
                      f"({ours[flipped[0]]} from parts, {theirs[flipped[0]]})")
    return misses


def column_misses(column_run, parts, array, figures, vdd):
    """The column run against its own parts: the periphery with tables plus the real
    column's cells, never the whole macro's cells."""
    return whole_misses(column_run, second_parts(parts, array, figures, COLUMN), parts.run, vdd,
                        array.nets)


def stands_in(failure, temp, has_column):
    """Whether a column run may stand in for a whole macro that failed: only above 25 C, only
    where a column run was made, and only where ngspice itself found no solution. A run
    killed for memory, a deck error, a void or unsettled run is a miss."""
    return temp > CHECK_TEMPS[0] and has_column and isinstance(failure, spice.NonConvergence)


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
    whole: dict  # (state, pattern, temp, steer) -> Result or the text of its failure
    column: dict  # (state, pattern, temp, steer) -> Result
    half: dict  # (state, pattern, temp, steer) -> Result at twice the steps
    misses: list
    cell_figures: object
    kit: tuple  # W, file name
    seconds: dict
    tied: dict = None  # pattern -> tied bitline pairs
    runs: dict = None  # (state, pattern, temp, steer) -> Leakage of each parts run
    samples: dict = None  # (state, pattern, temp) -> Leakage of each macro sample
    table_checks: list = None  # mismatch.TableCheck
    factor_checks: list = None  # mismatch.FactorCheck
    held_nominal: list = None  # device kinds of the periphery that the shared form holds nominal
    pool_sizes: dict = None  # family -> fitted instances


@dataclass
class Setup:
    """What every standby run of one macro at one corner shares."""
    macro: str
    corner: config.Corner
    netlists: dict  # part, or (part, pattern) for the parts with real cells -> netlist
    array: Array
    circuit: standby.Circuit
    states: dict  # state -> {select input: level}
    role_layout: bitlines.RoleLayout
    curves: dict
    role_seconds: float
    models: str

    def netlist(self, part, pattern):
        return self.netlists[PARTS] if part == PARTS else self.netlists[(part, pattern)]


def setup_for(extraction, corner, path):
    netlists = {PARTS: shared_netlist(extraction.macro, corner, "periphery")}
    for pattern in bitlines.PATTERNS:
        for part in (WHOLE, COLUMN):
            netlists[(part, pattern)] = shared_netlist(extraction.macro, corner, part, pattern)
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


def standby_task(setup, part, state, pattern, temp, steps=standby.STEPS, steer=("", ())):
    """The task of one standby run, with the makeup, table currents and cell counts of its
    pattern."""
    skip = setup.array.column if part == COLUMN else ()
    tables, makeup, table_currents, cell_count = tables_text(
        setup.array, setup.curves, pattern, setup.role_layout.temps.index(temp),
        setup.role_layout.volts, skip)
    name = standby.run_name(part, state, pattern, temp, steps, steer[0])
    task = (setup.circuit, setup.netlist(part, pattern), setup.models, part, state,
            setup.states[state], pattern, temp, tables if part != WHOLE else "", steps,
            standby.run_folder(setup.macro, setup.corner, name),
            standby.result_path(setup.macro, setup.corner, name), "", part == PARTS,
            part != WHOLE, steer)
    return task, makeup, table_currents, cell_count


def fitted_pool(setup):
    """The fitted instances that the drawn tables take, from `whetleak fit`."""
    macro, corner = setup.macro, setup.corner
    path = instances_path(macro, corner)
    return bitlines.pool_for(fit.load_models(models_path(macro, corner)),
                             lambda role, temp: fit.load_instances(path, role, temp),
                             lambda temp: fit.load_stacks(path, temp), setup.curves,
                             setup.role_layout)


def drawn_tables(setup, pool, pattern, temp, seed):
    """Every bitline's table of one macro sample, drawn from the pool, as the deck's text and
    {net: current}; each carries its nominal capacitance."""
    _, makeup = pattern_makeup(setup.array, pattern)
    draws = bitlines.draw_columns(makeup, pool.sizes, seed)
    t = setup.role_layout.temps.index(temp)
    lines, currents = [], {}
    for k, net in enumerate(setup.array.nets):
        currents[net] = bitlines.drawn_table(makeup[net], draws[net], pool, t)
        _, capacitance = bitlines.column_table(makeup[net], setup.curves, t)
        lines.append(bitlines.element(f"table{k}", net, setup.role_layout.volts, currents[net],
                                      capacitance))
    return "\n".join(lines), currents


def mismatch_task(setup, tables, netlist_path, state, pattern, temp, seed):
    """One macro sample: the periphery's own delvto draw and every bitline's drawn table, on
    the corner's mismatch section."""
    name = standby.run_name(MISMATCH, state, pattern, temp, standby.STEPS, f"seed{seed}")
    task = (setup.circuit, netlist_path, sweep.library_models(setup.corner.section, seed), PARTS,
            state, setup.states[state], pattern, temp, tables, standby.STEPS,
            standby.run_folder(setup.macro, setup.corner, name),
            standby.result_path(setup.macro, setup.corner, name), "", True, True, ("", ()))
    return task


def macro_step(extraction, corner, cell_samples, made_by, jobs=1, ci=False, path=None,
               log=sys.stdout, samples=None, slices=None):
    start = time.monotonic()
    figures = figures_path(extraction.macro, corner)
    figures.unlink(missing_ok=True)
    path = path or config.macro_netlist(extraction.macro)
    setup = setup_for(extraction, corner, path)
    array, circuit = setup.array, setup.circuit
    plan = plan_for(corner, list(setup.states), ci, extraction.macro)
    if cell_samples is not None:
        plan = replace(plan, cell_samples=cell_samples)
    if samples is not None:
        plan = replace(plan, samples=samples)
    if slices is not None:
        plan = replace(plan, slices=tuple(slices))
    seeds = [config.MACRO_SEED + k for k in range(1, plan.samples + 1)]
    pool = fitted_pool(setup) if plan.mismatch else None
    peripheries = mismatch_periphery(extraction.macro, corner, path, extraction, seeds) \
        if plan.mismatch else {}
    volts = setup.role_layout.volts
    cell_layout = cells.layout_for(extraction, corner, path)
    cell_tasks = cells.tasks_for(cell_layout, extraction.macro, corner, plan.cell_samples)
    tasks, makeups, counts, currents, tied = {}, {}, {}, {}, {}

    def steers(pattern):
        if pattern not in tied:
            tied[pattern] = tied_pairs(pattern_makeup(array, pattern)[1], circuit.pairs)
        return steers_for(tied[pattern])

    def task(part, state, pattern, temp, steps=standby.STEPS):
        for steer in steers(pattern):
            key = (part, state, pattern, temp, steps, steer[0])
            tasks[key], makeup, table_currents, cell_count = \
                standby_task(setup, part, state, pattern, temp, steps, steer)
            if part == PARTS:
                makeups[pattern] = makeup
                counts[(pattern, temp)] = cell_count
                currents[(pattern, temp)] = table_currents

    for pattern in plan.checks:
        for state, temp in plan.whole:
            task(WHOLE, state, pattern, temp)
    for state in plan.states:
        for pattern in plan.patterns:
            for temp in plan.temps:
                if plan.has(state, temp):
                    task(PARTS, state, pattern, temp)
    for state, temp in plan.half_step:
        task(PARTS, state, CHECK_PATTERN, temp, 2 * standby.STEPS)
    for pattern in plan.checks:
        for state, temp in plan.column:
            task(COLUMN, state, pattern, temp)
    drawn = {}  # (pattern, temp, seed) -> (deck text, {net: current}), one for every state
    for state, pattern, temp in plan.mismatch:
        for seed in seeds:
            if (pattern, temp, seed) not in drawn:
                drawn[(pattern, temp, seed)] = drawn_tables(setup, pool, pattern, temp, seed)
            key = (MISMATCH, state, pattern, temp, standby.STEPS, seed)
            tasks[key] = mismatch_task(setup, drawn[(pattern, temp, seed)][0],
                                       peripheries[seed].path, state, pattern, temp, seed)

    results, failures, cell_outcomes = run_all(tasks, cell_tasks, jobs,
                                               f"standby {extraction.macro} {corner.name}")
    found = cells.assemble(cell_layout, cell_tasks, cell_outcomes)
    wanted = [key for key in tasks if key[0] != WHOLE]
    broken = [f"{' '.join(map(str, key[:4] + key[5:]))}: {failures[key]}" for key in wanted
              if key in failures]
    if broken:
        raise MacroError("standby runs failed: " + " | ".join(broken))

    leakages, by_run = [], {}
    for state in plan.states:
        for pattern in plan.patterns:
            for temp in plan.temps:
                if not plan.has(state, temp):
                    continue
                mean, error = cell_current(counts[(pattern, temp)], found.figures, temp, "mean")
                nominal, _ = cell_current(counts[(pattern, temp)], found.figures, temp, "nominal")
                table = currents[(pattern, temp)]
                at_vdd = sum(values[-1] for values in table.values())
                candidates = []
                for steer, _ in steers(pattern):
                    result = results[(PARTS, state, pattern, temp, standby.STEPS, steer)]
                    settled = sum(float(np.interp(result.bitlines[net], volts, values))
                                  for net, values in table.items())
                    leakage = Leakage(state, pattern, temp, result, mean, error, nominal,
                                      at_vdd, settled, corner.vdd)
                    by_run[(state, pattern, temp, steer)] = leakage
                    candidates.append(leakage)
                leakages.append(largest(candidates))  # the larger start of tied columns

    by_sample = {}  # (state, pattern, temp) -> Leakage of each macro sample
    for state, pattern, temp in plan.mismatch:
        mean, error = cell_current(counts[(pattern, temp)], found.figures, temp, "mean")
        nominal, _ = cell_current(counts[(pattern, temp)], found.figures, temp, "nominal")
        group = by_sample.setdefault((state, pattern, temp), [])
        for seed in seeds:
            result = results[(MISMATCH, state, pattern, temp, standby.STEPS, seed)]
            table = drawn[(pattern, temp, seed)][1]
            settled = sum(float(np.interp(result.bitlines[net], volts, values))
                          for net, values in table.items())
            group.append(Leakage(state, pattern, temp, result, mean, error, nominal,
                                 sum(values[-1] for values in table.values()), settled,
                                 corner.vdd))
    checks = mismatch_checks(extraction, setup, plan, pool, seeds, found, drawn) \
        if plan.mismatch else ([], [])

    found_misses = []  # ((pattern, temp), text)

    def missed(what, key, texts):
        _, state, pattern, temp, _, steer = key
        found_misses.extend(((pattern, temp), f"{what} {state} {pattern} {temp:g} C"
                             f"{_steer(steer)}: {text}") for text in texts)

    whole, columns, half = {}, {}, {}
    for key in [key for key in tasks if key[0] == WHOLE]:
        _, state, pattern, temp, _, steer = key
        point = (state, pattern, temp, steer)
        parts = by_run[point]
        if key in failures:
            whole[point] = str(failures[key])
            if not stands_in(failures[key], temp, (state, temp) in plan.column):
                missed("whole macro", key, [f"did not run ({failures[key]})"])
            continue
        whole[point] = results[key]
        missed("whole macro", key, whole_misses(results[key], parts.nominal_total, parts.run,
                                                corner.vdd, array.nets))
    for key in [key for key in tasks if key[0] == COLUMN]:
        _, state, pattern, temp, _, steer = key
        point = (state, pattern, temp, steer)
        columns[point] = results[key]
        parts = by_run[point]
        if temp == CHECK_TEMPS[0] and pattern == CHECK_PATTERN:
            missed("settling", key, settle_misses(parts.run, results[key], array.column))
        if not isinstance(whole.get(point), standby.Result):
            missed("column", key, column_misses(results[key], parts, array, found.figures,
                                                corner.vdd))
    for key in [key for key in tasks if key[0] == PARTS and key[4] != standby.STEPS]:
        _, state, pattern, temp, _, steer = key
        point = (state, pattern, temp, steer)
        half[point] = results[key]
        missed("half step", key, half_step_misses(by_run[point].run, results[key]))

    misses, excused = split_misses(found_misses, plan.left_patterns or {})
    misses += [text for check in checks[0] + checks[1] for text in check.misses()]

    capacitance = {role: float(values[0])
                   for role, values in setup.curves["capacitance"].items()}
    seconds = {"roles": setup.role_seconds, "total": time.monotonic() - start}
    outcome = Outcome(corner, plan, leakages, makeups, capacitance, whole, columns, half,
                      misses + excused, found, kit_leakage(extraction.macro, corner), seconds,
                      {pattern: pairs for pattern, pairs in tied.items() if pairs}, by_run,
                      by_sample, checks[0], checks[1],
                      sorted({kind for written in peripheries.values()
                              for kind in written.nominal_kinds}), pool and pool.sizes)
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
    figures.write_text(json.dumps(figures_record(outcome, extraction.macro, seeds, made_by, ci),
                                  indent=1))
    return outcome


# FIGURES
def _parts(item):
    return {"supply_a": item.run.supply, "cells_a": item.cells_mean,
            "cells_nominal_a": item.cells_nominal, "tables_settled_a": item.tables_settled,
            "total_w": item.total, "nominal_total_w": item.nominal_total}


def figures_record(outcome, macro, seeds, made_by, ci):
    """Every nominal point with its macro samples, each as its parts, and the rows under which
    the plan left points out. ci marks the CI sample's run of the deselected state alone."""
    plan = outcome.plan
    points = []
    for item in outcome.leakages:
        group = (outcome.samples or {}).get((item.state, item.pattern, item.temp), [])
        points.append({"state": item.state, "pattern": item.pattern, "temp": item.temp,
                       "counts": plan.counts(item.pattern, item.temp), "nominal": _parts(item),
                       "samples": [dict(_parts(sample), seed=seed)
                                   for seed, sample in zip(seeds, group)]})

    def rows(table):
        return [[*key, row] for key, row in sorted((table or {}).items())]

    return {"macro": macro, "corner": outcome.corner.name, "section": outcome.corner.section,
            "vdd": outcome.corner.vdd, "made_by": made_by, "ci": ci, "states": list(plan.states),
            "patterns": list(plan.patterns), "temps": list(plan.temps),
            "sampled": [list(point) for point in plan.mismatch],
            "left_out": rows(plan.left_out), "unsampled": rows(plan.unsampled),
            "left_patterns": rows(plan.left_patterns),
            "factor_checks": [{"temp": check.temp, "gated": check.gated,
                               "difference": check.difference, "met": not check.misses()}
                              for check in outcome.factor_checks or []],
            "kit_w": outcome.kit[0], "kit_file": outcome.kit[1], "points": points}


def mismatch_checks(extraction, setup, plan, pool, seeds, cell_figures, drawn=None):
    """The drawn tables against the slice at VDD and its lowered voltages, per slice bitline
    and check temperature, and the array's mismatch factor: one data column's drawn tables at
    VDD plus its cells' cell_standby mean, over the same at nominal, against the slice's own
    supply and bitline current over its nominal run. The drawn tables are those of the
    samples' runs where drawn holds them."""
    stored = findings.stored_outcome(extraction, setup.corner, *plan.slices)
    found_column = column.column_for(extraction, extraction.netlist)
    lines = mismatch.slice_makeup(found_column, setup.array.roles)
    pattern = bitlines.PATTERNS[0]  # every cell storing 0, the slice's pattern
    _, makeup = pattern_makeup(setup.array, pattern)
    drawn = drawn or {}

    def tables_at(temp):
        return [(drawn.get((pattern, temp, seed))
                 or drawn_tables(setup, pool, pattern, temp, seed))[1] for seed in seeds]

    volts = setup.role_layout.volts
    table_checks = mismatch.table_checks(makeup, lines, pool, volts, plan.temps, tables_at,
                                         stored)
    factor_checks = []
    cell_counts = mismatch.column_cells(found_column, setup.array.roles)
    for temp in plan.temps:
        t = setup.role_layout.temps.index(temp)
        at_vdd = [check for check in table_checks
                  if check.temp == temp and abs(check.volts - setup.corner.vdd) < 1e-9]
        drawn = sum(float(np.mean(np.exp(check.drawn))) for check in at_vdd)
        nominal = sum(bitlines.column_table(counts, setup.curves, t)[0][-1]
                      for counts in lines.values())
        cells_mean, _ = cell_current(cell_counts, cell_figures.figures, temp, "mean")
        cells_nominal, _ = cell_current(cell_counts, cell_figures.figures, temp, "nominal")
        draws, slice_nominal = mismatch.slice_total(stored, temp)
        factor_checks.append(mismatch.factor_check(
            temp, drawn + cells_mean, nominal + cells_nominal, float(np.mean(draws)),
            slice_nominal, temp == mismatch.FACTOR_TEMP))
    return table_checks, factor_checks


def split_misses(found, left_patterns):
    """The misses that fail the step, and those of a pattern and temperature left out under
    its row of signoff/pending. A point left out whose checks all meet fails the step too, so
    that its row is removed."""
    misses = [text for point, text in found if point not in left_patterns]
    excused = [f"{text} (left out, {left_patterns[point]} in signoff/pending)"
               for point, text in found if point in left_patterns]
    missed = {point for point, _ in found}
    misses += [f"{pattern} at {temp:g} C meets every check, so {row} must leave signoff/pending"
               for (pattern, temp), row in sorted(left_patterns.items()) if (pattern, temp)
               not in missed]
    return misses, excused


def _steer(steer):
    return f", tied columns {steer}" if steer else ""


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


def _label(pattern, steer):
    """A row's pattern, with the state of its tied columns where it has any."""
    return f"{pattern} ({steer})" if steer else pattern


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
        f"A sense amplifier whose latch nodes lie closer than {standby.LATCH_MARGIN:.0%} of VDD "
        f"decides no state and voids its run; one whose nodes both lie above "
        f"{1 - standby.LEVEL_MARGIN:.0%} of VDD reads {standby.BOTH_HIGH}, cut off from its "
        f"bitlines.",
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
        # A steered start feeds its VDD/2 holds from the supply, so it has no precharged figure.
        precharged = ["-", "-"] if run.steer else [
            _uw(item.precharged_total), _uw((run.precharged - item.tables_at_vdd) * vdd)]
        label = _label(item.pattern, item.run.steer)
        if not plan.counts(item.pattern, item.temp):
            label += ", left out"
        rows.append([item.state, label, f"{item.temp:g}", _uw(item.total), precharged[0],
                     f"{run.supply * 1e6:.6f}", _uw(item.cells_mean * vdd), precharged[1],
                     _uw((item.tables_settled + item.cells_mean) * vdd), _ms(run.settle)]
                    + [f"{run.shares[path] * 1e6:.4f}" for path in groups] + [_uw(kit_watts)])
    lines += plots.table(header, rows)
    lines.append("Settled is the periphery's supply current with its tables inside plus the "
                 "cells' supply current, times VDD. Precharged is the same just before the "
                 "release. Periphery at VDD is the precharged supply current less every table's "
                 "current at VDD; array settled is every table at its settled voltage plus the "
                 "cells. A row left out misses its check against the whole macro and is not "
                 "taken below.")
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
            lines.append(f"{state}, {temp:g} C: {_label(top.pattern, top.run.steer)}, "
                         f"{_uw(top.total)} uW (least {_uw(least(group).total)} uW)")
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
    lines += mismatch_section(outcome, circuit, plan)
    lines += tied_section(outcome, array)
    lines += settled_section(outcome, circuit)
    lines += makeup_section(outcome, array)
    lines += checks_section(outcome, circuit, array)
    lines.append("")
    lines.append(cells.summary(outcome.cell_figures).rstrip())
    lines.append("")
    lines.append("RUN TIME (s of one core, each run with its parse, as run beside the others)")
    lines.append(f"bitline role deck: {outcome.seconds['roles']:.1f}")
    header = ["state", "pattern", "T (C)", "parts", "whole macro", "column run",
              f"{2 * standby.STEPS} steps"]
    rows = []
    for point, item in outcome.runs.items():
        others = [group.get(point) for group in (outcome.whole, outcome.column, outcome.half)]
        if not any(isinstance(other, standby.Result) for other in others):
            continue
        rows.append([item.state, _label(item.pattern, item.run.steer), f"{item.temp:g}",
                     f"{item.run.seconds:.1f}"]
                    + [f"{other.seconds:.1f}" if isinstance(other, standby.Result) else "-"
                       for other in others])
    lines += plots.table(header, rows)
    sample_seconds = [item.run.seconds for group in (outcome.samples or {}).values()
                      for item in group]
    if sample_seconds:
        lines.append(f"macro samples under mismatch: {len(sample_seconds)} runs, mean "
                     f"{np.mean(sample_seconds):.1f}, longest {np.max(sample_seconds):.1f}")
    lines.append(f"macro step: {outcome.seconds['total']:.1f} wall")
    return "\n".join(lines) + "\n"


def mismatch_section(outcome, circuit, plan):
    if not outcome.samples:
        return ["UNDER MISMATCH", "No macro sample under mismatch was run.", ""]
    vdd = outcome.corner.vdd
    count = plan.samples
    sizes = ", ".join(f"{size} {family}" for family, size in (outcome.pool_sizes or {}).items())
    held = ", ".join(kind.removeprefix("sky130_fd_pr__") for kind in outcome.held_nominal or [])
    lines = [
        f"UNDER MISMATCH ({count} macro samples, seeds {config.MACRO_SEED + 1} to "
        f"{config.MACRO_SEED + count}, section {outcome.corner.section})",
        "In each sample every bitline's table, the replica bitlines' included, is its own column: "
        "its devices are drawn with the sample's seed from the fitted instances of their roles "
        f"({sizes}), each evaluated by the fitted law on the tables' voltages. A dummy stack "
        "takes one fitted stack's current at VDD, carried over the voltages by the nominal "
        "stack's shape. The periphery's devices take the shared form's delvto draw with the "
        "same seed" + (f" ({held} held nominal, because the kit varies them in their cards)"
                       if held else "") + ", and cell_standby's mean under mismatch is added. "
        "Nominal is the nominal parts run with cell_standby's nominal.",
    ]
    header = ["state", "pattern", "T (C)", "samples", "nominal (uW)", "mean (uW)",
              "standard error (uW)", "median (uW)", "smallest (uW)", "largest (uW)",
              "mean / nominal"]
    rows = []
    for (state, pattern, temp), group in outcome.samples.items():
        figures = mismatch.spread([item.total for item in group])
        nominal = next(item for item in outcome.leakages if (item.state, item.pattern,
                                                              item.temp) == (state, pattern, temp))
        label = pattern if plan.counts(pattern, temp) else f"{pattern}, left out"
        rows.append([state, label, f"{temp:g}", str(figures.count), _uw(nominal.nominal_total),
                     _uw(figures.mean), _uw(figures.error), _uw(figures.median),
                     _uw(figures.least), _uw(figures.largest),
                     f"{figures.mean / nominal.nominal_total:.4f}"])
    lines += plots.table(header, rows)
    for (state, temp), row in sorted((plan.unsampled or {}).items()):
        lines.append(f"{state} at {temp:g} C is not sampled, {row} in signoff/pending")
    lines.append("The standard error is over the samples alone; cell_standby's own error of "
                 "its mean is given with each cell below.")
    lines.append("")
    replicas = ", ".join(f"port {control.port} {control.replica}" for control in circuit.controls)
    lines.append(f"SETTLED VOLTAGES UNDER MISMATCH (V): each bitline kind over its nets and the "
                 f"samples; the replica bitlines are {replicas}")
    header = ["state", "pattern", "T (C)", "nets", "values", "mean", "sigma", "least",
              "largest"]
    rows = []
    for (state, pattern, temp), group in outcome.samples.items():
        point = [state, pattern, f"{temp:g}"]
        for kind, nets in bitline_kinds(group[0].run.bitlines).items():
            values = mismatch.spread([item.run.bitlines[net] for item in group for net in nets])
            rows.append(point + [kind, str(values.count), f"{values.mean:.4f}",
                                 f"{values.sigma:.4f}", f"{values.least:.4f}",
                                 f"{values.largest:.4f}"])
    lines += plots.table(header, rows)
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
    lines += plots.table(header, rows)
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
    lines += plots.table(header, rows)
    return lines + [""]


def tied_section(outcome, array):
    lines = ["TIED COLUMNS",
             "A bitline pair that a sense amplifier can read, whose two sides carry equal "
             "makeups, is a tie at nominal. Each run of such a pattern is made in both states, "
             "the tied columns' one side starting from VDD/2, and the larger total is taken."]
    if not outcome.tied:
        lines.append("No pattern of this run has a tied column.")
        return lines + [""]
    for pattern, pairs in outcome.tied.items():
        lines.append(f"{pattern}: {len(pairs)} tied pairs: "
                     + ", ".join(f"{bl}/{br}" for bl, br in pairs))
    header = ["state", "pattern", "T (C)"] + [f"{steer} (uW)" for steer in standby.STEERS]
    header += ["taken"]
    rows = []
    for item in outcome.leakages:
        if item.run.steer:
            point = (item.state, item.pattern, item.temp)
            rows.append([item.state, item.pattern, f"{item.temp:g}"]
                        + [_uw(outcome.runs[point + (steer,)].total)
                           for steer in standby.STEERS]
                        + [item.run.steer])
    lines += plots.table(header, rows)
    return lines + [""]


def settled_section(outcome, circuit):
    vdd = outcome.corner.vdd
    checked = [item for item in outcome.runs.values() if item.pattern == CHECK_PATTERN]
    lines = [f"SETTLED NODES (pattern {CHECK_PATTERN})"]
    header = ["state", "pattern", "T (C)"] + [f"replica bitline port {control.port} (V)"
                                              for control in circuit.controls]
    header += ["lowest bitline (V)", "highest bitline (V)", "sense amplifiers BL low",
               "BR low", standby.BOTH_HIGH]
    rows = []
    for item in checked:
        run = item.run
        volts = list(run.bitlines.values())
        latch = list(run.latch_states(vdd).values())
        rows.append([item.state, _label(item.pattern, item.run.steer), f"{item.temp:g}"]
                    + [f"{run.readback[control.replica]:.4f}" for control in circuit.controls]
                    + [f"{min(volts):.4f}", f"{max(volts):.4f}", str(latch.count("BL low")),
                       str(latch.count("BR low")), str(latch.count(standby.BOTH_HIGH))])
    lines += plots.table(header, rows)
    lines.append("")
    lines.append(f"BITLINES BY KIND (pattern {CHECK_PATTERN}): each kind's nets, the lowest and "
                 "highest settled voltage and the longest settling time")
    header = ["state", "T (C)", "nets", "count", "lowest (V)", "highest (V)", "settle (ms)"]
    rows = []
    for item in checked:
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
             f"Whole macro on shared models (each cell storing its pattern's value, set by 1 kOhm "
             f"per latch node) against the parts at nominal: total within "
             f"{WHOLE_BOUNDS[0]:.0%}, every settled bitline within {WHOLE_BOUNDS[1] * 1e3:g} mV, "
             f"every sense amplifier read in both and in the same state. A column run stands "
             f"in for the whole macro only above {CHECK_TEMPS[0]} C and only where ngspice found "
             f"no solution for the whole macro."]
    header = ["second simulation", "state", "pattern", "T (C)", "parts (uW)", "second (uW)",
              "difference (%)", "worst bitline (mV)", "sense amplifiers differing", "verdict"]
    rows = []
    for kind, group in ((WHOLE, outcome.whole), (COLUMN, outcome.column)):
        for point, result in group.items():
            state, pattern, temp, steer = point
            parts = outcome.runs[point]
            total = second_parts(parts, array, outcome.cell_figures.figures, kind)
            label = _label(pattern, steer)
            if not isinstance(result, standby.Result):
                rows.append([kind, state, label, f"{temp:g}", _uw(total), "-", "-", "-",
                             "-", f"did not run: {result[:120]}"])
                continue
            worst = max(abs(parts.run.bitlines[net] - result.bitlines[net]) for net in array.nets)
            ours, theirs = parts.run.latch_states(vdd), result.latch_states(vdd)
            differing = sum(ours[path] != theirs.get(path) for path in ours)
            misses = whole_misses(result, total, parts.run, vdd, array.nets)
            second = result.supply * vdd
            rows.append([kind, state, label, f"{temp:g}", _uw(total), _uw(second),
                         f"{(total - second) / second * 100:+.3f}",
                         f"{worst * 1e3:.3f}", str(differing), "missed" if misses else "met"])
    lines += plots.table(header, rows)
    lines.append(f"The column runs hold the data column {', '.join(array.column)} as the macro's "
                 f"own cells and every other bitline as its table; their parts are the periphery "
                 f"with tables plus that column's cells.")
    lines.append("")
    lines.append(f"Settling time with tables against the column of real cells (within "
                 f"{SETTLE_BOUND:.0%}), and at half the largest step (within "
                 f"{HALF_STEP_BOUND:.0%}), pattern {CHECK_PATTERN}:")
    header = ["check", "state", "T (C)", "what", "ours (ms)", "second (ms)", "verdict"]
    rows = []
    for point, result in outcome.column.items():
        state, pattern, temp, _ = point
        if temp != CHECK_TEMPS[0] or pattern != CHECK_PATTERN:
            continue
        parts = outcome.runs[point].run
        for name, ours, theirs in ([("supply", parts.settle, result.settle)]
                                   + [(net, parts.bitline_settle[net], result.bitline_settle[net])
                                      for net in array.column]):
            verdict = "met" if abs(ours - theirs) <= SETTLE_BOUND * theirs else "missed"
            rows.append(["real column", state, f"{temp:g}", name, _ms(ours), _ms(theirs),
                         verdict])
    for point, halved in outcome.half.items():
        state, _, temp, _ = point
        first = outcome.runs[point].run
        rows.append([f"{halved.steps} steps", state, f"{temp:g}", "supply", _ms(first.settle),
                     _ms(halved.settle), "missed" if half_step_misses(first, halved) else "met"])
    lines += plots.table(header, rows)
    if outcome.misses:
        lines.append("MISSED: " + "; ".join(outcome.misses))
    return lines
