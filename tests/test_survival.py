"""Survival benches: the measuring code on synthetic data, and the decks on the study's schematics."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from plexbit import survival
from plexbit.stimulus import PERIOD_NS, SEQUENCES, bits
from plexbit.survival import START_NS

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


def stores_data(path, cells, wrong=None, levels=None):
    """QB of every sequence, right at each sample time except the bit named by wrong (cell, sequence, k).

    levels = {(cell, sequence, k): QB in fractions of VDD} sets QB at those samples instead.
    """
    levels = levels or {}
    times = sorted({0.0, survival.stores_end_ns() * 1e-9}
                   | {(t + dt) * 1e-9 for t in survival.sample_times_ns(16) for dt in (-0.01, 0.01)})
    columns = {}
    for cell in cells:
        for sequence, text in SEQUENCES.items():
            bits_of = bits(text)
            samples = survival.sample_times_ns(len(bits_of))
            column = []
            for t in times:
                k = min(range(len(samples)), key=lambda i: abs(samples[i] * 1e-9 - t))
                bit = bits_of[k] ^ (wrong == (cell, sequence, k))
                column.append(VDD * levels.get((cell, sequence, k), 1 - bit))
            columns[f"qb_store_{cell}_{sequence}"] = column
    write_data(path, "time", times, columns)


# hold data: the two writes, the still hold, the first D edge of the toggling and the end
PHASES = {"first": (0, 1), "second": (2, 3), "hold": (4, 5, 6, 7), "kick": (5,)}


def hold_data(path, cells, lost=(), qb=None, s=None, start_ns=0.0):
    """S and QB of both hold instances, written and held at their rails as the deck writes them.

    lost holds (cell, value) pairs whose S and QB drift across vdd/2 in the still hold. qb =
    {(cell, value, phase): level} sets QB in fractions of VDD through a phase: the first write
    (the opposite value), the second (the value), the hold from the end of the still part, or a
    kick of 0.1 ns just after the first D edge of the toggling. s = {(cell, value): level} rests S
    at that level from the second write on. The data start at start_ns.
    """
    between, edge = START_NS + PERIOD_NS, survival.toggle_ns()
    times = [start_ns, between - 0.1, between + 0.1, survival.hold_start_ns(), edge, edge + 0.1, edge + 0.2,
             survival.hold_end_ns()]
    qb, s = qb or {}, s or {}
    columns = {}
    for cell in cells:
        for value in survival.STORED:
            stored = [VDD * level for level in [1 - value] * 2 + [value] * 6]
            if (cell, value) in lost:
                stored[4:] = [VDD / 2, VDD / 2, VDD / 2, VDD * (0.3 + 0.4 * (1 - value))]
            node = [VDD - level for level in stored]
            for (where, instance, phase), level in qb.items():
                if (where, instance) == (cell, value):
                    for i in PHASES[phase]:
                        node[i] = VDD * level
            if (cell, value) in s:
                stored[2:] = [VDD * s[(cell, value)]] * 6
            columns[f"s_hold{value}_{cell}"] = stored
            columns[f"qb_hold{value}_{cell}"] = node
    write_data(path, "time", [t * 1e-9 for t in times], columns)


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


def run_folder(folder, cells=survival.CANDIDATES, margins=None, wrong=None, levels=None, **hold):
    margins = margins or {}
    stores_data(folder / survival.STORES_FILE, cells, wrong, levels)
    hold_data(folder / survival.HOLD_FILE, cells, **hold)
    snm_data(folder / survival.SNM_FILE, cells, {cell: margins.get(cell, (400, 400)) for cell in cells})
    return folder


# the measuring code

BAND_MV = survival.QB_BAND * VDD * 1e3


def test_every_candidate_survives_clean_data(tmp_path):
    found = survival.figures("survival", run_folder(tmp_path))
    for cell in survival.CANDIDATES:
        assert (found[f"{cell}_stores"], found[f"{cell}_writes"], found[f"{cell}_retains"]) == (1, 1, 1)
        for name in ("stores", "writes", "retains"):
            assert found[f"{cell}_{name}_mv"] == pytest.approx(BAND_MV)
        assert found[f"{cell}_hold_snm_mv"] == pytest.approx(400, abs=0.01)
    assert found["survivors"] == 6
    assert survival.notes(found) == []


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


# QB of a stored bit in the sequences at its band's edge: high for a 0, low for a 1
@pytest.mark.parametrize("sequence, k, bit", [("a05", 2, 0), ("a05", 0, 1)])
@pytest.mark.parametrize("inside, stored", [(0.002, 1), (-0.002, 0)])
def test_stored_bit_against_the_band(tmp_path, sequence, k, bit, inside, stored):
    level = 1 - survival.QB_BAND + inside if bit == 0 else survival.QB_BAND - inside
    found = survival.figures("survival", run_folder(tmp_path, levels={("nedff", sequence, k): level}))
    assert found["nedff_stores"] == stored
    assert found["nedff_stores_mv"] == pytest.approx(inside * VDD * 1e3, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.95, 0.92), (0.92, 0.95)])
def test_stores_takes_the_worst_bit(tmp_path, first, second):
    levels = {("tgff", "nominal", 0): first, ("tgff", "a1", 15): second}
    found = survival.figures("survival", run_folder(tmp_path, levels=levels))
    assert found["tgff_stores_mv"] == pytest.approx((0.92 - 0.9) * VDD * 1e3, abs=0.01)


def test_stored_bit_on_the_right_side_of_half_vdd_is_not_enough(tmp_path):
    found = survival.figures("survival", run_folder(tmp_path, levels={("piff", "a0", 7): 0.7}))
    assert found["piff_stores"] == 0


@pytest.mark.parametrize("bench, verdict", [("survival", "retains"), ("survival_mismatch", "holds_both")])
@pytest.mark.parametrize("value", [0, 1])
def test_sample_that_loses_its_value(tmp_path, bench, verdict, value):
    found = survival.figures(bench, run_folder(tmp_path, lost={("nedff", value)}))
    assert found["nedff_writes"] == 1
    assert found[f"nedff_{verdict}"] == 0 and found[f"nedff_{verdict}_mv"] < 0
    assert found[f"tgff_{verdict}"] == 1 and found[f"tgff_{verdict}_mv"] > 0
    assert survival.notes(found) == [
        f"nedff lost a written value in the hold: QB went {-found[f'nedff_{verdict}_mv']:.0f} mV further "
        "from its rail than a tenth of vdd"]


def test_lost_value_fails_retains(tmp_path):
    found = survival.figures("survival", run_folder(tmp_path, lost={("aeff", 1)}))
    assert found["aeff_retains"] == 0
    assert found["survivors"] == 5


def band_level(value, inside):
    """QB of the instance that stores value, inside (in fractions of VDD) the edge of its band."""
    return 1 - survival.QB_BAND + inside if value == 0 else survival.QB_BAND - inside


# QB of each instance through the hold, just inside and just outside its band
@pytest.mark.parametrize("bench, verdict", [("survival", "retains"), ("survival_mismatch", "holds_both")])
@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("inside, held", [(0.002, 1), (-0.002, 0)])
def test_hold_against_the_band(tmp_path, bench, verdict, value, inside, held):
    qb = {("lvff", value, "hold"): band_level(value, inside)}
    found = survival.figures(bench, run_folder(tmp_path, qb=qb))
    assert found["lvff_writes"] == 1
    assert found[f"lvff_{verdict}"] == held
    assert found[f"lvff_{verdict}_mv"] == pytest.approx(inside * VDD * 1e3, abs=0.01)


@pytest.mark.parametrize("value", [0, 1])
def test_short_dip_of_qb_in_the_toggling_fails(tmp_path, value):
    found = survival.figures("survival", run_folder(tmp_path, qb={("tgff", value, "kick"): band_level(value, -0.01)}))
    assert found["tgff_retains"] == 0


def test_latch_without_feedback_at_ss_fails(tmp_path):
    """The listed miss of the vdd/2 rule: S of a stored 0 rests at 0.48 vdd, on the right side of
    vdd/2, while QB sags to 0.86 vdd."""
    found = survival.figures("survival", run_folder(tmp_path, s={("passff", 0): 0.48},
                                                    qb={("passff", 0, "hold"): 0.86}))
    assert found["passff_writes"] == 1 and found["passff_retains"] == 0


@pytest.mark.parametrize("value", [0, 1])
def test_storage_node_is_reported_not_judged(tmp_path, value):
    """S a threshold off its rail, as a single-device feedback leaves it, with QB at its rail."""
    level = 0.3 if value == 0 else 0.7
    found = survival.figures("survival", run_folder(tmp_path, s={("nedff", value): level}))
    assert (found["nedff_writes"], found["nedff_retains"]) == (1, 1)
    assert found[f"nedff_s{value}_written_mv"] == pytest.approx(level * VDD * 1e3)
    assert found[f"nedff_s{value}_held_mv"] == pytest.approx(level * VDD * 1e3)
    assert found[f"nedff_s{1 - value}_held_mv"] == pytest.approx((1 - value) * VDD * 1e3)


# QB after each write just inside and just outside its band. The first write is of the opposite
# value, and the hold starts where the second ends, so only the first leaves the hold's margin whole.
@pytest.mark.parametrize("bench, verdict", [("survival", "retains"), ("survival_mismatch", "holds_both")])
@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("write", ["first", "second"])
@pytest.mark.parametrize("inside, written", [(0.002, 1), (-0.002, 0)])
def test_write_against_the_band(tmp_path, bench, verdict, value, write, inside, written):
    level = band_level(value if write == "second" else 1 - value, inside)
    found = survival.figures(bench, run_folder(tmp_path, qb={("piff", value, write): level}))
    assert found["piff_writes"] == written
    assert found["piff_writes_mv"] == pytest.approx(inside * VDD * 1e3, abs=0.01)
    assert found[f"piff_{verdict}"] == written
    if write == "first":
        assert found[f"piff_{verdict}_mv"] == pytest.approx(BAND_MV)


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
@pytest.mark.parametrize("bench, cell, phase, figure", [("survival_mismatch", "aeff", "hold", "holds_both_mv"),
                                                        ("survival", "nedff", "second", "writes_mv")])
def test_worse_instance_taken(tmp_path, first, second, bench, cell, phase, figure):
    qb = {(cell, 0, phase): band_level(0, first), (cell, 1, phase): band_level(1, second)}
    found = survival.figures(bench, run_folder(tmp_path, qb=qb))
    assert found[f"{cell}_{figure}"] == pytest.approx(0.03 * VDD * 1e3, abs=0.01)


def test_lost_write_and_lost_hold_are_told_apart(tmp_path):
    qb = {("tgff", 1, "second"): 0.5, ("tgff", 1, "hold"): 0.5}
    found = survival.figures("survival", run_folder(tmp_path, qb=qb, lost={("aeff", 0)}))
    assert (found["tgff_writes"], found["tgff_retains"]) == (0, 0)
    assert (found["aeff_writes"], found["aeff_retains"]) == (1, 0)
    assert survival.notes(found) == [
        "tgff did not write its values: after a write QB stood 480 mV further from its rail than a tenth of vdd",
        f"aeff lost a written value in the hold: QB went {-found['aeff_retains_mv']:.0f} mV further from its "
        "rail than a tenth of vdd"]
    assert found["survivors"] == 4


def test_hold_data_that_start_after_the_first_write_fail(tmp_path):
    run_folder(tmp_path, start_ns=START_NS + 0.8 * PERIOD_NS)
    with pytest.raises(survival.SurvivalError, match="outside the data"):
        survival.figures("survival", tmp_path)


@pytest.mark.parametrize("name", ["qb_hold0_piff", "s_hold1_lvff"])
def test_missing_hold_vector_fails(tmp_path, name):
    run_folder(tmp_path)
    path = tmp_path / survival.HOLD_FILE
    path.write_text(path.read_text().replace(name, name + "x"))
    with pytest.raises(survival.SurvivalError, match=name):
        survival.figures("survival_mismatch", tmp_path)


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
    assert done.stderr == ""


@pytest.mark.parametrize("bench", list(survival.DECKS))
def test_post_notes_a_lost_write(tmp_path, bench):
    done = post(run_folder(tmp_path, qb={("lvff", 0, "second"): 0.5}), bench)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ("survival: lvff did not write its values: after a write QB stood 480 mV further "
                           "from its rail than a tenth of vdd\n")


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


# Without feedback the transmission-gate latch writes both values, and at ss its stored 0 settles
# near 0.52 V, where QB sags to about 0.93 V, below the band of a tenth of vdd. A single NMOS writes
# a 1 only to VDD less a threshold, so the pass-device latch never brings QB near its rail.
DYNAMIC = [
    pytest.param("dynamic", "ss", 1),
    pytest.param("dynamic", "tt", 1, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: at tt the stored 0 of the latch without feedback drifts only to about 0.12 V in "
        "the 10 us hold and QB stays within a few mV of its rail, so by the level rule it keeps its value"))),
    pytest.param("dynamic_pass", "ss", 0),
    pytest.param("dynamic_pass", "tt", 0),
]


@pytest.mark.parametrize("cell, corner, written", DYNAMIC)
def test_dynamic_latch_fails_retention(tmp_path, cell, corner, written):
    found = dynamic_hold(tmp_path, corner, cell)
    assert found[f"{cell}_writes"] == written
    assert found[f"{cell}_holds_both"] == 0
