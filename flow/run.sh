#!/usr/bin/env bash
# eldrix_cal through the OpenROAD flow, with its violations and worst slacks
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/eldrix_cal/base
reports=$work/reports/ihp-sg13g2/eldrix_cal/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() { echo "flow: $*" >&2; exit 1; }

# The flow, run from the build folder so that nothing is written under FLOW_HOME. Run from our
# own make (make test), the flow's make would take its -j and --output-sync and lose the order
# of its own steps, so it starts with none of the caller's make settings.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

# value NAME FILE: the number printed as "NAME = number", or an error
value() {
    local number
    number=$(sed -n "s/^$1 = \(-\?[0-9][0-9.eE+-]*\)$/\1/p" "$2" | tail -n 1)
    [ -n "$number" ] || fail "no $1 in $2"
    echo "$number"
}

# Violations: detailed routing's DRC markers, antenna violations of the final block, and
# one for a failed placement check. An empty DRC report means a clean route.
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"
drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
RESULTS=$results openroad -no_init -exit flow/checks.tcl > "$work/checks.log" 2>&1 \
    || fail "the checks failed, see $work/checks.log"
placement=$(value placement_violations "$work/checks.log")
antenna=$(value antenna_violations "$work/checks.log")

# Timing at the slow and fast corners, one Liberty at a time
setups=()
holds=()
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    log=$work/timing_$corner.log
    LIBERTY=$lib/sg13g2_stdcell_$corner.lib RESULTS=$results SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit flow/timing.tcl > "$log" 2>&1 || fail "timing failed, see $log"
    setups+=("$(value setup_slack "$log")")
    holds+=("$(value hold_slack "$log")")
done

echo "violations = $((drc + antenna + placement))"
echo "setup_slack_ns = $(printf '%s\n' "${setups[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${holds[@]}" | sort -g | head -n 1)"
