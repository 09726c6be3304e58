#!/usr/bin/env bash
# babreg trim logic through OpenROAD-flow-scripts
set -uo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
stage=sky130hd/babreg_trim/base
final=$work/results/$stage/6_final

# start from an empty run folder
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# place and route with the stock flow
echo "running OpenROAD-flow-scripts on babreg_trim in $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BABREG_ROOT="$root" \
    NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "the flow stopped before the end"
  exit 1
fi
for file in "$final.odb" "$final.spef"; do
  [ -f "$file" ] || { echo "the flow wrote no $file"; exit 1; }
done

# time the final design one corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  echo "timing the final design at the $corner corner"
  if ! STA_CORNER=$corner STA_LIB=$lib STA_FINAL=$final STA_SDC=$root/flow/babreg_trim.sdc \
      openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log"
    echo "timing at the $corner corner stopped"
    exit 1
  fi
done

# read the router's count and the worst slack of the two corners
python3 flow/results.py "$work" "$stage"
