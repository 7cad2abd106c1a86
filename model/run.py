"""The real-number model in closed loop with the logic, run from its block parameters."""

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from measure import records
from measure.linearity import RecordError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "model_bench"

SAMPLE_RATE = 2.8e6 / 14
FULL_SCALE_PEAK = 0.8

LINES = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]
GROUPS = [f"b{bit}{half}" for bit in range(8, 0, -1) for half in "ab"] + ["b0", "bd"]
PARAMETERS = [
    "vref_v", "temperature_c", *[f"cap_{group}_ff" for group in GROUPS], "unit_cap_sigma_pct", "top_parasitic_ff",
    "comparator_offset_mv", "comparator_noise_mv", "comparator_integration_ns",
    "comparator_delay_ns", "comparator_regeneration_ns",
    "sampler_first_v", "sampler_step_v",
] + [f"sampler_error_mv_{point}" for point in range(11)] + [f"tau_{line}_ns" for line in LINES]

LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class ModelError(RuntimeError):
    pass


def read_parameters(path):
    """The 'name = value' lines of a parameter file; every parameter of the model must be there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the block runs wrote no parameters")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ModelError(f"{path}:{number}: '{line}' is not 'name = value'")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: '{line}' has no number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {match[1]} is not finite")
        found[match[1]] = value
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name] for name in PARAMETERS}


def convert(parameters, folder, stimulus, conversions, seed=1, **settings):
    """Runs the model and returns the inputs, codes and raw frames of its conversions."""
    if not BINARY.is_file():
        raise ModelError(f"{BINARY} is missing: run make model")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / f"conversions_{stimulus}.txt"
    arguments = [str(BINARY), f"+stimulus={stimulus}", f"+conversions={conversions}",
                 f"+record={record}", f"+seed={seed}"]
    if stimulus == "levels":
        levels = folder / "levels.txt"
        levels.write_text("".join(f"{value:.9f}\n" for value in settings["levels"]))
        arguments.append(f"+levels={levels}")
    elif stimulus == "sine":
        for name in ("amplitude_v", "frequency_hz", "phase_rad"):
            arguments.append(f"+{name}={settings[name]:.12g}")
    else:
        raise ModelError(f"unknown stimulus {stimulus}")
    arguments += [f"+{name}={value:.12g}" for name, value in parameters.items()]
    if record.exists():
        record.unlink()
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model stopped with {result.returncode}:\n{result.stdout}{result.stderr}")
    try:
        return records.read(record, conversions)
    except RecordError as error:
        raise ModelError(str(error)) from None


def sine(parameters, folder, length=4096, cycles=2039, level_dbfs=-1.0, seed=1):
    """A coherent sine record: its codes, raw frames and the number of cycles in it."""
    amplitude = FULL_SCALE_PEAK * 10 ** (level_dbfs / 20)
    _, codes, frames = convert(parameters, folder, "sine", length, seed=seed, amplitude_v=amplitude,
                               frequency_hz=SAMPLE_RATE * cycles / length, phase_rad=0.3)
    return codes, frames


def uncorrected(frames):
    """The code with the correction turned off: the binary code B plus the offset's one LSB."""
    binary, _, _ = records.split_stream(frames)
    return np.minimum(records.FULL, binary + 1)


def parameter_folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise ModelError("SIGNOFF_DIR is not set, so there is no run to work in")
    return pathlib.Path(place)
