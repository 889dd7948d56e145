import json
import math
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace

import numpy as np
from liberty.parser import parse_liberty

from . import (bitlines, cells, column, config, findings, fit, macro_report, mismatch, netlist,
               spice, standby, sweep)
from .held import HeldError, Leakage, combine, read_run, rerun_changes, steered_check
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
STARTS = standby.STARTS
STEERED = standby.STEERED


class MacroError(RuntimeError):
    pass


# PLAN
# The pattern of CI's runs, nominal and under mismatch, and of the settling checks: with every
# cell storing 1, port 1's sense amplifiers carry most of the macro's leakage, so a fault in
# their share shows (K3).
CHECK_PATTERN = "all 1"


@dataclass(frozen=True)
class Plan:
    states: tuple
    patterns: tuple
    temps: tuple
    half_step: tuple  # (state, temp) of the check pattern's steered run at half the largest step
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
    reruns: bool = False  # the steered runs above the first check temperature rerun for L1
    rerun_row: str = ""  # the row of signoff/pending under which a changed latch is listed
    check_pattern: str = CHECK_PATTERN  # the pattern of the settling and half-step checks

    def has(self, state, temp):
        return (state, temp) not in (self.left_out or {})

    def counts(self, pattern, temp):
        """Whether a pattern's figure at a temperature may be taken."""
        return (pattern, temp) not in (self.left_patterns or {})


def plan_for(corner, states, ci, macro=""):
    """CI runs the deselected state with every cell storing 1 at 25 C, nominal and in its macro
    samples under mismatch; the full run takes every state and pattern at the corner's check
    temperatures, nominal and under mismatch, checks every pattern against the whole macro and
    reruns the steered runs above 25 C with a tighter truncation error."""
    checks = [temp for temp in CHECK_TEMPS if temp in corner.temps]
    if not checks:
        raise MacroError(f"corner {corner.name} has none of the check temperatures {CHECK_TEMPS}")
    first = standby.DESELECTED
    if ci:
        point = ((first, checks[0]),)
        return Plan((first,), (CHECK_PATTERN,), (checks[0],), point, point, point,
                    config.CI_CELL_SAMPLES, samples=config.CI_MACRO_SAMPLES,
                    mismatch=((first, CHECK_PATTERN, checks[0]),))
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
                (config.FULL_SLICE_SAMPLES, config.FULL_READ_SAMPLES), unsampled, True,
                config.RERUN_LEFT_OUT.get((macro, corner.name), ""))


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


def bit_ports(array, circuit):
    """Each bit's port, from the cell port on the first bitline that its sense amplifier
    reads."""
    ports = {net: int(port[-1]) for leaf in array.leaves for port, net in leaf.ports.items()}
    found = {}
    for path, pairs in circuit.bits:
        net = pairs[0][0]
        if net not in ports:
            raise MacroError(f"bitline {net} of {path} meets no leaf cell")
        found[path] = ports[net]
    return found


# FIGURES
def cell_current(counts, figures, temp, kind):
    total, variance = 0.0, 0.0
    for (cell, state), count in counts.items():
        figure = figures.get((cell, state, temp))
        if figure is None:
            raise MacroError(f"cell_standby holds no {cell} in state {state} at {temp:g} C")
        total += count * (figure.nominal if kind == "nominal" else figure.mean)
        variance += (count * figure.error) ** 2
    return total, variance ** 0.5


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
    return (parts.held.supply + cells_nominal) * parts.vdd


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


def settle_pairs(tables, real, nets):
    """Settling times with tables and with the real column: the supply's and each of the
    column's bitlines', as (name, ours, theirs)."""
    return ([("supply", tables.settle, real.settle)]
            + [(net, tables.bitline_settle[net], real.bitline_settle[net]) for net in nets])


def settle_misses(tables, real, nets, bound=SETTLE_BOUND):
    misses = []
    for name, ours, theirs in settle_pairs(tables, real, nets):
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


@dataclass(frozen=True)
class SecondCheck:
    """The whole macro or the column run, steered into the figure's states, against the
    parts."""
    kind: str
    state: str
    pattern: str
    temp: float
    parts: float  # W
    second: float  # W, None where the run failed
    worst: float  # V, the worst settled bitline
    differing: int  # sense amplifiers in another state
    misses: tuple
    failure: str = ""


def second_check(kind, result, parts, array, figures, vdd):
    total = second_parts(parts, array, figures, kind)
    worst = max(abs(parts.run.bitlines[net] - result.bitlines[net]) for net in array.nets)
    ours, theirs = parts.run.latch_states(vdd), result.latch_states(vdd)
    differing = sum(ours[path] != theirs.get(path) for path in ours)
    return SecondCheck(kind, parts.state, parts.pattern, parts.temp, total, result.supply * vdd,
                       worst, differing,
                       tuple(whole_misses(result, total, parts.run, vdd, array.nets)))


# STEP
@dataclass(frozen=True, order=True)
class Key:
    """One standby run: a nominal part, or a macro sample under mismatch."""
    part: str
    state: str
    pattern: str
    temp: float
    start: str  # a side of STARTS, or STEERED
    seed: int = 0  # the macro sample's seed, 0 at nominal
    steps: int = standby.STEPS
    rerun: bool = False  # the L1 rerun with a short first step and a tighter truncation error
    length: int = 1  # the transient's length over the temperature's own

    def point(self):
        return (self.state, self.pattern, self.temp)

    def label(self):
        words = [self.part, self.state, self.pattern, f"{self.temp:g} C", self.start]
        words += [f"seed {self.seed}"] * bool(self.seed) + [f"{self.steps} steps"] * (
            self.steps != standby.STEPS) + ["rerun"] * self.rerun
        words += [f"{self.length} times longer"] * (self.length != 1)
        return " ".join(words)


@dataclass
class Outcome:
    corner: config.Corner
    plan: Plan
    leakages: list  # Leakage of each nominal point
    makeups: dict  # pattern -> {net: Counter}
    capacitance: dict  # role -> F at the first temperature
    second: list  # SecondCheck
    settling: list  # (check, state, temp, what, ours s, second s, met)
    misses: list
    cell_figures: object
    kit: tuple  # W, file name
    seconds: dict
    samples: dict = None  # (state, pattern, temp) -> Leakage of each macro sample
    steered: list = None  # (seed or 0, point, SteeredCheck) per steered run
    reruns: list = None  # (Key, changed sense amplifiers, supply share off) per L1 rerun
    runs: dict = None  # Key -> standby.Result
    table_checks: list = None  # mismatch.TableCheck
    factor_checks: list = None  # mismatch.FactorCheck
    held_nominal: list = None  # device kinds of the periphery that the shared form holds nominal
    pool_sizes: dict = None  # family -> fitted instances
    seeds: tuple = ()
    bounds: dict = None  # the checks' bounds, for the report
    retried: list = None  # (Key, the first run's failure) of each run made again longer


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
    ports: dict  # sense amplifier path -> port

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
                 role_seconds, sweep.library_models(column.nominal_section(corner)),
                 bit_ports(array, circuit))


def start_steer(circuit, side):
    """Every latch started with one side low."""
    return (side, standby.start_nets(circuit, {path: side for path, _ in circuit.bits}))


def rerun_options(rerun):
    """The extra deck text and first step of an L1 rerun (none for a first run)."""
    return (f".option trtol={standby.L1_TRTOL:g}", standby.L1_FIRST_STEP) if rerun else ("", None)


def standby_task(setup, part, state, pattern, temp, steps=standby.STEPS, steer=("", ()),
                 rerun=False, length=1):
    """The task of one nominal standby run, with the makeup, table currents and cell counts of
    its pattern."""
    skip = setup.array.column if part == COLUMN else ()
    tables, makeup, table_currents, cell_count = tables_text(
        setup.array, setup.curves, pattern, setup.role_layout.temps.index(temp),
        setup.role_layout.volts, skip)
    name = standby.run_name(part, state, pattern, temp, steps, steer[0], rerun, length)
    extra, first = rerun_options(rerun)
    task = (setup.circuit, setup.netlist(part, pattern), setup.models, part, state,
            setup.states[state], pattern, temp, tables if part != WHOLE else "", steps,
            standby.run_folder(setup.macro, setup.corner, name),
            standby.result_path(setup.macro, setup.corner, name), extra, part == PARTS,
            part != WHOLE, steer, first, length)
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


def mismatch_task(setup, tables, netlist_path, key, steer):
    """One run of a macro sample: the periphery's own delvto draw and every bitline's drawn
    table, on the corner's mismatch section."""
    name = standby.run_name(MISMATCH, key.state, key.pattern, key.temp, key.steps,
                            f"seed{key.seed} {steer[0]}", key.rerun, key.length)
    extra, first = rerun_options(key.rerun)
    return (setup.circuit, netlist_path, sweep.library_models(setup.corner.section, key.seed),
            PARTS, key.state, setup.states[key.state], key.pattern, key.temp, tables, key.steps,
            standby.run_folder(setup.macro, setup.corner, name),
            standby.result_path(setup.macro, setup.corner, name), extra, True, True, steer, first,
            key.length)


def follow_keys(key, plan, seeds):
    """The runs that a point's two starts make possible: its steered run, and at nominal the
    steered half-step, whole-macro and column runs that the plan asks for; and the L1 rerun
    of a steered run above the first check temperature."""
    state, pattern, temp = key.point()
    if key.start == STEERED:
        if plan.reruns and not key.rerun and key.steps == standby.STEPS and temp > CHECK_TEMPS[0] \
                and key.part in (PARTS, MISMATCH):
            return [replace(key, rerun=True)]
        return []
    if key.part == MISMATCH:
        return [replace(key, start=STEERED)] if key.seed == seeds[0] else []
    found = [replace(key, start=STEERED)]
    if pattern == CHECK_PATTERN and (state, temp) in plan.half_step:
        found.append(replace(key, start=STEERED, steps=2 * standby.STEPS))
    if pattern in plan.checks:
        found += [Key(part, state, pattern, temp, STEERED) for part, pairs
                  in ((WHOLE, plan.whole), (COLUMN, plan.column)) if (state, temp) in pairs]
    return found


def made_again(key, error):
    """Whether a failed run is made once more, longer: a periphery run, nominal or of a
    sample, the first time, after it had not settled or left a latch undecided."""
    return key.part != WHOLE and key.length == 1 and isinstance(error, standby.Unsettled)


def priority(key):
    """The whole macro first, as the longest run, then the nominal starts that free it, then
    the rest."""
    return (key.part != WHOLE, not (key.part == PARTS and key.start in STARTS), -key.steps,
            key.label())


def run_staged(tasks, cell_tasks, follow, jobs, label, log=sys.stderr, retry=None):
    """Every standby run and every cell_standby run in one pool of jobs processes, standby
    runs first by priority. follow(key, results) gives the tasks that a finished run makes
    possible, which join the queue. retry(key, error), where given, gives (key, task) of a run
    that stands in for a failed one, whose result is then kept under the failed run's key. A
    standby run that fails otherwise is kept as its exception; a cell_standby run that fails,
    or a follow that raises, stops the pool."""
    results, failures, cell_outcomes = {}, {}, {}
    standing = {}  # the key of a run that stands in -> the key of the run it stands in for
    waiting, queued = dict(tasks), list(cell_tasks)
    total, done, jobs = len(waiting) + len(queued), 0, max(1, jobs)
    kept = (standby.StandbyError, spice.SpiceError)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        running = {}

        def submit():
            while len(running) < jobs and (waiting or queued):
                if waiting:
                    key = min(waiting, key=priority)
                    running[pool.submit(standby.run, waiting.pop(key))] = key
                else:
                    task = queued.pop(0)
                    running[pool.submit(cells.run_one, task)] = ("cell", task)

        submit()
        while running:
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                key = running.pop(future)
                error = future.exception()
                if isinstance(key, tuple):
                    if error is not None:
                        pool.shutdown(cancel_futures=True)
                        raise error
                    cell_outcomes[key[1][2][2]] = future.result()
                elif error is not None:
                    if not isinstance(error, kept):
                        pool.shutdown(cancel_futures=True)
                        raise error
                    again = retry(key, error) if retry and key not in standing else None
                    if again:
                        standing[again[0]] = key
                        waiting[again[0]] = again[1]
                        total += 1
                    else:
                        failures[standing.get(key, key)] = error
                else:
                    key = standing.get(key, key)
                    results[key] = future.result()
                    try:
                        new = follow(key, results)
                    except Exception:
                        pool.shutdown(cancel_futures=True)
                        raise
                    waiting.update(new)
                    total += len(new)
                done += 1
                sweep.progress(log, label, done, total)
            submit()
    return results, failures, cell_outcomes


def macro_step(extraction, corner, cell_samples, made_by, jobs=1, ci=False, path=None,
               log=sys.stdout, samples=None, slices=None):
    start = time.monotonic()
    figures = figures_path(extraction.macro, corner)
    figures.unlink(missing_ok=True)
    path = path or config.macro_netlist(extraction.macro)
    setup = setup_for(extraction, corner, path)
    array, circuit, vdd = setup.array, setup.circuit, corner.vdd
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
    tables, drawn, outputs, helds = {}, {}, {}, {}

    def task(key, steer):
        if key.part == MISMATCH:
            found = mismatch_task(setup, drawn[(key.pattern, key.temp, key.seed)][0],
                                  peripheries[key.seed].path, key, steer)
        else:
            found, makeup, currents, counts = standby_task(setup, key.part, key.state,
                                                           key.pattern, key.temp, key.steps,
                                                           steer, key.rerun)
            if key.part == PARTS:
                tables[(key.pattern, key.temp)] = (makeup, currents, counts)
        outputs[key] = found[11]
        return found

    first = {}
    points = [(state, pattern, temp) for state in plan.states for pattern in plan.patterns
              for temp in plan.temps if plan.has(state, temp)]
    for point in points:
        for side in STARTS:
            key = Key(PARTS, *point, side)
            first[key] = task(key, start_steer(circuit, side))
    for state, pattern, temp in plan.mismatch:
        for seed in seeds:
            if (pattern, temp, seed) not in drawn:
                drawn[(pattern, temp, seed)] = drawn_tables(setup, pool, pattern, temp, seed)
            for side in STARTS:
                key = Key(MISMATCH, state, pattern, temp, side, seed)
                first[key] = task(key, start_steer(circuit, side))

    def follow(key, results):
        if key.start in STARTS:
            pair = [replace(key, start=side) for side in STARTS]
            if not all(other in results for other in pair):
                return {}
            try:
                starts = {side: read_run(outputs[other], circuit)
                          for side, other in zip(STARTS, pair)}
                held = combine(starts, circuit, setup.ports, vdd)
            except (HeldError, standby.StandbyError) as error:
                raise MacroError(f"{key.label()}: {error}") from None
            helds[(key.point(), key.seed)] = held
            steer = (STEERED, standby.start_nets(circuit, held.sides()))
        else:
            steer = (STEERED, first_steer[(key.point(), key.seed)])
        found = {}
        for other in follow_keys(key, plan, seeds):
            first_steer[(other.point(), other.seed)] = steer[1]
            found[other] = task(other, steer)
        return found

    first_steer, retried = {}, []

    def retry(key, error):
        """A periphery run that had not settled, or left a latch undecided, runs once more
        with its transient LONGER times longer; nothing else is run again."""
        if not made_again(key, error):
            return None
        longer = replace(key, length=standby.LONGER)
        steer = start_steer(circuit, key.start) if key.start in STARTS else \
            (STEERED, first_steer[(key.point(), key.seed)])
        found = task(longer, steer)
        outputs[key] = outputs[longer]
        retried.append((key, str(error)))
        return longer, found

    results, failures, cell_outcomes = run_staged(
        first, cell_tasks, follow, jobs, f"standby {extraction.macro} {corner.name}",
        retry=retry)
    found = cells.assemble(cell_layout, cell_tasks, cell_outcomes)
    broken = [f"{key.label()}: {failures[key]}" for key in failures if key.part != WHOLE]
    if broken:
        raise MacroError("standby runs failed: " + " | ".join(broken))

    def leakage(point, seed, run):
        state, pattern, temp = point
        _, currents, counts = tables[(pattern, temp)]
        table = drawn[(pattern, temp, seed)][1] if seed else currents
        held = helds[(point, seed)]
        mean, error = cell_current(counts, found.figures, temp, "mean")
        nominal, _ = cell_current(counts, found.figures, temp, "nominal")
        settled = sum(float(np.interp(held.bitlines[net], volts, values))
                      for net, values in table.items())
        return Leakage(state, pattern, temp, held, mean, error, nominal,
                       sum(values[-1] for values in table.values()), settled, vdd, run)

    leakages = [leakage(point, 0, results[Key(PARTS, *point, STEERED)]) for point in points]
    by_point = {(item.state, item.pattern, item.temp): item for item in leakages}
    by_sample = {point: [leakage(point, seed, results.get(Key(MISMATCH, *point, STEERED, seed)))
                         for seed in seeds] for point in plan.mismatch}
    checks = mismatch_checks(extraction, setup, plan, pool, seeds, found, drawn) \
        if plan.mismatch else ([], [])

    found_misses = []  # ((pattern, temp), text)

    def missed(what, key, texts):
        found_misses.extend(((key.pattern, key.temp), f"{what} {key.label()}: {text}")
                            for text in texts)

    steered, reruns = [], []
    for point, item in by_point.items():
        steered.append((0, point, steered_check(item.held, item.run, vdd)))
        missed("steered run", Key(PARTS, *point, STEERED), steered[-1][2].misses())
    for point, group in by_sample.items():
        for seed, item in zip(seeds, group):
            if item.run is not None:
                steered.append((seed, point, steered_check(item.held, item.run, vdd)))
                missed("steered run", Key(MISMATCH, *point, STEERED, seed),
                       steered[-1][2].misses())
    rerun_misses = []
    for key in sorted(key for key in results if key.rerun):
        first_run = results[replace(key, rerun=False)]
        changes = rerun_changes(first_run, results[key], vdd)
        reruns.append((key, changes, results[key].supply / first_run.supply - 1))
        rerun_misses += [f"L1 rerun {key.label()}: {len(changes)} sense amplifiers changed "
                         f"state, first {changes[0]}"] if changes else []

    second, settling = [], []
    for key in sorted(key for key in results | failures if key.part in (WHOLE, COLUMN)):
        parts = by_point[key.point()]
        if key in failures:
            failure = str(failures[key])
            second.append(SecondCheck(key.part, *key.point(),
                                      second_parts(parts, array, found.figures, key.part), None,
                                      math.nan, 0, (), failure))
            if not stands_in(failures[key], key.temp, (key.state, key.temp) in plan.column):
                missed("whole macro", key, [f"did not run ({failure})"])
            continue
        result = results[key]
        if key.part == COLUMN:
            if key.temp == CHECK_TEMPS[0] and key.pattern == CHECK_PATTERN:
                texts = settle_misses(parts.run, result, array.column)
                missed("settling", key, texts)
                settling += [("real column", key.state, key.temp, name, ours, theirs,
                              abs(ours - theirs) <= SETTLE_BOUND * theirs)
                             for name, ours, theirs in settle_pairs(parts.run, result,
                                                                    array.column)]
            if isinstance(results.get(replace(key, part=WHOLE)), standby.Result):
                second.append(second_check(COLUMN, result, parts, array, found.figures, vdd))
                continue
        second.append(second_check(key.part, result, parts, array, found.figures, vdd))
        missed("whole macro" if key.part == WHOLE else "column", key, second[-1].misses)
    for key in sorted(key for key in results if key.steps != standby.STEPS):
        first_run = by_point[key.point()].run
        texts = half_step_misses(first_run, results[key])
        settling.append((f"{key.steps} steps", key.state, key.temp, "supply", first_run.settle,
                         results[key].settle, not texts))
        missed("half step", key, texts)

    misses, excused = split_misses(found_misses, plan.left_patterns or {})
    more, more_excused = split_rerun_misses(rerun_misses, plan)
    misses += more + [text for check in checks[0] + checks[1] for text in check.misses()]

    capacitance = {role: float(values[0])
                   for role, values in setup.curves["capacitance"].items()}
    seconds = {"roles": setup.role_seconds, "total": time.monotonic() - start}
    makeups = {pattern: tables[(pattern, plan.temps[0])][0] for pattern in plan.patterns
               if (pattern, plan.temps[0]) in tables}
    outcome = Outcome(corner, plan, leakages, makeups, capacitance, second, settling,
                      misses + excused + more_excused, found,
                      kit_leakage(extraction.macro, corner), seconds, by_sample, steered, reruns,
                      results, checks[0], checks[1],
                      sorted({kind for written in peripheries.values()
                              for kind in written.nominal_kinds}), pool and pool.sizes,
                      tuple(seeds), {"whole": WHOLE_BOUNDS, "settle": SETTLE_BOUND,
                                     "half": HALF_STEP_BOUND}, retried)
    text = macro_report.report(extraction, outcome, circuit, array, made_by)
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
    return {"supply_a": item.held.supply, "cells_a": item.cells_mean,
            "cells_nominal_a": item.cells_nominal, "tables_settled_a": item.tables_settled,
            "total_w": item.total, "nominal_total_w": item.nominal_total,
            "lesser_total_w": item.lesser_total}


def figures_record(outcome, macro, seeds, made_by, ci):
    """Every nominal point with its macro samples, each as its parts in the held states that
    draw more, and the rows under which the plan left points out. ci marks the CI sample's run
    of the deselected state alone."""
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


def split_rerun_misses(texts, plan):
    """The L1 reruns' misses: listed under the plan's rerun row while it stands in
    signoff/pending, else failing the step; a row whose reruns all hold fails the step, so
    that it is removed."""
    if not plan.reruns:
        return [], []
    if not plan.rerun_row:
        return list(texts), []
    if not texts:
        return [f"every L1 rerun holds its latches, so {plan.rerun_row} must leave "
                f"signoff/pending"], []
    return [], [f"{text} (listed, {plan.rerun_row} in signoff/pending)" for text in texts]
