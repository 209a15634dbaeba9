import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import transfer  # noqa: E402
from model.branches import BITS  # noqa: E402

LSB = transfer.IDEAL_LSB
CODES = range(1, 256)


def ramp(gain=1.0, offset=0.0):
    return [gain * code * LSB + offset for code in CODES]


def test_ideal_ramp():
    measures = transfer.measure(ramp())
    assert measures.lsb == pytest.approx(LSB, rel=1e-12)
    assert measures.dnl_max == pytest.approx(0, abs=1e-9)
    assert measures.dnl_min == pytest.approx(0, abs=1e-9)
    assert measures.inl_max == pytest.approx(0, abs=1e-9)
    assert measures.inl_min == pytest.approx(0, abs=1e-9)
    assert measures.missing == []
    assert measures.gain_error_pct == pytest.approx(0, abs=1e-9)
    assert measures.offset_lsb == pytest.approx(0, abs=1e-9)
    assert measures.dnl[0] is None and measures.dnl[255] is None and measures.inl[0] is None


def test_pure_gain_has_no_end_point_inl():
    measures = transfer.measure(ramp(gain=1.01))
    assert measures.gain_error_pct == pytest.approx(1.0, rel=1e-9)
    assert measures.inl_max == pytest.approx(0, abs=1e-9)
    assert measures.inl_min == pytest.approx(0, abs=1e-9)
    assert measures.dnl_max == pytest.approx(0, abs=1e-9)
    assert measures.offset_lsb == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_bowed_transfer_reads_its_peak_with_its_sign(sign):
    bow = [sign * 0.5 * LSB * math.sin(math.pi * (code - 1) / 254) for code in CODES]
    measures = transfer.measure([ideal + extra for ideal, extra in zip(ramp(), bow)])
    peak = max(measures.inl[1:], key=abs)
    assert peak == pytest.approx(sign * 0.5, abs=1e-9)
    assert measures.inl.index(peak) == 128
    assert (measures.inl_max, measures.inl_min) == pytest.approx((0.5, 0) if sign > 0 else (0, -0.5), abs=1e-9)
    assert measures.missing == []


def test_one_code_twice_as_wide():
    values = [value + (LSB if code > 100 else 0) for code, value in zip(CODES, ramp(offset=-0.5 * LSB))]
    measures = transfer.measure(values)
    lsb = 255 / 254 * LSB
    assert measures.lsb == pytest.approx(lsb, rel=1e-12)
    assert measures.dnl[100] == pytest.approx(2 * LSB / lsb - 1, abs=1e-9)
    assert measures.dnl_max == measures.dnl[100]
    assert measures.dnl_min == pytest.approx(LSB / lsb - 1, abs=1e-9)
    assert measures.dnl_min > -0.01
    assert measures.missing == []


def test_code_of_zero_width_is_missing():
    values = [value - (LSB if code > 100 else 0) for code, value in zip(CODES, ramp())]
    measures = transfer.measure(values)
    assert measures.dnl[100] == pytest.approx(-1, abs=1e-12)
    assert measures.dnl_min == measures.dnl[100]
    assert measures.missing == [100]
    assert measures.dnl_max == pytest.approx(LSB / measures.lsb - 1, abs=1e-9)


def test_code_255_missing_beyond_full_scale():
    assert transfer.measure(ramp(gain=1.004)).missing == [255]
    assert transfer.measure(ramp(gain=1.003)).missing == []
    assert transfer.measure(ramp(offset=0.79e-6)).missing == [255]


def test_code_0_missing_when_t1_is_not_above_zero():
    assert transfer.measure(ramp(offset=-LSB)).missing == [0]
    assert transfer.measure(ramp(offset=-0.99 * LSB)).missing == []


def test_swapped_order_gives_the_same_result():
    values = ramp()
    values[40] += 0.3 * LSB
    values[200] -= 0.2 * LSB
    records = list(zip(CODES, values))
    forward = transfer.measure(transfer.ordered(records))
    backward = transfer.measure(transfer.ordered(records[::-1]))
    assert forward == backward
    assert forward.inl_max == pytest.approx(0.3, abs=1e-9)
    assert forward.inl_min == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_worst_is_picked_whatever_its_place(first, second):
    values = ramp()
    values[50] += first * LSB
    values[150] += second * LSB
    measures = transfer.measure(values)
    assert measures.inl_max == pytest.approx(0.4, abs=1e-9)
    assert measures.dnl_max == pytest.approx(0.4, abs=1e-9)
    assert measures.dnl_min == pytest.approx(-0.4, abs=1e-9)


def record_text(values):
    return "# code current\n" + "".join(f"{code} {value!r}\n" for code, value in zip(CODES, values))


def test_record_reads_back():
    assert transfer.read_record(record_text(ramp())) == ramp()


@pytest.mark.parametrize("damage", [
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("\n17 ", "\n17 x", 1),
    lambda text: text.replace("\n17 ", "\n16 ", 1),
    lambda text: text.replace("\n17 ", "\n17 1e-6 2e-6\n18 ", 1),
    lambda text: text.replace("\n255 ", "\n256 ", 1),
    lambda text: text.replace("\n30 ", "\n30 nan #", 1),
])
def test_truncated_or_garbled_record_fails(damage):
    text = record_text(ramp())
    damaged = damage(text)
    assert damaged != text
    with pytest.raises(transfer.TransferError):
        transfer.measure(transfer.read_record(damaged))


def test_wrong_count_fails():
    with pytest.raises(transfer.TransferError):
        transfer.measure(ramp()[:-1])
    with pytest.raises(transfer.TransferError):
        transfer.measure(ramp() + [200e-6])


@pytest.mark.parametrize("code, clamp", [(128, "up"), (64, "down"), (192, "up"), (1, "down"), (3, "up"),
                                         (255, "up"), (2, "down"), (6, "up"), (160, "down")])
def test_start_clamp(code, clamp):
    assert transfer.start_clamp(code) == clamp


@pytest.mark.parametrize("code, previous, case", [
    (128, 0, ("up", 7)), (13, 14, ("down", 0)), (127, 126, ("up", 0)), (64, 128, ("down", 0)), (192, 128, ("up", 0)),
    (249, 250, ("down", 0)), (1, 2, ("down", 0)), (255, 254, ("up", 0)), (160, 192, ("down", 0))])
def test_last_decision(code, previous, case):
    assert transfer.previous_trial(code) == previous
    assert transfer.threshold_case(code) == case


@pytest.mark.parametrize("code", [0, 256, -1])
def test_code_without_transition_fails(code):
    with pytest.raises(transfer.TransferError):
        transfer.previous_trial(code)


def known_blocks():
    weight = {bit: LSB * 2 ** (7 - index) for index, bit in enumerate(BITS)}
    slope = {bit: 1e-9 for bit in BITS}
    return transfer.Blocks(i_off=2e-9, weight=weight, slope=slope,
                           theta={("up", 7): -10e-9, ("up", 0): -30e-9, ("down", 0): 40e-9},
                           dv={("up", 7): 0.03, ("up", 0): 0.01, ("down", 0): -0.02},
                           noise_fixed=3e-9, noise_gain=4e-9 / 100e-6)


def test_transitions_from_blocks():
    blocks = known_blocks()
    values = transfer.transitions(blocks)
    assert values[128 - 1] == pytest.approx(2e-9 + 128 * LSB + 3e-11 - 10e-9, abs=1e-15)
    assert values[64 - 1] == pytest.approx(2e-9 + 64 * LSB - 2e-11 + 40e-9, abs=1e-15)
    assert values[3 - 1] == pytest.approx(2e-9 + 3 * LSB + 2e-11 - 30e-9, abs=1e-15)
    assert values[192 - 1] == pytest.approx(2e-9 + 192 * LSB + 2e-11 - 30e-9, abs=1e-15)


def test_noise_grows_with_the_trial_current():
    blocks = known_blocks()
    assert transfer.noise_rms(blocks, 0) == pytest.approx(3e-9, abs=1e-18)
    assert transfer.noise_rms(blocks, 100e-6) == pytest.approx(5e-9, abs=1e-18)
    drawn = transfer.transitions(blocks, [1.0] * 255)
    values = transfer.transitions(blocks)
    current = transfer.trial_current(blocks, 11)
    assert drawn[10] - values[10] == pytest.approx(math.hypot(3e-9, 4e-9 * current / 100e-6), abs=1e-15)


def test_missing_threshold_fails():
    blocks = known_blocks()
    del blocks.theta["down", 0]
    assert transfer.transition(blocks, 128) == pytest.approx(2e-9 + 128 * LSB + 3e-11 - 10e-9, abs=1e-15)
    with pytest.raises(transfer.TransferError):
        transfer.transition(blocks, 13)
