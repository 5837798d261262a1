# ----------------------------------------------------------------------------
# test_libwrite.py: Liberty writer, inner points and cells left out
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from twigs import effort, flow, libwrite
from twigs.cells import Arc, Cell
from twigs.kit import load_kit
from twigs.libwrite import (QUANTITIES, ArcLiberty, CellLiberty, InnerCheck, TableIndex,
                            WriteError, axis_to_split, bilinear, check_grid, check_inner,
                            library_text, refined)
from twigs.liberty import (TABLE_VARIABLES, Table, _numbers, _text, read_cells,
                           read_header)

PS = 1e-12
FF = 1e-15
GRID_S = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.50]
GRID_H = [1.0, 2.0, 4.0, 6.0, 8.0, 12.0]
HELD_H = [3.0, 5.0, 7.0, 9.0, 10.0, 11.0]
LAST_MIDPOINT = (0.64 + 1.50) / 2
EDGES = ("rise", "fall")
QUANTITY_OF = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("transition", "rise"): "rise_transition",
               ("transition", "fall"): "fall_transition"}
INVERTER = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor3_1"
NAND = "sky130_fd_sc_hd__nand2_1"
BUFFER = "sky130_fd_sc_hd__buf_1"
CORNER = SimpleNamespace(name="tt", vdd=1.8, temperature=25.0)
SWEPT = (1.0, 12.0, 0.01, 1.50)

# bilinear probe table, every corner of every cell different
AXIS_1 = [0.01, 0.16, 0.64, 1.50]
AXIS_2 = [1.0, 4.0, 12.0]
VALUES = np.array([[10.0, 13.0, 19.0],
                   [17.0, 22.0, 31.0],
                   [23.0, 30.0, 44.0],
                   [26.0, 35.0, 53.0]])


@pytest.fixture(scope="module")
def header():
    return read_header(load_kit().corner("tt").liberty)


def by_hand(x0, x1, y0, y1, f00, f10, f01, f11, x, y):
    """Bilinear value from the four corners, fij at (xi, yj)."""
    area = (x1 - x0) * (y1 - y0)
    return (f00 * (x1 - x) * (y1 - y) + f10 * (x - x0) * (y1 - y)
            + f01 * (x1 - x) * (y - y0) + f11 * (x - x0) * (y - y0)) / area


def same_model(function):
    return {quantity: function for quantity in QUANTITIES}


def direct_runs(model, index, scale=None):
    """Direct values at every midpoint, the model times an optional factor per point."""
    runs = {}
    for point in index.inner_points():
        factor = 1.0 if scale is None else scale(point)
        runs[point] = {quantity: float(model(*point)) * factor for quantity in QUANTITIES}
    return runs


def plain_arc(pin="A", cin=2.3 * FF, fanouts=GRID_H, transitions=GRID_S, swept=SWEPT,
              models=None):
    return ArcLiberty(pin=pin, sense="negative_unate", when="",
                      index=TableIndex(list(transitions), list(fanouts)), cin=cin,
                      models=models or same_model(bilinear_model), swept=swept)


def plain_cell(name, arcs, pins=None):
    pins = pins or {arc.pin: (arc.cin * 1.02, arc.cin * 0.98) for arc in arcs}
    return CellLiberty(name=name, area=3.75, function="(!A)", output="Y", pins=pins,
                       leakage=[("!A", 1.2e-12), ("A", 3.4e-12)], arcs=arcs)


def bilinear_model(transition, h):
    return (60.0 + 6.0 * h + 30.0 * transition + 4.0 * transition * h) * PS


# ----------------------------------------------------------------------------
# Bilinear reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, y, i, j", [
    (0.30, 2.5, 1, 0),
    (LAST_MIDPOINT, 10.0, 2, 1),
    (1.20, 5.0, 2, 1),
    (0.05, 7.0, 0, 1),
])
def test_bilinear_off_grid(x, y, i, j):
    expected = by_hand(AXIS_1[i], AXIS_1[i + 1], AXIS_2[j], AXIS_2[j + 1],
                       VALUES[i, j], VALUES[i + 1, j], VALUES[i, j + 1], VALUES[i + 1, j + 1],
                       x, y)
    assert bilinear(AXIS_1, AXIS_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_bilinear_last_interval_by_hand():
    # (1.07, 10): u = 0.43 / 0.86 = 0.5, v = 6 / 8 = 0.75
    expected = 0.5 * 0.25 * 30.0 + 0.5 * 0.25 * 35.0 + 0.5 * 0.75 * 44.0 + 0.5 * 0.75 * 53.0
    assert bilinear(AXIS_1, AXIS_2, VALUES, LAST_MIDPOINT, 10.0) == pytest.approx(expected)


def test_bilinear_at_limits():
    assert bilinear(AXIS_1, AXIS_2, VALUES, 0.01, 1.0) == pytest.approx(10.0)
    assert bilinear(AXIS_1, AXIS_2, VALUES, 1.50, 12.0) == pytest.approx(53.0)
    assert bilinear(AXIS_1, AXIS_2, VALUES, 1.50, 1.0) == pytest.approx(26.0)


@pytest.mark.parametrize("x, y, label", [
    (0.01 - 1e-9, 4.0, "index_1"),
    (1.50 + 1e-9, 4.0, "index_1"),
    (0.50, 1.0 - 1e-9, "index_2"),
    (0.50, 12.0 + 1e-9, "index_2"),
    (2.00, 4.0, "index_1"),
    (0.50, 0.0, "index_2"),
])
def test_bilinear_outside(x, y, label):
    with pytest.raises(WriteError, match=label):
        bilinear(AXIS_1, AXIS_2, VALUES, x, y)


@pytest.mark.parametrize("x, y", [
    (0.01, 1.0), (0.30, 2.5), (LAST_MIDPOINT, 10.0), (1.20, 5.0), (1.50, 12.0), (0.64, 7.0),
])
def test_bilinear_agrees_with_reader(x, y):
    table = Table(np.array(AXIS_1), np.array(AXIS_2), VALUES, Path("probe.lib"), 1)
    assert bilinear(AXIS_1, AXIS_2, VALUES, x, y) == pytest.approx(table.bilinear(x, y),
                                                                   rel=1e-12)


# ----------------------------------------------------------------------------
# Midpoints
# ----------------------------------------------------------------------------

def test_inner_points_of_effort_grid():
    points = TableIndex(GRID_S, GRID_H).inner_points()
    assert len(points) == 7 * 5 * 3
    transitions = sorted({transition for transition, _h in points})
    assert transitions[-1] == pytest.approx(1.07)
    assert transitions == pytest.approx([0.015, 0.03, 0.06, 0.12, 0.24, 0.48, 1.07])
    assert sorted({h for _transition, h in points}) == pytest.approx(
        [1.25, 1.5, 1.75, 2.5, 3.0, 3.5, 4.5, 5.0, 5.5, 6.5, 7.0, 7.5, 9.0, 10.0, 11.0])


def test_bilinear_model_passes_everywhere():
    index = TableIndex(GRID_S, GRID_H)
    check = check_inner(index, same_model(bilinear_model), direct_runs(bilinear_model, index))
    assert check.worst < 1e-6
    assert check.model_worst < 1e-6
    assert check.additions == {"transitions": set(), "fanouts": set()}


def curved_in_transition(transition, h):
    return (40.0 + 5.0 * h + 80.0 * np.sin(np.pi * transition / 1.5)) * PS


def curved_in_fanout(transition, h):
    return (10.0 + 30.0 * transition + 200.0 / h) * PS


def test_curve_in_transition_splits_transition():
    index = TableIndex(GRID_S, GRID_H)
    model = curved_in_transition
    check = check_inner(index, same_model(model), direct_runs(model, index))
    assert check.worst > 1.0
    assert check.where[1] == pytest.approx(LAST_MIDPOINT)
    assert check.model_worst < 1e-6
    assert check.additions["transitions"] == {LAST_MIDPOINT}
    assert check.additions["fanouts"] == set()


def test_curve_in_fanout_splits_fanout():
    index = TableIndex(GRID_S, GRID_H)
    model = curved_in_fanout
    check = check_inner(index, same_model(model), direct_runs(model, index))
    assert check.worst > 1.0
    assert check.model_worst < 1e-6
    assert 1.5 in check.additions["fanouts"]
    assert check.additions["transitions"] == set()


def tent(height):
    """100 ps flat, with a tent of the given height peaking at the last midpoint."""
    def model(transition, h):
        shape = np.maximum(0.0, 1.0 - np.abs(np.asarray(transition) - LAST_MIDPOINT) / 0.43)
        return (100.0 + height * shape + 0.0 * np.asarray(h)) * PS
    return model


@pytest.mark.parametrize("ratio, split", [(0.99, False), (1.01, True)])
def test_table_bound_edge(ratio, split):
    # the table reads 100 ps at the last midpoints, the model and the runs 100 ps + height
    height = ratio * 5.0 / (1.0 - 0.05 * ratio)
    index = TableIndex(GRID_S, GRID_H)
    model = tent(height)
    check = check_inner(index, same_model(model), direct_runs(model, index))
    assert check.worst == pytest.approx(ratio, rel=1e-9)
    assert check.model_worst < 1e-6
    expected = {LAST_MIDPOINT} if split else set()
    assert check.additions == {"transitions": expected, "fanouts": set()}


def test_model_miss_adds_no_point():
    index = TableIndex(GRID_S, GRID_H)
    missed = (LAST_MIDPOINT, 10.0)
    runs = direct_runs(bilinear_model, index, lambda point: 1.10 if point == missed else 1.0)
    check = check_inner(index, same_model(bilinear_model), runs)
    assert check.model_worst == pytest.approx(0.10 / 0.055, rel=1e-6)
    assert check.model_where[1:] == pytest.approx(missed)
    assert check.worst == pytest.approx(check.model_worst, rel=1e-6)
    assert check.additions == {"transitions": set(), "fanouts": set()}


@pytest.mark.parametrize("ratio", [0.99, 1.01])
def test_model_bound_edge(ratio):
    # runs above the model so that |m - d| / (5 % of d) is exactly the ratio
    index = TableIndex(GRID_S, GRID_H)
    missed = (LAST_MIDPOINT, 10.0)
    factor = 1.0 / (1.0 - 0.05 * ratio)
    runs = direct_runs(bilinear_model, index, lambda point: factor if point == missed else 1.0)
    check = check_inner(index, same_model(bilinear_model), runs)
    assert check.model_worst == pytest.approx(ratio, rel=1e-6)
    assert check.additions == {"transitions": set(), "fanouts": set()}


@pytest.mark.parametrize("first, second", [(0.08, 0.12), (0.12, 0.08)])
def test_worst_midpoint_in_both_orders(first, second):
    index = TableIndex(GRID_S, GRID_H)
    points = {(0.03, 3.0): 1.0 + first, (LAST_MIDPOINT, 10.0): 1.0 + second}
    runs = direct_runs(bilinear_model, index, lambda point: points.get(point, 1.0))
    check = check_inner(index, same_model(bilinear_model), runs)
    larger = max(points, key=points.get)
    assert check.where[1:] == pytest.approx(larger)
    assert check.model_where[1:] == pytest.approx(larger)
    figure = max(first, second) / (0.05 * (1.0 + max(first, second)))
    assert check.worst == pytest.approx(figure, rel=1e-6)


# A delay that rises as the square root of the load misses a chord most at a quarter of
# the first load interval, [0, 4], where the chord is short by 0.5 k and by 0.414 k at
# the centre.
BENT = TableIndex([0.01, 0.08], [0.0, 4.0, 8.0])
BENT_S = (0.01 + 0.08) / 2


def bent(k):
    def model(transition, h):
        return (100.0 + k * np.sqrt(h) + 0.0 * np.asarray(transition)) * PS
    return model


@pytest.mark.parametrize("ratio, split", [(0.99, False), (1.01, True)])
def test_quarter_point_bound_edge(ratio, split):
    k = ratio * 5.0 / (0.5 - 0.05 * ratio)
    model = bent(k)
    check = check_inner(BENT, same_model(model), direct_runs(model, BENT))
    assert check.worst == pytest.approx(ratio, rel=1e-9)
    assert check.where[1:] == pytest.approx((BENT_S, 1.0))
    centre = 0.5 * k * (np.sqrt(2.0) - 1.0) * 2 / (5.0 + 0.05 * k * np.sqrt(2.0))
    assert centre < 0.85
    assert check.model_worst < 1e-6
    assert check.additions == {"transitions": set(), "fanouts": {1.0} if split else set()}


def bumps(heights):
    """100 ps flat, with narrow bumps in load of the given heights at h = 1 and 3."""
    def model(transition, h):
        h = np.asarray(h, float)
        shape = sum(height * np.maximum(0.0, 1.0 - np.abs(h - at) / 0.5)
                    for at, height in zip((1.0, 3.0), heights))
        return (100.0 + shape + 0.0 * np.asarray(transition)) * PS
    return model


@pytest.mark.parametrize("first, second", [(8.0, 12.0), (12.0, 8.0)])
def test_worst_inner_point_of_a_cell_in_both_orders(first, second):
    model = bumps((first, second))
    check = check_inner(BENT, same_model(model), direct_runs(model, BENT))
    larger = 1.0 if first > second else 3.0
    assert check.where[1:] == pytest.approx((BENT_S, larger))
    assert check.worst == pytest.approx(max(first, second) / (0.05 * (100.0 + max(first, second))))
    assert check.additions == {"transitions": set(), "fanouts": {larger}}


def test_chord_at_a_quarter_by_hand():
    # f = 100 + 10 h + 40 s^2 (ps): at s = 0.045 and h = 1 the chord along h misses by
    # nothing and the chord along s by 40 (0.01^2 / 2 + 0.08^2 / 2 - 0.045^2) = 0.049 ps
    def model(transition, h):
        return (100.0 + 10.0 * np.asarray(h) + 40.0 * np.asarray(transition) ** 2) * PS
    along_s = 40.0 * (0.5 * 0.01 ** 2 + 0.5 * 0.08 ** 2 - BENT_S ** 2)
    assert along_s == pytest.approx(0.049)
    assert axis_to_split(BENT, model, (BENT_S, 1.0)) == "transitions"
    assert axis_to_split(BENT, bent(10.0), (BENT_S, 1.0)) == "fanouts"


def test_missing_or_garbled_quarter_point():
    runs = direct_runs(bilinear_model, BENT)
    del runs[(BENT_S, 1.0)]
    with pytest.raises(WriteError, match="no direct run at inner point s=0.045 ns, h=1"):
        check_inner(BENT, same_model(bilinear_model), runs)
    runs = direct_runs(bilinear_model, BENT)
    runs[(BENT_S, 7.0)]["fall_transition"] = math.nan
    with pytest.raises(WriteError, match="inner point s=0.045 ns, h=7 fall_transition"):
        check_inner(BENT, same_model(bilinear_model), runs)


def test_missing_direct_run():
    index = TableIndex(GRID_S, GRID_H)
    runs = direct_runs(bilinear_model, index)
    del runs[(LAST_MIDPOINT, 10.0)]
    with pytest.raises(WriteError, match="no direct run at inner point s=1.07"):
        check_inner(index, same_model(bilinear_model), runs)


def test_garbled_direct_run():
    index = TableIndex(GRID_S, GRID_H)
    runs = direct_runs(bilinear_model, index)
    runs[(LAST_MIDPOINT, 10.0)]["cell_rise"] = math.nan
    with pytest.raises(WriteError):
        check_inner(index, same_model(bilinear_model), runs)


def test_table_points_hold_the_model():
    index = TableIndex([0.01, 0.08, 1.50], [0.0, 4.0, 12.0])
    runs = {point: {quantity: float(bilinear_model(*point)) for quantity in QUANTITIES}
            for point in index.points()}
    assert len(runs) == 9
    assert check_grid(index, same_model(bilinear_model), runs) == (0.0, ())


@pytest.mark.parametrize("off, passes", [(1.99, True), (2.01, False)])
def test_table_point_at_the_bound(off, passes):
    """A small value, where the 2 ps floor is the bound: just inside and just past it."""
    index = TableIndex([0.01, 0.08], [0.0, 1.0])
    model = lambda transition, h: 10.0 * PS                                  # noqa: E731
    runs = {point: {quantity: 10.0 * PS for quantity in QUANTITIES} for point in index.points()}
    runs[(0.08, 0.0)]["fall_transition"] = (10.0 - off) * PS
    worst, where = check_grid(index, same_model(model), runs)
    assert where == ("fall_transition", 0.08, 0.0)
    assert (worst <= 1.0) == passes


def test_table_point_missing_or_garbled():
    index = TableIndex([0.01, 0.08], [0.0, 1.0])
    runs = {point: {quantity: 10.0 * PS for quantity in QUANTITIES} for point in index.points()}
    del runs[(0.08, 1.0)]
    with pytest.raises(WriteError, match="no direct run at table point s=0.08 ns, h=1"):
        check_grid(index, same_model(lambda transition, h: 10.0 * PS), runs)
    runs[(0.08, 1.0)] = {quantity: math.nan for quantity in QUANTITIES}
    with pytest.raises(WriteError, match="table point s=0.08 ns, h=1"):
        check_grid(index, same_model(lambda transition, h: 10.0 * PS), runs)


def test_refined_merges_additions():
    index = TableIndex(GRID_S, GRID_H)
    grown = refined(index, {"transitions": {LAST_MIDPOINT}, "fanouts": {10.0, 12.0}})
    assert grown.transitions == [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, LAST_MIDPOINT, 1.50]
    assert grown.fanouts == [1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0]
    assert len(grown.inner_points()) == 8 * 6 * 3
    assert index.transitions == GRID_S


# ----------------------------------------------------------------------------
# Cells left out (R3)
# ----------------------------------------------------------------------------

def surface(transition, h, scale):
    return scale * (12.0 + 7.5 * h + 35.0 * transition + 6.0 * transition * np.sqrt(h)) * PS


SCALES = {"cell_rise": 1.0, "cell_fall": 0.8, "rise_transition": 1.3, "fall_transition": 0.9}


def fitted_arc(misses):
    """Fit rows and models of one arc; misses maps (edge, quantity) to a fraction at 1.50 ns."""
    rows, models = [], {}
    for edge in EDGES:
        row = {"edge": edge}
        for quantity in ("delay", "transition"):
            name = QUANTITY_OF[(quantity, edge)]
            points = [(s, h, surface(s, h, SCALES[name])) for s in GRID_S for h in GRID_H]
            s_values, h_values, values = map(np.array, zip(*points))
            model = effort.fit_transition_model(s_values, h_values, values, GRID_S)
            miss = misses.get((edge, quantity), 0.0)
            measured = {(s, h): float(model(s, h)) * (1.0 + miss if s == 1.50 else 1.0)
                        for s in GRID_S for h in HELD_H}
            worst, where = flow.held_out_worst(model, measured)
            row[f"{quantity}_held_out_worst"] = worst
            row[f"{quantity}_held_out_at"] = where
            models[name] = model
        rows.append(row)
    return rows, models


def cell_rows(cell, misses_by_arc):
    rows, models = [], {}
    for arc in cell.arcs:
        arc_rows, models[arc.name] = fitted_arc(misses_by_arc.get(arc.name, {}))
        for row in arc_rows:
            row.update(cell=cell.name, arc=arc.name, side=0)
        rows += arc_rows
    return rows, models


def passing_checks(*cells):
    return {(cell.name, arc.name): InnerCheck(worst=0.4, where=("cell_rise", 1.07, 11.5))
            for cell in cells for arc in cell.arcs}


@pytest.fixture
def inverter():
    return Cell(name="inv_1", kit_name=INVERTER, inputs=("A",), output="Y", function="(!A)",
                arcs=(Arc("A", "negative_unate", ((),)),))


@pytest.fixture
def nor():
    return Cell(name="nor3_1", kit_name=NOR, inputs=("A", "B", "C"), output="Y",
                function="(!A&!B&!C)",
                arcs=(Arc("A", "negative_unate", ((("B", 0), ("C", 0)),)),
                      Arc("B", "negative_unate", ((("A", 0), ("C", 0)),))))


def fake_row(cell, arc, delay=0.2, transition=0.2, at=(0.32, 5.0)):
    return [{"cell": cell.name, "arc": arc.name, "edge": edge,
             "delay_held_out_worst": delay, "delay_held_out_at": at,
             "transition_held_out_worst": transition, "transition_held_out_at": at}
            for edge in EDGES]


def test_miss_at_last_transition(tmp_path, inverter, nor, header):
    inverter_rows, _ = cell_rows(inverter, {"A": {("fall", "delay"): 0.08}})
    nor_rows, nor_models = cell_rows(nor, {})
    fall = next(row for row in inverter_rows if row["edge"] == "fall")
    assert fall["delay_held_out_at"][0] == 1.50
    for row in nor_rows + inverter_rows:
        if row is not fall:
            assert row["delay_held_out_worst"] < 1e-6
        assert row["transition_held_out_worst"] < 1e-6

    # decision
    figure = 0.08 / (0.05 * 1.08)
    included, excluded = flow.decide_cells([inverter, nor], inverter_rows + nor_rows,
                                          passing_checks(inverter, nor))
    assert included == [nor]
    (cell, worst, where), = excluded
    assert cell is inverter
    assert worst == pytest.approx(figure, rel=1e-6)
    assert "s=1.5 " in where and "A fall delay" in where

    # pending list
    # the project's list with a row of the made-up nor cell, which must go
    pending = tmp_path / "pending"
    shutil.copy(flow.PENDING, pending)
    with pending.open("a") as stream:
        stream.write(f"twigs:liberty:{NOR}/tt/present    not built yet: a test row\n")
    before = pending.read_text().splitlines()
    flow.update_pending(pending, "tt", [inverter, nor], excluded)
    after = pending.read_text().splitlines()
    row = f"twigs:liberty:{INVERTER}/tt/present"
    written = [line for line in after if line.split()[:1] == [row]]
    assert len(written) == 1
    reason = written[0].split(None, 1)[1]
    assert "model misses" in reason and f"{figure:.2f}" in reason and "s=1.5 " in reason
    gone = f"twigs:liberty:{NOR}/tt/present"
    assert any(line.split()[:1] == [gone] for line in before)
    assert [line for line in before if line.split()[:1] != [gone]] == after[:-1]
    assert not any(line.split()[:1] == [gone] for line in after)

    # second update leaves one row
    flow.update_pending(pending, "tt", [inverter, nor], excluded)
    assert pending.read_text().splitlines() == after

    # library of the included cell only
    arcs = [ArcLiberty(pin=arc.pin, sense=arc.sense, when=arc.when,
                       index=TableIndex(list(GRID_S), list(GRID_H)), cin=2.4 * FF,
                       models=nor_models[arc.name], swept=SWEPT) for arc in nor.arcs]
    cells = [CellLiberty(name=NOR, area=5.0, function=nor.function, output="Y",
                         pins={pin: (2.4 * FF, 2.3 * FF) for pin in nor.inputs},
                         leakage=[("!A&!B&!C", 1e-12)], arcs=arcs)]
    text = library_text("twigs_probe", header, CORNER, cells, "probe")
    assert f"cell ({NOR})" in text
    assert INVERTER not in text


@pytest.mark.parametrize("figure, kept", [(0.99, True), (1.00, True), (1.01, False)])
@pytest.mark.parametrize("source", ["held_out", "midpoint"])
def test_decide_bound_edge(inverter, figure, kept, source):
    checks = passing_checks(inverter)
    if source == "held_out":
        rows = fake_row(inverter, inverter.arcs[0], delay=figure)
    else:
        rows = fake_row(inverter, inverter.arcs[0])
        checks[("inv_1", "A")] = InnerCheck(worst=figure, where=("cell_fall", 1.07, 10.0))
    included, excluded = flow.decide_cells([inverter], rows, checks)
    assert (included == [inverter]) == kept
    assert bool(excluded) != kept


@pytest.mark.parametrize("first, second", [(1.3, 1.7), (1.7, 1.3)])
@pytest.mark.parametrize("sources", [("held_out", "held_out"), ("held_out", "midpoint"),
                                     ("midpoint", "held_out"), ("midpoint", "midpoint")])
def test_decide_reports_larger(nor, first, second, sources):
    checks = passing_checks(nor)
    rows = []
    for arc, figure, source in zip(nor.arcs, (first, second), sources):
        if source == "held_out":
            rows += fake_row(nor, arc, transition=figure)
        else:
            rows += fake_row(nor, arc)
            checks[(nor.name, arc.name)] = InnerCheck(worst=figure,
                                                         where=("rise_transition", 1.07, 10.0))
    included, excluded = flow.decide_cells([nor], rows, checks)
    assert included == []
    (_cell, worst, where), = excluded
    assert worst == max(first, second)
    larger = nor.arcs[0] if first > second else nor.arcs[1]
    assert where.startswith(f"{larger.name} ")


def test_decide_missing_check(inverter):
    with pytest.raises(KeyError):
        flow.decide_cells([inverter], fake_row(inverter, inverter.arcs[0]), {})


def test_decide_missing_fit_rows(nor):
    rows = fake_row(nor, nor.arcs[0])
    with pytest.raises((flow.RunError, KeyError, ValueError)):
        flow.decide_cells([nor], rows, passing_checks(nor))


def test_decide_model_miss_at_midpoint(inverter):
    checks = passing_checks(inverter)
    checks[("inv_1", "A")] = InnerCheck(worst=0.6, where=("cell_rise", 1.07, 10.0),
                                           model_worst=1.3, model_where=("cell_rise", 1.07, 10.0))
    included, _excluded = flow.decide_cells([inverter], fake_row(inverter, inverter.arcs[0]),
                                           checks)
    assert included == []


@pytest.mark.parametrize("first, second", [(0.06, 0.09), (0.09, 0.06)])
def test_held_out_worst_in_both_orders(first, second):
    model = lambda transition, h: 100.0 * PS
    measured = {(0.32, 3.0): 100.0 * PS * (1 + first), (1.50, 11.0): 100.0 * PS * (1 + second)}
    worst, where = flow.held_out_worst(model, measured)
    larger = max(first, second)
    assert worst == pytest.approx(larger / (0.05 * (1 + larger)))
    assert where == ((0.32, 3.0) if first > second else (1.50, 11.0))


def test_held_out_worst_needs_points():
    with pytest.raises(flow.RunError):
        flow.held_out_worst(lambda transition, h: 0.0, {})


def test_held_out_worst_garbled():
    with pytest.raises(flow.RunError):
        flow.held_out_worst(lambda transition, h: 100.0 * PS, {(1.50, 3.0): math.nan})


# ----------------------------------------------------------------------------
# Swept loads and transitions (R4)
# ----------------------------------------------------------------------------

def test_index_inside_sweep():
    plain_arc().check_index(INVERTER)


@pytest.mark.parametrize("fanouts, transitions, swept, named", [
    ([1.0, 2.0, 4.0, 6.0, 8.0, 13.0], GRID_S, SWEPT, "h=13"),
    ([1.0, 2.0, 4.0, 6.0, 8.0, 12.0], GRID_S, (2.0, 12.0, 0.01, 1.50), "h=1"),
    (GRID_H, GRID_S[:-1] + [1.6], SWEPT, "s=1.6 ns"),
    (GRID_H, GRID_S, (1.0, 12.0, 0.02, 1.50), "s=0.01 ns"),
])
def test_index_outside_sweep(header, fanouts, transitions, swept, named):
    arc = plain_arc(fanouts=fanouts, transitions=transitions, swept=swept)
    with pytest.raises(WriteError, match=rf"{INVERTER} A: .*{named}\b"):
        arc.check_index(INVERTER)
    with pytest.raises(WriteError, match=named):
        library_text("twigs_probe", header, CORNER, [plain_cell(INVERTER, [arc])], "probe")


# ----------------------------------------------------------------------------
# Written library read back
# ----------------------------------------------------------------------------

def probe_models():
    points = [(s, h, surface(s, h, 1.0)) for s in GRID_S for h in GRID_H]
    s_values, h_values, values = map(np.array, zip(*points))
    models = same_model(lambda transition, h: surface(transition, h, 0.7))
    models["cell_rise"] = effort.fit_transition_model(s_values, h_values, values, GRID_S)
    return models


@pytest.fixture
def written(tmp_path, header):
    arc = plain_arc(cin=2.3 * FF, models=probe_models())
    cell = CellLiberty(name=INVERTER, area=3.75, function="(!A)", output="Y",
                       pins={"A": (2.35 * FF, 2.25 * FF)},
                       leakage=[("!A", 1.2e-12), ("A", 3.4e-12)], arcs=[arc])
    path = tmp_path / "twigs_probe.lib"
    path.write_text(library_text("twigs_probe", header, CORNER, [cell], "probe"))
    return path, cell


def test_read_back(written, header):
    path, cell = written
    arc = cell.arcs[0]
    again = read_header(path)
    assert (again.time_unit, again.capacitance_unit, again.leakage_power_unit) == \
        (header.time_unit, header.capacitance_unit, header.leakage_power_unit)
    assert again.delay_threshold == header.delay_threshold
    assert (again.slew_lower, again.slew_upper) == (header.slew_lower, header.slew_upper)

    read = read_cells(path, [INVERTER])[INVERTER]
    assert read.area == 3.75
    pin = read.pins["A"]
    assert pin.capacitance == pytest.approx(2.30 * FF / header.capacitance_unit, rel=1e-6)
    assert pin.rise_capacitance == pytest.approx(2.35 * FF / header.capacitance_unit, rel=1e-6)
    assert pin.fall_capacitance == pytest.approx(2.25 * FF / header.capacitance_unit, rel=1e-6)
    assert pin.max_transition == 1.50
    assert read.leakage == [("!A", pytest.approx(1.2e-12 / header.leakage_power_unit)),
                            ("A", pytest.approx(3.4e-12 / header.leakage_power_unit))]
    assert read.pins["Y"].max_capacitance == pytest.approx(12 * 2.3 * FF / header.capacitance_unit,
                                                           rel=1e-6)

    timing, = read.timings
    assert (timing.related_pin, timing.timing_sense, timing.when) == ("A", "negative_unate", "")
    assert set(timing.tables) == set(QUANTITIES)
    loads = [h * 2.3 * FF / header.capacitance_unit for h in GRID_H]
    assert loads[0] == pytest.approx(0.0023)
    for quantity, table in timing.tables.items():
        assert table.index_1 == pytest.approx(GRID_S)
        assert table.index_2 == pytest.approx(loads, rel=1e-6)
        model = arc.models[quantity]
        for row, transition in enumerate(GRID_S):
            for column, h in enumerate(GRID_H):
                assert table.values[row, column] == pytest.approx(
                    float(model(transition, h)) / header.time_unit, rel=1e-6)


@pytest.mark.parametrize("cins", [(2.4 * FF, 2.3 * FF), (2.3 * FF, 2.4 * FF)])
def test_max_capacitance_is_least_top(tmp_path, header, cins):
    arcs = [plain_arc(pin="A", cin=cins[0]), plain_arc(pin="B", cin=cins[1])]
    path = tmp_path / "twigs_probe.lib"
    path.write_text(library_text("twigs_probe", header, CORNER, [plain_cell(NOR, arcs)],
                                 "probe"))
    read = read_cells(path, [NOR])[NOR]
    assert read.pins["Y"].max_capacitance == pytest.approx(
        12 * min(cins) / header.capacitance_unit, rel=1e-6)
    for timing, cin in zip(read.timings, cins):
        assert timing.tables["cell_fall"].index_2[-1] == pytest.approx(
            12 * cin / header.capacitance_unit, rel=1e-6)


def test_transitions_in_header_time_unit(tmp_path, header):
    picoseconds = dataclasses.replace(header, time_unit=1e-12)
    path = tmp_path / "twigs_probe.lib"
    path.write_text(library_text("twigs_probe", picoseconds, CORNER,
                                 [plain_cell(INVERTER, [plain_arc()])], "probe"))
    assert read_header(path).time_unit == pytest.approx(1e-12)
    read = read_cells(path, [INVERTER])[INVERTER]
    table = read.timings[0].tables["cell_rise"]
    assert table.index_1 == pytest.approx([s * 1e3 for s in GRID_S])
    assert read.pins["A"].max_transition == pytest.approx(1500.0)


# ----------------------------------------------------------------------------
# Table templates (design review, T6)
# ----------------------------------------------------------------------------

GRID_S_REFINED = sorted(GRID_S + [LAST_MIDPOINT])
GRID_H_REFINED = sorted(GRID_H + [10.0])


def written_groups(text):
    """Templates as name -> (index_1, index_2), and every table as (cell, pin, name, template,
    index_1, index_2), from liberty-parser's reading of the text."""
    library = parse_liberty(text)
    where = "written text"
    templates = {}
    for group in library.get_groups("lu_table_template"):
        assert (_text(group["variable_1"]), _text(group["variable_2"])) == TABLE_VARIABLES
        templates[_text(group.args[0])] = tuple(_numbers(group[key], where, key)
                                                for key in ("index_1", "index_2"))
    tables = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    tables.append((_text(cell.args[0]), _text(timing["related_pin"]),
                                   table.group_name, _text(table.args[0]),
                                   _numbers(table["index_1"], where, "index_1"),
                                   _numbers(table["index_2"], where, "index_2")))
    return templates, tables


def two_size_cells():
    """Inverter, nand2 and buffer; nand2 A refined on both axes, the rest on the plain grid."""
    inverter = plain_cell(INVERTER, [plain_arc(cin=2.3 * FF)])
    nand_arcs = [plain_arc(pin="A", cin=2.4 * FF, transitions=GRID_S_REFINED,
                           fanouts=GRID_H_REFINED),
                 plain_arc(pin="B", cin=2.5 * FF)]
    nand = dataclasses.replace(plain_cell(NAND, nand_arcs), function="(!A) | (!B)")
    buffer_arc = dataclasses.replace(plain_arc(cin=2.1 * FF), sense="positive_unate")
    buffer = dataclasses.replace(plain_cell(BUFFER, [buffer_arc]), function="A", output="X")
    return [inverter, nand, buffer]


def test_template_for_each_size(header):
    text = library_text("twigs_probe", header, CORNER, two_size_cells(), "probe")
    templates, tables = written_groups(text)
    sizes = {(len(index_1), len(index_2)) for index_1, index_2 in templates.values()}
    assert len(templates) == 2
    assert sizes == {(len(GRID_S), len(GRID_H)), (len(GRID_S) + 1, len(GRID_H) + 1)}
    assert len(tables) == 4 * len(QUANTITIES)
    for cell, pin, name, template, index_1, index_2 in tables:
        assert name in QUANTITIES
        assert (len(templates[template][0]), len(templates[template][1])) == \
            (len(index_1), len(index_2)), (cell, pin, name)
    assert {template for *_, template, _index_1, _index_2 in tables} == set(templates)


@pytest.mark.parametrize("cins", [(2.3 * FF, 2.5 * FF), (2.5 * FF, 2.3 * FF)])
def test_template_of_shared_size(tmp_path, header, cins):
    # two tables of one size and unequal loads, in both orders
    arcs = [plain_arc(pin="A", cin=cins[0]), plain_arc(pin="B", cin=cins[1])]
    path = tmp_path / "twigs_probe.lib"
    path.write_text(library_text("twigs_probe", header, CORNER, [plain_cell(NOR, arcs)],
                                 "probe"))
    templates, tables = written_groups(path.read_text())
    (index_1, index_2), = templates.values()
    first = [h * cins[0] / header.capacitance_unit for h in GRID_H]
    assert index_1 == pytest.approx(GRID_S)
    assert index_2 == pytest.approx(first, rel=1e-6)

    # every table keeps its own loads
    for timing, cin in zip(read_cells(path, [NOR])[NOR].timings, cins):
        for table in timing.tables.values():
            assert table.index_2 == pytest.approx(
                [h * cin / header.capacitance_unit for h in GRID_H], rel=1e-6)


def test_no_cells_no_template(header):
    text = library_text("twigs_probe", header, CORNER, [], "probe")
    assert "lu_table_template" not in text


def abc_tables(text):
    """(cell, pin) -> (index_1, index_2) of the first table of each arc in ABC's dump."""
    found, cell, pin = {}, None, None
    for line in text.splitlines():
        if match := re.match(r"\s*cell\s*\((\S+)\)", line):
            cell = match.group(1)
        elif match := re.match(r'\s*related_pin\s*:\s*"(\S+)"', line):
            pin = match.group(1)
        elif match := re.match(r'\s*(index_[12])\s*\("([^"]*)"\)', line):
            axes = found.setdefault((cell, pin), {})
            axes.setdefault(match.group(1), [float(value) for value in match.group(2).split(",")])
    return {key: (axes["index_1"], axes["index_2"]) for key, axes in found.items()}


def test_abc_reads_own_indices(tmp_path, header):
    # nand2 B and the buffer share a size with the inverter, whose loads the template holds
    if shutil.which("yosys-abc") is None:
        pytest.fail("yosys-abc is not on the path, so ABC's reading cannot be checked")
    cells = two_size_cells()
    path = tmp_path / "twigs_probe.lib"
    path.write_text(library_text("twigs_probe", header, CORNER, cells, "probe"))
    dump = tmp_path / "abc.lib"
    done = subprocess.run(["yosys-abc", "-c", f"read_lib -w {path}; write_lib {dump}"],
                          cwd=tmp_path, capture_output=True, text=True, check=False)
    assert done.returncode == 0 and dump.is_file(), done.stdout + done.stderr
    tables = abc_tables(dump.read_text())

    # ABC dumps in ps and fF
    assert len(tables) == 4
    for cell in cells:
        for arc in cell.arcs:
            index_1, index_2 = tables[(cell.name, arc.pin)]
            assert index_1 == pytest.approx([s * 1e3 for s in arc.index.transitions], rel=1e-5)
            assert index_2 == pytest.approx([h * arc.cin / FF for h in arc.index.fanouts],
                                            rel=1e-5)


def test_split_arcs_carry_sdf_cond(header):
    split = [dataclasses.replace(plain_arc(), sense="positive_unate", when="!B"),
             dataclasses.replace(plain_arc(), when="B")]
    text = library_text("twigs_probe", header, CORNER,
                        [plain_cell("sky130_fd_sc_hd__xor2_1", split),
                         plain_cell(INVERTER, [plain_arc()])], "probe")
    assert re.findall(r'when : "([^"]*)";\s*sdf_cond : "([^"]*)";', text) == \
        [("!B", "!B"), ("B", "B")]
    assert text.count("sdf_cond") == 2
