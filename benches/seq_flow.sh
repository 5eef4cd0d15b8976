#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow on sky130hd, at the slow and fast libraries
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# Tools and kit
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time is missing"
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT holds no sky130hd libraries"

# Results of an earlier run would be read as this run's
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow_time.txt"

# Flow
if ! /usr/bin/time -f "%U %S %e" -o "$work/flow_time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/sequencer/config.mk" \
      WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, its log is $work/flow.log"
fi
awk 'NF == 3 { printf "flow time: cpu %.0f s, wall %.0f s\n", $1 + $2, $3; found = 1 }
     END { exit !found }' "$work/flow_time.txt" || fail "no time was recorded"

# Figures
python3 "$root/benches/seq_flow_figures.py" "$work"
