"""Hold bench of px_bit_1: the figures on synthetic data, and the deck on the schematic."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kitdeck import run_kit_deck
from plexbit import bit_hold, survival
from plexbit.stimulus import PERIOD_NS
from plexbit.survival import START_NS, STORED, hold_end_ns, hold_start_ns, toggle_ns

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2
STEP = 1e-6


def snm_limit_mv():
    spec = tomllib.loads((ROOT / "signoff" / "plexbit.limits.toml").read_text())
    row, = (row for row in spec["spec"] if row["name"] == "bit_hold_snm")
    return row["min"]


# synthetic wrdata files

def write_data(path, scale_name, scale, columns):
    names = [scale_name, "vdd", *columns]
    rows = [" ".join(f"{value:.10e}" for value in (x, VDD, *(column[i] for column in columns.values())))
            for i, x in enumerate(scale)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def hold_data(path, drift=None, unwritten=None, kick=None):
    """QB and ns of both instances at their rails, written and held as the deck writes them.

    drift = (value, node, level) moves that node of the instance storing value to level, in
    fractions of VDD, by the end of the still hold, and keeps it there. unwritten = (value, write)
    leaves the instance storing value at its earlier level through that write (0 the opposite, 1
    the value). kick = (value, node, level) takes that node to level for 0.2 ns just after the
    first D edge of the toggling, and back.
    """
    between = START_NS + PERIOD_NS
    edge = toggle_ns()
    times = [0.0, between - 0.1, between + 0.1, hold_start_ns(), edge, edge + 0.1, edge + 0.2,
             hold_end_ns()]
    columns = {}
    for value in STORED:
        stored = [1 - value, 1 - value, value, value, value, value, value, value]
        if unwritten == (value, 0):
            stored[:2] = [value, value]
        if unwritten == (value, 1):
            stored[2:] = [1 - value] * 6
        ns = [VDD * level for level in stored]
        qb = [VDD - level for level in ns]
        if drift and drift[0] == value:
            node = ns if drift[1] == "ns" else qb
            node[4:] = [VDD * drift[2]] * 4
        if kick and kick[0] == value:
            node = ns if kick[1] == "ns" else qb
            node[5] = VDD * kick[2]
        columns[f"qb_hold{value}"] = qb
        columns[f"xhold{value}.ns"] = ns
    write_data(path, "time", [t * 1e-9 for t in times], columns)


def step(x, at):
    """An inverter that switches from VDD to 0 between at and at + STEP."""
    return VDD if x <= at else 0.0 if x >= at + STEP else VDD * (at + STEP - x) / STEP


def snm_data(path, margins):
    """Step-like butterflies whose lobes are the given margins in mV, stored 0 then stored 1.

    The forward inverter switches at vdd/2, so the lobe of a stored 0 is min(vdd/2, vdd - t0) and
    that of a stored 1 is min(vdd/2, t1), with t0 and t1 where the two feedback curves switch.
    """
    switch = (VDD - margins[0] / 1e3, margins[1] / 1e3)
    corners = {VDD / 2, *switch}
    grid = {i * VDD / 1200 for i in range(1201)} | corners | {c + STEP for c in corners}
    forced = sorted({round(x, 9) for x in grid})
    columns = {"xsnmf.ns": forced, "qb_snmf": [step(x, VDD / 2) for x in forced]}
    for value in STORED:
        columns[f"qb_snmg{value}"] = forced
        columns[f"xsnmg{value}.ns"] = [step(y, switch[value]) for y in forced]
    write_data(path, "v-sweep", [x / VDD for x in forced], columns)


def run_folder(folder, margins=(400, 400), **hold):
    hold_data(folder / bit_hold.HOLD_FILE, **hold)
    snm_data(folder / bit_hold.SNM_FILE, margins)
    return folder


# the figures

def test_clean_data(tmp_path):
    found = bit_hold.figures(run_folder(tmp_path))
    assert (found["writes"], found["holds_both"]) == (1, 1)
    assert found["retention_mv"] == pytest.approx(bit_hold.NS_BAND * VDD * 1e3)
    assert found["snm_mv"] == pytest.approx(400, abs=0.01)


@pytest.mark.parametrize("margin, met", [(119.6, False), (120.4, True)])
@pytest.mark.parametrize("lobe", [0, 1])
def test_snm_at_the_limit(tmp_path, margin, met, lobe):
    lobes = [400, 400]
    lobes[lobe] = margin
    found = bit_hold.figures(run_folder(tmp_path, margins=lobes))
    assert found["snm_mv"] == pytest.approx(margin, abs=0.01)
    assert (found["snm_mv"] >= snm_limit_mv()) == met


@pytest.mark.parametrize("lobes", [(300, 500), (500, 300)])
def test_unequal_lobes_give_the_smaller(tmp_path, lobes):
    found = bit_hold.figures(run_folder(tmp_path, margins=lobes))
    assert (found["snm0_mv"], found["snm1_mv"]) == pytest.approx(lobes, abs=0.01)
    assert found["snm_mv"] == pytest.approx(300, abs=0.01)


@pytest.mark.parametrize("value", STORED)
def test_sample_that_loses_its_value(tmp_path, value):
    found = bit_hold.figures(run_folder(tmp_path, drift=(value, "ns", 0.5)))
    assert found["writes"] == 1
    assert found["holds_both"] == 0 and found["retention_mv"] < 0


# ns of a stored 0 at its band's edge, and QB of a stored 1 at its own
@pytest.mark.parametrize("node, level, held", [
    ("ns", bit_hold.NS_BAND - 0.002, 1), ("ns", bit_hold.NS_BAND + 0.002, 0),
    ("qb", bit_hold.QB_BAND - 0.002, 1), ("qb", bit_hold.QB_BAND + 0.002, 0)])
def test_drift_against_the_band(tmp_path, node, level, held):
    value = 0 if node == "ns" else 1
    found = bit_hold.figures(run_folder(tmp_path, drift=(value, node, level)))
    assert found["holds_both"] == held
    assert found["retention_mv"] == pytest.approx(2.4 if held else -2.4, abs=0.01)


# a stored 0 kicked by a D edge: ns settles back before it is read, QB is read at every point
@pytest.mark.parametrize("node, kept", [("ns", 1), ("qb", 0)])
def test_kick_after_a_d_edge(tmp_path, node, kept):
    level = 0.08 if node == "ns" else 1 - 0.12
    found = bit_hold.figures(run_folder(tmp_path, kick=(0, node, level)))
    assert found["holds_both"] == kept


def test_settled_reads_come_before_each_d_edge():
    """Every read of ns but the last lies in the low phase just before a D edge of the toggling,
    after the previous edge's kick has settled."""
    reads = bit_hold.settled_ns()
    edges = [toggle_ns() + k * PERIOD_NS for k in range(survival.TOGGLE_CYCLES)]
    assert len(reads) == len(edges) + 1 and reads[-1] == hold_end_ns()
    for read, edge in zip(reads, edges):
        assert edge - PERIOD_NS / 4 < read < edge


@pytest.mark.parametrize("value", STORED)
def test_large_kick_on_ns_still_holds(tmp_path, value):
    """A kick of 0.12 vdd, as a D edge couples onto ns, that has settled by the next read."""
    level = 0.12 if value == 0 else 1 - 0.12
    found = bit_hold.figures(run_folder(tmp_path, kick=(value, "ns", level)))
    assert found["holds_both"] == 1


def test_drift_beyond_the_rail_is_kept(tmp_path):
    found = bit_hold.figures(run_folder(tmp_path, drift=(0, "ns", -0.2)))
    assert found["holds_both"] == 1


@pytest.mark.parametrize("write", [0, 1])
@pytest.mark.parametrize("value", STORED)
def test_write_that_fails(tmp_path, value, write):
    found = bit_hold.figures(run_folder(tmp_path, unwritten=(value, write)))
    assert found["writes"] == 0 and found["write_mv"] < 0
    assert found["holds_both"] == 0


def garble(path, how):
    text = path.read_text()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "header only":
        path.write_text(text.splitlines()[0] + "\n")
    elif how == "word":
        path.write_text(text.replace("e-", "x-", 1))
    elif how == "nan":
        lines = text.splitlines()
        lines[2] = lines[2].rsplit(" ", 1)[0] + " nan"
        path.write_text("\n".join(lines) + "\n")
    elif how == "short row":
        lines = text.splitlines()
        lines[3] = lines[3].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    elif how == "cut":
        lines = text.splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif how == "no vector":
        path.write_text(text.replace("ns ", "nx ", 1))


GARBLED = ["missing", "empty", "header only", "word", "nan", "short row", "cut", "no vector"]


@pytest.mark.parametrize("how", GARBLED)
@pytest.mark.parametrize("name", [bit_hold.HOLD_FILE, bit_hold.SNM_FILE])
def test_garbled_output_fails(tmp_path, name, how):
    run_folder(tmp_path)
    garble(tmp_path / name, how)
    with pytest.raises(survival.SurvivalError):
        bit_hold.figures(tmp_path)


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bit_hold.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name, how", [(bit_hold.HOLD_FILE, "missing"), (bit_hold.SNM_FILE, "word"),
                                       (bit_hold.HOLD_FILE, "cut")])
def test_post_fails_without_a_figure(tmp_path, name, how):
    run_folder(tmp_path)
    garble(tmp_path / name, how)
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert name in done.stderr


def test_post_fails_without_a_run_folder():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bit_hold.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == ""


def test_post_prints_figures(tmp_path):
    done = post(run_folder(tmp_path, margins=(300, 500)))
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert len(printed) == len(done.stdout.splitlines())
    assert {"snm_mv", "snm0_mv", "snm1_mv", "holds_both", "retention_mv"} <= set(printed)
    assert printed["holds_both"] == "1"
    assert float(printed["snm_mv"]) == pytest.approx(300, abs=0.01)


def test_committed_deck_is_generated():
    text = (ROOT / bit_hold.DECK).read_text()
    assert text == bit_hold.deck(), f"{bit_hold.DECK} differs from python3 -m plexbit.bit_hold"
    assert "plexbit.bit_hold" in text.splitlines()[0]


# the deck on the schematic, with the kit's models at tt

def simulate(folder, name, body, bit):
    cells = (ROOT / "cells" / "px_wld_2.spice").read_text() + bit.read_text()
    log = run_kit_deck(folder / name, f"bit_hold test: {name}", cells, body, VDD)
    assert not re.search(r"(?mi)^\s*(error|warning)", log), log[-2000:]
    return log


def test_butterfly_against_seevinck(tmp_path):
    simulate(tmp_path, "deck", bit_hold.deck(), ROOT / "cells" / "px_bit_1.spice")
    found = bit_hold.figures(tmp_path / "deck")
    assert (found["writes"], found["holds_both"]) == (1, 1)

    loop_deck = (CASES / "bit_hold_seevinck.sp").read_text()
    log = simulate(tmp_path, "loop", loop_deck, ROOT / "cells" / "px_bit_1.spice")
    loop = {name: float(value) * 1e3 for name, value in re.findall(r"(?m)^(snm[01])_v\s*=\s*(\S+)", log)}
    assert set(loop) == {"snm0", "snm1"}, log[-2000:]
    for lobe in ("snm0", "snm1"):
        assert found[f"{lobe}_mv"] == pytest.approx(loop[lobe], abs=10)


def test_bit_without_feedback_fails(tmp_path):
    """With no keeper, ns of a stored 0 drifts to about 0.09 V in the hold at tt, and QB stays at its rail."""
    simulate(tmp_path, "deck", bit_hold.deck(), CASES / "bit_hold_dynamic_bit.spice")
    found = bit_hold.figures(tmp_path / "deck")
    assert found["writes"] == 1
    assert found["holds_both"] == 0 and found["retention_mv"] < 0
