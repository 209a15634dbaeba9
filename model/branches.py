"""Branches of the dac array: strings, series depth and element size, checked against its netlist."""

import math
import re
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "dac.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

UNIT_CURRENT = 12.5e-6
ELEMENT_WIDTH = 15.0
ELEMENT_LENGTH = 11.0

# A string of elements in series carries 12.5 uA divided by its length. Bits 2, 1, 0 and the dummy
# have wider elements because the kit's model gives a long stack less current than its weight.
Branch = namedtuple("Branch", "strings series width length", defaults=(ELEMENT_LENGTH,))
BRANCHES = {
    "reference": Branch(2, 2, ELEMENT_WIDTH),
    "b7": Branch(16, 2, ELEMENT_WIDTH),
    "b6": Branch(8, 2, ELEMENT_WIDTH),
    "b5": Branch(4, 2, ELEMENT_WIDTH),
    "b4": Branch(2, 2, ELEMENT_WIDTH),
    "b3": Branch(1, 2, ELEMENT_WIDTH),
    "b2": Branch(1, 4, 15.56),
    "b1": Branch(1, 8, 15.90),
    "b0": Branch(1, 16, 16.07),
    "dummy": Branch(1, 16, 16.07),
}

# Bits in the order the SAR tries them, then the dummy, which is off in operation
BITS = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0")


class TableError(Exception):
    pass


def branch_current(branch, unit_current=UNIT_CURRENT):
    return unit_current * branch.strings / branch.series


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error


def netlist_branches(path=NETLIST):
    """Branches of the dac subcircuit, each named by the gate of its cascode."""
    text = re.sub(r"\n\+", " ", _read(path))
    devices = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] != "sky130_fd_pr__nfet_01v8":
            continue
        sizes = dict(re.findall(r"(?<!\S)([WL])=(" + NUMBER + r")(?!\S)", line))
        if set(sizes) != {"W", "L"}:
            raise TableError(f"{path}: no plain W and L on {words[0]}")
        devices.append(dict(zip(("name", "drain", "gate", "source"), words[:4]),
                            width=float(sizes["W"]), length=float(sizes["L"])))

    # elements on vbn that share a node above vss belong to one branch
    elements = [device for device in devices if device["gate"] == "vbn"]
    if not elements:
        raise TableError(f"{path}: no array elements on vbn")
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for element in elements:
        nodes = [node for node in (element["drain"], element["source"]) if node != "vss"]
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])

    branches = {}
    for cascode in devices:
        # cascodes only: the gate-switch drivers also sit on nodes of vbn devices
        if not re.fullmatch(r"g\d|vcn|gd", cascode["gate"]) or cascode["source"] not in parent:
            continue
        bit = re.fullmatch(r"g(\d)", cascode["gate"])
        name = f"b{bit.group(1)}" if bit else {"vcn": "reference", "gd": "dummy"}.get(cascode["gate"])
        if name is None or name in branches:
            raise TableError(f"{path}: cannot name the branch under {cascode['name']}")
        top = root(cascode["source"])
        members = [element for element in elements
                   if root(element["drain"] if element["drain"] != "vss" else element["source"]) == top]

        # walk each string up from vss to the cascode
        lengths = []
        for bottom in (member for member in members if member["source"] == "vss"):
            node, count = bottom["drain"], 1
            while node != cascode["source"] and count <= len(members):
                above = [member for member in members if member["source"] == node]
                if len(above) != 1:
                    break
                node, count = above[0]["drain"], count + 1
            lengths.append(count if node == cascode["source"] else 0)
        sizes = {(member["width"], member["length"]) for member in members}
        if not lengths or 0 in lengths or len(set(lengths)) != 1 or sum(lengths) != len(members) or len(sizes) != 1:
            raise TableError(f"{path}: branch {name} is not equal strings of equal elements")
        branches[name] = Branch(len(lengths), lengths[0], *sizes.pop())
    return branches


def check_netlist(path=NETLIST, branches=BRANCHES):
    found = netlist_branches(path)
    for name in sorted(set(found) | set(branches)):
        if name not in found or name not in branches:
            raise TableError(f"{path}: branch {name} is in only one of the netlist and the budget")
        drawn, expected = found[name], branches[name]
        if drawn[:2] != expected[:2] or not all(math.isclose(a, b, abs_tol=1e-6)
                                                  for a, b in zip(drawn[2:], expected[2:])):
            raise TableError(f"{path}: branch {name} is {drawn.strings} x {drawn.series} of "
                              f"W {drawn.width:g} L {drawn.length:g}, the budget has {expected.strings} x "
                              f"{expected.series} of W {expected.width:g} L {expected.length:g}")
