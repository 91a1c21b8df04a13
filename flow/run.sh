#!/bin/bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
platform=ihp-sg13g2
# work in the bench's own run folder under signoff, else in build/flow
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
results=$work/results/$platform/sequencer/base
logs=$work/logs/$platform/sequencer/base
libs=$FLOW_HOME/platforms/$platform/lib

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the routed, filled block
echo "flow: stock flow for $platform in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log"
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time the routed block at each corner on its own Liberty
for corner in slow fast; do
  case $corner in
    slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner corner"
  if ! FLOW_RESULTS="$results" FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" \
      FLOW_SDC=flow/constraint.sdc openroad -exit -no_init flow/sta.tcl \
      > "$work/sta_$corner.log" 2>&1; then
    tail -n 30 "$work/sta_$corner.log"
    echo "flow: timing failed at the $corner corner"
    exit 1
  fi
done

# Run both testbenches on the routed netlist
echo "flow: testbenches on the routed netlist"
python3 -m measure.sequencer --routed "$results/6_final.v" --dir "$work/testbenches"

# Print the figures
python3 -m measure.flow --metrics "$logs/5_2_route.json" "$work/sta_slow.log" "$work/sta_fast.log"
