#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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

# switching activity: the logic bench's trace with tst_en low (Verilator, real-number model), replayed
# into the routed netlist with the kit's cell models and the cells' delays at tt (Icarus)
ACTIVITY = WORK / "activity"
TRACE = ACTIVITY / "trace.txt"
VCD = ACTIVITY / "sar_logic.vcd"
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


def clock_tables_once(source, target):
    """Writes the Liberty with the state-independent internal power table dropped from every clock
    pin that also has state-dependent ones, so that each pin's energy is counted once. The kit's
    Liberty opens each group at the end of a line and closes it on a line of its own."""
    lines = source.read_text().splitlines(keepends=True)
    stack = [{"header": "", "own": [], "children": []}]
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.endswith("{"):
            stack.append({"header": stripped, "first": index, "own": [], "children": []})
        elif stripped.startswith("}"):
            group = stack.pop()
            group["last"] = index
            stack[-1]["children"].append(group)
        else:
            stack[-1]["own"].append(stripped)
    if len(stack) != 1:
        raise FlowError(f"{source} has unbalanced braces")

    dropped = []

    def visit(group):
        own = " ".join(group["own"])
        if group["header"].startswith("pin") and re.search(r"\bclock\s*:\s*true\b", own):
            tables = [child for child in group["children"] if child["header"].startswith("internal_power")]
            plain = [table for table in tables if not any(re.match(r"when\s*:", line) for line in table["own"])]
            if plain and len(plain) < len(tables):
                dropped.extend(range(table["first"], table["last"] + 1) for table in plain)
        for child in group["children"]:
            visit(child)

    visit(stack[0])
    if not dropped:
        raise FlowError(f"{source} has no clock pin with both kinds of internal power table")
    gone = set().union(*map(set, dropped))
    target.write_text("".join(line for index, line in enumerate(lines) if index not in gone))
    return len(dropped)


def make_activity():
    # the logic bench keeps its run folder in SIGNOFF_DIR, so it is given a folder of its own
    bench = ACTIVITY / "bench"
    bench.mkdir(parents=True)
    text = run("activity_trace", [sys.executable, str(ROOT / "benches" / "logic" / "run.py"),
                                  f"--trace={TRACE}"], env={"SIGNOFF_DIR": str(bench)}, cwd=ROOT)
    for name in ("failures", "replay_mismatches"):
        if number(rf"^{name} = (\S+)$", text, f"logic bench {name}") != 0:
            raise FlowError(f"the logic bench behind the trace has {name} above 0")
    need(TRACE)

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
    text = run("replay", ["vvp", "-n", str(need(vvp)), f"+trace={TRACE}", f"+vcd={VCD}",
                          f"+sdf={delays}"])
    if "SDF ERROR" in text or "SDF WARNING" in text:
        raise FlowError(f"Icarus did not take every delay of {delays}, see {WORK / 'replay.log'}")
    samples = int(number(r"^samples = (\d+)$", text, "replay samples"))
    mismatches = int(number(r"^mismatches = (\d+)$", text, "replay mismatches"))
    if samples == 0 or mismatches:
        raise FlowError(f"the routed netlist differs from the trace in {mismatches} of {samples} samples")
    note(f"replay: {annotated} cells with delays, {samples} output samples as in the trace")


def report_power(liberty, name):
    text = openroad(name, "power.tcl", flow_odb=RESULTS / "6_final.odb", flow_liberty=liberty,
                    flow_sdc=FLOW / "constraint.sdc", flow_spef=RESULTS / "6_final.spef",
                    flow_vcd=need(VCD), flow_vcd_scope=VCD_SCOPE)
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


def logic_power():
    once = ACTIVITY / "typical_clock_tables_once.lib"
    dropped = clock_tables_once(TYPICAL, once)
    note(f"{dropped} state-independent clock pin tables dropped for the counted-once figure")
    report = report_power(TYPICAL, "power")
    counted_once = report_power(once, "power_once")
    return report, counted_once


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
    report, counted_once = logic_power()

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
        logic_power_counted_once_uw=round(counted_once["total"], 3),
        clock_tree_power_uw=round(report["clock"], 3),
        leakage_power_uw=round(report["leakage"], 4),
        pins_annotated=report["annotated"],
        pins=report["pins"],
        cells=cells,
        flops=flops,
        clock_gates=gates,
        area_um2=area,
    )

    note(f"done in {time.monotonic() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
