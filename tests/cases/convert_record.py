# ============================================================================
# convert_record.py   Synthetic convert-bench records with known answers
# ============================================================================
"""Builds records in the layout of bench/convert.sp from a list of events.

Each logic signal is piecewise linear with 0.5 ns edges, so a record holds
only the corner points and stays small.
"""

PERIOD = 31.25e-9
HIGH = 1.8
EDGE = 0.5e-9
COLUMNS = ("time", "v(en)", "v(valid)", "v(done)", "v(rst_int)", "v(trk)",
           "v(cal_bypass)", "v(vin_s)", "code", "trimcode", "preamp",
           "v(xtop.op)", "v(xtop.on)")


class Signal:
    def __init__(self, start):
        self.points = [(0.0, start)]

    def step(self, when, value):
        last = self.points[-1][1]
        self.points.append((when, last))
        self.points.append((when + EDGE, value))

    def at(self, when):
        points = self.points
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= when <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        return points[-1][1]


def build(conversions, wake_valid=34.5e-6, bypass_wake=(65e-6, 66e-6),
          warm=(89e-6, 100.2e-6, 255), end=102e-6, kick=None):
    """conversions: (start time, held volts, bypass, integer code, real code, trim).

    bypass_wake: EN falling and rising times of the wake-up with CAL_BYPASS.
    kick: clock periods after each ramp start at which the preamplifier output
    is lifted above zero for one period, as latch kickback can do.
    """
    en, valid, done = Signal(0.0), Signal(0.0), Signal(0.0)
    rst, trk, bypass = Signal(HIGH), Signal(HIGH), Signal(0.0)
    vin, code, trim, preamp = Signal(0.6), Signal(0.0), Signal(0.0), Signal(-0.5)

    en.step(1e-6, HIGH)
    valid.step(wake_valid, HIGH)
    if bypass_wake is not None:
        en.step(bypass_wake[0], 0.0)
        valid.step(bypass_wake[0], 0.0)
        en.step(bypass_wake[1], HIGH)
    for start, volts, by_pass, integer, real, trim_code in conversions:
        vin.step(start - 1.2e-6, volts)
        bypass.step(start - 1.2e-6, HIGH if by_pass else 0.0)
        trim.step(start - 1.2e-6, float(trim_code))
        trk.step(start - 3 * PERIOD, 0.0)
        trk.step(start + 2 * PERIOD, HIGH)
        rst.step(start, 0.0)
        if kick is not None:
            preamp.step(start + kick * PERIOD, 0.2)
            preamp.step(start + (kick + 1) * PERIOD, -0.5)
        preamp.step(start + real * PERIOD - EDGE / 2, 0.5)
        finish = start + (integer + 3) * PERIOD
        rst.step(finish, HIGH)
        preamp.step(finish + PERIOD, -0.5)
        code.step(finish, float(integer))
        done.step(finish, HIGH)
        done.step(finish + PERIOD, 0.0)

    warm_en, warm_valid, warm_code = warm
    en.step(warm_en - 1e-6, 0.0)
    valid.step(warm_en - 1e-6, 0.0)
    en.step(warm_en, HIGH)
    code.step(warm_valid - PERIOD, float(warm_code))
    valid.step(warm_valid, HIGH)

    outp, outn = Signal(0.8), Signal(0.8)
    signals = (en, valid, done, rst, trk, bypass, vin, code, trim, preamp, outp, outn)
    times = sorted({t for s in signals for t, _ in s.points if t <= end} | {end})
    rows = [[t] + [s.at(t) for s in signals] for t in times]
    return rows


def write(path, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
