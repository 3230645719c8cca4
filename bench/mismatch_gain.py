#!/usr/bin/env python3
# ============================================================================
# mismatch_gain.py   Gain after trim over the convert bench's samples
# ============================================================================
"""Reads command.log of every mismatch sample of one corner's convert runs and
prints each sample's gain error after trim with the mean, the sigma and the
3-sigma edges. A missing, garbled or incomplete sample fails."""

import math
import pathlib
import re
import sys

FIGURES = ("gain_error_pct", "trim_code")
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class SampleError(Exception):
    pass


def read_sample(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = LINE.match(line)
        if not match:
            raise SampleError(f"{path}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SampleError(f"{path}: {line!r} is no number") from error
        if not math.isfinite(value):
            raise SampleError(f"{path}: {line!r} is not finite")
        values[match.group(1)] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)}")
    return values


def collect(folder, corner, count):
    samples = []
    for index in range(1, count + 1):
        path = pathlib.Path(folder) / f"{corner}_sample_{index}" / "command.log"
        if not path.is_file():
            raise SampleError(f"{path}: missing")
        samples.append(read_sample(path))
    return samples


def statistics(gains):
    if len(gains) < 2:
        raise SampleError("at least two samples are needed for a sigma")
    mean = sum(gains) / len(gains)
    sigma = math.sqrt(sum((gain - mean) ** 2 for gain in gains) / (len(gains) - 1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "min": min(gains), "max": max(gains)}


def main(argv):
    if len(argv) != 4:
        print("usage: mismatch_gain.py CONVERT_SPEC_FOLDER CORNER SAMPLES", file=sys.stderr)
        return 2
    try:
        samples = collect(argv[1], argv[2], int(argv[3]))
        result = statistics([sample["gain_error_pct"] for sample in samples])
    except (SampleError, ValueError) as error:
        print(f"mismatch_gain: {error}", file=sys.stderr)
        return 1

    print(f"{'sample':>6}  {'trim':>4}  {'gain_pct':>8}")
    for index, sample in enumerate(samples, start=1):
        print(f"{index:>6}  {int(sample['trim_code']):>4}  {sample['gain_error_pct']:>8.3f}")
    for name in ("mean", "sigma", "low", "high", "min", "max"):
        print(f"gain_{name}_pct = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
