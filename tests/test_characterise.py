"""The characteriser's figures against a hand count and a second simulation, and its code on made-up logs."""

import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kitdeck import run_kit_deck
from plexbit import cellspec, characterise
from plexbit.cellspec import CellSpec
from plexbit.characterise import CORNERS, SLEWS_NS, ramp_ns
from plexbit.log import MeasureError, read_log

REPO = Path(__file__).resolve().parent.parent
EXTRACTED = REPO / "build" / "extracted"
TT = CORNERS["tt"]
WLD, RDRV, BIT = (cellspec.load(name, REPO / "cells") for name in ("px_wld_2", "px_rdrv_1", "px_bit_1"))

# The kit's PSP model parameters for sg13_lv_nmos and sg13_lv_pmos: library SG13G2_dev, PSP
# 103.6, model parameters, section "Low Voltage (lv) MOS Transistors", at tt and pre_layout=0 as
# the extracted netlists set it. Per model: oxide thickness toxo, channel shortening per side lap,
# and overlap length lov, in m.
EPSILON_0 = 8.8541878128e-12
EPSROXO = 3.9
OXIDE = {
    "sg13_lv_nmos": (2.2404e-9, 2.9423e-8, 2.9423e-8 - 9e-9),
    "sg13_lv_pmos": (1.9704e-9, 2.5254e-8, 2.5254e-8 - 8.85e-9),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: make builds it, or signoff extract signoff/plexbit.toml {cell}"
    return path


def spice_number(word):
    if word[-1].lower() in SCALE:
        return float(word[:-1]) * SCALE[word[-1].lower()]
    return float(word)


def job(spec, key, folder):
    """The characteriser's own deck for one of its jobs."""
    for found, _, deck in characterise.jobs_of(spec, TT, netlist(spec.name), folder):
        if found == key:
            return deck
    raise AssertionError(f"{spec.name} has no job {key}")


# pin capacitance by hand

def hand_count_ff(path, pin, swings):
    """(floor, ceiling) in fF of the charge over swing of pin in the extracted netlist at path.
    Each gate on pin counts its overlap strips, W·lov at the oxide capacitance, and the ceiling
    adds its channel, W·(L - 2·lap), as if it held the full oxide capacitance over the whole
    swing; every wire capacitor on pin counts too. swings gives each other node's charge in
    supply swings: 1 for a rail, 2 for a node that moves against pin, 0 for one that moves with
    it."""
    overlap = channel = wires = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and words[2] == pin:
            drain, source, model = words[1], words[3], words[5]
            sizes = dict(word.split("=", 1) for word in words[6:])
            assert sizes.get("pre_layout") == "0", line
            width = spice_number(sizes["w"]) * spice_number(sizes.get("m", "1"))
            length = spice_number(sizes["l"])
            toxo, lap, lov = OXIDE[model]
            cox = EPSILON_0 * EPSROXO / toxo
            overlap += cox * width * lov * (swings[drain] + swings[source])
            channel += cox * width * (length - 2 * lap)
        elif words[0][0] in "Cc" and pin in words[1:3]:
            other = words[2] if words[1] == pin else words[1]
            wires += spice_number(words[3]) * swings[other]
    floor = (overlap + wires) * 1e15
    return floor, floor + channel * 1e15


def test_pin_capacitance_against_a_hand_count(tmp_path, monkeypatch):
    # Charge over swing is not the small-signal oxide capacitance: each channel holds inversion
    # charge over only part of the swing, and the kit's post-layout model gives a channel less
    # charge than its oxide thickness does: in strong inversion an AC run of this pmos alone gives
    # about half of its W·L at the oxide capacitance. So the figure is bounded by the count without
    # channels below and with whole channels above, not held to a tolerance around either.
    monkeypatch.chdir(REPO)
    deck = job(WLD, ("cap", "A", 0), tmp_path)
    rise, fall = characterise.capacitance_pf(characterise.run_ngspice(tmp_path / "cap", deck), TT.vdd)
    swings = {"VDD": 1, "VSS": 1, "WL_B": 2, "nin": 2, "WL": 0}
    floor, ceiling = hand_count_ff(netlist("px_wld_2"), "A", swings)
    for figure in (rise * 1e3, fall * 1e3):
        assert floor < figure < ceiling, (floor, figure, ceiling)
        # the bounds are narrow enough to catch a figure off by a factor of 2 either way
        assert figure / 2 < floor and 2 * figure > ceiling, (floor, figure, ceiling)


def test_pin_capacitance_is_that_of_the_largest_legal_state(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    path = netlist("px_rdrv_1")
    figures = []
    for enabled in (0, 1):
        deck = characterise.capacitance_deck(RDRV, TT, path, "A", (("RE", enabled), ("RE_B", 1 - enabled)))
        text = characterise.run_ngspice(tmp_path / f"re{enabled}", deck)
        figures.append(characterise.capacitance_pf(text, TT.vdd))
    assert sum(figures[0]) != pytest.approx(sum(figures[1]), rel=0.05)
    assert len(characterise.capacitance_sides(RDRV, "A")) == 2
    for order in (figures, figures[::-1]):
        assert sum(characterise.pin_capacitance(order)) == max(sum(f) for f in figures)


# one delay through a kit buffer

BUFFER_CAPS_FF = (40, 60, 80, 100, 120)
BUFFER_RISE_NS, BUFFER_FALL_NS, BUFFER_END_NS = 0.5, 3.0, 6.0


def buffer_deck(load_pf):
    """px_wld_2 driven from sg13g2_buf_1, whose edge is slowed by one capacitor of each size on
    A, with WL_B loaded as in the characteriser's deck; A rises and then falls."""
    lines = ["vdd vdd 0 {vdd}",
             f"vsource s 0 pwl(0 0 {BUFFER_RISE_NS}n 0 {BUFFER_RISE_NS + 0.02}n {{vdd}} "
             f"{BUFFER_FALL_NS}n {{vdd}} {BUFFER_FALL_NS + 0.02}n 0)"]
    meas = []
    for k, cap in enumerate(BUFFER_CAPS_FF):
        lines += [f"xbuf_{k} a_{k} s vdd 0 sg13g2_buf_1", f"cslow_{k} a_{k} 0 {cap}f",
                  f"xcell_{k} a_{k} wl_{k} wl_b_{k} vdd 0 px_wld_2", f"cload_{k} wl_b_{k} 0 {load_pf}p"]
        for edge, out in (("rise", "fall"), ("fall", "rise")):
            first, second = ("0.2", "0.8") if edge == "rise" else ("0.8", "0.2")
            meas += [f".meas tran s_{edge}_{k} trig v(a_{k}) val={{{first}*vdd}} {edge}=1 "
                     f"targ v(a_{k}) val={{{second}*vdd}} {edge}=1",
                     f".meas tran d_{edge}_{k} trig v(a_{k}) val={{vdd/2}} {edge}=1 "
                     f"targ v(wl_b_{k}) val={{vdd/2}} {out}=1"]
    return "\n".join(lines + [f".tran 1p {BUFFER_END_NS}n"] + meas + [".end"]) + "\n"


def delay_at_slew(slews, delays, slew):
    """Delay at slew, straight between the two runs whose slews bracket it."""
    order = np.argsort(slews)
    slews, delays = np.asarray(slews)[order], np.asarray(delays)[order]
    assert slews[0] < slew < slews[-1], f"buffer slews {slews} ns do not bracket {slew} ns"
    return float(np.interp(slew, slews, delays))


def test_delay_against_a_kit_buffer(tmp_path, monkeypatch):
    # The table holds A to WL_B for a straight ramp; here A comes from sg13g2_buf_1, whose edge
    # has the same 20 to 80 % time but not the same shape, and carries the cell's own kickback,
    # which the ideal source hides. At this slew the edge sits on about 80 fF, thirteen times the
    # cell's input, and the runs agree within 0.5 %. The 5 % bound leaves room for that and still
    # catches a ramp mistaken for a 10 to 90 % one, which moves this delay by 13 %.
    monkeypatch.chdir(REPO)
    arc = next(arc for arc in WLD.arcs if arc.output == "WL_B")
    i, k = 2, 2
    slew, load = SLEWS_NS[i], WLD.loads_pf[k]
    text = characterise.run_ngspice(tmp_path / "ramp", job(WLD, ("arc", arc, i), tmp_path))
    monkeypatch.setattr(characterise, "SLEWS_NS", (slew,))
    tables = characterise.arc_tables(WLD, arc, TT, [text])

    cells = netlist("px_wld_2").read_text()
    log = run_kit_deck(tmp_path / "buffer", "px_wld_2 from sg13g2_buf_1", cells, buffer_deck(load), TT.vdd)
    names = [f"{kind}_{edge}_{m}" for kind in "sd" for edge in ("rise", "fall") for m in range(len(BUFFER_CAPS_FF))]
    values = read_log(log, names)
    for edge, out in (("rise", "fall"), ("fall", "rise")):
        slews = [values[f"s_{edge}_{m}"] * 1e9 for m in range(len(BUFFER_CAPS_FF))]
        delays = [values[f"d_{edge}_{m}"] * 1e9 for m in range(len(BUFFER_CAPS_FF))]
        buffered = delay_at_slew(slews, delays, slew)
        assert tables[("delay", out)][0, k] == pytest.approx(buffered, rel=0.05), edge


# disable time

def ideal_driver(path, floor=0.0):
    """A stand-in px_rdrv_1 of two current sources into Z. The pull-down passes 130 uA times A and
    RE, the pull-up 110 uA times !A and the cube of !RE_B, each level over the supply; the
    pull-down never falls below floor of its enabled current."""
    path.write_text(
        ".subckt px_rdrv_1 A RE RE_B Z VDD VSS\n"
        f"bdown Z VSS i=130u*v(A,VSS)/v(VDD,VSS)*({floor}+(1-{floor})*v(RE,VSS)/v(VDD,VSS))\n"
        "bup VDD Z i=110u*(1-v(A,VSS)/v(VDD,VSS))*(1-v(RE_B,VSS)/v(VDD,VSS))*(1-v(RE_B,VSS)/v(VDD,VSS))"
        "*(1-v(RE_B,VSS)/v(VDD,VSS))\n"
        ".ends px_rdrv_1\n")
    return path


def test_disable_time_of_an_ideal_driver(tmp_path, monkeypatch):
    # RE falls from the rail over the full ramp T and crosses half the supply at T/2. The pull-down
    # is left with a hundredth when RE is at a hundredth of the supply, at (0.5 - 0.01)·T after
    # that crossing, and the pull-up when !RE_B is at the cube root of a hundredth, at
    # (0.5 - 0.2154)·T. The two differ by 1.7 times, so a swapped edge shows, as does a factor of 2.
    monkeypatch.chdir(REPO)
    path = ideal_driver(tmp_path / "px_rdrv_1.spice")
    logs = [characterise.run_ngspice(tmp_path / f"slew{i}", characterise.disable_deck(RDRV, ENABLE, TT, path, slew))
            for i, slew in enumerate(SLEWS_NS)]
    tables = characterise.disable_tables(RDRV, ENABLE, TT, logs)
    left = characterise.DISABLE_LEFT
    assert left == 0.01
    for i, slew in enumerate(SLEWS_NS):
        full = ramp_ns(slew)
        rise, fall = (0.5 - left) * full, (0.5 - left ** (1 / 3)) * full
        for kind in ("delay", "slew"):
            assert tables[(kind, "rise")][i] == pytest.approx([rise] * len(RDRV.loads_pf), rel=0.01, abs=2e-4), slew
            assert tables[(kind, "fall")][i] == pytest.approx([fall] * len(RDRV.loads_pf), rel=0.01, abs=2e-4), slew


def test_disable_current_that_never_falls_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    path = ideal_driver(tmp_path / "px_rdrv_1.spice", floor=0.05)
    text = characterise.run_ngspice(tmp_path / "run", characterise.disable_deck(RDRV, ENABLE, TT, path, SLEWS_NS[2]))
    monkeypatch.setattr(characterise, "SLEWS_NS", (SLEWS_NS[2],))
    with pytest.raises(MeasureError, match="d_0"):
        characterise.disable_tables(RDRV, ENABLE, TT, [text])


def test_read_driver_lets_go_within_the_ramp(tmp_path, monkeypatch):
    # RE and RE_B gate the output stack directly, so both drivers are off once they reach the rails
    monkeypatch.chdir(REPO)
    i = 2
    text = characterise.run_ngspice(tmp_path / "disable", job(RDRV, ("disable", ENABLE, i), tmp_path))
    monkeypatch.setattr(characterise, "SLEWS_NS", (SLEWS_NS[i],))
    tables = characterise.disable_tables(RDRV, ENABLE, TT, [text])
    for edge in ("rise", "fall"):
        assert 0 < tables[("delay", edge)][0, 0] < ramp_ns(SLEWS_NS[i]) / 2, edge


# made-up logs

def printed(values, failed=(), extra=()):
    """A log as ngspice prints it: the values, and two lines for each failed measure."""
    lines = ["", "Circuit: * made up", "", "  Measurements for Transient Analysis", ""]
    for name in failed:
        lines += [f"Error: measure  {name}  trig(TARG) : out of interval",
                  f" .meas tran {name} trig v(a) val=0.6 rise=1 targ v(z) val=0.6 fall=1 failed!"]
    for name, value in values.items():
        if name not in failed:
            lines.append(f"{name:<20}=  {value:.6e}" if isinstance(value, float) else f"{name:<20}=  {value}")
    return "\n".join(lines + list(extra)) + "\n"


def measure_names(deck):
    return re.findall(r"(?m)^\.meas tran (\w+) ", deck)


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The characteriser's decks at tt, which name the measures its readers expect."""
    folder = tmp_path_factory.mktemp("decks")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(REPO)
        return {spec.name: {key: deck for key, _, deck in characterise.jobs_of(spec, TT, netlist(spec.name), folder)}
                for spec in (WLD, RDRV)}


def arc_values(deck):
    """Plausible values of an arc deck's measures, each delay and slew its own."""
    values = {"supply_v": 1.2}
    for name in measure_names(deck):
        if name == "supply_v":
            continue
        k, later = int(name.rsplit("_", 1)[1]), 3 if "_rise_" in name else 0
        if name.startswith("d_"):
            values[name] = (100 + k + later) * 1e-12
        elif name.startswith("s_"):
            values[name] = (60 + k + later) * 1e-12
        elif name.startswith("q_"):
            values[name] = -(20 + k) * 1e-15
        else:
            values[name] = -2e-10
    return values


def enable_values(deck):
    values = {}
    for name in measure_names(deck):
        if name == "supply_v":
            values[name] = 1.2
        else:
            kind, k = name.split("_")
            values[name] = ((100 if kind == "d" else 50) + int(k)) * 1e-12
    return values


def disable_values(deck):
    """A disable log whose pull-down lets go at 100 ps and pull-up at 150 ps."""
    values = {"supply_v": 1.2, "i_on_0": -1.3e-4, "i_on_1": 1.1e-4, "r_before_0": 1.0, "r_before_1": 1.0,
              "d_0": 100e-12, "d_1": 150e-12}
    assert sorted(measure_names(deck)) == sorted(values)
    return values


def capacitance_values(deck):
    assert sorted(measure_names(deck)) == ["q_fall", "q_rise", "supply_v"]
    return {"q_rise": -3.6e-15, "q_fall": 3.0e-15, "supply_v": 1.2}


def leakage_values(deck):
    values = {}
    for name in measure_names(deck):
        if name == "supply_v":
            values[name] = 1.2
        elif re.fullmatch(r"i_\d+", name):
            values[name] = -(50 + 10 * int(name[2:])) * 1e-12
        else:
            values[name] = -1e-12
    return values


ARC = WLD.arcs[0]
ENABLE = RDRV.enables[0]

# name: (cell, keys of its logs, nominal values, reader of the printed logs)
READERS = {
    "arc_tables": ("px_wld_2", [("arc", ARC, i) for i in range(len(SLEWS_NS))], arc_values,
                   lambda texts: characterise.arc_tables(WLD, ARC, TT, texts)),
    "enable_tables": ("px_rdrv_1", [("enable", ENABLE, i) for i in range(len(SLEWS_NS))], enable_values,
                      lambda texts: characterise.enable_tables(RDRV, ENABLE, TT, texts)),
    "disable_tables": ("px_rdrv_1", [("disable", ENABLE, i) for i in range(len(SLEWS_NS))], disable_values,
                       lambda texts: characterise.disable_tables(RDRV, ENABLE, TT, texts)),
    "capacitance_pf": ("px_wld_2", [("cap", "A", 0)], capacitance_values,
                       lambda texts: characterise.capacitance_pf(texts[0], TT.vdd)),
    "leakage_pw": ("px_rdrv_1", [("leakage",)], leakage_values,
                   lambda texts: characterise.leakage_pw(RDRV, texts[0], TT.vdd)),
}

# the measure each fault below is put on, in the last log of the reader
TARGET = {"arc_tables": "d_fall_3", "enable_tables": "d_7", "disable_tables": "d_1",
          "capacitance_pf": "q_fall", "leakage_pw": "i_2"}


def nominal(decks, reader):
    cell, keys, values, _ = READERS[reader]
    return [values(decks[cell][key]) for key in keys]


def read(reader, logs, failed=(), extra=()):
    texts = [printed(values) for values in logs[:-1]] + [printed(logs[-1], failed, extra)]
    return READERS[reader][3](texts)


@pytest.mark.parametrize("reader", list(READERS))
def test_nominal_logs_read(decks, reader):
    assert read(reader, nominal(decks, reader))


@pytest.mark.parametrize("reader", list(READERS))
@pytest.mark.parametrize("fault", ["missing", "garbled", "not finite", "error line", "failed", "printed twice"])
def test_unreadable_log_raises(decks, reader, fault):
    logs, name = nominal(decks, reader), TARGET[reader]
    assert name in logs[-1]
    failed, extra = (), ()
    if fault == "missing":
        del logs[-1][name]
    elif fault == "garbled":
        logs[-1][name] = "1.2e-1O"
    elif fault == "not finite":
        logs[-1][name] = "nan"
    elif fault == "error line":
        extra = ["Error: no such vector v(z_0)"]
    elif fault == "failed":
        failed = [name]
    else:
        extra = [f"{name:<20}=  {logs[-1][name]:.6e}"]
    with pytest.raises(MeasureError):
        read(reader, logs, failed, extra)


@pytest.mark.parametrize("reader", [
    "arc_tables", "enable_tables", "disable_tables",
    "capacitance_pf", "leakage_pw"])
def test_log_at_the_wrong_supply_raises(decks, reader):
    logs = nominal(decks, reader)
    logs[-1]["supply_v"] = CORNERS["ss"].vdd
    with pytest.raises(MeasureError):
        read(reader, logs)


@pytest.mark.parametrize("reader", ["arc_tables", "enable_tables", "disable_tables"])
def test_missing_log_raises(decks, reader):
    with pytest.raises(MeasureError):
        read(reader, nominal(decks, reader)[:-1])


# wrong signs and early delays

@pytest.mark.parametrize("reader, name, value", [
    ("arc_tables", "q_fall_3", 2e-14),
    ("arc_tables", "s_fall_3", -6e-11),
    ("enable_tables", "s_7", -5e-11),
    ("disable_tables", "i_on_0", 1.3e-4),
    ("disable_tables", "i_on_1", -1.1e-4),
    ("disable_tables", "i_on_1", 1e-9),
    ("disable_tables", "r_before_0", 0.5),
    ("capacitance_pf", "q_rise", 3.6e-15),
    ("capacitance_pf", "q_fall", -3.0e-15),
    ("leakage_pw", "i_2", 7e-11),
])
def test_wrong_sign_raises(decks, reader, name, value):
    logs = nominal(decks, reader)
    logs[-1][name] = value
    with pytest.raises(MeasureError):
        read(reader, logs)


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_arc_delay_before_its_cause_raises(decks, delay):
    logs = nominal(decks, "arc_tables")
    logs[-1]["d_fall_3"] = delay
    with pytest.raises(MeasureError):
        read("arc_tables", logs)


@pytest.mark.parametrize("ramps, raises", [
    (-0.3, False),
    (-0.75, True),
    (-1.01, True)])
def test_enable_delay_before_its_cause(decks, ramps, raises):
    # the last log is the slowest slew
    logs = nominal(decks, "enable_tables")
    logs[-1]["d_7"] = ramps * ramp_ns(SLEWS_NS[-1]) * 1e-9
    if raises:
        with pytest.raises(MeasureError):
            read("enable_tables", logs)
    else:
        read("enable_tables", logs)


@pytest.mark.parametrize("name", ["d_0", "d_1"])
@pytest.mark.parametrize("delay", [0.0, -1e-12, -0.3e-9])
def test_disable_time_not_positive_raises(decks, name, delay):
    logs = nominal(decks, "disable_tables")
    logs[2][name] = delay
    with pytest.raises(MeasureError):
        read("disable_tables", logs)


# figures from the made-up logs

@pytest.mark.parametrize("arc", WLD.arcs, ids=lambda arc: arc.output)
def test_arc_tables_place_each_figure(decks, arc):
    logs = [arc_values(decks["px_wld_2"][("arc", arc, i)]) for i in range(len(SLEWS_NS))]
    logs[2]["d_fall_4"] = 0.5e-9
    tables = characterise.arc_tables(WLD, arc, TT, [printed(values) for values in logs])
    assert set(tables) == {(kind, edge) for kind in ("delay", "slew", "energy") for edge in ("rise", "fall")}
    loads = len(WLD.loads_pf)
    for edge, later in (("rise", 3), ("fall", 0)):
        assert tables[("slew", edge)].shape == (len(SLEWS_NS), loads)
        for k in range(loads):
            assert tables[("slew", edge)][:, k] == pytest.approx([(60 + k + later) * 1e-3] * len(SLEWS_NS))
    assert tables[("delay", "fall")][2, 4] == pytest.approx(0.5)
    assert tables[("delay", "fall")][1, 4] == pytest.approx(0.104)
    assert tables[("delay", "rise")][2, 4] == pytest.approx(0.107)


def test_arc_energy_by_hand(decks):
    logs = [arc_values(decks["px_wld_2"][("arc", ARC, i)]) for i in range(len(SLEWS_NS))]
    logs[0].update({"q_rise_1": -20e-15, "q_fall_1": -8e-15, "i_still_1": -1e-6})
    tables = characterise.arc_tables(WLD, ARC, TT, [printed(values) for values in logs])

    # slew 0.0186 ns: a window of 0.031 + 4 ns, over which 1 uA of leakage is 4.031 fC; load
    # 0.004 pF charged to 1.2 V is 4.8 fC. WL rises: (20 - 4.031 - 4.8) fC * 1.2 V = 13.4028 fJ.
    # WL falls: (8 - 4.031) fC * 1.2 V = 4.7628 fJ.
    assert tables[("energy", "rise")][0, 1] == pytest.approx(0.0134028, rel=1e-6)
    assert tables[("energy", "fall")][0, 1] == pytest.approx(0.0047628, rel=1e-6)


def test_enable_tables_place_each_figure(decks):
    tables = read("enable_tables", nominal(decks, "enable_tables"))
    loads = len(RDRV.loads_pf)
    for edge, first in (("rise", 0), ("fall", loads)):
        for k in range(loads):
            assert tables[("delay", edge)][:, k] == pytest.approx([(100 + first + k) * 1e-3] * len(SLEWS_NS))
            assert tables[("slew", edge)][:, k] == pytest.approx([(50 + first + k) * 1e-3] * len(SLEWS_NS))


def test_disable_tables_are_the_same_for_every_load(decks):
    logs = nominal(decks, "disable_tables")
    for i, values in enumerate(logs):
        values["d_0"] += i * 10e-12
        values["d_1"] += i * 20e-12
    tables = read("disable_tables", logs)
    shape = (len(SLEWS_NS), len(RDRV.loads_pf))
    rise = [[0.1 + i * 0.01] * shape[1] for i in range(shape[0])]
    fall = [[0.15 + i * 0.02] * shape[1] for i in range(shape[0])]
    for kind in ("delay", "slew"):
        assert tables[(kind, "rise")].shape == tables[(kind, "fall")].shape == shape
        assert tables[(kind, "rise")] == pytest.approx(np.array(rise))
        assert tables[(kind, "fall")] == pytest.approx(np.array(fall))


def test_capacitance_by_hand(decks):
    assert read("capacitance_pf", nominal(decks, "capacitance_pf")) == pytest.approx((0.003, 0.0025))


def test_leakage_by_hand(decks):
    logs = nominal(decks, "leakage_pw")
    # a source at 0 V delivers no power, whatever its current
    logs[0]["i_a_0"] = -5e-12
    found = read("leakage_pw", logs)

    # the supply's 50, 60, 70 and 80 pA and 1 pA from each input held at 1.2 V
    assert [state for state, _ in found] == RDRV.states()
    assert [power for _, power in found] == pytest.approx([61.2, 73.2, 86.4, 98.4])


# ramps and states

def test_ramp_ns_is_the_full_ramp_of_a_20_80_slew():
    assert ramp_ns(0.06) == pytest.approx(0.1)
    for slew in SLEWS_NS:
        assert (characterise.SLEW_HIGH - characterise.SLEW_LOW) * ramp_ns(slew) == pytest.approx(slew)


@pytest.mark.parametrize("i", range(len(SLEWS_NS)))
def test_arc_deck_ramps_at_the_slew(decks, i):
    deck = decks["px_wld_2"][("arc", ARC, i)]
    times = re.search(r"(?m)^vin_0 a_0 0 pwl\(0 0 (\S+)n 0 (\S+)n \{vdd\}", deck)
    start, top = float(times[1]), float(times[2])
    assert 0.6 * (top - start) == pytest.approx(SLEWS_NS[i], rel=1e-4)


def test_states_are_the_legal_ones():
    assert WLD.states() == [{"A": 0}, {"A": 1}]
    assert RDRV.states() == [{"A": a, "RE": on, "RE_B": 1 - on} for a in (0, 1) for on in (0, 1)]
    pairs = CellSpec("pairs", ("P", "P_B", "Q", "Q_B", "D"), {}, (), (), partners={
        "P": "P_B", "P_B": "P", "Q": "Q_B", "Q_B": "Q"})
    states = pairs.states()
    assert len(states) == 8
    assert all(s["P"] != s["P_B"] and s["Q"] != s["Q_B"] for s in states)
    assert len({tuple(s.values()) for s in states}) == 8


# the Liberty writer

def text(value):
    return str(getattr(value, "value", value))


def made_up_tables(spec, kinds, base):
    """Tables whose entries differ along both axes, so that a swap or a transposition shows."""
    grid = 0.01 * np.arange(len(SLEWS_NS))[:, None] + 0.001 * np.arange(len(spec.loads_pf))[None, :]
    return {(kind, edge): base + grid + (0.1 if edge == "fall" else 0) + (0.2 if kind == "slew" else 0)
            for kind in kinds for edge in ("rise", "fall")}


def made_up_results():
    """Figures of px_wld_2 and px_rdrv_1 at tt and ss; the pairs that the writer averages come
    in both orders."""
    results = {}
    for corner, order in (("tt", 1), ("ss", -1)):
        wld = {"arcs": {arc: made_up_tables(WLD, ("delay", "slew", "energy"), 1 + n) for n, arc in enumerate(WLD.arcs)},
               "enables": {}, "disables": {},
               "capacitance": {"A": (0.003, 0.002)[::order]},
               "leakage": list(zip(WLD.states(), (10.0, 30.0)[::order]))}
        rdrv = {"arcs": {RDRV.arcs[0]: made_up_tables(RDRV, ("delay", "slew", "energy"), 3)},
                "enables": {ENABLE: made_up_tables(RDRV, ("delay", "slew"), 4)},
                "disables": {ENABLE: made_up_tables(RDRV, ("delay", "slew"), 5)},
                "capacitance": {"A": (0.003, 0.002), "RE": (0.001, 0.0015), "RE_B": (0.0012, 0.0012),
                                "Z": (0.0018, 0.0017)},
                "leakage": list(zip(RDRV.states(), (20.0, 50.0, 30.0, 100.0)))}
        results[corner] = {"px_wld_2": wld, "px_rdrv_1": rdrv}
    return results


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    results = made_up_results()
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(REPO)
        paths = characterise.write_libraries(results, [WLD, RDRV], folder)
    return results, {path.name: path.read_text() for path in paths}


def one(group, kind, name=None):
    found = group.get_groups(kind, name) if name else group.get_groups(kind)
    assert len(found) == 1, (kind, name, len(found))
    return found[0]


def timings(pin):
    return {(text(t["related_pin"]), text(t["timing_type"])): t for t in pin.get_groups("timing")}


def check_tables(timing, tables, loads):
    assert [g.group_name for g in timing.groups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    for name, key in (("cell_rise", ("delay", "rise")), ("rise_transition", ("slew", "rise")),
                      ("cell_fall", ("delay", "fall")), ("fall_transition", ("slew", "fall"))):
        table = one(timing, name)
        assert table.get_array("index_1")[0] == pytest.approx(SLEWS_NS)
        assert table.get_array("index_2")[0] == pytest.approx(loads)
        assert table.get_array("values").shape == (len(SLEWS_NS), len(loads))
        assert table.get_array("values") == pytest.approx(tables[key], abs=1e-6)


def test_libraries_are_named_by_corner(libraries):
    _, texts = libraries
    assert sorted(texts) == ["plexbit_ss_1p08V_125C.lib", "plexbit_tt_1p20V_25C.lib"]
    for name, lib in texts.items():
        assert lib.startswith("/* generated by python -m plexbit characterise")
        library = parse_liberty(lib)
        assert library.args[0] == name[:-4]
        assert {text(library[unit]) for unit in ("time_unit", "leakage_power_unit", "voltage_unit")} == {"1ns", "1pW", "1V"}
        assert sorted(text(cell.args[0]) for cell in library.get_groups("cell")) == ["px_rdrv_1", "px_wld_2"]


SLEW_THRESHOLDS = {"slew_lower_threshold_pct_fall": 20, "slew_lower_threshold_pct_rise": 20,
                   "slew_upper_threshold_pct_fall": 80, "slew_upper_threshold_pct_rise": 80}


def check_slew_thresholds(lib):
    """Each of the four slew thresholds is given once in the Liberty text, at its value."""
    found = {name: [float(value) for value in re.findall(rf"(?m)^\s*{name}\s*:\s*([^;\s]*)\s*;", lib)]
             for name in SLEW_THRESHOLDS}
    assert found == {name: [value] for name, value in SLEW_THRESHOLDS.items()}


def test_slew_thresholds_are_written_once(libraries):
    _, texts = libraries
    for lib in texts.values():
        check_slew_thresholds(lib)


@pytest.mark.parametrize("name", ["plexbit_tt_1p20V_25C.lib", "plexbit_ss_1p08V_125C.lib"])
def test_committed_slew_thresholds(name):
    check_slew_thresholds((REPO / "lib" / name).read_text())


@pytest.mark.parametrize("change", [
    lambda lib: lib.replace("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 50;"),
    lambda lib: lib.replace("slew_lower_threshold_pct_fall : 20;\n", ""),
    lambda lib: lib.replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 20;\n"
                            "  slew_lower_threshold_pct_rise : 20;"),
    lambda lib: lib.replace("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 8O;"),
])
def test_slew_thresholds_read_a_wrong_library_as_wrong(change):
    lib = (REPO / "lib" / "plexbit_tt_1p20V_25C.lib").read_text()
    changed = change(lib)
    assert changed != lib
    with pytest.raises((AssertionError, ValueError)):
        check_slew_thresholds(changed)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_wordline_driver_in_liberty(libraries, corner):
    results, texts = libraries
    found = results[corner]["px_wld_2"]
    cell = one(parse_liberty(texts[f"{CORNERS[corner].library}.lib"]), "cell", "px_wld_2")
    assert sorted(text(g.args[0]) for g in cell.get_groups("pg_pin")) == ["VDD", "VSS"]
    assert sorted(text(g.args[0]) for g in cell.get_groups("pin")) == ["A", "WL", "WL_B"]
    assert cell["cell_leakage_power"] == pytest.approx(20.0)
    assert {text(g["when"]): g["value"] for g in cell.get_groups("leakage_power")} == pytest.approx(
        {"!A": found["leakage"][0][1], "A": found["leakage"][1][1]})

    a = one(cell, "pin", "A")
    assert text(a["direction"]) == "input"
    assert a["capacitance"] == pytest.approx(0.0025)
    assert (a["rise_capacitance"], a["fall_capacitance"]) == pytest.approx(found["capacitance"]["A"])

    for arc in WLD.arcs:
        pin = one(cell, "pin", arc.output)
        assert text(pin["direction"]) == "output"
        assert text(pin["function"]) == WLD.outputs[arc.output]
        assert pin["max_capacitance"] == pytest.approx(max(WLD.loads_pf))
        timing = timings(pin)
        assert list(timing) == [("A", "combinational")]
        assert text(timing[("A", "combinational")]["timing_sense"]) == arc.sense
        check_tables(timing[("A", "combinational")], found["arcs"][arc], WLD.loads_pf)

    # one edge of A switches both outputs, so its energy is written once, on WL
    assert not one(cell, "pin", "WL_B").get_groups("internal_power")
    power = one(one(cell, "pin", "WL"), "internal_power")
    assert text(power["related_pin"]) == "A"
    for edge in ("rise", "fall"):
        table = one(power, f"{edge}_power")
        assert table.get_array("values") == pytest.approx(found["arcs"][WLD.arcs[0]][("energy", edge)], abs=1e-6)


def test_read_driver_in_liberty(libraries):
    results, texts = libraries
    found = results["tt"]["px_rdrv_1"]
    cell = one(parse_liberty(texts["plexbit_tt_1p20V_25C.lib"]), "cell", "px_rdrv_1")
    assert sorted(text(g.args[0]) for g in cell.get_groups("pin")) == ["A", "RE", "RE_B", "Z"]
    assert cell["cell_leakage_power"] == pytest.approx(50.0)
    assert sorted(text(g["when"]) for g in cell.get_groups("leakage_power")) == [
        "!A&!RE&RE_B", "!A&RE&!RE_B", "A&!RE&RE_B", "A&RE&!RE_B"]
    for name in ("A", "RE", "RE_B"):
        pin = one(cell, "pin", name)
        assert text(pin["direction"]) == "input"
        assert pin["capacitance"] == pytest.approx(sum(found["capacitance"][name]) / 2)

    z = one(cell, "pin", "Z")
    assert text(z["direction"]) == "output"
    assert text(z["function"]) == "!A"
    assert text(z["three_state"]) == "!RE"
    assert z["capacitance"] == pytest.approx(0.00175)
    timing = timings(z)
    assert sorted(timing) == [("A", "combinational"), ("RE", "three_state_disable"), ("RE", "three_state_enable")]
    senses = {key: text(group["timing_sense"]) for key, group in timing.items()}
    assert senses == {("A", "combinational"): "negative_unate", ("RE", "three_state_enable"): "positive_unate",
                      ("RE", "three_state_disable"): "negative_unate"}
    check_tables(timing[("A", "combinational")], found["arcs"][RDRV.arcs[0]], RDRV.loads_pf)
    check_tables(timing[("RE", "three_state_enable")], found["enables"][ENABLE], RDRV.loads_pf)
    check_tables(timing[("RE", "three_state_disable")], found["disables"][ENABLE], RDRV.loads_pf)


# decks

def held_levels(deck):
    """{node: level} of the inputs a capacitance deck holds still."""
    return {node: 1 if value == "{vdd}" else 0
            for node, value in re.findall(r"(?m)^vside_\w+ (\w+) 0 (\S+)$", deck)}


@pytest.mark.parametrize("pin", ["A", "Z"])
def test_capacitance_deck_holds_a_legal_state(decks, pin):
    held = held_levels(decks["px_rdrv_1"][("cap", pin, 0)])
    assert {held["re"], held["re_b"]} == {0, 1}


def test_instance_follows_the_netlist_ports(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    turned = tmp_path / "px_wld_2.spice"
    turned.write_text(".subckt px_wld_2 VDD VSS WL_B WL A\n"
                      "XMN1 WL_B A VSS VSS sg13_lv_nmos w=0.9u l=0.13u\n"
                      "XMP1 WL_B A VDD VDD sg13_lv_pmos w=1.2u l=0.13u\n"
                      "XMN2 WL WL_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u\n"
                      "XMP2 WL WL_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u\n"
                      ".ends px_wld_2\n")
    deck = characterise.arc_deck(WLD, ARC, TT, turned, SLEWS_NS[0])
    assert re.search(r"(?m)^xcell_0 (.+) px_wld_2$", deck)[1].split() == ["vdd_0", "0", "wl_b_0", "wl_0", "a_0"]


# the command

def run_command(tmp_path, cells, netlists, *options):
    return subprocess.run([sys.executable, "-m", "plexbit", "characterise", *cells, "--netlists", str(netlists),
                           "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "lib"), *options],
                          cwd=REPO, capture_output=True, text=True, timeout=300)


def test_missing_netlist_stops_the_command(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "px_wld_2.spice").write_text("* px_wld_2\n")
    run = run_command(tmp_path, ["px_wld_2", "px_rdrv_1"], netlists)
    assert run.returncode != 0
    assert "px_rdrv_1.spice does not exist" in run.stderr
    assert not (tmp_path / "lib").exists()
    assert not (tmp_path / "runs").exists()


def test_netlist_without_the_cell_stops_the_command(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "px_wld_2.spice").write_text("* no subcircuit\n")
    run = run_command(tmp_path, ["px_wld_2"], netlists, "--corners", "tt", "--workers", "1")
    assert run.returncode != 0
    assert "no subcircuit px_wld_2" in run.stderr
    assert not list(tmp_path.rglob("*.lib"))


# latch constraints

def fake_judge(threshold):
    """Passes every offset at or above threshold, as a setup or hold does."""
    return lambda offsets: [offset >= threshold for offset in offsets]


def test_bisection_finds_the_threshold():
    point = characterise.Point("setup", "rise", 0, 0)
    low, high = characterise.window_ns(point)
    threshold = low + 0.37 * (high - low)
    found = characterise.bisect(fake_judge(threshold), [point])[0]
    assert threshold <= found <= threshold + (high - low) / 2 ** characterise.BISECTION_STEPS


@pytest.mark.parametrize("side", ["above", "below"])
def test_bisection_outside_its_window_says_so(side):
    point = characterise.Point("hold", "fall", 1, 2)
    low, high = characterise.window_ns(point)
    threshold = high + 1e-4 if side == "above" else low - 1e-4
    with pytest.raises(characterise.OutsideWindow, match="top of its window" if side == "above" else "bottom"):
        characterise.bisect(fake_judge(threshold), [point])


@pytest.mark.parametrize("order", [0, 1])
def test_hold_takes_the_worse_load(order):
    n = len(characterise.CONSTRAINT_SLEWS_NS)
    found = {}
    for i, j in itertools.product(range(n), repeat=2):
        for data in ("rise", "fall"):
            found[characterise.Point("setup", data, i, j)] = 0.1
            loads = (-0.05, -0.02) if order == 0 else (-0.02, -0.05)
            found[characterise.Point("hold", data, i, j, 0)] = loads[0]
            found[characterise.Point("hold", data, i, j, -1)] = loads[1]
    groups = characterise.constraint_groups(BIT, found)
    hold = next(g for g in groups if g["timing_type"] == "hold_falling")
    values = hold.get_groups("rise_constraint")[0].get_array("values")
    assert np.allclose(values, -0.02)


@pytest.mark.parametrize("widths", [(0.08, 0.11), (0.11, 0.08)])
def test_width_takes_the_worse_value(widths):
    found = {characterise.Point("width", data, 0, j): width
             for data, width in zip(("rise", "fall"), widths) for j in range(len(characterise.CONSTRAINT_SLEWS_NS))}
    group = characterise.width_group(BIT, found)
    assert np.allclose(group.get_groups("rise_constraint")[0].get_array("values"), 0.11)


def committed_setup_ns(data, i, j):
    lib = parse_liberty((REPO / "lib" / "plexbit_tt_1p20V_25C.lib").read_text())
    cell = next(c for c in lib.get_groups("cell") if c.args[0] == "px_bit_1")
    pin = next(p for p in cell.get_groups("pin") if p.args[0] == "D")
    setup = next(t for t in pin.get_groups("timing") if t["timing_type"] == "setup_falling")
    return float(setup.get_groups(f"{data}_constraint")[0].get_array("values")[i, j])


@pytest.mark.parametrize("qb, right", [(0.119, True), (0.121, False), (0.6, False), (1.079, False),
                                       (1.081, False)])
def test_qb_between_rails_is_not_stored(qb, right):
    """A rising D stores 1, so QB must lie within a tenth of the supply of VSS; a QB left between
    the rails (a metastable point of the bisection) counts as not stored."""
    point = characterise.Point("setup", "rise", 0, 0)
    assert characterise.stored_right({"qb_0": qb}, [point], [0.5], TT.vdd) == [right]


@pytest.mark.parametrize("qb, right", [(1.079, False), (1.081, True), (0.6, False), (0.119, False)])
def test_qb_for_stored_zero(qb, right):
    point = characterise.Point("setup", "fall", 0, 0)
    assert characterise.stored_right({"qb_0": qb}, [point], [0.5], TT.vdd) == [right]


def direct_deck(point, offsets):
    """A plain transient of one copy of the bit for each offset, side by side on a fixed 1 ps
    step, with no control loop: the second simulation of the constraint decks."""
    lines = characterise.header(TT, netlist("px_bit_1"), "px_bit_1 setup, direct")[:-1]
    ends = []
    for k, offset in enumerate(offsets):
        rise_start, fall_start, wl_full, d, _, close = characterise.point_stimulus(point, offset)
        wl = characterise.enable_pulse(rise_start, fall_start, wl_full)
        lines += [f"vdd_{k} vdd_{k} 0 {TT.vdd}",
                  f"vwl_{k} wl_{k} 0 pwl({characterise.pwl_values(wl, TT.vdd)})",
                  f"vwlb_{k} wl_b_{k} 0 pwl({characterise.pwl_values([(t, 1 - v) for t, v in wl], TT.vdd)})",
                  f"vd_{k} d_{k} 0 pwl({characterise.pwl_values(d, TT.vdd)})",
                  characterise.instance(BIT, netlist("px_bit_1"), f"cell_{k}",
                                        {"D": f"d_{k}", "WL": f"wl_{k}", "WL_B": f"wl_b_{k}", "QB": f"qb_{k}"},
                                        f"vdd_{k}"),
                  f"cload_{k} qb_{k} 0 {BIT.loads_pf[point.load]}p"]
        ends.append(close + wl_full / 2 + characterise.JUDGE_NS)
    lines.append(f".tran 1p {max(ends) + 0.1:.6g}n")
    lines += [f".meas tran qb_{k} find v(qb_{k}) at={end:.6g}n" for k, end in enumerate(ends)]
    lines += [".meas tran supply_v find v(vdd_0) at=0.1n", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("data", ["rise", "fall"])
def test_setup_against_a_direct_transient(tmp_path, monkeypatch, data):
    # the committed setup at the fastest slews, tried 3 ps later and 3 ps earlier in a plain
    # transient of two copies; the bisection's step there is 2.5 ps
    monkeypatch.chdir(REPO)
    setup = committed_setup_ns(data, 0, 0)
    point = characterise.Point("setup", data, 0, 0)
    offsets = [setup + 0.003, setup - 0.003]
    text = characterise.run_ngspice(tmp_path / "setup", direct_deck(point, offsets))
    values = characterise.read_log(text, ["supply_v", "qb_0", "qb_1"])
    assert characterise.stored_right(values, [point, point], offsets, TT.vdd) == [True, False]


def test_control_loop_runs_each_point_as_a_plain_transient_does(tmp_path, monkeypatch):
    # one setup point on either side of its answer and one hold point: the loop alters every
    # source and the load between runs, so a value left over from the run before would show
    monkeypatch.chdir(REPO)
    setup = committed_setup_ns("rise", 0, 0)
    points = [characterise.Point("setup", "rise", 0, 0), characterise.Point("setup", "rise", 0, 0),
              characterise.Point("hold", "rise", 2, 1, 0)]
    offsets = [setup + 0.003, setup - 0.003, 0.0]
    loop = characterise.constraint_deck(BIT, TT, netlist("px_bit_1"), points, offsets)
    assert loop.count("\ntran ") == 3 and "alter cload 0.001p" in loop
    found = characterise.read_log(characterise.run_ngspice(tmp_path / "loop", loop), ["qb_0", "qb_1", "qb_2"])
    for k, (point, offset) in enumerate(zip(points, offsets)):
        text = characterise.run_ngspice(tmp_path / f"direct{k}", direct_deck(point, [offset]))
        assert found[f"qb_{k}"] == pytest.approx(characterise.read_log(text, ["qb_0"])["qb_0"], abs=0.01 * TT.vdd)


def test_control_loop_with_a_failed_alter_raises(tmp_path, monkeypatch):
    # ngspice goes on after an alter it cannot carry out, and the next run would simulate the
    # point before it; its error line must stop the reading
    monkeypatch.chdir(REPO)
    points = [characterise.Point("setup", "rise", 0, 0)] * 2
    deck = characterise.constraint_deck(BIT, TT, netlist("px_bit_1"), points, [0.1, 0.2])
    broken = deck.replace("alter @vd[pwl]", "alter @vdata[pwl]")
    assert broken != deck
    text = characterise.run_ngspice(tmp_path / "broken", broken)
    with pytest.raises(MeasureError, match="no such device"):
        characterise.read_log(text, ["supply_v", "qb_0", "qb_1"])


@pytest.mark.parametrize("points", [
    [characterise.Point("width", "rise", 0, 0), characterise.Point("setup", "rise", 0, 0)],
    [characterise.Point("width", "rise", 0, 0), characterise.Point("width", "fall", 0, 1)],
])
def test_width_deck_with_two_presets_raises(points):
    with pytest.raises(MeasureError, match="width deck"):
        characterise.constraint_deck(BIT, TT, "unused.spice", points, [0.2, 0.2])


# bisection of every latch and corner in the same rounds

def fake_latch_runs(monkeypatch, thresholds):
    """constraint_deck and run_all replaced by a latch that stores its value at offsets at or
    above thresholds[(corner, cell)]; returns the list of rounds, each a list of job folders."""
    decks, rounds = {}, []

    def deck(spec, corner, netlist, points, offsets):
        decks[str(len(decks))] = (corner, spec.name, points, offsets)
        return str(len(decks) - 1)

    def run_all(jobs, workers=None):
        rounds.append([folder for _, folder, _ in jobs])
        logs = {}
        for key, _, text in jobs:
            corner, cell, points, offsets = decks[text]
            values = {"supply_v": corner.vdd}
            for k, (point, offset) in enumerate(zip(points, offsets)):
                stored = characterise.point_stimulus(point, offset)[4]
                passed = offset >= thresholds[(corner.name, cell)]
                values[f"qb_{k}"] = (0.0 if stored else corner.vdd) if passed else (corner.vdd if stored else 0.0)
            logs[key] = "".join(f"{name} = {value}\n" for name, value in values.items())
        return logs

    monkeypatch.setattr(characterise, "constraint_deck", deck)
    monkeypatch.setattr(characterise, "run_all", run_all)
    return rounds


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_every_latch_and_corner_is_bisected_in_the_same_rounds(tmp_path, monkeypatch, order):
    other = CellSpec("px_bit_2", BIT.inputs, BIT.outputs, BIT.arcs, BIT.loads_ff, BIT.partners,
                     enables=BIT.enables, latch=BIT.latch)
    thresholds = {("tt", "px_bit_1"): 0.05, ("ss", "px_bit_1"): 0.11, ("tt", "px_bit_2"): 0.08,
                  ("ss", "px_bit_2"): 0.02}
    rounds = fake_latch_runs(monkeypatch, thresholds)
    latches = [(CORNERS[corner], spec, "unused.spice") for corner in order for spec in (BIT, other)]
    found = characterise.constraints(latches, tmp_path)

    assert len(rounds) == characterise.BISECTION_STEPS + 2
    # a deck for each latch, corner, kind and data edge in every round
    assert all(len(folders) == 4 * 6 for folders in rounds)
    assert sorted(found) == sorted(thresholds)
    for key, threshold in thresholds.items():
        for point, offset in found[key].items():
            low, high = characterise.window_ns(point)
            assert threshold <= offset <= threshold + (high - low) / 2 ** characterise.BISECTION_STEPS, (key, point)


# time steps

def test_step_control_reproduces_a_fixed_1_ps_step(tmp_path, monkeypatch):
    # The slowest slew at ss is where the adaptive step is coarsest between edges and the fall
    # energy, a small difference of two charges, is most sensitive to it: 20 ps at most gave
    # 0.33 % there against a fixed 1 ps, and 50 ps at most gave 1.3 %.
    monkeypatch.chdir(REPO)
    ss = CORNERS["ss"]
    i = len(SLEWS_NS) - 1
    arc = BIT.arcs[0]
    deck = characterise.arc_deck(BIT, arc, ss, netlist("px_bit_1"), SLEWS_NS[i])
    fixed = re.sub(r"(?m)^\.tran .*$", lambda m: ".tran 1p " + m[0].split()[2], deck)
    fixed = fixed.replace(characterise.TRAN_OPTIONS + "\n", "")
    assert fixed != deck and ".options" not in fixed
    monkeypatch.setattr(characterise, "SLEWS_NS", (SLEWS_NS[i],))
    adaptive = characterise.arc_tables(BIT, arc, ss, [characterise.run_ngspice(tmp_path / "adaptive", deck)])
    reference = characterise.arc_tables(BIT, arc, ss, [characterise.run_ngspice(tmp_path / "fixed", fixed)])
    for key, table in reference.items():
        assert adaptive[key] == pytest.approx(table, rel=0.01), key
