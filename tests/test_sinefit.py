import numpy as np
import pytest

from measure.linearity import RecordError
from measure.sinefit import fit


def sine(amplitude, phase, offset, cycles=15, length=32):
    return amplitude * np.cos(2 * np.pi * cycles * np.arange(length) / length + phase) + offset


def test_known_sine():
    result = fit(sine(455.7, 0.7, 511.5), 15)
    assert result.amplitude == pytest.approx(455.7, rel=1e-9)
    assert result.phase == pytest.approx(0.7, abs=1e-9)
    assert result.offset == pytest.approx(511.5, rel=1e-9)
    assert result.worst_deviation < 1e-9


def test_phase_sign():
    assert fit(sine(100, -0.7, 0), 15).phase == pytest.approx(-0.7, abs=1e-9)


def test_one_wrong_sample_shows_with_its_sign():
    samples = sine(455.7, 0.3, 511.5)
    samples[5] += 4.0
    result = fit(samples, 15)
    # the fit takes 3 of 32 parts of a lone error
    assert result.residuals[5] == pytest.approx(4.0 * (1 - 3 / 32), rel=0.02)
    assert result.worst_deviation == pytest.approx(abs(result.residuals[5]))
    samples[5] -= 8.0
    assert fit(samples, 15).residuals[5] == pytest.approx(-4.0 * (1 - 3 / 32), rel=0.02)


def test_quantised_sine_stays_within_half_an_lsb():
    result = fit(np.floor(sine(455.7, 0.3, 512)), 15)
    assert result.worst_deviation < 0.6
    assert result.amplitude == pytest.approx(455.7, abs=0.3)


def test_wrong_frequency_is_seen():
    assert fit(sine(455.7, 0.3, 511.5, cycles=15), 7).worst_deviation > 200


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        fit([1.0, 2.0, float("inf"), 3.0, 4.0], 1)
    with pytest.raises(RecordError):
        fit([1.0, 2.0], 1)
