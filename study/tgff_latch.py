# tgff_latch plan: input gate and clocked feedback in the bottom half, forward inverter on top

SITES = 5

DIRECTIONS = {"D": "INPUT", "E": "INPUT", "E_B": "INPUT", "S": "INOUT", "QB": "OUTPUT"}


def draw(cell):
    # the input gate and the feedback share S; their gates cross, E over E_B at both columns
    cell.row("nb", ["D", "XMN1@e1", "S", "XMN4@eb2", "nn", "XMN3@qb", "VSS"])
    cell.row("pb", ["D", "XMP1@eb1", "S", "XMP4@e2", "np", "XMP3@qb", "VDD"])
    cell.column("sx", right_of="pb", net="S")

    # forward inverter, its gate brought over the VDD rail on sx
    cell.row("pt", ["VDD", "XMP2@s", "QB"], contact_on_track=("QB", 2))
    cell.row("nt", ["VSS", "XMN2@s", "QB"])

    # E in poly across the gap, E_B in Metal1 over it
    cell.poly_bar("e1", "e2", "bottom", level=8)
    cell.poly_contact("eb2", "bottom", level=6)
    cell.poly_contact("eb1", "bottom", level=10)
    cell.poly_contact("e2", "bottom", level=10)
    e_b = cell.pad_metal("eb2", "bottom")
    cell.pad_metal("eb1", "bottom")
    (x_low, y_low), (x_high, y_high) = cell.pad_centre("eb2", "bottom"), cell.pad_centre("eb1", "bottom")
    cell.wire("E_B", "Metal1", (x_high, y_high), (x_high, y_low), (x_low, y_low))

    # D and S across the gap in Metal2, S on to the bridge
    cell.link("D", "bottom")
    x_s, _ = cell.link("S", "bottom")
    bridge = cell.reach("sx", "bottom", 8, x_s)
    cell.poly_bar("sx", "s", "top", level=27)

    # QB back to the feedback gates
    cell.poly_contact("qb", "top", level=25)
    qb = cell.strip("QB", "top")
    cell.join(qb, cell.pad_metal("qb", "top"))

    cell.pin("D", cell.contact("D", "nb").bar)
    cell.pin("S", cell.contact("S", "nb").bar, bridge)
    cell.pin("E", cell.pad_metal("e2", "bottom"))
    cell.pin("E_B", e_b)
    cell.pin("QB", qb)
