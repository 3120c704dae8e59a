"""Survival benches of the candidate study: the two decks, and the figures read back from their data.

`python3 -m plexbit.survival` writes benches/survival.sp and benches/survival_mismatch.sp, which
share one hold section, and the survival deck runs its three parts one after another with
alterparam and reset. benches/survival.py hands each run folder to `figures`, which judges the
stored bits, the writes, the hold and the hold margin of each candidate on the level of QB. Anything
it cannot read raises SurvivalError, so a broken run gives a non-zero exit and no figure.
"""

import bisect
import math
import sys
from pathlib import Path

from plexbit.stimulus import EDGE_NS, PERIOD_NS, SEQUENCES, bits, data_pwl, enable_pulse, pwl

CANDIDATES = ("tgff", "passff", "piff", "aeff", "lvff", "nedff")
SNM_LIMIT_MV = 120.0

# A stored level is judged on QB, which must stay within this fraction of the supply of its rail.
# S is not judged, because a single-device feedback (nedff, lvff) leaves it a threshold off its
# rail by design, while a latch with no feedback can rest S on the right side of vdd/2 with QB
# near mid-rail.
QB_BAND = 0.10

DECKS = {"survival": "benches/survival.sp", "survival_mismatch": "benches/survival_mismatch.sp"}
HOLD_FILE = "survival_hold.txt"
STORES_FILE = "survival_stores.txt"
SNM_FILE = "survival_snm.txt"

# timeline in ns: the hold instances are written by two enable pulses from START_NS, hold for
# HOLD_NS with D still, then see TOGGLE_CYCLES of D toggling; the sequences run on their own from START_NS
START_NS = 1.0
HOLD_NS = 10000.0
TOGGLE_CYCLES = 16
SAMPLE_BEFORE_NS = 0.05
SNM_STEPS = 250
HOLD_STEP_NS = 100
HOLD_MAX_STEP_NS = 1000
STORES_STEP_NS = 1

STORED = (0, 1)


class SurvivalError(Exception):
    """The survival data are missing, short or unreadable."""


def hold_start_ns():
    """D returns to the opposite level after the last write, and the hold starts."""
    return START_NS + 1.75 * PERIOD_NS


def toggle_ns():
    return hold_start_ns() + HOLD_NS


def hold_end_ns():
    return toggle_ns() + TOGGLE_CYCLES * PERIOD_NS


def stores_end_ns():
    return START_NS + max(map(len, SEQUENCES.values())) * PERIOD_NS


def sample_times_ns(count):
    """When QB of each stored bit is read: the end of the cycle's low phase, before the next enable."""
    return [START_NS + (k + 1) * PERIOD_NS - SAMPLE_BEFORE_NS for k in range(count)]


def write_checks_ns(value):
    """(time, level written) at the end of each write's cycle, before D moves: the opposite, then value."""
    return [(START_NS + 0.75 * PERIOD_NS - SAMPLE_BEFORE_NS, 1 - value),
            (hold_start_ns() - SAMPLE_BEFORE_NS, value)]


# deck text

def _latch(cell, name, d_source, e_source, s_net, qb_net):
    """One candidate with a kit buffer on each input, a kit inverter for E_B and one on QB."""
    return [
        f"xbd_{name} d_{name} {d_source} vdd 0 sg13g2_buf_1",
        f"xbe_{name} e_{name} {e_source} vdd 0 sg13g2_buf_1",
        f"xie_{name} eb_{name} e_{name} vdd 0 sg13g2_inv_1",
        f"x{name} d_{name} e_{name} eb_{name} {s_net} {qb_net} vdd 0 {cell}_latch",
        f"xld_{name} ld_{name} {qb_net} vdd 0 sg13g2_inv_1",
    ]


def hold_data_points(value):
    """D of the instance that stores value: the opposite, the value, then the opposite while it holds."""
    other = 1 - value
    points = [(0.0, other)]
    for t, level in ((START_NS + 0.75 * PERIOD_NS, value), (hold_start_ns(), other)):
        points += [(t, 1 - level), (t + EDGE_NS, level)]
    level = other
    for k in range(TOGGLE_CYCLES):
        t = toggle_ns() + k * PERIOD_NS
        points += [(t, level), (t + EDGE_NS, 1 - level)]
        level = 1 - level
    return points


def hold_section(candidates=CANDIDATES):
    lines = [
        "* hold: the opposite value then the value written at 400 MHz, 10 us with E low and D opposite,",
        "* then 16 cycles of D toggling at 400 MHz",
        f"vhold_e hold_e_src 0 {enable_pulse(START_NS, 2)}",
    ]
    for value in STORED:
        lines.append(f"vhold_d{value} hold_d{value}_src 0 {pwl(hold_data_points(value))}")
    for cell in candidates:
        for value in STORED:
            name = f"hold{value}_{cell}"
            lines += _latch(cell, name, f"hold_d{value}_src", "hold_e_src", f"s_{name}", f"qb_{name}")
    return lines


def hold_vectors(candidates=CANDIDATES):
    return [f"{net}_hold{value}_{cell}" for cell in candidates for value in STORED for net in ("s", "qb")]


def stores_section(candidates=CANDIDATES):
    lines = [
        "* stores: the five sequences of the single-edge flip-flop comparison paper, section Simulation,",
        "* with D changing in the middle of the enable's low phase",
        f"vstore_e store_e_src 0 {enable_pulse(START_NS, 16)}",
    ]
    for sequence, text in SEQUENCES.items():
        lines.append(f"vstore_{sequence} store_{sequence}_src 0 {data_pwl(text, START_NS)}")
    for cell in candidates:
        for sequence in SEQUENCES:
            name = f"store_{cell}_{sequence}"
            lines += _latch(cell, name, f"store_{sequence}_src", "store_e_src", f"s_{name}", f"qb_{name}")
    return lines


def stores_vectors(candidates=CANDIDATES):
    return [f"qb_store_{cell}_{sequence}" for cell in candidates for sequence in SEQUENCES]


def snm_section(candidates=CANDIDATES):
    """Per candidate, one instance with S forced (QB = F(S)) and one with QB forced (S = G(QB)) per lobe.

    Both forcing sources follow vsnm, which the dc sweep runs from 0 to 1, and E is low. The lobe of
    a stored 0 is taken with D = 1 and that of a stored 1 with D = 0. With S forced, D reaches QB
    through nothing, so one forward instance serves both lobes.
    """
    lines = [
        "* hold static noise margin: E low, D at the level opposite the stored one",
        "vsnm snm 0 0",
        "vsnm_lo snm_lo 0 0",
        "vsnm_hi snm_hi 0 {vdd}",
    ]
    for cell in candidates:
        forward = f"snmf_{cell}"
        lines.append(f"e{forward} s_{forward} 0 snm 0 {{vdd}}")
        lines += _latch(cell, forward, "snm_lo", "snm_lo", f"s_{forward}", f"qb_{forward}")
        for value in STORED:
            back = f"snmg{value}_{cell}"
            lines.append(f"e{back} qb_{back} 0 snm 0 {{vdd}}")
            d_source = "snm_hi" if value == 0 else "snm_lo"
            lines += _latch(cell, back, d_source, "snm_lo", f"s_{back}", f"qb_{back}")
    return lines


def snm_vectors(candidates=CANDIDATES):
    vectors = []
    for cell in candidates:
        vectors += [f"s_snmf_{cell}", f"qb_snmf_{cell}"]
        vectors += [f"{net}_snmg{value}_{cell}" for value in STORED for net in ("qb", "s")]
    return vectors


def _save(vectors):
    vectors = ["vdd", *vectors]
    return [".save " + " ".join(f"v({vector})" for vector in vectors[i:i + 6])
            for i in range(0, len(vectors), 6)]


def deck(bench, candidates=CANDIDATES):
    """The text of one bench's deck."""
    if bench not in DECKS:
        raise SurvivalError(f"no survival bench {bench!r}")
    lines = [f"* {bench} bench of the candidate study, written by python3 -m plexbit.survival", "",
             "vdd vdd 0 {vdd}", ""]
    # Every source edge is a breakpoint, so a loose bound on the step costs no accuracy at the edges
    # and lets the still part of the hold pass in a few steps.
    hold_run = [f"tran {HOLD_STEP_NS:.10g}n {hold_end_ns():.10g}n 0 {HOLD_MAX_STEP_NS:.10g}n",
                f"wrdata {HOLD_FILE} all"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    if bench == "survival_mismatch":
        lines += hold_section(candidates) + _save(hold_vectors(candidates))
        return "\n".join(lines + [""] + control + hold_run + [".endc", "", ".end", ""])
    lines += [".param survival_part = 0", ".if (survival_part == 0)", ""]
    lines += hold_section(candidates) + _save(hold_vectors(candidates))
    lines += ["", ".elseif (survival_part == 1)", ""]
    lines += stores_section(candidates) + _save(stores_vectors(candidates))
    lines += ["", ".else", ""]
    lines += snm_section(candidates) + _save(snm_vectors(candidates))
    lines += ["", ".endif", ""]
    lines += control + hold_run
    lines += ["alterparam survival_part = 1", "reset",
              f"tran {STORES_STEP_NS:.10g}n {stores_end_ns():.10g}n", f"wrdata {STORES_FILE} all"]
    lines += ["alterparam survival_part = 2", "reset",
              f"dc vsnm 0 1 {1 / SNM_STEPS:.10g}", f"wrdata {SNM_FILE} all"]
    return "\n".join(lines + [".endc", "", ".end", ""])


def write_decks(root="."):
    for bench, path in DECKS.items():
        (Path(root) / path).write_text(deck(bench))


# reading the data

class Table(dict):
    """{vector name: column} of one wrdata file, with its scale (time or the swept source) and path."""

    def __init__(self, path, names, columns):
        super().__init__()
        for name, values in zip(names, columns):
            self.setdefault(name, values)
        self.path, self.scale = path, columns[0]

    def column(self, name):
        if name not in self:
            raise SurvivalError(f"{self.path} has no vector {name}")
        return self[name]

    def at(self, name, x):
        """The vector interpolated at x of the scale, which must lie inside the data."""
        scale, values = self.scale, self.column(name)
        if not scale[0] <= x <= scale[-1]:
            raise SurvivalError(f"{self.path}: {name} is wanted at {x:.6g}, outside the data "
                                f"({scale[0]:.6g} to {scale[-1]:.6g})")
        i = min(bisect.bisect_right(scale, x), len(scale) - 1)
        x0, x1, y0, y1 = scale[i - 1], scale[i], values[i - 1], values[i]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def read_table(path):
    """The Table of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SurvivalError(f"{path}: no such file, so the deck did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SurvivalError(f"{path} is empty")
    names = [_vector_name(word) for word in lines[0]]
    if len(lines) < 3:
        raise SurvivalError(f"{path} holds {len(lines) - 1} rows of data, too few to read")
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise SurvivalError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        for values, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise SurvivalError(f"{path}, line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise SurvivalError(f"{path}, line {number}: {word} is not a finite number")
            values.append(value)
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise SurvivalError(f"{path}: the scale {names[0]} does not rise steadily")
    return Table(path, names, columns)


def _vector_name(word):
    word = word.lower()
    return word[2:-1] if word.startswith("v(") and word.endswith(")") else word


def supply(table):
    """vdd as the deck saved it, so that no corner needs to be told."""
    levels = table.column("vdd")
    if min(levels) <= 0 or max(levels) - min(levels) > 1e-6:
        raise SurvivalError(f"{table.path}: the supply vdd is not one steady positive level")
    return levels[0]


# figures

def level_margin(level, band, high, vdd):
    """How far in V a level is inside the band at its rail. A level beyond the rail only gains."""
    toward_other = vdd - level if high else level
    return band * vdd - toward_other


def qb_margin(qb, stored, vdd):
    """Margin in V of QB for a stored bit: QB rests high on a stored 0 and low on a stored 1."""
    return level_margin(qb, QB_BAND, stored == 0, vdd)


def stores(table, cell, vdd):
    """(1 or 0, least margin in mV of QB inside its band) over every bit of the sequences."""
    worst = math.inf
    for sequence, text in SEQUENCES.items():
        levels = bits(text)
        for bit, t in zip(levels, sample_times_ns(len(levels))):
            worst = min(worst, qb_margin(table.at(f"qb_store_{cell}_{sequence}", t * 1e-9), bit, vdd))
    return int(worst > 0), worst * 1e3


def writes(table, cell, vdd):
    """(1 or 0, least margin in mV of QB inside its band) after each of the two writes of both
    hold instances, the opposite value first."""
    least = math.inf
    for value in STORED:
        for t, level in write_checks_ns(value):
            least = min(least, qb_margin(table.at(f"qb_hold{value}_{cell}", t * 1e-9), level, vdd))
    return int(least > 0), least * 1e3


def holds(table, cell, vdd):
    """(1 or 0, least margin in mV of QB inside its band) of both hold instances, at every point from
    the start of the hold to the end of the toggling, so that the dips that D's edges couple in count
    as well as the slow loss of a leaking node."""
    scale, start, end = table.scale, hold_start_ns() * 1e-9, hold_end_ns() * 1e-9
    if scale[0] > start or scale[-1] < end:
        raise SurvivalError(f"{table.path}: the data run from {scale[0]:.6g} to {scale[-1]:.6g} s, "
                            f"and the hold from {start:.6g} to {end:.6g} s")
    least = math.inf
    for value in STORED:
        name = f"qb_hold{value}_{cell}"
        levels = [table.at(name, start), table.at(name, end)]
        levels += [level for t, level in zip(scale, table.column(name)) if start <= t <= end]
        least = min(least, *(qb_margin(level, value, vdd) for level in levels))
    return int(least > 0), least * 1e3


def storage_levels(table, cell):
    """{figure: S in mV} of both hold instances after the write and at the end of the hold."""
    found = {}
    for value in STORED:
        name = f"s_hold{value}_{cell}"
        written_ns = write_checks_ns(value)[-1][0]
        found[f"{cell}_s{value}_written_mv"] = table.at(name, written_ns * 1e-9) * 1e3
        found[f"{cell}_s{value}_held_mv"] = table.at(name, hold_end_ns() * 1e-9) * 1e3
    return found


def hold_figures(table, cell, vdd, verdict):
    """The write and hold figures of one candidate, the verdict named as its bench names it.

    The verdict needs both writes and the whole hold. Its margin is the hold's own, so that a lost
    write (writes 0) and a lost hold (writes 1, verdict 0) are told apart.
    """
    written, written_mv = writes(table, cell, vdd)
    held, held_mv = holds(table, cell, vdd)
    found = {f"{cell}_writes": written, f"{cell}_writes_mv": written_mv,
             verdict: int(written and held), f"{verdict}_mv": held_mv}
    found.update(storage_levels(table, cell))
    return found


def lobe_margin(forced, response, back_forced, back_response, value):
    """Hold margin in V of one lobe of the butterfly, the greatest side of a square inside it.

    forced and response give QB = F(S) (S forced), back_forced and back_response give S = G(QB)
    (QB forced), both in rising order of the forced node. Along each line QB = S + c the side of the
    largest square with its diagonal on the line is the distance in S between the two curves, which
    is positive inside the lobe of a stored 0 (c above the metastable point) when S on F lies right
    of S on G, and inside the lobe of a stored 1 when it lies left of it. A missing lobe gives a
    margin of zero or less.
    """
    c_forward = [q - s for s, q in zip(forced, response)]
    c_back = [q - s for q, s in zip(back_forced, back_response)]
    if any(b >= a for a, b in zip(c_forward, c_forward[1:])):
        raise SurvivalError("QB = F(S) rises faster than S somewhere, so it is no inverting curve")
    if any(b <= a for a, b in zip(c_back, c_back[1:])):
        raise SurvivalError("S = G(QB) rises faster than QB somewhere, so it is no inverting curve")
    low = max(c_forward[-1], c_back[0])
    high = min(c_forward[0], c_back[-1])
    if low > high:
        raise SurvivalError("the two curves of the butterfly share no diagonal")
    forward_s = _along(c_forward[::-1], forced[::-1])
    back_s = _along(c_back, back_response)
    lines = sorted({low, high, *(c for c in c_forward + c_back if low <= c <= high)})
    gaps = [forward_s(c) - back_s(c) for c in lines]
    split = _metastable(lines, gaps)
    if value == 0:
        return max(gap for c, gap in zip(lines, gaps) if c >= split) if split < high else gaps[-1]
    return max(-gap for c, gap in zip(lines, gaps) if c <= split) if split > low else -gaps[0]


def _along(keys, values):
    def at(key):
        i = min(max(bisect.bisect_left(keys, key), 1), len(keys) - 1)
        k0, k1 = keys[i - 1], keys[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (key - k0) / (k1 - k0)
    return at


def _metastable(lines, gaps):
    """The diagonal through the metastable point: where the gap turns from the 1 lobe to the 0 lobe.

    With one lobe missing there is no such point, and the lobes are split at QB = S (c = 0).
    """
    found = [c0 - g0 * (c1 - c0) / (g1 - g0)
             for c0, c1, g0, g1 in zip(lines, lines[1:], gaps, gaps[1:]) if g0 < 0 <= g1]
    if not found:
        return min(max(0.0, lines[0]), lines[-1])
    return min(found, key=abs)


def snm(table, cell):
    """(lobe of a stored 0, lobe of a stored 1) hold margins in mV."""
    forced, response = table.column(f"s_snmf_{cell}"), table.column(f"qb_snmf_{cell}")
    margins = []
    for value in STORED:
        back_forced = table.column(f"qb_snmg{value}_{cell}")
        back_response = table.column(f"s_snmg{value}_{cell}")
        try:
            margins.append(lobe_margin(forced, response, back_forced, back_response, value) * 1e3)
        except SurvivalError as problem:
            raise SurvivalError(f"{table.path}, {cell} lobe {value}: {problem}") from None
    return tuple(margins)


def survivors(figures, candidates=CANDIDATES):
    """Candidates that store, retain and hold at least SNM_LIMIT_MV at this corner.

    The mismatch hold test is another bench's, run once a sample, so it cannot enter this count.
    """
    return sum(figures[f"{cell}_stores"] == 1 and figures[f"{cell}_retains"] == 1
               and figures[f"{cell}_hold_snm_mv"] >= SNM_LIMIT_MV for cell in candidates)


def figures(bench, folder, candidates=CANDIDATES):
    """{name: value} of one run of a bench, from the data that its deck wrote into folder."""
    if bench not in DECKS:
        raise SurvivalError(f"no survival bench {bench!r}")
    folder = Path(folder)
    hold = read_table(folder / HOLD_FILE)
    vdd = supply(hold)
    found = {}
    if bench == "survival_mismatch":
        for cell in candidates:
            found.update(hold_figures(hold, cell, vdd, f"{cell}_holds_both"))
        return found
    sequences, butterfly = read_table(folder / STORES_FILE), read_table(folder / SNM_FILE)
    for table in sequences, butterfly:
        if abs(supply(table) - vdd) > 1e-6:
            raise SurvivalError(f"{table.path} was run at another supply than {hold.path}")
    for cell in candidates:
        found[f"{cell}_stores"], found[f"{cell}_stores_mv"] = stores(sequences, cell, vdd)
        found.update(hold_figures(hold, cell, vdd, f"{cell}_retains"))
        found[f"{cell}_snm0_mv"], found[f"{cell}_snm1_mv"] = snm(butterfly, cell)
        found[f"{cell}_hold_snm_mv"] = min(found[f"{cell}_snm0_mv"], found[f"{cell}_snm1_mv"])
    found["survivors"] = survivors(found, candidates)
    return found


def report(found):
    return "".join(f"{name} = {value:.6g}\n" for name, value in found.items())


def notes(found, candidates=CANDIDATES):
    """One line for each candidate that lost a write or a hold, for the post script to print beside
    the figures."""
    lines = []
    for cell in candidates:
        verdict = f"{cell}_retains" if f"{cell}_retains" in found else f"{cell}_holds_both"
        if not found[f"{cell}_writes"]:
            lines.append(f"{cell} did not write its values: after a write QB stood "
                         f"{-found[f'{cell}_writes_mv']:.0f} mV further from its rail than a tenth of vdd")
        elif not found[verdict]:
            lines.append(f"{cell} lost a written value in the hold: QB went "
                         f"{-found[f'{verdict}_mv']:.0f} mV further from its rail than a tenth of vdd")
    return lines


if __name__ == "__main__":
    write_decks(sys.argv[1] if len(sys.argv) > 1 else ".")
