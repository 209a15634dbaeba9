"""Block runs of one corner and sample: one ngspice deck of bias, dac, isolation and comparator."""

import math
import os
import re
import subprocess
from pathlib import Path

from .branches import BITS
from .transfer import IDEAL_LSB, Blocks, bits_of, previous_trial, threshold_case, trial_current

ROOT = Path(__file__).resolve().parents[1]
NGSPICE_TIMEOUT = 1800

# States of the branch runs: every branch off, each bit alone, the dummy alone
STATES = ("off",) + BITS + ("dummy",)
CODE_OF = {"off": 0, "dummy": 0} | {bit: 1 << (7 - index) for index, bit in enumerate(BITS)}

# Threshold search: from the previous trial to the trial code, one bit time at 100 kHz after the
# trial edge. Code 128 decides bit 7 from the upper clamp; codes 131 and 129 decide bit 0 from the
# upper and the lower clamp, both after trial 130.
THRESHOLD_CODES = (128, 131, 129)
SEARCH_SPAN = 200e-9
SEARCH_STEPS = 5

# A threshold outside the first span (a comparator or isolation offset of more than a quarter LSB)
# is searched once more over a span 32 times wider, with five more steps for the same resolution.
WIDE_SPAN = 32 * SEARCH_SPAN
WIDE_STEPS = SEARCH_STEPS + 5
EDGE = 0.5e-6
BIT_TIME = 10e-6

# Upper clamp: sum above balance with 1 LSB in excess; lower clamp: code 128 with no input
CLAMP_EXCESS = IDEAL_LSB
LOWER_CLAMP_CODE = 128

# Node noise at the last decisions of codes 128 and 249, for the fit of the reference unit's share
NOISE_CODES = (128, 249)

# The noise band ends at 1/(2 t_flip), as in the noise bench (313, 253 and 412 kHz). t_flip is the
# longest flip of comparator_resolution (resolve.flip_us) from signoff sim of the resolve bench at
# each corner without mismatch, with the comparator's level shift in.
FLIP_TIME = {"tt": 1.597e-6, "ss_cold": 1.978e-6, "ff_hot": 1.215e-6}
NOISE_BAND = {corner: 1 / (2 * flip) for corner, flip in FLIP_TIME.items()}
NOISE_LOW = 100
NOISE_POINTS = 20

# While sum is held, an input keeps the isolation cell's loop out of the rails, which would
# cost every operating point a gmin stepping; it flows into the holding source, not the array.
HELD_INPUT = 10e-6
AGREE_CODES = (13, 64, 127, 128, 192, 249)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"no such vector|could not find|unknown subckt|cannot open|doAnalyses: ", re.I | re.M)


class SimulationError(Exception):
    pass


def circuit(header, netlist, root=ROOT):
    return f"""BUGLE model blocks: bias, dac, isolation and comparator of one corner and sample
.include {header}
.include {netlist}
.include {root}/spice/wiring.spice
.include {root}/benches/supplies.spice
.func bit(code, weight) {{floor(code / weight) - 2 * floor(code / (2 * weight))}}
.param previous=0 trial=0 dummy=0 held=0 hold=1e15 input=0 input_fine=0 tedge={EDGE:g}

* input into the replica drain, which the isolation cell passes to sum
* Two sources, because ngspice hands a parameter over with six digits only.
iinput vsense rep dc {{input}}
iinput_fine vsense rep dc {{input_fine}}
itest 0 sum dc 0 ac 1

* blocks, with the array's own current probed
xdac vdd 0 iref vbn vcn array b7 b6 b5 b4 b3 b2 b1 b0 bd dac
varray sum array 0
xbias vdd 0 iref iref vbn vcn ibota bias
xisolation vdd 0 vref rep sum ibota ota ota isolation
xcomparator vdd 0 sum x sum cmp comparator
xwiring 0 sum vbn vcn bugle_wiring
ccmp cmp 0 5f

* sum held for the branch runs, through 1 mohm, else left free
vhold hold 0 dc {{held}}
rhold hold sum {{hold}}

* previous code, then the trial code from tedge, as logic outputs
""" + "".join(
        f"vd{index} d{index} 0 pwl(0 {{vdd * bit(previous, {1 << index})}} {{tedge}} "
        f"{{vdd * bit(previous, {1 << index})}} {{tedge + 1n}} {{vdd * bit(trial, {1 << index})}})\n"
        f"rd{index} d{index} b{index} 2k\n" for index in range(7, -1, -1)) + """vdd_dummy dd 0 {vdd * dummy}
rdd dd bd 2k
"""


def set_state(previous, trial, dummy=0, held=None, input_current=0.0):
    """Control lines that load a state; held None leaves sum free. An operating point sees previous."""
    base = math.floor(input_current * 1e9) / 1e9
    lines = [
        f"alterparam previous = {previous}",
        f"alterparam trial = {trial}",
        f"alterparam dummy = {dummy}",
        f"alterparam hold = {'1e15' if held is None else '1e-3'}",
        f"alterparam input = {base!r}",
        f"alterparam input_fine = {input_current - base!r}",
    ]
    if held is not None:
        lines.append(f"alterparam held = {held}")
    return lines + ["reset"]


def read_op(names):
    """After an op: print each named value and drop the op's plot."""
    return [f"print {' '.join(names)}", "destroy all"]


def balance_lines():
    # every branch off and no input: sum sits at the comparator's balance voltage
    lines = ["* balance voltage and clamps"]
    lines += set_state(0, 0) + ["op", "let balance_v = v(sum)", "print balance_v",
                                "set balance = \"$&balance_v\"", "destroy all"]
    lines += set_state(0, 0, input_current=CLAMP_EXCESS) + ["op", "let upper_clamp_v = v(sum)"] + read_op(["upper_clamp_v"])
    lines += set_state(LOWER_CLAMP_CODE, LOWER_CLAMP_CODE) + ["op", "let lower_clamp_v = v(sum)"] + read_op(["lower_clamp_v"])
    return lines


def branch_lines(balance, upper, lower, codes=()):
    """Each branch state held at the balance voltage and at both clamps, then whole codes at balance."""
    lines = ["* branch runs"]
    for state in STATES:
        code, dummy = CODE_OF[state], int(state == "dummy")
        lines += set_state(code, code, dummy, held=f"{balance:.6f}", input_current=HELD_INPUT)
        for place, level in (("balance", balance), ("upper", upper), ("lower", lower)):
            lines += [f"alter vhold dc = {level:.6f}", "op", f"let {state}_{place}_a = i(varray)"]
            lines += read_op([f"{state}_{place}_a"])
    for code in codes:
        lines += set_state(code, code, held=f"{balance:.6f}", input_current=HELD_INPUT)
        lines += ["op", f"let code{code}_a = i(varray)"] + read_op([f"code{code}_a"])
    return lines


def threshold_lines(name, previous, trial, trial_current, clamp, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Bisection on the input about the trial current, from the previous trial to this one, within a bit time.

    The previous trial leaves sum at the clamp that the decision starts from. cmp high at the end of
    the bit means the input counts as above the transition. Far from the threshold (a large offset)
    the previous trial may leave sum at the other clamp; such a run still gives its verdict, but no
    decision voltage. The search must see both verdicts, or
    the threshold lies in the span's outer steps or beyond and is undecided. The decision voltage is
    that of sum where cmp last crossed mid-supply, in the run nearest the threshold that flipped.
    """
    stop = EDGE + BIT_TIME
    flipped = "not above" if clamp == "up" else "above"
    lines = [f"* threshold {name}: trial {previous} to {trial}",
             f"set low = \"{-span:g}\"", f"set high = \"{span:g}\"",
             "set decision = \"none\"", "set seen_above = 0", "set seen_below = 0"]

    def attempt(offset):
        # alterparam hands over six digits, so the input goes as its whole nanoamperes and the rest
        return [
            f"let offset = {offset}",
            f"let input_now = {trial_current!r} + offset",
            "let input_base = floor(input_now * 1e9) / 1e9",
            "let input_rest = input_now - input_base",
            "alterparam input = $&input_base",
            "alterparam input_fine = $&input_rest",
            f"alterparam previous = {previous}",
            f"alterparam trial = {trial}",
            "alterparam dummy = 0",
            "alterparam hold = 1e15",
            "reset",
            f"tran 5n {stop:g} 0 50n",
            "let half = 0.5 * v(vdd)[0]",
            "let above = v(cmp)[length(v(cmp)) - 1] gt half",
            f"let started = v(cmp)[0] {'gt' if clamp == 'up' else 'lt'} half",
            f"if {flipped} and started",
            "  meas tran crossing_v find v(sum) when v(cmp) = half cross = last",
            "  set decision = \"$&crossing_v\"",
            "end",
        ]

    for _ in range(steps):
        lines += attempt("($low + $high) / 2") + [
            "let middle = ($low + $high) / 2",
            "if above",
            "  set high = \"$&middle\"",
            "  set seen_above = 1",
            "else",
            "  set low = \"$&middle\"",
            "  set seen_below = 1",
            "end",
            "destroy all",
        ]
    lines += [f"let {name}_threshold_a = ($low + $high) / 2", f"print {name}_threshold_a",
              f"let {name}_step_a = $high - $low", f"print {name}_step_a",
              f"echo \"{name}_decision_v = $decision\"",
              f"echo \"{name}_seen_above = $seen_above\"", f"echo \"{name}_seen_below = $seen_below\""]
    return lines


def noise_lines(code, trial_current, band):
    # the trial code with 0.39 uA in excess, as at the last decision of a mid-code input; read at
    # x, where the decision is taken
    # A decade sweep ends on its last point at or below the stop frequency, so it starts just
    # below NOISE_LOW where the band edge is a point.
    points = math.ceil(NOISE_POINTS * math.log10(band / NOISE_LOW))
    start = band / 10 ** (points / NOISE_POINTS)
    return [f"* node noise at code {code}"] + set_state(code, code, input_current=trial_current + 0.5 * IDEAL_LSB) + [
        "op",
        f"noise v(x) itest dec {NOISE_POINTS} {start:.9g} {band * 1.000001:.9g} 1",
        "setplot noise2",
        f"let noise{code}_a = inoise_total",
        f"print noise{code}_a",
        "destroy all",
    ]


def noise_band(corner):
    if corner not in NOISE_BAND:
        raise SimulationError(f"no noise band for corner {corner}")
    return NOISE_BAND[corner]


def run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice {name} ran past {NGSPICE_TIMEOUT} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice {name} exited with {result.returncode}; see {log}")
    if failure := FAILURE.search(text):
        raise SimulationError(f"ngspice {name}: '{failure.group(0).strip()}'; see {log}")
    return text


def values(text, name):
    """Every value printed as 'name = number', in order."""
    hits = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.M)
    result = []
    for hit in hits:
        try:
            value = float(hit)
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {hit}") from None
        if not math.isfinite(value):
            raise SimulationError(f"ngspice printed {name} = {hit}")
        result.append(value)
    return result


def value(text, name):
    found = values(text, name)
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {name} {len(found)} times, not once")
    return found[0]


def deck(header, netlist, lines):
    return circuit(header, netlist) + "\n.control\nset num_threads=1\nset numdgt=12\n" + "\n".join(lines) + "\n.endc\n.end\n"


def code_current(currents, code):
    """Array current of a code at the balance voltage, from the single-branch runs."""
    off = currents["off"]["balance"]
    return off + sum(currents[bit]["balance"] - off for bit in bits_of(code))


def case_name(code):
    clamp, bit = threshold_case(code)
    return f"{clamp}{bit}"


def simulate(folder, header, netlist, agree_codes=(), thresholds=True, band=None):
    """Runs of the same circuit and draw: clamps first, then branches, then thresholds and noise.

    The later runs need the balance and clamp voltages of the first. Every run parses the same
    netlist with the same seed, so every device draws the same mismatch in each, and each run must
    find the first one's balance voltage again. band None leaves out the noise.
    """
    first = run(deck(header, netlist, balance_lines()), folder, "clamps")
    balance = value(first, "balance_v")
    upper = value(first, "upper_clamp_v")
    lower = value(first, "lower_clamp_v")
    if not lower < balance < upper:
        raise SimulationError(f"clamps {lower:.4f} V and {upper:.4f} V do not lie either side of the "
                              f"balance voltage {balance:.4f} V")

    lines = branch_lines(balance, upper, lower, agree_codes)
    second = run(deck(header, netlist, balance_lines() + lines), folder, "branches")
    if abs(value(second, "balance_v") - balance) > 1e-6:
        raise SimulationError("the second run found another balance voltage, so its draw differs from the first")
    currents = {state: {place: value(second, f"{state}_{place}_a") for place in ("balance", "upper", "lower")}
                for state in STATES}
    figures = {"balance_v": balance, "upper_clamp_v": upper, "lower_clamp_v": lower, "currents": currents,
               "codes": {code: value(second, f"code{code}_a") for code in agree_codes}}
    if not thresholds and band is None:
        return figures

    extra = []
    if thresholds:
        for code in THRESHOLD_CODES:
            extra += threshold_lines(case_name(code), previous_trial(code), code, code_current(currents, code),
                                     threshold_case(code)[0])
    if band is not None:
        for code in NOISE_CODES:
            extra += noise_lines(code, code_current(currents, code), band)
    third = run(deck(header, netlist, balance_lines() + extra), folder, "decisions")
    if abs(value(third, "balance_v") - balance) > 1e-6:
        raise SimulationError("the decision run found another balance voltage, so its draw differs")

    if thresholds:
        decided = {code: third for code in THRESHOLD_CODES if seen_both(third, case_name(code))}
        wide = [code for code in THRESHOLD_CODES if code not in decided]
        if wide:
            lines = []
            for code in wide:
                lines += threshold_lines(case_name(code), previous_trial(code), code, code_current(currents, code),
                                         threshold_case(code)[0], WIDE_SPAN, WIDE_STEPS)
            fourth = run(deck(header, netlist, balance_lines() + lines), folder, "decisions_wide")
            if abs(value(fourth, "balance_v") - balance) > 1e-6:
                raise SimulationError("the wide decision run found another balance voltage, so its draw differs")
            for code in wide:
                if not seen_both(fourth, case_name(code)):
                    raise SimulationError(f"threshold {case_name(code)} (trial {previous_trial(code)} to {code}) is "
                                          f"undecided within +-{WIDE_SPAN * 1e9:g} nA")
                decided[code] = fourth
        figures["thresholds"] = {}
        for code in THRESHOLD_CODES:
            name, text = case_name(code), decided[code]
            figures["thresholds"][name] = {
                "code": code,
                "previous": previous_trial(code),
                "input_a": code_current(currents, code) + value(text, f"{name}_threshold_a"),
                "step_a": value(text, f"{name}_step_a"),
                "decision_v": value(text, f"{name}_decision_v"),
            }
    if band is not None:
        figures["noise_band_hz"] = band
        figures["noise"] = {str(code): {"current_a": code_current(currents, code),
                                        "rms_a": value(third, f"noise{code}_a")} for code in NOISE_CODES}
    return figures


def seen_both(text, name):
    """The search saw the input both above and below its transition."""
    return value(text, f"{name}_seen_above") == 1 and value(text, f"{name}_seen_below") == 1


def blocks_from(figures):
    """The model's parameters from the block figures."""
    currents = figures["currents"]
    i_off = currents["off"]["balance"]
    swing = figures["upper_clamp_v"] - figures["lower_clamp_v"]
    weight, slope = {}, {}
    for bit in BITS:
        weight[bit] = currents[bit]["balance"] - i_off
        slope[bit] = ((currents[bit]["upper"] - currents["off"]["upper"])
                      - (currents[bit]["lower"] - currents["off"]["lower"])) / swing
    return weight, slope, i_off


def noise_split(noise):
    """Node noise as a fixed part and a part proportional to the trial current, from two codes.

    noise^2 = a + b I^2 through both points; the second part is the reference unit's, which vbn
    carries to every branch that is on.
    """
    (current_1, rms_1), (current_2, rms_2) = sorted((case["current_a"], case["rms_a"]) for case in noise.values())
    if not current_2 > current_1 > 0 or not rms_1 > 0 or not rms_2 > 0:
        raise SimulationError(f"node noise {rms_1:.3e} A at {current_1:.3e} A and {rms_2:.3e} A at {current_2:.3e} A "
                              "cannot be split")

    # A split that would need a negative part is taken at its upper end: all of the noise fixed when
    # it falls with the current, all of it growing with the current when it grows faster than that.
    gain_squared = (rms_2 ** 2 - rms_1 ** 2) / (current_2 ** 2 - current_1 ** 2)
    if gain_squared <= 0:
        return rms_1, 0.0
    fixed_squared = rms_1 ** 2 - gain_squared * current_1 ** 2
    if fixed_squared <= 0:
        return 0.0, rms_2 / current_2
    return math.sqrt(fixed_squared), math.sqrt(gain_squared)


def parameters_from(figures):
    """The model's parameters, each threshold taken relative to its code's current at its decision voltage."""
    weight, slope, i_off = blocks_from(figures)
    parameters = Blocks(i_off=i_off, weight=weight, slope=slope, theta={}, dv={})
    for case in figures["thresholds"].values():
        key = threshold_case(case["code"])
        parameters.dv[key] = case["decision_v"] - figures["balance_v"]
        parameters.theta[key] = case["input_a"] - trial_current(parameters, case["code"], parameters.dv[key])
    if "noise" in figures:
        parameters.noise_fixed, parameters.noise_gain = noise_split(figures["noise"])
    return parameters


def environment():
    """Corner and sample that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "sample": int(seed) if seed else 0,
    }
