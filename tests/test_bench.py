# ----------------------------------------------------------------------------
# test_bench.py: ngspice bench figures, checks and report
# ----------------------------------------------------------------------------

import csv
import math
import resource
from pathlib import Path
from types import SimpleNamespace

import jinja2
import pytest

from twigs import bench, cells as cellmod, kit as kitmod

GOOD = ("# deck rule of commit f204925, test figures\ngroup,runs,seconds\n"
        "effort grid,2,12.0\nleakage,1,0.2\nheavy load,3,8.0\nwhole decks,2,1.0\n")
HEADER = "group,runs,seconds\n"
STAGE_ROW = "effort grid,2,12.0\n"
CLASS_ROW = "heavy load,3,8.0\n"

GRID = "decks/tt/drawn/effort_grid/inv_1/A_side0_s0.0100_8697e5555a.sp"
KIT = "decks/tt/drawn/kit_grid/inv_1/A_side0_s0.0100_31a47f5ef8.sp"
CIN = "decks/tt/drawn/input_capacitance/inv_1/cin_side0_s0.0100_6119d38455.sp"
LEAKAGE = "decks/tt/drawn/leakage/inv_1/leakage_gmin1e-12_0c4e1b2a9f.sp"
LIBRARY = "decks/tt/drawn/library_grid/inv_1/A_side0_s0.0100_77d0a1c3e2.sp"


def write(tmp_path, text):
    path = tmp_path / "baseline.csv"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Baseline
# ----------------------------------------------------------------------------

def test_baseline_read(tmp_path):
    notes, stages, classes = bench.read_baseline(write(tmp_path, GOOD))
    assert notes == ["deck rule of commit f204925, test figures"]
    assert stages == {"effort grid": {"runs": 2, "seconds": 12.0},
                      "leakage": {"runs": 1, "seconds": 0.2}}
    assert classes == {"heavy load": {"runs": 3, "seconds": 8.0},
                       "whole decks": {"runs": 2, "seconds": 1.0}}


@pytest.mark.parametrize("text, message", [
    (HEADER, "no rows"),
    ("# placeholder\n" + HEADER, "no rows"),
    ("group,runs\neffort grid,2\n", "columns"),
    (HEADER + "effort grid,two,12.0\n" + CLASS_ROW, "row 1"),
    (HEADER + STAGE_ROW + "heavy load,3,\n", "row 2"),
    (HEADER + "effort grid,0,12.0\n" + CLASS_ROW, "must be positive"),
    (HEADER + "effort grid,2,0\n" + CLASS_ROW, "must be positive"),
    (HEADER + "effort grid,2,nan\n" + CLASS_ROW, "must be positive"),
    (HEADER + STAGE_ROW + CLASS_ROW + "inv_1 A,41,36.72\n", "neither a stage"),
    (HEADER + STAGE_ROW + CLASS_ROW + STAGE_ROW, "given twice"),
    (HEADER + STAGE_ROW + CLASS_ROW + CLASS_ROW, "given twice"),
    (HEADER + STAGE_ROW, "1 stage rows and 0 load-class rows"),
    (HEADER + CLASS_ROW, "0 stage rows and 1 load-class rows"),
], ids=["empty", "placeholder", "columns", "runs", "short", "no-runs", "no-seconds", "nan",
        "arc-group", "stage-twice", "class-twice", "stages-only", "classes-only"])
def test_bad_baseline(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_baseline(write(tmp_path, text))


def test_missing_baseline(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.read_baseline(tmp_path / "absent.csv")


def test_table_shares_and_ratios():
    current = {"effort grid": {"runs": 40, "seconds": 10.0},
               "kit grid": {"runs": 1, "seconds": 2.0}}
    before = {"effort grid": {"runs": 41, "seconds": 35.0},
              "leakage": {"runs": 2, "seconds": 1.0}}
    lines = bench.table(current, before, "stage", list(bench.STAGES.values())).splitlines()
    assert lines[0].startswith("| stage | runs | core-seconds | share |")
    assert lines[2:] == [
        "| leakage | 0 | 0.00 | 0.0 % | 2 | 1.00 | 2.8 % | none |",
        "| effort grid | 40 | 10.00 | 83.3 % | 41 | 35.00 | 97.2 % | 3.50 |",
        "| kit grid | 1 | 2.00 | 16.7 % | 0 | 0.00 | 0.0 % | none |",
        "| all | 41 | 12.00 | 100.0 % | 43 | 36.00 | 100.0 % | 3.00 |"]


def test_table_unknown_group():
    with pytest.raises(bench.BenchError, match="inv_1 A are none of"):
        bench.table({"inv_1 A": {"runs": 1, "seconds": 1.0}}, {}, "stage",
                    list(bench.STAGES.values()))


def test_baseline_rows_read_back(tmp_path):
    stages = {"kit grid": {"runs": 3, "seconds": 2.0}, "leakage": {"runs": 1, "seconds": 0.25}}
    classes = {"whole decks": {"runs": 1, "seconds": 0.5},
               "zero load": {"runs": 4, "seconds": 1.75}}
    text = bench.baseline_rows(stages, classes)
    assert text.splitlines() == ["group,runs,seconds", "leakage,1,0.25", "kit grid,3,2.00",
                                 "zero load,4,1.75", "whole decks,1,0.50"]
    _notes, read_stages, read_classes = bench.read_baseline(write(tmp_path, text))
    assert (read_stages, read_classes) == (stages, classes)


# ----------------------------------------------------------------------------
# Stages and start-up
# ----------------------------------------------------------------------------

def test_deck_place():
    assert bench.deck_place(GRID, "tt", "drawn") == ("effort_grid", "inv_1")
    assert bench.deck_place(CIN, "tt", "drawn") == ("input_capacitance", "inv_1")


@pytest.mark.parametrize("path, message", [
    (GRID.replace("/tt/", "/ss/"), "is not decks/tt/drawn"),
    (GRID.replace("/drawn/", "/layout/"), "is not decks/tt/drawn"),
    ("decks/tt/drawn/effort_grid/A_side0_s0.0100_8697e5555a.sp", "is not decks/tt/drawn"),
    ("/tmp/build/" + GRID, "is not decks/tt/drawn"),
    (GRID.replace(".sp", ".out"), "is not decks/tt/drawn"),
    ("decks/tt/drawn/output_charge/inv_1/out_8697e5555a.sp", "stage folder output_charge"),
], ids=["corner", "view", "no-cell", "absolute", "suffix", "stage"])
def test_deck_place_unparsed(path, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.deck_place(path, "tt", "drawn")


def test_run_decks():
    found = bench.run_decks({"ngspice_runs": 2, "deck_seconds": {GRID: 2.5, CIN: 1}},
                            "tt", "drawn")
    assert found == {GRID: {"stage": "effort_grid", "cell": "inv_1", "seconds": 2.5},
                     CIN: {"stage": "input_capacitance", "cell": "inv_1", "seconds": 1.0}}


@pytest.mark.parametrize("summary, message", [
    ({"ngspice_runs": 0, "deck_seconds": {}}, "no deck_seconds"),
    ({"ngspice_runs": 3}, "no deck_seconds"),
    ({"ngspice_runs": 3, "deck_seconds": {GRID: 2.5, CIN: 1.0}}, "2 decks in deck_seconds "
                                                                 "for 3 ngspice runs"),
    ({"ngspice_runs": 1, "deck_seconds": {GRID: 0.0}}, "positive time"),
    ({"ngspice_runs": 1, "deck_seconds": {GRID: math.nan}}, "positive time"),
    ({"ngspice_runs": 1, "deck_seconds": {GRID: "2.5"}}, "positive time"),
], ids=["empty", "absent", "ran-twice", "zero", "nan", "text"])
def test_run_decks_refused(summary, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.run_decks(summary, "tt", "drawn")


def decks_of(**seconds):
    paths = {"grid": GRID, "kit": KIT, "cin": CIN, "leakage": LEAKAGE, "library": LIBRARY}
    return bench.run_decks({"ngspice_runs": len(seconds),
                            "deck_seconds": {paths[name]: value
                                             for name, value in seconds.items()}},
                           "tt", "drawn")


def test_stage_seconds():
    found = decks_of(grid=2.0, kit=1.5, cin=0.5)
    found["decks/tt/drawn/effort_grid/nand2_1/B_side1_s1.5000_5d0c9e41a7.sp"] = {
        "stage": "effort_grid", "cell": "nand2_1", "seconds": 3.0}
    assert bench.stage_seconds(found) == {"effort grid": {"runs": 2, "seconds": 5.0},
                                          "kit grid": {"runs": 1, "seconds": 1.5},
                                          "input capacitance": {"runs": 1, "seconds": 0.5}}


def test_startup_by_stage_and_cell():
    found = decks_of(grid=2.0, kit=1.5, cin=0.5)
    found["decks/tt/drawn/effort_grid/nand2_1/B_side1_s1.5000_5d0c9e41a7.sp"] = {
        "stage": "effort_grid", "cell": "nand2_1", "seconds": 3.0}
    assert bench.startup_seconds(found, {"inv_1": 0.25, "nand2_1": 0.5}) == {
        "effort grid": 0.75, "kit grid": 0.25, "input capacitance": 0.25}


def test_startup_at_and_past_whole_run():
    found = decks_of(grid=0.5, cin=0.5)
    assert sum(bench.startup_seconds(found, {"inv_1": 0.5}).values()) == 1.0
    with pytest.raises(bench.BenchError, match="do not agree"):
        bench.startup_seconds(found, {"inv_1": 0.5001})


def test_startup_cost_missing():
    with pytest.raises(bench.BenchError, match="no model-load cost of cell inv_1"):
        bench.startup_seconds(decks_of(grid=2.0), {"nand2_1": 0.25})


@pytest.mark.parametrize("values", [[0.1, 0.4, 0.2], [0.4, 0.1, 0.2]], ids=["rising", "falling"])
def test_least_and_greatest_load_run(values):
    stages = {"effort grid": {"runs": 2, "seconds": 4.0}, "leakage": {"runs": 1, "seconds": 0.1}}
    text = bench.startup_section({"inv_1": values}, stages,
                                 {"effort grid": 0.5, "leakage": 0.25}, 2)
    assert "| inv_1 | 3 | 0.233 | 0.100 | 0.400 |" in text
    assert "| effort grid | 2 | 4.00 | 0.50 | 12.5 % |" in text
    assert "| leakage | 1 | 0.10 | 0.25 | 250.0 % |" in text
    assert "| all | 3 | 4.10 | 0.75 | 18.3 % |" in text


# ----------------------------------------------------------------------------
# Load classes
# ----------------------------------------------------------------------------

COLUMNS = ("group", "cell", "arc", "side", "edge", "input_ns", "h", "load_ff", "delay_ps",
           "time_step_ps", "points", "deck")


def points_file(path, rows, columns=COLUMNS):
    """points.csv with both edges of every step; rows are (group, h, load_ff, points,
    deck), with an optional dict of columns to replace."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for group, h, load, points, deck, *changes in rows:
            for edge in ("rise", "fall"):
                row = {"group": group, "cell": "inv_1", "arc": "A", "side": 0, "edge": edge,
                       "input_ns": 0.01, "h": h, "load_ff": load, "delay_ps": 12.5,
                       "time_step_ps": 0.4, "points": points, "deck": deck}
                row.update(changes[0] if changes else {})
                writer.writerow(row)
    return path


def test_split_by_points():
    assert bench.split_deck(6.0, [100, 300, 200]) == [1.0, 3.0, 2.0]
    assert bench.split_deck(2.5, [7]) == [2.5]


@pytest.mark.parametrize("points", [[], [0, 0]], ids=["no-steps", "no-points"])
def test_split_without_points(points):
    with pytest.raises(bench.BenchError, match="no core-seconds can be shared"):
        bench.split_deck(1.0, points)


@pytest.mark.parametrize("h, name", [
    (0, "zero load"), (0.0, "zero load"), (1e-9, "light load"), (0.5, "light load"),
    (1, "light load"), (1.000001, "table load"), (12, "table load"), (12.0, "table load"),
    (12.000001, "heavy load"), (512, "heavy load")])
def test_load_class_bounds(h, name):
    assert bench.load_class(h) == name


@pytest.mark.parametrize("h", [-1e-9, math.nan, math.inf, None, "1", True])
def test_load_class_refused(h):
    with pytest.raises(bench.BenchError, match="not a number of 0 or more"):
        bench.load_class(h)


def test_read_points(tmp_path):
    path = points_file(tmp_path / "points.csv", [
        ("sweep", "0", "0", "120", GRID), ("sweep", "12", "30.24", "2", GRID),
        ("kit", "", "1.7", "300", KIT)])
    assert bench.read_points(path) == [
        {"deck": GRID, "cell": "inv_1", "arc": "A", "h": 0.0, "load_ff": 0.0, "points": 120},
        {"deck": GRID, "cell": "inv_1", "arc": "A", "h": 12.0, "load_ff": 30.24, "points": 2},
        {"deck": KIT, "cell": "inv_1", "arc": "A", "h": None, "load_ff": 1.7, "points": 300}]


@pytest.mark.parametrize("column", bench.POINTS_COLUMNS)
def test_points_column_missing(tmp_path, column):
    path = points_file(tmp_path / "points.csv", [("sweep", "1", "2.5", "120", GRID)],
                       tuple(name for name in COLUMNS if name != column))
    with pytest.raises(bench.BenchError, match=f"no column {column}"):
        bench.read_points(path)


@pytest.mark.parametrize("row, message", [
    (("sweep", "1", "2.5", "many", GRID), "points 'many'"),
    (("sweep", "1", "2.5", "1", GRID), "points '1'"),
    (("sweep", "1", "2.5", "120.5", GRID), "points '120.5'"),
    (("sweep", "1", "2.5", "", GRID), "points ''"),
    (("sweep", "one", "2.5", "120", GRID), "could not convert"),
    (("sweep", "", "2.5", "120", GRID), "could not convert"),
    (("sweep", "-1", "2.5", "120", GRID), "h '-1'"),
    (("sweep", "nan", "2.5", "120", GRID), "h 'nan'"),
    (("sweep", "1", "", "120", GRID), "could not convert"),
    (("sweep", "1", "inf", "120", GRID), "load_ff 'inf'"),
    (("held", "1", "2.5", "120", GRID), "group 'held'"),
    (("sweep", "1", "2.5", "120", ""), "no deck"),
    (("sweep", "1", "2.5", "120", GRID, {"cell": ""}), "no cell"),
], ids=["points-garbled", "points-one", "points-fraction", "points-empty", "h-garbled",
        "h-empty", "h-negative", "h-nan", "load-empty", "load-inf", "group", "deck", "cell"])
def test_points_value_garbled(tmp_path, row, message):
    path = points_file(tmp_path / "points.csv", [("sweep", "0", "0", "120", GRID), row])
    with pytest.raises(bench.BenchError, match=rf"line [45]: .*{message}"):
        bench.read_points(path)


@pytest.mark.parametrize("line", ["sweep,inv_1,A,0,rise,0.01,1,2.5,12.5,0.4,120\n",
                                  "sweep,inv_1,A,0,rise,0.01,1,2.5,12.5,0.4,120," + GRID + ",x\n"],
                         ids=["short", "long"])
def test_points_row_width(tmp_path, line):
    path = tmp_path / "points.csv"
    path.write_text(",".join(COLUMNS) + "\n" + line)
    with pytest.raises(bench.BenchError, match="line 2: .*exactly the columns"):
        bench.read_points(path)


def test_points_edges_disagree(tmp_path):
    path = points_file(tmp_path / "points.csv", [("sweep", "1", "2.5", "120", GRID)])
    text = path.read_text().splitlines()
    text[2] = text[2].replace(",120,", ",121,")
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(bench.BenchError, match="line 3: .* disagrees"):
        bench.read_points(path)


def test_points_empty_or_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="no rows"):
        bench.read_points(points_file(tmp_path / "points.csv", []))
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.read_points(tmp_path / "absent.csv")


def cell(name, *arcs):
    return SimpleNamespace(name=name, arcs=[SimpleNamespace(name=arc, pin=arc[0])
                                            for arc in arcs])


def test_arc_capacitance():
    summary = {"capacitance": {"inv_1 A": [2e-15, 3e-15], "nand2_1 A": (1e-15, 1e-15)}}
    found = bench.arc_capacitance(summary, [cell("inv_1", "A"), cell("nand2_1", "A_B")])
    assert found == {("inv_1", "A"): pytest.approx(2.5), ("nand2_1", "A_B"): pytest.approx(1.0)}


@pytest.mark.parametrize("values", [None, [2e-15], [2e-15, 0.0], [2e-15, math.nan],
                                    [2e-15, "3e-15"]],
                         ids=["absent", "one", "zero", "nan", "text"])
def test_arc_capacitance_refused(values):
    summary = {"capacitance": {} if values is None else {"inv_1 A": values}}
    with pytest.raises(bench.BenchError, match="input capacitance of inv_1 A"):
        bench.arc_capacitance(summary, [cell("inv_1", "A")])


def test_step_fanout():
    step = {"deck": KIT, "cell": "inv_1", "arc": "A", "h": None, "load_ff": 30.0,
            "points": 100}
    assert bench.step_fanout(step, {("inv_1", "A"): 2.5}) == 12.0
    assert bench.step_fanout(dict(step, h=0.5), {}) == 0.5
    with pytest.raises(bench.BenchError, match="no input capacitance of inv_1 A"):
        bench.step_fanout(step, {("inv_1", "B"): 2.5})


def steps_of(*rows):
    return [{"deck": deck, "cell": "inv_1", "arc": "A", "h": h, "load_ff": load,
             "points": points} for deck, h, load, points in rows]


def test_class_seconds():
    found = decks_of(grid=6.0, kit=3.0, cin=0.4, leakage=0.2, library=1.4)
    steps = steps_of((GRID, 0.0, 0.0, 100), (GRID, 1.0, 2.0, 100), (GRID, 12.0, 24.0, 200),
                     (GRID, 16.0, 32.0, 200), (KIT, None, 0.5, 100), (KIT, None, 40.0, 200))
    classes, matrix = bench.class_seconds(found, steps, {("inv_1", "A"): 2.0})
    assert classes == {"zero load": {"runs": 1, "seconds": pytest.approx(1.0)},
                       "light load": {"runs": 2, "seconds": pytest.approx(2.0)},
                       "table load": {"runs": 1, "seconds": pytest.approx(2.0)},
                       "heavy load": {"runs": 2, "seconds": pytest.approx(4.0)},
                       "whole decks": {"runs": 3, "seconds": pytest.approx(2.0)}}
    assert matrix == pytest.approx({
        ("effort grid", "zero load"): 1.0, ("effort grid", "light load"): 1.0,
        ("effort grid", "table load"): 2.0, ("effort grid", "heavy load"): 2.0,
        ("kit grid", "light load"): 1.0, ("kit grid", "heavy load"): 2.0,
        ("input capacitance", "whole decks"): 0.4, ("leakage", "whole decks"): 0.2,
        ("library grid", "whole decks"): 1.4})
    text = bench.class_matrix(matrix)
    assert "| effort grid | 1.00 | 1.00 | 2.00 | 2.00 | 0.00 | 6.00 |" in text
    assert text.splitlines()[-1] == "| all | 1.00 | 2.00 | 2.00 | 4.00 | 2.00 | 11.00 |"


@pytest.mark.parametrize("name, path", [("grid", GRID), ("kit", KIT)])
def test_stepped_deck_without_rows(name, path):
    found = decks_of(grid=6.0, kit=3.0)
    steps = steps_of((KIT if name == "grid" else GRID, 1.0, 2.0, 100))
    with pytest.raises(bench.BenchError, match=f"{path}: a deck of the .* without a row"):
        bench.class_seconds(found, steps, {("inv_1", "A"): 2.0})


def test_rows_of_a_deck_without_seconds():
    steps = steps_of((GRID, 1.0, 2.0, 100), (KIT, 1.0, 2.0, 100))
    with pytest.raises(bench.BenchError, match=f"names {KIT}, which has no core-seconds"):
        bench.class_seconds(decks_of(grid=6.0), steps, {})


# ----------------------------------------------------------------------------
# Whole bench with its runs faked
# ----------------------------------------------------------------------------

CAPACITANCE = {"inv_1 A": [2e-15, 2e-15]}
POINT_ROWS = [("sweep", "0", "0", "100", GRID), ("sweep", "1", "2", "100", GRID),
              ("sweep", "12", "24", "200", GRID), ("sweep", "16", "32", "200", GRID),
              ("kit", "", "0.5", "100", KIT), ("kit", "", "40", "200", KIT)]


def cold_summary(view="drawn", scale=1.0):
    seconds = {GRID: 6.0, KIT: 3.0, CIN: 0.4, LEAKAGE: 0.2, LIBRARY: 1.4}
    return {"cache_hits": 0, "ngspice_runs": 5, "capacitance": CAPACITANCE,
            "deck_seconds": {path.replace("/drawn/", f"/{view}/"): value * scale
                             for path, value in seconds.items()}}


def fake_run(monkeypatch, summaries, seen=None):
    """flow.run faked: each call writes its view's points.csv and gives the next summary."""
    summaries = iter(summaries)

    def run(corner, cells, jobs=None, build=None, cache=None, pending=None, view=None):
        if seen is not None:
            seen.append({"build": build, "cache": cache, "pending": pending, "view": view})
        rows = [row[:4] + (row[4].replace("/drawn/", f"/{view}/"),) for row in POINT_ROWS]
        points_file(bench.flow.report_folder(build, corner, view) / "points.csv", rows)
        return next(summaries)
    monkeypatch.setattr(bench.flow, "run", run)


def fake_figures(monkeypatch):
    monkeypatch.setattr(bench, "measure_load",
                        lambda kit, corner, cells, subset, jobs, folder: {"inv_1": [0.2, 0.3]})
    monkeypatch.setattr(bench, "read_kit_liberty", lambda path, names: (0.1, 12.2))
    monkeypatch.setattr(bench, "peak_memory", lambda: 170.0)
    monkeypatch.setattr(bench, "heaviest_deck",
                        lambda folder: folder / "effort_grid" / "inv_1" /
                        "A_side0_s1.5000_5d0c9e41a7.sp")
    monkeypatch.setattr(bench, "ngspice_peak", lambda deck, spiceinit, folder: 25600)


WARM = {"cache_hits": 5, "ngspice_runs": 0}


def test_warm_cache_refused(tmp_path, monkeypatch):
    fake_run(monkeypatch, [dict(cold_summary(), cache_hits=3)])
    with pytest.raises(bench.BenchError, match="3 runs came from the cache"):
        bench.bench("tt", ["inv_1"], 1, write(tmp_path, GOOD))


def test_bench_uses_throwaway_folders(tmp_path, monkeypatch):
    seen = []
    fake_run(monkeypatch, [cold_summary(), WARM], seen)
    fake_figures(monkeypatch)
    bench.bench("tt", ["inv_1"], 1, write(tmp_path, GOOD))
    first = seen[0]
    assert first["build"].name == "build" and first["cache"].name == "cache"
    assert first["pending"] == first["build"] / "pending"
    assert [call["view"] for call in seen] == ["drawn", "drawn"]
    assert not first["build"].parent.exists()


def test_every_section_printed(tmp_path, monkeypatch):
    fake_run(monkeypatch, [cold_summary(), WARM])
    fake_figures(monkeypatch)
    _summary, text = bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD))
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## 1. ngspice core-seconds by stage", "## 2. Start-up share",
                        "## 3. Load classes", "## 4. Baseline rows", "## 5. Cache-hit rerun",
                        "## 6. Kit Liberty read", "## 7. Peak memory"]

    # stages
    assert "Baseline: deck rule of commit f204925, test figures" in text
    assert "| input capacitance | 1 | 0.40 | 3.6 % | 0 | 0.00 | 0.0 % | none |" in text
    assert "| leakage | 1 | 0.20 | 1.8 % | 1 | 0.20 | 1.6 % | 1.00 |" in text
    assert "| effort grid | 1 | 6.00 | 54.5 % | 2 | 12.00 | 98.4 % | 2.00 |" in text
    assert "| all | 5 | 11.00 | 100.0 % | 3 | 12.20 | 100.0 % | 1.11 |" in text

    # start-up
    assert "| inv_1 | 2 | 0.250 | 0.200 | 0.300 |" in text
    assert "| leakage | 1 | 0.20 | 0.25 | 125.0 % |" in text
    assert "| all | 5 | 11.00 | 1.25 | 11.4 % |" in text

    # load classes
    assert "| zero load | 1 | 1.00 | 9.1 % | 0 | 0.00 | 0.0 % | none |" in text
    assert "| light load | 2 | 2.00 | 18.2 % | 0 | 0.00 | 0.0 % | none |" in text
    assert "| table load | 1 | 2.00 | 18.2 % | 0 | 0.00 | 0.0 % | none |" in text
    assert "| heavy load | 2 | 4.00 | 36.4 % | 3 | 8.00 | 88.9 % | 2.00 |" in text
    assert "| whole decks | 3 | 2.00 | 18.2 % | 2 | 1.00 | 11.1 % | 0.50 |" in text
    assert "| all | 9 | 11.00 | 100.0 % | 5 | 9.00 | 100.0 % | 0.82 |" in text
    assert "| kit grid | 0.00 | 1.00 | 0.00 | 2.00 | 0.00 | 3.00 |" in text
    assert "h = load / C_in" in text

    # baseline rows, the rest
    assert ("```\ngroup,runs,seconds\ninput capacitance,1,0.40\nleakage,1,0.20\n"
            "effort grid,1,6.00\nkit grid,1,3.00\nlibrary grid,1,1.40\nzero load,1,1.00\n"
            "light load,2,2.00\ntable load,1,2.00\nheavy load,2,4.00\nwhole decks,3,2.00\n```"
            in text)
    assert "split into cell groups before parsing" in text
    assert "| twigs (RUSAGE_SELF) | 170.0 |" in text
    assert "| ngspice (/usr/bin/time -f %M) | 25.0 |" in text
    assert ("ngspice peak resident set on decks/tt/drawn/effort_grid/inv_1/"
            "A_side0_s1.5000_5d0c9e41a7.sp: 25.0 MB" in text)


def test_each_view_gets_its_figures(tmp_path, monkeypatch):
    seen = []
    fake_run(monkeypatch, [cold_summary(), cold_summary("layout", 0.5), WARM], seen)
    fake_figures(monkeypatch)
    _summary, text = bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD),
                                 ("drawn", "layout"))
    assert [call["view"] for call in seen] == ["drawn", "layout", "drawn"]
    assert "## 4. Layout view" in text
    assert "| effort grid | 1 | 3.00 | 54.5 % | 1 | 6.00 | 54.5 % | 2.00 |" in text
    assert "| heavy load | 2 | 2.00 | 36.4 % | 2 | 4.00 | 36.4 % | 2.00 |" in text


def test_view_points_missing(tmp_path, monkeypatch):
    def run(corner, cells, build=None, view=None, **options):
        return cold_summary()
    monkeypatch.setattr(bench.flow, "run", run)
    with pytest.raises(bench.BenchError, match=r"report/tt/points.csv cannot be read"):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD))


def test_layout_view_served_from_cache_refused(tmp_path, monkeypatch):
    fake_run(monkeypatch, [cold_summary(), dict(cold_summary("layout"), cache_hits=5)])
    fake_figures(monkeypatch)
    with pytest.raises(bench.BenchError, match="layout view: 5 runs came from the cache"):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD), ("drawn", "layout"))


@pytest.mark.parametrize("views", [(), ("drawn", "nokit")])
def test_bench_views_checked(tmp_path, views):
    with pytest.raises(bench.BenchError, match="must be one or more of drawn, layout"):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD), views)


def test_bench_placeholder_baseline(tmp_path, monkeypatch):
    fake_run(monkeypatch, [])
    with pytest.raises(bench.BenchError, match="no rows"):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, "# placeholder\n" + HEADER))


@pytest.mark.parametrize("warm, message", [
    ({"cache_hits": 4, "ngspice_runs": 1}, "1 ngspice runs"),
    ({"cache_hits": 4, "ngspice_runs": 0}, "4 cache hits"),
], ids=["one-miss", "one-short"])
def test_warm_rerun_not_all_hits(tmp_path, monkeypatch, warm, message):
    fake_run(monkeypatch, [cold_summary(), warm])
    fake_figures(monkeypatch)
    with pytest.raises(bench.BenchError, match=message):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD))


def test_warm_rerun_all_hits(monkeypatch):
    monkeypatch.setattr(bench.flow, "run", lambda *args, **options: {
        "cache_hits": 43, "ngspice_runs": 0})
    assert bench.warm_rerun("tt", ["inv_1"], 2, Path("build"), Path("cache"), 43) >= 0


# ----------------------------------------------------------------------------
# Model-load runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("output, points", [
    ("points_0 = 17\nsteps = 1\n", 17), ("points_0 = 2\nsteps = 1\n", 2)])
def test_load_points(output, points):
    assert bench.load_points(output, "load.sp") == points


@pytest.mark.parametrize("output, message", [
    ("points_0 = 1\nsteps = 1\n", "1 time points"),
    ("other_0 = 5\nsteps = 1\n", "no time points"),
    ("points_0 = 5\npoints_1 = 5\nsteps = 2\n", "2 steps"),
    ("points_0 = many\nsteps = 1\n", "unparsed value"),
    ("points_0 = 17\n", "truncated"),
    ("Error: circuit not parsed\npoints_0 = 17\nsteps = 1\n", "ngspice reported"),
], ids=["one-point", "no-points", "two-steps", "garbled", "truncated", "error"])
def test_bad_load_output(output, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.load_points(output, "load.sp")


@pytest.fixture(scope="module")
def inverter(kit):
    return cellmod.get_cell(kit, "inv_1")


@pytest.fixture
def subset(tmp_path, kit, corner):
    path = tmp_path / "tt.spice"
    path.write_text(kitmod.model_subset(kit, corner.section))
    return path


def test_load_runs(tmp_path, kit, corner, inverter, subset):
    samples = bench.measure_load(kit, corner, [inverter], subset, 2, tmp_path / "load", runs=2)
    assert list(samples) == ["inv_1"] and len(samples["inv_1"]) == 2
    deck = (tmp_path / "load" / "decks" / "inv_1" / "load_0.sp").read_text()
    assert f'.include "{subset}"' in deck
    assert inverter.netlist_path.read_text().strip() in deck


def test_load_runs_stay_cold(tmp_path, kit, corner, inverter, subset):
    bench.measure_load(kit, corner, [inverter], subset, 1, tmp_path / "load", runs=1)
    with pytest.raises(bench.BenchError, match="1 cache hits"):
        bench.measure_load(kit, corner, [inverter], subset, 1, tmp_path / "load", runs=1)


@pytest.mark.parametrize("runs, count", [(0, 1), (1, 0)], ids=["no-runs", "no-cells"])
def test_load_runs_needed(tmp_path, kit, corner, inverter, subset, runs, count):
    with pytest.raises(bench.BenchError, match="one run or more"):
        bench.measure_load(kit, corner, [inverter] * count, subset, 1, tmp_path / "load",
                           runs=runs)


def test_load_template_missing(tmp_path, kit, corner, inverter, subset):
    with pytest.raises(bench.BenchError, match="absent.sp is missing"):
        bench.measure_load(kit, corner, [inverter], subset, 1, tmp_path / "load", runs=1,
                           template_name="absent.sp")


def test_load_subset_missing(tmp_path, kit, corner, inverter):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.measure_load(kit, corner, [inverter], tmp_path / "absent.spice", 1,
                           tmp_path / "load", runs=1)


def test_load_deck_fails_in_ngspice(tmp_path, kit, corner, inverter):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no models\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.measure_load(kit, corner, [inverter], empty, 1, tmp_path / "load", runs=1)


def test_load_deck_without_points(tmp_path, kit, corner, inverter, subset, monkeypatch):
    text = ('* load deck without points\n.include "{{ subset }}"\n{{ netlist }}\n'
            'v1 a 0 1\nr1 a 0 1k\n.control\nop\necho "other_0 = 1"\necho "steps = 1"\n.endc\n.end\n')
    monkeypatch.setattr(bench.decks, "template", lambda name: jinja2.Template(text))
    with pytest.raises(bench.BenchError, match="no time points"):
        bench.measure_load(kit, corner, [inverter], subset, 1, tmp_path / "load", runs=1)


# ----------------------------------------------------------------------------
# Kit Liberty and memory
# ----------------------------------------------------------------------------

def test_kit_liberty_read(corner):
    _seconds, size = bench.read_kit_liberty(corner.liberty, ["sky130_fd_sc_hd__inv_1"])
    assert size == pytest.approx(corner.liberty.stat().st_size / 2 ** 20)


def test_kit_liberty_cell_missing(corner):
    with pytest.raises(bench.BenchError, match="no cell group for nokit__inv_1"):
        bench.read_kit_liberty(corner.liberty, ["sky130_fd_sc_hd__inv_1", "nokit__inv_1"])


def test_kit_liberty_file_missing(tmp_path):
    with pytest.raises(bench.liberty.LibertyError, match="cannot read"):
        bench.read_kit_liberty(tmp_path / "absent.lib", ["sky130_fd_sc_hd__inv_1"])


def usage(own):
    return lambda who: SimpleNamespace(ru_maxrss=own if who == resource.RUSAGE_SELF else 0)


def test_peak_memory_in_megabytes():
    assert bench.peak_memory(usage(174080)) == 170.0


def test_peak_memory_missing():
    with pytest.raises(bench.BenchError, match="cannot be right"):
        bench.peak_memory(usage(0))


# ----------------------------------------------------------------------------
# ngspice peak memory
# ----------------------------------------------------------------------------

def arc_deck(folder, name, stops, elements=2, title=bench.ARC_TITLE):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{title} made-up deck", "* models and cell", '.include "/absent/models.spice"']
    lines += [f"r{number} a 0 1k" for number in range(elements)]
    lines += ["+ continued", ".control"]
    lines += [f"tran 1e-12 {stop} 0 1e-12" for stop in stops]
    path.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    return path


def test_deck_weight(tmp_path):
    deck = arc_deck(tmp_path, "a.sp", [3e-10, 1e-10, 2e-10], elements=5)
    assert bench.deck_weight(deck) == (5, pytest.approx(9e-10))


@pytest.mark.parametrize("first, second, heavier", [
    (([3e-10, 3e-10], 2), ([2.5e-10, 2e-10, 1e-10], 2), 1),
    (([2.5e-10, 2e-10, 1e-10], 2), ([3e-10, 3e-10], 2), 0),
    (([1e-9] * 4, 2), ([1e-10], 3), 1),
    (([1e-10], 3), ([1e-9] * 4, 2), 0),
], ids=["time-second", "time-first", "elements-second", "elements-first"])
def test_heaviest_deck(tmp_path, first, second, heavier):
    paths = [arc_deck(tmp_path, "effort_grid/inv_1/A_side0_s0.0100_8697e5555a.sp", *first),
             arc_deck(tmp_path, "kit_grid/nand2_1/B_side0_s1.5000_31a47f5ef8.sp", *second)]
    arc_deck(tmp_path, "input_capacitance/inv_1/cin_A_s0.0100_6119d38455.sp", [1e-6],
             elements=9, title="* TWIGS input capacitance deck:")
    assert bench.heaviest_deck(tmp_path) == paths[heavier]


def test_heaviest_deck_tie(tmp_path):
    arc_deck(tmp_path, "b.sp", [2e-10, 2e-10])
    first = arc_deck(tmp_path, "a.sp", [4e-10])
    assert bench.heaviest_deck(tmp_path) == first


@pytest.mark.parametrize("stops, elements, message", [
    ([], 2, "without a tran line"),
    (["2e-10", "2n"], 2, "no positive stop time"),
    (["0"], 2, "no positive stop time"),
    (["nan"], 2, "no positive stop time"),
    ([1e-10], 0, "without an element line"),
], ids=["no-tran", "suffix", "zero", "nan", "no-elements"])
def test_deck_weight_unparsed(tmp_path, stops, elements, message):
    arc_deck(tmp_path, "a.sp", stops, elements)
    with pytest.raises(bench.BenchError, match=message):
        bench.heaviest_deck(tmp_path)


def test_deck_without_control(tmp_path):
    (tmp_path / "a.sp").write_text(f"{bench.ARC_TITLE} made-up deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(bench.BenchError, match="without a .control block"):
        bench.heaviest_deck(tmp_path)


def test_no_arc_deck(tmp_path):
    arc_deck(tmp_path, "input_capacitance/inv_1/cin_A_s0.0100_6119d38455.sp", [1e-9],
             title="* TWIGS input capacitance deck:")
    with pytest.raises(bench.BenchError, match="no arc deck"):
        bench.heaviest_deck(tmp_path)


@pytest.mark.parametrize("text, kilobytes", [("25600\n", 25600), ("1", 1)])
def test_time_report(tmp_path, text, kilobytes):
    (tmp_path / "peak.txt").write_text(text)
    assert bench.time_report(tmp_path / "peak.txt") == kilobytes


@pytest.mark.parametrize("text", [
    "", "\n", "0\n", "-5\n", "25.6\n", "25600 kB\n", "many\n",
    "Command exited with non-zero status 1\n25600\n"],
    ids=["empty", "blank", "zero", "negative", "fraction", "unit", "garbled", "exit-line"])
def test_bad_time_report(tmp_path, text):
    (tmp_path / "peak.txt").write_text(text)
    with pytest.raises(bench.BenchError, match="not a positive whole number"):
        bench.time_report(tmp_path / "peak.txt")


def test_time_report_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.time_report(tmp_path / "peak.txt")


TINY = ("* tiny deck for the peak memory run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
        'echo "level_0 = 1"\necho "steps = 1"\n.endc\n.end\n')


@pytest.fixture
def tiny(tmp_path):
    path = tmp_path / "tiny.sp"
    path.write_text(TINY)
    return path


def test_ngspice_peak(tmp_path, kit, tiny):
    spiceinit = bench.startup_text(kit.spiceinit)
    kilobytes = bench.ngspice_peak(tiny, spiceinit, tmp_path / "run")
    assert isinstance(kilobytes, int) and kilobytes > 0
    assert (tmp_path / "run" / ".spiceinit").read_text() == spiceinit


def test_gnu_time_missing(tmp_path, monkeypatch, tiny):
    monkeypatch.setattr(bench, "GNU_TIME", tmp_path / "absent" / "time")
    with pytest.raises(bench.BenchError, match=r"tiny\.sp: .*absent/time is missing.*command: "):
        bench.ngspice_peak(tiny, "", tmp_path / "run")


def test_ngspice_fails_under_time(tmp_path, tiny):
    tiny.write_text('* missing include\n.include "/absent/models.spice"\n' + TINY)
    with pytest.raises(bench.BenchError, match=r"tiny\.sp: exit code 1: .*command: "):
        bench.ngspice_peak(tiny, "", tmp_path / "run")


def test_ngspice_output_without_steps(tmp_path, tiny):
    tiny.write_text(TINY.replace('echo "steps = 1"\n', ""))
    with pytest.raises(bench.BenchError, match=r"truncated.*command: "):
        bench.ngspice_peak(tiny, "", tmp_path / "run")


@pytest.mark.parametrize("writes, message", [
    ('echo garbled > "$4"', "not a positive whole"),
    (': > "$4"', "not a positive whole"),
    (":", "cannot be read"),
], ids=["garbled", "empty", "missing"])
def test_bad_report_of_a_run(tmp_path, monkeypatch, tiny, writes, message):
    fake = tmp_path / "time"
    fake.write_text(f'#!/bin/sh\necho "steps = 0"\n{writes}\n')
    fake.chmod(0o755)
    monkeypatch.setattr(bench, "GNU_TIME", fake)
    with pytest.raises(bench.BenchError, match=rf"tiny\.sp: .*{message}.*command: "):
        bench.ngspice_peak(tiny, "", tmp_path / "run")
