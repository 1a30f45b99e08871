import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from embis import bridge

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "cdac_bridge.spice"
TEXT = CASE.read_text()
FLAT_MIM = bridge.Mim(2.0, 0.0, 0.0)  # 50 fF a 5 um x 5 um unit


# TWO-NODE NETWORK
def top_voltage(top_ground, c_l, cb, into_top, into_mid):
    """Top voltage for charge pushed into top and mid, every other node held."""
    matrix = np.array([[top_ground + cb, -cb], [-cb, c_l + cb]])
    return np.linalg.solve(matrix, [into_top, into_mid])[0]


def network_rollover(c0m, c0l, c_l, cb, top_lsb=0.0, top_ground=1700.0):
    lsb = top_voltage(top_ground, c_l, cb, c0m, 0.0) / 32
    before = top_voltage(top_ground, c_l, cb, top_lsb, 31 * c0l)
    after = top_voltage(top_ground, c_l, cb, c0m, 0.0)
    return (after - before) / lsb - 1


# Unit 50 fF, 1.0 fF across an MSB-side unit, 0.5 fF across an LSB-side unit, CpL 10 fF:
# C0M' = 51, C0L' = 50.5, C_L = 32*50.5 + 10 = 1626 and Cb = 1626*51/(1616 - 51) = 82926/1565.
HAND_TARGET = 82926 / 1565
# The same with the parasitics swapped: C0M' = 50.5, C0L' = 51, C_L = 1642.
SWAPPED_TARGET = 1642 * 50.5 / (1632 - 50.5)


def test_target_by_hand():
    assert bridge.bridge_target(51.0, 50.5, 1626.0) == pytest.approx(HAND_TARGET, rel=1e-12)
    assert HAND_TARGET == pytest.approx(52.98786, abs=1e-5)


def test_target_gives_an_lsb_unit_one_32nd_of_an_msb_unit():
    lsb_unit = top_voltage(1700.0, 1626.0, HAND_TARGET, 0.0, 50.5)
    msb_unit = top_voltage(1700.0, 1626.0, HAND_TARGET, 51.0, 0.0)
    assert lsb_unit / msb_unit == pytest.approx(1 / 32, rel=1e-12)
    assert network_rollover(51.0, 50.5, 1626.0, HAND_TARGET) == pytest.approx(0.0, abs=1e-9)
    assert bridge.rollover_step(51.0, 50.5, 1626.0, HAND_TARGET) == pytest.approx(0.0, abs=1e-9)


def test_swapped_parasitics_give_another_bridge():
    assert bridge.bridge_target(50.5, 51.0, 1642.0) == pytest.approx(SWAPPED_TARGET, rel=1e-12)
    assert HAND_TARGET - SWAPPED_TARGET == pytest.approx(0.556, abs=1e-3)
    # Built to the swapped figure, the real array rolls over a third of an LSB wide.
    step = bridge.rollover_step(51.0, 50.5, 1626.0, SWAPPED_TARGET)
    assert step == pytest.approx(network_rollover(51.0, 50.5, 1626.0, SWAPPED_TARGET), abs=1e-9)
    assert 0.25 < step < 0.35


@pytest.mark.parametrize("cb, top_lsb", [(54.0, 0.0), (52.0, 0.0), (HAND_TARGET, 0.08), (54.0, 0.3)])
def test_step_against_the_network(cb, top_lsb):
    expected = network_rollover(51.0, 50.5, 1626.0, cb, top_lsb)
    assert bridge.rollover_step(51.0, 50.5, 1626.0, cb, top_lsb) == pytest.approx(expected, abs=1e-9)


def test_step_signs():
    # A large bridge makes the LSB side heavy, so the rollover step is short.
    assert bridge.rollover_step(51.0, 50.5, 1626.0, HAND_TARGET + 1.0) < -0.5
    assert bridge.rollover_step(51.0, 50.5, 1626.0, HAND_TARGET - 1.0) > 0.5
    # 0.08 fF from top to an LSB plate is 0.08/(51/32) = 0.050 LSB off the step.
    assert bridge.rollover_step(51.0, 50.5, 1626.0, HAND_TARGET, 0.08) == pytest.approx(-0.08 * 32 / 51, rel=1e-9)


# NETLIST
def test_known_netlist():
    result = bridge.analyse(bridge.parse_cdac(TEXT), FLAT_MIM)
    assert result.c0m == pytest.approx(51.0, abs=1e-9)
    assert result.c0l == pytest.approx(50.5, abs=1e-9)
    assert result.chi_m == pytest.approx(0.02, abs=1e-12)
    assert result.chi_l == pytest.approx(0.01, abs=1e-12)
    assert result.c_l == pytest.approx(1624.0, abs=1e-9)
    assert result.cpl == pytest.approx(8.0, abs=1e-9)
    assert result.cb == pytest.approx(51.8, abs=1e-9)
    assert result.cb_parasitic == pytest.approx(0.8, abs=1e-12)
    assert result.cb_target == pytest.approx(1624 * 51 / 1565, abs=1e-9)
    assert result.top_lsb_total == pytest.approx(0.10, abs=1e-12)
    assert result.top_lsb[1] == "plate2" and result.top_lsb[0] == pytest.approx(0.05, abs=1e-12)
    assert result.msb_excess[1] == "plate5" and result.msb_excess[0] == pytest.approx(0.5, abs=1e-12)
    # plate9 turning on as plate8 to plate5 turn off: -0.1 - (0 + 0 + 0 + 0.5)
    assert result.rollover_excess[1] == "plate9 against plate8+plate7+plate6+plate5"
    assert result.rollover_excess[0] == pytest.approx(-0.6, abs=1e-12)
    expected = network_rollover(51.0, 50.5, 1624.0, 51.8, 0.10)
    assert result.step == pytest.approx(expected, abs=1e-9)
    assert result.step == pytest.approx(0.57455, abs=1e-5)


def test_largest_coupling_in_the_other_order():
    text = TEXT.replace("C17 top plate4 0.03f", "C17 top plate4 0.05f").replace("C18 top plate2 0.05f", "C18 top plate2 0.03f")
    result = bridge.analyse(bridge.parse_cdac(text), FLAT_MIM)
    assert result.top_lsb[1] == "plate4" and result.top_lsb[0] == pytest.approx(0.05, abs=1e-12)


def test_largest_excess_negative_and_after_the_runner_up():
    text = (TEXT.replace("C1 plate9 top 5.9fF", "C1 plate9 top 6.4fF")
            .replace("C5 top plate5 1.5f", "C5 top plate5 0.5f")
            .replace("C6 platex top 0.6f", "C6 platex top 1.1f"))
    result = bridge.analyse(bridge.parse_cdac(text), FLAT_MIM)
    assert result.c0m == pytest.approx(51.0, abs=1e-9)
    assert result.msb_excess[1] == "plate5" and result.msb_excess[0] == pytest.approx(-0.5, abs=1e-12)


def test_rollover_excess_of_a_smaller_group():
    # plate8 heavier by 0.4 fF and plate9 lighter by 0.4 fF: the rollover of plate8
    # reads 0.4 - 0.5, that of plate9 -0.5 - (0.4 + 0.5) = -1.4.
    text = TEXT.replace("C2 top plate8 8.0f", "C2 top plate8 8.4f").replace("C1 plate9 top 5.9fF", "C1 plate9 top 5.5fF")
    result = bridge.analyse(bridge.parse_cdac(text), FLAT_MIM)
    assert result.rollover_excess[1] == "plate9 against plate8+plate7+plate6+plate5"
    assert result.rollover_excess[0] == pytest.approx(-1.4, abs=1e-12)
    # The other order: plate8 heavier, plate9 as in the case, plate5 lighter.
    text = (TEXT.replace("C2 top plate8 8.0f", "C2 top plate8 8.9f")
            .replace("C5 top plate5 1.5f", "C5 top plate5 0.6f"))
    result = bridge.analyse(bridge.parse_cdac(text), FLAT_MIM)
    assert result.rollover_excess[1] == "plate8 against plate7+plate6+plate5"
    assert result.rollover_excess[0] == pytest.approx(0.9 + 0.4, abs=1e-12)


@pytest.mark.parametrize("new", ["l=5e+06u w=5e+06u", "l = 5u w = 5u", "w=5 l=5 m=1"])
def test_mim_size_forms(new):
    result = bridge.analyse(bridge.parse_cdac(TEXT.replace("l=5 w=5\n", new + "\n")), FLAT_MIM)
    assert result.c0m == pytest.approx(51.0, abs=1e-9)


def test_scale_option():
    text = ".option scale=0.01u\n" + TEXT.replace("l=5 w=5.1", "l=500 w=510").replace("l=5 w=5", "l=500 w=500")
    result = bridge.analyse(bridge.parse_cdac(text), FLAT_MIM)
    assert result.cb == pytest.approx(51.8, abs=1e-9)
    assert result.c0l == pytest.approx(50.5, abs=1e-9)


def test_schematic_parses():
    array = bridge.read_cdac(ROOT / "spice" / "cdac.spice")
    assert len(array.units("top", "plate9")) == 16
    assert len(array.units("mid", "vss")) == 1
    assert array.units("mid", "top") == [(5.155, 5.06)]


@pytest.mark.parametrize("word, value", [
    ("4.7f", 4.7e-15), ("14.61fF", 14.61e-15), ("1e+06u", 1.0), ("2meg", 2e6), ("3m", 3e-3),
    ("0.5k", 500.0), ("20n", 20e-9), ("0.0058p", 5.8e-15), ("500a", 5e-16), ("-1.5", -1.5),
])
def test_spice_values(word, value):
    assert bridge.spice_value(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["1.2.3f", "abc", "5e", "12x3", "", "f"])
def test_garbled_values(word):
    with pytest.raises(ValueError):
        bridge.spice_value(word)


@pytest.mark.parametrize("old, new", [
    ("C20 top vss 20f", "C20 top vss 2o0f"),
    ("C20 top vss 20f", "C20 top vss"),
    ("X10 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n", ""),
    ("X64 mid top sky130_fd_pr__cap_mim_m3_1 l=5 w=5.1\n", ""),
    ("X63 mid vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "X63 mid vss sky130_fd_pr__cap_mim_m3_1 l=5"),
    ("X63 mid vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "X63 mid vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5p"),
    ("X63 mid vss", "X63 mid plate9"),
    ("C20 top vss 20f", "R20 top vss 20"),
    ("C20 top vss 20f", "X20 top vss comparator"),
    (".ends", ""),
])
def test_garbled_netlist(old, new):
    assert old in TEXT
    with pytest.raises(ValueError):
        bridge.analyse(bridge.parse_cdac(TEXT.replace(old, new, 1)), FLAT_MIM)


def test_dummy_on_vss_is_skipped_and_a_shorted_unit_is_not():
    dummy = "X99 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n.ends"
    clean = bridge.analyse(bridge.parse_cdac(TEXT), FLAT_MIM)
    with_dummy = bridge.analyse(bridge.parse_cdac(TEXT.replace(".ends", dummy, 1)), FLAT_MIM)
    assert with_dummy == clean
    with pytest.raises(ValueError, match="shorted"):
        bridge.parse_cdac(TEXT.replace(".ends", dummy.replace("vss vss", "top top"), 1))


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        bridge.read_cdac(tmp_path / "cdac.spice")


def test_netlist_without_cdac():
    with pytest.raises(ValueError, match="no .subckt cdac"):
        bridge.parse_cdac(TEXT.replace(".subckt cdac", ".subckt cdac_old"))


# MIM SIZE AND CENTRING
def test_mim_fit_recovers_area_edge_and_offset():
    def capacitance(width, length):
        return 2.0 * width * length + 0.3 * (width + length) + 0.045

    shapes = [(5.0, 5.0), (5.255, 4.945), (10.0, 10.0), (20.0, 5.0)]
    mim = bridge.Mim.fit({shape: capacitance(*shape) for shape in shapes})
    assert (mim.area, mim.edge, mim.offset) == pytest.approx((2.0, 0.3, 0.045), abs=1e-9)
    assert mim.capacitance(7.0, 3.0) == pytest.approx(capacitance(7.0, 3.0), abs=1e-9)


def test_mim_fit_refuses_a_wrong_reading():
    shapes = {(5.0, 5.0): 53.045, (10.0, 10.0): 206.045, (20.0, 5.0): 207.545, (5.255, 4.945): 56.0}
    with pytest.raises(ValueError):
        bridge.Mim.fit(shapes)


def test_size_mim():
    mim = bridge.Mim(2.0, 0.3, 0.045)
    width, length = bridge.size_mim(mim, 55.0)
    assert width >= length and width / length < 1.05
    for side in (width, length):
        assert abs(side / 0.005 - round(side / 0.005)) < 1e-6
    assert mim.capacitance(width, length) == pytest.approx(55.0, abs=0.002)


def corner(unit, cb_parasitic=0.5):
    c0 = unit + 1.0
    c_l = 32 * c0 + 40.0
    top_lsb = 0.05
    return bridge.Bridge(unit=unit, c0m=c0, c0l=c0, chi_m=1 / unit, chi_l=1 / unit, c_l=c_l, cpl=10.0,
                         cb=0.0, cb_parasitic=cb_parasitic, cb_target=bridge.bridge_target(c0, c0, c_l),
                         top_lsb_total=top_lsb, top_lsb=(top_lsb, "plate4"), msb_excess=(0.0, "plate9"),
                         step=0.0)


def test_centred_bridge_balances_the_corners():
    slow, fast = corner(61.3), corner(45.5)
    slow_mim, fast_mim = bridge.Mim(61.3 / 25, 0.0, 0.0), bridge.Mim(45.5 / 25, 0.0, 0.0)
    width, length = bridge.centred_bridge(slow, fast, slow_mim, fast_mim)
    slow_step = slow.step_with(slow_mim.capacitance(width, length) + 0.5)
    fast_step = fast.step_with(fast_mim.capacitance(width, length) + 0.5)
    assert slow_step < -0.05 and fast_step > 0.05
    assert abs(slow_step + fast_step) < 0.005
    # Each corner's own target leaves the other corner twice as far out.
    for own, own_mim in ((slow, slow_mim), (fast, fast_mim)):
        shape = bridge.size_mim(own_mim, own.cb_target - 0.5)
        worst = max(abs(slow.step_with(slow_mim.capacitance(*shape) + 0.5)),
                    abs(fast.step_with(fast_mim.capacitance(*shape) + 0.5)))
        assert worst > 1.8 * max(abs(slow_step), abs(fast_step))


# BENCH
def run_bench(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "PATH": os.environ.get("PATH", "/usr/bin:/bin")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bridge.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, values


def test_bench_fails_on_a_missing_netlist(tmp_path):
    code, values = run_bench(tmp_path, tmp_path / "missing.spice")
    assert code != 0
    assert float(values["step_abs_lsb"]) == 99.0
    assert float(values["top_lsb_total_ff"]) == 99.0


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TEXT.replace("C20 top vss 20f", "C20 top vss 2o0f"))
    code, values = run_bench(tmp_path, netlist)
    assert code != 0
    assert float(values["msb_excess_coupling_ff"]) == 99.0


def test_bench_fails_when_the_simulation_fails(tmp_path):
    # The empty header has no MIM model, so ngspice cannot read the deck.
    code, values = run_bench(tmp_path, CASE)
    assert code != 0
    assert float(values["step_abs_lsb"]) == 99.0
