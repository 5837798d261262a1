# ----------------------------------------------------------------------------
# test_decks.py: rendered arc decks and their timing
# ----------------------------------------------------------------------------

import itertools
import re
from types import SimpleNamespace

import pytest

from twigs.cells import Arc, Cell, get_cell
from twigs.decks import DeckError, render_arc, timing
from twigs.kit import model_subset
from twigs.measure import arc_edges, parse_steps
from twigs.pool import Deck, Pool

# point that stopped ngspice when the input edge was stepped inside the deck
R11_TRANSITION = 0.132               # ns
R11_LOAD = 13.8e-15                  # F
LIGHT_LOAD = 2.06e-15                # F

A21OI_SIDES = ((("A1", 1), ("A2", 0)),
               (("A1", 0), ("A2", 1)),
               (("A1", 0), ("A2", 0)))


@pytest.fixture(autouse=True)
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("TWIGS_CACHE", str(tmp_path / "cache"))


@pytest.fixture
def subset(kit, tmp_path):
    path = tmp_path / "models" / "subset.spice"
    path.parent.mkdir(parents=True)
    path.write_text(model_subset(kit, "tt"))
    return path


def near(expected):
    """Relative match; the default absolute tolerance would hide any time in seconds."""
    return pytest.approx(expected, rel=1e-9, abs=0)


def kit_netlist(kit, kit_name):
    """Text of one subcircuit of the kit's SPICE netlist, .subckt to .ends."""
    lines = kit.spice.read_text().splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", kit_name])
    end = next(index for index in range(start, len(lines))
               if lines[index].split()[:1] == [".ends"])
    return "\n".join(lines[start:end + 1]) + "\n"


def a21oi(kit):
    arc = Arc("B1", "negative_unate", A21OI_SIDES)
    return Cell(name="a21oi_1", kit_name=kit.cells["a21oi_1"], inputs=("A1", "A2", "B1"),
                output="Y", function="(!A1 & !B1) | (!A2 & !B1)", arcs=(arc,))


# ----------------------------------------------------------------------------
# a21oi_1 B1 at 0.132 ns and 13.8 fF
# ----------------------------------------------------------------------------

def test_a21oi_record_matches_kit_function(kit):
    cell = a21oi(kit)
    for levels in itertools.product((0, 1), repeat=3):
        state = dict(zip(cell.inputs, levels))
        expected = not ((state["A1"] and state["A2"]) or state["B1"])
        assert cell.logic(state) == expected, state

    # every side state lets B1 switch the output, and inverts it
    for side in cell.arcs[0].sides:
        low, high = dict(side, B1=0), dict(side, B1=1)
        assert cell.logic(low) and not cell.logic(high), side


@pytest.mark.parametrize("side", range(len(A21OI_SIDES)),
                         ids=["A1&!A2", "!A1&A2", "!A1&!A2"])
def test_r11_point_completes(kit, corner, header, subset, tmp_path, side):
    cell = a21oi(kit)
    arc = cell.arcs[0]
    loads = [LIGHT_LOAD, R11_LOAD]
    deck = render_arc(kit, corner, header, cell, arc, side, R11_TRANSITION, loads, subset,
                      tmp_path / "decks", netlist=kit_netlist(kit, cell.kit_name))
    pool = Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)
    output = pool.run([Deck(deck.path, deck.text)])[0]
    assert pool.runs == 1

    steps = parse_steps(output, deck.path)
    assert [step["load"] for step in steps] == near(loads)
    records = arc_edges(steps, deck.plan, deck.path)
    at_point = [record for record in records if record["step"] == loads.index(R11_LOAD)]
    assert sorted(record["edge"] for record in at_point) == ["fall", "rise"]
    for record in records:
        assert record["delay"] > 0, record
        assert record["transition"] > 0, record


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_arc_deck_writes_edge_and_alters_load(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    loads = [1e-15, 4e-15, 12e-15]
    deck = render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, loads, subset,
                      tmp_path / "decks")
    lines = deck.text.splitlines()
    window = timing(header, 0.1, loads)

    # input edge written as a PWL source
    source = [line for line in lines if line.split()[:1] == ["vin"]]
    assert len(source) == 1
    points = [float(value) for value in
              re.search(r"PWL\(([^)]*)\)", source[0]).group(1).split()]
    times, levels = points[0::2], points[1::2]
    assert times == near([0, window["t_rise"], window["t_rise"] + window["ramp"],
                                   window["t_fall"], window["t_fall"] + window["ramp"]])
    assert levels == near([0, 0, corner.vdd, corner.vdd, 0])

    # load stepped with alter only
    alters = [line.split() for line in lines if line.split()[:1] == ["alter"]]
    assert alters == [["alter", "cload", f"{load:.6g}"] for load in loads]
    assert sum(line.split()[:1] == ["tran"] for line in lines) == len(loads)
    assert "alterparam" not in deck.text.lower()
    assert not any(line.split()[:1] == ["reset"] for line in lines)


# ----------------------------------------------------------------------------
# Bad cells
# ----------------------------------------------------------------------------

def test_missing_subcircuit_fails(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    netlist = get_cell(kit, "nand2_1").netlist_path.read_text()
    with pytest.raises(DeckError, match=f"subcircuit {cell.kit_name} not found"):
        render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, [1e-15], subset,
                   tmp_path / "decks", netlist=netlist)


def test_unconnected_port_fails(kit, corner, header, subset, tmp_path):
    cell = get_cell(kit, "inv_1")
    netlist = cell.netlist_path.read_text()
    old = f".subckt {cell.kit_name} A VGND"
    assert old in netlist
    netlist = netlist.replace(old, f".subckt {cell.kit_name} A SPARE VGND")
    with pytest.raises(DeckError, match=f"{cell.kit_name}: ports SPARE have no connection"):
        render_arc(kit, corner, header, cell, cell.arcs[0], 0, 0.1, [1e-15], subset,
                   tmp_path / "decks", netlist=netlist)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

PLAIN_HEADER = SimpleNamespace(time_unit=1e-9, slew_lower=0.2, slew_upper=0.8,
                               slew_derate_from_library=1.0)


def test_ramp_spans_full_swing():
    window = timing(PLAIN_HEADER, 0.1, [1e-15])
    assert window["ramp"] == near(0.1e-9 / 0.6)
    assert window["slew_span"] == near(0.6)
    assert window["t_fall"] - window["t_rise"] == near(window["window"])
    assert window["tstop"] == near(window["t_fall"] + window["window"])


def test_kit_header_gives_same_ramp(header):
    assert timing(header, 0.1, [1e-15])["ramp"] == near(0.1e-9 / 0.6)


def test_window_grows_with_largest_load():
    light = timing(PLAIN_HEADER, 0.1, [1e-15])
    heavy = timing(PLAIN_HEADER, 0.1, [1e-15, 20e-15])
    heaviest = timing(PLAIN_HEADER, 0.1, [50e-15, 1e-15, 20e-15])
    assert light["window"] < heavy["window"] < heaviest["window"]
    assert light["tstop"] < heavy["tstop"] < heaviest["tstop"]
    assert light["ramp"] == heavy["ramp"] == heaviest["ramp"]
    assert light["tmax"] == heavy["tmax"] == heaviest["tmax"]
    assert timing(PLAIN_HEADER, 0.1, [20e-15, 1e-15]) == heavy
