# ----------------------------------------------------------------------------
# bench.py: ngspice core-seconds of a cold run
# ----------------------------------------------------------------------------

import csv
import io
import tempfile
from pathlib import Path

from . import flow

BASELINE = flow.ROOT / "doc" / "results" / "bench_baseline.csv"
FIELDS = ("group", "runs", "seconds")


class BenchError(Exception):
    pass


def read_baseline(path):
    """Rows of a baseline file by group; lines starting with # are its notes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"baseline {path} cannot be read: {error.strerror}") from None
    notes = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    body = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
    rows = {}
    for number, row in enumerate(csv.DictReader(io.StringIO(body)), start=1):
        try:
            if tuple(row) != FIELDS:
                raise ValueError(f"columns {list(row)}, expected {list(FIELDS)}")
            runs, seconds = int(row["runs"]), float(row["seconds"])
            if runs < 1 or not seconds > 0:
                raise ValueError("runs and seconds must be positive")
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path}: row {number}: {error}") from None
        rows[row["group"]] = {"runs": runs, "seconds": seconds}
    if not rows:
        raise BenchError(f"{path}: no rows")
    return notes, rows


def table(current, baseline, notes):
    """Markdown table of core-seconds now and in the baseline, group by group."""
    lines = [f"Baseline: {' '.join(notes) or 'no note'}", "",
             "| group | runs | core-seconds | baseline runs | baseline core-seconds | ratio |",
             "|---|---|---|---|---|---|"]
    for group in sorted(set(current) | set(baseline)):
        now, before = current.get(group), baseline.get(group)
        ratio = (f"{before['seconds'] / now['seconds']:.2f}" if now and before else "none")
        lines.append(
            f"| {group} | {now['runs'] if now else 0} "
            f"| {now['seconds'] if now else 0:.2f} | {before['runs'] if before else 0} "
            f"| {before['seconds'] if before else 0:.2f} | {ratio} |")
    total_now = sum(item["seconds"] for item in current.values())
    total_before = sum(item["seconds"] for item in baseline.values())
    lines.append(f"| all | {sum(item['runs'] for item in current.values())} | {total_now:.2f} "
                 f"| {sum(item['runs'] for item in baseline.values())} | {total_before:.2f} "
                 f"| {total_before / total_now:.2f} |")
    return "\n".join(lines) + "\n"


def bench(corner_name, cell_names, jobs, baseline=BASELINE):
    """A cold run in a throwaway build and cache, and its table against the baseline."""
    notes, before = read_baseline(baseline)
    with tempfile.TemporaryDirectory(prefix="twigs-bench-") as folder:
        summary = flow.run(corner_name, cell_names, jobs=jobs, build=Path(folder) / "build",
                           cache=Path(folder) / "cache")
    if summary["cache_hits"]:
        raise BenchError(f"{summary['cache_hits']} runs came from the cache; the bench needs "
                         "a cold one")
    return summary, table(summary["core_seconds"], before, notes)
