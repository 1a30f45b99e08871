import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bridge_centre.py"
CASES = ROOT / "tests" / "cases"
SLOW, FAST = CASES / "shielded_ss_cold.log", CASES / "shielded_ff_hot.log"


def centre(first, second):
    return subprocess.run([sys.executable, str(SCRIPT), str(first), str(second)],
                          capture_output=True, text=True, timeout=60)


def test_shielded_corners_balance_the_steps():
    # Figures of the shielded bench (hrhc, lrlc) on the layout of commit 60c34b4
    run = centre(SLOW, FAST)
    assert run.returncode == 0, run.stderr
    assert "bridge w=5.260 l=4.970" in run.stdout
    steps = dict(re.findall(r"^(\w+): step ([-+.\d]+) LSB$", run.stdout, re.M))
    slow, fast = float(steps["ss_cold"]), float(steps["ff_hot"])
    assert fast < 0 < slow
    assert abs(slow + fast) < 0.005
    assert 0.03 < slow < 0.05


def test_swapped_corners_keep_the_bridge_and_swap_the_steps():
    run = centre(FAST, SLOW)
    assert run.returncode == 0, run.stderr
    assert "bridge w=5.260 l=4.970" in run.stdout
    steps = dict(re.findall(r"^(\w+): step ([-+.\d]+) LSB$", run.stdout, re.M))
    assert float(steps["ss_cold"]) < 0 < float(steps["ff_hot"])


def test_missing_corner_figure_fails(tmp_path):
    # The nominal and stock figures stay, and the centring must not fall back on them.
    cut = tmp_path / "cut.log"
    cut.write_text("".join(line + "\n" for line in SLOW.read_text().splitlines()
                           if not line.startswith("shielded_corner_c_l_ff")))
    run = centre(cut, FAST)
    assert run.returncode != 0
    assert "shielded_corner_c_l_ff" in run.stderr


def test_missing_log_fails(tmp_path):
    assert centre(tmp_path / "none.log", FAST).returncode != 0
