"""Static transfer: the endpoint-fit line and the distance of each code from it."""

import numpy as np


class RecordError(ValueError):
    pass


def as_record(values, name, length=None):
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise RecordError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(record)):
        raise RecordError(f"{name} holds a value that is not a finite number")
    if length is not None and record.size != length:
        raise RecordError(f"{name} has {record.size} values where {length} were expected")
    return record


def endpoint_errors(inputs, codes):
    """Each code less the straight line through the first and last points, in LSB."""
    inputs = as_record(inputs, "inputs")
    codes = as_record(codes, "codes", inputs.size)
    if inputs.size < 3:
        raise RecordError("an endpoint fit needs three points or more")
    if inputs[-1] == inputs[0]:
        raise RecordError("the end inputs are equal, so the endpoint line has no slope")
    slope = (codes[-1] - codes[0]) / (inputs[-1] - inputs[0])
    return codes - (codes[0] + slope * (inputs - inputs[0]))


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = as_record(errors, "errors")
    return float(errors[np.argmax(np.abs(errors))])


def saturation_margin(codes, full=1023):
    """Codes left between the lowest and highest code and the ends of the range."""
    codes = as_record(codes, "codes")
    return float(min(codes.min(), full - codes.max()))
