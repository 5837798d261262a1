# ----------------------------------------------------------------------------
# flow.py: characterisation flow of one corner
# ----------------------------------------------------------------------------

import csv
import datetime
import hashlib
import json
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import __version__
from . import cells as cellmod
from . import (compact, compare, decks, effort, findings, histogram, kit as kitmod, ladder,
               layout, liberty, libwrite, outcap, report)
from .measure import (MeasureError, arc_edges, error_figure, gmin_disagreement,
                      input_capacitance, leakage_powers, only_step, parse_steps, require)
from .files import folder_lock, write_atomic
from .pool import Deck, Pool, PoolError, file_digest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"

# sources that make a run's results, for its identifier
SOURCES = (("twigs", "*.py"), ("decks", "*.sp"), ("cells/sky130", "*.sp"))

# netlist views: the drawn cells and the kit's layouts extracted with their capacitances
VIEWS = ("drawn", "layout")
LIBRARY_SUFFIX = {"drawn": "", "layout": "_layout"}
SIGNOFF_NAME = {"drawn": "twigs", "layout": "twigs_layout"}

# table refinement rounds before an arc is declared a miss
REFINE_ROUNDS = 4

# load range of the tables
# Each arc's table runs from zero load to the load where its slowest output transition
# reaches the kit's max_transition. That load is found by probing the fan-outs of each
# round in turn (a round only where the one before found no crossing), and the table's
# fan-outs above the kit grid's grow by RANGE_GROWTH up to it.
PROBE_ROUNDS = ((16, 24, 32, 48, 64, 96, 128), (192, 256, 384, 512))
RANGE_GROWTH = 1.5
FAR_FANOUTS = (24, 48)       # the headline form is measured against these and the top
EDGES = ("rise", "fall")
QUANTITY_OF = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("transition", "rise"): "rise_transition",
               ("transition", "fall"): "fall_transition"}


class RunError(Exception):
    pass


def key(transition, h):
    return (round(float(transition), 9), round(float(h), 9))


# ----------------------------------------------------------------------------
# Build and cache folders
# ----------------------------------------------------------------------------

def build_root(build=None):
    """The build folder: --build, else TWIGS_BUILD, else build/ in the checkout."""
    return Path(build or os.environ.get("TWIGS_BUILD") or ROOT / "build").resolve()


def cache_folder(build, cache=None):
    return Path(cache or os.environ.get("TWIGS_CACHE") or build / "cache").resolve()


def require_writable(folder, remedy):
    """Fails with the folder's name unless a file can be made in it."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=folder, prefix=".probe"):
            pass
    except OSError as error:
        raise RunError(f"folder {folder} cannot be written ({error.strerror or error}); "
                       f"{remedy}") from None


def measured(check, path):
    """A pool check of raw ngspice output: parse it, then apply the stage's check."""
    return lambda output: check(parse_steps(output, path))


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def check_view(view):
    if view not in VIEWS:
        raise RunError(f"unknown netlist view '{view}'; known views: {', '.join(VIEWS)}")
    return view


def library_name(header, view):
    return f"twigs_{header.name}{LIBRARY_SUFFIX[view]}"


def report_folder(build, corner_name, view):
    """BUILD/report/CORNER for the drawn view, and a layout/ folder inside it."""
    folder = Path(build) / "report" / corner_name
    return folder if view == "drawn" else folder / view


class Job:
    def __init__(self, corner_name, cell_names, jobs, max_runs, kit_path=kitmod.DEFAULT_KIT,
                 build=None, cache=None, view="drawn"):
        self.view = check_view(view)
        self.build = build_root(build)
        self.cache = cache_folder(self.build, cache)
        require_writable(self.build, "name another with --build DIR or TWIGS_BUILD")
        require_writable(self.cache, "name another with TWIGS_CACHE")
        self.kit = kitmod.load_kit(kit_path)
        if view not in self.kit.leakage_gmin:
            raise RunError(f"{self.kit.path}: [leakage.gmin] has no entry for the {view} view")
        self.corner = self.kit.corner(corner_name)
        self.header = liberty.read_header(self.corner.liberty)

        # tau is measured on inv_1, so it is characterised whether it is named or not
        if not cell_names:
            raise RunError("no cell is named")
        names = list(cell_names) if "inv_1" in cell_names else ["inv_1", *cell_names]
        self.cells = [cellmod.get_cell(self.kit, name) for name in names]
        for cell in self.cells:
            cellmod.check_netlist(self.kit, cell)

        # The layout view runs the very netlists that signoff's checks simulate, and each
        # must match its drawn cell device for device; the drawn netlist never stands in.
        if view == "layout":
            extracted = layout.extract(layout.CONFIG, self.cells, self.build / "extracted",
                                       self.build / "extract" / corner_name,
                                       jobs or len(os.sched_getaffinity(0)))
            for cell in self.cells:
                cellmod.check_layout(self.kit, cell, extracted[cell.name])
            self.cells = [cellmod.layout_cell(cell, extracted[cell.name])
                          for cell in self.cells]

        self.subset = self.build / "models" / f"{self.corner.name}.spice"
        write_atomic(self.subset, kitmod.model_subset(self.kit, self.corner.section))
        self.decks = self.build / "decks" / self.corner.name / view
        self.report = report_folder(self.build, corner_name, view)
        self.pool = Pool(jobs=jobs, max_runs=max_runs, spiceinit=self.kit.spiceinit,
                         osdi=self.kit.osdi, run_root=self.build / "run", cache=self.cache)
        self.vdd = self.corner.vdd
        self._kit_cells = None
        self.groups = {}                  # deck path: what its ngspice time is booked to

    def run_decks(self, rendered, label, groups=None, checks=None):
        """Parsed steps of every deck; checks[i](steps) must pass before deck i is cached."""
        for index, (_text, path) in enumerate(rendered):
            self.groups[Path(path)] = groups[index] if groups else label
        pool_decks = [Deck(path, text, None if checks is None else measured(checks[index], path))
                  for index, (text, path) in enumerate(rendered)]
        outputs = self.pool.run(pool_decks, label=label)
        return [parse_steps(output, path) for output, (_text, path) in zip(outputs, rendered)]

    def core_seconds(self):
        """Fresh ngspice runs and their core-seconds, by group."""
        totals = {}
        for path, seconds in self.pool.seconds:
            group = totals.setdefault(self.groups.get(Path(path), "other"),
                                      {"runs": 0, "seconds": 0.0})
            group["runs"] += 1
            group["seconds"] += seconds
        return totals

    def deck_seconds(self):
        """Core-seconds of every fresh ngspice run, by deck path in the build folder."""
        found = {}
        for path, seconds in self.pool.seconds:
            path = Path(path)
            name = (path.relative_to(self.build) if path.is_relative_to(self.build)
                    else path).as_posix()
            found[name] = found.get(name, 0.0) + seconds
        return found

    # kit table indices of each arc
    def kit_grids(self):
        grids, missing = {}, []
        for cell in self.cells:
            library_cell = self.kit_cells().get(cell.kit_name)
            for arc in cell.arcs:
                timing = compare.find_timing(library_cell, arc)[0] if library_cell else None
                if timing is None:
                    missing.append(f"{cell.kit_name} {arc.name}")
                    continue
                found = timing.tables["cell_rise"]
                grids[(cell.name, arc.name)] = (list(found.index_1),
                                                [c * self.header.capacitance_unit
                                                 for c in found.index_2])
        return grids, missing

    def input_capacitance(self):
        """Rise and fall capacitance of every pin, each the largest over the side states
        of the pin's arcs; self.cin_states keeps every state's values."""
        label = "input capacitance"
        folder = self.decks / decks.stage_folder(label)
        rendered, owners = [], []
        for cell in self.cells:
            for arc in cell.arcs:
                for side in range(len(arc.sides)):
                    rendered.append(decks.render_cin(self.kit, self.corner, self.header, cell,
                                                     arc, self.kit.s_ref, self.subset, folder,
                                                     side_index=side))
                    owners.append((cell, arc, side))

        def check(arc, path):
            return lambda steps: input_capacitance(only_step(steps, path), self.vdd,
                                                   decks.SETTLE_TOLERANCE, path, arc.sense)
        checks = [check(arc, path) for (_cell, arc, _side), (_text, path)
                  in zip(owners, rendered)]
        self.cin_states = {}
        for (cell, arc, side), check_of, steps in zip(
                owners, checks, self.run_decks(rendered, label, checks=checks)):
            self.cin_states.setdefault((cell.name, arc.pin), []).append(
                {"arc": arc.name, "state": decks.side_label(arc.sides[side]),
                 "values": check_of(steps)})
        return largest_capacitance(self.cin_states)

    def leakage(self):
        """Leakage of every state at the kit's gmin, and the same at one tenth of it."""
        gmin = self.kit.leakage_gmin[self.view]
        gmins = (gmin, gmin / 10)
        folder = self.decks / decks.stage_folder("leakage")
        rendered, states = [], []
        for cell in self.cells:
            for gmin in gmins:
                text, path, cell_states = decks.render_leakage(self.kit, self.corner, cell,
                                                               self.subset, folder, gmin)
                rendered.append((text, path))
                states.append(cell_states)
        checks = [lambda steps, cell_states=cell_states, path=path: leakage_powers(
                      steps, cell_states, self.vdd, decks.SETTLE_TOLERANCE, path)
                  for cell_states, (_text, path) in zip(states, rendered)]
        powers = [check(steps) for check, steps
                  in zip(checks, self.run_decks(rendered, "leakage", checks=checks))]

        # gmin gate
        result, checks = {}, {}
        for index, cell in enumerate(self.cells):
            at_gmin, at_tenth = powers[2 * index], powers[2 * index + 1]
            gmin_disagreement(at_gmin, at_tenth,
                              f"{cell.kit_name} leakage ({self.view} view) at gmin "
                              f"{gmins[0]:g} S of {self.kit.path}")
            result[cell.name] = at_gmin
            checks[cell.name] = [(label, power, reference) for (label, power), (_label, reference)
                                 in zip(at_gmin, at_tenth)]
        return result, checks

    def kit_leakage(self):
        """The kit Liberty's leakage of each state, keyed by cell and sorted literals."""
        found = {}
        for cell in self.cells:
            library_cell = self.kit_cells().get(cell.kit_name)
            found[cell.name] = {liberty.state_key(when): value * self.header.leakage_power_unit
                                for when, value in (library_cell.leakage if library_cell else [])
                                if value is not None}
        return found

    def max_transitions(self):
        """The kit's max_transition of each cell in s: the least over its input pins."""
        limits = {}
        for cell in self.cells:
            library_cell = self.kit_cells().get(cell.kit_name)
            if library_cell is None:
                raise RunError(f"{self.corner.liberty}: no cell {cell.kit_name}, whose "
                               "max_transition sets the top of its tables")
            values = []
            for pin in cell.inputs:
                record = library_cell.pins.get(pin)
                if record is None or record.max_transition is None:
                    raise RunError(f"{self.corner.liberty}: pin {pin} of {cell.kit_name} has "
                                   "no max_transition, which sets the top of its tables")
                values.append(record.max_transition * self.header.time_unit)
            limits[cell.name] = min(values)
        return limits

    def kit_cells(self):
        if self._kit_cells is None:
            self._kit_cells = liberty.read_cells(self.corner.liberty,
                                                 [cell.kit_name for cell in self.cells])
        return self._kit_cells

    # arc sweeps: sweep points by h, kit points by absolute load
    def sweep(self, requests, label="arcs", stops=None):
        """requests: list of (cell, arc, side, transition, loads F, fan-outs), each with
        an optional seventh element, the threshold shifts of a rerun.

        stops maps a cell name to the transition in s at which its decks stop stepping
        the load (load-range probes). Every record names its deck by its path in the
        build folder.
        """
        folder = self.decks / decks.stage_folder(label)
        rendered, meta = [], []
        for request in requests:
            cell, arc, side, transition, loads, _fanouts = request[:6]
            shifts = request[6] if len(request) > 6 else None
            deck = decks.render_arc(self.kit, self.corner, self.header, cell, arc, side,
                                    transition, loads, self.subset, folder, shifts=shifts,
                                    stop_at=None if stops is None else stops[cell.name])
            rendered.append((deck.text, deck.path))
            meta.append(deck)
        records = []
        groups = [f"{deck.cell.name} {deck.arc.name}" for deck in meta]
        checks = [lambda steps, deck=deck: arc_edges(steps, deck.plan, deck.path) for deck in meta]
        for deck, request, steps in zip(meta, requests,
                                        self.run_decks(rendered, label, groups, checks)):
            fanouts = request[5]
            for record in arc_edges(steps, deck.plan, deck.path):
                record["h"] = fanouts[record["step"]] if fanouts else None
                record.update(cell=deck.cell.name, arc=deck.arc.name, pin=deck.arc.pin,
                              side=deck.side, input=deck.transition,
                              deck=deck.path.relative_to(self.build).as_posix())
                records.append(record)
        return records


def largest_capacitance(states):
    """(rise, fall) of every pin, each the largest over its measured side states."""
    found = {}
    for owner, rows in states.items():
        if not rows:
            raise RunError(f"{owner[0]} {owner[1]}: no input capacitance measured")
        found[owner] = (max(row["values"][0] for row in rows),
                        max(row["values"][1] for row in rows))
    return found


# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

def sweep_requests(capacitance, points_by_arc):
    requests = []
    for (cell, arc, side), by_transition in points_by_arc.items():
        cin = np.mean(capacitance[(cell.name, arc.pin)])
        for transition, fanouts in sorted(by_transition.items()):
            fanouts = sorted(fanouts)
            requests.append((cell, arc, side, transition, [h * cin for h in fanouts], fanouts))
    return requests


def max_capacitance(job, tops, capacitance):
    """Each cell's max_capacitance, the least top load over its arcs, beside the kit's."""
    found = {}
    for cell in job.cells:
        own = min(tops[(cell.name, arc.name)]["h"] * float(np.mean(capacitance[(cell.name,
                                                                                  arc.pin)]))
                  for arc in cell.arcs)
        library_cell = job.kit_cells().get(cell.kit_name)
        pin = library_cell.pins.get(cell.output) if library_cell else None
        kit = (None if pin is None or pin.max_capacitance is None
               else pin.max_capacitance * job.header.capacitance_unit)
        found[cell.name] = {"twigs": own, "kit": kit}
    return found


def arcs_named(cells):
    return [(cell.name, arc.name) for cell in cells for arc in cell.arcs]


def arc_top(datas, limit, transitions=None):
    """Fan-out where the slowest output transition of an arc reaches limit (s).

    datas holds the runs of each side state, by key(transition, h). Each side, grid
    transition and edge gives a crossing, read linearly between the two fan-outs around
    it; the arc's top is the least of them. A curve that has not crossed counts only
    where its runs stop short of that least crossing, as a probe deck stops once its
    slower edge has crossed. Returns {"h", "side", "transition", "edge"}, or None where
    some curve stays below limit over fan-outs short of every crossing.
    """
    if not (isinstance(limit, float) and math.isfinite(limit) and limit > 0):
        raise RunError(f"max_transition {limit!r} s is not a positive time")
    found, open_ends = None, []
    for side, data in enumerate(datas):
        by_curve = {}
        for (transition, h), edges in data.items():
            if transitions is not None and not any(
                    math.isclose(transition, grid, rel_tol=1e-9) for grid in transitions):
                continue
            for edge, record in edges.items():
                by_curve.setdefault((transition, edge), []).append((h, record["transition"]))
        if not by_curve:
            raise RunError("no run to find the top of the load range from")
        for (transition, edge), curve in sorted(by_curve.items()):
            curve.sort()
            above = next((index for index, (_h, value) in enumerate(curve) if value >= limit),
                         None)
            if above is None:
                open_ends.append(curve[-1][0])
                continue
            if above == 0:
                raise RunError(f"the {edge} output transition at s={transition:g} ns is "
                               f"{curve[0][1] * 1e12:.4g} ps at h={curve[0][0]:g}, already "
                               f"at or past max_transition {limit * 1e12:.4g} ps")
            (h0, t0), (h1, t1) = curve[above - 1], curve[above]
            crossing = h0 + (limit - t0) * (h1 - h0) / (t1 - t0)
            if found is None or crossing < found["h"]:
                found = {"h": crossing, "side": side, "transition": transition, "edge": edge}
    if found is None or any(end < found["h"] for end in open_ends):
        return None
    return found


def load_range(table_h, top):
    """Table fan-outs from zero to top and the held-out fan-outs above the kit grid's.

    Fan-outs beyond the kit grid grow by RANGE_GROWTH and stop short of the top by at
    least a fifth of it, so the last interval is not a sliver; the held-out fan-outs are
    the middles of those intervals.
    """
    table_h = sorted(table_h)
    if not top > table_h[-1]:
        raise RunError(f"the load range ends at h = {top:.4g}, inside the kit grid's "
                       f"fan-outs up to {table_h[-1]:g}")
    fanouts = list(table_h)
    h = table_h[-1] * RANGE_GROWTH
    while h < top / 1.2:
        fanouts.append(h)
        h *= RANGE_GROWTH
    fanouts.append(top)
    extended = [h for h in fanouts if h >= table_h[-1]]
    held = [(low + high) / 2 for low, high in zip(extended, extended[1:])]
    return fanouts, held


def collect(records, store):
    for record in records:
        h = record["h"]
        store.setdefault((record["cell"], record["arc"], record["side"]), {}).setdefault(
            key(record["input"], h), {})[record["edge"]] = record


def run(corner_name, cell_names, jobs=None, max_runs=None, build=None, cache=None,
        pending=PENDING, view="drawn"):
    job = Job(corner_name, cell_names, jobs, max_runs, build=build, cache=cache, view=view)
    kit = job.kit
    grid_s, fit_h, held_h = list(kit.transitions), list(kit.fit_fanouts), list(kit.held_out_fanouts)
    table_h = list(kit.table_fanouts)
    limits = job.max_transitions()

    capacitance = job.input_capacitance()
    leakage, leakage_checks = job.leakage()
    kit_leakage = job.kit_leakage()

    # effort grid, held-out fan-outs and the first probe of the load range
    points = {}
    for cell in job.cells:
        for arc in cell.arcs:
            for side in range(len(arc.sides)):
                wanted = points.setdefault((cell, arc, side), {})
                for transition in grid_s:
                    wanted.setdefault(transition, set()).update(
                        table_h + fit_h + held_h + list(PROBE_ROUNDS[0]))
    store = {}
    collect(job.sweep(sweep_requests(capacitance, points), "effort grid", limits), store)

    # load range, further probe rounds only where no crossing was found
    tops = {}
    for number, probes in enumerate(PROBE_ROUNDS):
        if number:
            open_arcs = {name for name in arcs_named(job.cells) if name not in tops}
            if not open_arcs:
                break
            points = {(cell, arc, side): {s: set(probes) for s in grid_s}
                      for cell in job.cells for arc in cell.arcs
                      for side in range(len(arc.sides)) if (cell.name, arc.name) in open_arcs}
            collect(job.sweep(sweep_requests(capacitance, points), "load range", limits), store)
        for cell in job.cells:
            for arc in cell.arcs:
                if (cell.name, arc.name) in tops:
                    continue
                found = arc_top([store[(cell.name, arc.name, side)]
                                 for side in range(len(arc.sides))], limits[cell.name],
                                grid_s)
                if found is not None:
                    tops[(cell.name, arc.name)] = found
    unreached = [f"{cell.kit_name} {arc.name}" for cell in job.cells for arc in cell.arcs
                 if (cell.name, arc.name) not in tops]
    if unreached:
        raise RunError(f"the output transition of {', '.join(unreached)} stays below "
                       f"max_transition up to h = {PROBE_ROUNDS[-1][-1]:g}, the last probe")

    # extended range, its held-out fan-outs and the first inner points
    ranges = {name: load_range(table_h, top["h"]) for name, top in tops.items()}
    points = {}
    for cell in job.cells:
        for arc in cell.arcs:
            fanouts, held = ranges[(cell.name, arc.name)]
            index = libwrite.TableIndex(grid_s, fanouts)
            for side in range(len(arc.sides)):
                have = store[(cell.name, arc.name, side)]
                wanted = {}
                for transition in grid_s:
                    for h in fanouts + held:
                        wanted.setdefault(transition, set()).add(h)
                for h in FAR_FANOUTS:
                    if h < fanouts[-1]:
                        wanted.setdefault(kit.s_ref, set()).add(h)
                for transition, h in index.inner_points():
                    wanted.setdefault(transition, set()).add(h)
                wanted = {transition: {h for h in values if key(transition, h) not in have}
                          for transition, values in wanted.items()}
                wanted = {transition: values for transition, values in wanted.items() if values}
                if wanted:
                    points[(cell, arc, side)] = wanted
    collect(job.sweep(sweep_requests(capacitance, points), "extended range"), store)

    tau = project_tau(job, store)

    # Every arc is tabled, fitted and judged on the slowest side state of each edge at
    # each point (design review T1); tabled[name] is kept up to date as points are added.
    arcs_by_name = {(cell.name, arc.name): (cell, arc) for cell in job.cells for arc in cell.arcs}
    tabled = {}

    def refresh(names):
        for name in names:
            cell, arc = arcs_by_name[name]
            tabled.setdefault(name, {}).update(side_data(store, cell, arc))
    refresh(arcs_by_name)

    fits, hold_misses = [], []
    arcs_models, spares = {}, {}
    for cell in job.cells:
        for arc in cell.arcs:
            name = (cell.name, arc.name)
            fanouts, held = ranges[name]
            spares[name] = {}
            rows, models = fit_arc(tabled[name], tau, kit, fanouts, held_h + held, arc.stages,
                                   f"{cell.kit_name} {arc.name}", spares[name])
            for row in rows:
                row.update(cell=cell.name, arc=arc.name,
                           sides=side_counts(tabled[name], arc, row["edge"]))
                if row["hold_worst"] > effort.HOLD_BOUND:
                    hold_misses.append(f"{cell.kit_name} {arc.name} {row['edge']}: hold "
                                       f"{row['hold_worst']:.3f} tau at h={row['hold_at_h']:g}")
            fits += rows
            arcs_models[name] = models

    # written tables, refined until every inner point meets the bound; an inner point is
    # run on every side state of its arc
    def simulate(wanted):
        points = {}
        for name, by_transition in wanted.items():
            cell, arc = arcs_by_name[name]
            for side in range(len(arc.sides)):
                points[(cell, arc, side)] = by_transition
        collect(job.sweep(sweep_requests(capacitance, points), "midpoints"), store)
        refresh(wanted)

    first = {name: libwrite.TableIndex(list(grid_s), list(ranges[name][0]))
             for name in arcs_models}
    indexes, checks = refine_tables(dict(arcs_models), first,
                                    {name: tabled[name] for name in arcs_models}, simulate)

    # A table whose compact form misses at an inner point goes back to the spline, and its
    # arc is refined again from the first index.
    # Each pass puts at least one table back for good, so the passes are bounded by the
    # count of compact tables.
    switched = compact_misses(arcs_models, spares, indexes, tabled, fits)
    while switched:
        again, again_checks = refine_tables(
            {name: arcs_models[name] for name in switched},
            {name: first[name] for name in switched},
            {name: tabled[name] for name in switched}, simulate)
        indexes.update(again)
        checks.update(again_checks)
        switched = compact_misses({name: arcs_models[name] for name in switched}, spares,
                                  indexes, tabled, fits)

    # cells in and out of the library
    included, excluded = decide_cells(job.cells, fits, checks)

    run_id = run_identifier(job)
    libcells = []
    for cell in included:
        arcs = []
        for arc in cell.arcs:
            name = (cell.name, arc.name)
            arcs.append(libwrite.ArcLiberty(
                pin=arc.pin, sense=arc.sense, when=arc.when, index=indexes[name],
                cin=float(np.mean(capacitance[(cell.name, arc.pin)])),
                models=arcs_models[name], swept=swept_range(tabled[name])))
        libcells.append(libwrite.CellLiberty(
            name=cell.kit_name, area=kitmod.cell_area(kit, cell.kit_name),
            function=cell.function, output=cell.output,
            pins={pin: capacitance[(cell.name, pin)] for pin in cell.inputs},
            leakage=leakage[cell.name], arcs=arcs))
    library = library_name(job.header, view)
    text = libwrite.library_text(
        library, job.header, job.corner, libcells,
        f"generated by twigs run (twigs.libwrite) from run {run_id}; do not edit")
    liberty_path = job.build / "lib" / corner_name / f"{library}.lib"
    write_atomic(liberty_path, text)

    summary = {"run": run_id, "corner": corner_name, "view": view, "tau": tau,
               "finished": datetime.datetime.now(datetime.timezone.utc).strftime(
                   "%Y-%m-%d %H:%M UTC"),
               "version": __version__, "liberty": str(liberty_path),
               "capacitance": {f"{c} {p}": v for (c, p), v in capacitance.items()},
               "capacitance_states": {f"{c} {p}": rows
                                      for (c, p), rows in job.cin_states.items()},
               "leakage": leakage, "fits": fits,
               "leakage_gmin": kit.leakage_gmin[view],
               "leakage_checks": leakage_checks,
               "kit_leakage": {name: [[label, kit_leakage[name].get(liberty.state_key(label))]
                                      for label, _power in rows]
                               for name, rows in leakage.items()},
               "midpoints": {f"{c} {a}": {"worst": check.worst, "where": check.where,
                                          "model_worst": check.model_worst,
                                          "grid_worst": check.grid_worst,
                                          "grid_where": check.grid_where,
                                          "transitions": indexes[(c, a)].transitions,
                                          "fanouts": indexes[(c, a)].fanouts}
                             for (c, a), check in checks.items()},
               "ranges": {f"{c} {a}": {**tops[(c, a)],
                                        "load": tops[(c, a)]["h"] * float(np.mean(
                                            capacitance[(c, arcs_by_name[(c, a)][1].pin)])),
                                        "fanouts": ranges[(c, a)][0],
                                        "held_out": ranges[(c, a)][1]}
                          for (c, a) in ranges},
               "max_transition": limits,
               "max_capacitance": max_capacitance(job, tops, capacitance),
               "included": [c.kit_name for c in included],
               "excluded": [{"cell": c.kit_name, "error": f, "where": w}
                            for c, f, w in excluded],
               "hold_misses": hold_misses,
               "side_states": side_states(store, job.cells, kit, tau)}

    # the kit's tables and the written library against the view's cells
    own = compare.OwnSide(tau, capacitance,
                          {(row["cell"], row["arc"], row["edge"]):
                           effort.Headline(row["g"], row["p"], row["q"]) for row in fits},
                          headline_delays(tabled, job.cells, kit))
    kit_comparison = compare_library(job, own, job.corner.liberty, "kit grid")
    written = compare_library(job, own, liberty_path, "library grid", included)
    histograms = {"kit": kit_comparison.errors,
                  "model": model_errors(tabled, arcs_models, kit,
                                        {name: ranges[name][1] for name in ranges}),
                  "tables": table_errors(tabled, arcs_models, indexes)}
    # run counts after the comparisons, which simulate too
    summary.update(
        ngspice_runs=job.pool.runs, cache_hits=job.pool.hits, core_seconds=job.core_seconds(),
        deck_seconds=job.deck_seconds(),
        kit_compare=compare.summary(kit_comparison, tau),
        self_compare=compare.summary(written, tau),
        histograms={name: histogram.text_table(entries, HISTOGRAM_TITLES[name])
                    for name, entries in histograms.items()})
    report.write(job.report, summary, store, kit_comparison.records)
    compare.write(job.report / "compare", kit_comparison, run_id, tau)
    compare.write(job.report / "compare", written, run_id, tau)
    for name, entries in histograms.items():
        histogram.png(job.report / f"errors_{name}.png", entries,
                      f"{HISTOGRAM_TITLES[name]} ({view} view)")

    problems = list(hold_misses)
    problems += [f"kit comparison: {item}" for item in kit_comparison.not_compared]
    problems += self_consistency(written)
    for cell, figure, where in excluded:
        print(f"left out of the {view} library: {cell.kit_name}, worst error figure "
              f"{figure:.2f} ({where})", file=sys.stderr)
    update_pending(pending, corner_name, job.cells, excluded, SIGNOFF_NAME[view])
    update_goal(pending, view, fits)
    print(f"run {run_id} ({view} view): tau {tau * 1e12:.3f} ps, {job.pool.runs} ngspice runs, "
          f"{job.pool.hits} from the cache; library {library} with "
          f"{', '.join(c.kit_name for c in included) or 'no cells'}")
    print(f"Liberty written to {liberty_path}")
    if problems:
        raise RunError("gates missed:\n  " + "\n  ".join(problems))
    return summary


HISTOGRAM_TITLES = {
    "kit": "kit tables against the cells at the kit's index points",
    "model": "effort model against direct runs at the held-out fan-outs",
    "tables": "written tables, read bilinearly, against direct runs at the held-out inner points"}


def self_consistency(comparison):
    """Gate lines for every arc-edge of a library written by this run that does not
    agree with the runs it was written from; a comparison with no finding fails."""
    name = comparison.library.path.name
    if not comparison.findings:
        return [f"self-consistency: twigs compare found no arc in {name}"]
    return [f"self-consistency: {row.arc} {row.edge} of {name} does not agree with the runs "
            f"it was written from ({row.cause}: {row.action})"
            for row in comparison.disagreeing()]


def project_tau(job, store):
    """tau from the drawn inverter's delays at s_ref over the fit fan-outs."""
    kit = job.kit
    inverter = next(cell for cell in job.cells if cell.name == "inv_1")
    data = store[("inv_1", inverter.arcs[0].name, 0)]
    return effort.measure_tau(
        kit.fit_fanouts, [data[key(kit.s_ref, h)]["rise"]["delay"] for h in kit.fit_fanouts],
        [data[key(kit.s_ref, h)]["fall"]["delay"] for h in kit.fit_fanouts])


def simulator(job, label):
    """compare.compare's simulate: the view's cells at a library's points, by the pool.

    Requests with threshold shifts are the decomposition's reruns, kept in a stage of
    their own. The function carries the pool's worker count and its stop, so that the
    comparison can decompose its arcs side by side and stop them together."""
    def group(requests, stage):
        shifted = [tuple(request[5].items()) if len(request) > 5 and request[5] else ()
                   for request in requests]
        records = job.sweep([(cell, arc, side, transition, loads, None, dict(shifts))
                             for (cell, arc, side, transition, loads, *_), shifts
                             in zip(requests, shifted)], stage)
        loads_of = {(cell.name, arc.name, side, transition): loads
                    for cell, arc, side, transition, loads, *_ in requests}
        if len(loads_of) != len(requests):
            raise RunError(f"{stage}: two requests share a cell, arc, side and transition")
        for record in records:
            # the load asked for, not ngspice's six-digit echo of it
            record["load"] = loads_of[(record["cell"], record["arc"], record["side"],
                                       record["input"])][record["step"]]
        return records

    def simulate(requests):
        plain = [request for request in requests if len(request) < 6 or not request[5]]
        reruns = [request for request in requests if len(request) > 5 and request[5]]
        records = group(plain, label) if plain else []
        if reruns:
            records += group(reruns, "decomposition")
        return records
    simulate.workers = job.pool.jobs
    simulate.stop = job.pool.stop
    return simulate


def headline_delays(tabled, cells, kit):
    """Delays at s_ref and every fit fan-out of the tabled (slowest) side states, by
    (cell, arc, edge)."""
    delays = {}
    for cell in cells:
        for arc in cell.arcs:
            data = tabled[(cell.name, arc.name)]
            for edge in EDGES:
                delays[(cell.name, arc.name, edge)] = {
                    h: data[key(kit.s_ref, h)][edge]["delay"] for h in kit.fit_fanouts}
    return delays


def own_side(job):
    """Input capacitance, tau and headline fits of the drawn cells, from the pool."""
    kit = job.kit
    capacitance = job.input_capacitance()
    fanouts = set(kit.table_fanouts) | set(kit.fit_fanouts) | set(kit.held_out_fanouts)
    points = {(cell, arc, side): {kit.s_ref: set(fanouts)}
              for cell in job.cells for arc in cell.arcs for side in range(len(arc.sides))}
    store = {}
    collect(job.sweep(sweep_requests(capacitance, points), "effort grid"), store)
    tau = project_tau(job, store)
    tabled = {(cell.name, arc.name): side_data(store, cell, arc)
              for cell in job.cells for arc in cell.arcs}
    delays = headline_delays(tabled, job.cells, kit)
    fits = {name: effort.fit_headline(kit.fit_fanouts, [by_h[h] for h in kit.fit_fanouts], tau)
            for name, by_h in delays.items()}
    return compare.OwnSide(tau, capacitance, fits, delays)


def compare_library(job, own, path, label, cells=None, library=None):
    cells = job.cells if cells is None else cells
    if library is None:
        library = compare.read_library(path, [cell.kit_name for cell in cells], job.header)
    return compare.compare(library, cells, own, job.kit.s_ref, list(job.kit.fit_fanouts),
                           simulator(job, label), job.view)


def compare_run(corner_name, cell_names, path=None, jobs=None, max_runs=None, build=None,
                cache=None, views=VIEWS):
    """twigs compare: a Liberty, the kit's by default, against each view of the cells,
    and the ladder of both.

    The Liberty is read and checked whole before any deck runs, so a wrong or garbled
    file costs no simulation.
    """
    views = [check_view(view) for view in views]
    job_of = {view: Job(corner_name, cell_names, jobs, max_runs, build=build, cache=cache,
                        view=view) for view in views}
    first = job_of[views[0]]
    path = Path(path) if path else first.corner.liberty
    library = compare.read_library(path, [cell.kit_name for cell in first.cells], first.header)
    comparisons, taus, pages = {}, {}, {}
    for view in views:
        job = job_of[view]
        own = own_side(job)
        comparisons[view] = compare_library(job, own, path, "library grid", library=library)
        taus[view] = own.tau
        run_id = run_identifier(job, path)
        pages[view] = compare.write(job.report / "compare", comparisons[view], run_id, own.tau)
        histogram.png(pages[view].with_suffix(".png"), comparisons[view].errors,
                      f"{path.name} against the {comparisons[view].cells_name} at its index "
                      "points")
    rows = ladder.ladder(comparisons, taus)
    run_id = ladder_identifier(job_of, path)
    page = ladder.write(first.report / "compare", rows, comparisons, run_id, taus)
    return comparisons, rows, page, run_id


def ladder_identifier(job_of, path):
    """Corner and digest of the identifiers of every view's comparison."""
    digest = hashlib.sha256()
    for view, job in job_of.items():
        digest.update(f"{view} {run_identifier(job, path)}\n".encode())
    first = next(iter(job_of.values()))
    return f"{first.corner.name}-{digest.hexdigest()[:12]}"


def model_errors(tabled, arcs_models, kit, held=None):
    """Errors of the effort model at the held-out fan-outs of every grid transition;
    held maps an arc to its held-out fan-outs above the kit grid's."""
    entries = []
    for (cell, arc), models in sorted(arcs_models.items()):
        data = tabled[(cell, arc)]
        for (quantity, edge), name in QUANTITY_OF.items():
            for transition in kit.transitions:
                for h in [*kit.held_out_fanouts, *(held or {}).get((cell, arc), [])]:
                    direct = data[key(transition, h)][edge][quantity]
                    value = float(models[name](transition, h))
                    entries.append(histogram_entry(cell, arc, edge, quantity, value, direct))
    return entries


def table_errors(tabled, arcs_models, indexes):
    """Errors of the written tables, read bilinearly, at their held-out inner points."""
    entries = []
    for (cell, arc), models in sorted(arcs_models.items()):
        data, index = tabled[(cell, arc)], indexes[(cell, arc)]
        tables = {name: libwrite.table_values(models[name], index) for name in QUANTITY_OF.values()}
        for transition, h in index.inner_points():
            for (quantity, edge), name in QUANTITY_OF.items():
                value = libwrite.bilinear(index.transitions, index.fanouts, tables[name],
                                          transition, h)
                direct = data[key(transition, h)][edge][quantity]
                entries.append(histogram_entry(cell, arc, edge, quantity, value, direct))
    return entries


def histogram_entry(cell, arc, edge, quantity, value, direct):
    return {"cell": cell, "arc": arc, "edge": edge, "quantity": quantity,
            "error_pct": histogram.error_percent(value, direct)}


def fit_arc(data, tau, kit, table_h=None, held_out=None, stages=1, label="", spare=None):
    """Headline fit, hold and transition models of one arc, both edges.

    table_h are the arc's table fan-outs, which the models are fitted on, and held_out
    the fan-outs they are judged on at every grid transition; both default to the kit
    grid's. Each table is written from the kit's compact form where it meets the bound
    at every held-out fan-out, and from the spline model otherwise; spare, where given,
    receives the spline model of every table written from the compact form.
    """
    grid_s, fit_h, held_h = kit.transitions, kit.fit_fanouts, kit.held_out_fanouts
    table_h = kit.table_fanouts if table_h is None else table_h
    held_out = held_h if held_out is None else held_out
    rows, models = [], {}
    for edge in EDGES:
        delays = [data[key(kit.s_ref, h)][edge]["delay"] for h in fit_h]
        headline = effort.fit_headline(fit_h, delays, tau)
        held = [data[key(kit.s_ref, h)][edge]["delay"] for h in held_h]
        worst_hold, worst_h = effort.hold(headline, held_h, held, tau)
        stability = effort.fit_headline(held_h, held, tau)
        row = {"edge": edge, "g": headline.g, "p": headline.p, "q": headline.q,
               "hold_worst": worst_hold, "hold_at_h": worst_h,
               "g_held_out": stability.g, "p_held_out": stability.p,
               "headline_far": {label: float(abs(headline.predict([h])[0]
                                                  - data[key(kit.s_ref, h)][edge]["delay"] / tau))
                                for label, h in [*((f"{h:g}", h) for h in FAR_FANOUTS),
                                                 ("top", table_h[-1])]
                                if h <= table_h[-1] and key(kit.s_ref, h) in data}}
        for quantity in ("delay", "transition"):
            fit_points = [(s, h, data[key(s, h)][edge][quantity])
                          for s in grid_s for h in table_h]
            s_values, h_values, values = map(np.array, zip(*fit_points))
            spline = effort.fit_transition_model(s_values, h_values, values, grid_s)
            measured = {(s, h): data[key(s, h)][edge][quantity] for s in grid_s
                        for h in held_out}
            worst, where = held_out_worst(spline, measured)

            # compact form of the kit, kept where it meets the bound
            form = kit.forms[quantity + ("_two_stage" if stages > 1 else "")]
            row[f"{quantity}_form"] = form
            try:
                found = compact.fit(quantity, s_values, h_values, values, tau, form,
                                    arc=f"{label} {edge}".strip())
                compact_worst, compact_where = held_out_worst(found, measured)
            except compact.CompactError as error:
                found, compact_worst, compact_where = None, None, None
                row[f"{quantity}_compact_note"] = str(error)

            # A delay table must keep the headline g and p of the runs it came from,
            # because twigs compare holds the written library to them within 0.05.
            if found is not None and quantity == "delay":
                written = effort.fit_headline(
                    fit_h, found(np.full(len(fit_h), kit.s_ref), np.asarray(fit_h)), tau)
                gap = max(abs(written.g - headline.g), abs(written.p - headline.p))
                row["delay_compact_headline_gap"] = gap
                if gap > findings.AGREE_GAP:
                    row["delay_compact_note"] = (f"its headline g and p lie {gap:.3f} tau from "
                                                 "the runs', more than the 0.05 that the "
                                                 "written library is held to")
            row[f"{quantity}_compact_worst"] = compact_worst
            row[f"{quantity}_compact_at"] = compact_where
            row[f"{quantity}_compact_coefficients"] = (None if found is None
                                                       else dict(found.coefficients))
            name = QUANTITY_OF[(quantity, edge)]
            if found is not None and compact_worst <= 1.0 \
                    and not row.get(f"{quantity}_compact_note"):
                model, worst, where = found, compact_worst, compact_where
                if spare is not None:
                    spare[name] = (spline, *held_out_worst(spline, measured))
            else:
                model = spline
            models[name] = model
            heavy = {point: value for point, value in measured.items()
                     if point[1] > max(kit.table_fanouts)}
            row[f"{quantity}_above_grid_worst"] = (held_out_worst(model, heavy)[0]
                                                   if heavy else None)
            row[f"{quantity}_model"] = "compact" if model is found else "spline"
            row[f"{quantity}_coefficients"] = model.count
            row[f"{quantity}_held_out_worst"] = worst
            row[f"{quantity}_held_out_at"] = where
        rows.append(row)
    return rows, models


def compact_misses(arcs_models, spares, indexes, tabled, fits):
    """Arcs with a table whose compact form misses at a held-out inner point of its final
    index; those tables are put back on their spline model, and their rows say so."""
    switched = set()
    for name, models in arcs_models.items():
        data = tabled[name]
        for table, (spline, spline_worst, spline_where) in spares.get(name, {}).items():
            if models[table] is spline:
                continue
            (quantity, edge), = [pair for pair, value in QUANTITY_OF.items() if value == table]
            measured = {(s, h): data[key(s, h)][edge][quantity]
                        for s, h in indexes[name].inner_points() + indexes[name].points()}
            worst, where = held_out_worst(models[table], measured)
            row = next(row for row in fits if (row["cell"], row["arc"], row["edge"])
                       == (*name, edge))
            row[f"{quantity}_compact_midpoint_worst"] = worst
            row[f"{quantity}_compact_midpoint_at"] = where
            if worst > 1.0:
                models[table] = spline
                row[f"{quantity}_model"] = "spline"
                row[f"{quantity}_coefficients"] = spline.count
                row[f"{quantity}_held_out_worst"] = spline_worst
                row[f"{quantity}_held_out_at"] = spline_where
                switched.add(name)
    return switched


def held_out_worst(model, measured):
    """Worst error figure of a model against direct runs, and the point (s, h) where."""
    if not measured:
        raise RunError("no held-out point to judge the model on")
    worst, where = -1.0, None
    for (transition, h), value in sorted(measured.items()):
        figure = error_figure(float(model(transition, h)), value)
        if not np.isfinite(figure):
            raise RunError(f"held-out point s={transition:g} ns h={h:g}: model {figure} "
                           f"against a measured {value}")
        if figure > worst:
            worst, where = figure, (transition, h)
    return worst, where


def refine_tables(models, indexes, runs, simulate):
    """Inner-point checks of every arc's table, with points added until each arc settles.

    models, indexes and runs map an arc to its quantity models, its first table index
    and its direct runs by key(transition, h). simulate(wanted) must add the missing
    inner points to runs, wanted mapping an arc to {transition: fan-outs}. Returns the
    final indexes and the last check of every arc.
    """
    indexes = dict(indexes)
    checks, settled = {}, set()
    for round_number in range(REFINE_ROUNDS + 1):

        # direct runs still missing, at the inner points and at the table's own points
        wanted = {}
        for name, index in indexes.items():
            if name in settled:
                continue
            for transition, h in index.inner_points() + index.points():
                if key(transition, h) not in runs[name]:
                    wanted.setdefault(name, {}).setdefault(transition, set()).add(h)
        if wanted:
            simulate(wanted)

        # check and refine
        changed = False
        for name in list(indexes):
            if name in settled:
                continue
            direct = {}
            for transition, h in indexes[name].inner_points():
                entry = runs[name].get(key(transition, h))
                if entry is None:
                    raise RunError(f"{name[0]} {name[1]}: no direct run at inner point "
                                   f"s={transition:.4g} ns h={h:.4g}")
                direct[(transition, h)] = {
                    QUANTITY_OF[(quantity, edge)]: entry[edge][quantity]
                    for quantity in ("delay", "transition") for edge in EDGES}
            check = libwrite.check_inner(indexes[name], models[name], direct)
            check.grid_worst, check.grid_where = libwrite.check_grid(
                indexes[name], models[name], table_points(runs[name], indexes[name], name))
            checks[name] = check

            # A miss of the model alone, between or on the table's points, settles at
            # once, because added points only bring the table closer to the model.
            if check.worst <= 1.0 or check.model_worst > 1.0 or check.grid_worst > 1.0 \
                    or round_number == REFINE_ROUNDS:
                settled.add(name)
            else:
                indexes[name] = libwrite.refined(indexes[name], check.additions)
                changed = True
        if not changed:
            break
    return indexes, checks


def table_points(data, index, name):
    """Direct runs at every point of a table index, by (transition, h), as the checks of
    libwrite read them."""
    direct = {}
    for transition, h in index.points():
        entry = data.get(key(transition, h))
        if entry is None:
            raise RunError(f"{name[0]} {name[1]}: no direct run at table point "
                           f"s={transition:.4g} ns h={h:.4g}")
        direct[(transition, h)] = {QUANTITY_OF[(quantity, edge)]: entry[edge][quantity]
                                   for quantity in ("delay", "transition") for edge in EDGES}
    return direct


def decide_cells(cells, fits, checks):
    """Cells whose every arc meets the bound, and the others with their worst error."""
    included, excluded = [], []
    for cell in cells:
        worst = []
        for arc in cell.arcs:
            rows = [row for row in fits if (row["cell"], row["arc"]) == (cell.name, arc.name)]
            if {row["edge"] for row in rows} != set(EDGES):
                raise RunError(f"{cell.kit_name} {arc.name}: fits of both edges are needed, "
                               f"found {sorted(row['edge'] for row in rows)}")
            for row in rows:
                for quantity in ("delay", "transition"):
                    figure = row[f"{quantity}_held_out_worst"]
                    if figure > 1.0:
                        transition, h = row[f"{quantity}_held_out_at"]
                        worst.append((figure, f"{arc.name} {row['edge']} {quantity} at held-out "
                                              f"fan-out s={transition:g} ns h={h:g}"))
            check = checks[(cell.name, arc.name)]
            if check.worst > 1.0:
                quantity, transition, h = check.where
                worst.append((check.worst, f"{arc.name} {quantity} table at inner point "
                                           f"s={transition:.4g} ns h={h:.4g}"))
            if check.model_worst > 1.0:
                quantity, transition, h = check.model_where
                worst.append((check.model_worst, f"{arc.name} {quantity} model at inner point "
                                                 f"s={transition:.4g} ns h={h:.4g}"))
            if check.grid_worst > 1.0:
                quantity, transition, h = check.grid_where
                worst.append((check.grid_worst, f"{arc.name} {quantity} table at its point "
                                                f"s={transition:.4g} ns h={h:.4g}"))
        if worst:
            figure, where = max(worst)
            excluded.append((cell, figure, where))
        else:
            included.append(cell)
    return included, excluded


def swept_range(data):
    transitions = [transition for transition, _h in data]
    fanouts = [h for _transition, h in data]
    return (min(fanouts), max(fanouts), min(transitions), max(transitions))


def pending_row(cell, corner_name, name="twigs"):
    return f"{name}:liberty:{cell.kit_name}/{corner_name}/present"


def update_pending(path, corner_name, characterised, excluded, name="twigs"):
    """Rows of the characterised cells: one for each cell left out, none for the others.

    name is signoff's name of the configuration that judges the library."""
    with folder_lock(path):
        lines = path.read_text().splitlines() if path.exists() else []
        rows = {pending_row(cell, corner_name, name) for cell in characterised}
        kept = [line for line in lines if not line.split() or line.split()[0] not in rows]
        for cell, figure, where in excluded:
            kept.append(f"{pending_row(cell, corner_name, name)}    model misses: worst error "
                        f"figure {figure:.2f} (1 is 5 % or 2 ps), {where}")
        write_atomic(path, "\n".join(kept) + "\n")


GOAL_COEFFICIENTS = 8
GOAL_KEY = {"drawn": "plan:goal:coefficients", "layout": "plan:goal:coefficients-layout"}


def goal_text(fits):
    """Reason of the coefficient goal's row, or None where every table meets it."""
    misses = []
    for row in fits:
        for quantity in ("delay", "transition"):
            count = row[f"{quantity}_coefficients"]
            if count <= GOAL_COEFFICIENTS:
                continue
            form = row[f"{quantity}_form"]
            if row[f"{quantity}_model"] == "compact":
                why = f"{form} has {count}"
            else:
                held = row.get(f"{quantity}_compact_worst")
                middle = row.get(f"{quantity}_compact_midpoint_worst")
                note = row.get(f"{quantity}_compact_note")
                why = (f"spline of {count}; {form} " + (
                    note if note else f"worst {held:.2f} at loads it was not fitted on"
                    + ("" if middle is None else f", {middle:.2f} on and between table "
                                                 "points")))
            misses.append(f"{row['cell']} {row['arc']} {row['edge']} {quantity} ({why})")
    if not misses:
        return None
    return (f"unmet goal: {len(misses)} tables have more than {GOAL_COEFFICIENTS} "
            "coefficients, each written from the compact form where it meets every gate "
            "and from the spline model otherwise (1 is the 5 % or 2 ps bound): "
            + "; ".join(misses))


def update_goal(path, view, fits):
    """The coefficient goal's row of a view: written where a table misses it, else gone."""
    with folder_lock(path):
        lines = path.read_text().splitlines() if path.exists() else []
        kept = [line for line in lines
                if not line.split() or line.split()[0] != GOAL_KEY[view]]
        reason = goal_text(fits)
        if reason is not None:
            kept.append(f"{GOAL_KEY[view]}  {reason}")

        # goal rows last, in the order of the views, whichever view wrote first
        goals = {line.split()[0]: line for line in kept
                 if line.split() and line.split()[0] in GOAL_KEY.values()}
        kept = [line for line in kept if not line.split() or line.split()[0] not in goals]
        kept += [goals[key] for key in GOAL_KEY.values() if key in goals]
        write_atomic(path, "\n".join(kept) + "\n")


def slowest_data(datas, label, where=None):
    """The tabled runs of an arc from the runs of each of its side states.

    datas holds each state's runs by key(transition, h). Every point that all states
    have run is kept, and at it each output edge takes the record of the state whose
    delay is the largest there, as signoff's arcs check expects (design review T1: the
    slowest state can differ by edge and by point). A record names its state by "side";
    of two equal delays the first state is kept. where(point) names a point in a
    message, for a caller whose points are not key(transition, h).
    """
    if where is None:
        def where(point):
            return f"s={point[0]:g} ns h={point[1]:g}"
    if not datas:
        raise RunError(f"{label}: no side state has run")
    common = set(datas[0]).intersection(*datas[1:])
    found = {}
    for point in sorted(common):
        edges = {}
        for edge in EDGES:
            best = None
            for side, data in enumerate(datas):
                record = data[point].get(edge)
                delay = None if record is None else record.get("delay")
                if delay is None or not math.isfinite(delay):
                    raise RunError(f"{label} side {side}: {edge} delay at {where(point)} "
                                   f"missing or not finite ({delay!r})")
                if best is None or delay > best["delay"]:
                    best = record
            edges[edge] = best
        found[point] = edges
    return found


def side_data(store, cell, arc):
    """slowest_data of one arc's side states in the store."""
    label = f"{cell.kit_name} {arc.name}"
    missing = [side for side in range(len(arc.sides)) if (cell.name, arc.name, side) not in store]
    if missing:
        raise RunError(f"{label} side {missing[0]}: no run of this side state")
    return slowest_data([store[(cell.name, arc.name, side)] for side in range(len(arc.sides))],
                        label)


def side_counts(tabled, arc, edge):
    """Points of a tabled arc at which each side state is the slowest for edge, by label."""
    counts = {decks.side_label(side): 0 for side in arc.sides}
    for edges in tabled.values():
        counts[decks.side_label(arc.sides[edges[edge]["side"]])] += 1
    return counts


def side_states(store, cells, kit, tau):
    """Headline terms and s_ref delays of every side state of the arcs that have more
    than one, for the findings; the tabled (slowest) state is not always one of them."""
    found = []
    for cell in cells:
        for arc in cell.arcs:
            if len(arc.sides) < 2:
                continue
            for side, levels in enumerate(arc.sides):
                data = store[(cell.name, arc.name, side)]
                for edge in EDGES:
                    delays = [data[key(kit.s_ref, h)][edge]["delay"] for h in kit.fit_fanouts]
                    fit = effort.fit_headline(kit.fit_fanouts, delays, tau)
                    found.append({"cell": cell.name, "arc": arc.name, "side": side,
                                  "state": decks.side_label(levels), "edge": edge,
                                  "g": fit.g, "p": fit.p, "q": fit.q,
                                  "delays": dict(zip((f"{h:g}" for h in kit.fit_fanouts),
                                                     delays))})
    return found


def source_digest(root=ROOT):
    """Digest of the package's own sources, deck templates and drawn netlists, by path
    inside the checkout and content."""
    digest = hashlib.sha256()
    for folder, pattern in SOURCES:
        for path in sorted((root / folder).glob(pattern)):
            digest.update(f"{path.relative_to(root).as_posix()}\n".encode())
            digest.update(file_digest(path).encode() + b"\n")
    return digest.hexdigest()


def run_identifier(job, compared=None):
    """Corner and digest of the run's inputs: every deck with the files it loads, the kit
    description, the kit Liberty, a compared Liberty, the package version and its own
    sources. It holds no path or time."""
    digest = hashlib.sha256()
    parts = [job.corner.name, job.view, __version__, source_digest(), job.pool.inputs_digest(),
             file_digest(job.kit.path), file_digest(job.corner.liberty)]
    if compared is not None:
        parts.append(file_digest(compared))
    for part in parts:
        digest.update(str(part).encode() + b"\n")
    return f"{job.corner.name}-{digest.hexdigest()[:12]}"


# ----------------------------------------------------------------------------
# Output capacitance that the layout adds
# ----------------------------------------------------------------------------

# The hand estimate is held to the measured figure on this cell, every held state and
# edge. Other cells are reported beside it.
OUTCAP_CELL = "inv_1"
OUTCAP_AGREEMENT = 0.25


def output_charges(job, cells):
    """Charge into each cell's output over a forced swing, by held state, on the job's view."""
    rendered = []
    for cell in cells:
        netlist = cell.netlist_path.read_text()
        for state in decks.input_states(cell):
            rendered.append(outcap.render_cout(
                job.kit, job.corner, cell.kit_name, cell.output, netlist,
                dict(zip(cell.inputs, state["levels"])), job.subset,
                job.decks / decks.stage_folder("output charge"), job.view))
    pool_decks = [Deck(deck.path, deck.text,
                       lambda output, deck=deck: outcap.output_charge([(deck, output)]))
                  for deck in rendered]
    for deck in rendered:
        job.groups[Path(deck.path)] = "output charge"
    outputs = job.pool.run(pool_decks, label="output charge")
    charges = {}
    for cell in cells:
        runs = [(deck, output) for deck, output in zip(rendered, outputs)
                if deck.kit_name == cell.kit_name]
        charges[cell.name] = outcap.output_charge(runs)
    return charges


def outcap_check(rows):
    """Gate lines of the hand check: every state and edge of OUTCAP_CELL within bound."""
    checked = [row for row in rows if row["cell"] == OUTCAP_CELL]
    if not checked:
        return [f"output capacitance: no figure of {OUTCAP_CELL} to hold the hand estimate to"]
    return [f"output capacitance: {row['cell']} {row['state']} {row['edge']}: hand estimate "
            f"{row['hand']:.4f} fF against {row['measured']:.4f} fF measured, "
            f"{row['hand'] / row['measured'] - 1:+.1%}, bound {OUTCAP_AGREEMENT:.0%}"
            for row in checked
            if not abs(row["hand"] / row["measured"] - 1) <= OUTCAP_AGREEMENT]


def outcap_run(corner_name, cell_names, jobs=None, build=None, cache=None):
    """Output capacitance that each cell's layout adds, measured on both views and
    estimated by hand from the extracted netlist and the kit's junction models."""
    drawn = Job(corner_name, cell_names, jobs, None, build=build, cache=cache, view="drawn")
    laid = Job(corner_name, cell_names, jobs, None, build=build, cache=cache, view="layout")
    charges = {view: output_charges(job, job.cells)
               for view, job in (("drawn", drawn), ("layout", laid))}
    rows = []
    for cell in laid.cells:
        added = outcap.added_capacitance(charges["drawn"][cell.name],
                                         charges["layout"][cell.name], laid.vdd)
        text = cell.netlist_path.read_text()
        hand = outcap.hand_estimate(text, laid.subset, laid.vdd, laid.corner.temperature,
                                    cell.output)
        swapped = outcap.hand_estimate(text, laid.subset, laid.vdd, laid.corner.temperature,
                                       cell.output, swap=True)
        for state, edges in added.items():
            for edge, value in edges.items():
                rows.append({"cell": cell.name, "state": state, "edge": edge,
                             "measured": value, "hand": hand.total, "wiring": hand.wiring,
                             "nmos": hand.nmos, "pmos": hand.pmos, "swapped": swapped.total})
    run_id = run_identifier(laid)
    folder = report_folder(laid.build, corner_name, "drawn")
    write_atomic(folder / "outcap.json", json.dumps({"run": run_id, "rows": rows,
                                                     "bound": OUTCAP_AGREEMENT,
                                                     "held_cell": OUTCAP_CELL}, indent=1))
    write_atomic(folder / "outcap.md", report.outcap_text(rows, run_id, OUTCAP_CELL,
                                                          OUTCAP_AGREEMENT))
    problems = outcap_check(rows)
    if problems:
        raise RunError("hand check missed:\n  " + "\n  ".join(problems))
    return rows, run_id, folder / "outcap.md"


# ----------------------------------------------------------------------------
# Results page of both views
# ----------------------------------------------------------------------------

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RunError(f"{path}: no {what}; {RESULTS_ORDER}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RunError(f"{path}: {what} cannot be read ({error})") from None


RESULTS_ORDER = ("the page needs twigs run, twigs compare and twigs outcap on both views and "
                 "signoff run on both configurations first (make run compare outcap signoff)")


def results_run(corner_name, build=None):
    """BUILD/report/CORNER/views.md from the reports of both views and signoff's."""
    build = build_root(build)
    summaries, rows, medians = {}, {}, {}
    for view in VIEWS:
        path = report_folder(build, corner_name, view) / "summary.json"
        summaries[view] = read_json(path, f"{view} run summary")
        found = (summaries[view].get("corner"), summaries[view].get("view", "drawn"))
        if found != (corner_name, view):
            raise RunError(f"{path}: a run of corner {found[0]} and view {found[1]}, not "
                           f"{corner_name} {view}")
    for view in VIEWS:
        folder = report_folder(build, corner_name, view)
        points = folder / "points.csv"
        try:
            rows[view] = list(csv.DictReader(points.open()))
        except FileNotFoundError:
            raise RunError(f"{points}: no points of the {view} view; {RESULTS_ORDER}") from None
        signed = build / "signoff" / SIGNOFF_NAME[view] / "report.json"
        try:
            medians[view] = report.kit_median(read_json(signed, "signoff report"), corner_name)
        except ValueError as error:
            raise RunError(f"{signed}: {error}") from None
    outcap_record = read_json(report_folder(build, corner_name, "drawn") / "outcap.json",
                              "output capacitance record")
    kit = Path(summaries["drawn"]["kit_compare"]["library"]).stem
    compared = report_folder(build, corner_name, "drawn") / "compare" / f"{kit}_ladder.json"
    ladder_record = read_json(compared, "ladder of the kit's library (twigs compare)")
    page = report_folder(build, corner_name, "drawn") / "views.md"
    write_atomic(page, report.views_page(corner_name, summaries, rows, medians, outcap_record,
                                         ladder_record, compared.with_suffix(".md").read_text()))
    return page, medians
