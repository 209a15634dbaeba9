"""Source rise of each string in the dac's vss return, from a resistor network of the drawn array."""

import re
import sys

import klayout.db as db
import numpy

# Sheet resistance (Ohm/sq) and resistance per cut (Ohm), typical, from the kit's Magic tech file
METAL1 = 0.125
METAL4 = 0.047
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41}

# gm/Id of an element at 12.5 uA and -20 C, from the error budget
GM_ID = 7.9

UNIT = 6.25e-6
STRING_CURRENT = {"7": UNIT, "6": UNIT, "5": UNIT, "4": UNIT, "R": UNIT,
                  "3": UNIT, "2": UNIT / 2, "1": UNIT / 4, "0": UNIT / 8, "d": UNIT / 8}
PATTERNS = {
    "msb": {"7", "R"},
    "rest": {"6", "5", "4", "3", "2", "1", "0", "d", "R"},
    "full": {"7", "6", "5", "4", "3", "2", "1", "0", "R"},
}


def tcl_number(script, name):
    return float(re.search(rf"^set {name} (\S+)", script, re.M).group(1))


def tcl_block(script, name):
    return re.search(rf"^set {name} \{{(.*?)^\}}", script, re.M | re.S).group(1)


def strings(script):
    """Each string's bit, the column of its source strap and the row of the strip it lands on."""
    found = []
    grid = [line.strip().strip("{}").split() for line in tcl_block(script, "grid").strip().splitlines()]
    for index, line in enumerate(grid):
        row = len(grid) - 1 - index
        for slot, bit in enumerate(line):
            found.append((bit, 2 * slot + 1, row))
    members = {}
    for row, line in re.findall(r"^\s*(-?\d+) \{([^}]*)\}", tcl_block(script, "stack_rows"), re.M):
        for col, bit in enumerate(line.split()):
            if bit != "-":
                members.setdefault(bit, {}).setdefault(int(row), []).append(col)
    for bit, rows in members.items():
        lower = list(rows)[-1]
        found.append((bit, rows[lower][-1], lower))
    return found


def shapes(layout, layer, datatype):
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype)))
    return region.merged()


class Network:
    def __init__(self):
        self.index = {}
        self.branches = []

    def node(self, key):
        return self.index.setdefault(key, len(self.index))

    def resistor(self, a, b, ohms):
        self.branches.append((self.node(a), self.node(b), ohms))

    def solve(self, grounded, injected):
        size = len(self.index)
        conductance = numpy.zeros((size, size))
        for a, b, ohms in self.branches:
            g = 1.0 / ohms
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        current = numpy.zeros(size)
        for key, amps in injected:
            current[self.index[key]] += amps
        free = [n for n in range(size) if n not in {self.index[key] for key in grounded}]
        volts = numpy.zeros(size)
        volts[free] = numpy.linalg.solve(conductance[numpy.ix_(free, free)], current[free])
        return volts


def main(script_path, gds_path):
    script = open(script_path).read()
    pitch_x = tcl_number(script, "pitch_x")
    pitch_y = tcl_number(script, "pitch_y")
    first_row = int(tcl_number(script, "first_row"))
    last_row = int(tcl_number(script, "last_row"))
    first_col = int(tcl_number(script, "first_col"))
    last_col = int(tcl_number(script, "last_col"))
    left = first_col * pitch_x - 7.4
    right = last_col * pitch_x + 7.4
    strip_rows = list(range(first_row, last_row + 2))
    strip_y = {row: row * pitch_y - pitch_y / 2.0 for row in strip_rows}

    # Vias and pins come from the GDS, since the script puts the vias wherever metal 3 leaves room
    layout = db.Layout()
    layout.read(gds_path)
    to_um = layout.dbu
    cuts = {name: shapes(layout, 68 + number, 44) for number, name in enumerate(("via1", "via2", "via3"))}
    metal4 = shapes(layout, 71, 20)

    # Vias on each strip, grouped into stacks by gaps of more than 1 um
    stacks = {row: [] for row in strip_rows}
    for row in strip_rows:
        y = strip_y[row]
        band = db.Region(db.Box(int((left - 1) / to_um), int((y - 0.4) / to_um), int((right + 1) / to_um), int((y + 0.4) / to_um)))
        found = {name: sorted(polygon.bbox().center().x * to_um for polygon in (region & band).each())
                 for name, region in cuts.items()}
        groups = []
        for x in found["via1"]:
            if groups and x - groups[-1][-1] < 1.0:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            count = {name: sum(1 for x in found[name] if group[0] - 0.5 <= x <= group[-1] + 0.5) for name in cuts}
            if count["via3"]:
                ohms = sum(CUT[name] / count[name] for name in CUT)
                stacks[row].append(((group[0] + group[-1]) / 2.0, ohms))

    # Metal-4 line width over each strip, and the edge verticals
    def metal4_height(x, y):
        probe = db.Region(db.Box(int(x / to_um), int((y - 5) / to_um), int(x / to_um) + 1, int((y + 5) / to_um)))
        pieces = [polygon.bbox() for polygon in (metal4 & probe).each() if polygon.bbox().contains(db.Point(int(x / to_um), int(y / to_um)))]
        return pieces[0].height() * to_um if pieces else 0.0

    middle = (left + right) / 2.0
    line_width = {row: metal4_height(middle, strip_y[row]) for row in strip_rows}
    edge_width = 0.0
    for x in numpy.arange(left, left + 10, 0.1):
        if metal4_height(x, (strip_y[0] + strip_y[1]) / 2.0) == 0.0:
            edge_width = x - left
            break

    # vss pins
    pins = []
    for layer in (68, 71):
        for shape in layout.top_cell().shapes(layout.layer(layer, 5)).each():
            if shape.is_text() and shape.text.string == "vss":
                pins.append((layer, shape.text.x * to_um, shape.text.y * to_um))

    # Network: a metal-1 strip and, where drawn, a metal-4 line over each strip
    network = Network()
    bits = strings(script)
    straps = {row: [] for row in strip_rows}
    for bit, col, row in bits:
        straps[row].append(col * pitch_x + 5.645)
    edges = [left + 0.4, right - 0.4]
    metal4_edges = [left + edge_width / 2.0, right - edge_width / 2.0] if edge_width else []

    # A pin on metal 1 sits on its strip, one on metal 4 on the edge vertical beside it
    grounded = []
    for layer, x, y in pins:
        row = min(strip_rows, key=lambda row: abs(strip_y[row] - y))
        if layer == 68:
            grounded.append(("m1", row, x))
        else:
            grounded.append(("m4", row, min(metal4_edges, key=lambda edge: abs(edge - x))))

    for row in strip_rows:
        xs = set(edges) | set(straps[row]) | {x for x, _ in stacks[row]} | set(metal4_edges)
        xs = sorted(xs | {x for _, pin_row, x in grounded if pin_row == row})
        for a, b in zip(xs, xs[1:]):
            network.resistor(("m1", row, a), ("m1", row, b), METAL1 * (b - a) / 0.6)
            if line_width[row]:
                network.resistor(("m4", row, a), ("m4", row, b), METAL4 * (b - a) / line_width[row])
        for x, ohms in stacks[row]:
            network.resistor(("m1", row, x), ("m4", row, x), ohms)
    for below, above in zip(strip_rows, strip_rows[1:]):
        span = strip_y[above] - strip_y[below]
        for x in edges:
            network.resistor(("m1", below, x), ("m1", above, x), METAL1 * span / 0.8)
        for x in metal4_edges:
            network.resistor(("m4", below, x), ("m4", above, x), METAL4 * span / edge_width)

    # Each string's source strap: 4.5 um of 0.23 um metal 1 from the element down to the strip
    strap_ohms = METAL1 * 4.5 / 0.23
    results = {}
    for name, on in PATTERNS.items():
        injected = [(("m1", row, col * pitch_x + 5.645), STRING_CURRENT[bit]) for bit, col, row in bits if bit in on]
        volts = network.solve(grounded, injected)
        rise = [(bit, volts[network.index[("m1", row, col * pitch_x + 5.645)]] + STRING_CURRENT[bit] * strap_ohms)
                for bit, col, row in bits if bit in on]
        # The reference sets vbn, so a string moves by gm/Id times its rise against the reference's
        reference = numpy.mean([v for bit, v in rise if bit == "R"])
        change = sum(STRING_CURRENT[bit] * GM_ID * (reference - v) for bit, v in rise if bit != "R")
        spread = max(abs(v - reference) for bit, v in rise)
        results[name] = (reference, change, spread)

    stack_count = sum(len(found) for found in stacks.values())
    print(f"network: {len(network.index)} nodes, {stack_count} via stacks, vss pins {[(x, y) for _, x, y in pins]}, gm/Id {GM_ID} /V (-20 C)")
    print(f"network: metal-4 lines {sorted(set(round(w, 2) for w in line_width.values()))} um, edge verticals {edge_width:.1f} um")
    print(f"reference_rise_mv = {1e3 * results['full'][0]:.3f}")
    print(f"source_spread_mv = {1e3 * results['full'][2]:.3f}")
    print(f"carry_shift_na = {1e9 * (results['msb'][1] - results['rest'][1]):.1f}")
    print(f"full_scale_shift_na = {1e9 * results['full'][1]:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: network.py layout/dac.tcl build/layout/dac.gds")
    main(sys.argv[1], sys.argv[2])
