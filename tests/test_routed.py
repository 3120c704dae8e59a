"""The checks of the routed register files, on the blocks in build/array and on broken copies."""

import copy
import functools
import json
import os
from pathlib import Path

import pytest

from plexbit import array, routed

ROOT = Path(__file__).resolve().parent.parent
NAME = "px_rf8x8"
BLOCK = ROOT / "build" / "array" / NAME

# blocks make array routes: generated instances, word-select pins and their nets, word driver outputs
BLOCKS = {"px_rf8x8": (200, 256, 32, 40), "kit_rf8x8": (184, 128, 16, 8)}


@functools.cache
def collected(name):
    try:
        return routed.collect(ROOT / "build" / "array" / name)
    except routed.RoutedError as error:
        pytest.fail(f"no summary of the routed block {name}: {error}")


def generated(name):
    try:
        return routed.read_netlist(ROOT / "build" / "array" / name / f"{name}.v")
    except routed.RoutedError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def summary():
    return collected(NAME)


@pytest.fixture(scope="module")
def netlist():
    return generated(NAME)


@pytest.fixture(scope="module", params=list(BLOCKS))
def block(request, summary, netlist):
    if request.param == NAME:
        return NAME, summary, netlist
    return request.param, collected(request.param), generated(request.param)


def changed(summary):
    return copy.deepcopy(summary)


def instance(summary, name):
    return next(i for i in summary["instances"] if i["name"] == name)


def term(summary, name, pin):
    return next(t for t in instance(summary, name)["terms"] if t["pin"] == pin)


def assert_fails(result, *words):
    assert not result.passed
    assert any(all(word in problem for word in words) for problem in result.problems), result.problems


# the block as routed

def test_summary_written_whole(block):
    name, summary, _ = block
    assert routed.load_summary(ROOT / "build" / "array" / name / routed.RUN / routed.SUMMARY) == summary


def test_instances_on_block(block):
    name, summary, netlist = block
    result = routed.check_instances(summary, netlist)
    assert result.passed, result.problems
    assert result.details["matched"] == len(netlist) == BLOCKS[name][0]


def test_supplies_on_block(block):
    _, summary, _ = block
    result = routed.check_supplies(summary)
    assert result.passed, result.problems
    assert result.details["terminals"] >= 2 * len(summary["instances"])


def test_wordline_pairs_on_block(block):
    name, summary, netlist = block
    result = routed.check_wordline_pairs(summary, netlist)
    assert result.passed, result.problems
    assert (result.details["pins"], result.details["nets"]) == BLOCKS[name][1:3]


def test_wordline_loads_on_block(block):
    name, summary, _ = block
    result = routed.check_wordline_loads(summary)
    assert result.passed, result.problems
    assert len(summary["wordline_loads"]) == BLOCKS[name][3]


def test_liberty_on_block(block):
    _, summary, _ = block
    result = routed.check_liberty(summary)
    assert result.passed, result.problems


def test_table_on_block(block):
    name, summary, _ = block
    code, text = routed.report(summary, ROOT / "build" / "array" / name)
    assert "worst" in text and "added by the flow" in text
    assert code == 0, text


def test_one_tie_on_block(block):
    _, summary, _ = block
    ties = [i["name"] for i in summary["instances"] if i["master"].startswith("sg13g2_tie")]
    assert ties == ["tie"]


def buffered(summary, name, master, net, load, pin):
    """A copy with a buffer from net to the given load pin."""
    broken = changed(summary)
    broken["instances"].append({"name": name, "master": master, "terms": [
        {"pin": "A", "net": net, "io": "INPUT", "sig": "SIGNAL"},
        {"pin": "X", "net": f"{name}_x", "io": "OUTPUT", "sig": "SIGNAL"},
        {"pin": "VDD", "net": "VDD", "io": "INOUT", "sig": "POWER"},
        {"pin": "VSS", "net": "VSS", "io": "INOUT", "sig": "GROUND"}]})
    term(broken, load, pin)["net"] = f"{name}_x"
    return broken


def test_latch_gate_on_clock_tree_fails():
    netlist = generated("kit_rf8x8")
    broken = buffered(collected("kit_rf8x8"), "clkbuf_w2", "sg13g2_buf_2", "w2_gclk", "w2_bit6", "GATE")
    result = routed.check_wordline_pairs(broken, netlist)
    assert_fails(result, "w2_bit6/GATE", "clkbuf_w2/X", "w2_gate/GCLK")
    assert_fails(result, "w2_gclk", "clkbuf_w2/A")


# D12

def test_dropped_instance_fails(summary, netlist):
    broken = changed(summary)
    broken["instances"].remove(instance(broken, "w3_bit5"))
    assert_fails(routed.check_instances(broken, netlist), "w3_bit5", "missing")


def test_swapped_master_fails(summary, netlist):
    broken = changed(summary)
    instance(broken, "rd2_buf")["master"] = "sg13g2_buf_4"
    assert_fails(routed.check_instances(broken, netlist), "rd2_buf", "sg13g2_buf_4")


def test_added_instances_listed_apart(summary, netlist):
    broken = changed(summary)
    broken["instances"].append({"name": "FILLER_99_1", "master": "sg13g2_fill_1", "terms": []})
    before = routed.check_instances(summary, netlist)
    after = routed.check_instances(broken, netlist)
    assert after.details["matched"] == before.details["matched"]
    assert "FILLER_99_1" in after.details["added"][("filler", "FILLER", "sg13g2_fill_1")]
    assert after.problems == before.problems


# D13

def test_unconnected_vss_fails(summary):
    broken = changed(summary)
    term(broken, "w2_rd4", "VSS")["net"] = None
    assert_fails(routed.check_supplies(broken), "w2_rd4/VSS", "unconnected")


def test_vss_on_vdd_fails(summary):
    broken = changed(summary)
    term(broken, "w5_wld", "VSS")["net"] = "VDD"
    assert_fails(routed.check_supplies(broken), "w5_wld/VSS", "VDD")


# D20

def test_buffer_between_wordline_and_bit_fails(summary, netlist):
    broken = buffered(summary, "wl_buffer", "sg13g2_buf_1", "w0_wl", "w0_bit3", "WL")
    result = routed.check_wordline_pairs(broken, netlist)
    assert_fails(result, "w0_bit3/WL", "wl_buffer/X")
    assert_fails(result, "w0_wl", "wl_buffer/A")


def test_read_enable_pair_split_fails(summary, netlist):
    broken = changed(summary)
    term(broken, "w4_rd6", "RE_B")["net"] = "w5_re_b"
    assert_fails(routed.check_wordline_pairs(broken, netlist), "w4_rd6/RE_B", "w5_rld/WL_B")


# D19

def loaded(summary, shares):
    """A copy whose named wordline loads are the given shares of their limits, the rest pins only."""
    broken = changed(summary)
    for load in broken["wordline_loads"]:
        assert load["pin_cap"] < 0.8 * load["limit"]
        share = shares.get((load["instance"], load["pin"]))
        load["wire_cap"] = 0.0 if share is None else share * load["limit"] - load["pin_cap"]
    return broken


def test_load_one_percent_over_fails(summary):
    result = routed.check_wordline_loads(loaded(summary, {("w6_rld", "WL_B"): 1.01}))
    assert_fails(result, "w6_rld/WL_B", "over its max_capacitance")
    assert result.details["worst"]["pin"] == "w6_rld/WL_B"
    assert result.details["worst"]["margin"] < 0


def test_load_just_under_passes(summary):
    result = routed.check_wordline_loads(loaded(summary, {("w6_rld", "WL_B"): 0.999}))
    assert result.passed, result.problems
    assert result.details["worst"]["pin"] == "w6_rld/WL_B"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_loads(summary, order):
    broken = loaded(summary, {("w1_wld", "WL"): 0.8, ("w2_wld", "WL_B"): 0.9})
    broken["wordline_loads"] = broken["wordline_loads"][::order]
    worst = routed.check_wordline_loads(broken).details["worst"]
    assert worst["pin"] == "w2_wld/WL_B"
    assert worst["share"] == pytest.approx(0.9)


def test_missing_load_fails(summary):
    broken = changed(summary)
    broken["wordline_loads"] = [load for load in broken["wordline_loads"]
                                if (load["instance"], load["pin"]) != ("w7_wld", "WL")]
    assert_fails(routed.check_wordline_loads(broken), "w7_wld/WL", "no load")


def test_missing_limit_fails(summary):
    broken = changed(summary)
    broken["wordline_loads"][0]["limit"] = None
    assert_fails(routed.check_wordline_loads(broken), "limit")


# D22

def test_liberty_in_additional_libs_fails(summary, tmp_path):
    text = (ROOT / "flow" / "config.mk").read_text()
    moved = text.replace("export ADDITIONAL_TYP_LIBS", "export ADDITIONAL_LIBS")
    moved = "\n".join(f"PROJECT := {ROOT}" if line.startswith("PROJECT :=") else line
                      for line in moved.splitlines()) + "\n"
    assert moved.count("export ADDITIONAL_LIBS") == 1 and f"PROJECT := {ROOT}" in moved
    (tmp_path / "config.mk").write_text(moved)

    files = routed.lib_files(tmp_path / "config.mk", NAME, tmp_path / "make", os.environ["FLOW_HOME"])
    assert files and routed.PROJECT_LIB.name not in " ".join(files)
    broken = changed(summary)
    broken["lib_files"] = files
    assert_fails(routed.check_liberty(broken), "LIB_FILES", "does not name")


def test_step_without_project_liberty_fails(summary):
    broken = changed(summary)
    reads = broken["liberty_logs"]["4_1_cts.log"]
    reads[:] = [path for path in reads if Path(path).name != routed.PROJECT_LIB.name]
    assert_fails(routed.check_liberty(broken), "4_1_cts.log")


def test_no_liberty_read_fails(summary):
    broken = changed(summary)
    broken["liberty_logs"] = {log: [] for log in broken["liberty_logs"]}
    assert_fails(routed.check_liberty(broken), "read_liberty")


# summary, netlist and SPEF readers

def test_missing_summary_fails(tmp_path):
    with pytest.raises(routed.RoutedError, match="not found"):
        routed.load_summary(tmp_path / "summary.json")


@pytest.mark.parametrize("garble", ["truncated", "nan", "no loads", "string load", "not an object"])
def test_garbled_summary_fails(summary, tmp_path, garble):
    text = json.dumps(summary)
    broken = changed(summary)
    if garble == "truncated":
        text = text[: len(text) // 2]
    elif garble == "nan":
        broken["wordline_loads"][3]["wire_cap"] = float("nan")
        text = json.dumps(broken)
    elif garble == "no loads":
        del broken["wordline_loads"]
        text = json.dumps(broken)
    elif garble == "string load":
        broken["wordline_loads"][3]["pin_cap"] = "0.012"
        text = json.dumps(broken)
    else:
        text = json.dumps([broken])
    path = tmp_path / "summary.json"
    path.write_text(text)
    with pytest.raises(routed.RoutedError):
        routed.load_summary(path)


def test_missing_block_fails(tmp_path, capsys):
    assert routed.main([str(tmp_path / NAME)]) != 0
    assert "missing" in capsys.readouterr().err


def test_netlist_reader_matches_generator():
    stack, rest = array.instances(8, 8)
    assert routed.parse_netlist(array.verilog(8, 8)) == [i for row in stack for i in row] + rest


def test_netlist_reader_refuses_unparsed_line():
    text = array.verilog(2, 1).replace("endmodule", "  assign x = y;\nendmodule")
    with pytest.raises(routed.RoutedError, match="not parsed"):
        routed.parse_netlist(text)


SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "top"
*DELIMITER :
*C_UNIT 1 PF

*NAME_MAP
*1 w0_wl
*2 w0_wl
*3 w0_bit0

*PORTS
CLK I

*D_NET *1 0.003
*CONN
*I *2:WL O *D px_wld_2
*I *3:WL I *D px_bit_1
*CAP
1 *2:WL 0.001
2 *1:8 0.0015
3 *1:8 *7:2 0.0005
*RES
1 *2:WL *1:8 20
2 *1:8 *3:WL 20
*END
"""


def test_spef_net_named_like_its_driver():
    design, nets = routed.read_spef(SPEF)
    assert design == "top"
    assert nets["w0_wl"].total == pytest.approx(0.003)
    assert nets["w0_wl"].pins == {"w0_wl/WL", "w0_bit0/WL"}


@pytest.mark.parametrize("change", [("*D_NET *1 0.003", "*D_NET *1 0.004"), ("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
                                    ("2 *1:8 0.0015", "2 *1:8"), ("*END\n", "")])
def test_spef_refused(change):
    with pytest.raises(routed.RoutedError):
        routed.read_spef(SPEF.replace(*change))
