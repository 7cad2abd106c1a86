import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterisation import sfdr_sources  # noqa: E402
from model import run  # noqa: E402


def nominal(unit_ff=4.0):
    parameters = {f"cap_{group}_ff": sfdr_sources.group_units(group) * unit_ff for group in run.GROUPS}
    parameters.update(sampler_first_v=-0.8, sampler_step_v=0.16)
    for point in range(11):
        parameters[f"sampler_error_mv_{point}"] = 0.0
    return parameters


def test_array_of_512_units():
    assert sum(sfdr_sources.group_units(group) for group in run.GROUPS) == 512
    assert sfdr_sources.mean_unit(nominal(4.2)) == pytest.approx(4.2)


def test_straight_sampler_keeps_the_line_and_drops_the_bend():
    parameters = nominal()
    inputs = -0.8 + 0.16 * np.arange(11)
    for point, value in enumerate(inputs):
        bend = 0.7 if point in (0, 10) else 0.0
        parameters[f"sampler_error_mv_{point}"] = -60.0 * value + 0.4 + bend * np.sign(value)
    straight = sfdr_sources.straight_sampler(parameters)
    for point, value in enumerate(inputs):
        assert straight[f"sampler_error_mv_{point}"] == pytest.approx(-60.0 * value + 0.4, abs=1e-9)
    assert parameters["sampler_error_mv_0"] == pytest.approx(48.0 + 0.4 - 0.7)


def test_ideal_ratios_keep_the_mean_unit():
    parameters = nominal()
    parameters["cap_b8a_ff"] += 4.0
    parameters["cap_b3b_ff"] -= 1.0
    ideal = sfdr_sources.ideal_ratios(parameters)
    unit = 2051.0 / 512
    assert ideal["cap_b8a_ff"] == pytest.approx(128 * unit)
    assert ideal["cap_b3b_ff"] == pytest.approx(4 * unit)
    assert sfdr_sources.mean_unit(ideal) == pytest.approx(unit)


def test_a_bit_adds_both_halves():
    parameters = nominal()
    parameters["cap_b8a_ff"] += 4.0
    errors = sfdr_sources.bit_errors(parameters)
    unit = 2052.0 / 512
    assert errors["b8"] == pytest.approx(1028.0 / unit - 256, abs=1e-9)
    assert errors["b8"] == pytest.approx(0.4990, abs=1e-4)
    assert errors["b7"] == pytest.approx(-0.2495, abs=1e-4)
    assert errors["b0"] < 0


def test_pattern_inl():
    exact = {name: 0.0 for name in [f"b{bit}" for bit in range(8, 0, -1)] + ["b0"]}
    assert sfdr_sources.pattern_inl(exact) == pytest.approx(0.0, abs=1e-9)
    high = dict(exact, b8=1.0)
    low = dict(exact, b8=-1.0)
    assert sfdr_sources.pattern_inl(high) == pytest.approx(256 / 511 - 0.001, abs=0.002)
    assert sfdr_sources.pattern_inl(low) == pytest.approx(sfdr_sources.pattern_inl(high), abs=0.002)


def test_a_parameter_file_without_a_group_is_refused(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("vref_v = 0.8\ncap_b8a_ff = 548\n")
    with pytest.raises(run.ModelError):
        run.read_parameters(path)
