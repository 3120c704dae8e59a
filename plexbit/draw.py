"""Draws a Plexbit cell from its schematic and its plan with klayout.db.

A plan names, for each of the four device rows (nb, pb, pt, nt from the bottom), the chain of
diffusions and gates from left to right, and then the gate contacts, strips and pins. Widths come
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

ROWS = ("nb", "pb", "pt", "nt")
KIND = {"nb": "n", "pb": "p", "pt": "p", "nt": "n"}
HALF = {"nb": "bottom", "pb": "bottom", "pt": "top", "nt": "top"}
SUPPLY = {"n": "VSS", "p": "VDD"}
GAP = "-"


class PlanError(ValueError):
    pass


@dataclass
class Item:
    kind: str            # contact, gate or gap
    net: str = ""
    device: object = None
    column: str = ""
    x0: int = 0
    x1: int = 0
    y0: int = 0
    y1: int = 0
    contacts: list = field(default_factory=list)
    bar: object = None

    @property
    def xc(self):
        return (self.x0 + self.x1) // 2


class Cell:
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
        self.metal1 = []

    # rule values in database units
    def r(self, name):
        return dbu(self.R[name])

    def shapes(self, name):
        return self.top.shapes(layer_index(self.layout, name))

    def box(self, name, x0, y0, x1, y1):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes(name).insert(shape)
        if name == "Metal1.drawing":
            self.metal1.append(shape)
        return shape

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

    def row(self, row, chain, contact_on_track=None):
        """Place a chain of diffusions and gates in a device row.

        chain items: a net name is a contacted diffusion, DEVICE or DEVICE@COLUMN a gate, '-' an
        uncontacted gap in a series stack. The chain lines up with any column that is placed
        already, else puts the first contact of net on Metal2 track k (contact_on_track=(net, k)),
        else starts half an Activ space from the left side.
        """
        if row not in ROWS or row in self.rows:
            raise PlanError(f"{self.name}: row {row} unknown or placed twice")
        items = [self.parse(row, text) for text in chain]
        if items[0].kind != "contact" or items[-1].kind != "contact":
            raise PlanError(f"{self.name}: row {row} must start and end on a contacted diffusion")

        # widths and offsets from the chain's left edge
        contact_end = self.r("Cnt.c") + self.r("Cnt.a") + self.r("Cnt.f")
        contact_mid = 2 * self.r("Cnt.f") + self.r("Cnt.a")
        x = 0
        for i, item in enumerate(items):
            if item.kind == "gate":
                width = dbu(item.device.l)
            elif item.kind == "gap":
                width = self.r("Gat.b")
            else:
                width = contact_end if i in (0, len(items) - 1) else contact_mid
            item.x0, item.x1 = x, x + width
            x += width

        # shift
        shift = None
        for item in items:
            if item.kind == "gate" and item.column in self.columns:
                shift = self.columns[item.column] - item.xc
                break
        if shift is None and contact_on_track:
            net, track = contact_on_track
            first = next(i for i in items if i.kind == "contact" and i.net == net)
            centre = self.contact_centre(items, first)
            shift = track * self.frame.track_x - centre
        if shift is None:
            shift = self.r("Act.b") // 2
        for item in items:
            item.x0 += shift
            item.x1 += shift
        if items[0].x0 < self.r("Act.b") // 2 or items[-1].x1 > self.width - self.r("Act.b") // 2:
            raise PlanError(f"{self.name}: row {row} does not fit in {um(self.width)} um")

        # heights
        for i, item in enumerate(items):
            if item.kind == "gate":
                height = dbu(item.device.finger)
            else:
                near = [items[j] for j in (i - 1, i + 1) if 0 <= j < len(items) and items[j].kind == "gate"]
                height = max(dbu(n.device.finger) for n in near)
                if item.kind == "contact":
                    height = max(height, self.r("Cnt.a") + 2 * self.r("Cnt.c"))
            self.place_vertical(row, item, height)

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

    def contact_centre(self, items, item):
        if item is items[0]:
            return item.x0 + self.r("Cnt.c") + self.r("Cnt.a") // 2
        if item is items[-1]:
            return item.x1 - self.r("Cnt.c") - self.r("Cnt.a") // 2
        return item.xc

    def parse(self, row, text):
        if text == GAP:
            return Item("gap")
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

    def column(self, name, right_of):
        """A poly column that carries no gate in `right_of`'s half, placed just right of that row."""
        edge = self.rows[right_of][-1].x1
        self.columns[name] = edge + self.r("Gat.d") + self.gate_length() // 2
        return self.columns[name]

    def gate_length(self):
        lengths = {dbu(d.l) for d in self.schematic.devices.values()}
        return max(lengths)

    # gate contacts and poly

    def middle_zone(self, half):
        low_row, high_row = ("nb", "pb") if half == "bottom" else ("pt", "nt")
        return (max(i.y1 for i in self.rows[low_row]), min(i.y0 for i in self.rows[high_row]))

    def poly_contact(self, column, half, track=None):
        """Gate contact on a column in a half's middle zone, on Metal2 track `track` if given."""
        zone_low, zone_high = self.middle_zone(half)
        c = self.r("Cnt.a")
        low, high = zone_low + self.r("Cnt.e") + c // 2, zone_high - self.r("Cnt.e") - c // 2
        if low > high:
            raise PlanError(f"{self.name}: no room for a gate contact in the {half} half")
        centre = (zone_low + zone_high) // 2
        pitch = self.frame.track_y
        on_track = round(centre / pitch) * pitch
        y = on_track if low <= on_track <= high else centre
        x = self.columns[column] if track is None else track * self.frame.track_x
        net = self.column_net.get(column)
        if net is None:
            raise PlanError(f"{self.name}: column {column} has no gate to contact")
        contact = db.Box(x - c // 2, y - c // 2, x + c // 2, y + c // 2)
        self.pads[(column, half)] = (contact, net)
        return contact

    def poly_bar(self, first, second, half):
        """Poly joining two columns across a half's middle zone."""
        if self.column_net[first] != self.column_net[second]:
            raise PlanError(f"{self.name}: poly bar joins {first} and {second} of different nets")
        zone_low, zone_high = self.middle_zone(half)
        y = (zone_low + zone_high) // 2
        half_l = self.gate_length() // 2
        x0, x1 = sorted((self.columns[first], self.columns[second]))
        self.box("GatPoly.drawing", x0 - half_l, y - self.r("Gat.a") // 2, x1 + half_l,
                 y + self.r("Gat.a") // 2)

    def draw_poly(self):
        endcap = self.r("Gat.c")
        half_l = self.gate_length() // 2
        for column, x in self.columns.items():
            spans = []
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
            self.box("GatPoly.drawing", x - half_l, y0, x + half_l, y1)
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
                     max(pad.right, x + half_l), pad.top)
            self.box("Cont.drawing", contact.left, contact.bottom, contact.right, contact.top)

    def check_poly_clear(self, column, x0, x1, y0, y1):
        """A column's poly may cross only its own gates' Activ."""
        gap = self.r("Gat.d")
        for row, items in self.rows.items():
            if any(item.kind == "gate" and item.column == column for item in items):
                continue
            for item in items:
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
            region.insert(db.Box(item.x0, item.y0, item.x1, item.y1))
        region.merge()
        for polygon in region.each():
            self.shapes("Activ.drawing").insert(polygon)
        for item in items:
            if item.kind != "contact":
                continue
            x = self.contact_centre(items, item)
            usable = item.y1 - item.y0 - 2 * enclosure
            count = max(1, (usable + space) // (c + space))
            span = count * c + (count - 1) * space
            y = (item.y0 + item.y1 - span) // 2
            for _ in range(count):
                box = db.Box(x - c // 2, y, x + c // 2, y + c)
                self.box("Cont.drawing", box.left, box.bottom, box.right, box.top)
                item.contacts.append(box)
                y += c + space
            first, last = item.contacts[0], item.contacts[-1]
            item.bar = self.box("Metal1.drawing", first.left, first.bottom - endcap,
                                last.right, last.top + endcap)
            if item.net == SUPPLY[KIND[row]]:
                self.strap(row, item)

    def strap(self, row, item):
        """Metal1 from a supply diffusion's contacts to its rail."""
        bar = item.bar
        rail = {"nb": 0, "pb": self.frame.row, "pt": self.frame.row, "nt": self.frame.height}[row]
        box = self.box("Metal1.drawing", bar.left, min(bar.bottom, rail), bar.right, max(bar.top, rail))
        self.pins.setdefault(item.net, []).append(box)

    def contacts_of(self, net, half):
        return [item for row, items in self.rows.items() if HALF[row] == half
                for item in items if item.kind == "contact" and item.net == net]

    def strip(self, net, half):
        """Vertical Metal1 strip over a net's contacts in one half, on the nearest Metal2 track."""
        items = self.contacts_of(net, half)
        if not items:
            raise PlanError(f"{self.name}: no contact of {net} in the {half} half")
        left = min(i.bar.left for i in items)
        right = max(i.bar.right for i in items)
        if right - left > dbu(kit.pin_width()):
            raise PlanError(f"{self.name}: contacts of {net} in the {half} half are not in one "
                            f"column, so one strip cannot join them")
        low = min(i.bar.bottom for i in items)
        high = max(i.bar.top for i in items)
        pitch = self.frame.track_x
        track = round((left + right) / 2 / pitch) * pitch
        landing = self.via_landing_half_width()
        half_w = max(dbu(kit.pin_width()) // 2, landing, track - left, right - track)
        return self.box("Metal1.drawing", track - half_w, low, track + half_w, high)

    def via_landing_half_width(self):
        return self.r("V1.a") // 2 + self.r("V1.c")

    def pad_metal(self, column, half, on_track=False):
        """Metal1 over a gate contact, large enough for the area rule and, on a track, a Via1."""
        contact, _ = self.pads[(column, half)]
        endcap = self.r("M1.c1")
        box = contact.enlarged(endcap, self.r("M1.c"))
        if on_track:
            landing = db.Box(contact.center().x - self.via_landing_half_width(),
                             contact.center().y - self.r("V1.a") // 2 - self.r("V1.c1"),
                             contact.center().x + self.via_landing_half_width(),
                             contact.center().y + self.r("V1.a") // 2 + self.r("V1.c1"))
            box = box + landing
        area = self.R["M1.d"] / self.layout.dbu ** 2
        if box.area() < area:
            step = 2 * dbu(kit.manufacturing_grid())
            missing = area / box.width() - box.height()
            box = box.enlarged(0, math.ceil(missing / step) * step // 2)
        return self.box("Metal1.drawing", box.left, box.bottom, box.right, box.top)

    def join(self, first, second):
        """Horizontal Metal1 from one box to another at the second's height."""
        y0, y1 = second.bottom, second.top
        if first.right <= second.left:
            x0, x1 = first.right - self.r("M1.a"), second.left + self.r("M1.a")
        else:
            x0, x1 = second.right - self.r("M1.a"), first.left + self.r("M1.a")
        if not (first.bottom <= y0 and y1 <= first.top):
            raise PlanError(f"{self.name}: join at y {um(y0)} leaves the first shape")
        return self.box("Metal1.drawing", x0, y0, x1, y1)

    # Via1 and Metal2

    def via1(self, track_x, track_y):
        x, y = track_x * self.frame.track_x, track_y * self.frame.track_y
        half = self.r("V1.a") // 2
        self.box("Via1.drawing", x - half, y - half, x + half, y + half)
        return db.Box(x - half, y - half, x + half, y + half)

    def metal2(self, track_x, track_from, track_to):
        """Vertical Metal2 on a track, between two Metal1 track heights, with vias at both ends."""
        x = track_x * self.frame.track_x
        half_w = self.r("V1.a") // 2 + self.r("M2.c")
        ends = [self.via1(track_x, t) for t in (track_from, track_to)]
        y0 = min(e.bottom for e in ends) - self.r("M2.c1")
        y1 = max(e.top for e in ends) + self.r("M2.c1")
        for end in ends:
            self.box("Metal1.drawing", end.left - self.r("V1.c"), end.bottom - self.r("V1.c1"),
                     end.right + self.r("V1.c"), end.top + self.r("V1.c1"))
        return self.box("Metal2.drawing", x - half_w, y0, x + half_w, y1)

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
            if net not in ("VDD", "VSS"):
                centre = boxes[0].center()
                self.shapes("Metal1.text").insert(db.Text(net, db.Trans(centre.x, centre.y)))
        missing = set(self.schematic.ports) - set(self.pins) - {"VDD", "VSS"}
        if missing:
            raise PlanError(f"{self.name}: ports without a pin: {sorted(missing)}")
        faults = rail_keepout_faults(self.layout, self.top, self.frame)
        if faults:
            raise PlanError(f"{self.name}: " + "; ".join(faults))

    def draw_implant(self):
        """pSD over each half's PMOS row, from the n+ tap to past the far gate edge."""
        f = self.frame
        for half, row in (("bottom", "pb"), ("top", "pt")):
            items = self.rows.get(row)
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
