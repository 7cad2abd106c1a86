import numpy as np
import pytest

from measure.density import ramp_linearity
from measure.linearity import RecordError


def ramp(widths):
    """Codes of a ramp that stays widths[k] samples on code k."""
    return np.repeat(np.arange(len(widths)), widths)


def test_ideal_ramp_is_flat():
    dnl, inl = ramp_linearity(ramp([40] * 1024))
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


def test_missing_and_double_codes():
    widths = [40] * 1024
    widths[300] = 0
    widths[700] = 80
    dnl, _ = ramp_linearity(ramp(widths))
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=1e-3)
    assert dnl[700 - 1] == pytest.approx(1.0, abs=1e-3)


def test_gain_error_is_not_inl_but_a_bow_is():
    codes = np.clip(np.round(np.linspace(-20, 1043, 60000)), 0, 1023)
    _, inl = ramp_linearity(codes)
    assert np.max(np.abs(inl)) < 0.05
    x = np.linspace(-1.05, 1.05, 120000)
    bowed = np.clip(np.floor(511.5 + 511.5 * x + 2.0 * (1 - x ** 2)), 0, 1023)
    _, inl = ramp_linearity(bowed)
    assert inl[511 - 1] == pytest.approx(-2.0, abs=0.2)
    assert abs(inl[0]) < 0.2 and abs(inl[-1]) < 0.2


def test_short_or_garbled_record_fails():
    with pytest.raises(RecordError):
        ramp_linearity(ramp([4] * 1024))
    with pytest.raises(RecordError):
        ramp_linearity(np.arange(100, 900))
    with pytest.raises(RecordError):
        ramp_linearity([1.5, 2.0, 3.0])
    with pytest.raises(RecordError):
        ramp_linearity(np.array([0, 1, np.nan]))
