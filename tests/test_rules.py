"""Tests of the SG13G2 rule table, its loader and its check against the kit decks."""

import os
import re
import shutil
from pathlib import Path

import pytest

from plexbit.rules import KIT_DECKS, KIT_JSON, MAXIMAL, TABLE, RuleError, check_against_kit, load

REPO = Path(__file__).resolve().parent.parent

NEEDED = """
    Act.a Act.b Gat.a Gat.b Gat.c Gat.d Gat.e
    Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f Cnt.g1 Cnt.g2
    pSD.c pSD.c1 pSD.d pSD.d1 NW.a NW.b NW.c NW.d NW.e NW.f
    M1.a M1.b M1.c M1.c1 M1.d V1.a V1.b V1.c V1.c1 M2.a M2.b M2.c M2.c1 M2.d
""".split()

# R["Act.b"] or rules['Act.b'] in the drawing code
LOOKUP = re.compile(r"""(?:\b(?:R|rules)\[|\br\()\s*(["'])([^"'\])]+)\1\s*[\])]""")


@pytest.fixture
def kit_decks():
    return Path(os.environ["PDK_ROOT"]) / KIT_DECKS


def edited_table(tmp_path, name, field, text):
    """Copy of the committed table with one field of one rule rewritten, or dropped when text is None."""
    source = TABLE.read_text()
    header = f'[rule."{name}"]\n'
    start = source.index(header) + len(header)
    end = source.find("\n[", start)
    end = len(source) if end < 0 else end
    line = "" if text is None else f"{field} = {text}\n"
    block, count = re.subn(rf"^{field} = .*\n", line, source[start:end], flags=re.M)
    assert count == 1
    path = tmp_path / "sg13g2.toml"
    path.write_text(source[:start] + block + source[end:])
    return path


def table_without(tmp_path, name):
    source = TABLE.read_text()
    start = source.index(f'[rule."{name}"]\n')
    end = source.find("\n[", start)
    end = len(source) if end < 0 else end + 1
    path = tmp_path / "sg13g2.toml"
    path.write_text(source[:start] + source[end:])
    return path


def unknown_lookups(table, files):
    errors = []
    for path in files:
        for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
            for match in LOOKUP.finditer(line):
                if match.group(2) not in table:
                    errors.append(f"{path}:{number}: rule {match.group(2)} is not in {table.path}")
    return errors


# committed table

def test_committed_table_loads():
    table = load()
    assert table.path == TABLE
    assert [name for name in NEEDED if name not in table] == []
    assert table["Act.b"] == 0.21
    assert table.section("Act.b") == "5.5 Activ"
    assert table.section("M2.c1") == "5.17 Metal(n=2-5)"
    assert table.unit("M2.d") == "um2"
    assert table.unit("Gat.c") == "um"
    assert len(table.names()) == len(table)


def test_committed_table_agrees_with_kit(kit_decks):
    assert check_against_kit(load()) == []
    assert check_against_kit(load(), kit_decks) == []


def test_first_line_says_what_the_file_is():
    assert TABLE.read_text().startswith("# SG13G2 layout rule values")


# rules that are not there

def test_rule_in_neither_deck(tmp_path):
    path = tmp_path / "sg13g2.toml"
    entry = '[rule."Xyz.a"]\nvalue = 0.2\nsection = "5.5 Activ"\nabout = "Min. Xyz width"\n'
    path.write_text(TABLE.read_text() + "\n" + entry)
    errors = check_against_kit(load(path))
    assert len(errors) == 1
    assert "Xyz.a" in errors[0] and "neither" in errors[0]


def test_lookup_of_rule_not_in_table(tmp_path):
    table = load(table_without(tmp_path, "Gat.c"))
    assert "Gat.c" not in table
    with pytest.raises(RuleError) as caught:
        table["Gat.c"]
    assert "Gat.c" in str(caught.value)
    assert str(table.path) in str(caught.value)
    with pytest.raises(KeyError, match=re.escape("Gat.zz")):
        load()["Gat.zz"]


# garbled entries

@pytest.mark.parametrize(
    "name, field, text",
    [
        ("Act.b", "value", '"0.2x"'),
        ("Act.b", "value", "0.2x"),
        ("Act.b", "value", "-0.21"),
        ("Act.b", "value", "0.2123"),
        ("Act.b", "value", "0.0"),
        ("Act.b", "value", "nan"),
        ("Act.b", "value", "true"),
        ("Act.b", "value", None),
        ("Gat.c", "section", None),
        ("Gat.c", "section", '""'),
        ("Gat.c", "section", '"GatPoly"'),
        ("Cnt.f", "about", None),
        ("M2.d", "value", "0.14412"),
        ("M2.d", "unit", '"nm"'),
        ("V1.c1", "value", "0.05\nvalu = 0.05"),
    ],
)
def test_garbled_entry_is_refused(tmp_path, name, field, text):
    path = edited_table(tmp_path, name, field, text)
    with pytest.raises(RuleError, match=re.escape(f"rule {name}")):
        load(path)


def test_rule_declared_twice_is_refused(tmp_path):
    path = tmp_path / "sg13g2.toml"
    entry = '[rule."Cnt.f"]\nvalue = 0.11\nsection = "5.14 Cont"\nabout = "again"\n'
    path.write_text(TABLE.read_text() + "\n" + entry)
    with pytest.raises(RuleError, match=re.escape("rule Cnt.f")):
        load(path)


def test_missing_table_file(tmp_path):
    with pytest.raises(RuleError, match="cannot read rule table"):
        load(tmp_path / "absent.toml")


# values that differ from the kit

@pytest.mark.parametrize(
    "name, value",
    [
        ("Act.b", "0.215"),
        ("Act.b", "0.205"),
        ("M2.a", "0.205"),
        ("M2.a", "0.195"),
        ("Gat.c", "0.185"),
        ("Gat.c", "0.175"),
        ("M1.c", "0.005"),
        ("M1.d", "0.095"),
    ],
)
def test_value_off_the_kit(tmp_path, name, value):
    errors = check_against_kit(load(edited_table(tmp_path, name, "value", value)))
    assert len(errors) == 1
    assert errors[0].startswith(f"{name}:")


# kit decks that cannot be read

def test_missing_deck_directory(tmp_path):
    errors = check_against_kit(load(), tmp_path / "absent")
    assert errors and "absent" in errors[0]


def test_pdk_root_not_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert check_against_kit(load()) != []


@pytest.mark.parametrize("missing", [KIT_JSON, MAXIMAL])
def test_missing_deck_file(tmp_path, kit_decks, missing):
    copy = tmp_path / "rule_decks"
    shutil.copytree(kit_decks, copy, ignore=shutil.ignore_patterns(missing))
    errors = check_against_kit(load(), copy)
    assert len(errors) == 1 and missing in errors[0]


@pytest.mark.parametrize("text", ["{", '{"rules": {}}', '{"drc_rules": []}'])
def test_garbled_json(tmp_path, kit_decks, text):
    copy = tmp_path / "rule_decks"
    shutil.copytree(kit_decks, copy)
    (copy / KIT_JSON).write_text(text)
    errors = check_against_kit(load(), copy)
    assert len(errors) == 1 and KIT_JSON in errors[0]


def test_main_deck_files_missing(tmp_path, kit_decks):
    copy = tmp_path / "rule_decks"
    copy.mkdir()
    for name in (KIT_JSON, MAXIMAL):
        shutil.copy(kit_decks / name, copy / name)
    errors = check_against_kit(load(), copy)
    assert len(errors) == 1 and "main-deck" in errors[0]


# drawing code held to the table

def test_drawing_code_uses_only_tabled_rules():
    files = sorted(REPO.glob("plexbit/*.py")) + sorted(REPO.glob("cells/*.py"))
    assert unknown_lookups(load(), files) == []


def test_code_scan_catches_absent_rule(tmp_path):
    module = tmp_path / "fake_cell.py"
    module.write_text('def draw(R, rules):\n    return R["Act.b"] + rules[\'Xyz.a\'] + R["Gat.c"]\n')
    errors = unknown_lookups(load(), [module])
    assert len(errors) == 1
    assert "Xyz.a" in errors[0] and "fake_cell.py:2" in errors[0]
