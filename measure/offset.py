"""Post-processing of the offset bench: the mid-code transition, to half an LSB."""

import sys

from . import records
from .linearity import RecordError

# the transition from 511 to 512 lies at zero input, so the two codes are 512 and 511
IDEAL_MEAN = 511.5


def main():
    inputs, codes, _ = records.read(records.folder() / "conversions.txt", 2)
    if not inputs[0] > 0 > inputs[1]:
        raise RecordError(f"the inputs {inputs[0]:.3g} V and {inputs[1]:.3g} V do not straddle zero")
    offset = IDEAL_MEAN - codes.mean()
    print(f"codes: {codes[0]} {codes[1]}")
    print(f"signed_offset_lsb = {offset:.2f}")
    print(f"offset_lsb = {abs(offset):.2f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"error: {error}")
