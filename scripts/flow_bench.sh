#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
run=ihp-sg13g2/sequencer/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow bench: FLOW_HOME does not point at the OpenROAD flow" >&2
    exit 1
fi

# every run starts clean, because the flow's make rules do not follow config.mk or the SDC
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    echo "flow bench: the OpenROAD flow failed, see $work/flow.log" >&2
    tail -n 15 "$work/flow.log" >&2
    exit 1
fi

cd "$root" && exec python3 -m coobiq.flow_figures "$work/logs/$run" "$work/reports/$run"
