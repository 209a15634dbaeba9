"""SAR logic bench and reset test in Icarus, through their runners."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LSB_NA = 781.25


@pytest.fixture(scope="module", autouse=True)
def icarus():
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def write_transitions(path, values, header="# T(1) to T(255) in nA\n"):
    path.write_text(header + "".join(f"{value:.4f}\n" for value in values))
    return path


def ideal(count=255):
    return [k * LSB_NA for k in range(1, count + 1)]


def run(command, folder, *arguments, cwd=ROOT):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [str(command), *map(str, arguments)],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=300,
    )
    return result, result.stdout + result.stderr


def figure(log, name):
    values = re.findall(rf"^{name} = (\d+)\s*$", log, re.M)
    return int(values[-1]) if values else None


def parts(log):
    found = re.findall(r"^(\d+) kHz part: (\d+) conversions checked, (\d+) failures\s*$", log, re.M)
    return {int(clock): (int(conversions), int(failures)) for clock, conversions, failures in found}


def project_copy(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    for name in ("sar.sv", "sar_tb.sv", "sar_reset_tb.sv", "logic.sh", "reset.sh", "run_folder.sh"):
        shutil.copy2(ROOT / "rtl" / name, copy / "rtl" / name)
    return copy


def test_bench_passes_on_ideal_transitions(tmp_path):
    transitions = write_transitions(tmp_path / "ideal.txt", ideal())
    result, log = run(ROOT / "rtl" / "logic.sh", tmp_path / "run", transitions)
    assert result.returncode == 0, log
    assert "100 kHz part: clock period 10000 ns, comparator delay 2760 ns" in log
    assert "250 kHz part: clock period 4000 ns, comparator delay 2760 ns" in log
    assert parts(log) == {100: (261, 0), 250: (261, 0)}, log
    assert "conversions checked: 522" in log
    assert figure(log, "failures") == 0, log


def test_bench_takes_comments_blank_lines_and_crlf(tmp_path):
    lines = ["# typical corner", ""] + [f"  {value}" for value in ideal()]
    transitions = tmp_path / "crlf.txt"
    transitions.write_bytes("\r\n".join(lines).encode() + b"\r\n")
    result, log = run(ROOT / "rtl" / "logic.sh", tmp_path / "run", transitions)
    assert result.returncode == 0, log
    assert figure(log, "failures") == 0, log


def test_bench_follows_uneven_transitions(tmp_path):
    values = [k * LSB_NA + 300.0 * ((k % 7) - 3) / 3.0 for k in range(1, 256)]
    transitions = write_transitions(tmp_path / "uneven.txt", values)
    result, log = run(ROOT / "rtl" / "logic.sh", tmp_path / "run", transitions)
    assert result.returncode == 0, log
    assert figure(log, "failures") == 0, log


@pytest.mark.parametrize("case", ["missing", "short", "long", "swapped", "repeated", "text"])
def test_bad_transitions_file_is_an_error(tmp_path, case):
    values = ideal()
    path = tmp_path / f"{case}.txt"
    if case == "short":
        write_transitions(path, values[:254])
    elif case == "long":
        write_transitions(path, values + [200500.0])
    elif case == "swapped":
        values[40], values[41] = values[41], values[40]
        write_transitions(path, values)
    elif case == "repeated":
        values[100] = values[99]
        write_transitions(path, values)
    elif case == "text":
        write_transitions(path, values)
        path.write_text(path.read_text().replace("7812.5000\n", "7812.5 nA\n"))
    result, log = run(ROOT / "rtl" / "logic.sh", tmp_path / "run", path)
    assert result.returncode != 0, log
    assert figure(log, "failures") is None, log


def test_planted_fault_gives_failures(tmp_path):
    copy = project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "code_before_clock9.patch"
    applied = subprocess.run(
        ["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    transitions = write_transitions(tmp_path / "ideal.txt", ideal())

    result, log = run(copy / "rtl" / "logic.sh", tmp_path / "run", transitions, cwd=copy)
    assert result.returncode == 0, log
    # Every even code reads one higher at each clock: 128 in the sweep and code 86 after the reset
    assert parts(log) == {100: (261, 129), 250: (261, 129)}, log
    assert figure(log, "failures") == 258, log


# A decision that outlasts the 4 us bit must fail the 250 kHz part alone
@pytest.mark.parametrize("delay_ns, fails_250k", [(3900.0, False), (4100.0, True), (4960.0, True)])
def test_decision_longer_than_the_bit_fails_at_250k(tmp_path, delay_ns, fails_250k):
    copy = project_copy(tmp_path)
    bench = copy / "rtl" / "sar_tb.sv"
    text, count = re.subn(r"parameter real CMP_DELAY_NS = [0-9.]+;",
                          f"parameter real CMP_DELAY_NS = {delay_ns};", bench.read_text())
    assert count == 1
    bench.write_text(text)
    transitions = write_transitions(tmp_path / "ideal.txt", ideal())

    result, log = run(copy / "rtl" / "logic.sh", tmp_path / "run", transitions, cwd=copy)
    assert result.returncode == 0, log
    assert f"250 kHz part: clock period 4000 ns, comparator delay {delay_ns:.0f} ns" in log
    counts = parts(log)
    assert counts[100] == (261, 0), log
    assert (counts[250][1] > 0) == fails_250k, log
    assert figure(log, "failures") == counts[250][1], log


def test_reset_leaves_no_unknown_output(tmp_path):
    result, log = run(ROOT / "rtl" / "reset.sh", tmp_path / "run")
    assert result.returncode == 0, log
    assert "rising edges checked after release: 356" in log
    assert figure(log, "unknown_outputs") == 0, log


# Unknown state bits with one register left out of reset: each shows just after release with the
# clock held; step keeps every later state unknown, code stays unknown until the first valid
@pytest.mark.parametrize("register, expected", [("step", 1428), ("trial", 8), ("code", 80), ("valid", 1)])
def test_reset_counts_a_register_left_out_of_reset(tmp_path, register, expected):
    copy = project_copy(tmp_path)
    source = copy / "rtl" / "sar.sv"
    text, count = re.subn(rf"^\s*{register}\s*<= \d+'[bd]0;\n", "", source.read_text(), flags=re.M)
    assert count == 1
    source.write_text(text)

    result, log = run(copy / "rtl" / "reset.sh", tmp_path / "run", cwd=copy)
    assert result.returncode == 0, log
    assert re.search(r"^unknown state bits just after release, clock held: [1-9]", log, re.M), log
    assert figure(log, "unknown_outputs") == expected, log


def test_bench_catches_a_trial_left_uncleared_at_clock_0(tmp_path):
    copy = project_copy(tmp_path)
    source = copy / "rtl" / "sar.sv"
    text, count = re.subn(r"4'd0: trial_next = 8'd0;", "4'd0: ;", source.read_text())
    assert count == 1
    source.write_text(text)
    transitions = write_transitions(tmp_path / "ideal.txt", ideal())

    result, log = run(copy / "rtl" / "logic.sh", tmp_path / "run", transitions, cwd=copy)
    assert result.returncode == 0, log
    # Codes still come out right, since clock 1 loads 0x80 whole, so only the trial check sees it:
    # once at clock 0 of every conversion that follows a non-zero trial (all but those of codes 0
    # and 1 and the first after the reset, and once in the conversion cut by the reset), at each clock
    fails = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert all("after clock edge 1," in line for line in fails), log
    assert parts(log) == {100: (261, 259), 250: (261, 259)}, log
    assert figure(log, "failures") == 518, log
