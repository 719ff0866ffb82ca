#!/bin/sh
# Runs catwalk_ctrl through the stock OpenROAD flow into OUT, then reports its power at two rates.
# Usage: flow/run.sh OUT [finish|cts]
# cts stops after clock tree synthesis and takes the power with placement parasitics, for a
# power figure in a fraction of the time.
set -eu

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 OUT [finish|cts]" >&2
    exit 2
fi
stage=${2:-finish}
case $stage in
    finish) design=6_final ;;
    cts) design=4_cts ;;
    *) echo "unknown stage $stage" >&2; exit 2 ;;
esac

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp

cd "$out"
rm -f "$out/power.rpt"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$out" \
    NUM_CORES="${NUM_CORES:-2}" "$stage" >"$out/flow.log" 2>&1 || {
    echo "flow failed, see $out/flow.log" >&2
    tail -n 20 "$out/flow.log" >&2
    exit 1
}

# Power at the typical corner
OUT="$out" RESULTS="$out/results/sky130hd/catwalk_ctrl/base" DESIGN="$design" \
    PLATFORM_DIR="$FLOW_HOME/platforms/sky130hd" \
    openroad -no_init -exit "$flow_dir/power.tcl" >"$out/power.log" 2>&1 || {
    echo "power report failed, see $out/power.log" >&2
    exit 1
}
