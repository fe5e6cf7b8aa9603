#!/usr/bin/env bash
# Stock OpenROAD flow on the calibration logic
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
threads="${FLOW_THREADS:-2}"

# Check the flow and its tools
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow: FLOW_HOME does not point at the flow's Makefile" >&2
  exit 1
fi
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "run_flow: $tool is not installed" >&2; exit 1; }
done

# Start from an empty folder, so that no step is taken from an earlier run
echo "run_flow: building in $work with $threads threads"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the make from the build folder, because some steps write into the folder they start in
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$threads")

echo "run_flow: synthesis, floorplan, placement, clock tree, routing and final report"
"${flow[@]}" finish

# Run the kit's full deck on the block, without the density rules, which judge a whole chip's fill
reports="$work/reports/ihp-sg13g2/cal_sar/base"
echo "run_flow: DRC of the final GDS with the platform's maximal deck"
klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_maximal.lydrc" \
  -rd in_gds="$work/results/ihp-sg13g2/cal_sar/base/6_final.gds" \
  -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false -rd threads="$threads" \
  > "$work/logs/ihp-sg13g2/cal_sar/base/6_drc.log" 2>&1

echo "run_flow: done"
