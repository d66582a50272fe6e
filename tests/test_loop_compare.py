# ----------------------------------------------------------------------------
# test_loop_compare.py    loop bench against a loop-broken AC run
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess

from conftest import simulate

from primlib import build

LIBRARY = "{root}/sky130A/libs.tech/combined/sky130.lib.spice"

# The mirror loop is broken in the column block between col1 and the
# follower gate by a series source (voltage injection); the gate is a few fF
# against the line's 3.7 pF, so the ratio of the two sides is the loop gain.
BROKEN = """loop broken at the follower gate
.lib {library} tt
.temp 27
.param vdd = 1.8
{netlist}
vsup vdd 0 {{vdd}}
vcs vcasc 0 1.45
vout out 0 1.2
xbias vbn vpb vdd 0 cds_bias
isink_ref vdd vbn 3u
ipb_ref vpb 0 40u
ipixel vdd in {pixel}
vw1 w1 0 {write}
vw1_b w1_b 0 {write_b}
vs1 s1 0 {write}
vs1_b s1_b 0 {write_b}
vpark park 0 {park}
vpark_b park_b 0 {park_b}
vr1 r1 0 {read}
vr1_b r1_b 0 {read_b}
vrd rd 0 {read}
vrd_b rd_b 0 {read_b}
vlow w2 0 0
vlow2 s2 0 0
vlow3 r2 0 0
vhigh w2_b 0 1.8
vhigh2 s2_b 0 1.8
vhigh3 r2_b 0 1.8
xdut in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vdd 0 cds_cell
xcolumn col1 out rd rd_b vbn vpb vdd 0 cds_column
.control
{analysis}
.endc
.end
"""


def run(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def broken_netlist(files, gate_voltage):
    """The column with its follower gate on a new net, and the cell with memory 1's gate held."""
    column, count = re.subn(r"^xfollower follower_drain col1 ", "xfollower follower_drain loop_gate ",
                            files["cds_column"], flags=re.M)
    assert count == 1
    column = column.replace(".ends cds_column", "vinject loop_gate col1 dc 0 ac 1\n.ends cds_column")
    cell = files["cds_cell"]
    if gate_voltage is not None:
        cell = cell.replace(".ends cds_cell", f"vhold gate1 vss {gate_voltage:.6f}\n.ends cds_cell")
    return "\n".join([cell, column, files["cds_bias"]])


def test_loop_margin_agrees_with_a_broken_loop(project, tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    checked, blocks = build.load(project / "cells" / "cds_cell.toml")
    files = dict(build.render_blocks(checked, blocks))
    library = LIBRARY.format(root=root)

    # gate of memory 1 after writing 20 uA, loop closed
    write = dict(pixel="20u", write="1.8", write_b="0", park="0", park_b="1.8", read="0", read_b="1.8")
    text = run(tmp_path, "write", BROKEN.format(library=library, netlist=broken_netlist(files, None),
                                                analysis="op\nprint v(xdut.gate1)", **write).replace(
        "vinject loop_gate col1 dc 0 ac 1", "vinject loop_gate col1 dc 0"))
    gate = float(re.search(r"v\(xdut\.gate1\) = ([-+0-9.eE]+)", text).group(1))

    # memory 1 read alone, loop gain from the injection
    read = dict(pixel="20u", write="0", write_b="1.8", park="1.8", park_b="0", read="1.8", read_b="0")
    analysis = "\n".join([
        "ac dec 40 1k 1g",
        "let gain = -v(col1) / v(xcolumn.loop_gate)",
        "let magnitude = abs(gain)",
        "let phase = 180 / pi * cph(gain)",
        "meas ac crossing when magnitude = 1",
        "meas ac phase_at find phase at = crossing",
        "print magnitude[0] phase[0]",
    ])
    text = run(tmp_path, "ac", BROKEN.format(library=library, netlist=broken_netlist(files, gate),
                                             analysis=analysis, **read))
    crossing = float(re.search(r"^crossing\s*=\s*([-+0-9.eE]+)", text, re.M).group(1))
    phase = float(re.search(r"^phase_at\s*=\s*([-+0-9.eE]+)", text, re.M).group(1))
    dc_gain = float(re.search(r"magnitude\[0\] = ([-+0-9.eE]+)", text).group(1))
    dc_phase = float(re.search(r"phase\[0\] = ([-+0-9.eE]+)", text).group(1))
    assert dc_gain > 10 and abs(dc_phase) < 5, text[-2000:]
    broken_margin = 180 + phase

    # the loop bench at tt on the same schematic
    printed, rows = simulate(project, "loop")
    step_margin = {row.name: row for row in rows}["loop"].points("schematic")["tt"][0]
    print(f"loop at tt: broken {broken_margin:.1f} deg at {crossing / 1e6:.2f} MHz, "
          f"loop gain {dc_gain:.0f} at 1 kHz; step response {step_margin:.1f} deg")
    assert abs(step_margin - broken_margin) <= 8, (step_margin, broken_margin)
