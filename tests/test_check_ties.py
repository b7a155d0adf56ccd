"""Tests of the latch-up tie check."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "check_ties.py"
spec = importlib.util.spec_from_file_location("check_ties", SCRIPT)
check_ties = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_ties)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write_block(path, shapes, name=None):
    """Write one cell of (layer, x1, y1, x2, y2) boxes in um and return its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name or path.stem)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def ptap(x1, y1, x2, y2):
    """Return the boxes of a pSD-PWell tie."""
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def test_finger_tied_at_one_end(tmp_path):
    # A 20 um NMOS finger 0.45 above its tie reaches 20.45 um
    path = write_block(tmp_path / "block.gds", ptap(0, 0, 10, 0.6) + [(ACTIV, 2, 1.05, 2.8, 21.05)])
    found = check_ties.far_parts(path, "block")
    print(found)
    assert len(found) == 1
    x1, y1, x2, y2 = found[0]
    assert (x1, x2, y2) == pytest.approx((2.0, 2.8, 21.05))
    assert y1 == pytest.approx(20.6, abs=0.01)


def test_finger_tied_at_both_ends(tmp_path):
    shapes = ptap(0, 0, 10, 0.6) + ptap(0, 21.5, 10, 22.1) + [(ACTIV, 2, 1.05, 2.8, 21.05)]
    assert check_ties.far_parts(write_block(tmp_path / "block.gds", shapes), "block") == []


@pytest.mark.parametrize("top, far", [(20.5, False), (20.7, True), (40.0, True)])
def test_reach_is_twenty_um(tmp_path, top, far):
    # The finger's top lies top - 0.6 um from the tie
    path = write_block(tmp_path / "block.gds", ptap(0, 0, 10, 0.6) + [(ACTIV, 2, 1.0, 2.8, top)])
    assert bool(check_ties.far_parts(path, "block")) == far


@pytest.mark.parametrize("corner, far", [(12.0, False), (15.0, True)])
def test_reach_is_round_at_a_corner(tmp_path, corner, far):
    # A square reach would take a part 15 um across and 15 um up, 21.2 um away, as near
    shapes = ptap(0, 0, 1, 1) + [(ACTIV, 1 + corner, 1 + corner, 2 + corner, 2 + corner)]
    path = write_block(tmp_path / "block.gds", shapes)
    assert bool(check_ties.far_parts(path, "block")) == far


@pytest.mark.parametrize("order", [0, 1])
def test_each_tie_counts_in_either_order(tmp_path, order):
    # Two fingers, one near each of two ties 60 um apart, and a third near neither
    ties = [ptap(0, 0, 5, 0.6), ptap(0, 60, 5, 60.6)]
    shapes = ties[order] + ties[1 - order]
    shapes += [(ACTIV, 1, 1.0, 2, 15), (ACTIV, 1, 45, 2, 59.5), (ACTIV, 1, 29, 2, 31)]
    found = check_ties.far_parts(write_block(tmp_path / "block.gds", shapes), "block")
    assert len(found) == 1
    assert found[0][1] == pytest.approx(29.0)


def test_nwell_is_not_pwell(tmp_path):
    # N+ Activ in NWell is a well tie, not a device in PWell
    shapes = [(NWELL, 0, 0, 10, 40), (ACTIV, 1, 1, 9, 2), (ACTIV, 2, 10, 3, 30), (PSD, 1.9, 9.9, 3.1, 30.1)]
    assert check_ties.far_parts(write_block(tmp_path / "well.gds", shapes), "well") is None
    # P+ Activ inside NWell ties no substrate, so the NMOS beside the well has no tie
    shapes += [(ACTIV, 12, 26, 13, 30)]
    found = check_ties.far_parts(write_block(tmp_path / "block.gds", shapes), "block")
    print(found)
    assert found == [pytest.approx((12.0, 26.0, 13.0, 30.0))]


def test_main_fails_on_a_miss_and_passes_when_tied(tmp_path, capsys):
    far = write_block(tmp_path / "far.gds", ptap(0, 0, 10, 0.6) + [(ACTIV, 2, 1.05, 2.8, 21.05)])
    near = write_block(tmp_path / "near.gds", ptap(0, 0, 10, 0.6) + [(ACTIV, 2, 1.05, 2.8, 11.05)])
    assert check_ties.main([str(near), str(far)]) == 1
    assert "far LU.b: 1 parts beyond" in capsys.readouterr().out
    assert check_ties.main([str(near)]) == 0


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(check_ties.TieError, match="no such file"):
        check_ties.far_parts(tmp_path / "absent.gds", "absent")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(check_ties.TieError, match="unreadable"):
        check_ties.far_parts(garbled, "garbled")
    other = write_block(tmp_path / "block.gds", ptap(0, 0, 1, 1), name="other")
    with pytest.raises(check_ties.TieError, match="no cell block"):
        check_ties.far_parts(other, "block")
    empty = write_block(tmp_path / "empty.gds", [(NWELL, 0, 0, 5, 5)])
    with pytest.raises(check_ties.TieError, match="no Activ"):
        check_ties.far_parts(empty, "empty")
    assert check_ties.main([str(tmp_path / "absent.gds")]) == 1
    with pytest.raises(SystemExit):
        check_ties.main([])
