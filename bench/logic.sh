#!/bin/sh
# usage: bench/logic.sh; the self-checking bench of the controller around the model, in $SIGNOFF_DIR or build/logic
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
cd "$out"

# the measured file, and copies with set comparator offsets (V at the strongarm inputs)
cp "$root/bench/logic_model.par" logic_model.par
for pair in zero:0 positive:0.0024 negative:-0.0017; do
  name=${pair%%:*}
  value=${pair#*:}
  sed "s/^offset_comparator .*/offset_comparator $value/" logic_model.par > "logic_$name.par"
  grep -qx "offset_comparator $value" "logic_$name.par" || { echo "logic bench: no offset_comparator line to set" >&2; exit 1; }
done

iverilog -g2012 -o logic.vvp "$root/bench/logic_tb.sv" "$root/model/sda_amp_model.sv" "$root/rtl/sda_cal.sv"
status=0
vvp -n logic.vvp > logic.log || status=$?
cat logic.log
if [ "$status" -ne 0 ]; then
  echo "logic bench: vvp exited with $status" >&2
  exit 1
fi
tail -n 1 logic.log | grep -Eq '^failures = [0-9]+$' || { echo "logic bench: no failures line at the end" >&2; exit 1; }
