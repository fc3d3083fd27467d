#!/bin/sh
# ============================================================================
# run.sh: goats_ctrl through the stock OpenROAD flow
# ============================================================================

set -eu

root=$(pwd)
work=$root/build/flow
design=ihp-sg13g2/goats_ctrl/base

# Fresh run
rm -rf "$work"
mkdir -p "$work"

# Synthesis to the final report
# finish adds the extracted timing and the GDS after detailed routing. The
# flow's lvs target fails as installed, so it is not called.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Figures
exec python3 "$root/flow/figures.py" --reports "$work/reports/$design" --logs "$work/logs/$design"
