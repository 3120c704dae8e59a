"""The characterisation benchmark's reading of run times, on made-up run folders."""

import pytest

from plexbit import char_bench, characterise
from plexbit.log import MeasureError

DECK = ".tran 10p 12.6n 0 20p\n"
CONTROL = ".control\ntran 10p 3.5n 0 20p\nalter cload 0.016p\ntran 10p 4.5n 0 20p\n.endc\n"
LOG = "Transient timepoints = 700\nTotal analysis time (seconds) = 0.5\n"


def runs(tmp_path, lines):
    """Run folders with a run.time each, {path below runs: line}."""
    for path, line in lines.items():
        folder = tmp_path / path
        folder.mkdir(parents=True)
        (folder / "run.time").write_text(line)
    return tmp_path


def test_run_time_reads_the_log_and_the_deck():
    line = characterise.run_time(DECK, LOG, 0.8)
    assert line.split() == ["wall_s=0.800", "analysis_s=0.5", "simulated_ns=12.6", "timepoints=700"]


def test_run_time_adds_the_transients_of_a_control_loop():
    assert "simulated_ns=8" in characterise.run_time(CONTROL, LOG, 0.8)


def test_log_without_statistics_is_not_read_as_zero(tmp_path):
    line = characterise.run_time(DECK, "no statistics here\n", 0.8)
    folder = runs(tmp_path, {"tt/px_wld_2/A-WL/slew0": line})
    with pytest.raises(MeasureError, match="no reading"):
        char_bench.summary(folder)


@pytest.mark.parametrize("line", ["wall_s=1.0 analysis_s=0.5 simulated_ns=3\n",
                                  "wall_s=1.O analysis_s=0.5 simulated_ns=3 timepoints=10\n", ""])
def test_garbled_run_time_raises(tmp_path, line):
    folder = runs(tmp_path, {"tt/px_wld_2/leakage": line})
    with pytest.raises(MeasureError):
        char_bench.summary(folder)


def test_no_runs_raise(tmp_path):
    with pytest.raises(MeasureError, match="no run.time"):
        char_bench.summary(tmp_path)


def test_summary_adds_up_by_cell_and_family(tmp_path):
    folder = runs(tmp_path, {
        "tt/px_wld_2/A-WL/slew0": "wall_s=2.0 analysis_s=1.5 simulated_ns=10 timepoints=100\n",
        "ss/px_wld_2/A-WL/slew0": "wall_s=3.0 analysis_s=2.0 simulated_ns=10 timepoints=300\n",
        "tt/px_wld_2/cap-A-0": "wall_s=0.5 analysis_s=0.25 simulated_ns=8.6 timepoints=50\n",
        "tt/px_bit_1/constraints/step3/hold-rise": "wall_s=4.0 analysis_s=3.0 simulated_ns=60 timepoints=900\n",
    })
    totals = char_bench.summary(folder)
    assert sorted(totals) == [("px_bit_1", "constraints"), ("px_wld_2", "A-WL"), ("px_wld_2", "capacitance")]
    arc = totals[("px_wld_2", "A-WL")]
    assert (arc["runs"], arc["wall_s"], arc["loading_s"], arc["timepoints"]) == (2, 5.0, 1.5, 400)
    text = char_bench.table(totals)
    assert "     - 4\n     - 89\n     - 1350\n     - 9.5\n     - 2.8\n" in text
