import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from embis.linearity import transfer_code

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sar_tb  # noqa: E402

RTL = ROOT / "rtl" / "sar_ctrl.sv"
BENCH = ROOT / "tests" / "sar_tb.sv"
SLIP = ROOT / "tests" / "slips" / "requested_reset.patch"
CASES = ROOT / "tests" / "cases" / "sar_levels.txt"
TRACE = ROOT / "tests" / "cases" / "sar_continuous_trace.txt"


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"


def read_cases():
    rows = [line.split() for line in CASES.read_text().splitlines() if line and not line.startswith("#")]
    return [float(volts) for volts, _ in rows], [int(code) for _, code in rows]


def run_command(folder, *args):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sar_tb.py"), "--out", str(folder), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in sar_tb.FIGURES:
            figures[name] = int(value)
    return done.returncode, figures, done.stdout


def patched_rtl(folder, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1
    copy = folder / "sar_ctrl.sv"
    copy.write_text(source.replace(old, new))
    return copy


# REFERENCE MODEL AND CONVERSIONS AT KNOWN LEVELS
def test_known_levels(tmp_path):
    levels, expected = read_cases()
    random_levels = np.random.default_rng(5).uniform(-0.9, 0.9, 6)
    levels += [float(volts) for volts in random_levels]
    expected += [transfer_code(volts) for volts in random_levels]
    stimulus = tmp_path / "levels.txt"
    stimulus.write_text("".join(f"{volts:.12g}\n" for volts in levels))

    log = sar_tb.run_bench(tmp_path, RTL, ROOT / "tests" / "sar_tb.sv", [f"levels={stimulus}"])
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("conversion ")]
    assert [float(volts) for volts, _, _ in rows] == pytest.approx(levels, abs=1e-9)
    assert [int(reference) for _, reference, _ in rows] == expected
    assert [int(code) for _, _, code in rows] == expected
    assert sar_tb.read_figures(log) == {"failures": 0, "unknown_outputs": 0}


def test_hand_worked_references():
    levels, expected = read_cases()
    table = dict(zip(levels, expected))
    assert table[0.0] == 511
    assert table[0.00088] == 512
    assert table[-0.00088] == 510
    assert [transfer_code(volts) for volts in levels] == expected


# WHOLE BENCH
def test_bench_passes(tmp_path):
    returncode, figures, output = run_command(tmp_path)
    assert returncode == 0, output
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert "continuous conversions 5074" in output
    assert "FAIL" not in output


def test_dropped_bit_fails(tmp_path):
    rtl = patched_rtl(tmp_path, "if (last_next) dout <= decided;", "if (last_next) dout <= decided & 10'h3fe;")
    returncode, figures, output = run_command(tmp_path / "run", "--rtl", str(rtl))
    assert returncode == 0, output
    assert figures["failures"] > 1000
    assert figures["unknown_outputs"] == 0
    assert "reference 1" in output


def test_result_without_reset_counts_unknowns(tmp_path):
    rtl = patched_rtl(tmp_path, "dout  <= 10'd0;", "dout  <= dout;")
    returncode, figures, output = run_command(tmp_path / "run", "--rtl", str(rtl))
    assert returncode == 0, output
    assert figures["unknown_outputs"] > 0
    assert figures["failures"] > 0


def test_late_start_is_a_failure(tmp_path):
    rtl = patched_rtl(tmp_path, "assign advance = continuous || start || requested",
                      "assign advance = continuous || requested")
    returncode, figures, output = run_command(tmp_path / "run", "--rtl", str(rtl))
    assert returncode == 0, output
    assert figures["failures"] > 0
    assert "clock 4 of a conversion" in output


# RESET TEST OF THE REGISTERS
def test_every_register_is_read_in_reset():
    source = RTL.read_text()
    registers = set(re.findall(r"^\s*(?:else\s+)?(?:if\s*\(.*?\)\s*)?(\w+)\s*<=", source, re.M))
    header = source[source.index("module sar_ctrl"):source.index(");")]
    outputs = set(re.findall(r"output\s+logic\s+(?:\[\d+:\d+\]\s+)?(\w+)", header))
    internal = re.search(r"wire \[\d+:0\] internal = \{(.*?)\};", BENCH.read_text())
    assert internal, "the bench has no list of internal registers"
    read = set(re.findall(r"dut\.(\w+)", internal.group(1)))
    assert {"requested", "cycle", "trial", "dout"} <= registers
    assert registers - outputs == read


def test_unreset_request_flag_is_seen(tmp_path):
    clean = tmp_path / "sar_ctrl.sv"
    clean.write_text(RTL.read_text())
    slipped = tmp_path / "sar_ctrl_slip.sv"
    applied = subprocess.run(["patch", "--silent", "-o", str(slipped), str(clean), str(SLIP)],
                             capture_output=True, text=True, timeout=30)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert slipped.read_text() != clean.read_text()

    returncode, figures, output = run_command(tmp_path / "clean", "--rtl", str(clean), "--plusarg", "resets_only")
    assert returncode == 0, output
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert "conversions after reset test" in output

    returncode, figures, output = run_command(tmp_path / "slip", "--rtl", str(slipped), "--plusarg", "resets_only")
    assert returncode == 0, output
    assert figures["unknown_outputs"] > 0
    assert "requested x" in output


# CONTINUOUS MODE TIMING
def test_continuous_trace_unchanged(tmp_path):
    image = tmp_path / "trace.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(ROOT / "tests" / "sar_trace_tb.sv")],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    trace = [line for line in run.stdout.splitlines() if line.startswith(("edge ", "change "))]
    recorded = TRACE.read_text().splitlines()
    assert len(recorded) > 800
    assert trace == recorded


# LOG READING
def test_read_figures():
    log = "continuous conversions 3\nFAIL at 1.0 ns: level 0.1 V\nfailures = 2\nunknown_outputs = 0\n"
    assert sar_tb.read_figures(log) == {"failures": 2, "unknown_outputs": 0}
    assert sar_tb.read_figures("unknown_outputs = 7\nfailures = 0\n") == {"failures": 0, "unknown_outputs": 7}


@pytest.mark.parametrize("log", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\nfailures = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 0.5\nunknown_outputs = 0\n",
    "failures = x\nunknown_outputs = 0\n",
    "failures 0\nunknown_outputs 0\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(ValueError):
        sar_tb.read_figures(log)


def test_missing_bench_prints_failing_values(tmp_path):
    returncode, figures, _ = run_command(tmp_path, "--bench", str(tmp_path / "missing.sv"))
    assert returncode != 0
    assert figures == {"failures": sar_tb.FAIL, "unknown_outputs": sar_tb.FAIL}


def test_silent_bench_prints_failing_values(tmp_path):
    bench = tmp_path / "silent.sv"
    bench.write_text("module silent; initial begin $display(\"no figures\"); $finish; end endmodule\n")
    returncode, figures, _ = run_command(tmp_path / "run", "--bench", str(bench))
    assert returncode != 0
    assert figures == {"failures": sar_tb.FAIL, "unknown_outputs": sar_tb.FAIL}


def test_fatal_bench_prints_failing_values(tmp_path):
    bench = tmp_path / "fatal.sv"
    bench.write_text("module fatal; initial begin $display(\"failures = 0\");"
                     " $display(\"unknown_outputs = 0\"); $fatal(1, \"stopped\"); end endmodule\n")
    returncode, figures, _ = run_command(tmp_path / "run", "--bench", str(bench))
    assert returncode != 0
    assert figures == {"failures": sar_tb.FAIL, "unknown_outputs": sar_tb.FAIL}
