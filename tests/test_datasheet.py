import importlib.util
import json
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from embis import model

ROOT = Path(__file__).resolve().parents[1]
POINTS = 4096
CYCLES = 401


def load_script():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


datasheet = load_script()


# MODEL RUN FOLDERS
# A nominal bridge, 32 C0/31, with 10 fF on mid leaves the LSB sub-array short,
# so every rollover is wide and a rollover figure of the wrong array shows.
def array(cpl=10.0):
    c0 = 50.0
    return model.SplitArray(c0=c0, chi_m=0.0, chi_l=0.0, cb_mim=32 * c0 / 31, cb_parasitic=0.0, cpl=cpl,
                            cpt=0.0, msb_excess={}, lsb_excess={}, top_lsb={}, mid_msb={})


def write_model_run(runs, corner, side=None, printed_dnl=None, corner_in_record=None):
    side = side or array()
    converter = model.converter(side)
    dnl = model.rollover(converter)
    folder = datasheet.model_folder(runs, corner)
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({
        "corner": corner_in_record or corner, "temperature": 27.0, "comparator_noise_v": 0.0,
        "array": asdict(side), "model_rollover_dnl": list(dnl), "transistor_rollover_dnl": list(dnl),
    }))
    worst = np.max(np.abs(dnl)) if printed_dnl is None else printed_dnl
    (folder / "command.log").write_text(f"enob_bits = 9.9\nsfdr_db = 80.0\nmodel_rollover_dnl_lsb = {worst:.4f}\n")
    return float(np.max(np.abs(dnl)))


def test_nominal_bridge_rollover_by_hand():
    # An LSB-side unit weighs Cb/(Cb + 32 C0 + CpL) = 51.613/1661.613 of an
    # MSB-side unit instead of 1/32, so the 31 LSB steps below a rollover are
    # 0.60 % short each and the rollover takes up 31 * 0.0060 = 0.187 LSB.
    dnl = model.rollover(model.converter(array()))
    assert dnl == pytest.approx(np.full(31, 0.187), abs=0.002)


def test_model_run_read_and_checked(tmp_path):
    worst = write_model_run(tmp_path, "tt")
    record, figures = datasheet.read_model_run(tmp_path, "tt")
    assert figures["model_rollover_dnl_lsb"] == pytest.approx(worst, abs=1e-4)
    datasheet.check_rebuilt(datasheet.rebuild(record), figures, "tt")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_printed_rollover_of_another_array_fails(tmp_path, factor):
    worst = np.max(np.abs(model.rollover(model.converter(array()))))
    write_model_run(tmp_path, "tt", printed_dnl=factor * worst)
    record, figures = datasheet.read_model_run(tmp_path, "tt")
    with pytest.raises(datasheet.RunError, match="rebuilt rollover"):
        datasheet.check_rebuilt(datasheet.rebuild(record), figures, "tt")


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(datasheet.RunError, match="ss_cold"):
        datasheet.read_model_run(tmp_path, "ss_cold")


def test_record_of_another_corner_fails(tmp_path):
    write_model_run(tmp_path, "ff_hot", corner_in_record="tt")
    with pytest.raises(datasheet.RunError, match="holds corner 'tt'"):
        datasheet.read_model_run(tmp_path, "ff_hot")


def test_garbled_record_fails(tmp_path):
    write_model_run(tmp_path, "tt")
    (datasheet.model_folder(tmp_path, "tt") / "model.json").write_text('{"corner": "tt", "array": ')
    with pytest.raises(datasheet.RunError, match="not JSON"):
        datasheet.read_model_run(tmp_path, "tt")


def test_short_rollover_list_fails(tmp_path):
    write_model_run(tmp_path, "tt")
    path = datasheet.model_folder(tmp_path, "tt") / "model.json"
    record = json.loads(path.read_text())
    record["transistor_rollover_dnl"] = record["transistor_rollover_dnl"][:30]
    path.write_text(json.dumps(record))
    with pytest.raises(datasheet.RunError, match="transistor_rollover_dnl"):
        datasheet.read_model_run(tmp_path, "tt")


def test_missing_printed_figure_fails(tmp_path):
    write_model_run(tmp_path, "tt")
    (datasheet.model_folder(tmp_path, "tt") / "command.log").write_text("enob_bits = 9.9\n")
    with pytest.raises(datasheet.RunError, match="sfdr_db"):
        datasheet.read_model_run(tmp_path, "tt")


# WORST CORNER
@pytest.mark.parametrize("enob, worst", [({"tt": 9.8, "ss_cold": 9.7, "ff_hot": 9.75}, "ss_cold"),
                                         ({"tt": 9.8, "ss_cold": 9.75, "ff_hot": 9.7}, "ff_hot")])
def test_worst_corner_is_the_lowest_enob(enob, worst):
    assert datasheet.worst_corner(enob) == worst


def test_worst_corner_refuses_nan_and_nothing():
    with pytest.raises(ValueError):
        datasheet.worst_corner({"tt": 9.8, "ss_cold": float("nan")})
    with pytest.raises(ValueError):
        datasheet.worst_corner({})


# SPECTRUM
def tone(amplitude, cycles=CYCLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(POINTS) / POINTS + 0.3)


def test_full_and_half_scale_sines():
    assert datasheet.spectrum_dbfs(512 + tone(512))[CYCLES] == pytest.approx(0.0, abs=1e-9)
    assert datasheet.spectrum_dbfs(512 + tone(256))[CYCLES] == pytest.approx(-6.021, abs=1e-3)


def test_spur_level_and_bin():
    spur = 3 * CYCLES
    level = datasheet.spectrum_dbfs(tone(512) + tone(512 * 10 ** (-70 / 20), cycles=spur))
    assert level[spur] == pytest.approx(-70.0, abs=1e-6)
    assert np.argsort(level)[-2] == spur


def test_nyquist_tone_is_not_doubled():
    level = datasheet.spectrum_dbfs(256 * np.cos(np.pi * np.arange(POINTS)))
    assert level[-1] == pytest.approx(-6.021, abs=1e-3)


@pytest.mark.parametrize("codes", [["a"] * 64, [1.0, 2.0], [0.0] * 63 + [float("nan")], np.zeros((8, 8))])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        datasheet.spectrum_dbfs(codes)


# COMPARATOR SWEEP
def write_comp_run(folder, name, read2, read4, rise, fall):
    run = folder / "spec" / "comp" / f"ss_cold_vsmall_{name}"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text(
        f"read2 = {read2}\nread4 = {read4}\nresolve_rise_ns = {rise}\nresolve_fall_ns = {fall}\nresolve_ns = 1000\n")


def test_sweep_takes_the_smaller_level_and_the_slower_edge(tmp_path):
    write_comp_run(tmp_path, "1m", 1.9e-3, -1.8e-3, 0.70, 0.60)
    write_comp_run(tmp_path, "0.1m", 0.18e-3, -0.19e-3, 0.80, 0.95)
    points = datasheet.comparator_sweep(tmp_path)
    assert points[0] == pytest.approx((0.18, 0.95))
    assert points[1] == pytest.approx((1.8, 0.70))


def test_wrong_decision_in_the_sweep_fails(tmp_path):
    write_comp_run(tmp_path, "1m", 1.9e-3, -1.8e-3, 0.70, 0.60)
    write_comp_run(tmp_path, "0.005m", 9e-6, -9e-6, 1000, 1000)
    with pytest.raises(datasheet.RunError, match="0.005m"):
        datasheet.comparator_sweep(tmp_path)


def test_missing_sweep_figure_fails(tmp_path):
    write_comp_run(tmp_path, "1m", 1.9e-3, -1.8e-3, 0.70, 0.60)
    log = tmp_path / "spec" / "comp" / "ss_cold_vsmall_1m" / "run.log"
    log.write_text(log.read_text().replace("read4", "other"))
    with pytest.raises(datasheet.RunError, match="read4"):
        datasheet.comparator_sweep(tmp_path)


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(datasheet.RunError, match="no comp runs"):
        datasheet.comparator_sweep(tmp_path)


# WHOLE SCRIPT
def test_missing_corner_stops_the_script(tmp_path, capsys):
    write_model_run(tmp_path, "tt")
    write_model_run(tmp_path, "ss_cold")
    assert datasheet.main(["datasheet.py", str(tmp_path), str(tmp_path / "plots")]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_missing_sweep_stops_the_script(tmp_path, capsys):
    for corner in datasheet.CORNERS:
        write_model_run(tmp_path, corner)
    assert datasheet.main(["datasheet.py", str(tmp_path), str(tmp_path / "plots")]) == 1
    assert "no comp runs" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_wrong_arguments_stop_the_script():
    assert datasheet.main(["datasheet.py", "build"]) == 2
