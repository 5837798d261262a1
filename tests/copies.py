# ----------------------------------------------------------------------------
# copies.py: project copies and caches for tests that simulate
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

from twigs import flow

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path, name="project"):
    """A copy of the sources that the main job reads, with its own build folder."""
    copy = tmp_path / name
    for part in ("twigs", "decks", "kits", "cells", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


# The build folder is named, so that a TWIGS_BUILD of the caller never leads a copy's
# run into a folder that other tests share.
def environment(copy, **extra):
    return dict(os.environ, TWIGS_BUILD=str(copy / "build"), TWIGS_CACHE=str(copy / "cache"),
                PYTHONPATH=str(copy), **extra)


def run_in(copy, *arguments, **extra):
    return subprocess.run([sys.executable, *arguments], cwd=copy,
                          env=environment(copy, **extra), capture_output=True, text=True,
                          check=False)


def start_in(copy, *arguments, **extra):
    return subprocess.Popen([sys.executable, *arguments], cwd=copy,
                            env=environment(copy, **extra), stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


# ----------------------------------------------------------------------------
# Cache of the main job
# ----------------------------------------------------------------------------

def run_cache():
    """The cache of the main job: TWIGS_CACHE, else the cache in the build folder."""
    return flow.cache_folder(flow.build_root())


def link_or_copy(source, target):
    try:
        os.link(source, target)
    except OSError:
        shutil.copy2(source, target)


def cache_copy(folder):
    """A cache of its own for one test, holding every entry of the main job's cache.

    Entries are hard links where the file system allows. The pool writes an entry to a
    temporary name and renames it, so a run on the copy never changes the main job's
    files; a test that garbles an entry in place must not use a copy. Without a main
    job the copy is empty and the test runs every deck itself.
    """
    source = run_cache()
    if source.is_dir():
        shutil.copytree(source, folder, copy_function=link_or_copy, dirs_exist_ok=True,
                        ignore=shutil.ignore_patterns("*.tmp*", ".probe*"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder
