# ----------------------------------------------------------------------------
# test_timestep.py: time-step study points, limits, digest, pages and sample
# ----------------------------------------------------------------------------

import hashlib
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from twigs import cli, decks, flow, timestep
from twigs.cells import BUILT, get_cell, layout_cell
from twigs.kit import load_kit, model_subset
from twigs.measure import MeasureError
from twigs.pool import Deck, PoolError
from twigs.timestep import (CIN_LIMIT, LOAD_NAMES, PINS, STALE, T_OV_LIMIT, V_OV_LIMIT,
                            TimestepError, check, compare_capacitance, compare_edges,
                            deck_loads, heaviest_loads, inputs_digest, judged_steps,
                            largest_loads, measure_points, parse_page, planned_points, render,
                            sample_plan, studied_loads, study, table, whole_plan,
                            worst_points)

PS = 1e-12
FF = 1e-15
VDD = 1.8
CASES = Path(__file__).parent / "cases"
COMMITTED_PAGE = CASES / "timestep_page.md"
ARC_KIND = ("arc", "inv_1", "A", "none")
CIN_KIND = ("cin", "inv_1", "A", "none")
ARC_POINT = {"kind": "arc", "cell": "inv_1", "arc": "A", "side": "none", "input": 1.5,
             "load": 25 * FF, "load_name": "middle"}
CIN_POINT = {"kind": "cin", "cell": "inv_1", "arc": "A", "side": "none", "input": 1.5,
             "step": 20 * PS}
CIN = (2.05 * FF, 2.06 * FF)
STUDY_TRANSITIONS = (0.01, 1.5)
STUDY_LOADS = {"zero": 0.0, "middle": 25 * FF, "largest": 1000 * FF}
STUDY_POINTS = planned_points([(kind, transition, len(LOAD_NAMES))
                               for transition in STUDY_TRANSITIONS
                               for kind in (ARC_KIND, CIN_KIND)])


def record(edge, **changes):
    values = {"step": 1, "edge": edge, "delay": 100 * PS, "transition": 10 * PS,
              "v_ov": 0.2, "t_ov": 15 * PS, "time_step": 2 * PS}
    return dict(values, **changes)


def arc_row(point=None, fall=None, rise=None, reference_fall=None, reference_rise=None):
    """Row of one point whose fall and rise records differ from the reference as given."""
    finer = {"time_step": 0.2 * PS}
    chosen = [record("fall", **(fall or {})), record("rise", **(rise or {}))]
    reference = [record("fall", **dict(finer, **(reference_fall or {}))),
                 record("rise", **dict(finer, **(reference_rise or {})))]
    return compare_edges(dict(ARC_POINT, **(point or {})), chosen, reference)


def cin_row(point=None, chosen=CIN, reference=CIN):
    return compare_capacitance(dict(CIN_POINT, **(point or {})), chosen, reference)


def study_rows():
    """A complete set of rows for one inverter, every point equal to its reference."""
    rows = []
    for transition in STUDY_TRANSITIONS:
        for name, load in STUDY_LOADS.items():
            rows.append(arc_row({"input": transition, "load": load, "load_name": name}))
        rows.append(cin_row({"input": transition}))
    return rows


def with_row(row, position=0):
    rows = study_rows()
    rows[position] = row
    return rows


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# each pair is just inside and just past its limit; the reference delay is 100 ps
# (bound 5 ps) and the reference transition 10 ps (bound 2 ps)
LIMIT_CASES = {
    "delay": ({"delay": 100.249 * PS}, {"delay": 100.251 * PS}),
    "transition": ({"transition": 9.901 * PS}, {"transition": 9.899 * PS}),
    "v_ov": ({"v_ov": 0.2 + 0.99 * V_OV_LIMIT}, {"v_ov": 0.2 + 1.01 * V_OV_LIMIT}),
    "t_ov": ({"t_ov": 15 * PS - 0.99 * T_OV_LIMIT}, {"t_ov": 15 * PS - 1.01 * T_OV_LIMIT}),
}


@pytest.mark.parametrize("quantity", sorted(LIMIT_CASES))
def test_arc_limit_just_inside_passes(quantity):
    inside, _past = LIMIT_CASES[quantity]
    worst = check(with_row(arc_row({"input": 0.01, "load": 0.0, "load_name": "zero"},
                                   fall=inside)), STUDY_POINTS)
    assert worst[quantity][0] < timestep.LIMITS[quantity]
    assert worst[quantity][0] > 0.98 * timestep.LIMITS[quantity]


@pytest.mark.parametrize("quantity", sorted(LIMIT_CASES))
def test_arc_limit_just_past_fails(quantity):
    _inside, past = LIMIT_CASES[quantity]
    rows = with_row(arc_row({"input": 0.01, "load": 0.0, "load_name": "zero"}, rise=past))
    with pytest.raises(TimestepError,
                       match=rf"inv_1 A side none s=0.01 ns zero load 0 fF: rise {quantity} "):
        check(rows, STUDY_POINTS)


def test_capacitance_limit():
    inside = (CIN[0] * (1 + 0.99 * CIN_LIMIT), CIN[1])
    past = (CIN[0], CIN[1] * (1 - 1.01 * CIN_LIMIT))
    point = {"input": 0.01}
    assert check(with_row(cin_row(point, chosen=inside), 3), STUDY_POINTS)["cin"][0] == \
        pytest.approx(0.99 * CIN_LIMIT)
    with pytest.raises(TimestepError, match=r"inv_1 A side none s=0.01 ns 4 copies of the "
                                            r"pin: fall cin "):
        check(with_row(cin_row(point, chosen=past), 3), STUDY_POINTS)


@pytest.mark.parametrize("side", ["chosen", "reference"])
def test_overshoot_in_one_run_only(side):
    def row(v_ov):
        alone = {"v_ov": v_ov, "t_ov": 15 * PS}
        absent = {"v_ov": 0.0, "t_ov": None}
        point = {"input": 0.01, "load": 0.0, "load_name": "zero"}
        if side == "chosen":
            return arc_row(point, fall=alone, reference_fall=absent)
        return arc_row(point, fall=absent, reference_fall=alone)

    inside = row(0.99 * V_OV_LIMIT)
    assert inside["alone"] == [("fall", pytest.approx(0.99 * V_OV_LIMIT))]
    assert inside["t_ov_edge"] == "rise"
    check(with_row(inside), STUDY_POINTS)
    with pytest.raises(TimestepError, match="fall output overshoots in one run only"):
        check(with_row(row(1.01 * V_OV_LIMIT)), STUDY_POINTS)


def test_no_overshoot_in_either_run():
    absent = {"v_ov": 0.0, "t_ov": None}
    row = arc_row({"input": 0.01, "load": 0.0, "load_name": "zero"}, fall=absent,
                  rise=absent, reference_fall=absent, reference_rise=absent)
    assert row["t_ov"] is None and row["alone"] == []
    check(with_row(row), STUDY_POINTS)


# ----------------------------------------------------------------------------
# Time step of a row
# ----------------------------------------------------------------------------

def test_row_carries_the_chosen_runs_step():
    assert arc_row()["step"] == 2 * PS
    assert arc_row(fall={"time_step": 7 * PS}, rise={"time_step": 7 * PS})["step"] == 7 * PS


@pytest.mark.parametrize("fall, rise", [(2 * PS, 3 * PS), (None, 2 * PS), (0.0, 0.0),
                                        ("2e-12", "2e-12")])
def test_garbled_time_step_fails(fall, rise):
    with pytest.raises(TimestepError, match="chosen run's time steps"):
        arc_row(fall={"time_step": fall}, rise={"time_step": rise})
    with pytest.raises(TimestepError, match="reference run's time steps"):
        arc_row(reference_fall={"time_step": fall}, reference_rise={"time_step": rise})


def test_reference_must_run_finer():
    assert arc_row(reference_fall={"time_step": 1.99 * PS},
                   reference_rise={"time_step": 1.99 * PS})["step"] == 2 * PS
    with pytest.raises(TimestepError, match="2 ps is not finer than the chosen 2 ps"):
        arc_row(reference_fall={"time_step": 2 * PS}, reference_rise={"time_step": 2 * PS})


# ----------------------------------------------------------------------------
# Worst points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fall, rise, edge", [
    (100.1, 100.2, "rise"), (100.2, 100.1, "fall"),
])
def test_worst_edge_in_both_orders(fall, rise, edge):
    row = arc_row(fall={"delay": fall * PS, "v_ov": 0.2 + (fall - 100) / 100},
                  rise={"delay": rise * PS, "v_ov": 0.2 + (rise - 100) / 100})
    assert row["delay_edge"] == edge and row["v_ov_edge"] == edge
    assert row["delay"] == pytest.approx(0.2 / 5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_in_both_orders(order):
    rows = study_rows()
    small = arc_row({"input": 0.01, "load": 0.0, "load_name": "zero"},
                    fall={"transition": 10.05 * PS})
    large = arc_row({"input": 0.01, "load": 25 * FF, "load_name": "middle"},
                    fall={"transition": 10.08 * PS})
    rows[order[0]], rows[order[1]] = small, large
    worst = check(rows, STUDY_POINTS)
    assert worst["transition"][0] == pytest.approx(0.04)
    assert worst["transition"][1] is large


@pytest.mark.parametrize("chosen, edge", [
    ((CIN[0] * 1.001, CIN[1] * 1.002), "fall"), ((CIN[0] * 1.002, CIN[1] * 1.001), "rise"),
])
def test_worst_capacitance_edge_in_both_orders(chosen, edge):
    row = cin_row(chosen=chosen)
    assert row["cin_edge"] == edge
    assert row["cin"] == pytest.approx(0.002)


# ----------------------------------------------------------------------------
# Missing and garbled rows
# ----------------------------------------------------------------------------

def test_no_rows_fail():
    with pytest.raises(TimestepError, match="no rows"):
        check([], STUDY_POINTS)


@pytest.mark.parametrize("position, message", [
    (0, r"1 points have no row: arc inv_1 A side none s=0.01 ns zero"),
    (2, r"1 points have no row: arc inv_1 A side none s=0.01 ns largest"),
    (3, r"1 points have no row: cin inv_1 A side none s=0.01 ns 4 pins"),
])
def test_missing_row_fails(position, message):
    rows = study_rows()
    del rows[position]
    with pytest.raises(TimestepError, match=message):
        check(rows, STUDY_POINTS)


def test_row_twice_fails():
    rows = study_rows()
    with pytest.raises(TimestepError, match="1 points have more than one row: arc inv_1"):
        check(rows + rows[1:2], STUDY_POINTS)


def test_row_not_studied_fails():
    extra = arc_row({"input": 0.32, "load": 0.0, "load_name": "zero"})
    with pytest.raises(TimestepError, match=r"1 rows are of points not studied: .*s=0.32 ns"):
        check(study_rows() + [extra], STUDY_POINTS)


@pytest.mark.parametrize("changes, name", [
    ({"delay": None}, "delay"), ({"transition": math.nan}, "transition"),
    ({"v_ov": "0.001"}, "v_ov"), ({"t_ov": math.inf}, "t_ov"), ({"load": -1 * FF}, "load"),
    ({"load": None}, "load"), ({"alone": [("fall",)]}, "alone"),
    ({"alone": [("up", 0.001)]}, "alone"), ({"alone": None}, "alone"),
    ({"step": None}, "step"), ({"step": 0.0}, "step"), ({"load_name": "heavy"}, "load name"),
    ({"load_name": PINS}, "load name"),
])
def test_garbled_arc_row_fails(changes, name):
    with pytest.raises(TimestepError, match=rf"row 0 \(.*\): {name} missing or not a number"):
        check(with_row(dict(study_rows()[0], **changes)), STUDY_POINTS)


@pytest.mark.parametrize("row", [{}, None, dict(study_rows()[0], kind="dc")])
def test_row_of_unknown_kind_fails(row):
    with pytest.raises(TimestepError, match="neither arc nor cin"):
        check(with_row(row), STUDY_POINTS)


@pytest.mark.parametrize("changes, name", [({"cin": None}, "cin"), ({"step": -1.0}, "step"),
                                           ({"load_name": "zero"}, "load name")])
def test_garbled_capacitance_row_fails(changes, name):
    with pytest.raises(TimestepError, match=rf"row 3 \(.*\): {name} missing"):
        check(with_row(dict(study_rows()[3], **changes), 3), STUDY_POINTS)


@pytest.mark.parametrize("records", [
    [record("fall")], [record("fall"), record("fall")],
    [record("fall"), record("rise"), record("rise")],
])
def test_records_without_both_edges_fail(records):
    finer = [record("fall", time_step=0.2 * PS), record("rise", time_step=0.2 * PS)]
    with pytest.raises(TimestepError, match="expected one rise and one fall edge"):
        compare_edges(ARC_POINT, records, finer)
    with pytest.raises(TimestepError, match="expected one rise and one fall edge"):
        compare_edges(ARC_POINT, [record("fall"), record("rise")], records)


@pytest.mark.parametrize("changes", [{"delay": None}, {"v_ov": math.nan}, {"t_ov": "1e-12"}])
def test_garbled_records_fail(changes):
    with pytest.raises(TimestepError, match="missing or not a number"):
        arc_row(reference_rise=changes)


@pytest.mark.parametrize("chosen, reference", [
    (CIN, (CIN[0], 0.0)), (CIN, (math.nan, CIN[1])), ((CIN[0], None), CIN),
    (CIN[:1], CIN), (CIN, CIN + CIN),
])
def test_garbled_capacitance_fails(chosen, reference):
    with pytest.raises(TimestepError, match="C_in"):
        cin_row(chosen=chosen, reference=reference)


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def fake_job(kit, corner, header, tmp_path, names=BUILT, run_decks=None):
    # a deck's name holds the digest of the subset it includes, so the subset must exist
    subset = tmp_path / "subset.spice"
    subset.write_text(model_subset(kit, corner.section))
    return SimpleNamespace(kit=kit, corner=corner, header=header,
                           cells=[get_cell(kit, name) for name in names],
                           subset=subset, decks=tmp_path / "decks", run_decks=run_decks)


def capacitance_of(job, value=2 * FF):
    return {(cell.name, arc.pin): (value, value) for cell in job.cells for arc in cell.arcs}


@pytest.mark.parametrize("kit_load, expected", [(30 * FF, 30 * FF), (20 * FF, 24 * FF)])
def test_heaviest_load_is_larger_of_table_and_kit(kit, corner, header, tmp_path, kit_load,
                                                  expected):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    assert max(kit.table_fanouts) == 12
    loads = heaviest_loads(job, capacitance_of(job),
                           {("inv_1", "A"): ([0.01], [1 * FF, kit_load])})
    assert loads == {("inv_1", "A"): pytest.approx(expected, rel=1e-12)}


def test_heaviest_load_without_kit_table(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    assert heaviest_loads(job, capacitance_of(job), {}) == {
        ("inv_1", "A"): pytest.approx(24 * FF, rel=1e-12)}


@pytest.mark.parametrize("capacitance, grids, message", [
    ({}, {}, "input capacitance"),
    ({("inv_1", "A"): (2 * FF, math.nan)}, {}, "input capacitance"),
    ({("inv_1", "A"): (2 * FF,)}, {}, "input capacitance"),
    ({("inv_1", "A"): (2 * FF, 2 * FF)}, ({}, []), "kit grids"),
    ({("inv_1", "A"): (2 * FF, 2 * FF)}, {("inv_1", "A"): ([0.01], [])}, "kit loads"),
    ({("inv_1", "A"): (2 * FF, 2 * FF)}, {("inv_1", "A"): ([0.01], ["x"])}, "kit loads"),
])
def test_heaviest_load_bad_input(kit, corner, header, tmp_path, capacitance, grids, message):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    with pytest.raises(TimestepError, match=message):
        heaviest_loads(job, capacitance, grids)


def test_largest_load_is_the_last_probe(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    last = flow.PROBE_ROUNDS[-1][-1]
    assert last == max(max(probes) for probes in flow.PROBE_ROUNDS)
    assert largest_loads(job, {("inv_1", "A"): (2 * FF, 3 * FF)}) == {
        ("inv_1", "A"): pytest.approx(last * 2.5 * FF, rel=1e-12)}


def test_studied_loads_in_order(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    loads = studied_loads(job, capacitance_of(job), {("inv_1", "A"): ([0.01], [30 * FF])})
    assert loads == {("inv_1", "A"): pytest.approx((0.0, 30 * FF, 1024 * FF), rel=1e-12)}


def test_middle_load_not_below_largest_fails(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    with pytest.raises(TimestepError, match="middle load 1024 fF is not below the largest"):
        studied_loads(job, capacitance_of(job), {("inv_1", "A"): ([0.01], [1024 * FF])})


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pairs, steps, judged", [
    (1, [0.0], [0]),
    (2, [0.0, 24 * FF, 24 * FF], [0, 2]),
    (3, [0.0, 24 * FF, 24 * FF, 1024 * FF, 1024 * FF], [0, 2, 4]),
])
def test_each_load_twice_and_the_second_judged(pairs, steps, judged):
    loads = (0.0, 24 * FF, 1024 * FF)
    assert deck_loads(loads, pairs) == steps
    assert judged_steps(pairs) == judged
    assert [steps[step] for step in judged] == list(loads[:pairs])


def test_whole_plan_covers_every_kind_and_transition(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    plan = whole_plan(job)
    states = sum(len(arc.sides) for cell in job.cells for arc in cell.arcs)
    pins = sum(len({arc.pin for arc in cell.arcs}) for cell in job.cells)
    assert len(plan) == len(kit.transitions) * (states + pins)
    assert len(set(plan)) == len(plan)
    assert {transition for _kind, transition, _pairs in plan} == set(kit.transitions)
    assert {pairs for kind, _transition, pairs in plan if kind[0] == "arc"} == {3}
    assert {pairs for kind, _transition, pairs in plan if kind[0] == "cin"} == {1}
    points = planned_points(plan)
    assert len(points) == len(kit.transitions) * (3 * states + pins)
    assert {point[-1] for point in points} == {"zero", "middle", "largest", PINS}


def test_whole_plan_needs_every_built_cell(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    with pytest.raises(TimestepError, match="nand2_1, nor3_1, a21oi_1, xor2_1, mux2i_1, "
                                            "buf_1 not in the job"):
        whole_plan(job)


def rule_values(text, pattern):
    return [float(value) for value in re.findall(pattern, text, re.MULTILINE)]


def tran_steps(text):
    return [float(line.split()[4]) for line in text.splitlines()
            if line.split()[:1] == ["tran"]]


def test_render_pairs_every_point(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    plan = whole_plan(job)
    loads = studied_loads(job, capacitance_of(job), {})
    studied = render(job, loads, plan)
    assert len(studied) == len(plan)
    for (point, chosen, reference), (kind, transition, _pairs) in zip(studied, plan):
        assert (point["kind"], point["cell"], point["arc"], point["side"]) == kind
        assert point["input"] == transition
        assert chosen[1] != reference[1]
        if point["kind"] == "cin":
            steps = tran_steps(chosen[0])
            assert steps == pytest.approx([point["step"]] * len(steps), rel=1e-5) and steps
            assert tran_steps(reference[0]) == pytest.approx([step / 10 for step in steps],
                                                             rel=1e-5)
            continue

        # zero load once, the other two in pairs, the reference's rule at one tenth
        for text in (chosen[0], reference[0]):
            alters = rule_values(text, r"^alter cload1 (\S+)$")
            assert alters == pytest.approx([0.0, 24 * FF, 24 * FF, 1024 * FF, 1024 * FF])
        assert point["judged"] == [0, 2, 4]
        assert point["names"] == LOAD_NAMES
        for text, scale in ((chosen[0], 1.0), (reference[0], 0.1)):
            assert rule_values(text, r"^let tmax = (\S+) \* expected$") == \
                pytest.approx([decks.EDGE_SHARE * scale] * 5)
            assert rule_values(text, r"^if tmax < (\S+)$") == \
                pytest.approx([decks.EDGE_FLOOR * scale] * 5)
            assert rule_values(text, r"^if tmax > (\S+)$") == \
                pytest.approx([decks.EDGE_CEILING * scale] * 5)


@pytest.mark.parametrize("pairs", [1, 2])
def test_sample_deck_steps_a_prefix(kit, corner, header, tmp_path, pairs):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    loads = studied_loads(job, capacitance_of(job), {})
    whole = render(job, loads, [(ARC_KIND, 0.32, 3)])[0]
    point, chosen, _reference = render(job, loads, [(ARC_KIND, 0.32, pairs)])[0]
    assert rule_values(chosen[0], r"^alter cload1 (\S+)$") == \
        pytest.approx(whole[0]["loads"][:2 * pairs - 1])
    assert point["names"] == LOAD_NAMES[:pairs]


@pytest.mark.parametrize("plan, message", [
    ([(("arc", "inv_1", "B", "none"), 0.01, 3)], "deck kind arc inv_1 B none is not in"),
    ([(ARC_KIND, 0.01, 4)], "4 load pairs"), ([(ARC_KIND, 0.01, 0)], "0 load pairs"),
])
def test_render_bad_plan_fails(kit, corner, header, tmp_path, plan, message):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    with pytest.raises(TimestepError, match=message):
        render(job, studied_loads(job, capacitance_of(job), {}), plan)


# ----------------------------------------------------------------------------
# Runs on canned output
# ----------------------------------------------------------------------------

def follows_input(path):
    """True where the deck's arc is positive unate: its output follows its input."""
    kit = load_kit()
    name = path.name[4:] if path.name.startswith("cin_") else path.name
    for arc in get_cell(kit, path.parent.name).arcs:
        if name.startswith(f"{arc.file_name}_side") or name == arc.file_name or \
                name.startswith(f"{arc.file_name}_s"):
            return arc.sense == "positive_unate"
    raise AssertionError(f"{path}: no arc of {path.parent.name} makes this deck")


def canned(rendered, offsets=None):
    """Parsed steps of every deck: settled, overshooting edges, and delay offsets by
    (deck path, load step). The chosen run's step at load step i is i + 1 ps, and the
    reference's a tenth of it."""
    offsets = offsets or {}
    outputs = []
    for text, path in rendered:
        follows = follows_input(Path(path))
        low, high = (VDD, 0.0) if follows else (0.0, VDD)
        if path.name.startswith("cin_"):
            outputs.append([{"charge1": -4.1 * FF, "charge2": 4.1 * FF, "settled1": low,
                             "settled2": high}])
            continue
        loads = [float(load) for load in
                 re.findall(r"^alter cload1 (\S+)$", text, re.MULTILINE)]
        share = 0.1 if "reference" in Path(path).parts else 1.0
        first, second = (-0.2, VDD + 0.2) if follows else (VDD + 0.2, -0.2)
        outputs.append([{"load": load, "step": (index + 1) * PS * share, "points": 1000.0,
                         "delay1": 20 * PS + offsets.get((path, index), 0.0), "slew1": 10 * PS,
                         "extreme1": first, "settled1": low, "return1": 40 * PS,
                         "delay2": 30 * PS, "slew2": 12 * PS, "extreme2": second,
                         "settled2": high, "return2": 45 * PS}
                        for index, load in enumerate(loads)])
    return outputs


def whole_study(job):
    loads = studied_loads(job, capacitance_of(job), {})
    return render(job, loads, whole_plan(job))


@pytest.mark.parametrize("step, moved", [(0, "zero"), (1, None), (2, "middle"), (3, None),
                                         (4, "largest")])
def test_only_the_judged_run_of_each_load_counts(kit, corner, header, tmp_path, step, moved):
    job = fake_job(kit, corner, header, tmp_path)
    studied = whole_study(job)
    target = studied[0][2][1]
    job.run_decks = lambda rendered, label, checks: canned(rendered, {(target, step): 1 * PS})
    rows = measure_points(job, studied)
    changed = [row for row in rows if row["delay"]]
    assert [(row["cell"], row["load_name"]) for row in changed] == \
        ([("inv_1", moved)] if moved else [])
    if moved:
        assert changed[0]["delay"] == pytest.approx(1 / 2)
        assert changed[0]["delay_edge"] == "fall"


def test_rows_carry_the_step_of_their_load(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    studied = whole_study(job)
    job.run_decks = lambda rendered, label, checks: canned(rendered)
    rows = measure_points(job, studied)
    states = sum(len(arc.sides) for cell in job.cells for arc in cell.arcs)
    pins = sum(len({arc.pin for arc in cell.arcs}) for cell in job.cells)
    assert len(rows) == len(kit.transitions) * (3 * states + pins)
    steps = {(row["load_name"], row["step"]) for row in rows if row["kind"] == "arc"}
    assert steps == {("zero", 1 * PS), ("middle", 3 * PS), ("largest", 5 * PS)}
    for row in rows:
        if row["kind"] == "cin":
            assert row["step"] == decks.timing(header, row["input"], [0.0])["tmax"]


def test_study_passes_and_names_run(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    job.run_decks = lambda rendered, label, checks: canned(rendered)
    rows, worst = study(job, capacitance_of(job), {})
    assert worst["delay"][0] == 0
    markdown = table(rows, "tt-test-run")
    assert "run tt-test-run" in markdown
    lines = [line for line in markdown.splitlines() if line.startswith("| ")]
    assert len(lines) == 1 + len(rows)
    assert lines[1].split(" | ")[:7] == ["| inv_1", "A", "none", "0.01", "zero", "0.00", "1"]
    assert lines[2].split(" | ")[4:7] == ["middle", "24.00", "3"]
    assert lines[3].split(" | ")[4:7] == ["largest", "1024.00", "5"]


def test_study_fails_on_a_miss(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    target = whole_study(job)[0][2][1]
    job.run_decks = lambda rendered, label, checks: canned(rendered, {(target, 0): 0.2 * PS})
    with pytest.raises(TimestepError,
                       match="inv_1 A side none s=0.01 ns zero load 0 fF: fall delay"):
        study(job, capacitance_of(job), {})


def test_missing_run_fails(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    job.run_decks = lambda rendered, label, checks: canned(rendered)[:-1]
    with pytest.raises(TimestepError, match="results for"):
        measure_points(job, whole_study(job))


def test_unsettled_run_fails(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)

    def run_decks(rendered, label, checks):
        outputs = canned(rendered)
        outputs[0][1]["settled1"] = 0.5
        return outputs

    job.run_decks = run_decks
    with pytest.raises(TimestepError, match="step 1 .* has not settled"):
        measure_points(job, whole_study(job))


def test_every_study_deck_gets_its_stage_check(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    seen = {}

    def run_decks(rendered, label, checks):
        seen.update(rendered=rendered, label=label, checks=checks)
        return canned(rendered)

    job.run_decks = run_decks
    studied = whole_study(job)
    measure_points(job, studied)
    rendered, checks = seen["rendered"], seen["checks"]
    assert seen["label"] == "time step"
    assert len(checks) == len(rendered) == 2 * len(studied)
    assert len({path for _text, path in rendered}) == len(rendered)

    # each check passes its own deck's settled output and names the deck when it fails
    for check_of, (_text, path), steps in zip(checks, rendered, canned(rendered)):
        found = check_of(steps)
        assert len(found) == 2 * len(steps), path
        spoiled = [dict(step, settled1=VDD / 2) for step in steps]
        with pytest.raises(MeasureError, match=re.escape(f"{path}: ") + ".*has not settled"):
            check_of(spoiled)


def test_failed_study_deck_is_not_cached(tmp_path):
    job = flow.Job("tt", ["inv_1"], 2, None, build=tmp_path / "build", cache=tmp_path / "cache")
    loads = studied_loads(job, capacitance_of(job), {})
    plan = [(ARC_KIND, min(job.kit.transitions), 1), (CIN_KIND, min(job.kit.transitions), 1)]

    # the reference run of the arc point judged on windows far shorter than its delays
    point, chosen, (text, path, deck_plan) = render(job, loads, plan)[0]
    short = dict(deck_plan, windows=[1e-15] * len(deck_plan["windows"]))
    studied = [(point, chosen, (text, path, short))] + render(job, loads, plan)[1:]
    with pytest.raises(PoolError, match="is longer than the window") as raised:
        measure_points(job, studied)
    assert str(raised.value).startswith(f"{path}: step 0 ")
    assert job.pool.lookup(job.pool.key(Deck(path, text))) is None

    # the same decks with their own plans pass and are cached
    rows = measure_points(job, render(job, loads, plan))
    assert [(row["kind"], row["load_name"]) for row in rows] == [("arc", "zero"),
                                                                 ("cin", PINS)]
    for _point, *pair in render(job, loads, plan):
        for text, path, _plan in pair:
            assert job.pool.lookup(job.pool.key(Deck(path, text))) is not None, path


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_marks_absent_values():
    absent = {"v_ov": 0.0, "t_ov": None}
    rows = [arc_row(fall=absent, rise=absent, reference_fall=absent, reference_rise=absent),
            cin_row()]
    lines = table(rows, "tt-test-run").splitlines()
    assert lines[-2].split(" | ")[-2:] == ["-", "- |"]
    assert lines[-1].split(" | ")[4:] == [PINS, "-", "20", "-", "-", "-", "-", "0.0000 |"]


def test_worst_line_names_every_limit():
    worst = check(study_rows(), STUDY_POINTS)
    line = timestep.worst_line(worst)
    assert line.startswith("delay 0 of the bound (limit 0.05 of the bound)")
    assert "v_ov 0 mV (limit 2 mV)" in line and "cin 0 % (limit 0.25 %)" in line
    assert "t_ov none" in timestep.worst_line({})


def test_short_table_picks_worst_transition():
    rows = study_rows()
    rows[0] = arc_row({"input": 0.01, "load": 0.0, "load_name": "zero"},
                      fall={"delay": 100.1 * PS})
    rows[4] = arc_row({"input": 1.5, "load": 0.0, "load_name": "zero"},
                      rise={"delay": 100.2 * PS})
    lines = timestep.short_table(rows, "tt-test-run").splitlines()
    assert "run tt-test-run" in lines[0]
    assert lines[4].startswith("| inv_1 | A | none | zero | 0.0400 at 1.5 | 0.0000 at 0.01 ")

    # the same two values in the other order
    rows[0] = arc_row({"input": 0.01, "load": 0.0, "load_name": "zero"},
                      fall={"delay": 100.2 * PS})
    rows[4] = arc_row({"input": 1.5, "load": 0.0, "load_name": "zero"},
                      rise={"delay": 100.1 * PS})
    lines = timestep.short_table(rows, "tt-test-run").splitlines()
    assert lines[4].startswith("| inv_1 | A | none | zero | 0.0400 at 0.01 ")
    assert [line.split(" | ")[3] for line in lines[4:]] == ["zero", "middle", "largest",
                                                            PINS]


# ----------------------------------------------------------------------------
# Digest
# ----------------------------------------------------------------------------

NETLISTS = {"inv_1": ".subckt inv A Y\n.ends\n", "buf_1": ".subckt buf A X\n.ends\n"}
SUBSET = "* subset\n.model nfet nmos\n"


@pytest.fixture
def templates(tmp_path):
    folder = tmp_path / "templates"
    shutil.copytree(decks.TEMPLATES, folder)
    return folder


def test_digest_is_sha256(templates):
    digest = inputs_digest(NETLISTS, SUBSET, templates)
    assert re.fullmatch(r"[0-9a-f]{64}", digest)
    assert digest == inputs_digest(dict(reversed(NETLISTS.items())), SUBSET, templates)
    assert inputs_digest(NETLISTS, SUBSET) == inputs_digest(NETLISTS, SUBSET, decks.TEMPLATES)


def test_step_constants_named():
    assert set(timestep.step_constants()) == {
        "EDGE_SHARE", "EDGE_FLOOR", "EDGE_CEILING", "EDGE_LIGHT", "EDGE_PER_FARAD",
        "RAMP_PIECE", "STEP_SHARE", "STEP_FLOOR", "STEP_CEILING", "LEAD", "SETTLE_BASE",
        "SETTLE_PER_FARAD", "SETTLE_TOLERANCE"}


@pytest.mark.parametrize("name", ["arc.sp", "cin.sp"])
def test_digest_follows_each_template(templates, name):
    before = inputs_digest(NETLISTS, SUBSET, templates)
    path = templates / name
    path.write_text(path.read_text().replace("\n", "\n\n", 1))
    assert inputs_digest(NETLISTS, SUBSET, templates) != before


@pytest.mark.parametrize("name", sorted(timestep.step_constants()) + ["OPTIONS"])
def test_digest_follows_each_setting(templates, monkeypatch, name):
    before = inputs_digest(NETLISTS, SUBSET, templates)
    value = getattr(decks, name)
    monkeypatch.setattr(decks, name, value + " gmin=1e-12" if isinstance(value, str)
                        else value * 1.01 if isinstance(value, float) else value + 1)
    assert inputs_digest(NETLISTS, SUBSET, templates) != before


@pytest.mark.parametrize("name", timestep.STEP_FUNCTIONS)
def test_digest_follows_each_step_function(templates, monkeypatch, name):
    before = inputs_digest(NETLISTS, SUBSET, templates)
    source = timestep.inspect.getsource(getattr(decks, name))
    monkeypatch.setattr(timestep.inspect, "getsource",
                        lambda item, real=timestep.inspect.getsource:
                        real(item) + ("# changed\n" if item is getattr(decks, name) else ""))
    assert source
    assert inputs_digest(NETLISTS, SUBSET, templates) != before


@pytest.mark.parametrize("field", ["slew_lower", "slew_upper", "slew_derate_from_library",
                                   "time_unit"])
def test_digest_follows_the_ramp_settings_of_the_header(templates, header, field):
    before = inputs_digest(NETLISTS, SUBSET, templates, header=header)
    changed = SimpleNamespace(**{name: getattr(header, name) for name in
                                 ("slew_lower", "slew_upper", "slew_derate_from_library",
                                  "time_unit")})
    setattr(changed, field, getattr(changed, field) * 1.01)
    assert inputs_digest(NETLISTS, SUBSET, templates, header=changed) != before


def test_digest_follows_a_new_edge_constant(templates, monkeypatch):
    before = inputs_digest(NETLISTS, SUBSET, templates)
    monkeypatch.setattr(decks, "EDGE_SPARE", 1.0, raising=False)
    assert inputs_digest(NETLISTS, SUBSET, templates) != before


@pytest.mark.parametrize("netlists, subset", [
    (dict(NETLISTS, inv_1=NETLISTS["inv_1"] + "* one more line\n"), SUBSET),
    (dict(NETLISTS, buf_1=NETLISTS["buf_1"].replace("X", "Y")), SUBSET),
    (dict(NETLISTS, nand2_1=".subckt nand2 A B Y\n.ends\n"), SUBSET),
    ({"inv_1": NETLISTS["inv_1"]}, SUBSET),
    ({"inv_1": NETLISTS["buf_1"], "buf_1": NETLISTS["inv_1"]}, SUBSET),
    (NETLISTS, SUBSET + ".model pfet pmos\n"),
])
def test_digest_follows_netlists_and_subset(templates, netlists, subset):
    assert inputs_digest(netlists, subset, templates) != \
        inputs_digest(NETLISTS, SUBSET, templates)


@pytest.mark.parametrize("name", ["load.sp", "mismatch.sp", "cout.sp", "leakage.sp",
                                  "extra.sp"])
def test_digest_ignores_other_templates(templates, name):
    before = inputs_digest(NETLISTS, SUBSET, templates)
    (templates / name).write_text("* changed\n")
    assert inputs_digest(NETLISTS, SUBSET, templates) == before


@pytest.mark.parametrize("name", ["OVERSHOOT_FLOOR", "CIN_COPIES", "NAME_DIGITS"])
def test_digest_ignores_other_constants(templates, monkeypatch, name):
    before = inputs_digest(NETLISTS, SUBSET, templates)
    monkeypatch.setattr(decks, name, getattr(decks, name) * 2)
    assert inputs_digest(NETLISTS, SUBSET, templates) == before


def test_digest_needs_its_templates(templates):
    (templates / "cin.sp").unlink()
    with pytest.raises(TimestepError, match="cin.sp: deck template cannot be read"):
        inputs_digest(NETLISTS, SUBSET, templates)


def test_job_digest_takes_the_netlists_the_job_holds(kit, corner, header, tmp_path):
    drawn = fake_job(kit, corner, header, tmp_path, names=("inv_1", "nand2_1"))
    extracted = CASES / "nand2_1_layout.spice"
    laid = SimpleNamespace(**vars(drawn))
    laid.cells = [drawn.cells[0], layout_cell(drawn.cells[1], extracted)]
    subset = drawn.subset.read_text()
    assert timestep.job_digest(laid) == inputs_digest(
        {"inv_1": drawn.cells[0].netlist_path.read_text(), "nand2_1": extracted.read_text()},
        subset, header=header)
    assert timestep.job_digest(laid) != timestep.job_digest(drawn)

    # another cell's netlist file is not an input of this job
    assert timestep.job_digest(drawn) == inputs_digest(
        {cell.name: cell.netlist_path.read_text() for cell in drawn.cells}, subset,
        header=header)


# ----------------------------------------------------------------------------
# Pages
# ----------------------------------------------------------------------------

CASE_DIGEST = hashlib.sha256(b"time-step page case").hexdigest()
CASE_RUN = "tt-0123456789ab"
# larger than any made-up figure, and inside its limit
WORST = {"delay": 0.04, "transition": 0.03, "v_ov": 1.5e-3, "t_ov": 0.8 * PS, "cin": 0.002}


def made_up_rows(transitions=(0.01, 0.32, 1.5), worst=(), cell="inv_1"):
    """Rows of the inverter's deck kinds with small made-up figures that grow row by row;
    worst lists (quantity, transition, load name) that take the WORST figure."""
    rows = []
    for index, transition in enumerate(transitions):
        for position, name in enumerate(LOAD_NAMES):
            tick = 1 + 3 * index + position
            rows.append({"kind": "arc", "cell": cell, "arc": "A", "side": "none",
                         "input": transition, "load_name": name,
                         "load": (0.0, 24 * FF, 1024 * FF)[position],
                         "step": (2.4, 12.5, 200)[position] * PS, "delay": 0.001 * tick,
                         "transition": 0.0005 * tick, "v_ov": 0.01e-3 * tick,
                         "t_ov": None if name == "largest" else 0.002 * PS * tick,
                         "cin": None, "alone": []})
        rows.append({"kind": "cin", "cell": cell, "arc": "A", "side": "none",
                     "input": transition, "load_name": PINS, "load": None, "step": 1.25 * PS,
                     "delay": None, "transition": None, "v_ov": None, "t_ov": None,
                     "cin": 1e-5 * (index + 1), "alone": []})
    for quantity, transition, name in worst:
        row = next(row for row in rows if row["input"] == transition
                   and row["load_name"] == name)
        row[quantity] = WORST[quantity]
    return rows


def committed_page():
    """Text of the committed case page."""
    return ("<!-- time-step page for the page parser tests, written once by committed_page() "
            "in tests/test_timestep.py from made-up figures; not a study result -->\n"
            + timestep.page(made_up_rows(), CASE_RUN, CASE_DIGEST, "drawn"))


def same_rows(parsed, rows):
    """Parsed rows against the rows they were written from, at the table's rounding."""
    assert len(parsed) == len(rows)
    for found, row in zip(parsed, rows):
        for name in ("kind", "cell", "arc", "side", "input", "load_name"):
            assert found[name] == row[name], name
        assert found["step"] == pytest.approx(row["step"], rel=5e-3)
        for name, tolerance in (("load", 5e-18), ("delay", 5e-5), ("transition", 5e-5),
                                ("v_ov", 5e-7), ("t_ov", 5e-16), ("cin", 5e-7)):
            if row[name] is None:
                assert found[name] is None, name
            else:
                assert found[name] == pytest.approx(row[name], abs=tolerance), name


def test_committed_page_parses():
    source = parse_page(COMMITTED_PAGE)
    assert COMMITTED_PAGE.read_text().startswith("<!-- time-step page for the page parser")
    assert source["run"] == CASE_RUN and source["digest"] == CASE_DIGEST
    same_rows(source["rows"], made_up_rows())


def test_written_page_parses_back(tmp_path):
    rows = study_rows()
    path = tmp_path / "timestep.md"
    path.write_text(timestep.page(rows, "tt-test-run", CASE_DIGEST, "layout"))
    source = parse_page(path)
    assert source["run"] == "tt-test-run"
    same_rows(source["rows"], rows)


def write_page(tmp_path, text):
    path = tmp_path / "timestep.md"
    path.write_text(text)
    return path


def cut_lines(text, drop):
    return "\n".join(text.splitlines()[:-drop]) + "\n"


TRUNCATED = {
    "row": (lambda text: text[:text.rindex("|") - 3], "11 cells, expected 12"),
    "last row": (lambda text: cut_lines(text, 1), "has 11 rows, the page says 12"),
    "transition": (lambda text: cut_lines(text, 4), "has 8 rows, the page says 12"),
    "table": (lambda text: text[:text.index("## Every point")],
              "expected one '## Every point' section, found 0"),
    "header": (lambda text: text[:text.index(timestep.POINT_HEADER) + 20],
               "does not start with its header"),
    "digest": (lambda text: text[:text.index("digest:") + 30], "64 hex digits"),
    "no digest": (lambda text: text[:text.index("digest:")], "no digest line"),
    "empty": (lambda text: "", "no digest line"),
}


@pytest.mark.parametrize("name", sorted(TRUNCATED))
def test_truncated_page_fails(tmp_path, name):
    cut, reason = TRUNCATED[name]
    path = write_page(tmp_path, cut(committed_page()))
    with pytest.raises(TimestepError, match=re.escape(f"{path}: ") + ".*" + re.escape(reason)):
        parse_page(path)


def replace_once(text, old, new, after="## Every point"):
    start = text.index(after)
    assert old in text[start:]
    return text[:start] + text[start:].replace(old, new, 1)


DUPLICATE = ("\n| inv_1 | A | none | 0.01 | zero | 0.00 | 2.4 | 0.0010 | 0.0005 | 0.010 | 0.002 "
             "| - |")
GARBLED = {
    "figure": (lambda text: replace_once(text, "| 0.0010 |", "| x |"),
               "could not convert string to float: 'x'"),
    "nan figure": (lambda text: replace_once(text, "| 0.0010 |", "| nan |"),
                   "delay figure 'nan' is not a finite number"),
    "missing figure": (lambda text: replace_once(text, "| 0.0010 |", "| - |"),
                       "could not convert string to float: '-'"),
    "cell dropped": (lambda text: replace_once(text, "| 0.0010 |", "|"),
                     "11 cells, expected 12"),
    "load name": (lambda text: replace_once(text, "| middle |", "| heavy |"),
                  "load 'heavy' is none of"),
    "load on a C_in row": (lambda text: replace_once(text, f"| {PINS} | - |",
                                                     f"| {PINS} | 8.00 |"),
                           "load '8.00' fF on a C_in row"),
    "arc figure on a C_in row": (
        lambda text: replace_once(text, f"| {PINS} | - | 1.25 | - |",
                                  f"| {PINS} | - | 1.25 | 0.1 |"),
        "delay figure '0.1' on a cin row"),
    "header": (lambda text: text.replace("| step (ps) |", "| step (ns) |"),
               "does not start with its header"),
    "separator": (lambda text: replace_once(text, "|---|---|", "|---|",
                                            after=timestep.POINT_HEADER),
                  "no separator line"),
    "row after the table": (lambda text: text + "\n| inv_1 | A | none | 0.01 |\n",
                            "line 40 is a table row after the every-point table ended"),
    "past a limit": (lambda text: replace_once(text, "| 0.0010 |", "| 0.0510 |"),
                     "zero load 0 fF: delay 0.051 of the bound apart, limit 0.05"),
    "row twice": (lambda text: replace_once(text, "\n| inv_1 | A | none | 0.01 |",
                                            DUPLICATE + "\n| inv_1 | A | none | 0.01 |")
                  .replace("points: 12\n", "points: 13\n"),
                  "1 points have more than one row: arc inv_1 A side none s=0.01 ns zero"),
    "row moved": (lambda text: replace_once(text, "| 1.5 | zero |", "| 0.64 | zero |"),
                  "4 points have no row: arc inv_1 A side none s=0.64 ns middle; "),
    "two digests": (lambda text: text.replace("digest:", f"digest: {CASE_DIGEST}\ndigest:"),
                    "expected one line 'digest: <64 hex digits>'"),
    "short digest": (lambda text: text.replace(CASE_DIGEST, CASE_DIGEST[:-1]),
                     "expected one line 'digest: <64 hex digits>'"),
    "digest in capitals": (lambda text: text.replace(CASE_DIGEST, CASE_DIGEST.upper()),
                           "expected one line 'digest: <64 hex digits>'"),
    "no run": (lambda text: text.replace(f"run: {CASE_RUN}\n", ""),
               "expected one line 'run: NAME', found []"),
    "no count": (lambda text: text.replace("points: 12\n", ""),
                 "expected one line 'points: <number of table rows>', found []"),
    "wrong count": (lambda text: text.replace("points: 12\n", "points: 13\n"),
                    "has 12 rows, the page says 13"),
    "two sections": (lambda text: text + "\n## Every point\n",
                     "expected one '## Every point' section, found 2"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_page_fails(tmp_path, name):
    garble, reason = GARBLED[name]
    text = committed_page()
    garbled = garble(text)
    assert garbled != text
    path = write_page(tmp_path, garbled)
    with pytest.raises(TimestepError) as raised:
        parse_page(path)
    message = str(raised.value)
    assert message.startswith(f"{path}: ") and reason in message, message
    assert message.endswith("run `make timestep` and commit its pages")


def test_page_without_digest_is_stale(tmp_path):
    # a page of the format before the digest
    text = committed_page().replace(f"digest: {CASE_DIGEST}\n", "")
    path = write_page(tmp_path, text)
    with pytest.raises(TimestepError, match="no digest line; " + re.escape(STALE)):
        parse_page(path)


def test_missing_page_fails(tmp_path):
    with pytest.raises(TimestepError, match="committed time-step page is missing"):
        parse_page(tmp_path / "timestep.md")


# ----------------------------------------------------------------------------
# Sample points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("quantity", sorted(WORST))
@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_of_each_quantity_in_both_orders(quantity, order):
    kind = CIN_KIND if quantity == "cin" else ARC_KIND
    load = PINS if quantity == "cin" else "middle"
    places = [(0.32, load), (0.01, "zero" if kind == ARC_KIND else PINS)]
    rows = made_up_rows()
    larger, smaller = places[order], places[1 - order]
    for (transition, name), value in ((larger, WORST[quantity]),
                                      (smaller, 0.9 * WORST[quantity])):
        row = next(row for row in rows if row["input"] == transition
                   and row["load_name"] == name)
        row[quantity] = value
    found = worst_points(rows)[kind][quantity]
    assert (found["input"], found["load_name"]) == larger


def test_worst_points_skip_absent_quantities():
    rows = [dict(row, t_ov=None) for row in made_up_rows()]
    assert "t_ov" not in worst_points(rows)[ARC_KIND]
    assert set(worst_points(rows)[ARC_KIND]) == {"delay", "transition", "v_ov"}
    assert set(worst_points(rows)[CIN_KIND]) == {"cin"}


TRANSITIONS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.5)


def test_sample_plan_takes_ends_and_worst_points():
    rows = made_up_rows(TRANSITIONS, worst=[
        ("delay", 0.32, "middle"), ("transition", 0.32, "zero"), ("v_ov", 0.04, "largest"),
        ("cin", 0.16, PINS)])
    plan, reasons = sample_plan([ARC_KIND, CIN_KIND], TRANSITIONS, rows)
    # delay lies at 0.8 of its limit, transition at 0.6 and V_ov at 0.75
    assert plan == [(ARC_KIND, 0.01, 2), (ARC_KIND, 0.32, 2), (ARC_KIND, 1.5, 2),
                    (CIN_KIND, 0.01, 1), (CIN_KIND, 0.16, 1), (CIN_KIND, 1.5, 1)]
    assert reasons[(ARC_KIND, 0.32)] == ["worst delay at middle load"]
    assert reasons[(ARC_KIND, 1.5)] == ["end transition"]
    assert reasons[(CIN_KIND, 0.16)] == ["worst cin"]
    assert planned_points(plan)[:4] == [
        (*ARC_KIND, 0.01, "zero"), (*ARC_KIND, 0.01, "middle"), (*ARC_KIND, 0.32, "zero"),
        (*ARC_KIND, 0.32, "middle")]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_is_nearest_its_limit_in_both_orders(order):
    """Of two quantities, the one nearer its own limit sets the sample's worst point."""
    quantities = [("v_ov", 0.9 * V_OV_LIMIT), ("delay", 0.85 * timestep.FIGURE_LIMIT)]
    first, second = quantities[order], quantities[1 - order]
    rows = made_up_rows(TRANSITIONS)
    for (quantity, value), transition in ((first, 0.08), (second, 0.64)):
        row = next(row for row in rows if (row["input"], row["load_name"]) == (transition,
                                                                               "zero"))
        row[quantity] = value
    (quantity, row), = timestep.worst_point(rows)[ARC_KIND].items()
    assert quantity == "v_ov" and row["input"] == (0.08 if order == 0 else 0.64)


@pytest.mark.parametrize("order", [0, 1])
def test_sample_plan_follows_the_worst_in_both_orders(order):
    places = [(0.08, "largest"), (0.64, "zero")]
    larger, smaller = places[order], places[1 - order]
    rows = made_up_rows(TRANSITIONS, worst=[("delay", *larger)])
    row = next(row for row in rows if (row["input"], row["load_name"]) == smaller)
    row["delay"] = 0.9 * WORST["delay"]
    plan, reasons = sample_plan([ARC_KIND, CIN_KIND], TRANSITIONS, rows)
    arcs = {transition: pairs for kind, transition, pairs in plan if kind == ARC_KIND}
    assert arcs == {0.01: timestep.END_LOADS, larger[0]: LOAD_NAMES.index(larger[1]) + 1,
                    1.5: timestep.END_LOADS}
    assert reasons[(ARC_KIND, larger[0])] == [f"worst delay at {larger[1]} load"]


# ----------------------------------------------------------------------------
# Sample runs
# ----------------------------------------------------------------------------

def sample_page_for(job, tmp_path, digest=None, worst=(), rows=None):
    """A page of made-up figures over the job's inverter at the effort grid."""
    rows = rows or made_up_rows(tuple(job.kit.transitions), worst)
    path = tmp_path / "committed.md"
    path.write_text(timestep.page(rows, CASE_RUN, digest or timestep.job_digest(job), "drawn"))
    return path


def no_simulation(monkeypatch):
    def refuse(*_arguments, **_options):
        raise AssertionError("simulated before the page was checked")
    monkeypatch.setattr(flow.Job, "input_capacitance", refuse)
    monkeypatch.setattr(flow.Job, "run_decks", refuse)


def test_stale_page_fails_before_any_run(tmp_path, monkeypatch):
    build = tmp_path / "build"
    job = flow.Job("tt", ["inv_1"], 1, None, build=build)
    path = sample_page_for(job, tmp_path, digest=CASE_DIGEST)
    no_simulation(monkeypatch)
    with pytest.raises(TimestepError, match=rf"page digest {CASE_DIGEST}, checkout digest "
                                            rf"{timestep.job_digest(job)}: "
                                            + re.escape(STALE)):
        timestep.run_sample("tt", ["inv_1"], path, 1, build, "drawn")


def test_page_of_other_cells_fails_before_any_run(tmp_path, monkeypatch):
    build = tmp_path / "build"
    job = flow.Job("tt", ["inv_1"], 1, None, build=build)
    path = sample_page_for(job, tmp_path, rows=made_up_rows(tuple(job.kit.transitions))
                           + made_up_rows(tuple(job.kit.transitions), cell="buf_1"))
    no_simulation(monkeypatch)
    with pytest.raises(TimestepError, match="the page covers cells inv_1, buf_1, the sample "
                                            "was asked for inv_1"):
        timestep.run_sample("tt", ["inv_1"], path, 1, build, "drawn")


@pytest.mark.parametrize("rows, message", [
    (lambda transitions: [dict(row, side="B") for row in made_up_rows(transitions)],
     "deck kinds arc inv_1 A B; arc inv_1 A none; cin inv_1 A B; cin inv_1 A none"),
    (lambda transitions: made_up_rows(transitions[1:]), "not the effort grid"),
])
def test_page_of_other_points_fails_before_any_run(tmp_path, monkeypatch, rows, message):
    build = tmp_path / "build"
    job = flow.Job("tt", ["inv_1"], 1, None, build=build)
    path = sample_page_for(job, tmp_path, rows=rows(tuple(job.kit.transitions)))
    no_simulation(monkeypatch)
    with pytest.raises(TimestepError, match=message):
        timestep.run_sample("tt", ["inv_1"], path, 1, build, "drawn")


def test_sample_needs_a_page_for_each_view(tmp_path, capsys):
    status = cli.main(["timestep", "--view", "both", "--sample", str(COMMITTED_PAGE),
                       "--build", str(tmp_path)])
    assert status == 2
    assert "one page for each of the drawn and layout views, got 1" in capsys.readouterr().err


def test_stale_sample_fails_on_the_command_line(tmp_path, capsys):
    status = cli.main(["timestep", "--view", "drawn", "--cells", "inv_1", "--sample",
                       str(tmp_path / "absent.md"), "--build", str(tmp_path)])
    assert status == 1
    assert "committed time-step page is missing" in capsys.readouterr().err


def test_sample_runs_on_inv_1(tmp_path, capsys):
    build = tmp_path / "build"
    job = flow.Job("tt", ["inv_1"], 2, None, build=build)
    path = sample_page_for(job, tmp_path, worst=[
        ("delay", 0.32, "middle"), ("transition", 0.08, "zero"), ("cin", 0.16, PINS)])
    status = cli.main(["timestep", "--view", "drawn", "--cells", "inv_1", "--jobs", "2",
                       "--build", str(build), "--sample", str(path)])
    output = capsys.readouterr()
    assert status == 0, output.err
    assert f"of {path} (run {CASE_RUN})" in output.out
    text = (job.report / timestep.SAMPLE_PAGE).read_text()
    assert f"digest: {timestep.job_digest(job)}" in text.splitlines()
    assert f"page: {path} (run {CASE_RUN})" in text
    assert "| inv_1 | A | none | 0.32 | zero, middle | worst delay at middle load |" in text
    assert "| inv_1 | A | none | 1.5 | zero, middle | end transition |" in text
    assert "| inv_1 | A | none | 0.16 | 4 pins | worst cin |" in text
    assert "| 0.08 |" not in text.split(timestep.POINT_HEADER)[0]

    # every judged point of the sample is on the sample's own page
    lines = text.splitlines()
    first = lines.index(timestep.POINT_HEADER) + 2
    sampled = [timestep.parse_row(line) for line in lines[first:] if line.startswith("|")]
    assert {(row["kind"], row["input"], row["load_name"]) for row in sampled} == {
        ("arc", 0.01, "zero"), ("arc", 0.01, "middle"), ("arc", 0.32, "zero"),
        ("arc", 0.32, "middle"), ("arc", 1.5, "zero"), ("arc", 1.5, "middle"),
        ("cin", 0.01, PINS), ("cin", 0.16, PINS), ("cin", 1.5, PINS)}
