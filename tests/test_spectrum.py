import numpy as np
import pytest

from embis.linearity import LSB, transfer_code
from embis.spectrum import coherent_sine, sine_figures

POINTS = 4096
CYCLES = 401
AMPLITUDE = 0.9 * 10 ** (-0.5 / 20)  # 0.5 dB below full scale


def record():
    return coherent_sine(POINTS, CYCLES, AMPLITUDE, phase=0.1)


# KNOWN ANSWERS
def test_ideal_quantiser():
    # 6.02*10 + 1.76 dB at full scale, 0.5 dB less here
    sinad, enob, sfdr = sine_figures(transfer_code(record()), CYCLES)
    assert sinad == pytest.approx(61.96 - 0.5, abs=0.1)
    assert enob == pytest.approx(10 - 0.5 / 6.02, abs=0.02)
    assert sfdr > 75


def test_every_odd_code_missing_is_nine_bits():
    sinad, enob, _ = sine_figures(transfer_code(record()) & ~1, CYCLES)
    assert sinad == pytest.approx(55.94 - 0.5, abs=0.1)
    assert enob == pytest.approx(9 - 0.5 / 6.02, abs=0.02)


def test_one_missing_code_against_its_error_power():
    # Code 990 never comes out: inputs in its bin give 991, one LSB high.
    volts = record()
    ideal = transfer_code(volts)
    codes = np.where(ideal == 990, 991, ideal)
    hits = int(np.sum(ideal == 990))
    assert hits > 10
    error = codes - (volts / LSB + 511.5 - 0.5)
    error -= error.mean()
    signal = (AMPLITUDE / LSB) ** 2 / 2
    expected = 10 * np.log10(signal / np.mean(error ** 2))
    sinad, enob, _ = sine_figures(codes, CYCLES)
    assert sinad == pytest.approx(expected, abs=0.05)
    assert enob < sine_figures(ideal, CYCLES)[1] - 0.02


@pytest.mark.parametrize("second, third", [(-75, -70), (-70, -75)])
def test_sfdr_is_the_largest_spur_in_either_order(second, third):
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    signal = np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase) + 10 ** (third / 20) * np.sin(3 * phase)
    _, _, sfdr = sine_figures(1000 * signal, CYCLES)
    assert sfdr == pytest.approx(70.0, abs=0.01)


def test_spur_at_nyquist_counts_once():
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    nyquist = np.cos(np.pi * np.arange(POINTS))
    sinad, _, sfdr = sine_figures(np.sin(phase) + 0.001 * nyquist, CYCLES)
    # A sine of 1 against a Nyquist tone of rms 0.001 is 10*log10(0.5/1e-6) = 56.99 dB.
    assert sinad == pytest.approx(56.99, abs=0.01)
    assert sfdr == pytest.approx(56.99, abs=0.01)


# GARBLED INPUT
@pytest.mark.parametrize("codes, cycles", [
    ([1.0] * 8, 1),
    (np.full(POINTS, np.nan), CYCLES),
    (np.zeros((POINTS, 2)), CYCLES),
    (np.zeros(POINTS), CYCLES),
    (np.arange(POINTS), POINTS),
    ("not codes", CYCLES),
])
def test_garbled_record_fails(codes, cycles):
    with pytest.raises(ValueError):
        sine_figures(codes, cycles)


@pytest.mark.parametrize("points, cycles", [(4096, 400), (4096, 2048), (8, 1)])
def test_record_that_repeats_codes_is_refused(points, cycles):
    with pytest.raises(ValueError):
        coherent_sine(points, cycles, 1.0)
