#!/bin/sh
set -e
cd "$(dirname "$0")/.."
mkdir -p build/cal_tb
iverilog -g2012 -o build/cal_tb/cal_tb.vvp tests/cal_tb.sv rtl/sda_cal.sv
vvp -n build/cal_tb/cal_tb.vvp
