#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  Place and route the test counter, then time it
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

cores=$(nproc)
(( cores > 2 )) && cores=2

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ---------------------------------------------------------------- flow
# A rerun by hand starts from synthesis, because the flow's make does not
# see a changed config.mk. Yosys's abc hangs where TMPDIR is long and TERM
# is unset, as under signoff.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/counter.png"

start=$SECONDS
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
        >"$work/flow.log" 2>&1); then
    tail -30 "$work/flow.log" >&2
    fail "the OpenROAD flow failed (log in $work/flow.log)"
fi
echo "flow: finished in $(( SECONDS - start )) s"

results=$work/results/ihp-sg13g2/tatune_counter/base
reports=$work/reports/ihp-sg13g2/tatune_counter/base
logs=$work/logs/ihp-sg13g2/tatune_counter/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

# ---------------------------------------------------------------- routing
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no router report $drc_report"
routed=$(grep -c '^violation type:' "$drc_report" || true)

logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
[[ -n $logged ]] || fail "no violation count in $logs/5_2_route.log"
(( logged == routed )) || fail "the router logged $logged violations, its report lists $routed"

# Fill cells go in after detailed routing, so the final database is
# checked again with the router's own rules.
final_report=$work/final_drc.rpt
rm -f "$final_report"
if ! FLOW_ODB=$results/6_final.odb FLOW_DRC_REPORT=$final_report \
        openroad -exit -no_init -no_splash -threads "$cores" "$root/flow/drc.tcl" \
        >"$work/final_drc.log" 2>&1; then
    tail -20 "$work/final_drc.log" >&2
    fail "the rule check of the final database failed"
fi
[[ -f $final_report ]] || fail "no rule check report $final_report"
final=$(grep -c '^violation type:' "$final_report" || true)

echo "routed_violations = $routed"
echo "final_violations = $final"
echo "route_violations = $(( routed + final ))"

# ---------------------------------------------------------------- timing
for corner in slow fast; do
    case $corner in
        slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/constraint.sdc \
            FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
            openroad -exit -no_init -no_splash -threads "$cores" "$root/flow/slack.tcl" \
            >"$work/slack_$corner.log" 2>&1; then
        tail -20 "$work/slack_$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
done

figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9.]\+\)$/\1/p" "$2" | tail -1)
    [[ -n $value ]] || fail "no $1 in $2"
    echo "$value"
}

setup_slow=$(figure setup_slow_ns "$work/slack_slow.log")
hold_slow=$(figure hold_slow_ns "$work/slack_slow.log")
setup_fast=$(figure setup_fast_ns "$work/slack_fast.log")
hold_fast=$(figure hold_fast_ns "$work/slack_fast.log")
cells=$(figure cell_count "$work/slack_slow.log")
area=$(figure core_area_um2 "$work/slack_slow.log")

echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "worst_slack_ns = $(printf '%s\n' "$setup_slow" "$hold_slow" "$setup_fast" "$hold_fast" | sort -g | head -1)"
echo "cell_count = $cells"
echo "core_area_um2 = $area"

# ---------------------------------------------------------------- picture
picture=$reports/final_all.webp.png
[[ -f $picture ]] || fail "the flow left no layout picture $picture"
cp "$picture" "$work/counter.png"
