# ----------------------------------------------------------------------------
# test_rendered.py: deck files of a cold run against its cache
# ----------------------------------------------------------------------------

import csv
import json
from pathlib import Path

import pytest

from twigs.kit import load_kit
from twigs.pool import Deck, Pool

from copies import project_copy, run_in

STAGES = {"effort_grid", "midpoints", "kit_grid", "library_grid", "input_capacitance",
          "leakage", "decomposition", "extended_range", "load_range"}


@pytest.mark.slow
def test_every_deck_file_reproduces_its_cache_entry(tmp_path):
    copy = project_copy(tmp_path)
    done = run_in(copy, "-m", "twigs.cli", "run", "--cells", "inv_1", "--jobs", "3",
                  "--view", "drawn")
    assert done.returncode == 0, done.stdout + done.stderr
    build = copy / "build"
    summary = json.loads((build / "report" / "tt" / "summary.json").read_text())

    # one file for every deck the run asked for
    root = build / "decks" / "tt" / "drawn"
    files = sorted(root.rglob("*.sp"))
    assert len(files) == summary["ngspice_runs"] + summary["cache_hits"]
    stages = {path.relative_to(root).parts[0] for path in files}
    optional = {"midpoints", "decomposition", "load_range"}
    assert stages <= STAGES and STAGES - optional <= stages, stages

    # each file keyed as the run keyed it, and every cache entry of the run found
    kit = load_kit(copy / "kits" / "sky130A.toml")
    stored = Pool(jobs=1, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                  cache=copy / "cache", progress=False)
    keys = {path: stored.key(Deck(path, path.read_text())) for path in files}
    entries = {entry.stem for entry in (copy / "cache").rglob("*.json")}
    assert set(keys.values()) == entries
    records = {}
    for path, key in keys.items():
        record = stored.lookup(key)
        assert record is not None, path
        assert Path(record["deck"]) in {other for other, found in keys.items() if found == key}
        records[path] = record

    # every deck file run again on a cache of its own
    rerun = Pool(jobs=3, spiceinit=kit.spiceinit, osdi=kit.osdi,
                 run_root=tmp_path / "rerun" / "run", cache=tmp_path / "rerun" / "cache",
                 progress=False)
    decks = [Deck(tmp_path / "rerun" / "decks" / path.relative_to(root), path.read_text())
             for path in files]
    outputs = rerun.run(decks, label="rerun")
    assert (rerun.runs, rerun.hits) == (len(files), 0)
    for path, output in zip(files, outputs):
        assert output.splitlines() == records[path]["lines"], path

    # points name their decks inside the build folder
    with (build / "report" / "tt" / "points.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert rows
    for row in rows:
        deck = Path(row["deck"])
        assert not deck.is_absolute() and (build / deck) in keys, row["deck"]
