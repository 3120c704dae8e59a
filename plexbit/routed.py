"""Checks of a routed Plexbit block against the netlist plexbit.array generated for it.

One OpenROAD run reads the block's 6_final.odb with the kit's and the project's typical Liberty
and its 6_final.spef, and dumps every instance with its terminals' nets, and STA's pin load and
capacitance limit of every px_wld_2 output. The wire load of those outputs is read from the SPEF
here, and the flow's LIB_FILES from ORFS's own make and from the flow's step logs. The checks are
plain functions on the resulting summary, so that a test can break a copy of it.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from plexbit.array import Instance

ROOT = Path(__file__).resolve().parent.parent
PROJECT_LIB = ROOT / "lib" / "plexbit_tt_1p20V_25C.lib"
KIT_LIB = Path("platforms") / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"

TIMEOUT_S = 600
MAKE_TIMEOUT_S = 120

RUN = Path("checks") / "routed"
SCRIPT = "dump.tcl"
LOG = "openroad.log"
RAW = "openroad.json"
SUMMARY = "summary.json"

WORDLINE_DRIVER = "px_wld_2"
PAIRS = {"px_bit_1": ("WL", "WL_B"), "px_rdrv_1": ("RE", "RE_B")}

# word-select pins that no flow step may buffer: the pairs above, and the kit references' latch
# gates, three-state enables and AND-OR selects
WORDLINE_PINS = dict(PAIRS, **{"sg13g2_dlhrq_1": ("GATE",), "sg13g2_einvn_2": ("TE_B",),
                               "sg13g2_ebufn_2": ("TE_B",), "sg13g2_a22oi_1": ("A1", "B1")})
# outputs of the cells that plexbit.array instantiates
OUTPUT_PINS = {"px_wld_2": ("WL", "WL_B"), "px_bit_1": ("QB",), "px_rdrv_1": ("Z",)}
KIT_OUTPUT_PINS = ("Y", "X", "Z", "Q", "GCLK", "L_HI")


def is_output(cell, pin):
    return pin in OUTPUT_PINS.get(cell, () if cell.startswith("px_") else KIT_OUTPUT_PINS)

# drivers whose every output load is judged against its max_capacitance
WORD_DRIVERS = ("px_wld_2", "sg13g2_lgcp_1")
SUPPLIES = {"POWER": "VDD", "GROUND": "VSS"}
DRIVING = ("OUTPUT", "INOUT")

# names ORFS gives the instances it adds
ADDED_KINDS = (
    (r"FILLER|FILL|DECAP", "filler"),
    (r"input|output", "port buffer"),
    (r"clkbuf|clkload|delaybuf", "CTS"),
    (r"tie|TIE", "tie"),
    (r"TAP|PHY", "tap"),
    (r"ANTENNA", "antenna"),
)

# relative tolerances; the SPEF prints each capacitance to six digits
SPEF_TOLERANCE = 1e-3
STA_TOLERANCE = 0.01


class RoutedError(Exception):
    pass


@dataclass
class Result:
    name: str
    fault: str
    figures: str
    problems: list
    details: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.problems


# generated netlist

def parse_netlist(text, where="netlist"):
    """The instances of plexbit.array's structural Verilog, one a line; any other line fails."""
    instances = []
    state = "before"
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("//"):
            continue
        if state == "before" and re.fullmatch(r"module\s+\w+\s*\([^;]*\)\s*;", stripped):
            state = "inside"
            continue
        if state == "inside" and stripped == "endmodule":
            state = "after"
            continue
        if state != "inside":
            raise RoutedError(f"{where} line {number} lies outside the module: {line!r}")
        if re.fullmatch(r"(input|output|wire)\s+(\[\d+:\d+\]\s+)?\w+\s*;", stripped):
            continue
        match = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)\s*;", stripped)
        pins = re.findall(r"\.(\w+)\(\s*([\w\[\]]+)\s*\)", match.group(3)) if match else []
        if not match or re.sub(r"\s", "", match.group(3)) != ",".join(f".{p}({n})" for p, n in pins):
            raise RoutedError(f"{where} line {number} is not parsed: {line!r}")
        instances.append(Instance(match.group(2), match.group(1), tuple(pins)))
    if state != "after":
        raise RoutedError(f"{where} holds no complete module")
    names = [instance.name for instance in instances]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RoutedError(f"{where} names {', '.join(twice)} more than once")
    if not instances:
        raise RoutedError(f"{where} holds no instance")
    return instances


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"netlist {path} not found")
    return parse_netlist(path.read_text(), str(path))


# SPEF

@dataclass(frozen=True)
class SpefNet:
    total: float        # pF, the D_NET line
    summed: float       # pF, its *CAP section
    pins: frozenset     # "instance/pin" and port names


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(text):
    """Design name and every D_NET of a SPEF as OpenRCX writes it; a line of another form fails."""
    header, names, nets = {}, {}, {}
    section, net = None, None
    delimiter = ":"

    def resolve(token, number):
        if token.startswith("*"):
            if token not in names:
                raise RoutedError(f"SPEF line {number}: {token} is not in the name map")
            return names[token]
        return unescape(token)

    def node(token, number):
        reference, _, pin = token.rpartition(delimiter)
        return f"{resolve(reference, number)}/{pin}" if reference else resolve(token, number)

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if net is None:
            if key == "*D_NET" and len(words) == 3:
                net = {"name": resolve(words[1], number), "total": words[2], "caps": [], "pins": set()}
                section = None
            elif key in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
                section = key
            elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", key) and len(words) == 2:
                names[key] = unescape(words[1])
            elif section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B"):
                pass
            elif section is None and key.startswith("*") and len(words) >= 2:
                header[key] = " ".join(words[1:]).strip('"')
                if key == "*DELIMITER":
                    delimiter = header[key]
            else:
                raise RoutedError(f"SPEF line {number} is not parsed: {line!r}")
            continue

        if key in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = key
        elif key == "*END":
            try:
                total = float(net["total"])
            except ValueError:
                raise RoutedError(f"SPEF net {net['name']}: total {net['total']!r} is not a number")
            if net["name"] in nets:
                raise RoutedError(f"SPEF holds net {net['name']} twice")
            nets[net["name"]] = (total, sum(net["caps"]), frozenset(net["pins"]))
            net = None
        elif section == "*CONN" and key in ("*I", "*P") and len(words) >= 3:
            net["pins"].add(node(words[1], number) if key == "*I" else resolve(words[1], number))
        elif section == "*CONN" and key == "*N":
            pass
        elif section == "*CAP" and len(words) in (3, 4) and words[0].isdigit():
            try:
                net["caps"].append(float(words[-1]))
            except ValueError:
                raise RoutedError(f"SPEF line {number} is not parsed: {line!r}")
        elif section in ("*RES", "*INDUC") and len(words) == 4 and words[0].isdigit():
            pass
        else:
            raise RoutedError(f"SPEF line {number} is not parsed: {line!r}")
    if net is not None:
        raise RoutedError(f"SPEF ends inside net {net['name']}")

    unit = header.get("*C_UNIT", "").split()
    scales = {"PF": 1.0, "FF": 1e-3, "NF": 1e3}
    if len(unit) != 2 or unit[1].upper() not in scales:
        raise RoutedError(f"SPEF *C_UNIT {header.get('*C_UNIT')!r} is not understood")
    scale = float(unit[0]) * scales[unit[1].upper()]
    spef = {}
    for name, (total, summed, pins) in nets.items():
        if abs(total - summed) > SPEF_TOLERANCE * max(total, 1e-6):
            raise RoutedError(f"SPEF net {name}: total {total} but its capacitances sum to {summed:.6g}")
        spef[name] = SpefNet(total * scale, summed * scale, pins)
    return header.get("*DESIGN"), spef


# OpenROAD dump

DUMP_TCL = r"""
# instances, terminals, nets and ports, then STA's view of every word driver's output
proc json {text} {
  return "\"[string map [list "\\" "\\\\" "\"" "\\\"" "\n" "\\n" "\t" "\\t"] $text]\""
}
proc net_of {object} {
  set net [$object getNet]
  if {$net eq "NULL"} { return null }
  return [json [$net getName]]
}

set block [ord::get_db_block]
set out [open {raw}.part w]
puts $out "\{\"design\": [json [$block getName]], \"cap_unit\": [sta::unit_scale capacitance],"

set rows {}
foreach inst [$block getInsts] {
  set terms {}
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    lappend terms "\[[json [$mterm getName]], [net_of $iterm], [json [$mterm getIoType]], [json [$mterm getSigType]]\]"
  }
  lappend rows "\[[json [$inst getName]], [json [[$inst getMaster] getName]], \[[join $terms {, }]\]\]"
}
puts $out "\"instances\": \[\n[join $rows ",\n"]\n\],"

set rows {}
foreach net [$block getNets] {
  lappend rows "\[[json [$net getName]], [json [$net getSigType]]\]"
}
puts $out "\"nets\": \[\n[join $rows ",\n"]\n\],"

set rows {}
foreach bterm [$block getBTerms] {
  lappend rows "\[[json [$bterm getName]], [net_of $bterm], [json [$bterm getIoType]]\]"
}
puts $out "\"ports\": \[\n[join $rows ",\n"]\n\],"

set scene [sta::cmd_scene]
set rows {}
foreach inst [$block getInsts] {
  if {[lsearch -exact {{drivers}} [[$inst getMaster] getName]] < 0} continue
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] in {POWER GROUND} || [$mterm getIoType] ne "OUTPUT"} continue
    set name "[$inst getName]/[$mterm getName]"
    set net [get_nets -quiet -of_objects [get_pins -quiet $name]]
    set pin_cap null
    set wire_cap null
    set report ""
    if {$net ne ""} {
      set pin_cap [sta::Net_pin_capacitance $net $scene max]
      set wire_cap [sta::Net_wire_capacitance $net $scene max]
      sta::redirect_string_begin
      set failed [catch {report_check_types -max_capacitance -verbose -net $net -digits 6} message]
      set report [sta::redirect_string_end]
      if {$failed} { error $message }
    }
    lappend rows "\[[json [$inst getName]], [json [$mterm getName]], [net_of $iterm], $pin_cap, $wire_cap, [json $report]\]"
  }
}
puts $out "\"wordlines\": \[\n[join $rows ",\n"]\n\]\}"
close $out
file rename -force {raw}.part {raw}
"""


def dump_script(odb, libs, spef):
    lines = ["# dump of a routed block for plexbit.routed", "set_thread_count 2",
             f"read_db {{{odb}}}"]
    lines += [f"read_liberty {{{lib}}}" for lib in libs]
    lines.append(f"read_spef {{{spef}}}")
    return "\n".join(lines) + "\n" + DUMP_TCL.replace("{raw}", RAW).replace("{drivers}", " ".join(WORD_DRIVERS))


def run_openroad(run_dir, odb, libs, spef, openroad="openroad", timeout=TIMEOUT_S):
    """The raw dump of one OpenROAD run, and its log; a crash, a time-out or an error fails."""
    (run_dir / SCRIPT).write_text(dump_script(odb, libs, spef))
    with open(run_dir / LOG, "w") as log:
        try:
            done = subprocess.run([openroad, "-exit", "-no_init", SCRIPT], cwd=run_dir, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except FileNotFoundError:
            raise RoutedError(f"openroad not found: {openroad}")
        except subprocess.TimeoutExpired:
            raise RoutedError(f"openroad timed out after {timeout} s")
    text = (run_dir / LOG).read_text()
    errors = [line.strip() for line in text.splitlines()
              if "[ERROR" in line or "[CRITICAL" in line or line.startswith("Error")]
    if done.returncode != 0 or errors:
        raise RoutedError(f"openroad failed (exit {done.returncode}): "
                          + (errors[0] if errors else f"see {run_dir / LOG}"))
    if not (run_dir / RAW).is_file():
        raise RoutedError(f"openroad wrote no {RAW}, see {run_dir / LOG}")
    try:
        raw = json.loads((run_dir / RAW).read_text(), parse_constant=refuse_constant)
    except ValueError as error:
        raise RoutedError(f"{run_dir / RAW} does not read: {error}")
    return raw, text


def refuse_constant(name):
    raise ValueError(f"{name} is not a number")


def capacitance_check(report, pin):
    """Limit and load of one pin in STA's verbose max_capacitance report, in STA's units."""
    if not report.strip():
        return None, None
    match = re.search(rf"^Pin {re.escape(pin)}\s+\S*\s*\n\s*max capacitance\s+(\S+)\s*\n\s*capacitance\s+(\S+)",
                      report, re.M)
    if not match:
        raise RoutedError(f"STA's max_capacitance report of {pin} is not parsed: {report!r}")
    return float(match.group(1)), float(match.group(2))


# LIB_FILES as the flow sees it

def lib_files(config, name, scratch, flow_home, block_dir=None):
    """LIB_FILES from ORFS's print- target, run as the Makefile runs the flow, in a scratch folder."""
    scratch = Path(scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={Path(config).resolve()}",
               f"ARRAY={name}", "print-LIB_FILES"]
    if block_dir is not None:
        command.insert(-1, f"ARRAY_DIR={Path(block_dir).resolve()}")
    try:
        done = subprocess.run(command, cwd=scratch, env=env, capture_output=True, text=True,
                              timeout=MAKE_TIMEOUT_S)
    except FileNotFoundError:
        raise RoutedError("make not found")
    except subprocess.TimeoutExpired:
        raise RoutedError(f"make print-LIB_FILES timed out after {MAKE_TIMEOUT_S} s")
    lines = [line for line in done.stdout.splitlines() if line.startswith("LIB_FILES:")]
    if done.returncode != 0 or len(lines) != 1:
        tail = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise RoutedError(f"make print-LIB_FILES failed ({done.returncode}): {tail}")
    return lines[0].split()[1:]


def liberty_reads(log_dir):
    """The Liberty files each step log of the flow reads, from ORFS's echo of read_liberty."""
    log_dir = Path(log_dir)
    if not log_dir.is_dir():
        raise RoutedError(f"no flow logs in {log_dir}")
    reads = {}
    for log in sorted(log_dir.glob("*.log")):
        reads[log.name] = re.findall(r"^read_liberty\s+(\S+)\s*$", log.read_text(errors="replace"), re.M)
    if not reads:
        raise RoutedError(f"no flow logs in {log_dir}")
    return reads


# summary

def block_files(block_dir):
    block_dir = Path(block_dir)
    name = block_dir.resolve().name
    files = {view: block_dir / f"6_final.{view}" for view in ("odb", "spef")}
    files["netlist"] = block_dir / f"{name}.v"
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise RoutedError(f"missing {', '.join(missing)}")
    return name, files


def collect(block_dir, flow_home=None, config=CONFIG, openroad="openroad"):
    """Run OpenROAD and make on a routed block and write its summary to checks/routed."""
    block_dir = Path(block_dir)
    name, files = block_files(block_dir)
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RoutedError("FLOW_HOME is not set")
    libs = [Path(flow_home) / KIT_LIB, PROJECT_LIB]
    missing = [str(lib) for lib in libs if not lib.is_file()]
    if missing:
        raise RoutedError(f"missing {', '.join(missing)}")

    # files of an earlier run must not be read as this run's
    run_dir = block_dir / RUN
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (SCRIPT, LOG, RAW, RAW + ".part", SUMMARY):
        (run_dir / stale).unlink(missing_ok=True)

    start = time.monotonic()
    raw, log = run_openroad(run_dir, files["odb"].resolve(), libs, files["spef"].resolve(), openroad)
    design, spef = read_spef(files["spef"].read_text())
    if design != name or raw.get("design") != name:
        raise RoutedError(f"the block is {raw.get('design')!r} and its SPEF {design!r}, not {name!r}")
    summary = build_summary(raw, spef, name)
    summary["sta_spef_warnings"] = log.count("STA-1652")
    summary["lib_files"] = lib_files(config, name, run_dir / "make", flow_home, block_dir)
    summary["liberty_logs"] = liberty_reads(block_dir / "flow" / "logs" / PLATFORM / name / "base")
    summary["seconds"] = round(time.monotonic() - start, 2)
    validate(summary)
    (run_dir / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def build_summary(raw, spef, name):
    # STA's SPEF reader takes a node net:n for a pin of an instance of the same name (STA-1652) and
    # drops the wire of that net. So the wire load is the D_NET total of the SPEF itself, and STA
    # gives only the pins' load and the limit.
    try:
        to_pf = float(raw["cap_unit"]) * 1e12
        instances = [{"name": inst, "master": master,
                      "terms": [{"pin": pin, "net": net, "io": io, "sig": sig} for pin, net, io, sig in terms]}
                     for inst, master, terms in raw["instances"]]
        nets = {net: sig for net, sig in raw["nets"]}
        ports = [{"name": port, "net": net, "io": io} for port, net, io in raw["ports"]]
        wordlines = [tuple(row) for row in raw["wordlines"]]
    except (KeyError, TypeError, ValueError) as error:
        raise RoutedError(f"{RAW} is not as dump.tcl writes it: {error!r}")

    on_net = {}
    for instance in instances:
        for term in instance["terms"]:
            on_net.setdefault(term["net"], set()).add(f"{instance['name']}/{term['pin']}")
    for port in ports:
        on_net.setdefault(port["net"], set()).add(port["name"])

    loads = []
    for instance, pin, net, pin_cap, sta_wire, report in wordlines:
        where = f"{instance}/{pin}"
        limit, sta_load = capacitance_check(report, where)
        wire = None
        if net is not None:
            if net not in spef:
                raise RoutedError(f"6_final.spef holds no parasitics of wordline net {net}")
            if spef[net].pins != on_net.get(net, set()):
                raise RoutedError(f"6_final.spef net {net} joins other pins than the block's: it is not "
                                  f"this block's SPEF")
            wire = spef[net].total
        loads.append({"instance": instance, "pin": pin, "net": net,
                      "pin_cap": None if pin_cap is None else pin_cap * 1e12,
                      "wire_cap": wire,
                      "limit": None if limit is None else limit * to_pf,
                      "sta_wire_cap": None if sta_wire is None else sta_wire * 1e12,
                      "sta_load": None if sta_load is None else sta_load * to_pf})
    return {"block": name, "instances": instances, "nets": nets, "ports": ports, "wordline_loads": loads}


# a summary read back must be whole before any check trusts it

def _fail(where, what):
    raise RoutedError(f"summary {where}: {what}")


def _number(value, where, optional=False):
    if value is None and optional:
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        _fail(where, f"{value!r} is not a capacitance")


def _text(value, where, optional=False):
    if not (isinstance(value, str) and value) and not (optional and value is None):
        _fail(where, f"{value!r} is not a name")


def validate(summary):
    if not isinstance(summary, dict):
        _fail("", "not an object")
    keys = {"block", "instances", "nets", "ports", "wordline_loads", "lib_files", "liberty_logs",
            "sta_spef_warnings", "seconds"}
    if set(summary) != keys:
        _fail("", f"keys {sorted(summary)} are not {sorted(keys)}")
    _text(summary["block"], "block")
    for key, kind in (("instances", list), ("ports", list), ("wordline_loads", list), ("lib_files", list),
                      ("nets", dict), ("liberty_logs", dict)):
        if not isinstance(summary[key], kind) or (not summary[key] and key != "ports"):
            _fail(key, f"not a non-empty {kind.__name__}")
    for index, instance in enumerate(summary["instances"]):
        where = f"instances[{index}]"
        if not isinstance(instance, dict) or set(instance) != {"name", "master", "terms"}:
            _fail(where, "not an instance")
        _text(instance["name"], where)
        _text(instance["master"], where)
        if not isinstance(instance["terms"], list):
            _fail(where, "terms is not a list")
        for term in instance["terms"]:
            if not isinstance(term, dict) or set(term) != {"pin", "net", "io", "sig"}:
                _fail(where, f"{term!r} is not a terminal")
            _text(term["pin"], where)
            _text(term["net"], where, optional=True)
            _text(term["io"], where)
            _text(term["sig"], where)
    names = [instance["name"] for instance in summary["instances"]]
    if len(set(names)) != len(names):
        _fail("instances", "an instance name occurs twice")
    for net, sig in summary["nets"].items():
        _text(sig, f"nets[{net}]")
    for index, port in enumerate(summary["ports"]):
        if not isinstance(port, dict) or set(port) != {"name", "net", "io"}:
            _fail(f"ports[{index}]", "not a port")
    for index, load in enumerate(summary["wordline_loads"]):
        where = f"wordline_loads[{index}]"
        fields = {"instance", "pin", "net", "pin_cap", "wire_cap", "limit", "sta_wire_cap", "sta_load"}
        if not isinstance(load, dict) or set(load) != fields:
            _fail(where, "not a wordline load")
        _text(load["instance"], where)
        _text(load["pin"], where)
        _text(load["net"], where, optional=True)
        for key in ("pin_cap", "wire_cap", "limit", "sta_wire_cap", "sta_load"):
            _number(load[key], f"{where}.{key}", optional=True)
    for path in summary["lib_files"]:
        _text(path, "lib_files")
    for log, reads in summary["liberty_logs"].items():
        if not isinstance(reads, list) or not all(isinstance(path, str) and path for path in reads):
            _fail(f"liberty_logs[{log}]", "not a list of files")
    if not isinstance(summary["sta_spef_warnings"], int) or summary["sta_spef_warnings"] < 0:
        _fail("sta_spef_warnings", "not a count")
    _number(summary["seconds"], "seconds")
    return summary


def load_summary(path):
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"summary {path} not found")
    try:
        summary = json.loads(path.read_text(), parse_constant=refuse_constant)
    except ValueError as error:
        raise RoutedError(f"summary {path} does not read: {error}")
    return validate(summary)


# checks

def by_name(summary):
    return {instance["name"]: instance for instance in summary["instances"]}


def added_kind(name):
    for pattern, kind in ADDED_KINDS:
        if re.match(pattern, name):
            return kind
    return "other"


def check_instances(summary, netlist):
    """Every generated instance under its own name and master; the flow's own listed apart."""
    routed = by_name(summary)
    problems = []
    matched = 0
    for instance in netlist:
        found = routed.get(instance.name)
        if found is None:
            problems.append(f"{instance.name} ({instance.cell}) is missing")
        elif found["master"] != instance.cell:
            problems.append(f"{instance.name} is {found['master']}, not {instance.cell}")
        else:
            matched += 1

    generated = {instance.name for instance in netlist}
    added = {}
    for name, instance in routed.items():
        if name in generated:
            continue
        if instance["master"].startswith("px_"):
            problems.append(f"{name} ({instance['master']}) is a Plexbit cell the netlist does not hold")
        stem = re.match(r"[A-Za-z]*", name).group(0) or name
        added.setdefault((added_kind(name), stem, instance["master"]), []).append(name)
    count = sum(len(names) for names in added.values())
    figures = f"{matched} of {len(netlist)} generated instances; {count} added by the flow"
    return Result("instances", "D12", figures, problems, {"matched": matched, "added": added})


def check_supplies(summary):
    """Every VDD terminal on net VDD and every VSS terminal on net VSS."""
    problems = []
    terminals = 0
    for instance in summary["instances"]:
        seen = set()
        for term in instance["terms"]:
            if term["sig"] not in SUPPLIES:
                continue
            terminals += 1
            supply = SUPPLIES[term["sig"]]
            seen.add(term["sig"])
            where = f"{instance['name']}/{term['pin']} ({instance['master']})"
            if term["net"] is None:
                problems.append(f"{where} is unconnected")
            elif term["pin"] != supply or term["net"] != supply:
                problems.append(f"{where} is a {term['sig']} terminal on net {term['net']}, not {supply}")
            elif summary["nets"].get(term["net"]) != term["sig"]:
                problems.append(f"{where} is on net {term['net']}, which is {summary['nets'].get(term['net'])}")
        for sig in SUPPLIES.keys() - seen:
            problems.append(f"{instance['name']} ({instance['master']}) has no {SUPPLIES[sig]} terminal")
    figures = f"{terminals} supply terminals of {len(summary['instances'])} instances"
    return Result("supplies", "D13", figures, problems, {"terminals": terminals})


def routed_nets(summary):
    """Every net's terminals as (instance, pin, master, io, sig), ports as (port, None, None, io, None)."""
    nets = {}
    for instance in summary["instances"]:
        for term in instance["terms"]:
            if term["net"] is not None:
                nets.setdefault(term["net"], []).append(
                    (instance["name"], term["pin"], instance["master"], term["io"], term["sig"]))
    for port in summary["ports"]:
        if port["net"] is not None:
            nets.setdefault(port["net"], []).append((port["name"], None, None, port["io"], None))
    return nets


def drivers(terminals):
    found = []
    for name, pin, master, io, sig in terminals:
        if pin is None and io in ("INPUT", "INOUT"):
            found.append(name)
        elif pin is not None and sig not in SUPPLIES and io in DRIVING:
            found.append(f"{name}/{pin}")
    return found


def check_wordline_pairs(summary, netlist):
    """Each word-select pin straight on the driver the netlist gives it, a pair's two pins on the same
    px_wld_2."""
    problems = []
    generated = {}
    for instance in netlist:
        for pin, net in instance.pins:
            generated.setdefault(net, set()).add((instance.name, pin, instance.cell))
    routed = by_name(summary)
    nets = routed_nets(summary)
    terms = {(i["name"], t["pin"]): t["net"] for i in summary["instances"] for t in i["terms"]}

    pins = 0
    checked = {}
    for instance in netlist:
        pair = WORDLINE_PINS.get(instance.cell)
        if not pair:
            continue
        if instance.name not in routed:
            problems.append(f"{instance.name} is not in the block")
            continue
        want = WORDLINE_DRIVER if instance.cell in PAIRS else None
        sources = []
        for pin in pair:
            net = dict(instance.pins).get(pin)
            driver = [(name, p, cell) for name, p, cell in generated.get(net, ()) if is_output(cell, p)]
            if len(driver) != 1 or want not in (None, driver[0][2]):
                problems.append(f"the netlist gives {instance.name}/{pin} no single {want or 'driver'}")
                continue
            expected = f"{driver[0][0]}/{driver[0][1]}"
            pins += 1
            actual = terms.get((instance.name, pin))
            if actual is None:
                problems.append(f"{instance.name}/{pin} is unconnected")
                continue
            found = drivers(nets.get(actual, []))
            if found != [expected]:
                problems.append(f"{instance.name}/{pin} on net {actual} is driven by "
                                f"{', '.join(found) or 'nothing'}, not by {expected} alone")
                continue
            master = routed.get(driver[0][0], {}).get("master")
            if master != driver[0][2]:
                problems.append(f"{expected} drives {instance.name}/{pin} but is {master}, not {driver[0][2]}")
            sources.append(driver[0][0])
            checked[actual] = net
        if len(sources) == 2 and sources[0] != sources[1]:
            problems.append(f"{instance.name} takes {pair[0]} from {sources[0]} and {pair[1]} from {sources[1]}")

    # nothing else hangs on a wordline: no buffer input, no stray load
    for actual, net in sorted(checked.items()):
        want = {(name, pin) for name, pin, _ in generated[net]}
        have = {(name, pin) for name, pin, *_ in nets.get(actual, [])}
        for name, pin in sorted(have - want, key=str):
            problems.append(f"wordline net {actual} also joins {name}{'/' + pin if pin else ''}")
        for name, pin in sorted(want - have):
            problems.append(f"wordline net {actual} has lost {name}/{pin}")
    figures = f"{pins} wordline pins on {len(checked)} nets"
    return Result("wordline pairs", "D20", figures, problems, {"pins": pins, "nets": len(checked)})


def check_wordline_loads(summary):
    """Routed load (pins and wire) of every output of a word driver (px_wld_2, the word clock gate)
    within its max_capacitance."""
    problems = []
    expected = {(i["name"], t["pin"]) for i in summary["instances"] if i["master"] in WORD_DRIVERS
                for t in i["terms"] if t["io"] == "OUTPUT" and t["sig"] not in SUPPLIES}
    listed = {(load["instance"], load["pin"]) for load in summary["wordline_loads"]}
    for instance, pin in sorted(expected - listed):
        problems.append(f"{instance}/{pin} has no load in the summary")
    for instance, pin in sorted(listed - expected):
        problems.append(f"{instance}/{pin} is not an output of a word driver ({', '.join(WORD_DRIVERS)})")

    worst = None
    for load in summary["wordline_loads"]:
        where = f"{load['instance']}/{load['pin']}"
        missing = [key for key in ("net", "pin_cap", "wire_cap", "limit") if load[key] is None]
        if missing:
            problems.append(f"{where}: no {', '.join(missing)}")
            continue
        if load["limit"] <= 0:
            problems.append(f"{where}: max_capacitance {load['limit']} pF")
            continue
        total = load["pin_cap"] + load["wire_cap"]
        figure = {"pin": where, "net": load["net"], "load": total, "limit": load["limit"],
                  "margin": load["limit"] - total, "share": total / load["limit"]}
        if total > load["limit"]:
            problems.append(f"{where} drives {total:.5f} pF ({load['pin_cap']:.5f} pins, "
                            f"{load['wire_cap']:.5f} wire), over its max_capacitance {load['limit']:.5f} pF")
        if worst is None or figure["share"] > worst["share"]:
            worst = figure
    if worst is None:
        problems.append("no wordline load could be judged")
        figures = "no load"
    else:
        figures = (f"worst {worst['pin']} {worst['load']:.5f} of {worst['limit']:.5f} pF "
                   f"({100 * worst['share']:.0f} %), margin {worst['margin']:.5f} pF")
    return Result("wordline loads", "D19", figures, problems, {"worst": worst})


def check_liberty(summary, project_lib=PROJECT_LIB):
    """The project's Liberty in the flow's LIB_FILES, and read by every step that reads Liberty."""
    project_lib = Path(project_lib).resolve()
    problems = []
    if project_lib not in {Path(path).resolve() for path in summary["lib_files"]}:
        problems.append(f"LIB_FILES ({' '.join(summary['lib_files'])}) does not name {project_lib}")
    reading = {log: reads for log, reads in summary["liberty_logs"].items() if reads}
    if not reading:
        problems.append("no flow log shows a read_liberty")
    for log, reads in sorted(reading.items()):
        if project_lib not in {Path(path).resolve() for path in reads}:
            problems.append(f"flow step {log} reads {' '.join(reads)} but not {project_lib.name}")
    figures = f"LIB_FILES from make, and {len(reading)} flow step logs, name {project_lib.name}"
    return Result("liberty", "D22", figures, problems, {"logs": len(reading)})


def check_all(summary, netlist):
    return [check_instances(summary, netlist), check_supplies(summary), check_wordline_pairs(summary, netlist),
            check_wordline_loads(summary), check_liberty(summary)]


# table

def sta_short(summary):
    """Wordline outputs whose wire STA read from the SPEF falls short of the SPEF's own total."""
    return [load for load in summary["wordline_loads"]
            if load["wire_cap"] is not None and load["sta_wire_cap"] is not None
            and load["wire_cap"] - load["sta_wire_cap"] > STA_TOLERANCE * load["wire_cap"]]


def table(summary, results, block_dir):
    lines = [f"routed checks of {summary['block']} ({block_dir}), openroad and make {summary['seconds']:.1f} s",
             f"  {'check':<16}{'fault':<7}{'result':<8}figures"]
    for result in results:
        lines.append(f"  {result.name:<16}{result.fault:<7}{'pass' if result.passed else 'FAIL':<8}{result.figures}")

    added = next(r for r in results if r.name == "instances").details["added"]
    if added:
        lines.append("added by the flow:")
        for (kind, stem, master), names in sorted(added.items()):
            shown = ", ".join(sorted(names)) if kind == "other" else f"{stem}*"
            lines.append(f"  {len(names):>4} {kind:<12}{master:<16}{shown}")

    short = sta_short(summary)
    if short:
        lines.append(f"note: STA reads less wire than the SPEF holds on {len(short)} wordline nets "
                     f"({summary['sta_spef_warnings']} STA-1652 warnings), first {short[0]['net']}: "
                     f"{short[0]['sta_wire_cap']:.5f} of {short[0]['wire_cap']:.5f} pF; "
                     f"the loads above take the SPEF's")

    failed = [result for result in results if not result.passed]
    for result in failed:
        lines.append(f"{result.name}: {len(result.problems)} problem(s)")
        lines += [f"  {problem}" for problem in result.problems]
    lines.append(f"routed checks: {'FAIL' if failed else 'pass'}")
    return "\n".join(lines) + "\n"


def report(summary, block_dir):
    """Exit code and table of the checks of a collected summary."""
    netlist = read_netlist(Path(block_dir) / f"{summary['block']}.v")
    results = check_all(summary, netlist)
    return (0 if all(result.passed for result in results) else 1), table(summary, results, block_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plexbit.routed", description=__doc__.splitlines()[0])
    parser.add_argument("block", help="block folder, e.g. build/array/px_rf8x8")
    parser.add_argument("--flow-home", default=None, help="ORFS flow folder (default: $FLOW_HOME)")
    args = parser.parse_args(argv)
    try:
        summary = collect(args.block, args.flow_home)
        code, text = report(summary, args.block)
    except RoutedError as error:
        print(f"routed checks: FAIL, {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return code


if __name__ == "__main__":
    sys.exit(main())
