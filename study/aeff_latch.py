# aeff_latch plan: input device and feedback gate in the bottom half, both inverters on top

SITES = 4

DIRECTIONS = {"D": "INPUT", "E": "INPUT", "E_B": "INPUT", "S": "INOUT", "QB": "OUTPUT"}


def draw(cell):
    # both inverters share the supply contact
    cell.row("pt", ["QB", "XMP2@s", "VDD", "XMP3@qb", "nfb"])
    cell.row("nt", ["QB", "XMN2@s", "VSS", "XMN3@qb", "nfb"])

    # the feedback PMOS sits over its NMOS, right of the forward inverter's gate, which comes down
    # for S above the input device's gate
    cell.row("pb", ["S", "XMP4@e2", "nfb"], after="s")
    cell.row("nb", ["D", "XMN1@e1", "S", "XMN4@eb2", "nfb"], align=("eb2", "e2"))
    cell.column("nx", right_of="pb", net="nfb")

    # E in poly from the input device to the feedback PMOS, E_B below it
    cell.poly_contact("e1", "bottom", level=6)
    cell.poly_contact("eb2", "bottom", level=6)
    cell.poly_bar("e1", "e2", "bottom", level=9)

    # S and nfb across the gap in Metal2, S on to the inverter gate, nfb to the bridge. The S pad
    # is kept at its least size, because grown for area it leaves a notch beside the via's landing.
    x_s, _ = cell.link("S", "bottom")
    cell.reach("s", "bottom", 12, x_s, layer="Metal1", joined=True)
    x_f, _ = cell.link("nfb", "bottom")
    cell.reach("nx", "bottom", 12, x_f)

    # nfb across the top half in Metal2 to the bridge
    x_t, _ = cell.link("nfb", "top")
    cell.reach("nx", "top", 27, x_t)

    # QB across the top half and back to the second inverter's gate
    x_o, qb = cell.link("QB", "top", "Metal1")
    cell.reach("qb", "top", 27, x_o, layer="Metal1", from_layer="Metal1")

    cell.pin("D", cell.contact("D", "nb").bar)
    cell.pin("S", cell.contact("S", "nb").bar)
    cell.pin("E", cell.pad_metal("e1", "bottom"))
    cell.pin("E_B", cell.pad_metal("eb2", "bottom"))
    cell.pin("QB", *qb)
