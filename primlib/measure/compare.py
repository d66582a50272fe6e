# ----------------------------------------------------------------------------
# compare.py    simulated figures against their hand calculations
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import runs
from . import hand, switch_hand


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    """One figure at one point, simulated after extraction, against its hand value.

    The ratio simulated / hand must lie within low and high. Both bounds
    stay inside 0.5 to 2, so a factor of 2 or a swapped sign fails.
    """
    row: str
    where: str
    hand: object
    low: float
    high: float
    statistic: str = "value"

    def __post_init__(self):
        if not 0.5 < self.low <= 1 <= self.high < 2:
            raise CompareError(f"{self.row}: band {self.low:g} to {self.high:g} would pass a factor of 2")
        if self.statistic not in ("value", "3sigma"):
            raise CompareError(f"{self.row}: unknown statistic {self.statistic!r}")


COMPARISONS = [
    Comparison("storage_cap", "tt vgate=1.4",
               lambda p: hand.storage_cap_ff(p["w"], p["l"], p["rows"], p["columns"]), 0.8, 1.1),
    Comparison("mirror_rout", "tt", lambda p: hand.mirror_chord_mohm(), 0.67, 1.5),
    Comparison("mirror_copy_error", "tt", lambda p: hand.mirror_copy_error_pct(), 0.67, 1.5),
    Comparison("pair_p_offset", "tt, 3sigma of 40 samples",
               lambda p: hand.pair_offset_3sigma_mv(p["type"], p["w"], p["l"], p["fingers"]), 0.7, 1.4, "3sigma"),
    Comparison("pair_n_offset", "tt, 3sigma of 40 samples",
               lambda p: hand.pair_offset_3sigma_mv(p["type"], p["w"], p["l"], p["fingers"]), 0.7, 1.4, "3sigma"),

    # the switch model holds the binned constants of W = 1 um, L = 0.15 um only
    Comparison("switch_n_charge_static", "tt clocked=0 va=0.6", lambda p: switch_hand.charge_static_n(0.6), 0.65, 1.5),
    Comparison("switch_ron_low", "tt vcm=0.3", lambda p: switch_hand.ron(0.3), 0.65, 1.5),
]


# ============================================================================
# Inputs
# ============================================================================

def load_toml(path):
    return runs.load_toml(path, CompareError)


def row_cells(config):
    """The cell that each own row of a configuration holds its bench to."""
    rows = {}
    for entry in load_toml(config).get("spec", []):
        if "cell" not in entry:
            raise CompareError(f"{config}: row {entry.get('name')} names no cell")
        rows[entry["name"]] = entry["cell"]
    return rows


def cell_params(listing):
    """Parameters in um of every cell of a cell list."""
    return {entry["name"]: entry["params"] for entry in load_toml(listing).get("cell", [])}


def read_values(path):
    """Extracted-netlist values of a run's values.csv, by row and point."""
    values = {}
    for number, line in runs.values_table(path, CompareError):
        if line["netlist"] != "layout":
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise CompareError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {line['value']} is not a finite number")
        values.setdefault((line["row"], line["where"]), []).append(value)
    return values


# ============================================================================
# Judgement
# ============================================================================

def simulated(values, comparison):
    """The run's figure at the comparison's point: one value, or 3 sigma of the samples."""
    found = values.get((comparison.row, comparison.where))
    if not found:
        raise CompareError(f"row {comparison.row} has no extracted value at {comparison.where}")
    if comparison.statistic == "value":
        if len(found) != 1:
            raise CompareError(f"row {comparison.row} has {len(found)} values at {comparison.where}, expected one")
        return found[0]
    # signoff writes the mean - 3 sigma and the mean + 3 sigma of the samples
    if len(found) != 2:
        raise CompareError(f"row {comparison.row} has {len(found)} values at {comparison.where}, "
                           "expected the two ends of mean +- 3 sigma")
    return (max(found) - min(found)) / 2


def judge(comparisons, rows, params, values):
    """Each comparison as (comparison, hand value, simulated value, ratio, passed)."""
    results = []
    for comparison in comparisons:
        cell = rows.get(comparison.row)
        if cell is None:
            raise CompareError(f"row {comparison.row} is not in the configuration")
        if cell not in params:
            raise CompareError(f"cell {cell} of row {comparison.row} is not in the cell list")
        expected = comparison.hand(params[cell])
        if not expected:
            raise CompareError(f"row {comparison.row}: the hand value is zero")
        value = simulated(values, comparison)
        ratio = value / expected
        results.append((comparison, expected, value, ratio, comparison.low <= ratio <= comparison.high))
    return results


def table(results):
    lines = [f"{'row':<24} {'point':<22} {'hand':>10} {'simulated':>10} {'ratio':>7}  band"]
    for comparison, expected, value, ratio, passed in results:
        band = f"{comparison.low:g} to {comparison.high:g}"
        lines.append(f"{comparison.row:<24} {comparison.where:<22} {expected:>10.4g} {value:>10.4g} "
                     f"{ratio:>7.3f}  {band:<12} {'pass' if passed else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.measure.compare")
    parser.add_argument("run", help="run folder, such as build/signoff/primlib")
    parser.add_argument("--config", default="signoff/primlib.toml")
    parser.add_argument("--cells", default="cells/primlib.toml")
    args = parser.parse_args(argv)
    try:
        results = judge(COMPARISONS, row_cells(args.config), cell_params(args.cells),
                        read_values(Path(args.run) / "spec" / "values.csv"))
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(results))
    failed = [result for result in results if not result[4]]
    print(f"{len(results) - len(failed)} of {len(results)} figures agree with their hand calculations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
