"""The word slice bench on ideal stand-ins and on the schematics, and its measuring code on its logs."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kitdeck import run_kit_deck
from plexbit import word_slice
from plexbit.log import MeasureError
from plexbit.stimulus import PERIOD_NS, SEQUENCES

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "word_slice.sp"
CASES = ROOT / "tests" / "cases"
SCHEMATICS = [ROOT / "cells" / "px_bit_1.spice", ROOT / "cells" / "px_wld_2.spice"]
VDD = 1.2
BITS = word_slice.BITS
CYCLES = len(SEQUENCES["nominal"])

# stand-in capacitances: buffer output, px_wld_2 A and each output, px_bit_1 D, WL and WL_B pins,
# sg13g2_dlhq_1 D and GATE pins and its internal GATE_B node, each latch output, sg13g2_inv_1 A
C_BUF = 3e-15
C_A, C_WLD = 2e-15, 4e-15
C_D, C_WL, C_WLB = 1.5e-15, 1e-15, 1.5e-15
C_KIT_D, C_GATE, C_GATE_B = 2.5e-15, 2e-15, 3e-15
C_OUT, C_INV = 6e-15, 3e-15

# stand-in resistances: driver outputs, latch outputs (twice as slow in the kit latch) and leakage
R_BUF = 500.0
R_FAST, R_SLOW = 2000.0, 4000.0
R_OUT_FAST, R_OUT_SLOW = 4000.0, 8000.0
KIT_SCALE = 2
R_LEAK, R_PIN, R_WLD_LEAK = 1e9, 2e9, 1e9


# ideal stand-ins

def switch(out, high, rise, cap, fall=None):
    """out driven to VDD through rise ohms while high is true and to VSS through fall ohms
    otherwise, with cap on it; only the pull-up draws from the VDD pin."""
    return (f"b{out}up vdd {out} i = ({high}) * (v(vdd) - v({out})) / {rise}\n"
            f"b{out}dn {out} vss i = (1 - ({high})) * v({out}, vss) / {fall or rise}\n"
            f"c{out} {out} vss {cap}\n")


def latch(enable, out_high, rise, fall, out):
    """A state node st that takes D's level through an ideal switch while enable is above vdd/2,
    and the output out, high with st or against it, on C_OUT. The state draws from no pin."""
    high = f"u(v(st) - {VDD / 2})" if out_high else f"u({VDD / 2} - v(st))"
    return (f"bd nd 0 v = {VDD} * u(v(d) - {VDD / 2})\n"
            f"spass nd st {enable} 0 pass\n"
            "cst st 0 10f\n"
            + switch(out, high, rise, C_OUT, fall)
            + f".model pass sw vt={VDD / 2} vh=0 ron=1 roff=1e12\n")


def standins(slow_edge):
    """Every cell of the bench as ideal switches and capacitors, with the slower resistor on the
    named latch output edge and on WL (rise) or WL_B (fall). A px_bit_1 leaks R_LEAK across its
    supply, twice as much with a 1 stored, and R_PIN from D to VSS; a sg13g2_dlhq_1 leaks twice as
    much with a 0 stored, and R_PIN from its supply to D; px_wld_2 leaks R_WLD_LEAK."""
    rise, fall = (R_OUT_SLOW, R_OUT_FAST) if slow_edge == "rise" else (R_OUT_FAST, R_OUT_SLOW)
    r_wl, r_wlb = (R_SLOW, R_FAST) if slow_edge == "rise" else (R_FAST, R_SLOW)
    half = VDD / 2
    return (".subckt sg13g2_buf_1 X A VDD VSS\n"
            + switch("x", f"u(v(a) - {half})", R_BUF, C_BUF)
            + ".ends\n"
            ".subckt sg13g2_inv_1 Y A VDD VSS\n"
            f"ca a vss {C_INV}\n"
            "ry y vss 1meg\n"
            ".ends\n"
            ".subckt px_wld_2 A WL WL_B VDD VSS\n"
            f"ca a vss {C_A}\n"
            + switch("wl", f"u(v(a) - {half})", r_wl, C_WLD)
            + switch("wl_b", f"u({half} - v(a))", r_wlb, C_WLD)
            + f"rleak vdd vss {R_WLD_LEAK}\n"
            ".ends\n"
            ".subckt px_bit_1 D WL WL_B QB VDD VSS\n"
            f"cd d vss {C_D}\n"
            f"cwl wl vss {C_WL}\n"
            f"cwlb wl_b vss {C_WLB}\n"
            f"ben en 0 v = {VDD} * u(v(wl) - {half}) * u({half} - v(wl_b))\n"
            + latch("en", False, rise, fall, "qb")
            + f"bleak vdd vss i = v(vdd, vss) / {R_LEAK} * (1 + u(v(st) - {half}))\n"
            f"rpin d vss {R_PIN}\n"
            ".ends\n"
            ".subckt sg13g2_dlhq_1 Q D GATE VDD VSS\n"
            f"cd d vss {C_KIT_D}\n"
            f"cg gate vss {C_GATE}\n"
            + switch("gate_b", f"u({half} - v(gate))", R_BUF, C_GATE_B)
            + latch("gate", True, KIT_SCALE * rise, KIT_SCALE * fall, "q")
            + f"bleak vdd vss i = v(vdd, vss) / {R_LEAK} * (2 - u(v(st) - {half}))\n"
            f"rpin vdd d {R_PIN}\n"
            ".ends\n")


def run_bench(folder, title, cells):
    return run_kit_deck(folder, title, cells, f".include {BENCH}\n", VDD, options=".option seed=1\n")


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """Logs of the two stand-in runs and of the schematics, run side by side."""
    folder = tmp_path_factory.mktemp("word_slice")
    schematics = "".join(path.read_text() for path in SCHEMATICS)
    with ThreadPoolExecutor(3) as pool:
        runs = {"rise": pool.submit(run_bench, folder / "rise", "word_slice on stand-ins", standins("rise")),
                "fall": pool.submit(run_bench, folder / "fall", "word_slice on stand-ins", standins("fall")),
                "schematics": pool.submit(run_bench, folder / "schematics", "word_slice on the schematics",
                                          schematics)}
        return {name: run.result() for name, run in runs.items()}


# delays against RC

def ln2_ps(*rc):
    return math.log(2) * sum(rc) * 1e12


def hand_delays_ps(slow_edge):
    """Clock to output and D to output of each slice. A bit opens when the later of WL and WL_B
    crosses vdd/2; writing 1 makes QB fall and Q rise."""
    c_q = C_OUT + C_INV
    rise, fall = (R_OUT_SLOW, R_OUT_FAST) if slow_edge == "rise" else (R_OUT_FAST, R_OUT_SLOW)
    r_wl, r_wlb = (R_SLOW, R_FAST) if slow_edge == "rise" else (R_FAST, R_SLOW)
    opening = max(r_wl * (C_WLD + BITS * C_WL), r_wlb * (C_WLD + BITS * C_WLB))
    slow = max(rise, fall)
    return {"px_clock_to_out_ps": ln2_ps(opening, slow * c_q),
            "px_d_to_out_ps": ln2_ps(slow * c_q),
            "dlhq_clock_to_out_ps": ln2_ps(KIT_SCALE * slow * c_q),
            "dlhq_d_to_out_ps": ln2_ps(KIT_SCALE * slow * c_q)}


@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_delays_against_rc(logs, slow_edge):
    figures, hand = word_slice.measure(logs[slow_edge]), hand_delays_ps(slow_edge)
    for name, delay in hand.items():
        assert figures[name] == pytest.approx(delay, rel=0.02), name
    worst = {slice_name: max(hand[f"{slice_name}_clock_to_out_ps"], hand[f"{slice_name}_d_to_out_ps"])
             for slice_name in word_slice.SLICES}
    for slice_name, delay in worst.items():
        assert figures[f"{slice_name}_delay_ps"] == pytest.approx(delay, rel=0.02), slice_name
    assert figures["delay_ratio"] == pytest.approx(worst["px"] / worst["dlhq"], rel=0.02)


# energy against C V^2

def hand_energy_fj():
    """(drivers, total) of each slice over the sequence 0100000000000000: each node that rises
    takes C vdd^2 from its supply. Every cycle raises the clock buffer's output with the clock pins
    on it, WL and WL_B with the bits' pins on them, or each kit latch's GATE_B node; the one 1
    raises each D buffer's output with its D pin, and each output with its load inverter once (QB
    on the write of 0, Q on the write of 1). The stand-ins' leakage over the window, about 0.1 %,
    is not counted."""
    per_rise = VDD ** 2 * 1e15
    px_drivers = (CYCLES * (C_BUF + C_A) + BITS * (C_BUF + C_D)
                  + CYCLES * (C_WLD + BITS * C_WL) + CYCLES * (C_WLD + BITS * C_WLB))
    kit_drivers = CYCLES * (C_BUF + BITS * C_GATE) + BITS * (C_BUF + C_KIT_D)
    px_cells = BITS * (C_OUT + C_INV)
    kit_cells = BITS * CYCLES * C_GATE_B + BITS * (C_OUT + C_INV)
    return {"px": (px_drivers * per_rise, (px_drivers + px_cells) * per_rise),
            "dlhq": (kit_drivers * per_rise, (kit_drivers + kit_cells) * per_rise)}


@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_energy_against_cv2(logs, slow_edge):
    figures, hand = word_slice.measure(logs[slow_edge]), hand_energy_fj()
    for slice_name, (drivers, total) in hand.items():
        assert figures[f"{slice_name}_driver_energy_fj"] == pytest.approx(drivers, rel=0.02), slice_name
        assert figures[f"{slice_name}_energy_fj"] == pytest.approx(total, rel=0.02), slice_name
    assert figures["energy_ratio"] == pytest.approx(hand["px"][1] / hand["dlhq"][1], rel=0.02)


# leakage against resistors

def hand_leakage_nw(stored, d):
    per_ohm = VDD ** 2 * 1e9
    px = BITS * per_ohm * ((1 + stored) / R_LEAK + d / R_PIN) + per_ohm / R_WLD_LEAK
    kit = BITS * per_ohm * ((2 - stored) / R_LEAK + (1 - d) / R_PIN)
    return {"px": px, "dlhq": kit}


def test_leakage_against_resistors(logs):
    figures = word_slice.measure(logs["rise"])
    hands = {word_slice.hold_name(h): hand_leakage_nw(*state) for h, state in enumerate(word_slice.HOLDS)}
    for hold, hand in hands.items():
        for slice_name, power in hand.items():
            figure = figures[f"{slice_name}_leakage_{hold}_nw"]
            assert figure == pytest.approx(power, rel=0.01), (slice_name, hold)
    for slice_name in word_slice.SLICES:
        worst = max(hand[slice_name] for hand in hands.values())
        assert figures[f"{slice_name}_leakage_nw"] == pytest.approx(worst, rel=0.01), slice_name
    assert figures["leakage_ratio"] == pytest.approx(hands["s1d1"]["px"] / hands["s0d0"]["dlhq"], rel=0.01)


# the schematics against the kit's Liberty

def liberty_leakage_nw(stored, d):
    """Leakage of eight sg13g2_dlhq_1 with GATE low in the given state, from the kit's typical
    Liberty (its unit is pW)."""
    path = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / "sg13g2_stdcell_typ_1p20V_25C.lib")
    text = path.read_text()
    start = text.index("cell (sg13g2_dlhq_1)")
    cell = text[start:text.index("pin (", start)]
    states = {when: float(value) for value, when in
              re.findall(r'leakage_power \(\) \{\s*value : ([\d.]+);\s*when : "([^"]+)";', cell)}
    when = f"{'' if d else '!'}D&!GATE&{'' if stored else '!'}Q"
    return BITS * states[when] * 1e-3


@pytest.mark.parametrize("h", range(len(word_slice.HOLDS)))
def test_kit_leakage_against_liberty(logs, h):
    """Each hold of the kit slice against the Liberty's leakage in the same state, within 15 %."""
    figures = word_slice.measure(logs["schematics"])
    liberty = liberty_leakage_nw(*word_slice.HOLDS[h])
    assert figures[f"dlhq_leakage_{word_slice.hold_name(h)}_nw"] == pytest.approx(liberty, rel=0.15)


def test_kit_worst_state_is_the_liberty_worst(logs):
    figures = word_slice.measure(logs["schematics"])
    holds = range(len(word_slice.HOLDS))
    bench = max(holds, key=lambda h: figures[f"dlhq_leakage_{word_slice.hold_name(h)}_nw"])
    liberty = max(holds, key=lambda h: liberty_leakage_nw(*word_slice.HOLDS[h]))
    assert bench == liberty


# the committed deck

def test_deck_is_current():
    assert BENCH.read_text() == word_slice.deck()


def test_deck_measures_every_name_once():
    deck = word_slice.deck()
    for name in word_slice.names():
        assert len(re.findall(rf"(?m)^\.meas tran {name} ", deck)) == 1, name


def test_grid_runs_through_every_measured_delay():
    starts = {float(td) for td in re.findall(r"(?m)^\.meas tran t_\w+ trig .* td=(\S+)n ", word_slice.deck())}
    assert starts == set(word_slice.measured_edges_ns())
    line = re.search(r"(?m)^vgrid .*pwl\((.*)\)$", word_slice.deck())[1]
    times = [float(t) for t in re.findall(r"(\S+)n \dm", line)]
    for start in starts:
        inside = [t for t in times if start <= t <= start + word_slice.DELAY_WINDOW_NS]
        assert len(inside) == round(word_slice.DELAY_WINDOW_NS * 1000 / word_slice.GRID_PS) + 1


def edges_ns(source):
    """Start times of the level changes of a PWL source of the deck."""
    line = re.search(rf"(?m)^{source} .*pwl\((.*)\)$", word_slice.deck())[1]
    points = [(float(t), level) for t, level in re.findall(r"(\S+)n \{vdd\*(\d)\}", line)]
    return [t for (t, level), (_, after) in zip(points, points[1:]) if level != after]


def falling_clock_ns():
    found = []
    for source in ("vckrun", "vckstore"):
        line = re.search(rf"(?m)^{source} .*pulse\((.*)\)$", word_slice.deck())[1]
        _, _, delay, rise, _, width, period, count = line.split()
        delay, rise, width, period = (float(text.rstrip("n")) for text in (delay, rise, width, period))
        found += [delay + rise + width + k * period for k in range(int(count))]
    return found


def test_d_never_moves_near_a_closing_edge():
    """Every D edge is a quarter period from the nearest closing edge or further: in the middle of
    a low phase, a quarter period into a high phase, or in a hold."""
    closing = falling_clock_ns()
    for t in edges_ns("vdseq") + edges_ns("vdtail"):
        assert min(abs(t - fall) for fall in closing) >= PERIOD_NS / 4 - 0.1, t


def test_energy_window_holds_the_sequence():
    start, end = word_slice.energy_window()
    assert end - start == pytest.approx(CYCLES * PERIOD_NS)
    rising = [word_slice.cycle_ns(k) for k in range(word_slice.CLOCKED)]
    assert sum(start < t < end for t in rising) == CYCLES
    assert sum(start < t < end for t in falling_clock_ns()) == CYCLES
    assert start > falling_clock_ns()[0]


def test_leakage_windows_lie_in_their_holds():
    for h in range(len(word_slice.HOLDS)):
        start, end = word_slice.leakage_window(h)
        hold_start, hold_end = word_slice.hold_start_ns(h), word_slice.hold_start_ns(h + 1)
        assert hold_start + word_slice.HOLD_NS / 2 < start < end < hold_end


# the measuring code on a log of the bench at tt on the schematics

@pytest.fixture
def log():
    return (CASES / "word_slice_tt_log.txt").read_text()


def edit(text, name, value):
    changed, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", lambda match: match[1] + value, text)
    assert count == 1, name
    return changed


def edit_all(text, pattern, value):
    changed, count = re.subn(rf"(?m)^({pattern}\s*=\s*)\S+", lambda match: match[1] + value, text)
    assert count > 0, pattern
    return changed


def raw(text, name):
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)[1])


def printed(text):
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = (\S+)$", word_slice.report(word_slice.measure(text)))}


def test_reads_the_real_log(log):
    figures = word_slice.measure(log)
    assert len(figures) == 2 * (5 + len(word_slice.HOLDS) + 1) + 3
    assert figures["px_clock_to_out_ps"] == pytest.approx(
        max(raw(log, f"t_px{k}_ck{bit}") for k in range(BITS) for bit in (0, 1)) * 1e12)
    charge = sum(raw(log, name) for name in word_slice.energy_names("dlhq"))
    assert figures["dlhq_energy_fj"] == pytest.approx(-VDD * charge * 1e15)
    assert figures["px_leakage_s0d1_nw"] == pytest.approx(
        (-VDD * (raw(log, "i_px_wld_s0d1") + raw(log, "i_px_cell_s0d1")) + raw(log, "p_px_dpins_s0d1")) * 1e9)


@pytest.mark.parametrize("scale, over", [(1.0001, True), (0.9999, False)])
def test_delay_ratio_at_its_limit(log, scale, over):
    text = edit_all(edit_all(log, r"t_px\d_\w+", "5.0e-11"), r"t_dlhq\d_\w+", "1.0e-10")
    text = edit(text, "t_px5_d0", f"{1e-10 * scale:.6e}")
    assert (printed(text)["delay_ratio"] > 1.0) == over


@pytest.mark.parametrize("scale, over", [(1.0001, True), (0.9999, False)])
def test_energy_ratio_at_its_limit(log, scale, over):
    text = edit(edit(log, "q_dlhq_buf", "-4.0e-13"), "q_dlhq_cell", "-6.0e-13")
    text = edit(edit(text, "q_px_buf", "-3.0e-13"), "q_px_wld", "-5.0e-13")
    text = edit(text, "q_px_cell", f"{-2e-13 - 1e-12 * (scale - 1):.6e}")
    assert (printed(text)["energy_ratio"] > 1.0) == over


@pytest.mark.parametrize("scale, over", [(1.0001, True), (0.9999, False)])
def test_leakage_ratio_at_its_limit(log, scale, over):
    text = log
    for slice_name in word_slice.SLICES:
        text = edit_all(text, rf"i_{slice_name}_\w+", "-1.0e-10")
        text = edit_all(text, rf"p_{slice_name}_dpins_\w+", "0")
    px = 3e-9 * scale / VDD
    text = edit(edit(text, "i_dlhq_cell_s1d0", f"{-3e-9 / VDD:.10e}"), "i_px_cell_s0d1", f"{-px + 1e-10:.10e}")
    assert (printed(text)["leakage_ratio"] > 1.0) == over


@pytest.mark.parametrize("first, second", [("3.0e-10", "2.0e-10"), ("2.0e-10", "3.0e-10")])
def test_worst_of_two_delays(log, first, second):
    """A clock-to-output delay of one bit against a D-to-output delay of another, in both orders."""
    text = edit_all(log, r"t_px\d_\w+", "5.0e-11")
    text = edit(edit(text, "t_px2_ck0", first), "t_px6_d1", second)
    figures = word_slice.measure(text)
    assert figures["px_clock_to_out_ps"] == pytest.approx(float(first) * 1e12)
    assert figures["px_d_to_out_ps"] == pytest.approx(float(second) * 1e12)
    assert figures["px_delay_ps"] == pytest.approx(300.0)


@pytest.mark.parametrize("first, second", [("-4.0e-9", "-2.5e-9"), ("-2.5e-9", "-4.0e-9")])
def test_worst_of_two_leakage_states(log, first, second):
    text = edit_all(edit_all(log, r"i_dlhq_cell_\w+", "-1.0e-9"), r"p_dlhq_dpins_\w+", "0")
    text = edit(edit(text, "i_dlhq_cell_s0d0", first), "i_dlhq_cell_s1d1", second)
    figures = word_slice.measure(text)
    assert figures["dlhq_leakage_s0d0_nw"] == pytest.approx(-float(first) * VDD * 1e9)
    assert figures["dlhq_leakage_s1d1_nw"] == pytest.approx(-float(second) * VDD * 1e9)
    assert figures["dlhq_leakage_nw"] == pytest.approx(4.0 * VDD)


def test_leakage_counts_power_into_the_d_pins(log):
    text = edit(log, "p_px_dpins_s1d0", "2.0e-8")
    assert word_slice.measure(text)["px_leakage_nw"] == pytest.approx(
        -VDD * (raw(log, "i_px_wld_s1d0") + raw(log, "i_px_cell_s1d0")) * 1e9 + 20.0)


def failed(text, name, which):
    """The log as ngspice writes it when a delay's trigger or target never crossed."""
    lines = [line for line in text.split("\n") if not line.startswith(f"{name} ")]
    return "\n".join(lines) + (f"\nError: measure  {name}  trig({which}) : out of interval\n"
                                f" .meas tran {name} trig v(ck_px) val=0.6 td=7.5n rise=1 failed!\n")


BROKEN = {
    "empty": lambda log: "",
    "no measures": lambda log: "\n".join(line for line in log.split("\n") if not re.match(r"\w+\s*=", line)),
    "one missing": lambda log: "\n".join(line for line in log.split("\n") if not line.startswith("q_px_wld ")),
    "cut short": lambda log: log[:len(log) // 2],
    "garbled number": lambda log: edit(log, "t_dlhq3_d1", "1.79e-1O"),
    "not a number": lambda log: edit(log, "i_px_cell_s1d1", "nan"),
    "printed twice": lambda log: log + "\nt_px0_ck1 = 1.5e-10\n",
    "failed measure": lambda log: log + (
        "\nError: measure  q_dlhq_buf  integ(TRIG) : out of interval\n"
        " .meas tran q_dlhq_buf integ i(vbuf_dlhq) from=4.125n to=44.125n failed!\n"),
    "output never followed": lambda log: failed(log, "t_px4_ck0", "TARG"),
    "clock never crossed": lambda log: failed(log, "t_dlhq7_ck1", "TRIG"),
    "ngspice error": lambda log: "Error: no such vector v(qb_px3)\n" + log,
    "output before its cause": lambda log: edit(log, "t_px1_d0", "-2.0e-11"),
    "followed after the latch closed": lambda log: edit(log, "t_dlhq2_d1", "7.0e-10"),
    "no energy": lambda log: edit_all(log, r"q_px_\w+", "1.0e-13"),
    "zero energy": lambda log: edit_all(log, r"q_px_\w+", "0"),
    "no leakage": lambda log: edit_all(edit_all(log, r"i_dlhq_cell_\w+", "1.0e-12"), r"p_dlhq_dpins_\w+", "0"),
    "a bit lost its value": lambda log: edit(log, "o_px_s1d0", "1.5e-01"),
    "no supply": lambda log: edit(log, "supply_v", "0"),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_logs_fail(log, case):
    with pytest.raises(MeasureError):
        word_slice.measure(BROKEN[case](log))


# the post script

def post(folder, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "word_slice.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_every_figure(tmp_path, log):
    done = post(tmp_path, log)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert len(lines) == len(word_slice.measure(log))
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in lines)
    assert {"delay_ratio", "energy_ratio", "leakage_ratio"} <= {line.split()[0] for line in lines}


@pytest.mark.parametrize("case", [None, "empty", "garbled number", "failed measure", "ngspice error"])
def test_post_fails_without_figures(tmp_path, log, case):
    done = post(tmp_path, None if case is None else BROKEN[case](log))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "word_slice:" in done.stderr
