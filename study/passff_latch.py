# passff_latch plan: input gate and keeper in the bottom half, forward inverter on top

SITES = 4

DIRECTIONS = {"D": "INPUT", "E": "INPUT", "E_B": "INPUT", "S": "INOUT", "QB": "OUTPUT"}


def draw(cell):
    # S crosses the VDD rail on its own poly at the left side
    cell.column("sx", edge="left", net="S")
    cell.row("pb", ["VDD", "XMP3@qb", "S", "XMP1@eb1", "D"], after="sx")
    cell.row("nb", ["S", "XMN1@e1", "D"], align=("e1", "eb1"))

    # forward inverter right of the keeper's gate, which carries QB down
    cell.row("pt", ["QB", "XMP2@s", "VDD"], after="qb")
    cell.row("nt", ["QB", "XMN2@s", "VSS"])

    # input gate: E from below, E_B from above
    cell.poly_contact("e1", "bottom", level=6)
    cell.poly_contact("eb1", "bottom", level=12)

    # D and S across the gap in Metal2, S on to the bridge in Metal1
    cell.link("D", "bottom")
    x_s, _ = cell.link("S", "bottom")
    cell.reach("sx", "bottom", 9, x_s, layer="Metal1")

    # QB down to the keeper; S over it to the inverter gate
    cell.poly_contact("qb", "top", level=26)
    qb = cell.strip("QB", "top")
    cell.pad_metal("qb", "top")
    cell.poly_bar("sx", "s", "top", level=29)

    cell.pin("D", cell.contact("D", "nb").bar)
    cell.pin("S", cell.contact("S", "nb").bar)
    cell.pin("E", cell.pad_metal("e1", "bottom"))
    cell.pin("E_B", cell.pad_metal("eb1", "bottom"))
    cell.pin("QB", qb)
