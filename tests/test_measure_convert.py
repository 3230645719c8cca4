# ============================================================================
# test_measure_convert.py   Known answers for the convert-bench figures
# ============================================================================
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import convert_record  # noqa: E402

spec = importlib.util.spec_from_file_location("measure_convert", ROOT / "bench" / "measure_convert.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


def standard(low_real=26.0, high_real=26.0 + 204.8 * 1.01, codes=(25, 128, 231),
             bypass_reals=(24.0, 24.0 + 204.8 * 0.8), full_scale=(251, 251.4)):
    return [
        (36e-6, 0.6, False, codes[1], 128.2, 12),
        (42e-6, 0.2, False, codes[0], low_real, 12),
        (46e-6, 1.0, False, codes[2], high_real, 12),
        (56e-6, 1.08, False, full_scale[0], full_scale[1], 12),
        (68e-6, 0.2, True, 24, bypass_reals[0], 14),
        (74e-6, 1.0, True, 188, bypass_reals[1], 14),
    ]


def run(tmp_path, conversions, **kwargs):
    path = tmp_path / "convert.dat"
    convert_record.write(path, convert_record.build(conversions, **kwargs))
    return measure.figures(measure.load(path))


# Known answers
def test_gain_error_known_answer(tmp_path):
    result = run(tmp_path, standard())
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["gain_error_untrimmed_pct"] == pytest.approx(-20.0, abs=0.02)


def test_gain_error_sign(tmp_path):
    result = run(tmp_path, standard(high_real=26.0 + 204.8 * 0.99))
    assert result["gain_error_pct"] == pytest.approx(-1.0, abs=0.02)


def test_integer_gain_error(tmp_path):
    result = run(tmp_path, standard(codes=(25, 128, 230), high_real=230.5))
    assert result["gain_error_integer_pct"] == pytest.approx(100 * (205 / 204.8 - 1), abs=1e-6)


def test_wake_times(tmp_path):
    result = run(tmp_path, standard(), wake_valid=34.5e-6, warm=(89e-6, 100.2e-6, 255))
    assert result["wake_us"] == pytest.approx(33.5, abs=0.01)
    assert result["warm_wake_us"] == pytest.approx(11.2, abs=0.01)
    assert result["warm_code"] == 255


def test_trim_code(tmp_path):
    assert run(tmp_path, standard())["trim_code"] == 12


# Worst code error in either position
@pytest.mark.parametrize("codes, worst", [((25, 131, 231), 3.0), ((29, 128, 230), 3.4),
                                          ((25, 128, 236), 5.6)])
def test_code_error_picks_worst(tmp_path, codes, worst):
    result = run(tmp_path, standard(codes=codes, high_real=codes[2] + 0.5))
    assert result["code_error_lsb"] == pytest.approx(worst, abs=1e-9)


def test_later_conversion_wins(tmp_path):
    first = (26.0 + 204.8 * 1.005, 26.0 + 204.8 * 1.01)
    for earlier, later, gain in ((first[0], first[1], 1.0), (first[1], first[0], 0.5)):
        conversions = standard(high_real=later)
        conversions.insert(2, (44.5e-6, 1.0, False, 230, earlier, 12))
        starts = (53.5e-6, 62.5e-6, 74e-6, 80e-6)
        conversions[3:] = [(start,) + item[1:] for start, item in zip(starts, conversions[3:])]
        result = run(tmp_path, conversions, bypass_wake=(71e-6, 72e-6))
        assert result["gain_error_pct"] == pytest.approx(gain, abs=0.02)


# Conversion near full scale
def test_full_scale_known_answer(tmp_path):
    result = run(tmp_path, standard(full_scale=(246, 246.6)))
    assert result["code_108"] == 246
    assert result["real_code_108"] == pytest.approx(246.6, abs=0.01)
    assert result["fullscale_code_error_lsb"] == pytest.approx(250.88 - 246, abs=1e-9)


def test_full_scale_error_above_ideal(tmp_path):
    result = run(tmp_path, standard(full_scale=(255, 255.3)))
    assert result["fullscale_code_error_lsb"] == pytest.approx(255 - 250.88, abs=1e-9)


@pytest.mark.parametrize("codes, full_scale, worst, top", [((25, 128, 236), (251, 251.4), 5.6, 0.12),
                                                            ((25, 128, 231), (245, 245.5), 0.6, 5.88)])
def test_full_scale_kept_apart_from_code_error(tmp_path, codes, full_scale, worst, top):
    result = run(tmp_path, standard(codes=codes, full_scale=full_scale))
    assert result["code_error_lsb"] == pytest.approx(worst, abs=1e-9)
    assert result["fullscale_code_error_lsb"] == pytest.approx(top, abs=1e-9)


def test_full_scale_without_crossing_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="crossing"):
        run(tmp_path, standard(full_scale=(255, 400.0)))


def test_full_scale_timeout_after_kickback_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="crossing"):
        run(tmp_path, standard(full_scale=(255, 400.0)), kick=2)


@pytest.mark.parametrize("full_scale", [(255, 200.0), (255, 256.6), (251, 250.4)])
def test_full_scale_code_far_from_its_crossing_fails(tmp_path, full_scale):
    with pytest.raises(measure.RecordError, match="timed out"):
        run(tmp_path, standard(full_scale=full_scale))


def test_full_scale_crossing_as_the_ramp_stops_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="crossing"):
        run(tmp_path, standard(full_scale=(255, 257.8)))


@pytest.mark.parametrize("full_scale", [(251, 250.6), (251, 252.4)])
def test_full_scale_lag_inside_window(tmp_path, full_scale):
    assert run(tmp_path, standard(full_scale=full_scale))["code_108"] == 251


def test_missing_full_scale_conversion_fails(tmp_path):
    conversions = [item for item in standard() if item[1] != 1.08]
    with pytest.raises(measure.RecordError, match="1.08"):
        run(tmp_path, conversions)


# Missing and garbled input
def test_missing_bypass_conversion_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        run(tmp_path, standard()[:3])


def test_missing_crossing_fails(tmp_path):
    conversions = standard()
    start, volts, bypass, code, _, trim = conversions[2]
    conversions[2] = (start, volts, bypass, code, 400.0, trim)
    with pytest.raises(measure.RecordError):
        run(tmp_path, conversions)


def test_garbled_record_fails():
    with pytest.raises(measure.RecordError):
        measure.load(ROOT / "tests" / "cases" / "convert_garbled.dat")


def test_missing_file_fails(tmp_path):
    assert measure.main(["measure_convert.py", str(tmp_path / "absent.dat")]) == 1


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "convert.dat"
    path.write_text("time v(en)\n0 0\n1 1\n")
    with pytest.raises(measure.RecordError):
        measure.load(path)


def test_missing_wake_up_fails(tmp_path):
    path = tmp_path / "convert.dat"
    rows = convert_record.build(standard(), bypass_wake=None)
    convert_record.write(path, rows)
    with pytest.raises(measure.RecordError):
        measure.figures(measure.load(path))


def test_kickback_early_in_ramp_is_ignored(tmp_path):
    path = tmp_path / "convert.dat"
    convert_record.write(path, convert_record.build(standard(), kick=2))
    result = measure.figures(measure.load(path))
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=0.02)


# Control lines must stay within their rails
@pytest.mark.parametrize("column, level, fails", [("v(trk)", 20.0, True), ("v(rst_int)", -12.0, True),
                                                  ("v(en)", 1.9, False), ("v(done)", -0.1, False)])
def test_control_line_off_its_rails(tmp_path, column, level, fails):
    rows = convert_record.build(standard())
    index = convert_record.COLUMNS.index(column)
    rows[len(rows) // 2][index] = level
    path = tmp_path / "convert.dat"
    convert_record.write(path, rows)
    record = measure.load(path)
    if fails:
        with pytest.raises(measure.RecordError):
            measure.figures(record)
    else:
        assert measure.figures(record)["trim_code"] == 12
