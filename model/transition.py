"""transition: the model's T(k) against the whole converter's own transitions at one corner."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, transfer
from .branches import TableError, check_netlist

ROOT = Path(__file__).resolve().parents[1]
CODES = (13, 64, 127, 128, 192, 249)

# Inputs 0.1 LSB below and above T(k), stepped after the first conversion's code is loaded, as in
# the recovery deck
MARGIN = 78e-9
STEP_CLOCK = 9.6
CLOCK_PERIOD = 10e-6

# Converter runs of one corner side by side, one ngspice thread each; TRANSITION_JOBS lowers the
# count on a shared machine
JOBS = 6

FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\b|\.?meas\w*\s+\w+\s+\S+.*failed!)", re.I | re.M)


def inputs(parameters, code, margin=MARGIN):
    """T(code) of the model, without its noise draw, and the inputs just below and above it."""
    value = transfer.transition(parameters, code)
    return value, value - margin, value + margin


def conversion_deck(header, netlist, below, above, clocks=(CLOCK_PERIOD, CLOCK_PERIOD), step_clock=STEP_CLOCK,
                    title="BUGLE transition: the converter on an input stepped across a transition of the model"):
    """The converter deck of the convert and recovery benches: two conversions at the two clock periods,
    the input below until step_clock clock periods after the first clock, then above."""
    text = (ROOT / "benches" / "conversion.spice").read_text()
    text = text.replace(".include input_replica.spice", f".include {ROOT}/benches/input_replica.spice")
    text = text.replace(".include ../spice/bugle_core.spice", f".include {ROOT}/spice/bugle_core.spice")
    text = text.replace("$ROOT", str(ROOT))
    if f"{ROOT}/benches/input_replica.spice" not in text or f"{ROOT}/spice/bugle_core.spice" not in text:
        raise blocks.SimulationError("benches/conversion.spice no longer includes the input replica and the core "
                                     "as expected")
    first, second = clocks
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".param iin={above!r} level_before={below / above!r} tclk={first:g} tclk_second={second:g} "
            f"step_clock={step_clock}\n"
            + text + "\n.end\n")


def convert(folder, header, netlist, code, below, above):
    """Both codes and both delivered inputs of one converter run."""
    text = blocks.run(conversion_deck(header, netlist, below, above), folder / f"code{code}", f"convert{code}")
    if failure := FAILED_MEASURE.search(text):
        raise blocks.SimulationError(f"converter run for code {code}: '{failure.group(0).strip()}'")
    codes = blocks.values(text, "code")
    errors = blocks.values(text, "input_error_na")
    if len(codes) != 2 or len(errors) != 2:
        raise blocks.SimulationError(f"converter run for code {code} printed {len(codes)} codes and "
                                     f"{len(errors)} input errors, not two each")
    return {"codes": [round(value) for value in codes],
            "delivered_a": [below + errors[0] * 1e-9, above + errors[1] * 1e-9]}


def side_by_side(jobs, runs):
    """Each named run's result, the runs side by side; every failure is reported, not only the first."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(*call) for name, call in runs.items()}
        failures, results = [], {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except blocks.SimulationError as error:
                failures.append(str(error))
    if failures:
        raise blocks.SimulationError("; ".join(failures))
    return results


def job_count():
    text = os.environ.get("TRANSITION_JOBS", str(JOBS))
    if not text.isdigit() or int(text) < 1:
        raise blocks.SimulationError(f"TRANSITION_JOBS is '{text}', not a count")
    return min(int(text), len(CODES))


def main():
    try:
        check_netlist()
        run = blocks.environment()
        jobs = job_count()
        figures = blocks.simulate(run["folder"], run["header"], run["netlist"])
        parameters = blocks.parameters_from(figures)
        placed = {code: inputs(parameters, code) for code in CODES}
        results = side_by_side(jobs, {code: (convert, run["folder"], run["header"], run["netlist"], code,
                                             *placed[code][1:]) for code in CODES})
    except (blocks.SimulationError, transfer.TransferError, TableError) as error:
        print(f"transition: {error}", file=sys.stderr)
        return 1

    # code_error counts the conversions of a code that did not give k - 1 below T(k) and k above it
    record = {"corner": run["corner"], "margin_na": MARGIN * 1e9, "codes": []}
    for code in CODES:
        value, below, above = placed[code]
        result = results[code]
        wrong = sum(got != expected for got, expected in zip(result["codes"], (code - 1, code)))
        record["codes"].append({"code": code, "model_na": value * 1e9, "inputs_na": [below * 1e9, above * 1e9],
                                "delivered_na": [current * 1e9 for current in result["delivered_a"]],
                                "converted": result["codes"], "code_error": wrong})
        print(f"code_error = {wrong}")
        print(f"code {code}: T(k) {value * 1e6:.4f} uA; {result['delivered_a'][0] * 1e6:.4f} uA gave "
              f"{result['codes'][0]}, {result['delivered_a'][1] * 1e6:.4f} uA gave {result['codes'][1]}")
    record["model"] = {"theta_na": {f"{clamp}{bit}": theta * 1e9 for (clamp, bit), theta in parameters.theta.items()}}
    (run["folder"] / "transition.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
