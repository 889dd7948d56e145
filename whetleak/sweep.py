import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass

import numpy as np

from . import cards, config, spice
from .netlist import CHANNEL_ROLES, p_channel, polarity, role_tag

KINDS = {"fit": config.FIT_SEED, "holdout": config.HOLDOUT_SEED}
STACK = "dummy stack"
STACK_FIGURES = ("bitline", "bottom", "inner")
HOLD = (1e3, 1e20)  # Ohm from each stack's inner node to ground, in the sweeps and at its point


@dataclass(frozen=True)
class Layout(config.OnGrid):
    """What one sweep deck holds and the names under which it prints it."""
    roles: tuple  # (role, model, W, L)
    instances: int
    temps: tuple
    vdd: float
    stacks: int = 0  # dummy-cell stacks, each an access device over an off device
    stack_geometry: tuple = ()  # model, W, L of both stack devices

    def devices(self):
        for role, model, width, length in self.roles:
            for index in range(self.instances):
                yield role, f"{role_tag(role)}{index}", model, width, length

    @staticmethod
    def temp_tag(temp):
        return f"t{temp:g}".replace("-", "m")


def layout_for(extraction, corner, temps=None, instances=config.INSTANCES,
               stacks=config.STACKS):
    roles = tuple((role, *extraction.geometry[role]) for role in CHANNEL_ROLES
                  if role in extraction.geometry)
    if not any(extraction.stacked.values()):
        stacks = 0
    geometry = tuple(extraction.geometry["access"]) if stacks else ()
    return Layout(roles, instances, tuple(temps or corner.temps), corner.vdd, stacks, geometry)


def library_models(section, seed=None, kit=config.KIT):
    """The kit's model library by section, with the mismatch seed where one is given."""
    line = f'.lib "{config.model_library(kit)}" {section}'
    return line if seed is None else f"{line}\n.option seed={seed}"


def kit_models(corner, seed, kit=config.KIT):
    return library_models(corner.section, seed, kit)


def header_models(header):
    return f'.include "{header}"'


def deck(layout, models, title, gmin=config.GMIN):
    devices = []
    for role, name, model, width, length in layout.devices():
        channel = "p" if p_channel(model) else "n"
        devices.append(f"x{name} d{name} g{channel} s{name} 0 {model} W={width} L={length}")
        devices.append(f"vd{name} d{channel} d{name} 0")
        devices.append(f"vs{name} s{name} 0 0")

    # The stack's upper device takes the dummy cell's terminal order (X6 over X5), and the
    # lower device's source is read alone. Through the sweeps the stacks' bitline is at 0 V and
    # each inner node is held by 1 kOhm, because a floating inner node slows every sweep point
    # by a third. For the stacks' own operating point the hold is 1e20 Ohm, 1e-20 S against
    # the 1e-18 S of gmin.
    if layout.stacks:
        model, width, length = layout.stack_geometry
        devices.append("vbitline bitline 0 0")
    for k in range(layout.stacks):
        devices += [f"xstacktop{k} inner{k} 0 top{k} 0 {model} W={width} L={length}",
                    f"xstackbottom{k} inner{k} 0 bottom{k} 0 {model} W={width} L={length}",
                    f"vtop{k} bitline top{k} 0",
                    f"vbottom{k} bottom{k} 0 0",
                    f"rhold{k} inner{k} 0 {HOLD[0]:g}"]

    control = []
    step = config.VGS_STEP
    for temp in layout.temps:
        tag = layout.temp_tag(temp)
        control.append(f"option temp={temp:g}")
        sweeps = [("g", layout.vds_grid, config.VGS_GRID), ("c", layout.vds_check, config.VGS_CHECK)]
        for kind, vds_values, vgs in sweeps:
            for index, vds in enumerate(vds_values):
                control.append(f"alter vd dc={vds:g}")
                control += spice.kept(f"dc vg {vgs[0]:g} {vgs[-1]:g} {step:g}",
                                      f"{tag}_{kind}{index}")
                for _, name, *_ in layout.devices():
                    for terminal in ("d", "s"):
                        control.append(spice.figure(f"i{terminal}_{name}_{tag}_{kind}{index}",
                                                    f"i(v{terminal}{name})"))
        start, stop, vtcc_step = config.VTCC_SWEEP
        control.append(f"alter vd dc={config.VDS_REF:g}")
        control.append(f"dc vg {start:g} {stop:g} {vtcc_step:g}")
        for role, name, model, width, length in layout.devices():
            target = config.ICC_PER_SQUARE * width / length
            sign = "-" if p_channel(model) else ""
            control.append(f"meas dc vtcc_{name}_{tag} when i(vd{name})={sign}{target:.6g}")
        if layout.stacks:
            control += [f"alter rhold{k} = {HOLD[1]:g}" for k in range(layout.stacks)]
            control.append(f"alter vbitline dc={layout.vdd:g}")
            control += spice.kept("op", f"{tag}_stacks")
            for k in range(layout.stacks):
                values = (f"i(vtop{k})", f"i(vbottom{k})", f"v(inner{k})")
                for figure, value in zip(STACK_FIGURES, values):
                    control.append(spice.figure(f"stack_{figure}{k}_{tag}", value))
            control.append("alter vbitline dc=0")
            control += [f"alter rhold{k} = {HOLD[0]:g}" for k in range(layout.stacks)]
    return spice.render("device_sweep.sp", macro=title[0], corner=title[1], sample=title[2],
                        models=models, gmin=f"{gmin:g}", vds_ref=f"{config.VDS_REF:g}",
                        devices="\n".join(devices), control="\n".join(control))


def point_deck(layout, models, title, points, gmin=config.GMIN):
    """The sweep deck's devices at single operating points (temp, Vgs, Vds)."""
    control = []
    for index, (temp, vgs, vds) in enumerate(points):
        control += [f"option temp={temp:g}", f"alter vg dc={vgs:g}", f"alter vd dc={vds:g}"]
        control += spice.kept("op", f"p{index}")
        for _, name, *_ in layout.devices():
            for terminal in ("d", "s"):
                control.append(spice.figure(f"i{terminal}_{name}_p{index}",
                                            f"i(v{terminal}{name})"))
    text = deck(layout, models, title, gmin)
    body, _, _ = text.partition(".control\n")
    return body + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def collect_points(figures, layout, count, deck_name):
    """Drain and source current per role, shape (points, instances), p-channel made positive."""
    data = {}
    for role, model, *_ in layout.roles:
        sign = polarity(model)
        tag = role_tag(role)
        values = {terminal: np.empty((count, layout.instances)) for terminal in ("id", "is")}
        for index in range(count):
            for k in range(layout.instances):
                for terminal in ("id", "is"):
                    key = f"{terminal}_{tag}{k}_p{index}"
                    spice.require(figures, [key], deck_name, 1)
                    values[terminal][index, k] = sign * figures[key][0]
        data[role] = values
    return data


def collect(figures, layout, deck_name):
    """Arrays per role from the printed figures, with p-channel currents made positive."""
    data = {}
    grid_vgs, check_vgs = len(config.VGS_GRID), len(config.VGS_CHECK)
    for role, model, width, length in layout.roles:
        sign = polarity(model)
        tag = role_tag(role)
        shapes = {"g": (len(layout.vds_grid), grid_vgs), "c": (len(layout.vds_check), check_vgs)}
        arrays = {f"{terminal}_{kind}": np.empty((len(layout.temps), layout.instances) + shape)
                  for terminal in ("id", "is") for kind, shape in shapes.items()}
        vtcc = np.empty((len(layout.temps), layout.instances))
        for t, temp in enumerate(layout.temps):
            ttag = layout.temp_tag(temp)
            for k in range(layout.instances):
                name = f"{tag}{k}"
                for kind, (rows, points) in shapes.items():
                    for j in range(rows):
                        for terminal in ("id", "is"):
                            key = f"{terminal}_{name}_{ttag}_{kind}{j}"
                            spice.require(figures, [key], deck_name, points)
                            arrays[f"{terminal}_{kind}"][t, k, j] = sign * figures[key]
                key = f"vtcc_{name}_{ttag}"
                spice.require(figures, [key], deck_name, 1)
                vtcc[t, k] = figures[key][0]
        for key, values in arrays.items():
            if np.any(values <= 0):
                raise spice.SpiceError(f"deck {deck_name}: {role} current {key} has the wrong sign")
        data[role] = dict(arrays, vtcc=vtcc)
    if layout.stacks:
        data[STACK] = collect_stacks(figures, layout, deck_name)
    return data


def collect_stacks(figures, layout, deck_name):
    """Bitline current, lower channel current and inner node voltage of every stack, shape
    (temperatures, stacks)."""
    stacks = {figure: np.empty((len(layout.temps), layout.stacks)) for figure in STACK_FIGURES}
    for t, temp in enumerate(layout.temps):
        for k in range(layout.stacks):
            for figure in STACK_FIGURES:
                key = f"stack_{figure}{k}_{layout.temp_tag(temp)}"
                spice.require(figures, [key], deck_name, 1)
                stacks[figure][t, k] = figures[key][0]
    if np.any(stacks["bitline"] <= 0) or np.any(stacks["bottom"] <= 0):
        raise spice.SpiceError(f"deck {deck_name}: a dummy stack's current has the wrong sign")
    if np.any(stacks["inner"] <= 0) or np.any(stacks["inner"] >= layout.vdd):
        raise spice.SpiceError(f"deck {deck_name}: a dummy stack's inner node lies outside "
                               f"0 to {layout.vdd:g} V")
    return stacks


def save(path, data, layout, deck_text):
    arrays = {"deck": np.array(deck_text), "temps": np.array(layout.temps, dtype=float),
              "vdd": np.array(layout.vdd)}
    for role, values in data.items():
        for key, array in values.items():
            arrays[f"{role}|{key}"] = array
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part.npz")
    np.savez_compressed(temporary, **arrays)
    temporary.replace(path)


def load(path):
    """A saved sample as (data, temps, vdd, deck text). A damaged archive raises ValueError, so
    that run_one sweeps it again and fit names it."""
    stored = config.read_archive(path)
    data = {}
    for key, array in stored.items():
        if "|" in key:
            role, name = key.split("|")
            data.setdefault(role, {})[name] = array
    return data, stored["temps"].tolist(), float(stored["vdd"]), str(stored["deck"])


def run_one(task):
    layout, models, title, folder, output, gmin = task
    text = deck(layout, models, title, gmin)
    key = cards.keyed(text)
    if output.exists():
        try:
            if load(output)[3] == key:
                return output, 0.0
        except (OSError, ValueError, KeyError):
            pass
    start = time.monotonic()
    figures = spice.run(text, folder)
    save(output, collect(figures, layout, folder / "deck.sp"), layout, key)
    return output, time.monotonic() - start


def sample_paths(macro, corner, kind, count):
    seed0 = KINDS[kind]
    base = config.BUILD / "sweep" / macro / corner.name
    return [(seed0 + k, base / f"{kind}_{seed0 + k}.npz") for k in range(1, count + 1)]


def sweep(extraction, corner, counts, jobs, log=sys.stderr):
    layout = layout_for(extraction, corner)
    tasks = []
    for kind, count in counts.items():
        for seed, output in sample_paths(extraction.macro, corner, kind, count):
            folder = config.BUILD / "run" / extraction.macro / corner.name / f"{kind}_{seed}"
            title = (extraction.macro, corner.name, f"{kind} seed {seed}")
            tasks.append((layout, kit_models(corner, seed), title, folder, output, config.GMIN))
    for _ in pooled(run_one, tasks, jobs, f"sweep {extraction.macro} {corner.name}", log):
        pass
    return layout


def call(job):
    """One (function, task) pair, so that one pool can run tasks of several kinds."""
    function, task = job
    return function(task)


def longest_first(pool, function, tasks, cost):
    """pool.map over tasks handed out in falling cost, with the results in the tasks' order."""
    order = sorted(range(len(tasks)), key=lambda index: -cost(tasks[index]))
    done = dict(zip(order, pool.map(function, [tasks[index] for index in order])))
    return [done[index] for index in range(len(tasks))]


def pooled(function, tasks, jobs, label, log=sys.stderr, kept=()):
    """Run function on every task in a pool of jobs processes, yielding (task, result) as each
    finishes. An exception of a kind in kept is yielded as the result; any other stops the
    pool and is raised."""
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(function, task): task for task in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            error = future.exception()
            if error is not None and not isinstance(error, tuple(kept)):
                pool.shutdown(cancel_futures=True)
                raise error
            yield futures[future], error if error is not None else future.result()
            progress(log, label, done, len(tasks))


def progress(log, label, done, total, width=30):
    filled = width * done // total
    end = "\n" if done == total else ""
    if log.isatty():
        log.write(f"\r{label} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}{end}")
    elif done == total or done % max(1, total // 10) == 0:
        log.write(f"{label}: {done}/{total}\n")
    log.flush()
