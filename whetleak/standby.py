import hashlib
import json
import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import cards, config, netlist, spice, sweep
from .steps import name_tag

# TRANSIENT
EDGE = 1e-9  # the clock's one rising edge
RISE = 1e-10
RELEASE = 1e-6  # the precharged start ends here
STEPS = 200  # the largest time step is the transient's length over this count
STOP_AT_25 = 0.03  # s; ten times shorter for every 40 C hotter
SETTLE_BAND = 0.01  # the supply current within 1% of its settled value
SETTLED_SHARE = 0.5  # a run must settle within this share of its transient
REFINE_BOUNDS = (0.01, 0.005)  # operating point against the transient's end, share and V
LEVEL_MARGIN = 0.1  # a level reads high above 90% of VDD and low below 10%
LATCH_MARGIN = 0.1  # a sense amplifier's latch nodes closer than 10% of VDD decide no state
BOTH_HIGH = "both high"  # a latch cut off from its bitlines, both nodes above 90% of VDD
STARTS = ("BL low", "BR low")  # a latch started with that side's bitlines and node at VDD/2
STEERED = "steered"  # every latch started into its chosen state
BETWEEN = "between"  # a latch settled inside the margin in a run made longer
L1_FIRST_STEP = 1e-8  # s, the first step of the rerun with a tighter truncation error
L1_TRTOL = 0.7  # a tenth of ngspice's default truncation error factor
LONGER = 4  # a run that had not settled, or left a latch undecided, runs again this much longer

SELECT = "csb"
WRITE = "web"
CLOCK = "clk"
DESELECTED = "deselected"


class StandbyError(RuntimeError):
    pass


class Unsettled(StandbyError):
    """A run whose supply still moved late in its transient, or that left a latch undecided."""


def stop_time(temp):
    return STOP_AT_25 * 10 ** ((25 - temp) / 40)


def _port(name):
    match = re.search(r"(\d+)$", name)
    if not match:
        raise StandbyError(f"input {name} names no port")
    return int(match[1])


def leakage_states(directions):
    """The leakage states as {state: {select input: level}}: every port deselected, then each
    port selected alone."""
    selects = sorted((port for port, direction in directions.items()
                      if direction == "i" and port.startswith(SELECT)), key=_port)
    if not selects:
        raise StandbyError("the macro has no select input")
    states = {DESELECTED: {select: 1 for select in selects}}
    for select in selects:
        states[f"port {_port(select)} selected"] = {other: int(other != select)
                                                    for other in selects}
    return states


# CIRCUIT
@dataclass(frozen=True)
class Control:
    port: int
    select: str
    p_en_bar: str
    wl_en: str
    replica: str  # the replica bitline that the control block reads


@dataclass(frozen=True)
class Circuit:
    """What a standby deck of one macro drives, holds and reads back."""
    macro: str
    vdd: float
    directions: tuple  # (port, direction)
    supply: str  # the supply port
    ground: str
    groups: tuple  # (path, net) of the supplies read on their own
    held: tuple  # nets held at VDD until the release: the bitlines with tables
    latches: tuple  # (sense amplifier path, BL-side node, BR-side node)
    flip_flops: tuple  # (output, input)
    controls: tuple  # Control per port
    saved: tuple  # nodes kept in the transient and set from its end
    column_nodes: tuple = ()  # the nodes of the column runs' real cells, kept in those runs
    bits: tuple = ()  # (sense amplifier path, its pairs) of each bit read on its own supply

    @property
    def pairs(self):
        """(BL net, BR net) of every bitline pair a sense amplifier can read, sorted."""
        return tuple(sorted(pair for _, pairs in self.bits for pair in pairs))

    def latch_nodes(self):
        return [f"{path}.{node}" for path, bl_side, br_side in self.latches
                for node in (bl_side, br_side)]


def circuit_for(path, macro, extraction, vdd, nets):
    """The standby circuit of a macro whose periphery holds the bitline nets in nets."""
    subckts = netlist.parse(path)
    top = subckts.get(macro.lower())
    if top is None:
        raise StandbyError(f"{path}: no subcircuit {macro}")
    directions = netlist.pin_directions(path, macro)
    supplies = [port for port, kind in directions.items()
                if kind == "b" and port.startswith(("vcc", "vdd"))]
    grounds = [port for port, kind in directions.items()
               if kind == "b" and port.startswith(("vss", "gnd"))]
    if len(supplies) != 1 or len(grounds) != 1:
        raise StandbyError(f"{macro}: supplies {supplies} and grounds {grounds}, not one each")
    empty = frozenset(cell.lower() for cell in extraction.cells)
    try:
        blocks = netlist.bit_blocks(subckts, top.instances, empty)
    except netlist.NetlistError as error:
        raise StandbyError(f"{macro}: {error}") from None
    groups = netlist.supply_groups(subckts, top.instances, empty, blocks)
    rewire = netlist.supply_rewire(subckts, top.instances, empty, blocks)
    bl_side, br_side = netlist.latch_pair(subckts)
    latches, flip_flops, saved = [], [], set()
    marked = frozenset({netlist.SENSE_AMP, netlist.FLIP_FLOP})
    for item in netlist.flat_devices(subckts, top.instances, empty, rewire=rewire,
                                     marked=marked):
        if item[0] == "device":
            saved.update(node for node in item[3] if node != "0")
        elif item[2] == netlist.SENSE_AMP:
            latches.append((item[1], bl_side, br_side))
        else:
            flip_flops.append((item[3]["q"], item[3]["d"]))
    unknown = [d for _, d in flip_flops if d not in directions]
    if unknown:
        raise StandbyError(f"{macro}: flip-flop inputs {unknown[:3]} are not inputs of the macro")
    controls = []
    for instance in top.instances:
        if instance.cell.startswith(netlist.CONTROL_PREFIX):
            ports = dict(zip(subckts[instance.cell].ports, instance.nodes))
            controls.append(Control(_port(ports["csb"]), ports["csb"], ports["p_en_bar"],
                                    ports["wl_en"], ports["rbl_bl"]))
    if not controls:
        raise StandbyError(f"{macro}: no control block")
    missing = sorted(set(nets) - saved)
    if missing:
        raise StandbyError(f"{macro}: bitlines {missing[:3]} meet no device of the periphery")
    # The refining operating point starts from every node that the transient ends on. Without
    # the real column's own nodes it took 45 Newton iterations against 9, each about 2 s,
    # because ngspice scans every node of the circuit for each nodeset in every iteration.
    bits = tuple((bit.sense_amp, tuple(pair for pair in bit.pairs if set(pair) <= set(nets)))
                 for bit in blocks)
    if any(not pairs for _, pairs in bits):
        raise StandbyError(f"{macro}: a sense amplifier reads no bitline pair of the deck")
    kept = netlist.first_column(subckts, top.instances, extraction.cells)
    column_nodes = {node for item in netlist.flat_devices(subckts, top.instances, empty,
                                                          keep=kept)
                    if item[0] == "device" for node in item[3]} - saved - {"0"}
    return Circuit(macro, vdd, tuple(directions.items()), supplies[0], grounds[0],
                   tuple(sorted(groups.items())), tuple(nets), tuple(latches),
                   tuple(flip_flops), tuple(sorted(controls, key=lambda c: c.port)),
                   tuple(sorted(saved)), tuple(sorted(column_nodes)),
                   bits)


def latch_reading(bl, br, vdd, margin=LATCH_MARGIN):
    """A sense amplifier latch's state from its two nodes: both high where it is cut off
    from its bitlines, else the side that is low, or None where the nodes lie closer than
    the margin and the latch decides nothing."""
    high = (1 - LEVEL_MARGIN) * vdd
    if bl > high and br > high:
        return BOTH_HIGH
    if abs(bl - br) < margin * vdd:
        return None
    return "BL low" if bl < br else "BR low"


def start_nets(circuit, sides):
    """The nets that start from VDD/2 where each sense amplifier in sides ({path: side}) is
    started with that side low: that side's bitline of every column it reads and its own latch
    node on that side. A latch whose side is neither start (both high) starts from VDD."""
    nodes = {path: (bl_side, br_side) for path, bl_side, br_side in circuit.latches}
    nets = []
    for path, pairs in circuit.bits:
        side = sides.get(path)
        if side not in STARTS:
            continue
        k = STARTS.index(side)
        nets += [pair[k] for pair in pairs] + [f"{path}.{nodes[path][k]}"]
    return tuple(nets)


def saved_nodes(circuit, split, part=""):
    """The nodes a run keeps; the split supply nets exist only where the supplies are split,
    and the real column's nodes only in the column runs."""
    own = set() if split else {net for _, net in circuit.groups}
    column = list(circuit.column_nodes) if part == "column" else []
    return [node for node in circuit.saved if node not in own] + column


def watched(circuit, state_levels):
    """The nodes whose settled value the refining operating point must keep: the bitlines, the
    sense amplifiers' latch nodes and every read-back node."""
    return (list(circuit.held) + circuit.latch_nodes() + list(expected(circuit, state_levels))
            + [node for control in circuit.controls for node in (control.replica,
                                                                  control.p_en_bar)])


def input_levels(circuit, state_levels):
    """The static level of every input in a state: the selects as the state gives them, the
    write enables high (no write), the clock high after its edge, the rest low."""
    levels = {}
    for port, direction in circuit.directions:
        if direction != "i":
            continue
        if port.startswith(SELECT):
            if port not in state_levels:
                raise StandbyError(f"the state sets no level for {port}")
            levels[port] = state_levels[port]
        else:
            levels[port] = int(port.startswith((WRITE, CLOCK)))
    return levels


def expected(circuit, state_levels):
    """The level each read-back node must hold in a state: every flip-flop its input, each
    port's wl_en low with the clock high, and p_en_bar high in a deselected port. In a
    selected port p_en_bar follows the replica bitline, so it is only read back."""
    levels = input_levels(circuit, state_levels)
    wanted = {q: levels[d] for q, d in circuit.flip_flops}
    for control in circuit.controls:
        if levels[control.select] == 1:
            wanted[control.p_en_bar] = 1
        wanted[control.wl_en] = 0
    return wanted


# DECK
def supply_lines(circuit, split):
    """The supply and ground sources. Where the supplies are split, one node feeds the rest of
    the periphery through vrest and each group through its own vshare, all 0 V sources."""
    vdd = circuit.vdd
    if not split:
        return [f"vsupply {circuit.supply} 0 {vdd:g}", f"vground {circuit.ground} 0 0"]
    return ([f"vsupply top 0 {vdd:g}", f"vrest top {circuit.supply} 0",
             f"vground {circuit.ground} 0 0"]
            + [f"vshare{k} top {net} 0" for k, (_, net) in enumerate(circuit.groups)])


def deck(circuit, netlist_path, models, part, state, state_levels, pattern, temp, tables="",
         kind="settling", steps=STEPS, nodesets=(), extra="", split=True, steer=("", ()),
         first_step=None, length=1):
    """A standby deck. steer is (name, nets): the bitlines and latch nodes in nets start from
    VDD/2 rather than VDD, so that each latch settles on that side where that state holds.
    first_step, where given, is the transient's first time step; length stretches the
    transient (and its largest step) by that factor. Where the supplies are split,
    the supply feeds the rest of the periphery through its own 0 V source, so that the rest
    and every group are read on their own."""
    vdd = circuit.vdd
    groups = circuit.groups if split else ()
    supplies = supply_lines(circuit, split)
    # A static input is tied to its rail through 1 Ohm. As a voltage source its branch current,
    # attoamperes into gates, never met abstol and stopped transients on a time step too small.
    inputs = []
    for k, (port, level) in enumerate(input_levels(circuit, state_levels).items()):
        if port.startswith(CLOCK) and kind == "settling":
            inputs.append(f"vin{k} {port} 0 pwl(0 0 {EDGE:g} 0 {EDGE + RISE:g} {vdd:g})")
        else:
            inputs.append(f"rin{k} {port} {circuit.supply if level else 0} 1")
    steered = set(steer[1])
    unknown = steered - set(circuit.held) - set(circuit.latch_nodes())
    if unknown:
        raise StandbyError(f"steered nets {sorted(unknown)[:3]} are neither bitlines nor latch "
                           f"nodes of the deck")
    holds = [f"shold{k} {net} {'steer' if net in steered else circuit.supply} hold 0 precharged"
             for k, net in enumerate(list(circuit.held) + circuit.latch_nodes())]
    if steered:
        holds.append(f"vsteer steer 0 {vdd / 2:g}")
    saved = ["i(vsupply)"] + (["i(vrest)"] if split else [])
    saved += [f"i(vshare{k})" for k in range(len(groups))]
    saved += [f"v({node})" for node in saved_nodes(circuit, split, part)]
    saved_lines = [".save " + " ".join(saved[k:k + 40]) for k in range(0, len(saved), 40)]
    if kind == "settling":
        stop = length * stop_time(temp)
        # ngspice's first step is min(tstop / 100, tstep) / 10 (dctran.c).
        tstep = 10 * first_step if first_step else stop / steps
        analysis = f"tran {tstep:g} {stop:g} 0 {stop / steps:g}"
        hold = f"pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 1e-9:g} 0)"
        solver = "noopiter"  # gmin stepping first, as the periphery needs from its zero start
    elif kind == "refined":
        # Direct Newton from the transient's end; gmin stepping would leave the nodesets and
        # can land on another of the latches' states.
        analysis, hold, solver = "op", "0", ""
    else:
        raise StandbyError(f"no standby analysis {kind!r}")
    # The trapezoidal rule rang by 0.16 mA in the periphery's supply current through the
    # precharged hold, so the periphery takes Gear's. The whole macro under Gear stopped on a
    # time step too small just after the clock edge, so it keeps the trapezoidal rule and gives
    # no precharged figure that the checks use.
    method = "trap" if part == "whole" else "gear"
    settings = [f".nodeset v({node})={value:.9g}" for node, value in nodesets]
    return spice.render("periphery.sp", macro=circuit.macro, part=part, state=state,
                        pattern=pattern + (f", {steer[0]}" if steer[0] else ""), temp=temp,
                        kind=kind, models=models,
                        gmin=f"{config.GMIN:g}", method=method, solver=solver,
                        netlist=netlist_path,
                        supplies="\n".join(supplies), inputs="\n".join(inputs),
                        tables=tables, hold=hold, half=vdd / 2, holds="\n".join(holds),
                        extra="\n".join([extra] + settings), saved="\n".join(saved_lines),
                        analysis=analysis, raw=f"{kind}.raw")


# RAW FILES
def _column(names, values, name):
    try:
        return values[:, names.index(name)]
    except ValueError:
        raise StandbyError(f"the run saved no {name}") from None


def settle_time(times, values, band, start=RELEASE):
    """The time after start from which values stay within band of their last value, with
    the crossing interpolated."""
    after = times >= start
    times, values = times[after], values[after]
    outside = np.abs(values - values[-1]) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(times) - 1:
        return float(times[-1] - start)
    target = values[-1] + np.sign(values[last] - values[-1]) * band
    share = (values[last] - target) / (values[last] - values[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


# RUNS
@dataclass
class Result:
    part: str
    state: str
    pattern: str
    temp: float
    steps: int
    supply: float  # A, settled, from the refining operating point
    supply_end: float  # A, at the transient's end
    precharged: float  # A, just before the release
    settle: float  # s after the release
    stop: float  # s, the transient's length
    shares: dict  # group path -> A
    bitlines: dict  # net -> V settled
    bitline_settle: dict  # net -> s after the release, within 1% of its own swing
    latches: dict  # sense amplifier path -> [V BL side, V BR side]
    readback: dict  # node -> V
    seconds: float
    key: str = ""
    steer: str = ""  # the start of the latches: a side of STARTS, STEERED, or none
    rest: float = None  # A, settled, through the rest of the periphery's own source
    first_step: float = None  # s, where the run set its first step
    length: int = 1  # the transient's length over the temperature's own

    def latch_states(self, vdd):
        """Each latch's state. A latch that decides none raises, except in a run made longer,
        whose transient settled and whose operating point kept every latch node: there it
        reads between."""
        states = {}
        for path, (bl, br) in self.latches.items():
            states[path] = latch_reading(bl, br, vdd)
            if states[path] is None and self.length > 1:
                states[path] = BETWEEN
            elif states[path] is None:
                raise Unsettled(f"void, sense amplifier {path} decides no state: "
                                   f"{bl:.4f} V against {br:.4f} V")
        return states

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, ValueError, TypeError) as error:
            raise StandbyError(f"cannot read standby run {path}: {error}") from None


def key_of(text, netlist_path):
    """The deck's text, the content of every model file it reads and of the netlist it
    includes."""
    # The netlist counts by its content alone, so that a copy of the checkout with its build/
    # (as signoff makes for each fault) finds the runs made here.
    text = text.replace(f'.include "{netlist_path}"', '.include "NETLIST"')
    try:
        digest = hashlib.sha256(cards.keyed(text).encode())
    except cards.CardError as error:
        raise StandbyError(str(error)) from None
    try:
        digest.update(Path(netlist_path).read_bytes())
    except OSError as error:
        raise StandbyError(f"cannot read netlist {netlist_path}: {error.strerror}") from None
    return digest.hexdigest()


def end_point(circuit, split, part, names, values, folder):
    """Every kept node's voltage at the transient's end, which the refining run starts from."""
    wanted = saved_nodes(circuit, split, part)
    nodes = [node for node in wanted if f"v({node})" in names]
    if len(nodes) != len(wanted):
        raise StandbyError(f"{folder}: the transient saved {len(nodes)} of {len(wanted)} nodes")
    return {node: float(values[-1, names.index(f"v({node})")]) for node in nodes}


def state_misses(circuit, state_levels, values):
    """Read-back nodes that do not hold their state's level, as text."""
    misses = []
    for node, level in expected(circuit, state_levels).items():
        volts = values[node]
        good = (volts > (1 - LEVEL_MARGIN) * circuit.vdd if level
                else volts < LEVEL_MARGIN * circuit.vdd)
        if not good:
            misses.append(f"{node} at {volts:.3f} V, not {'high' if level else 'low'}")
    return misses


def void(folder, circuit, state, state_levels, values):
    misses = state_misses(circuit, state_levels, values)
    if misses:
        raise StandbyError(f"{folder}: void, the state read back is not {state}: "
                           + "; ".join(misses[:5]))


def refine_misses(end, refined, supply_end, supply):
    share, volts = REFINE_BOUNDS
    misses = []
    if abs(supply - supply_end) > share * abs(supply_end):
        misses.append(f"supply {supply:.6g} A against {supply_end:.6g} A at the transient's end")
    for node, value in refined.items():
        if abs(value - end[node]) > volts:
            misses.append(f"{node} {value:.4f} V against {end[node]:.4f} V")
    return misses


def run(task):
    """One standby run: the settling transient, then, where it refines, the operating point
    from its end."""
    (circuit, netlist_path, models, part, state, state_levels, pattern, temp, tables, steps,
     folder, output, extra, split, refine, steer, *more) = task
    first_step = more[0] if more else None
    length = more[1] if len(more) > 1 else 1
    text = deck(circuit, netlist_path, models, part, state, state_levels, pattern, temp, tables,
                steps=steps, extra=extra, split=split, steer=steer, first_step=first_step,
                length=length)
    key = key_of(text, netlist_path)
    if output.exists():
        try:
            stored = Result.load(output)
            if stored.key == key:
                return stored
        except StandbyError:
            pass
    start = time.monotonic()
    folder = Path(folder)
    spice.output(text, folder)
    names, values = spice.read_raw(folder / "settling.raw")
    times = _column(names, values, "time")
    stop = length * stop_time(temp)
    if abs(times[-1] - stop) > 1e-5 * stop:  # printed to six digits
        raise StandbyError(f"{folder}: the transient ended at {times[-1]:.6g} s, not at "
                           f"{stop:.6g} s")
    supply_wave = -_column(names, values, "i(vsupply)")
    end = end_point(circuit, split, part, names, values, folder)
    void(folder, circuit, state, state_levels, end)
    before = np.nonzero(times <= RELEASE)[0]
    if not len(before):
        raise StandbyError(f"{folder}: no time point before the release")
    release = before[-1]
    precharged = float(supply_wave[release])
    settle = settle_time(times, supply_wave, SETTLE_BAND * abs(supply_wave[-1]))
    (folder / "settling.raw").unlink()
    bitline_settle = {}
    for net in circuit.held:
        wave = _column(names, values, f"v({net})")
        swing = abs(wave[release] - wave[-1])
        bitline_settle[net] = settle_time(times, wave, SETTLE_BAND * swing) if swing > 1e-3 else 0.0

    if refine:
        refined_text = deck(circuit, netlist_path, models, part, state, state_levels, pattern,
                            temp, tables, kind="refined", nodesets=sorted(end.items()),
                            extra=extra, split=split, steer=steer, length=length)
        spice.output(refined_text, folder, "refined.sp")
        names, values = spice.read_raw(folder / "refined.raw")
    point = dict(zip(names, values[-1]))
    refined = {node: float(point[f"v({node})"]) for node in end}
    supply = -float(point["i(vsupply)"])
    if refine:
        void(folder, circuit, state, state_levels, refined)
    if settle > SETTLED_SHARE * (stop - RELEASE):
        raise Unsettled(f"{folder}: the supply current is still moving {settle:.3g} s after "
                           f"the release of a {stop:.3g} s transient")
    misses = refine_misses(end, {node: refined[node] for node in watched(circuit, state_levels)},
                           float(supply_wave[-1]), supply)
    if misses:
        raise StandbyError(f"{folder}: the operating point left the transient's end: "
                           + "; ".join(misses[:5]))
    groups = circuit.groups if split else ()
    shares = {path: float(point[f"i(vshare{k})"]) for k, (path, _) in enumerate(groups)}
    rest = float(point["i(vrest)"]) if split else None
    readback = {node: refined[node] for node in expected(circuit, state_levels)}
    readback.update({node: refined[node] for control in circuit.controls
                     for node in (control.replica, control.p_en_bar)})
    result = Result(part, state, pattern, temp, steps, supply, float(supply_wave[-1]),
                    precharged, settle, stop, shares,
                    {net: refined[net] for net in circuit.held}, bitline_settle,
                    {path: [refined[f"{path}.{bl}"], refined[f"{path}.{br}"]]
                     for path, bl, br in circuit.latches},
                    readback, time.monotonic() - start, key, steer[0], rest, first_step, length)
    try:
        result.latch_states(circuit.vdd)
    except StandbyError as error:
        raise type(error)(f"{folder}: {error}") from None
    result.save(output)
    return result


def run_folder(macro, corner, name):
    return config.BUILD / "run" / macro / corner.name / name


def result_path(macro, corner, name):
    return config.BUILD / "macro" / macro / corner.name / f"{name}.json"


def run_name(part, state, pattern, temp, steps=STEPS, steer="", rerun=False, length=1):
    words = [part, state, pattern, sweep.Layout.temp_tag(temp)]
    if steps != STEPS:
        words.append(f"steps{steps}")
    if steer:
        words.append(steer)
    if rerun:
        words.append("l1 rerun")
    if length != 1:
        words.append(f"length {length}")
    return "_".join(name_tag(word) for word in words)
