#!/usr/bin/env python3
# ============================================================================
# run.py   Command of the model bench at one corner
# ============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blocks  # noqa: E402
import linearity  # noqa: E402
import model_run  # noqa: E402


def show(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.7g}")
    else:
        print(f"{name} = {value}")


def agreement(model, transistor):
    """The model's CAL_BYPASS figures at the nominal code, and with the
    transistor conversions (None when they were left out) the mid-scale
    agreement and the gain gap, transistors less model. A figure of a ramp
    that never crossed is left out."""
    result = {}
    model_gain = model["bypass_gain_pct"]
    if model_gain is not None:
        result["model_low_code_real"] = model["bypass_low_code_real"]
        result["model_high_code_real"] = model["bypass_high_code_real"]
        result["model_gain_code12_pct"] = model_gain
    if transistor is None:
        return result

    # Mid-scale agreement
    result["midscale_code"] = transistor["code"]
    result["midscale_code_real"] = transistor["code_real"]
    result["model_midscale_code"] = model["midscale_code"]
    result["model_midscale_code_real"] = model["midscale_code_real"]
    result["agreement_lsb"] = float(abs(model["midscale_code"] - transistor["code"]))
    if transistor["code_real"] is not None:
        difference = abs(model["midscale_code_real"] - transistor["code_real"])
        if math.isfinite(difference):
            result["agreement_real_lsb"] = float(difference)

    # Gain at the nominal code, only where both ramps crossed, so that its
    # row fails unmeasured otherwise
    for name in ("low_code", "low_code_real", "high_code", "high_code_real"):
        result[name] = transistor[name]
    result["gain_code12_pct"] = transistor["gain_pct"]
    if transistor["gain_pct"] is not None and model_gain is not None:
        result["gain_gap_pct"] = transistor["gain_pct"] - model_gain
    return {name: value for name, value in result.items() if value is not None}


def main(argv):
    # The points at 1.62 V and 85 C judge the model alone, so they can leave
    # out the transistor conversions that only the agreement rows need
    if argv[1:] not in ([], ["--no-midscale"]):
        print("model: the only option is --no-midscale", file=sys.stderr)
        return 1
    midscale_run = not argv[1:]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)

    # Block runs, then the model with their parameters
    try:
        measured = blocks.run(folder / "blocks", midscale_run=midscale_run)
        model = model_run.run(measured["parameter_file"], folder / "icarus")
    except (OSError, blocks.BlockError, model_run.ModelRunError, linearity.LinearityError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Parameters and block checks, for the record
    for name, value in measured["parameters"].items():
        if name != "corner":
            show(name, value)
    for name, value in measured["checks"].items():
        show(name, value)
    for name, seconds in measured["cpu"].items():
        show(f"cpu_{name}_s", seconds)

    # Model figures. A gain figure is left out when a ramp timed out before
    # its crossing, so its row reads as not measured.
    for name in ("inl_lsb", "dnl_lsb", "missing_codes", "trim_code", "gain_error_pct",
                 "gain_error_integer_pct", "code_108", "code_108_real", "window_rc_low_pct",
                 "window_rc_high_pct", "window_low_pct", "window_high_pct", "window_low_search_pct",
                 "window_high_search_pct", "window_codes", "window_uncrossed", "code31_margin_pct",
                 "code0_margin_pct"):
        if model.get(name) is not None:
            show(name, model[name])

    for name, value in agreement(model, measured["midscale"]).items():
        show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
