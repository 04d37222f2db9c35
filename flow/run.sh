#!/usr/bin/env bash
# rubvco_selftest through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$root/build/flow
work=$build/work
results=$work/results/sky130hd/rubvco_selftest/base
reports=$work/reports/sky130hd/rubvco_selftest/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
for tool in make yosys openroad sta; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME=${FLOW_HOME:-}"
[ -d "$liberty" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT=${PDK_ROOT:-}"

# Run the flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
echo "flow: synthesis to routing in $work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$build/flow.log" 2>&1; then
    tail -n 30 "$build/flow.log" >&2
    fail "the flow failed, see $build/flow.log"
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

for file in 6_final.v 6_final.spef 6_final.odb; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# Time each corner alone
: > "$build/slack.txt"
: > "$build/electrical.txt"
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "print-$variable" | sed -n "s/^$variable: //p") || fail "cannot read $variable from flow/config.mk"
    [ -f "$lib" ] || fail "no Liberty file for the $corner corner: '$lib'"
    echo "flow: timing at the $corner corner"
    if ! SELFTEST_LIB=$lib SELFTEST_NETLIST=$results/6_final.v SELFTEST_SPEF=$results/6_final.spef \
            SELFTEST_SDC=$root/flow/rubvco_selftest.sdc SELFTEST_CORNER=$corner \
            SELFTEST_REPORT=$build/timing_$corner.rpt \
            sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$build/timing_$corner.log" 2>&1; then
        tail -n 20 "$build/timing_$corner.log" >&2
        fail "sta failed at the $corner corner"
    fi
    line=$(grep "^corner $corner " "$build/timing_$corner.log") || fail "no slack line at the $corner corner"
    echo "flow: $line"
    echo "$line" >> "$build/slack.txt"
    line=$(grep "^electrical $corner " "$build/timing_$corner.log") || fail "no electrical line at the $corner corner"
    echo "flow: $line"
    echo "$line" >> "$build/electrical.txt"
done

# Count the routing violations
drc=$reports/5_route_drc.rpt
violations=$(grep -c '^violation type' "$drc" || true)
last=$(grep 'Number of violations' "$work/logs/sky130hd/rubvco_selftest/base/5_2_route.log" | tail -n 1 || true)
[[ $last =~ violations\ =\ ([0-9]+)\. ]] || fail "no violation count in the detailed routing log"
[ "${BASH_REMATCH[1]}" = "$violations" ] \
    || fail "$drc lists $violations violations but detailed routing ended with ${BASH_REMATCH[1]}"

# Count the antenna violations of the final check after detailed routing
route_log=$work/logs/sky130hd/rubvco_selftest/base/5_2_route.log
last=$(grep -E 'Found [0-9]+ net violations' "$route_log" | tail -n 1 || true)
[[ $last =~ Found\ ([0-9]+)\ net\ violations ]] || fail "no antenna check in the detailed routing log"
antenna=${BASH_REMATCH[1]}

# Keep the reports with the run
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$build"/timing_*.rpt "$drc" "$SIGNOFF_DIR/"
fi

# Print the worst of both corners
python3 - "$build/slack.txt" "$violations" "$build/electrical.txt" "$antenna" <<'END'
import math
import sys

setup = {}
hold = {}
for line in open(sys.argv[1]):
    words = line.split()
    setup[words[1]] = float(words[3])
    hold[words[1]] = float(words[5])
values = list(setup.values()) + list(hold.values())
if sorted(setup) != ["fast", "slow"] or not all(math.isfinite(value) for value in values):
    sys.exit(f"flow: slack missing or unbounded: {setup} {hold}")
print(f"setup_slack_ns = {min(setup.values()):.4f}")
print(f"hold_slack_ns = {min(hold.values()):.4f}")
print(f"route_violations = {int(sys.argv[2])}")

electrical = {}
for line in open(sys.argv[3]):
    words = line.split()
    electrical[words[1]] = dict(zip(words[2::2], (int(word) for word in words[3::2])))
if sorted(electrical) != ["fast", "slow"] or any(sorted(counts) != ["capacitance", "fanout", "slew"] for counts in electrical.values()):
    sys.exit(f"flow: electrical counts missing: {electrical}")
for kind in ("slew", "capacitance", "fanout"):
    print(f"{kind}_violations = {max(counts[kind] for counts in electrical.values())}")
print(f"electrical_violations = {sum(sum(counts.values()) for counts in electrical.values())}")
print(f"antenna_violations = {int(sys.argv[4])}")
END
