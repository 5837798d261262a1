# ----------------------------------------------------------------------------
# test_findings.py: agreement and cause rules of the findings
# ----------------------------------------------------------------------------

import math

import pytest

from twigs.effort import Headline
from twigs.findings import (CAUSES, COLUMNS, EDGES, MISSING, NO_SLOW_POINT_ACTION,
                            NOT_COMPARED, Decomposition, FindingsError, Side, arc_findings,
                            missing_arc, not_compared, table)

PS = 1e-12
FF = 1e-15
TAU = 3.2 * PS
CIN = 2.0 * FF
ARC = "nand2_1 A"

OWN = {"rise": Headline(1.2, 1.5, 0.3), "fall": Headline(0.8, 1.1, 0.2)}
GOOD = {"rise": 0.01, "fall": 0.01}
SAME = object()


def shifted(fit, dg=0.0, dp=0.0, scale=1.0):
    """Fit moved by dg and dp, with g scaled first."""
    return Headline(fit.g * scale + dg, fit.p + dp, fit.q)


def run_sides(rise=None, fall=None, *, cin_ratio=1.0, own_tau=SAME, slow=GOOD, own=OWN):
    """Inputs of arc_findings for a library fitted as rise and fall against the own fits."""
    library = {"rise": rise or own["rise"], "fall": fall or own["fall"]}
    if own_tau is SAME:
        own_tau = library
    return {edge: {"own": Side(own[edge], own[edge], CIN),
                   "library": Side(library[edge], None if own_tau is None else own_tau[edge],
                                   CIN * cin_ratio),
                   "slow_median": slow[edge]} for edge in EDGES}


def run(*fits, parts=None, **changes):
    """Findings by edge of a library fitted as rise and fall against the own fits;
    parts are the decomposition of each edge, given where an edge does not agree."""
    decompose = None if parts is None else (lambda: parts)
    return {finding.edge: finding
            for finding in arc_findings(ARC, run_sides(*fits, **changes), TAU,
                                        decompose=decompose)}


def parts(k=1.0, shift=0.0, delta_c=(0.0, 0.0), worst=0.0, note=""):
    found = Decomposition(k=k, shift=shift, delta_c=delta_c, worst_gap=worst, reruns=3,
                          note=note)
    return {edge: found for edge in EDGES}


def rule(**changes):
    return run(**changes)["rise"].rule


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_equal_fits_agree_without_cause():
    for finding in run().values():
        assert finding.agree
        assert finding.rule is None and finding.cause is None and finding.action is None


@pytest.mark.parametrize("dg, dp, agree", [
    (0.05, 0.0, True), (0.0501, 0.0, False), (-0.05, 0.0, True), (-0.0501, 0.0, False),
    (0.0, 0.05, True), (0.0, 0.0501, False), (0.0, -0.05, True), (0.0, -0.0501, False),
])
def test_agreement_gap(dg, dp, agree):
    result = run(rise=shifted(OWN["rise"], dg=dg, dp=dp))
    assert result["rise"].agree is agree
    assert result["fall"].agree


@pytest.mark.parametrize("median, agree", [
    (0.05, True), (0.0501, False), (-0.05, True), (-0.0501, False),
])
def test_agreement_slow_median(median, agree):
    result = run(slow={"rise": median, "fall": 0.0})
    assert result["rise"].agree is agree
    assert result["fall"].agree


def test_case_s2_equal_fits_wrong_at_slow_inputs():
    finding = run(slow={"rise": 0.20, "fall": 0.20})["rise"]
    assert not finding.agree
    assert finding.rule == 6
    assert finding.cause == CAUSES[6] == "6 transition handling"
    assert finding.action


def test_no_slow_point_does_not_agree():
    result = run(slow={"rise": None, "fall": 0.0})
    assert not result["rise"].agree and result["rise"].rule == 6
    assert result["rise"].action == NO_SLOW_POINT_ACTION
    assert result["fall"].agree
    assert "no slow point" in table(result.values())


# ----------------------------------------------------------------------------
# Rule 1: rise and fall exchanged
# ----------------------------------------------------------------------------

def test_exchanged_pair():
    result = run(rise=OWN["fall"], fall=OWN["rise"])
    assert [result[edge].rule for edge in EDGES] == [1, 1]
    assert result["rise"].cause == CAUSES[1] == "1 rise and fall exchanged"


def test_exchanged_pair_in_both_orders():
    # own and library swapped, with fits that are not an exact swap of each other
    library = {"rise": shifted(OWN["fall"], dg=0.02), "fall": shifted(OWN["rise"], dp=-0.03)}
    forward = run(rise=library["rise"], fall=library["fall"])
    backward = run(rise=OWN["rise"], fall=OWN["fall"], own=library)
    for result in (forward, backward):
        assert [result[edge].rule for edge in EDGES] == [1, 1]


@pytest.mark.parametrize("edge, sign", [("rise", 1), ("fall", -1)])
@pytest.mark.parametrize("crossed, expected", [(0.4 / 3, True), (0.1334, False)])
def test_exchange_ratio(edge, sign, crossed, expected):
    # straight distance 0.4 in both pairs, crossed distance carried by one edge
    library = {"rise": OWN["fall"], "fall": OWN["rise"]}
    library[edge] = shifted(library[edge], dp=sign * crossed)
    result = run(**library)
    assert (result[edge].rules == (1,)) is expected
    assert 1 not in result[edge].rules or expected


@pytest.mark.parametrize("edge", EDGES)
def test_exchange_takes_the_larger_straight_distance(edge):
    # one edge moved 0.12 towards its straight partner: straight 0.28 and 0.4, crossed 0.12
    library = {"rise": OWN["fall"], "fall": OWN["rise"]}
    step = 0.12 if edge == "rise" else -0.12
    library[edge] = shifted(library[edge], dg=step, dp=step)
    result = run(**library)
    assert result["rise"].rule == result["fall"].rule == 1


@pytest.mark.parametrize("term", ["g", "p"])
@pytest.mark.parametrize("gap, expected", [(0.1, False), (0.1001, True)])
def test_exchange_gap(term, gap, expected):
    own = {"rise": Headline(1.0, 1.0, 0.3),
           "fall": Headline(1.0 - gap, 1.0, 0.2) if term == "g"
           else Headline(1.0, 1.0 - gap, 0.2)}
    result = run(rise=own["fall"], fall=own["rise"], own=own)
    assert (result["rise"].rule == 1) is expected
    assert (result["fall"].rule == 1) is expected


# ----------------------------------------------------------------------------
# Rule 2: uniform speed difference
# ----------------------------------------------------------------------------

def slower(scale, dg_own_tau=0.0, dp_own_tau=0.0):
    """Library slower by scale in project tau, with the given gaps in its own tau."""
    library = {edge: Headline(OWN[edge].g * scale, OWN[edge].p * scale, OWN[edge].q)
               for edge in EDGES}
    own_tau = {edge: shifted(OWN[edge], dg=dg_own_tau, dp=dp_own_tau) for edge in EDGES}
    return dict(library, own_tau=own_tau)


def test_uniform_speed_difference():
    result = run(**slower(1.2))
    assert [result[edge].rule for edge in EDGES] == [2, 2]
    assert result["rise"].dg_own_tau == pytest.approx(0.0, abs=1e-12)
    assert result["rise"].dg == pytest.approx(0.24)


@pytest.mark.parametrize("dg_own_tau, dp_own_tau, expected", [
    (0.0499, 0.0, True), (0.05, 0.0, False), (-0.0499, 0.0, True), (-0.05, 0.0, False),
    (0.0, 0.0499, True), (0.0, 0.05, False), (0.0, -0.0499, True), (0.0, -0.05, False),
])
def test_uniform_gap(dg_own_tau, dp_own_tau, expected):
    rules = run(**slower(1.2, dg_own_tau, dp_own_tau))["rise"].rules
    assert (rules == (2,)) is expected
    assert 2 not in rules or expected


@pytest.mark.parametrize("dg, expected", [(0.05, 6), (0.0501, 2)])
def test_uniform_needs_a_gap_in_project_tau(dg, expected):
    # own-tau gaps vanish in both cases, so rule 2 only needs the project-tau gap
    own_tau = {edge: OWN[edge] for edge in EDGES}
    result = run(rise=shifted(OWN["rise"], dg=dg), own_tau=own_tau,
                 slow={"rise": 0.2, "fall": 0.0})
    assert result["rise"].rule == expected


def test_no_library_inverter():
    result = run(**dict(slower(1.2), own_tau=None))
    assert 2 not in result["rise"].rules
    assert result["rise"].dg_own_tau is None
    assert "no library inverter" in table(result.values())


# ----------------------------------------------------------------------------
# Rules 3 to 5: input capacitance, drive strength, output parasitics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cin_ratio, expected", [
    (1 + 0.05 / 1.2, (7,)), (1 + 0.0501 / 1.2, (3,)),
    (1 - 0.05 / 1.2, (7,)), (1 - 0.0501 / 1.2, (3,)),
])
def test_input_capacitance_effect_on_g(cin_ratio, expected):
    """Case V4: rule 3 fires where |ratio - 1| x g passes 0.05; g is 1.2 here."""
    # slopes equal, g scaled with C_in so that the fits disagree
    found = run(rise=shifted(OWN["rise"], dp=0.2, scale=cin_ratio), cin_ratio=cin_ratio,
                parts=parts())["rise"]
    assert found.rules == expected


@pytest.mark.parametrize("k, expected", [(1.05, (7,)), (1.0501, (4,)), (0.95, (7,)),
                                         (0.9499, (4,))])
def test_drive_strength_at_five_percent(k, expected):
    found = run(rise=shifted(OWN["rise"], scale=k), parts=parts(k=k, shift=0.02))["rise"]
    assert found.rules == expected


@pytest.mark.parametrize("edge, stage", [("rise", "pull-up"), ("fall", "pull-down")])
def test_drive_strength_names_the_stage_and_shift(edge, stage):
    fits = {edge: shifted(OWN[edge], scale=1.2)}
    found = run(**fits, parts=parts(k=1.2, shift=0.0583))[edge]
    assert found.rules == (4,)
    assert f"4 drive strength ({stage}, k 1.200, threshold shift +58 mV)" == found.cause
    assert stage in found.action and "+58 mV" in found.action


def test_drive_strength_without_a_matched_shift():
    found = run(rise=shifted(OWN["rise"], scale=1.2),
                parts=parts(k=1.2, shift=None, delta_c=None, worst=None,
                            note="rise slope still +3.0% from the library's"))["rise"]
    assert found.rules == (4,)
    assert "threshold shift absent (no match within 1 %)" in found.cause
    assert "absent: rise slope still" in table([found])


@pytest.mark.parametrize("worst, expected", [(0.05, (7,)), (0.0501, (5,))])
def test_output_parasitics_at_the_bound(worst, expected):
    """Case V3: rule 5 at 0.05 tau of the largest |dC| x S_lib over the fit fan-outs."""
    found = run(rise=shifted(OWN["rise"], dp=0.2),
                parts=parts(delta_c=(0.1e-15, 0.3e-15), worst=worst * TAU))["rise"]
    assert found.rules == expected
    if expected == (5,):
        assert found.cause == "5 output parasitics (dC +0.10 to +0.30 fF)"


def test_output_parasitics_need_a_decomposition():
    found = run(rise=shifted(OWN["rise"], dp=0.2))["rise"]
    assert found.decomposition is None and found.rules == (7,)


def test_every_matching_rule_in_order():
    found = run(rise=shifted(OWN["rise"], dp=0.2, scale=1.3), cin_ratio=1.1,
                slow={"rise": 0.2, "fall": 0.0},
                parts=parts(k=1.3 / 1.1, shift=0.05, delta_c=(1e-15, 1.2e-15),
                            worst=0.3 * TAU))["rise"]
    assert found.rules == (3, 4, 5, 6) and found.rule == 3
    assert found.cause.startswith("3 input capacitance; 4 drive strength")
    assert found.action.count(". ") >= 3


@pytest.mark.parametrize("first, second", [(0.02, 0.08), (0.08, 0.02)])
def test_worst_gap_decides_in_both_orders(first, second):
    part = {"rise": Decomposition(k=1.0, shift=0.0, delta_c=(0.0, 0.0), worst_gap=first * TAU),
            "fall": Decomposition(k=1.0, shift=0.0, delta_c=(0.0, 0.0), worst_gap=second * TAU)}
    found = run(rise=shifted(OWN["rise"], dp=0.2), fall=shifted(OWN["fall"], dp=0.2),
                parts=part)
    assert (5 in found["rise"].rules) == (first > 0.05)
    assert (5 in found["fall"].rules) == (second > 0.05)


@pytest.mark.parametrize("bad", [None, {"rise": "x"}, 1.0])
def test_garbled_decomposition_fails(bad):
    with pytest.raises((FindingsError, AttributeError)):
        run(rise=shifted(OWN["rise"], dp=0.2),
            parts=bad if isinstance(bad, dict) else {"rise": bad, "fall": bad})


def test_agreeing_arc_is_not_decomposed():
    called = []
    arc_findings(ARC, run_sides(), TAU, decompose=lambda: called.append(1) or parts())
    assert called == []


@pytest.mark.parametrize("crossed, decomposed", [(0.4 / 3, False), (0.1334, True)])
def test_exchanged_arc_is_not_decomposed(crossed, decomposed):
    """Straight distance 0.4, crossed distance at and just past a third of it."""
    called = []
    library = {"rise": OWN["fall"], "fall": shifted(OWN["rise"], dp=-crossed)}
    result = arc_findings(ARC, run_sides(**library), TAU,
                          decompose=lambda: called.append(1) or parts())
    assert bool(called) is decomposed
    for finding in result:
        assert (finding.rules == (1,)) is not decomposed
        assert (finding.decomposition is None) is not decomposed


@pytest.mark.parametrize("exchange, decomposed", [(True, False), (False, True)])
def test_exchange_given_decides_the_decomposition(exchange, decomposed):
    called = []
    arc_findings(ARC, run_sides(rise=OWN["fall"], fall=OWN["rise"]), TAU,
                 decompose=lambda: called.append(1) or parts(), exchange=exchange)
    assert bool(called) is decomposed


# ----------------------------------------------------------------------------
# Rules 6 and 7
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("median, expected", [(0.05, (7,)), (0.0501, (6,)), (-0.0501, (6,))])
def test_transition_handling_at_the_bound(median, expected):
    found = run(rise=shifted(OWN["rise"], dp=0.2), slow={"rise": median, "fall": 0.0},
                parts=parts())["rise"]
    assert found.rules == expected


def test_unexplained():
    finding = run(rise=shifted(OWN["rise"], dp=0.2), parts=parts())["rise"]
    assert finding.rule == 7 and finding.cause == CAUSES[7] == "7 unexplained"
    assert finding.rules == (7,)
    assert finding.action


# ----------------------------------------------------------------------------
# Ratios by hand
# ----------------------------------------------------------------------------

def row(text, arc, edge):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [arc, edge]:
            return cells
    raise AssertionError(f"no row for {arc} {edge}")


def test_ratios_by_hand():
    # own: 3.2 ps * 1.6 / 2.0 fF = 2.56 ps/fF; library: 3.2 ps * 1.8 / 2.3 fF = 2.5043 ps/fF
    own = {"rise": Headline(1.6, 1.5, 0.3), "fall": Headline(0.4, 1.1, 0.2)}
    library = {"rise": Headline(1.8, 1.5, 0.3), "fall": Headline(0.45, 1.1, 0.2)}
    finding = run(**library, own=own, cin_ratio=1.15)["rise"]
    assert finding.slope_own == pytest.approx(2.56)
    assert finding.slope_library == pytest.approx(2.504348, rel=1e-6)
    assert finding.slope_ratio == pytest.approx(0.978261, rel=1e-6)
    assert finding.cin_ratio == pytest.approx(1.15)

    cells = dict(zip(COLUMNS, row(table([finding]), ARC, "rise")))
    own_g = float(cells["own g, p, q"].split(",")[0])
    library_g = float(cells["library g, p, q"].split(",")[0])
    slopes = [float(value) for value in cells["slopes own, library (ps/fF)"].split(",")]
    assert slopes[0] == pytest.approx(3.2 * own_g / 2.0, abs=1e-3)
    assert slopes[1] == pytest.approx(3.2 * library_g / 2.3, abs=1e-3)
    assert float(cells["k"]) == pytest.approx(0.978, abs=1e-3)
    assert float(cells["C_in ratio"]) == pytest.approx(1.150, abs=1e-3)


# ----------------------------------------------------------------------------
# Table and missing arcs
# ----------------------------------------------------------------------------

def test_table_rows():
    rows = [*run(slow={"rise": 0.2, "fall": 0.0}).values(),
            *missing_arc("nor3_1 C", "no timing group related to pin C")]
    text = table(rows)
    lines = text.splitlines()
    assert len(lines) == 2 + len(rows)
    assert len({line.count("|") for line in lines}) == 1
    assert "6 transition handling" in row(text, ARC, "rise")
    assert "20.0" in row(text, ARC, "rise")


def test_missing_arc():
    rows = missing_arc("nor3_1 C", "no timing group related to pin C")
    assert [finding.edge for finding in rows] == list(EDGES)
    text = table(rows)
    for finding in rows:
        assert finding.cause == MISSING == "missing from the library"
        assert finding.own is None and finding.library is None and not finding.agree
        assert "pin C" in finding.action
        cells = dict(zip(COLUMNS, row(text, "nor3_1 C", finding.edge)))
        assert cells["own g, p, q"] == cells["library g, p, q"] == cells["fit h"] == ""
        assert MISSING in cells.values()


def test_not_compared_arc():
    reason = "3 of the fit fan-outs lie inside its load index"
    rows = not_compared("nand2_1 B", reason)
    assert [finding.edge for finding in rows] == list(EDGES)
    text = table(rows)
    for finding in rows:
        assert finding.cause == NOT_COMPARED and not finding.agree
        assert finding.own is None and finding.fanouts is None
        assert finding.action.endswith(f"because {reason}")
        cells = dict(zip(COLUMNS, row(text, "nand2_1 B", finding.edge)))
        assert cells["cause"] == NOT_COMPARED and cells["slow median (%)"] == ""
    with pytest.raises(FindingsError, match="needs its reason"):
        not_compared("nand2_1 B", "")


@pytest.mark.parametrize("fanouts, shown", [((1, 2, 4, 6, 8), "1 to 8"), (None, "")])
def test_fit_fan_outs_shown(fanouts, shown):
    sides = run_sides()
    rows = arc_findings(ARC, sides, TAU, fanouts=fanouts)
    assert rows[0].fanouts == (None if fanouts is None else tuple(float(h) for h in fanouts))
    assert dict(zip(COLUMNS, row(table(rows), ARC, "rise")))["fit h"] == shown


@pytest.mark.parametrize("fanouts", [(), (1, 2, float("nan")), (1, 0, 4), ("1", 2)])
def test_bad_fit_fan_outs(fanouts):
    with pytest.raises(FindingsError, match="fit fan-outs"):
        arc_findings(ARC, run_sides(), TAU, fanouts=fanouts)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def side(fits=OWN, cin=CIN, own_tau=SAME):
    return {edge: Side(fits[edge], fits[edge] if own_tau is SAME else own_tau, cin)
            for edge in EDGES}


def sides(own=None, library=None, slow=GOOD):
    own, library = own or side(), library or side()
    return {edge: {"own": own[edge], "library": library[edge], "slow_median": slow[edge]}
            for edge in EDGES}


def fails(arc_sides, tau=TAU):
    with pytest.raises(FindingsError, match=ARC):
        arc_findings(ARC, arc_sides, tau)


@pytest.mark.parametrize("term", ["g", "p", "q"])
@pytest.mark.parametrize("which", ["own", "library"])
def test_nan_fit_fails(term, which):
    values = {"g": 1.2, "p": 1.5, "q": 0.3, term: math.nan}
    fails(sides(**{which: side(dict(OWN, rise=Headline(**values)))}))


@pytest.mark.parametrize("edge", EDGES)
def test_missing_edge_fails(edge):
    arc_sides = sides()
    del arc_sides[edge]
    fails(arc_sides)


@pytest.mark.parametrize("part", ["own", "library", "slow_median"])
def test_missing_part_fails(part):
    arc_sides = sides()
    del arc_sides["fall"][part]
    fails(arc_sides)


def test_unknown_edge_fails():
    arc_sides = sides()
    arc_sides["rize"] = arc_sides["rise"]
    fails(arc_sides)


@pytest.mark.parametrize("cin", [0.0, -CIN, math.nan])
@pytest.mark.parametrize("which", ["own", "library"])
def test_bad_cin_fails(cin, which):
    fails(sides(**{which: side(cin=cin)}))


@pytest.mark.parametrize("tau", [0.0, -TAU, math.nan])
def test_bad_tau_fails(tau):
    fails(sides(), tau)


def test_garbled_inputs_fail():
    fails(sides(library=side(own_tau=Headline(math.nan, 1.0, 0.1))))
    fails(sides(slow={"rise": math.nan, "fall": 0.0}))
    fails(sides(own=side(own_tau=Headline(1.0, 1.0, 0.1))))
    fails(sides(library=side(dict(OWN, rise=Headline(0.0, 1.5, 0.3)))))
    arc_sides = sides()
    arc_sides["rise"]["library"] = OWN["rise"]
    fails(arc_sides)
