# lvff_latch plan: NMOS pass and feedback devices in the bottom half, both inverters on top

SITES = 4

DIRECTIONS = {"D": "INPUT", "E": "INPUT", "E_B": "INPUT", "S": "INOUT", "QB": "OUTPUT"}


def draw(cell):
    # both inverters share the supply contact; nfb crosses the VDD rail on its own poly
    cell.row("pt", ["QB", "XMP2@s", "VDD", "XMP3@qb", "nfb"])
    cell.row("nt", ["QB", "XMN2@s", "VSS", "XMN3@qb", "nfb"])
    cell.column("nx", right_of="pt", net="nfb")

    # the bottom half has no PMOS, so the forward inverter's gate comes straight down for S
    cell.row("nb", ["D", "XMN1@e1", "S", "XMN4@eb2", "nfb"])
    cell.poly_contact("e1", "bottom", level=6)
    cell.poly_contact("eb2", "bottom", level=6)
    cell.poly_contact("nx", "bottom", level=6)

    # S up to the inverter gate in Metal2
    x_s, y_nb = cell.via_on("S", "nb")
    cell.wire("S", "Metal2", (x_s, y_nb), (x_s, cell.level(10)), width=cell.landing("Metal2"))
    cell.reach("s", "bottom", 10, x_s)

    # nfb from the bottom contact to the bridge, and across the top half in Metal2
    bar = cell.contact("nfb", "nb").bar
    x_b, y_b = cell.pad_centre("nx", "bottom")
    cell.pad_metal("nx", "bottom")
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
    cell.pin("E_B", cell.pad_metal("eb2", "bottom"))
    cell.pin("QB", *qb)
