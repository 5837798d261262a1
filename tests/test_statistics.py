# ----------------------------------------------------------------------------
# test_statistics.py: correlation, intervals, Δz rule, tables and figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from twigs.statistics import (BIN_COUNT, PAPER, StatisticsError, bins, bins_text, compare,
                              histogram_png, paper_table_text, pearson, scatter_png, summary,
                              table_text)

PS    = 1e-12
MV    = 1e-3
TITLE = "inv_1 FO4 at 0.01 ns and 1.80 V"


def correlated(rho, size, seed):
    rng = np.random.default_rng(seed)
    return rng.multivariate_normal([0.0, 0.0], [[1.0, rho], [rho, 1.0]], size=size)


def study_set(name, rho, seed, size=100):
    """A set with t_p near 40 ps, V_ov near 50 mV and t_ov near 0.45 t_p."""
    pairs = correlated(rho, size, seed)
    t_p = 40 * PS + 1.0 * PS * pairs[:, 0]
    v_ov = 50 * MV + 4 * MV * pairs[:, 1]
    ratio = 0.45 + 0.005 * np.random.default_rng(seed + 1000).standard_normal(size)
    return (name, t_p, v_ov, ratio * t_p)


def fisher_by_hand(r, n):
    z = 0.5 * math.log((1 + r) / (1 - r))
    se = 1 / math.sqrt(n - 3)
    ends = [z - 1.959964 * se, z + 1.959964 * se]
    return [(math.exp(2 * end) - 1) / (math.exp(2 * end) + 1) for end in ends]


# ----------------------------------------------------------------------------
# Pearson r and Fisher interval
# ----------------------------------------------------------------------------

def test_pearson_against_corrcoef_and_a_hand_fisher_interval():
    # y = x + noise of half the spread, so rho = 1 / sqrt(1.25)
    rng = np.random.default_rng(7)
    x = rng.standard_normal(100)
    y = x + 0.5 * rng.standard_normal(100)
    figure = pearson(x, y)

    assert figure["n"] == 100
    assert figure["r"] == pytest.approx(np.corrcoef(x, y)[0, 1], abs=1e-12)
    low, high = fisher_by_hand(figure["r"], 100)
    assert figure["low"] == pytest.approx(low, abs=1e-12)
    assert figure["high"] == pytest.approx(high, abs=1e-12)
    assert figure["low"] < 1 / math.sqrt(1.25) < figure["high"]


def test_line_with_one_point_moved():
    # dx = -2..2 and dy = (-2.2, -1.2, -0.2, 0.8, 2.8): sum dx dy = 12, sum dx^2 = 10,
    # sum dy^2 = 14.8, so r = 12 / sqrt(148) = 6 / sqrt(37)
    x = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 1.0, 2.0, 3.0, 5.0]
    figure = pearson(x, y)
    assert figure["r"] == pytest.approx(6 / math.sqrt(37), abs=1e-14)
    assert figure["r"] == pytest.approx(np.corrcoef(x, y)[0, 1], abs=1e-14)
    assert [figure["low"], figure["high"]] == pytest.approx(fisher_by_hand(6 / math.sqrt(37), 5))
    assert figure["se"] == pytest.approx(1 / math.sqrt(2))


def test_pearson_is_symmetric_and_signed():
    x = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 1.0, 2.0, 3.0, 5.0]
    assert pearson(x, y)["r"] == pytest.approx(pearson(y, x)["r"])
    falling = pearson(x, [-value for value in y])
    assert falling["r"] == pytest.approx(-6 / math.sqrt(37))
    assert falling["low"] == pytest.approx(-pearson(x, y)["high"])


def test_pearson_three_points_fail_four_pass():
    with pytest.raises(StatisticsError, match="x has 3 values, at least 4"):
        pearson([0.0, 1.0, 2.0], [0.0, 2.0, 1.0])
    assert pearson([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 1.0, 3.0])["n"] == 4


def test_straight_line_fails_and_a_near_one_passes():
    x = np.arange(10.0)
    with pytest.raises(StatisticsError, match="straight line"):
        pearson(x, 2 * x + 1)
    with pytest.raises(StatisticsError, match="straight line"):
        pearson(x, -x)
    moved = 2 * x + 1
    moved[4] += 1e-3
    assert 0.999999 < pearson(x, moved)["r"] < 1


@pytest.mark.parametrize("x, y, message", [
    (None, [1.0, 2.0, 3.0, 4.0], "x is missing"),
    ([1.0, 2.0, 3.0, 4.0], None, "y is missing"),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], "x has 4 values and y has 3"),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0], "x has 3 values and y has 4"),
    ([1.0, math.nan, 3.0, 4.0], [1.0, 2.0, 3.0, 5.0], "x: value 1 is nan"),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, math.inf, 5.0], "y: value 2 is inf"),
    ([1.0, None, 3.0, 4.0], [1.0, 2.0, 3.0, 5.0], r"x: value 1 is missing \(None\)"),
    ([1.0, "2.0", 3.0, 4.0], [1.0, 2.0, 3.0, 5.0], "is not a number"),
    ([1.0, 2.0, True, 4.0], [1.0, 2.0, 3.0, 5.0], "is not a number"),
    ("1234", [1.0, 2.0, 3.0, 5.0], "not str"),
    ([[1.0, 2.0], [3.0, 4.0]], [1.0, 2.0, 3.0, 5.0], "shape"),
    ([], [], "x has 0 values"),
    ([2.0, 2.0, 2.0, 2.0], [1.0, 2.0, 3.0, 5.0], "x: all 4 values equal 2"),
    ([1.0, 2.0, 3.0, 5.0], [2.0, 2.0, 2.0, 2.0], "y: all 4 values equal 2"),
])
def test_bad_pearson_input_fails(x, y, message):
    with pytest.raises(StatisticsError, match=message):
        pearson(x, y)


# ----------------------------------------------------------------------------
# Mean and standard deviation
# ----------------------------------------------------------------------------

def test_summary_against_a_hand_computation():
    # mean 3, s^2 = 10 / 4; t(0.975, 4) = 2.7764, chi-square(0.025, 4) = 0.48442 and
    # chi-square(0.975, 4) = 11.1433, from printed tables
    figure = summary([1.0, 2.0, 3.0, 4.0, 5.0])
    std = math.sqrt(2.5)
    half = 2.7764 * std / math.sqrt(5)
    assert figure["n"] == 5
    assert figure["mean"] == pytest.approx(3.0)
    assert figure["std"] == pytest.approx(std)
    assert figure["mean_low"] == pytest.approx(3.0 - half, rel=1e-4)
    assert figure["mean_high"] == pytest.approx(3.0 + half, rel=1e-4)
    assert figure["std_low"] == pytest.approx(std * math.sqrt(4 / 11.1433), rel=1e-4)
    assert figure["std_high"] == pytest.approx(std * math.sqrt(4 / 0.48442), rel=1e-4)


def test_summary_one_value_fails_two_pass():
    with pytest.raises(StatisticsError, match="1 values, at least 2"):
        summary([1.0])
    figure = summary([1.0, 2.0])
    assert figure["mean_low"] < 1.5 < figure["mean_high"]
    assert figure["std_low"] < figure["std"] < figure["std_high"]


@pytest.mark.parametrize("values, message", [
    (None, "values is missing"),
    ([], "0 values"),
    ([1.0, math.nan, 2.0], "value 1 is nan"),
    ([1.0, 2.0, None], r"value 2 is missing \(None\)"),
    ([1.0, "x", 2.0], "is not a number"),
    ([[1.0, 2.0], [3.0, 4.0]], "shape"),
    ({"a": 1.0}, "not dict"),
    ([4.0, 4.0, 4.0], "all 3 values equal 4"),
])
def test_bad_summary_input_fails(values, message):
    with pytest.raises(StatisticsError, match=message):
        summary(values)


# ----------------------------------------------------------------------------
# Difference of Fisher's z
# ----------------------------------------------------------------------------

def test_standard_error_at_one_hundred():
    result = compare(0.8, 0.8, 100, 100)
    assert result["se"] == pytest.approx(math.sqrt(2 / 97))
    assert result["delta_z"] == 0.0
    assert not result["resolved"]
    assert result["smallest_delta_z"] == pytest.approx(1.959964 * math.sqrt(2 / 97))
    assert result["smallest_r_below"] == pytest.approx(
        math.tanh(math.atanh(0.8) - 1.959964 * math.sqrt(2 / 97)) - 0.8)
    assert result["smallest_r_above"] == pytest.approx(
        math.tanh(math.atanh(0.8) + 1.959964 * math.sqrt(2 / 97)) - 0.8)
    assert result["text"].startswith("no difference resolved (smallest resolvable Δz = ±0.281")
    assert "preserved" not in result["text"]


def test_unequal_counts():
    result = compare(0.5, 0.6, 50, 200)
    assert result["se"] == pytest.approx(math.sqrt(1 / 47 + 1 / 197))
    assert result["delta_z"] == pytest.approx(math.atanh(0.6) - math.atanh(0.5))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_just_inside_and_just_past_the_smallest_difference(sign):
    smallest = 1.959964 * math.sqrt(2 / 97)
    z = math.atanh(0.8)
    inside = math.tanh(z + sign * smallest * (1 - 1e-6))
    past = math.tanh(z + sign * smallest * (1 + 1e-6))
    assert not compare(0.8, inside, 100, 100)["resolved"]
    assert compare(0.8, past, 100, 100)["resolved"]
    assert compare(past, 0.8, 100, 100)["resolved"]


@pytest.mark.xfail(strict=True, reason="58 of 1000 pairs flagged against the 50 allowed; a "
                   "two-sided 95 % rule flags 5 % of such pairs on average, so 1000 pairs "
                   "exceed 50 for about 44 % of seed sets (listed miss "
                   "plan:miss:mismatch-dz-pairs)")
def test_independent_pairs_at_the_same_rho_are_rarely_flagged():
    # Each pair has its own seed, the pair's index. Note that the rule's own rate is
    # close to 5 % at this rho and n (about 4.96 % over 400 000 pairs), so this bound
    # sits at the rule's nominal level.
    flagged = 0
    for seed in range(1000):
        first, second = correlated(0.8, (2, 100), seed)
        one = pearson(first[:, 0], first[:, 1])
        other = pearson(second[:, 0], second[:, 1])
        flagged += compare(one["r"], other["r"], one["n"], other["n"])["resolved"]
    assert flagged <= 50, f"{flagged} of 1000 independent pairs at rho = 0.8 flagged"


def test_rho_eight_tenths_against_four_tenths_in_both_orders():
    strong = correlated(0.8, 100, 11)
    weak = correlated(0.4, 100, 12)
    high = pearson(strong[:, 0], strong[:, 1])
    low = pearson(weak[:, 0], weak[:, 1])

    down = compare(high["r"], low["r"], high["n"], low["n"])
    up = compare(low["r"], high["r"], low["n"], high["n"])
    assert down["resolved"] and up["resolved"]
    assert down["high"] < 0 < up["low"]
    assert down["delta_z"] == pytest.approx(-up["delta_z"])
    assert down["text"] == (f"difference resolved: Δz = {down['delta_z']:+.3f} "
                            f"[{down['low']:+.3f}, {down['high']:+.3f}]")


@pytest.mark.parametrize("arguments, message", [
    ((None, 0.8, 100, 100), "reference correlation is missing"),
    ((0.8, math.nan, 100, 100), "other correlation is nan"),
    ((1.0, 0.8, 100, 100), "reference correlation is 1.0"),
    ((0.8, -1.0, 100, 100), "other correlation is -1.0"),
    ((0.8, 1.2, 100, 100), "not strictly between"),
    (("0.8", 0.8, 100, 100), "is not a number"),
    ((True, 0.8, 100, 100), "is not a number"),
    ((0.8, 0.8, None, 100), "reference sample count is missing"),
    ((0.8, 0.8, 100, 3), "other sample count is 3, at least 4"),
    ((0.8, 0.8, 100.0, 100), "is not a whole number"),
    ((0.8, 0.8, True, 100), "is not a whole number"),
])
def test_bad_compare_input_fails(arguments, message):
    with pytest.raises(StatisticsError, match=message):
        compare(*arguments)


def test_compare_four_samples_pass():
    assert compare(0.5, 0.6, 4, 4)["se"] == pytest.approx(math.sqrt(2.0))
    assert compare(0.5, 0.6, np.int64(100), 100)["se"] == pytest.approx(math.sqrt(2 / 97))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_rows_hold_the_figures():
    rows = [study_set("Monte Carlo", 0.8, 1), study_set("replay", 0.8, 2),
            study_set("resampled", 0.4, 3)]
    text = table_text(rows, TITLE)
    assert TITLE in text and PAPER in text
    assert "preserved" not in text

    name, t_p, v_ov, t_ov = rows[0]
    r = pearson(t_p, v_ov)
    delay = summary(t_p)
    overshoot = summary(v_ov)
    row = next(line for line in text.splitlines() if line.startswith("| Monte Carlo | 100 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2] == f"{r['r']:.3f} [{r['low']:.3f}, {r['high']:.3f}]"
    assert cells[3] == (f"{delay['mean'] / PS:.2f} [{delay['mean_low'] / PS:.2f}, "
                        f"{delay['mean_high'] / PS:.2f}]")
    assert cells[6] == (f"{overshoot['std'] / MV:.3f} [{overshoot['std_low'] / MV:.3f}, "
                        f"{overshoot['std_high'] / MV:.3f}]")

    ratio = summary(t_ov / t_p)
    row = next(line for line in text.splitlines() if line.startswith("| Monte Carlo | 100 | ")
               and line.count("|") == 6)
    assert f"| {ratio['mean']:.4f} [" in row


def test_delta_z_table_against_the_first_set():
    rows = [study_set("Monte Carlo", 0.8, 1), study_set("replay", 0.8, 2),
            study_set("resampled", 0.4, 3)]
    lines = table_text(rows, TITLE).splitlines()
    differences = [line for line in lines if "resolved" in line and line.startswith("|")]
    assert [line.split("|")[1].strip() for line in differences] == \
        ["replay", "replay", "resampled", "resampled"]
    assert "| t_p and V_ov |" in differences[2]
    assert "difference resolved: Δz = -" in differences[2]
    assert "no difference resolved (smallest resolvable" in differences[0]


def test_one_set_has_no_difference_table():
    text = table_text([study_set("Monte Carlo", 0.8, 1)], TITLE)
    assert "Only Monte Carlo is given" in text
    assert "Δz" not in text


def test_sets_by_name_and_unequal_sizes():
    name, t_p, v_ov, t_ov = study_set("resampled", 0.8, 4, size=60)
    rows = [study_set("Monte Carlo", 0.8, 1),
            {"name": name, "t_p": list(t_p), "v_ov": v_ov, "t_ov": t_ov}]
    text = table_text(rows, TITLE)
    assert "| resampled | 60 |" in text


def bad_set(**changes):
    name, t_p, v_ov, t_ov = study_set("resampled", 0.8, 5)
    record = {"name": name, "t_p": t_p, "v_ov": v_ov, "t_ov": t_ov}
    record.update(changes)
    return record


@pytest.mark.parametrize("rows, message", [
    (None, "sets must be a list"),
    ([], "no sets"),
    ([("Monte Carlo", [1.0], [1.0])], "has 3 fields"),
    (["Monte Carlo"], "is a str"),
    ([bad_set(name="")], "lacks its name"),
    ([bad_set(name="a|b")], "holds a '|'"),
    ([bad_set(t_p=None)], "resampled: t_p is missing"),
    ([bad_set(v_ov=np.full(100, math.nan))], "resampled: v_ov: value 0 is nan"),
    ([bad_set(t_ov=[None] * 100)], r"t_ov: value 0 is missing \(None\)"),
    ([bad_set(v_ov=np.ones(99))], r"arrays differ in length \(t_p 100, v_ov 99, t_ov 100\)"),
    ([bad_set(v_ov=np.ones(100))], "resampled: V_ov: all 100 values equal 1"),
    ([bad_set(t_p=np.linspace(1, 2, 100) * PS)], "under the 2e-12 s floor"),
    ([bad_set(), bad_set()], r"set names repeated \(resampled\)"),
])
def test_bad_sets_fail(rows, message, tmp_path):
    for build in (lambda: table_text(rows, TITLE),
                  lambda: scatter_png(tmp_path / "bad.png", rows, TITLE)):
        with pytest.raises(StatisticsError, match=message) as caught:
            build()
        assert str(caught.value).startswith(TITLE)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("title", ["", " ", None])
def test_missing_title_fails(title, tmp_path):
    rows = [study_set("Monte Carlo", 0.8, 1)]
    for build in (lambda: table_text(rows, title), lambda: bins_text(rows[0][1], title, "t_p"),
                  lambda: scatter_png(tmp_path / "s.png", rows, title),
                  lambda: histogram_png(tmp_path / "h.png", rows[0][1], title, "t_p")):
        with pytest.raises(StatisticsError, match="without a title"):
            build()


def test_paper_table():
    text = paper_table_text()
    assert PAPER in text and "Table 1" in text and "Section IV" in text
    assert "| Original M.C | 0.82 | 8.96 | 1 | 21 | 3 |" in text
    assert "| Approach 1 | 0.88 | 8.98 | 0.97 | 18.9 | 2.9 |" in text
    assert "| Approach 2 | 0.91 | 9.01 | 0.93 | 19 | 3.1 |" in text
    assert ".txt" not in text


# ----------------------------------------------------------------------------
# Bins and figures
# ----------------------------------------------------------------------------

def test_bins_of_known_values():
    values = np.array([0.0, 1.0, 1.0, 2.5, 9.99, 10.0]) * PS
    scaled, edges, tally = bins(values, TITLE, "t_p")
    assert edges == pytest.approx(np.linspace(0.0, 10.0, BIN_COUNT + 1))
    assert list(tally) == [1, 2, 1, 0, 0, 0, 0, 0, 0, 2]
    text = bins_text(values, TITLE, "t_p")
    assert "| [0.00, 1.00) | 1 |" in text
    assert "| [1.00, 2.00) | 2 |" in text
    assert "| [9.00, 10.00] | 2 |" in text
    assert "| total | 6 |" in text


def test_bins_of_the_overshoot_in_millivolts():
    text = bins_text([0.010, 0.020], TITLE, "v_ov")
    assert "| V_ov (mV) | count |" in text
    assert "| [10.00, 11.00) | 1 |" in text and "| [19.00, 20.00] | 1 |" in text


@pytest.mark.parametrize("values, quantity, message", [
    ([1.0 * PS], "t_p", "1 values, at least 2"),
    (None, "t_p", "t_p is missing"),
    ([1.0 * PS, math.nan], "t_p", "value 1 is nan"),
    ([3.0 * PS] * 5, "t_p", "all 5 values equal"),
    ([1.0 * PS, 2.0 * PS], "delay", "unknown quantity 'delay'"),
])
def test_bad_bins_fail(values, quantity, message, tmp_path):
    for build in (lambda: bins_text(values, TITLE, quantity),
                  lambda: histogram_png(tmp_path / "h.png", values, TITLE, quantity)):
        with pytest.raises(StatisticsError, match=message):
            build()
    assert not list(tmp_path.iterdir())


def test_two_values_bin():
    assert "| total | 2 |" in bins_text([1.0 * PS, 2.0 * PS], TITLE, "t_p")


def test_pngs_written_and_byte_identical(tmp_path):
    rows = [study_set("Monte Carlo", 0.8, 1), study_set("resampled", 0.8, 2)]
    scatter = scatter_png(tmp_path / "tt" / "scatter.png", rows, TITLE)
    histogram = histogram_png(tmp_path / "tt" / "t_p.png", rows[0][1], TITLE, "t_p")
    for path, build in ((scatter, lambda name: scatter_png(tmp_path / name, rows, TITLE)),
                        (histogram, lambda name: histogram_png(tmp_path / name, rows[0][1],
                                                               TITLE, "t_p"))):
        data = path.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert b"tEXt" not in data and b"iTXt" not in data
        assert build("again.png").read_bytes() == data
