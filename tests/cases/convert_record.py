# ============================================================================
# convert_record.py   Synthetic convert-bench records with known answers
# ============================================================================
"""Builds records in the layout of bench/convert/trimmed.sp and untrimmed.sp
from a list of events.

Each logic signal is piecewise linear with 0.5 ns edges, so a record holds
only the corner points and stays small.
"""

PERIOD = 31.25e-9
HIGH = 1.8
EDGE = 0.5e-9
COLUMNS = ("time", "v(en)", "v(valid)", "v(done)", "v(rst_int)", "v(trk)",
           "v(cal_bypass)", "v(vin_s)", "code", "trimcode", "preamp",
           "v(xtop.op)", "v(xtop.on)", "v(az)")

# Integrator outputs around the first auto-zero opening: VOP rises through
# OUTPUT_AT_OPEN[0] and VON stays at OUTPUT_AT_OPEN[1]
OUTPUT_AT_OPEN = (0.80, 0.79)
OUTPUT_SLEW = 0.1 / 200e-9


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


# Signals
def signals(bypass_level):
    names = ("en", "valid", "done", "rst", "trk", "bypass", "vin", "code", "trim", "preamp", "az")
    starts = (0.0, 0.0, 0.0, HIGH, HIGH, bypass_level, 0.6, 0.0, 0.0, -0.5, HIGH)
    return {name: Signal(start) for name, start in zip(names, starts)}


def add_conversions(lines, conversions, kick):
    for start, volts, by_pass, integer, real, trim_code in conversions:
        lines["vin"].step(start - 1.2e-6, volts)
        lines["bypass"].step(start - 1.2e-6, HIGH if by_pass else 0.0)
        lines["trim"].step(start - 1.2e-6, float(trim_code))
        lines["trk"].step(start - 3 * PERIOD, 0.0)
        lines["az"].step(start - 2 * PERIOD, 0.0)
        lines["trk"].step(start + 2 * PERIOD, HIGH)
        lines["rst"].step(start, 0.0)
        if kick is not None:
            lines["preamp"].step(start + kick * PERIOD, 0.2)
            lines["preamp"].step(start + (kick + 1) * PERIOD, -0.5)
        lines["preamp"].step(start + real * PERIOD - EDGE / 2, 0.5)
        finish = start + (integer + 3) * PERIOD
        lines["rst"].step(finish, HIGH)
        lines["az"].step(finish, HIGH)
        lines["preamp"].step(finish + PERIOD, -0.5)
        lines["code"].step(finish, float(integer))
        lines["done"].step(finish, HIGH)
        lines["done"].step(finish + PERIOD, 0.0)


def rows(lines, first_open, end):
    """Table of every signal at its corner points, with the integrator
    outputs slewing through OUTPUT_AT_OPEN at first_open."""
    span = 0.5 * 0.1 / OUTPUT_SLEW
    outp = Signal(OUTPUT_AT_OPEN[0] - 0.05)
    outp.points += [(first_open - span, OUTPUT_AT_OPEN[0] - 0.05), (first_open + span, OUTPUT_AT_OPEN[0] + 0.05)]
    outn = Signal(OUTPUT_AT_OPEN[1])
    order = ("en", "valid", "done", "rst", "trk", "bypass", "vin", "code", "trim", "preamp")
    columns = [lines[name] for name in order] + [outp, outn, lines["az"]]
    times = sorted({t for s in columns for t, _ in s.points if t <= end} | {end})
    return [[t] + [s.at(t) for s in columns] for t in times]


# Records
def build(conversions, wake_valid=34.5e-6, warm=(89e-6, 100.2e-6, 255), end=102e-6, kick=None):
    """Trimmed record: a cold wake-up, the conversions and a warm wake-up.

    conversions: (start time, held volts, bypass, integer code, real code, trim).
    warm: EN rising time, VALID rising time and code of the warm wake-up, or
    None to leave it out.
    kick: clock periods after each ramp start at which the preamplifier output
    is lifted above zero for one period, as latch kickback can do.
    """
    lines = signals(0.0)
    lines["en"].step(1e-6, HIGH)
    lines["valid"].step(wake_valid, HIGH)
    add_conversions(lines, conversions, kick)

    if warm is not None:
        warm_en, warm_valid, warm_code = warm
        lines["en"].step(warm_en - 1e-6, 0.0)
        lines["valid"].step(warm_en - 1e-6, 0.0)
        lines["en"].step(warm_en, HIGH)
        lines["code"].step(warm_valid - PERIOD, float(warm_code))
        lines["valid"].step(warm_valid, HIGH)
    return rows(lines, conversions[0][0] - 2 * PERIOD, end)


def build_untrimmed(conversions, end=26e-6, kick=None):
    """CAL_BYPASS record: one wake-up at 1 us and the conversions, with
    CAL_BYPASS high from the start unless a conversion clears it."""
    lines = signals(HIGH)
    lines["en"].step(1e-6, HIGH)
    add_conversions(lines, conversions, kick)
    first_done = conversions[0][0] + (conversions[0][3] + 3) * PERIOD
    lines["valid"].step(first_done, HIGH)
    return rows(lines, conversions[0][0] - 2 * PERIOD, end)


def write(path, table):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
