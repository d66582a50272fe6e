# ----------------------------------------------------------------------------
# timing.py    time spent on a sign-off's Monte Carlo runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path


class TimingError(RuntimeError):
    pass


def sample_runs(spec):
    """Start and end of every mismatch sample's run, from its files' times.

    signoff writes a run's cells.spice before ngspice starts and its run.log
    when ngspice ends.
    """
    runs = []
    for folder in sorted(Path(spec).glob("*/*_sample_*")):
        try:
            start = (folder / "cells.spice").stat().st_mtime
            end = (folder / "run.log").stat().st_mtime
        except OSError as error:
            raise TimingError(f"{folder}: {error}") from error
        if end < start:
            raise TimingError(f"{folder}: run.log is older than cells.spice")
        runs.append((start, end))
    if not runs:
        raise TimingError(f"no mismatch sample runs under {spec}")
    return runs


def summary(runs):
    """Count, wall span from the first start to the last end, and the sum of the runs."""
    span = max(end for _, end in runs) - min(start for start, _ in runs)
    total = sum(end - start for start, end in runs)
    return len(runs), span, total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m primlib.report.timing build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        count, span, total = summary(sample_runs(argv[0]))
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"Monte Carlo: {count} sample runs, {span:.0f} s from the first start to the last end, "
          f"{total:.0f} s of runs in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
