"""The agreement bench: the model and the transistors convert the 21 DC inputs of dc_transfer."""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

from measure import records
from measure.linearity import RecordError

from . import run
from .bench import block_parameters

POINTS = 21
BENCHES = run.ROOT / "benches"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise run.ModelError(f"{name} is not set, so the corner's netlist is unknown")
    return value


def transistor_deck():
    """dc_transfer with its harness, taking the corner's models and blocks from signoff's files."""
    harness = (BENCHES / "harness.sp").read_text()
    if ".include core.inc\n" not in harness:
        raise run.ModelError("the harness no longer includes core.inc, so the blocks cannot be swapped")
    harness = harness.replace(".include core.inc\n",
                              f".include {environment('SIGNOFF_NETLIST')}\n"
                              f".include {run.ROOT / 'cells' / 'adc_core.sp'}\n")
    harness = harness.replace("$ROOT", str(run.ROOT))

    deck = (BENCHES / "dc_transfer.sp").read_text()
    title, body = deck.split("\n", 1)
    included = (".include harness.sp\n", ".include idle_channel.inc\n", ".include conversions.inc\n")
    if any(line not in body for line in included):
        raise run.ModelError("dc_transfer no longer includes harness.sp, idle_channel.inc and conversions.inc")
    body = body.replace(".include harness.sp\n", harness)
    body = body.replace(".include idle_channel.inc\n", (BENCHES / "idle_channel.inc").read_text())
    body = body.replace(".include conversions.inc\n", (BENCHES / "conversions.inc").read_text())
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    return f"{title}\n{header}\n.option method=gear reltol=1e-3\n{body}"


def transistors(folder):
    """Runs the whole converter on transistors and returns its inputs and codes."""
    kit = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "transistors.sp").write_text(transistor_deck())
    conversions = folder / "conversions.txt"
    if conversions.exists():
        conversions.unlink()
    result = subprocess.run(["ngspice", "-b", "transistors.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / "transistors.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise run.ModelError(f"the transistor run failed, see {folder / 'transistors.log'}")
    inputs, codes, _ = records.read(conversions, POINTS)
    return inputs, codes


def main():
    folder = run.parameter_folder()
    # the transistors at a corner carry no mismatch, so the model takes the group capacitances
    # of the same netlist and draws no unit of its own
    parameters = dict(block_parameters(folder), unit_cap_sigma_pct=0.0)
    inputs, measured = transistors(folder)
    _, modelled, _ = run.convert(parameters, folder, "levels", POINTS, levels=inputs)

    difference = modelled - measured
    print(f"{'vin_v':>8} {'transistors':>11} {'model':>6} {'difference':>10}")
    for row in zip(inputs, measured, modelled, difference):
        print("{:8.4f} {:11d} {:6d} {:10d}".format(*row))
    print(f"max_difference_lsb = {np.max(np.abs(difference)):.0f}")
    print(f"mean_difference_lsb = {np.mean(difference):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (run.ModelError, RecordError) as error:
        sys.exit(f"error: {error}")
