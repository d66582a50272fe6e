# ----------------------------------------------------------------------------
# measure.py    figures computed from bench waveforms after a run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

SETTLE_BAND = 0.005
FINAL_WINDOW = 100e-9


class MeasureError(RuntimeError):
    pass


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


def settle_time(times, values, start, end):
    """Time from start until values stay within the band around their final value.

    The final value is the mean over the last 100 ns before end, and the band
    is 0.5 % of its magnitude. A signal that is outside the band at end has
    not settled, and the whole window is returned.
    """
    window = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(window) < 2 or window[-1][0] - window[0][0] < FINAL_WINDOW:
        raise MeasureError(f"fewer than 100 ns of samples between {start:g} s and {end:g} s")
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


def read_settle(folder):
    """Read settling of memory 1, from the deck's read_settle.txt and read_window.txt."""
    folder = Path(folder)
    window = read_columns(folder / "read_window.txt", 2)
    if len(window) != 1:
        raise MeasureError(f"{folder / 'read_window.txt'}: expected one line")
    start, end = window[0]
    rows = read_columns(folder / "read_settle.txt", 2)
    settle, _ = settle_time([r[0] for r in rows], [r[1] for r in rows], start, end)
    return settle


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["read_settle"]:
        print("usage: python3 -m primlib.measure read_settle", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        settle = read_settle(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read_settle_ns = {settle * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
