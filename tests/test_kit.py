# ----------------------------------------------------------------------------
# test_kit.py: kit description, model subset and cell area
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from twigs.cells import get_cell
from twigs.decks import render_arc
from twigs.kit import DEFAULT_KIT, KitError, cell_area, load_kit, model_subset, whole_library
from twigs.measure import arc_edges, parse_steps
from twigs.pool import Deck, Pool, loaded_files

DRAWN = ("inv_1", "nand2_1")
TRANSITION = 0.04                    # ns
LOADS = (2.06e-15, 4 * 2.06e-15)     # F
AGREEMENT = 1e-6                     # relative, subset against whole library
QUANTITIES = ("delay", "transition", "v_ov", "t_ov")

@pytest.fixture(autouse=True)
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("TWIGS_CACHE", str(tmp_path / "cache"))


def make_pool(kit, tmp_path):
    return Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)


def model_files(kit, tmp_path):
    """Files holding the model subset and the whole-library line."""
    subset = tmp_path / "models" / "subset.spice"
    whole = tmp_path / "models" / "whole.spice"
    subset.parent.mkdir(parents=True, exist_ok=True)
    subset.write_text(model_subset(kit, "tt"))
    whole.write_text(whole_library(kit, "tt"))
    return subset, whole


def arc_deck(kit, corner, header, name, models, folder):
    cell = get_cell(kit, name)
    return render_arc(kit, corner, header, cell, cell.arcs[0], 0, TRANSITION, LOADS, models,
                      folder)


def measured(deck, output):
    return arc_edges(parse_steps(output, deck.path), deck.plan, deck.path)


# ----------------------------------------------------------------------------
# Model subset
# ----------------------------------------------------------------------------

def test_subset_holds_parameters_and_fet_includes(kit):
    lines = model_subset(kit, "tt").splitlines()
    includes = [Path(line.split()[1].strip("\"'")) for line in lines
                if line.lower().startswith(".include")]
    assert any(line.lower().startswith(".param") for line in lines)
    assert not any(line.lower().startswith(".lib") for line in lines)

    assert includes and all(path.is_absolute() and path.is_file() for path in includes)
    for path in includes:
        assert any(path.name.startswith(prefix) for prefix in kit.subset), path
    for prefix in kit.subset:
        assert any(path.name.startswith(prefix) for path in includes), prefix


@pytest.mark.parametrize("name", DRAWN)
def test_subset_and_whole_decks_differ_only_in_models(kit, corner, header, tmp_path, name):
    subset, whole = model_files(kit, tmp_path)
    subset_deck = arc_deck(kit, corner, header, name, subset, tmp_path / "subset")
    whole_deck = arc_deck(kit, corner, header, name, whole, tmp_path / "whole")

    assert subset_deck.text != whole_deck.text
    assert subset.read_text() != whole.read_text()
    assert subset_deck.text.replace(str(subset), str(whole)) == whole_deck.text


@pytest.mark.parametrize("name", DRAWN)
def test_subset_deck_runs(kit, corner, header, tmp_path, name):
    subset, _whole = model_files(kit, tmp_path)
    deck = arc_deck(kit, corner, header, name, subset, tmp_path / "decks")
    output = make_pool(kit, tmp_path).run([Deck(deck.path, deck.text)])[0]

    records = measured(deck, output)
    assert len(records) == 2 * len(LOADS)
    assert all(record["delay"] > 0 for record in records)


def test_whole_library_loads_more_files(kit, corner, header, tmp_path):
    subset, whole = model_files(kit, tmp_path)
    subset_deck = arc_deck(kit, corner, header, "inv_1", subset, tmp_path / "subset")
    whole_deck = arc_deck(kit, corner, header, "inv_1", whole, tmp_path / "whole")

    subset_files = loaded_files(subset_deck.text)
    whole_files = loaded_files(whole_deck.text)
    assert kit.model_library in whole_files
    assert len(whole_files) > len(subset_files)


@pytest.mark.parametrize("name", DRAWN)
def test_subset_matches_whole_library(kit, corner, header, tmp_path, name):
    subset, whole = model_files(kit, tmp_path)
    decks = [arc_deck(kit, corner, header, name, subset, tmp_path / "subset"),
             arc_deck(kit, corner, header, name, whole, tmp_path / "whole")]
    outputs = make_pool(kit, tmp_path).run([Deck(deck.path, deck.text) for deck in decks])
    subset_records, whole_records = (measured(deck, output)
                                     for deck, output in zip(decks, outputs))

    assert len(subset_records) == len(whole_records) == 2 * len(LOADS)
    for drawn, reference in zip(subset_records, whole_records):
        where = f"{name} step {reference['step']} {reference['edge']}"
        assert (drawn["step"], drawn["edge"]) == (reference["step"], reference["edge"])
        for quantity in QUANTITIES:
            value, expected = drawn[quantity], reference[quantity]
            if expected is None:
                assert value is None, f"{where} {quantity}"
            else:
                assert value == pytest.approx(expected, rel=AGREEMENT, abs=0), \
                    f"{where} {quantity}"


# ----------------------------------------------------------------------------
# Model library of the wrong shape
# ----------------------------------------------------------------------------

def library_copy(kit, tmp_path, edit):
    """Kit whose model library is a copy with the tt section edited."""
    lines = kit.model_library.read_text().splitlines(keepends=True)
    section = kit.corner("tt").section
    words = [line.lower().split() for line in lines]
    start = words.index([".lib", section.lower()])
    end = next(index for index in range(start + 1, len(lines))
               if words[index][:1] == [".endl"])
    body = edit(lines[start + 1:end])
    copy = tmp_path / kit.model_library.name
    copy.write_text("".join(lines[:start + 1] + body + lines[end:]))
    return dataclasses.replace(kit, model_library=copy), copy


def test_subset_without_fet_models_fails(kit, tmp_path):
    def drop_fet_models(body):
        kept = [line for line in body if "models_fet" not in line]
        assert len(kept) == len(body) - 1
        return kept

    broken, copy = library_copy(kit, tmp_path, drop_fet_models)
    with pytest.raises(KitError) as caught:
        model_subset(broken, "tt")
    message = str(caught.value)
    assert str(copy) in message
    assert "includes no file starting with models_fet" in message
    assert "cannot be drawn" in message


def test_subset_of_missing_section_fails(kit):
    with pytest.raises(KitError, match="section 'nokit_corner' not found"):
        model_subset(kit, "nokit_corner")


def test_subset_with_unexpected_line_fails(kit, tmp_path):
    broken, copy = library_copy(kit, tmp_path, lambda body: body + [".option scale=1e-6\n"])
    with pytest.raises(KitError) as caught:
        model_subset(broken, "tt")
    message = str(caught.value)
    assert str(copy) in message
    assert "unexpected line '.option scale=1e-6'" in message
    assert "the model subset cannot be drawn" in message


# ----------------------------------------------------------------------------
# Kit description
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", ["s_ref", "nfet"])
def test_missing_entry_fails(tmp_path, entry):
    lines = DEFAULT_KIT.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != [entry]]
    assert len(kept) == len(lines) - 1
    path = tmp_path / DEFAULT_KIT.name
    path.write_text("".join(kept))

    with pytest.raises(KitError) as caught:
        load_kit(path)
    message = str(caught.value)
    assert str(path) in message
    assert f"missing entry '{entry}'" in message


def test_unknown_corner_fails(kit):
    with pytest.raises(KitError) as caught:
        kit.corner("nokit")
    message = str(caught.value)
    assert "unknown corner 'nokit'" in message
    assert "known corners: " + ", ".join(sorted(kit.corners)) in message


def test_unset_variable_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="environment variable PDK_ROOT is not set"):
        load_kit()


# ----------------------------------------------------------------------------
# Cell area
# ----------------------------------------------------------------------------

def test_inverter_area(kit):
    assert cell_area(kit, kit.cells["inv_1"]) == pytest.approx(1.38 * 2.72)
