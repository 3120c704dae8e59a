# px_wld_2 plan: WL's two stages in the top half, WL_B's inverter below on the same A column

from plexbit.cellspec import Arc, CellSpec

SITES = 5

DIRECTIONS = {"A": "INPUT", "WL": "OUTPUT", "WL_B": "OUTPUT"}

# Liberty view: both outputs switch on one edge of A
LIBERTY = CellSpec(
    outputs={"WL": "A", "WL_B": "!A"},
    arcs=(Arc("A", "WL", "positive_unate"), Arc("A", "WL_B", "negative_unate")),
    loads_ff=(1, 4, 8, 16, 32))


def draw(cell):
    # WL's stage on top: a small inverter onto nin, then two fingers onto WL
    cell.row("pt", ["nin", "XMP1@a", "VDD", "XMP2@c", "WL", "XMP2@d", "VDD"], contact_on_track=("WL", 3))
    cell.row("nt", ["nin", "XMN1@a", "VSS", "XMN2@c", "WL", "XMN2@d", "VSS"])
    cell.poly_bar("c", "d", half="top")

    # WL_B's inverter below on the same A column, which crosses the VDD rail
    cell.row("nb", ["VSS", "XMN3@a", "WL_B"])
    cell.row("pb", ["VDD", "XMP3@a", "WL_B"])

    # nin onto the second stage's poly, as near A's column as Gat.b allows
    cell.poly_contact("c", "top", next_to="a")
    x, y = cell.pad_centre("c", "top")
    low, high = cell.contact("nin", "pt").bar.center(), cell.contact("nin", "nt").bar.center()
    cell.pad_metal("c", "top", upright=True)
    cell.wire("nin", "Metal1", (low.x, low.y), (low.x, high.y))
    cell.wire("nin", "Metal1", (low.x, y), (x, y))

    # WL on track 3, a landing wide, to keep M1.b from nin's pad
    low, high = cell.contact("WL", "pt").bar, cell.contact("WL", "nt").bar
    wl = cell.wire("WL", "Metal1", (cell.track(3), low.center().y), (cell.track(3), high.center().y),
                   width=cell.landing_box(0, 0).width())
    cell.pin("WL", low, high, *wl)

    # WL_B on track 2; A from a poly stub under it, pinned on tracks 3 and 4
    cell.pin("WL_B", cell.strip("WL_B", "bottom"))
    cell.poly_contact("a", "bottom", track=3)
    _, y_a = cell.pad_centre("a", "bottom")
    cell.pin("A", cell.pad_metal("a", "bottom", on_track=True),
             cell.landing_span("A", (cell.track(3), y_a), (cell.track(4), y_a)))
