# ----------------------------------------------------------------------------
# results.py    result tables from a signoff run's figures
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .. import runs
from ..measure import coupling, parasitics
from ..netlist import environment


# figures a bench prints beside a row's own, read from each point's log
BESIDE = {"droop": ("hold_step_pct", "after_step_pct")}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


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
    samples: int = None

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
    """Spec rows of a configuration and the files it includes, in order."""
    rows = []
    for entry in runs.configuration(config, ReportError, root).get("spec", []):
        rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False),
                        samples=entry.get("samples")))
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
    report = runs.report(path, ReportError, "figures", "checks")
    spec = report["checks"].get("spec")
    try:
        items = {item["name"]: item for item in spec["items"]}
        figures = spec["figures"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: no spec check in the report ({error!r})") from error
    if not isinstance(figures, dict):
        raise ReportError(f"{path}: no spec check in the report (its figures are not a table)")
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


def text_of(entry, key, where):
    found = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(found, str) or not found.strip():
        raise ReportError(f"{where}: no {key}")
    return found


def number_of(entry, key, where):
    found = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise ReportError(f"{where}: {key} is not a number ({found!r})")
    return float(found)


def quoted_rows(entries, names, where):
    """Row figures quoted from another run: each names a row and gives its value and point."""
    made = {}
    for number, entry in enumerate(entries, start=1):
        here = f"{where} row {number}"
        name = text_of(entry, "name", here)
        if name not in names:
            raise ReportError(f"{here}: {name} is not a row of the configuration")
        if name in made:
            raise ReportError(f"{here}: {name} is quoted twice")
        made[name] = {"value": number_of(entry, "value", here), "at": text_of(entry, "at", here),
                      "unit": names[name].unit}
    return made


def read_quoted(path, rows):
    """The storage figure, revision 1's rows and the compact cell's attempts, each with the run that made it."""
    data = load_toml(path)
    storage = data.get("storage")
    where = f"{path} [storage]"
    quoted = {"storage": {key: text_of(storage, key, where)
                          for key in ("cell", "cells", "instance", "bias", "command", "commit")}}
    quoted["storage"].update(low=number_of(storage, "low_ff", where), high=number_of(storage, "high_ff", where))
    if quoted["storage"]["low"] > quoted["storage"]["high"]:
        raise ReportError(f"{where}: low_ff is above high_ff")

    names = {row.name: row for row in rows}
    revision1 = data.get("revision1")
    where = f"{path} [revision1]"
    if not isinstance(revision1, dict):
        raise ReportError(f"{where}: missing")
    quoted["revision1"] = {key: text_of(revision1, key, where) for key in ("command", "commit")}
    quoted["revision1"]["rows"] = quoted_rows(revision1.get("row", []), names, where)
    if not quoted["revision1"]["rows"]:
        raise ReportError(f"{where}: no row")

    quoted["probes"] = []
    for number, probe in enumerate(data.get("probe", []), start=1):
        where = f"{path} probe {number}"
        quoted["probes"].append({key: text_of(probe, key, where)
                                 for key in ("shows", "change", "figure", "command", "commit")})

    quoted["attempts"] = []
    for number, attempt in enumerate(data.get("attempt", []), start=1):
        where = f"{path} attempt {number}"
        made = {key: text_of(attempt, key, where) for key in ("name", "command", "commit", "storage", "limit")}
        made.update({key: number_of(attempt, key, where)
                     for key in ("area_um2", "width_um", "height_um", "memory1_ff", "memory2_ff", "node_ff")})
        made["rows"] = quoted_rows(attempt.get("row", []), names, where)
        if not made["rows"]:
            raise ReportError(f"{where}: no row")
        made["missed"] = [name for name, figure in made["rows"].items() if names[name].margin(figure["value"]) < 0]
        quoted["attempts"].append(made)
    return quoted


def cell_entry(path, name):
    for entry in load_toml(path).get("cell", []):
        if entry.get("name") == name:
            return entry
    raise ReportError(f"{path} has no cell {name}")


def storage_size(cells, storage):
    """The cell's storage array, which must be the array whose figure is quoted, its ring aside."""
    drawn = cell_entry(cells, storage["instance"]).get("params", {})
    measured = cell_entry(storage["cells"], storage["cell"]).get("params", {})
    ringless = [{key: value for key, value in params.items() if key != "ring"} for params in (drawn, measured)]
    if ringless[0] != ringless[1]:
        raise ReportError(f"the storage figure is of {storage['cell']} ({measured}), which is not "
                          f"{storage['instance']} of {cells} ({drawn})")
    return drawn


# ============================================================================
# Figures from the run
# ============================================================================

def couplings(folder):
    """Drain-to-gate wiring capacitance of each memory in the cell's extracted netlist, in fF."""
    try:
        netlist = coupling.netlist(folder, coupling.PIXEL)
        return {key: netlist.between(drain, gate) * 1e15 for key, (drain, gate) in coupling.MEMORIES.items()}
    except (coupling.CouplingError, parasitics.NetlistError) as error:
        raise ReportError(str(error)) from error


def printed(path):
    """Figures a log prints as 'name = number', each name with its values in order."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def point_folder(point):
    """Folder of one point of a bench in a run, such as ss_cold_vout_1.0 for 'ss_cold vout=1.0'."""
    return re.sub(r"[ =,]+", "_", point.strip())


def read_beside(row, sources):
    """Figures the row's bench prints beside its own, by netlist and point.

    Each point's log must print the row's own value as values.csv has it, so a
    log is never matched to the wrong point. A run whose bench printed none of
    the figures is listed in row.unprinted.
    """
    names = BESIDE.get(row.name, ())
    row.beside, row.unprinted, row.beside_names = {}, [], names
    if not names:
        return
    bench, _, own = row.figure.partition(".")
    for netlist, folders in sources.items():
        points = row.points(netlist)
        if not points:
            continue
        found = {}
        for point, values in points.items():
            logs = [Path(folder) / "spec" / bench / point_folder(point) / "run.log" for folder in folders]
            logs = [log for log in logs if log.is_file()]
            if len(logs) != 1:
                raise ReportError(f"row {row.name}: {len(logs)} logs of {bench} at {point} on the {netlist} "
                                  f"netlist, where one was expected")
            figures = printed(logs[0])
            mine = sorted(figures.get(own, []))
            if len(mine) != len(values) or not all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12)
                                                   for a, b in zip(mine, sorted(values))):
                raise ReportError(f"row {row.name}: {logs[0]} prints {own} = {mine}, values.csv {values} at {point}")
            found[point] = {name: figures[name] for name in names if name in figures}
        given = [point for point, figures in found.items() if figures]
        if not given:
            row.unprinted.append(netlist)
        elif len(given) != len(found) or any(len(figures) != len(names) for figures in found.values()):
            raise ReportError(f"row {row.name}: the {netlist} run printed {', '.join(names)} at some points only")
        else:
            row.beside[netlist] = found


def settings(point):
    """Corner and settings of a point, such as ('ss_hot', {'step_ua': '1', 'vout': '1.0'})."""
    words = point.replace(",", " ").split()
    pairs = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return (words[0] if words else ""), pairs


def setting(point, key, row):
    try:
        return float(settings(point)[1][key])
    except (KeyError, ValueError) as error:
        raise ReportError(f"row {row.name}: the point {point!r} gives no number for {key}") from error


def step_reading(row, netlist):
    """The worst step error as a current: how far, short or long, and where."""
    summary = row.summaries[netlist]
    step = setting(summary["point"], "step_ua", row)
    return {"na": abs(summary["value"]) / 100 * abs(step) * 1000, "sense": "short" if summary["value"] < 0 else "long",
            "step_ua": step, "vout": setting(summary["point"], "vout", row), "point": summary["point"]}


def ends(row, netlist):
    """The value of greatest magnitude at the lowest and at the highest vout."""
    by_vout = {}
    for point, values in row.points(netlist).items():
        by_vout.setdefault(setting(point, "vout", row), []).extend(values)
    if len(by_vout) < 2:
        raise ReportError(f"row {row.name} has fewer than two output voltages on the {netlist} netlist")
    low, high = min(by_vout), max(by_vout)
    return {"low": {"vout": low, "value": max(by_vout[low], key=abs)},
            "high": {"vout": high, "value": max(by_vout[high], key=abs)}}


def spread(row, netlist):
    """Mean and sigma of a row judged as mean +- 3 sigma, from its two bounds."""
    points = list(row.points(netlist).values())
    if len(points) != 1 or len(points[0]) != 2:
        raise ReportError(f"row {row.name}: expected the two bounds of mean +- 3 sigma at one point "
                          f"on the {netlist} netlist")
    low, high = sorted(points[0])
    return {"mean": (low + high) / 2, "sigma": (high - low) / 6}


def mean_shift(row, netlists):
    """How far the sample mean moved between two netlists, in scatters of the mean."""
    first, second = (spread(row, netlist) for netlist in netlists[:2])
    if not row.samples or row.samples < 2:
        raise ReportError(f"row {row.name} gives no sample count")
    scatter = first["sigma"] / math.sqrt(row.samples)
    return {netlists[0]: first, netlists[1]: second, "scatter": scatter, "samples": row.samples,
            "ratio": abs(first["mean"] - second["mean"]) / scatter}


def moved(rows, netlists):
    """Rows whose worst figure moved by more than a quarter of its margin between the two netlists."""
    if len(netlists) < 2:
        return []
    made = []
    for row in rows:
        first, second = (row.summaries.get(netlist) for netlist in netlists[:2])
        if first and second and abs(first["value"] - second["value"]) > abs(first["margin"]) / 4:
            made.append(row)
    return made


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return ", ".join(parts) + (f" {row.unit}" if row.unit else "")


def cell_figures(folder, pending, config, commit, table):
    """The cell's capacitances and the blocks' areas, from the same run."""
    try:
        return coupling.measure(folder, pending, config, commit, table)
    except coupling.CouplingError as error:
        raise ReportError(f"couplings: {error}") from error


def summarise(rows, netlists):
    """Worst value, point and margin of each row on each netlist, and its section number."""
    number = 0
    for row in rows:
        row.summaries = {}
        for netlist in netlists:
            worst = row.worst(netlist)
            if worst:
                value, point = worst
                row.summaries[netlist] = {"value": value, "point": point, "margin": row.margin(value)}
        row.summary = row.summaries.get(netlists[0])
        row.limit = limit_text(row)
        number += bool(row.summaries)
        row.number = number if row.summaries else None
        if not hasattr(row, "beside"):
            row.beside, row.unprinted, row.beside_names = {}, [], ()


def run_figures(rows, netlists, folder):
    """What the causes quote from this run, for the rows it has."""
    found = {"coupling": couplings(folder), "moved": moved(rows, netlists)}
    for row in found["moved"]:
        if row.name == "step":
            found["step"] = {netlist: step_reading(row, netlist) for netlist in netlists}
        elif row.name == "droop":
            found["droop"] = ends(row, netlists[0])
        elif row.name == "residual_mc":
            found["residual_mc"] = mean_shift(row, netlists)
    return found


def render(rows, template, run, netlists, pixel=None, quoted=None, found=None):
    """The report of rows that summarise() has filled."""
    try:
        return environment().get_template(template).render(rows=rows, run=run, netlists=netlists,
                                                            pixel=pixel,
                                                            quoted=quoted or {}, found=found or {})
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
    parser.add_argument("--also", action="append", default=[],
                        help="folder of another run (such as a signoff sim) whose values.csv is read too")
    parser.add_argument("--pending", default="signoff/pending", help="pending list for the coupling figures")
    parser.add_argument("--node", default="build/signoff/node_cap.csv", help="node table of the run")
    parser.add_argument("--cells", default="cells/cds_cell.toml", help="cell list the run's cells were built from")
    parser.add_argument("--quoted", default="doc/cds_cell_results.toml",
                        help="figures the report quotes from other runs, each with its run")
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
        sources = {args.netlist: [folder]}
        if len(netlists) > 1:
            sources["schematic"] = [Path(other) for other in args.also]
        for row in rows:
            read_beside(row, sources)
        quoted = read_quoted(args.quoted, rows)
        quoted["storage"]["size"] = storage_size(args.cells, quoted["storage"])
        summarise(rows, netlists)
        found = run_figures(rows, netlists, folder)
        pixel = cell_figures(folder, args.pending, args.config, run["commit"], args.node)
        text = render(rows, args.template, run, netlists, pixel=pixel, quoted=quoted, found=found)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
