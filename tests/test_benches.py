"""The wordline bench's measurements against ideal RC outputs, where the answer is known by hand."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
C_PHASE = 12e-15
VDD = 1.2

# each output is an ideal switch on A behind a resistor, so its edge is a single RC
STANDIN = """* ideal stand-in for px_wld_2
.subckt px_wld_2 A WL WL_B VDD VSS
bwl nwl 0 v = {vdd} * u(v(a) - {vdd}/2)
rwl nwl wl {rwl}
bwlb nwlb 0 v = {vdd} * u({vdd}/2 - v(a))
rwlb nwlb wl_b {rwlb}
.ends
"""


def run_bench(tmp_path, rwl, rwlb):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (tmp_path / "standin.sp").write_text(STANDIN.format(vdd=VDD, rwl=rwl, rwlb=rwlb))
    (tmp_path / "run.sp").write_text(
        "* wld_load bench on the stand-in\n"
        f".param vdd={VDD}\n"
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
        ".include standin.sp\n"
        f".include {ROOT}/benches/wld_load.sp\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def rc_edge_ps(r):
    return r * C_PHASE * math.log(4) * 1e12


def rc_delay_ps(r):
    return r * C_PHASE * math.log(2) * 1e12


@pytest.mark.parametrize("rwl, rwlb", [(5000, 2500), (2500, 5000)])
def test_wld_bench_against_rc(tmp_path, rwl, rwlb):
    figures = run_bench(tmp_path, rwl, rwlb)
    assert figures["slew_ps"] == pytest.approx(rc_edge_ps(max(rwl, rwlb)), rel=0.03)
    assert figures["wl_delay_ps"] == pytest.approx(rc_delay_ps(rwl), rel=0.03)
    assert figures["wlb_delay_ps"] == pytest.approx(rc_delay_ps(rwlb), rel=0.03)
    assert figures["skew_ps"] == pytest.approx(rc_delay_ps(abs(rwl - rwlb)), rel=0.05)
