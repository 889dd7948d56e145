import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, netlist, spice, sweep
from .text import table

SECTIONS = ("tt", "ss", "ff")
TEMP = 25
BLOCKS = spice.DECKS / "shared_blocks.sp"
TOLERANCE = 1e-3
# A difference below the simulator's own tolerances is not resolved by either run.
VOLTAGE_FLOOR = 1e-6  # ngspice's vntol
CURRENT_FLOOR = 1e-18  # the decks' abstol
BEGIN, END = "begin operating point", "end operating point"
VECTOR = re.compile(r"^(\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
KIT_DEVICE = re.compile(r"^m\.(.+)\.msky130_fd_pr__[a-z0-9_]+(#[a-z0-9_]+)$")
SHARED_DEVICE = re.compile(r"^m(x.+)(#[a-z0-9_]+)$")


class EquivalenceError(RuntimeError):
    pass


def vectors(text, deck):
    """Every vector that the deck's operating point printed, by name."""
    inside, found = False, {}
    for line in text.splitlines():
        line = line.strip()
        if line == BEGIN:
            inside = True
            continue
        if line == END:
            if not found:
                raise EquivalenceError(f"deck {deck}: the operating point printed nothing")
            return found
        if not inside or not line:
            continue
        match = VECTOR.match(line)
        if not match:
            raise EquivalenceError(f"deck {deck}: cannot read the line {line!r}")
        if match[1] in found:
            raise EquivalenceError(f"deck {deck}: {match[1]} printed twice")
        found[match[1]] = float(match[2])
    raise EquivalenceError(f"deck {deck}: no complete operating point in its output")


def canonical(name, form):
    """A vector's name with a device's own prefix removed, so both forms name it alike."""
    if name.endswith("#branch") or "#" not in name or name.endswith("#"):
        return name
    pattern = KIT_DEVICE if form == "kit" else SHARED_DEVICE
    match = pattern.match(name)
    if not match:
        raise EquivalenceError(f"{form} form: cannot name the device node {name}")
    return match[1] + match[2]


def kind_of(name):
    if name.endswith("#branch"):
        return "source current"
    if "#" in name and not name.endswith("#"):
        return "device node"
    return "node voltage"


@dataclass
class Difference:
    name: str
    kind: str
    kit: float
    shared: float

    @property
    def floor(self):
        return CURRENT_FLOOR if self.kind == "source current" else VOLTAGE_FLOOR

    @property
    def ratio(self):
        """The difference as a share of the bound, 0.1% of the larger or the floor."""
        bound = max(TOLERANCE * max(abs(self.kit), abs(self.shared)), self.floor)
        return abs(self.kit - self.shared) / bound

    @property
    def relative(self):
        larger = max(abs(self.kit), abs(self.shared))
        return abs(self.kit - self.shared) / larger if larger else 0.0


def compare(kit, shared):
    """Every vector of the two forms, matched by name; a vector in one form alone fails."""
    named = {}
    for form, found in (("kit", kit), ("shared", shared)):
        named[form] = {}
        for name, value in found.items():
            key = canonical(name, form)
            if key in named[form]:
                raise EquivalenceError(f"{form} form: two vectors are named {key}")
            named[form][key] = value
    alone = sorted(set(named["kit"]) ^ set(named["shared"]))
    if alone:
        raise EquivalenceError(f"{len(alone)} vectors are in one form only, first {alone[0]}")
    return [Difference(name, kind_of(name), named["kit"][name], named["shared"][name])
            for name in sorted(named["kit"])]


def worst(differences):
    if not differences:
        raise EquivalenceError("nothing to compare")
    return max(differences, key=lambda difference: difference.ratio)


def fingered(path):
    """The kit device lines of a netlist with nf above 1."""
    return sum(1 for subckt in netlist.parse(path).values() for instance in subckt.instances
               if instance.cell.startswith(netlist.DEVICE_PREFIX)
               and float(instance.params.get("nf", "1")) > 1)


def largest_resolved(differences):
    """The largest relative difference among those above the simulator's floors."""
    resolved = [difference for difference in differences
                if abs(difference.kit - difference.shared) > difference.floor]
    return max(resolved, key=lambda difference: difference.relative, default=None)


def block_of(name, owners):
    head = name.split("#")[0]
    if "." in head:
        return head.split(".")[0]
    if head not in owners:
        raise EquivalenceError(f"vector {name} belongs to no block")
    return owners[head]


def owners(instances, deck_text):
    """The block of each top-level node and source: the one instance that the node connects
    to, and for a source the block of its node."""
    found = {}
    for instance in instances:
        for node in instance.nodes:
            found.setdefault(node, set()).add(instance.name)
    blocks = {node: names.pop() for node, names in found.items() if len(names) == 1}
    for line in deck_text.splitlines():
        words = line.lower().split()
        if len(words) >= 3 and words[0][0] == "v" and words[1] in blocks:
            blocks[words[0]] = blocks[words[1]]
    return blocks


def render(macro, section, form, circuit, vdd, kit=config.KIT):
    return spice.render("equivalence.sp", macro=macro, section=section, form=form,
                        models=sweep.library_models(section, kit=kit), gmin=f"{config.GMIN:g}",
                        temp=TEMP, circuit=circuit, vdd=f"{vdd:g}")


def block_subckts(macro_path):
    subckts = netlist.parse(macro_path)
    wrappers = netlist.parse(BLOCKS)
    clash = sorted(set(subckts) & set(wrappers))
    if clash:
        raise EquivalenceError(f"{BLOCKS}: {clash[0]} is a subcircuit of the macro too")
    subckts.update(wrappers)
    return subckts


def kit_circuit(macro_path):
    return f'.include "{macro_path}"\n.include "{BLOCKS}"'


def shared_circuit(macro_path, section, folder, kit=config.KIT):
    subckts = block_subckts(macro_path)
    path = Path(folder) / "shared_blocks.sp"
    written = netlist.write_shared(subckts, netlist.top_instances(BLOCKS), path, section,
                                   "shared-model blocks", kit)
    return f'.include "{path}"', written


def run_form(task):
    macro, section, form, macro_path, folder, vdd, kit = task
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if form == "kit":
        circuit, written = kit_circuit(macro_path), None
    else:
        circuit, written = shared_circuit(macro_path, section, folder, kit)
    text = render(macro, section, form, circuit, vdd, kit)
    output = spice.output(text, folder)
    return vectors(output, folder / "deck.sp"), written


@dataclass
class SectionResult:
    section: str
    differences: list
    written: object  # the shared netlist record


def check(macro, jobs, vdd=1.8, kit=config.KIT, folder=None):
    macro_path = config.macro_netlist(macro, kit)
    base = Path(folder or config.BUILD / "run" / macro / "equivalence")
    tasks = [(macro, section, form, str(macro_path), str(base / section / form), vdd, kit)
             for section in SECTIONS for form in ("kit", "shared")]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(run_form, tasks))
    results = []
    for index, section in enumerate(SECTIONS):
        (kit_vectors, _), (shared_vectors, written) = done[2 * index], done[2 * index + 1]
        results.append(SectionResult(section, compare(kit_vectors, shared_vectors), written))
    return results


def missed(results):
    return [f"{result.section}: {worst(result.differences).name} differs by "
            f"{100 * worst(result.differences).relative:.3g}%"
            for result in results if worst(result.differences).ratio > 1]


def report(macro, results, draws, made_by):
    blocks = owners(netlist.top_instances(BLOCKS), (spice.DECKS / "equivalence.sp").read_text())
    written = results[0].written
    lines = [f"Shared-model netlists of {macro} against the kit's device subcircuits.",
             f"Made by: {made_by}",
             "",
             "BLOCKS",
             f"Operating point at {TEMP} C, gmin {config.GMIN:g}, of blocks of the macro's own "
             f"subcircuits (whetleak/decks/shared_blocks.sp) in both forms, nominal sections.",
             "Blocks on shared models: " + ", ".join(
                 f"{count} {kind.removeprefix(netlist.DEVICE_PREFIX)}"
                 for kind, count in written.devices.items())
             + f"; {written.multiplied} device lines with m above 1 and {written.fingered} with "
               f"nf above 1, against {fingered(config.macro_netlist(macro))} kit device lines "
               f"with nf above 1 in the macro's netlist.",
             f"Bound: {100 * TOLERANCE:g}% of the larger value, or {VOLTAGE_FLOOR:g} V and "
             f"{CURRENT_FLOOR:g} A where that is larger. Share is the difference over the bound.",
             ""]
    header = ["section", "block", "node voltages", "device nodes", "source currents",
              "worst share", "difference (%)", "at", "kit", "shared", "verdict"]
    rows = []
    for result in results:
        groups = {}
        for difference in result.differences:
            groups.setdefault(block_of(difference.name, blocks), []).append(difference)
        for block, members in sorted(groups.items()):
            high = worst(members)
            count = {kind: sum(member.kind == kind for member in members)
                     for kind in ("node voltage", "device node", "source current")}
            rows.append([result.section, block.removeprefix("x"), str(count["node voltage"]),
                         str(count["device node"]), str(count["source current"]),
                         f"{high.ratio:.3g}", f"{100 * high.relative:.3g}", high.name,
                         f"{high.kit:.9g}", f"{high.shared:.9g}",
                         "met" if high.ratio <= 1 else "miss"])
    lines += table(header, rows)
    largest = largest_resolved([difference for result in results
                                for difference in result.differences])
    if largest is not None:
        lines.append(f"Largest relative difference above the floors: "
                     f"{100 * largest.relative:.3g}% at {largest.name}.")
    lines += ["", "MISMATCH DRAW",
              f"{DRAW_DECKS * DRAW_INSTANCES} instances of each size at Vgs = 0 and |Vds| = VDD, "
              f"{TEMP} C, section {DRAW_SECTION}: the kit's subcircuits at ngspice seeds "
              f"{config.DRAW_KIT_SEED + 1} to {config.DRAW_KIT_SEED + DRAW_DECKS}, the shared "
              f"form at numpy seeds {config.DRAW_SHARED_SEED + 1} to "
              f"{config.DRAW_SHARED_SEED + DRAW_DECKS}, and the shared form again with each kit "
              f"instance's own drawn delvto.",
              f"Bound: mean and sigma of ln(I) within {DRAW_BOUND:g} standard errors of the "
              f"difference; with the kit's own delvto every instance within "
              f"{100 * TOLERANCE:g}%.",
              ""]
    header = ["device", "W/L (um)", "form", "n", "mean ln(I)", "SE", "sigma ln(I)", "SE",
              "mean (SE of difference)", "sigma (SE of difference)", "same draw worst (%)",
              "verdict"]
    rows = []
    for draw in draws:
        score_mean, score_sigma = draw.scores
        verdict = "miss" if draw.misses() else "met"
        for form, currents in (("kit", draw.kit), ("shared", draw.shared)):
            mean, sigma, se_mean, se_sigma = draw.moments(currents)
            first = form == "kit"
            rows.append([draw.kind.removeprefix(netlist.DEVICE_PREFIX) if first else "",
                         f"{draw.width:g}/{draw.length:g}" if first else "", form,
                         str(len(currents)), f"{mean:.4f}", f"{se_mean:.4f}", f"{sigma:.4f}",
                         f"{se_sigma:.4f}", f"{score_mean:.2f}" if first else "",
                         f"{score_sigma:.2f}" if first else "",
                         f"{100 * draw.same_draw:.3g}" if first else "",
                         verdict if first else ""])
    lines += table(header, rows)
    return "\n".join(lines) + "\n"


# MISMATCH DRAW
DRAW_SIZES = (("sky130_fd_pr__nfet_01v8", 0.74, 0.15), ("sky130_fd_pr__pfet_01v8", 0.55, 0.15))
DRAW_SECTION = "tt_mm"
DRAW_DECKS = 4
DRAW_INSTANCES = 250  # a deck; the kit's form costs about 1 MB an instance
DRAW_BOUND = 3.5  # standard errors of the difference
DELVTO = re.compile(r"delvto=\{[^{}]*\}")


def draw_lines(kind, width, length, count):
    """Instance lines of count devices at the leakage bias, each with its source ammeter."""
    lines = []
    for index in range(count):
        if netlist.p_channel(kind):
            lines += [f"x{index} 0 vdd s{index} vdd {kind} W={width:g} L={length:g}",
                      f"vs{index} vdd s{index} 0"]
        else:
            lines += [f"x{index} vdd 0 s{index} 0 {kind} W={width:g} L={length:g}",
                      f"vs{index} s{index} 0 0"]
    return lines


def draw_control(kind, count, form):
    control = []
    for index in range(count):
        control += [f"let tmp = i(vs{index})", f"echo is_{index} = $&tmp"]
        if form == "kit":
            control += [f"let tmp = @m.x{index}.m{kind}[delvto]", f"echo delvto_{index} = $&tmp"]
    return control


def draw_deck(macro, kind, width, length, form, seed, folder, vdd, given=None, kit=config.KIT):
    """One mismatch-draw deck: the kit's subcircuits drawing by ngspice's seed, the shared
    form drawing by numpy's, or the shared form carrying the kit's own drawn delvto."""
    lines = draw_lines(kind, width, length, DRAW_INSTANCES)
    models = sweep.library_models(DRAW_SECTION, seed if form == "kit" else None, kit)
    if form == "kit":
        devices = "\n".join(lines)
    else:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        source = folder / "devices.sp"
        source.write_text("\n".join(line for line in lines if line[0] == "x") + "\n")
        path = folder / "shared_devices.sp"
        netlist.write_shared({}, netlist.top_instances(source), path, DRAW_SECTION,
                             f"shared-model draw of {kind}", kit, seed=seed)
        if given is not None:
            _set_delvto(path, given)
        devices = "\n".join([f'.include "{path}"'] + [line for line in lines if line[0] == "v"])
    control = draw_control(kind, DRAW_INSTANCES, form)
    return spice.render("mismatch_draw.sp", macro=macro, section=DRAW_SECTION,
                        form=form if given is None else "shared with the kit's delvto",
                        seed=seed, models=models, gmin=f"{config.GMIN:g}", temp=TEMP,
                        vdd=f"{vdd:g}", devices=devices, control="\n".join(control))


def _set_delvto(path, given):
    lines = Path(path).read_text().splitlines()
    done = 0
    for number, line in enumerate(lines):
        if line.startswith("mx"):
            index = int(line.split()[0][2:])
            lines[number], count = DELVTO.subn(f"delvto={given[index]!r}", line)
            if count != 1:
                raise EquivalenceError(f"{path}: device mx{index} has no delvto to set")
            done += 1
    if done != len(given):
        raise EquivalenceError(f"{path}: {done} devices for {len(given)} drawn delvto values")
    Path(path).write_text("\n".join(lines) + "\n")


def run_draw(task):
    macro, kind, width, length, form, seed, folder, vdd, given, kit = task
    text = draw_deck(macro, kind, width, length, form, seed, folder, vdd, given, kit)
    figures = spice.run(text, folder)
    names = [f"is_{index}" for index in range(DRAW_INSTANCES)]
    if form == "kit" and given is None:
        names += [f"delvto_{index}" for index in range(DRAW_INSTANCES)]
    spice.require(figures, names, Path(folder) / "deck.sp", 1)
    currents = [float(figures[f"is_{index}"][0]) for index in range(DRAW_INSTANCES)]
    if min(currents) <= 0:
        raise EquivalenceError(f"deck {folder}/deck.sp: a source current that is not positive")
    delvto = ([float(figures[f"delvto_{index}"][0]) for index in range(DRAW_INSTANCES)]
              if form == "kit" and given is None else None)
    return currents, delvto


@dataclass
class Draw:
    kind: str
    width: float
    length: float
    kit: list  # source current of every kit instance
    shared: list  # of every shared-form instance, numpy's draw
    given: list  # of the shared form carrying each kit instance's own delvto
    delvto: list  # the kit's drawn delvto, in order

    def moments(self, currents):
        values = np.log(np.array(currents))
        count = len(values)
        mean, sigma = float(values.mean()), float(values.std(ddof=1))
        return mean, sigma, sigma / np.sqrt(count), sigma / np.sqrt(2 * (count - 1))

    @property
    def scores(self):
        """The differences of mean and sigma of ln(I) in standard errors of the difference."""
        kit, shared = self.moments(self.kit), self.moments(self.shared)
        mean = abs(kit[0] - shared[0]) / np.hypot(kit[2], shared[2])
        sigma = abs(kit[1] - shared[1]) / np.hypot(kit[3], shared[3])
        return float(mean), float(sigma)

    @property
    def same_draw(self):
        """The worst difference of the shared form carrying the kit's own delvto."""
        kit, given = np.array(self.kit), np.array(self.given)
        return float(np.max(np.abs(kit - given) / np.maximum(np.abs(kit), np.abs(given))))

    def misses(self):
        found = []
        if len(set(self.delvto)) < 2 or self.moments(self.kit)[1] == 0:
            found.append(f"{self.kind}: the kit's mismatch does not act, so nothing is judged")
            return found
        mean, sigma = self.scores
        if mean > DRAW_BOUND:
            found.append(f"{self.kind}: mean of ln(I) differs by {mean:.2f} standard errors")
        if sigma > DRAW_BOUND:
            found.append(f"{self.kind}: sigma of ln(I) differs by {sigma:.2f} standard errors")
        if self.same_draw > TOLERANCE:
            found.append(f"{self.kind}: with the kit's own delvto an instance differs by "
                         f"{100 * self.same_draw:.3g}%")
        return found


def draw_check(macro, jobs, vdd=1.8, kit=config.KIT, folder=None):
    base = Path(folder or config.BUILD / "run" / macro / "mismatch_draw")
    first = []
    for kind, width, length in DRAW_SIZES:
        label = kind.removeprefix(netlist.DEVICE_PREFIX)
        for deck in range(1, DRAW_DECKS + 1):
            first.append((macro, kind, width, length, "kit", config.DRAW_KIT_SEED + deck,
                          str(base / f"{label}_kit_{deck}"), vdd, None, kit))
            first.append((macro, kind, width, length, "shared", config.DRAW_SHARED_SEED + deck,
                          str(base / f"{label}_shared_{deck}"), vdd, None, kit))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(run_draw, first))
        second = [(macro, kind, width, length, "shared", seed, folder.replace("_kit_", "_given_"),
                   vdd, delvto, kit)
                  for (macro, kind, width, length, form, seed, folder, vdd, _, kit), (_, delvto)
                  in zip(first, done) if form == "kit"]
        given = list(pool.map(run_draw, second))
    draws = []
    for kind, width, length in DRAW_SIZES:
        rows = [(task, result) for task, result in zip(first, done) if task[1] == kind]
        kit_rows = [result for task, result in rows if task[4] == "kit"]
        shared_rows = [result for task, result in rows if task[4] == "shared"]
        given_rows = [result for task, result in zip(second, given) if task[1] == kind]
        draws.append(Draw(kind, width, length,
                          [value for currents, _ in kit_rows for value in currents],
                          [value for currents, _ in shared_rows for value in currents],
                          [value for currents, _ in given_rows for value in currents],
                          [value for _, delvto in kit_rows for value in delvto]))
    return draws
