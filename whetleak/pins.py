import json
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import column, config, macro, spice, standby, sweep
from .steps import pins_path, shared_netlist
from .text import table

# TRANSIENT
TEMPS = config.CHECK_TEMPS  # the temperatures of the macro step, and so of its Liberty
RAMP = 1e-10  # each edge
LEAD = 1e-10  # quiet time in a window before its edge
WINDOW = 2e-9  # one edge and its settling
# The clocks pulse once before the windows, so that every flip-flop takes its input's base
# level. From the operating point with the clocks low, the address flip-flops held 1.
CLOCK_IN = 1e-9
CLOCK_HIGH = 2e-9
FIRST_WINDOW = 5e-9
STEP = 1e-11
LARGEST_STEP = 2e-10
ABSTOL = 1e-15  # A, far below the tens of microamperes of an edge
# ngspice's own reltol, not the standby decks' 1e-4. Against 1e-4 it moved din0[0] by 0.02%
# and took its lone run from 43 s to 26 s.
RELTOL = 1e-3
CHARGE_SCALE = 1e-15  # F, so that an integrator's volts are femtocoulombs
CHARGE_LEAK = 1e15  # Ohm, the integrators' path to ground for the operating point
RAW = "pins.raw"
TABLE_PATTERN = macro.CHECK_PATTERN  # the stored data behind the bitline tables

# CHECKS
# Rise and fall of a flip-flop input differ by about 1%, and its charge still creeps 2 ns after
# the edge as a node behind its gates settles in subthreshold. The clocks agree within 0.02%.
RISE_FALL_BOUND = 0.02  # over the mean of rise and fall
ALONE_BOUND = 0.01  # the windows' run against the lone pin's
ALONE_PIN = "din0[0]"
SWING_SHARE = 0.99  # of VDD, the least swing of an edge

RISE = "rise"
FALL = "fall"


class PinError(RuntimeError):
    pass


@dataclass
class Pin:
    name: str
    charge_rise_c: float  # into the pin
    charge_fall_c: float
    swing_rise_v: float
    swing_fall_v: float
    direction: str = "input"

    @property
    def rise_pf(self):
        return abs(self.charge_rise_c / self.swing_rise_v) * 1e12

    @property
    def fall_pf(self):
        return abs(self.charge_fall_c / self.swing_fall_v) * 1e12

    def figures(self):
        return {"direction": self.direction, "charge_rise_c": self.charge_rise_c,
                "charge_fall_c": self.charge_fall_c, "swing_rise_v": self.swing_rise_v,
                "swing_fall_v": self.swing_fall_v, "rise_pf": self.rise_pf,
                "fall_pf": self.fall_pf}


# PLAN
def input_pins(directions):
    return [port for port, direction in directions.items() if direction == "i"]


def base_level(pin):
    """The deselected standby state: selects and write enables high, the rest low."""
    return int(pin.startswith((standby.SELECT, standby.WRITE)))


def schedule(pins):
    """The pins in the order of their windows: the port list's, the clocks last."""
    return ([pin for pin in pins if not pin.startswith(standby.CLOCK)]
            + [pin for pin in pins if pin.startswith(standby.CLOCK)])


def windows(order):
    """Each pin's two edges as {pin: [(edge, start, end)]}: it leaves its base level in the
    first window and returns in the second."""
    found = {}
    for n, pin in enumerate(order):
        if pin in found:
            raise PinError(f"pin {pin} is scheduled twice")
        edges = (FALL, RISE) if base_level(pin) else (RISE, FALL)
        found[pin] = [(edge, window_start(2 * n + k), window_start(2 * n + k + 1))
                      for k, edge in enumerate(edges)]
    return found


def window_start(index):
    return FIRST_WINDOW + index * WINDOW


def waveform(pin, edges, vdd):
    points = [(0.0, base_level(pin) * vdd)]
    if pin.startswith(standby.CLOCK):
        points += [(CLOCK_IN, 0.0), (CLOCK_IN + RAMP, vdd), (CLOCK_IN + CLOCK_HIGH, vdd),
                   (CLOCK_IN + CLOCK_HIGH + RAMP, 0.0)]
    for edge, start, _ in edges:
        before, after = (0.0, vdd) if edge == RISE else (vdd, 0.0)
        points += [(start + LEAD, before), (start + LEAD + RAMP, after)]
    return "pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"


# DECK
@dataclass(frozen=True)
class Bench:
    """What both decks of one macro share."""
    macro: str
    corner: config.Corner
    netlist: Path
    models: str
    circuit: standby.Circuit
    tables: str
    pins: tuple  # the input pins in the port list's order
    role_seconds: float
    temp: float = TEMPS[0]


def bench_for(extraction, corner, folder, temp):
    netlist_path = shared_netlist(extraction.macro, corner, "periphery")
    if not netlist_path.exists():
        raise PinError(f"no {netlist_path}: run `whetleak extract`")
    if temp not in corner.temps:
        raise PinError(f"corner {corner.name} has no run at {temp:g} C")
    path = extraction.netlist
    array = macro.array_for(path, extraction.macro, extraction,
                            macro.periphery_nodes(netlist_path))
    circuit = standby.circuit_for(path, extraction.macro, extraction, corner.vdd, array.nets)
    layout, curves, role_seconds = macro.role_curves(extraction, corner, folder)
    tables = macro.tables_text(array, curves, TABLE_PATTERN, layout.temps.index(temp),
                               layout.volts)[0]
    return Bench(extraction.macro, corner, netlist_path,
                 sweep.library_models(column.nominal_section(corner)), circuit, tables,
                 tuple(input_pins(dict(circuit.directions))), role_seconds, temp)


def deck(bench, order, what):
    """A deck whose pins in order take their windows one after another; every other input
    stays at its base level through the windows."""
    vdd = bench.corner.vdd
    circuit = bench.circuit
    timed = windows(order)
    # Each supply group's net joins the supply through its own 0 V source, fed from one node as
    # in the standby decks. With the 66 groups each fed from the supply net itself, the deck at
    # 25 C stopped at its first time point (design review V6).
    supplies = standby.supply_lines(circuit, True)
    inputs, charges, saved = [], [], []
    for k, pin in enumerate(bench.pins):
        if pin in timed or pin.startswith(standby.CLOCK):
            inputs.append(f"vpin{k} {pin} 0 {waveform(pin, timed.get(pin, []), vdd)}")
        else:
            inputs.append(f"vpin{k} {pin} 0 {base_level(pin) * vdd:g}")
        charges += [f"fcharge{k} 0 charge{k} vpin{k} -1",
                    f"ccharge{k} charge{k} 0 {CHARGE_SCALE:g}",
                    f"rcharge{k} charge{k} 0 {CHARGE_LEAK:g}"]
        saved += [f"v({pin})", f"v(charge{k})"]
    saved += [f"v({output})" for output, _ in circuit.flip_flops]
    saved_lines = [".save " + " ".join(saved[k:k + 20]) for k in range(0, len(saved), 20)]
    levels = [(net, vdd) for net in list(circuit.held) + circuit.latch_nodes()]
    text = spice.render("pin_capacitance.sp", macro=bench.macro, corner=bench.corner.name,
                        what=what, temp=bench.temp, models=bench.models, gmin=f"{config.GMIN:g}",
                        abstol=f"{ABSTOL:g}", reltol=f"{RELTOL:g}", netlist=bench.netlist,
                        supplies="\n".join(supplies), inputs="\n".join(inputs),
                        charges="\n".join(charges), tables=bench.tables,
                        nodesets="\n".join(f".nodeset v({node})={value:g}"
                                           for node, value in levels),
                        saved="\n".join(saved_lines), step=STEP, stop=stop_time(order),
                        largest=LARGEST_STEP, raw=RAW)
    return text, timed


def stop_time(order):
    return window_start(2 * len(order))


# FIGURES
def _times(names, values):
    if "time" not in names:
        raise PinError("the run saved no time")
    return _column(names, values, "time", "")


def _column(names, values, vector, pin):
    if vector not in names:
        raise PinError(f"pin {pin}: the run saved no {vector}")
    found = values[:, names.index(vector)]
    if not np.all(np.isfinite(found)):
        raise PinError(f"pin {pin}: {vector} is not finite")
    return found


def read_pins(names, values, timed, pins):
    """Each timed pin's charge and swing in its two windows, in the windows' order. The
    charge of pin k is its integrator's v(charge<k>), k its place in pins."""
    times = _times(names, values)
    measured = []
    for pin, edges in timed.items():
        if pin not in pins:
            raise PinError(f"pin {pin} has no source in the deck")
        charge = _column(names, values, f"v(charge{pins.index(pin)})", pin) * CHARGE_SCALE
        volts = _column(names, values, f"v({pin})", pin)
        found = {}
        for edge, start, end in edges:
            if end > times[-1] * (1 + 1e-9):
                raise PinError(f"pin {pin}: the run ended at {times[-1]:.6g} s, before its "
                               f"{edge} window closed at {end:.6g} s")
            found[edge] = [float(np.interp(end, times, wave) - np.interp(start, times, wave))
                           for wave in (charge, volts)]
        if sorted(found) != [FALL, RISE]:
            raise PinError(f"pin {pin}: windows {sorted(found)}, not one rise and one fall")
        measured.append(Pin(pin, found[RISE][0], found[FALL][0], found[RISE][1],
                            found[FALL][1]))
    return measured


def state_misses(names, values, circuit, at, vdd):
    """Flip-flops that do not hold their input's base level at time at, as text."""
    times = _times(names, values)
    misses = []
    for output, data in circuit.flip_flops:
        volts = float(np.interp(at, times, _column(names, values, f"v({output})", data)))
        level = base_level(data)
        good = (volts > (1 - standby.LEVEL_MARGIN) * vdd if level
                else volts < standby.LEVEL_MARGIN * vdd)
        if not good:
            misses.append(f"{output} at {volts:.3f} V, not {'high' if level else 'low'}")
    return misses


def run(bench, order, what, folder):
    """One deck in its own folder: the pins it measures and its wall time."""
    start = time.monotonic()
    folder = Path(folder)
    text, timed = deck(bench, order, what)
    spice.output(text, folder)
    names, values = spice.read_raw(folder / RAW)
    vdd = bench.corner.vdd
    for at, when in ((FIRST_WINDOW, "before the first window"),
                     (stop_time(order), "at the run's end")):
        misses = state_misses(names, values, bench.circuit, at, vdd)
        if misses:
            raise PinError(f"{folder}: void, the run is not deselected {when}: "
                           + "; ".join(misses[:5]))
    measured = read_pins(names, values, timed, list(bench.pins))
    (folder / RAW).unlink()
    return measured, time.monotonic() - start


# CHECKS
def coverage_misses(inputs, measured):
    """Every input pin of the port list measured exactly once, and nothing else."""
    counts = Counter(pin.name for pin in measured)
    misses = [f"pin {name} is not measured" for name in inputs if name not in counts]
    misses += [f"pin {name} is measured {count} times" for name, count in counts.items()
               if count > 1]
    misses += [f"pin {name} is not an input of the port list" for name in counts
               if name not in inputs]
    return misses


def sign_misses(pin):
    """Charge flows into the pin on its rise and out of it on its fall."""
    misses = []
    if not pin.charge_rise_c > 0:
        misses.append(f"pin {pin.name}: {pin.charge_rise_c * 1e15:.4g} fC on its rise, not "
                      f"into the pin")
    if not pin.charge_fall_c < 0:
        misses.append(f"pin {pin.name}: {pin.charge_fall_c * 1e15:.4g} fC on its fall, not "
                      f"out of the pin")
    return misses


def swing_misses(pin, vdd, share=SWING_SHARE):
    misses = []
    if not pin.swing_rise_v >= share * vdd:
        misses.append(f"pin {pin.name}: rise of {pin.swing_rise_v:.4g} V, not a full edge")
    if not pin.swing_fall_v <= -share * vdd:
        misses.append(f"pin {pin.name}: fall of {pin.swing_fall_v:.4g} V, not a full edge")
    return misses


def agreement(pin):
    """Rise less fall capacitance over their mean."""
    return (pin.rise_pf - pin.fall_pf) / ((pin.rise_pf + pin.fall_pf) / 2)


def agreement_misses(pin, bound=RISE_FALL_BOUND):
    if not abs(agreement(pin)) <= bound:
        return [f"pin {pin.name}: rise {pin.rise_pf:.5g} pF against fall {pin.fall_pf:.5g} pF"]
    return []


def alone_misses(measured, alone, bound=ALONE_BOUND):
    """A pin of the windows' run against the same pin ramped alone."""
    misses = []
    for edge in (RISE, FALL):
        ours, theirs = getattr(measured, f"{edge}_pf"), getattr(alone, f"{edge}_pf")
        if not abs(ours - theirs) <= bound * theirs:
            misses.append(f"pin {measured.name}: {edge} {ours:.5g} pF in the windows' run "
                          f"against {theirs:.5g} pF ramped alone")
    return misses


def misses_of(inputs, measured, alone, vdd):
    misses = coverage_misses(inputs, measured)
    for pin in measured:
        misses += sign_misses(pin) + swing_misses(pin, vdd) + agreement_misses(pin)
    same = [pin for pin in measured if pin.name == alone.name]
    if len(same) == 1:
        misses += alone_misses(same[0], alone)
    return misses


# STEP
def pin_step(extraction, corner, made_by, log=sys.stdout, temps=TEMPS):
    """Every input's capacitance at each temperature of the macro step that the corner has."""
    start = time.monotonic()
    runs = config.BUILD / "run" / extraction.macro / corner.name
    temps = [temp for temp in temps if temp in corner.temps]
    if not temps:
        raise PinError(f"corner {corner.name} has none of the temperatures {list(TEMPS)}")
    path = pins_path(extraction.macro, corner)
    path.unlink(missing_ok=True)
    figures = {"made_by": made_by, "corner": corner.name, "vdd": corner.vdd, "temps": {}}
    sections, misses = [], []
    for temp in temps:
        tag = f"t{temp:g}"
        bench = bench_for(extraction, corner, runs / "pins_roles", temp)
        inputs = list(bench.pins)
        if ALONE_PIN not in inputs:
            raise PinError(f"{extraction.macro} has no input {ALONE_PIN} to ramp alone")
        measured, seconds = run(bench, schedule(inputs), "every input in its own windows",
                                runs / f"pins_{tag}")
        (alone,), alone_seconds = run(bench, [ALONE_PIN], f"{ALONE_PIN} alone",
                                      runs / f"pins_alone_{tag}")
        found = misses_of(inputs, measured, alone, corner.vdd)
        misses += [f"{temp:g} C: {text}" for text in found]
        figures["temps"][f"{temp:g}"] = {pin.name: pin.figures() for pin in measured}
        timings = {"role deck": bench.role_seconds, "windows deck": seconds,
                   f"{ALONE_PIN} alone": alone_seconds}
        sections += section(bench, measured, alone, found, timings)

    text = report(extraction.macro, corner, sections, made_by, time.monotonic() - start)
    path.parent.mkdir(parents=True, exist_ok=True)
    (path.parent / "report.txt").write_text(text)
    config.publish(f"pin_capacitance_{extraction.macro}_{corner.name}.txt", text)
    log.write(text)
    if misses:
        raise PinError("the pin capacitance misses its checks: " + "; ".join(misses))
    path.write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# REPORT
def report(macro_name, corner, sections, made_by, seconds):
    lines = [
        f"Input pin capacitance of {macro_name} at corner {corner.name} "
        f"({column.nominal_section(corner)} nominal models, {corner.vdd:g} V), from a transient "
        f"of its periphery at each temperature.",
        f"Made by: {made_by}",
        "",
        f"The circuit is the periphery on shared models, each bitline a table of its column's "
        f"current in the data pattern {TABLE_PATTERN}, with each input pin on a voltage source "
        f"of its own. The pins start in the deselected standby state, the selects and the write "
        f"enable high and every other input low. The clocks pulse once before the windows, "
        f"and every flip-flop is read back at its input's level before the first window and at "
        f"the run's end. Each pin in turn leaves its level and returns, the clocks last. Each "
        f"edge takes {RAMP * 1e12:g} ps in a window of {WINDOW * 1e9:g} ns of its own, so the "
        f"charge through a pin's source in its window is that pin's alone. The capacitance is "
        f"that charge over the pin's swing in the window, and rise - fall is their difference "
        f"over their mean.",
    ]
    lines += sections
    lines += ["", f"pins step: {seconds:.1f} wall"]
    return "\n".join(lines) + "\n"


def section(bench, measured, alone, misses, timings):
    corner = bench.corner
    lines = ["", f"PINS AT {bench.temp:g} C"]
    header = ["pin", "rise charge (fC)", "rise swing (V)", "rise (pF)", "fall charge (fC)",
              "fall swing (V)", "fall (pF)", "rise - fall (%)"]
    rows = [[pin.name, f"{pin.charge_rise_c * 1e15:.5g}", f"{pin.swing_rise_v:.4f}",
             f"{pin.rise_pf:.5g}", f"{pin.charge_fall_c * 1e15:.5g}", f"{pin.swing_fall_v:.4f}",
             f"{pin.fall_pf:.5g}", f"{agreement(pin) * 100:+.2f}"] for pin in measured]
    lines += table(header, rows)
    lines += ["", f"CHECKS AT {bench.temp:g} C (the second simulation ramps {alone.name} alone "
              f"with every other input static)"]
    header = ["check", "bound", "found", "verdict"]
    names = Counter(pin.name for pin in measured)
    once = coverage_misses(bench.pins, measured)
    rows = [["inputs measured once", f"{len(bench.pins)} inputs in the port list",
             f"{len(names)} pins in {len(measured)} rows", "missed" if once else "met"]]
    signs = [text for pin in measured for text in sign_misses(pin)]
    rows.append(["charge sign", "into the pin on a rise, out on a fall",
                 f"{len(signs)} edges of the wrong sign", "missed" if signs else "met"])
    least = min(min(pin.swing_rise_v, -pin.swing_fall_v) for pin in measured)
    short = [text for pin in measured for text in swing_misses(pin, corner.vdd)]
    rows.append(["swing", f"at least {SWING_SHARE:.0%} of VDD", f"least {least:.4f} V",
                 "missed" if short else "met"])
    worst = max(measured, key=lambda pin: abs(agreement(pin)))
    apart = [text for pin in measured for text in agreement_misses(pin)]
    rows.append(["rise against fall", f"{RISE_FALL_BOUND:.0%} of their mean",
                 f"widest {worst.name} {agreement(worst) * 100:+.2f}%",
                 "missed" if apart else "met"])
    same = [pin for pin in measured if pin.name == alone.name]
    if len(same) == 1:
        # rounded first, so that a tiny negative share prints as +0.000
        rise = round((same[0].rise_pf / alone.rise_pf - 1) * 100, 3) + 0.0
        fall = round((same[0].fall_pf / alone.fall_pf - 1) * 100, 3) + 0.0
        rows.append([f"{alone.name} alone", f"{ALONE_BOUND:.0%}",
                     f"rise {alone.rise_pf:.5g} pF ({rise:+.3f}%), fall {alone.fall_pf:.5g} pF "
                     f"({fall:+.3f}%)", "missed" if alone_misses(same[0], alone) else "met"])
    lines += table(header, rows)
    if misses:
        lines.append("MISSED: " + "; ".join(misses))
    lines += ["", f"RUN TIME AT {bench.temp:g} C (s, wall)"]
    lines += [f"{name}: {seconds:.1f}" for name, seconds in timings.items()]
    return lines
