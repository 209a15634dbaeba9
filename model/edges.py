"""edges: the converter at 250 kHz and then at 100 kHz on one held input, 0.1 LSB either side of its transitions."""

import json
import os
import sys

from . import blocks, transfer
from .branches import TableError, check_netlist
from .transition import FAILED_MEASURE, MARGIN, conversion_deck, side_by_side

# Transitions into the first code of a 32-code group, the last major one below full scale and the
# full-scale code, where a late decision lands one code off
CODES = (32, 192, 255)
SIDES = ("below", "above")
FAST_CLOCK = 4e-6
SLOW_CLOCK = 10e-6

# No step: step_clock lies past the end of the run
HELD = 1e3

# Converter runs of one corner side by side, one ngspice thread each; EDGES_JOBS lowers the count
JOBS = 6


def placed_inputs(parameters):
    """T(k) of the model, without its noise draw, and the held input on each side of it."""
    placed = {}
    for code in CODES:
        value = transfer.transition(parameters, code)
        placed[code] = {"model": value, "below": value - MARGIN, "above": value + MARGIN}
    return placed


def convert(folder, header, netlist, code, side, current):
    """Codes at 250 kHz and then at 100 kHz and the current delivered in each conversion, one run."""
    name = f"code{code}_{side}"
    deck = conversion_deck(header, netlist, current, current, clocks=(FAST_CLOCK, SLOW_CLOCK), step_clock=HELD,
                           title="BUGLE edges: one held input converted at 250 kHz and then at 100 kHz")
    text = blocks.run(deck, folder / name, name)
    if failure := FAILED_MEASURE.search(text):
        raise blocks.SimulationError(f"converter run {name}: '{failure.group(0).strip()}'")
    codes = blocks.values(text, "code")
    errors = blocks.values(text, "input_error_na")
    if len(codes) != 2 or len(errors) != 2:
        raise blocks.SimulationError(f"converter run {name} printed {len(codes)} codes and {len(errors)} "
                                     f"input errors, not two each")
    return {"fast": round(codes[0]), "slow": round(codes[1]),
            "delivered_a": [current + error * 1e-9 for error in errors]}


def job_count():
    text = os.environ.get("EDGES_JOBS", str(JOBS))
    if not text.isdigit() or int(text) < 1:
        raise blocks.SimulationError(f"EDGES_JOBS is '{text}', not a count")
    return min(int(text), len(CODES) * len(SIDES))


def main():
    try:
        check_netlist()
        run = blocks.environment()
        jobs = job_count()
        figures = blocks.simulate(run["folder"], run["header"], run["netlist"])
        placed = placed_inputs(blocks.parameters_from(figures))
        cases = [(code, side) for code in CODES for side in SIDES]
        results = side_by_side(jobs, {case: (convert, run["folder"], run["header"], run["netlist"], *case,
                                             placed[case[0]][case[1]]) for case in cases})
    except (blocks.SimulationError, transfer.TransferError, TableError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1

    # The row holds the code at 250 kHz to the one at 100 kHz of the same held input
    record = {"corner": run["corner"], "margin_na": MARGIN * 1e9,
              "clocks_us": [FAST_CLOCK * 1e6, SLOW_CLOCK * 1e6], "cases": []}
    for code, side in cases:
        result = results[code, side]
        difference = result["fast"] - result["slow"]
        delivered = result["delivered_a"]
        record["cases"].append({"code": code, "side": side, "model_na": placed[code]["model"] * 1e9,
                                "input_na": placed[code][side] * 1e9,
                                "delivered_na": [current * 1e9 for current in delivered],
                                "fast": result["fast"], "slow": result["slow"]})
        print(f"code_fast_minus_slow = {difference}")
        print(f"code {code} {side}: T(k) {placed[code]['model'] * 1e6:.4f} uA; {delivered[0] * 1e6:.4f} uA gave "
              f"{result['fast']} at 250 kHz, {delivered[1] * 1e6:.4f} uA gave {result['slow']} at 100 kHz")
    (run["folder"] / "edges.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
