# ----------------------------------------------------------------------------
# testbench.py    device include of the benches and its column load
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from .measure import parasitics
from .netlist import environment

BENCHES  = ("cds", "settle", "write", "step", "droop", "loop")
SOURCE   = Path("benches")
TEMPLATE = "benches/dut.inc.j2"

# every deck takes the cell, its column block and the load from this line
DUT_LINE = ".include $ROOT/benches/dut.inc"

# idle cells that share the column lines with the one under test
IDLE_CELLS = 15
LINES      = ("col1", "out")

# the committed load may differ from a fresh extraction by this fraction
# only, which leaves room for the six digits it is written with
TOLERANCE = 1e-3

LOAD = re.compile(r"^cidle_(\w+)\s+(\w+)\s+0\s+(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def line_loads(cell, idle=IDLE_CELLS):
    """Capacitance in farads that idle cells put on each column line, from one extracted cell."""
    try:
        netlist = parasitics.read(cell)
        loads = {line: idle * netlist.total(line) for line in LINES}
    except parasitics.NetlistError as error:
        raise BenchError(f"no column load without the extracted cell: {error}") from error
    for line, farads in loads.items():
        if not math.isfinite(farads) or farads <= 0:
            raise BenchError(f"{cell}: the cell puts {farads!r} F on {line}")
    return loads


def render_dut(loads, source, build="build"):
    return environment().get_template(TEMPLATE).render(loads=loads, idle=IDLE_CELLS, source=source, build=build)


def read_loads(path):
    """The idle load on each line of a written device include, in farads."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("cidle_"):
            continue
        match = LOAD.match(line)
        if not match or match.group(1) != match.group(2):
            raise BenchError(f"{path}:{number}: cannot read the load line {line!r}")
        try:
            farads = float(match.group(3))
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {match.group(3)!r} is not a capacitance in farads") from error
        loads[match.group(1)] = farads
    missing = [line for line in LINES if line not in loads]
    if missing:
        raise BenchError(f"{path}: no idle load on {', '.join(missing)}")
    return loads


def compare(path, cell, tolerance=TOLERANCE):
    """Each line's written load against the load from a fresh extraction; returns the misses."""
    written, fresh = read_loads(path), line_loads(cell)
    return [f"{line}: {written[line] * 1e15:.4g} fF written, {fresh[line] * 1e15:.4g} fF from {cell}"
            for line in LINES if abs(written[line] - fresh[line]) > tolerance * fresh[line]]


def render_deck(text, name, target):
    """A deck with its device include taken from target."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.strip() == DUT_LINE]
    if len(found) != 1:
        raise BenchError(f"{name}: expected the line {DUT_LINE!r} once, found it {len(found)} times")
    lines[found[0]] = f".include {target}"
    return "\n".join(lines) + "\n"


def render_variant(cell, out, build, source_text, source=SOURCE, benches=BENCHES):
    """Every deck and its device include into out, for a variant built into build; returns the loads."""
    loads = line_loads(cell)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = f"$ROOT/{out.as_posix()}/dut.inc"
    (out / "dut.inc").write_text(render_dut(loads, source_text, build))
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
    parser.add_argument("--cell", default="build/signoff/cds_cell/netlists/cds_cell.spice",
                        help="extracted netlist of one cell, from a sign-off run")
    parser.add_argument("--source", default="the last sign-off run", help="the run the cell came from, in words")
    parser.add_argument("--write", metavar="INCLUDE", help="write the device include here")
    parser.add_argument("--check", metavar="INCLUDE", help="compare a written include's load with the cell's")
    parser.add_argument("--variant", metavar="FOLDER", help="write every deck and its include here")
    parser.add_argument("--build", default="build", help="build folder of the variant's cells")
    args = parser.parse_args(argv)
    if sum(bool(x) for x in (args.write, args.check, args.variant)) != 1:
        parser.error("give exactly one of --write, --check and --variant")
    try:
        if args.check:
            misses = compare(args.check, args.cell)
            for miss in misses:
                print(f"FAIL {miss}; rewrite it with --write")
            if misses:
                return 1
            print(f"{args.check}: the idle load matches {args.cell}")
            return 0
        if args.write:
            loads = line_loads(args.cell)
            Path(args.write).write_text(render_dut(loads, args.source))
        else:
            loads = render_variant(args.cell, args.variant, args.build, args.source)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line, farads in loads.items():
        print(f"{line} load of {IDLE_CELLS} idle cells: {farads * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
