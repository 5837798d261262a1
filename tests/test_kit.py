# ----------------------------------------------------------------------------
# test_kit.py: kit description, model subset and cell area
# ----------------------------------------------------------------------------

import dataclasses
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from twigs import mismatch
from twigs.cells import BUILT, get_cell
from twigs.decks import render_arc
from twigs.kit import (DEFAULT_KIT, KitError, cell_area, library_section, load_kit,
                       model_subset, whole_library)
from twigs.measure import arc_edges, parse_steps
from twigs.pool import Deck, Pool, loaded_files

DRAWN = ("inv_1", "nand2_1")
TRANSITION = 0.04                    # ns
LOADS = (2.06e-15, 4 * 2.06e-15)     # F
AGREEMENT = 1e-6                     # relative, subset against whole library
QUANTITIES = ("delay", "transition", "v_ov", "t_ov")
SEEDS = (1, 2)                       # Monte Carlo seeds of the mismatch section
RANDOM = ("agauss", "gauss", "aunif", "unif", "limit")

@pytest.fixture(autouse=True)
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("TWIGS_CACHE", str(tmp_path / "cache"))


def make_pool(kit, tmp_path):
    return Pool(jobs=2, spiceinit=kit.spiceinit, osdi=kit.osdi, run_root=tmp_path / "run",
                progress=False)


def model_files(kit, tmp_path, section="tt"):
    """Files holding the model subset and the whole-library line."""
    subset = tmp_path / "models" / "subset.spice"
    whole = tmp_path / "models" / "whole.spice"
    subset.parent.mkdir(parents=True, exist_ok=True)
    subset.write_text(model_subset(kit, section))
    whole.write_text(whole_library(kit, section))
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

NAME = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\w*|([A-Za-z_]\w*)(\s*\()?")


def source_files(kit, section="tt"):
    """Relative paths of the section's includes the subset is cut from."""
    found = []
    for line in library_section(kit, section):
        words = line.split()
        if words[:1] == [".include"]:
            target = words[1].strip("\"'")
            if any(Path(target).name.startswith(prefix) for prefix in kit.subset):
                found.append(target)
    return found


def blocks(text):
    """Subcircuit name to its lines from .subckt to .ends, as written."""
    found, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), []
        if name is not None:
            lines.append(line)
        if words[:1] and words[0].lower() == ".ends" and name is not None:
            found[name] = "\n".join(lines)
            name = None
    return found


def parameters(text):
    """(name, value) of every global .param line of a subset, names in lower case."""
    found, inside = [], False
    for line in text.splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        inside = (inside or keyword == ".subckt") and keyword != ".ends"
        if keyword == ".param" and not inside:
            name, value = line.split(None, 1)[1].split("=", 1)
            found.append((name.strip().lower(), value.strip()))
    return found


def read_names(text):
    return {match.group(1).lower() for match in NAME.finditer(text)
            if match.group(1) and not match.group(2)}


def called(text):
    return {match.group(1).lower() for match in NAME.finditer(text)
            if match.group(1) and match.group(2)}


def test_subset_is_inlined(kit):
    text = model_subset(kit, "tt")
    keywords = {line.split()[0].lower() for line in text.splitlines() if line.split()}
    assert not keywords & {".include", ".inc", ".lib"}


def test_subset_holds_only_the_kit_devices(kit):
    held = blocks(model_subset(kit, "tt"))
    assert sorted(held) == sorted([kit.nfet.lower(), kit.pfet.lower()])

    # each as the kit writes it, and no other device of the FET files
    written = {}
    for target in source_files(kit):
        written.update(blocks((kit.model_library.parent / target).read_text()))
    assert len(written) > 2
    for name, block in held.items():
        assert block == written[name]


def test_subset_holds_section_parameters_and_options(kit):
    lines = model_subset(kit, "tt").splitlines()
    section = [line.strip() for line in library_section(kit, "tt")
               if line.split()[:1] == [".param"]]
    assert section and lines[2:2 + len(section)] == section

    options = [line for target in source_files(kit)
               for line in (kit.model_library.parent / target).read_text().splitlines()
               if line.split()[:1] and line.split()[0].lower() in (".option", ".options")]
    assert options and all(line in lines for line in options)


@pytest.mark.parametrize("section", ["tt", "tt_mm"])
def test_subset_parameters_closed_and_read(kit, section):
    """Every name a kept line reads is defined, and every kept file parameter is read."""
    text = model_subset(kit, section)
    defined = parameters(text)
    names = {name for name, _value in defined}
    for name, value in defined:
        assert read_names(value) <= names, name

    device_reads = set()
    for block in blocks(text).values():
        code = "\n".join(line for line in block.splitlines()
                         if not line.lstrip().startswith("*")).replace("\n+", " ")
        local, reads = set(), set()
        for line in code.splitlines():
            words = line.split()
            if words[:1] and words[0].lower() in (".subckt", ".param"):
                local |= {match.lower() for match in re.findall(r"(\w+)\s*=", line)}
            reads |= read_names(" ".join(re.findall(r"\{([^{}]*)\}", line)))
        assert reads - local <= names
        device_reads |= reads - local
    # the rest are read, or draw random numbers
    sectioned = {line.split()[1].split("=")[0].lower() for line in library_section(kit, section)
                 if line.split()[:1] == [".param"]}
    random = {name for name, value in defined if called(value) & set(RANDOM)}
    while True:
        reached = {name for name, value in defined if read_names(value) & random}
        if reached <= random:
            break
        random |= reached
    assert random
    values = " ".join(value for _name, value in defined)
    for name in names - sectioned:
        assert name in device_reads or name in read_names(values) or name in random, name


MADE_UP = {
    "nokit.lib.spice": """* made-up model library
.lib nokit
.param switch=1 ; section parameter
.include params_nokit.spice
.include "fets_nokit.spice"
.include absent_other.spice
.endl nokit
""",
    "params_nokit.spice": """* parameters
.param used = {base*2}
.param base = 3
.param unused = 4
.param
+ noisy = {agauss(0,1,1)}  $ random
+ reads_noisy = {noisy*switch*unread}
.param unread = 1
.param other_device = 5
""",
    "fets_nokit.spice": """.option scale=1.0u
.subckt nokit_n d g s b
.param l=1 w=1
Mn d g s b nmodel l={l} w={w}
* + comment between a line and its continuation
+ delvto = {used*l}
.model nmodel.1 nmos level=54
.ends nokit_n
.subckt nokit_p d g s b
Xcore d g s b nokit_core
.ends nokit_p
.subckt nokit_other d g s b
Mo d g s b omodel delvto={other_device}
.model omodel nmos level=54
.ends nokit_other
.subckt nokit_core d g s b
Mp d g s b pmodel
.model pmodel pmos (level=54 vth0={-0.4})
.ends
""",
}


def made_up_kit(kit, tmp_path, files=MADE_UP):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return dataclasses.replace(kit, model_library=tmp_path / "nokit.lib.spice",
                               subset=("params_", "fets_"), nfet="nokit_n", pfet="nokit_p")


def test_made_up_subset(kit, tmp_path):
    """Read and random parameters kept, the rest and other devices left out."""
    fets = MADE_UP["fets_nokit.spice"].splitlines()
    expected = ["* model subset of nokit.lib.spice section nokit, written by twigs.kit",
                "* subcircuits: nokit_n, nokit_p, nokit_core",
                ".param switch=1 ; section parameter",
                "* from params_nokit.spice",
                ".param used = {base*2}",
                ".param base = 3",
                ".param noisy = {agauss(0,1,1)}",
                ".param reads_noisy = {noisy*switch*unread}",
                ".param unread = 1",
                "* from fets_nokit.spice",
                *fets[:11], *fets[15:]]
    assert model_subset(made_up_kit(kit, tmp_path), "nokit").splitlines() == expected


@pytest.mark.parametrize("old, new, expected", [
    ("Xcore d g s b nokit_core", "Xcore d g s b nokit_absent",
     "device nokit_absent named by subcircuit nokit_p .* is defined nowhere"),
    (".param base = 3\n", "", "parameter base, read by parameter used, is defined nowhere"),
    (".param unread = 1\n", "", "parameter unread, read by parameter reads_noisy, is defined "
                                "nowhere"),
    ("+ delvto = {used*l}", "+ delvto = {used*l*absent}",
     "parameter absent, read by subcircuit nokit_n, is defined nowhere"),
])
def test_made_up_subset_fails(kit, tmp_path, old, new, expected):
    files = dict(MADE_UP)
    for name, text in files.items():
        if old in text:
            assert text.count(old) == 1
            files[name] = text.replace(old, new)
    assert files != MADE_UP
    with pytest.raises(KitError, match=expected):
        model_subset(made_up_kit(kit, tmp_path, files), "nokit")


def test_mismatch_subset_reads_the_mismatch_switch(kit):
    mismatch = model_subset(kit, kit.corner("tt").mismatch_section)
    assert dict(parameters(mismatch))["mc_mm_switch"] == "1"
    assert dict(parameters(model_subset(kit, "tt")))["mc_mm_switch"] == "0"
    for device in (kit.nfet, kit.pfet):
        assert f"sw_mm_vth0_{device}".lower() in dict(parameters(mismatch))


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

    assert loaded_files(subset_deck.text) == [subset]
    whole_files = loaded_files(whole_deck.text)
    assert kit.model_library in whole_files
    assert len(whole_files) > 1


def agree(drawn, reference, where):
    for quantity in QUANTITIES:
        value, expected = drawn[quantity], reference[quantity]
        if expected is None:
            assert value is None, f"{where} {quantity}"
        else:
            assert value == pytest.approx(expected, rel=AGREEMENT, abs=0), f"{where} {quantity}"


@pytest.mark.parametrize("name", BUILT)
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
        agree(drawn, reference, where)


def test_mismatch_subset_matches_whole_library(kit, corner, header, tmp_path):
    """Monte Carlo decks of the mismatch section, one seed each, with both loadings."""
    section = corner.mismatch_section
    subset, whole = model_files(kit, tmp_path, section)
    job = SimpleNamespace(kit=kit, corner=corner, header=header, cin=LOADS[0])
    cell = get_cell(kit, mismatch.CELL)
    rendered = [mismatch.render(job, cell, mismatch.CI_CONDITION, models, f"seed {seed}",
                                tmp_path / role, seed=seed)
                for seed in SEEDS for role, models in (("subset", subset), ("whole", whole))]
    for text, _path, _plan, _devices in rendered:
        assert ".option seed=" in text
    outputs = make_pool(kit, tmp_path).run([Deck(path, text)
                                            for text, path, _plan, _devices in rendered])
    found = [mismatch.samples_of(output, plan, devices, mismatch.CI_CONDITION, path)
             for output, (_text, path, plan, devices) in zip(outputs, rendered)]

    for index, seed in enumerate(SEEDS):
        (drawn,), (reference,) = found[2 * index], found[2 * index + 1]
        assert sorted(drawn["delvto"]) == sorted(reference["delvto"])
        for device, shift in reference["delvto"].items():
            assert shift != 0.0, device
            assert drawn["delvto"][device] == pytest.approx(shift, rel=AGREEMENT, abs=0), \
                f"seed {seed} {device}"
        for edge in mismatch.EDGES:
            agree(drawn["edges"][edge], reference["edges"][edge], f"seed {seed} {edge}")
    first, second = (found[2 * index][0]["delvto"] for index in range(2))
    assert first != second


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


def files_copy(kit, tmp_path, name, *edits):
    """Kit whose model library and subset files are copies, one file edited by (old, new)
    pairs, each old found once."""
    library = tmp_path / kit.model_library.name
    shutil.copyfile(kit.model_library, library)
    edited = None
    for target in source_files(kit):
        copy = tmp_path / target
        copy.parent.mkdir(parents=True, exist_ok=True)
        text = (kit.model_library.parent / target).read_text()
        if Path(target).name == name:
            for old, new in edits:
                assert text.count(old) == 1, old
                text = text.replace(old, new)
            edited = copy
        copy.write_text(text)
    assert edited is not None, name
    return dataclasses.replace(kit, model_library=library), edited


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


def test_subset_with_missing_model_file_fails(kit, tmp_path):
    broken, copy = library_copy(kit, tmp_path, lambda body: body)
    with pytest.raises(KitError, match="model file named by section 'tt' is missing"):
        model_subset(broken, "tt")


@pytest.mark.parametrize("role", ["nfet", "pfet"])
def test_device_missing_from_fet_files_fails(kit, role):
    broken = dataclasses.replace(kit, **{role: "sky130_fd_pr__nokit_01v8"})
    with pytest.raises(KitError) as caught:
        model_subset(broken, "tt")
    message = str(caught.value)
    assert f"device sky130_fd_pr__nokit_01v8 named by [devices] {role}" in message
    assert "is defined nowhere as a subcircuit" in message
    assert "models_fet.spice" in message


def test_renamed_device_fails(kit, tmp_path):
    broken, _copy = files_copy(kit, tmp_path, "models_fet.spice",
                               (f".subckt  {kit.nfet}  d g s b", ".subckt  nokit_nfet  d g s b"),
                               (f".ends {kit.nfet}\n", ".ends nokit_nfet\n"))
    with pytest.raises(KitError, match=f"device {kit.nfet} named by \\[devices\\] nfet .* is "
                                       "defined nowhere"):
        model_subset(broken, "tt")


def test_device_defined_twice_fails(kit, tmp_path):
    block = blocks((kit.model_library.parent / "continuous/models_fet.spice").read_text())
    twice = block[kit.pfet.lower()] + "\n" + block[kit.pfet.lower()]
    broken, _copy = files_copy(kit, tmp_path, "models_fet.spice",
                               (block[kit.pfet.lower()], twice))
    with pytest.raises(KitError, match=f"device {kit.pfet} .* is defined 2 times"):
        model_subset(broken, "tt")


@pytest.mark.parametrize("name, reader", [
    ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", "read by subcircuit sky130_fd_pr__nfet_01v8"),
    ("sw_tox_lv_mc", "read by parameter sw_tox_lv")])
def test_parameter_defined_nowhere_fails(kit, tmp_path, name, reader):
    line = next(line for line in (kit.model_library.parent / "continuous/models_global.spice")
                .read_text().splitlines() if line.split()[1:2] == [name])
    broken, copy = files_copy(kit, tmp_path, "models_global.spice", (line + "\n", ""))
    with pytest.raises(KitError) as caught:
        model_subset(broken, "tt")
    message = str(caught.value)
    assert f"parameter {name}, {reader}, is defined nowhere" in message
    assert str(copy) in message and "cannot be drawn" in message


def test_model_card_missing_fails(kit, tmp_path):
    broken, copy = files_copy(kit, tmp_path, "models_fet.spice",
                              (f"M{kit.nfet}  d g s b nshort_model ",
                               f"M{kit.nfet}  d g s b nokit_model "))
    with pytest.raises(KitError, match="model nokit_model is defined nowhere in subcircuit "
                                       f"{kit.nfet}"):
        model_subset(broken, "tt")


GARBLED = [
    ("models_global.spice", "+ sw_tox_lv_nom = 4.148E-09", "+ sw_tox_lv_nom =",
     "sw_tox_lv_nom has no value"),
    ("models_global.spice", "+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}",
     "+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc", "unbalanced braces"),
    ("models_global.spice", "+ sw_tox_lv_nom = 4.148E-09", "+ 4.148E-09 = sw_tox_lv_nom",
     "garbled assignment"),
    ("models_global.spice", ".option scale=1.0u", "r1 a b 1\n.option scale=1.0u",
     "unexpected line 'r1 a b 1' outside a subcircuit"),
    ("parameters_fet_tt.spice", ".param sw_tox_hv_corner = {", ".param sw_tox_hv_corner {",
     "garbled parameter line '.param sw_tox_hv_corner {"),
    ("models_fet.spice", "\n.ends sky130_fd_pr__nfet_01v8\n", "\n",
     "subcircuit inside sky130_fd_pr__nfet_01v8"),
    ("models_fet.spice", "\n.ends sky130_fd_pr__pfet_01v8_hvt\n", "\n.ends nokit\n",
     "'.ends nokit' closes subcircuit sky130_fd_pr__pfet_01v8_hvt"),
    ("models_fet.spice", "\n.ends sky130_fd_pr__pfet_g5v0d10v5", "\n",
     "subcircuit sky130_fd_pr__pfet_g5v0d10v5 is not closed by .ends"),
    ("models_fet.spice", "+ delvto = {swx_vth*(0.008*8/l+0.992)",
     ".include nokit.spice\n+ delvto = {swx_vth*(0.008*8/l+0.992)",
     "unexpected line '.include nokit.spice delvto"),
]


@pytest.mark.parametrize("name, old, new, expected", GARBLED)
def test_garbled_model_file_fails(kit, tmp_path, name, old, new, expected):
    broken, copy = files_copy(kit, tmp_path, name, (old, new))
    with pytest.raises(KitError) as caught:
        model_subset(broken, "tt")
    message = str(caught.value)
    assert expected in message and str(copy) in message
    assert "the model subset cannot be drawn" in message


def test_continuation_without_statement_fails(kit, tmp_path):
    first = (kit.model_library.parent / "continuous/parameters_fet_tt.spice").read_text()
    broken, _copy = files_copy(kit, tmp_path, "parameters_fet_tt.spice",
                               (first, "+ sw_nokit = 1\n" + first))
    with pytest.raises(KitError, match="line 1: continuation '\\+ sw_nokit = 1' follows no "
                                       "statement"):
        model_subset(broken, "tt")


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
