#!/usr/bin/env bash
# babreg test run
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
record() {
  if [ "$1" -eq 0 ]; then passed=$((passed + 1)); echo "pass: $2"
  else failed=$((failed + 1)); echo "FAIL: $2"; fi
}

# regenerate the divider and compare with the committed netlist
echo "== divider netlist from its script"
mkdir -p build/check
python3 cells/gen_divider.py build/check/babreg_divider.spice
cmp -s build/check/babreg_divider.spice cells/babreg_divider.spice
record $? "cells/babreg_divider.spice equals the output of cells/gen_divider.py"

# measurement code against known answers
echo "== measurement tests"
python3 tests/run_tests.py | tee build/check/measurements.log
status=${PIPESTATUS[0]}
line=$(tail -n 1 build/check/measurements.log)
if [[ "$line" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  passed=$((passed + BASH_REMATCH[1]))
  failed=$((failed + BASH_REMATCH[2]))
  [ "$status" -eq 0 ] || [ "${BASH_REMATCH[2]}" -gt 0 ] || failed=$((failed + 1))
else
  record 1 "measurement tests gave no summary"
fi

# sign-off of every configuration
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config"
  signoff run "$config" | tee build/check/signoff.log
  verdict=$(grep -E '^SIGNOFF ' build/check/signoff.log | tail -n 1)
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) record 0 "$config: $verdict" ;;
    *) record 1 "$config: ${verdict:-no verdict}" ;;
  esac
done

# what is not met or not built yet
echo "== signoff/pending"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
