# ----------------------------------------------------------------------------
# build.py    builds every cell of a cell list into build/
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from . import PRIMITIVES, netlist, params
from .layout import tcl


class BuildError(RuntimeError):
    pass


def load(path):
    """Read and check a cell list; nothing is written here."""
    try:
        with open(path, "rb") as handle:
            listing = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"{path}: {error}") from error

    cells = listing.get("cell")
    if not isinstance(cells, list) or not cells:
        raise BuildError(f"{path}: no [[cell]] entries")
    checked = []
    for entry in cells:
        if not isinstance(entry, dict):
            raise BuildError(f"{path}: a [[cell]] entry is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            raise BuildError(f"{path}: a cell has no usable name ({name!r})")
        params.check_kit(name, entry.get("kit", listing.get("kit")))
        primitive = entry.get("primitive")
        if primitive not in PRIMITIVES:
            raise BuildError(f"{name}: unknown primitive {primitive!r}; known: {', '.join(PRIMITIVES)}")
        values = entry.get("params")
        checked.append((name, primitive, values, PRIMITIVES[primitive].check(name, values)))
    return checked


def render(checked):
    """Tcl and SPICE text of every cell, still in memory."""
    made = []
    for name, primitive, values, p in checked:
        layout, _ = PRIMITIVES[primitive].layout(name, p)
        spice = netlist.render(primitive, name, values)
        made.append((name, layout, spice))
    return made


def magic(script, work):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BuildError("PDK_ROOT is not set")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise BuildError(f"no Magic start-up file for sky130A under {pdk_root}")
    try:
        return subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
            cwd=work, capture_output=True, text=True, timeout=600,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BuildError(f"Magic did not run on {script}: {error}") from error


def build(path, out):
    checked = load(path)
    made = render(checked)
    out = Path(out).resolve()
    for sub in ("tcl", "mag", "gds", "spice"):
        (out / sub).mkdir(parents=True, exist_ok=True)

    for name, layout, spice in made:
        gds = out / "gds" / f"{name}.gds"
        if gds.exists():
            gds.unlink()
        script = out / "tcl" / f"{name}.tcl"
        script.write_text(tcl(layout, gds, out / "mag"))
        (out / "spice" / f"{name}.spice").write_text(spice)
        result = magic(script, out / "mag")
        (out / "tcl" / f"{name}.magic.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not gds.is_file():
            raise BuildError(f"{name}: Magic did not write {gds} (see {script.with_suffix('.magic.log')})")
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.build")
    parser.add_argument("cells", help="cell list, such as cells/cds_cell.toml")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        build(args.cells, args.out)
    except (BuildError, params.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
