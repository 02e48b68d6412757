#!/bin/sh
# Icarus testbench of rtl/ctrl.sv, built and run in its own folder
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/ctrl_tb.vvp" "$root/rtl/ctrl.sv" "$root/tests/ctrl/ctrl_tb.sv"

# a run that stops early prints no totals, so both are required
cd "$work"
status=0
vvp -n ctrl_tb.vvp > ctrl_tb.log 2>&1 || status=$?
cat ctrl_tb.log
if [ "$status" -ne 0 ]; then
  echo "logic: vvp exited with $status" >&2
  exit 1
fi
for figure in failures unknown_outputs; do
  if ! grep -q "^$figure = [0-9][0-9]*$" ctrl_tb.log; then
    echo "logic: no $figure in ctrl_tb.log" >&2
    exit 1
  fi
done
