# ----------------------------------------------------------------------------
# findings.py: likely causes of library and transistor gaps
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from numbers import Real

from .effort import Headline

EDGES = ("rise", "fall")

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

AGREE_GAP          = 0.05    # |dg|, |dp| in project tau
EXCHANGE_RATIO     = 3       # straight over crossed distance
EXCHANGE_GAP       = 0.1     # straight distance in project tau
UNIFORM_GAP        = 0.05    # |dg|, |dp| in each side's own tau
SLOPE_AGREE        = 0.05    # |slope ratio - 1|
CIN_DIFFER         = 0.05    # |C_in ratio - 1|
P_AGREE            = 0.1     # |dp| in project tau
P_DIFFER           = 0.1     # |dp| in project tau
SLOW_MEDIAN        = 0.05    # median relative error at slow inputs
SLOW_TRANSITION_NS = 0.28    # slow inputs start here

# Every comparison carries this margin, so that a value printed as exactly a limit
# (a slope ratio of 1.05 is 1.0500000000000000444 in binary) falls on the side of
# the limit that the rule names.
MARGIN = 1e-9

PS_PER_FF = 1e-3             # s/F to ps/fF

CAUSES = {
    1: "1 rise and fall exchanged",
    2: "2 uniform speed difference",
    3: "3 input capacitance",
    4: "4 drive strength",
    5: "5 output parasitics",
    6: "6 transition handling",
    7: "7 unexplained",
}

ACTIONS = {
    1: "Check the timing sense and the cell_rise and cell_fall tables of this arc, "
       "because the library's rise matches the drawn fall and its fall the drawn rise",
    2: "Check the library's corner against the project's, because every gap vanishes "
       "once each side is measured in its own tau",
    3: "Compare the pin capacitance in the library with the drawn gate area, because "
       "the drive agrees but the load on the input does not",
    4: "Compare the drawn output-stage widths with the kit's netlist, because the "
       "delay per load differs while p agrees",
    5: "Compare with the kit's extracted layout netlist, because the library was "
       "characterised with layout parasitics that a plain netlist lacks",
    6: "Compare the tables point by point at input transitions of "
       f"{SLOW_TRANSITION_NS} ns and up, because the headline fits agree there "
       "but slow inputs do not",
    7: "Inspect the arc's tables and netlist by hand, because no rule explains the gap",
}

NO_SLOW_POINT_ACTION = (
    f"Add library index points at input transitions of {SLOW_TRANSITION_NS} ns or "
    "more, because the arc cannot be shown to agree without them")

MISSING = "missing from the library"
MISSING_ACTION = "Add the arc to the library, or check the names used to match it"
NOT_COMPARED = "not compared"
NOT_COMPARED_ACTION = "Extend the arc's load index to the pin's FO12, or check its pin capacitance"


class FindingsError(Exception):
    pass


def within(value, limit):
    return value <= limit + MARGIN


def exceeds(value, limit):
    return value > limit + MARGIN


def below(value, limit):
    return value < limit - MARGIN


# ----------------------------------------------------------------------------
# Inputs and findings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Side:
    fit: Headline                   # project tau
    own_tau_fit: Headline | None    # the side's own tau, None without an inverter
    cin: float                      # F


@dataclass(frozen=True)
class Finding:
    arc: str
    edge: str
    own: Headline | None = None
    library: Headline | None = None
    dg: float | None = None
    dp: float | None = None
    dg_own_tau: float | None = None
    dp_own_tau: float | None = None
    slope_own: float | None = None          # ps/fF
    slope_library: float | None = None      # ps/fF
    slope_ratio: float | None = None
    cin_ratio: float | None = None
    slow_median: float | None = None
    fanouts: tuple | None = None            # fit fan-outs of both sides
    agree: bool = False
    rule: int | None = None
    cause: str | None = None
    action: str | None = None


def distance(first, second):
    return max(abs(first.g - second.g), abs(first.p - second.p))


def finite_fit(fit):
    return isinstance(fit, Headline) and all(math.isfinite(v) for v in (fit.g, fit.p, fit.q))


def positive(value):
    return isinstance(value, Real) and math.isfinite(value) and value > 0


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def check(arc, sides, tau):
    if not positive(tau):
        raise FindingsError(f"{arc}: project tau must be positive, got {tau}")

    if set(sides) != set(EDGES):
        raise FindingsError(f"{arc}: edges are {sorted(sides)}, expected {list(EDGES)}")
    for edge in EDGES:
        parts = sides[edge]
        if set(parts) != {"own", "library", "slow_median"}:
            raise FindingsError(f"{arc} {edge}: inputs are {sorted(parts)}, "
                                "expected own, library and slow_median")
        for name in ("own", "library"):
            if not isinstance(parts[name], Side):
                raise FindingsError(f"{arc} {edge}: {name} is {parts[name]!r}, not a Side")

    own = {edge: sides[edge]["own"] for edge in EDGES}
    library = {edge: sides[edge]["library"] for edge in EDGES}
    for edge in EDGES:
        for name, side in (("own", own[edge]), ("library", library[edge])):
            if not finite_fit(side.fit):
                raise FindingsError(f"{arc} {edge}: {name} fit {side.fit} is not finite")
            if side.fit.g <= 0:
                raise FindingsError(f"{arc} {edge}: {name} g is {side.fit.g}, "
                                    "no positive slope")
            if not positive(side.cin):
                raise FindingsError(f"{arc} {edge}: {name} C_in must be positive, "
                                    f"got {side.cin}")
            if side.own_tau_fit is not None and not finite_fit(side.own_tau_fit):
                raise FindingsError(f"{arc} {edge}: {name} own-tau fit "
                                    f"{side.own_tau_fit} is not finite")

        # The project tau is the transistors' own tau, so their two fits must be one.
        if own[edge].own_tau_fit != own[edge].fit:
            raise FindingsError(f"{arc} {edge}: own-tau fit of the transistors "
                                f"{own[edge].own_tau_fit} is not their fit {own[edge].fit}")

        median = sides[edge]["slow_median"]
        if median is not None and not (isinstance(median, Real)
                                       and math.isfinite(median)):
            raise FindingsError(f"{arc} {edge}: slow median {median} is not a number")


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def exchanged(own, library):
    straight = max(distance(library["rise"].fit, own["rise"].fit),
                   distance(library["fall"].fit, own["fall"].fit))
    crossed = max(distance(library["rise"].fit, own["fall"].fit),
                  distance(library["fall"].fit, own["rise"].fit))
    return within(crossed * EXCHANGE_RATIO, straight) and exceeds(straight, EXCHANGE_GAP)


def first_rule(finding, is_exchanged):
    gap_g, gap_p = abs(finding.dg), abs(finding.dp)
    slopes_agree = within(abs(finding.slope_ratio - 1), SLOPE_AGREE)
    fits_agree = within(gap_g, AGREE_GAP) and within(gap_p, AGREE_GAP)

    if is_exchanged:
        return 1

    if (finding.dg_own_tau is not None and not fits_agree
            and below(abs(finding.dg_own_tau), UNIFORM_GAP)
            and below(abs(finding.dp_own_tau), UNIFORM_GAP)):
        return 2

    if slopes_agree and exceeds(abs(finding.cin_ratio - 1), CIN_DIFFER):
        return 3

    if not slopes_agree and within(gap_p, P_AGREE):
        return 4

    if exceeds(gap_p, P_DIFFER) and slopes_agree:
        return 5

    if fits_agree:
        return 6

    return 7


# ----------------------------------------------------------------------------
# Findings of one arc
# ----------------------------------------------------------------------------

def arc_findings(arc, sides, tau, fanouts=None):
    """One finding per output edge.

    sides maps each edge to its own and library Side and its slow_median, tau is the
    project's tau in seconds and fanouts the fit fan-outs both sides were fitted on.
    """
    check(arc, sides, tau)
    if fanouts is not None:
        if not fanouts or not all(positive(h) for h in fanouts):
            raise FindingsError(f"{arc}: fit fan-outs {fanouts} are not positive numbers")
        fanouts = tuple(float(h) for h in fanouts)
    own = {edge: sides[edge]["own"] for edge in EDGES}
    library = {edge: sides[edge]["library"] for edge in EDGES}
    is_exchanged = exchanged(own, library)

    result = []
    for edge in EDGES:
        mine, theirs = own[edge], library[edge]
        slope_own = tau * mine.fit.g / mine.cin * PS_PER_FF
        slope_library = tau * theirs.fit.g / theirs.cin * PS_PER_FF

        if theirs.own_tau_fit is None:
            dg_own_tau = dp_own_tau = None
        else:
            dg_own_tau = theirs.own_tau_fit.g - mine.own_tau_fit.g
            dp_own_tau = theirs.own_tau_fit.p - mine.own_tau_fit.p

        # The median is signed or not, as the caller computes it, so its size is used.
        median = sides[edge]["slow_median"]
        finding = Finding(
            arc=arc, edge=edge, own=mine.fit, library=theirs.fit,
            dg=theirs.fit.g - mine.fit.g, dp=theirs.fit.p - mine.fit.p,
            dg_own_tau=dg_own_tau, dp_own_tau=dp_own_tau,
            slope_own=slope_own, slope_library=slope_library,
            slope_ratio=slope_library / slope_own, cin_ratio=theirs.cin / mine.cin,
            slow_median=median, fanouts=fanouts)

        agree = (within(abs(finding.dg), AGREE_GAP) and within(abs(finding.dp), AGREE_GAP)
                 and median is not None and within(abs(median), SLOW_MEDIAN))
        if agree:
            result.append(replace(finding, agree=True))
            continue

        rule = first_rule(finding, is_exchanged)
        action = NO_SLOW_POINT_ACTION if rule == 6 and median is None else ACTIONS[rule]
        result.append(replace(finding, rule=rule, cause=CAUSES[rule], action=action))
    return result


def missing_arc(arc, reason):
    """Rows of an arc whose cell or timing group the library does not hold."""
    action = f"{MISSING_ACTION}, because {reason}" if reason else MISSING_ACTION
    return [Finding(arc=arc, edge=edge, cause=MISSING, action=action) for edge in EDGES]


def not_compared(arc, reason):
    """Rows of an arc whose tables hold too few fit fan-outs for a headline fit."""
    if not reason:
        raise FindingsError(f"{arc}: an arc not compared needs its reason")
    return [Finding(arc=arc, edge=edge, cause=NOT_COMPARED,
                    action=f"{NOT_COMPARED_ACTION}, because {reason}") for edge in EDGES]


# ----------------------------------------------------------------------------
# Markdown table
# ----------------------------------------------------------------------------

COLUMNS = ("arc", "edge", "fit h", "own g, p, q", "library g, p, q", "dg", "dp",
           "dg own tau", "dp own tau", "slopes own, library (ps/fF)", "slope ratio",
           "C_in ratio", "slow median (%)", "cause", "action")


def number(value, form):
    return "" if value is None else format(value, form)


def terms(fit):
    return "" if fit is None else f"{fit.g:.3f}, {fit.p:.3f}, {fit.q:.3f}"


def span(fanouts):
    if not fanouts:
        return ""
    return f"{fanouts[0]:g} to {fanouts[-1]:g}" if len(fanouts) > 1 else f"{fanouts[0]:g}"


def cells(finding):
    if finding.cause in (MISSING, NOT_COMPARED):
        own_tau = ("", "")
        slow = ""
    else:
        if finding.dg_own_tau is None:
            own_tau = ("no library inverter", "no library inverter")
        else:
            own_tau = (f"{finding.dg_own_tau:+.3f}", f"{finding.dp_own_tau:+.3f}")
        slow = ("no slow point" if finding.slow_median is None
                else f"{finding.slow_median * 100:.1f}")

    slopes = ("" if finding.slope_own is None
              else f"{finding.slope_own:.3f}, {finding.slope_library:.3f}")
    return (finding.arc, finding.edge, span(finding.fanouts), terms(finding.own),
            terms(finding.library),
            number(finding.dg, "+.3f"), number(finding.dp, "+.3f"), *own_tau, slopes,
            number(finding.slope_ratio, ".3f"), number(finding.cin_ratio, ".3f"), slow,
            finding.cause or "", finding.action or "")


def table(rows):
    """Markdown table of the findings of every arc, in the order given."""
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for finding in rows:
        lines.append("| " + " | ".join(cells(finding)) + " |")
    return "\n".join(lines) + "\n"
