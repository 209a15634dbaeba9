"""linearity: DNL, INL and missing codes of one corner and sample, from its block runs."""

import json
import sys
import zlib

import numpy

from . import blocks, transfer
from .branches import BITS, TableError, check_netlist


def noise_draws(corner, sample):
    generator = numpy.random.default_rng([zlib.crc32(corner.encode()), sample])
    return list(generator.standard_normal(transfer.CODES - 1))


def main():
    try:
        check_netlist()
        run = blocks.environment()
        figures = blocks.simulate(run["folder"], run["header"], run["netlist"], band=blocks.noise_band(run["corner"]))
        parameters = blocks.parameters_from(figures)
        values = transfer.transitions(parameters, noise_draws(run["corner"], run["sample"]))
        measures = transfer.measure(values)
    except (blocks.SimulationError, transfer.TransferError, TableError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    lsb = transfer.IDEAL_LSB
    noise_top = transfer.noise_rms(parameters, transfer.trial_current(parameters, transfer.CODES - 1))
    theta = {f"{clamp}{bit}": parameters.theta[clamp, bit] for clamp, bit in parameters.theta}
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
        "noise_3sigma_lsb": 3 * noise_top / lsb,
        "blocks": {
            "i_off_na": parameters.i_off * 1e9,
            "weight_na": {bit: parameters.weight[bit] * 1e9 for bit in BITS},
            "slope_na_per_v": {bit: parameters.slope[bit] * 1e9 for bit in BITS},
            "theta_na": {name: value * 1e9 for name, value in theta.items()},
            "dv_mv": {f"{clamp}{bit}": value * 1e3 for (clamp, bit), value in parameters.dv.items()},
            "noise_fixed_na": parameters.noise_fixed * 1e9,
            "noise_gain_na_per_ua": parameters.noise_gain * 1e3,
            "noise_band_hz": figures["noise_band_hz"],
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
    for name, value in theta.items():
        print(f"theta_{name}_na = {value * 1e9:.2f}")
    for code, case in figures["noise"].items():
        print(f"noise_{code}_na = {case['rms_a'] * 1e9:.3f}")
    print(f"noise_3sigma_lsb = {3 * noise_top / lsb:.4f}")
    print(f"T(255) {values[-1] * 1e6:.3f} uA, T(1) {values[0] * 1e9:.1f} nA; missing {measures.missing or 'none'}; "
          f"the noise entries are estimates from .noise to {figures['noise_band_hz'] / 1e3:g} kHz, "
          "drawn with a fixed seed; noise_3sigma_lsb is taken at code 255")
    return 0


if __name__ == "__main__":
    sys.exit(main())
