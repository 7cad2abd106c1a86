import numpy as np
import pytest

from characterisation.mismatch import SweepError, figures, offset_summary, samples


def test_summary_known_answer():
    mean, sigma, worst = offset_summary([1.0, -2.0, 0.5, 0.5])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.sqrt(5.5 / 3))
    assert worst == -2.0


def test_worst_keeps_its_sign_in_both_orders():
    assert offset_summary([-3.0, 2.5])[2] == -3.0
    assert offset_summary([2.5, -3.0])[2] == -3.0
    assert offset_summary([3.0, -2.5])[2] == 3.0
    assert offset_summary([-2.5, 3.0])[2] == 3.0


def place(folder, bench, sample, text):
    run = folder / "spec" / bench / f"tt_sample_{sample}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_samples_in_seed_order(tmp_path):
    for sample in (1, 2, 10):
        place(tmp_path, "offset", sample, f"codes: 512 511\nsigned_offset_lsb = {sample / 2}\n")
    assert samples(tmp_path, "offset", ["signed_offset_lsb"], 3)[:, 0] == pytest.approx([0.5, 1.0, 5.0])


def test_missing_sample_fails(tmp_path):
    place(tmp_path, "offset", 1, "signed_offset_lsb = 0.5\n")
    with pytest.raises(SweepError):
        samples(tmp_path, "offset", ["signed_offset_lsb"], 2)


def test_missing_figure_fails(tmp_path):
    place(tmp_path, "offset", 1, "offset_lsb = 0.5\n")
    with pytest.raises(SweepError):
        samples(tmp_path, "offset", ["signed_offset_lsb"], 1)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("signed_offset_lsb = half\n")
    with pytest.raises(SweepError):
        figures(log)
