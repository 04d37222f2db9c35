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

# Compile and run a testbench, then check its summary line
# A run that stops early has no summary line, so the exit status and the
# summary are both checked.
run_bench() {
  local name=$1 testbench=$2 pattern=$3 wanted=$4
  echo "Compiling $name with Icarus"
  iverilog -g2012 -Wall -o "$build/$name.vvp" "$testbench" rtl/rubvco_selftest.sv
  echo "Running $name"
  local status=0
  vvp -n "$build/$name.vvp" | tee "$build/$name.log" || status=$?
  local summary
  summary=$(grep -E "$pattern" "$build/$name.log" || true)
  if [ "$status" -ne 0 ] || [ -z "$summary" ] || ! [[ $summary =~ $wanted ]]; then
    echo "FAIL: $name (exit $status, summary '${summary:-none}')"
    exit 1
  fi
  echo "PASS: $summary"
}

run_bench selftest_smoke tests/selftest_smoke_tb.sv '^[0-9]+ passed, [0-9]+ failed$' ' 0 failed$'
run_bench selftest_reset_test tests/logic/selftest_reset_test.sv '^reset test: [0-9]+ unknown outputs$' '^reset test: 0 unknown outputs$'
