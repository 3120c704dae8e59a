import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plexbit.specify import SpecifyError, main, write

REPO = Path(__file__).resolve().parent.parent
SAMPLE = REPO / "tests" / "cases" / "specify_tt.lib"
CELLS = REPO / "cells"


def generate(tmp_path, library=SAMPLE, names=()):
    out = tmp_path / "verilog"
    write(library, CELLS, out, names)
    return {path.stem: path.read_text() for path in out.glob("*.v")}


def specify(model):
    block = re.search(r"(?s)\n  specify\n(.*?)  endspecify\n", model)
    return [line.strip() for line in block[1].splitlines()]


def timing_group(text, cell, related, kind):
    """The text of one timing group of the sample, found by its cell, related pin and timing_type."""
    start = text.index(f"  cell ({cell}) {{")
    pattern = rf'(?s)      timing \(\) {{\n        related_pin : "{related}";\n(?:(?!timing \(\)).)*?timing_type : {kind};.*?\n      }}\n'
    return re.compile(pattern).search(text, start)[0]


def sample_with(tmp_path, replace):
    text = SAMPLE.read_text()
    path = tmp_path / "sample.lib"
    path.write_text(replace(text))
    return path


# the written block, arc kind by arc kind

def test_combinational_arcs(tmp_path):
    models = generate(tmp_path)
    assert specify(models["px_wld_2"]) == ["(A => WL) = (0.201, 0.223);", "(A => WL_B) = (0.172, 0.153);"]
    assert "(A => Z) = (0.214, 0.187);" in specify(models["px_rdrv_1"])
    assert "(D => QB) = (0.238, 0.209);" in specify(models["px_bit_1"])


def test_three_state_arcs(tmp_path):
    assert specify(generate(tmp_path)["px_rdrv_1"]) == [
        "(A => Z) = (0.214, 0.187);",
        "(posedge RE => (Z : RE)) = (0.196, 0.171);",
        "(negedge RE => (Z : RE)) = (0.079, 0.092);"]


def test_latch_arcs_and_checks(tmp_path):
    assert specify(generate(tmp_path)["px_bit_1"]) == [
        "(D => QB) = (0.238, 0.209);",
        "(posedge WL => (QB : D)) = (0.204, 0.181);",
        "$setuphold(negedge WL, posedge D, 0.094, -0.023);",
        "$setuphold(negedge WL, negedge D, 0.123, -0.011);",
        "$width(posedge WL, 0.136);"]


def test_edges_from_three_state_function_without_sense(tmp_path):
    def unsensed(three_state):
        def edit(text):
            for sense, kind in (("positive_unate", "three_state_enable"), ("negative_unate", "three_state_disable")):
                text = text.replace(f"timing_sense : {sense};\n        timing_type : {kind};", f"timing_type : {kind};")
            return text.replace('three_state : "!RE";', f'three_state : "{three_state}";')
        return edit

    lines = specify(generate(tmp_path, sample_with(tmp_path, unsensed("!RE")), ["px_rdrv_1"])["px_rdrv_1"])
    assert lines[1:] == ["(posedge RE => (Z : RE)) = (0.196, 0.171);", "(negedge RE => (Z : RE)) = (0.079, 0.092);"]

    lines = specify(generate(tmp_path, sample_with(tmp_path, unsensed("RE")), ["px_rdrv_1"])["px_rdrv_1"])
    assert lines[1:] == ["(negedge RE => (Z : RE)) = (0.196, 0.171);", "(posedge RE => (Z : RE)) = (0.079, 0.092);"]

    with pytest.raises(SpecifyError, match="which edge of RE"):
        generate(tmp_path, sample_with(tmp_path, unsensed("RE_B")), ["px_rdrv_1"])


def test_split_rise_and_fall_arcs_join(tmp_path):
    def split(text):
        group = timing_group(text, "px_rdrv_1", "RE", "three_state_enable")
        rise = re.sub(r"(?s)        cell_fall .*?\n        }\n", "", group).replace("three_state_enable;", "three_state_enable_rise;")
        fall = re.sub(r"(?s)        cell_rise .*?\n        }\n", "", group).replace("three_state_enable;", "three_state_enable_fall;")
        return text.replace(group, fall + rise)

    lines = specify(generate(tmp_path, sample_with(tmp_path, split), ["px_rdrv_1"])["px_rdrv_1"])
    assert "(posedge RE => (Z : RE)) = (0.196, 0.171);" in lines


def test_one_sided_path_fails(tmp_path):
    def rise_only(text):
        group = timing_group(text, "px_rdrv_1", "RE", "three_state_enable")
        return text.replace(group, re.sub(r"(?s)        cell_fall .*?\n        }\n", "", group))

    with pytest.raises(SpecifyError, match="no cell_fall"):
        generate(tmp_path, sample_with(tmp_path, rise_only), ["px_rdrv_1"])


# each value is the table entry that the header claims

def both(pin, related, kind):
    return [(pin, related, kind, "cell_rise"), (pin, related, kind, "cell_fall")]


TABLES = {
    "px_wld_2": {"(A => WL)": both("WL", "A", "combinational"), "(A => WL_B)": both("WL_B", "A", "combinational")},
    "px_rdrv_1": {"(A => Z)": both("Z", "A", "combinational"),
                  "(posedge RE => (Z : RE))": both("Z", "RE", "three_state_enable"),
                  "(negedge RE => (Z : RE))": both("Z", "RE", "three_state_disable")},
    "px_bit_1": {"(D => QB)": both("QB", "D", "combinational"),
                 "(posedge WL => (QB : D))": both("QB", "WL", "rising_edge"),
                 "$setuphold(negedge WL, posedge D,": [("D", "WL", "setup_falling", "rise_constraint"),
                                                       ("D", "WL", "hold_falling", "rise_constraint")],
                 "$setuphold(negedge WL, negedge D,": [("D", "WL", "setup_falling", "fall_constraint"),
                                                       ("D", "WL", "hold_falling", "fall_constraint")],
                 "$width(posedge WL,": [("WL", "WL", "min_pulse_width", "rise_constraint")]},
}


def claimed_points(model):
    points = {}
    for kind, found in re.findall(r"(?m)^//   (delays|setup and hold|widths): (.*)$", model):
        assert ";" not in found, "the sample has one point for each kind"
        points[kind] = {variable: float(value) for variable, value in re.findall(r"(\w+) ([-\d.e]+)", found)}
    return points


def entry(library, cell, pin, related, kind, table, point):
    """The entry of a Liberty table at an index point, read without plexbit.specify."""
    group = library.get_group("cell", cell).get_group("pin", pin)
    timing = [one for one in group.get_groups("timing") if one["related_pin"].value == related and one["timing_type"] == kind]
    found = timing[0].get_group(table)
    template = library.get_group("lu_table_template", found.args[0])
    place = []
    for number in (1, 2):
        if f"variable_{number}" in template:
            index = [float(word) for word in template[f"index_{number}"][0].value.split(",")]
            place.append(index.index(point[template[f"variable_{number}"]]))
    values = found.get_array("values")
    return values[place[0], place[1]] if len(place) == 2 else values[0, place[0]]


@pytest.mark.parametrize("cell", TABLES)
def test_values_are_the_claimed_entries(tmp_path, cell):
    model = generate(tmp_path)[cell]
    library = parse_liberty(SAMPLE.read_text())
    points = claimed_points(model)

    statements = specify(model)
    assert len(statements) == len(TABLES[cell])
    for line in statements:
        head = [head for head in TABLES[cell] if line.startswith(head)]
        assert len(head) == 1, line
        written = [float(value) for value in re.findall(r"-?\d+\.\d+", line[len(head[0]):])]
        kind = "delays" if line.startswith("(") else "widths" if line.startswith("$width") else "setup and hold"
        expected = [entry(library, cell, *table, points[kind]) for table in TABLES[cell][head[0]]]
        assert written == pytest.approx(expected, abs=1e-12), line


def test_claimed_point_is_the_middle(tmp_path):
    points = claimed_points(generate(tmp_path)["px_bit_1"])
    assert points == {"delays": {"input_net_transition": 0.3, "total_output_net_capacitance": 0.012},
                      "setup and hold": {"related_pin_transition": 0.3, "constrained_pin_transition": 0.3},
                      "widths": {"related_pin_transition": 0.3}}


def test_even_axis_takes_lower_middle(tmp_path):
    def four_points(text):
        return text.replace('rise_constraint (width_3) {\n          values ("0.118, 0.136, 0.197");',
                            'rise_constraint (width_3) {\n          index_1 ("0.02, 0.1, 0.5, 1.2");\n'
                            '          values ("0.118, 0.127, 0.151, 0.197");')

    model = generate(tmp_path, sample_with(tmp_path, four_points), ["px_bit_1"])["px_bit_1"]
    assert "$width(posedge WL, 0.127);" in specify(model)
    assert "//   widths: related_pin_transition 0.1 ns" in model


def test_width_from_min_pulse_width_group(tmp_path):
    def grouped(value):
        def edit(text):
            return text.replace("    pin (WL) {\n      direction : input;\n",
                                "    pin (WL) {\n      direction : input;\n"
                                f"      min_pulse_width () {{ constraint_high : {value}; constraint_low : 0.105; }}\n")
        return edit

    lines = specify(generate(tmp_path, sample_with(tmp_path, grouped(0.142)), ["px_bit_1"])["px_bit_1"])
    assert lines[-2:] == ["$width(posedge WL, 0.142);", "$width(negedge WL, 0.105);"]
    lines = specify(generate(tmp_path, sample_with(tmp_path, grouped(0.121)), ["px_bit_1"])["px_bit_1"])
    assert lines[-2:] == ["$width(posedge WL, 0.136);", "$width(negedge WL, 0.105);"]


def test_time_unit_scales_to_timescale(tmp_path):
    def picoseconds(text):
        return text.replace('time_unit : "1ns";', 'time_unit : "1ps";')

    model = generate(tmp_path, sample_with(tmp_path, picoseconds), ["px_wld_2"])["px_wld_2"]
    assert specify(model)[0] == "(A => WL) = (0.000201, 0.000223);"


# the worst of two unequal tables, in both orders

def test_worst_of_two_delay_tables(tmp_path):
    def doubled(first):
        def edit(text):
            group = timing_group(text, "px_rdrv_1", "A", "combinational")
            other = group.replace('related_pin : "A";', 'related_pin : "A";\n        when : "RE & !RE_B";')
            other = other.replace('"0.122, 0.214, 0.391"', '"0.122, 0.250, 0.391"').replace('"0.109, 0.187, 0.337"', '"0.109, 0.150, 0.337"')
            return text.replace(group, other + group if first else group + other)
        return edit

    for first in (True, False):
        lines = specify(generate(tmp_path, sample_with(tmp_path, doubled(first)), ["px_rdrv_1"])["px_rdrv_1"])
        assert lines[0] == "(A => Z) = (0.25, 0.187);"


def test_worst_of_two_constraint_tables(tmp_path):
    def doubled(first):
        def edit(text):
            group = timing_group(text, "px_bit_1", "WL", "hold_falling")
            other = group.replace('related_pin : "WL";', 'related_pin : "WL";\n        when : "!QB";')
            other = other.replace('"0.004, -0.023, -0.087"', '"0.004, 0.018, -0.087"').replace('"0.016, -0.011, -0.074"', '"0.016, -0.040, -0.074"')
            return text.replace(group, other + group if first else group + other)
        return edit

    for first in (True, False):
        lines = specify(generate(tmp_path, sample_with(tmp_path, doubled(first)), ["px_bit_1"])["px_bit_1"])
        assert "$setuphold(negedge WL, posedge D, 0.094, 0.018);" in lines
        assert "$setuphold(negedge WL, negedge D, 0.123, -0.011);" in lines


# what must fail

def run(tmp_path, library, *names):
    out = tmp_path / "out"
    code = main([str(library), str(CELLS), str(out), *names])
    return code, sorted(path.name for path in out.glob("*.v"))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SpecifyError, match="cannot read"):
        write(tmp_path / "absent.lib", CELLS, tmp_path / "out")
    assert run(tmp_path, tmp_path / "absent.lib") == (1, [])


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: "",
    lambda text: text.replace('"0.122, 0.214, 0.391"', '"0.122, 0.2x4, 0.391"'),
    lambda text: text.replace('"0.122, 0.214, 0.391"', '"0.122, 0.214"'),
    lambda text: text.replace("cell_rise (delay_3x3)", "cell_rise (delay_9x9)"),
    lambda text: text.replace("timing_type : rising_edge;", "timing_type : rising_edgy;"),
], ids=["truncated", "empty", "letter in values", "short row", "unknown template", "unknown timing_type"])
def test_garbled_liberty_fails(tmp_path, garble):
    library = sample_with(tmp_path, garble)
    with pytest.raises(SpecifyError):
        write(library, CELLS, tmp_path / "out")
    assert run(tmp_path, library) == (1, [])


def test_cell_missing_from_liberty_fails(tmp_path):
    library = sample_with(tmp_path, lambda text: text[: text.index("  cell (px_bit_1) {")] + "}\n")
    with pytest.raises(SpecifyError, match="no cell px_bit_1"):
        write(library, CELLS, tmp_path / "out", ["px_bit_1"])
    assert run(tmp_path, library, "px_wld_2", "px_bit_1") == (1, [])


def test_cell_without_source_fails(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    (cells / "px_rdrv_1.v").unlink()
    with pytest.raises(SpecifyError, match="px_rdrv_1"):
        write(SAMPLE, cells, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_command_line_exit_codes(tmp_path):
    command = [sys.executable, "-m", "plexbit.specify", str(SAMPLE), str(CELLS), str(tmp_path / "out")]
    assert subprocess.run(command, cwd=REPO, capture_output=True).returncode == 0
    failed = subprocess.run(command + ["px_nosuch_1"], cwd=REPO, capture_output=True, text=True)
    assert failed.returncode == 1 and "no cell px_nosuch_1" in failed.stderr


# the written file

def test_first_line_names_command_and_liberty(tmp_path):
    out = tmp_path / "verilog"
    write(SAMPLE, CELLS, out)
    first = (out / "px_bit_1.v").read_text().splitlines()[0]
    assert first == (f"// Generated from the Liberty {SAMPLE} by python3 -m plexbit.specify {SAMPLE} {CELLS} {out}; "
                     f"edit {CELLS / 'px_bit_1.v'} instead")


def test_model_is_the_source_with_a_block(tmp_path):
    models = generate(tmp_path)
    for name, model in models.items():
        source = (CELLS / f"{name}.v").read_text()
        body = re.sub(r"(?s)\n  specify\n.*?  endspecify\n", "", model)
        assert body.split("\n", 1)[1].endswith(source)
        assert body.splitlines()[1].startswith("// Each specify value is the middle entry")


def test_committed_models_are_current(tmp_path):
    for path in sorted((REPO / "verilog").glob("*.v")):
        first = path.read_text().splitlines()[0]
        command = re.fullmatch(r"// Generated from the Liberty \S+ by python3 -m plexbit.specify (\S+) (\S+) (\S+); edit \S+ instead", first)
        assert command, f"{path.name} does not say how it was generated"
        library, sources, _ = command.groups()
        out = tmp_path / path.stem
        write(REPO / library, REPO / sources, out, [path.stem])
        written = (out / path.name).read_text()
        assert written.split("\n", 1)[1] == path.read_text().split("\n", 1)[1], f"{path.name} is stale"


def test_planted_model_fault_applies(tmp_path):
    shutil.copytree(REPO / "verilog", tmp_path / "verilog")
    patch = REPO / "tests" / "faults" / "we_d_swapped_model.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    model = (tmp_path / "verilog" / "px_bit_1.v").read_text()
    assert "    if (D)\n      QB = !WL;\n" in model and "if (WL)" not in model
