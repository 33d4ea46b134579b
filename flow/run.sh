#!/usr/bin/env bash
# usage: flow/run.sh from the project's root; works in $SIGNOFF_DIR, or build/flow without it
set -euo pipefail

root=$(pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
folder=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$folder/orfs
results=$work/results/sky130hd/sda_cal/base
reports=$work/reports/sky130hd/sda_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "flow: $*" >&2; exit 1; }

test -d "$FLOW_HOME" || fail "no ORFS flow at $FLOW_HOME"
command -v openroad > /dev/null || fail "openroad not found"
command -v yosys > /dev/null || fail "yosys not found"

# stock flow, then KLayout DRC of the final GDS
# the platform's DRC deck asks for 4 threads, so a copy with one thread is run
rm -rf "$work"
mkdir -p "$work"
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc" || fail "DRC deck has no thread setting"
for target in finish drc; do
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
    KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" "$target" > "$folder/$target.log" 2>&1 \
    || { tail -n 30 "$folder/$target.log"; fail "make $target failed"; }
done
for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || fail "no $file"
done

# timing at each corner alone, from the routed database and its extraction
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$lib FLOW_SDC=$root/flow/sda_cal.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$folder/sta_$corner.log" 2>&1 \
    || { tail -n 30 "$folder/sta_$corner.log"; fail "timing at the $corner corner failed"; }
  grep -E '^[a-z_]+_(checks|violations)_[a-z]+ = [0-9]+$|^(setup|hold)_slack_[a-z]+_ns = -?[0-9.]+$' "$folder/sta_$corner.log"
done

flow/figures.sh "$folder"
