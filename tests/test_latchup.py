"""Tests of tools/latchup.py on small layouts drawn here, and the drawn first integrator held to
the rule LU.b as written."""
import math
from pathlib import Path

import klayout.db as db   # installed by `make all`
import pytest

import latchup

ROOT = Path(__file__).resolve().parent.parent
CELL = "t"


def draw(path, ties=(), n_active=(), p_active=(), wells=(), bare_ties=()):
    """Boxes in um: ties are contacted pSD Activ, bare_ties pSD Activ with no contact."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    for x0, y0, x1, y1 in list(ties) + list(bare_ties):
        box(latchup.ACTIV, x0, y0, x1, y1)
        box(latchup.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    for x0, y0, x1, y1 in ties:
        box(latchup.CONT, x0 + 0.3, y0 + 0.3, x0 + 0.46, y0 + 0.46)
    for x0, y0, x1, y1 in n_active:
        box(latchup.ACTIV, x0, y0, x1, y1)
    for x0, y0, x1, y1 in p_active:
        box(latchup.ACTIV, x0, y0, x1, y1)
        box(latchup.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    for x0, y0, x1, y1 in wells:
        box(latchup.NWELL, x0, y0, x1, y1)
    layout.write(str(path))
    return path


TIE = (0, 0, 1, 1)


def test_near_and_far_boxes(tmp_path):
    gds = draw(tmp_path / "a.gds", ties=[TIE], n_active=[(10, 0, 11, 1), (22, 0, 23, 1)])
    parts, farthest = latchup.check(gds, CELL, 20.0)
    assert len(parts) == 1
    assert parts[0] == pytest.approx((22, 0, 23, 1), abs=1e-3)
    assert farthest == pytest.approx(22.0, abs=0.05)     # (23, y) lies 22 um from the tie's edge


def test_long_finger_is_cut_at_the_radius(tmp_path):
    # The kit's deck passes this finger, since one end touches the grown tie.
    gds = draw(tmp_path / "a.gds", ties=[TIE], n_active=[(5, 0, 40, 1)])
    parts, farthest = latchup.check(gds, CELL, 20.0)
    assert len(parts) == 1
    assert parts[0][0] == pytest.approx(21.0, abs=0.05)  # 20 um beyond the tie's right edge
    assert parts[0][2] == pytest.approx(40.0, abs=1e-3)
    assert farthest == pytest.approx(39.0, abs=0.05)
    # half the radius cuts at 11 um, so a factor of 2 either way shows
    parts, _ = latchup.check(gds, CELL, 10.0)
    assert parts[0][0] == pytest.approx(11.0, abs=0.05)


def test_distance_is_round_at_corners(tmp_path):
    # (15, 15) lies 19.8 um from the tie's corner (1, 1); (16, 16) lies 21.2 um from it, which a
    # square growth of 20 um would still reach.
    near = draw(tmp_path / "near.gds", ties=[TIE], n_active=[(14.8, 14.8, 15, 15)])
    far = draw(tmp_path / "far.gds", ties=[TIE], n_active=[(16, 16, 16.2, 16.2)])
    assert latchup.check(near, CELL, 20.0)[0] == []
    parts, farthest = latchup.check(far, CELL, 20.0)
    assert len(parts) == 1
    assert farthest == pytest.approx(math.hypot(15.2, 15.2), abs=0.05)


@pytest.mark.parametrize("left, right", [(6, 14), (14, 6)])
def test_farthest_in_either_order(tmp_path, left, right):
    # one box `left` um left of the tie and one `right` um right of it, 1 um wide each
    gds = draw(tmp_path / "a.gds", ties=[TIE],
               n_active=[(-left, 0, -left + 1, 1), (right, 0, right + 1, 1)])
    _, farthest = latchup.check(gds, CELL, 20.0)
    assert farthest == pytest.approx(max(left, right), abs=0.05)


def test_nwell_and_p_active(tmp_path):
    # N+ inside NWell is a well tap and not checked; P+ outside NWell is not N+.
    gds = draw(tmp_path / "a.gds", ties=[TIE], n_active=[(2, 0, 3, 1), (50, 0, 51, 1)],
               p_active=[(80, 0, 81, 1)], wells=[(49, -1, 52, 2)])
    parts, farthest = latchup.check(gds, CELL, 20.0)
    assert parts == []
    assert farthest == pytest.approx(2.0, abs=0.05)


def test_tie_inside_nwell_or_without_contact_is_no_tie(tmp_path):
    in_well = draw(tmp_path / "well.gds", ties=[TIE], n_active=[(3, 0, 4, 1)],
                   wells=[(-1, -1, 2, 2)])
    bare = draw(tmp_path / "bare.gds", bare_ties=[TIE], n_active=[(3, 0, 4, 1)])
    for gds in (in_well, bare):
        parts, farthest = latchup.check(gds, CELL, 20.0)
        assert len(parts) == 1
        assert farthest == math.inf
        assert latchup.main([str(gds), "--cell", CELL]) == 1


def test_bad_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    no_n = draw(tmp_path / "no_n.gds", ties=[TIE], p_active=[(3, 0, 4, 1)])
    good = draw(tmp_path / "good.gds", ties=[TIE], n_active=[(3, 0, 4, 1)])
    assert latchup.main([str(tmp_path / "missing.gds"), "--cell", CELL]) == 2
    assert latchup.main([str(garbled), "--cell", CELL]) == 2
    assert latchup.main([str(good), "--cell", "nocell"]) == 2
    assert latchup.main([str(no_n), "--cell", CELL]) == 2
    assert latchup.main([str(good), "--cell", CELL]) == 0


def test_drawn_first_integrator_meets_lu_b(capsys):
    gds = ROOT / "build" / "layout" / "linsd_integ1.gds"
    assert gds.exists(), f"{gds} is missing: `make all` draws it"
    assert latchup.main([str(gds), "--cell", "linsd_integ1"]) == 0, capsys.readouterr().out
