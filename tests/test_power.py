import re
from pathlib import Path

import pytest

from embis import power, readout

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "adc_power.log").read_text()
CELLS = (CASES / "adc_power_cells.spice").read_text()


def split(text=LOG, cells=CELLS):
    return power.block_power(readout.log_values(text), readout.log_windows(text), cells)


# KNOWN ANSWER
def test_blocks_of_the_hand_written_log():
    watts = split()
    assert list(watts) == list(power.BLOCKS)
    expected = {"preamp": 18.0, "bias": 9.0, "latch": 7.2, "rest": 10.8, "vref": 9.0, "vcm": 0.9}
    for block, microwatts in expected.items():
        assert watts[block] * 1e6 == pytest.approx(microwatts, abs=1e-9)


def test_blocks_add_up_to_power_mw():
    watts = split()
    assert sum(watts.values()) * 1e3 == pytest.approx(readout.log_values(LOG)["power_mw"], rel=1e-9)


def test_windows_are_read():
    windows = readout.log_windows(LOG)
    assert windows["id_bias_xmp2"] == (9.6875e-07, 7.96875e-06)
    assert "power_mw" not in windows


# MISSING OR GARBLED LINES
@pytest.mark.parametrize(
    "name, device", [("id_bias_xmp2", "bias.xrs"), ("id_sr_latch_xb1", "sr_latch.xb1"), ("id_preamp_xtail", "preamp.xtail")]
)
def test_missing_device_fails(name, device):
    text = re.sub(rf"(?m)^{name} .*\n", "", LOG)
    with pytest.raises(ValueError, match=f"{device} draws from vdda passes 0"):
        split(text)


@pytest.mark.parametrize("name", ["pvdda", "pvcm", "supply_vref_v"])
def test_missing_supply_line_fails(name):
    text = re.sub(rf"(?m)^{name} .*\n", "", LOG)
    with pytest.raises(ValueError, match=name):
        split(text)


def test_failed_device_measure_fails():
    text = re.sub(r"(?m)^id_strongarm_xinvp .*$", "id_strongarm_xinvp  =  failed", LOG)
    with pytest.raises(ValueError, match="id_strongarm_xinvp"):
        split(text)


def test_device_missing_from_the_netlist_fails():
    # ngspice averages a vector it does not have to 0 and prints to=0
    text = LOG.replace(
        "id_bias_xms1        =  1.000000e-06 from=  9.687500e-07 to=  7.968750e-06",
        "id_bias_xms1        =  0.000000e+00 from=  9.687500e-07 to=  0.000000e+00",
    )
    with pytest.raises(ValueError, match="id_bias_xms1"):
        split(text)


def test_garbled_window_fails():
    text = LOG.replace("id_bias_xmp1        =  2.000000e-06 from=  9.687500e-07", "id_bias_xmp1        =  2.000000e-06 from=  9.6x")
    with pytest.raises(ValueError, match="id_bias_xmp1"):
        split(text)


def test_swapped_sign_fails():
    text = LOG.replace("id_preamp_xtail     =  1.000000e-05", "id_preamp_xtail     =  -1.000000e-05")
    with pytest.raises(ValueError, match="id_preamp_xtail"):
        split(text)


def test_doubled_device_current_fails():
    text = LOG.replace("id_preamp_xtail     =  1.000000e-05", "id_preamp_xtail     =  2.000000e-05")
    with pytest.raises(ValueError, match="more than VDDA"):
        split(text)


def test_power_mw_that_disagrees_fails():
    text = LOG.replace("power_mw            =  5.49000e-02", "power_mw            =  5.04000e-02")
    with pytest.raises(ValueError, match="power_mw"):
        split(text)


def test_unknown_cell_fails():
    text = LOG + "id_decoder_xap1     =  1.000000e-06 from=  9.687500e-07 to=  7.968750e-06\n"
    with pytest.raises(ValueError, match="id_decoder_xap1"):
        split(text)


# NETLIST COVERAGE
def test_new_supply_device_fails():
    cells = CELLS.replace(".ends preamp", "xkeep tail pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1\n.ends preamp")
    with pytest.raises(ValueError, match="preamp.xkeep"):
        split(cells=cells)


def test_both_devices_of_a_stack_measured_fails():
    text = LOG + "id_bias_xms4        =  1.000000e-06 from=  9.687500e-07 to=  7.968750e-06\n"
    with pytest.raises(ValueError, match="passes 2 measured"):
        split(text)


def test_device_off_the_supply_fails():
    text = LOG + "id_strongarm_xm1    =  1.000000e-06 from=  9.687500e-07 to=  7.968750e-06\n"
    with pytest.raises(ValueError, match="xm1 in strongarm"):
        split(text)


def test_missing_cell_fails():
    cells = re.sub(r"(?s)\.subckt sr_latch.*?\.ends sr_latch\n", "", CELLS)
    with pytest.raises(ValueError, match="sr_latch"):
        split(cells=cells)


def test_series_devices_of_the_bias():
    elements = {words[0]: power.channel_nodes(words) for words in power.subcircuit(CELLS, "bias")}
    assert elements["xrs"] == ("src", "vdda")
    assert elements["xmp2"] == ("nbias", "src")
    assert elements["xms4"] == ("stack", "vdda")
