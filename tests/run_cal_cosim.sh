#!/bin/sh
set -e
cd "$(dirname "$0")/.."
root=$(pwd)
work=build/cal_cosim
mkdir -p $work
sed "s|\$ROOT|$root|g" spice/sda_logic.spice > $work/sda_logic.spice
sed -e "s|\$ROOT/spice/sda_logic.spice|$root/$work/sda_logic.spice|" -e "s|\$ROOT|$root|g" tests/cases/cal_cosim.sp > $work/cal_cosim.sp
printf 'set num_threads=1\nset ngbehavior=hsa\n' > $work/.spiceinit
cd $work
ngspice -b cal_cosim.sp > cal_cosim.log 2>&1
grep -E '^(target|reset_code|second_code|final_code|wanted|cycles|first_cycle|last_cycle|compares|wrong|cal_cosim_failures) = ' cal_cosim.log
grep -q '^cal_cosim_failures = 0$' cal_cosim.log
