"""Characterisation benchmark: the whole characteriser on the cores this process is given, and
where its time went, by cell and arc family, from the run.time line that each ngspice run leaves."""

import argparse
import shutil
import sys
import time
from collections import defaultdict
from pathlib import Path

from plexbit import characterise
from plexbit.log import MeasureError

FIELDS = ("wall_s", "analysis_s", "simulated_ns", "timepoints")


def family(parts):
    """The arc family of a run folder, given its parts below corner/cell."""
    return "capacitance" if parts[0].startswith("cap-") else parts[0]


def read_time(path):
    """{field: value} of one run.time line; a missing or garbled field raises MeasureError."""
    words = dict(word.split("=", 1) for word in path.read_text().split() if "=" in word)
    try:
        return {name: float(words[name]) for name in FIELDS}
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no reading of {', '.join(FIELDS)} in {path.read_text()!r}") from None


def summary(runs):
    """{(cell, family): totals} over every corner under the runs folder, with a count of runs."""
    totals = defaultdict(lambda: defaultdict(float))
    paths = sorted(Path(runs).glob("*/*/**/run.time"))
    if not paths:
        raise MeasureError(f"no run.time under {runs}")
    for path in paths:
        parts = path.relative_to(runs).parts
        figures = read_time(path)
        row = totals[(parts[1], family(parts[2:-1]))]
        row["runs"] += 1
        for name, value in figures.items():
            row[name] += value
        row["loading_s"] += figures["wall_s"] - figures["analysis_s"]
    return totals


def table(totals):
    """The summary as a reStructuredText list table, with a row of the sums."""
    names = ("runs", "simulated_ns", "timepoints", "wall_s", "loading_s")
    rows = sorted(totals.items()) + [(("all", ""), {name: sum(row[name] for row in totals.values()) for name in names})]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Family", "     - Runs", "     - Simulated (ns)", "     - Timepoints",
             "     - Run time (s)", "     - Outside the analysis (s)"]
    for (cell, name), row in rows:
        lines += [f"   * - {cell}", f"     - {name}".rstrip(), f"     - {row['runs']:.0f}",
                  f"     - {row['simulated_ns']:.0f}", f"     - {row['timepoints']:.0f}", f"     - {row['wall_s']:.1f}",
                  f"     - {row['loading_s']:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plexbit.char_bench")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/bench-characterise/runs")
    parser.add_argument("--out", default="build/bench-characterise/lib")
    args = parser.parse_args(argv)
    shutil.rmtree(args.runs, ignore_errors=True)
    workers = characterise.cores()
    start = time.monotonic()
    status = characterise.main([*args.cells, "--netlists", args.netlists, "--runs", args.runs, "--out", args.out,
                                "--workers", str(workers)])
    elapsed = time.monotonic() - start
    if status:
        return status
    try:
        text = table(summary(args.runs))
    except MeasureError as error:
        print(f"char_bench: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    minutes, seconds = divmod(round(elapsed), 60)
    print(f"characterisation: {minutes} min {seconds} s on {workers} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
