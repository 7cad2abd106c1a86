"""Three-parameter sine fit at a known frequency (IEEE 1241)."""

import dataclasses

import numpy as np

from .linearity import RecordError, as_record


@dataclasses.dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residuals: np.ndarray

    @property
    def worst_deviation(self):
        return float(np.max(np.abs(self.residuals)))

    @property
    def rms_residual(self):
        return float(np.sqrt(np.mean(self.residuals ** 2)))


def fit(samples, cycles_per_record):
    """Fit a cos(w n) + b sin(w n) + c, with w = 2 pi cycles / length."""
    samples = as_record(samples, "samples")
    if samples.size < 4:
        raise RecordError("a three-parameter fit needs four samples or more")
    phase = 2 * np.pi * cycles_per_record * np.arange(samples.size) / samples.size
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(samples.size)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    model = basis @ np.array([cosine, sine, offset])
    return SineFit(float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)), float(offset), samples - model)
