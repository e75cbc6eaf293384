#!/usr/bin/env bash
# flow/run.sh: nyacap_seq (rtl/nyacap_seq.sv) through the kit's stock OpenROAD flow (ORFS, sky130hd,
# flow/config.mk, flow/constraint.sdc), then the routed design timed at the slow and the fast corner
# with a 5 % derate (flow/sta.tcl). Prints, each the worst of the two corners:
#   route_violations = N    setup_slack_ns = X    hold_slack_ns = X
# Run from the project root (make flow, or signoff's command bench 'flow'). Work folders go under
# build/flow/ (FLOW_WORK overrides); HOME is an empty folder there. Exits non-zero when the flow
# fails or a figure can't be read.
set -euo pipefail
root=$(pwd)
test -f "$root/rtl/nyacap_seq.sv" -a -f "$root/flow/config.mk" || { echo "flow: run from the project root"; exit 2; }
: "${FLOW_HOME:?flow: FLOW_HOME (the ORFS flow folder) is not set}"
: "${PDK_ROOT:=/opt/pdk}"
work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
python=${PYTHON:-python3}

rm -rf "$work"
mkdir -p "$work/home"
export HOME="$work/home" PDK_ROOT
t0=$(date +%s)

# The stock flow, synthesis to the final report (6_final.odb and its extracted 6_final.spef).
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/work" \
        NYACAP_ROOT="$root" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the OpenROAD flow failed (log: $work/flow.log)"
    exit 1
fi
res="$work/work/results/sky130hd/nyacap_seq/base"
logs="$work/work/logs/sky130hd/nyacap_seq/base"
test -s "$res/6_final.odb" -a -s "$res/6_final.spef" || { echo "flow: no 6_final.odb or 6_final.spef in $res"; exit 1; }

# Sign-off timing of the routed design, one corner a session.
for corner in slow fast; do
    if ! RESULTS="$res" CORNER="$corner" SDC="$root/flow/constraint.sdc" \
            openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log"
        echo "flow: timing at the $corner corner failed (log: $work/sta_$corner.log)"
        exit 1
    fi
done
t1=$(date +%s)

# Figures: the router's count and the worst of the two corners' slacks. The parser fails on
# anything it can't read.
$python -m nyameas.flow_report --route-log "$logs/5_2_route.log" \
    --sta "$work/sta_slow.log" --sta "$work/sta_fast.log"
echo "flow_run_s = $((t1 - t0))"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$work/flow.log" "$work/sta_slow.log" "$work/sta_fast.log" "$SIGNOFF_DIR/" 2>/dev/null || true
fi
