import klayout.db as db
import pytest

from plexbit import draw, lef
from plexbit.frame import dbu

# pins that keep a single landing on the tracks; the router reaches them off the tracks too, which
# the pin-access run counts
SINGLE = {("px_rdrv_1", "RE"): "the supply straps of the tall stack close the tracks above and below"}


def drawn(tmp_path, name, frame, change=None):
    cell = draw.build(name, frame=frame)
    if change:
        change(cell)
    path = tmp_path / f"{name}.gds"
    cell.layout.write(str(path))
    return lef.landings(path, name, frame)


CASES = [("px_bit_1", pin) for pin in ("D", "WL", "WL_B", "QB")] + \
        [("px_rdrv_1", pin) for pin in ("A", "RE", "RE_B", "Z")] + \
        [("px_wld_2", pin) for pin in ("A", "WL", "WL_B")]


@pytest.mark.parametrize("name, pin", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=SINGLE[case])) if case in SINGLE
    else case for case in CASES])
def test_two_landings(tmp_path, frame, name, pin):
    found = drawn(tmp_path, name, frame)
    assert len(found[pin]) >= 2, found[pin]


def test_bit_landings_where_drawn(tmp_path, frame):
    found = drawn(tmp_path, "px_bit_1", frame)
    assert found["WL"] == [(0.48, 2.52), (0.96, 2.52)]
    assert found["WL_B"] == [(0.48, 1.26), (0.96, 1.26)]
    assert found["D"] == [(1.92, 0.84), (1.92, 2.94)]


@pytest.mark.parametrize("gap, count", [(0.21, 2), (0.205, 1)])
def test_metal2_space_at_limit(tmp_path, frame, gap, count):
    """Metal2 of another net at M2.b from the upright via's Metal2 leaves the landing; 5 nm nearer
    takes it, because the sideways via reaches further still."""
    def change(cell):
        upright, sideways = lef.via1_shapes(cell.frame)
        left_edge = dbu(0.48) + max(upright[1].left, sideways[1].left) - dbu(gap)
        cell.shapes("Metal2.drawing").insert(db.Box(left_edge - dbu(0.2), dbu(2.0), left_edge, dbu(3.0)))
    found = drawn(tmp_path, "px_bit_1", frame, change)
    assert len(found["WL"]) == count
    faults = lef.landing_faults(found)
    assert (faults == ["WL has 1 Via1 landing(s) on the block's tracks, fewer than 2"]) == (count == 1)


def test_own_metal2_keeps_landing(tmp_path, frame):
    assert len(drawn(tmp_path, "px_bit_1", frame)["D"]) == 2


def test_faults_worst_first():
    found = {"A": [(0.48, 1.0)], "B": [], "C": [(1, 1), (2, 2)]}
    assert lef.landing_faults(found) == ["B has 0 Via1 landing(s) on the block's tracks, fewer than 2",
                                         "A has 1 Via1 landing(s) on the block's tracks, fewer than 2"]
    assert lef.landing_faults({"B": [], "A": [(0, 0)]})[0].startswith("B")


def test_missing_cell_refused(tmp_path, frame):
    path = tmp_path / "px_bit_1.gds"
    draw.build("px_bit_1", frame=frame).layout.write(str(path))
    with pytest.raises(lef.LefError, match="no cell px_wld_2"):
        lef.landings(path, "px_wld_2", frame)


def test_garbled_gds_fails(tmp_path, frame):
    path = tmp_path / "px_bit_1.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(Exception):
        lef.landings(path, "px_bit_1", frame)
