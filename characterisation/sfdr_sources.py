"""The model's SFDR with the sampler's bend and the array's ratio errors taken out one at a time,
and each binary weight's error, from the block parameters of a sign-off run."""

import pathlib
import sys

import numpy as np

from measure.linearity import RecordError
from measure.spectrum import analyse
from model import run

LENGTH = 4096
CYCLES = 2039
SAMPLER_POINTS = 11
BITS = range(8, 0, -1)
UNITS = 512



def mean_unit(parameters):
    """The array's mean unit in fF: every group's capacitance over its 512 units."""
    return sum(parameters[f"cap_{group}_ff"] for group in run.GROUPS) / UNITS


def group_units(group):
    if group in ("b0", "bd"):
        return 1
    return 1 << (int(group[1]) - 1)


def straight_sampler(parameters):
    """The sampler's error table replaced by the least-squares line through its nine inner points,
    so that its gain and offset stay and its bend at the ends goes."""
    errors = np.array([parameters[f"sampler_error_mv_{point}"] for point in range(SAMPLER_POINTS)])
    inputs = parameters["sampler_first_v"] + parameters["sampler_step_v"] * np.arange(SAMPLER_POINTS)
    slope, offset = np.polyfit(inputs[1:-1], errors[1:-1], 1)
    changed = dict(parameters)
    for point, value in enumerate(slope * inputs + offset):
        changed[f"sampler_error_mv_{point}"] = float(value)
    return changed


def ideal_ratios(parameters):
    """Every group at its number of units times the array's mean unit."""
    unit = mean_unit(parameters)
    changed = dict(parameters)
    for group in run.GROUPS:
        changed[f"cap_{group}_ff"] = group_units(group) * unit
    return changed


def bit_errors(parameters):
    """Each switched weight's error in LSB against its nominal: b8 to b1 switch their a half on one
    side and their b half on the other, so a bit adds both halves; b0 switches one unit."""
    unit = mean_unit(parameters)
    errors = {}
    for bit in BITS:
        weight = (parameters[f"cap_b{bit}a_ff"] + parameters[f"cap_b{bit}b_ff"]) / unit
        errors[f"b{bit}"] = weight - (1 << bit)
    errors["b0"] = parameters["cap_b0_ff"] / unit - 1
    return errors


def pattern_inl(errors):
    """Largest INL in LSB of the binary levels that the weight errors alone give, against the line
    through the end levels."""
    names = [f"b{bit}" for bit in BITS] + ["b0"]
    weights = np.array([(1 << bit) + errors[f"b{bit}"] for bit in BITS] + [1 + errors["b0"]])
    levels = np.array([sum(weight for place, weight in enumerate(weights) if code >> (len(names) - 1 - place) & 1)
                       for code in range(1 << len(names))])
    line = levels[0] + (levels[-1] - levels[0]) * np.arange(levels.size) / (levels.size - 1)
    return float(np.max(np.abs(levels - line)))


def sfdr(parameters, folder):
    codes, _ = run.sine(parameters, folder, LENGTH, CYCLES)
    return analyse(codes, CYCLES, LENGTH).sfdr_db


def main(run_folder, corners):
    run_folder = pathlib.Path(run_folder)
    for corner in corners:
        source = run_folder / "spec" / "model" / corner / "parameters.txt"
        parameters = run.read_parameters(source)
        scratch = pathlib.Path("build") / "sfdr_sources" / corner
        cases = {
            "as run": parameters,
            "straight sampler": straight_sampler(parameters),
            "ideal ratios": ideal_ratios(parameters),
            "both": ideal_ratios(straight_sampler(parameters)),
        }
        for name, changed in cases.items():
            print(f"{corner} sfdr {name}: {sfdr(changed, scratch):.1f} dB")
        errors = bit_errors(parameters)
        print(f"{corner} bit errors (LSB): " + " ".join(f"{bit} {value:+.3f}" for bit, value in errors.items()))
        print(f"{corner} inl of the weight errors alone: {pattern_inl(errors):.2f} LSB")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m characterisation.sfdr_sources RUN_FOLDER CORNER [CORNER ...]")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (run.ModelError, RecordError) as error:
        sys.exit(f"error: {error}")
