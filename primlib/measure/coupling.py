# ----------------------------------------------------------------------------
# coupling.py    revision 2 pixel capacitances and block areas
# ----------------------------------------------------------------------------

import argparse
import fnmatch
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import BLOCKS, build, params, runs
from ..blocks.channel import RouteError
from . import hand, parasitics

# ============================================================================
# Bounds
# ============================================================================

PIXEL     = "cds_pixel"
COLUMN    = "cds_column"
REFERENCE = "cds_cell"     # revision 1, extracted in the same run

# each memory's drain-to-gate coupling, at most revision 1's, in fF
MEMORIES = {
    "memory1": ("casc1", "gate1", 1.22),
    "memory2": ("casc2", "gate2", 1.07),
}

# the pixel node keeps at least revision 1's wiring on the same net
NODE        = "in"
NODE_KEY    = "pixel_node"
NODE_MODEL  = "sky130_fd_pr__pfet_01v8"
NODE_SUPPLY = "vdd"

COLUMN_ROWS = (16, 256)

# the first pass of the pixel aims at this bounding box or less, in um2
AREA_KEY = "pixel_area"
AREA_AIM = 1000

# The lock admits the project's own misses under tests:*, so a figure that
# misses its bound is listed as tests:revision2:KEY.
PENDING_HEAD = "tests"
PENDING_CHECK = "revision2"

# col1 over the r2 bus against the hand value of the crossing
CROSSING_LINE = "col1"
CROSSING_NET  = "r2"
CROSSING_BAND = (0.75, 1.33)

# Magic gives most of the fringe of a bus edge to a metal 2 track this close
# beside it, so the hand value leaves that edge's fringe out
SHIELD_SPACE = 300         # nm


class CouplingError(RuntimeError):
    pass


@dataclass
class Figure:
    key: str
    title: str
    value: float           # fF
    reference: float       # fF, revision 1 in the same run
    bound: float           # fF
    sense: str             # "max" or "min"
    unit: str = "fF"
    listed: bool = False
    stale: bool = False

    @property
    def met(self):
        return self.value <= self.bound if self.sense == "max" else self.value >= self.bound

    @property
    def failed(self):
        return self.stale or not (self.met or self.listed)

    @property
    def bound_text(self):
        return f"{'at most' if self.sense == 'max' else 'at least'} {self.bound:.4g} {self.unit}"

    @property
    def verdict(self):
        if self.met:
            return "FAIL, met but still pending" if self.stale else "pass"
        return "missed, pending" if self.listed else "FAIL, missed and not pending"


@dataclass
class Measurement:
    run: dict
    figures: list
    wiring: float          # fF on the node, revision 2
    capacitor: float       # fF of the drawn node capacitor
    devices: list
    areas: dict
    shares: dict = field(default_factory=dict)
    area_aim: Figure = None

    @property
    def judged(self):
        return self.figures + ([self.area_aim] if self.area_aim else [])

    @property
    def failed(self):
        return [figure for figure in self.judged if figure.failed]

    @property
    def oxide_nm(self):
        return hand.TOXE_P * 1e9


# ============================================================================
# Inputs
# ============================================================================

def netlist(run, cell):
    try:
        return parasitics.read(Path(run) / "netlists" / f"{cell}.spice")
    except parasitics.NetlistError as error:
        raise CouplingError(str(error)) from error


def report(run):
    path = Path(run) / "report.json"
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CouplingError(f"{path}: not a sign-off report ({error})") from error
    if not isinstance(figures, dict):
        raise CouplingError(f"{path}: its figures are not a table")
    return data, figures


def area(figures, cell, path):
    found = figures.get(f"{cell}.area_um2")
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise CouplingError(f"{path}: no {cell}.area_um2 (lvs gives it); found {found!r}")
    return float(found)


def pending_rows(path):
    """Rows of the pending file under the revision 2 figures: (line, key, item pattern)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) not in (2, 3) or parts[0] != PENDING_HEAD or parts[1] != PENDING_CHECK:
            continue
        rows.append((number, words[0], parts[2] if len(parts) == 3 else "*"))
    return rows


def mark_pending(figures, rows, path):
    """Set each figure's listed and stale flags from the pending rows that name it."""
    by_key = {figure.key: figure for figure in figures}
    for number, key, item in rows:
        named = [figure for name, figure in by_key.items() if fnmatch.fnmatchcase(name, item)]
        if not named:
            raise CouplingError(f"{path}:{number}: {key} names no figure; known: {', '.join(by_key)}")
        for figure in named:
            figure.listed = True
        if all(figure.met for figure in named):
            for figure in named:
                figure.stale = True


# ============================================================================
# Figures
# ============================================================================

def node_capacitors(pixel):
    """Devices drawn as the node capacitor: a pfet with its gate on the node and the rest on the supply."""
    found = []
    for device in pixel.devices:
        if device.model != NODE_MODEL or len(device.terminals) != 4:
            continue
        drain, gate, source, body = device.terminals
        if gate == NODE and drain == source == body == NODE_SUPPLY:
            if device.w is None or device.l is None:
                raise CouplingError(f"{pixel.path}:{device.line}: the node capacitor {device.name} has no w or l")
            found.append(device)
    return found


def gate_ff(device):
    return hand.cox(hand.TOXE_P) * device.w * 1e-6 * device.l * 1e-6 * device.multiplier * 1e15


def measure(run, pending, config, commit):
    """Every figure of the revision 2 pixel and column from one sign-off run folder."""
    data, figures = report(run)
    if data.get("name") != Path(config).stem:
        raise CouplingError(f"{run} holds a run of {data.get('name')!r}, not of {config}")
    pixel, reference = netlist(run, PIXEL), netlist(run, REFERENCE)
    try:
        judged = []
        for key, (drain, gate, bound) in MEMORIES.items():
            judged.append(Figure(key, f"{drain} to {gate}", pixel.between(drain, gate) * 1e15,
                                 reference.between(drain, gate) * 1e15, bound, "max"))
        wiring = pixel.total(NODE) * 1e15
        floor = reference.total(NODE) * 1e15
    except parasitics.NetlistError as error:
        raise CouplingError(str(error)) from error
    devices = node_capacitors(pixel)
    capacitor = sum(gate_ff(device) for device in devices)
    judged.append(Figure(NODE_KEY, f"on {NODE}, wiring and capacitor", wiring + capacitor, floor, floor, "min"))
    path = Path(run) / "report.json"
    areas = {cell: area(figures, cell, path) for cell in (PIXEL, COLUMN, REFERENCE)}
    shares = {rows: areas[COLUMN] / rows for rows in COLUMN_ROWS}
    aim = Figure(AREA_KEY, f"{PIXEL} bounding box", areas[PIXEL], areas[REFERENCE], AREA_AIM, "max", "um2")
    mark_pending(judged + [aim], pending_rows(pending), pending)
    described = {"command": f"signoff run {config}", "commit": commit, "version": data.get("version"),
                 "verdict": data.get("verdict"), "not_run": data.get("not_run") or [], "pending": str(pending)}
    return Measurement(described, judged, wiring, capacitor, devices, areas, shares, aim)


# ============================================================================
# Crossing against its hand value
# ============================================================================

def crossing_comparison(upper, lower, extracted, shielded=0, band=CROSSING_BAND):
    """Extracted capacitance of a metal 3 over metal 2 crossing (farads) against its hand value.

    Returns the hand value and the extracted value in aF, their ratio and
    whether it lies in the band.
    """
    low, high = band
    if not 0.5 < low <= 1 <= high < 2:
        raise CouplingError(f"band {low:g} to {high:g} must hold 1 and lie inside 0.5 to 2, so a factor of 2 fails")
    try:
        expected = hand.crossing_af(upper, lower, shielded)
    except ValueError as error:
        raise CouplingError(str(error)) from error
    found = extracted * 1e18
    ratio = found / expected
    return expected, found, ratio, low <= ratio <= high


def shielded_edges(track, tracks, line):
    """Edges of the crossed track faced by another metal 2 track within SHIELD_SPACE under the line."""
    count = 0
    beside = [rect for rect in tracks if rect != track and rect[0] < line[2] and rect[2] > line[0]]
    if any(0 <= track[1] - rect[3] < SHIELD_SPACE for rect in beside):
        count += 1
    if any(0 <= rect[1] - track[3] < SHIELD_SPACE for rect in beside):
        count += 1
    return count


def pixel_wires(cells):
    """col1's line, the r2 track and the r2 edges shielded, drawn in memory from the cell list."""
    try:
        checked, blocks = build.load(cells)
        found = [block for block in blocks if block[0] == PIXEL]
        if not found:
            raise CouplingError(f"{cells} has no block {PIXEL}")
        name, kind, roles, sizes, _ = found[0]
        made = build.render(checked)
        _, info = BLOCKS[kind].layout(name, sizes, build.block_parts(checked, made, roles))
    except (build.BuildError, params.ParameterError, RouteError) as error:
        raise CouplingError(f"{PIXEL} could not be drawn from {cells}: {error}") from error
    try:
        line, track = info["lines"][CROSSING_LINE], info["tracks"][CROSSING_NET]
        tracks = list(info["tracks"].values())
    except (KeyError, TypeError, AttributeError) as error:
        raise CouplingError(f"{PIXEL}'s layout gives no {CROSSING_LINE} line or {CROSSING_NET} track ({error!r})") \
            from error
    return line, track, shielded_edges(track, tracks, line)


def crossing(run, cells):
    line, track, shielded = pixel_wires(cells)
    pixel = netlist(run, PIXEL)
    try:
        extracted = pixel.between(CROSSING_LINE, CROSSING_NET)
    except parasitics.NetlistError as error:
        raise CouplingError(str(error)) from error
    return crossing_comparison(line, track, extracted, shielded), shielded


# ============================================================================
# Output
# ============================================================================

def run_text(run):
    text = f"{run['command']} at commit {run['commit']} (signoff {run['version']}, verdict {run['verdict']}"
    if run["not_run"]:
        text += f", not run: {', '.join(run['not_run'])}"
    return text + ")"


def table(measured):
    lines = [f"run      {run_text(measured.run)}", f"pending  {measured.run['pending']}", ""]
    lines.append(f"{'figure':<12} {'nets':<28} {PIXEL:>10} {REFERENCE:>10}  {'bound':<20} verdict")
    for figure in measured.figures:
        lines.append(f"{figure.key:<12} {figure.title:<28} {figure.value:>7.4g} fF {figure.reference:>7.4g} fF  "
                     f"{figure.bound_text:<20} {figure.verdict}")
    lines.append(f"{'':<12} {'wiring on ' + NODE:<28} {measured.wiring:>7.4g} fF")
    if measured.devices:
        sizes = ", ".join(f"{d.name} W = {d.w:g} um L = {d.l:g} um" + (f" m = {d.multiplier:g}" if d.multiplier != 1
                                                                          else "") for d in measured.devices)
        lines.append(f"{'':<12} {'node capacitor':<28} {measured.capacitor:>7.4g} fF  "
                     f"Cox W L at toxe = {measured.oxide_nm:g} nm ({sizes})")
    else:
        lines.append(f"{'':<12} {'node capacitor':<28} {0:>7.4g} fF  none drawn: no {NODE_MODEL} with its gate on "
                     f"{NODE} and {NODE_SUPPLY} on the rest")

    lines += ["", f"{'area':<40} {'um2':>10}"]
    for cell in (PIXEL, COLUMN):
        lines.append(f"{cell:<40} {measured.areas[cell]:>10.1f}")
    for rows, share in measured.shares.items():
        lines.append(f"{f'{COLUMN} per pixel, {rows} rows':<40} {share:>10.1f}")
        lines.append(f"{f'{PIXEL} with that share':<40} {measured.areas[PIXEL] + share:>10.1f}")
    aim = measured.area_aim
    if aim:
        lines.append(f"{aim.key:<12} {aim.title:<27} {aim.value:>10.1f}  {aim.bound_text} (first pass)  "
                     f"{aim.verdict}")
    return "\n".join(lines)


def crossing_text(result, shielded, cells):
    expected, found, ratio, passed = result
    low, high = CROSSING_BAND
    return (f"crossing  {CROSSING_LINE} over {CROSSING_NET}: extracted {found:.4g} aF, hand {expected:.4g} aF "
            f"({shielded} of 2 edges shielded, wires drawn from {cells} as checked out), ratio {ratio:.3f}, "
            f"band {low:g} to {high:g}  {'pass' if passed else 'FAIL'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.measure.coupling")
    parser.add_argument("run", help="run folder, such as build/signoff/cds_cell")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/cds_cell.toml", help="configuration the run was made from")
    parser.add_argument("--commit", default="build/signoff_commit.txt", help="file naming the run's commit")
    parser.add_argument("--cells", default="cells/cds_cell.toml", help="cell list the pixel is drawn from")
    args = parser.parse_args(argv)
    try:
        commit = runs.commit(args.commit, CouplingError)
        measured = measure(args.run, args.pending, args.config, commit)
        compared, shielded = crossing(args.run, args.cells)
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(measured))
    print()
    print(crossing_text(compared, shielded, args.cells))
    failed = [figure.key for figure in measured.failed]
    if not compared[3]:
        failed.append("crossing")
    print(f"{len(measured.judged) - len(measured.failed)} of {len(measured.judged)} figures pass or are "
          f"pending; {'failed: ' + ', '.join(failed) if failed else 'nothing failed'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
