"""Result tables of the candidate study, written from one `signoff run signoff/study.toml`.

The run folder holds each bench's figures in the post.log of every run (one a corner, one a
mismatch sample) and the drawn areas in report.json. `python3 -m plexbit.study_table` reads them
and writes doc/study_results.rst, which doc/study.rst includes. A figure that the run did not
leave is an error, never a blank.
"""

import datetime
import json
import re
import sys
from pathlib import Path

from plexbit import kit, spice
from plexbit.draw import load_plan
from plexbit.survival import CANDIDATES, SNM_LIMIT_MV
from plexbit.stimulus import SEQUENCES

CORNERS = ("tt", "ss", "ff")
MISMATCH_CORNERS = ("tt", "ss")
SAMPLES = 50
KIT = {"dlhq": "sg13g2_dlhq_1", "dlhrq": "sg13g2_dlhrq_1"}
REFERENCE_CELL = KIT["dlhq"]
LEAKAGE_LIMIT = 1.0
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
# Beside the figures, a post.log holds only the posts' notes: the sequences post names each delay
# or leakage that it leaves out, and the survival post each lost write or hold.
LEFT_OUT = re.compile(r"^sequences: no (\w+), because ")
LOST = re.compile(r"^survival: \w+ (did not write its values|lost a written value in the hold): ")


class TableError(ValueError):
    pass


class Figures(dict):
    """{name: value} of one post.log, and the names that its notes say were left out."""

    def __init__(self):
        super().__init__()
        self.left_out = set()


def read_post(path):
    """The Figures of one post.log; every line must be a figure or a note."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing, so that run left no figures")
    found = Figures()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or LOST.match(line):
            continue
        if left_out := LEFT_OUT.match(line):
            found.left_out.add(left_out.group(1))
            continue
        match = FIGURE.match(line)
        if not match:
            raise TableError(f"{path}, line {number}: cannot read {line[:80]!r}")
        found[match.group(1)] = float(match.group(2))
    if not found:
        raise TableError(f"{path} holds no figure")
    return found


def need(figures, name, where):
    if name not in figures:
        raise TableError(f"{where} has no figure {name}")
    return figures[name]


def load(run):
    """Every figure the tables need, from the run folder of signoff/study.toml."""
    run = Path(run)
    spec = run / "spec"
    data = {"survival": {}, "sequences": {}, "mismatch": {}}
    for bench in ("survival", "sequences"):
        for corner in CORNERS:
            data[bench][corner] = read_post(spec / bench / corner / "post.log")
    for corner in MISMATCH_CORNERS:
        samples = sorted((spec / "survival_mismatch").glob(f"{corner}_sample_*"))
        if len(samples) != SAMPLES:
            raise TableError(f"{spec / 'survival_mismatch'} holds {len(samples)} samples at {corner}, "
                             f"not {SAMPLES}")
        data["mismatch"][corner] = [read_post(folder / "post.log") for folder in samples]
    report = run / "report.json"
    if not report.is_file():
        raise TableError(f"{report} is missing")
    loaded = json.loads(report.read_text())
    data["areas"] = loaded.get("figures", {})
    data["version"] = loaded.get("version", "unknown")
    data["date"] = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    return data


def survival_rows(data, study_dir="study"):
    rows = []
    for cell in CANDIDATES:
        name = f"{cell}_latch"
        devices = len(spice.read(Path(study_dir) / f"{name}.spice", name).devices)
        sites = load_plan(Path(study_dir) / f"{name}.py").SITES
        area = need(data["areas"], f"{name}.area_um2", "report.json")
        stores, retains, margins, held, leaks = [], [], [], [], []
        ok = True
        for corner in CORNERS:
            figures = data["survival"][corner]
            where = f"survival at {corner}"
            stores.append(int(need(figures, f"{cell}_stores", where)))
            retains.append(_retains(figures, cell, where))
            margins.append(need(figures, f"{cell}_hold_snm_mv", where))
            ok &= stores[-1] == 1 and retains[-1] == "yes" and margins[-1] >= SNM_LIMIT_MV
        for corner in MISMATCH_CORNERS:
            count = sum(int(need(sample, f"{cell}_holds_both", f"a {corner} mismatch sample"))
                        for sample in data["mismatch"][corner])
            held.append(count)
            ok &= count == SAMPLES

        # leakage at most sg13g2_dlhq_1's at every corner, as the word_leakage row needs
        for corner in CORNERS:
            figures, where = data["sequences"][corner], f"sequences at {corner}"
            lost = f"{cell}_leakage_nw" in figures.left_out
            leaks.append(None if lost else need(figures, f"{cell}_leakage_ratio", where))
            ok &= leaks[-1] is not None and leaks[-1] <= LEAKAGE_LIMIT
        rows.append([cell, str(devices), str(sites), f"{area:.2f}", _flags(stores), " / ".join(retains),
                     " / ".join(f"{m:.0f}" for m in margins), " / ".join(map(str, held)),
                     " / ".join("lost" if v is None else f"{v:.2f}" for v in leaks), "yes" if ok else "no"])
    for short, name in KIT.items():
        width, height = kit_size(name)
        rows.append([name, str(kit_devices(name)), "", f"{width * height:.2f}", "not run", "not run",
                     "not run", "not run", "1" if name == REFERENCE_CELL else "", ""])
    return rows


def sequence_rows(data, corner="tt"):
    rows = []
    figures = data["sequences"][corner]
    where = f"sequences at {corner}"
    for cell in CANDIDATES + tuple(KIT):
        row = [cell if cell in CANDIDATES else KIT[cell]]
        row += [_delay(figures, f"{cell}_d_to_q_ps", where), _delay(figures, f"{cell}_e_to_q_ps", where)]
        row += [f"{need(figures, f'{cell}_power_{s}_uw', where):.2f}" for s in SEQUENCES]
        row.append(_leakage(figures, f"{cell}_leakage_nw", where))
        rows.append(row)
    return rows


def corner_rows(data):
    rows = []
    for cell in CANDIDATES + tuple(KIT):
        row = [cell if cell in CANDIDATES else KIT[cell]]
        for corner in ("ss", "ff"):
            figures, where = data["sequences"][corner], f"sequences at {corner}"
            row += [_delay(figures, f"{cell}_d_to_q_ps", where), _delay(figures, f"{cell}_e_to_q_ps", where),
                    _leakage(figures, f"{cell}_leakage_nw", where)]
        rows.append(row)
    return rows


def _delay(figures, name, where):
    # a latch whose output did not follow D before the enable closed has no delay figure
    return "none" if name in figures.left_out else f"{need(figures, name, where):.0f}"


def _leakage(figures, name, where):
    # a latch that lost a stored state in its leakage window has no leakage figure
    return "lost" if name in figures.left_out else f"{need(figures, name, where):.3g}"


def _retains(figures, cell, where):
    """yes, or which of the write and the hold was lost."""
    if not need(figures, f"{cell}_writes", where):
        return "lost write"
    return "yes" if need(figures, f"{cell}_retains", where) else "lost hold"


def _flags(values):
    return " / ".join("yes" if v else "no" for v in values)


def kit_size(name):
    text = kit.stdcell_lef().read_text()
    match = re.search(rf"MACRO {name}\b.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not match:
        raise TableError(f"{name} has no SIZE in the kit's LEF")
    return float(match.group(1)), float(match.group(2))


def kit_devices(name):
    path = kit.kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise TableError(f"{name} is not in the kit's netlist")
    return sum(1 for line in match.group(0).splitlines() if line[:1] in "XxMm")


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def render(data, study_dir="study"):
    lines = [
        f".. generated by python3 -m plexbit.study_table from build/signoff/study; do not edit",
        "",
        f"The figures below come from ``signoff run signoff/study.toml`` (signoff {data['version']}) "
        f"of {data['date']}, on the extracted netlists, and were written from that run's folder by "
        "``python3 -m plexbit.study_table``.",
        "",
    ]
    lines += list_table(
        "Survival (tt / ss / ff; mismatch: samples of 50 that hold, tt / ss; leakage over that of sg13g2_dlhq_1)",
        ["Cell", "Devices", "Sites", "Area (µm²)", "Stores", "Retains", "Hold margin (mV)",
         "Mismatch", "Leakage to kit", "Survives"],
        survival_rows(data, study_dir), [11, 7, 6, 8, 12, 13, 12, 8, 13, 8])
    lines += list_table(
        "Delays, power and leakage at tt",
        ["Cell", "D-to-Q (ps)", "E-to-Q (ps)"] + [f"Power {s} (µW)" for s in SEQUENCES] + ["Leakage (nW)"],
        sequence_rows(data), [14, 8, 8, 8, 8, 8, 8, 8, 8])
    lines += list_table(
        "Delays and leakage at ss and ff",
        ["Cell", "D-to-Q ss (ps)", "E-to-Q ss (ps)", "Leakage ss (nW)", "D-to-Q ff (ps)",
         "E-to-Q ff (ps)", "Leakage ff (nW)"],
        corner_rows(data), [16, 14, 14, 14, 14, 14, 14])
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = argv[0] if argv else "build/signoff/study"
    out = argv[1] if len(argv) > 1 else "doc/study_results.rst"
    try:
        text = render(load(run))
    except TableError as problem:
        print(f"study_table: {problem}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
