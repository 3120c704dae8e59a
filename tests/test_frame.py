import klayout.db as db
import pytest

from plexbit import kit
from plexbit.frame import Frame, dbu, layer_index, rail_keepout_faults, split_interval


def test_frame_sizes(frame):
    assert frame.site == dbu(0.48)
    assert frame.height == dbu(7.56)
    assert frame.rail == dbu(0.44)
    assert (frame.nwell_low, frame.nwell_high) == (dbu(1.75), dbu(5.81))
    assert (frame.track_x, frame.track_y) == (dbu(0.48), dbu(0.42))
    assert frame.height % frame.track_y == 0


def blank(frame, sites=4, breaks=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("frame_only")
    frame.draw(layout, cell, sites * frame.site, breaks)
    return layout, cell


def boxes(layout, cell, name):
    return [s.bbox() for s in cell.shapes(layer_index(layout, name)).each()]


def test_rails_and_taps(frame):
    layout, cell = blank(frame)
    rails = sorted(b.center().y for b in boxes(layout, cell, "Metal1.drawing"))
    assert rails == [0, frame.row, frame.height]
    contacts = boxes(layout, cell, "Cont.drawing")
    for _, y in frame.rails():
        assert sum(1 for c in contacts if c.center().y == y) == 4


def test_vdd_tap_broken_under_poly(frame):
    hole = (dbu(1.11), dbu(1.38))
    layout, cell = blank(frame, breaks=[hole])
    taps = [b for b in boxes(layout, cell, "Activ.drawing") if b.center().y == frame.row]
    assert [(b.left, b.right) for b in taps] == [(0, hole[0]), (hole[1], 4 * frame.site)]
    vdd = [c for c in boxes(layout, cell, "Cont.drawing") if c.center().y == frame.row]
    assert len(vdd) == 3
    assert all(c.right + dbu(0.07) <= hole[0] or c.left - dbu(0.07) >= hole[1] for c in vdd)


@pytest.mark.parametrize("piece, drawn", [(0.40, False), (0.41, True)])
def test_tap_piece_under_activ_area_dropped(frame, piece, drawn):
    # Act.d asks 0.122 um2, so a 0.30 um tall tap piece needs 0.407 um
    first = (dbu(0.3), dbu(0.6))
    second = (first[1] + dbu(piece), first[1] + dbu(piece) + dbu(0.3))
    layout, cell = blank(frame, sites=5, breaks=[first, second])
    taps = [(b.left, b.right) for b in boxes(layout, cell, "Activ.drawing") if b.center().y == frame.row]
    assert ((first[1], second[0]) in taps) == drawn
    activ = db.Region(boxes(layout, cell, "Activ.drawing"))
    contacts = db.Region([c for c in boxes(layout, cell, "Cont.drawing") if c.center().y == frame.row])
    assert (contacts.sized(dbu(0.07)) - activ).is_empty()


def test_tap_without_contact_refused(frame):
    with pytest.raises(ValueError, match="no room for a VDD tap contact"):
        blank(frame, sites=1, breaks=[(dbu(0.1), dbu(0.4))])


def test_split_interval():
    assert split_interval(0, 10, [(2, 3), (5, 7)]) == [(0, 2), (3, 5), (7, 10)]
    assert split_interval(0, 10, [(0, 4)]) == [(4, 10)]
    assert split_interval(0, 10, [(8, 12)]) == [(0, 8)]


# rail keep-out

def with_metal(frame, name, y0, y1):
    layout, cell = blank(frame)
    cell.shapes(layer_index(layout, name)).insert(db.Box(dbu(0.5), y0, dbu(0.9), y1))
    return layout, cell


@pytest.mark.parametrize("rail", [0, 1, 2])
def test_keepout_just_inside_above_refused(frame, rail):
    y = frame.rails()[rail][1]
    layout, cell = with_metal(frame, "Metal2.drawing", y + dbu(0.595), y + dbu(1.5))
    faults = rail_keepout_faults(layout, cell, frame)
    assert len(faults) == 1 and "0.595 um" in faults[0]


@pytest.mark.parametrize("rail", [0, 1, 2])
def test_keepout_just_inside_below_refused(frame, rail):
    y = frame.rails()[rail][1]
    layout, cell = with_metal(frame, "Metal2.drawing", y - dbu(1.5), y - dbu(0.595))
    assert len(rail_keepout_faults(layout, cell, frame)) == 1


@pytest.mark.parametrize("gap", [0.6, 0.605])
def test_keepout_at_and_just_outside_allowed(frame, gap):
    y = frame.row
    layout, cell = with_metal(frame, "Metal2.drawing", y + dbu(gap), y + dbu(1.5))
    assert rail_keepout_faults(layout, cell, frame) == []
    layout, cell = with_metal(frame, "Metal2.drawing", y - dbu(1.5), y - dbu(gap))
    assert rail_keepout_faults(layout, cell, frame) == []


def test_keepout_shape_across_rail_refused(frame):
    layout, cell = with_metal(frame, "Metal2.drawing", frame.row - dbu(1), frame.row + dbu(1))
    assert "0.0 um from the VDD rail" in rail_keepout_faults(layout, cell, frame)[0]


@pytest.mark.parametrize("name", ["Metal3.drawing", "Metal5.drawing", "Metal2.pin"])
def test_keepout_covers_upper_metals(frame, name):
    layout, cell = with_metal(frame, name, dbu(0.2), dbu(1.0))
    assert len(rail_keepout_faults(layout, cell, frame)) == 1


def test_metal1_is_not_kept_out(frame):
    layout, cell = blank(frame)
    assert rail_keepout_faults(layout, cell, frame) == []


# kit access

def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_unknown_layer():
    with pytest.raises(kit.KitError, match="Metal9"):
        kit.layer("Metal9.drawing")
