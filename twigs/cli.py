# ----------------------------------------------------------------------------
# cli.py: command line of twigs
# ----------------------------------------------------------------------------

import argparse
import signal
import sys

from . import __version__
from . import cells as cellmod
from . import (bench, compare, decks, effort, findings, flow, histogram, kit as kitmod, ladder,
               layout, liberty, libwrite, mapping, mismatch, outcap, sta, timestep)
from .measure import MeasureError
from .pool import PoolError

# exit status of a run stopped by SIGINT or SIGTERM, as a shell gives it
INTERRUPTED = 130

ERRORS = (flow.RunError, PoolError, MeasureError, kitmod.KitError, cellmod.CellError,
          layout.LayoutError, outcap.OutcapError,
          liberty.LibertyError, decks.DeckError, effort.FitError, libwrite.WriteError,
          bench.BenchError, timestep.TimestepError, compare.CompareError,
          findings.FindingsError, histogram.HistogramError, mapping.MappingError,
          mismatch.MismatchError, sta.StaError)


class Interrupt(BaseException):
    pass


def count(minimum):
    """An argparse type for a whole number of at least minimum."""
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
        if value < minimum:
            raise argparse.ArgumentTypeError(f"{value} is below {minimum}")
        return value
    return parse


def known_names():
    """Known cells and corners of the default kit, for the help text."""
    try:
        kit = kitmod.load_kit()
    except kitmod.KitError as error:
        return f"The default kit cannot be read ({error})."
    return (f"Cells drawn so far: {', '.join(cellmod.BUILT)}. "
            f"Corners of {kit.path.name}: {', '.join(sorted(kit.corners))}.")


def parser():
    top = argparse.ArgumentParser(
        prog="twigs",
        description="Characterises drawn sky130 cells in ngspice, fits logical-effort terms "
                    "and writes a Liberty library from the fitted model.",
        epilog=f"{known_names()} 'twigs COMMAND --help' gives the options of each command.")
    top.add_argument("--version", action="version", version=f"twigs {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    run = commands.add_parser(
        "run", help="characterise, fit and write the Liberty of one corner",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Characterises every arc of the named cells at one corner, fits the "
                    "effort model and writes BUILD/lib/CORNER/*.lib.",
        epilog=f"{known_names()}\n\nFolders: results go to the build folder (build/ in the "
               "checkout, or TWIGS_BUILD, or --build). ngspice results are cached in "
               "BUILD/cache unless TWIGS_CACHE names another folder.")
    selection(run)
    views(run, both=True)
    run.add_argument("--max-runs", type=count(0), default=5000,
                     help="stop before a stage would make more ngspice runs in all "
                          "(default: %(default)s)")
    run.add_argument("--build", default=None,
                     help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")

    timing = commands.add_parser(
        "bench", help="ngspice core-seconds of a cold run, group by group",
        description="Runs the main job in a throwaway build and cache folder and prints the "
                    "ngspice core-seconds of each arc beside a baseline.",
        epilog=known_names())
    selection(timing)
    views(timing, both=True)
    timing.add_argument("--baseline", default=bench.BASELINE,
                        help="CSV of group, runs and seconds "
                             "(default: doc/results/bench_baseline.csv in the checkout)")

    against = commands.add_parser(
        "compare", help="a Liberty's tables against the drawn cells: findings with likely cause",
        description="Fits the headline logical-effort form on a Liberty's delay tables at "
                    "s_ref, simulates the drawn cells at the library's own index points and "
                    "writes one finding for every arc and output edge, with its likely cause. "
                    "Writes BUILD/report/CORNER/compare/NAME.md.",
        epilog=known_names())
    against.add_argument("liberty", nargs="?", default=None,
                         help="the Liberty to compare (default: the kit's library of the corner)")
    selection(against)
    views(against, both=True)
    against.add_argument("--written", action="store_true",
                         help="the Liberty was written by twigs run from these cells and "
                              "this one view, so every arc-edge must agree with the runs; "
                              "each that does not is printed with its cause and the command "
                              "exits with status 1")
    against.add_argument("--build", default=None,
                         help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")

    mapping.add_parser(commands)

    spread = commands.add_parser(
        "mismatch", help="delay against overshoot under the kit's threshold mismatch",
        description="Runs the drawn inv_1, driven by a ramp and loaded by inv_1 gates, in "
                    f"{mismatch.SAMPLES} Monte Carlo samples of the kit's mismatch models, "
                    "replays each sample's threshold shifts on the nominal models, and draws "
                    "a resampled set from each device's mean and standard deviation. Fails "
                    f"where a replayed delay is more than {mismatch.REPLAY_TOLERANCE:g} "
                    "relative from its Monte Carlo run, or where a measured input transition "
                    f"is more than {mismatch.TRANSITION_TOLERANCE:.0%} from its label. Writes "
                    "BUILD/report/CORNER/mismatch/mismatch.md.",
        epilog=known_names())
    spread.add_argument("--corner", default="tt", help="corner of the kit description "
                                                       "(default: %(default)s)")
    spread.add_argument("--jobs", type=count(1), default=None,
                        help="parallel ngspice runs (default: the cores this process may use)")
    spread.add_argument("--all", action="store_true",
                        help="every condition of the study, not only "
                             f"{mismatch.CI_CONDITION.label}")
    spread.add_argument("--build", default=None,
                        help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")

    page = commands.add_parser(
        "results", help="results page of both views, with signoff's kit median",
        description="Writes BUILD/report/CORNER/views.md from the reports of twigs run on "
                    "both views, twigs outcap and signoff's report.json of both "
                    "configurations. Runs no simulation.")
    page.add_argument("--corner", default="tt", help="corner (default: %(default)s)")
    page.add_argument("--build", default=None,
                      help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")

    charge = commands.add_parser(
        "outcap", help="output capacitance that the layout adds, against a hand estimate",
        description="Forces the output of every cell through a full swing with its inputs "
                    "held, on the drawn and the layout view, and writes the capacitance that "
                    "the layout adds beside a hand estimate from the extracted netlist. Fails "
                    f"where the estimate misses inv_1 by more than "
                    f"{flow.OUTCAP_AGREEMENT:.0%}. Writes BUILD/report/CORNER/outcap.md.",
        epilog=known_names())
    selection(charge)
    charge.add_argument("--build", default=None,
                        help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")

    study = commands.add_parser(
        "timestep", help="convergence study of the simulation time step",
        description="Runs every built cell's arc decks at each effort-grid transition, with "
                    "zero load, the heaviest load of a run and the last load-range probe, "
                    "and its C_in decks, at the chosen time step and at one tenth of it, and "
                    "fails where they differ by more than the study's limits. Writes "
                    "BUILD/report/CORNER/timestep.md. With --sample, runs only the end "
                    "transitions and the committed page's worst points, after checking that "
                    "the page's digest equals the checkout's, and writes timestep_sample.md.",
        epilog=known_names())
    selection(study)
    views(study, both=True)
    study.add_argument("--build", default=None,
                       help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")
    study.add_argument("--sample", nargs="+", default=None, metavar="PAGE",
                       help="committed study page of each chosen view, in the order "
                            f"{', '.join(flow.VIEWS)}: run its sample instead of the whole "
                            "study")
    return top


def selection(command):
    command.add_argument("--corner", default="tt", help="corner of the kit description "
                                                        "(default: %(default)s)")
    command.add_argument("--cells", default=",".join(cellmod.BUILT),
                         help="comma-separated cell names; inv_1 is added where it is "
                              "not named, because it sets tau (default: %(default)s)")
    command.add_argument("--jobs", type=count(1), default=None,
                         help="parallel ngspice runs (default: the cores this process may use)")


def views(command, both):
    if both:
        command.add_argument("--view", default="both", choices=(*flow.VIEWS, "both"),
                             help="netlist view: the drawn cells, the kit's extracted layouts, "
                                  "or both in turn (default: %(default)s)")
    else:
        command.add_argument("--view", default="drawn", choices=flow.VIEWS,
                             help="netlist view of the cells compared with "
                                  "(default: %(default)s)")


def chosen_views(args):
    return flow.VIEWS if args.view == "both" else (args.view,)


def each_view(args, step):
    """step(view) for every chosen view; gate misses of one view do not stop the next."""
    missed = []
    for view in chosen_views(args):
        try:
            step(view)
        except flow.RunError as error:
            if len(chosen_views(args)) == 1:
                raise
            print(f"twigs: {view} view: {error}", file=sys.stderr)
            missed.append(view)
    if missed:
        raise flow.RunError(f"the {' and '.join(missed)} view{'s' if len(missed) > 1 else ''} "
                            "missed a gate (above)")


def cell_list(text):
    return [name for name in text.split(",") if name]


def compare_command(args):
    # A library that twigs run wrote is judged against the one view it came from, so the
    # kit's library and both views at once are refused before any run.
    if args.written and (args.liberty is None or args.view == "both"):
        print("twigs: compare --written needs the written Liberty and its view "
              f"({' or '.join(f'--view {view}' for view in flow.VIEWS)})", file=sys.stderr)
        return 2

    comparisons, rows, path, run_id = flow.compare_run(
        args.corner, cell_list(args.cells), args.liberty, args.jobs, build=args.build,
        views=chosen_views(args))
    for comparison in comparisons.values():
        print(compare.console(comparison))
    print(f"ladder {run_id}: {ladder.console(rows)}")
    print(f"findings written to {path}")

    status = 0
    not_compared = next(iter(comparisons.values())).not_compared
    if not_compared:
        print(f"twigs: {len(not_compared)} arcs not compared:\n  "
              + "\n  ".join(not_compared), file=sys.stderr)
        status = 1
    if args.written:
        problems = flow.self_consistency(comparisons[args.view])
        for line in problems:
            print(f"twigs: {line}", file=sys.stderr)
        if problems:
            status = 1
    return status


def stop(signal_number, _frame):
    raise Interrupt(signal.Signals(signal_number).name)


def main(argv=None):
    args = parser().parse_args(argv)
    previous = {number: signal.signal(number, stop) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        if args.command == "run":
            each_view(args, lambda view: flow.run(
                args.corner, cell_list(args.cells), jobs=args.jobs, max_runs=args.max_runs,
                build=args.build, view=view))
        elif args.command == "timestep":
            if args.sample is not None and len(args.sample) != len(chosen_views(args)):
                print(f"twigs: timestep --sample needs one page for each of the "
                      f"{' and '.join(chosen_views(args))} views, got {len(args.sample)}",
                      file=sys.stderr)
                return 2
            pages = dict(zip(chosen_views(args), args.sample or ()))

            # a miss on one view is reported and the next view still runs
            def study(view):
                try:
                    if view in pages:
                        name, path, worst, source = timestep.run_sample(
                            args.corner, cell_list(args.cells), pages[view], args.jobs,
                            args.build, view)
                        print(f"time-step sample {name} ({view} view) of {source['path']} "
                              f"(run {source['run']}): {timestep.worst_line(worst)}")
                    else:
                        name, path, worst = timestep.run(args.corner, cell_list(args.cells),
                                                         args.jobs, args.build, view)
                        print(f"time-step study {name} ({view} view): "
                              f"{timestep.worst_line(worst)}")
                except timestep.TimestepError as error:
                    raise flow.RunError(str(error)) from None
                print(f"page written to {path}")
            each_view(args, study)
        elif args.command == "compare":
            return compare_command(args)
        elif args.command == "outcap":
            rows, run_id, path = flow.outcap_run(args.corner, cell_list(args.cells), args.jobs,
                                                 args.build)
            held = [row for row in rows if row["cell"] == flow.OUTCAP_CELL]
            print(f"output capacitance {run_id}: {flow.OUTCAP_CELL} adds "
                  f"{min(row['measured'] for row in held):.4f} to "
                  f"{max(row['measured'] for row in held):.4f} fF, hand estimate "
                  f"{held[0]['hand']:.4f} fF")
            print(f"table written to {path}")
        elif args.command == "results":
            path, medians = flow.results_run(args.corner, args.build)
            print(", ".join(f"{view} view: signoff {name} {value:.2f} %"
                            for view, (name, value) in medians.items()))
            print(f"page written to {path}")
        elif args.command == "map":
            return mapping.command(args)
        elif args.command == "mismatch":
            conditions = mismatch.CONDITIONS if args.all else (mismatch.CI_CONDITION,)
            run_id, path, replays, seconds = mismatch.run(args.corner, conditions, args.jobs,
                                                          build=args.build)
            for condition, (worst, where) in replays.items():
                print(f"mismatch {run_id} {condition.label}: replay worst {worst:.3g} "
                      f"relative (sample {where[0] + 1}, {where[1]} output)")
            print(f"study took {seconds:.0f} s; report written to {path}")
        elif args.command == "bench":
            _summary, text = bench.bench(args.corner, cell_list(args.cells), args.jobs,
                                         args.baseline, chosen_views(args))
            print(text, end="")
    except Interrupt as caught:
        print(f"twigs: stopped by {caught}; queued runs cancelled, running ngspice stopped",
              file=sys.stderr)
        return INTERRUPTED
    except ERRORS as error:
        print(f"twigs: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"twigs: {error}", file=sys.stderr)
        return 1
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
    return 0


if __name__ == "__main__":
    sys.exit(main())
