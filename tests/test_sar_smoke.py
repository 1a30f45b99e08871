import shutil
import subprocess
from pathlib import Path

import numpy as np

from embis.linearity import transfer_code

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sar_smoke_levels.txt"


def read_cases():
    rows = [line.split() for line in CASES.read_text().splitlines() if line and not line.startswith("#")]
    return [float(volts) for volts, _ in rows], [int(code) for _, code in rows]


def run_bench(levels, folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"

    stimulus = folder / "levels.txt"
    stimulus.write_text("".join(f"{volts:.12g}\n" for volts in levels))
    image = folder / "sar_smoke.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "sar_ctrl.sv"), str(ROOT / "tests" / "sar_smoke_tb.sv")],
        capture_output=True, text=True, timeout=60,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(image), f"+levels={stimulus}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FATAL" not in run.stdout + run.stderr, run.stdout + run.stderr
    return run.stdout


def test_sar_smoke(tmp_path):
    levels, expected = read_cases()
    random_levels = np.random.default_rng(5).uniform(-0.9, 0.9, 6)
    levels += [float(volts) for volts in random_levels]
    expected += [transfer_code(volts) for volts in random_levels]

    output = run_bench(levels, tmp_path)
    codes = [int(line.split()[2]) for line in output.splitlines() if line.startswith("code ")]
    unknown = [int(line.split()[1]) for line in output.splitlines() if line.startswith("unknown_outputs ")]
    early = [int(line.split()[1]) for line in output.splitlines() if line.startswith("early_samp ")]

    assert codes == expected
    assert codes == [transfer_code(volts) for volts in levels]
    assert unknown == [0]
    assert early == [0]
