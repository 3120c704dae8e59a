# px_bit_1 plan: input gate and clocked feedback in the bottom half, forward inverter on top

from plexbit.cellspec import Arc, CellSpec, Enable

SITES = 5

DIRECTIONS = {"D": "INPUT", "WL": "INPUT", "WL_B": "INPUT", "QB": "OUTPUT"}

# Liberty view: a latch open while WL is high, storing !QB on ns
LIBERTY = CellSpec(
    outputs={"QB": "IQN"},
    arcs=(Arc("D", "QB", "negative_unate", (("WL", 1), ("WL_B", 0))),),
    loads_ff=(1, 2, 4, 8, 16),
    partners={"WL": "WL_B", "WL_B": "WL"},
    enables=(Enable("WL", "QB", "non_unate", (("D", 0),), (("D", 1),), "rising_edge", "ns"),),
    latch={"enable": "WL", "data": "D", "node": "ns", "output": "QB"})


def draw(cell):
    # ns goes up to the forward inverter on its own poly at the left side
    cell.column("sx", edge="left", net="ns")

    # feedback and input gate share ns; their gates cross, WL over WL_B at both columns
    cell.row("nb", ["VSS", "XMN3@qb", "nn", "XMN4@eb2", "ns", "XMN1@e1", "D"], after="sx")
    cell.row("pb", ["VDD", "XMP3@qb", "np", "XMP4@e2", "ns", "XMP1@eb1", "D"])

    # forward inverter, right of the feedback's QB column
    cell.row("pt", ["QB", "XMP2@s", "VDD"], contact_on_track=("QB", 3))
    cell.row("nt", ["QB", "XMN2@s", "VSS"])

    # Metal2 stays off tracks 1 and 2, so that the wordline pins keep their landings free:
    # D and ns cross the gap on tracks 3 and 4, and ns reaches its bridge in Metal1
    cell.link("D", "bottom")
    x_s, _ = cell.link("ns", "bottom")
    cell.reach("sx", "bottom", 8, x_s, layer="Metal1", joined=True)
    cell.poly_bar("sx", "s", "top", level=27)

    # WL in poly across the gap, contacted above the ns wire and pinned on tracks 1 and 2
    cell.poly_bar("e1", "e2", "bottom", level=8)
    cell.poly_contact("e2", "bottom", track=2, level=12, beside="qb")
    x_wl, y_wl = cell.pad_centre("e2", "bottom")
    wl = [cell.pad_metal("e2", "bottom")]
    wl += cell.wire("WL", "Metal1", (cell.track(1), y_wl), (x_wl, y_wl))
    cell.pin("WL", *wl, cell.landing_span("WL", (cell.track(1), y_wl), (cell.track(2), y_wl)))

    # WL_B in Metal1 below it, from the eb1 contact on track 4 down and across to tracks 1 and 2
    cell.poly_contact("eb2", "bottom", level=6)
    cell.poly_contact("eb1", "bottom", track=4, level=10)
    x_high, y_high = cell.pad_centre("eb1", "bottom")
    wl_b = [cell.pad_metal("eb1", "bottom")]
    wl_b += cell.wire("WL_B", "Metal1", (x_high, y_high), (x_high, cell.level(6)), (cell.track(1), cell.level(6)))
    cell.pin("WL_B", *wl_b, cell.landing_span("WL_B", (cell.track(1), cell.level(6)), (cell.track(2), cell.level(6))))

    # QB back to the feedback gates
    cell.poly_contact("qb", "top", level=25)
    qb = cell.strip("QB", "top")
    cell.join(qb, cell.pad_metal("qb", "top"))
    cell.pin("QB", qb)

    # D pinned on track 4 over both its drains, under its own Metal2
    low, high = cell.contact("D", "nb").bar, cell.contact("D", "pb").bar
    cell.pin("D", low, high, *(cell.landing_at("D", cell.track(4), cell.level(k)) for k in (4, 14)))
