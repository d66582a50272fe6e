# ----------------------------------------------------------------------------
# test_cds_cell.py    CDS cell netlist and its block parameters
# ----------------------------------------------------------------------------

import math
from collections import Counter

import pytest
from conftest import ROOT, entry_of, known, listing
from shapes import subcircuits

from primlib import build, netlist
from primlib.blocks import cds_cell
from primlib.params import ParameterError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PORTS = ("in out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b "
         "vcasc vbn vpb vdd vss").split()


def rendered():
    checked, blocks = build.load(ROOT / "cells" / "cds_cell.toml")
    return dict(build.render_blocks(checked, blocks))


def instances(lines):
    """Instance name -> (nets, subcircuit or model)."""
    made = {}
    for words in lines:
        nets = [w for w in words[1:] if "=" not in w]
        made[words[0]] = (nets[:-1], nets[-1])
    return made


# ============================================================================
# netlist
# ============================================================================

def test_ports_in_the_planned_order():
    cells = subcircuits(rendered()["cds_cell"])
    assert cells["cds_cell"][0] == PORTS


def test_every_subcircuit_used_is_in_the_file():
    cells = subcircuits(rendered()["cds_cell"])
    for name, (_, lines) in cells.items():
        for words in lines:
            model = [w for w in words if "=" not in w][-1]
            assert model in cells or model in (NFET, PFET), f"{name}: {model} is not defined"


def test_no_ideal_element_in_the_cell():
    cells = subcircuits(rendered()["cds_cell"])
    for name, (_, lines) in cells.items():
        for words in lines:
            assert words[0][0] == "x", f"{name}: {words[0]} is not a transistor or a subcircuit"


def test_elements_of_the_cell():
    cells = subcircuits(rendered()["cds_cell"])
    made = instances(cells["cds_cell"][1])
    kinds = Counter(model for _, model in made.values())
    assert kinds == Counter({"switch_dummy_cds": 10, "storage_array_cds": 2, "mirror_ncas_cds": 1,
                             "pair_inter_cds": 1, "storage_array_comp": 1, NFET: 4, PFET: 1})

    # memories, sample switches with their dummies on the gate side, reads
    assert made["xcore"][0] == ["casc1", "casc2", "drain1", "drain2", "gate1", "gate2", "vcasc", "vss"]
    assert made["xsample1"][0][:4] == ["casc1", "gate1", "s1", "s1_b"]
    assert made["xsample2"][0][:4] == ["casc2", "gate2", "s2", "s2_b"]
    assert made["xinput1"][0][:4] == ["in", "casc1", "w1", "w1_b"]
    assert made["xinput2"][0][:4] == ["in", "casc2", "w2", "w2_b"]
    assert made["xread1"][0][:4] == ["casc1", "mirror_in", "r1", "r1_b"]
    assert made["xread2"][0][:4] == ["casc2", "out", "r2", "r2_b"]

    # the mirror is held at vpb and draws nothing while r1 is low
    assert made["xhold"][0][:4] == ["vpb", "mirror_gate", "r1_b", "r1"]
    assert made["xenable"][0] == ["follower_drain", "r1_b", "vdd", "vdd"]
    assert made["xsink_on"][0] == ["sink_drain", "r1", "vss", "vss"]
    assert made["xfollower"][0] == ["follower_drain", "mirror_in", "mirror_gate", "vss"]
    assert made["xconnect"][0][:4] == ["mirror_a", "mirror_in", "r1", "r1_b"]
    assert made["xdeliver"][0][:4] == ["mirror_b", "out", "r1", "r1_b"]


def test_block_sizes_reach_the_netlist():
    block = listing()["block"][0]["params"]
    made = {}
    for words in subcircuits(rendered()["cds_cell"])["cds_cell"][1]:
        sizes = dict(w.split("=") for w in words if "=" in w)
        if sizes:
            made[words[0]] = (float(sizes["w"]), float(sizes["l"]))
    assert made["xload"] == (block["w_load"], block["l_load"])
    assert made["xfollower"] == (block["w_follower"], block["l_follower"])
    assert made["xsink"] == (block["w_sink"], block["l_sink"])
    assert made["xenable"] == made["xsink_on"] == (block["w_enable"], block["l_enable"])


def test_bias_replicates_the_cell():
    files = rendered()
    cell = instances(subcircuits(files["cds_cell"])["cds_cell"][1])
    bias = subcircuits(files["cds_bias"])
    assert bias["cds_bias"][0] == ["vbn", "vpb", "vdd", "vss"]
    assert set(bias) == {"cds_bias"}
    sizes = {words[0]: [w for w in words if "=" in w] for words in bias["cds_bias"][1]}
    cell_sizes = {words[0]: [w for w in words if "=" in w]
                  for words in subcircuits(files["cds_cell"])["cds_cell"][1]}
    assert sizes["xsink"] == cell_sizes["xsink"] and sizes["xsink_on"] == cell_sizes["xsink_on"]

    # every mirror finger of both halves, diode-connected
    pair = subcircuits(files["cds_cell"])[cell["xmirror"][1]]
    fingers = Counter(tuple(w for w in words if "=" in w) for words in pair[1] if words[0].startswith("xpair"))
    replica = Counter(tuple(w for w in words if "=" in w) for words in bias["cds_bias"][1]
                      if words[0].startswith("xmirror"))
    assert replica == fingers
    for words in bias["cds_bias"][1]:
        if words[0].startswith("xmirror"):
            assert words[1:6] == ["vpb", "vpb", "vdd", "vdd", PFET]


# ============================================================================
# block parameters
# ============================================================================

def block_entry():
    return entry_of("cds_cell")


def past_limits(spec):
    step = spec.step / 1000
    return [round(spec.low - step, 4), round(spec.high + step, 4)]


def refuse(entry, named):
    with pytest.raises(ParameterError) as caught:
        cds_cell.check("cell_under_test", entry, known())
    message = str(caught.value)
    assert "cell_under_test" in message and named in message and "allowed" in message


def test_good_block_passes():
    sizes = cds_cell.check("cell_under_test", block_entry(), known())
    assert sizes["l_load"] == 4000


@pytest.mark.parametrize("spec,value", [(spec, value) for spec in cds_cell.SCHEMA
                                        for value in past_limits(spec)],
                         ids=lambda item: getattr(item, "name", str(item)))
def test_just_past_each_limit(spec, value):
    entry = block_entry()
    entry["params"][spec.name] = value
    refuse(entry, spec.name)


@pytest.mark.parametrize("spec", cds_cell.SCHEMA, ids=lambda spec: spec.name)
def test_limits_themselves_pass(spec):
    for value in (spec.low, spec.high):
        entry = block_entry()
        entry["params"][spec.name] = value
        cds_cell.check("cell_under_test", entry, known())


@pytest.mark.parametrize("garbage", ["3um", True, math.nan, None])
def test_garbled_size(garbage):
    for spec in cds_cell.SCHEMA:
        entry = block_entry()
        entry["params"][spec.name] = garbage
        refuse(entry, spec.name)


def test_missing_size():
    for spec in cds_cell.SCHEMA:
        entry = block_entry()
        del entry["params"][spec.name]
        refuse(entry, spec.name)


@pytest.mark.parametrize("role", list(cds_cell.ROLES))
def test_missing_role(role):
    entry = block_entry()
    del entry["cells"][role]
    refuse(entry, f"cells.{role}")


@pytest.mark.parametrize("role,other", [("mirror", "storage_array_cds"), ("storage", "pair_inter_cds"),
                                        ("core", "switch_dummy_cds"), ("switch", "no_such_cell")])
def test_role_of_the_wrong_kind(role, other):
    entry = block_entry()
    entry["cells"][role] = other
    refuse(entry, f"cells.{role}")


def test_unknown_role():
    entry = block_entry()
    entry["cells"]["ballast"] = "storage_array_cds"
    refuse(entry, "cells.ballast")


def test_roles_must_be_a_table():
    entry = block_entry()
    entry["cells"] = ["mirror_ncas_cds"]
    with pytest.raises(ParameterError, match="roles"):
        cds_cell.check("cell_under_test", entry, known())


def test_nmos_mirror_is_refused():
    found = known()
    found["pair_inter_cds"] = ("pair_inter", dict(found["pair_inter_cds"][1], type="n"))
    with pytest.raises(ParameterError, match="type"):
        cds_cell.check("cell_under_test", block_entry(), found)


# ============================================================================
# build
# ============================================================================

def write_listing(path, block):
    text = (ROOT / "cells" / "cds_cell.toml").read_text()
    head = text[:text.index("[[block]]")]
    lines = ["[[block]]"]
    for key, value in block.items():
        if isinstance(value, dict):
            inner = ", ".join(f"{k} = {v!r}".replace("'", '"') for k, v in value.items())
            lines.append(f"{key} = {{ {inner} }}")
        else:
            lines.append(f'{key} = "{value}"')
    path.write_text(head + "\n".join(lines) + "\n")


def test_build_writes_the_block_and_its_bias(tmp_path):
    listing_path = tmp_path / "cells.toml"
    write_listing(listing_path, block_entry())
    checked, blocks = build.load(listing_path)
    files = dict(build.render_blocks(checked, blocks))
    assert set(files) == {"cds_cell", "cds_bias"}
    assert files["cds_cell"].startswith("* cds_cell")


@pytest.mark.parametrize("change", [{"block": "cds_pixel"}, {"name": "mirror_ncas_cds"}, {"bias": "1bias"}])
def test_build_refuses_a_bad_block(tmp_path, change):
    listing_path = tmp_path / "cells.toml"
    write_listing(listing_path, dict(block_entry(), **change))
    out = tmp_path / "out"
    assert build.main([str(listing_path), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))


def test_sizes_render_in_um():
    text = netlist.render_block("cds_cell", "cell_under_test", block_entry()["cells"],
                                {spec.name: 1230 for spec in cds_cell.SCHEMA})
    assert " w=1.23 l=1.23" in text
