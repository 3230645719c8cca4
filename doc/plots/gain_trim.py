#!/usr/bin/env python3
# ============================================================================
# gain_trim.py   Gain error before and after trim at each corner
# ============================================================================
"""Plots the convert bench's gain error rows from a run's values.csv.

usage: gain_trim.py VALUES_CSV OUT.png
"""

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT = 2.0


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    rows = {}
    with open(argv[1]) as handle:
        for row in csv.DictReader(handle):
            rows[(row["row"], row["where"])] = float(row["value"])
    before = [rows[("gain_error_untrimmed", corner)] for corner in CORNERS]
    after = [rows[("gain_error", corner)] for corner in CORNERS]

    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    places = range(len(CORNERS))
    axes.bar([x - 0.2 for x in places], before, width=0.4, label="CAL_BYPASS, code 12")
    axes.bar([x + 0.2 for x in places], after, width=0.4, label="after trim")
    for limit in (-LIMIT, LIMIT):
        axes.axhline(limit, color="black", linewidth=0.6, linestyle="--")
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylabel("gain error (%FS)")
    axes.set_title("Extracted core: gain error before and after trim", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
