# ----------------------------------------------------------------------------
# cds_cell.py    dual current-memory CDS cell block
# ----------------------------------------------------------------------------

from . import params

# primitive instance each role of the block is built from
ROLES = {
    "core":         "mirror_ncas",
    "switch":       "switch_dummy",
    "mirror":       "pair_inter",
    "storage":      "storage_array",
    "compensation": "storage_array",
}

# the benches' column bias, rendered with the same sizes
BIAS = "cds_bias"

SCHEMA = [
    params.Length("w_load", 0.42, 10, kit_low=0.42),
    params.Length("l_load", 0.15, 20, kit_low=0.15),
    params.Length("w_follower", 0.42, 10, kit_low=0.42),
    params.Length("l_follower", 0.15, 10, kit_low=0.15),
    params.Length("w_sink", 0.42, 10, kit_low=0.42),
    params.Length("l_sink", 0.15, 10, kit_low=0.15),
    params.Length("w_enable", 0.42, 10, kit_low=0.42),
    params.Length("l_enable", 0.15, 2, kit_low=0.15),
]

PORTS = ["in", "out", "w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b", "park", "park_b",
         "r1", "r1_b", "r2", "r2_b", "vcasc", "vbn", "vpb", "vdd", "vss"]

# the mirror is a pfet pair with one gate net, and the storage arrays keep
# their plates on vss, so the template's pin lists hold
REQUIRED = {
    "mirror":       {"type": "p", "gates": "common"},
    "storage":      {"plate": "vss"},
    "compensation": {"plate": "vss"},
}


def check(cell, values, instances):
    """Check the block's own sizes and the instances its roles name.

    instances maps each instance name of the cell list to (primitive, values).
    """
    p = params.check(cell, SCHEMA, values.get("params"))
    roles = values.get("cells")
    if not isinstance(roles, dict):
        raise params.ParameterError(f"{cell}: cells must be a table of roles, one of each: {', '.join(ROLES)}")
    for role in roles:
        if role not in ROLES:
            params.fail(cell, f"cells.{role}", roles[role], "is not a role of this block", ", ".join(ROLES))
    for role, primitive in ROLES.items():
        name = roles.get(role)
        if name not in instances:
            params.fail(cell, f"cells.{role}", name, "does not name a cell of the list",
                        f"a {primitive} instance")
        kind, given = instances[name]
        if kind != primitive:
            params.fail(cell, f"cells.{role}", name, f"is a {kind}", f"a {primitive} instance")
        for key, wanted in REQUIRED.get(role, {}).items():
            if given.get(key) != wanted:
                params.fail(cell, f"cells.{role}", name, f"has {key} = {given.get(key)!r}",
                            f"a {primitive} instance with {key} = {wanted!r}")
    return p
