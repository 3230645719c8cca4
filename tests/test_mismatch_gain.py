# ============================================================================
# test_mismatch_gain.py   Known answers for the mismatch gain summary
# ============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mismatch_gain", ROOT / "bench" / "mismatch_gain.py")
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)


def write_samples(folder, gains, corner="tt"):
    for index, gain in enumerate(gains, start=1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir()
        (sample / "command.log").write_text(f"wake_us = 33.1\ngain_error_pct = {gain}\ntrim_code = 12\n")


# Known answers
def test_mean_and_sigma(tmp_path):
    write_samples(tmp_path, [1.0, -1.0, 1.0, -1.0])
    result = summary.statistics([s["gain_error_pct"] for s in summary.collect(tmp_path, "tt", 4)])
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx(2 / 3 ** 0.5)
    assert result["high"] == pytest.approx(3 * 2 / 3 ** 0.5)
    assert result["low"] == pytest.approx(-3 * 2 / 3 ** 0.5)


def test_extremes_in_either_order(tmp_path):
    for gains in ([0.5, -0.4, 1.2], [1.2, -0.4, 0.5]):
        result = summary.statistics(gains)
        assert result["max"] == 1.2
        assert result["min"] == -0.4


def test_main_prints_samples(tmp_path, capsys):
    write_samples(tmp_path, [0.3, 0.5])
    assert summary.main(["x", str(tmp_path), "tt", "2"]) == 0
    out = capsys.readouterr().out
    assert "gain_mean_pct = 0.400" in out


# Missing and garbled input
def test_missing_sample_fails(tmp_path, capsys):
    write_samples(tmp_path, [0.3, 0.5])
    assert summary.main(["x", str(tmp_path), "tt", "3"]) == 1


def test_garbled_line_fails(tmp_path):
    write_samples(tmp_path, [0.3, 0.5])
    (tmp_path / "tt_sample_2" / "command.log").write_text("gain_error_pct = 0.5\nTraceback (most recent call)\n")
    with pytest.raises(summary.SampleError):
        summary.collect(tmp_path, "tt", 2)


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [0.3, 0.5])
    (tmp_path / "tt_sample_1" / "command.log").write_text("trim_code = 12\n")
    with pytest.raises(summary.SampleError):
        summary.collect(tmp_path, "tt", 2)


def test_not_a_number_fails(tmp_path):
    write_samples(tmp_path, [0.3, 0.5])
    (tmp_path / "tt_sample_1" / "command.log").write_text("gain_error_pct = nan\ntrim_code = 12\n")
    with pytest.raises(summary.SampleError):
        summary.collect(tmp_path, "tt", 2)


def test_one_sample_has_no_sigma():
    with pytest.raises(summary.SampleError):
        summary.statistics([0.4])


def test_full_command_log_reads(tmp_path):
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "command.log").write_text(
        "wake_us = 32.9759\ncode_error_lsb = 2.4\ngain_error_pct = -1.1652\ngain_error_integer_pct = -0.878906\n"
        "warm_wake_us = 11.1863\nwarm_code = 253\ntrim_code = 12\n"
        "code_02 = 25\ncode_06 = 126\ncode_10 = 228\ncode_108 = 248\nreal_code_108 = 248.47\n"
        "fullscale_code_error_lsb = 2.88\ngain_error_untrimmed_pct = -1.16596\nfirst_code = 126\n"
        "second_code = 126\nfirst_code_step_lsb = 0\naz_open_us = 4.0\nop_at_az_open_v = 0.8\n"
        "on_at_az_open_v = 0.8\ncpu_trimmed_s = 1200.0\ncpu_untrimmed_s = 480.0\n")
    values = summary.read_sample(sample / "command.log")
    assert values["gain_error_pct"] == pytest.approx(-1.1652)
    assert values["code_108"] == 248
