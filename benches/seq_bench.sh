#!/usr/bin/env bash
# ============================================================================
# seq_bench.sh  Sequencer testbench around the channel model
# ============================================================================
set -euo pipefail

work="${SIGNOFF_DIR:-build/seq_bench}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/seq_tb.vvp" rtl/seq.sv tb/channel_model.sv tb/seq_tb.sv
vvp -n "$work/seq_tb.vvp" > "$work/seq_tb.log"

# Failed checks go to the log, the figure to stdout
grep '^FAIL' "$work/seq_tb.log" >&2 || true
grep '^checks = ' "$work/seq_tb.log" >&2 || true
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$work/seq_tb.log")" -ne 1 ]; then
    echo "seq_bench: no single failures line in $work/seq_tb.log" >&2
    exit 1
fi
grep '^failures = ' "$work/seq_tb.log"
