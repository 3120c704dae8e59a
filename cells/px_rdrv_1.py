# px_rdrv_1 plan: both stacks in the bottom half, A and RE_B contacted over the VDD rail

from plexbit.cellspec import Arc, CellSpec, Enable

SITES = 3

DIRECTIONS = {"A": "INPUT", "RE": "INPUT", "RE_B": "INPUT", "Z": "OUTPUT"}

# Liberty view: Z driven while RE is high, its capacitance taken with the driver off
LIBERTY = CellSpec(
    outputs={"Z": "!A"},
    arcs=(Arc("A", "Z", "negative_unate", (("RE", 1), ("RE_B", 0))),),
    loads_ff=(1, 8, 16, 32, 64),
    partners={"RE": "RE_B", "RE_B": "RE"},
    three_state={"Z": "!RE"},
    enables=(Enable("RE", "Z", "positive_unate", (("A", 0),), (("A", 1),)),),
    off={"Z": (("A", 0), ("RE", 0), ("RE_B", 1))})


def draw(cell):
    # stacks, enable devices next to Z; RE and RE_B share one poly line, cut in the middle zone
    cell.row("nb", ["VSS", "XMN1@a", "-", "XMN2@re", "Z"])
    cell.row("pb", ["VDD", "XMP1@a", "-", "XMP2@reb", "Z"])

    # RE in the bottom zone, its pad clear of A's poly, pinned on track 1 over A's poly
    cell.poly_contact("re", "bottom", level=7, beside="a")
    re = cell.pad_metal("re", "bottom", upright=True)
    landing = cell.landing_at("RE", cell.track(1), cell.level(8))
    cell.pin("RE", re, landing, *cell.ell("RE", re, landing))

    # A and RE_B cross the VDD rail and are contacted in the empty top half, each pinned at two
    # track crossings
    cell.poly_contact("reb", "top", track=2, level=22)
    cell.poly_contact("a", "top", track=1, level=28)
    for net, column, track, level in (("RE_B", "reb", 2, 22), ("A", "a", 1, 28)):
        x = cell.track(track)
        cell.pin(net, cell.pad_metal(column, "top", on_track=True),
                 cell.landing_span(net, (x, cell.level(level)), (x, cell.level(level + 2))))

    # Z: both drains joined right of the RE pad, pinned on track 2 over the PMOS drain
    low, high = cell.contact("Z", "nb").bar, cell.contact("Z", "pb").bar
    x_z = re.right + cell.r("M1.b") + cell.r("M1.a") // 2
    end = cell.r("M1.a") // 2
    z = cell.wire("Z", "Metal1", (x_z, low.bottom + end), (x_z, high.top - end))[0]
    cell.pin("Z", low, high, z, cell.join(z, low), cell.join(z, high),
             cell.landing_span("Z", (cell.track(2), cell.level(12)), (cell.track(2), cell.level(14))))
