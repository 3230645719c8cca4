# ============================================================================
# linearity.py   Endpoint INL and DNL from a ramp record
# ============================================================================
"""Transition levels come from the code density of a fine input ramp. The
transition into code k lies between the last sample of the C(k) samples that
read below k and the next one, where C(k) counts those samples, so a code
that never appears between two transitions has zero width. INL is taken
against the straight line through the first and last transitions."""

import math

import numpy as np

LSB_VOLTS = 1.0 / 256
STEPS_PER_CODE = 16
CODES = 256

# Two printed samples of an exact step differ by a few parts in 1e9
STEP_TOLERANCE = 1e-6


class LinearityError(ValueError):
    pass


# Record
def read_ramp(text):
    """Samples of a ramp record: 'vin code [code_real]' lines, then 'end N'."""
    samples = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if ended:
            raise LinearityError(f"line {number}: data after the end line")
        if fields[0] == "end":
            if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) != len(samples):
                raise LinearityError(f"line {number}: end line '{line.strip()}' does not match "
                                     f"{len(samples)} samples")
            ended = True
            continue
        if len(fields) not in (2, 3):
            raise LinearityError(f"line {number}: {len(fields)} fields in '{line.strip()}'")
        try:
            volts = float(fields[0])
            code = int(fields[1])
            if len(fields) == 3:
                float(fields[2])
        except ValueError as error:
            raise LinearityError(f"line {number}: unreadable '{line.strip()}'") from error
        if not math.isfinite(volts):
            raise LinearityError(f"line {number}: input level {fields[0]}")
        if not 0 <= code < CODES:
            raise LinearityError(f"line {number}: code {code} outside 0 to {CODES - 1}")
        samples.append((volts, code))
    if not ended:
        raise LinearityError("record ends without its end line")
    if not samples:
        raise LinearityError("record holds no samples")
    volts, codes = zip(*samples)
    return np.array(volts), np.array(codes, dtype=int)


# Transitions
def transitions(volts, codes, lsb=LSB_VOLTS, steps_per_code=STEPS_PER_CODE):
    """Codes k and the input levels of their transitions from below k."""
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes)
    if volts.ndim != 1 or volts.shape != codes.shape or volts.size < 2:
        raise LinearityError("the ramp needs matching input levels and codes, two at least")
    if not np.all(np.isfinite(volts)):
        raise LinearityError("the ramp holds a non-finite input level")
    if not np.issubdtype(codes.dtype, np.integer):
        raise LinearityError("codes must be integers")

    steps = np.diff(volts)
    if np.any(steps <= 0):
        raise LinearityError("input levels must rise from sample to sample")
    finest = lsb / steps_per_code
    if steps.max() > finest * (1 + STEP_TOLERANCE):
        raise LinearityError(f"ramp step of {steps.max() / lsb:.4g} LSB is coarser than "
                             f"{steps_per_code} steps a code")

    lowest, highest = int(codes.min()), int(codes.max())
    if highest - lowest < 2:
        raise LinearityError(f"the ramp covers codes {lowest} to {highest}, too few for a transition width")
    levels = []
    for code in range(lowest + 1, highest + 1):
        below = int(np.count_nonzero(codes < code))
        levels.append(0.5 * (volts[below - 1] + volts[below]))
    return np.arange(lowest + 1, highest + 1), np.array(levels)


# Endpoint INL and DNL
def linearity(volts, codes, lsb=LSB_VOLTS, steps_per_code=STEPS_PER_CODE):
    """INL at each transition and DNL of each code between the first and last
    transitions, in LSB of the endpoint line, with their largest magnitudes."""
    edges, levels = transitions(volts, codes, lsb, steps_per_code)
    width = (levels[-1] - levels[0]) / (edges[-1] - edges[0])
    if width <= 0:
        raise LinearityError("first and last transitions coincide")

    line = levels[0] + (edges - edges[0]) * width
    inl = (levels - line) / width
    dnl = np.diff(levels) / width - 1.0
    inner = edges[:-1]

    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "transition_codes": edges,
        "transition_levels": levels,
        "inl": inl,
        "dnl_codes": inner,
        "dnl": dnl,
        "missing_codes": [int(code) for code, value in zip(inner, dnl) if value <= -1.0],
        "lsb_volts": float(width),
    }
