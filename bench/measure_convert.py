#!/usr/bin/env python3
# ============================================================================
# measure_convert.py   Figures of the convert bench from its two records
# ============================================================================
"""Reads the records of bench/convert/trimmed.sp and untrimmed.sp and prints
their figures.

Each conversion is found from its DONE pulse. Its ramp starts at the last
falling edge of rst_int before the pulse, and the held input is the bench
source at the last falling edge of trk before that, which must have been
steady for 0.5 us. The real-valued code is the ramp time to the last rising
zero crossing of the preamplifier's output before the ramp stops, in clock
periods. The trimmed record holds two wake-ups, the cold one and the warm
one with KEEP. The untrimmed record holds one wake-up with CAL_BYPASS, two
conversions at 0.6 V and then one at 0.2 and one at 1.0 V. Both records are
taken on the simulator's own time points, and a control line that leaves
its rails voids a record.

A ramp that times out also ends with a code, so every conversion needs its
preamplifier output above zero half a period before the ramp stops, and the
1.08 V conversion near full scale needs its crossing within -0.5 to +1.5
periods of its own code. The converter's own crossings read +0.1 to +1.0.
"""

import math
import os
import sys

import numpy as np

PERIOD = 31.25e-9
LSB_VOLTS = 1.0 / 256
INPUT_LOW = 0.1
LOGIC_THRESHOLD = 0.8
SETTLED = 0.5e-6
TRIMMED_WAKES = 2
RAIL_MARGIN = 0.2
TRIMMED_VOLTS = (0.2, 0.6, 1.0)
FULL_SCALE_VOLTS = 1.08
UNTRIMMED_VOLTS = (0.2, 1.0)
FIRST_CODE_VOLTS = 0.6
CODE_LAG = (-0.5, 1.5)
CONTROL_LINES = ("v(en)", "v(valid)", "v(done)", "v(rst_int)", "v(trk)", "v(cal_bypass)", "v(az)")
COLUMNS = ("time", "v(en)", "v(valid)", "v(done)", "v(rst_int)", "v(trk)",
           "v(cal_bypass)", "v(vin_s)", "code", "trimcode", "preamp",
           "v(xtop.op)", "v(xtop.on)", "v(az)")


class RecordError(Exception):
    pass


# Record
def load(path):
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise RecordError(f"{path}: columns {header} are not {list(COLUMNS)}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable row ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise RecordError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


# Rails
def check_rails(record):
    """Control lines stay between VSS and their own high level."""
    en = record["v(en)"]
    if not np.any(en > LOGIC_THRESHOLD):
        raise RecordError("EN never rises")
    high = float(np.median(en[en > LOGIC_THRESHOLD]))
    for name in CONTROL_LINES:
        lowest, highest = float(np.min(record[name])), float(np.max(record[name]))
        if lowest < -RAIL_MARGIN or highest > high + RAIL_MARGIN:
            raise RecordError(f"{name} leaves its rails ({lowest:.3g} to {highest:.3g} V against 0 to {high:.3g} V)")


# Edges
def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def last_before(times, when):
    earlier = times[times < when]
    if earlier.size == 0:
        return None
    return float(earlier[-1])


# Conversions
def conversions(record):
    time = record["time"]
    done_times = crossings(time, record["v(done)"], LOGIC_THRESHOLD)
    ramp_starts = crossings(time, record["v(rst_int)"], LOGIC_THRESHOLD, rising=False)
    ramp_ends = crossings(time, record["v(rst_int)"], LOGIC_THRESHOLD)
    track_ends = crossings(time, record["v(trk)"], LOGIC_THRESHOLD, rising=False)
    preamp_rises = crossings(time, record["preamp"], 0.0)

    found = []
    for done in done_times:
        start = last_before(ramp_starts, done)
        if start is None:
            continue
        hold = last_before(track_ends, start)
        if hold is None:
            continue
        later_ends = ramp_ends[ramp_ends > start]
        end = float(later_ends[0]) if later_ends.size else done

        # Latch kickback can lift the preamplifier output above zero for a
        # moment early in the ramp, so the crossing is the last one before
        # the ramp stops.
        cross = preamp_rises[(preamp_rises > start) & (preamp_rises < end)]
        code = int(round(value_at(time, record["code"], done + 0.5 * PERIOD)))

        # The reset pulls the preamplifier output through zero within 0.2 ns
        # of the rst_int edge, so it is read half a period earlier.
        crossed = cross.size > 0 and value_at(time, record["preamp"], end - 0.5 * PERIOD) > 0.0
        window = (time >= hold - SETTLED) & (time <= done)
        found.append({
            "done": float(done),
            "start": start,
            "vin": value_at(time, record["v(vin_s)"], hold),
            "vin_span": float(np.ptp(record["v(vin_s)"][window])) if window.any() else math.inf,
            "bypass": value_at(time, record["v(cal_bypass)"], start) > LOGIC_THRESHOLD,
            "bypass_steady": bool(np.all((record["v(cal_bypass)"][window] > LOGIC_THRESHOLD)
                                         == (value_at(time, record["v(cal_bypass)"], start) > LOGIC_THRESHOLD))),
            "code": code,
            "real_code": float((cross[-1] - start) / PERIOD) if crossed else None,
            "trim": int(round(value_at(time, record["trimcode"], start + PERIOD))),
        })
    return found


def settled(item, volts, bypass):
    return (abs(item["vin"] - volts) < 0.01 and item["vin_span"] < 0.005
            and item["bypass"] == bypass and item["bypass_steady"])


def pick(found, volts, bypass):
    """Last conversion of a steady input at this level and mode."""
    chosen = [item for item in found if settled(item, volts, bypass)]
    if not chosen:
        mode = "CAL_BYPASS" if bypass else "trimmed"
        raise RecordError(f"no settled {mode} conversion at {volts} V")
    return chosen[-1]


def ideal_code(volts):
    return (volts - INPUT_LOW) / LSB_VOLTS


def gain_error_pct(low_code, high_code, low_volts=0.2, high_volts=1.0):
    """Slope error between two conversions, in percent of full scale."""
    ideal = ideal_code(high_volts) - ideal_code(low_volts)
    return 100.0 * ((high_code - low_code) / ideal - 1.0)


def wake_time(record, wake_number, wakes_expected):
    """EN rising edge to the VALID rising edge that follows it."""
    time = record["time"]
    en_rises = crossings(time, record["v(en)"], LOGIC_THRESHOLD)
    valid_rises = crossings(time, record["v(valid)"], LOGIC_THRESHOLD)
    if en_rises.size != wakes_expected:
        raise RecordError(f"EN rises {en_rises.size} times, not {wakes_expected}")
    en_rise = en_rises[wake_number - 1]
    following = valid_rises[valid_rises > en_rise]
    if wake_number < en_rises.size:
        following = following[following < en_rises[wake_number]]
    if following.size == 0:
        raise RecordError(f"no valid code after wake-up {wake_number}")
    return float(following[0] - en_rise), float(following[0])


def first_codes(found):
    """The first two CAL_BYPASS conversions after the wake-up, both of
    FIRST_CODE_VOLTS."""
    if len(found) < 2:
        raise RecordError(f"{len(found)} conversions after the CAL_BYPASS wake-up, not at least two")
    for number, item in enumerate(found[:2], 1):
        if not settled(item, FIRST_CODE_VOLTS, True):
            raise RecordError(f"conversion {number} after the CAL_BYPASS wake-up is not a settled "
                              f"CAL_BYPASS conversion at {FIRST_CODE_VOLTS} V")
    return found[0]["code"], found[1]["code"]


def auto_zero_open(record):
    """Output common mode where the auto-zero first opens after the wake-up."""
    opens = crossings(record["time"], record["v(az)"], LOGIC_THRESHOLD, rising=False)
    if opens.size == 0:
        raise RecordError("the auto-zero never opens")
    when = float(opens[0])
    return when, value_at(record["time"], record["v(xtop.op)"], when), \
        value_at(record["time"], record["v(xtop.on)"], when)


def check_crossed(items):
    for item in items:
        if item["real_code"] is None:
            raise RecordError(f"no preamplifier crossing held to the end of the ramp at {item['done']:.3e} s")


def check_full_scale(item):
    """The code near full scale must come from its own crossing."""
    lag = item["real_code"] - item["code"]
    if not CODE_LAG[0] <= lag <= CODE_LAG[1]:
        raise RecordError(f"code {item['code']} at {FULL_SCALE_VOLTS} V is {lag:+.2f} periods from its "
                          f"crossing at {item['real_code']:.2f}, so the ramp timed out or the code is stale")


def trimmed_figures(record):
    check_rails(record)
    found = conversions(record)
    trimmed = {volts: pick(found, volts, False) for volts in TRIMMED_VOLTS}
    full_scale = pick(found, FULL_SCALE_VOLTS, False)
    check_crossed(list(trimmed.values()) + [full_scale])
    check_full_scale(full_scale)

    wake, _ = wake_time(record, 1, TRIMMED_WAKES)
    warm_wake, warm_valid = wake_time(record, TRIMMED_WAKES, TRIMMED_WAKES)
    warm_code = int(round(value_at(record["time"], record["code"], warm_valid + 0.5 * PERIOD)))

    result = {
        "wake_us": wake * 1e6,
        "code_error_lsb": max(abs(item["code"] - ideal_code(volts)) for volts, item in trimmed.items()),
        "gain_error_pct": gain_error_pct(trimmed[0.2]["real_code"], trimmed[1.0]["real_code"]),
        "gain_error_integer_pct": gain_error_pct(trimmed[0.2]["code"], trimmed[1.0]["code"]),
        "warm_wake_us": warm_wake * 1e6,
        "warm_code": warm_code,
        "trim_code": trimmed[0.6]["trim"],
    }
    for volts, item in trimmed.items():
        result[f"code_{int(volts * 10):02d}"] = item["code"]
    result["code_108"] = full_scale["code"]
    result["real_code_108"] = full_scale["real_code"]
    result["fullscale_code_error_lsb"] = abs(full_scale["code"] - ideal_code(FULL_SCALE_VOLTS))
    return result


def untrimmed_figures(record):
    check_rails(record)
    wake_time(record, 1, 1)
    found = conversions(record)
    first, second = first_codes(found)
    bypass = {volts: pick(found, volts, True) for volts in UNTRIMMED_VOLTS}
    check_crossed(bypass.values())
    az_open, op_level, on_level = auto_zero_open(record)
    return {
        "gain_error_untrimmed_pct": gain_error_pct(bypass[0.2]["real_code"], bypass[1.0]["real_code"]),
        "first_code": first,
        "second_code": second,
        "first_code_step_lsb": abs(first - second),
        "az_open_us": az_open * 1e6,
        "op_at_az_open_v": op_level,
        "on_at_az_open_v": on_level,
    }


def figures(trimmed, untrimmed):
    """Every figure of the bench, the trimmed record's first."""
    result = trimmed_figures(trimmed)
    result.update(untrimmed_figures(untrimmed))
    return result


def show(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    if len(argv) == 3:
        paths = argv[1:]
    elif len(argv) == 1 and "SIGNOFF_DIR" in os.environ:
        paths = [os.path.join(os.environ["SIGNOFF_DIR"], name) for name in ("trimmed.dat", "untrimmed.dat")]
    else:
        print("usage: measure_convert.py TRIMMED_DAT UNTRIMMED_DAT (or SIGNOFF_DIR set)", file=sys.stderr)
        return 1
    try:
        result = figures(*(load(path) for path in paths))
    except (OSError, RecordError) as error:
        print(f"measure_convert: {error}", file=sys.stderr)
        return 1
    show(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
