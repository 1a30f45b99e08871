import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bridge_centre.py"
CASES = ROOT / "tests" / "cases"
SLOW, FAST = CASES / "bridge_ss_cold.log", CASES / "bridge_ff_hot.log"


def centre(first, second):
    return subprocess.run([sys.executable, str(SCRIPT), str(first), str(second)],
                          capture_output=True, text=True, timeout=60)


def test_extracted_corners_give_the_drawn_bridge():
    # Figures of the bridge bench on the extraction before the resize
    run = centre(SLOW, FAST)
    assert run.returncode == 0, run.stderr
    assert "bridge w=5.230 l=5.035" in run.stdout
    steps = dict(re.findall(r"^(\w+): step ([-+.\d]+) LSB$", run.stdout, re.M))
    slow, fast = float(steps["ss_cold"]), float(steps["ff_hot"])
    assert slow < 0 < fast
    assert abs(slow + fast) < 0.005
    assert 0.04 < fast < 0.07


def test_swapped_corners_keep_the_bridge_and_swap_the_steps():
    run = centre(FAST, SLOW)
    assert run.returncode == 0, run.stderr
    assert "bridge w=5.230 l=5.035" in run.stdout
    steps = dict(re.findall(r"^(\w+): step ([-+.\d]+) LSB$", run.stdout, re.M))
    assert float(steps["ss_cold"]) > 0 > float(steps["ff_hot"])


def test_missing_figure_fails(tmp_path):
    cut = tmp_path / "cut.log"
    cut.write_text("".join(line + "\n" for line in SLOW.read_text().splitlines() if not line.startswith("c_l_ff")))
    run = centre(cut, FAST)
    assert run.returncode != 0
    assert "c_l_ff" in run.stderr


def test_missing_log_fails(tmp_path):
    assert centre(tmp_path / "none.log", FAST).returncode != 0
