"""Routes, split columns, islands and the net check of the generator, on small plans."""

import textwrap

import klayout.db as db
import pytest

from plexbit import draw
from plexbit.frame import dbu, layer_index

# a transmission gate on S and an inverter from S to Y
SCHEMATIC = """* route test cell
.subckt rcell D E E_B S Y VDD VSS
XMN1 S E D VSS sg13_lv_nmos w={wn}u l=0.13u ng=1
XMP1 S E_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMN2 Y S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP2 Y S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
"""

# the gate of the transmission gate split at one column, S over the VDD rail on its own poly
BASE = """
cell.row("pb", ["D", "XMP1@eb", "S"], after="sx")
cell.row("nb", ["D", "XMN1@e", "S"], align=("e", "eb"))
cell.row("pt", ["Y", "XMP2@s", "VDD"], after="sx")
cell.row("nt", ["Y", "XMN2@s", "VSS"])
cell.poly_contact("e", "bottom", level={e_level})
cell.poly_contact("eb", "bottom", level=12)
cell.poly_contact("sx", "bottom", level=9)
cell.poly_bar("sx", "s", "top", level=27)
x_sx, y_sx = cell.pad_centre("sx", "bottom")
cell.pad_metal("sx", "bottom")
wide = cell.landing("Metal2")
(x_s, y_nb), (_, y_pb) = cell.via_on("S", "nb"), cell.via_on("S", "pb")
cell.wire("S", "Metal2", (x_s, y_nb), (x_s, y_pb), width=wide)
cell.via("S", x_s, y_sx)
cell.wire("S", "Metal1", (x_sx, y_sx), (x_s, y_sx))
cell.wire("D", "Metal2", cell.via_on("D", "nb"), cell.via_on("D", "pb"), width=wide)
low, high = cell.contact("Y", "pt").bar, cell.contact("Y", "nt").bar
cell.pin("Y", *cell.wire("Y", "Metal1", (low.center().x, low.center().y), (high.center().x, high.center().y)))
cell.pin("D", cell.contact("D", "nb").bar)
cell.pin("S", cell.contact("S", "nb").bar)
cell.pin("E", cell.pad_metal("e", "bottom"))
cell.pin("E_B", cell.pad_metal("eb", "bottom"))
"""


def build(tmp_path, extra="", sites=4, wn="0.50", e_level=6, base=BASE):
    (tmp_path / "rcell.spice").write_text(SCHEMATIC.format(wn=wn))
    body = base.format(e_level=e_level) + extra
    plan = ("SITES = {}\nDIRECTIONS = {{}}\n\n\ndef draw(cell):\n"
            "    cell.column(\"sx\", edge=\"left\", net=\"S\")\n{}").format(
                sites, textwrap.indent(textwrap.dedent(body), "    "))
    (tmp_path / "rcell.py").write_text(plan)
    return draw.build("rcell", cells_dir=tmp_path)


def region(cell, name):
    return db.Region(cell.top.shapes(layer_index(cell.layout, name)))


def test_split_column_and_bridge_draw(tmp_path):
    cell = build(tmp_path)
    assert cell.columns["e"] == cell.columns["eb"]
    assert cell.column_net["e"] == "E" and cell.column_net["eb"] == "E_B"
    poly = region(cell, "GatPoly.drawing").merged()
    x = cell.columns["e"]
    line = db.Region(db.Box(x - 1, 0, x + 1, cell.frame.row))
    assert (poly & line).count() == 2, "the split column must be two separate poly pieces"
    assert len(cell.vdd_breaks) == 1


def test_pad_level_outside_zone_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="not .* inside the bottom middle zone"):
        build(tmp_path, e_level=2)


def test_split_pads_too_close_refused(tmp_path):
    # E at level 10 comes within Gat.b of E_B at level 12 on the same column
    with pytest.raises(draw.PlanError, match="GatPoly of E and E_B closer than Gat.b"):
        build(tmp_path, e_level=10)


def test_wire_that_shorts_refused(tmp_path):
    extra = 'cell.wire("D", "Metal1", cell.pad_centre("e", "bottom"), cell.pad_centre("eb", "bottom"))\n'
    with pytest.raises(draw.PlanError, match="Metal1 shorts D to E"):
        build(tmp_path, extra)


def two_boxes(gap):
    # two free-standing Metal1 boxes of different nets in the empty right part of the top zone
    return (f'x, y = cell.width - {dbu(0.8)}, cell.level(28)\n'
            f'cell.box("Metal1.drawing", x - {dbu(0.5)}, y, x, y + {dbu(0.3)}, net="n1")\n'
            f'cell.box("Metal1.drawing", x + {gap}, y, x + {gap} + {dbu(0.5)}, y + {dbu(0.3)}, net="n2")\n')


def test_wire_spacing_just_under_rule_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="Metal1 of n1 and n2 closer than M1.b"):
        build(tmp_path, two_boxes(dbu(0.175)), sites=5)


def test_wire_spacing_at_rule_accepted(tmp_path):
    cell = build(tmp_path, two_boxes(dbu(0.18)), sites=5)
    assert len(cell.nets["Metal1"]) > 2


def test_notch_refused(tmp_path):
    # two pieces of one net with a 0.1 um gap between them
    extra = ('x, y = cell.pad_centre("eb", "bottom")\n'
             'w = cell.r("M1.a")\n'
             'cell.box("Metal1.drawing", x, y, x + 4 * w, y + 3 * w, net="E_B")\n'
             'cell.box("Metal1.drawing", x + 4 * w + cell.r("M1.b") // 2, y - 3 * w, x + 5 * w + cell.r("M1.b"), y + 3 * w, net="E_B")\n'
             'cell.box("Metal1.drawing", x, y + 3 * w, x + 5 * w + cell.r("M1.b"), y + 4 * w, net="E_B")\n')
    with pytest.raises(draw.PlanError, match="Metal1 of E_B has a notch under M1.b"):
        build(tmp_path, extra)


def test_small_metal_refused(tmp_path):
    extra = ('x, y = cell.pad_centre("eb", "bottom")\n'
             'cell.box("Metal2.drawing", x, y, x + cell.r("M2.a"), y + cell.r("M2.a"), net="lone")\n')
    with pytest.raises(draw.PlanError, match="Metal2 of lone .* under M2.d"):
        build(tmp_path, extra)


def test_vias_too_close_refused(tmp_path):
    extra = ('x, y = cell.pad_centre("eb", "bottom")\n'
             'cell.via("E_B", x, y)\n'
             'cell.via("E_B", x, y + cell.r("V1.a") + cell.r("V1.b") - 10)\n')
    with pytest.raises(draw.PlanError, match="closer than V1.b"):
        build(tmp_path, extra)


def test_crooked_wire_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="is not straight"):
        build(tmp_path, 'cell.wire("D", "Metal1", (0, 0), (100, 100))\n')


def test_metal_without_net_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="has no net"):
        build(tmp_path, 'cell.box("Metal1.drawing", 0, 0, 100, 100)\n')


def test_every_bar_meets_metal1_area(tmp_path):
    cell = build(tmp_path)
    area = cell.R["M1.d"] / cell.layout.dbu ** 2
    for items in cell.rows.values():
        for item in items:
            if item.kind == "contact":
                assert item.bar.area() >= area


STACK = """* stack test cell
.subckt scell A B Y VDD VSS
XMA Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB n1 B VSS VSS sg13_lv_nmos w={wb}u l=0.13u ng=1
.ends
"""


def stack(tmp_path, wb="0.30"):
    (tmp_path / "scell.spice").write_text(STACK.format(wb=wb))
    return draw.Cell("scell", draw.spice.read(tmp_path / "scell.spice", "scell"), 4)


def test_wide_and_narrow_gate_share_a_contact(tmp_path):
    cell = stack(tmp_path)
    items = cell.row("nb", ["Y", "XMA@a", "n1", "XMB@b", "VSS"])
    contact, narrow = items[2], items[3]
    assert contact.span == (narrow.y0, narrow.y1)
    tall, low = contact.activ
    assert tall.right == contact.x1 - cell.r("Gat.d")
    assert (low.bottom, low.top) == (narrow.y0, narrow.y1)
    for box in contact.contacts:
        assert box.bottom - narrow.y0 >= cell.r("Cnt.c") and narrow.y1 - box.top >= cell.r("Cnt.c")


def test_narrow_gate_that_cannot_hold_a_contact_refused(tmp_path):
    cell = stack(tmp_path, wb="0.20")
    with pytest.raises(draw.PlanError, match="too narrow to share a contact"):
        cell.row("nb", ["Y", "XMA@a", "n1", "XMB@b", "VSS"])


def test_gap_between_unequal_gates_refused(tmp_path):
    cell = stack(tmp_path)
    with pytest.raises(draw.PlanError, match="gap .* different widths"):
        cell.row("nb", ["Y", "XMA@a", "-", "XMB@b", "VSS"])


def test_break_makes_two_diffusions(tmp_path):
    (tmp_path / "rcell.spice").write_text(SCHEMATIC.format(wn="0.30"))
    cell = draw.Cell("rcell", draw.spice.read(tmp_path / "rcell.spice", "rcell"), 5)
    items = cell.row("nb", ["D", "XMN1@e", "S", "|", "VSS", "XMN2@s", "Y"])
    activ = region(cell, "Activ.drawing").merged()
    assert activ.count() == 2
    gap = items[4].x0 - items[2].x1
    assert gap == cell.r("Act.b")


def test_break_beside_a_gate_refused(tmp_path):
    (tmp_path / "rcell.spice").write_text(SCHEMATIC.format(wn="0.30"))
    cell = draw.Cell("rcell", draw.spice.read(tmp_path / "rcell.spice", "rcell"), 5)
    with pytest.raises(draw.PlanError, match="must start and end on a contact"):
        cell.row("nb", ["D", "XMN1@e", "|", "S", "XMN2@s", "Y"])


def test_edge_column_keeps_half_a_poly_space(tmp_path):
    cell = build(tmp_path)
    poly = region(cell, "GatPoly.drawing").merged()
    assert poly.bbox().left >= cell.r("Gat.b") // 2


def test_pin_in_two_pieces_is_labelled_twice(tmp_path):
    extra = 'cell.pin("S", cell.pad_metal("sx", "bottom"))\n'
    cell = build(tmp_path, extra)
    labels = [s.text_string for s in cell.top.shapes(layer_index(cell.layout, "Metal1.text")).each()]
    assert labels.count("S") == 2


def test_align_and_after_together_refused(tmp_path):
    base = BASE.replace('align=("e", "eb"))', 'align=("e", "eb"), after="sx")')
    with pytest.raises(draw.PlanError, match="align or after, not both"):
        build(tmp_path, base=base)


# two-input NAND: Y in the middle of the PMOS row and at the end of the NMOS stack
NAND = """* two-input NAND for plan tests
.subckt pnand A B Y VDD VSS
XMN1 nn A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMN2 Y B nn VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends
"""

NAND_PLAN = """SITES = 4
DIRECTIONS = {{"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}}


def draw(cell):
    cell.row("pb", ["VDD", "XMP1@a", "Y", "XMP2@b", "VDD"], contact_on_track=("Y", 2))
    cell.row("nb", ["VSS", "XMN1@a", "nn", "XMN2@b", "Y"])
    cell.poly_contact("a", "top", track=1, level=26)
    cell.poly_contact("b", "top", track=3, level=26)
    cell.pin("A", cell.pad_metal("a", "top", on_track=True))
    cell.pin("B", cell.pad_metal("b", "top", on_track=True))
    cell.pin("Y", cell.strip("Y", "bottom"{level}))
    {extra}
"""


def nand(tmp_path, level=", level=8", extra=""):
    (tmp_path / "pnand.spice").write_text(NAND)
    (tmp_path / "pnand.py").write_text(NAND_PLAN.format(level=level, extra=extra))
    return draw.build("pnand", cells_dir=tmp_path)


def net_region(cell, layer, net):
    return db.Region([box for box, name in cell.nets[layer] if name == net]).merged()


def test_nand_output_strip_joins_two_columns(tmp_path):
    cell = nand(tmp_path)
    y = net_region(cell, "Metal1", "Y")
    assert y.count() == 1
    contacts = [c for items in cell.rows.values() for item in items if item.net == "Y"
                for c in item.contacts]
    assert len({c.center().x for c in contacts}) == 2
    assert all(y.interacting(db.Region(c)).count() == 1 for c in contacts)

    # the strip keeps its track, the L meets it at the level
    strip = cell.pins["Y"][0]
    assert strip.center().x == cell.track(2)
    assert strip.bottom <= cell.level(8) - cell.r("M1.a") // 2


def test_nand_output_without_level_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="not in one column; a level joins them"):
        nand(tmp_path, level="")


def test_nand_output_level_outside_zone_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="not .* inside the bottom middle zone"):
        nand(tmp_path, level=", level=4")


def test_ell_shape(tmp_path):
    cell = nand(tmp_path)
    first = cell.contact("Y", "nb").bar
    strip = cell.pins["Y"][0]
    boxes = cell.ell("Y", first, strip, cell.level(9))
    half = cell.r("M1.a") // 2
    x0, x1 = first.center().x, strip.center().x
    assert boxes[0] == db.Box(x0 - half, first.center().y - half, x0 + half, cell.level(9) + half)
    assert boxes[1] == db.Box(x1 - half, cell.level(9) - half, x0 + half, cell.level(9) + half)


def test_ell_that_misses_its_end_refused(tmp_path):
    cell = nand(tmp_path)
    with pytest.raises(draw.PlanError, match="does not end in the shape"):
        cell.ell("Y", cell.contact("Y", "nb").bar, cell.pins["Y"][0], cell.level(4))


def test_ell_that_shorts_refused(tmp_path):
    # from the nb Y drain up and across the PMOS row's VDD contact
    extra = 'cell.ell("Y", cell.contact("Y", "nb").bar, cell.contact("VDD", "pb", 1).bar)'
    with pytest.raises(draw.PlanError, match="Metal1 shorts VDD to Y"):
        nand(tmp_path, extra=extra)


def ell_beside(gap):
    # an L of n1 down the right part of the top zone, with a box of n2 gap to the right of its leg
    return (f'x, y = cell.width - {dbu(0.8)}, cell.level(28)\n'
            f'first = cell.box("Metal1.drawing", x - {dbu(0.5)}, y, x, y + {dbu(0.3)}, net="n1")\n'
            f'second = cell.box("Metal1.drawing", x - {dbu(0.6)}, y - {dbu(1.0)}, x - {dbu(0.3)}, '
            f'y - {dbu(0.7)}, net="n1")\n'
            f'leg = cell.ell("n1", first, second)[0]\n'
            f'cell.box("Metal1.drawing", leg.right + {gap}, y - {dbu(0.8)}, leg.right + {gap} + {dbu(0.3)}, '
            f'y - {dbu(0.3)}, net="n2")\n')


def test_ell_too_close_refused(tmp_path):
    with pytest.raises(draw.PlanError, match="Metal1 of n1 and n2 closer than M1.b"):
        build(tmp_path, ell_beside(dbu(0.175)), sites=5)


def test_ell_at_spacing_accepted(tmp_path):
    cell = build(tmp_path, ell_beside(dbu(0.18)), sites=5)
    assert any(name == "n2" for _, name in cell.nets["Metal1"])


def test_pad_beside_a_column_keeps_poly_space(tmp_path):
    # on track 2 the pad would overlap column a's poly; beside moves it right
    extra = 'cell.poly_contact("b", "bottom", track=2, level=7, beside="a")'
    cell = nand(tmp_path, extra=extra)
    contact, _ = cell.pads[("b", "bottom")]
    pad_left = contact.left - cell.r("Cnt.d")
    assert pad_left - (cell.columns["a"] + cell.gate_length() // 2) == cell.r("Gat.b")


def test_landing_fits_a_via(tmp_path):
    cell = nand(tmp_path)
    box = cell.landing_at("Y", cell.track(2), cell.level(12))
    assert box.width() == cell.r("V1.a") + 2 * cell.r("V1.c")
    assert box.height() == cell.r("V1.a") + 2 * cell.r("V1.c1")


def test_metal_near_a_cell_side_refused(tmp_path):
    # a via whose Metal2 landing ends 0.1 um from the left side, where a mirrored neighbour's would
    # come within M2.b
    extra = 'cell.via("D", cell.r("V1.a") // 2 + cell.r("M2.c1") + 100, cell.level(8))\n'
    with pytest.raises(draw.PlanError, match="Metal2 of D .* within half of M2.b of a cell side"):
        build(tmp_path, extra)

