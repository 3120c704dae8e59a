import re
from pathlib import Path

import klayout.db as db
import pytest

from plexbit import draw
from plexbit.frame import dbu, layer_index, rail_keepout_faults

ROOT = Path(__file__).resolve().parent.parent


def shapes(cell, name):
    return [s for s in cell.top.shapes(layer_index(cell.layout, name)).each()]


def test_wld_outline(wld, frame):
    assert wld.width == 5 * frame.site
    boundary = [s.bbox() for s in shapes(wld, "prBoundary.boundary")]
    assert boundary == [db.Box(0, 0, wld.width, frame.height)]


def test_wld_input_crosses_vdd(wld, frame):
    assert len(wld.vdd_breaks) == 1
    x = wld.columns["a"]
    poly = [s.bbox() for s in shapes(wld, "GatPoly.drawing")]
    assert any(b.left < x < b.right and b.bottom < frame.row < b.top for b in poly)


def test_wld_inner_pad_keeps_gat_b_from_a(wld):
    contact, net = wld.pads[("c", "top")]
    pad_left = contact.left - wld.r("Cnt.d")
    assert net == "nin"
    assert pad_left - (wld.columns["a"] + wld.gate_length() // 2) == wld.r("Gat.b")


@pytest.mark.parametrize("other, side", [(dbu(0.5), 1), (dbu(1.5), -1)])
def test_pad_next_to_a_column_on_either_side(tmp_path, other, side):
    cell = plan_cell(tmp_path)
    cell.columns.update(g=dbu(1.0), o=other)
    cell.column_net.update(g="A", o="B")
    contact = cell.poly_contact("g", "bottom", next_to="o")
    clear = cell.gate_length() // 2 + cell.r("Gat.b") + cell.r("Cnt.a") // 2 + cell.r("Cnt.d")
    assert contact.center().x == other + side * clear


def test_wld_labels(wld):
    labels = {s.text_string for s in shapes(wld, "Metal1.text")}
    assert labels == {"A", "WL", "WL_B", "VDD", "VSS"}


def pins_without_landing(cell, frame, nets):
    half_x = dbu(0.19) // 2 + dbu(0.01)
    half_y = dbu(0.19) // 2 + dbu(0.05)
    missing = []
    for net in nets:
        pins = db.Region([b for b in cell.pins[net]])
        found = False
        for box in cell.pins[net]:
            track = -(-box.left // frame.track_x) * frame.track_x
            while track <= box.right and not found:
                y = -(-box.bottom // frame.track_y) * frame.track_y
                while y <= box.top and not found:
                    landing = db.Region(db.Box(track - half_x, y - half_y, track + half_x, y + half_y))
                    found = (landing - pins).is_empty()
                    y += frame.track_y
                track += frame.track_x
        if not found:
            missing.append(net)
    return missing


def test_wld_pins_land_a_via_on_a_track(wld, frame):
    assert pins_without_landing(wld, frame, ("A", "WL", "WL_B")) == []


def test_wld_keeps_upper_metal_off_rails(wld, frame):
    assert rail_keepout_faults(wld.layout, wld.top, frame) == []


def test_rdrv_outline(rdrv, frame):
    assert rdrv.width == 3 * frame.site
    boundary = [s.bbox() for s in shapes(rdrv, "prBoundary.boundary")]
    assert boundary == [db.Box(0, 0, rdrv.width, frame.height)]


def test_rdrv_labels(rdrv):
    labels = {s.text_string for s in shapes(rdrv, "Metal1.text")}
    assert labels == {"A", "RE", "RE_B", "Z", "VDD", "VSS"}


def test_rdrv_pins_land_a_via_on_a_track(rdrv, frame):
    assert pins_without_landing(rdrv, frame, ("A", "RE", "RE_B", "Z")) == []


def test_rdrv_keeps_upper_metal_off_rails(rdrv, frame):
    assert rail_keepout_faults(rdrv.layout, rdrv.top, frame) == []


def test_rdrv_enable_devices_next_to_z(rdrv):
    # Z touches only the enable gates, so an idle driver hides its inner nodes
    for row in ("nb", "pb"):
        items = rdrv.rows[row]
        for i, item in enumerate(items):
            if item.kind == "contact" and item.net == "Z":
                neighbours = [items[j] for j in (i - 1, i + 1) if 0 <= j < len(items)]
                assert {n.net for n in neighbours if n.kind == "gate"} <= {"RE", "RE_B"}


def test_rdrv_re_and_re_b_split_on_one_line(rdrv):
    assert rdrv.columns["re"] == rdrv.columns["reb"]
    poly = db.Region([s.polygon for s in shapes(rdrv, "GatPoly.drawing")]).merged()
    x = rdrv.columns["re"]
    line = db.Region(db.Box(x - 1, 0, x + 1, rdrv.frame.row))
    assert (poly & line).count() == 2


def test_bit_outline(bit, frame):
    assert bit.width == 5 * frame.site
    boundary = [s.bbox() for s in shapes(bit, "prBoundary.boundary")]
    assert boundary == [db.Box(0, 0, bit.width, frame.height)]


def test_bit_labels(bit):
    labels = {s.text_string for s in shapes(bit, "Metal1.text")}
    assert labels == {"D", "WL", "WL_B", "QB", "VDD", "VSS"}


def test_bit_pins_land_a_via_on_a_track(bit, frame):
    assert pins_without_landing(bit, frame, ("D", "WL", "WL_B", "QB")) == []


def test_bit_keeps_upper_metal_off_rails(bit, frame):
    assert rail_keepout_faults(bit.layout, bit.top, frame) == []


def test_bit_keeps_metal2_off_its_sides(bit):
    metal2 = db.Region([s.polygon for s in shapes(bit, "Metal2.drawing")])
    assert metal2.bbox().left >= bit.r("M2.b") // 2
    assert metal2.bbox().right <= bit.width - bit.r("M2.b") // 2


def test_bit_feedback_gate_has_one_contact(bit):
    # the planted fault feedback_contact_removed takes this contact out
    pads = [column for column, _ in bit.pads if bit.column_net[column] == "QB"]
    assert pads == ["qb"]


def test_metal2_route_near_rail_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="from the VDD rail"):
        plan_cell(tmp_path, extra="cell.metal2(\"Y\", 3, 5, 8)")


def test_metal2_route_clear_of_rails(tmp_path):
    cell = plan_cell(tmp_path, extra="cell.metal2(\"Y\", 3, 2, 4)")
    metal2 = db.Region([s.polygon for s in shapes(cell, "Metal2.drawing")]).merged()
    assert metal2.count() == 1
    assert len(shapes(cell, "Via1.drawing")) == 2


def test_no_literal_dimension_in_drawing_code():
    allowed = {"DBU = 0.001", "RAIL_KEEPOUT_UM = 0.6"}
    files = [ROOT / "plexbit" / name for name in ("draw.py", "frame.py", "route.py")]
    files += sorted((ROOT / "cells").glob("*.py")) + sorted((ROOT / "study").glob("*.py"))
    for path in files:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split("#")[0].strip()
            if code in allowed:
                continue
            assert not re.search(r"(?<![\w.])\d+\.\d+", code), f"{path.name}:{number}: {line.strip()}"


# plan faults

SCHEMATIC = """* inverter for plan tests
.subckt pinv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng={ng}
XMP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends
"""

PLAN = """SITES = {sites}
DIRECTIONS = {{"A": "INPUT", "Y": "OUTPUT"}}


def draw(cell):
    cell.row("nb", {nb}, contact_on_track={anchor})
    cell.row("pb", ["VDD", "XMP@a", "Y"])
    cell.poly_contact("a", half="bottom", track={pad})
    cell.pin("A", cell.pad_metal("a", "bottom", on_track=True))
    cell.pin("Y", cell.strip("Y", "bottom"))
    {extra}
"""


def plan_cell(tmp_path, sites=4, nb='["VSS", "XMN@a", "Y"]', wn="0.7", ng=1, extra="",
              anchor='("Y", 3)', pad=2):
    (tmp_path / "pinv.spice").write_text(SCHEMATIC.format(wn=wn, ng=ng))
    (tmp_path / "pinv.py").write_text(PLAN.format(sites=sites, nb=nb, extra=extra, anchor=anchor, pad=pad))
    return draw.build("pinv", cells_dir=tmp_path)


def test_plan_inverter_draws(tmp_path):
    cell = plan_cell(tmp_path)
    assert cell.width == dbu(1.92)


def test_gate_pad_beside_output_strip_refused(tmp_path):
    # in 3 sites the A pad on track 1 ends 0.075 um from the Y strip
    with pytest.raises(draw.PlanError, match="Metal1 of A and Y closer than M1.b"):
        plan_cell(tmp_path, sites=3, anchor=None, pad=1)


def test_plan_row_too_wide(tmp_path):
    with pytest.raises(draw.PlanError, match="does not fit"):
        plan_cell(tmp_path, sites=1)


def test_plan_device_in_wrong_row(tmp_path):
    with pytest.raises(draw.PlanError, match="not a nMOS"):
        plan_cell(tmp_path, nb='["VSS", "XMP@a", "Y"]')


def test_plan_gate_between_wrong_nets(tmp_path):
    with pytest.raises(draw.PlanError, match="sits between"):
        plan_cell(tmp_path, nb='["VDD", "XMN@a", "Y"]')


def test_plan_fingers_missing(tmp_path):
    with pytest.raises(draw.PlanError, match="ng=2"):
        plan_cell(tmp_path, wn="1.4", ng=2)


def test_plan_nmos_too_wide_for_its_row(tmp_path):
    with pytest.raises(draw.PlanError, match="reaches the NWell"):
        plan_cell(tmp_path, wn="1.2")


def test_plan_unknown_item(tmp_path):
    with pytest.raises(draw.PlanError, match="neither a device nor a net"):
        plan_cell(tmp_path, nb='["VSS", "XMQ@a", "Y"]')


def test_narrow_device_keeps_contacts_inside_activ(tmp_path):
    cell = plan_cell(tmp_path, wn="0.15")
    activ = db.Region([s.polygon for s in shapes(cell, "Activ.drawing")])
    poly = db.Region([s.polygon for s in shapes(cell, "GatPoly.drawing")])
    contacts = db.Region([s.polygon for s in shapes(cell, "Cont.drawing")]) - poly
    assert not contacts.is_empty()
    assert (contacts.sized(dbu(0.07)) - activ).is_empty()


def test_strip_refuses_contacts_in_two_columns(tmp_path):
    with pytest.raises(draw.PlanError, match="not in one column"):
        plan_cell(tmp_path, sites=4, nb='["Y", "XMN@a", "VSS", "XMN@b", "Y"]', wn="1.2", ng=2,
                  anchor=None)


@pytest.mark.parametrize("name, sites", [("tgff_latch", 5), ("passff_latch", 4), ("piff_latch", 5),
                                         ("aeff_latch", 4), ("lvff_latch", 4), ("nedff_latch", 5)])
def test_study_candidates_draw(name, sites, frame):
    cell = draw.build(name, cells_dir=ROOT / "study", frame=frame)
    assert cell.width == sites * frame.site
    assert rail_keepout_faults(cell.layout, cell.top, frame) == []
