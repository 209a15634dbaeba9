import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import error_budget as budget  # noqa: E402


# Mismatch

def test_doubling_element_area_shrinks_mismatch_by_root_two():
    small = budget.mismatch_3sigma_na(7.0, 3.36, 165.0)
    large = budget.mismatch_3sigma_na(7.0, 3.36, 330.0)
    assert large < small
    assert small / large == pytest.approx(math.sqrt(2.0), rel=1e-12)


def test_branch_sum_known_answer():
    # I^2/N in units of 12.5 uA: 8^2/32 + 7/4 + (1/2)^2/2 + (1/4)^2/4 + (1/8)^2/8 + 2 (1/16)^2/16 = 3.893
    assert budget.branch_sum() * 1e6 == pytest.approx(24.66, abs=0.1)
    assert budget.branch_sum(25e-6) * 1e6 == pytest.approx(49.33, abs=0.1)


def test_branch_sum_from_a_small_table():
    # a 2 x 2 unit and a stack of 4: 1^2/4 + (1/4)^2/4, the reference left out
    branches = {"reference": budget.Branch(2, 2, 15.0), "b7": budget.Branch(2, 2, 15.0),
                "b0": budget.Branch(1, 4, 15.0)}
    assert budget.branch_sum(12.5e-6, branches) * 1e6 == pytest.approx(6.442, abs=0.005)
    branches["reference"] = budget.Branch(16, 2, 15.0)
    assert budget.branch_sum(12.5e-6, branches) * 1e6 == pytest.approx(6.442, abs=0.005)


def test_branch_currents_are_binary():
    currents = {name: budget.branch_current(branch) * 1e6 for name, branch in budget.BRANCHES.items()}
    assert currents["reference"] == pytest.approx(12.5)
    bits = range(7, -1, -1)
    assert [currents[f"b{bit}"] for bit in bits] == pytest.approx([12.5 * 2**(bit - 4) for bit in bits])
    assert currents["dummy"] == pytest.approx(currents["b0"])


def test_three_sigma_known_answer():
    # 3 x 24.66 uA x 7 /V x 3.36 mV um / sqrt(165 um2) = 135.5 nA
    assert budget.mismatch_3sigma_na(7.0, 3.36, 165.0) == pytest.approx(135.5, abs=0.5)
    assert budget.mismatch_3sigma_na(6.0, 3.36, 165.0) == pytest.approx(116.1, abs=0.5)


def test_least_area_lands_on_the_share():
    area = budget.least_area_um2(7.0, 3.36)
    assert area == pytest.approx(40.6, abs=0.2)
    assert budget.mismatch_3sigma_na(7.0, 3.36, area) == pytest.approx(273.0, rel=1e-9)


def test_vds_deck_follows_the_table():
    deck = budget.vds_deck()
    elements = [line.split() for line in deck.splitlines() if " vbn " in line and line.startswith("x")
                and not line.startswith("xcascode")]
    msb = [words for words in elements if words[0].startswith("xb7_")]
    assert len(msb) == 32
    assert sum(words[3] == "0" for words in msb) == 16
    assert len([words for words in elements if words[0].startswith("xreference_")]) == 4
    assert [words[6] for words in elements if words[0].startswith("xb0_")] == ["w=16.07"] * 16
    assert len(elements) == sum(branch.strings * branch.series for branch in budget.BRANCHES.values())
    cascodes = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("xcascode_")}
    assert cascodes["xcascode_b7"][2] == "vcn" and cascodes["xcascode_b7"][6] == "w=64"
    assert cascodes["xcascode_dummy"][2] == "0" and cascodes["xcascode_dummy"][6] == "w=0.5"
    assert "i(vddummy)" in deck and "i(vdb7)" not in deck.split("let leakage")[1].splitlines()[0]


# Kit files

def write_kit(folder, scale=".option scale=1.0u", constant="2.000e-03", factor="2"):
    (folder / "continuous").mkdir()
    (folder / "continuous" / "models_global.spice").write_text(
        f"{scale}\n.param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {constant} ;  Nmos VT\n")
    (folder / "continuous" / "models_fet.spice").write_text(
        ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n"
        "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor"
        "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}\n"
        "M1 d g s b nshort_model l = {l} w = {w}\n"
        "+ delvto = {swx_vth*(0.5*8/l+0.5)}\n"
        ".model nshort_model.1 nmos\n")
    (folder / "sky130.lib.spice").write_text(
        f".lib tt\n.param mismatch_factor=1\n.endl tt\n.lib tt_mm\n.param mismatch_factor={factor}\n.endl tt_mm\n")
    return folder


def test_coefficient_from_kit_text(tmp_path):
    mismatch = budget.kit_mismatch(write_kit(tmp_path))
    assert budget.vt_coefficient_mv_um(mismatch) == pytest.approx(4.0)
    assert budget.vt_coefficient_mv_um(mismatch, 15.0, 8.0) == pytest.approx(4.0)
    assert budget.vt_coefficient_mv_um(mismatch, 15.0, 4.0) == pytest.approx(6.0)


@pytest.mark.parametrize("change", [{"scale": ""}, {"constant": "x"}, {"factor": "none"}])
def test_garbled_kit_fails(tmp_path, change):
    with pytest.raises(budget.BudgetError):
        budget.kit_mismatch(write_kit(tmp_path, **change))


def test_missing_kit_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.kit_mismatch(tmp_path)


def test_installed_kit_coefficient():
    mismatch = budget.kit_mismatch()
    assert budget.vt_coefficient_mv_um(mismatch) == pytest.approx(3.356, abs=0.005)
    assert budget.vt_coefficient_mv_um(mismatch, 15.0, 11.0) == pytest.approx(3.284, abs=0.005)


# ngspice output

def test_figures_parse():
    text = "Doing analysis\nalpha = 1.5e-3\n  beta = -2\n"
    assert budget.parse_figures(text, ["alpha", "beta"]) == {"alpha": 1.5e-3, "beta": -2.0}


@pytest.mark.parametrize("text", ["alpha = 1\n", "alpha = 1\nbeta = 1\nbeta = 2\n", "alpha = 1\nbeta = nan\n",
                                  "alpha = 1\nbeta = 1.2.3\n"])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(budget.BudgetError):
        budget.parse_figures(text, ["alpha", "beta"])


# Node noise

@pytest.mark.parametrize("text, value", [
    ("noise of sum\nin_rms_na = 12.5\n", 12.5),
    ("in_rms_na = 1.25e+01\n", 12.5),
    ("noise tt: in_rms_na=13.2, out=4\n", 13.2),
    ("noise tt: in_rms_na=4..6(sigma 1)\n", 6.0),
])
def test_noise_figure_parse(text, value):
    assert budget.parse_noise_rms(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "noise of sum\nout_rms = 4\n", "in_rms_na = abc\n", "in_rms_na=none\n",
                                  "in_rms_na = \n", "in_rms_na = -3\n", "in_rms_na = nan\n", "in_rms_na = 0\n"])
def test_noise_missing_or_garbled_fails(text):
    with pytest.raises(budget.BudgetError):
        budget.parse_noise_rms(text)


def test_noise_entry_is_three_sigma():
    rows = budget.entries(200.0, 10.0, 5.0)
    assert [row["entry"] for row in rows] == ["mismatch", "vds", "comparator", "noise"]
    assert rows[3]["value_na"] == pytest.approx(15.0)


@pytest.mark.parametrize("values", [
    {"tt": 4.0, "ss_cold": 9.0, "ff_hot": 6.0},
    {"ff_hot": 6.0, "ss_cold": 9.0, "tt": 4.0},
])
def test_worst_corner_either_order(values):
    assert budget.worst_corner(values) == ("ss_cold", 9.0)


@pytest.mark.parametrize("figures, worst", [
    ({"tt": "in_rms_na = 11", "ss_cold": "in_rms_na = 7", "ff_hot": "in_rms_na = 3"}, "tt"),
    ({"tt": "in_rms_na = 3", "ss_cold": "in_rms_na = 7", "ff_hot": "in_rms_na = 11"}, "ff_hot"),
])
def test_signoff_noise_takes_worst(figures, worst):
    assert budget.noise_from_signoff(run=figures.get) == (worst, 11.0, None)


SUMMARY = ("noise ff_hot iin=100.391u: code=128, band_khz=394.63, in_rms_na=8.1796, reference_unit_na=6.7616\n"
           "noise ff_hot iin=194.922u: code=249, band_khz=394.63, in_rms_na=14.957, reference_unit_na=13.071\n"
           "row node_noise, missed: 14.9575 nA (at most 13) at ff_hot iin=194.922u; 2 values from 8.1796 to 14.957\n")


def test_noise_cases_from_signoff_summary():
    assert budget.parse_noise_cases(SUMMARY) == [(128, pytest.approx(8.1796)), (249, pytest.approx(14.957))]
    assert budget.parse_noise_rms(SUMMARY) == pytest.approx(14.957)


def test_noise_cases_from_a_log():
    log = "code = 249\nband_khz = 295.33\nin_rms_na = 13.57\nreference_unit_na = 12.18\n"
    assert budget.parse_noise_cases(log) == [(249, pytest.approx(13.57))]


def test_signoff_noise_names_the_worst_code():
    figures = {"tt": SUMMARY.replace("ff_hot", "tt").replace("14.957", "13.569"), "ss_cold": "in_rms_na = 7",
               "ff_hot": SUMMARY}
    assert budget.noise_from_signoff(run=figures.get) == ("ff_hot", pytest.approx(14.957), 249)


def test_noise_case_with_a_bad_figure_fails():
    with pytest.raises(budget.BudgetError):
        budget.parse_noise_cases(SUMMARY.replace("8.1796", "none"))


def test_signoff_noise_fails_on_one_bad_corner():
    figures = {"tt": "in_rms_na = 5", "ss_cold": "in_rms_na=none", "ff_hot": "in_rms_na = 6"}
    with pytest.raises(budget.BudgetError):
        budget.noise_from_signoff(run=figures.get)


def test_worst_corner_needs_a_figure():
    with pytest.raises(budget.BudgetError):
        budget.worst_corner({})


# Totals

def test_total_and_verdicts():
    rows = budget.entries(250.0, 45.0, 20.0)
    assert budget.total(rows) == pytest.approx(250.0 + 45.0 + 39.0 + 60.0)
    assert [row["ok"] for row in rows] == [True, False, True, False]
    lines = budget.table(rows).splitlines()
    assert lines[-1].split()[-1] == "no"


def test_missing_noise_leaves_no_total():
    rows = budget.entries(250.0, 10.0, None)
    assert budget.total(rows) is None
    assert "missing" in budget.table(rows)


def test_missing_noise_log_fails_before_simulating(tmp_path):
    output = tmp_path / "budget.json"
    assert budget.main(["--noise-log", str(tmp_path / "absent.log"), "--output", str(output)]) == 2
    assert not output.exists()
    assert not list(tmp_path.glob("runs_*"))


@pytest.mark.ngspice
def test_gm_over_id_simulation(tmp_path):
    values = budget.simulate_gm_over_id(tmp_path)
    cold, room = values[-20.0], values[27.0]
    assert 4.0 < room < cold < 12.0
