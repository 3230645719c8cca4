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


def test_typical_linearity(typical):
    # The bow of A = 3000 is about 0.02 LSB, below the ramp's resolution
    assert typical["inl_lsb"] < 0.1
    assert typical["dnl_lsb"] < 0.1
    assert typical["missing_codes"] == 0


def test_typical_window(typical):
    # Steps of about 2.1 % with the last kept crossing 1.1 periods after the
    # target, so the search leaves about -1.2 to +0.9 %
    assert typical["window_codes"] == "10-14"
    assert -1.4 < typical["window_low_search_pct"] < -1.0
    assert 0.7 < typical["window_high_search_pct"] < 1.0
    term = 0.62 * 1000 / 256 * 0.2
    assert typical["window_low_pct"] == pytest.approx(typical["window_low_search_pct"] - term)
    assert typical["window_high_pct"] == pytest.approx(typical["window_high_search_pct"] + term)
    assert typical["window_low_search_pct"] <= typical["gain_error_pct"] <= typical["window_high_search_pct"]


# Droop, offset and coupling against the equations solved here
def test_crossing_with_droop(tmp_path):
    changes = {"droop": -2000.0, "comp_offset": 2e-3, "coupling_ratio": 0.97, "ota_gain": 500,
               "ramp_delay": 20e-9}
    values, image = model_run.prepare(edited(tmp_path, dict(changes)), tmp_path / "work")
    result = model_run.bypass_figures(image, image.parent)

    # The sampler holds three periods before the release edge
    held = 0.5 + changes["droop"] * 3 * PERIOD
    tau = (1 + changes["ota_gain"]) * 4.0e-6

    def gap(t):
        ramp = 0.5 * changes["ota_gain"] * (1 - math.exp(-(t - changes["ramp_delay"]) / tau))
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
    {"ota_gain": "3k"},
    {"ota_gain": "nan"},
    {"ota_gain": "3000 V"},
    {"vcm": 0.8},
])
def test_bad_parameter_file_raises(tmp_path, changes):
    with pytest.raises(model_run.ModelRunError):
        model_run.read_parameters(edited(tmp_path, changes))


def test_repeated_parameter_raises(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(TYPICAL.read_text() + "droop 0\n")
    with pytest.raises(model_run.ModelRunError, match="twice"):
        model_run.read_parameters(path)


def test_parameter_out_of_range_fails_the_run(tmp_path):
    values, image = model_run.prepare(edited(tmp_path, {"ota_out_min": 0.9}), tmp_path / "work")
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
