import math
import time
from dataclasses import dataclass

import numpy as np

from . import cards, column, config, netlist, spice, sweep
from .text import pa, table

FIXED = "fixed"  # the one state of a leaf cell with no free latch
RAILS = (netlist.SUPPLY, netlist.GROUND, "0")
PORT_ORDER = netlist.BITLINE_PORTS + netlist.WORDLINE_PORTS + (netlist.SUPPLY, netlist.GROUND)
ARRAYS = ("currents", "low", "high")


class CellError(RuntimeError):
    pass


# LEAF CELLS
def _subckt(subckts, path, cell):
    subckt = subckts.get(cell.lower())
    if subckt is None:
        raise netlist.NetlistError(f"{path}: no leaf cell {cell}")
    return subckt


def _devices(subckt):
    return [netlist._device(instance, subckt.name, config.KIT) for instance in subckt.instances]


def tied_level(node, devices):
    """The rail (0 for ground, 1 for the supply) that a device which is always on joins node
    to, or None."""
    for device in devices:
        if device.drain == device.source or node not in (device.drain, device.source):
            continue
        far = device.source if device.drain == node else device.drain
        on = ("0", netlist.GROUND) if netlist.p_channel(device.model) else (netlist.SUPPLY,)
        if device.gate in on and far in RAILS:
            return 1 if far == netlist.SUPPLY else 0
    return None


def cell_states(path, cell, subckts=None):
    """The states a leaf cell can store, each as {latch node: 0 or 1}. State "0" holds 0 on the
    BL side. A cell without a free latch has the one state "fixed"."""
    devices = _devices(_subckt(subckts or netlist.parse(path), path, cell))
    try:
        nodes = netlist.stored_nodes(path, cell)
    except netlist.NetlistError:
        return {FIXED: {}}
    if any(node in RAILS or tied_level(node, devices) is not None for node in nodes):
        return {FIXED: {}}
    bl_side, br_side = nodes
    return {"0": {bl_side: 0, br_side: 1}, "1": {bl_side: 1, br_side: 0}}


def supplied(path, cell, subckts=None):
    """Whether any device of a leaf cell touches its supply port."""
    devices = _devices(_subckt(subckts or netlist.parse(path), path, cell))
    return any(netlist.SUPPLY in (device.drain, device.gate, device.source, device.bulk)
               for device in devices)


# DECK
@dataclass(frozen=True)
class Layout:
    cells: tuple  # (leaf cell, ((state, ((node, level), ...)), ...))
    instances: int  # of each leaf cell in each state
    temps: tuple
    vdd: float
    leaf_text: str
    unsupplied: tuple = ()  # leaf cells with no device on their supply port

    def entries(self):
        """(cell index, state index, cell, state, nodes) in deck order."""
        return [(c, s, cell, state, nodes) for c, (cell, states) in enumerate(self.cells)
                for s, (state, nodes) in enumerate(states)]

    def tag(self, temp):
        return sweep.Layout.temp_tag(temp)


def instance_tag(c, s, k):
    return f"c{c}s{s}k{k}"


def layout_for(extraction, corner, path=None, instances=config.CELL_INSTANCES, temps=None):
    path = path or extraction.netlist
    names = sorted(extraction.cells)
    subckts = netlist.parse(path)
    for name in names:
        ports = tuple(_subckt(subckts, path, name).ports)
        if ports != PORT_ORDER:
            raise CellError(f"{name} has ports {' '.join(ports)}, not {' '.join(PORT_ORDER)}")
    cells = tuple((name, tuple((state, tuple(nodes.items()))
                               for state, nodes in cell_states(path, name, subckts).items()))
                  for name in names)
    unsupplied = tuple(name for name in names if not supplied(path, name, subckts))
    return Layout(cells, instances, tuple(temps or corner.temps), corner.vdd,
                  netlist.leaf_text(path, names), unsupplied)


def deck(layout, models, title, gmin=config.GMIN):
    vdd = layout.vdd
    lines = [line.lower() for line in column.BITLINES]
    instances, nodesets = [], []
    for c, s, cell, state, nodes in layout.entries():
        instances.append(f"* {cell}, state {state}")
        for k in range(layout.instances):
            tag = instance_tag(c, s, k)
            instances.append(f"vvdd_{tag} vdd_{tag} 0 {vdd:g}")
            instances += [f"v{line}_{tag} {line}_{tag} 0 {vdd:g}" for line in lines]
            ports = " ".join(f"{line}_{tag}" for line in lines)
            instances.append(f"x{tag} {ports} wl0 wl1 vdd_{tag} 0 {cell}")
            if nodes:
                nodesets.append(".nodeset " + " ".join(f"v(x{tag}.{node})={level * vdd:g}"
                                                       for node, level in nodes))

    control = []
    for temp in layout.temps:
        temp_tag = layout.tag(temp)
        control.append(f"option temp={temp:g}")
        control += spice.kept("op", f"standby_{temp_tag}")
        for c, s, cell, state, nodes in layout.entries():
            for k in range(layout.instances):
                tag = instance_tag(c, s, k)
                control.append(spice.figure(f"i_{tag}_{temp_tag}", f"-i(vvdd_{tag})"))
                for node, _ in nodes:
                    control.append(spice.figure(f"v_{tag}_{node}_{temp_tag}", f"v(x{tag}.{node})"))
    return spice.render("cell_standby.sp", macro=title[0], corner=title[1], sample=title[2],
                        models=models, gmin=f"{gmin:g}", cells=layout.leaf_text.strip(),
                        instances="\n".join(instances), nodesets="\n".join(nodesets),
                        control="\n".join(control))


def collect(figures, layout, deck):
    """Supply currents (temperature, cell and state, instance), and the latch nodes meant to
    be low and high (temperature, latch cell and state, instance)."""
    value = column._reader(figures, deck)
    entries = layout.entries()
    latches = [entry for entry in entries if entry[4]]
    temps, count = layout.temps, layout.instances
    currents = np.empty((len(temps), len(entries), count))
    low = np.empty((len(temps), len(latches), count))
    high = np.empty_like(low)
    for t, temp in enumerate(temps):
        temp_tag = layout.tag(temp)
        for e, (c, s, cell, state, nodes) in enumerate(entries):
            for k in range(count):
                currents[t, e, k] = value(f"i_{instance_tag(c, s, k)}_{temp_tag}")
        for j, (c, s, cell, state, nodes) in enumerate(latches):
            levels = dict(nodes)
            low_node, = [node for node in levels if levels[node] == 0]
            high_node, = [node for node in levels if levels[node] == 1]
            for k in range(count):
                tag = instance_tag(c, s, k)
                low[t, j, k] = value(f"v_{tag}_{low_node}_{temp_tag}")
                high[t, j, k] = value(f"v_{tag}_{high_node}_{temp_tag}")

    # A cell with no device on its supply draws exactly nothing from it, so any current there
    # means the deck or the leaf cell is not what the layout says.
    for e, (c, s, cell, state, nodes) in enumerate(entries):
        if cell in layout.unsupplied:
            if np.any(currents[:, e] != 0):
                raise spice.SpiceError(f"deck {deck}: {cell} has no device on its supply but "
                                       f"draws supply current")
        elif np.any(currents[:, e] <= 0):
            raise spice.SpiceError(f"deck {deck}: the supply current of {cell} in state "
                                   f"{state} is not positive")
    lost = column.flipped(low, high, layout.vdd)
    if np.any(lost):
        t, j, k = np.argwhere(lost)[0]
        c, s, cell, state, _ = latches[j]
        raise spice.SpiceError(f"deck {deck}: x{instance_tag(c, s, k)} ({cell}) lost state "
                               f"{state} at {temps[t]:g} C")
    return {"currents": currents, "low": low, "high": high}


# RUNS
def run_name(seed):
    return f"cell_standby_{seed or 'nominal'}"


def tasks_for(layout, macro, corner, samples, gmin=config.GMIN):
    """Samples on the corner's mismatch section (seed 8700 + k), then one run at nominal
    models."""
    runs = config.BUILD / "run" / macro / corner.name
    results = config.BUILD / "macro" / macro / corner.name
    section = column.nominal_section(corner)
    plan = [(config.CELL_SEED + k, sweep.library_models(corner.section, config.CELL_SEED + k),
             f"cell standby seed {config.CELL_SEED + k}") for k in range(1, samples + 1)]
    plan.append((None, sweep.library_models(section), f"nominal ({section})"))
    return [(layout, models, (macro, corner.name, title), runs / run_name(seed),
             results / f"{run_name(seed)}.npz", gmin) for seed, models, title in plan]


def run_one(task):
    """One run's arrays and its seconds, or None for seconds where build/ held the run."""
    layout, models, title, folder, output, gmin = task
    text = deck(layout, models, title, gmin)
    key = cards.keyed(text)
    if output.exists():
        try:
            result, stored_text = column.load(output)
            if stored_text == key and all(name in result for name in ARRAYS):
                return result, None
        except (OSError, ValueError, KeyError):
            pass
    start = time.monotonic()
    figures = spice.run(text, folder)
    result = collect(figures, layout, folder / "deck.sp")
    column.save(output, result, key)
    return result, time.monotonic() - start


# FIGURES
@dataclass(frozen=True)
class Figure:
    mean: float
    error: float  # standard error of the mean
    count: int
    nominal: float


@dataclass
class Standby:
    layout: Layout
    figures: dict  # (cell, state, temp) -> Figure
    runs: tuple  # titles of the runs, samples first
    seconds: dict  # title -> s of one core, for the runs simulated rather than taken from build/


def mean_and_error(values):
    values = np.asarray(values, dtype=float).ravel()
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise CellError(f"a mean and its standard error need two finite values, not {values}")
    return float(values.mean()), float(values.std(ddof=1) / math.sqrt(len(values)))


def standby(layout, samples, nominal, runs=(), seconds=None):
    """Figures over every instance of every sample, from the currents arrays of the samples
    and of the nominal run."""
    shape = (len(layout.temps), len(layout.entries()), layout.instances)
    for currents in list(samples) + [nominal]:
        if np.shape(currents) != shape:
            raise CellError(f"currents of shape {np.shape(currents)} are not {shape}")
    if not samples:
        raise CellError("there are no cell standby samples")
    figures = {}
    for e, (_, _, cell, state, _) in enumerate(layout.entries()):
        for t, temp in enumerate(layout.temps):
            draws = np.concatenate([currents[t, e] for currents in samples])
            mean, error = mean_and_error(draws)
            figures[(cell, state, temp)] = Figure(mean, error, len(draws),
                                                  float(np.mean(nominal[t, e])))
    return Standby(layout, figures, tuple(runs), dict(seconds or {}))


def assemble(layout, tasks, outcomes):
    """The figures of every run of tasks, from outcomes {title: (arrays, seconds)}."""
    titles = [task[2][2] for task in tasks]
    missing = [title for title in titles if title not in outcomes]
    if missing:
        raise CellError(f"cell_standby runs without a result: {', '.join(missing)}")
    seconds = {title: outcomes[title][1] for title in titles if outcomes[title][1] is not None}
    return standby(layout, [outcomes[title][0]["currents"] for title in titles[:-1]],
                   outcomes[titles[-1]][0]["currents"], titles, seconds)


def summary(found):
    layout = found.layout
    header = ["leaf cell", "state", "T (C)", "draws", "mean (pA)", "standard error (pA)",
              "nominal (pA)", "mean / nominal"]
    rows = []
    for (cell, state, temp), figure in found.figures.items():
        ratio = f"{figure.mean / figure.nominal:.4f}" if figure.nominal > 0 else "-"
        rows.append([cell, state, f"{temp:g}", str(figure.count), pa(figure.mean),
                     pa(figure.error), pa(figure.nominal), ratio])
    text = [f"STANDBY SUPPLY CURRENT OF EACH LEAF CELL ({layout.instances} instances of each "
            f"cell and state in a deck, {layout.vdd:g} V on supply and bitlines, word lines low)"]
    text += table(header, rows)
    for cell in layout.unsupplied:
        text.append(f"{cell} has no device on its supply, so it draws none.")
    simulated = list(found.seconds.values())
    if simulated:
        text.append(f"Run time: {len(simulated)} of {len(found.runs)} runs simulated, mean "
                    f"{np.mean(simulated):.1f} s, longest {np.max(simulated):.1f} s of one core.")
    else:
        text.append(f"Run time: all {len(found.runs)} runs were taken from build/.")
    return "\n".join(text) + "\n"
