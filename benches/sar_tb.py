import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("failures", "unknown_outputs")
FAIL = 999999
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(log):
    """Figures of one run of the SystemVerilog bench, from its printed log."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        if not text.isdigit():
            raise ValueError(f"{name} is not a count: {text!r}")
        figures[name] = int(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the log has no {', '.join(missing)}")
    return figures


def run_bench(folder, rtl, bench, plusargs=()):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sar_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(bench)],
                           capture_output=True, text=True, timeout=120)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog ended with {build.returncode}:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), *(f"+{arg}" for arg in plusargs)],
                         capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    (folder / "sar_tb.log").write_text(log)
    if run.returncode != 0 or "FATAL" in log:
        raise RuntimeError(f"vvp ended with {run.returncode}:\n{log[-2000:]}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="SAR controller testbench in Icarus")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sar_ctrl.sv")
    parser.add_argument("--bench", type=Path, default=ROOT / "tests" / "sar_tb.sv")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_tb")))
    parser.add_argument("--plusarg", action="append", default=[], help="passed to vvp as +ARG")
    args = parser.parse_args(argv)

    try:
        log = run_bench(args.out, args.rtl, args.bench, args.plusarg)
        figures = read_figures(log)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"sar_tb: {error}", file=sys.stderr)
        for name in FIGURES:
            print(f"{name} = {FAIL}")
        return 1

    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not (match and match.group(1) in FIGURES):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
