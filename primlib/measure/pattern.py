# ----------------------------------------------------------------------------
# pattern.py    cells of the array that miss their written step
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROWS = 4
COLUMNS = 4

# a cell misses when its read difference lies further than this from its step
LIMIT = 0.25e-6

# Frame 0 writes no step, so its reads are the residuals. Each later frame's
# step at (row, column) is the first value on squares where row + column is
# even and the second on the others.
PATTERNS = {
    1: ("checker",    (1e-6, 0.0)),
    2: ("complement", (0.0, 1e-6)),
    3: ("mixed",      (-1e-6, 0.5e-6)),
}
FRAMES = (0, *PATTERNS)

# the bench's written steps are exact source values, printed to 6 digits
WRITTEN_TOLERANCE = 1e-9


class PatternError(RuntimeError):
    pass


def expected(frame, row, column):
    if frame == 0:
        return 0.0
    return PATTERNS[frame][1][(row + column) % 2]


def _number(text, number, word):
    try:
        value = float(word)
    except ValueError:
        raise PatternError(f"line {number}: {word!r} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PatternError(f"line {number}: {word!r} is not a finite number: {text!r}")
    return value


def parse(text):
    """Each cell's read and written current in every frame, by (frame, row, column).

    The bench prints 'cell R C frame K read A written A' once for each cell
    and frame; a line missing, repeated or out of shape is an error.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "cell":
            continue
        if len(words) != 9 or words[3] != "frame" or words[5] != "read" or words[7] != "written":
            raise PatternError(f"line {number}: not a cell line: {line!r}")
        try:
            key = (int(words[4]), int(words[1]), int(words[2]))
        except ValueError:
            raise PatternError(f"line {number}: frame, row or column is not a whole number: {line!r}") from None
        if key[0] not in FRAMES or not 0 <= key[1] < ROWS or not 0 <= key[2] < COLUMNS:
            raise PatternError(f"line {number}: no frame {key[0]}, row {key[1]}, column {key[2]} in the array")
        if key in found:
            raise PatternError(f"line {number}: frame {key[0]}, row {key[1]}, column {key[2]} printed twice")
        found[key] = (_number(line, number, words[6]), _number(line, number, words[8]))

    missing = [key for key in ((f, r, c) for f in FRAMES for r in range(ROWS) for c in range(COLUMNS))
               if key not in found]
    if missing:
        listed = ", ".join(f"frame {f} row {r} column {c}" for f, r, c in missing[:4])
        raise PatternError(f"{len(missing)} cell lines missing: {listed}" + (" ..." if len(missing) > 4 else ""))
    return found


def errors(cells):
    """Error in A of every cell in every pattern frame, as (frame, row, column, error).

    The read difference is the change of the out current from frame 0's
    read, with its sign turned so that a step into the pixel reads positive.
    """
    for (frame, row, column), (_, written) in sorted(cells.items()):
        wanted = expected(frame, row, column)
        if abs(written - wanted) > WRITTEN_TOLERANCE:
            raise PatternError(f"frame {frame} row {row} column {column}: the bench wrote {written:g} A "
                               f"where the pattern holds {wanted:g} A")

    found = []
    for frame in PATTERNS:
        for row in range(ROWS):
            for column in range(COLUMNS):
                reference, _ = cells[(0, row, column)]
                read, written = cells[(frame, row, column)]
                found.append((frame, row, column, -(read - reference) - written))
    return found


def worst(found):
    """The entry of largest error magnitude; the first of equals."""
    if not found:
        raise PatternError("no cells to judge")
    return max(found, key=lambda entry: abs(entry[3]))


def report(found):
    """The lines that the post step prints."""
    missed = sum(1 for *_, error in found if abs(error) > LIMIT)
    lines = [f"errors = {missed}"]
    for frame, row, column, error in found:
        lines.append(f"error_na_{PATTERNS[frame][0]}_{row}_{column} = {error * 1e9:.4g}")
    frame, row, column, error = worst(found)
    lines += [f"worst_error_na = {error * 1e9:.4g}", f"worst_frame = {frame}",
              f"worst_row = {row}", f"worst_column = {column}"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m primlib.measure.pattern [run.log]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        print(f"error: cannot read {path}: {error}", file=sys.stderr)
        return 1
    try:
        lines = report(errors(parse(text)))
    except PatternError as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
