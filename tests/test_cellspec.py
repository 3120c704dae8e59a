"""Cell descriptions read from the plans, and plans that describe a cell wrongly."""

from pathlib import Path

import pytest

from plexbit import cellspec
from plexbit.cellspec import SpecError

REPO = Path(__file__).resolve().parent.parent

GOOD = '''from plexbit.cellspec import Arc, CellSpec

DIRECTIONS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}

LIBERTY = CellSpec(
    outputs={"Y": "!(A&B)"},
    arcs=(Arc("A", "Y", "negative_unate", (("B", 1),)), Arc("B", "Y", "negative_unate", (("A", 1),))),
    loads_ff=(1, 2))
'''


def plan(tmp_path, text, name="px_nand_1"):
    (tmp_path / f"{name}.py").write_text(text)
    return tmp_path


@pytest.mark.parametrize("name, inputs, outputs", [
    ("px_wld_2", ("A",), ["WL", "WL_B"]),
    ("px_rdrv_1", ("A", "RE", "RE_B"), ["Z"]),
    ("px_bit_1", ("D", "WL", "WL_B"), ["QB"]),
])
def test_library_plans_describe_their_cells(name, inputs, outputs):
    spec = cellspec.load(name, REPO / "cells")
    assert spec.name == name
    assert spec.inputs == inputs
    assert sorted(spec.outputs) == outputs


def test_a_new_cell_needs_no_edit_of_the_characteriser(tmp_path):
    spec = cellspec.load("px_nand_1", plan(tmp_path, GOOD))
    assert spec.inputs == ("A", "B")
    assert [arc.related for arc in spec.arcs] == ["A", "B"]
    assert len(spec.states()) == 4


def test_missing_plan_raises(tmp_path):
    with pytest.raises(SpecError, match="does not exist"):
        cellspec.load("px_nand_1", tmp_path)


def test_plan_without_liberty_raises(tmp_path):
    text = GOOD.split("LIBERTY")[0]
    with pytest.raises(SpecError, match="no LIBERTY"):
        cellspec.load("px_nand_1", plan(tmp_path, text))


def test_outputs_other_than_the_pins_raise(tmp_path):
    text = GOOD.replace('"Y": "OUTPUT"', '"Y": "OUTPUT", "Z": "OUTPUT"')
    with pytest.raises(SpecError, match="outputs"):
        cellspec.load("px_nand_1", plan(tmp_path, text))


def test_arc_on_an_unknown_pin_raises(tmp_path):
    text = GOOD.replace('(("B", 1),)', '(("C", 1),)')
    with pytest.raises(SpecError, match="names C"):
        cellspec.load("px_nand_1", plan(tmp_path, text))


def test_description_without_arcs_raises(tmp_path):
    text = "\n".join("    arcs=()," if line.lstrip().startswith("arcs=") else line for line in GOOD.splitlines())
    with pytest.raises(SpecError, match="no arc"):
        cellspec.load("px_nand_1", plan(tmp_path, text))
