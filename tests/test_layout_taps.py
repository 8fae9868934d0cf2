# =============================================================================
# test_layout_taps.py  Known-answer tests of the tap contact check
# =============================================================================
import klayout.db as db
import pytest

from layout import taps


def drawing(*shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    return layout, cell


def test_contacted_tap_passes():
    layout, cell = drawing((taps.TAP, (0, 0, 1000, 500)), (taps.LICON, (100, 100, 270, 270)))
    assert taps.uncontacted(layout, cell) == []


def test_gate_region_joined_to_contacted_taps_passes():
    # Two contacted taps and the bare strip between them, as a varactor draws them
    layout, cell = drawing((taps.TAP, (0, 0, 500, 2000)), (taps.TAP, (500, 0, 680, 2000)), (taps.TAP, (680, 0, 1180, 2000)),
                           (taps.LICON, (100, 100, 270, 1900)), (taps.LICON, (910, 100, 1080, 1900)))
    assert taps.uncontacted(layout, cell) == []


@pytest.mark.parametrize("bare_first", [True, False])
def test_bare_tap_is_found_in_either_order(bare_first):
    contacted = [(taps.TAP, (0, 0, 1000, 500)), (taps.LICON, (100, 100, 270, 270))]
    bare = [(taps.TAP, (3000, 0, 3400, 800))]
    layout, cell = drawing(*(bare + contacted if bare_first else contacted + bare))
    found = taps.uncontacted(layout, cell)
    assert len(found) == 1
    assert (found[0].left, found[0].bottom, found[0].right, found[0].top) == pytest.approx((3.0, 0.0, 3.4, 0.8))


def test_contact_off_the_tap_does_not_count():
    layout, cell = drawing((taps.TAP, (0, 0, 1000, 500)), (taps.LICON, (2000, 100, 2170, 270)))
    assert len(taps.uncontacted(layout, cell)) == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        taps.main(tmp_path / "none.gds")
    assert "missing" in str(stop.value)


def test_gds_without_taps_fails(tmp_path):
    layout, cell = drawing(((68, 20), (0, 0, 1000, 1000)))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    with pytest.raises(SystemExit) as stop:
        taps.main(path)
    assert "no tap" in str(stop.value)


def test_bare_tap_in_gds_returns_failure(tmp_path):
    layout, cell = drawing((taps.TAP, (0, 0, 1000, 500)))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    assert taps.main(path) == 1
