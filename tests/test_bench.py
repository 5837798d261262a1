# ----------------------------------------------------------------------------
# test_bench.py: baseline file and table of the ngspice bench
# ----------------------------------------------------------------------------

import pytest

from twigs import bench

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

    def fake_run(corner, cells, jobs=None, build=None, cache=None):
        seen.update(build=build, cache=cache)
        return {"cache_hits": 0, "core_seconds": {"inv_1 A": {"runs": 41, "seconds": 17.72}}}
    monkeypatch.setattr(bench.flow, "run", fake_run)
    _summary, text = bench.bench("tt", ["inv_1"], 1, write(tmp_path, GOOD))
    assert "| inv_1 A | 41 | 17.72 | 41 | 35.44 | 2.00 |" in text
    assert seen["build"].name == "build" and seen["cache"].name == "cache"
    assert not seen["build"].parent.exists()
