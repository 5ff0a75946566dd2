import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas  # noqa: E402

GDS = "build/gds/cp_core.gds"
PITCH = 3.0
UNIT_L = 2.0

canvas = Canvas("cp_core")
top = canvas.top
box, hline, vline, label = canvas.box, canvas.hline, canvas.vline, canvas.label
via, via1, via2, strip_via, row_via = canvas.via, canvas.via1, canvas.via2, canvas.strip_via, canvas.row_via
mos, gate_head, tap, tap_to_rail = canvas.mos, canvas.gate_head, canvas.tap, canvas.tap_to_rail
rail_vias, tie_dummy = canvas.rail_vias, canvas.tie_dummy


def quadrant(quarter):
    # a quarter, outer row and outer column first, mirrored about both axes
    half = [row + row[::-1] for row in quarter]
    return half + half[::-1]


def array(kind, w, pattern, rows_y, tracks, gate_tracks, risers, rail):
    # pattern holds (drain, gate) for each unit, or the rail for a dummy
    columns = len(pattern[0])
    rail_y = tracks[rail][0]

    # units, each a finger on its own active area, so that every one has the same surroundings
    for r, row in enumerate(pattern):
        y0 = rows_y[r]
        for c, nets in enumerate(row):
            unit = mos(kind, w, UNIT_L, 1, c * PITCH, y0)
            source, drain = unit.strips
            if nets == rail:
                tie_dummy(unit)
                for strip in unit.strips:
                    rail_vias(strip.center().x, y0 + rail_y, True)
                continue
            rail_vias(source.center().x, y0 + rail_y, True)
            strip_via(drain, y0 + tracks[nets[0]][0])
            x, y = gate_head(unit.gates[0], "below")
            yg = y0 + gate_tracks[nets[1]]
            box("m1", x - 0.15, yg - 0.145, x + 0.15, y)
            box("via1", x - 0.095, yg - 0.095, x + 0.095, yg + 0.095)

    # end dummies, one finger the height of all rows on each side, which costs two devices, not eight
    for x in (-PITCH, columns * PITCH):
        dummy = mos(kind, rows_y[-1] + w - rows_y[0], UNIT_L, 1, x, rows_y[0])
        tie_dummy(dummy)
        for y0 in rows_y:
            for strip in dummy.strips:
                rail_vias(strip.center().x, y0 + rail_y, True)

    # tracks over each row, out to the risers at the sides
    for y0 in rows_y:
        for net, height in [(net, (y, width)) for net, (y, width) in tracks.items()] + [(net, (y, 0.3)) for net, y in gate_tracks.items()]:
            x1 = min([x - width / 2 for x, width in risers[net]] + [-PITCH - 0.5])
            x2 = max([x + width / 2 for x, width in risers[net]] + [(columns + 1) * PITCH + 0.5])
            hline("m2", x1, x2, y0 + height[0], height[1])
    for net, placed in risers.items():
        heights = [y0 + (tracks[net][0] if net in tracks else gate_tracks[net]) for y0 in rows_y]
        for x, width in placed:
            vline("m3", x, min(heights) - 0.5, max(heights) + 0.5, width)
            for y in heights:
                for dx in ([-0.45, 0.0, 0.45] if width > 1 else [0.0]):
                    rail_vias(x + dx, y, False) if net == rail else via2(x + dx, y)


def main():
    # up array, 4 x 20 units, every device mirrored about both axes so that linear gradients cancel
    # (m master, f fixed part, 3 and 2 the 8- and 4-unit trim legs, * set below)
    up = [list(row) for row in quadrant(["fmff3ff2ff",
                                         "ff3ffmfff*"])]
    # the 1-unit leg cannot be mirrored, so it sits at the centre with the 2-unit leg and a dummy
    up[1][9], up[1][10], up[2][9], up[2][10] = "1", "0", "d", "1"
    nets = {"m": ("PMC", "IMP"), "f": ("PS", "GPO"), "3": ("PT3", "GPO"), "2": ("PT2", "GPO"),
            "1": ("PT1", "GPO"), "0": ("PT0", "GPO"), "d": "VDD"}
    p_rows = [57.0, 67.0, 80.0, 90.0]
    p_tracks = {"VDD": (0.9, 1.0), "PMC": (2.0, 0.3), "PS": (2.6, 0.3), "PT0": (3.2, 0.3), "PT1": (3.8, 0.3),
                "PT2": (4.4, 0.3), "PT3": (5.0, 0.3)}
    p_gates = {"GPO": -1.0, "IMP": -1.6}
    p_risers = {"VDD": [(-4.75, 1.5), (64.25, 1.5)], "PS": [(-6.2, 0.3)], "PT3": [(-6.8, 0.3)], "PT2": [(-7.4, 0.3)],
                "PT1": [(-8.0, 0.3)], "PT0": [(-8.6, 0.3)], "PMC": [(65.7, 0.3)], "IMP": [(66.3, 0.3)], "GPO": [(66.9, 0.3)]}
    array("pmosHV", 8.0, [[nets[ch] for ch in row] for row in up], p_rows, p_tracks, p_gates, p_risers, "VDD")

    # dn array, 4 x 18 units, master and sink mirrored about both axes
    down = quadrant(["ffmffffff",
                     "ffffffmff"])
    nets = {"m": ("NMC", "IMN"), "f": ("NS", "GNO")}
    n_rows = [0.0, 6.0, 12.0, 18.0]
    n_tracks = {"VSS": (0.9, 1.0), "NMC": (2.0, 0.3), "NS": (2.6, 0.3)}
    n_gates = {"GNO": -1.0, "IMN": -1.6}
    n_risers = {"VSS": [(-4.75, 1.5), (58.25, 1.5)], "NMC": [(59.7, 0.3)], "IMN": [(60.3, 0.3)], "GNO": [(60.9, 0.3)],
                "NS": [(61.5, 0.3)]}
    array("nmosHV", 4.0, [[nets[ch] for ch in row] for row in down], n_rows, n_tracks, n_gates, n_risers, "VSS")

    # well ties 2 um from the outer rows, where the next row of units would be, so that the outer units
    # see the same neighbours as the inner ones. The middle strip keeps every unit within 20 um of a tie (LU.a)
    tap("ntap1", -9.5, 67.5, 54.0)
    tap("ntap1", -9.5, 67.5, 100.0)
    for x1, x2 in ((-9.5, -3.5), (0.2, 59.5), (63.2, 67.5)):
        tap("ntap1", x1, x2, 77.0)
    for x, width in p_risers["VDD"]:
        for y in (54.5, 77.5, 100.5):
            tap_to_rail(x, y, width)
    tap("ptap1", -9.5, 62.0, -3.0)
    tap("ptap1", -9.5, 62.0, 24.0)
    for x, width in n_risers["VSS"]:
        for y in (-2.5, 24.5):
            tap_to_rail(x, y, width)

    # supply straps over the arrays, so that no unit source sees a drop along its track
    for x in (14.5, 29.5, 44.5):
        vline("m3", x, 54.5, 100.5, 1.0)
        for y in (54.5, 77.5, 100.5):
            tap_to_rail(x, y, 1.0)
        for y0 in p_rows:
            rail_vias(x, y0 + p_tracks["VDD"][0], False)
    for x in (13.5, 27.0, 40.5):
        vline("m3", x, -2.5, 24.5, 1.0)
        for y in (-2.5, 24.5):
            tap_to_rail(x, y, 1.0)
        for y0 in n_rows:
            rail_vias(x, y0 + n_tracks["VSS"][0], False)

    # up cascodes under the array, one 64 um finger for the master and eight for the source, turned so that
    # the sources meet at the left and the drains (SU) at the right, beside the steering pair
    # wide fingers, not 8 um units, because Magic writes a device for every finger
    master = mos("pmosHV", 64.0, 0.5, 1, 0.0, 51.0, turned=True)
    cascode = mos("pmosHV", 64.0, 0.5, 8, 0.0, 40.0, turned=True)
    pmc, imp = master.strips
    box("m1", 64.0, pmc.bottom, 65.9, pmc.top)
    row_via(pmc, 65.7)
    via2(65.7, pmc.center().y)
    vline("m3", 65.7, pmc.center().y, p_rows[0] + 2.0)
    box("m1", 64.0, imp.bottom, 66.5, imp.top)
    row_via(imp, 66.3)
    via2(66.3, imp.center().y)
    vline("m3", 66.3, imp.center().y, p_rows[0] - 1.6)
    vbpc = gate_head(master.gates[0], "left", 2.5)

    sources, drains = cascode.strips[0::2], cascode.strips[1::2]
    for strip in sources:
        box("m1", -1.0, strip.bottom, 0.0, strip.top)
    box("m1", -1.0, sources[0].bottom, -0.7, sources[-1].top)
    for strip in drains:
        box("m1", 64.0, strip.bottom, 65.0, strip.top)
    box("m1", 64.7, drains[0].bottom, 65.0, drains[-1].top)
    for gate in cascode.gates:
        box("poly", -2.0, gate.bottom, gate.left, gate.top)
        box("cont", -1.88, gate.center().y - 0.08, -1.72, gate.center().y + 0.08)
    box("poly", -2.0, cascode.gates[0].bottom, -1.6, cascode.gates[-1].top)
    box("m1", -2.05, cascode.gates[0].bottom, -1.55, cascode.gates[-1].top)

    # cascode source to the array
    hline("m2", -6.35, -0.65, 44.0, 0.6)
    via1(-0.85, 43.75)
    via1(-0.85, 44.25)
    via2(-6.2, 44.0)
    vline("m3", -6.2, 44.0, p_rows[0] + 2.6)

    # up steering pair beside the cascode drains, four fingers (OUT, SU, VX, SU, OUT) so that SU stays symmetric
    # between OUT and VX, with one short m2 bar for each of SU and OUT
    steer = mos("pmosHV", 10.0, 0.4, 4, 66.0, 40.0)
    out, su, vx, su_far, out_far = steer.strips
    for strip in (su, su_far):
        strip_via(strip, 45.0)
    hline("m2", 64.85, su_far.center().x, 45.0)
    via1(64.85, 45.0)
    for strip in (out, out_far):
        strip_via(strip, 48.0)
    hline("m2", out.center().x, out_far.center().x, 48.0)
    strip_via(out, 41.0)
    via2(out.center().x, 41.0)
    strip_via(vx, 41.0)
    via2(67.71, 41.0)
    for gate, name, y in zip(steer.gates, ("UPB", "UP", "UP", "UPB"), (39.2, 38.6, 38.6, 39.2)):
        x, yh = gate_head(gate, "below")
        box("m1", x - 0.15, y - 0.145, x + 0.15, yh)
        via1(x, y)
        hline("m2", x, 70.0, y)
    label("m2", 69.8, 39.2, "UPB")
    label("m2", 69.8, 38.6, "UP")

    # cascode gate switches at the gate bar end of the cascodes (VBPC, CGP shared, VDD)
    switch = mos("pmosHV", 1.0, 0.5, 2, -12.0, 42.0)
    s_vbpc, s_cgp, s_vdd = switch.strips
    strip_via(s_cgp, 42.5)
    hline("m2", s_cgp.center().x, -1.8, 42.5)
    via1(-1.8, 42.5)
    box("m1", s_vdd.left, s_vdd.top, s_vdd.right, 45.5)
    via1(s_vdd.center().x, 45.5)
    hline("m2", s_vdd.center().x, -4.75, 45.5)
    via2(-4.75, 45.5)
    vline("m3", -4.75, 45.5, p_rows[0] + 1.0, 1.5)
    box("m1", s_vbpc.left, s_vbpc.top, s_vbpc.right, 51.0)
    via1(s_vbpc.center().x, 51.0)
    hline("m2", s_vbpc.center().x - 1.5, vbpc[0], 51.0)
    vline("m2", vbpc[0], 51.0, vbpc[1])
    via1(*vbpc)
    label("m2", s_vbpc.center().x - 1.3, 51.0, "VBPC")
    for gate, name, y in zip(switch.gates, ("UPOFF", "UPOFFB"), (41.2, 40.6)):
        x, yh = gate_head(gate, "below")
        box("m1", x - 0.15, y - 0.145, x + 0.15, yh)
        via1(x, y)
        hline("m2", -15.0, x, y)
        label("m2", -14.8, y, name)

    # trim switches beside the trim risers, with their stubs between the rows' tracks
    for bit, (width, y, stub) in enumerate(((2.0, 52.5, 53.2), (4.0, 93.0, 95.8), (8.0, 80.0, 86.5), (16.0, 58.0, 63.5))):
        trim = mos("pmosHV", width, 0.4, 1, -13.0, y)
        leg, ps = trim.strips
        riser = p_risers[f"PT{bit}"][0][0]
        strip_via(leg, stub)
        hline("m2", leg.center().x, riser + 0.15, stub)
        via2(riser, stub)
        strip_via(ps, stub + 0.7)
        hline("m2", ps.center().x, -6.05, stub + 0.7)
        via2(-6.2, stub + 0.7)
        vline("m3", riser, stub, p_rows[0] + p_tracks[f"PT{bit}"][0])
        x, yh = gate_head(trim.gates[0], "below")
        via1(x, yh)
        hline("m2", -15.0, x, yh)
        label("m2", -14.8, yh, f"TRMB{bit}")
    vline("m3", -6.2, 44.0, 97.2)

    # dn cascodes over the dn array, drawn like the up ones, with the drains (SD) beside the dn steering pair
    master = mos("nmosHV", 32.0, 0.5, 1, 32.0, 27.0, turned=True)
    cascode = mos("nmosHV", 32.0, 0.5, 8, 32.0, 30.0, turned=True)
    nmc, imn = master.strips
    row_via(nmc, 59.7)
    via2(59.7, nmc.center().y)
    vline("m3", 59.7, n_rows[-1] + 2.0, nmc.center().y)
    row_via(imn, 60.3)
    via2(60.3, imn.center().y)
    vline("m3", 60.3, n_rows[-1] - 1.6, imn.center().y)
    vbnc = gate_head(master.gates[0], "left", 2.3)

    sources, drains = cascode.strips[0::2], cascode.strips[1::2]
    for strip in sources:
        box("m1", 31.0, strip.bottom, 32.0, strip.top)
    box("m1", 31.0, 28.9, 31.3, sources[-1].top)
    for strip in drains:
        box("m1", 64.0, strip.bottom, 65.0, strip.top)
    box("m1", 64.7, drains[0].bottom, 65.0, drains[-1].top)
    for gate in cascode.gates:
        box("poly", 30.0, gate.bottom, gate.left, gate.top)
        box("cont", 30.12, gate.center().y - 0.08, 30.28, gate.center().y + 0.08)
    box("poly", 30.0, cascode.gates[0].bottom, 30.4, cascode.gates[-1].top)
    box("m1", 29.95, cascode.gates[0].bottom, 30.45, cascode.gates[-1].top)
    hline("m2", 31.15, 61.65, 29.1)
    via1(31.15, 29.1)
    via2(61.5, 29.1)
    vline("m3", 61.5, n_rows[-1] + 2.6, 29.1)

    # dn steering pair below the up pair, drawn like it (OUT, SD, VX, SD, OUT), so that OUT and VX are two short
    # risers to the up pair
    steer = mos("nmosHV", 5.0, 0.45, 4, 66.0, 31.0)
    out, sd, vx, sd_far, out_far = steer.strips
    for strip in (sd, sd_far):
        strip_via(strip, 33.5)
    hline("m2", 64.85, sd_far.center().x, 33.5)
    via1(64.85, 33.5)
    for strip in (out, out_far):
        strip_via(strip, 32.0)
    hline("m2", out.center().x, out_far.center().x, 32.0)
    strip_via(out, 35.0)
    via2(out.center().x, 35.0)
    strip_via(vx, 35.0)
    via2(67.71, 35.0)
    vline("m3", out.center().x, 35.0, 41.0)
    vline("m3", 67.71, 35.0, 41.0)
    label("m3", out.center().x, 38.0, "OUT")
    label("m3", 67.71, 38.0, "VX")
    for gate, name, y in zip(steer.gates, ("DN", "DNB", "DNB", "DN"), (30.2, 29.6, 29.6, 30.2)):
        x, yh = gate_head(gate, "below")
        box("m1", x - 0.15, y - 0.145, x + 0.15, yh)
        via1(x, y)
        hline("m2", x, 70.0, y)
    label("m2", 69.8, 30.2, "DN")
    label("m2", 69.8, 29.6, "DNB")

    # dn cascode gate switches (VBNC, CGN shared, VSS)
    switch = mos("nmosHV", 1.0, 0.5, 2, 26.0, 32.0)
    s_vbnc, s_cgn, s_vss = switch.strips
    strip_via(s_cgn, 32.5)
    hline("m2", s_cgn.center().x, 30.2, 32.5)
    via1(30.2, 32.5)
    box("m1", s_vss.left, 30.6, s_vss.right, s_vss.bottom)
    via1(s_vss.center().x, 30.6)
    via2(s_vss.center().x, 30.6)
    vline("m3", s_vss.center().x, 24.5, 30.6)
    via2(s_vss.center().x, 24.5)
    via1(s_vss.center().x, 24.5)
    box("m1", s_vbnc.left, 31.2, s_vbnc.right, s_vbnc.bottom)
    via1(s_vbnc.center().x, 31.2)
    vline("m2", s_vbnc.center().x, vbnc[1], 31.2)
    hline("m2", s_vbnc.center().x - 1.5, vbnc[0], vbnc[1])
    via1(*vbnc)
    label("m2", s_vbnc.center().x - 1.3, vbnc[1], "VBNC")
    for gate, name, y in zip(switch.gates, ("DNOFFB", "DNOFF"), (34.0, 34.6)):
        x, yh = gate_head(gate, "above")
        box("m1", x - 0.15, yh, x + 0.15, y + 0.145)
        via1(x, y)
        hline("m2", 23.0, x, y)
        label("m2", 23.2, y, name)

    # ports on the risers
    for name, x, y in (("VDD", -4.75, 60.0), ("IMP", 66.3, 75.0), ("GPO", 66.9, 75.0),
                       ("VSS", -4.75, 10.0), ("IMN", 60.3, 10.0), ("GNO", 60.9, 10.0)):
        label("m3", x, y, name)

    # one well over every pmos, and thick oxide over the whole core
    box("nwell", -16.0, 39.0, 70.1, 101.7)
    bound = top.dbbox()
    box("tgo", bound.left - 1.0, bound.bottom - 1.0, bound.right + 1.0, bound.top + 1.0)

    canvas.write(GDS)


main()
