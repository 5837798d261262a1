# ----------------------------------------------------------------------------
# bench.py: ngspice core-seconds, load share, rerun and memory
# ----------------------------------------------------------------------------

import csv
import io
import math
import os
import re
import resource
import shlex
import subprocess
import tempfile
import time
from pathlib import Path

import jinja2

from . import cells as cellmod, decks, flow, kit as kitmod, liberty
from .measure import MeasureError, parse_steps
from .pool import NGSPICE, Deck, Pool, PoolError, failure_line, startup_text

BASELINE = flow.ROOT / "doc" / "results" / "bench_baseline.csv"
FIELDS = ("group", "runs", "seconds")

# model-load runs
LOAD_TEMPLATE = "load.sp"
LOAD_RUNS     = 8                 # of each cell
LOAD_STEP     = 1e-12             # s
LOAD_STEPS    = 4
SHARED_GROUPS = ("input capacitance", "leakage", "other")

MEGABYTE               = 1 << 20
KILOBYTES_PER_MEGABYTE = 1024     # ru_maxrss and GNU time %M are in kB on Linux

# ngspice peak memory
GNU_TIME   = Path("/usr/bin/time")
ARC_TITLE  = "* TWIGS arc deck:"
CONTROL    = re.compile(r"^\s*\.control\b", re.IGNORECASE | re.MULTILINE)
TRAN_LINE  = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
WHOLE      = re.compile(r"[0-9]+")


class BenchError(Exception):
    pass


def read_baseline(path):
    """Rows of a baseline file by group; lines starting with # are its notes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"baseline {path} cannot be read: {error.strerror}") from None
    notes = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    body = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
    rows = {}
    for number, row in enumerate(csv.DictReader(io.StringIO(body)), start=1):
        try:
            if tuple(row) != FIELDS:
                raise ValueError(f"columns {list(row)}, expected {list(FIELDS)}")
            runs, seconds = int(row["runs"]), float(row["seconds"])
            if runs < 1 or not seconds > 0:
                raise ValueError("runs and seconds must be positive")
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path}: row {number}: {error}") from None
        rows[row["group"]] = {"runs": runs, "seconds": seconds}
    if not rows:
        raise BenchError(f"{path}: no rows")
    return notes, rows


def table(current, baseline, notes):
    """Markdown table of core-seconds now and in the baseline, group by group."""
    lines = [f"Baseline: {' '.join(notes) or 'no note'}", "",
             "| group | runs | core-seconds | baseline runs | baseline core-seconds | ratio |",
             "|---|---|---|---|---|---|"]
    for group in sorted(set(current) | set(baseline)):
        now, before = current.get(group), baseline.get(group)
        ratio = (f"{before['seconds'] / now['seconds']:.2f}" if now and before else "none")
        lines.append(
            f"| {group} | {now['runs'] if now else 0} "
            f"| {now['seconds'] if now else 0:.2f} | {before['runs'] if before else 0} "
            f"| {before['seconds'] if before else 0:.2f} | {ratio} |")
    total_now = sum(item["seconds"] for item in current.values())
    total_before = sum(item["seconds"] for item in baseline.values())
    lines.append(f"| all | {sum(item['runs'] for item in current.values())} | {total_now:.2f} "
                 f"| {sum(item['runs'] for item in baseline.values())} | {total_before:.2f} "
                 f"| {total_before / total_now:.2f} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Model-load runs
# ----------------------------------------------------------------------------

def render_load(kit, corner, cell, subset, folder, repeat, template_name=LOAD_TEMPLATE):
    """A deck with the model subset and two instances of the cell, as an arc deck has."""
    netlist = cell.netlist_path.read_text()
    ports = decks.subckt_ports(netlist, cell.kit_name)
    arc = cell.arcs[0]
    side = arc.sides[0]
    try:
        template = decks.template(template_name)
    except jinja2.TemplateNotFound:
        raise BenchError(f"model-load deck template {template_name} is missing from "
                         f"{decks.TEMPLATES}") from None
    text = template.render(
        cell=cell, corner=corner, repeat=repeat, subset=str(subset), netlist=netlist.strip(),
        options=decks.OPTIONS, sides=side,
        ports=[decks.wiring(kit, cell, ports, arc.pin, side, output=f"out{number}",
                            input=f"in{number}") for number in (1, 2)],
        tstep=decks.fmt(LOAD_STEP), tstop=decks.fmt(LOAD_STEP * LOAD_STEPS))
    return Deck(Path(folder) / cell.name / f"load_{repeat}.sp", text)


def load_points(output, source):
    """Time points of a model-load run; fewer than two means no transient ran."""
    try:
        steps = parse_steps(output, source)
    except MeasureError as error:
        raise BenchError(f"model-load run: {error}") from None
    points = steps[0].get("points") if len(steps) == 1 else None
    if points is None or points < 2:
        counted = "no" if points is None else f"{points:g}"
        raise BenchError(f"{source}: model-load run gave {len(steps)} steps and {counted} "
                         "time points; one step of two or more points is needed")
    return int(points)


def measure_load(kit, corner, cells, subset, jobs, folder, runs=LOAD_RUNS,
                 template_name=LOAD_TEMPLATE):
    """Core-seconds of each model-load run, by cell, all of them run cold."""
    if runs < 1 or not cells:
        raise BenchError(f"model load needs one run or more of one cell or more, not {runs} "
                         f"runs of {len(cells)} cells")
    folder = Path(folder)
    pool = Pool(jobs=jobs, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=folder / "run",
                cache=folder / "cache")
    owners, load_decks = {}, []
    for repeat in range(runs):
        for cell in cells:
            deck = render_load(kit, corner, cell, subset, folder / "decks", repeat,
                               template_name)
            owners[deck.path] = cell.name
            load_decks.append(deck)
    try:
        outputs = pool.run(load_decks, label="model load")
    except PoolError as error:
        raise BenchError(f"model-load deck failed: {error}") from None
    for output, deck in zip(outputs, load_decks):
        load_points(output, deck.path)
    if pool.hits or pool.runs != len(load_decks):
        raise BenchError(f"model load: {pool.runs} fresh runs and {pool.hits} cache hits; "
                         f"{len(load_decks)} fresh runs are needed")

    seconds = {cell.name: [] for cell in cells}
    for path, value in pool.seconds:
        if not value > 0:
            raise BenchError(f"{path}: model-load run took {value} core-seconds")
        seconds[owners[path]].append(value)
    return seconds


def group_cell(group, cell_names):
    """The cell an arc group belongs to, or None for a group of several cells' decks."""
    if group in SHARED_GROUPS:
        return None
    name, _space, arc = group.partition(" ")
    if name not in cell_names or not arc.strip():
        raise BenchError(f"group '{group}' is neither 'cell arc' of a benched cell "
                         f"({', '.join(cell_names)}) nor one of {', '.join(SHARED_GROUPS)}")
    return name


def load_share(current, costs):
    """Load core-seconds of each group and of the whole run, from mean costs by cell.

    A shared group holds decks of several cells, so it is charged the mean of the
    cells' costs.
    """
    if not costs or not current:
        raise BenchError("load share needs the load cost of every cell and one run or more")
    shared_cost = sum(costs.values()) / len(costs)
    rows = []
    for group in sorted(current):
        cell = group_cell(group, list(costs))
        cost = shared_cost if cell is None else costs[cell]
        runs, seconds = current[group]["runs"], current[group]["seconds"]
        rows.append({"group": group, "runs": runs, "seconds": seconds,
                     "load": cost * runs, "shared": cell is None})
    seconds = sum(row["seconds"] for row in rows)
    load = sum(row["load"] for row in rows)
    if not seconds > 0:
        raise BenchError(f"the run has {seconds} core-seconds; no load share can be given")
    if load > seconds:
        raise BenchError(f"model-load core-seconds {load:.2f} exceed the run's {seconds:.2f}; "
                         "the load runs and the run do not agree")
    total = {"runs": sum(row["runs"] for row in rows), "seconds": seconds, "load": load}
    return rows, total


def load_text(samples, rows, total, jobs):
    runs = max(len(values) for values in samples.values())
    lines = [f"Each benched cell has a model-load deck (decks/load.sp) that loads what the "
             f"cell's arc decks load, the run's model subset and the cell netlist with two "
             f"instances, and runs a transient of {LOAD_STEPS} steps of {LOAD_STEP * 1e12:g} ps. "
             f"Each deck was run {runs} times, cold, through a Pool of {jobs} workers with the "
             f"kit's .spiceinit and OSDI files. A cell's load cost is the mean core-seconds of "
             f"its runs, and a group's load core-seconds are that cost times the group's runs.",
             "",
             "Load runs of each cell:", "",
             "| cell | runs | mean core-seconds | least | greatest |",
             "|---|---|---|---|---|"]
    for cell, values in samples.items():
        lines.append(f"| {cell} | {len(values)} | {sum(values) / len(values):.3f} "
                     f"| {min(values):.3f} | {max(values):.3f} |")
    lines += ["", "Load share of each group:", "",
              "| group | runs | core-seconds | load core-seconds | load share |",
              "|---|---|---|---|---|"]
    for row in rows:
        mark = " (a)" if row["shared"] else ""
        lines.append(f"| {row['group']}{mark} | {row['runs']} | {row['seconds']:.2f} "
                     f"| {row['load']:.2f} | {percent(row['load'], row['seconds'])} |")
    lines.append(f"| all | {total['runs']} | {total['seconds']:.2f} | {total['load']:.2f} "
                 f"| {percent(total['load'], total['seconds'])} |")
    if any(row["shared"] for row in rows):
        lines += ["", "(a) These groups hold decks of several cells, with other instances than "
                      "an arc deck, so they are charged the mean of the cells' load costs."]
    lines += ["", f"Model-load share of the run: {total['load']:.2f} of {total['seconds']:.2f} "
                  f"core-seconds ({percent(total['load'], total['seconds'])})."]
    return "\n".join(lines) + "\n"


def percent(part, whole):
    return f"{100 * part / whole:.1f} %" if whole > 0 else "none"


# ----------------------------------------------------------------------------
# Warm rerun, kit Liberty and memory
# ----------------------------------------------------------------------------

def warm_rerun(corner_name, cell_names, jobs, build, cache, expected, view="drawn"):
    """Wall seconds of the run again on its own cache; every deck must be a hit."""
    started = time.perf_counter()
    summary = flow.run(corner_name, cell_names, jobs=jobs, build=build, cache=cache,
                       pending=Path(build) / "pending", view=view)
    seconds = time.perf_counter() - started
    if summary["ngspice_runs"] or summary["cache_hits"] != expected:
        raise BenchError(f"warm rerun: {summary['ngspice_runs']} ngspice runs and "
                         f"{summary['cache_hits']} cache hits; {expected} hits and no run "
                         "are needed")
    return seconds


def read_kit_liberty(path, kit_names):
    """Wall seconds of read_header and read_cells of the named cells, and the file's MB."""
    path = Path(path)
    started = time.perf_counter()
    liberty.read_header(path)
    found = liberty.read_cells(path, kit_names)
    seconds = time.perf_counter() - started
    missing = [name for name in kit_names if name not in found]
    if missing:
        raise BenchError(f"{path}: no cell group for {', '.join(missing)}")
    return seconds, path.stat().st_size / MEGABYTE


def peak_memory(usage=resource.getrusage):
    """Largest resident set in MB of this process."""
    own = usage(resource.RUSAGE_SELF).ru_maxrss / KILOBYTES_PER_MEGABYTE
    if not own > 0:
        raise BenchError(f"peak resident set of {own} MB (twigs) cannot be right; "
                         "it must be positive")
    return own


# ----------------------------------------------------------------------------
# ngspice peak memory
# ----------------------------------------------------------------------------

def deck_weight(path):
    """(element lines ahead of .control, longest tran stop time times tran lines in s).

    Every arc deck of an inv_1 and nand2_1 run was run once under GNU time. ngspice's
    peak stayed within 2.2 % across the decks of one cell, and every nand2_1 deck
    peaked 13 % or more above every inv_1 deck, so the circuit ranks first.
    """
    text = Path(path).read_text()
    control = CONTROL.search(text)
    if control is None:
        raise BenchError(f"{path}: arc deck without a .control block")
    elements = sum(1 for line in text[:control.start()].splitlines()
                   if line.strip()[:1].isalpha())
    if not elements:
        raise BenchError(f"{path}: arc deck without an element line ahead of .control")

    stops = []
    for match in TRAN_LINE.finditer(text):
        try:
            stop = float(match.group(2))
        except ValueError:
            stop = math.nan
        if not (math.isfinite(stop) and stop > 0):
            raise BenchError(f"{path}: tran line '{match.group(0).strip()}' has no positive "
                             "stop time")
        stops.append(stop)
    if not stops:
        raise BenchError(f"{path}: arc deck without a tran line")
    return elements, max(stops) * len(stops)


def heaviest_deck(folder):
    """The arc deck under folder with the greatest weight, the first by path on a tie."""
    weights = {}
    for path in sorted(Path(folder).rglob("*.sp")):
        with path.open() as handle:
            if handle.readline().startswith(ARC_TITLE):
                weights[path] = deck_weight(path)
    if not weights:
        raise BenchError(f"no arc deck under {folder}; the ngspice peak memory needs one")
    return max(weights, key=weights.get)


def time_report(path):
    """kB in a GNU time -f %M report; anything but one positive whole number fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"GNU time report {path} cannot be read: "
                         f"{error.strerror or error}") from None
    if not WHOLE.fullmatch(text.strip()) or int(text) < 1:
        raise BenchError(f"GNU time report {path} holds {text[:80]!r}, not a positive whole "
                         "number of kB")
    return int(text)


def ngspice_peak(deck, spiceinit, folder):
    """Peak resident set in kB of one ngspice run of a deck, under GNU time.

    GNU time forks ngspice from its own small process. A child forked from twigs
    would carry the twigs resident set through exec and report at least that.
    """
    folder = Path(folder)
    report = folder / "peak.txt"
    command = [str(GNU_TIME), "-f", "%M", "-o", str(report), NGSPICE, "-b", "deck.sp"]

    def failure(reason):
        return BenchError(f"ngspice peak memory of {deck}: {reason} "
                          f"(command: {shlex.join(command)}, in {folder})")

    if not (GNU_TIME.is_file() and os.access(GNU_TIME, os.X_OK)):
        raise failure(f"{GNU_TIME} is missing; it comes with the Debian package time")

    # worker folder as the pool makes it
    folder.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(Path(deck).read_text())

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        try:
            returncode = subprocess.run(command, cwd=folder, env=environment, stdout=out,
                                        stderr=err, stdin=subprocess.DEVNULL,
                                        check=False).returncode
        except OSError as error:
            raise failure(f"{GNU_TIME} cannot be started: {error.strerror or error}") from None
    done = subprocess.CompletedProcess(command, returncode,
                                       (folder / "ngspice.out").read_text(errors="replace"),
                                       (folder / "ngspice.err").read_text(errors="replace"))
    if done.returncode != 0:
        raise failure(f"exit code {done.returncode}: {failure_line(done)}")
    try:
        parse_steps(done.stdout + "\n" + done.stderr, deck)
        return time_report(report)
    except (MeasureError, BenchError) as error:
        raise failure(str(error)) from None


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(corner_name, cell_names, jobs, baseline=BASELINE, views=("drawn",)):
    """Cold run, model-load runs and warm rerun in a throwaway folder, with their figures.

    The first view gets every figure; each further view gets a cold run of its own in the
    same folders, whose core-seconds are set beside the first view's."""
    views = tuple(views)
    if not views or any(view not in flow.VIEWS for view in views):
        raise BenchError(f"views {views!r} must be one or more of {', '.join(flow.VIEWS)}")
    notes, before = read_baseline(baseline)
    kit = kitmod.load_kit()
    corner = kit.corner(corner_name)
    cells = [cellmod.get_cell(kit, name) for name in cell_names]
    workers = jobs or len(os.sched_getaffinity(0))

    with tempfile.TemporaryDirectory(prefix="twigs-bench-") as folder:
        build, cache = Path(folder) / "build", Path(folder) / "cache"

        # cold run
        started = time.perf_counter()
        summary = flow.run(corner_name, cell_names, jobs=jobs, build=build, cache=cache,
                           pending=build / "pending", view=views[0])
        cold = time.perf_counter() - started
        if summary["cache_hits"]:
            raise BenchError(f"{summary['cache_hits']} runs came from the cache; the bench "
                             "needs a cold one")

        # further views, cold
        others = {}
        for view in views[1:]:
            others[view] = flow.run(corner_name, cell_names, jobs=jobs, build=build,
                                    cache=cache, pending=build / "pending", view=view)
            if others[view]["cache_hits"]:
                raise BenchError(f"{view} view: {others[view]['cache_hits']} runs came from "
                                 "the cache; the bench needs a cold one")

        # ngspice peak memory
        memory = Path(folder) / "memory"
        deck = heaviest_deck(build / "decks" / corner.name / views[0])
        deck_name = deck.relative_to(build)
        ngspice_megabytes = ngspice_peak(deck, startup_text(kit.spiceinit),
                                         memory) / KILOBYTES_PER_MEGABYTE

        # model load
        subset = build / "models" / f"{corner.name}.spice"
        samples = measure_load(kit, corner, cells, subset, jobs, Path(folder) / "load")
        costs = {name: sum(values) / len(values) for name, values in samples.items()}
        rows, total = load_share(summary["core_seconds"], costs)

        # warm rerun
        warm = warm_rerun(corner_name, cell_names, jobs, build, cache, summary["ngspice_runs"],
                          views[0])

    reading, size = read_kit_liberty(corner.liberty, [cell.kit_name for cell in cells])
    own = peak_memory()

    sections = [
        ("1. ngspice core-seconds per arc",
         f"Cold run of {', '.join(cell_names)} at corner {corner_name}, {views[0]} view, with "
         f"{workers} workers: {summary['ngspice_runs']} ngspice runs. Core-seconds are the "
         f"user and system time of each ngspice process.\n\n"
         + table(summary["core_seconds"], before, notes)),
        *[(f"1.{number}. ngspice core-seconds per arc, {view} view",
           f"Cold run of the same cells on the {view} view in the same folders: "
           f"{others[view]['ngspice_runs']} ngspice runs. The baseline columns here are the "
           f"{views[0]} view's cold run above, so the ratio is {views[0]} over {view}.\n\n"
           + table(others[view]["core_seconds"], summary["core_seconds"],
                   [f"{views[0]} view of this bench"]))
          for number, view in enumerate(views[1:], start=1)],
        ("2. Model-load share", load_text(samples, rows, total, workers)),
        ("3. Cache-hit rerun",
         f"The same run again on its warm cache took {warm:.2f} s wall time, with every one of "
         f"its {summary['ngspice_runs']} decks a cache hit. The cold run took {cold:.2f} s.\n"),
        ("4. Kit Liberty read",
         f"liberty.read_header and liberty.read_cells of "
         f"{', '.join(cell.kit_name for cell in cells)} from {corner.liberty} "
         f"({size:.1f} MB) took {reading:.3f} s wall time. The file is read whole and split "
         f"into cell groups before parsing, and only the named groups are parsed. The runs "
         f"above had read the same file just before, so it was most likely in the page "
         f"cache.\n"),
        ("5. Peak memory",
         "Largest resident sets, 1 MB being 1024 kB. The twigs figure is its ru_maxrss at the "
         "end of the bench. The ngspice figure is GNU time's %M of one more run, alone and "
         "with the pool's .spiceinit, of the cold run's heaviest arc deck. That deck has the "
         "most element lines ahead of its .control block (cell netlist, sources, instances "
         "and loads) and, among those, the largest product of its longest tran stop time and "
         "its number of tran lines (load steps). A tie goes to the first deck by path.\n\n"
         "| process | peak resident set (MB) |\n|---|---|\n"
         f"| twigs (RUSAGE_SELF) | {own:.1f} |\n"
         f"| ngspice (/usr/bin/time -f %M) | {ngspice_megabytes:.1f} |\n\n"
         f"ngspice peak resident set on {deck_name}: {ngspice_megabytes:.1f} MB\n"),
    ]
    text = "\n".join(f"## {title}\n\n{body}" for title, body in sections)
    return summary, text
