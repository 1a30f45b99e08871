import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from embis import bridge, shielded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TEXT = (CASES / "cdac_bridge.spice").read_text()
FLAT_MIM = bridge.Mim(2.0, 0.0, 0.0)  # 50 fF a 5 um x 5 um unit

# Over the bridge the shielded extraction loses most of the mid-to-top coupling: Cb 51.8 fF becomes 51.3 fF.
NOMINAL_TEXT = TEXT.replace("C16 top mid 0.8f", "C16 top mid 0.3f")
# In the corner's style CpL grows by 5 fF, and the corner's bridge is 54 fF, so C_L = 1629 fF and Cb = 54.3 fF.
CORNER_TEXT = (NOMINAL_TEXT.replace("C13 x1_n mid 2.0f", "C13 x1_n mid 7.0f")
               .replace("X64 mid top sky130_fd_pr__cap_mim_m3_1 l=5 w=5.1", "X64 mid top sky130_fd_pr__cap_mim_m3_1 l=5 w=5.4"))


def step_by_hand(cb, c_l):
    """Rollover step with C0M' = 51, C0L' = 50.5 and 0.1 fF from top to the LSB plates."""
    return 32 * (51 - 31 * 50.5 * cb / (cb + c_l) - 0.1) / 51 - 1


def results(*texts):
    return [bridge.analyse(bridge.parse_cdac(text), FLAT_MIM) for text in texts]


def named(found):
    return {name: value for name, value, _ in found}


# FIGURES
def test_figures_by_hand():
    values = named(shielded.figures(*results(TEXT, NOMINAL_TEXT, CORNER_TEXT)))
    assert values["stock_step_lsb"] == pytest.approx(0.57455, abs=1e-5)
    assert values["shielded_nominal_step_lsb"] == pytest.approx(step_by_hand(51.3, 1624.0), abs=1e-9)
    assert values["shielded_nominal_step_lsb"] == pytest.approx(0.85865, abs=1e-5)
    # Cb/(Cb + C_L) is 1/31 exactly, so each LSB-side unit weighs 50.5/31 and the step is 12.8/51 - 1.
    assert values["shielded_corner_step_lsb"] == pytest.approx(12.8 / 51 - 1, abs=1e-9)
    assert values["shielded_corner_step_abs_lsb"] == pytest.approx(1 - 12.8 / 51, abs=1e-9)
    assert values["step_difference_lsb"] == pytest.approx(-0.28410, abs=1e-5)
    assert values["step_difference_abs_lsb"] == pytest.approx(0.28410, abs=1e-5)


def test_figures_keep_each_extraction_apart():
    values = named(shielded.figures(*results(TEXT, NOMINAL_TEXT, CORNER_TEXT)))
    assert values["stock_cb_ff"] == pytest.approx(51.8, abs=1e-9)
    assert values["shielded_nominal_cb_ff"] == pytest.approx(51.3, abs=1e-9)
    assert values["shielded_corner_cb_ff"] == pytest.approx(54.3, abs=1e-9)
    assert values["stock_cpl_ff"] == values["shielded_nominal_cpl_ff"] == pytest.approx(8.0, abs=1e-9)
    assert values["shielded_corner_cpl_ff"] == pytest.approx(13.0, abs=1e-9)
    assert values["shielded_corner_c_l_ff"] == pytest.approx(1629.0, abs=1e-9)
    assert values["shielded_nominal_cb_parasitic_ff"] == pytest.approx(0.3, abs=1e-12)
    assert values["shielded_corner_cb_target_ff"] == pytest.approx(1629 * 51 / 1565, abs=1e-9)
    assert values["shielded_corner_chi_m"] == pytest.approx(0.02, abs=1e-12)
    for row in shielded.ROWS:
        assert row in values


def test_swapped_extractions_change_the_sign_of_the_difference():
    stock, nominal, corner = results(TEXT, NOMINAL_TEXT, CORNER_TEXT)
    forward = named(shielded.figures(stock, nominal, corner))
    swapped = named(shielded.figures(nominal, stock, corner))
    assert forward["step_difference_lsb"] < 0 < swapped["step_difference_lsb"]
    assert swapped["step_difference_lsb"] == pytest.approx(-forward["step_difference_lsb"], abs=1e-12)
    assert swapped["step_difference_abs_lsb"] == pytest.approx(forward["step_difference_abs_lsb"], abs=1e-12)


@pytest.mark.parametrize("res, cap, style", [
    ("typ", "typ", "ngspice()"), ("high", "high", "ngspice(hrhc)"), ("low", "low", "ngspice(lrlc)"),
])
def test_corner_styles(res, cap, style):
    assert shielded.corner_style(res, cap) == style


@pytest.mark.parametrize("res, cap", [("typ", "high"), ("low", "typ"), ("High", "high"), ("", ""), ("bcs", "wcs")])
def test_corner_without_a_style(res, cap):
    with pytest.raises(ValueError):
        shielded.corner_style(res, cap)


# TECHNOLOGY FILE
def test_patched_copy_moves_the_mim_planes_alone(tmp_path):
    kit = shielded.kit_tech()
    assert shielded.plane_order(kit.read_text()) == shielded.STOCK_PLANES
    copy = shielded.shielded_tech(kit, tmp_path)
    assert copy.parent == tmp_path
    order = shielded.plane_order(copy.read_text())
    assert order.index("metal3") < order.index("cap1") < order.index("metal4") < order.index("cap2") < order.index("metal5")
    changed = set(kit.read_text().splitlines()) ^ set(copy.read_text().splitlines())
    assert changed and all(line.split()[0] in ("planeorder", "defaultoverlap", "defaultsideoverlap")
                           for line in changed)
    # nominal, low and high wiring capacitance, area then fringe, as metal4 over metal3
    assert shielded.capm_rules(copy.read_text()) == [(False, 84.03), (True, 70.52), (False, 57.6), (True, 59.42),
                                                     (False, 191.0), (True, 92.12)]
    assert shielded.capm_rules(kit.read_text()) == []


def test_capm_rule_with_another_value_fails(tmp_path):
    text = (ROOT / "layout" / "magic-mim-planes.patch").read_text()
    patch = tmp_path / "wrong.patch"
    patch.write_text(text.replace("+ defaultsideoverlap allm4 metal4 *mimcap cap1 70.52",
                                  "+ defaultsideoverlap allm4 metal4 *mimcap cap1 35.26"))
    with pytest.raises(ValueError, match="capm"):
        shielded.shielded_tech(shielded.kit_tech(), tmp_path / "copy", patch)


def test_changed_kit_file_fails(tmp_path):
    text = shielded.kit_tech().read_text()
    kit = tmp_path / "kit" / "sky130A.tech"
    kit.parent.mkdir()
    kit.write_text(text.replace(" height\tdnwell \t    -0.1    0.1", " height\tdnwell \t    -0.2    0.1", 1))
    assert kit.read_text() != text
    with pytest.raises(RuntimeError, match="does not apply"):
        shielded.shielded_tech(kit, tmp_path)
    assert not (tmp_path / "sky130A.tech").exists()


def test_kit_file_already_in_order_fails(tmp_path):
    kit = shielded.shielded_tech(shielded.kit_tech(), tmp_path / "first")
    with pytest.raises(ValueError, match="plane order"):
        shielded.shielded_tech(kit, tmp_path)


def test_garbled_plane_numbers_fail():
    with pytest.raises(ValueError):
        shielded.plane_order(" planeorder metal1 0\n planeorder metal2 0\n")
    with pytest.raises(ValueError):
        shielded.plane_order("extract\n style ngspice\nend\n")


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        shielded.shielded_tech(tmp_path / "sky130A.tech", tmp_path)


# EXTRACTION
@pytest.fixture(scope="module")
def unit_gds(tmp_path_factory):
    """One MIM (capm on plate, met3 on bottom) under a met4 wire of a third net."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("unit")

    def box(layer, *corners):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    box((70, 20), 1.36, 1.36, 6.64, 6.64)
    label((70, 5), "bottom", 1.43, 4.0)
    box((89, 44), 1.5, 1.5, 6.5, 6.5)
    box((70, 44), 3.9, 5.4, 4.1, 5.6)
    box((71, 20), 3.835, 5.335, 4.165, 10.0)
    label((71, 5), "plate", 4.0, 9.5)
    box((71, 20), -1.0, 2.5, 9.0, 3.5)
    label((71, 5), "wire", -0.5, 3.0)
    path = tmp_path_factory.mktemp("unit") / "unit.gds"
    layout.write(str(path))
    return path


def capacitances(netlist):
    found = {}
    for first, second, value in re.findall(r"^C\S* (\S+) (\S+) (\S+)$", netlist.read_text(), re.M):
        key = frozenset((first, second))
        found[key] = found.get(key, 0.0) + bridge.spice_value(value) * 1e15
    return found


def extracted(gds, folder, tech, style):
    folder.mkdir(exist_ok=True)
    rc = folder / f"{tech.stem}.magicrc"
    rc.write_text(shielded.magicrc(tech))
    netlist = shielded.extract(gds, folder / style, rc, style, cell="unit")
    assert "sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in netlist.read_text()
    return capacitances(netlist)


def test_mim_shields_the_wire_once_in_order(unit_gds, tmp_path):
    stock = extracted(unit_gds, tmp_path / "stock", shielded.kit_tech(), shielded.NOMINAL)
    tech = shielded.shielded_tech(shielded.kit_tech(), tmp_path)
    ordered = extracted(unit_gds, tmp_path / "ordered", tech, shielded.NOMINAL)
    over = frozenset(("wire", "bottom"))
    assert stock[over] > 0.5
    assert ordered[over] < stock[over] / 4


def test_corner_styles_move_the_wiring(unit_gds, tmp_path):
    tech = shielded.shielded_tech(shielded.kit_tech(), tmp_path)

    def wire_total(style):
        found = extracted(unit_gds, tmp_path, tech, style)
        return sum(value for pair, value in found.items() if "wire" in pair)

    high, nominal, low = (wire_total(style) for style in ("ngspice(hrhc)", shielded.NOMINAL, "ngspice(lrlc)"))
    assert high > 1.1 * nominal > 1.1 * 1.1 * low


def test_unknown_style_fails(unit_gds, tmp_path):
    tech = shielded.shielded_tech(shielded.kit_tech(), tmp_path)
    with pytest.raises(RuntimeError, match="style"):
        extracted(unit_gds, tmp_path, tech, "ngspice(hrlx)")


def test_missing_cell_fails(unit_gds, tmp_path):
    rc = tmp_path / "stock.magicrc"
    rc.write_text(shielded.magicrc(shielded.kit_tech()))
    with pytest.raises(RuntimeError, match="stopped early"):
        shielded.extract(unit_gds, tmp_path / "run", rc, shielded.NOMINAL, cell="cdac")


# BENCH
def run_bench(tmp_path, netlist, gds, path=None):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
           "PATH": path or os.environ.get("PATH", "/usr/bin:/bin")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "shielded.py"), str(gds)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, values, done.stderr


def assert_failed(code, values):
    assert code != 0
    for row in shielded.ROWS:
        assert float(values[row]) == 99.0


def test_bench_fails_without_magic(tmp_path, unit_gds):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "patch").symlink_to(shutil.which("patch"))
    code, values, errors = run_bench(tmp_path, CASES / "cdac_extracted.spice", unit_gds, path=str(tools))
    assert_failed(code, values)
    assert "magic is not on PATH" in errors


def test_bench_fails_on_a_missing_layout(tmp_path):
    code, values, errors = run_bench(tmp_path, CASES / "cdac_extracted.spice", tmp_path / "cdac.gds")
    assert_failed(code, values)
    assert "no layout" in errors


def test_bench_fails_on_a_garbled_netlist(tmp_path, unit_gds):
    netlist = tmp_path / "cells.spice"
    text = (CASES / "cdac_extracted.spice").read_text()
    assert "cp0 mid plate0 1.1727f" in text
    netlist.write_text(text.replace("cp0 mid plate0 1.1727f", "cp0 mid plate0 1.1.727f"))
    code, values, errors = run_bench(tmp_path, netlist, unit_gds)
    assert_failed(code, values)
    assert "is not a SPICE number" in errors


def test_bench_fails_on_a_cell_that_is_not_the_array(tmp_path, unit_gds):
    # The unit's extraction has no cdac, so the shielded netlist cannot be read.
    code, values, errors = run_bench(tmp_path, CASES / "cdac_extracted.spice", unit_gds)
    assert_failed(code, values)
    assert "stopped early" in errors
