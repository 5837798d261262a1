# ----------------------------------------------------------------------------
# compact.py: compact delay and transition forms of an arc
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares

from .effort import FitError
from .measure import BOUND_FLOOR, BOUND_RELATIVE

PS = 1e-12
NS_TO_PS = 1e3

# function evaluations of one start; the effort-grid fits of the built cells took
# at most 373
MAX_EVALUATIONS = 2000

# relative edge of the fitted transition range, as in the transition model
RANGE_EDGE = 1e-9

QUANTITIES = ("delay", "transition")


class CompactError(FitError):
    pass


# ----------------------------------------------------------------------------
# Coefficients
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Coefficient:
    name: str
    unit: str
    meaning: str
    low: float
    high: float


INF = math.inf

DELAY_COEFFICIENTS = {
    "g":    Coefficient("g", "1", "logical effort of the step-input delay", 0.0, INF),
    "p":    Coefficient("p", "tau", "parasitic delay of the step-input delay", 0.0, INF),
    "p1":   Coefficient("p1", "tau", "parasitic term of the time constant seen during "
                        "the input ramp", 0.0, INF),
    "a":    Coefficient("a", "ns/ns", "share of the input ramp the output switches "
                        "before the input ends", -1.0, 1.0),
    "K":    Coefficient("K", "ns/ns", "delay added per unit of a fast input transition", 0.0, INF),
    "c":    Coefficient("c", "1", "scale of the time constant in the slow-ramp limit", 0.0, INF),
    "beta": Coefficient("beta", "1", "exponent of the slow-ramp limit, alpha / (1 + alpha)",
                        0.0, 1.0),
    "m":    Coefficient("m", "1", "sharpness of the join of fast and slow limits", 0.0, INF),
}

TRANSITION_COEFFICIENTS = {
    "g":    Coefficient("g", "1", "logical effort of the step-input transition", 0.0, INF),
    "p":    Coefficient("p", "tau", "parasitic term of the step-input transition", 0.0, INF),
    "p1":   Coefficient("p1", "tau", "parasitic term of the time constant seen during "
                        "the input ramp", 0.0, INF),
    "b":    Coefficient("b", "ns/ns", "scale of the input transition in the slow-ramp "
                        "transition", 0.0, INF),
    "beta": Coefficient("beta", "1", "exponent of the input transition in the slow-ramp "
                        "transition", 0.0, 1.0),
    "m":    Coefficient("m", "1", "sharpness of the smooth maximum", 0.0, INF),
    "c":    Coefficient("c", "ns/ns", "output transition added per unit of input transition",
                        0.0, INF),
}

CASCADE_COEFFICIENTS = {
    "s0":   Coefficient("s0", "ns", "input transition below which the output stage sees "
                        "a fixed internal edge", 0.0, INF),
    "k1":   Coefficient("k1", "ns/ns", "input stage's own delay per unit of input transition",
                        0.0, INF),
}


# ----------------------------------------------------------------------------
# Forms, all times in ps
# ----------------------------------------------------------------------------

def log_power_sum(log_x, log_y, m):
    """log of (x^m + y^m)^(1/m) from log x and log y, without overflow."""
    return np.logaddexp(m * log_x, m * log_y) / m


def single_delay(s, h, tau, k):
    t0 = tau * (k["g"] * h + k["p"])
    t1 = tau * (k["g"] * h + k["p1"])
    ramp = k["K"] * s
    with np.errstate(divide="ignore"):
        ratio = np.log(ramp) - np.log(k["c"] * t1)
    join = np.exp(-(1.0 - k["beta"]) / k["m"] * np.logaddexp(0.0, k["m"] * ratio))
    return (t0 + ramp) * join - k["a"] * s


def single_transition(s, h, tau, k):
    t0 = tau * (k["g"] * h + k["p"])
    t1 = tau * (k["g"] * h + k["p1"])
    with np.errstate(divide="ignore"):
        log_step = np.log(t0)
        log_ramp = k["beta"] * np.log(k["b"] * s) + (1.0 - k["beta"]) * np.log(t1)
    return np.exp(log_power_sum(log_step, log_ramp, k["m"])) + k["c"] * s


def cascade(single):
    def function(s, h, tau, k):
        internal = np.hypot(k["s0"] * NS_TO_PS, s)
        return single(internal, h, tau, k) + k["k1"] * s
    return function


@dataclass(frozen=True)
class Form:
    name: str
    quantity: str
    function: object
    coefficients: dict                            # name -> Coefficient, in order
    fixed: dict = field(default_factory=dict)     # name -> value held during the fit
    starts: tuple = ()                            # starting points of the free ones

    @property
    def free(self):
        return tuple(name for name in self.coefficients if name not in self.fixed)

    def with_fixed(self, **values):
        """The same form with other values for its fixed coefficients."""
        for name in values:
            if name not in self.fixed:
                raise CompactError(f"{self.name}: {name} is not a fixed coefficient")
        return replace(self, fixed={**self.fixed, **values})


BETA_DELAY = 0.57
M_TRANSITION = 8.0

# Starts are fixed so that every fit is reproducible. On both views of inv_1,
# nand2_1 and buf_1 the best fit from these matched the best of 120 random starts
# for delay and of 30 for transition.
DELAY_STARTS = (
    {"g": 1.0, "p": 1.5, "p1": 1.0, "a": 0.1, "K": 0.5, "c": 3.5, "beta": 0.6, "m": 2.0},
    {"g": 1.0, "p": 1.0, "p1": 0.5, "a": 0.0, "K": 0.4, "c": 3.5, "beta": 0.57, "m": 2.5},
    {"g": 1.0, "p": 2.0, "p1": 1.5, "a": 0.2, "K": 0.6, "c": 3.5, "beta": 0.75, "m": 3.0},
    {"g": 1.0, "p": 3.0, "p1": 10.0, "a": 0.2, "K": 0.6, "c": 0.5, "beta": 0.7, "m": 2.0},
)
TRANSITION_STARTS = (
    {"g": 2.0, "p": 1.0, "p1": 1.5, "b": 1.0, "beta": 0.5, "m": 4.0, "c": 0.05},
    {"g": 2.0, "p": 1.0, "p1": 3.0, "b": 0.5, "beta": 0.7, "m": 2.0, "c": 0.0},
    {"g": 2.0, "p": 1.0, "p1": 1.0, "b": 2.0, "beta": 0.3, "m": 8.0, "c": 0.1},
)
# The cascade starts from the single-stage limit and from the two kinds of fit found
# on the built cells: a direct path with a small s0, and a two-stage arc whose first
# stage sets a large p.
CASCADE_STARTS = (
    {"g": 1.0, "p": 1.5, "p1": 1.0, "a": 0.5, "K": 0.5, "c": 3.5, "beta": 0.65, "m": 2.0,
     "s0": 0.03, "k1": 0.4},
    {"g": 1.0, "p": 12.0, "p1": 1.0, "a": 0.4, "K": 0.1, "c": 10.0, "beta": 0.57, "m": 1.0,
     "s0": 0.3, "k1": 0.4},
    {"g": 1.0, "p": 12.0, "p1": 1.0, "a": 0.3, "K": 0.01, "c": 0.1, "beta": 0.57, "m": 2.0,
     "s0": 0.4, "k1": 0.5},
)
TRANSITION_CASCADE_STARTS = (
    {"g": 2.0, "p": 1.0, "p1": 1.5, "b": 0.5, "beta": 0.5, "m": 8.0, "c": 0.02,
     "s0": 0.03, "k1": 0.0},
    {"g": 2.0, "p": 1.0, "p1": 1.5, "b": 0.05, "beta": 0.4, "m": 6.0, "c": 0.0,
     "s0": 0.03, "k1": 0.0},
)


def cascade_starts(single_starts, stage_starts):
    """The single-stage starts with s0 = k1 = 0, then the cascade's own."""
    return tuple({**single, "s0": 0.0, "k1": 0.0} for single in single_starts) + stage_starts


FORMS = {
    "delay8": Form("delay8", "delay", single_delay, DELAY_COEFFICIENTS, {}, DELAY_STARTS),
    "delay7": Form("delay7", "delay", single_delay, DELAY_COEFFICIENTS,
                   {"beta": BETA_DELAY}, DELAY_STARTS),
    "delay10": Form("delay10", "delay", cascade(single_delay),
                    {**DELAY_COEFFICIENTS, **CASCADE_COEFFICIENTS}, {},
                    cascade_starts(DELAY_STARTS, CASCADE_STARTS)),
    "delay9": Form("delay9", "delay", cascade(single_delay),
                   {**DELAY_COEFFICIENTS, **CASCADE_COEFFICIENTS}, {"beta": BETA_DELAY},
                   cascade_starts(DELAY_STARTS, CASCADE_STARTS)),
    "transition7": Form("transition7", "transition", single_transition,
                        TRANSITION_COEFFICIENTS, {}, TRANSITION_STARTS),
    "transition6": Form("transition6", "transition", single_transition,
                        TRANSITION_COEFFICIENTS, {"m": M_TRANSITION}, TRANSITION_STARTS),
    "transition9": Form("transition9", "transition", cascade(single_transition),
                        {**TRANSITION_COEFFICIENTS, **CASCADE_COEFFICIENTS}, {},
                        cascade_starts(TRANSITION_STARTS, TRANSITION_CASCADE_STARTS)),
}


def form_named(name, **fixed):
    if name not in FORMS:
        raise CompactError(f"unknown form {name!r}; known: {', '.join(FORMS)}")
    form = FORMS[name]
    return form.with_fixed(**fixed) if fixed else form


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass
class CompactModel:
    spec: Form
    coefficients: dict        # every coefficient, fixed ones included
    tau: float                # seconds
    transitions: tuple        # fitted range, ns
    fit_worst: float          # worst error figure over the fitted points, NaN if not fitted
    arc: str = ""

    @property
    def form(self):
        return self.spec.name

    @property
    def count(self):
        return len(self.spec.free)

    def __call__(self, transition, h):
        """Value in seconds at transitions (ns) and electrical efforts h, broadcast."""
        transition, h = np.broadcast_arrays(np.asarray(transition, float), np.asarray(h, float))
        low, high = self.transitions
        if not (np.all(np.isfinite(transition)) and np.all(np.isfinite(h))):
            raise CompactError(f"{self.where()}transition or h is not a number")
        if (np.any(transition < low * (1 - RANGE_EDGE))
                or np.any(transition > high * (1 + RANGE_EDGE))):
            raise CompactError(f"{self.where()}transition outside the model's range "
                               f"{low} to {high} ns")
        if np.any(h < 0):
            raise CompactError(f"{self.where()}negative h")
        values = self.spec.function(transition * NS_TO_PS, h, self.tau / PS, self.coefficients)
        if not np.all(np.isfinite(values)):
            raise CompactError(f"{self.where()}{self.form} is not finite inside its range")
        return values * PS

    def where(self):
        return f"{self.arc}: " if self.arc else ""

    def describe(self):
        """One row for each coefficient: name, value, unit, meaning and whether fixed."""
        return [{"name": name, "value": self.coefficients[name], "unit": coefficient.unit,
                 "meaning": coefficient.meaning, "fixed": name in self.spec.fixed}
                for name, coefficient in self.spec.coefficients.items()]


def from_coefficients(form, coefficients, tau, transitions, arc=""):
    """Model of a form from stored coefficients, fixed ones taken from the form."""
    where = f"{arc}: " if arc else ""
    spec = form_named(form) if isinstance(form, str) else form
    missing = [name for name in spec.free if name not in coefficients]
    unknown = [name for name in coefficients if name not in spec.coefficients]
    if missing or unknown:
        raise CompactError(f"{where}{spec.name} coefficients: missing {missing}, "
                           f"unknown {unknown}")
    for name, value in coefficients.items():
        if name in spec.fixed and value != spec.fixed[name]:
            raise CompactError(f"{where}{spec.name} holds {name} at {spec.fixed[name]}, "
                               f"given {value}")
        bound = spec.coefficients[name]
        if not (math.isfinite(value) and bound.low <= value <= bound.high):
            raise CompactError(f"{where}{name} = {value} outside {bound.low} to {bound.high}")
    low, high = (float(s) for s in transitions)
    if not 0 < low <= high:
        raise CompactError(f"{where}transition range {low} to {high} ns")
    values = {**spec.fixed, **{name: float(coefficients[name]) for name in spec.free}}
    values = {name: values[name] for name in spec.coefficients}
    return CompactModel(spec, values, checked_tau(tau, where), (low, high), math.nan, arc)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def checked_tau(tau, where):
    try:
        tau = float(tau)
    except (TypeError, ValueError):
        raise CompactError(f"{where}tau is not a number: {tau!r}") from None
    if not (math.isfinite(tau) and tau > 0):
        raise CompactError(f"{where}tau must be a positive number, got {tau}")
    return tau


def checked_points(transitions, fanouts, values, count, where):
    arrays = []
    for label, points in (("transition", transitions), ("h", fanouts), ("value", values)):
        try:
            array = np.asarray(points, dtype=float)
        except (TypeError, ValueError):
            raise CompactError(f"{where}{label} points are not numbers") from None
        if array.ndim != 1:
            raise CompactError(f"{where}{label} points must be one list")
        arrays.append(array)
    transitions, fanouts, values = arrays
    if not transitions.size == fanouts.size == values.size:
        raise CompactError(f"{where}{transitions.size} transitions, {fanouts.size} fan-outs "
                           f"and {values.size} values")
    if values.size < count + 1:
        raise CompactError(f"{where}{values.size} points for {count} coefficients, "
                           f"at least {count + 1} needed")
    for label, array in (("transition", transitions), ("h", fanouts), ("value", values)):
        if not np.all(np.isfinite(array)):
            raise CompactError(f"{where}a {label} is not a number")
    if np.any(transitions <= 0):
        raise CompactError(f"{where}a transition is not positive")
    if np.any(fanouts < 0):
        raise CompactError(f"{where}a negative h")
    return transitions, fanouts, values


def interior(x, low, high):
    """x moved just inside its bounds, because a start on a bound is refused."""
    step = 1e-3 * np.maximum(1.0, np.abs(np.where(np.isfinite(low), low, 0.0)))
    x = np.where(x <= low, low + step, x)
    step = 1e-3 * np.maximum(1.0, np.abs(np.where(np.isfinite(high), high, 0.0)))
    return np.where(x >= high, high - step, x)


def best(candidates):
    """The candidate (cost, ...) of least cost; the first of equal ones."""
    if not candidates:
        raise CompactError("no candidate to choose from")
    chosen = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] < chosen[0]:
            chosen = candidate
    return chosen


def fit(quantity, transitions_ns, fanouts, values_s, tau, form, arc=""):
    """Compact model of one quantity of one arc-edge from its points.

    form is a Form or the name of one; tau is in seconds, values in seconds.
    """
    where = f"{arc}: " if arc else ""
    spec = form_named(form) if isinstance(form, str) else form
    if quantity not in QUANTITIES:
        raise CompactError(f"{where}unknown quantity {quantity!r}")
    if spec.quantity != quantity:
        raise CompactError(f"{where}form {spec.name} is for {spec.quantity}, not {quantity}")
    tau = checked_tau(tau, where)
    names = spec.free
    transitions, fanouts, values = checked_points(transitions_ns, fanouts, values_s,
                                                  len(names), where)

    # bound-weighted residual, in ps
    s_ps, tau_ps, values_ps = transitions * NS_TO_PS, tau / PS, values / PS
    scale = np.maximum(BOUND_RELATIVE * np.abs(values_ps), BOUND_FLOOR / PS)
    low = np.array([spec.coefficients[name].low for name in names])
    high = np.array([spec.coefficients[name].high for name in names])

    def residual(x):
        coefficients = {**spec.fixed, **dict(zip(names, x))}
        model = spec.function(s_ps, fanouts, tau_ps, coefficients)
        return (model - values_ps) / scale

    # every start, best converged one kept
    candidates = []
    for start in spec.starts:
        x0 = np.clip([start[name] for name in names], low, high)
        x0 = interior(x0, low, high)
        with np.errstate(over="ignore", invalid="ignore"):
            if not np.all(np.isfinite(residual(x0))):
                continue
            result = least_squares(residual, x0, bounds=(low, high), x_scale="jac",
                                   max_nfev=MAX_EVALUATIONS)
        if result.status > 0 and np.all(np.isfinite(result.fun)):
            candidates.append((float(result.cost), len(candidates), result))
    if not candidates:
        raise CompactError(f"{where}{spec.name} fit of {quantity} did not converge from "
                           f"any of its {len(spec.starts)} starts")
    _, _, result = best(candidates)
    coefficients = {**spec.fixed, **{name: float(x) for name, x in zip(names, result.x)}}
    coefficients = {name: coefficients[name] for name in spec.coefficients}
    return CompactModel(spec, coefficients, float(tau),
                        (float(transitions.min()), float(transitions.max())),
                        float(np.max(np.abs(result.fun))), arc)
