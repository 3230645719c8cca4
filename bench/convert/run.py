#!/usr/bin/env python3
# ============================================================================
# run.py   Command of the convert bench at one corner
# ============================================================================

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE.parent))
import blocks  # noqa: E402
import measure_convert  # noqa: E402

# The trimmed deck is the longer one, so the two run side by side
DECKS = ("trimmed", "untrimmed")

# Charge from each reference and the input, echoed by the trimmed deck
PINS = ("vrp", "vrn", "vmd", "vlo", "vin")
CHARGES = ("conv_us",) + tuple(f"q_{window}_{pin}_pc" for window in ("wake", "conv") for pin in PINS)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("convert: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)

    # The crossed corners run the CAL_BYPASS deck alone
    decks = tuple(argv[1:]) or DECKS
    if any(name not in DECKS for name in decks) or len(set(decks)) != len(decks):
        print(f"convert: decks must be among {', '.join(DECKS)}", file=sys.stderr)
        return 1

    try:
        cpu = blocks.simulate(decks, folder, dict(os.environ), source=HERE)
        charges = {}
        for name in decks:
            found = blocks.figures(name, folder, expected=CHARGES if name == "trimmed" else ())
            charges.update(found)
        result = {}
        if "trimmed" in decks:
            result.update(measure_convert.trimmed_figures(measure_convert.load(folder / "trimmed.dat")))
        if "untrimmed" in decks:
            result.update(measure_convert.untrimmed_figures(measure_convert.load(folder / "untrimmed.dat")))
    except (OSError, blocks.BlockError, measure_convert.RecordError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    measure_convert.show(result)
    measure_convert.show({name: charges[name] for name in CHARGES if name in charges})
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
