# ----------------------------------------------------------------------------
# test_checks.py: CI verdict on signoff's last line
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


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
