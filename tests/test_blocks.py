# ============================================================================
# test_blocks.py   Known answers and refusals of the model bench driver
# ============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
import blocks  # noqa: E402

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
def write_log(tmp_path, text):
    (tmp_path / "ramp_start.log").write_text(text)


GOOD = "ramp_slope = 126561\nreset_level = 0.0055\nramp_cm = 0.81\nvref_diff = 0.4989\nramp_delay = 1.16E-08\n"


def test_figures_read(tmp_path):
    write_log(tmp_path, "Note: Dynamic gmin stepping completed\n" + GOOD)
    assert blocks.figures("ramp_start", tmp_path)["ramp_delay"] == pytest.approx(1.16e-8)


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
    result = {"corner": "tt", "vref_diff": 0.5, "ota_gain": math.inf}
    with pytest.raises(blocks.BlockError):
        blocks.check(result)


# Mid-scale record
def write_record(path, code=126, crossing=126.8, dones=1):
    time = np.arange(0, 8e-6, 0.5e-9)
    release = 3.66e-6
    done = release + 128 * PERIOD
    columns = {
        "time": time,
        "v(en)": np.where(time > 0.5e-6, 1.8, 0.0),
        "v(done)": np.zeros_like(time),
        "v(rst_int)": np.where(time < release, 1.8, 0.0),
        "v(trk)": np.zeros_like(time),
        "v(az)": np.zeros_like(time),
        "v(swp)": np.zeros_like(time),
        "code": np.where(time > done, float(code), 0.0),
        "preamp": (time - release - crossing * PERIOD) * 1e7,
        "ramp": np.zeros_like(time),
    }
    for pulse in range(dones):
        columns["v(done)"][(time > done + pulse * 0.2e-6) & (time < done + pulse * 0.2e-6 + PERIOD)] = 1.8
    table = np.column_stack([columns[name] for name in blocks.RECORD_COLUMNS])
    header = " ".join(blocks.RECORD_COLUMNS)
    np.savetxt(path, table, header=header, comments="")


def test_midscale_known_answer(tmp_path):
    write_record(tmp_path / "midscale.dat")
    result = blocks.midscale(tmp_path)
    assert result["code"] == 126
    assert result["code_real"] == pytest.approx(126.8, abs=0.01)


def test_midscale_two_conversions_refused(tmp_path):
    write_record(tmp_path / "midscale.dat", dones=2)
    with pytest.raises(blocks.BlockError):
        blocks.midscale(tmp_path)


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
