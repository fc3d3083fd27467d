#!/bin/sh
# ============================================================================
# run.sh: controller testbench and reset test in Icarus
# ============================================================================

set -u

out=${SIGNOFF_DIR:-build/logic_run}
mkdir -p "$out" || exit 1

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

# Compile from source
iverilog -g2012 -o "$out/goats_ctrl_tb.vvp" \
    tests/logic/goats_ctrl_tb.sv rtl/goats_ctrl.sv model/goats_model.sv \
    || fail "the controller testbench does not compile"
iverilog -g2012 -o "$out/goats_reset_tb.vvp" \
    tests/logic/goats_reset_tb.sv rtl/goats_ctrl.sv \
    || fail "the reset test does not compile"

# Run one bench and keep its figure
# Exactly one figure line must come out, so a bench that stops early or
# prints twice fails here instead of being read.
run() {
    bench=$1
    figure=$2
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1
    status=$?
    grep -v '\$finish called' "$out/$bench.log"
    [ $status -eq 0 ] || fail "$bench ended with status $status"
    grep -q -i 'error\|fatal' "$out/$bench.log" && fail "$bench reported an error"
    count=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$bench.log")
    [ "$count" -eq 1 ] || fail "$bench printed $count lines of $figure"
}

run goats_ctrl_tb  failures
run goats_reset_tb unknown_outputs
exit 0
