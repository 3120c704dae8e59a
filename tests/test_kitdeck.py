"""The test decks' ngspice runner: a run that prints an error fails, whatever ngspice's exit status."""

import pytest

from kitdeck import run_kit_deck

DIVIDER = """vdd vdd 0 {vdd}
r1 vdd mid 1k
r2 mid 0 1k
.control
op
print v(mid)
"""


def run(folder, control):
    return run_kit_deck(folder, "kitdeck test", "", DIVIDER + control + ".endc\n.end\n", 1.2)


def test_clean_run_gives_its_log(tmp_path):
    log = run(tmp_path, "")
    assert "v(mid) = 6.000000e-01" in log


@pytest.mark.parametrize("control", ["let y = nothere + 1\n", "echo Error: printed by the deck\n"])
def test_error_with_exit_status_0_fails(tmp_path, control):
    with pytest.raises(AssertionError, match="ngspice: Error"):
        run(tmp_path, control)


def test_failed_run_fails(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "quit 1\n")


def test_failed_measure_is_left_to_the_reader(tmp_path):
    """A measure that fails is the log reader's to judge, as a delay whose output never followed is."""
    log = run(tmp_path, "tran 1n 10n\nmeas tran never when v(mid)=2\n")
    assert "Error: measure  never  when(WHEN) : out of interval" in log
