#!/bin/sh
# usage: bench/reset.sh [RTL]; runs in $SIGNOFF_DIR, or build/reset without it
set -e
rtl=$(realpath "${1:-rtl/sda_cal.sv}")
root=$(pwd)
folder=${SIGNOFF_DIR:-build/reset}
mkdir -p "$folder"
cd "$folder"
rm -f reset_tb.vvp reset.log

iverilog -g2012 -o reset_tb.vvp "$root/bench/reset_tb.sv" "$rtl"
vvp -n reset_tb.vvp > reset.log 2>&1 || { cat reset.log; echo "reset: the simulation failed" >&2; exit 1; }
cat reset.log

# exactly one figure line, or no figure at all
test "$(grep -cE '^unknown_outputs = [0-9]+$' reset.log)" = 1 || { echo "reset: no unknown_outputs line" >&2; exit 1; }
