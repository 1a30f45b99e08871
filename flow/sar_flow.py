#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
THREADS = 2
FAIL_SLACK = -999.0
FAIL_COUNT = 999

# The corner's extraction rules, as sign-off uses them: max RC with the slow
# Liberty, min RC with the fast one.
RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": "max", "fast": "min"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A report is missing, or a figure cannot be read from it."""


# PARSING
def worst_slack(text):
    """Worst of the setup and hold slack (ns) printed by flow/corner_sta.tcl."""
    return worst_of(text, ("setup_slack_ns", "hold_slack_ns"))


def gating_slack(text):
    """Worst of the setup and hold slack (ns) of the gating check on the comp_clk gate."""
    return worst_of(text, ("gating_setup_slack_ns", "gating_hold_slack_ns"))


def worst_of(text, names):
    slacks = []
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise ReportError(f"{name} = {found[0]} is not a number")
        value = float(found[0])
        # OpenSTA gives 1e30 when it timed no path of that kind.
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise ReportError(f"{name} = {found[0]}: no path was timed")
        slacks.append(value)
    return min(slacks)


def drc_violations(text):
    """Violations that the detailed router left, from its final log.

    Each of its iterations ends with 'Number of violations = N'; the last one
    counts what is left in the routed design.
    """
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise ReportError("the detailed router's log gives no violation count")
    return int(found[-1])


def drc_report_violations(text):
    """Entries of the detailed router's DRC report (5_route_drc.rpt)."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def antenna_violations(text):
    """Nets that break the antenna rule, from the routing log.

    The flow's check_antennas after the last repair prints the final count, so
    the last 'Found N net violations' of the log is the routed design's.
    """
    found = re.findall(r"Found (\d+) net violations", text)
    if not found:
        raise ReportError("the routing log gives no antenna count")
    return int(found[-1])


def design_summary(usage, floorplan):
    """Cells other than fill and taps, and the die, from the flow's logs."""
    count = {name.strip(): int(number) for name, number in
             re.findall(r"^  (\S[^\n]*?)\s+(\d+)\s+\S+$", usage, re.M)}
    die = re.search(rf"Die BBox:\s*\(\s*({NUMBER})\s+({NUMBER})\s*\)\s*\(\s*({NUMBER})\s+({NUMBER})\s*\)", floorplan)
    if "Total" not in count or not die:
        raise ReportError("no cell count or die box in the flow's logs")
    cells = count["Total"] - count.get("Fill cell", 0) - count.get("Tap cell", 0)
    x0, y0, x1, y1 = (float(value) for value in die.groups())
    return f"{cells} cells besides fill and taps, die {x1 - x0:.2f} um x {y1 - y0:.2f} um"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


# RUNNING
def make_args():
    return ["make", "-f", f"{os.environ.get('FLOW_HOME', '/opt/orfs/flow')}/Makefile",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}"]


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT, **options)
    return done.returncode


def lib_files(corner):
    """The corner's Liberty, as config.mk gives it to the flow."""
    name = f"{corner.upper()}_LIB_FILES"
    done = subprocess.run(make_args() + [f"print-{name}"], cwd=WORK, capture_output=True, text=True)
    found = re.search(rf"^{name}: (.+)$", done.stdout, re.M)
    if done.returncode or not found:
        raise ReportError(f"make print-{name} failed")
    return found.group(1).split()


def results():
    return WORK / "results" / "sky130hd" / "sar_ctrl" / "base"


def reports():
    return WORK / "reports" / "sky130hd" / "sar_ctrl" / "base"


def logs():
    return WORK / "logs" / "sky130hd" / "sar_ctrl" / "base"


def time_corner(corner):
    if not (results() / "6_final.odb").exists():
        raise ReportError(f"{results() / '6_final.odb'} is missing")
    libs = lib_files(corner)
    if len(libs) != 1:
        raise ReportError(f"{corner}: one Liberty file expected, found {libs}")
    env = dict(os.environ, EMBIS_LIB=libs[0], EMBIS_ODB=str(results() / "6_final.odb"),
               EMBIS_SDC=str(FLOW / "constraint.sdc"),
               EMBIS_RCX=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / RCX.format(CORNERS[corner])),
               EMBIS_SPEF=str(WORK / f"sta_{corner}.spef"))
    log = WORK / f"sta_{corner}.log"
    code = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                str(FLOW / "corner_sta.tcl")], log, env=env)
    if code:
        raise ReportError(f"{corner}: openroad exited with {code}, see {log}")
    text = read(log)
    return worst_slack(text), gating_slack(text)


def route_violations(route_log, drc_report):
    """Detailed-route DRC plus antenna violations, from the routing log and the
    router's DRC report, which must agree."""
    drc = drc_violations(route_log)
    listed = drc_report_violations(drc_report)
    if listed != drc:
        raise ReportError(f"the router's log counts {drc} violations and its report lists {listed}")
    return drc + antenna_violations(route_log)


def measure(argv, figures):
    """Run the flow unless --reports, and fill figures; returns the failures."""
    failed = []
    if "--reports" not in argv:
        shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    if "--reports" not in argv:
        code = run(make_args() + ["finish"], WORK / "make.log")
        if code:
            return [f"the flow exited with {code}, see {WORK / 'make.log'}"]
    for corner in CORNERS:
        try:
            figures[f"slack_{corner}_ns"], figures[f"gating_slack_{corner}_ns"] = time_corner(corner)
        except ReportError as error:
            failed.append(str(error))
    try:
        figures["route_violations"] = route_violations(read(logs() / "5_2_route.log"),
                                                       read(reports() / "5_route_drc.rpt"))
    except ReportError as error:
        failed.append(str(error))
    try:
        print("note: " + design_summary(read(logs() / "6_report.log"), read(logs() / "2_1_floorplan.log")))
    except ReportError as error:
        print(f"note: {error}")
    return failed


def failing_figures():
    figures = {f"{kind}_{corner}_ns": FAIL_SLACK for kind in ("slack", "gating_slack") for corner in CORNERS}
    figures["route_violations"] = FAIL_COUNT
    return figures


def main(argv):
    start = time.time()
    figures = failing_figures()
    try:
        failed = measure(argv, figures)
    except Exception as error:  # a missing tool or variable still prints failing figures
        failed = [f"{type(error).__name__}: {error}"]
    if failed:
        figures = failing_figures()
    print(f"note: run time {time.time() - start:.0f} s")
    for message in failed:
        print(f"error: {message}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
