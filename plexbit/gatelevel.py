"""Gate-level write-then-read of a register-file block in Icarus Verilog.

The bench writes every word and reads every word back, in passes of different data, with the
inputs changing 0.5 ns after each rising edge and cycles with WE low among the writes.
The block's netlist runs on the project's cell models and the kit's, with their specify delays,
and RDATA is checked 1.5 ns after each input change against a model of the memory kept here.
The run passes only when the log holds every planned read, in order, each equal to the model,
and a final summary that agrees with the reads.
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plexbit import array, kit

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = ROOT / "verilog"
KIT_MODELS = ("libs.ref", "sg13g2_stdcell", "verilog")
KIT_PREFIX = "sg13g2_"
TOOLS = {"IVERILOG": "/usr/bin/iverilog", "VVP": "/usr/bin/vvp"}

SEED = 4
BENCH_TOP = "gatelevel_bench"

# input change after the rising edge, and the check before the output delay of the next edge
INPUT_DELAY_NS = array.PORT_DELAY_NS
CHECK_AFTER_NS = array.CLOCK_PERIOD_NS - 2 * array.PORT_DELAY_NS

BENCH = "bench.v"
KIT_COPY = "sg13g2_stdcell.v"
COMPILED = "bench.vvp"
COMPILE_LOG = "compile.log"
LOG = "sim.log"
SUMMARY = "summary.txt"

# compiler messages on the kit's models that are harmless: the ifnone paths it drops carry no
# delay, kit_copy drives the delayed signals, and the implicit wire is in the sighold cell
KNOWN_MESSAGES = tuple(re.compile(rf"^{re.escape(KIT_COPY)}:\d+: {message}$") for message in (
    r"sorry: ifnone with an edge-sensitive path is not supported\.",
    r'warning: Timing checks are not supported and delayed signal "\w+" will not be driven\.',
    r"warning: implicit definition of wire '\w+'\.",
))

READ = re.compile(r"^read (\d+) cycle (\d+) word (\d+) expect ([01]+) got ([01xzXZ]+) (ok|mismatch|unknown)$")
FINAL = re.compile(r"^summary reads (\d+) mismatches (\d+) unknown (\d+)$")


class GateLevelError(RuntimeError):
    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


@dataclass(frozen=True)
class Cycle:
    we: int
    waddr: int
    wdata: int
    raddr: int
    expect: int | None   # RDATA at the check; None while the word read has never been written


@dataclass
class Result:
    name: str
    reads: int
    mismatches: int
    unknown: int
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.mismatches and not self.unknown

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.name} gate-level write-then-read: {self.reads} reads checked, {self.mismatches} mismatches, "
                f"{self.unknown} X or Z, {verdict}")


# stimulus

def distinct_words(words, bits, rng):
    """A value for every word, all different where the bits allow it."""
    if words > 1 << bits:
        return [rng.getrandbits(bits) for _ in range(words)]
    found = []
    while len(found) < words:
        value = rng.getrandbits(bits)
        if value not in found:
            found.append(value)
    return found


def backgrounds(words, bits, rng):
    """The data of every pass: distinct words, their complement, then the same words flipped on
    each column-index bit, so that every bit stores both levels and every two bits of a word
    differ in some pass."""
    mask = (1 << bits) - 1
    first = distinct_words(words, bits, rng)
    passes = [first, [~value & mask for value in first]]
    for k in range((bits - 1).bit_length()):
        columns = sum(1 << b for b in range(bits) if b >> k & 1)
        passes.append([value ^ columns for value in first])
    return passes


def choose(rng, options, rules):
    """One of options, at random, that keeps every rule; failing that, the earlier rules only."""
    for count in range(len(rules), -1, -1):
        kept = [option for option in options if all(rule(option) for rule in rules[:count])]
        if kept:
            return rng.choice(kept)


def stimulus(words, bits, seed=SEED):
    """Cycles of every pass: each word written once in a shuffled order, a cycle with WE low
    after every second write, then each word read in another order with WE low. A WE-low cycle
    presents a word that holds data with its complement, so that a write it makes shows. WADDR
    differs from the cycle before in every cycle of a block of two words or more, and WDATA in
    nearly every cycle where the bits allow distinct words."""
    rng = random.Random(seed)
    mask = (1 << bits) - 1
    memory = {}
    cycles = []

    def add(we, waddr, wdata, raddr):
        cycles.append(Cycle(we, waddr, wdata, raddr, memory.get(raddr)))
        if we:
            memory[waddr] = wdata

    def idle(after=None):
        last = cycles[-1] if cycles else None
        options = [(w, ~memory[w] & mask if w in memory else rng.getrandbits(bits)) for w in range(words)]
        return choose(rng, options, [
            lambda o: not last or o[0] != last.waddr,
            lambda o: not after or o[0] != after[0],
            lambda o: (not last or o[1] != last.wdata) and (not after or o[1] != after[1]),
            lambda o: o[0] in memory])

    def held():
        return rng.choice(sorted(memory)) if memory else rng.randrange(words)

    for data in backgrounds(words, bits, rng):
        order = rng.sample(range(words), words)
        if cycles:
            last = cycles[-1]
            start = choose(rng, range(words), [lambda k: order[k] != last.waddr,
                                               lambda k: data[order[k]] != last.wdata])
            order = order[start:] + order[:start]
        for k, word in enumerate(order):
            add(1, word, data[word], held())
            if k % 2:
                after = (order[k + 1], data[order[k + 1]]) if k + 1 < words else None
                add(0, *idle(after), held())
        for word in rng.sample(range(words), words):
            add(0, *idle(), word)
    return cycles


def planned_reads(cycles):
    return [(cycle.raddr, cycle.expect) for cycle in cycles if cycle.expect is not None]


# bench

def display(verdict):
    return f'$display("read %0d cycle %0d word %0d expect %b got %b {verdict}", reads, number, raddr, expected, RDATA);'


def testbench(top, words, bits, cycles):
    abits = array.address_bits(words)
    width = max(abits, 1)
    ports = [".CLK(CLK)", ".WE(WE)", ".WDATA(WDATA)", ".RDATA(RDATA)"]
    if abits:
        ports += [f".WADDR(WADDR[{abits - 1}:0])", f".RADDR(RADDR[{abits - 1}:0])"]
    half = array.CLOCK_PERIOD_NS / 2
    lines = [
        "// gate-level write-then-read bench, written by plexbit.gatelevel",
        "`timescale 1ns/1ps",
        f"module {BENCH_TOP};",
        "  reg CLK = 0;",
        "  reg WE = 0;",
        f"  reg [{width - 1}:0] WADDR = 0;",
        f"  reg [{width - 1}:0] RADDR = 0;",
        f"  reg [{bits - 1}:0] WDATA = 0;",
        f"  wire [{bits - 1}:0] RDATA;",
        "  integer reads = 0;",
        "  integer mismatches = 0;",
        "  integer unknown = 0;",
        "",
        f"  {top} dut ({', '.join(ports)});",
        "",
        f"  always #{half} CLK = !CLK;",
        "",
        f"  task cycle(input integer number, input we, input [{width - 1}:0] waddr, input [{bits - 1}:0] wdata,",
        f"             input [{width - 1}:0] raddr, input check, input [{bits - 1}:0] expected);",
        "    begin",
        "      @(posedge CLK);",
        f"      #{INPUT_DELAY_NS};",
        "      WE = we;",
        "      WADDR = waddr;",
        "      WDATA = wdata;",
        "      RADDR = raddr;",
        f"      #{CHECK_AFTER_NS};",
        "      if (check) begin",
        "        reads = reads + 1;",
        "        if (^RDATA === 1'bx) begin",
        "          unknown = unknown + 1;",
        f"          {display('unknown')}",
        "        end else if (RDATA !== expected) begin",
        "          mismatches = mismatches + 1;",
        f"          {display('mismatch')}",
        "        end else",
        f"          {display('ok')}",
        "      end",
        "    end",
        "  endtask",
        "",
        "  initial begin",
    ]
    for number, c in enumerate(cycles):
        check, expect = (0, 0) if c.expect is None else (1, c.expect)
        lines.append(f"    cycle({number}, {c.we}, {width}'d{c.waddr}, {bits}'h{c.wdata:x}, {width}'d{c.raddr}, "
                     f"{check}, {bits}'h{expect:x});")
    lines += [
        '    $display("summary reads %0d mismatches %0d unknown %0d", reads, mismatches, unknown);',
        "    $finish(0);",
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


# models

def kit_copy(text):
    """The kit's cell models with every delayed signal of a timing check driven by its signal.
    Icarus 12 runs no timing check and leaves these signals undriven, so that every kit
    flip-flop, latch and clock gate would stay X. Where timing checks are off, IEEE 1364 makes
    the delayed signals plain copies, and the assignments do just that."""
    out = []
    for module in re.split(r"(?=^module\s)", text, flags=re.M):
        pairs = {}
        for check in re.finditer(r"\$(?:setuphold|recrem)\s*\(([^;]*)\)\s*;", module):
            args = [arg.strip() for arg in check[1].split(",")]
            if len(args) < 9 or not (args[7] or args[8]):
                continue
            for signal, delayed in ((args[0], args[7]), (args[1], args[8])):
                if not delayed:
                    continue
                source = re.sub(r"^(?:posedge|negedge)\s+", "", signal).split("&&&")[0].strip()
                if not re.fullmatch(r"\w+", source) or pairs.setdefault(delayed, source) != source:
                    raise GateLevelError(f"kit model: cannot drive {delayed} from {signal!r}")
        if pairs:
            assigns = "".join(f"\tassign {delayed} = {source};\n" for delayed, source in pairs.items())
            module, count = re.subn(r"^(\s*specify\b)", lambda m: assigns + m[1], module, count=1, flags=re.M)
            if not count:
                raise GateLevelError("kit model: a timing check outside a specify block")
        out.append(module)
    return "".join(out)


def cells_of(netlist_text):
    found = re.findall(r"^\s*(\w+)\s+\\?[\w\[\]$.]+\s*\(", netlist_text, flags=re.M)
    return set(found) - {"module", "input", "output", "wire"}


def model_files(netlist_text, cell_models=CELL_MODELS):
    """The project's model of every other cell the netlist uses, and the kit's model files."""
    files = []
    for cell in sorted(cells_of(netlist_text)):
        if cell.startswith(KIT_PREFIX):
            continue
        path = Path(cell_models) / f"{cell}.v"
        if not path.is_file():
            raise GateLevelError(f"no model of {cell}: {path} is missing")
        files.append(path)
    try:
        stdcell = kit.kit_file(*KIT_MODELS, "sg13g2_stdcell.v")
        udp = kit.kit_file(*KIT_MODELS, "sg13g2_udp.v")
    except kit.KitError as error:
        raise GateLevelError(f"kit models: {error}") from None
    return files, stdcell, udp


def top_module(netlist_text):
    names = re.findall(r"^\s*module\s+(\w+)", netlist_text, flags=re.M)
    if len(names) != 1:
        raise GateLevelError(f"the netlist defines {len(names)} modules ({', '.join(names)}); give the top")
    return names[0]


def tool(variable):
    given = os.environ.get(variable, TOOLS[variable])
    path = shutil.which(given) if "/" not in given else given
    if not path or not os.path.isfile(path) or not os.access(path, os.X_OK):
        raise GateLevelError(f"{given} is not an executable ({variable}; Debian's iverilog package)")
    return path


def unknown_messages(text):
    return [line for line in text.splitlines() if line.strip() and not any(m.match(line) for m in KNOWN_MESSAGES)]


# log

def read_log(text, planned, name="block"):
    """The Result of a bench log, read line by line against the planned reads, [(word, expect),
    ...]. Raises GateLevelError on a line that is neither a read nor the final summary, a read
    out of order or not as planned, a verdict that does not follow from its values, a missing
    summary or one that disagrees with the reads, fewer reads than planned, and on any mismatch
    or X or Z read, with the Result attached."""
    lines = text.splitlines()
    if not lines or not FINAL.match(lines[-1]):
        raise GateLevelError(f"log has no final summary line ({len(lines)} lines)")
    counts = {"ok": 0, "mismatch": 0, "unknown": 0}
    misses = []
    for number, line in enumerate(lines[:-1], 1):
        match = READ.match(line)
        if not match:
            raise GateLevelError(f"log line {number} is not a read: {line[:120]!r}")
        read, _, word, expect, got, verdict = match.groups()
        read, word = int(read), int(word)
        if read != number or read > len(planned):
            raise GateLevelError(f"log line {number} is read {read} of {len(planned)} planned")
        if (word, int(expect, 2)) != tuple(planned[read - 1]):
            raise GateLevelError(f"log line {number} reads word {word} for {expect}, the plan {planned[read - 1]}")
        if len(got) != len(expect):
            raise GateLevelError(f"log line {number}: {len(got)} bits read of {len(expect)}")
        found = "unknown" if re.search(r"[xzXZ]", got) else "ok" if got == expect else "mismatch"
        if found != verdict:
            raise GateLevelError(f"log line {number} says {verdict} for {got} against {expect}")
        counts[found] += 1
        if found != "ok":
            misses.append(line)
    reads, mismatches, unknown = (int(v) for v in FINAL.match(lines[-1]).groups())
    if (reads, mismatches, unknown) != (len(lines) - 1, counts["mismatch"], counts["unknown"]):
        raise GateLevelError(f"summary {lines[-1]!r} disagrees with the {len(lines) - 1} reads of the log")
    if reads != len(planned):
        raise GateLevelError(f"log holds {reads} reads of the {len(planned)} planned")
    result = Result(name, reads, mismatches, unknown, misses)
    if not result.passed:
        raise GateLevelError(f"{mismatches} mismatches and {unknown} X or Z reads: {'; '.join(misses[:3])}", result)
    return result


# run

def run(netlist, words, bits, out, top=None, seed=SEED, cell_models=CELL_MODELS):
    """Bench, compile and simulate in folder out; returns the Result of a pass and raises
    GateLevelError on any failure, with the Result when the log was read."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for file in (BENCH, KIT_COPY, COMPILED, COMPILE_LOG, LOG, SUMMARY):
        (out / file).unlink(missing_ok=True)
    try:
        result = simulate(Path(netlist), words, bits, out, top, seed, Path(cell_models))
    except GateLevelError as error:
        line = error.result.line() if error.result else f"{netlist} gate-level write-then-read: FAIL, {error}"
        (out / SUMMARY).write_text(line + "\n")
        raise
    (out / SUMMARY).write_text(result.line() + "\n")
    return result


def simulate(netlist, words, bits, out, top, seed, cell_models):
    if not netlist.is_file():
        raise GateLevelError(f"netlist {netlist} is missing")
    try:
        array.address_bits(words)
    except array.ArrayError as error:
        raise GateLevelError(str(error)) from None
    if bits < 1:
        raise GateLevelError(f"{bits} bits: a word needs at least one bit")
    iverilog, vvp = tool("IVERILOG"), tool("VVP")
    text = netlist.read_text()
    top = top or top_module(text)
    cells, stdcell, udp = model_files(text, cell_models)

    cycles = stimulus(words, bits, seed)
    planned = planned_reads(cycles)
    (out / BENCH).write_text(testbench(top, words, bits, cycles))
    (out / KIT_COPY).write_text(f"// {stdcell}, with its timing checks' delayed signals assigned (plexbit.gatelevel)\n"
                                + kit_copy(stdcell.read_text()))

    # specify delays are elaborated only with -gspecify; typical of min:typ:max
    command = [iverilog, "-g2005", "-gspecify", "-Ttyp", "-Wimplicit", "-Wportbind", "-s", BENCH_TOP,
               "-o", COMPILED, BENCH, str(netlist.resolve()), *(str(c.resolve()) for c in cells), KIT_COPY, str(udp)]
    done = subprocess.run(command, cwd=out, capture_output=True, text=True)
    (out / COMPILE_LOG).write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    strange = unknown_messages(done.stdout + done.stderr)
    if done.returncode or not (out / COMPILED).is_file():
        first = next((line for line in strange if "error" in line.lower()), strange[0] if strange else "no message")
        raise GateLevelError(f"iverilog failed ({done.returncode}): {first[:200]}")
    if strange:
        raise GateLevelError(f"iverilog: {strange[0][:200]} ({len(strange)} such lines in {COMPILE_LOG})")

    done = subprocess.run([vvp, "-n", COMPILED], cwd=out, capture_output=True, text=True)
    (out / LOG).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise GateLevelError(f"vvp failed ({done.returncode}), see {out / LOG}")
    return read_log(done.stdout + done.stderr, planned, top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plexbit.gatelevel", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the block's Verilog, e.g. build/array/px_rf8x8/6_final.v")
    parser.add_argument("--words", type=int, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--top", help="the block's module (default: the netlist's only module)")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cell-models", default=str(CELL_MODELS), help="folder of the project's cell models")
    args = parser.parse_args(argv)
    try:
        result = run(args.netlist, args.words, args.bits, args.out, args.top, args.seed, args.cell_models)
    except GateLevelError as error:
        print((Path(args.out) / SUMMARY).read_text(), end="")
        if error.result:
            print(f"plexbit.gatelevel: {error}", file=sys.stderr)
        return 1
    print(result.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
