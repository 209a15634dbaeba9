import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, transfer, transition  # noqa: E402
from model.branches import BITS  # noqa: E402

LSB = transfer.IDEAL_LSB


def known_blocks():
    weight = {bit: LSB * 2 ** (7 - index) for index, bit in enumerate(BITS)}
    slope = {bit: 0.0 for bit in BITS}
    return transfer.Blocks(i_off=0.0, weight=weight, slope=slope,
                           theta={("up", 7): -20e-9, ("up", 0): -50e-9, ("down", 0): 60e-9},
                           dv={("up", 7): 0.0, ("up", 0): 0.0, ("down", 0): 0.0},
                           noise_fixed=5e-9)


@pytest.mark.parametrize("code, theta", [(13, 60e-9), (64, 60e-9), (249, 60e-9),
                                         (127, -50e-9), (192, -50e-9), (128, -20e-9)])
def test_inputs_lie_either_side_of_the_known_transition(code, theta):
    value, below, above = transition.inputs(known_blocks(), code)
    assert value == pytest.approx(code * LSB + theta, abs=1e-15)
    assert below == pytest.approx(value - 78e-9, abs=1e-15)
    assert above == pytest.approx(value + 78e-9, abs=1e-15)


def test_each_clamp_takes_its_own_threshold():
    # with the clamps' thresholds swapped, both inputs of 13 and 127 fall on one side
    swapped = known_blocks()
    swapped.theta["up", 0], swapped.theta["down", 0] = swapped.theta["down", 0], swapped.theta["up", 0]
    for code in (13, 127):
        value = transition.inputs(known_blocks(), code)[0]
        _, below, above = transition.inputs(swapped, code)
        assert below > value or above < value


def test_inputs_carry_no_noise_draw():
    noisy = known_blocks()
    noisy.noise_fixed = 1e-6
    assert transition.inputs(noisy, 13) == transition.inputs(known_blocks(), 13)


@pytest.mark.parametrize("code", [0, 256])
def test_code_without_transition_fails(code):
    with pytest.raises(transfer.TransferError):
        transition.inputs(known_blocks(), code)


def test_missing_threshold_fails():
    parameters = known_blocks()
    del parameters.theta["down", 0]
    with pytest.raises(transfer.TransferError):
        transition.inputs(parameters, 249)


def test_deck_steps_from_below_to_above():
    deck = transition.conversion_deck("/h.spice", "/n.spice", 10.1e-6, 10.3e-6)
    iin = float(re.search(r"\biin=(\S+)", deck).group(1))
    level = float(re.search(r"\blevel_before=(\S+)", deck).group(1))
    assert iin == 10.3e-6
    assert iin * level == pytest.approx(10.1e-6, rel=1e-12)
    assert ".include ../" not in deck and "$ROOT" not in deck
    assert deck.index(".include /h.spice") < deck.index(".include /n.spice") < deck.index("xcore ")


def test_noise_split_recovers_both_parts():
    noise = {"128": {"current_a": 100e-6, "rms_a": (3e-9 ** 2 + 4e-9 ** 2) ** 0.5},
             "249": {"current_a": 200e-6, "rms_a": (3e-9 ** 2 + 8e-9 ** 2) ** 0.5}}
    fixed, gain = blocks.noise_split(noise)
    assert fixed == pytest.approx(3e-9, rel=1e-9)
    assert gain == pytest.approx(4e-9 / 100e-6, rel=1e-9)


def test_noise_split_outside_its_form_takes_the_upper_end():
    fast = {"128": {"current_a": 100e-6, "rms_a": 4e-9}, "249": {"current_a": 200e-6, "rms_a": 10e-9}}
    assert blocks.noise_split(fast) == pytest.approx((0.0, 10e-9 / 200e-6), rel=1e-12)
    falling = {"128": {"current_a": 100e-6, "rms_a": 6e-9}, "249": {"current_a": 200e-6, "rms_a": 5e-9}}
    assert blocks.noise_split(falling) == (6e-9, 0.0)
