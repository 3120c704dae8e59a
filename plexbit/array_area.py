"""Routed area per bit of the px register file against the kit-only arrays, for signoff's array_area bench.

The px block and the same array of kit cells are the ones `make array` routed at their committed
utilisation; the smallest kit array comes from the committed search. Each routed core is checked
against a hand figure (its cells' LEF areas over its committed utilisation) and against the
committed search, and each block must hold exactly one tie cell.
"""

import argparse
import json
import re
import sys
from pathlib import Path

from plexbit import array, utilisation

ROOT = Path(__file__).resolve().parent.parent
BITS = 64
HAND_TOLERANCE = 0.03
SEARCH_TOLERANCE = 0.001
TIE_CELLS = ("sg13g2_tiehi", "sg13g2_tielo")


class AreaError(Exception):
    pass


def routed_core(block_dir, name):
    """Core area in um2 of a routed block, from the flow's final report."""
    report = Path(block_dir) / "flow" / "logs" / utilisation.PLATFORM / name / "base" / "6_report.json"
    if not report.is_file():
        raise AreaError(f"{report} is missing: the block is not routed")
    try:
        value = json.loads(report.read_text()).get("finish__design__core__area")
    except (json.JSONDecodeError, AttributeError):
        raise AreaError(f"{report} is garbled") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise AreaError(f"{report} gives no core area")
    return float(value)


def tie_cells(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise AreaError(f"{netlist} is missing")
    return len(re.findall(rf"^\s*(?:{'|'.join(TIE_CELLS)})\s+\S+\s*\(", netlist.read_text(), re.M))


def block_figures(block_dir, mk, lef_dir="lef"):
    """Routed core, hand figure and tie count of one routed block; a figure out of line fails."""
    plan = utilisation.read_block_mk(mk)
    name = array.design_name(plan["words"], plan["bits"], plan["kind"])
    if Path(block_dir).name != name:
        raise AreaError(f"{mk} describes {name}, not the block in {block_dir}")
    core = routed_core(block_dir, name)
    cells = array.cell_area(plan["words"], plan["bits"], lef_dir, plan["kind"])
    hand = cells / plan["utilisation"]
    if abs(core / hand - 1) > HAND_TOLERANCE:
        raise AreaError(f"{name}: routed core {core:.1f} um2 is {100 * (core / hand - 1):+.1f} % off the hand "
                        f"figure {hand:.1f} um2 ({cells:.1f} um2 of cells at {plan['utilisation']:.2f})")
    ties = tie_cells(Path(block_dir) / "6_final.v")
    if ties != 1:
        raise AreaError(f"{name} holds {ties} tie cells, not one")
    return {"name": name, "kind": plan["kind"], "core": core, "hand": hand, "cells": cells, "ties": ties,
            "placement": plan["placement"], "utilisation": plan["utilisation"]}


def against_search(block, chosen):
    """The routed core of a block that CI routes must be the committed search's."""
    run = utilisation.chosen_run(chosen, block["kind"])
    if abs(block["core"] / run.core_um2 - 1) > SEARCH_TOLERANCE or run.placement != block["placement"]:
        raise AreaError(f"{block['name']}: routed core {block['core']:.1f} um2 ({block['placement']}) is not the "
                        f"committed search's {run.core_um2:.1f} um2 ({run.placement}); run make array-utilisation")


def figures(px, kit, smallest):
    return {"px_um2_per_bit": px["core"] / BITS,
            "kit_um2_per_bit": kit["core"] / BITS,
            "smallest_kit_um2_per_bit": smallest.core_um2 / BITS,
            "ratio_to_kit": px["core"] / kit["core"],
            "ratio_to_smallest_kit": px["core"] / smallest.core_um2,
            "px_hand_ratio": px["core"] / px["hand"],
            "kit_hand_ratio": kit["core"] / kit["hand"],
            "px_ties": px["ties"],
            "kit_ties": kit["ties"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plexbit.array_area", description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=str(ROOT))
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        runs, chosen = utilisation.read_results(root / "flow" / "utilisation.csv")
        px = block_figures(root / "build" / "array" / "px_rf8x8", root / "flow" / "px_rf8x8.mk", root / "lef")
        kit = block_figures(root / "build" / "array" / "kit_rf8x8", root / "flow" / "kit_rf8x8.mk", root / "lef")
        for block in (px, kit):
            against_search(block, chosen)
        smallest = utilisation.smallest_kit(chosen)
    except (AreaError, utilisation.SearchError, array.ArrayError) as error:
        print(f"array_area: {error}", file=sys.stderr)
        return 1

    print(f"px block {px['name']}: routed core {px['core']:.2f} um2 at {px['utilisation']:.2f}, hand figure {px['hand']:.2f} um2")
    print(f"same kit array {kit['name']}: routed core {kit['core']:.2f} um2 at {kit['utilisation']:.2f} "
          f"({kit['placement']} placement), hand figure {kit['hand']:.2f} um2")
    print(f"smallest kit array {smallest.block} ({smallest.kind}): core {smallest.core_um2:.2f} um2 at "
          f"{smallest.target}% ({smallest.placement} placement), from the committed search, not routed here")
    for name, value in figures(px, kit, smallest).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
