import math

import numpy as np
import pytest

from model import parameters
from model.parameters import SimulationError

INTERVAL = 0.5 / 2.8e6


# parsing

def test_figures_are_read():
    text = "Circuit: x\nbefore              =  5.999e-01\nunit_cap_ff = 3.9974\narray_cap_ff = 2.0466e+03\n"
    assert parameters.read_figures(text, ["unit_cap_ff", "array_cap_ff"]) == {"unit_cap_ff": 3.9974, "array_cap_ff": 2046.6}


@pytest.mark.parametrize("text", [
    "unit_cap_ff = 3.9974\n",
    "unit_cap_ff = 3.9974\narray_cap_ff = 2.04.6\n",
    "unit_cap_ff = 3.9974\narray_cap_ff = nan\n",
    "unit_cap_ff = 3.9974\narray_cap_ff = 2046\narray_cap_ff = 2047\n",
    "unit_cap_ff = 3.9974\narray_cap_ff = 2046\nError: measure  x  when(WHEN) : out of interval\n",
    "unit_cap_ff = 3.9974\narray_cap_ff = 2046\n meas tran x when v(b)=5 rise=1 failed!\n",
    "unit_cap_ff = 3.9974\narray_cap_ff = 2046\nerror: 2 steps were not measured\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07\nunit_cap_ff = 3.9974\narray_cap_ff = 2046\n",
    "",
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(SimulationError):
        parameters.read_figures(text, ["unit_cap_ff", "array_cap_ff"])


# fits

def test_tau_of_a_known_exponential():
    for size in (0.4, -0.4, 1.5e-3):
        tau, clamped = parameters.settling_tau(INTERVAL, size, size * math.exp(-INTERVAL / 20e-9))
        assert tau == pytest.approx(20e-9, rel=1e-9)
        assert not clamped


def test_tau_is_clamped_below_the_resolution():
    tau, clamped = parameters.settling_tau(INTERVAL, 0.4, 0.4e-9)
    assert clamped
    assert tau == pytest.approx(INTERVAL / math.log(1e6))


def test_tau_of_an_unsettled_step_raises():
    with pytest.raises(SimulationError):
        parameters.settling_tau(INTERVAL, 1e-3, 2e-3)


def test_sampler_fit_recovers_a_cubic():
    inputs = np.linspace(-0.8, 0.8, 11)
    offset, gain, second, third = 1.5e-3, 0.98, 0.012, -0.03
    held = offset + gain * (inputs + second * inputs**2 + third * inputs**3)
    found = parameters.sampler_fit(inputs, held)
    assert found == pytest.approx((offset, gain, second, third), rel=1e-9)


def test_regeneration_slope_of_a_delay_line():
    overdrives = np.array([100e-3, 10e-3, 1e-3, 0.1e-3])
    x = np.log(1e-3 / overdrives)
    slope, intercept = parameters.line_slope(x, 2e-9 + 0.15e-9 * x)
    assert slope == pytest.approx(0.15e-9)
    assert intercept == pytest.approx(2e-9)


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_takes_the_larger(values):
    assert parameters.worst(values) == 2.0


class CannedCorner:
    vref = 0.8

    def __init__(self, figures):
        self.figures = figures

    def run(self, deck, names, **fields):
        return {name: self.figures[deck][name] for name in names}


IDEAL_ARRAY = {"array_cap_ff": 2048.0, "cap_b8a_ff": 512.0, "cap_b8b_ff": 512.0}


def settling_figures(slow_conversion):
    """Steps of the ideal size, every tau 20 ns but b8 at 30 ns in one conversion."""
    figures = {"interval": INTERVAL}
    for conversion in ("ones", "zeros"):
        for step, weight in parameters.STEPS.items():
            size = 0.98 * weight * 0.8 / 512 * (1 if conversion == "zeros" else -1)
            tau = 30e-9 if (step == "b8" and conversion == slow_conversion) else 20e-9
            figures[f"{conversion}_{step}_size"] = size
            figures[f"{conversion}_{step}_error"] = size * math.exp(-INTERVAL / tau)
    return {"settling": figures}


@pytest.mark.parametrize("slow_conversion", ["ones", "zeros"])
def test_settling_takes_the_slower_conversion(slow_conversion):
    results, notes = parameters.settling(CannedCorner(settling_figures(slow_conversion)), IDEAL_ARRAY)
    assert results["tau_b8_ns"] == pytest.approx(30)
    assert results["tau_b7_ns"] == pytest.approx(20)
    assert results["dac_gain"] == pytest.approx(0.98)
    assert results["top_parasitic_ff"] == pytest.approx(2048 * (1 / 0.98 - 1))
    assert notes == []


def test_settling_rejects_a_step_of_the_wrong_weight():
    figures = settling_figures("ones")
    figures["settling"]["zeros_b6_size"] *= 2
    with pytest.raises(SimulationError):
        parameters.settling(CannedCorner(figures), IDEAL_ARRAY)


@pytest.mark.parametrize("late", ["positive", "negative"])
def test_comparator_delay_takes_the_slower_sign(late):
    delays = {f"delay_{sign}_{level}": 2e-9 for level in parameters.OVERDRIVES for sign in ("positive", "negative")}
    delays[f"delay_{late}_1"] = 3e-9
    figures = {
        "comparator_offset": {"offset_low": 0.10e-3, "offset_high": 0.11e-3},
        "comparator_timing": delays,
        "comparator_noise": {"integration": 0.8e-9, "noise": 0.25e-3},
    }
    results = parameters.comparator(CannedCorner(figures))
    assert results["comparator_delay_ns"] == pytest.approx(3)
    assert results["comparator_offset_mv"] == pytest.approx(0.105)
    assert results["comparator_noise_mv"] == pytest.approx(0.25)


def test_a_wide_offset_search_raises():
    figures = {"comparator_offset": {"offset_low": 0.1e-3, "offset_high": 0.2e-3}}
    with pytest.raises(SimulationError):
        parameters.comparator(CannedCorner(figures))


# unit mismatch

MISMATCH_LIBRARY = """
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
R1 PLUS 1 r=55m
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""

NETLIST = """
.subckt cdac top b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd
xcb8a_0 top b8a cap_cmim w=1.58u l=1.58u $ 4 fF unit
xcb0_0 top b0 cap_cmim w=1.6u l=1.5u
.ends cdac
"""


def test_unit_sigma_from_the_kit_formula():
    width, length = parameters.unit_geometry(NETLIST)
    assert (width, length) == (1.6, 1.5)
    assert parameters.kit_unit_sigma(MISMATCH_LIBRARY, width, length) == pytest.approx(1 / math.sqrt(2.4))


def test_unit_sigma_formula_of_another_form_raises():
    with pytest.raises(SimulationError):
        parameters.kit_unit_sigma(MISMATCH_LIBRARY.replace("sqrt(l*w*1e12)", "(l*w*1e12)"), 1.58, 1.58)


def test_mismatch_is_seen_in_the_header():
    plain = ".lib /kit/models/cornerCAP.lib cap_wcs\n.option seed=1\n"
    assert not parameters.mismatch_active(plain)
    assert parameters.mismatch_active(plain.replace("cap_wcs", "cap_wcs_mismatch"))


def test_top_parasitic_takes_the_drawn_msb_groups():
    caps = {"array_cap_ff": 2060.0, "cap_b8a_ff": 520.0, "cap_b8b_ff": 508.0}
    figures = settling_figures("ones")
    for conversion in ("ones", "zeros"):
        figures["settling"][f"{conversion}_b8_size"] = 0.8 * 1028.0 / (2060.0 + 50.0)
    results, _ = parameters.settling(CannedCorner(figures), caps)
    assert results["top_parasitic_ff"] == pytest.approx(50.0)
    assert results["dac_gain"] == pytest.approx(2060.0 / 2110.0)
