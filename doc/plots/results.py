"""Results tables of the datasheet, read from the report.json of whole signoff runs."""

import argparse
import math
import re
from pathlib import Path

from common import DataError, main_guard, need_run, read_config, read_json

TOOL = "results table"
ITEM_TEXT = re.compile(r"^(?P<value>\S+) (?P<unit>\S+) \((?P<limits>[^)]*)\)(?: at (?P<where>[^;]*))?(?:;.*)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")
# Benches whose figures do not come from the extracted array
SOURCES = {
    "linearity": "model",
    "agree": "model",
    "transition": "model against the extracted converter",
    "carry_schematic": "schematic",
    "logic": "RTL",
    "reset": "RTL",
    "flow": "routed netlist",
}
# Figures that are reported and bound by no row
REPORTED = {
    "dac.area_um2": ("Area of the drawn array", "um2", "extracted layout"),
    "dac.wiring_fF": ("Wiring capacitance extracted from the drawn array", "fF", "extracted layout"),
    "flow.area_um2": ("Area of the SAR logic", "um2", "routed netlist"),
    "flow.power_uw": ("Power of the SAR logic", "uW", "routed netlist"),
}
EXPECTED = ["dac.area_um2", "flow.area_um2", "flow.power_uw"]


def close(printed, value):
    return abs(printed - value) <= max(1e-3, 1e-3 * abs(value))


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def limit_words(row, unit):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"{number(low)} {unit}"
        if low == -high:
            return f"within ±{number(high)} {unit}"
        return f"{number(low)} to {number(high)} {unit}"
    if low is not None:
        return f"at least {number(low)} {unit}"
    if high is not None:
        return f"at most {number(high)} {unit}"
    raise DataError(f"row {row['name']} has neither min nor max")


def label_note(row):
    notes = ([] if row["locked"] else ["own"]) + (["stretch"] if row.get("stretch") else [])
    return f" ({', '.join(notes)})" if notes else ""


def margin_of(row, value):
    margins = []
    if row.get("min") is not None:
        margins.append(value - row["min"])
    if row.get("max") is not None:
        margins.append(row["max"] - value)
    return min(margins)


def source_of(row):
    bench = row.get("figure", "").split(".")[0]
    if not bench:
        raise DataError(f"row {row['name']} names no figure")
    return SOURCES.get(bench, "extracted array")


def parse_text(source, name, text, unit, value):
    match = ITEM_TEXT.match(text)
    if not match:
        raise DataError(f"{source}: can't read the figure of row {name}: {text}")
    try:
        printed = float(match["value"])
    except ValueError:
        raise DataError(f"{source}: row {name} prints {match['value']}, not a number") from None
    if match["unit"] != unit:
        raise DataError(f"{source}: row {name} is in {match['unit']}, its configuration says {unit}")
    if value is None:
        raise DataError(f"{source}: row {name} has a figure in its text but none in the report's figures")
    if not close(printed, value):
        raise DataError(f"{source}: row {name} prints {printed} but its figure is {value}")
    where = match["where"]
    if not where:
        raise DataError(f"{source}: row {name} does not say where its worst figure was taken: {text}")
    words = where.split(", ")
    corner = words[0].split()
    return ", ".join([corner[0]] + ([" ".join(corner[1:])] if corner[1:] else []) + words[1:])


def read_report(path, config_path):
    report = read_json(path)
    if not isinstance(report, dict) or "checks" not in report or "figures" not in report:
        raise DataError(f"{path} is not a signoff report")
    name = report.get("name")
    if report.get("not_run"):
        raise DataError(f"{path} is not from a whole run; not run: {', '.join(report['not_run'])}")
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise DataError(f"{path} ended with the verdict {report.get('verdict')!r}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DataError(f"{path} has no spec check with items")
    items = {item.get("name"): item for item in spec["items"]}
    stretch = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match["name"]] = match
    figures = report["figures"]

    config = read_config(config_path)
    if config["table"].get("name", Path(config_path).stem) != name:
        raise DataError(f"{path} is the report of {name!r}, not of {config_path}")
    rows = []
    for row in config["rows"]:
        row_name = row["name"]
        unit = row.get("unit", "")
        value = figures.get(f"spec.{row_name}")
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            raise DataError(f"{path}: the figure of row {row_name} is {value!r}")
        entry = {
            "name": row_name,
            "label": f"``{row_name}``" + label_note(row),
            "limit": limit_words(row, unit),
            "from": source_of(row) + (" (estimate)" if "estimate" in row.get("about", "").lower() else ""),
            "reason": None,
        }
        if row.get("stretch"):
            if row_name not in stretch:
                raise DataError(f"{path}: the stretch row {row_name} is not among the spec check's notes")
            note = stretch[row_name]
            entry["where"] = parse_text(path, row_name, note["text"], unit, value)
            entry["status"] = f"stretch, {note['status']}"
        elif row_name in items:
            item = items[row_name]
            status = item.get("status")
            if status not in ("pass", "fail"):
                raise DataError(f"{path}: row {row_name} has the status {status!r}")
            if item.get("pending"):
                entry["status"] = "pending"
                entry["reason"] = item["pending"]
            else:
                entry["status"] = "met" if status == "pass" else "not met"
            if value is None:
                if status == "pass" or not item.get("pending"):
                    raise DataError(f"{path}: row {row_name} has no figure: {item.get('text')}")
                entry["where"] = "none"
                entry["reason"] = f"{item['pending']} ({item.get('text', '').strip()})"
            else:
                entry["where"] = parse_text(path, row_name, item.get("text", ""), unit, value)
        else:
            raise DataError(f"{path}: row {row_name} of {config_path} is not in the report")
        if value is None:
            entry["figure"] = "not measured"
            entry["margin"] = "none"
        else:
            entry["figure"] = f"{number(value)} {unit}"
            entry["margin"] = f"{number(margin_of(row, value))} {unit}"
        rows.append(entry)
    return {"name": name, "verdict": report["verdict"], "rows": rows, "figures": figures, "config": config_path,
            "path": path}


def table(report, run):
    lines = [
        f".. list-table:: Rows of ``{report['config']}``, signoff run {run} (verdict {report['verdict']})",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst figure",
        "     - Where",
        "     - Margin",
        "     - Status",
        "     - From",
    ]
    for row in report["rows"]:
        lines.append(f"   * - {row['label']}")
        lines += [f"     - {row[key]}" for key in ("limit", "figure", "where", "margin", "status", "from")]
    lines.append("")
    pending = [row for row in report["rows"] if row["reason"]]
    if pending:
        lines += [f"Pending rows of ``{report['config']}`` and their reasons:", ""]
        lines += [f"- ``{row['name']}``: {row['reason']}" for row in pending]
        lines.append("")
    return lines


def printed_figure(report, name):
    """A bench figure that the report does not hold, from the run logs beside it."""
    bench, figure = name.split(".", 1)
    folder = Path(report["path"]).parent
    values = set()
    # a deck bench logs to run.log, a command bench to command.log
    logs = [*folder.glob(f"**/{bench}/**/run.log"), *folder.glob(f"**/{bench}/**/command.log")]
    for log in logs:
        if "faults" in log.relative_to(folder).parts:
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(rf"^{figure} = (\S+)$", line.strip())
            if match:
                try:
                    values.add(float(match[1]))
                except ValueError:
                    raise DataError(f"{log}: {figure} is {match[1]}, not a number") from None
    if len(values) > 1:
        raise DataError(f"the runs of {bench} under {folder} print {len(values)} values of {figure}")
    return values.pop() if values else None


def figures_table(reports, run):
    found = {}
    for report in reports:
        for name, value in report["figures"].items():
            if name.startswith("spec."):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DataError(f"the report of {report['name']} gives {name} as {value!r}")
            found[name] = (value, report["name"])
    for name in EXPECTED:
        for report in reports:
            if name not in found:
                value = printed_figure(report, name)
                if value is not None:
                    found[name] = (value, report["name"])
    lines = [
        f".. list-table:: Figures reported and bound by no row, signoff run {run}",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Name",
        "     - Value",
        "     - From",
    ]
    for name in list(dict.fromkeys(EXPECTED + sorted(found))):
        words, unit, source = REPORTED.get(name, (name, "", "extracted array"))
        if name in found:
            value = f"{number(found[name][0])} {unit}".strip() + f" (``signoff/{found[name][1]}.toml``)"
        else:
            value = "pending, not in this run's reports"
        lines += [f"   * - {words}", f"     - ``{name}``", f"     - {value}", f"     - {source}"]
    lines.append("")
    return lines


def write(report_paths, configs, out, figures_out, run):
    reports = []
    for path in report_paths:
        peek = read_json(path)
        name = peek.get("name") if isinstance(peek, dict) else None
        if not isinstance(name, str):
            raise DataError(f"{path} names no configuration")
        reports.append(read_report(path, configs.get(name, f"signoff/{name}.toml")))
    names = [report["name"] for report in reports]
    if len(set(names)) != len(names):
        raise DataError(f"two reports of one configuration: {', '.join(names)}")
    header = [f".. Generated by doc/plots/results.py from {', '.join(map(str, report_paths))}, "
              f"run {run}; do not edit.", ""]
    lines = list(header)
    for report in reports:
        lines += table(report, run)
    Path(out).write_text("\n".join(lines))
    Path(figures_out).write_text("\n".join(header + figures_table(reports, run)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+", help="report.json of each whole signoff run")
    parser.add_argument("--run", required=True, help="name of the run, a commit for example")
    parser.add_argument("--out", required=True)
    parser.add_argument("--figures-out", required=True)
    parser.add_argument("--config", action="append", default=[], metavar="NAME=PATH",
                        help="configuration of a report other than signoff/NAME.toml")
    arguments = parser.parse_args()
    run = need_run(TOOL, arguments.run)
    configs = {}
    for entry in arguments.config:
        if "=" not in entry:
            raise SystemExit(f"{TOOL}: --config wants NAME=PATH, not {entry}")
        name, path = entry.split("=", 1)
        configs[name] = path
    main_guard(TOOL, write, arguments.reports, configs, arguments.out, arguments.figures_out, run)


if __name__ == "__main__":
    main()
