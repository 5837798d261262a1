# ----------------------------------------------------------------------------
# test_cells.py: drawn netlists against the kit cells
# ----------------------------------------------------------------------------

import pytest

from twigs.cells import (CellError, check_netlist, drawn_subckt, get_cell, kit_subckt,
                         read_subckt, spice_number)
from twigs.kit import load_kit


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def nand2_copy(kit, tmp_path, old, new):
    cell = get_cell(kit, "nand2_1")
    text = cell.netlist_path.read_text()
    assert old in text
    path = tmp_path / cell.netlist_path.name
    path.write_text(text.replace(old, new))
    return cell, path


# ----------------------------------------------------------------------------
# Matching cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["inv_1", "nand2_1"])
def test_drawn_cell_matches_kit(kit, name):
    cell = get_cell(kit, name)
    check_netlist(kit, cell)

    drawn, reference = drawn_subckt(cell), kit_subckt(kit, cell.kit_name)
    assert drawn.ports == reference.ports
    assert len(drawn.devices) == len(reference.devices) > 0


# ----------------------------------------------------------------------------
# Bad netlists
# ----------------------------------------------------------------------------

def test_resized_device_fails(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path,
                            "stack B VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65",
                            "stack B VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55")
    with pytest.raises(CellError) as error:
        check_netlist(kit, cell, path)
    message = str(error.value)
    assert str(path) in message and str(kit.spice) in message
    assert "sky130_fd_pr__nfet_01v8 w=0.55 l=0.15: 1 drawn, 0 in the reference" in message
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15: 1 drawn, 2 in the reference" in message


def test_removed_device_fails(kit, tmp_path):
    line = "Xpullup_b    Y     B VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15\n"
    cell, path = nand2_copy(kit, tmp_path, line, "")
    with pytest.raises(CellError, match="pfet_01v8_hvt w=1 l=0.15: 1 drawn, 2 in the reference"):
        check_netlist(kit, cell, path)


def test_missing_subckt_fails(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path, "sky130_fd_sc_hd__nand2_1 A B", "nand2_other A B")
    with pytest.raises(CellError, match="sky130_fd_sc_hd__nand2_1") as error:
        check_netlist(kit, cell, path)
    assert str(path) in str(error.value)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_kit_numbers():
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("150n") == pytest.approx(150e-9)
    assert spice_number("0.65") == pytest.approx(0.65)


def test_continuation_and_case():
    text = """* cell
.SUBCKT cell A Y
+ VDD VSS
MN1 Y A VSS VSS nch W=650000u
+ L = 150000U
.ENDS
"""
    subckt = read_subckt(text, "cell")
    assert subckt.ports == ("A", "Y", "VDD", "VSS")
    (device,) = subckt.devices
    assert (device.model, device.w, device.l) == ("nch", pytest.approx(0.65), pytest.approx(0.15))
