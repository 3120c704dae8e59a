"""Read-port bench: the figures of benches/rdrv_bitline.sp, from its ngspice log.

The deck holds px_rdrv_1 (tag r) and sg13g2_einvn_2 (tag k) off with A at 0 and at 1 and ramps Z
from a source, and drives each cell's bitline with the idle drivers' A at 0, at 1 and mixed. Here
the charges become capacitances, the worst of each cell's states and edges is taken, and the two
ratios that the specification bounds are formed, px_rdrv_1 over sg13g2_einvn_2. The ratio with the
idle inputs mixed is printed beside them and bounds nothing.
"""

import sys

from plexbit.log import MeasureError, post, read_log, supply

CELLS = {"rdrv": "r", "einvn": "k"}
STATES = (0, 1)
RAMPS = ("rise", "fall")
EDGES = ("zrise", "zfall")
HALF_PERIOD_S = 2.5e-9


def names():
    found = ["supply_v"]
    for tag in CELLS.values():
        found += [f"q_{tag}{a}_{ramp}" for a in STATES for ramp in RAMPS]
        found += [f"t_{tag}{a}_{edge}" for a in STATES + ("m",) for edge in EDGES]
    return found


def off_cap_ff(values, tag, vdd):
    """Largest charge over swing of the cell's Z, over both A states and both ramps. The source
    gives charge on the rising ramp and takes it back on the falling one."""
    caps = []
    for a in STATES:
        for ramp, sense in zip(RAMPS, (-1, 1)):
            cap = sense * values[f"q_{tag}{a}_{ramp}"] / vdd * 1e15
            if cap <= 0:
                raise MeasureError(f"q_{tag}{a}_{ramp} has the wrong sign for a capacitance")
            caps.append(cap)
    return max(caps)


def edge_ps(values, tag, edge, states=STATES):
    """The slower of the idle states for one Z edge."""
    delays = [values[f"t_{tag}{a}_{edge}"] for a in states]
    if min(delays) <= 0:
        raise MeasureError(f"Z moved before A for t_{tag}*_{edge}: {delays}")
    if max(delays) >= HALF_PERIOD_S:
        raise MeasureError(f"Z did not follow A within half a period for t_{tag}*_{edge}: {delays}")
    return max(delays) * 1e12


def measure(text):
    """{figure: value}: each cell's off capacitance in fF and Z edges in ps, and the two ratios."""
    values = read_log(text, names())
    vdd = supply(values)
    figures = {}
    for cell, tag in CELLS.items():
        figures[f"{cell}_off_cap_ff"] = off_cap_ff(values, tag, vdd)
        for edge in EDGES:
            figures[f"{cell}_{edge}_ps"] = edge_ps(values, tag, edge)
        figures[f"{cell}_delay_ps"] = max(figures[f"{cell}_{edge}_ps"] for edge in EDGES)
        figures[f"{cell}_mixed_delay_ps"] = max(edge_ps(values, tag, edge, ("m",)) for edge in EDGES)
    figures["off_cap_ratio"] = figures["rdrv_off_cap_ff"] / figures["einvn_off_cap_ff"]
    figures["delay_ratio"] = figures["rdrv_delay_ps"] / figures["einvn_delay_ps"]
    figures["mixed_delay_ratio"] = figures["rdrv_mixed_delay_ps"] / figures["einvn_mixed_delay_ps"]
    return figures


def main(argv=None):
    """Print the figures of the log named, else of $SIGNOFF_DIR/run.log; exit 1 with none when
    the log cannot be read."""
    argv = sys.argv[1:] if argv is None else argv
    return post("rdrv_bitline", measure, argv)[0]


if __name__ == "__main__":
    sys.exit(main())
