# ----------------------------------------------------------------------------
# ladder.py: a library's findings placed on the netlist views
# ----------------------------------------------------------------------------

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import findings
from .files import write_atomic
from .findings import CAUSES, EDGES, MISSING, NOT_COMPARED, FindingsError

# rungs, lowest first
VIEWS = ("drawn", "layout")

AGREES_LAYOUT = "agrees with its own layout"
AGREES_DRAWN = "agrees with the drawn view only"
AGREES_NEITHER = "agrees with neither view"
AGREES_VIEW = "agrees with the {view} view"            # only that view compared
AGREES_NONE = "does not agree"                          # only one view compared

DRAWN_ONLY_ACTION = ("Check how the library was characterised, because it agrees with a "
                     "netlist without parasitics and not with the kit's own layout")
LAYOUT_ACTION = ("None for the library. The gap to the drawn view is the layout's, given "
                 "here as output capacitance")


# choice of view for an arc that agrees with neither
# The causes are taken against the view that leaves the smaller output capacitance once
# the drive is matched, the largest |dC| x S_lib over both edges of the arc, each view in
# its own tau. Views that leave nearly as much are both given.
VIEW_GAP = 0.05                             # own tau


@dataclass(frozen=True)
class Rung:
    arc: str
    edge: str
    result: str
    view: str | None                        # the view the causes are taken against
    by_view: dict                           # view: findings.Finding
    distances: dict = field(default_factory=dict)   # view: straight distance, own tau
    rules: tuple = ()
    cause: str | None = None
    action: str | None = None
    also: str | None = None                 # a second view whose causes are given too
    left: dict = field(default_factory=dict)        # view: output capacitance left, own tau
    note: str = ""                          # how the view was chosen, where not plainly

    @property
    def finding(self):
        return self.by_view.get(self.view) if self.view else None


def distance(finding):
    """Straight distance in g and p, each side in its own tau, or None without fits."""
    if finding.own is None or finding.library is None:
        return None
    library = finding.library if finding.dg_own_tau is None else findings.Headline(
        finding.own.g + finding.dg_own_tau, finding.own.p + finding.dp_own_tau,
        finding.library.q)
    return findings.distance(library, finding.own)


def nearer(by_view):
    """The view with the smaller straight distance; a tie goes to the layout view."""
    measured = {view: distance(finding) for view, finding in by_view.items()}
    known = {view: value for view, value in measured.items() if value is not None}
    if not known:
        raise FindingsError(f"no view has fits to measure a distance on: {sorted(measured)}")
    return min(reversed(VIEWS), key=lambda view: known.get(view, float("inf"))), measured


def left_over(findings_of_arc, tau):
    """Largest |dC| x S_lib of one view over both edges of an arc, in that view's tau,
    or None where an edge was not decomposed or its threshold search found no match. An
    edge that agrees leaves nothing."""
    if not (isinstance(tau, float) and tau > 0):
        raise FindingsError(f"tau {tau!r} s is not a positive time")
    worst = 0.0
    for finding in findings_of_arc:
        if finding.agree:
            continue
        found = finding.decomposition
        if found is None or found.worst_gap is None:
            return None
        worst = max(worst, found.worst_gap / tau)
    return worst


def chosen(left):
    """The views whose causes are given, the first the one named, and a note.

    left maps each view to its output capacitance left (left_over), None where its
    search failed. The smaller is chosen; both where they lie within VIEW_GAP; the one
    whose search did not fail where the other's did; none where both failed.
    """
    known = {view: value for view, value in left.items() if value is not None}
    failed = [view for view in VIEWS if view in left and left[view] is None]
    if not known:
        return (), "the threshold search found no match on any view"
    first = min(reversed(VIEWS), key=lambda view: known.get(view, float("inf")))
    note = (f"the threshold search found no match on the {' and '.join(failed)} view"
            if failed else "")
    others = [view for view in known if view != first
              and findings.below(abs(known[view] - known[first]), VIEW_GAP)]
    return (first, *others), note


def rung(by_view, left=None):
    """The ladder result of one arc-edge from its finding against each view.

    left maps each view to the output capacitance its decomposition leaves over both
    edges of the arc (left_over); without it the causes are taken against the nearer
    view in g and p."""
    views = [view for view in VIEWS if view in by_view]
    if not views or sorted(by_view) != sorted(views):
        raise FindingsError(f"views {sorted(by_view)} are not among {', '.join(VIEWS)}")
    first = by_view[views[0]]
    for finding in by_view.values():
        if (finding.arc, finding.edge) != (first.arc, first.edge):
            raise FindingsError(f"findings of {first.arc} {first.edge} and {finding.arc} "
                                f"{finding.edge} cannot share a rung")

    # an arc the library lacks or cannot fit is the same on every view
    for finding in by_view.values():
        if finding.cause in (MISSING, NOT_COMPARED):
            return Rung(first.arc, first.edge, finding.cause, None, dict(by_view),
                        cause=finding.cause, action=finding.action)

    if by_view.get("layout") is not None and by_view["layout"].agree:
        drawn = by_view.get("drawn")
        action = LAYOUT_ACTION
        if drawn is not None and not drawn.agree and drawn.decomposition is not None:
            action += f" ({findings.femtofarads(drawn.decomposition.delta_c)})"
        return Rung(first.arc, first.edge, AGREES_LAYOUT, "layout", dict(by_view),
                    action=action)
    if by_view.get("drawn") is not None and by_view["drawn"].agree:
        if "layout" not in by_view:
            return Rung(first.arc, first.edge, AGREES_VIEW.format(view="drawn"), "drawn",
                        dict(by_view))
        return Rung(first.arc, first.edge, AGREES_DRAWN, "drawn", dict(by_view),
                    action=DRAWN_ONLY_ACTION)

    result = AGREES_NEITHER if len(views) > 1 else AGREES_NONE
    view, distances = nearer(by_view)

    # rise and fall exchanged, and a uniform speed difference, on either view
    for rule in (1, 2):
        matched = [name for name in views if by_view[name].rules == (rule,)]
        if matched:
            finding = by_view[matched[0]]
            return Rung(first.arc, first.edge, result, matched[0], dict(by_view),
                        distances, (rule,), f"{CAUSES[rule]} (on the {matched[0]} view)",
                        finding.action, left=dict(left or {}))

    note = ""
    views_given = (view,)
    if left is not None:
        views_given, note = chosen({name: left.get(name) for name in views})
        if not views_given:
            views_given = (view,)
            note += "; causes taken against the nearer view in g and p"
    finding = by_view[views_given[0]]
    if len(views_given) == 1:
        return Rung(first.arc, first.edge, result, views_given[0], dict(by_view), distances,
                    finding.rules, finding.cause, finding.action, left=dict(left or {}),
                    note=note)
    other = by_view[views_given[1]]
    cause = "; ".join(f"on the {name} view: {by_view[name].cause}" for name in views_given)
    rules = tuple(sorted(set(finding.rules) | set(other.rules)))
    return Rung(first.arc, first.edge, result, views_given[0], dict(by_view), distances,
                rules, cause, finding.action, also=views_given[1], left=dict(left or {}),
                note=note)


def ladder(comparisons, taus=None):
    """Rungs of every arc-edge, in the order of the first view's findings.

    taus maps each view to its tau in s; with it, the causes of an arc that agrees with
    neither view are taken against the view that leaves the smaller output capacitance.
    """
    views = [view for view in VIEWS if view in comparisons]
    if not views:
        raise FindingsError("the ladder needs a comparison with at least one view")
    keyed = {view: {(row.arc, row.edge): row for row in comparisons[view].findings}
             for view in views}
    order = [(row.arc, row.edge) for row in comparisons[views[0]].findings]
    for view in views[1:]:
        if sorted(keyed[view]) != sorted(order):
            raise FindingsError(f"the {view} view's findings cover other arcs than the "
                                f"{views[0]} view's")
    left = {}
    if taus is not None:
        missing = [view for view in views if view not in taus]
        if missing:
            raise FindingsError(f"no tau of the {', '.join(missing)} view")
        for arc in dict.fromkeys(arc for arc, _edge in order):
            left[arc] = {view: left_over([row for key, row in keyed[view].items()
                                          if key[0] == arc], taus[view])
                         for view in views}
    return [rung({view: keyed[view][key] for view in views}, left.get(key[0]))
            for key in order]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

COLUMNS = ("arc", "edge", "ladder", "causes taken against", "fit h", "library g, p, q",
           "drawn g, p, q", "layout g, p, q", "k", "threshold shift (mV)", "dC (fF)",
           "C_in ratio", "slow median (%)", "causes", "action")


def cells(row):
    def terms(finding):
        return findings.terms(None if finding is None else finding.own)

    taken = row.finding
    values = dict(zip(findings.COLUMNS, findings.cells(taken))) if taken else {}
    library = taken.library if taken else None
    taken_against = " and ".join(view for view in (row.view, row.also) if view)
    if row.note:
        taken_against += f" ({row.note})"
    return (row.arc, row.edge, row.result, taken_against,
            values.get("fit h", ""), findings.terms(library),
            terms(row.by_view.get("drawn")), terms(row.by_view.get("layout")),
            values.get("k", ""), values.get("threshold shift (mV)", ""),
            values.get("dC (fF)", ""), values.get("C_in ratio", ""),
            values.get("slow median (%)", ""), row.cause or "", row.action or "")


def table(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(cells(row)) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def summary(rows):
    counts = {}
    for row in rows:
        counts[row.result] = counts.get(row.result, 0) + 1
    absent = sum(1 for row in rows if row.finding is not None
                 and row.finding.decomposition is not None
                 and row.finding.decomposition.note)
    return counts, absent


def text(rows, comparisons, run_id, taus):
    library = next(iter(comparisons.values())).library
    counts, absent = summary(rows)
    views = [view for view in VIEWS if view in comparisons]
    lines = [f"<!-- generated by twigs.ladder from run {run_id} -->", "",
             f"# {library.path.name} on the netlist ladder", "",
             f"Run {run_id} compared {library.path.name} with the "
             + " and the ".join(f"{view} view (tau {taus[view] * 1e12:.3f} ps)"
                                for view in views)
             + ". Each arc-edge is placed on the lowest view it agrees with; where it agrees "
               "with none, its causes are taken against the view that leaves the smaller "
               "output capacitance once the drive is matched, the largest |dC| x S_lib over "
               "both edges of the arc in the view's own tau, and against both views where "
               f"the two lie within {VIEW_GAP:g} tau. A view whose threshold search found no "
               "match is passed over, and where no view's did, the causes are taken against "
               "the nearer view in g and p. The exchange of rise and fall and a uniform speed "
               "difference are tried on every view. Each view's g, p and q are "
               "in its own tau, and the library's in the tau of the view its causes are "
               "taken against. k is the library's slope of delay against load over the "
               "view's, the threshold shift is that of every PMOS (rising edge) or NMOS "
               "(falling edge) at which reruns of the view meet the library's slopes within "
               "1 %, and dC is (library delay - rerun delay) / library slope at the fit "
               "fan-outs.", "",
             ", ".join(f"{count} {result}" for result, count in counts.items())
             + f"; the threshold search found no match within 1 % on {absent} arc-edges.",
             "", table(rows).rstrip()]
    return "\n".join(lines) + "\n"


def record(rows):
    def finding(item):
        if item is None:
            return None
        return dict(vars(item), own=None if item.own is None else vars(item.own),
                    library=None if item.library is None else vars(item.library),
                    decomposition=(None if item.decomposition is None
                                   else vars(item.decomposition)))
    return [{"arc": row.arc, "edge": row.edge, "result": row.result, "view": row.view,
             "also": row.also, "left": row.left, "note": row.note,
             "distances": row.distances, "rules": list(row.rules), "cause": row.cause,
             "action": row.action,
             "by_view": {view: finding(item) for view, item in row.by_view.items()}}
            for row in rows]


def write(folder, rows, comparisons, run_id, taus):
    """Ladder page and its record; returns the page's path."""
    stem = next(iter(comparisons.values())).library.path.stem
    page = Path(folder) / f"{stem}_ladder.md"
    write_atomic(page, text(rows, comparisons, run_id, taus))
    write_atomic(page.with_suffix(".json"),
                 json.dumps({"run": run_id, "taus": taus, "rows": record(rows)}, indent=1,
                            default=float))
    return page


def console(rows):
    counts, absent = summary(rows)
    lines = [", ".join(f"{count} {result}" for result, count in counts.items())]
    for row in rows:
        if row.result in (AGREES_NEITHER, AGREES_NONE, MISSING, NOT_COMPARED):
            against = " and ".join(view for view in (row.view, row.also) if view)
            lines.append(f"  {row.arc} {row.edge}: {row.cause} (against the {against} view)"
                         if row.view else f"  {row.arc} {row.edge}: {row.cause}")
    return "\n".join(lines)
