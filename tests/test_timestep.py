# ----------------------------------------------------------------------------
# test_timestep.py: time-step study limits, worst points and bad rows
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from twigs import flow, timestep
from twigs.cells import BUILT, get_cell
from twigs.kit import load_kit, model_subset
from twigs.measure import MeasureError
from twigs.pool import Deck, PoolError
from twigs.timestep import (CIN_LIMIT, T_OV_LIMIT, V_OV_LIMIT, TimestepError, check,
                            compare_capacitance, compare_edges, heaviest_loads,
                            measure_points, render, study, table)

PS = 1e-12
FF = 1e-15
VDD = 1.8
ARC_POINT = {"kind": "arc", "cell": "inv_1", "arc": "A", "side": "none", "input": 1.5,
             "step": 20 * PS, "load": 25 * FF}
CIN_POINT = {"kind": "cin", "cell": "inv_1", "arc": "A", "side": "none", "input": 1.5,
             "step": 20 * PS}
CIN = (2.05 * FF, 2.06 * FF)


def record(edge, **changes):
    values = {"step": 0, "edge": edge, "delay": 100 * PS, "transition": 10 * PS,
              "v_ov": 0.2, "t_ov": 15 * PS}
    return dict(values, **changes)


def arc_row(point=None, fall=None, rise=None, reference_fall=None, reference_rise=None):
    """Row of one point whose fall and rise records differ from the reference as given."""
    chosen = [record("fall", **(fall or {})), record("rise", **(rise or {}))]
    reference = [record("fall", **(reference_fall or {})),
                 record("rise", **(reference_rise or {}))]
    return compare_edges(dict(ARC_POINT, **(point or {})), chosen, reference)


def cin_row(point=None, chosen=CIN, reference=CIN):
    return compare_capacitance(dict(CIN_POINT, **(point or {})), chosen, reference)


def study_rows():
    """A complete set of rows for one cell, every point equal to its reference."""
    rows = []
    for transition in (0.01, 1.5):
        for load in (0.0, 25 * FF):
            rows.append(arc_row({"input": transition, "load": load}))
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
    worst = check(with_row(arc_row(fall=inside)))
    assert worst[quantity][0] < timestep.LIMITS[quantity]
    assert worst[quantity][0] > 0.98 * timestep.LIMITS[quantity]


@pytest.mark.parametrize("quantity", sorted(LIMIT_CASES))
def test_arc_limit_just_past_fails(quantity):
    _inside, past = LIMIT_CASES[quantity]
    rows = with_row(arc_row({"input": 0.01, "load": 0.0}, rise=past))
    with pytest.raises(TimestepError,
                       match=rf"inv_1 A side none s=0.01 ns 0 fF: rise {quantity} "):
        check(rows)


def test_capacitance_limit():
    inside = (CIN[0] * (1 + 0.99 * CIN_LIMIT), CIN[1])
    past = (CIN[0], CIN[1] * (1 - 1.01 * CIN_LIMIT))
    assert check(with_row(cin_row(chosen=inside), 2))["cin"][0] == pytest.approx(
        0.99 * CIN_LIMIT)
    with pytest.raises(TimestepError, match=r"inv_1 A side none s=1.5 ns 4 copies of the "
                                            r"pin: fall cin "):
        check(with_row(cin_row(chosen=past), 2))


@pytest.mark.parametrize("side", ["chosen", "reference"])
def test_overshoot_in_one_run_only(side):
    def row(v_ov):
        alone = {"v_ov": v_ov, "t_ov": 15 * PS}
        absent = {"v_ov": 0.0, "t_ov": None}
        if side == "chosen":
            return arc_row(fall=alone, reference_fall=absent)
        return arc_row(fall=absent, reference_fall=alone)

    inside = row(0.99 * V_OV_LIMIT)
    assert inside["alone"] == [("fall", pytest.approx(0.99 * V_OV_LIMIT))]
    assert inside["t_ov_edge"] == "rise"
    check(with_row(inside))
    with pytest.raises(TimestepError, match="fall output overshoots in one run only"):
        check(with_row(row(1.01 * V_OV_LIMIT)))


def test_no_overshoot_in_either_run():
    absent = {"v_ov": 0.0, "t_ov": None}
    row = arc_row(fall=absent, rise=absent, reference_fall=absent, reference_rise=absent)
    assert row["t_ov"] is None and row["alone"] == []
    check(with_row(row))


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
    small = arc_row({"input": 0.01, "load": 0.0}, fall={"transition": 10.05 * PS})
    large = arc_row({"input": 0.01, "load": 25 * FF}, fall={"transition": 10.08 * PS})
    rows[order[0]], rows[order[1]] = small, large
    worst = check(rows)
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
        check([])


@pytest.mark.parametrize("position, message", [
    (0, "3 arc rows, expected 4"), (2, "1 cin rows, expected 2"),
])
def test_missing_row_fails(position, message):
    rows = study_rows()
    del rows[position]
    with pytest.raises(TimestepError, match=message):
        check(rows)


def test_cell_without_capacitance_rows_fails():
    rows = [row for row in study_rows() if row["kind"] == "arc"]
    rows += [dict(row, cell="nand2_1") for row in study_rows() if row["kind"] == "cin"]
    with pytest.raises(TimestepError, match="both arc and C_in rows"):
        check(rows)


@pytest.mark.parametrize("changes, name", [
    ({"delay": None}, "delay"), ({"transition": math.nan}, "transition"),
    ({"v_ov": "0.001"}, "v_ov"), ({"t_ov": math.inf}, "t_ov"), ({"load": -1 * FF}, "load"),
    ({"load": None}, "load"), ({"alone": [("fall",)]}, "alone"),
    ({"alone": [("up", 0.001)]}, "alone"), ({"alone": None}, "alone"),
])
def test_garbled_arc_row_fails(changes, name):
    with pytest.raises(TimestepError, match=rf"row 0 \(.*\): {name} missing or not a number"):
        check(with_row(dict(arc_row(), **changes)))


@pytest.mark.parametrize("row", [{}, None, dict(study_rows()[0], kind="dc")])
def test_row_of_unknown_kind_fails(row):
    with pytest.raises(TimestepError, match="neither arc nor cin"):
        check(with_row(row))


def test_garbled_capacitance_row_fails():
    with pytest.raises(TimestepError, match=r"row 2 \(.*\): cin missing"):
        check(with_row(dict(cin_row(), cin=None), 2))


@pytest.mark.parametrize("records", [
    [record("fall")], [record("fall"), record("fall")],
    [record("fall"), record("rise"), record("rise")],
])
def test_records_without_both_edges_fail(records):
    with pytest.raises(TimestepError, match="expected one rise and one fall edge"):
        compare_edges(ARC_POINT, records, [record("fall"), record("rise")])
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
# Heaviest load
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


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def tran_steps(text):
    return [float(line.split()[4]) for line in text.splitlines()
            if line.split()[:1] == ["tran"]]


def test_render_pairs_every_point(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    studied = render(job, capacitance_of(job), {})
    states = sum(len(arc.sides) for cell in job.cells for arc in cell.arcs)
    pins = sum(len({arc.pin for arc in cell.arcs}) for cell in job.cells)
    transitions = len(kit.transitions)
    assert len(studied) == transitions * (states + pins)
    assert sorted({point["input"] for point, _chosen, _reference in studied}) == \
        sorted(kit.transitions)
    for point, chosen, reference in studied:
        assert chosen[1] != reference[1]
        steps = tran_steps(chosen[0])
        assert steps == pytest.approx([point["step"]] * len(steps), rel=1e-5) and steps
        assert tran_steps(reference[0]) == pytest.approx([step / 10 for step in steps],
                                                         rel=1e-5)
        if point["kind"] == "arc":
            alters = re.findall(r"^alter cload1 (\S+)$", chosen[0], re.MULTILINE)
            assert [float(load) for load in alters] == pytest.approx([0.0, 24 * FF])


def test_render_needs_every_built_cell(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path, names=("inv_1",))
    with pytest.raises(TimestepError, match="nand2_1, nor3_1, a21oi_1, xor2_1, mux2i_1, buf_1 not in the job"):
        render(job, capacitance_of(job), {})


def follows_input(path):
    """True where the deck's arc is positive unate: its output follows its input."""
    kit = load_kit()
    name = path.name[4:] if path.name.startswith("cin_") else path.name
    for arc in get_cell(kit, path.parent.name).arcs:
        if name.startswith(f"{arc.file_name}_side") or name == arc.file_name or \
                name.startswith(f"{arc.file_name}_s"):
            return arc.sense == "positive_unate"
    raise AssertionError(f"{path}: no arc of {path.parent.name} makes this deck")


def canned(rendered, offset_path=None, offset=0.0):
    """Parsed steps of every deck: settled, overshooting edges, and a delay offset."""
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
        shift = offset if path == offset_path else 0.0
        first, second = (-0.2, VDD + 0.2) if follows else (VDD + 0.2, -0.2)
        outputs.append([{"load": load, "delay1": 20 * PS + shift, "slew1": 10 * PS,
                         "extreme1": first, "settled1": low, "return1": 40 * PS,
                         "delay2": 30 * PS, "slew2": 12 * PS, "extreme2": second,
                         "settled2": high, "return2": 45 * PS} for load in loads])
    return outputs


def test_runs_paired_with_their_points(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    target = render(job, capacitance_of(job), {})[2][2][1]
    job.run_decks = lambda rendered, label, checks: canned(rendered, target, 0.5 * PS)
    rows = measure_points(job, capacitance_of(job), {})
    # two loads of every side state and one C_in row of every pin
    states = sum(len(arc.sides) for cell in job.cells for arc in cell.arcs)
    pins = sum(len({arc.pin for arc in cell.arcs}) for cell in job.cells)
    assert len(rows) == len(kit.transitions) * (2 * states + pins)
    moved = [row for row in rows if row["delay"]]
    assert len(moved) == 2
    assert {(row["cell"], row["arc"], row["input"]) for row in moved} == {
        ("nand2_1", "A", 0.01)}
    assert {row["delay_edge"] for row in moved} == {"fall"}
    assert moved[0]["delay"] == pytest.approx(0.5 / 2)


def test_study_passes_and_names_run(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    job.run_decks = lambda rendered, label, checks: canned(rendered)
    rows, worst = study(job, capacitance_of(job), {})
    assert worst["delay"][0] == 0
    markdown = table(rows, "tt-test-run")
    assert "run tt-test-run" in markdown
    lines = [line for line in markdown.splitlines() if line.startswith("| ")]
    assert len(lines) == 1 + len(rows)
    assert lines[1].split(" | ")[:3] == ["| inv_1", "A", "none"]


def test_study_fails_on_a_miss(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    target = render(job, capacitance_of(job), {})[0][2][1]
    job.run_decks = lambda rendered, label, checks: canned(rendered, target, 0.2 * PS)
    with pytest.raises(TimestepError, match="inv_1 A side none s=0.01 ns 0 fF: fall delay"):
        study(job, capacitance_of(job), {})


def test_study_needs_the_effort_grid(kit, corner, header, tmp_path, monkeypatch):
    job = fake_job(kit, corner, header, tmp_path)
    job.run_decks = lambda rendered, label, checks: canned(rendered)
    rows = measure_points(job, capacitance_of(job), {})
    monkeypatch.setattr(timestep, "measure_points", lambda *arguments: [
        row for row in rows if row["input"] != 0.64])
    with pytest.raises(TimestepError, match="not the effort grid"):
        study(job, capacitance_of(job), {})


def test_missing_run_fails(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    job.run_decks = lambda rendered, label, checks: canned(rendered)[:-1]
    with pytest.raises(TimestepError, match="results for"):
        measure_points(job, capacitance_of(job), {})


def test_unsettled_run_fails(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)

    def run_decks(rendered, label, checks):
        outputs = canned(rendered)
        outputs[0][1]["settled1"] = 0.5
        return outputs

    job.run_decks = run_decks
    with pytest.raises(TimestepError, match="step 1 .* has not settled"):
        measure_points(job, capacitance_of(job), {})


# ----------------------------------------------------------------------------
# Stage checks of the study's decks
# ----------------------------------------------------------------------------

def test_every_study_deck_gets_its_stage_check(kit, corner, header, tmp_path):
    job = fake_job(kit, corner, header, tmp_path)
    seen = {}

    def run_decks(rendered, label, checks):
        seen.update(rendered=rendered, label=label, checks=checks)
        return canned(rendered)

    job.run_decks = run_decks
    measure_points(job, capacitance_of(job), {})
    rendered, checks = seen["rendered"], seen["checks"]
    assert seen["label"] == "time step"
    assert len(checks) == len(rendered) == 2 * len(render(job, capacitance_of(job), {}))
    assert len({path for _text, path in rendered}) == len(rendered)

    # each check passes its own deck's settled output and names the deck when it fails
    for check, (_text, path), steps in zip(checks, rendered, canned(rendered)):
        found = check(steps)
        assert len(found) == 2 * len(steps), path
        spoiled = [dict(step, settled1=VDD / 2) for step in steps]
        with pytest.raises(MeasureError, match=re.escape(f"{path}: ") + ".*has not settled"):
            check(spoiled)


def first_points(render_whole, change=None):
    """render limited to inv_1 A and its C_in at the fastest transition."""
    def limited(job, capacitance, kit_grids):
        studied = render_whole(job, capacitance, kit_grids)[:2]
        fastest = min(job.kit.transitions)
        assert [(point["kind"], point["cell"], point["input"]) for point, *_pair in studied] \
            == [("arc", "inv_1", fastest), ("cin", "inv_1", fastest)]
        return change(studied) if change else studied
    return limited


def test_failed_study_deck_is_not_cached(tmp_path, monkeypatch):
    job = flow.Job("tt", list(BUILT), 3, None, build=tmp_path / "build",
                   cache=tmp_path / "cache")
    capacitance = capacitance_of(job)
    whole = timestep.render
    failing = []

    # the reference run of the arc point judged on windows far shorter than its delays
    def shorten(studied):
        point, chosen, (text, path, plan) = studied[0]
        short = dict(plan, windows=[1e-15] * len(plan["windows"]))
        failing.append(Deck(path, text))
        return [(point, chosen, (text, path, short))] + studied[1:]

    monkeypatch.setattr(timestep, "render", first_points(whole, shorten))
    with pytest.raises(PoolError, match="is longer than the window") as raised:
        measure_points(job, capacitance, {})
    deck = failing[0]
    assert str(raised.value).startswith(f"{deck.path}: step 0 ")
    assert job.pool.lookup(job.pool.key(deck)) is None

    # the same decks with their own plans pass and are cached
    monkeypatch.setattr(timestep, "render", first_points(whole))
    rows = measure_points(job, capacitance, {})
    assert [row["kind"] for row in rows] == ["arc", "arc", "cin"]
    studied = first_points(whole)(job, capacitance, {})
    for _point, *pair in studied:
        for text, path, _plan in pair:
            assert job.pool.lookup(job.pool.key(Deck(path, text))) is not None, path


def test_table_marks_absent_values():
    absent = {"v_ov": 0.0, "t_ov": None}
    rows = [arc_row(fall=absent, rise=absent, reference_fall=absent, reference_rise=absent),
            cin_row()]
    lines = table(rows, "tt-test-run").splitlines()
    assert lines[-2].split(" | ")[-2:] == ["-", "- |"]
    assert lines[-1].split(" | ")[-5:] == ["-", "-", "-", "-", "0.0000 |"]


def test_worst_line_names_every_limit():
    worst = check(study_rows())
    line = timestep.worst_line(worst)
    assert line.startswith("delay 0 of the bound (limit 0.05 of the bound)")
    assert "v_ov 0 mV (limit 2 mV)" in line and "cin 0 % (limit 0.25 %)" in line
    assert "t_ov none" in timestep.worst_line({})


def test_short_table_picks_worst_transition():
    rows = study_rows()
    rows[0] = arc_row({"input": 0.01, "load": 0.0}, fall={"delay": 100.1 * PS})
    rows[3] = arc_row({"input": 1.5, "load": 0.0}, rise={"delay": 100.2 * PS})
    lines = timestep.short_table(rows, "tt-test-run").splitlines()
    assert "run tt-test-run" in lines[0]
    assert lines[4].startswith("| inv_1 | A | none | zero | 0.0400 at 1.5 | 0.0000 at 0.01 ")

    # the same two values in the other order
    rows[0] = arc_row({"input": 0.01, "load": 0.0}, fall={"delay": 100.2 * PS})
    rows[3] = arc_row({"input": 1.5, "load": 0.0}, rise={"delay": 100.1 * PS})
    lines = timestep.short_table(rows, "tt-test-run").splitlines()
    assert lines[4].startswith("| inv_1 | A | none | zero | 0.0400 at 0.01 ")
    assert [line.split(" | ")[3] for line in lines[4:]] == ["zero", "heaviest", "4 pins"]
