# ----------------------------------------------------------------------------
# test_paths.py: netlist reading, vector search and the path gate
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from twigs import cells as cellmod
from twigs import paths
from twigs.paths import Compared, PathError, Sensitised
from twigs.sta import Point, TimedPath

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "paths_hand.v"
INV, NAND = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def library_cells(kit):
    return {cell.kit_name: cell for cell in (cellmod.get_cell(kit, name)
                                             for name in cellmod.BUILT)}


@pytest.fixture(scope="module")
def hand(library_cells):
    netlist = paths.read_verilog(HAND, library_cells)
    return netlist, paths.evaluate(netlist)


def timed(*rows, arrival=0.2):
    """A TimedPath from (pin, cell, edge) rows, arrivals rising by 0.05 ns a stage."""
    points = tuple(Point(pin, cell, edge, 0.05 * (index // 2), 0.04, 0.0, None, None)
                   for index, (pin, cell, edge) in enumerate(rows))
    return TimedPath(rows[0][0], rows[-1][0], points, arrival)


FALSE_PATH = timed(("a", "in", "rise"), ("_1_/A", NAND, "rise"), ("_1_/Y", NAND, "fall"),
                   ("_3_/A", NAND, "fall"), ("_3_/Y", NAND, "rise"), ("y", "out", "rise"))
TRUE_PATH = timed(("a", "in", "rise"), ("_1_/A", NAND, "rise"), ("_1_/Y", NAND, "fall"),
                  ("_4_/A", NAND, "fall"), ("_4_/Y", NAND, "rise"), ("z", "out", "rise"))
SIDE_PATH = timed(("b", "in", "rise"), ("_2_/A", INV, "rise"), ("_2_/Y", INV, "fall"),
                  ("_3_/B", NAND, "fall"), ("_3_/Y", NAND, "rise"), ("y", "out", "rise"))


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------

def test_hand_netlist(hand):
    netlist, values = hand
    assert [label for label, _net in netlist.inputs] == ["a", "b", "c"]
    assert [label for label, _net in netlist.outputs] == ["y", "z"]
    assert [instance.name for instance in netlist.instances][:2] == ["_1_", "_2_"]

    # y = nand(nand(a, b), !b) and z = nand(nand(a, b), c), row bit i is input i
    for row in range(8):
        a, b, c = (row >> 0) & 1, (row >> 1) & 1, (row >> 2) & 1
        n1 = 1 - (a & b)
        assert values[row, netlist.nets["y"]] == 1 - (n1 & (1 - b))
        assert values[row, netlist.nets["z"]] == 1 - (n1 & c)


def test_assign_joins_nets(tmp_path, library_cells):
    text = HAND.read_text().replace("    .A(n1),\n    .B(c),", "    .A(n3),\n    .B(c),")
    text = text.replace("  wire n2;", "  wire n2;\n  wire n3;\n  assign n3 = n1;")
    netlist = paths.read_verilog(write(tmp_path, text), library_cells)
    assert netlist.nets["n3"] == netlist.nets["n1"]
    assert netlist.net_of("_4_/A") == netlist.net_of("_1_/Y")


def write(tmp_path, text):
    path = tmp_path / "netlist.v"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, named", [
    (("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__nokit_1 _2_"), "not a written cell"),
    (("    .B(c),\n", ""), "connects A, Y; expected A, B, Y"),
    (("    .A(b),\n    .Y(n2)", "    .A(b),\n    .Y(n1)"), "two drivers"),
    (("    .A(b),\n    .Y(n2)", "    .A(y),\n    .Y(n2)"), "combinational loop"),
    (("  wire n2;\n", "  wire n2;\n  wire n4;\n"), None),
    (("    .A(a),\n", "    .A(n4),\n"), "n4 is not declared"),
    (("  wire c;\n", "  wire c;\n  always @(a) y = a;\n"), "statement not read"),
    (("endmodule", ""), "exactly one module"),
    (("  wire n1;", "  wire n1"), "statement not read"),
])
def test_bad_netlist_fails(tmp_path, library_cells, change, named):
    text = HAND.read_text().replace(*change)
    assert text != HAND.read_text()
    if named is None:
        paths.read_verilog(write(tmp_path, text), library_cells)
        return
    with pytest.raises(PathError, match=named):
        paths.read_verilog(write(tmp_path, text), library_cells)


def test_undriven_net_fails(tmp_path, library_cells):
    text = HAND.read_text().replace("  wire n2;", "  wire n2;\n  wire n5;")
    text = text.replace("    .A(n1),\n    .B(c),", "    .A(n5),\n    .B(c),")
    with pytest.raises(PathError, match="undriven nets n5"):
        paths.read_verilog(write(tmp_path, text), library_cells)


def test_missing_netlist_fails(tmp_path, library_cells):
    with pytest.raises(PathError, match="cannot read the mapped netlist"):
        paths.read_verilog(tmp_path / "absent.v", library_cells)


def test_too_many_inputs_fail(tmp_path, library_cells):
    ports = ", ".join(f"i{index}" for index in range(13))
    body = "".join(f"  input i{index};\n" for index in range(13))
    text = (f"module wide(y, {ports});\n  output y;\n{body}"
            "  sky130_fd_sc_hd__inv_1 _1_ (.A(i0), .Y(y));\nendmodule\n")
    with pytest.raises(PathError, match="13 input bits; the vector search takes at most 12"):
        paths.read_verilog(write(tmp_path, text), library_cells)


# ----------------------------------------------------------------------------
# Vector search
# ----------------------------------------------------------------------------

def labels(netlist, found):
    edge = found.path.points[0].edge
    return [paths.vector_label(netlist, row, found.start, edge) for row in found.vectors]


def test_false_path_has_no_vector(hand):
    netlist, values = hand
    found = paths.sensitise(netlist, values, FALSE_PATH)
    assert found.vectors == () and found.side_switching == 0


def test_true_path_vectors(hand):
    netlist, values = hand
    found = paths.sensitise(netlist, values, TRUE_PATH)
    assert labels(netlist, found) == ["r11"]
    assert found.side_switching == 0


def test_side_switching_is_counted_apart(hand):
    netlist, values = hand
    found = paths.sensitise(netlist, values, SIDE_PATH)
    assert labels(netlist, found) == ["0r0", "0r1"]
    assert found.side_switching == 2


def test_wrong_sense_has_no_vector(hand):
    netlist, values = hand
    points = list(TRUE_PATH.points)
    points[-2:] = [Point(point.pin, point.cell, "fall", point.arrival, point.slew, 0.0, None,
                         None) for point in points[-2:]]
    swapped = TimedPath(TRUE_PATH.start, TRUE_PATH.end, tuple(points), TRUE_PATH.arrival)
    assert paths.sensitise(netlist, values, swapped).vectors == ()


def test_falling_start(hand):
    netlist, values = hand
    flipped = {"rise": "fall", "fall": "rise"}
    points = tuple(Point(point.pin, point.cell, flipped[point.edge], point.arrival,
                         point.slew, 0.0, None, None) for point in TRUE_PATH.points)
    falling = TimedPath(TRUE_PATH.start, TRUE_PATH.end, points, TRUE_PATH.arrival)
    assert labels(netlist, paths.sensitise(netlist, values, falling)) == ["f11"]


@pytest.mark.parametrize("index, pin, named", [
    (0, "c", None),
    (0, "y", "not an input port"),
    (-1, "a", "not an output port"),
    (3, "_3_/A", "not the input and output of one cell"),
    (1, "_1_/B", "not on the net of a"),
])
def test_path_shape_is_checked(hand, index, pin, named):
    netlist, values = hand
    points = list(TRUE_PATH.points)
    point = points[index]
    points[index] = Point(pin, point.cell, point.edge, point.arrival, point.slew, 0.0, None,
                          None)
    broken = TimedPath(points[0].pin, points[-1].pin, tuple(points), TRUE_PATH.arrival)
    if named is None:
        with pytest.raises(PathError):
            paths.sensitise(netlist, values, broken)
        return
    with pytest.raises(PathError, match=named):
        paths.sensitise(netlist, values, broken)


# ----------------------------------------------------------------------------
# Worst path and gate
# ----------------------------------------------------------------------------

def compared(error, design="hand", cell=NAND, rank=1, vectors=(3,), slowest=100e-12):
    """A compared path whose OpenSTA delay lies error from ngspice's slowest vector."""
    stage = paths.Stage(paths.Instance("_1_", _Cell(cell), {}, 0), "A", 2)
    path = TimedPath("a", "z", (), slowest * (1 + error) * 1e9)
    item = Compared(design, 0.04, rank, Sensitised(path, 0, (0, 0, 0), (stage,), vectors, 0))
    for index, row in enumerate(vectors):
        item.delays[row] = slowest * (1 - 0.01 * index)
    return item


class _Cell:
    def __init__(self, kit_name):
        self.kit_name = kit_name
        self.name = kit_name.split("__")[-1]


@pytest.mark.parametrize("errors, worst", [((0.02, -0.05), 1), ((-0.05, 0.02), 0),
                                           ((0.03, 0.01), 0), ((0.01, 0.03), 1)])
def test_worst_path_in_both_orders(errors, worst):
    items = [compared(error, rank=index + 1) for index, error in enumerate(errors)]
    assert paths.worst_path(items) is items[worst]


def test_worst_path_leaves_false_paths_out():
    items = [compared(0.5, vectors=()), compared(0.01)]
    assert paths.worst_path(items) is items[1]
    assert paths.worst_path([compared(0.5, vectors=())]) is None


def test_slowest_vector_and_spread():
    item = compared(0.0, vectors=(5, 1, 7))
    item.delays = {5: 110e-12, 1: 100e-12, 7: 120e-12}
    assert item.slowest_row == 7 and item.slowest == 120e-12
    assert item.spread == pytest.approx(0.2)
    item.delays = {5: 120e-12, 1: 100e-12, 7: 110e-12}
    assert item.slowest_row == 5


@pytest.mark.parametrize("error, passes", [(0.0999, True), (0.1001, False),
                                           (-0.0999, True), (-0.1001, False)])
def test_gate_limit(error, passes):
    problems = paths.gate([compared(error)], [NAND])
    assert (problems == []) == passes
    if not passes:
        assert "limit 10 %" in problems[0]


def test_design_with_only_false_paths_fails():
    problems = paths.gate([compared(0.0, vectors=()), compared(0.0, vectors=(),rank=2),
                           compared(0.0, design="other")], [NAND])
    assert problems == ["hand at 0.04 ns: all 2 paths are false; expected at least one "
                        "sensitised path"]


def test_cell_on_no_compared_path_fails():
    problems = paths.gate([compared(0.0), compared(0.0, cell=INV, vectors=())], [NAND, INV])
    assert problems == ["no compared path runs through inv_1"]
    assert paths.gate([compared(0.0), compared(0.0, cell=INV)], [NAND, INV]) == []


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

PLAN = {"nets": (4, 7), "finals": (1, 0), "vdd": 1.8, "derate": 1.0, "stop": 1e-9}


def steps(**changes):
    found = [{"time": 53e-12, "first": 33e-12, "second": 73e-12, "charge": -14e-15,
              "settled": 1.8},
             {"time": 169e-12, "first": 150e-12, "second": 190e-12, "charge": 3.6e-15,
              "settled": 0.001}]
    for key, value in changes.items():
        name, index = key.rsplit("_", 1)
        found[int(index)][name] = value
    return found


def test_read_run():
    records = paths.read_run(steps(), PLAN, "deck.sp")
    assert records[4]["arrival"] == 0.0
    assert records[7]["arrival"] == pytest.approx(116e-12)
    assert records[7]["slew"] == pytest.approx(40e-12)
    assert records[4]["load"] == pytest.approx(14e-15 / 1.8)
    assert records[7]["load"] == pytest.approx(2e-15)


@pytest.mark.parametrize("change, named", [
    ({"time_1": None}, "net 1 lacks time"),
    ({"charge_0": None}, "net 0 lacks charge"),
    ({"settled_1": 0.019}, "has not settled"),
    ({"settled_0": 1.781}, "has not settled"),
    ({"second_1": 150e-12}, "transition .* is not positive"),
])
def test_bad_run_fails(change, named):
    with pytest.raises(PathError, match=named):
        paths.read_run(steps(**change), PLAN, "deck.sp")


def test_settled_just_inside():
    paths.read_run(steps(settled_1=0.0179, settled_0=1.7821), PLAN, "deck.sp")


def test_missing_net_fails():
    with pytest.raises(PathError, match="1 nets measured; expected 2"):
        paths.read_run(steps()[:1], PLAN, "deck.sp")


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def stage_row(pin, cell, arrival, sta_arrival):
    return {"pin": pin, "cell": cell, "edge": "rise", "sta_arrival": sta_arrival,
            "arrival": arrival, "sta_slew": 40e-12, "slew": 41e-12, "sta_load": 2e-15,
            "load": 2.1e-15}


def test_page(hand):
    netlist, values = hand
    true = Compared("hand", 0.04, 1, paths.sensitise(netlist, values, TRUE_PATH))
    true.delays = {true.sensitised.vectors[0]: 100e-12}
    true.stages = [stage_row("a", "in", 0.0, 0.0), stage_row("_1_/Y", NAND, 50e-12, 60e-12),
                   stage_row("_4_/Y", NAND, 100e-12, 200e-12)]
    false = Compared("hand", 0.04, 2, paths.sensitise(netlist, values, FALSE_PATH))
    library = paths.mapping.Library(Path("probe.lib"), (NAND, INV), "probe", "tt-probe", "")
    text = paths.page_text("tt-paths", library, [true, false], {"hand": netlist})

    assert "Paths: run tt-paths" in text and "Inputs in vector order: a b c." in text
    assert "| 1 | a | z | rffffrr | 1 | 0 | 200.00 | 100.00 | +100.00 | 0.00 | r11 |" \
        .replace("rffffrr", paths.edges_text(TRUE_PATH)) in text
    assert f"| 2 | a | y | {paths.edges_text(FALSE_PATH)} | 0 | 0 | 200.00 | false | | | |" in text
    assert "1 paths were compared and 1 were false." in text
    assert "| hand | 0.04 | 1 | 1 | +100.00 | 1 |" in text
    assert "1 paths miss the limit of 10 %:" in text
    assert "largest stage error at _4_/Y (nand2_1), stage 140.00 ps against 50.00 ps" in text


# ----------------------------------------------------------------------------
# Whole study on the hand netlist
# ----------------------------------------------------------------------------

SAMPLE = ROOT / "samples" / "tt" / "twigs_sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def studied(tmp_path_factory):
    """twigs paths on the hand netlist over the sample library: the gate's error and the
    records it wrote."""
    build = tmp_path_factory.mktemp("paths") / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copyfile(SAMPLE, build / "lib" / "tt" / SAMPLE.name)
    folder = build / "map" / "tt" / "drawn" / "hand"
    folder.mkdir(parents=True)
    shutil.copyfile(HAND, folder / "mapped.v")
    shutil.copyfile(SAMPLE, folder / "cells.lib")
    with pytest.raises(PathError) as caught:
        paths.run("tt", ["hand"], jobs=2, build=build)
    record = json.loads((build / "report" / "tt" / "paths.json").read_text())
    page = (build / "report" / "tt" / "paths.md").read_text()
    return str(caught.value), record, page


def test_study_of_the_hand_netlist(studied):
    message, record, page = studied

    # the sample library holds cells that the hand netlist does not use
    assert "no compared path runs through nor3_1, a21oi_1, xor2_1, mux2i_1, buf_1" \
        in message
    found = {}
    for path in record["paths"]:
        found.setdefault((path["start"], path["end"], path["transition"]), []).append(path)
    for transition in paths.RAMPS:
        assert all(path["vectors"] == 0 for path in found[("a", "y", transition)])
        for path in found[("a", "z", transition)] + found.get(("b", "z", transition), []):
            assert path["vectors"] == 1 and path["ngspice_ps"] > 0
            assert path["error"] == pytest.approx(path["sta_ps"] / path["ngspice_ps"] - 1)
    assert "| a | y |" in page and "| false | | | |" in page


@pytest.mark.xfail(strict=True, reason="listed miss (plan:6:paths): at 0.32 ns OpenSTA "
                   "lies +17 % from ngspice on a to z, its first stage loaded by two nand2_1 "
                   "pins whose Liberty capacitance holds the switching state of the pin")
def test_hand_paths_within_the_limit(studied):
    _message, record, _page = studied
    errors = [path["error"] for path in record["paths"] if path["error"] is not None]
    assert errors and max(abs(error) for error in errors) <= paths.PATH_LIMIT


def test_library_other_than_the_mapping_fails(tmp_path):
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copyfile(SAMPLE, build / "lib" / "tt" / SAMPLE.name)
    folder = build / "map" / "tt" / "drawn" / "hand"
    folder.mkdir(parents=True)
    shutil.copyfile(HAND, folder / "mapped.v")
    (folder / "cells.lib").write_text(SAMPLE.read_text() + "\n")
    with pytest.raises(PathError, match="mapped onto another library"):
        paths.run("tt", ["hand"], jobs=2, build=build)
