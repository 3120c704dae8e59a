"""Survival benches: the measuring code on synthetic data, and the decks on the study's schematics."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from plexbit import survival
from plexbit.stimulus import SEQUENCES, bits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125), "ff": (1.32, -40)}
STEP = 1e-6


# synthetic wrdata files

def write_data(path, scale_name, scale, columns):
    names = [scale_name, "vdd", *columns]
    rows = [" ".join(f"{value:.10e}" for value in (x, VDD, *(column[i] for column in columns.values())))
            for i, x in enumerate(scale)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def stores_data(path, cells, wrong=None):
    """QB of every sequence, right at each sample time except the bit named by wrong (cell, sequence, k)."""
    times = sorted({0.0, survival.stores_end_ns() * 1e-9}
                   | {(t + dt) * 1e-9 for t in survival.sample_times_ns(16) for dt in (-0.01, 0.01)})
    columns = {}
    for cell in cells:
        for sequence, text in SEQUENCES.items():
            levels = bits(text)
            samples = survival.sample_times_ns(len(levels))
            column = []
            for t in times:
                k = min(range(len(samples)), key=lambda i: abs(samples[i] * 1e-9 - t))
                bit = levels[k] ^ (wrong == (cell, sequence, k))
                column.append(VDD * (1 - bit))
            columns[f"qb_store_{cell}_{sequence}"] = column
    write_data(path, "time", times, columns)


def hold_data(path, cells, lost=()):
    """S and QB of both hold instances, steady, except that S of each instance in lost drifts across vdd/2."""
    start, end = survival.hold_start_ns() * 1e-9, survival.hold_end_ns() * 1e-9
    times = [0.0, start, (start + end) / 2, end]
    columns = {}
    for cell in cells:
        for value in survival.STORED:
            s = [VDD * value] * len(times)
            if (cell, value) in lost:
                s = [VDD * value, VDD * value, VDD / 2, VDD * (0.3 + 0.4 * (1 - value))]
            columns[f"s_hold{value}_{cell}"] = s
            columns[f"qb_hold{value}_{cell}"] = [VDD - level for level in s]
    write_data(path, "time", times, columns)


def step(x, at):
    """An inverter that switches from VDD to 0 between at and at + STEP."""
    return VDD if x <= at else 0.0 if x >= at + STEP else VDD * (at + STEP - x) / STEP


def snm_data(path, cells, margins):
    """Step-like butterflies whose lobes are exactly the given margins (mV) for each cell.

    The forward inverter switches at vdd/2, so the lobe of a stored 0 is min(vdd/2, vdd - t0) and that
    of a stored 1 is min(vdd/2, t1), where t0 and t1 are the switching points of the two feedback curves.
    """
    corners = {VDD / 2}
    switch = {}
    for cell in cells:
        m0, m1 = (m / 1e3 for m in margins[cell])
        switch[cell] = (VDD - m0, m1)
        corners |= set(switch[cell])
    grid = {i * VDD / 1200 for i in range(1201)} | corners | {c + STEP for c in corners}
    forced = sorted({round(x, 9) for x in grid})
    columns = {}
    for cell in cells:
        columns[f"s_snmf_{cell}"] = forced
        columns[f"qb_snmf_{cell}"] = [step(x, VDD / 2) for x in forced]
        for value in survival.STORED:
            columns[f"qb_snmg{value}_{cell}"] = forced
            columns[f"s_snmg{value}_{cell}"] = [step(y, switch[cell][value]) for y in forced]
    write_data(path, "v-sweep", [x / VDD for x in forced], columns)


def run_folder(folder, cells=survival.CANDIDATES, margins=None, wrong=None, lost=()):
    margins = margins or {}
    stores_data(folder / survival.STORES_FILE, cells, wrong)
    hold_data(folder / survival.HOLD_FILE, cells, lost)
    snm_data(folder / survival.SNM_FILE, cells, {cell: margins.get(cell, (400, 400)) for cell in cells})
    return folder


# the measuring code

def test_every_candidate_survives_clean_data(tmp_path):
    found = survival.figures("survival", run_folder(tmp_path))
    for cell in survival.CANDIDATES:
        assert (found[f"{cell}_stores"], found[f"{cell}_retains"]) == (1, 1)
        assert found[f"{cell}_hold_snm_mv"] == pytest.approx(400, abs=0.01)
    assert found["survivors"] == 6


@pytest.mark.parametrize("margin, survivors", [(119, 5), (121, 6)])
@pytest.mark.parametrize("lobe", [0, 1])
def test_margin_at_the_limit(tmp_path, margin, survivors, lobe):
    lobes = [400, 400]
    lobes[lobe] = margin
    found = survival.figures("survival", run_folder(tmp_path, margins={"lvff": tuple(lobes)}))
    assert found["lvff_hold_snm_mv"] == pytest.approx(margin, abs=0.01)
    assert found["survivors"] == survivors


@pytest.mark.parametrize("lobes", [(300, 500), (500, 300)])
def test_unequal_lobes_give_the_smaller(tmp_path, lobes):
    found = survival.figures("survival", run_folder(tmp_path, margins={"tgff": lobes}))
    assert (found["tgff_snm0_mv"], found["tgff_snm1_mv"]) == pytest.approx(lobes, abs=0.01)
    assert found["tgff_hold_snm_mv"] == pytest.approx(300, abs=0.01)


def test_missing_lobe_is_negative():
    forced = [i * VDD / 600 for i in range(601)]
    forward = [step(x, VDD / 2) for x in forced]
    floating = [VDD] * len(forced)
    assert survival.lobe_margin(forced, forward, forced, floating, 0) < 0
    assert survival.lobe_margin(forced, forward, forced, floating, 1) == pytest.approx(VDD / 2, abs=0.01)


@pytest.mark.parametrize("sequence, k", [("nominal", 1), ("a018", 15), ("a0", 0)])
def test_one_wrong_bit_fails_stores(tmp_path, sequence, k):
    found = survival.figures("survival", run_folder(tmp_path, wrong=("piff", sequence, k)))
    assert found["piff_stores"] == 0 and found["piff_stores_mv"] < 0
    assert found["aeff_stores"] == 1
    assert found["survivors"] == 5


@pytest.mark.parametrize("value", [0, 1])
def test_sample_that_loses_its_value(tmp_path, value):
    hold_data(tmp_path / survival.HOLD_FILE, survival.CANDIDATES, lost={("nedff", value)})
    found = survival.figures("survival_mismatch", tmp_path)
    assert found["nedff_holds_both"] == 0 and found["nedff_holds_both_mv"] < 0
    assert found["tgff_holds_both"] == 1 and found["tgff_holds_both_mv"] > 0


def test_lost_value_fails_retains(tmp_path):
    found = survival.figures("survival", run_folder(tmp_path, lost={("aeff", 1)}))
    assert found["aeff_retains"] == 0
    assert found["survivors"] == 5


def garble(path, how):
    text = path.read_text()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "header only":
        path.write_text(text.splitlines()[0] + "\n")
    elif how == "word":
        path.write_text(text.replace("e-", "x-", 1).replace(" 0.0000000000e+00", " nan", 1))
    elif how == "short row":
        lines = text.splitlines()
        lines[3] = lines[3].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    elif how == "cut":
        path.write_text("\n".join(text.splitlines()[:2]) + "\n")
    elif how == "no vector":
        for name in ("qb_store_tgff_a05", "s_hold1_lvff", "s_snmg0_nedff"):
            text = text.replace(name, name[:-2])
        path.write_text(text)


GARBLED = ["missing", "empty", "header only", "word", "short row", "cut", "no vector"]


@pytest.mark.parametrize("how", GARBLED)
@pytest.mark.parametrize("name", [survival.STORES_FILE, survival.HOLD_FILE, survival.SNM_FILE])
def test_garbled_output_fails(tmp_path, name, how):
    run_folder(tmp_path)
    garble(tmp_path / name, how)
    with pytest.raises(survival.SurvivalError):
        survival.figures("survival", tmp_path)


def post(folder, bench="survival"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "survival.py"), bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("how", ["missing", "word"])
def test_post_fails_without_a_figure(tmp_path, how):
    run_folder(tmp_path)
    garble(tmp_path / survival.HOLD_FILE, how)
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert survival.HOLD_FILE in done.stderr


def test_post_prints_figures(tmp_path):
    done = post(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert len(printed) == len(done.stdout.splitlines())
    assert printed["survivors"] == "6"
    assert float(printed["tgff_hold_snm_mv"]) == pytest.approx(400, abs=0.01)


def test_committed_decks_are_generated():
    for bench, path in survival.DECKS.items():
        text = (ROOT / path).read_text()
        assert text == survival.deck(bench), f"{path} differs from python3 -m plexbit.survival"
        assert "plexbit.survival" in text.splitlines()[0]


# the decks on the study's schematics, with the kit's models

def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def simulate(folder, corner, body, cells):
    """Run body at a corner with the kit's models, the kit cells that the decks use and the given cells."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    vdd, temp = CORNERS[corner]
    library = (kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    used = "".join(re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", library)[0] + "\n"
                   for name in ("sg13g2_buf_1", "sg13g2_inv_1"))
    (folder / "kit_cells.spice").write_text(used)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    lines = [f"* survival test at {corner}", f".param vdd={vdd}", f".temp {temp}",
             f".lib {kit()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}",
             ".include kit_cells.spice", *(f".include {cell}" for cell in cells)]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body.split("\n", 1)[1])
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?m)^(Error|Warning)", done.stdout), done.stdout[-2000:]
    return done.stdout


def test_butterfly_against_seevinck(tmp_path):
    """The butterfly margin of tgff at tt against a closed loop with Seevinck's noise sources."""
    (tmp_path / "deck").mkdir()
    (tmp_path / "loop").mkdir()
    latch = [ROOT / "study" / "tgff_latch.spice"]
    simulate(tmp_path / "deck", "tt", survival.deck("survival", ("tgff",)), latch)
    found = survival.figures("survival", tmp_path / "deck", ("tgff",))
    assert (found["tgff_stores"], found["tgff_retains"]) == (1, 1)

    log = simulate(tmp_path / "loop", "tt", (CASES / "snm_seevinck.sp").read_text(), latch)
    loop = {name: float(value) * 1e3 for name, value in re.findall(r"(?m)^(snm[01])_v\s*=\s*(\S+)", log)}
    assert set(loop) == {"snm0", "snm1"}, log[-2000:]
    for lobe in ("snm0", "snm1"):
        assert found[f"tgff_{lobe}_mv"] == pytest.approx(loop[lobe], abs=10)


def dynamic_hold(folder, corner, cell):
    deck = survival.deck("survival_mismatch", (cell,))
    simulate(folder, corner, deck, [CASES / f"survival_{cell}_latch.spice"])
    return survival.figures("survival_mismatch", folder, (cell,))


# The transmission-gate latch without feedback holds at every corner: its stored 0 settles near
# 0.52 V at ss, just under vdd/2 = 0.54 V, where QB still reads 0.93 V. The pass-device latch loses
# its stored 1 (VDD less a threshold) at ss only.
DYNAMIC = [
    pytest.param("dynamic", "ss", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: with no feedback, S of a stored 0 settles at its leakage balance of about 0.52 V "
        "at ss, 16 mV on the right side of vdd/2, so the check at vdd/2 passes a dynamic latch"))),
    pytest.param("dynamic", "tt", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: at tt the dynamic node of a stored 0 only reaches about 0.12 V in the 10 us hold"))),
    pytest.param("dynamic_pass", "ss"),
    pytest.param("dynamic_pass", "tt", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: at tt the stored 1 of the pass-device latch ends at about 0.63 V, just over vdd/2"))),
]


@pytest.mark.parametrize("cell, corner", DYNAMIC)
def test_dynamic_latch_fails_retention(tmp_path, cell, corner):
    found = dynamic_hold(tmp_path, corner, cell)
    assert found[f"{cell}_holds_both"] == 0
