#!/usr/bin/env bash
# ==============================================================================
# run.sh    Stock OpenROAD flow of the pump control logic
# ==============================================================================
set -euo pipefail

PROJECT_ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK_HOME="$(mkdir -p "${1:-$PROJECT_ROOT/build/flow}" && cd "${1:-$PROJECT_ROOT/build/flow}" && pwd)"
export PROJECT_ROOT WORK_HOME

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the stock flow" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Fresh run
# ------------------------------------------------------------------------------
# The stock flow reuses whatever results it finds, so each run starts clean.

rm -rf "$WORK_HOME/logs" "$WORK_HOME/objects" "$WORK_HOME/reports" "$WORK_HOME/results"

make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$WORK_HOME" \
    NUM_CORES=1 finish drc
