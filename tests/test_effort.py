# ----------------------------------------------------------------------------
# test_effort.py: effort fit, hold rule and transition model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from twigs import effort
from twigs.effort import (HOLD_BOUND, FitError, Headline, fit_headline, fit_transition_model,
                          hold, measure_tau)
from twigs.kit import load_kit
from twigs.liberty import read_cells, read_header

PS = 1e-12
FIT = np.array([1.0, 2.0, 4.0, 6.0, 8.0, 12.0])
HELD = np.array([3.0, 5.0, 7.0, 9.0, 10.0, 11.0])

# kit arcs: cell, related pin, timing sense
ARCS = [
    ("inv_1", "A", "negative_unate"),
    ("nand2_1", "A", "negative_unate"), ("nand2_1", "B", "negative_unate"),
    ("nor3_1", "A", "negative_unate"), ("nor3_1", "B", "negative_unate"),
    ("nor3_1", "C", "negative_unate"),
    ("a21oi_1", "A1", "negative_unate"), ("a21oi_1", "A2", "negative_unate"),
    ("a21oi_1", "B1", "negative_unate"),
    ("xor2_1", "A", "negative_unate"), ("xor2_1", "A", "positive_unate"),
    ("xor2_1", "B", "negative_unate"), ("xor2_1", "B", "positive_unate"),
    ("mux2i_1", "A0", "negative_unate"), ("mux2i_1", "A1", "negative_unate"),
    ("mux2i_1", "S", "negative_unate"), ("mux2i_1", "S", "positive_unate"),
    ("buf_1", "A", "positive_unate"),
]
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
ARC_EDGES = [(*arc, edge) for arc in ARCS for edge in EDGES]


def label(arc_edge):
    return "-".join(arc_edge)


# ----------------------------------------------------------------------------
# Kit rehearsal of the hold rule, tt
# ----------------------------------------------------------------------------

class KitArcs:
    """Kit delays at s_ref on the fit and held-out fan-outs, in the kit's time unit."""

    def __init__(self):
        kit = load_kit()
        liberty = kit.corner("tt").liberty
        self.time_unit = read_header(liberty).time_unit
        self.fit = np.array(kit.fit_fanouts)
        self.held = np.array(kit.held_out_fanouts)
        self.s_ref = kit.s_ref
        cells = read_cells(liberty, [kit.cells[name] for name in kit.cells])
        self.delays = {}
        for name, kit_name in kit.cells.items():
            cell = cells[kit_name]
            for timing in cell.timings:
                pin = cell.pins[timing.related_pin]
                c_in = (pin.rise_capacitance + pin.fall_capacitance) / 2
                for edge, table_name in EDGES.items():
                    key = (name, timing.related_pin, timing.timing_sense, edge)
                    assert key not in self.delays, f"{key} has two timing groups"
                    self.delays[key] = (self.read(timing.tables[table_name], self.fit, c_in),
                                        self.read(timing.tables[table_name], self.held, c_in))
        inverter = [self.delays[("inv_1", "A", "negative_unate", edge)][0] for edge in EDGES]
        self.tau = measure_tau(self.fit, *inverter)

    def read(self, table, fanouts, c_in):
        assert table.index_1[0] == pytest.approx(self.s_ref)
        return np.array([table.at_load(0, h * c_in) for h in fanouts])

    def headline(self, key):
        fit_delay, held_delay = self.delays[key]
        model = fit_headline(self.fit, fit_delay, self.tau)
        worst, _ = hold(model, self.held, held_delay, self.tau)
        return model, worst

    def line_miss(self, key):
        fit_delay, held_delay = self.delays[key]
        basis = np.column_stack([self.fit, np.ones_like(self.fit)])
        (slope, intercept), *_ = np.linalg.lstsq(basis, fit_delay / self.tau, rcond=None)
        return np.max(np.abs(slope * self.held + intercept - held_delay / self.tau))


@pytest.fixture(scope="module")
def kit_arcs():
    return KitArcs()


def test_kit_has_36_arc_edges(kit_arcs):
    assert len(kit_arcs.delays) == 36
    assert sorted(kit_arcs.delays) == sorted(ARC_EDGES)


def test_kit_hold_table(kit_arcs):
    print(f"\ntau_kit = {kit_arcs.tau * kit_arcs.time_unit / PS:.3f} ps")
    print(f"{'arc-edge':34} {'g':>7} {'p':>7} {'q':>7} {'worst':>7}")
    for key in ARC_EDGES:
        model, worst = kit_arcs.headline(key)
        print(f"{label(key):34} {model.g:7.3f} {model.p:7.3f} {model.q:7.3f} {worst:7.4f}")
    assert kit_arcs.tau > 0


@pytest.mark.parametrize("key", ARC_EDGES, ids=[label(key) for key in ARC_EDGES])
def test_kit_hold(kit_arcs, key):
    _, worst = kit_arcs.headline(key)
    assert worst <= HOLD_BOUND


def test_form_misses_fewer_than_line(kit_arcs):
    form = sum(kit_arcs.headline(key)[1] > HOLD_BOUND for key in ARC_EDGES)
    line = sum(kit_arcs.line_miss(key) > HOLD_BOUND for key in ARC_EDGES)
    print(f"\nheld-out misses: form {form} of {len(ARC_EDGES)}, straight line {line} of "
          f"{len(ARC_EDGES)}")
    assert form < line


# ----------------------------------------------------------------------------
# Headline fit
# ----------------------------------------------------------------------------

def synthetic(h, g, p, q, tau):
    return tau * (g * h + p + q / (h + 1))


def test_fit_recovers_known_terms():
    tau = 4 * PS
    model = fit_headline(FIT, synthetic(FIT, 1.7, 2.3, -0.6, tau), tau)
    assert (model.g, model.p, model.q) == pytest.approx((1.7, 2.3, -0.6), rel=1e-9)


def test_fit_with_three_points():
    h = FIT[:3]
    model = fit_headline(h, synthetic(h, 1.2, 0.8, 0.4, PS), PS)
    assert (model.g, model.p, model.q) == pytest.approx((1.2, 0.8, 0.4), rel=1e-9)


def test_fit_with_two_points():
    with pytest.raises(FitError, match="at least 3 points"):
        fit_headline(FIT[:2], synthetic(FIT[:2], 1.0, 1.0, 0.0, PS), PS)


def test_fit_lengths_differ():
    with pytest.raises(FitError):
        fit_headline(FIT, synthetic(FIT[:5], 1.0, 1.0, 0.0, PS), PS)


def test_fit_with_nan():
    delay = synthetic(FIT, 1.0, 1.0, 0.0, PS)
    delay[3] = math.nan
    with pytest.raises(FitError, match="not a number"):
        fit_headline(FIT, delay, PS)


@pytest.mark.parametrize("tau", [0.0, -4 * PS])
def test_fit_tau_not_positive(tau):
    with pytest.raises(FitError, match="tau must be positive"):
        fit_headline(FIT, synthetic(FIT, 1.0, 1.0, 0.0, PS), tau)


# ----------------------------------------------------------------------------
# Unit tau
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slopes", [(3, 5), (5, 3)])
def test_tau_mean_of_slopes(slopes):
    rise, fall = (slope * PS * FIT + 7 * PS for slope in slopes)
    assert measure_tau(FIT, rise, fall) == pytest.approx(4 * PS, rel=1e-9, abs=0)


def test_tau_from_falling_slopes():
    rise, fall = (-slope * PS * FIT + 90 * PS for slope in (3, 5))
    with pytest.raises(FitError, match="no positive tau"):
        measure_tau(FIT, rise, fall)


# ----------------------------------------------------------------------------
# Hold rule
# ----------------------------------------------------------------------------

LINE = Headline(1.0, 2.0, 0.0)


def held_delay(offsets, tau=PS):
    return tau * (LINE.predict(HELD[:len(offsets)]) + np.array(offsets))


@pytest.mark.parametrize("offsets, deviation, where", [
    ((0.01, -0.03, 0.0), 0.03, 5.0), ((-0.03, 0.01, 0.0), 0.03, 3.0),
    ((0.0, 0.01, 0.02), 0.02, 7.0), ((0.02, 0.01, 0.0), 0.02, 3.0)])
def test_hold_picks_worst(offsets, deviation, where):
    worst, at = hold(LINE, HELD[:3], held_delay(offsets), PS)
    assert worst == pytest.approx(deviation)
    assert at == where


@pytest.mark.parametrize("offset, holds", [(0.0499, True), (0.0501, False),
                                           (-0.0499, True), (-0.0501, False)])
def test_hold_bound_edges(offset, holds):
    worst, _ = hold(LINE, HELD[:2], held_delay((0.0, offset)), PS)
    assert (worst <= HOLD_BOUND) == holds


def test_hold_with_nan():
    delay = held_delay((0.0, 0.0, 0.0))
    delay[1] = math.nan
    with pytest.raises(FitError):
        hold(LINE, HELD[:3], delay, PS)


# ----------------------------------------------------------------------------
# Transition model
# ----------------------------------------------------------------------------

GRID = np.array([0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.50])


def own_form(transition, h):
    """Quantity of the model's form, coefficients cubic in log s (seconds)."""
    x = np.log(transition)
    coefficients = [
        (12 + 3 * x + 0.4 * x ** 2 + 0.05 * x ** 3) * PS,
        (4 + 0.5 * x - 0.1 * x ** 2) * PS,
        (-2 + 0.3 * x) * PS,
        (1 - 0.2 * x + 0.02 * x ** 3) * PS,
    ]
    return sum(term * column for term, column in zip(coefficients,
                                                      effort.transition_basis(h).T))


@pytest.fixture(scope="module")
def model():
    transition, h = (axis.ravel() for axis in np.meshgrid(GRID, FIT, indexing="ij"))
    return fit_transition_model(transition, h, own_form(transition, h), GRID)


def test_transition_model_recovers_own_form(model):
    transition, h = (axis.ravel() for axis in np.meshgrid(
        [0.01, 0.015, 0.03, 0.24, 1.07, 1.50], [1.0, 3.0, 5.0, 11.5, 12.0], indexing="ij"))
    assert model(transition, h) == pytest.approx(own_form(transition, h), rel=1e-9, abs=0)
    assert model.count == 8 * effort.TERMS


@pytest.mark.parametrize("transition", [0.01 * (1 - 1e-6), 1.50 * (1 + 1e-6), 0.005, 2.0])
def test_transition_outside_grid(model, transition):
    with pytest.raises(FitError, match="outside the model's range"):
        model(transition, 4.0)


def test_transition_too_few_points():
    transition, h = (axis.ravel() for axis in np.meshgrid(GRID, FIT[:effort.TERMS - 1],
                                                          indexing="ij"))
    with pytest.raises(FitError, match=f"the model needs {effort.TERMS}"):
        fit_transition_model(transition, h, own_form(transition, h), GRID)
