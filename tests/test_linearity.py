# ============================================================================
# test_linearity.py   Known answers for the endpoint INL and DNL
# ============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("linearity", ROOT / "bench" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

LSB = 1.0 / 256
START = 0.1

# A transition is only known to half a step on either side
RESOLUTION = 1.0 / 16


# Ramps with chosen transitions
def ideal_levels():
    codes = np.arange(1, 256)
    return START + codes * LSB


def sample(levels, steps_per_code=16):
    """Codes of a ramp from START to START + 1 V, samples between grid points."""
    step = LSB / steps_per_code
    volts = START + (np.arange(256 * steps_per_code) + 0.5) * step
    codes = np.searchsorted(levels, volts, side="right")
    return volts, codes


def shifted(shifts):
    """Ideal transitions, the five around each code in shifts moved by that
    many LSB, so that no transition passes its neighbour."""
    levels = ideal_levels()
    for code, amount in shifts.items():
        levels[code - 3:code + 2] += amount * LSB
    return levels


def widened(errors):
    """Ideal transitions with code widths changed by these LSB, summing to zero."""
    assert sum(errors.values()) == pytest.approx(0.0)
    widths = np.ones(254)
    for code, amount in errors.items():
        widths[code - 1] += amount
    levels = START + LSB * np.concatenate(([1.0], 1.0 + np.cumsum(widths)))
    return levels


def record(volts, codes, end=None):
    lines = [f"{v:.12f} {c} {c + 0.5:.6f}" for v, c in zip(volts, codes)]
    lines.append(f"end {len(volts) if end is None else end}")
    return "\n".join(lines) + "\n"


# Known answers
def test_ideal_ramp():
    result = linearity.linearity(*sample(ideal_levels()))
    assert result["inl_lsb"] == pytest.approx(0.0, abs=RESOLUTION / 2)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=RESOLUTION)
    assert result["missing_codes"] == []
    assert list(result["transition_codes"]) == list(range(1, 256))


def test_quadratic_bow():
    # Transitions bowed by 4 LSB at mid-scale, zero at both ends
    bow = 4.0
    codes = np.arange(1, 256)
    levels = START + LSB * (codes + 4 * bow * (codes - 1) * (255 - codes) / 254.0 ** 2)
    result = linearity.linearity(*sample(levels, steps_per_code=128))
    assert result["inl_lsb"] == pytest.approx(bow, abs=1.0 / 128)
    assert result["inl"][127] == pytest.approx(bow, abs=1.0 / 128)
    assert result["dnl_lsb"] == pytest.approx(4 * bow * 253 / 254.0 ** 2, abs=1.0 / 64)
    assert result["dnl"][0] > 0 > result["dnl"][-1]


def test_missing_code():
    levels = ideal_levels()
    levels[100] = levels[99]
    volts, codes = sample(levels)
    assert 100 not in codes
    result = linearity.linearity(volts, codes)
    dnl = dict(zip(result["dnl_codes"], result["dnl"]))
    assert dnl[100] == -1.0
    assert dnl[101] == pytest.approx(1.0, abs=RESOLUTION)
    assert result["missing_codes"] == [100]
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=RESOLUTION)


def test_code_absent_between_transitions_is_missing():
    # Code 60 only reads where the ramp has no sample
    levels = ideal_levels()
    levels[60] = levels[59] + 0.4 * LSB / 16
    result = linearity.linearity(*sample(levels))
    assert 60 in result["missing_codes"]


@pytest.mark.parametrize("shifts", [
    {60: +0.7, 180: -1.2},
    {60: -1.2, 180: +0.7},
    {60: +1.2, 180: -0.7},
    {60: -0.7, 180: +1.2},
])
def test_inl_picks_the_worst(shifts):
    result = linearity.linearity(*sample(shifted(shifts)))
    assert result["inl_lsb"] == pytest.approx(1.2, abs=RESOLUTION / 2)
    inl = dict(zip(result["transition_codes"], result["inl"]))
    for code, amount in shifts.items():
        assert inl[code] == pytest.approx(amount, abs=RESOLUTION / 2)


@pytest.mark.parametrize("errors", [
    {40: +0.8, 90: -0.5, 200: -0.3},
    {40: -0.8, 90: +0.5, 200: +0.3},
    {40: -0.5, 90: -0.3, 200: +0.8},
    {40: +0.5, 90: +0.3, 200: -0.8},
])
def test_dnl_picks_the_worst(errors):
    result = linearity.linearity(*sample(widened(errors)))
    assert result["dnl_lsb"] == pytest.approx(0.8, abs=RESOLUTION)
    dnl = dict(zip(result["dnl_codes"], result["dnl"]))
    for code, amount in errors.items():
        assert dnl[code] == pytest.approx(amount, abs=RESOLUTION)
    assert result["inl_lsb"] == pytest.approx(0.8, abs=RESOLUTION / 2)


# Record parsing
def test_record_round_trip():
    volts, codes = sample(ideal_levels())
    read_volts, read_codes = linearity.read_ramp(record(volts, codes))
    assert np.allclose(read_volts, volts, rtol=0, atol=1e-12)
    assert np.array_equal(read_codes, codes)


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: text.replace("end 4096", "end 4095"),
    lambda text: text.replace("\n", "\n0.2 x 3\n", 1),
    lambda text: text.replace("\n", "\n0.2\n", 1),
    lambda text: text.replace("\n", "\n0.2 12.5 3\n", 1),
    lambda text: text.replace("\n", "\n0.2 300 3\n", 1),
    lambda text: text.replace("\n", "\nnan 3 3\n", 1),
    lambda text: text + "0.2 3 3\n",
    lambda text: "",
])
def test_damaged_record_raises(damage):
    text = damage(record(*sample(ideal_levels())))
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(*linearity.read_ramp(text))


def test_unsorted_ramp_raises():
    volts, codes = sample(ideal_levels())
    volts[[10, 11]] = volts[[11, 10]]
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(volts, codes)


def test_coarse_ramp_refused():
    with pytest.raises(linearity.LinearityError, match="coarser"):
        linearity.linearity(*sample(ideal_levels(), steps_per_code=15))


def test_ramp_with_too_few_codes_refused():
    volts = START + np.arange(20) * LSB / 16
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(volts, np.zeros(20, dtype=int))
