import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import edges, transfer  # noqa: E402
from test_transition import known_blocks  # noqa: E402

LSB = transfer.IDEAL_LSB


@pytest.mark.parametrize("code, theta", [(32, 60e-9), (192, -50e-9), (255, -50e-9)])
def test_inputs_lie_either_side_of_the_known_transition(code, theta):
    placed = edges.placed_inputs(known_blocks())[code]
    assert placed["model"] == pytest.approx(code * LSB + theta, abs=1e-15)
    assert placed["below"] == pytest.approx(placed["model"] - 78e-9, abs=1e-15)
    assert placed["above"] == pytest.approx(placed["model"] + 78e-9, abs=1e-15)


def test_deck_holds_one_input_at_250_then_100_khz():
    deck = edges.conversion_deck("/h.spice", "/n.spice", 25e-6, 25e-6, clocks=(edges.FAST_CLOCK, edges.SLOW_CLOCK),
                                 step_clock=edges.HELD)
    parameters = dict(re.findall(r"\b(iin|level_before|tclk|tclk_second|step_clock)=(\S+)", deck.splitlines()[3]))
    assert float(parameters["iin"]) == 25e-6
    assert float(parameters["level_before"]) == 1.0
    assert float(parameters["tclk"]) == 4e-6
    assert float(parameters["tclk_second"]) == 10e-6
    # the step would come after the run's last clock
    assert float(parameters["step_clock"]) * 4e-6 > 10 * 4e-6 + 10.3 * 10e-6
    assert "pulse(0 {vdd} {t0 + 0.5 * tclk} 2n 2n {0.5 * tclk} {tclk} 10)" in deck
    assert "{t0 + 10 * tclk + 0.5 * tclk_second}" in deck


def test_a_failed_run_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(edges.blocks, "run", lambda deck, folder, name: "code = 31\ninput_error_na = 0.1\n")
    with pytest.raises(edges.blocks.SimulationError):
        edges.convert(tmp_path, "/h.spice", "/n.spice", 32, "below", 24.9e-6)
