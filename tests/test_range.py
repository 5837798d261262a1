# ----------------------------------------------------------------------------
# test_range.py: load range of the written tables
# ----------------------------------------------------------------------------

import re
from types import SimpleNamespace

import numpy as np
import pytest

from twigs import effort, flow, libwrite
from twigs.flow import RunError, arc_top, key, load_range
from twigs.kit import DEFAULT_KIT

PS = 1e-12
LIMIT = 1500 * PS
GRID_S = [0.01, 0.16, 1.50]


def curve(slope_ps, offset_ps=10.0, fanouts=(0, 1, 4, 12, 16, 24, 32, 48, 64, 96, 128),
          transitions=GRID_S, lag=0.0):
    """Runs of one side state whose output transition is offset + slope h, in ps, slower
    by lag ps per ns of input transition."""
    data = {}
    for transition in transitions:
        for h in fanouts:
            value = (offset_ps + slope_ps * h + lag * transition) * PS
            data[key(transition, h)] = {"rise": {"transition": value},
                                        "fall": {"transition": 0.8 * value}}
    return data


# ----------------------------------------------------------------------------
# Top of the range
# ----------------------------------------------------------------------------

def test_top_where_the_slowest_curve_crosses():
    # rise crosses at (1500 - 10 - 15) / 20 = 73.75 at 1.5 ns, the slowest transition
    found = arc_top([curve(20.0, lag=10.0)], LIMIT, GRID_S)
    assert found["h"] == pytest.approx(73.75)
    assert (found["edge"], found["transition"], found["side"]) == ("rise", 1.5, 0)


@pytest.mark.parametrize("first, second", [(20.0, 25.0), (25.0, 20.0)])
def test_top_takes_the_least_side(first, second):
    found = arc_top([curve(first), curve(second)], LIMIT, GRID_S)
    assert found["h"] == pytest.approx((1500 - 10) / 25.0)
    assert found["side"] == (0 if first == 25.0 else 1)


def test_top_between_probes_read_linearly():
    data = curve(20.0, fanouts=(0, 64, 96))
    data[key(0.01, 96)]["rise"]["transition"] = 2000 * PS
    found = arc_top([data], LIMIT, [0.01])
    # between (64, 1290 ps) and (96, 2000 ps)
    assert found["h"] == pytest.approx(64 + (1500 - 1290) * 32 / (2000 - 1290))


def test_no_crossing_yet():
    assert arc_top([curve(5.0)], LIMIT, GRID_S) is None


def stopped(data, last):
    """The same runs as a probe deck would leave them, every fan-out past last removed."""
    return {point: edges for point, edges in data.items() if point[1] <= last}


def test_curve_stopped_past_the_least_crossing_counts_for_nothing():
    # the 0.01 ns runs stop at h = 96, past the crossing of 73.75 at 1.5 ns, with both
    # of their edges still below the limit
    data = curve(20.0, lag=10.0)
    slow = {point: edges for point, edges in data.items() if point[0] == 1.5}
    fast = stopped(curve(10.0, transitions=[0.01]), 96)
    found = arc_top([{**slow, **fast}], LIMIT, GRID_S[::2])
    assert found["h"] == pytest.approx(73.75)


@pytest.mark.parametrize("last", [64, 48])
def test_curve_stopped_short_of_the_least_crossing_leaves_it_open(last):
    data = curve(20.0, lag=10.0)
    slow = {point: edges for point, edges in data.items() if point[0] == 1.5}
    fast = stopped(curve(10.0, transitions=[0.01]), last)
    assert arc_top([{**slow, **fast}], LIMIT, GRID_S[::2]) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_stopped_short_of_the_other_side_crossing_leaves_it_open(order):
    """A side state whose runs end below the other side's crossing, in either order."""
    sides = [curve(20.0), stopped(curve(5.0), 64)]
    assert arc_top([sides[index] for index in order], LIMIT, GRID_S) is None


def test_crossing_at_zero_load_fails():
    with pytest.raises(RunError, match="already at or past max_transition"):
        arc_top([curve(1.0, offset_ps=2000.0)], LIMIT, GRID_S)


@pytest.mark.parametrize("limit", [0.0, -1.0, float("nan"), 1])
def test_bad_limit(limit):
    with pytest.raises(RunError, match="is not a positive time"):
        arc_top([curve(20.0)], limit, GRID_S)


def test_midpoint_transitions_left_out():
    data = curve(20.0)
    data[key(0.5, 50)] = {"rise": {"transition": 5000 * PS}}
    assert arc_top([data], LIMIT, GRID_S)["h"] == pytest.approx(74.5)


def test_no_runs_fail():
    with pytest.raises(RunError, match="no run to find the top"):
        arc_top([{}], LIMIT, GRID_S)


# ----------------------------------------------------------------------------
# Fan-outs of the range
# ----------------------------------------------------------------------------

TABLE_H = [0, 0.5, 1, 2, 4, 6, 8, 12]


def test_range_grows_to_the_top():
    fanouts, held = load_range(TABLE_H, 68.52)
    assert fanouts == pytest.approx(TABLE_H + [18, 27, 40.5, 68.52])
    assert held == pytest.approx([15, 22.5, 33.75, (40.5 + 68.52) / 2])


@pytest.mark.parametrize("top, last", [(18 * 1.2 + 0.01, 18), (18 * 1.2 - 0.01, 12)])
def test_no_sliver_below_the_top(top, last):
    fanouts, _held = load_range(TABLE_H, top)
    assert fanouts[-2] == last and fanouts[-1] == top


@pytest.mark.parametrize("top", [12, 11.9])
def test_top_inside_the_kit_grid_fails(top):
    with pytest.raises(RunError, match="inside the kit grid"):
        load_range(TABLE_H, top)


# ----------------------------------------------------------------------------
# max_transition and max_capacitance
# ----------------------------------------------------------------------------

def test_kit_liberty_without_max_transition(tmp_path, kit):
    text = kit.corner("tt").liberty.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    end = text.index('pin ("Y")', start)
    body = re.sub(r"\n\s*max_transition : [0-9.]+;", "", text[start:end])
    library = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    library.write_text(text[:start] + body + text[end:])
    kit_text = DEFAULT_KIT.read_text().replace(
        '"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"', f'"{tmp_path}"')
    kit_path = tmp_path / "kit.toml"
    kit_path.write_text(kit_text)
    job = flow.Job("tt", ["inv_1"], 1, 0, kit_path=kit_path, build=tmp_path / "build")
    with pytest.raises(RunError, match="pin A of sky130_fd_sc_hd__inv_1 has no max_transition"):
        job.max_transitions()


def test_max_transition_read_from_the_kit(tmp_path):
    job = flow.Job("tt", ["inv_1", "nand2_1"], 1, 0, build=tmp_path / "build")
    assert job.max_transitions() == {"inv_1": pytest.approx(1.5e-9), "nand2_1": pytest.approx(1.5e-9)}


def written_arc(pin, top, cin):
    def model(transition, h):
        return np.broadcast_to(np.asarray(h, float) * 1e-12 + 1e-12, np.broadcast(
            np.asarray(transition), np.asarray(h)).shape)
    return libwrite.ArcLiberty(pin=pin, sense="negative_unate", when="",
                               index=libwrite.TableIndex([0.01, 1.5], [0.0, 12.0, top]),
                               cin=cin, models={name: model for name in libwrite.QUANTITIES},
                               swept=(0, 200, 0.01, 1.5))


@pytest.mark.parametrize("first, second", [(60.0, 70.0), (70.0, 60.0)])
def test_cell_max_capacitance_is_the_least_top(header, first, second):
    cell = libwrite.CellLiberty(
        name="sky130_fd_sc_hd__nand2_1", area=3.75, function="(!A) | (!B)", output="Y",
        pins={"A": (2e-15, 2e-15), "B": (2e-15, 2e-15)}, leakage=[("A&B", 1e-12)],
        arcs=[written_arc("A", first, 2e-15), written_arc("B", second, 2e-15)])
    text = libwrite.library_text("probe", header, SimpleNamespace(vdd=1.8, temperature=25.0),
                                 [cell], "test")
    value = float(re.search(r"max_capacitance : ([0-9.e-]+);", text).group(1))
    assert value == pytest.approx(60.0 * 2e-15 / 1e-12, rel=1e-6)


# ----------------------------------------------------------------------------
# The written run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def summary():
    import json
    path = flow.build_root() / "report" / "tt" / "summary.json"
    assert path.is_file(), f"{path} is missing: run the main job (make run) first"
    return json.loads(path.read_text())


def test_written_transition_reaches_max_transition_at_the_top(summary):
    """The written library's slowest output transition at the top of each arc's table
    is max_transition, within the 5 % or 2 ps bound."""
    from twigs import liberty
    library = liberty.read_cells(summary["liberty"], summary["included"])
    for name, found in summary["ranges"].items():
        cell, arc = name.split()
        kit_name = f"sky130_fd_sc_hd__{cell}"
        if kit_name not in library:
            continue
        timing = next(timing for timing in library[kit_name].timings
                      if timing.related_pin == arc.split("_")[0])
        slowest = max(float(timing.tables[table].values[:, -1].max())
                      for table in ("rise_transition", "fall_transition")) * 1e-9
        limit = summary["max_transition"][cell]
        assert abs(slowest - limit) <= max(0.05 * limit, 2e-12), (name, slowest, limit)


def test_model_rises_with_load_over_the_range(summary):
    """Every written delay and transition table is finite and rises with the load."""
    from twigs import liberty
    library = liberty.read_cells(summary["liberty"], summary["included"])
    for cell in library.values():
        for timing in cell.timings:
            for name, table in timing.tables.items():
                values = table.values
                assert np.all(np.isfinite(values)), (cell.name, name)
                assert np.all(np.diff(values, axis=1) > 0), (cell.name, name)


# ----------------------------------------------------------------------------
# A miss at the heaviest loads only
# ----------------------------------------------------------------------------

def test_miss_at_the_heaviest_loads_leaves_the_cell_out(kit, tmp_path):
    """A model that meets the bound everywhere but 8 % off at the held-out fan-out
    above the last table fan-out but one: the cell is left out and listed with it."""
    from twigs.cells import get_cell
    fanouts, held = load_range(kit.table_fanouts, 68.52)
    heavy = held[-1]
    data = {}
    for transition in kit.transitions:
        for h in {*fanouts, *held, *kit.fit_fanouts, *kit.held_out_fanouts}:
            scale = 1.08 if (h == heavy and transition == kit.transitions[-1]) else 1.0
            data[key(transition, h)] = {
                edge: {"delay": (10 + 7 * h + 20 * transition) * PS * scale,
                       "transition": (15 + 14 * h + 30 * transition) * PS}
                for edge in ("rise", "fall")}
    rows, _models = flow.fit_arc(data, 10 * PS, kit, fanouts, list(kit.held_out_fanouts) + held)
    cell = get_cell(kit, "inv_1")
    for row in rows:
        row.update(cell="inv_1", arc="A", side=0)
        assert row["transition_held_out_worst"] < 0.01
    checks = {("inv_1", "A"): libwrite.InnerCheck(worst=0.4, where=("cell_rise", 1.07, 3.0))}
    included, excluded = flow.decide_cells([cell], rows, checks)
    assert included == []
    (found, worst, where), = excluded
    assert worst == pytest.approx(0.08 / (0.05 * 1.08), rel=1e-6)
    assert f"h={heavy:g}" in where and "s=1.5 " in where
    pending = tmp_path / "pending"
    flow.update_pending(pending, "tt", [cell], excluded)
    assert f"h={heavy:g}" in pending.read_text()


# ----------------------------------------------------------------------------
# Compact forms in the written tables
# ----------------------------------------------------------------------------

from twigs import compact  # noqa: E402


def form_data(kit, fanouts, delay_form, transition_form, tau, noise=0.0):
    """Runs of an arc whose delay and transition follow compact forms exactly, with a
    relative noise that alternates in sign from point to point."""
    delay = compact.from_coefficients(delay_form, DELAY7, tau, (0.01, 1.5))
    transition = compact.from_coefficients(transition_form, TRANSITION6, tau, (0.01, 1.5))
    data = {}
    sign = 1.0
    for s in kit.transitions:
        for h in sorted({*fanouts, *kit.fit_fanouts, *kit.held_out_fanouts, 15.0, 22.5}):
            sign = -sign
            data[key(s, h)] = {edge: {"delay": float(delay(s, h)) * (1 + sign * noise),
                                      "transition": float(transition(s, h)) * (1 + sign * noise)}
                               for edge in ("rise", "fall")}
    return data


DELAY7 = {"g": 1.4, "p": 0.9, "p1": 0.45, "a": 0.05, "K": 0.42, "c": 3.4, "beta": 0.57,
          "m": 2.2}
TRANSITION6 = {"g": 2.0, "p": 0.5, "p1": 0.45, "b": 0.48, "beta": 0.55, "m": 8.0, "c": 0.02}


def test_compact_form_written_where_it_meets_every_gate(kit):
    fanouts = [0, 0.5, 1, 2, 4, 6, 8, 12, 18, 27]
    data = form_data(kit, fanouts, "delay7", "transition6", 10 * PS)
    spare = {}
    rows, models = flow.fit_arc(data, 10 * PS, kit, fanouts, list(kit.held_out_fanouts) +
                                [15.0, 22.5], 1, "probe A", spare)
    for row in rows:
        assert row["delay_model"] == row["transition_model"] == "compact"
        assert row["delay_coefficients"] == 7 and row["transition_coefficients"] == 6
        assert row["delay_compact_headline_gap"] < 1e-6
    assert sorted(spare) == sorted(libwrite.QUANTITIES)
    assert flow.goal_text([dict(row, cell="probe", arc="A") for row in rows]) is None


def test_spline_where_the_compact_form_misses(kit):
    """Runs 8 % off in alternate signs: no smooth form meets 5 %, so both tables go to
    the spline model, which the goal row then names."""
    fanouts = [0, 0.5, 1, 2, 4, 6, 8, 12, 18, 27]
    data = form_data(kit, fanouts, "delay7", "transition6", 10 * PS, noise=0.08)
    rows, _models = flow.fit_arc(data, 10 * PS, kit, fanouts, list(kit.held_out_fanouts),
                                 1, "probe A", {})
    for row in rows:
        assert row["delay_model"] == row["transition_model"] == "spline"
        assert row["delay_compact_worst"] > 1.0 or row.get("delay_compact_note")
    text = flow.goal_text([dict(row, cell="probe", arc="A") for row in rows])
    assert text.startswith("unmet goal: 4 tables have more than 8 coefficients")
    assert "probe A rise delay (spline of 40; delay7" in text


def test_compact_miss_at_a_midpoint_goes_back_to_the_spline():
    class Fixed:
        count = 7

        def __init__(self, value):
            self.value = value

        def __call__(self, transition, h):
            return np.full(np.broadcast(np.asarray(transition), np.asarray(h)).shape,
                           self.value)

    index = libwrite.TableIndex([0.01, 1.5], [0.0, 12.0])
    data = {key(s, h): {"rise": {"delay": 100 * PS}, "fall": {"delay": 100 * PS}}
            for s, h in index.inner_points() + index.points()}
    spline = Fixed(100 * PS)
    spline.count = 40
    models = {"cell_rise": Fixed(100 * PS), "cell_fall": Fixed(108 * PS)}
    spares = {("inv_1", "A"): {name: (spline, 0.1, (0.01, 3.0)) for name in models}}
    fits = [{"cell": "inv_1", "arc": "A", "edge": edge, "delay_model": "compact",
             "delay_coefficients": 7} for edge in ("rise", "fall")]
    switched = flow.compact_misses({("inv_1", "A"): models}, spares,
                                   {("inv_1", "A"): index}, {("inv_1", "A"): data}, fits)
    assert switched == {("inv_1", "A")}
    assert models["cell_rise"] is not spline and models["cell_fall"] is spline
    assert fits[0]["delay_model"] == "compact" and fits[1]["delay_model"] == "spline"
    assert fits[1]["delay_compact_midpoint_worst"] == pytest.approx(0.08 / (0.05 * 1.0))

    # a second pass leaves the tables already put back alone and ends the passes
    assert flow.compact_misses({("inv_1", "A"): models}, spares,
                               {("inv_1", "A"): index}, {("inv_1", "A"): data}, fits) == set()


def test_compact_miss_at_a_table_point_goes_back_to_the_spline():
    """A compact form right at every midpoint but 8 % off at one of its table's points."""
    class Surface:
        count = 7

        def __init__(self, off):
            self.off = off

        def __call__(self, transition, h):
            transition, h = np.broadcast_arrays(np.asarray(transition, float),
                                                np.asarray(h, float))
            return np.where((transition == 1.5) & (h == 12.0), self.off, 100.0) * PS

    index = libwrite.TableIndex([0.01, 1.5], [0.0, 12.0])
    data = {key(s, h): {"rise": {"delay": 100 * PS}, "fall": {"delay": 100 * PS}}
            for s, h in index.inner_points() + index.points()}
    spline = Surface(100.0)
    spline.count = 40
    models = {"cell_rise": Surface(100.0), "cell_fall": Surface(108.0)}
    spares = {("inv_1", "A"): {name: (spline, 0.1, (0.01, 3.0)) for name in models}}
    fits = [{"cell": "inv_1", "arc": "A", "edge": edge, "delay_model": "compact",
             "delay_coefficients": 7} for edge in ("rise", "fall")]
    switched = flow.compact_misses({("inv_1", "A"): models}, spares,
                                   {("inv_1", "A"): index}, {("inv_1", "A"): data}, fits)
    assert switched == {("inv_1", "A")}
    assert models["cell_rise"] is not spline and models["cell_fall"] is spline
    assert fits[1]["delay_compact_midpoint_at"] == (1.5, 12.0)


def goal_case(tmp_path):
    """Fit rows with one table over the goal, and a pending file with one other row."""
    rows = [{"cell": "inv_1", "arc": "A", "edge": "rise", "delay_model": "spline",
             "delay_coefficients": 40, "delay_form": "delay7", "delay_compact_worst": 1.2,
             "transition_model": "compact", "transition_coefficients": 6,
             "transition_form": "transition6"}]
    path = tmp_path / "pending"
    path.write_text("plan:9:dask   not built yet\n")
    return rows, path


def test_goal_rows_of_each_view(tmp_path):
    rows, path = goal_case(tmp_path)
    flow.update_goal(path, "layout", rows)
    flow.update_goal(path, "drawn", rows)
    text = path.read_text()
    assert text.startswith("plan:9:dask")
    assert "plan:goal:coefficients-layout  unmet goal: 1 tables" in text
    assert "plan:goal:coefficients  unmet goal: 1 tables" in text
    rows[0].update(delay_model="compact", delay_coefficients=7)
    flow.update_goal(path, "drawn", rows)
    assert "plan:goal:coefficients  " not in path.read_text()
    assert "plan:goal:coefficients-layout" in path.read_text()


@pytest.mark.parametrize("order", [("layout", "drawn"), ("drawn", "layout")])
def test_goal_rows_last_in_view_order(tmp_path, order):
    rows, path = goal_case(tmp_path)
    for view in order:
        flow.update_goal(path, view, rows)
        flow.update_pending(path, "tt", [], [])
    keys = [line.split()[0] for line in path.read_text().splitlines()]
    assert keys == ["plan:9:dask", "plan:goal:coefficients", "plan:goal:coefficients-layout"]


def test_pending_lock_is_exclusive(tmp_path):
    """While one process holds the pending file's lock, another cannot take it."""
    import subprocess
    import sys
    from twigs.files import folder_lock
    path = tmp_path / "pending"
    probe = ("import fcntl, os, sys\n"
             "handle = os.open(sys.argv[1], os.O_RDONLY)\n"
             "try:\n    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)\n"
             "except BlockingIOError:\n    sys.exit(3)\n")
    with folder_lock(path):
        held = subprocess.run([sys.executable, "-c", probe, str(tmp_path)])
    free = subprocess.run([sys.executable, "-c", probe, str(tmp_path)])
    assert (held.returncode, free.returncode) == (3, 0)


@pytest.mark.parametrize("change", ['delay                = "delay7"\n', ""])
def test_garbled_forms_entry(tmp_path, change):
    from twigs.kit import KitError, load_kit
    text = DEFAULT_KIT.read_text()
    old = 'delay                = "delay7"\n'
    assert old in text
    path = tmp_path / "kit.toml"
    path.write_text(text.replace(old, change.replace('"delay7"', "7") if change else ""))
    with pytest.raises(KitError, match=r"\[forms\] needs a form name"):
        load_kit(path)
