"""Coherent spectrum of a code record with a fixed window: SNDR, SFDR and ENOB."""

import dataclasses

import numpy as np
from scipy.signal import windows

from .linearity import RecordError, as_record

# four-term Blackman-Harris; its main lobe spans 4 bins each side
WINDOW = "blackmanharris"
LOBE = 4


@dataclasses.dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    signal_bin: int

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def analyse(codes, cycles, expected_length=None):
    """Power spectrum of a coherently sampled record holding an odd, prime-to-length number of cycles."""
    codes = as_record(codes, "codes", expected_length)
    length = codes.size
    if length < 8 * LOBE or length & (length - 1):
        raise RecordError(f"a record of {length} samples is too short or not a power of two")
    if cycles <= LOBE or cycles >= length // 2 - LOBE or np.gcd(int(cycles), length) != 1:
        raise RecordError(f"{cycles} cycles in {length} samples is not a coherent, separable tone")
    window = windows.get_window(WINDOW, length, fftbins=True)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    power[:LOBE + 1] = 0

    lobe = slice(cycles - LOBE, cycles + LOBE + 1)
    signal = power[lobe].sum()
    rest = power.copy()
    rest[lobe] = 0
    noise = rest.sum()
    if signal <= 0 or noise <= 0:
        raise RecordError("the record has no tone, or no noise at all")

    # spurs are summed over a main lobe, as the tone is
    spans = np.convolve(rest, np.ones(2 * LOBE + 1), mode="same")
    return Spectrum(10 * np.log10(signal / noise), 10 * np.log10(signal / spans.max()), int(cycles))
