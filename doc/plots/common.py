"""Shared reading and plot style of the datasheet generators."""

import json
import math
import re
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLE = {
    "figure.figsize": (8.0, 5.0),
    "figure.dpi": 100,
    "savefig.dpi": 100,
    "font.family": "DejaVu Sans",
    "font.size": 9,
    "axes.titlesize": 10,
    "axes.labelsize": 9,
    "axes.grid": True,
    "grid.color": "#d0d0d0",
    "grid.linewidth": 0.6,
    "lines.linewidth": 1.2,
    "legend.fontsize": 8,
    "legend.frameon": False,
    "xtick.labelsize": 8,
    "ytick.labelsize": 8,
}
COLOURS = ["#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad", "#d68910"]
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


class DataError(Exception):
    pass


def fail(tool, message):
    raise SystemExit(f"{tool}: {message}")


def new_figure(rows=1, sharex=True, height_ratios=None):
    plt.rcdefaults()
    plt.rcParams.update(STYLE)
    figure, axes = plt.subplots(rows, 1, sharex=sharex, squeeze=False,
                                gridspec_kw={"height_ratios": height_ratios} if height_ratios else None)
    return figure, [row[0] for row in axes]


def save(figure, out):
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise DataError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)} (columns: {' '.join(names)})")
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number} is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            data[name].append(value)
    if len(data[names[0]]) < 2:
        raise DataError(f"{path} holds fewer than two points")
    return {name: data[name] for name in [names[0]] + list(columns)}


def read_figures(log, names):
    """Figures a deck echoed as "name = number" into its run.log."""
    log = Path(log)
    if not log.is_file():
        raise DataError(f"no run log {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] in names:
            try:
                value = float(match["value"])
            except ValueError:
                raise DataError(f"{log}: {match['name']} is not a number: {match['value']}") from None
            if not math.isfinite(value):
                raise DataError(f"{log}: {match['name']} is not finite")
            found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{log} prints no {', '.join(missing)}")
    return found


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path} is not valid JSON: {error}") from None


def read_config(path):
    """Rows of a signoff configuration and of the files it includes, included files first.

    Each row comes back as its TOML table with two more keys: "locked" (True when it was read
    from a *.limits.toml file) and "file".
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no configuration {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path} is not valid TOML: {error}") from None
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        rows += read_config(include)["rows"]
    for row in table.get("spec", []):
        rows.append(dict(row, locked=path.name.endswith(".limits.toml"), file=str(path)))
    return {"rows": rows, "table": table}


def limits_of(config_path, name):
    for row in read_config(config_path)["rows"]:
        if row["name"] == name:
            return row.get("min"), row.get("max")
    raise DataError(f"{config_path} has no row {name}")


def run_conditions(run_folder):
    """Corner words from the first line of a signoff run deck, such as "tt, 1.8 V, 27 C"."""
    deck = Path(run_folder) / "run.sp"
    if not deck.is_file():
        raise DataError(f"no run deck {deck}")
    first = deck.read_text().splitlines()[:1]
    match = re.match(r"^\* run at (.+)$", first[0]) if first else None
    if not match:
        raise DataError(f"{deck} does not begin with its corner")
    return match[1].strip()


def run_parameter(run_folder, name):
    """A .param that signoff set in a run deck, as written there (for example "100.391u")."""
    deck = Path(run_folder) / "run.sp"
    if not deck.is_file():
        raise DataError(f"no run deck {deck}")
    for line in deck.read_text().splitlines():
        match = re.match(rf"^\.param {name}=(\S+)$", line.strip())
        if match:
            return match[1]
    raise DataError(f"{deck} sets no parameter {name} on a line of its own")


def need_run(tool, run):
    if not run or not run.strip():
        fail(tool, "no run name; give --run (a commit name, for example)")
    return run.strip()


def main_guard(tool, function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except DataError as error:
        fail(tool, str(error))
