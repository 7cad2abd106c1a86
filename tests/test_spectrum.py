import numpy as np
import pytest

from measure.linearity import RecordError
from measure.spectrum import analyse

LENGTH, CYCLES = 4096, 1901


def tone(level_dbfs=-1.0, harmonic_dbc=None):
    amplitude = 512 * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH
    signal = amplitude * np.sin(phase + 0.4)
    if harmonic_dbc is not None:
        signal += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(3 * phase)
    return np.clip(np.floor(signal + 512), 0, 1023)


def test_ideal_ten_bit_quantiser():
    result = analyse(tone(), CYCLES)
    # 6.02 N + 1.76 dB at full scale, less the 1 dB of back-off
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)
    assert result.enob == pytest.approx(9.83, abs=0.1)


def test_half_amplitude_costs_six_db():
    assert analyse(tone(-7.02), CYCLES).sndr_db == pytest.approx(6.02 * 10 + 1.76 - 7.02, abs=0.6)


def test_known_spur():
    result = analyse(tone(-1.0, harmonic_dbc=-66.0), CYCLES)
    assert result.sfdr_db == pytest.approx(66.0, abs=1.0)


def test_swapped_bits_collapse_sndr():
    codes = tone().astype(int)
    swapped = (codes & ~0b1100000000) | ((codes >> 1) & 0b0100000000) | ((codes << 1) & 0b1000000000)
    assert analyse(swapped, CYCLES).sndr_db < 20


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="4095"):
        analyse(tone()[:-1], CYCLES, expected_length=LENGTH)
    with pytest.raises(RecordError, match="power of two"):
        analyse(tone()[:-1], CYCLES)


def test_incoherent_tone_fails():
    with pytest.raises(RecordError, match="coherent"):
        analyse(tone(), 2048)
