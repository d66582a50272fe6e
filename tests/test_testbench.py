# ----------------------------------------------------------------------------
# test_testbench.py    device include of the benches and its load
# ----------------------------------------------------------------------------

import re

import pytest
from conftest import CASES, ROOT

from primlib import testbench
from primlib.testbench import BenchError

PIXEL = CASES / "coupling" / "run" / "netlists" / "cds_cell.spice"

# col1 of the case pixel: 42.13 aF to r2, 1 fF to vss and 30 aF to gate1;
# out: 0.8 fF to casc2
COL1_F = 42.13e-18 + 1e-15 + 30e-18
OUT_F = 0.8e-15


def test_the_load_is_fifteen_pixels_on_each_line():
    loads = testbench.line_loads(PIXEL)
    assert loads["col1"] == pytest.approx(15 * COL1_F)
    assert loads["out"] == pytest.approx(15 * OUT_F)


def test_a_doubled_pixel_capacitance_doubles_the_load(tmp_path):
    doubled = tmp_path / "cds_pixel.spice"
    lines = []
    for line in PIXEL.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and "col1" in words[1:3]:
            line = f"{words[0]} {words[1]} {words[2]} {2 * float(re.sub('[a-zA-Z]+$', '', words[3])):g}" \
                   + re.sub(r"^[-+.\deE]+", "", words[3])
        lines.append(line)
    doubled.write_text("\n".join(lines) + "\n")
    assert testbench.line_loads(doubled)["col1"] == pytest.approx(2 * testbench.line_loads(PIXEL)["col1"])
    assert testbench.line_loads(doubled)["out"] == pytest.approx(testbench.line_loads(PIXEL)["out"])


def test_a_missing_extracted_pixel_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="no column load without the extracted cell: cannot read"):
        testbench.line_loads(tmp_path / "cds_pixel.spice")


def test_a_pixel_without_a_column_line_fails(tmp_path):
    path = tmp_path / "cds_pixel.spice"
    path.write_text(".subckt cds_pixel in out\nCw0 in out 1f\n.ends cds_pixel\n")
    with pytest.raises(BenchError, match="net col1 is not in cds_pixel"):
        testbench.line_loads(path)


def test_a_pixel_with_nothing_on_a_line_fails(tmp_path):
    path = tmp_path / "cds_pixel.spice"
    path.write_text(".subckt cds_pixel in col1 out\nCw0 in out 1f\n.ends cds_pixel\n")
    with pytest.raises(BenchError, match="the cell puts 0 F on col1"):
        testbench.line_loads(path)


# ============================================================================
# written include and its check
# ============================================================================

def written(tmp_path, loads=None, source="a test run"):
    path = tmp_path / "dut.inc"
    path.write_text(testbench.render_dut(loads or testbench.line_loads(PIXEL), source))
    return path


def test_the_include_places_the_cell_on_its_column_with_the_load(tmp_path):
    text = written(tmp_path).read_text()
    assert "xdut in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vdd 0 cds_cell" in text
    assert "xcolumn col1 out rd rd_b vbn vpb vdd 0 cds_column" in text
    assert f"cidle_col1 col1 0 {15 * COL1_F:.6g}" in text
    assert ".include $ROOT/build/spice/cds_bias.spice" in text
    assert "a test run" in text
    assert testbench.read_loads(tmp_path / "dut.inc") == pytest.approx(testbench.line_loads(PIXEL), rel=1e-6)


def test_a_fresh_include_matches_its_cell(tmp_path):
    assert testbench.compare(written(tmp_path), PIXEL) == []


@pytest.mark.parametrize("factor,misses", [(1.0011, 1), (0.9989, 1), (1.0009, 0), (0.9991, 0)])
def test_a_load_just_past_the_tolerance_either_way_is_a_miss(tmp_path, factor, misses):
    loads = testbench.line_loads(PIXEL)
    loads["out"] *= factor
    found = testbench.compare(written(tmp_path, loads), PIXEL)
    assert len(found) == misses
    assert all(miss.startswith("out:") for miss in found)


@pytest.mark.parametrize("line,match", [
    ("cidle_col1 col1 0 1.0e-13x\n", "is not a capacitance"),
    ("cidle_col1 out 0 1e-13\n", "cannot read the load line"),
    ("cidle_col1 col1 1e-13\n", "cannot read the load line"),
])
def test_a_garbled_load_line_fails(tmp_path, line, match):
    path = tmp_path / "dut.inc"
    path.write_text(line + "cidle_out out 0 1e-13\n")
    with pytest.raises(BenchError, match=match):
        testbench.read_loads(path)


def test_a_missing_load_line_or_file_fails(tmp_path):
    path = tmp_path / "dut.inc"
    path.write_text("cidle_col1 col1 0 1e-13\n")
    with pytest.raises(BenchError, match="no idle load on out"):
        testbench.read_loads(path)
    with pytest.raises(BenchError, match="cannot read"):
        testbench.read_loads(tmp_path / "none.inc")


def test_the_check_fails_on_a_stale_include(tmp_path, capsys):
    loads = testbench.line_loads(PIXEL)
    loads["col1"] *= 2
    path = written(tmp_path, loads)
    assert testbench.main(["--cell", str(PIXEL), "--check", str(path)]) == 1
    assert "FAIL col1" in capsys.readouterr().out
    assert testbench.main(["--cell", str(PIXEL), "--check", str(written(tmp_path))]) == 0


def test_the_committed_include_is_the_template_with_its_load():
    committed = ROOT / "benches" / "dut.inc"
    loads = testbench.read_loads(committed)
    source = re.search(r"extracted cell of\n\* (.*)\.\n", committed.read_text()).group(1)
    assert committed.read_text() == testbench.render_dut(loads, source)


# ============================================================================
# variant decks
# ============================================================================

DECK = "title\n.include $ROOT/benches/timing.inc\n.include $ROOT/benches/dut.inc\n.end\n"


def test_a_deck_takes_the_variant_include():
    text = testbench.render_deck(DECK, "cds.sp", "$ROOT/build/compact/benches/dut.inc")
    assert text == DECK.replace("benches/dut.inc", "build/compact/benches/dut.inc")


@pytest.mark.parametrize("deck", [DECK.replace("dut.inc", "other.inc"), DECK + DECK])
def test_a_deck_without_its_one_device_line_fails(deck):
    with pytest.raises(BenchError, match="found it"):
        testbench.render_deck(deck, "cds.sp", "dut.inc")


def test_every_bench_is_rendered_for_a_variant(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "benches"
    testbench.render_variant(PIXEL, out, "build/compact", "a test run")
    for bench in testbench.BENCHES:
        original = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        rendered = (out / f"{bench}.sp").read_text().splitlines()
        changed = [(a, b) for a, b in zip(original, rendered) if a != b]
        assert len(original) == len(rendered) and len(changed) == 1, bench
        assert changed[0][1] == f".include $ROOT/{out.as_posix()}/dut.inc"
    dut = (out / "dut.inc").read_text()
    assert ".include $ROOT/build/compact/spice/cds_bias.spice" in dut
    assert f"cidle_col1 col1 0 {15 * COL1_F:.6g}" in dut
