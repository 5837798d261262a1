# ----------------------------------------------------------------------------
# compare.py: a Liberty's tables against the drawn cells
# ----------------------------------------------------------------------------

import csv
import io
import json
import math
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

# flow imports this module as well; only its functions are used here, when called
from . import effort, findings, flow, histogram, liberty
from .files import write_atomic
from .measure import relative_error
from .pool import Interrupted

NS = 1e-9
EDGES = ("rise", "fall")
TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "transition"),
          "fall_transition": ("fall", "transition")}
THRESHOLDS = ("delay_threshold", "slew_lower", "slew_upper", "slew_derate_from_library")

# A written library prints pin capacitance to 6 digits and loads to 7, so h times the
# printed C_in can land up to 5e-6 of the top past the last load index. Loads within
# this share of the index's top are read at the end point; anything further is an error.
ROUNDING = 1e-5

# fewest fit fan-outs inside a short table for a headline fit
LEAST_FANOUTS = 4

# threshold search of the decomposition
# Shifts stop at half a volt, far beyond any corner or model difference (the kit's own
# arcs need -179 to +39 mV) and well short of the -1.55 V at which a nor3_1 rerun no
# longer settled.
SLOPE_MATCH  = 0.01           # a rerun's slope meets the library's within this share
RERUNS       = 8              # reruns of one arc, both searches together
FIRST_SHIFT  = 0.05           # V, first step from the nominal threshold
LARGEST_STEP = 0.3            # V, a secant step is clipped to this
SHIFT_LIMIT  = 0.5            # V, largest threshold shift of either kind


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class OwnSide:
    """The cells' headline terms on one view, in that view's tau."""
    tau: float                              # s
    capacitance: dict                       # (cell, pin): (rise F, fall F)
    fits: dict                              # (cell, arc, edge): effort.Headline
    delays: dict                            # (cell, arc, edge): {h: delay s} at s_ref,
                                            # each of the slowest side state there

    def fit(self, cell, arc, edge, fanouts, every):
        """Headline fit over fanouts: the stored one for every fit fan-out, else a refit."""
        if list(fanouts) == list(every):
            return self.fits[(cell, arc, edge)]
        found = self.delays.get((cell, arc, edge), {})
        absent = [h for h in fanouts if h not in found]
        if absent:
            raise CompareError(f"{cell} {arc} {edge}: no drawn delay at h = "
                               f"{', '.join(f'{h:g}' for h in absent)} for a fit on a "
                               f"short table")
        return effort.fit_headline(fanouts, [found[h] for h in fanouts], self.tau)


@dataclass
class Library:
    path: Path
    header: object
    cells: dict                             # kit name: liberty.LibCell
    read_seconds: float


@dataclass
class Comparison:
    library: Library
    tau_library: object                     # s, or None without an inverter
    findings: list
    errors: list                            # point errors, see point_errors
    records: list                           # direct runs at the library's points
    missing: list = field(default_factory=list)
    not_compared: list = field(default_factory=list)
    view: str = "drawn"                     # netlist view of the cells compared with

    @property
    def cells_name(self):
        return "drawn cells" if self.view == "drawn" else f"cells' {self.view} view"

    def disagreeing(self):
        return [row for row in self.findings if not row.agree]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_library(path, kit_names, header):
    """The named cells of a Liberty, split into cell groups before parsing.

    Its thresholds and slew derate must be those of the decks (header), because the
    drawn cells are measured with them.
    """
    path = Path(path)
    start = time.perf_counter()
    library_header = liberty.read_header(path)
    cells = liberty.read_cells(path, kit_names)
    seconds = time.perf_counter() - start
    for name in THRESHOLDS:
        ours, theirs = getattr(header, name), getattr(library_header, name)
        if not math.isclose(ours, theirs, rel_tol=1e-9):
            raise CompareError(f"{path}: {name} is {theirs}, the decks measure at {ours}; "
                               f"the library cannot be compared point by point")
    return Library(path, library_header, cells, seconds)


def find_timing(library_cell, arc):
    """The timing group of an arc: by when where the library has one, else by sense.

    Returns (timing, reason); timing is None and reason says why when there is none.
    """
    candidates = [timing for timing in library_cell.timings
                  if timing.related_pin == arc.pin
                  and timing.timing_type in ("", "combinational")]
    if not candidates:
        return None, f"no timing group related to pin {arc.pin}"
    if arc.when and any(timing.when for timing in candidates):
        wanted = liberty.state_key(arc.when)
        chosen = [timing for timing in candidates
                  if liberty.state_key(timing.when) == wanted]
        label = f"when {arc.when}"
    else:
        chosen = [timing for timing in candidates if timing.timing_sense == arc.sense]
        label = f"timing_sense {arc.sense}"
    if not chosen:
        return None, f"no timing group of pin {arc.pin} with {label}"
    if len(chosen) > 1:
        lines = ", ".join(str(timing.line) for timing in chosen)
        raise CompareError(f"{library_cell.file}: pin {arc.pin} has {len(chosen)} timing "
                           f"groups with {label} (lines {lines}); which one is the arc is "
                           f"ambiguous")
    absent = [name for name in TABLES if name not in chosen[0].tables]
    if absent:
        return None, f"timing group at line {chosen[0].line} has no {', '.join(absent)}"
    return chosen[0], ""


def library_cin(library_cell, pin):
    """Mean of the pin's rise and fall capacitance, or its capacitance, in F units."""
    record = library_cell.pins.get(pin)
    if record is None:
        return None
    if record.rise_capacitance is not None and record.fall_capacitance is not None:
        return (record.rise_capacitance + record.fall_capacitance) / 2
    return record.capacitance


def read_load(table, row, load):
    """Table value at a transition row and a load, linear between load points."""
    low, high = table.index_2[0], table.index_2[-1]
    tolerance = ROUNDING * abs(high)
    if low - tolerance <= load < low:
        load = low
    elif high < load <= high + tolerance:
        load = high
    return table.at_load(row, load)


def fitted_fanouts(tables, cin, fanouts):
    """Fit fan-outs whose load h x cin lies inside the load index of every table.

    A load within the rounding share of an end counts as inside, as read_load reads it.
    """
    inside = []
    for h in fanouts:
        load = h * cin
        if all(table.index_2[0] - ROUNDING * abs(table.index_2[-1]) <= load
               <= table.index_2[-1] * (1 + ROUNDING) for table in tables):
            inside.append(h)
    return inside


def load_range(tables, cin, unit):
    """The loads that every table spans, in fF, and the fan-outs of the pin they reach."""
    top = min(table.index_2[-1] for table in tables)
    bottom = max(table.index_2[0] for table in tables)
    return (f"load index of {bottom * unit * 1e15:.4g} to {top * unit * 1e15:.4g} fF "
            f"(h = {bottom / cin:.3g} to {top / cin:.3g} of a pin of "
            f"{cin * unit * 1e15:.4g} fF)")


def headline_delays(table, cin, fanouts, s_ref, header):
    """Delays in s at s_ref, the table's first transition index, and loads h x cin."""
    first = table.index_1[0] * header.time_unit / NS
    if not math.isclose(first, s_ref, rel_tol=1e-6):
        raise CompareError(f"{table.file}:{table.line}: first transition index {first:g} ns "
                           f"is not s_ref {s_ref:g} ns; the headline fit never reads a "
                           f"table between transition indices")
    return [read_load(table, 0, h * cin) * header.time_unit for h in fanouts]


def library_points(timing, header):
    """Every index point of an arc's tables: {transition ns: [loads F]}."""
    points = {}
    for table in timing.tables.values():
        for transition in table.index_1:
            loads = points.setdefault(float(transition * (header.time_unit / NS)), set())
            loads.update(float(load * header.capacitance_unit) for load in table.index_2)
    return {transition: sorted(loads) for transition, loads in sorted(points.items())}


# ----------------------------------------------------------------------------
# Point comparison
# ----------------------------------------------------------------------------

def point_key(transition, load):
    return (round(transition, 9), round(load * 1e15, 6))


def slowest_records(records, count=None, label="arc"):
    """For every point and edge, the record of the side state with the largest delay, as
    flow.slowest_data picks it for the tables, by (transition ns, load fF, edge).

    count is the arc's count of side states; without it, the states the records name.
    """
    by_side = {}
    for record in records:
        by_side.setdefault(record["side"], {}).setdefault(
            point_key(record["input"], record["load"]), {})[record["edge"]] = record
    states = range(count) if count is not None else sorted(by_side)
    found = flow.slowest_data([by_side.get(side, {}) for side in states], label,
                              where=lambda point: f"{point[0]:g} ns and {point[1]:g} fF")
    return {(*point, edge): record for point, edges in found.items()
            for edge, record in edges.items()}


def point_errors(cell, arc, timing, header, chosen):
    """Signed relative error in % of every table entry against the direct run there."""
    errors = []
    for name, (edge, quantity) in TABLES.items():
        table = timing.tables[name]
        for row, transition in enumerate(table.index_1):
            transition_ns = float(transition * (header.time_unit / NS))
            for column, load in enumerate(table.index_2):
                load_f = float(load * header.capacitance_unit)
                record = chosen.get((*point_key(transition_ns, load_f), edge))
                if record is None:
                    raise CompareError(f"{cell.kit_name} {arc.name}: no direct run at "
                                       f"{transition_ns:g} ns and {load_f * 1e15:g} fF")
                value = float(table.values[row, column]) * header.time_unit
                errors.append({"cell": cell.name, "arc": arc.name, "edge": edge,
                               "quantity": quantity, "transition": transition_ns,
                               "load": load_f,
                               "error_pct": 100 * relative_error(value, record[quantity]),
                               "library": value, "direct": record[quantity]})
    return errors


def slow_median(errors, edge):
    """Median |error| as a fraction at points of slow input, or None without one."""
    slow = [abs(item["error_pct"]) / 100 for item in errors
            if item["edge"] == edge and item["transition"] >= findings.SLOW_TRANSITION_NS]
    return float(np.median(slow)) if slow else None


# ----------------------------------------------------------------------------
# Decomposition by reruns
# ----------------------------------------------------------------------------

def slope(fanouts, delays, tau, cin):
    """Delay per load in s/F of the headline fit of delays at fan-outs of a pin."""
    return effort.fit_headline(fanouts, delays, tau).g * tau / cin


def decompose(fanouts, own_delays, cin, library_slopes, library_delay, tau, rerun):
    """The gap of each edge split into a threshold shift and an output capacitance.

    own_delays maps each edge to the delays at the fit fan-outs, library_slopes to the
    library's slope in s/F, and library_delay(edge, load) reads the library's table at
    s_ref. rerun(shifts) gives the delays of both edges at the same loads with every
    FET of a kind moved by its shift in V (nfet, pfet). The rising slope sets the
    pfet shift and then the falling slope the nfet shift, each by secant steps, in at
    most RERUNS reruns together and never past SHIFT_LIMIT: a search that needs more
    stops there. dC is (library delay - matched delay) / S_lib at each fit fan-out.
    """
    loads = [h * cin for h in fanouts]
    current = {edge: list(own_delays[edge]) for edge in EDGES}
    shifts = {"pfet": 0.0, "nfet": 0.0}
    reruns, note = 0, ""

    def off(edge, delays):
        return slope(fanouts, delays, tau, cin) / library_slopes[edge] - 1

    for edge, kind in (("rise", "pfet"), ("fall", "nfet")):
        target = library_slopes[edge]
        gap = off(edge, current[edge])
        if abs(gap) <= SLOPE_MATCH:
            continue
        last_shift, last_slope = shifts[kind], slope(fanouts, current[edge], tau, cin)
        trial = last_shift + (FIRST_SHIFT if last_slope < target else -FIRST_SHIFT)
        while True:
            if reruns == RERUNS:
                note = (f"{edge} slope still {gap:+.1%} from the library's after {RERUNS} "
                        "reruns")
                break
            delays = rerun(dict(shifts, **{kind: trial}))
            reruns += 1
            measured = slope(fanouts, delays[edge], tau, cin)
            gap = measured / target - 1
            if abs(gap) <= SLOPE_MATCH:
                shifts[kind], current = trial, delays
                break
            if measured == last_slope:
                note = f"{edge} slope does not move with the {kind} threshold"
                break
            step = (target - measured) * (trial - last_shift) / (measured - last_slope)
            step = max(-LARGEST_STEP, min(LARGEST_STEP, step))
            following = trial + step

            # a step past the bound is run at the bound first, and ends the search there
            if abs(following) > SHIFT_LIMIT:
                if abs(trial) >= SHIFT_LIMIT:
                    note = (f"{edge} slope still {gap:+.1%} from the library's at a {kind} "
                            f"shift of {trial * 1e3:+.0f} mV, the bound of the search")
                    break
                following = math.copysign(SHIFT_LIMIT, following)
            last_shift, last_slope, trial = trial, measured, following
        if note:
            break

    # both slopes at the final shifts
    if not note:
        for edge in EDGES:
            gap = off(edge, current[edge])
            if abs(gap) > SLOPE_MATCH:
                note = (f"{edge} slope {gap:+.1%} from the library's at the final shifts")
    parts = {}
    for edge, kind in (("rise", "pfet"), ("fall", "nfet")):
        k = slope(fanouts, own_delays[edge], tau, cin)
        k = library_slopes[edge] / k
        if note:
            parts[edge] = findings.Decomposition(k=k, reruns=reruns, note=note)
            continue
        # A load beyond the library's table is left out, never extrapolated.
        points = []
        for h, load, delay in zip(fanouts, loads, current[edge]):
            found = library_delay(edge, load)
            if found is not None:
                points.append((h, load, found, delay, (found - delay) / library_slopes[edge]))
        delta = [point[-1] for point in points]
        if not delta:
            parts[edge] = findings.Decomposition(
                k=k, shift=shifts[kind], reruns=reruns,
                note="no fit fan-out of the pin lies inside the library's load index")
            continue
        worst = max(abs(value) * library_slopes[edge] for value in delta)
        parts[edge] = findings.Decomposition(k=k, shift=shifts[kind],
                                             delta_c=(min(delta), max(delta)),
                                             worst_gap=worst, reruns=reruns,
                                             points=tuple(points))
    return parts


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(library, cells, own, s_ref, fanouts, simulate, view="drawn", rerun=True):
    """Findings and point errors of a library against one view of the cells.

    simulate(requests) runs the cells at the library's points: requests are
    (cell, arc, side, transition ns, loads F) and the result holds one record per
    load and output edge with input, load, edge, delay and transition. A request may
    carry a sixth element, the threshold shifts of a rerun, which the decomposition
    of every arc that does not agree uses; rerun=False leaves it out.
    """
    header = library.header
    matched, missing, short = [], [], []
    for cell in cells:
        library_cell = library.cells.get(cell.kit_name)
        for arc in cell.arcs:
            if library_cell is None:
                missing.append((cell, arc, f"cell {cell.kit_name} is not in the library"))
                continue
            timing, reason = find_timing(library_cell, arc)
            cin = library_cin(library_cell, arc.pin)
            if timing is not None and cin is None:
                timing, reason = None, f"pin {arc.pin} has no capacitance"
            if timing is None:
                missing.append((cell, arc, reason))
                continue

            # A table that ends before the last fit fan-out is fitted on the fan-outs
            # inside it, never extrapolated.
            delay_tables = [timing.tables[f"cell_{edge}"] for edge in EDGES]
            used = fitted_fanouts(delay_tables, cin, fanouts)
            if len(used) < LEAST_FANOUTS:
                reach = load_range(delay_tables, cin, header.capacitance_unit)
                short.append((cell, arc, f"{len(used)} of the fit fan-outs h = "
                                         f"{', '.join(f'{h:g}' for h in fanouts)} lie inside "
                                         f"its {reach}, and a fit needs {LEAST_FANOUTS}"))
                continue
            delays = {edge: headline_delays(timing.tables[f"cell_{edge}"], cin, used,
                                            s_ref, header) for edge in EDGES}
            matched.append((cell, arc, timing, cin * header.capacitance_unit, delays, used))

    # library tau from its inverter
    tau_library = None
    for cell, _arc, _timing, _cin, delays, used in matched:
        if cell.name == "inv_1":
            tau_library = effort.measure_tau(used, delays["rise"], delays["fall"])

    # direct runs at the library's points
    requests = []
    for cell, arc, timing, _cin, _delays, _used in matched:
        for side in range(len(arc.sides)):
            for transition, loads in library_points(timing, header).items():
                requests.append((cell, arc, side, transition, loads))
    records = simulate(requests) if requests else []
    by_arc = {}
    for record in records:
        by_arc.setdefault((record["cell"], record["arc"]), []).append(record)

    # findings
    # Each arc's threshold search reruns one deck at a time, so the arcs are decomposed
    # side by side on the workers the simulator has.
    def arc_rows(item):
        cell, arc, timing, cin, delays, used = item
        chosen = slowest_records(by_arc.get((cell.name, arc.name), []), len(arc.sides),
                                 f"{cell.kit_name} {arc.name}")
        arc_errors = point_errors(cell, arc, timing, header, chosen)
        sides = {}
        for edge in EDGES:
            library_fit = effort.fit_headline(used, delays[edge], own.tau)
            library_own = (effort.fit_headline(used, delays[edge], tau_library)
                           if tau_library else None)
            own_fit = own.fit(cell.name, arc.name, edge, used, fanouts)
            sides[edge] = {
                "own": findings.Side(fit=own_fit, own_tau_fit=own_fit,
                                     cin=float(np.mean(own.capacitance[(cell.name, arc.pin)]))),
                "library": findings.Side(fit=library_fit, own_tau_fit=library_own, cin=cin),
                "slow_median": slow_median(arc_errors, edge)}
        return arc_errors, findings.arc_findings(
            f"{cell.kit_name} {arc.name}", sides, own.tau, fanouts=used,
            decompose=(decomposer(cell, arc, timing, cin, used, sides, own, s_ref, header,
                                  simulate) if rerun else None))

    rows, errors = [], []
    workers = max(1, min(getattr(simulate, "workers", 1), len(matched)))
    stop = getattr(simulate, "stop", None)
    executor = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [executor.submit(arc_rows, item) for item in matched]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = any(future.done() and future.exception() for future in futures)
    except BaseException:
        if stop is not None:
            stop()
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    if failed:
        # The first failure stops the other arcs' reruns, which then fail as
        # interrupted, so the error raised is the one that is not.
        if stop is not None:
            stop()
        executor.shutdown(wait=True, cancel_futures=True)
        found = [future.exception() for future in futures
                 if not future.cancelled() and future.exception()]
        raise next((error for error in found if not isinstance(error, Interrupted)), found[0])
    executor.shutdown(wait=True)
    for future in futures:
        arc_errors, arc_findings = future.result()
        errors += arc_errors
        rows += arc_findings
    for cell, arc, reason in missing:
        rows += findings.missing_arc(f"{cell.kit_name} {arc.name}", reason)
    for cell, arc, reason in short:
        rows += findings.not_compared(f"{cell.kit_name} {arc.name}", reason)
    return Comparison(library, tau_library, rows, errors, records,
                      [f"{cell.kit_name} {arc.name}: {reason}" for cell, arc, reason in missing],
                      [f"{cell.kit_name} {arc.name}: {reason}" for cell, arc, reason in short],
                      view)


def decomposer(cell, arc, timing, cin_library, used, sides, own, s_ref, header, simulate):
    """decompose() of one arc: reruns at s_ref through simulate. Each rerun runs every
    side state and keeps, at each load and edge, the slowest, by flow.slowest_data as the
    tables are made."""
    def run():
        cin = sides["rise"]["own"].cin
        own_delays = {}
        for edge in EDGES:
            found = own.delays.get((cell.name, arc.name, edge), {})
            missing = [h for h in used if h not in found]
            if missing:
                raise CompareError(f"{cell.kit_name} {arc.name} {edge}: no delay at h = "
                                   f"{', '.join(f'{h:g}' for h in missing)} to decompose")
            own_delays[edge] = [found[h] for h in used]
        slopes = {edge: own.tau * sides[edge]["library"].fit.g / cin_library
                  for edge in EDGES}
        loads = [h * cin for h in used]

        def library_delay(edge, load):
            table = timing.tables[f"cell_{edge}"]
            try:
                return read_load(table, 0, load / header.capacitance_unit) * header.time_unit
            except liberty.LibertyError:
                return None

        def rerun(shifts):
            sides = range(len(arc.sides))
            by_side = {side: {} for side in sides}
            for record in simulate([(cell, arc, side, s_ref, loads, shifts) for side in sides]):
                by_side[record["side"]].setdefault(record["step"], {})[record["edge"]] = record
            datas = []
            for side in sides:
                by_step = by_side[side]
                if any(edge not in by_step.get(step, {})
                       for step in range(len(loads)) for edge in EDGES):
                    raise CompareError(f"{cell.kit_name} {arc.name} side {side}: a rerun at "
                                       f"{shifts} returned too few delays")
                datas.append(by_step)
            slowest = flow.slowest_data(datas, f"{cell.kit_name} {arc.name} rerun at {shifts}",
                                        where=lambda step: f"s={s_ref:g} ns h={used[step]:g}")
            return {edge: [slowest[step][edge]["delay"] for step in range(len(loads))]
                    for edge in EDGES}
        parts = decompose(used, own_delays, cin, slopes, library_delay, own.tau, rerun)
        return slow_reruns(cell, arc, timing, header, parts, simulate)
    return run


def slow_loads(table, row, delta_c, unit):
    """(rerun load, library value) of every load index of a table row with dC added.

    A load index plus dC that is not negative is rerun there and the library read at
    the index itself; otherwise the rerun is at the index and the library is read at the
    index minus dC, linearly in load, and a point that falls outside the table is left
    out."""
    points = []
    for column, load in enumerate(table.index_2):
        load_f = float(load * unit)
        if load_f + delta_c >= 0:
            points.append((load_f + delta_c, float(table.values[row, column])))
            continue
        try:
            points.append((load_f, float(read_load(table, row, (load_f - delta_c) / unit))))
        except liberty.LibertyError:
            continue
    return points


def slow_reruns(cell, arc, timing, header, parts, simulate):
    """Each edge's decomposition with its rule 6 median: the library's delay and
    transition at every index point of slow input against the view rerun at the matched
    shifts of both kinds with the edge's dC (the middle of its range) added to the load,
    the slowest side state at each point. An edge without shifts or dC keeps none."""
    if any(parts.get(edge) is None or parts[edge].shift is None
           or parts[edge].delta_c is None for edge in EDGES):
        return parts
    shifts = {"pfet": parts["rise"].shift, "nfet": parts["fall"].shift}
    found = {}
    for edge in EDGES:
        delta_c = float(np.mean(parts[edge].delta_c))
        delay, transition = timing.tables[f"cell_{edge}"], timing.tables[f"{edge}_transition"]

        # every slow transition and side state of the edge in one call, so they run together
        wanted = {}
        for row, value in enumerate(delay.index_1):
            transition_ns = float(value * (header.time_unit / NS))
            if transition_ns < findings.SLOW_TRANSITION_NS:
                continue
            pairs = {name: slow_loads(table, row, delta_c, header.capacitance_unit)
                     for name, table in (("delay", delay), ("transition", transition))}
            loads = sorted({load for items in pairs.values() for load, _value in items})
            if loads:
                wanted[transition_ns] = (pairs, loads)
        records = simulate([(cell, arc, side, transition_ns, loads, shifts)
                            for transition_ns, (_pairs, loads) in wanted.items()
                            for side in range(len(arc.sides))]) if wanted else []
        chosen = slowest_records(records, len(arc.sides),
                                 f"{cell.kit_name} {arc.name} slow rerun")
        errors = []
        for transition_ns, (pairs, _loads) in wanted.items():
            for quantity, items in pairs.items():
                for load, library in items:
                    record = chosen.get((*point_key(transition_ns, load), edge))
                    if record is None:
                        raise CompareError(f"{cell.kit_name} {arc.name}: no slow rerun at "
                                           f"{transition_ns:g} ns and {load * 1e15:g} fF")
                    errors.append(abs(relative_error(library * header.time_unit,
                                                     record[quantity])))
        found[edge] = replace(parts[edge], slow_median=float(np.median(errors)),
                              slow_points=len(errors)) if errors else parts[edge]
    return found


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def provenance(path):
    """The first comment of a Liberty, where TWIGS writes the run it came from."""
    with open(path, errors="replace") as stream:
        first = stream.readline().strip()
    return first[2:-2].strip() if first.startswith("/*") and first.endswith("*/") else ""


def summary(comparison, tau):
    """JSON-ready figures of a comparison, for the run's summary."""
    rows = [dict(vars(row), own=None if row.own is None else vars(row.own),
                 library=None if row.library is None else vars(row.library),
                 decomposition=(None if row.decomposition is None
                                else vars(row.decomposition)))
            for row in comparison.findings]
    return {"library": str(comparison.library.path), "view": comparison.view,
            "provenance": provenance(comparison.library.path),
            "read_seconds": comparison.library.read_seconds,
            "tau": tau, "tau_library": comparison.tau_library,
            "findings": rows, "missing": comparison.missing,
            "not_compared": comparison.not_compared,
            "agreeing": sum(row.agree for row in comparison.findings),
            "points": len(comparison.errors),
            "table": findings.table(comparison.findings)}


def text(comparison, run_id, tau):
    """Findings page of one library."""
    library = comparison.library
    made = provenance(library.path)
    lines = [f"<!-- generated by twigs.compare from run {run_id} -->", "",
             f"# {library.path.name} against the {comparison.cells_name}", "",
             f"Run {run_id} fitted the headline form on the delay tables of {library.path.name} "
             f"at s_ref and simulated the {comparison.cells_name} at each of its "
             f"{len(comparison.errors)} "
             f"table entries. "
             + (f"The library says: {made}. " if made else "")
             + f"Reading it took {library.read_seconds:.2f} s (wall time, split into cell "
               f"groups before parsing).", "",
             f"tau of inv_1 ({comparison.view} view) is {tau * 1e12:.3f} ps"
             + (f", and tau of the library's inverter {comparison.tau_library * 1e12:.3f} ps "
                f"(ratio {comparison.tau_library / tau:.3f})."
                if comparison.tau_library else ", and the library holds no inverter, so its "
                                               "own tau is not known."), "",
             f"{sum(row.agree for row in comparison.findings)} of "
             f"{len(comparison.findings)} arc-edges agree. Gaps are library minus drawn, in "
             f"the {comparison.view} view's tau and in each side's own tau; the slow median is "
             f"the median error "
             f"of the delay and transition tables at index points of "
             f"{findings.SLOW_TRANSITION_NS:g} ns and up.", "",
             findings.table(comparison.findings).rstrip()]
    if comparison.missing:
        lines += ["", "Arcs missing from the library:", ""]
        lines += [f"- {item}" for item in comparison.missing]
    if comparison.not_compared:
        lines += ["", "Arcs not compared, because their tables end too early for a fit:", ""]
        lines += [f"- {item}" for item in comparison.not_compared]
    if comparison.errors:
        lines += ["", histogram.text_table(
            comparison.errors,
            f"{library.path.name} against the {comparison.cells_name}").rstrip()]
    return "\n".join(lines) + "\n"


def write(folder, comparison, run_id, tau):
    """Findings page and point errors of one library; returns the page's path."""
    stem = comparison.library.path.stem
    page = Path(folder) / f"{stem}.md"
    write_atomic(page, text(comparison, run_id, tau))
    write_atomic(page.with_suffix(".json"),
                 json.dumps(summary(comparison, tau), indent=1, default=float))
    if comparison.errors:
        buffer = io.StringIO()
        fields = ["cell", "arc", "edge", "quantity", "transition", "load", "library",
                  "direct", "error_pct"]
        writer = csv.DictWriter(buffer, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(comparison.errors)
        write_atomic(page.with_suffix(".csv"), buffer.getvalue())
    return page


def console(comparison):
    """Short lines for the terminal: every arc-edge that does not agree."""
    lines = [f"{comparison.library.path.name}: "
             f"{sum(row.agree for row in comparison.findings)} of {len(comparison.findings)} "
             f"arc-edges agree with the {comparison.cells_name}"]
    for row in comparison.findings:
        if not row.agree:
            lines.append(f"  {row.arc} {row.edge}: {row.cause}")
    return "\n".join(lines)
