"""Writes doc/datasheet.rst and its plots from a sign-off run of signoff/nicmonsar.toml and the model."""

import csv
import datetime
import pathlib
import re
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import records  # noqa: E402
from measure.density import ramp_linearity  # noqa: E402
from measure.spectrum import WINDOW, analyse  # noqa: E402
from model import run  # noqa: E402
from scipy.signal import windows  # noqa: E402

ROOT = run.ROOT
DOC = ROOT / "doc"
CORNERS = ["tt", "slow", "fast"]
LENGTH = 4096
CYCLES = 2039
RAMP_CONVERSIONS = 65536

LOGIC_ROWS = {"logic_bench", "logic_reset", "stream_reassembly", "correction_adds_only"}
FLOW_ROWS = {"route_violations", "setup_slack", "hold_slack", "logic_power", "logic_recovery"}
MODEL_ROWS = {"sndr", "sfdr"}
EXTRACTED_ROWS = {"decision_time", "comparator_noise"}


class DatasheetError(RuntimeError):
    pass


def rows():
    """Every [[spec]] row, locked and the project's own, in the order of the files."""
    found = []
    for name in ("signoff/nicmonsar.limits.toml", "signoff/nicmonsar.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def values(run_folder):
    table = {}
    path = run_folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: give the folder of a whole sign-off run")
    with path.open() as file:
        for entry in csv.DictReader(file):
            table.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
    return table


def figures(log):
    """The 'name = number' lines of a bench's output."""
    found = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = re.match(r"^([a-z_0-9]+) = (-?[0-9.eE+-]+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def bench_log(run_folder, bench, corner):
    folder = run_folder / "spec" / bench / corner
    for name in ("command.log", "post.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{folder} holds no log of the {bench} bench")


def source(row):
    name = row["name"]
    if name in MODEL_ROWS:
        return "model"
    if name == "model_agreement":
        return "model and transistors"
    if name in LOGIC_ROWS:
        return "logic bench around the model, one run without corners"
    if name in FLOW_ROWS:
        return "routed logic, timed at slow and fast, power and recovery at tt"
    if name in EXTRACTED_ROWS:
        return "extracted comparator"
    if name == "bootstrap_voltage":
        return "bootstrap schematic"
    if name in ("settling_error", "msb_settling_used"):
        return "whole core, comparator, array and drivers extracted"
    return "transistors, comparator, array and drivers extracted, bootstraps schematic"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def cell(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude == 0 or magnitude >= 100:
        return f"{value:.0f}" if value == round(value) else f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 0.1:
        return f"{value:.3g}"
    return f"{value:.2g}"


def missed(row, value):
    return value is not None and (("min" in row and value < row["min"]) or ("max" in row and value > row["max"]))


def row_table(table):
    lines = [".. list-table:: every row of the specification and of the project, by corner",
             "   :header-rows: 1", "   :widths: 34 16 10 10 10 20", "",
             "   * - row", "     - limit", "     - tt", "     - slow", "     - fast", "     - source"]
    for row in rows():
        measured = table.get(row["name"], {})
        lines += [f"   * - {row['name']}: {row['about']}", f"     - {limit(row)}"]
        for corner in CORNERS:
            samples = [value for where, value in measured.items() if where.startswith(f"{corner} sample ")]
            value = max(samples, key=abs) if samples else measured.get(corner)
            text = cell(value) + (", **unmet**" if missed(row, value) else "")
            lines.append(f"     - {text}" + (f" (worst of {len(samples)} seeds)" if samples else ""))
        lines.append(f"     - {source(row)}")
    return "\n".join(lines)


def offset_bins():
    """The offset histogram of the mismatch sweep, as doc/characterisation.rst records it."""
    text = (DOC / "characterisation.rst").read_text()
    start = text.index(".. list-table:: offsets of the 100 seeds")
    block = text[start:].split("\n\n", 2)[1]
    entries = [line.strip().removeprefix("* ").removeprefix("- ").strip() for line in block.splitlines()
               if line.strip().startswith(("-", "*"))]
    if "seeds" not in entries:
        raise DatasheetError("the offset table of doc/characterisation.rst has no seeds row")
    split = entries.index("seeds")
    if entries[0] != "LSB":
        raise DatasheetError("the offset table of doc/characterisation.rst has no LSB row")
    bins = [float(value) for value in entries[1:split]]
    counts = [int(value) for value in entries[split + 1:]]
    if len(bins) != len(counts) or sum(counts) != 100:
        raise DatasheetError("the offset table of doc/characterisation.rst does not hold 100 seeds")
    return np.array(bins), np.array(counts)


def plot_spectrum(codes, corner, result, path):
    window = windows.get_window(WINDOW, LENGTH, fftbins=True)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) * run.SAMPLE_RATE / LENGTH / 1e3
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(frequency, power_db, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB below the tone)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"-1 dBFS at {run.SAMPLE_RATE * CYCLES / LENGTH / 1e3:.2f} kHz, {corner}: "
                   f"SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_linearity(dnl, inl, corner, path):
    codes = np.arange(1, 1 + dnl.size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    top.plot(codes, dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, linewidth=0.7)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"code density of a {RAMP_CONVERSIONS}-conversion ramp, model at {corner}", fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_sweeps(frequencies, by_frequency, levels, by_level, corner, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0))
    left.plot(frequencies, by_frequency, marker="o")
    left.set_xlabel("input frequency (kHz), -1 dBFS")
    left.set_ylabel("SNDR (dB)")
    right.plot(levels, by_level, marker="o")
    right.set_xlabel(f"input level (dBFS), {frequencies[-1]:.1f} kHz")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"model at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_settling(taus, corrected, plain, nominal, corner, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(taus, corrected, marker="o", label="corrected, B + E1 + E0")
    axes.plot(taus, plain, marker="s", label="correction off, B + 1")
    axes.axvline(nominal, color="grey", linestyle=":", label=f"b8 at {corner} ({nominal:.1f} ns)")
    axes.axhline(54, color="red", linewidth=0.8, label="SNDR row, 54 dB")
    axes.set_xlabel("time constant of the b8 and b7 steps (ns)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_offsets(bins, counts, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    axes.bar(bins, counts, width=0.45)
    axes.set_xlabel("mid-code offset (LSB), half-LSB bins")
    axes.set_ylabel("seeds")
    axes.set_title("offset over 100 mismatch seeds at tt, transistors (make mismatch)", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(run_folder, run_name):
    run_folder = pathlib.Path(run_folder).resolve()
    table = values(run_folder)
    if "sndr" not in table or not all(corner in table["sndr"] for corner in CORNERS):
        raise DatasheetError("the run holds no sndr figure at every corner")
    worst = min(CORNERS, key=lambda corner: table["sndr"][corner])
    parameters = run.read_parameters(run_folder / "spec" / "model" / worst / "parameters.txt")
    work = ROOT / "build" / "datasheet"

    codes, frames = run.sine(parameters, work, LENGTH, CYCLES)
    spectrum = analyse(codes, CYCLES, LENGTH)
    plot_spectrum(codes, worst, spectrum, DOC / "datasheet_spectrum.png")

    ramp = np.linspace(-0.86, 0.86, RAMP_CONVERSIONS)
    _, ramp_codes, _ = run.convert(parameters, work, "levels", RAMP_CONVERSIONS, levels=ramp)
    dnl, inl = ramp_linearity(ramp_codes)
    plot_linearity(dnl, inl, worst, DOC / "datasheet_linearity.png")

    cycles = [101, 509, 1021, 1531, 2039]
    by_frequency = [analyse(run.sine(parameters, work, LENGTH, count)[0], count, LENGTH).sndr_db
                    for count in cycles]
    levels = [-40, -30, -20, -10, -6, -3, -1]
    by_level = [analyse(run.sine(parameters, work, LENGTH, CYCLES, level)[0], CYCLES, LENGTH).sndr_db
                for level in levels]
    frequencies = [run.SAMPLE_RATE * count / LENGTH / 1e3 for count in cycles]
    plot_sweeps(frequencies, by_frequency, levels, by_level, worst, DOC / "datasheet_sweeps.png")

    nominal = parameters["tau_b8_ns"]
    taus = np.linspace(10, 70, 13)
    corrected, plain = [], []
    for tau in taus:
        changed = dict(parameters, tau_b8_ns=tau, tau_b7_ns=tau * parameters["tau_b7_ns"] / nominal)
        sweep_codes, sweep_frames = run.sine(changed, work, LENGTH, CYCLES)
        corrected.append(analyse(sweep_codes, CYCLES, LENGTH).sndr_db)
        plain.append(analyse(run.uncorrected(sweep_frames), CYCLES, LENGTH).sndr_db)
    plot_settling(taus, corrected, plain, nominal, worst, DOC / "datasheet_settling.png")

    bins, counts = offset_bins()
    plot_offsets(bins, counts, DOC / "datasheet_offset.png")

    template = (DOC / "datasheet.rst.in").read_text()
    logic = figures(bench_log(run_folder, "flow", "tt"))
    for name in ("logic_power_uw", "logic_power_counted_once_uw", "clock_tree_power_uw", "logic_power_floor_uw",
                 "logic_power_test_uw"):
        if name not in logic:
            raise DatasheetError(f"the flow bench printed no {name}")
    analog = table["power"]["tt"]
    enob = (table["sndr"]["tt"] - 1.76) / 6.02
    total = analog + logic["logic_power_uw"]
    walden = total * 1e-6 / (2 ** enob * run.SAMPLE_RATE) * 1e15
    walden_analog = analog * 1e-6 / (2 ** enob * run.SAMPLE_RATE) * 1e15
    model_figures = figures(bench_log(run_folder, "model", worst))
    text = template.format(
        run=run_name, date=datetime.date.today().isoformat(), worst=worst,
        rows=row_table(table),
        sndr_worst=table["sndr"][worst], sndr_tt=table["sndr"]["tt"], enob_tt=enob,
        sndr_plain=model_figures.get("sndr_without_correction_db", float("nan")),
        analog_uw=analog, logic_uw=logic["logic_power_uw"], logic_once_uw=logic["logic_power_counted_once_uw"],
        clock_tree_uw=logic["clock_tree_power_uw"], floor_uw=logic["logic_power_floor_uw"],
        test_uw=logic["logic_power_test_uw"], total_uw=total, walden_fj=walden, walden_analog_fj=walden_analog,
        dnl_max=np.max(np.abs(dnl)), inl_max=np.max(np.abs(inl)),
        spectrum_sndr=spectrum.sndr_db, spectrum_sfdr=spectrum.sfdr_db,
        tau_b8=nominal, tau_b7=parameters["tau_b7_ns"],
        parameters="\n".join(f"   * - ``{name}``\n     - {value:.4g}" for name, value in parameters.items()),
    )
    (DOC / "datasheet.rst").write_text(text)
    print(f"doc/datasheet.rst written from {run_folder} (worst corner {worst})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m characterisation.datasheet RUN_FOLDER 'RUN NAME'")
    try:
        main(sys.argv[1], sys.argv[2])
    except (DatasheetError, run.ModelError, records.RecordError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
