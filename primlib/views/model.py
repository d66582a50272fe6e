# ----------------------------------------------------------------------------
# model.py    Verilog-A model against the transistor level
# ----------------------------------------------------------------------------

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCE = ROOT / "views" / "cds_cell.va"
PARAMETERS = ROOT / "views" / "cds_cell_model.toml"
OSDI = ROOT / "build" / "model" / "cds_cell.osdi"
TRANSISTOR = ROOT / "build" / "model" / "transistor" / "spec"
SHORT = ROOT / "build" / "model" / "transistor_short" / "spec"
WORK = ROOT / "build" / "model" / "behavioural"
RECORD = ROOT / "views" / "cds_cell_model_comparison.json"
PENDING = ROOT / "signoff" / "pending"
CELLS = ROOT / "cells" / "cds_cell.toml"

# thin-oxide gate capacitance, F/m2
COX = 8.3e-3

BENCHES = ("cds", "step", "droop", "settle")
CORNERS = ("tt", "ss_hot", "ss_cold")
VOUTS = ("1.0", "1.2", "1.4")

# figure: tolerance on the difference to the transistor level, unit
TOLERANCES = {
    "cds.residual_na":  (20.0, "nA"),
    "cds.idd_ua":       (0.5,  "uA"),
    "step.error_pct":   (0.5,  "%"),
    "droop.droop_pct":  (0.05, "%"),
    "settle.error_pct": (0.05, "%"),
    "settle.tau_ns":    (2.0,  "ns"),
}

# figures computed here from two runs, not printed by a bench
DERIVED = ("settle.tau_ns",)

# printed figures that calibrate the model without being judged
CALIBRATION = ("droop.hold_step_pct", "droop.after_step_pct", "cds.mirrored_ua")

# parameters fitted at each corner, with the memory's trial values
CELL_FITTED = ("c_gate", "g_relative", "g_curvature", "v_step", "g_leak")
COLUMN_FITTED = ("gain_error", "slope", "curvature", "i_sink")
MEMORY_TRIALS = {"g_relative": 1e-2, "g_curvature": 1e-2, "v_step": -1e-3, "g_leak": 1e-12}
MEMORY_PASSES = 5
MEMORY_CLOSE = 0.002
GATE_PASSES = 4
GATE_CLOSE = 0.1

# The write time constant is taken from 20 ns and 40 ns writes of the settle
# bench (make model-transistor), from a memory that held 40 uA or was empty.
SHORT_WRITES = ("20n", "40n")
PREVIOUS = ("40.0", "0.0")

# Hand values shared by the corners. The memory law gives the 57 uS of the
# storage budget at 20 uA, and the column line carries its 480 um2
# compensation array. The gate capacitance starts from the cell list's gate
# area and is fitted.
CELL_FIXED = {
    "kp":         81.6e-6,
    "vth":        0.45,
    "smoothing":  0.03,
    "r_switch":   3e3,
    "c_in":       50e-15,
    "c_casc":     20e-15,
    "v_knee":     0.1,
    "v_drain":    0.58,
    "v_centre":   1.2,
    "edge_width": 0.02,
}
COLUMN_FIXED = {
    "v_col1":     1.19,
    "g_loop":     1e-3,
    "c_comp":     4e-12,
    "v_centre":   1.2,
    "smoothing":  0.02,
    "edge_width": 0.02,
}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
INCLUDE = ".include cells.spice"


class ModelError(RuntimeError):
    pass


# ============================================================================
# Files
# ============================================================================

def digest(*paths):
    """One hash over the model's source, its parameters and this module, so a stale record is refused."""
    total = hashlib.sha256()
    for path in paths:
        try:
            total.update(Path(path).read_bytes())
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from error
    return total.hexdigest()[:16]


def compile_model(source=SOURCE, out=OSDI):
    """OSDI of the model; generic CPU, because OpenVAF defaults to the host's."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on the path")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(source), "-o", str(out)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not out.is_file():
        raise ModelError(f"openvaf did not compile {source}:\n{done.stdout}{done.stderr}")
    return out


def load_parameters(path=PARAMETERS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(data.get("run"), dict) or not isinstance(data["run"].get("source"), str):
        raise ModelError(f"{path}: no [run] source naming the run the parameters came from")
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise ModelError(f"{path}: no [corner.NAME] tables")
    for corner, sets in corners.items():
        for block, names in (("cell", [*CELL_FIXED, *CELL_FITTED]), ("column", [*COLUMN_FIXED, *COLUMN_FITTED])):
            values = sets.get(block) if isinstance(sets, dict) else None
            if not isinstance(values, dict):
                raise ModelError(f"{path}: corner {corner} has no {block} table")
            missing = [name for name in names if name not in values]
            unknown = [name for name in values if name not in names]
            if missing or unknown:
                raise ModelError(f"{path}: corner {corner} {block}: missing {missing}, unknown {unknown}")
            for name, value in values.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ModelError(f"{path}: corner {corner} {block}.{name} is not a number ({value!r})")
    return data


def gate_capacitance(cells=CELLS):
    """Memory gate and storage array of cds_cell at the thin oxide's Cox, in F."""
    try:
        with open(cells, "rb") as handle:
            listing = tomllib.load(handle)
        block = next(entry for entry in listing["block"] if entry["name"] == "cds_cell")
        instances = {entry["name"]: entry["params"] for entry in listing["cell"]}
        core, storage = instances[block["cells"]["core"]], instances[block["cells"]["storage"]]
        area = (core["w_mem"] * core["l_mem"] * core.get("fingers", 1)
                + storage["w"] * storage["l"] * storage["rows"] * storage["columns"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError) as error:
        raise ModelError(f"{cells}: no gate area of cds_cell ({error!r})") from error
    return COX * area * 1e-12


def card(values):
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def wrapper(cell, column):
    """The two subcircuits of the cell, each a model instance with the corner's parameters."""
    return "\n".join([
        "* generated by primlib.views.model from views/cds_cell_model.toml",
        ".subckt cds_cell in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vdd vss",
        "ncell in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vdd vss",
        "+ gate1 gate2 drain1 drain2 cds_cell_va",
        f".model cds_cell_va cds_cell_model {card(cell)}",
        ".ends cds_cell",
        ".subckt cds_column col1 out rd rd_b vbn vpb vdd vss",
        "ncolumn col1 out rd rd_b vbn vpb vdd vss cds_column_va",
        f".model cds_column_va cds_column_model {card(column)}",
        ".ends cds_column",
        "",
    ])


def model_deck(deck, osdi):
    """A transistor-level deck of signoff with its cells replaced by the model."""
    lines = deck.splitlines()
    found = [i for i, line in enumerate(lines) if line.strip() == INCLUDE]
    if len(found) != 1:
        raise ModelError(f"the deck holds {len(found)} lines '{INCLUDE}', expected one")
    lines[found[0]] = ".include model.spice"
    return single_thread("\n".join(lines), f"pre_osdi {osdi}")


def single_thread(deck, *more):
    """The deck with one ngspice thread, which its default of several would not keep."""
    lines = deck.splitlines()
    return "\n".join([lines[0], ".control", "set num_threads=1", *more, ".endc", *lines[1:], ""])


# ============================================================================
# Figures
# ============================================================================

def figures(log):
    """Each printed figure's values in order; an ngspice error voids the run."""
    found = {}
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            raise ModelError(f"ngspice reported an error: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise ModelError(f"figure {name} is not a number ({value})")
        found.setdefault(name, []).append(float(value))
    return found


def mirrored(run):
    """Memory 1's mirrored current at out, the mean over the last 100 ns of its lone read."""
    try:
        start, end = (float(item) for item in (run / "read_window.txt").read_text().split())
        rows = [line.split() for line in (run / "read_settle.txt").read_text().splitlines() if line.strip()]
        points = [(float(row[0]), float(row[1])) for row in rows]
    except (OSError, ValueError, IndexError) as error:
        raise ModelError(f"{run}: no lone read of memory 1 ({error})") from error
    window = [value for at, value in points if end - 100e-9 <= at <= end]
    if len(window) < 10:
        raise ModelError(f"{run}: the lone read holds {len(window)} points in its last 100 ns")
    return 1e6 * sum(window) / len(window)


def read_run(run, bench):
    """Figures of one bench run, by BENCH.NAME."""
    try:
        log = (Path(run) / "run.log").read_text()
    except OSError as error:
        raise ModelError(f"{run}: {error}") from error
    values = {f"{bench}.{name}": found for name, found in figures(log).items()}
    if bench == "cds":
        values["cds.mirrored_ua"] = [mirrored(Path(run))]
    for figure in [*TOLERANCES, *CALIBRATION]:
        if figure.startswith(f"{bench}.") and figure not in DERIVED and figure not in values:
            raise ModelError(f"{run}: no figure {figure}")
    return values


def points(spec, corners=CORNERS, benches=BENCHES):
    """The runs of a signoff sim folder by (bench, point), for the named corners."""
    found = {}
    for bench in benches:
        for run in sorted((Path(spec) / bench).glob("*")):
            corner = next((c for c in sorted(corners, key=len, reverse=True)
                           if run.name == c or run.name.startswith(c + "_")), None)
            if corner is None or run.name == corner:
                continue
            found[(bench, run.name)] = (corner, run)
    for corner in corners:
        for bench in benches:
            if not any(key[0] == bench and value[0] == corner for key, value in found.items()):
                raise ModelError(f"{spec}: no {bench} run at {corner}")
    return found


def short_runs(spec, corner, previous=PREVIOUS):
    """The short-write settle runs of one corner, by point name."""
    found = {}
    for before in previous:
        for length in SHORT_WRITES:
            name = f"{corner}_previous_ua_{before}_write_length_{length}"
            run = Path(spec) / "settle" / name
            if not (run / "run.sp").is_file():
                raise ModelError(f"{spec}: no settle run {name}; run make model-transistor")
            found[name] = run
    return found


def time_constants(folder, corner, before):
    """Write time constant of each memory in ns, from its errors after 20 ns and 40 ns writes."""
    errors = [read_run(Path(folder) / f"{corner}_previous_ua_{before}_write_length_{length}", "settle")
              ["settle.error_pct"] for length in SHORT_WRITES]
    found = []
    for short, long_ in zip(*errors):
        if short * long_ <= 0 or abs(short) <= abs(long_):
            raise ModelError(f"{folder}: {corner} from {before} uA does not settle as an exponential "
                             f"({short} % then {long_} %)")
        found.append(float(20 / numpy.log(short / long_)))
    return found


# ============================================================================
# Model runs
# ============================================================================

def simulate(deck, work, osdi, cell, column):
    """One model run of a transistor-level deck, in its own folder; its figures and time."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "model.spice").write_text(wrapper(cell, column))
    (work / "run.sp").write_text(model_deck(Path(deck).read_text(), Path(osdi).resolve()))
    return run_ngspice(work)


def run_ngspice(work):
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on the path")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                              timeout=1800, env=environment)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{work}: ngspice timed out") from error
    elapsed = time.perf_counter() - start
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{work}: ngspice ended with status {done.returncode}")
    return elapsed


def run_all(jobs, workers=2):
    """Runs (deck, work, osdi, cell, column) two at a time, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def sets_of(parameters, corner):
    try:
        found = parameters["corner"][corner]
    except KeyError as error:
        raise ModelError(f"no model parameters for corner {corner}") from error
    return dict(found["cell"]), dict(found["column"])


# ============================================================================
# Calibration
# ============================================================================

def pass_figures(selected, work, osdi, cell, column, benches):
    keys = [key for key in selected if key[0] in benches]
    jobs = [(selected[key][1] / "run.sp", work / key[0] / key[1], osdi, cell, column) for key in keys]
    run_all(jobs)
    return {key: read_run(work / key[0] / key[1], key[0]) for key in keys}


def by_vout(found, bench, figure):
    values = {}
    for (name, point), figures_of in found.items():
        if name == bench:
            values[point.rsplit("_", 1)[1]] = figures_of[figure][0]
    if sorted(values) != list(VOUTS):
        raise ModelError(f"{bench}: expected out at {', '.join(VOUTS)}, found {sorted(values)}")
    return values


def calibrate_corner(spec, short, corner, osdi, work):
    """Fitted parameters of one corner from its settle, droop and cds runs.

    The short writes from 40 uA give the gate capacitance, the droop runs the
    memory's output conductance, hold step and drift, memory 1's lone read
    the mirror over the compliance, and the read phase the sink current.
    """
    runs = points(spec, (corner,), ("cds", "droop"))
    transistor = {key: read_run(run, key[0]) for key, (_, run) in runs.items()}
    target_hold = by_vout(transistor, "droop", "droop.hold_step_pct")
    target_after = by_vout(transistor, "droop", "droop.after_step_pct")
    target_mirror = by_vout(transistor, "cds", "cds.mirrored_ua")
    target_idd = {point: values["cds.idd_ua"][-1] for (bench, point), values in transistor.items() if bench == "cds"}

    cell = dict(CELL_FIXED, c_gate=gate_capacitance(), g_relative=0.0, g_curvature=0.0, v_step=0.0, g_leak=0.0)
    column = dict(COLUMN_FIXED, gain_error=0.0, slope=0.0, curvature=0.0, i_sink=0.0)

    # gate capacitance from the write time constant, which scales with it
    writes = short_runs(short, corner, ("40.0",))
    target_tau = numpy.mean(time_constants(Path(short) / "settle", corner, "40.0"))
    for step in range(GATE_PASSES):
        folder = work / f"gate{step + 1}"
        run_all([(run / "run.sp", folder / name, osdi, cell, column) for name, run in writes.items()])
        tau = numpy.mean(time_constants(folder, corner, "40.0"))
        if abs(tau - target_tau) <= GATE_CLOSE:
            break
        cell["c_gate"] = float(cell["c_gate"] * target_tau / tau)
    else:
        raise ModelError(f"{corner}: the write time constant stays at {tau:.2f} ns against {target_tau:.2f} ns")

    # The read switch drops the drain below out, so the memory's parameters
    # interact. They are solved together from the droop bench's responses to
    # a trial value of each, then again from the remaining error until every
    # droop figure is within MEMORY_CLOSE percent.
    target = numpy.array([*(target_hold[v] for v in VOUTS), target_after["1.2"]])

    def droop(values, name):
        found = pass_figures(runs, work / name, osdi, values, column, ("droop",))
        hold = by_vout(found, "droop", "droop.hold_step_pct")
        return numpy.array([*(hold[v] for v in VOUTS), by_vout(found, "droop", "droop.after_step_pct")["1.2"]])

    base = droop(cell, "base")
    response = numpy.column_stack([(droop(dict(cell, **{name: trial}), f"trial_{name}") - base) / trial
                                   for name, trial in MEMORY_TRIALS.items()])
    if numpy.linalg.matrix_rank(response) < len(MEMORY_TRIALS):
        raise ModelError(f"{corner}: the droop bench does not tell the memory's parameters apart")
    solved = numpy.linalg.solve(response, target - base)
    for step in range(MEMORY_PASSES):
        fitted = dict(cell, **dict(zip(MEMORY_TRIALS, (float(value) for value in solved))))
        error = target - droop(fitted, f"pass{step + 1}")
        if numpy.max(numpy.abs(error)) <= MEMORY_CLOSE:
            break
        solved = solved + numpy.linalg.solve(response, error)
    else:
        raise ModelError(f"{corner}: the droop figures stay {numpy.max(numpy.abs(error)):.4f} % from the "
                         f"transistor level after {MEMORY_PASSES} passes")
    cell = fitted
    if cell["g_leak"] < 0:
        raise ModelError(f"{corner}: the held current rises over the hold, which a leak cannot give")

    # mirror gain, slope and curvature, then the sink
    found = pass_figures(runs, work / "mirror", osdi, cell, column, ("cds",))
    ratio = {v: target_mirror[v] / value for v, value in by_vout(found, "cds", "cds.mirrored_ua").items()}
    gain = ratio["1.2"]
    column["gain_error"] = gain - 1
    column["slope"] = (ratio["1.0"] - ratio["1.4"]) / (0.4 * gain)
    column["curvature"] = (2 - (ratio["1.0"] + ratio["1.4"]) / gain) / 0.08
    model_idd = {point: values["cds.idd_ua"][-1] for (bench, point), values in found.items()}
    column["i_sink"] = 1e-6 * (target_idd[f"{corner}_vout_1.2"] - model_idd[f"{corner}_vout_1.2"])
    if column["i_sink"] < 0:
        raise ModelError(f"{corner}: the read draws less than the mirror alone ({column['i_sink']:.3g} A)")
    targets = {"hold_step_pct": target_hold["1.2"], "after_step_pct": target_after["1.2"],
               "mirrored_ua": target_mirror["1.2"], "tau_ns": float(target_tau)}
    return cell, column, targets


def write_parameters(path, source, fitted):
    lines = [
        "# " + "-" * 76,
        "# cds_cell_model.toml    parameters of the CDS cell's Verilog-A model",
        "# " + "-" * 76,
        "# Generated by python3 -m primlib.views.model calibrate.",
        "",
        "[run]",
        f"source = {json.dumps(source)}",
        "",
    ]
    for corner, (cell, column, targets) in fitted.items():
        for block, values in (("cell", cell), ("column", column), ("targets", targets)):
            lines.append(f"[corner.{corner}.{block}]")
            width = max(len(name) for name in values)
            lines += [f"{name.ljust(width)} = {value:.6g}" for name, value in values.items()]
            lines.append("")
    Path(path).write_text("\n".join(lines))


# ============================================================================
# Comparison
# ============================================================================

def judge(figure, transistor, model):
    """Each value pair of a figure against its tolerance, as (difference, met)."""
    if figure not in TOLERANCES:
        raise ModelError(f"no tolerance for {figure}")
    if len(transistor) != len(model) or not transistor:
        raise ModelError(f"{figure}: {len(transistor)} transistor-level values against {len(model)} of the model")
    tolerance = TOLERANCES[figure][0]
    return [(m - t, abs(m - t) <= tolerance) for t, m in zip(transistor, model)]


def listed_misses(path=PENDING):
    """Keys tests:model:FIGURE:POINT that signoff/pending lists."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    return {line.split()[0] for line in text.splitlines() if line.startswith("tests:model:")}


def comparison_row(figure, point, index, transistor, model, difference, met):
    return {"figure": figure, "point": point, "index": index, "transistor": transistor, "model": model,
            "difference": difference, "tolerance": TOLERANCES[figure][0], "unit": TOLERANCES[figure][1],
            "met": met}


def compare(spec, short, parameters_path, osdi, work, record):
    parameters = load_parameters(parameters_path)
    selected = points(spec)
    writes = {name: (corner, run) for corner in CORNERS for name, run in short_runs(short, corner).items()}
    jobs = []
    for (bench, point), (corner, run) in selected.items():
        jobs.append((run / "run.sp", Path(work) / bench / point, osdi, *sets_of(parameters, corner)))
    for name, (corner, run) in writes.items():
        jobs.append((run / "run.sp", Path(work) / "short" / name, osdi, *sets_of(parameters, corner)))
    run_all(jobs)

    rows = []
    for (bench, point), (corner, run) in selected.items():
        transistor = read_run(run, bench)
        model = read_run(Path(work) / bench / point, bench)
        for figure in TOLERANCES:
            if not figure.startswith(f"{bench}.") or figure in DERIVED:
                continue
            for index, (t, m, (difference, met)) in enumerate(
                    zip(transistor[figure], model[figure], judge(figure, transistor[figure], model[figure]))):
                rows.append(comparison_row(figure, point, index, t, m, difference, met))

    # write time constants, fitted from 40 uA and predicted from an empty memory
    for corner in CORNERS:
        for before in PREVIOUS:
            transistor = time_constants(Path(short) / "settle", corner, before)
            model = time_constants(Path(work) / "short", corner, before)
            point = f"{corner}_previous_ua_{before}"
            for index, (t, m, (difference, met)) in enumerate(
                    zip(transistor, model, judge("settle.tau_ns", transistor, model))):
                rows.append(comparison_row("settle.tau_ns", point, index, t, m, difference, met))

    result = {"source": parameters["run"]["source"], "digest": digest(SOURCE, parameters_path, __file__),
              "rows": rows, "speed": speed(selected, parameters, osdi, Path(work) / "speed")}
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text(json.dumps(result, indent=1))
    return result


def speed(selected, parameters, osdi, work):
    """Extracted and model run of the cds bench at tt, one after the other on one core."""
    corner, run = selected[("cds", "tt_vout_1.2")]
    transistor = Path(work) / "transistor"
    if transistor.exists():
        shutil.rmtree(transistor)
    shutil.copytree(run, transistor, ignore=shutil.ignore_patterns("*.log", "*.txt", "post*"))
    (transistor / "run.sp").write_text(single_thread((run / "run.sp").read_text()))
    extracted = run_ngspice(transistor)
    read_run(transistor, "cds")
    model = simulate(run / "run.sp", Path(work) / "model", osdi, *sets_of(parameters, corner))
    return {"extracted_s": extracted, "model_s": model, "ratio": extracted / model}


def table(result, misses):
    lines = ["| Figure | Point | Transistor level | Model | Difference | Tolerance | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for row in result["rows"]:
        key = f"tests:model:{row['figure']}:{row['point']}"
        verdict = "met" if row["met"] else ("listed miss" if key in misses else "MISSED")
        name = row["figure"] + (f"[{row['index']}]" if row["figure"] in ("cds.idd_ua", "settle.error_pct",
                                                                         "settle.tau_ns") else "")
        lines.append(f"| {name} | {row['point']} | {row['transistor']:.5g} | {row['model']:.5g} | "
                     f"{row['difference']:+.3g} | {row['tolerance']:g} {row['unit']} | {verdict} |")
    speed_of = result["speed"]
    lines += ["", f"cds bench at tt, vout = 1.2 V: extracted {speed_of['extracted_s']:.1f} s, "
                  f"model {speed_of['model_s']:.1f} s, ratio {speed_of['ratio']:.1f}"]
    return "\n".join(lines)


def unmet(result, misses):
    return [row for row in result["rows"]
            if not row["met"] and f"tests:model:{row['figure']}:{row['point']}" not in misses]


# ============================================================================
# Entry point
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m primlib.views.model")
    parser.add_argument("command", choices=["compile", "calibrate", "compare"])
    parser.add_argument("--transistor", default=str(TRANSISTOR), help="spec folder of a signoff sim run")
    parser.add_argument("--short", default=str(SHORT), help="spec folder of the short-write settle runs")
    parser.add_argument("--parameters", default=str(PARAMETERS))
    parser.add_argument("--source", help="the run that the parameters come from (calibrate)")
    parser.add_argument("--out", default=str(RECORD))
    args = parser.parse_args(argv)
    try:
        osdi = compile_model()
        if args.command == "calibrate":
            if not args.source:
                raise ModelError("calibrate needs --source naming the transistor-level run")
            fitted = {corner: calibrate_corner(args.transistor, args.short, corner, osdi,
                                               WORK / "calibration" / corner) for corner in CORNERS}
            write_parameters(args.parameters, args.source, fitted)
            print(f"wrote {args.parameters}")
        elif args.command == "compare":
            result = compare(args.transistor, args.short, args.parameters, osdi, WORK / "comparison", args.out)
            misses = listed_misses()
            print(table(result, misses))
            missed = unmet(result, misses)
            print(f"{len(result['rows']) - len(missed)} of {len(result['rows'])} values within tolerance "
                  f"or listed; {len(missed)} missed")
            return 1 if missed else 0
        else:
            print(f"compiled {osdi}")
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
