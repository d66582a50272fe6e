# ----------------------------------------------------------------------------
# datasheet.py    the primitives' datasheet from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from .. import PRIMITIVES, params, rules, runs
from ..measure import compare, hand, switch_hand
from ..netlist import environment

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CHECKS = ["drc", "lvs", "pex"]


class DatasheetError(RuntimeError):
    pass


def load_toml(path):
    return runs.load_toml(path, DatasheetError)


def number(value):
    """Four significant figures, without an exponent for ordinary values."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}" if abs(value) < 1e6 else f"{value:.4g}"


# ============================================================================
# Parameters
# ============================================================================

def past_range(spec):
    """A value just past the upper end of a parameter's range."""
    if isinstance(spec, params.Choice):
        return "other"
    if isinstance(spec, params.Count):
        return spec.high + 1
    return round(spec.high + spec.step / 1000, 3)


def parameter_rows(primitive, base):
    """Each parameter with its unit, range and the error for a value past its range."""
    module = PRIMITIVES[primitive]
    made = []
    for spec in module.SCHEMA:
        value = past_range(spec)
        try:
            module.check(primitive, dict(base, **{spec.name: value}))
        except params.ParameterError as error:
            message = str(error).split(": ", 1)[1]
        else:
            raise DatasheetError(f"{primitive}: {spec.name} = {value!r} was accepted")
        unit = "um" if isinstance(spec, params.Length) else ""
        made.append({"name": spec.name, "unit": unit, "allowed": spec.allowed(), "value": value,
                     "error": message})
    return made


# ============================================================================
# Run
# ============================================================================

def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
        checks = report["checks"]
        figures = report["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from error
    return report, checks, figures


def cell_checks(checks, name):
    """Status of each drawn check of one cell."""
    found = {}
    for check in CHECKS:
        items = {item["name"]: item["status"] for item in checks.get(check, {}).get("items", [])}
        if name not in items:
            raise DatasheetError(f"the run has no {check} item for {name}")
        found[check] = items[name]
    return found


def split_where(where):
    """Corner and point of a values.csv place, such as 'tt vgate=1.4'."""
    corner, _, point = where.replace(",", " ", 1).partition(" ")
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r}")
    return corner, point.strip()


def by_corner(found):
    """Values of compare.read_values regrouped by row, point and corner."""
    values = {}
    for (row, where), numbers in found.items():
        corner, point = split_where(where)
        values.setdefault(row, {}).setdefault(point, {}).setdefault(corner, []).extend(numbers)
    return values


def commit(path):
    return runs.commit(path, DatasheetError)


# ============================================================================
# Assembly
# ============================================================================

def limit_text(entry):
    parts = []
    if "min" in entry:
        parts.append(f"at least {entry['min']:g}")
    if "max" in entry:
        parts.append(f"at most {entry['max']:g}")
    return ", ".join(parts) + (f" {entry['unit']}" if entry.get("unit") else "")


def figure_rows(config, kinds, values, verdicts):
    """Own rows of the configuration with their values and verdicts, by primitive."""
    made = {}
    for entry in load_toml(config).get("spec", []):
        cell = entry.get("cell")
        if cell not in kinds:
            raise DatasheetError(f"row {entry['name']}: cell {cell!r} is not a sweep variant")
        found = values.get(entry["name"])
        if not found:
            raise DatasheetError(f"row {entry['name']} has no extracted value in the run")
        verdict = verdicts.get(entry["name"])
        if verdict is None or verdict.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"row {entry['name']} has no verdict in the run's spec check")
        points = []
        for point, by_corner in found.items():
            texts = {corner: " to ".join(number(v) for v in sorted(by_corner[corner])) if corner in by_corner
                     else "" for corner in CORNERS}
            points.append({"point": point or "-", "corners": texts})
        made.setdefault(kinds[cell], []).append({"name": entry["name"], "cell": cell, "about": entry.get("about", ""),
                                                 "limit": limit_text(entry), "points": points,
                                                 "met": verdict["status"] == "pass", "verdict": verdict["text"]})
    return made


def gather(config, cells, run, commit_name, comparisons=None):
    listing = load_toml(cells).get("cell", [])
    report, checks, figures = read_report(Path(run) / "report.json")
    kinds = {entry["name"]: entry["primitive"] for entry in listing}
    found = compare.read_values(Path(run) / "spec" / "values.csv")
    values = by_corner(found)

    primitives = {}
    for entry in listing:
        name, kind, given = entry["name"], entry["primitive"], entry["params"]
        module = PRIMITIVES[kind]
        layout, _ = module.layout(name, module.check(name, given))
        x0, y0, x1, y1 = layout.bbox()
        area = figures.get(f"{name}.area_um2")
        if isinstance(area, bool) or not isinstance(area, (int, float)):
            raise DatasheetError(f"the run gives no area for {name}")
        section = primitives.setdefault(kind, {"variants": [], "parameters": parameter_rows(kind, given)})
        section["variants"].append({
            "name": name, "params": ", ".join(f"{key} = {value}" for key, value in given.items()),
            "width": (x1 - x0) / 1000, "height": (y1 - y0) / 1000, "area": area,
            "checks": cell_checks(checks, name),
        })

    verdicts = {item.get("name"): item for item in checks.get("spec", {}).get("items", [])}
    rows = figure_rows(config, kinds, values, verdicts)
    owners = compare.row_cells(config)
    judged = compare.judge(compare.COMPARISONS if comparisons is None else comparisons, owners,
                           compare.cell_params(cells), found)
    by_kind = {}
    for comparison, expected, value, ratio, passed in judged:
        by_kind.setdefault(kinds[owners[comparison.row]], []).append({
            "row": comparison.row, "point": comparison.where, "hand": number(expected),
            "simulated": number(value), "ratio": f"{ratio:.3f}", "band": f"{comparison.low:g} to {comparison.high:g}",
            "passed": passed})
    for kind in primitives:
        primitives[kind]["rows"] = rows.get(kind, [])
        primitives[kind]["comparisons"] = by_kind.get(kind, [])

    run_text = {"command": f"signoff run {config}", "commit": commit_name, "version": report.get("version"),
                "verdict": report.get("verdict")}
    return {"primitives": primitives, "run": run_text, "corners": CORNERS, "grid": rules.GRID, "hand": hand,
            "switch": switch_hand}


def render(context, template="primitives.rst.j2"):
    try:
        return environment().get_template(template).render(**context)
    except jinja2.TemplateError as error:
        raise DatasheetError(f"template {template}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.report.datasheet")
    parser.add_argument("--config", default="signoff/primlib.toml")
    parser.add_argument("--cells", default="cells/primlib.toml")
    parser.add_argument("--run", default="build/signoff/primlib", help="folder of the sign-off run")
    parser.add_argument("--commit", default="build/signoff_primlib_commit.txt", help="file naming the run's commit")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = render(gather(args.config, args.cells, args.run, commit(args.commit)))
    except (DatasheetError, compare.CompareError, params.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
