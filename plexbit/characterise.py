"""Characteriser: Liberty at tt and ss for the library's cells, from ngspice on the netlists that
`signoff extract` writes and on nothing else. Each cell describes its pins, functions and arcs in
its plan (LIBERTY), and the decks are made from that; doc/library.rst gives the definitions of
every figure. `python -m plexbit characterise CELL...` writes one Liberty file a corner.
"""

import concurrent.futures
import itertools
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from plexbit import cellspec, kit
from plexbit.log import MeasureError, read_log

SLEWS_NS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Time steps. A node of these cells holds a few fC, below ngspice's default charge tolerance of
# 10 fC, so by default the truncation error never limits the step and every step is the maximum:
# a 1 ps maximum gave 17,000 points on a 13 ns deck. With the charge tolerance at 1e-17 C and a
# tenth of the default truncation tolerance the steps shrink on edges and grow where nothing
# moves, and 20 ps at most kept the arc, enable and capacitance tables within 0.52 % of the
# 1 ps runs, but for one enable delay of half a picosecond.
TRAN_OPTIONS = ".options chgtol=1e-17 trtol=0.1"
TSTEP_PS = 10
TMAX_PS = 20
# The disable time is a ratio of two currents, which the truncation error does not follow, so
# those decks keep a fixed 1 ps step over a window that ends soon after the ramp.
DISABLE_STEP_PS = 1
DISABLE_AFTER_NS = 0.5
START_NS = 0.5
SETTLE_NS = 4.0
CAP_RAMP_NS = 0.1
LEAKAGE_NS = 50.0

# A disabled driver has let go when its current into Z, held at half the supply, has fallen to a
# hundredth of that of a twin left enabled. signoff does not simulate this arc, so the definition
# is ours, and like the kit's sg13g2_einvn_2 it does not depend on the load. RE and RE_B gate the
# output stack directly, so a tenth is already reached about when RE crosses half the supply, and
# before it at slow slews and at ss; a hundredth keeps the time positive at both corners.
DISABLE_LEFT = 0.01
# an enabled driver on half the supply passes tens of uA; one below this is not driving at all
DISABLE_ON_MIN_A = 1e-6

# latch constraints: 3 by 3 slews, 8 bisection steps in a window of offsets that grows with the
# ramps, so that the fast corners of the tables are found to a few ps
CONSTRAINT_SLEWS_NS = (0.0186, 0.3294, 1.263)
BISECTION_STEPS = 8
OPEN_NS = 1.5
JUDGE_NS = 1.5


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 25, "plexbit_tt_1p20V_25C"),
    "ss": Corner("ss", "ss", 1.08, 125, "plexbit_ss_1p08V_125C"),
}


# ngspice

def spiceinit():
    """The kit's ngspice set-up, with one thread a run and its run statistics printed."""
    text = kit.kit_file("libs.tech", "ngspice", ".spiceinit").read_text()
    return text + "\nset num_threads=1\noption acct\n"


def header(corner, netlist, title):
    models = kit.kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    return [f"* {title}", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}", f".include {Path(netlist).resolve()}", TRAN_OPTIONS]


def tran(end_ns, tmax_ps=TMAX_PS):
    return f".tran {min(TSTEP_PS, tmax_ps)}p {end_ns:.6g}n 0 {tmax_ps}p"


def run_ngspice(folder, deck):
    """The log of one batch run of deck in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=kit.KIT_NAME, SPICE_USERINIT_DIR=str(folder))
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=600)
    wall = time.monotonic() - start
    (folder / "run.log").write_text(run.stdout)
    if run.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder}: {run.stdout[-500:]}")
    (folder / "run.time").write_text(run_time(deck, run.stdout, wall))
    return run.stdout


def run_time(deck, log, wall):
    """One line of a run's cost: wall seconds, ngspice's analysis seconds, simulated ns and
    timepoints, for the characterisation benchmark."""
    analysis = re.search(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    points = re.search(r"(?m)^Transient timepoints = (\d+)", log)
    stops = [float(m[1]) for m in re.finditer(r"(?m)^\.?tran \S+ (\S+)n", deck)]
    return (f"wall_s={wall:.3f} analysis_s={analysis[1] if analysis else 'none'} "
            f"simulated_ns={sum(stops):.6g} timepoints={points[1] if points else 'none'}\n")


def cores():
    """The cores this process may run on."""
    return len(os.sched_getaffinity(0))


def run_all(jobs, workers=None):
    """{key: log} of (key, folder, deck) jobs, one worker a core."""
    workers = workers or cores()
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(run_ngspice, folder, deck) for key, folder, deck in jobs}
        return {key: future.result() for key, future in futures.items()}


# sources

def ramp_ns(slew_ns):
    """Full time of a straight ramp whose 20 to 80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def pulse_source(name, node, rising_first, start_ns, full_ns, high_ns):
    """A straight edge at start_ns and the opposite one high_ns later, in terms of vdd."""
    first, second = ("0", "{vdd}") if rising_first else ("{vdd}", "0")
    t1, t2 = start_ns + full_ns, start_ns + high_ns
    return (f"{name} {node} 0 pwl(0 {first} {start_ns:.6g}n {first} {t1:.6g}n {second} "
            f"{t2:.6g}n {second} {t2 + full_ns:.6g}n {first})")


def level(value):
    return "{vdd}" if value else "0"


def instance(spec, netlist, name, nodes, supply):
    """The cell's line in a deck, its ports in the order of the netlist simulated."""
    pins = []
    for port in netlist_ports(netlist, spec.name):
        pins.append({"VDD": supply, "VSS": "0"}.get(port) or nodes[port])
    return f"x{name} {' '.join(pins)} {spec.name}"


def netlist_ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MeasureError(f"no subcircuit {cell} in {netlist}")


# arcs

def arc_deck(spec, arc, corner, netlist, slew_ns):
    """One copy of the cell a load, the related pin ramped up and then down."""
    full = ramp_ns(slew_ns)
    high = full + SETTLE_NS
    lines = header(corner, netlist, f"{spec.name} {arc.related} to {arc.output}, slew {slew_ns} ns")
    for k in range(len(spec.loads_pf)):
        nodes = {pin: f"{pin.lower()}_{k}" for pin in spec.inputs + tuple(spec.outputs)}
        lines += switched_copy(spec, netlist, arc, k, nodes, True, full, high, arc.side)
    lines.append(tran(START_NS + 2 * high + 2 * full))
    lines += arc_measures(spec, arc, full, high)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def output_edges(arc):
    """The output's edge after the related pin's rise, then after its fall."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def arc_measures(spec, arc, full, high):
    lines = []
    rises = output_edges(arc)
    windows = ((START_NS - 0.1, START_NS + high - 0.1), (START_NS + high - 0.1, START_NS + 2 * high - 0.1))
    for k in range(len(spec.loads_pf)):
        inp, out = f"{arc.related.lower()}_{k}", f"{arc.output.lower()}_{k}"
        for edge, out_edge, (t0, t1) in zip(("rise", "fall"), rises, windows):
            lines.append(f".meas tran d_{out_edge}_{k} trig v({inp}) val={{vdd/2}} {edge}=1 "
                         f"targ v({out}) val={{vdd/2}} {out_edge}=1")
            low, high_level = f"{{{SLEW_LOW}*vdd}}", f"{{{SLEW_HIGH}*vdd}}"
            first, second = (low, high_level) if out_edge == "rise" else (high_level, low)
            lines.append(f".meas tran s_{out_edge}_{k} trig v({out}) val={first} {out_edge}=1 "
                         f"targ v({out}) val={second} {out_edge}=1")
            lines.append(f".meas tran q_{out_edge}_{k} integ i(vdd_{k}) from={t0:.6g}n to={t1:.6g}n")
        lines.append(f".meas tran i_still_{k} avg i(vdd_{k}) from=0.05n to={START_NS - 0.1:.6g}n")
    lines.append(".meas tran supply_v find v(vdd_0) at=0.1n")
    return lines


def arc_tables(spec, arc, corner, logs):
    """{(table, edge): 5 by 5 array} in ns and pJ from the logs of one arc, one log a slew."""
    if len(logs) != len(SLEWS_NS):
        raise MeasureError(f"{spec.name}: {len(logs)} logs for {len(SLEWS_NS)} slews")
    rises = output_edges(arc)
    tables = {(kind, edge): np.zeros((len(SLEWS_NS), len(spec.loads_pf)))
              for kind in ("delay", "slew", "energy") for edge in ("rise", "fall")}
    for i, (slew, text) in enumerate(zip(SLEWS_NS, logs)):
        names = ["supply_v"] + [f"{kind}_{edge}_{k}" for kind in ("d", "s", "q") for edge in rises
                                for k in range(len(spec.loads_pf))]
        names += [f"i_still_{k}" for k in range(len(spec.loads_pf))]
        values = read_log(text, names)
        vdd = values["supply_v"]
        if abs(vdd - corner.vdd) > 1e-6:
            raise MeasureError(f"{spec.name}: the log ran at {vdd} V, not {corner.vdd} V")
        high = ramp_ns(slew) + SETTLE_NS
        for k, load in enumerate(spec.loads_pf):
            for edge in rises:
                delay, slew_out = values[f"d_{edge}_{k}"], values[f"s_{edge}_{k}"]
                if delay <= 0 or slew_out <= 0:
                    raise MeasureError(f"{spec.name} {arc.related}-{arc.output} {edge} at slew {slew} "
                                       f"and load {load}: delay {delay}, slew {slew_out}")
                tables[("delay", edge)][i, k] = delay * 1e9
                tables[("slew", edge)][i, k] = slew_out * 1e9
                # charge from the supply over the edge's window, less leakage, and less the load's
                # charge where the output rises
                charge = -values[f"q_{edge}_{k}"] + values[f"i_still_{k}"] * high * 1e-9
                if edge == "rise":
                    charge -= load * 1e-12 * vdd
                tables[("energy", edge)][i, k] = charge * vdd * 1e12
            # one edge may give a little charge back to the supplies, a whole cycle may not
            if tables[("energy", "rise")][i, k] + tables[("energy", "fall")][i, k] <= 0:
                raise MeasureError(f"{spec.name} {arc.related}-{arc.output} at slew {slew} and load {load}: "
                                   f"a rise and a fall take no energy from the supplies")
    return tables


# three-state enable

def switched_copy(spec, netlist, arc, k, nodes, rising, full, high, side):
    """Copy k of the cell for an arc or enable: its supply, the related pin's edge and the
    opposite one high ns later with its complement's, the other inputs held at side, and its load
    (copy k takes load k, counted again from the first in the second half of a two-edge deck)."""
    loads = spec.loads_pf
    lines = [f"vdd_{k} vdd_{k} 0 {{vdd}}",
             pulse_source(f"vin_{k}", nodes[arc.related], rising, START_NS, full, high)]
    partner = spec.partners.get(arc.related)
    if partner:
        lines.append(pulse_source(f"vpartner_{k}", nodes[partner], not rising, START_NS, full, high))
    for pin, value in side:
        lines.append(f"vside_{pin.lower()}_{k} {nodes[pin]} 0 {level(value)}")
    lines.append(instance(spec, netlist, f"cell_{k}", nodes, f"vdd_{k}"))
    lines.append(f"cload_{k} {nodes[arc.output]} 0 {loads[k % len(loads)]}p")
    return lines


def enable_deck(spec, enable, corner, netlist, slew_ns):
    """Copies k for the output's rise and len(loads) + k for its fall, each load once; the output
    starts at the other rail, and the related pin rises once."""
    full = ramp_ns(slew_ns)
    loads = spec.loads_pf
    lines = header(corner, netlist, f"{spec.name} {enable.related} enabling {enable.output}, slew {slew_ns} ns")
    ics = []
    for k in range(2 * len(loads)):
        edge = "rise" if k < len(loads) else "fall"
        nodes = {pin: f"{pin.lower()}_{k}" for pin in spec.inputs + tuple(spec.outputs)}
        lines += switched_copy(spec, netlist, enable, k, nodes, True, full, 4 * SETTLE_NS, getattr(enable, edge))
        if enable.node:
            # a stored 1 holds the inverting output low
            ics.append(f"v(xcell_{k}.{enable.node})={'{vdd}' if edge == 'rise' else '0'}")
        else:
            ics.append(f"v({nodes[enable.output]})={'0' if edge == 'rise' else '{vdd}'}")
    lines.append(".ic " + " ".join(ics))
    lines.append(tran(START_NS + full + 2 * SETTLE_NS))
    low, high_level = f"{{{SLEW_LOW}*vdd}}", f"{{{SLEW_HIGH}*vdd}}"
    for k in range(2 * len(loads)):
        edge = "rise" if k < len(loads) else "fall"
        inp, out = f"{enable.related.lower()}_{k}", f"{enable.output.lower()}_{k}"
        first, second = (low, high_level) if edge == "rise" else (high_level, low)
        lines.append(f".meas tran d_{k} trig v({inp}) val={{vdd/2}} rise=1 targ v({out}) val={{vdd/2}} {edge}=1")
        lines.append(f".meas tran s_{k} trig v({out}) val={first} {edge}=1 targ v({out}) val={second} {edge}=1")
    lines.append(".meas tran supply_v find v(vdd_0) at=0.1n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def disable_deck(spec, enable, corner, netlist, slew_ns):
    """Copy 0 driving the output low (cell_rise) and copy 1 driving it high (cell_fall), the
    output held at half the supply by an ideal source, each beside a twin that stays enabled; the
    related pin falls once, and ratio_k is copy k's output current over its twin's."""
    full = ramp_ns(slew_ns)
    partner = spec.partners.get(enable.related)
    lines = header(corner, netlist, f"{spec.name} {enable.related} disabling {enable.output}, slew {slew_ns} ns")
    for k, edge in enumerate(("rise", "fall")):
        lines.append(f"vdd_{k} vdd_{k} 0 {{vdd}}")
        for name, switched in ((f"{k}", True), (f"on_{k}", False)):
            nodes = {pin: f"{pin.lower()}_{name}" for pin in spec.inputs + tuple(spec.outputs)}
            if switched:
                lines.append(pulse_source(f"vin_{name}", nodes[enable.related], False, START_NS, full, 4 * SETTLE_NS))
            else:
                lines.append(f"vin_{name} {nodes[enable.related]} 0 {{vdd}}")
            if partner and switched:
                lines.append(pulse_source(f"vpartner_{name}", nodes[partner], True, START_NS, full, 4 * SETTLE_NS))
            elif partner:
                lines.append(f"vpartner_{name} {nodes[partner]} 0 0")
            # the output was driven low for cell_rise, so its data inputs are those of the fall
            for pin, value in enable.fall if edge == "rise" else enable.rise:
                lines.append(f"vside_{pin.lower()}_{name} {nodes[pin]} 0 {level(value)}")
            lines.append(instance(spec, netlist, f"cell_{name}", nodes, f"vdd_{k}"))
            lines.append(f"vz_{name} {nodes[enable.output]} 0 {{vdd/2}}")
        lines.append(f"bratio_{k} ratio_{k} 0 v=i(vz_{k})/i(vz_on_{k})")
    lines.append(tran(START_NS + full + DISABLE_AFTER_NS, DISABLE_STEP_PS))
    for k in range(2):
        lines.append(f".meas tran d_{k} trig v({enable.related.lower()}_{k}) val={{vdd/2}} fall=1 "
                     f"targ v(ratio_{k}) val={DISABLE_LEFT} fall=1")
        lines.append(f".meas tran i_on_{k} find i(vz_on_{k}) at={START_NS - 0.1:.6g}n")
        lines.append(f".meas tran r_before_{k} find v(ratio_{k}) at={START_NS - 0.1:.6g}n")
    lines.append(".meas tran supply_v find v(vdd_0) at=0.1n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def disable_tables(spec, enable, corner, logs):
    """Delay and slew tables of the disable decks, one log a slew. The driver's turn-off does not
    see the load, so each row holds one time, and the slew repeats it as the kit's tables do. The
    twin's current must come out of Z for the rise and into it for the fall, and both copies must
    agree before the edge."""
    if len(logs) != len(SLEWS_NS):
        raise MeasureError(f"{spec.name}: {len(logs)} logs for {len(SLEWS_NS)} slews")
    loads = spec.loads_pf
    tables = {(kind, edge): np.zeros((len(SLEWS_NS), len(loads)))
              for kind in ("delay", "slew") for edge in ("rise", "fall")}
    names = ["supply_v"] + [f"{kind}_{k}" for kind in ("d", "i_on", "r_before") for k in range(2)]
    for i, (slew, text) in enumerate(zip(SLEWS_NS, logs)):
        values = read_log(text, names)
        if abs(values["supply_v"] - corner.vdd) > 1e-6:
            raise MeasureError(f"{spec.name}: the log ran at {values['supply_v']} V, not {corner.vdd} V")
        for k, (edge, sign) in enumerate((("rise", -1), ("fall", 1))):
            where = f"{spec.name} disable {edge} at slew {slew}"
            current, before, delay = values[f"i_on_{k}"], values[f"r_before_{k}"], values[f"d_{k}"]
            # ngspice counts a source's current positive from its + node through it to its - node
            if sign * current < DISABLE_ON_MIN_A:
                raise MeasureError(f"{where}: the enabled driver passes {current:.4g} A into Z")
            if abs(before - 1) > 1e-3:
                raise MeasureError(f"{where}: the copy passes {before:.4g} of its twin's current before the edge")
            if delay <= 0:
                raise MeasureError(f"{where}: delay {delay}")
            tables[("delay", edge)][i, :] = delay * 1e9
            tables[("slew", edge)][i, :] = delay * 1e9
    return tables


def switched_tables(spec, corner, logs, what):
    """Delay and slew tables of an enable deck: copies k for the rise and len(loads) + k for the
    fall. On a slow edge a switched output may move a little before the related pin reaches half
    the supply (RE_B's fall turns the PMOS on early), but not before the edges start; a slew may
    not be zero or less."""
    if len(logs) != len(SLEWS_NS):
        raise MeasureError(f"{spec.name}: {len(logs)} logs for {len(SLEWS_NS)} slews")
    loads = spec.loads_pf
    tables = {(kind, edge): np.zeros((len(SLEWS_NS), len(loads)))
              for kind in ("delay", "slew") for edge in ("rise", "fall")}
    for i, text in enumerate(logs):
        values = read_log(text, ["supply_v"] + [f"{kind}_{k}" for kind in ("d", "s") for k in range(2 * len(loads))])
        if abs(values["supply_v"] - corner.vdd) > 1e-6:
            raise MeasureError(f"{spec.name}: the log ran at {values['supply_v']} V, not {corner.vdd} V")
        for k in range(2 * len(loads)):
            edge = "rise" if k < len(loads) else "fall"
            delay, slew_out = values[f"d_{k}"], values[f"s_{k}"]
            if slew_out <= 0 or delay <= -ramp_ns(SLEWS_NS[i]) / 2 * 1e-9:
                raise MeasureError(f"{spec.name} {what} {edge}: delay {delay}, slew {slew_out}")
            tables[("delay", edge)][i, k % len(loads)] = delay * 1e9
            tables[("slew", edge)][i, k % len(loads)] = slew_out * 1e9
    return tables


def enable_tables(spec, enable, corner, logs):
    return switched_tables(spec, corner, logs, "enable")


# latch constraints

@dataclass(frozen=True)
class Point:
    kind: str                   # setup, hold or width
    data: str                   # the data edge (setup, hold) or the value written (width)
    data_slew: int              # index into CONSTRAINT_SLEWS_NS (setup, hold)
    enable_slew: int
    load: int = -1              # index into the cell's loads on the output


def constraint_points():
    """Setup and pulse width with the output at its largest load, where a slow output lets the
    feedback write the old value back; hold at the smallest and the largest, since a fast output
    takes a late data edge more readily."""
    points = []
    for data in ("rise", "fall"):
        for i, j in itertools.product(range(len(CONSTRAINT_SLEWS_NS)), repeat=2):
            points.append(Point("setup", data, i, j))
            points += [Point("hold", data, i, j, 0), Point("hold", data, i, j, -1)]
    for data in ("rise", "fall"):
        for j in range(len(CONSTRAINT_SLEWS_NS)):
            points.append(Point("width", data, 0, j))
    return points


def point_stimulus(point, offset_ns):
    """(WL rise start, WL fall start, WL's full ramp, D's waveform points, the value that must be
    stored, WL's closing crossing) of one copy; offset_ns is the setup, hold or pulse width being
    tried, between half-supply crossings."""
    wl_full = ramp_ns(CONSTRAINT_SLEWS_NS[point.enable_slew])
    d_full = ramp_ns(CONSTRAINT_SLEWS_NS[point.data_slew])
    rise_start = START_NS
    if point.kind == "width":
        close = rise_start + wl_full / 2 + offset_ns
    else:
        close = rise_start + wl_full + OPEN_NS + wl_full / 2
    fall_start = close - wl_full / 2
    new = 1 if point.data == "rise" else 0
    if point.kind == "setup":
        change, stored = close - offset_ns, new
    elif point.kind == "hold":
        change, stored = close + offset_ns, 1 - new
    else:
        # the opposite value was stored before WL opens; D moves well before it
        change, stored = rise_start - 1.0, new
    old = 1 - new
    d = [(0.0, old), (change - d_full / 2, old), (change + d_full / 2, new)]
    return rise_start, fall_start, wl_full, d, stored, close


def enable_pulse(rise_start, fall_start, full):
    """(time in ns, share of the supply) points of the enable: straight edges of the given full
    time, whose half-supply crossings are fall_start - rise_start apart. A pulse shorter than its
    edges is the triangle where the two edges meet, short of the rail."""
    if fall_start >= rise_start + full:
        return [(0, 0), (rise_start, 0), (rise_start + full, 1), (fall_start, 1), (fall_start + full, 0)]
    half_width = (fall_start - rise_start) / 2
    peak = 0.5 + half_width / full
    top = rise_start + full / 2 + half_width
    return [(0, 0), (rise_start, 0), (top, peak), (2 * top - rise_start, 0)]


def pwl_values(points, vdd):
    """The values of a PWL source, time in s and level in V, from (ns, share of the supply)."""
    return " ".join(f"{max(t, 0) * 1e-9:.6g} {v * vdd:.6g}" for t, v in points)


def constraint_runs(spec, point, offset, vdd):
    """{source or load: value} of one point, and the time at which QB is judged."""
    rise_start, fall_start, wl_full, d, stored, close = point_stimulus(point, offset)
    wl = enable_pulse(rise_start, fall_start, wl_full)
    values = {"vwl": pwl_values(wl, vdd), "vwlb": pwl_values([(t, 1 - v) for t, v in wl], vdd),
              "vd": pwl_values(d, vdd), "cload": f"{spec.loads_pf[point.load]}p"}
    return values, close + wl_full / 2 + JUDGE_NS


def constraint_deck(spec, corner, netlist, points, offsets):
    """One copy of the cell, simulated once for each point at its offset in a control loop that
    alters its sources and load between runs, so that each run steps through only its own edges.
    The points of a width deck all write the same value, whose opposite is preset on the storage
    node."""
    latch = spec.latch
    kinds = {point.kind for point in points}
    stored = {point_stimulus(point, offset)[4] for point, offset in zip(points, offsets)}
    if "width" in kinds and (kinds != {"width"} or len(stored) != 1):
        raise MeasureError(f"{spec.name}: a width deck must hold only width points that write one value")
    lines = header(corner, netlist, f"{spec.name} constraints")
    nodes = {pin: pin.lower() for pin in spec.inputs + tuple(spec.outputs)}
    runs = [constraint_runs(spec, point, offset, corner.vdd) for point, offset in zip(points, offsets)]
    first = runs[0][0]
    lines += ["vdd vdd 0 {vdd}",
              f"vwl {nodes[latch['enable']]} 0 pwl({first['vwl']})",
              f"vwlb {nodes[spec.partners[latch['enable']]]} 0 pwl({first['vwlb']})",
              f"vd {nodes[latch['data']]} 0 pwl({first['vd']})",
              instance(spec, netlist, "cell", nodes, "vdd"),
              f"cload {nodes[latch['output']]} 0 {first['cload']}"]
    if "width" in kinds:
        lines.append(f".ic v(xcell.{latch['node']})={level(1 - stored.pop())}")
    output = nodes[latch["output"]]
    lines += [".control", f"save v({output}) v(vdd)"]
    for k, (values, judged) in enumerate(runs):
        if k:
            lines += [f"alter @{name}[pwl] = [ {value} ]" for name, value in values.items() if name != "cload"]
            lines.append(f"alter cload {values['cload']}")
        lines.append(tran(judged + 0.1).lstrip("."))
        lines.append(f"meas tran qb_{k} find v({output}) at={judged:.6g}n")
        if not k:
            lines.append("meas tran supply_v find v(vdd) at=0.1n")
        # each run is a plot of its own; drop it once measured
        lines.append("destroy all")
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stored_right(values, points, offsets, vdd):
    """Whether each copy holds the value it must, judged on QB within a tenth of the supply. A QB
    still between the rails when it is judged has not stored the value, so a bisection that lands
    on the latch's metastable edge counts that offset as failing."""
    verdicts = []
    for k, (point, offset) in enumerate(zip(points, offsets)):
        stored = point_stimulus(point, offset)[4]
        qb = values[f"qb_{k}"]
        want_low = stored == 1
        verdicts.append(bool(want_low and qb < 0.1 * vdd or not want_low and qb > 0.9 * vdd))
    return verdicts


class OutsideWindow(MeasureError):
    """The answer of a bisection lies outside its search window."""


def window_ns(point):
    """(low, high) offsets in ns between which a point's answer is searched."""
    wl_full = ramp_ns(CONSTRAINT_SLEWS_NS[point.enable_slew])
    d_full = ramp_ns(CONSTRAINT_SLEWS_NS[point.data_slew])
    if point.kind == "setup":
        return -0.2 - wl_full / 2, 0.4 + (d_full + wl_full) / 2
    if point.kind == "hold":
        return -0.4 - (d_full + wl_full) / 2, 0.2 + wl_full / 2
    return 0.0, 0.6 + wl_full


def bisect(judge, points, steps=BISECTION_STEPS, window=window_ns):
    """The least passing offset of each point by bisection in its window. judge(offsets) runs the
    decks and returns a pass for each point; a window whose upper end fails or whose lower end
    passes raises OutsideWindow naming the point, rather than returning a bound."""
    low = [window(p)[0] for p in points]
    high = [window(p)[1] for p in points]
    for point, passed, end in zip(points, judge(high), high):
        if not passed:
            raise OutsideWindow(f"{point}: fails at {end:.4g} ns, the top of its window")
    for point, passed, end in zip(points, judge(low), low):
        if passed:
            raise OutsideWindow(f"{point}: passes at {end:.4g} ns, the bottom of its window")
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for k, passed in enumerate(judge(middle)):
            if passed:
                high[k] = middle[k]
            else:
                low[k] = middle[k]
    return high


def constraints(latches, out, workers=None):
    """{(corner name, cell): {point: least passing offset in ns}} of every latch, given as
    (corner, spec, netlist) triples. Every latch and corner is bisected in the same rounds, so
    that the rounds do not add up as cells and corners are added."""
    latches = {(corner.name, spec.name): (corner, spec, netlist) for corner, spec, netlist in latches}
    entries = [(corner, cell, point) for corner, cell in latches for point in constraint_points()]
    calls = iter(itertools.count())

    def judge(offsets):
        step = next(calls)
        # one deck for each latch, corner, kind and data edge
        groups = {}
        for k, (corner_name, cell, point) in enumerate(entries):
            groups.setdefault((corner_name, cell, f"{point.kind}-{point.data}"), []).append(k)
        jobs = {}
        for key, chosen in groups.items():
            corner, spec, netlist = latches[key[:2]]
            deck = constraint_deck(spec, corner, netlist, [entries[k][2] for k in chosen], [offsets[k] for k in chosen])
            folder = Path(out) / key[0] / key[1] / "constraints" / f"step{step}" / key[2]
            jobs[key] = (chosen, folder, deck)
        logs = run_all([(key, folder, deck) for key, (_, folder, deck) in jobs.items()], workers)
        verdicts = [None] * len(entries)
        for key, (chosen, _, _) in jobs.items():
            values = read_log(logs[key], ["supply_v"] + [f"qb_{m}" for m in range(len(chosen))])
            points = [entries[k][2] for k in chosen]
            vdd = latches[key[:2]][0].vdd
            for k, verdict in zip(chosen, stored_right(values, points, [offsets[k] for k in chosen], vdd)):
                verdicts[k] = verdict
        return verdicts

    found = bisect(judge, entries, window=lambda entry: window_ns(entry[2]))
    results = {}
    for (corner, cell, point), offset in zip(entries, found):
        results.setdefault((corner, cell), {})[point] = offset
    return results


# pin capacitance and leakage

def capacitance_deck(spec, corner, netlist, pin, side):
    """The pin on an ideal ramp up and down with the other inputs at side; C is charge over swing."""
    lines = header(corner, netlist, f"{spec.name} capacitance of {pin}")
    nodes = {p: p.lower() for p in spec.inputs + tuple(spec.outputs)}
    lines.append("vdd vdd 0 {vdd}")
    lines.append(pulse_source("vin", nodes[pin], True, START_NS, CAP_RAMP_NS, SETTLE_NS))
    partner = spec.partners.get(pin)
    if partner:
        lines.append(pulse_source("vpartner", nodes[partner], False, START_NS, CAP_RAMP_NS, SETTLE_NS))
    for other, value in side:
        lines.append(f"vside_{other.lower()} {nodes[other]} 0 {level(value)}")
    lines.append(instance(spec, netlist, "cell", nodes, "vdd"))
    lines.append(tran(START_NS + 2 * SETTLE_NS + CAP_RAMP_NS))
    half = SETTLE_NS / 2
    lines.append(f".meas tran q_rise integ i(vin) from={START_NS - 0.1:.6g}n to={START_NS + half:.6g}n")
    lines.append(f".meas tran q_fall integ i(vin) from={START_NS + SETTLE_NS - 0.1:.6g}n "
                 f"to={START_NS + SETTLE_NS + half:.6g}n")
    lines.append(".meas tran supply_v find v(vdd) at=0.1n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def capacitance_sides(spec, pin):
    """Every legal state of the other inputs, in which the pin (and its complement) is ramped."""
    others = [p for p in spec.inputs if p not in (pin, spec.partners.get(pin))]
    sides = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if all(side[p] != side[q] for p, q in spec.partners.items() if p in side and q in side):
            sides.append(tuple(side.items()))
    return sides


def pin_capacitance(figures):
    """The (rise, fall) of the state in which the pin takes the most charge."""
    if not figures:
        raise MeasureError("no capacitance was measured")
    return max(figures, key=sum)


def capacitance_pf(text, vdd):
    """(rise, fall) charge over swing in pF."""
    values = read_log(text, ["q_rise", "q_fall", "supply_v"])
    if abs(values["supply_v"] - vdd) > 1e-6:
        raise MeasureError(f"the capacitance log ran at {values['supply_v']} V, not {vdd} V")
    rise, fall = -values["q_rise"] / vdd * 1e12, values["q_fall"] / vdd * 1e12
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"pin charge has the wrong sign: rise {rise} pF, fall {fall} pF")
    return rise, fall


def leakage_deck(spec, corner, netlist):
    """One copy of the cell for each legal input state, held still; the power of each supply."""
    lines = header(corner, netlist, f"{spec.name} leakage")
    ics = []
    for k, state in enumerate(spec.leakage_states()):
        nodes = {p: f"{p.lower()}_{k}" for p in spec.inputs + tuple(spec.outputs)}
        lines.append(f"vdd_{k} vdd_{k} 0 {{vdd}}")
        for pin in spec.inputs:
            lines.append(f"vlevel_{pin.lower()}_{k} {nodes[pin]} 0 {level(state[pin])}")
        lines.append(instance(spec, netlist, f"cell_{k}", nodes, f"vdd_{k}"))
        if spec.latch:
            ics.append(f"v(xcell_{k}.{spec.latch['node']})={level(1 - state[spec.latch['output']])}")
    if ics:
        lines.append(".ic " + " ".join(ics))
    lines.append(f".tran 1n {LEAKAGE_NS:g}n")
    for k, state in enumerate(spec.leakage_states()):
        lines.append(f".meas tran i_{k} avg i(vdd_{k}) from={LEAKAGE_NS / 2:g}n to={LEAKAGE_NS:g}n")
        # the inputs' sources feed the cell too, and count as its leakage
        for pin in spec.inputs:
            lines.append(f".meas tran i_{pin.lower()}_{k} avg i(vlevel_{pin.lower()}_{k}) "
                         f"from={LEAKAGE_NS / 2:g}n to={LEAKAGE_NS:g}n")
    lines.append(".meas tran supply_v find v(vdd_0) at=1n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leakage_pw(spec, text, vdd):
    """[(state, pW)] of the cell's leakage in each legal state."""
    states = spec.leakage_states()
    names = ["supply_v"] + [f"i_{k}" for k in range(len(states))]
    names += [f"i_{pin.lower()}_{k}" for k in range(len(states)) for pin in spec.inputs]
    values = read_log(text, names)
    if abs(values["supply_v"] - vdd) > 1e-6:
        raise MeasureError(f"{spec.name}: the leakage log ran at {values['supply_v']} V, not {vdd} V")
    found = []
    for k, state in enumerate(states):
        power = -values[f"i_{k}"] * vdd
        power -= sum(values[f"i_{pin.lower()}_{k}"] * vdd * state[pin] for pin in spec.inputs)
        if power <= 0:
            raise MeasureError(f"{spec.name} in state {state} draws {power:.4g} W from its supplies")
        found.append((state, power * 1e12))
    return found


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


# the run

def jobs_of(spec, corner, netlist, folder):
    jobs = []
    for arc in spec.arcs:
        for i, slew in enumerate(SLEWS_NS):
            key = ("arc", arc, i)
            jobs.append((key, folder / f"{arc.related}-{arc.output}" / f"slew{i}",
                         arc_deck(spec, arc, corner, netlist, slew)))
    for enable in spec.enables:
        for i, slew in enumerate(SLEWS_NS):
            jobs.append((("enable", enable, i), folder / f"{enable.related}-{enable.output}-enable" / f"slew{i}",
                         enable_deck(spec, enable, corner, netlist, slew)))
            if enable.timing_type == "three_state_enable":
                jobs.append((("disable", enable, i), folder / f"{enable.related}-{enable.output}-disable" / f"slew{i}",
                             disable_deck(spec, enable, corner, netlist, slew)))
    for pin in spec.inputs:
        for n, side in enumerate(capacitance_sides(spec, pin)):
            jobs.append((("cap", pin, n), folder / f"cap-{pin}-{n}", capacitance_deck(spec, corner, netlist, pin, side)))
    for pin, side in spec.off.items():
        jobs.append((("cap", pin, 0), folder / f"cap-{pin}", capacitance_deck(spec, corner, netlist, pin, side)))
    jobs.append((("leakage",), folder / "leakage", leakage_deck(spec, corner, netlist)))
    return jobs


def characterise(specs, corners, netlists, out, workers=None):
    """{corner name: {cell: figures}} for every cell and corner."""
    jobs = []
    for corner in corners:
        for spec in specs:
            folder = Path(out) / corner.name / spec.name
            for key, job_folder, deck in jobs_of(spec, corner, netlists[spec.name], folder):
                jobs.append(((corner.name, spec.name) + key, job_folder, deck))
    logs = run_all(jobs, workers)
    results = {}
    for corner in corners:
        for spec in specs:
            def log(*key):
                return logs[(corner.name, spec.name) + key]
            cell = {"arcs": {}, "enables": {}, "disables": {}, "capacitance": {}, "leakage": None}
            for arc in spec.arcs:
                cell["arcs"][arc] = arc_tables(spec, arc, corner, [log("arc", arc, i) for i in range(len(SLEWS_NS))])
            for enable in spec.enables:
                cell["enables"][enable] = enable_tables(spec, enable, corner,
                                                        [log("enable", enable, i) for i in range(len(SLEWS_NS))])
                if enable.timing_type == "three_state_enable":
                    cell["disables"][enable] = disable_tables(spec, enable, corner,
                                                              [log("disable", enable, i) for i in range(len(SLEWS_NS))])
            for pin in spec.inputs:
                # the state in which the pin takes the most charge
                figures = [capacitance_pf(log("cap", pin, n), corner.vdd)
                           for n in range(len(capacitance_sides(spec, pin)))]
                cell["capacitance"][pin] = pin_capacitance(figures)
            for pin in spec.off:
                cell["capacitance"][pin] = capacitance_pf(log("cap", pin, 0), corner.vdd)
            cell["leakage"] = leakage_pw(spec, log("leakage"), corner.vdd)
            results.setdefault(corner.name, {})[spec.name] = cell
    latches = [(corner, spec, netlists[spec.name]) for corner in corners for spec in specs if spec.latch]
    if latches:
        for (corner, cell), found in constraints(latches, out, workers).items():
            results[corner][cell]["constraints"] = found
    return results


# Liberty

def attribute(name, value):
    return Attribute(name, EscapedString(value) if isinstance(value, str) and not value.isidentifier()
                     else value)


def table(kind, template, values, index_2=None):
    group = Group(kind, [template], [], [])
    group.set_array("index_1", np.array(SLEWS_NS))
    if index_2 is not None:
        group.set_array("index_2", np.array(index_2))
    group.set_array("values", np.atleast_2d(values))
    return group


def library_group(corner, specs, results):
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("capacitive_load_unit", [1, "pf"]),
        attribute("current_unit", "1uA"),
        attribute("leakage_power_unit", "1pW"),
        attribute("pulling_resistance_unit", "1kohm"),
        attribute("time_unit", "1ns"),
        attribute("voltage_unit", "1V"),
        Attribute("input_threshold_pct_fall", 50), Attribute("input_threshold_pct_rise", 50),
        Attribute("output_threshold_pct_fall", 50), Attribute("output_threshold_pct_rise", 50),
        Attribute("slew_derate_from_library", 1),
        Attribute("slew_lower_threshold_pct_fall", round(SLEW_LOW * 100)),
        Attribute("slew_lower_threshold_pct_rise", round(SLEW_LOW * 100)),
        Attribute("slew_upper_threshold_pct_fall", round(SLEW_HIGH * 100)),
        Attribute("slew_upper_threshold_pct_rise", round(SLEW_HIGH * 100)),
        Attribute("nom_process", 1), Attribute("nom_temperature", corner.temp),
        Attribute("nom_voltage", corner.vdd),
        Attribute("default_operating_conditions", corner.library),
    ]
    groups = [Group("operating_conditions", [corner.library],
                    [Attribute("process", 1), Attribute("temperature", corner.temp),
                     Attribute("voltage", corner.vdd)], [])]
    for spec in specs:
        delay = Group("lu_table_template", [f"delay_{spec.name}"],
                      [Attribute("variable_1", "input_net_transition"),
                       Attribute("variable_2", "total_output_net_capacitance")], [])
        delay.set_array("index_1", np.array(SLEWS_NS))
        delay.set_array("index_2", np.array(spec.loads_pf))
        power = Group("power_lut_template", [f"energy_{spec.name}"],
                      [Attribute("variable_1", "input_transition_time"),
                       Attribute("variable_2", "total_output_net_capacitance")], [])
        power.set_array("index_1", np.array(SLEWS_NS))
        power.set_array("index_2", np.array(spec.loads_pf))
        groups += [delay, power]
        if spec.latch:
            constraint = Group("lu_table_template", [f"constraint_{spec.name}"],
                               [Attribute("variable_1", "constrained_pin_transition"),
                                Attribute("variable_2", "related_pin_transition")], [])
            constraint.set_array("index_1", np.array(CONSTRAINT_SLEWS_NS))
            constraint.set_array("index_2", np.array(CONSTRAINT_SLEWS_NS))
            width = Group("lu_table_template", [f"width_{spec.name}"],
                          [Attribute("variable_1", "constrained_pin_transition")], [])
            width.set_array("index_1", np.array(CONSTRAINT_SLEWS_NS))
            groups += [constraint, width]
    for spec in specs:
        groups.append(cell_group(spec, results[spec.name]))
    return Group("library", [corner.library], attributes, groups)


def cell_group(spec, found):
    area = cell_area(spec.name)
    leakage = found["leakage"]
    attributes = [Attribute("area", round(area, 4)),
                  Attribute("cell_leakage_power", round(sum(p for _, p in leakage) / len(leakage), 4))]
    groups = [Group("pg_pin", ["VDD"], [Attribute("voltage_name", "VDD"), Attribute("pg_type", "primary_power")], []),
              Group("pg_pin", ["VSS"], [Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")], [])]
    for state, power in leakage:
        groups.append(Group("leakage_power", [], [Attribute("value", round(power, 4)),
                                                  attribute("when", when(state))], []))
    if spec.latch:
        groups.append(Group("latch", ["IQ", "IQN"], [attribute("enable", spec.latch["enable"]),
                                                     attribute("data_in", spec.latch["data"])], []))
    for pin in spec.inputs:
        rise, fall = found["capacitance"][pin]
        pin_attributes = [Attribute("direction", "input"),
                          Attribute("capacitance", round((rise + fall) / 2, 6)),
                          Attribute("rise_capacitance", round(rise, 6)),
                          Attribute("fall_capacitance", round(fall, 6))]
        pin_groups = []
        if spec.latch and pin == spec.latch["enable"]:
            pin_attributes.insert(0, Attribute("clock", "true"))
            pin_groups.append(width_group(spec, found["constraints"]))
        if spec.latch and pin == spec.latch["data"]:
            pin_groups += constraint_groups(spec, found["constraints"])
        groups.append(Group("pin", [pin], pin_attributes, pin_groups))
    energy_done = set()
    for pin, function in spec.outputs.items():
        timing, power = [], []
        for arc in spec.arcs:
            if arc.output != pin:
                continue
            tables = found["arcs"][arc]
            group = Group("timing", [], [attribute("related_pin", arc.related),
                                         Attribute("timing_sense", arc.sense),
                                         Attribute("timing_type", "combinational")], [])
            for kind, edge, name in (("delay", "rise", "cell_rise"), ("slew", "rise", "rise_transition"),
                                     ("delay", "fall", "cell_fall"), ("slew", "fall", "fall_transition")):
                group.groups.append(table(name, f"delay_{spec.name}", tables[(kind, edge)], spec.loads_pf))
            timing.append(group)
            # one edge of the related pin switches every output, so its energy goes on the first
            if arc.related not in energy_done:
                energy_done.add(arc.related)
                group = Group("internal_power", [], [attribute("related_pin", arc.related)], [])
                for edge in ("rise", "fall"):
                    group.groups.append(table(f"{edge}_power", f"energy_{spec.name}",
                                              tables[("energy", edge)], spec.loads_pf))
                power.append(group)
        for enable in spec.enables:
            if enable.output != pin:
                continue
            tables = found["enables"][enable]
            group = Group("timing", [], [attribute("related_pin", enable.related),
                                         Attribute("timing_sense", enable.sense),
                                         Attribute("timing_type", enable.timing_type)], [])
            for kind, edge, name in (("delay", "rise", "cell_rise"), ("slew", "rise", "rise_transition"),
                                     ("delay", "fall", "cell_fall"), ("slew", "fall", "fall_transition")):
                group.groups.append(table(name, f"delay_{spec.name}", tables[(kind, edge)], spec.loads_pf))
            timing.append(group)
            if enable.timing_type != "three_state_enable":
                continue
            opposite = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[enable.sense]
            group = Group("timing", [], [attribute("related_pin", enable.related),
                                         Attribute("timing_sense", opposite),
                                         Attribute("timing_type", "three_state_disable")], [])
            tables = found["disables"][enable]
            for kind, edge, name in (("delay", "rise", "cell_rise"), ("slew", "rise", "rise_transition"),
                                     ("delay", "fall", "cell_fall"), ("slew", "fall", "fall_transition")):
                group.groups.append(table(name, f"delay_{spec.name}", tables[(kind, edge)], spec.loads_pf))
            timing.append(group)
        pin_attributes = [Attribute("direction", "output"), attribute("function", function),
                          Attribute("max_capacitance", spec.loads_pf[-1])]
        if pin in spec.three_state:
            rise, fall = found["capacitance"][pin]
            pin_attributes += [attribute("three_state", spec.three_state[pin]),
                               Attribute("capacitance", round((rise + fall) / 2, 6)),
                               Attribute("rise_capacitance", round(rise, 6)),
                               Attribute("fall_capacitance", round(fall, 6))]
        groups.append(Group("pin", [pin], pin_attributes, timing + power))
    return Group("cell", [spec.name], attributes, groups)


def constraint_table(kind, template, values):
    group = Group(kind, [template], [], [])
    group.set_array("index_1", np.array(CONSTRAINT_SLEWS_NS))
    if np.ndim(values) == 2:
        group.set_array("index_2", np.array(CONSTRAINT_SLEWS_NS))
    group.set_array("values", np.atleast_2d(values))
    return group


def constraint_groups(spec, found):
    """setup_falling and hold_falling of the data pin against the enable's close."""
    groups = []
    n = len(CONSTRAINT_SLEWS_NS)
    for kind in ("setup", "hold"):
        group = Group("timing", [], [attribute("related_pin", spec.latch["enable"]),
                                     Attribute("timing_type", f"{kind}_falling")], [])
        for data in ("rise", "fall"):
            values = np.full((n, n), -math.inf)
            for point, offset in found.items():
                if point.kind == kind and point.data == data:
                    # the worse of the loads
                    values[point.data_slew, point.enable_slew] = max(values[point.data_slew, point.enable_slew],
                                                                     offset)
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{spec.name}: the {kind} table of D {data} has an entry with no point")
            group.groups.append(constraint_table(f"{data}_constraint", f"constraint_{spec.name}", values))
        groups.append(group)
    return groups


def width_group(spec, found):
    """The least high pulse of the enable that writes either value."""
    widths = np.zeros(len(CONSTRAINT_SLEWS_NS))
    for point, offset in found.items():
        if point.kind == "width":
            widths[point.enable_slew] = max(widths[point.enable_slew], offset)
    group = Group("timing", [], [attribute("related_pin", spec.latch["enable"]),
                                 Attribute("timing_type", "min_pulse_width")], [])
    group.groups.append(constraint_table("rise_constraint", f"width_{spec.name}", widths))
    return group


def cell_area(cell):
    """Outline area in um² from the committed LEF."""
    for line in Path(f"lef/{cell}.lef").read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            return float(words[1]) * float(words[3])
    raise MeasureError(f"lef/{cell}.lef has no SIZE")


def write_libraries(results, specs, out_dir="lib"):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    # every text first, so that a failure leaves no file half renewed
    texts = {}
    for name, cells in results.items():
        corner = CORNERS[name]
        texts[out_dir / f"{corner.library}.lib"] = str(library_group(corner, specs, cells))
    for path, text in texts.items():
        path.write_text(f"/* generated by python -m plexbit characterise from the extracted netlists; "
                        f"do not edit */\n{text}\n")
    return list(texts)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="plexbit characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", default="cells", help="folder of the plans")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--out", default="lib")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        specs = [cellspec.load(name, args.cells_dir) for name in args.cells]
    except cellspec.SpecError as error:
        raise SystemExit(f"characterise: {error}")
    netlists = {spec.name: Path(args.netlists) / f"{spec.name}.spice" for spec in specs}
    for path in netlists.values():
        if not path.is_file():
            raise SystemExit(f"characterise: {path} does not exist; run signoff extract first")
    try:
        results = characterise(specs, [CORNERS[c] for c in args.corners], netlists, args.runs, args.workers)
        paths = write_libraries(results, specs, args.out)
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0
