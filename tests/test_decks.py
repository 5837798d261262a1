# ----------------------------------------------------------------------------
# test_decks.py: rendered arc decks and their timing
# ----------------------------------------------------------------------------

import itertools
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from twigs import decks
from twigs.cells import Arc, Cell, get_cell
from twigs.decks import (EDGE_CEILING, EDGE_FLOOR, EDGE_LIGHT, EDGE_PER_FARAD, EDGE_SHARE,
                         LEAD, RAMP_PIECE, SETTLE_BASE, SETTLE_PER_FARAD, STEP_CEILING,
                         STEP_FLOOR, STEP_SHARE, DeckError, expected_floor, render_arc,
                         render_cin, render_leakage, stage_folder, time_step, timing)
from twigs.kit import model_subset
from twigs.measure import MeasureError, arc_edges, parse_steps
from twigs.pool import Deck, Pool

CASES = Path(__file__).resolve().parent / "cases"

# point that stopped ngspice when the input edge was stepped inside the deck
R11_TRANSITION = 0.132               # ns
R11_LOAD = 13.8e-15                  # F
LIGHT_LOAD = 2.06e-15                # F

A21OI_SIDES = ((("A1", 1), ("A2", 0)),
               (("A1", 0), ("A2", 1)),
               (("A1", 0), ("A2", 0)))


@pytest.fixture(autouse=True)
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("TWIGS_CACHE", str(tmp_path / "cache"))


@pytest.fixture
def subset(kit, tmp_path):
    path = tmp_path / "models" / "subset.spice"
    path.parent.mkdir(parents=True)
    path.write_text(model_subset(kit, "tt"))
    return path


def near(expected):
    """Relative match; the default absolute tolerance would hide any time in seconds."""
    return pytest.approx(expected, rel=1e-9, abs=0)


def kit_netlist(kit, kit_name):
    """Text of one subcircuit of the kit's SPICE netlist, .subckt to .ends."""
    lines = kit.spice.read_text().splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", kit_name])
    end = next(index for index in range(start, len(lines))
               if lines[index].split()[:1] == [".ends"])
    return "\n".join(lines[start:end + 1]) + "\n"


def a21oi(kit):
    arc = Arc("B1", "negative_unate", A21OI_SIDES)
    return Cell(name="a21oi_1", kit_name=kit.cells["a21oi_1"], inputs=("A1", "A2", "B1"),
                output="Y", function="(!A1 & !B1) | (!A2 & !B1)", arcs=(arc,))


# ----------------------------------------------------------------------------
# a21oi_1 B1 at 0.132 ns and 13.8 fF
# ----------------------------------------------------------------------------

def test_a21oi_record_matches_kit_function(kit):
    cell = a21oi(kit)
    for levels in itertools.product((0, 1), repeat=3):
        state = dict(zip(cell.inputs, levels))
        expected = not ((state["A1"] and state["A2"]) or state["B1"])
        assert cell.logic(state) == expected, state

    # every side state lets B1 switch the output, and inverts it
    for side in cell.arcs[0].sides:
        low, high = dict(side, B1=0), dict(side, B1=1)
        assert cell.logic(low) and not cell.logic(high), side


@pytest.mark.parametrize("side", range(len(A21OI_SIDES)),
                         ids=["A1&!A2", "!A1&A2", "!A1&!A2"])
def test_r11_point_completes(kit, corner, header, subset, tmp_path, side):
    cell = a21oi(kit)
    arc = cell.arcs[0]
    loads = [LIGHT_LOAD, R11_LOAD]
    deck = render_arc(kit, corner, header, cell, arc, side, R11_TRANSITION, loads, subset,
                      tmp_path / "decks", netlist=kit_netlist(kit, cell.kit_name))
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    output = pool.run([Deck(deck.path, deck.text)])[0]
    assert pool.runs == 1

    steps = parse_steps(output, deck.path)
    assert [step["load"] for step in steps] == near(loads)
    records = arc_edges(steps, deck.plan, deck.path)
    at_point = [record for record in records if record["step"] == loads.index(R11_LOAD)]
    assert sorted(record["edge"] for record in at_point) == ["fall", "rise"]
    for record in records:
        assert record["delay"] > 0, record
        assert record["transition"] > 0, record


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def pwl(lines, name):
    """Times and levels of the one PWL source of that name."""
    source = [line for line in lines if line.split()[:1] == [name]]
    assert len(source) == 1, name
    points = [float(value) for value in
              re.search(r"PWL\(([^)]*)\)", source[0]).group(1).split()]
    return points[0::2], points[1::2]


def test_arc_deck_writes_edges_and_alters_loads(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    loads = [0.0, 4e-15, 12e-15]
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, loads, subset,
                      tmp_path / "decks")
    lines = deck.text.splitlines()
    window = timing(header, 0.1, loads)

    # one instance and input edge for each output edge, both at the lead time
    pieces = math.ceil(window["ramp"] / RAMP_PIECE)
    edge_times = [0, LEAD] + [LEAD + window["ramp"] * piece / pieces
                              for piece in range(1, pieces + 1)]
    rising = [0, 0] + [corner.vdd * piece / pieces for piece in range(1, pieces + 1)]
    times = pytest.approx(edge_times, rel=1e-8)
    assert pwl(lines, "vin1") == (times, pytest.approx(rising, abs=1e-8))
    assert pwl(lines, "vin2") == (times,
                                  pytest.approx([corner.vdd - level for level in rising],
                                                abs=1e-8))
    for number in (1, 2):
        instance = next(line.split() for line in lines if line.startswith(f"xdut{number} "))
        assert f"in{number}" in instance and f"out{number}" in instance
        assert not {"in", "out", f"in{3 - number}", f"out{3 - number}"} & set(instance)

    # both loads stepped with alter, one transient of its own window per step
    alters = [line.split() for line in lines if line.split()[:1] == ["alter"]]
    assert alters == [["alter", f"cload{number}", f"{load:.6g}"]
                      for load in loads for number in (1, 2)]
    runs = [line.split() for line in lines if line.startswith("tran ")]
    assert [float(run[2]) for run in runs] == pytest.approx(
        [LEAD + window_end for window_end in window["windows"]], rel=1e-5)
    assert [(run[1], run[4]) for run in runs] == [("$tfirst", "$tmax")] * len(loads)

    # each transient run again from the floor step where it stops short of its window
    again = [line.split() for line in lines if line.startswith("  tran ")]
    assert again == runs
    # the stop as the tran line writes it, a millionth short
    reach = [float(line.split()[-1]) for line in lines if line.startswith("if reached < ")]
    assert reach == pytest.approx([float(run[2]) * (1 - decks.REACH_SHORT) for run in runs],
                                  rel=1e-9)
    assert all(value < float(run[2]) for value, run in zip(reach, runs))
    assert [line.split()[-1] for line in lines if line.startswith("  set tfirst = ")] == \
        [f"{EDGE_FLOOR:.6g}"] * len(loads)
    firsts = [float(line.split()[-1]) for line in lines if line.startswith("let tfirst = ")]
    assert firsts == pytest.approx([time_step(window["ramp"])] * len(loads), rel=1e-5)
    floors = [float(line.split()[-1]) for line in lines
              if line.startswith("if expected < ")]
    assert floors == pytest.approx([expected_floor(window["ramp"], load) for load in loads],
                                   rel=1e-5)
    ends = [float(line.split()[3]) for line in lines if line.startswith("let tend = ")]
    assert ends == pytest.approx([LEAD + window_end for window_end in window["windows"]],
                                 rel=1e-5)
    assert all(line.endswith("AT=$tend") for line in lines if line.startswith("meas tran m_e"))
    assert deck.plan["windows"] == near(window["windows"])
    assert deck.plan["stop_at"] is None
    assert "alterparam" not in deck.text.lower()
    assert not any(line.split()[:1] == ["reset"] for line in lines)


def test_arc_deck_takes_given_step(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, [1e-15], subset,
                      tmp_path / "decks", step=0.125e-12)
    lines = deck.text.splitlines()
    assert [line.split()[-1] for line in lines
            if line.startswith(("if tmax < ", "if tmax > "))] == ["1.25e-13", "1.25e-13"]


# ----------------------------------------------------------------------------
# Time step that follows the output edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ramp, load, expected", [
    (10e-12, 0.0, 10e-12),                       # a fast ramp is its own floor
    (EDGE_LIGHT * 2, 0.0, EDGE_LIGHT),           # a slow one stops at EDGE_LIGHT
    (EDGE_LIGHT * 2, 30e-15, 30e-15 * EDGE_PER_FARAD),
    (10e-12, 5e-15, 10e-12),                     # unequal terms, in both orders
    (10e-12, 15e-15, 15e-15 * EDGE_PER_FARAD),
])
def test_expected_floor(ramp, load, expected):
    assert expected_floor(ramp, load) == near(expected)


@pytest.mark.parametrize("ramp, pieces", [
    (RAMP_PIECE, 1), (RAMP_PIECE * 1.001, 2), (RAMP_PIECE * 100, 100), (RAMP_PIECE / 7, 1)])
def test_ramp_pieces(ramp, pieces):
    text = decks.ramp_points(LEAD, ramp, 0.0, 1.8).split()
    times, levels = [float(value) for value in text[0::2]], [float(v) for v in text[1::2]]
    assert len(times) == pieces + 1
    assert times[0] == pytest.approx(LEAD, rel=1e-8)
    assert times[-1] == pytest.approx(LEAD + ramp, rel=1e-8)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(1.8)
    slopes = [(b - a) / (u - s) for (s, a), (u, b) in zip(zip(times, levels),
                                                          zip(times[1:], levels[1:]))]
    assert slopes == pytest.approx([1.8 / ramp] * pieces, rel=1e-5)


@pytest.mark.parametrize("scale", [0.0, -0.1, 1.01, float("nan"), True, "0.1"])
def test_bad_step_scale(kit, corner, header, subset, tmp_path, scale):
    cell = get_cell(kit, "inv_1")
    with pytest.raises(DeckError, match="time-step scale"):
        render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, [1e-15], subset,
                   tmp_path / "decks", scale=scale)


@pytest.mark.parametrize("loads, fails", [([0.0, 2e-15, 1.9e-15], True),
                                          ([2e-15, 0.0], True),
                                          ([0.0, 2e-15, 2e-15], False)])
def test_loads_of_a_deck_must_not_fall(kit, corner, header, subset, tmp_path, loads, fails):
    cell = get_cell(kit, "inv_1")
    if fails:
        with pytest.raises(DeckError, match="must not fall"):
            render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, loads, subset,
                       tmp_path / "decks")
    else:
        render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, loads, subset,
                   tmp_path / "decks")


@pytest.mark.parametrize("stop_at", [0.0, -1e-9, float("inf"), "1.5e-9"])
def test_bad_stop_transition(kit, corner, header, subset, tmp_path, stop_at):
    cell = get_cell(kit, "inv_1")
    with pytest.raises(DeckError, match="stop transition"):
        render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, [1e-15], subset,
                   tmp_path / "decks", stop_at=stop_at)


def rule_steps(records, ramp, scale=1.0):
    """Time step of every load step by the rule, from the transitions the deck measured."""
    steps, faster = [], 0.0
    for index in sorted({record["step"] for record in records}):
        pair = [record for record in records if record["step"] == index]
        expected = max(faster, expected_floor(ramp, pair[0]["load"]))
        steps.append(min(max(EDGE_SHARE * scale * expected, EDGE_FLOOR * scale),
                         EDGE_CEILING * scale))
        faster = min(record["transition"] for record in pair)
    return steps


@pytest.mark.parametrize("transition, scale", [(0.01, 1.0), (1.5, 1.0), (1.5, 0.1)])
def test_step_follows_the_faster_edge(kit, corner, header, subset, tmp_path, transition,
                                      scale):
    """The step that each load step echoes is the rule's, worked out here from the
    transitions that the deck measured at the step before."""
    cell = get_cell(kit, "inv_1")
    loads = [0.0, 2e-15, 30e-15, 300e-15]
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, transition, loads, subset,
                      tmp_path / "decks", scale=scale)
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    records = arc_edges(parse_steps(pool.run([Deck(deck.path, deck.text)])[0], deck.path),
                        deck.plan, deck.path)
    used = [next(record["time_step"] for record in records if record["step"] == index)
            for index in range(len(loads))]
    assert used == pytest.approx(rule_steps(records, timing(header, transition, loads)["ramp"],
                                            scale), rel=1e-5)
    assert used == sorted(used) and used[-1] > 5 * used[0]
    assert all(record["points"] > 10 for record in records)


def test_no_transient_is_run_twice_where_it_completes(kit, corner, header, subset, tmp_path):
    """Each load step that reaches the end of its window runs one transient: its points
    are those of a single run from the ramp's first step, not of a run again from the
    floor step."""
    cell = get_cell(kit, "inv_1")
    loads = [0.0, 2e-15, 30e-15]
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.01, loads, subset,
                      tmp_path / "decks")
    once = deck.text.replace("if reached < ", "if 0 > 1 + reached * ")
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    outputs = pool.run([Deck(deck.path, deck.text),
                        Deck(deck.path.with_name("once.sp"), once)])
    points = [[step["points"] for step in parse_steps(output, deck.path)] for output in outputs]
    assert points[0] == points[1]


def test_first_step_stays_at_the_ramp_share(kit, corner, header, subset, tmp_path):
    """The layout view's mux2i_1 A0 (S low) rerun at 0.01 ns with NMOS +50 mV and PMOS
    -43.8 mV stopped with "Timestep too small" at the ramp's start when its second load
    step also began at its 4.2 ps largest step."""
    cell = get_cell(kit, "mux2i_1")
    arc = next(arc for arc in cell.arcs if arc.name == "A0_!S")
    netlist = (CASES / "mux2i_1_layout.spice").read_text()
    loads = [2.44249e-15, 4.88498e-15, 9.76997e-15]
    deck = render_arc(kit, corner, header, cell, arc, 0, 0.01, loads, subset,
                      tmp_path / "decks", netlist=netlist, shifts={"nfet": 0.05, "pfet": -0.0438})
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    records = arc_edges(parse_steps(pool.run([Deck(deck.path, deck.text)])[0], deck.path),
                        deck.plan, deck.path)
    steps = sorted({record["time_step"] for record in records})
    assert len(records) == 2 * len(loads) and steps[-1] > 2 * time_step(0.01e-9 / 0.6)


def test_transient_stopped_short_is_run_again(kit, corner, header, subset, tmp_path):
    """The drawn a21oi_1 B1 rerun (A1 high, A2 low) at 0.01 ns with every PMOS 50 mV
    stronger stops with "Timestep too small" at the ramp's start on its third load step;
    the deck runs that step again from the floor step and completes every load."""
    cell = get_cell(kit, "a21oi_1")
    arc = next(arc for arc in cell.arcs if arc.pin == "B1")
    loads = [2.05639e-15, 4.11278e-15, 8.22556e-15, 1.23383e-14, 1.64511e-14, 2.46767e-14]
    deck = render_arc(kit, corner, header, cell, arc, 0, 0.01, loads, subset,
                      tmp_path / "decks", shifts={"pfet": -0.05})
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    output = pool.run([Deck(deck.path, deck.text)])[0]
    records = arc_edges(parse_steps(output, deck.path), deck.plan, deck.path)
    assert len(records) == 2 * len(loads)
    assert all(record["delay"] > 0 for record in records)


def test_probe_deck_stops_past_the_crossing(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    loads = [0.0, 20e-15, 100e-15, 300e-15, 600e-15]
    limit = 0.5e-9
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.04, loads, subset,
                      tmp_path / "decks", stop_at=limit)
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    records = arc_edges(parse_steps(pool.run([Deck(deck.path, deck.text)])[0], deck.path),
                        deck.plan, deck.path)
    slower = {}
    for record in records:
        slower[record["step"]] = max(slower.get(record["step"], 0.0), record["transition"])
    last = max(slower)
    assert 0 < last < len(loads) - 1
    assert slower[last] >= limit
    assert all(value < limit for step, value in slower.items() if step < last)


def test_every_step_settles_in_its_own_window(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    loads = [0.0, 8e-15, 40e-15]
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.04, loads, subset,
                      tmp_path / "decks")
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    steps = parse_steps(pool.run([Deck(deck.path, deck.text)])[0], deck.path)
    records = arc_edges(steps, deck.plan, deck.path)
    assert [record["load"] for record in records] == near([load for load in loads
                                                           for _edge in (1, 2)])
    assert [record["edge"] for record in records] == ["fall", "rise"] * len(loads)


def test_window_too_short_for_its_load_fails(kit, corner, header, subset, tmp_path,
                                             monkeypatch):
    # a sixth of the settling time leaves the rising output of the 30 fF step short
    # of its rail, while the unloaded step still settles
    monkeypatch.setattr(decks, "SETTLE_PER_FARAD", SETTLE_PER_FARAD / 6)
    cell = get_cell(kit, "inv_1")
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.04, [0.0, 30e-15],
                      subset, tmp_path / "decks")
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    steps = parse_steps(pool.run([Deck(deck.path, deck.text)])[0], deck.path)
    with pytest.raises(MeasureError, match="step 1 .* has not settled"):
        arc_edges(steps, deck.plan, deck.path)


def nor3_rise_deck(kit, corner, header, subset, folder):
    """nor3_1 A at 0.02 ns and about h = 0.5, where the three-high stack settles slowly."""
    cell = get_cell(kit, "nor3_1")
    return render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.02, [0.0, 1.2e-15],
                      subset, folder)


def test_three_high_stack_settles_in_its_window(kit, corner, header, subset, tmp_path):
    deck = nor3_rise_deck(kit, corner, header, subset, tmp_path / "decks")
    assert deck.plan["windows"] == near(
        [2 * (0.02e-9 / 0.6) + 3 * (SETTLE_BASE + SETTLE_PER_FARAD * load)
         for load in (0.0, 1.2e-15)])
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    steps = parse_steps(pool.run([Deck(deck.path, deck.text)])[0], deck.path)
    records = arc_edges(steps, deck.plan, deck.path)
    assert sorted(record["edge"] for record in records) == ["fall", "fall", "rise", "rise"]


def test_three_high_stack_in_a_one_device_window_fails(kit, corner, header, subset,
                                                       tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "output_depth", lambda *_args: 1)
    deck = nor3_rise_deck(kit, corner, header, subset, tmp_path / "decks")
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    steps = parse_steps(pool.run([Deck(deck.path, deck.text)])[0], deck.path)
    with pytest.raises(MeasureError, match="rise output.*has not settled"):
        arc_edges(steps, deck.plan, deck.path)


# ----------------------------------------------------------------------------
# Deck paths
# ----------------------------------------------------------------------------

DIGEST = r"_[0-9a-f]{10}\.sp"


def inverter_deck(kit, corner, header, subset, folder, loads=(1e-15,), transition=0.1):
    cell = get_cell(kit, "inv_1")
    return render_arc(kit, corner, header, cell, cell.arcs[0], 0, transition, list(loads),
                      subset, folder)


def test_path_names_stage_cell_point_and_digest(kit, corner, header, subset, tmp_path):
    deck = inverter_deck(kit, corner, header, subset, tmp_path / "effort_grid")
    assert deck.path.parent == tmp_path / "effort_grid" / "inv_1"
    assert re.fullmatch(r"A_side0_s0\.1000" + DIGEST, deck.path.name)


def test_other_loads_get_other_paths(kit, corner, header, subset, tmp_path):
    first = inverter_deck(kit, corner, header, subset, tmp_path, loads=(1e-15, 4e-15))
    second = inverter_deck(kit, corner, header, subset, tmp_path, loads=(1e-15, 5e-15))
    assert first.text != second.text
    assert first.path != second.path
    assert first.path.name.rsplit("_", 1)[0] == second.path.name.rsplit("_", 1)[0]


def test_other_stages_get_other_paths(kit, corner, header, subset, tmp_path):
    grid = inverter_deck(kit, corner, header, subset, tmp_path / "kit_grid")
    library = inverter_deck(kit, corner, header, subset, tmp_path / "library_grid")
    assert grid.text == library.text
    assert grid.path != library.path and grid.path.name == library.path.name


def test_same_text_gets_same_path(kit, corner, header, subset, tmp_path):
    first = inverter_deck(kit, corner, header, subset, tmp_path)
    second = inverter_deck(kit, corner, header, subset, tmp_path)
    assert (first.text, first.path) == (second.text, second.path)


def test_name_follows_subset_content_not_its_path(kit, corner, header, subset, tmp_path):
    moved = tmp_path / "moved" / "subset.spice"
    moved.parent.mkdir()
    moved.write_text(subset.read_text())
    changed = tmp_path / "changed" / "subset.spice"
    changed.parent.mkdir()
    changed.write_text(subset.read_text() + "* one more line\n")
    here = inverter_deck(kit, corner, header, subset, tmp_path)
    there = inverter_deck(kit, corner, header, moved, tmp_path)
    other = inverter_deck(kit, corner, header, changed, tmp_path)
    assert here.text != there.text and here.path == there.path
    assert other.path != here.path


def test_cin_and_leakage_paths(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    fast = render_cin(kit, corner, header, cell, cell.arcs[0], 0.01, subset, tmp_path)[1]
    slow = render_cin(kit, corner, header, cell, cell.arcs[0], 1.5, subset, tmp_path)[1]
    assert re.fullmatch(r"cin_A_s0\.0100" + DIGEST, fast.name)
    assert re.fullmatch(r"cin_A_s1\.5000" + DIGEST, slow.name)
    gmins = [render_leakage(kit, corner, cell, subset, tmp_path, gmin)[1]
             for gmin in (1e-16, 1e-17)]
    assert re.fullmatch(r"leakage_gmin1e-16" + DIGEST, gmins[0].name)
    assert re.fullmatch(r"leakage_gmin1e-17" + DIGEST, gmins[1].name)
    assert fast.parent == gmins[0].parent == tmp_path / "inv_1"


def test_missing_subset_fails(kit, corner, header, tmp_path):
    with pytest.raises(DeckError, match="absent.spice is missing"):
        inverter_deck(kit, corner, header, tmp_path / "absent.spice", tmp_path)


@pytest.mark.parametrize("label, folder", [
    ("effort grid", "effort_grid"), ("midpoints", "midpoints"), ("kit grid", "kit_grid"),
    ("library grid", "library_grid"), ("time step", "time_step"),
    ("input capacitance", "input_capacitance"), ("Leakage", "leakage"),
])
def test_stage_folder(label, folder):
    assert stage_folder(label) == folder


@pytest.mark.parametrize("label", ["", " - ", "___"])
def test_stage_folder_without_a_name_fails(label):
    with pytest.raises(DeckError, match="gives no folder name"):
        stage_folder(label)


# ----------------------------------------------------------------------------
# Bad cells
# ----------------------------------------------------------------------------

def test_missing_subcircuit_fails(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    netlist = get_cell(kit, "nand2_1").netlist_path.read_text()
    with pytest.raises(DeckError, match=f"subcircuit {cell.kit_name} not found"):
        render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, [1e-15], subset,
                   tmp_path / "decks", netlist=netlist)


def test_unconnected_port_fails(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    netlist = cell.netlist_path.read_text()
    old = f".subckt {cell.kit_name} A VGND"
    assert old in netlist
    netlist = netlist.replace(old, f".subckt {cell.kit_name} A SPARE VGND")
    with pytest.raises(DeckError, match=f"{cell.kit_name}: ports SPARE have no connection"):
        render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, [1e-15], subset,
                   tmp_path / "decks", netlist=netlist)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

PLAIN_HEADER = SimpleNamespace(time_unit=1e-9, slew_lower=0.2, slew_upper=0.8,
                               slew_derate_from_library=1.0)


def test_ramp_spans_full_swing():
    window = timing(PLAIN_HEADER, 0.1, [1e-15])
    ramp = 0.1e-9 / 0.6
    assert window["ramp"] == near(ramp)
    assert window["slew_span"] == near(0.6)
    assert window["windows"] == near([2 * ramp + SETTLE_BASE + SETTLE_PER_FARAD * 1e-15])
    assert window["stops"] == near([LEAD + window["windows"][0]])


def test_kit_header_gives_same_ramp(header):
    assert timing(header, 0.1, [1e-15])["ramp"] == near(0.1e-9 / 0.6)


@pytest.mark.parametrize("depth", [1, 2, 3])
def test_window_grows_with_series_depth(depth):
    window = timing(PLAIN_HEADER, 0.1, [0.0, 2e-15], depth=depth)
    ramp = 0.1e-9 / 0.6
    assert window["windows"] == near([2 * ramp + depth * (SETTLE_BASE + SETTLE_PER_FARAD * load)
                                      for load in (0.0, 2e-15)])


@pytest.mark.parametrize("depth", [0, -1, 1.5, True, None, "2"])
def test_bad_series_depth_fails(depth):
    with pytest.raises(decks.DeckError, match="series depth"):
        timing(PLAIN_HEADER, 0.1, [0.0], depth=depth)


def test_window_follows_own_load():
    loads = [20e-15, 0.0, 50e-15, 1e-15]
    window = timing(PLAIN_HEADER, 0.1, loads)
    alone = [timing(PLAIN_HEADER, 0.1, [load])["windows"][0] for load in loads]
    assert window["windows"] == near(alone)
    assert window["windows"][1] < window["windows"][3] < window["windows"][0] \
        < window["windows"][2]
    assert window["tmax"] == timing(PLAIN_HEADER, 0.1, [0.0])["tmax"]


# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------

def test_step_is_share_of_ramp():
    ramp = (STEP_FLOOR + STEP_CEILING) / 2 / STEP_SHARE
    assert time_step(ramp) == near(ramp * STEP_SHARE)
    assert timing(PLAIN_HEADER, 0.01, [0.0])["tmax"] == near(0.01e-9 / 0.6 * STEP_SHARE)


@pytest.mark.parametrize("bound, inside, past", [
    (STEP_CEILING, 1 - 1e-6, 1 + 1e-6),
    (STEP_FLOOR, 1 + 1e-6, 1 - 1e-6),
])
def test_step_bounds(bound, inside, past):
    ramp = bound / STEP_SHARE
    assert time_step(ramp * inside) == near(bound * inside)
    assert time_step(ramp * past) == near(bound)


def test_given_step_replaces_rule():
    assert timing(PLAIN_HEADER, 1.5, [0.0], step=1e-13)["tmax"] == 1e-13
    assert timing(PLAIN_HEADER, 1.5, [0.0], step=1e-13)["tstep"] == 1e-13


@pytest.mark.parametrize("transition, loads, step", [
    (0.1, [], None), (0.1, [-1e-15], None), (0.1, [float("nan")], None),
    (0.1, ["1e-15"], None), (0.1, [None], None),
    (0.1, [1e-15], 0.0), (0.1, [1e-15], -1e-12), (0.1, [1e-15], float("inf")),
    (0.1, [1e-15], "2e-12"), (0.0, [1e-15], None), (float("nan"), [1e-15], None),
])
def test_garbled_timing_fails(transition, loads, step):
    with pytest.raises(DeckError):
        timing(PLAIN_HEADER, transition, loads, step)
