# ----------------------------------------------------------------------------
# test_abutment.py    pixels and column blocks abutted in Magic
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import ROOT

from primlib import build
from primlib.blocks import cds_column, cds_pixel

MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("abutment")
    assert build.main([str(ROOT / "cells" / "cds_cell.toml"), "--out", str(out)]) == 0
    checked, blocks = build.load(ROOT / "cells" / "cds_cell.toml")
    made = build.render(checked)
    drawn = {}
    for name, kind, cells, sizes, _ in blocks:
        if kind in ("cds_pixel", "cds_column"):
            module = {"cds_pixel": cds_pixel, "cds_column": cds_column}[kind]
            drawn[name] = module.layout(name, sizes, build.block_parts(checked, made, cells))[0].bbox()
    return out, drawn


def drc_count(folder, places):
    """Magic's DRC count over cells placed at (name, dx, dy) in nm."""
    lines = ["drc off", "snap internal", "cellname create tile", "load tile"]
    for name, dx, dy in places:
        lines += ["box 0 0 0 0", f"getcell {name} child 0 0 parent {dx / 1000:.3f}um {dy / 1000:.3f}um"]
    lines += ["select top cell", "expand", "drc style drc(full)", "drc on", "drc check", "drc catchup",
              "select top cell", 'puts "DRCCOUNT [drc list count total]"', "quit -noprompt", ""]
    script = folder / "tile.tcl"
    script.write_text("\n".join(lines))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.findall(r"^DRCCOUNT (\d+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return int(found[0])


def tile(folder, pixel, column, gap=0):
    """Magic's DRC count over two columns of two pixels, each column on its block."""
    x0, y0, x1, y1 = pixel
    width, height = x1 - x0 + gap, y1 - y0 + gap
    column_dy = y0 - (column[3] - cds_column.IMPLANT) - gap
    places = [("cds_cell_first", dx, dy) for dx in (0, width) for dy in (0, height)]
    places += [("cds_column_first", x0 - column[0] + dx, column_dy) for dx in (0, width)]
    return drc_count(folder, places)


def side_by_side(folder, name, column, gap=0):
    """Magic's DRC count over two column blocks side by side at their width."""
    x0, _, x1, _ = column
    return drc_count(folder, [(name, -x0, 0), (name, x1 - 2 * x0 + gap, 0)])


def test_magic_and_kit_are_there():
    assert shutil.which("magic"), "Magic is not on the path"
    assert MAGICRC.is_file(), f"no {MAGICRC}"


def test_pixels_abut_both_ways_over_their_columns(built):
    out, drawn = built
    assert tile(out / "mag", drawn["cds_cell_first"], drawn["cds_column_first"]) == 0


def test_pixels_70_nm_apart_are_caught(built):
    out, drawn = built
    assert tile(out / "mag", drawn["cds_cell_first"], drawn["cds_column_first"], gap=70) > 0


def test_columns_at_20_um_abut_side_by_side(built):
    out, drawn = built
    x0, _, x1, _ = drawn["cds_column"]
    assert (x0, x1) == (0, 20000)
    assert side_by_side(out / "mag", "cds_column", drawn["cds_column"]) == 0


def test_columns_at_20_um_70_nm_apart_are_caught(built):
    out, drawn = built
    assert side_by_side(out / "mag", "cds_column", drawn["cds_column"], gap=70) > 0
