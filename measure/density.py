"""DNL and INL from the code density of a linear ramp."""

import numpy as np

from .linearity import RecordError, as_record

FULL = 1023


def ramp_linearity(codes, first=1, last=FULL - 1):
    """DNL and INL in LSB of codes first ... last, from a ramp that spans them with many hits a code.

    The end codes of the ramp collect everything beyond the range, so they are left out, and the INL
    is taken from the straight line through its ends.
    """
    codes = as_record(codes, "codes")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > FULL:
        raise RecordError("codes must be integers from 0 to 1023")
    if not 0 < first < last < FULL:
        raise RecordError(f"codes {first} to {last} are not inside the range")
    if codes.min() >= first or codes.max() <= last:
        raise RecordError("the ramp does not reach beyond both ends of the codes it is to measure")
    counts = np.bincount(codes.astype(int), minlength=FULL + 1)[first:last + 1].astype(float)
    if counts.mean() < 8:
        raise RecordError(f"{counts.mean():.1f} hits a code is too few for a density test")
    dnl = counts / counts.mean() - 1
    integral = np.concatenate(([0.0], np.cumsum(dnl)))
    inl = integral - np.linspace(integral[0], integral[-1], integral.size)
    return dnl, inl[1:]
