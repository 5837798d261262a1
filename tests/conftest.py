# ----------------------------------------------------------------------------
# conftest.py: kit fixtures shared by the tests
# ----------------------------------------------------------------------------

import os

# One thread for OpenBLAS and OpenMP in each xdist worker, set before numpy loads. With
# a thread on every core in every worker, a numpy fit ran many times slower than in a
# serial run.
if os.environ.get("PYTEST_XDIST_WORKER"):
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
        os.environ.setdefault(name, "1")

import pytest

from twigs.kit import load_kit
from twigs.liberty import read_header


@pytest.fixture(scope="session")
def kit():
    return load_kit()


@pytest.fixture(scope="session")
def corner(kit):
    return kit.corner("tt")


@pytest.fixture(scope="session")
def header(corner):
    return read_header(corner.liberty)


# Slow tests go first, so that no worker starts one near the end of the run.
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("slow") is None)
