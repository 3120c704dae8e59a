"""The register file and its kit-only references: structural Verilog, floorplan and placement script.

A px block stacks one word a row pair of abutted Plexbit cells: the write wordline driver, every bit
with its read driver in column order, then the read-enable driver. The kit references hold the same
ports and periphery with sg13g2_dlhrq_1 bits, two kit rows a word, and a read path of kit cells
(doc/array.rst). `python -m plexbit array WORDS BITS` writes NAME.v, NAME.sdc, floorplan.mk and place.tcl.
"""

import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

from plexbit import block, kit
from plexbit.frame import Frame, dbu, um

CLOCK_PERIOD_NS = 2.5
PORT_DELAY_NS = 0.5

# words a data-line buffer drives; 8 bit loads is the kit's max_fanout
WORDS_PER_BUFFER = 8

# die margin around the core, for the block's pins
MARGIN_UM = 4.0

KIT = {
    "flop": "sg13g2_dfrbpq_1",
    "clock_gate": "sg13g2_lgcp_1",
    "inverter": "sg13g2_inv_1",
    "buffer": "sg13g2_buf_1",
    "data_buffer": "sg13g2_buf_2",
    "tie": "sg13g2_tiehi",
    "write_decoder": {0: None, 1: "sg13g2_nor2_1", 2: "sg13g2_nor3_1", 3: "sg13g2_nor4_1"},
    "read_decoder": {0: None, 1: "sg13g2_inv_1", 2: "sg13g2_nor2_1", 3: "sg13g2_nor3_1"},
    "read_decoder_low": {1: "sg13g2_inv_1", 2: "sg13g2_nand2_1", 3: "sg13g2_nand3_1"},
    "write_join": "sg13g2_and3_1",
    "read_join": "sg13g2_and2_1",
    "read_join_low": "sg13g2_nand2_1",
    "latch": "sg13g2_dlhrq_1",
    "einvn": "sg13g2_einvn_2",
    "ebufn": "sg13g2_ebufn_2",
    "and_or": "sg13g2_a22oi_1",
    "or_join": {1: "sg13g2_inv_1", 2: "sg13g2_nand2_1", 4: "sg13g2_nand4_1"},
    "mux2": "sg13g2_mux2_1",
    "mux4": "sg13g2_mux4_1",
}
DECODER_PINS = ("A", "B", "C", "D")


@dataclass(frozen=True)
class Kind:
    prefix: str
    read: str            # px, einvn, ebufn, andor or mux
    about: str


# the px block and the kit-only references of the same ports and periphery
KINDS = {
    "px": Kind("px", "px", "px_bit_1 and px_rdrv_1, two px_wld_2 a word"),
    "kit": Kind("kit", "einvn", "the same array: sg13g2_dlhrq_1 and sg13g2_einvn_2, the clock gate on GATE"),
    "kit_andor": Kind("kitao", "andor", "sg13g2_dlhrq_1, sg13g2_a22oi_1 and an OR of NANDs on the one-hot read select"),
    "kit_mux": Kind("kitmux", "mux", "sg13g2_dlhrq_1 and a tree of sg13g2_mux4_1 and sg13g2_mux2_1 on RADDR"),
    "kit_tristate": Kind("kittri", "ebufn", "sg13g2_dlhrq_1 and sg13g2_ebufn_2 a bit"),
}
PLACEMENTS = ("script", "global")

# above this many address bits the decoders are predecoded in two groups
MAX_DECODER_BITS = 3


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple          # ((pin, net), ...)


@dataclass(frozen=True)
class Row:
    """Cells of one word abutted left to right: a double-height row, or the lower (level 0) or
    upper (level 1) kit row of the word's row pair."""
    word: int
    level: int
    cells: tuple

    def __iter__(self):
        return iter(self.cells)

    def __len__(self):
        return len(self.cells)

    def __getitem__(self, k):
        return self.cells[k]


def kind_of(kind):
    if kind not in KINDS:
        raise ArrayError(f"unknown kind {kind!r}: one of {', '.join(KINDS)}")
    return KINDS[kind]


def address_bits(words):
    if not isinstance(words, int) or words < 1 or words & (words - 1):
        raise ArrayError(f"{words} words: the word count must be a power of two, because every read "
                         f"address must enable exactly one read driver on each bitline")
    bits = words.bit_length() - 1
    if bits > 2 * MAX_DECODER_BITS:
        raise ArrayError(f"{words} words: the decoders here take at most {2 * MAX_DECODER_BITS} address bits")
    return bits


def design_name(words, bits, kind="px"):
    return f"{kind_of(kind).prefix}_rf{words}x{bits}"


def select(address, word, k):
    """The address line of bit k that is low when the address is word."""
    return f"{address}_b[{k}]" if word >> k & 1 else f"{address.upper()}[{k}]"


def select_high(address, word, k):
    """The address line of bit k that is high when the address is word."""
    return f"{address.upper()}[{k}]" if word >> k & 1 else f"{address}_b[{k}]"


def groups(abits):
    """Address bits of the low and high predecode groups."""
    low = abits // 2
    return range(low), range(low, abits)


def predecoded(word, abits):
    """Names of the low and high predecode lines that select word."""
    names = []
    for group, bits in zip(("lo", "hi"), groups(abits)):
        value = sum((word >> k & 1) << i for i, k in enumerate(bits))
        names.append(f"_{group}{value}")
    return names


def predecoders(abits, read=True):
    """One line for each value of each address group, high when the group holds that value."""
    found = []
    for prefix, address in (("wpre", "waddr"), ("rpre", "raddr"))[:2 if read else 1]:
        for group, bits in zip(("lo", "hi"), groups(abits)):
            for value in range(1 << len(bits)):
                word = sum((value >> i & 1) << k for i, k in enumerate(bits))
                inputs = [select(address, word, k) for k in bits]
                found.append(Instance(f"{prefix}_{group}{value}_dec", KIT["read_decoder"][len(bits)],
                                      tuple(zip(DECODER_PINS, inputs)) + (("Y", f"{prefix}_{group}{value}"),)))
    return found


def check_form(words, bits, kind):
    read = kind_of(kind).read
    if bits < 1:
        raise ArrayError(f"{bits} bits: a word needs at least one bit")
    abits = address_bits(words)
    if read != "px" and words < 2:
        raise ArrayError(f"{words} word: the kit references are built for two words or more")
    if read in ("andor", "mux") and words > 8:
        raise ArrayError(f"{words} words: the {read} read path is built for at most 8 words")
    return abits


def read_select(w, abits, read):
    """Word w's read decoder: its select high (rsel) for px and AND-OR reads, low (rsel_b) for kit
    three-state drivers; none for a mux tree or a single word."""
    if read == "mux" or not abits:
        return []
    low = read in ("einvn", "ebufn")
    output = f"w{w}_rsel_b" if low else f"w{w}_rsel"
    if abits <= MAX_DECODER_BITS:
        cell = KIT["read_decoder_low" if low else "read_decoder"][abits]
        inputs = [(select_high if low else select)("raddr", w, k) for k in range(abits)]
        return [Instance(f"w{w}_rdec", cell, tuple(zip(DECODER_PINS, inputs)) + (("Y", output),))]
    lo, hi = predecoded(w, abits)
    if low:
        return [Instance(f"w{w}_rdec", KIT["read_join_low"], (("A", f"rpre{lo}"), ("B", f"rpre{hi}"), ("Y", output)))]
    return [Instance(f"w{w}_rdec", KIT["read_join"], (("A", f"rpre{lo}"), ("B", f"rpre{hi}"), ("X", output)))]


def kit_word(w, bits, read, data):
    """The two kit rows of word w: bits in column order, the lower row first."""
    cells = []
    for b in range(bits):
        group = [Instance(f"w{w}_bit{b}", KIT["latch"], (("D", data(b)), ("GATE", f"w{w}_gclk"),
                                                          ("RESET_B", "tie_hi"), ("Q", f"w{w}_q{b}")))]
        if read in ("einvn", "ebufn"):
            group.append(Instance(f"w{w}_rd{b}", KIT[read], (("A", f"w{w}_q{b}"), ("TE_B", f"w{w}_rsel_b"),
                                                             ("Z", f"bl{b}"))))
        cells.append(group)
    lower = -(-bits // 2)
    return [Row(w, 0, tuple(i for group in cells[:lower] for i in group)),
            Row(w, 1, tuple(i for group in cells[lower:] for i in group))]


def kit_read_path(words, bits, read):
    """The read logic of the kit references beside the stack, and RDATA's drivers."""
    found = []
    for b in range(bits):
        if read == "einvn":
            # einvn_2 inverts Q onto the bitline
            found.append(Instance(f"rd{b}_inv", KIT["inverter"], (("A", f"bl{b}"), ("Y", f"RDATA[{b}]"))))
        elif read == "ebufn":
            found.append(Instance(f"rd{b}_buf", KIT["buffer"], (("A", f"bl{b}"), ("X", f"RDATA[{b}]"))))
        elif read == "andor":
            terms = []
            for p in range(words // 2):
                terms.append(f"ao{b}_{p}")
                found.append(Instance(f"rd{b}_ao{p}", KIT["and_or"], (
                    ("A1", f"w{2 * p}_rsel"), ("A2", f"w{2 * p}_q{b}"),
                    ("B1", f"w{2 * p + 1}_rsel"), ("B2", f"w{2 * p + 1}_q{b}"), ("Y", terms[-1]))))
            found.append(Instance(f"rd{b}_or", KIT["or_join"][len(terms)],
                                  tuple(zip(DECODER_PINS, terms)) + (("Y", f"RDATA[{b}]"),)))
        elif read == "mux":
            if words == 2:
                found.append(Instance(f"rd{b}_mux", KIT["mux2"], (("A0", f"w0_q{b}"), ("A1", f"w1_q{b}"),
                                                                   ("S", "RADDR[0]"), ("X", f"RDATA[{b}]"))))
                continue
            quads = []
            for g in range(words // 4):
                quads.append(f"mx{b}_{g}" if words > 4 else f"RDATA[{b}]")
                found.append(Instance(f"rd{b}_mux{g}", KIT["mux4"], tuple(
                    (f"A{i}", f"w{4 * g + i}_q{b}") for i in range(4)) + (
                    ("S0", "RADDR[0]"), ("S1", "RADDR[1]"), ("X", quads[-1]))))
            if words == 8:
                found.append(Instance(f"rd{b}_mux", KIT["mux2"], (("A0", quads[0]), ("A1", quads[1]),
                                                                   ("S", "RADDR[2]"), ("X", f"RDATA[{b}]"))))
    return found


def instances(words, bits, kind="px"):
    """Every instance of the block, the word stack first in row and column order."""
    abits = check_form(words, bits, kind)
    read = kind_of(kind).read
    stack, rest = [], []
    for w in range(words):
        def data(b):
            return f"wd{b}_{w // WORDS_PER_BUFFER}"
        if read == "px":
            row = [Instance(f"w{w}_wld", "px_wld_2", (("A", f"w{w}_gclk"), ("WL", f"w{w}_wl"), ("WL_B", f"w{w}_wl_b")))]
            for b in range(bits):
                row.append(Instance(f"w{w}_bit{b}", "px_bit_1", (("D", data(b)), ("WL", f"w{w}_wl"),
                                                                  ("WL_B", f"w{w}_wl_b"), ("QB", f"w{w}_qb{b}"))))
                row.append(Instance(f"w{w}_rd{b}", "px_rdrv_1", (("A", f"w{w}_qb{b}"), ("RE", f"w{w}_re"),
                                                                  ("RE_B", f"w{w}_re_b"), ("Z", f"bl{b}"))))
            row.append(Instance(f"w{w}_rld", "px_wld_2", (("A", f"w{w}_rsel"), ("WL", f"w{w}_re"), ("WL_B", f"w{w}_re_b"))))
            stack.append(Row(w, 0, tuple(row)))
        else:
            stack += kit_word(w, bits, read, data)

        # clock gate and write decoder of the word
        rest.append(Instance(f"w{w}_gate", KIT["clock_gate"], (("CLK", "CLK"), ("GATE", f"w{w}_wsel"), ("GCLK", f"w{w}_gclk"))))
        if 0 < abits <= MAX_DECODER_BITS:
            inputs = ["we_b"] + [select("waddr", w, k) for k in range(abits)]
            rest.append(Instance(f"w{w}_wdec", KIT["write_decoder"][abits],
                                 tuple(zip(DECODER_PINS, inputs)) + (("Y", f"w{w}_wsel"),)))
        elif abits:
            low, high = predecoded(w, abits)
            rest.append(Instance(f"w{w}_wdec", KIT["write_join"], (("A", "WE"), ("B", f"wpre{low}"),
                                                                    ("C", f"wpre{high}"), ("X", f"w{w}_wsel"))))
        rest += read_select(w, abits, read)
    if abits > MAX_DECODER_BITS:
        rest += predecoders(abits, read=read != "mux")

    # one word: the write gate takes WE itself, and the word is always read
    if not abits:
        rest = [Instance(i.name, i.cell, tuple((p, "WE" if n == "w0_wsel" else n) for p, n in i.pins)) for i in rest]
        row = stack[0]
        stack[0] = Row(0, 0, row.cells[:-1] + (Instance("w0_rld", "px_wld_2", (("A", "tie_hi"), ("WL", "w0_re"),
                                                                              ("WL_B", "w0_re_b"))),))

    # address and enable inverters
    if 0 < abits <= MAX_DECODER_BITS:
        rest.append(Instance("we_inv", KIT["inverter"], (("A", "WE"), ("Y", "we_b"))))
    for address in ("waddr", "raddr") if read != "mux" else ("waddr",):
        for k in range(abits):
            rest.append(Instance(f"{address}_inv{k}", KIT["inverter"],
                                 (("A", f"{address.upper()}[{k}]"), ("Y", f"{address}_b[{k}]"))))

    # data capture, data-line buffers and read path
    rest.append(Instance("tie", KIT["tie"], (("L_HI", "tie_hi"),)))
    for b in range(bits):
        rest.append(Instance(f"wd{b}_ff", KIT["flop"], (("CLK", "CLK"), ("D", f"WDATA[{b}]"),
                                                        ("RESET_B", "tie_hi"), ("Q", f"wd{b}"))))
        for g in range(-(-words // WORDS_PER_BUFFER)):
            rest.append(Instance(f"wd{b}_buf{g}", KIT["data_buffer"], (("A", f"wd{b}"), ("X", f"wd{b}_{g}"))))
        if read == "px":
            rest.append(Instance(f"rd{b}_buf", KIT["buffer"], (("A", f"bl{b}"), ("X", f"RDATA[{b}]"))))
    if read != "px":
        rest += kit_read_path(words, bits, read)
    return stack, rest


def every(stack, rest):
    return [i for row in stack for i in row] + rest


def verilog(words, bits, kind="px"):
    abits = address_bits(words)
    name = design_name(words, bits, kind)
    stack, rest = instances(words, bits, kind)
    lines = [f"// generated by plexbit.array for {words} words of {bits} bits; do not edit",
             f"module {name} (CLK, WE, {'WADDR, ' if abits else ''}WDATA, {'RADDR, ' if abits else ''}RDATA);",
             "  input CLK;", "  input WE;"]
    if abits:
        lines += [f"  input [{abits - 1}:0] WADDR;", f"  input [{abits - 1}:0] RADDR;"]
    lines += [f"  input [{bits - 1}:0] WDATA;", f"  output [{bits - 1}:0] RDATA;", ""]

    ports = {"CLK", "WE", "WADDR", "RADDR", "WDATA", "RDATA"}
    nets = {net.split("[")[0] for instance in every(stack, rest) for _, net in instance.pins} - ports
    buses = {"waddr_b": abits, "raddr_b": abits}
    for net in sorted(nets):
        if net in buses:
            if buses[net]:
                lines.append(f"  wire [{buses[net] - 1}:0] {net};")
        else:
            lines.append(f"  wire {net};")
    lines.append("")
    for instance in every(stack, rest):
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sdc(words, bits, kind="px"):
    abits = address_bits(words)
    inputs = ["WE", "WDATA[*]"] + (["WADDR[*]", "RADDR[*]"] if abits else [])
    lines = [f"# generated by plexbit.array for {design_name(words, bits, kind)}; do not edit",
             f"create_clock -name CLK -period {CLOCK_PERIOD_NS} [get_ports CLK]",
             f"set_input_delay {PORT_DELAY_NS} -clock CLK [get_ports {{{' '.join(inputs)}}}]",
             f"set_output_delay {PORT_DELAY_NS} -clock CLK [get_ports {{RDATA[*]}}]", ""]
    return "\n".join(lines)


# sizes

def lef_size(cell, lef_dir="lef"):
    """Width and height of a cell in um, from its LEF: the project's or the kit's."""
    return _lef_size(cell, str(Path(lef_dir).resolve()))


@functools.lru_cache(maxsize=None)
def _lef_size(cell, lef_dir):
    path = Path(lef_dir) / f"{cell}.lef"
    text = path.read_text() if path.is_file() else kit.stdcell_lef().read_text()
    block_text = kit._lef_block(text, "MACRO", cell)
    words = next((line.split() for line in block_text.splitlines() if line.split()[:1] == ["SIZE"]), None)
    if not words:
        raise ArrayError(f"{cell} has no SIZE in its LEF")
    return float(words[1]), float(words[3])


@dataclass(frozen=True)
class Floorplan:
    die: tuple           # x0 y0 x1 y1 in um
    core: tuple
    row_pairs: int


def cell_area(words, bits, lef_dir="lef", kind="px"):
    stack, rest = instances(words, bits, kind)
    total = 0.0
    for instance in every(stack, rest):
        width, height = lef_size(instance.cell, lef_dir)
        total += width * height
    return total


def stack_width(words, bits, lef_dir="lef", kind="px"):
    """Width of the widest row of the word stack."""
    stack, _ = instances(words, bits, kind)
    return max(sum(lef_size(i.cell, lef_dir)[0] for i in row) for row in stack)


def floorplan(words, bits, utilisation=None, width_um=None, row_pairs=None, lef_dir="lef", frame=None, kind="px"):
    """Core and die: the word stack's height, and a width that gives the utilisation (or the width
    given), on the site grid. A core with fewer row pairs than the stack needs is refused."""
    frame = frame or Frame()
    need = words
    row_pairs = need if row_pairs is None else row_pairs
    if row_pairs < need:
        raise ArrayError(f"{row_pairs} row pairs hold {row_pairs} of the {need} words of the stack")
    height = row_pairs * frame.height
    if (utilisation is None) == (width_um is None):
        raise ArrayError("give a utilisation or a core width, not both")
    if utilisation is not None:
        if not 0 < utilisation <= 1:
            raise ArrayError(f"utilisation {utilisation} is not in (0, 1]")
        width = dbu(cell_area(words, bits, lef_dir, kind) / utilisation / um(height))
    else:
        width = dbu(width_um)
    width = -(-width // frame.site) * frame.site
    least = dbu(stack_width(words, bits, lef_dir, kind))
    if width < least:
        raise ArrayError(f"a core {um(width)} um wide is narrower than the word stack, {um(least)} um")
    x0, y0 = (dbu(v) for v in block.corner(MARGIN_UM, MARGIN_UM, frame))
    x1, y1 = x0 + width, y0 + height
    die_x, die_y = (dbu(v) for v in block.corner(um(x1) + MARGIN_UM, um(y1) + MARGIN_UM, frame))
    return Floorplan((0.0, 0.0, um(die_x), um(die_y)), (um(x0), um(y0), um(x1), um(y1)), row_pairs)


def floorplan_mk(plan, name):
    die = " ".join(f"{v:.3f}" for v in plan.die)
    core = " ".join(f"{v:.3f}" for v in plan.core)
    return "\n".join([f"# generated by plexbit.array for {name}; do not edit",
                      f"export DIE_AREA = {die}", f"export CORE_AREA = {core}", ""])


def placement(words, bits, plan, lef_dir="lef", frame=None, kind="px", placed="script"):
    """OpenROAD Tcl that puts the word stack on its row pairs, FIRM, before global placement; with
    placed="global" the global placer places every cell."""
    if placed not in PLACEMENTS:
        raise ArrayError(f"unknown placement {placed!r}: one of {', '.join(PLACEMENTS)}")
    frame = frame or Frame()
    stack, rest = instances(words, bits, kind)
    x0, y0 = plan.core[0], plan.core[1]
    lines = [f"# generated by plexbit.array for {design_name(words, bits, kind)}; do not edit"]
    if placed == "script":
        lines.append("# word stack: one row pair a word, columns aligned, fixed before global placement")
        for row in stack:
            x = dbu(x0)
            double = lef_size(row[0].cell, lef_dir)[1] > um(frame.row) * 1.5
            if double:
                # the PxSite rows alternate R0 and MX from the core's corner, as the kit's rows do
                y = dbu(y0) + row.word * frame.height
                orientation = "MX" if row.word % 2 else "R0"
            else:
                k = 2 * row.word + row.level
                y = dbu(y0) + k * frame.row
                orientation = "MX" if k % 2 else "R0"
            for instance in row:
                lines.append(f"place_inst -name {instance.name} -location {{{um(x):.3f} {um(y):.3f}}} "
                             f"-orientation {orientation} -status FIRM")
                x += dbu(lef_size(instance.cell, lef_dir)[0])
    else:
        lines.append("# every cell placed by the global placer")

    # the data-line buffers are the design's, one a column for every eight words, and timing-driven
    # global placement removes every buffer that is not dont_touch
    buffers = [i.name for i in rest if i.cell == KIT["data_buffer"]]
    lines += ["", f"set_dont_touch [get_cells {{{' '.join(buffers)}}}]", ""]
    return "\n".join(lines)


def files(words, bits, utilisation=None, width_um=None, lef_dir="lef", kind="px", placed="script"):
    """{file name: text} of a block, and its floorplan."""
    name = design_name(words, bits, kind)
    plan = floorplan(words, bits, utilisation, width_um, lef_dir=lef_dir, kind=kind)
    script = placement(words, bits, plan, lef_dir, kind=kind, placed=placed)
    return {f"{name}.v": verilog(words, bits, kind), f"{name}.sdc": sdc(words, bits, kind),
            "floorplan.mk": floorplan_mk(plan, name), "place.tcl": script}, plan


def write(words, bits, out, utilisation=None, width_um=None, lef_dir="lef", kind="px", placed="script"):
    written, plan = files(words, bits, utilisation, width_um, lef_dir, kind, placed)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for file, text in written.items():
        (out / file).write_text(text)
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plexbit array", description="write a register file's netlist, floorplan and placement")
    parser.add_argument("words", type=int)
    parser.add_argument("bits", type=int)
    size = parser.add_mutually_exclusive_group(required=True)
    size.add_argument("--utilisation", type=float, help="core utilisation, 0 to 1")
    size.add_argument("--width", type=float, help="core width in um")
    parser.add_argument("--kind", default="px", help=f"block: {', '.join(KINDS)}")
    parser.add_argument("--placement", default="script", help="script (the word stack fixed) or global")
    parser.add_argument("--out", help="folder (default build/array/NAME)")
    parser.add_argument("--lef-dir", default="lef")
    args = parser.parse_args(argv)
    try:
        out = args.out or f"build/array/{design_name(args.words, args.bits, args.kind)}"
        plan = write(args.words, args.bits, out, args.utilisation, args.width, args.lef_dir, args.kind, args.placement)
    except ArrayError as error:
        print(f"plexbit array: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out}: core {plan.core}, {plan.row_pairs} row pairs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
