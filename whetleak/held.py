import math
from dataclasses import dataclass

from . import standby

STARTS = standby.STARTS
STEERED_BOUNDS = (0.01, 0.02, 0.005)  # steered run against the combination: total, bit, V


class HeldError(RuntimeError):
    pass


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_run(path, circuit):
    """A standby run's result with every bit's supply group and latch nodes read back and
    every figure a finite number; anything else fails with the file's name."""
    try:
        result = standby.Result.load(path)
    except standby.StandbyError as error:
        raise HeldError(str(error)) from None
    for sense_amp, _ in circuit.bits:
        if sense_amp not in result.shares:
            raise HeldError(f"{path}: no supply group of the bit of {sense_amp}")
        if sense_amp not in result.latches:
            raise HeldError(f"{path}: the latch nodes of {sense_amp} were not read back")
    figures = [("supply", result.supply), ("rest", result.rest)]
    figures += [(f"share of {name}", value) for name, value in result.shares.items()]
    figures += [(f"bitline {net}", value) for net, value in result.bitlines.items()]
    try:
        figures += [(f"latch {name}", value) for name, (bl, br) in result.latches.items()
                    for value in (bl, br)]
    except (TypeError, ValueError):
        raise HeldError(f"{path}: a latch is not read back as two voltages") from None
    for name, value in figures:
        if not _finite(value):
            raise HeldError(f"{path}: {name} is {value!r}, not a number")
    return result


@dataclass(frozen=True)
class Bit:
    path: str  # the sense amplifier, which names the bit
    port: int
    ends: tuple  # (state reached, A) of each start, in the order of STARTS
    chosen: str  # the held state that draws more
    current: float  # A, its bit group's supply current
    lesser: str  # the other held state, or "" where both starts reached one state
    lesser_current: float  # A, or None
    source: str = ""  # the start whose run gave the chosen state's reading

    def steer(self):
        """The start of the steered run: where the starts reached two states, the start that
        reached the chosen one; where they reached one, that state's own start, or none for a
        state that is neither side."""
        return self.source if self.lesser else self.chosen

    def held(self, start):
        """Whether the start held, that is, ended in its own state."""
        return self.ends[STARTS.index(start)][0] == start


@dataclass(frozen=True)
class Held:
    """One point's figure: the rest of the periphery, the larger of its two readings, plus
    every bit in its held state that draws more."""
    bits: tuple
    rests: tuple  # A, each start's supply less its bit groups, in the order of STARTS
    bitlines: dict  # net -> V, each bit's nets from a run that ended in its chosen state
    groups: dict  # the other supply groups (control blocks) -> A, from the rest's run

    @property
    def latches(self):
        """Each sense amplifier's chosen state."""
        return {bit.path: bit.chosen for bit in self.bits}

    @property
    def rest(self):
        return max(self.rests)

    @property
    def supply(self):
        return self.rest + sum(bit.current for bit in self.bits)

    @property
    def lesser_supply(self):
        """The same rest with every bit in the held state that draws less, where it has one."""
        return self.rest + sum(bit.current if bit.lesser_current is None else bit.lesser_current
                               for bit in self.bits)

    def sides(self):
        """The start that steers every latch into its chosen state."""
        return {bit.path: bit.steer() for bit in self.bits}


def combine(starts, circuit, ports, vdd):
    """The held figure of one point from its runs of both starts ({start: Result}); ports
    gives each sense amplifier's port."""
    missing = [start for start in STARTS if start not in starts]
    if missing:
        raise HeldError(f"no run of the start {missing[0]}")
    ends = {start: starts[start].latch_states(vdd) for start in STARTS}
    rests = tuple(starts[start].supply - sum(starts[start].shares[path]
                                             for path, _ in circuit.bits) for start in STARTS)
    taken = STARTS[rests.index(max(rests))]
    bitlines = dict(starts[taken].bitlines)
    bits = []
    for path, pairs in circuit.bits:
        reached = {}  # state -> (A, start); a state both starts reached counts once
        for start in STARTS:
            state, current = ends[start][path], starts[start].shares[path]
            if state not in reached or current > reached[state][0]:
                reached[state] = (current, start)
        order = sorted(reached.items(), key=lambda item: item[1][0], reverse=True)
        chosen, (current, source) = order[0]
        lesser, lesser_current = (order[1][0], order[1][1][0]) if len(order) > 1 else ("", None)
        bits.append(Bit(path, ports[path], tuple((ends[start][path], starts[start].shares[path])
                                                 for start in STARTS),
                        chosen, current, lesser, lesser_current, source))
        for pair in pairs:
            for net in pair:
                bitlines[net] = starts[source].bitlines[net]
    paths = {path for path, _ in circuit.bits}
    groups = {path: value for path, value in starts[taken].shares.items() if path not in paths}
    return Held(tuple(bits), rests, bitlines, groups)


@dataclass(frozen=True)
class SteeredCheck:
    """A run steered into every chosen state against the combination."""
    total: float  # steered over combined supply, less 1
    bit: tuple  # (share off, sense amplifier path) of the worst bit
    bitline: tuple  # (V off, net) of the worst settled bitline
    latches: tuple  # sense amplifiers in another state than chosen
    bounds: tuple = STEERED_BOUNDS

    def misses(self):
        share, bit_share, volts = self.bounds
        found = []
        if abs(self.total) > share:
            found.append(f"total {self.total * 100:+.3f}% from the combined figure")
        if abs(self.bit[0]) > bit_share:
            found.append(f"bit {self.bit[1]} {self.bit[0] * 100:+.3f}% from its held state")
        if abs(self.bitline[0]) > volts:
            found.append(f"{self.bitline[1]} {self.bitline[0] * 1e3:+.3f} mV from the combination")
        if self.latches:
            found.append(f"{len(self.latches)} sense amplifiers in another state, first "
                         f"{self.latches[0]}")
        return found


def _worst(pairs):
    return max(pairs, key=lambda pair: (abs(pair[0]), pair[1]))


def steered_check(held, steered, vdd, bounds=STEERED_BOUNDS):
    total = steered.supply / held.supply - 1
    bit = _worst([(steered.shares[item.path] / item.current - 1, item.path)
                  for item in held.bits])
    bitline = _worst([(steered.bitlines[net] - held.bitlines[net], net)
                      for net in sorted(held.bitlines)])
    states = steered.latch_states(vdd)
    latches = tuple(sorted(path for path, state in held.latches.items()
                           if states.get(path) != state))
    return SteeredCheck(total, bit, bitline, latches, bounds)


def rerun_changes(first, rerun, vdd):
    """The sense amplifiers whose state a rerun changed."""
    ours, theirs = first.latch_states(vdd), rerun.latch_states(vdd)
    return sorted(path for path in set(ours) | set(theirs) if ours.get(path) != theirs.get(path))


@dataclass(frozen=True)
class PortShare:
    """Over the bits of one port and the points or samples given: how often each start held,
    and the mean bit current in each state reached."""
    port: int
    bits: int
    held: dict  # start -> bits whose start held
    means: dict  # state -> (mean A, readings)


def port_shares(helds):
    """Per port, over several combinations of one point (its samples)."""
    found = {}
    for held in helds:
        for bit in held.bits:
            entry = found.setdefault(bit.port, {"bits": 0, "held": dict.fromkeys(STARTS, 0),
                                                "states": {}})
            entry["bits"] += 1
            for start in STARTS:
                entry["held"][start] += bit.held(start)
            for state, current in {bit.chosen: bit.current, bit.lesser: bit.lesser_current}.items():
                if state:
                    entry["states"].setdefault(state, []).append(current)
    return [PortShare(port, entry["bits"], entry["held"],
                      {state: (sum(values) / len(values), len(values))
                       for state, values in sorted(entry["states"].items())})
            for port, entry in sorted(found.items())]


# FIGURES
@dataclass
class Leakage:
    """One point's figure, nominal or of one macro sample: the held combination plus the leaf
    cells, with the steered run where one was made."""
    state: str
    pattern: str
    temp: float
    held: Held
    cells_mean: float  # A
    cells_error: float
    cells_nominal: float
    tables_at_vdd: float  # A, every table at VDD
    tables_settled: float  # A, every table at its settled voltage in the chosen states
    vdd: float
    run: object = None  # the steered standby.Result

    @property
    def total(self):
        return (self.held.supply + self.cells_mean) * self.vdd

    @property
    def nominal_total(self):
        return (self.held.supply + self.cells_nominal) * self.vdd

    @property
    def lesser_total(self):
        return (self.held.lesser_supply + self.cells_mean) * self.vdd


def _pick(choose, leakages):
    if not leakages:
        raise HeldError("no leakage figures to pick from")
    return choose(leakages, key=lambda leakage: leakage.total)


def largest(leakages):
    return _pick(max, leakages)


def least(leakages):
    return _pick(min, leakages)
