#!/usr/bin/env python3
# ============================================================================
# wake.py   Cold wake-up: integrator outputs and the code search
# ============================================================================
"""Plots the cold wake-up of the convert bench's trimmed record at one corner.

usage: wake.py TRIMMED_DAT CORNER OUT.png
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import measure_convert  # noqa: E402

SPAN_US = 45.0


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    record = measure_convert.load(argv[1])
    time_us = record["time"] * 1e6
    shown = time_us <= SPAN_US

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time_us[shown], record["v(xtop.op)"][shown], linewidth=0.6, label="VOP")
    top.plot(time_us[shown], record["v(xtop.on)"][shown], linewidth=0.6, label="VON")
    top.set_ylabel("integrator (V)")
    top.set_title(f"Extracted core, {argv[2]}: cold wake-up, calibration and first conversion",
                  fontsize=9)
    top.grid(alpha=0.3)
    top.legend(fontsize=8, loc="upper right")

    bottom.plot(time_us[shown], record["trimcode"][shown], linewidth=0.8, label="TRIM")
    bottom.set_ylabel("capacitor code")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    valid = record["v(valid)"][shown] > measure_convert.LOGIC_THRESHOLD
    if valid.any():
        first = time_us[shown][valid.argmax()]
        for axes in (top, bottom):
            axes.axvline(first, color="black", linewidth=0.6, linestyle="--")
        bottom.annotate("first VALID", (first, 1), fontsize=8)

    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
