import math

import numpy as np
import pytest

from embis.linearity import (
    LSB,
    dnl_inl,
    endpoint_errors,
    max_endpoint_error,
    rollover_codes,
    rollover_dnl,
    transfer_code,
)


# TRANSFER
@pytest.mark.parametrize(
    "vdiff, code",
    [
        (0.0, 511),
        (0.88e-3, 512),
        (-0.88e-3, 510),
        (0.5 * LSB * (1 + 1e-9), 512),
        (0.5 * LSB * (1 - 1e-9), 511),
        (-0.9, 0),
        (-0.9 + 1.4 * LSB, 0),
        (-0.9 + 1.6 * LSB, 1),
        (0.9, 1023),
        (0.9 - 0.6 * LSB, 1022),
        (5.0, 1023),
        (-5.0, 0),
    ],
)
def test_transfer_code(vdiff, code):
    assert transfer_code(vdiff) == code


def test_transfer_code_array_and_lsb():
    np.testing.assert_array_equal(transfer_code([-0.88e-3, 0.0, 0.88e-3]), [510, 511, 512])
    assert transfer_code(0.88e-3, lsb=2 * LSB) == 511
    assert transfer_code(1.9e-3, lsb=2 * LSB) == 512


@pytest.mark.parametrize("vdiff, lsb", [(math.nan, LSB), ([0.0, math.inf], LSB), ("zero", LSB), ([], LSB), (0.0, 0.0), (0.0, -LSB), (0.0, math.nan)])
def test_transfer_code_rejects(vdiff, lsb):
    with pytest.raises(ValueError):
        transfer_code(vdiff, lsb=lsb)


# ENDPOINT FIT
def test_endpoint_errors_either_order():
    # Line through (-1 V, 0) and (2 V, 30) gives 10 and 20 at 0 V and 1 V.
    levels = [-1.0, 0.0, 1.0, 2.0]
    codes = [0, 15, 17, 30]
    np.testing.assert_allclose(endpoint_errors(levels, codes), [0, 5, -3, 0], atol=1e-12)
    np.testing.assert_allclose(endpoint_errors(levels[::-1], codes[::-1]), [0, -3, 5, 0], atol=1e-12)
    np.testing.assert_allclose(
        endpoint_errors([0.0, 2.0, 1.0, -1.0], [15, 30, 17, 0]), [5, 0, -3, 0], atol=1e-12
    )


def test_endpoint_errors_gain_and_offset():
    # A 2% gain error and a 3-code offset vanish from the endpoint line, leaving quantization.
    levels = np.array([-0.81, 0.81, -0.455, 0.445, -0.005, 0.004, 0.45, -0.44])
    codes = transfer_code(1.02 * levels + 3 * LSB)
    assert codes[1] - codes[0] == 940
    errors = endpoint_errors(levels, codes)
    assert np.all(np.abs(errors) < 1)
    assert not np.all(np.abs(errors) < 1e-9)


def test_max_endpoint_error_worst_first_or_last():
    assert max_endpoint_error([-1.0, 0.0, 1.0, 2.0], [0, 15, 17, 30]) == pytest.approx(5)
    assert max_endpoint_error([-1.0, 0.0, 1.0, 2.0], [0, 12, 16, 30]) == pytest.approx(4)
    assert max_endpoint_error([0.0, 1.0, -1.0, 2.0], [16, 22, 0, 30]) == pytest.approx(6)
    assert max_endpoint_error([1.0, 0.0, -1.0, 2.0], [22, 16, 0, 30]) == pytest.approx(6)


@pytest.mark.parametrize(
    "levels, codes",
    [
        ([0.0], [511]),
        ([0.0, 1.0], [511]),
        ([0.0, 0.0, 1.0], [1, 2, 3]),
        ([0.0, math.nan, 1.0], [1, 2, 3]),
        ([0.0, 0.5, 1.0], [1, 2, 1024]),
        ([0.0, 0.5, 1.0], [-1, 2, 3]),
        ([0.0, 0.5, 1.0], [1, 2.5, 3]),
        ([0.0, 0.5, 1.0], [1, None, 3]),
        ([0.0, "x", 1.0], [1, 2, 3]),
    ],
)
def test_endpoint_errors_rejects(levels, codes):
    with pytest.raises(ValueError):
        endpoint_errors(levels, codes)
    with pytest.raises(ValueError):
        max_endpoint_error(levels, codes)


# DAC ROLLOVERS
def test_rollover_codes():
    codes = rollover_codes()
    assert len(codes) == 64 == len(set(codes))
    assert codes[:6] == [0, 1023, 31, 32, 63, 64]
    assert codes[-2:] == [991, 992]


def dac_volts(gain=1.0, offset=0.0):
    return {code: offset + gain * code * LSB for code in rollover_codes()}


def test_rollover_dnl_known_steps():
    volts = dac_volts(gain=1.1, offset=0.2)
    step = 1.1 * LSB
    volts[223] += 0.7 * step      # step m = 7 is 0.3 LSB wide
    volts[640] += 0.6 * step      # step m = 20 is 1.6 LSB wide
    expected = np.zeros(31)
    expected[6] = -0.7
    expected[19] = 0.6
    np.testing.assert_allclose(rollover_dnl(volts), expected, atol=1e-9)


def test_rollover_dnl_end_steps():
    volts = dac_volts()
    volts[31] -= 0.25 * LSB
    volts[991] -= 0.4 * LSB
    dnl = rollover_dnl(volts)
    assert dnl[0] == pytest.approx(0.25)
    assert dnl[30] == pytest.approx(0.4)
    np.testing.assert_allclose(dnl[1:30], 0, atol=1e-9)


def test_rollover_dnl_accepts_full_sweep():
    volts = {code: code * LSB for code in range(1024)}
    np.testing.assert_allclose(rollover_dnl(volts), 0, atol=1e-9)


def broken_dacs():
    missing = dac_volts()
    del missing[992]
    not_finite = dac_volts()
    not_finite[512] = math.nan
    text_code = dac_volts()
    text_code["64"] = text_code.pop(64)
    float_code = dac_volts()
    float_code[64.0] = float_code.pop(64)
    outside = dac_volts()
    outside[1024] = 1.8
    flat = dac_volts()
    flat[1023] = flat[0]
    text_value = dac_volts()
    text_value[32] = "0.05"
    return [missing, not_finite, text_code, float_code, outside, flat, text_value, list(dac_volts().values())]


@pytest.mark.parametrize("volts", broken_dacs())
def test_rollover_dnl_rejects(volts):
    with pytest.raises(ValueError):
        rollover_dnl(volts)


# STATIC LINEARITY
def test_dnl_inl_known_answer():
    # Transition 3 sits 0.25 LSB high, with 2 V per LSB and a 5 V offset.
    dnl, inl = dnl_inl(5 + 2 * np.array([0.0, 1.0, 2.25, 3.0, 4.0]))
    np.testing.assert_allclose(dnl, [0, 0.25, -0.25, 0], atol=1e-12)
    np.testing.assert_allclose(inl, [0, 0, 0.25, 0, 0], atol=1e-12)


def test_dnl_inl_missing_code_and_gain():
    ideal = 0.3 + 1.05 * LSB * np.arange(1023)
    dnl, inl = dnl_inl(ideal)
    assert dnl.size == 1022 and inl.size == 1023
    np.testing.assert_allclose(dnl, 0, atol=1e-9)
    np.testing.assert_allclose(inl, 0, atol=1e-9)

    missing = ideal.copy()
    missing[300] = missing[301]
    dnl, inl = dnl_inl(missing)
    assert dnl[299] == pytest.approx(1)
    assert dnl[300] == pytest.approx(-1)
    assert inl[300] == pytest.approx(1)
    assert np.max(np.abs(np.delete(inl, 300))) < 1e-9


@pytest.mark.parametrize(
    "transitions",
    [[], [0.1], [0.1, 0.1], [0.1, 0.1, 0.1], [0.0, 0.2, 0.1, 0.3], [0.0, math.nan, 0.2], [0.0, math.inf], [[0.0, 0.1], [0.2, 0.3]], ["a", "b"]],
)
def test_dnl_inl_rejects(transitions):
    with pytest.raises(ValueError):
        dnl_inl(transitions)
