"""The study's result tables, on a made-up run folder."""

import json
from pathlib import Path

import pytest

from plexbit import study_table
from plexbit.stimulus import SEQUENCES
from plexbit.survival import CANDIDATES

ROOT = Path(__file__).resolve().parent.parent


def write(path, figures):
    path.mkdir(parents=True, exist_ok=True)
    (path / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def fake_run(tmp_path, margin=300.0, lost=0, samples=50, leakage=(0.5, 0.5, 0.5)):
    run = tmp_path / "run"
    spec = run / "spec"
    for corner in study_table.CORNERS:
        survival = {}
        for cell in CANDIDATES:
            survival.update({f"{cell}_stores": 1, f"{cell}_writes": 1, f"{cell}_retains": 1,
                             f"{cell}_hold_snm_mv": 400.0})
        survival["tgff_hold_snm_mv"] = margin
        write(spec / "survival" / corner, survival)
        sequences = {}
        for cell in CANDIDATES + tuple(study_table.KIT):
            sequences.update({f"{cell}_d_to_q_ps": 70.0, f"{cell}_e_to_q_ps": 100.0,
                              f"{cell}_leakage_nw": 0.2})
            sequences.update({f"{cell}_power_{s}_uw": 10.0 for s in SEQUENCES})
            if cell in CANDIDATES:
                sequences[f"{cell}_leakage_ratio"] = 0.5
        sequences["tgff_leakage_ratio"] = leakage[study_table.CORNERS.index(corner)]
        write(spec / "sequences" / corner, sequences)
    for corner in study_table.MISMATCH_CORNERS:
        for k in range(1, samples + 1):
            write(spec / "survival_mismatch" / f"{corner}_sample_{k}",
                  {f"{cell}_holds_both": int(not (cell == "tgff" and corner == "ss" and k <= lost))
                   for cell in CANDIDATES})
    figures = {f"{cell}_latch.area_um2": 18.144 for cell in CANDIDATES}
    (run / "report.json").write_text(json.dumps({"version": "test", "figures": figures}))
    return run


def survives(run, cell="tgff"):
    rows = study_table.survival_rows(study_table.load(run), ROOT / "study")
    return next(row for row in rows if row[0] == cell)[-1]


@pytest.mark.parametrize("margin, verdict", [(119.0, "no"), (121.0, "yes")])
def test_margin_just_past_the_limit(tmp_path, margin, verdict):
    assert survives(fake_run(tmp_path, margin=margin)) == verdict


@pytest.mark.parametrize("leakage, verdict", [((0.5, 1.001, 0.5), "no"), ((0.5, 0.999, 0.5), "yes"),
                                              ((1.2, 0.3, 0.4), "no"), ((0.4, 0.3, 1.2), "no")])
def test_leakage_over_the_kit_latch_fails(tmp_path, leakage, verdict):
    assert survives(fake_run(tmp_path, leakage=leakage)) == verdict


def test_leakage_column_shows_every_corner(tmp_path):
    rows = study_table.survival_rows(study_table.load(fake_run(tmp_path, leakage=(0.4, 1.25, 0.3))), ROOT / "study")
    assert next(row for row in rows if row[0] == "tgff")[-2] == "0.40 / 1.25 / 0.30"


def test_lost_leakage_does_not_survive(tmp_path):
    run = fake_run(tmp_path)
    note(run, "sequences", "ss", "tgff_leakage_nw",
         "sequences: no tgff_leakage_nw, because a stored state was lost; its leakage ratio is left out too")
    (run / "spec" / "sequences" / "ss" / "post.log").write_text("\n".join(
        line for line in (run / "spec" / "sequences" / "ss" / "post.log").read_text().splitlines()
        if not line.startswith("tgff_leakage_ratio ")) + "\n")
    rows = study_table.survival_rows(study_table.load(run), ROOT / "study")
    row = next(row for row in rows if row[0] == "tgff")
    assert row[-2] == "0.50 / lost / 0.50" and row[-1] == "no"


def test_one_lost_sample_at_ss_fails(tmp_path):
    assert survives(fake_run(tmp_path, lost=1)) == "no"
    assert survives(fake_run(tmp_path / "other", lost=0)) == "yes"


def test_missing_post_log_fails(tmp_path):
    run = fake_run(tmp_path)
    (run / "spec" / "sequences" / "ss" / "post.log").unlink()
    with pytest.raises(study_table.TableError, match="missing"):
        study_table.load(run)


def test_post_log_without_figures_fails(tmp_path):
    run = fake_run(tmp_path)
    (run / "spec" / "survival" / "tt" / "post.log").write_text("\n")
    with pytest.raises(study_table.TableError, match="holds no figure"):
        study_table.load(run)


def test_garbled_post_log_fails(tmp_path):
    run = fake_run(tmp_path)
    with open(run / "spec" / "survival" / "tt" / "post.log", "a") as log:
        log.write("ngspice: Simulation interrupted\n")
    with pytest.raises(study_table.TableError, match="line .*: cannot read"):
        study_table.load(run)


def test_left_out_delay_is_shown_as_none(tmp_path):
    run = fake_run(tmp_path)
    log = run / "spec" / "sequences" / "ss" / "post.log"
    kept = [line for line in log.read_text().splitlines() if not line.startswith("lvff_d_to_q_ps")]
    log.write_text("\n".join(kept + ["sequences: no lvff_d_to_q_ps, because the output did not follow"]) + "\n")
    rows = study_table.corner_rows(study_table.load(run))
    assert next(row for row in rows if row[0] == "lvff")[1] == "none"


def note(run, bench, corner, name, line):
    """Take the figure name out of a post.log and add the post's note in its place."""
    log = run / "spec" / bench / corner / "post.log"
    kept = [kept for kept in log.read_text().splitlines() if not kept.startswith(f"{name} ")]
    log.write_text("\n".join(kept + [line]) + "\n")


@pytest.mark.parametrize("corner, column", [("tt", -1), ("ss", 3), ("ff", 6)])
def test_lost_leakage_is_shown_as_lost(tmp_path, corner, column):
    run = fake_run(tmp_path)
    note(run, "sequences", corner, "piff_leakage_nw",
         "sequences: no piff_leakage_nw, because a stored state was lost; its leakage ratio is left out too")
    data = study_table.load(run)
    rows = study_table.sequence_rows(data) if corner == "tt" else study_table.corner_rows(data)
    assert next(row for row in rows if row[0] == "piff")[column] == "lost"
    assert next(row for row in rows if row[0] == "tgff")[column] == "0.2"


@pytest.mark.parametrize("name", ["nedff_leakage_nw", "nedff_d_to_q_ps"])
def test_figure_missing_without_a_note_fails(tmp_path, name):
    run = fake_run(tmp_path)
    note(run, "sequences", "ss", name, "sequences: no nedff_power_a0_uw, because it was not measured")
    with pytest.raises(study_table.TableError, match=f"has no figure {name}"):
        study_table.corner_rows(study_table.load(run))


@pytest.mark.parametrize("writes, retains, shown, survives_too", [
    (1, 1, "yes", "yes"), (1, 0, "lost hold", "no"), (0, 0, "lost write", "no")])
def test_lost_write_and_lost_hold_are_told_apart(tmp_path, writes, retains, shown, survives_too):
    run = fake_run(tmp_path)
    log = run / "spec" / "survival" / "ss" / "post.log"
    text = log.read_text().replace("aeff_writes = 1", f"aeff_writes = {writes}")
    text = text.replace("aeff_retains = 1", f"aeff_retains = {retains}")
    if shown != "yes":
        what = "did not write its values" if shown == "lost write" else "lost a written value in the hold"
        text += f"survival: aeff {what}: QB went 40 mV further from its rail than a tenth of vdd\n"
    log.write_text(text)
    row = next(row for row in study_table.survival_rows(study_table.load(run), ROOT / "study") if row[0] == "aeff")
    assert row[5] == f"yes / {shown} / yes"
    assert row[-1] == survives_too


@pytest.mark.parametrize("line", ["survival: /run/survival_hold.txt: no such file, so the deck did not write it",
                                  "sequences: /run/run.log does not exist"])
def test_post_error_in_a_post_log_fails(tmp_path, line):
    run = fake_run(tmp_path)
    with open(run / "spec" / "survival" / "tt" / "post.log", "a") as log:
        log.write(line + "\n")
    with pytest.raises(study_table.TableError, match="cannot read"):
        study_table.load(run)


def test_missing_figure_fails(tmp_path):
    run = fake_run(tmp_path)
    write(run / "spec" / "survival" / "ff", {"tgff_stores": 1, "tgff_writes": 1})
    with pytest.raises(study_table.TableError, match="has no figure tgff_retains"):
        study_table.survival_rows(study_table.load(run), ROOT / "study")


def test_short_sample_count_fails(tmp_path):
    with pytest.raises(study_table.TableError, match="49 samples"):
        study_table.load(fake_run(tmp_path, samples=49))


def test_render_names_the_run(tmp_path):
    text = study_table.render(study_table.load(fake_run(tmp_path)), ROOT / "study")
    assert text.splitlines()[0].startswith(".. generated by python3 -m plexbit.study_table")
    assert "signoff test" in text and "sg13g2_dlhrq_1" in text
