# ----------------------------------------------------------------------------
# datasheet.py    the primitives' datasheet from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import math
import struct
import sys
from pathlib import Path

import jinja2

from .. import PRIMITIVES, params, rules, runs
from ..measure import compare, hand, switch_hand
from ..netlist import environment

CHECKS = ["drc", "lvs", "pex"]

# the run's area and the box of its flattened layout agree to this fraction
AREA_TOLERANCE = 1e-3


class DatasheetError(RuntimeError):
    pass


# the crossings study's misses, one pending row each
PENDING   = "signoff/pending"
CROSSINGS = "tests:crossings:"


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
    report = runs.report(path, DatasheetError, "figures", "checks")
    return report, report["checks"], report["figures"]


def run_corners(checks):
    """Corners of the run's spec check, in its order."""
    spec = checks.get("spec")
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise DatasheetError("the run has no spec check")
    named = [item for item in items if isinstance(item, dict) and item.get("name") == "corners"]
    text = named[0].get("text") if named else None
    corners = [word.strip() for word in text.split(",")] if isinstance(text, str) else []
    if not corners or not all(corners) or len(set(corners)) != len(corners):
        raise DatasheetError(f"the run's spec check names no list of corners (found {text!r})")
    return corners


def corner_rows(config, corners, root):
    """Process, supply, temperature and parasitics of each run corner, from the configuration."""
    entries = {entry.get("name"): entry for entry in runs.configuration(config, DatasheetError, root).get("corner", [])}
    made = []
    for name in corners:
        entry = entries.get(name)
        if entry is None:
            raise DatasheetError(f"the run's corner {name} is not in {config} or its include")
        if not all(isinstance(entry.get(key), (int, float)) for key in ("vdd", "temp")):
            raise DatasheetError(f"corner {name} of {config} lacks a number for vdd or temp")
        made.append({"name": name, "process": entry.get("process", "-"), "vdd": entry.get("vdd"),
                     "temp": entry.get("temp"), "res": entry.get("res", "typical"),
                     "cap": entry.get("cap", "typical")})
    return made


def cell_checks(checks, name):
    """Status of each drawn check of one cell."""
    found = {}
    for check in CHECKS:
        items = {item["name"]: item["status"] for item in checks.get(check, {}).get("items", [])}
        if name not in items:
            raise DatasheetError(f"the run has no {check} item for {name}")
        found[check] = items[name]
    return found


def split_where(where, corners):
    """Corner and point of a values.csv place, such as 'tt vgate=1.4'."""
    corner, _, point = where.replace(",", " ", 1).partition(" ")
    if corner not in corners:
        raise DatasheetError(f"unknown corner in {where!r}; the run's corners are {', '.join(corners)}")
    return corner, point.strip()


def by_corner(found, corners):
    """Values of compare.read_values regrouped by row, point and corner."""
    values = {}
    for (row, where), numbers in found.items():
        corner, point = split_where(where, corners)
        values.setdefault(row, {}).setdefault(point, {}).setdefault(corner, []).extend(numbers)
    return values


# ============================================================================
# Drawn boxes
# ============================================================================

HEADER, ENDLIB, UNITS, STRUCTURE = 0x00, 0x04, 0x03, 0x05
BOUNDARY, PATH, SREF, AREF, TEXT, BOX = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D
XY, ENDEL = 0x10, 0x11


def gds_real(data):
    """An eight-byte GDSII real: sign, excess-64 power of 16, 56-bit fraction."""
    sign = -1 if data[0] & 0x80 else 1
    return sign * int.from_bytes(data[1:8], "big") / 2 ** 56 * 16.0 ** ((data[0] & 0x7F) - 64)


def drawn_box(path):
    """Width and height in um of the shapes of a flattened GDS file, labels left out."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    unit, element, structures, ended = None, None, 0, False
    xs, ys = [], []
    offset = 0
    while offset < len(data) and not ended:
        length, kind = struct.unpack(">HB", data[offset:offset + 3]) if offset + 4 <= len(data) else (0, None)
        if length < 4 or offset + length > len(data) or (offset == 0 and kind != HEADER):
            raise DatasheetError(f"{path}: not a GDS file (record at byte {offset})")
        body = data[offset + 4:offset + length]
        if kind == UNITS and len(body) == 16:
            unit = gds_real(body[8:16]) * 1e6
        elif kind == STRUCTURE:
            structures += 1
        elif kind in (SREF, AREF, PATH):
            raise DatasheetError(f"{path}: holds references or paths, so it is not a flattened layout of boundaries")
        elif kind in (BOUNDARY, BOX, TEXT):
            element = kind
        elif kind == XY and element in (BOUNDARY, BOX):
            points = struct.unpack(f">{len(body) // 4}i", body[:len(body) // 4 * 4])
            xs.extend(points[0::2])
            ys.extend(points[1::2])
        elif kind == ENDEL:
            element = None
        ended = kind == ENDLIB
        offset += length
    if not ended or unit is None or structures != 1 or not xs:
        raise DatasheetError(f"{path}: expected one structure of shapes with its units and an end of library")
    return (max(xs) - min(xs)) * unit, (max(ys) - min(ys)) * unit


def cell_size(run, figures, name):
    """Width, height and area of one variant as the run signed it off."""
    area = figures.get(f"{name}.area_um2")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise DatasheetError(f"the run gives no area for {name}")
    width, height = drawn_box(Path(run) / "cells" / name / "flat.gds")
    if abs(width * height - area) > AREA_TOLERANCE * area:
        raise DatasheetError(f"{name}: the run's layout is {width:g} um x {height:g} um, "
                             f"{width * height:g} um2, where its report gives {area:g} um2")
    return width, height, area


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


def figure_rows(config, kinds, values, verdicts, corners):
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
        for point, spread in found.items():
            texts = {corner: " to ".join(number(v) for v in sorted(spread[corner])) if corner in spread
                     else "" for corner in corners}
            points.append({"point": point or "-", "corners": texts})
        made.setdefault(kinds[cell], []).append({"name": entry["name"], "cell": cell, "about": entry.get("about", ""),
                                                 "limit": limit_text(entry), "points": points,
                                                 "met": verdict["status"] == "pass", "verdict": verdict["text"]})
    return made


def gather(config, cells, run, commit_name, comparisons=None, root=None, pending=PENDING):
    listing = load_toml(cells).get("cell", [])
    report, checks, figures = read_report(Path(run) / "report.json")
    corners = run_corners(checks)
    kinds = {entry["name"]: entry["primitive"] for entry in listing}
    found = compare.read_values(Path(run) / "spec" / "values.csv")
    values = by_corner(found, corners)

    primitives = {}
    for entry in listing:
        name, kind, given = entry["name"], entry["primitive"], entry["params"]
        width, height, area = cell_size(run, figures, name)
        section = primitives.setdefault(kind, {"variants": [], "parameters": parameter_rows(kind, given)})
        section["variants"].append({
            "name": name, "params": ", ".join(f"{key} = {value}" for key, value in given.items()),
            "width": width, "height": height, "area": area, "checks": cell_checks(checks, name),
        })

    verdicts = {item.get("name"): item for item in checks.get("spec", {}).get("items", [])}
    rows = figure_rows(config, kinds, values, verdicts, corners)
    owners = compare.row_cells(config)
    judged = compare.judge(compare.COMPARISONS if comparisons is None else comparisons, owners,
                           compare.cell_params(cells), found)
    by_kind = {}
    for comparison, expected, value, ratio, passed in judged:
        by_kind.setdefault(kinds[owners[comparison.row]], []).append({
            "row": comparison.row, "point": comparison.where, "hand": number(expected),
            "simulated": number(value), "ratio": f"{ratio:.3f}", "band": f"{comparison.low:g} to {comparison.high:g}",
            "passed": passed})
    crossings = crossing_misses(pending)
    for kind in primitives:
        primitives[kind]["rows"] = rows.get(kind, [])
        for row in primitives[kind]["rows"]:
            row["crossings"] = crossings.get(row["name"])
        primitives[kind]["comparisons"] = by_kind.get(kind, [])

    run_text = {"command": f"signoff run {config}", "commit": commit_name, "version": report.get("version"),
                "verdict": report.get("verdict")}
    return {"primitives": primitives, "run": run_text, "corners": corners,
            "corner_rows": corner_rows(config, corners, Path.cwd() if root is None else root),
            "grid": rules.GRID, "hand": hand, "switch": switch_hand}


def crossing_misses(path):
    """Reason of each row's miss at the crossings, from the pending list's tests:crossings rows."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(CROSSINGS):
            if len(words) < 2:
                raise DatasheetError(f"{path}: {words[0]} gives no reason")
            found[words[0][len(CROSSINGS):]] = words[1].strip()
    return found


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
