# ----------------------------------------------------------------------------
# test_review_runs.py    design review findings closed by bench runs
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from collections import defaultdict

import pytest
from conftest import ROOT

from primlib import report

COPIED = ["benches", "cells", "primlib", "signoff", "templates", "pyproject.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project with its cells built, so runs here touch nothing else."""
    copy = tmp_path_factory.mktemp("project")
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, copy / name)
    built = subprocess.run([sys.executable, "-m", "primlib.build", "cells/cds_cell.toml"], cwd=copy,
                           capture_output=True, text=True, timeout=900)
    assert built.returncode == 0, built.stderr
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


def by_setting(points, name):
    """Values keyed by corner and by the setting of one parameter."""
    found = defaultdict(dict)
    for where, values in points.items():
        words = where.split()
        setting = dict(word.split("=", 1) for word in words[1:])
        found[words[0]][setting[name]] = values
    return found


def test_droop_does_not_depend_on_memory_1(project):
    """Finding 2.1: with r1 low the mirror adds nothing to out."""
    printed, rows = simulate(project, "droop", "i_first=0,40u", "vout=1.2")
    droop = {row.name: row for row in rows}["droop"].points("schematic")
    found = by_setting(droop, "i_first")
    assert sorted(found) == sorted(CORNERS), printed
    for corner, settings in found.items():
        assert len(settings) == 2, printed
        empty, full = (values[0] for values in settings.values())
        assert abs(empty - full) <= 0.05, f"{corner}: {settings}"
    print(printed)
