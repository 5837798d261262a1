# ----------------------------------------------------------------------------
# conftest.py: kit fixtures shared by the tests
# ----------------------------------------------------------------------------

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
