# ----------------------------------------------------------------------------
# test_cells.py: drawn netlists against the kit cells
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from twigs.cells import (CellError, Device, Subckt, check_netlist, compare_connections,
                         drawn_subckt, get_cell, kit_subckt, read_subckt, series_depth,
                         spice_number)
from twigs.kit import load_kit


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def nand2_copy(kit, tmp_path, *changes):
    """Drawn nand2_1 written to tmp_path with each (old, new) text change made."""
    return drawn_copy(kit, tmp_path, "nand2_1", *changes)


def drawn_copy(kit, tmp_path, name, *changes):
    """A drawn cell written to tmp_path with each (old, new) text change made."""
    cell = get_cell(kit, name)
    text = cell.netlist_path.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / cell.netlist_path.name
    path.write_text(text)
    return cell, path


def check_fails(kit, cell, path):
    with pytest.raises(CellError) as error:
        check_netlist(kit, cell, path)
    message = str(error.value)
    assert str(path) in message and str(kit.spice) in message
    return message


# ----------------------------------------------------------------------------
# Matching cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "nor3_1", "a21oi_1", "xor2_1", "mux2i_1",
                                  "buf_1"])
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
                            ("stack B VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65",
                             "stack B VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55"))
    with pytest.raises(CellError) as error:
        check_netlist(kit, cell, path)
    message = str(error.value)
    assert str(path) in message and str(kit.spice) in message
    assert "sky130_fd_pr__nfet_01v8 w=0.55 l=0.15: 1 drawn, 0 in the reference" in message
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15: 1 drawn, 2 in the reference" in message


def test_removed_device_fails(kit, tmp_path):
    line = "Xpullup_b    Y     B VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15\n"
    cell, path = nand2_copy(kit, tmp_path, (line, ""))
    with pytest.raises(CellError, match="pfet_01v8_hvt w=1 l=0.15: 1 drawn, 2 in the reference"):
        check_netlist(kit, cell, path)


def test_missing_subckt_fails(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path, ("sky130_fd_sc_hd__nand2_1 A B", "nand2_other A B"))
    with pytest.raises(CellError, match="sky130_fd_sc_hd__nand2_1") as error:
        check_netlist(kit, cell, path)
    assert str(path) in str(error.value)


# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------

def test_exchanged_stack_fails(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path,
                            ("Xpulldown_a  Y     A stack", "Xpulldown_a  Y     B stack"),
                            ("Xpulldown_b  stack B VGND", "Xpulldown_b  stack A VGND"))
    message = check_fails(kit, cell, path)
    assert "connections differ under every mapping of internal nets" in message
    assert ("drawn Xpulldown_a (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 gate B between Y "
            "and stack, bulk VNB) has no counterpart") in message
    assert ("drawn Xpulldown_b (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 gate A between stack "
            "and VGND, bulk VNB) has no counterpart") in message
    assert message.count("reference X") == 2


def test_exchanged_source_and_drain_passes(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path,
                            ("Xpulldown_b  stack B VGND ", "Xpulldown_b  VGND  B stack"))
    check_netlist(kit, cell, path)


def test_renamed_internal_net_passes(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path,
                            ("A stack VNB", "A mid   VNB"),
                            ("Xpulldown_b  stack B", "Xpulldown_b  mid   B"))
    assert drawn_subckt(cell, path).devices[3].drain == "mid"
    check_netlist(kit, cell, path)


def test_gate_on_other_port_fails(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path,
                            ("Xpullup_b    Y     B VPWR", "Xpullup_b    Y     A VPWR"))
    message = check_fails(kit, cell, path)
    assert "drawn Xpullup_b (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 gate A" in message
    assert "reference X1 (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 gate B" in message


def test_extra_internal_net_fails(kit, tmp_path):
    cell, path = nand2_copy(kit, tmp_path,
                            ("Xpulldown_b  stack B", "Xpulldown_b  split B"))
    message = check_fails(kit, cell, path)
    assert "internal nets differ in number: 2 drawn (stack, split), 1 in the reference" in message
    assert "split to nothing" in message
    assert "has no counterpart" in message


def test_buf1_output_stage_from_input_fails(kit, tmp_path):
    cell, path = drawn_copy(kit, tmp_path, "buf_1",
                            ("Xpullup_out   X   mid", "Xpullup_out   X   A  "),
                            ("Xpulldown_out X   mid", "Xpulldown_out X   A  "))
    message = check_fails(kit, cell, path)
    assert "connections differ under every mapping of internal nets" in message
    assert ("drawn Xpullup_out (sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 gate A between X "
            "and VPWR, bulk VPB) has no counterpart") in message
    assert ("drawn Xpulldown_out (sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 gate A between X "
            "and VGND, bulk VNB) has no counterpart") in message
    assert message.count("reference X") == 2


def test_kit_nor3_exchanged_stack_fails(kit):
    reference = kit_subckt(kit, "sky130_fd_sc_hd__nor3_1")
    assert compare_connections(reference, reference) == []

    # A and C exchanged in the PMOS stack only
    exchange = {"A": "C", "C": "A"}
    devices = [replace(device, gate=exchange.get(device.gate, device.gate))
               if device.model.startswith("sky130_fd_pr__pfet") else device
               for device in reference.devices]
    assert devices != reference.devices
    swapped = replace(reference, devices=devices)

    differences = compare_connections(swapped, reference)
    assert differences
    unmatched = [line for line in differences if line.endswith("has no counterpart")]
    assert any(line.startswith("drawn ") and "gate A" in line for line in unmatched)
    assert any(line.startswith("drawn ") and "gate C" in line for line in unmatched)
    assert all("pfet" in line for line in unmatched)


def test_a21oi_exchanged_nmos_stack_fails(kit, tmp_path):
    """A1 and A2 exchanged in the NMOS stack only: A2 next to the output."""
    cell, path = drawn_copy(kit, tmp_path, "a21oi_1",
                            ("Xpulldown_a1 Y      A1 stack", "Xpulldown_a1 Y      A2 stack"),
                            ("Xpulldown_a2 stack  A2 VGND", "Xpulldown_a2 stack  A1 VGND"))
    message = check_fails(kit, cell, path)
    assert "connections differ under every mapping of internal nets" in message
    assert ("drawn Xpulldown_a1 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 gate A2 between Y "
            "and stack, bulk VNB) has no counterpart") in message
    assert ("drawn Xpulldown_a2 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 gate A1 between stack "
            "and VGND, bulk VNB) has no counterpart") in message


def test_xor2_exchanged_output_stack_fails(kit, tmp_path):
    """A and B exchanged in the output stage's NMOS stack: B next to ground."""
    cell, path = drawn_copy(kit, tmp_path, "xor2_1",
                            ("Xout_pulldown_b  X       B     stack",
                             "Xout_pulldown_b  X       A     stack"),
                            ("Xout_pulldown_a  stack   A     VGND",
                             "Xout_pulldown_a  stack   B     VGND"))
    message = check_fails(kit, cell, path)
    assert "connections differ under every mapping of internal nets" in message
    assert ("drawn Xout_pulldown_b (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 gate A between X "
            "and stack, bulk VNB) has no counterpart") in message


def test_mux2i_exchanged_select_fails(kit, tmp_path):
    """S and its inverse exchanged in the A0 branch's pull-up: A0 passed while S is high."""
    cell, path = drawn_copy(kit, tmp_path, "mux2i_1",
                            ("Xa0_pullup_s     top0    S     VPWR",
                             "Xa0_pullup_s     top0    s_n   VPWR"),
                            ("Xa1_pullup_s     top1    s_n   VPWR",
                             "Xa1_pullup_s     top1    S     VPWR"))
    message = check_fails(kit, cell, path)
    assert "connections differ under every mapping of internal nets" in message
    assert "drawn Xa0_pullup_s (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 gate s_n" in message


# ----------------------------------------------------------------------------
# Series depth
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, depth", [("inv_1", 1), ("nand2_1", 2), ("nor3_1", 3),
                                         ("a21oi_1", 2), ("xor2_1", 2), ("mux2i_1", 2),
                                         ("buf_1", 1)])
def test_series_depth_of_drawn_cells(kit, name, depth):
    cell = get_cell(kit, name)
    assert series_depth(drawn_subckt(cell), cell.output, ("VPWR", "VGND")) == depth


def chain(*devices, ports=("A", "B", "Y", "VDD", "VSS")):
    return Subckt(name="chain", ports=ports,
                  devices=[Device(name=f"X{index}", drain=drain, gate=gate, source=source,
                                  bulk="VSS", model="nfet", w=1.0, l=0.15)
                           for index, (drain, gate, source) in enumerate(devices)])


def test_series_depth_takes_the_longest_path_in_either_order():
    short, long = ("Y", "A", "VSS"), [("Y", "A", "n1"), ("n1", "B", "n2"), ("n2", "A", "VSS")]
    assert series_depth(chain(short, *long), "Y", ("VSS",)) == 3
    assert series_depth(chain(*long, short), "Y", ("VSS",)) == 3
    # source and drain written the other way round
    flipped = [(source, gate, drain) for drain, gate, source in long]
    assert series_depth(chain(*flipped), "Y", ("VSS",)) == 3


def test_series_depth_stops_at_rails_and_ports():
    # a path through the input port B or on past the first rail is no path
    subckt = chain(("Y", "A", "B"), ("B", "A", "VSS"), ("Y", "A", "VDD"), ("VDD", "A", "n1"),
                   ("n1", "A", "VSS"))
    assert series_depth(subckt, "Y", ("VDD", "VSS")) == 1


def test_series_depth_without_a_path_fails():
    with pytest.raises(CellError, match="no channel path from Y"):
        series_depth(chain(("Y", "A", "n1"), ("n1", "B", "n1")), "Y", ("VSS",))
    with pytest.raises(CellError, match="output Z is not a port"):
        series_depth(chain(("Y", "A", "VSS")), "Z", ("VSS",))


def test_too_many_internal_nets_refused():
    devices = [Device(name=f"X{index}", drain=f"n{index}", gate="A", source=f"n{index + 1}",
                      bulk="VNB", model="nfet", w=0.65, l=0.15) for index in range(9)]
    chain = Subckt(name="chain", ports=("A", "VNB"), devices=devices)
    with pytest.raises(CellError, match="10 internal nets; at most 8"):
        compare_connections(chain, chain)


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
