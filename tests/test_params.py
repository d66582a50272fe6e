# ----------------------------------------------------------------------------
# test_params.py    parameter limits, missing and garbled values, kit names
# ----------------------------------------------------------------------------

import math
import tomllib

import pytest
from conftest import CASES, ROOT

from primlib import PRIMITIVES, build, params
from primlib.params import Count, Length, ParameterError

GOOD = {
    "mirror_ncas": {"w_mem": 3, "l_mem": 4, "w_cas": 4, "l_cas": 0.5, "fingers": 2, "dummies": 1, "gates": "split"},
    "switch_dummy": {"type": "cmos", "w": 1, "l": 0.15},
    "guard_ring": {"ring": "ptap", "inner_w": 30, "inner_h": 12, "width": 0.41},
    "pair_inter": {"type": "p", "w": 20, "l": 4, "fingers": 4, "pattern": "ABBA", "dummies": 1, "gates": "common"},
    "storage_array": {"w": 2, "l": 2, "rows": 2, "columns": 3, "plate": "vss"},
}


def past_limits(spec):
    """Values one step outside each end of a parameter's range."""
    if isinstance(spec, Length):
        step = spec.step / 1000
        return [round(spec.low - step, 4), round(spec.high + step, 4)]
    if isinstance(spec, Count):
        return [spec.low - 1, spec.high + 1]
    return ["bogus"]


def cases():
    return [pytest.param(primitive, spec.name, value, id=f"{primitive}-{spec.name}-{value}")
            for primitive, module in PRIMITIVES.items()
            for spec in module.SCHEMA
            for value in past_limits(spec)]


def refuse(primitive, values, parameter):
    with pytest.raises(ParameterError) as caught:
        PRIMITIVES[primitive].check("cell_under_test", values)
    message = str(caught.value)
    assert "cell_under_test" in message and parameter in message and "allowed" in message
    return message


@pytest.mark.parametrize("primitive", list(GOOD))
def test_good_values_pass(primitive):
    PRIMITIVES[primitive].check("cell_under_test", GOOD[primitive])


@pytest.mark.parametrize("primitive,parameter,value", cases())
def test_just_past_each_limit(primitive, parameter, value):
    values = dict(GOOD[primitive], **{parameter: value})
    refuse(primitive, values, parameter)


@pytest.mark.parametrize("primitive,changes", [
    ("mirror_ncas", {"l_mem": 0.15}), ("mirror_ncas", {"l_mem": 20}),
    ("mirror_ncas", {"fingers": 1}), ("mirror_ncas", {"fingers": 8, "w_mem": 4, "w_cas": 4}),
    ("mirror_ncas", {"w_mem": 40, "w_cas": 40, "fingers": 4}),
    ("mirror_ncas", {"w_mem": 0.42, "w_cas": 0.42, "fingers": 1}),
    ("switch_dummy", {"w": 0.84}), ("switch_dummy", {"w": 10}),
    ("guard_ring", {"width": 0.29}), ("guard_ring", {"width": 2}),
    ("guard_ring", {"inner_w": 4, "inner_h": 5}), ("guard_ring", {"inner_w": 200, "inner_h": 28}),
    ("pair_inter", {"w": 0.42, "fingers": 1}), ("pair_inter", {"w": 80, "fingers": 8}),
    ("pair_inter", {"w": 10, "fingers": 1}), ("pair_inter", {"l": 0.15}), ("pair_inter", {"l": 20}),
    ("pair_inter", {"dummies": 0}), ("pair_inter", {"dummies": 2}),
    ("pair_inter", {"w": 16, "fingers": 16}), ("pair_inter", {"w": 6.72, "fingers": 16}),
    ("pair_inter", {"rows": 2}), ("pair_inter", {"rows": 4}), ("pair_inter", {"w": 32, "fingers": 16, "rows": 4}),
    ("storage_array", {"w": 0.42}), ("storage_array", {"w": 10}),
    ("storage_array", {"l": 0.15}), ("storage_array", {"l": 20}),
    ("storage_array", {"rows": 1, "columns": 1}), ("storage_array", {"rows": 8}), ("storage_array", {"columns": 16}),
    ("storage_array", {"w": 5, "l": 4, "rows": 3, "columns": 16}),
    ("storage_array", {"w": 5, "l": 4, "rows": 8, "columns": 6}),
])
def test_limits_themselves_pass(primitive, changes):
    PRIMITIVES[primitive].check("cell_under_test", dict(GOOD[primitive], **changes))


@pytest.mark.parametrize("primitive", list(GOOD))
def test_missing_value(primitive):
    for name in GOOD[primitive]:
        values = dict(GOOD[primitive])
        del values[name]
        message = refuse(primitive, values, name)
        assert "missing" in message


@pytest.mark.parametrize("garbage", ["3um", True, math.nan, math.inf, [1], None])
@pytest.mark.parametrize("primitive", list(GOOD))
def test_garbled_value(primitive, garbage):
    for spec in PRIMITIVES[primitive].SCHEMA:
        values = dict(GOOD[primitive], **{spec.name: garbage})
        refuse(primitive, values, spec.name)


def test_unknown_parameter():
    refuse("switch_dummy", dict(GOOD["switch_dummy"], width=1), "width")


def test_below_kit_minimum_is_named():
    message = refuse("mirror_ncas", dict(GOOD["mirror_ncas"], l_mem=0.145), "l_mem")
    assert "kit's minimum" in message


def test_off_grid():
    message = refuse("mirror_ncas", dict(GOOD["mirror_ncas"], l_cas=0.5025), "l_cas")
    assert "grid" in message
    message = refuse("switch_dummy", dict(GOOD["switch_dummy"], w=1.005), "w")
    assert "grid" in message


def test_fingers_below_kit_width():
    message = refuse("mirror_ncas", dict(GOOD["mirror_ncas"], w_mem=0.8, fingers=2), "w_mem")
    assert "kit's minimum" in message


def test_fingers_too_wide():
    message = refuse("mirror_ncas", dict(GOOD["mirror_ncas"], w_mem=10.005, fingers=1, w_cas=4), "w_mem")
    assert "wider" in message
    refuse("mirror_ncas", dict(GOOD["mirror_ncas"], w_cas=20.01, fingers=2), "w_cas")
    PRIMITIVES["mirror_ncas"].check("cell_under_test", dict(GOOD["mirror_ncas"], w_mem=10, w_cas=10, fingers=1))


@pytest.mark.parametrize("inner_w,inner_h,named", [(28.005, 200, "inner_w"), (200, 28.005, "inner_h"),
                                                   (28.005, 28.01, "inner_w"), (28.01, 28.005, "inner_h")])
def test_ring_short_side(inner_w, inner_h, named):
    values = dict(GOOD["guard_ring"], inner_w=inner_w, inner_h=inner_h)
    message = refuse("guard_ring", values, named)
    assert "15 um" in message


@pytest.mark.parametrize("inner_w,inner_h", [(28, 200), (200, 28)])
def test_ring_short_side_at_limit(inner_w, inner_h):
    PRIMITIVES["guard_ring"].check("cell_under_test", dict(GOOD["guard_ring"], inner_w=inner_w, inner_h=inner_h))


def test_fingers_off_grid():
    refuse("mirror_ncas", dict(GOOD["mirror_ncas"], w_cas=4.005, fingers=2), "w_cas")
    refuse("pair_inter", dict(GOOD["pair_inter"], w=20.01, fingers=4), "w")


def test_pair_fingers_width():
    message = refuse("pair_inter", dict(GOOD["pair_inter"], w=40.02, fingers=4), "w")
    assert "wider" in message and "40 um for 4 fingers" in message
    message = refuse("pair_inter", dict(GOOD["pair_inter"], w=10.005, fingers=1), "w")
    assert "wider" in message
    message = refuse("pair_inter", dict(GOOD["pair_inter"], w=1.6, fingers=4), "w")
    assert "kit's minimum" in message


def test_pair_fingers_split_into_rows():
    message = refuse("pair_inter", dict(GOOD["pair_inter"], fingers=6, w=24, rows=4), "fingers")
    assert message.endswith("allowed: 4, 8, 12, 16 at rows = 4")
    refuse("pair_inter", dict(GOOD["pair_inter"], rows=3), "rows")
    refuse("pair_inter", dict(GOOD["pair_inter"], rows=True), "rows")


def test_pair_below_kit_minimum_is_named():
    assert "kit's minimum" in refuse("pair_inter", dict(GOOD["pair_inter"], l=0.145), "l")
    assert "kit's minimum" in refuse("storage_array", dict(GOOD["storage_array"], w=0.415), "w")


# The storage array at w = 5 um, l = 4 um is 28.92 um tall inside its ring
# at 4 rows and 27.68 um wide at 6 columns, 31.96 um at 7.

@pytest.mark.parametrize("rows,columns,named,allowed", [
    (4, 7, "rows", "at most 3 rows at w = 5 um"),
    (8, 7, "columns", "at most 6 columns at l = 4 um"),
    (5, 16, "rows", "at most 3 rows at w = 5 um"),
    (5, 7, "columns", "at most 6 columns at l = 4 um"),
])
def test_storage_short_side(rows, columns, named, allowed):
    values = dict(GOOD["storage_array"], w=5, l=4, rows=rows, columns=columns)
    message = refuse("storage_array", values, named)
    assert "15 um" in message and message.endswith(allowed)


@pytest.mark.parametrize("rows,columns", [(3, 7), (4, 6)])
def test_storage_short_side_at_limit(rows, columns):
    values = dict(GOOD["storage_array"], w=5, l=4, rows=rows, columns=columns)
    PRIMITIVES["storage_array"].check("cell_under_test", values)


def test_unknown_kit():
    with pytest.raises(ParameterError, match="nokit"):
        params.check_kit("cell_under_test", "nokit")
    params.check_kit("cell_under_test", "sky130A")


# ============================================================================
# nothing is written for a refused cell list
# ============================================================================

def write_list(path, kit, primitive, values):
    lines = [f'kit = "{kit}"', "", "[[cell]]", 'name = "cell_under_test"', f'primitive = "{primitive}"', "[cell.params]"]
    for key, value in values.items():
        lines.append(f"{key} = " + (f'"{value}"' if isinstance(value, str) else repr(value)))
    path.write_text("\n".join(lines) + "\n")


def assert_refused(tmp_path, listing):
    out = tmp_path / "out"
    assert build.main([str(listing), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))


@pytest.mark.parametrize("primitive,parameter,value", cases())
def test_build_writes_nothing_past_a_limit(tmp_path, primitive, parameter, value):
    listing = tmp_path / "cells.toml"
    write_list(listing, "sky130A", primitive, dict(GOOD[primitive], **{parameter: value}))
    assert_refused(tmp_path, listing)


def without(values, name):
    return {key: value for key, value in values.items() if key != name}


@pytest.mark.parametrize("kit,primitive,values", [
    pytest.param("nokit", "guard_ring", GOOD["guard_ring"], id="nokit"),
    pytest.param("sky130A", "switch_dummy", dict(GOOD["switch_dummy"], w="1um"), id="garbled-value"),
    pytest.param("sky130A", "mirror_ncas", without(GOOD["mirror_ncas"], "gates"), id="missing-value"),
    pytest.param("sky130A", "current_mirror", GOOD["mirror_ncas"], id="unknown-primitive"),
])
def test_build_refuses_list(tmp_path, kit, primitive, values):
    listing = tmp_path / "cells.toml"
    write_list(listing, kit, primitive, values)
    assert_refused(tmp_path, listing)


def test_build_refuses_garbled_file(tmp_path):
    assert_refused(tmp_path, CASES / "garbled.toml")


def test_build_refuses_missing_file(tmp_path):
    assert_refused(tmp_path, tmp_path / "no_such_list.toml")


def test_one_bad_cell_stops_the_whole_list(tmp_path):
    assert_refused(tmp_path, CASES / "instance_bad_second.toml")


# ============================================================================
# a good list builds
# ============================================================================

def test_build_writes_every_view(tmp_path):
    out = tmp_path / "out"
    assert build.main([str(ROOT / "cells" / "cds_cell.toml"), "--out", str(out)]) == 0
    for name in ("mirror_ncas_pixel", "switch_dummy_pixel", "storage_array_pixel", "pair_inter_column",
                 "switch_dummy_column", "storage_array_column", "cds_cell", "cds_column"):
        assert (out / "gds" / f"{name}.gds").stat().st_size > 1000
        assert (out / "spice" / f"{name}.spice").read_text().startswith("* " + name)


def test_build_refuses_entry_that_is_not_a_table(tmp_path):
    listing = tmp_path / "cells.toml"
    listing.write_text('kit = "sky130A"\ncell = [1, 2]\n')
    assert_refused(tmp_path, listing)


def test_build_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit_here"))
    out = tmp_path / "out"
    assert build.main([str(ROOT / "cells" / "cds_cell.toml"), "--out", str(out)]) == 2
    assert not any((out / "gds").glob("*.gds"))


def test_the_cell_lists_share_no_name():
    # both lists build into build/, so a shared name would let one overwrite the other
    names = {}
    for listing in ("cds_cell.toml", "primlib.toml"):
        with open(ROOT / "cells" / listing, "rb") as handle:
            entries = tomllib.load(handle)
        names[listing] = {entry["name"] for entry in entries.get("cell", []) + entries.get("block", [])}
    assert not names["cds_cell.toml"] & names["primlib.toml"]
