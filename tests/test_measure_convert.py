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


def standard(low_real=26.0, high_real=26.0 + 204.8 * 1.01, codes=(25, 128, 231), full_scale=(251, 251.4)):
    return [
        (36e-6, 0.6, False, codes[1], 128.2, 12),
        (42e-6, 0.2, False, codes[0], low_real, 12),
        (46e-6, 1.0, False, codes[2], high_real, 12),
        (56e-6, 1.08, False, full_scale[0], full_scale[1], 12),
    ]


def untrimmed(first_codes=(151, 151), bypass_reals=(24.0, 24.0 + 204.8 * 0.8)):
    return [
        (4.5e-6, 0.6, True, first_codes[0], first_codes[0] + 0.4, 12),
        (10.6e-6, 0.6, True, first_codes[1], first_codes[1] + 0.4, 12),
        (17e-6, 0.2, True, 24, bypass_reals[0], 12),
        (19.5e-6, 1.0, True, 188, bypass_reals[1], 12),
    ]


def write_pair(tmp_path, trimmed_rows, untrimmed_rows):
    paths = (tmp_path / "trimmed.dat", tmp_path / "untrimmed.dat")
    convert_record.write(paths[0], trimmed_rows)
    convert_record.write(paths[1], untrimmed_rows)
    return paths


def run(tmp_path, conversions, bypass_conversions=None, **kwargs):
    bypass_conversions = untrimmed() if bypass_conversions is None else bypass_conversions
    paths = write_pair(tmp_path, convert_record.build(conversions, **kwargs),
                       convert_record.build_untrimmed(bypass_conversions))
    return measure.figures(*(measure.load(path) for path in paths))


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
        starts = (53.5e-6, 62.5e-6)
        conversions[3:] = [(start,) + item[1:] for start, item in zip(starts, conversions[3:])]
        result = run(tmp_path, conversions)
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
    with pytest.raises(measure.RecordError, match="CAL_BYPASS conversion at 1.0 V"):
        run(tmp_path, standard(), untrimmed()[:3])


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
    paths = write_pair(tmp_path, convert_record.build(standard()), convert_record.build_untrimmed(untrimmed()))
    assert measure.main(["measure_convert.py", str(paths[0]), str(tmp_path / "absent.dat")]) == 1
    assert measure.main(["measure_convert.py", str(tmp_path / "absent.dat"), str(paths[1])]) == 1


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "trimmed.dat"
    path.write_text("time v(en)\n0 0\n1 1\n")
    with pytest.raises(measure.RecordError):
        measure.load(path)


def test_missing_wake_up_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="EN rises 1 times"):
        run(tmp_path, standard(), warm=None)


def test_kickback_early_in_ramp_is_ignored(tmp_path):
    result = run(tmp_path, standard(), kick=2)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=0.02)


# Control lines must stay within their rails
@pytest.mark.parametrize("column, level, fails", [("v(trk)", 20.0, True), ("v(rst_int)", -12.0, True),
                                                  ("v(en)", 1.9, False), ("v(done)", -0.1, False)])
def test_control_line_off_its_rails(tmp_path, column, level, fails):
    rows = convert_record.build(standard())
    index = convert_record.COLUMNS.index(column)
    rows[len(rows) // 2][index] = level
    paths = write_pair(tmp_path, rows, convert_record.build_untrimmed(untrimmed()))
    records = [measure.load(path) for path in paths]
    if fails:
        with pytest.raises(measure.RecordError):
            measure.figures(*records)
    else:
        assert measure.figures(*records)["trim_code"] == 12


# CAL_BYPASS record: untrimmed gain, first codes and auto-zero opening
def test_untrimmed_gain_known_answer(tmp_path):
    result = run(tmp_path, standard(), untrimmed(bypass_reals=(24.0, 24.0 + 204.8 * 0.773)))
    assert result["gain_error_untrimmed_pct"] == pytest.approx(-22.7, abs=0.02)


def test_untrimmed_gain_ignores_trimmed_record(tmp_path):
    result = run(tmp_path, standard(high_real=26.0 + 204.8 * 0.9))
    assert result["gain_error_pct"] == pytest.approx(-10.0, abs=0.02)
    assert result["gain_error_untrimmed_pct"] == pytest.approx(-20.0, abs=0.02)


@pytest.mark.parametrize("first_codes, step", [((151, 151), 0), ((153, 151), 2), ((151, 153), 2)])
def test_first_code_step_both_orders(tmp_path, first_codes, step):
    result = run(tmp_path, standard(), untrimmed(first_codes=first_codes))
    assert (result["first_code"], result["second_code"]) == first_codes
    assert result["first_code_step_lsb"] == step


def test_auto_zero_opening_known_answer(tmp_path):
    result = run(tmp_path, standard())
    assert result["az_open_us"] == pytest.approx(4.5 - 2 * 0.03125, abs=1e-3)
    assert result["op_at_az_open_v"] == pytest.approx(convert_record.OUTPUT_AT_OPEN[0], abs=1e-3)
    assert result["on_at_az_open_v"] == pytest.approx(convert_record.OUTPUT_AT_OPEN[1], abs=1e-4)


def test_first_code_at_another_input_fails(tmp_path):
    conversions = untrimmed()
    conversions[1] = (conversions[1][0], 0.5) + conversions[1][2:]
    with pytest.raises(measure.RecordError, match="conversion 2"):
        run(tmp_path, standard(), conversions)


def test_trimmed_first_code_fails(tmp_path):
    conversions = untrimmed()
    conversions[0] = conversions[0][:2] + (False,) + conversions[0][3:]
    with pytest.raises(measure.RecordError, match="conversion 1"):
        run(tmp_path, standard(), conversions)


def test_records_swapped_fail(tmp_path):
    paths = write_pair(tmp_path, convert_record.build(standard()), convert_record.build_untrimmed(untrimmed()))
    with pytest.raises(measure.RecordError):
        measure.figures(*(measure.load(path) for path in reversed(paths)))


def test_missing_untrimmed_crossing_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="no preamplifier crossing"):
        run(tmp_path, standard(), untrimmed(bypass_reals=(24.0, 400.0)))


def test_garbled_untrimmed_record_fails(tmp_path):
    paths = write_pair(tmp_path, convert_record.build(standard()), convert_record.build_untrimmed(untrimmed()))
    text = paths[1].read_text().splitlines()
    text[5] = text[5].rsplit(" ", 2)[0]
    paths[1].write_text("\n".join(text) + "\n")
    assert measure.main(["measure_convert.py", str(paths[0]), str(paths[1])]) == 1
    with pytest.raises(measure.RecordError, match="unreadable row"):
        measure.load(paths[1])


def test_main_without_records_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure_convert.py"]) == 1
