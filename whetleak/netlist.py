import json
import re
from collections import Counter
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

from . import cards, plots, spice

ARRAY_TOP = "replica_bitcell_array"
BITLINE_PORTS = ("bl0", "br0", "bl1", "br1")
WORDLINE_PORTS = ("wl0", "wl1")
GROUND = "gnd"
SUPPLY = "vdd"
DEVICE_PREFIX = cards.DEVICE_PREFIX
NFET = "sky130_fd_pr__special_nfet_latch"
PFET = "sky130_fd_pr__special_pfet_latch"

# Each role is a model and size plus a rule on the device's nodes inside its leaf cell.
ROLE_GEOMETRY = {
    "access": (NFET, 0.21, 0.15),
    "pull-down": (NFET, 0.21, 0.15),
    "pull-up": (PFET, 0.14, 0.15),
    "bitline dummy": (NFET, 0.21, 0.08),
}
CHANNEL_ROLES = tuple(ROLE_GEOMETRY)
ROLES = CHANNEL_ROLES + ("junction-only",)


class NetlistError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    count: int


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: cannot read the value {text!r}") from None


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and .include followed."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    try:
        joined = spice.logical(text, path)
    except spice.SpiceError as error:
        raise NetlistError(str(error)) from None
    lines = []
    for where, line in joined:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("\"'")
            lines.extend(logical_lines(path.parent / target, seen))
            continue
        lines.append((where, line))
    return lines


def parse(path):
    subckts = {}
    current = None
    for where, line in logical_lines(path):
        tokens = line.lower().split()
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt {tokens[1]} inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1], ports)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no open .subckt")
            subckts[current.name] = current
            current = None
        elif head[0] == "x":
            if current is None:
                continue
            current.instances.append(_instance(tokens, where))
        elif head[0] == ".":
            continue
        elif current is not None:
            raise NetlistError(f"{where}: element {tokens[0]} is neither a subcircuit nor a device")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no .subckt found")
    return subckts


def _instance(tokens, where):
    positional = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: garbled parameter {token!r}")
            params[key] = value
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {tokens[0]} has no cell")
    return Instance(tokens[0], positional[:-1], positional[-1], params)


def _device(instance, where, kit):
    if not instance.cell.startswith(DEVICE_PREFIX):
        raise NetlistError(f"{where}: {instance.name} uses {instance.cell}, which is neither a "
                           f"subcircuit of the netlist nor a device of kit {kit}")
    if len(instance.nodes) != 4:
        raise NetlistError(f"{where}: device {instance.name} has {len(instance.nodes)} nodes, not 4")
    for key in ("w", "l"):
        if key not in instance.params:
            raise NetlistError(f"{where}: device {instance.name} has no {key.upper()}")
    # mult only enters the kit's mismatch sigma; m repeats the device.
    count = multiplier(instance, where)
    drain, gate, source, bulk = instance.nodes
    return Device(instance.name, drain, gate, source, bulk, instance.cell,
                  _number(instance.params["w"], f"{where} {instance.name}"),
                  _number(instance.params["l"], f"{where} {instance.name}"), count)


def multiplier(instance, where):
    if "m" not in instance.params:
        return 1
    value = _number(instance.params["m"], f"{where} {instance.name}")
    if value != int(value) or value < 1:
        raise NetlistError(f"{where}: device {instance.name} has m={value}")
    return int(value)


def role_of(device):
    """The role of a device of an array leaf cell, from its model, size and nodes."""
    ends = {device.drain, device.source}
    on_bitline = bool(ends & set(BITLINE_PORTS))
    if device.drain == device.source:
        return "junction-only"
    matches = []
    if device.gate in WORDLINE_PORTS and on_bitline:
        matches.append("access")
    if device.gate == GROUND and on_bitline and GROUND in ends:
        matches.append("bitline dummy")
    if not on_bitline and device.gate not in WORDLINE_PORTS:
        if GROUND in ends and device.model == NFET:
            matches.append("pull-down")
        if SUPPLY in ends and device.model == PFET:
            matches.append("pull-up")
    sized = [role for role in matches if _fits(device, ROLE_GEOMETRY[role])]
    if len(sized) != 1:
        return None
    return sized[0]


def junction_role(device):
    """The channel role whose junctions a device has: its own, or for a device with no channel
    the first role of the same model and size."""
    role = role_of(device)
    if role != "junction-only":
        return role
    for candidate in CHANNEL_ROLES:
        if _fits(device, ROLE_GEOMETRY[candidate]):
            return candidate
    return role


def stacked_access(devices, cell=""):
    """Access devices of one leaf cell that sit in a dummy-cell stack: the inner node drives no
    gate and carries one other device alone, an off device of the same size to ground."""
    gates = {device.gate for device in devices}
    found = set()
    for device in devices:
        if role_of(device) != "access":
            continue
        inner = device.source if device.drain in BITLINE_PORTS else device.drain
        if inner in gates:
            continue
        below = [other for other in devices
                 if other is not device and inner in (other.drain, other.source)]
        if not (len(below) == 1 and below[0].gate == GROUND
                and GROUND in (below[0].drain, below[0].source)
                and (below[0].model, below[0].w, below[0].l) == (device.model, device.w, device.l)):
            raise NetlistError(f"{cell}: access device {device.name} drives node {inner}, which "
                               f"is neither a latch node nor a stack over an off device")
        found.add(device.name)
    return found


def p_channel(model):
    return "pfet" in model


def polarity(model):
    """Sign of a device's drain current when its drain and gate are driven away from source."""
    return -1.0 if p_channel(model) else 1.0


def _fits(device, geometry):
    model, width, length = geometry
    return device.model == model and abs(device.w - width) < 1e-6 and abs(device.l - length) < 1e-6


@dataclass
class Extraction:
    macro: str
    netlist: str
    instances: int  # flattened device lines
    devices: int  # with each line's m counted
    array_instances: int
    geometry: dict  # channel role -> [model, W, L]
    cells: dict  # leaf cell -> {device: role}
    column_cells: dict  # leaf cell -> instances on one data column
    bitlines: dict  # BL0.. -> {role: devices on one data column's bitline}
    terminals: dict  # BL0.. -> {role of the junction: device terminals on that bitline}
    stacked: dict  # BL0.. -> dummy-cell stacks on that bitline, each an access over an off device
    data_columns: int
    other_columns: list  # makeup of bitlines that are not data columns

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            extraction = cls(**json.loads(Path(path).read_text()))
        except (OSError, ValueError, TypeError) as error:
            raise NetlistError(f"cannot read extraction {path}: {error}") from None
        lacking = extraction.lacking()
        if lacking:
            raise NetlistError(f"extraction {path} lacks {', '.join(lacking)}: rerun "
                               f"`whetleak extract`")
        return extraction

    def lacking(self):
        """The parts that later steps read and this extraction does not hold."""
        parts = ("geometry", "cells", "column_cells", "bitlines", "terminals", "stacked")
        lacking = [name for name in parts if not isinstance(getattr(self, name), dict)]
        if lacking:
            return lacking
        lacking += [f"the geometry of {role}" for role, shape in self.geometry.items()
                    if not (isinstance(shape, list) and len(shape) == 3)]
        lacking += [f"the devices of {cell}" for cell in self.column_cells
                    if not isinstance(self.cells.get(cell), dict)]
        for port, makeup in self.bitlines.items():
            if not (isinstance(makeup, dict) and set(ROLES) <= set(makeup)):
                lacking.append(f"the makeup of {port}")
            if not isinstance(self.terminals.get(port), dict):
                lacking.append(f"the terminals of {port}")
            if not isinstance(self.stacked.get(port), int):
                lacking.append(f"the stacks of {port}")
        return lacking


def extract(path, macro, kit="sky130A"):
    subckts = parse(path)
    if macro.lower() not in subckts:
        raise NetlistError(f"{path}: no subcircuit {macro}")
    if ARRAY_TOP not in subckts:
        raise NetlistError(f"{path}: no {ARRAY_TOP}, so the bitcell array cannot be found")

    device_lists = {}
    for subckt in subckts.values():
        device_lists[subckt.name] = [_device(inst, subckt.name, kit)
                                     for inst in subckt.instances if inst.cell not in subckts]

    totals = {}

    def total(name):
        """Flattened device lines, and devices with m counted."""
        if name not in totals:
            lines = len(device_lists[name])
            devices = sum(d.count for d in device_lists[name])
            for inst in subckts[name].instances:
                if inst.cell in subckts:
                    below = total(inst.cell)
                    lines += below[0]
                    devices += below[1]
            totals[name] = (lines, devices)
        return totals[name]

    # LEAF CELLS OF THE ARRAY
    leaves = []

    def walk(name, nets, prefix, above):
        if name in above:
            raise NetlistError(f"{path}: subcircuit {name} instantiates itself")
        for inst in subckts[name].instances:
            if inst.cell not in subckts:
                continue
            child = subckts[inst.cell]
            if len(inst.nodes) != len(child.ports):
                raise NetlistError(f"{path}: {name}/{inst.name} has {len(inst.nodes)} nodes "
                                   f"for the {len(child.ports)} ports of {child.name}")
            mapping = dict(zip(child.ports, (nets.get(node, f"{prefix}/{node}")
                                             for node in inst.nodes)))
            if all(i.cell not in subckts for i in child.instances):
                leaves.append((child.name, mapping))
            else:
                walk(child.name, mapping, f"{prefix}/{inst.name}", above | {name})

    top = subckts[ARRAY_TOP]
    walk(ARRAY_TOP, {port: port for port in top.ports}, ARRAY_TOP, frozenset())
    if not leaves:
        raise NetlistError(f"{path}: {ARRAY_TOP} holds no leaf cells")

    cells = {}
    geometry = {}
    for cell in sorted({name for name, _ in leaves}):
        missing = [port for port in BITLINE_PORTS + WORDLINE_PORTS + (GROUND, SUPPLY)
                   if port not in subckts[cell].ports]
        if missing:
            raise NetlistError(f"{path}: leaf cell {cell} has no port {', '.join(missing)}")
        cells[cell] = {}
        for device in device_lists[cell]:
            role = role_of(device)
            if role is None:
                raise NetlistError(
                    f"{path}: device {cell}/{device.name} ({device.model} W={device.w} "
                    f"L={device.l}, d={device.drain} g={device.gate} s={device.source} "
                    f"b={device.bulk}) matches no role")
            cells[cell][device.name] = role
            if role in ROLE_GEOMETRY:
                geometry[role] = list(ROLE_GEOMETRY[role])

    # BITLINE MAKEUP
    on_net = {}
    terminals_on_net = {}
    stacked_on_net = Counter()
    cells_on_net = {}
    stacks = {cell: stacked_access(device_lists[cell], cell) for cell in cells}
    for cell, mapping in leaves:
        touched = set()
        for device in device_lists[cell]:
            role = cells[cell][device.name]
            for port in {device.drain, device.source} & set(BITLINE_PORTS):
                key = (mapping[port], port.upper())
                on_net.setdefault(key, Counter())[role] += device.count
                ends = (device.drain == port) + (device.source == port)
                terminals_on_net.setdefault(key, Counter())[junction_role(device)] += (
                    ends * device.count)
                if device.name in stacks[cell]:
                    stacked_on_net[key] += device.count
                touched.add(mapping[port])
        for net in touched:
            cells_on_net.setdefault(net, Counter())[cell] += 1

    bitcell = Counter(name for name, _ in leaves).most_common(1)[0][0]
    data_nets = sorted({net for net, cells_here in cells_on_net.items() if cells_here[bitcell]})
    makeups = {}
    for (net, port), roles in on_net.items():
        makeups.setdefault(net, {})[port] = {role: roles.get(role, 0) for role in ROLES}
    signature = {net: json.dumps(makeups[net], sort_keys=True) for net in makeups}
    bitlines, terminals, stacked = {}, {}, {}
    for net in data_nets:
        for port, roles in makeups[net].items():
            ends = dict(sorted(terminals_on_net[(net, port)].items()))
            if (bitlines.setdefault(port, roles) != roles
                    or terminals.setdefault(port, ends) != ends
                    or stacked.setdefault(port, stacked_on_net[(net, port)])
                    != stacked_on_net[(net, port)]):
                raise NetlistError(f"{path}: the {port} bitlines of the data columns differ "
                                   f"in makeup")
    column = {}
    for net in data_nets:
        for cell, count in cells_on_net[net].items():
            if column.setdefault(cell, count) != count:
                raise NetlistError(f"{path}: data columns hold different numbers of {cell}")
    other = sorted({signature[net] for net in makeups if net not in data_nets})

    ports_per_column = len(BITLINE_PORTS)
    return Extraction(
        macro=macro, netlist=str(path), instances=total(macro.lower())[0],
        devices=total(macro.lower())[1], array_instances=total(ARRAY_TOP)[0], geometry=geometry, cells=cells,
        column_cells=dict(sorted(column.items())),
        bitlines={port: bitlines[port] for port in sorted(bitlines, key=_port_order)},
        terminals={port: terminals[port] for port in sorted(terminals, key=_port_order)},
        stacked={port: stacked[port] for port in sorted(stacked, key=_port_order)},
        data_columns=len(data_nets) // ports_per_column,
        other_columns=[json.loads(item) for item in other])


def _port_order(port):
    return BITLINE_PORTS.index(port.lower())


def describe(extraction):
    lines = [f"{extraction.macro}: {extraction.instances} device instances "
             f"({extraction.devices} with m), {extraction.array_instances} in {ARRAY_TOP}",
             f"data columns: {extraction.data_columns}, each with "
             + ", ".join(f"{count} {cell}" for cell, count in extraction.column_cells.items())]
    header = ["bitline"] + list(ROLES) + ["dummy stacks", "junction terminals"]
    rows = [[port] + [str(roles[role]) for role in ROLES] + [str(extraction.stacked[port])]
            + [", ".join(f"{count} {role}" for role, count in extraction.terminals[port].items())]
            for port, roles in extraction.bitlines.items()]
    lines += plots.table(header, rows)
    for makeup in extraction.other_columns:
        lines.append("other bitline: " + "; ".join(
            f"{port} " + " ".join(f"{role} {count}" for role, count in roles.items() if count)
            for port, roles in sorted(makeup.items(), key=lambda item: _port_order(item[0]))))
    for role, (model, width, length) in extraction.geometry.items():
        lines.append(f"role {role}: {model} W={width} L={length}")
    return "\n".join(lines)


_SAFE = re.compile(r"[^a-z0-9]+")


def role_tag(role):
    return _SAFE.sub("", role.lower())


def leaf_text(path, names):
    """The SPICE text of some leaf cells of a netlist, as the netlist gives them."""
    wanted = {name.lower() for name in names}
    found, lines, current = set(), [], None
    for where, line in logical_lines(path):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and current is not None:
            raise NetlistError(f"{where}: .subckt inside {current}")
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] in wanted:
            current = tokens[1]
        if current is not None:
            lines.append(line)
            if tokens[0] == ".ends":
                found.add(current)
                current = None
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    missing = sorted(wanted - found)
    if missing:
        raise NetlistError(f"{path}: no leaf cell {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def stored_nodes(path, cell):
    """The latch nodes of a bitcell as (BL side, BR side), each the inner end of the access
    devices on that side's bitlines."""
    subckt = parse(path).get(cell.lower())
    if subckt is None:
        raise NetlistError(f"{path}: no leaf cell {cell}")
    sides = {}
    for instance in subckt.instances:
        device = _device(instance, cell, "sky130A")
        if role_of(device) != "access":
            continue
        for bitline, inner in ((device.drain, device.source), (device.source, device.drain)):
            if bitline in BITLINE_PORTS:
                sides.setdefault(bitline[:2], set()).add(inner)
    if any(len(sides.get(side, ())) != 1 for side in ("bl", "br")) or sides["bl"] == sides["br"]:
        raise NetlistError(f"{path}: {cell} has no latch with one node on each side "
                           f"(access devices reach {sides})")
    return sides["bl"].pop(), sides["br"].pop()


# SHARED-MODEL NETLISTS
GLOBAL_NODES = ("0", "gnd")  # ngspice takes a node named gnd as ground inside any subcircuit
STATE_OHMS = 1e3


def top_instances(path):
    """The subcircuit instances of a deck's top level."""
    found, inside = [], False
    for where, line in logical_lines(path):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            inside = True
        elif tokens[0] == ".ends":
            inside = False
        elif not inside and tokens[0][0] == "x":
            found.append(_instance(tokens, where))
        elif not inside and tokens[0][0] != ".":
            raise NetlistError(f"{where}: element {tokens[0]} is not a subcircuit instance")
    return found


def _net(name, mapping, prefix):
    if name in GLOBAL_NODES:
        return "0"
    if name in mapping:
        return mapping[name]
    return f"{prefix}.{name}" if prefix else name


def flat_devices(subckts, instances, empty=frozenset(), store=None, marked=frozenset(),
                 rewire=None, keep=frozenset(), flipped=frozenset()):
    """Every kit device under some top-level instances as ("device", path, instance, nodes),
    the state resistors of the cells in store as ("resistor", name, node, node), and each
    instance of a marked cell as ("cell", path, cell, {port: net}), with every net named as
    ngspice names it when it expands the subcircuits. Instances of the empty cells are left
    out unless their path is in keep, and rewire moves some ports of the instance at a path
    onto other nets ({path: {port: net}}). A stored cell whose path is in flipped has its
    state resistors' rails swapped: it stores the other value."""
    store = store or {}
    rewire = rewire or {}

    def walk(instances, mapping, prefix, above):
        for instance in instances:
            path = f"{prefix}.{instance.name}" if prefix else instance.name
            nodes = [_net(node, mapping, prefix) for node in instance.nodes]
            if instance.cell in empty and path not in keep:
                continue
            if instance.cell in subckts:
                child = subckts[instance.cell]
                if instance.cell in above:
                    raise NetlistError(f"{path}: subcircuit {instance.cell} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(child.ports)} "
                                       f"ports of {child.name}")
                inner = dict(zip(child.ports, nodes))
                for port, net in rewire.get(path, {}).items():
                    if port not in inner:
                        raise NetlistError(f"{path}: {child.name} has no port {port}")
                    inner[port] = net
                if instance.cell in marked:
                    yield ("cell", path, instance.cell, inner)
                yield from walk(child.instances, inner, path, above | {instance.cell})
                targets = store.get(instance.cell, ())
                if path in flipped:
                    targets = list(zip([node for node, _ in targets],
                                       [target for _, target in reversed(targets)]))
                for index, (node, target) in enumerate(targets):
                    yield ("resistor", f"r{path}.state{index}", _net(node, inner, path),
                           _net(target, inner, path))
                continue
            if not instance.cell.startswith(DEVICE_PREFIX):
                raise NetlistError(f"{path}: {instance.cell} is neither a subcircuit of the "
                                   f"netlist nor a device of the kit")
            if len(nodes) != 4:
                raise NetlistError(f"{path}: device with {len(nodes)} nodes, not 4")
            yield ("device", path, instance, nodes)

    yield from walk(instances, {}, "", frozenset())


@dataclass
class SharedNetlist:
    path: str
    title: str
    section: str
    seed: object  # None for nominal
    devices: dict  # kind -> device lines
    cards: dict  # shared card name -> kind
    nominal_kinds: list  # kinds whose mismatch sits in their cards, held at its mean
    resistors: int
    multiplied: int  # device lines with m above 1
    fingered: int  # device lines with nf above 1

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def write_shared(subckts, instances, out, section, title, kit="sky130A", empty=frozenset(),
                 store=None, seed=None, rewire=None, keep=frozenset(), flipped=frozenset()):
    """A flat netlist of the instances on one top-level copy of the kit's cards per device
    kind and size. With a seed, every instance draws its own value of each random term of
    the kit's device line, in the order of the flat netlist."""
    items = list(flat_devices(subckts, instances, frozenset(empty), store, rewire=rewire,
                              keep=keep, flipped=frozenset(flipped)))
    kinds = sorted({item[2].cell for item in items if item[0] == "device"})
    try:
        definitions = cards.definitions(kinds, section, kit)
    except cards.CardError as error:
        for item in items:
            if item[0] == "device" and item[2].cell in error.missing:
                raise NetlistError(f"{item[1]} ({item[2].cell}): {error}") from None
        raise NetlistError(str(error)) from None
    generator = np.random.default_rng(seed) if seed is not None else None
    forms, used, counts = {}, {}, Counter()
    multiplied = fingered = 0
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(out.suffix + ".partial")
    with open(partial, "w") as handle:
        handle.write(f"* {title}\n")
        handle.write("* DEVICES\n")
        resistors = 0
        for item in items:
            if item[0] == "resistor":
                _, name, first, second = item
                handle.write(f"{name} {first} {second} {STATE_OHMS:g}\n")
                resistors += 1
                continue
            _, path, instance, device_nodes = item
            overrides = {key: value for key, value in instance.params.items() if key != "m"}
            key = (instance.cell, tuple(sorted(overrides.items())))
            if key not in forms:
                try:
                    forms[key] = cards.form(definitions[instance.cell], overrides,
                                            f"{path} ({instance.cell})", generator is None)
                except cards.CardError as error:
                    raise NetlistError(str(error)) from None
            shape = forms[key]
            used.setdefault(shape.card_name, (instance.cell, shape, path))
            values = ()
            if shape.draws:
                z = generator.standard_normal(len(shape.draws))
                values = [mean + sigma * value for (mean, sigma), value in zip(shape.draws, z)]
            multiple = multiplier(instance, path)
            handle.write(shape.line(f"m{path}", device_nodes, multiple, values) + "\n")
            counts[instance.cell] += 1
            multiplied += multiple > 1
            fingered += _number(instance.params.get("nf", "1"), f"{path} nf") > 1
        handle.write("* CARDS\n")
        for card_name, (kind, shape, path) in sorted(used.items()):
            try:
                handle.write(cards.card_text(definitions[kind], shape, f"{path} ({kind})"))
            except cards.CardError as error:
                raise NetlistError(str(error)) from None
    partial.replace(out)
    nominal = sorted(kind for kind in kinds if cards.draws_in_cards(definitions[kind]))
    return SharedNetlist(str(out), title, section, seed, dict(sorted(counts.items())),
                         {name: kind for name, (kind, _, _) in sorted(used.items())},
                         nominal, resistors, multiplied, fingered)


def describe_shared(part, written):
    kinds = ", ".join(f"{count} {kind.removeprefix(DEVICE_PREFIX)}"
                      for kind, count in written.devices.items())
    lines = [f"{part} on shared models: {kinds}; {len(written.cards)} cards, "
             f"{written.multiplied} device lines with m above 1, {written.fingered} with nf "
             f"above 1, {written.resistors} state resistors, in {written.path}"]
    if written.nominal_kinds:
        lines.append(f"{part}: nominal only, because the kit varies them in their cards: "
                     + ", ".join(kind.removeprefix(DEVICE_PREFIX)
                                 for kind in written.nominal_kinds))
    return "\n".join(lines)


def macro_parts(path, macro, extraction):
    """The periphery (every array leaf cell an empty subcircuit) and the whole macro with
    every bitcell storing 0 on its BL side, as top-level instances of the macro's body."""
    subckts = parse(path)
    top = subckts.get(macro.lower())
    if top is None:
        raise NetlistError(f"{path}: no subcircuit {macro}")
    bitcell = max(extraction.column_cells, key=extraction.column_cells.get)
    low, high = stored_nodes(path, bitcell)
    store = {bitcell.lower(): [(low, GROUND), (high, SUPPLY)]}
    return subckts, top, frozenset(cell.lower() for cell in extraction.cells), store


FLIP_FLOP = "sky130_fd_bd_sram__openram_dff"
SENSE_AMP = "sky130_fd_bd_sram__openram_sense_amp"
CONTROL_PREFIX = "control_logic"


WRITE_DRIVER = "sky130_fd_bd_sram__openram_write_driver"
PRECHARGE = re.compile(r"precharge(_\d+)?$")  # one column's precharge, not its array


class BitError(NetlistError):
    pass


@dataclass(frozen=True)
class Bit:
    """One sense amplifier with what serves only its bit: the precharge of each column that
    its column mux reaches and the write driver on its own BL and BR nets."""
    sense_amp: str  # the sense amplifier's path, which names the bit
    pairs: tuple  # (BL net, BR net) of each column it reads
    members: tuple  # paths of its precharges and write driver


def bit_blocks(subckts, instances, empty=frozenset()):
    """Every sense amplifier's bit in the flat order. Each column belongs to one sense
    amplifier only: a column that two sense amplifiers reach, or a sense amplifier that
    reaches none, raises."""
    precharges = {name for name in subckts if PRECHARGE.match(name)}
    marked = frozenset({SENSE_AMP, WRITE_DRIVER} | precharges)
    amps, drivers, columns, devices = [], [], [], []
    for item in flat_devices(subckts, instances, empty, marked=marked):
        if item[0] == "device":
            devices.append(item[3])
        elif item[0] != "cell":
            continue
        elif item[2] == SENSE_AMP:
            amps.append((item[1], item[3]["bl"], item[3]["br"]))
        elif item[2] == WRITE_DRIVER:
            drivers.append((item[1], item[3]["bl"], item[3]["br"]))
        else:
            columns.append((item[1], item[3]["bl"], item[3]["br"]))
    nets = {net for _, bl, br in columns for net in (bl, br)}
    owner, bits = {}, []
    for path, bl, br in amps:
        pairs = reached_pairs(bl, br, devices, nets)
        if not pairs:
            raise BitError(f"sense amplifier {path} reaches no column")
        for pair in pairs:
            if pair in owner:
                raise BitError(f"column {pair[0]} is read by both {owner[pair]} and {path}")
            owner[pair] = path
        members = [column for column, *pair in columns if tuple(pair) in pairs]
        members += [driver for driver, *pair in drivers if tuple(pair) == (bl, br)]
        bits.append(Bit(path, tuple(sorted(pairs)), tuple(members)))
    return bits


def reached_pairs(bl, br, devices, nets):
    """The bitline pairs in nets that a sense amplifier on bl and br reads: its own nets where
    they are bitlines, else each pair that one gate joins to them through a pass device a
    side (the column mux)."""
    if bl in nets and br in nets:
        return {(bl, br)}
    sides = ({}, {})
    for drain, gate, source, _ in devices:
        for side, net in zip(sides, (bl, br)):
            for end, other in ((drain, source), (source, drain)):
                if end == net and other in nets:
                    side.setdefault(gate, set()).add(other)
    pairs = set()
    for gate in set(sides[0]) & set(sides[1]):
        if len(sides[0][gate]) != 1 or len(sides[1][gate]) != 1:
            raise BitError(f"gate {gate} joins a sense amplifier to bitlines "
                           f"{sorted(sides[0][gate] | sides[1][gate])}, not one a side")
        pairs.add((next(iter(sides[0][gate])), next(iter(sides[1][gate]))))
    return pairs


def _group_net(path):
    return "vdd_" + path.replace(".", "_")


def supply_groups(subckts, instances, empty=frozenset(), bits=None):
    """The supplies that a deck reads on their own, as {path: net}: every control block, and
    every bit (named by its sense amplifier's path), whose sense amplifier, precharges and
    write driver share one net. bits, where given, are bit_blocks' own."""
    groups = {}

    def walk(instances, prefix):
        for instance in instances:
            if instance.cell not in subckts:
                continue
            path = f"{prefix}.{instance.name}" if prefix else instance.name
            if instance.cell.startswith(CONTROL_PREFIX):
                if SUPPLY not in subckts[instance.cell].ports:
                    raise NetlistError(f"{path}: {instance.cell} has no port {SUPPLY}")
                groups[path] = _group_net(path)
                continue
            walk(subckts[instance.cell].instances, path)

    walk(instances, "")
    if bits is None:
        bits = bit_blocks(subckts, instances, empty)
    groups.update((bit.sense_amp, _group_net(bit.sense_amp)) for bit in bits)
    return groups


def supply_rewire(subckts, instances, empty=frozenset(), bits=None):
    """Each supply group's members with their supply port moved onto the group's net, as
    flat_devices takes it. bits, where given, are bit_blocks' own."""
    if bits is None:
        bits = bit_blocks(subckts, instances, empty)
    rewire = {}
    for bit in bits:
        for path in (bit.sense_amp,) + bit.members:
            rewire[path] = {SUPPLY: _group_net(bit.sense_amp)}
    for path, net in supply_groups(subckts, instances, empty, bits).items():
        rewire.setdefault(path, {SUPPLY: net})
    return rewire


@dataclass
class Leaf:
    path: str
    cell: str
    ports: dict  # bitline port -> net


def leaves(subckts, instances, cells):
    """Every instance of the array's leaf cells in the flat netlist's order."""
    return [Leaf(item[1], item[2], {port: item[3][port] for port in BITLINE_PORTS})
            for item in flat_devices(subckts, instances, marked=frozenset(cells))
            if item[0] == "cell"]


def first_column(subckts, instances, cells):
    """The paths of the leaf cells on the first data column in the flat order: the column of
    the first bitcell, with every cell that meets one of its bitlines."""
    found = leaves(subckts, instances, cells)
    bitcell = Counter(leaf.cell for leaf in found).most_common(1)[0][0]
    first = next(leaf for leaf in found if leaf.cell == bitcell)
    nets = set(first.ports.values())
    return frozenset(leaf.path for leaf in found if nets & set(leaf.ports.values()))


def latch_pair(subckts, cell=SENSE_AMP):
    """The latch nodes of a cell as (BL side, BR side): the two nodes of its cross-coupled
    p-channel pair, each named by the bitline port that its pass device reaches."""
    subckt = subckts.get(cell)
    if subckt is None:
        raise NetlistError(f"no subcircuit {cell}")
    devices = [_device(instance, cell, "sky130A") for instance in subckt.instances]
    pfets = [device for device in devices if p_channel(device.model)]
    pair = set()
    for first in pfets:
        for second in pfets:
            if (first is not second and first.gate in (second.drain, second.source)
                    and second.gate in (first.drain, first.source)):
                pair |= {first.gate, second.gate}
    if len(pair) != 2:
        raise NetlistError(f"{cell}: no cross-coupled pair ({sorted(pair)})")
    sides = {}
    for device in devices:
        for end, other in ((device.drain, device.source), (device.source, device.drain)):
            if end in pair and other.lower() in ("bl", "br"):
                sides[other.lower()] = end
    if set(sides) != {"bl", "br"} or sides["bl"] == sides["br"]:
        raise NetlistError(f"{cell}: its latch nodes {sorted(pair)} do not reach BL and BR "
                           f"through one device each")
    return sides["bl"], sides["br"]


def pin_directions(path, macro):
    """The direction of each port of a subcircuit (i, o or b), from its *.PININFO lines."""
    directions, inside = {}, False
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == macro.lower()
        elif head == ".ends":
            inside = False
        elif inside and head == "*.pininfo":
            for word in words[1:]:
                name, _, direction = word.rpartition(":")
                if not name or direction.lower() not in ("i", "o", "b"):
                    raise NetlistError(f"{path}: cannot read the pin {word!r} of {macro}")
                directions[name.lower()] = direction.lower()
    ports = parse(path)[macro.lower()].ports
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"{path}: {macro} gives no direction for {', '.join(missing)}")
    return {port: directions[port] for port in ports}


def emptied_text(path, cells):
    """The netlist's text with the bodies of some subcircuits removed, their ports kept."""
    wanted = {cell.lower() for cell in cells}
    lines, skipping = [], None
    for _, line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] in wanted:
            skipping = words[1]
            lines.append(line)
            continue
        if skipping is not None:
            if words[0] == ".ends":
                lines.append(line)
                skipping = None
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def instance_line(instance):
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    words = [instance.name] + instance.nodes + [instance.cell]
    return " ".join(words + ([params] if params else []))
