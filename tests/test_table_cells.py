# ----------------------------------------------------------------------------
# test_table_cells.py: written tables against direct runs inside a table cell
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from twigs.cells import get_cell
from twigs.decks import render_arc
from twigs.liberty import read_cells, read_header
from twigs.measure import arc_edges, error_figure, parse_steps
from twigs.pool import Deck, Pool

from test_decks import cache, subset  # noqa: F401

SAMPLES = Path(__file__).resolve().parent.parent / "samples" / "tt"
DRAWN = SAMPLES / "twigs_sky130_fd_sc_hd__tt_025C_1v80.lib"

# Off the cell's centre in load, where the chord of a concave delay curve misses most:
# a third of the first load interval, in the middle of the last transition interval.
CASES = [
    pytest.param("xor2_1", "A_B", "A", "B", "fall", 1.285, 0.64e-15,
                 id="xor2_1-A-when-B-fall-1.285ns-0.64fF"),
]


def direct(kit, corner, header, subset, folder, cell_name, arc_name, edge, transition, load):
    """Delay in s of one output edge, from one run of the drawn cell."""
    cell = get_cell(kit, cell_name)
    arc = next(arc for arc in cell.arcs if arc.name == arc_name)
    assert len(arc.sides) == 1, f"{cell_name} {arc_name} has more than one side state"
    deck = render_arc(kit, corner, header, cell, arc, 0, transition, [load], subset,
                      folder / "decks")
    pool = Pool(jobs=1, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=folder / "run",
                progress=False)
    output = pool.run([Deck(deck.path, deck.text)])[0]
    records = arc_edges(parse_steps(output, deck.path), deck.plan, deck.path)
    found = [record["delay"] for record in records if record["edge"] == edge]
    assert len(found) == 1, records
    return found[0]


def table_delay(library, cell_name, pin, when, edge, transition, load):
    """Delay in s read bilinearly from the library's table, as OpenSTA reads it."""
    units = read_header(library)
    cell = read_cells(library, [cell_name])[cell_name]
    timing, = [timing for timing in cell.timings
               if timing.related_pin == pin and timing.when == when]
    table = timing.tables[f"cell_{edge}"]
    return table.bilinear(transition * 1e-9 / units.time_unit,
                          load / units.capacitance_unit) * units.time_unit


@pytest.mark.parametrize("cell_name, arc_name, pin, when, edge, transition, load", CASES)
def test_drawn_table_meets_the_bound_inside_a_cell(kit, corner, header, subset, tmp_path,
                                                    cell_name, arc_name, pin, when, edge,
                                                    transition, load):
    measured = direct(kit, corner, header, subset, tmp_path, cell_name, arc_name, edge,
                      transition, load)
    read = table_delay(DRAWN, kit.cells[cell_name], pin, when, edge, transition, load)
    figure = error_figure(read, measured)
    assert figure <= 1.0, (f"table {read * 1e12:.2f} ps against {measured * 1e12:.2f} ps "
                           f"direct, {figure:.3f} of the 5 % or 2 ps bound")
