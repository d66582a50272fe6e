# ----------------------------------------------------------------------------
# results.py    result tables from a signoff run's figures
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .. import runs
from ..measure import coupling
from ..netlist import environment


class ReportError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    runs: dict = field(default_factory=dict)
    signed: float = None
    status: str = ""

    def points(self, netlist):
        """Values by point for one netlist kind."""
        return self.runs.get(netlist, {})

    def margin(self, value):
        """Distance from value to the nearer limit, negative when outside."""
        gaps = []
        if self.low is not None:
            gaps.append(value - self.low)
        if self.high is not None:
            gaps.append(self.high - value)
        if not gaps:
            raise ReportError(f"row {self.name} has no limit")
        return min(gaps)

    def worst(self, netlist):
        """The value with the least margin, and its point."""
        points = self.points(netlist)
        if not points:
            return None
        return min(((value, point) for point, values in points.items() for value in values),
                   key=lambda item: self.margin(item[0]))


def load_toml(path):
    return runs.load_toml(path, ReportError)


def rows_of(config, root):
    """Spec rows of a configuration and the limits file it includes, in order."""
    top = load_toml(config)
    included = load_toml(Path(root) / top["include"]) if "include" in top else {}
    rows = []
    for entry in included.get("spec", []) + top.get("spec", []):
        rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False)))
    if not rows:
        raise ReportError(f"{config}: no [[spec]] rows")
    return rows


def read_values(path, rows, netlist=None):
    """Values from values.csv, by netlist kind, row and point; netlist keeps one kind only."""
    by_name = {row.name: row for row in rows}
    for number, line in runs.values_table(path, ReportError):
        if netlist is not None and line["netlist"] != netlist:
            continue
        row = by_name.get(line["row"])
        if row is None:
            raise ReportError(f"{path}:{number}: row {line['row']} is not in the configuration")
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise ReportError(f"{path}:{number}: {error}") from error
        row.runs.setdefault(line["netlist"], {}).setdefault(line["where"], []).append(value)


def read_report(path, rows, netlist):
    """The figure and status signoff gave each row."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        figures = spec["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no spec check in the report ({error})") from error
    suffix = "/schematic" if netlist == "schematic" else ""
    for row in rows:
        item = items.get(row.name + suffix) or items.get(row.name)
        row.status = item["text"] if item else "not run"
        figure = figures.get(f"spec.{row.name}.schematic" if suffix else f"spec.{row.name}")
        row.signed = figure["value"] if figure else None
        worst = row.worst(netlist)
        if worst and row.signed is not None and abs(worst[0] - row.signed) > 1e-3 * max(1.0, abs(row.signed)):
            raise ReportError(f"row {row.name}: values.csv gives {worst[0]:g} as the worst, "
                              f"the report {row.signed:g}")
    return report


def read_study(path):
    """A study's CSV: its note line, header and rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    table = list(csv.reader(line for line in lines if line and not line.startswith("#")))
    if len(notes) != 1 or len(table) < 2:
        raise ReportError(f"{path}: expected one note line, a header and at least one row")
    width = len(table[0])
    if any(len(row) != width for row in table):
        raise ReportError(f"{path}: rows of unequal length")
    return {"note": notes[0], "header": table[0], "rows": table[1:]}


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return ", ".join(parts) + (f" {row.unit}" if row.unit else "")


def revision2(folder, pending, config, commit, table):
    """The revision 2 pixel's capacitances and the blocks' areas, from the same run."""
    try:
        return coupling.measure(folder, pending, config, commit, table)
    except coupling.CouplingError as error:
        raise ReportError(f"revision 2: {error}") from error


def render(rows, template, run, netlists, causes=None, studies=None, pixel=None):
    for row in rows:
        row.summaries = {}
        for netlist in netlists:
            worst = row.worst(netlist)
            if worst:
                value, point = worst
                row.summaries[netlist] = {"value": value, "point": point, "margin": row.margin(value)}
        row.summary = row.summaries.get(netlists[0])
        row.limit = limit_text(row)
    try:
        return environment().get_template(template).render(rows=rows, run=run, netlists=netlists,
                                                            causes=causes or {}, studies=studies or {},
                                                            pixel=pixel)
    except jinja2.TemplateError as error:
        raise ReportError(f"template {template}: {error}") from error


def commit(path):
    """The commit that make signoff recorded when the run started."""
    return runs.commit(path, ReportError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.report")
    parser.add_argument("config", help="signoff configuration, such as signoff/cds_cell.toml")
    parser.add_argument("template", help="report template in templates/, such as cds_cell_results.rst.j2")
    parser.add_argument("--netlist", default="schematic", choices=("schematic", "layout"))
    parser.add_argument("--run", default=None, help="run folder; default build/signoff/NAME")
    parser.add_argument("--commit", default="build/signoff_commit.txt", help="file naming the run's commit")
    parser.add_argument("--study", action="append", default=[], help="NAME=PATH of a study's CSV")
    parser.add_argument("--also", action="append", default=[],
                        help="folder of another run (such as a signoff sim) whose values.csv is read too")
    parser.add_argument("--pending", default="signoff/pending", help="pending list for the revision 2 figures")
    parser.add_argument("--node", default="build/signoff/node_cap.csv", help="node table of the run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    root = Path.cwd()
    folder = Path(args.run) if args.run else root / "build" / "signoff" / Path(args.config).stem
    try:
        rows = rows_of(args.config, root)
        read_values(folder / "spec" / "values.csv", rows, args.netlist)
        report = read_report(folder / "report.json", rows, args.netlist)
        others = []
        for other in args.also:
            read_values(Path(other) / "spec" / "values.csv", rows, "schematic")
            others.append(Path(other).name)
        run = {"command": f"signoff run {args.config}", "commit": commit(args.commit), "version": report.get("version"),
               "verdict": report.get("verdict"), "netlist": args.netlist, "others": others}
        netlists = [args.netlist] + (["schematic"] if args.also and args.netlist != "schematic" else [])
        studies = {}
        for item in args.study:
            name, _, path = item.partition("=")
            if not name or not path:
                raise ReportError(f"--study takes NAME=PATH, not {item!r}")
            studies[name] = read_study(path)
        pixel = revision2(folder, args.pending, args.config, run["commit"], args.node)
        text = render(rows, args.template, run, netlists, studies=studies, pixel=pixel)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
