#!/bin/bash
set -u
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/weldo_seq/base
reports=$work/reports/ihp-sg13g2/weldo_seq/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# start clean to avoid judging a stale result
rm -rf "$work"
mkdir -p "$work/judge"

# flow
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "the flow failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

# timing, one session per corner
for corner in slow fast; do
    if ! (cd "$work/judge" && CORNER="$corner" RESULTS="$results" REPORT="$corner.rpt" \
            openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "$corner.log" 2>&1); then
        tail -n 20 "$work/judge/$corner.log" >&2
        echo "timing at $corner failed, see build/flow/judge/$corner.log" >&2
        exit 1
    fi
done

python3 flow/figures.py "$reports/5_route_drc.rpt" "$work/judge/slow.rpt" "$work/judge/fast.rpt"
