# nedff_latch plan: input gate and feedback PMOS in the bottom half, both inverters on top

SITES = 5

DIRECTIONS = {"D": "INPUT", "E": "INPUT", "E_B": "INPUT", "S": "INOUT", "QB": "OUTPUT"}


def draw(cell):
    # both inverters share the supply contact
    cell.row("pt", ["QB", "XMP2@s", "VDD", "XMP3@qb", "nfb"])
    cell.row("nt", ["QB", "XMN2@s", "VSS", "XMN3@qb", "nfb"])

    # the forward inverter's gate comes down left of the bottom rows for S; nfb crosses at the right
    cell.row("pb", ["D", "XMP1@eb1", "S", "XMP4@e2", "nfb"], after="s")
    cell.row("nb", ["D", "XMN1@e1", "S"], align=("e1", "eb1"))
    cell.column("nx", right_of="pb", net="nfb")

    # E in poly from the input NMOS to the feedback PMOS, E_B above it
    cell.poly_contact("e1", "bottom", level=6)
    cell.poly_bar("e1", "e2", "bottom", level=9)
    cell.poly_contact("eb1", "bottom", level=12)

    # D and S across the gap in Metal2, S on to the inverter gate in Metal1
    cell.link("D", "bottom")
    x_s, _ = cell.link("S", "bottom")
    cell.reach("s", "bottom", 9, x_s, layer="Metal1")

    # nfb from the feedback PMOS to the bridge, and across the top half in Metal2
    bar = cell.contact("nfb", "pb").bar
    cell.poly_contact("nx", "bottom", level=9)
    cell.pad_metal("nx", "bottom")
    x_b, y_b = cell.pad_centre("nx", "bottom")
    cell.wire("nfb", "Metal1", (bar.center().x, bar.center().y), (x_b, bar.center().y), width=bar.height())
    cell.wire("nfb", "Metal1", (x_b, bar.center().y), (x_b, y_b))
    x_f, _ = cell.link("nfb", "top")
    cell.reach("nx", "top", 27, x_f)

    # QB across the top half and back to the second inverter's gate
    x_o, qb = cell.link("QB", "top", "Metal1")
    cell.reach("qb", "top", 27, x_o, layer="Metal1", from_layer="Metal1")

    cell.pin("D", cell.contact("D", "nb").bar)
    cell.pin("S", cell.contact("S", "nb").bar)
    cell.pin("E", cell.pad_metal("e1", "bottom"))
    cell.pin("E_B", cell.pad_metal("eb1", "bottom"))
    cell.pin("QB", *qb)
