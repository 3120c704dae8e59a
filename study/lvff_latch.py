# lvff_latch plan: input gate and feedback NMOS in the bottom half, both inverters on top

SITES = 4

DIRECTIONS = {"D": "INPUT", "E": "INPUT", "E_B": "INPUT", "S": "INOUT", "QB": "OUTPUT"}


def draw(cell):
    # nfb crosses the VDD rail at the left side and S at the right, both on their own poly
    cell.column("nx", edge="left", net="nfb")
    cell.column("sx", edge="right", net="S")
    cell.row("pt", ["nfb", "XMP3@qb", "VDD", "XMP2@s", "QB"], after="nx")
    cell.row("nt", ["nfb", "XMN3@qb", "VSS", "XMN2@s", "QB"])

    # the input PMOS sits over its NMOS, the feedback NMOS left of them on S
    cell.row("nb", ["nfb", "XMN4@eb2", "S", "XMN1@e1", "D"])
    cell.row("pb", ["S", "XMP1@eb1", "D"], align=("eb1", "e1"))

    # E_B in poly from the feedback NMOS to the input PMOS, E below it
    cell.poly_contact("e1", "bottom", level=6)
    cell.poly_bar("eb2", "eb1", "bottom", level=9)
    cell.poly_contact("eb1", "bottom", level=12)

    # D and S across the gap in Metal2, S on to the bridge in Metal1
    cell.link("D", "bottom")
    x_s, _ = cell.link("S", "bottom")
    cell.reach("sx", "bottom", 9, x_s, layer="Metal1")

    # S from the bridge to the forward inverter's gate
    cell.poly_bar("sx", "s", "top", level=29)

    # nfb up the left side to the bridge, whose pad sits above the E_B bar to keep clear of eb2's
    # poly, and across the top half in Metal2
    bar = cell.contact("nfb", "nb").bar
    cell.poly_contact("nx", "bottom", level=12)
    cell.pad_metal("nx", "bottom")
    x_b, y_b = cell.pad_centre("nx", "bottom")
    cell.wire("nfb", "Metal1", (x_b, bar.center().y), (x_b, y_b))
    x_f, _ = cell.link("nfb", "top")
    cell.reach("nx", "top", 27, x_f)

    # QB across the top half and back to the second inverter's gate
    x_o, qb = cell.link("QB", "top", "Metal1")
    cell.reach("qb", "top", 25, x_o, layer="Metal1", from_layer="Metal1")

    cell.pin("D", cell.contact("D", "nb").bar)
    cell.pin("S", cell.contact("S", "nb").bar)
    cell.pin("E", cell.pad_metal("e1", "bottom"))
    cell.pin("E_B", cell.pad_metal("eb1", "bottom"))
    cell.pin("QB", *qb)
