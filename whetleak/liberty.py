import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import config, netlist, standby
from .steps import figures_path, pins_path

PARTS_BOUND = 1e-9  # a sample's total against the sum of its parts, relative
READ_BACK_BOUND = 1e-5  # a written figure against the one that was meant, relative
DIRECTIONS = {"i": "input", "o": "output", "b": "inout"}
LEF_DIRECTIONS = {"INPUT": "i", "OUTPUT": "o", "INOUT": "b"}
BUS_BIT = re.compile(r"^([a-z_][a-z0-9_]*)\[(\d+)\]$", re.IGNORECASE)
LEAKAGE_UNIT = 1e-3  # W, the kit's leakage_power_unit of 1mW
CAPACITANCE_UNIT = 1e-12  # F, the kit's capacitive_load_unit of 1pF


class LibertyError(RuntimeError):
    pass


# NAMES
def library_name(macro_name, corner, temp):
    """The kit's name of a macro library, such as
    sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C."""
    volts = f"{corner.vdd:g}".replace(".", "p")
    degrees = f"{temp:g}".replace("-", "n")
    return f"{macro_name}_{corner.process.upper()}_{volts}V_{degrees}C"


def liberty_folder():
    return config.ROOT / "liberty"


def build_folder(macro_name, corner):
    return config.BUILD / "liberty" / macro_name / corner.name


# PORTS
@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # i, o or b
    use: str = "SIGNAL"  # the LEF's USE: SIGNAL, POWER or GROUND


@dataclass(frozen=True)
class Bus:
    name: str
    direction: str
    bits: tuple  # Port, from the highest index down

    @property
    def width(self):
        return len(self.bits)


def lef_path(macro_name, kit=config.KIT):
    return config.kit_dir(kit) / "libs.ref" / "sky130_sram_macros" / "lef" / f"{macro_name}.lef"


def read_lef(path, macro_name):
    """The macro's area in um2 and {pin: (direction, use)} from its LEF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read LEF {path}: {error.strerror}") from None
    inside, pin, size, pins = False, None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = len(words) > 1 and words[1] == macro_name
        elif not inside:
            continue
        elif words[0] == "END" and len(words) > 1 and words[1] == macro_name:
            inside = False
        elif words[0] == "SIZE":
            try:
                size = float(words[1]) * float(words[3])
            except (IndexError, ValueError):
                raise LibertyError(f"{path}:{number}: cannot read SIZE") from None
        elif words[0] == "PIN" and len(words) > 1:
            pin = words[1]
            pins[pin] = [None, "SIGNAL"]
        elif pin and words[0] == "DIRECTION" and len(words) > 1:
            if words[1] not in LEF_DIRECTIONS:
                raise LibertyError(f"{path}:{number}: pin {pin} has direction {words[1]}")
            pins[pin][0] = LEF_DIRECTIONS[words[1]]
        elif pin and words[0] == "USE" and len(words) > 1:
            pins[pin][1] = words[1]
        elif pin and words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
    if size is None or not pins:
        raise LibertyError(f"{path}: no SIZE or no PIN of macro {macro_name}")
    lacking = [name for name, (direction, _) in pins.items() if direction is None]
    if lacking:
        raise LibertyError(f"{path}: pins {', '.join(lacking[:3])} have no DIRECTION")
    return size, {name: tuple(value) for name, value in pins.items()}


def macro_ports(spice_path, lef, macro_name):
    """Every port in the SPICE port list's order, with its direction from the port list, which
    must agree with the LEF's."""
    directions = netlist.pin_directions(spice_path, macro_name)
    _, pins = lef
    by_lower = {name.lower(): name for name in pins}
    if len(by_lower) != len(pins):
        raise LibertyError(f"{macro_name}: the LEF has pins that differ only in case")
    only_spice = [port for port in directions if port not in by_lower]
    only_lef = [name for name in pins if name.lower() not in directions]
    if only_spice or only_lef:
        raise LibertyError(f"{macro_name}: pins only in the SPICE port list {only_spice[:3]}, "
                           f"only in the LEF {only_lef[:3]}")
    ports = []
    for port, direction in directions.items():
        name = by_lower[port]
        lef_direction, use = pins[name]
        if lef_direction != direction:
            raise LibertyError(f"{macro_name}: pin {name} is {DIRECTIONS[direction]} in the "
                               f"SPICE port list and {DIRECTIONS[lef_direction]} in the LEF")
        if use in ("POWER", "GROUND") and direction != "b":
            raise LibertyError(f"{macro_name}: supply pin {name} is not inout")
        ports.append(Port(name, direction, use))
    return ports


def group_buses(ports):
    """Signal ports as single pins and buses, in the port list's order of first appearance."""
    grouped, buses = [], {}
    for port in ports:
        if port.use != "SIGNAL":
            continue
        match = BUS_BIT.match(port.name)
        if not match:
            grouped.append(port)
            continue
        name = match[1]
        if name not in buses:
            buses[name] = []
            grouped.append(name)
        buses[name].append((int(match[2]), port))
    result = []
    for item in grouped:
        if isinstance(item, Port):
            result.append(item)
            continue
        bits = sorted(buses[item], key=lambda pair: -pair[0])
        indices = [index for index, _ in bits]
        if indices != list(range(len(bits) - 1, -1, -1)):
            raise LibertyError(f"bus {item} has bits {sorted(indices)}, not 0 to {len(bits) - 1}")
        directions = {port.direction for _, port in bits}
        if len(directions) != 1:
            raise LibertyError(f"bus {item} mixes directions {sorted(directions)}")
        result.append(Bus(item, directions.pop(), tuple(port for _, port in bits)))
    return result


# PIN CAPACITANCE
def load_pins(path, inputs, temp):
    """Each input's rise and fall capacitance in F at one temperature from `whetleak pins`."""
    try:
        record = json.loads(Path(path).read_text())
        temps = record["temps"]
        made_by = str(record["made_by"])
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}: run `whetleak pins`") from None
    except (ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{path} is garbled: {error!r}") from None
    if not isinstance(temps, dict) or f"{temp:g}" not in temps:
        raise LibertyError(f"{path} has no pins at {temp:g} C: run `whetleak pins`")
    try:
        pins = temps[f"{temp:g}"]
        figures = {name: (float(pins[name]["rise_pf"]) * CAPACITANCE_UNIT,
                          float(pins[name]["fall_pf"]) * CAPACITANCE_UNIT) for name in pins}
    except (ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{path} is garbled at {temp:g} C: {error!r}") from None
    missing = [name for name in inputs if name not in figures]
    extra = [name for name in figures if name not in inputs]
    if missing or extra:
        raise LibertyError(f"{path}: no capacitance of {missing[:3]}, and pins {extra[:3]} that "
                           f"are no inputs: rerun `whetleak pins`")
    bad = [name for name, values in figures.items()
           if not all(math.isfinite(value) and value > 0 for value in values)]
    if bad:
        raise LibertyError(f"{path}: capacitance of {', '.join(bad[:3])} at {temp:g} C is not a "
                           f"positive number")
    return figures, made_by


# LEAKAGE
@dataclass(frozen=True)
class StateFigure:
    state: str
    temp: float
    pattern: str
    mean: float  # W over the macro samples
    error: float  # W, standard error of the mean
    nominal: float  # W, the nominal parts in the same pattern
    array: float  # W, mean of the bitline tables at their settled voltages and the cells
    samples: int
    least_pattern: str
    least_mean: float  # W


def _sample_total(parts, vdd, where):
    """A sample's total from its parts, which must equal the total that the macro step gave."""
    total = (parts["supply_a"] + parts["cells_a"]) * vdd
    if not math.isclose(total, parts["total_w"], rel_tol=PARTS_BOUND, abs_tol=0):
        raise LibertyError(f"{where}: the total {parts['total_w']:.6g} W is not the sum of its "
                           f"parts, {total:.6g} W")
    return total


def _mean_and_error(values):
    count = len(values)
    mean = sum(values) / count
    variance = sum((value - mean) ** 2 for value in values) / (count - 1)
    return mean, math.sqrt(variance / count)


def state_figures(record, temp):
    """Each state's figure at a temperature: the largest mean under mismatch over the counted
    patterns, every one of which must have been sampled. A state that has none is given as
    {state: reason}."""
    vdd = record["vdd"]
    left = {(state, point_temp): row for state, point_temp, row
            in record["left_out"] + record["unsampled"]}
    figures, reasons = {}, {}
    for state in record["states"]:
        if (state, temp) in left:
            reasons[state] = f"{left[(state, temp)]} in signoff/pending"
            continue
        points = [point for point in record["points"] if point["state"] == state
                  and point["temp"] == temp and point["counts"]]
        unsampled = [point["pattern"] for point in points if len(point["samples"]) < 2]
        if not points or unsampled:
            reasons[state] = (f"{', '.join(unsampled) or 'no pattern'} not sampled under "
                              f"mismatch in the macro run ({record['made_by']})")
            continue
        means = []
        for point in points:
            where = f"{state} {point['pattern']} {temp:g} C"
            totals = [_sample_total(sample, vdd, where) for sample in point["samples"]]
            mean, error = _mean_and_error(totals)
            array = sum((sample["tables_settled_a"] + sample["cells_a"]) * vdd
                        for sample in point["samples"]) / len(totals)
            nominal = point["nominal"]
            nominal_total = (nominal["supply_a"] + nominal["cells_nominal_a"]) * vdd
            if not math.isclose(nominal_total, nominal["nominal_total_w"], rel_tol=PARTS_BOUND,
                                abs_tol=0):
                raise LibertyError(f"{where}: the nominal total is not the sum of its parts")
            means.append((mean, error, nominal_total, array, len(totals), point["pattern"]))
        top = max(means)
        bottom = min(means)
        figures[state] = StateFigure(state, temp, top[5], top[0], top[1], top[2], top[3],
                                     top[4], bottom[5], bottom[0])
    return figures, reasons


def load_figures(path):
    try:
        record = json.loads(Path(path).read_text())
        for key in ("macro", "corner", "vdd", "made_by", "ci", "states", "temps", "points",
                    "left_out", "unsampled", "factor_checks", "kit_w"):
            record[key]
        for point in record["points"]:
            for parts in [point["nominal"]] + point["samples"]:
                for key in ("supply_a", "cells_a", "cells_nominal_a", "tables_settled_a",
                            "total_w", "nominal_total_w"):
                    if not math.isfinite(float(parts[key])):
                        raise ValueError(f"{key} is {parts[key]}")
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}: run `whetleak macro`") from None
    except (ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{path} is garbled: {error!r}") from None
    missed = [check for check in record["factor_checks"] if check["gated"] and not check["met"]]
    if missed:
        raise LibertyError(f"{path}: the array's mismatch factor missed at "
                           f"{missed[0]['temp']:g} C")
    return record


def when_of(levels):
    """A leakage state's `when` from its select levels, such as csb0 & !csb1."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in sorted(levels.items()))


def largest_state(figures):
    if not figures:
        raise LibertyError("no leakage state to pick from")
    return max(figures.values(), key=lambda figure: figure.mean)


def least_state(figures):
    if not figures:
        raise LibertyError("no leakage state to pick from")
    return min(figures.values(), key=lambda figure: figure.mean)


# TEXT
def _number(value, unit):
    return f"{value / unit:.6g}"


def _capacitance_lines(rise, fall, pad):
    return [f"{pad}capacitance : {_number((rise + fall) / 2, CAPACITANCE_UNIT)};",
            f"{pad}rise_capacitance : {_number(rise, CAPACITANCE_UNIT)};",
            f"{pad}fall_capacitance : {_number(fall, CAPACITANCE_UNIT)};"]


def _pin_lines(port, capacitance, indent):
    pad = " " * indent
    lines = [f"{pad}pin ({port.name}) {{"]
    if port.direction == "i":
        lines += _capacitance_lines(*capacitance[port.name], pad + "  ")
    return lines + [f"{pad}}}"]


def library_text(name, macro_name, corner, temp, area, items, supplies, capacitance,
                 figures, reasons, states, sources):
    """The Liberty of one macro at one corner and temperature."""
    power = next(port.name for port in supplies if port.use == "POWER")
    ground = next(port.name for port in supplies if port.use == "GROUND")
    kit_samples = {figure.samples for figure in figures.values()}
    lines = [
        f"/* Made by: {sources['liberty']} */",
        f"/* Leakage of {macro_name} at corner {corner.name} ({corner.section}, "
        f"{corner.vdd:g} V, {temp:g} C) on kit {config.KIT}, from our own ngspice runs. Each "
        f"state's value is the mean of {'/'.join(map(str, sorted(kit_samples)))} macro samples "
        f"under mismatch, each sense amplifier in the held state that draws more, in the "
        f"data pattern whose mean is largest, from `{sources['macro']}`; the nominal in the "
        f"same held states and the standard error stand beside it. The leakage is that of the "
        f"kit's SPICE netlist as shipped, which has no wires and no junction areas on most "
        f"devices, and the standby leakage of the kit's layout is markedly lower. */",
        f"/* Input capacitance is charge over swing from a transient of the periphery at "
        f"{temp:g} C, from `{sources['pins']}`. It is the charge of the gates that each pin "
        f"drives and leaves out the macro's internal pin wiring. The cell has no function and "
        f"no timing arcs. */",
    ]
    for state, reason in reasons.items():
        lines.append(f"/* {state} is left out: {reason} */")
    lines += [
        f"library ({name}_lib) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        "  capacitive_load_unit (1, pf);",
        '  leakage_power_unit : "1mW";',
        "  nom_process : 1.0;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {temp:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1.0;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {temp:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map ({power.upper()}, {corner.vdd:g});",
        f"  voltage_map ({ground.upper()}, 0);",
    ]
    widths = sorted({item.width for item in items if isinstance(item, Bus)})
    for width in widths:
        lines += [f"  type (bus{width}) {{", "    base_type : array;", "    data_type : bit;",
                  f"    bit_width : {width};", f"    bit_from : {width - 1};", "    bit_to : 0;",
                  "    downto : true;", "  }"]
    deselected = figures[standby.DESELECTED]
    lines += [
        f"  cell ({macro_name}) {{",
        f"    area : {round(area, 6):.12g};",
        "    dont_use : true;",
        "    dont_touch : true;",
        f"    pg_pin ({power}) {{",
        f"      voltage_name : {power.upper()};",
        "      pg_type : primary_power;",
        "    }",
        f"    pg_pin ({ground}) {{",
        f"      voltage_name : {ground.upper()};",
        "      pg_type : primary_ground;",
        "    }",
        f"    cell_leakage_power : {_number(deselected.mean, LEAKAGE_UNIT)};",
    ]
    for state, figure in figures.items():
        lines += [
            "    leakage_power () {",
            f"      /* {state}: pattern {figure.pattern}, mean of {figure.samples} samples "
            f"{_number(figure.mean, LEAKAGE_UNIT)} mW, standard error "
            f"{_number(figure.error, LEAKAGE_UNIT)} mW, nominal "
            f"{_number(figure.nominal, LEAKAGE_UNIT)} mW, array "
            f"{figure.array / figure.mean * 100:.3g}% */",
            f'      when : "{when_of(states[state])}";',
            f"      value : {_number(figure.mean, LEAKAGE_UNIT)};",
            "    }",
        ]
    for item in items:
        related = [f"      related_power_pin : {power};", f"      related_ground_pin : {ground};"]
        if isinstance(item, Bus):
            lines += [f"    bus ({item.name}) {{", f"      bus_type : bus{item.width};",
                      f"      direction : {DIRECTIONS[item.direction]};"] + related
            for bit in item.bits:
                lines += _pin_lines(bit, capacitance, 6)
            lines.append("    }")
        else:
            lines += [f"    pin ({item.name}) {{", f"      direction : {DIRECTIONS[item.direction]};"]
            if item.name.startswith(standby.CLOCK):
                lines.append("      clock : true;")
            if item.direction == "i":
                lines += _capacitance_lines(*capacitance[item.name], "      ")
            lines += related + ["    }"]
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


# READING BACK
def _unquoted(value):
    return str(value).strip().strip('"')


def read_library(text, source):
    """The cell of a Liberty that we wrote: its name, area, leakage by `when`, cell leakage and
    pins with direction and capacitance. A Liberty of another kit is refused."""
    head = "\n".join(line for line in text.splitlines()[:4])
    kits = re.findall(r"on kit (\S+?),", head)
    if kits != [config.KIT]:
        raise LibertyError(f"{source}: names kit {kits[0] if kits else 'none'}, not {config.KIT}")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{source}: cannot parse: {error}") from None
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"{source}: {len(cells)} cells, not one")
    cell = cells[0]
    try:
        leakage = {_unquoted(group["when"]): float(group["value"])
                   for group in cell.get_groups("leakage_power")}
        pins = {}
        for group in cell.get_groups("pin"):
            pins[_unquoted(group.args[0])] = (_unquoted(group["direction"]),
                                              group["capacitance"])
        for bus in cell.get_groups("bus"):
            direction = _unquoted(bus["direction"])
            for group in bus.get_groups("pin"):
                pins[_unquoted(group.args[0])] = (direction, group["capacitance"])
        found = {"library": _unquoted(library.args[0]), "cell": _unquoted(cell.args[0]),
                 "area": float(cell["area"]), "cell_leakage": float(cell["cell_leakage_power"]),
                 "leakage": leakage,
                 "pins": {name: (direction, None if value is None else float(value))
                          for name, (direction, value) in pins.items()},
                 "temperature": float(library.get_groups("operating_conditions")[0]
                                      ["temperature"]),
                 "voltage": float(library.get_groups("operating_conditions")[0]["voltage"])}
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise LibertyError(f"{source}: cannot read {error!r}") from None
    return found


def read_back_misses(found, name, macro_name, area, ports, capacitance, figures, states):
    """What the parsed Liberty says otherwise than was meant."""
    misses = []

    def differs(written, meant):
        return not math.isclose(written, meant, rel_tol=READ_BACK_BOUND)

    if found["library"] != f"{name}_lib" or found["cell"] != macro_name:
        misses.append(f"library {found['library']} with cell {found['cell']}")
    if not math.isclose(found["area"], area, rel_tol=1e-12):
        misses.append(f"area {found['area']} against {area}")
    if differs(found["cell_leakage"] * LEAKAGE_UNIT, figures[standby.DESELECTED].mean):
        misses.append("cell_leakage_power is not the deselected figure")
    wanted = {when_of(states[state]): figure.mean for state, figure in figures.items()}
    if set(found["leakage"]) != set(wanted):
        misses.append(f"leakage states {sorted(found['leakage'])} against {sorted(wanted)}")
    else:
        misses += [f"leakage when {when} is {value}" for when, value in found["leakage"].items()
                   if differs(value * LEAKAGE_UNIT, wanted[when])]
    signals = {port.name: port for port in ports if port.use == "SIGNAL"}
    if set(found["pins"]) != set(signals):
        misses.append(f"pins {sorted(set(found['pins']) ^ set(signals))[:3]} differ")
    for pin, (direction, value) in found["pins"].items():
        port = signals.get(pin)
        if port is None:
            continue
        if direction != DIRECTIONS[port.direction]:
            misses.append(f"pin {pin} is {direction}")
        if port.direction == "i" and (value is None or differs(
                value * CAPACITANCE_UNIT, sum(capacitance[pin]) / 2)):
            misses.append(f"pin {pin} has capacitance {value}")
    return misses


# STEP
def liberty_step(extraction, corner, made_by, kit=config.KIT, log=sys.stdout):
    """One Liberty per temperature of the macro run whose deselected state has a figure."""
    if kit != config.KIT:
        raise LibertyError(f"kit {kit} is not {config.KIT}, the only kit whose macros we "
                           f"characterise")
    macro_name = extraction.macro
    record = load_figures(figures_path(macro_name, corner))
    if record["macro"] != macro_name or record["corner"] != corner.name:
        raise LibertyError(f"the macro figures are of {record['macro']} at {record['corner']}")
    lef = read_lef(lef_path(macro_name, kit), macro_name)
    ports = macro_ports(config.macro_netlist(macro_name, kit), lef, macro_name)
    items = group_buses(ports)
    supplies = [port for port in ports if port.use in ("POWER", "GROUND")]
    if sorted(port.use for port in supplies) != ["GROUND", "POWER"]:
        raise LibertyError(f"{macro_name}: supply pins {[port.name for port in supplies]}, not "
                           f"one power and one ground")
    inputs = [port.name for port in ports if port.direction == "i"]
    states = standby.leakage_states(netlist.pin_directions(config.macro_netlist(macro_name, kit),
                                                           macro_name))
    folder = build_folder(macro_name, corner)
    folder.mkdir(parents=True, exist_ok=True)
    written, summary = [], []
    for temp in record["temps"]:
        name = library_name(macro_name, corner, temp)
        figures, reasons = state_figures(record, temp)
        if standby.DESELECTED not in figures:
            summary.append(f"{name}: not written, deselected {reasons[standby.DESELECTED]}")
            continue
        capacitance, pins_made_by = load_pins(pins_path(macro_name, corner), inputs, temp)
        sources = {"liberty": made_by, "macro": record["made_by"], "pins": pins_made_by}
        text = library_text(name, macro_name, corner, temp, lef[0], items, supplies,
                            capacitance, figures, reasons, states, sources)
        found = read_library(text, name)
        misses = read_back_misses(found, name, macro_name, lef[0], ports, capacitance, figures,
                                  states)
        if misses:
            raise LibertyError(f"{name} reads back otherwise: {'; '.join(misses)}")
        (folder / f"{name}.lib").write_text(text)
        written.append((name, text))
        for state, figure in figures.items():
            summary.append(f"{name}: {state}, {figure.pattern}, {figure.mean * 1e6:.4f} uW "
                           f"(standard error {figure.error * 1e6:.4f}, nominal "
                           f"{figure.nominal * 1e6:.4f})")
        summary += [f"{name}: {state} left out, {reason}" for state, reason in reasons.items()]
    if not written:
        raise LibertyError("no library has a deselected figure: " + " | ".join(summary))
    target = liberty_folder()
    target.mkdir(exist_ok=True)
    for name, text in written:
        (target / f"{name}.lib").write_text(text)
    log.write("\n".join(summary) + "\n")
    return written
