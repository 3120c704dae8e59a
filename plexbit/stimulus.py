"""Stimulus of the candidate study: the paper's five sequences as PWL sources for ngspice.

Every source is ideal and feeds a sg13g2_buf_1. The enable is a 400 MHz clock at 50 % duty, high
first in each cycle, and D changes in the middle of the low phase before the cycle that stores it,
so that a latch is written at the rising enable edge and never races the closing one.
"""

PERIOD_NS = 2.5
EDGE_NS = 0.1

# single-edge flip-flop comparison paper, section Simulation, Table 1 and the activity list
SEQUENCES = {
    "nominal": "0100000000000000",
    "a0": "0000000000000000",
    "a018": "1111010110010000",
    "a05": "1100110011001100",
    "a1": "1010101010101010",
}


def bits(text):
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"not a bit sequence: {text!r}")
    return [int(b) for b in text]


def data_pwl(sequence, start_ns, vdd="vdd", period_ns=PERIOD_NS, edge_ns=EDGE_NS, initial=None):
    """PWL points for D: bit k is set from start + (k - 1/4) periods, in the low phase before cycle k.

    initial is the level before bit 0 (default: the first bit, so no edge is spent on it).
    """
    levels = bits(sequence)
    level = levels[0] if initial is None else initial
    points = [(0.0, level)]
    for k, bit in enumerate(levels):
        if bit == level:
            continue
        t = start_ns + (k - 0.25) * period_ns
        if t < points[-1][0] + edge_ns:
            raise ValueError(f"bit {k} of {sequence} comes before the sequence can start")
        points += [(t, level), (t + edge_ns, bit)]
        level = bit
    return pwl(points, vdd)


def enable_pulse(start_ns, cycles, vdd="vdd", period_ns=PERIOD_NS, edge_ns=EDGE_NS):
    """PULSE for E: high for the first half of each of `cycles` cycles from start_ns."""
    if cycles < 1:
        raise ValueError("an enable needs at least one cycle")
    high = period_ns / 2 - edge_ns
    return (f"pulse(0 {{{vdd}}} {start_ns:.10g}n {edge_ns:.10g}n {edge_ns:.10g}n {high:.10g}n "
            f"{period_ns:.10g}n {cycles})")


def pwl(points, vdd="vdd"):
    """PWL text from (ns, level) points, each level 0 or 1 of vdd.

    Times keep ten digits, because a hold of 10 us puts later edges past the six of %g.
    """
    body = " ".join(f"{t:.10g}n {{{vdd}*{level}}}" for t, level in points)
    return f"pwl({body})"
