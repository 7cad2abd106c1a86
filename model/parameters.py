"""Block simulations that give the real-number model its parameters at the corner that signoff sets."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# a dac step whose relative error at the decision is below this is not resolved by the transient
RESOLUTION = 1e-6

UNITS = 512
GROUPS = [f"b{bit}{half}" for bit in range(8, 0, -1) for half in "ab"] + ["b0", "bd"]
STEPS = {"b8": 256, "b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bd": 1}
OVERDRIVES = {"100": 100e-3, "10": 10e-3, "1": 1e-3, "0p1": 0.1e-3}
SAMPLER_POINTS = 11
SAMPLER_FIRST = -0.8
SAMPLER_STEP = 0.16
MISMATCH_UNITS = 64

NAMES = [
    "vref_v", "temperature_c", *[f"cap_{group}_ff" for group in GROUPS], "array_cap_ff", "unit_cap_sigma_pct",
    "dac_gain", "top_parasitic_ff",
    *[f"tau_{step}_ns" for step in STEPS],
    "comparator_offset_mv", "comparator_noise_mv", "comparator_integration_ns", "comparator_delay_ns",
    "comparator_regeneration_ns", "sampler_offset_mv", "sampler_gain", "sampler_c2_per_v", "sampler_c3_per_v2",
    "sampler_first_v", "sampler_step_v", *[f"sampler_error_mv_{point}" for point in range(SAMPLER_POINTS)],
]


class SimulationError(Exception):
    pass


# ngspice output

_FATAL = re.compile(
    r"^\s*error\b|failed!|timestep too small|simulation\(s\) aborted|no such command|unable to open|"
    r"could not find|undefined parameter|^\s*too (few|many) parameters|is not a valid|fatal",
    re.IGNORECASE,
)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source="ngspice"):
    """The named figures of an ngspice log, each printed exactly once as a finite number."""
    problems = [line.strip() for line in text.splitlines() if _FATAL.search(line)]
    if problems:
        raise SimulationError(f"{source}: {problems[0]}" + f" (and {len(problems) - 1} more)" * (len(problems) > 1))
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match[1] not in wanted:
            continue
        name, word = match[1], match[2]
        if name in found:
            raise SimulationError(f"{source}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{source}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} = {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    return found


class Corner:
    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
            self.vref = float(environment["SIGNOFF_VREF"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.kit = Path(environment["PDK_ROOT"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this from a signoff command bench") from None
        except ValueError as error:
            raise SimulationError(f"a corner setting is not a number: {error}") from None
        for path in (self.header, self.netlist, self.kit / STANDARD_CELLS, self.kit / SPICEINIT):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def run(self, deck, names, **fields):
        """Fill in a template from model/decks, run it in the corner's folder, and read its figures."""
        text = (DECKS / f"{deck}.sp").read_text()
        fields = {
            "HEADER": self.header, "NETLIST": self.netlist, "STDCELL": self.kit / STANDARD_CELLS,
            "CORE": ROOT / "cells/adc_core.sp", **fields,
        }
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        if leftover := re.search(r"@[A-Z_]+@", text):
            raise SimulationError(f"{deck}.sp: {leftover[0]} was not filled in")
        path = self.folder / f"{deck}.sp"
        path.write_text(text)
        shutil.copyfile(self.kit / SPICEINIT, self.folder / ".spiceinit")

        # the .spiceinit beside the deck is the one meant, so signoff's own is kept out of the way
        environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
        environment["PDK"] = "ihp-sg13g2"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[deck] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        (self.folder / f"{deck}.log").write_text(result.stdout)
        if result.returncode != 0:
            raise SimulationError(f"{deck}.sp: ngspice exited with {result.returncode}, see {deck}.log")
        return read_figures(result.stdout, names, f"{deck}.sp")


# fits

def settling_tau(interval, size, error, resolution=RESOLUTION):
    """Time constant that leaves the error at the decision, and whether it was clamped."""
    if size == 0:
        raise SimulationError("a dac step of zero size")
    ratio = abs(error) / abs(size)
    if ratio >= 1:
        raise SimulationError(f"a dac step is off by {ratio:.3g} of itself at the decision")
    if ratio < resolution:
        return interval / math.log(1 / resolution), True
    return interval / math.log(1 / ratio), False


def worst(values):
    return max(values)


def line_slope(x, y):
    """Least-squares slope and intercept of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise SimulationError("a line needs two distinct abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def sampler_fit(inputs, held):
    """offset, gain, c2 and c3 of held = offset + gain (v + c2 v^2 + c3 v^3), by least squares."""
    inputs, held = np.asarray(inputs, float), np.asarray(held, float)
    if len(inputs) < 4 or len(np.unique(inputs)) < 4:
        raise SimulationError("a cubic fit needs four distinct inputs")
    basis = np.vander(inputs, 4, increasing=True)
    (offset, gain, second, third), *_ = np.linalg.lstsq(basis, held, rcond=None)
    if gain == 0:
        raise SimulationError("the sampler has no gain")
    return float(offset), float(gain), float(second / gain), float(third / gain)


# blocks

def capacitances(corner):
    """Each group's capacitance into the top plate, on the netlist of the corner (extracted once drawn)."""
    arrays = []
    for group in GROUPS:
        plates = " ".join(f"drive_{group}" if other == group else "0" for other in GROUPS)
        arrays += [f"vdrive_{group} drive_{group} 0 dc 0 ac 1", f"vtop_{group} top_{group} 0 dc 0 ac 0",
                   f"xarray_{group} top_{group} {plates} 0 cdac"]
    names = [f"cap_{group}_ff" for group in GROUPS]
    prints = [f"let {name} = real(imag(i(vtop_{group})) / omega * 1e15)\nprint {name}"
              for name, group in zip(names, GROUPS)]
    figures = corner.run("capacitance", names, ARRAYS="\n".join(arrays), PRINTS="\n".join(prints))
    if any(figures[name] <= 0 for name in names):
        raise SimulationError("capacitance.sp: a group's capacitance is not positive")
    figures["array_cap_ff"] = sum(figures[name] for name in names)
    return figures


def mismatch_active(header_text):
    return any(re.match(r"\s*\.lib\s+\S*cornerCAP\.lib\s+\S*_mismatch\s*$", line, re.IGNORECASE)
               for line in header_text.splitlines())


def unit_geometry(netlist_text):
    """Width and length in um of the cdac's b0 unit."""
    inside = re.search(r"(?ims)^\.subckt\s+cdac\s.*?^\.ends", netlist_text)
    if not inside:
        raise SimulationError("the netlist has no cdac")
    unit = re.search(r"(?im)^x\S+\s+top\s+b0\s+cap_cmim\s+(.*)$", inside[0])
    if not unit:
        raise SimulationError("the cdac has no b0 unit of cap_cmim")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*([\d.]+)u\b", unit[1]))
    if set(sizes) != {"w", "l"}:
        raise SimulationError(f"the b0 unit's size is not in um: {unit[0].strip()}")
    return float(sizes["w"]), float(sizes["l"])


def kit_unit_sigma(library_text, width_um, length_um):
    """Relative sigma in % of one cap_cmim from the kit's mismatch library.

    The library scales each capacitor by 1 + (agauss(1, A, 1) - 1) / sqrt(w l / um2), so the
    relative sigma is A / sqrt(w l / um2), and it applies to the area and edge parts alike.
    """
    cell = re.search(r"(?ims)^\.subckt\s+cap_cmim\b.*?^\.ends", library_text)
    if not cell:
        raise SimulationError("the kit's mismatch library has no cap_cmim")
    draw = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([\d.eE+-]+)\s*,", cell[0])
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", cell[0].replace(" ", ""))
    if not draw or not scale:
        raise SimulationError("the kit's cap_cmim mismatch is not of the form that this formula reads")
    return 100 * float(draw[1]) / math.sqrt(width_um * length_um)


def unit_sigma(corner):
    """Unit capacitor sigma in %, and how it was found."""
    width, length = unit_geometry(corner.netlist.read_text())
    header = corner.header.read_text()
    if mismatch_active(header):
        units = "\n".join(f"vunit{index} unit{index} 0 dc 0 ac 1\nxunit{index} unit{index} 0 cap_cmim w={width}u l={length}u"
                          for index in range(MISMATCH_UNITS))
        prints = "\n".join(f"let unit_{index}_ff = real(-imag(i(vunit{index})) / omega * 1e15)\nprint unit_{index}_ff"
                           for index in range(MISMATCH_UNITS))
        names = [f"unit_{index}_ff" for index in range(MISMATCH_UNITS)]
        figures = corner.run("unit_mismatch", names, UNITS=units, PRINTS=prints)
        values = np.array([figures[name] for name in names])
        if np.ptp(values) == 0:
            raise SimulationError("unit_mismatch.sp: 64 units came out equal although the header loads mismatch models")
        return float(100 * values.std(ddof=1) / values.mean()), f"simulated over {MISMATCH_UNITS} units"
    library = re.search(r"(?im)^\s*\.lib\s+(\S*)cornerCAP\.lib\s", header)
    if not library:
        raise SimulationError("the header loads no cornerCAP.lib")
    path = Path(library[1]) / "capacitors_mod_mismatch.lib"
    sigma = kit_unit_sigma(path.read_text(), width, length)
    return sigma, (f"estimated: the header loads no mismatch models, so it is read from {path.name} "
                   f"for a {width} um x {length} um unit")


def settling(corner, capacitance):
    """Each step's time constant, and the top-plate parasitic from the settled b8 step.

    A b8 step moves the held difference by vref (C_b8a + C_b8b) / (Ctot + Cp), where the group
    capacitances are those into the top plate, so Cp is what the settled step leaves over Ctot.
    """
    names = ["interval"] + [f"{conversion}_{step}_{part}" for conversion in ("ones", "zeros")
                            for step in STEPS for part in ("size", "error")]
    figures = corner.run("settling", names)
    interval = figures["interval"]
    ideal_lsb = corner.vref / UNITS

    # a step far from its weight means a wrong drive, not a slow one
    for conversion in ("ones", "zeros"):
        for step, weight in STEPS.items():
            share = abs(figures[f"{conversion}_{step}_size"]) / (weight * ideal_lsb)
            if not 0.8 < share < 1.05:
                raise SimulationError(f"settling.sp: the {step} step of the {conversion} conversion is {share:.3f} of its weight")

    results, notes = {}, []
    array = capacitance["array_cap_ff"]
    msb = capacitance["cap_b8a_ff"] + capacitance["cap_b8b_ff"]
    settled = np.mean([abs(figures[f"{conversion}_b8_size"]) for conversion in ("ones", "zeros")])
    results["top_parasitic_ff"] = corner.vref * msb / settled - array
    results["dac_gain"] = array / (array + results["top_parasitic_ff"])
    for step in STEPS:
        taus = []
        for conversion in ("ones", "zeros"):
            tau, clamped = settling_tau(interval, figures[f"{conversion}_{step}_size"], figures[f"{conversion}_{step}_error"])
            taus.append(tau)
            if clamped:
                notes.append(f"note: the {step} step of the {conversion} conversion settles below {RESOLUTION:g} "
                             f"of itself at the decision, so its tau is clamped to {tau * 1e9:.4g} ns")
        results[f"tau_{step}_ns"] = worst(taus) * 1e9
    return results, notes


def comparator(corner):
    offset = corner.run("comparator_offset", ["offset_low", "offset_high"])
    width = offset["offset_high"] - offset["offset_low"]
    if not 0 < width <= 0.02e-3:
        raise SimulationError(f"comparator_offset.sp: the search ended {width * 1e3:.4g} mV wide")
    offset_v = (offset["offset_low"] + offset["offset_high"]) / 2

    names = [f"delay_{sign}_{level}" for level in OVERDRIVES for sign in ("positive", "negative")]
    delays = corner.run("comparator_timing", names, OFFSET=f"{offset_v:.9g}")
    x = [math.log(1e-3 / OVERDRIVES[level]) for level in OVERDRIVES for sign in ("positive", "negative")]
    y = [delays[name] for name in names]
    regeneration, _ = line_slope(x, y)

    noise = corner.run("comparator_noise", ["integration", "noise"])
    return {
        "comparator_offset_mv": offset_v * 1e3,
        "comparator_noise_mv": noise["noise"] * 1e3,
        "comparator_integration_ns": noise["integration"] * 1e9,
        "comparator_delay_ns": worst([delays["delay_positive_1"], delays["delay_negative_1"]]) * 1e9,
        "comparator_regeneration_ns": regeneration * 1e9,
    }


def sampler(corner):
    names = [f"{part}_{point}" for point in range(SAMPLER_POINTS) for part in ("input", "error")]
    figures = corner.run("sampler", names)
    inputs = [figures[f"input_{point}"] for point in range(SAMPLER_POINTS)]
    grid = SAMPLER_FIRST + SAMPLER_STEP * np.arange(SAMPLER_POINTS)
    if np.max(np.abs(np.asarray(inputs) - grid)) > 1e-4:
        raise SimulationError("sampler.sp: the inputs are not on the grid that the model interpolates on")
    held = [figures[f"input_{point}"] + figures[f"error_{point}"] for point in range(SAMPLER_POINTS)]
    offset, gain, second, third = sampler_fit(inputs, held)
    v = np.asarray(inputs)
    residual = np.max(np.abs(np.asarray(held) - offset - gain * (v + second * v**2 + third * v**3)))
    note = f"note: the sampler's cubic leaves at most {residual * 1e3:.3g} mV over {SAMPLER_POINTS} inputs"
    results = {"sampler_offset_mv": offset * 1e3, "sampler_gain": gain, "sampler_c2_per_v": second,
               "sampler_c3_per_v2": third, "sampler_first_v": SAMPLER_FIRST, "sampler_step_v": SAMPLER_STEP}
    results.update({f"sampler_error_mv_{point}": figures[f"error_{point}"] * 1e3 for point in range(SAMPLER_POINTS)})
    return results, note


def parameters(corner):
    results = {"vref_v": corner.vref, "temperature_c": corner.temperature}
    capacitance = capacitances(corner)
    results.update(capacitance)
    results["unit_cap_sigma_pct"], how = unit_sigma(corner)
    notes = [f"note: unit_cap_sigma_pct {how}"]
    results.update(comparator(corner))
    found, settling_notes = settling(corner, capacitance)
    results.update(found)
    notes += settling_notes
    found, sampler_note = sampler(corner)
    results.update(found)
    notes.append(sampler_note)
    for name, value in results.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
    return {name: results[name] for name in NAMES}, notes


def main():
    try:
        corner = Corner()
        results, notes = parameters(corner)
    except (SimulationError, OSError) as error:
        sys.exit(f"error: {error}")
    lines = [f"{name} = {value:.6g}" for name, value in results.items()]
    (corner.folder / "parameters.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(notes + lines))
    print("cpu seconds: " + ", ".join(f"{deck} {seconds:.1f}" for deck, seconds in corner.cpu.items()), file=sys.stderr)


if __name__ == "__main__":
    main()
