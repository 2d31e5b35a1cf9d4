#!/usr/bin/env bash
# ring_vco start-up study
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

corners=("$@")
if [ $# -eq 0 ]; then
  corners=(tt ss_hot ff_cold)
fi

# render the ring from the size table
mkdir -p build/startup
python3 -c "from delay_window.design import load_design; from delay_window.netlist import render_ring; d, k = load_design('designs/pd.json'); open('build/startup/ring_vco.spice', 'w').write(render_ring(d, k))"

# run each corner, four at a time
running=0
for corner in "${corners[@]}"; do
  case $corner in
    *_cold) temp=0 ;;
    *_hot) temp=100 ;;
    *) temp=27 ;;
  esac
  folder=build/startup/$corner
  mkdir -p "$folder"
  printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.include %s\n' \
    "$PDK_ROOT" "${corner%%_*}" "$temp" "$root/build/startup/ring_vco.spice" > "$folder/header.spice"
  echo "running $corner"
  # run inside the corner's folder, where ngspice also leaves its model warnings
  (cd "$folder" && STARTUP_HEADER=$root/$folder/header.spice ngspice -b "$root/benches/startup_en_high.sp" > run.log 2>&1) &
  running=$((running + 1))
  if [ "$running" -ge 4 ]; then
    wait -n
    running=$((running - 1))
  fi
done
wait

# print the findings
for corner in "${corners[@]}"; do
  echo "== $corner"
  grep '^case ' "build/startup/$corner/run.log" || echo "no results, see build/startup/$corner/run.log"
done
