import os
import re
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset filetype=binary\n"

FIGURE = re.compile(r'^"?([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)"?\s*$')
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# Lines that void a run: ngspice's error reports and the analyses it gave up on.
FAILURE = re.compile(r"\berror\b|\baborted\b|singular matrix|timestep too small|"
                     r"gmin stepping failed|source stepping failed|no convergence|"
                     r"\bfailed\b|out of interval|not found", re.IGNORECASE)
# ngspice's own reports that it found no solution, and the line with which it then gives up
NONCONVERGENCE = re.compile(r"timestep too small|gmin stepping failed|source stepping failed|"
                            r"no convergence", re.IGNORECASE)
GAVE_UP = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)


# A figure kept in the binary raw file of the analysis above it, read back by run
KEPT = re.compile(r"^write (\S+\.raw)$")
DECLARED = re.compile(r"^\* figure (\S+) = (-?)([vi]\(\S+\))$")


class SpiceError(RuntimeError):
    pass


class NonConvergence(SpiceError):
    """ngspice ran the deck to its end and found no solution; nothing else failed."""


def logical(text, source):
    """The lines of SPICE text as (place, line), comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((f"{source}:{number}", line))
    return lines


def render(template, **fields):
    text = (DECKS / template).read_text()
    try:
        return text.format(**fields)
    except (KeyError, IndexError) as error:
        raise SpiceError(f"deck {template}: no value for field {error}") from None


def parse(text, deck):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, values = match.groups()
        words = values.split()
        if not words or not all(NUMBER.match(word) for word in words):
            raise SpiceError(f"deck {deck}: figure {name} is not a number: {values!r}")
        if name in figures:
            raise SpiceError(f"deck {deck}: figure {name} printed twice")
        figures[name] = np.array([float(word) for word in words])
    return figures


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def kept(analysis, raw):
    """An analysis and the write that keeps its vectors for the figures below it."""
    return [analysis, f"write {raw}.raw"]


def figure(name, expression):
    """A figure of the analysis above it, as a vector of its raw file or that vector negated.
    ngspice took about half of a sweep deck's run time over a let and an echo per figure."""
    return f"* figure {name} = {expression}"


def run(deck_text, folder, name="deck.sp"):
    """Run one deck with ngspice in its own folder and return its figures, printed or kept."""
    figures = parse(output(deck_text, folder, name), Path(folder) / name)
    for key, values in kept_figures(deck_text, folder, Path(folder) / name).items():
        if key in figures:
            raise SpiceError(f"deck {Path(folder) / name}: figure {key} printed twice")
        figures[key] = values
    return figures


def kept_figures(deck_text, folder, deck):
    """The figures that a deck declares, each from the raw file written above it. They are
    rounded to six significant digits, the precision of ngspice's echo with which the decks
    printed them before, so every figure downstream stays as it was."""
    figures, raws, raw = {}, {}, None
    for line in deck_text.splitlines():
        line = line.strip()
        match = KEPT.match(line)
        if match:
            raw = match[1]
            raws[raw] = None
            continue
        match = DECLARED.match(line)
        if not match:
            if line.startswith("* figure"):
                raise SpiceError(f"deck {deck}: garbled figure line {line!r}")
            continue
        name, sign, vector = match.groups()
        if raw is None:
            raise SpiceError(f"deck {deck}: figure {name} follows no write")
        if raws[raw] is None:
            raws[raw] = read_raw(Path(folder) / raw)
        names, values = raws[raw]
        vector = vector.lower()
        if vector not in names:
            raise SpiceError(f"deck {deck}: {raw} holds no {vector} for figure {name}")
        if name in figures:
            raise SpiceError(f"deck {deck}: figure {name} printed twice")
        column = values[:, names.index(vector)]
        figures[name] = printed(-column if sign else column)
    for raw in raws:
        (Path(folder) / raw).unlink(missing_ok=True)
    return figures


def printed(values):
    return np.array([float(f"{value:.6G}") for value in values])


def read_raw(path):
    """Names and values (points, names) of an ngspice binary raw file."""
    try:
        with open(path, "rb") as handle:
            header = {}
            names = []
            while True:
                line = handle.readline()
                if not line:
                    raise SpiceError(f"{path}: no binary data")
                text = line.decode("ascii", "replace").strip()
                if text == "Binary:":
                    break
                key, _, value = text.partition(":")
                if key == "Variables":
                    count = int(header["No. Variables"])
                    for _ in range(count):
                        words = handle.readline().decode("ascii", "replace").split()
                        if len(words) < 3:
                            raise SpiceError(f"{path}: garbled variable line")
                        names.append(words[1])
                else:
                    header[key] = value.strip()
            if header.get("Flags") != "real":
                raise SpiceError(f"{path}: flags {header.get('Flags')!r}, not real")
            points = int(header["No. Points"])
            values = np.frombuffer(handle.read(), dtype="<f8")
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    except (KeyError, ValueError) as error:
        raise SpiceError(f"{path}: garbled header ({error})") from None
    if not names or values.size != points * len(names):
        raise SpiceError(f"{path}: {values.size} values for {points} points of "
                         f"{len(names)} names")
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: values that are not finite")
    return names, values.reshape(points, len(names))


def output(deck_text, folder, name="deck.sp"):
    """Run one deck with ngspice in its own folder and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"deck {deck}: ngspice is not installed") from None
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    bad = failures(result.stdout) + failures(result.stderr)
    if non_convergence(result.returncode, bad):
        stuck = next(line for line in bad if NONCONVERGENCE.search(line))
        raise NonConvergence(f"deck {deck}: ngspice found no solution: {stuck}")
    if result.returncode != 0:
        raise SpiceError(f"deck {deck}: ngspice exited with {result.returncode}: "
                         f"{_tail(result.stderr or result.stdout)}")
    if bad:
        raise SpiceError(f"deck {deck}: ngspice reported: {bad[0]}")
    return result.stdout


def non_convergence(returncode, bad):
    """Whether a run failed only because ngspice found no solution: it exited by itself (0,
    or 1 after giving up), reported non-convergence, and every other line it flagged is its
    giving up. A run killed by a signal, a deck error or any other report is not."""
    return (returncode in (0, 1) and any(NONCONVERGENCE.search(line) for line in bad)
            and all(NONCONVERGENCE.search(line) or GAVE_UP.search(line) for line in bad))


def require(figures, names, deck, length=None):
    for name in names:
        if name not in figures:
            raise SpiceError(f"deck {deck}: figure {name} is missing")
        if length is not None and len(figures[name]) != length:
            raise SpiceError(f"deck {deck}: figure {name} has {len(figures[name])} values, "
                             f"not {length}")
        if not np.all(np.isfinite(figures[name])):
            raise SpiceError(f"deck {deck}: figure {name} is not finite")
    return figures


def _tail(text, lines=3):
    return " | ".join(text.strip().splitlines()[-lines:])
