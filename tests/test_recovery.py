import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import recovery  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "recovery_netlist.v"
OUTPUT = CASES / "recovery_output.txt"
TABLE = [recovery.Case("reset", 5, release_ps=4405), recovery.Case("reset", 9, release_ps=550),
         recovery.Case("upset", 2, flop=0), recovery.Case("upset", 11, flop=1),
         recovery.Case("powerdown", 6, release_ps=12000, wake_ps=450), recovery.Case("channel", 3, release_ps=9000)]


def test_flops_found_with_their_pins():
    flops = recovery.read_flops(NETLIST.read_text())
    assert [flop.name for flop in flops] == ["\\sync[0]$_DFF_PN0_", "\\hold$_DFF_PN0_", "\\eoc$_DFF_PN0_"]
    assert [flop.d for flop in flops] == ["net", "_007_", "hold"]
    assert flops[1].clock == "\\clknet_1_0__leaf_slice_clk[5] "
    assert (flops[0].q, flops[0].inverted) == ("\\sync[0] ", False)
    assert (flops[1].q, flops[1].inverted) == ("hold", True)


def test_flop_without_clock_is_refused():
    text = NETLIST.read_text().replace("    .Q(eoc),\n    .CLK(clk));", "    .Q(eoc),\n    .CLK());")
    with pytest.raises(recovery.RecoveryError, match="D or CLK"):
        recovery.read_flops(text)


def test_netlist_without_flops_or_module_is_refused():
    with pytest.raises(recovery.RecoveryError, match="no sg13g2_df"):
        recovery.read_flops("module sar_logic (clk);\n input clk;\nendmodule\n")
    with pytest.raises(recovery.RecoveryError, match="no module"):
        recovery.read_flops(NETLIST.read_text().replace("sar_logic", "other"))


def test_isolated_copy_gives_each_pin_its_own_wire(tmp_path):
    text = NETLIST.read_text()
    flops = recovery.read_flops(text)
    copy = recovery.isolate(text, flops)
    assert copy.count(".D(recovery_d_") == 3
    assert copy.count(".CLK(recovery_clock_") == 3
    assert " assign recovery_clock_1 = \\clknet_1_0__leaf_slice_clk[5] ;" in copy
    assert " assign recovery_q_1 = ~hold;" in copy
    assert " assign recovery_d_2 = hold;" in copy
    # the nand still reads the synchroniser's own net
    assert ".B(\\sync[0] ));" in copy

    # the copy and the include still elaborate with the kit's cell models
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    (tmp_path / "recovery_netlist.v").write_text(copy)
    (tmp_path / "recovery_flops.svh").write_text(recovery.flop_include(flops))
    (tmp_path / "top.sv").write_text(
        "module top;\n logic clk, rst_n, cmp;\n wire eoc, hold;\n"
        " sar_logic dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .eoc(eoc), .hold(hold));\n"
        ' `include "recovery_flops.svh"\n'
        " initial begin\n  force_d(1, 1'b1);\n  release_d(1);\n  #1 $display(\"flops %0d\", Flops);\n end\n"
        "endmodule\n")
    build = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "top.vvp"), "-s", "top",
                            str(tmp_path / "top.sv"), str(tmp_path / "recovery_netlist.v"),
                            str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "top.vvp")], capture_output=True, text=True)
    assert "flops 3" in run.stdout


def test_ideal_code_steps_at_zero():
    assert recovery.ideal_code(0.3) == 512
    assert recovery.ideal_code(-0.3) == 511
    assert recovery.ideal_code(255.5) == 767
    assert recovery.ideal_code(-255.5) == 256
    assert recovery.ideal_code(-600.0) == 0
    assert recovery.ideal_code(600.0) == 1023


def test_inputs_sit_inside_a_code():
    values = recovery.inputs(7, 300)
    assert values == recovery.inputs(7, 300)
    for value, code, opposite in values:
        assert 0.25 <= value - (code - 512) <= 0.75
        assert opposite == recovery.ideal_code(-value)
        assert abs(opposite - code) >= 2
    codes = [code for _, code, _ in values]
    assert all(abs(b - a) >= 2 for a, b in zip(codes, codes[1:] + codes[:1]))


def test_table_holds_the_releases_and_one_upset_a_flop():
    table = recovery.cases(5, 7)
    resets = [case for case in table if case.kind == "reset"]
    assert len(resets) >= 40
    assert sum(case.release_ps < recovery.NEAR_EDGE_PS for case in resets) == 10
    assert max(case.release_ps for case in resets) < 2 * recovery.HALF_PS
    assert sorted(case.flop for case in table if case.kind == "upset") == list(range(5))
    assert all(0 <= case.cycle < recovery.CYCLES for case in table)
    powerdowns = [case for case in table if case.kind == "powerdown"]
    assert len(powerdowns) >= 20
    assert {case.cycle for case in powerdowns} == set(range(recovery.CYCLES))
    assert all(0 < case.release_ps < 2 * recovery.HALF_PS and 0 < case.wake_ps < 2 * recovery.HALF_PS
               for case in powerdowns)
    assert sum(case.wake_ps < recovery.NEAR_EDGE_PS for case in powerdowns) == 4
    channels = [case for case in table if case.kind == "channel"]
    assert {case.cycle for case in channels} == set(range(recovery.CYCLES))
    assert table[-1].line() == f"upset {table[-1].cycle} 4 0 1 -1"


def test_bench_output_gives_the_figures():
    figures, wrong, not_upset = recovery.read_output(OUTPUT.read_text(), TABLE, 2)
    assert figures == {
        "recovery_wrong_conversions": 1,
        "recovery_release_instants": 2,
        "recovery_releases_near_edge": 1,
        "recovery_flops": 2,
        "recovery_flops_upset": 2,
        "recovery_upsets_at_edges": 1,
        "recovery_upsets_by_pulse": 1,
        "recovery_conversions_checked": 18,
        "recovery_first_edge_earliest": 3,
        "recovery_first_edge_latest": 4,
        "recovery_powerdowns": 1,
        "recovery_powerdowns_near_edge": 1,
        "recovery_wake_edge_earliest": 1,
        "recovery_wake_edge_latest": 1,
        "recovery_channel_changes": 1,
    }
    assert wrong == [(1, 2, "code 17 where 18 is right, 13 cmp_clk pulses")]
    assert not_upset == []


def test_flop_left_alone_is_named():
    text = OUTPUT.read_text().replace("upset 3 pulse", "upset 3 none")
    figures, _, not_upset = recovery.read_output(text, TABLE, 2)
    assert not_upset == [3]
    assert figures["recovery_flops_upset"] == 1


@pytest.mark.parametrize("old, new", [
    ("first 1 4", "first 1 four"),
    ("wrong = 1\n", ""),
    ("conversions = 18", "conversions = 17"),
    ("checked 3 3\n", ""),
    ("checked 2 3", "checked 2 2"),
    ("upset 2 edge", "upset 2 sideways"),
    ("flops = 2", "flops = 3"),
    ("first 0 3", "upset 0 edge"),
    ("first 4 1\n", ""),
    ("checked 5 3\n", ""),
])
def test_garbled_output_is_refused(old, new):
    text = OUTPUT.read_text()
    assert old in text
    with pytest.raises(recovery.RecoveryError):
        recovery.read_output(text.replace(old, new), TABLE, 2)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(recovery.RecoveryError, match="missing"):
        recovery.run_recovery(tmp_path / "run", tmp_path / "6_final.v", tmp_path / "replay.sdf")
