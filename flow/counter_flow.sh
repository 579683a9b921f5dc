#!/usr/bin/env bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
root=$(pwd)
work=$root/build/counter_flow
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/counter_config.mk")

# STOCK FLOW
# The flow's own 'make lvs' fails as installed, so it is left out.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "counter_flow: the stock flow failed, see build/counter_flow/flow.log" >&2
  exit 1
fi

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  if ! STA_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/counter_sta.tcl" \
      RUN_LOG_NAME_STEM=counter_sta_$corner > "sta_$corner.log" 2>&1; then
    tail -n 30 "sta_$corner.log" >&2
    echo "counter_flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done
echo "  flow wall time: $((SECONDS - start)) s"

# FIGURES
cd "$root"
python3 -m knit.flow "$work"
