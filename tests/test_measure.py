# ----------------------------------------------------------------------------
# test_measure.py: error figures, ngspice output and arc measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from twigs.decks import OVERSHOOT_FLOOR, SETTLE_TOLERANCE
from twigs.measure import (MeasureError, arc_edges, error_figure, input_capacitance,
                           only_step, overshoot_ratio, parse_steps, relative_error, require)

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "ngspice_ok.txt"
PS = 1e-12
VDD = 1.8
WINDOW = 7.853333e-10
LIGHT_WINDOW = 3.713333e-10

# plan of the deck that printed the sample: inv_1 at 0.01 ns, tt, loads 2.3 and 9.2 fF
PLAN = {
    "vdd": VDD, "slew_span": 0.6, "derate": 1.0,
    "settle_tolerance": SETTLE_TOLERANCE, "overshoot_floor": OVERSHOOT_FLOOR,
    "windows": [LIGHT_WINDOW, WINDOW], "stop_at": None, "time_steps": True,
    "edges": {
        1: {"edge": "fall", "rail": VDD, "start": 2e-11},
        2: {"edge": "rise", "rail": 0.0, "start": 2e-11}},
}
ONE_STEP = dict(PLAN, windows=[WINDOW])

# step 0 of the sample, overshoot on both edges
STEP = {
    "load": 2.3e-15, "step": 1.66667e-12, "points": 390.0,
    "delay1": 1.66645e-11, "slew1": 1.20876e-11, "extreme1": 2.0131,
    "settled1": 4.45265e-09, "return1": 3.57293e-11,
    "delay2": 3.19966e-11, "slew2": 3.01956e-11, "extreme2": -0.184612,
    "settled2": 1.8, "return2": 3.96653e-11,
}


def near(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0)


def sample():
    return SAMPLE.read_text()


def edges(**changes):
    return arc_edges([dict(STEP, **changes)], ONE_STEP, "arc.sp")


# ----------------------------------------------------------------------------
# Error figure and relative error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference, offset, figure", [
    (0.3, 1.9, 0.95), (0.3, -1.9, 0.95), (0.3, 2.1, 1.05),
    (-8.5, 1.9, 0.95), (-8.5, -2.1, 1.05),
    (16.5, 1.9, 0.95), (16.5, 2.1, 1.05),
    (100.0, 4.9, 0.98), (100.0, 5.1, 1.02), (100.0, -5.1, 1.02),
])
def test_error_figure(reference, offset, figure):
    assert error_figure((reference + offset) * PS, reference * PS) == pytest.approx(figure)


def test_error_figure_bound_edges():
    assert error_figure(2.29 * PS, 0.3 * PS) <= 1.0
    assert error_figure(2.31 * PS, 0.3 * PS) > 1.0
    assert error_figure(104.99 * PS, 100 * PS) <= 1.0
    assert error_figure(105.01 * PS, 100 * PS) > 1.0


@pytest.mark.parametrize("value, reference, error", [
    (2.2, 0.3, 0.95), (-1.6, 0.3, -0.95),
    (-8.0, -8.5, 0.5 / 8.5), (-9.0, -8.5, -0.5 / 8.5),
    (17.5, 16.5, 1.0 / 16.5),
    (105.0, 100.0, 0.05), (95.0, 100.0, -0.05),
    (1.0, 0.0, 0.5),
])
def test_relative_error(value, reference, error):
    assert relative_error(value * PS, reference * PS) == pytest.approx(error)


# ----------------------------------------------------------------------------
# Overshoot ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("t_p", [-8.5, 0.3, 1.999])
def test_ratio_absent_below_floor(t_p):
    assert overshoot_ratio(15 * PS, t_p * PS) is None


@pytest.mark.parametrize("t_p, ratio", [(16.5, 15 / 16.5), (2.0, 7.5)])
def test_ratio_at_and_above_floor(t_p, ratio):
    assert overshoot_ratio(15 * PS, t_p * PS) == pytest.approx(ratio)


def test_ratio_absent_without_overshoot():
    assert overshoot_ratio(None, 16.5 * PS) is None


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_parse_sample():
    steps = parse_steps(sample(), "arc.sp")
    assert len(steps) == 2
    assert steps[0] == near(STEP)
    assert steps[1]["load"] == near(9.2e-15)
    assert steps[1]["delay2"] == near(8.40541e-11)


def test_parse_truncated():
    text = sample().replace("steps = 2\n", "")
    with pytest.raises(MeasureError, match="arc.sp: output is truncated"):
        parse_steps(text, "arc.sp")


def test_parse_step_missing():
    text = "\n".join(line for line in sample().splitlines() if "_1 = " not in line)
    with pytest.raises(MeasureError, match="expected 2 steps, found 1"):
        parse_steps(text, "arc.sp")


@pytest.mark.parametrize("value", ["1.2e-1x", "nan", "inf"])
def test_parse_garbled_value(value):
    text = sample().replace("delay1_0 = 1.66645E-11", f"delay1_0 = {value}")
    assert text != sample()
    with pytest.raises(MeasureError, match="arc.sp: .*delay1_0"):
        parse_steps(text, "arc.sp")


def test_parse_failed_measurement():
    # ngspice prints the failed meas line and an empty value
    failed = (" meas tran m_d1 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 td=2e-11 "
              "fall=1 failed!\n\ndelay1_0 = \n")
    text = sample().replace("delay1_0 = 1.66645E-11\n", failed)
    assert text != sample()
    with pytest.raises(MeasureError, match="arc.sp: ngspice reported: .*m_d1.*failed"):
        parse_steps(text, "arc.sp")


# ----------------------------------------------------------------------------
# Arc measurements
# ----------------------------------------------------------------------------

def test_arc_edges_of_sample():
    records = arc_edges(parse_steps(sample(), "arc.sp"), PLAN, "arc.sp")
    assert [(record["step"], record["edge"]) for record in records] == [
        (0, "fall"), (0, "rise"), (1, "fall"), (1, "rise")]
    first = records[0]
    assert first["delay"] == near(1.66645e-11)
    assert first["v_ov"] == pytest.approx(2.0131 - VDD)
    assert first["t_ov"] == near(3.57293e-11 - 2e-11)
    assert first["ratio"] == pytest.approx((3.57293e-11 - 2e-11) / 1.66645e-11)
    assert records[1]["v_ov"] == pytest.approx(0.184612)


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_output_transition_is_threshold_time_over_derate(derate):
    records = arc_edges([STEP], dict(ONE_STEP, derate=derate), "arc.sp")
    assert records[0]["transition"] == near(1.20876e-11 / derate)
    assert records[1]["transition"] == near(3.01956e-11 / derate)


@pytest.mark.parametrize("name", ["delay1", "slew2", "settled1", "return2", "load"])
def test_missing_quantity(name):
    step = dict(STEP)
    del step[name]
    with pytest.raises(MeasureError, match=f"arc.sp: step 0 lacks {name}"):
        arc_edges([step], ONE_STEP, "arc.sp")


def test_transition_printed_none():
    with pytest.raises(MeasureError, match="arc.sp"):
        edges(slew1=None)


def test_delay_printed_none():
    with pytest.raises(MeasureError, match="delay printed as none"):
        edges(delay2=None)


@pytest.mark.parametrize("slew", [-1e-12, 0.0])
def test_transition_not_positive(slew):
    with pytest.raises(MeasureError, match="is not positive"):
        edges(slew1=slew)


def test_negative_delay_is_valid():
    record = edges(delay1=-8.5 * PS)[0]
    assert record["delay"] == near(-8.5 * PS)
    assert record["t_ov"] is not None
    assert record["ratio"] is None


@pytest.mark.parametrize("delay", [WINDOW * (1 + 1e-6), -WINDOW * (1 + 1e-6)])
def test_delay_longer_than_window(delay):
    with pytest.raises(MeasureError, match="longer than the window"):
        edges(delay1=delay)


def test_delay_just_inside_window():
    assert edges(delay1=WINDOW * (1 - 1e-6))[0]["delay"] == near(WINDOW, rel=1e-5)


def test_each_step_has_its_own_window():
    delay = LIGHT_WINDOW * (1 + 1e-6)
    steps = [dict(STEP), dict(STEP, delay1=delay)]
    assert arc_edges(steps, PLAN, "arc.sp")[2]["delay"] == near(delay)
    with pytest.raises(MeasureError, match="step 0 .* longer than the window"):
        arc_edges([dict(STEP, delay1=delay), dict(STEP)], PLAN, "arc.sp")


@pytest.mark.parametrize("windows", [[WINDOW], [LIGHT_WINDOW, WINDOW, WINDOW], []])
def test_windows_and_steps_differ(windows):
    steps = parse_steps(sample(), "arc.sp")
    with pytest.raises(MeasureError, match=f"arc.sp: 2 steps for {len(windows)} windows"):
        arc_edges(steps, dict(PLAN, windows=windows), "arc.sp")


@pytest.mark.parametrize("changes", [{"settled1": 0.019}, {"settled2": VDD - 0.019}])
def test_output_not_settled(changes):
    with pytest.raises(MeasureError, match="has not settled"):
        edges(**changes)


def test_output_just_settled():
    assert len(edges(settled1=0.017, settled2=VDD - 0.017)) == 2


@pytest.mark.parametrize("changes, index", [
    ({"extreme1": VDD, "return1": None}, 0),
    ({"extreme2": 0.0, "return2": None}, 1),
    ({"extreme1": VDD + 0.5e-6, "return1": None}, 0),
])
def test_no_overshoot(changes, index):
    record = edges(**changes)[index]
    assert record["v_ov"] == 0.0
    assert record["t_ov"] is None
    assert record["ratio"] is None


def test_overshoot_just_past_floor():
    record = edges(extreme1=VDD + 2e-6)[0]
    assert record["v_ov"] == pytest.approx(2e-6)
    assert record["t_ov"] == near(3.57293e-11 - 2e-11)


@pytest.mark.parametrize("changes", [{"return1": None}, {"return2": None}])
def test_overshoot_without_return(changes):
    with pytest.raises(MeasureError, match="overshoot without a return"):
        edges(**changes)


# ----------------------------------------------------------------------------
# Required quantities of capacitance and leakage runs
# ----------------------------------------------------------------------------

def test_require_passes_complete_step():
    step = {"charge1": -3.7e-15, "charge2": 3.7e-15}
    assert require(step, ("charge1", "charge2"), "cin.sp") is step


@pytest.mark.parametrize("step", [{"charge1": -3.7e-15}, {"charge1": -3.7e-15, "charge2": None}])
def test_require_fails_missing_or_none(step):
    with pytest.raises(MeasureError, match="cin.sp: charge2"):
        require(step, ("charge1", "charge2"), "cin.sp")


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

CIN_DECK = Path("build/decks/tt/input_capacitance/inv_1/cin_A_s0.0100_6119d38455.sp")
CIN_STEP = {"charge1": -4.14e-15, "charge2": 4.05e-15, "settled1": 0.002, "settled2": 1.799}


def capacitance(sense="negative_unate", **changes):
    return input_capacitance(dict(CIN_STEP, **changes), VDD, SETTLE_TOLERANCE, CIN_DECK, sense)


def test_capacitance_of_both_edges():
    assert capacitance() == (near(2.3e-15), near(2.25e-15))


@pytest.mark.parametrize("changes", [
    {"settled1": 0.017}, {"settled1": -0.017},
    {"settled2": VDD - 0.017}, {"settled2": VDD + 0.017},
])
def test_capacitance_output_just_settled(changes):
    assert capacitance(**changes) == (near(2.3e-15), near(2.25e-15))


@pytest.mark.parametrize("changes, edge", [
    ({"settled1": 0.019}, 1), ({"settled1": -0.019}, 1),
    ({"settled2": VDD - 0.019}, 2), ({"settled2": VDD + 0.019}, 2),
])
def test_capacitance_output_not_settled(changes, edge):
    with pytest.raises(MeasureError, match=rf"^{CIN_DECK}: .* has not settled .* edge {edge}$"):
        capacitance(**changes)


@pytest.mark.parametrize("changes", [
    {"charge1": 4.14e-15}, {"charge2": -4.05e-15},
    {"charge1": 0.0}, {"charge2": 0.0},
    {"charge1": 1e-24}, {"charge2": -1e-24},
])
def test_capacitance_charge_of_wrong_sign(changes):
    with pytest.raises(MeasureError, match=rf"^{CIN_DECK}: input charge has the wrong sign"):
        capacitance(**changes)


def test_capacitance_charge_just_past_zero():
    rise, fall = capacitance(charge1=-1e-24, charge2=1e-24)
    assert rise > 0 and fall > 0


@pytest.mark.parametrize("name", ["charge1", "charge2", "settled1", "settled2"])
def test_capacitance_quantity_missing_or_none(name):
    step = dict(CIN_STEP)
    del step[name]
    with pytest.raises(MeasureError, match=rf"^{CIN_DECK}: {name} missing"):
        input_capacitance(step, VDD, SETTLE_TOLERANCE, CIN_DECK, "negative_unate")
    with pytest.raises(MeasureError, match=rf"^{CIN_DECK}: {name} missing"):
        capacitance(**{name: None})


@pytest.mark.parametrize("name", ["charge1", "charge2", "settled1", "settled2"])
def test_capacitance_quantity_garbled(name):
    with pytest.raises(MeasureError, match=rf"^{CIN_DECK}: "):
        capacitance(**{name: float("nan")})


def test_capacitance_of_a_buffer():
    """A positive-unate pin ends its rising edge at VDD and its falling edge at ground."""
    levels = {"settled1": 1.799, "settled2": 0.002}
    assert capacitance("positive_unate", **levels) == (near(2.3e-15), near(2.25e-15))
    with pytest.raises(MeasureError, match="has not settled to 1.8 V by the end of edge 1"):
        capacitance("positive_unate")
    with pytest.raises(MeasureError, match="has not settled to 0 V by the end of edge 1"):
        capacitance("negative_unate", **levels)


@pytest.mark.parametrize("sense", ["non_unate", "", None])
def test_capacitance_needs_a_sense(sense):
    with pytest.raises(MeasureError, match="sets no output level"):
        capacitance(sense)


@pytest.mark.parametrize("count", [0, 2])
def test_single_step_deck_needs_one_step(count):
    with pytest.raises(MeasureError, match=f"cin_A.sp: expected one step, found {count}"):
        only_step([{"q": 1.0}] * count, "cin_A.sp")
    assert only_step([{"q": 1.0}], "cin_A.sp") == {"q": 1.0}


# ----------------------------------------------------------------------------
# Time step and probe stop
# ----------------------------------------------------------------------------

def test_records_carry_the_step_and_its_points():
    records = arc_edges(parse_steps(sample(), "arc.sp"), PLAN, "arc.sp")
    assert [record["time_step"] for record in records[:2]] == [near(1.66667e-12)] * 2
    assert [record["points"] for record in records] == [390, 390, 605, 605]


@pytest.mark.parametrize("name", ["step", "points"])
def test_step_or_points_missing(name):
    step = dict(STEP)
    del step[name]
    with pytest.raises(MeasureError, match=f"step 0 lacks {name}"):
        arc_edges([step], ONE_STEP, "arc.sp")
    records = arc_edges([step], dict(ONE_STEP, time_steps=False), "arc.sp")
    assert records[0]["time_step" if name == "step" else "points"] is None


PROBE = dict(PLAN, stop_at=2.5e-11)


@pytest.mark.parametrize("slews", [(2.5e-11, 1e-11), (1e-11, 2.5e-11)])
def test_probe_may_end_where_the_slower_edge_reaches_the_stop(slews):
    """A probe deck ends at its first step past the stop, whichever edge is the slower."""
    last = dict(STEP, slew1=slews[0], slew2=slews[1])
    records = arc_edges([last], PROBE, "arc.sp")
    assert len(records) == 2


def test_probe_ending_short_of_the_stop_fails():
    last = dict(STEP, slew1=2.5e-11 * (1 - 1e-6), slew2=1e-11)
    with pytest.raises(MeasureError, match="ended at step 0, short of"):
        arc_edges([last], PROBE, "arc.sp")


def test_probe_going_on_past_the_stop_fails():
    steps = [dict(STEP, slew2=2.5e-11), dict(STEP)]
    with pytest.raises(MeasureError, match="step 0 reached .* and the deck went on"):
        arc_edges(steps, PROBE, "arc.sp")


def test_probe_running_every_step_needs_no_crossing():
    steps = [dict(STEP, slew1=1e-11, slew2=1e-11), dict(STEP, slew1=1e-11, slew2=1e-11)]
    assert len(arc_edges(steps, PROBE, "arc.sp")) == 4


def test_plain_deck_cannot_end_early():
    with pytest.raises(MeasureError, match="1 steps for 2 windows"):
        arc_edges([dict(STEP, slew2=1e-9)], PLAN, "arc.sp")


def test_no_steps_fail():
    with pytest.raises(MeasureError, match="0 steps for 2 windows"):
        arc_edges([], PROBE, "arc.sp")
