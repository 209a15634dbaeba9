"""Threshold search of the model: the wide span is searched only where the first one saw one verdict."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402
from model.transfer import IDEAL_LSB  # noqa: E402

NAMES = [blocks.case_name(code) for code in blocks.THRESHOLD_CODES]


def printed(pairs):
    return "".join(f"{name} = {number!r}\n" for name, number in pairs)


def fake_ngspice(offsets, wide_offsets):
    """Stands in for the three or four ngspice runs; offsets maps a case to its threshold or None."""
    calls = []

    def run(deck, folder, name):
        calls.append(name)
        text = printed([("balance_v", 1.0)])
        if name == "clamps":
            return text + printed([("upper_clamp_v", 1.1), ("lower_clamp_v", 0.9)])
        if name == "branches":
            pairs = []
            for index, state in enumerate(blocks.STATES):
                current = 0.0 if state in ("off", "dummy") else IDEAL_LSB * 2 ** (8 - index)
                pairs += [(f"{state}_{place}_a", current) for place in ("balance", "upper", "lower")]
            return text + printed(pairs)
        table = offsets if name == "decisions" else wide_offsets
        pairs = []
        for case in NAMES:
            found = table.get(case)
            pairs += [(f"{case}_threshold_a", found or 0.0), (f"{case}_step_a", 12.5e-9),
                      (f"{case}_decision_v", 1.0), (f"{case}_seen_above", 1),
                      (f"{case}_seen_below", 0 if found is None else 1)]
        return text + printed(pairs)

    return run, calls


def test_thresholds_inside_the_first_span_need_no_wide_run(monkeypatch, tmp_path):
    run, calls = fake_ngspice({case: 30e-9 for case in NAMES}, {})
    monkeypatch.setattr(blocks, "run", run)
    figures = blocks.simulate(tmp_path, "header", "netlist")
    assert calls == ["clamps", "branches", "decisions"]
    for case in NAMES:
        code = figures["thresholds"][case]["code"]
        assert figures["thresholds"][case]["input_a"] == pytest.approx(
            blocks.code_current(figures["currents"], code) + 30e-9)


def test_a_threshold_outside_the_first_span_is_taken_from_the_wide_run(monkeypatch, tmp_path):
    first = {case: 30e-9 for case in NAMES}
    first[NAMES[1]] = None
    run, calls = fake_ngspice(first, {NAMES[1]: 2.5e-6})
    monkeypatch.setattr(blocks, "run", run)
    figures = blocks.simulate(tmp_path, "header", "netlist")
    assert calls == ["clamps", "branches", "decisions", "decisions_wide"]
    case = figures["thresholds"][NAMES[1]]
    assert case["input_a"] - blocks.code_current(figures["currents"], case["code"]) == pytest.approx(2.5e-6)
    assert figures["thresholds"][NAMES[0]]["input_a"] - blocks.code_current(
        figures["currents"], figures["thresholds"][NAMES[0]]["code"]) == pytest.approx(30e-9)


def test_a_threshold_outside_the_wide_span_fails(monkeypatch, tmp_path):
    first = {case: 30e-9 for case in NAMES}
    first[NAMES[2]] = None
    run, _ = fake_ngspice(first, {})
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(blocks.SimulationError, match="undecided"):
        blocks.simulate(tmp_path, "header", "netlist")


def test_the_wide_span_keeps_the_resolution():
    assert blocks.WIDE_SPAN * 2 / 2 ** blocks.WIDE_STEPS == pytest.approx(
        blocks.SEARCH_SPAN * 2 / 2 ** blocks.SEARCH_STEPS)
