#!/usr/bin/env bash
# The routed sequencer's figures, from what flow/run.sh left in build/flow:
# flow/timing.tcl once at the slow and once at the fast corner (one Liberty a
# session, the flow's SPEF, the 5% derate of flow/drosq_seq.sdc), and the
# routing checks. Prints, for the command bench `flow` (signoff/drosq.toml):
#   failures       flow steps that failed, reports missing, timing runs that
#                  failed or printed no figure (0 when all ran)
#   setup_slack_ns, hold_slack_ns   the worse of the two corners
#   violations     detailed-routing DRC + antenna + unrouted nets
# and each corner's slack. Exits 1 when any failure is counted. The timing
# reports stay in build/flow/timing_{slow,fast}.log.
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
work=build/flow
res=$work/results/sky130hd/drosq_seq/base
rep=$work/reports/sky130hd/drosq_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
# The corners of flow/config.mk.
slow_lib=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

failures=0
fail() { echo "flow: FAILED: $*" >&2; failures=$((failures + 1)); }

# The flow itself: flow/run.sh records its exit status.
if [ ! -f "$work/flow.status" ]; then
    fail "build/flow/flow.status is missing: the flow has not run (make flow)"
elif ! grep -qx 'rc = 0' "$work/flow.status"; then
    fail "the flow ended with $(head -n 1 "$work/flow.status")"
fi
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.v" "$res/6_final.gds" \
         "$rep/5_route_drc.rpt" "$rep/drt_antennas.log" "$work/logs/sky130hd/drosq_seq/base/6_report.log"; do
    [ -f "$f" ] || fail "missing: $f"
done

# Detailed routing's DRC report lists one "violation type" a violation; an
# empty report is a clean route.
drc=""
if [ -f "$rep/5_route_drc.rpt" ]; then
    drc=$(grep -c 'violation type' "$rep/5_route_drc.rpt")
fi

# One corner a session.
declare -A setup hold antenna unrouted drv
for corner in slow fast; do
    eval "corner_lib=\$${corner}_lib"
    log=$work/timing_$corner.log
    if ! env FLOW_RESULTS="$res" CORNER="$corner" CORNER_LIB="$corner_lib" SDC=flow/drosq_seq.sdc \
            openroad -no_init -exit flow/timing.tcl >"$log" 2>&1; then
        fail "flow/timing.tcl at the $corner corner (build/flow/timing_$corner.log)"
        continue
    fi
    for name in setup_slack_ns hold_slack_ns antenna_violations unrouted_nets max_slew_cap_violations; do
        v=$(sed -n "s/^$name = \([-0-9.e+]*\)$/\1/p" "$log" | tail -n 1)
        if [ -z "$v" ]; then
            fail "no $name in build/flow/timing_$corner.log"
            continue
        fi
        case $name in
            setup_slack_ns) setup[$corner]=$v ;;
            hold_slack_ns) hold[$corner]=$v ;;
            antenna_violations) antenna[$corner]=$v ;;
            unrouted_nets) unrouted[$corner]=$v ;;
            max_slew_cap_violations) drv[$corner]=$v ;;
        esac
    done
done

worse() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a + 0 < b + 0) ? a : b }'; }
echo "failures = $failures"
if [ -n "${setup[slow]:-}" ] && [ -n "${setup[fast]:-}" ]; then
    echo "setup_slack_ns = $(worse "${setup[slow]}" "${setup[fast]}")"
fi
if [ -n "${hold[slow]:-}" ] && [ -n "${hold[fast]:-}" ]; then
    echo "hold_slack_ns = $(worse "${hold[slow]}" "${hold[fast]}")"
fi
for corner in slow fast; do
    [ -n "${setup[$corner]:-}" ] && echo "setup_slack_${corner}_ns = ${setup[$corner]}"
    [ -n "${hold[$corner]:-}" ] && echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
# Printed only when all three counts are known: a missing one is no zero.
if [ -n "$drc" ] && [ -n "${antenna[slow]:-}" ] && [ -n "${unrouted[slow]:-}" ]; then
    echo "violations = $((drc + antenna[slow] + unrouted[slow]))"
    echo "route_drc = $drc"
    echo "antenna_violations = ${antenna[slow]}"
    echo "unrouted_nets = ${unrouted[slow]}"
fi
if [ -n "${drv[slow]:-}" ] && [ -n "${drv[fast]:-}" ]; then
    echo "max_slew_cap_violations = $((drv[slow] > drv[fast] ? drv[slow] : drv[fast]))"
fi
[ "$failures" -eq 0 ]
