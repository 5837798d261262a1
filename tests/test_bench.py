# ----------------------------------------------------------------------------
# test_bench.py: ngspice bench figures, checks and report
# ----------------------------------------------------------------------------

import resource
from pathlib import Path
from types import SimpleNamespace

import jinja2
import pytest

from twigs import bench, cells as cellmod, kit as kitmod

GOOD = "# commit f204925, run of 19 December\ngroup,runs,seconds\ninv_1 A,41,35.44\nleakage,4,0.66\n"


def write(tmp_path, text):
    path = tmp_path / "baseline.csv"
    path.write_text(text)
    return path


def test_baseline_read(tmp_path):
    notes, rows = bench.read_baseline(write(tmp_path, GOOD))
    assert notes == ["commit f204925, run of 19 December"]
    assert rows == {"inv_1 A": {"runs": 41, "seconds": 35.44},
                    "leakage": {"runs": 4, "seconds": 0.66}}


@pytest.mark.parametrize("text, message", [
    ("group,runs,seconds\n", "no rows"),
    ("group,runs\ninv_1 A,41\n", "columns"),
    ("group,runs,seconds\ninv_1 A,forty,35.44\n", "row 1"),
    ("group,runs,seconds\ninv_1 A,41,35.44\nleakage,4,\n", "row 2"),
    ("group,runs,seconds\ninv_1 A,0,35.44\n", "must be positive"),
    ("group,runs,seconds\ninv_1 A,41,0\n", "must be positive"),
    ("group,runs,seconds\ninv_1 A,41,nan\n", "must be positive"),
], ids=["empty", "columns", "runs", "short", "no-runs", "no-seconds", "nan"])
def test_bad_baseline(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_baseline(write(tmp_path, text))


def test_missing_baseline(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.read_baseline(tmp_path / "absent.csv")


def test_table_ratios():
    current = {"inv_1 A": {"runs": 40, "seconds": 10.0}, "new": {"runs": 1, "seconds": 2.0}}
    before = {"inv_1 A": {"runs": 41, "seconds": 35.0}, "old": {"runs": 2, "seconds": 1.0}}
    lines = bench.table(current, before, ["note"]).splitlines()
    assert lines[0] == "Baseline: note"
    assert "| inv_1 A | 40 | 10.00 | 41 | 35.00 | 3.50 |" in lines
    assert "| new | 1 | 2.00 | 0 | 0.00 | none |" in lines
    assert "| old | 0 | 0.00 | 2 | 1.00 | none |" in lines
    assert lines[-1] == "| all | 41 | 12.00 | 43 | 36.00 | 3.00 |"


def test_warm_cache_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.flow, "run", lambda *args, **options: {
        "cache_hits": 3, "core_seconds": {}})
    with pytest.raises(bench.BenchError, match="3 runs came from the cache"):
        bench.bench("tt", ["inv_1"], 1, write(tmp_path, GOOD))


def test_bench_uses_throwaway_folders(tmp_path, monkeypatch):
    seen = {}
    summaries = iter([cold_summary(), {"cache_hits": 43, "ngspice_runs": 0}])

    def fake_run(corner, cells, jobs=None, build=None, cache=None, pending=None, view=None):
        seen.update(build=build, cache=cache, pending=pending, view=view)
        return next(summaries)
    monkeypatch.setattr(bench.flow, "run", fake_run)
    fake_figures(monkeypatch)
    _summary, text = bench.bench("tt", ["inv_1"], 1, write(tmp_path, GOOD))
    assert "| inv_1 A | 41 | 17.72 | 41 | 35.44 | 2.00 |" in text
    assert seen["build"].name == "build" and seen["cache"].name == "cache"
    assert seen["pending"] == seen["build"] / "pending"
    assert seen["view"] == "drawn"
    assert not seen["build"].parent.exists()


# ----------------------------------------------------------------------------
# Whole bench with its runs faked
# ----------------------------------------------------------------------------

def cold_summary():
    return {"cache_hits": 0, "ngspice_runs": 43,
            "core_seconds": {"inv_1 A": {"runs": 41, "seconds": 17.72},
                             "leakage": {"runs": 2, "seconds": 0.4}}}


def fake_figures(monkeypatch):
    monkeypatch.setattr(bench, "measure_load",
                        lambda kit, corner, cells, subset, jobs, folder: {"inv_1": [0.2, 0.3]})
    monkeypatch.setattr(bench, "read_kit_liberty", lambda path, names: (0.1, 12.2))
    monkeypatch.setattr(bench, "peak_memory", lambda: 170.0)
    monkeypatch.setattr(bench, "heaviest_deck",
                        lambda folder: folder / "effort_grid" / "inv_1" /
                        "A_side0_s1.5000_5d0c9e41a7.sp")
    monkeypatch.setattr(bench, "ngspice_peak", lambda deck, spiceinit, folder: 25600)


def fake_runs(monkeypatch, warm):
    summaries = iter([cold_summary(), warm])
    monkeypatch.setattr(bench.flow, "run", lambda *args, **options: next(summaries))


def test_every_section_printed(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {"cache_hits": 43, "ngspice_runs": 0, "core_seconds": {}})
    fake_figures(monkeypatch)
    _summary, text = bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD))
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## 1. ngspice core-seconds per arc", "## 2. Model-load share",
                        "## 3. Cache-hit rerun", "## 4. Kit Liberty read",
                        "## 5. Peak memory"]
    assert "| inv_1 | 2 | 0.250 | 0.200 | 0.300 |" in text
    assert "| leakage (a) | 2 | 0.40 | 0.50 | 125.0 % |" in text
    assert "| all | 43 | 18.12 | 10.75 | 59.3 % |" in text
    assert "split into cell groups before parsing" in text
    assert "| twigs (RUSAGE_SELF) | 170.0 |" in text
    assert "| ngspice (/usr/bin/time -f %M) | 25.0 |" in text
    assert ("ngspice peak resident set on decks/tt/drawn/effort_grid/inv_1/"
            "A_side0_s1.5000_5d0c9e41a7.sp: 25.0 MB" in text)
    assert "RUSAGE_CHILDREN" not in text


def test_each_view_gets_its_core_seconds(tmp_path, monkeypatch):
    layout = {"cache_hits": 0, "ngspice_runs": 40,
              "core_seconds": {"inv_1 A": {"runs": 38, "seconds": 17.0},
                               "leakage": {"runs": 2, "seconds": 0.5}}}
    views = []
    summaries = iter([cold_summary(), layout,
                      {"cache_hits": 43, "ngspice_runs": 0, "core_seconds": {}}])

    def fake_run(*args, view=None, **options):
        views.append(view)
        return next(summaries)
    monkeypatch.setattr(bench.flow, "run", fake_run)
    fake_figures(monkeypatch)
    _summary, text = bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD),
                                 ("drawn", "layout"))
    assert views == ["drawn", "layout", "drawn"]
    assert "## 1.1. ngspice core-seconds per arc, layout view" in text
    assert "| inv_1 A | 38 | 17.00 | 41 | 17.72 | 1.04 |" in text


def test_layout_view_served_from_cache_refused(tmp_path, monkeypatch):
    summaries = iter([cold_summary(), {"cache_hits": 5, "ngspice_runs": 35,
                                       "core_seconds": {}}])
    monkeypatch.setattr(bench.flow, "run", lambda *args, **options: next(summaries))
    fake_figures(monkeypatch)
    with pytest.raises(bench.BenchError, match="layout view: 5 runs came from the cache"):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD), ("drawn", "layout"))


@pytest.mark.parametrize("views", [(), ("drawn", "nokit")])
def test_bench_views_checked(tmp_path, views):
    with pytest.raises(bench.BenchError, match="must be one or more of drawn, layout"):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD), views)


@pytest.mark.parametrize("warm, message", [
    ({"cache_hits": 42, "ngspice_runs": 1, "core_seconds": {}}, "1 ngspice runs"),
    ({"cache_hits": 42, "ngspice_runs": 0, "core_seconds": {}}, "42 cache hits"),
], ids=["one-miss", "one-short"])
def test_warm_rerun_not_all_hits(tmp_path, monkeypatch, warm, message):
    fake_runs(monkeypatch, warm)
    fake_figures(monkeypatch)
    with pytest.raises(bench.BenchError, match=message):
        bench.bench("tt", ["inv_1"], 2, write(tmp_path, GOOD))


def test_warm_rerun_all_hits(monkeypatch):
    monkeypatch.setattr(bench.flow, "run", lambda *args, **options: {
        "cache_hits": 43, "ngspice_runs": 0})
    assert bench.warm_rerun("tt", ["inv_1"], 2, Path("build"), Path("cache"), 43) >= 0


# ----------------------------------------------------------------------------
# Load share
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group, cell", [
    ("inv_1 A", "inv_1"), ("nand2_1 A_B", "nand2_1"), ("leakage", None),
    ("input capacitance", None), ("other", None)])
def test_group_cell(group, cell):
    assert bench.group_cell(group, ["inv_1", "nand2_1"]) == cell


@pytest.mark.parametrize("group", ["buf_1 A", "inv_1", "inv_1 ", "", "leakage extra"])
def test_group_cell_unparsed(group):
    with pytest.raises(bench.BenchError, match="neither"):
        bench.group_cell(group, ["inv_1", "nand2_1"])


def test_load_share_by_cell():
    current = {"inv_1 A": {"runs": 10, "seconds": 20.0},
               "nand2_1 A": {"runs": 5, "seconds": 10.0},
               "leakage": {"runs": 2, "seconds": 1.0}}
    rows, total = bench.load_share(current, {"inv_1": 0.5, "nand2_1": 0.3})
    assert [(row["group"], row["load"], row["shared"]) for row in rows] == [
        ("inv_1 A", 5.0, False), ("leakage", pytest.approx(0.8), True),
        ("nand2_1 A", pytest.approx(1.5), False)]
    assert total == {"runs": 17, "seconds": 31.0, "load": pytest.approx(7.3)}


def test_load_share_at_and_past_whole_run():
    current = {"inv_1 A": {"runs": 4, "seconds": 2.0}}
    _rows, total = bench.load_share(current, {"inv_1": 0.5})
    assert total["load"] == total["seconds"]
    with pytest.raises(bench.BenchError, match="exceed"):
        bench.load_share(current, {"inv_1": 0.5001})


@pytest.mark.parametrize("current, costs", [
    ({"inv_1 A": {"runs": 4, "seconds": 0.0}}, {"inv_1": 0.1}),
    ({}, {"inv_1": 0.1}),
    ({"inv_1 A": {"runs": 4, "seconds": 2.0}}, {}),
], ids=["no-seconds", "no-groups", "no-costs"])
def test_load_share_without_figures(current, costs):
    with pytest.raises(bench.BenchError):
        bench.load_share(current, costs)


@pytest.mark.parametrize("values", [[0.1, 0.4, 0.2], [0.4, 0.1, 0.2]], ids=["rising", "falling"])
def test_least_and_greatest_load_run(values):
    rows, total = bench.load_share({"inv_1 A": {"runs": 1, "seconds": 1.0}}, {"inv_1": 0.7 / 3})
    text = bench.load_text({"inv_1": values}, rows, total, 2)
    assert "| inv_1 | 3 | 0.233 | 0.100 | 0.400 |" in text
    assert "(a)" not in text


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
