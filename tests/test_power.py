import re
from pathlib import Path

import pytest

from embis import power, readout

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "adc_power.log").read_text()
CELLS = (CASES / "adc_power_cells.spice").read_text()
PARENTS = (CASES / "adc_power_parents.spice").read_text()


def split(text=LOG, cells=CELLS, parents=PARENTS):
    return power.block_power(readout.log_values(text), readout.log_windows(text), cells, parents)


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
    assert windows["isupply_bias"] == (9.6875e-07, 7.96875e-06)
    assert "power_mw" not in windows


# MISSING OR GARBLED LINES
@pytest.mark.parametrize("cell", ["bias", "sr_latch", "preamp"])
def test_missing_ammeter_line_fails(cell):
    text = re.sub(rf"(?m)^isupply_{cell} .*\n", "", LOG)
    with pytest.raises(ValueError, match=f"no isupply line for {cell}"):
        split(text)


@pytest.mark.parametrize("name", ["pvdda", "pvcm", "supply_vref_v"])
def test_missing_supply_line_fails(name):
    text = re.sub(rf"(?m)^{name} .*\n", "", LOG)
    with pytest.raises(ValueError, match=name):
        split(text)


def test_failed_ammeter_measure_fails():
    text = re.sub(r"(?m)^isupply_strongarm .*$", "isupply_strongarm   =  failed", LOG)
    with pytest.raises(ValueError, match="isupply_strongarm"):
        split(text)


def test_vector_missing_from_the_run_fails():
    # ngspice averages a vector it does not have to 0 and prints to=0
    text = LOG.replace(
        "isupply_bias        =  5.000000e-06 from=  9.687500e-07 to=  7.968750e-06",
        "isupply_bias        =  0.000000e+00 from=  9.687500e-07 to=  0.000000e+00",
    )
    with pytest.raises(ValueError, match="isupply_bias"):
        split(text)


def test_garbled_window_fails():
    text = LOG.replace("isupply_sr_latch    =  1.000000e-06 from=  9.687500e-07", "isupply_sr_latch    =  1.000000e-06 from=  9.6x")
    with pytest.raises(ValueError, match="isupply_sr_latch"):
        split(text)


def test_swapped_sign_fails():
    text = LOG.replace("isupply_preamp      =  1.000000e-05", "isupply_preamp      =  -1.000000e-05")
    with pytest.raises(ValueError, match="isupply_preamp"):
        split(text)


def test_doubled_ammeter_current_fails():
    text = LOG.replace("isupply_preamp      =  1.000000e-05", "isupply_preamp      =  2.000000e-05")
    with pytest.raises(ValueError, match="more than VDDA"):
        split(text)


def test_power_mw_that_disagrees_fails():
    text = LOG.replace("power_mw            =  5.49000e-02", "power_mw            =  5.04000e-02")
    with pytest.raises(ValueError, match="power_mw"):
        split(text)


def test_unknown_cell_fails():
    text = LOG + "isupply_decoder     =  1.000000e-06 from=  9.687500e-07 to=  7.968750e-06\n"
    with pytest.raises(ValueError, match="isupply_decoder"):
        split(text)


# NETLIST COVERAGE
def test_cell_on_vdda_without_ammeter_fails():
    parents = PARENTS.replace("xbias pbias vdda_bias vss bias", "xbias pbias vdda vss bias")
    with pytest.raises(ValueError, match="embis_adc.xbias"):
        split(parents=parents)


def test_ammeter_of_another_cell_fails():
    parents = PARENTS.replace("xsa pp pn clk sp sn vdda_strongarm", "xsa pp pn clk sp sn vdda_sr_latch")
    with pytest.raises(ValueError, match="comparator.xsa"):
        split(parents=parents)


def test_second_load_on_an_ammeter_fails():
    parents = PARENTS.replace("cwire_pp pp vss 5f", "cwire_pp pp vss 5f\nxkeep tail pbias vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8_lvt w=4 l=1")
    with pytest.raises(ValueError, match="xkeep in comparator"):
        split(parents=parents)


@pytest.mark.parametrize("value", ["0.1", "dc 0.1", "dc"])
def test_ammeter_with_a_voltage_fails(value):
    parents = PARENTS.replace("vbias vdda vdda_bias 0", f"vbias vdda vdda_bias {value}")
    with pytest.raises(ValueError, match="embis_adc.xbias"):
        split(parents=parents)


def test_ammeter_with_a_comment():
    parents = PARENTS.replace("vbias vdda vdda_bias 0", "vbias vdda vdda_bias 0   ; ammeter")
    assert split(parents=parents)["bias"] * 1e6 == pytest.approx(9.0, abs=1e-9)


def test_ammeter_written_with_dc():
    parents = PARENTS.replace("vbias vdda vdda_bias 0", "vbias vdda vdda_bias dc 0")
    assert split(parents=parents)["bias"] * 1e6 == pytest.approx(9.0, abs=1e-9)


def test_cell_without_supply_port_fails():
    cells = CELLS.replace(".subckt bias pbias vdda vss", ".subckt bias pbias vcc vss")
    with pytest.raises(ValueError, match="bias has no port vdda"):
        split(cells=cells)


def test_missing_cell_fails():
    parents = PARENTS.replace("xsr sp sn q q_b vdda_sr_latch vss sr_latch\n", "")
    with pytest.raises(ValueError, match="sr_latch is not instantiated"):
        split(parents=parents)


def test_supply_port_is_found_by_name():
    cells = CELLS.replace(".subckt bias pbias vdda vss", ".subckt bias vdda pbias vss")
    with pytest.raises(ValueError, match="embis_adc.xbias"):
        split(cells=cells)
