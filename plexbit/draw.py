"""Draws a Plexbit cell from its schematic and its plan with klayout.db.

A plan names, for each of the four device rows (nb, pb, pt, nt from the bottom), the chain of
diffusions and gates from left to right, and then the gate contacts, strips, wires and pins. Widths come
from the schematic and every coordinate from the rule table and the frame, so a resized device
moves its neighbours without touching the plan. Gates in one column share a poly line; a column
that has poly in both halves runs across the VDD rail, and the n+ tap is left out there.
"""

import importlib.util
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from plexbit import kit
from plexbit import spice
from plexbit.frame import DBU, Frame, dbu, layer_index, rail_keepout_faults, um
from plexbit.route import NET_RULES, Routes

ROWS = ("nb", "pb", "pt", "nt")
KIND = {"nb": "n", "pb": "p", "pt": "p", "nt": "n"}
HALF = {"nb": "bottom", "pb": "bottom", "pt": "top", "nt": "top"}
SUPPLY = {"n": "VSS", "p": "VDD"}
GAP = "-"
BREAK = "|"


class PlanError(ValueError):
    pass


@dataclass
class Item:
    kind: str            # contact, gate, gap or break
    net: str = ""
    device: object = None
    column: str = ""
    x0: int = 0
    x1: int = 0
    y0: int = 0
    y1: int = 0
    contacts: list = field(default_factory=list)
    bar: object = None
    activ: list = field(default_factory=list)
    span: tuple = (0, 0)

    @property
    def xc(self):
        return (self.x0 + self.x1) // 2


class Cell(Routes):
    """The drawing of one cell; a plan calls its methods."""

    def __init__(self, name, schematic, sites, frame=None):
        self.name = name
        self.schematic = schematic
        self.frame = frame or Frame()
        self.R = self.frame.rules
        self.width = sites * self.frame.site
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.rows = {}
        self.columns = {}
        self.column_net = {}
        self.pads = {}
        self.pins = {}
        self.fingers = {}
        self.vdd_breaks = []
        self.bars = {}
        self.nets = {}

    # rule values in database units
    def r(self, name):
        return dbu(self.R[name])

    def shapes(self, name):
        return self.top.shapes(layer_index(self.layout, name))

    def error(self, text):
        return PlanError(f"{self.name}: {text}")

    def box(self, name, x0, y0, x1, y1, net=None):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes(name).insert(shape)
        layer, _, purpose = name.partition(".")
        if layer in NET_RULES and purpose == "drawing":
            if net is None:
                raise self.error(f"{name} at {um(shape.left)},{um(shape.bottom)} has no net")
            self.nets.setdefault(layer, []).append((shape, net))
        return shape

    def net_of(self, shape):
        for layer in self.nets.values():
            for box, net in layer:
                if box == shape:
                    return net
        raise self.error(f"shape at {um(shape.left)},{um(shape.bottom)} was not drawn with a net")

    # device rows, vertical

    def activ_limits(self):
        """Lowest NMOS Activ edge and highest PMOS Activ edge of the bottom half."""
        f = self.frame
        n_low = max(f.tap_half + self.r("Act.b"),
                    f.tap_half + f.psd_over_ptap + self.r("pSD.j"),
                    f.tap_half + self.r("Gat.d") + self.r("Gat.c"))
        p_high = min(f.row - f.tap_half - f.psd_to_ntap - self.r("pSD.i"),
                     f.row - f.tap_half - self.r("Gat.d") - self.r("Gat.c"))
        return n_low, p_high

    def place_vertical(self, row, item, height):
        n_low, p_high = self.activ_limits()
        f = self.frame
        if row == "nb":
            item.y0, item.y1 = n_low, n_low + height
        elif row == "pb":
            item.y0, item.y1 = p_high - height, p_high
        elif row == "pt":
            item.y0, item.y1 = f.mirror(p_high), f.mirror(p_high) + height
        else:
            item.y0, item.y1 = f.mirror(n_low) - height, f.mirror(n_low)
        if KIND[row] == "n":
            low, high = (item.y0, item.y1) if row == "nb" else (f.mirror(item.y1), f.mirror(item.y0))
            if high > f.nwell_low - self.r("NW.d"):
                raise PlanError(f"{self.name}: {row} Activ {um(height)} um tall reaches the NWell")
        else:
            low = item.y0 if row == "pb" else f.mirror(item.y1)
            if low < f.nwell_low + self.r("NW.c"):
                raise PlanError(f"{self.name}: {row} Activ {um(height)} um tall leaves the NWell")

    # device rows, horizontal

    def row(self, row, chain, contact_on_track=None, align=None, after=None):
        """Place a chain of diffusions and gates in a device row.

        chain items: a net name is a contacted diffusion, DEVICE or DEVICE@COLUMN a gate, '-' an
        uncontacted gap in a series stack, '|' a break between two diffusions (Act.b). The chain
        lines up with any column that is placed already, else puts the first contact of net on
        Metal2 track k (contact_on_track=(net, k)), else starts half an Activ space from the left
        side. align=(mine, placed) puts this chain's column mine over the placed column, for two
        gates of different nets in one line; after=COLUMN starts the chain Gat.d right of it.
        """
        if row not in ROWS or row in self.rows:
            raise PlanError(f"{self.name}: row {row} unknown or placed twice")
        items = [self.parse(row, text) for text in chain]
        for i, item in enumerate(items):
            outer = i in (0, len(items) - 1) or BREAK in (chain[i - 1], chain[i + 1])
            if outer and item.kind != "contact":
                raise PlanError(f"{self.name}: each diffusion of row {row} must start and end on "
                                f"a contact")

        # widths and offsets from the chain's left edge
        contact_end = self.r("Cnt.c") + self.r("Cnt.a") + self.r("Cnt.f")
        contact_mid = 2 * self.r("Cnt.f") + self.r("Cnt.a")
        x = 0
        for i, item in enumerate(items):
            if item.kind == "gate":
                width = dbu(item.device.l)
            elif item.kind == "gap":
                width = self.r("Gat.b")
            elif item.kind == "break":
                width = self.r("Act.b")
            else:
                width = contact_end if any(self.at_end(items, item)) else contact_mid
            item.x0, item.x1 = x, x + width
            x += width

        # shift
        shift = None
        if align and after:
            raise self.error(f"row {row} takes align or after, not both")
        if align:
            mine, placed = align
            gate = next((i for i in items if i.kind == "gate" and i.column == mine), None)
            if gate is None or placed not in self.columns:
                raise self.error(f"row {row} cannot put column {mine} over {placed}")
            shift = self.columns[placed] - gate.xc
        if after:
            shift = self.columns[after] + self.gate_length() // 2 + self.r("Gat.d")
        for item in items if shift is None else ():
            if item.kind == "gate" and item.column in self.columns:
                shift = self.columns[item.column] - item.xc
                break
        if shift is None and contact_on_track:
            net, track = contact_on_track
            first = next(i for i in items if i.kind == "contact" and i.net == net)
            centre = self.contact_centre(items, first)
            shift = self.track(track) - centre
        if shift is None:
            shift = self.r("Act.b") // 2
        for item in items:
            item.x0 += shift
            item.x1 += shift
        if items[0].x0 < self.r("Act.b") // 2 or items[-1].x1 > self.width - self.r("Act.b") // 2:
            raise PlanError(f"{self.name}: row {row} does not fit in {um(self.width)} um")

        # heights
        for i, item in enumerate(items):
            if item.kind == "break":
                continue
            if item.kind == "gate":
                height = dbu(item.device.finger)
            else:
                near = [items[j] for j in (i - 1, i + 1) if 0 <= j < len(items) and items[j].kind == "gate"]
                height = max(dbu(n.device.finger) for n in near)
                if item.kind == "contact":
                    height = max(height, self.r("Cnt.a") + 2 * self.r("Cnt.c"))
            self.place_vertical(row, item, height)
            if item.kind == "gap" and len({dbu(n.device.finger) for n in near}) > 1:
                raise self.error(f"the uncontacted gap in row {row} lies between gates of "
                                 f"different widths")

        # a diffusion between a wide and a narrow gate keeps Gat.d from the narrow gate's poly
        for i, item in enumerate(items):
            item.activ = [db.Box(item.x0, item.y0, item.x1, item.y1)]
            item.span = (item.y0, item.y1)
            if item.kind != "contact" or any(self.at_end(items, item)):
                continue
            left, right = items[i - 1], items[i + 1]
            if left.y1 - left.y0 == right.y1 - right.y0:
                continue
            narrow = min((left, right), key=lambda g: g.y1 - g.y0)
            if narrow.y1 - narrow.y0 < self.r("Cnt.a") + 2 * self.r("Cnt.c"):
                raise self.error(f"{narrow.device.name} in row {row} is too narrow to share a "
                                 f"contact with a wider gate")
            gap = self.r("Gat.d")
            x0, x1 = (item.x0, item.x1 - gap) if narrow is right else (item.x0 + gap, item.x1)
            item.activ = [db.Box(x0, item.y0, x1, item.y1),
                          db.Box(item.x0, narrow.y0, item.x1, narrow.y1)]
            item.span = (narrow.y0, narrow.y1)

        self.check_terminals(row, items)
        for item in items:
            if item.kind == "gate" and item.column:
                self.columns.setdefault(item.column, item.xc)
                if self.columns[item.column] != item.xc:
                    raise PlanError(f"{self.name}: column {item.column} misaligned in row {row}")
                if self.column_net.setdefault(item.column, item.device.gate) != item.device.gate:
                    raise PlanError(f"{self.name}: column {item.column} joins two gate nets")
        self.rows[row] = items
        self.draw_row(row, items)
        return items

    @staticmethod
    def at_end(items, item):
        """(left, right): whether a contact ends its diffusion on either side."""
        i = next(k for k, other in enumerate(items) if other is item)
        return (i == 0 or items[i - 1].kind == "break", i == len(items) - 1 or items[i + 1].kind == "break")

    def contact_centre(self, items, item):
        left, right = self.at_end(items, item)
        if left:
            return item.x0 + self.r("Cnt.c") + self.r("Cnt.a") // 2
        if right:
            return item.x1 - self.r("Cnt.c") - self.r("Cnt.a") // 2
        return item.xc

    def parse(self, row, text):
        if text == GAP:
            return Item("gap")
        if text == BREAK:
            return Item("break")
        name, _, column = text.partition("@")
        device = self.schematic.devices.get(name) or self.schematic.devices.get("X" + name)
        if device is None:
            if name in self.schematic.ports or name.startswith("n"):
                return Item("contact", net=name)
            raise PlanError(f"{self.name}: '{text}' in row {row} is neither a device nor a net")
        if device.kind != KIND[row]:
            raise PlanError(f"{self.name}: {device.name} is not a {KIND[row]}MOS for row {row}")
        self.fingers[device.name] = self.fingers.get(device.name, 0) + 1
        return Item("gate", net=device.gate, device=device, column=column or f"{row}.{device.name}")

    def check_terminals(self, row, items):
        for i, item in enumerate(items):
            if item.kind != "gate":
                continue
            sides = {items[i - 1].net, items[i + 1].net} - {""}
            terminals = {item.device.drain, item.device.source}
            if not sides <= terminals:
                raise PlanError(f"{self.name}: {item.device.name} in row {row} sits between "
                                f"{sorted(sides)}, its terminals are {sorted(terminals)}")

    def column(self, name, right_of=None, left_of=None, edge=None, net=None):
        """A poly column that carries no gate where it is placed.

        It sits just right of row right_of, just left of row left_of, or at the left or right
        side of the cell (edge), half a poly space in. net names its net before a gate does.
        """
        half_l = self.gate_length() // 2
        if right_of:
            x = self.rows[right_of][-1].x1 + self.r("Gat.d") + half_l
        elif left_of:
            x = self.rows[left_of][0].x0 - self.r("Gat.d") - half_l
        elif edge in ("left", "right"):
            inset = self.r("Gat.b") // 2 + half_l
            x = inset if edge == "left" else self.width - inset
        else:
            raise self.error(f"column {name} needs right_of, left_of or edge")
        self.columns[name] = x
        if net:
            self.column_net[name] = net
        return x

    def gate_length(self):
        lengths = {dbu(d.l) for d in self.schematic.devices.values()}
        return max(lengths)

    # gate contacts and poly

    def middle_zone(self, half):
        """Bottom and top of the space between a half's two device rows."""
        n_low, p_high = self.activ_limits()
        f = self.frame
        low_row, high_row = ("nb", "pb") if half == "bottom" else ("pt", "nt")
        low = [i.y1 for i in self.rows.get(low_row, []) if i.kind != "break"]
        high = [i.y0 for i in self.rows.get(high_row, []) if i.kind != "break"]
        default_low, default_high = (n_low, p_high) if half == "bottom" else (f.mirror(p_high), f.mirror(n_low))
        return (max(low, default=default_low), min(high, default=default_high))

    def zone_y(self, half, level, margin):
        """y of a routing level in a half's middle zone, at least margin clear of both rows."""
        zone_low, zone_high = self.middle_zone(half)
        y = self.level(level)
        if not zone_low + margin <= y <= zone_high - margin:
            raise self.error(f"level {level} (y {um(y)}) is not {um(margin)} um inside the {half} "
                             f"middle zone, {um(zone_low)} to {um(zone_high)}")
        return y

    def poly_contact(self, column, half, track=None, level=None, beside=None, next_to=None):
        """Gate contact on a column in a half's middle zone.

        track puts it on a Metal2 track with a poly stub from the column; level puts it at that
        routing level rather than on the track nearest the zone's centre; beside=COLUMN moves it
        away from that column's poly until the two keep Gat.b, and next_to=COLUMN puts it exactly
        Gat.b from that column's poly, on this column's side.
        """
        zone_low, zone_high = self.middle_zone(half)
        c = self.r("Cnt.a")
        margin = self.r("Cnt.e") + c // 2
        if level is not None:
            y = self.zone_y(half, level, margin)
        else:
            low, high = zone_low + margin, zone_high - margin
            if low > high:
                raise PlanError(f"{self.name}: no room for a gate contact in the {half} half")
            centre = (zone_low + zone_high) // 2
            pitch = self.frame.track_y
            on_track = round(centre / pitch) * pitch
            y = on_track if low <= on_track <= high else centre
        x = self.columns[column] if track is None else self.track(track)
        clear = self.gate_length() // 2 + self.r("Gat.b") + c // 2 + self.r("Cnt.d")
        if beside is not None:
            other = self.columns[beside]
            x = max(x, other + clear) if other < x else min(x, other - clear)
        if next_to is not None:
            other = self.columns[next_to]
            x = other + clear if other < x else other - clear
        # a pad beside the cell side moves in, so that a neighbour's poly keeps Gat.b from it
        inset = self.r("Gat.b") // 2 + c // 2 + self.r("Cnt.d")
        x = min(max(x, inset), self.width - inset)
        net = self.column_net.get(column)
        if net is None:
            raise PlanError(f"{self.name}: column {column} has no gate to contact")
        if (column, half) in self.pads:
            raise self.error(f"column {column} has a gate contact in the {half} half already")
        contact = db.Box(x - c // 2, y - c // 2, x + c // 2, y + c // 2)
        self.pads[(column, half)] = (contact, net)
        return contact

    def poly_bar(self, first, second, half, level=None):
        """Poly joining two columns across a half's middle zone, at its centre or at a level."""
        if self.column_net[first] != self.column_net[second]:
            raise PlanError(f"{self.name}: poly bar joins {first} and {second} of different nets")
        zone_low, zone_high = self.middle_zone(half)
        if level is None:
            y = (zone_low + zone_high) // 2
        else:
            y = self.zone_y(half, level, self.r("Gat.d") + self.r("Gat.a") // 2)
        half_l = self.gate_length() // 2
        half_a = self.r("Gat.a") // 2
        x0, x1 = sorted((self.columns[first], self.columns[second]))
        for column in (first, second):
            self.bars.setdefault(column, []).append((y - half_a, y + half_a))
        self.box("GatPoly.drawing", x0 - half_l, y - half_a, x1 + half_l, y + half_a,
                 net=self.column_net[first])

    def draw_poly(self):
        endcap = self.r("Gat.c")
        half_l = self.gate_length() // 2
        for column, x in self.columns.items():
            spans = list(self.bars.get(column, []))
            for row, items in self.rows.items():
                for item in items:
                    if item.kind == "gate" and item.column == column:
                        spans.append((item.y0 - endcap, item.y1 + endcap))
            for (c, half), (contact, _) in self.pads.items():
                if c == column:
                    spans.append((contact.bottom, contact.top))
            if not spans:
                continue
            y0, y1 = min(s[0] for s in spans), max(s[1] for s in spans)
            self.box("GatPoly.drawing", x - half_l, y0, x + half_l, y1, net=self.column_net[column])
            if y0 < self.frame.row < y1:
                gap = self.r("Gat.d")
                self.vdd_breaks.append((x - half_l - gap, x + half_l + gap))
            self.check_poly_clear(column, x - half_l, x + half_l, y0, y1)

        # pads and their contacts
        enclosure = self.r("Cnt.d")
        for (column, half), (contact, net) in self.pads.items():
            x = self.columns[column]
            pad = contact.enlarged(enclosure, enclosure)
            self.box("GatPoly.drawing", min(pad.left, x - half_l), pad.bottom,
                     max(pad.right, x + half_l), pad.top, net=net)
            self.box("Cont.drawing", contact.left, contact.bottom, contact.right, contact.top)

    def check_poly_clear(self, column, x0, x1, y0, y1):
        """A column's poly may cross only its own gates' Activ."""
        gap = self.r("Gat.d")
        for row, items in self.rows.items():
            if any(item.kind == "gate" and item.column == column for item in items):
                continue
            for item in items:
                if item.kind == "break":
                    continue
                if item.x0 - gap < x1 and x0 < item.x1 + gap and item.y0 - gap < y1 and y0 < item.y1 + gap:
                    raise PlanError(f"{self.name}: column {column} runs over Activ in row {row}")

    # diffusion, contacts and metal

    def draw_row(self, row, items):
        c = self.r("Cnt.a")
        space = self.r("Cnt.b")
        enclosure = self.r("Cnt.c")
        endcap = self.r("M1.c1")
        region = db.Region()
        for item in items:
            for box in item.activ if item.kind != "break" else ():
                region.insert(box)
        region.merge()
        for polygon in region.each():
            self.shapes("Activ.drawing").insert(polygon)
        for item in items:
            if item.kind != "contact":
                continue
            x = self.contact_centre(items, item)
            low, high = item.span
            usable = high - low - 2 * enclosure
            count = max(1, (usable + space) // (c + space))
            span = count * c + (count - 1) * space
            y = (low + high - span) // 2
            for _ in range(count):
                box = db.Box(x - c // 2, y, x + c // 2, y + c)
                self.box("Cont.drawing", box.left, box.bottom, box.right, box.top)
                item.contacts.append(box)
                y += c + space
            first, last = item.contacts[0], item.contacts[-1]
            bar = db.Box(first.left, first.bottom - endcap, last.right, last.top + endcap)
            item.bar = self.box("Metal1.drawing", *self.min_area(bar, endcap), net=item.net)
            if item.net == SUPPLY[KIND[row]]:
                self.strap(row, item)

    def min_area(self, box, widen):
        """A Metal1 box grown to M1.d: first wider by widen on each side, then taller."""
        area = self.R["M1.d"] / self.layout.dbu ** 2
        if box.area() >= area:
            return box.left, box.bottom, box.right, box.top
        box = box.enlarged(widen, 0)
        step = 2 * dbu(kit.manufacturing_grid())
        missing = max(0, area / box.width() - box.height())
        box = box.enlarged(0, math.ceil(missing / step) * step // 2)
        return box.left, box.bottom, box.right, box.top

    def strap(self, row, item):
        """Metal1 from a supply diffusion's contacts to its rail."""
        bar = item.bar
        rail = {"nb": 0, "pb": self.frame.row, "pt": self.frame.row, "nt": self.frame.height}[row]
        box = self.box("Metal1.drawing", bar.left, min(bar.bottom, rail), bar.right, max(bar.top, rail),
                       net=item.net)
        self.pins.setdefault(item.net, []).append(box)

    def contacts_of(self, net, half):
        return [item for row, items in self.rows.items() if HALF[row] == half
                for item in items if item.kind == "contact" and item.net == net]

    # pins

    def pin(self, net, *boxes):
        if net not in self.schematic.ports:
            raise PlanError(f"{self.name}: pin {net} is not a port of the schematic")
        self.pins.setdefault(net, []).extend(boxes)

    def finish(self):
        for name, device in self.schematic.devices.items():
            if self.fingers.get(name, 0) != device.ng:
                raise PlanError(f"{self.name}: {name} has ng={device.ng} but "
                                f"{self.fingers.get(name, 0)} fingers are placed")
        self.draw_poly()
        self.draw_implant()
        self.frame.draw(self.layout, self.top, self.width, self.vdd_breaks)
        for net, boxes in self.pins.items():
            for box in boxes:
                self.shapes("Metal1.pin").insert(box)
            if net in ("VDD", "VSS"):
                continue
            for piece in db.Region(boxes).merged().each():
                centre = next(b.center() for b in boxes if piece.inside(b.center()))
                self.shapes("Metal1.text").insert(db.Text(net, db.Trans(centre.x, centre.y)))
        missing = set(self.schematic.ports) - set(self.pins) - {"VDD", "VSS"}
        if missing:
            raise PlanError(f"{self.name}: ports without a pin: {sorted(missing)}")
        faults = self.side_faults()
        half_rail = self.frame.rail // 2
        for net, y in self.frame.rails():
            self.nets["Metal1"].append((db.Box(0, y - half_rail, self.width, y + half_rail), net))
        faults += rail_keepout_faults(self.layout, self.top, self.frame) + self.net_faults()
        if faults:
            raise PlanError(f"{self.name}: " + "; ".join(faults))

    def draw_implant(self):
        """pSD over each half's PMOS row, from the n+ tap to past the far gate edge."""
        f = self.frame
        for half, row in (("bottom", "pb"), ("top", "pt")):
            items = [i for i in self.rows.get(row, []) if i.kind != "break"]
            if not items:
                continue
            tap_edge = f.row - f.tap_half - f.psd_to_ntap
            if half == "bottom":
                far = min(i.y0 for i in items) - self.r("pSD.i")
                y0, y1 = far, tap_edge
                n_gates = [i.y1 for i in self.rows.get("nb", []) if i.kind == "gate"]
                clear = all(y0 - top >= self.r("pSD.j") for top in n_gates)
            else:
                far = max(i.y1 for i in items) + self.r("pSD.i")
                y0, y1 = f.mirror(tap_edge), far
                n_gates = [i.y0 for i in self.rows.get("nt", []) if i.kind == "gate"]
                clear = all(bottom - y1 >= self.r("pSD.j") for bottom in n_gates)
            if not clear:
                raise PlanError(f"{self.name}: pSD of row {row} comes too near an NMOS gate")
            self.box("pSD.drawing", -f.psd_side, y0, self.width + f.psd_side, y1)


def load_plan(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem.replace("-", "_"), path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name, cells_dir="cells", frame=None):
    """Draw cell `name` from cells/NAME.spice and cells/NAME.py; returns the Cell."""
    cells_dir = Path(cells_dir)
    schematic = spice.read(cells_dir / f"{name}.spice", name)
    plan = load_plan(cells_dir / f"{name}.py")
    cell = Cell(name, schematic, plan.SITES, frame)
    plan.draw(cell)
    cell.finish()
    return cell
