# ----------------------------------------------------------------------------
# conftest.py    shared fixtures and helpers of the tests
# ----------------------------------------------------------------------------

import copy
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from primlib import PRIMITIVES  # noqa: E402  (needs ROOT on the path)
from primlib.report import results as report  # noqa: E402
from primlib.study import sizing as study  # noqa: E402


def load_case(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


# ============================================================================
# the CDS cell's list and its blocks' parts
# ============================================================================

def listing():
    with open(ROOT / "cells" / "cds_cell.toml", "rb") as handle:
        return tomllib.load(handle)


def entry_of(name):
    """A copy of the list's block of this name."""
    found = [entry for entry in listing()["block"] if entry["name"] == name]
    assert len(found) == 1
    return copy.deepcopy(found[0])


def known():
    """Primitive and parameters of each cell of the list, by name."""
    return {entry["name"]: (entry["primitive"], entry["params"]) for entry in listing()["cell"]}


def parts_of(entry):
    """Each role's primitive module, checked parameters and layout, for the block's cells only."""
    found = known()
    parts = {}
    for role, name in entry["cells"].items():
        primitive, values = found[name]
        module = PRIMITIVES[primitive]
        p = module.check(name, values)
        parts[role] = (module, p, module.layout(name, p)[0])
    return parts


@pytest.fixture
def instances():
    """The primitive instances of the CDS cell, by name."""
    return {entry["name"]: entry for entry in listing()["cell"]}


# ============================================================================
# runs of the benches on a built copy of the project
# ============================================================================

@pytest.fixture(scope="session")
def project(tmp_path_factory):
    """A copy of the project with its cells built, so runs here touch nothing else."""
    copy = tmp_path_factory.mktemp("project")
    study.copy_project(ROOT, copy)
    study.build(copy)
    return copy


def simulate(project, bench, *at):
    """Run one bench on the schematic at every corner; values by point."""
    command = ["signoff", "sim", "signoff/cds_cell.toml", bench, "--schematic"]
    for item in at:
        command += ["--at", item]
    done = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = report.rows_of(project / "signoff" / "cds_cell.toml", project)
    report.read_values(project / "build" / "signoff" / f"cds_cell.sim.{bench}" / "spec" / "values.csv", rows)
    return done.stdout, rows
