"""Post-processing of the sine bench: deviation of the codes from a three-parameter fit."""

import sys

import numpy as np

from . import records
from .linearity import RecordError
from .sinefit import fit

CONVERSIONS, CYCLES = 32, 15


def main():
    inputs, codes, _ = records.read(records.folder() / "conversions.txt", CONVERSIONS)
    result = fit(codes, CYCLES)
    for index, (volts, code, residual) in enumerate(zip(inputs, codes, result.residuals)):
        print(f"{index:3d} {volts:9.5f} {code:5d} {residual:8.3f}")
    print(f"fit_error_lsb = {result.worst_deviation:.4f}")
    print(f"fit_amplitude_lsb = {result.amplitude:.3f}")
    print(f"fit_offset_lsb = {result.offset:.3f}")
    print(f"fit_sndr_db = {20 * np.log10(result.amplitude / np.sqrt(2) / max(result.rms_residual, 1e-12)):.2f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"error: {error}")
