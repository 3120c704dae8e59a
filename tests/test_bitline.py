"""The read-port bench on ideal stand-ins and on the schematics, and its measuring code on made-up logs."""

import math
import re
from pathlib import Path

import pytest

from kitdeck import run_kit_deck
from plexbit import bitline
from plexbit.log import MeasureError, read_log, report

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rdrv_bitline.sp"
SCHEMATIC = ROOT / "cells" / "px_rdrv_1.spice"
TURNED = ROOT / "tests" / "cases" / "px_rdrv_1_a_next_to_z.spice"
VDD = 1.2

# stand-in drivers and the sense load
R_FAST, R_SLOW = 2500.0, 5000.0
C_RDRV, C_EINVN = 2e-15, 6e-15
C_SENSE = 3e-15

BIASES = 5
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def run_deck(folder, title, cells, body):
    return run_kit_deck(folder, title, cells, body, VDD)


def bench(folder, title, cells):
    return run_deck(folder, title, cells, f".include {BENCH}\n")


def deck_params():
    params = {}
    for name, text in re.findall(r"(?m)^\.param (\w+) = (\S+)$", BENCH.read_text()):
        params[name] = float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)
    return params


def segments():
    return len(re.findall(r"(?m)^x\d+ z\d+ z\d+ m2seg$", BENCH.read_text()))


# ideal stand-ins

def standins(rise, fall):
    """px_rdrv_1 and sg13g2_einvn_2 as a current to either rail behind rise or fall ohms while
    enabled and none while not, each with its capacitor on Z; sg13g2_inv_1 as a capacitor on A."""
    half = VDD / 2

    def driver(name, ports, enabled, cap):
        high = f"u(v(a) - {half})"
        return (f".subckt {name} {ports}\n"
                f"bz 0 z i = {enabled} * ((1 - {high}) * ({VDD} - v(z)) / {rise} - {high} * v(z) / {fall})\n"
                f"cz z vss {cap}\n"
                "rz z vss 1e12\n"
                ".ends\n")

    # rz keeps an idle Z defined at the operating point and takes no charge worth counting.
    # sg13g2_buf_1 is an ideal copy, so that A ramps as the source does: the kit buffer's edge is
    # too fast for the time step, and left the switching up to 2 ps off the A crossing.
    return (driver("px_rdrv_1", "A RE RE_B Z VDD VSS", f"u(v(re) - {half}) * u({half} - v(re_b))", C_RDRV)
            + driver("sg13g2_einvn_2", "Z A TE_B VDD VSS", f"u({half} - v(te_b))", C_EINVN)
            + f".subckt sg13g2_inv_1 Y A VDD VSS\nca a vss {C_SENSE}\nry y vss 1meg\n.ends\n"
            + ".subckt sg13g2_buf_1 X A VDD VSS\nex x vss a vss 1\n.ends\n")


def far_end_delay_ps(r_drive, c_cell):
    """ln 2 times the Elmore constant at the far end: the driver through the whole line, and each
    segment through the cells, wire and sense load beyond it."""
    params, n = deck_params(), segments()
    r_wire, c_wire = params["rm2"] * params["seg"], params["cm2"] * params["seg"]
    elmore = r_drive * (n * c_cell + n * c_wire + C_SENSE)
    for k in range(1, n + 1):
        elmore += r_wire * ((n - k) * c_cell + (n - k + 0.5) * c_wire + C_SENSE)
    return math.log(2) * elmore * 1e12


@pytest.mark.parametrize("slow_edge", ["zrise", "zfall"])
def test_bench_against_rc(tmp_path, slow_edge):
    rise, fall = (R_SLOW, R_FAST) if slow_edge == "zrise" else (R_FAST, R_SLOW)
    text = bench(tmp_path, "rdrv_bitline on stand-ins", standins(rise, fall))
    figures, values = bitline.measure(text), read_log(text, bitline.names())
    delays = {}
    for cell, cap in (("rdrv", C_RDRV), ("einvn", C_EINVN)):
        for a in bitline.STATES:
            tag = f"{bitline.CELLS[cell]}{a}"
            assert -values[f"q_{tag}_rise"] * 1e15 == pytest.approx(cap * VDD * 1e15, rel=0.02), tag
            assert values[f"q_{tag}_fall"] * 1e15 == pytest.approx(cap * VDD * 1e15, rel=0.02), tag
        zrise, zfall = far_end_delay_ps(rise, cap), far_end_delay_ps(fall, cap)
        assert figures[f"{cell}_zrise_ps"] == pytest.approx(zrise, rel=0.02), cell
        assert figures[f"{cell}_zfall_ps"] == pytest.approx(zfall, rel=0.02), cell
        assert figures[f"{cell}_delay_ps"] == pytest.approx(max(zrise, zfall), rel=0.02), cell
        assert figures[f"{cell}_off_cap_ff"] == pytest.approx(cap * 1e15, rel=0.02), cell
        delays[cell] = max(zrise, zfall)
    assert figures["off_cap_ratio"] == pytest.approx(C_RDRV / C_EINVN, rel=0.02)
    assert figures["delay_ratio"] == pytest.approx(delays["rdrv"] / delays["einvn"], rel=0.02)
    assert figures["mixed_delay_ratio"] == pytest.approx(delays["rdrv"] / delays["einvn"], rel=0.02)


@pytest.mark.parametrize("mixed", [1.7e-10, 1.2e-10])
def test_mixed_arrangement_apart_from_the_row(mixed):
    """The mixed bitline is printed beside the row and never moves the row's own ratio."""
    values = dict(nominal(), t_rm_zrise=f"{mixed:.6e}")
    figures = bitline.measure(log(values))
    assert figures["rdrv_delay_ps"] == pytest.approx(150.0)
    assert figures["rdrv_mixed_delay_ps"] == pytest.approx(max(mixed, 0.85 * 1.5e-10) * 1e12)
    assert figures["mixed_delay_ratio"] == pytest.approx(figures["rdrv_mixed_delay_ps"] / (0.95 * 160.0))


def test_half_period_follows_the_deck():
    assert bitline.HALF_PERIOD_S * 1e9 == pytest.approx(deck_params()["period"] * 1e9 / 2)


# the schematics

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    return bitline.measure(bench(folder, "rdrv_bitline on the schematics", SCHEMATIC.read_text()))


@pytest.fixture(scope="module")
def turned(tmp_path_factory):
    folder = tmp_path_factory.mktemp("turned")
    return bitline.measure(bench(folder, "rdrv_bitline, A next to Z", TURNED.read_text()))


def ac_deck():
    """Each cell held off with A at 0, and its Z on a source at evenly spaced biases from 0 to
    vdd. The Z source's current flows into 1 F, so the real part of that node is C in farads at
    any frequency; the 1 Mohm gives the node its operating point."""
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    saves, measures = [], []
    rdrv, einvn = bitline.CELLS["rdrv"], bitline.CELLS["einvn"]
    for k in range(BIASES):
        lines += [f"x{rdrv}{k} lo lo hi z{rdrv}{k} vdd 0 px_rdrv_1",
                  f"x{einvn}{k} z{einvn}{k} lo hi vdd 0 sg13g2_einvn_2"]
        for tag in bitline.CELLS.values():
            lines += [f"vz{tag}{k} z{tag}{k} 0 dc {{vdd*{k}/{BIASES - 1}}} ac 1",
                      f"f{tag}{k} c{tag}{k} 0 vz{tag}{k} 1",
                      f"cc{tag}{k} c{tag}{k} 0 1",
                      f"rc{tag}{k} c{tag}{k} 0 1meg"]
            saves.append(f"v(c{tag}{k})")
            measures.append(f".meas ac c_{tag}{k} find v(c{tag}{k}) at=1meg")

    # ngspice fails these measures on a single point and skips them in a deck with a .tran
    lines += [".ac lin 3 1meg 2meg", ".save " + " ".join(saves)] + measures + [".end"]
    return "\n".join(lines) + "\n"


def simpson_mean(values):
    """Mean over the swing of values at evenly spaced biases, by Simpson's rule."""
    weights = [1] + [4, 2] * ((len(values) - 3) // 2) + [4, 1]
    return sum(w * value for w, value in zip(weights, values)) / (3 * (len(values) - 1))


@pytest.fixture(scope="module")
def ac_caps_ff(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    text = run_deck(folder, "Z capacitance of the cells held off", SCHEMATIC.read_text(), ac_deck())
    names = [f"c_{tag}{k}" for tag in bitline.CELLS.values() for k in range(BIASES)]
    values = read_log(text, names)
    return {cell: simpson_mean([values[f"c_{tag}{k}"] for k in range(BIASES)]) * 1e15
            for cell, tag in bitline.CELLS.items()}


@pytest.mark.parametrize("cell", list(bitline.CELLS))
def test_off_cap_against_ac(committed, ac_caps_ff, cell):
    assert committed[f"{cell}_off_cap_ff"] == pytest.approx(ac_caps_ff[cell], rel=0.10)


def devices(path):
    return re.findall(r"(?m)^(X\w+) (\S+) (\S+) (\S+) (\S+) (\S+) (.+)$", path.read_text())


def test_turned_variant_has_the_same_devices():
    sizes = {path: sorted((gate, bulk, model, rest) for _, _, gate, _, bulk, model, rest in devices(path))
             for path in (SCHEMATIC, TURNED)}
    assert sizes[SCHEMATIC] == sizes[TURNED]
    assert sorted(devices(SCHEMATIC)) != sorted(devices(TURNED))


def test_enable_next_to_z_shows_less_capacitance(committed, turned):
    assert committed["rdrv_off_cap_ff"] < turned["rdrv_off_cap_ff"]


# the measuring code on made-up logs

def nominal():
    """Plausible measures: more charge on each rising ramp, and zrise the slower edge."""
    values = {"supply_v": f"{VDD:.6e}"}
    for tag, charge, delay in (("r", 1.9e-15, 1.5e-10), ("k", 6.9e-15, 1.6e-10)):
        for a in bitline.STATES:
            values[f"q_{tag}{a}_rise"] = f"{-charge:.5e}"
            values[f"q_{tag}{a}_fall"] = f"{0.9 * charge:.5e}"
            values[f"t_{tag}{a}_zrise"] = f"{delay:.6e}"
            values[f"t_{tag}{a}_zfall"] = f"{0.9 * delay:.6e}"
        values[f"t_{tag}m_zrise"] = f"{0.95 * delay:.6e}"
        values[f"t_{tag}m_zfall"] = f"{0.85 * delay:.6e}"
    return values


def log(values):
    lines = ["", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {text}" for name, text in values.items()]
    return "\n".join(lines) + "\n"


def printed(values):
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", report(bitline.measure(log(values)))))
    return {name: float(text) for name, text in figures.items()}


def test_reads_every_figure():
    figures = bitline.measure(log(nominal()))
    assert len(figures) == 2 * 5 + 3
    assert figures["rdrv_off_cap_ff"] == pytest.approx(1.9 / VDD)
    assert figures["einvn_zfall_ps"] == pytest.approx(144.0)
    assert figures["delay_ratio"] == pytest.approx(150.0 / 160.0)


@pytest.mark.parametrize("rdrv, over", [("1.250000e-10", True), ("1.249999e-10", False)])
def test_delay_ratio_at_its_limit(rdrv, over):
    values = nominal()
    for a in bitline.STATES:
        values.update({f"t_r{a}_zrise": "1.000000e-10", f"t_r{a}_zfall": "1.000000e-10",
                       f"t_k{a}_zrise": "9.999999e-11", f"t_k{a}_zfall": "9.999999e-11"})
    values["t_r1_zfall"] = rdrv
    assert (printed(values)["delay_ratio"] > 1.25) == over
    assert (bitline.measure(log(values))["delay_ratio"] > 1.25) == over


@pytest.mark.parametrize("rdrv, over", [("1.00000e-15", True), ("9.99998e-16", False)])
def test_off_cap_ratio_at_its_limit(rdrv, over):
    values = nominal()
    for a in bitline.STATES:
        values.update({f"q_r{a}_rise": "-5.00000e-16", f"q_r{a}_fall": "5.00000e-16",
                       f"q_k{a}_rise": "-9.99999e-16", f"q_k{a}_fall": "9.99999e-16"})
    values["q_r0_fall"] = rdrv
    assert (printed(values)["off_cap_ratio"] > 1.0) == over
    assert (bitline.measure(log(values))["off_cap_ratio"] > 1.0) == over


@pytest.mark.parametrize("zrise, zfall", [("1.2e-10", "1.0e-10"), ("1.0e-10", "1.2e-10")])
def test_worst_of_two_edges(zrise, zfall):
    values = nominal()
    for a in bitline.STATES:
        values.update({f"t_k{a}_zrise": zrise, f"t_k{a}_zfall": zfall})
    figures = bitline.measure(log(values))
    assert figures["einvn_zrise_ps"] == pytest.approx(float(zrise) * 1e12)
    assert figures["einvn_zfall_ps"] == pytest.approx(float(zfall) * 1e12)
    assert figures["einvn_delay_ps"] == pytest.approx(120.0)


@pytest.mark.parametrize("idle0, idle1", [("1.3e-10", "1.1e-10"), ("1.1e-10", "1.3e-10")])
def test_worst_of_two_idle_states(idle0, idle1):
    values = dict(nominal(), t_r0_zfall=idle0, t_r1_zfall=idle1, t_r0_zrise="1.0e-10", t_r1_zrise="1.0e-10")
    figures = bitline.measure(log(values))
    assert figures["rdrv_zfall_ps"] == pytest.approx(130.0)
    assert figures["rdrv_delay_ps"] == pytest.approx(130.0)


@pytest.mark.parametrize("a0, a1", [("-3.6e-15", "-2.4e-15"), ("-2.4e-15", "-3.6e-15")])
def test_larger_of_two_a_states(a0, a1):
    values = dict(nominal(), q_k0_rise=a0, q_k1_rise=a1, q_k0_fall="2.0e-15", q_k1_fall="2.0e-15")
    assert bitline.measure(log(values))["einvn_off_cap_ff"] == pytest.approx(3.6 / VDD)


def failed(values, name):
    text = log({key: text for key, text in values.items() if key != name})
    return text + (f"Error: measure  {name}  trig(TARG) : out of interval\n"
                   f" .meas tran {name} trig v(ak1) val=0.6 fall=2 targ v(k1z8) val=0.6 rise=2 failed!\n")


BROKEN = {
    "missing value": lambda values: log({name: text for name, text in values.items() if name != "q_k1_fall"}),
    "printed twice": lambda values: log(values) + "t_r0_zrise          =  1.400000e-10\n",
    "garbled number": lambda values: log(dict(values, t_k0_zfall="1.44e-1O")),
    "ngspice error": lambda values: "Error: no such vector v(k1z8)\n" + log(values),
    "failed measure": lambda values: failed(values, "t_k1_zrise"),
    "wrong-signed charge": lambda values: log(dict(values, q_r1_rise="1.90000e-15")),
    "delay past half a period": lambda values: log(dict(values, t_k1_zfall="2.600000e-09")),
    "Z before A": lambda values: log(dict(values, t_r0_zrise="-2.000000e-11")),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_logs_fail(case):
    with pytest.raises(MeasureError):
        bitline.measure(BROKEN[case](nominal()))


def test_main_without_a_log(tmp_path, capsys):
    assert bitline.main([str(tmp_path / "run.log")]) == 1
    assert capsys.readouterr().out == ""
