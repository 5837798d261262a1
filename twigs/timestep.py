# ----------------------------------------------------------------------------
# timestep.py: convergence study of the simulation time step
# ----------------------------------------------------------------------------

import math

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
STUDIED_LOADS = 2             # lightest and heaviest
LABEL = "time step"           # pool label, and the folder of the study's decks


class TimestepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def heaviest_loads(job, capacitance, kit_grids):
    """Largest load of every arc in a run, in F, keyed by (cell, arc).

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
            pin = capacitance.get((cell.name, arc.pin))
            values = numbers_of(pin)
            if len(values) != 2 or not all(value > 0 for value in values):
                raise TimestepError(f"{cell.name} {arc.pin}: input capacitance {pin!r} is "
                                    "missing or not two positive numbers")
            heaviest = fanout * float(np.mean(values))
            if (cell.name, arc.name) in kit_grids:
                kit_loads = numbers_of(kit_grids[(cell.name, arc.name)][1])
                if not kit_loads or not all(load >= 0 for load in kit_loads):
                    raise TimestepError(f"{cell.name} {arc.name}: kit loads "
                                        f"{kit_grids[(cell.name, arc.name)][1]!r} are empty "
                                        "or not capacitances")
                heaviest = max(heaviest, max(kit_loads))
            loads[(cell.name, arc.name)] = heaviest
    return loads


def numbers_of(values):
    """Finite floats of a sequence, or an empty list where any is not one."""
    try:
        found = [float(value) for value in values]
    except (TypeError, ValueError):
        return []
    return found if all(math.isfinite(value) for value in found) else []


def render(job, capacitance, kit_grids):
    """Arc and C_in decks of the study, each at the chosen step and at a tenth of it.

    Returns a list of (point, chosen deck, reference deck), where a point names the
    cell, arc, side, input transition and loads, and a deck is (text, path, plan).
    """
    missing = [name for name in BUILT if name not in {cell.name for cell in job.cells}]
    if missing:
        raise TimestepError(f"the study covers every built cell; {', '.join(missing)} "
                            "not in the job")
    heaviest = heaviest_loads(job, capacitance, kit_grids)
    # Every effort-grid transition is studied, because a rule can pass at the fastest
    # and slowest and still miss in between.
    transitions = tuple(job.kit.transitions)
    folder = job.decks / decks.stage_folder(LABEL)
    studied = []
    for transition in transitions:
        step = decks.timing(job.header, transition, [0.0])["tmax"]
        roles = (("chosen", None), ("reference", step * REFERENCE_SHARE))
        for cell in job.cells:
            for arc in cell.arcs:
                loads = [0.0, heaviest[(cell.name, arc.name)]]
                for side in range(len(arc.sides)):
                    point = {"kind": "arc", "cell": cell.name, "arc": arc.name,
                             "side": decks.side_label(arc.sides[side]), "input": transition,
                             "loads": loads, "step": step}
                    pair = []
                    for role, role_step in roles:
                        deck = decks.render_arc(job.kit, job.corner, job.header, cell, arc,
                                                side, transition, loads, job.subset,
                                                folder / role, step=role_step)
                        pair.append((deck.text, deck.path, deck.plan))
                    studied.append((point, *pair))

            # C_in of every pin, once
            for pin in dict.fromkeys(arc.pin for arc in cell.arcs):
                arc = next(arc for arc in cell.arcs if arc.pin == pin)
                point = {"kind": "cin", "cell": cell.name, "arc": pin,
                         "side": decks.side_label(arc.sides[0]), "input": transition,
                         "loads": None, "step": step, "sense": arc.sense}
                pair = []
                for role, role_step in roles:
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


def measure_points(job, capacitance, kit_grids):
    """One row per compared point: the chosen step's results against the reference."""
    studied = render(job, capacitance, kit_grids)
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
            rows.append(compare_capacitance(point, chosen, reference))
            continue
        for position, load in enumerate(point["loads"]):
            by_step = [[record for record in run if record["step"] == position]
                       for run in (chosen, reference)]
            rows.append(compare_edges(dict(point, load=load), *by_step))
    return rows


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def point_fields(point):
    return {name: point[name] for name in ("kind", "cell", "arc", "side", "input", "step")}


def compare_edges(point, chosen, reference):
    """Row of one arc point from the records of its two output edges in each run."""
    row = dict(point_fields(point), load=point["load"], cin=None, alone=[])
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
    row = dict(point_fields(point), load=None, alone=[],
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
        load = f"{row['load'] * 1e15:.4g} fF" if isinstance(row.get("load"), float) \
            else f"load {row.get('load')!r}"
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


def check(rows):
    """Worst value of every quantity, as {quantity: (value, row)}; raises on any miss."""
    if not rows:
        raise TimestepError("the time-step study has no rows")

    # every row complete, every point there
    counts = {}
    for index, row in enumerate(rows):
        kind = row.get("kind") if isinstance(row, dict) else None
        if kind not in NEEDED:
            raise TimestepError(f"row {index}: kind {kind!r} is neither arc nor cin")
        missing = [name for name in NEEDED[kind] + ("input",) if not number(row.get(name))]
        if kind == "arc" and not (row.get("t_ov") is None or number(row.get("t_ov"))):
            missing.append("t_ov")
        if kind == "arc" and not (number(row.get("load")) and row["load"] >= 0):
            missing.append("load")
        alone = row.get("alone")
        if not isinstance(alone, list) or not all(
                isinstance(entry, (list, tuple)) and len(entry) == 2 and entry[0] in EDGES
                and number(entry[1]) for entry in alone):
            missing.append("alone")
        if missing:
            raise TimestepError(f"row {index} ({describe(row)}): {', '.join(missing)} "
                                "missing or not a number")
        group = (kind, row.get("cell"), row.get("arc"), row.get("side"))
        counts[group] = counts.get(group, 0) + 1
    transitions = len({row["input"] for row in rows})
    for (kind, cell, arc, side), count in counts.items():
        expected = transitions * (STUDIED_LOADS if kind == "arc" else 1)
        if count != expected:
            raise TimestepError(f"{cell} {arc} side {side}: {count} {kind} rows, "
                                f"expected {expected}")
    if {cell for _kind, cell, _arc, _side in counts if _kind == "arc"} != \
            {cell for _kind, cell, _arc, _side in counts if _kind == "cin"}:
        raise TimestepError("every cell of the study needs both arc and C_in rows")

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
                misses.append(f"{describe(row)}: {row.get(f'{quantity}_edge')} {quantity} "
                              f"{value * scale:.3g} {unit} apart, limit {limit * scale:.3g} "
                              f"{unit}")
    if misses:
        raise TimestepError("time step misses its limits against one tenth of it:\n  "
                            + "\n  ".join(misses))
    return worst


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(rows, run_name):
    """Markdown table of the study rows, naming the run they came from."""
    def cell(value, scale, digits):
        return "-" if value is None else f"{value * scale:.{digits}f}"

    lines = [f"The rows below come from run {run_name}. Each point at the chosen time step "
             f"is compared with a run at 1/{1 / REFERENCE_SHARE:g} of that step. The delay "
             "and transition figures are |x - r| / max(0.05 |r|, 2 ps), and every column "
             "gives the larger value of the two edges.",
             "",
             "| cell | arc | side | transition (ns) | step (ps) | load (fF) | delay figure "
             "| transition figure | V_ov difference (mV) | t_ov difference (ps) "
             "| C_in difference (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        load = f"{decks.CIN_COPIES} pins" if row["kind"] == "cin" else f"{row['load'] * 1e15:.2f}"
        lines.append(
            f"| {row['cell']} | {row['arc']} | {row['side']} | {row['input']:g} "
            f"| {row['step'] * 1e12:.3g} | {load} | {cell(row['delay'], 1, 4)} "
            f"| {cell(row['transition'], 1, 4)} | {cell(row['v_ov'], 1e3, 3)} "
            f"| {cell(row['t_ov'], 1e12, 3)} | {cell(row['cin'], 100, 4)} |")
    return "\n".join(lines) + "\n"


def short_table(rows, run_name):
    """Markdown table of the worst value of each quantity over the transitions, by point."""
    groups = {}
    for row in rows:
        if row["kind"] == "cin":
            load = f"{decks.CIN_COPIES} pins"
        else:
            load = "zero" if row["load"] == 0 else "heaviest"
        groups.setdefault((row["cell"], row["arc"], row["side"], load), []).append(row)

    def worst(items, quantity, scale, digits):
        found = [row for row in items if row[quantity] is not None]
        if not found:
            return "-"
        row = max(found, key=lambda item: item[quantity])
        return f"{row[quantity] * scale:.{digits}f} at {row['input']:g}"

    lines = [f"The rows below come from run {run_name}. Each gives the worst value over the "
             f"{len({row['input'] for row in rows})} effort-grid transitions, and the "
             "transition in ns where it lies, of a point at the chosen time step against a "
             f"run at 1/{1 / REFERENCE_SHARE:g} of that step. The heaviest load is the "
             "larger of the largest table fan-out times C_in and the last load of the kit's "
             "table index.",
             "",
             "| cell | arc | side | load | delay figure | transition figure "
             "| V_ov difference (mV) | t_ov difference (ps) | C_in difference (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (cell, arc, side, load), items in groups.items():
        lines.append(f"| {cell} | {arc} | {side} | {load} | {worst(items, 'delay', 1, 4)} "
                     f"| {worst(items, 'transition', 1, 4)} | {worst(items, 'v_ov', 1e3, 3)} "
                     f"| {worst(items, 't_ov', 1e12, 3)} | {worst(items, 'cin', 100, 4)} |")
    return "\n".join(lines) + "\n"


def study(job, capacitance, kit_grids):
    """Checked rows of the time-step study; raises on any miss.

    capacitance is what Job.input_capacitance returns and kit_grids the mapping that
    Job.kit_grids returns first, (cell, arc) to (transitions in ns, loads in F).
    """
    rows = measure_points(job, capacitance, kit_grids)
    studied = sorted({row["input"] for row in rows})
    if studied != sorted(job.kit.transitions):
        raise TimestepError(f"the study covers transitions {studied} ns, not the effort grid "
                            f"{sorted(job.kit.transitions)} ns")
    return rows, check(rows)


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
    """The study on one corner's job and view; writes timestep.md to the view's report."""
    from . import flow

    job = flow.Job(corner_name, cell_names, jobs, None, build=build, view=view)
    capacitance = job.input_capacitance()
    grids, _missing = job.kit_grids()
    rows, worst = study(job, capacitance, grids)
    name = flow.run_identifier(job)
    path = job.report / "timestep.md"
    flow.write_atomic(path, "## Worst over the transitions\n\n" + short_table(rows, name)
                      + "\n## Every point\n\n" + table(rows, name))
    return name, path, worst
