"""linearity: DNL, INL and missing codes of one corner and sample, from its block runs."""

import json
import sys
import zlib

import numpy

from . import blocks, transfer
from .branches import BITS, TableError, check_netlist


def model(figures):
    """The model's parameters, with each threshold taken relative to code 128 at its decision voltage."""
    weight, slope, i_off = blocks.blocks_from(figures)
    balance = figures["balance_v"]
    dv = {clamp: figures[f"decision_{clamp}_v"] - balance for clamp in ("up", "down")}
    parameters = transfer.Blocks(i_off=i_off, weight=weight, slope=slope, dv_up=dv["up"], dv_down=dv["down"],
                                 theta_up=0.0, theta_down=0.0, noise_rms=figures["noise_rms"])
    code = blocks.THRESHOLD_CODE
    parameters.theta_up = figures["threshold_up"] - transfer.trial_current(parameters, code, dv["up"])
    parameters.theta_down = figures["threshold_down"] - transfer.trial_current(parameters, code, dv["down"])
    return parameters


def noise_draws(corner, sample):
    generator = numpy.random.default_rng([zlib.crc32(corner.encode()), sample])
    return list(generator.standard_normal(transfer.CODES - 1))


def main():
    try:
        check_netlist()
        run = blocks.environment()
        figures = blocks.simulate(run["folder"], run["header"], run["netlist"])
        parameters = model(figures)
        values = transfer.transitions(parameters, noise_draws(run["corner"], run["sample"]))
        measures = transfer.measure(values)
    except (blocks.SimulationError, transfer.TransferError, TableError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    lsb = transfer.IDEAL_LSB
    record = {
        "corner": run["corner"],
        "sample": run["sample"],
        "lsb_na": measures.lsb * 1e9,
        "transitions_na": [value * 1e9 for value in values],
        "dnl_lsb": measures.dnl,
        "inl_lsb": measures.inl,
        "missing_codes": len(measures.missing),
        "missing": measures.missing,
        "gain_error_pct": measures.gain_error_pct,
        "offset_lsb": measures.offset_lsb,
        "noise_3sigma_lsb": 3 * parameters.noise_rms / lsb,
        "blocks": {
            "i_off_na": parameters.i_off * 1e9,
            "weight_na": {bit: parameters.weight[bit] * 1e9 for bit in BITS},
            "slope_na_per_v": {bit: parameters.slope[bit] * 1e9 for bit in BITS},
            "theta_up_na": parameters.theta_up * 1e9,
            "theta_down_na": parameters.theta_down * 1e9,
            "dv_up_mv": parameters.dv_up * 1e3,
            "dv_down_mv": parameters.dv_down * 1e3,
            "noise_rms_na": parameters.noise_rms * 1e9,
        },
        "figures": {key: value for key, value in figures.items() if key != "codes"},
    }
    (run["folder"] / "linearity.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"dnl_max_lsb = {measures.dnl_max:.4f}")
    print(f"dnl_min_lsb = {measures.dnl_min:.4f}")
    print(f"inl_max_lsb = {measures.inl_max:.4f}")
    print(f"inl_min_lsb = {measures.inl_min:.4f}")
    print(f"missing_codes = {len(measures.missing)}")
    print(f"gain_error_pct = {measures.gain_error_pct:.4f}")
    print(f"offset_lsb = {measures.offset_lsb:.4f}")
    print(f"theta_up_na = {parameters.theta_up * 1e9:.2f}")
    print(f"theta_down_na = {parameters.theta_down * 1e9:.2f}")
    print(f"noise_3sigma_lsb = {3 * parameters.noise_rms / lsb:.4f}")
    print(f"T(255) {values[-1] * 1e6:.3f} uA, T(1) {values[0] * 1e9:.1f} nA; missing {measures.missing or 'none'}; "
          "the noise entry is an estimate from .noise, drawn with a fixed seed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
