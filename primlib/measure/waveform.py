# ----------------------------------------------------------------------------
# waveform.py    figures read from bench waveforms
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

SETTLE_BAND = 0.005
FINAL_WINDOW = 100e-9


class MeasureError(RuntimeError):
    pass


def band_text():
    return f"{SETTLE_BAND * 100:g} %"


def window_text():
    return f"{FINAL_WINDOW * 1e9:g} ns"


def with_constants(function):
    """The function with the band and window formatted into its docstring."""
    if function.__doc__:
        function.__doc__ = function.__doc__.format(band=band_text(), window=window_text())
    return function


def read_columns(path, count):
    """Rows of numbers from a text file; every row must hold count columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: expected {count} numbers, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


@with_constants
def settle_time(times, values, start, end):
    """Time from start until values stay within the band around their final value.

    The final value is the mean over the last {window} before end, and the band
    is {band} of its magnitude. A signal that is outside the band at end has
    not settled, and the whole window is returned.
    """
    window = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(window) < 2 or window[-1][0] - window[0][0] < FINAL_WINDOW:
        raise MeasureError(f"fewer than {window_text()} of samples between {start:g} s and {end:g} s")
    tail = [v for t, v in window if t >= end - FINAL_WINDOW]
    final = sum(tail) / len(tail)
    band = SETTLE_BAND * abs(final)
    if band == 0:
        raise MeasureError("the final value is zero, so no band can be set")
    if abs(window[-1][1] - final) > band:
        return end - start, final
    last_out = start
    for t, v in window:
        if abs(v - final) > band:
            last_out = t
    return last_out - start, final


def phase_margin(overshoot):
    """Phase margin in degrees of a two-pole loop whose closed-loop step overshoots so.

    The damping follows from the overshoot, and the margin from the damping.
    A step with no overshoot has a damping of at least 1, and the margin of
    that damping is returned as a lower bound.
    """
    if overshoot < 0 or overshoot >= 1:
        raise MeasureError(f"overshoot {overshoot:g} is outside 0 to 1")
    if overshoot == 0:
        damping = 1.0
    else:
        log = math.log(overshoot)
        damping = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def step_overshoot(times, values, start, end):
    """Overshoot of a step at start, as a fraction of the step, settled by end."""
    before = [v for t, v in zip(times, values) if start - FINAL_WINDOW <= t < start]
    after = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    tail = [v for t, v in after if t >= end - FINAL_WINDOW]
    if len(before) < 2 or len(tail) < 2:
        raise MeasureError(f"fewer than {window_text()} of samples before {start:g} s or before {end:g} s")
    baseline = sum(before) / len(before)
    final = sum(tail) / len(tail)
    step = final - baseline
    if step == 0:
        raise MeasureError("the step did not move the output")
    peak = max((v - final) / step for _, v in after)
    return max(0.0, peak), step


def waveform(folder, window_file, wave_file):
    """Window (start, end) and the time and value columns a deck wrote."""
    folder = Path(folder)
    window = read_columns(folder / window_file, 2)
    if len(window) != 1:
        raise MeasureError(f"{folder / window_file}: expected one line")
    rows = read_columns(folder / wave_file, 2)
    return window[0], [r[0] for r in rows], [r[1] for r in rows]


def loop_margin(folder):
    """Phase margin from the deck's loop_step.txt and loop_window.txt."""
    (start, end), times, values = waveform(folder, "loop_window.txt", "loop_step.txt")
    overshoot, _ = step_overshoot(times, values, start, end)
    return phase_margin(overshoot)


def read_settle(folder):
    """Read settling of memory 1, from the deck's read_settle.txt and read_window.txt."""
    (start, end), times, values = waveform(folder, "read_window.txt", "read_settle.txt")
    settle, _ = settle_time(times, values, start, end)
    return settle


FIGURES = {
    "read_settle": ("read_settle_ns", lambda folder: read_settle(folder) * 1e9),
    "loop": ("phase_margin_deg", loop_margin),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"usage: python3 -m primlib.measure {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    name, compute = FIGURES[argv[0]]
    try:
        value = compute(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
