# ============================================================================
# test_model_run.py   Icarus runs of the analog path model
# ============================================================================
import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_run", ROOT / "bench" / "model" / "model_run.py")
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)

TYPICAL = ROOT / "tests" / "cases" / "model_typical.txt"
PERIOD = 31.25e-9


def edited(tmp_path, changes, name="parameters.txt"):
    """The typical file with some lines replaced, added or dropped (None)."""
    lines = []
    for line in TYPICAL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in changes:
            value = changes.pop(fields[0])
            if value is None:
                continue
            line = f"{fields[0]} {value}"
        lines.append(line)
    lines += [f"{name_} {value}" for name_, value in changes.items() if value is not None]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# Whole run on the typical values
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return model_run.run(TYPICAL, tmp_path_factory.mktemp("typical"))


def test_typical_landing_and_midscale(typical):
    # RC meets the target at code 12, and the ramp starts 0.4 periods late
    assert typical["trim_code"] == 12
    assert typical["midscale_code"] == 128
    tau = 3001 * 4.0e-6
    expected = (12.5e-9 - tau * math.log(1 - 0.5 / 1500)) / PERIOD
    assert typical["midscale_code_real"] == pytest.approx(expected, abs=1e-6)


def test_typical_bypass_gain(typical):
    # The same ramp at the nominal code, at the held 0.1 and 0.9 V
    tau = 3001 * 4.0e-6
    low, high = ((12.5e-9 - tau * math.log(1 - held / 1500)) / PERIOD for held in (0.1, 0.9))
    assert typical["bypass_low_code_real"] == pytest.approx(low, abs=1e-6)
    assert typical["bypass_high_code_real"] == pytest.approx(high, abs=1e-6)
    assert typical["bypass_gain_pct"] == pytest.approx(100 * ((high - low) / 204.8 - 1), abs=1e-6)


def test_typical_linearity(typical):
    # The bow of A = 3000 is about 0.02 LSB, below the ramp's resolution
    assert typical["inl_lsb"] < 0.1
    assert typical["dnl_lsb"] < 0.1
    assert typical["missing_codes"] == 0


def test_typical_over_range_point(typical):
    # 1.08 V holds 0.98 V, ideally code 250.9, plus the ramp delay
    tau = 3001 * 4.0e-6
    expected = (12.5e-9 - tau * math.log(1 - 0.98 / 1500)) / PERIOD
    assert typical["code_108_real"] == pytest.approx(expected, abs=1e-6)
    assert typical["code_108"] == math.floor(expected)


def test_typical_window(typical):
    # One code step either side of 4.0 us (about 2.1 %), well inside the
    # kit's extremes, with the last kept crossing 1.1 periods after the
    # target, so the search leaves about -1.2 to +0.9 %
    assert typical["window_rc_low_pct"] == pytest.approx(100 * (47.3 / 48.3 - 1), abs=1e-4)
    assert typical["window_rc_high_pct"] == pytest.approx(100 * (47.3 / 46.3 - 1), abs=1e-4)
    assert typical["window_codes"] == "11-13"
    assert -1.4 < typical["window_low_search_pct"] < -1.0
    assert 0.7 < typical["window_high_search_pct"] < 1.0
    term = 0.62 * 1000 / 256 * 0.2
    assert typical["window_low_pct"] == pytest.approx(typical["window_low_search_pct"] - term)
    assert typical["window_high_pct"] == pytest.approx(typical["window_high_search_pct"] + term)
    assert typical["window_low_search_pct"] <= typical["gain_error_pct"] <= typical["window_high_search_pct"]


def test_typical_margins(typical):
    # Code 31 is 40 % slower and code 0 37 % faster than the 4.0 us target
    # less the 1.1 periods of landing slack
    assert 25 < typical["code31_margin_pct"] < 31
    assert 33 < typical["code0_margin_pct"] < 38


# Window bounds
def bank_values(scale=1.0):
    return {f"rc_{code:02d}": scale * 4.0e-6 * (35.3 + code) / 47.3 for code in range(32)}


def test_window_bounds_one_code_each_way():
    first, last = model_run.window_bounds(bank_values(), 12)
    assert first == pytest.approx(47.3 / 48.3)
    assert last == pytest.approx(47.3 / 46.3)


@pytest.mark.parametrize("code, first, last", [(0, 35.3 / 36.3, 36.3 / 35.3), (31, 65.3 / 66.3, 66.3 / 65.3)])
def test_window_bounds_at_the_ends_of_the_bank(code, first, last):
    assert model_run.window_bounds(bank_values(), code) == pytest.approx((first, last))


def test_window_bounds_stop_at_the_kit_extremes():
    # High end clipped on a part 1 % under the highest RC, low end on one
    # 1 % over the lowest, each bound in its own order
    high = bank_values(1.0)
    first, last = model_run.window_bounds(high, 12, highest=4.04e-6, lowest=3.0e-6)
    assert (first, last) == pytest.approx((47.3 / 48.3, 1.01))
    first, last = model_run.window_bounds(high, 12, highest=5.3e-6, lowest=3.96e-6)
    assert (first, last) == pytest.approx((0.99, 47.3 / 46.3))


@pytest.mark.parametrize("rc12, first, last", [(model_run.RC12_HIGHEST, 47.3 / 48.3, 1.0),
                                               (model_run.RC12_LOWEST, 1.0, 47.3 / 46.3)])
def test_window_bounds_at_an_extreme_keep_one_side(rc12, first, last):
    assert model_run.window_bounds(bank_values(rc12 / 4.0e-6), 12) == pytest.approx((first, last))


# RC extremes
@pytest.mark.parametrize("rc12, side", [(5.4e-6, "above"), (2.8e-6, "below"), (5.33e-6, "above"),
                                        (2.83e-6, "below")])
def test_rc_past_an_extreme_fails(rc12, side):
    with pytest.raises(model_run.ModelRunError, match=side):
        model_run.check_rc_extremes(rc12)


@pytest.mark.parametrize("rc12", [4.0e-6, model_run.RC12_HIGHEST * (1 + 4e-7), model_run.RC12_LOWEST * (1 - 4e-7)])
def test_rc_inside_the_extremes_passes(rc12):
    model_run.check_rc_extremes(rc12)


def test_corner_past_an_extreme_fails_the_run(tmp_path):
    changes = {name: value for name, value in bank_values(1.4).items()}
    with pytest.raises(model_run.ModelRunError, match="above the kit's highest"):
        model_run.run(edited(tmp_path, changes), tmp_path / "work")
    assert not (tmp_path / "work" / "ramp.txt").exists()


# Integrator against closed forms
def run_bypass(tmp_path, changes):
    tmp_path.mkdir(parents=True, exist_ok=True)
    values, image = model_run.prepare(edited(tmp_path, dict(changes)), tmp_path / "work")
    return model_run.bypass_figures(image, image.parent)


def test_infinite_gain_gives_a_straight_ramp(tmp_path):
    result = run_bypass(tmp_path, {f"ota_gain_{point:02d}": 1e15 for point in range(33)})
    assert result["midscale_code_real"] == pytest.approx((12.5e-9 + 4.0e-6) / PERIOD, abs=1e-6)


def test_falling_gain_bends_the_ramp(tmp_path):
    # Gain 1000 at the balance falling to 500 at 1.6 V: 1/a is linear, so
    # the integral of (1 + 1/a)/(Vref - g) has a closed form to compare
    gains = {f"ota_gain_{point:02d}": 1.0 / (1e-3 + 1e-3 * point * 0.05 / 1.6) for point in range(33)}
    result = run_bypass(tmp_path, gains)
    slope = 1e-3 / 1.6

    def tau(level, steps=20000):
        total = 0.0
        width = level / steps
        for index in range(steps):
            v = (index + 0.5) * width
            inverse = 1e-3 + slope * v
            ground = 1e-3 * v + slope * v * v / 2
            total += (1 + inverse) / (0.5 - ground) * width
        return total

    expected = (12.5e-9 + 4.0e-6 * tau(0.5)) / PERIOD
    assert result["midscale_code_real"] == pytest.approx(expected, abs=1e-5)


def test_table_ending_below_the_trip_times_out(tmp_path):
    # The gain collapses past 0.4 V, so g reaches Vref there and the ramp
    # never gets to the 0.5 V trip level
    changes = {f"ota_gain_{point:02d}": 1e-4 for point in range(9, 33)}
    result = run_bypass(tmp_path, changes)
    assert math.isnan(result["midscale_code_real"])


def test_delay_is_taken_at_the_code_in_use(tmp_path):
    # Unequal shifts at codes 11, 12 and 13, in both orders around 12
    base = run_bypass(tmp_path / "base", {})
    for shifts in ((-3e-9, 7e-9, 11e-9), (11e-9, -7e-9, -3e-9)):
        changes = {f"delay_shift_{code:02d}": shift for code, shift in zip((11, 12, 13), shifts)}
        result = run_bypass(tmp_path / f"shift{shifts[1]}", changes)
        moved = result["midscale_code_real"] - base["midscale_code_real"]
        assert moved == pytest.approx(shifts[1] / PERIOD, abs=1e-6)


# Droop, offset and coupling against the equations solved here
def test_crossing_with_droop(tmp_path):
    changes = {"droop": -2000.0, "comp_offset": 2e-3, "coupling_ratio": 0.97, "ramp_delay": 20e-9}
    gains = {f"ota_gain_{point:02d}": 500 for point in range(33)}
    values, image = model_run.prepare(edited(tmp_path, dict(changes, **gains)), tmp_path / "work")
    result = model_run.bypass_figures(image, image.parent)

    # The sampler holds three periods before the release edge
    held = 0.5 + changes["droop"] * 3 * PERIOD
    tau = 501 * 4.0e-6

    def gap(t):
        ramp = 0.5 * 500 * (1 - math.exp(-(t - changes["ramp_delay"]) / tau))
        return ramp - changes["coupling_ratio"] * (held + changes["droop"] * t + changes["comp_offset"])

    low, high = changes["ramp_delay"], 200 * PERIOD
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if gap(middle) < 0 else (low, middle)
    assert result["midscale_code_real"] == pytest.approx(low / PERIOD, abs=1e-6)
    assert result["midscale_code"] == math.floor(low / PERIOD)


# Parameter file
@pytest.mark.parametrize("changes", [
    {"rc_07": None},
    {"corner": None},
    {"ota_gain_07": None},
    {"ota_level_32": None},
    {"delay_shift_31": None},
    {"ota_gain_05": "3k"},
    {"ota_level_05": "0.25 V"},
    {"ota_gain_05": "nan"},
    {"ota_gain_33": 3000},
    {"ota_gain": 3000},
])
def test_bad_parameter_file_raises(tmp_path, changes):
    with pytest.raises(model_run.ModelRunError):
        model_run.read_parameters(edited(tmp_path, changes))


def test_repeated_parameter_raises(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(TYPICAL.read_text() + "droop 0\n")
    with pytest.raises(model_run.ModelRunError, match="twice"):
        model_run.read_parameters(path)


@pytest.mark.parametrize("changes", [{"ota_level_05": 0.2}, {"ota_gain_05": -3000}, {"ota_level_00": 0.01}])
def test_parameter_out_of_range_fails_the_run(tmp_path, changes):
    values, image = model_run.prepare(edited(tmp_path, changes), tmp_path / "work")
    with pytest.raises(model_run.ModelRunError, match="exited"):
        model_run.bypass_figures(image, image.parent)


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_run.ModelRunError, match="not on PATH"):
        model_run.prepare(TYPICAL, tmp_path / "work")


# Results records
GOOD = "trim 12\npoint 0.200000 26 26.009386989\npoint 1.000000 230 230.945970710\nend 3\n"


def test_results_record_reads(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(GOOD)
    found = model_run.read_results(path)
    assert found["trim"] == [(12,)]
    assert found["point"][1] == (1.0, 230, 230.94597071)


@pytest.mark.parametrize("text", [
    GOOD[: len(GOOD) // 2],
    GOOD.replace("end 3", "end 4"),
    GOOD.replace("end 3\n", ""),
    GOOD.replace("230 230.9", "230 nan"),
    GOOD.replace("26 26.0", "26.5 26.0"),
    GOOD.replace("trim 12", "trim 12 13"),
    GOOD.replace("trim 12", "trimcode 12"),
    GOOD + "trim 12\n",
    "",
])
def test_damaged_results_record_raises(tmp_path, text):
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    with pytest.raises(model_run.ModelRunError):
        model_run.read_results(path)


def test_timed_out_point_has_no_gain(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(GOOD.replace("230 230.945970710", "255 nan"))
    found = model_run.read_results(path)
    low, high = found["point"]
    assert math.isnan(high[2])
    assert model_run.gain_error(low[2], high[2]) is None
    assert model_run.gain_error(low[1], high[1]) is not None


def test_nan_outside_a_real_code_raises(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(GOOD.replace("point 1.000000", "point nan"))
    with pytest.raises(model_run.ModelRunError):
        model_run.read_results(path)
