#!/usr/bin/env python3
"""Run the shortest bench of each block at the crossings and tabulate every figure."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from embis.readout import log_values  # noqa: E402

CONFIG = "scripts/crossings.toml"
BENCHES = ["dac", "step", "tg", "reset", "comp", "comp_offset", "bias", "adc"]
CORNERS = ["ff_hot_lowv", "ss_hot_lowv", "ss_cold_lowrc", "ff_hot_highrc"]
OUT = ROOT / "build" / "crossings"
WORKERS = 3
ROW = re.compile(r"^row (\S+), (.*)$")


def run(bench, corner):
    """Run one bench at one corner in its own folder and return its figures and rows."""
    folder = OUT / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}-{corner}.log").write_text(result.stdout + result.stderr)
    return figures(folder, bench, corner), rows(result.stdout)


def figures(folder, bench, corner):
    """{name: value} printed by the deck and its post script, empty when nothing was written."""
    found = {}
    # A row with at = {...} runs in a folder named after the corner and its settings
    runs = sorted((folder / "spec" / bench).glob(f"{corner}*"))
    for path in (run / name for run in runs for name in ("run.log", "post.log")):
        if path.exists():
            try:
                found.update(log_values(path.read_text(errors="replace")))
            except ValueError as error:
                found[f"unreadable {path.name}: {error}"] = float("nan")
    return found


def rows(text):
    return [f"{match[1]}: {match[2]}" for match in map(ROW.match, text.splitlines()) if match]


def table(bench, results, corners):
    """Markdown table of one bench, a figure a line and a corner a column."""
    names = sorted({name for corner in corners for name in results.get(corner, {})})
    lines = [f"| {bench} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    if not names:
        lines.append(f"| no figure | " + " | ".join("-" for _ in corners) + " |")
    for name in names:
        cells = [f"{results[corner][name]:.5g}" if name in results.get(corner, {}) else "-" for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    options = parser.parse_args()
    benches = options.bench or BENCHES
    corners = options.corner or CORNERS
    OUT.mkdir(parents=True, exist_ok=True)

    # Longest runs first, so the short ones fill the gaps
    jobs = [(bench, corner) for bench in reversed(benches) for corner in corners]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    report = []
    for bench in benches:
        results = {corner: done[(bench, corner)][0] for corner in corners}
        report += [table(bench, results, corners), ""]
    report.append("Rows:")
    for bench, corner in jobs:
        report += [f"- {bench} at {corner}, {row}" for row in done[(bench, corner)][1]]
    text = "\n".join(report) + "\n"
    (OUT / "table.md").write_text(text)
    print(text)
    missing = [job for job in jobs if not done[job][0]]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
