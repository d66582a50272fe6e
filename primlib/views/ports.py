# ----------------------------------------------------------------------------
# ports.py    ports of the hand-over cells, in subcircuit order
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

from .. import build, params

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ROOT / "cells" / "cds_cell.toml"
PORTS = ROOT / "views" / "ports.toml"
HANDED = ("cds_cell", "cds_column")

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "analog", "power", "ground")

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class PortError(RuntimeError):
    pass


def subcircuit_ports(spice, cell):
    """Port names of one subcircuit in a netlist, in order."""
    found = [SUBCKT.match(line.strip()) for line in spice.splitlines()]
    found = [match for match in found if match and match.group(1) == cell]
    if len(found) != 1:
        raise PortError(f"the netlist defines {cell} {len(found)} times")
    return found[0].group(2).split()


def rendered_ports(cells=CELLS):
    """Ports of each handed-over cell, from its subcircuit rendered in memory."""
    try:
        checked, blocks = build.load(cells)
    except (build.BuildError, params.ParameterError) as error:
        raise PortError(str(error)) from error
    made = dict(build.render_blocks(checked, blocks))
    missing = [cell for cell in HANDED if cell not in made]
    if missing:
        raise PortError(f"{cells} renders no {', '.join(missing)}")
    return {cell: subcircuit_ports(made[cell], cell) for cell in HANDED}


def directions(ports, path=PORTS):
    """Direction and use of every port, checked against the subcircuits' ports."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PortError(f"{path}: {error}") from error
    found = {}
    for cell, names in ports.items():
        given = table.get(cell)
        if not isinstance(given, dict):
            raise PortError(f"{path}: no table for {cell}")
        if list(given) != names:
            raise PortError(f"{path}: {cell} lists {' '.join(given)}, its subcircuit {' '.join(names)}")
        for name, pair in given.items():
            if (not isinstance(pair, list) or len(pair) != 2 or pair[0] not in DIRECTIONS
                    or pair[1] not in USES):
                raise PortError(f"{path}: {cell}.{name} must be [direction, use], got {pair!r}")
        found[cell] = {name: tuple(pair) for name, pair in given.items()}
    return found
