"""sum, rep and cmp through one conversion, from the conversion plot deck."""

import argparse
from pathlib import Path

from common import (COLOURS, DataError, main_guard, need_run, new_figure, read_figures, read_wrdata,
                    run_conditions, run_parameter, save)

TOOL = "conversion plot"
COLUMNS = ["v(clk)", "v(valid)", "v(cmp)", "v(trial)", "v(code)", "v(sum)", "v(drift)"]


def plot(run_folder, out, run, clock_us, start_us):
    run_folder = Path(run_folder)
    data = read_wrdata(run_folder / "conversion.txt", COLUMNS)
    figures = read_figures(run_folder / "run.log", ["code"])
    current = run_parameter(run_folder, "iin").replace("u", " uA")
    corner = run_conditions(run_folder)
    time_us = [1e6 * value for value in data["time"]]
    first_us = start_us - clock_us
    last_us = start_us + 9.8 * clock_us
    if time_us[0] > first_us or time_us[-1] < last_us:
        raise DataError(f"the waveforms of {run_folder} do not cover {first_us:g} to {last_us:g} us")
    window = [index for index, value in enumerate(time_us) if first_us <= value <= last_us]
    time = [time_us[index] for index in window]

    def column(name, scale=1.0):
        return [scale * data[name][index] for index in window]

    figure, axes = new_figure(4, height_ratios=[1.2, 1.2, 1, 1])
    logic, codes, summing, replica = axes

    # logic levels stacked
    supply = max(column("v(clk)"))
    if supply < 1.0:
        raise DataError(f"the clock never rises above 1 V in {run_folder}")
    for offset, (name, label) in enumerate([("v(cmp)", "cmp"), ("v(valid)", "valid"), ("v(clk)", "clk")]):
        logic.plot(time, [2.0 * offset + value / supply for value in column(name)], color=COLOURS[offset], label=label)
        logic.text(time[0] - 0.01 * (time[-1] - time[0]), 2.0 * offset + 0.5, label, ha="right", va="center")
    for clock in range(10):
        edge = start_us + clock * clock_us
        logic.text(edge + 0.5 * clock_us, 5.3, str(clock), ha="center", va="bottom", fontsize=7)
    logic.text(time[0] - 0.01 * (time[-1] - time[0]), 5.6, "clock", ha="right", va="center", fontsize=7)
    logic.set_ylim(-0.3, 6.1)
    logic.set_yticks([])
    logic.set_title(f"One conversion of {current} at {corner}: code {int(figures['code'])}"
                    f" (extracted array, run {run})")

    codes.step(time, column("v(trial)"), where="post", color=COLOURS[0], label="trial[7:0]")
    codes.step(time, column("v(code)"), where="post", color=COLOURS[1], label="code[7:0]")
    codes.set_ylim(-10, 265)
    codes.set_yticks([0, 64, 128, 192, 255])
    codes.set_ylabel("code")
    codes.legend(loc="upper right", ncol=2)

    summing.plot(time, column("v(sum)"), color=COLOURS[2])
    summing.set_ylabel("sum (V)")

    replica.plot(time, column("v(drift)"), color=COLOURS[3])
    replica.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    replica.axhline(-5, color="grey", linestyle="--", linewidth=0.8)
    replica.set_ylim(-6, 6)
    replica.set_ylabel("rep - vref (mV)")
    replica.set_xlabel("time (us)")
    replica.set_xlim(time[0], time[-1])

    figure.align_ylabels(axes)
    figure.tight_layout(h_pad=0.3)
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="run folder of the conversion deck at one input")
    parser.add_argument("out")
    parser.add_argument("--run", required=True)
    parser.add_argument("--clock-us", type=float, default=10.0)
    parser.add_argument("--start-us", type=float, default=125.0, help="clock 0 of the conversion shown")
    arguments = parser.parse_args()
    run = need_run(TOOL, arguments.run)
    main_guard(TOOL, plot, arguments.run_folder, arguments.out, run, arguments.clock_us, arguments.start_us)


if __name__ == "__main__":
    main()
