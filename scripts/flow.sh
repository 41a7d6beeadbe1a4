#!/usr/bin/env bash
# Boadex sequencer flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

for tool in openroad sta yosys; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool $tool"; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "flow: no OpenROAD flow at $flow_home"; exit 1; }

# start from a clean work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the stock flow from inside the work folder, because its final report
# writes a scratch file into the current folder. The flow stops at its final
# report and netlist, since nothing reads the merged GDS.
results=$work/results/sky130hd/boadex_seq/base
start=$(date +%s)
make -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    "$work/logs/sky130hd/boadex_seq/base/6_report.log" "$results/6_final.v" "$results/6_final.sdc"
for name in 6_final.odb 6_final.v 6_final.sdc 6_final.spef; do
    test -s "$results/$name" || { echo "flow: $name was not written"; exit 1; }
done
echo "flow: done in $(( $(date +%s) - start )) s"
