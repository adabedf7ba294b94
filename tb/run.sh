#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$root"

iverilog -g2012 -Wall -o "$work/cal_sar_tb" rtl/cal_sar.sv tb/front_model.sv tb/cal_sar_tb.sv
iverilog -g2012 -Wall -o "$work/cal_sar_reset_tb" rtl/cal_sar.sv tb/cal_sar_reset_tb.sv
vvp -n "$work/cal_sar_tb" > "$work/cal_sar_tb.log"
vvp -n "$work/cal_sar_reset_tb" > "$work/cal_sar_reset_tb.log"

grep -h -e '^FAIL' -e '^unknown:' "$work/cal_sar_tb.log" "$work/cal_sar_reset_tb.log" | head -n 40

# a bench that stops early prints no figure, and the command must fail
grep -q '^failures = [0-9][0-9]*$' "$work/cal_sar_tb.log" || { echo "logic: no failure count" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/cal_sar_reset_tb.log" || { echo "logic: no reset figure" >&2; exit 1; }
grep -h -e '^checks run' -e '^failures = ' "$work/cal_sar_tb.log"
grep -h '^unknown_outputs = ' "$work/cal_sar_reset_tb.log"
