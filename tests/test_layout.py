# ----------------------------------------------------------------------------
# test_layout.py: Magic extraction and the layout check
# ----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from twigs import cells
from twigs.cells import (CellError, check_layout, check_netlist, get_cell, layout_cell,
                         layout_subckt, read_subckt)
from twigs.layout import CONFIG, LayoutError, extract

CASES = Path(__file__).resolve().parent / "cases"
LAYOUT = CASES / "nand2_1_layout.spice"
RESIZED = CASES / "nand2_1_layout_resized.spice"
EXCHANGED = CASES / "nand2_1_layout_exchanged.spice"


def statements(path):
    return [line for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("*")]


def layout_copy(tmp_path, old, new):
    """The nand2_1 layout case with one line changed, and the number of that line."""
    lines = LAYOUT.read_text().splitlines()
    number = lines.index(old) + 1
    lines[number - 1] = new
    path = tmp_path / LAYOUT.name
    path.write_text("\n".join(lines) + "\n")
    return path, number


def layout_fails(kit, path):
    with pytest.raises(CellError) as error:
        check_layout(kit, get_cell(kit, "nand2_1"), path)
    return str(error.value)


def tool_folder(tmp_path, **tools):
    """A folder of links named after each tool, for use as the whole PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, target in tools.items():
        (folder / name).symlink_to(target)
    return folder


# ----------------------------------------------------------------------------
# Extraction of the built cells
# ----------------------------------------------------------------------------

# Magic runs once for its xdist group, not once on each worker.
@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    built = [get_cell(kit, name) for name in cells.BUILT]
    return extract(CONFIG, built, folder / "spice", folder / "log", 2), folder


@pytest.mark.xdist_group("layout")
@pytest.mark.parametrize("name", cells.BUILT)
def test_extracted_cell_matches_drawn(kit, extracted, name):
    paths, folder = extracted
    path = paths[name]
    assert path.parent == folder / "spice" and path.stat().st_size > 0
    check_layout(kit, get_cell(kit, name), path)

    layout = layout_subckt(get_cell(kit, name), path)
    assert layout.capacitors
    assert all(capacitor.value >= 0 for capacitor in layout.capacitors)


@pytest.mark.xdist_group("layout")
def test_layout_case_is_the_extraction(extracted):
    paths, _folder = extracted
    assert statements(LAYOUT) == statements(paths["nand2_1"])


# ----------------------------------------------------------------------------
# Extraction failures
# ----------------------------------------------------------------------------

def test_missing_signoff_fails(kit, tmp_path, monkeypatch):
    folder = tool_folder(tmp_path, magic=shutil.which("magic"))
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(LayoutError, match="signoff is not on the PATH"):
        extract(CONFIG, [get_cell(kit, "inv_1")], tmp_path / "spice", tmp_path / "log", 1)


def test_missing_magic_fails(kit, tmp_path, monkeypatch):
    folder = tool_folder(tmp_path, signoff=shutil.which("signoff"))
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(LayoutError, match="magic is not on the PATH"):
        extract(CONFIG, [get_cell(kit, "inv_1")], tmp_path / "spice", tmp_path / "log", 1)
    assert not (tmp_path / "log").exists()


def test_failing_signoff_fails(kit, tmp_path, monkeypatch):
    folder = tool_folder(tmp_path, signoff=CASES / "signoff_exit3.sh",
                         magic=shutil.which("magic"))
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(LayoutError) as error:
        extract(CONFIG, [get_cell(kit, "inv_1")], tmp_path / "spice", tmp_path / "log", 1)
    message = str(error.value)
    assert "'signoff extract " in message and "sky130_fd_sc_hd__inv_1" in message
    assert "exited with status 3" in message
    assert "stand-in signoff: first line" in message
    assert "stand-in signoff: exiting with status 3" in message


def test_silent_signoff_fails(kit, tmp_path, monkeypatch):
    folder = tool_folder(tmp_path, signoff=CASES / "signoff_silent.sh",
                         magic=shutil.which("magic"))
    monkeypatch.setenv("PATH", str(folder))

    # a netlist of an earlier run must not pass for this one
    old = tmp_path / "spice" / "sky130_fd_sc_hd__inv_1.spice"
    old.parent.mkdir()
    shutil.copy(LAYOUT, old)

    with pytest.raises(LayoutError, match=f"exited with status 0 but did not write {old}"):
        extract(CONFIG, [get_cell(kit, "inv_1")], tmp_path / "spice", tmp_path / "log", 1)
    assert not old.exists()


def test_empty_netlist_fails(kit, tmp_path, monkeypatch):
    folder = tool_folder(tmp_path, signoff=CASES / "signoff_empty.sh",
                         magic=shutil.which("magic"))
    monkeypatch.setenv("PATH", str(folder))
    empty = tmp_path / "spice" / "sky130_fd_sc_hd__inv_1.spice"
    with pytest.raises(LayoutError, match=f"exited with status 0 but wrote an empty {empty}"):
        extract(CONFIG, [get_cell(kit, "inv_1")], tmp_path / "spice", tmp_path / "log", 1)
    assert empty.is_file()


def test_no_cells_and_bad_jobs_fail(kit, tmp_path):
    with pytest.raises(LayoutError, match="no cells"):
        extract(CONFIG, [], tmp_path / "spice", tmp_path / "log", 1)
    with pytest.raises(LayoutError, match="jobs must be a whole number of 1 or more, not 0"):
        extract(CONFIG, [get_cell(kit, "inv_1")], tmp_path / "spice", tmp_path / "log", 0)


# ----------------------------------------------------------------------------
# Layout against the drawn cell
# ----------------------------------------------------------------------------

def test_layout_case_matches(kit):
    check_layout(kit, get_cell(kit, "nand2_1"), LAYOUT)
    layout = layout_subckt(get_cell(kit, "nand2_1"), LAYOUT)
    assert len(layout.devices) == 4 and len(layout.capacitors) == 23
    assert layout.capacitors[-1].line == len(LAYOUT.read_text().splitlines()) - 1


def test_resized_case_fails(kit):
    changed = [(old, new) for old, new in zip(statements(LAYOUT), statements(RESIZED))
               if old != new]
    assert len(changed) == 1 and changed[0][1].startswith("X1 ")

    message = layout_fails(kit, RESIZED)
    assert str(RESIZED) in message and str(get_cell(kit, "nand2_1").drawn_path) in message
    assert "sky130_fd_pr__nfet_01v8 w=0.55 l=0.15: 0 drawn, 1 in the reference" in message
    assert ("reference X1 (sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 gate A between Y and "
            "a_113_47, bulk VNB) has no counterpart") in message


def test_exchanged_case_fails(kit):
    changed = [new for old, new in zip(statements(LAYOUT), statements(EXCHANGED)) if old != new]
    assert [line.split()[0] for line in changed] == ["X1", "X2"]

    message = layout_fails(kit, EXCHANGED)
    assert "connections differ under every mapping of internal nets" in message
    assert ("reference X1 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 gate B between Y and "
            "a_113_47, bulk VNB) has no counterpart") in message
    assert ("reference X2 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 gate A between a_113_47 "
            "and VGND, bulk VNB) has no counterpart") in message
    assert message.count("drawn Xpulldown_") == 2


def test_missing_layout_fails(kit, tmp_path):
    message = layout_fails(kit, tmp_path / "absent.spice")
    assert f"{tmp_path / 'absent.spice'}: cannot read layout netlist" in message


# ----------------------------------------------------------------------------
# Capacitors and device parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net", ["floating", "0"])
def test_capacitor_to_unused_net_fails(kit, tmp_path, net):
    path, number = layout_copy(tmp_path, "Cw22 Y a_113_47 9.37e-18", f"Cw22 Y {net} 9.37e-18")
    message = layout_fails(kit, path)
    assert f"{path}:{number}: cell sky130_fd_sc_hd__nand2_1: capacitor Cw22 joins {net}," \
        in message


def test_capacitor_to_itself_fails(kit, tmp_path):
    path, number = layout_copy(tmp_path, "Cw22 Y a_113_47 9.37e-18", "Cw22 Y y 9.37e-18")
    assert f"{path}:{number}: cell sky130_fd_sc_hd__nand2_1: capacitor Cw22 joins Y to " \
        "itself" in layout_fails(kit, path)


def test_capacitor_with_three_nodes_fails(kit, tmp_path):
    path, number = layout_copy(tmp_path, "Cw0 A B 5.096e-17", "Cw0 A B Y 5.096e-17")
    assert f"{path}:{number}: cell sky130_fd_sc_hd__nand2_1: capacitor Cw0 has 4 fields" \
        in layout_fails(kit, path)


@pytest.mark.parametrize("value", ["fifty", "-1e-21", "1e999"])
def test_capacitor_with_bad_value_fails(kit, tmp_path, value):
    path, number = layout_copy(tmp_path, "Cw0 A B 5.096e-17", f"Cw0 A B {value}")
    assert f"{path}:{number}: cell sky130_fd_sc_hd__nand2_1: capacitor Cw0: " \
        in layout_fails(kit, path)


@pytest.mark.parametrize("value", ["0", "1e-21", "50a", "0.05f"])
def test_capacitor_values_pass(kit, tmp_path, value):
    path, _number = layout_copy(tmp_path, "Cw0 A B 5.096e-17", f"Cw0 A B {value}")
    check_layout(kit, get_cell(kit, "nand2_1"), path)


def test_capacitor_between_ports_no_device_uses_passes(kit, tmp_path):
    path, _number = layout_copy(tmp_path, "Cw0 A B 5.096e-17", "Cw0 VPB VNB 5.096e-17")
    check_layout(kit, get_cell(kit, "nand2_1"), path)


def test_other_element_fails(kit, tmp_path):
    path, number = layout_copy(tmp_path, "Cw0 A B 5.096e-17", "Rw0 A B 10")
    assert f"{path}:{number}: cell sky130_fd_sc_hd__nand2_1: instance Rw0 is neither a " \
        "transistor nor a capacitor" in layout_fails(kit, path)


def test_device_with_multiplier_fails(kit, tmp_path):
    old = ("X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 "
           "w=1 l=0.15")
    path, number = layout_copy(tmp_path, old, old + " m=2")
    assert f"{path}:{number}: cell sky130_fd_sc_hd__nand2_1: device X0 has parameter m" \
        in layout_fails(kit, path)


@pytest.mark.parametrize("value", ["-0.26", "big"])
def test_device_with_bad_area_fails(kit, tmp_path, value):
    old = ("X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 "
           "w=1 l=0.15")
    path, number = layout_copy(tmp_path, old, old.replace("ad=0.26", f"ad={value}"))
    assert f"{path}:{number}: cell sky130_fd_sc_hd__nand2_1: device X0" \
        in layout_fails(kit, path)


def test_drawn_netlist_with_capacitor_fails(kit, tmp_path):
    cell = get_cell(kit, "nand2_1")
    text = cell.netlist_path.read_text().replace(".ends", "Cload Y VGND 1f\n.ends")
    path = tmp_path / cell.netlist_path.name
    path.write_text(text)
    with pytest.raises(CellError, match="instance Cload is not a transistor"):
        check_netlist(kit, cell, path)
    with pytest.raises(CellError, match="instance Cw0 is not a transistor"):
        read_subckt(LAYOUT.read_text(), cell.kit_name, source=LAYOUT)


# ----------------------------------------------------------------------------
# Layout view of a cell
# ----------------------------------------------------------------------------

def test_netlist_path_follows_netlist_file(kit):
    cell = get_cell(kit, "nand2_1")
    assert cell.netlist_file is None
    assert cell.netlist_path == cell.drawn_path == cells.CELL_DIR / f"{cell.kit_name}.sp"

    view = layout_cell(cell, str(LAYOUT))
    assert view.netlist_file == LAYOUT and view.netlist_path == LAYOUT
    assert view.drawn_path == cell.drawn_path
    assert (view.name, view.kit_name, view.arcs) == (cell.name, cell.kit_name, cell.arcs)


def test_layout_view_is_checked_against_drawn(kit):
    view = layout_cell(get_cell(kit, "nand2_1"), RESIZED)
    with pytest.raises(CellError, match="reference X1 .* w=0.55"):
        check_layout(kit, view, view.netlist_path)
    check_layout(kit, layout_cell(view, LAYOUT), LAYOUT)
