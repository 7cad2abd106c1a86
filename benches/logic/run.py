"""Logic bench: sar_logic in closed loop with the real-number model (Verilator) in continuous
conversions and in the two modes (channel changes, power-down and resets at scripted and drawn
instants), its reset test (Icarus), and replays in Icarus of runs with tst_en low and high and of
a power-down, all built from the sources in the run folder."""

import argparse
import os
import pathlib
import random
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import stream  # noqa: E402
from measure.linearity import RecordError  # noqa: E402
from model.run import ModelError, read_parameters  # noqa: E402

HERE = ROOT / "benches" / "logic"
DESIGN = [ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.v"]
MODEL = ROOT / "model" / "adc_model.sv"
CASES = sorted((ROOT / "tests" / "cases").glob("logic_*.txt"))
VERILATOR_LINT = ["-Wall", "-Wno-DECLFILENAME", "-Wno-BLKSEQ", "-Wno-PROCASSINIT", "-Wno-UNUSEDSIGNAL",
                  "-Wno-ZERODLY", "-Wno-SYNCASYNCNET"]

# the case whose inputs, with tst_en held low and held high, give the traces that Icarus replays and
# takes its activity from
TRACE_CASE = "logic_noise"

# both ends, the clamps and mid-scale, in LSB
FIXED_INPUTS = [-600.0, -511.6, -511.2, -510.7, -0.6, -0.3, 0.3, 0.8,
                509.9, 510.4, 510.6, 511.3, 511.9, 600.0]
SPAN = 515.0
FOCUS_WIDTH = 1.5
TOGGLE_CHANCE = 0.35

SETTINGS = ["seed", "conversions", "margin_lsb", "focus_step_lsb", "least_binary_errors"]
SETTING = re.compile(r"^([a-z_0-9]+) = (\S+)$")
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?\d+)$")
BENCH_FIGURES = ["failures", "checks", "conversions", "corrections_made", "binary_wrong"]
MODES_FIGURES = ["failures", "checks", "conversions", "channel1_conversions", "parks", "parks_at_eoc", "wakeups",
                 "wake_conversions", "frames_across", "frames_across_512", "resets_parked", "cut_conversions"]


class BenchError(RuntimeError):
    pass


def run(arguments, log, cwd):
    result = subprocess.run([str(word) for word in arguments], cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
        raise BenchError(f"{pathlib.Path(str(arguments[0])).name} stopped with {result.returncode}:\n{tail}")
    return result.stdout


def build(folder):
    binary = folder / "logic_bench"
    modes = folder / "modes_bench"
    vvp = folder / "reset_test.vvp"
    replay = folder / "replay.vvp"
    shutil.rmtree(folder / "verilator", ignore_errors=True)
    shutil.rmtree(folder / "verilator_modes", ignore_errors=True)
    for old in (binary, modes, vvp, replay):
        old.unlink(missing_ok=True)

    # the design alone, with every warning; the waivers above are for the benches
    run(["verilator", "--lint-only", "-Wall", "--top-module", "sar_logic", *DESIGN], folder / "lint.log", folder)
    run(["verilator", "--binary", "--timing", "-O2", "-j", "2", *VERILATOR_LINT, f"-I{HERE}",
         "--top-module", "logic_bench", "-Mdir", folder / "verilator", "-o", "../logic_bench",
         HERE / "logic_bench.sv", MODEL, *DESIGN], folder / "verilator.log", folder)
    run(["verilator", "--binary", "--timing", "-O2", "-j", "2", *VERILATOR_LINT, f"-I{HERE}",
         "--top-module", "modes_bench", "-Mdir", folder / "verilator_modes", "-o", "../modes_bench",
         HERE / "modes_bench.sv", MODEL, *DESIGN], folder / "verilator_modes.log", folder)
    run(["iverilog", "-g2012", "-o", vvp, "-s", "reset_test", HERE / "reset_test.sv", *DESIGN],
        folder / "iverilog.log", folder)
    run(["iverilog", "-g2012", "-o", replay, "-s", "replay_bench", HERE / "replay_bench.sv", *DESIGN],
        folder / "iverilog_replay.log", folder)
    for made in (binary, modes, vvp, replay):
        if not made.is_file():
            raise BenchError(f"the build made no {made}")
    return binary, modes, vvp, replay


def read_settings(path):
    found = {}
    for line in path.read_text().splitlines():
        match = SETTING.match(line.strip())
        if match and match[1] in SETTINGS:
            found[match[1]] = float(match[2])
    missing = [name for name in SETTINGS if name not in found]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return found


def inputs(settings):
    """Inputs in LSB and the conversions in which tst_en toggles, from the case's seed."""
    generator = random.Random(int(settings["seed"]))
    count = int(settings["conversions"])
    step = settings["focus_step_lsb"]
    values = list(FIXED_INPUTS)
    while len(values) < count:
        if step > 0 and len(values) % 2:
            # a binary code step: B goes from 64 k - 1 to 64 k at 64 k - 511 LSB
            place = generator.randrange(1, int(1024 / step)) * step - 511.0
            values.append(place + generator.uniform(-FOCUS_WIDTH, FOCUS_WIDTH))
        else:
            values.append(generator.uniform(-SPAN, SPAN))
    toggles = [generator.random() < TOGGLE_CHANCE for _ in values]
    return values[:count], toggles[:count]


def convert(binary, folder, case, trace=None, test=False):
    """Runs a case; with a trace, tst_en stays low (or, with test, rises in the first conversion and
    stays high) and the stimulus is not judged for coverage."""
    name = case.stem if trace is None else f"{case.stem}_{'test_' if test else ''}trace"
    parameters = read_parameters(case)
    settings = read_settings(case)
    values, toggles = inputs(settings)
    if trace is not None:
        toggles = [test] + [False] * (len(values) - 1)
    stimulus = folder / f"{name}_inputs.txt"
    record = folder / f"{name}_record.txt"
    stimulus.write_text("".join(f"{value:.6f} {int(toggle)}\n" for value, toggle in zip(values, toggles)))
    record.unlink(missing_ok=True)

    arguments = [binary, f"+inputs={stimulus}", f"+record={record}", f"+margin_lsb={settings['margin_lsb']}",
                 f"+seed={int(settings['seed'])}"]
    arguments += [f"+{key}={value:.12g}" for key, value in parameters.items()]
    if trace is not None:
        trace.unlink(missing_ok=True)
        arguments.append(f"+trace={trace}")
    output = run(arguments, folder / f"{name}.log", folder)

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in BENCH_FIGURES:
            figures[match[1]] = int(match[2])
        elif line.startswith("FAIL"):
            print(f"{name}: {line}")
    missing = [figure for figure in BENCH_FIGURES if figure not in figures]
    if missing:
        raise BenchError(f"{name}: the bench printed no {', '.join(missing)}")

    rows = stream.read(record)
    if len(rows) != len(values):
        raise BenchError(f"{record} holds {len(rows)} conversions where {len(values)} were expected")
    figures.update(stream.figures(rows))
    if trace is not None:
        print(f"{name}, a test condition and not a circuit figure: {figures['conversions']} conversions "
              f"with tst_en {'high' if test else 'low'}, {figures['frames']} frames, "
              f"{figures['failures']} failed of {figures['checks']} checks")
        return figures

    # the stimulus itself: both clamps, frames present and absent, the MSB errors where asked for
    codes = [code for _, code, _, _ in rows]
    enabled = [tst_en for _, _, tst_en, _ in rows]
    coverage = {
        "no conversion clamped at 0": 0 in codes,
        "no conversion clamped at 1023": 1023 in codes,
        "tst_en never rose between eocs": any(b > a for a, b in zip(enabled, enabled[1:])),
        "tst_en never fell between eocs": any(b < a for a, b in zip(enabled, enabled[1:])),
        f"binary code wrong fewer than {int(settings['least_binary_errors'])} times":
            figures["binary_wrong"] >= settings["least_binary_errors"],
    }
    for message, held in coverage.items():
        figures["checks"] += 1
        if not held:
            figures["failures"] += 1
            print(f"{name}: FAIL {message}")

    print(f"{name}, a test condition and not a circuit figure: {figures['conversions']} conversions, {figures['frames']} frames, "
          f"{figures['corrections_made']} corrected, binary code alone wrong in {figures['binary_wrong']}, "
          f"{figures['failures']} failed of {figures['checks']} checks")
    return figures


def convert_modes(binary, folder, case, trace):
    """The two modes around the model with the case's parameters; writes the trace of a power-down."""
    parameters = read_parameters(case)
    settings = read_settings(case)
    trace.unlink(missing_ok=True)
    arguments = [binary, f"+margin_lsb={settings['margin_lsb']}", f"+seed={int(settings['seed'])}", f"+trace={trace}"]
    arguments += [f"+{key}={value:.12g}" for key, value in parameters.items()]
    output = run(arguments, folder / "modes.log", folder)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in MODES_FIGURES:
            figures[match[1]] = int(match[2])
        elif line.startswith("FAIL"):
            print(f"modes: {line}")
    missing = [figure for figure in MODES_FIGURES if figure not in figures]
    if missing:
        raise BenchError(f"modes: the bench printed no {', '.join(missing)}")
    print(f"modes, a test condition and not a circuit figure: {figures['conversions']} conversions "
          f"({figures['channel1_conversions']} of channel 1), {figures['parks']} power-downs "
          f"({figures['parks_at_eoc']} entered at an eoc), {figures['wakeups']} wake-ups, "
          f"{figures['wake_conversions']} first conversions after a wake-up, {figures['frames_across']} frames "
          f"across a power-down ({figures['frames_across_512']} of code 512), {figures['resets_parked']} resets "
          f"while parked, {figures['cut_conversions']} conversions cut, "
          f"{figures['failures']} failed of {figures['checks']} checks")
    return figures


def reset_test(vvp, folder):
    output = run(["vvp", "-n", vvp], folder / "reset_test.log", folder)
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] == "reset_unknown_outputs":
            return int(match[2])
    raise BenchError("the reset test printed no reset_unknown_outputs")


def replay(vvp, folder, trace):
    """Icarus replays the Verilator run's inputs into the same logic and compares every output a
    nanosecond before each clock edge."""
    output = run(["vvp", "-n", vvp, f"+trace={trace}"], folder / f"replay_{trace.stem}.log", folder)
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in ("samples", "mismatches"):
            found[match[1]] = int(match[2])
        elif line.startswith("mismatch"):
            print(f"replay: {line}")
    if len(found) != 2 or found["samples"] == 0:
        raise BenchError("the replay printed no samples and mismatches")
    print(f"replay in Icarus: {found['mismatches']} of {found['samples']} output samples differ from Verilator's")
    return found["mismatches"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", type=pathlib.Path,
                        help=f"write the trace of the {TRACE_CASE} inputs with tst_en low to this file")
    parser.add_argument("--test-trace", type=pathlib.Path,
                        help=f"write the trace of the {TRACE_CASE} inputs with tst_en high to this file")
    parser.add_argument("--powerdown-trace", type=pathlib.Path,
                        help="write the trace of the modes bench up to the end of a stretch of its first power-down")
    options = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not CASES:
        raise BenchError("tests/cases holds no logic_*.txt")
    trace_cases = [case for case in CASES if case.stem == TRACE_CASE]
    if not trace_cases:
        raise BenchError(f"tests/cases holds no {TRACE_CASE}.txt for the trace")

    binary, modes_binary, vvp, replay_vvp = build(folder)

    total = {}
    for case in CASES:
        for name, value in convert(binary, folder, case).items():
            total[name] = total.get(name, 0) + value

    mismatches = 0
    for test, given, default in ((False, options.trace, "trace.txt"), (True, options.test_trace, "test_trace.txt")):
        trace = given.resolve() if given else folder / default
        trace.parent.mkdir(parents=True, exist_ok=True)
        for name, value in convert(binary, folder, trace_cases[0], trace, test).items():
            total[name] = total.get(name, 0) + value
        mismatches += replay(replay_vvp, folder, trace)
        print(f"trace in {trace}")
    powerdown_trace = (options.powerdown_trace or folder / "powerdown_trace.txt").resolve()
    powerdown_trace.parent.mkdir(parents=True, exist_ok=True)
    modes = convert_modes(modes_binary, folder, trace_cases[0], powerdown_trace)
    modes_mismatches = replay(replay_vvp, folder, powerdown_trace)
    print(f"trace in {powerdown_trace}")
    mismatches += modes_mismatches
    total["failures"] += mismatches + modes["failures"]
    total["checks"] += modes["checks"]

    unknown = reset_test(vvp, folder)

    for name in ("failures", "stream_mismatches", "subtracting_conversions"):
        print(f"{name} = {total[name]}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"replay_mismatches = {mismatches}")
    print(f"modes_failures = {modes['failures']}")
    for name in ("channel1_conversions", "parks", "wakeups", "wake_conversions", "frames_across_512", "resets_parked"):
        print(f"modes_{name} = {modes[name]}")
    for name in ("conversions", "frames", "checks", "corrections_made"):
        print(f"{name} = {total[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, RecordError, OSError) as error:
        sys.exit(f"error: {error}")
