import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas  # noqa: E402

GDS = "build/gds/cp_bias.gds"
PITCH = 3.0
TRACK = 0.6
JOIN = 0.7

canvas = Canvas("cp_bias")
top = canvas.top
box, hline, vline, label = canvas.box, canvas.hline, canvas.vline, canvas.label
via, via1, strip_via = canvas.via, canvas.via1, canvas.strip_via
mos, gate_head, tap, tap_to_rail = canvas.mos, canvas.gate_head, canvas.tap, canvas.tap_to_rail
rail_vias, tie_dummy = canvas.rail_vias, canvas.tie_dummy


def quadrant(quarter):
    # odd columns: the centre column is shared by both halves, then the rows are mirrored
    half = [row + row[-2::-1] for row in quarter]
    return [list(row) for row in half + half[::-1]]


def track_via1(x, y, gate):
    # m2 pad no taller than a track, so that vias on neighbouring tracks keep their space
    via("via1", x, y, below=(0.145, 0.145) if gate else (0.105, 0.145), above=(0.145, 0.15))


def track_via2(x, y):
    via("via2", x, y, below=(0.145, 0.15), above=(0.15, 0.145))


# nmos array: reference diode, legs a and b of the master feeds, set c of the cascode bias
def array(pattern, rows_y, tracks, risers, straps):
    columns = len(pattern[0])
    rail_y, gate_y = 0.9, -1.0

    for r, row in enumerate(pattern):
        y0 = rows_y[r]
        for c, name in enumerate(row):
            unit = mos("nmosHV", 4.0, 2.0, 1, c * PITCH, y0)
            source, drain = unit.strips
            if name == "d":
                tie_dummy(unit)
                for strip in unit.strips:
                    rail_vias(strip.center().x, y0 + rail_y, True)
                continue
            rail_vias(source.center().x, y0 + rail_y, True)
            height = y0 + tracks[r][name.upper()]
            if height + 0.145 > drain.top:
                box("m1", drain.left, drain.top - 0.1, drain.right, height + 0.145)
            strip_via(drain, height)
            x, y = gate_head(unit.gates[0], "below")
            box("m1", x - 0.15, y0 + gate_y - 0.145, x + 0.15, y)
            box("via1", x - 0.095, y0 + gate_y - 0.095, x + 0.095, y0 + gate_y + 0.095)

    # end dummies the height of all rows
    for x in (-PITCH, columns * PITCH):
        dummy = mos("nmosHV", rows_y[-1] + 4.0 - rows_y[0], 2.0, 1, x, rows_y[0])
        tie_dummy(dummy)
        for y0 in rows_y:
            for strip in dummy.strips:
                rail_vias(strip.center().x, y0 + rail_y, True)

    # tracks of each row out to the risers
    left, right = -PITCH - 0.5, (columns + 1) * PITCH + 0.5
    for r, y0 in enumerate(rows_y):
        for net, height in list(tracks[r].items()) + [("R", gate_y)]:
            xs = [x for x, width in risers[net]]
            hline("m2", min(xs + [left]) - 0.15, max(xs + [right]) + 0.15, y0 + height)
        vss = [x for x, width in risers["VSS"]]
        hline("m2", min(vss) - 0.75, max(vss) + 0.75, y0 + rail_y, 1.0)
    for net, placed in risers.items():
        heights = [y0 + height for y0, row in zip(rows_y, tracks) for n, height in row.items() if n == net]
        if net == "R":
            heights += [y0 + gate_y for y0 in rows_y]
        for x, width in placed:
            if net == "VSS":
                for y0 in rows_y:
                    for dx in (-0.45, 0.0, 0.45):
                        rail_vias(x + dx, y0 + rail_y, False)
                continue
            for y in heights:
                track_via2(x, y)

    # supply straps over the array
    for x in straps:
        for y0 in rows_y:
            rail_vias(x, y0 + rail_y, False)

    return {net: min(y0 + height for y0, row in zip(rows_y, tracks) for n, height in row.items() if n == net)
            for net in risers if net not in ("VSS", "R")} | {"R": rows_y[0] + gate_y}


# single-finger devices side by side, each terminal dropped to its net's track in the channel
class Row:
    def __init__(self, kind, facing, rail):
        self.kind, self.facing, self.rail = kind, facing, rail
        self.x = 0.0
        self.units = []

    def place(self, w, l, nets, gap=0.6):
        self.units.append((self.x, w, l, nets))
        self.x += l + 0.68 + gap

    def nets(self):
        return {net for x, w, l, nets in self.units if nets for net in nets if net != self.rail}

    def draw(self, edge, heights, rail_y):
        points = {}
        for x0, w, l, nets in self.units:
            unit = mos(self.kind, w, l, 1, x0, edge if self.facing == "below" else edge - w)
            if nets is None:
                tie_dummy(unit)
                for strip in unit.strips:
                    self.to_rail(strip, rail_y)
                continue
            left, gate, right = nets
            drops = [(left, unit.strips[0], False), (gate, unit.gates[0], True), (right, unit.strips[1], False)]
            for net, shape, is_gate in drops:
                if net == self.rail:
                    self.to_rail(shape, rail_y)
                    continue
                y = heights[net]
                if is_gate:
                    x, yh = gate_head(shape, self.facing)
                    box("m1", x - 0.15, min(y - 0.145, yh), x + 0.15, max(y + 0.145, yh))
                else:
                    x = shape.center().x
                    if self.facing == "below":
                        box("m1", shape.left, y - 0.145, shape.right, shape.bottom + 0.1)
                    else:
                        box("m1", shape.left, shape.top - 0.1, shape.right, y + 0.145)
                track_via1(x, y, is_gate)
                points.setdefault(net, []).append(x)
        return points

    def to_rail(self, strip, rail_y):
        if self.facing == "below":
            box("m1", strip.left, strip.top - 0.1, strip.right, rail_y)
        else:
            box("m1", strip.left, rail_y, strip.right, strip.bottom + 0.1)


def channel(nets, shared, start):
    # nets that share a track are picked by hand, and draw_tracks checks that they do not overlap
    heights = {}
    for net in nets:
        if net not in shared:
            heights[net] = start + TRACK * len(set(heights.values()))
    for net, host in shared.items():
        heights[net] = heights[host]
    return heights


def draw_tracks(points, heights):
    spans = sorted((min(xs) - 0.25, max(xs) + 0.25, heights[net], net) for net, xs in points.items())
    for x1, x2, y, net in spans:
        for other in spans:
            assert other[3] == net or other[2] != y or other[0] > x2 + 0.3 or other[1] < x1 - 0.3, (net, other[3])
        hline("m2", x1, x2, y)


def main():
    # array, 4 rows of 11 units, legs a and b placed alike so that every code matches the reference
    pattern = quadrant([["a2", "r", "b2", "*", "*", "c1"],
                        ["b2", "r", "a2", "c2", "*", "*"]])
    pattern[0][3], pattern[0][4], pattern[0][6], pattern[0][7] = "a1", "b1", "a1", "b1"
    pattern[3][3], pattern[3][4], pattern[3][6], pattern[3][7] = "b1", "a1", "b1", "a1"
    pattern[1][4], pattern[1][5], pattern[1][6] = "a0", "c0", "b0"
    pattern[2][4], pattern[2][5], pattern[2][6] = "b0", "d", "a0"
    rows_y = [0.0, 8.0, 16.0, 24.0]
    outer = {"R": 2.0, "A2": 2.6, "B2": 3.2, "A1": 3.8, "B1": 4.4, "C1": 5.0}
    inner = {"R": 2.0, "A2": 2.6, "B2": 3.2, "A0": 3.8, "B0": 4.4, "C0": 5.0, "C2": 5.6}
    tracks = [outer, inner, inner, outer]
    risers = {"VSS": [(-4.75, 1.5), (37.25, 1.5)], "R": [(-6.2, 0.3), (38.7, 0.3)],
              "A2": [(-6.8, 0.3)], "A1": [(-7.4, 0.3)], "A0": [(-8.0, 0.3)], "C0": [(-8.6, 0.3)],
              "B2": [(39.3, 0.3)], "B1": [(39.9, 0.3)], "B0": [(40.5, 0.3)], "C1": [(41.1, 0.3)], "C2": [(41.7, 0.3)]}
    straps = [7.34, 16.34, 25.34]
    lowest = array(pattern, rows_y, tracks, risers, straps)

    # nmos row over the array, tops in line under its channel
    nrow = Row("nmosHV", "above", "VSS")
    for bit in range(3):
        nrow.place(1.0, 0.5, ("VSS", f"RNG{bit}", f"RB{bit}"))
        nrow.place(1.0, 0.5, ("VSS", f"RB{bit}", f"G{bit}"), gap=1.0)
    for count, nets in ((8, ("R", "IREF", "IREF")), (8, ("A2", "G2", "IMP")), (4, ("A1", "G1", "IMP")),
                        (2, ("A0", "G0", "IMP")), (2, ("B0", "G0", "PDG")), (4, ("B1", "G1", "PDG")),
                        (8, ("B2", "G2", "PDG"))):
        for unit in range(count):
            nrow.place(4.0, 0.5, nets, gap=0.42)
        nrow.x += 0.4
    nrow.x += 0.6
    nrow.place(2.0, 0.5, ("C0", "RNG0", "VBPC"), gap=1.0)
    nrow.place(4.0, 0.5, ("C1", "RNG1", "VBPC"), gap=1.0)
    nrow.place(4.0, 0.5, ("C2", "RNG2", "VBPC"))
    nrow.place(4.0, 0.5, ("C2", "RNG2", "VBPC"), gap=1.0)
    nrow.place(4.0, 2.0, ("VSS", "VBNC", "VBNC"), gap=1.0)
    for unit in range(4):
        nrow.place(3.2, 2.0, ("VSS", "R", "OB"))
    nrow.x += 0.4
    nrow.place(4.0, 0.5, ("OB", "EN", "VBO"), gap=1.0)
    nrow.place(1.0, 0.5, ("VSS", "ENB", "ENL"))
    nrow.place(1.0, 0.5, ("VSS", "ENB", "VBNC"), gap=1.0)
    nrow.place(0.5, 20.0, ("VSS", "R", "UTK"))
    nrow.place(1.0, 0.5, ("UTK", "ENB", "IMP"), gap=1.0)
    nrow.place(4.0, 2.0, ("VSS", "IMN", "DND"))
    nrow.place(1.0, 0.5, ("DND", "ENB", "IMN"))

    # pmos row over the channels, bottoms in line; pSD of neighbours either overlaps or keeps 0.31 um
    prow = Row("pmosHV", "below", "VDD")
    for bit in range(3):
        prow.place(1.0, 0.5, ("VDD", f"RNG{bit}", f"RB{bit}"), gap=0.32)
        prow.place(1.0, 0.5, ("IREF", f"RB{bit}", f"G{bit}"), gap=1.0)
    for gate, net in (("ENB", "ENL"), ("ENL", "VBPC"), ("ENL", "PDG"), ("ENL", "PDC"), ("ENL", "POC"), ("ENL", "VBO")):
        prow.place(1.0, 0.5, ("VDD", gate, net), gap=0.32)
    prow.x += 0.68

    # pmos turn, the dn feed's diode and its copy interleaved between dummies, then their cascodes
    prow.place(8.0, 2.0, None, gap=0.32)
    for code in "dood" * 4:
        prow.place(8.0, 2.0, ("VDD", "PDG", "PDC" if code == "d" else "POC"), gap=0.32)
    prow.place(8.0, 2.0, None, gap=1.0)
    for code in "dood" * 4:
        prow.place(8.0, 0.5, ("PDC", "VBPC", "PDG") if code == "d" else ("POC", "VBPC", "IMN"), gap=0.32)
    prow.x += 0.68
    prow.place(8.0, 2.0, ("VDD", "VBPC", "VBPC"), gap=0.32)
    prow.place(8.0, 2.0, ("VDD", "VBPC", "VBNC"), gap=1.0)
    prow.place(8.0, 2.0, ("VDD", "IMP", "UPD"), gap=0.32)
    prow.place(8.0, 2.0, ("VDD", "IMP", "DTK"), gap=1.0)
    prow.place(1.0, 0.5, ("UPD", "ENL", "IMP"), gap=0.32)
    prow.place(1.0, 0.5, ("DTK", "ENL", "IMN"), gap=0.32)
    width = max(nrow.x, prow.x)

    # channels, one track a net, with the nets that both rows use joined at the left
    ports = ["IREF", "IMP", "IMN", "VBPC", "VBNC", "VBO", "EN", "ENB", "RNG2", "RNG1", "RNG0"]
    joined = [net for net in ports if net in nrow.nets() & prow.nets()]
    joined += sorted(nrow.nets() & prow.nets() - set(ports))
    n_heights = channel(joined + sorted(nrow.nets() - prow.nets()),
                        {"B2": "IREF", "C2": "RB2", "C1": "RB1", "B1": "RB0", "B0": "A2", "OB": "G0", "UTK": "G0",
                         "DND": "G1"}, 37.2)
    p_heights = channel(sorted(prow.nets() - nrow.nets()) + joined[::-1],
                        {"UPD": "RB0", "DTK": "RB1", "PDC": "G0", "POC": "G1"}, max(n_heights.values()) + 2 * TRACK)
    p_edge = max(p_heights.values()) + 1.9
    vdd_y = p_edge + 10.5
    joins = {net: -10.0 - JOIN * index for index, net in enumerate(joined)}
    port_x = -10.0 - JOIN * len(joined) - 0.5

    n_points = nrow.draw(36.0, n_heights, 30.5)
    p_points = prow.draw(p_edge, p_heights, vdd_y)
    for net, placed in risers.items():
        if net in n_heights:
            for x, width_riser in placed:
                n_points[net].append(x)
                vline("m3", x, lowest[net] - 0.145, n_heights[net] + 0.145, width_riser)
                track_via2(x, n_heights[net])
    for net, x in joins.items():
        n_points[net].append(x)
        p_points[net].append(x)
        vline("m3", x, n_heights[net] - 0.145, p_heights[net] + 0.145)
        track_via2(x, n_heights[net])
        track_via2(x, p_heights[net])
    for net in ports:
        n_points[net].append(port_x)
        label("m2", port_x + 0.2, n_heights[net], net)
    draw_tracks(n_points, n_heights)
    draw_tracks(p_points, p_heights)

    # array ties 2 um from the outer rows; the upper one is also the rail of the nmos row
    tap("ptap1", -9.5, 43.0, -3.0)
    tap("ptap1", -9.5, width + 0.5, 30.0)
    for x, width_riser in risers["VSS"]:
        for y in (-2.5, 30.5):
            tap_to_rail(x, y, width_riser)
        vline("m3", x, -2.5, 30.5, width_riser)
    for x in straps:
        vline("m3", x, -2.5, 30.5, 1.0)
        for y in (-2.5, 30.5):
            tap_to_rail(x, y, 1.0)
    hline("m2", port_x, -4.0, 30.5, 0.8)
    label("m2", port_x + 0.2, 30.5, "VSS")

    # vdd rail on the well tie over the pmos row
    tap("ntap1", -1.0, width + 0.5, vdd_y - 0.5)
    hline("m2", port_x, width + 0.5, vdd_y, 0.8)
    for index in range(int(width / 2.0) + 1):
        via1(2.0 * index, vdd_y)
    label("m2", port_x + 0.2, vdd_y, "VDD")
    box("nwell", -2.0, p_edge - 2.0, width + 1.5, vdd_y + 1.2)

    # thick oxide over the whole block
    bound = top.dbbox()
    box("tgo", bound.left - 1.0, bound.bottom - 1.0, bound.right + 1.0, bound.top + 1.0)

    canvas.write(GDS)


main()
