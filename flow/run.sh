#!/bin/sh
# ctrl from RTL to routed layout, then OpenSTA at the slow and fast corners
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/ctrl/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Yosys's abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# stock flow
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow stopped, see $work/flow.log" >&2
  exit 1
fi

# each corner loaded on its own
for corner in slow fast; do
  case $corner in
    slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER=$corner RESULTS=$results LIBERTY=$liberty SDC=$root/flow/ctrl.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
    tail -n 20 "$work/sta_$corner.log"
    exit 1
  }
  if [ "$(grep -c '^[a-z]*_slack_[a-z]*_ns = -\{0,1\}[0-9]' "$work/sta_$corner.log")" -ne 2 ]; then
    echo "flow: OpenSTA gave no slack at the $corner corner" >&2
    exit 1
  fi
  grep '^[a-z]*_slack_[a-z]*_ns = ' "$work/sta_$corner.log"
done

# detailed router's last count
route_log=$work/logs/ihp-sg13g2/ctrl/base/5_2_route.log
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -n 1)
if [ -z "$violations" ]; then
  echo "flow: no violation count in 5_2_route.log" >&2
  exit 1
fi
echo "route_violations = $violations"
