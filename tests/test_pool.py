# ----------------------------------------------------------------------------
# test_pool.py: ngspice job pool and result cache
# ----------------------------------------------------------------------------

import re
import resource
from pathlib import Path

import jinja2
import pytest

from twigs.measure import MeasureError, parse_steps
from twigs.pool import Deck, Interrupted, Pool, PoolError, loaded_files

CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined,
    trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True).get_template("pool_rc.sp")


@pytest.fixture(autouse=True)
def folders(tmp_path, monkeypatch):
    monkeypatch.setenv("TWIGS_CACHE", str(tmp_path / "cache"))
    (tmp_path / "params.inc").write_text(".param rval=1k\n")


def rc_deck(tmp_path, name, load="10f", target=0.5, steps=True, extra=""):
    text = TEMPLATE.render(include=tmp_path / "params.inc", load=load, target=target,
                           steps=steps, extra=extra)
    return Deck(tmp_path / "decks" / f"{name}.sp", text)


def make_pool(tmp_path, **options):
    return Pool(jobs=2, run_root=tmp_path / "run", progress=False, **options)


def entries(tmp_path):
    return sorted(path for path in (tmp_path / "cache").rglob("*") if path.is_file())


def delay(result):
    return parse_steps(result, "rc.sp")[0]["delay"]


# ----------------------------------------------------------------------------
# Cache hits and misses
# ----------------------------------------------------------------------------

def test_second_run_is_served_from_cache(tmp_path):
    deck = rc_deck(tmp_path, "rc")
    pool = make_pool(tmp_path)
    first = pool.run([deck])
    assert (pool.runs, pool.hits) == (1, 0)
    assert len(entries(tmp_path)) == 1
    assert 5e-12 < delay(first[0]) < 10e-12

    assert pool.run([deck]) == first
    assert (pool.runs, pool.hits) == (1, 1)

    later = make_pool(tmp_path)
    assert later.run([deck]) == first
    assert (later.runs, later.hits) == (0, 1)


def test_changed_include_misses_cache(tmp_path):
    deck = rc_deck(tmp_path, "rc")
    before = make_pool(tmp_path).run([deck])[0]
    (tmp_path / "params.inc").write_text(".param rval=2k\n")

    # a fresh pool, because a pool keeps the digest of every file it has read
    later = make_pool(tmp_path)
    after = later.run([deck])[0]
    assert (later.runs, later.hits) == (1, 0)
    assert len(entries(tmp_path)) == 2
    assert delay(after) > 1.5 * delay(before)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("options, line", [
    ({"target": 5},
     "meas tran m_d trig v(in) val=0.5 rise=1 targ v(out) val=5 rise=1 failed!"),
    ({"extra": "q5 a b c qmissing"}, "can't find model 'qmissing'"),
], ids=["meas", "syntax"])
def test_failed_deck(tmp_path, options, line):
    deck = rc_deck(tmp_path, "broken", **options)
    pool = make_pool(tmp_path)
    with pytest.raises(PoolError) as caught:
        pool.run([deck])
    assert str(deck.path) in str(caught.value)
    assert line in str(caught.value)
    assert pool.runs == 0
    assert entries(tmp_path) == []


def test_truncated_output(tmp_path):
    deck = rc_deck(tmp_path, "truncated", steps=False)
    with pytest.raises(PoolError, match="output is truncated") as caught:
        make_pool(tmp_path).run([deck])
    assert str(deck.path) in str(caught.value)
    assert entries(tmp_path) == []


def test_failed_stage_check_is_not_cached(tmp_path):
    """A run whose output parses but fails the stage's own check is never cached."""
    def late(output):
        raise MeasureError("rc.sp: output at 1.8 V has not settled to 0 V")
    plain = rc_deck(tmp_path, "checked")
    failing = Deck(plain.path, plain.text, late)
    pool = make_pool(tmp_path)
    with pytest.raises(PoolError, match="has not settled"):
        pool.run([failing])
    assert pool.runs == 0 and entries(tmp_path) == []

    seen = []
    passing = Deck(plain.path, plain.text, seen.append)
    assert delay(pool.run([passing])[0]) > 0
    assert len(seen) == 1 and len(entries(tmp_path)) == 1


# ----------------------------------------------------------------------------
# Run bound
# ----------------------------------------------------------------------------

def two_decks(tmp_path):
    return [rc_deck(tmp_path, "light", load="10f"), rc_deck(tmp_path, "heavy", load="20f")]


def test_max_runs_exceeded(tmp_path):
    decks = two_decks(tmp_path)
    pool = make_pool(tmp_path, max_runs=1)
    with pytest.raises(PoolError, match="2 runs would exceed --max-runs 1"):
        pool.run(decks)
    assert pool.runs == 0
    assert not (tmp_path / "run").exists()
    assert not any(deck.path.exists() for deck in decks)
    assert entries(tmp_path) == []


def test_max_runs_reached(tmp_path):
    pool = make_pool(tmp_path, max_runs=2)
    pool.run(two_decks(tmp_path))
    assert pool.runs == 2


def test_max_runs_counts_only_uncached(tmp_path):
    light, heavy = two_decks(tmp_path)
    make_pool(tmp_path).run([light])

    pool = make_pool(tmp_path, max_runs=1)
    pool.run([light, heavy])
    assert (pool.runs, pool.hits) == (1, 1)
    with pytest.raises(PoolError, match="2 runs would exceed --max-runs 1"):
        pool.run([rc_deck(tmp_path, "third", load="30f")])


# ----------------------------------------------------------------------------
# Unreadable cache entries
# ----------------------------------------------------------------------------

def only_entry(tmp_path):
    found = [path for path in entries(tmp_path) if path.suffix == ".json"]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("damage", [
    lambda text: text[:40],
    lambda text: "",
    lambda text: '{"deck": "x", "ngspice": "y"}',
    lambda text: '{"lines": "delay_0 = 1e-12"}',
    lambda text: '{"lines": ["delay_0 = 1e-12", "not a measurement"]}',
    lambda text: '{"lines": ["delay_0 = 1e-12"]}',
    lambda text: "\udcff".encode("utf-8", "surrogateescape").decode("latin-1"),
], ids=["truncated", "empty", "no-lines", "lines-not-list", "garbled-line", "no-steps",
        "not-utf8"])
def test_unreadable_entry_is_a_miss(tmp_path, capsys, damage):
    deck = rc_deck(tmp_path, "rc")
    first = make_pool(tmp_path).run([deck])
    entry = only_entry(tmp_path)
    good = entry.read_text()
    if damage(good) == "\udcff".encode("utf-8", "surrogateescape").decode("latin-1"):
        entry.write_bytes(b"\xff\xfe{")
    else:
        entry.write_text(damage(good))
    capsys.readouterr()

    pool = make_pool(tmp_path)
    assert pool.run([deck]) == first
    assert (pool.runs, pool.hits) == (1, 0)
    assert entry.read_text() == good
    printed = capsys.readouterr().err
    assert printed.count(f"cache entry {entry} cannot be read") == 1

    # the replaced entry is served again
    again = make_pool(tmp_path)
    assert again.run([deck]) == first
    assert (again.runs, again.hits) == (0, 1)


def test_unreadable_entry_reported_once(tmp_path, capsys):
    deck = rc_deck(tmp_path, "rc")
    make_pool(tmp_path).run([deck])
    entry = only_entry(tmp_path)
    entry.write_text(entry.read_text()[:40])
    capsys.readouterr()
    pool = make_pool(tmp_path)
    key = pool.key(deck)
    assert pool.lookup(key) is None
    assert pool.lookup(key) is None
    assert capsys.readouterr().err.count(str(entry)) == 1


def test_no_partial_entry_left(tmp_path):
    make_pool(tmp_path).run(two_decks(tmp_path))
    assert all(path.suffix == ".json" for path in entries(tmp_path))


# ----------------------------------------------------------------------------
# Keys, paths and run folders
# ----------------------------------------------------------------------------

def test_quoted_include_with_spaces(tmp_path):
    folder = tmp_path / "a folder" / "with spaces"
    folder.mkdir(parents=True)
    (folder / "params.inc").write_text(".param rval=1k\n")
    text = TEMPLATE.render(include=folder / "params.inc", load="10f", target=0.5, steps=True,
                           extra="")
    assert f'.include "{folder / "params.inc"}"' in text
    assert loaded_files(text) == [folder / "params.inc"]
    single = text.replace(f'"{folder / "params.inc"}"', f"'{folder / 'params.inc'}'")
    assert loaded_files(single) == [folder / "params.inc"]

    spaced = make_pool(tmp_path).run([Deck(tmp_path / "decks" / "spaced.sp", text)])[0]
    plain = make_pool(tmp_path).run([rc_deck(tmp_path, "rc")])[0]
    assert delay(spaced) == delay(plain)


def test_key_follows_content_not_path(tmp_path):
    moved = tmp_path / "moved"
    moved.mkdir()
    (moved / "params.inc").write_text(".param rval=1k\n")
    pool = make_pool(tmp_path)
    here = pool.key(rc_deck(tmp_path, "rc"))
    there = pool.key(Deck(tmp_path / "decks" / "rc.sp",
                          TEMPLATE.render(include=moved / "params.inc", load="10f", target=0.5,
                                          steps=True, extra="")))
    assert here == there
    (moved / "params.inc").write_text(".param rval=2k\n")
    changed = make_pool(tmp_path).key(Deck(tmp_path / "decks" / "rc.sp",
                                           TEMPLATE.render(include=moved / "params.inc",
                                                           load="10f", target=0.5, steps=True,
                                                           extra="")))
    assert changed != here


def test_nested_include_changes_key(tmp_path):
    (tmp_path / "inner.inc").write_text(".param rval=1k\n")
    (tmp_path / "params.inc").write_text(f'.include "inner.inc"\n')
    deck = rc_deck(tmp_path, "rc")
    before = make_pool(tmp_path).key(deck)
    (tmp_path / "inner.inc").write_text(".param rval=3k\n")
    assert make_pool(tmp_path).key(deck) != before


def test_include_cycle_fails(tmp_path):
    (tmp_path / "params.inc").write_text(f'.include "{tmp_path / "params.inc"}"\n')
    with pytest.raises(PoolError, match="includes itself"):
        make_pool(tmp_path).key(rc_deck(tmp_path, "rc"))


def test_missing_include_fails(tmp_path):
    (tmp_path / "params.inc").unlink()
    with pytest.raises(PoolError, match="params.inc is missing"):
        make_pool(tmp_path).run([rc_deck(tmp_path, "rc")])


def test_inputs_digest_follows_keys(tmp_path):
    light, heavy = two_decks(tmp_path)
    first, second, third = make_pool(tmp_path), make_pool(tmp_path), make_pool(tmp_path)
    first.key(light)
    first.key(heavy)
    second.key(heavy)
    second.key(light)
    third.key(light)
    assert first.inputs_digest() == second.inputs_digest() != third.inputs_digest()


def test_run_folders_are_private_and_removed(tmp_path):
    pool = make_pool(tmp_path)
    pool.run(two_decks(tmp_path))
    assert list((tmp_path / "run").iterdir()) == []


@pytest.mark.parametrize("jobs", [0, -2])
def test_jobs_below_one(tmp_path, jobs):
    with pytest.raises(PoolError, match=f"--jobs must be 1 or more, not {jobs}"):
        Pool(jobs=jobs, progress=False)


def test_max_runs_below_zero():
    with pytest.raises(PoolError, match="--max-runs must be 0 or more, not -1"):
        Pool(jobs=1, max_runs=-1, progress=False)


# ----------------------------------------------------------------------------
# Progress and ngspice time
# ----------------------------------------------------------------------------

def test_progress_lines_off_a_terminal(tmp_path, capsys):
    decks = [rc_deck(tmp_path, f"rc{number}", load=f"{10 + number}f") for number in range(4)]
    make_pool(tmp_path).run(decks[:1])
    capsys.readouterr()
    pool = Pool(jobs=1, run_root=tmp_path / "run", progress=True)
    pool.run(decks, label="rc decks")
    printed = capsys.readouterr().err.splitlines()
    assert printed[0] == "rc decks: 3 ngspice runs, 1 from the cache"

    # runs that end together share one line
    done = [int(re.fullmatch(r"rc decks: (\d) of 3 runs done", line).group(1))
            for line in printed[1:]]
    assert done and done == sorted(set(done)) and done[-1] >= 2


def test_core_seconds_match_child_usage(tmp_path):
    pool = make_pool(tmp_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    pool.run(two_decks(tmp_path))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    assert len(pool.seconds) == 2
    assert all(seconds > 0 for _path, seconds in pool.seconds)
    assert sum(seconds for _path, seconds in pool.seconds) == pytest.approx(used, abs=1e-3)


def test_file_included_twice_is_no_cycle(tmp_path):
    (tmp_path / "inner.inc").write_text(".param rval=1k\n")
    (tmp_path / "params.inc").write_text('.include "inner.inc"\n.include "inner.inc"\n')
    deck = rc_deck(tmp_path, "rc")
    assert loaded_files(deck.text) == [tmp_path / "params.inc", tmp_path / "inner.inc"]
    assert delay(make_pool(tmp_path).run([deck])[0]) > 0


# ----------------------------------------------------------------------------
# Order of runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [(1, 3, 2), (3, 1, 2)])
def test_decks_with_more_transients_start_first(tmp_path, counts):
    """One worker runs the decks in order of their transients, most first, and the
    results keep the order asked for."""
    decks = []
    for count in counts:
        deck = rc_deck(tmp_path, f"rc{count}", load=f"{count}0f")
        decks.append(Deck(deck.path, deck.text.replace("tran 0.1p 100p\n",
                                                       "tran 0.1p 100p\n" * count)))
    pool = Pool(jobs=1, run_root=tmp_path / "run", progress=False)
    results = pool.run(decks)
    assert [path.stem for path, _seconds in pool.seconds] == ["rc3", "rc2", "rc1"]
    delays = [delay(result) for result in results]
    assert delays[counts.index(1)] < delays[counts.index(2)] < delays[counts.index(3)]


def test_stopped_pool_runs_nothing_more(tmp_path):
    deck = rc_deck(tmp_path, "rc")
    pool = make_pool(tmp_path)
    pool.stop()
    with pytest.raises(Interrupted):
        pool.run([deck])
    assert pool.runs == 0
