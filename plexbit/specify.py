"""Behavioural Verilog models with specify blocks taken from a Liberty file.

For each cell of the Liberty, the hand-written model cells/NAME.v is copied to OUT/NAME.v with a
specify block inserted before its endmodule: path delays from cell_rise and cell_fall, timing checks
from setup, hold and pulse-width constraints. Every value is the middle entry of its table (the
lower middle along an axis of even count), scaled from the Liberty's time unit to the model's
timescale; where several timing groups feed one value, as arcs split by when do, the largest wins.
"""

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty
from liberty.types import EscapedString

NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}
EDGES = {"rise": "posedge", "fall": "negedge"}

PATHS = {"combinational": None, "combinational_rise": None, "combinational_fall": None,
         "rising_edge": "posedge", "falling_edge": "negedge"}
THREE_STATE = ("three_state_enable", "three_state_disable")
CHECKS = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
          "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge")}


class SpecifyError(Exception):
    pass


@dataclass
class Entry:
    value: float
    point: tuple

    def describe(self, units):
        return ", ".join(f"{variable} {index:g}{unit(variable, units)}" for variable, index in self.point) or "none, a single value"


def unit(variable, units):
    if "capacitance" in variable:
        return " " + units["load"]
    return " " + units["time"] if re.search("transition|time", variable) else ""


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def numbers(words, where):
    try:
        return [float(word) for word in ",".join(map(text, words)).split(",") if word.strip()]
    except ValueError:
        raise SpecifyError(f"{where} holds a value that is no number") from None


def read_library(path):
    try:
        data = Path(path).read_text()
    except OSError as error:
        raise SpecifyError(f"cannot read {path}: {error.strerror}") from None
    try:
        library = parse_liberty(data)
    except Exception as error:
        raise SpecifyError(f"{path} is not a readable Liberty file: {error}") from None
    if library.group_name != "library" or not library.get_groups("cell"):
        raise SpecifyError(f"{path} holds no library with cells")
    return library


def library_units(library, path):
    """The Liberty's time unit in ns, and the names of its time and load units."""
    time = re.fullmatch(r"\s*(1|10|100)\s*(fs|ps|ns|us|ms|s)\s*", text(library.get("time_unit", "1ns")))
    if not time:
        raise SpecifyError(f"{path} has a time_unit that is not understood: {text(library.get('time_unit'))}")
    count, load = int(time[1]), library.get("capacitive_load_unit") or [1, "pf"]
    names = {"time": time[2] if count == 1 else f"x {count}{time[2]}",
             "load": text(load[1]) if float(load[0]) == 1 else f"x {float(load[0]):g}{text(load[1])}"}
    return count * NS[time[2]], names


def table_axes(table, templates, where):
    """[(variable, index values)] of a table, each index from the table or else from its template;
    a scalar table has none."""
    name = text(table.args[0]) if table.args else "scalar"
    template = templates.get(name)
    if template is None and name != "scalar":
        raise SpecifyError(f"{where} uses the template {name}, which the Liberty does not define")
    axes = []
    for number in (1, 2, 3):
        variable = template.get(f"variable_{number}") if template else None
        if variable is None:
            break
        source = table if f"index_{number}" in table else template
        if f"index_{number}" not in source:
            raise SpecifyError(f"{where} has no index_{number}")
        axes.append((text(variable), numbers(source[f"index_{number}"], where)))
    return axes


def middle(table, templates, where):
    """The table's middle entry and the index point it stands at."""
    axes = table_axes(table, templates, where)
    if "values" not in table:
        raise SpecifyError(f"{where} has no values")
    if len(axes) > 2:
        raise SpecifyError(f"{where} has three axes, which this writer does not read")

    rows = [numbers([row], where) for row in table["values"]]
    if len(axes) == 2:
        found, wanted = (len(rows), *{len(row) for row in rows}), tuple(len(index) for _, index in axes)
    else:
        rows = [[value for row in rows for value in row]]
        found, wanted = (len(rows[0]),), (len(axes[0][1]) if axes else 1,)
    if found != wanted:
        raise SpecifyError(f"{where} has {'x'.join(map(str, found))} values for {'x'.join(map(str, wanted))} index points")

    place = [(count - 1) // 2 for count in wanted]
    value = rows[place[0]][place[1]] if len(axes) == 2 else rows[0][place[0]]
    if not math.isfinite(value):
        raise SpecifyError(f"{where} holds {value} at its middle")
    return Entry(value, tuple((variable, index[i]) for (variable, index), i in zip(axes, place)))


def worst(entries):
    return max(entries, key=lambda entry: entry.value) if entries else None


def three_state_edge(pin, timing, related, where):
    """The edge of related that enables or disables the output, as the arc's kind asks.

    As OpenSTA reads it, a unate timing_sense names the edge, and the three_state function decides
    only where the sense is missing or non_unate.
    """
    enable = "enable" in text(timing["timing_type"])
    sense = {"positive_unate": "posedge", "negative_unate": "negedge"}.get(text(timing.get("timing_sense", "")))
    if sense:
        return sense

    edges = set()
    if "three_state" in pin:
        try:
            function = parse_boolean_function(text(pin["three_state"]))
        except Exception as error:
            raise SpecifyError(f"{where}: three_state {text(pin['three_state'])} is not understood: {error}") from None
        symbols = {symbol.name: symbol for symbol in function.free_symbols}
        others = [symbol for name, symbol in symbols.items() if name != related]
        for levels in itertools.product((False, True), repeat=len(others)) if related in symbols else ():
            fixed = function.subs(dict(zip(others, levels)))
            low, high = (bool(fixed.subs(symbols[related], level)) for level in (False, True))
            if low != high:
                # three_state is true while the output floats
                edges.add("posedge" if low == enable else "negedge")
    if len(edges) != 1:
        raise SpecifyError(f"{where}: neither timing_sense nor three_state tells which edge of {related} it follows")
    return edges.pop()


class Cell:
    """The specify statements of one Liberty cell, each with the entries of every table that feeds it."""

    def __init__(self, group, templates):
        self.name = text(group.args[0])
        self.templates = templates
        if group.get_groups("bus") or group.get_groups("bundle"):
            raise SpecifyError(f"{self.name} has buses or bundles, which this writer does not read")
        self.pins = {text(pin.args[0]): pin for pin in group.get_groups("pin")}
        storage = group.get_groups("latch") + group.get_groups("ff")
        data = [text(one.get("data_in") or one.get("next_state") or "") for one in storage]
        self.data = data[0] if len(data) == 1 and re.fullmatch(r"\w+", data[0]) else None

        self.paths, self.checks, self.widths = {}, {}, {}
        for name, pin in self.pins.items():
            for timing in pin.get_groups("timing"):
                for related in text(timing.get("related_pin", "")).split() or [None]:
                    self.add(name, pin, related, timing)
            self.add_width_attributes(name, pin)

    def where(self, pin, related, timing):
        return f"{self.name}: the {text(timing.get('timing_type', 'combinational'))} arc from {related} to {pin}"

    def entry(self, timing, table, where):
        found = timing.get_groups(table)
        if len(found) > 1:
            raise SpecifyError(f"{where} has {len(found)} {table} tables")
        return middle(found[0], self.templates, f"{where}, {table}") if found else None

    def collect(self, store, key, side, entry):
        if entry is not None:
            store.setdefault(key, {}).setdefault(side, []).append(entry)

    def add(self, name, pin, related, timing):
        kind = text(timing.get("timing_type", "combinational"))
        if related is None and kind == "min_pulse_width":
            related = name
        where = self.where(name, related, timing)
        if related is None:
            raise SpecifyError(f"{where} has no related_pin")
        if related not in self.pins:
            raise SpecifyError(f"{where} names {related}, which is no pin of the cell")

        if kind in PATHS or kind.startswith(THREE_STATE):
            if kind.startswith(THREE_STATE):
                edge, source = three_state_edge(pin, timing, related, where), related
            else:
                edge, source = PATHS[kind], self.data or related
            key = (related, name, edge, source if edge else None)
            for side in ("rise", "fall"):
                self.collect(self.paths, key, side, self.entry(timing, f"cell_{side}", where))
            if key not in self.paths:
                raise SpecifyError(f"{where} has neither cell_rise nor cell_fall")
        elif kind in CHECKS:
            check, edge = CHECKS[kind]
            for side in ("rise", "fall"):
                self.collect(self.checks, (related, edge, name, EDGES[side]), check, self.entry(timing, f"{side}_constraint", where))
        elif kind == "min_pulse_width":
            for side in ("rise", "fall"):
                self.collect(self.widths, (related, EDGES[side]), "width", self.entry(timing, f"{side}_constraint", where))
        else:
            raise SpecifyError(f"{where} is of a timing_type this writer does not turn into Verilog")

    def add_width_attributes(self, name, pin):
        """Pulse widths given as a min_pulse_width group or as bare pin attributes, each a scalar."""
        sources = [(pin, "min_pulse_width_high", "posedge"), (pin, "min_pulse_width_low", "negedge")]
        for group in pin.get_groups("min_pulse_width"):
            sources += [(group, "constraint_high", "posedge"), (group, "constraint_low", "negedge")]
        for group, key, edge in sources:
            if key in group:
                value = numbers([group[key]], f"{self.name}: {key} of {name}")
                self.collect(self.widths, (name, edge), "width", Entry(value[0], ()))

    def statements(self, scale, units):
        def delay(entries):
            return f"{worst(entries).value * scale:.9g}" if entries else None

        lines, points = [], {}
        for (related, pin, edge, source), sides in self.paths.items():
            rise, fall = delay(sides.get("rise")), delay(sides.get("fall"))
            if rise is None or fall is None:
                missing = "cell_fall" if fall is None else "cell_rise"
                raise SpecifyError(f"{self.name}: the path from {related} to {pin} has no {missing} table")
            head = f"{edge} {related} => ({pin} : {source})" if edge else f"{related} => {pin}"
            lines.append(f"({head}) = ({rise}, {fall});")
            points.setdefault("delays", []).extend(worst(found).describe(units) for found in sides.values())

        for (reference, edge, data, data_edge), limits in self.checks.items():
            setup, hold = delay(limits.get("setup")), delay(limits.get("hold"))
            if setup is not None and hold is not None:
                lines.append(f"$setuphold({edge} {reference}, {data_edge} {data}, {setup}, {hold});")
            elif setup is not None:
                lines.append(f"$setup({data_edge} {data}, {edge} {reference}, {setup});")
            else:
                lines.append(f"$hold({edge} {reference}, {data_edge} {data}, {hold});")
            points.setdefault("setup and hold", []).extend(worst(found).describe(units) for found in limits.values())

        for (pin, edge), limits in self.widths.items():
            lines.append(f"$width({edge} {pin}, {delay(limits['width'])});")
            points.setdefault("widths", []).append(worst(limits["width"]).describe(units))
        return lines, {kind: list(dict.fromkeys(found)) for kind, found in points.items()}


def model(cell, source, command, library_path, units):
    """The text of verilog/NAME.v for one cell."""
    try:
        original = Path(source).read_text()
    except OSError as error:
        raise SpecifyError(f"cannot read the model of {cell.name}: {error.strerror}") from None

    scale_match = re.search(r"`timescale\s+(1|10|100)\s*(fs|ps|ns|us|ms|s)\s*/", original)
    module = re.search(rf"(?ms)^\s*module\s+{re.escape(cell.name)}\s*\(([^)]*)\)\s*;.*?^(\s*)endmodule\b", original)
    if not scale_match:
        raise SpecifyError(f"{source} has no `timescale, so its delays would have no unit")
    if not module:
        raise SpecifyError(f"{source} has no module {cell.name}")
    if re.search(r"\bspecify\b", module[0]):
        raise SpecifyError(f"{source} already has a specify block")

    ports = set(re.findall(r"\w+", module[1]))
    used = {word for key in [*cell.paths, *cell.checks, *cell.widths] for word in key if word and word not in EDGES.values()}
    if strangers := sorted(used - ports):
        raise SpecifyError(f"{cell.name}: Liberty times {', '.join(strangers)}, which {source} has no port for")

    lines, points = cell.statements(units[0] / (int(scale_match[1]) * NS[scale_match[2]]), units[1])
    head = [f"// Generated from the Liberty {library_path} by python3 -m plexbit.specify {command}; edit {source} instead",
            "// Each specify value is the middle entry of its Liberty table (the lower middle where an axis",
            "// has an even count), the largest where several timing groups give one value. Index points:"]
    head += [f"//   {kind}: {'; '.join(found)}" for kind, found in points.items()] or ["//   none, since the cell has no timing"]
    block = "".join(f"    {line}\n" for line in lines)
    block = f"\n  specify\n{block}  endspecify\n" if lines else ""

    at = module.start(2)
    return "\n".join(head) + "\n" + original[:at].rstrip("\n") + "\n" + block + original[at:].lstrip("\n")


def write(library_path, sources, out, names=()):
    library = read_library(library_path)
    units = library_units(library, library_path)
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    cells = {text(group.args[0]): group for group in library.get_groups("cell")}
    if missing := [name for name in names if name not in cells]:
        raise SpecifyError(f"{library_path} has no cell {', '.join(missing)}")

    command = f"{library_path} {sources} {out}"
    texts = {}
    for name in names or cells:
        cell = Cell(cells[name], templates)
        texts[name] = model(cell, Path(sources) / f"{name}.v", command, library_path, units)

    # nothing is written until every cell has gone through
    Path(out).mkdir(parents=True, exist_ok=True)
    for name, content in texts.items():
        (Path(out) / f"{name}.v").write_text(content)
    return sorted(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plexbit.specify", description=__doc__.splitlines()[0])
    parser.add_argument("liberty", help="the tt Liberty file")
    parser.add_argument("sources", help="folder of the hand-written models, NAME.v")
    parser.add_argument("out", help="folder for the models with specify blocks")
    parser.add_argument("cells", nargs="*", help="only these cells (default: every cell of the Liberty)")
    args = parser.parse_args(argv)
    try:
        written = write(args.liberty, args.sources, args.out, args.cells)
    except SpecifyError as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    print(f"specify: wrote {', '.join(f'{args.out}/{name}.v' for name in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
