"""SG13G2 layout rule values for the drawing code, and their check against the kit.

The table lives in rules/sg13g2.toml, one entry per kit rule name.  A rule's
reference is the kit's sg13g2_tech_default.json when the main DRC deck reads its
key, otherwise the number the kit's sg13g2_maximal.drc prints for it.
"""

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"
KIT_DECKS = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
KIT_JSON = "sg13g2_tech_default.json"
MAXIMAL = "sg13g2_maximal.drc"

GRID = 0.005
STEP = {"um": GRID, "um2": GRID * GRID}
GRID_TEXT = {"um": f"{GRID} um grid", "um2": f"grid of {GRID} um squares"}
FIELDS = {"value", "unit", "section", "about"}

# drc_rules['Act_b'] in a main-deck file
JSON_READ = re.compile(r"""drc_rules\[\s*['"](\w+)['"]\s*\]""")
# .output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18")
MAXIMAL_OUTPUT = re.compile(r'output\(\s*"([^"]+)"\s*,\s*"[^"]*=\s*(\d+(?:\.\d+)?)\s*"\s*\)')


class RuleError(KeyError):
    """A rule missing from the table, or written wrongly in it."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    unit: str
    section: str
    about: str


class RuleTable:
    def __init__(self, rules, path):
        self._rules = dict(rules)
        self.path = Path(path)

    def __getitem__(self, name):
        return self.rule(name).value

    def __contains__(self, name):
        return name in self._rules

    def __len__(self):
        return len(self._rules)

    def rule(self, name):
        try:
            return self._rules[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in {self.path}") from None

    def section(self, name):
        return self.rule(name).section

    def unit(self, name):
        return self.rule(name).unit

    def about(self, name):
        return self.rule(name).about

    def names(self):
        return list(self._rules)


def load(path=None):
    path = Path(path) if path is not None else TABLE
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"cannot read rule table {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {rule_before_error(text, error)}{error}") from None

    stray = sorted(set(data) - {"rule"})
    if stray:
        raise RuleError(f"{path}: unexpected top-level {', '.join(stray)}")
    entries = data.get("rule")
    if not isinstance(entries, dict) or not entries:
        raise RuleError(f'{path} has no [rule."Name"] entries')
    rules = {name: parse_rule(name, entry, path) for name, entry in entries.items()}
    return RuleTable(rules, path)


def rule_before_error(text, error):
    # tomllib in 3.11 gives the position only inside its message
    match = re.search(r"line (\d+)", str(error))
    if not match:
        return ""
    for line in reversed(text.splitlines()[: int(match.group(1))]):
        header = re.match(r'\s*\[\s*rule\s*\.\s*"([^"]+)"\s*\]', line)
        if header:
            return f"rule {header.group(1)}: "
    return ""


def parse_rule(name, entry, path):
    def refuse(problem):
        return RuleError(f"rule {name} in {path}: {problem}")

    if not isinstance(entry, dict):
        raise refuse("not a table")
    unknown = sorted(set(entry) - FIELDS)
    if unknown:
        raise refuse(f"unknown field {', '.join(unknown)}")
    if "value" not in entry:
        raise refuse("value missing")
    for field in ("section", "about"):
        if not isinstance(entry.get(field), str) or not entry[field].strip():
            raise refuse(f"{field} missing")

    value = entry["value"]
    unit = entry.get("unit", "um")
    section = entry["section"]
    about = entry["about"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise refuse(f"value {value!r} is not a number")
    if unit not in STEP:
        raise refuse(f"unit {unit!r} is neither um nor um2")
    if value < 0:
        raise refuse(f"value {value} is negative")
    # a zero enclosure is legal (M1.c), a zero width, space or area is not
    if value == 0 and "enclosure" not in about:
        raise refuse("value 0 is allowed only for an enclosure")
    if not on_grid(value, unit):
        raise refuse(f"value {value} {unit} is off the {GRID_TEXT[unit]}")
    if not re.fullmatch(r"\d+(\.\d+)+ \S.*", section):
        raise refuse(f"section {section!r} does not read like '5.5 Activ'")
    return Rule(name, float(value), unit, section, about)


def on_grid(value, unit):
    steps = value / STEP[unit]
    return abs(steps - round(steps)) < 1e-6


def kit_key(name):
    """JSON key of a rule name: Act.b is Act_b; Metal2-5 and Via2-4 share Mn_* and Vn_*."""
    layer, _, rest = name.partition(".")
    if re.fullmatch(r"M[2-5]", layer):
        layer = "Mn"
    elif re.fullmatch(r"V[2-4]", layer):
        layer = "Vn"
    return layer + "_" + rest.replace(".", "_")


class DeckError(Exception):
    pass


def read_deck(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read kit deck {path}: {error}") from None


def read_kit(deck_dir):
    """Keys the main deck reads, the JSON's drc_rules, and the maximal deck's numbers."""
    if not deck_dir.is_dir():
        raise DeckError(f"kit deck directory {deck_dir} does not exist")

    main = [deck for deck in sorted(deck_dir.rglob("*.drc")) if deck.name != MAXIMAL]
    if not main:
        raise DeckError(f"no main-deck .drc files under {deck_dir}")
    read_by_main = set()
    for deck in main:
        read_by_main.update(JSON_READ.findall(read_deck(deck)))

    json_path = deck_dir / KIT_JSON
    try:
        values = json.loads(read_deck(json_path))["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise DeckError(f"kit deck {json_path} has no readable drc_rules: {error!r}") from None
    if not isinstance(values, dict):
        raise DeckError(f"kit deck {json_path}: drc_rules is not a table")

    maximal = {name: float(number) for name, number in MAXIMAL_OUTPUT.findall(read_deck(deck_dir / MAXIMAL))}
    return read_by_main, values, maximal


def check_against_kit(table, deck_dir=None):
    if deck_dir is None:
        if not os.environ.get("PDK_ROOT"):
            return ["PDK_ROOT is not set, so no rule was checked against the kit"]
        deck_dir = Path(os.environ["PDK_ROOT"]) / KIT_DECKS
    try:
        read_by_main, values, maximal = read_kit(Path(deck_dir))
    except DeckError as error:
        return [f"{error}; no rule was checked against the kit"]

    errors = []
    for name in table.names():
        rule = table.rule(name)
        key = kit_key(name)
        if key in read_by_main:
            reference = values.get(key)
            source = f"{KIT_JSON} {key}"
            if not isinstance(reference, (int, float)) or isinstance(reference, bool):
                errors.append(f"{name}: the main deck reads {key}, but {KIT_JSON} gives {reference!r}")
                continue
        elif name in maximal:
            reference = maximal[name]
            source = f"{MAXIMAL} message"
        else:
            errors.append(f"{name}: found in neither deck (no main-deck drc_rules['{key}'], no {MAXIMAL} number)")
            continue
        step = STEP[rule.unit]
        if round(rule.value / step) != round(reference / step):
            errors.append(f"{name}: table has {rule.value} {rule.unit}, {source} has {reference}")
    return errors
