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
DRC_SCRIPT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
CORES = 2

if os.environ.get("SIGNOFF_DIR"):
    WORK = Path(os.environ["SIGNOFF_DIR"]) / "flow"
else:
    WORK = ROOT / "build" / "flow" / "work"
RESULTS = WORK / "orfs" / "results" / "ihp-sg13g2" / "sar_logic" / "base"

# switching activity from the logic bench (Verilator, real-number model), case logic_noise
VCD = WORK / "activity" / "sar_logic.vcd"
VCD_SCOPE = "logic_bench/core"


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


def layout_checks():
    # the platform marks sg13g2_lgcp_1 dont_use, so the instance is looked for in both views
    netlist = (RESULTS / "6_final.v").read_text()
    if not re.search(r"^\s*sg13g2_lgcp_1\s+cmp_clock_gate\s*\(", netlist, re.MULTILINE):
        raise FlowError("6_final.v holds no sg13g2_lgcp_1 named cmp_clock_gate")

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
    area = round(number(r"^core_area_um2 (\S+)$", text, "core area"), 1)
    return route, antenna, cells, area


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


def make_activity():
    # the logic bench keeps its run folder in SIGNOFF_DIR, so it is given a folder of its own
    folder = VCD.parent
    folder.mkdir()
    run("activity", [sys.executable, str(ROOT / "benches" / "logic" / "run.py"), f"--vcd={VCD}"],
        env={"SIGNOFF_DIR": str(folder)}, cwd=ROOT)


def logic_power():
    text = openroad("power", "power.tcl", flow_odb=RESULTS / "6_final.odb", flow_liberty=TYPICAL,
                    flow_sdc=FLOW / "constraint.sdc", flow_spef=RESULTS / "6_final.spef",
                    flow_vcd=need(VCD), flow_vcd_scope=VCD_SCOPE)
    annotated = number(r"^vcd\s+(\d+)$", text, "pins annotated from the VCD")
    if annotated == 0:
        raise FlowError(f"no pin of the design matched the VCD under {VCD_SCOPE}")
    return 1e6 * number(r"^Total(?:\s+\S+){3}\s+(\S+)\s+100", text, "total power")


def main():
    start = time.monotonic()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    place_and_route()
    route, antenna, cells, area = layout_checks()
    drc = klayout_drc()
    note(f"violations: router {route}, antenna {antenna}, KLayout DRC {drc}")
    slack = {corner: corner_timing(corner) for corner in CORNERS}
    make_activity()
    power = logic_power()

    figures = {
        "violations": route + antenna + drc,
        "setup_slack_ns": min(setup for setup, _ in slack.values()),
        "hold_slack_ns": min(hold for _, hold in slack.values()),
    }
    for corner, (setup, hold) in slack.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures.update(logic_power_uw=round(power, 3), cells=cells, area_um2=area)

    note(f"done in {time.monotonic() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
