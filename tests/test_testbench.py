# ----------------------------------------------------------------------------
# test_testbench.py    revision 2 benches and their column load
# ----------------------------------------------------------------------------

import re

import pytest
from conftest import CASES, ROOT

from primlib import testbench
from primlib.testbench import BenchError

PIXEL = CASES / "coupling" / "run" / "netlists" / "cds_pixel.spice"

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
    with pytest.raises(BenchError, match="no column load without the extracted pixel: cannot read"):
        testbench.line_loads(tmp_path / "cds_pixel.spice")


def test_a_pixel_without_a_column_line_fails(tmp_path):
    path = tmp_path / "cds_pixel.spice"
    path.write_text(".subckt cds_pixel in out\nCw0 in out 1f\n.ends cds_pixel\n")
    with pytest.raises(BenchError, match="net col1 is not in cds_pixel"):
        testbench.line_loads(path)


def test_a_pixel_with_nothing_on_a_line_fails(tmp_path):
    path = tmp_path / "cds_pixel.spice"
    path.write_text(".subckt cds_pixel in col1 out\nCw0 in out 1f\n.ends cds_pixel\n")
    with pytest.raises(BenchError, match="puts 0 F on col1"):
        testbench.line_loads(path)


# ============================================================================
# decks
# ============================================================================

DECK = "title\n.include $ROOT/benches/timing.inc\n.include $ROOT/benches/dut.inc\n.end\n"


def test_a_deck_takes_the_pair_in_place_of_revision_1():
    text = testbench.render_deck(DECK, "cds.sp", "$ROOT/build/revision2/benches/dut.inc")
    assert text == DECK.replace("benches/dut.inc", "build/revision2/benches/dut.inc")


@pytest.mark.parametrize("deck", [DECK.replace("dut.inc", "other.inc"), DECK + DECK])
def test_a_deck_without_its_one_device_line_fails(deck):
    with pytest.raises(BenchError, match="found it"):
        testbench.render_deck(deck, "cds.sp", "dut.inc")


def test_every_bench_of_revision_1_is_rendered(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "benches"
    testbench.render(PIXEL, out, "build/revision2")
    for bench in testbench.BENCHES:
        original = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        rendered = (out / f"{bench}.sp").read_text().splitlines()
        changed = [(a, b) for a, b in zip(original, rendered) if a != b]
        assert len(original) == len(rendered) and len(changed) == 1, bench
        assert changed[0][1] == f".include $ROOT/{out.as_posix()}/dut.inc"
    dut = (out / "dut.inc").read_text()
    assert " rd rd_b vcasc vbn vpb vdd 0 cds_cell" in dut
    assert f"cidle_col1 col1 0 {15 * COL1_F:.6g}" in dut
    assert ".include $ROOT/build/revision2/spice/cds_bias.spice" in dut
