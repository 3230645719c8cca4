# ============================================================================
# test_blocks.py   Known answers and refusals of the model bench driver
# ============================================================================
import math
import pathlib
import sys

import importlib.util

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
import blocks  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model" / "run.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

PERIOD = 31.25e-9


def comparator(ratio=1.002, offset=-0.4e-3, droop=0.0, bow=0.0):
    figures = {"droop": droop, "preamp_lag": 2e-9}
    for run, hold in enumerate(blocks.HOLDS):
        figures[f"decision_run{run}"] = 1.3e-6
        held = hold + droop * 1.3e-6 + offset + (bow if run == 2 else 0.0)
        figures[f"trip_run{run}"] = ratio * held
    return figures


# Coupling
def test_coupling_known_answer():
    ratio, offset, bow = blocks.coupling(comparator())
    assert ratio == pytest.approx(1.002, rel=1e-9)
    assert offset == pytest.approx(-0.4e-3, abs=1e-9)
    assert bow == pytest.approx(0.0, abs=1e-9)


def test_coupling_leaves_droop_out_of_offset():
    _, offset, _ = blocks.coupling(comparator(droop=-50.0))
    assert offset == pytest.approx(-0.4e-3, abs=1e-9)


def test_coupling_offset_at_mid_scale():
    _, offset, bow = blocks.coupling(comparator(bow=-1e-3))
    assert offset == pytest.approx(-1.4e-3, abs=1e-9)
    assert bow == pytest.approx(-1e-3, abs=1e-9)


# Logs
def write_log(tmp_path, text, errors=""):
    (tmp_path / "ramp_start.log").write_text(text)
    (tmp_path / "ramp_start.err").write_text(errors)


GOOD = ("ramp_slope = 126561\nramp_level = 0.13\nreset_level = 0.0055\nramp_cm = 0.81\nvref_diff = 0.4989\n"
        "ramp_delay = 1.16E-08\nramp_delay_code0 = 1.55E-08\n")


def test_figures_read(tmp_path):
    write_log(tmp_path, GOOD, "Note: Dynamic gmin stepping completed\n")
    assert blocks.figures("ramp_start", tmp_path)["ramp_delay"] == pytest.approx(1.16e-8)


def test_failure_on_standard_error_refused(tmp_path):
    write_log(tmp_path, GOOD, "Warning: singular matrix\n")
    with pytest.raises(blocks.BlockError, match="singular"):
        blocks.figures("ramp_start", tmp_path)


def test_missing_standard_error_refused(tmp_path):
    write_log(tmp_path, GOOD)
    (tmp_path / "ramp_start.err").unlink()
    with pytest.raises(OSError):
        blocks.figures("ramp_start", tmp_path)


@pytest.mark.parametrize("text", [
    GOOD + " meas tran tcross when v(out)=0.9 rise=1 failed!\n",
    "Error: no such vector vr\n" + GOOD,
    GOOD.replace("ramp_delay = 1.16E-08\n", ""),
    GOOD.replace("0.0055", "nan"),
    GOOD + "ramp_slope = 126561\n",
    GOOD.replace("126561", "126x561"),
])
def test_figures_refused(tmp_path, text):
    write_log(tmp_path, text)
    with pytest.raises(blocks.BlockError):
        blocks.figures("ramp_start", tmp_path)


# Parameters
def test_parameter_not_finite():
    result = {"corner": "tt", "vref_diff": 0.5, "droop": math.inf}
    with pytest.raises(blocks.BlockError):
        blocks.check(result)


# OTA characteristic
def ota_gain_log(gains):
    lines = []
    for point, gain in enumerate(gains):
        lines += [f"ota_level_{point:02d} = {0.05 * point:.4g}", f"ota_gain_{point:02d} = {gain:.6g}"]
    lines += ["vcm_out = 0.8", f"ota_gain_ramp_low = {gains[0]:.6g}",
              f"ota_gain_ramp_high = {gains[20]:.6g}"]
    return "\n".join(lines) + "\n"


def test_characteristic_read(tmp_path):
    gains = [2000.0 - 30.0 * point for point in range(blocks.OTA_POINTS)]
    (tmp_path / "ota_gain.log").write_text(ota_gain_log(gains))
    (tmp_path / "ota_gain.err").write_text("")
    levels, read = blocks.characteristic(blocks.figures("ota_gain", tmp_path))
    assert levels[20] == pytest.approx(1.0)
    assert read == pytest.approx(gains)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("ota_gain_07 = ", "ota_gain_07 = x"),
    lambda text: text.replace("ota_level_32 = 1.6\n", ""),
    lambda text: text.replace("ota_gain_12 = ", "ota_gain_12 = -"),
    lambda text: text.replace("ota_level_05 = 0.25", "ota_level_05 = 0.2"),
])
def test_characteristic_refused(tmp_path, damage):
    gains = [2000.0 - 30.0 * point for point in range(blocks.OTA_POINTS)]
    (tmp_path / "ota_gain.log").write_text(damage(ota_gain_log(gains)))
    (tmp_path / "ota_gain.err").write_text("")
    with pytest.raises(blocks.BlockError):
        blocks.characteristic(blocks.figures("ota_gain", tmp_path))


def test_virtual_ground_constant_gain():
    levels = [0.05 * point for point in range(5)]
    inverse, ground = blocks.virtual_ground(levels, [2000.0] * 5, 0.13)
    assert inverse == pytest.approx(1 / 2000)
    assert ground == pytest.approx(0.13 / 2000, rel=1e-12)


def test_virtual_ground_linear_inverse_gain():
    # 1/a from 1/1000 at 0 to 1/500 at 0.2 V, so g = V/1000 + V^2/400
    levels = [0.0, 0.1, 0.2]
    gains = [1000.0, 1 / 1.5e-3, 500.0]
    inverse, ground = blocks.virtual_ground(levels, gains, 0.15)
    assert inverse == pytest.approx(1e-3 + 0.15 * 5e-3, rel=1e-12)
    assert ground == pytest.approx(0.15e-3 + 0.15 ** 2 * 5e-3 / 2, rel=1e-12)


def test_virtual_ground_outside_refused():
    with pytest.raises(blocks.BlockError):
        blocks.virtual_ground([0.0, 0.1], [1000.0, 1000.0], 0.2)


# Delay at every code
LAGS = [30e-9 - 0.5e-9 * code for code in range(32)]


def test_delay_shifts_known_answer():
    # Transient change of 4.8 ns against a lag change of 6 ns
    shifts, scale = blocks.delay_shifts(LAGS, 10.0e-9, 14.8e-9)
    assert scale == pytest.approx(0.8)
    assert shifts[12] == 0.0
    assert shifts[3] == pytest.approx(0.8 * 4.5e-9)
    assert shifts[26] == pytest.approx(-0.8 * 7e-9)


def test_delay_shifts_follow_the_lag_either_way():
    # A lag that rises with the code, and a transient change of either sign
    rising = list(reversed(LAGS))
    shifts, scale = blocks.delay_shifts(rising, 14.8e-9, 10.0e-9)
    assert scale == pytest.approx(0.8)
    assert shifts[0] == pytest.approx(-4.8e-9)
    assert shifts[31] == pytest.approx(0.8 * 9.5e-9)


@pytest.mark.parametrize("anchor", [10.0e-9, 4.0e-9, 30.0e-9])
def test_delay_shifts_refuse_a_wild_scale(anchor):
    with pytest.raises(blocks.BlockError):
        blocks.delay_shifts(LAGS, 10.0e-9, anchor)


# CAL_BYPASS record
CONVERSIONS = ((0.6, 126, 126.8), (0.2, 25, 26.1), (1.0, 228, 229.1))


def write_record(path, conversions=CONVERSIONS, timed_out=None):
    """Conversions of (volts, code, real-valued code), each released 1.1 us
    after the DONE pulse before it and ending with DONE two periods after
    its crossing. The conversion numbered timed_out never crosses, and
    only a kick lifts its output above zero early in the ramp."""
    step = 0.5e-9
    releases, dones = [], []
    release = 3.66e-6
    for _, code, _ in conversions:
        releases.append(release)
        dones.append(release + (code + 2) * PERIOD)
        release = dones[-1] + 1.1e-6
    time = np.arange(0, dones[-1] + 20e-9, step)
    columns = {name: np.zeros_like(time) for name in blocks.RECORD_COLUMNS}
    columns["time"] = time
    columns["v(en)"] = np.where(time > 0.5e-6, 1.8, 0.0)
    columns["v(rst_int)"][:] = 1.8
    columns["preamp"][:] = -0.1
    previous = 0.0
    for number, ((volts, code, crossing), release, done) in enumerate(zip(conversions, releases, dones)):
        ramp = (time >= release) & (time < done)
        columns["v(rst_int)"][ramp] = 0.0
        columns["v(trk)"][(time > previous) & (time < release - 3 * PERIOD)] = 1.8
        columns["v(done)"][(time > done) & (time < done + PERIOD)] = 1.8
        columns["v(vin_s)"][time > previous] = volts
        columns["code"][time > done] = float(code)
        if number != timed_out:
            columns["preamp"][ramp] = (time[ramp] - release - crossing * PERIOD) * 1e7
        else:
            columns["preamp"][(time > release + 2e-9) & (time < release + 4e-9)] = 0.05
        previous = done
    table = np.column_stack([columns[name] for name in blocks.RECORD_COLUMNS])
    header = " ".join(blocks.RECORD_COLUMNS)
    np.savetxt(path, table, header=header, comments="")


def test_midscale_known_answer(tmp_path):
    write_record(tmp_path / "midscale.dat")
    result = blocks.midscale(tmp_path)
    assert (result["code"], result["low_code"], result["high_code"]) == (126, 25, 228)
    assert result["code_real"] == pytest.approx(126.8, abs=0.01)
    assert result["low_code_real"] == pytest.approx(26.1, abs=0.01)
    assert result["high_code_real"] == pytest.approx(229.1, abs=0.01)
    # 203.0 codes between the gain points against the ideal 204.8
    assert result["gain_pct"] == pytest.approx(100 * (203.0 / 204.8 - 1), abs=0.01)


def test_midscale_gain_follows_its_points(tmp_path):
    # Wider apart than ideal, so the error turns positive
    write_record(tmp_path / "midscale.dat", ((0.6, 126, 126.8), (0.2, 25, 25.1), (1.0, 231, 231.5)))
    assert blocks.midscale(tmp_path)["gain_pct"] == pytest.approx(100 * (206.4 / 204.8 - 1), abs=0.01)


@pytest.mark.parametrize("conversions", [
    ((0.2, 25, 26.1), (0.6, 126, 126.8), (1.0, 228, 229.1)),
    ((0.6, 126, 126.8), (1.0, 228, 229.1), (0.2, 25, 26.1)),
])
def test_midscale_wrong_order_refused(tmp_path, conversions):
    write_record(tmp_path / "midscale.dat", conversions)
    with pytest.raises(blocks.BlockError, match="does not hold"):
        blocks.midscale(tmp_path)


@pytest.mark.parametrize("conversions", [CONVERSIONS[:1], CONVERSIONS[:2], CONVERSIONS + CONVERSIONS[2:]])
def test_midscale_wrong_count_refused(tmp_path, conversions):
    write_record(tmp_path / "midscale.dat", conversions)
    with pytest.raises(blocks.BlockError, match="DONE pulses"):
        blocks.midscale(tmp_path)


@pytest.mark.parametrize("number, name", [(0, "code_real"), (1, "low_code_real"), (2, "high_code_real")])
def test_midscale_timed_out_ramp_has_no_real_code(tmp_path, number, name):
    write_record(tmp_path / "midscale.dat", timed_out=number)
    result = blocks.midscale(tmp_path)
    assert result[name] is None
    assert (result["code"], result["low_code"], result["high_code"]) == (126, 25, 228)
    assert (result["gain_pct"] is None) == (number != 0)


def test_midscale_missing_record_refused(tmp_path):
    with pytest.raises(OSError):
        blocks.midscale(tmp_path)


def test_midscale_old_columns_refused(tmp_path):
    write_record(tmp_path / "midscale.dat")
    path = tmp_path / "midscale.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(" v(vin_s)", "")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError, match="columns"):
        blocks.midscale(tmp_path)


# Agreement with the model
MODEL = {"midscale_code": 126, "midscale_code_real": 126.80, "bypass_low_code_real": 26.30,
         "bypass_high_code_real": 229.08, "bypass_gain_pct": -0.98}
TRANSISTOR = {"code": 126, "code_real": 126.82, "low_code": 25, "low_code_real": 26.40, "high_code": 228,
              "high_code_real": 228.96, "gain_pct": -1.09}


def test_agreement_known_answer():
    result = model_bench.agreement(MODEL, TRANSISTOR)
    assert result["agreement_lsb"] == 0.0
    assert result["agreement_real_lsb"] == pytest.approx(0.02)
    assert result["gain_code12_pct"] == -1.09
    assert result["model_gain_code12_pct"] == -0.98
    # Transistors less model, so a model that reads high gives a negative gap
    assert result["gain_gap_pct"] == pytest.approx(-0.11)


def test_agreement_in_the_other_order():
    model = dict(MODEL, bypass_gain_pct=-1.09)
    transistor = dict(TRANSISTOR, gain_pct=-0.98)
    assert model_bench.agreement(model, transistor)["gain_gap_pct"] == pytest.approx(0.11)


def test_agreement_without_transistors_or_crossing():
    assert set(model_bench.agreement(MODEL, None)) == {"model_low_code_real", "model_high_code_real",
                                                      "model_gain_code12_pct"}
    result = model_bench.agreement(dict(MODEL, bypass_gain_pct=None, bypass_high_code_real=math.nan), TRANSISTOR)
    assert "gain_gap_pct" not in result and "model_gain_code12_pct" not in result
    assert result["gain_code12_pct"] == -1.09


# Staging
def test_stage_fills_paths(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    names = {"ROOT": str(ROOT), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
             "PDK_ROOT": "/opt/pdk"}
    deck = blocks.stage("midscale", tmp_path, names).read_text()
    assert "$ROOT" not in deck and "$SIGNOFF" not in deck and "$PDK_ROOT" not in deck
    cosim = (tmp_path / "sequencer_cosim.spice").read_text()
    assert f"{ROOT}/build/sequencer/lt_sequencer_cosim.vvp" in cosim


# Operating-point fallbacks in the error file
RECOVERED = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]


def write_ota_gain(folder, errors):
    gains = [2000.0 - 30.0 * point for point in range(blocks.OTA_POINTS)]
    (folder / "ota_gain.log").write_text(ota_gain_log(gains))
    (folder / "ota_gain.err").write_text("\n".join(errors) + "\n")


def test_gmin_fallback_recovered(tmp_path):
    write_ota_gain(tmp_path, RECOVERED + RECOVERED)
    assert blocks.figures("ota_gain", tmp_path)["ota_gain_20"] == pytest.approx(1400.0)


@pytest.mark.parametrize("errors", [
    RECOVERED[:2] + ["Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
                     "Note: Starting source stepping", "Note: Source stepping completed"],
    RECOVERED[:2] + ["Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
                     "Note: Transient op started", "Note: Transient op finished successfully"],
    RECOVERED[:2],
    RECOVERED[:3],
    ["Note: True gmin stepping completed", "Warning: Dynamic gmin stepping failed"],
])
def test_gmin_fallback_not_recovered(tmp_path, errors):
    write_ota_gain(tmp_path, errors)
    with pytest.raises(blocks.BlockError):
        blocks.figures("ota_gain", tmp_path)


def test_agreement_with_a_timed_out_transistor_ramp():
    transistor = dict(TRANSISTOR, high_code=255, high_code_real=None, gain_pct=None)
    result = model_bench.agreement(MODEL, transistor)
    assert "gain_gap_pct" not in result and "gain_code12_pct" not in result and "high_code_real" not in result
    assert result["high_code"] == 255 and result["agreement_lsb"] == 0.0
    result = model_bench.agreement(MODEL, dict(TRANSISTOR, code=255, code_real=None))
    assert result["agreement_lsb"] == 129.0 and "agreement_real_lsb" not in result
    assert "midscale_code_real" not in result and None not in result.values()
