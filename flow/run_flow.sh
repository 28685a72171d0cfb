#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh: sequencer through ORFS, then timing and violations
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d /tmp/sequencer-flow.XXXXXX)}/orfs

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Place and route

# One thread keeps detailed routing repeatable and inside the CPU share.
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SEQUENCER_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; echo "ORFS flow failed, log in $work/flow.log" >&2; exit 1; }

results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base

# Timing at each corner

# The Liberty file of each corner is taken from config.mk, which the flow
# read as well.
liberty_of() {
    make -s --no-print-directory -f "$root/flow/config.mk" -f - print <<< "print: ; @echo \$(${1}_LIB_FILES)"
}

for corner in slow fast; do
    liberty=$(liberty_of "${corner^^}")
    [[ -f $liberty ]] || { echo "no Liberty file for corner $corner: '$liberty'" >&2; exit 1; }
    LIBERTY="$liberty" NETLIST="$results/6_final.v" SPEF="$results/6_final.spef" \
        SDC="$root/flow/constraint.sdc" \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log"; echo "OpenSTA failed at $corner" >&2; exit 1; }
done

# Figures

python3 "$root/flow/flow_reports.py" \
    --route-log "$logs/5_2_route.log" \
    --drc-report "$reports/5_route_drc.rpt" \
    --sta "slow:$work/sta_slow.log" "fast:$work/sta_fast.log"
