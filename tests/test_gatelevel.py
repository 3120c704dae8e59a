"""Gate-level write-then-read of the register-file blocks, and of broken copies that must fail."""

import random
import re
import subprocess
from pathlib import Path

import pytest

from plexbit import array, gatelevel
from plexbit.gatelevel import GateLevelError

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "array" / "px_rf8x8" / "6_final.v"
CASE_LOG = ROOT / "tests" / "cases" / "gatelevel_log.txt"
SWAPPED = ROOT / "tests" / "faults" / "wordlines_swapped.patch"
CASE_PLAN = [(0, 0b0101), (1, 0b1010), (0, 0b0101), (1, 0b0110)]


def netlist(folder, words=8, bits=8, kind="px"):
    path = Path(folder) / f"{array.design_name(words, bits, kind)}.v"
    path.write_text(array.verilog(words, bits, kind))
    return path


def failure(path, words=8, bits=8, out=None, **options):
    with pytest.raises(GateLevelError) as caught:
        gatelevel.run(path, words, bits, out or Path(path).parent / "run", **options)
    return caught.value


# the blocks as generated

@pytest.mark.parametrize("kind", list(array.KINDS))
def test_every_kind_passes_at_8x8(tmp_path, kind):
    result = gatelevel.run(netlist(tmp_path, kind=kind), 8, 8, tmp_path / "run")
    planned = gatelevel.planned_reads(gatelevel.stimulus(8, 8))
    assert (result.reads, result.mismatches, result.unknown) == (len(planned), 0, 0)
    assert result.name == array.design_name(8, 8, kind)
    assert (tmp_path / "run" / "summary.txt").read_text() == result.line() + "\n"


@pytest.mark.parametrize("words", [1, 2, 16])
def test_px_word_counts_pass(tmp_path, words):
    result = gatelevel.run(netlist(tmp_path, words), words, 8, tmp_path / "run")
    assert result.passed and result.reads == len(gatelevel.planned_reads(gatelevel.stimulus(words, 8)))


def test_routed_block_passes(tmp_path):
    if not ROUTED.is_file():
        pytest.fail("build/array/px_rf8x8/6_final.v is not built; make array comes before the tests")
    result = gatelevel.run(ROUTED, 8, 8, tmp_path / "run")
    assert result.passed and result.name == "px_rf8x8"


# planted faults

def test_swapped_wordlines_fail(tmp_path):
    path = netlist(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(SWAPPED)], cwd=tmp_path, check=True)
    text = path.read_text()
    assert "px_wld_2 w2_wld (.A(w2_gclk), .WL(w5_wl), .WL_B(w5_wl_b));" in text
    assert "px_wld_2 w5_wld (.A(w5_gclk), .WL(w2_wl), .WL_B(w2_wl_b));" in text
    error = failure(path)
    assert error.result.mismatches > 0
    assert {int(re.search(r" word (\d+) ", line)[1]) for line in error.result.misses} <= {2, 5}


def test_moved_data_pin_fails(tmp_path):
    path = netlist(tmp_path)
    text = path.read_text()
    moved = text.replace("px_bit_1 w3_bit5 (.D(wd5_0)", "px_bit_1 w3_bit5 (.D(wd6_0)")
    assert moved != text
    path.write_text(moved)
    error = failure(path)
    assert error.result.mismatches > 0
    assert all(" word 3 " in line for line in error.result.misses)


# runs that cannot pass

def test_missing_netlist_fails(tmp_path):
    assert "missing" in str(failure(tmp_path / "px_rf8x8.v"))
    assert "FAIL" in (tmp_path / "run" / "summary.txt").read_text()


def test_missing_cell_model_fails(tmp_path):
    error = failure(netlist(tmp_path), cell_models=tmp_path)
    assert "no model of px_bit_1" in str(error)


def test_missing_kit_model_fails(tmp_path, monkeypatch):
    path = netlist(tmp_path)
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "sg13g2_stdcell.v" in str(failure(path))


@pytest.mark.parametrize("variable", ["IVERILOG", "VVP"])
def test_missing_tool_fails(tmp_path, monkeypatch, variable):
    monkeypatch.setenv(variable, str(tmp_path / "nothing"))
    assert variable in str(failure(netlist(tmp_path)))


def test_compile_error_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace(".QB(w0_qb0));", ".QB(w0_qb0))", 1))
    assert "iverilog failed" in str(failure(path))


def test_wrong_word_width_fails(tmp_path):
    assert "(WDATA) of px_rf8x8 expects 8 bits, got 4" in str(failure(netlist(tmp_path), bits=4))


def vvp_through(tmp_path, monkeypatch, filter_command):
    script = tmp_path / "vvp"
    script.write_text(f"#!/bin/sh\n{gatelevel.tool('VVP')} \"$@\" | {filter_command}\n")
    script.chmod(0o755)
    monkeypatch.setenv("VVP", str(script))


def test_truncated_log_fails(tmp_path, monkeypatch):
    vvp_through(tmp_path, monkeypatch, "head -n 40")
    assert "no final summary" in str(failure(netlist(tmp_path)))


def test_garbled_log_fails(tmp_path, monkeypatch):
    vvp_through(tmp_path, monkeypatch, "sed '7s/ ok$/ o#k/'")
    assert "log line 7 is not a read" in str(failure(netlist(tmp_path)))


def test_cli_passes_then_fails_in_one_folder(tmp_path, capsys):
    path = netlist(tmp_path, 2, 4)
    out = tmp_path / "run"
    assert gatelevel.main([str(path), "--words", "2", "--bits", "4", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert printed.endswith(", 0 mismatches, 0 X or Z, pass\n") and printed == (out / "summary.txt").read_text()
    path.write_text(path.read_text().replace(".D(wd1_0)", ".D(wd2_0)", 1))
    assert gatelevel.main([str(path), "--words", "2", "--bits", "4", "--out", str(out)]) == 1
    assert "FAIL" in capsys.readouterr().out and "FAIL" in (out / "summary.txt").read_text()


# the log reader

def case_log(*changes):
    text = CASE_LOG.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


def test_clean_log_passes():
    result = gatelevel.read_log(case_log(), CASE_PLAN, "px_rf2x4")
    assert (result.reads, result.mismatches, result.unknown, result.passed) == (4, 0, 0, True)


def test_mismatch_line_fails():
    with pytest.raises(GateLevelError, match="1 mismatches") as caught:
        gatelevel.read_log(case_log(("got 1010 ok", "got 1000 mismatch"), ("mismatches 0", "mismatches 1")), CASE_PLAN)
    assert caught.value.result.mismatches == 1 and not caught.value.result.passed


def test_unknown_read_fails():
    with pytest.raises(GateLevelError, match="1 X or Z") as caught:
        gatelevel.read_log(case_log(("got 0110 ok", "got 01x0 unknown"), ("unknown 0", "unknown 1")), CASE_PLAN)
    assert caught.value.result.unknown == 1


def test_log_without_summary_fails():
    text = case_log()
    with pytest.raises(GateLevelError, match="no final summary"):
        gatelevel.read_log(text[:text.index("summary")], CASE_PLAN)
    with pytest.raises(GateLevelError, match="no final summary"):
        gatelevel.read_log("", CASE_PLAN)


@pytest.mark.parametrize("changes, message", [
    ((("summary reads 4", "summary reads 3"),), "disagrees"),
    ((("got 1010 ok", "got 1000 ok"),), "says ok"),
    ((("got 0101 ok\nread 4", "got 0101 ok\nVVP warning\nread 4"),), "not a read"),
    ((("read 3 cycle", "read 2 cycle"),), "is read 2"),
    ((("word 1 expect 0110", "word 1 expect 1010"),), "the plan"),
    ((("got 0110 ok", "got 110 ok"),), "bits read"),
])
def test_broken_log_fails(changes, message):
    with pytest.raises(GateLevelError, match=message):
        gatelevel.read_log(case_log(*changes), CASE_PLAN)


def test_log_short_of_the_plan_fails():
    with pytest.raises(GateLevelError, match="4 reads of the 5 planned"):
        gatelevel.read_log(case_log(), CASE_PLAN + [(0, 0b0101)])


# stimulus and models

def test_every_word_written_and_read_in_every_pass():
    words, bits = 8, 8
    cycles = gatelevel.stimulus(words, bits)
    passes = len(gatelevel.backgrounds(words, bits, random.Random(0)))
    writes = [c.waddr for c in cycles if c.we]
    assert len(writes) == passes * words
    assert all(sorted(writes[k:k + words]) == list(range(words)) for k in range(0, len(writes), words))
    assert len([c for c in cycles if not c.we]) > len(writes) // 2
    reads = [word for word, _ in gatelevel.planned_reads(cycles)]
    assert all(reads.count(word) >= passes for word in range(words))


@pytest.mark.parametrize("words, bits", [(2, 8), (8, 8), (16, 8)])
def test_address_and_data_change_every_cycle(words, bits):
    cycles = gatelevel.stimulus(words, bits)
    assert all(a.waddr != b.waddr and a.wdata != b.wdata for a, b in zip(cycles, cycles[1:]))


def test_every_two_bits_of_a_word_differ_in_some_pass():
    for bits in (1, 2, 5, 8):
        data = gatelevel.backgrounds(8, bits, random.Random(1))
        for word in range(8):
            for i in range(bits):
                for j in range(i):
                    assert any((d[word] >> i ^ d[word] >> j) & 1 for d in data)
        assert all(len(set(d)) == 8 for d in data if bits >= 3)


def test_kit_copy_drives_every_delayed_signal():
    path = gatelevel.model_files(array.verilog(2, 1))[1]
    copy = gatelevel.kit_copy(path.read_text())
    for module in re.split(r"(?=^module\s)", copy, flags=re.M)[1:]:
        declared = set(re.findall(r"\b(delayed_\w+)\b", module.split("specify")[0].split("assign")[0]))
        assigned = set(re.findall(r"assign (delayed_\w+) = (\w+);", module))
        assert declared == {delayed for delayed, _ in assigned}, module.split("(")[0]
        assert all(delayed == f"delayed_{source}" for delayed, source in assigned)
