#!/usr/bin/env bash
# flow: the stock OpenROAD-flow-scripts (ORFS) sky130hd flow on the control logic, lewlock_ctrl.
#   flow/run.sh          (make flow, make ctrl)  work folders in build/flow (or FLOW_WORK)
#   under signoff                                work folders in $SIGNOFF_DIR/flow
# Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (synthesis to GDS; constraints
# flow/constraint.sdc; the delay chain kept by flow/keep_chain.tcl), then flow/report.tcl in
# three OpenROAD sessions: the checks, and the timing at each Liberty corner with only that
# corner loaded. Prints "name = number":
#   violations        routing DRC violations plus nets with antenna violations, routed design
#   slack_slow_ns     worst of setup and hold slack, slow Liberty (ss_n40C_1v76), 5 % derate
#   slack_fast_ns     the same, fast Liberty (ff_100C_1v95)
#   drc, antenna_nets, setup_/hold_<corner>_ns, chain_cells, flow_s (wall time of the ORFS run)
# Exits non-zero when a tool is missing, the flow fails, or a report is not read.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
: "${FLOW_HOME:?FLOW_HOME (ORFS flow folder) not set}" "${PDK_ROOT:?PDK_ROOT not set}"
for t in make openroad yosys klayout; do
  command -v "$t" >/dev/null || { echo "flow: missing tool $t" >&2; exit 1; }
done
# Work folder: FLOW_WORK if given (the Makefile's build/flow), else under signoff's run folder,
# else build/flow. It is emptied first.
if [ -n "${FLOW_WORK:-}" ]; then WORK=$FLOW_WORK
elif [ -n "${SIGNOFF_DIR:-}" ]; then WORK=$SIGNOFF_DIR/flow
else WORK=build/flow; fi
case $WORK in /*) ;; *) WORK=$ROOT/$WORK;; esac
rm -rf "$WORK"
mkdir -p "$WORK"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES=1 > "$WORK/flow.log" 2>&1; then
  tail -30 "$WORK/flow.log" >&2
  echo "flow: the ORFS run failed (log $WORK/flow.log)" >&2
  exit 1
fi
flow_s=$(( $(date +%s) - start ))

RES=$WORK/results/sky130hd/lewlock_ctrl/base
export REPORT_RESULTS=$RES
export REPORT_SDC=$ROOT/flow/constraint.sdc
export REPORT_ROUTE_LOG=$WORK/logs/sky130hd/lewlock_ctrl/base/5_2_route.log
export REPORT_DRC_RPT=$WORK/reports/sky130hd/lewlock_ctrl/base/5_route_drc.rpt
export REPORT_KIT_CDL=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
export REPORT_CDL=$WORK/lewlock_ctrl.cdl
KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$REPORT_ROUTE_LOG" "$REPORT_DRC_RPT"; do
  [ -f "$f" ] || { echo "flow: missing $f" >&2; exit 1; }
done

report() {  # report JOB LOG [CORNER LIB]
  REPORT_JOB=$1 REPORT_CORNER=${3:-} REPORT_LIB=${4:-} \
    openroad -exit -no_init -no_splash "$ROOT/flow/report.tcl" > "$2" 2>&1 \
    || { tail -20 "$2" >&2; echo "flow: report $1 ${3:-} failed (log $2)" >&2; exit 1; }
}
report checks "$WORK/report_checks.log"
report timing "$WORK/report_slow.log" slow "$KIT_LIB/sky130_fd_sc_hd__ss_n40C_1v76.lib"
report timing "$WORK/report_fast.log" fast "$KIT_LIB/sky130_fd_sc_hd__ff_100C_1v95.lib"

# One figure from one report line; a missing or doubled line is an error.
fig() {  # fig NAME LOG
  local v
  v=$(grep -E "^report: $1 = " "$2" | sed 's/.* = //') || true
  [ -n "$v" ] && [ "$(printf '%s\n' "$v" | wc -l)" -eq 1 ] \
    || { echo "flow: no single '$1' in $2" >&2; exit 1; }
  printf '%s' "$v"
}
drc=$(fig drc "$WORK/report_checks.log")
ant=$(fig antenna_nets "$WORK/report_checks.log")
opn=$(fig open_supply_pins "$WORK/report_checks.log")
chain=$(fig chain_cells "$WORK/report_checks.log")
bdrv=$(fig boost_driver "$WORK/report_checks.log")
[ "$opn" = 0 ] || { echo "flow: $opn cell supply pins not on VDD/VSS" >&2; exit 1; }
[ "$chain" = 9 ] && [ "$bdrv" = sky130_fd_sc_hd__buf_8 ] \
  || { echo "flow: delay chain not kept ($chain cells, BOOST from $bdrv)" >&2; exit 1; }
su_s=$(fig setup_slow_ns "$WORK/report_slow.log"); ho_s=$(fig hold_slow_ns "$WORK/report_slow.log")
su_f=$(fig setup_fast_ns "$WORK/report_fast.log"); ho_f=$(fig hold_fast_ns "$WORK/report_fast.log")

echo "drc = $drc"
echo "antenna_nets = $ant"
echo "violations = $((drc + ant))"
echo "setup_slow_ns = $su_s"
echo "hold_slow_ns = $ho_s"
echo "setup_fast_ns = $su_f"
echo "hold_fast_ns = $ho_f"
python3 -c "import sys; print('slack_slow_ns = %.4f' % min(float(sys.argv[1]), float(sys.argv[2])))" "$su_s" "$ho_s"
python3 -c "import sys; print('slack_fast_ns = %.4f' % min(float(sys.argv[1]), float(sys.argv[2])))" "$su_f" "$ho_f"
echo "chain_cells = $chain"
echo "flow_s = $flow_s"
