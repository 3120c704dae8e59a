"""The double-height Plexbit frame: rails, substrate and well taps, NWell band, implant and boundary.

Every cell is two kit rows tall, with VSS rails at the bottom and top and VDD in the middle. The
top half is the bottom half mirrored about the VDD rail. Sizes come from the kit's LEF and GDS and
from the rule table; nothing here is a literal dimension but the rail keep-out of the design.
"""

import functools

import klayout.db as db

from plexbit import kit
from plexbit.rules import load as load_rules

DBU = 0.001

# Metal2 and above stay this far from a rail's centre line, because the block's power grid drops
# via stacks onto the rails wherever a strap crosses a row and their landings short cell metal
RAIL_KEEPOUT_UM = 0.6

UPPER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def dbu(value_um):
    return int(round(value_um / DBU))


def um(value_dbu):
    return round(value_dbu * DBU, 3)


class Frame:
    """Frame geometry in database units (1 nm)."""

    def __init__(self, rules=None):
        R = rules or load_rules()
        self.rules = R
        site_w, row_h = kit.core_site()
        self.site = dbu(site_w)
        self.row = dbu(row_h)
        self.height = 2 * self.row
        self.rail = dbu(kit.rail_width())
        self.track_x = dbu(kit.routing_pitch("Metal2"))
        self.track_y = dbu(kit.routing_pitch("Metal1"))
        self.nwell_low = dbu(kit.nwell_edge())
        self.nwell_high = self.height - self.nwell_low
        self.keepout = dbu(RAIL_KEEPOUT_UM)

        # tap stripes: one contact row, enclosed by Activ
        self.tap_half = dbu(R["Cnt.a"] / 2 + R["Cnt.c"])
        self.cont = dbu(R["Cnt.a"])

        # implant edges: pSD stops short of the n+ well tap, reaches past the p+ substrate tap
        self.psd_to_ntap = dbu(R["pSD.d1"])
        self.psd_over_ptap = dbu(R["pSD.c1"])
        # pSD reaches past the cell sides to enclose p+ Activ drawn half a space from the side
        self.psd_side = max(0, dbu(R["pSD.c"] - R["Act.b"] / 2))
        # NWell reaches past the cell sides, as in the kit's rows, to enclose the well tap
        self.nwell_side = dbu(R["NW.e"])

    def rails(self):
        return [("VSS", 0), ("VDD", self.row), ("VSS", self.height)]

    def mirror(self, y):
        """Bottom-half y to the top half, about the VDD rail."""
        return self.height - y

    def tap_pieces(self, width, breaks):
        """x intervals of tap Activ between the breaks, each long enough for Act.a and Act.d."""
        least = max(dbu(self.rules["Act.a"]), -(-self.rules["Act.d"] // (2 * self.tap_half * DBU ** 2)))
        return [(x0, x1) for x0, x1 in split_interval(0, width, sorted(breaks)) if x1 - x0 >= least]

    def tap_contacts(self, width, breaks):
        """x centres of tap contacts on the site pitch that lie inside a drawn tap piece."""
        enclosure = dbu(self.rules["Cnt.c"])
        half = self.cont // 2
        pieces = self.tap_pieces(width, breaks)
        centres = []
        x = self.site // 2
        while x < width:
            left, right = x - half - enclosure, x + half + enclosure
            if any(x0 <= left and right <= x1 for x0, x1 in pieces):
                centres.append(x)
            x += self.site
        return centres

    def draw(self, layout, cell, width, vdd_breaks=()):
        """Rails, taps, NWell, pSD over the substrate taps and the boundary of a cell `width` wide.

        vdd_breaks are x intervals where poly crosses the VDD rail; the n+ tap is left out there.
        """
        L = functools.partial(layer_index, layout)
        shapes = lambda name: cell.shapes(L(name))
        half_rail = self.rail // 2

        # rails
        for net, y in self.rails():
            box = db.Box(0, y - half_rail, width, y + half_rail)
            shapes("Metal1.drawing").insert(box)
            shapes("Metal1.pin").insert(box)
            shapes("Metal1.text").insert(db.Text(net, db.Trans(width // 2, y)))

        # taps
        for net, y in self.rails():
            breaks = vdd_breaks if net == "VDD" else ()
            for x0, x1 in self.tap_pieces(width, breaks):
                shapes("Activ.drawing").insert(db.Box(x0, y - self.tap_half, x1, y + self.tap_half))
            centres = self.tap_contacts(width, breaks)
            if not centres:
                raise ValueError(f"cell {cell.name} has no room for a {net} tap contact")
            for x in centres:
                shapes("Cont.drawing").insert(db.Box(x - self.cont // 2, y - self.cont // 2,
                                                     x + self.cont // 2, y + self.cont // 2))
            if net == "VSS":
                reach = self.tap_half + self.psd_over_ptap
                shapes("pSD.drawing").insert(db.Box(-self.psd_side, y - reach,
                                                    width + self.psd_side, y + reach))

        # well and boundary
        shapes("NWell.drawing").insert(db.Box(-self.nwell_side, self.nwell_low,
                                              width + self.nwell_side, self.nwell_high))
        shapes("prBoundary.boundary").insert(db.Box(0, 0, width, self.height))


def layer_index(layout, name):
    number, datatype = kit.layer(name)
    return layout.layer(number, datatype)


def split_interval(start, end, holes):
    pieces, x = [], start
    for h0, h1 in holes:
        if h0 > x:
            pieces.append((x, min(h0, end)))
        x = max(x, h1)
    if x < end:
        pieces.append((x, end))
    return pieces


def rail_keepout_faults(layout, cell, frame=None):
    """Shapes on Metal2 and above that come within the keep-out of a rail's centre line."""
    frame = frame or Frame()
    faults = []
    for metal in UPPER_METALS:
        for purpose in ("drawing", "pin"):
            name = f"{metal}.{purpose}"
            if name not in kit.layers():
                continue
            index = layout.find_layer(*kit.layer(name))
            if index is None:
                continue
            for shape in cell.begin_shapes_rec(index).each():
                box = shape.shape().bbox().transformed(shape.trans())
                for net, y in frame.rails():
                    distance = max(box.bottom - y, y - box.top, 0)
                    if distance < frame.keepout:
                        faults.append(f"{name} at {um(box.left)},{um(box.bottom)};{um(box.right)},"
                                      f"{um(box.top)} is {um(distance)} um from the {net} rail at "
                                      f"y = {um(y)}, inside the {um(frame.keepout)} um keep-out")
    return faults
