import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import branches  # noqa: E402

NETLIST_TEXT = """.subckt dac vdd vss vbn vcn sum b7 b0 bd
XMCR vbn vcn r vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
XMRT[1] r vbn rm[1] vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMRT[0] r vbn rm[0] vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMRL[1] rm[1] vbn vss vss sky130_fd_pr__nfet_01v8 L=11
+ W=15 nf=1
XMRL[0] rm[0] vbn vss vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMC7 sum g7 t7 vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1
XMB7T[1] t7 vbn m7[1] vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMB7T[0] t7 vbn m7[0] vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMB7L[1] m7[1] vbn vss vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMB7L[0] m7[0] vbn vss vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMC0 sum g0 t0 vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMB0[3] t0 vbn s0[2] vss sky130_fd_pr__nfet_01v8 L=11 W=15.56 nf=1
XMB0[2] s0[2] vbn s0[1] vss sky130_fd_pr__nfet_01v8 L=11 W=15.56 nf=1
XMB0[1] s0[1] vbn s0[0] vss sky130_fd_pr__nfet_01v8 L=11 W=15.56 nf=1
XMB0[0] s0[0] vbn vss vss sky130_fd_pr__nfet_01v8 L=11 W=15.56 nf=1
XMCD sum gd td vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMBD[1] td vbn sd[0] vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMBD[0] sd[0] vbn vss vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
XMDM[0] vss vss vss vss sky130_fd_pr__nfet_01v8 L=11 W=15 nf=1
.ends
"""

SMALL_ARRAY = {"reference": branches.Branch(2, 2, 15.0), "b7": branches.Branch(2, 2, 15.0),
               "b0": branches.Branch(1, 4, 15.56), "dummy": branches.Branch(1, 2, 15.0)}


def test_netlist_branches_known_answer(tmp_path):
    path = tmp_path / "dac.spice"
    path.write_text(NETLIST_TEXT)
    assert branches.netlist_branches(path) == SMALL_ARRAY
    branches.check_netlist(path, SMALL_ARRAY)


@pytest.mark.parametrize("branch, changed", [
    ("b0", branches.Branch(1, 4, 15.0)),
    ("b7", branches.Branch(1, 4, 15.0)),
    ("dummy", branches.Branch(2, 1, 15.0)),
    ("b0", branches.Branch(1, 4, 15.56, 10.0)),
])
def test_netlist_against_another_table_fails(tmp_path, branch, changed):
    path = tmp_path / "dac.spice"
    path.write_text(NETLIST_TEXT)
    with pytest.raises(branches.TableError):
        branches.check_netlist(path, SMALL_ARRAY | {branch: changed})


@pytest.mark.parametrize("old, new", [
    ("XMRT[0] r vbn rm[0]", "XMRT[0] r vbn rm[1]"),
    ("XMB0[2] s0[2] vbn s0[1] vss sky130_fd_pr__nfet_01v8 L=11 W=15.56",
     "XMB0[2] s0[2] vbn s0[1] vss sky130_fd_pr__nfet_01v8 L=11 W=15"),
    ("L=11 W=15.56 nf=1\nXMB0[0]", "L=11 nf=1\nXMB0[0]"),
    ("XMCD sum gd td", "XMCD sum gx td"),
    ("XMC0 sum g0 t0", "XMC0 sum g7 t0"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    assert old in NETLIST_TEXT
    path = tmp_path / "dac.spice"
    path.write_text(NETLIST_TEXT.replace(old, new, 1))
    with pytest.raises(branches.TableError):
        branches.check_netlist(path, SMALL_ARRAY)


def test_branch_in_only_one_place_fails(tmp_path):
    path = tmp_path / "dac.spice"
    path.write_text(NETLIST_TEXT)
    table = dict(SMALL_ARRAY)
    del table["dummy"]
    with pytest.raises(branches.TableError):
        branches.check_netlist(path, table)
    with pytest.raises(branches.TableError):
        branches.check_netlist(path, SMALL_ARRAY | {"b6": branches.Branch(8, 2, 15.0)})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(branches.TableError):
        branches.netlist_branches(tmp_path / "dac.spice")


def test_built_netlist_matches_the_table():
    branches.check_netlist()
