# ----------------------------------------------------------------------------
# measure.py: measurements from ngspice output
# ----------------------------------------------------------------------------

import math
import re

# error bound of a delay or transition
BOUND_RELATIVE = 0.05
BOUND_FLOOR = 2e-12

# overshoot ratio is quoted only above this delay
RATIO_DELAY_FLOOR = 2e-12

LINE = re.compile(r"^(?P<name>[a-z]+)(?P<edge>[12]?)_(?P<step>\d+) = (?P<value>\S+)\s*$")
STEPS = re.compile(r"^steps = (\d+)\s*$")
FAILED = re.compile(r"(\bfailed\b|out of interval|no such vector|undefined|error)", re.IGNORECASE)


class MeasureError(Exception):
    pass


def error_figure(value, reference):
    """|x - r| / max(5 % of |r|, 2 ps); 1 or less meets the bound."""
    return abs(value - reference) / max(BOUND_RELATIVE * abs(reference), BOUND_FLOOR)


def relative_error(value, reference):
    """Signed relative error with the 2 ps floor in the denominator."""
    return (value - reference) / max(abs(reference), BOUND_FLOOR)


def overshoot_ratio(t_ov, t_p):
    """t_ov / t_p, or None where there is no overshoot or t_p is under the floor."""
    if t_ov is None or t_p < RATIO_DELAY_FLOOR:
        return None
    return t_ov / t_p


def first_error_line(text):
    for line in text.splitlines():
        if FAILED.search(line) and not line.startswith("Note:"):
            return line.strip()
    return None


def parse_steps(text, source):
    """Measurement lines of one run, as a list of dicts (one per step)."""
    bad = first_error_line(text)
    if bad:
        raise MeasureError(f"{source}: ngspice reported: {bad}")
    declared = None
    values = {}
    for line in text.splitlines():
        match = STEPS.match(line)
        if match:
            declared = int(match.group(1))
            continue
        match = LINE.match(line)
        if not match:
            continue
        step = int(match.group("step"))
        name = match.group("name") + match.group("edge")
        raw = match.group("value")
        if raw == "none":
            number = None
        else:
            try:
                number = float(raw)
            except ValueError:
                raise MeasureError(f"{source}: unparsed value in line '{line.strip()}'") from None
            if not math.isfinite(number):
                raise MeasureError(f"{source}: non-finite value in line '{line.strip()}'")
        values.setdefault(step, {})[name] = number
    if declared is None:
        raise MeasureError(f"{source}: output is truncated (no 'steps' line)")
    if sorted(values) != list(range(declared)):
        raise MeasureError(f"{source}: expected {declared} steps, found {len(values)}")
    return [values[step] for step in range(declared)]


def only_step(steps, source):
    """The one step of a single-step deck; any other count is a failed run."""
    if len(steps) != 1:
        raise MeasureError(f"{source}: expected one step, found {len(steps)}")
    return steps[0]


def at_level(value, level, vdd, tolerance):
    """True where a node voltage lies within tolerance of VDD from a level; NaN is not."""
    return abs(value - level) <= tolerance * vdd


def require(step, names, source):
    """The step itself, once every named quantity is there and is a number."""
    missing = [name for name in names if step.get(name) is None]
    if missing:
        raise MeasureError(f"{source}: {', '.join(missing)} missing or printed as none")
    return step


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# leakage at the kit's gmin against a run at one tenth of it, relative
GMIN_AGREEMENT = 0.01


def leakage_powers(steps, states, vdd, settle_tolerance, source):
    """Leakage power of every input state in W, as (label, power).

    Each state gives its label and whether the output is high; the output must sit
    at that level within settle_tolerance of VDD.
    """
    if len(steps) != len(states):
        raise MeasureError(f"{source}: {len(steps)} operating points for "
                           f"{len(states)} input states")
    powers = []
    for state, step in zip(states, steps):
        where = f"{source}: state {state['label']}"
        require(step, ("current", "output"), where)
        level = vdd if state["high"] else 0.0
        if not at_level(step["output"], level, vdd, settle_tolerance):
            raise MeasureError(f"{where}: output at {step['output']:.4g} V is not at its "
                               f"logic level {level:.4g} V")
        power = -step["current"] * vdd
        if not power > 0:
            raise MeasureError(f"{where}: leakage {power:.4g} W is not positive")
        powers.append((state["label"], power))
    return powers


def gmin_disagreement(at_gmin, at_tenth, source):
    """Worst relative difference of two leakage runs of one cell, and its state.

    The second run is at one tenth of the first run's gmin; a difference above
    GMIN_AGREEMENT in any state is an error.
    """
    labels = [label for label, _power in at_gmin]
    if not labels or labels != [label for label, _power in at_tenth]:
        raise MeasureError(f"{source}: the two leakage runs hold different states "
                           f"({labels} and {[label for label, _power in at_tenth]})")
    worst, where = -1.0, None
    for (label, power), (_label, reference) in zip(at_gmin, at_tenth):
        difference = abs(power - reference) / reference if reference > 0 else math.nan
        if not math.isfinite(difference):
            raise MeasureError(f"{source}: state {label}: leakage {power} W against "
                               f"{reference} W")
        if difference > worst:
            worst, where = difference, label
    if worst > GMIN_AGREEMENT:
        power, reference = dict(at_gmin)[where], dict(at_tenth)[where]
        raise MeasureError(f"{source}: state {where}: leakage {power * 1e12:.4g} pW against "
                           f"{reference * 1e12:.4g} pW at one tenth of the gmin, "
                           f"{worst:.2%} apart, more than {GMIN_AGREEMENT:.0%}")
    return worst, where


# ----------------------------------------------------------------------------
# Arc measurements
# ----------------------------------------------------------------------------

ARC_QUANTITIES = ("load", "delay1", "slew1", "extreme1", "settled1", "return1",
                  "delay2", "slew2", "extreme2", "settled2", "return2")
STEP_QUANTITIES = ("step", "points")    # printed by decks whose step follows their edges


def arc_edges(steps, plan, source):
    """Per step and output edge: delay, transition, V_ov, t_ov and ratio.

    plan gives the window of every step, from the input ramp start to the end of
    the run, and for edges 1 and 2 the output edge name, the rail the output
    starts from and the input ramp start.
    """
    records = []
    vdd = plan["vdd"]
    windows = plan["windows"]
    stop_at = plan.get("stop_at")
    if not steps or len(steps) > len(windows) \
            or (len(steps) < len(windows) and stop_at is None):
        raise MeasureError(f"{source}: {len(steps)} steps for {len(windows)} windows")
    for index, (step, window) in enumerate(zip(steps, windows)):
        needed = ARC_QUANTITIES + (STEP_QUANTITIES if plan.get("time_steps") else ())
        missing = [name for name in needed if name not in step]
        if missing:
            raise MeasureError(f"{source}: step {index} lacks {', '.join(missing)}")

        # A probe deck ends at the first step whose slower edge reaches stop_at.
        if stop_at is not None:
            slower = max(step["slew1"] or 0.0, step["slew2"] or 0.0) / plan["derate"]
            last = index == len(steps) - 1
            if slower >= stop_at and not last:
                raise MeasureError(f"{source}: step {index} reached {stop_at:.4g} s and the "
                                   "deck went on")
            if last and len(steps) < len(windows) and slower < stop_at:
                raise MeasureError(f"{source}: the deck ended at step {index}, short of "
                                   f"{stop_at:.4g} s")
        for edge in (1, 2):
            info = plan["edges"][edge]
            where = f"{source}: step {index} ({info['edge']} output)"
            absent = [name for name in ("delay", "slew", "settled", "extreme")
                      if step[f"{name}{edge}"] is None]
            if absent:
                raise MeasureError(f"{where}: {', '.join(absent)} printed as none")
            delay = step[f"delay{edge}"]
            slew = step[f"slew{edge}"] / plan["derate"]
            if slew <= 0:
                raise MeasureError(f"{where}: transition {slew:.4g} s is not positive")
            if abs(delay) > window:
                raise MeasureError(f"{where}: delay {delay:.4g} s is longer than the window")
            settled = step[f"settled{edge}"]
            end_rail = vdd - info["rail"]
            if not at_level(settled, end_rail, vdd, plan["settle_tolerance"]):
                raise MeasureError(f"{where}: output at {settled:.4g} V has not settled to "
                                   f"{end_rail:.4g} V by the end of the window")
            extreme = step[f"extreme{edge}"]
            v_ov = extreme - vdd if info["rail"] > 0 else -extreme
            back = step[f"return{edge}"]
            if v_ov > plan["overshoot_floor"]:
                if back is None:
                    raise MeasureError(f"{where}: overshoot without a return through the rail")
                t_ov = back - info["start"]
            else:
                v_ov, t_ov = 0.0, None
            records.append({
                "step": index, "load": step["load"], "edge": info["edge"],
                "delay": delay, "transition": slew, "v_ov": v_ov, "t_ov": t_ov,
                "ratio": overshoot_ratio(t_ov, delay), "time_step": step.get("step"),
                "points": step.get("points")})
    return records


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

CIN_QUANTITIES = ("charge1", "charge2", "settled1", "settled2")


def input_capacitance(step, vdd, settle_tolerance, source, sense):
    """Rise and fall capacitance of one pin in F, from the charge of each input edge.

    The input rises on edge 1 and falls on edge 2. The output must end them at the
    levels that the arc's sense gives (ground then VDD for negative_unate), within
    settle_tolerance of VDD.
    """
    require(step, CIN_QUANTITIES, source)
    if sense not in ("negative_unate", "positive_unate"):
        raise MeasureError(f"{source}: timing sense {sense!r} sets no output level")
    high_after_rise = sense == "positive_unate"

    # output at its rail
    for edge, level in ((1, vdd if high_after_rise else 0.0),
                        (2, 0.0 if high_after_rise else vdd)):
        settled = step[f"settled{edge}"]
        if not at_level(settled, level, vdd, settle_tolerance):
            raise MeasureError(f"{source}: output at {settled:.4g} V has not settled to "
                               f"{level:.4g} V by the end of edge {edge}")

    # charge drawn on each edge
    rise, fall = -step["charge1"] / vdd, step["charge2"] / vdd
    if not (rise > 0 and fall > 0):
        raise MeasureError(f"{source}: input charge has the wrong sign "
                           f"({rise:.4g}, {fall:.4g} F)")
    return rise, fall
