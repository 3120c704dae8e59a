"""Utilisation search of the register-file blocks: the densest core that routes with no DRC marker.

Each block is written by plexbit.array at a target utilisation (its generated cell area over a
core as tall as the word stack) and taken through the flow in a run folder of its own, and a run
is clean when the flow ends and detailed routing leaves no marker. Targets step by 5% from a
start, up while clean and down while not, and are then bisected to 1%, within a fixed count of
flows. The kit references are searched with the word stack placed by the script and by the flow's
global placer, and their figure is the smaller of the two cores.
"""

import argparse
import csv
import io
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

from plexbit import array

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RESULTS = ROOT / "flow" / "utilisation.csv"
PLATFORM = "ihp-sg13g2"

START = 80
STEP = 5
LOWEST = 20
MAX_RUNS = 14

WORDS = 8
BITS = 8

# threads of one flow; two everywhere, as in CI, so that a committed width routes alike on every machine
FLOW_CORES = 2

# (kind, placements) of every block the search covers
BLOCKS = (
    ("px", ("script",)),
    ("kit", ("script", "global")),
    ("kit_andor", ("script", "global")),
    ("kit_mux", ("script", "global")),
    ("kit_tristate", ("script", "global")),
)

# the smallest kit array is the least of these forms' routed cores
SMALLEST_FORMS = ("kit_andor", "kit_mux", "kit_tristate")

STATUS = "status"

ERROR = re.compile(r"\[ERROR ([A-Z]+-\d+)\]\s*(.*)")
MAKE_ERROR = re.compile(r"^(?:make(?:\[\d+\])?: \*\*\* .*|Error: .*)$", re.M)


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    block: str
    kind: str
    placement: str
    target: int          # percent
    width_um: float
    result: str          # "clean", or the flow's first error
    core_um2: float
    cell_um2: float
    instances: int

    @property
    def clean(self):
        return self.result == "clean"


# reading a run

def _json(path):
    if not path.is_file():
        raise SearchError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SearchError(f"{path} is garbled: {error}") from None
    if not isinstance(data, dict):
        raise SearchError(f"{path} is garbled: not a table of metrics")
    return data


def _metric(data, key, path, kind=float):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SearchError(f"{path} has no number for {key}")
    return kind(value)


def markers(report):
    """DRC markers in the detailed router's report; a line it cannot read fails."""
    if not report.is_file():
        raise SearchError(f"{report} is missing")
    count = 0
    for line in report.read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox|congestion|comment)", line):
            raise SearchError(f"{report}: unread line {line.strip()!r}")
    return count


def first_error(log_text):
    """The flow's first error: an OpenROAD [ERROR] line, else make's or a tool's Error line."""
    found = ERROR.search(log_text)
    if found:
        return f"{found.group(1)} {found.group(2).strip()}"[:120].strip()
    found = MAKE_ERROR.search(log_text)
    return found.group(0).strip()[:120] if found else None


def judge(flow_dir, name, status):
    """(result, core area or None, instances or None) of one flow run; status is make's exit code."""
    log = flow_dir / "flow.log"
    if not log.is_file():
        raise SearchError(f"{log} is missing")
    text = log.read_text(errors="replace")
    if status != 0:
        error = first_error(text)
        if not error:
            raise SearchError(f"{log}: the flow stopped (exit {status}) with no error line")
        return error, None, None

    base = Path(PLATFORM) / name / "base"
    route = _json(flow_dir / "logs" / base / "5_2_route.json")
    final = _json(flow_dir / "logs" / base / "6_report.json")
    errors = _metric(route, "detailedroute__route__drc_errors", "5_2_route.json", int)
    count = markers(flow_dir / "reports" / base / "5_route_drc.rpt")
    if errors != count:
        raise SearchError(f"{flow_dir}: {errors} DRC errors in the route metrics against {count} "
                          f"markers in its report")
    core = _metric(final, "finish__design__core__area", "6_report.json")
    instances = _metric(final, "finish__design__instance__count", "6_report.json", int)
    if errors:
        return f"{errors} DRC markers after detailed routing", core, instances
    return "clean", core, instances


# one flow

def run_flow(block_dir, name, flow_home, cores=FLOW_CORES, config=CONFIG):
    """ORFS on a block folder that plexbit.array wrote; returns make's exit code."""
    flow_dir = Path(block_dir) / "flow"
    flow_dir.mkdir(parents=True, exist_ok=True)
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={config}",
               f"ARRAY={name}", f"ARRAY_DIR={Path(block_dir).resolve()}", f"NUM_CORES={cores}"]
    with open(flow_dir / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=flow_dir, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    (flow_dir / STATUS).write_text(f"{status}\n")
    return status


def finished(run_dir, files):
    """make's exit code of a finished flow in run_dir whose generated files equal files, else None."""
    status = Path(run_dir) / "flow" / STATUS
    if not status.is_file():
        return None
    for name, text in files.items():
        path = Path(run_dir) / name
        if not path.is_file() or path.read_text() != text:
            return None
    try:
        return int(status.read_text())
    except ValueError:
        raise SearchError(f"{status} is garbled") from None


class Block:
    """Flows of one block and placement at given targets, each in build/utilisation/NAME-PLACEMENT-TARGET."""

    def __init__(self, kind, placement, words=WORDS, bits=BITS, work="build/utilisation", flow_home=None,
                 lef_dir="lef", flow=run_flow, reuse=False):
        self.kind, self.placement, self.words, self.bits = kind, placement, words, bits
        self.reuse = reuse
        self.name = array.design_name(words, bits, kind)
        self.work, self.lef_dir, self.flow = Path(work), lef_dir, flow
        self.flow_home = flow_home or os.environ.get("FLOW_HOME")
        self.cell_um2 = array.cell_area(words, bits, lef_dir, kind)
        stack, rest = array.instances(words, bits, kind)
        self.generated = len(array.every(stack, rest))
        self.by_width = {}

    def __call__(self, target):
        plan = array.floorplan(self.words, self.bits, utilisation=target / 100, lef_dir=self.lef_dir, kind=self.kind)
        width = round(plan.core[2] - plan.core[0], 3)
        if width not in self.by_width:
            run_dir = self.work / f"{self.name}-{self.placement}-{target}"
            written, _ = array.files(self.words, self.bits, utilisation=target / 100, lef_dir=self.lef_dir,
                                     kind=self.kind, placed=self.placement)
            status = finished(run_dir, written) if self.reuse else None
            if status is None:
                shutil.rmtree(run_dir, ignore_errors=True)
                array.write(self.words, self.bits, run_dir, utilisation=target / 100, lef_dir=self.lef_dir,
                            kind=self.kind, placed=self.placement)
                status = self.flow(run_dir, self.name, self.flow_home)
            result, core, instances = judge(run_dir / "flow", self.name, status)
            planned = width * (plan.core[3] - plan.core[1])
            self.by_width[width] = (result, core if core is not None else planned,
                                    instances if instances is not None else self.generated)
        result, core, instances = self.by_width[width]
        return Run(self.name, self.kind, self.placement, target, width, result, round(core, 2),
                   round(self.cell_um2, 2), instances)


# the search

def search(evaluate, start=START, step=STEP, lowest=LOWEST, limit=MAX_RUNS):
    """Highest clean target and every run made, in order: steps of `step` from start, then
    bisection to 1%. More than `limit` flows, or no clean target down to `lowest`, fails."""
    runs = {}

    def clean(target):
        if target not in runs:
            if len(runs) >= limit:
                raise SearchError(f"more than {limit} flows without settling the utilisation")
            runs[target] = evaluate(target)
        return runs[target].clean

    if clean(start):
        best = start
        while best + step <= 100 and clean(best + step):
            best += step
        failed = best + step if best + step <= 100 else None
    else:
        failed = start
        while failed - step >= lowest and not clean(failed - step):
            failed -= step
        best = failed - step
        if best < lowest:
            raise SearchError(f"no clean run down to {lowest}%: {runs[failed].result}")
    while failed is not None and failed - best > 1:
        middle = (best + failed) // 2
        if clean(middle):
            best = middle
        else:
            failed = middle
    return best, list(runs.values())


def figure(results):
    """The block's chosen run: the least routed core over its placements' best runs."""
    if not results:
        raise SearchError("no search results")
    names = {run.block for run in results}
    if len(names) != 1:
        raise SearchError(f"runs of several blocks given together: {', '.join(sorted(names))}")
    return min(results, key=lambda run: (run.core_um2, run.placement))


# committed results

FIELDS = [f.name for f in fields(Run)] + ["chosen"]
HEADER = "# generated by plexbit.utilisation (make array-utilisation); every flow of the last search\n"


def write_results(runs, chosen, path=RESULTS):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIELDS)
    for run in runs:
        writer.writerow([getattr(run, name) for name in FIELDS[:-1]] + ["yes" if run in chosen else "no"])
    Path(path).write_text(HEADER + out.getvalue())


def read_results(path=RESULTS):
    """Every run of the committed search, and the chosen ones; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by plexbit.utilisation"):
        raise SearchError(f"{path} does not start with its generator line")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != FIELDS:
        raise SearchError(f"{path}: the columns are not {','.join(FIELDS)}")
    runs, chosen = [], []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(FIELDS) or row[-1] not in ("yes", "no"):
            raise SearchError(f"{path}:{number}: garbled row")
        try:
            run = Run(row[0], row[1], row[2], int(row[3]), float(row[4]), row[5], float(row[6]),
                      float(row[7]), int(row[8]))
        except ValueError:
            raise SearchError(f"{path}:{number}: garbled row") from None
        if run.kind not in array.KINDS or run.placement not in array.PLACEMENTS or not run.result:
            raise SearchError(f"{path}:{number}: garbled row")
        runs.append(run)
        if row[-1] == "yes":
            if not run.clean:
                raise SearchError(f"{path}:{number}: a chosen run that is not clean")
            chosen.append(run)
    return runs, chosen


def keep_others(path, runs, chosen):
    """For a search of some kinds, the committed rows of the others with the new ones, in block order."""
    searched = {run.kind for run in runs}
    old_runs, old_chosen = read_results(path)
    order = [kind for kind, _ in BLOCKS]

    def merged(old, new):
        return sorted([run for run in old if run.kind not in searched] + new, key=lambda run: order.index(run.kind))
    return merged(old_runs, runs), merged(old_chosen, chosen)


def chosen_run(chosen, kind):
    found = [run for run in chosen if run.kind == kind]
    if len(found) != 1:
        raise SearchError(f"{len(found)} chosen runs of kind {kind} in the committed search")
    return found[0]


def smallest_kit(chosen):
    """The smallest kit array: the least routed core of the kit-only forms."""
    return min((chosen_run(chosen, kind) for kind in SMALLEST_FORMS), key=lambda run: run.core_um2)


def block_mk(run):
    prefix = run.block
    return "\n".join([
        f"# generated by plexbit.utilisation (make array-utilisation) for {run.block}; do not edit",
        f"# densest clean target of the committed search, {run.placement} placement",
        f"{prefix}_KIND = {run.kind}",
        f"{prefix}_WORDS = {WORDS}",
        f"{prefix}_BITS = {BITS}",
        f"{prefix}_PLACEMENT = {run.placement}",
        f"{prefix}_UTILISATION = {run.target / 100:.2f}",
        f"{prefix}_CORE_WIDTH_UM = {run.width_um:.2f}",
        ""])


def read_block_mk(mk):
    """{kind, words, bits, placement, utilisation} of a committed flow/NAME.mk that block_mk wrote."""
    mk = Path(mk)
    if not mk.is_file():
        raise SearchError(f"{mk} is missing")
    values = {}
    for line in mk.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        found = re.fullmatch(r"\w+?_(KIND|WORDS|BITS|PLACEMENT|UTILISATION|CORE_WIDTH_UM) = (\S+)", line.strip())
        if not found:
            raise SearchError(f"{mk}: unread line {line!r}")
        values[found.group(1)] = found.group(2)
    missing = {"KIND", "WORDS", "BITS", "PLACEMENT", "UTILISATION"} - set(values)
    if missing:
        raise SearchError(f"{mk} gives no {', '.join(sorted(missing))}")
    try:
        return {"kind": values["KIND"], "words": int(values["WORDS"]), "bits": int(values["BITS"]),
                "placement": values["PLACEMENT"], "utilisation": float(values["UTILISATION"])}
    except ValueError:
        raise SearchError(f"{mk}: a value is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plexbit.utilisation",
                                     description="densest clean utilisation of each register-file block")
    parser.add_argument("--kinds", nargs="+", default=[kind for kind, _ in BLOCKS], choices=list(array.KINDS))
    parser.add_argument("--workers", type=int, default=max(1, len(os.sched_getaffinity(0)) // FLOW_CORES))
    parser.add_argument("--work", default="build/utilisation")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--flow-dir", default="flow", help="folder of the committed NAME.mk files")
    parser.add_argument("--reuse", action="store_true",
                        help="judge a run folder that holds a finished flow of the same generated files again "
                             "instead of running it")
    args = parser.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        print("utilisation: FLOW_HOME is not set", file=sys.stderr)
        return 2

    jobs = [(kind, placement) for kind, placements in BLOCKS if kind in args.kinds for placement in placements]

    def one(job):
        kind, placement = job
        best, runs = search(Block(kind, placement, work=args.work, reuse=args.reuse))
        for run in runs:
            print(f"{run.block} {run.placement} {run.target}%: {run.result}", flush=True)
        return best, runs

    try:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            done = list(pool.map(one, jobs))
        runs, chosen = [], []
        for kind in dict.fromkeys(kind for kind, _ in jobs):
            best = [next(run for run in found if run.target == target)
                    for (k, _), (target, found) in zip(jobs, done) if k == kind]
            chosen.append(figure(best))
            runs += [run for (k, _), (_, found) in zip(jobs, done) if k == kind for run in found]
    except (SearchError, array.ArrayError) as error:
        print(f"utilisation: {error}", file=sys.stderr)
        return 1

    if set(args.kinds) != {kind for kind, _ in BLOCKS}:
        try:
            runs, chosen = keep_others(args.results, runs, chosen)
        except SearchError as error:
            print(f"utilisation: {error}", file=sys.stderr)
            return 1
    write_results(runs, chosen, args.results)
    for run in chosen:
        (Path(args.flow_dir) / f"{run.block}.mk").write_text(block_mk(run))
        print(f"{run.block}: {run.target}% with {run.placement} placement, core {run.core_um2} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
