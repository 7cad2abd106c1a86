#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import liberty

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import recovery  # noqa: E402

FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
DRC_SCRIPT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
CORES = 2

if os.environ.get("SIGNOFF_DIR"):
    WORK = Path(os.environ["SIGNOFF_DIR"]) / "flow"
else:
    WORK = ROOT / "build" / "flow" / "work"
RESULTS = WORK / "orfs" / "results" / "ihp-sg13g2" / "sar_logic" / "base"

# switching activity: the logic bench's traces with tst_en low and high and of a stretch of
# power-down with the clock running (Verilator, real-number model), replayed into the routed
# netlist with the kit's cell models and the cells' delays at tt (Icarus)
ACTIVITY = WORK / "activity"
TRACES = {"normal": ACTIVITY / "trace.txt", "test": ACTIVITY / "test_trace.txt",
          "powerdown": ACTIVITY / "powerdown_trace.txt"}
VCDS = {mode: ACTIVITY / f"sar_logic_{mode}.vcd" for mode in TRACES}
VCD_SCOPE = "replay_bench/dut"
REPLAY_BENCH = ROOT / "benches" / "logic" / "replay_bench.sv"


# any of these ends the run with exit code 1 before a figure is printed
class FlowError(Exception):
    pass


def note(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def run(name, command, env=None, cwd=WORK, codes=(0,)):
    log = WORK / f"{name}.log"
    note(f"{name}, log in {log}")
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env={**os.environ, **(env or {})},
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode not in codes:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-30:]))
        raise FlowError(f"{name} exited with {result.returncode}, see {log}")
    return text


def openroad(name, script, **env):
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
               str(FLOW / script)]
    return run(name, command, env={key.upper(): str(value) for key, value in env.items()})


def number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what}: {found[0]} is not a figure")
    return value


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def place_and_route():
    # Yosys's abc hangs when TMPDIR is long
    run("orfs", ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                 f"WORK_HOME={WORK / 'orfs'}", f"NUM_CORES={CORES}"],
        env={"FLOW_HOME": str(FLOW_HOME), "TMPDIR": "/tmp"})
    for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
        need(RESULTS / name)


def clock_gates(netlist):
    return set(re.findall(r"^\s*sg13g2_lgcp_1\s+(\S+)\s*\(", netlist, re.MULTILINE))


def layout_checks():
    # the platform marks sg13g2_lgcp_1 dont_use, so every gate of the synthesized netlist is looked
    # for in the routed one, and cmp_clock_gate in the database too
    synthesized = clock_gates(need(RESULTS / "1_2_yosys.v").read_text())
    routed = clock_gates((RESULTS / "6_final.v").read_text())
    if "cmp_clock_gate" not in synthesized or len(synthesized) < 2:
        raise FlowError(f"the synthesized netlist holds the clock gates {sorted(synthesized)}")
    if routed != synthesized:
        raise FlowError(f"6_final.v lost the clock gates {sorted(synthesized - routed)}")

    drc_report = WORK / "route_drc.rpt"
    text = openroad("layout", "layout.tcl", flow_odb=RESULTS / "6_final.odb",
                    flow_drc_report=drc_report, flow_antenna_report=WORK / "antenna.rpt")
    if "clock_gate_master sg13g2_lgcp_1" not in text:
        raise FlowError("cmp_clock_gate in 6_final.odb is not an sg13g2_lgcp_1")
    if not drc_report.is_file():
        raise FlowError(f"the router's checker wrote no {drc_report}")

    route = drc_report.read_text().count("violation type:")
    antenna = int(number(r"ANT-0002\] Found (\d+) net violations", text, "antenna"))
    cells = int(number(r"^cells (\d+)$", text, "cells"))
    flops = int(number(r"^flops (\d+)$", text, "flops"))
    area = round(number(r"^core_area_um2 (\S+)$", text, "core area"), 1)
    return route, antenna, cells, flops, len(routed), area


def klayout_drc():
    # the global density rules (M1.j to M5.j, AFil.g, GFil.g) are met by the chip's own fill
    drc_dir = WORK / "drc"
    drc_dir.mkdir()
    command = [os.environ.get("PYTHON_EXE", "python3"), str(DRC_SCRIPT),
               f"--path={RESULTS / '6_final.gds'}", "--topcell=sar_logic", f"--run_dir={drc_dir}",
               f"--mp={CORES}", "--no_density", "--antenna"]
    text = run("klayout_drc", command, codes=(0, 1))
    if "DRC Check Passed" not in text and "Violations were detected" not in text:
        raise FlowError("KLayout DRC did not finish")
    return need(drc_dir / "6_final_sar_logic_full.lyrdb").read_text().count("<item>")


def corner_timing(corner):
    text = openroad(f"timing_{corner}", "corner.tcl", flow_odb=RESULTS / "6_final.odb",
                    flow_liberty=CORNERS[corner], flow_sdc=FLOW / "constraint.sdc",
                    flow_spef=RESULTS / "6_final.spef")
    setup = number(r"^worst slack max (\S+)$", text, f"setup slack at {corner}")
    hold = number(r"^worst slack min (\S+)$", text, f"hold slack at {corner}")
    return setup, hold


def groups(text, start):
    """Spans of the parenthesized groups in text[start:] up to the parenthesis that closes the group
    around start."""
    spans = []
    depth = 0
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "(":
            if depth == 0:
                begin = index
            depth += 1
        elif character == ")":
            depth -= 1
            if depth == 0:
                spans.append((begin, index + 1))
            elif depth < 0:
                break
        index += 1
    return spans


def replay_delays(source, target):
    """Keeps each cell's IOPATH delays of OpenSTA's SDF for Icarus, which reads neither COND nor
    INTERCONNECT entries as OpenSTA writes them. A conditional path becomes a plain one, so an arc
    with several conditions takes the last one's delay, and the wires' few picoseconds are left
    out."""
    text = source.read_text()
    iopath = re.compile(r"\(IOPATH [^()]*(?:\([^()]*\)\s*)+\)")
    cells = []
    for begin, end in groups(text, text.index("(") + 1):
        group = text[begin:end]
        if not group.startswith("(CELL") or "(INSTANCE)" in group:
            continue
        celltype = re.search(r'\(CELLTYPE "[^"]*"\)', group)[0]
        instance = re.search(r"\(INSTANCE (?:\\.|[^)\s])+\)", group)[0]
        paths = iopath.findall(group.split("(TIMINGCHECK")[0])
        if paths:
            cells.append(f"(CELL {celltype} {instance} (DELAY (ABSOLUTE\n  " + "\n  ".join(paths) + ")))")
    if not cells:
        raise FlowError(f"{source} holds no cell delays")
    target.write_text('(DELAYFILE (SDFVERSION "3.0") (DESIGN "sar_logic") (DIVIDER /) (TIMESCALE 1ns)\n '
                      + "\n ".join(cells) + "\n)\n")
    return len(cells)


def make_activity():
    # the logic bench keeps its run folder in SIGNOFF_DIR, so it is given a folder of its own
    bench = ACTIVITY / "bench"
    bench.mkdir(parents=True)
    text = run("activity_trace", [sys.executable, str(ROOT / "benches" / "logic" / "run.py"),
                                  f"--trace={TRACES['normal']}", f"--test-trace={TRACES['test']}",
                                  f"--powerdown-trace={TRACES['powerdown']}"],
               env={"SIGNOFF_DIR": str(bench)}, cwd=ROOT)
    for name in ("failures", "replay_mismatches"):
        if number(rf"^{name} = (\S+)$", text, f"logic bench {name}") != 0:
            raise FlowError(f"the logic bench behind the traces has {name} above 0")

    # cell delays at tt, so that the replay has neither races nor zero-delay glitches
    openroad("delays", "delays.tcl", flow_odb=RESULTS / "6_final.odb", flow_liberty=TYPICAL,
             flow_sdc=FLOW / "constraint.sdc", flow_spef=RESULTS / "6_final.spef",
             flow_sdf=ACTIVITY / "6_final.sdf")
    delays = ACTIVITY / "replay.sdf"
    annotated = replay_delays(need(ACTIVITY / "6_final.sdf"), delays)

    # Icarus skips the kit models' ifnone paths on edges, with a 'sorry' each, and keeps their
    # conditional twins
    vvp = ACTIVITY / "replay.vvp"
    run("replay_build", ["iverilog", "-g2012", "-gspecify", "-o", str(vvp), "-s", "replay_bench",
                         str(REPLAY_BENCH), str(RESULTS / "6_final.v"),
                         str(CELL_MODELS / "sg13g2_stdcell.v"), str(CELL_MODELS / "sg13g2_udp.v")])
    for mode, trace in TRACES.items():
        name = "replay" if mode == "normal" else f"replay_{mode}"
        text = run(name, ["vvp", "-n", str(need(vvp)), f"+trace={need(trace)}", f"+vcd={VCDS[mode]}",
                          f"+sdf={delays}"])
        if "SDF ERROR" in text or "SDF WARNING" in text:
            raise FlowError(f"Icarus did not take every delay of {delays}, see {WORK / name}.log")
        samples = int(number(r"^samples = (\d+)$", text, f"{name} samples"))
        mismatches = int(number(r"^mismatches = (\d+)$", text, f"{name} mismatches"))
        if samples == 0 or mismatches:
            raise FlowError(f"the routed netlist differs from {trace.name} in {mismatches} of {samples} samples")
        note(f"{name}: {annotated} cells with delays, {samples} output samples as in {trace.name}")


def report_power(library, vcd, name):
    text = openroad(name, "power.tcl", flow_odb=RESULTS / "6_final.odb", flow_liberty=library,
                    flow_sdc=FLOW / "constraint.sdc", flow_spef=RESULTS / "6_final.spef",
                    flow_vcd=need(vcd), flow_vcd_scope=VCD_SCOPE)
    annotated = int(number(r"^vcd\s+(\d+)$", text, "pins annotated from the VCD"))
    pins = int(number(r"^pins (\d+)$", text, "pins"))
    if "Unannotated pins:" not in text:
        raise FlowError("OpenSTA printed no list of unannotated pins")
    listed = text.split("Unannotated pins:", 1)[1].split("Group", 1)[0].split()
    if listed or annotated != pins:
        raise FlowError(f"{annotated} of {pins} pins annotated from the VCD; unannotated: {' '.join(listed)}")

    def column(group, index):
        return 1e6 * number(rf"^{group}" + r"(?:\s+\S+){" + str(index) + r"}\s+(\S+)", text, f"{group} power")

    return {"total": column("Total", 3), "clock": column("Clock", 3), "leakage": column("Total", 2),
            "annotated": annotated, "pins": pins}


# The registers and gates that the logic keeps, for the arithmetic floor. Each row is a register
# group behind its clock gates: gates, flops under each gate, rising edges that each gate passes in
# a conversion, times its enable rises in a conversion, and the clock at the gate, which is clk,
# its inverse, or the output of the phase gate or of the slices' parent gate. The root gate passes every edge of a running logic, and
# the clock pins behind it are counted as if on clk. The counter's two lower bits are clocked by the
# root gate alone. Being a Gray code, the counter changes one bit at each edge. The comparator's
# gate drives cmp_clk and no flop. With tst_en low the test register and the stopped synchroniser
# cost their gates' idle clock pins alone.
CYCLES = 14
PERIOD_NS = 357.14
COUNTER_BITS = 2
COUNTER_TOGGLES = CYCLES
KEPT = [
    ("root", 1, 0, 14, 0, "clk"),
    ("cycle counter, upper bits", 1, 2, 5, 4, "clk"),
    ("hold, eoc", 1, 2, 3, 1, "clk"),
    ("reset synchroniser", 1, 2, 0, 0, "phase"),
    ("pd, channel", 1, 2, 1, 1, "phase"),
    ("code", 1, 10, 1, 1, "phase"),
    ("smp0, smp1", 1, 2, 2, 1, "clk_n"),
    ("comparator clock", 1, 0, 12, 1, "clk_n"),
    ("dac slices, their parent gate", 1, 0, 9, 2, "clk"),
    ("dac slices", 4, 4, 3, 2, "slice"),
    ("b0, dummy pair, D0", 1, 5, 5, 2, "clk"),
    ("test register", 1, 13, 0, 0, "clk"),
]
CLOCK_EDGES = {"clk": CYCLES, "clk_n": CYCLES, "phase": 3, "slice": 9}
FLOP = "sg13g2_dfrbpq_1"
GATE = "sg13g2_lgcp_1"
CLOCK_INPUT = "sg13g2_buf_1"
CLOCK_INVERTER = "sg13g2_inv_1"
FLOOR_SLEW_NS = 0.1


def floor_power(library, kept=KEPT, counter_bits=COUNTER_BITS):
    """The logic's power (uW) if nothing but the kept registers and gates switched, in OpenSTA's
    accounting (default tables on top): every flop clock pin in its cheapest state (D = Q = 0), the
    counter's output changes into one D pin each, each gate's clock pin every cycle and its output
    and enable when it passes edges, one clock input buffer and one clock inverter, and the pins'
    own capacitance on every clock net, without wires. All slews are FLOOR_SLEW_NS."""
    volts = library.voltage
    flop_clock = library.input_energy(FLOP, "CLK", {"D": 0, "Q": 0, "RESET_B": 1, "CLK": 0.5}, FLOOR_SLEW_NS)
    flop_pin = library.capacitance(FLOP, "CLK")
    gate_clock = library.input_energy(GATE, "CLK", {"CLK": 0.5}, FLOOR_SLEW_NS)
    gate_enable = library.input_energy(GATE, "GATE", {"CLK": 0.5}, FLOOR_SLEW_NS)
    gate_pin = library.capacitance(GATE, "CLK")

    # energies in pJ over one conversion
    counter = counter_bits * CYCLES * (flop_clock + flop_pin * volts ** 2)
    counter += COUNTER_TOGGLES / 2 * library.output_energy(FLOP, "Q", "CLK", FLOOR_SLEW_NS,
                                                           library.capacitance(FLOP, "D"))
    gated = 0.0
    sinks = {clock: 0.0 for clock in CLOCK_EDGES}
    sinks["clk"] = counter_bits * flop_pin
    for _, gates, flops, edges, windows, clock in kept:
        load = flops * flop_pin
        gated += gates * (CLOCK_EDGES[clock] * gate_clock + windows * gate_enable
                          + edges * library.output_energy(GATE, "GCLK", "CLK", FLOOR_SLEW_NS, load)
                          + edges * (flops * flop_clock + load * volts ** 2))
        sinks[clock] += gates * gate_pin
    gated += sum(CLOCK_EDGES[clock] * sinks[clock] for clock in ("phase", "slice")) * volts ** 2
    inverter_pin = library.capacitance(CLOCK_INVERTER, "A")
    sinks["clk"] += inverter_pin
    clock = CYCLES * (library.output_energy(CLOCK_INPUT, "X", "A", FLOOR_SLEW_NS, sinks["clk"])
                      + library.output_energy(CLOCK_INVERTER, "Y", "A", FLOOR_SLEW_NS, sinks["clk_n"])
                      + (sinks["clk"] + sinks["clk_n"]) * volts ** 2)
    return 1e6 * (counter + gated + clock) * 1e-12 / (CYCLES * PERIOD_NS * 1e-9)


def disturb():
    """The recovery bench on the routed netlist with the replay's tt delays."""
    try:
        return recovery.run_recovery(WORK / "recovery", RESULTS / "6_final.v", ACTIVITY / "replay.sdf",
                                     report=note)
    except recovery.RecoveryError as error:
        raise FlowError(f"recovery bench: {error}") from None


def logic_power():
    once = ACTIVITY / "typical_tables_once.lib"
    found = liberty.doubled_tables_once(TYPICAL, once)
    listing = ACTIVITY / "tables_once.txt"
    listing.write_text("".join(f"{cell} {pin}: " + ("dropped" if rest is None else f"kept when {rest}") + "\n"
                               for cell, pin, rest in found))
    used = set(re.findall(r"^\s*(sg13g2_\w+)\s", (RESULTS / "6_final.v").read_text(), re.MULTILINE))
    pins = [f"{cell}/{pin}" for cell, pin, _ in found if cell in used]
    note(f"default tables counted once on {len(found)} pins, see {listing}; in this design on {' '.join(pins)}")

    report = report_power(TYPICAL, VCDS["normal"], "power")
    counted_once = report_power(once, VCDS["normal"], "power_once")
    test = report_power(TYPICAL, VCDS["test"], "power_test")
    powerdown = report_power(TYPICAL, VCDS["powerdown"], "power_powerdown")
    return report, counted_once, test, powerdown


def clock_input_power(library):
    """The clock input cell outside the block, a kit buffer driving the root gate's clock pin, in uW
    at 2.8 MHz; the routed design has no cell between the clk port and the root gate."""
    load = library.capacitance(GATE, "CLK")
    energy = library.output_energy(CLOCK_INPUT, "X", "A", FLOOR_SLEW_NS, load) + load * library.voltage ** 2
    return 1e6 * energy * 1e-12 / (PERIOD_NS * 1e-9)


def main():
    start = time.monotonic()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    place_and_route()
    route, antenna, cells, flops, gates, area = layout_checks()
    drc = klayout_drc()
    note(f"violations: router {route}, antenna {antenna}, KLayout DRC {drc}")
    slack = {corner: corner_timing(corner) for corner in CORNERS}
    make_activity()
    disturbed = disturb()
    report, counted_once, test, powerdown = logic_power()
    typical = liberty.Library(TYPICAL)
    floor = floor_power(typical)
    clock_input = clock_input_power(typical)

    figures = {
        "violations": route + antenna + drc,
        "setup_slack_ns": min(setup for setup, _ in slack.values()),
        "hold_slack_ns": min(hold for _, hold in slack.values()),
    }
    for corner, (setup, hold) in slack.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures.update(
        logic_power_uw=round(report["total"], 3),
        logic_power_floor_uw=round(floor, 3),
        logic_power_counted_once_uw=round(counted_once["total"], 3),
        logic_power_test_uw=round(test["total"], 3),
        logic_powerdown_uw=round(powerdown["total"] + clock_input, 4),
        logic_powerdown_leakage_uw=round(powerdown["leakage"], 4),
        logic_powerdown_clock_uw=round(powerdown["total"] - powerdown["leakage"], 4),
        logic_powerdown_clock_input_uw=round(clock_input, 4),
        clock_tree_power_uw=round(report["clock"], 3),
        leakage_power_uw=round(report["leakage"], 4),
        pins_annotated=report["annotated"],
        pins=report["pins"],
        cells=cells,
        flops=flops,
        clock_gates=gates,
        area_um2=area,
    )
    figures.update(disturbed)

    note(f"done in {time.monotonic() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, liberty.LibertyError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
