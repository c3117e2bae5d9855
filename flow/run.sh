#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config="$project/flow/config.mk"
work="$project/build/flow"
results="$work/results/sky130hd/acardet_seq/base"
logs="$work/logs/sky130hd/acardet_seq/base"

fail() {
    echo "Error: $1"
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"

# stock flow, from a clean work folder
# Yosys's abc hangs where TMPDIR is long, so the flow gets the short system one.
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"
flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-2}")
"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log"; fail "the flow stopped (build/flow/flow.log)"; }

# final timing, one corner a session
# The flow's own final slack is one figure over both corners in one session, so each corner is timed
# here alone by OpenSTA on the routed netlist and extracted SPEF, with the project's SDC.
reports=()
for corner in slow fast; do
    variable="${corner^^}_LIB_FILES"
    liberty=$("${flow[@]}" "print-$variable" | sed -n "s/^$variable: *//p") \
        || fail "the flow's configuration gives no $variable"
    [ -f "$liberty" ] || fail "no Liberty file for the $corner corner"
    FLOW_LIBERTY="$liberty" FLOW_RESULTS="$results" FLOW_SDC="$project/flow/acardet_seq.sdc" \
        sta -no_init -no_splash -exit "$project/flow/final_sta.tcl" > "$work/sta_$corner.rpt" 2>&1 \
        || { tail -n 5 "$work/sta_$corner.rpt"; fail "OpenSTA failed at the $corner corner"; }
    reports+=("$corner=$work/sta_$corner.rpt")
done

python3 "$project/flow/flow_figures.py" "$logs/5_2_route.json" "${reports[@]}"
