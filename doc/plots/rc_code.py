#!/usr/bin/env python3
# ============================================================================
# rc_code.py   Integrator RC against capacitor code at each corner
# ============================================================================
"""Plots rc_00 to rc_31 from the model bench's parameter files.

usage: rc_code.py OUT.png PARAMETERS...
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TARGET_US = 4.0


def read(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            line = line.split("#", 1)[0].split()
            if len(line) == 2:
                values[line[0]] = line[1]
    rc = [float(values[f"rc_{code:02d}"]) * 1e6 for code in range(32)]
    return values["corner"], rc


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for path in argv[2:]:
        corner, rc = read(path)
        axes.plot(range(32), rc, marker=".", linewidth=0.8, label=corner)
    axes.axhline(TARGET_US, color="black", linewidth=0.6, linestyle="--", label="target")
    axes.set_xlabel("capacitor code")
    axes.set_ylabel("RC (us)")
    axes.set_title("Extracted core: RC product at each capacitor code", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
