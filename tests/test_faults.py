# ----------------------------------------------------------------------------
# test_faults.py: planted bugs of tests/faults on copies
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from twigs import libwrite
from twigs.kit import load_kit
from twigs.libwrite import ArcLiberty, CellLiberty, TableIndex
from twigs.liberty import read_cells, read_header

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
EXCHANGE = FAULTS / "nor3_rise_fall.patch"
PS = 1e-12
FF = 1e-15
CORNER = SimpleNamespace(name="tt", vdd=1.8, temperature=25.0)
INVERTER = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor3_1"
NAND = "sky130_fd_sc_hd__nand2_1"
OPPOSITE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}

# made-up terms (offset, per h, per ns of transition) in ps, every table different
TERMS = {"cell_rise":       (80.0, 9.0, 30.0),
         "cell_fall":       (30.0, 4.0, 20.0),
         "rise_transition": (100.0, 15.0, 10.0),
         "fall_transition": (50.0, 7.0, 5.0)}


class PatchFailed(Exception):
    pass


@pytest.fixture(scope="module")
def header():
    return read_header(load_kit().corner("tt").liberty)


# ----------------------------------------------------------------------------
# Planting on a copy
# ----------------------------------------------------------------------------

def planted_writer(tmp_path, monkeypatch, patch=EXCHANGE):
    """A copy of the repository's Liberty writer with the patch applied, loaded as a
    module of the twigs package so that its own imports resolve."""
    copy = tmp_path / "planted"
    (copy / "twigs").mkdir(parents=True)
    shutil.copy(ROOT / "twigs" / "libwrite.py", copy / "twigs" / "libwrite.py")

    # No fuzz, so that a patch whose context has moved fails here and not in signoff.
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i",
                              str(patch)], cwd=copy, capture_output=True, text=True,
                             check=False)
    if applied.returncode != 0:
        raise PatchFailed(f"{patch.name} does not apply to twigs/libwrite.py:\n"
                          f"{applied.stdout}{applied.stderr}")

    name = "twigs.planted_libwrite"
    spec = importlib.util.spec_from_file_location(name, copy / "twigs" / "libwrite.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, module)
    spec.loader.exec_module(module)
    return module


def model(quantity, offset):
    base, per_h, per_ns = TERMS[quantity]

    def evaluate(transition, h):
        return (base + offset + per_h * np.asarray(h) + per_ns * np.asarray(transition)) * PS
    return evaluate


def made_up_cell(name, pins):
    arcs = [ArcLiberty(pin=pin, sense="negative_unate", when="",
                       index=TableIndex([0.01, 0.1, 0.6, 1.5], [0.0, 2.0, 6.0, 12.0 + number]),
                       cin=(2.0 + 0.3 * number) * FF,
                       models={quantity: model(quantity, 5.0 * number) for quantity in TERMS},
                       swept=(0.0, 14.0, 0.01, 1.5))
            for number, pin in enumerate(pins)]
    return CellLiberty(name=name, area=5.0, function="(!A)", output="Y",
                       pins={arc.pin: (arc.cin * 1.02, arc.cin * 0.98) for arc in arcs},
                       leakage=[("!A", 1.2e-12), ("A", 3.4e-12)], arcs=arcs)


def made_up_cells():
    return [made_up_cell(INVERTER, ["A"]), made_up_cell(NOR, ["A", "B", "C"]),
            made_up_cell(NAND, ["A", "B"])]


def written(writer, header, path):
    path.write_text(writer.library_text("made_up", header, CORNER, made_up_cells(),
                                        "made-up test library"))
    return read_cells(path, [INVERTER, NOR, NAND])


def without(text, cell):
    start = text.index(f"  cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[:start] + (text[end:] if end >= 0 else "")


# ----------------------------------------------------------------------------
# nor3_1 rise and fall exchanged
# ----------------------------------------------------------------------------

def test_exchange_patch_says_it_is_a_test_bug():
    assert EXCHANGE.read_text().startswith("Deliberate test bug: ")


def test_exchange_patch_swaps_nor3_1_only(tmp_path, monkeypatch, header):
    writer = planted_writer(tmp_path, monkeypatch)
    clean = written(libwrite, header, tmp_path / "clean.lib")
    faulty = written(writer, header, tmp_path / "faulty.lib")

    # nor3_1 tables exchanged, indices and pins kept
    for clean_timing, faulty_timing in zip(clean[NOR].timings, faulty[NOR].timings,
                                           strict=True):
        assert faulty_timing.related_pin == clean_timing.related_pin
        for quantity, opposite in OPPOSITE.items():
            table, source = faulty_timing.tables[quantity], clean_timing.tables[opposite]
            assert np.array_equal(table.index_1, source.index_1)
            assert np.array_equal(table.index_2, source.index_2)
            assert np.array_equal(table.values, source.values)
            assert not np.allclose(table.values, clean_timing.tables[quantity].values)
    assert faulty[NOR].pins == clean[NOR].pins
    assert faulty[NOR].leakage == clean[NOR].leakage

    # other cells as the clean writer gives them
    for name in (INVERTER, NAND):
        for clean_timing, faulty_timing in zip(clean[name].timings, faulty[name].timings,
                                               strict=True):
            for quantity in OPPOSITE:
                assert np.array_equal(faulty_timing.tables[quantity].values,
                                      clean_timing.tables[quantity].values)
    clean_text = (tmp_path / "clean.lib").read_text()
    faulty_text = (tmp_path / "faulty.lib").read_text()
    assert clean_text != faulty_text
    assert without(clean_text, NOR) == without(faulty_text, NOR)


def test_exchange_patch_leaves_the_product_alone(tmp_path, monkeypatch):
    before = (ROOT / "twigs" / "libwrite.py").read_text()
    planted_writer(tmp_path, monkeypatch)
    assert (ROOT / "twigs" / "libwrite.py").read_text() == before
    assert "deliberate test bug" not in before.lower()


def test_garbled_patch_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(EXCHANGE.read_text().replace("        for quantity in QUANTITIES:",
                                                    "        for quantity in QUANTITY:"))
    with pytest.raises(PatchFailed, match="garbled.patch does not apply"):
        planted_writer(tmp_path, monkeypatch, garbled)


def test_missing_patch_fails(tmp_path, monkeypatch):
    with pytest.raises(PatchFailed, match="absent.patch does not apply"):
        planted_writer(tmp_path, monkeypatch, tmp_path / "absent.patch")
