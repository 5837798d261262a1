# ----------------------------------------------------------------------------
# effort.py: logical effort fit and transition model
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .measure import BOUND_FLOOR, BOUND_RELATIVE

# g and p are held to this, in t_p / tau, at every held-out fan-out
HOLD_BOUND = 0.05


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Headline form: t_p / tau = g h + p + q / (h + 1)
# ----------------------------------------------------------------------------

def headline_basis(h):
    h = np.asarray(h, dtype=float)
    return np.column_stack([h, np.ones_like(h), 1.0 / (h + 1.0)])


@dataclass(frozen=True)
class Headline:
    g: float
    p: float
    q: float

    def predict(self, h):
        return headline_basis(h) @ np.array([self.g, self.p, self.q])


def fit_headline(h, delay, tau):
    """g, p and q of one arc and edge by least squares on t_p / tau."""
    h = np.asarray(h, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if h.size < 3 or h.size != delay.size:
        raise FitError(f"headline fit needs at least 3 points of h and t_p, got {h.size}")
    if not np.all(np.isfinite(delay)):
        raise FitError("headline fit given a delay that is not a number")
    if tau <= 0:
        raise FitError(f"tau must be positive, got {tau}")
    (g, p, q), *_ = np.linalg.lstsq(headline_basis(h), delay / tau, rcond=None)
    return Headline(float(g), float(p), float(q))


def measure_tau(h, delay_rise, delay_fall):
    """tau: mean of the rise and fall slopes of inverter delay against h, in seconds."""
    slopes = [fit_headline(h, delay, 1.0).g for delay in (delay_rise, delay_fall)]
    tau = float(np.mean(slopes))
    if tau <= 0:
        raise FitError(f"inverter slopes {slopes} give no positive tau")
    return tau


def hold(model, h, delay, tau):
    """Worst |prediction - measurement| in tau over the held-out fan-outs, and where."""
    delay = np.asarray(delay, dtype=float)
    if delay.size == 0 or not np.all(np.isfinite(delay)):
        raise FitError("hold given no held-out delay or one that is not a number")
    deviation = np.abs(model.predict(h) - delay / tau)
    worst = int(np.argmax(deviation))
    return float(deviation[worst]), float(np.asarray(h)[worst])


# ----------------------------------------------------------------------------
# Transition model
# ----------------------------------------------------------------------------

# At each effort-grid transition the quantity is a + b h + c sqrt(h + 1/2) + d / (h + 1)
# + e log(h + 1), from zero load up; the five coefficients follow a cubic spline in log s
# between grid transitions. The square root follows the bend of slow-input delay near
# zero load, where sqrt(h) alone bends too sharply. The logarithm was added with tables
# that reach h = 70: over that range the four other terms left inv_1's rising transition
# at the top 1.18 times the bound away from the run, and with it 0.47.

def transition_basis(h):
    h = np.asarray(h, dtype=float)
    return np.column_stack([np.ones_like(h), h, np.sqrt(h + 0.5), 1.0 / (h + 1.0),
                            np.log(h + 1.0)])


TERMS = transition_basis(np.array([1.0])).shape[1]


def weights(values):
    return 1.0 / np.maximum(BOUND_RELATIVE * np.abs(values), BOUND_FLOOR)


@dataclass
class TransitionModel:
    transitions: np.ndarray       # grid transitions, ns
    coefficients: np.ndarray      # one row of TERMS per grid transition, seconds

    @property
    def count(self):
        return int(self.coefficients.size)

    def __post_init__(self):
        self._spline = CubicSpline(np.log(self.transitions), self.coefficients, axis=0)

    def __call__(self, transition, h):
        """Value in seconds at transitions (ns) and electrical efforts h, broadcast."""
        transition, h = np.broadcast_arrays(np.asarray(transition, float), np.asarray(h, float))
        low, high = self.transitions[0], self.transitions[-1]
        if np.any(transition < low * (1 - 1e-9)) or np.any(transition > high * (1 + 1e-9)):
            raise FitError(f"transition outside the model's range {low} to {high} ns")
        rows = self._spline(np.log(transition.ravel()))
        basis = transition_basis(h.ravel())
        return np.sum(rows * basis, axis=1).reshape(transition.shape)


def fit_transition_model(transition, h, values, grid):
    """Model of one quantity from its effort-grid points (transitions in ns)."""
    transition = np.asarray(transition, float)
    h = np.asarray(h, float)
    values = np.asarray(values, float)
    rows = []
    for point in grid:
        chosen = np.isclose(transition, point, rtol=1e-9)
        if chosen.sum() < TERMS:
            raise FitError(f"transition {point} ns has {chosen.sum()} points, "
                           f"the model needs {TERMS}")
        weight = weights(values[chosen])
        basis = transition_basis(h[chosen]) * weight[:, None]
        coefficients, *_ = np.linalg.lstsq(basis, values[chosen] * weight, rcond=None)
        rows.append(coefficients)
    return TransitionModel(np.asarray(grid, float), np.array(rows))
