import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import latchup  # noqa: E402


def drawn(*shapes):
    # shapes: (layer, x1, y1, x2, y2) in um
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, cell


def n_row(y1, y2, x1=0.0, x2=10.0):
    return (latchup.ACTIV, x1, y1, x2, y2)


def p_tie(y1, y2, x1=0.0, x2=10.0):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def test_a_row_within_reach_of_a_tie_passes():
    layout, cell = drawn(n_row(2.0, 12.0), *p_tie(0.0, 1.0))
    parts, area = latchup.far_parts(layout, cell)
    assert parts == [] and area == pytest.approx(100.0)


def test_the_part_of_a_row_beyond_reach_is_found_though_its_end_is_near():
    # one shape 40 um tall with a tie only below it: its top 21 um lie beyond 20 um of the tie
    layout, cell = drawn(n_row(2.0, 42.0), *p_tie(0.0, 1.0))
    parts, _ = latchup.far_parts(layout, cell)
    assert len(parts) == 1
    box = parts[0].bbox().to_dtype(layout.dbu)
    assert (box.bottom, box.top) == pytest.approx((21.0, 42.0))


def test_a_tie_between_the_rows_brings_both_within_reach():
    layout, cell = drawn(n_row(2.0, 22.0), n_row(25.0, 43.0), *p_tie(0.0, 1.0), *p_tie(23.0, 24.0))
    assert latchup.far_parts(layout, cell)[0] == []


def test_a_tie_in_the_n_well_does_not_count():
    layout, cell = drawn(n_row(2.0, 12.0), *p_tie(0.0, 1.0), (latchup.NWELL, -1.0, -1.0, 11.0, 1.5))
    assert len(latchup.far_parts(layout, cell)[0]) == 1


def test_p_active_is_not_measured():
    layout, cell = drawn(n_row(2.0, 12.0), *p_tie(40.0, 41.0), *p_tie(50.0, 80.0))
    parts, area = latchup.far_parts(layout, cell)
    assert len(parts) == 1 and area == pytest.approx(100.0)


def test_a_layout_without_n_active_fails():
    layout, cell = drawn(*p_tie(0.0, 1.0))
    with pytest.raises(latchup.LatchupError, match="nothing to measure"):
        latchup.far_parts(layout, cell)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        latchup.main([str(tmp_path / "none.gds")])


def test_no_layout_given_fails():
    with pytest.raises(latchup.LatchupError):
        latchup.main([])
