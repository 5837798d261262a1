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
CIN_EFFECT         = 0.05    # |C_in ratio - 1| x g, the change in g a pin capacitance makes
DRIVE_DIFFER       = 0.05    # |k - 1|, k the library's slope over the transistors'
PARASITIC_GAP      = 0.05    # largest |dC| x S_lib over the fit fan-outs, in project tau
SLOW_MEDIAN        = 0.05    # median relative error at slow inputs
SLOW_TRANSITION_NS = 0.28    # slow inputs start here

# Every comparison carries this margin, so that a value printed as exactly a limit
# (a slope ratio of 1.05 is 1.0500000000000000444 in binary) falls on the side of
# the limit that the rule names.
MARGIN = 1e-9

PS_PER_FF = 1e-3             # s/F to ps/fF

RAW_SLOW = "judged against the view as it is, as the threshold search found no match"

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
       "because the library's rise matches the transistors' fall and its fall their rise",
    2: "Check the library's corner against the project's, because every gap vanishes "
       "once each side is measured in its own tau",
    3: "Compare the pin capacitance in the library with the gate area of the netlist, "
       "because it alone moves g by more than 0.05",
    4: "Compare the {stage} of the netlist with the library's corner and models, because "
       "the delay per load differs; the library behaves as a threshold shift of {shift}",
    5: "Compare the output load of the netlist with the library's, because the rest of "
       "the gap behaves as {delta} at the output",
    6: "Compare the tables point by point at input transitions of "
       f"{SLOW_TRANSITION_NS} ns and up, where their median error exceeds 5 %",
    7: "Inspect the arc's tables and netlist by hand, because no rule explains the gap",
}
STAGE = {"rise": "pull-up", "fall": "pull-down"}
DEVICE = {"rise": "pfet", "fall": "nfet"}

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
class Decomposition:
    """The gap of one edge split into drive and output capacitance by reruns."""
    k: float                                # S_lib / S_own
    shift: float | None = None              # V, threshold magnitude of the edge's devices
    delta_c: tuple | None = None            # (least, largest) F over the fit fan-outs
    worst_gap: float | None = None          # s, largest |dC| x S_lib there
    reruns: int = 0
    note: str = ""                          # why shift and delta_c are absent
    points: tuple = ()                      # (h, load F, library s, rerun s, dC F) each
    slow_median: float | None = None        # rule 6 against the matched rerun, fraction
    slow_points: int = 0                    # points of that median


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
    decomposition: Decomposition | None = None
    agree: bool = False
    rule: int | None = None                 # the first of rules
    rules: tuple = ()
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


def slow_figure(finding):
    """The median error at slow inputs that rule 6 judges: against the view rerun at the
    matched shifts with dC added to the load where the decomposition found them, else
    against the view as it is."""
    found = finding.decomposition
    if found is not None and found.slow_median is not None:
        return found.slow_median
    return finding.slow_median


def matching_rules(finding, is_exchanged, tau):
    """Every rule that matches a finding that does not agree, in order."""
    gap_g, gap_p = abs(finding.dg), abs(finding.dp)
    fits_agree = within(gap_g, AGREE_GAP) and within(gap_p, AGREE_GAP)

    if is_exchanged:
        return (1,)

    if (finding.dg_own_tau is not None and not fits_agree
            and below(abs(finding.dg_own_tau), UNIFORM_GAP)
            and below(abs(finding.dp_own_tau), UNIFORM_GAP)):
        return (2,)

    rules = []
    if exceeds(abs(finding.cin_ratio - 1) * finding.own.g, CIN_EFFECT):
        rules.append(3)
    if exceeds(abs(finding.slope_ratio - 1), DRIVE_DIFFER):
        rules.append(4)
    found = finding.decomposition
    if found is not None and found.worst_gap is not None \
            and exceeds(found.worst_gap / tau, PARASITIC_GAP):
        rules.append(5)
    median = slow_figure(finding)
    if median is None or exceeds(abs(median), SLOW_MEDIAN):
        rules.append(6)
    return tuple(rules) or (7,)


def millivolts(shift):
    return "absent (no match within 1 %)" if shift is None else f"{shift * 1e3:+.0f} mV"


def femtofarads(delta_c):
    if delta_c is None:
        return "absent"
    low, high = (value * 1e15 for value in delta_c)
    return f"{low:+.2f} fF" if math.isclose(low, high, abs_tol=5e-3) else \
        f"{low:+.2f} to {high:+.2f} fF"


def cause_text(rule, finding):
    found = finding.decomposition
    if rule == 4:
        return (f"{CAUSES[4]} ({STAGE[finding.edge]}, k {finding.slope_ratio:.3f}, "
                f"threshold shift {millivolts(found.shift if found else None)})")
    if rule == 5:
        return f"{CAUSES[5]} (dC {femtofarads(found.delta_c)})"
    if rule == 6 and found is not None and found.slow_median is None:
        return f"{CAUSES[6]} ({RAW_SLOW})"
    return CAUSES[rule]


def action_text(rule, finding):
    found = finding.decomposition
    if rule == 4:
        return ACTIONS[4].format(stage=STAGE[finding.edge],
                                 shift=millivolts(found.shift if found else None))
    if rule == 5:
        return ACTIONS[5].format(delta=femtofarads(found.delta_c))
    if rule == 6 and finding.slow_median is None:
        return NO_SLOW_POINT_ACTION
    return ACTIONS[rule]


# ----------------------------------------------------------------------------
# Findings of one arc
# ----------------------------------------------------------------------------

def arc_findings(arc, sides, tau, fanouts=None, decompose=None, exchange=None):
    """One finding per output edge.

    sides maps each edge to its own and library Side and its slow_median, tau is the
    project's tau in seconds and fanouts the fit fan-outs both sides were fitted on.
    decompose() gives the Decomposition of each edge and is called only where an
    edge does not agree and rise and fall are not exchanged. exchange, where given,
    overrides rule 1's test on these sides (the ladder tries it on every view).
    """
    check(arc, sides, tau)
    if fanouts is not None:
        if not fanouts or not all(positive(h) for h in fanouts):
            raise FindingsError(f"{arc}: fit fan-outs {fanouts} are not positive numbers")
        fanouts = tuple(float(h) for h in fanouts)
    own = {edge: sides[edge]["own"] for edge in EDGES}
    library = {edge: sides[edge]["library"] for edge in EDGES}
    is_exchanged = exchanged(own, library) if exchange is None else bool(exchange)

    findings = {}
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
        findings[edge] = replace(finding, agree=agree)

    # decomposition of an arc with an edge that does not agree
    # An exchanged arc is not decomposed, because rule 1 stands alone and its threshold
    # search chases the other edge's slope. On nor3_1 that search shifted every PMOS
    # threshold by -1.55 V, where the falling output no longer settled.
    if (decompose is not None and not is_exchanged
            and not all(finding.agree for finding in findings.values())):
        parts = decompose()
        for edge in EDGES:
            part = parts.get(edge)
            if not isinstance(part, Decomposition):
                raise FindingsError(f"{arc} {edge}: decomposition {part!r} is not one")
            findings[edge] = replace(findings[edge], decomposition=part)

    result = []
    for edge in EDGES:
        finding = findings[edge]
        if finding.agree:
            result.append(finding)
            continue
        rules = matching_rules(finding, is_exchanged, tau)
        result.append(replace(
            finding, rule=rules[0], rules=rules,
            cause="; ".join(cause_text(rule, finding) for rule in rules),
            action=". ".join(action_text(rule, finding) for rule in rules)))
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
           "dg own tau", "dp own tau", "slopes own, library (ps/fF)", "k",
           "threshold shift (mV)", "dC (fF)", "C_in ratio", "slow median (%)", "cause",
           "action")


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
    found = finding.decomposition
    if found is None:
        shift = delta = ""
    elif found.note:
        shift = delta = f"absent: {found.note}"
    else:
        shift = "" if found.shift is None else f"{found.shift * 1e3:+.1f}"
        delta = femtofarads(found.delta_c)[:-3] if found.delta_c else "absent"
    return (finding.arc, finding.edge, span(finding.fanouts), terms(finding.own),
            terms(finding.library),
            number(finding.dg, "+.3f"), number(finding.dp, "+.3f"), *own_tau, slopes,
            number(finding.slope_ratio, ".3f"), shift, delta,
            number(finding.cin_ratio, ".3f"), slow, finding.cause or "", finding.action or "")


def table(rows):
    """Markdown table of the findings of every arc, in the order given."""
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for finding in rows:
        lines.append("| " + " | ".join(cells(finding)) + " |")
    return "\n".join(lines) + "\n"
