from collections import Counter
from dataclasses import dataclass

import numpy as np

from . import config, fit, netlist, spice, sweep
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


# DRAWN TABLES
# Under mismatch each bitline's table is its own column, its devices drawn from the fitted
# instances of their roles and evaluated by the fitted law on the table's voltages.
FIT_ROLES = {LOW: "access", HIGH: "access", DUMMY: DUMMY}
# A family is drawn once a net by its total count, so that every pattern of one macro sample
# has the same devices and differs only in which access devices hold VDD inside.
FAMILIES = (("access", (LOW, HIGH)), (DUMMY, (DUMMY,)), (STACK, (STACK,)))


def drain_shift(model, vds):
    """D(Vds) of a fitted model: its monotone cubic on the grid, carried on linearly from its
    two lowest grid points below the grid's least Vds."""
    vds = np.asarray(vds, dtype=float)
    grid, shift = model.vds_grid, np.asarray(model.dibl, dtype=float)
    if np.any(vds > grid[-1] + 1e-9):
        raise TableError(f"Vds above the fit's grid, which ends at {grid[-1]:g} V")
    inside = fit.monotone_cubic(np.clip(vds, grid[0], grid[-1]), grid, shift)
    slope = (shift[1] - shift[0]) / (grid[1] - grid[0])
    return np.where(vds < grid[0], shift[0] + (vds - grid[0]) * slope, inside)


def junction(model, vds):
    """The fitted junction term at Vds. Below the grid's least Vds it falls to 0 at 0 V as a
    diode's reverse current does, (1 - exp(-Vds / vT)), scaled to meet the grid."""
    vds = np.asarray(vds, dtype=float)
    grid = model.vds_grid
    thermal = config.thermal_voltage(model.temp)
    scale = np.expm1(-vds / thermal) / np.expm1(-grid[0] / thermal)
    return np.where(vds < grid[0], model.junction[0] * scale,
                    np.interp(vds, grid, model.junction))


def role_currents(role, model, instances, points, vdd):
    """Current into the bitline terminal of every fitted instance in a table role, shape
    (instances, voltages). An off access device or a bitline dummy with 0 V inside sees
    Vgs = 0 and Vds = V: its channel and floor. An access device with VDD inside has the
    bitline for its source, so it sees Vgs = -V and Vds = VDD - V and sources its channel
    current into the bitline, beside the bitline terminal's junction."""
    points = np.asarray(points, dtype=float)
    thermal = config.thermal_voltage(model.temp)
    vt, b = instances.vt[:, None], instances.b[:, None]
    if role in (LOW, DUMMY):
        vds, vgs, sign = points, np.zeros_like(points), 1.0
    elif role == HIGH:
        vds, vgs, sign = np.maximum(vdd - points, 0.0), -points, -1.0
    else:
        raise TableError(f"the table role {role} has no fitted law")
    with np.errstate(divide="ignore"):
        drain = np.log1p(-np.exp(-vds / thermal))
    shift = drain_shift(model, vds)
    channel = model.width * np.exp(model.ln_i0 + drain + (vgs + shift - vt) / b)
    floor = junction(model, points)
    if sign > 0:
        return channel + floor + np.interp(points, model.vds_grid, model.substrate) * channel
    return floor - channel


@dataclass
class Pool:
    """Every fitted instance's current into the bitline on the table's voltages, per table
    role and temperature index, and the number of instances of each family."""
    currents: dict  # (role, temperature index) -> (instances, voltages)
    sizes: dict  # family -> instances
    temps: tuple = ()


def pool_for(models, load_instances, load_stacks, curves, layout):
    """The pool of the roles that the nominal tables use. A dummy stack has no law of its
    own: its current at VDD is one of the fitted stacks', carried over the voltages by the
    nominal stack's own shape."""
    currents, sizes = {}, {}
    for t, temp in enumerate(layout.temps):
        for role in curves["currents"]:
            if role == STACK:
                nominal = curves["currents"][STACK][t]
                drawn = np.exp(np.asarray(load_stacks(temp), dtype=float))[:, None]
                currents[(role, t)] = drawn * (nominal / nominal[-1])[None, :]
            else:
                fitted = FIT_ROLES[role]
                currents[(role, t)] = role_currents(role, fit.find_model(models, fitted, temp),
                                                    load_instances(fitted, temp), layout.volts,
                                                    layout.vdd)
            family = next(name for name, roles in FAMILIES if role in roles)
            count = len(currents[(role, t)])
            if sizes.setdefault(family, count) != count:
                raise TableError(f"the fitted {family} instances number {sizes[family]} at one "
                                 f"temperature and {count} at {temp:g} C; a drawn device must "
                                 f"be the same instance at every temperature")
            if not np.all(np.isfinite(currents[(role, t)])):
                raise TableError(f"the fitted law gives a current that is not finite for "
                                 f"{role} at {temp:g} C")
    return Pool(currents, sizes, tuple(layout.temps))


def draw_columns(makeup, sizes, seed):
    """The fitted instances of every net's devices in one macro sample, {net: {family:
    indices}}, drawn with one generator in the nets' sorted order, so that two nets never
    share a draw."""
    generator = np.random.default_rng(seed)
    draws = {}
    for net in sorted(makeup):
        draws[net] = {}
        for family, roles in FAMILIES:
            count = sum(makeup[net].get(role, 0) for role in roles)
            if count and family not in sizes:
                raise TableError(f"{net}: no fitted instances of {family}")
            draws[net][family] = (generator.integers(0, sizes[family], count) if count
                                  else np.zeros(0, dtype=int))
    return draws


def drawn_table(counts, indices, pool, t):
    """One net's drawn current on the table's voltages: each role's drawn instances summed,
    the access devices with 0 V inside first."""
    total = sum(counts.get(role, 0) for _, roles in FAMILIES for role in roles)
    unknown = [role for role, count in counts.items() if count and role not in TABLE_ROLES]
    if unknown:
        raise TableError(f"no drawn table for role {unknown[0]}")
    if total != sum(len(found) for found in indices.values()):
        raise TableError(f"a drawn column of {sum(len(f) for f in indices.values())} devices "
                         f"for a net of {total}")
    current = 0.0
    for family, roles in FAMILIES:
        start = 0
        for role in roles:
            count = counts.get(role, 0)
            if count:
                current = current + pool.currents[(role, t)][
                    indices[family][start:start + count]].sum(axis=0)
            start += count
    return current
