"""agree: the model's DAC current from single-branch runs against the whole array, code by code."""

import json
import sys

from . import blocks
from .branches import TableError, check_netlist
from .transfer import bits_of


def main():
    try:
        check_netlist()
        run = blocks.environment()
        figures = blocks.simulate(run["folder"], run["header"], run["netlist"], agree_codes=blocks.AGREE_CODES,
                                  thresholds=False)
    except (blocks.SimulationError, TableError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    # at the balance voltage dv is zero, so I(k) is the leakage and the weights of the set bits
    weight, _, i_off = blocks.blocks_from(figures)
    model = {code: i_off + sum(weight[bit] for bit in bits_of(code)) for code in blocks.AGREE_CODES}
    array = figures["codes"]
    record = {
        "corner": run["corner"],
        "codes": list(blocks.AGREE_CODES),
        "model_na": [model[code] * 1e9 for code in blocks.AGREE_CODES],
        "array_na": [array[code] * 1e9 for code in blocks.AGREE_CODES],
        "error_na": [(model[code] - array[code]) * 1e9 for code in blocks.AGREE_CODES],
    }
    (run["folder"] / "agree.json").write_text(json.dumps(record, indent=1) + "\n")
    for code in blocks.AGREE_CODES:
        print(f"error_na = {(model[code] - array[code]) * 1e9:.3f}")
    print("codes " + ", ".join(f"{code}: model {model[code] * 1e6:.4f} uA, array {array[code] * 1e6:.4f} uA"
                               for code in blocks.AGREE_CODES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
