#!/usr/bin/env bash
# Sequencer through the stock flow

set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$repo/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
kit_lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# fresh run
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/wake_seq "$work/sta"
mkdir -p "$work/sta" "$work/home"
# Nothing is read from HOME; tools that write there get a folder of the run's own.
[ -n "${HOME:-}" ] && [ -w "${HOME}" ] || export HOME=$work/home

# synthesis to detailed route
start=$(date +%s)
log=$work/flow.log
if ! make -C "$flow_home" DESIGN_CONFIG="$repo/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 route >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "run.sh: flow failed, see $log" >&2
  exit 1
fi
results=$work/results/ihp-sg13g2/wake_seq/base
logs=$work/logs/ihp-sg13g2/wake_seq/base

# routing violations
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || { echo "run.sh: no violation count in $logs/5_2_route.log" >&2; exit 1; }

# timing, one corner a session
# RC scaled 11 % up at slow and down at fast, as sign-off's max and min extraction.
declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.11 ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.89 ;;
  esac
  report=$work/sta/$corner.log
  if ! WAKE_LIB=$lib WAKE_ODB=$results/5_route.odb WAKE_SDC=$repo/flow/constraint.sdc \
       WAKE_RCX=$flow_home/platforms/ihp-sg13g2/rcx_patterns.rules WAKE_RC_SCALE=$scale \
       WAKE_SPEF=$work/sta/$corner.spef \
       openroad -no_init -no_splash -threads 2 -exit "$repo/flow/sta.tcl" >"$report" 2>&1; then
    tail -n 20 "$report" >&2
    echo "run.sh: timing at $corner failed, see $report" >&2
    exit 1
  fi
  if grep -q '^\[ERROR' "$report"; then
    grep '^\[ERROR' "$report" >&2
    exit 1
  fi
  setup[$corner]=$(sed -n 's/^corner_setup_ns \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$report")
  hold[$corner]=$(sed -n 's/^corner_hold_ns \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$report")
  [ -n "${setup[$corner]}" ] && [ -n "${hold[$corner]}" ] \
    || { echo "run.sh: no slack in $report" >&2; exit 1; }
  echo "run.sh: $corner setup ${setup[$corner]} ns, hold ${hold[$corner]} ns" >&2
done

worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "run.sh: wall time $(( $(date +%s) - start )) s" >&2
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
echo "violations = $violations"
