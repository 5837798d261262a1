# ----------------------------------------------------------------------------
# test_pending.py: pending list rows and the gates kept off it
# ----------------------------------------------------------------------------

import re
import tomllib
from fnmatch import fnmatch

import pytest

from twigs.cells import BUILT
from twigs.flow import PENDING, ROOT
from twigs.kit import load_kit

ROW = re.compile(r"^(?P<key>[\w.-]+(?::[\w./-]+)+) {2,}(?P<reason>\S.*)$")
LEFT_OUT = re.compile(r"^twigs(_layout)?:liberty:[\w.-]+/\w+/present$")

# signoff's own accuracy checks, by key
SIGNOFF_GATES = ("twigs:arcs*", "twigs:reference*", "*:arcs:*", "*:reference*")

# own accuracy gates of the verification table, by a word of the key
GATE_KEY_WORDS = {"holdout", "hold", "midpoint", "midpoints", "inner", "subset", "replay",
                  "accuracy", "median"}

# own accuracy gates, by what the row says
GATE_PHRASES = [re.compile(pattern) for pattern in (
    r"held[- ]?out fan[- ]?outs?",
    r"\bhold\b[^.;]*\bg and p\b",
    r"\bg and p\b[^.;]*\bhold\b",
    r"held[- ]?out midpoints?",
    r"held[- ]?out inner points?",
    r"model subset",
    r"replay against monte carlo",
    r"\bpaths?\b[^.;]*\baccuracy\b",
    r"\baccuracy\b[^.;]*\bpaths?\b",
    r"\bpaths?\b[^.;]*\b10 ?%",
    r"\bmedian\b",
)]


def parse_pending(text):
    """Rows of a pending list as {key: reason}; a garbled or repeated row is an error."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if match is None:
            raise ValueError(f"line {number} is not 'KEY  reason': {line!r}")
        key, reason = match.group("key"), match.group("reason").strip()
        if not reason.isprintable() or not re.search(r"[A-Za-z]", reason):
            raise ValueError(f"line {number}: reason is not plain text: {reason!r}")
        if key in rows:
            raise ValueError(f"line {number}: key {key} appears twice")
        rows[key] = reason
    return rows


def names_gate(key, reason):
    """True where a row would put an accuracy gate on the pending list."""
    if any(fnmatch(key, pattern) for pattern in SIGNOFF_GATES):
        return True

    # a cell left out of the library and listed, as architecture 7.3 and 9 ask
    if LEFT_OUT.match(key):
        return False

    if GATE_KEY_WORDS & set(re.split(r"[:/_.\-]+", key.lower())):
        return True
    text = f"{key} {reason}".lower()
    return any(pattern.search(text) for pattern in GATE_PHRASES)


@pytest.fixture(scope="module")
def rows():
    return parse_pending(PENDING.read_text())


@pytest.fixture(scope="module")
def kit_names():
    return load_kit().cells


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_pending_parses(rows):
    assert rows
    for key, reason in rows.items():
        assert reason, key


@pytest.mark.parametrize("text, message", [
    ("twigs:liberty:sky130_fd_sc_hd__inv_1/tt/present\n", "not 'KEY  reason'"),
    ("twigs:liberty:sky130_fd_sc_hd__inv_1/tt/present not built yet\n", "not 'KEY  reason'"),
    ("not built yet: nor3_1\n", "not 'KEY  reason'"),
    ("plan:3:cells    ...\n", "plain"),
    ("plan:3:cells    not built\tyet\n", "plain"),
    ("plan:3:cells    not built yet\nplan:3:cells    again\n", "twice"),
])
def test_garbled_pending(text, message):
    with pytest.raises(ValueError, match=message):
        parse_pending(text)


def test_pending_comments_and_blanks():
    assert parse_pending("# heading\n\n   \nplan:9:dask    not built yet: Dask\n") == \
        {"plan:9:dask": "not built yet: Dask"}


# ----------------------------------------------------------------------------
# Gates kept off the list
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "twigs:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall  x",
    "twigs:reference:tt/plain  x",
    "own:arcs:inv_1  x",
    "own:reference-median  x",
    "own:holdout  held-out fan-outs miss 5 % at h=11",
    "own:fit  the effort model misses at held-out fan-outs",
    "own:gp  hold of g and p misses 0.05 tau at h=3",
    "own:midpoints  written tables miss at held-out midpoints",
    "own:inner  written tables miss at held-out inner points",
    "own:tables  written tables miss at held-out inner points",
    "own:models  model subset against the whole model library is off",
    "own:replay  not met",
    "own:mismatch  replay against Monte Carlo above 1e-4",
    "plan:6:paths  timed paths accuracy above 10 %",
    "own:kit  kit median error above 25 %",
])
def test_gate_refused(line):
    key, reason = line.split(None, 1)
    assert names_gate(key, reason)


@pytest.mark.parametrize("line", [
    "twigs:liberty:sky130_fd_sc_hd__nor3_1/tt/present  not built yet",
    "twigs:liberty:sky130_fd_sc_hd__inv_1/tt/present    model misses: worst error figure 1.30 "
    "(1 is 5 % or 2 ps), A fall delay at held-out fan-out s=1.5 ns h=3",
    "twigs:liberty:sky130_fd_sc_hd__inv_1/tt/present    model misses: worst error figure 1.30 "
    "(1 is 5 % or 2 ps), A cell_rise at midpoint s=1.07 ns h=10",
    "plan:5:mismatch  not built yet: the mismatch study (Monte Carlo, replay, resampled)",
    "plan:6:paths  not built yet: whole timed paths, OpenSTA against ngspice",
    "plan:power  not built yet: internal power tables in the written Liberty",
])
def test_row_accepted(line):
    key, reason = line.split(None, 1)
    assert not names_gate(key, reason)


def test_no_gate_pending(rows):
    gates = [key for key, reason in rows.items() if names_gate(key, reason)]
    assert gates == []


# ----------------------------------------------------------------------------
# Cells and planned steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["twigs", "twigs_layout"])
def test_unbuilt_cells_listed(rows, kit_names, name):
    listed = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["library"]["cells"]
    by_kit_name = {kit_name: name for name, kit_name in kit_names.items()}
    assert set(listed) <= set(by_kit_name)
    unbuilt = [kit_name for kit_name in listed if by_kit_name[kit_name] not in BUILT]
    missing = [kit_name for kit_name in unbuilt
               if f"{name}:liberty:{kit_name}/tt/present" not in rows]
    assert missing == []


def test_built_cells_not_pending_as_unbuilt(rows, kit_names):
    stale = [key for name in BUILT for key, reason in rows.items()
             if (kit_names[name] in key or key.endswith(f":{name}"))
             and reason.lower().startswith("not built yet")]
    assert stale == []


# steps of the plan (architecture 14) built so far
BUILT_STEPS = (1, 2, 3, 4, 5, 8)


@pytest.mark.parametrize("step", [step for step in range(1, 12) if step not in BUILT_STEPS])
def test_planned_step_listed(rows, step):
    assert any(key.startswith(f"plan:{step}:") for key in rows)


@pytest.mark.parametrize("step", BUILT_STEPS)
def test_built_step_not_listed(rows, step):
    assert not any(key.startswith(f"plan:{step}:") for key in rows)
