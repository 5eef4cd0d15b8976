#!/usr/bin/env bash
# Sequencer reset test under Icarus; an optional argument replaces rtl/sequencer.sv
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_reset}
design=${1:-$root/rtl/sequencer.sv}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "seq_reset: $tool is not on PATH" >&2; exit 1; }
done

iverilog -g2012 -Wall -o "$work/seq_reset.vvp" "$design" "$root/benches/seq_reset_tb.sv"
vvp -n "$work/seq_reset.vvp" > "$work/seq_reset.log"

# The figure counts only if the bench ran to its end
if ! grep -q '^samples = [1-9]' "$work/seq_reset.log" || ! grep -q '^unknown_outputs = [0-9]' "$work/seq_reset.log"; then
  echo "seq_reset: the bench did not finish" >&2
  exit 1
fi
grep -E '^unknown output' "$work/seq_reset.log" >&2 || true
grep -E '^(samples|unknown_outputs) = ' "$work/seq_reset.log"
