# ----------------------------------------------------------------------------
# build.py    builds every cell of a cell list into build/
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from . import BLOCKS, PRIMITIVES, netlist, params
from .blocks.channel import RouteError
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
    return checked, load_blocks(path, listing, checked)


def load_blocks(path, listing, checked):
    """Blocks of a cell list, each built from instances or earlier blocks listed as cells."""
    entries = listing.get("block", [])
    if not isinstance(entries, list):
        raise BuildError(f"{path}: block must be a list of [[block]] tables")
    instances = {name: (primitive, values) for name, primitive, values, _ in checked}
    blocks = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise BuildError(f"{path}: a [[block]] entry is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name.isidentifier() or name in instances:
            raise BuildError(f"{path}: a block has no usable name ({name!r})")
        kind = entry.get("block")
        if kind not in BLOCKS:
            raise BuildError(f"{name}: unknown block {kind!r}; known: {', '.join(BLOCKS)}")
        bias = entry.get("bias")
        if bias is not None and (not isinstance(bias, str) or not bias.isidentifier()):
            raise BuildError(f"{name}: bias must name the bench's bias cell ({bias!r})")
        if bias is not None and not hasattr(BLOCKS[kind], "BIAS"):
            raise BuildError(f"{name}: a {kind} block has no bench bias to render as {bias}")
        sizes = BLOCKS[kind].check(name, entry, instances)
        blocks.append((name, kind, entry["cells"], sizes, bias))

        # a later block may place this one; its check sees the kind and sizes
        instances[name] = (kind, sizes)
    return blocks


def render(checked):
    """Tcl and SPICE text of every cell, still in memory."""
    made = []
    for name, primitive, values, p in checked:
        layout, _ = PRIMITIVES[primitive].layout(name, p)
        spice = netlist.render(primitive, name, values)
        made.append((name, layout, spice))
    return made


def render_blocks(checked, blocks):
    """SPICE of every block and its bench bias, each with the subcircuits it uses.

    A block placed by a later one is rendered there device by device, so
    the later block's netlist holds its primitives' subcircuits, not its own.
    """
    spice = {name: netlist.render(primitive, name, values) for name, primitive, values, _ in checked}
    values = {name: given for name, _, given, _ in checked}
    earlier, made = {}, []
    for name, kind, cells, sizes, bias in blocks:
        inner = {role: earlier[cell] for role, cell in cells.items() if cell in earlier}
        used = dict.fromkeys(part for cell in cells.values()
                             for part in (earlier[cell].values() if cell in earlier else [cell]))
        parts = [spice[cell] for cell in used]
        made.append((name, "\n".join([netlist.render_block(kind, name, cells, sizes, inner), *parts])))
        if bias:
            source = inner[BLOCKS[kind].BIAS_FROM] if inner else cells
            roles = {role: values[cell] for role, cell in source.items()}
            made.append((bias, netlist.render_block(BLOCKS[kind].BIAS, bias, cells, sizes, roles)))
        earlier[name] = cells
    return made


def block_parts(checked, made, cells, earlier=None):
    """Each role of a block: its instance's primitive module, parameters and layout.

    A role filled by an earlier block gets that block's module, sizes and
    layout from earlier, by name.
    """
    earlier = earlier or {}
    drawn = {name: layout for name, layout, _ in made}
    kinds = {name: (PRIMITIVES[primitive], p) for name, primitive, _, p in checked}
    return {role: earlier[cell] if cell in earlier else (*kinds[cell], drawn[cell]) for role, cell in cells.items()}


def draw_blocks(checked, blocks, made):
    """Layout of every block, drawn from its instances' or earlier blocks' layouts."""
    layouts, earlier = [], {}
    for name, kind, cells, sizes, _ in blocks:
        try:
            layout, _ = BLOCKS[kind].layout(name, sizes, block_parts(checked, made, cells, earlier))
        except RouteError as error:
            raise BuildError(f"{name}: {error}") from error
        layouts.append((name, layout))
        earlier[name] = (BLOCKS[kind], sizes, layout)
    return layouts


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


def write_layout(name, layout, out):
    """Tcl, .mag and GDS of one cell; stops unless Magic writes the GDS."""
    gds = out / "gds" / f"{name}.gds"
    if gds.exists():
        gds.unlink()
    script = out / "tcl" / f"{name}.tcl"
    script.write_text(tcl(layout, gds, out / "mag"))
    result = magic(script, out / "mag")
    (out / "tcl" / f"{name}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file():
        raise BuildError(f"{name}: Magic did not write {gds} (see {script.with_suffix('.magic.log')})")


def build(path, out):
    checked, blocks = load(path)
    made = render(checked)
    block_spice = render_blocks(checked, blocks)
    block_layouts = draw_blocks(checked, blocks, made)
    out = Path(out).resolve()
    for sub in ("tcl", "mag", "gds", "spice"):
        (out / sub).mkdir(parents=True, exist_ok=True)

    for name, layout, spice in made:
        (out / "spice" / f"{name}.spice").write_text(spice)
        write_layout(name, layout, out)
        print(f"built {name}")

    for name, layout in block_layouts:
        write_layout(name, layout, out)
        print(f"built {name} (layout)")
    for name, spice in block_spice:
        (out / "spice" / f"{name}.spice").write_text(spice)
        print(f"built {name} (schematic)")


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
