import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
TABLES = CASES / "flow_power_tables.lib"
FLOP = "sg13g2_dfrbpq_1"


def test_default_tables_are_counted_once(tmp_path):
    target = tmp_path / "once.lib"
    found = run_flow.liberty.doubled_tables_once(TABLES, target)
    assert found == [
        ("sg13g2_dfrbpq_1", "CLK", "Q * !RESET_B"),
        ("sg13g2_dfrbpq_1", "D", None),
        ("sg13g2_lgcp_1", "GATE", "CLK"),
        ("sg13g2_mux2_1", "S", "(!A0 * A1) + (A0 * !A1)"),
    ]
    text = target.read_text()
    assert '"0.007"' not in text
    assert '"0.005"' in text and '"0.006"' in text
    assert text.count("{") == text.count("}")

    # the flop's clock pin at D = Q = 0: the state's table, 0.02 pJ each way at 0.2 ns, and the
    # default table of 0.01 pJ each way on top of it, which the counted-once Liberty leaves out
    state = {"D": 0, "Q": 0, "RESET_B": 1}
    assert run_flow.liberty.Library(TABLES).input_energy(FLOP, "CLK", state, 0.2) == pytest.approx(0.06)
    assert run_flow.liberty.Library(target).input_energy(FLOP, "CLK", state, 0.2) == pytest.approx(0.04)

    # the gate's enable: half the default table, where the clock is high, is kept
    gate = run_flow.liberty.Library(target).input_energy("sg13g2_lgcp_1", "GATE", {"CLK": 0.5}, 0.2)
    assert gate == pytest.approx(0.02)


def test_table_between_its_points():
    library = run_flow.liberty.Library(TABLES)
    assert library.output_energy(FLOP, "Q", "CLK", 0.2, 0.006) == pytest.approx(0.1)
    assert library.output_energy(FLOP, "Q", "CLK", 0.1, 0.011) == pytest.approx(0.08)


def test_when_conditions():
    assert run_flow.liberty.probability("(B * !C) + (!B)", {"B": 0.25, "C": 0.5}) == pytest.approx(0.875)
    assert run_flow.liberty.probability("A ^ B'", {"A": 1.0, "B": 1.0}) == pytest.approx(1.0)
    assert run_flow.liberty.uncovered(["CLK", "(!CLK * RESET_B)", "(!CLK * !RESET_B)"]) is None
    for garbled in ("A & (B", "A + ", "A $ B"):
        with pytest.raises(run_flow.liberty.LibertyError):
            run_flow.liberty.uncovered([garbled])


def test_floor_from_the_kept_registers():
    # counter 4 x 14 x (0.04 + 0.002 pJ) + 7 x 0.04; two gates of three flops, 4 edges and one
    # enable window each 2 x (0.14 + 0.03 + 4 x 0.008 + 4 x (0.12 + 0.006)); the comparator's gate
    # 0.14 + 0.03 + 12 x 0.008; the clock buffer, inverter and pins 14 x (0.006 + 0.002 + 0.022):
    # 4.730 pJ in 14 periods of 357.14 ns
    kept = [("group", 2, 3, 4, 1, "clk"), ("comparator clock", 1, 0, 12, 1, "clk_n")]
    floor = run_flow.floor_power(run_flow.liberty.Library(TABLES), kept, counter_bits=4)
    assert floor == pytest.approx(4.730e-12 / (14 * 357.14e-9) * 1e6, rel=1e-6)


def test_broken_liberty_is_refused(tmp_path):
    unbalanced = tmp_path / "unbalanced.lib"
    unbalanced.write_text(TABLES.read_text().rsplit("}", 1)[0])
    with pytest.raises(run_flow.liberty.LibertyError):
        run_flow.liberty.Library(unbalanced)

    plain = tmp_path / "plain.lib"
    plain.write_text(re.sub(r'\s*when : "[^"]*";', "", TABLES.read_text()))
    with pytest.raises(run_flow.liberty.LibertyError):
        run_flow.liberty.doubled_tables_once(plain, tmp_path / "once.lib")

    missing = tmp_path / "missing.lib"
    missing.write_text(TABLES.read_text().replace("sg13g2_inv_1", "sg13g2_inv_2"))
    with pytest.raises(run_flow.liberty.LibertyError):
        run_flow.floor_power(run_flow.liberty.Library(missing), [])


def test_replay_delays_keep_cell_paths_alone(tmp_path):
    target = tmp_path / "replay.sdf"
    assert run_flow.replay_delays(CASES / "flow_delays.sdf", target) == 2
    text = target.read_text()
    for gone in ("INTERCONNECT", "COND", "TIMINGCHECK", "VOLTAGE"):
        assert gone not in text
    assert "(INSTANCE code\\[0\\]\\$_DFF_PN0_)" in text
    assert text.count("(IOPATH") == 4
    assert "(IOPATH S X (0.1570:0.1582:0.1593) (0.1620:0.1637:0.1654))" in text
    assert text.count("(") == text.count(")")
