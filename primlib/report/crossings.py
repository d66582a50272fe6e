# ----------------------------------------------------------------------------
# crossings.py    the crossings study from its signoff sim runs
# ----------------------------------------------------------------------------

import argparse
import itertools
import math
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .. import runs
from ..netlist import environment

PRIMITIVE_RUNS = ("primlib", "storage")
PENDING_HEADING = "tests:crossings:"
FLAGS = ("--schematic",)

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# table.md rounds to five significant figures
TABLE_TOLERANCE = 1e-4


class CrossingsError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    low: float = None
    high: float = None
    samples: int = None
    at: dict = field(default_factory=dict)
    stretch: bool = False
    points: dict = field(default_factory=dict)
    not_run: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        """Distance from value to the nearer limit, negative when outside."""
        gaps = []
        if self.low is not None:
            gaps.append(value - self.low)
        if self.high is not None:
            gaps.append(self.high - value)
        if not gaps:
            raise CrossingsError(f"row {self.name} has no limit")
        return min(gaps)

    def worst_at(self, point):
        """The value with the least margin at one point."""
        return min(self.points[point]["values"], key=self.margin)

    def worst(self):
        """The point and value with the least margin over the run."""
        if not self.points:
            return None
        return min(((point, self.worst_at(point)) for point in self.points),
                   key=lambda item: self.margin(item[1]))

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts) + (f" {self.unit}" if self.unit else "")


# ============================================================================
# Points
# ============================================================================

def point_key(text):
    """A point such as "ss_cold_1v62 vout=1.0" as (corner, ((name, value), ...))."""
    words = text.split()
    if not words or "=" in words[0]:
        raise CrossingsError(f"point {text!r} names no corner")
    settings = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise CrossingsError(f"point {text!r}: {word!r} is not NAME=VALUE")
        try:
            settings.append((name, float(value)))
        except ValueError as error:
            raise CrossingsError(f"point {text!r}: {word!r} is not a number") from error
    return words[0], tuple(sorted(settings))


def point_text(key):
    corner, settings = key
    return " ".join([corner] + [f"{name}={value:g}" for name, value in settings])


def at_points(row):
    """Every combination of a row's at settings, as sorted (name, value) pairs."""
    names = sorted(row.at)
    lists = []
    for name in names:
        value = row.at[name]
        lists.append(value if isinstance(value, list) else [value])
    return [tuple(zip(names, (float(value) for value in combination))) for combination in itertools.product(*lists)]


# ============================================================================
# Runs
# ============================================================================

@dataclass
class Run:
    name: str
    folder: Path
    command: str
    config: str
    benches: list
    corners: list
    settings: dict
    samples: str = None
    schematic: bool = False
    commit: str = ""


def read_command(path):
    """The signoff sim command line that make crossings-runs kept beside a run."""
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise CrossingsError(f"no command of the run: {error}") from error
    words = shlex.split(text)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise CrossingsError(f"{path}: not a signoff sim command: {text!r}")
    options, positional = {}, []
    rest = iter(words[2:])
    for word in rest:
        if word in FLAGS:
            options[word] = True
        elif word.startswith("-"):
            value = next(rest, None)
            if value is None:
                raise CrossingsError(f"{path}: {word} has no value")
            options[word] = value
        else:
            positional.append(word)
    if "--corner" not in options:
        raise CrossingsError(f"{path}: the run names no corners")
    settings = {}
    if "--at" in options:
        name, _, values = options["--at"].partition("=")
        settings[name] = values.split(",")
    return (text, positional[0], positional[1:], options["--corner"].split(","), settings, options.get("--samples"),
            options.get("--schematic", False))


def open_run(folder, name):
    command, config, benches, corners, settings, samples, schematic = read_command(Path(folder) / f"{name}.command")
    commit = runs.commit(Path(folder) / f"{name}.commit", CrossingsError)
    return Run(name, Path(folder) / name, command, config, benches, corners, settings, samples, schematic, commit)


def rows_of(config, root):
    """Spec rows of a configuration and of the files it includes."""
    rows = []
    for entry in runs.configuration(Path(root) / config, CrossingsError, root).get("spec", []):
        rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("samples"), entry.get("at", {}),
                        stretch=entry.get("stretch", False)))
    if not rows:
        raise CrossingsError(f"{config}: no [[spec]] rows")
    return rows


def corners_of(config, root):
    """The corners that a configuration's own file adds to those it includes."""
    top = runs.load_toml(Path(root) / config, CrossingsError)
    return {corner["name"]: corner for corner in top.get("corner", [])}


def expected(row, run):
    """The points of a row that a run must give a value for."""
    if row.bench not in run.benches:
        return []
    if row.samples and run.samples != "0":
        raise CrossingsError(f"row {row.name} has samples and the run does not leave them out")
    if row.samples:
        return []
    return [(corner, settings) for corner in run.corners for settings in at_points(row)]


def not_run(row):
    if row.stretch:
        return "stretch row, a figure of the layout that no corner moves"
    if row.samples:
        return "Monte Carlo row, left out with --samples 0"
    return f"its bench {row.bench} is not in the runs"


def read_values(run, rows):
    """Each line of the run's values.csv into its row's point, every expected point filled."""
    by_name = {row.name: row for row in rows}
    path = run.folder / "spec" / "values.csv"
    wanted = {}
    for row in rows:
        for key in expected(row, run):
            wanted[(row.name, key)] = row
    for number, line in runs.values_table(path, CrossingsError):
        where = f"{path}:{number}"
        if any(line.get(column) in (None, "") for column in runs.COLUMNS):
            raise CrossingsError(f"{where}: a column is empty")
        row = by_name.get(line["row"])
        if row is None:
            raise CrossingsError(f"{where}: row {line['row']} is not in {run.config}")
        try:
            key = point_key(line["where"])
            value = float(line["value"])
        except (CrossingsError, ValueError) as error:
            raise CrossingsError(f"{where}: {error}") from error
        if not math.isfinite(value):
            raise CrossingsError(f"{where}: value {line['value']} is not a number")
        if (row.name, key) not in wanted:
            raise CrossingsError(f"{where}: {row.name} at {line['where']} is not a point of the run")
        if line["unit"] != row.unit:
            raise CrossingsError(f"{where}: unit {line['unit']}, the row's is {row.unit}")
        if line["netlist"] != "layout":
            raise CrossingsError(f"{where}: netlist {line['netlist']}, the study runs on the extracted netlist")
        row.points.setdefault(key, {"text": line["where"], "values": []})["values"].append(value)
    for (name, key), row in wanted.items():
        if key not in row.points:
            raise CrossingsError(f"{path}: no value of {name} at {point_text(key)}")


def read_table(run, rows):
    """The run's table.md, whose worst and status must be this study's."""
    path = run.folder / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingsError(f"{path}: cannot read the line {line!r}")
        found[cells[0]] = cells
    for row in rows:
        if not row.points:
            continue
        cells = found.get(row.about or row.name)
        if cells is None:
            raise CrossingsError(f"{path}: no line for {row.name}")
        point, value = row.worst()
        try:
            listed = float(cells[2])
        except ValueError as error:
            raise CrossingsError(f"{path}: worst of {row.name} is {cells[2]!r}") from error
        if abs(listed - value) > TABLE_TOLERANCE * max(1.0, abs(value)):
            raise CrossingsError(f"row {row.name}: values.csv gives {value:g} as the worst, table.md {listed:g}")
        status = "met" if row.margin(value) >= 0 else "missed"
        if cells[7] != status:
            raise CrossingsError(f"row {row.name}: {status} here, {cells[7]} in table.md")


def read_operating(run):
    """Figures that the run's one bench printed at each point, by point text as the command gave it."""
    if len(run.benches) != 1:
        raise CrossingsError(f"{run.command}: an operating run runs one bench")
    names = sorted(run.settings)
    figures = {}
    for corner in run.corners:
        for texts in itertools.product(*[run.settings[name] for name in names]):
            try:
                settings = tuple((name, float(text)) for name, text in zip(names, texts))
            except ValueError as error:
                raise CrossingsError(f"{run.command}: {error}") from error
            shown = " ".join([corner] + [f"{name}={text}" for name, text in zip(names, texts)])
            figures[shown] = printed(find_folder(run.folder / "spec" / run.benches[0], corner, settings))
    return figures


def folder_settings(name, corner):
    """The settings in a point folder's name, such as ss_cold_vout_1.0, or None for another corner."""
    if name == corner:
        return ()
    if not name.startswith(corner + "_"):
        return None
    found = re.findall(r"_([A-Za-z]\w*?)_([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?=_|$)", name[len(corner):])
    if "".join(f"_{setting}_{value}" for setting, value in found) != name[len(corner):]:
        return None
    return tuple(sorted((setting, float(value)) for setting, value in found))


def find_folder(base, corner, settings):
    """The run log of a point, whose folder gives the values as the --at option wrote them."""
    for candidate in sorted(base.glob(f"{corner}*/run.log")):
        if folder_settings(candidate.parent.name, corner) == tuple(sorted(settings)):
            return candidate
    raise CrossingsError(f"{base}: no run at {point_text((corner, tuple(settings)))}")


def printed(path):
    """Each "name = number" line of a log; a name printed twice is an error."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error
    named = {}
    for line in lines:
        match = PRINTED.match(line)
        if match:
            if match.group(1) in named:
                raise CrossingsError(f"{path}: {match.group(1)} is printed twice")
            named[match.group(1)] = float(match.group(2))
    if not named:
        raise CrossingsError(f"{path}: no figure printed")
    return named


# ============================================================================
# Misses and their causes
# ============================================================================

def misses(rows):
    """(row, point) of every point whose worst value lies outside the row's limits."""
    return [(row, key) for row in rows for key in row.points if row.margin(row.worst_at(key)) < 0]


def pending_keys(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def read_causes(path, rows, pending):
    """Each miss of the run with the entry of the causes file that explains it."""
    data = runs.load_toml(path, CrossingsError)
    entries = data.get("miss", [])
    by_name = {row.name: row for row in rows}
    covered = {}
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: miss {index}"
        for key in ("row", "points", "pending", "cause", "mend"):
            if key not in entry:
                raise CrossingsError(f"{where}: no {key}")
        row = by_name.get(entry["row"])
        if row is None:
            raise CrossingsError(f"{where}: row {entry['row']} is not in the runs")
        if entry["pending"] not in pending or not entry["pending"].startswith(PENDING_HEADING):
            raise CrossingsError(f"{where}: {entry['pending']} is not a {PENDING_HEADING} row of the pending list")
        entry["keys"] = [point_key(text) for text in entry["points"]]
        for key in entry["keys"]:
            if key not in row.points:
                raise CrossingsError(f"{where}: {row.name} has no point {point_text(key)}")
            if row.margin(row.worst_at(key)) >= 0:
                raise CrossingsError(f"{where}: {row.name} holds at {point_text(key)}")
            if (row.name, key) in covered:
                raise CrossingsError(f"{where}: {row.name} at {point_text(key)} is explained twice")
            covered[(row.name, key)] = entry
    for row, key in misses(rows):
        if (row.name, key) not in covered:
            raise CrossingsError(f"{path}: no cause for {row.name} at {point_text(key)}")
    listed = {entry["pending"] for entry in entries}
    for key in sorted(pending):
        if key.startswith(PENDING_HEADING) and key not in listed:
            raise CrossingsError(f"pending row {key} names no miss of the runs")
    return entries


def read_probes(path, rows):
    """The probes of mends that the causes file quotes, each figure with the row's verdict before and after."""
    data = runs.load_toml(path, CrossingsError)
    by_name = {row.name: row for row in rows}
    probes = data.get("probe", [])
    for index, probe in enumerate(probes, start=1):
        where = f"{path}: probe {index}"
        for key in ("name", "change", "command", "commit", "figures"):
            if not probe.get(key):
                raise CrossingsError(f"{where}: no {key}")
        for figure in probe["figures"]:
            row = by_name.get(figure.get("row"))
            if row is None:
                raise CrossingsError(f"{where}: row {figure.get('row')} is not in the runs")
            point_key(figure.get("point", ""))
            for side in ("before", "after"):
                value = figure.get(side)
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                    raise CrossingsError(f"{where}: {row.name} at {figure['point']} has no number {side}")
                figure[f"{side}_holds"] = row.margin(value) >= 0
            figure["unit"] = row.unit
            figure["limit"] = row.limit()
    return probes


# ============================================================================
# Document
# ============================================================================

def number(value):
    """Five significant figures, as table.md prints them, without an exponent from 1e5 up."""
    if value != 0 and abs(value) >= 1e5:
        return f"{round(value, 4 - int(math.floor(math.log10(abs(value))))):.0f}"
    return f"{value:.5g}"


def summary(row, corners):
    """One line per corner: the worst value over the row's settings there, its point and whether it holds."""
    made = []
    for corner in corners:
        keys = [key for key in row.points if key[0] == corner]
        if not keys:
            continue
        key = min(keys, key=lambda item: row.margin(row.worst_at(item)))
        value = row.worst_at(key)
        made.append({"corner": corner, "point": row.points[key]["text"], "settings": bool(key[1]),
                     "value": number(value), "holds": row.margin(value) >= 0})
    return made


def templates():
    made = environment()
    made.filters["mv"] = lambda volts: f"{1e3 * volts:.0f}"
    made.filters["number"] = number
    return made


def render(context, template="crossings.rst.j2"):
    try:
        return templates().get_template(template).render(**context)
    except jinja2.TemplateError as error:
        raise CrossingsError(f"template {template}: {error}") from error


def causes_text(entries, context):
    """The causes and mends, each a template of its own over the operating figures."""
    made = templates()
    for entry in entries:
        try:
            entry["cause_text"] = " ".join(made.from_string(entry["cause"]).render(**context).split())
            entry["mend_text"] = " ".join(made.from_string(entry["mend"]).render(**context).split())
        except jinja2.TemplateError as error:
            raise CrossingsError(f"cause of {entry['row']}: {error}") from error


def study(folder, causes, pending, root="."):
    """Everything the template needs, from the runs kept in folder."""
    folder = Path(folder)
    cell_run = open_run(folder, "cds_cell")
    operating_run = open_run(folder, "operating")
    devices_run = open_run(folder, "devices")
    primitive_runs = [open_run(folder, name) for name in PRIMITIVE_RUNS]
    if operating_run.benches != ["operating"] or devices_run.benches != ["operating_devices"]:
        raise CrossingsError("the operating runs are not those of the operating and operating_devices benches")

    cell_rows = rows_of(cell_run.config, root)
    read_values(cell_run, cell_rows)
    read_table(cell_run, cell_rows)
    crossings = corners_of(cell_run.config, root)
    if sorted(cell_run.corners) != sorted(crossings):
        raise CrossingsError(f"the run's corners {', '.join(cell_run.corners)} are not the crossings of {cell_run.config}")

    configs = {run.config for run in primitive_runs}
    if len(configs) != 1:
        raise CrossingsError(f"the primitives' runs use {', '.join(sorted(configs))}")
    primitive_rows = rows_of(primitive_runs[0].config, root)
    for run in primitive_runs:
        ran = [row for row in primitive_rows if row.bench in run.benches]
        read_values(run, ran)
        read_table(run, ran)
    if sorted(corners_of(primitive_runs[0].config, root)) != sorted(crossings):
        raise CrossingsError(f"{primitive_runs[0].config} and {cell_run.config} have other crossings")

    for row in cell_rows + primitive_rows:
        if not row.points:
            row.not_run = not_run(row)
    for row in primitive_rows:
        row.corners_run = sorted({key[0] for key in row.points}, key=list(crossings).index)

    pending_list = pending_keys(pending)
    entries = read_causes(causes, cell_rows + primitive_rows, pending_list)
    probes = read_probes(causes, cell_rows)
    operating = read_operating(operating_run)
    for point, named in read_operating(devices_run).items():
        if point not in operating:
            raise CrossingsError(f"the device run has {point}, the operating run has not")
        operating[point] = dict(operating[point], **named)

    def figure(row_name, point):
        row = next(row for row in cell_rows + primitive_rows if row.name == row_name)
        key = point_key(point)
        if key not in row.points:
            raise CrossingsError(f"cause: {row_name} has no point {point}")
        return number(row.worst_at(key))

    def logged(bench, point):
        """What a bench of the cell's run printed at one point, such as the droop's split."""
        corner, settings = point_key(point)
        return printed(find_folder(cell_run.folder / "spec" / bench, corner, settings))

    context = {"operating": operating, "figure": figure, "logged": logged}
    causes_text(entries, context)
    for row in cell_rows + primitive_rows:
        row.summary = summary(row, list(crossings))
        row.causes = [entry for entry in entries if entry["row"] == row.name]
    return {"crossings": list(crossings.values()), "cell_rows": cell_rows, "primitive_rows": primitive_rows,
            "cell_run": cell_run, "operating_run": operating_run, "devices_run": devices_run,
            "primitive_runs": primitive_runs, "logged": logged, "entries": entries, "probes": probes, "operating": operating, "operating_points": list(operating),
            "figure": figure}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.report.crossings")
    parser.add_argument("--runs", default="build/crossings", help="folder that make crossings-runs wrote")
    parser.add_argument("--causes", default="doc/crossings.toml", help="cause and mend of each miss")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = render(study(args.runs, args.causes, args.pending, Path.cwd()))
    except CrossingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
