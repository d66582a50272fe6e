# ----------------------------------------------------------------------------
# conftest.py    shared fixtures of the primitive tests
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def load_case(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def instances():
    """The primitive instances of the CDS cell, by name."""
    with open(ROOT / "cells" / "cds_cell.toml", "rb") as handle:
        listing = tomllib.load(handle)
    return {entry["name"]: entry for entry in listing["cell"]}
