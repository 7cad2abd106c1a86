import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_clock_pin_keeps_its_state_dependent_tables(tmp_path):
    target = tmp_path / "once.lib"
    assert run_flow.clock_tables_once(CASES / "flow_clock_tables.lib", target) == 1
    text = target.read_text()
    for kept in ("0.01", "0.02", "0.04", "0.05", "0.06"):
        assert f'"{kept}"' in text
    assert '"0.03"' not in text
    assert text.count("{") == text.count("}")


def test_liberty_without_such_a_pin_is_refused(tmp_path):
    source = tmp_path / "plain.lib"
    source.write_text((CASES / "flow_clock_tables.lib").read_text().replace("clock : true;", ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.clock_tables_once(source, tmp_path / "once.lib")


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
