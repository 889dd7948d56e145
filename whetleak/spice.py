import os
import re
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

FIGURE = re.compile(r'^"?([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)"?\s*$')
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# Lines that void a run: ngspice's error reports and the analyses it gave up on.
FAILURE = re.compile(r"\berror\b|\baborted\b|singular matrix|timestep too small|"
                     r"gmin stepping failed|source stepping failed|no convergence|"
                     r"\bfailed\b|out of interval|not found", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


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


def run(deck_text, folder, name="deck.sp"):
    """Run one deck with ngspice in its own folder and return its printed figures."""
    return parse(output(deck_text, folder, name), Path(folder) / name)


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
    if result.returncode != 0:
        raise SpiceError(f"deck {deck}: ngspice exited with {result.returncode}: "
                         f"{_tail(result.stderr or result.stdout)}")
    bad = failures(result.stdout) + failures(result.stderr)
    if bad:
        raise SpiceError(f"deck {deck}: ngspice reported: {bad[0]}")
    return result.stdout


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
