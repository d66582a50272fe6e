# ----------------------------------------------------------------------------
# netlist.py    SPICE rendering from the Jinja2 templates
# ----------------------------------------------------------------------------

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(primitive, name, values):
    """Netlist of one cell from its raw parameter values in um."""
    template = environment().get_template(f"{primitive}.spice.j2")
    return template.render(name=name, **values)


def render_block(template, name, cells, sizes, roles=None):
    """Netlist of a block from its roles and its own sizes in nm.

    roles maps each role to the parameters of its instance, in um, or, for a
    block that places earlier blocks, to the cells of each placed block.
    """
    values = {key: value / 1000 if isinstance(value, int) else value for key, value in sizes.items()}
    return environment().get_template(f"{template}.spice.j2").render(name=name, cells=cells, roles=roles or {},
                                                                     **values)
