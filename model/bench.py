"""The model bench: block runs at the corner, then a -1 dBFS sine near Nyquist through the model."""

import subprocess
import sys

from measure.linearity import RecordError
from measure.spectrum import analyse

from . import run

LENGTH = 4096
CYCLES = 2039


def block_parameters(folder):
    """Runs the block simulations of the corner and reads the parameters that they wrote."""
    result = subprocess.run([sys.executable, "-m", "model.parameters"], cwd=run.ROOT,
                            capture_output=True, text=True)
    (folder / "parameters.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise run.ModelError(f"the block runs failed:\n{result.stdout}{result.stderr}")
    return run.read_parameters(folder / "parameters.txt")


def main():
    folder = run.parameter_folder()
    parameters = block_parameters(folder)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")

    codes, frames = run.sine(parameters, folder, LENGTH, CYCLES)
    corrected = analyse(codes, CYCLES, LENGTH)
    plain = analyse(run.uncorrected(frames), CYCLES, LENGTH)

    print(f"sndr_db = {corrected.sndr_db:.3f}")
    print(f"sfdr_db = {corrected.sfdr_db:.3f}")
    print(f"enob = {corrected.enob:.3f}")
    print(f"sndr_without_correction_db = {plain.sndr_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (run.ModelError, RecordError) as error:
        sys.exit(f"error: {error}")
