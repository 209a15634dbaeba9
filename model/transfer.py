"""Transfer of the converter from its block figures, and its static measures.

The trial current of code k is I(k) = i_off + sum over the set bits b of (w[b] + s[b] dv), and the
input at which the output steps from code k - 1 to k is T(k) = I(k) + theta, with dv and theta of
the last decision for k: the clamp that it starts from and the bit that it decides.
"""

import math
from dataclasses import dataclass

from .branches import BITS

CODES = 256
FULL_SCALE = 200e-6
IDEAL_LSB = FULL_SCALE / CODES
WIDTH_ROUNDING = 1e-9


class TransferError(Exception):
    pass


# Thresholds are measured for a last decision on bit 0 from either clamp and on bit 7, which only
# the upper clamp reaches. Bits 1 to 6 take bit 0's threshold of their clamp. Searched one by one to
# 3.1 nA at the three corners without mismatch, their own thresholds lay within 9.4 nA of it, and
# bit 0's at codes 13, 127, 249 and 255 within 12.5 nA, while a bisection for each bit would more
# than double the linearity bench's time.


@dataclass
class Blocks:
    """Figures of one corner and sample, in amperes, volts and amperes per volt.

    theta and dv are keyed by (clamp, bit) of the decisions that were measured. The node noise is
    sqrt(noise_fixed ** 2 + (noise_gain * I) ** 2) at trial current I, since the reference unit's
    noise reaches every branch that is on through vbn.
    """
    i_off: float
    weight: dict
    slope: dict
    theta: dict
    dv: dict
    noise_fixed: float = 0.0
    noise_gain: float = 0.0


def bits_of(code):
    return [bit for index, bit in enumerate(BITS) if code & (1 << (7 - index))]


def lowest_bit(code):
    if not 1 <= code < CODES:
        raise TransferError(f"code {code} has no transition")
    return (code & -code).bit_length() - 1


def start_clamp(code):
    """Clamp that sum rests at when the trial steps to code, at the decision of its lowest set bit.

    The trial before it set the next higher bit, which was kept (sum above, upper clamp) when the
    code has it, else cleared (lower clamp). The MSB's trial follows clock 0, every branch off.
    """
    lowest = lowest_bit(code)
    if lowest == 7:
        return "up"
    return "up" if code & (1 << (lowest + 1)) else "down"


def previous_trial(code):
    """Trial code just before the last decision for code."""
    lowest = lowest_bit(code)
    if lowest == 7:
        return 0
    return code - (1 << lowest) if start_clamp(code) == "up" else code + (1 << lowest)


def threshold_case(code):
    """(clamp, bit) of the measured threshold that serves the last decision for code."""
    return start_clamp(code), 7 if lowest_bit(code) == 7 else 0


def trial_current(blocks, code, dv=0.0):
    return blocks.i_off + sum(blocks.weight[bit] + blocks.slope[bit] * dv for bit in bits_of(code))


def noise_rms(blocks, current):
    return math.hypot(blocks.noise_fixed, blocks.noise_gain * current)


def transition(blocks, code, draw=0.0):
    """T(code) in amperes, with a noise draw in units of the node noise at that trial current."""
    case = threshold_case(code)
    if case not in blocks.theta or case not in blocks.dv:
        raise TransferError(f"no threshold measured for the {case[0]} clamp and bit {case[1]}, which code {code} needs")
    value = trial_current(blocks, code, blocks.dv[case]) + blocks.theta[case]
    if draw:
        value += draw * noise_rms(blocks, trial_current(blocks, code))
    return value


def transitions(blocks, noise_draws=None):
    """T(1) to T(255) in amperes, each with its own noise draw (in units of the node noise) if given."""
    return [transition(blocks, code, 0.0 if noise_draws is None else noise_draws[code - 1])
            for code in range(1, CODES)]


def ordered(records):
    """T(1) to T(255) from (code, value) pairs in any order; every code once, every value finite."""
    table = {}
    for record in records:
        try:
            code, value = record
            code, value = int(code), float(value)
        except (TypeError, ValueError):
            raise TransferError(f"record {record!r} is not a code and a current") from None
        if not 1 <= code < CODES:
            raise TransferError(f"record {record!r}: code {code} has no transition")
        if not math.isfinite(value):
            raise TransferError(f"record {record!r}: the current is not finite")
        if code in table:
            raise TransferError(f"code {code} is given twice")
        table[code] = value
    missing = [code for code in range(1, CODES) if code not in table]
    if missing:
        raise TransferError(f"{len(missing)} transitions missing, the first at code {missing[0]}")
    return [table[code] for code in range(1, CODES)]


def read_record(text):
    """Transitions from lines of 'code current' in amperes; '#' starts a comment."""
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise TransferError(f"line {number}: '{line}' is not a code and a current")
        records.append(tuple(words))
    return ordered(records)


@dataclass
class Measures:
    lsb: float
    dnl: list          # codes 0 to 255; None where a code has no width of its own (0 and 255)
    inl: list          # codes 0 to 255, end-point INL of the transition into each code; None for 0
    missing: list
    gain_error_pct: float
    offset_lsb: float

    @property
    def dnl_max(self):
        return max(value for value in self.dnl if value is not None)

    @property
    def dnl_min(self):
        return min(value for value in self.dnl if value is not None)

    @property
    def inl_max(self):
        return max(value for value in self.inl if value is not None)

    @property
    def inl_min(self):
        return min(value for value in self.inl if value is not None)


def measure(values, full_scale=FULL_SCALE):
    """DNL, end-point INL, missing codes, gain error and offset of T(1) to T(255)."""
    if len(values) != CODES - 1:
        raise TransferError(f"{len(values)} transitions, not {CODES - 1}")
    if not all(math.isfinite(value) for value in values):
        raise TransferError("a transition is not finite")
    transition = dict(zip(range(1, CODES), values))
    lsb = (transition[CODES - 1] - transition[1]) / (CODES - 2)
    if lsb <= 0:
        raise TransferError("T(255) is not above T(1), so there is no LSB")

    dnl = [None] * CODES
    for code in range(1, CODES - 1):
        dnl[code] = (transition[code + 1] - transition[code]) / lsb - 1
    inl = [None] * CODES
    for code in range(1, CODES):
        inl[code] = (transition[code] - (transition[1] + (code - 1) * lsb)) / lsb

    # A width below a billionth of an LSB is rounding, so it counts as zero. Codes 0 and 255 are
    # open-ended, so each is missing when no input in the range reaches it.
    missing = [code for code in range(1, CODES - 1)
               if transition[code + 1] - transition[code] <= WIDTH_ROUNDING * lsb]
    if transition[1] <= 0:
        missing.insert(0, 0)
    if transition[CODES - 1] >= full_scale:
        missing.append(CODES - 1)

    ideal_lsb = full_scale / CODES
    return Measures(
        lsb=lsb,
        dnl=dnl,
        inl=inl,
        missing=missing,
        gain_error_pct=100 * (lsb / ideal_lsb - 1),
        offset_lsb=(transition[1] - ideal_lsb) / ideal_lsb,
    )
