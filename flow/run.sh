#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
target=${1:-finish}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# The flow writes scratch files into its working directory, so it runs from build/flow
# and never from its own tree.
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES="${FLOW_CORES:-2}" \
    "$target"
