# ----------------------------------------------------------------------------
# test_refine.py: slowest side state and table refinement
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from twigs import flow, libwrite
from twigs.cells import Arc, Cell
from twigs.flow import EDGES, QUANTITY_OF, REFINE_ROUNDS, key
from twigs.libwrite import TableIndex

# fixtures and fitted arcs shared with the writer tests
from test_libwrite import (GRID_H, GRID_S, INVERTER, cell_rows, inverter,  # noqa: F401
                           nor, same_model)

PS = 1e-12
S_REF = 0.01
FIT_H = (1.0, 2.0, 4.0, 6.0, 8.0, 12.0)
BASE = 100.0                   # ps
HEIGHT = 20.0                  # ps, of every tent level


@pytest.fixture
def a21oi():
    return Cell(name="a21oi_1", kit_name="sky130_fd_sc_hd__a21oi_1", inputs=("A1", "A2", "B1"),
                output="Y", function="(!((A1&A2)|B1))",
                arcs=(Arc("B1", "negative_unate", ((("A1", 1), ("A2", 0)),
                                                   (("A1", 0), ("A2", 1)))),))


# ----------------------------------------------------------------------------
# Slowest side state, by edge and point (design review T1)
# ----------------------------------------------------------------------------

def side_store(cell, delays, points=FIT_H):
    """Store of the first arc, delays[side] = (rise, fall) in ps at h = 1, each growing
    with h at a slope of its own: rise 5 ps and fall 4 ps per h, plus 1 ps for side 1."""
    arc = cell.arcs[0]
    store = {}
    for side, (rise, fall) in enumerate(delays):
        data = store.setdefault((cell.name, arc.name, side), {})
        for h in points:
            data[key(S_REF, h)] = {
                "rise": {"delay": (rise + (5.0 + side) * h) * PS, "side": side},
                "fall": {"delay": (fall + (4.0 + side) * h) * PS, "side": side}}
    return store


def chosen(store, cell):
    data = flow.side_data(store, cell, cell.arcs[0])
    return {h: (data[key(S_REF, h)]["rise"]["side"], data[key(S_REF, h)]["fall"]["side"])
            for h in FIT_H}


@pytest.mark.parametrize("delays, slowest", [
    (((30.0, 28.0), (40.0, 38.0)), (1, 1)),
    (((50.0, 48.0), (30.0, 28.0)), (0, 0)),
])
def test_slowest_state_in_both_orders(a21oi, delays, slowest):
    """Side 0 far slower, then side 1 far slower: every point takes the slower one."""
    found = chosen(side_store(a21oi, delays), a21oi)
    assert set(found.values()) == {slowest}
    data = flow.side_data(side_store(a21oi, delays), a21oi, a21oi.arcs[0])
    expected = max(delays[0][0] + 5.0 * 4.0, delays[1][0] + 6.0 * 4.0) * PS
    assert data[key(S_REF, 4.0)]["rise"]["delay"] == pytest.approx(expected)


def test_slowest_state_differs_by_edge(a21oi):
    """Rise slower on side 0 and fall slower on side 1 at every point."""
    found = chosen(side_store(a21oi, ((60.0, 20.0), (30.0, 40.0))), a21oi)
    assert set(found.values()) == {(0, 1)}


@pytest.mark.parametrize("delays", [((34.0, 30.0), (30.0, 27.0)), ((30.0, 27.0), (34.0, 30.0))])
def test_states_that_cross_between_points(a21oi, delays):
    """Side 1 grows 1 ps per h faster, so whichever starts slower is overtaken or pulls
    away: each fan-out takes the state that is slower there."""
    store = side_store(a21oi, delays)
    found = chosen(store, a21oi)
    for h in FIT_H:
        for index, edge in enumerate(EDGES):
            values = [store[("a21oi_1", "B1", side)][key(S_REF, h)][edge]["delay"]
                      for side in (0, 1)]
            assert found[h][index] == int(np.argmax(values))
    if delays[0][0] > delays[1][0]:
        # 34 + 5h against 30 + 6h: side 0 below h = 4, side 1 above it
        assert found[1.0] == (0, 0) and found[12.0] == (1, 1)
    else:
        assert set(found.values()) == {(1, 1)}


def test_only_points_of_every_state_are_tabled(a21oi):
    store = side_store(a21oi, ((30.0, 28.0), (34.0, 31.0)))
    del store[("a21oi_1", "B1", 1)][key(S_REF, 12.0)]
    data = flow.side_data(store, a21oi, a21oi.arcs[0])
    assert key(S_REF, 12.0) not in data and key(S_REF, 8.0) in data


def drop_side(store):
    del store[("a21oi_1", "B1", 1)]


def drop_edge(store):
    del store[("a21oi_1", "B1", 1)][key(S_REF, 4.0)]["fall"]


def garble_delay(store):
    store[("a21oi_1", "B1", 0)][key(S_REF, 4.0)]["rise"]["delay"] = math.nan


@pytest.mark.parametrize("damage", [drop_side, drop_edge, garble_delay])
def test_slowest_state_missing_data(a21oi, damage):
    store = side_store(a21oi, ((30.0, 28.0), (34.0, 31.0)))
    damage(store)
    with pytest.raises(flow.RunError, match="sky130_fd_sc_hd__a21oi_1 B1 side"):
        flow.side_data(store, a21oi, a21oi.arcs[0])


def test_side_counts_per_edge(a21oi):
    store = side_store(a21oi, ((34.0, 30.0), (30.0, 27.0)))
    data = flow.side_data(store, a21oi, a21oi.arcs[0])
    counts = flow.side_counts(data, a21oi.arcs[0], "rise")
    # 34 + 5h against 30 + 6h: side 0 at h = 1 and 2, equal at 4 (the first kept), side 1 above
    assert counts == {"A1&!A2": 3, "!A1&A2": 3}


def test_side_states_report_every_state(a21oi):
    """Each state's own headline terms and delays, whichever is tabled."""
    from types import SimpleNamespace

    from twigs import effort, report

    store = side_store(a21oi, ((34.0, 30.0), (30.0, 27.0)))
    kit = SimpleNamespace(s_ref=S_REF, fit_fanouts=FIT_H)
    tau = 10 * PS
    found = flow.side_states(store, [a21oi], kit, tau)
    assert [(item["state"], item["edge"]) for item in found] == [
        ("A1&!A2", "rise"), ("A1&!A2", "fall"), ("!A1&A2", "rise"), ("!A1&A2", "fall")]

    # side 1 rises by 6 ps per h: g is 0.6 in a 10 ps tau, before the q term
    rise_1 = found[2]
    expected = effort.fit_headline(FIT_H, [(30.0 + 6.0 * h) * PS for h in FIT_H], tau)
    assert (rise_1["g"], rise_1["p"]) == (pytest.approx(expected.g), pytest.approx(expected.p))
    assert rise_1["delays"]["4"] == pytest.approx(54.0 * PS)

    data = flow.side_data(store, a21oi, a21oi.arcs[0])
    fits = [{"cell": "a21oi_1", "arc": "B1", "edge": edge,
             "sides": flow.side_counts(data, a21oi.arcs[0], edge)} for edge in EDGES]
    lines = report.side_state_lines({"side_states": found, "fits": fits})
    row = next(line for line in lines if line.startswith("| a21oi_1 | B1 | !A1&A2 | rise"))
    assert row.split("|")[-2].strip() == "3"
    assert "| 54.00 |" in row


def test_one_state_arcs_have_no_side_report(a21oi):
    from types import SimpleNamespace

    single = Cell(name="inv_1", kit_name="sky130_fd_sc_hd__inv_1", inputs=("A",), output="Y",
                  function="(!A)", arcs=(Arc("A", "negative_unate", ((),)),))
    store = {("inv_1", "A", 0): {key(S_REF, h): {"rise": {"delay": h * PS},
                                                  "fall": {"delay": h * PS}} for h in FIT_H}}
    kit = SimpleNamespace(s_ref=S_REF, fit_fanouts=FIT_H)
    assert flow.side_states(store, [single], kit, 10 * PS) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_capacitance_is_the_largest_over_states(order):
    """Rise largest in one state and fall in the other, listed in both orders."""
    rows = [{"arc": "A0_!S", "state": "!S&!A1", "values": (2.40e-15, 2.10e-15)},
            {"arc": "A0_!S", "state": "!S&A1", "values": (2.30e-15, 2.25e-15)}]
    states = {("mux2i_1", "A0"): [rows[index] for index in order]}
    assert flow.largest_capacitance(states) == {("mux2i_1", "A0"): (2.40e-15, 2.25e-15)}


def test_pin_without_a_measured_state_fails():
    with pytest.raises(flow.RunError, match="mux2i_1 A0: no input capacitance measured"):
        flow.largest_capacitance({("mux2i_1", "A0"): []})


def test_capacitance_of_each_state_is_reported():
    from twigs import report

    summary = {"capacitance_states": {
        "inv_1 A": [{"arc": "A", "state": "none", "values": (2.3e-15, 2.2e-15)}],
        "mux2i_1 A0": [{"arc": "A0_!S", "state": "!S&!A1", "values": (2.40e-15, 2.10e-15)},
                       {"arc": "A0_!S", "state": "!S&A1", "values": (2.30e-15, 2.25e-15)}]}}
    lines = report.capacitance_state_lines(summary)
    rows = [line for line in lines if line.startswith("| mux2i_1")]
    assert rows == ["| mux2i_1 | A0 | A0_!S | !S&!A1 | 2.4000 | 2.1000 |",
                    "| mux2i_1 | A0 | A0_!S | !S&A1 | 2.3000 | 2.2500 |"]
    assert not any(line.startswith("| inv_1") for line in lines)
    assert report.capacitance_state_lines({"capacitance_states": {
        "inv_1 A": summary["capacitance_states"]["inv_1 A"]}}) == []


# ----------------------------------------------------------------------------
# Table refinement
# ----------------------------------------------------------------------------

def tents(heights):
    """100 ps, plus on the last transition interval one row of tents per level.

    Level k holds 2**k tents peaking at the midpoints left after k splits, so the
    table misses the model by heights[k] at each of them, and is exact once every
    level is split.
    """
    low, high = GRID_S[-2], GRID_S[-1]

    def model(transition, h):
        u = (np.asarray(transition, float) - low) / (high - low)
        inside = (u >= 0.0) & (u <= 1.0)
        bumps = sum(height * (1.0 - np.abs(2.0 * np.mod(u * 2 ** level, 1.0) - 1.0))
                    for level, height in enumerate(heights))
        return (BASE + np.where(inside, bumps, 0.0) + 0.0 * np.asarray(h)) * PS
    return model


def entry(models, transition, h):
    return {edge: {quantity: float(models[QUANTITY_OF[(quantity, edge)]](transition, h))
                   for quantity in ("delay", "transition")} for edge in EDGES}


class Bench:
    """Arcs with their models, and direct runs that follow measured surfaces."""

    def __init__(self, models, measured=None):
        self.models = models
        self.measured = measured or models
        self.indexes = {name: TableIndex(list(GRID_S), list(GRID_H)) for name in models}
        self.runs = {name: {} for name in models}
        self.simulated = []
        for name, index in self.indexes.items():
            self.add(name, index.inner_points() + index.points())

    def add(self, name, points):
        for transition, h in points:
            self.runs[name][key(transition, h)] = entry(self.measured[name], transition, h)

    def simulate(self, wanted):
        self.simulated.append(wanted)
        for name, by_transition in wanted.items():
            self.add(name, [(transition, h) for transition, fanouts in by_transition.items()
                            for h in fanouts])

    def refine(self, monkeypatch):
        """Final indexes, checks, and the number of checks of each arc."""
        counts = {name: 0 for name in self.models}
        check_inner = libwrite.check_inner

        def counted(index, models, direct):
            name = next(name for name in self.models if self.models[name] is models)
            counts[name] += 1
            return check_inner(index, models, direct)
        monkeypatch.setattr(libwrite, "check_inner", counted)
        indexes, checks = flow.refine_tables(self.models, self.indexes, self.runs, self.simulate)
        return indexes, checks, counts


def arc_models(cell, models_by_arc):
    return {(cell.name, arc.name): models_by_arc[arc.name] for arc in cell.arcs}


def test_arc_missing_after_last_round(tmp_path, monkeypatch, inverter, nor):
    inverter_rows, _ = cell_rows(inverter, {})
    nor_rows, nor_models = cell_rows(nor, {})
    missing = ("inv_1", "A")
    models = {missing: same_model(tents([HEIGHT] * (REFINE_ROUNDS + 1)))}
    models.update(arc_models(nor, nor_models))
    bench = Bench(models)
    indexes, checks, counts = bench.refine(monkeypatch)

    # refinement stops at the round limit
    assert counts[missing] == REFINE_ROUNDS + 1
    assert len(bench.simulated) == REFINE_ROUNDS
    assert all(list(wanted) == [missing] for wanted in bench.simulated)
    assert len(indexes[missing].transitions) == len(GRID_S) + 2 ** REFINE_ROUNDS - 1
    assert indexes[missing].fanouts == GRID_H
    check = checks[missing]
    lowest = BASE + HEIGHT + HEIGHT * (2 ** REFINE_ROUNDS - 1) / 2 ** REFINE_ROUNDS
    assert check.worst == pytest.approx(HEIGHT / (0.05 * lowest), rel=1e-6)
    assert check.worst > 1.0
    assert check.model_worst < 1e-6

    # the other cell meets the bound on its first table
    for arc in nor.arcs:
        name = (nor.name, arc.name)
        assert counts[name] == 1
        assert checks[name].worst <= 1.0
        assert indexes[name] == TableIndex(GRID_S, GRID_H)

    # decision
    included, excluded = flow.decide_cells([inverter, nor], inverter_rows + nor_rows, checks)
    assert included == [nor]
    (cell, figure, where), = excluded
    assert cell is inverter
    assert figure == check.worst
    assert where.startswith("A ") and "table at inner point" in where

    # pending list
    pending = tmp_path / "pending"
    shutil.copy(flow.PENDING, pending)
    flow.update_pending(pending, "tt", [inverter, nor], excluded)
    row = f"twigs:liberty:{INVERTER}/tt/present"
    written = [line for line in pending.read_text().splitlines() if line.split()[:1] == [row]]
    assert len(written) == 1
    reason = written[0].split(None, 1)[1]
    assert "model misses" in reason and f"{check.worst:.2f}" in reason


@pytest.mark.parametrize("levels, kept", [(REFINE_ROUNDS, True), (REFINE_ROUNDS + 1, False)])
def test_round_limit_edge(monkeypatch, inverter, levels, kept):
    rows, _ = cell_rows(inverter, {})
    name = ("inv_1", "A")
    bench = Bench({name: same_model(tents([HEIGHT] * levels))})
    indexes, checks, counts = bench.refine(monkeypatch)
    assert counts[name] == REFINE_ROUNDS + 1
    assert (checks[name].worst <= 1.0) == kept
    included, _excluded = flow.decide_cells([inverter], rows, checks)
    assert (included == [inverter]) == kept


@pytest.mark.parametrize("ratio, rounds", [(0.99, 2), (1.01, 3)])
def test_bound_edge_after_one_split(monkeypatch, inverter, ratio, rounds):
    # after the split at 1.07 ns the table misses the level 1 tents by ratio
    rows, _ = cell_rows(inverter, {})
    name = ("inv_1", "A")
    second = ratio * 0.05 * (BASE + HEIGHT / 2) / (1.0 - 0.05 * ratio)
    bench = Bench({name: same_model(tents([HEIGHT, second]))})
    indexes, checks, counts = bench.refine(monkeypatch)
    assert counts[name] == rounds
    assert len(indexes[name].transitions) == len(GRID_S) + 2 ** (rounds - 1) - 1
    if rounds == 2:
        assert checks[name].worst == pytest.approx(ratio, rel=1e-6)
    else:
        assert checks[name].worst < 1e-6
    included, _excluded = flow.decide_cells([inverter], rows, checks)
    assert included == [inverter]


def root_in_load(k):
    """100 ps plus k ps times the square root of h - 1 from h = 1: the chord of the first
    load interval, [1, 2], misses by 0.25 k at its quarter and by 0.207 k at its centre."""
    def model(transition, h):
        return (100.0 + k * np.sqrt(np.asarray(h, float) - 1.0)
                + 0.0 * np.asarray(transition)) * PS
    return model


@pytest.mark.parametrize("ratio, rounds", [(0.99, 1), (1.01, 2)])
def test_quarter_miss_adds_its_load(monkeypatch, inverter, ratio, rounds):
    rows, _ = cell_rows(inverter, {})
    name = ("inv_1", "A")
    k = ratio * 5.0 / (0.25 - 0.025 * ratio)
    bench = Bench({name: same_model(root_in_load(k))})
    indexes, checks, counts = bench.refine(monkeypatch)
    assert counts[name] == rounds
    assert indexes[name].transitions == GRID_S
    if rounds == 1:
        assert indexes[name].fanouts == GRID_H
        assert checks[name].worst == pytest.approx(ratio, rel=1e-9)
        assert bench.simulated == []
    else:
        assert indexes[name].fanouts == sorted(GRID_H + [1.25])
        assert checks[name].worst < 0.6

        # the new load's table points and the inner points of both new cells were run
        wanted = bench.simulated[0][name]
        for s0, s1 in zip(GRID_S, GRID_S[1:]):
            assert wanted[(s0 + s1) / 2] >= {1.0625, 1.125, 1.1875, 1.4375, 1.625, 1.8125}
        assert all(1.25 in wanted[transition] for transition in GRID_S)
    included, _excluded = flow.decide_cells([inverter], rows, checks)
    assert included == [inverter]


def test_model_miss_settles_at_once(monkeypatch, inverter):
    rows, models = cell_rows(inverter, {})
    name = ("inv_1", "A")
    missed = (GRID_S[-2] + GRID_S[-1]) / 2, (GRID_H[-2] + GRID_H[-1]) / 2
    measured = dict(models["A"])
    model = models["A"]["cell_fall"]
    measured["cell_fall"] = lambda transition, h: float(model(transition, h)) * (
        1.10 if (transition, h) == missed else 1.0)
    bench = Bench({name: models["A"]}, {name: measured})
    indexes, checks, counts = bench.refine(monkeypatch)
    assert counts[name] == 1
    assert bench.simulated == []
    assert indexes[name] == TableIndex(GRID_S, GRID_H)
    assert checks[name].model_worst == pytest.approx(0.10 / 0.055, rel=1e-6)
    assert checks[name].model_where == ("cell_fall",) + missed
    included, excluded = flow.decide_cells([inverter], rows, checks)
    assert included == []
    (_cell, figure, where), = excluded
    assert figure == max(checks[name].worst, checks[name].model_worst)
    assert "cell_fall" in where and "inner point s=1.07 ns h=10" in where


def off_at(models, quantity, points):
    """Measured surfaces: the models, with quantity scaled at each point by its factor."""
    measured = dict(models)
    model = models[quantity]
    measured[quantity] = lambda transition, h: float(model(transition, h)) * points.get(
        (transition, h), 1.0)
    return measured


def test_table_point_miss_settles_at_once(monkeypatch, inverter):
    """A direct run a third below the model at one of the table's own points (0.08 ns, h = 1),
    where the table holds the model's value: a model miss, and the cell is left out."""
    rows, models = cell_rows(inverter, {})
    name = ("inv_1", "A")
    bench = Bench({name: models["A"]},
                  {name: off_at(models["A"], "fall_transition", {(0.08, 1.0): 2 / 3})})
    indexes, checks, counts = bench.refine(monkeypatch)
    assert counts[name] == 1 and bench.simulated == []
    check = checks[name]
    assert check.worst <= 1.0 and check.model_worst <= 1.0
    assert check.grid_where == ("fall_transition", 0.08, 1.0)
    model = float(models["A"]["fall_transition"](0.08, 1.0))
    assert check.grid_worst == pytest.approx(model / 3 / max(0.05 * model * 2 / 3, 2 * PS))
    assert check.grid_worst > 1.0
    included, excluded = flow.decide_cells([inverter], rows, checks)
    assert included == []
    (_cell, figure, where), = excluded
    assert figure == check.grid_worst
    assert "fall_transition table at its point s=0.08 ns h=1" in where


@pytest.mark.parametrize("first, second", [(1.02, 1.04), (1.04, 1.02)])
def test_worst_table_point_in_both_orders(monkeypatch, inverter, first, second):
    _rows, models = cell_rows(inverter, {})
    name = ("inv_1", "A")
    points = {(0.02, 1.0): first, (1.50, 12.0): second}
    bench = Bench({name: models["A"]}, {name: off_at(models["A"], "cell_rise", points)})
    _indexes, checks, _counts = bench.refine(monkeypatch)
    larger = max(points, key=points.get)
    assert checks[name].grid_where == ("cell_rise",) + larger


def test_table_point_left_unsimulated(monkeypatch):
    """A point added to the table's index is run before the table is judged on it."""
    name = ("inv_1", "A")
    bench = Bench({name: same_model(tents([HEIGHT]))})
    grid_points = set(bench.indexes[name].points())
    run_midpoints_only = bench.simulate

    def simulate(wanted):
        run_midpoints_only({arc: {transition: {h for h in fanouts
                                               if (transition, h) not in grid_points
                                               and h in GRID_H + [0.25, 0.75, 1.5, 3.0, 5.0,
                                                                  7.0, 10.0]
                                               and transition != 1.07}
                                  for transition, fanouts in by_transition.items()}
                            for arc, by_transition in wanted.items()})
        # the new row at 1.07 ns is left out at the table's own fan-outs
        for transition, h in [(1.07, h) for h in GRID_H]:
            bench.runs[name].pop(key(transition, h), None)
        for transition, h in TableIndex([GRID_S[-2], 1.07, GRID_S[-1]], GRID_H).inner_points():
            bench.runs[name][key(transition, h)] = entry(bench.measured[name], transition, h)
    bench.simulate = simulate
    with pytest.raises(flow.RunError, match="inv_1 A: no direct run at table point s=1.07"):
        bench.refine(monkeypatch)


def test_midpoint_left_unsimulated(monkeypatch):
    name = ("inv_1", "A")
    bench = Bench({name: same_model(tents([HEIGHT]))})
    bench.simulate = lambda wanted: None
    with pytest.raises(flow.RunError, match="inv_1 A: no direct run at inner point s=0.855"):
        bench.refine(monkeypatch)
