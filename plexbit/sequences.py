"""Sequences bench of the candidate study: the text of its deck, and its figures from the ngspice log.

The deck runs the six candidate latches, sg13g2_dlhq_1 and sg13g2_dlhrq_1 side by side, each with
its own input buffers, enable inverter and load, through the paper's five sequences and then a
hold of a 0 and a 1 with the enable low. ngspice prints edge delays, mean currents over fixed
windows and the output's worst level in each leakage window, and `measure` turns them into delays,
powers, leakages and ratios to sg13g2_dlhq_1. A leakage counts only from a window in which the
output stayed within QB_BAND of the supply of its rail.
"""

import sys

from plexbit.log import MeasureError, post, read_log, report, supply
from plexbit.stimulus import EDGE_NS, PERIOD_NS, SEQUENCES, data_pwl, enable_pulse, pwl
from plexbit.survival import QB_BAND, level_margin

CANDIDATES = ("tgff", "passff", "piff", "aeff", "lvff", "nedff")
KIT = {"dlhq": "sg13g2_dlhq_1", "dlhrq": "sg13g2_dlhrq_1"}
CELLS = CANDIDATES + tuple(KIT)
REFERENCE = "dlhq"

# timeline in enable cycles, cycle k starting at START_NS + k periods
START_NS = 2.5
LEAD = "0"
FIRST = len(LEAD)
LENGTH = 16
TRANSPARENT = FIRST + LENGTH * len(SEQUENCES)
HOLD_CYCLES = 4000
STORE_ONE = TRANSPARENT + 2 + HOLD_CYCLES
END = STORE_ONE + 1 + HOLD_CYCLES

# A power window opens and closes at this phase of a cycle, after the closing edge has settled and
# before D moves, so that a window holds 16 whole cycles and starts and ends in the same state.
WINDOW_PHASE = 0.65
LEAKAGE_NS = 100.0

# Large steps between the edges keep the run short. trtol=1 holds delays and powers within about 2 %
# of a run with 10 ps steps, and xmu=0.45 damps the trapezoidal ringing that otherwise swamps the
# nanowatt supply currents of the holds.
TSTEP_NS = 20.0
OPTIONS = "trtol=1 xmu=0.45"

SUPPLIES = ("buf", "cell")


def cycle_ns(k):
    return START_NS + k * PERIOD_NS


def power_window(name):
    first = FIRST + LENGTH * list(SEQUENCES).index(name)
    return cycle_ns(first - 1 + WINDOW_PHASE), cycle_ns(first + LENGTH - 1 + WINDOW_PHASE)


def leakage_windows():
    """(stored bit, start, end) of the two holds' windows, each the last LEAKAGE_NS of its hold."""
    return [(0, cycle_ns(STORE_ONE) - LEAKAGE_NS, cycle_ns(STORE_ONE)),
            (1, cycle_ns(END) - LEAKAGE_NS, cycle_ns(END))]


def writes(sequence, before):
    """(cycle, bit) for every bit of the sequence that differs from the bit before it."""
    found = []
    for k, bit in enumerate(sequence):
        if bit != before:
            found.append((k, int(bit)))
        before = bit
    return found


def tail_pwl():
    """D after the sequences: a rise and a fall a quarter period into the high phase, then the
    level opposite the stored one through each hold."""
    points = [(0.0, 0)]
    changes = [(cycle_ns(TRANSPARENT) + PERIOD_NS / 4, 1),
               (cycle_ns(TRANSPARENT + 1) + PERIOD_NS / 4, 0),
               (cycle_ns(TRANSPARENT + 1) + 0.75 * PERIOD_NS, 1),
               (cycle_ns(STORE_ONE) + 0.75 * PERIOD_NS, 0)]
    for t, level in changes:
        points += [(t, 1 - level), (t + EDGE_NS, level)]
    return pwl(points)


def cell_lines(cell):
    d, e, q = f"d_{cell}", f"e_{cell}", f"q_{cell}"
    lines = [f"* {cell}",
             f"vbuf_{cell} pbuf_{cell} 0 {{vdd}}",
             f"vcell_{cell} pcell_{cell} 0 {{vdd}}",
             f"xdbuf_{cell} dbuf_{cell} dsrc pbuf_{cell} 0 sg13g2_buf_1",
             f"vdpin_{cell} dbuf_{cell} {d} 0",
             f"xebuf_{cell} {e} esrc pbuf_{cell} 0 sg13g2_buf_1"]
    if cell in CANDIDATES:
        lines += [f"xeinv_{cell} eb_{cell} {e} pcell_{cell} 0 sg13g2_inv_1",
                  f"xlatch_{cell} {d} {e} eb_{cell} s_{cell} {q} pcell_{cell} 0 {cell}_latch"]
    elif KIT[cell].startswith("sg13g2_dlhrq"):
        lines.append(f"xlatch_{cell} {q} {d} {e} pcell_{cell} pcell_{cell} 0 {KIT[cell]}")
    else:
        lines.append(f"xlatch_{cell} {q} {d} {e} pcell_{cell} 0 {KIT[cell]}")
    lines.append(f"xload_{cell} y_{cell} {q} pload 0 sg13g2_inv_1")
    return lines


def output_high(cell, bit):
    """Whether the cell's output rests high while it stores the bit; QB of a candidate is inverted."""
    return bool(bit) != (cell in CANDIDATES)


def output_edge(cell, bit):
    """The edge of the cell's output as it takes the bit."""
    return "rise" if output_high(cell, bit) else "fall"


def delay_line(name, trigger, edge, output, sense, td):
    return (f".meas tran {name} trig v({trigger}) val={{vdd/2}} td={td:g}n {edge}=1 "
            f"targ v({output}) val={{vdd/2}} td={td:g}n {sense}=1")


def measure_lines(cell):
    d, e, q = f"d_{cell}", f"e_{cell}", f"q_{cell}"
    lines = [f"* {cell}"]
    for k, edge, bit in ((0, "rise", 1), (1, "fall", 0)):
        td = cycle_ns(TRANSPARENT + k) + PERIOD_NS / 4
        lines.append(delay_line(f"{cell}_dq_{edge}", d, edge, q, output_edge(cell, bit), td))
    for k, bit in writes(SEQUENCES["nominal"], LEAD[-1]):
        td = cycle_ns(FIRST + k)
        lines.append(delay_line(f"{cell}_eq_write{bit}", e, "rise", q, output_edge(cell, bit), td))
    for name in SEQUENCES:
        start, end = power_window(name)
        for supply in SUPPLIES:
            lines.append(f".meas tran {cell}_i{supply}_{name} avg i(v{supply}_{cell}) "
                         f"from={start:g}n to={end:g}n")
    for stored, start, end in leakage_windows():
        window = f"from={start:g}n to={end:g}n"
        lines.append(f".meas tran {cell}_icell_hold{stored} avg i(vcell_{cell}) {window}")
        lines.append(f".meas tran {cell}_pdpin_hold{stored} avg par('v({d})*i(vdpin_{cell})') {window}")
        worst = "min" if output_high(cell, stored) else "max"
        lines.append(f".meas tran {cell}_out_hold{stored} {worst} v({q}) {window}")
        if cell in CANDIDATES:
            lines.append(f".meas tran {cell}_s_hold{stored} avg v(s_{cell}) {window}")
    return lines


def deck():
    """The text of benches/sequences.sp."""
    hold_ns = HOLD_CYCLES * PERIOD_NS
    lines = ["* sequences bench of the candidate study, written by python3 -m plexbit.sequences deck",
             "*",
             "* Delay, power and leakage of the six candidate latches beside sg13g2_dlhq_1 and",
             "* sg13g2_dlhrq_1, with the stimulus of the single-edge flip-flop comparison paper,",
             "* section Simulation. Every latch has its own sg13g2_buf_1 on D and on E, a candidate",
             "* has its own sg13g2_inv_1 making E_B from the buffered E, and every output carries",
             "* one sg13g2_inv_1.",
             "*",
             "* Each cell has two counted supplies, vbuf_CELL for its two input buffers and vcell_CELL",
             "* for its latch and E_B inverter (RESET_B of sg13g2_dlhrq_1 is tied to vcell_CELL). The",
             "* load inverters sit on vload, which is not counted. Leakage is the power into the latch",
             "* and its E_B inverter alone, from vcell_CELL plus the power into the D pin through",
             "* vdpin_CELL, because a candidate's input gate leaks from D into its storage node.",
             "* The output's level furthest from its rail in each leakage window shows whether the",
             "* state was kept, and a candidate's average S in the window is reported.",
             "*",
             f"* Cycle k starts at {START_NS:g} ns + k * {PERIOD_NS:g} ns with the enable's rising edge.",
             f"* Cycle 0 stores 0. Cycles {FIRST} to {TRANSPARENT - 1} run the sequences "
             + ", ".join(SEQUENCES) + ",",
             "* each starting with D at 0 as when it repeats, and each power window spans its 16",
             f"* cycles from {WINDOW_PHASE:g} of a period before its first. In cycles {TRANSPARENT} and "
             f"{TRANSPARENT + 1} D rises and falls",
             f"* a quarter period into the high phase. Cycle {TRANSPARENT + 1} then stores 0, which is "
             f"held for {hold_ns:g} ns",
             f"* with D at 1, and cycle {STORE_ONE} stores 1, held as long with D at 0. Each hold's "
             "leakage is",
             f"* its last {LEAKAGE_NS:g} ns, after the internal nodes of the stacks have settled.",
             "",
             "vload pload 0 {vdd}",
             "",
             "* D is the sequences and the tail, as two sources in series",
             f"vdseq dsrc dtail {data_pwl(LEAD + ''.join(SEQUENCES.values()), START_NS)}",
             f"vdtail dtail 0 {tail_pwl()}",
             "",
             "* the enable runs to the end of the transparent cycles, and pulses once more to store 1",
             f"veclock esrc estore {enable_pulse(START_NS, TRANSPARENT + 2)}",
             f"vestore estore 0 {enable_pulse(cycle_ns(STORE_ONE), 1)}",
             ""]
    for cell in CELLS:
        lines += cell_lines(cell) + [""]
    lines += ["* large steps between edges, see plexbit/sequences.py",
              f".option {OPTIONS}",
              f".tran {TSTEP_NS:g}n {cycle_ns(END):g}n",
              "",
              f".meas tran supply_v find v(pload) at={START_NS:g}n"]
    for cell in CELLS:
        lines += measure_lines(cell)
    return "\n".join(lines + [".end", ""])


# reading the log

def names_of(cell):
    """The measures of one cell, by the figure they make."""
    names = {"d_to_q": [f"{cell}_dq_rise", f"{cell}_dq_fall"],
             "e_to_q": [f"{cell}_eq_write{bit}" for _, bit in writes(SEQUENCES["nominal"], LEAD[-1])]}
    for name in SEQUENCES:
        names[f"power_{name}"] = [f"{cell}_i{supply}_{name}" for supply in SUPPLIES]
    names["leakage"] = [f"{cell}_{kind}_hold{stored}" for stored in (0, 1) for kind in ("icell", "pdpin", "out")]
    if cell in CANDIDATES:
        names["storage"] = [f"{cell}_s_hold{stored}" for stored in (0, 1)]
    return names


def delay_ps(values, names):
    """The worst of the edges' delays, or None when the output did not follow one of them within a
    period, since the next edge of the stimulus comes by then."""
    delays = [values[name] for name in names]
    if min(delays) <= 0:
        raise MeasureError(f"an output moved before its cause: {dict(zip(names, delays))}")
    if max(delays) > PERIOD_NS * 1e-9:
        return None
    return max(delays) * 1e12


def power_uw(values, cell, sequence):
    """Mean power from the cell's counted supplies over the sequence's window."""
    power = -supply(values) * sum(values[name] for name in names_of(cell)[f"power_{sequence}"]) * 1e6
    if power <= 0:
        raise MeasureError(f"{cell} drew {power:.6g} uW over {sequence}, which is no power from its supplies")
    return power


def held(values, cell, stored):
    """Whether the output stayed within QB_BAND of the supply of its rail through the hold's window."""
    vdd = supply(values)
    return level_margin(values[f"{cell}_out_hold{stored}"], QB_BAND, output_high(cell, stored), vdd) > 0


def hold_leakage_nw(values, cell):
    """{stored bit: static power in nW into the latch and its E_B inverter} of the holds whose state
    was kept. A lost state gives no figure, since the power then belongs to some other state."""
    holds = {stored: (-supply(values) * values[f"{cell}_icell_hold{stored}"]
                      + values[f"{cell}_pdpin_hold{stored}"]) * 1e9
             for stored in (0, 1) if held(values, cell, stored)}
    if holds and max(holds.values()) <= 0:
        raise MeasureError(f"{cell} leaks {max(holds.values()):.6g} nW, which is no power from its supplies")
    return holds


def measure(text, cells=CELLS):
    """{figure: value} of the cells in ps, uW and nW, in the order they are printed, and the
    candidates' ratios when the reference is among the cells.

    A delay whose output did not follow an edge within a period is left out, and so is the delay
    ratio that needs it. Any other value that cannot be read raises MeasureError."""
    names = {cell: names_of(cell) for cell in cells}
    delays = [name for cell in cells for kind in ("d_to_q", "e_to_q") for name in names[cell][kind]]
    values = read_log(text, ["supply_v"] + [name for cell in cells for group in names[cell].values()
                                            for name in group], delays)
    figures = {}
    for cell in cells:
        for kind in ("d_to_q", "e_to_q"):
            delay = delay_ps(values, names[cell][kind])
            if delay is not None:
                figures[f"{cell}_{kind}_ps"] = delay
        for name in SEQUENCES:
            figures[f"{cell}_power_{name}_uw"] = power_uw(values, cell, name)
        holds = hold_leakage_nw(values, cell)
        for stored, power in holds.items():
            figures[f"{cell}_leakage_hold{stored}_nw"] = power
        if len(holds) == 2:
            figures[f"{cell}_leakage_nw"] = max(holds.values())
        # the storage node's level in each leakage window, reported and not judged
        for name in names[cell].get("storage", []):
            figures[f"{name}_mv"] = values[name] * 1e3
    if REFERENCE not in cells:
        return figures

    def worse(cell):
        both = [figures.get(f"{cell}_{kind}_ps") for kind in ("d_to_q", "e_to_q")]
        return None if None in both else max(both)

    for cell in CANDIDATES:
        if cell in cells:
            if worse(cell) is not None and worse(REFERENCE) is not None:
                figures[f"{cell}_delay_ratio"] = worse(cell) / worse(REFERENCE)
            figures[f"{cell}_power_ratio"] = (figures[f"{cell}_power_nominal_uw"]
                                              / figures[f"{REFERENCE}_power_nominal_uw"])
            if f"{cell}_leakage_nw" in figures and f"{REFERENCE}_leakage_nw" in figures:
                figures[f"{cell}_leakage_ratio"] = (figures[f"{cell}_leakage_nw"]
                                                    / figures[f"{REFERENCE}_leakage_nw"])
    return figures


def unfollowed(figures, cells=CELLS):
    """The delay figures left out because an output did not follow its edge."""
    return [f"{cell}_{kind}_ps" for cell in cells for kind in ("d_to_q", "e_to_q")
            if f"{cell}_{kind}_ps" not in figures]


def lost(figures, cells=CELLS):
    """(cell, stored bit) of the holds whose state was not kept, so that they give no leakage."""
    return [(cell, stored) for cell in cells for stored in (0, 1)
            if f"{cell}_leakage_hold{stored}_nw" not in figures]


def notes(figures, cells=CELLS):
    """The lines that name each figure left out and say why."""
    lines = [f"no {name}, because the output did not follow an edge within a period; its delay ratio "
             "is left out too" for name in unfollowed(figures, cells)]
    for cell, stored in lost(figures, cells):
        lines.append(f"no {cell}_leakage_hold{stored}_nw, because the stored {stored} was lost: the output "
                     "left a tenth of vdd from its rail in the leakage window")
    for cell in dict.fromkeys(cell for cell, _ in lost(figures, cells)):
        line = f"no {cell}_leakage_nw, because a stored state was lost"
        if cell == REFERENCE:
            line += "; every leakage ratio is left out too"
        elif cell in CANDIDATES:
            line += "; its leakage ratio is left out too"
        lines.append(line)
    return lines


def main(argv=None):
    """Print the deck (argument deck), or the figures of a log: the one named, else
    $SIGNOFF_DIR/run.log. Exits 1 with no figure when the log cannot be read."""
    argv = sys.argv[1:] if argv is None else argv
    status, figures = post("sequences", measure, argv, deck)
    for line in notes(figures) if figures is not None else ():
        print(f"sequences: {line}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
