# ----------------------------------------------------------------------------
# runs.py    readers of sign-off run files and project lists
# ----------------------------------------------------------------------------

import csv
import json
import tomllib
from pathlib import Path

COLUMNS = ("netlist", "row", "unit", "value", "where")


def load_toml(path, error):
    """A TOML file, or error (an exception class) naming the path."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as cause:
        raise error(f"{path}: {cause}") from cause


def configuration(path, error, root="."):
    """A sign-off configuration with the tables of every file it includes added, includes first.

    Included paths are the project root's, as signoff reads them.
    """
    top = load_toml(path, error)
    included = top.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise error(f"{path}: include must name a file or a list of files")
    merged = {}
    for data in [load_toml(Path(root) / item, error) for item in included] + [top]:
        for key, value in data.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif key not in merged:
                merged[key] = value
    return merged


def report(path, error, *keys):
    """A run's report.json; each key names a table it must hold, such as "figures"."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as cause:
        raise error(f"{path}: not a sign-off report ({cause})") from cause
    if not isinstance(data, dict):
        raise error(f"{path}: not a sign-off report (no table at its top)")
    for key in keys:
        if not isinstance(data.get(key), dict):
            raise error(f"{path}: not a sign-off report (no {key} table)")
    return data


def values_table(path, error):
    """The lines of a run's values.csv with their line numbers."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as cause:
        raise error(f"cannot read {path}: {cause}") from cause
    if not table or set(table[0]) != set(COLUMNS):
        raise error(f"{path}: expected the columns {', '.join(COLUMNS)}")
    return list(enumerate(table, start=2))


def commit(path, error):
    """The commit that a make target recorded when its run started."""
    try:
        text = Path(path).read_text().strip()
    except OSError as cause:
        raise error(f"no record of the run's commit: {cause}") from cause
    if not text or len(text.split()) != 1:
        raise error(f"{path}: expected one commit name")
    return text
