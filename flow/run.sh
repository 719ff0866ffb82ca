#!/bin/sh
# Runs catwalk_ctrl through the stock OpenROAD flow into OUT, then reports its power at two rates.
# Usage: flow/run.sh OUT
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 OUT" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp

cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$out" \
    NUM_CORES="${NUM_CORES:-2}" finish >"$out/flow.log" 2>&1 || {
    echo "flow failed, see $out/flow.log" >&2
    tail -n 20 "$out/flow.log" >&2
    exit 1
}

# Power of the routed design at the typical corner
results="$out/results/sky130hd/catwalk_ctrl/base"
OUT="$out" RESULTS="$results" openroad -no_init -exit "$flow_dir/power.tcl" >"$out/power.log" 2>&1 || {
    echo "power report failed, see $out/power.log" >&2
    exit 1
}
