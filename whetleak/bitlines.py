from collections import Counter
from dataclasses import dataclass

import numpy as np

from . import config, netlist, spice, sweep
from .cells import FIXED, cell_states, tied_level

LOW = "access, 0 V inside"  # an off access device whose inner node holds 0
HIGH = "access, VDD inside"
DUMMY = "bitline dummy"
STACK = sweep.STACK
TABLE_ROLES = (LOW, HIGH, DUMMY, STACK)
TAGS = {LOW: "low", HIGH: "high", DUMMY: "dummy", STACK: "stack"}
PATTERNS = ("all 0", "all 1", "random")
FINE_STEP = 0.005  # below FINE_TOP
FINE_TOP = 0.1
STEP = 0.01


class TableError(RuntimeError):
    pass


def volts(vdd):
    """The table's voltages: 0 to 0.1 V in 5 mV steps, then 10 mV steps up to VDD."""
    fine = np.arange(0, round(FINE_TOP / FINE_STEP)) * FINE_STEP
    coarse = FINE_TOP + np.arange(0, round((vdd - FINE_TOP) / STEP) + 1) * STEP
    if abs(coarse[-1] - vdd) > 1e-9:
        raise TableError(f"VDD {vdd:g} V is not on the table's {STEP * 1e3:g} mV steps")
    return np.round(np.concatenate([fine, coarse]), 6)


# MAKEUP
def _level(node, devices, levels, where):
    if node in (netlist.GROUND, "0"):
        return 0
    if node == netlist.SUPPLY:
        return 1
    if node in levels:
        return levels[node]
    tied = tied_level(node, devices)
    if tied is None:
        raise netlist.NetlistError(f"{where}: node {node} holds no known level")
    return tied


def port_roles(path, cell, subckts):
    """The table roles on each bitline port of a leaf cell in each of its stored states, as
    {state: {port: Counter}}."""
    subckt = subckts.get(cell.lower())
    if subckt is None:
        raise netlist.NetlistError(f"{path}: no leaf cell {cell}")
    devices = [netlist._device(instance, cell, config.KIT) for instance in subckt.instances]
    stacked = netlist.stacked_access(devices, cell)
    found = {}
    for state, levels in cell_states(path, cell, subckts).items():
        ports = {port: Counter() for port in netlist.BITLINE_PORTS}
        for device in devices:
            touched = {device.drain, device.source} & set(netlist.BITLINE_PORTS)
            if not touched:
                continue
            where = f"{cell}/{device.name}"
            role = netlist.role_of(device)
            if role == "junction-only":
                raise netlist.NetlistError(f"{where}: a device with both ends on a bitline has "
                                           f"no table role yet")
            port, = touched
            if role == DUMMY:
                ports[port][DUMMY] += device.count
            elif role == "access" and device.name in stacked:
                ports[port][STACK] += device.count
            elif role == "access":
                inner = device.source if device.drain == port else device.drain
                level = _level(inner, devices, levels, where)
                ports[port][HIGH if level else LOW] += device.count
            else:
                raise netlist.NetlistError(f"{where}: role {role} on bitline {port}")
        found[state] = ports
    return found


def pattern_states(found, patterns, pattern, seed=config.PATTERN_SEED):
    """The stored state of every leaf cell instance in one data pattern. Cells that hold data
    take it from the pattern in the flat order; the rest keep their one state."""
    latched = [leaf for leaf in found if set(patterns[leaf.cell]) == {"0", "1"}]
    if pattern == "all 0":
        bits = np.zeros(len(latched), dtype=int)
    elif pattern == "all 1":
        bits = np.ones(len(latched), dtype=int)
    elif pattern == "random":
        bits = np.random.default_rng(seed).integers(0, 2, len(latched))
    else:
        raise TableError(f"no data pattern {pattern!r}; the patterns are {', '.join(PATTERNS)}")
    states = {leaf.path: str(bit) for leaf, bit in zip(latched, bits)}
    for leaf in found:
        if leaf.path not in states:
            if FIXED not in patterns[leaf.cell]:
                raise TableError(f"{leaf.path}: {leaf.cell} holds no state {FIXED}")
            states[leaf.path] = FIXED
    return states


def makeup(found, roles, states, nets):
    """The table roles and their counts on each net of nets, {net: Counter}."""
    counts = {net: Counter() for net in nets}
    for leaf in found:
        for port, net in leaf.ports.items():
            if net in counts:
                counts[net].update(roles[leaf.cell][states[leaf.path]][port])
    return counts


def cell_counts(found, states):
    """Leaf cell instances per (cell, state)."""
    return Counter((leaf.cell, states[leaf.path]) for leaf in found)


# ROLE RUNS
@dataclass(frozen=True)
class RoleLayout:
    geometry: tuple  # (role, model, W, L) of the channel roles that tables use
    temps: tuple
    vdd: float

    @property
    def volts(self):
        return volts(self.vdd)


def role_layout(extraction, corner):
    access = tuple(extraction.geometry["access"])
    shapes = {LOW: access, HIGH: access, STACK: access}
    if DUMMY in extraction.geometry:
        shapes[DUMMY] = tuple(extraction.geometry[DUMMY])
    return RoleLayout(tuple((role, *shapes[role]) for role in TABLE_ROLES if role in shapes),
                      tuple(corner.temps), corner.vdd)


def role_deck(layout, models, title, gmin=config.GMIN):
    devices = []
    for role, model, width, length in layout.geometry:
        tag = TAGS[role]
        devices.append(f"vm{tag} bitline n{tag} 0")
        if role == STACK:
            devices += [f"x{tag}top n{tag} 0 inner 0 {model} W={width} L={length}",
                        f"x{tag}bottom inner 0 0 0 {model} W={width} L={length}"]
        else:
            far = "high" if role == HIGH else "0"
            devices.append(f"x{tag} n{tag} 0 {far} 0 {model} W={width} L={length}")
    points = layout.volts
    fine = points[points < FINE_TOP]
    control = []
    for temp in layout.temps:
        temp_tag = sweep.Layout.temp_tag(temp)
        control.append(f"option temp={temp:g}")
        for part, values, step in (("fine", fine, FINE_STEP), ("coarse", points[len(fine):], STEP)):
            control.append(f"dc vbitline {values[0]:g} {values[-1]:g} {step:g}")
            control += [f"let tmp = v(bitline)", f"echo v_{part}_{temp_tag} = $&tmp"]
            for role, *_ in layout.geometry:
                control += [f"let tmp = i(vm{TAGS[role]})",
                            f"echo i_{TAGS[role]}_{part}_{temp_tag} = $&tmp"]
        control.append("tran 10p 3n")
        for role, *_ in layout.geometry:
            control += [f"let tmp = integ(i(vm{TAGS[role]}))",
                        f"let charge = tmp[length(tmp) - 1]",
                        f"echo q_{TAGS[role]}_{temp_tag} = $&charge"]
    return spice.render("bitline_roles.sp", macro=title[0], corner=title[1], section=title[2],
                        models=models, gmin=f"{gmin:g}", vdd=f"{layout.vdd:g}",
                        half=f"{layout.vdd / 2:g}", devices="\n".join(devices),
                        control="\n".join(control))


def collect_roles(figures, layout, deck):
    """Current into the bitline terminal of each role on the table's voltages, shape
    (temperatures, volts), and each role's charge over swing from VDD to VDD/2 in farad, shape
    (temperatures,)."""
    points = layout.volts
    fine = int(np.sum(points < FINE_TOP))
    currents, capacitance = {}, {}
    for role, *_ in layout.geometry:
        currents[role] = np.empty((len(layout.temps), len(points)))
        capacitance[role] = np.empty(len(layout.temps))
    for t, temp in enumerate(layout.temps):
        temp_tag = sweep.Layout.temp_tag(temp)
        for part, span in (("fine", slice(0, fine)), ("coarse", slice(fine, None))):
            count = len(points[span])
            spice.require(figures, [f"v_{part}_{temp_tag}"], deck, count)
            if np.max(np.abs(figures[f"v_{part}_{temp_tag}"] - points[span])) > 1e-9:
                raise spice.SpiceError(f"deck {deck}: the {part} sweep at {temp:g} C is not on "
                                       f"the table's voltages")
            for role, *_ in layout.geometry:
                key = f"i_{TAGS[role]}_{part}_{temp_tag}"
                spice.require(figures, [key], deck, count)
                currents[role][t, span] = figures[key]
        for role, *_ in layout.geometry:
            key = f"q_{TAGS[role]}_{temp_tag}"
            spice.require(figures, [key], deck, 1)
            capacitance[role][t] = -figures[key][0] / (layout.vdd / 2)
    for role in currents:
        sinks = currents[role][:, 1:] if role != HIGH else currents[role][:, -1:]
        if np.any(sinks <= 0):
            raise spice.SpiceError(f"deck {deck}: the {role} current into the bitline is not "
                                   f"positive")
        if np.any(capacitance[role] <= 0):
            raise spice.SpiceError(f"deck {deck}: the {role} charge has the wrong sign")
    return {"currents": currents, "capacitance": capacitance}


# TABLES
def column_table(counts, curves, t):
    """One net's current on the table's voltages and its capacitance, from its roles' counts
    and the role runs at temperature index t."""
    currents = curves["currents"]
    missing = [role for role, count in counts.items() if count and role not in currents]
    if missing:
        raise TableError(f"no role run of {', '.join(missing)}")
    length = len(next(iter(currents.values()))[t])
    current = np.zeros(length)
    capacitance = 0.0
    for role, count in counts.items():
        current += count * currents[role][t]
        capacitance += count * curves["capacitance"][role][t]
    return current, capacitance


def element(name, net, points, current, capacitance):
    """A table element of a bitline: its current against its own voltage as a B-source, and
    its capacitance beside it."""
    if len(points) != len(current):
        raise TableError(f"{net}: {len(points)} voltages for {len(current)} currents")
    pairs = [f"{volt:.6g},{amps:.9e}" for volt, amps in zip(points, current)]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    lines = [f"b{name} {net} 0 i=pwl(v({net}),"]
    lines += [f"+ {row}," for row in rows[:-1]] + [f"+ {rows[-1]})"]
    lines.append(f"c{name} {net} 0 {capacitance:.6e}")
    return "\n".join(lines)
