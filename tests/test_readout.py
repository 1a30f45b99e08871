import math
import re
from pathlib import Path

import pytest

from embis import linearity, readout

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "adc_run.log").read_text()


def test_log_values_reads_meas_lines():
    values = readout.log_values(LOG)
    assert values["vin2"] == -0.81
    assert values["code8"] == 508
    assert values["pvdda"] == -5e-05
    assert "note" not in values


def test_converter_points_in_order():
    levels, codes = readout.converter_points(readout.log_values(LOG), 8)
    assert codes == [972, 50, 771, 252, 764, 259, 515, 508]
    assert levels[0] == 0.81 and levels[1] == -0.81


def test_ideal_codes_sit_within_half_an_lsb_of_the_endpoint_line():
    levels, codes = readout.converter_points(readout.log_values(LOG), 8)
    assert codes == [int(linearity.transfer_code(level)) for level in levels]
    assert linearity.max_endpoint_error(levels, codes) < 0.5


def test_one_code_two_lsb_off_reads_two_lsb():
    shifted = LOG.replace("code6               =  2.590000e+02", "code6               =  2.610000e+02")
    levels, codes = readout.converter_points(readout.log_values(shifted), 8)
    errors = linearity.endpoint_errors(levels, codes)
    ideal = linearity.endpoint_errors(levels, [int(linearity.transfer_code(level)) for level in levels])
    assert errors[5] - ideal[5] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("name", ["vin3", "code7"])
def test_missing_line_fails(name):
    text = re.sub(rf"(?m)^{name} .*\n", "", LOG)
    with pytest.raises(ValueError, match=name):
        readout.converter_points(readout.log_values(text), 8)


@pytest.mark.parametrize("line", ["code4               =  failed", "vin5                =  nan"])
def test_failed_measure_fails(line):
    name = line.split()[0]
    text = re.sub(rf"(?m)^{name} .*$", line, LOG)
    with pytest.raises(ValueError, match=name):
        readout.log_values(text)


def test_code_between_integers_fails():
    text = LOG.replace("5.150000e+02", "5.155000e+02")
    with pytest.raises(ValueError, match="code7"):
        readout.converter_points(readout.log_values(text), 8)


def test_name_printed_twice_with_two_values_fails():
    with pytest.raises(ValueError, match="code1"):
        readout.log_values(LOG + "code1 = 4.0e+02\n")


def test_code_outside_ten_bits_fails():
    text = LOG.replace("9.720000e+02", "1.024000e+03")
    with pytest.raises(ValueError, match="code1"):
        readout.converter_points(readout.log_values(text), 8)
