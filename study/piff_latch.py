# piff_latch plan: input gate and isolated keeper in the bottom half, forward inverter on top

SITES = 5

DIRECTIONS = {"D": "INPUT", "E": "INPUT", "E_B": "INPUT", "S": "INOUT", "QB": "OUTPUT"}


def draw(cell):
    # keeper stack beside the input gate on S; E runs from the input NMOS to the keeper's PMOS
    cell.row("pb", ["D", "XMP1@eb1", "S", "XMP4@e2", "-", "XMP3@qb", "VDD"])
    cell.row("nb", ["D", "XMN1@e1", "S"], align=("e1", "eb1"))
    cell.column("sx", right_of="pb", net="S")

    # forward inverter, its gate brought over the VDD rail on sx
    cell.row("pt", ["VDD", "XMP2@s", "QB"], contact_on_track=("QB", 2))
    cell.row("nt", ["VSS", "XMN2@s", "QB"])

    # E in poly from the input NMOS to the keeper, E_B above it
    cell.poly_contact("e1", "bottom", level=6)
    cell.poly_bar("e1", "e2", "bottom", level=8)
    cell.poly_contact("eb1", "bottom", level=11)

    # D and S across the gap in Metal2, S on to the bridge
    cell.link("D", "bottom")
    x_s, _ = cell.link("S", "bottom")
    cell.reach("sx", "bottom", 8, x_s)
    cell.poly_bar("sx", "s", "top", level=27)

    # QB back to the keeper's gate
    cell.poly_contact("qb", "top", level=25)
    qb = cell.strip("QB", "top")
    cell.join(qb, cell.pad_metal("qb", "top"))

    cell.pin("D", cell.contact("D", "nb").bar)
    cell.pin("S", cell.contact("S", "nb").bar)
    cell.pin("E", cell.pad_metal("e1", "bottom"))
    cell.pin("E_B", cell.pad_metal("eb1", "bottom"))
    cell.pin("QB", qb)
