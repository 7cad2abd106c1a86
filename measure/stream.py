"""The test stream as a tester frames it, from the logic bench's conversion records."""

import math
import pathlib
import sys

from . import records
from .linearity import RecordError

CYCLES = 14
FRAME = slice(1, 1 + records.STREAM_BITS)


def read(path):
    """Rows of 'conversion input_lsb code tst_en bits', the bits being tst_out in the 14 cycles after
    the conversion's eoc."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing: the bench wrote no conversions")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        where = f"{path}:{number}: '{line}'"
        if len(words) != 5:
            raise RecordError(f"{where} is not five fields")
        index, value, code, tst_en, bits = words
        try:
            index, value, code, tst_en = int(index), float(value), int(code), int(tst_en)
        except ValueError:
            raise RecordError(f"{where} has a field that is no number") from None
        if index != len(rows):
            raise RecordError(f"{where} is out of order")
        if not math.isfinite(value):
            raise RecordError(f"{where} has an input that is not finite")
        if not 0 <= code <= records.FULL:
            raise RecordError(f"{where} has a code outside 0 to {records.FULL}")
        if tst_en not in (0, 1):
            raise RecordError(f"{where} has a tst_en that is neither 0 nor 1")
        if len(bits) != CYCLES or set(bits) - {"0", "1"}:
            raise RecordError(f"{where} does not hold {CYCLES} tst_out bits")
        rows.append((value, code, tst_en, bits))
    if not rows:
        raise RecordError(f"{path} holds no conversions")
    return rows


def frames(rows):
    """(code, frame) of every conversion that has a frame; tst_en is sampled at eoc, so a frame is
    whole or absent."""
    return [(code, int(bits[FRAME], 2)) for _, code, tst_en, bits in rows if tst_en]


def figures(rows):
    framed = frames(rows)
    mismatches = sum(int(records.corrected(frame)) != code for code, frame in framed)
    subtracting = sum(code < frame >> 2 for code, frame in framed)
    return {"frames": len(framed), "stream_mismatches": mismatches, "subtracting_conversions": subtracting}


def main(paths):
    if not paths:
        raise RecordError("no record given")
    total = {}
    for path in paths:
        for name, value in figures(read(path)).items():
            total[name] = total.get(name, 0) + value
    for name, value in total.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        sys.exit(f"error: {error}")
