"""Word slice bench: the text of its deck, and its figures from the ngspice log.

The deck runs one word of the library, px_wld_2 on eight px_bit_1, beside eight sg13g2_dlhq_1
on one shared GATE buffer. Both slices see the same ideal word clock and D through their own
sg13g2_buf_1 drivers, write the sequence 0100000000000000, follow D twice while transparent, and
then hold four states with the clock low. `measure` turns the printed edge delays, supply
charges and mean currents into each slice's worst delay, energy and worst leakage, and the three
ratios of the library slice over the kit slice.
"""

import sys

from plexbit.log import MeasureError, post, read_log, report, supply
from plexbit.sequences import WINDOW_PHASE, delay_line, writes
from plexbit.stimulus import EDGE_NS, PERIOD_NS, SEQUENCES, data_pwl, enable_pulse, pwl

SLICES = ("px", "dlhq")
LIBRARY, KIT = SLICES
BITS = 8
SEQUENCE = SEQUENCES["nominal"]

# timeline in clock cycles, cycle k starting at START_NS + k periods with the rising clock edge
START_NS = 2.5
LEAD = "0"
FIRST = len(LEAD)
TRANSPARENT = FIRST + len(SEQUENCE)
CLOCKED = TRANSPARENT + 2

# Holds in the order they are reached, each (stored bit, D): D moves between the first two and
# the last two with the clock low, and one more clock pulse stores the 1 for the last two.
HOLDS = ((0, 0), (0, 1), (1, 1), (1, 0))
HOLD_NS = 3000.0
LEAKAGE_NS = 100.0

# one bit in eight at the wrong level moves the outputs' mean by 1/8 of vdd
HOLD_TOLERANCE = 0.05

# Source edges are breakpoints, and the holds pass in steps of up to TMAX_NS. trtol=1 holds the
# energies within 1.5 % of a run with steps of at most 2 ps; xmu=0.45 is the sequences bench's cure
# for trapezoidal ringing in the nanowatt currents of a hold. After 3 us the worst hold of each
# slice leaks within 0.1 % of what it does after 10 us, and the others within 3 %.
TSTEP_NS = 0.01
TMAX_NS = 20.0
OPTIONS = "xmu=0.45 trtol=1"

# The steps that trtol=1 allows left delays 2 % long on the schematics and 3 % on ideal stand-ins
# (10 % at the default trtol), so a source on an open node puts a breakpoint every GRID_PS through
# each measured edge. That holds the delays within 0.2 % of the 2 ps run for a fifth to a third more
# run time; reltol=1e-4 does as well, but more than doubles it.
GRID_PS = 20
DELAY_WINDOW_NS = 1.0

SUPPLIES = {LIBRARY: ("buf", "wld", "cell"), KIT: ("buf", "cell")}
DRIVERS = ("buf", "wld")
STILL = ("wld", "cell")


def cycle_ns(k):
    return START_NS + k * PERIOD_NS


def hold_start_ns(h):
    """Start of hold h; the 1 is stored by a pulse at the start of the third."""
    return cycle_ns(CLOCKED) + h * HOLD_NS


def end_ns():
    return hold_start_ns(len(HOLDS))


def energy_window():
    """The sequence's 16 cycles, from WINDOW_PHASE of the cycle before the first, so that the
    window starts and ends with the clock low, D at 0 and every bit storing 0."""
    return cycle_ns(FIRST - 1 + WINDOW_PHASE), cycle_ns(FIRST + len(SEQUENCE) - 1 + WINDOW_PHASE)


def leakage_window(h):
    """The last LEAKAGE_NS of hold h, ending a period before the edge that ends the hold."""
    end = hold_start_ns(h + 1) - PERIOD_NS
    return end - LEAKAGE_NS, end


def hold_name(h):
    stored, d = HOLDS[h]
    return f"s{stored}d{d}"


def transparent_edge_ns(offset):
    """D's edge a quarter period into the high phase of transparent cycle offset, 0 or 1."""
    return cycle_ns(TRANSPARENT + offset) + PERIOD_NS / 4


def tail_pwl():
    """D after the sequence: a rise and a fall in the two transparent cycles, then the D level of
    each hold from its start."""
    points = [(0.0, 0)]
    changes = [(transparent_edge_ns(0), 1), (transparent_edge_ns(1), 0)]
    level = 0
    for h, (_, d) in enumerate(HOLDS):
        if d != level:
            changes.append((hold_start_ns(h), d))
            level = d
    for t, level in changes:
        points += [(t, 1 - level), (t + EDGE_NS, level)]
    return pwl(points)


def measured_edges_ns():
    """Source edges that start a measured delay: the rising clock of each write of the sequence,
    and D rising and falling in the transparent cycles."""
    return [cycle_ns(FIRST + cycle) for cycle, _ in writes(SEQUENCE, LEAD[-1])] + [
        transparent_edge_ns(offset) for offset in (0, 1)]


def grid_pwl():
    """Alternate 0 and 1 mV every GRID_PS from each measured edge for DELAY_WINDOW_NS."""
    steps = round(DELAY_WINDOW_NS * 1000 / GRID_PS)
    points = [f"{start + k * GRID_PS / 1000:.10g}n {k % 2}m" for start in measured_edges_ns()
              for k in range(steps + 1)]
    return f"pwl({' '.join(points)})"


def output(slice_name, k):
    return f"qb_{slice_name}{k}" if slice_name == LIBRARY else f"q_{slice_name}{k}"


def output_edge(slice_name, bit):
    """The edge of a bit's output as it takes the bit; px_bit_1's QB is inverted."""
    return "rise" if bool(bit) != (slice_name == LIBRARY) else "fall"


def slice_lines(slice_name):
    clock = f"ck_{slice_name}"
    lines = [f"* {slice_name}"]
    lines += [f"v{supply}_{slice_name} p{supply}_{slice_name} 0 {{vdd}}" for supply in SUPPLIES[slice_name]]
    lines.append(f"xckbuf_{slice_name} {clock} cksrc pbuf_{slice_name} 0 sg13g2_buf_1")
    if slice_name == LIBRARY:
        lines.append(f"xwld_{slice_name} {clock} wl_{slice_name} wlb_{slice_name} pwld_{slice_name} 0 px_wld_2")
    for k in range(BITS):
        d, q = f"d_{slice_name}{k}", output(slice_name, k)
        lines += [f"xdbuf_{slice_name}{k} dbuf_{slice_name}{k} dsrc pbuf_{slice_name} 0 sg13g2_buf_1",
                  f"vdpin_{slice_name}{k} dbuf_{slice_name}{k} {d} 0"]
        if slice_name == LIBRARY:
            lines.append(f"xbit_{slice_name}{k} {d} wl_{slice_name} wlb_{slice_name} {q} "
                         f"pcell_{slice_name} 0 px_bit_1")
        else:
            lines.append(f"xbit_{slice_name}{k} {q} {d} {clock} pcell_{slice_name} 0 sg13g2_dlhq_1")
        lines.append(f"xload_{slice_name}{k} y_{slice_name}{k} {q} pload 0 sg13g2_inv_1")
    return lines


def clock_delay_names(slice_name, k):
    """Clock to output of bit k, one for each write of the sequence."""
    return [f"t_{slice_name}{k}_ck{bit}" for _, bit in writes(SEQUENCE, LEAD[-1])]


def data_delay_names(slice_name, k):
    """D to output of bit k while transparent, D rising then falling."""
    return [f"t_{slice_name}{k}_d1", f"t_{slice_name}{k}_d0"]


def delay_names(slice_name, k):
    return clock_delay_names(slice_name, k) + data_delay_names(slice_name, k)


def energy_names(slice_name):
    return [f"q_{slice_name}_{supply}" for supply in SUPPLIES[slice_name]]


def still_supplies(slice_name):
    """The supplies whose current counts as leakage: px_wld_2's and the bits'."""
    return [supply for supply in STILL if supply in SUPPLIES[slice_name]]


def leakage_names(slice_name, h):
    """The supply currents of hold h, then the power into the D pins."""
    names = [f"i_{slice_name}_{supply}_{hold_name(h)}" for supply in still_supplies(slice_name)]
    return names + [f"p_{slice_name}_dpins_{hold_name(h)}"]


def level_name(slice_name, h):
    return f"o_{slice_name}_{hold_name(h)}"


def names_of(slice_name):
    names = [name for k in range(BITS) for name in delay_names(slice_name, k)]
    names += energy_names(slice_name)
    names += [name for h in range(len(HOLDS)) for name in leakage_names(slice_name, h)]
    return names + [level_name(slice_name, h) for h in range(len(HOLDS))]


def names():
    return ["supply_v"] + [name for slice_name in SLICES for name in names_of(slice_name)]


def measure_lines(slice_name):
    clock = f"ck_{slice_name}"
    lines = [f"* {slice_name}"]
    for k in range(BITS):
        d, q = f"d_{slice_name}{k}", output(slice_name, k)
        for (cycle, bit), name in zip(writes(SEQUENCE, LEAD[-1]), clock_delay_names(slice_name, k)):
            td = cycle_ns(FIRST + cycle)
            lines.append(delay_line(name, clock, "rise", q, output_edge(slice_name, bit), td))
        edges = zip(("rise", "fall"), (1, 0), data_delay_names(slice_name, k))
        for offset, (edge, bit, name) in enumerate(edges):
            lines.append(delay_line(name, d, edge, q, output_edge(slice_name, bit), transparent_edge_ns(offset)))
    start, end = energy_window()
    for supply, name in zip(SUPPLIES[slice_name], energy_names(slice_name)):
        lines.append(f".meas tran {name} integ i(v{supply}_{slice_name}) from={start:.10g}n to={end:.10g}n")
    dpins = " + ".join(f"v(d_{slice_name}{k})*i(vdpin_{slice_name}{k})" for k in range(BITS))
    for h in range(len(HOLDS)):
        start, end = leakage_window(h)
        window = f"from={start:.10g}n to={end:.10g}n"
        *currents, pins = leakage_names(slice_name, h)
        for supply, name in zip(still_supplies(slice_name), currents):
            lines.append(f".meas tran {name} avg i(v{supply}_{slice_name}) {window}")
        lines.append(f".meas tran {pins} avg par('{dpins}') {window}")
    outputs = " + ".join(f"v({output(slice_name, k)})" for k in range(BITS))
    for h in range(len(HOLDS)):
        lines.append(f".meas tran {level_name(slice_name, h)} find par('({outputs})/{BITS}') "
                     f"at={leakage_window(h)[1]:.10g}n")
    return lines


def deck():
    """The text of benches/word_slice.sp."""
    first, last = energy_window()
    header = f"""word_slice bench, written by python3 -m plexbit.word_slice deck

One word of px_wld_2 on eight px_bit_1 (slice px) beside eight sg13g2_dlhq_1 on one shared GATE
buffer (slice dlhq). The word clock and D are ideal sources, and every input reaches its cell
through sg13g2_buf_1: one for the clock of each slice, into px_wld_2's A or every GATE, and one
for the D of each bit. Each QB and each Q carries one sg13g2_inv_1 on vload. No wire is drawn
between the cells of a slice.

Cycle k starts at {START_NS:g} ns + k * {PERIOD_NS:g} ns with the clock's rising edge, and the clock
is high for {PERIOD_NS / 2:g} ns. Cycle 0 stores 0 and cycles {FIRST} to {TRANSPARENT - 1} write {SEQUENCE}.
D changes in the middle of the low phase before the cycle that stores it, never with the closing
edge: the shared GATE buffer reaches the kit latches some tens of ps after a D buffer, and they
would take the new D. In cycles {TRANSPARENT} and {TRANSPARENT + 1} D rises and falls a quarter period into
the high phase.

Delay: every bit of both slices, each output to its own vdd/2 crossing (QB falls where Q rises).
Clock to output runs from the rising clock at the clock buffer's output (A of px_wld_2, GATE of
the kit latches) to the output, on the writes of 1 and of 0 in cycles {FIRST + 1} and {FIRST + 2}, with D
settled since the low phase before. D to output runs from D at the bit's pin, rising and falling,
while the latch is transparent. The closing edge moves no output and is not measured. A slice's
delay is the worst of the four delays of its eight bits.

Energy: the charge from each slice's supplies over the 16 cycles of the sequence, from {first:g} ns
to {last:g} ns, times vdd. vbuf_S feeds the slice's nine buffers, vwld_px feeds px_wld_2 and vcell_S
the bits. The load inverters on vload are not counted; they are the same in both slices.

Leakage: the clock stays low from cycle {CLOCKED} on, through four holds of {HOLD_NS:g} ns, each a stored
bit and a D level: {", ".join(f"{stored} and {d}" for stored, d in HOLDS)}. A hold's leakage is the mean over
{LEAKAGE_NS:g} ns, ending a period before the hold does, of the supply current of px_wld_2 and the bits,
or of the kit latches, times vdd, plus the power into the D pins through vdpin_Sk, since an input
gate that is off leaks from D into its storage node. The clock pins are at 0 V and take no power.
A slice's leakage is its worst hold. The mean of its eight outputs at the end of each window shows
that every bit kept its value."""
    lines = [f"* {line}".rstrip() for line in header.split("\n")] + [
             "",
             "vload pload 0 {vdd}",
             "",
             "* D is the sequence and the tail, as two sources in series",
             f"vdseq dsrc dtail {data_pwl(LEAD + SEQUENCE, START_NS)}",
             f"vdtail dtail 0 {tail_pwl()}",
             "",
             "* the clock runs to the end of the transparent cycles, and pulses once more to store 1",
             f"vckrun cksrc ckstore {enable_pulse(START_NS, CLOCKED)}",
             f"vckstore ckstore 0 {enable_pulse(hold_start_ns(HOLDS.index((1, 1))), 1)}",
             ""]
    for slice_name in SLICES:
        lines += slice_lines(slice_name) + [""]
    lines += [f"* time points every {GRID_PS} ps through each measured edge, see plexbit/word_slice.py",
              f"vgrid grid 0 {grid_pwl()}",
              "rgrid grid 0 1k",
              "",
              "* short steps at the edges, long ones through the holds",
              f".option {OPTIONS}",
              f".tran {TSTEP_NS:g}n {end_ns():.10g}n 0 {TMAX_NS:g}n",
              "",
              f".meas tran supply_v find v(pload) at={START_NS:g}n"]
    for slice_name in SLICES:
        lines += measure_lines(slice_name)
    lines += ["", "* one ngspice thread; in batch mode this block runs before the .tran",
              ".control", "set num_threads=1", ".endc"]
    return "\n".join(lines + [".end", ""])


# reading the log

def delay_ps(values, slice_name):
    """(clock to output, D to output, worst) in ps over the slice's eight bits. A delay must be
    positive and end while the latch is still transparent."""
    worst = []
    for kind, open_ns in ((clock_delay_names, PERIOD_NS / 2), (data_delay_names, PERIOD_NS / 4)):
        delays = []
        for name in [name for k in range(BITS) for name in kind(slice_name, k)]:
            delay = values[name]
            if delay <= 0:
                raise MeasureError(f"{name} = {delay:.6g} s: the output moved before its cause")
            if delay >= open_ns * 1e-9:
                raise MeasureError(f"{name} = {delay:.6g} s: the output did not follow within the "
                                   f"{open_ns:g} ns left of the high phase")
            delays.append(delay * 1e12)
        worst.append(max(delays))
    return worst[0], worst[1], max(worst)


def energy_fj(values, slice_name):
    """(drivers, total) energy in fJ from the slice's supplies over the sequence."""
    vdd = supply(values)
    parts = {}
    for supply_name, name in zip(SUPPLIES[slice_name], energy_names(slice_name)):
        parts[supply_name] = -vdd * values[name] * 1e15
    total = sum(parts.values())
    if total <= 0:
        raise MeasureError(f"{slice_name} drew {total:.6g} fJ over the sequence, which is no energy "
                           "from its supplies")
    return sum(parts[name] for name in DRIVERS if name in parts), total


def check_holds(values, slice_name):
    """Every bit's output at the end of each hold must be at the level of the stored bit, so that
    the leakage is that of the state named."""
    vdd = supply(values)
    for h, (stored, _) in enumerate(HOLDS):
        expected = 1 - stored if slice_name == LIBRARY else stored
        level = values[level_name(slice_name, h)] / vdd
        if abs(level - expected) > HOLD_TOLERANCE:
            raise MeasureError(f"{slice_name} outputs average {level:.3g} vdd at the end of hold "
                               f"{hold_name(h)}, not {expected}: the bits did not hold what was written")


def hold_nw(values, slice_name, h):
    vdd = supply(values)
    *currents, pins = leakage_names(slice_name, h)
    return (-vdd * sum(values[name] for name in currents) + values[pins]) * 1e9


def leakage_nw(values, slice_name):
    """The worst hold's static power, in nW."""
    holds = [hold_nw(values, slice_name, h) for h in range(len(HOLDS))]
    if max(holds) <= 0:
        raise MeasureError(f"{slice_name} leaks {max(holds):.6g} nW, which is no power from its supplies")
    return max(holds)


def measure(text):
    """{figure: value} of both slices in ps, fJ and nW, and the three ratios of px over dlhq.
    Anything that cannot be read raises MeasureError."""
    values = read_log(text, names())
    figures = {}
    for slice_name in SLICES:
        check_holds(values, slice_name)
        clock, data, worst = delay_ps(values, slice_name)
        drivers, total = energy_fj(values, slice_name)
        figures[f"{slice_name}_clock_to_out_ps"] = clock
        figures[f"{slice_name}_d_to_out_ps"] = data
        figures[f"{slice_name}_delay_ps"] = worst
        figures[f"{slice_name}_driver_energy_fj"] = drivers
        figures[f"{slice_name}_energy_fj"] = total
        for h in range(len(HOLDS)):
            figures[f"{slice_name}_leakage_{hold_name(h)}_nw"] = hold_nw(values, slice_name, h)
        figures[f"{slice_name}_leakage_nw"] = leakage_nw(values, slice_name)
    for kind, unit in (("delay", "ps"), ("energy", "fj"), ("leakage", "nw")):
        figures[f"{kind}_ratio"] = figures[f"{LIBRARY}_{kind}_{unit}"] / figures[f"{KIT}_{kind}_{unit}"]
    return figures


def main(argv=None):
    """Print the deck (argument deck), or the figures of a log: the one named, else
    $SIGNOFF_DIR/run.log. Exits 1 with no figure when the log cannot be read."""
    argv = sys.argv[1:] if argv is None else argv
    return post("word_slice", measure, argv, deck)[0]


if __name__ == "__main__":
    sys.exit(main())
