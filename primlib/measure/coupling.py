# ----------------------------------------------------------------------------
# coupling.py    cell capacitances and block areas
# ----------------------------------------------------------------------------

import argparse
import fnmatch
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import runs
from . import geometry, hand, levels, node, parasitics, revision1

# ============================================================================
# Bounds
# ============================================================================

PIXEL     = "cds_cell"
COLUMN    = "cds_column"      # at the cell's pitch
FIRST_COLUMN = "cds_column_first"  # at the first pass's pitch
REFERENCE = "revision 1"      # its extracted figures, kept in doc/revision1.toml

# each memory's drain-to-gate coupling, at most revision 1's
MEMORIES = {
    "memory1": ("casc1", "gate1"),
    "memory2": ("casc2", "gate2"),
}

# the pixel node keeps at least revision 1's wiring on the same net
NODE       = node.NODE
NODE_KEY   = "pixel_node"

# the simulated capacitor against Cox W L; the channel is weaker than Cox
# away from strong inversion, so the band sits low, and a factor of 2 fails
NODE_BAND = (0.6, 1.25)

# moving lines into each storage gate; the controls' net swing between a
# sample and its read is judged as charge
GATES        = ("gate1", "gate2")
LINES        = ("col1", "out")
CHARGE_BOUND = 0.1         # fC on each gate, about 0.06 % of the stored current

COLUMN_ROWS = (16, 256)

# the first pass of the cell aims at this bounding box or less, in um2
AREA_KEY = "pixel_area"
AREA_AIM = 1000

# The lock admits the project's own misses under tests:*, so a figure that
# misses its bound is listed as tests:revision2:KEY, and the stretch row,
# which signoff prints and gates nothing on, as tests:stretch:area.
PENDING_HEAD = "tests"
PENDING_CHECK = "revision2"
STRETCH_CHECK = "stretch"
STRETCH_KEY = "area"

# col1 over the w1 bus against the hand value of the crossing. In the
# compact cell the other control buses under col1 extract 1.6 to 1.8 times
# the hand value of a bare crossing (r2 74.5 aF against 44.2 aF), for a cause
# not traced, and that miss is listed in signoff/pending.
CROSSING_LINE = "col1"
CROSSING_NET  = "w1"
CROSSING_BAND = (0.75, 1.33)
CROSSING_REACH = 1000      # nm of the bus taken on each side of the line

# Magic gives most of the fringe of a bus edge to a metal 2 track this close
# beside it, so the hand value leaves that edge's fringe out
SHIELD_SPACE = 300         # nm


class CouplingError(RuntimeError):
    pass


@dataclass
class Figure:
    key: str
    title: str
    value: float
    reference: float       # revision 1
    bound: float
    sense: str             # "max", "min", or "abs" for a magnitude at most bound
    unit: str = "fF"
    listed: bool = False
    stale: bool = False

    @property
    def met(self):
        if self.sense == "abs":
            return abs(self.value) <= self.bound
        return self.value <= self.bound if self.sense == "max" else self.value >= self.bound

    @property
    def failed(self):
        return self.stale or not (self.met or self.listed)

    @property
    def bound_text(self):
        if self.sense == "abs":
            return f"magnitude at most {self.bound:.4g} {self.unit}"
        return f"{'at most' if self.sense == 'max' else 'at least'} {self.bound:.4g} {self.unit}"

    @property
    def verdict(self):
        if self.met:
            return "FAIL, met but still pending" if self.stale else "pass"
        return "missed, pending" if self.listed else "FAIL, missed and not pending"


@dataclass
class Coupling:
    line: str
    gate: str
    pixel: float           # fF, None where the cell has no such net
    reference: float       # fF, revision 1
    swing: float = None    # V from the sample to the read, controls only


@dataclass
class NodeCapacitor:
    devices: list
    simulated: float       # fF, least over the corners at each corner's low end
    corner: str
    vin: float             # V
    hand: float            # fF, Cox W L
    table: dict            # (corner, vin): fF, the node table's values at the run's low ends
    note: str

    @property
    def ratio(self):
        return self.simulated / self.hand

    @property
    def agrees(self):
        low, high = NODE_BAND
        return low <= self.ratio <= high


@dataclass
class Measurement:
    run: dict
    figures: list
    wiring: float          # fF on the node
    capacitor: NodeCapacitor
    areas: dict
    couplings: list = field(default_factory=list)
    shares: dict = field(default_factory=dict)      # column: {rows: um2 per pixel}
    area_aim: Figure = None
    buses: int = 0         # the cell's ports that cross it, every port but the node and column lines
    stretch: Figure = None

    @property
    def judged(self):
        return self.figures + [figure for figure in (self.area_aim, self.stretch) if figure]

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
    data = runs.report(path, CouplingError, "figures")
    return data, data["figures"]


def stretch_row(config):
    """Bound and cell of the configuration's stretch row on a block's area."""
    rows = runs.configuration(config, CouplingError).get("spec", [])
    found = [row for row in rows if row.get("stretch") and str(row.get("figure", "")).endswith(".area_um2")]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise CouplingError(f"{config}: expected one stretch row on an area with a max, found {len(found)}")
    return found[0]["figure"].split(".")[0], float(found[0]["max"])


def area(figures, cell, path):
    found = figures.get(f"{cell}.area_um2")
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise CouplingError(f"{path}: no {cell}.area_um2 (lvs gives it); found {found!r}")
    return float(found)


def pending_rows(path, check=PENDING_CHECK):
    """Rows of the pending file under one group of figures: (line, key, item pattern)."""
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
        if len(parts) not in (2, 3) or parts[0] != PENDING_HEAD or parts[1] != check:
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

def gate_ff(device):
    return hand.cox(hand.TOXE_P) * device.w * 1e-6 * device.l * 1e-6 * device.multiplier * 1e15


def node_capacitor(run, pixel, table):
    """The drawn node capacitor at its simulated capacitance at each corner's low end, least taken."""
    devices = node.capacitors(pixel)
    hand_ff = sum(gate_ff(device) for device in devices)
    if not devices:
        return NodeCapacitor([], 0.0, "", 0.0, 0.0, {}, "no node capacitor drawn")
    try:
        lows = {corner: node.rounded(value) for corner, value in node.biases(run).items()}
        note, values = node.read_table(table, CouplingError)
    except node.NodeError as error:
        raise CouplingError(str(error)) from error
    missing = [f"{corner} at {vin:g} V" for corner, vin in lows.items() if (corner, vin) not in values]
    if missing:
        raise CouplingError(f"{table} holds no capacitance at the run's low end for {', '.join(missing)}; "
                            "it is not the node table of this run")
    at = {(corner, vin): values[(corner, vin)] for corner, vin in lows.items()}
    (corner, vin), least = min(at.items(), key=lambda item: item[1])
    return NodeCapacitor(devices, least, corner, vin, hand_ff, at, note)


def couplings(pixel, reference, swings):
    """Capacitance of every moving line into each storage gate, the cell's and revision 1's."""
    found = []
    for gate in GATES:
        for line in levels.CONTROLS + LINES:
            values = []
            for netlist in (pixel, reference):
                values.append(netlist.between(line, gate) * 1e15 if line in netlist.nets else None)
            swing = None
            if line in levels.CONTROLS:
                sample, read = swings[gate][line]
                swing = read - sample
            found.append(Coupling(line, gate, values[0], values[1], swing))
    return found


def charge(found, gate, side):
    """Net charge in fC that the controls' swings put on a gate."""
    total = 0.0
    for item in found:
        if item.gate == gate and item.swing is not None:
            value = getattr(item, side)
            if value is None:
                raise CouplingError(f"no {item.line} net in the {side} netlist")
            total += value * item.swing
    return total


def measure(run, pending, config, commit, table, timing=levels.TIMING, kept=revision1.FIGURES):
    """Every figure of the cell and its column block from one sign-off run folder."""
    data, figures = report(run)
    if data.get("name") != Path(config).stem:
        raise CouplingError(f"{run} holds a run of {data.get('name')!r}, not of {config}")
    pixel = netlist(run, PIXEL)
    try:
        reference = revision1.load(kept)
    except revision1.ReferenceError as error:
        raise CouplingError(str(error)) from error
    try:
        swings = levels.read(timing)
    except levels.LevelError as error:
        raise CouplingError(str(error)) from error
    try:
        judged = []
        for key, (drain, gate) in MEMORIES.items():
            bound = reference.between(drain, gate) * 1e15
            judged.append(Figure(key, f"{drain} to {gate}", pixel.between(drain, gate) * 1e15, bound, bound, "max"))
        wiring = pixel.total(NODE) * 1e15
        floor = reference.total(NODE) * 1e15
        reference.require(*GATES)
        pixel.require(*GATES)
        found = couplings(pixel, reference, swings)
    except parasitics.NetlistError as error:
        raise CouplingError(str(error)) from error
    capacitor = node_capacitor(run, pixel, table)
    judged.append(Figure(NODE_KEY, f"on {NODE}, wiring and capacitor", wiring + capacitor.simulated, floor, floor,
                         "min"))
    for gate in GATES:
        judged.append(Figure(f"{gate}_charge", f"controls into {gate}", charge(found, gate, "pixel"),
                             charge(found, gate, "reference"), CHARGE_BOUND, "abs", "fC"))
    path = Path(run) / "report.json"
    areas = {cell: area(figures, cell, path) for cell in (PIXEL, COLUMN, FIRST_COLUMN)}
    areas[REFERENCE] = reference.area
    shares = {column: {rows: areas[column] / rows for rows in COLUMN_ROWS} for column in (COLUMN, FIRST_COLUMN)}
    aim = Figure(AREA_KEY, f"{PIXEL} bounding box", areas[PIXEL], areas[REFERENCE], AREA_AIM, "max", "um2")
    mark_pending(judged + [aim], pending_rows(pending), pending)
    cell, bound = stretch_row(config)
    stretch = Figure(STRETCH_KEY, f"{cell} bounding box, stretch row", area(figures, cell, path), areas[REFERENCE],
                     bound, "max", "um2")
    mark_pending([stretch], pending_rows(pending, STRETCH_CHECK), pending)
    described = {"command": f"signoff run {config}", "commit": commit, "version": data.get("version"),
                 "verdict": data.get("verdict"), "not_run": data.get("not_run") or [], "pending": str(pending),
                 "reference": reference.source}
    buses = len([port for port in pixel.ports if port not in (NODE,) + LINES])
    return Measurement(described, judged, wiring, capacitor, areas, found, shares, aim, buses, stretch)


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


def pixel_wires(run, given):
    """col1's line, the r2 bus under it and the bus edges shielded, from the run's layout of the pixel."""
    try:
        wires = geometry.named(Path(run) / "cells" / PIXEL / "flat.gds", given, PIXEL)
        line = geometry.box(geometry.polygon_of(wires, "m3", CROSSING_LINE))
        x0, x1 = line[0] - CROSSING_REACH, line[2] + CROSSING_REACH
        under = [rect for rect in geometry.across(wires, "m2", x0, x1, CROSSING_NET)
                 if rect[1] < line[3] and rect[3] > line[1]]
        tracks = geometry.across(wires, "m2", x0, x1)
    except geometry.GeometryError as error:
        raise CouplingError(str(error)) from error
    if len(under) != 1:
        raise CouplingError(f"{PIXEL}: {len(under)} pieces of {CROSSING_NET} under {CROSSING_LINE}")
    return line, under[0], shielded_edges(under[0], tracks, line)


def crossing(run, given):
    line, track, shielded = pixel_wires(run, given)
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


def value_text(value, unit="fF", width=7):
    return f"{'-':>{width}}   " if value is None else f"{value:>{width}.4g} {unit}"


def table(measured):
    lines = [f"run      {run_text(measured.run)}", f"pending  {measured.run['pending']}",
             f"{REFERENCE}  {measured.run['reference']}", ""]
    lines.append(f"{'figure':<14} {'nets':<30} {PIXEL:>10} {REFERENCE:>10}  {'bound':<28} verdict")
    for figure in measured.figures:
        lines.append(f"{figure.key:<14} {figure.title:<30} {value_text(figure.value, figure.unit)} "
                     f"{value_text(figure.reference, figure.unit)}  {figure.bound_text:<28} {figure.verdict}")

    node_lines = [f"{'':<14} {'wiring on ' + NODE:<30} {measured.wiring:>7.4g} fF"]
    capacitor = measured.capacitor
    if capacitor.devices:
        sizes = ", ".join(f"{d.name} W = {d.w:g} um L = {d.l:g} um" + (f" m = {d.multiplier:g}" if d.multiplier != 1
                                                                          else "") for d in capacitor.devices)
        low, high = NODE_BAND
        node_lines.append(f"{'':<14} {'node capacitor':<30} {capacitor.simulated:>7.4g} fF  least over the corners "
                          f"at each one's vin_min, at {capacitor.corner} with {NODE} = {capacitor.vin:.3f} V "
                          f"({sizes})")
        for (corner, vin), value in capacitor.table.items():
            node_lines.append(f"{'':<14} {'  at ' + corner + f', {vin:.3f} V':<30} {value:>7.4g} fF")
        node_lines.append(f"{'':<14} {'hand, Cox W L':<30} {capacitor.hand:>7.4g} fF  toxe = {measured.oxide_nm:g} nm, "
                          f"ratio {capacitor.ratio:.3f}, band {low:g} to {high:g}  "
                          f"{'pass' if capacitor.agrees else 'FAIL'}")
        node_lines.append(f"{'':<14} node table: {capacitor.note}")
    else:
        node_lines.append(f"{'':<14} {'node capacitor':<30} {0:>7.4g} fF  none drawn: no {node.MODEL} with its gate "
                          f"on {NODE} and {node.SUPPLY} on the rest")
    lines += node_lines

    lines += ["", f"{'into':<6} {'line':<8} {PIXEL + ' fF':>14} {REFERENCE + ' fF':>14} {'swing V':>9} "
              f"{PIXEL + ' fC':>14} {REFERENCE + ' fC':>14}"]
    for item in measured.couplings:
        swing = "" if item.swing is None else f"{item.swing:>+9.3g}"
        charges = ["" if item.swing is None or value is None else f"{value * item.swing:>+14.4g}"
                   for value in (item.pixel, item.reference)]
        lines.append(f"{item.gate:<6} {item.line:<8} {value_text(item.pixel, '', 11):>14} "
                     f"{value_text(item.reference, '', 11):>14} {swing:>9} {charges[0]:>14} {charges[1]:>14}")

    lines += ["", f"{'area':<40} {'um2':>10}"]
    for cell in (PIXEL, COLUMN, FIRST_COLUMN):
        lines.append(f"{cell:<40} {measured.areas[cell]:>10.1f}")
    for column, shares in measured.shares.items():
        for rows, share in shares.items():
            lines.append(f"{f'{column} per cell, {rows} rows':<40} {share:>10.1f}")
            if column == COLUMN:
                lines.append(f"{f'{PIXEL} with that share':<40} {measured.areas[PIXEL] + share:>10.1f}")
    aim = measured.area_aim
    if aim:
        lines.append(f"{aim.key:<12} {aim.title:<27} {aim.value:>10.1f}  {aim.bound_text} (first pass)  "
                     f"{aim.verdict}")
    stretch = measured.stretch
    if stretch:
        lines.append(f"{STRETCH_CHECK:<12} {stretch.title:<27} {stretch.value:>10.1f}  {stretch.bound_text}  "
                     f"{stretch.verdict}")
    return "\n".join(lines)


def crossing_text(result, shielded, run):
    expected, found, ratio, passed = result
    low, high = CROSSING_BAND
    return (f"crossing  {CROSSING_LINE} over {CROSSING_NET}: extracted {found:.4g} aF, hand {expected:.4g} aF "
            f"({shielded} of 2 edges shielded, wires from the layout of {run}), ratio {ratio:.3f}, "
            f"band {low:g} to {high:g}  {'pass' if passed else 'FAIL'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.measure.coupling")
    parser.add_argument("run", help="run folder, such as build/signoff/cds_cell")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/cds_cell.toml", help="configuration the run was made from")
    parser.add_argument("--commit", default="build/signoff_commit.txt", help="file naming the run's commit")
    parser.add_argument("--node", default="build/signoff/node_cap.csv",
                        help="node table that python3 -m primlib.measure.node --run wrote for the run")
    parser.add_argument("--kept", default=str(revision1.FIGURES), help="revision 1's kept figures")
    parser.add_argument("--layout", default=f"build/gds/{PIXEL}.gds",
                        help="layout the run was given, whose labels name the run's wires")
    args = parser.parse_args(argv)
    try:
        commit = runs.commit(args.commit, CouplingError)
        measured = measure(args.run, args.pending, args.config, commit, args.node, kept=args.kept)
        compared, shielded = crossing(args.run, args.layout)
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(measured))
    print()
    print(crossing_text(compared, shielded, args.run))
    failed = [figure.key for figure in measured.failed]
    if not compared[3]:
        failed.append("crossing")
    if measured.capacitor.devices and not measured.capacitor.agrees:
        failed.append("node capacitor against Cox W L")
    print(f"{len(measured.judged) - len(measured.failed)} of {len(measured.judged)} figures pass or are "
          f"pending; {'failed: ' + ', '.join(failed) if failed else 'nothing failed'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
