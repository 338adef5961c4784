#!/bin/sh
# Logic testbenches in Icarus: the reset test, then the testbench around the model
set -eu

root=$(CDPATH='' cd -- "$(dirname -- "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/rtl}
model=${FERCAL_MODEL:-$root/model/fercal_model.sv}
params=${FERCAL_MODEL_PARAMS:-$root/tests/cases/fercal_model_typ.params}
rtl="$root/rtl/fercal_pkg.sv $root/rtl/fercal_mul.sv $root/rtl/fercal_seq.sv
     $root/rtl/fercal_filter.sv $root/rtl/fercal_lms.sv $root/rtl/fercal_regs.sv
     $root/rtl/fercal_digital.sv"

fail() {
    echo "rtl_bench: $*" >&2
    exit 1
}

for file in "$model" "$params"; do
    [ -f "$file" ] || fail "$file is missing"
done
mkdir -p "$run"

# build
# shellcheck disable=SC2086
iverilog -g2012 -o "$run/reset.vvp" $rtl "$root/benches/fercal_reset_tb.sv" \
    > "$run/build.log" 2>&1 || fail "the reset test does not build (see $run/build.log)"
# shellcheck disable=SC2086
iverilog -g2012 -DFERCAL_MODEL_PARAMS="\"$params\"" -o "$run/bench.vvp" $rtl "$model" \
    "$root/benches/fercal_digital_tb.sv" \
    >> "$run/build.log" 2>&1 || fail "the testbench does not build (see $run/build.log)"

# run; a stop before the figure is a failure
vvp -n "$run/reset.vvp" > "$run/reset.log" 2>&1 \
    || fail "the reset test stopped (see $run/reset.log)"
vvp -n "$run/bench.vvp" > "$run/bench.log" 2>&1 \
    || fail "the testbench stopped (see $run/bench.log)"
grep -q '^reset_unknown_outputs = [0-9][0-9]*$' "$run/reset.log" \
    || fail "no reset_unknown_outputs in $run/reset.log"
grep -q '^bench_failures = [0-9][0-9]*$' "$run/bench.log" \
    || fail "no bench_failures in $run/bench.log"

grep -h '^unknown after reset' "$run/reset.log" >&2 || true
grep -h '^FAIL' "$run/bench.log" >&2 || true
grep -h -E '^[a-z_]+ = ' "$run/reset.log" "$run/bench.log"
