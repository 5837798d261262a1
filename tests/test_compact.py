# ----------------------------------------------------------------------------
# test_compact.py: compact delay and transition forms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from twigs import compact
from twigs.compact import CompactError, best, fit, form_named, from_coefficients
from twigs.effort import FitError

TAU_DRAWN = 1.0860028816065593e-11
TAU_LAYOUT = 1.2803534876443979e-11
GRID_S = np.array([0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.50])
GRID_H = np.array([0.0, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 12.0])
S, H = (axis.ravel() for axis in np.meshgrid(GRID_S, GRID_H, indexing="ij"))

# coefficients recovered from an exact table, relative
RECOVERY = 1e-6

COUNTS = {"delay8": 8, "delay7": 7, "delay10": 10, "delay9": 9,
          "transition7": 7, "transition6": 6, "transition9": 9}

# Tables are made from these. delay8 has a = 0.3, so its slow-input, light-load
# delays are negative.
KNOWN = {
    "delay8":      {"g": 0.604, "p": 0.512, "p1": 0.198, "a": 0.3, "K": 0.563, "c": 3.667,
                    "beta": 0.597, "m": 1.815},
    "delay7":      {"g": 1.423, "p": 0.85, "p1": 0.431, "a": -0.05, "K": 0.418, "c": 3.368,
                    "m": 2.31},
    "delay10":     {"g": 0.604, "p": 0.512, "p1": 0.198, "a": 0.15, "K": 0.563, "c": 3.667,
                    "beta": 0.597, "m": 1.815, "s0": 0.2, "k1": 0.3},
    "delay9":      {"g": 1.423, "p": 0.85, "p1": 0.431, "a": 0.15, "K": 0.418, "c": 3.368,
                    "m": 2.31, "s0": 0.2, "k1": 0.3},
    "transition7": {"g": 1.977, "p": 0.518, "p1": 0.425, "b": 0.49, "beta": 0.539, "m": 9.79,
                    "c": 0.024},
    "transition6": {"g": 0.792, "p": 0.156, "p1": 0.108, "b": 0.504, "beta": 0.53,
                    "c": 0.042},
    "transition9": {"g": 1.977, "p": 0.518, "p1": 0.425, "b": 0.49, "beta": 0.539, "m": 9.79,
                    "c": 0.024, "s0": 0.2, "k1": 0.05},
}

# effort-grid fits of the built cells on both views, six digits
PROBE = [
    ("delay7", TAU_DRAWN, {"g": 1.42296, "p": 0.850132, "p1": 0.431428, "a": -0.0503484,
                           "K": 0.418476, "c": 3.36803, "m": 2.31007}),
    ("delay8", TAU_DRAWN, {"g": 0.997167, "p": 1.32015, "p1": 0.674257, "a": 0.206516,
                           "K": 0.52233, "c": 3.33986, "beta": 0.688215, "m": 1.87823}),
    ("delay9", TAU_DRAWN, {"g": 1.40809, "p": 10.2674, "p1": 0.466443, "a": 0.450217,
                           "K": 0.0988135, "c": 173.941, "m": 0.724202, "s0": 0.228665,
                           "k1": 0.336873}),
    ("delay10", TAU_LAYOUT, {"g": 0.727672, "p": 18.7826, "p1": 1.65974, "a": 0.31447,
                             "K": 9.09616e-06, "c": 0.000305288, "beta": 0.690398,
                             "m": 2.6521, "s0": 0.544342, "k1": 0.485867}),
    ("transition7", TAU_DRAWN, {"g": 0.792168, "p": 0.166518, "p1": 0.10581, "b": 0.51782,
                                "beta": 0.518272, "m": 11.3931, "c": 0.0437135}),
    ("transition6", TAU_LAYOUT, {"g": 1.3314, "p": 0.98908, "p1": 0.769256, "b": 0.339389,
                                 "beta": 0.460623, "c": 0.0526624}),
    ("transition9", TAU_DRAWN, {"g": 0.803508, "p": 0.612455, "p1": 0.858411,
                                "b": 0.0635862, "beta": 0.399212, "m": 5.95743,
                                "c": 0.000115112, "s0": 8.64541e-27, "k1": 0.00380746}),
]


def quantity(name):
    return form_named(name).quantity


def table(name, s=S, h=H):
    return from_coefficients(name, KNOWN[name], TAU_DRAWN, (GRID_S[0], GRID_S[-1]))(s, h)


def rippled(name):
    """A table that no form meets exactly, so the fit ends away from zero residual."""
    return table(name) * (1 + 0.01 * np.sin(np.arange(S.size)))


# ----------------------------------------------------------------------------
# Known coefficients and reproducibility
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(KNOWN))
def test_fit_gives_back_known_coefficients(name):
    model = fit(quantity(name), S, H, table(name), TAU_DRAWN, name)
    assert model.form == name
    assert model.count == COUNTS[name]
    for coefficient, value in KNOWN[name].items():
        assert model.coefficients[coefficient] == pytest.approx(value, rel=RECOVERY), coefficient


def test_table_of_delay8_holds_negative_delays():
    assert np.min(table("delay8")) < 0


@pytest.mark.parametrize("name", list(KNOWN))
def test_fit_is_reproducible(name):
    values = rippled(name)
    first = fit(quantity(name), S, H, values, TAU_DRAWN, name)
    second = fit(quantity(name), S, H, values, TAU_DRAWN, name)
    assert first.coefficients == second.coefficients
    assert np.array_equal(first(S, H), second(S, H))


def test_fixed_value_is_a_parameter_of_the_form():
    form = form_named("delay7", beta=0.6)
    model = fit("delay", S, H, rippled("delay7"), TAU_DRAWN, form)
    assert model.coefficients["beta"] == 0.6
    assert model.count == 7
    assert form_named("delay7").fixed["beta"] == compact.BETA_DELAY
    assert form_named("transition6").fixed["m"] == compact.M_TRANSITION


def test_only_a_fixed_coefficient_can_be_set():
    with pytest.raises(CompactError, match="not a fixed coefficient"):
        form_named("delay7", g=1.0)


# ----------------------------------------------------------------------------
# Probe fits over the whole load range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name,tau,coefficients", PROBE, ids=[row[0] for row in PROBE])
def test_probe_fit_is_finite_and_rises_with_h(name, tau, coefficients):
    model = from_coefficients(name, coefficients, tau, (GRID_S[0], GRID_S[-1]))
    h = np.linspace(0.0, 100.0, 1001)
    for transition in GRID_S:
        values = model(transition, h)
        assert np.all(np.isfinite(values)), transition
        assert np.all(np.diff(values) > 0), transition


# ----------------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------------

def points():
    return S.copy(), H.copy(), table("delay7")


def test_value_not_a_number_fails():
    s, h, values = points()
    values[5] = np.nan
    with pytest.raises(CompactError, match="inv_1 A rise"):
        fit("delay", s, h, values, TAU_DRAWN, "delay7", arc="inv_1 A rise")


def test_transition_not_a_number_fails():
    s, h, values = points()
    s[5] = np.nan
    with pytest.raises(CompactError):
        fit("delay", s, h, values, TAU_DRAWN, "delay7")


def test_h_just_below_zero_fails():
    s, h, values = points()
    h[0] = -1e-12
    with pytest.raises(CompactError, match="negative h"):
        fit("delay", s, h, values, TAU_DRAWN, "delay7", arc="inv_1 A rise")


def test_transition_of_zero_fails():
    s, h, values = points()
    s[0] = 0.0
    with pytest.raises(CompactError, match="not positive"):
        fit("delay", s, h, values, TAU_DRAWN, "delay7")


def test_mismatched_lengths_fail():
    s, h, values = points()
    with pytest.raises(CompactError, match="64 transitions, 63 fan-outs"):
        fit("delay", s, h[:-1], values, TAU_DRAWN, "delay7")


@pytest.mark.parametrize("name", list(KNOWN))
def test_one_point_more_than_coefficients_fits(name):
    chosen = np.arange(COUNTS[name] + 1) * 13 % S.size
    model = fit(quantity(name), S[chosen], H[chosen], table(name)[chosen], TAU_DRAWN, name)
    assert model.count == COUNTS[name]


@pytest.mark.parametrize("name", list(KNOWN))
def test_as_many_points_as_coefficients_fail(name):
    chosen = np.arange(COUNTS[name]) * 13 % S.size
    with pytest.raises(CompactError, match="at least"):
        fit(quantity(name), S[chosen], H[chosen], table(name)[chosen], TAU_DRAWN, name,
            arc="nand2_1 B fall")


@pytest.mark.parametrize("tau", [0.0, -1e-12, math.nan, "tau"])
def test_bad_tau_fails(tau):
    with pytest.raises(CompactError):
        fit("delay", *points(), tau, "delay7")


def test_form_of_the_other_quantity_fails():
    with pytest.raises(CompactError, match="is for delay"):
        fit("transition", *points(), TAU_DRAWN, "delay7")


def test_unknown_form_fails():
    with pytest.raises(CompactError, match="unknown form"):
        fit("delay", *points(), TAU_DRAWN, "delay6")


def test_fit_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(compact, "MAX_EVALUATIONS", 1)
    with pytest.raises(CompactError, match="buf_1 A fall: delay7 fit of delay did not converge"):
        fit("delay", S, H, rippled("delay7"), TAU_DRAWN, "delay7", arc="buf_1 A fall")


def test_compact_error_is_a_fit_error():
    assert issubclass(CompactError, FitError)


def test_stored_coefficients_must_be_complete_and_in_bounds():
    partial = dict(KNOWN["delay7"])
    del partial["m"]
    with pytest.raises(CompactError, match="missing"):
        from_coefficients("delay7", partial, TAU_DRAWN, (0.01, 1.5))
    with pytest.raises(CompactError, match="outside"):
        from_coefficients("delay7", {**KNOWN["delay7"], "g": -0.1}, TAU_DRAWN, (0.01, 1.5))
    with pytest.raises(CompactError, match="holds beta"):
        from_coefficients("delay7", {**KNOWN["delay7"], "beta": 0.6}, TAU_DRAWN, (0.01, 1.5))


# ----------------------------------------------------------------------------
# Model calls
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model():
    return fit("delay", S, H, table("delay7"), TAU_DRAWN, "delay7", arc="inv_1 A rise")


def test_call_broadcasts_like_the_transition_model(model):
    values = model(GRID_S[:, None], GRID_H[None, :])
    assert values.shape == (8, 8)
    assert model(0.16, 4.0).shape == ()
    assert values[4, 4] == model(0.16, 4.0)


def test_call_at_the_range_edges_passes(model):
    assert np.all(np.isfinite(model([0.01 * (1 - 5e-10), 1.5 * (1 + 5e-10)], 0.0)))


@pytest.mark.parametrize("transition", [0.01 * (1 - 2e-9), 1.5 * (1 + 2e-9), 0.005, 2.0])
def test_call_outside_the_fitted_transitions_fails(model, transition):
    with pytest.raises(CompactError, match="inv_1 A rise: transition outside"):
        model(transition, 1.0)


def test_call_with_negative_h_fails(model):
    with pytest.raises(CompactError, match="negative h"):
        model(0.16, -1e-12)


def test_call_with_nan_fails(model):
    with pytest.raises(CompactError, match="not a number"):
        model(np.nan, 1.0)


# ----------------------------------------------------------------------------
# Description and choice of start
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(KNOWN))
def test_describe_names_every_coefficient(name):
    model = from_coefficients(name, KNOWN[name], TAU_DRAWN, (0.01, 1.5))
    rows = model.describe()
    assert [row["name"] for row in rows] == list(form_named(name).coefficients)
    for row in rows:
        assert row["unit"] and row["meaning"]
        assert row["value"] == model.coefficients[row["name"]]
        assert row["fixed"] == (row["name"] in form_named(name).fixed)
    assert sum(not row["fixed"] for row in rows) == model.count


def test_best_takes_the_least_cost_in_either_order():
    assert best([(2.0, "high"), (1.0, "low")]) == (1.0, "low")
    assert best([(1.0, "low"), (2.0, "high")]) == (1.0, "low")


def test_best_keeps_the_first_of_equal_costs():
    assert best([(1.0, "first"), (1.0, "second")]) == (1.0, "first")


def test_best_of_nothing_fails():
    with pytest.raises(CompactError):
        best([])
