# ---------------------------------------------------------------------------
# test_samples.py    sample summary of mismatch runs
# ---------------------------------------------------------------------------
import pytest

from mintree import post
from mintree.measure import MeasureError


def write_runs(folder, point, values, figure="offset_pct"):
    for number, value in enumerate(values, start=1):
        run = folder / f"{point}_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"{figure} = {value}\n")


def test_known_mean_and_sigma(tmp_path):
    write_runs(tmp_path, "tt_iin_1u", [1.0, 3.0, -1.0, 5.0])
    write_runs(tmp_path, "tt_iin_5u", [0.5, 0.5, 1.5, 1.5])
    summary = post.sample_summary(tmp_path, "offset_pct", 4)
    assert summary["tt_iin_1u"]["count"] == 4
    assert summary["tt_iin_1u"]["mean"] == pytest.approx(2.0)
    # sample sigma, n - 1 in the denominator
    assert summary["tt_iin_1u"]["sigma"] == pytest.approx(2.5819889, rel=1e-6)
    assert summary["tt_iin_5u"]["sigma"] == pytest.approx(0.5773503, rel=1e-6)


def test_sign_of_the_mean(tmp_path):
    write_runs(tmp_path, "tt_iin_1u", [-2.0, -4.0])
    assert post.sample_summary(tmp_path, "offset_pct", 2)["tt_iin_1u"]["mean"] == pytest.approx(-3.0)


def test_short_count_fails(tmp_path):
    write_runs(tmp_path, "tt_iin_1u", [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="3 samples, 4 expected"):
        post.sample_summary(tmp_path, "offset_pct", 4)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, "tt_iin_1u", [1.0, 2.0])
    (tmp_path / "tt_iin_1u_sample_2" / "post.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.sample_summary(tmp_path, "offset_pct", 2)


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path, "tt_iin_1u", [1.0, "nan"])
    with pytest.raises(MeasureError):
        post.sample_summary(tmp_path, "offset_pct", 2)
    write_runs(tmp_path / "other", "tt_iin_1u", [1.0, "1.2.3"])
    with pytest.raises(MeasureError, match="not a number"):
        post.sample_summary(tmp_path / "other", "offset_pct", 2)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, "tt_iin_1u", [1.0, 2.0], figure="other_pct")
    with pytest.raises(MeasureError, match="0 times"):
        post.sample_summary(tmp_path, "offset_pct", 2)


def test_missing_folder_exits_non_zero(tmp_path, capsys):
    assert post.main(["samples", str(tmp_path / "none"), "offset_pct", "30"]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_prints_summary(tmp_path, capsys):
    write_runs(tmp_path, "tt_iin_1u", [1.0, 3.0])
    assert post.main(["samples", str(tmp_path), "offset_pct", "2"]) == 0
    out = capsys.readouterr().out
    assert "tt_iin_1u: offset_pct count 2, mean +2, sigma 1.414" in out
