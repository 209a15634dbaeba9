"""The model's DAC current against the extracted array's, from the agree.json files of a signoff run."""

import argparse
import math

from matplotlib.lines import Line2D

from common import COLOURS, DataError, limits_of, main_guard, need_run, new_figure, read_json, save
from linearity import model_files

TOOL = "agreement plot"
MARKERS = ["o", "s", "^", "D", "v"]


def read_record(path):
    record = read_json(path)
    if not isinstance(record, dict):
        raise DataError(f"{path} does not hold one object")
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise DataError(f"{path}: corner is not a name")
    codes = record.get("codes")
    if not isinstance(codes, list) or not codes:
        raise DataError(f"{path}: codes is not a list of codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
            raise DataError(f"{path}: {code!r} is not a code from 0 to 255")
    if len(set(codes)) != len(codes):
        raise DataError(f"{path}: a code is listed twice")
    currents = {}
    for key in ("model_na", "array_na"):
        values = record.get(key)
        if not isinstance(values, list) or len(values) != len(codes):
            raise DataError(f"{path}: {key} is not a list of {len(codes)} currents")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DataError(f"{path}: {key} holds {value!r}, not a number")
        currents[key] = values
    order = sorted(range(len(codes)), key=codes.__getitem__)
    return {
        "path": path,
        "corner": corner,
        "codes": [codes[index] for index in order],
        "model": [currents["model_na"][index] for index in order],
        "array": [currents["array_na"][index] for index in order],
    }


def plot(root, config, out, run):
    records = [read_record(path) for path in model_files(root, "agree")]
    corners = [record["corner"] for record in records]
    if len(set(corners)) != len(corners):
        raise DataError(f"a corner comes twice among {', '.join(str(record['path']) for record in records)}")
    limits = limits_of(config, "model_agreement")

    figure, (current_axis,) = new_figure(1)
    error_axis = current_axis.twinx()
    worst = 0.0
    for index, record in enumerate(records):
        colour, marker = COLOURS[index % len(COLOURS)], MARKERS[index % len(MARKERS)]
        current_axis.plot(record["codes"], [value / 1e3 for value in record["array"]], color=colour, marker=marker,
                          markerfacecolor="none", linestyle="-", linewidth=0.6)
        current_axis.plot(record["codes"], [value / 1e3 for value in record["model"]], color=colour, marker="x",
                          linestyle="none")
        error = [model - array for model, array in zip(record["model"], record["array"])]
        worst = max(worst, *[abs(value) for value in error])
        error_axis.plot(record["codes"], error, color=colour, marker=marker, linestyle=":", linewidth=0.8)
    for limit in limits:
        if limit is not None:
            error_axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    bound = max(abs(limit) for limit in limits if limit is not None)
    error_axis.set_ylim(-1.6 * max(bound, worst), 1.6 * max(bound, worst))
    error_axis.set_ylabel("model - array (nA)")
    error_axis.grid(False)
    current_axis.set_xlabel("code")
    current_axis.set_ylabel("DAC current (uA)")
    current_axis.set_xlim(0, 256)
    current_axis.set_xticks(range(0, 257, 32))
    corners = f"{len(records)} corner" + ("s" if len(records) > 1 else "")
    current_axis.set_title(f"Model against the extracted array at {corners}, worst difference {worst:.3g} nA"
                           f" (run {run})")
    handles = [Line2D([], [], color=COLOURS[index % len(COLOURS)], marker=MARKERS[index % len(MARKERS)],
                      linestyle="none", label=record["corner"]) for index, record in enumerate(records)]
    handles += [
        Line2D([], [], color="black", marker="o", markerfacecolor="none", linewidth=0.6, label="array (left)"),
        Line2D([], [], color="black", marker="x", linestyle="none", label="model (left)"),
        Line2D([], [], color="black", marker="o", linestyle=":", linewidth=0.8, label="model - array (right)"),
    ]
    current_axis.legend(handles=handles, loc="upper left", ncol=2)
    figure.tight_layout()
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--root", default="build/signoff/bugle", help="output folder of the signoff run")
    parser.add_argument("--config", default="signoff/bugle.toml")
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args()
    run = need_run(TOOL, arguments.run)
    main_guard(TOOL, plot, arguments.root, arguments.config, arguments.out, run)


if __name__ == "__main__":
    main()
