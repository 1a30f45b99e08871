"""The dac bench on a copy of the array with ideal capacitors must read no rollover DNL."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from embis.linearity import rollover_codes, rollover_dnl

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

UNIT_F = 2e-15 * 5.15 * 5.15  # cap_mim_m3_1 of 5 um x 5 um at tt
LIMIT_LSB = 0.01

HEADER = """\
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {m}/continuous/parameters_fet_tt.spice
.include {m}/continuous/parameters_res_nom.spice
.include {m}/continuous/parameters_cap_nom.spice
.include {m}/continuous/models_global.spice
.include {m}/continuous/models_fet.spice
.include {m}/continuous/models_resistors.spice
.include {m}/continuous/models_capacitors.spice
.include {m}/corners/tt.spice
.include {m}/corners/tt/specialized_cells.spice
.include {m}/rescap/res_typical__cap_typical.spice
.include {m}/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8 vref=0.9
"""


def ideal_array(text):
    """Swap every MIM of cdac for a plain capacitor, the bridge sized exactly.

    The schematic carries no wiring, so the exact bridge is 32/31 of a unit."""
    bridge = 32 * UNIT_F / 31
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            value = bridge if fields[0] == "xcb" else UNIT_F
            line = f"c{fields[0][1:]} {fields[1]} {fields[2]} {value:.9e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_buffers():
    text = CELLS.read_text()
    found = []
    for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"):
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
        assert match, f"{name} is missing from {CELLS}"
        found.append(match.group(0))
    return "\n".join(found) + "\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ideal_array_reads_no_rollover_dnl(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    cdac = (ROOT / "spice" / "cdac.spice").read_text()
    assert cdac.count("sky130_fd_pr__cap_mim_m3_1") == 65
    (tmp_path / "spice" / "cdac.spice").write_text(ideal_array(cdac))
    for name in ("bpswitch.spice", "bpdecode.spice", "dac_side.spice"):
        shutil.copy(ROOT / "spice" / name, tmp_path / "spice")
    shutil.copy(ROOT / "benches" / "dac.sp", tmp_path / "benches")
    shutil.copy(ROOT / "benches" / "dac_codes.inc", tmp_path / "benches")

    bench = tmp_path / "benches"
    (bench / "cells.spice").write_text(kit_buffers())
    deck = "* dac bench on an ideal array\n" + HEADER.format(m=MODELS) + ".include cells.spice\n.include dac.sp\n"
    (bench / "run.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=bench, capture_output=True, text=True, timeout=180)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    rows = np.loadtxt(bench / "dac_codes.txt", skiprows=1, ndmin=2)
    volts = {int(code): (topp - topn) * 1e-6 for code, topp, topn in rows}
    assert sorted(volts) == sorted(rollover_codes())
    dnl = rollover_dnl(volts)
    assert np.max(np.abs(dnl)) < LIMIT_LSB, np.round(dnl, 4)

    post = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "dac_post.py")],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(bench)}, capture_output=True, text=True, timeout=60,
    )
    assert post.returncode == 0, post.stdout + post.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
    assert float(figures["rollover_dnl_lsb"]) < LIMIT_LSB
    assert figures["rollover_pass"] == "1"
