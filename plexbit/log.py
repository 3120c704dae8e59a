"""Figures from an ngspice log: strict reading of printed measures, for the benches' post scripts."""

import math
import os
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S*)", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)
NO_TARGET = re.compile(r"^\s*error: measure\s+(\S+)\s+trig\(TARG\)\s*:\s*out of interval", re.I | re.M)
ERROR = re.compile(r"^\s*(?:error|fatal)\b(?!:?\s+measure\b).*", re.I | re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(ValueError):
    pass


def read_log(text, names, delays=()):
    """{name: value} of the named measures. A delay among delays whose output never crossed after
    its trigger reads as infinite. Any other failed measure among the names, an ngspice error, or a
    name that is missing, printed twice or not a finite number raises MeasureError."""
    failed = {(a or b).lower() for a, b in FAILED.findall(text)} & set(names)
    endless = {name.lower() for name in NO_TARGET.findall(text)} & failed & set(delays)
    if failed - endless:
        raise MeasureError(f"ngspice measures failed: {', '.join(sorted(failed - endless))}")
    if error := ERROR.search(text):
        raise MeasureError(f"ngspice: {error[0].strip()[:200]}")
    found = {}
    for name, word in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(word)
    values, problems = {name: math.inf for name in endless}, []
    for name in names:
        words = [word for word in found.get(name, []) if not (name in endless and word == "failed")]
        if name in endless and not words:
            continue
        if len(words) != 1 or name in endless:
            problems.append(f"{name} printed {len(words)} times")
        elif not NUMBER.fullmatch(words[0]) or not math.isfinite(float(words[0])):
            problems.append(f"{name} = {words[0]!r} is not a number")
        else:
            values[name] = float(words[0])
    if problems:
        more = f" and {len(problems) - 3} more" if len(problems) > 3 else ""
        raise MeasureError("; ".join(problems[:3]) + more)
    return values


def supply(values):
    vdd = values["supply_v"]
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply_v = {vdd} V is not a supply of this kit")
    return vdd


def log_path(argv):
    """The log named first in argv, else $SIGNOFF_DIR/run.log; it must exist."""
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise MeasureError("name a log, or set SIGNOFF_DIR")
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    return log


def log_text(argv):
    """Text of the log named first in argv, else of $SIGNOFF_DIR/run.log."""
    return log_path(argv).read_text(errors="replace")


def report(figures):
    return "".join(f"{name} = {value:.10g}\n" for name, value in figures.items())


def post(tool, measure, argv, deck=None):
    """A post script's work: print the deck (argument deck) when there is one, else the figures
    of the log named, or of $SIGNOFF_DIR/run.log. Returns the exit status and the figures; a log
    that cannot be read prints no figure and gives 1."""
    if deck is not None and argv == ["deck"]:
        sys.stdout.write(deck())
        return 0, None
    try:
        figures = measure(log_text(argv))
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1, None
    sys.stdout.write(report(figures))
    return 0, figures
