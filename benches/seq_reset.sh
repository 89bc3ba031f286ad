#!/usr/bin/env bash
# ============================================================================
# seq_reset.sh  Sequencer outputs around reset in Icarus
# ============================================================================
set -euo pipefail

work="${SIGNOFF_DIR:-build/seq_reset}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/seq_reset_tb.vvp" rtl/seq.sv tb/channel_model.sv tb/seq_reset_tb.sv
vvp -n "$work/seq_reset_tb.vvp" > "$work/seq_reset_tb.log"

grep -v '^unknown_outputs = ' "$work/seq_reset_tb.log" >&2 || true
if [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$work/seq_reset_tb.log")" -ne 1 ]; then
    echo "seq_reset: no single unknown_outputs line in $work/seq_reset_tb.log" >&2
    exit 1
fi
grep '^unknown_outputs = ' "$work/seq_reset_tb.log"
