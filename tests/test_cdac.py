import importlib.util
import pathlib

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"


def generator():
    spec = importlib.util.spec_from_file_location("cdac", CELLS / "cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_generated_one():
    assert (CELLS / "cdac.sp").read_text() == generator().netlist()


def test_unit_count_and_weights():
    groups = dict(generator().GROUPS)
    assert sum(groups.values()) == 512
    for k in range(1, 9):
        assert groups[f"b{k}a"] == groups[f"b{k}b"] == 2 ** (k - 1)
    assert groups["b0"] == groups["bd"] == 1
