import subprocess
import sys

import numpy as np
import pytest

from measure.correction import POINTS, SWEEPS, staircase
from measure.linearity import RecordError


def test_clean_staircase():
    assert staircase([0.0, 0.25, 0.5, 0.75, 1.0], [255, 255, 256, 256, 257]) == (0, 0)


def test_step_back_is_counted():
    assert staircase([0.0, 0.25, 0.5, 0.75], [255, 256, 255, 256]) == (1, 0)


def test_skip_counts_the_missing_codes():
    assert staircase([0.0, 0.25, 0.5], [255, 258, 258]) == (0, 2)


def test_order_is_by_input_not_by_row():
    # the same sweep given falling, then shuffled
    assert staircase([1.0, 0.75, 0.5, 0.25, 0.0], [257, 256, 256, 255, 255]) == (0, 0)
    assert staircase([0.5, 0.0, 1.0, 0.25, 0.75], [256, 255, 257, 255, 256]) == (0, 0)


def test_falling_codes_on_a_rising_input_are_step_backs():
    assert staircase([0.0, 0.25, 0.5], [257, 256, 255]) == (2, 0)


def test_short_or_equal_inputs_fail():
    with pytest.raises(RecordError):
        staircase([0.0], [255])
    with pytest.raises(RecordError):
        staircase([0.0, 0.0], [255, 256])
    with pytest.raises(RecordError):
        staircase([0.0, 0.25], [255])


def write(folder, rows):
    lines = ["# index input_v code stream"] + [f"{i} {v} {c} {s}" for i, (v, c, s) in enumerate(rows)]
    (folder / "conversions.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "measure.correction"], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_bench_record_known_answer(tmp_path):
    rows = []
    for base in (255, 639):
        for point in range(POINTS):
            code = base + point // 4
            # one conversion of each sweep decided B two low and added two
            binary, extra = (code - 2, 0b11) if point == 6 else (code - 1, 0b10)
            rows.append((base * 1e-3 + point * 1e-4, code, binary << 2 | extra))
    write(tmp_path, rows)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"step_backs": "0", "skipped_codes": "0", "corrections_made": "2", "stream_mismatches": "0"}


def test_truncated_record_fails(tmp_path):
    write(tmp_path, [(i * 1e-4, 255, 255 << 2) for i in range(SWEEPS * POINTS - 1)])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
