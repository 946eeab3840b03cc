#!/usr/bin/env bash
# Run from the project root: flow/run.sh
set -u -o pipefail

root=$(pwd)
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FIELDTRIM_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=1 > "$work/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  echo "flow failed with status $status"
  exit 1
fi

# SIGN-OFF REPORT
results="$work/results/ihp-sg13g2/ft_logic/base"
reports="$work/reports/ihp-sg13g2/ft_logic/base"
FIELDTRIM_ROOT="$root" RESULTS_DIR="$results" openroad -no_init -exit "$root/flow/report.tcl" \
  > "$work/report.log" 2>&1 || { tail -n 30 "$work/report.log"; exit 1; }

python3 python/ftmeas/flow.py "$work/report.log" "$reports/5_route_drc.rpt"
