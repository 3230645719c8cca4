#!/usr/bin/env python3
# ============================================================================
# blocks.py   Block runs of the model bench and their parameters
# ============================================================================

import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECK_DIR = ROOT / "bench" / "model"

sys.path.insert(0, str(ROOT / "bench"))
import measure_convert  # noqa: E402

# Longest first, so the short decks share the second slot
DECKS = ("midscale", "comparator_path", "ota_gain", "rc_gain", "ramp_start")
PARALLEL = 2

PERIOD = 31.25e-9
CODES = 32
HOLDS = (0.1, 0.9, 0.5)
LOGIC_THRESHOLD = 0.8
CODE_READ_DELAY = 5e-9

PARAMETER_FILE = "parameters.txt"
MIDSCALE_FILE = "midscale.txt"

OTA_POINTS = 33
LAG_CODE = 12
ANCHOR_CODE = 0

FIGURES = {
    "rc_gain": tuple(f"rc_code{code}" for code in range(CODES))
    + tuple(f"lag_code{code}" for code in range(CODES))
    + ("rc_network_code12",),
    "ota_gain": tuple(f"ota_level_{point:02d}" for point in range(OTA_POINTS))
    + tuple(f"ota_gain_{point:02d}" for point in range(OTA_POINTS))
    + ("vcm_out", "ota_gain_ramp_low", "ota_gain_ramp_high"),
    "ramp_start": ("ramp_slope", "ramp_level", "reset_level", "ramp_cm", "vref_diff", "ramp_delay",
                   "ramp_delay_code0"),
    "comparator_path": tuple(f"trip_run{run}" for run in range(len(HOLDS)))
    + tuple(f"decision_run{run}" for run in range(len(HOLDS)))
    + tuple(f"held_run{run}" for run in range(len(HOLDS)))
    + ("comp_delay", "comp_delay_half", "held_difference", "swapped_fraction",
       "droop_swapped", "droop", "preamp_lag"),
    "midscale": (),
}

RECORD_COLUMNS = ("time", "v(en)", "v(done)", "v(rst_int)", "v(trk)", "v(az)", "v(swp)",
                  "v(vin_s)", "code", "preamp", "ramp")

# Inputs of the CAL_BYPASS conversions in the order of midscale.sp, each
# held steady from SETTLED before its hold edge to its DONE pulse
MIDSCALE_VOLTS = (0.6, 0.2, 1.0)
HELD_TOLERANCE = 1e-3
SETTLED = 0.5e-6

# Any of these in a log voids the run. ngspice keeps going after most of
# them and still exits with 0.
FAILURE = re.compile(r"error|fail|abort|too small|singular|no such|could not|cannot|"
                     r"not found|unknown|warning", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SUBSTITUTED = re.compile(r"\$(SIGNOFF_HEADER|SIGNOFF_NETLIST|PDK_ROOT|ROOT)\b")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class BlockError(Exception):
    pass


# ============================================================================
# Decks
# ============================================================================

def paths(environ):
    found = {"ROOT": str(ROOT)}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        value = environ.get(name)
        if not value:
            raise BlockError(f"{name} is not set")
        if name != "PDK_ROOT" and not Path(value).is_file():
            raise BlockError(f"{name} names no file ({value})")
        found[name] = value
    return found


def expand(text, names):
    return SUBSTITUTED.sub(lambda match: names[match.group(1)], text)


def stage(name, folder, names, source=DECK_DIR):
    """Writes the deck with its paths filled in. An included project file
    that names $ROOT itself (the d_cosim image path) gets a filled-in copy
    beside the deck, because ngspice leaves such names as they are."""
    text = expand((Path(source) / f"{name}.sp").read_text(), names)

    def local_copy(match):
        path = Path(match.group(1))
        if not path.is_file():
            raise BlockError(f"{name}.sp includes a missing file {path}")
        if ROOT in path.parents and "$ROOT" in path.read_text():
            copy = folder / path.name
            copy.write_text(expand(path.read_text(), names))
            return f".include {copy}"
        return match.group(0)

    text = INCLUDE.sub(local_copy, text)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


# ============================================================================
# Runs
# ============================================================================

def simulate(names, folder, environ, source=DECK_DIR):
    """Runs the decks of source with ngspice, at most PARALLEL at a time,
    and returns the CPU seconds of each. The first failure stops the others."""
    decks = {name: stage(name, folder, paths(environ), source) for name in names}
    pending = list(names)
    running = {}
    cpu = {}
    failure = None
    while (pending and failure is None) or running:
        while pending and failure is None and len(running) < PARALLEL:
            name = pending.pop(0)
            # Notes on stderr would land inside the buffered echo lines of a
            # shared log, so each stream gets its own file
            log = open(folder / f"{name}.log", "w")
            errors = open(folder / f"{name}.err", "w")
            process = subprocess.Popen(["ngspice", "-b", decks[name].name], cwd=folder, env=environ,
                                       stdin=subprocess.DEVNULL, stdout=log, stderr=errors)
            running[process.pid] = (name, process, (log, errors))

        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, files = running.pop(pid)
        for handle in files:
            handle.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu[name] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0 and failure is None:
            failure = f"ngspice exited with {process.returncode} on {name}.sp, see {folder / (name + '.log')}"
            # Signalled by pid, because Popen.kill() may reap an exited
            # run before wait4 reads its usage
            for other in running:
                try:
                    os.kill(other, signal.SIGKILL)
                except ProcessLookupError:
                    pass

    if failure:
        raise BlockError(failure)
    return cpu


def recovered(lines, index):
    """True where lines[index] is a failed dynamic gmin stepping that the
    true gmin stepping right after it carried to a converged operating
    point. Every other fallback (source stepping, the transient operating
    point) voids the run, because it can settle on a dead state."""
    if lines[index] != "Warning: Dynamic gmin stepping failed":
        return False
    return lines[index + 1:index + 3] == ["Note: Starting true gmin stepping",
                                          "Note: True gmin stepping completed"]


def figures(name, folder, expected=None):
    """The figures that a deck echoes, each exactly once and finite, from
    its standard output (.log). Its standard error (.err) must be there and
    hold no failure. expected defaults to the deck's FIGURES entry."""
    expected = FIGURES[name] if expected is None else expected
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    lines = [line.strip() for line in errors.read_text().splitlines()]
    for number, line in enumerate(lines, 1):
        if FAILURE.search(line) and not recovered(lines, number - 1):
            raise BlockError(f"{errors}:{number}: {line.strip()}")
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if FAILURE.search(line) and not FIGURE.match(line):
            raise BlockError(f"{log}:{number}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in expected:
            continue
        key, text = match.groups()
        if key in found:
            raise BlockError(f"{log}: {key} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{log}:{number}: {key} is not a number ({text})") from None
        if not math.isfinite(value):
            raise BlockError(f"{log}:{number}: {key} is not finite ({text})")
        found[key] = value
    missing = [key for key in expected if key not in found]
    if missing:
        raise BlockError(f"{log}: no figure for {', '.join(missing)}")
    return found


# ============================================================================
# Parameters
# ============================================================================

def coupling(comparator):
    """Coupling ratio from the trips at 0.1 and 0.9 V, and the offset that
    puts the line through the mid-scale trip, which the agreement row reads.
    Each held difference is taken where its decision fell, after the droop
    since the hold edge, so the offset leaves the droop to its own
    parameter. The bow is the mid-scale trip less the line through the
    other two, as a held difference. The model carries no such term."""
    holds = [hold + comparator["droop"] * comparator[f"decision_run{run}"]
             for run, hold in enumerate(HOLDS)]
    trips = [comparator[f"trip_run{run}"] for run in range(len(HOLDS))]
    ratio = (trips[1] - trips[0]) / (holds[1] - holds[0])
    offset = trips[2] / ratio - holds[2]
    bow = (trips[2] - trips[0]) / ratio - (holds[2] - holds[0])
    return ratio, offset, bow


def characteristic(rc_gain):
    """Output levels and incremental gains of the OTA, checked for order."""
    levels = [rc_gain[f"ota_level_{point:02d}"] for point in range(OTA_POINTS)]
    gains = [rc_gain[f"ota_gain_{point:02d}"] for point in range(OTA_POINTS)]
    if levels[0] != 0.0 or any(high <= low for low, high in zip(levels, levels[1:])):
        raise BlockError(f"OTA levels {levels} do not rise from 0")
    if any(gain <= 0.0 for gain in gains):
        raise BlockError(f"OTA gains {gains} are not all positive")
    return levels, gains


def virtual_ground(levels, gains, level):
    """Inverse gain 1/a and virtual-ground difference g = integral of dV/a
    at one level, with 1/a linear between the points, as in the model."""
    if not levels[0] <= level <= levels[-1]:
        raise BlockError(f"level {level:.4g} V is outside the OTA characteristic")
    ground = 0.0
    for low, high, gain_low, gain_high in zip(levels, levels[1:], gains, gains[1:]):
        width = min(level, high) - low
        slope = (1.0 / gain_high - 1.0 / gain_low) / (high - low)
        if level <= high:
            return 1.0 / gain_low + slope * width, ground + width / gain_low + slope * width * width / 2.0
        ground += width * (1.0 / gain_low + 1.0 / gain_high) / 2.0
    return 1.0 / gains[-1], ground


def delay_shifts(lags, delay, anchor_delay):
    """Ramp delay of every code less that of LAG_CODE. The transient delays
    at LAG_CODE and ANCHOR_CODE set the scale of the small-signal lag's
    change from code to code, which reads about 5 to 20 % high against
    transient ramps."""
    span = lags[ANCHOR_CODE] - lags[LAG_CODE]
    if abs(span) < 1e-12:
        raise BlockError(f"lag at code {ANCHOR_CODE} equals that at code {LAG_CODE} ({lags[LAG_CODE]:.4g} s)")
    scale = (anchor_delay - delay) / span
    if not 0.5 < scale < 1.5:
        raise BlockError(f"transient delay change {anchor_delay - delay:.4g} s against a lag change of "
                         f"{span:.4g} s from code {LAG_CODE} to {ANCHOR_CODE}")
    return [scale * (lag - lags[LAG_CODE]) for lag in lags], scale


def parameters(corner, rc_gain, ramp, comparator):
    """The AC reading of RC at the integrator level misses up to 1 % of the
    slope of the converter's own ramp, and misses it evenly over the codes
    (0, 12 and 31 at tt), so every code is scaled by the one factor that
    gives the ramp's slope at code 12."""
    ratio, static_offset, bow = coupling(comparator)
    levels, gains = characteristic(rc_gain)

    # The model's ramp runs at (Vref - g)/(RC (1 + 1/a)), so RC here leaves
    # out the finite-gain term that the slope and the AC reading hold
    inverse, ground = virtual_ground(levels, gains, ramp["ramp_level"])
    rc_12 = (ramp["vref_diff"] - ground) / (ramp["ramp_slope"] * (1.0 + inverse))
    scale = rc_12 / rc_gain["rc_code12"]

    lags = [rc_gain[f"lag_code{code}"] for code in range(CODES)]
    shifts, delay_scale = delay_shifts(lags, ramp["ramp_delay"], ramp["ramp_delay_code0"])

    # The preamplifier trails a ramp by a fixed time, so at the ramp rate of
    # code 12 its trip comes that much later than the static one
    offset = static_offset + ramp["ramp_slope"] * comparator["preamp_lag"] / ratio
    result = {"corner": corner, "vref_diff": ramp["vref_diff"]}
    for code in range(CODES):
        result[f"rc_{code:02d}"] = rc_gain[f"rc_code{code}"] * scale
    for code in range(CODES):
        result[f"delay_shift_{code:02d}"] = shifts[code]
    for point in range(OTA_POINTS):
        result[f"ota_level_{point:02d}"] = levels[point]
        result[f"ota_gain_{point:02d}"] = gains[point]
    result.update({
        "ramp_delay": ramp["ramp_delay"],
        "coupling_ratio": ratio,
        "comp_offset": offset,
        "comp_delay": comparator["comp_delay"],
        "droop": comparator["droop"],
    })
    check(result)
    checks = {
        "ota_gain_ramp_low": rc_gain["ota_gain_ramp_low"],
        "ota_gain_ramp_high": rc_gain["ota_gain_ramp_high"],
        "rc_ramp_scale": scale,
        "rc_network_ratio": rc_gain["rc_network_code12"] / result["rc_12"],
        "delay_scale": delay_scale,
        "ramp_delay_code0": ramp["ramp_delay_code0"],
        "ramp_delay_code31": ramp["ramp_delay"] + shifts[CODES - 1],
        "comp_offset_static": static_offset,
        "preamp_lag": comparator["preamp_lag"],
        "coupling_bow": bow,
        "vcm_integrator": rc_gain["vcm_out"],
        "vcm_ramp": ramp["ramp_cm"],
        "reset_level": ramp["reset_level"],
        "held_error_0v1": comparator["held_run0"] - HOLDS[0],
        "held_error_0v9": comparator["held_run1"] - HOLDS[1],
        "held_error_0v5": comparator["held_run2"] - HOLDS[2],
        "comp_delay_half": comparator["comp_delay_half"],
    }
    return result, checks


def check(result):
    for key, value in result.items():
        if key == "corner":
            continue
        if not isinstance(value, float) or not math.isfinite(value):
            raise BlockError(f"parameter {key} is not finite ({value})")
    positive = ([f"rc_{code:02d}" for code in range(CODES)] + [f"ota_gain_{point:02d}" for point in range(OTA_POINTS)]
                + ["vref_diff", "coupling_ratio"])
    for key in positive:
        if result[key] <= 0:
            raise BlockError(f"parameter {key} is not positive ({result[key]:.6g})")
    for code in range(CODES):
        if result["ramp_delay"] + result[f"delay_shift_{code:02d}"] < 0:
            raise BlockError(f"ramp delay at code {code} is negative")


# ============================================================================
# CAL_BYPASS conversions
# ============================================================================

def read_record(path):
    with open(path) as handle:
        header = tuple(handle.readline().split())
        if header != RECORD_COLUMNS:
            raise BlockError(f"{path}: columns {list(header)} are not {list(RECORD_COLUMNS)}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BlockError(f"{path}: unreadable row ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(RECORD_COLUMNS) or not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, or values not finite")
    record = {name: table[:, index] for index, name in enumerate(RECORD_COLUMNS)}
    if np.any(np.diff(record["time"]) <= 0):
        raise BlockError(f"{path}: time does not increase")
    return record


def conversion(record, done, volts, path):
    """Code and real-valued code of the conversion that ends at done, whose
    held input must be volts."""
    time = record["time"]
    if time[-1] < done + CODE_READ_DELAY:
        raise BlockError(f"{path}: the record ends {time[-1] - done:.3g} s after DONE")
    start = measure_convert.last_before(
        measure_convert.crossings(time, record["v(rst_int)"], LOGIC_THRESHOLD, rising=False), done)
    if start is None:
        raise BlockError(f"{path}: no ramp start before DONE at {done:.4g} s")
    hold = measure_convert.last_before(
        measure_convert.crossings(time, record["v(trk)"], LOGIC_THRESHOLD, rising=False), start)
    if hold is None:
        raise BlockError(f"{path}: no hold edge before the ramp that ends at {done:.4g} s")
    window = record["v(vin_s)"][(time >= hold - SETTLED) & (time <= done)]
    if window.size == 0 or np.max(np.abs(window - volts)) > HELD_TOLERANCE:
        raise BlockError(f"{path}: the conversion that ends at {done:.4g} s does not hold a steady {volts} V")

    code = measure_convert.value_at(time, record["code"], done + CODE_READ_DELAY)
    if abs(code - round(code)) > 1e-6:
        raise BlockError(f"{path}: DOUT reads {code} after DONE")

    # Latch kickback can lift the preamplifier output above zero early in
    # the ramp, so the crossing is the last one before DONE. A ramp that
    # timed out leaves the output below zero at its end, and then only the
    # converter's own code is known.
    rises = measure_convert.crossings(time, record["preamp"], 0.0)
    rises = rises[(rises > start) & (rises < done)]
    if rises.size == 0 or measure_convert.value_at(time, record["preamp"], done - 0.5 * PERIOD) <= 0.0:
        return int(round(code)), None
    return int(round(code)), float((rises[-1] - start) / PERIOD)


def midscale(folder):
    """Codes of the CAL_BYPASS conversions in midscale.dat, read as
    bench/measure_convert.py reads the convert bench, and their gain error.
    A conversion whose ramp timed out has no real-valued code, and the gain
    error is then None."""
    path = folder / "midscale.dat"
    record = read_record(path)
    dones = measure_convert.crossings(record["time"], record["v(done)"], LOGIC_THRESHOLD)
    if dones.size != len(MIDSCALE_VOLTS):
        raise BlockError(f"{path}: {dones.size} DONE pulses, not {len(MIDSCALE_VOLTS)}")
    found = {volts: conversion(record, float(done), volts, path) for done, volts in zip(dones, MIDSCALE_VOLTS)}
    (code, code_real), (low, low_real), (high, high_real) = (found[volts] for volts in MIDSCALE_VOLTS)
    return {
        "code": code,
        "code_real": code_real,
        "low_code": low,
        "low_code_real": low_real,
        "high_code": high,
        "high_code_real": high_real,
        "gain_pct": None if None in (low_real, high_real)
        else measure_convert.gain_error_pct(low_real, high_real, MIDSCALE_VOLTS[1], MIDSCALE_VOLTS[2]),
    }


# ============================================================================
# Files
# ============================================================================

def write(path, title, values):
    width = max(len(key) for key in values)
    lines = [f"# {title}"]
    for key, value in values.items():
        if value is None:
            text = "none"
        elif isinstance(value, float):
            text = f"{value:.7g}"
        else:
            text = str(value)
        lines.append(f"{key:<{width}}  {text}")
    path.write_text("\n".join(lines) + "\n")


def run(folder, environ=None, midscale_run=True):
    """Runs every block deck at the corner of the environment in folder,
    writes the parameter file and midscale.txt there and returns what they
    hold, with the consistency checks and the CPU time of each deck. Without
    midscale_run the CAL_BYPASS conversions are left out, and so is their
    file."""
    environ = dict(os.environ if environ is None else environ)
    corner = environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BlockError("SIGNOFF_CORNER is not set")
    paths(environ)

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    decks = DECKS if midscale_run else tuple(name for name in DECKS if name != "midscale")
    cpu = simulate(decks, folder, environ)
    rc_gain = {**figures("rc_gain", folder), **figures("ota_gain", folder)}
    ramp = figures("ramp_start", folder)
    comparator = figures("comparator_path", folder)
    result, checks = parameters(corner, rc_gain, ramp, comparator)
    write(folder / PARAMETER_FILE, f"Model parameters from the block runs at {corner}", result)

    conversion = None
    if midscale_run:
        figures("midscale", folder)
        conversion = midscale(folder)
        write(folder / MIDSCALE_FILE, f"Transistor-level CAL_BYPASS conversions at {corner}", conversion)
    return {
        "parameters": result,
        "midscale": conversion,
        "checks": checks,
        "cpu": cpu,
        "parameter_file": folder / PARAMETER_FILE,
        "midscale_file": folder / MIDSCALE_FILE if midscale_run else None,
    }
