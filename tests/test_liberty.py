# ----------------------------------------------------------------------------
# test_liberty.py: Liberty header, cell and table reading
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from twigs.liberty import LibertyError, read_cells, read_header, require_whole, split_cells

INVERTER = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
REQUIRED = [
    "time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]

# small cell, four corners of every interval differ
PROBE = """\
    cell ("probe") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.1, 0.5, 1.0");
                    index_2("0.01, 0.02, 0.05");
                    values("1.0, 2.0, 4.0", \\
                           "3.0, 5.0, 9.0", \\
                           "4.0, 8.0, 17.0");
                }
            }
        }
    }
"""
TEMPLATE = """\
    lu_table_template ("probe_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 0.5, 1.0");
        index_2("0.01, 0.02, 0.05");
    }
"""


@pytest.fixture(scope="module")
def kit():
    return (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
            / "sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture(scope="module")
def header_text(kit):
    return read_header(kit).header_text


@pytest.fixture(scope="module")
def inverter(kit):
    return read_cells(kit, [INVERTER])[INVERTER]


def write(tmp_path, text):
    path = tmp_path / "probe.lib"
    path.write_text(text)
    return path


def replace_line(text, attribute, line):
    return re.sub(rf"^[ \t]*{attribute}\b.*\n", lambda _: line, text, flags=re.M)


def probe_table(tmp_path, header_text, cell=PROBE):
    path = write(tmp_path, header_text + cell + "}\n")
    return read_cells(path, ["probe"])["probe"].timings[0].tables["cell_rise"]


def table_line(path):
    return 1 + next(number for number, text in enumerate(path.read_text().splitlines())
                    if "cell_rise" in text)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_kit_header(kit):
    header = read_header(kit)
    assert header.time_unit == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.delay_threshold == 0.5
    assert (header.slew_lower, header.slew_upper) == (0.2, 0.8)
    assert header.slew_derate_from_library == 1.0


def test_header_copy_reads(tmp_path, header_text):
    assert read_header(write(tmp_path, header_text + "}\n")).time_unit == pytest.approx(1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("attribute", REQUIRED)
def test_header_missing_attribute(tmp_path, header_text, attribute):
    path = write(tmp_path, replace_line(header_text, attribute, "") + "}\n")
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}.*{attribute}"):
        read_header(path)


@pytest.mark.parametrize("attribute, line", [
    ("time_unit",                "time_unit : \"1nx\";\n"),
    ("capacitive_load_unit",     "capacitive_load_unit(1.0, \"pv\");\n"),
    ("input_threshold_pct_rise", "input_threshold_pct_rise : fifty;\n"),
    ("slew_derate_from_library", "slew_derate_from_library : 1.0.0;\n"),
])
def test_header_garbled_value(tmp_path, header_text, attribute, line):
    path = write(tmp_path, replace_line(header_text, attribute, line) + "}\n")
    with pytest.raises(LibertyError, match=attribute):
        read_header(path)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_split_cells(kit):
    found = split_cells(kit, [INVERTER, NAND, "sky130_fd_sc_hd__made_up_1"])
    assert set(found) == {INVERTER, NAND}
    assert found[NAND].startswith(f'cell ("{NAND}")') and found[NAND].endswith("}")


def test_read_inverter(inverter):
    assert inverter.pins["A"].capacitance == 0.002302
    timing, = inverter.timings
    assert (timing.pin, timing.related_pin, timing.timing_sense) == ("Y", "A", "negative_unate")
    assert timing.tables["cell_rise"].values.shape == (7, 7)


def test_split_arcs_kept(kit):
    cell = read_cells(kit, ["sky130_fd_sc_hd__xor2_1"])["sky130_fd_sc_hd__xor2_1"]
    arcs = sorted((timing.related_pin, timing.timing_sense) for timing in cell.timings)
    assert arcs == [("A", "negative_unate"), ("A", "positive_unate"),
                    ("B", "negative_unate"), ("B", "positive_unate")]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    for reader in (read_header, lambda p: split_cells(p, [INVERTER]),
                   lambda p: read_cells(p, [INVERTER])):
        with pytest.raises(LibertyError, match="absent.lib"):
            reader(path)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_at_load_on_index_point(inverter):
    table = inverter.timings[0].tables["cell_rise"]
    assert table.at_load(0, 0.0095206200) == 0.0728467000


def test_at_load_between_points(inverter):
    table = inverter.timings[0].tables["cell_rise"]
    load = 0.006

    # row 0, load points 0.00356533 and 0.00952062 as printed in the kit
    slope = (0.0728467000 - 0.0388749000) / (0.0095206200 - 0.0035653300)
    assert table.at_load(0, load) == pytest.approx(0.0388749000 + (load - 0.0035653300) * slope,
                                                   rel=1e-12)


@pytest.mark.parametrize("load", [0.0004, 0.2])
def test_at_load_outside(inverter, load):
    table = inverter.timings[0].tables["cell_rise"]
    with pytest.raises(LibertyError, match=rf"{re.escape(f'{table.file}:{table.line}')}.*{load}"):
        table.at_load(0, load)


def test_bilinear_off_grid(tmp_path, header_text):
    table = probe_table(tmp_path, header_text)
    transitions, loads = [0.1, 0.5, 1.0], [0.01, 0.02, 0.05]
    y = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [4.0, 8.0, 17.0]]
    for transition, load, i, j in [(0.3, 0.015, 0, 0), (0.8, 0.035, 1, 1)]:
        t = (transition - transitions[i]) / (transitions[i + 1] - transitions[i])
        u = (load - loads[j]) / (loads[j + 1] - loads[j])
        expected = ((1 - t) * (1 - u) * y[i][j] + t * (1 - u) * y[i + 1][j]
                    + t * u * y[i + 1][j + 1] + (1 - t) * u * y[i][j + 1])
        assert table.bilinear(transition, load) == pytest.approx(expected, rel=1e-12)
    assert table.bilinear(0.8, 0.035) == pytest.approx(10.3, rel=1e-12)


@pytest.mark.parametrize("transition, load", [(0.05, 0.02), (0.5, 0.06)])
def test_bilinear_outside(tmp_path, header_text, transition, load):
    with pytest.raises(LibertyError, match="outside"):
        probe_table(tmp_path, header_text).bilinear(transition, load)


def test_indices_from_template(tmp_path, header_text):
    cell = re.sub(r'.*index_\d\(.*\n', "", PROBE).replace("del_1_7_7", "probe_3x3")
    table = probe_table(tmp_path, header_text + TEMPLATE, cell)
    assert list(table.index_2) == [0.01, 0.02, 0.05]
    assert table.bilinear(0.8, 0.035) == pytest.approx(10.3, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    ('"4.0, 8.0, 17.0"', '"4.0, 8.0"'),
    ('"3.0, 5.0, 9.0"',  '"3.0, 5.0, nine"'),
    ('"0.1, 0.5, 1.0"',  '"0.1, 1.0, 0.5"'),
])
def test_garbled_table(tmp_path, header_text, old, new):
    path = write(tmp_path, header_text + PROBE.replace(old, new) + "}\n")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{table_line(path)}:")):
        read_cells(path, ["probe"])


# ----------------------------------------------------------------------------
# Whole library
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("before, after", [
    ("", ""), ("/* generated */\n", "\n/* end */\n"), ("\n\n", "// note\n")])
def test_whole_library_accepted(tmp_path, header_text, before, after):
    path = write(tmp_path, before + header_text + PROBE + "}\n" + after)
    assert list(read_cells(path, ["probe"])) == ["probe"]


def test_truncated_library_refused(tmp_path, kit):
    """Cut after the inverter's group: the inverter itself is whole, the library is not."""
    text = kit.read_text()
    start = text.index(f'cell ("{INVERTER}")')
    cut = text.index('cell ("', start + 10)
    path = write(tmp_path, text[:cut])
    with pytest.raises(LibertyError, match="no closing brace; the file is cut short"):
        read_cells(path, [INVERTER])


@pytest.mark.parametrize("tail, message", [
    ("}\n}\n", "text after the library group"),
    ("}\nlibrary (second) { }\n", "text after the library group")])
def test_text_after_the_library(tmp_path, header_text, tail, message):
    path = write(tmp_path, header_text + PROBE + tail)
    line = 1 + (header_text + PROBE + "}\n").count("\n")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: {message}")):
        read_cells(path, ["probe"])


@pytest.mark.parametrize("text, line", [
    ("cell (x) { }\n", 1), ("/* a */\n\ncell (x) { }\n", 3), ("", 1)])
def test_not_a_library_group(text, line):
    with pytest.raises(LibertyError, match=re.escape(f"probe.lib:{line}: expected a library")):
        require_whole(text, "probe.lib")
