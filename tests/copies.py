# ----------------------------------------------------------------------------
# copies.py: project copies for tests that run the main job
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path, name="project"):
    """A copy of the sources that the main job reads, with its own build folder."""
    copy = tmp_path / name
    for part in ("twigs", "decks", "kits", "cells", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def environment(copy, **extra):
    return dict(os.environ, TWIGS_CACHE=str(copy / "cache"), PYTHONPATH=str(copy), **extra)


def run_in(copy, *arguments, **extra):
    return subprocess.run([sys.executable, *arguments], cwd=copy,
                          env=environment(copy, **extra), capture_output=True, text=True,
                          check=False)


def start_in(copy, *arguments, **extra):
    return subprocess.Popen([sys.executable, *arguments], cwd=copy,
                            env=environment(copy, **extra), stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
