#!/usr/bin/env bash
# babreg trim logic bench
set -uo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# compile the trim logic, the model and the testbench
echo "compiling benches/logic_tb.sv with the trim logic and the model"
if ! iverilog -g2012 -o "$work/logic_tb.vvp" benches/logic_tb.sv rtl/babreg_trim.sv model/babreg_model.sv; then
  echo "the logic testbench does not compile"
  exit 1
fi

# run it and keep the log
echo "running the logic testbench"
vvp -n "$work/logic_tb.vvp" 2>&1 | tee "$work/logic.log"
status=${PIPESTATUS[0]}

# check that it ran to the end
if [ "$status" -ne 0 ]; then
  echo "the logic testbench stopped with status $status"
  exit 1
fi
for name in failures reset_unknowns; do
  if [ "$(grep -cE "^$name = [0-9]+$" "$work/logic.log")" -ne 1 ]; then
    echo "the logic testbench gave no single $name figure"
    exit 1
  fi
done
