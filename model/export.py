"""Transitions of one linearity run as the text table that the SAR logic's testbench reads."""

import json
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.export LINEARITY_JSON OUTPUT", file=sys.stderr)
        return 2
    source, output = Path(argv[1]), Path(argv[2])
    try:
        record = json.loads(source.read_text())
        values = [float(value) for value in record["transitions_na"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"export: cannot read transitions from {source}: {error}", file=sys.stderr)
        return 1
    if len(values) != 255 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        print(f"export: {source} does not hold 255 rising transitions", file=sys.stderr)
        return 1
    lines = [f"# Written by 'make transitions' (model/export.py) from the model's linearity run at "
             f"{record['corner']}, sample {record['sample']}",
             "# T(1) to T(255) in nA, one a line"]
    output.write_text("\n".join(lines + [f"{value:.3f}" for value in values]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
