"""Hold bench of px_bit_1: the deck, and the figures read back from the data it writes.

px_bit_1 has no storage port, so its butterfly is taken in two halves: QB(ns) from an instance with
WL = 1, where the feedback is off and ns follows D through the open transmission gate, so that
sweeping D sweeps ns at DC, and ns(QB) from instances with WL = 0 and QB forced, with ns probed
inside the instance. The transient part writes each value over its opposite, holds it and toggles
D, and the bit keeps a value only while QB stays within a tenth of the supply of its rail and ns,
once settled after each D edge, within a twentieth. `python3 -m plexbit.bit_hold` writes benches/bit_hold.sp.
"""

import math
import sys
from pathlib import Path

from plexbit.stimulus import PERIOD_NS, enable_pulse, pwl
from plexbit.survival import (HOLD_MAX_STEP_NS, HOLD_STEP_NS, QB_BAND, SAMPLE_BEFORE_NS, SNM_STEPS, START_NS,
                              STORED, SurvivalError, TOGGLE_CYCLES, hold_data_points, hold_end_ns, hold_start_ns,
                              level_margin, lobe_margin, read_table, supply, toggle_ns, write_checks_ns)

DECK = "benches/bit_hold.sp"
HOLD_FILE = "bit_hold_hold.txt"
SNM_FILE = "bit_hold_snm.txt"

# How close to its rail, as a fraction of the supply, ns must stay; QB keeps the study's band. A
# kept ns stays within a few mV of its rail; without the feedback, QB stays at its rail through
# the hold at tt while ns drifts about 0.1 V, so ns has the tighter band.
NS_BAND = 0.05


class BitHoldError(SurvivalError):
    """The bench's data are missing, short or unreadable."""


# deck text

def _bit(name, d_net, wl_net, wlb_net):
    return [
        f"x{name} {d_net} {wl_net} {wlb_net} qb_{name} vdd 0 px_bit_1",
        f"xld_{name} ld_{name} qb_{name} vdd 0 sg13g2_inv_1",
    ]


def _wordline(name, source):
    return [
        f"xbw_{name} a_{name} {source} vdd 0 sg13g2_buf_1",
        f"xwl_{name} a_{name} wl_{name} wlb_{name} vdd 0 px_wld_2",
    ]


def hold_section():
    lines = [
        "* hold: the opposite value then the value written at 400 MHz, 10 us with WL low and D opposite,",
        "* then 16 cycles of D toggling at 400 MHz",
        f"vhold_wl hold_wl_src 0 {enable_pulse(START_NS, 2)}",
    ]
    for value in STORED:
        lines.append(f"vhold_d{value} hold_d{value}_src 0 {pwl(hold_data_points(value))}")
    lines += _wordline("hold", "hold_wl_src")
    for value in STORED:
        name = f"hold{value}"
        lines.append(f"xbd_{name} d_{name} hold_d{value}_src vdd 0 sg13g2_buf_1")
        lines += _bit(name, f"d_{name}", "wl_hold", "wlb_hold")
    return lines


def hold_vectors():
    return [net for value in STORED for net in (f"qb_hold{value}", f"xhold{value}.ns")]


def snm_section():
    """One instance with WL high and D forced for QB(ns), and one with WL low and QB forced per lobe.

    D is forced without a buffer, since it stands in for ns. The lobe of a stored 0 is taken with
    D = 1 and that of a stored 1 with D = 0.
    """
    lines = [
        "* hold static noise margin: ns(QB) with WL low and D opposite the stored level, QB(ns) with",
        "* WL high, where ns follows D through the transmission gate",
        "vsnm snm 0 0",
        "vsnm_lo snm_lo 0 0",
        "vsnm_hi snm_hi 0 {vdd}",
    ]
    lines += _wordline("snmf", "snm_hi")
    lines.append("ed_snmf d_snmf 0 snm 0 {vdd}")
    lines += _bit("snmf", "d_snmf", "wl_snmf", "wlb_snmf")
    lines += _wordline("snmg", "snm_lo")
    for value in STORED:
        name = f"snmg{value}"
        lines.append(f"xbd_{name} d_{name} {'snm_hi' if value == 0 else 'snm_lo'} vdd 0 sg13g2_buf_1")
        lines.append(f"eqb_{name} qb_{name} 0 snm 0 {{vdd}}")
        lines += _bit(name, f"d_{name}", "wl_snmg", "wlb_snmg")
    return lines


def snm_vectors():
    back = [net for value in STORED for net in (f"qb_snmg{value}", f"xsnmg{value}.ns")]
    return ["xsnmf.ns", "qb_snmf", *back]


def _save(vectors):
    vectors = ["vdd", *vectors]
    return [".save " + " ".join(f"v({vector})" for vector in vectors[i:i + 6])
            for i in range(0, len(vectors), 6)]


def deck():
    lines = ["* bit_hold bench of px_bit_1, written by python3 -m plexbit.bit_hold", "",
             "vdd vdd 0 {vdd}", "", ".param bit_hold_part = 0", ".if (bit_hold_part == 0)", ""]
    lines += hold_section() + _save(hold_vectors())
    lines += ["", ".else", ""]
    lines += snm_section() + _save(snm_vectors())
    lines += ["", ".endif", ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {HOLD_STEP_NS:.10g}n {hold_end_ns():.10g}n 0 {HOLD_MAX_STEP_NS:.10g}n",
              f"wrdata {HOLD_FILE} all",
              "alterparam bit_hold_part = 1", "reset",
              f"dc vsnm 0 1 {1 / SNM_STEPS:.10g}", f"wrdata {SNM_FILE} all",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


def write_deck(root="."):
    (Path(root) / DECK).write_text(deck())


# figures

def _nodes(value, stored):
    """(vector, its band, whether it rests high) of the instance that stores value, holding stored."""
    return [(f"qb_hold{value}", QB_BAND, stored == 0), (f"xhold{value}.ns", NS_BAND, stored == 1)]


def writes(table, vdd):
    """(1 or 0, least margin in mV) of QB and ns after each of the two writes of both instances."""
    least = math.inf
    for value in STORED:
        for t, stored in write_checks_ns(value):
            for vector, band, high in _nodes(value, stored):
                least = min(least, level_margin(table.at(vector, t * 1e-9), band, high, vdd))
    return int(least > 0), least * 1e3


def settled_ns():
    """When ns is read: before the toggling starts, before each later D edge, and at the end."""
    return [toggle_ns() + k * PERIOD_NS - SAMPLE_BEFORE_NS for k in range(TOGGLE_CYCLES)] + [hold_end_ns()]


def retention(table, vdd):
    """(1 or 0, least margin in mV) of the held values. QB counts at every point from the start of
    the hold to the end of the toggling. ns counts where it has settled, because each D edge kicks
    it through the open transmission gate's capacitance by up to 0.1 V for about 0.2 ns in the
    extracted bit, and the feedback pulls it back; a slow drift still shows at the next edge."""
    scale, start, end = table.scale, hold_start_ns() * 1e-9, hold_end_ns() * 1e-9
    if scale[0] > start or scale[-1] < end:
        raise BitHoldError(f"{table.path}: the data run from {scale[0]:.6g} to {scale[-1]:.6g} s, "
                           f"and the hold from {start:.6g} to {end:.6g} s")
    inside = [i for i, t in enumerate(scale) if start <= t <= end]
    least = math.inf
    for value in STORED:
        for vector, band, high in _nodes(value, value):
            if vector.startswith("qb"):
                levels = table.column(vector)
                least = min(least, *(level_margin(levels[i], band, high, vdd) for i in inside))
            least = min(least, *(level_margin(table.at(vector, t * 1e-9), band, high, vdd)
                                 for t in settled_ns()))
    return int(least > 0), least * 1e3


def snm(table):
    """(lobe of a stored 0, lobe of a stored 1) hold margins in mV."""
    if abs(table.scale[0]) > 1e-9 or abs(table.scale[-1] - 1) > 1e-9:
        raise BitHoldError(f"{table.path}: the sweep runs from {table.scale[0]:.6g} to "
                           f"{table.scale[-1]:.6g}, not from 0 to 1")
    forced, response = table.column("xsnmf.ns"), table.column("qb_snmf")
    margins = []
    for value in STORED:
        back_forced, back_response = table.column(f"qb_snmg{value}"), table.column(f"xsnmg{value}.ns")
        try:
            margins.append(lobe_margin(forced, response, back_forced, back_response, value) * 1e3)
        except SurvivalError as problem:
            raise BitHoldError(f"{table.path}, lobe {value}: {problem}") from None
    return tuple(margins)


def figures(folder):
    """{name: value} of one run, from the data that the deck wrote into folder."""
    folder = Path(folder)
    hold, butterfly = read_table(folder / HOLD_FILE), read_table(folder / SNM_FILE)
    vdd = supply(hold)
    if abs(supply(butterfly) - vdd) > 1e-6:
        raise BitHoldError(f"{butterfly.path} was run at another supply than {hold.path}")
    found = {}
    found["snm0_mv"], found["snm1_mv"] = snm(butterfly)
    found["snm_mv"] = min(found["snm0_mv"], found["snm1_mv"])
    written, found["write_mv"] = writes(hold, vdd)
    retained, found["retention_mv"] = retention(hold, vdd)
    found["writes"] = written
    found["holds_both"] = int(written and retained)
    return found


if __name__ == "__main__":
    write_deck(sys.argv[1] if len(sys.argv) > 1 else ".")
