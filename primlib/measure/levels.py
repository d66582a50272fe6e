# ----------------------------------------------------------------------------
# levels.py    row control levels at each sample and read
# ----------------------------------------------------------------------------

import math
import re
import tempfile
from pathlib import Path

from . import batch

TIMING     = Path(__file__).resolve().parents[2] / "benches" / "timing.inc"
TIME_LIMIT = 120           # s
VDD        = 1.8

CONTROLS = ("w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b",
            "park", "park_b", "r1", "r1_b", "r2", "r2_b")

# each gate's sample ends when its sample switch has opened; its read is
# taken once the read switch has closed
MOMENTS = {
    "gate1": ("write1_end+edge_time+1n", "read1_at+edge_time+1n"),
    "gate2": ("write2_end+edge_time+1n", "read2_at+edge_time+1n"),
}

RESULT = re.compile(r"^level_(\w+?)_(sample|read)_(gate\d)\s*=\s*(\S+)", re.MULTILINE)


class LevelError(RuntimeError):
    pass


def deck(timing, vdd=VDD):
    lines = ["row control levels of the timing include", f".param vdd = {vdd:g}", f".include {timing}"]
    for gate, (sample, read) in MOMENTS.items():
        lines.append(f".csparam at_sample_{gate} = {{{sample}}}")
        lines.append(f".csparam at_read_{gate} = {{{read}}}")
    lines.append(".csparam stop_time = {max(read1_at, read2_at)+edge_time+10n}")
    lines += [".control", "tran 1n $&stop_time"]
    for gate in MOMENTS:
        for moment in ("sample", "read"):
            for control in CONTROLS:
                name = f"level_{control}_{moment}_{gate}"
                lines.append(f"meas tran {name} find v({control}) at=$&at_{moment}_{gate}")
                lines.append(f"echo \"{name} = $&{name}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text):
    """Levels by gate and control: (level at the sample, level at the read)."""
    found = {}
    for control, moment, gate, number in RESULT.findall(text):
        try:
            value = float(number)
        except ValueError as error:
            raise LevelError(f"level of {control} at the {moment} of {gate} is not a number: {number!r}") from error
        if not math.isfinite(value):
            raise LevelError(f"level of {control} at the {moment} of {gate} is {value!r}")
        found.setdefault(gate, {}).setdefault(control, {})[moment] = value
    levels = {}
    for gate in MOMENTS:
        levels[gate] = {}
        for control in CONTROLS:
            pair = found.get(gate, {}).get(control, {})
            if set(pair) != {"sample", "read"}:
                raise LevelError(f"no level of {control} at the sample and the read of {gate}")
            levels[gate][control] = (pair["sample"], pair["read"])
    return levels


def read(timing=TIMING, vdd=VDD):
    """Each control's level when a gate's sample ends and when its read starts, from the timing include."""
    if not Path(timing).is_file():
        raise LevelError(f"no timing include at {timing}")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "levels.sp"
        path.write_text(deck(Path(timing).resolve(), vdd))
        return parse(batch.run(path, LevelError, TIME_LIMIT))
