#!/usr/bin/env bash
# Run from the project root: tests/logic/run_logic.sh
set -u -o pipefail

out=build/logic
mkdir -p "$out"

sources="rtl/ft_calib.sv tests/logic/comparator_model.sv"

# COMPILE
iverilog -g2012 -o "$out/ft_calib_tb.vvp" $sources tests/logic/ft_calib_tb.sv || exit 1
iverilog -g2012 -o "$out/ft_calib_reset_tb.vvp" $sources tests/logic/ft_calib_reset_tb.sv || exit 1

# SWEEP
vvp -n "$out/ft_calib_tb.vvp" +log="$out/logic_bench.log" > "$out/logic_bench.out" 2>&1 || exit 1
failures=$(grep -E '^failures = [0-9]+$' "$out/logic_bench.out") || exit 1
review=$(grep -E '^review_law_failures = [0-9]+$' "$out/logic_bench.out") || exit 1

# RESET
vvp -n "$out/ft_calib_reset_tb.vvp" > "$out/logic_reset.out" 2>&1 || exit 1
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$out/logic_reset.out") || exit 1
errors=$(grep -E '^reset_errors = [0-9]+$' "$out/logic_reset.out") || exit 1

echo "$failures"
echo "$review"
echo "$unknowns"
echo "$errors"
