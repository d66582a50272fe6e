# ----------------------------------------------------------------------------
# array_step.py    array cells against the single-cell step bench
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from .. import runs
from . import pattern

CORNER = "tt"
VOUT = 1.2

# Largest difference in percentage points between a cell's step error in
# the array and the single cell's. A read of the wrong row or column or of
# one memory alone misses by 100 points or more.
BAND = 2.0


class CompareError(RuntimeError):
    pass


def single(path):
    """The step bench's error in % at the corner and vout, by step in uA."""
    found = {}
    for number, line in runs.values_table(path, CompareError):
        if line["row"] != "step" or line["netlist"] != "layout":
            continue
        words = line["where"].split()
        if not words or words[0] != CORNER:
            continue
        at = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            if float(at.get("vout", "nan")) != VOUT:
                continue
            step, value = float(at["step_ua"]), float(line["value"])
        except (KeyError, ValueError) as error:
            raise CompareError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {line['value']} is not a finite number")
        if step in found:
            raise CompareError(f"{path}:{number}: step_ua = {step:g} at {CORNER} twice")
        found[step] = value
    for step in (1.0, -1.0):
        if step not in found:
            raise CompareError(f"{path}: no step row at {CORNER} step_ua={step:g} vout={VOUT:g}")
    return found


def array(log):
    """Every array cell's error in % with its step in uA, as (frame, row, column, step, error)."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {log}: {error}") from error
    try:
        cells = pattern.errors(pattern.parse(text))
    except pattern.PatternError as error:
        raise CompareError(f"{log}: {error}") from error
    found = []
    for frame, row, column, error in cells:
        step = pattern.expected(frame, row, column)
        if step:
            found.append((frame, row, column, step * 1e6, 100 * error / step))
    return found


def judge(cells, reference):
    """Each array cell with a step the single cell was run at, as (cell, single's %, difference, passed)."""
    results = []
    for cell in cells:
        step = cell[3]
        if step not in reference:
            continue
        difference = cell[4] - reference[step]
        results.append((cell, reference[step], difference, abs(difference) <= BAND))
    if not results:
        raise CompareError("no array cell carries a step that the single cell was run at")
    return results


def table(results):
    lines = [f"{'pattern':<11} {'row':>3} {'column':>6} {'step uA':>8} {'array %':>9} {'cell %':>9} {'diff':>7}"]
    for (frame, row, column, step, error), reference, difference, passed in results:
        lines.append(f"{pattern.PATTERNS[frame][0]:<11} {row:>3} {column:>6} {step:>8.3g} {error:>9.4f} "
                     f"{reference:>9.4f} {difference:>7.4f}  {'pass' if passed else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.measure.array_step")
    parser.add_argument("pattern_log", help="run.log of the pattern bench at tt")
    parser.add_argument("step_values", help="values.csv of signoff sim of the step bench at tt, vout = 1.2 V")
    args = parser.parse_args(argv)
    try:
        results = judge(array(args.pattern_log), single(args.step_values))
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(results))
    failed = [result for result in results if not result[3]]
    worst = max(results, key=lambda result: abs(result[2]))
    print(f"{len(results) - len(failed)} of {len(results)} cells within {BAND:g} points of the single cell; "
          f"largest difference {worst[2]:+.4f} points")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
