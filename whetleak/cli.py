import argparse
import os
import shlex
import sys
import time

from . import (benchmark, bitlines, cards, cells, column, config, equivalence, findings, fit,
               liberty, lognormal, macro, mismatch, netlist, pins, predict, spice, standby,
               sweep)
from .steps import equivalence_step, extract_path, extract_step, fit_step
from .bench import device_bench, slice_bench


BENCHES = {"device": device_bench, "slice": slice_bench}


def count(least, most=None):
    """An argparse type for a whole number from least to most, refused with its range."""
    allowed = f"{least} or more" if most is None else f"{least} to {most}"

    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number in the allowed "
                                             f"range, {allowed}") from None
        if value < least or (most is not None and value > most):
            raise argparse.ArgumentTypeError(f"{value} is outside the allowed range, {allowed}")
        return value

    return parse


def _common(parser):
    parser.add_argument("--macro", default=config.MACROS[0], choices=config.MACROS)
    parser.add_argument("--corner", default="tt", choices=sorted(config.CORNERS))
    parser.add_argument("--kit", default=config.KIT)


def _jobs(parser):
    parser.add_argument("--jobs", type=count(*config.JOBS_RANGE),
                        default=len(os.sched_getaffinity(0)))


def _counts(parser, fit_samples, holdout_samples):
    parser.add_argument("--samples", type=count(*config.FIT_SAMPLES_RANGE), default=fit_samples,
                        help="fit samples")
    parser.add_argument("--holdout", type=count(*config.HOLDOUT_RANGE), default=holdout_samples,
                        help="holdout samples")


def _slice_counts(parser):
    parser.add_argument("--samples", type=count(*config.SLICE_RANGE),
                        default=config.CI_SLICE_SAMPLES, help="slice samples")
    parser.add_argument("--reads", type=count(*config.SLICE_RANGE),
                        default=config.CI_READ_SAMPLES, help="cell_read samples")
    _jobs(parser)


def build_parser():
    parser = argparse.ArgumentParser(prog="whetleak")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("extract", help="device roles and column makeup of a macro")
    _common(command)
    command.add_argument("--netlist", help="SPICE netlist in place of the kit's")

    command = commands.add_parser("sweep", help="sweep decks of the bitcell devices")
    _common(command)
    _counts(command, config.CI_FIT_SAMPLES, config.CI_HOLDOUT_SAMPLES)
    _jobs(command)

    command = commands.add_parser("fit", help="subthreshold law per role and temperature")
    _common(command)
    _counts(command, config.CI_FIT_SAMPLES, config.CI_HOLDOUT_SAMPLES)

    command = commands.add_parser("predict", help="off-cell leakage of each bitline")
    _common(command)
    _jobs(command)

    command = commands.add_parser("slice", help="Monte Carlo of a bitline slice and cell reads")
    _common(command)
    _slice_counts(command)

    command = commands.add_parser("findings", help="which method held, the model against the "
                                  "slice, and the findings rows")
    _common(command)
    _slice_counts(command)

    command = commands.add_parser("equivalence", help="the shared-model netlists against the "
                                  "kit's device subcircuits")
    _common(command)
    _jobs(command)

    command = commands.add_parser("benchmark", help="parse and operating point of the periphery "
                                  "and the whole macro, one run at a time")
    _common(command)
    command.add_argument("--kit-limit", type=float, default=benchmark.KIT_LIMIT,
                         help="seconds for the periphery on the kit's subcircuits")
    command.add_argument("--decks", action="store_true",
                         help="one deck of each kind alone, into reports/benchmarks.txt")

    command = commands.add_parser("macro", help="the macro's standby leakage from its parts, "
                                  "checked against the whole macro")
    _common(command)
    command.add_argument("--cells", type=count(*config.CELL_RANGE), default=None,
                         help="cell_standby samples (default 50, or 10 with --ci)")
    command.add_argument("--samples", type=count(*config.MACRO_RANGE), default=None,
                         help="macro samples under mismatch, each run in both starts (default 20, or 2 "
                              "with --ci)")
    command.add_argument("--slices", type=count(*config.SLICE_RANGE), default=None,
                         help="slice samples of the stored slice that the drawn tables are "
                              "checked against (default 200, or 50 with --ci)")
    command.add_argument("--reads", type=count(*config.SLICE_RANGE), default=None,
                         help="cell_read samples of that slice (default 200, or 50 with --ci)")
    command.add_argument("--ci", action="store_true",
                         help="only the deselected state at 25 C with every cell storing 1, "
                              "nominal and under mismatch")
    _jobs(command)

    command = commands.add_parser("pins", help="input pin capacitance from a transient of "
                                  "the periphery")
    _common(command)

    command = commands.add_parser("liberty", help="the leakage Liberty of each temperature "
                                  "from the macro step's figures and the pin capacitance")
    _common(command)

    command = commands.add_parser("run", help="every built step")
    _common(command)
    command.add_argument("--ci", action="store_true", help="the fixed CI sample")
    _jobs(command)

    command = commands.add_parser("bench", help="a bench that signoff runs")
    command.add_argument("name", choices=sorted(BENCHES))
    command.add_argument("--macro", default=config.MACROS[0], choices=config.MACROS)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    made_by = "whetleak " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    try:
        if args.command == "bench":
            return BENCHES[args.name](args.macro)
        corner = config.CORNERS[args.corner]
        if args.command == "extract":
            timed("extract", extract_step, args.macro, args.kit, args.netlist, corner)
        elif args.command == "equivalence":
            timed("equivalence", equivalence_step, args.macro, args.kit, made_by, args.jobs)
        elif args.command == "benchmark" and args.decks:
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("benchmark", deck_benchmark_step, extraction, corner, made_by)
        elif args.command == "benchmark":
            timed("benchmark", benchmark_step, args.macro, args.kit, args.kit_limit, made_by)
        elif args.command == "sweep":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("sweep", sweep.sweep, extraction, corner,
                  {"fit": args.samples, "holdout": args.holdout}, args.jobs)
        elif args.command == "fit":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("fit", fit_step, extraction, corner, args.samples, args.holdout, made_by)
        elif args.command == "predict":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("predict", predict.predict_step, extraction, corner, made_by, args.jobs)
        elif args.command == "slice":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("slice", column.slice_step, extraction, corner, args.samples, args.reads,
                  made_by, args.jobs)
        elif args.command == "findings":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("findings", findings.findings_step, extraction, corner, args.samples,
                  args.reads, made_by, args.jobs)
        elif args.command == "macro":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("macro", macro.macro_step, extraction, corner, args.cells, made_by, args.jobs,
                  args.ci, None, sys.stdout, args.samples, slice_counts(args))
        elif args.command == "pins":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("pins", pins.pin_step, extraction, corner, made_by)
        elif args.command == "liberty":
            extraction = netlist.Extraction.load(extract_path(args.macro))
            timed("liberty", liberty.liberty_step, extraction, corner, made_by, args.kit)
        elif args.command == "run":
            fit_samples = config.CI_FIT_SAMPLES if args.ci else config.FULL_FIT_SAMPLES
            holdout = config.CI_HOLDOUT_SAMPLES if args.ci else config.FULL_HOLDOUT_SAMPLES
            extraction = timed("extract", extract_step, args.macro, args.kit, None, corner)
            timed("equivalence", equivalence_step, args.macro, args.kit, made_by, args.jobs)
            timed("sweep", sweep.sweep, extraction, corner,
                  {"fit": fit_samples, "holdout": holdout}, args.jobs)
            timed("fit", fit_step, extraction, corner, fit_samples, holdout, made_by)
            timed("predict", predict.predict_step, extraction, corner, made_by, args.jobs)
            slices = config.CI_SLICE_SAMPLES if args.ci else config.FULL_SLICE_SAMPLES
            reads = config.CI_READ_SAMPLES if args.ci else config.FULL_READ_SAMPLES
            timed("slice", column.slice_step, extraction, corner, slices, reads, made_by,
                  args.jobs)
            timed("macro", macro.macro_step, extraction, corner, None, made_by, args.jobs,
                  args.ci)
            timed("findings", findings.findings_step, extraction, corner, slices, reads, made_by,
                  args.jobs)
            if not args.ci:
                timed("pins", pins.pin_step, extraction, corner, made_by)
                timed("liberty", liberty.liberty_step, extraction, corner, made_by, args.kit)
    except (config.KitError, config.CheckoutError, netlist.NetlistError, spice.SpiceError,
            fit.FitError, lognormal.LognormalError, predict.PredictError, column.SliceError,
            findings.FindingsError, cards.CardError, equivalence.EquivalenceError,
            benchmark.BenchmarkError, macro.MacroError, standby.StandbyError,
            bitlines.TableError, cells.CellError, mismatch.MismatchError, liberty.LibertyError,
            pins.PinError) as error:
        print(f"whetleak {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


def slice_counts(args):
    """The stored slice's counts that `whetleak macro` reads, where both are given."""
    given = (args.slices, args.reads)
    if given.count(None) == 1:
        print("whetleak macro: --slices and --reads go together", file=sys.stderr)
        raise SystemExit(2)
    return None if args.slices is None else given


def benchmark_step(macro, kit, kit_limit, made_by):
    parts = [("periphery", "shared", "klu"), ("whole", "shared", "klu"),
             ("periphery", "kit", "klu"), ("periphery", "shared", "sparse"),
             ("whole", "shared", "sparse")]
    timings = benchmark.benchmark(macro, parts, kit_limit, benchmark.SHARED_LIMIT, kit=kit)
    text = benchmark.report(macro, timings, made_by)
    config.publish("shared_models.txt", text)
    print(text, end="")


def deck_benchmark_step(extraction, corner, made_by):
    timings = benchmark.deck_benchmark(extraction, corner)
    text = benchmark.deck_report(extraction.macro, corner, timings, made_by)
    config.publish("benchmarks.txt", text)
    print(text, end="")


def timed(label, step, *args):
    start = time.monotonic()
    result = step(*args)
    print(f"{label}: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return result


if __name__ == "__main__":
    sys.exit(main())
