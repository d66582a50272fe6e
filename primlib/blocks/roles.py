# ----------------------------------------------------------------------------
# roles.py    checks of a block's own sizes and instance roles
# ----------------------------------------------------------------------------

from .. import params
from .channel import RouteError

# settings a cell list may leave out, as the primitives default them
DEFAULTS = {"ring": "own"}


def check(cell, values, instances, schema, roles, required):
    """Check a block's own sizes and the instances its roles name.

    instances maps each instance name of the cell list to (primitive, values);
    roles maps each role to its primitive, or to a tuple of the kinds it
    may be; required maps a role to the settings its instance must have, for
    the template's pin lists to hold.
    """
    p = params.check(cell, schema, values.get("params"))
    given_roles = values.get("cells")
    if not isinstance(given_roles, dict):
        raise params.ParameterError(f"{cell}: cells must be a table of roles, one of each: {', '.join(roles)}")
    for role in given_roles:
        if role not in roles:
            params.fail(cell, f"cells.{role}", given_roles[role], "is not a role of this block", ", ".join(roles))
    for role, primitive in roles.items():
        kinds = primitive if isinstance(primitive, tuple) else (primitive,)
        wanted_kind = " or ".join(kinds)
        name = given_roles.get(role)
        if name not in instances:
            params.fail(cell, f"cells.{role}", name, "does not name a cell of the list",
                        f"a {wanted_kind} instance")
        kind, given = instances[name]
        if kind not in kinds:
            params.fail(cell, f"cells.{role}", name, f"is a {kind}", f"a {wanted_kind} instance")
        for key, wanted in required.get(role, {}).items():
            if given.get(key, DEFAULTS.get(key)) != wanted:
                params.fail(cell, f"cells.{role}", name, f"has {key} = {given.get(key, DEFAULTS.get(key))!r}",
                            f"a {primitive} instance with {key} = {wanted!r}")
    return p


def wire(plan, parts):
    """Each planned instance's layout and the block net on each of its ports.

    plan maps each instance to (role, nets in its template's port order);
    parts maps each role to its primitive module, parameters and layout.
    """
    layouts, nets = {}, {}
    for name, (role, wired) in plan.items():
        module, p, drawn = parts[role]
        names = module.ports(p)
        if len(names) != len(wired):
            raise RouteError(f"{name}: {len(names)} ports drawn, {len(wired)} nets planned")
        layouts[name] = drawn
        nets[name] = dict(zip(names, wired))
    return layouts, nets
