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
# and never from its own tree. It runs on one thread unless FLOW_CORES says otherwise, because
# more threads gave the same layout for more CPU time.
mkdir -p "$work"
cd "$work"

# SYNTHESIS
# The flow takes this netlist in place of its own (SYNTH_NETLIST_FILES), and the time line
# matches the one the flow appends to its own step logs.
logs="$work/logs/ihp-sg13g2/hs_logic/base"
mkdir -p "$work/synth" "$logs"
stale=1
if [ -f "$work/synth/hs_logic.v" ]; then
    stale=0
    for source in "$root"/rtl/*.sv "$root/flow/synth.tcl"; do
        [ "$source" -nt "$work/synth/hs_logic.v" ] && stale=1
    done
fi
if [ "$stale" = 1 ]; then
    HS_RTL="$(ls "$root"/rtl/*.sv | tr '\n' ' ')" \
    HS_LIBERTY="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    HS_OUT="$work/synth" \
    env time -f 'Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB.' \
        yosys -c "$root/flow/synth.tcl" > "$logs/1_0_synth.log" 2>&1
fi
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES="${FLOW_CORES:-1}" \
    "$target"
