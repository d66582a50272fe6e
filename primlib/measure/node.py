# ----------------------------------------------------------------------------
# node.py    small-signal capacitance of the pixel node capacitor
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import runs
from . import batch, parasitics

NODE        = "in"
SUPPLY      = "vdd"
MODEL       = "sky130_fd_pr__pfet_01v8"
FREQUENCY   = 1e6          # Hz, far below any pole of a lone gate
TIME_LIMIT  = 300          # s

# the node's range in the benches, to refuse a bias outside it
VIN_RANGE = (0.0, 1.8)

RESULT = re.compile(r"^node_cap_ff\s*=\s*(\S+)\s*$", re.MULTILINE)

# the node's low end in a run: the vin_min row after extraction
BIAS_ROW     = "vin_min"
BIAS_NETLIST = "layout"
BIAS_STEP    = 0.001       # V, the bias is rounded to this for the sweep
SWEEP_LINE   = re.compile(r"^node (\S+) vin=(\S+): node_cap_ff=(\S+)\s*$")
TABLE_COLUMNS = ("corner", "vin_v", "cap_ff")


class NodeError(RuntimeError):
    pass


# ============================================================================
# Device
# ============================================================================

def capacitors(netlist):
    """Devices drawn as the node capacitor: a pfet with its gate on the node and the rest on the supply."""
    found = []
    for device in netlist.devices:
        if device.model != MODEL or len(device.terminals) != 4:
            continue
        drain, gate, source, body = device.terminals
        if gate == NODE and drain == source == body == SUPPLY:
            if device.w is None or device.l is None:
                raise NodeError(f"{netlist.path}:{device.line}: the node capacitor {device.name} has no w or l")
            found.append(device)
    return found


def device_lines(path, devices):
    """The capacitors' own lines of the extracted netlist, joined, so the deck holds the drawn device."""
    wanted = {device.line for device in devices}
    lines = [" ".join(words) for number, words in parasitics.statements(path) if number in wanted]
    if len(lines) != len(wanted):
        raise NodeError(f"{path}: {len(wanted)} node capacitors found, {len(lines)} lines read back")
    return lines


# ============================================================================
# Deck
# ============================================================================

def deck(header, lines, vdd, vin):
    low, high = VIN_RANGE
    if not low <= vin <= high:
        raise NodeError(f"node bias {vin:g} V lies outside {low:g} V to {high:g} V")
    if not 0 < vdd <= 2.0:
        raise NodeError(f"supply {vdd:g} V is not a 1.8 V supply")
    body = [f"node capacitor at in = {vin:g} V", f".include {header}", f"vsupply {SUPPLY} 0 {vdd:g}",
            f"vnode {NODE} 0 dc {vin:g} ac 1"]
    body += lines
    body += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let node_cap = imag(-i(vnode)) / (2 * pi * {FREQUENCY:g}) * 1e15",
             "echo \"node_cap_ff = $&node_cap\"", ".endc", ".end", ""]
    return "\n".join(body)


def parse(text):
    found = RESULT.findall(text)
    if len(found) != 1:
        raise NodeError(f"expected one node_cap_ff line in the simulator's output, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise NodeError(f"node_cap_ff is not a number: {found[0]!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise NodeError(f"node_cap_ff = {value!r} is not a capacitance")
    return value


def simulate(text, folder):
    path = Path(folder) / "node.sp"
    path.write_text(text)
    return parse(batch.run(path, NodeError, TIME_LIMIT))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NodeError(f"{name} is not set; run this as the node bench of signoff")
    return value


def number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError as error:
        raise NodeError(f"{name} = {text!r} is not a number") from error


# ============================================================================
# Sweep at a run's low ends
# ============================================================================

def biases(run):
    """The node's low end at each corner of a run: the least vin_min after extraction."""
    path = Path(run) / "spec" / "values.csv"
    found = {}
    for at, line in runs.values_table(path, NodeError):
        if line["row"] != BIAS_ROW or line["netlist"] != BIAS_NETLIST:
            continue
        corner = line["where"].split()[0] if line["where"].split() else ""
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise NodeError(f"{path}:{at}: {error}") from error
        low, high = VIN_RANGE
        if not corner or not low <= value <= high:
            raise NodeError(f"{path}:{at}: {BIAS_ROW} of {value!r} at {line['where']!r} is not a node voltage")
        found[corner] = min(value, found.get(corner, value))
    if not found:
        raise NodeError(f"{path}: no {BIAS_ROW} figure after extraction")
    return found


def rounded(value):
    return round(round(value / BIAS_STEP) * BIAS_STEP, 6)


def parse_sweep(text, wanted):
    """Capacitance by corner and bias from the lines signoff sim prints; every wanted pair must be there."""
    found = {}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if not match:
            continue
        corner, vin, cap = match.groups()
        try:
            point = (corner, rounded(float(vin)))
            value = float(cap)
        except ValueError as error:
            raise NodeError(f"cannot read {line.strip()!r}: {error}") from error
        if not math.isfinite(value) or value <= 0:
            raise NodeError(f"{line.strip()!r} gives no capacitance")
        found[point] = value
    missing = [f"{corner} at {vin:g} V" for corner, vin in wanted if (corner, vin) not in found]
    if missing:
        raise NodeError(f"signoff sim gave no node capacitance for {', '.join(missing)}")
    return {point: found[point] for point in wanted}


def sweep(run, config):
    """The node bench at every corner, each at its own low end, through signoff sim."""
    lows = {corner: rounded(value) for corner, value in biases(run).items()}
    points = ",".join(f"{vin:g}" for vin in sorted(set(lows.values())))
    command = ["signoff", "sim", str(config), "node", "--at", f"vin={points}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT * len(lows))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NodeError(f"{' '.join(command)} did not run: {error}") from error
    if done.returncode != 0:
        raise NodeError(f"{' '.join(command)} exited {done.returncode}: {(done.stdout + done.stderr)[-600:]}")
    return " ".join(command), parse_sweep(done.stdout, sorted(lows.items()))


def write_table(path, note, values):
    lines = [f"# {note}", ",".join(TABLE_COLUMNS)]
    lines += [f"{corner},{vin:g},{cap:.6g}" for (corner, vin), cap in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, error=NodeError):
    """A node table: its note line and the capacitance by corner and bias."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as cause:
        raise error(f"cannot read the node table {path}: {cause}") from cause
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if len(notes) != 1 or not body or tuple(body[0].split(",")) != TABLE_COLUMNS:
        raise error(f"{path}: expected one note line and the columns {', '.join(TABLE_COLUMNS)}")
    values = {}
    for line in body[1:]:
        words = line.split(",")
        try:
            corner, vin, cap = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError) as cause:
            raise error(f"{path}: cannot read {line!r}") from cause
        if len(words) != 3 or not corner or not math.isfinite(cap) or cap <= 0:
            raise error(f"{path}: cannot read {line!r}")
        values[(corner, rounded(vin))] = cap
    if not values:
        raise error(f"{path}: no capacitance")
    return notes[0], values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.measure.node",
                                     description="the node bench's command, run by signoff at each corner; "
                                                 "with --run, the bench at a run's low ends")
    parser.add_argument("--run", help="sign-off run folder whose vin_min figures give the biases")
    parser.add_argument("--config", default="signoff/cds_cell.toml")
    parser.add_argument("--commit", default="build/signoff_commit.txt", help="file naming the run's commit")
    parser.add_argument("--out", default="build/signoff/node_cap.csv")
    args = parser.parse_args(argv)
    if args.run:
        try:
            commit = runs.commit(args.commit, NodeError)
            command, values = sweep(args.run, args.config)
            write_table(args.out, f"{command}, biases from the vin_min figures of {args.run} at commit {commit}",
                        values)
        except NodeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for (corner, vin), cap in values.items():
            print(f"node capacitor  {corner:<8} in = {vin:.3f} V  {cap:.4g} fF")
        return 0
    try:
        path = environment("SIGNOFF_NETLIST")
        netlist = parasitics.read(path)
        devices = capacitors(netlist)
        if not devices:
            raise NodeError(f"{path}: no {MODEL} with its gate on {NODE} and {SUPPLY} on the rest")
        text = deck(environment("SIGNOFF_HEADER"), device_lines(path, devices), number("SIGNOFF_VDD"),
                    number("SIGNOFF_VIN"))
        value = simulate(text, environment("SIGNOFF_DIR"))
    except (NodeError, parasitics.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"node_cap_ff = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
