"""ngspice on a deck of the test's own cells with the kit's models and standard cells."""

import os
import shutil
import subprocess
from pathlib import Path

from plexbit.log import ERROR


def run_kit_deck(folder, title, cells, body, vdd, options=""):
    """The log of one ngspice run at tt and 25 C in folder. The cells come before the kit's
    standard cells, because ngspice keeps a subcircuit's first definition.

    ngspice exits 0 after many errors, so any error line fails the run as well. A failed measure
    is left to the log's reader, which knows the delays that may fail."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "cells.sp").write_text(cells)
    (folder / "run.sp").write_text(
        f"* {title}\n"
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        + options
        + ".temp 25\n"
        f".param vdd={vdd}\n"
        ".include cells.sp\n"
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
        + body)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-3000:]
    error = ERROR.search(run.stdout)
    assert not error, f"ngspice: {error[0].strip()}\n{run.stdout[-3000:]}"
    return run.stdout
