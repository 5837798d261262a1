# ----------------------------------------------------------------------------
# test_results.py: the main job's results against second simulations
# ----------------------------------------------------------------------------

import csv
import json
import os
import subprocess

import numpy as np
import pytest

from twigs import cells, decks, kit as kitmod, liberty
from twigs.flow import build_root
from twigs.measure import arc_edges, error_figure, parse_steps

BUILD = build_root()
REPORT = BUILD / "report" / "tt"
PS = 1e12


@pytest.fixture(scope="module")
def subset(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "tt.spice"
    path.write_text(kitmod.model_subset(kit, "tt"))
    return path


@pytest.fixture(scope="module")
def summary():
    path = REPORT / "summary.json"
    assert path.is_file(), f"{path} is missing: run the main job (make run) first"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def printed():
    path = REPORT / "points.csv"
    assert path.is_file(), f"{path} is missing: run the main job (make run) first"
    return list(csv.DictReader(path.open()))


def ngspice(folder, text):
    """Run one deck in its own folder, one thread; the output text."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, check=False, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


# ----------------------------------------------------------------------------
# g, p and tau of inv_1 against a fit of two printed delays
# ----------------------------------------------------------------------------

def printed_delay(printed, edge, h):
    rows = [row for row in printed if row["group"] == "sweep" and row["cell"] == "inv_1"
            and row["edge"] == edge and float(row["input_ns"]) == 0.01
            and float(row["h"]) == h]
    assert len(rows) == 1, f"expected one printed inv_1 {edge} delay at h={h}"
    return float(rows[0]["delay_ps"])


def test_inverter_effort_against_two_printed_delays(summary, printed):
    # line through h = 8 and h = 12 at s_ref; q / (h + 1) moves it by under 0.01
    slopes, intercepts = {}, {}
    for edge in ("rise", "fall"):
        low, high = printed_delay(printed, edge, 8.0), printed_delay(printed, edge, 12.0)
        slopes[edge] = (high - low) / 4.0
        intercepts[edge] = low - 8.0 * slopes[edge]
    tau = (slopes["rise"] + slopes["fall"]) / 2
    assert summary["tau"] * PS == pytest.approx(tau, rel=0.02)
    for edge in ("rise", "fall"):
        fit = next(row for row in summary["fits"]
                   if row["cell"] == "inv_1" and row["edge"] == edge)
        assert fit["g"] == pytest.approx(slopes[edge] / tau, rel=0.02)
        line_intercept = fit["p"] + fit["q"] / 9.0
        assert line_intercept == pytest.approx(intercepts[edge] / tau, abs=0.1)


def test_split_arc_effort_against_two_printed_delays(summary, printed):
    """xor2_1 A when B, falling: g and p against a line through two printed delays."""
    rows = {float(row["h"]): float(row["delay_ps"]) for row in printed
            if row["group"] == "sweep" and row["cell"] == "xor2_1" and row["arc"] == "A_B"
            and row["edge"] == "fall" and float(row["input_ns"]) == 0.01 and row["h"]}
    assert 8.0 in rows and 12.0 in rows, "expected printed xor2_1 A_B fall delays at h = 8, 12"
    tau = summary["tau"] * PS
    slope = (rows[12.0] - rows[8.0]) / 4.0
    intercept = rows[8.0] - 8.0 * slope
    fit = next(row for row in summary["fits"]
               if (row["cell"], row["arc"], row["edge"]) == ("xor2_1", "A_B", "fall"))
    assert fit["g"] == pytest.approx(slope / tau, rel=0.02)
    assert fit["p"] + fit["q"] / 9.0 == pytest.approx(intercept / tau, abs=0.1)

    # the other edge and the other side state are not what this fit holds
    rise = next(row for row in summary["fits"]
                if (row["cell"], row["arc"], row["edge"]) == ("xor2_1", "A_B", "rise"))
    other = next(row for row in summary["fits"]
                 if (row["cell"], row["arc"], row["edge"]) == ("xor2_1", "A_!B", "fall"))
    assert abs(rise["g"] - slope / tau) > 0.1 and abs(other["p"] - fit["p"]) > 0.1


# ----------------------------------------------------------------------------
# Overshoot against the waveform of the same run
# ----------------------------------------------------------------------------

def test_overshoot_against_waveform(kit, corner, header, subset, tmp_path):
    cell = cells.get_cell(kit, "inv_1")
    load = 4 * 2.06e-15
    deck = decks.render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.04, [load], subset,
                            tmp_path)
    wave = tmp_path / "wave.txt"
    text = deck.text.replace("\nmeas tran m_d1",
                             f"\nwrdata {wave} v(out1) v(out2)\nmeas tran m_d1", 1)
    assert text != deck.text
    output = ngspice(tmp_path, text)
    records = {r["edge"]: r for r in arc_edges(parse_steps(output, deck.path), deck.plan,
                                               deck.path)}
    time, falling, rising = np.loadtxt(wave, usecols=(0, 1, 3), unpack=True)
    vdd = corner.vdd
    edges = deck.plan["edges"]

    # falling output: above VDD, back down through VDD
    start, volts = edges[1]["start"], falling
    inside = time >= start
    assert records["fall"]["v_ov"] == pytest.approx(volts[inside].max() - vdd, rel=1e-3)
    above = np.nonzero(inside & (volts > vdd))[0]
    last = above[-1] if np.all(np.diff(above) == 1) else above[np.argmax(np.diff(above) > 1)]
    t_back = np.interp(vdd, [volts[last + 1], volts[last]], [time[last + 1], time[last]])
    assert records["fall"]["t_ov"] == pytest.approx(t_back - start, abs=0.2e-12)

    # rising output: below ground, back up through ground
    start, volts = edges[2]["start"], rising
    inside = time >= start
    assert records["rise"]["v_ov"] == pytest.approx(-volts[inside].min(), rel=1e-3)
    below = np.nonzero(inside & (volts < 0))[0]
    last = below[-1] if np.all(np.diff(below) == 1) else below[np.argmax(np.diff(below) > 1)]
    t_back = np.interp(0.0, [volts[last], volts[last + 1]], [time[last], time[last + 1]])
    assert records["rise"]["t_ov"] == pytest.approx(t_back - start, abs=0.2e-12)


# ----------------------------------------------------------------------------
# Input capacitance against a current-driven charge
# ----------------------------------------------------------------------------

CHARGE_CURRENT = 20e-6
CHARGE_START = 1e-9


def test_input_capacitance_against_current_drive(kit, corner, header, subset, summary,
                                                 tmp_path):
    # the pin starts at 0 V, held only by a 1 Tohm resistor, and is then charged by a
    # constant current with the same four copies on the output; the time to reach VDD
    # gives the charge over the swing
    cell = cells.get_cell(kit, "inv_1")
    text, _path = decks.render_cin(kit, corner, header, cell, cell.arcs[0], kit.s_ref, subset,
                                   tmp_path)
    lines = []
    for line in text.splitlines():
        if line.startswith("vin "):
            line = (f"iin 0 in PWL(0 0 {CHARGE_START} 0 {CHARGE_START + 1e-12} {CHARGE_CURRENT})"
                    "\nrhold in 0 1e12")
        elif line.startswith(("meas", "echo")):
            continue
        elif line.startswith("tran "):
            line = (f"tran 0.1p {2 * CHARGE_START}\nmeas tran m_full WHEN v(in)="
                    f"{corner.vdd} RISE=1\necho \"full = $&m_full\"")
        lines.append(line)
    output = ngspice(tmp_path, "\n".join(lines) + "\n")
    full = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("full =")]
    assert len(full) == 1, output[-2000:]
    second = CHARGE_CURRENT * (full[0] - CHARGE_START) / corner.vdd
    rise, _fall = summary["capacitance"]["inv_1 A"]
    print(f"C_in rise {rise * 1e15:.4f} fF, current drive {second * 1e15:.4f} fF")
    assert rise == pytest.approx(second, rel=0.10, abs=0)


# ----------------------------------------------------------------------------
# Light loads, down to an unloaded output
# ----------------------------------------------------------------------------

def test_tables_start_at_zero_load(kit):
    library = next((BUILD / "lib" / "tt").glob("*.lib"))
    names = [cells.get_cell(kit, name).kit_name for name in cells.BUILT]
    read = liberty.read_cells(library, names)
    assert sorted(read) == sorted(names)
    for cell in read.values():
        for timing in cell.timings:
            for table in timing.tables.values():
                assert table.index_2[0] == 0.0, f"{cell.name} table starts at {table.index_2[0]}"


# ----------------------------------------------------------------------------
# Leakage against the off devices' drain currents
# ----------------------------------------------------------------------------

HAND_STATE = "A&B"


def test_leakage_against_off_device_currents(kit, corner, subset, summary, tmp_path):
    # nand2_1 with A and B high: both pull-ups are off and in parallel, so their
    # drain currents, read through 0 V sources at the same operating point, must
    # add up to the supply current that the written leakage was taken from
    cell = cells.get_cell(kit, "nand2_1")
    text, _path, states = decks.render_leakage(kit, corner, cell, subset, tmp_path,
                                               kit.leakage_gmin["drawn"])
    state = next(index for index, state in enumerate(states) if state["label"] == HAND_STATE)
    levels = dict(zip(cell.inputs, states[state]["levels"]))
    off = [device for device in cells.drawn_subckt(cell).devices
           if (device.model == kit.pfet and levels.get(device.gate) == 1)
           or (device.model == kit.nfet and levels.get(device.gate) == 0)]
    assert [device.gate for device in off] == ["A", "B"]
    assert {device.model for device in off} == {kit.pfet}

    # 0 V source at each off drain, current positive out of the drain
    lines, senses = [], []
    for line in text.splitlines():
        words = line.split()
        device = next((device for device in off if words[:1] == [device.name]), None)
        if device is not None:
            sense = f"vsense{len(senses)}"
            node = f"drain{len(senses)}"
            lines.append(f"{sense} {node} {device.drain} 0")
            line = " ".join([words[0], node] + words[2:])
            senses.append(sense)
        lines.append(line)
        if line.startswith('echo "output_'):
            step = line.split("_")[1].split()[0]
            lines.append(f'echo "sense_{step} = $&m_s"')
        if line == "let m_y = v(out)":
            lines.append("let m_s = " + " + ".join(f"i(v.xdut.{sense})" for sense in senses))
    assert len(senses) == 2
    steps = parse_steps(ngspice(tmp_path, "\n".join(lines) + "\n"), "leakage hand check")
    supply = -steps[state]["current"]
    drains = steps[state]["sense"]
    written = dict(summary["leakage"]["nand2_1"])[HAND_STATE]
    print(f"nand2_1 {HAND_STATE}: supply {supply * 1e12:.4f} pA, off drains "
          f"{drains * 1e12:.4f} pA, written {written * 1e12:.4f} pW")
    assert drains == pytest.approx(supply, rel=0.01)
    assert written == pytest.approx(corner.vdd * drains, rel=0.01)


# ----------------------------------------------------------------------------
# The kit's ladder: one row by hand and a second simulation
# ----------------------------------------------------------------------------

LADDER = REPORT / "compare" / "sky130_fd_sc_hd__tt_025C_1v80_ladder.json"


@pytest.fixture(scope="module")
def kit_ladder():
    assert LADDER.is_file(), f"{LADDER} is missing: run twigs compare (make compare) first"
    return json.loads(LADDER.read_text())


def ladder_row(record, arc, edge):
    rows = [row for row in record["rows"] if (row["arc"], row["edge"]) == (arc, edge)]
    assert len(rows) == 1, f"expected one ladder row of {arc} {edge}"
    return rows[0]


def test_ladder_row_by_hand(kit_ladder):
    """inv_1 A falling against the layout view: k from the printed slopes, dC at FO4 from
    the printed library and rerun delays, and rule 5 from the largest dC."""
    row = ladder_row(kit_ladder, "sky130_fd_sc_hd__inv_1 A", "fall")
    view = row["view"]
    found = row["by_view"][view]
    part = found["decomposition"]
    assert found["slope_ratio"] == pytest.approx(found["slope_library"] / found["slope_own"],
                                                 rel=1e-9)
    slope = found["slope_library"] * 1e3                      # ps/fF to s/F
    point = next(point for point in part["points"] if point[0] == 4)
    h, load, library, rerun, delta = point
    assert delta == pytest.approx((library - rerun) / slope, rel=1e-9)
    assert part["delta_c"][0] <= delta <= part["delta_c"][1]
    largest = max(abs(point[4]) for point in part["points"]) * slope
    fires = largest / kit_ladder["taus"][view] > 0.05
    assert fires == (5 in row["rules"])


def test_ladder_second_simulation(kit, corner, header, subset, kit_ladder, tmp_path):
    """The drawn inv_1 with its NMOS threshold moved by the falling edge's shift and the
    falling dC at FO4 added as a capacitor, simulated at s_ref and FO4, must meet the
    kit's table at that load within 5 % or 2 ps."""
    row = ladder_row(kit_ladder, "sky130_fd_sc_hd__inv_1 A", "fall")
    part = row["by_view"]["drawn"]["decomposition"]
    assert part and not part["note"], "no decomposition against the drawn view"
    h, load, _library, _rerun, delta = next(p for p in part["points"] if p[0] == 4)
    cell = cells.get_cell(kit, "inv_1")
    deck = decks.render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.01, [load + delta],
                            subset, tmp_path, shifts={"nfet": part["shift"]})
    output = ngspice(tmp_path, deck.text)
    records = arc_edges(parse_steps(output, deck.path), deck.plan, deck.path)
    simulated = next(record["delay"] for record in records if record["edge"] == "fall")

    library = liberty.read_cells(corner.liberty, [cell.kit_name])[cell.kit_name]
    from twigs import compare
    timing, _reason = compare.find_timing(library, cell.arcs[0])
    table = timing.tables["cell_fall"]
    expected = compare.read_load(table, 0, load / header.capacitance_unit) * header.time_unit
    assert error_figure(simulated, expected) <= 1.0, (simulated, expected)

    # and without the capacitor the same run misses, so the dC is what closes the gap
    plain = decks.render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.01, [load], subset,
                             tmp_path / "plain", shifts={"nfet": part["shift"]})
    (tmp_path / "plain").mkdir(exist_ok=True)
    records = arc_edges(parse_steps(ngspice(tmp_path / "plain", plain.text), plain.path),
                        plain.plan, plain.path)
    without = next(record["delay"] for record in records if record["edge"] == "fall")
    assert error_figure(without, expected) > 1.0, (without, expected)
