"""What the drawing code reads from the IHP SG13G2 kit: layer numbers, site and rail sizes, pitches."""

import functools
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(name=KIT_NAME):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root}")
    return root


def kit_file(*parts):
    path = kit_root().joinpath(*parts)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def stdcell_lef():
    return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


def tech_lef():
    return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


def stdcell_gds():
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


@functools.cache
def layers():
    """Map 'Metal1.drawing' style names to (layer, datatype), from the kit's KLayout layer properties."""
    tree = ElementTree.parse(kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    table = {}
    for props in tree.getroot().iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return table


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"layer {name} is not in the kit's layer properties") from None


# LEF reading

def _lef_block(text, keyword, name):
    match = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\b(.*?)^\s*END\s+{re.escape(name)}\b",
                      text, re.S | re.M)
    if not match:
        raise KitError(f"{keyword} {name} not found in the kit's LEF")
    return match.group(1)


@functools.cache
def core_site():
    """Width and height of the kit's CoreSite, in um."""
    block = _lef_block(tech_lef().read_text() + stdcell_lef().read_text(), "SITE", "CoreSite")
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block)
    if not match:
        raise KitError("CoreSite has no SIZE")
    return float(match.group(1)), float(match.group(2))


@functools.cache
def rail_width(cell="sg13g2_fill_1"):
    """Height of the Metal1 rail that the kit's cells put on VDD, in um."""
    macro = _lef_block(stdcell_lef().read_text(), "MACRO", cell)
    pin = _lef_block(macro, "PIN", "VDD")
    heights = [float(y1) - float(y0)
               for x0, y0, x1, y1 in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", pin)
               if float(x0) == 0.0]
    if not heights:
        raise KitError(f"no full-width VDD rail in {cell}")
    return round(min(heights), 3)


@functools.cache
def routing_pitch(layer_name):
    block = _lef_block(tech_lef().read_text(), "LAYER", layer_name)
    match = re.search(r"PITCH\s+([\d.]+)", block)
    if not match:
        raise KitError(f"{layer_name} has no PITCH in the tech LEF")
    return float(match.group(1))


@functools.cache
def nwell_edge(cell="sg13g2_fill_1"):
    """Lower NWell edge of the kit's rows, read from a kit cell's GDS, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(stdcell_gds()))
    kit_cell = layout.cell(cell)
    if kit_cell is None:
        raise KitError(f"{cell} not in the kit's GDS")
    index = layout.find_layer(*layer("NWell.drawing"))
    if index is None:
        raise KitError("NWell not in the kit's GDS")
    box = kit_cell.dbbox_per_layer(index)
    if box.empty():
        raise KitError(f"{cell} has no NWell")
    return round(box.bottom, 3)


@functools.cache
def pin_width(cell="sg13g2_inv_1", pin="Y"):
    """Width of a kit cell's Metal1 output strip, the least width of a Plexbit pin strip, in um."""
    macro = _lef_block(stdcell_lef().read_text(), "MACRO", cell)
    block = _lef_block(macro, "PIN", pin)
    widths = [float(x1) - float(x0)
              for x0, y0, x1, y1 in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", block)]
    if not widths:
        raise KitError(f"pin {pin} of {cell} has no RECT")
    return round(min(widths), 3)


@functools.cache
def manufacturing_grid():
    match = re.search(r"MANUFACTURINGGRID\s+([\d.]+)", tech_lef().read_text())
    if not match:
        raise KitError("the tech LEF has no MANUFACTURINGGRID")
    return float(match.group(1))
