import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
PATCH = ROOT / "layout" / "magic-mim-planes.patch"
NOMINAL = "ngspice()"
STOCK_PLANES = ("dwell", "well", "active", "locali", "metal1", "metal2", "metal3", "metal4", "metal5",
                "metali", "block", "comment", "cap1", "cap2")
SHIELDED_PLANES = ("dwell", "well", "active", "locali", "metal1", "metal2", "metal3", "cap1", "metal4", "cap2",
                   "metal5", "metali", "block", "comment")
LEVELS = {"high": "h", "low": "l"}
MAGIC_MINUTES = 10

_PLANEORDER = re.compile(r"^\s*planeorder\s+(\S+)\s+(\S+)\s*$", re.M)
_METAL3_UNDER_METAL4 = re.compile(r"^ default(side)?overlap\s+allm4 metal4 allm3 metal3 (\S+)$", re.M)
_CAPM_UNDER_METAL4 = re.compile(r"^ default(side)?overlap\s+allm4 metal4 \*mimcap cap1 (\S+)\n", re.M)


# TECHNOLOGY FILE
def kit_tech():
    return Path(os.environ["PDK_ROOT"]) / KIT_TECH


def plane_order(text):
    """Plane names of a Magic technology file's extract section, lowest first."""
    found = _PLANEORDER.findall(text)
    if not found:
        raise ValueError("the technology file has no planeorder lines")
    numbers = [int(number) for _, number in found]
    if sorted(numbers) != list(range(len(found))):
        raise ValueError(f"the planeorder numbers {numbers} are not 0 to {len(found) - 1} once each")
    return tuple(name for name, _ in sorted(found, key=lambda pair: int(pair[1])))


def _without_planeorder(text):
    return _PLANEORDER.sub("", text)


def capm_rules(text):
    """(side, value) of each metal4-over-capm rule, in the order of the wiring styles."""
    return [(side == "side", float(value)) for side, value in _CAPM_UNDER_METAL4.findall(text)]


def shielded_tech(kit, folder, patch=PATCH):
    """A copy of the kit's technology file in folder with cap1 and cap2 between the metals they lie
    between, and the capm coupling to metal4 as metal3 does."""
    kit, copy = Path(kit), Path(folder) / Path(kit).name
    if not kit.is_file():
        raise FileNotFoundError(f"no technology file at {kit}")
    stock = kit.read_text()
    if plane_order(stock) != STOCK_PLANES:
        raise ValueError(f"{kit} does not have the plane order that {patch.name} was written for")
    copy.parent.mkdir(parents=True, exist_ok=True)

    # GNU patch with no fuzz, so any change to the kit's lines near the hunk stops here
    done = subprocess.run(["patch", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "--reject-file=-",
                           "--output", str(copy), str(kit), str(patch)], capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        copy.unlink(missing_ok=True)
        raise RuntimeError(f"{patch.name} does not apply to {kit}: {' '.join(done.stdout.split())}")

    text = copy.read_text()
    if plane_order(text) != SHIELDED_PLANES:
        raise ValueError(f"{patch.name} left the planes in the order {' '.join(plane_order(text))}")
    # Each style's capm must take exactly its metal3's coupling to metal4.
    metal3 = [(side == "side", float(value)) for side, value in _METAL3_UNDER_METAL4.findall(stock)]
    if not metal3 or capm_rules(text) != metal3:
        raise ValueError(f"{patch.name} did not give the capm the metal4 coupling of metal3 in every style")
    if _without_planeorder(_CAPM_UNDER_METAL4.sub("", text)) != _without_planeorder(stock):
        raise ValueError(f"{patch.name} changed more than the planeorder lines and the capm coupling")
    return copy


def magicrc(tech):
    # The grid and ext2spice lines follow the kit's own magicrc.
    return (f"set scalefac [tech lambda]\n"
            f"if {{[lindex $scalefac 1] < 2}} {{ scalegrid 1 2 }}\n"
            f"tech load {{{tech}}}\n"
            f"if {{[tech name] ne \"sky130A\"}} {{ quit -noprompt }}\n"
            f"ext2spice scale off\n")


def corner_style(res, cap):
    """Magic's extraction style for the corner's resistor and capacitor models."""
    if res == cap == "typ":
        return NOMINAL
    if res not in LEVELS or cap not in LEVELS:
        raise ValueError(f"no extraction style for res {res!r} and cap {cap!r}")
    return f"ngspice({LEVELS[res]}r{LEVELS[cap]}c)"


# EXTRACTION
EXTRACT_SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds read {{{gds}}}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
load {cell}
select top cell
expand
port makeall
extract style {style}
extract style
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {netlist}
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""


def extract(gds, folder, rc, style, cell="cdac"):
    """Capacitance-only netlist of cell in gds, extracted by Magic in its own folder under rc and style."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(EXTRACT_SCRIPT.format(gds=gds, cell=cell, style=style, netlist=netlist.name))

    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(rc).resolve()), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=MAGIC_MINUTES * 60)
    except FileNotFoundError:
        raise RuntimeError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"magic ran past {MAGIC_MINUTES} minutes on {cell}") from None
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)

    # Magic ends with 0 whatever the script met, so its log decides.
    problem = re.search(r"^Error: .*$", log, re.M)
    if problem or "SCRIPT FINISHED" not in log.splitlines():
        raise RuntimeError(f"magic stopped early on {cell}: {problem[0] if problem else 'no end of script'}")
    if f'The current style is "{style}".' not in log:
        raise RuntimeError(f"magic did not take the extraction style {style}")
    if not netlist.is_file():
        raise RuntimeError(f"magic wrote no netlist of {cell}")
    return netlist


# FIGURES
FIGURES = (  # name, Bridge field, decimals
    ("cpl_ff", "cpl", 4), ("chi_m", "chi_m", 6), ("chi_l", "chi_l", 6), ("cb_ff", "cb", 4),
    ("cb_target_ff", "cb_target", 4), ("step_lsb", "step", 5), ("c0m_ff", "c0m", 4), ("c0l_ff", "c0l", 4),
    ("c_l_ff", "c_l", 4), ("cb_parasitic_ff", "cb_parasitic", 4), ("top_lsb_total_ff", "top_lsb_total", 5),
)
ROWS = ("shielded_corner_step_abs_lsb", "step_difference_abs_lsb")


def figures(stock, nominal, corner):
    """(name, value, decimals) of the three extractions' bridge figures and of the two row figures.

    stock, nominal and corner are the Bridge results of signoff's extraction, the shielded one in
    the nominal style and the shielded one in the corner's style, all with the corner's MIM.
    """
    found = []
    for prefix, result in (("stock", stock), ("shielded_nominal", nominal), ("shielded_corner", corner)):
        found += [(f"{prefix}_{name}", getattr(result, field), decimals) for name, field, decimals in FIGURES]
    difference = stock.step - nominal.step
    found += [("step_difference_lsb", difference, 5),
              ("shielded_corner_step_abs_lsb", abs(corner.step), 5),
              ("step_difference_abs_lsb", abs(difference), 5)]
    return found
