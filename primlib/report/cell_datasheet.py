# ----------------------------------------------------------------------------
# cell_datasheet.py    the release cell's datasheet from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import jinja2

from .. import runs
from ..measure import batch, hand
from ..measure.switch_hand import NFET_SWITCH
from ..netlist import environment
from . import results

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PENDING_HEADING = "tests:crossings:"
COLUMN_ROWS = (16, 256)
PICTURE_LIMIT = 200_000

# table.md rounds to five significant figures
TABLE_TOLERANCE = 1e-4

TIMING = ("frame_start", "write1_start", "write2_start", "write_length", "read1_start", "read2_start",
          "read1_length", "read2_length", "edge_time")
BIAS = ("vcasc", "isink", "ipedestal", "vout")

# memory transistor and the constants of the hand noise figure
MEMORY_W = 3e-6
MEMORY_L = 4e-6
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = (300.0, 358.0)
NOISE_TIME_LIMIT = 60      # s

# the tt header that signoff writes, under $PDK_ROOT
MODELS = ["combined/continuous/parameters_fet_tt.spice", "combined/continuous/parameters_res_nom.spice",
          "combined/continuous/parameters_cap_nom.spice", "combined/continuous/models_global.spice",
          "combined/continuous/models_fet.spice", "combined/continuous/models_bjt.spice",
          "combined/continuous/models_diodes.spice", "combined/continuous/models_resistors.spice",
          "combined/continuous/models_capacitors.spice", "combined/corners/tt.spice",
          "combined/corners/tt/specialized_cells.spice", "combined/rescap/res_typical__cap_typical.spice",
          "combined/rescap/res_typical__cap_typical__lin.spice"]
NOISE_RESULT = re.compile(r"^(memory_gm|gate_noise) = (\S+)\s*$", re.MULTILINE)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAM = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class CellDatasheetError(RuntimeError):
    pass


def short(value):
    """A bench setting as written, rounding error of the unit scaling aside."""
    return f"{round(value, 9):g}"


def number(value, digits=4):
    """Significant figures without an exponent for ordinary values."""
    value = float(f"{value:.{digits}g}")
    if value == 0:
        return "0"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{places}f}" if 1e-3 <= abs(value) < 1e6 else f"{value:.{digits}g}"


# ============================================================================
# Bench parameters
# ============================================================================

def spice_value(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def bench_params(path, names):
    """Numeric .param values of a bench include, each name required once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CellDatasheetError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = PARAM.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise CellDatasheetError(f"{path}: {match.group(1)} is set twice")
        value = spice_value(match.group(2))
        if value is None:
            raise CellDatasheetError(f"{path}: {match.group(1)} = {match.group(2)} is not a number")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CellDatasheetError(f"{path}: no .param for {', '.join(missing)}")
    return found


def timing_rows(path):
    """Write, hold and read of each memory within the bench's frame, in us."""
    t = bench_params(path, TIMING)
    write1_end = t["write1_start"] + t["write_length"]
    write2_end = t["write2_start"] + t["write_length"]
    read1_end = t["read1_start"] + t["read1_length"]
    read2_end = t["read2_start"] + t["read2_length"]
    rows = [
        ("write of memory 1", t["write1_start"], t["write_length"], "w1 and s1 high, park low"),
        ("hold of memory 1", write1_end, t["read1_start"] - write1_end, "from s1 falling to r1 rising"),
        ("write of memory 2", t["write2_start"], t["write_length"], "w2 and s2 high, park low"),
        ("hold of memory 2", write2_end, t["read2_start"] - write2_end, "from s2 falling to r2 rising"),
        ("read of memory 1", t["read1_start"], t["read1_length"], "r1 and rd high"),
        ("read of memory 2", t["read2_start"], t["read2_length"], "r2 high"),
    ]
    if any(length <= 0 for _, _, length, _ in rows):
        raise CellDatasheetError(f"{path}: a write, hold or read of the frame has no length")
    frame = max(read1_end, read2_end)
    return {"rows": [{"phase": phase, "start": short(start * 1e6), "length": short(length * 1e6),
                      "controls": controls} for phase, start, length, controls in rows],
            "frame": short(frame * 1e6), "frame_start": short(t["frame_start"] * 1e6),
            "edge": short(t["edge_time"] * 1e9)}


def supply_corners(config, root):
    """Supply of each corner of the configuration, which must be one value."""
    corners = runs.configuration(config, CellDatasheetError, root).get("corner", [])
    supplies = {entry.get("vdd") for entry in corners}
    if not corners or len(supplies) != 1 or not isinstance(next(iter(supplies)), (int, float)):
        raise CellDatasheetError(f"{config}: expected one supply over its corners, found {sorted(map(str, supplies))}")
    return float(supplies.pop()), [entry["name"] for entry in corners]


def bias_rows(path, vdd):
    b = bench_params(path, BIAS)
    return [
        {"name": "vdd", "value": f"{short(vdd)} V", "use": "supply of the cell, the column block and the bias"},
        {"name": "vcasc", "value": f"{short(b['vcasc'])} V", "use": "cascode gate of both memories"},
        {"name": "isink", "value": f"{short(b['isink'] * 1e6)} uA", "use": "reference of the follower sink, behind vbn"},
        {"name": "ipedestal", "value": f"{short(b['ipedestal'] * 1e6)} uA",
         "use": f"pixel pedestal; twice it, {short(2 * b['ipedestal'] * 1e6)} uA, sets vpb"},
        {"name": "vout", "value": f"{short(b['vout'])} V", "use": "output line, held by the bench"},
    ], b


# ============================================================================
# Run
# ============================================================================

def read_table(path):
    """Lines of a run's table.md by row text, each with its eight cells."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CellDatasheetError(f"cannot read {path}: {error}") from error

    def cells(line):
        if not line.strip().startswith("|") or not line.strip().endswith("|"):
            raise CellDatasheetError(f"{path}: cannot read the line {line!r}")
        return [cell.strip() for cell in line.strip()[1:-1].split("|")]

    if len(lines) < 3 or cells(lines[0]) != TABLE_COLUMNS or set("".join(cells(lines[1]))) != {"-"}:
        raise CellDatasheetError(f"{path}: expected a table with the columns {', '.join(TABLE_COLUMNS)}")
    found = {}
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_COLUMNS):
            raise CellDatasheetError(f"{path}: cannot read the line {line!r}")
        found[row[0]] = dict(zip(TABLE_COLUMNS, row))
    return found


def row_figures(rows, table, path):
    """Worst value, point and margin of every row, held against table.md."""
    made = []
    for row in rows:
        line = table.get(row.about or row.name)
        if line is None:
            raise CellDatasheetError(f"{path}: no line for {row.name}")
        worst = row.worst("layout")
        figure = {"name": row.name, "about": row.about, "limit": results.limit_text(row), "unit": row.unit,
                  "stretch": row.stretch, "status": line["Status"], "value": "", "point": "", "margin": ""}
        if worst is None:
            if line["Worst"]:
                raise CellDatasheetError(f"{path}: {row.name} has a worst of {line['Worst']} but no value in values.csv")
            made.append(figure)
            continue
        value, point = worst
        try:
            listed = float(line["Worst"])
        except ValueError as error:
            raise CellDatasheetError(f"{path}: worst of {row.name} is {line['Worst']!r}") from error
        if abs(listed - value) > TABLE_TOLERANCE * max(1.0, abs(value)):
            raise CellDatasheetError(f"row {row.name}: values.csv gives {value:g} as the worst, table.md {listed:g}")
        margin = row.margin(value)
        if (margin >= 0) != line["Status"].startswith("met"):
            raise CellDatasheetError(f"row {row.name}: a margin of {margin:g} where table.md says {line['Status']}")
        figure.update(value=line["Worst"], point=point, margin=number(margin))
        made.append(figure)
    return made


def crossing_misses(path):
    """Pending rows of the crossings study, key and reason."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CellDatasheetError(f"cannot read {path}: {error}") from error
    made = []
    for line in lines:
        if line.startswith(PENDING_HEADING):
            key, _, reason = line.partition(" ")
            made.append({"key": key, "reason": reason.strip()})
    return made


def areas(figures):
    found = {}
    for name in ("cds_cell", "cds_column"):
        value = figures.get(f"{name}.area_um2")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CellDatasheetError(f"the run gives no area for {name}")
        found[name] = float(value)
    shares = [{"rows": rows, "share": f"{found['cds_column'] / rows:.1f}",
               "pixel": f"{found['cds_cell'] + found['cds_column'] / rows:.1f}"} for rows in COLUMN_ROWS]
    return {"cell": f"{found['cds_cell']:.1f}", "column": f"{found['cds_column']:.1f}", "shares": shares}


# ============================================================================
# Pin map
# ============================================================================

def read_lef(path):
    """PIN name, layer and RECT of each port shape of a LEF file, in file order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CellDatasheetError(f"cannot read {path}: {error}") from error
    words = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    shapes, pin, layer, in_port = [], None, None, False
    index = 0
    while index < len(words):
        word = words[index]
        if word == "PIN" and pin is None:
            pin, index = words[index + 1], index + 2
            continue
        if pin is not None:
            if word == "PORT":
                in_port, layer = True, None
            elif word == "END" and in_port:
                in_port = False
            elif word == "END":
                if index + 1 >= len(words) or words[index + 1] != pin:
                    raise CellDatasheetError(f"{path}: PIN {pin} is not closed by END {pin}")
                pin, index = None, index + 2
                continue
            elif word == "LAYER" and in_port:
                layer, index = words[index + 1], index + 2
                continue
            elif word == "RECT" and in_port:
                corners = words[index + 1:index + 5]
                if layer is None or len(corners) != 4 or words[index + 5:index + 6] != [";"]:
                    raise CellDatasheetError(f"{path}: PIN {pin}: cannot read the RECT after {layer or 'no LAYER'}")
                try:
                    box = [float(value) for value in corners]
                except ValueError as error:
                    raise CellDatasheetError(f"{path}: PIN {pin}: {error}") from error
                shapes.append({"pin": pin, "layer": layer, "box": box,
                               "rect": " ".join(f"{value:.3f}" for value in box)})
                index += 6
                continue
        index += 1
    if pin is not None:
        raise CellDatasheetError(f"{path}: PIN {pin} is not closed")
    if not shapes:
        raise CellDatasheetError(f"{path}: no PIN with a PORT RECT")
    return shapes


def pin_layers(shapes):
    """Each pin's shapes on each layer: how many, and the box around them."""
    groups = {}
    for shape in shapes:
        groups.setdefault((shape["pin"], shape["layer"]), []).append(shape["box"])
    made = []
    for (pin, layer), boxes in groups.items():
        extent = [min(box[0] for box in boxes), min(box[1] for box in boxes),
                  max(box[2] for box in boxes), max(box[3] for box in boxes)]
        made.append({"pin": pin, "layer": layer, "count": len(boxes),
                     "extent": " ".join(f"{value:.3f}" for value in extent)})
    return made


def pin_maps(root, folder):
    made = []
    for name in ("cds_cell", "cds_column"):
        path = Path(root) / folder / f"{name}.lef"
        made.append({"cell": name, "path": f"{folder}/{name}.lef",
                     "shapes": pin_layers(read_lef(path)) if path.is_file() else None})
    return made


# ============================================================================
# Picture
# ============================================================================

def picture(gds, png):
    """The cell's layout drawn to png by KLayout, in PYTHON_EXE when it is set."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    if not Path(gds).is_file():
        raise CellDatasheetError(f"no layout {gds}; build it with python3 -m primlib.build cells/cds_cell.toml")
    done = subprocess.run([python, "-m", "primlib.report.cell_picture", str(gds), str(png)],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[2])
    if done.returncode != 0 or not Path(png).is_file():
        raise CellDatasheetError(f"the picture of {gds} was not drawn: {done.stderr.strip()}")
    size = Path(png).stat().st_size
    if size >= PICTURE_LIMIT:
        raise CellDatasheetError(f"{png} is {size} bytes, at least {PICTURE_LIMIT}")
    return size


# ============================================================================
# Memory noise
# ============================================================================

def k_prime():
    """u0 Cox of the nfet at low field, from the switch bin's u0."""
    return NFET_SWITCH["u0"] * hand.cox(hand.TOXE_N)


def model_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellDatasheetError("PDK_ROOT is not set, so the noise deck has no models")
    files = [Path(root) / "sky130A" / "libs.tech" / name for name in MODELS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CellDatasheetError(f"no model file {missing[0]}")
    return files


def simulated_noise(storage_ff, pedestal, vdd, kelvin):
    """gm of the memory and the rms gate noise integrated from 1 Hz to 1 THz, at tt."""
    text = environment().get_template("memory_noise.spice.j2").render(
        models=model_files(), celsius=f"{kelvin - 273.15:g}", vdd=f"{vdd:g}", pedestal=f"{pedestal:g}",
        w=f"{MEMORY_W * 1e6:g}", l=f"{MEMORY_L * 1e6:g}", storage=f"{storage_ff:g}")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "memory_noise.sp"
        path.write_text(text)
        found = dict(NOISE_RESULT.findall(batch.run(path, CellDatasheetError, NOISE_TIME_LIMIT)))
    try:
        gm, volts = float(found["memory_gm"]), float(found["gate_noise"])
    except (KeyError, ValueError) as error:
        raise CellDatasheetError(f"the noise deck printed no number for {error}") from error
    if not (math.isfinite(gm) and math.isfinite(volts)) or gm <= 0 or volts <= 0:
        raise CellDatasheetError(f"the noise deck gave gm = {gm!r} and gate noise = {volts!r}")
    return gm, volts


def memory_noise(storage_ff, pedestal, vdd=None):
    """Hand kT/C through the square-law gm, and, given a supply, the simulated figures beside it."""
    kp = k_prime()
    gm = math.sqrt(2 * kp * MEMORY_W / MEMORY_L * pedestal)
    rows = []
    for kelvin in NOISE_KELVIN:
        volts = math.sqrt(BOLTZMANN * kelvin / (storage_ff * 1e-15))
        row = {"kelvin": short(kelvin), "celsius": f"{kelvin - 273.15:.0f}", "uv": number(volts * 1e6),
               "na": number(gm * volts * 1e9), "difference": number(math.sqrt(2) * gm * volts * 1e9)}
        if vdd is not None:
            sim_gm, sim_volts = simulated_noise(storage_ff, pedestal, vdd, kelvin)
            row.update(sim_gm=number(sim_gm * 1e6), sim_uv=number(sim_volts * 1e6),
                       sim_na=number(sim_gm * sim_volts * 1e9),
                       sim_kp=number(sim_gm ** 2 / (2 * MEMORY_W / MEMORY_L * pedestal) * 1e6))
        rows.append(row)
    return {"storage": number(storage_ff), "kp": number(kp * 1e6), "u0": number(NFET_SWITCH["u0"] * 1e4),
            "cox": number(hand.cox(hand.TOXE_N) * 1e3), "gm": number(gm * 1e6), "pedestal": short(pedestal * 1e6),
            "w": short(MEMORY_W * 1e6), "l": short(MEMORY_L * 1e6), "rows": rows, "simulated": vdd is not None}


# ============================================================================
# Assembly
# ============================================================================

def port_table(path):
    blocks = runs.load_toml(path, CellDatasheetError).get("block", [])
    if not blocks:
        raise CellDatasheetError(f"{path}: no [[block]]")
    return {block["name"]: block["port"] for block in blocks}


def gather(run, commit_name, config="signoff/cds_cell.toml", root=".", png=None, gds="build/gds/cds_cell.gds",
           lef="lef", quoted="doc/cds_cell_results.toml", ports="doc/cds_cell_ports.toml", simulate=False):
    root, run = Path(root), Path(run)
    rows = results.rows_of(config, root)
    try:
        results.read_values(run / "spec" / "values.csv", rows, "layout")
    except results.ReportError as error:
        raise CellDatasheetError(str(error)) from error
    table = read_table(run / "spec" / "table.md")
    figures = row_figures(rows, table, run / "spec" / "table.md")
    report = runs.report(run / "report.json", CellDatasheetError, "figures")
    vdd, corners = supply_corners(config, root)
    bias, bench = bias_rows(root / "benches" / "column.inc", vdd)
    storage = results.number_of(runs.load_toml(root / quoted, CellDatasheetError).get("storage"), "low_ff",
                                f"{quoted} [storage]")
    context = {
        "run": {"command": f"signoff run {config}", "commit": commit_name, "version": report.get("version"),
                "verdict": report.get("verdict"), "folder": str(run)},
        "ports": port_table(root / ports),
        "timing": timing_rows(root / "benches" / "timing.inc"),
        "bias": bias, "corners": corners,
        "rows": figures,
        "crossings": crossing_misses(root / "signoff" / "pending"),
        "area": areas(report["figures"]),
        "pins": pin_maps(root, lef),
        "noise": memory_noise(storage, bench["ipedestal"], vdd if simulate else None),
        "picture": None,
    }
    if png is not None:
        picture(root / gds, png)
        context["picture"] = Path(png).name
    return context


def render(context, template="cds_cell_datasheet.rst.j2"):
    try:
        return environment().get_template(template).render(**context)
    except jinja2.TemplateError as error:
        raise CellDatasheetError(f"template {template}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.report.cell_datasheet")
    parser.add_argument("--config", default="signoff/cds_cell.toml")
    parser.add_argument("--run", default="build/signoff/cds_cell", help="folder of the sign-off run")
    parser.add_argument("--commit", default="build/signoff_commit.txt", help="file naming the run's commit")
    parser.add_argument("--gds", default="build/gds/cds_cell.gds")
    parser.add_argument("--lef", default="lef", help="folder of cds_cell.lef and cds_column.lef")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        context = gather(args.run, runs.commit(args.commit, CellDatasheetError), args.config, Path.cwd(),
                         png=out.with_suffix(".png"), gds=args.gds, lef=args.lef, simulate=True)
        text = render(context)
    except (CellDatasheetError, results.ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
