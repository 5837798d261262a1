# ----------------------------------------------------------------------------
# timestep.py: convergence study of the simulation time step
# ----------------------------------------------------------------------------

import hashlib
import inspect
import math
import re
from pathlib import Path

import numpy as np

from . import decks
from .cells import BUILT
from .measure import MeasureError, arc_edges, error_figure, input_capacitance, only_step

# limits against the reference run
FIGURE_LIMIT = 0.05           # of the 5 % or 2 ps bound, delay and transition
V_OV_LIMIT = 2e-3             # V
T_OV_LIMIT = 1e-12            # s
CIN_LIMIT = FIGURE_LIMIT * 0.05 # relative, 0.05 of the 5 % bound as for a delay
REFERENCE_SHARE = 0.1         # time step of the reference run, of the chosen step
EDGES = ("rise", "fall")
ARC_QUANTITIES = ("delay", "transition", "v_ov")
LABEL = "time step"           # pool label, and the folder of the study's decks

# studied loads
# An arc deck's step follows the load step before it, so a load run after a much lighter
# one gets a finer step than any real deck gives it. Each load above zero therefore runs
# twice in a row and only the second is judged: its step follows the load's own output
# transition. Zero load runs once, as the first step, because every deck that steps to
# it starts there.
LOAD_NAMES = ("zero", "middle", "largest")
REPEATS = 2

# The sample runs the end transitions at zero and middle load. The largest load, whose
# reference decks cost the most, is sampled where the page has a worst figure there; the
# whole study covers it at every transition.
END_LOADS = 2
PINS = f"{decks.CIN_COPIES} pins"      # load of a C_in row

# committed pages
PAGE = "timestep.md"
SAMPLE_PAGE = "timestep_sample.md"
REMEDY = "run `make timestep` and commit its pages"
STALE = f"the study is stale; {REMEDY}"

# inputs that set the time step, for the page's digest
STEP_TEMPLATES = ("arc.sp", "cin.sp")
STEP_CONSTANTS = ("RAMP_PIECE", "STEP_SHARE", "STEP_FLOOR", "STEP_CEILING", "LEAD")
STEP_PREFIXES = ("EDGE_", "SETTLE_")


class TimestepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def heaviest_loads(job, capacitance, kit_grids):
    """Middle load of every arc in F, keyed by (cell, arc): the heaviest of a run.

    It is the larger of the largest table fan-out times C_in of the pin and the
    largest load of the kit's table index, where the kit has a table for the arc.
    """
    if not isinstance(kit_grids, dict):
        raise TimestepError(f"kit grids must map (cell, arc) to (transitions, loads), "
                            f"not {type(kit_grids).__name__}")
    fanout = max(job.kit.table_fanouts)
    loads = {}
    for cell in job.cells:
        for arc in cell.arcs:
            heaviest = fanout * mean_capacitance(capacitance, cell, arc)
            if (cell.name, arc.name) in kit_grids:
                kit_loads = numbers_of(kit_grids[(cell.name, arc.name)][1])
                if not kit_loads or not all(load >= 0 for load in kit_loads):
                    raise TimestepError(f"{cell.name} {arc.name}: kit loads "
                                        f"{kit_grids[(cell.name, arc.name)][1]!r} are empty "
                                        "or not capacitances")
                heaviest = max(heaviest, max(kit_loads))
            loads[(cell.name, arc.name)] = heaviest
    return loads


def largest_loads(job, capacitance):
    """Largest load of every arc in F, keyed by (cell, arc): the last load-range probe."""
    from .flow import PROBE_ROUNDS

    fanout = PROBE_ROUNDS[-1][-1]
    return {(cell.name, arc.name): fanout * mean_capacitance(capacitance, cell, arc)
            for cell in job.cells for arc in cell.arcs}


def mean_capacitance(capacitance, cell, arc):
    pin = capacitance.get((cell.name, arc.pin))
    values = numbers_of(pin)
    if len(values) != 2 or not all(value > 0 for value in values):
        raise TimestepError(f"{cell.name} {arc.pin}: input capacitance {pin!r} is "
                            "missing or not two positive numbers")
    return float(np.mean(values))


def studied_loads(job, capacitance, kit_grids):
    """Zero, middle and largest load of every arc in F, keyed by (cell, arc)."""
    middle = heaviest_loads(job, capacitance, kit_grids)
    largest = largest_loads(job, capacitance)
    loads = {}
    for (cell, arc), heavy in middle.items():
        if not heavy < largest[(cell, arc)]:
            raise TimestepError(f"{cell} {arc}: the middle load {heavy * 1e15:.4g} fF is not "
                                f"below the largest, {largest[(cell, arc)] * 1e15:.4g} fF")
        loads[(cell, arc)] = (0.0, heavy, largest[(cell, arc)])
    return loads


def numbers_of(values):
    """Finite floats of a sequence, or an empty list where any is not one."""
    try:
        found = [float(value) for value in values]
    except (TypeError, ValueError):
        return []
    return found if all(math.isfinite(value) for value in found) else []


def repeats(position):
    """Runs of the studied load at position: zero load once, every other load twice."""
    return 1 if position == 0 else REPEATS


def deck_loads(loads, pairs):
    """Load steps of a study deck: the first of the first pairs studied loads once, each
    other twice in a row."""
    return [load for position, load in enumerate(loads[:pairs])
            for _repeat in range(repeats(position))]


def judged_steps(pairs):
    """The load step judged of each studied load, the last of its runs."""
    judged, count = [], 0
    for position in range(pairs):
        count += repeats(position)
        judged.append(count - 1)
    return judged


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def deck_kinds(job):
    """Every deck kind of a job, by (kind, cell, arc or pin, side label).

    An arc deck kind is one cell, arc and side state, and a C_in deck kind one pin,
    with the side state of its first arc. Each maps to its (cell, arc, side index).
    """
    kinds = {}
    for cell in job.cells:
        for arc in cell.arcs:
            for side in range(len(arc.sides)):
                kinds[("arc", cell.name, arc.name, decks.side_label(arc.sides[side]))] = \
                    (cell, arc, side)
        for pin in dict.fromkeys(arc.pin for arc in cell.arcs):
            arc = next(arc for arc in cell.arcs if arc.pin == pin)
            kinds[("cin", cell.name, pin, decks.side_label(arc.sides[0]))] = (cell, arc, 0)
    return kinds


def whole_plan(job):
    """Decks of the whole study: every deck kind at every effort-grid transition.

    A plan lists (deck kind, transition, pairs), where pairs is how many of the studied
    loads the arc deck steps through, in order.
    """
    missing = [name for name in BUILT if name not in {cell.name for cell in job.cells}]
    if missing:
        raise TimestepError(f"the study covers every built cell; {', '.join(missing)} "
                            "not in the job")

    # Every effort-grid transition is studied, because a rule can pass at the fastest
    # and slowest and still miss in between.
    return [(kind, transition, len(LOAD_NAMES) if kind[0] == "arc" else 1)
            for transition in job.kit.transitions for kind in deck_kinds(job)]


def planned_points(plan):
    """Key of every point a plan judges: (kind, cell, arc, side, transition, load name)."""
    points = []
    for (kind, cell, arc, side), transition, pairs in plan:
        names = LOAD_NAMES[:pairs] if kind == "arc" else (PINS,)
        points += [(kind, cell, arc, side, round(transition, 9), name) for name in names]
    return points


def point_key(row):
    transition = row.get("input")
    return (row.get("kind"), row.get("cell"), row.get("arc"), row.get("side"),
            round(transition, 9) if number(transition) else transition, row.get("load_name"))


def render(job, loads, plan):
    """Decks of a plan, each at the chosen step and at a tenth of it.

    loads is what studied_loads returns. Returns a list of (point, chosen deck,
    reference deck), where a deck is (text, path, plan).
    """
    kinds = deck_kinds(job)
    folder = job.decks / decks.stage_folder(LABEL)
    studied = []
    for key, transition, pairs in plan:
        if key not in kinds:
            raise TimestepError(f"deck kind {' '.join(key)} is not in the job")
        kind, _cell, _arc, side = key
        cell, arc, side_index = kinds[key]
        point = {"kind": kind, "cell": cell.name, "arc": key[2], "side": side,
                 "input": transition}
        pair = []
        if kind == "arc":
            if not (isinstance(pairs, int) and 1 <= pairs <= len(LOAD_NAMES)):
                raise TimestepError(f"{cell.name} {arc.name} at {transition:g} ns: {pairs!r} "
                                    f"load pairs, not 1 to {len(LOAD_NAMES)}")
            steps = deck_loads(loads[(cell.name, arc.name)], pairs)
            point.update(loads=steps, judged=judged_steps(pairs), names=LOAD_NAMES[:pairs])
            for role, scale in (("chosen", 1.0), ("reference", REFERENCE_SHARE)):
                deck = decks.render_arc(job.kit, job.corner, job.header, cell, arc, side_index,
                                        transition, steps, job.subset, folder / role,
                                        scale=scale)
                pair.append((deck.text, deck.path, deck.plan))
        else:
            step = decks.timing(job.header, transition, [decks.CIN_LOAD])["tmax"]
            point.update(step=step, sense=arc.sense)
            for role, role_step in (("chosen", None), ("reference", step * REFERENCE_SHARE)):
                text, path = decks.render_cin(job.kit, job.corner, job.header, cell, arc,
                                              transition, job.subset, folder / role,
                                              step=role_step)
                pair.append((text, path, None))
        studied.append((point, *pair))
    return studied


def stage_checks(job, studied):
    """The stage check of every deck of the study, in the order measure_points runs them.

    Each takes the parsed steps of its deck and returns its records, or C_in as (rise,
    fall), and raises MeasureError where the sweep's own stage would reject the run.
    """
    vdd = job.corner.vdd
    checks = []
    for point, *pair in studied:
        for _text, path, plan in pair:
            if point["kind"] == "cin":
                checks.append(lambda steps, path=path, sense=point["sense"]: input_capacitance(
                    only_step(steps, path), vdd, decks.SETTLE_TOLERANCE, path, sense))
            else:
                checks.append(lambda steps, path=path, plan=plan: arc_edges(steps, plan, path))
    return checks


def measure_points(job, studied):
    """One row per judged point: the chosen step's results against the reference."""
    rendered = [(text, path) for _point, *pair in studied for text, path, _plan in pair]
    checks = stage_checks(job, studied)
    outputs = job.run_decks(rendered, LABEL, checks=checks)
    if len(outputs) != len(rendered):
        raise TimestepError(f"{len(outputs)} results for {len(rendered)} decks")
    rows = []
    for index, (point, _chosen, _reference) in enumerate(studied):
        try:
            chosen, reference = (checks[position](outputs[position])
                                 for position in (2 * index, 2 * index + 1))
        except MeasureError as error:
            raise TimestepError(str(error)) from None
        if point["kind"] == "cin":
            rows.append(compare_capacitance(dict(point_fields(point), step=point["step"]),
                                            chosen, reference))
            continue
        for name, step in zip(point["names"], point["judged"]):
            by_step = [[record for record in run if record["step"] == step]
                       for run in (chosen, reference)]
            rows.append(compare_edges(dict(point_fields(point), load=point["loads"][step],
                                           load_name=name), *by_step))
    return rows


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def point_fields(point):
    return {name: point[name] for name in ("kind", "cell", "arc", "side", "input")}


def time_step_of(records, row, role):
    """The one time step that both output edges of a load step ran at, in s."""
    steps = {record.get("time_step") for record in records}
    step = next(iter(steps)) if len(steps) == 1 else None
    if not (number(step) and step > 0):
        raise TimestepError(f"{describe(row)}: the {role} run's time steps "
                            f"{sorted(map(repr, steps))} are not one positive time")
    return step


def compare_edges(point, chosen, reference):
    """Row of one arc point from the records of its two output edges in each run."""
    row = dict(point, cin=None, alone=[])
    runs = []
    for records in (chosen, reference):
        by_edge = {record["edge"]: record for record in records}
        if sorted(by_edge) != sorted(EDGES) or len(records) != len(EDGES):
            raise TimestepError(f"{describe(row)}: expected one rise and one fall edge, "
                                f"found {[record.get('edge') for record in records]}")
        for record in records:
            garbled = [name for name in ARC_QUANTITIES if not number(record.get(name))]
            if not (record.get("t_ov") is None or number(record["t_ov"])):
                garbled.append("t_ov")
            if garbled:
                raise TimestepError(f"{describe(row)}: {record['edge']} {', '.join(garbled)} "
                                    "missing or not a number")
        runs.append(by_edge)

    # the reference must have run finer than the chosen step, or it judges nothing
    row["step"] = time_step_of(chosen, row, "chosen")
    finer = time_step_of(reference, row, "reference")
    if not finer < row["step"]:
        raise TimestepError(f"{describe(row)}: the reference run's step {finer * 1e12:.4g} ps "
                            f"is not finer than the chosen {row['step'] * 1e12:.4g} ps")

    for quantity in ARC_QUANTITIES + ("t_ov",):
        row[quantity], row[f"{quantity}_edge"] = None, None
    for edge in EDGES:
        value, base = runs[0][edge], runs[1][edge]
        found = {"delay": error_figure(value["delay"], base["delay"]),
                 "transition": error_figure(value["transition"], base["transition"]),
                 "v_ov": abs(value["v_ov"] - base["v_ov"])}
        if value["t_ov"] is not None and base["t_ov"] is not None:
            found["t_ov"] = abs(value["t_ov"] - base["t_ov"])
        elif (value["t_ov"] is None) != (base["t_ov"] is None):
            row["alone"].append((edge, found["v_ov"]))
        for quantity, figure in found.items():
            if row[quantity] is None or figure > row[quantity]:
                row[quantity], row[f"{quantity}_edge"] = figure, edge
    return row


def compare_capacitance(point, chosen, reference):
    """Row of one pin from (rise, fall) C_in in F of each run."""
    row = dict(point, load=None, load_name=PINS, alone=[],
               **{f"{quantity}{suffix}": None for quantity in ARC_QUANTITIES + ("t_ov",)
                  for suffix in ("", "_edge")})
    row["cin"], row["cin_edge"] = None, None
    if len(chosen) != len(EDGES) or len(reference) != len(EDGES):
        raise TimestepError(f"{describe(row)}: C_in {chosen!r} against {reference!r} is not "
                            "a rise and a fall value for each run")
    for edge, value, base in zip(EDGES, chosen, reference):
        difference = abs(value - base) / base if number(value) and number(base) and base > 0 \
            else math.nan
        if not math.isfinite(difference):
            raise TimestepError(f"{describe(row)}: C_in {value!r} F against {base!r} F")
        if row["cin"] is None or difference > row["cin"]:
            row["cin"], row["cin_edge"] = difference, edge
    return row


def describe(row):
    """Cell, arc, side, transition and load of a row, for messages."""
    if row.get("kind") == "cin":
        load = f"{decks.CIN_COPIES} copies of the pin"
    else:
        amount = f"{row['load'] * 1e15:.4g} fF" if number(row.get("load")) \
            else f"{row.get('load')!r}"
        load = f"{row.get('load_name')} load {amount}"
    return (f"{row.get('cell')} {row.get('arc')} side {row.get('side')} "
            f"s={row.get('input')} ns {load}")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

LIMITS = {"delay": FIGURE_LIMIT, "transition": FIGURE_LIMIT, "v_ov": V_OV_LIMIT,
          "t_ov": T_OV_LIMIT, "cin": CIN_LIMIT}
NEEDED = {"arc": ("delay", "transition", "v_ov"), "cin": ("cin",)}
UNITS = {"delay": (1, "of the bound"), "transition": (1, "of the bound"),
         "v_ov": (1e3, "mV"), "t_ov": (1e12, "ps"), "cin": (100, "%")}


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


def check(rows, points):
    """Worst value of every quantity, as {quantity: (value, row)}; raises on any miss.

    points lists the key of every point studied (planned_points), and each needs
    exactly one row.
    """
    if not rows:
        raise TimestepError("the time-step study has no rows")

    # every row complete
    for index, row in enumerate(rows):
        kind = row.get("kind") if isinstance(row, dict) else None
        if kind not in NEEDED:
            raise TimestepError(f"row {index}: kind {kind!r} is neither arc nor cin")
        missing = [name for name in NEEDED[kind] + ("input",) if not number(row.get(name))]
        if not (number(row.get("step")) and row["step"] > 0):
            missing.append("step")
        if kind == "arc" and not (row.get("t_ov") is None or number(row.get("t_ov"))):
            missing.append("t_ov")
        if kind == "arc" and not (number(row.get("load")) and row["load"] >= 0):
            missing.append("load")
        if row.get("load_name") not in (LOAD_NAMES if kind == "arc" else (PINS,)):
            missing.append("load name")
        alone = row.get("alone")
        if not isinstance(alone, list) or not all(
                isinstance(entry, (list, tuple)) and len(entry) == 2 and entry[0] in EDGES
                and number(entry[1]) for entry in alone):
            missing.append("alone")
        if missing:
            raise TimestepError(f"row {index} ({describe(row)}): {', '.join(missing)} "
                                "missing or not a number")

    # every point once, and no other
    counts = {}
    for row in rows:
        counts[point_key(row)] = counts.get(point_key(row), 0) + 1
    wanted = set(points)
    twice = [key for key, count in counts.items() if count > 1]
    absent = [key for key in points if key not in counts]
    stray = [key for key in counts if key not in wanted]
    for keys, what in ((twice, "points have more than one row"),
                       (absent, "points have no row"),
                       (stray, "rows are of points not studied")):
        if keys:
            raise TimestepError(f"{len(keys)} {what}: "
                                + "; ".join(point_name(key) for key in keys[:4])
                                + (" and more" if len(keys) > 4 else ""))

    # worst of each quantity, and misses
    worst, misses = {}, []
    for row in rows:
        for edge, difference in row["alone"]:
            if difference > V_OV_LIMIT:
                misses.append(f"{describe(row)}: {edge} output overshoots in one run only, "
                              f"V_ov {difference * 1e3:.3g} mV apart")
        for quantity, limit in LIMITS.items():
            value = row.get(quantity)
            if value is None:
                continue
            if quantity not in worst or value > worst[quantity][0]:
                worst[quantity] = (value, row)
            if value > limit:
                scale, unit = UNITS[quantity]
                edge = row.get(f"{quantity}_edge")
                misses.append(f"{describe(row)}: {f'{edge} ' if edge else ''}{quantity} "
                              f"{value * scale:.3g} {unit} apart, limit {limit * scale:.3g} "
                              f"{unit}")
    if misses:
        raise TimestepError("time step misses its limits against one tenth of it:\n  "
                            + "\n  ".join(misses))
    return worst


def point_name(key):
    kind, cell, arc, side, transition, load = key
    return f"{kind} {cell} {arc} side {side} s={transition} ns {load}"


# ----------------------------------------------------------------------------
# Digest
# ----------------------------------------------------------------------------

def step_constants():
    """The step rule's constants of decks.py, by name."""
    return {name: value for name, value in sorted(vars(decks).items())
            if name in STEP_CONSTANTS or name.startswith(STEP_PREFIXES)}


# functions of decks.py that make the step rule, whose source is part of the digest
STEP_FUNCTIONS = ("time_step", "timing", "step_scale", "expected_floor", "ramp_points")


def inputs_digest(netlists, subset_text, templates=decks.TEMPLATES, header=None):
    """SHA-256 of every input that sets the time step of the study's decks.

    netlists maps each studied cell's name to the netlist text its decks hold, and
    subset_text is the model subset's text; header, where given, adds the kit
    Liberty's slew thresholds and derate, which set the ramp. Each part is written with
    its name and length, so no two sets of inputs give the same stream.
    """
    digest = hashlib.sha256()

    def part(name, text):
        encoded = text.encode()
        digest.update(f"{name} {len(encoded)}\n".encode() + encoded + b"\n")

    for name in STEP_TEMPLATES:
        path = Path(templates) / name
        try:
            part(f"template {name}", path.read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise TimestepError(f"{path}: deck template cannot be read ({error})") from None
    part("options", decks.OPTIONS)
    for name, value in step_constants().items():
        part(f"constant {name}", repr(value))
    for name in STEP_FUNCTIONS:
        part(f"function {name}", inspect.getsource(getattr(decks, name)))
    if header is not None:
        part("ramp", repr((header.slew_lower, header.slew_upper,
                           header.slew_derate_from_library, header.time_unit)))
    for name in sorted(netlists):
        part(f"netlist {name}", netlists[name])
    part("model subset", subset_text)
    return digest.hexdigest()


def job_digest(job):
    """inputs_digest of a job's cells, as the job holds them, and its model subset."""
    return inputs_digest({cell.name: cell.netlist_path.read_text() for cell in job.cells},
                         Path(job.subset).read_text(), header=job.header)


# ----------------------------------------------------------------------------
# Pages
# ----------------------------------------------------------------------------

# figure columns: title, row field, scale, decimals
FIGURES = (("delay figure", "delay", 1, 4), ("transition figure", "transition", 1, 4),
           ("V_ov difference (mV)", "v_ov", 1e3, 3), ("t_ov difference (ps)", "t_ov", 1e12, 3),
           ("C_in difference (%)", "cin", 100, 4))
POINT_TITLES = ("cell", "arc", "side", "transition (ns)", "load", "load (fF)", "step (ps)") \
    + tuple(title for title, *_rest in FIGURES)
POINT_HEADER = "| " + " | ".join(POINT_TITLES) + " |"
POINT_SECTION = "## Every point"
DIGEST_LINE = re.compile(r"^digest: (?P<digest>[0-9a-f]{64})$")
RUN_LINE = re.compile(r"^run: (?P<run>\S+)$")
POINTS_LINE = re.compile(r"^points: (?P<points>[1-9][0-9]*)$")


def figure(value, scale, digits):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def table(rows, run_name):
    """Markdown table of the study rows, naming the run they came from."""
    lines = [f"The rows below come from run {run_name}. Each point at the chosen time step "
             f"is compared with a run at 1/{1 / REFERENCE_SHARE:g} of that step, and the step "
             "is the one the chosen run took at that load. The delay and transition figures "
             "are |x - r| / max(0.05 |r|, 2 ps), and every column gives the larger value of "
             "the two edges.",
             "",
             POINT_HEADER,
             "|" + "---|" * len(POINT_TITLES)]
    for row in rows:
        load = "-" if row["kind"] == "cin" else f"{row['load'] * 1e15:.2f}"
        figures = " | ".join(figure(row[field], scale, digits)
                             for _title, field, scale, digits in FIGURES)
        lines.append(f"| {row['cell']} | {row['arc']} | {row['side']} | {row['input']:g} "
                     f"| {row['load_name']} | {load} | {row['step'] * 1e12:.3g} | {figures} |")
    return "\n".join(lines) + "\n"


def short_table(rows, run_name):
    """Markdown table of the worst value of each quantity over the transitions, by point."""
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["arc"], row["side"], row["load_name"]),
                          []).append(row)

    def worst(items, quantity, scale, digits):
        found = [row for row in items if row[quantity] is not None]
        if not found:
            return "-"
        row = max(found, key=lambda item: item[quantity])
        return f"{row[quantity] * scale:.{digits}f} at {row['input']:g}"

    lines = [f"The rows below come from run {run_name}. Each gives the worst value over the "
             f"{len({row['input'] for row in rows})} effort-grid transitions, and the "
             "transition in ns where it lies, of a point at the chosen time step against a "
             f"run at 1/{1 / REFERENCE_SHARE:g} of that step. The middle load is the larger "
             "of the largest table fan-out times C_in and the last load of the kit's table "
             "index, and the largest load is the last load-range probe times C_in.",
             "",
             "| cell | arc | side | load | "
             + " | ".join(title for title, *_rest in FIGURES) + " |",
             "|" + "---|" * (4 + len(FIGURES))]
    for (cell, arc, side, load), items in groups.items():
        lines.append(f"| {cell} | {arc} | {side} | {load} | "
                     + " | ".join(worst(items, field, scale, digits)
                                  for _title, field, scale, digits in FIGURES) + " |")
    return "\n".join(lines) + "\n"


def page(rows, run_name, digest, view):
    """The study's page: its run, its digest and both tables."""
    return (f"# Time-step study, {view} view\n\n"
            f"run: {run_name}\n"
            f"digest: {digest}\n"
            f"points: {len(rows)}\n\n"
            "Every arc deck of the study runs its zero load first, as every deck that steps "
            "to zero load does, and then its middle and largest load twice in a row each, "
            "judged on the second of each pair, whose time step follows that load's own "
            "output transition. The digest covers every input that sets the time step: the "
            "arc and C_in deck templates, the simulator options, the step rule's constants "
            "and functions, the kit header's slew thresholds and derate, the netlists of the "
            "studied cells on this view and the model subset. CI runs a sample of this study "
            "and fails where the checkout's digest differs.\n\n"
            "## Worst over the transitions\n\n" + short_table(rows, run_name)
            + f"\n{POINT_SECTION}\n\n" + table(rows, run_name))


def sample_page(rows, run_name, digest, view, source, plan, reasons):
    """The sample's page: its run, the page it sampled, its decks and every row."""
    lines = [f"# Time-step sample, {view} view", "",
             f"run: {run_name}",
             f"digest: {digest}",
             f"page: {source['path']} (run {source['run']})", "",
             "The sample runs the two end transitions of the effort grid at zero and "
             "middle load of each deck kind, and the transition and load of each deck "
             "kind's worst figure on the committed page, the one nearest its own limit, at "
             "the chosen time step and at "
             f"1/{1 / REFERENCE_SHARE:g} of it. Its digest equals the page's.", "",
             "## Sampled decks", "",
             "The decks below were run, each judged at every load it steps.", "",
             "| cell | arc | side | transition (ns) | loads | chosen for |",
             "|---|---|---|---|---|---|"]
    for (kind, cell, arc, side), transition, pairs in plan:
        loads = ", ".join(LOAD_NAMES[:pairs]) if kind == "arc" else PINS
        lines.append(f"| {cell} | {arc} | {side} | {transition:g} | {loads} "
                     f"| {', '.join(reasons[((kind, cell, arc, side), transition)])} |")
    return "\n".join(lines) + f"\n\n{POINT_SECTION}\n\n" + table(rows, run_name)


def parse_page(path):
    """Run, digest and every-point rows of a committed page; raises where it is missing,
    garbled or incomplete."""
    path = Path(path)
    if not path.is_file():
        raise TimestepError(f"{path}: the committed time-step page is missing; {REMEDY}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TimestepError(f"{path}: the page cannot be read ({error}); {REMEDY}") from None

    def fail(message):
        raise TimestepError(f"{path}: {message}; {REMEDY}")

    # digest, run and number of points, each on a line of its own
    found = {}
    for name, pattern, form in (("digest", DIGEST_LINE, "<64 hex digits>"),
                                ("run", RUN_LINE, "NAME"),
                                ("points", POINTS_LINE, "<number of table rows>")):
        marked = [line for line in lines if line.startswith(f"{name}:")]
        if not marked and name == "digest":
            raise TimestepError(f"{path}: the page has no digest line; {STALE}")
        match = pattern.match(marked[0]) if len(marked) == 1 else None
        if not match:
            fail(f"expected one line '{name}: {form}', found {marked!r}")
        found[name] = match.group(name)

    # every-point table
    sections = [index for index, line in enumerate(lines) if line.strip() == POINT_SECTION]
    if len(sections) != 1:
        fail(f"expected one '{POINT_SECTION}' section, found {len(sections)}")
    start = sections[0] + 1
    table_lines = [index for index in range(start, len(lines)) if lines[index].startswith("|")]
    if not table_lines or lines[table_lines[0]].strip() != POINT_HEADER:
        fail(f"the every-point table does not start with its header '{POINT_HEADER}'")
    first = table_lines[0]
    if first + 1 >= len(lines) or not re.fullmatch(r"\|(-+\|)+", lines[first + 1].strip()) \
            or lines[first + 1].count("|") != len(POINT_TITLES) + 1:
        fail("the every-point table has no separator line under its header")
    end = first + 2
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    if any(index >= end for index in table_lines):
        fail(f"line {next(index for index in table_lines if index >= end) + 1} is a table row "
             "after the every-point table ended")
    rows = []
    for index in range(first + 2, end):
        try:
            rows.append(parse_row(lines[index]))
        except ValueError as error:
            fail(f"line {index + 1} cannot be parsed ({error}): {lines[index]!r}")
    if len(rows) != int(found["points"]):
        fail(f"the every-point table has {len(rows)} rows, the page says {found['points']}")
    try:
        check(rows, page_points(rows))
    except TimestepError as error:
        fail(f"the every-point table is incomplete or garbled: {error}")
    return {"path": path, "run": found["run"], "digest": found["digest"], "rows": rows}


def parse_row(line):
    """One row of the every-point table; ValueError where any cell is garbled."""
    cells = [cell.strip() for cell in line.strip().split("|")]
    if len(cells) != len(POINT_TITLES) + 2 or cells[0] or cells[-1]:
        raise ValueError(f"{len(cells) - 2} cells, expected {len(POINT_TITLES)}")
    cell, arc, side, transition, load_name, load, step, *figures = cells[1:-1]
    if not all((cell, arc, side)):
        raise ValueError("empty cell, arc or side")
    if load_name not in LOAD_NAMES + (PINS,):
        raise ValueError(f"load {load_name!r} is none of {', '.join(LOAD_NAMES + (PINS,))}")
    kind = "arc" if load_name in LOAD_NAMES else "cin"
    row = {"kind": kind, "cell": cell, "arc": arc, "side": side,
           "input": page_number(transition, "transition"), "load_name": load_name,
           "step": page_number(step, "step") * 1e-12, "alone": []}
    if kind == "cin" and load != "-":
        raise ValueError(f"load {load!r} fF on a C_in row")
    row["load"] = None if kind == "cin" else page_number(load, "load") * 1e-15
    present = set(NEEDED[kind]) | ({"t_ov"} if kind == "arc" else set())
    for (title, field, scale, _digits), text in zip(FIGURES, figures):
        if field not in present:
            if text != "-":
                raise ValueError(f"{title} {text!r} on a {kind} row")
            row[field] = None
            continue
        row[field] = None if text == "-" and field == "t_ov" else \
            page_number(text, title) / scale
    return row


def page_number(text, name):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{name} {text!r} is not a finite number")
    return value


def kind_of(row):
    return (row["kind"], row["cell"], row["arc"], row["side"])


def page_points(rows):
    """Every point a complete page holds: each of its deck kinds at each of its
    transitions and loads."""
    kinds = list(dict.fromkeys(kind_of(row) for row in rows))
    transitions = sorted({row["input"] for row in rows})
    return planned_points([(kind, transition, len(LOAD_NAMES))
                           for transition in transitions for kind in kinds])


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------

PAGE_QUANTITIES = {"arc": ("delay", "transition", "v_ov", "t_ov"), "cin": ("cin",)}


def worst_points(rows):
    """Row of the worst figure of each quantity, by deck kind: {kind: {quantity: row}}.

    A tie goes to the first row. A quantity with no figure in a deck kind (t_ov where
    no run overshot) has no entry.
    """
    found = {}
    for row in rows:
        group = found.setdefault(kind_of(row), {})
        for quantity in PAGE_QUANTITIES[row["kind"]]:
            value = row.get(quantity)
            if value is not None and (quantity not in group
                                      or value > group[quantity][quantity]):
                group[quantity] = row
    return found


def worst_point(rows):
    """The worst figure of each deck kind against its own limit: {kind: {quantity: row}}
    with one entry. A tie goes to the quantity named first in PAGE_QUANTITIES."""
    found = {}
    for kind, group in worst_points(rows).items():
        order = [quantity for quantity in PAGE_QUANTITIES[kind[0]] if quantity in group]
        quantity = max(order, key=lambda name: (group[name][name] / LIMITS[name],
                                                -order.index(name)))
        found[kind] = {quantity: group[quantity]}
    return found


def sample_plan(kinds, transitions, rows):
    """Decks of the sample, and why each is run: {(kind, transition): [reason]}.

    Every deck kind runs at the two end transitions with the first END_LOADS studied
    loads, and at the transition of its worst figure on the page, the one nearest its
    limit, up to that figure's load.
    """
    ends = (min(transitions), max(transitions))
    worst = worst_point(rows)
    plan, reasons = [], {}
    for kind in kinds:
        full = END_LOADS if kind[0] == "arc" else 1
        pairs = {transition: full for transition in ends}
        why = {transition: ["end transition"] for transition in ends}
        for quantity, row in worst.get(kind, {}).items():
            transition = row["input"]
            needed = LOAD_NAMES.index(row["load_name"]) + 1 if kind[0] == "arc" else 1
            pairs[transition] = max(pairs.get(transition, 0), needed)
            where = f" at {row['load_name']} load" if kind[0] == "arc" else ""
            why.setdefault(transition, []).append(f"worst {quantity}{where}")
        for transition in sorted(pairs):
            plan.append((kind, transition, pairs[transition]))
            reasons[(kind, transition)] = why[transition]
    return plan, reasons


def same_cells(job, rows, source):
    """Fails unless the page covers exactly the job's cells."""
    page_cells = list(dict.fromkeys(row["cell"] for row in rows))
    job_cells = [cell.name for cell in job.cells]
    if sorted(page_cells) != sorted(job_cells):
        raise TimestepError(f"{source}: the page covers cells {', '.join(page_cells)}, the "
                            f"sample was asked for {', '.join(job_cells)}; run the sample on "
                            f"the page's cells, or {REMEDY}")


def same_coverage(job, rows, source):
    """Fails unless the page's deck kinds and transitions are the job's own."""
    page_kinds = set(kind_of(row) for row in rows)
    job_kinds = set(deck_kinds(job))
    if page_kinds != job_kinds:
        names = sorted(" ".join(kind) for kind in page_kinds ^ job_kinds)
        raise TimestepError(f"{source}: deck kinds {'; '.join(names)} are on only one of the "
                            f"page and the checkout; {STALE}")
    page_transitions = sorted({round(row["input"], 9) for row in rows})
    if page_transitions != sorted(round(value, 9) for value in job.kit.transitions):
        raise TimestepError(f"{source}: the page covers transitions {page_transitions} ns, not "
                            f"the effort grid {sorted(job.kit.transitions)} ns; {STALE}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def study(job, capacitance, kit_grids, plan=None):
    """Checked rows of a plan, the whole study by default; raises on any miss.

    capacitance is what Job.input_capacitance returns and kit_grids the mapping that
    Job.kit_grids returns first, (cell, arc) to (transitions in ns, loads in F).
    """
    plan = whole_plan(job) if plan is None else plan
    loads = studied_loads(job, capacitance, kit_grids)
    rows = measure_points(job, render(job, loads, plan))
    return rows, check(rows, planned_points(plan))


def worst_line(worst):
    """One line of the worst value of each quantity against its limit."""
    parts = []
    for quantity, limit in LIMITS.items():
        scale, unit = UNITS[quantity]
        found = worst.get(quantity)
        value = "none" if found is None else f"{found[0] * scale:.3g} {unit}"
        parts.append(f"{quantity} {value} (limit {limit * scale:.3g} {unit})")
    return ", ".join(parts)


def run(corner_name, cell_names, jobs=None, build=None, view="drawn"):
    """The whole study on one corner's job and view; writes timestep.md to the view's
    report."""
    from . import flow

    job = flow.Job(corner_name, cell_names, jobs, None, build=build, view=view)
    whole_plan(job)
    digest = job_digest(job)
    capacitance = job.input_capacitance()
    grids, _missing = job.kit_grids()
    rows, worst = study(job, capacitance, grids)
    name = flow.run_identifier(job)
    path = job.report / PAGE
    flow.write_atomic(path, page(rows, name, digest, view))
    return name, path, worst


def run_sample(corner_name, cell_names, page_path, jobs=None, build=None, view="drawn"):
    """The sample of a committed page on one corner's job and view; writes
    timestep_sample.md to the view's report. Nothing is simulated where the page is
    missing, garbled or stale."""
    from . import flow

    source = parse_page(page_path)
    job = flow.Job(corner_name, cell_names, jobs, None, build=build, view=view)
    same_cells(job, source["rows"], source["path"])
    digest = job_digest(job)
    if source["digest"] != digest:
        raise TimestepError(f"{source['path']}: page digest {source['digest']}, checkout "
                            f"digest {digest}: {STALE}")
    same_coverage(job, source["rows"], source["path"])

    plan, reasons = sample_plan(list(deck_kinds(job)), job.kit.transitions, source["rows"])
    capacitance = job.input_capacitance()
    grids, _missing = job.kit_grids()
    rows, worst = study(job, capacitance, grids, plan)
    name = flow.run_identifier(job)
    path = job.report / SAMPLE_PAGE
    flow.write_atomic(path, sample_page(rows, name, digest, view, source, plan, reasons))
    return name, path, worst, source
