# ----------------------------------------------------------------------------
# test_sta.py: OpenSTA timing of a mapped design
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from twigs.liberty import read_cells
from twigs.sta import (StaError, load_of_inverter, parse_annotation, parse_readback,
                       parse_report, time_design)

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "samples" / "tt" / "twigs_sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = ROOT / "tests" / "cases" / "sta_adder4_mapped.v"
REPORT = ROOT / "tests" / "cases" / "sta_adder4.txt"
TRANSITION = 0.04
STAGE = 2e-5                        # ns, stage delay and slew against the tables
PATH_SUM = 1e-4                     # ns, sum of the stages against the arrival


@pytest.fixture(scope="module")
def report():
    """OpenSTA output of paths.tcl on adder4, saved by
    time_design(LIBRARY, NETLIST, "adder4", 0.04, folder) as folder/sta_adder4_0.04.txt.
    The output holds no comment lines, so its origin is given here."""
    return REPORT.read_text()


@pytest.fixture(scope="module")
def conditioned():
    """The written library, which must give each split arc an sdf_cond beside its when."""
    text = LIBRARY.read_text()
    whens = re.findall(r'when : ("[^"]*");\s*sdf_cond : ("[^"]*");', text)
    assert whens and all(when == condition for when, condition in whens)
    assert len(whens) == text.count("sdf_cond") == len(re.findall(r"\bwhen : ", text)) - \
        len(re.findall(r"leakage_power \(\) \{\s*when : ", text))
    return LIBRARY


@pytest.fixture(scope="module")
def live(conditioned, tmp_path_factory):
    return time_design(conditioned, NETLIST, "adder4", TRANSITION,
                       tmp_path_factory.mktemp("sta"))


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_committed_report(report):
    paths = parse_report(report, REPORT)
    assert len(paths) == 10
    first = paths[0]
    assert (first.start, first.end, first.arrival) == ("a[0]", "sum[3]", 0.6456373)
    assert [point.edge for point in first.points[:3]] == ["fall", "fall", "rise"]
    assert (first.points[0].cell, first.points[-1].cell) == ("in", "out")
    assert first.points[2].cell == "sky130_fd_sc_hd__xor2_1"
    assert (first.points[2].cap, first.points[2].fanout) == (0.005336, 2)
    assert all(path.points[-1].arrival == path.arrival for path in paths)
    assert parse_annotation(report, REPORT) == 101


def cut_in_path(text):
    return text[:text.index("_23_/Y", text.index("Startpoint", 1))]


def garbled(text):
    return text.replace("0.0568322    0.2128220", "0.0568322    O.2l28220", 1)


def with_warning(text):
    return text.replace("Startpoint", "Warning: pin _18_/A not found\nStartpoint", 1)


def miscounted(text):
    return text.replace("section timing found 10", "section timing found 11")


def without_arrival(text):
    return re.sub(r"\n\s+\S+\s+data arrival time\n", "\n", text, count=1)


@pytest.mark.parametrize("damage, message", [
    (cut_in_path, "section timing .* has no end marker"),
    (garbled, r"sta_adder4.txt:\d+: unreadable row .*O\.2l28220"),
    (with_warning, "OpenSTA reported 'Warning: pin _18_/A not found'"),
    (miscounted, "holds 10 paths, but OpenSTA found 11"),
    (without_arrival, r"path from a\[0\] to sum\[3\] has no data arrival time"),
])
def test_damaged_report(report, damage, message):
    changed = damage(report)
    assert changed != report
    with pytest.raises(StaError, match=message):
        parse_report(changed, REPORT)


def test_unannotated_arcs(report):
    changed = re.sub(r"(cell arcs\s+56\s+)56(\s+)0\n", r"\g<1>55\g<2>1\n", report)
    changed = re.sub(r"(\n\s+101\s+)101(\s+)0\n", r"\g<1>100\g<2>1\n", changed)
    with pytest.raises(StaError, match="annotates 100 of 101 arcs and leaves 1 out"):
        parse_annotation(changed, REPORT)


def test_readback_of_the_committed_report(report):
    before = parse_report(report, REPORT)
    assert parse_readback(report, REPORT, before) is not None

    # the last stage of the first path read back 0.02 ps slower
    head, tail = report.split("begin section readback", 1)
    slower = tail.replace("0.1012100    0.6456400 ^ _30_/X", "0.1012300    0.6456600 ^ _30_/X", 1)
    slower = slower.replace("0.0000000    0.6456400 ^ sum[3] (out)",
                            "0.0000000    0.6456600 ^ sum[3] (out)", 1)
    slower = slower.replace("0.6456400   data arrival time", "0.6456600   data arrival time", 1)
    assert slower != tail
    with pytest.raises(StaError, match="at _30_/X of the path from a\\[0\\] to sum\\[3\\]"):
        parse_readback(head + "begin section readback" + slower, REPORT, before)

    # with an edge exchanged on the read-back, the path as OpenSTA timed it is gone
    swapped = tail.replace("0.6456400 ^ _30_/X", "0.6456400 v _30_/X", 1)
    swapped = swapped.replace("0.6456400 ^ sum[3] (out)", "0.6456400 v sum[3] (out)", 1)
    with pytest.raises(StaError, match="path from a\\[0\\] to sum\\[3\\] .* is gone"):
        parse_readback(head + "begin section readback" + swapped, REPORT, before)


# ----------------------------------------------------------------------------
# Live runs
# ----------------------------------------------------------------------------

def test_live_run(live, report):
    assert len(live.paths) == 10
    assert live.sdf.is_file() and "(IOPATH A X" in live.sdf.read_text()
    assert parse_annotation(live.report.read_text(), live.report) == 101
    assert live.paths == parse_report(report, REPORT)


def test_library_without_sdf_cond_fails_the_readback(tmp_path):
    # xor2_1's two A to X arcs then share one IOPATH, which holds the delay of the last
    stripped = tmp_path / LIBRARY.name
    stripped.write_text(re.sub(r"\n\s*sdf_cond : \"[^\"]*\";", "", LIBRARY.read_text()))
    assert "sdf_cond" not in stripped.read_text()
    with pytest.raises(StaError, match="after the SDF read-back the path .* is new"):
        time_design(stripped, NETLIST, "adder4", TRANSITION, tmp_path / "sta")


def test_unknown_cell(tmp_path):
    netlist = tmp_path / "unknown.v"
    netlist.write_text(NETLIST.read_text().replace("sky130_fd_sc_hd__nand2_1 _15_",
                                                   "sky130_fd_sc_hd__nand9_1 _15_"))
    with pytest.raises(StaError, match="sta exited with status 1 .*nand9_1 not found"):
        time_design(LIBRARY, netlist, "adder4", TRANSITION, tmp_path / "sta")


def test_missing_sta(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaError, match="sta: not found on the PATH"):
        time_design(LIBRARY, NETLIST, "adder4", TRANSITION, tmp_path / "sta")


def test_inverter_load():
    assert load_of_inverter(LIBRARY) == (0.00205638, 0.00205641)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def instances(text):
    """Cell, name and pin to net map of every instance of a Yosys netlist."""
    return [(cell, name, dict(re.findall(r"\.(\w+)\(([^()]*)\)", body)))
            for cell, name, body in
            re.findall(r"(sky130_fd_sc_hd__\w+) (\S+) \((.*?)\);", text, re.S)]


def ports(text, direction):
    names = set()
    for high, low, name in re.findall(rf"{direction} (?:\[(\d+):(\d+)\] )?(\w+);", text):
        if high:
            names |= {f"{name}[{bit}]" for bit in range(int(low), int(high) + 1)}
        else:
            names.add(name)
    return names


def input_edges(timing, edge):
    other = {"rise": "fall", "fall": "rise"}[edge]
    return {"positive_unate": (edge,), "negative_unate": (other,),
            "non_unate": (edge, other)}[timing.timing_sense]


def hand_slews(netlist, cells, load):
    """Load and slew of every net and edge, propagated from the input ports through
    every arc, the largest slew kept as OpenSTA keeps it."""
    text = netlist.read_text()
    placed = [(cells[cell], pins) for cell, _, pins in instances(text)]
    loads = {}
    for cell, pins in placed:
        for pin, net in pins.items():
            if cell.pins[pin].direction == "input":
                for edge in ("rise", "fall"):
                    capacitance = getattr(cell.pins[pin], f"{edge}_capacitance")
                    loads[net, edge] = loads.get((net, edge), 0.0) + capacitance
    for net in ports(text, "output"):
        for edge in ("rise", "fall"):
            loads[net, edge] = loads.get((net, edge), 0.0) + load[edge]

    slews = {(net, edge): TRANSITION
             for net in ports(text, "input") for edge in ("rise", "fall")}
    done = set()
    for _ in placed:
        for number, (cell, pins) in enumerate(placed):
            if number in done or any((pins[timing.related_pin], "rise") not in slews
                                     for timing in cell.timings):
                continue
            done.add(number)
            for timing in cell.timings:
                net = pins[timing.pin]
                for edge in ("rise", "fall"):
                    for before in input_edges(timing, edge):
                        table = timing.tables[f"{edge}_transition"]
                        slew = table.bilinear(slews[pins[timing.related_pin], before],
                                              loads[net, edge])
                        slews[net, edge] = max(slews.get((net, edge), 0.0), slew)
    assert len(done) == len(placed)
    return loads, slews


def stage_delay(cells, entry, output, flip=False):
    """Delay of one cell stage, the largest of the arcs that fit its edges."""
    instance, related = entry.pin.split("/")
    assert output.pin.startswith(f"{instance}/") and output.cell == entry.cell
    edge = {"rise": "fall", "fall": "rise"}[output.edge] if flip else output.edge
    groups = [timing for timing in cells[output.cell].timings
              if f"{instance}/{timing.pin}" == output.pin and timing.related_pin == related
              and entry.edge in input_edges(timing, output.edge)]
    assert groups, f"no arc of {output.cell} from {related} to {output.pin}"
    return max(timing.tables[f"cell_{edge}"].bilinear(entry.slew, output.cap)
               for timing in groups)


def test_hand_calculation(live, conditioned):
    text = NETLIST.read_text()
    cells = read_cells(conditioned, {cell for cell, _, _ in instances(text)})
    rise, fall = load_of_inverter(conditioned)
    loads, slews = hand_slews(NETLIST, cells, {"rise": rise, "fall": fall})
    nets = {f"{name}/{pin}": net
            for _, name, pins in instances(text) for pin, net in pins.items()}

    path = max(live.paths, key=lambda path: path.arrival)
    pairs = list(zip(path.points[1:-1:2], path.points[2:-1:2]))
    total = 0.0
    for entry, output in pairs:
        net = nets[output.pin], output.edge
        assert loads[net] == pytest.approx(output.cap, abs=1e-7), output.pin
        assert slews[net] == pytest.approx(output.slew, abs=STAGE), output.pin
        delay = stage_delay(cells, entry, output)
        assert delay == pytest.approx(output.delay, abs=STAGE), output.pin
        total += delay
    assert total == pytest.approx(path.arrival, abs=PATH_SUM)

    wrong = stage_delay(cells, *pairs[0], flip=True)
    assert abs(wrong - pairs[0][1].delay) > STAGE
