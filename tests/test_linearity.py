import numpy as np
import pytest

from measure.linearity import RecordError, endpoint_errors, saturation_margin, worst


def test_line_with_one_bump():
    inputs = np.linspace(-0.8, 0.8, 21)
    codes = 639.375 * inputs + 511.5
    codes[7] += 1.25
    errors = endpoint_errors(inputs, codes)
    assert errors[7] == pytest.approx(1.25)
    assert np.delete(errors, 7) == pytest.approx(np.zeros(20), abs=1e-9)


def test_gain_and_offset_are_removed():
    inputs = np.linspace(-0.8, 0.8, 21)
    assert endpoint_errors(inputs, 2 * 639.375 * inputs - 40) == pytest.approx(np.zeros(21), abs=1e-9)


def test_bow_has_its_sign():
    inputs = np.linspace(-1, 1, 21)
    errors = endpoint_errors(inputs, 500 * inputs + 3 * (1 - inputs ** 2))
    assert worst(errors) == pytest.approx(3.0)
    errors = endpoint_errors(inputs, 500 * inputs - 3 * (1 - inputs ** 2))
    assert worst(errors) == pytest.approx(-3.0)


def test_worst_keeps_sign_in_both_orders():
    assert worst([1.0, -2.0]) == -2.0
    assert worst([-2.0, 1.0]) == -2.0
    assert worst([2.0, -1.0]) == 2.0
    assert worst([-1.0, 2.0]) == 2.0


def test_saturation_margin_in_both_orders():
    assert saturation_margin([5, 600, 1020]) == 3
    assert saturation_margin([1020, 600, 5]) == 3
    assert saturation_margin([2, 600, 1018]) == 2
    assert saturation_margin([1018, 600, 2]) == 2


def test_short_or_garbled_records_fail():
    with pytest.raises(RecordError, match="expected"):
        endpoint_errors(np.linspace(-1, 1, 21), np.zeros(20))
    with pytest.raises(RecordError, match="finite"):
        endpoint_errors([0, 1, 2], [0, float("nan"), 2])
    with pytest.raises(RecordError, match="three points"):
        endpoint_errors([0, 1], [0, 1])
    with pytest.raises(RecordError, match="empty"):
        worst([])
