#!/usr/bin/env bash
# ============================================================================
# run.sh   Compile and run the sequencer testbenches in Icarus
# ============================================================================

set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
iverilog="${IVERILOG:-iverilog}"
vvp="${VVP:-vvp}"
build="${BUILD_DIR:-$root/build/rtl_tests}"
gate_netlist="${GATE_NETLIST:-}"
cell_models="${CELL_MODELS:-}"

mkdir -p "$build"

# Design sources, with the model of the analog path in both
model="$root/model/lt_model.sv"
if [ -n "$gate_netlist" ]; then
    if [ -z "$cell_models" ]; then
        echo "GATE_NETLIST needs CELL_MODELS" >&2
        exit 2
    fi
    read -r -a models <<<"$cell_models"
    sources=(-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 "${models[@]}" "$gate_netlist" "$model")
    suffix="_gates"
else
    sources=("$root/rtl/lt_sequencer.sv" "$model")
    suffix=""
fi

# With --figures a failed check is only a figure, so the script exits 0
# once every testbench has compiled and reported its result
figures_only=0
if [ "${1:-}" = "--figures" ]; then
    figures_only=1
    shift
fi

if [ $# -gt 0 ]; then
    benches=("$@")
else
    benches=()
    for file in "$here"/tb_*.sv; do
        benches+=("$(basename "$file" .sv)")
    done
fi

passed=0
failed=0
broken=0
checked=0
failures=0
unknown=0

for bench in "${benches[@]}"; do
    log="$build/$bench$suffix.log"
    image="$build/$bench$suffix.vvp"

    # Compile
    if ! "$iverilog" -g2012 -s "$bench" -o "$image" -I "$here" "${sources[@]}" "$here/$bench.sv" >"$log" 2>&1; then
        echo "FAIL $bench: does not compile (see $log)"
        failed=$((failed + 1))
        broken=$((broken + 1))
        failures=$((failures + 1))
        continue
    fi

    # Run
    "$vvp" -n "$image" >>"$log" 2>&1
    result="$(grep '^RESULT ' "$log" | tail -n 1)"
    if [ -z "$result" ]; then
        echo "FAIL $bench: no result line (see $log)"
        failed=$((failed + 1))
        broken=$((broken + 1))
        failures=$((failures + 1))
        continue
    fi

    bench_checks="$(sed -n 's/.*checks=\([0-9]*\).*/\1/p' <<<"$result")"
    bench_failures="$(sed -n 's/.*failures=\([0-9]*\).*/\1/p' <<<"$result")"
    bench_unknown="$(sed -n 's/.*unknown=\([0-9]*\).*/\1/p' <<<"$result")"
    checked=$((checked + bench_checks))
    failures=$((failures + bench_failures))
    unknown=$((unknown + bench_unknown))

    if [ "$bench_failures" -eq 0 ] && [ "$bench_unknown" -eq 0 ] && [ "$bench_checks" -gt 0 ]; then
        echo "PASS $bench: $bench_checks checks"
        passed=$((passed + 1))
    else
        grep '^FAIL' "$log" | head -n 20
        echo "FAIL $bench: $bench_failures of $bench_checks checks failed, $bench_unknown unknown outputs"
        failed=$((failed + 1))
    fi
done

# Figures
echo "failures = $failures"
echo "checked = $checked"
echo "unknown_outputs = $unknown"

echo "$passed passed, $failed failed"
if [ "$figures_only" -eq 1 ]; then
    [ "$broken" -eq 0 ] && [ $((passed + failed)) -gt 0 ]
else
    [ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
fi
