"""px_wld_2's Liberty against transistors with both outputs loaded, from the log of
benches/wld_liberty.sp, the corner's committed Liberty and one OpenSTA run.

The deck measures three index points of the delay tables with the same load on WL and WL_B, and
px_rf8x8's read-enable stage, which OpenSTA times as well. An error, the simulated delay less the
Liberty's or STA's, is allowed 5 % of the simulated delay or 2 ps, whichever is larger. excess is
the worst ratio of error to allowance over the table points and the stage's WL, and
stage_wl_b_excess that of the stage's WL_B.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from plexbit import kit
from plexbit.characterise import CORNERS
from plexbit.log import NUMBER, MeasureError, log_path, read_log, report, supply
from plexbit.specify import SpecifyError, library_units, numbers, read_library, table_axes, text

ROOT = Path(__file__).resolve().parent.parent

CELL = "px_wld_2"
RELATED = "A"
# each output's edge after A rises, then after A falls
OUTPUTS = {"WL": ("rise", "fall"), "WL_B": ("fall", "rise")}
POINTS = ("p0", "p1", "p2")
STAGE = "stage"

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
WIRES = ("rsel", "re", "re_b")
DRIVERS = 8

SHARE = 0.05
FLOOR_PS = 2.0

# an index value of the Liberty stands for a deck's slew or load within this fraction
INDEX_TOLERANCE = 1e-6
LOAD_FF = {"ff": 1.0, "pf": 1e3}
STA_TIMEOUT_S = 120


def arcs():
    return [(pin, edge) for pin, edges in OUTPUTS.items() for edge in edges]


def delay_name(place, pin, edge):
    return f"t_{place}_{pin.lower()}_{edge}"


def figure_name(place, pin, edge):
    return f"{place}_{pin.lower()}_{edge}"


def names():
    found = ["supply_v", f"{STAGE}_slew_ps", "cap_z_ff"] + [f"wire_{wire}_ff" for wire in WIRES]
    found += [f"{point}_{kind}" for point in POINTS for kind in ("slew_ps", "load_ff")]
    return found + [delay_name(place, pin, edge) for place in POINTS + (STAGE,) for pin, edge in arcs()]


def simulated_ps(values):
    """{(place, pin, edge): delay in ps} of the log's values."""
    delays = {}
    for place in POINTS + (STAGE,):
        for pin, edge in arcs():
            seconds = values[delay_name(place, pin, edge)]
            if seconds <= 0:
                raise MeasureError(f"{delay_name(place, pin, edge)} = {seconds}: {pin} moved before A")
            delays[(place, pin, edge)] = seconds * 1e12
    return delays


# committed Liberty

def libraries(corner, root=ROOT):
    """The corner's committed Liberty and the kit's standard-cell Liberty of the same corner."""
    if corner not in CORNERS or corner not in KIT_LIBERTY:
        raise MeasureError(f"corner {corner!r} has no Liberty here, only {', '.join(sorted(KIT_LIBERTY))}")
    try:
        kit_liberty = kit.kit_file("libs.ref", "sg13g2_stdcell", "lib", KIT_LIBERTY[corner])
    except kit.KitError as error:
        raise MeasureError(str(error)) from None
    return Path(root) / "lib" / f"{CORNERS[corner].library}.lib", kit_liberty


@dataclass(frozen=True)
class Table:
    slews_ps: tuple
    loads_ff: tuple
    rows_ps: tuple      # one row a slew
    where: str

    def at(self, slew_ps, load_ff):
        """The entry at an index point; a point between index values is refused, not interpolated."""
        i = index_of(self.slews_ps, slew_ps)
        j = index_of(self.loads_ff, load_ff)
        if i is None or j is None:
            raise MeasureError(f"{self.where} has no index point at {slew_ps:g} ps and {load_ff:g} fF")
        return self.rows_ps[i][j]


def index_of(index, value):
    found = [i for i, entry in enumerate(index) if abs(entry - value) <= INDEX_TOLERANCE * abs(value)]
    return found[0] if len(found) == 1 else None


def load_unit_ff(library, path):
    unit = library.get("capacitive_load_unit")
    try:
        return float(unit[0]) * LOAD_FF[text(unit[1]).lower()]
    except (TypeError, IndexError, KeyError, ValueError):
        raise MeasureError(f"{path} has a capacitive_load_unit that is not understood: {unit}") from None


def axes(table, templates, where):
    """The table's slew and load indices, and whether slew is its first variable."""
    found = table_axes(table, templates, where)
    names = [variable for variable, _ in found]
    if sorted(names) != ["input_net_transition", "total_output_net_capacitance"]:
        raise MeasureError(f"{where} is not a table of input slew and output load: {', '.join(names)}")
    index = dict(found)
    return index["input_net_transition"], index["total_output_net_capacitance"], names[0] == "input_net_transition"


def read_table(table, templates, time_ps, load_ff, where):
    slews, loads, slew_first = axes(table, templates, where)
    if "values" not in table:
        raise MeasureError(f"{where} has no values")
    rows = [numbers([row], where) for row in table["values"]]
    if not slew_first:
        rows = [list(column) for column in zip(*rows)]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise MeasureError(f"{where} does not hold {len(slews)} by {len(loads)} values")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise MeasureError(f"{where} holds a value that is not finite")
    return Table(tuple(slew * time_ps for slew in slews), tuple(load * load_ff for load in loads),
                 tuple(tuple(value * time_ps for value in row) for row in rows), where)


def liberty_tables(path):
    """{(pin, edge): Table} of px_wld_2's cell_rise and cell_fall from A to WL and to WL_B."""
    try:
        library = read_library(path)
        time_ns, _ = library_units(library, path)
        templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
        cells = [group for group in library.get_groups("cell") if text(group.args[0]) == CELL]
        if len(cells) != 1:
            raise MeasureError(f"{path} holds {len(cells)} cells {CELL}")
        load_ff = load_unit_ff(library, path)
        pins = {text(group.args[0]): group for group in cells[0].get_groups("pin")}
        tables = {}
        for pin, edges in OUTPUTS.items():
            where = f"{path}: {CELL} {RELATED} to {pin}"
            if pin not in pins:
                raise MeasureError(f"{path}: {CELL} has no pin {pin}")
            timings = [group for group in pins[pin].get_groups("timing")
                       if text(group.get("related_pin", "")) == RELATED]
            if len(timings) != 1:
                raise MeasureError(f"{where} has {len(timings)} timing groups")
            for edge in edges:
                found = timings[0].get_groups(f"cell_{edge}")
                if len(found) != 1:
                    raise MeasureError(f"{where} has {len(found)} cell_{edge} tables")
                tables[(pin, edge)] = read_table(found[0], templates, time_ns * 1e3, load_ff,
                                                 f"{where}, cell_{edge}")
        return tables
    except SpecifyError as error:
        raise MeasureError(str(error)) from None
    except (IndexError, KeyError) as error:
        raise MeasureError(f"{path}: a group of {CELL} is not as Liberty writes it: {error!r}") from None


# OpenSTA on the read-enable stage

def stage_netlist():
    ports = [f"z{k}" for k in range(DRIVERS)]
    lines = ["// read-enable stage of benches/wld_liberty.sp, written by plexbit.wld_liberty",
             f"module wld_stage (src, hold, {', '.join(ports)});",
             "  input src, hold;",
             f"  output {', '.join(ports)};",
             "  wire src_buf, w0_rsel, w0_re, w0_re_b;",
             "  sg13g2_buf_1 src_buffer (.A(src), .X(src_buf));",
             "  sg13g2_nor3_1 w0_rdec (.A(src_buf), .B(1'b0), .C(1'b0), .Y(w0_rsel));",
             f"  {CELL} w0_rld (.A(w0_rsel), .WL(w0_re), .WL_B(w0_re_b));"]
    lines += [f"  px_rdrv_1 w0_rd{k} (.A(hold), .RE(w0_re), .RE_B(w0_re_b), .Z(z{k}));" for k in range(DRIVERS)]
    return "\n".join(lines + ["endmodule"]) + "\n"


def stage_script(kit_liberty, liberty, stage):
    """The Tcl for sta: one line 'arc PIN EDGE PS' for each output edge of px_wld_2 in the stage."""
    lines = ["# written by plexbit.wld_liberty",
             f"read_liberty {{{kit_liberty}}}",
             f"read_liberty {{{liberty}}}",
             "read_verilog stage.v",
             "link_design wld_stage",
             "set_cmd_units -time ps -capacitance fF",
             f"set_input_transition {stage['slew_ps']:.6g} [get_ports src]"]
    lines += [f"set_load {stage[wire]:.6g} [get_nets w0_{wire}]" for wire in WIRES]
    lines += [f"set_load {stage['cap_z']:.6g} [get_ports z{k}]" for k in range(DRIVERS)]
    lines += ["foreach pin {" + " ".join(OUTPUTS) + "} {",
              "  set edges [get_timing_edges -from w0_rld/A -to w0_rld/$pin]",
              '  if {[llength $edges] != 1} { error "[llength $edges] timing edges from w0_rld/A to $pin" }',
              "  foreach edge {rise fall} {",
              '    puts "arc $pin $edge [get_property [lindex $edges 0] delay_max_$edge]"',
              "  }",
              "}"]
    return "\n".join(lines) + "\n"


ARC_LINE = re.compile(r"^arc (\S+) (\S+) (.*)$", re.M)
STA_TROUBLE = re.compile(r"^\s*(?:error|warning)\b.*", re.I | re.M)


def read_sta(text_out):
    """{(pin, edge): ps} of the arc lines. An error or warning, an arc twice, missing or not a
    positive number fails."""
    if trouble := STA_TROUBLE.search(text_out):
        raise MeasureError(f"sta: {trouble[0].strip()[:200]}")
    found = {}
    for pin, edge, word in ARC_LINE.findall(text_out):
        if (pin, edge) not in arcs():
            raise MeasureError(f"sta printed an arc {pin} {edge}, which is not px_wld_2's")
        if (pin, edge) in found:
            raise MeasureError(f"sta printed {pin} {edge} twice")
        if not NUMBER.fullmatch(word.strip()) or not 0 < float(word) < math.inf:
            raise MeasureError(f"sta gave {pin} {edge} = {word!r}, which is not a positive delay")
        found[(pin, edge)] = float(word)
    if missing := [f"{pin} {edge}" for pin, edge in arcs() if (pin, edge) not in found]:
        raise MeasureError(f"sta printed no delay for {', '.join(missing)}")
    return found


def run_sta(folder, kit_liberty, liberty, stage, sta="sta"):
    """OpenSTA's px_wld_2 delays in the stage, in ps; its files and log stay in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.v").write_text(stage_netlist())
    (folder / "stage.tcl").write_text(stage_script(Path(kit_liberty).resolve(), Path(liberty).resolve(), stage))
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "stage.tcl"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=STA_TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError(f"{sta} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"sta took more than {STA_TIMEOUT_S} s in {folder}") from None
    (folder / "sta.log").write_text(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"sta exited with {done.returncode} in {folder}: {done.stdout.strip()[-300:]}")
    return read_sta(done.stdout)


# comparison

def allowance_ps(simulated):
    return max(SHARE * simulated, FLOOR_PS)


def ratio(simulated, reference):
    return abs(simulated - reference) / allowance_ps(simulated)


def worst(pairs):
    """(name, ratio) of the pair {name: (simulated, reference)} furthest outside its allowance."""
    if not pairs:
        raise MeasureError("no delay was compared")
    name = max(pairs, key=lambda key: ratio(*pairs[key]))
    return name, ratio(*pairs[name])


def stage_of(values):
    stage = {"slew_ps": values[f"{STAGE}_slew_ps"], "cap_z": values["cap_z_ff"]}
    stage.update({wire: values[f"wire_{wire}_ff"] for wire in WIRES})
    if stage["slew_ps"] <= 0 or min(stage.values()) < 0:
        raise MeasureError(f"the stage's slew and capacitances are not all positive: {stage}")
    return stage


def measure(log, corner, folder, liberty=None, sta="sta"):
    """{figure: value} of a log of the deck at corner: each delay in ps as simulated, in the
    Liberty or STA, and its error, then excess. liberty replaces the corner's committed file."""
    committed, kit_liberty = libraries(corner)
    liberty = Path(liberty or committed)
    values = read_log(log, names())
    vdd = supply(values)
    if abs(vdd - CORNERS[corner].vdd) > 1e-6:
        raise MeasureError(f"the log ran at {vdd} V, not at {corner}'s {CORNERS[corner].vdd} V")
    simulated = simulated_ps(values)
    tables = liberty_tables(liberty)
    timed = run_sta(folder, kit_liberty, liberty, stage_of(values), sta)

    figures, pairs = {}, {}
    for place in POINTS + (STAGE,):
        for pin, edge in arcs():
            name = figure_name(place, pin, edge)
            if place == STAGE:
                source, reference = "sta", timed[(pin, edge)]
            else:
                point = values[f"{place}_slew_ps"], values[f"{place}_load_ff"]
                source, reference = "lib", tables[(pin, edge)].at(*point)
            pairs[name] = simulated[(place, pin, edge)], reference
            figures[f"{name}_ps"] = simulated[(place, pin, edge)]
            figures[f"{name}_{source}_ps"] = reference
            figures[f"{name}_error_ps"] = simulated[(place, pin, edge)] - reference
    figures.update(excesses(pairs))
    return figures


def excesses(pairs):
    """The worst ratios of {name: (simulated, reference)}: the table points', the stage's for each
    output, and excess over the points and the stage's WL."""
    table = worst({name: pair for name, pair in pairs.items() if not name.startswith(STAGE)})[1]
    stage = {}
    for pin in OUTPUTS:
        names = [figure_name(STAGE, pin, edge) for edge in OUTPUTS[pin]]
        if missing := [name for name in names if name not in pairs]:
            raise MeasureError(f"no stage delay {', '.join(missing)}")
        stage[pin] = worst({name: pairs[name] for name in names})[1]
    return {"table_excess": table, "stage_wl_excess": stage["WL"], "stage_wl_b_excess": stage["WL_B"],
            "excess": max(table, stage["WL"])}


def main(argv=None):
    """Print the figures of the log named, else of $SIGNOFF_DIR/run.log, at $SIGNOFF_CORNER; exit 1
    with none printed when anything cannot be read or run."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        log = log_path(argv)
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set")
        # under signoff STA's files stay in the run folder; by hand they are removed
        if os.environ.get("SIGNOFF_DIR"):
            figures = measure(log.read_text(errors="replace"), corner, Path(os.environ["SIGNOFF_DIR"]) / "sta")
        else:
            with tempfile.TemporaryDirectory() as folder:
                figures = measure(log.read_text(errors="replace"), corner, folder)
    except MeasureError as error:
        print(f"wld_liberty: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
