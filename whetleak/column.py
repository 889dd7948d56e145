import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from . import cards, config, netlist, plots, spice, sweep
from .text import pa, table

BITLINES = ("BL0", "BR0", "BL1", "BR1")
SUPPLY = "VDD"
LINES = BITLINES + (SUPPLY,)  # the currents of a slice column, in the order they are kept
PORTS = (0, 1)
COLUMNS = 2  # independent data columns in one slice deck
READ_CELLS = 64
READ_TEMP = 25
READ_QUANTILE = 0.00135
CONFIDENCE = 0.95
AGREEMENT_SIGMAS = 2.0  # slice against cell_read, in combined standard errors
SUMMARY_QUANTILES = (0.5, 0.9, 0.98)


class SliceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Column:
    """The leaf cells of one data column of a macro, as its SPICE gives them."""
    macro: str
    bitcell: str
    rows: int
    others: tuple  # (leaf cell, instances) of the cells with no latch
    stored: tuple  # the bitcell's latch nodes, BL side and BR side
    cells: str  # SPICE text of the leaf cells

    @property
    def read_rows(self):
        return (0, self.rows - 1)


def column_for(extraction, path, rows=None):
    """The data column that extract found, with its leaf cells read from the netlist at path."""
    counts = extraction.column_cells
    bitcell = max(counts, key=counts.get)
    others = []
    for cell, count in counts.items():
        if cell == bitcell:
            continue
        roles = set(extraction.cells[cell].values())
        if "pull-up" in roles:
            raise SliceError(f"{cell} on a data column holds a latch but is not the bitcell "
                             f"{bitcell}, so its stored data is unknown")
        others.append((cell, count))
    text = netlist.leaf_text(path, [bitcell] + [cell for cell, _ in others])
    return Column(extraction.macro, bitcell, rows or counts[bitcell], tuple(others),
                  netlist.stored_nodes(path, bitcell), text)


def nominal_section(corner):
    return corner.section.removesuffix("_mm")


def flipped(stored, other, vdd):
    """Cells whose BL-side node does not hold 0 or whose BR-side node does not hold 1."""
    return (np.asarray(stored) >= vdd / 2) | (np.asarray(other) <= vdd / 2)


def _reader(figures, deck):
    """One printed value by name, which must be there."""
    def value(name):
        spice.require(figures, [name], deck, 1)
        return figures[name][0]
    return value


# BITLINE SLICE
@dataclass(frozen=True)
class Slice:
    column: Column
    temps: tuple
    vdd: float
    reads: bool = True
    columns: int = COLUMNS
    lowered: tuple = ()  # bitline voltages below VDD at which the bitline currents are read too
    lowered_temps: tuple = ()  # the temperatures at which they are

    def tag(self, temp):
        return sweep.Layout.temp_tag(temp)

    def volt_tag(self, volts):
        return f"{round(volts * 1e3):d}mv"


def slice_deck(layout, models, title, gmin=config.GMIN, extra=""):
    column, vdd = layout.column, layout.vdd
    if layout.reads and READ_TEMP not in layout.temps:
        raise SliceError(f"the slice reads at {READ_TEMP} C, which is not among {layout.temps}")
    sources, instances, nodesets = [], [], []
    bl_side, br_side = column.stored
    for c in range(layout.columns):
        sources.append(f"vvdd_c{c} vdd_c{c} 0 {vdd:g}")
        sources += [f"v{line.lower()}_c{c} {line.lower()}_c{c} 0 {vdd:g}" for line in BITLINES]
        ports = " ".join(f"{line.lower()}_c{c}" for line in BITLINES)
        for r in range(column.rows):
            name = f"xc{c}r{r}"
            instances.append(f"{name} {ports} wl0_r{r} wl1_r{r} vdd_c{c} 0 {column.bitcell}")
            nodesets.append(f".nodeset v({name}.{bl_side})=0 v({name}.{br_side})={vdd:g}")
        for kind, (cell, count) in enumerate(column.others):
            for k in range(count):
                instances.append(f"xc{c}o{kind}_{k} {ports} wl_other wl_other vdd_c{c} 0 {cell}")
    wordlines = [f"vwl{port}_r{r} wl{port}_r{r} 0 0" for r in range(column.rows) for port in PORTS]
    wordlines.append("vwl_other wl_other 0 0")

    control = []
    for temp in layout.temps:
        tag = layout.tag(temp)
        control.append(f"option temp={temp:g}")
        control += spice.kept("op", f"standby_{tag}")
        control += column_figures(layout, LINES, tag)
        if temp in layout.lowered_temps:
            control += lowered_control(layout, tag)
        if layout.reads and temp == READ_TEMP:
            for port in PORTS:
                for r in column.read_rows:
                    control.append(f"alter vwl{port}_r{r} dc={vdd:g}")
                    control += spice.kept("op", f"read{port}_r{r}")
                    for c in range(layout.columns):
                        control.append(spice.figure(f"i_read{port}_r{r}_c{c}",
                                                    f"-i(vbl{port}_c{c})"))
                        control.append(spice.figure(f"q_read{port}_r{r}_c{c}",
                                                    f"v(xc{c}r{r}.{bl_side})"))
                    control.append(f"alter vwl{port}_r{r} dc=0")
    return spice.render("bitline_slice.sp", macro=title[0], corner=title[1], sample=title[2],
                        models=models, gmin=f"{gmin:g}", cells=column.cells.strip(),
                        sources="\n".join(sources), wordlines="\n".join(wordlines),
                        instances="\n".join(instances), nodesets="\n".join(nodesets),
                        extra=extra, control="\n".join(control))


def column_figures(layout, lines, tag):
    """The currents of lines and every cell's two latch nodes in each column, after an
    operating point."""
    bl_side, br_side = layout.column.stored
    figures = []
    for c in range(layout.columns):
        for line in lines:
            figures.append(spice.figure(f"i_{line.lower()}_c{c}_{tag}",
                                        f"-i(v{line.lower()}_c{c})"))
        for r in range(layout.column.rows):
            figures.append(spice.figure(f"q_c{c}_r{r}_{tag}", f"v(xc{c}r{r}.{bl_side})"))
            figures.append(spice.figure(f"qb_c{c}_r{r}_{tag}", f"v(xc{c}r{r}.{br_side})"))
    return figures


def lowered_control(layout, tag):
    """Every bitline held at each lowered voltage in turn, its current and the cells' nodes
    read, and then every bitline back at VDD."""
    vdd = layout.vdd
    sources = [f"v{line.lower()}_c{c}" for c in range(layout.columns) for line in BITLINES]
    control = []
    for volts in layout.lowered:
        at = f"{tag}_{layout.volt_tag(volts)}"
        control += [f"alter {source} dc={volts:g}" for source in sources]
        control += spice.kept("op", f"lowered_{at}")
        control += column_figures(layout, BITLINES, at)
    control += [f"alter {source} dc={vdd:g}" for source in sources]
    return control


def collect_lowered(value, layout):
    """Bitline currents (lowered temperature, lowered voltage, column, BL0 BR0 BL1 BR1) and
    the cells' nodes (lowered temperature, lowered voltage, column, row) at the lowered
    voltages."""
    shape = (len(layout.lowered_temps), len(layout.lowered), layout.columns)
    currents = np.empty(shape + (len(BITLINES),))
    stored = np.empty(shape + (layout.column.rows,))
    other = np.empty_like(stored)
    for t, temp in enumerate(layout.lowered_temps):
        for v, volts in enumerate(layout.lowered):
            at = f"{layout.tag(temp)}_{layout.volt_tag(volts)}"
            for c in range(layout.columns):
                for j, line in enumerate(BITLINES):
                    currents[t, v, c, j] = value(f"i_{line.lower()}_c{c}_{at}")
                for r in range(layout.column.rows):
                    stored[t, v, c, r] = value(f"q_c{c}_r{r}_{at}")
                    other[t, v, c, r] = value(f"qb_c{c}_r{r}_{at}")
    return {"lowered": currents, "lowered_stored": stored, "lowered_other": other}


def collect_slice(figures, layout, deck):
    """Currents (temperature, column, BL0 BR0 BL1 BR1 VDD), stored nodes (temperature, column,
    row) and read currents (port, read row, column) of one slice run."""
    rows, columns, temps = layout.column.rows, layout.columns, layout.temps
    value = _reader(figures, deck)
    currents = np.empty((len(temps), columns, len(LINES)))
    stored = np.empty((len(temps), columns, rows))
    other = np.empty_like(stored)
    for t, temp in enumerate(temps):
        tag = layout.tag(temp)
        for c in range(columns):
            for j, line in enumerate(LINES):
                currents[t, c, j] = value(f"i_{line.lower()}_c{c}_{tag}")
            for r in range(rows):
                stored[t, c, r] = value(f"q_c{c}_r{r}_{tag}")
                other[t, c, r] = value(f"qb_c{c}_r{r}_{tag}")
    if np.any(currents <= 0):
        raise spice.SpiceError(f"deck {deck}: a bitline or supply current has the wrong sign")
    result = {"currents": currents, "stored": stored, "other": other}
    if layout.lowered:
        result.update(collect_lowered(value, layout))
        if np.any(result["lowered"] <= 0):
            raise spice.SpiceError(f"deck {deck}: a lowered bitline's current has the wrong "
                                   f"sign")
    if layout.reads:
        read_rows = layout.column.read_rows
        base = currents[temps.index(READ_TEMP)]
        reads = np.empty((len(PORTS), len(read_rows), columns))
        read_stored = np.empty_like(reads)
        for p, port in enumerate(PORTS):
            for i, r in enumerate(read_rows):
                for c in range(columns):
                    reads[p, i, c] = (value(f"i_read{port}_r{r}_c{c}")
                                      - base[c, BITLINES.index(f"BL{port}")])
                    read_stored[p, i, c] = value(f"q_read{port}_r{r}_c{c}")
        if np.any(reads <= 0):
            raise spice.SpiceError(f"deck {deck}: a read current has the wrong sign")
        result.update(reads=reads, read_stored=read_stored)
    return result


# CELL READ
@dataclass(frozen=True)
class ReadLayout:
    column: Column
    cells: int
    vdd: float
    temps: tuple

    def tag(self, temp):
        return sweep.Layout.temp_tag(temp)


def read_deck(layout, models, title, gmin=config.GMIN):
    column, vdd = layout.column, layout.vdd
    bl_side, br_side = column.stored
    instances, nodesets = [], []
    for k in range(layout.cells):
        instances.append(f"vvdd_k{k} vdd_k{k} 0 {vdd:g}")
        instances += [f"v{line.lower()}_k{k} {line.lower()}_k{k} 0 {vdd:g}" for line in BITLINES]
        ports = " ".join(f"{line.lower()}_k{k}" for line in BITLINES)
        instances.append(f"xk{k} {ports} wl0 wl1 vdd_k{k} 0 {column.bitcell}")
        nodesets.append(f".nodeset v(xk{k}.{bl_side})=0 v(xk{k}.{br_side})={vdd:g}")

    control = []
    for temp in layout.temps:
        tag = layout.tag(temp)
        control.append(f"option temp={temp:g}")
        control += spice.kept("op", f"off_{tag}")
        for k in range(layout.cells):
            for port in PORTS:
                control.append(spice.figure(f"i_bl{port}_k{k}_off_{tag}", f"-i(vbl{port}_k{k})"))
            control.append(spice.figure(f"q_k{k}_off_{tag}", f"v(xk{k}.{bl_side})"))
            control.append(spice.figure(f"qb_k{k}_off_{tag}", f"v(xk{k}.{br_side})"))
        for port in PORTS:
            control.append(f"alter vwl{port} dc={vdd:g}")
            control += spice.kept("op", f"read{port}_{tag}")
            for k in range(layout.cells):
                control.append(spice.figure(f"i_bl{port}_k{k}_read_{tag}", f"-i(vbl{port}_k{k})"))
                control.append(spice.figure(f"q_k{k}_read{port}_{tag}", f"v(xk{k}.{bl_side})"))
            control.append(f"alter vwl{port} dc=0")
    return spice.render("cell_read.sp", macro=title[0], corner=title[1], sample=title[2],
                        models=models, gmin=f"{gmin:g}", cells=column.cells.strip(),
                        instances="\n".join(instances), nodesets="\n".join(nodesets),
                        control="\n".join(control))


def collect_read(figures, layout, deck):
    """Read currents (temperature, port, cell) as the bitline current with the word line high
    less its value with every word line low, stored nodes (temperature, cell) with every word
    line low, and the BL-side node (temperature, port, cell) during each read."""
    value = _reader(figures, deck)
    temps, cells = layout.temps, layout.cells
    reads = np.empty((len(temps), len(PORTS), cells))
    read_stored = np.empty_like(reads)
    stored = np.empty((len(temps), cells))
    other = np.empty_like(stored)
    for t, temp in enumerate(temps):
        tag = layout.tag(temp)
        for k in range(cells):
            stored[t, k] = value(f"q_k{k}_off_{tag}")
            other[t, k] = value(f"qb_k{k}_off_{tag}")
            for p, port in enumerate(PORTS):
                reads[t, p, k] = (value(f"i_bl{port}_k{k}_read_{tag}")
                                  - value(f"i_bl{port}_k{k}_off_{tag}"))
                read_stored[t, p, k] = value(f"q_k{k}_read{port}_{tag}")
    if np.any(reads <= 0):
        raise spice.SpiceError(f"deck {deck}: a read current has the wrong sign")
    return {"reads": reads, "stored": stored, "other": other, "read_stored": read_stored}


# RUNS
def save(path, result, deck_text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part.npz")
    np.savez_compressed(temporary, deck=np.array(deck_text), **result)
    temporary.replace(path)


def load(path):
    """A saved run as (arrays, deck text). A damaged archive raises ValueError, so that run_one
    runs it again and findings names it."""
    stored = config.read_archive(path)
    return {key: array for key, array in stored.items() if key != "deck"}, str(stored["deck"])


def saved_arrays(kind, layout):
    """The arrays that a saved run of this kind holds."""
    if kind in ("read", "nominal read"):
        return ("reads", "stored", "other", "read_stored")
    return (("currents", "stored", "other") + (("reads", "read_stored") if layout.reads else ())
            + (("lowered", "lowered_stored", "lowered_other") if layout.lowered else ()))


def deck_for(kind, layout, models, title, gmin):
    if kind in ("read", "nominal read"):
        return read_deck(layout, models, title, gmin), collect_read
    return slice_deck(layout, models, title, gmin), collect_slice


def run_one(task):
    kind, layout, models, title, folder, output, gmin = task
    text, collect = deck_for(kind, layout, models, title, gmin)
    key = cards.keyed(text)
    if output.exists():
        try:
            result, stored_text = load(output)
            if stored_text == key and all(name in result for name in saved_arrays(kind, layout)):
                return output, result, 0.0
        except (OSError, ValueError, KeyError):
            pass
    start = time.monotonic()
    figures = spice.run(text, folder)
    result = collect(figures, layout, folder / "deck.sp")
    save(output, result, key)
    return output, result, time.monotonic() - start


def slice_folder(macro, corner):
    return config.BUILD / "slice" / macro / corner.name


def tasks_for(column, corner, samples, reads, gmin=config.GMIN):
    """Slice samples (seed 8000 + k), cell_read samples (8500 + k), and one slice and one
    cell_read at nominal models, each at every temperature of the corner."""
    base = slice_folder(column.macro, corner)
    runs = config.BUILD / "run" / column.macro / corner.name
    layout = Slice(column, tuple(corner.temps), corner.vdd, lowered=config.LOWERED_VOLTS,
                   lowered_temps=tuple(t for t in config.CHECK_TEMPS if t in corner.temps))
    read_layout = ReadLayout(column, READ_CELLS, corner.vdd, tuple(corner.temps))
    tasks = []
    for k in range(1, samples + 1):
        seed = config.SLICE_SEED + k
        tasks.append(("slice", layout, sweep.library_models(corner.section, seed),
                      (column.macro, corner.name, f"slice seed {seed}"), runs / f"slice_{seed}",
                      base / f"slice_{seed}.npz", gmin))
    for k in range(1, reads + 1):
        seed = config.READ_SEED + k
        tasks.append(("read", read_layout, sweep.library_models(corner.section, seed),
                      (column.macro, corner.name, f"cell read seed {seed}"), runs / f"read_{seed}",
                      base / f"read_{seed}.npz", gmin))
    section = nominal_section(corner)
    tasks.append(("nominal", layout, sweep.library_models(section),
                  (column.macro, corner.name, f"nominal ({section})"), runs / "slice_nominal",
                  base / "slice_nominal.npz", gmin))
    tasks.append(("nominal read", read_layout, sweep.library_models(section),
                  (column.macro, corner.name, f"nominal cell read ({section})"),
                  runs / "read_nominal", base / "read_nominal.npz", gmin))
    return tasks


def run_tasks(tasks, jobs, label, log=sys.stderr):
    """Every run, the slice decks first because they take two to three times a cell_read's."""
    results, seconds = {}, {}
    slices_first = sorted(tasks, key=lambda task: task[0] in ("read", "nominal read"))
    for task, (_, result, elapsed) in sweep.pooled(run_one, slices_first, jobs, label, log):
        results[task[5]] = result
        if elapsed:
            seconds.setdefault(task[0], []).append(elapsed)
    kinds = dict.fromkeys(task[0] for task in tasks)
    return ([(task[0], task[3][2], results[task[5]]) for task in tasks],
            {kind: seconds[kind] for kind in kinds if kind in seconds})


# FIGURES
def order_statistic_interval(values, quantile=READ_QUANTILE, confidence=CONFIDENCE):
    """The empirical quantile and its distribution-free interval from order statistics. The
    lower end is None where even the least draw is too high to bound the quantile."""
    values = np.sort(np.asarray(values, dtype=float))
    n = len(values)
    if n == 0 or not np.all(np.isfinite(values)):
        raise SliceError("no finite draws for an order statistic")
    alpha = 1 - confidence
    rank = max(1, math.ceil(n * quantile))
    low_rank = int(stats.binom.ppf(alpha / 2, n, quantile))
    high_rank = int(stats.binom.ppf(1 - alpha / 2, n, quantile)) + 1
    if high_rank > n:
        raise SliceError(f"{n} draws cannot bound the {quantile:g} quantile from above")
    low = values[low_rank - 1] if low_rank >= 1 else None
    return values[rank - 1], low, values[high_rank - 1], (low_rank, rank, high_rank)


def means_agree(first, second, sigmas=AGREEMENT_SIGMAS):
    """Whether two samples' means differ by at most `sigmas` combined standard errors, with the
    difference and its standard error."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if len(first) < 2 or len(second) < 2:
        raise SliceError("a mean comparison needs two draws on each side")
    difference = first.mean() - second.mean()
    error = math.hypot(first.std(ddof=1) / math.sqrt(len(first)),
                       second.std(ddof=1) / math.sqrt(len(second)))
    return bool(abs(difference) <= sigmas * error), difference, error


@dataclass
class Outcome:
    layout: Slice
    samples: list  # (title, result) of the slice samples
    reads: list  # (title, result) of the cell_read samples
    nominal: dict
    nominal_read: dict
    flipped: dict  # title -> flipped cells at standby, over every temperature and column
    read_flipped: int
    seconds: dict

    @property
    def usable(self):
        return [result for title, result in self.samples if not self.flipped[title]]

    def draws(self, line, temp):
        t = self.layout.temps.index(temp)
        j = LINES.index(line)
        return np.concatenate([result["currents"][t, :, j] for result in self.usable])

    def read_index(self, temp):
        """Where temp falls on the temperature axis of the cell_read results."""
        if temp not in self.layout.temps:
            raise SliceError(f"cell_read ran at {self.layout.temps} C, not at {temp:g} C")
        return self.layout.temps.index(temp)

    def cell_reads(self, port, temp=READ_TEMP):
        t, p = self.read_index(temp), PORTS.index(port)
        return np.concatenate([result["reads"][t, p] for _, result in self.reads
                               if not _read_flips(result, self.layout.vdd)])

    def slice_reads(self, port):
        p = PORTS.index(port)
        return np.concatenate([np.ravel(result["reads"][p]) for result in self.usable
                               if np.all(result["read_stored"] < self.layout.vdd / 2)])


def slice_flips(result, vdd):
    """Flipped cells of a slice run at standby, the lowered bitlines included."""
    count = int(np.sum(flipped(result["stored"], result["other"], vdd)))
    if "lowered_stored" in result:
        count += int(np.sum(flipped(result["lowered_stored"], result["lowered_other"], vdd)))
    return count


def _read_flips(result, vdd):
    return int(np.sum(flipped(result["stored"], result["other"], vdd))
               + np.sum(np.asarray(result["read_stored"]) >= vdd / 2))


def nominal_difference(found, port):
    """Largest relative difference of the nominal slice's reads from the nominal cell_read's."""
    t, p = found.read_index(READ_TEMP), PORTS.index(port)
    cells = found.nominal_read["reads"][t, p]
    rows_read = found.nominal["reads"][p]
    return float(np.max(np.abs(rows_read[..., None] / cells - 1)))


def outcome(layout, runs, seconds):
    vdd = layout.vdd
    samples = [(title, result) for kind, title, result in runs if kind == "slice"]
    if not samples:
        raise SliceError("there are no slice samples")
    reads = [(title, result) for kind, title, result in runs if kind == "read"]
    nominal, = [result for kind, _, result in runs if kind == "nominal"]
    nominal_read, = [result for kind, _, result in runs if kind == "nominal read"]
    for title, result in reads + [("nominal cell read", nominal_read)]:
        shape = np.shape(result["read_stored"])
        if len(shape) != 3 or shape[0] != len(layout.temps):
            raise SliceError(f"{title}: cell_read nodes of shape {shape} are not (temperature, "
                             f"port, cell) over {layout.temps} C")
    flips = {title: slice_flips(result, vdd) for title, result in samples}
    if slice_flips(nominal, vdd) or _read_flips(nominal_read, vdd):
        raise SliceError("a cell of a nominal run lost its data")
    read_flipped = sum(_read_flips(result, vdd) for _, result in reads)
    read_flipped += sum(int(np.sum(result["read_stored"] >= vdd / 2)) for _, result in samples
                        if layout.reads)
    found = Outcome(layout, samples, reads, nominal, nominal_read, flips, read_flipped, seconds)
    if not found.usable:
        raise SliceError("every slice sample has a flipped cell")
    return found


def slice_step(extraction, corner, samples, reads, made_by, jobs=1, log=sys.stdout):
    column = column_for(extraction, extraction.netlist)
    tasks = tasks_for(column, corner, samples, reads)
    runs, seconds = run_tasks(tasks, jobs, f"slice {extraction.macro} {corner.name}")
    found = outcome(tasks[0][1], runs, seconds)
    folder = slice_folder(extraction.macro, corner)
    text = report(found, corner, made_by)
    (folder / "report.txt").write_text(text)
    config.publish(f"slice_{extraction.macro}_{corner.name}.txt", text,
                   {"slice": samples, "cell_read": reads})
    histograms(folder / "bitline_histograms.png", found,
               f"{extraction.macro} {corner.name}: bitline current of the slice")
    log.write(text)
    return found


def _ua(value):
    return f"{value * 1e6:.4g}"


def report(found, corner, made_by):
    layout = found.layout
    column = layout.column
    seeds = len(found.samples)
    others = ", ".join(f"{count} {cell}" for cell, count in column.others)
    text = [
        f"Bitline slice of {column.macro} at corner {corner.name} ({corner.section}, "
        f"{corner.vdd:g} V).",
        f"Made by: {made_by}",
        f"Each slice deck holds {layout.columns} data columns of {column.rows} {column.bitcell} "
        f"and {others}, from the macro's SPICE. Supply and bitlines are held at VDD, every word "
        f"line is low, and every bitcell stores 0 on its BL side."
        + (f" At {' and '.join(f'{t:g}' for t in layout.lowered_temps)} C every bitline is then "
           f"held at {' and '.join(f'{v:g}' for v in layout.lowered)} V in turn, for the macro "
           f"step's check of its drawn tables." if layout.lowered else ""),
        f"Slice samples: seeds {config.SLICE_SEED + 1} to {config.SLICE_SEED + seeds}; cell_read "
        f"samples: seeds {config.READ_SEED + 1} to {config.READ_SEED + len(found.reads)}, "
        f"{READ_CELLS} cells each. One nominal slice on section {nominal_section(corner)}.",
        "",
        "RETENTION",
        f"Flipped cells at standby: {sum(found.flipped.values())} in {seeds} samples "
        f"({seeds - len(found.usable)} samples left out). Cells that lost their data during a "
        f"read: {found.read_flipped}.",
    ]
    for title, count in found.flipped.items():
        if count:
            text.append(f"  {title}: {count} flipped cells")

    text += ["", f"BITLINE CURRENT WITH EVERY WORD LINE LOW (pA; {layout.columns} draws a usable "
             "sample; mismatch factor is the mean over the nominal slice)"]
    header = ["bitline", "T (C)", "draws", "mean", "median", "q 0.9", "q 0.98", "sigma",
              "nominal", "mismatch factor"]
    rows = []
    for line in LINES:
        for t, temp in enumerate(layout.temps):
            draws = found.draws(line, temp)
            nominal = float(np.mean(found.nominal["currents"][t, :, LINES.index(line)]))
            rows.append([line, f"{temp:g}", str(len(draws)), pa(draws.mean())]
                        + [pa(np.quantile(draws, q)) for q in SUMMARY_QUANTILES]
                        + [pa(draws.std(ddof=1)), pa(nominal), f"{draws.mean() / nominal:.4f}"])
    text += table(header, rows)

    text += ["", "READ CURRENT (uA; bitline current with the word line high less its value with "
             "every word line low)"]
    header = ["port", "T (C)", "source", "cells", "mean", "sigma", "read_low_3sigma",
              f"{100 * CONFIDENCE:g}% interval", "ranks"]
    rows = []
    for port in PORTS:
        for temp in layout.temps:
            cells = found.cell_reads(port, temp)
            low, lower, upper, ranks = order_statistic_interval(cells)
            rows.append([str(port), f"{temp:g}", "cell_read", str(len(cells)), _ua(cells.mean()),
                         _ua(cells.std(ddof=1)), _ua(low),
                         f"[{'below the least' if lower is None else _ua(lower)}, {_ua(upper)}]",
                         "{}, {}, {}".format(*ranks)])
            if temp == READ_TEMP:
                rows_read = found.slice_reads(port)
                rows.append([str(port), f"{temp:g}",
                             f"slice rows {column.read_rows[0]} and {column.read_rows[1]}",
                             str(len(rows_read)), _ua(rows_read.mean()),
                             _ua(rows_read.std(ddof=1)), "-", "-", "-"])
    text += table(header, rows)
    text.append(f"At {READ_TEMP:g} C the slice and cell_read samples are different device draws "
                "(different seeds), so their means are compared within their standard errors:")
    for port in PORTS:
        agree, difference, error = means_agree(found.slice_reads(port), found.cell_reads(port))
        text.append(f"  port {port}: slice less cell_read {_ua(difference)} uA "
                    f"({100 * difference / found.cell_reads(port).mean():+.2f}%), standard error "
                    f"{_ua(error)} uA, {'within' if agree else 'outside'} "
                    f"{AGREEMENT_SIGMAS:g} standard errors")

    text.append("At nominal models every cell is the same device, so there the slice's rows and "
                f"cell_read at {READ_TEMP:g} C are the same draw:")
    t = found.read_index(READ_TEMP)
    for p, port in enumerate(PORTS):
        rows_read = found.nominal["reads"][p]
        cells = found.nominal_read["reads"][t, p]
        text.append(f"  port {port}: slice rows {_ua(rows_read.min())} to {_ua(rows_read.max())} "
                    f"uA, cell_read {_ua(cells.min())} to {_ua(cells.max())} uA, largest "
                    f"difference {100 * nominal_difference(found, port):.3f}%")

    text += ["", "RUN TIME (s of one core a deck)"]
    for kind, values in found.seconds.items():
        text.append(f"  {kind}: {len(values)} runs, mean {np.mean(values):.1f}, "
                    f"longest {np.max(values):.1f}")
    if not found.seconds:
        text.append("  every run was taken from build/, none was simulated")

    text += ["", "HISTOGRAMS OF THE BITLINE CURRENT (draws per bin, current over its median)"]
    for temp in layout.temps:
        columns = {line: found.draws(line, temp) / np.median(found.draws(line, temp))
                   for line in BITLINES}
        text += [f"{temp:g} C", plots.histogram_table(columns, RATIO_BINS, "current / median")]
    return "\n".join(text) + "\n"


RATIO_BINS = np.concatenate([[0], np.round(np.arange(0.7, 1.41, 0.05), 2), [np.inf]])


def histograms(path, found, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temps = found.layout.temps
    figure, axes = plt.subplots(len(BITLINES), len(temps), squeeze=False,
                                figsize=(3.2 * len(temps), 2.2 * len(BITLINES)))
    for r, line in enumerate(BITLINES):
        for t, temp in enumerate(temps):
            axis = axes[r][t]
            draws = found.draws(line, temp) * 1e12
            axis.hist(draws, bins=30, histtype="stepfilled", alpha=0.7)
            axis.set_title(f"{line}, {temp:g} C ({len(draws)} draws)", fontsize=9)
            axis.tick_params(labelsize=7)
            if r == len(BITLINES) - 1:
                axis.set_xlabel("bitline current (pA)", fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)

