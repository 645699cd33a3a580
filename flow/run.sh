#!/usr/bin/env bash
# reset_ctrl through the stock OpenROAD flow (ORFS, sky130hd), then its figures.
#
#   flow/run.sh            from the project's root (or `make flow`)
#
# Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` from the RTL, with
# every file it writes under build/flow (never in $FLOW_HOME), then flow/report.tcl on
# the final database, once for each corner (one corner loaded at a time, 5 % derate).
# Prints per-corner slacks and the counts' parts, then
#   setup_slack_ns = X   (worst over slow and fast)
#   hold_slack_ns = Y    (worst over slow and fast)
#   violations = N       (routing DRC + antenna)
# and exits non-zero, printing none of these three, when any step fails, a report is
# missing or a number can't be read.
# NUM_CORES from the environment (default 2).
set -uo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
export ALF_ROOT=$ROOT
fail() { echo "flow: $*" >&2; exit 1; }
# the end of a log, with '=' shown as ':', so that none of its lines reads as a figure
show() { tail -n "$1" "$2" | sed 's/=/:/g' >&2; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT holds no sky130A sky130_fd_sc_hd"
for t in openroad yosys make; do
    command -v $t >/dev/null || fail "'$t' is not installed"
done

export NUM_CORES=${NUM_CORES:-2}
# Yosys's abc hangs where TMPDIR is long (and TERM unset or dumb).
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

WORK=$ROOT/build/flow
export WORK_HOME=$WORK
CONFIG=$ROOT/flow/config.mk
RESULTS=$WORK/results/sky130hd/reset_ctrl/base
REPORTS=$WORK/reports/sky130hd/reset_ctrl/base
LOGS=$WORK/logs/sky130hd/reset_ctrl/base
# a fresh run each time: nothing is taken from an older one
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK" || fail "no $WORK"

t0=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" > "$WORK/make.log" 2>&1
rc=$?
t1=$(date +%s)
if [ $rc -ne 0 ]; then
    show 30 "$WORK/make.log"
    fail "the stock flow failed (exit $rc; build/flow/make.log)"
fi
# a note, not a figure: the time moves from run to run
echo "flow: the stock flow took $((t1 - t0)) s on $NUM_CORES cores"

ODB=$RESULTS/6_final.odb
SDC=$ROOT/flow/reset_ctrl.sdc
[ -s "$ODB" ] || fail "missing $ODB"

# Routing DRC: the router's last report, one 'violation type' line a violation (the
# router writes it, empty for a clean route, at the end of detailed routing).
[ -f "$REPORTS/5_route_drc.rpt" ] || fail "missing $REPORTS/5_route_drc.rpt"
drc_route=$(grep -c 'violation type' "$REPORTS/5_route_drc.rpt")
[[ "$drc_route" =~ ^[0-9]+$ ]] || fail "the routing DRC count is unread"

# Timing, final DRC and antennas: one openroad session for each corner, one corner
# loaded at a time; parasitics from the kit's OpenRCX rules (max at slow, min at fast).
RCX_DIR=$PDK_ROOT/sky130A/libs.tech/openlane
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A LIB=([slow]=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A RCX=([slow]=$RCX_DIR/rules.openrcx.sky130A.max.calibre [fast]=$RCX_DIR/rules.openrcx.sky130A.min.calibre)
# a number as openroad prints it: the figure is refused otherwise
num='^-?[0-9]+(\.[0-9]+)?$'
# value NAME LOG: the one value printed as "report: NAME: V"
value() {
    local v
    v=$(sed -n "s/^report: $1: \(.*\)$/\1/p" "$2")
    [ "$(printf '%s\n' "$v" | grep -c .)" -eq 1 ] && [[ "$v" =~ $num ]] || fail "'$1' unread in $2"
    printf '%s' "$v"
}
declare -A SETUP HOLD
for corner in slow fast; do
    log=$WORK/report/$corner.log
    mkdir -p "$WORK/report"
    [ -f "${LIB[$corner]}" ] && [ -f "${RCX[$corner]}" ] || fail "the $corner corner's Liberty or RC rules are missing"
    REPORT_CORNER=$corner REPORT_LIB=${LIB[$corner]} REPORT_RCX=${RCX[$corner]} \
    REPORT_ODB=$ODB REPORT_SDC=$SDC REPORT_OUT=$WORK/report/$corner \
    REPORT_LAYOUT=$([ $corner = slow ] && echo 1 || echo 0) \
        openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$ROOT/flow/report.tcl" \
        < /dev/null > "$log" 2>&1 \
        || { show 20 "$log"; fail "the report at the $corner corner failed ($log)"; }
    # The SDC must read cleanly and the timer must not warn (a name that matches nothing,
    # a clock that can't be propagated), and check_setup must find nothing unclocked,
    # unconstrained or looped: otherwise the slacks are not the whole block's.
    if grep -E '^\[(ERROR|WARNING STA-)' "$log" | sed 's/=/:/g' >&2; then
        fail "openroad reported an error or a timing warning ($log)"
    fi
    if [ ! -f "$WORK/report/$corner/check_setup.rpt" ] || [ -s "$WORK/report/$corner/check_setup.rpt" ]; then
        [ -f "$WORK/report/$corner/check_setup.rpt" ] && show 20 "$WORK/report/$corner/check_setup.rpt"
        fail "check_setup at the $corner corner is missing or not clean"
    fi
    SETUP[$corner]=$(value "setup_slack_ns $corner" "$log") || exit 1
    HOLD[$corner]=$(value "hold_slack_ns $corner" "$log") || exit 1
done
drc_final=$(value drc_final_violations "$WORK/report/slow.log") || exit 1
antenna=$(value antenna_violations "$WORK/report/slow.log") || exit 1
[[ "$drc_final" =~ ^[0-9]+$ && "$antenna" =~ ^[0-9]+$ ]] || fail "a count is not a whole number"
# routing DRC: the larger of the router's last report and the re-check of the final database
drc=$(( drc_route > drc_final ? drc_route : drc_final ))

minof() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", (a + 0 < b + 0) ? a : b }'; }
echo "setup_slack_slow_ns = ${SETUP[slow]}"
echo "setup_slack_fast_ns = ${SETUP[fast]}"
echo "hold_slack_slow_ns = ${HOLD[slow]}"
echo "hold_slack_fast_ns = ${HOLD[fast]}"
echo "drc_route_violations = $drc_route"
echo "drc_final_violations = $drc_final"
echo "antenna_violations = $antenna"
echo "setup_slack_ns = $(minof "${SETUP[slow]}" "${SETUP[fast]}")"
echo "hold_slack_ns = $(minof "${HOLD[slow]}" "${HOLD[fast]}")"
echo "violations = $((drc + antenna))"
