"""The sequences bench: its deck on ideal stand-ins against hand calculations, and its measuring code."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kitdeck import run_kit_deck
from plexbit import sequences
from plexbit.stimulus import PERIOD_NS, SEQUENCES
from plexbit.survival import QB_BAND

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2

# ideal latch outputs, whose load inverter adds about 4 fF of gate to C_OUT
C_OUT = 1e-12
R_FAST, R_SLOW = 150.0, 300.0
C_D = 50e-15
R_LEAK = 100e6

# by cell two delays, five powers, the leakage of each hold and the worse; by candidate three
# ratios and the storage node's level in each hold
FIGURES = 8 * 10 + 6 * 3 + 6 * 2

PORTS = "D E E_B S QB VDD VSS"
KIT_PORTS = {"dlhq": "Q D GATE VDD VSS", "dlhrq": "Q D GATE RESET_B VDD VSS"}
OTHERS = [cell for cell in sequences.CELLS if cell != "passff"]


# stand-ins

def ideal_latch(cell, rise, fall, *lines):
    """A latch whose state follows D while E is above vdd/2, and whose output is an ideal switch to
    either rail behind rise or fall ohms. Nothing of it draws from the cell's supplies or pins but
    the given elements."""
    name, ports, out, state, enable = f"{cell}_latch", PORTS, "qb", "s", "e"
    if cell in sequences.KIT:
        name, ports, out, state, enable = sequences.KIT[cell], KIT_PORTS[cell], "q", "st", "gate"
    high = f"u({VDD / 2} - v({state}))" if cell in sequences.CANDIDATES else f"u(v({state}) - {VDD / 2})"
    return (f".subckt {name} {ports}\n"
            f"bd nd 0 v = {VDD} * u(v(d) - {VDD / 2})\n"
            f"spass nd {state} {enable} 0 pass\n"
            f"cstate {state} 0 10f\n"
            f"bout 0 {out} i = {high} * ({VDD} - v({out})) / {rise} - (1 - {high}) * v({out}) / {fall}\n"
            f"cout {out} 0 {C_OUT}\n"
            + "".join(line + "\n" for line in lines)
            + f".model pass sw vt={VDD / 2} vh=0 ron=1 roff=1e12\n"
            ".ends\n")


def capacitor_only(with_capacitor):
    """passff holding only the D capacitor, or nothing, with S and QB tied low through resistors
    that carry no current."""
    return (f".subckt passff_latch {PORTS}\n"
            "rs S VSS 1meg\n"
            "rq QB VSS 1meg\n"
            + f"cd D VSS {C_D}\n" * with_capacitor
            + ".ends\n")


def standins(slow_edge, with_capacitor):
    """Ideal latches with the slower resistor on the named output edge (twice as slow in the kit
    latches), a resistor across tgff's supply, from piff's D to ground and from lvff's supply to D,
    one twice as large across each kit latch's supply (which has no E_B inverter to leak), and
    passff with or without the D capacitor."""
    rise, fall = (R_SLOW, R_FAST) if slow_edge == "rise" else (R_FAST, R_SLOW)
    extra = {"tgff": [f"rleak VDD VSS {R_LEAK}"], "piff": [f"rleak D VSS {R_LEAK}"],
             "lvff": [f"rleak VDD D {R_LEAK}"], "dlhq": [f"rleak VDD VSS {2 * R_LEAK}"],
             "dlhrq": [f"rleak VDD VSS {2 * R_LEAK}"]}
    scale = {cell: 2 if cell in sequences.KIT else 1 for cell in OTHERS}
    return "".join([ideal_latch(cell, scale[cell] * rise, scale[cell] * fall, *extra.get(cell, []))
                    for cell in OTHERS] + [capacitor_only(with_capacitor)])


def run_deck(folder, cells):
    """The log of the bench deck at tt on the given cells and the kit's buffers and inverters."""
    return run_kit_deck(folder, "sequences bench on stand-ins", cells,
                        f".include {ROOT}/benches/sequences.sp\n", VDD, options=".option seed=1\n")


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """Logs of the two stand-in runs, slow rise with the D capacitor and slow fall without it,
    run side by side."""
    folder = tmp_path_factory.mktemp("sequences")
    with ThreadPoolExecutor(2) as pool:
        rise = pool.submit(run_deck, folder / "rise", standins("rise", True))
        fall = pool.submit(run_deck, folder / "fall", standins("fall", False))
        return {"rise": rise.result(), "fall": fall.result()}


def rc_delay_ps(r):
    return r * C_OUT * math.log(2) * 1e12


@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_delays_against_rc(logs, slow_edge):
    figures = sequences.measure(logs[slow_edge])
    for cell in OTHERS:
        slow = 2 * R_SLOW if cell in sequences.KIT else R_SLOW
        for kind in ("d_to_q", "e_to_q"):
            assert figures[f"{cell}_{kind}_ps"] == pytest.approx(rc_delay_ps(slow), rel=0.03), (cell, kind)
    for cell in set(OTHERS) & set(sequences.CANDIDATES):
        assert figures[f"{cell}_delay_ratio"] == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("name", list(SEQUENCES))
def test_power_against_cv2(logs, name):
    power = {run: sequences.measure(logs[run])[f"passff_power_{name}_uw"] for run in logs}
    rises = ("0" + SEQUENCES[name]).count("01")
    per_rise_uw = C_D * VDD ** 2 / (16 * PERIOD_NS * 1e-9) * 1e6
    added = power["rise"] - power["fall"]
    if rises:
        assert added == pytest.approx(rises * per_rise_uw, rel=0.10)
    else:
        assert abs(added) < 0.05 * per_rise_uw


@pytest.mark.parametrize("cell", ["tgff", "piff", "lvff"])
def test_leakage_against_resistor(logs, cell):
    """Across the supply (tgff), from D to ground (a stored 0 in piff) and from the supply to D
    (a stored 1 in lvff), over the enable inverter's own leakage in aeff."""
    figures = sequences.measure(logs["rise"])
    added = figures[f"{cell}_leakage_nw"] - figures["aeff_leakage_nw"]
    assert added == pytest.approx(VDD ** 2 / R_LEAK * 1e9, rel=0.02)


def test_ratios_follow_the_figures(logs):
    figures = sequences.measure(logs["rise"])
    for cell in set(OTHERS) & set(sequences.CANDIDATES):
        assert figures[f"{cell}_power_ratio"] == pytest.approx(
            figures[f"{cell}_power_nominal_uw"] / figures["dlhq_power_nominal_uw"], rel=1e-9)
        assert figures[f"{cell}_leakage_ratio"] == pytest.approx(
            figures[f"{cell}_leakage_nw"] / figures["dlhq_leakage_nw"], rel=1e-9)


def test_a_cell_without_an_output_has_no_delay(logs):
    figures = sequences.measure(logs["rise"])
    assert sequences.unfollowed(figures) == ["passff_d_to_q_ps", "passff_e_to_q_ps"]
    assert "passff_delay_ratio" not in figures
    assert "passff_power_ratio" in figures


def test_a_cell_that_loses_its_stored_0_has_no_leakage(logs):
    """passff's stand-in holds QB low, so its stored 0 is lost and only the stored 1 gives a figure."""
    figures = sequences.measure(logs["rise"])
    assert sequences.lost(figures) == [("passff", 0)]
    assert "passff_leakage_hold1_nw" in figures
    assert not {"passff_leakage_hold0_nw", "passff_leakage_nw", "passff_leakage_ratio"} & set(figures)
    assert "tgff_leakage_ratio" in figures


# the committed deck

def test_deck_is_current():
    assert (ROOT / "benches" / "sequences.sp").read_text() == sequences.deck()


def test_deck_measures_every_name_once():
    deck = sequences.deck()
    for cell in sequences.CELLS:
        for name in [name for group in sequences.names_of(cell).values() for name in group]:
            assert len(re.findall(rf"(?m)^\.meas tran {name} ", deck)) == 1, name


def test_windows_hold_whole_sequences():
    starts = [sequences.power_window(name) for name in SEQUENCES]
    for (start, end), (next_start, _) in zip(starts, starts[1:]):
        assert end == next_start
    for start, end in starts:
        assert end - start == pytest.approx(16 * PERIOD_NS)
    assert all(text.endswith("0") for text in SEQUENCES.values())


# the measuring code on a log of the bench at tt on the study's schematics

@pytest.fixture
def log():
    return (CASES / "sequences_tt_log.txt").read_text()


def edit(text, name, value):
    changed, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", lambda match: match[1] + value, text)
    assert count == 1, name
    return changed


def raw(text, name):
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)[1])


def test_reads_the_real_log(log):
    figures = sequences.measure(log)
    assert len(figures) == FIGURES
    assert figures["tgff_d_to_q_ps"] == pytest.approx(
        max(raw(log, "tgff_dq_rise"), raw(log, "tgff_dq_fall")) * 1e12)
    current = raw(log, "dlhq_ibuf_a1") + raw(log, "dlhq_icell_a1")
    assert figures["dlhq_power_a1_uw"] == pytest.approx(-VDD * current * 1e6)
    assert figures["nedff_s_hold0_mv"] == pytest.approx(raw(log, "nedff_s_hold0") * 1e3)
    assert "dlhq_s_hold0_mv" not in figures


@pytest.mark.parametrize("first, second", [("1.0e-10", "1.2e-10"), ("1.2e-10", "1.0e-10")])
@pytest.mark.parametrize("pair, figure", [
    (("tgff_dq_rise", "tgff_dq_fall"), "tgff_d_to_q_ps"),
    (("dlhq_eq_write1", "dlhq_eq_write0"), "dlhq_e_to_q_ps"),
])
def test_worst_of_two_edges(log, first, second, pair, figure):
    text = edit(edit(log, pair[0], first), pair[1], second)
    assert sequences.measure(text)[figure] == pytest.approx(120.0)


@pytest.mark.parametrize("stored0, stored1", [("-2.0e-10", "-1.0e-10"), ("-1.0e-10", "-2.0e-10")])
def test_worst_of_two_holds(log, stored0, stored1):
    text = edit(edit(log, "passff_icell_hold0", stored0), "passff_icell_hold1", stored1)
    text = edit(edit(text, "passff_pdpin_hold0", "0"), "passff_pdpin_hold1", "0")
    assert sequences.measure(text)["passff_leakage_nw"] == pytest.approx(0.24)


def out_level(cell, stored, inside):
    """The output's worst level in a hold's window, inside (in fractions of VDD) the edge of its band."""
    if sequences.output_high(cell, stored):
        return f"{VDD * (1 - QB_BAND + inside):.6e}"
    return f"{VDD * (QB_BAND - inside):.6e}"


# the output of a candidate (QB) and of a kit latch (Q) at its band's edge in each hold
@pytest.mark.parametrize("cell", ["nedff", "dlhrq"])
@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("inside, kept", [(0.002, True), (-0.002, False)])
def test_leakage_state_against_the_band(log, cell, stored, inside, kept):
    figures = sequences.measure(edit(log, f"{cell}_out_hold{stored}", out_level(cell, stored, inside)))
    assert (f"{cell}_leakage_hold{stored}_nw" in figures) == kept
    assert (f"{cell}_leakage_nw" in figures) == kept
    assert f"{cell}_leakage_hold{1 - stored}_nw" in figures
    assert sequences.lost(figures) == ([] if kept else [(cell, stored)])


def test_lost_state_gives_no_small_figure(log):
    """A stored 0 of piff that has risen to 0.6 V: QB sits near mid-rail and the power of the window
    is small, but belongs to no stored state."""
    text = edit(edit(log, "piff_out_hold0", "0.61"), "piff_icell_hold0", "-1.0e-12")
    figures = sequences.measure(text)
    assert sequences.lost(figures) == [("piff", 0)]
    assert not {"piff_leakage_hold0_nw", "piff_leakage_nw", "piff_leakage_ratio"} & set(figures)
    assert figures["piff_leakage_hold1_nw"] > 0 and figures["piff_power_ratio"] > 0
    assert "nedff_leakage_ratio" in figures


def test_lost_reference_state_leaves_out_every_leakage_ratio(log):
    figures = sequences.measure(edit(log, "dlhq_out_hold1", "0.3"))
    assert sequences.lost(figures) == [("dlhq", 1)]
    assert not [name for name in figures if name.endswith("_leakage_ratio")]
    assert "tgff_leakage_nw" in figures
    assert sequences.notes(figures) == [
        "no dlhq_leakage_hold1_nw, because the stored 1 was lost: the output left a tenth of vdd from its rail "
        "in the leakage window",
        "no dlhq_leakage_nw, because a stored state was lost; every leakage ratio is left out too"]


@pytest.mark.parametrize("cell", ["aeff", "dlhq"])
def test_both_states_lost_give_no_leakage(log, cell):
    text = edit(edit(log, f"{cell}_out_hold0", "0.6"), f"{cell}_out_hold1", "0.6")
    figures = sequences.measure(text)
    assert sequences.lost(figures) == [(cell, 0), (cell, 1)]
    assert not [name for name in figures if name.startswith(f"{cell}_leakage")]


@pytest.mark.parametrize("sequence", ["a05", "nominal"])
def test_zero_power_raises(log, sequence):
    text = edit(edit(log, f"nedff_ibuf_{sequence}", "0"), f"nedff_icell_{sequence}", "0")
    with pytest.raises(sequences.MeasureError, match="no power"):
        sequences.measure(text)


def printed(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", sequences.report(sequences.measure(text))))


@pytest.mark.parametrize("scale, over", [(1.0001, True), (0.9999, False)])
def test_delay_ratio_just_past_one(log, scale, over):
    text = edit(edit(log, "dlhq_dq_rise", "1.0e-10"), "dlhq_dq_fall", "0.9e-10")
    text = edit(edit(text, "dlhq_eq_write1", "0.8e-10"), "dlhq_eq_write0", "0.7e-10")
    text = edit(edit(text, "tgff_dq_rise", f"{1e-10 * scale:.6e}"), "tgff_dq_fall", "0.5e-10")
    text = edit(edit(text, "tgff_eq_write1", "0.5e-10"), "tgff_eq_write0", "0.5e-10")
    assert (float(printed(text)["tgff_delay_ratio"]) > 1.0) == over


@pytest.mark.parametrize("scale, over", [(1.0001, True), (0.9999, False)])
def test_power_ratio_just_past_one(log, scale, over):
    text = edit(edit(log, "dlhq_ibuf_nominal", "-8.0e-06"), "dlhq_icell_nominal", "-2.0e-06")
    text = edit(text, "nedff_ibuf_nominal", f"{-8e-6 * scale:.6e}")
    text = edit(text, "nedff_icell_nominal", f"{-2e-6 * scale:.6e}")
    assert (float(printed(text)["nedff_power_ratio"]) > 1.0) == over


@pytest.mark.parametrize("scale, over", [(1.0001, True), (0.9999, False)])
def test_leakage_ratio_just_past_one(log, scale, over):
    text = log
    for stored, value in ((0, 3e-10), (1, 2e-10)):
        text = edit(edit(text, f"dlhq_icell_hold{stored}", f"{-value:.6e}"), f"dlhq_pdpin_hold{stored}", "0")
        text = edit(text, f"aeff_icell_hold{stored}", f"{-value * scale:.6e}")
        text = edit(text, f"aeff_pdpin_hold{stored}", "0")
    assert (float(printed(text)["aeff_leakage_ratio"]) > 1.0) == over


BROKEN = ["empty", "no measures", "one missing", "cut short", "garbled number", "not a number",
          "printed twice", "failed measure", "delay without trigger", "ngspice error", "negative delay",
          "no leakage", "no supply", "no output level", "output level not a number"]


def broken(log, case):
    lines = log.split("\n")
    if case == "empty":
        return ""
    if case == "no measures":
        return "\n".join(line for line in lines if not re.match(r"\w+\s*=", line))
    if case == "one missing":
        return "\n".join(line for line in lines if not line.startswith("piff_icell_a05 "))
    if case == "cut short":
        return "\n".join(lines[:len(lines) // 2])
    if case == "garbled number":
        return edit(log, "lvff_dq_fall", "3.77e-1O")
    if case == "not a number":
        return edit(log, "aeff_ibuf_a018", "nan")
    if case == "printed twice":
        return log + "\ntgff_eq_write1 = 1e-10\n"
    if case == "failed measure":
        return log + ("\nError: measure  dlhrq_ibuf_a0  avg(TRIG) : out of interval\n"
                      " .meas tran dlhrq_ibuf_a0 avg i(vbuf_dlhrq) from=46.625n to=86.625n failed!\n")
    if case == "delay without trigger":
        return log + ("\nError: measure  tgff_dq_rise  trig(TRIG) : out of interval\n"
                      " .meas tran tgff_dq_rise trig v(d_tgff) val=0.6 td=205.625n rise=1 failed!\n")
    if case == "ngspice error":
        return "Error: no such vector v(q_tgff)\n" + log
    if case == "negative delay":
        return edit(log, "nedff_eq_write0", "-1.0e-11")
    if case == "no leakage":
        for stored in (0, 1):
            log = edit(edit(log, f"tgff_icell_hold{stored}", "1e-12"), f"tgff_pdpin_hold{stored}", "0")
        return log
    if case == "no output level":
        return "\n".join(line for line in lines if not line.startswith("nedff_out_hold1 "))
    if case == "output level not a number":
        return edit(log, "dlhq_out_hold0", "-nan")
    return edit(log, "supply_v", "0")


@pytest.mark.parametrize("case", BROKEN)
def test_broken_logs_fail(log, case):
    with pytest.raises(sequences.MeasureError):
        sequences.measure(broken(log, case))


def without_target(log, name):
    """The log as ngspice writes it when the output never crossed after the named delay's trigger."""
    lines = [line for line in log.split("\n") if not line.startswith(f"{name} ")]
    return "\n".join(lines) + (f"\nError: measure  {name}  trig(TARG) : out of interval\n"
                                f" .meas tran {name} trig v(x) val=0.54 td=0n rise=1 failed!\n")


@pytest.mark.parametrize("text", [
    lambda log: without_target(log, "lvff_dq_fall"),
    lambda log: edit(log, "lvff_dq_rise", "1.005216e-06"),
])
def test_unfollowed_edge_leaves_out_its_delay(log, text):
    figures = sequences.measure(text(log))
    assert sequences.unfollowed(figures) == ["lvff_d_to_q_ps"]
    assert "lvff_delay_ratio" not in figures
    assert "lvff_e_to_q_ps" in figures and "tgff_delay_ratio" in figures


def test_unfollowed_reference_leaves_out_every_delay_ratio(log):
    figures = sequences.measure(without_target(log, "dlhq_eq_write1"))
    assert sequences.unfollowed(figures) == ["dlhq_e_to_q_ps"]
    assert not [name for name in figures if name.endswith("_delay_ratio")]
    assert len([name for name in figures if name.endswith("_power_ratio")]) == 6


def printed_failed(log, name):
    """The log when ngspice prints the named delay as failed after its two error lines."""
    return without_target(log, name) + f"{name}               =  failed\n"


def test_delay_printed_as_failed_is_left_out(log):
    figures = sequences.measure(printed_failed(log, "lvff_dq_fall"))
    assert sequences.unfollowed(figures) == ["lvff_d_to_q_ps"]
    assert "lvff_delay_ratio" not in figures
    assert "lvff_e_to_q_ps" in figures and "tgff_delay_ratio" in figures


def test_failed_power_raises(log):
    text = "\n".join(line for line in log.split("\n") if not line.startswith("piff_icell_a05 "))
    with pytest.raises(sequences.MeasureError, match="piff_icell_a05"):
        sequences.measure(text + "\npiff_icell_a05 = failed\n")


def test_delay_of_one_period_is_kept(log):
    text = edit(log, "lvff_dq_rise", f"{PERIOD_NS * 0.999e-9:.6e}")
    assert sequences.measure(text)["lvff_d_to_q_ps"] == pytest.approx(PERIOD_NS * 999)


def post(folder, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sequences.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_every_figure(tmp_path, log):
    done = post(tmp_path, log)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert len(lines) == FIGURES
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in lines)


@pytest.mark.parametrize("text", [without_target, printed_failed])
def test_post_says_which_delay_it_leaves_out(tmp_path, log, text):
    done = post(tmp_path, text(log, "nedff_eq_write0"))
    assert done.returncode == 0, done.stderr
    assert "nedff_e_to_q_ps" not in done.stdout and "nedff_power_ratio" in done.stdout
    assert done.stderr == ("sequences: no nedff_e_to_q_ps, because the output did not follow an edge within "
                           "a period; its delay ratio is left out too\n")


def test_post_says_which_leakage_it_leaves_out(tmp_path, log):
    done = post(tmp_path, edit(log, "piff_out_hold0", "0.61"))
    assert done.returncode == 0, done.stderr
    assert "piff_leakage_hold1_nw" in done.stdout
    assert "piff_leakage_nw" not in done.stdout and "piff_leakage_ratio" not in done.stdout
    assert done.stderr.splitlines() == [
        "sequences: no piff_leakage_hold0_nw, because the stored 0 was lost: the output left a tenth of vdd "
        "from its rail in the leakage window",
        "sequences: no piff_leakage_nw, because a stored state was lost; its leakage ratio is left out too"]


@pytest.mark.parametrize("text", [None, "", "tgff_dq_rise = 6.7e-11\n"])
def test_post_fails_without_figures(tmp_path, text):
    done = post(tmp_path, text)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "sequences:" in done.stderr
