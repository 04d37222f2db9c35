#!/usr/bin/env bash
# Self-test logic bench and reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
params=$root/tests/cases/rubvco_model_tt.params
selftest=$root/rtl/rubvco_selftest.sv
model=$root/rtl/rubvco_model.sv
bench=$root/tests/logic/logic_bench.sv
reset_test=$root/tests/logic/selftest_reset_test.sv

fail() {
  echo "logic: $*" >&2
  exit 1
}

# Check tools and sources
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for source in "$selftest" "$model" "$bench" "$reset_test" "$params"; do
  [ -s "$source" ] || fail "$source missing or empty"
done
mkdir -p "$work"
cd "$work"

# Compile
# The model's parameter file is named by its full path, because the
# simulations run in the work folder.
echo "Compiling the logic bench around the model"
iverilog -g2012 -Wall -DMODEL_PARAMS="\"$params\"" -o logic_bench.vvp \
  "$bench" "$selftest" "$model" || fail "the logic bench did not compile"
echo "Compiling the reset test"
iverilog -g2012 -Wall -o selftest_reset_test.vvp \
  "$reset_test" "$selftest" || fail "the reset test did not compile"

# Run one simulation and keep its log
simulate() {
  local name=$1
  local status=0
  echo "Running $name"
  vvp -n "$name.vvp" | tee "$name.log" || status=$?
  [ "$status" -eq 0 ] || fail "$name stopped with exit status $status"
}

simulate logic_bench
simulate selftest_reset_test

# Read the summary lines
# A run that stops early has no summary, so a missing line is an error.
failures=$(sed -n 's/^logic bench: [0-9]* cases, [0-9]* checks, \([0-9][0-9]*\) failures$/\1/p' \
  logic_bench.log)
unknown=$(sed -n 's/^reset test: \([0-9][0-9]*\) unknown outputs$/\1/p' selftest_reset_test.log)
[ "$(printf '%s\n' "$failures" | grep -c '^[0-9][0-9]*$')" -eq 1 ] ||
  fail "no single summary line in logic_bench.log"
[ "$(printf '%s\n' "$unknown" | grep -c '^[0-9][0-9]*$')" -eq 1 ] ||
  fail "no single summary line in selftest_reset_test.log"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
