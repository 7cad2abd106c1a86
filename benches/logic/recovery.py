"""Disturbs the routed logic in Icarus and counts the conversions that are still wrong afterwards."""

import argparse
import math
import os
import pathlib
import random
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic" / "recovery_bench.sv"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

SEED = 7
CYCLES = 14
HALF_PS = 178571
CHECKED = 3
INPUTS = 1000

# release instants in ps before a rising edge, spread over the period clear of the bench's sampling
# instants and of the falling edge, and ten more inside the last nanosecond
SPREAD_RELEASES = [round((step + 0.37) * 2 * HALF_PS / 30) for step in range(30)]
NEAR_RELEASES = list(range(50, 1000, 100))
NEAR_EDGE_PS = 1000

# power-down: pd raised in each cycle of a conversion at instants spread over the period, and
# lowered while parked at other spread instants and inside the last nanosecond before an edge
POWERDOWN_RISES = [round((step + 0.37) * 2 * HALF_PS / 24) for step in range(24)]
POWERDOWN_FALLS = [round((step + 0.61) * 2 * HALF_PS / 20) for step in range(20)] + [150, 450, 750, 950]

# ch toggled in each cycle of a conversion
CHANNEL_CHANGES = [round((step + 0.53) * 2 * HALF_PS / 14) for step in range(14)]

FLOP_CELL = re.compile(r"sg13g2_df\w*")
INSTANCE = re.compile(r"^[ \t]*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
REPORT = re.compile(r"^(first|upset|checked|wrong) (\d+) (\S+)(?: (.+))?$")
TOTAL = re.compile(r"^(flops|cases|conversions|wrong) = (\d+)$")
ROUTES = ("edge", "pulse", "none")


class RecoveryError(RuntimeError):
    pass


@dataclass
class Flop:
    name: str
    d: str
    clock: str
    q: str
    inverted: bool


@dataclass
class Case:
    kind: str
    cycle: int
    flop: int = -1
    release_ps: int = 0
    tst_en: int = 1
    wake_ps: int = -1

    def line(self):
        return f"{self.kind} {self.cycle} {self.flop} {self.release_ps} {self.tst_en} {self.wake_ps}"


def module_text(text):
    start = re.search(r"^\s*module\s+sar_logic\b", text, re.M)
    if not start:
        raise RecoveryError("the netlist holds no module sar_logic")
    end = re.compile(r"^\s*endmodule\b", re.M).search(text, start.end())
    if not end:
        raise RecoveryError("module sar_logic has no endmodule")
    return start.end(), end.start()


def reference(net):
    """Gives an escaped name back the space that ends it."""
    return net + " " if net.startswith("\\") else net


def read_flops(text):
    """Every instance of a kit flop in sar_logic, with the nets on its D, CLK and Q (or Q_N) pins."""
    begin, end = module_text(text)
    body = text[begin:end]
    flops = []
    for match in INSTANCE.finditer(body):
        cell, name, connections = match.groups()
        if not FLOP_CELL.fullmatch(cell):
            continue
        pins = {pin: net.strip() for pin, net in PIN.findall(connections)}
        if not pins.get("D") or not pins.get("CLK"):
            raise RecoveryError(f"flop {name} has no net on D or CLK")
        if pins.get("Q"):
            q, inverted = pins["Q"], False
        elif pins.get("Q_N"):
            q, inverted = pins["Q_N"], True
        else:
            raise RecoveryError(f"flop {name} drives neither Q nor Q_N")
        flops.append(Flop(name.strip(), reference(pins["D"]), reference(pins["CLK"]), reference(q), inverted))
    written = len(re.findall(r"^[ \t]*sg13g2_df\w*\s", body, re.M))
    if written != len(flops):
        raise RecoveryError(f"{len(flops)} of {written} flop instances could be read")
    if not flops:
        raise RecoveryError("the netlist holds no sg13g2_df* flop")
    return flops


def isolate(text, flops):
    """A copy of the netlist in which every flop's D and CLK pins hang on a wire of their own.

    Icarus forces every load of a net when one port on it is forced, so each pin gets a zero-delay
    assign of its own, and the bench forces that wire alone."""
    if "recovery_" in text:
        raise RecoveryError("the netlist already uses names that start with recovery_")
    begin, end = module_text(text)
    body = text[begin:end]
    by_name = {flop.name: index for index, flop in enumerate(flops)}
    pieces = []
    declarations = []
    last = 0
    for match in INSTANCE.finditer(body):
        name = match[2].strip()
        if not FLOP_CELL.fullmatch(match[1]) or name not in by_name:
            continue
        index = by_name[name]
        flop = flops[index]

        def wire(pin_match, index=index):
            pin = pin_match[1]
            if pin == "D":
                return f".D(recovery_d_{index})"
            if pin == "CLK":
                return f".CLK(recovery_clock_{index})"
            return pin_match[0]

        pieces.append(body[last:match.start(3)])
        pieces.append(PIN.sub(wire, match[3]))
        last = match.end(3)
        declarations += [
            f" wire recovery_d_{index};", f" assign recovery_d_{index} = {flop.d};",
            f" wire recovery_clock_{index};", f" assign recovery_clock_{index} = {flop.clock};",
            f" wire recovery_q_{index};",
            f" assign recovery_q_{index} = {'~' if flop.inverted else ''}{flop.q};",
        ]
    pieces.append(body[last:])
    rewritten = "".join(pieces)
    first = INSTANCE.search(rewritten)
    rewritten = rewritten[:first.start()] + "\n".join(declarations) + "\n" + rewritten[first.start():]
    return text[:begin] + rewritten + text[end:]


def flop_include(flops):
    """Declarations for the bench: the flops' pins as vectors, and tasks that force and release
    one flop's D or CLK wire by its index."""
    count = len(flops)
    order = range(count - 1, -1, -1)
    lines = [f"localparam int Flops = {count};"]
    for vector, wire in (("flop_d", "d"), ("flop_clock", "clock"), ("flop_q", "q")):
        pins = ", ".join(f"dut.recovery_{wire}_{index}" for index in order)
        lines.append(f"wire [Flops-1:0] {vector} = {{{pins}}};")
    for pin in ("d", "clock"):
        lines += ["", f"task force_{pin}(input int flop, input logic value);", "  case (flop)"]
        for index in range(count):
            target = f"dut.recovery_{pin}_{index}"
            lines.append(f"    {index}: if (value) force {target} = 1'b1; else force {target} = 1'b0;")
        lines += ['    default: $fatal(1, "recovery_bench: no flop %0d", flop);', "  endcase", "endtask"]
        lines += ["", f"task release_{pin}(input int flop);", "  case (flop)"]
        lines += [f"    {index}: release dut.recovery_{pin}_{index};" for index in range(count)]
        lines += ['    default: $fatal(1, "recovery_bench: no flop %0d", flop);', "  endcase", "endtask"]
    return "\n".join(lines) + "\n"


def ideal_code(value):
    """Corrected code of an ideal converter for an input in LSB; it steps from 511 to 512 at 0."""
    return min(1023, max(0, math.ceil(value + 511.0)))


def inputs(seed, count):
    """Inputs in LSB, each a quarter LSB or more from a code transition, with neighbouring codes at
    least 2 apart so that a stale sample cannot pass, and the codes of the input on channel 0 and of
    its opposite on channel 1, which differ by 2 or more for the same reason."""
    generator = random.Random(seed)
    values = []
    while len(values) < count:
        value = generator.randint(-505, 504) + generator.uniform(0.25, 0.75)
        neighbours = values[-1:] + (values[:1] if len(values) == count - 1 else [])
        if any(abs(ideal_code(value) - ideal_code(other)) < 2 for other in neighbours):
            continue
        if abs(ideal_code(value) - ideal_code(-value)) < 2:
            continue
        values.append(value)
    return [(value, ideal_code(value), ideal_code(-value)) for value in values]


def cases(flop_count, seed):
    """The disturbance table: the reset releases, the power-downs, the channel changes, then one upset
    of each flop, each in a cycle drawn from the seed."""
    generator = random.Random(seed)
    table = []
    for index, release in enumerate(SPREAD_RELEASES + NEAR_RELEASES):
        table.append(Case("reset", generator.randrange(1, CYCLES), release_ps=release, tst_en=index % 2))
    for index, (rise, fall) in enumerate(zip(POWERDOWN_RISES, POWERDOWN_FALLS)):
        table.append(Case("powerdown", index % CYCLES, release_ps=rise, tst_en=index % 2, wake_ps=fall))
    for index, change in enumerate(CHANNEL_CHANGES):
        table.append(Case("channel", index, release_ps=change, tst_en=(index + 1) % 2))
    for flop in range(flop_count):
        table.append(Case("upset", generator.randrange(CYCLES), flop=flop))
    return table


def read_output(text, table, flop_count):
    """Reads the figures and the wrong conversions from the bench's output, and raises on anything
    missing or garbled."""
    totals = {}
    first = {}
    routes = {}
    checked = {}
    wrong = []
    for line in text.splitlines():
        line = line.strip()
        match = TOTAL.match(line)
        if match:
            if match[1] in totals:
                raise RecoveryError(f"the bench printed {match[1]} twice")
            totals[match[1]] = int(match[2])
            continue
        match = REPORT.match(line)
        if not match:
            if re.match(r"^(first|upset|checked|wrong)\b", line):
                raise RecoveryError(f"cannot read the bench's line '{line}'")
            continue
        kind, index, value, rest = match[1], int(match[2]), match[3], match[4]
        if index >= len(table):
            raise RecoveryError(f"the bench names case {index} of {len(table)}")
        case = table[index]
        expected = {"first": ("reset", "powerdown"), "upset": ("upset",)}.get(kind)
        if expected and case.kind not in expected:
            raise RecoveryError(f"the bench printed '{kind}' for case {index}, a {case.kind}")
        if kind == "wrong":
            if not value.isdigit() or not rest:
                raise RecoveryError(f"cannot read the bench's line '{line}'")
            wrong.append((index, int(value), rest))
            continue
        store = {"first": first, "upset": routes, "checked": checked}[kind]
        if index in store:
            raise RecoveryError(f"the bench printed '{kind}' twice for case {index}")
        if kind == "upset":
            if value not in ROUTES:
                raise RecoveryError(f"unknown upset route in '{line}'")
            store[index] = value
        elif value.lstrip("-").isdigit():
            store[index] = int(value)
        else:
            raise RecoveryError(f"cannot read the bench's line '{line}'")

    missing = [name for name in ("flops", "cases", "conversions", "wrong") if name not in totals]
    if missing:
        raise RecoveryError(f"the bench printed no {', '.join(missing)}")
    if totals["flops"] != flop_count:
        raise RecoveryError(f"the bench knows {totals['flops']} flops where the netlist has {flop_count}")
    if totals["cases"] != len(table):
        raise RecoveryError(f"the bench ran {totals['cases']} of {len(table)} cases")
    resets = [index for index, case in enumerate(table) if case.kind == "reset"]
    powerdowns = [index for index, case in enumerate(table) if case.kind == "powerdown"]
    upsets = [index for index, case in enumerate(table) if case.kind == "upset"]
    if (sorted(first) != sorted(resets + powerdowns) or sorted(routes) != upsets
            or sorted(checked) != list(range(len(table)))):
        raise RecoveryError("the bench did not report every case")
    if sum(checked.values()) != totals["conversions"] or len(wrong) != totals["wrong"]:
        raise RecoveryError("the bench's totals do not match its lines")
    short = [index for index, count in checked.items() if count != CHECKED]
    if short:
        raise RecoveryError(f"cases {short} checked other than {CHECKED} conversions")

    edges = [first[index] for index in resets if first[index] > 0]
    wakes = [first[index] for index in powerdowns if first[index] > 0]
    figures = {
        "recovery_wrong_conversions": totals["wrong"],
        "recovery_release_instants": len(resets),
        "recovery_releases_near_edge": sum(table[index].release_ps < NEAR_EDGE_PS for index in resets),
        "recovery_flops": flop_count,
        "recovery_flops_upset": sum(route != "none" for route in routes.values()),
        "recovery_upsets_at_edges": sum(route == "edge" for route in routes.values()),
        "recovery_upsets_by_pulse": sum(route == "pulse" for route in routes.values()),
        "recovery_conversions_checked": totals["conversions"],
        "recovery_first_edge_earliest": min(edges) if edges else 0,
        "recovery_first_edge_latest": max(edges) if edges else 0,
        "recovery_powerdowns": len(powerdowns),
        "recovery_powerdowns_near_edge": sum(table[index].wake_ps < NEAR_EDGE_PS for index in powerdowns),
        "recovery_wake_edge_earliest": min(wakes) if wakes else 0,
        "recovery_wake_edge_latest": max(wakes) if wakes else 0,
        "recovery_channel_changes": sum(case.kind == "channel" for case in table),
    }
    not_upset = [index for index in upsets if routes[index] == "none"]
    return figures, wrong, not_upset


def describe(case, flops):
    if case.kind == "reset":
        return f"release {case.release_ps / 1000:.2f} ns before a rising edge, tst_en {case.tst_en}"
    if case.kind == "powerdown":
        return (f"pd raised {case.release_ps / 1000:.2f} ns before the edge that leaves cycle "
                f"{(case.cycle + 1) % CYCLES}, "
                f"lowered {case.wake_ps / 1000:.2f} ns before a rising edge, tst_en {case.tst_en}")
    if case.kind == "channel":
        return f"ch changed {case.release_ps / 1000:.2f} ns before the edge that leaves cycle {(case.cycle + 1) % CYCLES}"
    return f"upset of {flops[case.flop].name} from cycle {case.cycle}"


def run(command, log, folder):
    result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise RecoveryError(f"{pathlib.Path(str(command[0])).name} stopped with {result.returncode}, "
                            f"see {log}:\n{tail}")
    return result.stdout + result.stderr


def run_recovery(folder, netlist, sdf, report=print):
    """Runs the bench on a routed netlist and its replay SDF and returns its figures. report() takes
    the lines that name wrong conversions."""
    folder = pathlib.Path(folder).resolve()
    netlist = pathlib.Path(netlist)
    sdf = pathlib.Path(sdf).resolve()
    for path in (netlist, sdf, BENCH, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"):
        if not path.is_file() or path.stat().st_size == 0:
            raise RecoveryError(f"{path} is missing or empty")
    folder.mkdir(parents=True, exist_ok=True)

    text = netlist.read_text()
    flops = read_flops(text)
    (folder / "recovery_netlist.v").write_text(isolate(text, flops))
    (folder / "recovery_flops.svh").write_text(flop_include(flops))
    table = cases(len(flops), SEED)
    (folder / "recovery_cases.txt").write_text("".join(case.line() + "\n" for case in table))
    (folder / "recovery_inputs.txt").write_text(
        "".join(f"{value:.6f} {code} {code1}\n" for value, code, code1 in inputs(SEED, INPUTS)))

    vvp = folder / "recovery.vvp"
    vvp.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-gspecify", "-I", folder, "-o", vvp, "-s", "recovery_bench", BENCH,
         folder / "recovery_netlist.v", CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
        folder / "recovery_build.log", folder)
    if not vvp.is_file():
        raise RecoveryError(f"iverilog made no {vvp}")
    output = run(["vvp", "-n", vvp, f"+cases={folder / 'recovery_cases.txt'}",
                  f"+inputs={folder / 'recovery_inputs.txt'}", f"+sdf={sdf}", f"+checked={CHECKED}"],
                 folder / "recovery.log", folder)
    if "SDF ERROR" in output or "SDF WARNING" in output:
        raise RecoveryError(f"Icarus did not take every delay of {sdf}, see {folder / 'recovery.log'}")

    figures, wrong, not_upset = read_output(output, table, len(flops))
    for index, conversion, what in wrong[:20]:
        report(f"wrong after {describe(table[index], flops)}, conversion {conversion}: {what}")
    if len(wrong) > 20:
        report(f"wrong in {len(wrong) - 20} more conversions, listed in {folder / 'recovery.log'}")
    if not_upset:
        names = ", ".join(flops[table[index].flop].name for index in not_upset)
        raise RecoveryError(f"no wrong value could be put into {names}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, required=True, help="routed netlist (6_final.v)")
    parser.add_argument("--sdf", type=pathlib.Path, required=True, help="the flow's replay SDF")
    parser.add_argument("--folder", type=pathlib.Path, required=True, help="run folder")
    options = parser.parse_args()
    figures = run_recovery(options.folder, options.netlist, options.sdf)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RecoveryError, OSError) as error:
        sys.exit(f"error: {error}")
