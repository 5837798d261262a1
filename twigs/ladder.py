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


def rung(by_view):
    """The ladder result of one arc-edge from its finding against each view."""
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
    exchanged = [name for name in views if by_view[name].rules == (1,)]
    if exchanged:
        finding = by_view[exchanged[0]]
        return Rung(first.arc, first.edge, result, exchanged[0], dict(by_view),
                    distances, (1,), f"{CAUSES[1]} (on the {exchanged[0]} view)",
                    finding.action)
    finding = by_view[view]
    return Rung(first.arc, first.edge, result, view, dict(by_view), distances,
                finding.rules, finding.cause, finding.action)


def ladder(comparisons):
    """Rungs of every arc-edge, in the order of the first view's findings."""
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
    return [rung({view: keyed[view][key] for view in views}) for key in order]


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
    return (row.arc, row.edge, row.result, row.view or "",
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
               "with none, its causes are taken against the nearer view, the one with the "
               "smaller straight distance in g and p with each side in its own tau, and the "
               "exchange of rise and fall is tried on every view. Each view's g, p and q are "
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
            lines.append(f"  {row.arc} {row.edge}: {row.cause} (against the {row.view} view)"
                         if row.view else f"  {row.arc} {row.edge}: {row.cause}")
    return "\n".join(lines)
