# ----------------------------------------------------------------------------
# test_cds_cell.py    release cell list, its column block and bench bias
# ----------------------------------------------------------------------------

from collections import Counter

import pytest
from conftest import ROOT, entry_of
from shapes import subcircuits

from primlib import build

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PORTS = ("in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b "
         "vcasc vdd vss").split()
COLUMN_PORTS = "col1 out rd rd_b vbn vpb vdd vss".split()


def rendered():
    checked, blocks = build.load(ROOT / "cells" / "cds_cell.toml")
    return dict(build.render_blocks(checked, blocks))


# ============================================================================
# netlists
# ============================================================================

def test_the_cell_is_the_pixel_and_the_column_sits_at_its_foot():
    files = rendered()
    assert set(files) == {"cds_cell", "cds_column", "cds_bias", "cds_array", "cds_cell_first", "cds_column_first"}
    assert subcircuits(files["cds_cell"])["cds_cell"][0] == PORTS
    assert subcircuits(files["cds_column"])["cds_column"][0] == COLUMN_PORTS
    assert entry_of("cds_cell")["block"] == "compact_pixel"


def test_every_subcircuit_used_is_in_its_file():
    for file, text in rendered().items():
        cells = subcircuits(text)
        for name, (_, lines) in cells.items():
            for words in lines:
                model = [w for w in words if "=" not in w][-1]
                assert model in cells or model in (NFET, PFET), f"{file}: {name}: {model} is not defined"


def test_no_ideal_element_in_a_block():
    for file, text in rendered().items():
        for name, (_, lines) in subcircuits(text).items():
            for words in lines:
                assert words[0][0] == "x", f"{file}: {name}: {words[0]} is not a transistor or a subcircuit"


def test_bias_replicates_the_column():
    files = rendered()
    column = subcircuits(files["cds_column"])
    bias = subcircuits(files["cds_bias"])
    assert bias["cds_bias"][0] == ["vbn", "vpb", "vdd", "vss"]
    assert set(bias) == {"cds_bias"}
    sizes = {words[0]: [w for w in words if "=" in w] for words in bias["cds_bias"][1]}
    column_sizes = {words[0]: [w for w in words if "=" in w] for words in column["cds_column"][1]}
    assert sizes["xsink"] == column_sizes["xsink"] and sizes["xsink_on"] == column_sizes["xsink_on"]

    # every mirror finger of both halves, diode-connected
    mirror = next(words[-1] for words in column["cds_column"][1] if words[0] == "xmirror")
    fingers = Counter(tuple(w for w in words if "=" in w) for words in column[mirror][1] if words[0].startswith("xpair"))
    replica = Counter(tuple(w for w in words if "=" in w) for words in bias["cds_bias"][1]
                      if words[0].startswith("xmirror"))
    assert replica == fingers
    for words in bias["cds_bias"][1]:
        if words[0].startswith("xmirror"):
            assert words[1:6] == ["vpb", "vpb", "vdd", "vdd", PFET]


# ============================================================================
# build
# ============================================================================

def write_listing(path, blocks):
    text = (ROOT / "cells" / "cds_cell.toml").read_text()
    head = text[:text.index("[[block]]")]
    lines = []
    for block in blocks:
        lines.append("[[block]]")
        for key, value in block.items():
            if isinstance(value, dict):
                inner = ", ".join(f"{k} = {v!r}".replace("'", '"') for k, v in value.items())
                lines.append(f"{key} = {{ {inner} }}")
            else:
                lines.append(f'{key} = "{value}"')
    path.write_text(head + "\n".join(lines) + "\n")


def test_build_writes_the_blocks_and_the_bias(tmp_path):
    listing_path = tmp_path / "cells.toml"
    write_listing(listing_path, [entry_of("cds_cell"), entry_of("cds_column")])
    checked, blocks = build.load(listing_path)
    files = dict(build.render_blocks(checked, blocks))
    assert set(files) == {"cds_cell", "cds_column", "cds_bias"}
    assert files["cds_cell"].startswith("* cds_cell")


@pytest.mark.parametrize("change", [{"block": "nokind"}, {"name": "switch_dummy_column"}, {"bias": "1bias"},
                                    {"block": "compact_pixel", "cells": entry_of("cds_cell")["cells"]}])
def test_build_refuses_a_bad_column_block(tmp_path, change):
    listing_path = tmp_path / "cells.toml"
    write_listing(listing_path, [entry_of("cds_cell"), dict(entry_of("cds_column"), **change)])
    out = tmp_path / "out"
    assert build.main([str(listing_path), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))


def test_a_cell_without_a_bench_bias_refuses_one(tmp_path):
    listing_path = tmp_path / "cells.toml"
    write_listing(listing_path, [dict(entry_of("cds_cell"), bias="cds_bias")])
    out = tmp_path / "out"
    assert build.main([str(listing_path), "--out", str(out)]) == 2
