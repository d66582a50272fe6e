# ----------------------------------------------------------------------------
# sizing.py    mismatch share by group, and storage and mirror sizing
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# The kit's nfet_01v8 and pfet_01v8 subcircuits use mult only in their
# threshold mismatch term, so mult = 1e12 on an instance removes its
# mismatch and leaves its current alone. The study uses this on copies of
# the netlists only.
QUIET = "mult=1e12"
DEVICE = re.compile(r"^(x\S+ .* sky130_fd_pr__[np]fet_01v8 .*)$", re.M)

GROUPS = {
    "mirror":   ["pair_inter_column"],
    "memories": ["mirror_ncas_pixel", "storage_array_pixel"],
    "switches": ["switch_dummy_pixel", "switch_dummy_column"],
}

# the block netlists whose transistors the study quiets, with the bias
NETLISTS = ("cds_cell", "cds_column", "cds_bias")
COPIED = ["benches", "cells", "primlib", "signoff", "templates", "pyproject.toml"]


class StudyError(RuntimeError):
    pass


def subcircuit_spans(text):
    """Name and character span of every subcircuit of a netlist."""
    spans = {}
    for match in re.finditer(r"^\.subckt (\S+).*?^\.ends\b[^\n]*$", text, re.M | re.S):
        spans[match.group(1)] = match.span()
    return spans


def quiet_except(text, keep):
    """The netlist with every kit transistor outside the subcircuits in keep made mismatch-free."""
    spans = subcircuit_spans(text)
    missing = [name for name in keep if name not in spans]
    if missing:
        raise StudyError(f"no subcircuit {', '.join(missing)} in the netlist")
    kept = [spans[name] for name in keep]

    def replace(match):
        if any(start <= match.start() < end for start, end in kept):
            return match.group(1)
        return f"{match.group(1)} {QUIET}"
    return DEVICE.sub(replace, text)


def spread(path):
    """Mean and sigma of the residual from the mean +- 3 sigma that values.csv holds."""
    try:
        with open(path, newline="") as handle:
            values = [float(line["value"]) for line in csv.DictReader(handle) if line["row"] == "residual_mc"]
    except (OSError, KeyError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from error
    if len(values) != 2:
        raise StudyError(f"{path}: expected the two bounds of residual_mc, found {len(values)} values")
    low, high = sorted(values)
    return (low + high) / 2, (high - low) / 6


def shares(sigmas):
    """Each group's variance as a share of the variance with every group on."""
    whole = sigmas["all"] ** 2
    if whole <= 0:
        raise StudyError("the residual has no spread with every group on")
    return {name: sigma ** 2 / whole for name, sigma in sigmas.items() if name != "all"}


def run_variant(copy, keep):
    """Residual spread at tt, vout 1.2 V, with mismatch only in the subcircuits of keep."""
    paths = [copy / "build" / "spice" / f"{name}.spice" for name in NETLISTS]
    originals = {path: path.read_text() for path in paths}
    if keep is not None:
        found = {path: subcircuit_spans(text) for path, text in originals.items()}
        missing = [name for name in keep if not any(name in spans for spans in found.values())]
        if missing:
            raise StudyError(f"no subcircuit {', '.join(missing)} in the block netlists")
        for path, text in originals.items():
            path.write_text(quiet_except(text, [name for name in keep if name in found[path]]))
    try:
        return spread(simulate(copy, "cds", "--corner", "tt", "--at", "vout=1.2", "--samples", "40"))
    finally:
        for path, text in originals.items():
            path.write_text(text)


def copy_project(root, folder):
    for name in COPIED:
        source = root / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)


def build(copy):
    built = subprocess.run([sys.executable, "-m", "primlib.build", "cells/cds_cell.toml"], cwd=copy,
                           capture_output=True, text=True, timeout=900)
    if built.returncode != 0:
        raise StudyError(f"build failed: {built.stderr[-1000:]}")


def simulate(copy, bench, *options):
    done = subprocess.run(["signoff", "sim", "signoff/cds_cell.toml", bench, "--schematic", *options], cwd=copy,
                          capture_output=True, text=True, timeout=3600)

    # a size that misses a row is a result here; a run without a value is not
    missed = done.returncode != 0 and "missed on the schematic" in done.stdout
    if (done.returncode != 0 and not missed) or "not measured" in done.stdout:
        raise StudyError(f"signoff sim {bench} failed: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    return copy / "build" / "signoff" / f"cds_cell.sim.{bench}" / "spec" / "values.csv"


def worst(path, row, lowest=False):
    """The value of a row with the largest magnitude (or the lowest value), and its point."""
    try:
        with open(path, newline="") as handle:
            found = [(float(line["value"]), line["where"]) for line in csv.DictReader(handle) if line["row"] == row]
    except (OSError, KeyError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from error
    if not found:
        raise StudyError(f"{path}: no value of {row}")
    if lowest:
        return min(found)
    return max(found, key=lambda item: abs(item[0]))


def with_params(listing, name, primitive, old, new):
    """A cell list whose entry name has the parameter text old replaced by new."""
    pattern = re.compile(rf'(name\s*=\s*"{name}"\s*\nprimitive\s*=\s*"{primitive}"\s*\n'
                         rf'params\s*=\s*\{{[^}}]*?){old}')
    changed, count = pattern.subn(lambda match: match.group(1) + new, listing)
    if count != 1:
        raise StudyError(f"the cell list has no {name} entry with {old}")
    return changed


def with_storage(listing, rows, columns):
    """A cell list whose storage_array_pixel has the given rows and columns."""
    return with_params(listing, "storage_array_pixel", "storage_array", r"rows = \d+, columns = \d+",
                       f"rows = {rows}, columns = {columns}")


def with_mirror(listing, width, length):
    """A cell list whose pair_inter_column has the given W and L per side."""
    return with_params(listing, "pair_inter_column", "pair_inter", r"w = [0-9.]+, l = [0-9.]+",
                       f"w = {width:g}, l = {length:g}")


def mismatch(copy):
    build(copy)
    results = {"all": run_variant(copy, None)}
    for name, keep in GROUPS.items():
        results[name] = run_variant(copy, keep)
    split = shares({name: sigma for name, (_, sigma) in results.items()})
    header = ["group", "mean_na", "sigma_na", "variance_share"]
    return header, [[name, f"{mean:.4g}", f"{sigma:.4g}", f"{split.get(name, 1.0):.3f}"]
                    for name, (mean, sigma) in results.items()]


def storage(copy, sizes):
    listing = copy / "cells" / "cds_cell.toml"
    original = listing.read_text()
    table = []
    try:
        for rows, columns in sizes:
            listing.write_text(with_storage(original, rows, columns))
            build(copy)
            step = worst(simulate(copy, "droop", "--at", "t_hold=0.2u"), "droop")
            droop = worst(simulate(copy, "droop"), "droop")
            settle = worst(simulate(copy, "settle"), "write_settle")
            table.append([f"{rows} x {columns}", f"{step[0]:.3g}", step[1], f"{droop[0]:.3g}", droop[1],
                          f"{settle[0]:.3g}", settle[1]])
    finally:
        listing.write_text(original)
    header = ["storage", "hold_step_pct", "where", "droop_pct", "where", "settle_pct", "where"]
    return header, table


def mirror(copy, sizes):
    listing = copy / "cells" / "cds_cell.toml"
    original = listing.read_text()
    table = []
    try:
        for width, length in sizes:
            listing.write_text(with_mirror(original, width, length))
            build(copy)
            mean, sigma = spread(simulate(copy, "cds", "--corner", "tt", "--at", "vout=1.2", "--samples", "40"))
            corners = simulate(copy, "cds", "--samples", "0")
            residual = worst(corners, "residual")
            settle = worst(corners, "read_settle")
            margin = worst(simulate(copy, "loop", "--samples", "0"), "loop", lowest=True)[0]
            table.append([f"{width:g}", f"{length:g}", f"{width * length:g}", f"{mean - 3 * sigma:.4g}",
                          f"{mean + 3 * sigma:.4g}", f"{residual[0]:.4g}", residual[1], f"{margin:.3g}",
                          f"{settle[0]:.3g}", settle[1]])
    finally:
        listing.write_text(original)
    header = ["w_um", "l_um", "area_um2", "mc_low_na", "mc_high_na", "residual_na", "where", "loop_deg",
              "read_settle_ns", "where"]
    return header, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.study")
    parser.add_argument("study", choices=("mismatch", "storage", "mirror"))
    parser.add_argument("--size", action="append", default=[],
                        help="storage rows x columns, such as 2x3, or mirror W x L in um, such as 40x4")
    parser.add_argument("--out", required=True, help="CSV of the study's figures")
    args = parser.parse_args(argv)
    number = float if args.study == "mirror" else int
    try:
        sizes = [tuple(number(n) for n in size.split("x")) for size in args.size]
    except ValueError:
        print(f"error: sizes are given as AxB, not {args.size}", file=sys.stderr)
        return 2
    if args.study != "mismatch" and (not sizes or any(len(size) != 2 for size in sizes)):
        print(f"error: the {args.study} study needs one or more --size AxB", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder)
        copy_project(Path.cwd(), copy)
        try:
            if args.study == "mismatch":
                header, table = mismatch(copy)
            elif args.study == "storage":
                header, table = storage(copy, sizes)
            else:
                header, table = mirror(copy, sizes)
        except StudyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    commit = described.stdout.strip() if described.returncode == 0 else "an unknown commit"
    words = " ".join(sys.argv[1:] if argv is None else argv)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# written by python3 -m primlib.study {words} at commit {commit}, on the schematic\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
