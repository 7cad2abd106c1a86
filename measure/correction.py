"""Post-processing of the correction bench: codes across the transitions after the b8 and b7 steps."""

import sys

import numpy as np

from . import records
from .linearity import RecordError

SWEEPS, POINTS = 2, 9


def staircase(inputs, codes):
    """Step-backs and skipped codes of a sweep, taken in order of rising input."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if inputs.size != codes.size or inputs.size < 2:
        raise RecordError("a sweep needs two or more inputs, each with one code")
    order = np.argsort(inputs, kind="stable")
    if np.any(np.diff(inputs[order]) == 0):
        raise RecordError("a sweep has two equal inputs")
    steps = np.diff(codes[order])
    return int(np.sum(steps < 0)), int(np.sum(np.maximum(steps - 1, 0)))


def main():
    inputs, codes, streams = records.read(records.folder() / "conversions.txt", SWEEPS * POINTS)
    binary, first, second = records.split_stream(streams)

    print(f"{'sweep':>5} {'vin_v':>10} {'binary':>6} {'e1':>3} {'e0':>3} {'code':>5}")
    step_backs = skipped = 0
    for sweep in range(SWEEPS):
        rows = slice(sweep * POINTS, (sweep + 1) * POINTS)
        for row in zip(inputs[rows], binary[rows], first[rows], second[rows], codes[rows]):
            print(f"{sweep:5d} {row[0]:10.6f} {row[1]:6d} {row[2]:3d} {row[3]:3d} {row[4]:5d}")
        backs, skips = staircase(inputs[rows], codes[rows])
        step_backs += backs
        skipped += skips

    print(f"step_backs = {step_backs}")
    print(f"skipped_codes = {skipped}")
    print(f"corrections_made = {int(np.sum(first + second != 1))}")
    print(f"stream_mismatches = {int(np.sum(records.corrected(streams) != codes))}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"error: {error}")
