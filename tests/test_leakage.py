# ----------------------------------------------------------------------------
# test_leakage.py: leakage states, gmin gate and its planted fault
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from twigs import flow
from twigs.cells import get_cell
from twigs.decks import SETTLE_TOLERANCE, input_states
from twigs.kit import DEFAULT_KIT, KitError, load_kit
from twigs.flow import RunError
from twigs.measure import GMIN_AGREEMENT, MeasureError, gmin_disagreement, leakage_powers

from copies import cache_copy, project_copy, run_in

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
VDD = 1.8
EDGE = SETTLE_TOLERANCE * VDD
STATES = [{"levels": (0,), "label": "!A", "high": True},
          {"levels": (1,), "label": "A", "high": False}]


def steps(high_output=VDD, low_output=0.0, currents=(-1.2e-13, -1.5e-12)):
    return [{"current": currents[0], "output": high_output},
            {"current": currents[1], "output": low_output}]


# ----------------------------------------------------------------------------
# States and their logic levels
# ----------------------------------------------------------------------------

def test_states_carry_logic_levels(kit):
    states = input_states(get_cell(kit, "nand2_1"))
    assert [(state["label"], state["high"]) for state in states] == [
        ("!A&!B", True), ("!A&B", True), ("A&!B", True), ("A&B", False)]


def test_powers_of_each_state():
    powers = leakage_powers(steps(), STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")
    assert powers == [("!A", pytest.approx(1.2e-13 * VDD)), ("A", pytest.approx(1.5e-12 * VDD))]


@pytest.mark.parametrize("high_output, low_output, passes", [
    (VDD - 0.99 * EDGE, 0.0, True),
    (VDD - 1.01 * EDGE, 0.0, False),
    (VDD, 0.99 * EDGE, True),
    (VDD, 1.01 * EDGE, False),
    (VDD, -1.01 * EDGE, False),
    (VDD / 2, 0.0, False),
    (VDD, VDD / 2, False),
    (0.0, VDD, False),
])
def test_output_at_logic_level(high_output, low_output, passes):
    given = steps(high_output, low_output)
    if passes:
        leakage_powers(given, STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")
    else:
        with pytest.raises(MeasureError, match="not at its logic level"):
            leakage_powers(given, STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")


@pytest.mark.parametrize("current, passes", [(-1e-18, True), (0.0, False), (1e-18, False)])
def test_leakage_sign(current, passes):
    given = steps(currents=(-1.2e-13, current))
    if passes:
        leakage_powers(given, STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")
    else:
        with pytest.raises(MeasureError, match="is not positive"):
            leakage_powers(given, STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")


@pytest.mark.parametrize("name", ["current", "output"])
def test_missing_quantity(name):
    given = steps()
    given[1][name] = None
    with pytest.raises(MeasureError, match=f"{name} missing"):
        leakage_powers(given, STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")


def test_garbled_output():
    given = steps(low_output=float("nan"))
    with pytest.raises(MeasureError):
        leakage_powers(given, STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")


def test_operating_point_missing():
    with pytest.raises(MeasureError, match="1 operating points for 2 input states"):
        leakage_powers(steps()[:1], STATES, VDD, SETTLE_TOLERANCE, "leakage.sp")


# ----------------------------------------------------------------------------
# gmin gate
# ----------------------------------------------------------------------------

def pair(first, second):
    """Runs at gmin whose states lie first and second above the run at a tenth of it."""
    return ([("!A", 1e-13 * (1 + first)), ("A", 2e-12 * (1 + second))],
            [("!A", 1e-13), ("A", 2e-12)])


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("state", [0, 1])
def test_gmin_gate_edge(share, passes, state):
    offsets = [0.0, 0.0]
    offsets[state] = share * GMIN_AGREEMENT
    at_gmin, at_tenth = pair(*offsets)
    if passes:
        worst, _where = gmin_disagreement(at_gmin, at_tenth, "inv_1")
        assert worst == pytest.approx(share * GMIN_AGREEMENT)
    else:
        with pytest.raises(MeasureError, match=f"state {STATES[state]['label']}: "):
            gmin_disagreement(at_gmin, at_tenth, "inv_1")


def test_gmin_gate_below_reference():
    at_gmin, at_tenth = pair(0.0, -1.01 * GMIN_AGREEMENT)
    with pytest.raises(MeasureError, match="state A: "):
        gmin_disagreement(at_gmin, at_tenth, "inv_1")


@pytest.mark.parametrize("first, second", [(0.004, 0.007), (0.007, 0.004)])
def test_gmin_gate_worst_in_both_orders(first, second):
    worst, where = gmin_disagreement(*pair(first, second), "inv_1")
    assert worst == pytest.approx(max(first, second))
    assert where == ("!A" if first > second else "A")


@pytest.mark.parametrize("at_gmin, at_tenth", [
    ([], []),
    ([("!A", 1e-13)], [("A", 1e-13)]),
    ([("!A", 1e-13), ("A", 2e-12)], [("!A", 1e-13)]),
    ([("!A", 1e-13)], [("!A", 0.0)]),
])
def test_gmin_gate_garbled(at_gmin, at_tenth):
    with pytest.raises(MeasureError):
        gmin_disagreement(at_gmin, at_tenth, "inv_1")


# ----------------------------------------------------------------------------
# Kit entry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("view", ["drawn", "layout"])
@pytest.mark.parametrize("value", ["0", "-1e-16", "true", '"1e-16"'])
def test_gmin_not_positive(tmp_path, value, view):
    text = DEFAULT_KIT.read_text()
    line = re.search(rf"^{view} +=", text, re.M)
    assert line and text.count("[leakage.gmin]") == 1
    path = tmp_path / DEFAULT_KIT.name
    path.write_text(text[:line.end()] + f" {value}\n# was" + text[line.end():])
    with pytest.raises(KitError, match=f"leakage gmin .* of the {view} view must be positive"):
        load_kit(path)


def test_gmin_of_each_view(kit):
    assert kit.leakage_gmin == {"drawn": 1e-16, "layout": 1e-18}


def test_view_without_gmin(tmp_path):
    text = DEFAULT_KIT.read_text()
    path = tmp_path / DEFAULT_KIT.name
    path.write_text(re.sub(r"^layout +=.*\n", "", text, flags=re.M))
    with pytest.raises(RunError, match=r"\[leakage.gmin\] has no entry for the layout view"):
        flow.Job("tt", ["inv_1"], 1, 0, kit_path=path, build=tmp_path / "build",
                 view="layout")


# ----------------------------------------------------------------------------
# Planted fault: gmin of 1e-9 S
# ----------------------------------------------------------------------------

STAGE = """
from pathlib import Path
import twigs
from twigs import flow
assert Path(twigs.__file__).resolve().parent.parent == Path.cwd().resolve(), twigs.__file__
powers, checks = flow.Job("tt", ["inv_1"], 2, 20).leakage()
print("leakage gate met", powers)
"""


def test_leakage_gate_met_on_clean_copy(tmp_path):
    copy = project_copy(tmp_path)
    cache_copy(copy / "cache")
    done = run_in(copy, "-c", STAGE)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "leakage gate met" in done.stdout


def test_gmin_fault_fails_leakage_gate(tmp_path):
    copy = project_copy(tmp_path)
    patch = FAULTS / "leakage_gmin.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True, check=False)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert re.search(r"^drawn += 1e-9$", (copy / "kits" / "sky130A.toml").read_text(), re.M)

    done = run_in(copy, "-m", "twigs.cli", "run", "--cells", "inv_1", "--view", "drawn",
                  "--jobs", "2", "--max-runs", "20")
    assert done.returncode == 1, done.stdout + done.stderr
    assert "at one tenth of the gmin" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (copy / "build" / "lib").exists()
