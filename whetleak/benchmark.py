import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import bitlines, cells, column, config, macro, netlist, spice, standby, sweep
from .text import table

TEMP = 25
KIT_LIMIT = 1200  # seconds for the periphery on the kit's subcircuits
SHARED_LIMIT = 3600
SOLVERS = {"klu": "klu", "sparse": ""}  # the option that picks ngspice's linear solver
SELECT = ("csb", "web")  # active-low selects and write enables, tied high
RUSAGE = {"elapsed": "Total elapsed time (seconds)", "analysis": "Total analysis time (seconds)",
          "iterations": "Total iterations"}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class BenchmarkError(RuntimeError):
    pass


def supplies_and_inputs(path, macro, vdd):
    """A source on every supply and input of the macro, inputs low but the selects high, and
    the level of each input, True for high."""
    supplies, inputs, levels = [], [], {}
    for port, direction in netlist.pin_directions(path, macro).items():
        if direction == "b":
            if port.startswith(("vcc", "vdd")):
                supplies.append(f"vsupply_{port} {port} 0 {vdd:g}")
            elif port.startswith(("vss", "gnd")):
                supplies.append(f"vground_{port} {port} 0 0")
            else:
                raise BenchmarkError(f"{macro}: {port} is neither a supply nor a ground")
        elif direction == "i":
            levels[port] = port.startswith(SELECT)
            inputs.append(f"vin{len(inputs)} {port} 0 {vdd if levels[port] else 0:g}")
    if not any(line.startswith("vsupply_") for line in supplies):
        raise BenchmarkError(f"{macro}: no supply port")
    return supplies, inputs, levels


def rails(supplies):
    names = {line.split()[0]: line.split()[1] for line in supplies}
    return (next(node for name, node in names.items() if name.startswith("vground_")),
            next(node for name, node in names.items() if name.startswith("vsupply_")))


def flip_flop_outputs(subckts, instances, empty):
    """The (output, input) nets of every flip-flop, named as in the flat netlist."""
    items = netlist.flat_devices(subckts, instances, empty, marked={netlist.FLIP_FLOP})
    return [(item[3]["q"], item[3]["d"]) for item in items if item[0] == "cell"]


def sensors(outputs):
    """A unit voltage copy of each flip-flop output on a plain name, because ngspice reads a
    bracket in a node name as an index."""
    return [f"eread{index} read{index} 0 {node} 0 1" for index, (node, _) in enumerate(outputs)]


def held(outputs, levels, rails):
    """Every flip-flop holding its tied input as a clock edge would leave it, through
    1 kOhm from its output to that input's rail."""
    lines = []
    for index, (node, data) in enumerate(outputs):
        if data not in levels:
            raise BenchmarkError(f"flip-flop output {node}: its input {data} is no tied input")
        rail = rails[1] if levels[data] else rails[0]
        lines.append(f"rhold{index} {node} {rail} {netlist.STATE_OHMS:g}")
    return lines


def control(supplies, outputs):
    lines = []
    for line in supplies:
        name = line.split()[0]
        if name.startswith("vsupply_"):
            lines += [f"let tmp = -i({name})", f"echo supply_current = $&tmp"]
    for index in range(len(outputs)):
        lines += [f"let tmp = v(read{index})", f"echo flip_flop_{index} = $&tmp"]
    return lines


@dataclass
class Timing:
    part: str
    form: str
    solver: str
    devices: int
    cards: int
    finished: bool
    wall_s: float
    peak_mb: float
    limit_s: float
    parse_s: float = float("nan")  # all of ngspice's run but the analysis
    analysis_s: float = float("nan")
    iterations: int = 0
    supply_a: float = float("nan")
    flip_flops: int = 0
    between_rails: int = 0  # flip-flop outputs between 10% and 90% of VDD
    warnings: tuple = ()


def run_limited(text, folder, limit=None):
    """Run one deck with a wall-clock limit, or none; the output, wall time, peak memory and
    whether ngspice finished in time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=out, stderr=err)
        except FileNotFoundError:
            raise BenchmarkError("ngspice is not installed") from None
        finished, peak = True, 0
        while True:
            peak = max(peak, high_water(process.pid))
            pid, status = os.waitpid(process.pid, os.WNOHANG)
            if pid:
                break
            if limit is not None and time.monotonic() - start > limit:
                process.kill()
                pid, status = os.waitpid(process.pid, 0)
                finished = False
                break
            time.sleep(0.1)
    wall = time.monotonic() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    if finished and process.returncode != 0:
        raise BenchmarkError(f"deck {folder}/deck.sp: ngspice exited with {process.returncode}")
    if not peak:
        raise BenchmarkError(f"deck {folder}/deck.sp: no memory figure was read while it ran")
    return ((folder / "ngspice.out").read_text(), (folder / "ngspice.err").read_text(), wall,
            peak / 1024, finished)


def high_water(pid):
    """The process's peak resident memory in kB so far, 0 once it has ended. The kernel's
    maximum resident set of a child also holds the Python image it was forked from, while
    VmHWM starts afresh when ngspice is executed."""
    try:
        text = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return 0
    match = re.search(r"^VmHWM:\s+(\d+) kB$", text, re.M)
    return int(match[1]) if match else 0


def read_timing(timing, stdout, stderr, vdd, deck):
    if not timing.finished:
        return timing
    errors = [line.strip() for line in stdout.splitlines() + stderr.splitlines()
              if ERROR.search(line)]
    if errors:
        raise BenchmarkError(f"deck {deck}: ngspice reported: {errors[0]}")
    found, supplies = rusage(stdout), []
    for line in stdout.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchmarkError(f"deck {deck}: {match[1]} is not a number") from None
            if match[1] == "supply_current":
                supplies.append(value)
            elif match[1].startswith("flip_flop_"):
                found[match[1]] = value
    missing = [key for key in RUSAGE if key not in found]
    if missing or not supplies:
        raise BenchmarkError(f"deck {deck}: no {', '.join(missing) or 'supply current'} "
                             f"in its output")
    outputs = [value for key, value in found.items() if key.startswith("flip_flop_")]
    if len(outputs) != timing.flip_flops:
        raise BenchmarkError(f"deck {deck}: {len(outputs)} flip-flop outputs for "
                             f"{timing.flip_flops}")
    # ngspice's own loading, expansion and parsing times overlap, so the parse is taken as
    # its elapsed time less the analysis.
    timing.parse_s = found["elapsed"] - found["analysis"]
    timing.analysis_s = found["analysis"]
    timing.iterations = int(found["iterations"])
    timing.supply_a = sum(supplies)
    timing.between_rails = sum(0.1 * vdd < value < 0.9 * vdd for value in outputs)
    timing.warnings = tuple(sorted({line.strip() for line in stdout.splitlines()
                                    + stderr.splitlines() if spice.FAILURE.search(line)}))
    return timing


def rusage(stdout):
    """ngspice's own elapsed and analysis time and iterations, where it printed them."""
    found = {}
    for line in stdout.splitlines():
        line = line.strip()
        for key, label in RUSAGE.items():
            if line.startswith(label + " ="):
                found[key] = float(line.split("=")[1])
    return found


def benchmark(macro, parts, kit_limit, limit, vdd=1.8, kit=config.KIT, folder=None, path=None):
    path = path or config.macro_netlist(macro, kit)
    extraction = netlist.extract(path, macro, kit)
    subckts, top, empty, store = netlist.macro_parts(path, macro, extraction)
    supplies, inputs, levels = supplies_and_inputs(path, macro, vdd)
    base = Path(folder or config.BUILD / "run" / macro / "benchmark")
    section = config.CORNERS["tt"].process
    models = sweep.library_models(section, kit=kit)
    timings = []
    for part, form, solver in parts:
        if solver not in SOLVERS:
            raise BenchmarkError(f"no linear solver {solver}")
        run_folder = base / f"{part}_{form}_{solver}"
        run_folder.mkdir(parents=True, exist_ok=True)
        cut = empty if part == "periphery" else frozenset()
        outputs = flip_flop_outputs(subckts, top.instances, cut)
        if form == "shared":
            written = netlist.write_shared(subckts, top.instances, run_folder / "netlist.sp",
                                           section, f"{macro} {part} on shared models", kit,
                                           empty=cut, store=store if part == "whole" else None)
            circuit = f'.include "{run_folder / "netlist.sp"}"'
            devices, cards, wall_limit = sum(written.devices.values()), len(written.cards), limit
        else:
            if part != "periphery":
                raise BenchmarkError("only the periphery is run on the kit's subcircuits")
            (run_folder / "macro.sp").write_text(netlist.emptied_text(path, cut))
            body = "\n".join(netlist.instance_line(instance) for instance in top.instances)
            circuit = f'.include "{run_folder / "macro.sp"}"\n{body}'
            devices = sum(1 for item in netlist.flat_devices(subckts, top.instances, cut)
                          if item[0] == "device")
            cards, wall_limit = 0, kit_limit
        text = spice.render("macro_op.sp", macro=macro, part=part, form=form,
                            solver=SOLVERS[solver], models=models,
                            gmin=f"{config.GMIN:g}", temp=TEMP, circuit=circuit,
                            supplies="\n".join(supplies + sensors(outputs)),
                            inputs="\n".join(inputs + held(outputs, levels, rails(supplies))),
                            control="\n".join(control(supplies, outputs)))
        stdout, stderr, wall, peak, finished = run_limited(text, run_folder, wall_limit)
        timing = Timing(part, form, solver, devices, cards, finished, wall, peak, wall_limit,
                        flip_flops=len(outputs))
        timings.append(read_timing(timing, stdout, stderr, vdd, run_folder / "deck.sp"))
    return timings


def report(macro, timings, made_by):
    lines = [f"Parse and operating point of {macro} at tt, {TEMP} C, nominal models, every input "
             f"tied and both ports deselected (csb0 and csb1 high, web0 high, the rest low).",
             f"Made by: {made_by}",
             "One ngspice run at a time on one core, gmin stepping first (option noopiter), "
             "with KLU or ngspice's default SPARSE as the linear solver. "
             "The whole macro stores 0 on the BL side of every bitcell through 1 kOhm from each "
             "latch node to its rail.",
             "Every flip-flop holds its tied input, as a clock edge would leave it, through "
             "1 kOhm from its output to that rail; outputs read back between 10% and 90% of VDD "
             "are counted.",
             "Parse and analysis are ngspice's own figures (rusage), the parse being its "
             "elapsed time less the analysis, with the kit's library loaded in it.",
             ""]
    header = ["part", "form", "solver", "devices", "cards", "finished", "wall (s)", "parse (s)",
              "analysis (s)", "iterations", "peak memory (MB)", "supply current (uA)",
              "flip-flops between rails"]
    rows = []
    for timing in timings:
        done = timing.finished
        rows.append([timing.part, timing.form, timing.solver, str(timing.devices),
                     str(timing.cards) if timing.cards else "-",
                     "yes" if done else f"no, stopped at {timing.limit_s:g} s",
                     f"{timing.wall_s:.1f}", f"{timing.parse_s:.1f}" if done else "-",
                     f"{timing.analysis_s:.1f}" if done else "-",
                     str(timing.iterations) if done else "-", f"{timing.peak_mb:.0f}",
                     f"{timing.supply_a * 1e6:.6g}" if done else "-",
                     f"{timing.between_rails} of {timing.flip_flops}" if done else "-"])
    lines += table(header, rows)
    for timing in timings:
        for warning in timing.warnings:
            lines.append(f"ngspice, {timing.part} {timing.form} {timing.solver}: {warning}")
    return "\n".join(lines) + "\n"


# ONE DECK OF EACH KIND
SAMPLE_KINDS = ("sweep", "slice", "cell_read", "cell_standby")  # one deck is one sample


@dataclass
class DeckTiming:
    kind: str
    wall_s: float
    parse_s: float
    analysis_s: float
    iterations: int
    peak_mb: float

    @property
    def per_core_minute(self):
        return 60 / self.wall_s


def with_rusage(text):
    """A deck that also prints ngspice's own times at the end of its control block."""
    if text.count("\n.endc") != 1:
        raise BenchmarkError("a deck to time needs exactly one control block")
    return text.replace("\n.endc", "\nrusage all\n.endc")


def time_deck(kind, text, folder):
    stdout, stderr, wall, peak, _ = run_limited(with_rusage(text), folder)
    bad = spice.failures(stdout) + spice.failures(stderr)
    if bad:
        raise BenchmarkError(f"{kind} in {folder}: ngspice reported: {bad[0]}")
    found = rusage(stdout)
    missing = [key for key in RUSAGE if key not in found]
    if missing:
        raise BenchmarkError(f"{kind} in {folder}: no {', '.join(missing)} in its output")
    return DeckTiming(kind, wall, found["elapsed"] - found["analysis"], found["analysis"],
                      int(found["iterations"]), peak)


def plain_decks(extraction, corner, path):
    """One deck of each kind that runs alone, with the first seed of each sample kind, as
    (kind, text)."""
    nominal = sweep.library_models(column.nominal_section(corner))
    found = column.column_for(extraction, path)
    title = (extraction.macro, corner.name)
    yield "sweep", sweep.deck(sweep.layout_for(extraction, corner),
                              sweep.kit_models(corner, config.FIT_SEED + 1),
                              title + (f"fit seed {config.FIT_SEED + 1}",))
    yield "slice", column.slice_deck(
        column.Slice(found, tuple(corner.temps), corner.vdd),
        sweep.library_models(corner.section, config.SLICE_SEED + 1),
        title + (f"slice seed {config.SLICE_SEED + 1}",))
    yield "cell_read", column.read_deck(
        column.ReadLayout(found, column.READ_CELLS, corner.vdd, tuple(corner.temps)),
        sweep.library_models(corner.section, config.READ_SEED + 1),
        title + (f"cell read seed {config.READ_SEED + 1}",))
    yield "cell_standby", cells.deck(cells.layout_for(extraction, corner, path),
                                     sweep.library_models(corner.section, config.CELL_SEED + 1),
                                     title + (f"cell standby seed {config.CELL_SEED + 1}",))
    yield "bitline roles", bitlines.role_deck(bitlines.role_layout(extraction, corner), nominal,
                                              title + (column.nominal_section(corner),))


def standby_tasks(extraction, corner, path):
    """The standby runs of the macro step's CI point, as (kind, task)."""
    setup = macro.setup_for(extraction, corner, path)
    for kind, part in (("periphery with tables", macro.PARTS), ("column run", macro.COLUMN),
                       ("whole macro", macro.WHOLE)):
        yield kind, macro.standby_task(setup, part, standby.DESELECTED, macro.CHECK_PATTERN,
                                       macro.CHECK_TEMPS[0])[0]


def deck_benchmark(extraction, corner, path=None, folder=None):
    """Every kind of deck run alone, one after another. A standby run is its settling
    transient and, where it refines, the operating point from its end."""
    path = path or extraction.netlist
    base = Path(folder or config.BUILD / "run" / extraction.macro / "benchmark_decks")
    timings = [time_deck(kind, text, base / kind.replace(" ", "_"))
               for kind, text in plain_decks(extraction, corner, path)]
    for kind, task in standby_tasks(extraction, corner, path):
        run_folder = base / kind.replace(" ", "_")
        (circuit, netlist_path, models, part, state, levels, pattern, temp, tables, steps, _, _,
         extra, split, refine, steer) = task
        text = standby.deck(circuit, netlist_path, models, part, state, levels, pattern, temp,
                            tables, steps=steps, extra=extra, split=split, steer=steer)
        timings.append(time_deck(f"{kind}, settling transient", text, run_folder))
        if not refine:
            continue
        names, values = spice.read_raw(run_folder / "settling.raw")
        end = standby.end_point(circuit, split, part, names, values, run_folder)
        text = standby.deck(circuit, netlist_path, models, part, state, levels, pattern, temp,
                            tables, kind="refined", nodesets=sorted(end.items()), extra=extra,
                            split=split, steer=steer)
        timings.append(time_deck(f"{kind}, refining operating point", text,
                                 run_folder.with_name(run_folder.name + "_refined")))
    return timings


def processor():
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    return "unknown processor"


def deck_report(macro, corner, timings, made_by):
    lines = [f"One deck of each kind of {macro} at corner {corner.name}, run alone on one core, "
             f"one after another.",
             f"Made by: {made_by}",
             f"Host: {processor()}, {os.cpu_count()} cores.",
             "Wall is the whole ngspice run. Parse is ngspice's elapsed time less its analysis "
             "time, so it holds the kit's library, the subcircuit expansion and the control "
             "block's own work. Peak memory is the run's VmHWM.",
             "A sweep, slice, cell_read or cell_standby deck is one sample; for the other kinds "
             "a run per core-minute is given.",
             ""]
    header = ["deck", "wall (s)", "parse (s)", "analysis (s)", "iterations", "peak memory (MB)",
              "per core-minute"]
    rows = [[timing.kind, f"{timing.wall_s:.1f}", f"{timing.parse_s:.1f}",
             f"{timing.analysis_s:.1f}", str(timing.iterations), f"{timing.peak_mb:.0f}",
             f"{timing.per_core_minute:.2f}" + (" samples" if timing.kind in SAMPLE_KINDS
                                                else " runs")]
            for timing in timings]
    lines += table(header, rows)
    return "\n".join(lines) + "\n"
