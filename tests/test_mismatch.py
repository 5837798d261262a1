# ----------------------------------------------------------------------------
# test_mismatch.py: mismatch study runs and their checks
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from twigs import flow, mismatch
from twigs.measure import MeasureError
from twigs.mismatch import CI_CONDITION, Condition, MismatchError
from twigs.pool import Deck, PoolError

PS = 1e-12


# Its input capacitance runs once for the mismatch xdist group.
@pytest.fixture(scope="module")
def job(tmp_path_factory):
    build = tmp_path_factory.mktemp("mismatch")
    job = flow.Job("tt", ["inv_1"], 2, None, build=build / "build", cache=build / "cache")
    job.cin = float(np.mean(job.input_capacitance()[("inv_1", "A")]))
    return job


def monte_carlo_deck(job, seed=1, condition=CI_CONDITION):
    cell = job.cells[0]
    subset = job.build / "models" / "tt_mm.spice"
    from twigs import kit as kitmod
    from twigs.files import write_atomic
    write_atomic(subset, kitmod.model_subset(job.kit, job.corner.mismatch_section))
    return mismatch.render(job, cell, condition, subset, f"seed {seed}",
                           job.decks / "mismatch_test", seed=seed)


def run_text(job, text, path):
    return job.pool.run([Deck(path, text)], label="mismatch test")[0]


# ----------------------------------------------------------------------------
# Input transition of a condition
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("measured, passes", [(0.0104, True), (0.0096, True),
                                              (0.0106, False), (0.0094, False)])
def test_input_transition_against_its_label(measured, passes):
    if passes:
        assert mismatch.check_input(measured, 0.01, "deck") == measured
    else:
        with pytest.raises(MeasureError, match="from its label 0.01 ns, more than 5%"):
            mismatch.check_input(measured, 0.01, "deck")


@pytest.mark.parametrize("measured", [None, 0.0, -0.01, float("nan")])
def test_missing_input_transition_fails(measured):
    with pytest.raises(MeasureError, match="is not a positive time"):
        mismatch.check_input(measured, 0.01, "deck")


# ----------------------------------------------------------------------------
# Monte Carlo runs
# ----------------------------------------------------------------------------

@pytest.mark.xdist_group("mismatch")
def test_monte_carlo_run_prints_every_device(job):
    text, path, plan, devices = monte_carlo_deck(job)
    assert ".option seed=1" in text
    assert ".options reltol=1e-6 abstol=1e-14 vntol=1e-7 trtol=7 " in text
    assert len(devices) == 2 * (1 + CI_CONDITION.fanout)
    output = run_text(job, text, path)
    (sample,) = mismatch.samples_of(output, plan, devices, CI_CONDITION, path)
    assert sorted(sample["delvto"]) == sorted(devices)

    # every shift to the last bit of its double, so that a replay applies the very value
    printed = [line.split(" = ")[1] for line in output.splitlines()
               if line.startswith("delvto_d")]
    assert len(printed) == len(devices)
    assert all(len(value.split("e")[0].replace("-", "").replace(".", "")) >= 17
               for value in printed)
    assert all(value != 0.0 for value in sample["delvto"].values())
    assert sample["inputs"] == pytest.approx((0.01, 0.01), rel=1e-3)
    assert set(sample["edges"]) == {"fall", "rise"}

    # two seeds give two sets of shifts
    other_text, other_path, _plan, _devices = monte_carlo_deck(job, seed=2)
    (other,) = mismatch.samples_of(run_text(job, other_text, other_path), plan, devices,
                                   CI_CONDITION, other_path)
    assert other["delvto"] != sample["delvto"]


@pytest.mark.xdist_group("mismatch")
def test_missing_delvto_line_fails(job):
    text, path, plan, devices = monte_carlo_deck(job, seed=3)
    output = run_text(job, text, path)
    cut = "\n".join(line for line in output.splitlines()
                    if not line.startswith("delvto_d1_s0 "))
    with pytest.raises(MeasureError, match=f"sample 0 prints no delvto of {devices[1]}"):
        mismatch.samples_of(cut, plan, devices, CI_CONDITION, path)


@pytest.mark.xdist_group("mismatch")
def test_garbled_delvto_line_fails(job):
    text, path, plan, devices = monte_carlo_deck(job, seed=3)
    output = run_text(job, text, path).replace("delvto_d0_s0 = ", "delvto_d0_s0 = x")
    with pytest.raises(MeasureError, match="unparsed delvto"):
        mismatch.samples_of(output, plan, devices, CI_CONDITION, path)


@pytest.mark.xdist_group("mismatch")
def test_failed_measurement_fails(job):
    """An output threshold the output never crosses: ngspice reports the measure failed."""
    text, path, plan, devices = monte_carlo_deck(job, seed=4)
    broken = text.replace("TARG v(out) VAL=0.9 TD=", "TARG v(out) VAL=2.5 TD=", 1)
    assert broken != text
    with pytest.raises(PoolError, match=r"ngspice reported: meas tran m_d1 .* failed"):
        job.pool.run([Deck(path.with_name("broken.sp"), broken,
                           lambda output: mismatch.samples_of(output, plan, devices,
                                                              CI_CONDITION, path))],
                     label="mismatch test")


@pytest.mark.xdist_group("mismatch")
def test_condition_off_its_label_fails(job):
    """A deck whose ramp is 6 % longer than the label it is judged on."""
    text, path, plan, devices = monte_carlo_deck(job, seed=5, condition=Condition(4, 0.0106,
                                                                                  1.80))
    output = run_text(job, text, path)
    with pytest.raises(MeasureError, match=r"\+6.0% from its label 0.01 ns"):
        mismatch.samples_of(output, plan, devices, CI_CONDITION, path)
    text, path, plan, devices = monte_carlo_deck(job, seed=5, condition=Condition(4, 0.0104,
                                                                                  1.80))
    (sample,) = mismatch.samples_of(run_text(job, text, path), plan, devices, CI_CONDITION,
                                    path)
    assert sample["inputs"] == pytest.approx((0.0104, 0.0104), rel=1e-3)


# ----------------------------------------------------------------------------
# Replay and resampling
# ----------------------------------------------------------------------------

def delays(values):
    return [{"edges": {"fall": {"delay": fall * PS}, "rise": {"delay": rise * PS}}}
            for fall, rise in values]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_replay_worst_in_both_orders(order):
    monte_carlo = delays([(30.0, 70.0), (40.0, 80.0)])
    replay = delays([(30.0 * (1 + 2e-5), 70.0), (40.0, 80.0 * (1 + 5e-5))])
    pairs = [(monte_carlo[index], replay[index]) for index in order]
    worst, where = mismatch.replay_worst([first for first, _ in pairs],
                                         [second for _, second in pairs])
    assert worst == pytest.approx(5e-5, rel=1e-6)
    assert where == (order.index(1), "rise")


@pytest.mark.parametrize("relative, misses", [(0.99e-4, False), (1.01e-4, True)])
def test_replay_gate_at_its_limit(relative, misses):
    worst = mismatch.replay_worst(delays([(30.0, 70.0)]),
                                  delays([(30.0 * (1 + relative), 70.0)]))
    lines = mismatch.replay_gate({CI_CONDITION: worst})
    assert bool(lines) == misses
    if misses:
        assert "FO4 0.01 ns 1.80 V: replayed delay of sample 1 (fall output)" in lines[0]


def test_replay_of_another_length_fails():
    with pytest.raises(MismatchError, match="1 replayed samples for 2 Monte Carlo runs"):
        mismatch.replay_worst(delays([(30.0, 70.0), (31.0, 71.0)]), delays([(30.0, 70.0)]))


def test_resampled_shifts_follow_each_device():
    generator = np.random.default_rng(7)
    shifts = [{"a": float(value_a), "b": float(value_b)}
              for value_a, value_b in zip(generator.normal(0.01, 0.002, 4000),
                                          generator.normal(-0.02, 0.005, 4000))]
    drawn = mismatch.resampled_shifts(shifts)
    assert drawn == mismatch.resampled_shifts(shifts)
    values = np.array([[sample["a"], sample["b"]] for sample in drawn])
    assert values.mean(axis=0) == pytest.approx([0.01, -0.02], abs=3e-4)
    assert values.std(axis=0, ddof=1) == pytest.approx([0.002, 0.005], rel=0.05)


def test_resampling_needs_matching_devices():
    with pytest.raises(MismatchError, match="different devices"):
        mismatch.resampled_shifts([{"a": 0.01}, {"b": 0.02}])
    with pytest.raises(MismatchError, match="at least two"):
        mismatch.resampled_shifts([{"a": 0.01}])


@pytest.mark.xdist_group("mismatch")
def test_three_samples_replay_within_the_gate(job):
    results, replays = mismatch.study(job, [CI_CONDITION], samples=3)
    found = results[CI_CONDITION]
    assert [len(found[name]) for name in mismatch.SETS] == [3, 3, 3]
    worst, _where = replays[CI_CONDITION]
    assert worst <= mismatch.REPLAY_TOLERANCE
    assert mismatch.replay_gate(replays) == []
    # the resampled set is a set of its own
    assert [sample["edges"]["fall"]["delay"] for sample in found["resampled"]] != \
        [sample["edges"]["fall"]["delay"] for sample in found["Monte Carlo"]]


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def made_up_record(scope="ci", count=8):
    generator = np.random.default_rng(3)
    base = generator.normal(0.0, 1.0, count)
    sets = {}
    for offset, name in enumerate(mismatch.SETS):
        sets[name] = {edge: {"delay": list((30.0 + base + offset
                                            + generator.normal(0.0, 0.2, count)) * PS),
                             "v_ov": list(0.1 + 0.002 * (base + generator.normal(0.0, 0.2,
                                                                                  count))),
                             "t_ov": list((16.0 + 0.5 * (base + generator.normal(0.0, 0.2,
                                                                                 count))) * PS)}
                      for edge in mismatch.EDGES}
    return {"run": f"tt-{scope}000000000", "scope": scope, "samples": count, "seconds": 12.0,
            "resample_seed": 1,
            "conditions": [{"fanout": 4, "transition": 0.01, "vdd": 1.8, "replay_worst": 2e-5,
                            "replay_where": [3, "rise"], "inputs": [0.01, 0.01],
                            "sets": sets}]}


def test_page_names_its_runs_and_every_set(tmp_path):
    text = mismatch.page_text([made_up_record()], tmp_path)
    assert text.startswith("<!-- generated by twigs.mismatch (twigs mismatch) from runs "
                           "tt-ci000000000 -->")
    assert "## 1 The CI condition, run tt-ci000000000" in text
    assert "## 2 Every condition\n\nNo run of this scope is in the build." in text
    assert "| FO4 0.01 ns 1.80 V | 0.01 to 0.01 | 2e-05 (sample 4, rise output) |" in text
    for name in mismatch.SETS:
        assert f"| {name} | 8 |" in text
    assert "### 1.1 FO4 0.01 ns 1.80 V, fall output" in text
    assert "### 1.2 FO4 0.01 ns 1.80 V, rise output" in text
    assert "preserved" not in text
    assert "## 3 The paper's figures" in text
    assert sorted(path.name for path in tmp_path.glob("*.png")) == [
        "fo4_s0.01_v1.80_fall_ratio.png", "fo4_s0.01_v1.80_fall_scatter.png",
        "fo4_s0.01_v1.80_fall_t_p.png", "fo4_s0.01_v1.80_rise_ratio.png",
        "fo4_s0.01_v1.80_rise_scatter.png", "fo4_s0.01_v1.80_rise_t_p.png"]


def test_page_of_both_runs_puts_the_ci_condition_first(tmp_path):
    text = mismatch.page_text([made_up_record("all"), made_up_record("ci")], tmp_path)
    assert text.index("## 1 The CI condition, run tt-ci000000000") < \
        text.index("## 2 Every condition, run tt-all00000000")


def test_sample_without_overshoot_fails_the_page(tmp_path):
    from twigs.statistics import StatisticsError

    record = made_up_record()
    record["conditions"][0]["sets"]["replay"]["fall"]["t_ov"][2] = None
    with pytest.raises(StatisticsError):
        mismatch.page_text([record], tmp_path)
