#!/usr/bin/env bash
# Sequencer driving the channel model under Icarus; an optional argument replaces rtl/sequencer.sv
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_bench}
design=${1:-$root/rtl/sequencer.sv}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "seq_bench: $tool is not on PATH" >&2; exit 1; }
done
models=("$root"/model/*.sv)
[ -f "$root/model/channel_model.sv" ] || { echo "seq_bench: model/channel_model.sv is missing" >&2; exit 1; }

iverilog -g2012 -I "$root/model" -o "$work/seq_bench.vvp" \
  "$design" "$root/benches/seq_monitor.sv" "$root/benches/seq_bench.sv" "${models[@]}"
vvp -n "$work/seq_bench.vvp" > "$work/seq_bench.log"

# The figures count only if the bench ran to its end
if ! grep -q '^checks = [1-9]' "$work/seq_bench.log" || ! grep -q '^failures = [0-9]' "$work/seq_bench.log"; then
  echo "seq_bench: the bench did not finish" >&2
  exit 1
fi
grep -E '^FAIL' "$work/seq_bench.log" >&2 || true
grep -E '^(hits|silences|checks|failures) = ' "$work/seq_bench.log"
