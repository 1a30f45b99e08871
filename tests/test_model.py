import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from embis import bridge, model
from embis.linearity import LSB, transfer_code

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NO_COUPLING = {}


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def planted_copy(old, new):
    """A copy of embis/model.py with one line changed, loaded as its own module."""
    source = (ROOT / "embis" / "model.py").read_text()
    assert source.count(old) == 1, f"{old!r} is not one line of the model"
    spec = importlib.util.spec_from_loader("model_copy", loader=None)
    copy = importlib.util.module_from_spec(spec)
    exec(compile(source.replace(old, new), "model_copy", "exec"), copy.__dict__)
    return copy


def split_array(module=model, c0=50.0, chi_m=0.0, chi_l=0.0, cb_mim=None, cb_parasitic=0.0, cpl=0.0,
                cpt=0.0, top_lsb=NO_COUPLING, msb_excess=NO_COUPLING):
    if cb_mim is None:
        cb_mim = 32 * c0 / 31
    return module.SplitArray(c0=c0, chi_m=chi_m, chi_l=chi_l, cb_mim=cb_mim, cb_parasitic=cb_parasitic,
                             cpl=cpl, cpt=cpt, msb_excess=dict(msb_excess), lsb_excess={},
                             top_lsb=dict(top_lsb), mid_msb={})


def read_case():
    mim, transistor = None, []
    for line in (CASES / "model_tt_rollover.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == "mim":
            mim = bridge.Mim(*map(float, words[1:]))
        elif words and words[0] == "rollover":
            transistor.append(float(words[2]))
    return bridge.read_cdac(CASES / "cdac_extracted.spice"), mim, np.array(transistor)


# TWO-NODE NETWORK
# C0 = 50 fF with 1 fF across an MSB unit and 0.5 fF across an LSB unit, Cb = 52 + 1 fF,
# CpL = 10 fF and 20 fF on top: C_T = 32*51 + 53 + 20 = 1705, C_M = 32*50.5 + 10 + 53 = 1679,
# C_T*C_M - Cb^2 = 2859886.
HAND = dict(c0=50.0, chi_m=0.02, chi_l=0.01, cb_mim=52.0, cb_parasitic=1.0, cpl=10.0, cpt=20.0)
HAND_DETERMINANT = 2859886.0


def test_network_solved_by_hand():
    array = split_array(**HAND)
    assert array.c_top() == pytest.approx(1705.0)
    assert array.c_mid() == pytest.approx(1679.0)
    weights = array.weights()
    assert weights["plate5"] == pytest.approx(51 * 1679 / HAND_DETERMINANT, rel=1e-12)
    assert weights["plate9"] == pytest.approx(16 * 51 * 1679 / HAND_DETERMINANT, rel=1e-12)
    assert weights["plate0"] == pytest.approx(50.5 * 53 / HAND_DETERMINANT, rel=1e-12)
    assert weights["plate4"] == pytest.approx(16 * 50.5 * 53 / HAND_DETERMINANT, rel=1e-12)
    assert array.input_weight() == pytest.approx(32 * 51 * 1679 / HAND_DETERMINANT, rel=1e-12)


def test_network_against_a_solver():
    array = split_array(**HAND, top_lsb={"plate2": 0.3})
    matrix = np.array([[array.c_top(), -array.cb], [-array.cb, array.c_mid()]])
    for plate in ["plate8", "plate2", "plate1"]:
        charge = [array.top_coupling(plate), array.mid_coupling(plate)]
        assert array.weights()[plate] == pytest.approx(np.linalg.solve(matrix, charge)[0], rel=1e-12)


def test_bridge_target_gives_no_rollover_step():
    c0m, c0l = 51.0, 50.5
    c_l = 32 * c0l + 10.0
    target = bridge.bridge_target(c0m, c0l, c_l)
    array = split_array(**{**HAND, "cb_mim": target - 1.0})
    assert np.max(np.abs(model.rollover(model.converter(array)))) < 1e-9


def test_rollover_matches_the_bridge_equation():
    # A bridge 0.6 fF off its target, and 0.08 fF from top to the LSB plates
    c_l = 32 * 50.5 + 10.0
    cb = bridge.bridge_target(51.0, 50.5, c_l) + 0.6
    array = split_array(**{**HAND, "cb_mim": cb - 1.0}, top_lsb={"plate4": 0.05, "plate0": 0.03})
    step = bridge.rollover_step(51.0, 50.5, c_l, cb, 0.08)
    assert model.rollover(model.converter(array)) == pytest.approx(np.full(31, step), abs=1e-3)
    assert step < -0.2


def test_swapped_parasitics_give_another_rollover():
    array = split_array(**HAND)
    swapped = replace(array, chi_m=array.chi_l, chi_l=array.chi_m)
    step = model.rollover(model.converter(array))[0]
    step_swapped = model.rollover(model.converter(swapped))[0]
    c_l = 32 * 50.5 + 10.0
    assert step == pytest.approx(bridge.rollover_step(51.0, 50.5, c_l, 53.0), abs=1e-3)
    assert step_swapped == pytest.approx(bridge.rollover_step(50.5, 51.0, 32 * 51.0 + 10.0, 53.0), abs=1e-3)
    assert abs(step - step_swapped) > 0.25


def test_msb_excess_moves_its_own_rollovers():
    # 0.1 fF more on group 8 than its units' share is 0.1/51 of an MSB unit of
    # 32 LSB. Bit 8 turns on alone at 256 and 768 and turns off at 512, and the
    # other rollovers keep their step.
    array = split_array(**{**HAND, "cb_mim": bridge.bridge_target(51.0, 50.5, 1626.0) - 1.0},
                        msb_excess={"plate8": 0.1})
    dnl = model.rollover(model.converter(array))
    step = 32 * 0.1 / 51
    assert dnl[7] == pytest.approx(step, abs=1e-3)
    assert dnl[23] == pytest.approx(step, abs=1e-3)
    assert dnl[15] == pytest.approx(-step, abs=1e-3)
    assert np.max(np.abs(np.delete(dnl, [7, 15, 23]))) < 1e-3


# IDEAL CONVERTER
def test_ideal_array_converts_to_the_transfer():
    converter = model.converter(split_array(c0=50.0))
    centres = (np.arange(1024) - 511.5 + 0.5) * LSB
    assert np.array_equal(converter.convert(centres), np.arange(1024))
    edges = (np.arange(1, 1024) - 511.5) * LSB
    for shift in (-0.1, 0.1):
        levels = edges + shift * LSB
        assert np.array_equal(converter.convert(levels), transfer_code(levels))
    assert converter.convert(np.array([0.0]))[0] == 511
    assert converter.convert(np.array([0.88e-3, -0.88e-3])).tolist() == [512, 510]


def test_ideal_static_figures():
    gain_error, offset, dnl, inl = model.static_figures(model.converter(split_array(c0=50.0)))
    assert abs(gain_error) < 1e-9 and abs(offset) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_input_cm_with_unequal_sides():
    # N carries 0.5 % more input weight, so at zero input topp - topn is
    # 0.45 V * (W_N - W_P) above zero and every transition moves up by that over G.
    positive = split_array(c0=50.0)
    negative = replace(positive, mismatch={"plate9": 0.01})
    centred = model.Converter(positive, negative, input_cm=0.0)
    shifted = model.Converter(positive, negative, input_cm=0.45)
    expected = 0.45 * (negative.input_weight() - positive.input_weight()) / centred.gain()
    assert expected > 0.02 * LSB
    assert shifted.transitions() - centred.transitions() == pytest.approx(np.full(1023, expected), rel=1e-9)


def test_noise_spreads_codes_at_a_transition():
    converter = model.converter(split_array(c0=50.0), comparator_noise=0.5 * LSB)
    levels = np.full(4000, (512 - 511.5) * LSB)
    codes = converter.convert(levels, rng=np.random.default_rng(3))
    share = np.mean(codes == 512)
    assert 0.4 < share < 0.6
    assert set(np.unique(codes)) <= {510, 511, 512, 513}
    assert np.array_equal(codes, converter.convert(levels, rng=np.random.default_rng(3)))


def test_top_noise():
    array = split_array(c0=50.0, cpt=1000.0 - 32 * 50.0 - 32 * 50.0 / 31)
    assert array.c_top() == pytest.approx(1000.0)
    converter = model.converter(array, temperature=26.85)
    assert converter.top_noise() == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.0 / 1e-12), rel=1e-9)


def test_garbled_input_fails():
    converter = model.converter(split_array(c0=50.0))
    for levels in ([], [np.nan], [[0.1, 0.2]]):
        with pytest.raises(ValueError):
            converter.convert(levels)


# EXTRACTED ARRAY
def test_model_agrees_with_the_extracted_transistors():
    array, mim, transistor = read_case()
    side = model.from_netlist(array, mim)
    assert side.c0 == pytest.approx(53.045, abs=1e-6)
    assert side.cb == pytest.approx(55.7906 + 0.7532, abs=1e-3)
    assert side.cpl == pytest.approx(17.80, abs=0.01)
    difference, _ = load_bench().agreement(model.rollover(model.converter(side)), transistor)
    assert difference < 0.02


def test_bridge_without_its_parasitic_disagrees():
    array, mim, transistor = read_case()
    slipped = planted_copy("self.cb_mim * (1 + self.mismatch.get(\"bridge\", 0.0)) + self.cb_parasitic",
                           "self.cb_mim * (1 + self.mismatch.get(\"bridge\", 0.0))")
    side = slipped.from_netlist(array, mim)
    difference, _ = load_bench().agreement(slipped.rollover(slipped.converter(side)), transistor)
    assert difference > 0.2


def test_garbled_netlist_fails():
    text = (CASES / "cdac_extracted.spice").read_text()
    with pytest.raises(ValueError):
        bridge.parse_cdac(text.replace("xc3 ", "xc3 top ", 1))
    with pytest.raises(ValueError):
        model.from_netlist(bridge.parse_cdac("\n".join(line for line in text.splitlines()
                                                       if "plate7" not in line)), bridge.Mim(2.0, 0.3, 0.045))
    with pytest.raises(ValueError):
        bridge.parse_cdac(text.replace("0.7532f", "0.75.32f"))


# BENCH MEASUREMENTS
def test_agreement_picks_the_worst_in_both_orders():
    bench = load_bench()
    model_dnl, transistor = np.zeros(31), np.zeros(31)
    model_dnl[2], transistor[19] = 0.05, 0.12
    assert bench.agreement(model_dnl, transistor) == (pytest.approx(0.12), 20)
    assert bench.agreement(transistor, model_dnl) == (pytest.approx(0.12), 20)
    model_dnl[2] = -0.3
    assert bench.agreement(model_dnl, transistor) == (pytest.approx(0.3), 3)


@pytest.mark.parametrize("model_dnl, transistor", [
    (np.zeros(30), np.zeros(31)),
    (np.zeros(31), np.full(31, np.nan)),
    (np.zeros(31), np.zeros((31, 2))),
])
def test_agreement_rejects_garbled_lists(model_dnl, transistor):
    with pytest.raises(ValueError):
        load_bench().agreement(model_dnl, transistor)


def test_front_end_noise():
    bench = load_bench()
    # 1 mV rms at the output over a gain of 5 is 200 uV at the input.
    assert bench.front_end_noise(1e-6, 5.0) == pytest.approx(200e-6, rel=1e-12)
    assert bench.front_end_noise(1e-6, 0.5) == pytest.approx(2e-3, rel=1e-12)
    for output_v2, gain in [(-1e-6, 5.0), (float("nan"), 5.0), (1e-6, 0.0), (1e-6, float("inf"))]:
        with pytest.raises(ValueError):
            bench.front_end_noise(output_v2, gain)


def test_noise_log_without_a_figure_fails(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "run", lambda folder, name, text: "comp_gain = 5.0\ncomp_input_ff = 70\n")
    with pytest.raises(RuntimeError, match="preamp_onoise_v2"):
        bench.comparator_noise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    monkeypatch.setattr(bench, "run", lambda folder, name, text:
                        "comp_gain = 5.0\ncomp_input_ff = 70\npreamp_onoise_v2 = nan\n")
    with pytest.raises(ValueError):
        bench.comparator_noise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_dac_table_with_a_failed_measure_fails(tmp_path):
    from embis.readout import read_dac_codes
    table = tmp_path / "dac_codes.txt"
    table.write_text("code topp_uv topn_uv\n0 450000 450000\n31 1e15 450000\n")
    with pytest.raises(ValueError, match="code 31"):
        read_dac_codes(table)
    table.write_text("code topp_uv topn_uv\n")
    with pytest.raises(ValueError):
        read_dac_codes(table)


def test_model_module_is_not_the_copy():
    assert "model_copy" not in sys.modules
