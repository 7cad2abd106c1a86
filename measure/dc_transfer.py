"""Post-processing of the dc_transfer bench: endpoint fit, raw and corrected."""

import sys

import numpy as np

from . import records
from .linearity import RecordError, endpoint_errors, saturation_margin, worst

POINTS = 21


def main():
    inputs, codes, streams = records.read(records.folder() / "conversions.txt", POINTS)
    binary, first, second = records.split_stream(streams)
    corrected_errors = endpoint_errors(inputs, codes)
    binary_errors = endpoint_errors(inputs, binary)

    print(f"{'vin_v':>8} {'code':>5} {'binary':>6} {'e1':>3} {'e0':>3} {'error_lsb':>9} {'binary_error_lsb':>16}")
    for row in zip(inputs, codes, binary, first, second, corrected_errors, binary_errors):
        print("{:8.4f} {:5d} {:6d} {:3d} {:3d} {:9.3f} {:16.3f}".format(*row))

    print(f"endpoint_error_lsb = {abs(worst(corrected_errors)):.4f}")
    print(f"binary_endpoint_error_lsb = {abs(worst(binary_errors)):.4f}")
    print(f"saturation_margin_lsb = {saturation_margin(codes):.0f}")
    print(f"stream_mismatches = {int(np.sum(records.corrected(streams) != codes))}")
    print(f"subtracting_conversions = {int(np.sum(codes < binary))}")
    print(f"corrections_made = {int(np.sum(first + second != 1))}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"error: {error}")
