"""SAR logic in ngspice through d_cosim, with an ideal comparator."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_ideal.sp"
LIBRARY = ROOT / "build" / "sar" / "sar_cosim.so"

# Input in uA and the code it must give
CASES = [
    (10.547, 13),
    (50.391, 64),
    (100.391, 128),
    (150.391, 192),
    (194.922, 249),
    (0.0, 0),
    (199.9, 255),
]


@pytest.fixture(scope="module")
def library():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("make"), "make is not on PATH"
    build = subprocess.run(
        ["make", "-f", "rtl/sar.mk", "sar"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert build.returncode == 0, f"make sar failed:\n{build.stdout}\n{build.stderr}"
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"
    return LIBRARY


def run_deck(folder, root, iin):
    text = DECK.read_text()
    text, count = re.subn(r"^\.param iin=.*$", f".param iin={iin}", text, flags=re.M)
    assert count == 1, "the deck has no .param iin line"
    deck = folder / "sar_ideal.sp"
    deck.write_text(text.replace("$ROOT", str(root)))
    run = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    return run, run.stdout + run.stderr


@pytest.mark.parametrize("iin, expected", CASES)
def test_code(library, tmp_path, iin, expected):
    run, log = run_deck(tmp_path, ROOT, iin)
    assert run.returncode == 0, f"ngspice failed at {iin} uA:\n{log}"

    codes = [int(code) for code in re.findall(r"^code = (\d+)\s*$", log, re.M)]
    assert codes == [expected, expected], f"{iin} uA gave {codes}, expected {expected} twice"

    width = re.search(r"^valid_us = (\S+)\s*$", log, re.M)
    assert width, f"no valid_us printed:\n{log}"
    assert float(width.group(1)) == pytest.approx(10.0, abs=0.05)


def test_missing_library_fails(library, tmp_path):
    run, log = run_deck(tmp_path, tmp_path / "missing", 100.391)
    assert run.returncode != 0, "the deck passed without its d_cosim library"
    assert "failed to load" in log
    assert not re.search(r"^code = \d+", log, re.M)
