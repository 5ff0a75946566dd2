"""Latch-up reach of the drawn blocks: each part of every N+ active outside the n-well must lie within
20 um of a substrate tie (the kit's rule LU.b, as its design rules word it).

The kit's KLayout deck, which signoff runs, passes an N+ active shape once any part of it is within reach,
so a long row with its middle out of reach passes there. This check measures each part.

    python3 layout/latchup.py build/gds/cp_ota.gds ...
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS  # noqa: E402

REACH_UM = 20.0
ACTIV, NWELL = LAYERS["activ"], LAYERS["nwell"]
# the implant and block layers, which draw.LAYERS does not name
PSD, NSD_BLOCK, PWELL_BLOCK = (14, 0), (7, 21), (46, 21)


class LatchupError(Exception):
    pass


def far_parts(layout, cell):
    """The parts of N+ active in the p-well more than REACH_UM from every p+ tap, and the N+ active area."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    activ, psd = region(ACTIV), region(PSD)
    pwell = db.Region(cell.bbox().enlarged(1)) - region(PWELL_BLOCK) - region(NWELL)
    nactive = (activ - (psd + region(NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell
    if nactive.is_empty():
        raise LatchupError(f"{cell.name}: no N+ active outside the n-well, so there is nothing to measure")
    reach = round(REACH_UM / layout.dbu)
    return list((nactive - ptap.sized(reach)).each()), nactive.area() * layout.dbu ** 2


def main(paths):
    if not paths:
        raise LatchupError("no layout given")
    failed = False
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        cell = layout.top_cell()
        parts, area = far_parts(layout, cell)
        print(f"{cell.name}: {area:.0f} um2 of N+ active, {len(parts)} parts beyond {REACH_UM:g} um of a tie")
        for part in parts:
            box = part.bbox().to_dtype(layout.dbu)
            print(f"  {box.width():.2f} by {box.height():.2f} um at ({box.center().x:.2f}, {box.center().y:.2f})")
        failed |= bool(parts)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LatchupError, RuntimeError) as error:
        sys.exit(f"latchup: {error}")
