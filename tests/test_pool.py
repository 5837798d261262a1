# ----------------------------------------------------------------------------
# test_pool.py: ngspice job pool and result cache
# ----------------------------------------------------------------------------

from pathlib import Path

import jinja2
import pytest

from twigs.measure import parse_steps
from twigs.pool import Deck, Pool, PoolError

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
