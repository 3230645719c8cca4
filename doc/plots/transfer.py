#!/usr/bin/env python3
# ============================================================================
# transfer.py   Model transfer curve with INL and DNL
# ============================================================================
"""Plots the model bench's input ramp at one corner.

usage: transfer.py RAMP_RECORD CORNER OUT.png
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import linearity  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    record, corner, out = pathlib.Path(argv[1]), argv[2], argv[3]
    volts, codes = linearity.read_ramp(record.read_text())
    result = linearity.linearity(volts, codes)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.0, 6.4), sharex=False)
    top.step(volts, codes, where="post", linewidth=0.8)
    top.set_xlabel("VIN (V)")
    top.set_ylabel("code")
    top.set_title(f"Model, {corner}: transfer curve, INL {result['inl_lsb']:.2f} LSB, "
                  f"DNL {result['dnl_lsb']:.2f} LSB", fontsize=9)
    top.grid(alpha=0.3)

    middle.plot(result["dnl_codes"], result["dnl"], linewidth=0.8)
    middle.set_ylabel("DNL (LSB)")
    middle.grid(alpha=0.3)

    bottom.plot(result["transition_codes"], result["inl"], linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("INL (LSB)")
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
