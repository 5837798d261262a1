# ----------------------------------------------------------------------------
# planted.py: planted test libraries from changed drawn cells
# ----------------------------------------------------------------------------
#
# Writes the libraries that test the decomposition of the ladder, each by twigs run
# on the drawn view with one planted change to every arc deck of the run, in a
# throwaway build folder:
#
#   planted_pfet60.lib   inv_1, buf_1    every PMOS threshold raised by 60 mV
#   planted_load1f.lib   inv_1, nand2_1  1 fF added at the output of every arc deck
#
# The input capacitance and leakage decks are left as drawn. Run from the checkout:
#   .venv/bin/python tests/cases/planted.py

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from twigs import decks, flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLANTS = {
    "planted_pfet60": (("inv_1", "buf_1"), "every PMOS threshold raised by 60 mV",
                       {"pfet": 0.060}, 0.0),
    "planted_load1f": (("inv_1", "nand2_1"), "1 fF added at the output of every arc deck",
                       {}, 1e-15),
}


def planted(render, shift, load):
    """render_arc with the shift added to every deck's own and the load to every step."""
    def changed(*args, shifts=None, **options):
        args = list(args)
        args[7] = [value + load for value in args[7]]
        total = dict(shifts or {})
        for kind, value in shift.items():
            total[kind] = total.get(kind, 0.0) + value
        return render(*args, shifts=total, **options)
    return changed


def write(name, cells, change, shift, load, jobs):
    render = decks.render_arc
    decks.render_arc = planted(render, shift, load)
    try:
        with tempfile.TemporaryDirectory(prefix="twigs-planted-") as folder:
            summary = flow.run("tt", list(cells), jobs=jobs, build=Path(folder) / "build",
                               cache=Path(folder) / "cache",
                               pending=Path(folder) / "pending", view="drawn")
            text = Path(summary["liberty"]).read_text()
    finally:
        decks.render_arc = render
    target = CASES / f"{name}.lib"
    target.write_text(f"/* planted test library written by tests/cases/planted.py: the drawn "
                      f"{', '.join(cells)} with {change}; not a library to use */\n" + text)
    print(f"{target}: {change}, from run {summary['run']}")


if __name__ == "__main__":
    for name, (cells, change, shift, load) in PLANTS.items():
        write(name, cells, change, shift, load, int(sys.argv[1]) if len(sys.argv) > 1 else 4)
