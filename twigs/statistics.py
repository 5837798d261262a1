# ----------------------------------------------------------------------------
# statistics.py: correlation, intervals and tables of the mismatch study
# ----------------------------------------------------------------------------

import io
import math
import numbers
from collections.abc import Mapping, Sequence
from pathlib import Path
from typing import NamedTuple

import matplotlib.style
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator
from scipy import stats

from .files import write_atomic
from .histogram import FIGURE_DPI, FIGURE_SIZE
from .measure import RATIO_DELAY_FLOOR, overshoot_ratio

Z95         = 1.959964
LEVEL       = 0.95
LEAST_PAIRS = 4
LEAST_SPAN  = 2
BIN_COUNT   = 10

# |r| closer to 1 than this means the points lie on a line, where Fisher's z is unbounded
LINE_MARGIN = 1e-12

FIELDS = ("name", "t_p", "v_ov", "t_ov")

# quantity: scale from SI, unit, symbol
QUANTITIES = {
    "t_p":      (1e12, "ps", "t_p"),
    "v_ov":     (1e3,  "mV", "V_ov"),
    "t_ov":     (1e12, "ps", "t_ov"),
    "t_ov/t_p": (1.0,  "",   "t_ov / t_p"),
}

PAPER = ("Statistical Strategies to Capture Correlation Between Overshooting Effect "
         "and Propagation Delay Time in Nano-CMOS Inverters")

# Table 1 of the paper: r of t_p and V_ov, mean and SD of t_p (ps) and of V_ov (mV)
PAPER_TABLE = (
    ("Original M.C", 0.82, 8.96, 1.0,  21.0, 3.0),
    ("Approach 1",   0.88, 8.98, 0.97, 18.9, 2.9),
    ("Approach 2",   0.91, 9.01, 0.93, 19.0, 3.1),
)

# Section II of the paper: r of t_p with t_ov and with V_ov, mean and SD of t_ov / t_p
PAPER_SECTION_II = (0.99, 0.94, 0.45, 0.01)

MARKERS = ("o", "s", "^", "D", "v", "P")
COLORS  = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")


class StatisticsError(Exception):
    pass


class Sample(NamedTuple):
    name: str
    t_p: np.ndarray
    v_ov: np.ndarray
    t_ov: np.ndarray


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def numbers_of(values, what):
    """values as a flat float array; missing, text, None or a non-finite value is an error."""
    if values is None:
        raise StatisticsError(f"{what} is missing")
    if isinstance(values, (str, bytes, Mapping)):
        raise StatisticsError(f"{what} must be a list of numbers, not {type(values).__name__}")
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise StatisticsError(f"{what} is not a flat list of numbers ({error})") from None
    if array.ndim != 1:
        raise StatisticsError(f"{what} must be a flat list of numbers, got shape {array.shape}")

    # NumPy would quietly turn True into 1.0 in a list of floats
    items = array.tolist() if array.dtype.kind not in "iuf" else values
    if not isinstance(items, np.ndarray):
        for index, value in enumerate(items):
            if value is None:
                raise StatisticsError(f"{what}: value {index} is missing (None)")
            if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
                raise StatisticsError(f"{what}: value {index} ({value!r}) is not a number")
    array = array.astype(float)

    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise StatisticsError(f"{what}: value {bad[0]} is {array[bad[0]]} "
                              f"({bad.size} of {array.size} values not finite)")
    return array


def spread_of(values, what, least):
    """values with at least `least` entries that are not all equal."""
    array = numbers_of(values, what)
    if array.size < least:
        raise StatisticsError(f"{what} has {array.size} values, at least {least} are needed")
    if np.all(array == array[0]):
        raise StatisticsError(f"{what}: all {array.size} values equal {array[0]:g}, "
                              f"so there is no spread")
    return array


def checked_title(title):
    if not isinstance(title, str) or not title.strip():
        raise StatisticsError(f"statistics without a title ({title!r})")
    return title


def checked_sample(item, index, title):
    where = f"{title}: set {index}"

    # fields by name or by position
    if isinstance(item, Mapping):
        values = [item.get(name) for name in FIELDS]
    elif isinstance(item, Sequence) and not isinstance(item, (str, bytes)):
        if len(item) != len(FIELDS):
            raise StatisticsError(f"{where} has {len(item)} fields, expected "
                                  f"{len(FIELDS)} ({', '.join(FIELDS)})")
        values = list(item)
    else:
        raise StatisticsError(f"{where} is a {type(item).__name__}, not a "
                              f"({', '.join(FIELDS)}) record")

    # name
    name = values[0]
    if not isinstance(name, str) or not name.strip():
        raise StatisticsError(f"{where} lacks its name ({name!r})")
    # a bar or line break would split the markdown row
    if "|" in name or "\n" in name:
        raise StatisticsError(f"{where}: name {name!r} holds a '|' or a line break")
    where = f"{title}: {name}"

    # arrays of one length
    arrays = [numbers_of(value, f"{where}: {field}")
              for field, value in zip(FIELDS[1:], values[1:])]
    lengths = {field: array.size for field, array in zip(FIELDS[1:], arrays)}
    if len(set(lengths.values())) != 1:
        listed = ", ".join(f"{field} {size}" for field, size in lengths.items())
        raise StatisticsError(f"{where}: arrays differ in length ({listed})")
    return Sample(name, *arrays)


def checked_samples(samples, title):
    """samples as a list of Sample with unique names; the first is the reference."""
    checked_title(title)
    if samples is None or isinstance(samples, (str, bytes, Mapping)):
        raise StatisticsError(f"{title}: sets must be a list, not {type(samples).__name__}")
    items = [checked_sample(item, index, title) for index, item in enumerate(samples)]
    if not items:
        raise StatisticsError(f"{title}: no sets")
    names = [item.name for item in items]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StatisticsError(f"{title}: set names repeated ({', '.join(repeated)})")
    return items


def checked_correlation(value, what):
    if value is None:
        raise StatisticsError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise StatisticsError(f"{what} ({value!r}) is not a number")
    value = float(value)
    if not -1.0 < value < 1.0:
        raise StatisticsError(f"{what} is {value}, which is not strictly between -1 and 1")
    return value


def checked_count(value, what):
    if value is None:
        raise StatisticsError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise StatisticsError(f"{what} ({value!r}) is not a whole number")
    if value < LEAST_PAIRS:
        raise StatisticsError(f"{what} is {value}, at least {LEAST_PAIRS} are needed")
    return int(value)


# ----------------------------------------------------------------------------
# Correlation and Fisher's z
# ----------------------------------------------------------------------------

def pearson(x, y, names=("x", "y")):
    """Pearson r of x and y with its 95 % interval from Fisher's z."""
    first, second = names
    x = numbers_of(x, first)
    y = numbers_of(y, second)
    if x.size != y.size:
        raise StatisticsError(f"{first} has {x.size} values and {second} has {y.size}")
    x = spread_of(x, first, LEAST_PAIRS)
    y = spread_of(y, second, LEAST_PAIRS)

    dx = x - x.mean()
    dy = y - y.mean()
    r = float(np.sum(dx * dy) / math.sqrt(np.sum(dx * dx) * np.sum(dy * dy)))
    r = min(1.0, max(-1.0, r))
    if 1.0 - abs(r) < LINE_MARGIN:
        raise StatisticsError(f"{first} and {second} lie on a straight line (r = {r:.12f}), "
                              f"so Fisher's z is unbounded")

    n = x.size
    z = math.atanh(r)
    se = 1.0 / math.sqrt(n - 3)
    return {"r": r, "n": n, "z": z, "se": se,
            "low": math.tanh(z - Z95 * se), "high": math.tanh(z + Z95 * se)}


def compare(r_reference, r_other, n_reference, n_other):
    """Difference of Fisher's z of two independent sets, and whether it is resolved."""
    r_reference = checked_correlation(r_reference, "reference correlation")
    r_other = checked_correlation(r_other, "other correlation")
    n_reference = checked_count(n_reference, "reference sample count")
    n_other = checked_count(n_other, "other sample count")

    z_reference = math.atanh(r_reference)
    delta = math.atanh(r_other) - z_reference
    se = math.sqrt(1.0 / (n_reference - 3) + 1.0 / (n_other - 3))
    low, high = delta - Z95 * se, delta + Z95 * se

    # zero on the edge of the interval counts as inside it
    resolved = low > 0.0 or high < 0.0

    smallest = Z95 * se
    r_below = math.tanh(z_reference - smallest) - r_reference
    r_above = math.tanh(z_reference + smallest) - r_reference
    if resolved:
        text = (f"difference resolved: Δz = {fixed(delta, 3, signed=True)} "
                f"[{fixed(low, 3, signed=True)}, {fixed(high, 3, signed=True)}]")
    else:
        text = (f"no difference resolved (smallest resolvable Δz = ±{fixed(smallest, 3)}, "
                f"a change in r of {fixed(r_below, 3, signed=True)} or "
                f"{fixed(r_above, 3, signed=True)} from {fixed(r_reference, 3)})")
    return {"delta_z": delta, "se": se, "low": low, "high": high, "resolved": resolved,
            "smallest_delta_z": smallest, "smallest_r_below": r_below,
            "smallest_r_above": r_above, "text": text}


# ----------------------------------------------------------------------------
# Mean and standard deviation
# ----------------------------------------------------------------------------

def summary(values, name="values"):
    """Mean and standard deviation (ddof 1) with 95 % intervals from t and chi-square."""
    values = spread_of(values, name, LEAST_SPAN)
    n = values.size
    mean = float(values.mean())
    std = float(values.std(ddof=1))

    tail = (1.0 - LEVEL) / 2.0
    half = float(stats.t.ppf(1.0 - tail, n - 1)) * std / math.sqrt(n)
    chi_low, chi_high = stats.chi2.ppf([tail, 1.0 - tail], n - 1)
    return {"n": n, "mean": mean, "mean_low": mean - half, "mean_high": mean + half,
            "std": std, "std_low": std * math.sqrt((n - 1) / chi_high),
            "std_high": std * math.sqrt((n - 1) / chi_low)}


def ratios(sample, where):
    """t_ov / t_p of every point; a missing overshoot or a delay under the floor fails."""
    values = []
    for index, (t_p, t_ov) in enumerate(zip(sample.t_p, sample.t_ov)):
        ratio = overshoot_ratio(float(t_ov), float(t_p))
        if ratio is None:
            raise StatisticsError(f"{where}: point {index} has t_p = {t_p:.4g} s, under the "
                                  f"{RATIO_DELAY_FLOOR:g} s floor of t_ov / t_p")
        values.append(ratio)
    return np.array(values)


def set_figures(sample, title):
    """Every figure of one set: both correlations and the three summaries."""
    sample = checked_sample(sample, 0, checked_title(title))
    where = f"{title}: {sample.name}"
    try:
        return {
            "name": sample.name,
            "n": sample.t_p.size,
            "r_v_ov": pearson(sample.t_p, sample.v_ov, names=("t_p", "V_ov")),
            "r_t_ov": pearson(sample.t_p, sample.t_ov, names=("t_p", "t_ov")),
            "t_p": summary(sample.t_p, "t_p"),
            "v_ov": summary(sample.v_ov, "V_ov"),
            "ratio": summary(ratios(sample, "t_ov / t_p"), "t_ov / t_p"),
        }
    except StatisticsError as error:
        raise StatisticsError(f"{where}: {error}") from None


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def fixed(value, digits, signed=False):
    # round first so a tiny negative value prints as 0.000, never -0.000
    value = round(value, digits) + 0.0
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def with_interval(value, low, high, scale, digits):
    return (f"{fixed(value * scale, digits)} "
            f"[{fixed(low * scale, digits)}, {fixed(high * scale, digits)}]")


def correlation_cell(figure):
    return with_interval(figure["r"], figure["low"], figure["high"], 1.0, 3)


def mean_cell(figure, scale, digits):
    return with_interval(figure["mean"], figure["mean_low"], figure["mean_high"], scale, digits)


def std_cell(figure, scale, digits):
    return with_interval(figure["std"], figure["std_low"], figure["std_high"], scale, digits)


def table_text(rows, title):
    """Markdown tables of every set in the form of the paper's Table 1, and Δz against
    the first set."""
    samples = checked_samples(rows, title)
    figures = [set_figures(sample, title) for sample in samples]
    reference = figures[0]
    ps, mv = QUANTITIES["t_p"][0], QUANTITIES["v_ov"][0]

    # table 1 form
    lines = [f"The sets of {title} are listed below in the form of Table 1 of \"{PAPER}\". "
             f"Each figure is followed by its 95 % interval, from Fisher's z for the "
             f"correlation coefficient r, Student's t for the mean μ and the chi-square "
             f"distribution for the standard deviation σ.", "",
             "| set | n | r of t_p and V_ov | μ of t_p (ps) | σ of t_p (ps) "
             "| μ of V_ov (mV) | σ of V_ov (mV) |",
             "|---|---|---|---|---|---|---|"]
    for figure in figures:
        lines.append(f"| {figure['name']} | {figure['n']} "
                     f"| {correlation_cell(figure['r_v_ov'])} "
                     f"| {mean_cell(figure['t_p'], ps, 2)} | {std_cell(figure['t_p'], ps, 3)} "
                     f"| {mean_cell(figure['v_ov'], mv, 2)} "
                     f"| {std_cell(figure['v_ov'], mv, 3)} |")

    # overshoot time
    lines += ["", "The overshoot time t_ov is set against t_p below, as in Section II of "
              "the same paper.", "",
              "| set | n | r of t_p and t_ov | μ of t_ov / t_p | σ of t_ov / t_p |",
              "|---|---|---|---|---|"]
    for figure in figures:
        lines.append(f"| {figure['name']} | {figure['n']} "
                     f"| {correlation_cell(figure['r_t_ov'])} "
                     f"| {mean_cell(figure['ratio'], 1.0, 4)} "
                     f"| {std_cell(figure['ratio'], 1.0, 4)} |")

    # difference against the reference
    lines.append("")
    if len(figures) == 1:
        lines.append(f"Only {reference['name']} is given, so no difference of correlation "
                     f"is computed.")
        return "\n".join(lines) + "\n"
    lines += [f"Each further set is compared below with {reference['name']} as the "
              f"difference Δz of Fisher's z, with its 95 % interval. The standard error "
              f"assumes independent sets. A set that reuses the reference's own samples "
              f"is not independent of it, and its interval is then wider than necessary.",
              "", f"| set | correlation | r | r of {reference['name']} | Δz "
              f"| 95 % interval of Δz | result |",
              "|---|---|---|---|---|---|---|"]
    for figure in figures[1:]:
        for key, label in (("r_v_ov", "t_p and V_ov"), ("r_t_ov", "t_p and t_ov")):
            own, base = figure[key], reference[key]
            result = compare(base["r"], own["r"], base["n"], own["n"])
            lines.append(f"| {figure['name']} | {label} | {fixed(own['r'], 3)} "
                         f"| {fixed(base['r'], 3)} | {fixed(result['delta_z'], 3, signed=True)} "
                         f"| [{fixed(result['low'], 3, signed=True)}, "
                         f"{fixed(result['high'], 3, signed=True)}] | {result['text']} |")
    return "\n".join(lines) + "\n"


def paper_table_text():
    """The paper's own Table 1 and Section II figures, for reference."""
    lines = [f"Table 1 of \"{PAPER}\" is repeated below. The paper ran 1000 Monte Carlo "
             f"samples of a 35 nm technology at an input rise time of 10 ps, a supply of 1 V "
             f"and FO4 (Section IV) and gives no intervals. Its Approach 1 keeps each sample's "
             f"own threshold, as the replay set does here, and its Approach 2 draws the "
             f"threshold from a normal distribution, as the resampled set does.", "",
             "| set | r of t_p and V_ov | μ of t_p (ps) | σ of t_p (ps) "
             "| μ of V_ov (mV) | σ of V_ov (mV) |",
             "|---|---|---|---|---|---|"]
    for name, r, mean_t_p, std_t_p, mean_v_ov, std_v_ov in PAPER_TABLE:
        lines.append(f"| {name} | {r:.2f} | {mean_t_p:.2f} | {std_t_p:g} "
                     f"| {mean_v_ov:g} | {std_v_ov:g} |")

    r_t_ov, r_v_ov, mean_ratio, std_ratio = PAPER_SECTION_II
    lines += ["", "Section II of the same paper gives the figures below for its Monte Carlo "
              "set.", "",
              "| r of t_p and t_ov | r of t_p and V_ov | μ of t_ov / t_p | σ of t_ov / t_p |",
              "|---|---|---|---|",
              f"| {r_t_ov:.2f} | {r_v_ov:.2f} | {mean_ratio:.2f} | {std_ratio:.2f} |"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------

def checked_quantity(quantity):
    if quantity not in QUANTITIES:
        raise StatisticsError(f"unknown quantity {quantity!r}; known: {', '.join(QUANTITIES)}")
    return QUANTITIES[quantity]


def axis_label(quantity):
    _scale, unit, symbol = QUANTITIES[quantity]
    return f"{symbol} ({unit})" if unit else symbol


def bins(values, title, quantity):
    """Scaled values, bin edges and counts; BIN_COUNT equal bins from the least value to
    the greatest."""
    checked_title(title)
    scale, _unit, _symbol = checked_quantity(quantity)
    try:
        scaled = spread_of(values, quantity, LEAST_SPAN) * scale
    except StatisticsError as error:
        raise StatisticsError(f"{title}: {error}") from None
    edges = np.linspace(scaled.min(), scaled.max(), BIN_COUNT + 1)
    tally, _edges = np.histogram(scaled, bins=edges)
    return scaled, edges, tally


def edge_digits(edges):
    width = edges[1] - edges[0]
    return max(0, 2 - math.floor(math.log10(width)))


def bins_text(values, title, quantity):
    """Markdown table of the bin counts of one quantity."""
    scaled, edges, tally = bins(values, title, quantity)
    digits = edge_digits(edges)
    label = axis_label(quantity)
    lines = [f"The {scaled.size} values of {label} in {title} are counted below in "
             f"{BIN_COUNT} bins of equal width. Each bin runs from its lower edge up to "
             f"but not including its upper edge, except the last, which holds the greatest "
             f"value.", "",
             f"| {label} | count |", "|---|---|"]
    for index, count in enumerate(tally):
        closing = "]" if index == len(tally) - 1 else ")"
        lines.append(f"| [{fixed(edges[index], digits)}, {fixed(edges[index + 1], digits)}"
                     f"{closing} | {count} |")
    lines.append(f"| total | {int(tally.sum())} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def png_of(figure):
    # Software is the only text chunk Agg writes by default; dropping it keeps the
    # bytes the same across Matplotlib versions
    stream = io.BytesIO()
    figure.savefig(stream, format="png", metadata={"Software": None})
    return stream.getvalue()


def histogram_png(path, values, title, quantity):
    """Bar chart over the bins of bins_text, written through a temporary name."""
    scaled, edges, tally = bins(values, title, quantity)

    # default style for the drawing only, so a caller's matplotlibrc cannot change the bytes
    with matplotlib.style.context("default"):
        figure = Figure(figsize=FIGURE_SIZE, dpi=FIGURE_DPI, layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        axes.bar(edges[:-1], tally, width=np.diff(edges), align="edge", color="tab:blue",
                 edgecolor="white")
        axes.set_xlabel(axis_label(quantity))
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(f"{title} ({scaled.size} samples)", fontsize=10)
        data = png_of(figure)

    path = Path(path)
    write_atomic(path, data)
    return path


def scatter_png(path, sets, title):
    """t_p against V_ov of every set in one plot, written through a temporary name."""
    samples = checked_samples(sets, title)
    correlations = [set_figures(sample, title)["r_v_ov"] for sample in samples]
    ps, mv = QUANTITIES["t_p"][0], QUANTITIES["v_ov"][0]

    with matplotlib.style.context("default"):
        figure = Figure(figsize=FIGURE_SIZE, dpi=FIGURE_DPI, layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()

        # open markers of different shapes, so a set lying on another stays visible
        for index, (sample, correlation) in enumerate(zip(samples, correlations)):
            axes.scatter(sample.v_ov * mv, sample.t_p * ps, s=18, facecolors="none",
                         edgecolors=COLORS[index % len(COLORS)],
                         marker=MARKERS[index % len(MARKERS)], linewidths=0.8,
                         label=f"{sample.name} (n = {sample.t_p.size}, "
                               f"r = {fixed(correlation['r'], 3)})")
        axes.set_xlabel(axis_label("v_ov"))
        axes.set_ylabel(axis_label("t_p"))
        axes.legend(fontsize=8)
        axes.set_title(title, fontsize=10)
        data = png_of(figure)

    path = Path(path)
    write_atomic(path, data)
    return path
