#!/usr/bin/env bash
# Sequencer place and route

set -euo pipefail

usage="usage: scripts/flow_sequencer.sh [--run-only | --figures-only]"
run=1
figures=1
case "${1:-}" in
  "") ;;
  --run-only) figures=0 ;;
  --figures-only) run=0 ;;
  *) echo "$usage" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
log=$work/flow.log

fail() {
  echo "flow_sequencer: error: $*" >&2
  exit 1
}

# Run the flow from a clean folder, one stage at a time
# The flow's own make rules do not follow flow/config.mk, so every run starts afresh. The calling
# make's flags and variables are kept out of the flow's make.
if [ "$run" = 1 ]; then
  rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$log"
  mkdir -p "$work"
  echo "flow_sequencer: log in $log"
  for stage in synth floorplan place cts route finish; do
    echo "flow_sequencer: $stage"
    if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$stage") >> "$log" 2>&1; then
      tail -n 20 "$log" >&2
      fail "stage $stage failed, see $log"
    fi
  done
  for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v 6_final_cells.v 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow left no $results/$file"
  done
  echo "flow_sequencer: done"
fi

[ "$figures" = 1 ] || exit 0

# Time the routed block at each corner
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $results/$file, run the flow first"
done
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
timing=$work/figures.log
SLOW_LIB=$platform/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib \
RESULTS=$results \
  openroad -no_init -no_splash -exit -threads 1 "$root/flow/figures.tcl" > "$timing" 2>&1 \
  || fail "timing run failed, see $timing"

# Take the worst group of each check
slack() {
  awk -v key="figures: $1 $2" '
    $0 == key { inside = 1; next }
    /^figures:/ { inside = 0 }
    inside && NF >= 2 && $NF ~ /^-?[0-9]+(\.[0-9]+)?$/ {
      if (!found || $NF + 0 < worst) worst = $NF + 0
      found = 1
    }
    END { if (found) printf "%.4f\n", worst; else exit 1 }' "$timing" \
    || fail "no $2 slack at the $1 corner in $timing"
}
slow_setup=$(slack slow setup)
slow_hold=$(slack slow hold)
fast_setup=$(slack fast setup)
fast_hold=$(slack fast hold)
echo "flow_sequencer: slow corner (1.08 V, 125 C): setup slack $slow_setup ns, hold slack $slow_hold ns"
echo "flow_sequencer: fast corner (1.32 V, -40 C): setup slack $fast_setup ns, hold slack $fast_hold ns"

# Read the detailed router's last count
route=$logs/5_2_route.log
[ -s "$route" ] || fail "no $route"
violations=$(awk '
  /Number of violations = / { match($0, /= [0-9]+/); last = substr($0, RSTART + 2, RLENGTH - 2) }
  /DRT-0198\] Complete detail routing/ { final = last }
  END { if (final == "") exit 1; print final }' "$route") \
  || fail "no final violation count in $route"

awk -v a="$slow_setup" -v b="$fast_setup" 'BEGIN { printf "setup_slack_ns = %.4f\n", (a < b ? a : b) }'
awk -v a="$slow_hold" -v b="$fast_hold" 'BEGIN { printf "hold_slack_ns = %.4f\n", (a < b ? a : b) }'
echo "violations = $violations"
