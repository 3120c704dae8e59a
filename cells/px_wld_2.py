# px_wld_2 plan: first stage in the bottom half, second stage of two fingers in the top half

from plexbit.cellspec import Arc, CellSpec

SITES = 4

DIRECTIONS = {"A": "INPUT", "WL": "OUTPUT", "WL_B": "OUTPUT"}

# Liberty view: both outputs switch on one edge of A
LIBERTY = CellSpec(
    outputs={"WL": "A", "WL_B": "!A"},
    arcs=(Arc("A", "WL", "positive_unate"), Arc("A", "WL_B", "negative_unate")),
    loads_ff=(1, 4, 8, 16, 32))


def draw(cell):
    # first stage, WL_B = !A
    cell.row("nb", ["VSS", "XMN1@a", "WL_B"], contact_on_track=("WL_B", 2))
    cell.row("pb", ["VDD", "XMP1@a", "WL_B"])

    # WL_B crosses the VDD rail on its own poly column and gates the second stage
    cell.column("b", right_of="pb")
    cell.row("pt", ["VDD", "XMP2@c", "WL", "XMP2@b", "VDD"])
    cell.row("nt", ["VSS", "XMN2@c", "WL", "XMN2@b", "VSS"])
    cell.poly_bar("b", "c", half="top")

    # gate contacts
    cell.poly_contact("a", half="bottom", track=1)
    cell.poly_contact("b", half="bottom")

    # pins
    wl_b = cell.strip("WL_B", "bottom")
    bridge = cell.pad_metal("b", "bottom")
    cell.pin("A", cell.pad_metal("a", "bottom", on_track=True))
    cell.pin("WL_B", wl_b, bridge, cell.join(wl_b, bridge))
    cell.pin("WL", cell.strip("WL", "top"))
