import subprocess
import sys

import pytest

from measure import stream
from measure.linearity import RecordError


def bits(frame):
    """tst_out in the 14 cycles after an eoc: idle, the 12-bit frame, idle."""
    return f"0{frame:012b}0"


def write(path, rows):
    lines = ["# conversion input_lsb code tst_en tst_out_cycles_0_to_13_after_eoc"]
    lines += [f"{index} {value} {code} {tst_en} {pattern}" for index, (value, code, tst_en, pattern) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path, rows):
    return stream.figures(stream.read(write(path, rows)))


def test_known_frame(tmp_path):
    # B = 599, E1 = 1, E0 = 0
    frame = 599 << 2 | 0b10
    assert bits(frame) == "01001010111100"
    assert figures(tmp_path / "record.txt", [(88.3, 600, 1, bits(frame))]) == {
        "frames": 1, "stream_mismatches": 0, "subtracting_conversions": 0}


def test_swapped_bits_are_caught(tmp_path):
    # D9 and D8 of 599 + 1 + 0 exchanged on the pin
    pattern = list(bits(599 << 2 | 0b10))
    pattern[1], pattern[2] = pattern[2], pattern[1]
    result = figures(tmp_path / "record.txt", [(88.3, 600, 1, "".join(pattern))])
    assert result["stream_mismatches"] == 1


def test_correction_clamps_at_full_scale(tmp_path):
    rows = [(512.4, 1023, 1, bits(1023 << 2 | 0b11)), (511.9, 1023, 1, bits(1022 << 2 | 0b11))]
    assert figures(tmp_path / "record.txt", rows) == {
        "frames": 2, "stream_mismatches": 0, "subtracting_conversions": 0}


def test_a_code_below_its_binary_code_is_counted(tmp_path):
    result = figures(tmp_path / "record.txt", [(20.0, 530, 1, bits(531 << 2))])
    assert result["subtracting_conversions"] == 1
    assert result["stream_mismatches"] == 1


def test_conversions_without_a_frame_are_left_out(tmp_path):
    rows = [(0.3, 512, 0, "0" * 14), (0.3, 512, 1, bits(511 << 2 | 0b01)), (0.3, 512, 0, "0" * 14)]
    assert figures(tmp_path / "record.txt", rows)["frames"] == 1


@pytest.mark.parametrize("line", [
    "0 88.3 600 1 0100101011110",      # 13 cycles
    "0 88.3 600 1 01001010111100 7",   # a sixth field
    "0 88.3 600 1 0100101011x100",     # an unknown bit
    "0 88.3 600 2 01001010111100",     # tst_en neither 0 nor 1
    "0 88.3 1024 1 01001010111100",    # code out of range
    "0 nan 600 1 01001010111100",
    "1 88.3 600 1 01001010111100",     # first conversion numbered 1
])
def test_a_bad_record_raises(tmp_path, line):
    path = tmp_path / "record.txt"
    path.write_text(line + "\n")
    with pytest.raises(RecordError):
        stream.read(path)


def test_an_empty_or_missing_record_raises(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# conversion input_lsb code tst_en tst_out_cycles_0_to_13_after_eoc\n")
    with pytest.raises(RecordError):
        stream.read(path)
    with pytest.raises(RecordError):
        stream.read(tmp_path / "none.txt")


def test_command_sums_its_records(tmp_path):
    first = write(tmp_path / "first.txt", [(88.3, 600, 1, bits(599 << 2 | 0b10))])
    second = write(tmp_path / "second.txt", [(20.0, 530, 1, bits(531 << 2))])
    result = subprocess.run([sys.executable, "-m", "measure.stream", str(first), str(second)],
                            capture_output=True, text=True, check=True)
    assert result.stdout.split("\n")[:3] == ["frames = 2", "stream_mismatches = 1", "subtracting_conversions = 1"]


def test_command_fails_on_a_truncated_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 88.3 600 1 0100101\n")
    result = subprocess.run([sys.executable, "-m", "measure.stream", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
