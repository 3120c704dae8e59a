"""The px_wld_2 Liberty bench's reading of its log, the Liberty and OpenSTA, on kept cases."""

import re
import shutil
from pathlib import Path

import pytest

from plexbit import wld_liberty
from plexbit.log import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOG = (CASES / "wld_liberty_tt_log.txt").read_text()
LIBERTY = (CASES / "wld_liberty_tt.lib").read_text()
STA_OUT = (CASES / "wld_liberty_sta_tt.txt").read_text()
DECK = ROOT / "benches" / "wld_liberty.sp"


def needs_sta():
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"


def liberty_file(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


# allowance and the worst comparison

@pytest.mark.parametrize("simulated, reference, inside", [
    (100.0, 94.9, False), (100.0, 95.1, True), (100.0, 105.1, False),
    (20.0, 17.9, False), (20.0, 18.1, True), (20.0, 22.1, False)])
def test_allowance_is_five_percent_or_two_ps(simulated, reference, inside):
    assert (wld_liberty.ratio(simulated, reference) <= 1) == inside


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_worst_is_the_largest_ratio_not_the_largest_error(order):
    # 12 ps on 200 ps is 1.2 allowances, 3 ps on 20 ps is 1.5
    pairs = {"wide": (200.0, 188.0), "narrow": (20.0, 17.0)}
    name, worst = wld_liberty.worst({key: pairs[key] for key in order})
    assert name == "narrow"
    assert worst == pytest.approx(1.5)


def stage_pairs(wl_error, wl_b_error):
    pairs = {f"p0_{pin.lower()}_{edge}": (100.0, 100.0) for pin, edge in wld_liberty.arcs()}
    for pin, edge in wld_liberty.arcs():
        error = wl_error if pin == "WL" else wl_b_error
        pairs[f"stage_{pin.lower()}_{edge}"] = (100.0, 100.0 - error)
    return pairs


@pytest.mark.parametrize("wl_error, wl_b_error", [(5.1, 0.0), (0.0, 5.1)])
def test_stage_wl_b_has_its_own_figure(wl_error, wl_b_error):
    found = wld_liberty.excesses(stage_pairs(wl_error, wl_b_error))
    assert found["stage_wl_excess"] == pytest.approx(wl_error / 5)
    assert found["stage_wl_b_excess"] == pytest.approx(wl_b_error / 5)
    assert found["excess"] == pytest.approx(wl_error / 5)


def test_stage_without_an_output_fails():
    pairs = {name: pair for name, pair in stage_pairs(0.0, 0.0).items() if not name.startswith("stage_wl_b")}
    with pytest.raises(MeasureError, match="stage_wl_b"):
        wld_liberty.excesses(pairs)


def test_nothing_compared_fails():
    with pytest.raises(MeasureError):
        wld_liberty.worst({})


# the whole post script on the kept tt run

def test_case_log_shows_the_fault(tmp_path):
    needs_sta()
    figures = wld_liberty.measure(LOG, "tt", tmp_path, liberty=liberty_file(tmp_path, LIBERTY))
    assert figures["p1_wl_rise_ps"] == pytest.approx(145.33, abs=0.01)
    assert figures["p1_wl_rise_lib_ps"] == pytest.approx(95.507)
    assert figures["p1_wl_b_fall_error_ps"] == pytest.approx(-0.041, abs=0.001)
    for (pin, edge), delay in wld_liberty.read_sta(STA_OUT).items():
        assert figures[f"stage_{pin.lower()}_{edge}_sta_ps"] == pytest.approx(delay, rel=1e-6)
    assert figures["excess"] == pytest.approx(12.305, abs=0.001)
    assert figures["excess"] == max(figures["table_excess"], figures["stage_wl_excess"])
    assert figures["stage_wl_b_excess"] == pytest.approx(11.6 / (0.05 * 133.6), abs=0.01)


def test_deck_prints_every_name_read():
    measured = set(re.findall(r"(?m)^\.meas tran (\w+)", DECK.read_text()))
    assert measured == set(wld_liberty.names())


# the log

@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"(?m)^t_p1_wl_fall\s*=.*\n", "", text),
    lambda text: re.sub(r"(?m)^(t_stage_wl_rise\s*=\s*)\S+", r"\g<1>1.6e-1O", text),
    lambda text: re.sub(r"(?m)^(p2_load_ff\s*=.*)$", r"\1\n\1", text),
    lambda text: re.sub(r"(?m)^t_p0_wl_rise\s*=.*$", " .meas tran t_p0_wl_rise trig v(a0) failed!", text),
    lambda text: re.sub(r"(?m)^(t_p2_wl_b_rise\s*=\s*)\S+", r"\g<1>-1e-12", text)])
def test_missing_or_garbled_log_line_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        wld_liberty.measure(edit(LOG), "tt", tmp_path, liberty=liberty_file(tmp_path, LIBERTY))


def test_log_of_another_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="1.08"):
        wld_liberty.measure(LOG, "ss", tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(MeasureError, match="ff"):
        wld_liberty.libraries("ff")


# the Liberty

def test_case_liberty_entry_at_an_index_point(tmp_path):
    tables = wld_liberty.liberty_tables(liberty_file(tmp_path, LIBERTY))
    assert tables[("WL", "fall")].at(96.6, 16.0) == pytest.approx(100.373)
    with pytest.raises(MeasureError, match="no index point"):
        tables[("WL", "fall")].at(100.0, 16.0)


def wld_part(text):
    start = text.index("cell (px_wld_2)")
    return start, text.index("cell (", start + 1)


def in_wld(edit):
    """edit applied to px_wld_2's cell group only."""
    def apply(text):
        start, end = wld_part(text)
        return text[:start] + edit(text[start:end]) + text[end:]
    return apply


@pytest.mark.parametrize("edit", [
    in_wld(lambda cell: cell.replace("cell (px_wld_2)", "cell (px_wld_3)")),
    in_wld(lambda cell: cell.replace("pin (WL_B)", "pin (WL_C)")),
    in_wld(lambda cell: cell.replace("related_pin : A;", "related_pin : B;", 1)),
    in_wld(lambda cell: cell.replace("cell_fall (delay_px_wld_2)", "fall_propagation (delay_px_wld_2)", 1)),
    in_wld(lambda cell: cell.replace("0.095507", "0.09x507", 1)),
    in_wld(lambda cell: cell.replace('"0.080761, 0.085915, 0.091335, 0.100373, 0.116098", \\\n', "", 1)),
    lambda text: text[:len(text) // 2]])
def test_missing_or_garbled_liberty_fails(tmp_path, edit):
    text = edit(LIBERTY)
    assert text != LIBERTY
    with pytest.raises(MeasureError):
        wld_liberty.liberty_tables(liberty_file(tmp_path, text))


# OpenSTA

def test_case_sta_output_reads():
    delays = wld_liberty.read_sta(STA_OUT)
    assert delays[("WL", "rise")] == pytest.approx(121.237144)
    assert set(delays) == set(wld_liberty.arcs())


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("arc WL fall 83.254204\n", ""),
    lambda text: text.replace("83.254204", "83.2x4204"),
    lambda text: text.replace("83.254204", "0.0"),
    lambda text: text + "arc WL rise 121.237144\n",
    lambda text: text + "Warning: net w0_re not found.\n",
    lambda text: "Error: cannot read file stage.v.\n" + text])
def test_missing_or_garbled_sta_output_fails(edit):
    with pytest.raises(MeasureError):
        wld_liberty.read_sta(edit(STA_OUT))


def stage():
    return {"slew_ps": 96.6, "rsel": 7.833, "re": 8.397, "re_b": 6.241, "cap_z": 12.11}


def test_sta_run_on_the_case_liberty(tmp_path):
    needs_sta()
    _, kit_liberty = wld_liberty.libraries("tt")
    delays = wld_liberty.run_sta(tmp_path, kit_liberty, liberty_file(tmp_path, LIBERTY), stage())
    assert delays == pytest.approx(wld_liberty.read_sta(STA_OUT), rel=1e-6)


def test_sta_run_that_fails(tmp_path):
    needs_sta()
    _, kit_liberty = wld_liberty.libraries("tt")
    garbled = liberty_file(tmp_path, LIBERTY.replace("cell (px_rdrv_1)", "cell (px_rdrv_9)"))
    with pytest.raises(MeasureError, match="sta"):
        wld_liberty.run_sta(tmp_path, kit_liberty, garbled, stage())


def test_sta_missing_fails(tmp_path):
    _, kit_liberty = wld_liberty.libraries("tt")
    with pytest.raises(MeasureError, match="PATH"):
        wld_liberty.run_sta(tmp_path, kit_liberty, liberty_file(tmp_path, LIBERTY), stage(),
                            sta=str(tmp_path / "no_sta"))


# the post script's entry

def test_main_without_a_corner_prints_nothing(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert wld_liberty.main([str(log)]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures_and_leaves_no_files(tmp_path, monkeypatch, capsys):
    needs_sta()
    log = tmp_path / "run.log"
    log.write_text(LOG)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wld_liberty.main([str(log)]) == 0
    assert re.search(r"(?m)^excess = \S+$", capsys.readouterr().out)
    assert list(tmp_path.iterdir()) == [log]
