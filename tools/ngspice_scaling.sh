#!/usr/bin/env bash
# Mean ngspice analysis time of one whole-circuit run when 1, 2, 4, 6 and 8 copies run at once.
# Usage: tools/ngspice_scaling.sh RUN_FOLDER [MICROSECONDS]
# RUN_FOLDER is a signoff run of the accuracy deck (run.sp and cells.spice); each copy is cut to
# MICROSECONDS (2.5 by default) and runs in a folder of its own under build/scaling.
set -euo pipefail
source_folder=${1:?run folder of the accuracy deck}
length=${2:-2.5}
work=build/scaling
pdk=${PDK_ROOT:-/opt/pdk}

[ -s "$source_folder/run.sp" ] && [ -s "$source_folder/cells.spice" ] || { echo "no run.sp or cells.spice in $source_folder"; exit 1; }
grep -q '^tran \$&tmax [0-9.]*u 0' "$source_folder/run.sp" || { echo "no tran line to cut in $source_folder/run.sp"; exit 1; }

rm -rf "$work"
for copy in 1 2 3 4 5 6 7 8; do
  mkdir -p "$work/copy_$copy"
  cp "$source_folder/cells.spice" "$work/copy_$copy/"
  cp "$pdk/sky130A/libs.tech/ngspice/spinit" "$work/copy_$copy/.spiceinit"
  sed -e "s/^tran \$&tmax [0-9.]*u 0/tran \$\&tmax ${length}u 0/" "$source_folder/run.sp" > "$work/copy_$copy/run.sp"
done

echo "| Runs at once | Analysis time of a run (s) | Simulated microseconds a second, all runs |"
echo "|---|---|---|"
for count in 1 2 4 6 8; do
  for copy in $(seq 1 "$count"); do
    (cd "$work/copy_$copy" && ngspice -b run.sp > run.log 2>&1) &
  done
  wait
  logs=$(seq -f "$work/copy_%g/run.log" 1 "$count")
  runs=$(cat $logs | grep -c '^Total analysis time (seconds) = [0-9.]*$' || true)
  [ "$runs" -eq "$count" ] || { echo "only $runs of $count runs printed their analysis time"; exit 1; }
  seconds=$(cat $logs | awk '/^Total analysis time/ { sum += $NF; runs++ } END { printf "%.1f", sum / runs }')
  echo "| $count | $seconds | $(awk -v n="$count" -v s="$seconds" -v l="$length" 'BEGIN { printf "%.3f", n * l / s }') |"
done
