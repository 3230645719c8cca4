#!/usr/bin/env bash
# =============================================================================
# run_flow.sh   OpenROAD flow of the sequencer and its figures
# =============================================================================

set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$root/build/flow"
platform=sky130hd
design=lt_sequencer
variant=base

# -----------------------------------------------------------------------------
# Kit and flow
# -----------------------------------------------------------------------------

if [ -z "${FLOW_HOME:-}" ]; then
    echo "run_flow: FLOW_HOME is not set (the OpenROAD flow scripts' flow folder)" >&2
    exit 2
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "run_flow: PDK_ROOT is not set" >&2
    exit 2
fi
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow: no Makefile in FLOW_HOME ($FLOW_HOME)" >&2
    exit 2
fi
if [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
    echo "run_flow: no sky130_fd_sc_hd Liberty under PDK_ROOT ($PDK_ROOT)" >&2
    exit 2
fi

# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------
# Every run starts from an empty folder, so no result of an earlier run is
# reused. Make runs in that folder because a few steps write to the current
# directory, and KLayout and the OpenROAD GUI keep their settings in a home
# and a runtime folder inside it.

rm -rf "$work"
mkdir -p "$work/home" && mkdir -m 700 "$work/runtime" && cd "$work" || exit 2

echo "run_flow: stock flow of $design on $platform, log in build/flow/flow.log"
HOME="$work/home" XDG_RUNTIME_DIR="$work/runtime" \
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT="$variant" \
    NUM_CORES=1 \
    finish >"$work/flow.log" 2>&1
status=$?

# CPU time of the tools, from the shell's own count of its children
times >"$work/cpu_time.txt"
read -r user system < <(tail -n 1 "$work/cpu_time.txt")
echo "run_flow: CPU time of the flow's tools $user user, $system system"

if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log"
    echo "run_flow: the flow failed with status $status" >&2
    exit 1
fi

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 "$root/flow/flow_figures.py" \
    --reports "$work/reports/$platform/$design/$variant" \
    --logs "$work/logs/$platform/$design/$variant"
