#!/usr/bin/env bash
# Self-test logic smoke test
set -euo pipefail

cd "$(dirname "$0")/.."
build=build/rtl
sources=(rtl/rubvco_selftest.sv rtl/rubvco_selftest_cosim.sv tests/selftest_smoke_tb.sv
  tests/logic/selftest_reset_test.sv)

# Check tools and sources
for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || { echo "FAIL: $tool not found"; exit 1; }
done
for source in "${sources[@]}"; do
  [ -s "$source" ] || { echo "FAIL: $source missing"; exit 1; }
done
mkdir -p "$build"

# Lint
echo "Linting with Verilator"
verilator --lint-only -Wall --top-module rubvco_selftest_cosim \
  rtl/rubvco_selftest.sv rtl/rubvco_selftest_cosim.sv

# Compile and run
echo "Compiling with Icarus"
iverilog -g2012 -Wall -o "$build/selftest_smoke.vvp" \
  tests/selftest_smoke_tb.sv rtl/rubvco_selftest.sv
echo "Running smoke testbench"
status=0
vvp -n "$build/selftest_smoke.vvp" | tee "$build/selftest_smoke.log" || status=$?

# A run that stops early has no summary line, so both are checked.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/selftest_smoke.log" || true)
if [ "$status" -ne 0 ] || [ -z "$summary" ] || [ "${summary#*passed, }" != "0 failed" ]; then
  echo "FAIL: self-test smoke test (exit $status, summary '${summary:-none}')"
  exit 1
fi
echo "PASS: $summary"

# Reset test
echo "Compiling the reset test"
iverilog -g2012 -Wall -o "$build/selftest_reset_test.vvp" \
  tests/logic/selftest_reset_test.sv rtl/rubvco_selftest.sv
echo "Running the reset test"
status=0
vvp -n "$build/selftest_reset_test.vvp" | tee "$build/selftest_reset_test.log" || status=$?
summary=$(grep -E '^reset test: [0-9]+ unknown outputs$' "$build/selftest_reset_test.log" || true)
if [ "$status" -ne 0 ] || [ -z "$summary" ] || [ "$summary" != "reset test: 0 unknown outputs" ]; then
  echo "FAIL: reset test (exit $status, summary '${summary:-none}')"
  exit 1
fi
echo "PASS: $summary"
