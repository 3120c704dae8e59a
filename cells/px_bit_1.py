# px_bit_1 plan: input gate and clocked feedback in the bottom half, forward inverter on top

SITES = 5

DIRECTIONS = {"D": "INPUT", "WL": "INPUT", "WL_B": "INPUT", "QB": "OUTPUT"}


def draw(cell):
    # ns goes up to the forward inverter on its own poly at the left side
    cell.column("sx", edge="left", net="ns")

    # feedback and input gate share ns; their gates cross, WL over WL_B at both columns
    cell.row("nb", ["VSS", "XMN3@qb", "nn", "XMN4@eb2", "ns", "XMN1@e1", "D"], after="sx")
    cell.row("pb", ["VDD", "XMP3@qb", "np", "XMP4@e2", "ns", "XMP1@eb1", "D"])

    # forward inverter, right of the feedback's QB column
    cell.row("pt", ["QB", "XMP2@s", "VDD"], contact_on_track=("QB", 3))
    cell.row("nt", ["QB", "XMN2@s", "VSS"])

    # WL in poly across the gap, pinned on track 2 clear of the QB column
    cell.poly_bar("e1", "e2", "bottom", level=8)
    cell.poly_contact("e2", "bottom", track=2, level=10, beside="qb")
    wl = cell.pad_metal("e2", "bottom")
    cell.pin("WL", wl, cell.landing_at("WL", cell.track(2), cell.level(10)))

    # WL_B in Metal1 under it, through the eb2 contact to track 2
    cell.poly_contact("eb2", "bottom", level=6)
    cell.poly_contact("eb1", "bottom", level=10)
    wl_b = [cell.pad_metal("eb1", "bottom")]
    x_high, y_high = cell.pad_centre("eb1", "bottom")
    wl_b += cell.wire("WL_B", "Metal1", (x_high, y_high), (x_high, cell.level(6)), (cell.track(2), cell.level(6)))
    cell.pin("WL_B", *wl_b, cell.landing_at("WL_B", cell.track(2), cell.level(6)))

    # D and ns across the gap in Metal2, ns on to the bridge
    cell.link("D", "bottom")
    x_s, _ = cell.link("ns", "bottom")
    cell.reach("sx", "bottom", 8, x_s)
    cell.poly_bar("sx", "s", "top", level=27)

    # QB back to the feedback gates
    cell.poly_contact("qb", "top", level=25)
    qb = cell.strip("QB", "top")
    cell.join(qb, cell.pad_metal("qb", "top"))
    cell.pin("QB", qb)

    # D pinned on track 4 over its NMOS drain
    d = cell.contact("D", "nb").bar
    cell.pin("D", d, cell.landing_at("D", cell.track(4), cell.level(4)))
