# ----------------------------------------------------------------------------
# testbench.py    revision 2 benches rendered from revision 1's
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from .measure import parasitics
from .netlist import environment

BENCHES = ("cds", "settle", "write", "step", "droop", "loop")
SOURCE  = Path("benches")

# revision 1's decks take their device under test from this line; the
# rendered decks take the pair and its column load instead
DUT_LINE = ".include $ROOT/benches/dut.inc"
TEMPLATE = "benches/dut_pair.inc.j2"

# idle pixels that share the column lines with the one under test
IDLE_PIXELS = 15
LINES       = ("col1", "out")


class BenchError(RuntimeError):
    pass


def line_loads(pixel, idle=IDLE_PIXELS):
    """Capacitance in farads that idle pixels put on each column line, from one extracted pixel."""
    try:
        netlist = parasitics.read(pixel)
        loads = {line: idle * netlist.total(line) for line in LINES}
    except parasitics.NetlistError as error:
        raise BenchError(f"no column load without the extracted pixel: {error}") from error
    for line, farads in loads.items():
        if not math.isfinite(farads) or farads <= 0:
            raise BenchError(f"{pixel}: the pixel puts {farads!r} F on {line}")
    return loads


def render_dut(loads, build, pixel):
    return environment().get_template(TEMPLATE).render(loads=loads, idle=IDLE_PIXELS, build=build, pixel=pixel)


def render_deck(text, name, target):
    """A revision 1 deck with its device under test taken from target."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.strip() == DUT_LINE]
    if len(found) != 1:
        raise BenchError(f"{name}: expected the line {DUT_LINE!r} once, found it {len(found)} times")
    lines[found[0]] = f".include {target}"
    return "\n".join(lines) + "\n"


def render(pixel, out, build, source=SOURCE, benches=BENCHES):
    """Every revision 2 deck and its device include into out; returns the loads."""
    loads = line_loads(pixel)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = f"$ROOT/{out.as_posix()}/dut.inc"
    (out / "dut.inc").write_text(render_dut(loads, build, pixel))
    for bench in benches:
        path = Path(source) / f"{bench}.sp"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error}") from error
        (out / f"{bench}.sp").write_text(render_deck(text, path, target))
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.testbench")
    parser.add_argument("--pixel", default="build/signoff/cds_cell/netlists/cds_pixel.spice",
                        help="extracted netlist of one pixel, from a sign-off run")
    parser.add_argument("--out", default="build/revision2/benches", help="folder of the rendered decks")
    parser.add_argument("--build", default="build/revision2", help="build folder of the revision 2 cells")
    args = parser.parse_args(argv)
    try:
        loads = render(args.pixel, args.out, args.build)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line, farads in loads.items():
        print(f"{line} load of {IDLE_PIXELS} idle pixels: {farads * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
