import re

import pytest

from plexbit import array, block
from plexbit.frame import dbu


@pytest.mark.parametrize("words", [6, 0, 3, -8])
def test_word_count_not_power_of_two_refused(words):
    with pytest.raises(array.ArrayError, match="power of two"):
        array.address_bits(words)


def test_cli_refuses_six_words(tmp_path, capsys):
    assert array.main(["6", "8", "--utilisation", "0.8", "--out", str(tmp_path)]) != 0
    assert "power of two" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("words, bits", [(1, 0), (2, 1), (4, 2), (8, 3)])
def test_address_bits(words, bits):
    assert array.address_bits(words) == bits


def netlist(words, bits):
    return array.verilog(words, bits)


def cells_on(text, net):
    return re.findall(rf"(\w+) (\w+) \([^;]*\.\w+\({re.escape(net)}\)", text)


def test_ports():
    text = netlist(8, 8)
    assert "module px_rf8x8 (CLK, WE, WADDR, WDATA, RADDR, RDATA);" in text
    for port in ("input [2:0] WADDR;", "input [2:0] RADDR;", "input [7:0] WDATA;", "output [7:0] RDATA;"):
        assert port in text


def test_one_word_has_no_address():
    text = netlist(1, 4)
    assert "module px_rf1x4 (CLK, WE, WDATA, RDATA);" in text
    assert ".GATE(WE)" in text and "px_wld_2 w0_rld (.A(tie_hi)" in text


def test_data_line_buffered_once_for_eight_words():
    for words, buffers in ((8, 1), (16, 2), (2, 1)):
        stack, rest = array.instances(words, 4)
        per_line = [i for i in rest if i.name.startswith("wd0_buf")]
        assert len(per_line) == buffers
        loads = {}
        for row in stack:
            for instance in row:
                for pin, net in instance.pins:
                    if pin == "D" and net.startswith("wd0_"):
                        loads[net] = loads.get(net, 0) + 1
        assert max(loads.values()) <= array.WORDS_PER_BUFFER and sum(loads.values()) == words


GATES = {"sg13g2_inv_1": lambda x: not x[0], "sg13g2_nor2_1": lambda x: not any(x),
         "sg13g2_nor3_1": lambda x: not any(x), "sg13g2_nor4_1": lambda x: not any(x),
         "sg13g2_and2_1": all, "sg13g2_and3_1": all}


def evaluate(rest, inputs):
    """Levels of every net that the decoders and inverters drive, from the port levels."""
    level = dict(inputs)
    gates = [i for i in rest if i.cell in GATES]
    for _ in gates:
        for gate in gates:
            pins = dict(gate.pins)
            output = pins.pop("Y", None) or pins.pop("X")
            if all(net in level for net in pins.values()):
                level[output] = bool(GATES[gate.cell]([level[net] for net in pins.values()]))
    return level


@pytest.mark.parametrize("words", [2, 4, 8, 16])
def test_decoders_select_one_word(words):
    """Every address selects exactly its own word to read, and to write only while WE is high."""
    abits = array.address_bits(words)
    _, rest = array.instances(words, 2)
    for address in range(words):
        for we in (0, 1):
            ports = {f"{name}[{k}]": address >> k & 1 for k in range(abits) for name in ("WADDR", "RADDR")}
            level = evaluate(rest, dict(ports, WE=we))
            read = [w for w in range(words) if level[f"w{w}_rsel"]]
            written = [w for w in range(words) if level[f"w{w}_wsel"]]
            assert read == [address]
            assert written == ([address] if we else [])


def test_word_in_column_order():
    stack, _ = array.instances(2, 3)
    assert [i.name for i in stack[1]] == ["w1_wld", "w1_bit0", "w1_rd0", "w1_bit1", "w1_rd1",
                                          "w1_bit2", "w1_rd2", "w1_rld"]


def test_floorplan_height_from_stack(frame):
    plan = array.floorplan(8, 8, utilisation=0.8)
    x0, y0, x1, y1 = plan.core
    assert dbu(y1 - y0) == 8 * frame.height
    assert dbu(x0) % frame.site == 0 and dbu(y0) % frame.row == 0
    assert block.phases(x0, y0, frame) == ([0], [0])
    wider = array.floorplan(8, 8, utilisation=0.6)
    assert wider.core[3] - wider.core[1] == y1 - y0 and wider.core[2] > x1


def test_short_floorplan_refused():
    with pytest.raises(array.ArrayError, match="7 row pairs"):
        array.floorplan(8, 8, utilisation=0.8, row_pairs=7)
    assert array.floorplan(8, 8, utilisation=0.8, row_pairs=8).row_pairs == 8


def test_core_narrower_than_stack_refused():
    width = array.stack_width(8, 8)
    with pytest.raises(array.ArrayError, match="narrower than the word stack"):
        array.floorplan(8, 8, width_um=width - 0.48)
    assert array.floorplan(8, 8, width_um=width).core[2] - array.floorplan(8, 8, width_um=width).core[0] \
        == pytest.approx(width)


@pytest.mark.parametrize("utilisation", [0, 1.01, -0.5])
def test_utilisation_out_of_range_refused(utilisation):
    with pytest.raises(array.ArrayError, match="utilisation"):
        array.floorplan(8, 8, utilisation=utilisation)


def test_placement_aligns_columns(frame):
    plan = array.floorplan(4, 2, utilisation=0.8)
    script = array.placement(4, 2, plan)
    places = re.findall(r"place_inst -name (w(\d)_\w+) -location \{([\d.]+) ([\d.]+)\} -orientation (\w+)", script)
    assert len(places) == 4 * (2 * 2 + 2)
    columns = {}
    for name, word, x, y, orientation in places:
        columns.setdefault(name.split("_", 1)[1], set()).add(x)
        assert dbu(float(y)) == dbu(plan.core[1]) + int(word) * frame.height
        assert orientation == ("MX" if int(word) % 2 else "R0")
    assert all(len(xs) == 1 for xs in columns.values())
    assert "set_dont_touch [get_cells {wd0_buf0 wd1_buf0}]" in script


# kit references

GATES_LOW = {"sg13g2_nand2_1": lambda x: not all(x), "sg13g2_nand3_1": lambda x: not all(x)}


@pytest.mark.parametrize("words", [2, 4, 8, 16])
def test_kit_read_enable_low_for_one_word(words):
    abits = array.address_bits(words)
    _, rest = array.instances(words, 2, "kit")
    for address in range(words):
        ports = {f"RADDR[{k}]": address >> k & 1 for k in range(abits)}
        ports.update({f"WADDR[{k}]": 0 for k in range(abits)}, WE=0)
        level = dict(ports)
        gates = [i for i in rest if i.cell in GATES or i.cell in GATES_LOW]
        for _ in gates:
            for gate in gates:
                pins = dict(gate.pins)
                output = pins.pop("Y", None) or pins.pop("X")
                if all(net in level for net in pins.values()):
                    level[output] = bool({**GATES, **GATES_LOW}[gate.cell]([level[n] for n in pins.values()]))
        assert [w for w in range(words) if not level[f"w{w}_rsel_b"]] == [address]


@pytest.mark.parametrize("kind, cells", [
    ("kit", {"sg13g2_dlhrq_1": 64, "sg13g2_einvn_2": 64, "sg13g2_inv_1": 7 + 8, "sg13g2_nand3_1": 8}),
    ("kit_tristate", {"sg13g2_dlhrq_1": 64, "sg13g2_ebufn_2": 64, "sg13g2_buf_1": 8}),
    ("kit_andor", {"sg13g2_dlhrq_1": 64, "sg13g2_a22oi_1": 32, "sg13g2_nand4_1": 8, "sg13g2_nor3_1": 8}),
    ("kit_mux", {"sg13g2_dlhrq_1": 64, "sg13g2_mux4_1": 16, "sg13g2_mux2_1": 8, "sg13g2_inv_1": 4}),
])
def test_kit_reference_cells(kind, cells):
    stack, rest = array.instances(8, 8, kind)
    every = array.every(stack, rest)
    for cell, count in cells.items():
        assert sum(i.cell == cell for i in every) == count, cell
    assert not any(i.cell.startswith("px_") for i in every)
    assert sum(i.cell == "sg13g2_tiehi" for i in every) == 1
    assert sum(i.cell == "sg13g2_lgcp_1" for i in every) == 8
    gates = {net for i in every if i.cell == "sg13g2_dlhrq_1" for pin, net in i.pins if pin == "GATE"}
    assert gates == {f"w{w}_gclk" for w in range(8)}


def test_kit_latch_reset_on_one_tie():
    stack, rest = array.instances(8, 8, "kit")
    resets = [dict(i.pins)["RESET_B"] for i in array.every(stack, rest) if "RESET_B" in dict(i.pins)]
    assert len(resets) == 72 and set(resets) == {"tie_hi"}


@pytest.mark.parametrize("kind, words", [("kit", 1), ("kit_andor", 1), ("kit_andor", 16), ("kit_mux", 16), ("nokind", 8)])
def test_kit_forms_refused_where_not_built(kind, words):
    with pytest.raises(array.ArrayError):
        array.instances(words, 8, kind)


def test_design_names():
    assert [array.design_name(8, 8, kind) for kind in array.KINDS] == \
        ["px_rf8x8", "kit_rf8x8", "kitao_rf8x8", "kitmux_rf8x8", "kittri_rf8x8"]


def test_kit_word_in_two_rows(frame):
    plan = array.floorplan(8, 8, utilisation=0.8, kind="kit")
    script = array.placement(8, 8, plan, kind="kit")
    places = re.findall(r"place_inst -name (w(\d)_(bit|rd)(\d)) -location \{([\d.]+) ([\d.]+)\} -orientation (\w+)", script)
    assert len(places) == 128
    columns = {}
    for name, word, what, bit, x, y, orientation in places:
        row = 2 * int(word) + int(bit) // 4
        assert dbu(float(y)) == dbu(plan.core[1]) + row * frame.row
        assert orientation == ("MX" if row % 2 else "R0")
        columns.setdefault((what, bit), set()).add(x)
    assert all(len(xs) == 1 for xs in columns.values())
    # latch and driver abut, four bits a row
    assert float(dict((n, x) for n, *_, x, _y, _o in places)["w0_rd0"]) - plan.core[0] == pytest.approx(7.2)
    assert array.stack_width(8, 8, kind="kit") == pytest.approx(4 * (7.2 + 4.32))


def test_global_placement_places_nothing():
    plan = array.floorplan(8, 8, utilisation=0.8, kind="kit")
    script = array.placement(8, 8, plan, kind="kit", placed="global")
    assert "place_inst" not in script and "set_dont_touch [get_cells {wd0_buf0" in script
    with pytest.raises(array.ArrayError, match="unknown placement"):
        array.placement(8, 8, plan, kind="kit", placed="random")


def test_px_netlist_unchanged_by_kinds():
    assert array.verilog(8, 8) == array.verilog(8, 8, "px")
    assert array.cell_area(8, 8) == pytest.approx(3093.6, abs=0.1)
