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


def require(step, names, source):
    """The step itself, once every named quantity is there and is a number."""
    missing = [name for name in names if step.get(name) is None]
    if missing:
        raise MeasureError(f"{source}: {', '.join(missing)} missing or printed as none")
    return step


# ----------------------------------------------------------------------------
# Arc measurements
# ----------------------------------------------------------------------------

ARC_QUANTITIES = ("load", "delay1", "slew1", "extreme1", "settled1", "return1",
                  "delay2", "slew2", "extreme2", "settled2", "return2")


def arc_edges(steps, plan, source):
    """Per step and output edge: delay, transition, V_ov, t_ov and ratio.

    plan gives, for edges 1 and 2, the output edge name, the rail the output
    starts from, the input ramp start and the window end.
    """
    records = []
    vdd = plan["vdd"]
    for index, step in enumerate(steps):
        missing = [name for name in ARC_QUANTITIES if name not in step]
        if missing:
            raise MeasureError(f"{source}: step {index} lacks {', '.join(missing)}")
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
            if abs(delay) > info["window"]:
                raise MeasureError(f"{where}: delay {delay:.4g} s is longer than the window")
            settled = step[f"settled{edge}"]
            end_rail = vdd - info["rail"]
            if abs(settled - end_rail) > plan["settle_tolerance"] * vdd:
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
                "ratio": overshoot_ratio(t_ov, delay)})
    return records
