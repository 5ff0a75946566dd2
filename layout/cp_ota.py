import os
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas  # noqa: E402

GDS = "build/gds/cp_ota.gds"
ISLAND = 1.6
RAIL = 1.0
SUPPLY_X = 37.5

canvas = Canvas("cp_ota")
top = canvas.top
box, hline, vline, label = canvas.box, canvas.hline, canvas.vline, canvas.label
via1, via2, strip_via, rail_vias = canvas.via1, canvas.via2, canvas.strip_via, canvas.rail_vias
mos, gate_head, tap = canvas.mos, canvas.gate_head, canvas.tap

# riser columns, side 1 of the fold on the left and side 2 on the right
RISERS = {}
for index, (left, right) in enumerate((("INP", "INN"), ("fold_p1", "fold_p2"), ("fold_n1", "fold_n2"),
                                       ("mirror", "OUT"), ("tail_p", "tail_p"), ("tail_n", "tail_n"),
                                       ("VBO", "vbnc"), ("vbn", "steer"), ("vbpc", "feed"), ("en", "ENB"))):
    x = SUPPLY_X + 1.4 + 0.6 * index
    RISERS.setdefault(left, []).append(-x)
    RISERS.setdefault(right, []).append(x)
SUPPLIES = ("VDD", "VSS")

# m2 tracks: (net, y, width) -> x of every via on it
tracks = defaultdict(list)


def connect(net, x, y, width=0.3):
    tracks[(net, round(y, 3), width)].append(x)


def strip_to(strip, net, y, width):
    x = strip.center().x
    if width >= RAIL:
        rail_vias(x, y, True)
    else:
        strip_via(strip, y)
    connect(net, x, y, width)


def drop(strip, net, y):
    # a short device: its strip runs on to a track beyond the active area
    if y < strip.bottom:
        box("m1", strip.left, y, strip.right, strip.bottom)
    else:
        box("m1", strip.left, strip.top, strip.right, y)
    strip_via(strip, y)
    connect(net, strip.center().x, y)


def gate_to(gate, side, net, y):
    x, yh = gate_head(gate, side)
    if side == "below":
        box("m1", x - 0.15, y - 0.145, x + 0.15, yh)
    else:
        box("m1", x - 0.15, yh, x + 0.15, y + 0.145)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    connect(net, x, y)


def tie(gate, side, strip):
    # dummy gate to the outer strip, so that its gate, source and drain are one net
    x, yh = gate_head(gate, side)
    reach = min(strip.left, x - 0.13), max(strip.right, x + 0.13)
    box("m1", reach[0], yh - 0.13, reach[1], yh + 0.13)
    if side == "below":
        box("m1", strip.left, yh - 0.13, strip.right, strip.bottom)
    else:
        box("m1", strip.left, strip.top, strip.right, yh + 0.13)


def finger_row(kind, width, length, y0, strips, gates, rows, gate_rows):
    # one active area: strips holds a net per source/drain strip, gates a (net, side) per finger
    # or (None, side) for a dummy tied to the outer strip next to it
    pitch = length + 0.38
    x0 = round(-(len(gates) * pitch + 0.3) / 2, 2)
    device = mos(kind, width, length, len(gates), x0, y0)
    for strip, net in zip(device.strips, strips):
        y, size = rows[net]
        strip_to(strip, net, y0 + y, size)
    for index, (gate, (net, side)) in enumerate(zip(device.gates, gates)):
        if net is None:
            tie(gate, side, device.strips[0 if index == 0 else -1])
        else:
            gate_to(gate, side, net, gate_rows[net])
    return device


def island(kind, width, length, x, y0, strips, gate, rows, gate_y):
    # a single-finger device on its own active area; gate None makes it a dummy on the net of its strips
    device = mos(kind, width, length, 1, x, y0)
    for strip, net in zip(device.strips, strips):
        y, size = rows[net]
        strip_to(strip, net, y0 + y, size)
    if gate is None:
        tie(device.gates[0], "below", device.strips[0])
    else:
        gate_to(device.gates[0], "below", gate, gate_y)
    return device


def pairs(pattern, first, second):
    return [first if mark == "A" else second for mark in pattern]


def input_row(kind, width, y0, pattern, side1, side2, tail):
    # anti-palindromic drain order with equal first and second moments: the row turned by 180 degrees
    # is itself with INP and INN, side 1 and side 2 exchanged
    drains = pairs(pattern, side1, side2)
    strips = [tail, tail]
    gates = [(None, "below")]
    for drain in drains:
        net, side = ("INP", "below") if drain == side1 else ("INN", "above")
        strips += [drain, tail]
        gates += [(net, side), (net, side)]
    strips.append(tail)
    gates.append((None, "above"))
    middle = width / 2
    rows = {tail: (middle, 0.3), side1: (middle + 0.6, 0.3), side2: (middle - 0.6, 0.3)}
    return finger_row(kind, width, 1.0, y0, strips, gates, rows, {"INP": y0 - 1.0, "INN": y0 + width + 1.0})


def cascode_row(kind, y0, pattern, sides, rail, gate, rows, extra=()):
    # single-finger units, outer strip on the source, a rail dummy at each end
    units = [None] + list(extra) + pairs(pattern, *sides) + list(extra) + [None]
    x0 = -len(units) * ISLAND / 2
    for index, unit in enumerate(units):
        x = round(x0 + index * ISLAND + (ISLAND - 1.18) / 2, 2)
        if unit is None:
            island(kind, 10.0, 0.5, x, y0, (rail, rail), None, rows, None)
            continue
        source, drain = unit
        strips = [source, drain] if index < len(units) / 2 else [drain, source]
        island(kind, 10.0, 0.5, x, y0, strips, gate, rows, y0 - 1.0)
    return -x0


def fold_sources(y0, row):
    # source1/2 (s) and feed1/2 (f) in pairs of strips mirrored about the centre strip, side 1 at centre + d
    # where the sign says so; the signed distances of each device add up to zero, so both sides share
    # their centroid in x, and each row holds as many of side 1 as of side 2
    plan = {0: {"s": (1, -4, -6, 9), "f": (3, 8, -11), "T": (2, 7, 12), "D": (5,), "N": (10,), "E": (0,)},
            1: {"s": (-1, -2, 5, 8, -10), "f": (3, 9, -12), "T": (4, 7, 11), "E": (6,), "C": (0,)}}[row]
    units = [None] * 25
    for kind, distances in plan.items():
        for distance in distances:
            if kind in "sf":
                units[12 + distance] = kind + "1"
                units[12 - distance] = kind + "2"
            else:
                units[12 + distance] = units[12 - distance] = kind
    drains = {"s1": "fold_n1", "s2": "fold_n2", "f1": "fold_n1", "f2": "fold_n2", "T": "tail_p", "D": "VBO",
              "N": "vbn", "C": "vbnc", "E": "feed"}
    gate_of = {"s1": "VBO", "s2": "VBO", "f1": "feed", "f2": "feed", "T": "VBO", "D": "VBO", "N": "VBO",
               "C": "VBO", "E": "feed"}
    strips, gates = ["VDD", "VDD"], [(None, "below")]
    for unit in units:
        strips += [drains[unit], "VDD"]
        gates += [(gate_of[unit], "below")] * 2
    strips.append("VDD")
    gates.append((None, "below"))
    rows = {"VDD": (5.0, RAIL), "fold_n1": (6.2, 0.3), "fold_n2": (3.8, 0.3), "tail_p": (6.8, 0.3),
            "VBO": (3.2, 0.3), "vbn": (7.4, 0.3), "vbnc": (2.6, 0.3), "feed": (8.0, 0.3)}
    finger_row("pmosHV", 10.0, 1.0, y0, strips, gates, rows, {"VBO": y0 - 1.0, "feed": y0 - 1.6})


def column_tap(kind, x, y1, y2):
    cell = canvas.pcell(kind, w="1u", l=f"{y2 - y1:g}u")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, x - 0.5, y1)))


def tap_vias(y):
    # a horizontal tie strip onto its m2 rail
    for index in range(38):
        via1(-37.0 + 2.0 * index, y)


def main():
    # tails and bias nmos, l = 2 um, with the single bias devices beside them
    y = 4.0
    units = [("tail_n", "vbn")] * 3 + [("vbn", "vbn"), ("steer", "steer"), ("tail_n", "steer")] + [("tail_n", "vbn")] * 2
    strips, gates = ["VSS", "VSS"], [(None, "below")]
    for drain, gate in units:
        strips += [drain, "VSS"]
        gates += [(gate, "below")] * 2
    strips.append("VSS")
    gates.append((None, "below"))
    rows = {"VSS": (1.0, RAIL), "vbnc": (2.1, 0.3), "feed": (2.7, 0.3), "tail_n": (3.3, 0.3), "vbn": (3.9, 0.3),
            "steer": (4.5, 0.3), "vbpc": (5.1, 0.3)}
    gate_rows = {"vbn": y - 1.0, "steer": y - 1.6, "vbnc": y - 2.2}
    finger_row("nmosHV", 10.0, 2.0, y, strips, gates, rows, gate_rows)
    for x, width, drain, gate in ((23.5, 10.0, "vbpc", "vbn"), (27.5, 5.0, "feed", "steer"),
                                  (31.5, 2.5, "vbnc", "vbnc")):
        device = mos("nmosHV", width, 2.0, 1, x, y)
        source, drain_strip = device.strips
        strip_to(source, "VSS", y + rows["VSS"][0], RAIL)
        strip_to(drain_strip, drain, y + rows[drain][0], 0.3)
        gate_to(device.gates[0], "below", gate, gate_rows[gate])

    # mirror, two rows of 24 fingers, mirror1 (A) and mirror2 (B) interleaved with equal moments, with a
    # substrate tie between the rows: each part of every N+ active must lie within 20 um of a tie (LU.b),
    # and the rows' middles are 37 um from the side columns
    ptap_mirror = 26.6
    for y, pattern in ((16.0, "ABABBBAAABAB"), (ptap_mirror + 3.0, "BABAAABBBABA")):
        strips, gates = ["VSS", "VSS"], [(None, "below")]
        for drain in pairs(pattern, "fold_p1", "fold_p2"):
            strips += [drain, "VSS"]
            gates += [("mirror", "below")] * 2
        strips.append("VSS")
        gates.append((None, "below"))
        rows = {"VSS": (5.0, RAIL), "fold_p1": (6.2, 0.3), "fold_p2": (3.8, 0.3)}
        finger_row("nmosHV", 10.0, 1.5, y, strips, gates, rows, {"mirror": y - 1.0})

    tap("ptap1", -38.0, 38.0, ptap_mirror)

    # nmos cascodes, single-finger units
    y = ptap_mirror + 15.0
    rows = {"VSS": (5.0, RAIL), "fold_p1": (6.2, 0.3), "mirror": (6.8, 0.3), "fold_p2": (3.8, 0.3), "OUT": (3.2, 0.3)}
    cascode_row("nmosHV", y, "ABABABBABBAABAABABAB", (("fold_p1", "mirror"), ("fold_p2", "OUT")), "VSS", "vbnc", rows)

    # a substrate tie between the cascodes and the input pair, within reach of every unit (LU.b)
    ptap_cascode = y + 10.6
    tap("ptap1", -38.0, 38.0, ptap_cascode)

    # nmos input pair
    y = ptap_cascode + 3.0
    input_row("nmosHV", 18.75, y, "ABBAABBABAABBAAB", "fold_n1", "fold_n2", "tail_n")
    inn_n = y + 18.75 + 1.0

    # power-down clamps and hold switches between the wells
    base = inn_n + 0.9
    down = {net: base + 0.6 * index for index, net in
            enumerate(("en", "vbn", "vbnc", "tail_p", "fold_p1", "fold_p2", "mirror", "steer", "OUT", "INP"))}
    y = base + 0.6 * 9 + 0.6
    enb_n = y + 2.0
    for x, drains in ((-5.0, ("mirror", "steer")), (0.0, ("fold_p1", "fold_p2")), (5.0, ("tail_p", "en")),
                      (10.0, ("vbn", "vbnc"))):
        device = mos("nmosHV", 1.0, 0.5, 2, round(x - 1.03, 2), y)
        first, middle, second = device.strips
        drop(first, drains[0], down[drains[0]])
        drop(second, drains[1], down[drains[1]])
        for gate in device.gates:
            gate_to(gate, "above", "ENB", enb_n)
        box("m1", middle.left, middle.top, middle.right, enb_n + 1.0)
    hold = mos("nmosHV", 1.0, 0.5, 1, -10.59, y)
    drop(hold.strips[0], "OUT", down["OUT"])
    drop(hold.strips[1], "INP", down["INP"])
    gate_to(hold.gates[0], "above", "ENB", enb_n)
    ptap_mid = enb_n + 0.7
    tap("ptap1", -38.0, 38.0, ptap_mid)
    well_bottom = ptap_mid + 1.0 + 0.62
    ntap_mid = well_bottom + 0.62
    tap("ntap1", -38.0, 38.0, ntap_mid)
    enb_p = ntap_mid + 1.0 + 0.7
    en_p = enb_p + 0.6
    y = en_p + 1.0
    up = {net: y + 1.9 + 0.6 * index for index, net in
          enumerate(("fold_n1", "fold_n2", "vbpc", "tail_n", "feed", "en", "OUT", "INP"))}
    for x, drains, gates in ((-5.0, ("vbpc", "tail_n"), ("en", "en")), (0.0, ("fold_n1", "fold_n2"), ("en", "en")),
                             (5.0, ("feed", "en"), ("en", "ENB"))):
        device = mos("pmosHV", 1.0, 0.5, 2, round(x - 1.03, 2), y)
        first, middle, second = device.strips
        drop(first, drains[0], up[drains[0]])
        drop(second, drains[1], up[drains[1]])
        for gate, net in zip(device.gates, gates):
            gate_to(gate, "below", net, en_p if net == "en" else enb_p)
        box("m1", middle.left, ntap_mid + 0.5, middle.right, middle.bottom)
    hold = mos("pmosHV", 1.0, 0.5, 1, -10.59, y)
    drop(hold.strips[0], "OUT", up["OUT"])
    drop(hold.strips[1], "INP", up["INP"])
    gate_to(hold.gates[0], "below", "en", en_p)

    # pmos input pair
    y = round(up["INP"] + 1.6, 2)
    input_row("pmosHV", 20.0, y, "ABABABBABBAABAABABAB", "fold_p1", "fold_p2", "tail_p")
    ntap_cascode = y + 21.7
    tap("ntap1", -38.0, 38.0, ntap_cascode)

    # pmos cascodes with the tail switch units at both ends, and the vbpc diode beside them
    y = round(ntap_cascode + 3.2, 2)
    switch = [("tail_p", "steer")] * 6
    rows = {"VDD": (0.9, RAIL), "vbpc": (2.0, 0.3), "steer": (2.6, 0.3), "tail_p": (3.2, 0.3), "OUT": (4.1, 0.3),
            "fold_n2": (4.7, 0.3), "fold_n1": (5.3, 0.3), "mirror": (5.9, 0.3)}
    span = cascode_row("pmosHV", y, "ABABABBABBAABAABABAB", (("fold_n1", "mirror"), ("fold_n2", "OUT")), "VDD", "vbpc",
                       rows, extra=switch)
    # one pSD over the units, whose own implants would leave slivers between them (pSD.b)
    top.shapes(canvas.layout.layer(14, 0)).insert(db.DBox(-span - 0.2, y - 0.4, span + 0.2, y + 10.4))
    diode = mos("pmosHV", 4.0, 2.0, 1, 29.0, y)
    strip_to(diode.strips[0], "VDD", y + 0.9, RAIL)
    strip_to(diode.strips[1], "vbpc", y + 2.0, 0.3)
    gate_to(diode.gates[0], "below", "vbpc", y - 1.0)
    y += 10.0

    # folding sources, tail and bias pmos, l = 1 um
    y = round(y + 2.8, 2)
    fold_sources(y, 0)
    y = round(y + 12.8, 2)
    fold_sources(y, 1)
    top_y = y + 10.0

    # ties: strips above and below, columns at the sides under the supply risers
    tap("ptap1", -38.0, 38.0, 0.0)
    tap("ntap1", -38.0, 38.0, top_y + 1.0)
    # the kit's ntap1 carries nBuLay, so the n columns keep 2 um from the strips (NBL.b)
    for x in (-SUPPLY_X, SUPPLY_X):
        column_tap("ptap1", x, 1.5, ptap_mirror - 0.5)
        column_tap("ptap1", x, ptap_mirror + 1.5, ptap_cascode - 0.5)
        column_tap("ptap1", x, ptap_cascode + 1.5, ptap_mid - 0.5)
        column_tap("ntap1", x, ntap_mid + 3.0, ntap_cascode - 2.0)
        column_tap("ntap1", x, ntap_cascode + 3.0, top_y - 1.0)
    supply_rows = {"VSS": [0.5, ptap_mirror + 0.5, ptap_cascode + 0.5, ptap_mid + 0.5],
                   "VDD": [ntap_mid + 0.5, ntap_cascode + 0.5, top_y + 1.5]}
    for net, ys in supply_rows.items():
        for y in ys:
            tap_vias(y)
            connect(net, -SUPPLY_X, y, RAIL)
            connect(net, SUPPLY_X, y, RAIL)

    # tracks out to the risers, and the risers
    spans = defaultdict(list)
    for (net, y, width), xs in tracks.items():
        if net in SUPPLIES:
            ends = [-SUPPLY_X, SUPPLY_X]
        else:
            ends = RISERS.get(net, [])
        x1, x2 = min(xs + ends), max(xs + ends)
        hline("m2", x1 - (0.2 if width < RAIL else 0.5), x2 + (0.2 if width < RAIL else 0.5), y, width)
        for x in ends:
            spans[(net, x)].append(y)
            if net in SUPPLIES:
                for dy in ((-0.25, 0.25) if width >= RAIL else (0.0,)):
                    via1(x, y + dy)
                    via2(x, y + dy)
            else:
                via2(x, y)
    for (net, x), ys in spans.items():
        width = RAIL if net in SUPPLIES else 0.3
        vline("m3", x, min(ys) - 0.5, max(ys) + 0.5, width)
        ys = sorted(ys)
        for low, high in zip(ys, ys[1:]):
            if high - low < 0.7 and net not in SUPPLIES:
                box("m2", x - 0.2, low, x + 0.2, high)
                box("m3", x - 0.2, low, x + 0.2, high)

    # ports on the risers
    for name in ("INP", "INN", "OUT", "VBO", "ENB"):
        x = RISERS[name][0]
        ys = spans[(name, x)]
        label("m3", x, (min(ys) + max(ys)) / 2, name)
    label("m3", -SUPPLY_X, top_y - 10.0, "VDD")
    label("m3", -SUPPLY_X, 10.0, "VSS")

    # one well over every pmos, and thick oxide over the whole block
    box("nwell", -SUPPLY_X - 1.12, well_bottom, SUPPLY_X + 1.12, top_y + 2.62)
    bound = top.dbbox()
    box("tgo", bound.left - 1.0, bound.bottom - 1.0, bound.right + 1.0, bound.top + 1.0)

    canvas.write(GDS)


main()
