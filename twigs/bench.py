# ----------------------------------------------------------------------------
# bench.py: ngspice core-seconds by stage and load, rerun, memory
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

# stages by deck folder, in run order
STAGES = {"input_capacitance": "input capacitance",
          "leakage":           "leakage",
          "effort_grid":       "effort grid",
          "load_range":        "load range",
          "extended_range":    "extended range",
          "midpoints":         "midpoints",
          "kit_grid":          "kit grid",
          "library_grid":      "library grid",
          "decomposition":     "decomposition"}
STEPPED = ("effort_grid", "load_range", "extended_range", "midpoints", "kit_grid")

# load classes
LIGHT_TOP   = 1.0                 # h
TABLE_TOP   = 12.0                # h, last table fan-out of the kit grid
WHOLE_DECKS = "whole decks"
CLASSES     = {"zero load":  "h = 0",
               "light load": f"0 < h <= {LIGHT_TOP:g}",
               "table load": f"{LIGHT_TOP:g} < h <= {TABLE_TOP:g}",
               "heavy load": f"h > {TABLE_TOP:g}",
               WHOLE_DECKS:  "not split"}

# points.csv of a run
POINTS_COLUMNS = ("group", "cell", "arc", "h", "load_ff", "points", "deck")
POINT_GROUPS   = ("sweep", "kit")
LEAST_POINTS   = 2                # a transient has its start and its end
FEMTO          = 1e15

# model-load runs
LOAD_TEMPLATE = "load.sp"
LOAD_RUNS     = 8                 # of each cell
LOAD_STEP     = 1e-12             # s
LOAD_STEPS    = 4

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


# ----------------------------------------------------------------------------
# Baseline
# ----------------------------------------------------------------------------

def read_baseline(path):
    """Notes, stage rows and load-class rows of a baseline file; # lines are its notes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"baseline {path} cannot be read: {error.strerror}") from None
    notes = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    body = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
    stages, classes = {}, {}
    for number, row in enumerate(csv.DictReader(io.StringIO(body)), start=1):
        try:
            if tuple(row) != FIELDS:
                raise ValueError(f"columns {list(row)}, expected {list(FIELDS)}")
            group = row["group"]
            if group in STAGES.values():
                kind = stages
            elif group in CLASSES:
                kind = classes
            else:
                raise ValueError(f"group '{group}' is neither a stage "
                                 f"({', '.join(STAGES.values())}) nor a load class "
                                 f"({', '.join(CLASSES)})")
            if group in kind:
                raise ValueError(f"group '{group}' is given twice")
            runs, seconds = int(row["runs"]), float(row["seconds"])
            if runs < 1 or not seconds > 0:
                raise ValueError("runs and seconds must be positive")
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path}: row {number}: {error}") from None
        kind[group] = {"runs": runs, "seconds": seconds}
    if not stages and not classes:
        raise BenchError(f"{path}: no rows; it must hold the before figures by stage and by "
                         "load class")
    if not stages or not classes:
        raise BenchError(f"{path}: {len(stages)} stage rows and {len(classes)} load-class rows; "
                         "it must hold both")
    return notes, stages, classes


def percent(part, whole):
    return f"{100 * part / whole:.1f} %" if whole > 0 else "none"


def table(current, baseline, heading, order):
    """Markdown table of core-seconds and shares now and in the baseline, in order."""
    unknown = sorted((set(current) | set(baseline)) - set(order))
    if unknown:
        raise BenchError(f"groups {', '.join(unknown)} are none of {', '.join(order)}")
    now_total = sum(item["seconds"] for item in current.values())
    before_total = sum(item["seconds"] for item in baseline.values())
    lines = [f"| {heading} | runs | core-seconds | share | baseline runs "
             "| baseline core-seconds | baseline share | baseline / now |",
             "|---|---|---|---|---|---|---|---|"]
    for group in order:
        now, before = current.get(group), baseline.get(group)
        if not (now or before):
            continue
        seconds = now["seconds"] if now else 0.0
        earlier = before["seconds"] if before else 0.0
        ratio = f"{earlier / seconds:.2f}" if now and before else "none"
        lines.append(f"| {group} | {now['runs'] if now else 0} | {seconds:.2f} "
                     f"| {percent(seconds, now_total)} | {before['runs'] if before else 0} "
                     f"| {earlier:.2f} | {percent(earlier, before_total)} | {ratio} |")
    ratio = f"{before_total / now_total:.2f}" if now_total > 0 and before_total > 0 else "none"
    lines.append(f"| all | {sum(item['runs'] for item in current.values())} | {now_total:.2f} "
                 f"| {percent(now_total, now_total)} "
                 f"| {sum(item['runs'] for item in baseline.values())} | {before_total:.2f} "
                 f"| {percent(before_total, before_total)} | {ratio} |")
    return "\n".join(lines) + "\n"


def baseline_rows(stages, classes):
    """Rows of a run in the form of the baseline file, stages then load classes."""
    lines = [",".join(FIELDS)]
    for order, found in ((STAGES.values(), stages), (CLASSES, classes)):
        lines += [f"{group},{found[group]['runs']},{found[group]['seconds']:.2f}"
                  for group in order if group in found]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def deck_place(path, corner_name, view):
    """(stage folder, cell) of a deck path in the build folder."""
    parts = Path(path).parts
    if len(parts) != 6 or parts[:3] != ("decks", corner_name, view) \
            or not parts[5].endswith(".sp"):
        raise BenchError(f"deck {path} is not decks/{corner_name}/{view}/STAGE/CELL/NAME.sp "
                         "in the build folder")
    if parts[3] not in STAGES:
        raise BenchError(f"deck {path}: stage folder {parts[3]} is none of "
                         f"{', '.join(STAGES)}")
    return parts[3], parts[4]


def run_decks(summary, corner_name, view):
    """Stage, cell and core-seconds of every deck of a cold run, one fresh run each."""
    found = summary.get("deck_seconds")
    if not found:
        raise BenchError(f"{view} view: the run's summary has no deck_seconds")
    if len(found) != summary["ngspice_runs"]:
        raise BenchError(f"{view} view: {len(found)} decks in deck_seconds for "
                         f"{summary['ngspice_runs']} ngspice runs; a deck that ran more than "
                         "once cannot be counted by stage")
    decks_found = {}
    for path, seconds in found.items():
        stage, cell = deck_place(path, corner_name, view)
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
                or not (math.isfinite(seconds) and seconds > 0):
            raise BenchError(f"{path}: {seconds!r} core-seconds; a run takes a positive time")
        decks_found[path] = {"stage": stage, "cell": cell, "seconds": float(seconds)}
    return decks_found


def stage_seconds(decks_found):
    """Runs and core-seconds of each stage."""
    found = {}
    for deck in decks_found.values():
        row = found.setdefault(STAGES[deck["stage"]], {"runs": 0, "seconds": 0.0})
        row["runs"] += 1
        row["seconds"] += deck["seconds"]
    return found


def startup_seconds(decks_found, costs):
    """Start-up core-seconds of each stage: the model-load cost of each run's cell."""
    found = {}
    for path, deck in decks_found.items():
        cost = costs.get(deck["cell"])
        if cost is None:
            raise BenchError(f"{path}: no model-load cost of cell {deck['cell']}")
        name = STAGES[deck["stage"]]
        found[name] = found.get(name, 0.0) + cost
    startup = sum(found.values())
    seconds = sum(deck["seconds"] for deck in decks_found.values())
    if not found or startup > seconds:
        raise BenchError(f"start-up core-seconds {startup:.2f} against the run's "
                         f"{seconds:.2f}; the model-load runs and the run do not agree")
    return found


# ----------------------------------------------------------------------------
# Load classes
# ----------------------------------------------------------------------------

def points_number(text, name, least):
    value = float(text)
    if not (math.isfinite(value) and value >= least):
        raise ValueError(f"{name} {text!r} is not a number of {least:g} or more")
    return value


def points_row(row):
    """One row of points.csv as a load step; h is None on a kit row without it."""
    if None in row or None in row.values():
        raise ValueError("the row does not have exactly the columns of the header")
    if row["group"] not in POINT_GROUPS:
        raise ValueError(f"group {row['group']!r} is none of {', '.join(POINT_GROUPS)}")
    for name in ("cell", "arc", "deck"):
        if not row[name]:
            raise ValueError(f"no {name}")
    h = None
    if row["group"] == "sweep" or row["h"]:
        h = points_number(row["h"], "h", 0)
    if not WHOLE.fullmatch(row["points"]) or int(row["points"]) < LEAST_POINTS:
        raise ValueError(f"points {row['points']!r} is not a whole number of "
                         f"{LEAST_POINTS} or more")
    return {"deck": row["deck"], "cell": row["cell"], "arc": row["arc"], "h": h,
            "load_ff": points_number(row["load_ff"], "load_ff", 0),
            "points": int(row["points"])}


def read_points(path):
    """Load steps of a run's points.csv, one for each deck and load; both output edges
    of a step must agree."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"points file {path} cannot be read: "
                         f"{error.strerror or error}") from None
    reader = csv.DictReader(io.StringIO(text))
    missing = [name for name in POINTS_COLUMNS if name not in (reader.fieldnames or ())]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    steps = {}
    for number, row in enumerate(reader, start=2):
        try:
            step = points_row(row)
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path}: line {number}: {error}") from None
        if steps.setdefault((step["deck"], step["load_ff"]), step) != step:
            raise BenchError(f"{path}: line {number}: {step['deck']} at {step['load_ff']:g} fF "
                             "disagrees with an earlier row of the same load step")
    if not steps:
        raise BenchError(f"{path}: no rows")
    return list(steps.values())


def load_class(h):
    """Load class of a fan-out h."""
    if isinstance(h, bool) or not isinstance(h, (int, float)) \
            or not (math.isfinite(h) and h >= 0):
        raise BenchError(f"fan-out {h!r} is not a number of 0 or more")
    if h == 0:
        return "zero load"
    if h <= LIGHT_TOP:
        return "light load"
    if h <= TABLE_TOP:
        return "table load"
    return "heavy load"


def split_deck(seconds, points):
    """A deck's core-seconds shared among its load steps in proportion to their points."""
    total = sum(points)
    if not points or not total > 0:
        raise BenchError(f"{len(points)} load steps with {total} time points; "
                         "no core-seconds can be shared among them")
    return [seconds * count / total for count in points]


def arc_capacitance(summary, cells):
    """C_in in fF of each arc's pin, the mean of rise and fall as the sweeps take it."""
    measured = summary.get("capacitance") or {}
    found = {}
    for cell in cells:
        for arc in cell.arcs:
            values = measured.get(f"{cell.name} {arc.pin}")
            if values is None or len(values) != 2 or not all(
                    isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                    for value in values):
                raise BenchError(f"the run's summary has no rise and fall input capacitance "
                                 f"of {cell.name} {arc.pin}, got {values!r}")
            found[(cell.name, arc.name)] = (values[0] + values[1]) / 2 * FEMTO
    return found


def step_fanout(step, capacitance):
    """h of a load step, or its load over C_in of the arc's pin where h is absent."""
    if step["h"] is not None:
        return step["h"]
    cin = capacitance.get((step["cell"], step["arc"]))
    if cin is None:
        raise BenchError(f"{step['deck']}: no input capacitance of {step['cell']} "
                         f"{step['arc']}, so its load of {step['load_ff']:g} fF has no h")
    return step["load_ff"] / cin


def class_seconds(decks_found, steps, capacitance):
    """Runs and core-seconds of each load class, and core-seconds by (stage, class).

    A deck with rows in points.csv is split over its load steps, and a class's runs are
    load steps. A deck without rows goes whole to WHOLE_DECKS, where runs are decks;
    a deck of a stepped stage must have rows."""
    own = {}
    for step in steps:
        if step["deck"] not in decks_found:
            raise BenchError(f"points.csv names {step['deck']}, which has no core-seconds of "
                             "a fresh run")
        own.setdefault(step["deck"], []).append(step)

    classes, matrix = {}, {}
    for path, deck in decks_found.items():
        stage = STAGES[deck["stage"]]
        if path in own:
            shares = split_deck(deck["seconds"], [step["points"] for step in own[path]])
            parts = [(load_class(step_fanout(step, capacitance)), share)
                     for step, share in zip(own[path], shares)]
        elif deck["stage"] in STEPPED:
            raise BenchError(f"{path}: a deck of the {stage} stage without a row in "
                             "points.csv; its load steps cannot be classed")
        else:
            parts = [(WHOLE_DECKS, deck["seconds"])]
        for name, seconds in parts:
            row = classes.setdefault(name, {"runs": 0, "seconds": 0.0})
            row["runs"] += 1
            row["seconds"] += seconds
            matrix[(stage, name)] = matrix.get((stage, name), 0.0) + seconds
    return classes, matrix


def class_matrix(matrix):
    """Markdown table of core-seconds by stage and load class."""
    lines = ["| stage | " + " | ".join(CLASSES) + " | all |",
             "|---|" + "---|" * (len(CLASSES) + 1)]
    for stage in STAGES.values():
        values = [matrix.get((stage, name), 0.0) for name in CLASSES]
        if any((stage, name) in matrix for name in CLASSES):
            lines.append(f"| {stage} | " + " | ".join(f"{value:.2f}" for value in values)
                         + f" | {sum(values):.2f} |")
    totals = [sum(value for (_stage, name), value in matrix.items() if name == column)
              for column in CLASSES]
    lines.append("| all | " + " | ".join(f"{value:.2f}" for value in totals)
                 + f" | {sum(totals):.2f} |")
    return "\n".join(lines) + "\n"


def view_figures(summary, build, corner, corner_name, view, cells):
    """Decks, stage rows, class rows and stage-by-class core-seconds of one view's run."""
    found = run_decks(summary, corner.name, view)
    steps = read_points(flow.report_folder(build, corner_name, view) / "points.csv")
    classes, matrix = class_seconds(found, steps, arc_capacitance(summary, cells))
    return {"decks": found, "stages": stage_seconds(found), "classes": classes,
            "matrix": matrix}


CLASS_RULE = (
    "Each arc deck steps the load, and its core-seconds are shared among its load steps "
    "in proportion to their time points (the points column of points.csv, the same on "
    "both output edges of a step). A step of the effort grid, load range, extended range "
    "or midpoints is classed by its h. A kit-grid step has the kit's load in fF and no h, "
    "so it is classed by h = load / C_in, with C_in the mean of the rise and fall input "
    "capacitance of the arc's pin in the same run, as the sweeps set their loads. The "
    "decks of input capacitance (four copies of the pin as load) and leakage (operating "
    "points, no load) have no load step, and the library-grid and decomposition decks "
    "have no rows in points.csv, so these decks are not split and go to whole decks. The "
    "runs of a load class are load steps, and those of whole decks are decks. A deck of "
    "the other stages without a row in points.csv fails the bench. The core-seconds of a "
    "class hold the start-up of its decks, shared in the same way.")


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


def startup_section(samples, stages, startup, jobs):
    """Model-load runs of each cell and the start-up share of each stage."""
    runs = max(len(values) for values in samples.values())
    lines = [f"Each benched cell has a model-load deck (decks/load.sp) that loads what the "
             f"cell's arc decks load, the run's model subset and the cell netlist with two "
             f"instances, and runs a transient of {LOAD_STEPS} steps of {LOAD_STEP * 1e12:g} ps. "
             f"Each deck was run {runs} times, cold, through a Pool of {jobs} workers with the "
             f"kit's .spiceinit and OSDI files. A cell's start-up cost is the mean core-seconds "
             f"of its runs, and a stage's start-up core-seconds are the sum of that cost over "
             f"the stage's runs, each charged to the cell of its deck.",
             "",
             "Model-load runs of each cell:", "",
             "| cell | runs | mean core-seconds | least | greatest |",
             "|---|---|---|---|---|"]
    for cell, values in samples.items():
        lines.append(f"| {cell} | {len(values)} | {sum(values) / len(values):.3f} "
                     f"| {min(values):.3f} | {max(values):.3f} |")
    lines += ["", "Start-up share of each stage:", "",
              "| stage | runs | core-seconds | start-up core-seconds | start-up share |",
              "|---|---|---|---|---|"]
    for stage in STAGES.values():
        if stage in stages:
            row, cost = stages[stage], startup[stage]
            lines.append(f"| {stage} | {row['runs']} | {row['seconds']:.2f} | {cost:.2f} "
                         f"| {percent(cost, row['seconds'])} |")
    seconds = sum(row["seconds"] for row in stages.values())
    total = sum(startup.values())
    lines.append(f"| all | {sum(row['runs'] for row in stages.values())} | {seconds:.2f} "
                 f"| {total:.2f} | {percent(total, seconds)} |")
    lines += ["", "Input-capacitance and leakage decks hold other instances than an arc deck "
                  "(five copies of the cell, and one), and are charged their cell's cost all "
                  "the same.",
              "", f"Start-up share of the run: {total:.2f} of {seconds:.2f} core-seconds "
                  f"({percent(total, seconds)})."]
    return "\n".join(lines) + "\n"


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
    same folders, whose stage and class core-seconds are set beside the first view's."""
    views = tuple(views)
    if not views or any(view not in flow.VIEWS for view in views):
        raise BenchError(f"views {views!r} must be one or more of {', '.join(flow.VIEWS)}")
    notes, before_stages, before_classes = read_baseline(baseline)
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
        figures = {views[0]: view_figures(summary, build, corner, corner_name, views[0], cells)}

        # further views, cold
        others = {}
        for view in views[1:]:
            others[view] = flow.run(corner_name, cell_names, jobs=jobs, build=build,
                                    cache=cache, pending=build / "pending", view=view)
            if others[view]["cache_hits"]:
                raise BenchError(f"{view} view: {others[view]['cache_hits']} runs came from "
                                 "the cache; the bench needs a cold one")
            figures[view] = view_figures(others[view], build, corner, corner_name, view,
                                         cells)

        # ngspice peak memory
        memory = Path(folder) / "memory"
        deck = heaviest_deck(build / "decks" / corner.name / views[0])
        deck_name = deck.relative_to(build)
        ngspice_megabytes = ngspice_peak(deck, startup_text(kit.spiceinit),
                                         memory) / KILOBYTES_PER_MEGABYTE

        # start-up
        subset = build / "models" / f"{corner.name}.spice"
        samples = measure_load(kit, corner, cells, subset, jobs, Path(folder) / "load")
        costs = {name: sum(values) / len(values) for name, values in samples.items()}
        first = figures[views[0]]
        startup = startup_seconds(first["decks"], costs)

        # warm rerun
        warm = warm_rerun(corner_name, cell_names, jobs, build, cache, summary["ngspice_runs"],
                          views[0])

    reading, size = read_kit_liberty(corner.liberty, [cell.kit_name for cell in cells])
    own = peak_memory()

    baseline_note = f"Baseline: {' '.join(notes) or 'no note'}\n\n"
    sections = [
        ("ngspice core-seconds by stage",
         f"Cold run of {', '.join(cell_names)} at corner {corner_name}, {views[0]} view, with "
         f"{workers} workers: {summary['ngspice_runs']} ngspice runs. Core-seconds are the "
         f"user and system time of each ngspice process, booked to the stage whose folder "
         f"holds its deck. The last column is the baseline's core-seconds over this run's.\n\n"
         + baseline_note + table(first["stages"], before_stages, "stage", list(STAGES.values()))),
        ("Start-up share", startup_section(samples, first["stages"], startup, workers)),
        ("Load classes",
         f"{CLASS_RULE}\n\nThe load classes are "
         + ", ".join(f"{name} ({rule})" for name, rule in CLASSES.items()) + ".\n\n"
         + baseline_note + table(first["classes"], before_classes, "load class", list(CLASSES))
         + "\nCore-seconds by stage and load class:\n\n" + class_matrix(first["matrix"])),
        *[(f"{view.capitalize()} view",
           f"Cold run of the same cells on the {view} view in the same folders: "
           f"{others[view]['ngspice_runs']} ngspice runs. The baseline columns here are the "
           f"{views[0]} view's cold run above, so the last column is {views[0]} over "
           f"{view}.\n\n"
           + table(figures[view]["stages"], first["stages"], "stage", list(STAGES.values()))
           + "\n" + table(figures[view]["classes"], first["classes"], "load class",
                          list(CLASSES))
           + "\nCore-seconds by stage and load class:\n\n"
           + class_matrix(figures[view]["matrix"]))
          for view in views[1:]],
        ("Baseline rows",
         f"The rows of the {views[0]} view's cold run in the form of the baseline file:\n\n"
         "```\n" + baseline_rows(first["stages"], first["classes"]) + "```\n"),
        ("Cache-hit rerun",
         f"The same run again on its warm cache took {warm:.2f} s wall time, with every one of "
         f"its {summary['ngspice_runs']} decks a cache hit. The cold run took {cold:.2f} s.\n"),
        ("Kit Liberty read",
         f"liberty.read_header and liberty.read_cells of "
         f"{', '.join(cell.kit_name for cell in cells)} from {corner.liberty} "
         f"({size:.1f} MB) took {reading:.3f} s wall time. The file is read whole and split "
         f"into cell groups before parsing, and only the named groups are parsed. The runs "
         f"above had read the same file just before, so it was most likely in the page "
         f"cache.\n"),
        ("Peak memory",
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
    text = "\n".join(f"## {number}. {title}\n\n{body}"
                     for number, (title, body) in enumerate(sections, start=1))
    return summary, text
