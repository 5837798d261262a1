# ----------------------------------------------------------------------------
# test_ladder.py: findings placed on the drawn and layout views
# ----------------------------------------------------------------------------

import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from twigs import decks, findings, flow, ladder
from twigs.cells import get_cell
from twigs.decks import DeckError
from twigs.effort import Headline
from twigs.findings import Decomposition, Finding, FindingsError
from twigs.kit import DEFAULT_KIT, KitError, load_kit

from copies import cache_copy

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ARC = "sky130_fd_sc_hd__inv_1 A"


def finding(agree=False, g=1.2, p=1.5, dg=0.0, dp=0.0, own_tau=(0.0, 0.0), rules=(7,),
            edge="rise", delta_c=None):
    own = Headline(g, p, 0.1)
    library = Headline(g + dg, p + dp, 0.1)
    return Finding(arc=ARC, edge=edge, own=own, library=library, dg=dg, dp=dp,
                   dg_own_tau=None if own_tau is None else own_tau[0],
                   dp_own_tau=None if own_tau is None else own_tau[1],
                   slope_own=5.0, slope_library=5.0, slope_ratio=1.0, cin_ratio=1.0,
                   slow_median=0.01, agree=agree,
                   decomposition=(None if delta_c is None
                                  else Decomposition(k=1.0, shift=0.0, delta_c=delta_c,
                                                     worst_gap=0.0)),
                   rules=() if agree else rules, rule=None if agree else rules[0],
                   cause=None if agree else findings.CAUSES[rules[0]],
                   action=None if agree else "act")


# ----------------------------------------------------------------------------
# Rungs
# ----------------------------------------------------------------------------

def test_agrees_with_its_own_layout():
    row = ladder.rung({"drawn": finding(dp=0.3, delta_c=(1.0e-15, 1.2e-15)),
                       "layout": finding(agree=True)})
    assert row.result == ladder.AGREES_LAYOUT and row.view == "layout" and not row.rules
    assert "+1.00 to +1.20 fF" in row.action


def test_agrees_with_the_drawn_view_only():
    row = ladder.rung({"drawn": finding(agree=True), "layout": finding(dp=-0.3)})
    assert row.result == ladder.AGREES_DRAWN and row.action == ladder.DRAWN_ONLY_ACTION


def test_one_view_compared():
    assert ladder.rung({"drawn": finding(agree=True)}).result == "agrees with the drawn view"
    row = ladder.rung({"drawn": finding(dp=0.3, rules=(5,))})
    assert row.result == ladder.AGREES_NONE and row.rules == (5,)


@pytest.mark.parametrize("drawn, layout, nearer", [(0.30, 0.10, "layout"), (0.10, 0.30, "drawn"),
                                                   (0.20, 0.20, "layout")])
def test_causes_taken_against_the_nearer_view(drawn, layout, nearer):
    row = ladder.rung({"drawn": finding(dp=drawn, own_tau=(0.0, drawn), rules=(4,)),
                       "layout": finding(dp=layout, own_tau=(0.0, layout), rules=(5,))})
    assert row.result == ladder.AGREES_NEITHER and row.view == nearer
    assert row.rules == ((4,) if nearer == "drawn" else (5,))
    assert row.distances == {"drawn": pytest.approx(drawn), "layout": pytest.approx(layout)}


def test_distance_in_each_side_own_tau():
    """The library 0.3 away in the project tau but 0.02 in its own tau is nearer."""
    row = ladder.rung({"drawn": finding(dp=0.3, own_tau=(0.0, 0.02), rules=(2,)),
                       "layout": finding(dp=0.1, own_tau=(0.0, 0.1), rules=(5,))})
    assert row.view == "drawn" and row.rules == (2,)


@pytest.mark.parametrize("where", ["drawn", "layout"])
def test_exchange_tried_on_every_view(where):
    """Case V2: rise and fall exchanged shows on one view only; rule 1 stands alone."""
    by_view = {"drawn": finding(dp=0.1, rules=(4,)), "layout": finding(dp=0.5, rules=(5,))}
    by_view[where] = replace(by_view[where], rules=(1,), rule=1)
    row = ladder.rung(by_view)
    assert row.rules == (1,) and row.view == where
    assert row.cause == f"{findings.CAUSES[1]} (on the {where} view)"


# ----------------------------------------------------------------------------
# Choice of view once the drive is matched
# ----------------------------------------------------------------------------

TAUS = {"drawn": 10e-12, "layout": 12e-12}


def decomposed(left, view, edge="rise", note="", **changes):
    """A finding whose decomposition leaves left (own tau) as |dC| x S_lib, or whose
    search found no match where left is None."""
    gap = None if left is None else left * TAUS[view]
    base = finding(edge=edge, **changes)
    return replace(base, decomposition=Decomposition(
        k=1.1, shift=None if left is None else 0.02,
        delta_c=None if left is None else (0.1e-15, 0.2e-15), worst_gap=gap,
        note=note or ("" if left is not None else "rise slope still +3.0% from the "
                                                     "library's after 8 reruns")))


@pytest.mark.parametrize("drawn, layout, taken", [(0.30, 0.10, "layout"),
                                                  (0.10, 0.30, "drawn")])
def test_view_that_leaves_less_is_taken(drawn, layout, taken):
    """The view with the smaller output capacitance left is taken, even where the
    straight distance in g and p points at the other view."""
    by_view = {"drawn": decomposed(drawn, "drawn", dp=layout, own_tau=(0.0, layout),
                                   rules=(4,)),
               "layout": decomposed(layout, "layout", dp=drawn, own_tau=(0.0, drawn),
                                    rules=(5,))}
    row = ladder.rung(by_view, {"drawn": drawn, "layout": layout})
    assert row.view == taken and row.also is None and not row.note
    assert row.rules == ((4,) if taken == "drawn" else (5,))
    assert ladder.rung(by_view).view != taken      # the straight distance disagrees


@pytest.mark.parametrize("apart, both", [(ladder.VIEW_GAP - 0.001, True),
                                         (ladder.VIEW_GAP + 0.001, False)])
@pytest.mark.parametrize("smaller", ["drawn", "layout"])
def test_views_within_the_gap_give_both(apart, both, smaller):
    other = "layout" if smaller == "drawn" else "drawn"
    left = {smaller: 0.20, other: 0.20 + apart}
    by_view = {"drawn": decomposed(left["drawn"], "drawn", dp=0.2, rules=(4,)),
               "layout": decomposed(left["layout"], "layout", dp=0.2, rules=(5,))}
    row = ladder.rung(by_view, left)
    assert row.view == smaller
    if both:
        assert row.also == other and row.rules == (4, 5)
        assert row.cause == (f"on the {smaller} view: {by_view[smaller].cause}; "
                             f"on the {other} view: {by_view[other].cause}")
    else:
        assert row.also is None and row.rules == by_view[smaller].rules


@pytest.mark.parametrize("failed", ["drawn", "layout"])
def test_view_whose_search_failed_is_passed_over(failed):
    kept = "layout" if failed == "drawn" else "drawn"
    left = {failed: None, kept: 0.9}
    by_view = {view: decomposed(left[view], view, dp=0.2, rules=(4,)) for view in TAUS}
    row = ladder.rung(by_view, left)
    assert row.view == kept and row.also is None
    assert row.note == f"the threshold search found no match on the {failed} view"


def test_no_search_matched_takes_the_nearer_view():
    by_view = {"drawn": decomposed(None, "drawn", dp=0.3, own_tau=(0.0, 0.3)),
               "layout": decomposed(None, "layout", dp=0.1, own_tau=(0.0, 0.1))}
    row = ladder.rung(by_view, {"drawn": None, "layout": None})
    assert row.view == "layout"
    assert row.note == ("the threshold search found no match on any view; causes taken "
                        "against the nearer view in g and p")


@pytest.mark.parametrize("where", ["drawn", "layout"])
def test_uniform_speed_tried_on_every_view(where):
    """Case X2: a uniformly slower library gives rule 2 on one view only."""
    by_view = {view: decomposed(0.1, view, dp=0.2, rules=(4,)) for view in TAUS}
    by_view[where] = replace(by_view[where], rules=(2,), rule=2)
    row = ladder.rung(by_view, {"drawn": 0.1, "layout": 0.5})
    assert row.rules == (2,) and row.view == where
    assert row.cause == f"{findings.CAUSES[2]} (on the {where} view)"


def test_left_over_is_the_larger_edge_in_own_tau():
    rise = decomposed(0.30, "layout", edge="rise")
    fall = decomposed(0.10, "layout", edge="fall")
    assert ladder.left_over([rise, fall], TAUS["layout"]) == pytest.approx(0.30)
    assert ladder.left_over([fall, rise], TAUS["layout"]) == pytest.approx(0.30)
    assert ladder.left_over([finding(agree=True), fall], TAUS["layout"]) == \
        pytest.approx(0.10)
    assert ladder.left_over([rise, decomposed(None, "layout", edge="fall")],
                            TAUS["layout"]) is None
    assert ladder.left_over([finding(dp=0.3)], TAUS["layout"]) is None


@pytest.mark.parametrize("tau", [0.0, -1e-12, None, 10])
def test_left_over_needs_a_tau(tau):
    with pytest.raises(FindingsError, match="is not a positive time"):
        ladder.left_over([decomposed(0.1, "drawn")], tau)


def test_ladder_takes_the_arc_over_both_edges():
    from types import SimpleNamespace
    rows = {"drawn": [decomposed(0.05, "drawn", edge="rise", rules=(4,)),
                      decomposed(0.40, "drawn", edge="fall", rules=(4,))],
            "layout": [decomposed(0.20, "layout", edge="rise", rules=(5,)),
                       decomposed(0.20, "layout", edge="fall", rules=(5,))]}
    comparisons = {view: SimpleNamespace(findings=items) for view, items in rows.items()}
    found = ladder.ladder(comparisons, TAUS)
    assert [row.view for row in found] == ["layout", "layout"]
    assert found[0].left == {"drawn": pytest.approx(0.40), "layout": pytest.approx(0.20)}
    with pytest.raises(FindingsError, match="no tau of the layout view"):
        ladder.ladder(comparisons, {"drawn": 10e-12})


def test_missing_arc_on_the_ladder():
    rows = findings.missing_arc(ARC, "no timing group")
    row = ladder.rung({"drawn": rows[0], "layout": rows[0]})
    assert row.result == findings.MISSING and row.view is None


@pytest.mark.parametrize("by_view, message", [
    ({}, "are not among"), ({"nokit": finding()}, "are not among"),
    ({"drawn": finding(), "layout": replace(finding(), edge="fall")}, "cannot share a rung"),
])
def test_garbled_rung(by_view, message):
    with pytest.raises(FindingsError, match=message):
        ladder.rung(by_view)


def test_rung_without_fits_fails():
    empty = Finding(arc=ARC, edge="rise")
    with pytest.raises(FindingsError, match="no view has fits"):
        ladder.rung({"drawn": empty, "layout": empty})


# ----------------------------------------------------------------------------
# Threshold shifts in the decks
# ----------------------------------------------------------------------------

def shift_lines(kit, name, shifts, instances=("xdut1",)):
    cell = get_cell(kit, name)
    return decks.threshold_lines(kit, cell.netlist_path.read_text(), cell.kit_name,
                                 instances, shifts)


def test_pfet_shift_lines(kit):
    lines = shift_lines(kit, "inv_1", {"pfet": 0.06}, ("xdut1", "xdut2"))
    assert lines == [
        "let nominal_xdut1_xpullup = @m.xdut1.xpullup.msky130_fd_pr__pfet_01v8_hvt[delvto]",
        "alter @m.xdut1.xpullup.msky130_fd_pr__pfet_01v8_hvt[delvto] = "
        "nominal_xdut1_xpullup + (-0.06)",
        "let nominal_xdut2_xpullup = @m.xdut2.xpullup.msky130_fd_pr__pfet_01v8_hvt[delvto]",
        "alter @m.xdut2.xpullup.msky130_fd_pr__pfet_01v8_hvt[delvto] = "
        "nominal_xdut2_xpullup + (-0.06)"]


def test_nfet_shift_lines(kit):
    lines = shift_lines(kit, "nand2_1", {"nfet": 0.04, "pfet": 0.0})
    assert len(lines) == 4 and all("nfet_01v8[delvto]" in line for line in lines)
    assert lines[1].endswith("+ (0.04)")


@pytest.mark.parametrize("shifts, message", [
    ({"cap": 0.1}, "only nfet and pfet"), ({"nfet": float("nan")}, "not a number"),
    ({"pfet": True}, "not a number"), ({"pfet": "0.1"}, "not a number")])
def test_bad_shifts(kit, shifts, message):
    with pytest.raises(DeckError, match=message):
        shift_lines(kit, "inv_1", shifts)


def test_device_of_another_kind(kit):
    cell = get_cell(kit, "inv_1")
    text = cell.netlist_path.read_text().replace("sky130_fd_pr__nfet_01v8 ",
                                                 "sky130_fd_pr__nfet_01v8_lvt ")
    with pytest.raises(DeckError, match="neither the kit's nfet nor its pfet"):
        decks.threshold_lines(kit, text, cell.kit_name, ("xdut1",), {"pfet": 0.01})


def test_no_shift_no_lines(kit):
    assert shift_lines(kit, "inv_1", None) == [] and shift_lines(kit, "inv_1", {}) == []


@pytest.mark.parametrize("change, message", [
    ('parameter = "delvto"', 'parameter = "del vto"'),
    ('device    = "m.{instance}.m{model}"', 'device    = "m.{model}"'),
    ("sign      = { nfet = 1, pfet = -1 }", "sign      = { nfet = 1, pfet = 1.5 }"),
    ("sign      = { nfet = 1, pfet = -1 }", "sign      = { nfet = 1 }")])
def test_garbled_threshold_entry(tmp_path, change, message):
    text = DEFAULT_KIT.read_text()
    assert change in text
    path = tmp_path / DEFAULT_KIT.name
    path.write_text(text.replace(change, message))
    with pytest.raises(KitError, match=r"\[threshold\] needs"):
        load_kit(path)


def ngspice_delays(kit, corner, header, subset, tmp_path, shifts):
    cell = get_cell(kit, "inv_1")
    deck = decks.render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.01, [5e-15], subset,
                            tmp_path / "decks", shifts=shifts)
    folder = tmp_path / deck.path.stem
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck.text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, check=False)
    assert done.returncode == 0, done.stderr[-2000:]
    from twigs.measure import arc_edges, parse_steps
    records = arc_edges(parse_steps(done.stdout, deck.path), deck.plan, deck.path)
    return {record["edge"]: record["delay"] for record in records}


def test_shift_moves_the_edge_it_drives(kit, corner, header, tmp_path):
    """A second simulation of the mechanism: 60 mV on every PMOS slows the rising output
    of inv_1 and leaves the falling one, and 60 mV on every NMOS the other way round."""
    subset = tmp_path / "tt.spice"
    from twigs import kit as kitmod
    subset.write_text(kitmod.model_subset(kit, "tt"))
    nominal = ngspice_delays(kit, corner, header, subset, tmp_path, None)
    pull_up = ngspice_delays(kit, corner, header, subset, tmp_path, {"pfet": 0.06})
    pull_down = ngspice_delays(kit, corner, header, subset, tmp_path, {"nfet": 0.06})
    assert pull_up["rise"] > nominal["rise"] * 1.05
    assert pull_up["fall"] == pytest.approx(nominal["fall"], rel=0.01)
    assert pull_down["fall"] > nominal["fall"] * 1.05
    assert pull_down["rise"] == pytest.approx(nominal["rise"], rel=0.01)


def test_distance_without_a_library_inverter():
    row = ladder.rung({"drawn": finding(dp=0.3, own_tau=None, rules=(5,)),
                       "layout": finding(dp=0.1, own_tau=None, rules=(4,))})
    assert row.view == "layout" and row.distances["drawn"] == pytest.approx(0.3)


# ----------------------------------------------------------------------------
# Planted libraries against the drawn view
# ----------------------------------------------------------------------------

# The drawn and layout points come from the main job's cache where it holds them. Every
# test of these folders is in one xdist group, so that its runs land in one cache.
@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    root = tmp_path_factory.mktemp("planted")
    return {"build": root / "build", "cache": cache_copy(root / "cache")}


def drawn_ladder(folders, library, cells):
    _comparisons, rows, _page, _run = flow.compare_run(
        "tt", cells, library, jobs=3, build=folders["build"], cache=folders["cache"],
        views=("drawn",))
    return {(row.arc, row.edge): row for row in rows}


PFET_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]


@pytest.fixture(scope="module")
def pfet_rows(folders):
    return drawn_ladder(folders, CASES / "planted_pfet60.lib", ["inv_1", "buf_1"])


@pytest.mark.xdist_group("ladder")
def test_planted_pfet_on_buf_1(pfet_rows):
    """Case V1 on the two-stage cell: every PMOS 60 mV slower gives rule 4 on the rising
    edge with the shift found within 5 mV, and no rule 5 on either edge."""
    row = pfet_rows[("sky130_fd_sc_hd__buf_1 A", "rise")]
    assert 4 in row.rules and 5 not in row.rules
    assert row.finding.decomposition.shift == pytest.approx(0.060, abs=0.005)
    assert 5 not in pfet_rows[("sky130_fd_sc_hd__buf_1 A", "fall")].rules


# Listed miss: the planted library's own inverter carries the slower pull-up too, so its
# tau is 7.6 % longer and both edges of inv_1 (and buf_1 falling) come within 0.05 of
# the drawn view in each side's own tau; rule 2 then stands alone. The decomposition
# itself finds +60.8 mV and no dC on inv_1 rising. It stands on signoff/pending as
# plan:miss:ladder-v1-inverter.
@pytest.mark.xdist_group("ladder")
@pytest.mark.xfail(strict=True, reason="rule 2 fires on inv_1, whose library tau comes "
                                       "from the same planted inverter")
def test_planted_pfet_on_inv_1(pfet_rows):
    row = pfet_rows[("sky130_fd_sc_hd__inv_1 A", "rise")]
    assert 4 in row.rules and 5 not in row.rules
    assert row.finding.decomposition.shift == pytest.approx(0.060, abs=0.005)


@pytest.mark.xdist_group("ladder")
def test_planted_pfet_decomposition_on_inv_1(pfet_rows):
    """The figures behind the listed miss: shift and dC of inv_1 rising are right."""
    row = pfet_rows[("sky130_fd_sc_hd__inv_1 A", "rise")]
    assert row.finding.decomposition.shift == pytest.approx(0.060, abs=0.005)
    assert max(abs(value) for value in row.finding.decomposition.delta_c) < 0.1e-15


@pytest.fixture(scope="module")
def load_rows(folders):
    return drawn_ladder(folders, CASES / "planted_load1f.lib", ["inv_1", "nand2_1"])


@pytest.mark.xdist_group("ladder")
@pytest.mark.parametrize("arc", ["sky130_fd_sc_hd__inv_1 A", "sky130_fd_sc_hd__nand2_1 A",
                                 "sky130_fd_sc_hd__nand2_1 B"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_planted_load(load_rows, arc, edge):
    """1 fF at the output gives rule 5 with dC within 10 % of 1 fF, and no rule 4."""
    row = load_rows[(arc, edge)]
    assert 5 in row.rules and 4 not in row.rules
    low, high = row.finding.decomposition.delta_c
    assert 0.9e-15 <= low <= high <= 1.1e-15


@pytest.mark.xdist_group("ladder")
def test_drawn_sample_agrees(folders):
    rows = drawn_ladder(folders, ROOT / "samples" / "tt" / "twigs_sky130_fd_sc_hd__tt_025C_1v80.lib",
                        ["inv_1", "nand2_1", "buf_1"])
    assert len(rows) == 8
    assert all(row.result == "agrees with the drawn view" for row in rows.values()), \
        {key: row.cause for key, row in rows.items()}


def test_planted_cases_say_what_they_are():
    for name in ("planted_pfet60", "planted_load1f"):
        first = (CASES / f"{name}.lib").read_text().splitlines()[0]
        assert first.startswith("/* planted test library written by tests/cases/planted.py")


@pytest.mark.xdist_group("ladder")
def test_drawn_library_with_an_exchanged_arc(folders, tmp_path):
    """Case V2: the drawn tt sample with rise and fall exchanged on inv_1 A is placed on
    both views and gets rule 1 alone on that arc; nand2_1 keeps agreeing with the drawn
    view only."""
    sample = ROOT / "samples" / "tt" / "twigs_sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = sample.read_text()
    start = text.index("cell (sky130_fd_sc_hd__inv_1)")
    end = text.index("cell (", start + 10)
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    body = re.sub(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\b",
                  lambda match: swap[match.group(1)], text[start:end])
    path = tmp_path / "exchanged.lib"
    path.write_text(text[:start] + body + text[end:])
    _comparisons, rows, _page, _run = flow.compare_run(
        "tt", ["inv_1", "nand2_1"], path, jobs=3, build=folders["build"],
        cache=folders["cache"])
    rows = {(row.arc, row.edge): row for row in rows}
    for edge in ("rise", "fall"):
        row = rows[(ARC, edge)]
        assert row.rules == (1,) and row.result == ladder.AGREES_NEITHER
        for arc in ("A", "B"):
            assert rows[(f"sky130_fd_sc_hd__nand2_1 {arc}", edge)].result == \
                ladder.AGREES_DRAWN


def test_results_sentence_names_arcs_not_taken_against_the_layout():
    from twigs import report

    def row(arc, view, also=None):
        return {"arc": arc, "edge": "rise", "result": ladder.AGREES_NEITHER, "view": view,
                "also": also, "rules": [5], "by_view": {}}
    record = {"rows": [row("inv_1 A", "layout"), row("nand2_1 A", "drawn"),
                       row("nand2_1 B", "layout", "drawn"), row("buf_1 A", "layout")]}
    text = report.ladder_sentences(record)
    assert ("Of the 4 arc-edges that agree with neither view, 2 have their causes taken "
            "against the layout view alone") in text
    assert "the others are nand2_1 A rise (drawn), nand2_1 B rise (layout and drawn)." in text
