#!/usr/bin/env python3
# ============================================================================
# run.py   Command of the model bench at one corner
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402


def show(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.7g}")
    else:
        print(f"{name} = {value}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = blocks.run(Path(folder) / "blocks")
    except (OSError, blocks.BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The corner is the name of the run, not a figure
    for name, value in result["parameters"].items():
        if name != "corner":
            show(name, value)
    for name, value in result["midscale"].items():
        show(f"midscale_{name}", value)
    for name, value in result["checks"].items():
        show(name, value)
    for name, seconds in result["cpu"].items():
        show(f"cpu_{name}_s", seconds)
    print(f"model: parameters in {result['parameter_file']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
