"""Summary of the mismatch sweep: offset over its seeds and the endpoint error of each dc_transfer seed."""

import pathlib
import re
import sys

import numpy as np

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class SweepError(ValueError):
    pass


def figures(log):
    """The 'name = number' lines of one run's post log."""
    found = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SweepError(f"{log}: '{line}' has no number") from None
    return found


def samples(folder, bench, names, count):
    """One row of the named figures for each sample, in sample order."""
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*_sample_*/post.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != count:
        raise SweepError(f"{folder} holds {len(logs)} {bench} samples where {count} were expected")
    rows = []
    for log in logs:
        found = figures(log)
        missing = [name for name in names if name not in found]
        if missing:
            raise SweepError(f"{log} lacks {', '.join(missing)}")
        rows.append([found[name] for name in names])
    return np.array(rows)


def offset_summary(offsets):
    offsets = np.asarray(offsets, dtype=float)
    worst = offsets[np.argmax(np.abs(offsets))]
    return offsets.mean(), offsets.std(ddof=1), worst


def main(offset_folder, offset_count, dc_folder, dc_count, channel1_folder=None, channel1_count=0):
    offsets = samples(offset_folder, "offset", ["signed_offset_lsb"], offset_count)[:, 0]
    mean, sigma, worst = offset_summary(offsets)
    print(f"offset over {offset_count} seeds: mean {mean:+.2f} LSB, sigma {sigma:.2f} LSB, worst {worst:+.2f} LSB")
    print(f"offset_mean_lsb = {mean:.3f}")
    print(f"offset_sigma_lsb = {sigma:.3f}")
    print(f"offset_worst_lsb = {worst:.2f}")

    if channel1_folder is not None:
        channel1 = samples(channel1_folder, "offset_channel1", ["signed_offset_lsb"], channel1_count)[:, 0]
        mean, sigma, worst = offset_summary(channel1)
        print(f"channel 1 offset over {channel1_count} seeds: mean {mean:+.2f} LSB, sigma {sigma:.2f} LSB, "
              f"worst {worst:+.2f} LSB")
        print(f"channel1_offset_mean_lsb = {mean:.3f}")
        print(f"channel1_offset_sigma_lsb = {sigma:.3f}")
        print(f"channel1_offset_worst_lsb = {worst:.2f}")
        if channel1_count == offset_count:
            step = channel1 - offsets
            print(f"channel1_minus_channel0_worst_lsb = {step[np.argmax(np.abs(step))]:.2f}")

    names = ["endpoint_error_lsb", "binary_endpoint_error_lsb", "corrections_made", "saturation_margin_lsb"]
    rows = samples(dc_folder, "dc_transfer", names, dc_count)
    print()
    print(f"{'seed':>4} {'corrected':>10} {'binary':>8} {'corrections':>11} {'margin':>6}")
    for seed, row in enumerate(rows, 1):
        print(f"{seed:4d} {row[0]:10.2f} {row[1]:8.2f} {row[2]:11.0f} {row[3]:6.0f}")
    print(f"endpoint_error_worst_lsb = {rows[:, 0].max():.2f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) not in (5, 7):
            raise IndexError("give the offset folder and count, the dc_transfer folder and count, and optionally "
                             "the channel 1 offset folder and count")
        extra = (sys.argv[5], int(sys.argv[6])) if len(sys.argv) == 7 else ()
        main(sys.argv[1], int(sys.argv[2]), sys.argv[3], int(sys.argv[4]), *extra)
    except (SweepError, OSError, IndexError, ValueError) as error:
        sys.exit(f"error: {error}")
