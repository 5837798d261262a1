# ----------------------------------------------------------------------------
# test_checks.py: CI verdict and OpenSTA read scripts
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CLEAN = """library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (buffer) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "A"; }
  }
}
"""


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def verdict(tmp_path, text):
    path = tmp_path / "signoff.out"
    if text is not None:
        path.write_text(text)
    return subprocess.run(["bash", str(ROOT / ".ci" / "verdict"), str(path)],
                          capture_output=True, text=True, check=False).returncode


@pytest.mark.parametrize("last, accepted", [
    ("SIGNOFF PASS", True),
    ("SIGNOFF PASS twigs (signed off)", True),
    ("SIGNOFF OPEN twigs (not signed off): 4 passed; open: liberty", True),
    ("SIGNOFF FAIL twigs (not signed off)", False),
    ("SIGNOFF PARTIAL twigs", False),
    ("SIGNOFF ERROR twigs", False),
    ("SIGNOFF OPENED", False),
    (" SIGNOFF PASS", False),
])
def test_verdict_last_line(tmp_path, last, accepted):
    assert (verdict(tmp_path, f"PASS  arcs\n{last}\n\n") == 0) == accepted


def test_verdict_only_last_line_counts(tmp_path):
    assert verdict(tmp_path, "SIGNOFF PASS\nSIGNOFF FAIL twigs\n") != 0


@pytest.mark.parametrize("text", [None, "", "\n\n"])
def test_verdict_without_output(tmp_path, text):
    assert verdict(tmp_path, text) != 0


# ----------------------------------------------------------------------------
# OpenSTA read of every written library
# ----------------------------------------------------------------------------

def read_libs(tmp_path, libraries):
    shutil.copytree(ROOT / "sta", tmp_path / "sta")
    for name, text in libraries.items():
        path = tmp_path / "build" / "lib" / "tt" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    done = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "sta" / "read_libs.tcl")],
                          capture_output=True, text=True, check=False)
    return done.returncode, done.stdout + done.stderr


def test_read_libs_clean(tmp_path):
    status, output = read_libs(tmp_path, {"small.lib": CLEAN})
    assert status == 0, output
    assert "PASS" in output


def test_read_libs_syntax_error(tmp_path):
    status, output = read_libs(tmp_path, {"small.lib": CLEAN.replace("area : 1;", "area : ;")})
    assert status != 0


def test_read_libs_warning(tmp_path):
    # a table whose values do not fill its index draws a message from OpenSTA
    broken = CLEAN.replace('function : "A"; }', 'function : "A";\n'
                           '      timing () { related_pin : "A";\n'
                           '        cell_rise (scalar) { values ("0.1"); }\n'
                           '        rise_transition (scalar) { values ("0.1"); }\n'
                           '        cell_fall (nosuch) { values ("0.1"); } } }')
    status, output = read_libs(tmp_path, {"small.lib": broken})
    assert status != 0, output


def test_read_libs_none_found(tmp_path):
    status, output = read_libs(tmp_path, {})
    assert status != 0
    assert "no Liberty" in output
