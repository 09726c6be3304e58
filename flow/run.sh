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

# read the detailed router's final report and its log
report=$work/reports/$stage/5_route_drc.rpt
log=$work/logs/$stage/5_2_route.log
if [ ! -f "$report" ] || ! grep -q "DRT-0198\] Complete detail routing" "$log"; then
  echo "no finished detailed routing in $log"
  exit 1
fi
logged=$(grep -E "DRT-0199\] +Number of violations = [0-9]+\.?$" "$log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
listed=$(grep -c "violation type" "$report")
if [ -z "$logged" ] || [ "$logged" != "$listed" ]; then
  echo "the router's log (${logged:-no count}) and report ($listed) disagree on the violations"
  exit 1
fi
echo "detailed routing finished with $listed violations"

# time the final design one corner at a time
setup=""
hold=""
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
  line=$(grep -E "^corner $corner setup -?[0-9.]+ hold -?[0-9.]+$" "$work/sta_$corner.log")
  if [ -z "$line" ]; then
    echo "no slack in $work/sta_$corner.log"
    exit 1
  fi
  read -r _ _ _ corner_setup _ corner_hold <<< "$line"
  echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")
  hold=$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")
done

echo "route_violations = $listed"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
