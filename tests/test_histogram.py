# ----------------------------------------------------------------------------
# test_histogram.py: error bins, cell figures and PNG output
# ----------------------------------------------------------------------------

import math

import matplotlib
import pytest

from twigs.histogram import (EDGES, Entry, HistogramError, cell_figures, counts, error_percent,
                             labels, png, text_table)

PS    = 1e-12
TITLE = "test errors at tt"


def entries_of(errors, cell="inv_1"):
    return [Entry(cell, "A", "rise", "delay", error) for error in errors]


def count_of(entries, label):
    return dict(counts(entries, TITLE))[label]


# ----------------------------------------------------------------------------
# Error of one point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, reference, expected", [
    (110 * PS, 100 * PS, 10.0),
    (90 * PS, 100 * PS, -10.0),
    (-80 * PS, -100 * PS, 20.0),
    (3.0 * PS, 1.9 * PS, 55.0),
    (3.1 * PS, 2.1 * PS, 100 / 2.1),
    (1.0 * PS, 0.0, 50.0),
])
def test_error_percent(value, reference, expected):
    assert error_percent(value, reference) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------

def test_labels_cover_every_bin():
    assert labels() == ["(-inf, -50)", "[-50, -20)", "[-20, -10)", "[-10, -5)", "[-5, -2)",
                        "[-2, -1)", "[-1, 0)", "[0, 1)", "[1, 2)", "[2, 5)", "[5, 10)",
                        "[10, 20)", "[20, 50)", "[50, +inf)"]
    assert len(labels()) == len(EDGES) - 1


@pytest.mark.parametrize("error, label", [
    (-50.000001, "(-inf, -50)"), (-50.0, "[-50, -20)"), (-49.999999, "[-50, -20)"),
    (-1e-9, "[-1, 0)"), (0.0, "[0, 1)"), (-0.0, "[0, 1)"),
    (0.999999, "[0, 1)"), (1.0, "[1, 2)"),
    (4.999999, "[2, 5)"), (5.0, "[5, 10)"), (-5.0, "[-5, -2)"), (-5.000001, "[-10, -5)"),
    (49.999999, "[20, 50)"), (50.0, "[50, +inf)"), (1e6, "[50, +inf)"), (-1e6, "(-inf, -50)"),
])
def test_value_at_and_below_an_edge(error, label):
    bins = counts(entries_of([error]), TITLE)
    assert [name for name, count in bins if count] == [label]


def test_counts_of_a_mixed_list():
    errors = [-60, -50, -20.5, -0.5, 0, 0, 0.5, 1, 1.5, 4.9, 5, 19.9, 20, 50, 75]
    bins = dict(counts(entries_of(errors), TITLE))
    assert bins == {
        "(-inf, -50)": 1, "[-50, -20)": 2, "[-20, -10)": 0, "[-10, -5)": 0, "[-5, -2)": 0,
        "[-2, -1)": 0, "[-1, 0)": 1, "[0, 1)": 3, "[1, 2)": 2, "[2, 5)": 1, "[5, 10)": 1,
        "[10, 20)": 1, "[20, 50)": 1, "[50, +inf)": 2}
    assert sum(bins.values()) == len(errors)


def test_entries_by_name_and_integer_errors():
    entry = {"cell": "inv_1", "arc": "A", "edge": "fall", "quantity": "transition",
             "error_pct": 3}
    assert count_of([entry, ("inv_1", "A", "rise", "delay", 3.0)], "[2, 5)") == 2


# ----------------------------------------------------------------------------
# Cell figures
# ----------------------------------------------------------------------------

def test_median_and_worst_in_both_orders():
    mixed = [Entry("nand2_1", "A", "rise", "delay", 4.0),
             Entry("nand2_1", "B", "fall", "transition", -9.0),
             Entry("nand2_1", "A", "fall", "delay", 1.0),
             Entry("nand2_1", "B", "rise", "delay", 2.0),
             Entry("inv_1", "A", "rise", "delay", -3.0)]
    for order in (mixed, mixed[::-1]):
        first, second = cell_figures(order, TITLE)
        assert first["cell"] == "inv_1" and first["points"] == 1
        assert second["cell"] == "nand2_1" and second["points"] == 4
        assert second["median"] == pytest.approx(1.5)
        assert second["median_abs"] == pytest.approx(3.0)
        assert second["worst_abs"] == pytest.approx(9.0)
        assert second["worst"] == mixed[1]


def test_worst_last_and_first_of_a_cell():
    low, high = Entry("inv_1", "A", "rise", "delay", 2.0), Entry("inv_1", "A", "fall", "delay", 8.0)
    assert cell_figures([low, high], TITLE)[0]["worst"] == high
    assert cell_figures([high, low], TITLE)[0]["worst"] == high


def test_tie_keeps_the_first_in_order():
    plus = Entry("inv_1", "A", "rise", "delay", 7.0)
    minus = Entry("inv_1", "A", "fall", "transition", -7.0)
    assert cell_figures([plus, minus], TITLE)[0]["worst"] == plus
    assert cell_figures([minus, plus], TITLE)[0]["worst"] == minus
    assert "| inv_1 | 2 | +0.00 | 7.00 | 7.00 | A | fall | transition |" in \
        text_table([minus, plus], TITLE)


# ----------------------------------------------------------------------------
# Text table
# ----------------------------------------------------------------------------

def test_text_table_lists_every_bin():
    text = text_table(entries_of([0.5, 12.0, -70.0]), TITLE)
    lines = text.splitlines()
    start = lines.index("| error (%) | count |")
    rows = lines[start + 2:start + 2 + len(labels())]
    assert [row.split(" | ")[0].lstrip("| ") for row in rows] == labels()
    assert "| [-20, -10) | 0 |" in rows
    assert "| [0, 1) | 1 |" in rows
    assert lines[start + 2 + len(labels())] == "| total | 3 |"
    assert TITLE in lines[0]


def test_text_table_cell_rows():
    entries = entries_of([1.0, -3.0, 10.0]) + entries_of([-0.001], cell="buf_1")
    text = text_table(entries, TITLE)
    assert "| buf_1 | 1 | +0.00 | 0.00 | 0.00 | A | rise | delay |" in text
    assert "| inv_1 | 3 | +1.00 | 3.00 | 10.00 | A | rise | delay |" in text
    assert text.index("| buf_1 |") < text.index("| inv_1 |")


def test_same_entries_same_text():
    entries = entries_of([0.25, -4.0, 33.3])
    assert text_table(entries, TITLE) == text_table(list(entries), TITLE)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entries, message", [
    ([], "no entries"),
    (entries_of([math.nan]), "error_pct is nan"),
    (entries_of([math.inf]), "error_pct is inf"),
    (entries_of([-math.inf]), "error_pct is -inf"),
    ([("inv_1", "A", "rise", 1.0)], "has 4 fields"),
    ([("inv_1", "A", "rise", "delay", 1.0, "x")], "has 6 fields"),
    ([("inv_1", None, "rise", "delay", 1.0)], "lacks its arc"),
    ([("inv_1", "A", "", "delay", 1.0)], "lacks its edge"),
    ([("inv_1", "A", "rise", "delay", None)], "lacks its error_pct"),
    ([{"cell": "inv_1", "arc": "A", "edge": "rise", "error_pct": 1.0}], "lacks its quantity"),
    ([("inv_1", "A", "rise", "delay", "1.0")], "is not a number"),
    ([("inv_1", "A", "rise", "delay", True)], "is not a number"),
    ([("inv_1", "A|B", "rise", "delay", 1.0)], "holds a '|'"),
    ([("inv_1", 3, "rise", "delay", 1.0)], "is not text"),
    (["inv_1 A rise delay 1.0"], "is a str"),
    (None, "must be a list"),
])
def test_bad_entries_fail_naming_the_title(entries, message, tmp_path):
    for build in (lambda: counts(entries, TITLE), lambda: cell_figures(entries, TITLE),
                  lambda: text_table(entries, TITLE),
                  lambda: png(tmp_path / "bad.png", entries, TITLE)):
        with pytest.raises(HistogramError, match=message) as caught:
            build()
        assert str(caught.value).startswith(TITLE)
    assert not list(tmp_path.iterdir())


def test_bad_entry_among_good_ones():
    entries = entries_of([1.0, 2.0]) + entries_of([math.nan], cell="buf_1")
    with pytest.raises(HistogramError, match=r"entry 2 \(buf_1 A rise delay\)"):
        text_table(entries, TITLE)


@pytest.mark.parametrize("title", ["", "  ", None])
def test_missing_title_fails(title):
    with pytest.raises(HistogramError, match="without a title"):
        text_table(entries_of([1.0]), title)


# ----------------------------------------------------------------------------
# PNG
# ----------------------------------------------------------------------------

def test_png_written_and_byte_identical(tmp_path):
    entries = entries_of([-60, -3, 0, 0.5, 7, 7, 51])
    first = png(tmp_path / "tt" / "kit.png", entries, TITLE)
    data = first.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"tEXt" not in data and b"iTXt" not in data
    second = png(tmp_path / "again.png", entries, TITLE)
    assert second.read_bytes() == data
    png(first, entries, TITLE)
    assert first.read_bytes() == data
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["again.png", "kit.png", "tt"]


def test_png_leaves_the_backend_and_style_alone(tmp_path):
    backend = matplotlib.get_backend()
    with matplotlib.rc_context({"axes.facecolor": "red"}):
        styled = png(tmp_path / "styled.png", entries_of([1.0]), TITLE).read_bytes()
        assert matplotlib.rcParams["axes.facecolor"] == "red"
    plain = png(tmp_path / "plain.png", entries_of([1.0]), TITLE).read_bytes()
    assert styled == plain
    assert matplotlib.get_backend() == backend
