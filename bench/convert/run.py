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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("convert: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)

    try:
        cpu = blocks.simulate(DECKS, folder, dict(os.environ), source=HERE)
        for name in DECKS:
            blocks.figures(name, folder, expected=())
        result = measure_convert.figures(measure_convert.load(folder / "trimmed.dat"),
                                         measure_convert.load(folder / "untrimmed.dat"))
    except (OSError, blocks.BlockError, measure_convert.RecordError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    measure_convert.show(result)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
