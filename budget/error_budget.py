#!/usr/bin/env python3
"""Error budget of BUGLE at the MSB carry, from the kit's model files and short ngspice runs."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.blocks import SimulationError, run as run_ngspice  # noqa: E402
from model.branches import (BRANCHES, ELEMENT_LENGTH, ELEMENT_WIDTH, UNIT_CURRENT, Branch,  # noqa: E402,F401
                            TableError, branch_current, check_netlist, netlist_branches)

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
OUTPUT = ROOT / "build" / "budget" / "budget.json"
NETLIST = ROOT / "build" / "xschem" / "dac.spice"

# Array
CASCODE_WIDTH_PER_UNIT = 8.0
CASCODE_LENGTH = 1.0

# Shares of half an LSB, nA
LIMIT_NA = 390.0
SHARES_NA = {"mismatch": 273.0, "vds": 39.0, "comparator": 39.0, "noise": 39.0}
COMPARATOR_RULE = "39 nA must flip cmp within 3 us at every corner"
OUTPUT_RESISTANCE_RULE = 1.3e6

# Operating points
GM_CORNER = "tt"
GM_TEMPS = (-20.0, 27.0)
GM_DRAIN = 0.3
VDS_CORNER = {"process": "ff", "vdd": 1.9, "temp": 105.0}
VDS_DRAIN = 1.0
VDS_STEP = 0.05
VDS_MARGIN = 0.05
NOISE_CORNERS = ("tt", "ss_cold", "ff_hot")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BudgetError(Exception):
    pass


# Mismatch

def branch_sum(unit_current=UNIT_CURRENT, branches=BRANCHES):
    """sigma(MSB - rest - dummy) in amperes per (gm/Id * sigma_Vt of one element)."""

    # N elements in any series-parallel branch act as one device of N times the element's area
    # at the branch current. The wider stack elements are counted at the plain element's area,
    # which overstates their small share. The reference is common to every code, so it is left out.
    variance = sum(branch_current(branch, unit_current) ** 2 / (branch.strings * branch.series)
                   for name, branch in branches.items() if name != "reference")
    return math.sqrt(variance)


def sigma_vt(coefficient_mv_um, area_um2):
    return coefficient_mv_um * 1e-3 / math.sqrt(area_um2)


def mismatch_3sigma_na(gm_over_id, coefficient_mv_um, area_um2):
    return 3.0 * branch_sum() * gm_over_id * sigma_vt(coefficient_mv_um, area_um2) * 1e9


def least_area_um2(gm_over_id, coefficient_mv_um, share_na=SHARES_NA["mismatch"]):
    return (3.0 * branch_sum() * gm_over_id * coefficient_mv_um * 1e-3 * 1e9 / share_na) ** 2


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error


def kit_mismatch(kit=KIT):
    """Threshold-mismatch constant of nfet_01v8 and its geometry factor, as the kit writes them."""
    kit = Path(kit)
    globals_text = _read(kit / "continuous" / "models_global.spice")
    fet_text = _read(kit / "continuous" / "models_fet.spice")
    library_text = _read(kit / "sky130.lib.spice")

    if not re.search(r"^\.option\s+scale\s*=\s*1(\.0*)?u\s*$", globals_text, re.M | re.I):
        raise BudgetError("models_global.spice: no '.option scale=1.0u', so W and L are not in um")
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(" + NUMBER + r")\s*;", globals_text)
    if not found:
        raise BudgetError("models_global.spice: no sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    constant = float(found.group(1))

    mismatch_lib = re.search(r"^\.lib\s+tt_mm\b(.*?)^\.endl", library_text, re.M | re.S)
    factor = mismatch_lib and re.search(r"mismatch_factor\s*=\s*(" + NUMBER + ")", mismatch_lib.group(1))
    if not factor:
        raise BudgetError("sky130.lib.spice: no mismatch_factor in .lib tt_mm")

    subckt = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s+d g s b\b(.*?)^\.model", fet_text, re.M | re.S)
    if not subckt:
        raise BudgetError("models_fet.spice: no subcircuit sky130_fd_pr__nfet_01v8")
    body = "\n".join(line for line in subckt.group(1).splitlines() if not line.lstrip().startswith("*"))
    compact = re.sub(r"\s+", "", body)
    term = "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if term not in compact:
        raise BudgetError("models_fet.spice: the nfet_01v8 threshold mismatch no longer scales as 1/sqrt(l*w*mult)")
    delvto = re.search(r"delvto=\{swx_vth\*([^{}]*)\}", compact)
    if not delvto or not re.fullmatch(r"[0-9.eE+\-*/()lw]+", delvto.group(1)):
        raise BudgetError("models_fet.spice: cannot read the geometry factor of delvto for nfet_01v8")

    return {"constant_v_um": constant, "mismatch_factor": float(factor.group(1)), "geometry": delvto.group(1)}


def geometry_factor(mismatch, width_um, length_um):
    # kit_mismatch let through only digits, l, w and arithmetic, so eval is safe here
    return eval(mismatch["geometry"], {"__builtins__": {}}, {"w": width_um, "l": length_um})


def vt_coefficient_mv_um(mismatch, width_um=None, length_um=None):
    """Pelgrom coefficient of one device; with W and L, the kit's delvto factor is applied too."""
    value = mismatch["constant_v_um"] * mismatch["mismatch_factor"] * 1e3
    if width_um is not None:
        value *= geometry_factor(mismatch, width_um, length_um)
    return value


# ngspice

def parse_figures(text, names):
    """Values printed by ngspice as 'name = number'; every name must appear exactly once."""
    figures = {}
    for name in names:
        hits = re.findall(r"^[ \t]*" + re.escape(name) + r"[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.M)
        if len(hits) != 1:
            raise BudgetError(f"ngspice printed {name} {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError:
            raise BudgetError(f"ngspice printed {name} = {hits[0]}") from None
        if not math.isfinite(value):
            raise BudgetError(f"ngspice printed {name} = {hits[0]}")
        figures[name] = value
    return figures


def nfet(name, drain, gate, source, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def gm_over_id_deck(kit=KIT, corner=GM_CORNER, temps=GM_TEMPS):
    # One element alone runs at the array's current density. The servo holds its drain at the
    # branches' bottom-drain level while it sinks exactly 12.5 uA.
    device = "@m.xelement.msky130_fd_pr__nfet_01v8"
    lines = [
        "gm/Id of one array element at 12.5 uA",
        f".lib {kit}/sky130.lib.spice {corner}",
        nfet("element", "drain", "gate", "0", ELEMENT_WIDTH, ELEMENT_LENGTH),
        f"ielement 0 drain {UNIT_CURRENT:g}",
        "eservo gate 0 drain target 1000",
        f"vtarget target 0 {GM_DRAIN:g}",
        ".control",
        "set numdgt=10",
    ]
    for index, temp in enumerate(temps):
        lines += [
            f"option temp={temp:g}",
            "op",
            f"let gm_over_id_{index} = {device}[gm] / {device}[id]",
            f"let current_{index} = {device}[id]",
            f"let drain_{index} = v(drain)",
            f"print gm_over_id_{index} current_{index} drain_{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_gm_over_id(folder, kit=KIT, corner=GM_CORNER, temps=GM_TEMPS):
    text = run_ngspice(gm_over_id_deck(kit, corner, temps), folder, "gm_over_id")
    result = {}
    for index, temp in enumerate(temps):
        names = [f"gm_over_id_{index}", f"current_{index}", f"drain_{index}"]
        figures = parse_figures(text, names)
        if abs(figures[names[1]] - UNIT_CURRENT) > 1e-3 * UNIT_CURRENT:
            raise BudgetError(f"gm/Id run at {temp:g} C carried {figures[names[1]]:.4g} A, not {UNIT_CURRENT:g}")
        if abs(figures[names[2]] - GM_DRAIN) > 0.01:
            raise BudgetError(f"gm/Id run at {temp:g} C held the drain at {figures[names[2]]:.4g} V")
        result[temp] = figures[names[0]]
    return result


def vds_deck(kit=KIT, process="ff", temp=105.0, vdd=1.9):
    lines = [
        "Vds error of the MSB branch and leakage of the off branches",
        f".lib {kit}/sky130.lib.spice {process}",
        f".temp {temp:g}",
        ".option reltol=1e-6 abstol=1e-15",
        f"vvdd vdd 0 {vdd:g}",
        f"iref vdd vbn {UNIT_CURRENT:g}",
        "vvcn vcn 0 1.0",
    ]

    # branches, each string counted up from ground
    for name, branch in BRANCHES.items():
        for string in range(branch.strings):
            nodes = ["0"] + [f"{name}_{string}_{index}" for index in range(1, branch.series)] + [f"x{name}"]
            lines += [nfet(f"{name}_{string}_{index}", nodes[index + 1], "vbn", nodes[index],
                           branch.width, branch.length) for index in range(branch.series)]

    # cascodes, the reference's on vbn, the MSB on and the rest off
    for name, branch in BRANCHES.items():
        width = CASCODE_WIDTH_PER_UNIT * branch_current(branch) / UNIT_CURRENT
        if name == "reference":
            lines.append(nfet("cascode_reference", "vbn", "vcn", "xreference", width, CASCODE_LENGTH))
            continue
        gate = "vcn" if name == "b7" else "0"
        lines += [nfet(f"cascode_{name}", f"d{name}", gate, f"x{name}", width, CASCODE_LENGTH),
                  f"vd{name} d{name} 0 {VDS_DRAIN:g}"]

    # vcn is stepped until the MSB's bottom Vds sits 50 mV above the overdrive of its grounded elements.
    element = "@m.xb7_0_0.msky130_fd_pr__nfet_01v8"
    leaks = " + ".join(f"i(vd{name})" for name in BRANCHES if name not in ("reference", "b7"))
    lines += [
        ".control",
        "set numdgt=10",
        "let vcn_level = 1.0",
        "repeat 8",
        "alter vvcn dc = vcn_level",
        "op",
        f"let vcn_level = vcn_level + v(vbn) - {element}[vth] + {VDS_MARGIN:g} - v(xb7)",
        "end",
        f"let overdrive = v(vbn) - {element}[vth]",
        f"let bias_error = overdrive + {VDS_MARGIN:g} - v(xb7)",
        "let vcn_set = v(vcn)",
        "let vbn_set = v(vbn)",
        "let bottom_vds = v(xb7)",
        "let msb_low = -i(vdb7)",
        f"let leakage = -({leaks})",
        "print overdrive bias_error vcn_set vbn_set bottom_vds msb_low leakage",
        f"alter vdb7 dc = {VDS_DRAIN + VDS_STEP:g}",
        "op",
        "let msb_high = -i(vdb7)",
        "print msb_high",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_vds(folder, kit=KIT, **corner):
    settings = VDS_CORNER | corner
    text = run_ngspice(vds_deck(kit, **settings), folder, "vds_error")
    names = ["overdrive", "bias_error", "vcn_set", "vbn_set", "bottom_vds", "msb_low", "leakage", "msb_high"]
    figures = parse_figures(text, names)
    if abs(figures["bias_error"]) > 1e-3:
        raise BudgetError(f"vcn did not settle: bottom Vds is {figures['bias_error'] * 1e3:.2f} mV off its target")
    if figures["msb_low"] < 4 * UNIT_CURRENT:
        raise BudgetError(f"the MSB branch carries {figures['msb_low'] * 1e6:.3g} uA")
    change = figures["msb_high"] - figures["msb_low"]
    if change <= 0:
        raise BudgetError(f"the MSB current fell by {-change * 1e9:.3g} nA as its drain rose")
    return {
        "corner": settings,
        "overdrive_v": figures["overdrive"],
        "bottom_vds_v": figures["bottom_vds"],
        "vcn_v": figures["vcn_set"],
        "vbn_v": figures["vbn_set"],
        "msb_current_ua": figures["msb_low"] * 1e6,
        "msb_change_na": change * 1e9,
        "msb_output_resistance_ohm": VDS_STEP / change,
        "leakage_na": figures["leakage"] * 1e9,
    }


# Node noise

def parse_noise_cases(text):
    """Every in_rms_na in a noise bench's log or in signoff's summary of it, in nA rms, each with
    the code it was run at (None where no code was printed)."""
    cases = []
    code = None
    for line in text.splitlines():
        for found in re.finditer(r"\b(code|in_rms_na)[ \t]*=[ \t]*([^\s,;]+)", line):
            name, word = found.groups()
            if name == "code":
                code = int(word) if re.fullmatch(r"\d+", word) else None
                continue
            parts = re.fullmatch(r"(" + NUMBER + r")(?:\.\.(" + NUMBER + r")(?:\(.*)?)?", word)
            if not parts:
                raise BudgetError(f"in_rms_na = {word} is not a number")
            value = float(parts.group(2) or parts.group(1))
            if not math.isfinite(value) or value <= 0:
                raise BudgetError(f"in_rms_na = {word} is not a positive noise current")
            cases.append((code, value))
    if not cases:
        raise BudgetError("no in_rms_na figure in the noise output")
    return cases


def worst_case(cases):
    return max(cases, key=lambda case: case[1])


def parse_noise_rms(text):
    """Largest in_rms_na in a noise bench's log or in signoff's summary of it, in nA rms."""
    return worst_case(parse_noise_cases(text))[1]


def worst_corner(values):
    if not values:
        raise BudgetError("no corner gave a noise figure")
    corner = max(values, key=values.get)
    return corner, values[corner]


def signoff_noise(corner):
    command = ["signoff", "sim", "signoff/bugle.toml", "noise", "--corner", corner]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise BudgetError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise BudgetError(f"{' '.join(command)} ran past an hour") from None
    text = result.stdout + result.stderr

    # signoff sim exits 1 when a row that reads this figure is missed; the figure itself still stands
    missed_row_only = result.returncode == 1 and re.search(r"(?m)^noise \S+( iin=\S+)?: .*\bin_rms_na=", text)
    if result.returncode != 0 and not missed_row_only:
        raise BudgetError(f"{' '.join(command)} exited with {result.returncode}:\n{text[-2000:]}")
    return text


def noise_from_signoff(corners=NOISE_CORNERS, run=signoff_noise):
    """The worst noise over corners and cases: corner, nA rms, and the code it was run at."""
    worst = {corner: worst_case(parse_noise_cases(run(corner))) for corner in corners}
    corner, value = worst_corner({corner: value for corner, (code, value) in worst.items()})
    return corner, value, worst[corner][0]


# Budget

def entries(mismatch_na, vds_na, noise_rms_na):
    rows = [
        {"entry": "mismatch", "value_na": mismatch_na},
        {"entry": "vds", "value_na": vds_na},
        {"entry": "comparator", "value_na": SHARES_NA["comparator"], "rule": COMPARATOR_RULE},
        {"entry": "noise", "value_na": None if noise_rms_na is None else 3.0 * noise_rms_na},
    ]
    for row in rows:
        row["share_na"] = SHARES_NA[row["entry"]]
        row["ok"] = None if row["value_na"] is None else row["value_na"] <= row["share_na"]
    return rows


def total(rows):
    if any(row["value_na"] is None for row in rows):
        return None
    return sum(row["value_na"] for row in rows)


def table(rows):
    lines = [f"{'entry':<12}{'value nA':>10}{'share nA':>10}  ok"]
    for row in rows:
        value = "missing" if row["value_na"] is None else f"{row['value_na']:.1f}"
        ok = "rule" if "rule" in row else "-" if row["ok"] is None else "yes" if row["ok"] else "no"
        lines.append(f"{row['entry']:<12}{value:>10}{row['share_na']:>10.1f}  {ok}")
    summed = total(rows)
    value = "missing" if summed is None else f"{summed:.1f}"
    ok = "-" if summed is None else "yes" if summed <= LIMIT_NA else "no"
    lines.append(f"{'total':<12}{value:>10}{LIMIT_NA:>10.1f}  {ok}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Error budget at the MSB carry. Exits 2 when an input is missing or a simulation fails, "
                    "1 when an entry or the total is over its share, else 0.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--noise-log", type=Path, help="saved output of the noise bench")
    source.add_argument("--noise-from-signoff", action="store_true",
                        help="run the noise bench through signoff at " + ", ".join(NOISE_CORNERS))
    parser.add_argument("--kit", type=Path, default=KIT, help="the kit's combined model folder")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the dac netlist the array table must match")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.unlink(missing_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="runs_", dir=args.output.parent))
    missing = []
    try:
        check_netlist(args.netlist)
        mismatch = kit_mismatch(args.kit)
        noise_rms, noise_source, noise_code = None, None, None
        if args.noise_log:
            noise_code, noise_rms = worst_case(parse_noise_cases(_read(args.noise_log)))
            noise_source = str(args.noise_log)

        coefficient = vt_coefficient_mv_um(mismatch, ELEMENT_WIDTH, ELEMENT_LENGTH)
        gm_over_id = simulate_gm_over_id(folder, args.kit)
        cold = gm_over_id[GM_TEMPS[0]]
        area = ELEMENT_WIDTH * ELEMENT_LENGTH
        mismatch_na = mismatch_3sigma_na(cold, coefficient, area)
        vds = simulate_vds(folder, args.kit)

        if args.noise_from_signoff:
            noise_source, noise_rms, noise_code = noise_from_signoff()
        elif not args.noise_log:
            missing.append("node noise (give --noise-log FILE or --noise-from-signoff)")
    except (BudgetError, TableError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        if any(folder.glob("*.log")):
            print(f"simulation decks and logs kept in {folder}", file=sys.stderr)
        else:
            shutil.rmtree(folder)
        return 2
    shutil.rmtree(folder)

    rows = entries(mismatch_na, vds["msb_change_na"] + abs(vds["leakage_na"]), noise_rms)
    summed = total(rows)
    least = least_area_um2(cold, coefficient)
    report = {
        "complete": not missing,
        "missing": missing,
        "limit_na": LIMIT_NA,
        "total_na": summed,
        "ok": summed is not None and summed <= LIMIT_NA and all(row["ok"] is not False for row in rows),
        "entries": rows,
        "mismatch": {
            "kit_constant_mv_um": vt_coefficient_mv_um(mismatch),
            "geometry_factor": geometry_factor(mismatch, ELEMENT_WIDTH, ELEMENT_LENGTH),
            "coefficient_mv_um": coefficient,
            "element_w_um": ELEMENT_WIDTH,
            "element_l_um": ELEMENT_LENGTH,
            "element_area_um2": area,
            "branches": {name: branch._asdict() | {"current_ua": branch_current(branch) * 1e6}
                         for name, branch in BRANCHES.items()},
            "sigma_vt_mv": sigma_vt(coefficient, area) * 1e3,
            "branch_sum_ua": branch_sum() * 1e6,
            "gm_corner": GM_CORNER,
            "gm_over_id_per_v": {f"{temp:g}C": value for temp, value in gm_over_id.items()},
            "three_sigma_na": {f"{temp:g}C": mismatch_3sigma_na(value, coefficient, area)
                               for temp, value in gm_over_id.items()},
            "least_element_area_um2": least,
            "margin_na": SHARES_NA["mismatch"] - mismatch_na,
            "area_ratio": area / least,
        },
        "vds": vds | {"output_resistance_rule_ohm": OUTPUT_RESISTANCE_RULE,
                      "output_resistance_ok": vds["msb_output_resistance_ohm"] >= OUTPUT_RESISTANCE_RULE},
        "noise": {"rms_na": noise_rms, "source": noise_source, "code": noise_code,
                  "estimate": "from .noise of the summing node"},
    }
    args.output.write_text(json.dumps(report, indent=2) + "\n")

    details = report["mismatch"]
    print(table(rows))
    print()
    print(f"nfet_01v8 Avt {details['kit_constant_mv_um']:.3f} mV um in the kit, "
          f"{coefficient:.3f} mV um at W {ELEMENT_WIDTH:g} um L {ELEMENT_LENGTH:g} um")
    print(f"gm/Id at {GM_CORNER}: " + ", ".join(f"{value:.2f} /V at {temp:g} C" for temp, value in gm_over_id.items()))
    print(f"branch sum {details['branch_sum_ua']:.2f} uA, mismatch {mismatch_na:.1f} nA at 3 sigma and {GM_TEMPS[0]:g} C")
    print(f"least element area {least:.1f} um2 against {area:.0f} um2, margin {details['margin_na']:.1f} nA")
    print(f"MSB output resistance {vds['msb_output_resistance_ohm'] / 1e6:.2f} Mohm (rule {OUTPUT_RESISTANCE_RULE / 1e6:g}), "
          f"off-branch leakage {vds['leakage_na']:.3f} nA, at ff {VDS_CORNER['vdd']:g} V {VDS_CORNER['temp']:g} C")
    print(f"comparator: {COMPARATOR_RULE}")
    if noise_rms is not None:
        where = " at code " + str(noise_code) if noise_code is not None else ""
        print(f"node noise {noise_rms:.2f} nA rms, the worst case ({noise_source}{where}), estimate from .noise")
    print(f"written {args.output}")

    if missing:
        print("missing: " + "; ".join(missing), file=sys.stderr)
        return 2
    return 0 if report["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
