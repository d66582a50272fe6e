# ----------------------------------------------------------------------------
# test_views.py    symbols, test schematic and LEF of the CDS blocks
# ----------------------------------------------------------------------------

import shutil

import pytest
from conftest import ROOT

from primlib.views import lef, ports, symbol
from primlib.views.lef import LefError
from primlib.views.ports import PortError
from primlib.views.symbol import SymbolError

VIEWS = ROOT / "views"
DUT = ROOT / "benches" / "dut.inc"


@pytest.fixture(scope="module")
def handed():
    return ports.directions(ports.rendered_ports())


# ============================================================================
# Ports
# ============================================================================

def test_the_ports_are_those_of_the_rendered_subcircuits(handed):
    assert list(handed["cds_cell"]) == ["in", "col1", "out", "w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b",
                                        "park", "park_b", "r1", "r1_b", "r2", "r2_b", "vcasc", "vdd", "vss"]
    assert list(handed["cds_column"]) == ["col1", "out", "rd", "rd_b", "vbn", "vpb", "vdd", "vss"]


def test_a_port_table_in_another_order_fails(tmp_path):
    text = (VIEWS / "ports.toml").read_text().replace('vdd    = ["inout",  "power"]\nvss    = ["inout",  "ground"]\n\n[cds_column]',
                                                     'vss    = ["inout",  "ground"]\nvdd    = ["inout",  "power"]\n\n[cds_column]')
    path = tmp_path / "ports.toml"
    path.write_text(text)
    with pytest.raises(PortError, match="cds_cell lists"):
        ports.directions(ports.rendered_ports(), path)


def test_a_port_missing_from_the_table_fails(tmp_path):
    path = tmp_path / "ports.toml"
    path.write_text((VIEWS / "ports.toml").read_text().replace('vpb    = ["input",  "analog"]\n', ""))
    with pytest.raises(PortError, match="cds_column lists"):
        ports.directions(ports.rendered_ports(), path)


def test_an_unknown_direction_fails(tmp_path):
    path = tmp_path / "ports.toml"
    path.write_text((VIEWS / "ports.toml").read_text().replace('rd     = ["input",', 'rd     = ["sideways",'))
    with pytest.raises(PortError, match="cds_column.rd must be"):
        ports.directions(ports.rendered_ports(), path)


def test_a_garbled_port_table_fails(tmp_path):
    path = tmp_path / "ports.toml"
    path.write_text("[cds_cell\nin = ")
    with pytest.raises(PortError, match="ports.toml"):
        ports.directions(ports.rendered_ports(), path)


def test_a_netlist_without_the_subcircuit_fails():
    with pytest.raises(PortError, match="defines cds_cell 0 times"):
        ports.subcircuit_ports(".subckt cds_column a b\n.ends\n", "cds_cell")


# ============================================================================
# Symbols
# ============================================================================

@pytest.mark.parametrize("cell", ["cds_cell", "cds_column"])
def test_the_symbol_pins_are_the_subcircuit_ports_in_order(handed, cell):
    symbol.check_symbol((VIEWS / f"{cell}.sym").read_text(), handed[cell])


def test_the_committed_views_are_those_the_generator_writes(tmp_path):
    symbol.write(tmp_path)
    for name in ("cds_cell.sym", "cds_column.sym", "cds_cell_test.sch"):
        assert (tmp_path / name).read_text() == (VIEWS / name).read_text(), name


def test_a_renamed_pin_fails(handed):
    text = (VIEWS / "cds_cell.sym").read_text().replace("{name=r2_b dir=in}", "{name=r2b dir=in}")
    with pytest.raises(SymbolError, match="pins"):
        symbol.check_symbol(text, handed["cds_cell"])


def test_a_missing_pin_fails(handed):
    lines = [line for line in (VIEWS / "cds_column.sym").read_text().splitlines() if "{name=vpb " not in line]
    with pytest.raises(SymbolError, match="pins"):
        symbol.check_symbol("\n".join(lines), handed["cds_column"])


def test_two_swapped_pins_fail(handed):
    text = (VIEWS / "cds_column.sym").read_text()
    text = text.replace("{name=rd dir=in}", "{name=TEMP dir=in}").replace("{name=rd_b dir=in}", "{name=rd dir=in}")
    text = text.replace("{name=TEMP dir=in}", "{name=rd_b dir=in}")
    with pytest.raises(SymbolError, match="pins"):
        symbol.check_symbol(text, handed["cds_column"])


def test_a_wrong_direction_fails(handed):
    text = (VIEWS / "cds_cell.sym").read_text().replace("{name=out dir=out}", "{name=out dir=in}")
    with pytest.raises(SymbolError, match="pins"):
        symbol.check_symbol(text, handed["cds_cell"])


def test_a_garbled_pin_line_fails(handed):
    text = (VIEWS / "cds_cell.sym").read_text().replace("{name=in dir=in}", "{name=in}")
    with pytest.raises(SymbolError, match="unreadable pin"):
        symbol.check_symbol(text, handed["cds_cell"])


def test_a_symbol_without_pins_fails(handed):
    with pytest.raises(SymbolError, match="no pins"):
        symbol.check_symbol("v {xschem version=3.4.7 file_version=1.2}\nG {}\n", handed["cds_cell"])


# ============================================================================
# Netlist of the test schematic
# ============================================================================

def bench_instances():
    """The benches' instance lines of both blocks."""
    return symbol.instances(DUT.read_text())


def test_xschem_netlists_the_test_schematic_as_the_benches_place_the_blocks(tmp_path):
    assert shutil.which("xschem"), "xschem is not on the path"
    found = symbol.instances(symbol.netlist(VIEWS, tmp_path))
    expected = bench_instances()
    assert found["xdut"] == expected["xdut"]
    assert found["xcolumn"] == expected["xcolumn"]


def test_a_schematic_with_a_missing_symbol_fails(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    shutil.copy(VIEWS / "cds_cell_test.sch", views)
    shutil.copy(VIEWS / "cds_cell.sym", views)
    with pytest.raises(SymbolError, match="found no symbol"):
        symbol.netlist(views, tmp_path / "out")


def test_netlisting_without_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SymbolError, match="xschem is not on the path"):
        symbol.netlist(VIEWS, tmp_path / "out")


# The pin lines' order sets the instance's node order, so two pins listed the
# other way round leave every wire in place and still differ from the bench.
def test_a_netlist_from_pins_out_of_order_differs_from_the_bench(tmp_path):
    views = tmp_path / "views"
    shutil.copytree(VIEWS, views)
    path = views / "cds_column.sym"
    lines = path.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if "{name=rd dir=in}" in line)
    second = next(i for i, line in enumerate(lines) if "{name=rd_b dir=in}" in line)
    lines[first], lines[second] = lines[second], lines[first]
    path.write_text("\n".join(lines) + "\n")
    found = symbol.instances(symbol.netlist(views, tmp_path / "out"))
    assert found["xcolumn"][:4] == ["col1", "out", "rd_b", "rd"]


# ============================================================================
# LEF
# ============================================================================

@pytest.mark.parametrize("cell", ["cds_cell", "cds_column"])
def test_the_committed_lef_holds_every_pin_in_order(handed, cell):
    found = lef.check((ROOT / "lef" / f"{cell}.lef").read_text(), cell, handed[cell])
    assert len(found) == len(handed[cell])


def test_the_script_sets_each_port_in_order(handed):
    text = lef.script("cds_column", "/x/cds_column.gds", "/x/cds_column.lef", handed["cds_column"])
    order = [line.split()[1] for line in text.splitlines() if line.startswith("port ") and " index " in line]
    assert order == list(handed["cds_column"])
    assert "port vdd class bidirectional" in text
    assert "port vss use ground" in text
    assert "lef write /x/cds_column.lef" in text


def test_a_lef_with_a_renamed_pin_fails(handed):
    text = (ROOT / "lef" / "cds_cell.lef").read_text().replace("PIN r2_b", "PIN r2x").replace("END r2_b", "END r2x")
    with pytest.raises(LefError, match="pins"):
        lef.check(text, "cds_cell", handed["cds_cell"])


def test_a_lef_pin_without_direction_fails(handed):
    text = (ROOT / "lef" / "cds_column.lef").read_text().replace("    DIRECTION OUTPUT ;\n", "", 1)
    with pytest.raises(LefError, match="pins"):
        lef.check(text, "cds_column", handed["cds_column"])


def test_a_lef_without_obstructions_fails(handed):
    text = (ROOT / "lef" / "cds_column.lef").read_text().replace("  OBS", "  XOBS")
    with pytest.raises(LefError, match="no obstructions"):
        lef.check(text, "cds_column", handed["cds_column"])


def test_a_lef_of_another_macro_fails(handed):
    with pytest.raises(LefError, match="no MACRO cds_cell"):
        lef.check((ROOT / "lef" / "cds_column.lef").read_text(), "cds_cell", handed["cds_cell"])


def test_magic_writes_the_lef_from_the_built_gds(project, tmp_path, handed):
    lef.write(build_dir=project / "build", out=tmp_path)
    for cell in ("cds_cell", "cds_column"):
        lef.check((tmp_path / f"{cell}.lef").read_text(), cell, handed[cell])


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="build the cells first"):
        lef.write(build_dir=tmp_path, out=tmp_path / "lef")


def test_a_cell_that_is_not_handed_over_fails(tmp_path):
    with pytest.raises(LefError, match="not a hand-over cell"):
        lef.write(["cds_column_20"], build_dir=tmp_path, out=tmp_path / "lef")
