# ----------------------------------------------------------------------------
# histogram.py: relative error histograms as tables and PNG
# ----------------------------------------------------------------------------

import io
import math
import numbers
import statistics
from bisect import bisect_right
from collections.abc import Mapping, Sequence
from pathlib import Path
from typing import NamedTuple

import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .files import write_atomic
from .measure import relative_error

# bin edges in percent; each bin is closed below and open above, so an error of
# exactly 0 % counts in [0, 1) and one of exactly -50 % in [-50, -20)
EDGES = (-math.inf, -50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50, math.inf)

FIELDS       = ("cell", "arc", "edge", "quantity", "error_pct")
FIGURE_SIZE  = (7.0, 4.0)
FIGURE_DPI   = 100


class HistogramError(Exception):
    pass


class Entry(NamedTuple):
    cell: str
    arc: str
    edge: str
    quantity: str
    error_pct: float


def error_percent(value, reference):
    """Signed error of value against reference in %, the denominator never under 2 ps."""
    return 100.0 * relative_error(value, reference)


def edge_text(edge):
    if edge == math.inf:
        return "+inf"
    if edge == -math.inf:
        return "-inf"
    return f"{edge:g}"


def labels():
    """Bin labels in interval notation, from the lowest bin up."""
    texts = []
    for lower, upper in zip(EDGES, EDGES[1:]):
        opening = "(" if lower == -math.inf else "["
        texts.append(f"{opening}{edge_text(lower)}, {edge_text(upper)})")
    return texts


# ----------------------------------------------------------------------------
# Entry checks
# ----------------------------------------------------------------------------

def checked(entries, title):
    """Entries as a list of Entry; a missing field, a garbled one or NaN is an error."""
    if not isinstance(title, str) or not title.strip():
        raise HistogramError(f"histogram without a title ({title!r})")
    if entries is None or isinstance(entries, (str, bytes)):
        raise HistogramError(f"{title}: entries must be a list, not {type(entries).__name__}")
    items = list(entries)
    if not items:
        raise HistogramError(f"{title}: no entries")
    return [checked_entry(item, index, title) for index, item in enumerate(items)]


def checked_entry(item, index, title):
    where = f"{title}: entry {index}"

    # fields by name or by position
    if isinstance(item, Mapping):
        values = [item.get(name) for name in FIELDS]
    elif isinstance(item, Sequence) and not isinstance(item, (str, bytes)):
        if len(item) != len(FIELDS):
            raise HistogramError(f"{where} has {len(item)} fields, expected "
                                 f"{len(FIELDS)} ({', '.join(FIELDS)})")
        values = list(item)
    else:
        raise HistogramError(f"{where} is a {type(item).__name__}, not a "
                             f"({', '.join(FIELDS)}) record")

    # names
    for name, value in zip(FIELDS[:-1], values):
        if value is None or (isinstance(value, str) and not value.strip()):
            raise HistogramError(f"{where} lacks its {name}")
        if not isinstance(value, str):
            raise HistogramError(f"{where}: {name} {value!r} is not text")
        # a bar or line break would split the markdown row
        if "|" in value or "\n" in value:
            raise HistogramError(f"{where}: {name} {value!r} holds a '|' or a line break")

    # error
    error = values[-1]
    if error is None:
        raise HistogramError(f"{where} lacks its error_pct")
    if isinstance(error, bool) or not isinstance(error, numbers.Real):
        raise HistogramError(f"{where}: error_pct {error!r} is not a number")
    error = float(error)
    if not math.isfinite(error):
        raise HistogramError(f"{where} ({' '.join(values[:-1])}): error_pct is {error}")
    return Entry(*values[:-1], error)


# ----------------------------------------------------------------------------
# Counts and cell figures
# ----------------------------------------------------------------------------

def counts(entries, title):
    """(label, count) for every bin, empty bins included."""
    inner = EDGES[1:-1]
    tally = [0] * (len(EDGES) - 1)
    for entry in checked(entries, title):
        tally[bisect_right(inner, entry.error_pct)] += 1
    return list(zip(labels(), tally))


def cell_figures(entries, title):
    """Points, medians and worst point of each cell, cells in name order.

    Where two points of a cell have the same |error|, the first in the given
    order is kept as the worst.
    """
    groups = {}
    for entry in checked(entries, title):
        groups.setdefault(entry.cell, []).append(entry)
    figures = []
    for cell in sorted(groups):
        group = groups[cell]
        worst = group[0]
        for entry in group[1:]:
            if abs(entry.error_pct) > abs(worst.error_pct):
                worst = entry
        figures.append({
            "cell": cell, "points": len(group),
            "median": statistics.median(entry.error_pct for entry in group),
            "median_abs": statistics.median(abs(entry.error_pct) for entry in group),
            "worst_abs": abs(worst.error_pct), "worst": worst})
    return figures


# ----------------------------------------------------------------------------
# Text table
# ----------------------------------------------------------------------------

def percent(value, signed=False):
    # round first so a tiny negative value prints as 0.00, never -0.00
    value = round(value, 2) + 0.0
    return f"{value:+.2f}" if signed else f"{value:.2f}"


def text_table(entries, title):
    """Markdown tables of the bin counts and of each cell's figures."""
    bins = counts(entries, title)
    total = sum(count for _label, count in bins)
    lines = [f"The {total} points of {title} are counted below by signed relative error "
             f"in percent, taken against the reference with a denominator of at least 2 ps. "
             f"Each bin runs from its lower edge up to but not including its upper edge, "
             f"so an error of exactly 0 % is counted in [0, 1).", "",
             "| error (%) | count |", "|---|---|"]
    lines += [f"| {label} | {count} |" for label, count in bins]
    lines += [f"| total | {total} |", "",
              "The medians and the worst point of each cell are listed below. Where two "
              "points are equally bad, the first in the given order is named.", "",
              "| cell | points | median error (%) | median magnitude (%) "
              "| worst magnitude (%) | arc | edge | quantity |",
              "|---|---|---|---|---|---|---|---|"]
    for figure in cell_figures(entries, title):
        worst = figure["worst"]
        lines.append(f"| {figure['cell']} | {figure['points']} "
                     f"| {percent(figure['median'], signed=True)} "
                     f"| {percent(figure['median_abs'])} | {percent(figure['worst_abs'])} "
                     f"| {worst.arc} | {worst.edge} | {worst.quantity} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def png_bytes(entries, title):
    bins = counts(entries, title)
    total = sum(count for _label, count in bins)

    # The default style is applied for the drawing only, so a caller's matplotlibrc
    # or style sheet cannot change the bytes; the caller's backend is not touched.
    with matplotlib.style.context("default"):
        figure = Figure(figsize=FIGURE_SIZE, dpi=FIGURE_DPI, layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        positions = range(len(bins))
        bars = axes.bar(positions, [count for _label, count in bins], width=0.8,
                        color="tab:blue")
        axes.bar_label(bars, fontsize=8)
        axes.set_xticks(list(positions), [label for label, _count in bins],
                        rotation=45, ha="right", fontsize=8)
        axes.set_xlabel("signed relative error (%)")
        axes.set_ylabel("points")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(f"{title} ({total} points)", fontsize=10)

        # Software is the only text chunk Agg writes by default; dropping it keeps
        # the bytes the same across Matplotlib versions
        stream = io.BytesIO()
        figure.savefig(stream, format="png", metadata={"Software": None})
    return stream.getvalue()


def png(path, entries, title):
    """Bar chart over the bins of text_table, written through a temporary name."""
    path = Path(path)
    write_atomic(path, png_bytes(entries, title))
    return path
