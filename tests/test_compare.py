# ----------------------------------------------------------------------------
# test_compare.py: library tables against the drawn cells
# ----------------------------------------------------------------------------

import math
import re
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from twigs import compare, effort, findings, flow
from twigs.cells import Arc, Cell, get_cell
from twigs.compare import CompareError
from twigs.kit import load_kit
from twigs.liberty import LibertyError, Timing, read_cells, read_header
from twigs.libwrite import ArcLiberty, CellLiberty, TableIndex, library_text

NS = 1e-9
FF = 1e-15
TAU = 10e-12
CORNER = SimpleNamespace(name="tt", vdd=1.8, temperature=25.0)
GRID_S = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.50]
GRID_H = [0, 0.5, 1, 2, 4, 6, 8, 12]
FIT_H = [1, 2, 4, 6, 8, 12]
S_REF = 0.01
KIT_STYLE_S = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]

# made-up drawn cells: pin capacitance (rise, fall) and headline terms of each edge
CIN = {("inv_1", "A"): (2.3 * FF, 2.2 * FF), ("nand2_1", "A"): (2.4 * FF, 2.3 * FF),
       ("nand2_1", "B"): (2.5 * FF, 2.4 * FF)}
TERMS = {("inv_1", "A", "rise"): (1.20, 0.90, 0.20), ("inv_1", "A", "fall"): (0.80, 0.70, 0.10),
         ("nand2_1", "A", "rise"): (1.45, 1.30, 0.25),
         ("nand2_1", "A", "fall"): (1.05, 1.60, 0.30),
         ("nand2_1", "B", "rise"): (1.40, 1.10, 0.20),
         ("nand2_1", "B", "fall"): (1.10, 1.90, 0.35)}


# ----------------------------------------------------------------------------
# A made-up world of drawn cells and a library written from it
# ----------------------------------------------------------------------------

# made-up drive: a threshold shift of x V scales the slope of the edge it drives by
# 1 + SENSITIVITY x (pfet for rising outputs, nfet for falling ones)
SENSITIVITY = 2.0
DRIVER = {"rise": "pfet", "fall": "nfet"}


def truth(cell, arc, edge, quantity, transition, load, shifts=None):
    """Delay or transition in s of a made-up cell at a transition (ns) and a load (F)."""
    h = load / np.mean(CIN[(cell, arc)])
    g, p, q = TERMS[(cell, arc, edge)]
    g *= 1 + SENSITIVITY * (shifts or {}).get(DRIVER[edge], 0.0)
    # concave in transition, as real delays are, so that reading a table between its
    # transition indices would show as an error
    if quantity == "delay":
        return TAU * (g * h + p + q / (h + 1)) + 0.3 * transition * NS + 4e-12 * math.sqrt(
            transition / 0.01)
    return TAU * (1.5 * g * h + 2 * p) + 0.5 * transition * NS


def simulate(requests):
    records = []
    for cell, arc, side, transition, loads, *rest in requests:
        shifts = rest[0] if rest else None
        for step, load in enumerate(loads):
            for edge in ("rise", "fall"):
                records.append({
                    "cell": cell.name, "arc": arc.name, "side": side, "input": transition,
                    "load": load, "step": step, "edge": edge,
                    "delay": truth(cell.name, arc.pin, edge, "delay", transition, load, shifts),
                    "transition": truth(cell.name, arc.pin, edge, "transition", transition,
                                        load, shifts)})
    return records


def own_side():
    tau = effort.measure_tau(
        FIT_H, *[[truth("inv_1", "A", edge, "delay", S_REF, h * np.mean(CIN[("inv_1", "A")]))
                  for h in FIT_H] for edge in ("rise", "fall")])
    fits, delays = {}, {}
    for (cell, pin, edge) in TERMS:
        cin = np.mean(CIN[(cell, pin)])
        delays[(cell, pin, edge)] = {h: truth(cell, pin, edge, "delay", S_REF, h * cin)
                                     for h in FIT_H}
        fits[(cell, pin, edge)] = effort.fit_headline(
            FIT_H, [delays[(cell, pin, edge)][h] for h in FIT_H], tau)
    return compare.OwnSide(tau, dict(CIN), fits, delays)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.corner("tt").liberty)


@pytest.fixture(scope="module")
def cells(kit):
    return [get_cell(kit, "inv_1"), get_cell(kit, "nand2_1")]


def model(cell, pin, edge, quantity, change):
    cin = np.mean(CIN[(cell, pin)])

    def evaluate(transition, h):
        transition, h = np.broadcast_arrays(np.asarray(transition, float), np.asarray(h, float))
        values = np.vectorize(lambda s, x: truth(cell, pin, edge, quantity, s, x * cin))(
            transition, h)
        return change(values, transition)
    return evaluate


def write_library(tmp_path, header, cells, change=lambda values, transition: values,
                  exchange=(), fanouts=GRID_H, leave_out=(), transitions=GRID_S, pin_scale=None):
    """A library written from the made-up cells; exchange names cells with rise and fall
    swapped, leave_out names cells or (cell, pin) arcs not written, and pin_scale maps a
    (cell, pin) to a factor on its written capacitance, its tables left alone."""
    pin_scale = pin_scale or {}
    written = []
    for cell in cells:
        if cell.name in leave_out:
            continue
        arcs = []
        for arc in cell.arcs:
            if (cell.name, arc.pin) in leave_out:
                continue
            edges = ("fall", "rise") if cell.name in exchange else ("rise", "fall")
            models = {"cell_rise": model(cell.name, arc.pin, edges[0], "delay", change),
                      "cell_fall": model(cell.name, arc.pin, edges[1], "delay", change),
                      "rise_transition": model(cell.name, arc.pin, edges[0], "transition",
                                               change),
                      "fall_transition": model(cell.name, arc.pin, edges[1], "transition",
                                               change)}
            arcs.append(ArcLiberty(pin=arc.pin, sense=arc.sense, when=arc.when,
                                   index=TableIndex(list(transitions), list(fanouts)),
                                   cin=float(np.mean(CIN[(cell.name, arc.pin)])), models=models,
                                   swept=(0, 12, 0.01, 1.50)))
        written.append(CellLiberty(name=cell.kit_name, area=1.0, function=cell.function,
                                   output=cell.output,
                                   pins={pin: tuple(value * pin_scale.get((cell.name, pin), 1)
                                                    for value in CIN[(cell.name, pin)])
                                         for pin in cell.inputs},
                                   leakage=[("A", 1e-12)], arcs=arcs))
    path = tmp_path / "made_up.lib"
    path.write_text(library_text("made_up", header, CORNER, written, "made-up test library"))
    return path


def run_compare(path, header, cells):
    library = compare.read_library(path, [cell.kit_name for cell in cells], header)
    return compare.compare(library, cells, own_side(), S_REF, FIT_H, simulate)


def by_arc(comparison):
    return {(row.arc, row.edge): row for row in comparison.findings}


# ----------------------------------------------------------------------------
# Findings of whole libraries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("transitions", [GRID_S, KIT_STYLE_S])
def test_library_from_the_same_runs_agrees(tmp_path, header, cells, transitions):
    """Design review R4 and R5: a library written from the same runs agrees, on the
    effort grid and on a kit-style transition index."""
    comparison = run_compare(write_library(tmp_path, header, cells, transitions=transitions),
                             header, cells)
    rows = by_arc(comparison)
    assert len(rows) == 6 and not comparison.missing
    for row in rows.values():
        assert row.agree and row.cause is None
        assert abs(row.dg) < 1e-5 and abs(row.dp) < 1e-5
    assert comparison.tau_library == pytest.approx(own_side().tau, rel=1e-9)
    assert max(abs(item["error_pct"]) for item in comparison.errors) < 1e-4
    assert len(comparison.errors) == 3 * 4 * len(transitions) * len(GRID_H)


def test_slow_inputs_off_is_not_agreeing(tmp_path, header, cells):
    """Design review case S2: right at s_ref, 20 % off from 0.28 ns up."""
    def slow_off(values, transition):
        return np.where(transition >= 0.28, 1.2 * values, values)
    comparison = run_compare(write_library(tmp_path, header, cells, slow_off), header, cells)
    for row in comparison.findings:
        assert abs(row.dg) < 1e-5 and abs(row.dp) < 1e-5
        assert row.slow_median == pytest.approx(0.2, rel=1e-6)
        assert not row.agree
        assert row.cause == findings.CAUSES[6]


def test_rise_and_fall_exchanged(tmp_path, header, cells):
    path = write_library(tmp_path, header, cells, exchange=("nand2_1",))
    rows = by_arc(run_compare(path, header, cells))
    for arc in ("A", "B"):
        for edge in ("rise", "fall"):
            row = rows[(f"sky130_fd_sc_hd__nand2_1 {arc}", edge)]
            assert not row.agree and row.cause == findings.CAUSES[1]
    assert rows[("sky130_fd_sc_hd__inv_1 A", "rise")].agree


@pytest.mark.parametrize("leave_out, absent", [
    (("nand2_1",), ["A", "B"]),
    ((("nand2_1", "B"),), ["B"])])
def test_missing_cell_or_arc(tmp_path, header, cells, leave_out, absent):
    comparison = run_compare(write_library(tmp_path, header, cells, leave_out=leave_out),
                             header, cells)
    rows = by_arc(comparison)
    for arc in absent:
        for edge in ("rise", "fall"):
            row = rows[(f"sky130_fd_sc_hd__nand2_1 {arc}", edge)]
            assert not row.agree and row.cause == findings.MISSING
    assert len(comparison.missing) == len(absent)
    assert rows[("sky130_fd_sc_hd__inv_1 A", "fall")].agree
    if absent == ["B"]:
        assert rows[("sky130_fd_sc_hd__nand2_1 A", "rise")].agree


def test_library_without_inverter_has_no_tau(tmp_path, header, cells):
    comparison = run_compare(write_library(tmp_path, header, cells, leave_out=("inv_1",)),
                             header, cells)
    assert comparison.tau_library is None
    rows = by_arc(comparison)
    assert rows[("sky130_fd_sc_hd__nand2_1 A", "rise")].agree


def test_garbled_table_names_file_and_line(tmp_path, header, cells):
    path = write_library(tmp_path, header, cells)
    lines = path.read_text().splitlines()
    number = next(i for i, line in enumerate(lines) if "values (" in line)
    lines[number] = lines[number].replace(", ", ", x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LibertyError, match=re.escape(str(path)) + r":\d+"):
        run_compare(path, header, cells)


# ----------------------------------------------------------------------------
# Tables that end before FO12 of their pin
# ----------------------------------------------------------------------------

NAND_B = "sky130_fd_sc_hd__nand2_1 B"


def test_larger_pin_fitted_on_the_fan_outs_inside(tmp_path, header, cells):
    """nand2_1 B written with 1.25 times its capacitance and its tables alone: the B arcs
    are fitted up to FO8 on both sides, and every other arc on all six fan-outs."""
    path = write_library(tmp_path, header, cells, pin_scale={("nand2_1", "B"): 1.25})
    comparison = run_compare(path, header, cells)
    assert not comparison.not_compared and not comparison.missing
    for row in comparison.findings:
        if row.arc == NAND_B:
            assert row.fanouts == (1, 2, 4, 6, 8)
            assert row.cin_ratio == pytest.approx(1.25, rel=1e-6)
            assert not row.agree
        else:
            assert row.fanouts == tuple(FIT_H) and row.agree
    table = findings.table(comparison.findings)
    assert f"| {NAND_B} | rise | 1 to 8 |" in table
    assert "| sky130_fd_sc_hd__inv_1 A | rise | 1 to 12 |" in table


def test_own_fit_on_the_same_fan_outs(tmp_path, header, cells):
    """The drawn side is refitted on the fan-outs the library's fit used."""
    path = write_library(tmp_path, header, cells, pin_scale={("nand2_1", "B"): 1.25})
    rows = by_arc(run_compare(path, header, cells))
    own = own_side()
    used = [1, 2, 4, 6, 8]
    for edge in ("rise", "fall"):
        delays = own.delays[("nand2_1", "B", edge)]
        expected = effort.fit_headline(used, [delays[h] for h in used], own.tau)
        assert rows[(NAND_B, edge)].own == expected
        assert rows[(NAND_B, edge)].own != own.fits[("nand2_1", "B", edge)]


def test_table_reaching_exactly_fo12_uses_all(tmp_path, header, cells):
    rows = by_arc(run_compare(write_library(tmp_path, header, cells), header, cells))
    assert all(row.fanouts == tuple(FIT_H) for row in rows.values())


@pytest.mark.parametrize("scale, used", [(1.999, (1, 2, 4, 6)), (2.001, None)])
def test_table_at_the_fourth_fit_fan_out(tmp_path, header, cells, scale, used):
    """A table that ends just past FO6 of its pin is fitted on four fan-outs; one that
    ends just short of it is not compared, and every other arc still is."""
    path = write_library(tmp_path, header, cells, pin_scale={("nand2_1", "B"): scale})
    comparison = run_compare(path, header, cells)
    rows = by_arc(comparison)
    for edge in ("rise", "fall"):
        row = rows[(NAND_B, edge)]
        if used is None:
            assert row.cause == findings.NOT_COMPARED and not row.agree
            assert "3 of the fit fan-outs" in row.action and "a fit needs 4" in row.action
        else:
            assert row.fanouts == used
        assert rows[("sky130_fd_sc_hd__nand2_1 A", edge)].agree
        assert rows[("sky130_fd_sc_hd__inv_1 A", edge)].agree
    assert len(comparison.not_compared) == (0 if used else 1)
    if used is None:
        assert comparison.not_compared[0].startswith(f"{NAND_B}: 3 of the fit fan-outs")
        assert not [item for item in comparison.errors if item["arc"] == "B"]
        page = compare.text(comparison, "tt-probe", own_side().tau)
        assert "Arcs not compared" in page and f"- {NAND_B}: 3 of the fit" in page


def test_short_inverter_table_gives_library_tau_on_its_fan_outs(tmp_path, header, cells):
    path = write_library(tmp_path, header, cells, pin_scale={("inv_1", "A"): 1.25})
    comparison = run_compare(path, header, cells)
    own = own_side()
    cin = 1.25 * np.mean(CIN[("inv_1", "A")])
    used = [1, 2, 4, 6, 8]
    expected = effort.measure_tau(
        used, *[[truth("inv_1", "A", edge, "delay", S_REF, h * cin) for h in used]
                for edge in ("rise", "fall")])
    assert comparison.tau_library == pytest.approx(expected, rel=1e-6)
    assert comparison.tau_library != pytest.approx(own.tau, rel=1e-3)


def test_short_table_at_both_ends(tmp_path, header, cells):
    """A load index that starts above FO1 and ends below FO12 keeps the fan-outs between."""
    path = write_library(tmp_path, header, cells, fanouts=[1.5, 2, 4, 6, 8, 10])
    rows = by_arc(run_compare(path, header, cells))
    assert all(row.fanouts == (2, 4, 6, 8) for row in rows.values())


def test_own_delays_missing_for_a_short_table(tmp_path, header, cells):
    path = write_library(tmp_path, header, cells, pin_scale={("nand2_1", "B"): 1.25})
    library = compare.read_library(path, [cell.kit_name for cell in cells], header)
    own = own_side()
    del own.delays[("nand2_1", "B", "rise")][8]
    with pytest.raises(CompareError, match=r"nand2_1 B rise: no drawn delay at h = 8"):
        compare.compare(library, cells, own, S_REF, FIT_H, simulate)


def test_thresholds_must_match_the_decks(tmp_path, header, cells):
    path = write_library(tmp_path, header, cells)
    text = re.sub(r"slew_derate_from_library : [^;]*;", "slew_derate_from_library : 0.5;",
                  path.read_text())
    path.write_text(text)
    with pytest.raises(CompareError, match="slew_derate_from_library"):
        compare.read_library(path, ["sky130_fd_sc_hd__inv_1"], header)


# ----------------------------------------------------------------------------
# Reading tables
# ----------------------------------------------------------------------------

def small_table(tmp_path, header, first=0.01):
    text = header.header_text + f"""
    cell ("probe") {{
        area : 1.0;
        pin ("A") {{ direction : "input"; capacitance : 0.002; }}
        pin ("Y") {{
            direction : "output";
            function : "(!A)";
            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {{
                    index_1("{first}, 0.5");
                    index_2("0.001, 0.004, 0.010");
                    values("0.010, 0.025, 0.052", "0.040, 0.061, 0.095");
                }}
            }}
        }}
    }}
}}
"""
    path = tmp_path / "probe.lib"
    path.write_text(text)
    return read_cells(path, ["probe"])["probe"].timings[0].tables["cell_rise"]


@pytest.mark.parametrize("load, expected", [
    (0.010 * (1 + 0.5e-5), 0.052),
    (0.001 - 0.010 * 0.9e-5, 0.010),
    (0.007, 0.025 + (0.052 - 0.025) * 0.5)])
def test_read_load_inside_rounding(tmp_path, header, load, expected):
    assert compare.read_load(small_table(tmp_path, header), 0, load) == pytest.approx(
        expected, rel=1e-12)


@pytest.mark.parametrize("load", [0.010 * (1 + 1.1e-5), 0.001 - 0.010 * 1.1e-5])
def test_read_load_past_rounding(tmp_path, header, load):
    with pytest.raises(LibertyError, match="outside the table index"):
        compare.read_load(small_table(tmp_path, header), 0, load)


def test_first_transition_must_be_s_ref(tmp_path, header):
    table = small_table(tmp_path, header, first=0.02)
    with pytest.raises(CompareError, match=r"probe.lib:\d+: first transition index 0.02 ns"):
        compare.headline_delays(table, 0.001, [1, 2], S_REF, header)


def test_kit_point_read_by_hand(kit, header):
    """inv_1 A falling at s_ref and h = 4, read from the kit's text with plain regular
    expressions and interpolated by hand, against the reader."""
    path = kit.corner("tt").liberty
    text = path.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    body = text[start:text.index('cell ("', start + 10)]
    pin = body[body.index('pin ("A")'):]
    rise_c = float(re.search(r"rise_capacitance : ([0-9.e-]+);", pin).group(1))
    fall_c = float(re.search(r"fall_capacitance : ([0-9.e-]+);", pin).group(1))
    group = body[body.index("cell_fall ("):]
    index_2 = [float(v) for v in re.search(r'index_2\("([^"]*)"\)', group).group(1).split(",")]
    row = [float(v) for v in re.search(r'values\("([^"]*)"', group).group(1).split(",")]
    load = 4 * (rise_c + fall_c) / 2
    upper = next(i for i, value in enumerate(index_2) if value >= load)
    x0, x1, y0, y1 = index_2[upper - 1], index_2[upper], row[upper - 1], row[upper]
    by_hand = (y0 + (load - x0) * (y1 - y0) / (x1 - x0)) * NS

    library = compare.read_library(path, ["sky130_fd_sc_hd__inv_1"], header)
    cell = library.cells["sky130_fd_sc_hd__inv_1"]
    timing, _ = compare.find_timing(cell, Arc("A", "negative_unate", ((),)))
    cin = compare.library_cin(cell, "A")
    assert cin == pytest.approx((rise_c + fall_c) / 2, rel=1e-12)
    (value,) = compare.headline_delays(timing.tables["cell_fall"], cin, [4], S_REF, header)
    assert value == pytest.approx(by_hand, rel=1e-9)
    assert library.read_seconds > 0


# ----------------------------------------------------------------------------
# Matching timing groups and picking the slowest side
# ----------------------------------------------------------------------------

TABLES = {name: None for name in compare.TABLES}


def timing(sense, when="", line=1, pin="A"):
    return Timing("X", pin, sense, "combinational", when, dict(TABLES), line)


def library_cell(*timings):
    return SimpleNamespace(timings=list(timings), file=Path("lib.lib"))


def test_split_arc_matched_by_sense_without_when():
    negative, positive = timing("negative_unate", line=10), timing("positive_unate", line=20)
    for order in ((negative, positive), (positive, negative)):
        found, _ = compare.find_timing(library_cell(*order),
                                       Arc("A", "positive_unate", ((("B", 0),),), "!B"))
        assert found is positive
        found, _ = compare.find_timing(library_cell(*order),
                                       Arc("A", "negative_unate", ((("B", 1),),), "B"))
        assert found is negative


def test_split_arc_matched_by_when():
    low = timing("positive_unate", "!B", line=10)
    high = timing("positive_unate", "B", line=20)
    for order in ((low, high), (high, low)):
        found, _ = compare.find_timing(library_cell(*order),
                                       Arc("A", "positive_unate", ((("B", 1),),), "B"))
        assert found is high


def test_ambiguous_timing_fails():
    with pytest.raises(CompareError, match="ambiguous"):
        compare.find_timing(library_cell(timing("negative_unate", line=3),
                                         timing("negative_unate", line=4)),
                            Arc("A", "negative_unate", ((),)))


def test_unmatched_timing_is_missing():
    found, reason = compare.find_timing(library_cell(timing("negative_unate", pin="B")),
                                        Arc("A", "negative_unate", ((),)))
    assert found is None and "pin A" in reason


def point_records(rise, fall):
    """Records of one point, rise[side] and fall[side] the delays of each side state."""
    return [{"input": 0.01, "load": 1e-15, "edge": edge, "delay": delay, "side": side}
            for edge, delays in (("rise", rise), ("fall", fall))
            for side, delay in enumerate(delays)]


@pytest.fixture
def kept(monkeypatch):
    """Calls of flow.slowest_data, the one picker of the slowest side state."""
    calls = []
    picker = flow.slowest_data

    def counted(*arguments, **options):
        calls.append(arguments[1])
        return picker(*arguments, **options)
    monkeypatch.setattr(flow, "slowest_data", counted)
    return calls


@pytest.mark.parametrize("first, second", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_slowest_side_per_point(kept, first, second):
    """Unequal states in both orders, the slower one taken for each edge on its own."""
    chosen = compare.slowest_records(point_records((first, second), (second, first)), 2,
                                     "made-up B1")
    assert chosen[(0.01, 1.0, "rise")]["delay"] == 40e-12
    assert chosen[(0.01, 1.0, "fall")]["delay"] == 40e-12
    assert chosen[(0.01, 1.0, "rise")]["side"] == (1 if second > first else 0)
    assert chosen[(0.01, 1.0, "fall")]["side"] == (0 if second > first else 1)
    assert kept == ["made-up B1"]


def test_slowest_side_tie_keeps_the_first_state():
    records = point_records((30e-12, 30e-12), (20e-12, 20e-12))
    chosen = compare.slowest_records(records[::-1], 2)
    assert chosen[(0.01, 1.0, "rise")]["side"] == 0
    assert chosen[(0.01, 1.0, "fall")]["side"] == 0


def no_fall(records):
    return [record for record in records if record["edge"] == "rise"]


def nan_delay(records):
    records[1]["delay"] = math.nan
    return records


def no_delay(records):
    del records[2]["delay"]
    return records


@pytest.mark.parametrize("damage, where", [(no_fall, "side 0: fall"),
                                           (nan_delay, "side 1: rise"),
                                           (no_delay, "side 0: fall")])
def test_slowest_side_missing_or_garbled_delay_fails(damage, where):
    records = damage(point_records((30e-12, 40e-12), (40e-12, 30e-12)))
    with pytest.raises(flow.RunError, match=f"made-up B1 {where} delay at 0.01 ns and 1 fF"):
        compare.slowest_records(records, 2, "made-up B1")


def test_point_of_one_state_only_is_dropped():
    records = [record for record in point_records((30e-12, 40e-12), (40e-12, 30e-12))
               if record["side"] == 0]
    assert compare.slowest_records(records, 2) == {}


def test_no_slow_point_gives_none():
    errors = [{"edge": "rise", "transition": 0.16, "error_pct": 50.0}]
    assert compare.slow_median(errors, "rise") is None
    errors.append({"edge": "rise", "transition": 0.28, "error_pct": -4.0})
    assert compare.slow_median(errors, "rise") == pytest.approx(0.04)


# ----------------------------------------------------------------------------
# Self-consistency gate of twigs run
# ----------------------------------------------------------------------------

def test_self_consistency_passes_an_agreeing_library(tmp_path, header, cells):
    comparison = run_compare(write_library(tmp_path, header, cells), header, cells)
    assert flow.self_consistency(comparison) == []


@pytest.mark.parametrize("factor, failing", [(1.049, 0), (1.051, 6)])
def test_self_consistency_at_the_slow_median(tmp_path, header, cells, factor, failing):
    """Two of the three slow rows of the effort grid off by the factor."""
    def slow_off(values, transition):
        return np.where(transition >= 0.6, factor * values, values)
    comparison = run_compare(write_library(tmp_path, header, cells, slow_off), header, cells)
    problems = flow.self_consistency(comparison)
    assert len(problems) == failing
    assert all("made_up.lib does not agree" in line and "6 transition handling" in line
               for line in problems)


def test_self_consistency_fails_on_missing_arc_or_nothing(tmp_path, header, cells):
    comparison = run_compare(write_library(tmp_path, header, cells,
                                           leave_out=(("nand2_1", "B"),)), header, cells)
    problems = flow.self_consistency(comparison)
    assert len(problems) == 2 and all("nand2_1 B" in line and findings.MISSING in line
                                      for line in problems)
    comparison.findings = []
    assert flow.self_consistency(comparison) == [
        "self-consistency: twigs compare found no arc in made_up.lib"]


# ----------------------------------------------------------------------------
# Decomposition by reruns in the made-up world
# ----------------------------------------------------------------------------

def shifted_library(tmp_path, header, cells, shifts=None, extra_load=0.0, name="made_up",
                    slow_scale=1.0):
    """A library written from the made-up cells with their thresholds shifted and a load
    added at every output; slow_scale multiplies every value at slow inputs."""
    def model_of(cell, pin, edge, quantity):
        cin = np.mean(CIN[(cell, pin)])

        def value(s, x):
            found = truth(cell, pin, edge, quantity, s, x * cin + extra_load, shifts)
            return found * (slow_scale if s >= findings.SLOW_TRANSITION_NS else 1.0)

        def evaluate(transition, h):
            transition, h = np.broadcast_arrays(np.asarray(transition, float),
                                                np.asarray(h, float))
            return np.vectorize(value)(transition, h)
        return evaluate

    written = []
    for cell in cells:
        arcs = []
        for arc in cell.arcs:
            models = {"cell_rise": model_of(cell.name, arc.pin, "rise", "delay"),
                      "cell_fall": model_of(cell.name, arc.pin, "fall", "delay"),
                      "rise_transition": model_of(cell.name, arc.pin, "rise", "transition"),
                      "fall_transition": model_of(cell.name, arc.pin, "fall", "transition")}
            arcs.append(ArcLiberty(pin=arc.pin, sense=arc.sense, when=arc.when,
                                   index=TableIndex(list(GRID_S), list(GRID_H)),
                                   cin=float(np.mean(CIN[(cell.name, arc.pin)])),
                                   models=models, swept=(0, 12, 0.01, 1.50)))
        written.append(CellLiberty(name=cell.kit_name, area=1.0, function=cell.function,
                                   output=cell.output,
                                   pins={pin: CIN[(cell.name, pin)] for pin in cell.inputs},
                                   leakage=[("A", 1e-12)], arcs=arcs))
    path = tmp_path / f"{name}.lib"
    path.write_text(library_text(name, header, CORNER, written, "made-up test library"))
    return path


@pytest.mark.parametrize("kind, edge", [("pfet", "rise"), ("nfet", "fall")])
def test_threshold_shift_recovered(tmp_path, header, cells, kind, edge):
    """A library of the world with one kind of device 50 mV slower gives rule 4 on the
    edge that kind drives, with the shift found by reruns, and no rule 5."""
    path = shifted_library(tmp_path, header, cells[1:], {kind: 0.05})
    rows = by_arc(run_compare(path, header, cells[1:]))
    for arc in ("A", "B"):
        row = rows[(f"sky130_fd_sc_hd__nand2_1 {arc}", edge)]
        assert 4 in row.rules and 5 not in row.rules
        assert row.decomposition.shift == pytest.approx(0.05, abs=5e-4)
        assert row.slope_ratio == pytest.approx(1.1, rel=1e-6)
        assert max(abs(value) for value in row.decomposition.delta_c) < 0.01e-15
        other = rows[(f"sky130_fd_sc_hd__nand2_1 {arc}", "fall" if edge == "rise" else "rise")]
        assert other.agree


def test_output_load_recovered(tmp_path, header, cells):
    """1 fF added at every output gives rule 5 with dC within 10 % of 1 fF on both edges,
    and no rule 4."""
    path = shifted_library(tmp_path, header, cells, extra_load=1e-15)
    comparison = run_compare(path, header, cells)
    for row in comparison.findings:
        assert 5 in row.rules and 4 not in row.rules, (row.arc, row.edge, row.rules)
        low, high = row.decomposition.delta_c
        assert 0.9e-15 <= low <= high <= 1.1e-15
        assert row.decomposition.reruns == 0


def test_delta_c_by_hand(tmp_path, header, cells):
    """dC at FO4 of inv_1 rising, from the world's delays and the library's printed
    slope: (d_lib(L) - d_own(L)) / S_lib with L = 4 C_in."""
    path = shifted_library(tmp_path, header, cells[:1], extra_load=1e-15)
    row = by_arc(run_compare(path, header, cells[:1]))[("sky130_fd_sc_hd__inv_1 A", "rise")]
    cin = np.mean(CIN[("inv_1", "A")])
    load = 4 * cin
    slope_library = row.slope_library * 1e3           # ps/fF to s/F
    by_hand = (truth("inv_1", "A", "rise", "delay", S_REF, load + 1e-15)
               - truth("inv_1", "A", "rise", "delay", S_REF, load)) / slope_library
    low, high = row.decomposition.delta_c
    assert low - 1e-19 <= by_hand <= high + 1e-19
    assert 0.9e-15 < by_hand < 1.1e-15


def decompose_world(shift, sensitivity=SENSITIVITY, k=None, top=20e-15):
    """compare.decompose on a made-up edge pair: own slope 10 ps/fF for both edges, the
    library's rising slope k times that, and no library table above top."""
    fanouts = [1, 2, 4, 6, 8, 12]
    cin = 2e-15
    slope_own = 10e-12 / 1e-15
    k = 1 + SENSITIVITY * shift if k is None else k
    slopes = {"rise": k * slope_own, "fall": slope_own}

    def delays(shifts):
        return {edge: [slope_own * (1 + sensitivity * shifts.get(DRIVER[edge], 0.0))
                       * h * cin + 5e-12 for h in fanouts] for edge in EDGES_}

    def library_delay(edge, load):
        return None if load > top else slopes[edge] * load + 5e-12

    calls = []

    def rerun(shifts):
        calls.append(dict(shifts))
        return delays(shifts)
    parts = compare.decompose(fanouts, delays({}), cin, slopes, library_delay, 10e-12, rerun)
    return parts, calls


EDGES_ = ("rise", "fall")


@pytest.mark.parametrize("shift, reruns", [(0.4, 8), (0.45, None)])
def test_rerun_count_limit(monkeypatch, shift, reruns):
    """Secant steps clipped to 50 mV here, so that the count runs out inside the shift
    bound: 0.4 V is met on the eighth rerun and 0.45 V is still off after it."""
    monkeypatch.setattr(compare, "LARGEST_STEP", 0.05)
    parts, calls = decompose_world(shift)
    if reruns is None:
        assert len(calls) == compare.RERUNS
        assert parts["rise"].shift is None and parts["rise"].delta_c is None
        assert "after 8 reruns" in parts["rise"].note and parts["fall"].note
    else:
        assert len(calls) == reruns
        assert parts["rise"].shift == pytest.approx(shift, abs=1e-6)
        assert parts["fall"].shift == 0.0 and not parts["rise"].note


@pytest.mark.parametrize("shift, found", [(0.49, 0.49), (0.51, 0.5), (0.52, None), (2.0, None),
                                          (-0.49, -0.49), (-0.504, -0.5), (-0.52, None)])
def test_shift_bound(shift, found):
    """The world's slope moves by the shift itself, so at the 0.5 V bound it is 1 + 0.5
    or 1 - 0.5 times the nominal slope. A library needing 0.51 V meets 1 % there
    (1.5 / 1.51), one needing 0.52 V does not (1.5 / 1.52) and stops at the bound, with
    both edges' shifts and dC absent."""
    parts, calls = decompose_world(shift, sensitivity=1.0, k=1 + shift)
    assert all(abs(call["pfet"]) <= compare.SHIFT_LIMIT for call in calls)
    if found is None:
        assert calls[-1]["pfet"] == math.copysign(compare.SHIFT_LIMIT, shift)
        assert len(calls) < compare.RERUNS
        for edge in ("rise", "fall"):
            assert parts[edge].shift is None and parts[edge].delta_c is None
            assert parts[edge].worst_gap is None
        bound = f"at a pfet shift of {'+' if shift > 0 else '-'}500 mV, the bound of the search"
        assert bound in parts["rise"].note
        row = findings.Finding(arc="made-up A", edge="rise", decomposition=parts["rise"])
        columns = dict(zip(findings.COLUMNS, findings.cells(row)))
        for column in ("threshold shift (mV)", "dC (fF)"):
            assert columns[column].startswith("absent: rise slope still")
            assert "the bound of the search" in columns[column]
    else:
        assert not parts["rise"].note and parts["fall"].shift == 0.0
        assert parts["rise"].shift == pytest.approx(found, abs=1e-6)
        assert parts["rise"].delta_c is not None


@pytest.mark.parametrize("k, reruns", [(1.0101, 0), (1.0102, 2), (0.9901, 0), (0.99, 2)])
def test_slope_match_limit(k, reruns):
    parts, calls = decompose_world(0.0, k=k)
    assert len(calls) == reruns
    assert not parts["rise"].note
    assert parts["rise"].k == pytest.approx(k, rel=1e-9)


def test_slope_that_does_not_move():
    parts, calls = decompose_world(0.05, sensitivity=0.0)
    assert len(calls) == 1
    assert "does not move with the pfet threshold" in parts["rise"].note
    assert parts["fall"].shift is None and parts["fall"].delta_c is None


def test_load_outside_the_library_is_left_out():
    # loads of 2 to 24 fF; the made-up library reads nothing above 20 fF
    parts, _calls = decompose_world(0.05)
    assert parts["rise"].delta_c == pytest.approx((0.0, 0.0), abs=1e-21)
    parts, _calls = decompose_world(0.05, top=1e-15)
    assert parts["rise"].delta_c is None and "no fit fan-out" in parts["rise"].note
    assert parts["rise"].shift == pytest.approx(0.05, abs=1e-6)


# ----------------------------------------------------------------------------
# Decomposition reruns of an arc with several side states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow_rise, slow_fall", [(0, 1), (1, 0)])
def test_decomposition_rerun_keeps_the_slowest_state(monkeypatch, kept, slow_rise, slow_fall):
    """Each rerun runs every side state and keeps, at each load and edge, the slower."""
    arc = Arc("B1", "negative_unate", ((("A1", 1), ("A2", 0)), (("A1", 0), ("A2", 0))))
    cell = Cell(name="a21oi_1", kit_name="sky130_fd_sc_hd__a21oi_1",
                inputs=("A1", "A2", "B1"), output="Y",
                function="(!A1&!B1) | (!A2&!B1)", arcs=(arc,))
    slow = {"rise": slow_rise, "fall": slow_fall}
    asked = []

    def fake_simulate(requests):
        records = []
        for _cell, _arc, side, _transition, loads, shifts in requests:
            asked.append((side, shifts))
            records += [{"edge": edge, "step": step, "side": side,
                         "delay": (50.0 + 10.0 * step + (7.0 if side == slow[edge] else 0.0))
                         * 1e-12}
                        for step in range(len(loads)) for edge in ("rise", "fall")]
        return records

    captured = {}

    def fake_decompose(used, own_delays, cin, slopes, library_delay, tau, rerun):
        captured["rerun"] = rerun
        return {}
    monkeypatch.setattr(compare, "decompose", fake_decompose)

    used = [1, 2, 4, 6]
    own = compare.OwnSide(TAU, {("a21oi_1", "B1"): (2e-15, 2e-15)}, {},
                          {("a21oi_1", "B1", edge): {h: 1e-11 for h in used}
                           for edge in ("rise", "fall")})
    library_side = SimpleNamespace(fit=SimpleNamespace(g=1.0))
    sides = {edge: {"own": SimpleNamespace(cin=2e-15), "library": library_side}
             for edge in ("rise", "fall")}
    compare.decomposer(cell, arc, None, 2e-15, used, sides, own, S_REF, None,
                       fake_simulate)()
    delays = captured["rerun"]({"pfet": 0.01})
    assert sorted(side for side, _shifts in asked) == [0, 1]
    for edge in ("rise", "fall"):
        assert delays[edge] == pytest.approx([(57.0 + 10.0 * step) * 1e-12
                                              for step in range(len(used))])
    assert kept == ["sky130_fd_sc_hd__a21oi_1 B1 rerun at {'pfet': 0.01}"]


def test_decomposition_rerun_with_a_short_state_fails(monkeypatch):
    arc = Arc("B1", "negative_unate", ((("A1", 1), ("A2", 0)), (("A1", 0), ("A2", 0))))
    cell = Cell(name="a21oi_1", kit_name="sky130_fd_sc_hd__a21oi_1",
                inputs=("A1", "A2", "B1"), output="Y",
                function="(!A1&!B1) | (!A2&!B1)", arcs=(arc,))

    def fake_simulate(requests):
        records = []
        for _cell, _arc, side, _transition, loads, _shifts in requests:
            records += [{"edge": edge, "step": step, "side": side, "delay": 5e-11}
                        for step in range(len(loads) - side) for edge in ("rise", "fall")]
        return records

    captured = {}
    monkeypatch.setattr(compare, "decompose",
                        lambda *args: captured.setdefault("rerun", args[-1]) and {})
    used = [1, 2, 4, 6]
    own = compare.OwnSide(TAU, {}, {}, {("a21oi_1", "B1", edge): {h: 1e-11 for h in used}
                                        for edge in ("rise", "fall")})
    sides = {edge: {"own": SimpleNamespace(cin=2e-15),
                    "library": SimpleNamespace(fit=SimpleNamespace(g=1.0))}
             for edge in ("rise", "fall")}
    compare.decomposer(cell, arc, None, 2e-15, used, sides, own, S_REF, None, fake_simulate)()
    with pytest.raises(CompareError, match="B1 side 1: a rerun .* too few delays"):
        captured["rerun"]({"nfet": 0.01})


# ----------------------------------------------------------------------------
# Split arcs of a kit-style library, matched by timing_sense
# ----------------------------------------------------------------------------

# made-up xor2_1: A passes through the internal NOR when B is low (slower, positive)
# and inverts directly when B is high
SPLIT_TERMS = {("A_!B", "rise"): (1.60, 2.40, 0.30), ("A_!B", "fall"): (0.90, 2.90, 0.20),
               ("A_B", "rise"): (1.35, 1.10, 0.20), ("A_B", "fall"): (0.75, 0.95, 0.10)}
SPLIT_CIN = (4.4 * FF, 4.2 * FF)


def split_truth(arc_name, edge, quantity, transition, load):
    h = load / np.mean(SPLIT_CIN)
    g, p, q = SPLIT_TERMS[(arc_name, edge)]
    if quantity == "delay":
        return TAU * (g * h + p + q / (h + 1)) + 0.3 * transition * NS
    return TAU * (1.5 * g * h + 2 * p) + 0.5 * transition * NS


def split_cells(kit):
    xor2 = Cell(name="xor2_1", kit_name="sky130_fd_sc_hd__xor2_1", inputs=("A", "B"),
                output="X", function="(A&!B) | (!A&B)",
                arcs=(Arc("A", "positive_unate", ((("B", 0),),), when="!B", stages=2),
                      Arc("A", "negative_unate", ((("B", 1),),), when="B")))
    return [get_cell(kit, "inv_1"), xor2]


def split_simulate(requests):
    records = []
    for cell, arc, side, transition, loads, *_rest in requests:
        for step, load in enumerate(loads):
            for edge in ("rise", "fall"):
                if cell.name == "inv_1":
                    delay = truth("inv_1", "A", edge, "delay", transition, load)
                    slew = truth("inv_1", "A", edge, "transition", transition, load)
                else:
                    delay = split_truth(arc.name, edge, "delay", transition, load)
                    slew = split_truth(arc.name, edge, "transition", transition, load)
                records.append({"cell": cell.name, "arc": arc.name, "side": side,
                                "input": transition, "load": load, "step": step,
                                "edge": edge, "delay": delay, "transition": slew})
    return records


def split_library(tmp_path, header, cells, crossed):
    """A kit-style library: both timing groups of pin A without when; crossed puts each
    arc's tables under the other group's timing_sense."""
    inverter, xor2 = cells
    written = []
    inverter_models = {name: model("inv_1", "A", edge, quantity, lambda v, s: v)
                       for name, (edge, quantity) in
                       (("cell_rise", ("rise", "delay")), ("cell_fall", ("fall", "delay")),
                        ("rise_transition", ("rise", "transition")),
                        ("fall_transition", ("fall", "transition")))}
    written.append(CellLiberty(name=inverter.kit_name, area=1.0, function=inverter.function,
                               output=inverter.output, pins={"A": CIN[("inv_1", "A")]},
                               leakage=[("A", 1e-12)],
                               arcs=[ArcLiberty(pin="A", sense="negative_unate", when="",
                                                index=TableIndex(GRID_S, GRID_H),
                                                cin=float(np.mean(CIN[("inv_1", "A")])),
                                                models=inverter_models,
                                                swept=(0, 12, 0.01, 1.50))]))

    def split_model(arc_name, edge, quantity):
        def evaluate(transition, h):
            transition, h = np.broadcast_arrays(np.asarray(transition, float),
                                                np.asarray(h, float))
            return np.vectorize(lambda s, x: split_truth(arc_name, edge, quantity, s,
                                                         x * np.mean(SPLIT_CIN)))(transition, h)
        return evaluate

    arcs = []
    for arc, other in zip(xor2.arcs, reversed(xor2.arcs)):
        source = other if crossed else arc
        models = {"cell_rise": split_model(source.name, "rise", "delay"),
                  "cell_fall": split_model(source.name, "fall", "delay"),
                  "rise_transition": split_model(source.name, "rise", "transition"),
                  "fall_transition": split_model(source.name, "fall", "transition")}
        arcs.append(ArcLiberty(pin="A", sense=arc.sense, when="",
                               index=TableIndex(GRID_S, GRID_H),
                               cin=float(np.mean(SPLIT_CIN)), models=models,
                               swept=(0, 12, 0.01, 1.50)))
    written.append(CellLiberty(name=xor2.kit_name, area=1.0, function=xor2.function,
                               output=xor2.output, pins={"A": SPLIT_CIN, "B": SPLIT_CIN},
                               leakage=[("A", 1e-12)], arcs=arcs))
    path = tmp_path / "kit_style.lib"
    path.write_text(library_text("kit_style", header, CORNER, written, "made-up test library"))
    return path


def split_own(cells):
    tau = effort.measure_tau(
        FIT_H, *[[truth("inv_1", "A", edge, "delay", S_REF, h * np.mean(CIN[("inv_1", "A")]))
                  for h in FIT_H] for edge in ("rise", "fall")])
    delays = {("inv_1", "A", edge): {h: truth("inv_1", "A", edge, "delay", S_REF,
                                              h * np.mean(CIN[("inv_1", "A")]))
                                     for h in FIT_H} for edge in ("rise", "fall")}
    for arc in cells[1].arcs:
        for edge in ("rise", "fall"):
            delays[("xor2_1", arc.name, edge)] = {
                h: split_truth(arc.name, edge, "delay", S_REF, h * np.mean(SPLIT_CIN))
                for h in FIT_H}
    fits = {name: effort.fit_headline(FIT_H, [values[h] for h in FIT_H], tau)
            for name, values in delays.items()}
    return compare.OwnSide(tau, {("inv_1", "A"): CIN[("inv_1", "A")],
                                 ("xor2_1", "A"): SPLIT_CIN}, fits, delays)


@pytest.mark.parametrize("crossed", [False, True])
def test_kit_style_split_arcs_matched_to_their_side_state(tmp_path, kit, header, crossed):
    """Two timing groups of pin A without when: each is taken for the arc of its
    timing_sense, so each agrees with the side state that drives it, and with the tables
    put under the other sense neither does."""
    cells = split_cells(kit)
    path = split_library(tmp_path, header, cells, crossed)
    library = compare.read_library(path, [cell.kit_name for cell in cells], header)
    timings = library.cells["sky130_fd_sc_hd__xor2_1"].timings
    assert [(timing.related_pin, timing.when) for timing in timings] == [("A", ""), ("A", "")]
    found = compare.compare(library, cells, split_own(cells), S_REF, FIT_H, split_simulate,
                            rerun=False)
    rows = {(row.arc, row.edge): row for row in found.findings}
    for arc in ("A_!B", "A_B"):
        for edge in ("rise", "fall"):
            row = rows[(f"sky130_fd_sc_hd__xor2_1 {arc}", edge)]
            assert row.agree is not crossed, (arc, edge, row.cause)
    errors = [entry["error_pct"] for entry in found.errors if entry["cell"] == "xor2_1"]
    assert errors and (max(map(abs, errors)) < 1.0) is not crossed


# ----------------------------------------------------------------------------
# Arcs decomposed side by side
# ----------------------------------------------------------------------------

def threaded(workers, fail=None, meet=False):
    """simulate() with workers, the most reruns it saw at once, and an optional arc
    whose reruns fail. With meet, a rerun waits up to 2 s for a second one to start
    until two have run at once."""
    lock, state = threading.Condition(), {"now": 0, "most": 0, "stopped": 0}

    def run(requests):
        if any(len(request) > 5 and request[5] for request in requests):
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
                lock.notify_all()
                if meet:
                    lock.wait_for(lambda: state["most"] > 1, timeout=2)
            try:
                time.sleep(0.02)
                if fail and any(request[1].pin == fail for request in requests):
                    raise RuntimeError(f"rerun of {fail} failed")
            finally:
                with lock:
                    state["now"] -= 1
        return simulate(requests)

    def stop():
        state["stopped"] += 1
    run.workers, run.stop = workers, stop
    return run, state


def findings_text(comparison):
    return [(row.arc, row.edge, row.rules, None if row.decomposition is None
             else (row.decomposition.shift, row.decomposition.delta_c))
            for row in comparison.findings]


def test_arcs_decomposed_side_by_side_give_the_same_findings(tmp_path, header, cells):
    path = shifted_library(tmp_path, header, cells, {"pfet": 0.05})
    library = compare.read_library(path, [cell.kit_name for cell in cells], header)
    alone, alone_state = threaded(1)
    # Under a loaded pytest worker one thread's 20 ms rerun could end before the next
    # thread started, so the reruns meet before they are counted.
    together, together_state = threaded(4, meet=True)
    first = compare.compare(library, cells, own_side(), S_REF, FIT_H, alone)
    second = compare.compare(library, cells, own_side(), S_REF, FIT_H, together)
    assert findings_text(first) == findings_text(second)
    assert first.errors == second.errors
    assert alone_state["most"] == 1 and together_state["most"] > 1


def test_a_failed_rerun_stops_the_others(tmp_path, header, cells):
    path = shifted_library(tmp_path, header, cells, {"pfet": 0.05})
    library = compare.read_library(path, [cell.kit_name for cell in cells], header)
    run, state = threaded(4, fail="B")
    with pytest.raises(RuntimeError, match="rerun of B failed"):
        compare.compare(library, cells, own_side(), S_REF, FIT_H, run)
    assert state["stopped"] == 1


@pytest.mark.parametrize("fail", ["A", "B"])
def test_the_failure_that_stopped_the_others_is_raised(tmp_path, header, cells, fail):
    """Reruns stopped by another arc's failure fail as interrupted; the error raised is
    the one that stopped them, whichever arc comes first."""
    from twigs.pool import Interrupted
    path = shifted_library(tmp_path, header, cells, {"pfet": 0.05})
    library = compare.read_library(path, [cell.kit_name for cell in cells], header)
    run, state = threaded(4, fail=fail)
    plain = run

    def interrupted(requests):
        if any(len(request) > 5 and request[5] for request in requests) \
                and not any(request[1].pin == fail for request in requests):
            time.sleep(0.05)
            raise Interrupted()
        return plain(requests)
    interrupted.workers, interrupted.stop = 4, plain.stop
    with pytest.raises(RuntimeError, match=f"rerun of {fail} failed"):
        compare.compare(library, cells, own_side(), S_REF, FIT_H, interrupted)


def test_simulator_carries_the_pool_workers_and_stop():
    stops = []
    job = SimpleNamespace(pool=SimpleNamespace(jobs=5, stop=lambda: stops.append(1)))
    simulate = flow.simulator(job, "kit grid")
    assert simulate.workers == 5
    simulate.stop()
    assert stops == [1]



# ----------------------------------------------------------------------------
# Rule 6 after the decomposition
# ----------------------------------------------------------------------------

def test_drive_change_alone_gives_no_transition_rule(tmp_path, header, cells):
    """Case X: a plain drive change matched by the reruns leaves nothing at slow inputs,
    where the view as it is would be several per cent off."""
    path = shifted_library(tmp_path, header, cells[1:], {"pfet": 0.25})
    rows = by_arc(run_compare(path, header, cells[1:]))
    row = rows[("sky130_fd_sc_hd__nand2_1 A", "rise")]
    assert 4 in row.rules and 6 not in row.rules
    assert row.slow_median > findings.SLOW_MEDIAN
    assert row.decomposition.slow_median < 1e-3 and row.decomposition.slow_points > 0


@pytest.mark.parametrize("scale, fires", [(1.049, False), (1.051, True)])
def test_residual_at_slow_inputs_just_inside_and_past(tmp_path, header, cells, scale, fires):
    path = shifted_library(tmp_path, header, cells[1:], {"pfet": 0.05}, slow_scale=scale)
    rows = by_arc(run_compare(path, header, cells[1:]))
    row = rows[("sky130_fd_sc_hd__nand2_1 A", "rise")]
    assert (6 in row.rules) == fires
    assert row.decomposition.slow_median == pytest.approx(scale - 1, rel=1e-3)


def test_negative_dc_reads_the_library_back_in_load(header):
    """Where a load plus dC is negative, the rerun is at the load and the library is read
    at the load minus dC, linearly: a hand reading of one table row."""
    table = SimpleNamespace(index_2=np.array([0.0, 0.001, 0.004]),
                            values=np.array([[10.0, 20.0, 50.0]]))

    def at_load(row, load):
        return float(np.interp(load, table.index_2, table.values[row]))
    table.at_load = at_load
    delta_c = -0.5e-15
    points = compare.slow_loads(table, 0, delta_c, 1e-12)
    assert points[0] == (0.0, pytest.approx(10.0 + 10.0 * 0.5))
    assert points[1] == (pytest.approx(0.5e-15), 20.0)
    assert points[2] == (pytest.approx(3.5e-15), 50.0)


def test_negative_dc_past_the_table_leaves_the_point_out(header):
    """Both loads minus a dC of -1.5 fF lie past the table's 1 fF, so no point is left."""
    from twigs.liberty import LibertyError
    table = SimpleNamespace(index_2=np.array([0.0, 0.001]), values=np.array([[10.0, 20.0]]))

    def at_load(row, load):
        if not table.index_2[0] <= load <= table.index_2[-1]:
            raise LibertyError("outside")
        return float(np.interp(load, table.index_2, table.values[row]))
    table.at_load = at_load
    assert compare.slow_loads(table, 0, -1.5e-15, 1e-12) == []
    assert compare.slow_loads(table, 0, -0.5e-15, 1e-12) == [
        (0.0, pytest.approx(15.0)), (pytest.approx(0.5e-15), 20.0)]


def test_raw_view_named_where_the_search_failed():
    found = findings.Decomposition(k=1.2, reruns=8, note="rise slope still +3.0% from the "
                                   "library's after 8 reruns")
    row = SimpleNamespace(edge="rise", slope_ratio=1.2, decomposition=found)
    assert findings.cause_text(6, row) == f"{findings.CAUSES[6]} ({findings.RAW_SLOW})"
    found = findings.Decomposition(k=1.2, shift=0.05, delta_c=(0.0, 0.0), worst_gap=0.0,
                                   slow_median=0.01)
    row = SimpleNamespace(edge="rise", slope_ratio=1.2, decomposition=found)
    assert findings.cause_text(6, row) == findings.CAUSES[6]


def test_reruns_asked_together_run_in_one_sweep():
    sweeps = []

    def sweep(requests, label):
        sweeps.append((label, len(requests)))
        return [{"cell": cell.name, "arc": arc.name, "side": side, "input": transition,
                 "step": step, "edge": edge, "delay": 1e-11}
                for cell, arc, side, transition, loads, _h, _shifts in requests
                for step in range(len(loads)) for edge in ("rise", "fall")]
    job = SimpleNamespace(pool=SimpleNamespace(jobs=4, stop=lambda: None), sweep=sweep)
    cell, arc = SimpleNamespace(name="inv_1"), SimpleNamespace(name="A")
    simulate = flow.simulator(job, "kit grid")
    records = simulate([(cell, arc, 0, 0.28, [1e-15], {"pfet": 0.05}),
                        (cell, arc, 0, 0.65, [1e-15, 2e-15], {"pfet": 0.05}),
                        (cell, arc, 0, 0.01, [3e-15])])
    assert sweeps == [("kit grid", 1), ("decomposition", 2)]
    assert sorted(record["load"] for record in records if record["input"] == 0.65) == \
        [1e-15, 1e-15, 2e-15, 2e-15]
