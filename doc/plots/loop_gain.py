"""Gain and phase of the replica-drain loop, from the loop gain plot deck."""

import argparse
import math
from pathlib import Path

from common import (COLOURS, DataError, main_guard, need_run, new_figure, read_figures, read_wrdata,
                    run_conditions, run_parameter, save)

TOOL = "loop gain plot"
# Largest gap allowed between the margin read here and the one the deck printed
AGREEMENT_DEG = 0.5


def crossover(frequency, gain_db, phase_deg):
    """Frequency and phase where the gain first falls through 0 dB, interpolated in log frequency."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] >= 0 > gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return 10 ** (low + share * (high - low)), phase
    raise DataError("the loop gain never falls through 0 dB")


def plot(run_folder, out, run):
    run_folder = Path(run_folder)
    data = read_wrdata(run_folder / "loop_gain.txt", ["gain_db", "phase_deg"])
    printed = read_figures(run_folder / "run.log", ["pm_deg", "dc_gain_db"])
    frequency, gain, phase = data["frequency"], data["gain_db"], data["phase_deg"]
    if any(value <= 0 for value in frequency) or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise DataError(f"{run_folder}: the frequencies are not positive and rising")

    found, found_phase = crossover(frequency, gain, phase)
    margin = 180 + found_phase if math.cos(math.radians(phase[0])) >= 0 else found_phase - 180
    if abs(margin - printed["pm_deg"]) > AGREEMENT_DEG:
        raise DataError(f"{run_folder}: the plot reads a margin of {margin:.2f} deg, the deck printed "
                        f"{printed['pm_deg']:.2f} deg")

    figure, (gain_axis, phase_axis) = new_figure(2)
    gain_axis.semilogx(frequency, gain, color=COLOURS[0])
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    gain_axis.axvline(found, color="grey", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    current = run_parameter(run_folder, "iin").replace("u", " uA")
    gain_axis.set_title(f"Replica-drain loop at {current}, every branch off, {run_conditions(run_folder)}"
                        f" (extracted array, run {run})")

    phase_axis.semilogx(frequency, phase, color=COLOURS[1])
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    phase_axis.axvline(found, color="grey", linestyle="--", linewidth=0.8)
    phase_axis.annotate("", xy=(found, -180), xytext=(found, found_phase),
                        arrowprops={"arrowstyle": "<->", "color": COLOURS[2]})
    phase_axis.text(found * 1.15, 0.5 * (found_phase - 180),
                    f"phase margin {margin:.1f} deg\nat {found / 1e3:.0f} kHz", color=COLOURS[2], va="center")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(min(-200, min(phase) - 10), max(20, max(phase) + 10))
    phase_axis.set_xlim(frequency[0], frequency[-1])

    figure.align_ylabels([gain_axis, phase_axis])
    figure.tight_layout(h_pad=0.3)
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="run folder of the loop gain deck")
    parser.add_argument("out")
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args()
    run = need_run(TOOL, arguments.run)
    main_guard(TOOL, plot, arguments.run_folder, arguments.out, run)


if __name__ == "__main__":
    main()
