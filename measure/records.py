"""Conversion records that the benches write, and the raw decision stream."""

import os
import pathlib

import numpy as np

from .linearity import RecordError

FULL = 1023
STREAM_BITS = 12


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise RecordError("SIGNOFF_DIR is not set, so there is no run to read")
    return pathlib.Path(place)


def read(path, length):
    """Rows of 'index input code stream' as arrays, with exactly length rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing: the deck wrote no conversions")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line}' is not four numbers") from None
        if len(values) != 4 or not np.all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: '{line}' is not four finite numbers")
        rows.append(values)
    if len(rows) != length:
        raise RecordError(f"{path} holds {len(rows)} conversions where {length} were expected")
    index, inputs, codes, streams = np.array(rows).T
    if np.any(index != np.arange(length)):
        raise RecordError(f"{path} has its conversions out of order")
    for name, values, top in (("code", codes, FULL), ("stream", streams, 2 ** STREAM_BITS - 1)):
        if np.any(values != np.round(values)) or np.any(values < 0) or np.any(values > top):
            raise RecordError(f"{path} has a {name} that is no integer from 0 to {top}")
    return inputs, codes.astype(int), streams.astype(int)


def split_stream(stream):
    """(B, E1, E0) of a 12-bit frame D9 ... D0 E1 E0, sent MSB first."""
    stream = np.asarray(stream, dtype=int)
    return stream >> 2, (stream >> 1) & 1, stream & 1


def corrected(stream):
    binary, first, second = split_stream(stream)
    return np.minimum(FULL, binary + first + second)
