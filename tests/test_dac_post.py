import subprocess
import sys
from pathlib import Path

import pytest

from embis.linearity import rollover_codes

ROOT = Path(__file__).resolve().parents[1]
STEP_UV = 830.0  # top-plate step of one code on each side


def write_codes(folder, topp, topn, drop=None):
    lines = ["code topp_uv topn_uv"]
    for code in rollover_codes():
        if code != drop:
            lines.append(f"{code} {topp(code):.6f} {topn(code):.6f}")
    (folder / "dac_codes.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dac_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return done.returncode, values


def ideal_p(code):
    return 450000 + (code - 511.5) * STEP_UV


def ideal_n(code):
    return 450000 - (code - 511.5) * STEP_UV


def test_ideal_dac_reads_zero(tmp_path):
    write_codes(tmp_path, ideal_p, ideal_n)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["rollover_dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert values["rollover_pass"] == 1
    assert values["lsb_mv"] == pytest.approx(2 * STEP_UV / 1e3, rel=1e-4)


@pytest.mark.parametrize("side", ["p", "n"])
def test_short_midscale_step_on_one_side(tmp_path, side):
    # The upper half of one side moves 0.6 of its own step back, so the
    # differential midscale step is 0.7 LSB wide: DNL -0.3 there.
    def shifted(base, sign):
        return lambda code: base(code) - sign * 0.6 * STEP_UV * (code >= 512)

    topp = shifted(ideal_p, 1) if side == "p" else ideal_p
    topn = shifted(ideal_n, -1) if side == "n" else ideal_n
    write_codes(tmp_path, topp, topn)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["rollover_dnl_lsb"] == pytest.approx(0.3, abs=2e-3)
    assert values["rollover_pass"] == 1
    assert values[f"rollover_dnl_{side}_lsb"] == pytest.approx(0.6, abs=2e-3)
    other = "n" if side == "p" else "p"
    assert values[f"rollover_dnl_{other}_lsb"] < 2e-3


def test_wide_step_fails_the_pass(tmp_path):
    # The first rollover of P is 1.2 of its own steps too wide: +0.6 LSB differential
    write_codes(tmp_path, lambda code: ideal_p(code) + 1.2 * STEP_UV * (code >= 32), ideal_n)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["rollover_dnl_lsb"] == pytest.approx(0.6, abs=5e-3)
    assert values["rollover_pass"] == 0


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, ideal_p, ideal_n, drop=512)
    code, values = run_post(tmp_path)
    assert code != 0
    assert values["rollover_pass"] == 0 and values["rollover_dnl_lsb"] > 1


def test_failed_measure_fails(tmp_path):
    write_codes(tmp_path, lambda code: 1e15 if code == 992 else ideal_p(code), ideal_n)
    code, values = run_post(tmp_path)
    assert code != 0
    assert values["rollover_pass"] == 0


def test_no_file_fails(tmp_path):
    code, values = run_post(tmp_path)
    assert code != 0
    assert values["rollover_pass"] == 0
